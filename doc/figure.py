# ==============================================================================
# figure.py: writes the layout figure of a row cell
# ==============================================================================

import os
import sys

import pya

sys.path.insert(0, os.getcwd())

from twinrail import layers
from twinrail import template as tp

WIDTH_PX    = 1100
MARGIN_UM   = 11.0
NOTE_LAYER  = (255, 0)
NOTE_SIZE   = 0.6
SMALL_SIZE  = 0.45

# layers shown, as layer/datatype
SHOWN = {"%d/%d" % layers.LAYERS[name] for name in (
    "Activ", "pSD", "TRANS", "Substrate", "PolyRes",
    "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopVia1", "prBoundary",
)} | {"%d/%d" % layers.pin("Metal2")}


def fail(message):
    sys.stderr.write("error: %s\n" % message)
    sys.exit(1)


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

cell_name = globals().get("cell")
out_path = globals().get("out")
if not cell_name or not out_path:
    fail("give the cell and the image as -rd cell=CELL -rd out=FILE.png")
if not out_path.endswith(".png"):
    fail("the figure %s must be a .png file" % out_path)

gds_path = globals().get("gds") or os.path.join("build", "gds", cell_name + ".gds")
if not os.path.isfile(gds_path):
    fail("layout %s not found; build it first (make gds)" % gds_path)

kit = os.environ.get("PDK_ROOT")
if not kit:
    fail("PDK_ROOT is not set")
properties = os.path.join(kit, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
if not os.path.isfile(properties):
    fail("the kit's layer properties %s are missing" % properties)

# ------------------------------------------------------------------------------
# Layout and layers
# ------------------------------------------------------------------------------

view = pya.LayoutView()
try:
    index = view.load_layout(gds_path, False)
except RuntimeError as error:
    fail("cannot read %s: %s" % (gds_path, str(error).splitlines()[0]))

layout = view.cellview(index).layout()
top = layout.cell(cell_name)
if top is None:
    fail("%s holds no cell %s" % (gds_path, cell_name))
view.cellview(index).cell = top
view.load_layer_props(properties)

for node in view.each_layer():
    source = "%d/%d" % (node.source_layer, node.source_datatype)
    node.visible = node.source_layer >= 0 and source in SHOWN

# ------------------------------------------------------------------------------
# Notes
# ------------------------------------------------------------------------------

# The notes live on a spare layer of the layout in memory, which is never saved.
dbu = layout.dbu
width = top.bbox().width() * dbu
notes = layout.layer(*NOTE_LAYER)


def note(text, x, y, size=NOTE_SIZE, halign=pya.HAlign.HAlignLeft):
    label = pya.DText(text, pya.DTrans(pya.DVector(x, y)))
    label.size = size
    label.halign = halign
    label.valign = pya.VAlign.VAlignCenter
    top.shapes(notes).insert(label)


# rails
right = width + 0.6
note("VCC", right, tp.VCC_Y)
note("Metal1, Metal3, TopMetal1", right, tp.VCC_Y - 2.5, SMALL_SIZE)
note("VB", right, tp.VB_Y)
note("Metal5", right, tp.VB_Y - 1.5, SMALL_SIZE)
note("VEE", right, tp.VEE_Y)
note("Metal1, Metal3, TopMetal1", right, tp.VEE_Y + 2.5, SMALL_SIZE)

# signal pins, outlined and named
pin_layer = layout.find_layer(*layers.pin("Metal2"))
text_layer = layout.find_layer(*layers.text("Metal2"))
pins = pya.Region(top.shapes(pin_layer)) if pin_layer is not None else pya.Region()
if text_layer is not None:
    for shape in top.shapes(text_layer).each():
        if not shape.is_text():
            continue
        for pin in pins.interacting(pya.Region(shape.text.bbox().enlarged(1, 1))).each():
            box = pin.bbox().to_dtype(dbu)
            top.shapes(notes).insert(pya.DPolygon(box.enlarged(0.12, 0.12)))
            note(shape.text.string, box.center().x, box.top + 1.1, NOTE_SIZE,
                 pya.HAlign.HAlignCenter)

# guard rings
substrate = layout.find_layer(*layers.LAYERS["Substrate"])
if substrate is not None:
    for ring in pya.Region(top.shapes(substrate)).merged().each():
        if ring.holes() > 0:
            box = ring.bbox().to_dtype(dbu)
            note("guard ring", box.left, box.bottom - 0.55, SMALL_SIZE)

node = pya.LayerPropertiesNode()
node.source = "%d/%d" % NOTE_LAYER
node.fill_color = 0x000000
node.frame_color = 0x000000
node.dither_pattern = 1
node.width = 2
node.visible = True
view.insert_layer(view.end_layers(), node)

# ------------------------------------------------------------------------------
# Image
# ------------------------------------------------------------------------------

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("text-font", "2")
view.set_config("apply-text-trans", "true")
view.max_hier()

frame = pya.DBox(-0.6, tp.VEE_Y - tp.RAIL_WIDTH / 2 - 0.6,
                 width + MARGIN_UM, tp.VCC_Y + tp.RAIL_WIDTH / 2 + 0.6)
height_px = int(round(WIDTH_PX * frame.height() / frame.width()))
directory = os.path.dirname(out_path)
if directory:
    os.makedirs(directory, exist_ok=True)
view.save_image_with_options(out_path, WIDTH_PX, height_px, 0, 0, 0, frame, False)
print("%s: %s, %d x %d px" % (out_path, cell_name, WIDTH_PX, height_px))
