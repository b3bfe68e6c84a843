import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import deck  # noqa: E402
from rouvel import spice  # noqa: E402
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


class WithOption(unittest.TestCase):
    def test_option_follows_the_header(self):
        text = "* title\n.include /h/header.spice\n.include /h/cells.spice\nr1 a 0 1k\n"
        lines = spice.with_option(text, Path("/h/header.spice"), ".option reltol=5e-5").splitlines()
        self.assertEqual(lines[1], ".include /h/header.spice")
        self.assertEqual(lines[2], ".option reltol=5e-5")
        self.assertEqual(lines[3], ".include /h/cells.spice")

    def test_deck_without_the_header_fails(self):
        with self.assertRaises(MeasureError):
            spice.with_option("* title\nr1 a 0 1k\n", Path("/h/header.spice"), ".option reltol=5e-5")


class Compose(unittest.TestCase):
    def write_deck(self, folder, text):
        path = Path(folder) / "benches" / "b.sp"
        path.parent.mkdir()
        path.write_text(text)
        return path

    def test_header_first_includes_absolute_and_done_mark(self):
        with tempfile.TemporaryDirectory() as folder:
            path = self.write_deck(folder, "Title\n.include lib/x.sp\n.control\nrun\n.endc\n.end\n")
            lines = deck.compose(path, "/s/header.spice", "/s/cells.spice").splitlines()
            self.assertEqual(lines[:3], ["Title", ".include /s/header.spice", ".include /s/cells.spice"])
            self.assertEqual(lines[3], f".include {(Path(folder) / 'benches' / 'lib' / 'x.sp').resolve()}")
            self.assertEqual(lines.index(f"echo {spice.DONE}") + 1, lines.index(".endc"))

    def test_deck_without_control_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = self.write_deck(folder, "Title\nr1 a 0 1k\n.tran 1n 1u\n.end\n")
            with self.assertRaises(MeasureError):
                deck.compose(path, "/s/header.spice", "/s/cells.spice")

    def test_empty_deck_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = self.write_deck(folder, "")
            with self.assertRaises(MeasureError):
                deck.compose(path, "/s/header.spice", "/s/cells.spice")


class FatalLines(unittest.TestCase):
    def test_error_lines_void_a_run(self):
        for line in ("Error: no such vector i(vdet)", "doAnalyses: TRAN:  Timestep too small; time = 1e-5",
                     "ERROR: fatal error in ngspice, exit(1)", "tran simulation(s) aborted"):
            self.assertTrue(spice.FATAL.search(line), line)

    def test_titles_and_figures_do_not(self):
        for line in ("Circuit: mirror: burst charge after idle, idle error and pin loop step",
                     "burst_error_pct = -0.6", "Warning: Dynamic gmin stepping failed"):
            self.assertFalse(spice.FATAL.search(line), line)


if __name__ == "__main__":
    unittest.main()
