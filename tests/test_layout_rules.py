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


def run_script(*paths, groups=None):
    folder = groups or os.path.dirname(paths[0])
    return subprocess.run([sys.executable, SCRIPT, "--groups", folder, *paths], capture_output=True, text=True)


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


def device(layout, cell, name, x, y, gates=1, w=1.0, l=0.5, pitch=1.0):
    # a transistor stand-in with its gates, placed under a schematic name
    child = layout.create_cell(f"mos{len(list(layout.each_cell()))}")
    draw(layout, child, "Activ.drawing", 0, 0, gates * pitch, w)
    for k in range(gates):
        draw(layout, child, "GatPoly.drawing", k * pitch + 0.25, -0.2, k * pitch + 0.25 + l, w + 0.2)
    tag = layout.properties_id([[rules.DEVICE_PROPERTY, name]])
    cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(x, y)), tag)


def groups_file(folder, text, cell="block"):
    path = os.path.join(folder, f"{cell}_groups.toml")
    with open(path, "w") as handle:
        handle.write(text)
    return os.path.join(folder, "{cell}_groups.toml")


PAIR = '''
[[group]]
name = "pair"
sides = [["xa"], ["xb"]]
'''


def matched(layout, folder, text=PAIR):
    found = [r for r in rules.check_drawn(layout, LAYERS, groups_file(folder, text)) if r[1] == "match"]
    assert len(found) == 1, found
    return found[0][3], found[0][4]


class Matching(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def test_a_b_b_a_shares_one_centroid(self):
        layout, cell = new_layout()
        for k, name in enumerate(["xa", "xb", "xb", "xa"]):
            device(layout, cell, name, 2.0 * k, 0)
        offset, count = matched(layout, self.folder.name)
        self.assertAlmostEqual(offset, 0.0, delta=1e-6)
        self.assertEqual(count, 0)

    def test_a_a_b_b_is_off_by_two_pitches(self):
        layout, cell = new_layout()
        for k, name in enumerate(["xa", "xa", "xb", "xb"]):
            device(layout, cell, name, 2.0 * k, 0)
        offset, count = matched(layout, self.folder.name)
        self.assertAlmostEqual(offset, 4.0, delta=1e-6)
        self.assertEqual(count, 1)

    def test_tolerance_is_a_quarter_of_the_gate_pitch(self):
        # the quarter is of the smallest gate spacing, 1.6 and 1.0 um here
        for shift, failed in ((0.4, 0), (1.0, 1)):
            layout, cell = new_layout()
            device(layout, cell, "xa", 0, 0)
            device(layout, cell, "xb", 2.0, 0)
            device(layout, cell, "xb", 4.0 + shift, 0)
            device(layout, cell, "xa", 6.0, 0)
            offset, count = matched(layout, self.folder.name)
            self.assertAlmostEqual(offset, shift / 2, delta=1e-6)
            self.assertEqual(count, failed)

    def test_gate_owners_left_to_right(self):
        for owners, failed in (("xa xb xb xa", 0), ("xa xa xb xb", 1)):
            layout, cell = new_layout()
            child = layout.create_cell("fingers")
            draw(layout, child, "Activ.drawing", 0, 0, 4.0, 1.0)
            for k in range(4):
                draw(layout, child, "GatPoly.drawing", k + 0.25, -0.2, k + 0.75, 1.2)
            cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(0, 0)),
                        layout.properties_id([[rules.DEVICE_PROPERTY, owners]]))
            self.assertEqual(matched(layout, self.folder.name)[1], failed)

    def test_worst_side_in_either_order(self):
        text = PAIR.replace('[["xa"], ["xb"]]', '[["xa"], ["xb"], ["xc"]]')
        for far, near in (("xb", "xc"), ("xc", "xb")):
            layout, cell = new_layout()
            device(layout, cell, "xa", 0, 0)
            device(layout, cell, near, 0.1, 0)
            device(layout, cell, far, 3.0, 0)
            offset, count = matched(layout, self.folder.name, text)
            self.assertAlmostEqual(offset, 3.0, delta=1e-6)

    def test_undrawn_device_fails(self):
        layout, cell = new_layout()
        device(layout, cell, "xa", 0, 0)
        with self.assertRaises(rules.RuleError):
            matched(layout, self.folder.name)

    def test_missing_or_garbled_groups_file_fails(self):
        layout, cell = new_layout()
        device(layout, cell, "xa", 0, 0)
        with self.assertRaises(rules.RuleError):
            rules.check_drawn(layout, LAYERS, os.path.join(self.folder.name, "{cell}_groups.toml"))
        for text in ("[[group]\nname = ", "[[group]]\nname = \"pair\"\nsides = [[\"xa\"]]\n"):
            with self.assertRaises(rules.RuleError):
                rules.check_drawn(layout, LAYERS, groups_file(self.folder.name, text))


NET = '''
[[net]]
name = "out"
ma = 1.0
devices = ["xa"]
'''


def strap(layout, cell, x0, y0, x1, y1, name="Metal2"):
    draw(layout, cell, f"{name}.drawing", x0, y0, x1, y1)


def port(layout, cell, name, x, y, metal="Metal2"):
    cell.shapes(layout.layer(*LAYERS[f"{metal}.text"])).insert(db.DText(name, x, y))


class CurrentPath(unittest.TestCase):
    # a device at the origin and a metal2 line from it to the port at x = 20

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def path(self, layout, text=NET):
        found = [r for r in rules.check_drawn(layout, LAYERS, groups_file(self.folder.name, text)) if r[1] == "current"]
        assert len(found) == 1, found
        return found[0][4], found[0][2]

    def line(self, width, neck=None):
        layout, cell = new_layout()
        device(layout, cell, "xa", 0, 0)
        strap(layout, cell, 0, 0.2, 20, 0.2 + width)
        if neck:
            draw(layout, cell, "Metal2.drawing", 0, 0, 0, 0)
            cut = db.Region(db.Box(round(10000), round(200 + neck * 1000), round(11000), round(200 + width * 1000)))
            index = layout.layer(*LAYERS["Metal2.drawing"])
            remaining = db.Region(cell.shapes(index)) - cut
            cell.shapes(index).clear()
            cell.shapes(index).insert(remaining)
        port(layout, cell, "out", 19.5, 0.2 + width / 2)
        return layout

    def test_half_micron_metal2_carries_1_ma(self):
        self.assertEqual(self.path(self.line(0.5))[0], 0)

    def test_0_4_um_metal2_is_too_narrow_for_1_ma(self):
        count, text = self.path(self.line(0.4))
        self.assertEqual(count, 1)

    def test_neck_in_series_fails(self):
        self.assertEqual(self.path(self.line(1.0, neck=0.3))[0], 1)
        self.assertEqual(self.path(self.line(1.0, neck=0.6))[0], 0)

    def test_metal1_needs_twice_the_width(self):
        for width, failed in ((0.8, 1), (1.0, 0)):
            layout, cell = new_layout()
            device(layout, cell, "xa", 0, 0)
            strap(layout, cell, 0, 0.2, 20, 0.2 + width, "Metal1")
            port(layout, cell, "out", 19.5, 0.2 + width / 2, "Metal1")
            self.assertEqual(self.path(layout)[0], failed)

    def via_hop(self, cuts):
        # metal1 from the device, cuts to a metal2 line that leads to the port
        layout, cell = new_layout()
        device(layout, cell, "xa", 0, 0)
        strap(layout, cell, 0, 0.2, 6, 1.4, "Metal1")
        strap(layout, cell, 4, 0.2, 20, 1.4)
        for k in range(cuts):
            draw(layout, cell, "Via1.drawing", 4.2 + 0.5 * k, 0.6, 4.39 + 0.5 * k, 0.79)
        port(layout, cell, "out", 19.5, 0.8)
        return layout

    def test_vias_share_the_current(self):
        self.assertEqual(self.path(self.via_hop(2))[0], 1)
        self.assertEqual(self.path(self.via_hop(3))[0], 0)

    def test_port_on_a_narrow_line_fails(self):
        layout, cell = new_layout()
        device(layout, cell, "xa", 0, 0)
        strap(layout, cell, 0, 0.2, 20, 1.2)
        strap(layout, cell, 20, 0.5, 25, 0.7)
        port(layout, cell, "out", 24.5, 0.6)
        self.assertEqual(self.path(layout)[0], 1)


class MovedSenseUnit(unittest.TestCase):
    # the drawn sense stage with its sense unit moved to the end of the header row

    def test_matching_check_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            subprocess.run(["cp", "-r", os.path.join(ROOT, "layout"), folder], check=True)
            patch = os.path.join(ROOT, "tests", "cases", "sense_off_centroid.patch")
            subprocess.run(["git", "apply", "--unsafe-paths", "--directory", "", patch], cwd=folder, check=True,
                           capture_output=True)
            gds = os.path.join(folder, "hfs_sense.gds")
            kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
            draw_run = subprocess.run(["klayout", "-zz", "-rd", f"out={gds}", "-r",
                                       os.path.join(folder, "layout", "hfs_sense.py")],
                                      env={**os.environ, "KLAYOUT_PATH": kit}, capture_output=True, text=True)
            self.assertEqual(draw_run.returncode, 0, draw_run.stderr)
            run = run_script(gds, groups=os.path.join(folder, "layout"))
        self.assertEqual(run.returncode, 1, run.stdout)
        self.assertRegex(run.stdout, r"FAIL hfs_sense match: gate centroids of header and sense within [0-9.]+ um; "
                                     r"worst 1[89]\.[0-9]+ um")
        self.assertRegex(run.stdout, r"ok   hfs_sense match: gate centroids of ota input pair")


class CommandLine(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def write(self, layout, name):
        path = os.path.join(self.folder.name, name)
        if name.endswith(".gds"):
            top = layout.top_cell()
            draw(layout, top, "NWell.drawing", 99, 99, 109, 102)
            for k, device_name in enumerate(["xa", "xb", "xb", "xa"]):
                device(layout, top, device_name, 100 + 2 * k, 100)
            groups_file(self.folder.name, PAIR)
        layout.write(path)
        return path

    def test_clean_layout_passes(self):
        layout = area_at(19.0)
        run = run_script(self.write(layout, "clean.gds"))
        self.assertEqual(run.returncode, 0, run.stdout)
        self.assertIn("block LU.b", run.stdout)
        self.assertEqual(len(run.stdout.splitlines()), 2 + len(rules.WIDE_LINES))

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
