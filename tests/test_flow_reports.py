import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))

import run_flow  # noqa: E402
from run_flow import ReportError  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def reversed_blocks(text, marker):
    head, *blocks = text.split(marker)
    return head + "".join(marker + block for block in reversed(blocks))


class RouteViolations(unittest.TestCase):
    def test_last_drc_count_plus_antenna_nets(self):
        self.assertEqual(run_flow.route_violations(case("flow_route.log")), 5)

    def test_antenna_check_before_last_routing_fails(self):
        with self.assertRaises(ReportError):
            run_flow.route_violations(case("flow_route_no_antenna.log"))

    def test_missing_drc_count_fails(self):
        text = case("flow_route.log").replace("Number of violations", "Number of markers")
        with self.assertRaises(ReportError):
            run_flow.route_violations(text)


class WorstSlack(unittest.TestCase):
    def test_worst_of_two_in_both_orders(self):
        text = case("flow_paths.rpt")
        self.assertEqual(run_flow.worst_slack(text), -0.078)
        self.assertEqual(run_flow.worst_slack(reversed_blocks(text, "Startpoint:")), -0.078)

    def test_verdict_against_sign_fails(self):
        text = case("flow_paths.rpt").replace("-0.078   slack (VIOLATED)", "-0.078   slack (MET)")
        with self.assertRaises(ReportError):
            run_flow.worst_slack(text)

    def test_garbled_number_fails(self):
        text = case("flow_paths.rpt").replace("77.041   slack", "77.0.41   slack")
        with self.assertRaises(ReportError):
            run_flow.worst_slack(text)

    def test_no_paths_fails(self):
        with self.assertRaises(ReportError):
            run_flow.worst_slack("No paths found.\n")

    def test_missing_report_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(ReportError):
                run_flow.read_report(Path(folder) / "slow_paths.rpt")


class PulseWidth(unittest.TestCase):
    def test_worst_ring_check_in_both_orders(self):
        # the clk_ref check at -0.5 ns is not a ring flop's
        text = case("flow_pulse.rpt")
        self.assertEqual(run_flow.pulse_width_slack(text), -0.226)
        self.assertEqual(run_flow.pulse_width_slack(reversed_blocks(text, "Pin: ")), -0.226)

    def test_missing_low_phase_fails(self):
        text = case("flow_pulse.rpt")
        text = text[:text.index("Pin: ring_count[6]")]
        with self.assertRaises(ReportError):
            run_flow.pulse_width_slack(text)

    def test_garbled_check_fails(self):
        text = case("flow_pulse.rpt").replace("required pulse width (high)", "required width")
        with self.assertRaises(ReportError):
            run_flow.pulse_width_slack(text)


class GrayBus(unittest.TestCase):
    def test_worst_bit(self):
        self.assertAlmostEqual(run_flow.gray_bus_slack(case("flow_gray.rpt")), 2.702)

    def test_missing_bit_fails(self):
        with self.assertRaises(run_flow.ReportError):
            run_flow.gray_bus_slack(case("flow_gray_missing_bit.rpt"))

    def test_other_path_group_fails(self):
        report = case("flow_gray.rpt").replace("Path Group: path delay", "Path Group: asynchronous", 1)
        with self.assertRaises(run_flow.ReportError):
            run_flow.gray_bus_slack(report)


class Parasitics(unittest.TestCase):
    def test_dummy_loads_alone_pass(self):
        run_flow.check_parasitics(case("flow_parasitics.rpt"))

    def test_unannotated_net_fails(self):
        with self.assertRaises(ReportError):
            run_flow.check_parasitics(case("flow_parasitics_missing.rpt"))

    def test_miscounted_list_fails(self):
        text = case("flow_parasitics.rpt").replace(" clkload1/Y\n", "")
        with self.assertRaises(ReportError):
            run_flow.check_parasitics(text)


class DesignSummary(unittest.TestCase):
    def test_cells_and_area(self):
        self.assertEqual(run_flow.design_summary(case("flow_design.rpt")), (302, 11430.7))

    def test_missing_area_fails(self):
        text = case("flow_design.rpt").replace("core_area_um2", "core_area")
        with self.assertRaises(ReportError):
            run_flow.design_summary(text)


if __name__ == "__main__":
    unittest.main()
