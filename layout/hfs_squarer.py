import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import Block, Mos, snap  # noqa: E402

# schematic sizes, w and l in um
SIZES = {
    "replica": (1.0, 1.0),        # xmnd1, xmnd2, xmnp, xmnl1..4 and the two row dummies
    "limit_p": (2.0, 1.0),        # xmpd1, xmpl1, xmpl2 and the two row dummies
    "segment": (0.5, 40.0),       # xrrep1..30 and the two end dummies
}
SEGMENTS = 30

# small devices, w, l, x, then the nets of the left strip, right strip and gate
SMALL_N = {
    "xmnoff": (0.15, 0.13, 22.4, "vss", "nbias", "pd"),
    "xmnpsw": (0.5, 0.13, 24.4, "pbias_leg", "pbias", "pd_n"),
    "xmpdn": (0.15, 0.13, 26.4, "vss", "pd_n", "pd"),
    "xmni": (0.15, 0.13, 28.4, "nsrc", "first", "tap"),
    "xmn2": (0.15, 0.13, 30.4, "vss", "second", "first"),
    "xmn3": (0.3, 0.13, 32.4, "vss", "third", "second"),
    "xmn4": (0.5, 0.13, 34.4, "vss", "ring_clk", "third"),
}
SMALL_P = {
    "xmrsw": (0.5, 0.5, 15.4, "vdda", "top", "pd"),
    "xmpdp": (0.15, 0.25, 17.4, "vdda", "pd_n", "pd"),
    "xmpoff": (0.15, 0.13, 19.4, "vdda", "pbias", "pd_n"),
    "xmphold": (0.15, 0.13, 21.4, "vdda", "first", "pd_n"),
    "xmpi": (0.3, 0.13, 23.4, "psrc", "first", "tap"),
    "xmp2": (0.3, 0.18, 25.4, "vdda", "second", "first"),
    "xmp3": (0.5, 0.18, 27.4, "vdda", "third", "second"),
    "xmp4": (0.8, 0.18, 29.4, "vdda", "ring_clk", "third"),
}

OUT = globals().get("out") or os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "gds",
                                           "hfs_squarer.gds")

block = Block("hfs_squarer")
rect, label, place, via, tie, column = block.rect, block.label, block.place, block.via, block.tie, block.column

# channel of metal3 lines between the rows, one a net, nmos-only nets at the bottom
LINES = ["nsrc", "pbias_leg", "pbias", "nbias", "pd", "tap", "pd_n", "first", "second", "third", "ring_clk",
         "top", "psrc"]
LINE_Y = {net: snap(4.4 + 0.52 * k) for k, net in enumerate(LINES)}
line_reach = {net: [] for net in LINES}

Y_N = 2.4
Y_P = snap(LINE_Y[LINES[-1]] + 1.0)
X_N = 2.0
X_P = 2.5
UNIT_PITCH = 2.18
JOG = 0.3


def riser(net, x, y, upright=True):
    # metal2 from a via at x, y to the net's line, upright on strips and flat on gate pads
    via(x, y, upright=upright)
    line = LINE_Y[net]
    rect("Metal2", x - 0.1, min(y, line) - 0.145, x + 0.1, max(y, line) + 0.145)
    via(x, line, "Metal2", "Metal3", upright=True)
    line_reach[net].append(x)


def jog(net, strip, side):
    # a strip carried sideways on metal1 at its middle, then up or down to its line
    x = strip.left - JOG if side == "left" else strip.right + JOG
    y = strip.center().y
    rect("Metal1", min(x - 0.105, strip.left), y - 0.145, max(x + 0.105, strip.right), y + 0.145)
    riser(net, x, y)


def gate_pad(unit, side):
    # one contacted pad on a single short gate, moved out past the 0.3 um contact ends of a narrow finger
    g0, g1 = unit.gates[0]
    centre = (g0 + g1) / 2
    sign = 1 if side == "top" else -1
    base = unit.top if side == "top" else unit.bottom
    shift = 0.08 if unit.w < 0.3 else 0.0

    def span(a, b):
        return sorted((base + sign * a, base + sign * b))

    if unit.l >= 0.4:
        return unit.head(side)[0]
    lo, hi = span(0, 0.46 + shift)
    rect("GatPoly", g0, lo, g1, hi)
    lo, hi = span(0.14 + shift, 0.46 + shift)
    rect("GatPoly", centre - 0.15, lo, centre + 0.15, hi)
    lo, hi = span(0.23 + shift, 0.39 + shift)
    rect("Cont", centre - 0.08, lo, centre + 0.08, hi)
    lo, hi = span(0.18 + shift, 0.44 + shift)
    return rect("Metal1", centre - 0.2, lo, centre + 0.2, hi)


# substrate row under the nmos row
ptap_low = tie("ptap1", 0.3, 0.4, 37.0, 1.2)


def to_ground(strip):
    column(strip, ptap_low.center().y, strip.top - 0.1)


# nmos replica row, dummy L D L P L D L dummy
# D is the replica diode xmnd1, xmnd2, L the limiters xmnl1..4 and P the mirror leg xmnp,
# so all three share the row's centre
N_ROW = ["xmndum1", "xmnl1", "xmnd1", "xmnl2", "xmnp", "xmnl3", "xmnd2", "xmnl4", "xmndum2"]
replica_w, replica_l = SIZES["replica"]
n_units = [Mos(block, "nmos", replica_w, replica_l, X_N + k * UNIT_PITCH, Y_N, device=name)
           for k, name in enumerate(N_ROW)]
n_pads = []
for name, unit in zip(N_ROW, n_units):
    if "dum" in name:
        unit.head("bottom")
        rect("Metal1", unit.left.left, ptap_low.center().y, unit.right.right, unit.y + 0.1)
        continue
    to_ground(unit.left)
    n_pads += unit.head("top")
    if name.startswith("xmnl"):
        riser("nsrc", unit.right.center().x, unit.mid)
    elif name == "xmnp":
        riser("pbias_leg", unit.right.center().x, unit.mid)
n_bar = rect("Metal1", n_pads[0].left, n_pads[0].bottom, n_pads[-1].right, n_pads[0].top)
for name, unit in zip(N_ROW, n_units):
    if name in ("xmnd1", "xmnd2"):
        column(unit.right, unit.top - 0.1, n_bar.top)
riser("nbias", n_pads[3].center().x, n_bar.center().y, False)

# small nmos devices, right of the replica row
for name, (w, l, x, left, right, gate) in SMALL_N.items():
    unit = Mos(block, "nmos", w, l, x, Y_N, device=name)
    if left == "vss":
        to_ground(unit.left)
    else:
        jog(left, unit.left, "left")
    jog(right, unit.right, "right")
    pad = gate_pad(unit, "top")
    riser(gate, pad.center().x, pad.center().y, False)

# pmos row, dummy L P L dummy, P the diode xmpd1 and L the limiters xmpl1, xmpl2
P_ROW = ["xmpdum1", "xmpl1", "xmpd1", "xmpl2", "xmpdum2"]
limit_w, limit_l = SIZES["limit_p"]
p_units = [Mos(block, "pmos", limit_w, limit_l, X_P + k * UNIT_PITCH, Y_P, device=name)
           for k, name in enumerate(P_ROW)]
small_p = {name: Mos(block, "pmos", w, l, x, Y_P, device=name) for name, (w, l, x, *_) in SMALL_P.items()}
p_right = max(unit.x + unit.width for unit in small_p.values())
p_top = Y_P + limit_w
ntap_y = snap(p_top + 0.6)
nwell = (X_P - 0.6, Y_P - 0.31, p_right + 0.6, ntap_y + 1.24)
ntap = tie("ntap1", nwell[0] + 0.24, ntap_y, nwell[2] - 0.24, ntap_y + 1.0)
rect("NWell", *nwell)
rect("pSD", X_P - 0.18, Y_P - 0.3, p_right + 0.18, p_top + 0.3)
label("Metal1", "vdda", ntap.center().x, ntap.center().y)


def to_vdda(strip):
    column(strip, strip.bottom + 0.1, ntap.center().y)


p_pads = []
for name, unit in zip(P_ROW, p_units):
    if "dum" in name:
        unit.head("top")
        rect("Metal1", unit.left.left, unit.top - 0.1, unit.right.right, ntap.center().y)
        continue
    to_vdda(unit.left)
    p_pads += unit.head("bottom")
    if name.startswith("xmpl"):
        riser("psrc", unit.right.center().x, unit.mid)
p_bar = rect("Metal1", p_pads[0].left, p_pads[0].bottom, p_pads[-1].right, p_pads[0].top)
column(p_units[2].right, p_bar.bottom, p_units[2].bottom + 0.1)
riser("pbias", p_pads[1].center().x, p_bar.center().y, False)

for name, (w, l, x, left, right, gate) in SMALL_P.items():
    unit = small_p[name]
    if left == "vdda":
        to_vdda(unit.left)
    else:
        jog(left, unit.left, "left")
    jog(right, unit.right, "right")
    pad = gate_pad(unit, "bottom")
    riser(gate, pad.center().x, pad.center().y, False)

# substrate row over the well, under the resistor
segment_w, segment_l = SIZES["segment"]
X_R = 2.6
ptap_high = tie("ptap1", 0.3, snap(nwell[3] + 0.8), X_R + segment_l + 2.0, snap(nwell[3] + 1.6))

# replica resistor, a serpentine of equal rppd segments with a dummy at each end
# xrrep1 at the top carries top, xrrep30 at the bottom nbias, both at the left end
Y_R = snap(ptap_high.top + 1.0)
ROW_PITCH = 0.86


rows = ["xrdum1"] + [f"xrrep{SEGMENTS - k}" for k in range(SEGMENTS)] + ["xrdum2"]
pads = [block.resistor(segment_w, segment_l, X_R, Y_R + k * ROW_PITCH, device=name) for k, name in enumerate(rows)]
for k in range(1, SEGMENTS):
    # xrrep(j) joins xrrep(j + 1) on the right for odd j, on the left for even j
    j = SEGMENTS - k
    side = 1 if j % 2 == 1 else 0
    low, high = pads[k][side], pads[k + 1][side]
    rect("Metal1", low.left, low.bottom, low.right, high.top)

# dummies to vss bars at both ends of the rows
x_bar_right = snap(pads[0][1].right + 0.8)
for k in (0, len(rows) - 1):
    left, right = pads[k]
    rect("Metal1", 0.3, left.bottom, left.right, left.top)
    rect("Metal1", right.left, right.bottom, x_bar_right + 0.6, right.top)
top_row = pads[-1][0].top
rect("Metal1", 0.3, ptap_low.bottom, 0.9, top_row)
rect("Metal1", x_bar_right, ptap_high.bottom, x_bar_right + 0.6, top_row)
label("Metal1", "vss", 0.6, ptap_low.center().y)

# resistor ends down to their lines, top jogged left clear of the nbias riser
nbias_pad = pads[1][0]
riser("nbias", nbias_pad.center().x, nbias_pad.center().y)
top_pad = pads[SEGMENTS][0]
top_x = snap(top_pad.left - 0.55)
rect("Metal1", top_x - 0.105, top_pad.bottom, top_pad.right, top_pad.top)
riser("top", top_x, top_pad.center().y)

for net, xs in line_reach.items():
    rect("Metal3", min(xs) - 0.145, LINE_Y[net] - 0.1, max(xs) + 0.145, LINE_Y[net] + 0.1)
for net in ("pd", "tap", "ring_clk"):
    label("Metal3", net, max(line_reach[net]), LINE_Y[net])

block.write(OUT)
