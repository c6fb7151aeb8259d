import os
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import ci_time  # noqa: E402


def make_run(folder, start, end, deck="run.sp", log="run.log"):
    folder.mkdir(parents=True)
    (folder / deck).write_text("deck\n")
    (folder / log).write_text("log\n")
    os.utime(folder / deck, (start, start))
    os.utime(folder / log, (end, end))


class CiTimeTest(unittest.TestCase):
    def test_runs_grouped_by_bench_and_fault(self):
        with tempfile.TemporaryDirectory() as root:
            config = Path(root) / "hardfaultsense"
            make_run(config / "spec/onset/tt_sample_1", 1000, 1012)
            make_run(config / "spec/onset/tt_sample_2", 1000, 1020)
            make_run(config / "spec/hardshort/ff_cold", 1000, 1673)
            make_run(config / "spec/logic/tt", 1000, 1003, deck="run.log.cmd")
            make_run(config / "faults/kick/run/spec/ring/tt", 1000, 1040)
            make_run(config / "spec/model/tt", 1000, 1081, deck="command.log.cmd", log="command.log")
            (config / "spec/model/tt/onset_reference.log").write_text("inner\n")
            make_run(config / "spec/flow/tt", 1000, 1064, deck="command.log.cmd", log="command.log")
            make_run(config / "spec/flow/tt/flow/logs", 1000, 1010)
            groups = ci_time.bench_runs(config)
            self.assertEqual(sorted(groups["onset"]), [12, 20])
            self.assertEqual(groups["hardshort"], [673])
            self.assertEqual(groups["logic"], [3])
            self.assertEqual(groups["kick (fault)"], [40])
            self.assertEqual(groups["model"], [81])
            self.assertEqual(groups["flow"], [64])
            rows = ci_time.table([config])
            self.assertEqual(rows[0][0], "hardshort")
            self.assertAlmostEqual(rows[0][2], 673 / 60)
            self.assertEqual([row[0] for row in rows[1:4]], ["model", "flow", "kick (fault)"])

    def test_longest_in_both_orders(self):
        for times in ([12, 32], [32, 12]):
            with tempfile.TemporaryDirectory() as root:
                config = Path(root) / "hardfaultsense"
                for index, seconds in enumerate(times):
                    make_run(config / f"spec/onset/s{index}", 1000, 1000 + seconds)
                self.assertEqual(ci_time.table([config])[0][3], 32)

    def test_missing_log_fails(self):
        with tempfile.TemporaryDirectory() as root:
            config = Path(root) / "hardfaultsense"
            make_run(config / "spec/onset/tt", 1000, 1012)
            (config / "spec/onset/tt/run.log").unlink()
            (config / "spec/freq/tt").mkdir(parents=True)
            (config / "spec/freq/tt/run.log").write_text("log\n")
            with self.assertRaises(ci_time.RunTimeError):
                ci_time.bench_runs(config)

    def test_log_older_than_deck_fails(self):
        with tempfile.TemporaryDirectory() as root:
            config = Path(root) / "hardfaultsense"
            make_run(config / "spec/onset/tt", 1012, 1000)
            with self.assertRaises(ci_time.RunTimeError):
                ci_time.bench_runs(config)

    def test_empty_run_fails(self):
        with tempfile.TemporaryDirectory() as root:
            with self.assertRaises(ci_time.RunTimeError):
                ci_time.bench_runs(Path(root) / "hardfaultsense")


if __name__ == "__main__":
    unittest.main()
