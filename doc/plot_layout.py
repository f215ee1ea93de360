#!/usr/bin/env python3
"""Draws each cell of the core from its GDS into a small PNG for the documents."""
import os
import pathlib
import sys

import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parents[1]
CELLS = ["pf_transconductor", "pf_switch_pair", "pf_lo_driver"]
PROPERTIES = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def main():
    for cell in CELLS:
        gds = ROOT / "build" / "gds" / f"{cell}.gds"
        if not gds.exists():
            print(f"plot_layout: {gds} is missing; run make layout", file=sys.stderr)
            return 1
        view = lay.LayoutView()
        view.load_layout(str(gds))
        if PROPERTIES.exists():
            view.load_layer_props(str(PROPERTIES))
        view.max_hier()
        view.zoom_fit()
        view.save_image(str(ROOT / "doc" / f"layout_{cell}.png"), 640, 400)
        print(f"wrote doc/layout_{cell}.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
