import io
import sys
import tempfile
import unittest
from contextlib import redirect_stderr
from pathlib import Path
from unittest import mock

sys.path.insert(0, str(Path(__file__).resolve().parent / "logic"))

import cases  # noqa: E402
import run_logic  # noqa: E402

FAKE_MODEL = '''
import json
import math


class Model:
    def __init__(self, corners):
        self.corners = corners

    def onset_a(self, corner="tt"):
        return self.corners[corner]["onset_a"]

    def clamp_frequency_hz(self, corner="tt"):
        return self.corners[corner]["clamp_hz"]

    def frequency_hz(self, i_sensed_a, corner="tt"):
        onset = self.onset_a(corner)
        if i_sensed_a <= onset:
            return 0.0
        return self.corners[corner]["slope_hz_per_a"] * (i_sensed_a - onset)

    def count(self, i_sensed_a, corner="tt"):
        return min(255, math.floor(self.frequency_hz(i_sensed_a, corner) * 1.6e-6))


def load_fit(path="model/fit.json"):
    with open(path) as handle:
        return Model(json.load(handle))
'''

# 1.5 MHz at 21 uA, 25.5 MHz at 45 uA and 80.5 MHz at 100 uA
FAKE_FIT = '{"tt": {"onset_a": 19.5e-6, "slope_hz_per_a": 1e12, "clamp_hz": 180e6}}'

BENCH_CLEAN = """note: case power-up reset at 0 ns
note: window 3 count 0 flag 0, expected 0 within 0
hfs_counter_tb checks 2504 failures 0
/work/main/tests/logic/hfs_counter_tb.sv:376: $finish called at 250450000 (1ps)
"""

BENCH_TWO_MISSES = """note: case threshold 0, ring stopped at 212979 ns
miss: threshold 0, ring stopped: flag 0 with count 0 and threshold 0 at 216300 ns
note: window 115 count 0 flag 0, expected 0 within 0
miss: threshold 255 at the clamp: flag 0 with count 255 and threshold 255 at 246700 ns
hfs_counter_tb checks 2504 failures 2
FATAL: /work/main/tests/logic/hfs_counter_tb.sv:375: 2 failing checks
       Time: 250450000  Scope: hfs_counter_tb.stimulus
"""

RESET_CLEAN = """hfs_counter_reset_test checks 1236 unknown_outputs 0
/work/main/tests/logic/reset_test.sv:108: $finish called at 20800000 (1ps)
"""

RESET_ONE_UNKNOWN = """unknown: ring held low, en 1: valid is x at 523 ns
hfs_counter_reset_test checks 1236 unknown_outputs 1
FATAL: /work/main/tests/logic/reset_test.sv:107: 1 output bits unknown after reset
       Time: 20800000  Scope: hfs_counter_reset_test
"""


class FrequencyArithmetic(unittest.TestCase):
    def test_period_rounds_to_the_nearest_picosecond(self):
        self.assertEqual(cases.period_ps(87.4e6), 11442)
        self.assertEqual(cases.period_ps(10e6), 100_000)
        self.assertEqual(cases.period_ps(1e6), 1_000_000)
        self.assertEqual(cases.period_ps(180e6), 5556)

    def test_static_ring_has_no_period(self):
        self.assertEqual(cases.period_ps(0.0), 0)

    def test_bad_frequency_fails(self):
        for frequency in (-1e6, float("nan"), float("inf")):
            with self.assertRaises(ValueError):
                cases.period_ps(frequency)

    def test_period_beyond_32_bits_fails(self):
        with self.assertRaises(ValueError):
            cases.period_ps(100.0)

    def test_count_is_whole_cycles_in_the_gate(self):
        self.assertEqual(cases.gate_count(32.8e6), 52)
        self.assertEqual(cases.gate_count(87.4e6), 139)
        self.assertEqual(cases.gate_count(1e6), 1)
        self.assertEqual(cases.gate_count(0.0), 0)

    def test_count_at_an_exact_edge(self):
        self.assertEqual(cases.gate_count(10e6), 16)
        self.assertEqual(cases.gate_count(159.375e6), 255)

    def test_count_saturates(self):
        self.assertEqual(cases.gate_count(160e6), 255)
        self.assertEqual(cases.gate_count(180e6), 255)
        self.assertEqual(cases.gate_count(1e9), 255)

    def test_tolerance(self):
        self.assertEqual(cases.tolerance(0.0), 0)
        self.assertEqual(cases.tolerance(45e6), 1)
        self.assertEqual(cases.tolerance(160e6), 1)
        self.assertEqual(cases.tolerance(160.625e6), 0)
        self.assertEqual(cases.tolerance(180e6), 0)


class ModelCases(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name)
        self.module = self.path / "hfs_model.py"
        self.fit = self.path / "fit.json"
        self.module.write_text(FAKE_MODEL)
        self.fit.write_text(FAKE_FIT)

    def tearDown(self):
        self.folder.cleanup()

    def test_include_from_the_model(self):
        text = cases.write_include(self.path / "cases.svh", self.module, self.fit)
        self.assertIn("localparam int SENSED_19UA_PERIOD_PS = 0;", text)
        self.assertIn("localparam int SENSED_19UA_COUNT = 0;", text)
        self.assertIn("localparam int SENSED_21UA_PERIOD_PS = 666667;", text)
        self.assertIn("localparam int SENSED_21UA_COUNT = 2;", text)
        self.assertIn("localparam int SENSED_45UA_PERIOD_PS = 39216;", text)
        self.assertIn("localparam int SENSED_45UA_COUNT = 40;", text)
        self.assertIn("localparam int SENSED_100UA_PERIOD_PS = 12422;", text)
        self.assertIn("localparam int SENSED_100UA_COUNT = 128;", text)
        self.assertIn("localparam int CLAMP_PERIOD_PS = 5618;", text)
        self.assertIn("localparam int CLAMP_COUNT = 255;", text)
        self.assertIn("localparam int CLAMP_TOLERANCE = 0;", text)
        self.assertIn("localparam int SLOW_COUNT = 1;", text)
        self.assertIn("localparam int SWEEP_CASES = 6;", text)
        self.assertEqual((self.path / "cases.svh").read_text(), text)

    def test_missing_model_fails(self):
        with self.assertRaises(cases.ModelError):
            cases.load_model(self.path / "absent.py", self.fit)

    def test_missing_fit_fails(self):
        with self.assertRaises(cases.ModelError):
            cases.load_model(self.module, self.path / "absent.json")

    def test_garbled_fit_fails(self):
        self.fit.write_text('{"tt": {"onset_a": ')
        with self.assertRaises(cases.ModelError):
            cases.load_model(self.module, self.fit)

    def test_clamp_case_is_the_transistor_figure(self):
        case = cases.clamp_case()
        self.assertEqual(case["period_ps"], 5618)
        self.assertEqual(case["count"], 255)
        self.assertEqual(cases.clamp_case(100e6)["count"], 160)

    def test_clamp_faster_than_the_shortest_pulses_fails(self):
        with self.assertRaises(ValueError):
            cases.clamp_case(450e6)

    def test_count_out_of_range_fails(self):
        model = mock.Mock()
        model.frequency_hz.return_value = 50e6
        model.count.return_value = 300
        with self.assertRaises(cases.ModelError):
            cases.model_case(model, 45, "tt")

    def test_count_of_a_static_ring_fails(self):
        model = mock.Mock()
        model.frequency_hz.return_value = 0.0
        model.count.return_value = 3
        with self.assertRaises(cases.ModelError):
            cases.model_case(model, 8, "tt")


class OutputParser(unittest.TestCase):
    def test_clean_bench(self):
        self.assertEqual(run_logic.parse_output(run_logic.BENCH, BENCH_CLEAN, 0), [])

    def test_bench_misses_in_order(self):
        misses = run_logic.parse_output(run_logic.BENCH, BENCH_TWO_MISSES, 1)
        self.assertEqual(len(misses), 2)
        self.assertTrue(misses[0].startswith("threshold 0, ring stopped"))
        self.assertTrue(misses[1].startswith("threshold 255 at the clamp"))

    def test_clean_reset(self):
        self.assertEqual(run_logic.parse_output(run_logic.RESET, RESET_CLEAN, 0), [])

    def test_reset_unknown(self):
        unknown = run_logic.parse_output(run_logic.RESET, RESET_ONE_UNKNOWN, 1)
        self.assertEqual(unknown, ["ring held low, en 1: valid is x at 523 ns"])

    def test_missing_summary_fails(self):
        text = BENCH_CLEAN.replace("hfs_counter_tb checks 2504 failures 0\n", "")
        with self.assertRaises(run_logic.LogicError):
            run_logic.parse_output(run_logic.BENCH, text, 0)

    def test_garbled_summary_fails(self):
        for summary in ("hfs_counter_tb checks 2504 failures two",
                        "hfs_counter_tb checks 2504 failures 0 extra",
                        "hfs_counter_tb failures 0"):
            text = BENCH_CLEAN.replace("hfs_counter_tb checks 2504 failures 0", summary)
            with self.assertRaises(run_logic.LogicError, msg=summary):
                run_logic.parse_output(run_logic.BENCH, text, 0)

    def test_summary_of_the_other_testbench_fails(self):
        with self.assertRaises(run_logic.LogicError):
            run_logic.parse_output(run_logic.BENCH, RESET_CLEAN, 0)

    def test_two_summaries_fail(self):
        with self.assertRaises(run_logic.LogicError):
            run_logic.parse_output(run_logic.BENCH, BENCH_CLEAN + BENCH_CLEAN, 0)

    def test_no_checks_fails(self):
        text = BENCH_CLEAN.replace("checks 2504", "checks 0")
        with self.assertRaises(run_logic.LogicError):
            run_logic.parse_output(run_logic.BENCH, text, 0)

    def test_summary_disagreeing_with_the_list_fails(self):
        text = BENCH_TWO_MISSES.replace("failures 2", "failures 1")
        with self.assertRaises(run_logic.LogicError):
            run_logic.parse_output(run_logic.BENCH, text, 1)
        text = BENCH_TWO_MISSES.replace("failures 2", "failures 3")
        with self.assertRaises(run_logic.LogicError):
            run_logic.parse_output(run_logic.BENCH, text, 1)

    def test_exit_status_disagreeing_with_the_summary_fails(self):
        with self.assertRaises(run_logic.LogicError):
            run_logic.parse_output(run_logic.BENCH, BENCH_CLEAN, 1)
        with self.assertRaises(run_logic.LogicError):
            run_logic.parse_output(run_logic.BENCH, BENCH_TWO_MISSES, 0)

    def test_unexpected_line_fails(self):
        text = "ERROR: vvp ran out of memory\n" + BENCH_CLEAN
        with self.assertRaises(run_logic.LogicError):
            run_logic.parse_output(run_logic.BENCH, text, 0)

    def test_watchdog_fails(self):
        text = ("hfs_counter_tb watchdog: the sequence did not end\n"
                "FATAL: tests/logic/hfs_counter_tb.sv:230: watchdog\n")
        with self.assertRaises(run_logic.LogicError):
            run_logic.parse_output(run_logic.BENCH, text, 1)


class Runner(unittest.TestCase):
    def test_no_folder_fails(self):
        with mock.patch.dict("os.environ", {}, clear=True), redirect_stderr(io.StringIO()):
            self.assertEqual(run_logic.main([]), 1)

    def test_missing_model_fails(self):
        with tempfile.TemporaryDirectory() as folder, redirect_stderr(io.StringIO()) as errors:
            status = run_logic.main([folder, "--model", str(Path(folder) / "absent.py")])
        self.assertEqual(status, 1)
        self.assertIn("no model", errors.getvalue())


if __name__ == "__main__":
    unittest.main()
