import os
import sys
from collections import defaultdict

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import Block, Mos, microns, snap, unit_x  # noqa: E402

# schematic sizes, w and l in um
SIZES = {
    "header": (4.0, 2.4),       # each of xmh0..xmh9, xms and the two row dummies
    "xmc": (12.0, 1.5),         # a finger of xmc, six in all
    "sink": (33.0, 11.0),       # xmt and xmtd, each of xmfs1 and xmfs2 drawn as two halves
    "footer": (2.0, 0.13),      # xmft and xmfd, xmfdom and xmfsd as halves under the sink halves
    "follower": (11.0, 18.0),   # xmf1, xmf2, each drawn as two halves
    "pair": (5.6, 42.0),        # xmi1, xmi2, each drawn as two halves
    "load": (12.0, 6.0),        # a finger of xml1 and xml2, six each
    "clamp": (1.0, 0.13),       # xmpl and xmpd, one finger each
    "xmtpd": (1.0, 0.13),
    "xcc": (26.0, 26.0),
}
LOAD_FINGERS = 6
MC_FINGERS = 6

OUT = globals().get("out") or os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "gds",
                                           "hfs_sense.gds")

block = Block("hfs_sense")
rect, label, place, via, chain, tie, column = (block.rect, block.label, block.place, block.via, block.chain,
                                               block.tie, block.column)


def bar(pads, x0=None, x1=None):
    left = min(p.left for p in pads) if x0 is None else x0
    right = max(p.right for p in pads) if x1 is None else x1
    return rect("Metal1", left, pads[0].bottom, right, pads[0].top)


# metal3 lines fed by metal2 stubs from the devices
lines = {}
reach = defaultdict(list)


def stub(net, x, y, upright):
    via(x, y, upright=upright)
    line = lines[net]
    rect("Metal2", min(x, line) - 0.145, y - 0.13, max(x, line) + 0.145, y + 0.13)
    via(line, y, "Metal2", "Metal3")
    reach[net].append(y)


def strip_stub(net, box, y):
    stub(net, box.center().x, y, True)


def pad_stub(net, pad, end):
    stub(net, pad.left + 0.2 if end == "left" else pad.right - 0.2, pad.center().y, False)


def matched_stack(kind, name, x, y, gaps, devices):
    # halves of a matched pair, A B B A from the bottom
    w, l = SIZES[name][0] / 2, SIZES[name][1]
    units = []
    for gap, device in zip([0.0] + gaps, devices):
        y += (w + gap) if units else 0.0
        units.append(Mos(block, kind, w, l, x, y, device=device))
    return units


# floor plan from the bottom up, sinks, load and followers, input pair, header row
# The pair stands clear of the cascode, whose fingers reach down beside it from the header row.
X_ROW = 2.0
X_DEV = 4.2
X_PAIR = snap(X_ROW + unit_x(SIZES["xmc"][1], MC_FINGERS) + 0.9)
lines.update({"gc": 1.9, "load": 2.6, "pdb": 3.3})
pair_right = X_PAIR + unit_x(SIZES["pair"][1])
for k, net in enumerate(["tail", "shift_dom", "shift_sd", "vdd_dom", "sd"]):
    lines[net] = snap(pair_right + 0.8 + 0.7 * k)

sink_w, sink_l = SIZES["sink"]
sink_x = unit_x(sink_l)
sink_gap = 1.6
load_right = X_DEV + unit_x(SIZES["load"][1], LOAD_FINGERS)
follower_x = snap(load_right + 2.34)
follower_right = follower_x + unit_x(SIZES["follower"][1])
# tail, the follower sinks' halves as A B B A, and the diode
SINK_ROW = ["xmt", "xmfs1a", "xmfs2a", "xmfs2b", "xmfs1b", "xmtd"]
SINK_DRAIN = {"xmt": "tail", "xmfs1a": "shift_dom", "xmfs1b": "shift_dom", "xmfs2a": "shift_sd", "xmfs2b": "shift_sd"}
SINK_FOOTER = {"xmt": "xmft", "xmtd": "xmfd", "xmfs1a": "xmfdoma", "xmfs1b": "xmfdomb", "xmfs2a": "xmfsda",
               "xmfs2b": "xmfsdb"}
width = max(X_ROW + len(SINK_ROW) * (sink_x + sink_gap) + 1.6, lines["sd"] + 0.85, follower_right + 1.8)

# sinks, mirrored from the iota diode, with their footers below
tie("ptap1", 0, 0, width, 1.0)
footer_y = 1.9
sink_y = footer_y + SIZES["footer"][0] + 0.6
sinks, footers = [], []
for k, name in enumerate(SINK_ROW):
    # halves hang from the row's top edge, so one iota bar takes every gate
    half = 2 if name in SINK_DRAIN and name != "xmt" else 1
    x = X_ROW + k * (sink_x + sink_gap)
    sinks.append(Mos(block, "nmos", sink_w / half, sink_l, x, sink_y + sink_w - sink_w / half, device=name))
    footer_w, footer_l = SIZES["footer"]
    footers.append(Mos(block, "nmos", footer_w / half, footer_l, x - unit_x(footer_l) + 0.30, footer_y,
                       device=SINK_FOOTER[name]))
iota_pads = [s.head("top")[0] for s in sinks]
# the bar runs on to the diode's drain at the row's right end
iota_bar = bar(iota_pads, x1=sinks[-1].right.right)
label("Metal1", "iota", iota_bar.left + 1.0, iota_bar.center().y)
for k, (name, sink, footer) in enumerate(zip(SINK_ROW, sinks, footers)):
    column(sink.left, footer.top - 0.1, sink.y + 0.1)
    if name in SINK_DRAIN:
        strip_stub(SINK_DRAIN[name], sink.right, sink.top - 0.4 - 0.7 * k)
    else:
        column(sink.right, sink.top - 0.1, iota_bar.top)
pdb_bar = bar([f.head("bottom")[0] for f in footers])
chain(lines["pdb"], pdb_bar.center().y, "Metal1", "Metal3")
reach["pdb"].append(pdb_bar.center().y)

# the sinks are taller than the latch-up reach, so substrate ties run beside each,
# joined to the bottom row on Metal2 under the pdb bar together with the footer sources
for k, x in enumerate([s.x - 1.11 for s in sinks] + [sinks[-1].x + sink_x + 0.49]):
    centre = tie("ptap1", x, sink_y, x + 0.62, sinks[-1].top).center().x
    via(centre, sink_y + 0.4, upright=True)
    via(centre, 0.55, upright=True)
    right = centre + 0.105
    if k < len(footers):
        via(footers[k].left.center().x, footers[k].mid, upright=True)
        via(footers[k].left.center().x, 0.55, upright=True)
        right = footers[k].left.right + 0.025
    rect("Metal2", centre - 0.105, 0.4, right, sink_y + 0.545)

# iota power-down switch above the bar
mtpd = Mos(block, "nmos", *SIZES["xmtpd"], sinks[-1].x + sink_x - 1.7, iota_bar.top + 0.56)
column(mtpd.right, iota_bar.bottom, mtpd.y + 0.1)
pd_pad = mtpd.head("top")[0]
label("Metal1", "pd", pd_pad.center().x, pd_pad.center().y)
band_f_tie = snap(mtpd.top + 1.1)
tie("ptap1", 0, band_f_tie, width, band_f_tie + 1.0)
via(mtpd.left.center().x, mtpd.mid, upright=True)
rect("Metal2", mtpd.left.left - 0.025, mtpd.mid - 0.145, mtpd.left.right + 0.025, band_f_tie + 0.55)
via(mtpd.left.center().x, band_f_tie + 0.5, upright=True)

# pmos load in two rows of six fingers between two vdda ties in their own well
# Drains are on the even strips, A B B A A B below and B A A B B A above, A xml1 and B xml2,
# so xml1 and xml2 share one centroid and each has two end fingers.
band_f = band_f_tie + 1.7
load_w, load_l = SIZES["load"]
row_gap = 0.8
load_y = snap(band_f + SIZES["clamp"][0] + 1.5)
load_owners = ["xml1 xml2 xml2 xml1 xml1 xml2", "xml2 xml1 xml1 xml2 xml2 xml1"]
loads = [Mos(block, "pmos", load_w, load_l, X_DEV, load_y + k * (load_w + row_gap), LOAD_FINGERS,
             device=load_owners[k]) for k in range(2)]
load_drains = [["load", "gc", "load", "gc"], ["gc", "load", "gc", "load"]]
followers = matched_stack("nmos", "follower", follower_x, band_f, [1.92, 1.0, 1.92],
                          ["xmf1", "xmf2", "xmf2", "xmf1"])
well_top = max(loads[-1].top, followers[-1].mid + 0.5)
vdda_tie = tie("ntap1", load_right + 0.42, band_f, load_right + 1.42, well_top)
vdda_left = tie("ntap1", X_DEV - 1.45, band_f, X_DEV - 0.45, well_top)
rect("NWell", X_DEV - 1.69, band_f - 0.31, load_right + 1.66, well_top + 0.31)
rect("pSD", X_DEV - 0.18, loads[0].y - 0.3, load_right + 0.18, loads[-1].top + 0.3)
label("Metal1", "vdda", vdda_tie.center().x, vdda_tie.center().y)

# gates joined in poly across the rows, contacted once between them, xml1's first drain is the diode
gate_pads = loads[0].head("top")
for g0, g1 in loads[0].gates:
    rect("GatPoly", g0, loads[0].top, g1, loads[1].y)
bar(gate_pads)
rect("Metal1", loads[0].left.left, loads[0].top - 0.1, gate_pads[0].left + 0.3, gate_pads[0].top)

for unit, drains in zip(loads, load_drains):
    for net, height in (("load", 3.0), ("gc", 6.0)):
        strips = [unit.strips[2 * k] for k, name in enumerate(drains) if name == net]
        for strip in strips[:-1]:
            via(strip.center().x, unit.y + height, upright=True)
        strip_stub(net, strips[-1], unit.y + height)
    y = unit.y + 9.0
    for x in [s.center().x for s in unit.strips[1::2]] + [vdda_left.center().x, vdda_tie.center().x]:
        via(x, y, upright=True)
    rect("Metal2", vdda_left.center().x - 0.1, y - 0.13, vdda_tie.center().x + 0.1, y + 0.13)

# power-down clamps under the lower row, xmpl and xmpd side by side on a shared vdda strip
clamps = Mos(block, "pmos", *SIZES["clamp"], X_DEV, band_f, 2)
load_strip, vdda_strip, gc_strip = clamps.strips
jog = clamps.top + 0.75
column(load_strip, clamps.top - 0.1, loads[0].y + 0.1)
column(vdda_strip, clamps.top - 0.1, jog + 0.15)
rect("Metal1", vdda_strip.left, jog - 0.15, loads[0].strips[1].right, jog + 0.15)
column(loads[0].strips[1], jog - 0.15, loads[0].y + 0.1)
strip_stub("gc", gc_strip, clamps.mid)
pad_stub("pdb", bar(clamps.head("bottom")), "left")

# followers with drains on vdda, substrate ties in the outer gaps
follower_gates = ["vdd_dom", "sd", "sd", "vdd_dom"]          # xmf1, xmf2, xmf2, xmf1
for k, unit in enumerate(followers):
    pad_stub(follower_gates[k], unit.head("top")[0], "right")
    rect("Metal1", vdda_tie.right - 0.1, unit.mid - 0.15, unit.left.right, unit.mid + 0.15)
    if k in (0, 3):
        strip_stub("shift_dom", unit.right, unit.mid)
column(followers[1].right, followers[1].y, followers[2].top)
strip_stub("shift_sd", followers[1].right, followers[1].mid)

band_i_tie = snap(max(loads[-1].top, followers[-1].top) + 1.11)
tie("ptap1", 0, band_i_tie, width, band_i_tie + 1.0)
column_x = follower_right + 0.6
column_metal = tie("ptap1", column_x, band_f_tie + 1.45, column_x + 0.62, band_i_tie - 0.45)
rect("Metal1", column_metal.left, band_f_tie + 0.5, column_metal.right, band_i_tie + 0.5)
for k in (0, 2):
    strip = tie("ptap1", follower_x + 0.5, followers[k].top + 0.8, column_x - 0.45, followers[k].top + 1.42)
    rect("Metal1", strip.left, strip.bottom, column_metal.right, strip.top)

# input pair, sources on the right
pair = matched_stack("nmos", "pair", X_PAIR, band_i_tie + 1.7, [1.0, 1.0, 1.0], ["xmi1", "xmi2", "xmi2", "xmi1"])
pair_gates = ["shift_dom", "shift_sd", "shift_sd", "shift_dom"]   # xmi1, xmi2, xmi2, xmi1
for k, unit in enumerate(pair):
    pad_stub(pair_gates[k], unit.head("top")[0], "right")
    if k in (0, 3):
        strip_stub("load", unit.left, unit.mid)
column(pair[0].right, pair[0].y, pair[-1].top)
column(pair[1].left, pair[1].y, pair[2].top)
strip_stub("gc", pair[1].left, pair[1].mid)
strip_stub("tail", pair[0].right, pair[0].mid)

# the substrate row under the header row stops short of the cascode's well and takes vss at the right edge
header_tie = snap(pair[-1].top + 1.11)
header_metal = tie("ptap1", X_PAIR, header_tie, width, header_tie + 1.0)
rect("Metal1", width - 0.9, band_i_tie + 0.2, width - 0.3, header_metal.top)

# header row of dummy, five MH, MS, five MH and dummy, with the cascode MC at its left end,
# whose fingers are three times as tall and share the row's top edge
header_w, header_l = SIZES["header"]
header_y = header_tie + 1.8
mc_w, mc_l = SIZES["xmc"]
mc = Mos(block, "pmos", mc_w, mc_l, X_ROW, header_y + header_w - mc_w, MC_FINGERS)
row_x = mc.x + mc.width + 0.5
ROW = ["xmhdum0"] + [f"xmh{k}" for k in range(5)] + ["xms"] + [f"xmh{k}" for k in range(5, 10)] + ["xmhdum1"]
row = [Mos(block, "pmos", header_w, header_l, row_x + k * (unit_x(header_l) + 0.3), header_y, device=name)
       for k, name in enumerate(ROW)]
row_right = row[-1].x + row[-1].width
# the tie row and the vdd_dom line carry the hard-short current, 0.73 mA at ff_cold, rated here for 1 mA
vdd_tie = rect("Metal1", mc.x, header_y + header_w + 0.6, row_right, header_y + header_w + 2.0)
tie("ntap1", mc.x, header_y + header_w + 0.6, row_right, header_y + header_w + 2.0)
rect("pSD", mc.x - 0.18, header_y - 0.3, row_right + 0.18, header_y + header_w + 0.3)
rect("NWell", mc.x - 0.31, header_y - 0.31, row_right + 0.31, header_y + header_w + 2.24)
label("Metal1", "vdd", vdd_tie.left + 1.0, vdd_tie.center().y)

y_vdd_dom = header_y + header_w - 1.1
y_sd = header_y + header_w - 2.1
y_icopy = header_y + header_w - 3.1
pads = [unit.head("bottom")[0] for unit in row]
for k, unit in enumerate(row):
    column(unit.left, unit.top - 0.1, vdd_tie.bottom + 0.3)
    if k in (0, 12):
        column(unit.right, unit.top - 0.1, vdd_tie.bottom + 0.3)
        rect("Metal1", unit.left.left, pads[k].bottom, pads[k].left + 0.3, unit.y + 0.1)
    else:
        via(unit.right.center().x, y_sd if k == 6 else y_vdd_dom, upright=True)
gate_bar = bar(pads[1:12])
for k in (3, 6, 9):
    x = pads[k].center().x
    rect("Metal1", x - 0.15, header_tie + 0.5, x + 0.15, gate_bar.top)
rect("Metal2", row[1].right.center().x - 0.145, y_vdd_dom - 0.3,
     max(row[11].right.center().x, lines["vdd_dom"]) + 0.145, y_vdd_dom + 0.3)
via(lines["vdd_dom"], y_vdd_dom, "Metal2", "Metal3")
reach["vdd_dom"].append(y_vdd_dom)
label("Metal2", "vdd_dom", row[2].right.center().x, y_vdd_dom)

mc_bar = bar(mc.head("bottom"), x0=lines["gc"] - 0.3)
chain(lines["gc"], mc_bar.center().y, "Metal1", "Metal3")
reach["gc"].append(mc_bar.center().y)
for k, strip in enumerate(mc.strips):
    via(strip.center().x, y_sd if k % 2 == 0 else y_icopy, upright=True)
rect("Metal2", mc.strips[0].center().x - 0.145, y_sd - 0.13,
     max(row[6].right.center().x, lines["sd"]) + 0.145, y_sd + 0.13)
via(lines["sd"], y_sd, "Metal2", "Metal3")
reach["sd"].append(y_sd)
rect("Metal2", mc.strips[1].center().x - 0.145, y_icopy - 0.13, mc.strips[-2].center().x + 0.145, y_icopy + 0.13)
label("Metal2", "icopy", mc.strips[1].center().x, y_icopy)
label("Metal2", "sd", row[6].right.center().x, y_sd)

# compensation capacitor over the load, top plate on gc, bottom plate strapped to vdd
cap_w, cap_l = SIZES["xcc"]
cap_x, cap_y = X_DEV + 1.0, band_f + 1.0
place("cmim", {"w": microns(cap_w), "l": microns(cap_l)}, cap_x, cap_y)
cap_tap = snap(cap_y + cap_l / 2)
chain(lines["gc"], cap_tap, "Metal3", "TopMetal1")
reach["gc"].append(cap_tap)
rect("TopMetal1", lines["gc"] - 0.82, cap_tap - 0.82, cap_x + 1.0, cap_tap + 0.82)
rect("Metal5", cap_x + 5.0, cap_y + cap_l, cap_x + 7.0, vdd_tie.center().y + 0.35)
via(cap_x + 6.0, vdd_tie.center().y, "Metal1", "Metal5", 2, 2)

# substrate rows joined on the left edge
rect("Metal1", 0.3, 0.2, 0.6, band_i_tie + 0.8)
label("Metal1", "vss", 1.0, 0.5)

for net, x in lines.items():
    rect("Metal3", x - 0.15, min(reach[net]) - 0.2, x + 0.15, max(reach[net]) + 0.2)
label("Metal3", "pdb", lines["pdb"], min(reach["pdb"]) + 1.0)

block.write(OUT)
