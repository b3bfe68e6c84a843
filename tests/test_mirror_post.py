import math
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import mirror_post  # noqa: E402
from rouvel.measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.2
STEP_S = 5e-9
STOP_S = 40e-6

# EDGES of the switch gates as the deck drives them: (rise, fall) of each pin, in s
EDGES = {
    "small50": (2e-6, 6e-6),
    "small200": (10e-6, 14e-6),
    "step50": (18e-6, 22e-6),
    "small_idle": (2e-6, 20e-6),
    "small1": (2e-6, 12e-6),
    "small5": (20e-6, 30e-6),
}


def ring(after, overshoot, period=200e-9):
    """A response that starts at 0, peaks at 1 and then swings to -overshoot, -overshoot**2, ..."""
    if after <= 0:
        return 0.0
    omega = 2 * math.pi / period
    sigma = -omega * math.log(overshoot) / math.pi if overshoot > 0 else 5 * omega
    first = math.atan(omega / sigma) / omega
    peak = math.exp(-sigma * first) * math.sin(omega * first)
    return math.exp(-sigma * after) * math.sin(omega * after) / peak


def gate(moment, rise, fall):
    if moment < rise or moment >= fall + 2e-9:
        return 0.0
    if moment < rise + 2e-9:
        return VDD * (moment - rise) / 2e-9
    if moment < fall:
        return VDD
    return VDD * (1 - (moment - fall) / 2e-9)


def pin(moment, rise, fall, dip=0.02, lift=0.005, move=0.002, on=0.2, off=0.05, kick=0.0, idle=0.6):
    """A regulated pin: it dips when its sink turns on, lifts when it turns off, and rings."""
    level = idle
    if moment >= rise:
        level += -move - dip * ring(moment - rise, on)
    if moment >= fall:
        level += move + lift * ring(moment - fall, off)
        if kick and moment - fall < 20e-9:
            level -= kick * (1 - (moment - fall) / 20e-9)
    return level


def table(path, shapes=None, stop=STOP_S):
    """Write a step table with every pin as pin() shapes it; shapes maps a pin to pin()'s options."""
    shapes = shapes or {}
    names = ["time"] + [column for _, _, pin_column, gate_column in mirror_post.PINS
                        for column in (pin_column, gate_column)]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for k in range(int(round(stop / STEP_S)) + 1):
            moment = k * STEP_S
            row = [moment]
            for name, _, _, _ in mirror_post.PINS:
                rise, fall = EDGES[name]
                row += [pin(moment, rise, fall, **shapes.get(name, {})), gate(moment, rise, fall)]
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


class Steps(unittest.TestCase):
    def run_case(self, shapes=None, stop=STOP_S):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "mirror_steps.txt"
            table(path, shapes, stop)
            return mirror_post.figures(path, VDD)

    def test_ring_on_each_edge(self):
        results = self.run_case({"step50": {"on": 0.2, "off": 0.05}})
        self.assertAlmostEqual(results["step50"]["on"], 20.0, delta=1.0)
        self.assertAlmostEqual(results["step50"]["off"], 5.0, delta=0.5)
        self.assertAlmostEqual(results["step50"]["dip"], 0.02, delta=0.001)
        self.assertAlmostEqual(results["step50"]["lift"], 0.005, delta=0.0005)
        self.assertAlmostEqual(results["step50"]["move"], 0.002, delta=0.0001)

    def test_worst_in_either_order(self):
        calm = {"on": 0.0, "off": 0.0}
        first = self.run_case({"small50": {"on": 0.15, "off": 0.03}, "small_idle": {"on": 0.02, "off": 0.08},
                               "small200": calm, "step50": calm, "small1": calm, "small5": calm})
        second = self.run_case({"small50": {"on": 0.03, "off": 0.15}, "small_idle": {"on": 0.08, "off": 0.02},
                                "small200": calm, "step50": calm, "small1": calm, "small5": calm})
        self.assertAlmostEqual(mirror_post.worst(first), 15.0, delta=1.0)
        self.assertAlmostEqual(mirror_post.worst(second), 15.0, delta=1.0)
        self.assertAlmostEqual(second["small50"]["off"], 15.0, delta=1.0)
        self.assertLess(second["small50"]["on"], 4.0)

    def test_low_current_pins_count(self):
        calm = {"on": 0.0, "off": 0.0}
        shapes = {name: calm for name in EDGES}
        shapes["small1"] = {"on": 0.0, "off": 0.25}
        shapes["small5"] = {"on": 0.12, "off": 0.0}
        results = self.run_case(shapes)
        self.assertAlmostEqual(results["small1"]["off"], 25.0, delta=1.0)
        self.assertAlmostEqual(results["small5"]["on"], 12.0, delta=1.0)
        self.assertAlmostEqual(mirror_post.worst(results), 25.0, delta=1.0)

    def test_no_ring(self):
        results = self.run_case({name: {"on": 0.0, "off": 0.0} for name in EDGES})
        self.assertLess(mirror_post.worst(results), 0.5)

    def test_kick_before_the_lift_is_not_an_overshoot(self):
        results = self.run_case({"small200": {"on": 0.0, "off": 0.0, "kick": 0.01}})
        self.assertLess(results["small200"]["off"], 0.5)

    def test_unsettled_pin_fails(self):
        with self.assertRaises(MeasureError):
            self.run_case({"small_idle": {"on": 0.995, "off": 0.0}})

    def test_run_too_short_fails(self):
        with self.assertRaises(MeasureError):
            self.run_case(stop=21e-6)

    def test_missing_table_fails(self):
        with self.assertRaises(MeasureError):
            mirror_post.figures(CASES / "no_such_table.txt", VDD)

    def test_missing_column_fails(self):
        with self.assertRaises(MeasureError):
            mirror_post.figures(CASES / "garbled.txt", VDD)

    def test_garbled_table_fails(self):
        with self.assertRaises(MeasureError):
            mirror_post.figures(CASES / "mirror_steps_garbled.txt", VDD)


if __name__ == "__main__":
    unittest.main()
