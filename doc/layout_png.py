"""Draw a small PNG of each drawn block from its built GDS.

Run from the project's root with $PYTHON_EXE (it needs the klayout module):
    $PYTHON_EXE doc/layout_png.py bias_core startup trim_array mirror_bank
It reads build/layout/BLOCK.gds and writes doc/layout_BLOCK.png.
"""
import sys

import klayout.db as db
import klayout.lay as lay

# SKY130 GDS layer, fill colour, drawn from the bottom up
LAYERS = [
    ((64, 20), 0x8080ff, "nwell"),
    ((65, 20), 0x40c040, "diff"),
    ((65, 44), 0x208020, "tap"),
    ((66, 20), 0xff4040, "poly"),
    ((67, 20), 0xc080ff, "li1"),
    ((68, 20), 0x4060ff, "met1"),
    ((69, 20), 0xff60ff, "met2"),
    ((70, 20), 0x40e0e0, "met3"),
    ((71, 20), 0xffc040, "met4"),
]


def draw(block, width=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(f"build/layout/{block}.gds", False)
    layout = view.cellview(index).layout()
    view.clear_layers()
    for (layer, datatype), colour, name in LAYERS:
        if layout.find_layer(layer, datatype) is None:
            continue
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    box = layout.top_cell().dbbox().enlarged(2, 2)
    height = max(200, int(width * box.height() / box.width()))
    view.zoom_box(box)
    view.save_image(f"doc/layout_{block}.png", width, height)


for block in sys.argv[1:]:
    draw(block)
