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
            rows = spike_rows([(rise + 40e-6, fall + 40e-6) for rise, fall in edges], 43e-6, hold_until=hold_until)
            write(path, self.names, [row for row in rows if row[0] >= 39e-6 or row[0] == 0])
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
            self.run_case([(1e-6, 1.05e-6)], hold_until=41e-6)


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


class Sweep(unittest.TestCase):
    def test_law_from_sixteen_records(self):
        with tempfile.TemporaryDirectory() as folder:
            for code in range(16):
                fire = 40e-6 + (130 - 4 * code) * 1e-15 / 50e-9
                bits = [1.2 * ((code >> bit) & 1) for bit in (3, 2, 1, 0)]
                rows = [(0, 50e-9, 0, *bits, 0), (fire - 1e-9, 50e-9, 0, *bits, 0),
                        (fire + 1e-9, 50e-9, 1.2, *bits, 0), (fire + 1e-6, 50e-9, 1.2, *bits, 0)]
                write(Path(folder) / f"sweep_{code}.txt",
                      ["time", "i(vm1)", "v(spike)", "v(trim3)", "v(trim2)", "v(trim1)", "v(trim0)",
                       "v(xneuron.xcore.hold)"], rows)
            law = sweep_post.charges(folder, 1.2)
            self.assertAlmostEqual(law[0], 130.0, delta=0.1)
            self.assertAlmostEqual(law[15], 70.0, delta=0.1)

    def test_missing_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(MeasureError):
                sweep_post.charges(folder, 1.2)


class Detector(unittest.TestCase):
    def test_supply_sign_and_worst_code(self):
        with tempfile.TemporaryDirectory() as folder:
            for code in range(16):
                drawn = (10 + code) * 1e-9 if code != 5 else 28e-9
                rows = [(k * 1e-6, -drawn) for k in range(76)]
                write(Path(folder) / f"detector_{code}.txt", ["time", "i(vdet)"], rows)
            currents = detector_post.worst(folder)
            self.assertAlmostEqual(max(currents) * 1e9, 28.0, delta=0.01)
            self.assertEqual(currents.index(max(currents)), 5)


if __name__ == "__main__":
    unittest.main()
