import sys

import kit
import units
from kit import box, pin, ring, write
from units import PITCH, RING, gate_contact, lane, via

# left to right; the diode at the end that meets the buffer's tail units
ROW = [None, "MG", "MB", None]
BAR_Y = units.ALONG + units.DRAIN_BAR
SOURCE_Y = -0.45     # the gate line's source, below the row


def main(path):
    layout, top = kit.new_layout("bias_mirror")
    outer = units.row_ring(0.0, len(ROW), 0.0)
    ring(layout, top, "ptap1", *outer, width=RING)
    left_frame, right_frame = outer[0] + RING / 2, outer[2] - RING / 2
    bottom_frame = outer[1] + RING - 0.08

    placed = {}
    for index, name in enumerate(ROW):
        x = index * PITCH
        if name is None:
            side = -1 if index == 0 else 1
            units.unit_dummy(layout, top, x, 0.0, side, left_frame if side < 0 else right_frame)
            continue
        unit = units.unit(layout, top, x, 0.0)
        placed[name] = unit
        active = unit["active"]
        source, drain = unit["strips"]
        middle = active.center().x
        box(layout, top, "Metal1", middle - 0.25, drain.bottom, middle + 0.25, BAR_Y + 0.15)
        via(layout, top, "Via1", middle, BAR_Y)

        # gate contact in the gap on the side away from the other device
        side = -1 if name == "MG" else 1
        edge = active.left if side < 0 else active.right
        contact = edge + side * (units.HEAD + 0.05)
        box(layout, top, "GatPoly", min(edge, contact), active.center().y - 1.0, max(edge, contact),
            active.center().y + 1.0)
        gate_contact(layout, top, contact, active.center().y)
        lane(layout, top, contact, active.center().y, BAR_Y)
        unit["contact"] = contact

    # diode: source to the ring, drain and gate to IBIAS with the gate line's drain
    diode = placed["MB"]["active"]
    box(layout, top, "Metal1", diode.left, bottom_frame - 0.1, diode.right, placed["MB"]["strips"][0].top)
    line = placed["MG"]["active"]
    pin(layout, top, "Metal2", line.center().x - 0.25, BAR_Y - units.BUS / 2, placed["MB"]["contact"] + 0.25,
        BAR_Y + units.BUS / 2, "IBIAS")

    # gate line: gate to VDD, source out to VBN
    gate_x = placed["MG"]["contact"]
    pin(layout, top, "Metal2", outer[0], BAR_Y - units.BUS / 2, gate_x + 0.25, BAR_Y + units.BUS / 2, "VDD")
    source = placed["MG"]["strips"][0]
    box(layout, top, "Metal1", line.center().x - 0.25, SOURCE_Y - 0.15, line.center().x + 0.25, source.top)
    via(layout, top, "Via1", line.center().x, SOURCE_Y)
    pin(layout, top, "Metal2", line.center().x - 0.25, SOURCE_Y - units.BUS / 2, outer[2], SOURCE_Y + units.BUS / 2,
        "VBN")

    box(layout, top, "ThickGateOx", outer[0] - 0.5, outer[1] - 0.5, outer[2] + 0.5, outer[3] + 0.5)
    pin(layout, top, "Metal1", outer[0] + 0.08, outer[1] + 0.08, outer[2] - 0.08, outer[1] + RING - 0.08, "VSS")
    write(layout, path)


if __name__ == "__main__":
    main(sys.argv[1])
