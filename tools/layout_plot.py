#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# layout_plot.py   picture of the routed controller
# ------------------------------------------------------------------------------
"""Renders the flow bench's final GDS of lubin_ctrl to a small PNG with the kit's layer colours.

    $PYTHON_EXE tools/layout_plot.py [GDS] [--out doc/plots/controller_layout.png]

Needs the klayout module, which $PYTHON_EXE carries.
"""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "flow" / "work" / "results" / "asap7" / "lubin_ctrl" / "base" / "6_final.gds"
FLOW_HOME = Path(os.environ.get("FLOW_HOME") or "/opt/orfs/flow")
LAYERS = FLOW_HOME / "platforms" / "asap7" / "KLayout" / "asap7.lyp"
PIXELS = 512            # about 70 kB; 640 gave 111 kB
CAPTION = "lubin_ctrl, routed layout, M1 to M7"

# Routing layers as drawn, and the die outline; cell interiors and labels would hide them
SHOWN = {(19, 0), (20, 0), (30, 0), (40, 0), (50, 0), (60, 0), (70, 0), (235, 5)}


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", nargs="?", type=Path, default=GDS)
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots" / "controller_layout.png")
    arguments = parser.parse_args()
    try:
        from klayout import db, lay
    except ImportError:
        print("layout_plot: the klayout module is missing; run it with $PYTHON_EXE", file=sys.stderr)
        return 1
    for needed in (arguments.gds, LAYERS):
        if not needed.is_file():
            print(f"layout_plot: {needed} is missing", file=sys.stderr)
            return 1

    view = lay.LayoutView()
    view.load_layout(str(arguments.gds), True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.set_config("background-color", "#000000")
    view.set_config("text-visible", "false")
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        properties.visible = (properties.source_layer, properties.source_datatype) in SHOWN
        view.set_layer_properties(layer, properties)
        layer.next()

    # Caption as a ruler label just above the die
    box = view.active_cellview().cell.dbbox()
    caption = lay.Annotation()
    caption.p1 = db.DPoint(box.left, box.top + 0.07 * box.height())
    caption.p2 = db.DPoint(box.left + 0.01, caption.p1.y)
    caption.fmt = CAPTION
    caption.style = lay.Annotation.StyleLine
    caption.outline = lay.Annotation.OutlineDiag
    caption.main_xalign = lay.Annotation.AlignLeft
    view.insert_annotation(caption)
    view.zoom_fit()
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(arguments.out), PIXELS, PIXELS)
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
