# NOVICA layout picture
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH = 800
MAX_HEIGHT = 1200
MARGIN = 0.04


class PlotError(Exception):
    pass


def layer_properties():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PlotError("PDK_ROOT is not set, so the kit's layer colours cannot be found")
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    return path


def plot(gds, png):
    if not Path(gds).is_file():
        raise PlotError(f"{gds}: no such file")

    # check the layout before the view takes it
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise PlotError(f"{gds}: not a readable layout ({str(error).splitlines()[0]})")
    if not layout.top_cells():
        raise PlotError(f"{gds}: no top cell")
    box = db.DBox()
    for cell in layout.top_cells():
        box += cell.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise PlotError(f"{gds}: the layout is empty")

    # draw every level with the kit's colours on white
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layer_properties()))
    view.max_hier()

    # keep the aspect of the layout at a fixed width, with a margin for the labels
    box = box.enlarged(MARGIN * max(box.width(), box.height()))
    height = min(MAX_HEIGHT, max(100, round(WIDTH * box.height() / box.width())))
    view.save_image_with_options(str(png), WIDTH, height, 0, 1, 0, box, False)
    print(f"wrote {png} ({WIDTH} x {height} px, {Path(png).stat().st_size // 1024} kB)")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: plot.py GDS PNG", file=sys.stderr)
        sys.exit(2)
    try:
        plot(sys.argv[1], sys.argv[2])
    except PlotError as error:
        print(f"plot.py: {error}", file=sys.stderr)
        sys.exit(2)
