import os
import sys
from collections import defaultdict

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import Block, Mos, microns, snap, unit_x  # noqa: E402

# schematic sizes, w and l in um
SIZES = {
    "mirror": (4.25, 4.25),       # a finger of xmpa1/2, xmpb1/2, the outputs and the row dummies
    "cascode": (5.0, 1.0),        # a finger of xmca, xmcb1..4 and the row dummies
    "pair": (6.0, 2.0),           # a finger of xmna, xmnb1..4 and the row dummies
    "segment": (0.5, 46.74),      # xrsil1..64 and the two dummy segments
    "sense": (3.0, 4.25),         # xmsense
    "diode_switch": (1.0, 0.5),   # xmdiode
    "clamp_p": (0.5, 0.13),       # xmpgpd
    "inject_pd": (0.5, 0.5),      # xminjectpd
    "inject": (0.15, 4.0),        # xminject
    "nor": (0.3, 0.5),            # xmnorp1, xmnorp2, xmnorn1, xmnorn2
    "clamp_n": (0.3, 0.13),       # xmngpd, xmncpd, xmrunpd
    "kick": (0.15, 2.0),          # xmkick
    "hold": (0.15, 40.0),         # xmhold, xmholdlow
    "xcrun": (5.0, 5.0),
}
SEGMENTS = 64
SEGMENT_PITCH = 0.8

OUT = globals().get("out") or os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "gds",
                                           "hfs_bias.gds")

block = Block("hfs_bias")
rect, label, place, via, chain, tie, column = (block.rect, block.label, block.place, block.via, block.chain,
                                               block.tie, block.column)

# metal3 lines on the right edge, fed by metal2 tracks and stubs
CHANNEL_X = 58.6
LINES = ["pd", "run", "runb", "pgd", "nc", "pg", "pdb", "iref", "iota", "iclp"]
lines = {net: snap(CHANNEL_X + 0.7 * k) for k, net in enumerate(LINES)}
reach = defaultdict(list)


def to_line(net, x, y):
    # metal2 from x to the net's line, via up at the line
    line = lines[net]
    rect("Metal2", min(x, line) - 0.15, y - 0.15, max(x, line) + 0.15, y + 0.15)
    via(line, y, "Metal2", "Metal3", upright=True)
    reach[net].append(y)


class Bus:
    # horizontal metal2 tracks over a row, each running on to its line in the channel

    def __init__(self, levels):
        self.levels = levels
        self.xs = defaultdict(list)

    def tap(self, net, x):
        via(x, self.levels[net], upright=True)
        self.xs[net].append(x)

    def rise(self, net, box):
        # a metal1 column from a strip or pad up to the track
        x = box.center().x
        half = max(0.08, min(0.1, box.width() / 2))
        rect("Metal1", x - half, box.bottom, x + half, self.levels[net] + 0.145)
        self.tap(net, x)

    def finish(self, channel=True):
        for net, xs in self.xs.items():
            y = self.levels[net]
            if channel and net in lines:
                to_line(net, min(xs), y)
            else:
                rect("Metal2", min(xs) - 0.15, y - 0.15, max(xs) + 0.15, y + 0.15)


def row(kind, units, x, y, gap=0.3):
    # units of (name, fingers, finger width, l) left to right, returned as Mos by name
    placed = {}
    for name, fingers, w, l in units:
        placed[name] = Mos(block, kind, w, l, x, y, fingers, device=name)
        x += placed[name].width + gap
    return placed


def dummy_tie(unit, side, rail_y):
    # gate, source and drain of a row dummy carried to the tie row on one side
    pad = unit.head(side)[0]
    lo, hi = (rail_y, pad.top) if side == "bottom" else (pad.bottom, rail_y)
    for strip in (unit.left, unit.right):
        rect("Metal1", strip.left, min(lo, strip.bottom), strip.right, max(hi, strip.top))
    rect("Metal1", unit.left.left, pad.bottom, unit.right.right, pad.top)


def jog(strip, dx):
    # a strip carried sideways at its middle, returned as the column's box
    x = strip.center().x + dx
    y = strip.center().y
    rect("Metal1", min(strip.left, x - 0.08), y - 0.13, max(strip.right, x + 0.08), y + 0.13)
    return rect("Metal1", x - 0.08, y - 0.13, x + 0.08, y + 0.13)


# degeneration resistor, straight segments with a dummy at each end
# xrsil1 starts at nr on the top left, the bridges alternate bottom and top, and xrsil64 ends on vss at the top
seg_w, seg_l = SIZES["segment"]
RES_X, RES_Y = 2.0, 1.0
# contact pads as the rsil PCell draws them, below and above the body
pads = []
for k in range(SEGMENTS + 2):
    name = "xrsildum1" if k == 0 else "xrsildum2" if k == SEGMENTS + 1 else f"xrsil{k}"
    x = RES_X + k * SEGMENT_PITCH
    place("rsil", {"w": microns(seg_w), "l": microns(seg_l)}, x, RES_Y, device=name)
    low = rect("Metal1", x + 0.02, RES_Y - 0.33, x + 0.48, RES_Y - 0.07)
    high = rect("Metal1", x + 0.02, RES_Y + seg_l + 0.07, x + 0.48, RES_Y + seg_l + 0.33)
    pads.append((low, high))
for k in range(1, SEGMENTS):
    low_a, high_a = pads[k]
    low_b, high_b = pads[k + 1]
    a, b = (low_a, low_b) if k % 2 == 1 else (high_a, high_b)
    rect("Metal1", a.left, a.bottom, b.right, a.top)

TAP_LOW = snap(RES_Y + seg_l + 0.9)
tie("ptap1", 0.3, TAP_LOW, 58.0, TAP_LOW + 1.0)
for k in (0, SEGMENTS + 1):
    low, high = pads[k]
    rect("Metal1", low.left + 0.08, low.bottom, low.right - 0.08, TAP_LOW + 0.5)
rect("Metal1", pads[SEGMENTS][1].left, pads[SEGMENTS][1].bottom, pads[SEGMENTS][1].right, TAP_LOW + 0.5)
label("Metal1", "vss", 1.0, TAP_LOW + 0.5)
nr_pad = pads[1][1]

# nmos pair, dummy B B A B B dummy, A the diode xmna
pair_w, pair_l = SIZES["pair"]
Y_PAIR = snap(TAP_LOW + 2.2)
pair = row("nmos", [("xmndum1", 1, pair_w, pair_l), ("xmnb1", 4, pair_w, pair_l), ("xmnb2", 4, pair_w, pair_l),
                    ("xmna", 4, pair_w, pair_l), ("xmnb3", 4, pair_w, pair_l), ("xmnb4", 4, pair_w, pair_l),
                    ("xmndum2", 1, pair_w, pair_l)], 1.5, Y_PAIR)
PAIR_NR = Y_PAIR + 1.5
PAIR_ND = Y_PAIR + 4.5
pair_bus = Bus({"nr": PAIR_NR, "nd": PAIR_ND})
ng_pads = []
for name, unit in pair.items():
    if "dum" in name:
        dummy_tie(unit, "bottom", TAP_LOW + 0.5)
        continue
    ng_pads += unit.head("top")
    for k, strip in enumerate(unit.strips):
        if name == "xmna":
            if k % 2 == 0:
                column(strip, TAP_LOW + 0.5, strip.top)
            else:
                column(strip, strip.bottom, ng_pads[0].top)
        else:
            pair_bus.tap("nr" if k % 2 == 0 else "nd", strip.center().x)
rect("Metal1", ng_pads[0].left, ng_pads[0].bottom, ng_pads[-1].right, ng_pads[0].top)

# nr from the first segment's top pad up the left edge
nr_x = nr_pad.center().x
via(nr_x, nr_pad.center().y)
rect("Metal2", nr_x - 0.1, nr_pad.center().y - 0.1, nr_x + 0.1, PAIR_NR + 0.1)
pair_bus.xs["nr"].append(nr_x)

# cascodes above, dummy B B A B B dummy, A the diode xmca
cas_w, cas_l = SIZES["cascode"]
cas_width = 2 * unit_x(cas_l) + 5 * unit_x(cas_l, 2) + 6 * 0.3
pair_centre = (pair["xmndum1"].x + pair["xmndum2"].x + pair["xmndum2"].width) / 2
Y_CAS = snap(Y_PAIR + pair_w + 1.6)
cascode = row("nmos", [("xmcdum1", 1, cas_w, cas_l), ("xmcb1", 2, cas_w, cas_l), ("xmcb2", 2, cas_w, cas_l),
                       ("xmca", 2, cas_w, cas_l), ("xmcb3", 2, cas_w, cas_l), ("xmcb4", 2, cas_w, cas_l),
                       ("xmcdum2", 1, cas_w, cas_l)], snap(pair_centre - cas_width / 2), Y_CAS)
CAS_ND = Y_CAS + 1.2
CAS_PGD = Y_CAS + 3.8
TAP_HIGH = snap(Y_CAS + cas_w + 1.4)
cascode_bus = Bus({"nd": CAS_ND, "pgd": CAS_PGD})
nc_pads = []
for name, unit in cascode.items():
    if "dum" in name:
        dummy_tie(unit, "top", TAP_HIGH + 0.5)
        continue
    nc_pads += unit.head("top")
    for k, strip in enumerate(unit.strips):
        if name == "xmca":
            if k % 2 == 0:
                column(strip, ng_pads[0].bottom, strip.top)
            else:
                column(strip, strip.bottom, nc_pads[0].top)
        else:
            cascode_bus.tap("nd" if k % 2 == 0 else "pgd", strip.center().x)
nc_bar = rect("Metal1", nc_pads[0].left, nc_pads[0].bottom, nc_pads[-1].right, nc_pads[0].top)

# nd joined at a drain of xmnb2 and its mirror image in xmnb3
for name, k in (("xmnb2", 3), ("xmnb3", 1)):
    x = pair[name].strips[k].center().x
    rect("Metal2", x - 0.1, PAIR_ND - 0.1, x + 0.1, CAS_ND + 0.1)
    pair_bus.xs["nd"].append(x)
pair_bus.finish(channel=False)

# start-up and clamp devices right of the cascodes
# xmngpd drains to the ng bar below, the other pd gates share a bar under the row
start_x = snap(cascode["xmcdum2"].x + cascode["xmcdum2"].width + 2.0)
Y_START = Y_CAS + 0.4
start_bus = Bus({"pd": Y_START + 1.4, "nc": Y_START + 2.0, "run": Y_START + 2.6, "runb": Y_START + 3.2,
                 "pgd": Y_START + 3.8})
clamp_n = SIZES["clamp_n"]
ngpd = Mos(block, "nmos", *clamp_n, start_x, Y_START, device="xmngpd")
ncpd = Mos(block, "nmos", *clamp_n, start_x + 1.5, Y_START, device="xmncpd")
runpd = Mos(block, "nmos", *clamp_n, start_x + 2.9, Y_START, device="xmrunpd")
norn2 = Mos(block, "nmos", *SIZES["nor"], start_x + 4.3, Y_START, device="xmnorn2")
norn1 = Mos(block, "nmos", *SIZES["nor"], start_x + 6.5, Y_START, device="xmnorn1")
kick = Mos(block, "nmos", *SIZES["kick"], start_x + 8.3, Y_START, device="xmkick")

pd_pads = [unit.head("bottom")[0] for unit in (ngpd, ncpd, runpd, norn2)]
pd_bar = rect("Metal1", pd_pads[0].left, pd_pads[0].bottom, pd_pads[-1].right + 0.75, pd_pads[0].top)
pd_riser = rect("Metal1", pd_bar.right - 0.2, pd_bar.bottom, pd_bar.right, pd_bar.top)
start_bus.rise("pd", pd_riser)
ng_drop = jog(ngpd.left, -0.5)
rect("Metal1", ng_drop.left, ng_pads[0].bottom, ng_drop.right, ng_drop.top)
column(ngpd.right, ngpd.bottom, TAP_HIGH + 0.5)
for unit, net in ((ncpd, "nc"), (runpd, "run"), (norn2, "runb"), (norn1, "runb"), (kick, "pgd")):
    column(unit.left, unit.bottom, TAP_HIGH + 0.5)
    start_bus.rise(net, unit.right)
start_bus.rise("run", norn1.head("top")[0])
start_bus.rise("runb", kick.head("top")[0])
start_bus.finish()

tie("ptap1", 0.3, TAP_HIGH, 58.0, TAP_HIGH + 1.0)
rect("Metal1", 0.3, TAP_LOW + 0.2, 0.9, TAP_HIGH + 0.8)

# hold pair, xmholdlow under xmhold with their gates joined in poly
hold_w, hold_l = SIZES["hold"]
Y_HOLD = snap(TAP_HIGH + 1.8)
hold_low = Mos(block, "nmos", hold_w, hold_l, 1.5, Y_HOLD, device="xmholdlow")
hold = Mos(block, "nmos", hold_w, hold_l, 1.5, Y_HOLD + 1.0, device="xmhold")
g0, g1 = hold.gates[0]
rect("GatPoly", g0, hold_low.top, g1, hold.y)
column(hold_low.left, hold_low.bottom, hold.top)
column(hold_low.right, TAP_HIGH + 0.5, hold_low.top)
rect("Metal1", hold.right.center().x - 0.105, hold.y - 0.15, hold.right.center().x + 0.105, hold.y + 0.45)
via(hold.right.center().x, hold.mid, upright=True)
to_line("run", hold.right.center().x, hold.mid)
runb_pad = hold.head("top")[0]
runb_x = runb_pad.right - 0.3
rect("Metal1", runb_x - 0.15, runb_pad.bottom, runb_x + 0.15, hold.top + 1.05)
via(runb_x, hold.top + 0.95)
to_line("runb", runb_x, hold.top + 0.95)

# pmos mirror in two rows, point-symmetric about the array's centre
# The halves of xmpa and xmpb sit next to the centre, and each output unit faces its twin.
mirror_w, mirror_l = SIZES["mirror"]
TAP_WELL = snap(hold.top + 1.5)
Y_LOW_ROW = snap(TAP_WELL + 2.0)
Y_HIGH_ROW = snap(Y_LOW_ROW + mirror_w + 1.2)
TAP_TOP = snap(Y_HIGH_ROW + mirror_w + 1.0)
# each unit as (name, fingers, drain strips), dummies with no drain
# The single halves of xmpa and xmpb have their drains on the side next to their partner.
LOW_ROW = [("xmpdum1", 1, []), ("xmclp2", 2, [1]), ("xmpb2", 1, [1]), ("xmpa2", 1, [0]), ("xmota2", 2, [1]),
           ("xmref2", 2, [1]), ("xmpdum2", 1, [])]
HIGH_ROW = [("xmpdum3", 1, []), ("xmref1", 2, [1]), ("xmota1", 2, [1]), ("xmpa1", 1, [1]), ("xmpb1", 1, [0]),
            ("xmclp1", 2, [1]), ("xmpdum4", 1, [])]
MIRROR_DRAIN = {"xmpa": "nc", "xmpb": "pgd", "xmre": "iref", "xmot": "iota", "xmcl": "iclp"}

tie("ntap1", 0.3, TAP_WELL, 53.0, TAP_WELL + 1.0)
tie("ntap1", 0.3, TAP_TOP, 53.0, TAP_TOP + 1.0)
rect("Metal1", 0.3, TAP_WELL + 0.2, 0.9, TAP_TOP + 0.8)
label("Metal1", "vdda", 1.0, TAP_WELL + 0.5)
gate_pads = []
buses = []
for units, y, inner, outer, rail in ((LOW_ROW, Y_LOW_ROW, "top", "bottom", TAP_WELL + 0.5),
                                     (HIGH_ROW, Y_HIGH_ROW, "bottom", "top", TAP_TOP + 0.5)):
    placed = row("pmos", [(name, count, mirror_w, mirror_l) for name, count, _ in units], 1.5, y)
    bus = Bus({net: y + 0.7 * (k + 1) for k, net in enumerate(["iref", "iota", "nc", "pgd", "iclp"])})
    buses.append(bus)
    for name, _, drains in units:
        unit = placed[name]
        if not drains:
            dummy_tie(unit, outer, rail)
            continue
        gate_pads += unit.head(inner)
        for k, strip in enumerate(unit.strips):
            if k in drains:
                bus.tap(MIRROR_DRAIN[name[:4]], strip.center().x)
            elif inner == "top":
                column(strip, rail, strip.top)
            else:
                column(strip, strip.bottom, rail)
low_bus, high_bus = buses
pg_band = rect("Metal1", min(p.left for p in gate_pads), min(p.bottom for p in gate_pads), lines["pg"] + 0.3,
               max(p.top for p in gate_pads))
chain(lines["pg"], pg_band.center().y, "Metal1", "Metal3")
reach["pg"].append(pg_band.center().y)

# nc and pgd from the cascode straight up on metal3 to both rows
X_NC = 33.0
X_PGD = 33.8
chain(X_NC, nc_bar.center().y, "Metal1", "Metal3")
via(X_PGD, CAS_PGD, "Metal2", "Metal3", upright=True)
cascode_bus.xs["pgd"].append(X_PGD)
cascode_bus.finish(channel=False)
for net, x, y0 in (("nc", X_NC, nc_bar.center().y), ("pgd", X_PGD, CAS_PGD)):
    for bus in (low_bus, high_bus):
        via(x, bus.levels[net], "Metal2", "Metal3", upright=True)
    rect("Metal3", x - 0.15, y0 - 0.15, x + 0.15, high_bus.levels[net] + 0.15)
low_bus.finish()
high_bus.finish()

# start-up pmos row over the mirror, tracks above it
Y_SMALL = snap(TAP_TOP + 1.5)
small_bus = Bus({net: snap(Y_SMALL + 4.0 + 0.6 * k)
                 for k, net in enumerate(["pg", "pd", "run", "runb", "pgd", "nc", "pdb"])})
rail = TAP_TOP + 0.5
sense = Mos(block, "pmos", *SIZES["sense"], 2.0, Y_SMALL, device="xmsense")
diode = Mos(block, "pmos", *SIZES["diode_switch"], 8.0, Y_SMALL, device="xmdiode")
pgpd = Mos(block, "pmos", *SIZES["clamp_p"], 10.8, Y_SMALL, device="xmpgpd")
inject_pd = Mos(block, "pmos", *SIZES["inject_pd"], 13.2, Y_SMALL, device="xminjectpd")
inject = Mos(block, "pmos", *SIZES["inject"], 15.2, Y_SMALL, device="xminject")
norp1 = Mos(block, "pmos", *SIZES["nor"], 21.0, Y_SMALL, device="xmnorp1")
norp2 = Mos(block, "pmos", *SIZES["nor"], 23.0, Y_SMALL, device="xmnorp2")

for unit in (sense, pgpd, inject_pd, norp1):
    column(unit.left, rail, unit.top)
small_bus.rise("run", sense.right)
small_bus.rise("pg", sense.head("top")[0])
small_bus.rise("pg", diode.left)
small_bus.rise("pgd", diode.right)
small_bus.rise("pd", diode.head("top")[0])
# the short clamp's head covers its strips, so its drain steps right before rising
small_bus.rise("pg", jog(pgpd.right, 0.5))
small_bus.rise("pdb", pgpd.head("top")[0])
small_bus.rise("pd", inject_pd.head("top")[0])
rect("Metal1", inject_pd.right.left, inject.y + 0.02, inject.left.right, inject.y + 0.28)
small_bus.rise("run", inject.head("top")[0])
small_bus.rise("nc", inject.right)
small_bus.rise("pd", norp1.head("top")[0])
rect("Metal1", norp1.right.left, norp1.y, norp2.left.right, norp1.top)
small_bus.rise("run", norp2.head("top")[0])
small_bus.rise("runb", norp2.right)
small_bus.finish()
well_top = snap(Y_SMALL + SIZES["sense"][0] + 0.6)
rect("NWell", 0.06, TAP_WELL - 0.24, 53.24, well_top)

# run hold-down capacitor over the resistor, bottom plate tied down at the substrate row
cap_w, cap_l = SIZES["xcrun"]
cap_x, cap_y = 46.5, snap(TAP_LOW + 0.4 - cap_l)
place("cmim", {"w": microns(cap_w), "l": microns(cap_l)}, cap_x, cap_y, device="xcrun")
chain(51.0, TAP_LOW + 0.2, "Metal1", "Metal5")
cap_tap = snap(cap_y + cap_l / 2)
chain(lines["run"], cap_tap, "Metal3", "TopMetal1")
reach["run"].append(cap_tap)
rect("TopMetal1", cap_x + 1.0, cap_tap - 0.82, lines["run"] + 0.82, cap_tap + 0.82)

for net, x in lines.items():
    rect("Metal3", x - 0.15, min(reach[net]) - 0.2, x + 0.15, max(reach[net]) + 0.6)
for net in ("pd", "pdb", "iref", "iota", "iclp"):
    label("Metal3", net, lines[net], max(reach[net]))

block.write(OUT)
