import os
import sys
from collections import defaultdict

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import Block, Mos, snap, unit_x  # noqa: E402

# schematic sizes, w and l in um
SIZES = {
    "xmpi": (0.5, 0.13), "xmni": (0.3, 0.13),
    "xmpm": (0.5, 0.13), "xmnm": (0.3, 0.13),
    "xmpd": (2.0, 0.13), "xmnd": (1.0, 0.13),
    "xmpb": (2.0, 0.13), "xmnb": (1.0, 0.13),
    "xmpg1": (0.5, 0.13), "xmng1": (0.3, 0.13),
    "xmpg2": (3.0, 0.13), "xmng2": (1.5, 0.13),
    "bypass": (10.0, 0.3),    # a finger of xmby, fifty in one row
}
BYPASS_FINGERS = 50

# inverters left to right, pmos, nmos, input and output, the first four on vdda, the last two on vdd
INVERTERS = [
    ("xmpb", "xmnb", "en_n", "pdb"),
    ("xmpd", "xmnd", "en_buf", "pd"),
    ("xmpm", "xmnm", "en_n", "en_buf"),
    ("xmpi", "xmni", "en", "en_n"),
    ("xmpg1", "xmng1", "en", "gate_n"),
    ("xmpg2", "xmng2", "gate_n", "gate"),
]

OUT = globals().get("out") or os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "gds",
                                           "hfs_ctrl.gds")

block = Block("hfs_ctrl")
rect, label, via, tie, column = block.rect, block.label, block.via, block.tie, block.column

# floor plan, substrate row at the bottom, logic on the left, bypass on the right under its vdd well tie
Y_N = 1.6           # bottom of the logic nmos row
Y_GATE = 3.6        # logic gate contacts
Y_P = 7.6           # bottom of the logic pmos row
X_LOGIC = [1.2, 3.2, 5.2, 7.2, 10.8, 12.8]
X_BYPASS = 15.0
Y_BYPASS = 2.4
TRACKS = {net: snap(4.2 + 0.5 * k) for k, net in enumerate(["pdb", "pd", "en_buf", "en_n", "en", "gate_n", "gate"])}
reach = defaultdict(list)

bypass_w, bypass_l = SIZES["bypass"]
bypass_right = X_BYPASS + unit_x(bypass_l, BYPASS_FINGERS)
width = snap(bypass_right + 1.0)


def to_track(net, x, y):
    # metal2 from a via at x, y to the net's metal3 track
    track = TRACKS[net]
    rect("Metal2", x - 0.1, min(y, track) - 0.1, x + 0.1, max(y, track) + 0.1)
    via(x, track, "Metal2", "Metal3")
    reach[net].append(x)


def gate_contact(nmos, pmos):
    # poly from the nmos to the pmos, contacted between them, metal1 pad carried out to the left
    g0, g1 = nmos.gates[0]
    centre = (g0 + g1) / 2
    rect("GatPoly", g0, nmos.top, g1, pmos.bottom)
    rect("GatPoly", centre - 0.15, Y_GATE - 0.15, centre + 0.15, Y_GATE + 0.15)
    rect("Cont", centre - 0.08, Y_GATE - 0.08, centre + 0.08, Y_GATE + 0.08)
    rect("Metal1", nmos.x - 0.5, Y_GATE - 0.13, centre + 0.2, Y_GATE + 0.13)
    return nmos.x - 0.35


# substrate row along the whole bottom edge
vss_metal = tie("ptap1", 0.3, 0.0, width - 0.3, 1.0)
label("Metal1", "vss", 1.0, vss_metal.center().y)

# logic inverters, sources on the left strip, drains joined on metal2 over the right strip
vdda_tie = tie("ntap1", 0.9, 11.2, 8.1, 12.2)
vdd_tie = tie("ntap1", 10.5, snap(Y_BYPASS + bypass_w + 0.6), bypass_right, snap(Y_BYPASS + bypass_w + 1.6))
for x, (pname, nname, source, drain) in zip(X_LOGIC, INVERTERS):
    nmos = Mos(block, "nmos", *SIZES[nname], x, Y_N, device=nname)
    pmos = Mos(block, "pmos", *SIZES[pname], x, Y_P, device=pname)
    pad_x = gate_contact(nmos, pmos)
    via(pad_x, Y_GATE)
    to_track(source, pad_x, Y_GATE)

    column(nmos.left, vss_metal.top - 0.3, nmos.y + 0.1)
    rail = vdd_tie if pname.startswith("xmpg") else vdda_tie
    column(pmos.left, pmos.top - 0.1, rail.bottom + 0.3)

    out_x = nmos.right.center().x
    if nmos.w < 0.5:
        # a short drain strip is carried down to reach the minimum metal1 area
        rect("Metal1", nmos.right.left - 0.025, nmos.y - 0.15, nmos.right.right + 0.025, nmos.top)
    via(out_x, nmos.mid, upright=True)
    via(out_x, pmos.mid, upright=True)
    rect("Metal2", out_x - 0.1, nmos.mid - 0.145, out_x + 0.1, pmos.mid + 0.145)
    via(out_x, TRACKS[drain], "Metal2", "Metal3")
    reach[drain].append(out_x)

# wells, vdda for the input buffer and the power-down drivers, vdd for the gate driver and the bypass
# The two wells are 1.8 um apart, the kit's space for wells on different nets.
rect("NWell", 0.66, Y_P - 0.31, 8.35, vdda_tie.top + 0.24)
rect("NWell", 10.26, Y_P - 0.31, bypass_right + 0.31, vdd_tie.top + 0.24)
label("Metal1", "vdda", vdda_tie.center().x, vdda_tie.center().y)

# bypass, even strips on vdd and odd strips on vdd_dom, each set strapped on metal2 over its own half of the row
# The straps are 6 and 4 um wide, where the kit rates 1 um of metal2 for the 2 mA domain current. Eight vias a
# strip give each side 200 cuts or more. Extraction is capacitance only, so this drop is not simulated. An RC
# extraction adds about 1 mV at 2 mA.
bypass = Mos(block, "pmos", bypass_w, bypass_l, X_BYPASS, Y_BYPASS, BYPASS_FINGERS, device="xmby")
vdd_strap = rect("Metal2", X_BYPASS, Y_BYPASS + 5.5, width - 0.3, vdd_tie.top)
dom_strap = rect("Metal2", X_BYPASS, Y_BYPASS + 0.5, width - 0.3, Y_BYPASS + 4.5)
for k, strip in enumerate(bypass.strips):
    x = strip.center().x
    if k % 2 == 0:
        via(x, Y_BYPASS + 7.5, rows=8)
        column(strip, bypass.top - 0.1, vdd_tie.bottom + 0.3)
    else:
        via(x, Y_BYPASS + 2.5, rows=8)
for k in range(8):
    via(X_BYPASS + 2.0 + 4.3 * k, vdd_tie.center().y, columns=4, rows=2)
label("Metal2", "vdd", width - 1.0, vdd_strap.center().y)
label("Metal2", "vdd_dom", width - 1.0, dom_strap.center().y)

# bypass gates on one bar under the row, fed from the gate driver's track
pads = bypass.head("bottom")
gate_bar = rect("Metal1", X_BYPASS - 0.8, pads[0].bottom, pads[-1].right, pads[0].top)
bar_x = X_BYPASS - 0.6
via(bar_x, gate_bar.center().y)
to_track("gate", bar_x, gate_bar.center().y)

# metal3 tracks, the three ports carried out to the left edge
for net in ("en", "pd", "pdb"):
    reach[net].append(0.45)
    label("Metal3", net, 0.6, TRACKS[net])
for net, xs in reach.items():
    rect("Metal3", min(xs) - 0.145, TRACKS[net] - 0.1, max(xs) + 0.145, TRACKS[net] + 0.1)

block.write(OUT)
