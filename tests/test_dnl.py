#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# test_dnl.py   known answers for the DNL measurement
# -----------------------------------------------------------------------------

import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "dnl.py"
LSB = 100e-9


def sweep(currents, half=0.5 * LSB):
    lines = [f"{code} {current:.6e}" for code, current in enumerate(currents)]
    return "\n".join(lines + [f"half {half:.6e}"]) + "\n"


def ideal():
    return [code * LSB for code in range(64)]


def run(text):
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "idac_codes.txt"
        path.write_text(text)
        result = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures


class Linearity(unittest.TestCase):

    def test_ideal_dac(self):
        code, figures = run(sweep(ideal()))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["dnl_lsb"], 0, places=3)
        self.assertAlmostEqual(figures["half_lsb"], 0.5, places=3)

    # 31 units in the MSB group: step 31 to 32 is 0 LSB wide before the end-point
    # correction, and every other step widens by 1/62
    def test_msb_group_one_unit_short(self):
        currents = [code * LSB - (LSB if code >= 32 else 0) for code in range(64)]
        _, figures = run(sweep(currents))
        self.assertAlmostEqual(figures["dnl_lsb"], 1.0, places=2)

    # a wide step reads the same as a narrow one, wherever it lies
    def test_worst_step_either_sign_and_place(self):
        wide = [code * LSB + (0.3 * LSB if code >= 10 else 0) for code in range(64)]
        narrow = [code * LSB - (0.3 * LSB if code >= 50 else 0) for code in range(64)]
        _, high = run(sweep(wide))
        _, low = run(sweep(narrow))
        lsb_wide = (63 * LSB + 0.3 * LSB) / 63
        lsb_narrow = (63 * LSB - 0.3 * LSB) / 63
        self.assertAlmostEqual(high["dnl_lsb"], 1.3 * LSB / lsb_wide - 1, places=3)
        self.assertAlmostEqual(low["dnl_lsb"], 1 - 0.7 * LSB / lsb_narrow, places=3)

    def test_half_step_scales(self):
        _, figures = run(sweep(ideal(), half=LSB))
        self.assertAlmostEqual(figures["half_lsb"], 1.0, places=3)

    def test_missing_code_fails(self):
        text = sweep(ideal()).replace("17 1.700000e-06\n", "")
        code, _ = run(text)
        self.assertNotEqual(code, 0)

    def test_garbled_line_fails(self):
        code, _ = run(sweep(ideal()).replace("40 4.000000e-06", "40 nan"))
        self.assertNotEqual(code, 0)
        code, _ = run(sweep(ideal()).replace("41 4.100000e-06", "41"))
        self.assertNotEqual(code, 0)

    def test_missing_file_fails(self):
        result = subprocess.run([sys.executable, str(SCRIPT), "/nonexistent/idac_codes.txt"], capture_output=True)
        self.assertNotEqual(result.returncode, 0)

    def test_falling_dac_fails(self):
        code, _ = run(sweep(list(reversed(ideal()))))
        self.assertNotEqual(code, 0)


if __name__ == "__main__":
    unittest.main()
