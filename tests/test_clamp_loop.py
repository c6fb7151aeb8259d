import cmath
import math
import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import clamp_loop
import hfs_wave


def two_pole(gain, first_hz, second_hz, points=200):
    """Loop gain in dB and continuous phase in degrees of gain / ((1 + s / p1)(1 + s / p2))."""
    frequency = [10 * 10 ** (8 * index / points) for index in range(points + 1)]
    gain_db, phase_deg = [], []
    for f in frequency:
        value = gain / ((1 + 1j * f / first_hz) * (1 + 1j * f / second_hz))
        gain_db.append(20 * math.log10(abs(value)))
        phase_deg.append(math.degrees(cmath.phase(value)))
    return frequency, gain_db, phase_deg


def exact_margin(gain, first_hz, second_hz):
    # |T| = 1 solved for f by bisection on the log of f
    low, high = 1.0, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        if gain / math.hypot(1, middle / first_hz) / math.hypot(1, middle / second_hz) > 1:
            low = middle
        else:
            high = middle
    return 180 - math.degrees(math.atan(low / first_hz) + math.atan(low / second_hz)), low


class PhaseMarginTests(unittest.TestCase):
    def test_two_pole_loop(self):
        for second in (1e6, 3e6):
            margin, crossing = clamp_loop.phase_margin(*two_pole(100, 1e3, second))
            expected, at = exact_margin(100, 1e3, second)
            self.assertAlmostEqual(margin, expected, delta=0.5)
            self.assertAlmostEqual(crossing / at, 1.0, delta=0.02)
        # a second pole at the crossing leaves about 52 degrees, far above it about 90
        self.assertLess(clamp_loop.phase_margin(*two_pole(100, 1e3, 1e5))[0], 60)
        self.assertGreater(clamp_loop.phase_margin(*two_pole(100, 1e3, 1e8))[0], 85)

    def test_first_crossing_is_taken(self):
        frequency = [1e3, 1e4, 1e5, 1e6, 1e7]
        margin, crossing = clamp_loop.phase_margin(frequency, [20, -10, 5, -20, -40], [-10, -60, -120, -150, -170])
        self.assertAlmostEqual(crossing, 10 ** (3 + 2 / 3), delta=1)
        self.assertAlmostEqual(margin, 180 - (10 + 50 * 2 / 3), delta=1e-9)

    def test_gain_under_unity_has_no_crossing(self):
        self.assertEqual(clamp_loop.phase_margin([1e3, 1e6], [-3, -30], [0, -80]), (180.0, None))

    def test_positive_feedback_fails(self):
        with self.assertRaises(clamp_loop.LoopError):
            clamp_loop.phase_margin([1e3, 1e6], [20, -10], [-180, -270])

    def test_gain_that_never_falls_fails(self):
        with self.assertRaises(clamp_loop.LoopError):
            clamp_loop.phase_margin([1e3, 1e6], [20, 10], [0, -30])


RING = """.subckt hfs_sense vdd icopy
X1 icopy gc sd vdd sg13_lv_pmos w=12u l=1.5u
.ends
.subckt hfs_ring vdda vss icopy clamp_zero
X107 clamp_zero clamp vss rppd l=38u w=0.5u b=0
{shunt}
X129 vss iclp clamp vss sg13_lv_nmos w=4u l=4u pre_layout=0
.ends
"""


class OpenRingTests(unittest.TestCase):
    def test_shunt_gate_leaves_by_its_own_port(self):
        for shunt in ("X178 vss clamp icopy vss sg13_lv_nmos ad=1.36p w=4u l=1u pre_layout=0",
                      "xmsh icopy clamp vss vss sg13_lv_nmos w=4u l=1u ng=1"):
            lines = clamp_loop.open_ring(RING.format(shunt=shunt)).splitlines()
            self.assertEqual(lines[3], ".subckt hfs_ring_open vdda vss icopy clamp_zero clamp_loop")
            self.assertEqual(lines[5].split()[2], "clamp_loop")
            self.assertEqual(lines[0], ".subckt hfs_sense vdd icopy")
            self.assertIn("X129 vss iclp clamp vss", lines[6])

    def test_no_shunt_or_two_fail(self):
        with self.assertRaises(clamp_loop.LoopError):
            clamp_loop.open_ring(RING.format(shunt="X5 vss pd clamp vss sg13_lv_nmos w=0.3u l=0.13u"))
        two = "X1 vss clamp icopy vss sg13_lv_nmos w=4u l=1u\nX2 icopy clamp vss vss sg13_lv_nmos w=4u l=1u"
        with self.assertRaises(clamp_loop.LoopError):
            clamp_loop.open_ring(RING.format(shunt=two))


class LoopFileTests(unittest.TestCase):
    def test_single_scale_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "loop.txt")
            with open(path, "w") as handle:
                handle.write(" 1.0e+01 3.0e+01 -1.0e+00\n 1.0e+02 2.9e+01 -8.0e+00\n")
            frequency, (gain, phase) = hfs_wave.read_wrdata(path, 2, single_scale=True)
            self.assertEqual(frequency, [10.0, 100.0])
            self.assertEqual(phase, [-1.0, -8.0])
            with open(path, "w") as handle:
                handle.write(" 1.0e+01 3.0e+01 -1.0e+00\n 1.0e+02 nan -8.0e+00\n")
            with self.assertRaises(hfs_wave.WaveformError):
                hfs_wave.read_wrdata(path, 2, single_scale=True)
            with self.assertRaises(hfs_wave.WaveformError):
                hfs_wave.read_wrdata(os.path.join(folder, "absent.txt"), 2, single_scale=True)


if __name__ == "__main__":
    unittest.main()
