import math
import os
import subprocess
import sys
import tempfile
import unittest

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))

import rules

SCRIPT = os.path.join(ROOT, "layout", "rules.py")
LAYERS = rules.layer_map()


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell("block")


def draw(layout, cell, name, x0, y0, x1, y1):
    index = layout.layer(*LAYERS[name])
    cell.shapes(index).insert(db.DBox(x0, y0, x1, y1))


def substrate_tie(layout, cell, x0, y0, x1, y1, contact=True):
    draw(layout, cell, "Activ.drawing", x0, y0, x1, y1)
    draw(layout, cell, "pSD.drawing", x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
    if contact:
        draw(layout, cell, "Cont.drawing", x0 + 0.07, y0 + 0.07, x0 + 0.23, y0 + 0.23)


def result(layout, rule):
    found = [r for r in rules.check_layout(layout, LAYERS) if r[1] == rule]
    assert len(found) == 1, found
    return found[0][3], found[0][4]


def run_script(*paths):
    return subprocess.run([sys.executable, SCRIPT, *paths], capture_output=True, text=True)


def area_at(reach):
    """N+ area whose far end lies `reach` um from a contacted substrate tie."""
    layout, cell = new_layout()
    substrate_tie(layout, cell, 0, 0, 1, 1)
    draw(layout, cell, "Activ.drawing", 2, 0, 1 + reach, 1)
    return layout


def pair(layer, wide, narrow, space, run):
    layout, cell = new_layout()
    draw(layout, cell, layer, 0, 0, run, wide)
    draw(layout, cell, layer, 0, wide + space, run, wide + space + narrow)
    return layout


class LatchUp(unittest.TestCase):
    def test_tie_at_19_um_passes(self):
        worst, count = result(area_at(19.0), "LU.b")
        self.assertAlmostEqual(worst, 19.0, delta=0.05)
        self.assertEqual(count, 0)

    def test_tie_at_21_um_fails(self):
        worst, count = result(area_at(21.0), "LU.b")
        self.assertAlmostEqual(worst, 21.0, delta=0.05)
        self.assertEqual(count, 1)

    def test_diagonal_distance_is_euclidean(self):
        layout, cell = new_layout()
        substrate_tie(layout, cell, 0, 0, 1, 1)
        draw(layout, cell, "Activ.drawing", 15, 15, 16, 16)
        worst, count = result(layout, "LU.b")
        self.assertAlmostEqual(worst, math.hypot(15, 15), delta=0.05)
        self.assertEqual(count, 1)

    def test_worst_is_the_farthest_area_in_either_order(self):
        for right, left in ((12.0, 25.0), (25.0, 12.0)):
            layout, cell = new_layout()
            substrate_tie(layout, cell, 0, 0, 1, 1)
            draw(layout, cell, "Activ.drawing", 2, 0, 1 + right, 1)
            draw(layout, cell, "Activ.drawing", -left, 0, -1, 1)
            worst, count = result(layout, "LU.b")
            self.assertAlmostEqual(worst, 25.0, delta=0.05)
            self.assertEqual(count, 1)

    def test_tie_without_contact_does_not_count(self):
        layout, cell = new_layout()
        substrate_tie(layout, cell, 0, 0, 1, 1, contact=False)
        draw(layout, cell, "Activ.drawing", 2, 0, 5, 1)
        worst, count = result(layout, "LU.b")
        self.assertEqual(worst, math.inf)
        self.assertEqual(count, 1)

    def test_n_plus_in_a_well_is_exempt(self):
        layout, cell = new_layout()
        substrate_tie(layout, cell, 0, 0, 1, 1)
        draw(layout, cell, "NWell.drawing", 29, -1, 41, 2)
        draw(layout, cell, "Activ.drawing", 30, 0, 40, 1)
        self.assertEqual(result(layout, "LU.b"), (0.0, 0))


class WideLines(unittest.TestCase):
    def test_metal2_wide_pair_at_0_23_fails(self):
        worst, count = result(pair("Metal2.drawing", 1.0, 0.2, 0.23, 2.0), "M2.e")
        self.assertAlmostEqual(worst, 0.23, delta=0.001)
        self.assertEqual(count, 1)

    def test_metal2_wide_pair_at_0_25_passes(self):
        worst, count = result(pair("Metal2.drawing", 1.0, 0.2, 0.25, 2.0), "M2.e")
        self.assertAlmostEqual(worst, 0.25, delta=0.001)
        self.assertEqual(count, 0)

    def test_short_parallel_run_is_exempt(self):
        worst, count = result(pair("Metal2.drawing", 1.0, 0.2, 0.23, 0.8), "M2.e")
        self.assertEqual((worst, count), (None, 0))

    def test_narrow_lines_are_exempt(self):
        worst, count = result(pair("Metal2.drawing", 0.3, 0.3, 0.22, 5.0), "M2.e")
        self.assertEqual((worst, count), (None, 0))

    def test_metal1_threshold_is_0_3_um(self):
        worst, count = result(pair("Metal1.drawing", 0.35, 0.16, 0.2, 2.0), "M1.e")
        self.assertAlmostEqual(worst, 0.2, delta=0.001)
        self.assertEqual(count, 1)
        self.assertEqual(result(pair("Metal1.drawing", 0.3, 0.16, 0.2, 2.0), "M1.e"), (None, 0))

    def test_ten_micron_lines_need_0_6_um(self):
        layout = pair("Metal3.drawing", 11.0, 11.0, 0.5, 12.0)
        worst, count = result(layout, "M3.f")
        self.assertAlmostEqual(worst, 0.5, delta=0.001)
        self.assertEqual(count, 1)
        self.assertEqual(result(layout, "M3.e")[1], 0)
        worst, count = result(pair("Metal3.drawing", 11.0, 11.0, 0.65, 12.0), "M3.f")
        self.assertAlmostEqual(worst, 0.65, delta=0.001)
        self.assertEqual(count, 0)

    def test_ten_micron_rule_needs_a_ten_micron_run(self):
        self.assertEqual(result(pair("Metal3.drawing", 11.0, 11.0, 0.5, 9.0), "M3.f")[1], 0)

    def test_top_metal2_wide_lines(self):
        self.assertEqual(result(pair("TopMetal2.drawing", 6.0, 6.0, 4.0, 60.0), "TM2.bR")[1], 1)
        self.assertEqual(result(pair("TopMetal2.drawing", 6.0, 6.0, 5.1, 60.0), "TM2.bR")[1], 0)
        self.assertEqual(result(pair("TopMetal2.drawing", 6.0, 6.0, 4.0, 40.0), "TM2.bR")[1], 0)

    def test_worst_space_in_either_order(self):
        for spaces in ((0.20, 0.23), (0.23, 0.20)):
            layout, cell = new_layout()
            draw(layout, cell, "Metal4.drawing", 0, 0, 3, 1)
            draw(layout, cell, "Metal4.drawing", 0, 1 + spaces[0], 3, 1.2 + spaces[0])
            draw(layout, cell, "Metal4.drawing", 0, -spaces[1] - 0.2, 3, -spaces[1])
            worst, count = result(layout, "M4.e")
            self.assertAlmostEqual(worst, 0.20, delta=0.001)
            self.assertEqual(count, 2)


class CommandLine(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def write(self, layout, name):
        path = os.path.join(self.folder.name, name)
        layout.write(path)
        return path

    def test_clean_layout_passes(self):
        layout = area_at(19.0)
        run = run_script(self.write(layout, "clean.gds"))
        self.assertEqual(run.returncode, 0, run.stdout)
        self.assertIn("block LU.b", run.stdout)
        self.assertEqual(len(run.stdout.splitlines()), 1 + len(rules.WIDE_LINES))

    def test_violation_fails(self):
        layout = pair("Metal2.drawing", 1.0, 0.2, 0.23, 2.0)
        run = run_script(self.write(layout, "tight.gds"))
        self.assertEqual(run.returncode, 1)
        self.assertRegex(run.stdout, r"FAIL block M2\.e: .*worst 0\.230 um, 1 violations")

    def test_missing_file_fails(self):
        run = run_script(os.path.join(self.folder.name, "absent.gds"))
        self.assertEqual(run.returncode, 1)
        self.assertIn("no such file", run.stdout)

    def test_garbled_file_fails(self):
        path = os.path.join(self.folder.name, "garbled.gds")
        with open(path, "wb") as handle:
            handle.write(b"\x00\x06\x00\x02\x02\x58 not a stream file")
        run = run_script(path)
        self.assertEqual(run.returncode, 1)
        self.assertIn("unreadable", run.stdout)

    def test_one_bad_file_fails_the_run(self):
        good = self.write(area_at(19.0), "clean.gds")
        run = run_script(good, os.path.join(self.folder.name, "absent.gds"))
        self.assertEqual(run.returncode, 1)


if __name__ == "__main__":
    unittest.main()
