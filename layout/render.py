"""Render a drawn cell's GDS to a small PNG with the kit's layer colours."""
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH = 640


def main(gds, png):
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    if top is None:
        sys.exit(f"render: {gds} has no top cell")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    properties = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if properties.exists():
        view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()

    box = top.dbbox()
    height = max(1, int(WIDTH * box.height() / max(box.width(), 1e-9)))
    view.save_image(png, WIDTH, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: render.py CELL.gds CELL.png")
    main(sys.argv[1], sys.argv[2])
