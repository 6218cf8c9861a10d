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

    # the viewport starts square, so the image takes the cell's own proportions, its longer side PIXELS
    box = view.cellview(0).layout().top_cell().dbbox()
    if not box.width() or not box.height():
        print(f"plot_layout.py: {gds} has an empty top cell", file=sys.stderr)
        return 1
    scale = PIXELS / max(box.width(), box.height())
    width, height = max(160, int(scale * box.width())), max(160, int(scale * box.height()))
    view.resize(width, height)
    view.zoom_fit()
    view.save_image(png, width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
