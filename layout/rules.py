import math
import os
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

LATCHUP_UM = 20.0

# layer, lines wider than this (um), parallel run above this (um), minimum space (um), rule name
WIDE_LINES = [
    ("Metal1", 0.3, 1.0, 0.22, "M1.e"),
    ("Metal1", 10.0, 10.0, 0.6, "M1.f"),
] + [
    (f"Metal{n}", width, run, space, f"M{n}.{suffix}")
    for n in range(2, 6)
    for width, run, space, suffix in ((0.39, 1.0, 0.24, "e"), (10.0, 10.0, 0.6, "f"))
] + [
    ("TopMetal2", 5.0, 50.0, 5.0, "TM2.bR"),
]


class RuleError(Exception):
    pass


def layer_map(path=LYP):
    # name.purpose to (layer, datatype), from the kit's layer properties
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise RuleError(f"cannot read the kit's layer map {path}: {error}")
    layers = {}
    for node in root.iter("properties"):
        name = node.findtext("name")
        source = node.findtext("source")
        if not name or not source:
            continue
        number, _, datatype = source.split("@")[0].partition("/")
        try:
            layers[name.strip()] = (int(number), int(datatype))
        except ValueError:
            continue
    needed = ["Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing", "PWell.block", "Cont.drawing"]
    needed += sorted({f"{layer}.drawing" for layer, *_ in WIDE_LINES})
    missing = [name for name in needed if name not in layers]
    if missing:
        raise RuleError(f"layer map {path} lacks {', '.join(missing)}")
    return layers


def region(cell, layout, layers, name):
    number, datatype = layers[name]
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def disc(radius, dbu, sides=64):
    r = radius / dbu
    points = [db.Point(round(r * math.cos(2 * math.pi * k / sides)), round(r * math.sin(2 * math.pi * k / sides)))
              for k in range(sides)]
    return db.Polygon(points)


def uncovered(nplus, ties, distance, dbu):
    if ties.is_empty():
        return nplus.dup()
    return nplus - ties.minkowski_sum(disc(distance, dbu))


def latchup(cell, layout, layers):
    # farthest N+ point outside a well from a contacted substrate tie, and the N+ areas reaching past the limit
    dbu = layout.dbu
    activ = region(cell, layout, layers, "Activ.drawing")
    psd = region(cell, layout, layers, "pSD.drawing")
    outside = region(cell, layout, layers, "NWell.drawing") + region(cell, layout, layers, "PWell.block")
    nplus = (activ - psd - region(cell, layout, layers, "nSD.block") - outside).merged()
    ties = ((activ & psd) - outside).interacting(region(cell, layout, layers, "Cont.drawing")).merged()
    if nplus.is_empty():
        return 0.0, 0
    far = uncovered(nplus, ties, LATCHUP_UM, dbu)
    violations = nplus.interacting(far).count() if not far.is_empty() else 0
    if ties.is_empty():
        return math.inf, violations

    # bisect on the distance that the ties cover, to 5 nm
    box = nplus.bbox() + ties.bbox()
    low, high = 0.0, math.hypot(box.width(), box.height()) * dbu
    while high - low > 0.005:
        middle = (low + high) / 2
        if uncovered(nplus, ties, middle, dbu).is_empty():
            high = middle
        else:
            low = middle
    return high, violations


def wide_space(cell, layout, layers, layer, width, run, space):
    # smallest space beside lines wider than width over runs above run, and the pairs closer than space
    dbu = layout.dbu
    metal = region(cell, layout, layers, f"{layer}.drawing")
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return None, 0
    # unshielded, since a wide line would shield its own neighbour; each pair then comes twice
    probe = round(2 * space / dbu)
    pairs = metal.separation_check(wide, probe, False, db.Region.Euclidian, None,
                                   round(run / dbu) + 1, None, False)
    distances = {}
    for pair in pairs.each():
        key = frozenset(tuple(sorted([(e.p1.x, e.p1.y), (e.p2.x, e.p2.y)])) for e in (pair.first, pair.second))
        distances[key] = pair.distance() * dbu
    distances = list(distances.values())
    if not distances:
        return None, 0
    violations = sum(1 for d in distances if d < space - 1e-9)
    return min(distances), violations


def check_layout(layout, layers):
    # one (cell, rule, text, worst, count) per rule and top cell
    results = []
    for cell in layout.top_cells():
        worst, count = latchup(cell, layout, layers)
        results.append((cell.name, "LU.b", f"N+ to substrate tie at most {LATCHUP_UM:g} um", worst, count))
        for layer, width, run, space, rule in WIDE_LINES:
            worst, count = wide_space(cell, layout, layers, layer, width, run, space)
            text = f"{layer} space beside lines wider than {width:g} um over runs above {run:g} um at least {space:g} um"
            results.append((cell.name, rule, text, worst, count))
    return results


def read(path):
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable ({error})")
    if not layout.top_cells():
        raise RuleError(f"{path}: no cell")
    return layout


def main(argv):
    if not argv:
        print("usage: rules.py GDS [GDS ...]")
        return 2
    failed = False
    try:
        layers = layer_map()
    except RuleError as error:
        print(f"rules: {error}")
        return 1
    for path in argv:
        try:
            layout = read(path)
        except RuleError as error:
            print(f"rules: {error}")
            failed = True
            continue
        for cell, rule, text, worst, count in check_layout(layout, layers):
            figure = "none found" if worst is None else f"{worst:.3f} um"
            verdict = "FAIL" if count else "ok"
            print(f"{verdict:4} {cell} {rule}: {text}; worst {figure}, {count} violations")
            failed = failed or count > 0
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
