#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
SDC = FLOW / "hfs_counter.sdc"
TIMING_SCRIPT = FLOW / "time_routed.tcl"
DESIGN_PATH = Path("ihp-sg13g2") / "hfs_counter" / "base"
RING_CLOCKS = {"ring_clk", "ring_clk_low"}

# check, Liberty, report prefix and the process whose fastest ring_clk is timed
SESSIONS = [("setup", "SLOW_LIB_FILES", "slow", "slow"), ("hold", "FAST_LIB_FILES", "fast", "fast"),
            ("setup", "FAST_LIB_FILES", "fast_setup", "fast")]

NUMBER = r"-?\d+(?:\.\d+)?"
SLACK_LINE = re.compile(rf"^\s*({NUMBER})\s+slack \((MET|VIOLATED)\)\s*$")


class ReportError(Exception):
    pass


# report parsing

def route_violations(route_log):
    drc = list(re.finditer(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$",
                           route_log, re.M))
    if not drc:
        raise ReportError("no final DRC count from the detailed router")
    last_drc = drc[-1]

    after = route_log[last_drc.end():]
    nets = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", after, re.M)
    pins = re.findall(r"^\[INFO ANT-0001\] Found (\d+) pin violations\.\s*$", after, re.M)
    if not nets or not pins:
        raise ReportError("no antenna check after the last detailed routing")
    if int(pins[-1]) < int(nets[-1]):
        raise ReportError("antenna check reports fewer pins than nets")
    return int(last_drc.group(1)) + int(nets[-1])


def worst_slack(report):
    slacks = []
    for line in report.splitlines():
        if "slack" not in line:
            continue
        match = SLACK_LINE.match(line)
        if not match:
            raise ReportError(f"unparsed slack line: {line.strip()}")
        value = float(match.group(1))
        if (value < 0) != (match.group(2) == "VIOLATED"):
            raise ReportError(f"slack sign and verdict disagree: {line.strip()}")
        slacks.append(value)
    if not slacks:
        raise ReportError("no slack in the report")
    return min(slacks)


def pulse_width_slack(report, clocks=RING_CLOCKS):
    blocks = re.split(r"^Pin: ", report, flags=re.M)[1:]
    if not blocks:
        raise ReportError("no pulse-width check in the report")

    slacks = []
    sides = set()
    for block in blocks:
        clock = re.search(r"^\s*" + NUMBER + r"\s+" + NUMBER + r"\s+clock (\S+) \((rise|fall) edge\)",
                          block, re.M)
        side = re.search(r"^\s*" + NUMBER + r"\s+required pulse width \((high|low)\)\s*$",
                         block, re.M)
        slack = [SLACK_LINE.match(line) for line in block.splitlines() if "slack" in line]
        if not clock or not side or len(slack) != 1 or slack[0] is None:
            raise ReportError("unparsed pulse-width check: " + block.splitlines()[0])
        if clock.group(1) in clocks:
            slacks.append(float(slack[0].group(1)))
            sides.add(side.group(1))

    if sides != {"high", "low"}:
        raise ReportError("pulse-width checks of the ring flops lack a high or a low phase")
    return min(slacks)


def gray_bus_slack(report, bits=8):
    """Worst slack of the Gray bus against its one-ring-period bound, every bit present."""
    endpoints = set(re.findall(r"^Endpoint: gray_sync_first\[(\d+)\]", report, re.M))
    if endpoints != {str(bit) for bit in range(bits)}:
        raise ReportError("the Gray bus report lacks some of its bits")
    if re.search(r"^Path Group: (?!path delay$)", report, re.M):
        raise ReportError("the Gray bus report holds paths other than its bound")
    return worst_slack(report)


def check_parasitics(report):
    counts = re.findall(r"^Found (\d+) (unannotated|partially unannotated) drivers\.$", report, re.M)
    if [kind for _, kind in counts] != ["unannotated", "partially unannotated"]:
        raise ReportError("unparsed parasitic annotation report")
    drivers = re.findall(r"^ (\S+)$", report, re.M)
    if int(counts[0][0]) + int(counts[1][0]) != len(drivers):
        raise ReportError("unannotated drivers miscounted")

    # The tree's dummy loads drive no net, so they have no parasitics.
    unannotated = [pin for pin in drivers if not re.fullmatch(r"clkload\d+/Y", pin)]
    if unannotated:
        raise ReportError("nets without parasitics: " + " ".join(unannotated[:5]))


def design_summary(report):
    cells = re.search(r"^cells (\d+)$", report, re.M)
    area = re.search(rf"^core_area_um2 ({NUMBER})$", report, re.M)
    if not cells or not area:
        raise ReportError("cell count or core area missing")
    return int(cells.group(1)), float(area.group(1))


def read_report(path):
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text()


# running

def work_folder(given):
    if given:
        work = Path(given).resolve()
    elif os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    else:
        raise SystemExit("give a work folder, or run under signoff ($SIGNOFF_DIR)")
    if work.is_relative_to(ROOT) and not work.is_relative_to(ROOT / "build"):
        raise SystemExit(f"{work} lies in the repository's tree; use build/ or a folder outside")
    return work


def make(flow_home, work, cores, *targets, log):
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={cores}", *targets]
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = Path(log).read_text().splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        raise SystemExit(f"{' '.join(targets)} failed, log in {log}")


def liberty_files(flow_home, work, cores, log):
    make(flow_home, work, cores, *(f"print-{name}" for name in sorted({name for _, name, _, _ in SESSIONS})), log=log)
    files = {}
    for line in Path(log).read_text().splitlines():
        match = re.match(r"^(\w+_LIB_FILES): (\S+)\s*$", line)
        if match:
            files[match.group(1)] = match.group(2)
    for _, name, _, _ in SESSIONS:
        if name not in files or not Path(files[name]).is_file():
            raise SystemExit(f"{name} not found through the flow's configuration")
    return files


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("work", nargs="?", help="work folder (default: $SIGNOFF_DIR/flow)")
    parser.add_argument("--cores", type=int, default=2)
    args = parser.parse_args()

    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise SystemExit("FLOW_HOME does not point at OpenROAD-flow-scripts")

    work = work_folder(args.work)
    orfs = work / "orfs"
    timing = work / "timing"
    for folder in (orfs, timing):
        shutil.rmtree(folder, ignore_errors=True)
    timing.mkdir(parents=True)

    make(flow_home, orfs, args.cores, "finish", log=work / "orfs.log")
    results = orfs / "results" / DESIGN_PATH
    libraries = liberty_files(flow_home, orfs, args.cores, log=timing / "liberty.log")

    for check, library, prefix, ring in SESSIONS:
        environment = dict(os.environ,
                           ROUTED_ODB=str(results / "6_final.odb"),
                           ROUTED_SPEF=str(results / "6_final.spef"),
                           CORNER_LIBERTY=libraries[library],
                           COUNTER_SDC_FILE=str(SDC),
                           TIMING_CHECK=check,
                           RING_CORNER=ring,
                           REPORT_PREFIX=str(timing / prefix))
        with open(timing / f"{prefix}.log", "w") as output:
            result = subprocess.run(["openroad", "-no_init", "-exit", "-threads", str(args.cores),
                                     str(TIMING_SCRIPT)],
                                    env=environment, stdout=output, stderr=subprocess.STDOUT)
        if result.returncode != 0:
            raise SystemExit(f"{check} timing at the {prefix} corner failed, log in {timing}")

    try:
        violations = route_violations(read_report(orfs / "logs" / DESIGN_PATH / "5_2_route.log"))
        for _, _, prefix, _ in SESSIONS:
            check_parasitics(read_report(timing / f"{prefix}_parasitics.rpt"))
        setup = worst_slack(read_report(timing / "slow_paths.rpt"))
        fast_setup = worst_slack(read_report(timing / "fast_setup_paths.rpt"))
        hold = worst_slack(read_report(timing / "fast_paths.rpt"))
        pulse = min(pulse_width_slack(read_report(timing / f"{prefix}_pulse.rpt"))
                    for _, _, prefix, _ in SESSIONS)
        gray = min(gray_bus_slack(read_report(timing / f"{prefix}_gray.rpt")) for prefix in ("slow", "fast_setup"))
        cells, area = design_summary(read_report(timing / "slow_design.rpt"))
    except ReportError as error:
        raise SystemExit(f"flow reports: {error}")

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"fast_setup_slack_ns = {fast_setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"min_pulse_width_slack_ns = {pulse:.3f}")
    print(f"gray_bus_slack_ns = {gray:.3f}")
    print(f"cells = {cells}")
    print(f"core_area_um2 = {area:.1f}")


if __name__ == "__main__":
    main()
