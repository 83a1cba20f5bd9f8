"""Layout plot of a drawn block."""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH = 1200
HEIGHT = 600


def layer_properties():
    """The kit's layer colours, where the kit is installed."""
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    return path if path.is_file() else None


def plot(gds, png, width=WIDTH, height=HEIGHT):
    """Draw every level of the GDS's top cell into a PNG of width by height pixels."""
    gds = Path(gds)
    if not gds.is_file():
        raise FileNotFoundError(f"layout {gds} does not exist")
    layout = db.Layout()
    layout.read(str(gds))
    if len(layout.top_cells()) != 1:
        raise ValueError(f"{gds}: {len(layout.top_cells())} top cells, one expected")

    # load the layout and the kit's colours
    view = lay.LayoutView()
    index = view.load_layout(str(gds), True)
    colours = layer_properties()
    if colours:
        view.load_layer_props(str(colours), index, True)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    # write the picture
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    return Path(png)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py LAYOUT.gds PICTURE.png")
    try:
        path = plot(sys.argv[1], sys.argv[2])
    except (OSError, ValueError, RuntimeError) as error:
        sys.exit(f"plot: {error}")
    print(f"plot: wrote {path} ({path.stat().st_size} bytes)")
