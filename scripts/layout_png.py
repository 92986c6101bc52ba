#!/usr/bin/env python3
"""Renders a GDS to a PNG with the kit's layer colours (run with the Python that has klayout)."""

import argparse
import os
from pathlib import Path

import klayout.lay as lay

parser = argparse.ArgumentParser(description=__doc__)
parser.add_argument("gds")
parser.add_argument("png")
parser.add_argument("--width", type=int, default=900)
args = parser.parse_args()

properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
if not Path(args.gds).is_file():
    raise SystemExit(f"layout_png.py: no GDS at {args.gds}")
if not properties.is_file():
    raise SystemExit(f"layout_png.py: no layer properties at {properties}")

view = lay.LayoutView()
view.load_layout(args.gds, True)
view.load_layer_props(str(properties))
view.max_hier()
layout = view.active_cellview().layout()
box = layout.top_cell().dbbox().enlarged(2.0, 2.0)
height = round(args.width * box.height() / box.width())
view.resize(args.width, height)
view.zoom_box(box)
view.save_image(args.png, args.width, height)
print(f"layout_png.py: {args.png}: {args.width} x {height}")
