#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# test_layout_rules.py   known answers for the tie and spacing measurement
# -----------------------------------------------------------------------------

import json
import os
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "layout_rules.py"

ACTIV     = (1, 0)
CONT      = (6, 0)
PSD       = (14, 0)
NWELL     = (31, 0)
METAL1    = (8, 0)
METAL2    = (10, 0)
METAL3    = (30, 0)
TOPMETAL2 = (134, 0)

# The layouts are written by the interpreter that runs the script, so that
# this file needs no klayout module of its own.
WRITER = """
import json
import sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
for name, shapes in json.loads(sys.argv[2]).items():
    cell = layout.create_cell(name)
    for layer, datatype, left, bottom, right, top in shapes:
        cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(left, bottom, right, top))
layout.write(sys.argv[1])
"""


def klayout_python():
    for candidate in (os.environ.get("PYTHON_EXE"), "python3"):
        if candidate and shutil.which(candidate):
            probe = subprocess.run([candidate, "-c", "import klayout.db"], capture_output=True)
            if probe.returncode == 0:
                return candidate
    return None


PYTHON = klayout_python()


# =============================================================================
# Layouts
# =============================================================================

def box(layer, left, bottom, right, top):
    return [*layer, left, bottom, right, top]


def nplus(x, y):
    return [box(ACTIV, x, y, x + 1, y + 1)]


def tie(x, y, contact=True):
    shapes = [box(ACTIV, x, y, x + 1, y + 1), box(PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2)]
    if contact:
        shapes.append(box(CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58))
    return shapes


def lines(layer, width, gap, run, length=2.0, other=0.2):
    return [box(layer, 0, 0, length, width), box(layer, 0, width + gap, run, width + gap + other)]


def write(folder, cells):
    path = Path(folder) / "layout.gds"
    subprocess.run([PYTHON, "-c", WRITER, str(path), json.dumps(cells)], check=True)
    return path


def measure(path, *extra):
    result = subprocess.run([PYTHON, str(SCRIPT), str(path), *extra], capture_output=True, text=True)
    figures = {}
    plain = []
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
        else:
            plain.append(line)
    return result.returncode, figures, plain


def run(shapes):
    with tempfile.TemporaryDirectory() as folder:
        return measure(write(folder, {"TOP": shapes}))


class LayoutCase(unittest.TestCase):

    def setUp(self):
        self.assertIsNotNone(PYTHON, "neither $PYTHON_EXE nor python3 has the klayout module")


# =============================================================================
# LU.b
# =============================================================================

class TieDistance(LayoutCase):

    def test_tie_at_19um_passes(self):
        code, figures, plain = run(nplus(0, 0) + tie(19, 0))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["lub_worst_um"], 19.0, delta=0.01)
        self.assertEqual(figures["lub_areas"], 1)
        self.assertEqual(figures["lub_violations"], 0)
        self.assertEqual(plain, [])

    def test_tie_at_21um_fails(self):
        code, figures, plain = run(nplus(0, 0) + tie(21, 0))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["lub_worst_um"], 21.0, delta=0.01)
        self.assertEqual(figures["lub_areas"], 1)
        self.assertEqual(figures["lub_violations"], 1)
        self.assertEqual(len(plain), 1)
        self.assertTrue(plain[0].startswith("LU.b "))

    # one Activ shape, half of it under pSD
    def test_abutted_tie(self):
        shapes = [box(ACTIV, 0, 0, 2, 1), box(PSD, 1, -0.2, 2.2, 1.2), box(CONT, 1.42, 0.42, 1.58, 0.58)]
        _, figures, _ = run(shapes)
        self.assertAlmostEqual(figures["lub_worst_um"], 1.0, delta=0.01)
        self.assertEqual(figures["lub_areas"], 1)

    # corner to corner over 12 um and 9 um: 15 um, where a square metric
    # gives 12 and a Manhattan one 21
    def test_distance_is_euclidean(self):
        _, figures, _ = run(nplus(0, 0) + tie(12, 9))
        self.assertAlmostEqual(figures["lub_worst_um"], 15.0, delta=0.01)

    def test_only_contacted_ties_outside_nwell_count(self):
        shapes = nplus(0, 0) + tie(4, 0, contact=False) + tie(0, 4) + tie(15, 0)
        shapes.append(box(NWELL, -1, 3, 2, 6))
        _, figures, _ = run(shapes)
        self.assertAlmostEqual(figures["lub_worst_um"], 15.0, delta=0.01)
        self.assertEqual(figures["lub_areas"], 1)

    def test_activ_in_nwell_is_no_area(self):
        shapes = nplus(0, 0) + tie(5, 0) + nplus(60, 0) + [box(NWELL, 59, -1, 62, 2)]
        _, figures, _ = run(shapes)
        self.assertAlmostEqual(figures["lub_worst_um"], 5.0, delta=0.01)
        self.assertEqual(figures["lub_areas"], 1)

    # the worst of two areas, whichever is drawn first
    def test_worst_area_in_both_orders(self):
        near = nplus(0, 0) + tie(5, 0)
        far = nplus(0, 40) + tie(15, 40)
        for shapes in (near + far, far + near):
            _, figures, _ = run(shapes)
            self.assertAlmostEqual(figures["lub_worst_um"], 15.0, delta=0.01)
            self.assertEqual(figures["lub_areas"], 2)

    def test_no_tie_fails(self):
        _, figures, plain = run(nplus(0, 0) + nplus(5, 0))
        self.assertEqual(figures["lub_worst_um"], float("inf"))
        self.assertEqual(figures["lub_areas"], 2)
        self.assertEqual(figures["lub_violations"], 2)
        self.assertEqual(len(plain), 2)


# =============================================================================
# Wide-metal spacing
# =============================================================================

class WideSpacing(LayoutCase):

    def assertSpacing(self, shapes, violations, pairs):
        code, figures, plain = run(shapes)
        self.assertEqual(code, 0)
        self.assertEqual(figures["spacing_violations"], violations)
        self.assertEqual(figures["wide_pairs"], pairs)
        self.assertEqual(len(plain), violations)
        return plain

    def test_metal2_wide_line_too_close(self):
        plain = self.assertSpacing(lines(METAL2, 0.5, 0.23, 2.0), violations=1, pairs=1)
        self.assertTrue(plain[0].startswith("Mn.e Metal2 "))
        self.assertIn("0.230 um", plain[0])

    def test_metal2_wide_line_far_enough(self):
        self.assertSpacing(lines(METAL2, 0.5, 0.25, 2.0), violations=0, pairs=1)

    def test_metal2_short_run_is_exempt(self):
        self.assertSpacing(lines(METAL2, 0.5, 0.23, 0.5), violations=0, pairs=1)
        self.assertSpacing(lines(METAL2, 0.5, 0.23, 0.9), violations=0, pairs=1)
        self.assertSpacing(lines(METAL2, 0.5, 0.23, 1.0), violations=0, pairs=1)
        self.assertSpacing(lines(METAL2, 0.5, 0.23, 1.1), violations=1, pairs=1)

    def test_metal2_two_wide_lines_count_once(self):
        self.assertSpacing(lines(METAL2, 0.5, 0.23, 2.0, other=0.5), violations=1, pairs=1)

    # 0.35 um is wide on Metal1 (above 0.3) and narrow on Metal2 (up to 0.39)
    def test_width_threshold_per_layer(self):
        plain = self.assertSpacing(lines(METAL1, 0.35, 0.21, 2.0), violations=1, pairs=1)
        self.assertTrue(plain[0].startswith("M1.e Metal1 "))
        self.assertSpacing(lines(METAL2, 0.35, 0.23, 2.0), violations=0, pairs=0)

    def test_metal3_very_wide_line(self):
        plain = self.assertSpacing(lines(METAL3, 12, 0.5, 12, length=12, other=1), violations=1, pairs=1)
        self.assertTrue(plain[0].startswith("Mn.f Metal3 "))
        self.assertSpacing(lines(METAL3, 12, 0.65, 12, length=12, other=1), violations=0, pairs=1)
        self.assertSpacing(lines(METAL3, 12, 0.5, 9, length=12, other=1), violations=0, pairs=1)

    def test_topmetal2_wide_line(self):
        plain = self.assertSpacing(lines(TOPMETAL2, 6, 4.5, 60, length=60, other=2), violations=1, pairs=1)
        self.assertTrue(plain[0].startswith("TM2.bR TopMetal2 "))
        self.assertSpacing(lines(TOPMETAL2, 6, 5.5, 60, length=60, other=2), violations=0, pairs=1)
        self.assertSpacing(lines(TOPMETAL2, 6, 4.5, 40, length=60, other=2), violations=0, pairs=1)


# =============================================================================
# Input
# =============================================================================

class Input(LayoutCase):

    def test_empty_layout_shows_nothing_measured(self):
        code, figures, _ = run([])
        self.assertEqual(code, 0)
        self.assertEqual(figures["lub_areas"], 0)
        self.assertEqual(figures["wide_pairs"], 0)
        self.assertEqual(figures["spacing_violations"], 0)

    def test_several_top_cells_need_a_name(self):
        cells = {"FIRST": nplus(0, 0) + tie(10, 0), "SECOND": nplus(0, 0)}
        with tempfile.TemporaryDirectory() as folder:
            path = write(folder, cells)
            code, _, _ = measure(path)
            self.assertNotEqual(code, 0)
            code, figures, _ = measure(path, "FIRST")
            self.assertEqual(code, 0)
            self.assertAlmostEqual(figures["lub_worst_um"], 10.0, delta=0.01)
            code, _, _ = measure(path, "THIRD")
            self.assertNotEqual(code, 0)

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write(folder, {"TOP": nplus(0, 0) + tie(10, 0)})
            data = path.read_bytes()
            path.write_bytes(data[:len(data) // 2] + b"\x00garbled\xff" * 8)
            code, _, _ = measure(path)
            self.assertNotEqual(code, 0)
            path.write_text("not a layout\n")
            code, _, _ = measure(path)
            self.assertNotEqual(code, 0)

    # --check fails a violation and an empty measurement, and passes a clean one
    def test_check_mode(self):
        clean = nplus(0, 0) + tie(19, 0) + lines(METAL2, 0.5, 0.25, 2.0)
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(measure(write(folder, {"TOP": clean}), "--check")[0], 0)
            self.assertEqual(measure(write(folder, {"TOP": nplus(0, 0) + tie(21, 0) + lines(METAL2, 0.5, 0.25, 2.0)}), "--check")[0], 2)
            self.assertEqual(measure(write(folder, {"TOP": nplus(0, 0) + tie(19, 0) + lines(METAL2, 0.5, 0.23, 2.0)}), "--check")[0], 2)
            self.assertEqual(measure(write(folder, {"TOP": nplus(0, 0) + tie(19, 0)}), "--check")[0], 2)
            self.assertEqual(measure(write(folder, {"TOP": lines(METAL2, 0.5, 0.25, 2.0)}), "--check")[0], 2)

    def test_missing_file_fails(self):
        code, _, _ = measure("/nonexistent/layout.gds")
        self.assertNotEqual(code, 0)


if __name__ == "__main__":
    unittest.main()
