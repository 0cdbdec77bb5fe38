# ============================================================================
# picture.py -- PNG of the drawn core for the documents
# ============================================================================
#
# klayout -zz -r layout/picture.py -rd gds=build/layout/core.gds -rd png=doc/core_layout.png

import os
import struct
import sys
import zlib

import pya

WIDTH = 900
HIDDEN = {"Cont", "Via1", "Via2", "Via3", "Via4", "TopVia1", "pSD", "nSD", "SalBlock",
          "EXTBlock", "HeatRes", "RES", "NWell"}


def tag(path, text):
    """Add a tEXt chunk after the PNG header chunk."""
    with open(path, "rb") as stream:
        data = stream.read()
    body = b"Comment\0" + text.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body
    chunk += struct.pack(">I", zlib.crc32(b"tEXt" + body) & 0xFFFFFFFF)
    end = 8 + 8 + 13 + 4
    with open(path, "wb") as stream:
        stream.write(data[:end] + chunk + data[end:])


gds = globals().get("gds")
png = globals().get("png")
if not gds or not png:
    sys.exit("picture.py: give -rd gds=LAYOUT -rd png=IMAGE")
if not os.path.isfile(gds):
    sys.exit(f"picture.py: no layout {gds}")

properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(properties)
for layer in view.each_layer():
    base, kind = (layer.name.split(".") + [""])[:2]
    if base in HIDDEN or kind != "drawing":
        layer.visible = False
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
cell = view.cellview(0).layout().top_cell()
box = cell.dbbox()
height = round(WIDTH * box.height() / box.width())
view.save_image(png, WIDTH, height)
tag(png, "Made by layout/picture.py from build/layout/core.gds, the output of layout/core.tcl")
