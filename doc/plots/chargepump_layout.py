#!/usr/bin/env python3
"""Draws the pump's layout (build/gds/chargepump.gds from layout/chargepump.py) with the kit's layer colours, run by $PYTHON_EXE."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main():
    gds, png = sys.argv[1:3]
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.max_hier()
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.zoom_fit()
    view.save_image(png, 900, 700)


if __name__ == "__main__":
    main()
