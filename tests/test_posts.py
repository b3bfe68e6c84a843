import os
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import detector_post  # noqa: E402
import pulse_post  # noqa: E402
import supply_post  # noqa: E402
import sweep_post  # noqa: E402
from rouvel.measure import MeasureError  # noqa: E402


def write(path, names, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def spike_rows(edges, stop, step=1e-9, vdd=1.2, hold_until=0.0):
    """Rows of time, spike, q and hold with a 4 ns edge at each (rise, fall) pair."""
    rows = []
    for k in range(int(stop / step) + 1):
        moment = k * step
        level = 0.0
        for rise, fall in edges:
            if rise - 2e-9 <= moment < rise + 2e-9:
                level = vdd * (moment - rise + 2e-9) / 4e-9
            elif rise + 2e-9 <= moment < fall - 2e-9:
                level = vdd
            elif fall - 2e-9 <= moment < fall + 2e-9:
                level = vdd * (fall + 2e-9 - moment) / 4e-9
        rows.append((moment, level, level, vdd if moment < hold_until else 0.0))
    return rows


PULSE_RELEASE_S = 40e-6


class Pulse(unittest.TestCase):
    names = ["time", "v(spike)", "v(xneuron.xcore.q)", "v(xneuron.xcore.hold)"]

    def run_case(self, edges, hold_until=0.0):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "pulse.txt"
            release = PULSE_RELEASE_S
            rows = spike_rows([(rise + release, fall + release) for rise, fall in edges], release + 3e-6,
                              hold_until=hold_until)
            write(path, self.names, [row for row in rows if row[0] >= release - 1e-6 or row[0] == 0])
            return pulse_post.figures(path, 1.2, release)

    def test_width_and_one_spike(self):
        width, count, latch = self.run_case([(1e-6, 1.055e-6)])
        self.assertAlmostEqual(width, 55.0, delta=0.5)
        self.assertEqual(count, 1)
        self.assertLess(latch, 0.1)

    def test_train_is_counted(self):
        width, count, _ = self.run_case([(1e-6, 1.05e-6), (1.07e-6, 1.12e-6)])
        self.assertAlmostEqual(width, 50.0, delta=0.5)
        self.assertEqual(count, 2)

    def test_held_at_release_fails(self):
        with self.assertRaises(MeasureError):
            self.run_case([(1e-6, 1.05e-6)], hold_until=PULSE_RELEASE_S + 1e-6)


class Supply(unittest.TestCase):
    def test_counts_either_side_of_the_burst(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "supply.txt"
            rows = [(0, 0, 0)]
            for rise in (500e-6, 1200e-6, 1500e-6):
                rows += [(rise - 1e-9, 0, 0), (rise + 1e-9, 1.2, 0), (rise + 50e-9, 1.2, 0), (rise + 52e-9, 0, 0)]
            rows.append((2000e-6, 0, 0))
            write(path, ["time", "v(spike)", "v(xneuron.xcore.hold)"], rows)
            self.assertEqual(supply_post.counts(path, 1.2, 40e-6), (1, 2))


SWEEP_RELEASE_S = 30e-6
SWEEP_FRAME_S = 4.5e-6
SWEEP_FIRING_S = 4e-6


def write_sweep(folder, charge_of_code, current=50e-9, vdd=1.2, frames=None):
    """sweep.txt, a frame a code with the spike where the charge of that code is reached, and the
    frame timing beside it."""
    frames = (f"release_s {SWEEP_RELEASE_S}\nframe_s {SWEEP_FRAME_S}\nfiring_s {SWEEP_FIRING_S}\n"
              if frames is None else frames)
    (Path(folder) / "sweep_frames.txt").write_text(frames)
    rows = [(0, current, 0, 0, 0, 0, 0, vdd)]
    for code in range(16):
        release = SWEEP_RELEASE_S + code * SWEEP_FRAME_S
        bits = [vdd * ((code >> bit) & 1) for bit in (3, 2, 1, 0)]
        fire = release + charge_of_code(code) * 1e-15 / current
        rows += [(release - 0.4e-6, current, 0, *bits, 0), (fire - 1e-9, current, 0, *bits, 0),
                 (fire + 1e-9, current, vdd, *bits, 0), (fire + 50e-9, current, vdd, *bits, 0),
                 (fire + 52e-9, current, 0, *bits, 0)]
    rows.append((SWEEP_RELEASE_S + 16 * SWEEP_FRAME_S, current, 0, *[vdd] * 4, 0))
    write(Path(folder) / "sweep.txt", Sweep.names, rows)


class Sweep(unittest.TestCase):
    names = ["time", "i(vm1)", "v(spike)", "v(trim3)", "v(trim2)", "v(trim1)", "v(trim0)", "v(xneuron.xcore.hold)"]

    def test_law_from_sixteen_frames(self):
        with tempfile.TemporaryDirectory() as folder:
            write_sweep(folder, lambda code: 130 - 4 * code)
            law = sweep_post.charges(folder, 1.2)
            self.assertAlmostEqual(law[0], 130.0, delta=0.1)
            self.assertAlmostEqual(law[15], 70.0, delta=0.1)

    def test_code_that_never_fires_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_sweep(folder, lambda code: 210 if code == 3 else 100)
            with self.assertRaises(MeasureError):
                sweep_post.charges(folder, 1.2)

    def test_frames_read_from_the_deck(self):
        # the same record read with frames twice as long puts code 1's frame on code 2's trim bits
        with tempfile.TemporaryDirectory() as folder:
            write_sweep(folder, lambda code: 100, frames=f"release_s {SWEEP_RELEASE_S}\nframe_s {2 * SWEEP_FRAME_S}\n"
                                                         f"firing_s {SWEEP_FIRING_S}\n")
            with self.assertRaises(MeasureError):
                sweep_post.charges(folder, 1.2)

    def test_garbled_frames_fail(self):
        for frames in ("release_s 30e-6\nframe_s 4.5e-6\n", "release_s 30e-6\nframe_s 4.5e-6\nfiring_s x\n",
                       "release_s 30e-6\nframe_s 4.5e-6\nfiring_s 5e-6\n"):
            with tempfile.TemporaryDirectory() as folder:
                write_sweep(folder, lambda code: 100, frames=frames)
                with self.assertRaises(MeasureError, msg=frames):
                    sweep_post.charges(folder, 1.2)

    def test_missing_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(MeasureError):
                sweep_post.charges(folder, 1.2)


CASES = ROOT / "tests" / "cases"
DETECTOR_NAMES = ["time", "i(vdet)", "v(mem)", "v(xcore.det2)", "v(trim3)", "v(trim2)", "v(trim1)", "v(trim0)",
                  "v(xcore.hold)"]


def detector_record(folder, frames, vdd=1.2, step=0.25e-6, hold_until=45e-6, backoff=0.06, offset=0.005,
                    timing="detector_frames.txt"):
    """detector.txt for the frames of tests/cases/detector_frames.txt, one (code, bump, switch) a frame.

    mem rises to backoff below switch + offset, ramps at 1 V/ms to switch + offset and rests there;
    det2 is high while mem is above switch (never, for a switch of None). vdd_det draws 20 nA, and
    bump nA more for the 0.5 us that follow the crossing, so that its 1 us average is 20 + bump / 2 nA."""
    timing_path = Path(folder) / "detector_frames.txt"
    timing_path.write_text((CASES / timing).read_text())
    first, frame, ramp_start, ramp, rest = 80e-6, 90e-6, 6e-6, 60e-6, 21e-6
    rows = []
    for k in range(int(round((first + len(frames) * frame) / step)) + 1):
        moment = k * step
        index = int((moment - first) // frame)
        code, bump, switch, into = 0, 0.0, None, -1.0
        if 0 <= index < len(frames):
            code, bump, switch = frames[index]
            into = moment - first - index * frame
        level = (switch if switch is not None else 0.4) + offset
        if into < 1e-6:
            mem = 0.0
        elif into < 3e-6:
            mem = (level - backoff) * (into - 1e-6) / 2e-6
        elif into < ramp_start:
            mem = level - backoff
        elif into < ramp_start + ramp:
            mem = level - backoff + backoff * (into - ramp_start) / ramp
        elif into < ramp_start + ramp + rest:
            mem = level
        elif into < ramp_start + ramp + rest + 2e-6:
            mem = level * (1 - (into - ramp_start - ramp - rest) / 2e-6)
        else:
            mem = 0.0
        det2 = vdd if switch is not None and mem > switch else 0.0
        crossed = ramp_start + ramp - offset / 1e3
        drawn = 20e-9 + (bump * 1e-9 if switch is not None and crossed <= into < crossed + 0.5e-6 else 0.0)
        bits = [vdd * ((code >> bit) & 1) if 0.1e-6 < into < frame - 1e-6 else 0.0 for bit in (3, 2, 1, 0)]
        rows.append((moment, -drawn, mem, det2, *bits, vdd if moment < hold_until else 0.0))
    write(Path(folder) / "detector.txt", DETECTOR_NAMES, rows)


class Detector(unittest.TestCase):
    def codes(self, frames, **options):
        with tempfile.TemporaryDirectory() as folder:
            detector_record(folder, frames, **options)
            return detector_post.codes(folder, 1.2)

    def test_known_current_and_switching_point(self):
        figures = self.codes([(0, 5.0, 0.40), (6, 2.0, 0.35)])
        self.assertEqual([figure[0] for figure in figures], [0, 6])
        self.assertAlmostEqual(figures[0][1] * 1e9, 22.5, delta=0.05)
        self.assertAlmostEqual(figures[1][1] * 1e9, 21.0, delta=0.05)
        self.assertAlmostEqual(figures[0][2], 0.40, delta=0.001)
        self.assertAlmostEqual(figures[1][3], 0.005, delta=0.001)

    def test_worst_code_in_both_orders(self):
        self.assertEqual(detector_post.worst(self.codes([(3, 6.0, 0.38), (9, 4.0, 0.34)]))[0], 3)
        self.assertEqual(detector_post.worst(self.codes([(3, 4.0, 0.38), (9, 6.0, 0.34)]))[0], 9)

    def test_code_that_never_switches_fails(self):
        with self.assertRaises(MeasureError):
            self.codes([(0, 5.0, 0.40), (6, 2.0, None)])

    def test_short_backoff_fails(self):
        with self.assertRaises(MeasureError):
            self.codes([(0, 5.0, 0.40), (6, 2.0, 0.35)], offset=0.025)

    def test_ramp_at_half_the_rate_fails(self):
        with self.assertRaises(MeasureError):
            self.codes([(0, 5.0, 0.40), (6, 2.0, 0.35)], backoff=0.03)

    def test_hold_still_asserted_fails(self):
        with self.assertRaises(MeasureError):
            self.codes([(0, 5.0, 0.40), (6, 2.0, 0.35)], hold_until=85e-6)

    def test_garbled_timing_fails(self):
        for timing in ("detector_frames_garbled.txt", "detector_frames_no_ramp.txt"):
            with self.assertRaises(MeasureError):
                self.codes([(0, 5.0, 0.40), (6, 2.0, 0.35)], timing=timing)

    def test_missing_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(MeasureError):
                detector_post.codes(folder, 1.2)
            (Path(folder) / "detector_frames.txt").write_text((CASES / "detector_frames.txt").read_text())
            with self.assertRaises(MeasureError):
                detector_post.codes(folder, 1.2)


if __name__ == "__main__":
    unittest.main()
