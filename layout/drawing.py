import os

import pya

LAYERS = {"Activ": 1, "GatPoly": 5, "Cont": 6, "Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50,
          "Metal5": 67, "pSD": 14, "NWell": 31, "TopMetal1": 126}
# GDS attribute that carries a drawn device's schematic name
DEVICE_PROPERTY = 1
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]


def snap(value):
    return round(value / 0.005) * 0.005


def microns(value):
    return f"{round(value, 4):g}u"


def unit_x(l, fingers=1):
    # width of a PCell transistor's active area
    return fingers * (l + 0.38) + 0.30


class Block:
    # one top cell of IHP PCells and hand-drawn shapes, all in um

    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        box = pya.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        self.top.shapes(self.layout.layer(LAYERS[layer], 0)).insert(box)
        return box

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(LAYERS[layer], 25)).insert(pya.DText(text, snap(x), snap(y)))

    def place(self, name, params, x, y, rotation=0, device=None):
        # device names the schematic instance, kept as a GDS property for the matching check
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"no PCell {name}: set KLAYOUT_PATH to the kit's klayout folder")
        array = pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, False, snap(x), snap(y)))
        if device:
            self.top.insert(array, self.layout.properties_id([[DEVICE_PROPERTY, device]]))
        else:
            self.top.insert(array)
        return cell

    def via(self, x, y, bottom="Metal1", upper="Metal2", columns=1, rows=1, upright=False):
        self.place("via_stack", {"b_layer": bottom, "t_layer": upper, "vn_columns": columns, "vn_rows": rows},
                   x, y, 1 if upright else 0)

    def chain(self, x, y, bottom, upper):
        # inner metals grown to the minimum area
        self.via(x, y, bottom, upper)
        for name in METALS[METALS.index(bottom) + 1:METALS.index(upper)]:
            if name != "Metal5":
                self.rect(name, x - 0.21, y - 0.21, x + 0.21, y + 0.21)

    def tie(self, kind, x0, y0, x1, y1):
        # a substrate or well tie, returned as its metal1
        cell = self.place(kind, {"w": microns(x1 - x0), "l": microns(y1 - y0)}, x0, y0)
        return cell.dbbox_per_layer(self.layout.layer(LAYERS["Metal1"], 0)).moved(snap(x0), snap(y0))

    def resistor(self, w, l, x, y, device=None):
        # a straight rppd laid along x, body from x to x + l above y, end pads returned left first
        cell = self.place("rppd", {"w": microns(w), "l": microns(l), "b": "0"}, x + l, y, 1, device=device)
        turn = pya.DTrans(1, False, snap(x + l), snap(y))
        metal = pya.Region(cell.begin_shapes_rec(self.layout.layer(LAYERS["Metal1"], 0))).merged()
        pads = [polygon.bbox().to_dtype(self.layout.dbu).transformed(turn) for polygon in metal.each()]
        return sorted(pads, key=lambda pad: pad.left)

    def column(self, box, y0, y1):
        # metal1 over a strip's width
        self.rect("Metal1", box.left, y0, box.right, y1)

    def write(self, path):
        os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
        self.layout.write(path)
        box = self.top.dbbox()
        print(f"{self.top.name}: {box.width():.2f} x {box.height():.2f} um, {os.path.normpath(path)}")


class Mos:
    # a PCell transistor, strips are its source and drain columns, left to right

    def __init__(self, block, kind, w, l, x, y, fingers=1, device=None):
        if abs(w * 100 - round(w * 100)) > 1e-6:
            raise ValueError(f"finger width {w} um is off the 10 nm grid")
        self.block = block
        self.w, self.l, self.x, self.y = w, l, snap(x), snap(y)
        # fingers under 0.3 um keep 0.3 um contact ends, and the kit spaces their gates further
        narrow = w < 0.3
        pitch = l + (0.44 if narrow else 0.38)
        start = 0.37 if narrow else 0.34
        height = max(w, 0.3)
        self.width = fingers * pitch + 0.30
        block.place(kind, {"w": microns(w * fingers), "l": microns(l), "ng": str(fingers)}, x, y, device=device)
        self.strips = [pya.DBox(self.x + k * pitch + 0.07, self.y, self.x + k * pitch + 0.23, self.y + height)
                       for k in range(fingers + 1)]
        self.gates = [(self.x + k * pitch + start, self.x + k * pitch + start + l) for k in range(fingers)]
        self.top = self.y + (height + w) / 2
        self.bottom = self.y + (height - w) / 2
        self.mid = self.y + height / 2
        self.left = self.strips[0]
        self.right = self.strips[-1]

    def head(self, side="top"):
        # poly extension past the active edge, one contacted metal1 pad a gate
        rect = self.block.rect
        base = self.top if side == "top" else self.bottom
        sign = 1 if side == "top" else -1

        def span(a, b):
            return sorted((base + sign * a, base + sign * b))

        pads = []
        for g0, g1 in self.gates:
            centre = (g0 + g1) / 2
            lo, hi = span(0, 0.46)
            rect("GatPoly", g0, lo, g1, hi)
            if self.l < 0.4:
                # short gates get a widened head, started 0.14 um out so that the contact keeps its enclosure
                lo, hi = span(0.14, 0.46)
                rect("GatPoly", centre - 0.15, lo, centre + 0.15, hi)
                contacts = [centre - 0.08]
                pad = (centre - 0.2, centre + 0.2)
            else:
                room = g1 - g0 - 0.24
                count = int((room + 0.18) / 0.34 + 1e-6)
                start = snap(g0 + 0.12 + (room - (count * 0.34 - 0.18)) / 2)
                contacts = [start + k * 0.34 for k in range(count)]
                pad = (g0 + 0.07, g1 - 0.07)
            lo, hi = span(0.23, 0.39)
            for x in contacts:
                rect("Cont", x, lo, x + 0.16, hi)
            lo, hi = span(0.18, 0.44)
            pads.append(rect("Metal1", pad[0], lo, pad[1], hi))
        return pads
