import os
import re
import shutil
import subprocess
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCE = os.path.join(ROOT, "benches", "step_limit.va")

DECK = """step limit probe
.model step_limit step_limit unit={unit}
vgate gate 0 pwl(0 0 {switch} 0 {switch_end} {level})
nlimit gate 0 step_limit
vin in 0 sin(0 1 20k)
rin in out 1k
cout out 0 1p
.control
pre_osdi {osdi}
tran 1n 10u 0 1u
let steps = time[1, length(time) - 1] - time[0, length(time) - 2]
meas tran before max steps from=0.5u to=4.5u
meas tran after max steps from=5.5u to=9.5u
echo "before_step = $&before"
echo "after_step = $&after"
.endc
.end
"""


def run_deck(folder, osdi, unit="1n", level=1, switch="5u", switch_end="5.001u"):
    path = os.path.join(folder, "probe.sp")
    with open(path, "w") as deck:
        deck.write(DECK.format(unit=unit, level=level, switch=switch, switch_end=switch_end, osdi=osdi))
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    figures = dict(re.findall(r"^(\w+_step) = (\S+)", result.stdout, re.M))
    return {name: float(value) for name, value in figures.items()}, result


class StepLimitTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.mkdtemp()
        cls.osdi = os.path.join(cls.folder, "step_limit.osdi")
        subprocess.run(["openvaf", SOURCE, "-o", cls.osdi], check=True, capture_output=True)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    def test_bound_once_gate_is_high(self):
        figures, _ = run_deck(self.folder, self.osdi)
        self.assertGreater(figures["before_step"], 100e-9)
        self.assertLessEqual(figures["after_step"], 1.0001e-9)
        self.assertGreater(figures["after_step"], 0.9e-9)

    def test_unit_parameter_scales_the_bound(self):
        figures, _ = run_deck(self.folder, self.osdi, unit="2n")
        self.assertLessEqual(figures["after_step"], 2.0001e-9)
        self.assertGreater(figures["after_step"], 1.5e-9)

    def test_gate_voltage_scales_the_bound(self):
        figures, _ = run_deck(self.folder, self.osdi, level=4)
        self.assertLessEqual(figures["after_step"], 4.0001e-9)
        self.assertGreater(figures["after_step"], 3e-9)

    def test_gate_below_half_a_volt_leaves_steps_free(self):
        figures, _ = run_deck(self.folder, self.osdi, level=0.4)
        self.assertGreater(figures["after_step"], 100e-9)

    def test_gate_low_leaves_steps_free(self):
        figures, _ = run_deck(self.folder, self.osdi, switch="20u", switch_end="20.001u")
        self.assertGreater(figures["after_step"], 100e-9)

    def test_missing_model_fails(self):
        figures, result = run_deck(self.folder, os.path.join(self.folder, "missing.osdi"))
        self.assertNotIn("after_step", figures)
        self.assertRegex(result.stdout + result.stderr, r"(?i)error")


if __name__ == "__main__":
    unittest.main()
