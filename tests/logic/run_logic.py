#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))

import cases  # noqa: E402

RTL = ROOT / "rtl" / "hfs_counter.sv"
CASES_INCLUDE = "logic_cases.svh"
FINISH = re.compile(r"\S+:\d+: \$finish called at \d+ \(\d+\w+\)")


class LogicError(Exception):
    pass


class Testbench:
    def __init__(self, source, top, figure, prefix):
        self.source = source
        self.top = top
        self.figure = figure
        self.prefix = prefix
        self.summary = re.compile(rf"{top} checks (\d+) {figure} (\d+)")


BENCH = Testbench(HERE / "hfs_counter_tb.sv", "hfs_counter_tb", "failures", "miss: ")
RESET = Testbench(HERE / "reset_test.sv", "hfs_counter_reset_test", "unknown_outputs", "unknown: ")


def parse_output(testbench, text, returncode):
    listed = []
    summaries = []
    for line in text.splitlines():
        if line.startswith(testbench.prefix):
            listed.append(line[len(testbench.prefix):])
        elif line.startswith("note: ") or FINISH.fullmatch(line):
            continue
        elif line.startswith(testbench.top):
            match = testbench.summary.fullmatch(line)
            if not match:
                raise LogicError(f"{testbench.top}: unparsed summary line {line!r}")
            summaries.append((int(match[1]), int(match[2])))
        elif line.startswith("FATAL: ") or line.lstrip().startswith("Time: "):
            continue
        else:
            raise LogicError(f"{testbench.top}: unexpected line {line!r}")

    if not summaries:
        raise LogicError(f"{testbench.top}: no summary line, so the simulation did not finish")
    if len(summaries) > 1:
        raise LogicError(f"{testbench.top}: {len(summaries)} summary lines")
    checks, value = summaries[0]
    if checks == 0:
        raise LogicError(f"{testbench.top}: no check ran")
    if value != len(listed):
        raise LogicError(f"{testbench.top}: summary gives {testbench.figure} {value}, but {len(listed)} are listed")

    # the testbench stops with $fatal, exit status 1, when it lists anything
    if returncode != (1 if value else 0):
        raise LogicError(f"{testbench.top}: vvp exit status {returncode} with {testbench.figure} {value}")
    return listed


def run_tool(command, folder, log):
    try:
        result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise LogicError(f"{command[0]} can't run: {error}") from error
    (folder / log).write_text(result.stdout)
    return result


def run_testbench(testbench, folder):
    compiled = f"{testbench.top}.vvp"
    compile_command = ["iverilog", "-g2012", "-Wall", "-I", str(folder), "-o", compiled,
                       str(testbench.source), str(RTL)]
    result = run_tool(compile_command, folder, f"{testbench.top}.compile.log")
    if result.returncode != 0:
        raise LogicError(f"{testbench.top}: iverilog failed:\n{result.stdout.strip()}")

    result = run_tool(["vvp", "-n", compiled], folder, f"{testbench.top}.log")
    return parse_output(testbench, result.stdout, result.returncode)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Runs the window counter testbench and its reset test in Icarus.")
    parser.add_argument("folder", nargs="?", help="work folder, by default $SIGNOFF_DIR")
    parser.add_argument("--model", default=str(ROOT / "model" / "hfs_model.py"))
    parser.add_argument("--fit", default=str(ROOT / "model" / "fit.json"))
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)

    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("logic: no work folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    folder = Path(folder).resolve()

    try:
        folder.mkdir(parents=True, exist_ok=True)
        cases.write_include(folder / CASES_INCLUDE, args.model, args.fit, args.corner)
        misses = run_testbench(BENCH, folder)
        unknown = run_testbench(RESET, folder)
    except (cases.ModelError, LogicError, ValueError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    print(f"failures = {len(misses)}")
    print(f"unknown_outputs = {len(unknown)}")
    for line in misses:
        print(f"miss: {line}")
    for line in unknown:
        print(f"unknown after reset: {line}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
