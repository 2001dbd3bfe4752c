#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# layout_plots.py : generates the PNG plots of the drawn blocks
# ----------------------------------------------------------------------------

import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
CELLS = ["ota", "cmfb", "caparray"]
WIDTH = 800
BAR_STEPS = [1, 2, 5, 10, 20, 50, 100]

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------

# name            layer  type  colour     dither
LAYERS = [
    ("mim",           89,   44, 0x8c564b, 0),
    ("nwell",         64,   20, 0x808080, 1),
    ("diff",          65,   20, 0x2ca02c, 0),
    ("tap",           65,   44, 0x98df8a, 0),
    ("poly",          66,   20, 0xd62728, 0),
    ("li1",           67,   20, 0x9467bd, 2),
    ("met1",          68,   20, 0x1f77b4, 5),
    ("met2",          69,   20, 0xe377c2, 8),
    ("met3",          70,   20, 0x17becf, 5),
    ("met4",          71,   20, 0xbcbd22, 8),
    ("met5",          72,   20, 0xff7f0e, 1),
]


def plot(cell):
    gds = os.path.join(ROOT, "build", "layout", cell + ".gds")
    png = os.path.join(ROOT, "doc", "plots", cell + "_layout.png")
    if not os.path.isfile(gds):
        sys.exit(f"layout_plots: no {gds}, run make layouts first")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("cell-box-visible", "false")
    view.load_layout(gds, False)
    view.clear_layers()
    for name, layer, datatype, colour, dither in LAYERS:
        props = lay.LayerPropertiesNode()
        props.name = name
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = dither
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    view.max_hier()

    # scale bar under the lower left corner
    box = view.active_cellview().cell.dbbox()
    length = max(step for step in BAR_STEPS if step <= box.width() / 4)
    bar_y = box.bottom - 0.06 * box.height()
    bar = lay.Annotation()
    bar.p1 = db.DPoint(box.left, bar_y)
    bar.p2 = db.DPoint(box.left + length, bar_y)
    bar.style = lay.Annotation.StyleRuler
    bar.fmt = f"{length:g} um"
    view.insert_annotation(bar)

    # Size the image to the drawn area, so that every plot is the same width.
    frame = db.DBox(box.left, bar_y - 0.08 * box.height(), box.right, box.top).enlarged(0.02 * box.width())
    height = round(WIDTH * frame.height() / frame.width())
    view.zoom_box(frame)
    view.save_image(png, WIDTH, height)
    print(f"{os.path.relpath(png, ROOT)}: {box.width():.1f} um x {box.height():.1f} um")


# ----------------------------------------------------------------------------
# Draw
# ----------------------------------------------------------------------------

for cell in CELLS:
    plot(cell)
