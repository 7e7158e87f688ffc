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
    return f"ambient {ambient:.6e} code {code} done_us 610.0 out {out:.6f}"


def dual_line(ambient_a, code_a, out_a, ambient_b, code_b, out_b):
    return (f"ambient_a {ambient_a:.6e} ambient_b {ambient_b:.6e} code_a {code_a} "
            f"code_b {code_b} done_us 985.0 out_a {out_a:.6f} out_b {out_b:.6f}")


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


class DualFigures(unittest.TestCase):

    def test_known_answer(self):
        rows = model_cal.read_dual([dual_line(0.0, 0, 0.36, 3.5e-6, 35, 0.34),
                                    dual_line(1e-7, 1, 0.33, 3.4e-6, 34, 0.371)])
        residual_mv, missing = model_cal.dual_figures(rows)
        self.assertAlmostEqual(residual_mv, 21.0, places=6)
        self.assertEqual(missing, {"A": [], "B": list(range(34))})

    def test_worst_in_either_phase(self):
        low = (0.0, 0, 0.35 - 0.040)
        high = (1e-7, 1, 0.35 + 0.025)
        for rows in ([(low, high)], [(high, low)]):
            self.assertAlmostEqual(model_cal.dual_figures(rows)[0], 40.0, places=6)

    def test_missing_codes_of_each_phase(self):
        codes = ((0, 5), (1, 3), (3, 1), (5, 0))
        rows = [((0.0, a, 0.35), (0.0, b, 0.35)) for a, b in codes]
        self.assertEqual(model_cal.dual_figures(rows)[1], {"A": [2, 4], "B": [2, 4]})

    def test_codes_of_the_other_phase_not_counted(self):
        rows = [((0.0, 0, 0.35), (0.0, 2, 0.35)), ((0.0, 1, 0.35), (0.0, 0, 0.35))]
        self.assertEqual(model_cal.dual_figures(rows)[1], {"A": [], "B": [1]})


class DualLines(unittest.TestCase):

    def test_known_answer(self):
        rows = model_cal.read_dual([dual_line(4e-7, 4, 0.3512, 3.3e-6, 33, 0.3387)])
        self.assertEqual(rows, [((4e-7, 4, 0.3512), (3.3e-6, 33, 0.3387))])

    def test_other_lines_ignored(self):
        rows = model_cal.read_dual(["VCD info: nothing", line(2.35e-6, 23, 0.3612),
                                    dual_line(2.35e-6, 23, 0.3612, 1.15e-6, 11, 0.3498), ""])
        self.assertEqual(rows, [((2.35e-6, 23, 0.3612), (1.15e-6, 11, 0.3498))])

    def test_one_phase_reader_ignores_dual_lines(self):
        rows = model_cal.read_sweep([dual_line(4e-7, 4, 0.35, 3.3e-6, 33, 0.35),
                                     line(2.35e-6, 23, 0.3612)])
        self.assertEqual(rows, [(2.35e-6, 23, 0.3612)])

    def test_garbled_line_fails(self):
        garbled = dual_line(4e-7, 4, 0.35, 3.3e-6, 33, 0.35).replace("code_b 33", "code_b x")
        with self.assertRaises(model_cal.SimulationError):
            model_cal.read_dual([garbled])

    def test_missing_key_fails(self):
        for key in ("ambient_b", "code_a", "out_b", "done_us"):
            words = dual_line(4e-7, 4, 0.35, 3.3e-6, 33, 0.35).split()
            position = words.index(key)
            cut = " ".join(words[:position] + words[position + 2:])
            with self.subTest(key=key), self.assertRaises(model_cal.SimulationError):
                model_cal.read_dual([cut])

    def test_code_out_of_range_fails(self):
        for codes in ((64, 3), (3, 64), (-1, 3)):
            with self.subTest(codes=codes), self.assertRaises(model_cal.SimulationError):
                model_cal.read_dual([dual_line(4e-7, codes[0], 0.35, 3.3e-6, codes[1], 0.35)])

    def test_not_finite_fails(self):
        with self.assertRaises(model_cal.SimulationError):
            model_cal.read_dual([dual_line(4e-7, 4, 0.35, 3.3e-6, 33, 0.35).replace(
                "out_b 0.350000", "out_b nan")])

    def test_no_result_fails(self):
        with self.assertRaises(model_cal.SimulationError):
            model_cal.read_dual([line(2.35e-6, 23, 0.3612)])


class DualMode(unittest.TestCase):

    def test_channel_code_must_be_a_dac_code(self):
        self.assertEqual(model_cal.dac_code(33.0, "channel_dual"), 33)
        for value in (64.0, -1.0, 32.5):
            with self.subTest(value=value), self.assertRaises(model_cal.SimulationError):
                model_cal.dac_code(value, "channel_dual")


class ModelRuns(unittest.TestCase):

    def test_grid_as_the_bench_counts_it(self):
        for start, stop, step, points in ((0.0, 3.5e-6, 10e-9, 351), (0.0, 3.5e-6, 1e-9, 3501),
                                          (4e-7, 4e-7, 1e-9, 1)):
            self.assertEqual(model_cal.grid_arguments(start, stop, step)[1], points)
        self.assertEqual(model_cal.grid_arguments(0.0, 3.5e-6, 1e-8)[0],
                         ["+from=0.000000e+00", "+to=3.500000e-06", "+step=1.000000e-08"])

    def test_short_sweep_fails(self):
        with self.assertRaises(model_cal.SimulationError):
            model_cal.check_count([(0.0, 0, 0.35)], 2, "sweep")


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

    # Later lines of the two-phase deck compare pair in expressions, which the
    # override pattern also matches.
    def test_override_stops_at_the_first_line(self):
        self.deck.write_text("title\n.param pair=1\n.param ia={pair == 3 ? 1.7u : 0.4u}\n"
                             ".param blocks={pair == 3 ? 6 : 1}\n.end\n")
        text = model_cal.inline_deck(self.deck, {"pair": "3"}).splitlines()
        self.assertEqual(text[3:6], [".param pair=3", ".param ia={pair == 3 ? 1.7u : 0.4u}",
                                     ".param blocks={pair == 3 ? 6 : 1}"])

    def test_dual_channel_deck_override(self):
        deck = model_cal.BENCHES / "channel_dual.sp"
        plain = model_cal.inline_deck(deck, root_link="hoap_sar.vvp").splitlines()
        text = model_cal.inline_deck(deck, {"pair": "3"}, "hoap_sar.vvp").splitlines()
        changed = [(before, after) for before, after in zip(plain, text) if before != after]
        self.assertEqual(len(plain), len(text))
        self.assertEqual(changed, [(".param pair=1", ".param pair=3")])
        self.assertNotIn("$ROOT/build/rtl/hoap_sar.vvp", "\n".join(text))
        self.assertIn('sim_args=["hoap_sar.vvp"]', "\n".join(text))

    def test_missing_include_fails(self):
        (self.folder / "part.spice").unlink()
        with self.assertRaises(OSError):
            model_cal.inline_deck(self.deck)


if __name__ == "__main__":
    unittest.main()
