# Layout picture
import sys
from pathlib import Path

import pya

WIDTH = 1200
HEIGHT_MIN = 300
HEIGHT_MAX = 1200
MARGIN = 0.03

# Dither patterns of the default palette
SOLID, HOLLOW, DOTTED, COARSE_DOTS = 0, 1, 2, 3
LEFT_HATCH, LIGHT_LEFT_HATCH = 4, 5
RIGHT_HATCH, LIGHT_RIGHT_HATCH = 8, 9
CROSS_HATCH, LIGHT_CROSS_HATCH = 12, 13

# Drawn layers, bottom first: layer, datatype, name, colour, pattern, frame width
LAYERS = [
    (64, 20, "nwell", 0xb8a37a, COARSE_DOTS, 1),
    (65, 20, "diff", 0x22b14c, LIGHT_LEFT_HATCH, 1),
    (65, 44, "tap", 0x0f6b2c, CROSS_HATCH, 1),
    (66, 20, "poly", 0xd62728, RIGHT_HATCH, 1),
    (66, 13, "poly.res", 0x8c1a4b, LIGHT_CROSS_HATCH, 1),
    (86, 20, "rpm", 0xe377c2, HOLLOW, 2),
    (66, 44, "licon", 0x4d1f00, SOLID, 1),
    (67, 20, "li1", 0x9467bd, LIGHT_RIGHT_HATCH, 1),
    (67, 44, "mcon", 0x3b1f66, SOLID, 1),
    (68, 20, "met1", 0x1f77b4, LIGHT_LEFT_HATCH, 1),
    (68, 44, "via", 0x0b3a5e, SOLID, 1),
    (69, 20, "met2", 0xc7a200, LIGHT_RIGHT_HATCH, 1),
    (69, 44, "via2", 0x6b5700, SOLID, 1),
    (70, 20, "met3", 0x17becf, DOTTED, 1),
    (89, 44, "capm", 0x8c564b, LIGHT_CROSS_HATCH, 1),
    (70, 44, "via3", 0x0b5e66, SOLID, 1),
    (71, 20, "met4", 0x7f7f7f, LIGHT_LEFT_HATCH, 1),
    (75, 20, "hvi", 0x404040, HOLLOW, 2),
    (125, 44, "lvtn", 0xff7f0e, HOLLOW, 2),
    (67, 5, "li1.label", 0x000000, HOLLOW, 1),
    (68, 5, "met1.label", 0x000000, HOLLOW, 1),
    (69, 5, "met2.label", 0x000000, HOLLOW, 1),
    (70, 5, "met3.label", 0x000000, HOLLOW, 1),
]


def fail(message):
    print(f"render_layout: {message}")
    sys.exit(1)


# Read the arguments
source = globals().get("gds")
target = globals().get("png")
if not source or not target:
    fail("usage: klayout -zz -r doc/render_layout.py -rd gds=PATH -rd png=PATH")

# Load the layout with every level shown
view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("text-color", "#000000")
view.set_config("text-font", "0")
try:
    view.load_layout(source, False)
except RuntimeError as error:
    fail(f"cannot read {source}: {error}")
view.max_hier()

# Set the layer list. KLayout paints it from the first entry to the last, so every cut
# comes after the layers it joins.
view.clear_layers()
for layer, datatype, name, colour, pattern, width in LAYERS:
    node = pya.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.name = f"{name} {layer}/{datatype}"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = pattern
    node.width = width
    view.insert_layer(view.end_layers(), node)

# Frame the top cell with a small margin
cell = view.active_cellview().cell
box = cell.dbbox()
if box.empty() or box.width() <= 0 or box.height() <= 0:
    fail(f"the top cell of {source} is empty")
print(f"render_layout: {cell.name} in {source}, {box.width():.1f} x {box.height():.1f} um")
box = box.enlarged(MARGIN * max(box.width(), box.height()))
height = round(WIDTH * box.height() / box.width())
height = min(max(height, HEIGHT_MIN), HEIGHT_MAX)

# Write the picture
view.save_image_with_options(target, WIDTH, height, 0, 1, 0, box, False)
print(f"render_layout: wrote {target}, {WIDTH} x {height} px, {Path(target).stat().st_size / 1024:.0f} kB")
