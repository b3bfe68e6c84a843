import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from rouvel import measure  # noqa: E402
from rouvel.measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def ramp_spike(rise_at, vdd=1.2, stop=5e-6, step=1e-9, edge=4e-9):
    """A spike that rises linearly through half supply at rise_at and falls 50 ns later."""
    time = [k * step for k in range(int(stop / step) + 1)]
    value = []
    for moment in time:
        if moment < rise_at - edge / 2:
            level = 0.0
        elif moment < rise_at + edge / 2:
            level = vdd * (moment - rise_at + edge / 2) / edge
        elif moment < rise_at + 50e-9 - edge / 2:
            level = vdd
        elif moment < rise_at + 50e-9 + edge / 2:
            level = vdd * (rise_at + 50e-9 + edge / 2 - moment) / edge
        else:
            level = 0.0
        value.append(level)
    return time, value


class Crossing(unittest.TestCase):
    def test_rise_interpolated(self):
        self.assertAlmostEqual(measure.crossing([0, 1, 2], [0, 0, 1.2], 0.6), 1.5)

    def test_fall_is_not_a_rise(self):
        time, value = [0, 1, 2, 3], [1.2, 0, 0, 1.2]
        self.assertAlmostEqual(measure.crossing(time, value, 0.6, "fall"), 0.5)
        self.assertAlmostEqual(measure.crossing(time, value, 0.6, "rise"), 2.5)

    def test_after(self):
        time, value = [0, 1, 2, 3, 4], [0, 1.2, 0, 1.2, 1.2]
        self.assertAlmostEqual(measure.crossing(time, value, 0.6, "rise", after=1.5), 2.5)

    def test_none_fails(self):
        with self.assertRaises(MeasureError):
            measure.crossing([0, 1, 2], [0, 0.1, 0.2], 0.6)

    def test_backwards_time_fails(self):
        with self.assertRaises(MeasureError):
            measure.crossing([0, 2, 1], [0, 1.2, 1.2], 0.6)


def hold_and_frames(release, first_frame, vdd=1.2, stop=130e-6, step=0.1e-6, held_from=None):
    """A hold that follows a 10 us supply ramp and falls at release; 5 us frames from first_frame,
    each holding the membrane for its first microsecond, and the membrane held from held_from on
    while the search waits."""
    time = [k * step for k in range(int(round(stop / step)) + 1)]
    hold = [vdd * min(1.0, moment / 10e-6) if moment < release else 0.0 for moment in time]
    frames = []
    for moment in time:
        waiting = held_from is not None and held_from <= moment < first_frame
        framing = moment >= first_frame and (moment - first_frame) % 5e-6 < 1e-6
        frames.append(vdd if waiting or framing else 0.0)
    return time, frames, hold


class SearchMargin(unittest.TestCase):
    def test_known_margin(self):
        time, frames, hold = hold_and_frames(release=32.05e-6, first_frame=101.55e-6)
        self.assertAlmostEqual(measure.search_margin(time, frames, hold, 1.2) * 1e6, 70.5, delta=0.1)

    def test_held_while_waiting(self):
        time, frames, hold = hold_and_frames(release=32.05e-6, first_frame=101.55e-6, held_from=2.55e-6)
        self.assertAlmostEqual(measure.search_margin(time, frames, hold, 1.2) * 1e6, 70.5, delta=0.1)

    def test_trial_during_hold_fails(self):
        time, frames, hold = hold_and_frames(release=60.05e-6, first_frame=40.05e-6)
        with self.assertRaises(MeasureError):
            measure.search_margin(time, frames, hold, 1.2)

    def test_hold_never_released_fails(self):
        time, frames, hold = hold_and_frames(release=1.0, first_frame=101.55e-6)
        with self.assertRaises(MeasureError):
            measure.search_margin(time, frames, hold, 1.2)

    def test_no_frame_fails(self):
        time, frames, hold = hold_and_frames(release=32.05e-6, first_frame=1.0)
        with self.assertRaises(MeasureError):
            measure.search_margin(time, frames, hold, 1.2)


class Integral(unittest.TestCase):
    def test_constant(self):
        self.assertAlmostEqual(measure.integral([0, 1, 2, 3], [2, 2, 2, 2], 0.5, 2.5), 4.0)

    def test_ramp(self):
        self.assertAlmostEqual(measure.integral([0, 1, 2], [0, 1, 2], 0, 2), 2.0)

    def test_outside_run_fails(self):
        with self.assertRaises(MeasureError):
            measure.integral([0, 1, 2], [1, 1, 1], 0.5, 3)


class WindowAverage(unittest.TestCase):
    def test_step_in_the_middle(self):
        # 10 nA with 30 nA from 1.5 to 2.0 us, and linear edges of 0.1 us either side: the best
        # 1 us window holds 10 nA plus 20 nA over 0.6 us, 22 nA on average
        time = [k * 0.1e-6 for k in range(41)]
        value = [30e-9 if 1.5e-6 <= moment <= 2.0e-6 else 10e-9 for moment in time]
        best = measure.window_average_max(time, value, 1e-6, 0, 4e-6)
        self.assertAlmostEqual(best * 1e9, 22.0, delta=0.1)

    def test_short_spike_is_averaged(self):
        time = [0, 1e-6, 1.000001e-6, 1.000002e-6, 3e-6]
        value = [1e-9, 1e-9, 1e-3, 1e-9, 1e-9]
        self.assertLess(measure.window_average_max(time, value, 1e-6, 0, 3e-6), 2e-9)

    def test_window_outside_fails(self):
        with self.assertRaises(MeasureError):
            measure.window_average_max([0, 1e-6], [0, 0], 2e-6, 0, 1e-6)


class ChargeToFire(unittest.TestCase):
    def test_100_fc(self):
        # 50 nA from the release at 1 us to the spike at 3 us: 100 fC
        time, spike = ramp_spike(3e-6)
        current = [50e-9] * len(time)
        self.assertAlmostEqual(measure.charge_to_fire(time, current, spike, 1e-6, 1.2), 100.0, places=3)

    def test_current_before_release_is_not_counted(self):
        time, spike = ramp_spike(3e-6)
        current = [500e-9 if moment < 1e-6 else 50e-9 for moment in time]
        self.assertAlmostEqual(measure.charge_to_fire(time, current, spike, 1e-6, 1.2), 100.0, places=1)

    def test_rising_edge_not_falling(self):
        # the spike's fall at 3.05 us would give 102.5 fC
        time, spike = ramp_spike(3e-6)
        current = [50e-9] * len(time)
        self.assertLess(measure.charge_to_fire(time, current, spike, 1e-6, 1.2), 101.0)

    def test_spike_before_release_is_skipped(self):
        time, first = ramp_spike(0.5e-6)
        _, second = ramp_spike(3e-6)
        spike = [max(a, b) for a, b in zip(first, second)]
        current = [50e-9] * len(time)
        self.assertAlmostEqual(measure.charge_to_fire(time, current, spike, 1e-6, 1.2), 100.0, places=3)

    def test_no_spike_fails(self):
        time = [k * 1e-8 for k in range(500)]
        with self.assertRaises(MeasureError):
            measure.charge_to_fire(time, [50e-9] * 500, [0.0] * 500, 1e-6, 1.2)


class Pulses(unittest.TestCase):
    def test_width(self):
        time, spike = ramp_spike(1e-6)
        widths = measure.pulse_widths(time, spike, 0.6)
        self.assertEqual(len(widths), 1)
        self.assertAlmostEqual(widths[0], 50e-9, delta=1e-9)

    def test_unfinished_pulse_is_not_a_width(self):
        self.assertEqual(measure.pulse_widths([0, 1, 2], [0, 1.2, 1.2], 0.6), [])

    def test_count_in_window(self):
        time, first = ramp_spike(1e-6)
        _, second = ramp_spike(3e-6)
        spike = [max(a, b) for a, b in zip(first, second)]
        self.assertEqual(measure.count_pulses(time, spike, 0.6), 2)
        self.assertEqual(measure.count_pulses(time, spike, 0.6, 2e-6, 4e-6), 1)


class Code(unittest.TestCase):
    def test_order(self):
        self.assertEqual(measure.decode_code([1.2, 0, 0, 0], 1.2), 8)
        self.assertEqual(measure.decode_code([0, 0, 0, 1.2], 1.2), 1)

    def test_midrail_fails(self):
        with self.assertRaises(MeasureError):
            measure.decode_code([1.2, 0.6, 0, 0], 1.2)


class TrimLaw(unittest.TestCase):
    def test_largest_step_either_order(self):
        self.assertEqual(measure.trim_law([130, 120, 118, 110])[0], 10)
        self.assertEqual(measure.trim_law([130, 128, 120, 118])[0], 8)

    def test_bounds_and_monotonic(self):
        step, low, high, falling = measure.trim_law([120, 110, 115, 90])
        self.assertEqual((step, low, high, falling), (25, 90, 120, False))
        self.assertTrue(measure.trim_law([120, 110, 100])[3])

    def test_one_code_fails(self):
        with self.assertRaises(MeasureError):
            measure.trim_law([100])


class Tables(unittest.TestCase):
    def test_reads_columns(self):
        table = measure.read_table(CASES / "search_1010.txt", ["time", "v(trim1)"])
        self.assertEqual(table["v(trim1)"], [0.0, 0.0, 1.2])

    def test_missing_file_fails(self):
        with self.assertRaises(MeasureError):
            measure.read_table(CASES / "absent.txt", ["time"])

    def test_missing_column_fails(self):
        with self.assertRaises(MeasureError):
            measure.read_table(CASES / "search_1010.txt", ["time", "v(spike)"])

    def test_garbled_value_fails(self):
        with self.assertRaises(MeasureError):
            measure.read_table(CASES / "garbled.txt", ["time", "i(vm1)"])

    def test_short_row_fails(self):
        with self.assertRaises(MeasureError):
            measure.read_table(CASES / "short_row.txt", ["time", "i(vm1)"])


class Settings(unittest.TestCase):
    def write(self, text):
        import tempfile
        folder = tempfile.mkdtemp()
        path = Path(folder) / "frames.txt"
        path.write_text(text)
        return path

    def test_reads_names_and_values(self):
        settings = measure.read_settings(self.write("release_s 4e-05\nframe_s 4.5e-06\n"), ["release_s", "frame_s"])
        self.assertEqual(settings, {"release_s": 40e-6, "frame_s": 4.5e-6})

    def test_missing_name_fails(self):
        with self.assertRaises(MeasureError):
            measure.read_settings(self.write("release_s 4e-05\n"), ["release_s", "frame_s"])

    def test_garbled_line_fails(self):
        for text in ("release_s\n", "release_s 4e-05 s\n", "release_s forty\n", "release_s nan\n"):
            with self.assertRaises(MeasureError, msg=text):
                measure.read_settings(self.write(text), ["release_s"])

    def test_missing_file_fails(self):
        with self.assertRaises(MeasureError):
            measure.read_settings(Path("/nonexistent/frames.txt"), ["release_s"])


class Search(unittest.TestCase):
    def setUp(self):
        from rouvel import rig
        self.trim = rig

    def test_code_found(self):
        self.assertEqual(self.trim.read_search(CASES / "search_1010.txt"), 0b1010)

    def test_midrail_bit_fails(self):
        with self.assertRaises(MeasureError):
            self.trim.read_search(CASES / "search_midrail.txt")

    def test_unfinished_search_fails(self):
        with self.assertRaises(MeasureError):
            self.trim.read_search(CASES / "search_unfinished.txt")


if __name__ == "__main__":
    unittest.main()
