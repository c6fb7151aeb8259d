"""Phase margin of the copy clamp loop at trim codes 0 and 15 and three copies, broken at the shunt's gate."""

import math
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "model"))
import hfs_wave
import model_bench

ROOT = os.getcwd()
DECK = os.path.join(HERE, "clamp_loop.sp")
CODES = (0, 15)
COPIES_A = (20e-6, 40e-6, 80e-6)


class LoopError(Exception):
    pass


def is_shunt(fields):
    # drain and source either way round, as an extraction may write them
    return (len(fields) > 5 and fields[5].lower() == "sg13_lv_nmos" and fields[2] == "clamp"
            and sorted(fields[1:4:2]) == ["icopy", "vss"] and fields[4] == "vss"
            and "w=4u" in fields[6:] and "l=1u" in fields[6:])


def open_ring(netlist):
    """The netlist with the ring's shunt gate taken out to a port of its own, clamp_loop."""
    lines = netlist.splitlines()
    inside, found, result = False, 0, []
    for line in lines:
        if re.match(r"\.subckt\s+hfs_ring\s", line, re.IGNORECASE):
            inside = True
            line = re.sub(r"^(\.subckt\s+)hfs_ring\b", r"\1hfs_ring_open", line, flags=re.IGNORECASE) + " clamp_loop"
        elif inside and re.match(r"\.ends", line, re.IGNORECASE):
            inside = False
        elif inside and is_shunt(line.split()):
            fields = line.split()
            fields[2] = "clamp_loop"
            line = " ".join(fields)
            found += 1
        result.append(line)
    if found != 1:
        raise LoopError(f"found {found} shunt devices (icopy, clamp, vss, 4 um by 1 um) in hfs_ring, not one")
    return "\n".join(result) + "\n"


def phase_margin(frequency, gain_db, phase_deg):
    """Phase margin at the first fall of the loop gain through 0 dB, and that frequency.

    The loop must be negative feedback, its phase near 0 degrees where the gain is highest.
    A loop whose gain never reaches 0 dB has no crossing: 180 degrees and no frequency.
    """
    if not (len(frequency) == len(gain_db) == len(phase_deg)) or len(frequency) < 2:
        raise LoopError("loop gain has fewer than two points")
    if abs(phase_deg[0]) > 45:
        raise LoopError(f"loop phase is {phase_deg[0]:.1f} degrees at {frequency[0]:.3g} Hz: not negative feedback")
    if gain_db[0] <= 0:
        return 180.0, None
    for index in range(1, len(frequency)):
        if gain_db[index] <= 0 < gain_db[index - 1]:
            share = gain_db[index - 1] / (gain_db[index - 1] - gain_db[index])
            log_f = math.log10(frequency[index - 1]) + share * (math.log10(frequency[index]) - math.log10(frequency[index - 1]))
            phase = phase_deg[index - 1] + share * (phase_deg[index] - phase_deg[index - 1])
            return 180.0 + phase, 10 ** log_f
    raise LoopError("loop gain stays above 0 dB up to the last frequency")


def run_case(folder, header, netlist, code, copy):
    name = f"clamp_loop_code{code}_{copy * 1e6:.0f}u"
    bits = {f"trim{bit}": (code >> bit) & 1 for bit in range(4)}
    with open(DECK) as handle:
        text = model_bench.Deck(handle.read()).substitute(header=header, netlist=netlist, copy=f"{copy:.6g}",
                                                          output=name, **bits)
    try:
        model_bench.simulate(folder, name, text)
    except model_bench.BenchError as error:
        raise LoopError(str(error))
    try:
        frequency, (gain_db, phase_deg) = hfs_wave.read_wrdata(os.path.join(folder, f"{name}.txt"), 2,
                                                                single_scale=True)
    except hfs_wave.WaveformError as error:
        raise LoopError(str(error))
    return phase_margin(frequency, gain_db, phase_deg), gain_db[0]


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not folder or not header or not netlist:
        raise LoopError("not run by signoff: SIGNOFF_DIR, SIGNOFF_HEADER or SIGNOFF_NETLIST unset")
    with open(netlist) as handle:
        opened = open_ring(handle.read())
    cells = os.path.join(folder, "cells_open.spice")
    with open(cells, "w") as handle:
        handle.write(opened)

    margins = []
    for code in CODES:
        for copy in COPIES_A:
            (margin, crossing), dc_db = run_case(folder, header, cells, code, copy)
            label = f"code{code}_{copy * 1e6:.0f}u"
            print(f"phase_margin_{label}_deg = {margin:.4g}")
            print(f"crossing_{label}_mhz = {(crossing or 0.0) / 1e6:.4g}")
            print(f"dc_gain_{label}_db = {dc_db:.4g}")
            margins.append(margin)
    print(f"phase_margin_deg = {min(margins):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (LoopError, OSError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
