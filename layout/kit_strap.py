import os
import re
import sys
from pathlib import Path

import klayout.db as db

import rules

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
KIT_GDS = KIT / "libs.ref" / "sg13g2_io" / "gds" / "sg13g2_io.gds"
CELL = "sg13g2_IOPadAnalog"

# the kit's own port names
PADS = re.compile(r"pad$")
RAILS = re.compile(r"(iovdd|iovss)$")


def kit_strap_um2_per_um(path=KIT_GDS, cell=CELL):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise rules.RuleError(f"{path}: unreadable ({error})") from None
    top = layout.cell(cell)
    if top is None:
        raise rules.RuleError(f"{path}: no cell {cell}")
    figure = rules.strap_um2_per_um(layout, top, rules.Nets(layout, top), PADS, RAILS)
    if figure is None:
        raise rules.RuleError(f"{cell}: no clamp finger")
    return figure


def main(args):
    try:
        figure = kit_strap_um2_per_um(*args[:1])
    except rules.RuleError as error:
        print(f"kit_strap: {error}", file=sys.stderr)
        return 1
    print(f"{CELL}_strap_um2_per_um = {figure:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
