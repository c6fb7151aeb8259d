"""A drawn block's capacitance-only extraction, reduced for the whole monitor's runs.

Fingers in parallel, with the same gate, bulk, model and size and their source and drain on
the same two nets either way round, become one device of ng fingers, with each net's junction
area and perimeter summed. Coupling capacitors under a floor are dropped; capacitors to vss
are kept whatever their size.
"""

import argparse
import re
import sys
from collections import OrderedDict

UNITS = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
FLOOR_F = 0.1e-15


class ReduceError(Exception):
    pass


def value(text, where):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)", text)
    if not match:
        raise ReduceError(f"{where}: {text!r} is not a number")
    number, unit = float(match.group(1)), match.group(2).lower()
    return number * UNITS[unit[0]] if unit and unit[0] in UNITS else number


def merged(devices, where):
    """One line for fingers in parallel, in the order of the first."""
    name, drain, gate, source, bulk, model, parameters = devices[0]
    area = {drain: 0.0, source: 0.0}
    perimeter = {drain: 0.0, source: 0.0}
    for _, d, _, s, _, _, finger in devices:
        for net, area_key, perimeter_key in ((d, "ad", "pd"), (s, "as", "ps")):
            area[net] += value(finger.get(area_key, "0"), where)
            perimeter[net] += value(finger.get(perimeter_key, "0"), where)
    count = len(devices)
    width = value(parameters["w"], where) * count
    return (f"{name} {drain} {gate} {source} {bulk} {model} ad={area[drain]:.6g} pd={perimeter[drain]:.6g} "
            f"as={area[source]:.6g} ps={perimeter[source]:.6g} w={width:.6g} l={parameters['l']} ng={count} "
            f"pre_layout=0")


def reduce(text, floor=FLOOR_F):
    """The reduced netlist, and (devices before, after, capacitance before, after in F)."""
    lines, inside, groups = [], False, OrderedDict()
    counts = [0, 0, 0.0, 0.0]
    for number, line in enumerate(text.splitlines(), 1):
        where = f"line {number}"
        fields = line.split()
        lowered = line.lower()
        if lowered.startswith(".subckt"):
            inside, groups = True, OrderedDict()
        elif lowered.startswith(".ends"):
            if not inside:
                raise ReduceError(f"{where}: .ends without .subckt")
            lines += [merged(devices, where) for devices in groups.values()]
            counts[1] += len(groups)
            inside = False
        elif inside and fields and fields[0][0] in "xX" and len(fields) > 5 and fields[5].startswith("sg13_lv_"):
            parameters = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
            if "w" not in parameters or "l" not in parameters:
                raise ReduceError(f"{where}: MOS without w and l")
            drain, gate, source, bulk, model = fields[1:6]
            key = (tuple(sorted((drain, source))), gate, bulk, model, parameters["w"], parameters["l"])
            groups.setdefault(key, []).append((fields[0], drain, gate, source, bulk, model, parameters))
            counts[0] += 1
            continue
        elif inside and fields and fields[0][0] in "cC":
            if len(fields) < 4:
                raise ReduceError(f"{where}: capacitor without a value")
            capacitance = value(fields[3], where)
            counts[2] += capacitance
            if capacitance < floor and "vss" not in fields[1:3]:
                continue
            counts[3] += capacitance
        lines.append(line)
    if inside:
        raise ReduceError("the netlist ends inside a .subckt")
    if counts[0] == 0:
        raise ReduceError("no MOS in the netlist")
    return "\n".join(lines) + "\n", tuple(counts)


def main(argv=None):
    parser = argparse.ArgumentParser(description="reduce a drawn block's extraction for the monitor's runs")
    parser.add_argument("extracted")
    parser.add_argument("reduced")
    arguments = parser.parse_args(argv)
    try:
        with open(arguments.extracted) as handle:
            text, (before, after, total, kept) = reduce(handle.read())
    except (OSError, ReduceError) as error:
        print(f"reduce: {arguments.extracted}: {error}", file=sys.stderr)
        return 1
    with open(arguments.reduced, "w") as handle:
        handle.write(text)
    print(f"{arguments.reduced}: {before} MOS to {after}, {kept * 1e15:.1f} of {total * 1e15:.1f} fF kept")
    return 0


if __name__ == "__main__":
    sys.exit(main())
