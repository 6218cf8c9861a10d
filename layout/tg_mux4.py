import sys

import kit
from kit import db, box, pin

SWITCHES = {"nmosHV": {"w": "3u", "l": "0.45u", "ng": 2}, "pmosHV": {"w": "6u", "l": "0.4u", "ng": 2}}
SPAN = {"nmosHV": 1.96, "pmosHV": 1.86}

MUX_HALF = 0.15
ACTIVE_X = 0.6
HEAD_GAP = 0.6
IN_X = 4.9
IN_PITCH = 0.7
IN_WIDTH = 0.3
IN_CLEARANCE = 1.5  # outer input bar to the inner ring
RING = 1.0
ROW_GAP = 0.8
RING_GAP = 0.6
WELL_GAP = 0.7
RINGS_APART = 1.4   # between the nmos's NWell ring and the pmos's P+ ring
WELL_MARGIN = 0.62  # NW.e1, the ties lie inside ThickGateOx


def turned(layout, top, device, x, y, side):
    """A switch with its fingers along x, drain strip facing the mux strip; returns its Metal1 strips and gates."""
    cell = layout.create_cell(device, "SG13_dev", {key: str(value) for key, value in SWITCHES[device].items()})
    trans = db.DTrans(db.DTrans.R90, db.DVector(x, y))
    if side < 0:
        trans = db.DTrans(db.DTrans.M90) * trans
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    strips = sorted((shape.dbox.transformed(trans) for shape in cell.shapes(kit.layer(layout, "Metal1")).each()),
                    key=lambda area: area.bottom)
    gates = sorted((shape.dbox.transformed(trans) for shape in cell.shapes(kit.layer(layout, "GatPoly")).each()),
                   key=lambda area: area.bottom)
    return strips, gates


def mirrored(side, left, right):
    return (left, right) if side > 0 else (-right, -left)


def strip(layout, top, name, side, left, bottom, right, top_edge):
    """A box given for the right half, mirrored about the mux strip for the left half."""
    left, right = mirrored(side, left, right)
    box(layout, top, name, left, bottom, right, top_edge)


def head(layout, top, side, x, y, net):
    """Gate contact stacked up to a Metal3 pad, which carries the port."""
    left, right = mirrored(side, x - 0.13, x + 0.13)
    strip(layout, top, "Cont", side, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box(layout, top, "Metal1", left, y - 0.2, right, y + 0.2)
    strip(layout, top, "Via1", side, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(layout, top, "Metal2", left, y - 0.3, right, y + 0.3)
    strip(layout, top, "Via2", side, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    pin(layout, top, "Metal3", left, y - 0.3, right, y + 0.3, net)


def switch(layout, top, device, side, y, in_x, gate_net):
    """One folded switch: drain to the mux strip, gates to a head, sources to the input bar."""
    active_end = ACTIVE_X + float(SWITCHES[device]["w"][:-1]) / 2
    strips, gates = turned(layout, top, device, active_end, y, side)
    source_low, drain, source_high = strips

    # drain out to the mux strip
    strip(layout, top, "Metal1", side, MUX_HALF - 0.01, drain.bottom, ACTIVE_X + 0.01, drain.top)

    # gate fingers joined at the head
    head_x = active_end + HEAD_GAP
    for gate in gates:
        strip(layout, top, "GatPoly", side, active_end, gate.bottom, head_x + 0.15, gate.top)
    strip(layout, top, "GatPoly", side, head_x - 0.15, gates[0].bottom, head_x + 0.15, gates[1].top)
    head(layout, top, side, head_x, drain.center().y, gate_net)

    # sources around the head to the input bar
    for source in (source_low, source_high):
        strip(layout, top, "Metal1", side, active_end - 0.01, source.bottom, in_x + IN_WIDTH, source.top)
    strip(layout, top, "Metal1", side, in_x, source_low.bottom, in_x + IN_WIDTH, source_high.top)
    for bottom in (source_low.bottom + 0.05, source_high.top - 0.24):
        strip(layout, top, "Via1", side, in_x + 0.055, bottom, in_x + 0.245, bottom + 0.19)
    return drain, source_low, source_high


def rows(low, span, count):
    """Bottom edges of count switch rows stacked upward from low."""
    levels = [low]
    for _ in range(count - 1):
        levels.append(levels[-1] + span + ROW_GAP)
    return levels


def draw(name, channels, path):
    """Half the gates on each side of the mux strip. On each side the inner channel lies nearest the other
    device type, so each input bar nests inside the next one out."""
    per_side = channels // 2
    sides = {-1: tuple(range(per_side)), 1: tuple(range(per_side, channels))}
    in_x = [IN_X + index * IN_PITCH for index in range(per_side)]
    ring_x = in_x[-1] + IN_WIDTH + IN_CLEARANCE
    layout, top = kit.new_layout(name)

    # nmos rows: outer channel lowest
    nmos_rows = rows(RING + RING_GAP, SPAN["nmosHV"], per_side)[::-1]
    nmos_top = nmos_rows[0] + SPAN["nmosHV"] + RING_GAP + RING
    outer = ring_x + 2 * RING
    nmos_rings = (kit.double_ring(layout, top, "ptap1", (-outer, -2 * RING, outer, nmos_top + 2 * RING)),
                  (-outer, -2 * RING, outer, nmos_top + 2 * RING))

    # pmos rows in one well: inner channel lowest
    well_bottom = nmos_top + 4 * RING + 0.24 + RINGS_APART
    pmos_rows = rows(well_bottom + RING + WELL_GAP, SPAN["pmosHV"], per_side)
    well_top = pmos_rows[-1] + SPAN["pmosHV"] + WELL_GAP + RING
    pmos_rings = (kit.double_ring(layout, top, "ntap1", (-outer, well_bottom - 2 * RING, outer, well_top + 2 * RING),
                                  well=WELL_MARGIN),
                  (-outer, well_bottom - 2 * RING, outer, well_top + 2 * RING))
    kit.join_rings(layout, top, nmos_rings, pmos_rings, width=RING)
    for bottom, top_edge in ((0, nmos_top), (well_bottom, well_top)):
        box(layout, top, "ThickGateOx", -ring_x - 0.5, bottom - 0.5, ring_x + 0.5, top_edge + 0.5)

    mux = {"nmosHV": [], "pmosHV": []}
    for side, order in sides.items():
        ends = {}
        for index, channel in enumerate(order):
            for device, y, gate in (("nmosHV", nmos_rows[index], "EN"), ("pmosHV", pmos_rows[index], "ENB")):
                drain, low, high = switch(layout, top, device, side, y, in_x[index], f"{gate}{channel}")
                mux[device].append(drain)
                ends.setdefault(index, []).extend([low.bottom, high.top])

        # input bars over both rings
        for index, levels in ends.items():
            left, right = mirrored(side, in_x[index], in_x[index] + IN_WIDTH)
            box(layout, top, "Metal2", left, min(levels), right, max(levels))
            pin(layout, top, "Metal2", left, nmos_top + 0.3, right, well_bottom - 0.3, f"IN{order[index]}")

    # mux strip: metal1 in each row, metal2 across the rings
    for device, drains in mux.items():
        low = min(drain.bottom for drain in drains)
        high = max(drain.top for drain in drains)
        box(layout, top, "Metal1", -MUX_HALF, low, MUX_HALF, high)
    bridge_low = max(drain.center().y for drain in mux["nmosHV"])
    bridge_high = min(drain.center().y for drain in mux["pmosHV"])
    for level in (bridge_low, bridge_high):
        box(layout, top, "Via1", -0.095, level - 0.095, 0.095, level + 0.095)
    box(layout, top, "Metal1", -MUX_HALF, bridge_low - 0.15, MUX_HALF, bridge_low + 0.15)
    box(layout, top, "Metal1", -MUX_HALF, bridge_high - 0.15, MUX_HALF, bridge_high + 0.15)
    pin(layout, top, "Metal2", -MUX_HALF, bridge_low - 0.15, MUX_HALF, bridge_high + 0.15, "MUX")

    pin(layout, top, "Metal1", -1.0, 0.08, 1.0, RING - 0.08, "VSS")
    pin(layout, top, "Metal1", -1.0, well_top - RING + 0.08, 1.0, well_top - 0.08, "VDD")
    kit.write(layout, path)


if __name__ == "__main__":
    draw("tg_mux4", 4, sys.argv[1])
