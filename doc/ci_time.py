#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path


class RunTimeError(Exception):
    pass


def run_seconds(folder):
    """Time of one run, from the deck or command line that signoff writes to the end of its log."""
    command = (folder / "command.log").is_file()
    log = folder / ("command.log" if command else "run.log")
    if not log.is_file():
        raise RunTimeError(f"{folder}: no run.log")
    starts = ["command.log.cmd"] if command else ["run.sp", "run.log.cmd"]
    start_file = next((folder / name for name in starts if (folder / name).is_file()), None)
    if start_file is None:
        raise RunTimeError(f"{folder}: none of {', '.join(starts)}")
    seconds = log.stat().st_mtime - start_file.stat().st_mtime
    if seconds < 0:
        raise RunTimeError(f"{folder}: run.log is older than its deck")
    return seconds


def run_folders(spec):
    """Folders of the runs below spec/BENCH: a deck's run.log or a command's command.log."""
    logs = list(spec.glob("*/**/run.log")) + list(spec.glob("*/**/command.log"))
    folders = sorted({log.parent for log in logs})
    return [folder for folder in folders
            if not any(other != folder and other in folder.parents for other in folders)]


def bench_runs(config_dir):
    """Run times grouped by bench, and by fault for the faults' reruns."""
    config_dir = Path(config_dir)
    spec = config_dir / "spec"
    if not spec.is_dir():
        raise RunTimeError(f"{config_dir}: no spec folder")
    groups = {}
    for folder in run_folders(spec):
        bench = folder.relative_to(spec).parts[0]
        groups.setdefault(bench, []).append(run_seconds(folder))
    for fault_spec in sorted((config_dir / "faults").glob("*/run/spec")):
        fault = fault_spec.relative_to(config_dir / "faults").parts[0]
        for folder in run_folders(fault_spec):
            groups.setdefault(f"{fault} (fault)", []).append(run_seconds(folder))
    if not groups:
        raise RunTimeError(f"{config_dir}: no runs")
    return groups


def table(config_dirs):
    rows = []
    for config_dir in config_dirs:
        name = Path(config_dir).name
        for bench, seconds in bench_runs(config_dir).items():
            rows.append((bench if name == "hardfaultsense" else f"{bench} ({name})",
                         len(seconds), sum(seconds) / 60, max(seconds)))
    rows.sort(key=lambda row: -row[2])
    return rows


def main():
    parser = argparse.ArgumentParser(description="CPU time of the signoff runs, bench by bench")
    parser.add_argument("configs", nargs="+", help="run folders, such as build/signoff/hardfaultsense")
    arguments = parser.parse_args()
    try:
        rows = table(arguments.configs)
    except RunTimeError as error:
        raise SystemExit(f"error: {error}")
    print("| Bench | Runs | CPU minutes | Longest run (s) |")
    print("|---|---|---|---|")
    for bench, runs, minutes, longest in rows:
        print(f"| {bench} | {runs} | {minutes:.1f} | {longest:.0f} |")
    print(f"| total | {sum(row[1] for row in rows)} | {sum(row[2] for row in rows):.1f} | |")


if __name__ == "__main__":
    sys.exit(main())
