import math
import os
import sys
import tomllib
import xml.etree.ElementTree as ElementTree

import klayout.db as db

LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

LATCHUP_UM = 20.0

# matched groups and high-current nets of each drawn block, beside the drawing scripts
GROUPS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "{cell}_groups.toml")
DEVICE_PROPERTY = 1
CENTROID_PITCHES = 0.25

# kit current rating, 11 years at 105 C: layer, current a narrow line carries (mA) up to this
# width (um), mA per um above it, and the via layer up to the next metal with its mA per cut
RATINGS = [
    ("Metal1", 0.36, 0.36, 1.0, "Via1", 0.4),
    ("Metal2", 0.6, 0.3, 2.0, "Via2", 0.4),
    ("Metal3", 0.6, 0.3, 2.0, "Via3", 0.4),
    ("Metal4", 0.6, 0.3, 2.0, "Via4", 0.4),
    ("Metal5", 0.6, 0.3, 2.0, "TopVia1", 1.4),
    ("TopMetal1", 0.0, 0.0, 15.0, None, None),
]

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
    needed = ["Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing", "PWell.block", "Cont.drawing",
              "GatPoly.drawing"]
    needed += sorted({f"{layer}.drawing" for layer, *_ in WIDE_LINES})
    needed += [f"{metal}.{purpose}" for metal, *_ in RATINGS for purpose in ("drawing", "text")]
    needed += [f"{via}.drawing" for *_, via, _ in RATINGS if via]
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


def read_groups(path):
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such file")
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RuleError(f"{path}: unreadable ({error})")
    groups, nets = data.get("group", []), data.get("net", [])
    if not groups and not nets:
        raise RuleError(f"{path}: no group and no net")
    for group in groups:
        sides = group.get("sides")
        if not group.get("name") or not isinstance(sides, list) or len(sides) < 2 or not all(sides):
            raise RuleError(f"{path}: group {group.get('name')!r} needs a name and two or more sides")
    for net in nets:
        if not net.get("name") or not net.get("ma", 0) > 0 or not net.get("devices"):
            raise RuleError(f"{path}: net {net.get('name')!r} needs a name, ma above 0 and devices")
    return groups, nets


def tagged(cell, layout):
    # drawn instances by the schematic name that the drawing script gave them, as (instance, gate)
    # A multi-finger instance shared by several devices names the owner of each gate, left to right.
    found = {}
    for instance in cell.each_inst():
        names = instance.property(DEVICE_PROPERTY)
        if names is None:
            continue
        names = str(names).split()
        for k, name in enumerate(names):
            found.setdefault(name, []).append((instance, k if len(names) > 1 else None))
    return found


def active_areas(instance, layout, layers, gate=None):
    # gate areas of a transistor, or the outline of a resistor or capacitor, as (area, x, y) in um
    dbu = layout.dbu
    child = instance.cell

    def inside(name):
        index = layout.find_layer(*layers[name])
        if index is None:
            return db.Region()
        return db.Region(child.begin_shapes_rec(index)).merged().transformed(instance.cplx_trans)

    gates = inside("GatPoly.drawing") & inside("Activ.drawing")
    if gates.is_empty():
        box = instance.bbox()
        return [(box.area() * dbu * dbu, box.center().x * dbu, box.center().y * dbu)]
    areas = []
    for polygon in gates.each():
        box = polygon.bbox()
        areas.append((polygon.area() * dbu * dbu, box.center().x * dbu, box.center().y * dbu))
    if gate is None:
        return areas
    areas.sort(key=lambda area: (area[1], area[2]))
    if gate >= len(areas):
        raise RuleError(f"{instance.cell.name} has {len(areas)} gates, fewer than its owner list")
    return [areas[gate]]


def centroid(areas):
    total = sum(a for a, _, _ in areas)
    return sum(a * x for a, x, _ in areas) / total, sum(a * y for a, _, y in areas) / total


def gate_pitch(areas):
    # smallest spacing of two gate centres in the group
    points = sorted({(round(x, 4), round(y, 4)) for _, x, y in areas})
    pitch = math.inf
    for k, (x0, y0) in enumerate(points):
        for x1, y1 in points[k + 1:]:
            pitch = min(pitch, math.hypot(x1 - x0, y1 - y0))
    return pitch


def matching(cell, layout, layers, groups):
    # (group, offset of the farthest side's centroid from the others, tolerance), all in um
    devices = tagged(cell, layout)
    results = []
    for group in groups:
        missing = sorted({name for side in group["sides"] for name in side if name not in devices})
        if missing:
            raise RuleError(f"{cell.name}: group {group['name']} names {', '.join(missing)}, not drawn with that name")
        sides = [[area for name in side for instance, gate in devices[name]
                  for area in active_areas(instance, layout, layers, gate)] for side in group["sides"]]
        points = [centroid(side) for side in sides]
        pitch = gate_pitch([area for side in sides for area in side])
        tolerance = group.get("pitches", CENTROID_PITCHES) * pitch
        offset = max(math.hypot(x1 - x0, y1 - y0) for x0, y0 in points for x1, y1 in points)
        results.append((group["name"], offset, tolerance))
    return results


def line_width(layer, current_ma):
    # narrowest line of this layer that the kit rates for the current, um
    for name, narrow_ma, narrow_um, per_um, *_ in RATINGS:
        if name == layer:
            return narrow_um if current_ma <= narrow_ma else current_ma / per_um
    raise RuleError(f"no current rating for {layer}")


def current_path(cell, layout, layers, net):
    # joins the port label to every listed device through metal and vias rated for the net's current, the
    # last hop through one strap of narrower metal; returns the devices left unreached, or None where the
    # label sits on no rated line
    dbu = layout.dbu
    current = net["ma"]
    devices = tagged(cell, layout)
    missing = [name for name in net["devices"] if name not in devices]
    if missing:
        raise RuleError(f"{cell.name}: net {net['name']} names {', '.join(missing)}, not drawn with that name")

    trunks, straps = [], []
    for metal, *_ in RATINGS:
        half = max(round(line_width(metal, current) / 2 / dbu) - 1, 0)
        full = region(cell, layout, layers, f"{metal}.drawing")
        rated = (full.sized(-half).sized(half) & full).merged()
        trunks.append([db.Region(polygon) for polygon in rated.each()])
        straps.append([db.Region(polygon) for polygon in (full - rated).merged().each()])

    parent = {}

    def find(key):
        while parent.setdefault(key, key) != key:
            parent[key] = parent[parent[key]]
            key = parent[key]
        return key

    # rated pieces joined through enough cuts, straps hooked to the rated pieces they touch
    share = current / len(net["devices"])
    hooks = {}
    for level in range(len(RATINGS)):
        for k, strap in enumerate(straps[level]):
            grown = strap.sized(1)
            hooks[(level, k)] = {(level, j) for j, trunk in enumerate(trunks[level]) if not (grown & trunk).is_empty()}
    for level, (metal, *_, via, per_cut) in enumerate(RATINGS):
        if via is None:
            continue
        cuts = region(cell, layout, layers, f"{via}.drawing")
        for k, lower in enumerate(trunks[level]):
            below = cuts & lower
            for j, upper in enumerate(trunks[level + 1]):
                if not below.is_empty() and (below & upper).count() * per_cut >= current:
                    parent[find((level, k))] = find((level + 1, j))
        for low, high, pieces, others in ((level, level + 1, straps[level], trunks[level + 1]),
                                          (level + 1, level, straps[level + 1], trunks[level])):
            for k, strap in enumerate(pieces):
                joined = cuts & strap
                if joined.is_empty():
                    continue
                for j, trunk in enumerate(others):
                    if (joined & trunk).count() * per_cut >= share:
                        hooks[(low, k)].add((high, j))

    start = None
    for level, (metal, *_) in enumerate(RATINGS):
        index = layout.find_layer(*layers[f"{metal}.text"])
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text() and shape.text.string == net["name"]:
                spot = db.Region(db.Box(shape.text.x - 1, shape.text.y - 1, shape.text.x + 1, shape.text.y + 1))
                for k, trunk in enumerate(trunks[level]):
                    if not (trunk & spot).is_empty():
                        start = find((level, k))
    if start is None:
        return None

    unreached = []
    for name in net["devices"]:
        outline = db.Region()
        for instance, _ in devices[name]:
            outline.insert(instance.bbox())
        reached = False
        for level in range(len(RATINGS)):
            if any(find((level, k)) == start and not (trunk & outline).is_empty()
                   for k, trunk in enumerate(trunks[level])):
                reached = True
            for k, strap in enumerate(straps[level]):
                if not (strap & outline).is_empty() and any(find(hook) == start for hook in hooks[(level, k)]):
                    reached = True
        if not reached:
            unreached.append(name)
    return unreached


def check_drawn(layout, layers, groups_path=GROUPS):
    # (cell, rule, text, worst, count) for the matched groups and high-current nets of each top cell
    results = []
    for cell in layout.top_cells():
        groups, nets = read_groups(groups_path.format(cell=cell.name))
        for name, offset, tolerance in matching(cell, layout, layers, groups):
            text = f"gate centroids of {name} within {tolerance:.3f} um"
            results.append((cell.name, "match", text, offset, int(offset > tolerance + 1e-9)))
        for net in nets:
            unreached = current_path(cell, layout, layers, net)
            if unreached is None:
                text = f"{net['name']} port label on a line rated for {net['ma']:g} mA"
                results.append((cell.name, "current", text, None, 1))
                continue
            text = f"{net['name']} rated for {net['ma']:g} mA from its port to {', '.join(net['devices'])}"
            if unreached:
                text += f", not reaching {', '.join(unreached)}"
            results.append((cell.name, "current", text, None, len(unreached)))
    return results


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
    groups_path = GROUPS
    if argv[:1] == ["--groups"] and len(argv) > 1:
        groups_path = os.path.join(argv[1], "{cell}_groups.toml")
        argv = argv[2:]
    if not argv:
        print("usage: rules.py [--groups FOLDER] GDS [GDS ...]")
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
        try:
            results = check_layout(layout, layers) + check_drawn(layout, layers, groups_path)
        except RuleError as error:
            print(f"rules: {error}")
            failed = True
            continue
        for cell, rule, text, worst, count in results:
            verdict = "FAIL" if count else "ok"
            if rule == "current":
                print(f"{verdict:4} {cell} {rule}: {text}")
                continue
            figure = "none found" if worst is None else f"{worst:.3f} um"
            print(f"{verdict:4} {cell} {rule}: {text}; worst {figure}, {count} violations")
            failed = failed or count > 0
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
