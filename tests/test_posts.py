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


class Pulse(unittest.TestCase):
    names = ["time", "v(spike)", "v(xneuron.xcore.q)", "v(xneuron.xcore.hold)"]

    def run_case(self, edges, hold_until=0.0):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "pulse.txt"
            release = pulse_post.RELEASE_S
            rows = spike_rows([(rise + release, fall + release) for rise, fall in edges], release + 3e-6,
                              hold_until=hold_until)
            write(path, self.names, [row for row in rows if row[0] >= release - 1e-6 or row[0] == 0])
            return pulse_post.figures(path, 1.2)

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
            self.run_case([(1e-6, 1.05e-6)], hold_until=pulse_post.RELEASE_S + 1e-6)


class Supply(unittest.TestCase):
    def test_counts_either_side_of_the_burst(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "supply.txt"
            rows = [(0, 0, 0)]
            for rise in (500e-6, 1200e-6, 1500e-6):
                rows += [(rise - 1e-9, 0, 0), (rise + 1e-9, 1.2, 0), (rise + 50e-9, 1.2, 0), (rise + 52e-9, 0, 0)]
            rows.append((2000e-6, 0, 0))
            write(path, ["time", "v(spike)", "v(xneuron.xcore.hold)"], rows)
            self.assertEqual(supply_post.counts(path, 1.2), (1, 2))


def sweep_rows(charge_of_code, current=50e-9, vdd=1.2):
    """Rows of sweep.txt: a frame a code, the spike where the charge of that code is reached."""
    rows = [(0, current, 0, 0, 0, 0, 0, vdd)]
    for code in range(16):
        release = sweep_post.RELEASE_S + code * sweep_post.FRAME_S
        bits = [vdd * ((code >> bit) & 1) for bit in (3, 2, 1, 0)]
        fire = release + charge_of_code(code) * 1e-15 / current
        rows += [(release - 0.5e-6, current, 0, *bits, 0), (fire - 1e-9, current, 0, *bits, 0),
                 (fire + 1e-9, current, vdd, *bits, 0), (fire + 50e-9, current, vdd, *bits, 0),
                 (fire + 52e-9, current, 0, *bits, 0)]
    rows.append((sweep_post.RELEASE_S + 16 * sweep_post.FRAME_S, current, 0, *[vdd] * 4, 0))
    return rows


class Sweep(unittest.TestCase):
    names = ["time", "i(vm1)", "v(spike)", "v(trim3)", "v(trim2)", "v(trim1)", "v(trim0)", "v(xneuron.xcore.hold)"]

    def test_law_from_sixteen_frames(self):
        with tempfile.TemporaryDirectory() as folder:
            write(Path(folder) / "sweep.txt", self.names, sweep_rows(lambda code: 130 - 4 * code))
            law = sweep_post.charges(folder, 1.2)
            self.assertAlmostEqual(law[0], 130.0, delta=0.1)
            self.assertAlmostEqual(law[15], 70.0, delta=0.1)

    def test_code_that_never_fires_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write(Path(folder) / "sweep.txt", self.names, sweep_rows(lambda code: 210 if code == 3 else 100))
            with self.assertRaises(MeasureError):
                sweep_post.charges(folder, 1.2)

    def test_missing_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(MeasureError):
                sweep_post.charges(folder, 1.2)


def detector_rows(drawn_of_code, crosses=lambda code: True, vdd=1.2, step=0.5e-6):
    """Rows of detector.txt: in each frame the code, det2 high from 8 to 12 us (the fast search)
    and again from 60 us (the slow ramp reaching the switching point), and a steady drawn current
    with a 2 us bump of drawn_of_code(code) just before that."""
    names = ["time", "i(vdet)", "v(mem)", "v(xcore.det2)", "v(trim3)", "v(trim2)", "v(trim1)", "v(trim0)"]
    rows = []
    stop = detector_post.FIRST_FRAME_S + 16 * detector_post.FRAME_S
    for k in range(int(round(stop / step)) + 1):
        moment = k * step
        code = min(15, max(0, int((moment - detector_post.FIRST_FRAME_S) // detector_post.FRAME_S)))
        into = moment - detector_post.FIRST_FRAME_S - code * detector_post.FRAME_S
        bits = [vdd * ((code >> bit) & 1) for bit in (3, 2, 1, 0)]
        det2 = vdd if 8e-6 <= into < 12e-6 or (crosses(code) and into >= 60e-6) else 0.0
        drawn = drawn_of_code(code) if 58e-6 <= into < 60e-6 else 8e-9
        rows.append((moment, -drawn, 0.4, det2, *bits))
    return names, rows


class Detector(unittest.TestCase):
    def worst(self, drawn_of_code, crosses=lambda code: True):
        with tempfile.TemporaryDirectory() as folder:
            names, rows = detector_rows(drawn_of_code, crosses)
            write(Path(folder) / "detector.txt", names, rows)
            return detector_post.worst(folder, 1.2)

    def test_supply_sign_and_worst_code(self):
        currents = self.worst(lambda code: 28e-9 if code == 5 else (10 + code) * 1e-9)
        self.assertAlmostEqual(max(currents) * 1e9, 28.0, delta=0.05)
        self.assertEqual(currents.index(max(currents)), 5)

    def test_worst_code_in_the_other_order(self):
        currents = self.worst(lambda code: 28e-9 if code == 12 else (25 - code) * 1e-9)
        self.assertEqual(currents.index(max(currents)), 12)

    def test_code_that_never_switches_fails(self):
        with self.assertRaises(MeasureError):
            self.worst(lambda code: 10e-9, crosses=lambda code: code != 7)

    def test_missing_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(MeasureError):
                detector_post.worst(folder, 1.2)


if __name__ == "__main__":
    unittest.main()
