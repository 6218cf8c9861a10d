"""PNG of a drawn cell for the datasheet: plot_layout.py CELL.gds OUT.png"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
PIXELS = 640


def main(arguments):
    if len(arguments) != 2:
        print("usage: plot_layout.py CELL.gds OUT.png", file=sys.stderr)
        return 2
    gds, png = arguments
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()

    # the viewport starts square, so the image takes the cell's own proportions
    box = view.cellview(0).layout().top_cell().dbbox()
    height = max(160, int(PIXELS * box.height() / box.width())) if box.width() else PIXELS
    view.resize(PIXELS, height)
    view.zoom_fit()
    view.save_image(png, PIXELS, height)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
