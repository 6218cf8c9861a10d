"""Placement and wiring shared by the buffer and the bias mirror, whose mirror ratio rests on one unit device."""

import kit
from kit import box, db

UNIT = {"w": "2u", "l": "4u", "ng": 1}
PITCH = 3.0          # unit to unit, in both cells
ACROSS = 2.0         # the unit's width
ALONG = 4.68         # the unit's active along its channel, both contact strips included
DRAIN_BAR = 0.7      # unit's active top to the centre of its drain bar
BAR_GAP = 0.6        # drain bar's centre to the inner edge of the ring
RING = 1.0
MARGIN = 1.0         # unit's active to the inner edge of the ring
LANE = 0.28          # Metal1 down to a bus, wide enough for one Via1
BUS = 0.4            # Metal2 bus
HEAD = 0.42          # active edge to the centre of a gate contact
CONTACT = 0.16
VIA = 0.19


def device(layout, top, name, x, y, quarter_turns=0, **parameters):
    """A kit MOS with the lower left corner of its active at (x, y), turned counter-clockwise.

    Returns its active and its Metal1 strips and gates, each ordered across the fingers.
    """
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in parameters.items()})
    if cell is None:
        raise RuntimeError(f"the kit has no PCell {name}")
    turn = db.DTrans(quarter_turns, False, db.DVector(0, 0))
    active = db.DBox()
    for shape in cell.shapes(kit.layer(layout, "Activ")).each():
        active += shape.dbox.transformed(turn)
    trans = db.DTrans(quarter_turns, False, db.DVector(x - active.left, y - active.bottom))
    top.insert(db.DCellInstArray(cell.cell_index(), trans))

    def shapes(name):
        found = [shape.dbox.transformed(trans) for shape in cell.shapes(kit.layer(layout, name)).each()]
        return sorted(found, key=lambda area: (area.left, area.bottom))

    strips = shapes("Metal1")
    gates = shapes("GatPoly")
    return {"active": active.transformed(db.DTrans(db.DVector(x - active.left, y - active.bottom))),
            "strips": strips, "gates": gates}


def row_ring(x, count, y):
    """Outer edge of the ring round a row of count units, the first with its active's lower left corner at (x, y)."""
    right = x + (count - 1) * PITCH + ACROSS
    return (x - MARGIN - RING, y - MARGIN - RING, right + MARGIN + RING, y + ALONG + DRAIN_BAR + BAR_GAP + RING)


def unit(layout, top, x, y):
    """One unit with its channel running up: source strip at the bottom, drain strip at the top."""
    return device(layout, top, "nmosHV", x, y, quarter_turns=1, **UNIT)


def via(layout, top, cut, x, y):
    box(layout, top, cut, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def stack(layout, top, x, y, lower, upper, size=0.5):
    """A pad on every metal from lower to upper with one via between each two."""
    first, last = kit.METALS.index(lower), kit.METALS.index(upper)
    for index in range(first, last + 1):
        box(layout, top, kit.METALS[index], x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        if index < last:
            via(layout, top, kit.CUTS[index], x, y)


def gate_contact(layout, top, x, y):
    box(layout, top, "GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box(layout, top, "Cont", x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2)
    box(layout, top, "Metal1", x - LANE / 2, y - LANE / 2, x + LANE / 2, y + LANE / 2)


def unit_dummy(layout, top, x, y, side, rail_edge):
    """A unit tied off to the ring: source, drain and gate on one Metal1 plate out to the ring's frame.

    side is -1 where the ring lies to the left, +1 to the right. The gate contact sits on that side, where
    no other unit's poly comes near it.
    """
    placed = unit(layout, top, x, y)
    active = placed["active"]
    edge = active.left if side < 0 else active.right
    centre = edge + side * (HEAD + 0.05)
    middle = active.center().y
    box(layout, top, "GatPoly", min(edge, centre), middle - 1.0, max(edge, centre), middle + 1.0)
    gate_contact(layout, top, centre, middle)
    low, high = sorted((rail_edge, active.right if side < 0 else active.left))
    box(layout, top, "Metal1", low, active.bottom + 0.07, high, active.top - 0.07)
    return placed


def lane(layout, top, x, start, bus_y):
    """Metal1 from start to a Metal2 bus at bus_y, with one Via1 on the bus."""
    # the via sits at the lane's end, which needs the endcap enclosure
    end = bus_y + (VIA / 2 + 0.06) * (1 if bus_y > start else -1)
    box(layout, top, "Metal1", x - LANE / 2, min(start, end), x + LANE / 2, max(start, end))
    via(layout, top, "Via1", x, bus_y)


def bus(layout, top, left, right, y, metal="Metal2"):
    box(layout, top, metal, left, y - BUS / 2, right, y + BUS / 2)
