import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))

import reduce_extraction

BLOCK = """* extracted
.subckt blk a b vss
X0 a g b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=10u l=0.3u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=10u l=0.3u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=0.3u pre_layout=0
Cw0 a b 5e-17
Cw1 a vss 5e-17
Cw2 a g 2.5e-16
.ends
"""


class ReduceTests(unittest.TestCase):
    def test_parallel_fingers_either_way_round_merge(self):
        text, (before, after, total, kept) = reduce_extraction.reduce(BLOCK)
        lines = text.splitlines()
        merged = [line for line in lines if line.startswith("X0 ")]
        self.assertEqual(len(merged), 1)
        fields = dict(field.split("=") for field in merged[0].split()[6:])
        # a is drain of X0 and source of X1: 1p + 2p on a, 2p + 1p on b
        self.assertAlmostEqual(float(fields["ad"]), 3e-12)
        self.assertAlmostEqual(float(fields["as"]), 3e-12)
        self.assertAlmostEqual(float(fields["pd"]), 10e-6)
        self.assertAlmostEqual(float(fields["w"]), 20e-6)
        self.assertEqual(fields["ng"], "2")
        self.assertEqual((before, after), (3, 2))
        self.assertTrue(any(line.startswith("X2 ") and "ng=1" in line for line in lines))

    def test_small_coupling_dropped_ground_kept(self):
        text, (_, _, total, kept) = reduce_extraction.reduce(BLOCK)
        self.assertNotIn("Cw0", text)
        self.assertIn("Cw1", text)
        self.assertIn("Cw2", text)
        self.assertAlmostEqual(total, 3.5e-16)
        self.assertAlmostEqual(kept, 3.0e-16)

    def test_port_line_and_order_kept(self):
        lines = reduce_extraction.reduce(BLOCK)[0].splitlines()
        self.assertEqual(lines[1], ".subckt blk a b vss")
        self.assertEqual(lines[-1], ".ends")

    def test_garbled_or_empty_netlist_fails(self):
        for text in (BLOCK.replace("w=10u", "w=ten"), ".subckt blk a\nCw0 a vss 1f\n.ends\n",
                     BLOCK.replace(".ends\n", ""), ".ends\n", BLOCK.replace("Cw2 a g 2.5e-16", "Cw2 a g")):
            with self.assertRaises(reduce_extraction.ReduceError):
                reduce_extraction.reduce(text)

    def test_command_line(self):
        with tempfile.TemporaryDirectory() as folder:
            source, target = os.path.join(folder, "blk.spice"), os.path.join(folder, "out.spice")
            with open(source, "w") as handle:
                handle.write(BLOCK)
            run = subprocess.run([sys.executable, os.path.join(ROOT, "layout", "reduce_extraction.py"), source, target],
                                 capture_output=True, text=True)
            self.assertEqual(run.returncode, 0, run.stderr)
            self.assertIn("3 MOS to 2", run.stdout)
            run = subprocess.run([sys.executable, os.path.join(ROOT, "layout", "reduce_extraction.py"),
                                  os.path.join(folder, "absent.spice"), target], capture_output=True, text=True)
            self.assertEqual(run.returncode, 1)


if __name__ == "__main__":
    unittest.main()
