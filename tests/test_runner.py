import shutil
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


class SharedRuns(unittest.TestCase):
    """spice.run_shared runs a deck once per sign-off run and hands its record to the same deck
    elsewhere; these run a two-resistor deck through ngspice."""

    def folder(self, root, bench, point, part):
        folder = Path(root) / "spec" / bench / point
        folder.mkdir(parents=True)
        (folder / "part.spice").write_text(part)
        return folder

    def deck(self, folder):
        return (CASES / "divider_deck.sp").read_text().replace("{folder}", str(folder))

    def out(self, folder):
        return float((folder / "out.txt").read_text().split()[-1])

    def test_the_same_deck_runs_once(self):
        with tempfile.TemporaryDirectory() as root:
            first = self.folder(root, "trim", "tt_temp_0", "r2 b 0 3k\n")
            second = self.folder(root, "main", "tt", "r2 b 0 3k\n")
            spice.run_shared(first, self.deck(first), "run", ["out.txt"])
            spice.run_shared(second, self.deck(second), "run", ["out.txt"])
            self.assertFalse((first / "run.shared").exists())
            self.assertIn(str(first), (second / "run.shared").read_text())
            self.assertAlmostEqual(self.out(first), 0.75)
            self.assertAlmostEqual(self.out(second), 0.75)

    def test_an_included_file_that_differs_runs_again(self):
        with tempfile.TemporaryDirectory() as root:
            first = self.folder(root, "trim", "tt", "r2 b 0 3k\n")
            second = self.folder(root, "trim", "ss", "r2 b 0 1k\n")
            spice.run_shared(first, self.deck(first), "run", ["out.txt"])
            spice.run_shared(second, self.deck(second), "run", ["out.txt"])
            self.assertFalse((second / "run.shared").exists())
            self.assertAlmostEqual(self.out(second), 0.5)

    def test_a_failed_run_is_not_stored(self):
        with tempfile.TemporaryDirectory() as root:
            # a second source across v1: ngspice stops on a singular matrix
            folders = [self.folder(root, "trim", point, "v2 a 0 2\n") for point in ("tt", "ss")]
            for folder in folders:
                with self.assertRaises(MeasureError):
                    spice.run_shared(folder, self.deck(folder), "run", ["out.txt"])
                self.assertFalse((folder / "run.shared").exists())
            self.assertEqual([p for p in (Path(root) / "spec" / spice.SHARED_STORE).glob("*")], [])

    def test_a_missing_include_fails(self):
        with tempfile.TemporaryDirectory() as root:
            folder = self.folder(root, "trim", "tt", "")
            (folder / "part.spice").unlink()
            with self.assertRaises(MeasureError):
                spice.run_shared(folder, self.deck(folder), "run", ["out.txt"])


class SearchHeader(unittest.TestCase):
    def header(self, root, case):
        folder = Path(root) / case
        folder.mkdir()
        shutil.copyfile(CASES / f"{case}.spice", folder / "header.spice")
        point = spice.Point({"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(folder / "header.spice"),
                             "SIGNOFF_NETLIST": str(folder / "cells.spice"), "SIGNOFF_VDD": "1.08",
                             "SIGNOFF_TEMP": "0"})
        return rig.search_header(point).read_text()

    def test_search_at_27_c_and_1v2(self):
        with tempfile.TemporaryDirectory() as root:
            text = self.header(root, "header_tt_0c")
        self.assertIn(".temp 27\n", text)
        self.assertIn(".param vdd=1.2\n", text)
        self.assertNotIn(".temp 0", text)
        self.assertNotIn("1.08", text)

    def test_same_at_every_supply_and_temperature_of_a_corner(self):
        with tempfile.TemporaryDirectory() as root:
            self.assertEqual(self.header(root, "header_tt_0c"), self.header(root, "header_tt_70c"))

    def test_corners_differ(self):
        with tempfile.TemporaryDirectory() as root:
            self.assertNotEqual(self.header(root, "header_tt_0c"), self.header(root, "header_ss_0c"))

    def test_header_without_temperature_fails(self):
        with tempfile.TemporaryDirectory() as root:
            with self.assertRaises(MeasureError):
                self.header(root, "header_no_temp")
