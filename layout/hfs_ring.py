import os
import sys
from collections import defaultdict

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import Block, Mos, microns, snap, unit_x  # noqa: E402

# schematic sizes, w and l in um
SIZES = {
    "copy": (1.5, 4.8),           # every finger of xmnc, xmnt0..3 and xmnm
    "bleeder": (5.0, 12.0),       # xmbd and xmb4, each drawn as two halves
    "bleeder_weak": {"b5": 3.5, "b2": 4.0, "b1": 4.5, "b3": 4.5},  # xmb5, xmb2, xmb1, xmb3, halves on the same pitch
    "starve": (8.5, 2.1),         # a finger of xmpc and xmps1..5, two each
    "replica": (2.0, 2.1),        # xmpq
    "switch_p": (2.0, 0.13),      # xmpw1..5
    "switch_n": (1.0, 0.13),      # xmnw1..5
    "stage_pd": (0.3, 0.13),      # xmnpd1..5
    "timing_cap": (2.0, 2.0),     # xct1..5
    "cascode": (40.0, 1.0),       # xmncc, xmnmc, each drawn as two halves of four fingers
    "footer": (10.0, 0.13),       # xmfc, xmfm
    "trim_switch": (1.0, 0.13),   # xmst0..2, xmst3 is twice as wide
    "shunt": (4.0, 1.0),          # xmsh
    "clamp_mirror": (4.0, 4.0),   # xmnld, xmnq
    "clamp_pd": (0.3, 0.13),      # xmqpd
    "hold_sink": (1.0, 14.0),     # xmhsink
    "release": (0.3, 0.5),        # xmrn, xmrp
    "precharge": (0.15, 2.0),     # xmhpre
    "starve_pull": (1.0, 0.13),   # xmrel, xmpcpd
    "bleed_switch": (1.0, 0.13),  # xmbs, xmbpd
    "clamp_zero": (0.5, 38.0),    # xrz
    "clamp_cap": (32.0, 32.0),    # xcq
    "hold_cap": (20.0, 20.0),     # xchold
}

OUT = globals().get("out") or os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "gds",
                                           "hfs_ring.gds")

block = Block("hfs_ring")
rect, label, place, via, chain, tie, column = (block.rect, block.label, block.place, block.via, block.chain,
                                               block.tie, block.column)

# finger stacks of single-finger devices one above the other, gates joined in poly
GAP = 0.84          # room for a gate head and a dummy's poly between two fingers
SLOT = 0.42         # metal2 track pitch in the channels between stacks
CHANNEL = 0.6 + 5 * SLOT
JOG = 0.4           # jumpers from stacks left and right of a channel sit above and below the finger's middle


def strip_box(finger, side):
    return finger.right if side == "right" else finger.left


class Stack:
    # single-finger devices in a column, rows of None are dummies tied to vss
    # widths maps a row name to a narrower finger, centred in the row's pitch

    def __init__(self, kind, w, l, x, y, rows, widths=None, devices=None):
        self.pitch = w + GAP
        self.rows = rows
        sizes = [(widths or {}).get(name, w) for name in rows]
        devices = devices or [None] * len(rows)
        self.fingers = [Mos(block, kind, size, l, x, y + k * self.pitch + (w - size) / 2, device=device)
                        for k, (size, device) in enumerate(zip(sizes, devices))]
        self.x, self.y, self.width = snap(x), snap(y), unit_x(l)
        self.top = self.fingers[-1].top
        g0, g1 = self.fingers[0].gates[0]
        runs, start = [], 0
        for k in range(1, len(rows) + 1):
            if k == len(rows) or (rows[k] is None) != (rows[start] is None):
                runs.append((start, k - 1))
                start = k
        self.heads, self.bars = [], []
        for first, last in runs:
            bottom, upper = self.fingers[first], self.fingers[last]
            rect("GatPoly", g0, bottom.y, g1, upper.top)
            if rows[first] is not None:
                # active run: heads at both ends face the dummies
                self.heads += bottom.head("bottom") + upper.head("top")
                continue
            side = "bottom" if first == 0 else "top"
            end = bottom if side == "bottom" else upper
            pad = end.head(side)[0]
            for strip in (end.left, end.right):
                rect("Metal1", strip.left, min(pad.bottom, bottom.y), strip.right, max(pad.top, upper.top))
            self.bars.append(rect("Metal1", end.left.left, pad.bottom, end.right.right, pad.top))

    def tie_down(self, low, high):
        # dummy bars to the substrate rows below and above
        for bar in self.bars:
            if bar.top < self.fingers[0].y:
                rect("Metal1", bar.left, low, bar.right, bar.top)
            else:
                rect("Metal1", bar.left, bar.bottom, bar.right, high)


class Channel:
    # vertical metal2 tracks between two stacks, vss and vdda slots are shields

    def __init__(self, x, nets):
        self.x = snap(x)
        self.xs = [snap(self.x + 0.3 + SLOT * k) for k in range(len(nets))]
        self.width = 0.6 + SLOT * (len(nets) - 1)
        self.slots = {net: x for net, x in zip(nets, self.xs) if net and net not in ("vss", "vdda")}
        self.shields = [(net, x) for net, x in zip(nets, self.xs) if net in ("vss", "vdda")]
        self.reach = defaultdict(list)

    def jumper(self, net, strip, y):
        track = self.slots[net]
        rect("Metal1", min(strip.left, track - 0.105), y - 0.145, max(strip.right, track + 0.105), y + 0.145)
        via(track, y, upright=True)
        self.reach[net].append(y)

    def head(self, net, pad):
        track = self.slots[net]
        rect("Metal1", min(pad.left, track - 0.105), pad.bottom, max(pad.right, track + 0.105), pad.top)
        via(track, pad.center().y, upright=True)
        self.reach[net].append(pad.center().y)

    def run(self, net, turn, y):
        # down to turn on metal2, then on metal4 over the bus to its line, clear of the drops from below
        track = self.slots[net]
        rect("Metal2", track - 0.1, turn - 0.145, track + 0.1, max(self.reach[net]) + 0.145)
        via(track, turn, "Metal2", "Metal3", upright=True)
        rect("Metal3", track - 0.21, turn - 0.21, track + 0.21, turn + 0.21)
        via(track, turn, "Metal3", "Metal4", upright=True)
        rect("Metal4", track - 0.1, y - 0.145, track + 0.1, turn + 0.145)
        via(track, y, "Metal3", "Metal4", upright=True)

    def join(self, net, y0=None, y1=None):
        # a track over its vias and the given ends
        ends = self.reach[net] + [y for y in (y0, y1) if y is not None]
        track = self.slots[net]
        rect("Metal2", track - 0.1, min(ends) - 0.145, track + 0.1, max(ends) + 0.145)

    def span(self, net, y0, y1):
        # a track over a fixed span, so that every track of a kind has the same length
        rect("Metal2", self.slots[net] - 0.1, y0, self.slots[net] + 0.1, y1)

    def crossing(self, net, x, y):
        # a metal3 jumper from x across the whole channel, via down at the net's track
        far = self.x if x > self.x else self.x + self.width
        rect("Metal3", min(x, far), y - 0.1, max(x, far), y + 0.1)
        via(self.slots[net], y, "Metal2", "Metal3", upright=True)


# copy mirror, common centroid with the lone trim leg at its centre
# M is xmnm, C xmnc, 0 to 3 the trim legs xmnt0..3 and . a dummy, top row first.
# Point symmetry pairs every finger of a leg, and the diode and the mirror each
# hold one odd triple, (2,3) (2,5) (5,4) and its mirror image, whose centroid is
# the centre too.
COPY_PATTERN = [
    "MCM.CMC",
    "CMCM3MC",
    "M3MCM2M",
    "CMC1M3M",
    "3M202C3",
    "M3C1MMC",
    "M2MCM3M",
    "CM3MCMC",
    "CMC.MCM",
]
COPY_DRAIN = {"M": "cascode", "C": "base", "0": "leg0", "1": "leg1", "2": "leg2", "3": "leg3"}
COPY_DEVICE = {"M": "xmnm", "C": "xmnc", "0": "xmnt0", "1": "xmnt1", "2": "xmnt2", "3": "xmnt3"}
DRAIN_SLOTS = ["base", "cascode", "leg3", "leg2", "leg1", "leg0"]
SOURCE_SLOTS = [None, None, "foot_copy", "foot_mirror"]

copy_w, copy_l = SIZES["copy"]
copy_pitch = unit_x(copy_l) + CHANNEL
X_COPY = 2.0
Y_COPY = 14.5
columns = len(COPY_PATTERN[0])
copy_stacks, copy_channels = [], []
for c in range(-1, columns + 1):
    x = X_COPY + (c + 1) * copy_pitch
    if 0 <= c < columns:
        letters = [row[c] for row in reversed(COPY_PATTERN)]
        rows = [None] + [None if letter == "." else letter for letter in letters] + [None]
    else:
        rows = [None] * (len(COPY_PATTERN) + 2)
    copy_stacks.append((c, Stack("nmos", copy_w, copy_l, x, Y_COPY, rows,
                                 devices=[COPY_DEVICE.get(letter) for letter in rows])))
    if c < columns:
        drains = c % 2 == 0
        copy_channels.append(Channel(x + unit_x(copy_l), DRAIN_SLOTS if drains else SOURCE_SLOTS))

for c, stack in copy_stacks:
    if not 0 <= c < columns:
        continue
    # even columns drain to the right, odd ones to the left, so the channels alternate
    drain_channel = copy_channels[c + 1] if c % 2 == 0 else copy_channels[c]
    source_channel = copy_channels[c] if c % 2 == 0 else copy_channels[c + 1]
    drain_side, source_side = ("right", "left") if c % 2 == 0 else ("left", "right")
    # a stack left of its channel jumps above the finger's middle, one right of it below
    drain_jog = JOG if drain_side == "right" else -JOG
    source_jog = JOG if source_side == "right" else -JOG
    for finger, letter in zip(stack.fingers, stack.rows):
        if letter is None:
            continue
        drain_channel.jumper(COPY_DRAIN[letter], strip_box(finger, drain_side), finger.mid + drain_jog)
        source = "foot_mirror" if letter == "M" else "foot_copy"
        source_channel.jumper(source, strip_box(finger, source_side), finger.mid + source_jog)
    for pad in stack.heads:
        drain_channel.head("base", pad)

# substrate rows below and above the array
copy_left = X_COPY
copy_right = X_COPY + (columns + 2) * copy_pitch - CHANNEL
bottom_stack = copy_stacks[0][1]
copy_tie_low = snap(Y_COPY - 1.6)
tie("ptap1", copy_left, copy_tie_low, copy_right, copy_tie_low + 0.8)
copy_top = bottom_stack.top
tie("ptap1", copy_left, copy_top + 0.8, copy_right, copy_top + 1.6)
for c, stack in copy_stacks:
    stack.tie_down(copy_tie_low + 0.4, copy_top + 1.2)

# buses under the array
BUS_NETS = ["base", "cascode", "leg3", "leg2", "leg1", "leg0", "foot_copy", "foot_mirror"]
bus_y = {net: snap(copy_tie_low - 0.6 - 0.5 * k) for k, net in enumerate(BUS_NETS)}
bus_span = defaultdict(list)
for channel in copy_channels:
    for net in channel.slots:
        if channel.reach[net]:
            # neighbouring tracks turn at two heights, so that their metal3 squares stay apart
            slot = round((channel.slots[net] - channel.x - 0.3) / SLOT)
            channel.run(net, copy_tie_low + 0.15 + 0.7 * (slot % 2), bus_y[net])
            bus_span[net].append(channel.slots[net])

# bottom row under the buses with footers, trim switches, cascodes, clamp and ring release
Y_ROW = 2.4
TRUNK_X = {"starve": 77.0, "clamp": 77.7, "pd": 78.4, "pdb": 79.1, "vdda": 79.8}
ROW_LINE = {"icopy": Y_ROW + 1.5, "starve": Y_ROW + 3.5, "clamp": Y_ROW + 4.8, "pdb": Y_ROW + 5.31, "pd": Y_ROW + 5.9}
LOW_LINE = {"clamp": 1.9, "hold": 1.35}
row_lines = defaultdict(list)
low_lines = defaultdict(list)


def drop(net, strip, y=None):
    # metal2 from a strip up to its bus line
    x = strip.center().x
    y = strip.top - 0.3 if y is None else y
    via(x, y, upright=True)
    rect("Metal2", x - 0.1, y - 0.145, x + 0.1, bus_y[net] + 0.145)
    via(x, bus_y[net], "Metal2", "Metal3", upright=True)
    bus_span[net].append(x)


def riser(net, x, y, upright=True, levels=ROW_LINE, found=row_lines):
    # metal2 from a pad or strip to its metal3 line, in the bottom row unless told
    via(x, y, upright=upright)
    line = levels[net]
    rect("Metal2", x - 0.1, min(y, line) - 0.145, x + 0.1, max(y, line) + 0.145)
    via(x, line, "Metal2", "Metal3", upright=True)
    found[net].append(x)


def sinker(net, strip):
    # a strip carried below its device, then metal2 down to a line under the row
    x = strip.center().x
    column(strip, Y_ROW - 0.45, strip.top)
    via(x, Y_ROW - 0.3, upright=True)
    rect("Metal2", x - 0.1, LOW_LINE[net] - 0.145, x + 0.1, Y_ROW - 0.155)
    low_lines[net].append(x)


def pad_sinker(net, pad):
    x = pad.center().x
    via(x, pad.center().y, upright=True)
    rect("Metal2", x - 0.1, LOW_LINE[net] - 0.145, x + 0.1, pad.center().y)
    low_lines[net].append(x)


def to_ground(strip):
    column(strip, 0.8, strip.top - 0.1)


def dummy_tie(unit):
    pad = unit.head("bottom")[0]
    for strip in (unit.left, unit.right):
        column(strip, pad.bottom, strip.top)
    rect("Metal1", unit.left.left, pad.bottom, unit.right.right, pad.top)
    rect("Metal1", pad.left, 0.8, pad.right, pad.top)


ROW_TIE_RIGHT = 65.1
tie("ptap1", X_COPY, 0.4, ROW_TIE_RIGHT, 1.2)

# footers, gates on the pdb bar over them
footer_w, footer_l = SIZES["footer"]
footers = []
for k, net in enumerate(["foot_copy", "foot_mirror"]):
    unit = Mos(block, "nmos", footer_w / 2, footer_l, 2.5 + 1.9 * k, Y_ROW, fingers=2)
    drop(net, unit.strips[1])
    for strip in (unit.strips[0], unit.strips[2]):
        to_ground(strip)
    footers.append(unit.head("top"))
pdb_bar = rect("Metal1", footers[0][0].left, footers[0][0].bottom, 6.45, footers[0][0].top)
chain(6.3, pdb_bar.center().y, "Metal1", "Metal3")
row_lines["pdb"].append(6.3)

# trim switches on the drain side of the legs
for k in range(4):
    w = SIZES["trim_switch"][0] * (2 if k == 3 else 1)
    unit = Mos(block, "nmos", w, SIZES["trim_switch"][1], 7.0 + 1.4 * k, Y_ROW)
    drop("base", unit.left)
    drop(f"leg{k}", unit.right)
    pad = unit.head("bottom")[0]
    label("Metal1", f"trim{k}", pad.center().x, pad.center().y)

# cascodes, dummy A B B A dummy, A the diode xmncc and B xmnmc
cascode_w, cascode_l = SIZES["cascode"]
x = 13.0
dummy_tie(Mos(block, "nmos", cascode_w / 8, cascode_l, x, Y_ROW))
x += unit_x(cascode_l) + 0.5
cascode_pads = []
for name in ("xmncc", "xmnmc", "xmnmc", "xmncc"):
    unit = Mos(block, "nmos", cascode_w / 8, cascode_l, x, Y_ROW, fingers=4, device=name)
    source, drain = ("base", "icopy") if name == "xmncc" else ("cascode", "starve")
    for k, strip in enumerate(unit.strips):
        if k % 2 == 0:
            drop(source, strip)
        else:
            chain(strip.center().x, ROW_LINE[drain], "Metal1", "Metal3")
            row_lines[drain].append(strip.center().x)
    cascode_pads += unit.head("bottom")
    x += unit.width + 0.5
dummy_tie(Mos(block, "nmos", cascode_w / 8, cascode_l, x, Y_ROW))
cascode_bar = rect("Metal1", cascode_pads[0].left, cascode_pads[0].bottom, cascode_pads[-1].right,
                   cascode_pads[0].top)
gate_x = cascode_pads[0].left + 0.25
chain(gate_x, cascode_bar.center().y, "Metal1", "Metal3")
rect("Metal3", gate_x - 0.1, cascode_bar.center().y, gate_x + 0.1, ROW_LINE["icopy"])
row_lines["icopy"].append(gate_x)

# copy clamp with its shunt, replica mirror and power-down
shunt = Mos(block, "nmos", *SIZES["shunt"], 43.2, Y_ROW)
chain(shunt.left.center().x, ROW_LINE["icopy"], "Metal1", "Metal3")
row_lines["icopy"].append(shunt.left.center().x)
to_ground(shunt.right)
shunt_pad = shunt.head("top")[0]
clamp_x = shunt_pad.center().x
pad_sinker("clamp", shunt_pad)
riser("clamp", clamp_x, shunt_pad.center().y)

mirror_w, mirror_l = SIZES["clamp_mirror"]
replica = Mos(block, "nmos", mirror_w, mirror_l, 45.8, Y_ROW)
sinker("clamp", replica.left)
to_ground(replica.right)
clamp_pd = Mos(block, "nmos", *SIZES["clamp_pd"], 51.2, Y_ROW)
sinker("clamp", clamp_pd.left)
to_ground(clamp_pd.right)
pd_pad = clamp_pd.head("top")[0]
riser("pd", pd_pad.center().x, pd_pad.center().y, False)
diode = Mos(block, "nmos", mirror_w, mirror_l, 52.8, Y_ROW)
to_ground(diode.right)
iclp_pads = [replica.head("top")[0], diode.head("top")[0]]
rect("Metal1", diode.left.left, diode.top - 0.1, iclp_pads[1].left + 0.3, iclp_pads[1].top)

# ring release, from the hold sink and its inverter to the two starve pull-ups
# the sink is too long for the row and lies in the strip under the copy mirror's substrate row
sink = Mos(block, "nmos", *SIZES["hold_sink"], 58.2, snap(copy_tie_low - 2.3))
pad_sinker("hold", sink.left)
column(sink.right, sink.y, copy_tie_low + 0.4)
sink_pad = sink.head("bottom")[0]
iclp_bar = rect("Metal1", iclp_pads[0].left, iclp_pads[0].bottom, sink_pad.left + 0.3, iclp_pads[0].top)
rect("Metal1", sink_pad.left, iclp_bar.bottom, sink_pad.left + 0.3, sink_pad.top)
label("Metal1", "iclp", iclp_bar.center().x, iclp_bar.center().y)

# clamp zero resistor along the same strip, its left pad on the clamp capacitor's feed
zero_pad, clamp_pad = block.resistor(*SIZES["clamp_zero"], 35.28, snap(copy_tie_low - 4.3))
zero_x = zero_pad.center().x
via(zero_x, zero_pad.center().y, upright=True)
rect("Metal2", zero_x - 0.1, ROW_LINE["clamp"] - 0.145, zero_x + 0.1, zero_pad.center().y + 0.145)
via(zero_x, ROW_LINE["clamp"], "Metal2", "Metal3", upright=True)
rect("Metal3", zero_x - 0.4, ROW_LINE["clamp"] - 0.1, zero_x + 0.4, ROW_LINE["clamp"] + 0.1)
# the clamp end's via sits left of its pad, clear of the pdb riser beside it
clamp_drop = snap(clamp_pad.left - 0.5)
rect("Metal1", clamp_drop - 0.15, clamp_pad.bottom, clamp_pad.right, clamp_pad.top)
riser("clamp", clamp_drop, clamp_pad.center().y)

NWELL_LEFT = 65.4
inverter_n = Mos(block, "nmos", *SIZES["release"], 63.6, Y_ROW)
to_ground(inverter_n.left)
inverter_p = Mos(block, "pmos", *SIZES["release"], 66.0, Y_ROW)
pad_sinker("hold", inverter_n.head("top")[0])
pad_sinker("hold", inverter_p.head("top")[0])
rect("Metal1", inverter_n.right.left, inverter_n.y, inverter_p.left.right, inverter_n.top)
release_pull = Mos(block, "pmos", *SIZES["starve_pull"], 67.8, Y_ROW)
release_pad = release_pull.head("top")[0]
rect("Metal1", 64.9, inverter_n.y, 65.2, release_pad.top)
rect("Metal1", 64.9, release_pad.bottom, release_pad.right, release_pad.top)
riser("starve", release_pull.right.center().x, release_pull.mid)
precharge = Mos(block, "pmos", *SIZES["precharge"], 69.2, Y_ROW)
sinker("hold", precharge.left)
pre_pad = precharge.head("top")[0]
riser("pdb", pre_pad.center().x, pre_pad.center().y, False)
pdb_pull = Mos(block, "pmos", *SIZES["starve_pull"], 72.5, Y_ROW)
riser("starve", pdb_pull.right.center().x, pdb_pull.mid)
pull_pad = pdb_pull.head("top")[0]
rect("Metal1", pull_pad.left, pull_pad.bottom, pull_pad.right + 0.85, pull_pad.top)
riser("pdb", pull_pad.right + 0.7, pull_pad.center().y, False)
row_ntap = tie("ntap1", NWELL_LEFT + 0.5, 0.4, 74.2, 1.4)
for strip in (inverter_p.right, release_pull.left, precharge.right, pdb_pull.left):
    column(strip, row_ntap.top - 0.1, strip.top - 0.05)
rect("NWell", NWELL_LEFT, 0.16, 74.44, Y_ROW + 1.6)
rect("pSD", inverter_p.x - 0.18, Y_ROW - 0.3, pdb_pull.x + pdb_pull.width + 0.18, Y_ROW + 1.3)

for net, xs in low_lines.items():
    rect("Metal2", min(xs) - 0.1, LOW_LINE[net] - 0.145, max(xs) + 0.1, LOW_LINE[net] + 0.145)

for net, xs in bus_span.items():
    rect("Metal3", min(xs) - 0.145, bus_y[net] - 0.1, max(xs) + 0.145, bus_y[net] + 0.1)

# ring band of bleeders, stage cells and starve devices, left to right
Y_BAND = snap(copy_top + 4.0)
# the diode and stage 4's bleeder, the pair that sets the onset, take the same place
# at the ends beside the dummies, and every run of gates ends on a full-width finger
BLEED_ROWS = [["b4", "b1", "b2", "b3", "b5", "bd"], ["bd", "b5", "b3", "b2", "b1", "b4"]]
BLEED_DRAIN = {"bd": "iref", "b1": "out1", "b2": "out2", "b3": "out3", "b4": "out4", "b5": "tap"}
STAGE_NODES = ["out1", "out2", "out3", "out4", "tap"]
OUT_SLOTS = ["bleed", "iref", "vss", "out1", "vss", "out2", "vss", "out3", "vss", "out4", "vss", "tap", "vss"]

bleed_w, bleed_l = SIZES["bleeder"]
BLEED_WEAK = {name: w / 2 for name, w in SIZES["bleeder_weak"].items()}
x_bleed = X_COPY + 1.4
bleed_left = Stack("nmos", bleed_w / 2, bleed_l, x_bleed, Y_BAND, [None] + BLEED_ROWS[0] + [None], BLEED_WEAK,
                   [None] + [f"xm{name}a" for name in BLEED_ROWS[0]] + [None])
out_channel = Channel(x_bleed + unit_x(bleed_l), OUT_SLOTS)
bleed_right = Stack("nmos", bleed_w / 2, bleed_l, out_channel.x + out_channel.width, Y_BAND,
                    [None] + BLEED_ROWS[1] + [None], BLEED_WEAK, [None] + [f"xm{name}b" for name in BLEED_ROWS[1]] + [None])
bleed_top = bleed_left.top
band_tie = snap(bleed_top + 0.8)
bleed_edge = bleed_right.x + bleed_right.width
tie("ptap1", X_COPY, band_tie, bleed_edge + 1.4, band_tie + 0.8)
outer_left = tie("ptap1", X_COPY, Y_BAND, x_bleed - 0.6, bleed_top)
outer_right = tie("ptap1", bleed_edge + 0.6, Y_BAND, bleed_edge + 1.4, bleed_top)
for box in (outer_left, outer_right):
    rect("Metal1", box.left, copy_top + 1.2, box.right, band_tie + 0.4)
for stack, side, jog, tie_box in ((bleed_left, "right", JOG, outer_left), (bleed_right, "left", -JOG, outer_right)):
    stack.tie_down(copy_top + 1.2, band_tie + 0.4)
    for finger, name in zip(stack.fingers, stack.rows):
        if name is None:
            continue
        out_channel.jumper(BLEED_DRAIN[name], strip_box(finger, side), finger.mid + jog)
        source = strip_box(finger, "left" if side == "right" else "right")
        rect("Metal1", min(source.left, tie_box.right - 0.1), finger.mid - 0.15,
             max(source.right, tie_box.left + 0.1), finger.mid + 0.15)
    for pad in stack.heads:
        out_channel.head("bleed", pad)
band_low, band_high = snap(Y_BAND - 0.3), snap(bleed_top + 0.3)
for net in STAGE_NODES:
    out_channel.span(net, band_low, band_high)
for net, x in out_channel.shields:
    rect("Metal2", x - 0.1, copy_top + 1.2, x + 0.1, band_high)
    via(x, copy_top + 1.2, upright=True)

# stage cells, one above the other, each the same
STAGE_PITCH = 5.2
xa = snap(bleed_edge + 2.0)
stage_y = [snap(Y_BAND + (bleed_top - Y_BAND) / 2 - 2.5 * STAGE_PITCH + k * STAGE_PITCH) for k in range(5)]
pd_x = snap(xa - 0.3)
cap_w, cap_l = SIZES["timing_cap"]
stack_x = snap(xa - 1.4)
rails = []
for k, y in enumerate(stage_y):
    node, feed = STAGE_NODES[k], STAGE_NODES[k - 1]
    npd = Mos(block, "nmos", *SIZES["stage_pd"], xa, y + 0.6)
    nsw = Mos(block, "nmos", *SIZES["switch_n"], xa, y + 1.5)
    psw = Mos(block, "pmos", *SIZES["switch_p"], xa + 1.6, y + 1.1)
    pd_pad = npd.head("bottom")[0]
    rect("Metal1", pd_x - 0.105, pd_pad.bottom, pd_pad.right, pd_pad.top)
    via(pd_x, pd_pad.center().y, upright=True)
    n_pad = nsw.head("top")[0]
    p_pad = psw.head("top")[0]
    rect("Metal1", n_pad.left, n_pad.bottom, n_pad.right, p_pad.top)
    rect("Metal1", n_pad.left, p_pad.bottom, p_pad.right, p_pad.top)
    rect("Metal1", npd.right.left, npd.y, npd.right.right, nsw.top)
    rect("Metal1", npd.right.left, y + 1.55, psw.left.right, y + 1.85)
    rect("Metal1", outer_right.right - 0.1, npd.y + 0.05, npd.left.right, npd.top)
    rect("Metal1", outer_right.right - 0.1, nsw.mid - 0.15, nsw.left.right, nsw.mid + 0.15)

    # metal3 jumpers of equal length into the channels
    chain(npd.right.center().x, y + 1.6, "Metal1", "Metal3")
    out_channel.crossing(node, npd.right.center().x, y + 1.6)
    chain(n_pad.center().x, y + 3.1, "Metal1", "Metal3")
    out_channel.crossing(feed, n_pad.center().x, y + 3.1)
    chain(psw.right.center().x, y + 2.1, "Metal1", "Metal3")
    rails.append((f"rail{k + 1}", psw.right.center().x, y + 2.1))

    # timing capacitor over the cell, top plate fed from a stack over the substrate column
    place("cmim", {"w": microns(cap_w), "l": microns(cap_l)}, xa - 0.2, y + 0.6)
    chain(stack_x, y + 1.6, "Metal3", "TopMetal1")
    rect("TopMetal1", stack_x - 0.82, y + 0.78, xa + 1.43, y + 2.42)
rect("Metal2", pd_x - 0.1, stage_y[0], pd_x + 0.1, stage_y[-1] + STAGE_PITCH)
rect("Metal5", xa + 2.1, stage_y[0], xa + 2.7, stage_y[-1] + 3.2)

# starve devices, two columns of quarter-turned fingers about the rail channel
# D is a dummy with every terminal but the gate on vdda, pq the replica and Dq its mirror image
STARVE_ROWS = [["D", "ps1", "ps3", "pc", "pq", "ps5", "ps4", "ps2", "D"],
               ["D", "ps2", "ps4", "ps5", "Dq", "pc", "ps3", "ps1", "D"]]
STARVE_DRAIN = {"pc": "starve", "pq": "clamp", "ps1": "rail1", "ps2": "rail2", "ps3": "rail3", "ps4": "rail4",
                "ps5": "rail5"}
RAIL_SLOTS = ["starve", "clamp", "vdda", "rail1", "vdda", "rail2", "vdda", "rail3", "vdda", "rail4", "vdda",
              "rail5", "vdda"]
STARVE_PITCH = 3.1


class Finger:
    # a single-finger pmos turned a quarter, strips along its lower and upper edges

    def __init__(self, w, l, x, y, device=None):
        place("pmos", {"w": microns(w), "l": microns(l), "ng": "1"}, x + w, y, 1, device=device)
        self.left, self.right, self.y = snap(x), snap(x + w), snap(y)
        self.low = pya.DBox(self.left, self.y + 0.07, self.right, self.y + 0.23)
        self.high = pya.DBox(self.left, self.y + l + 0.45, self.right, self.y + l + 0.61)
        self.gate = (self.y + 0.34, self.y + 0.34 + l)


starve_w, starve_l = SIZES["starve"]
ys = snap(Y_BAND + (bleed_top - Y_BAND) / 2 - (8 * STARVE_PITCH + starve_l + 0.68) / 2)
ntap_left = tie("ntap1", xa + 3.0, ys, xa + 4.0, ys + 8 * STARVE_PITCH + starve_l + 0.68)
x_starve = snap(xa + 4.77)
rail_channel = Channel(x_starve + starve_w, RAIL_SLOTS)
x_starve_right = rail_channel.x + rail_channel.width
ntap_right = tie("ntap1", x_starve_right + starve_w + 0.79, ys, x_starve_right + starve_w + 1.79, ntap_left.top)
for k, names in enumerate(STARVE_ROWS):
    x0 = x_starve if k == 0 else x_starve_right
    outer = x0 - 0.07 if k == 0 else x0 + starve_w + 0.07
    bar = (outer - 0.5, outer) if k == 0 else (outer, outer + 0.5)
    ntap = ntap_left if k == 0 else ntap_right
    for row, name in enumerate(names):
        y = ys + row * STARVE_PITCH
        short = name in ("pq", "Dq")
        w = SIZES["replica"][0] if short else starve_w
        # the replica and its dummy sit at the channel's edge, their gates carried out to the bar
        left = x0 + starve_w - w if (short and k == 0) else x0
        device = None if name in ("D", "Dq") else f"xm{name}" + ("" if short else "ab"[k])
        finger = Finger(w, starve_l, left, y, device)
        if short:
            rect("GatPoly", min(bar[0], finger.left), finger.gate[0], max(bar[1], finger.right), finger.gate[1])
        drain, source = (finger.high, finger.low) if k == 0 else (finger.low, finger.high)
        for strip, net in ((drain, STARVE_DRAIN.get(name)), (source, None)):
            centre = strip.center().y
            if net:
                end = strip.right if k == 0 else strip.left
                rail_channel.jumper(net, pya.DBox(end - 0.16, strip.bottom, end, strip.top) if k == 0
                                    else pya.DBox(end, strip.bottom, end + 0.16, strip.top), centre)
            else:
                rect("Metal1", min(strip.left, ntap.right - 0.1), centre - 0.145, max(strip.right, ntap.left + 0.1),
                     centre + 0.145)
    first, last = ys, ys + 8 * STARVE_PITCH + starve_l + 0.68
    rect("GatPoly", bar[0], first - 0.9, bar[1], last + 0.9)
    for y in (first - 0.6, last + 0.6):
        centre = (bar[0] + bar[1]) / 2
        rect("Cont", centre - 0.08, y - 0.08, centre + 0.08, y + 0.08)
        pad = rect("Metal1", centre - 0.15, y - 0.2, centre + 0.15, y + 0.2)
        rail_channel.head("starve", pad)
starve_top = ys + 8 * STARVE_PITCH + starve_l + 0.68
for net in [f"rail{k}" for k in range(1, 6)]:
    rail_channel.span(net, ys - 0.3, starve_top + 0.3)
for net, x, y in rails:
    rail_channel.crossing(net, x, y)
vdda_line = snap(starve_top + 1.3)
rect("Metal1", ntap_left.left, vdda_line - 0.15, ntap_right.right, vdda_line + 0.15)
for box in (ntap_left, ntap_right):
    rect("Metal1", box.left, box.top - 0.2, box.right, vdda_line)
for net, x in rail_channel.shields:
    rect("Metal2", x - 0.1, ys - 0.3, x + 0.1, vdda_line + 0.145)
    via(x, vdda_line, upright=True)
rect("NWell", xa + 1.29, ys - 0.6, ntap_right.right + 0.24, starve_top + 1.6)

# band exits over the top, bleed switches and metal3 lines to the trunks
top_y = snap(band_tie + 1.5)
TOP_LINE = {"starve": snap(vdda_line + 0.8), "clamp": snap(vdda_line + 1.35), "pdb": snap(top_y + 2.5),
            "pd": snap(top_y + 3.1)}
top_lines = defaultdict(list)
xb = snap(out_channel.x + 1.3)
bleed_switch = Mos(block, "nmos", *SIZES["bleed_switch"], xb, top_y)
bleed_pd = Mos(block, "nmos", *SIZES["bleed_switch"], xb + 1.3, top_y)
out_channel.join("iref", None, top_y + 0.5)
via(out_channel.slots["iref"], top_y + 0.5, upright=True)
rect("Metal1", out_channel.slots["iref"] - 0.105, top_y + 0.355, bleed_switch.left.right, top_y + 0.645)
label("Metal2", "iref", out_channel.slots["iref"], top_y)
bleed_joint = snap(xb + 1.055)
rect("Metal1", bleed_switch.right.left, top_y + 0.35, bleed_pd.left.right, top_y + 0.65)
rect("Metal1", bleed_joint - 0.1, top_y + 0.35, bleed_joint + 0.1, top_y + 1.6)
out_channel.join("bleed", None, top_y + 1.6)
via(out_channel.slots["bleed"], top_y + 1.6, "Metal2", "Metal3", upright=True)
rect("Metal3", out_channel.slots["bleed"] - 0.1, top_y + 1.5, bleed_joint + 0.1, top_y + 1.7)
chain(bleed_joint, top_y + 1.6, "Metal1", "Metal3")
rect("Metal1", bleed_pd.right.left, top_y + 0.35, xb + 2.65, top_y + 0.65)
rect("Metal1", xb + 2.35, band_tie + 0.4, xb + 2.65, top_y + 0.65)
for unit, net in ((bleed_switch, "pdb"), (bleed_pd, "pd")):
    pad = unit.head("bottom")[0]
    riser(net, pad.center().x, pad.center().y, False, TOP_LINE, top_lines)
rect("Metal2", pd_x - 0.1, stage_y[-1] + STAGE_PITCH, pd_x + 0.1, TOP_LINE["pd"] + 0.145)
via(pd_x, TOP_LINE["pd"], "Metal2", "Metal3", upright=True)
top_lines["pd"].append(pd_x)
for net in ("starve", "clamp"):
    x = rail_channel.slots[net]
    rail_channel.join(net, None, TOP_LINE[net])
    via(x, TOP_LINE[net], "Metal2", "Metal3", upright=True)
    top_lines[net].append(x)

# trunks on metal4 down the right side
for net, x in TRUNK_X.items():
    if net == "vdda":
        continue
    for lines, y in ((row_lines, ROW_LINE[net]), (top_lines, TOP_LINE[net])):
        lines[net].append(x)
        via(x, y, "Metal3", "Metal4", upright=True)
    rect("Metal4", x - 0.15, ROW_LINE[net] - 0.145, x + 0.15, TOP_LINE[net] + 0.145)
for lines, levels in ((row_lines, ROW_LINE), (top_lines, TOP_LINE)):
    for net, xs in lines.items():
        rect("Metal3", min(xs) - 0.145, levels[net] - 0.1, max(xs) + 0.145, levels[net] + 0.1)

# vdda from the band's line down to the row's well tie
vdda_x = TRUNK_X["vdda"]
rect("Metal1", ntap_right.right - 0.1, vdda_line - 0.15, vdda_x + 0.3, vdda_line + 0.15)
rect("Metal1", row_ntap.right - 0.1, 0.5, vdda_x + 0.3, 1.3)
for y in (vdda_line, 0.9):
    chain(vdda_x, y, "Metal1", "Metal4")
rect("Metal4", vdda_x - 0.15, 0.9, vdda_x + 0.15, vdda_line)
label("Metal1", "vdda", vdda_x, vdda_line)

# every substrate row to a vss bar on the left edge
for y in (0.4, copy_tie_low, copy_top + 0.8, band_tie):
    rect("Metal1", 0.3, y + 0.1, X_COPY + 0.5, y + 0.7)
rect("Metal1", 0.3, 0.5, 0.9, band_tie + 0.7)
label("Metal1", "vss", 0.6, 0.9)

# clamp and hold capacitors over the copy mirror, bottom plates tied down through its substrate row
clamp_w, clamp_l = SIZES["clamp_cap"]
hold_w, hold_l = SIZES["hold_cap"]
place("cmim", {"w": microns(clamp_w), "l": microns(clamp_l)}, 4.0, 8.6)
place("cmim", {"w": microns(hold_w), "l": microns(hold_l)}, 38.0, 8.6)
chain(zero_x, ROW_LINE["clamp"], "Metal3", "TopMetal1")
rect("TopMetal1", zero_x - 0.82, ROW_LINE["clamp"] - 0.82, zero_x + 0.82, 9.6)
hold_stack = 55.0
rect("Metal2", hold_stack - 0.1, LOW_LINE["hold"] - 0.145, min(low_lines["hold"]), LOW_LINE["hold"] + 0.145)
chain(hold_stack, LOW_LINE["hold"], "Metal2", "TopMetal1")
rect("TopMetal1", hold_stack - 0.82, LOW_LINE["hold"] - 0.82, hold_stack + 0.82, 9.6)
for x in (X_COPY + copy_pitch + 2.74, X_COPY + 5 * copy_pitch + 2.74):
    chain(x, copy_tie_low + 0.4, "Metal1", "Metal5")
chain(xa + 2.4, copy_top + 1.2, "Metal1", "Metal5")
rect("Metal5", xa + 2.1, copy_top + 0.9, xa + 2.7, stage_y[0] + 0.5)

# port labels on the nets that leave the block
label("Metal3", "icopy", min(row_lines["icopy"]), ROW_LINE["icopy"])
label("Metal3", "pd", TRUNK_X["pd"], TOP_LINE["pd"])
label("Metal3", "pdb", TRUNK_X["pdb"], TOP_LINE["pdb"])
label("Metal2", "tap", out_channel.slots["tap"], band_high - 0.2)

block.write(OUT)
