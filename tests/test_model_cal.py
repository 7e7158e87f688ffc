#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# test_model_cal.py   Tests of the model calibration's measurements
# -----------------------------------------------------------------------------

import os
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import model_cal  # noqa: E402


def line(ambient, code, out):
    return f"ambient {ambient:.6e} code {code} done_us 650.0 out {out:.6f}"


class SweepFigures(unittest.TestCase):

    def test_known_answer(self):
        rows = model_cal.read_sweep([line(0.0, 0, 0.36), line(1e-7, 1, 0.33), line(2e-7, 2, 0.371)])
        residual_mv, missing = model_cal.sweep_figures(rows)
        self.assertAlmostEqual(residual_mv, 21.0, places=6)
        self.assertEqual(missing, [])

    def test_worst_in_both_orders(self):
        low = (0.0, 0, 0.35 - 0.040)
        high = (1e-7, 1, 0.35 + 0.025)
        for rows in ([low, high], [high, low]):
            self.assertAlmostEqual(model_cal.sweep_figures(rows)[0], 40.0, places=6)

    def test_missing_codes(self):
        rows = [(0.0, 0, 0.35), (1e-7, 1, 0.35), (3e-7, 3, 0.35), (5e-7, 5, 0.35)]
        self.assertEqual(model_cal.sweep_figures(rows)[1], [2, 4])

    def test_codes_above_the_sweep_not_missing(self):
        rows = [(0.0, 0, 0.35), (1e-7, 1, 0.35)]
        self.assertEqual(model_cal.sweep_figures(rows)[1], [])


class SweepLines(unittest.TestCase):

    def test_other_lines_ignored(self):
        rows = model_cal.read_sweep(["VCD info: nothing", line(2.35e-6, 23, 0.3612), ""])
        self.assertEqual(rows, [(2.35e-6, 23, 0.3612)])

    def test_garbled_line_fails(self):
        with self.assertRaises(model_cal.SimulationError):
            model_cal.read_sweep(["ambient 1e-7 code x out 0.35"])

    def test_missing_key_fails(self):
        with self.assertRaises(model_cal.SimulationError):
            model_cal.read_sweep(["ambient 1e-7 code 1"])

    def test_code_out_of_range_fails(self):
        with self.assertRaises(model_cal.SimulationError):
            model_cal.read_sweep([line(1e-7, 64, 0.35)])

    def test_no_result_fails(self):
        with self.assertRaises(model_cal.SimulationError):
            model_cal.read_sweep(["Error: parameter file missing"])


class PrintedValues(unittest.TestCase):

    def test_known_answer(self):
        report = "r_f = 4.96747e+05\nnoise\nc_f = 1.97524e-11\n"
        values = model_cal.printed_values(report, ("r_f", "c_f"))
        self.assertEqual(values, {"r_f": 4.96747e5, "c_f": 1.97524e-11})

    def test_missing_name_fails(self):
        with self.assertRaises(model_cal.SimulationError):
            model_cal.printed_values("r_f = 1\n", ("r_f", "c_f"))

    def test_garbled_value_fails(self):
        with self.assertRaises(model_cal.SimulationError):
            model_cal.printed_values("r_f = 4.9e+0x\n", ("r_f",))

    def test_not_finite_fails(self):
        with self.assertRaises(model_cal.SimulationError):
            model_cal.printed_values("r_f = nan\n", ("r_f",))

    def test_printed_twice_fails(self):
        with self.assertRaises(model_cal.SimulationError):
            model_cal.printed_values("r_f = 1\nr_f = 2\n", ("r_f",))


class Decks(unittest.TestCase):

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        (self.folder / "part.spice").write_text("R1 a b 1k\n")
        self.deck = self.folder / "deck.sp"
        self.deck.write_text("title\n.include part.spice\n.param iamb=0 code=3\n.end\n")
        os.environ["SIGNOFF_HEADER"] = "/header.spice"
        os.environ["SIGNOFF_NETLIST"] = "/cells.spice"

    def test_header_include_and_override(self):
        text = model_cal.inline_deck(self.deck, {"iamb": "2.35e-06"}).splitlines()
        self.assertEqual(text[:3], ["title", ".include /header.spice", ".include /cells.spice"])
        self.assertIn("R1 a b 1k", text)
        self.assertIn(".param iamb=2.35e-06 code=3", text)

    def test_unknown_override_fails(self):
        with self.assertRaises(model_cal.SimulationError):
            model_cal.inline_deck(self.deck, {"vground": "0.35"})

    def test_missing_include_fails(self):
        (self.folder / "part.spice").unlink()
        with self.assertRaises(OSError):
            model_cal.inline_deck(self.deck)


if __name__ == "__main__":
    unittest.main()
