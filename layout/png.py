# Pictures of the drawn core cells for the documents.
#
#   klayout -zz -r layout/png.py
#
# Reads build/layout/CELL.gds and writes doc/layout/CELL.png with the kit's layer colours.
# Implants and markers are hidden so that wells, diffusion, poly and metal read clearly.

import os

import pya

CELLS = os.environ.get("MARNOW_CELLS", "control driver receiver detector calcomp").split()
SOURCE = "build/layout"
TARGET = "doc/layout"
PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# nwell, diff, tap, poly, licon, li, mcon, met1, via1, met2, via2, met3, via3, met4, MIM cap
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44),
         (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20), (89, 44)}
PIXELS_PER_UM = 40
MAX_PIXELS = 1200

os.makedirs(TARGET, exist_ok=True)
for cell in CELLS:
    view = pya.LayoutView()
    view.load_layout(os.path.join(SOURCE, cell + ".gds"), True)
    view.load_layer_props(PROPERTIES)
    view.max_hier()
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        shown = (node.source_layer, node.source_datatype) in SHOWN
        node.visible = shown
        if shown:
            node.dither_pattern = 1 if node.source_datatype == 44 else 5
        view.set_layer_properties(layers, node)
        layers.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    box = view.active_cellview().cell.dbbox().enlarged(0.5, 0.5)
    scale = min(PIXELS_PER_UM, MAX_PIXELS / box.width())
    width = int(box.width() * scale)
    height = int(box.height() * scale)
    path = os.path.join(TARGET, cell + ".png")
    view.save_image_with_options(path, width, height, 0, 0, 0, box, False)
    print(f"made {path} from {SOURCE}/{cell}.gds ({width} x {height} pixels)")
