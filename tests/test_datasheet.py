import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import datasheet  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def entry(value, where="tt"):
    return {"row": "r", "where": where, "value": value, "unit": "x", "netlist": "layout"}


class ValuesTest(unittest.TestCase):
    def test_reads_rows(self):
        entries = datasheet.read_values(CASES / "datasheet_values.csv")
        self.assertEqual(len(entries), 4)
        self.assertEqual(entries[0]["row"], "freq_50u")
        self.assertAlmostEqual(entries[1]["value"], 19.7513)
        self.assertEqual(entries[3]["netlist"], "schematic")

    def test_garbled_value_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.read_values(CASES / "datasheet_values_garbled.csv")

    def test_missing_file_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.read_values(CASES / "no_such_values.csv")

    def test_wrong_header_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "values.csv"
            path.write_text("row,value\nfreq_50u,1\n")
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.read_values(path)


class WorstTest(unittest.TestCase):
    def test_lower_bound_picks_smallest_in_both_orders(self):
        spec = {"name": "f", "min": 10}
        for values in ([19.8, 29.7], [29.7, 19.8]):
            self.assertEqual(datasheet.worst([entry(v) for v in values], spec)["value"], 19.8)

    def test_upper_bound_picks_largest_in_both_orders(self):
        spec = {"name": "d", "max": 150}
        for values in ([122.0, 80.5], [80.5, 122.0]):
            self.assertEqual(datasheet.worst([entry(v) for v in values], spec)["value"], 122.0)

    def test_window_picks_the_nearer_bound(self):
        spec = {"name": "o", "min": 8, "max": 40}
        for values in ([13.2, 29.3], [29.3, 13.2]):
            self.assertEqual(datasheet.worst([entry(v) for v in values], spec)["value"], 13.2)
        for values in ([10.0, 39.0], [39.0, 10.0]):
            self.assertEqual(datasheet.worst([entry(v) for v in values], spec)["value"], 39.0)

    def test_margin_sign(self):
        self.assertAlmostEqual(datasheet.margin(73.4, {"name": "c", "max": 2}), -71.4)
        self.assertAlmostEqual(datasheet.margin(57.6, {"name": "p", "min": 45}), 12.6)

    def test_no_figure_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.worst([], {"name": "f", "min": 10})


class ViewTest(unittest.TestCase):
    def test_rows_of_the_whole_monitor_are_extracted(self):
        self.assertEqual(datasheet.view("hardfaultsense", "freq_50u", "schematic"), "extracted monitor")
        self.assertEqual(datasheet.view("hardfaultsense", "bias_startup", "configured"), "extracted monitor")
        self.assertEqual(datasheet.view("hfs_ring", "freq_50u_drawn", "layout"), "extracted block")

    def test_rows_that_are_not_transistors(self):
        self.assertEqual(datasheet.view("hardfaultsense", "logic_bench", "configured"), "RTL")
        self.assertEqual(datasheet.view("hardfaultsense", "count_error", "schematic"), "model")
        self.assertEqual(datasheet.view("hardfaultsense", "ring_clock_fast_setup", "configured"), "routed counter")


class RunFolderTest(unittest.TestCase):
    def make_run(self, folder, logs):
        for relative, text in logs.items():
            path = Path(folder) / "spec" / relative / "run.log"
            path.parent.mkdir(parents=True)
            path.write_text(text)

    def test_printed_figure_by_corner(self):
        with tempfile.TemporaryDirectory() as folder:
            self.make_run(folder, {"freq/tt": "note\nf50_mhz = 32.849\n",
                                   "freq/ff_hot": "f50_mhz = 19.751\nother = 1\n"})
            figures = datasheet.by_corner(datasheet.bench_figure(folder, "freq", "f50_mhz"))
            self.assertEqual(figures, {"tt": 32.849, "ff_hot": 19.751})

    def test_samples_of_one_corner(self):
        figures = {"ss_cold_sample_1": 17.5, "ss_cold_sample_12": 19.0, "ss_hot_sample_1": 16.0,
                   "ss_cold": 17.7}
        self.assertEqual(sorted(datasheet.samples_at(figures, "ss_cold")), [17.5, 19.0])
        self.assertEqual(datasheet.by_corner(figures), {"ss_cold": 17.7})

    def test_missing_figure_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.make_run(folder, {"freq/tt": "f50_mhz = 32.8\n", "freq/ss_cold": "garbled\n"})
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.bench_figure(folder, "freq", "f50_mhz")

    def test_missing_bench_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.bench_figure(folder, "freq", "f50_mhz")

    def test_latency_phase_from_step_time(self):
        with tempfile.TemporaryDirectory() as folder:
            self.make_run(folder, {"monitor/ss_hot_step_time_10.5125u": "flag_latency_us = 4.04\n",
                                   "monitor/ss_hot_step_time_8.85u": "flag_latency_us = 2.5\n"})
            curves = datasheet.latency_by_phase(folder)
            self.assertEqual([round(phase, 4) for phase, _ in curves["ss_hot"]], [0.0, 0.875])
            self.assertEqual([value for _, value in curves["ss_hot"]], [2.5, 4.04])

    def test_latency_folder_without_step_time_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.make_run(folder, {"monitor/ss_hot": "flag_latency_us = 4.04\n"})
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.latency_by_phase(folder)


class MakeRunTest(unittest.TestCase):
    def make_run(self, folder, logs, name="run.log"):
        for relative, text in logs.items():
            path = Path(folder) / "spec" / relative / name
            path.parent.mkdir(parents=True)
            path.write_text(text)

    def test_onset_against_trim_code(self):
        with tempfile.TemporaryDirectory() as folder:
            self.make_run(folder, {"onset/tt_code_15.0": "onset_ua = 26.5\n", "onset/tt_code_0": "onset_ua = 14.1\n",
                                   "onset/ff_hot_code_8": "onset_ua = 23.4\n"})
            curves = datasheet.trim_onsets(folder)
            self.assertEqual(curves["tt"], [(0, 14.1), (15, 26.5)])
            self.assertEqual(curves["ff_hot"], [(8, 23.4)])

    def test_trim_folder_without_code_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.make_run(folder, {"onset/tt": "onset_ua = 19.7\n"})
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.trim_onsets(folder)

    def test_quiet_slew_in_either_order(self):
        for order in (("2", "50", "10"), ("50", "10", "2")):
            with tempfile.TemporaryDirectory() as folder:
                windows = {"2": 0, "10": 0, "50": 1}
                self.make_run(folder, {f"supply_slew/ss_hot_slew_{slew}": f"flagged_windows = {windows[slew]}\n"
                                       for slew in order})
                self.assertEqual(datasheet.quiet_slew(folder), (10.0, 50.0))

    def test_slew_that_flags_below_a_quiet_one_bounds_the_limit(self):
        with tempfile.TemporaryDirectory() as folder:
            self.make_run(folder, {"supply_slew/ss_hot_slew_2": "flagged_windows = 0\n",
                                   "supply_slew/ss_hot_slew_5": "flagged_windows = 2\n",
                                   "supply_slew/ss_hot_slew_10": "flagged_windows = 0\n"})
            self.assertEqual(datasheet.quiet_slew(folder), (2.0, 5.0))

    def test_every_slew_flagged_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.make_run(folder, {"supply_slew/ss_hot_slew_2": "flagged_windows = 1\n"})
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.quiet_slew(folder)

    def test_steady_references_from_the_model_bench(self):
        with tempfile.TemporaryDirectory() as folder:
            text = "transistor_f25u_mhz = 8.7\ntransistor_f50u_mhz = 37.6\ntransistor_f100u_mhz = 92.7\n"
            self.make_run(folder, {"model/tt": text}, name="command.log")
            self.assertEqual(datasheet.steady_references(folder), {"tt": [(25, 8.7), (50, 37.6), (100, 92.7)]})
            (Path(folder) / "spec" / "model" / "tt" / "command.log").write_text("transistor_f25u_mhz = 8.7\n")
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.steady_references(folder)

    def test_block_area_from_the_report(self):
        with tempfile.TemporaryDirectory() as folder:
            runs = {cell: Path(folder) / cell for cell in datasheet.CONFIGS}
            for cell in datasheet.DRAWN:
                runs[cell].mkdir()
                (runs[cell] / "report.json").write_text(
                    '{"figures": {"%s.area_um2": 710.1, "%s.wiring_fF": 100.4}}' % (cell, cell))
            self.assertEqual(datasheet.block_areas(runs)["hfs_sense"], (710.1, 100.4))
            (runs["hfs_ctrl"] / "report.json").write_text('{"figures": {}}')
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.block_areas(runs)


if __name__ == "__main__":
    unittest.main()
