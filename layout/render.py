import os
import sys

import pya

# klayout -zz -rd gds=GDS -rd cell=CELL -rd png=PNG [-rd width=PIXELS] -r layout/render.py
gds = globals().get("gds")
cell_name = globals().get("cell")
png = globals().get("png")
pixels = int(globals().get("width", "480"))
if not (gds and cell_name and png):
    print("render.py: give -rd gds=..., -rd cell=... and -rd png=...")
    sys.exit(2)
if not os.path.isfile(gds):
    print(f"render.py: {gds} not found")
    sys.exit(1)

# layer, datatype, colour, dither pattern (0 solid, 1 hollow, 5 dotted)
STYLE = [
    (31, 0, 0x9ec5e0, 1),    # NWell
    (1, 0, 0x2ca02c, 0),     # Activ
    (14, 0, 0xd9a400, 1),    # pSD
    (5, 0, 0xd62728, 0),     # GatPoly
    (128, 0, 0xff7f0e, 0),   # PolyRes
    (8, 0, 0x1f3fbf, 5),     # Metal1
    (10, 0, 0x9467bd, 5),    # Metal2
    (30, 0, 0xe377c2, 0),    # Metal3
    (50, 0, 0x17becf, 0),    # Metal4
    (67, 0, 0x8c564b, 1),    # Metal5
    (36, 0, 0x000000, 1),    # MIM
]

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, True)
layout = view.cellview(index).layout()
target = layout.cell(cell_name)
if target is None:
    print(f"render.py: no cell {cell_name} in {gds}")
    sys.exit(1)

view.clear_layers()
for number, datatype, colour, dither in STYLE:
    node = pya.LayerPropertiesNode()
    node.source = f"{number}/{datatype}@{index + 1}"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = dither
    node.transparent = dither != 0
    view.insert_layer(view.end_layers(), node)

view.select_cell(target.cell_index(), index)
view.max_hier()
box = target.dbbox()
view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
height = int(round(pixels * box.height() / box.width()))
os.makedirs(os.path.dirname(os.path.abspath(png)), exist_ok=True)
view.save_image(png, pixels, height)
print(f"render.py: {png}, {pixels} x {height} pixels, {box.width():.1f} x {box.height():.1f} um")
