#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# test_model.py   known answers and file errors of the channel model
# -----------------------------------------------------------------------------

import math
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
IDEAL = CASES / "ideal.params"
SOURCES = [
    ROOT / "model" / "hoap_model_params.sv",
    *sorted((ROOT / "model").glob("hoap_*_model.sv")),
    ROOT / "rtl" / "hoap_sar.sv",
    ROOT / "benches" / "model_sweep.sv",
]
TIMEOUT_S = 300

# ideal channel, as written in ideal.params
R_F = 500e3
STEP = 100e-9
HALF = 50e-9
DARK = 1e-9
V_REF = 0.35
DONE_US = 610.0
DUAL_DONE_US = 985.0
TOTAL = 3.5e-6
SCHEDULES = ("interleaved", "blocked")

# A wrong factor of 2 moves the residual by at least 10 mV at the ambients below.
RESIDUAL_TOLERANCE = 0.5e-3

# The MSB trial that follows a railed output settles to about 1.8 mV (3.5 nA)
# in its 73 us, so an ambient closer to that edge can land on either side. In
# two phases every trial can follow a railed slot of the other phase.
EDGE_DISTANCE = 5e-9


def read_params(path):
    values = {}
    for line in path.read_text().splitlines():
        words = line.split("#")[0].split()
        if words:
            values[words[0]] = float(words[1])
    return values


def ideal_code(ambient):
    return min(63, math.floor((ambient + DARK) / STEP))


def ideal_out(ambient, code):
    return V_REF + R_F * (ambient + DARK - code * STEP - HALF)


class ChannelModel(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        # a missing simulator fails the run, it never skips it
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise AssertionError(f"{tool} is not on PATH")

        cls.folder = tempfile.TemporaryDirectory(prefix="hoap_model_")
        cls.binary = Path(cls.folder.name) / "model_sweep.vvp"
        command = ["iverilog", "-g2012", "-Wall", "-s", "model_sweep", "-o", str(cls.binary)]
        result = subprocess.run(command + [str(path) for path in SOURCES],
                                capture_output=True, text=True, timeout=TIMEOUT_S)
        if result.returncode != 0 or not cls.binary.exists():
            cls.folder.cleanup()
            raise AssertionError(f"iverilog failed:\n{result.stdout}{result.stderr}")

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def simulate(self, params, start, stop, step, first_word, *extra):
        command = ["vvp", "-n", str(self.binary), f"+model_params={params}",
                   f"+from={start:.9e}", f"+to={stop:.9e}", f"+step={step:.9e}", *extra]
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
        rows = []
        for line in result.stdout.splitlines():
            words = line.split()
            if words and words[0] == first_word:
                fields = dict(zip(words[0::2], words[1::2]))
                rows.append({name: int(value) if name.startswith("code") else float(value)
                             for name, value in fields.items()})
        return result.returncode, rows, result.stdout + result.stderr

    def sweep(self, params, start, stop, step, *extra):
        return self.simulate(params, start, stop, step, "ambient", *extra)

    def dual_sweep(self, params, schedule, start, stop, step, *extra, total=TOTAL):
        return self.simulate(params, start, stop, step, "ambient_a",
                             f"+dual={schedule}", f"+total={total:.9e}", *extra)

    def check_calibration(self, rows, count):
        self.assertEqual(len(rows), count)
        for row in rows:
            ambient = row["ambient"]
            code = ideal_code(ambient)
            with self.subTest(ambient=ambient):
                self.assertEqual(row["code"], code)
                self.assertEqual(row["done_us"], DONE_US)
                self.assertLess(abs(row["out"] - ideal_out(ambient, code)), RESIDUAL_TOLERANCE)

    def check_dual_calibration(self, rows, count):
        self.assertEqual(len(rows), count)
        for row in rows:
            with self.subTest(ambient_a=row["ambient_a"], ambient_b=row["ambient_b"]):
                self.assertEqual(row["done_us"], DUAL_DONE_US)
                for phase in "ab":
                    ambient = row[f"ambient_{phase}"]
                    code = ideal_code(ambient)
                    self.assertEqual(row[f"code_{phase}"], code, phase)
                    self.assertLess(abs(row[f"out_{phase}"] - ideal_out(ambient, code)),
                                    RESIDUAL_TOLERANCE, phase)

    # =========================================================================
    # Known answers
    # =========================================================================

    def test_ideal_file_holds_the_typed_answer(self):
        values = read_params(IDEAL)
        self.assertEqual(values["r_f"], R_F)
        self.assertEqual(values["i_half"], HALF)
        self.assertEqual(values["i_dark"], DARK)
        self.assertEqual(values["v_ground"], V_REF)
        self.assertEqual(values["v_offset"], 0.0)
        for code in range(64):
            self.assertAlmostEqual(values[f"i_code_{code}"], code * STEP, delta=1e-18)

    # Each pair lies on both sides of the ambient at which code k starts.
    def test_both_sides_of_code_edges(self):
        for code in (1, 2, 7, 8, 23, 24, 31, 32, 33, 47, 62, 63):
            edge = code * STEP - DARK
            start = edge - EDGE_DISTANCE
            returncode, rows, output = self.sweep(IDEAL, start, edge + EDGE_DISTANCE, 2 * EDGE_DISTANCE)
            with self.subTest(code=code):
                self.assertEqual(returncode, 0, output)
                self.assertEqual([row["code"] for row in rows], [code - 1, code], output)
                self.check_calibration(rows, 2)

    def test_ends_of_the_range(self):
        for ambient in (0.0, 3.5e-6, 6.4e-6, 7.0e-6):
            returncode, rows, output = self.sweep(IDEAL, ambient, ambient, 1e-9)
            self.assertEqual(returncode, 0, output)
            self.check_calibration(rows, 1)

    def test_residual_follows_ambient_within_a_code(self):
        returncode, rows, output = self.sweep(IDEAL, 2.31e-6, 2.39e-6, 20e-9)
        self.assertEqual(returncode, 0, output)
        self.check_calibration(rows, 5)

    def test_sweep_split_into_chunks(self):
        returncode, whole, output = self.sweep(IDEAL, 0.0, 10e-9, 1e-9)
        self.assertEqual(returncode, 0, output)
        self.assertEqual(len(whole), 11)
        returncode, chunk, output = self.sweep(IDEAL, 0.0, 10e-9, 1e-9, "+first=3", "+count=4")
        self.assertEqual(returncode, 0, output)
        self.assertEqual(chunk, whole[3:7])

    # =========================================================================
    # Two phases
    # =========================================================================

    # pairs (A, 3.5 uA - A) in the middle of codes, every even code up to 34
    def test_dual_pairs_over_the_range(self):
        for schedule in SCHEDULES:
            returncode, rows, output = self.dual_sweep(IDEAL, schedule, 0.05e-6, 3.45e-6, 0.2e-6)
            with self.subTest(schedule=schedule):
                self.assertEqual(returncode, 0, output)
                self.check_dual_calibration(rows, 18)
                self.assertEqual([row["code_a"] for row in rows], list(range(0, 35, 2)))
                self.assertEqual([row["code_b"] for row in rows], list(range(34, -1, -2)))

    # A at 50 nA rails the output low in its first three trials and B at
    # 6.25 uA rails it high in its first two, so that in the interleaved
    # schedule the early trials of each phase follow a railed slot of the other.
    def test_dual_one_phase_railed(self):
        pairs = ((0.05e-6, 6.25e-6), (6.25e-6, 0.05e-6), (0.05e-6, 3.45e-6))
        for schedule in SCHEDULES:
            for ambient_a, ambient_b in pairs:
                returncode, rows, output = self.dual_sweep(IDEAL, schedule, ambient_a, ambient_a,
                                                           1e-9, total=ambient_a + ambient_b)
                with self.subTest(schedule=schedule, ambient_a=ambient_a, ambient_b=ambient_b):
                    self.assertEqual(returncode, 0, output)
                    self.check_dual_calibration(rows, 1)
                    self.assertAlmostEqual(rows[0]["ambient_b"], ambient_b, delta=1e-15)

    # Each phase in turn lies on both sides of the ambient at which code k
    # starts, with the other phase in the middle of code 63 - k.
    def test_dual_both_sides_of_code_edges(self):
        for schedule in SCHEDULES:
            for code in (1, 2, 7, 8, 23, 24, 31, 32, 33, 47, 62, 63):
                edge = code * STEP - DARK
                middle = (63 - code + 0.5) * STEP - DARK
                cases = (("a", edge - EDGE_DISTANCE, edge + EDGE_DISTANCE),
                         ("b", middle - EDGE_DISTANCE, middle + EDGE_DISTANCE))
                for phase, start, stop in cases:
                    returncode, rows, output = self.dual_sweep(IDEAL, schedule, start, stop,
                                                               2 * EDGE_DISTANCE,
                                                               total=middle + edge)
                    with self.subTest(schedule=schedule, code=code, phase=phase):
                        self.assertEqual(returncode, 0, output)
                        self.check_dual_calibration(rows, 2)
                        codes = [row[f"code_{phase}"] for row in rows]
                        self.assertEqual(sorted(codes), [code - 1, code], output)

    def test_dual_residual_follows_ambient_within_a_code(self):
        for schedule in SCHEDULES:
            returncode, rows, output = self.dual_sweep(IDEAL, schedule, 2.31e-6, 2.39e-6, 20e-9)
            with self.subTest(schedule=schedule):
                self.assertEqual(returncode, 0, output)
                self.check_dual_calibration(rows, 5)

    def test_dual_sweep_split_into_chunks(self):
        for schedule in SCHEDULES:
            returncode, whole, output = self.dual_sweep(IDEAL, schedule, 0.0, 10e-9, 1e-9)
            self.assertEqual(returncode, 0, output)
            self.assertEqual(len(whole), 11)
            returncode, chunk, output = self.dual_sweep(IDEAL, schedule, 0.0, 10e-9, 1e-9,
                                                        "+first=3", "+count=4")
            self.assertEqual(returncode, 0, output)
            self.assertEqual(chunk, whole[3:7])

    def test_unknown_schedule_refused(self):
        returncode, rows, output = self.dual_sweep(IDEAL, "alternate", 1e-6, 1e-6, 1e-9)
        self.assertNotEqual(returncode, 0, output)
        self.assertEqual(rows, [])
        self.assertIn("alternate", output)

    # =========================================================================
    # Parameter file errors
    # =========================================================================

    def check_refused(self, params, *expected):
        returncode, rows, output = self.sweep(params, 0.0, 0.0, 1e-9)
        self.assertNotEqual(returncode, 0, output)
        self.assertEqual(rows, [])
        self.assertIn("FATAL", output)
        for text in expected:
            self.assertIn(text, output)

    def line_of(self, path, start):
        for number, line in enumerate(path.read_text().splitlines(), 1):
            if line.startswith(start):
                return number
        self.fail(f"{path} has no line starting with {start!r}")

    def test_missing_file(self):
        with tempfile.TemporaryDirectory() as folder:
            missing = Path(folder) / "absent.params"
            self.check_refused(missing, str(missing))

    def test_garbled_line(self):
        path = CASES / "garbled_line.params"
        self.check_refused(path, f"{path}:{self.line_of(path, 'c_f ')}:")

    def test_missing_name(self):
        path = CASES / "missing_name.params"
        self.check_refused(path, str(path), "i_half")

    def test_unknown_name(self):
        path = CASES / "unknown_name.params"
        self.check_refused(path, f"{path}:{self.line_of(path, 'r_b ')}:", "r_b")

    def test_repeated_name(self):
        path = CASES / "repeated_name.params"
        repeated = [number for number, line in enumerate(path.read_text().splitlines(), 1)
                    if line.startswith("r_f ")][-1]
        self.check_refused(path, f"{path}:{repeated}:", "r_f")

    def test_non_finite_value(self):
        path = CASES / "nonfinite_value.params"
        self.check_refused(path, f"{path}:{self.line_of(path, 'i_dark ')}:", "not finite")


if __name__ == "__main__":
    unittest.main()
