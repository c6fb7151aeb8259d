#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path


class RunTimeError(Exception):
    pass


def run_seconds(folder):
    """Time of one run, from the deck that signoff writes to the end of its log."""
    deck = folder / "run.sp"
    log = folder / "run.log"
    if not log.is_file():
        raise RunTimeError(f"{folder}: no run.log")
    start_file = deck if deck.is_file() else folder / "run.log.cmd"
    if not start_file.is_file():
        raise RunTimeError(f"{folder}: neither run.sp nor run.log.cmd")
    seconds = log.stat().st_mtime - start_file.stat().st_mtime
    if seconds < 0:
        raise RunTimeError(f"{folder}: run.log is older than its deck")
    return seconds


def bench_runs(config_dir):
    """Run times grouped by bench, and by fault for the faults' reruns."""
    config_dir = Path(config_dir)
    spec = config_dir / "spec"
    if not spec.is_dir():
        raise RunTimeError(f"{config_dir}: no spec folder")
    groups = {}
    for log in sorted(spec.glob("*/**/run.log")):
        bench = log.relative_to(spec).parts[0]
        groups.setdefault(bench, []).append(run_seconds(log.parent))
    for log in sorted((config_dir / "faults").glob("*/run/spec/*/**/run.log")):
        fault = log.relative_to(config_dir / "faults").parts[0]
        groups.setdefault(f"{fault} (fault)", []).append(run_seconds(log.parent))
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
