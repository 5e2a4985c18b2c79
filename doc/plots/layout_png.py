#!/usr/bin/env python3
"""A built GDS drawn as a small PNG: the drawn layers in their usual colours, with a caption that
names the cell, its size and the GDS it was made from.

    $PYTHON_EXE doc/plots/layout_png.py build/layout/replica_bias.gds -o doc/layout_replica_bias.png
    $PYTHON_EXE doc/plots/layout_png.py build/layout/ring.gds -o doc/layout_ring.png

Needs KLayout's Python module (klayout.db, klayout.lay). The caption is drawn as polygons of KLayout's
own text generator under the cell, so the image carries it. The run that built the GDS is named on
the command line (--run), e.g. the commit whose `make layout` wrote it.
"""
import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# (layer, datatype, name, colour, fill: 0 solid, 1 hollow, else a KLayout dither index), drawn bottom up
LAYERS = [
    (64, 18, "dnwell", 0x8080ff, 1),
    (64, 20, "nwell", 0xb0b0ff, 0),
    (65, 20, "diff", 0x30c030, 0),
    (65, 44, "tap", 0x208020, 0),
    (66, 20, "poly", 0xe03030, 0),
    (67, 20, "li", 0xa070e0, 0),
    (68, 20, "met1", 0x4070ff, 0),
    (69, 20, "met2", 0xe0a000, 0),
    (70, 20, "met3", 0x00b0b0, 0),
    (89, 44, "capm", 0xff60c0, 0),
    (71, 20, "met4", 0x909090, 0),
]
CAPTION_LAYER = (250, 0)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds")
    ap.add_argument("-o", "--out", required=True)
    ap.add_argument("--run", default="", help="the run or commit that built the GDS, for the caption")
    ap.add_argument("--width", type=int, default=1400)
    args = ap.parse_args()

    ly = db.Layout()
    ly.read(args.gds)
    top = ly.top_cell()
    bb = top.dbbox()
    w_um, h_um = bb.width(), bb.height()

    # the caption, under the cell, in KLayout's text generator
    text = f"{top.name}  {w_um:.1f} x {h_um:.1f} um  from {args.gds}"
    if args.run:
        text += f"  ({args.run})"
    gen = db.TextGenerator.default_generator()
    height = max(w_um, h_um) / 45.0
    cap = gen.text(text, ly.dbu, height)
    cbox = cap.bbox()
    cap.move(int(bb.left / ly.dbu) - cbox.left, int((bb.bottom - 1.6 * height) / ly.dbu) - cbox.top)
    lc = ly.layer(*CAPTION_LAYER)
    top.shapes(lc).insert(cap)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    cv = view.create_layout(False)
    view.cellview(cv).layout().assign(ly)
    view.select_cell(view.cellview(cv).layout().top_cell().cell_index(), cv)
    view.clear_layers()
    for layer, dt, name, colour, fill in LAYERS + [(CAPTION_LAYER[0], CAPTION_LAYER[1], "caption", 0x000000, 0)]:
        p = lay.LayerPropertiesNode()
        p.source = f"{layer}/{dt}@1"
        p.name = name
        p.fill_color = colour
        p.frame_color = colour
        p.dither_pattern = 0 if fill == 0 else 1
        p.transparent = False
        view.insert_layer(view.end_layers(), p)
    view.max_hier()
    view.zoom_fit()
    full = top.dbbox()
    height_px = max(120, int(args.width * full.height() / max(full.width(), 1e-9)))
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(args.out, args.width, height_px)
    size = Path(args.out).stat().st_size
    print(f"{args.out}: {args.width} x {height_px} px, {size / 1024:.0f} kB; {text}")
    if size > 160 * 1024:
        print("warning: the image is over 150 kB; use a smaller --width", file=sys.stderr)


if __name__ == "__main__":
    main()
