import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rouvel import rig, spice  # noqa: E402
from rouvel.measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"


class PrintedFigures(unittest.TestCase):
    def test_measures_prints_and_echoes(self):
        text = (CASES / "deck_log.txt").read_text()
        figures = dict(spice.printed_figures(text))
        self.assertAlmostEqual(figures["out_peak_v"], 1.749529e-02)
        self.assertAlmostEqual(figures["hold_release_us"], 33.85226)
        self.assertEqual(figures["sweep_runs"], 16.0)

    def test_chatter_is_not_a_figure(self):
        figures = dict(spice.printed_figures((CASES / "deck_log.txt").read_text()))
        self.assertNotIn("TEMP", figures)
        self.assertNotIn("switch_v_3", figures)  # printed without a value

    def test_garbled_log_has_no_figure(self):
        self.assertEqual(spice.printed_figures((CASES / "garbled.txt").read_text()), [])


class FatalLines(unittest.TestCase):
    def test_error_lines_void_a_run(self):
        for line in ("Error: no such vector i(vdet)", "doAnalyses: TRAN:  Timestep too small; time = 1e-5",
                     "ERROR: fatal error in ngspice, exit(1)", "tran simulation(s) aborted"):
            self.assertTrue(spice.FATAL.search(line), line)

    def test_titles_and_figures_do_not(self):
        for line in ("Circuit: mirror: burst charge after idle, idle error and pin loop step",
                     "burst_error_pct = -0.6", "Warning: Dynamic gmin stepping failed"):
            self.assertFalse(spice.FATAL.search(line), line)

    def test_a_pause_the_deck_asked_for_does_not(self):
        self.assertFalse(spice.FATAL.search("doAnalyses: pause requested"))

    def test_other_analysis_stops_do(self):
        self.assertTrue(spice.FATAL.search("doAnalyses: iteration limit reached"))


class SearchLength(unittest.TestCase):
    def write_rtl(self, folder, text):
        path = Path(folder) / "trim_sar.sv"
        path.write_text(text)
        return path

    def test_wait_read_from_the_rtl(self):
        with tempfile.TemporaryDirectory() as folder:
            path = self.write_rtl(folder, "module m #(\n    parameter int WAIT_CYCLES = 37  // hold\n) ();\n")
            self.assertEqual(rig.wait_cycles(path), 37)

    def test_rtl_without_a_wait_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(MeasureError):
                rig.wait_cycles(self.write_rtl(folder, "module m ();\n"))

    def test_product_rtl_has_one(self):
        self.assertGreater(rig.wait_cycles(), 0)

    def test_stop_covers_the_wait_and_four_frames(self):
        # reset at 0.2 us, 10 clocks of wait, 1 to start, 4 frames of 5, 2 to settle
        self.assertAlmostEqual(rig.search_stop(10) * 1e6, 33.2)


if __name__ == "__main__":
    unittest.main()


class SignoffPoint(unittest.TestCase):
    BASE = {"SIGNOFF_DIR": "/tmp/run", "SIGNOFF_HEADER": "/tmp/run/header.spice",
            "SIGNOFF_NETLIST": "/tmp/run/cells.spice", "SIGNOFF_VDD": "1.08", "SIGNOFF_TEMP": "70"}

    def test_corner_run_is_not_a_sample(self):
        point = spice.Point(dict(self.BASE, SIGNOFF_SEED=""))
        self.assertFalse(point.sample)
        self.assertEqual((point.vdd, point.temp), (1.08, 70.0))

    def test_mismatch_run_is_a_sample(self):
        self.assertTrue(spice.Point(dict(self.BASE, SIGNOFF_SEED="7")).sample)

    def test_missing_setting_fails(self):
        environ = dict(self.BASE)
        del environ["SIGNOFF_VDD"]
        with self.assertRaises(MeasureError):
            spice.Point(environ)
