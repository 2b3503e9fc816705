"""Draws the core's GDS as a small PNG with the kit's layer colours (doc/layout_core.png).

Run with the Python that has the klayout module: $PYTHON_EXE scripts/layout_plot.py GDS PNG
"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
WIDTH, HEIGHT = 800, 600


def plot(gds, png, properties=LAYER_PROPERTIES):
    if not Path(gds).is_file():
        raise FileNotFoundError(f"{gds} is missing: run make layout first")
    if not Path(properties).is_file():
        raise FileNotFoundError(f"{properties} is missing")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.save_image(str(png), WIDTH, HEIGHT)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout_plot.py GDS PNG")
    try:
        plot(sys.argv[1], sys.argv[2])
    except FileNotFoundError as error:
        sys.exit(f"error: {error}")
