import sys

import kit
from kit import db, box, pin

SWITCHES = {"nmosHV": {"w": "3u", "l": "0.45u", "ng": 2}, "pmosHV": {"w": "6u", "l": "0.4u", "ng": 2}}
DUMMIES = {"nmosHV": {"w": "1.96u", "l": "0.45u", "ng": 2}, "pmosHV": {"w": "3.48u", "l": "0.4u", "ng": 2}}
BREAK = {"nmosHV": {"w": "0.35u", "l": "1.2u", "ng": 1}, "pmosHV": {"w": "0.77u", "l": "1.1u", "ng": 1}}

LINK = {"w": "0.5u", "l": "0.5u", "b": "0"}

MUX_HALF = 0.15
SECOND_X = -0.6     # the break dummies' second ends, on their own bridge
ACTIVE_X = 0.6
DUMMY_X = 1.2
TIE_X = 0.5         # a dummy's strips are joined this far before its active
HEAD_GAP = 0.6
TRACK_X = 4.9
TRACK_PITCH = 0.6
TRACK_HALF = 0.145
IN_PITCH = 0.7
IN_WIDTH = 0.3
IN_CLEARANCE = 1.5  # outer input bar to the inner ring
RING = 1.0
ROW_GAP = 0.8
RING_GAP = 0.6
WELL_GAP = 0.7
RINGS_APART = 1.4   # between the nmos's NWell ring and the pmos's P+ ring
WELL_MARGIN = 0.62  # NW.e1, the ties lie inside ThickGateOx


def finger(parameters):
    return float(parameters["w"][:-1]) / parameters["ng"]


def turned(layout, top, device, parameters, x, y, side):
    """A device with its fingers along x, its first strip at y; returns its Metal1 strips and gates."""
    cell = layout.create_cell(device, "SG13_dev", {key: str(value) for key, value in parameters.items()})
    trans = db.DTrans(db.DTrans.R90, db.DVector(x, y))
    if side < 0:
        trans = db.DTrans(db.DTrans.M90) * trans
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    strips = sorted((shape.dbox.transformed(trans) for shape in cell.shapes(kit.layer(layout, "Metal1")).each()),
                    key=lambda area: area.bottom)
    gates = sorted((shape.dbox.transformed(trans) for shape in cell.shapes(kit.layer(layout, "GatPoly")).each()),
                   key=lambda area: area.bottom)
    return strips, gates


def span(layout, device, parameters):
    """Height of a turned device's active, from its first strip to its last."""
    cell = layout.create_cell(device, "SG13_dev", {key: str(value) for key, value in parameters.items()})
    strips = [shape.dbox for shape in cell.shapes(kit.layer(layout, "Metal1")).each()]
    layout.delete_cell(cell.cell_index())
    return max(area.right for area in strips) - min(area.left for area in strips) + 0.14


def mirrored(side, left, right):
    return (left, right) if side > 0 else (-right, -left)


def strip(layout, top, name, side, left, bottom, right, top_edge):
    """A box given for the right half, mirrored about the mux strip for the left half."""
    left, right = mirrored(side, left, right)
    box(layout, top, name, left, bottom, right, top_edge)


def head(layout, top, side, x, y, net=None):
    """Gate contact stacked up to a Metal3 pad, which carries the port where a net is given."""
    left, right = mirrored(side, x - 0.13, x + 0.13)
    strip(layout, top, "Cont", side, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box(layout, top, "Metal1", left, y - 0.2, right, y + 0.2)
    strip(layout, top, "Via1", side, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(layout, top, "Metal2", left, y - 0.3, right, y + 0.3)
    strip(layout, top, "Via2", side, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    if net:
        pin(layout, top, "Metal3", left, y - 0.3, right, y + 0.3, net)
    else:
        box(layout, top, "Metal3", left, y - 0.3, right, y + 0.3)


def gate_head(layout, top, side, gates, active_end, y, net=None):
    """Gate fingers joined beyond the active and contacted at y; returns the head's x."""
    head_x = active_end + HEAD_GAP
    for gate in gates:
        strip(layout, top, "GatPoly", side, active_end, gate.bottom, head_x + 0.15, gate.top)
    strip(layout, top, "GatPoly", side, head_x - 0.15, gates[0].bottom, head_x + 0.15, gates[-1].top)
    head(layout, top, side, head_x, y, net)
    return head_x


def to_bar(layout, top, side, ends, start, in_x):
    """Outer strips of a row out to its input bar, joined on Metal1 and dropped to the bar on Metal2."""
    low, high = ends
    for source in ends:
        strip(layout, top, "Metal1", side, start - 0.01, source.bottom, in_x + IN_WIDTH, source.top)
    strip(layout, top, "Metal1", side, in_x, low.bottom, in_x + IN_WIDTH, high.top)
    for bottom in (low.bottom + 0.05, high.top - 0.24):
        strip(layout, top, "Via1", side, in_x + 0.055, bottom, in_x + 0.245, bottom + 0.19)


def switch(layout, top, device, side, y, in_x, gate_net):
    """One folded switch: drain to the mux strip, gates to a head, sources to the input bar."""
    parameters = SWITCHES[device]
    active_end = ACTIVE_X + finger(parameters)
    strips, gates = turned(layout, top, device, parameters, active_end, y, side)
    source_low, drain, source_high = strips

    # drain out to the mux strip
    strip(layout, top, "Metal1", side, MUX_HALF - 0.01, drain.bottom, ACTIVE_X + 0.01, drain.top)

    head_x = gate_head(layout, top, side, gates, active_end, drain.center().y, gate_net)
    to_bar(layout, top, side, (source_low, source_high), active_end, in_x)
    return drain, (source_low, source_high), (head_x, drain.center().y)


def dummy(layout, top, device, parameters, side, y, in_x):
    """A pad-side dummy: two fingers whose middle strip is tied back to the outer ones, all on the input."""
    active_end = DUMMY_X + finger(parameters)
    strips, gates = turned(layout, top, device, parameters, active_end, y, side)
    low, middle, high = strips

    # middle strip tied to the outer ones before the active, away from the mux strip
    for area in strips:
        strip(layout, top, "Metal1", side, DUMMY_X - TIE_X, area.bottom, DUMMY_X + 0.01, area.top)
    strip(layout, top, "Metal1", side, DUMMY_X - TIE_X, low.bottom, DUMMY_X - TIE_X + 0.3, high.top)

    head_x = gate_head(layout, top, side, gates, active_end, middle.center().y)
    to_bar(layout, top, side, (low, high), active_end, in_x)
    return (low, high), (head_x, middle.center().y)


def break_dummy(layout, top, device, parameters, y, net):
    """A break dummy centred on the mux strip, its head to the right; returns its strips, the lower first."""
    active_end = finger(parameters) / 2
    strips, gates = turned(layout, top, device, parameters, active_end, y, 1)
    gate_head(layout, top, 1, gates, active_end, gates[0].center().y, net)
    return strips


def second_end(layout, top, area):
    """A dummy's second end out to the left under its bridge, with a via pad."""
    y = area.center().y
    box(layout, top, "Metal1", SECOND_X - 0.145, area.bottom, area.left + 0.01, area.top)
    box(layout, top, "Metal1", SECOND_X - 0.145, y - 0.145, SECOND_X + 0.145, y + 0.145)
    box(layout, top, "Via1", SECOND_X - 0.095, y - 0.095, SECOND_X + 0.095, y + 0.095)
    return y


def link(layout, top, mux_end, second):
    """The rsil between MUX and the dummies' second ends, left of the nmos dummy, a head level with each end."""
    x = SECOND_X - 0.145 - 0.18 - 0.5
    middle = (mux_end.center().y + second.center().y) / 2
    length = float(LINK["l"][:-1])
    kit.place(layout, top, "rsil", x, middle - length / 2, **LINK)
    heads = sorted((middle - length / 2 - 0.2, middle + length / 2 + 0.2))
    for area, level in zip(sorted((mux_end, second), key=lambda end: end.bottom), heads):
        box(layout, top, "Metal1", x + 0.02, min(area.bottom, level - 0.13), x + 0.48, max(area.top, level + 0.13))
        box(layout, top, "Metal1", x + 0.02, area.bottom, area.left + 0.01, area.top)


def track(layout, top, side, x, ends):
    """An enable carried between the rows on Metal4, from a head at each end along Metal3."""
    for head_x, y in ends:
        strip(layout, top, "Metal3", side, head_x - 0.13, y - TRACK_HALF, x + TRACK_HALF + 0.05, y + TRACK_HALF)
        strip(layout, top, "Via3", side, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    levels = [y for _, y in ends]
    strip(layout, top, "Metal4", side, x - TRACK_HALF, min(levels) - TRACK_HALF - 0.05,
          x + TRACK_HALF, max(levels) + TRACK_HALF + 0.05)


def stack(low, spans):
    """Bottom edges of rows of the given spans stacked upward from low."""
    levels = []
    for height in spans:
        levels.append(low)
        low += height + ROW_GAP
    return levels


def draw(name, channels, path, dummies=DUMMIES, breaks=BREAK):
    """Half the gates on each side of the mux strip. On each side the inner channel lies nearest the other
    device type, so each input bar nests inside the next one out. The dummies' rows lie beyond the switches'
    in the same order, so the mux strip passes none of them, and the break dummy sits on the strip next to
    the rings between the rows."""
    per_side = channels // 2
    sides = {-1: tuple(range(per_side)), 1: tuple(range(per_side, channels))}
    in_x = [TRACK_X + 2 * per_side * TRACK_PITCH + index * IN_PITCH for index in range(per_side)]
    ring_x = in_x[-1] + IN_WIDTH + IN_CLEARANCE
    layout, top = kit.new_layout(name)
    spans = {group: {device: span(layout, device, table[device]) for device in table}
             for group, table in (("switch", SWITCHES), ("dummy", dummies), ("break", breaks))}

    # nmos rows from the bottom: dummies, then switches, outer channel first, and the break dummy
    nmos_order = [(kind, index) for kind in ("dummy", "switch") for index in reversed(range(per_side))]
    nmos_order.append(("break", None))
    nmos_levels = stack(RING + RING_GAP, [spans[kind]["nmosHV"] for kind, _ in nmos_order])
    nmos_rows = dict(zip(nmos_order, nmos_levels))
    nmos_top = nmos_levels[-1] + spans["break"]["nmosHV"] + RING_GAP + RING
    outer = ring_x + 2 * RING
    nmos_rings = (kit.double_ring(layout, top, "ptap1", (-outer, -2 * RING, outer, nmos_top + 2 * RING)),
                  (-outer, -2 * RING, outer, nmos_top + 2 * RING))

    # pmos rows in one well, mirrored
    well_bottom = nmos_top + 4 * RING + 0.24 + RINGS_APART
    pmos_order = [("break", None)] + [(kind, index) for kind in ("switch", "dummy") for index in range(per_side)]
    pmos_levels = stack(well_bottom + RING + WELL_GAP, [spans[kind]["pmosHV"] for kind, _ in pmos_order])
    pmos_rows = dict(zip(pmos_order, pmos_levels))
    well_top = pmos_levels[-1] + spans["dummy"]["pmosHV"] + WELL_GAP + RING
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
            heads = {}
            for device, rows, gate, inverse in (("nmosHV", nmos_rows, "EN", "ENB"), ("pmosHV", pmos_rows, "ENB", "EN")):
                drain, sources, heads[gate] = switch(layout, top, device, side, rows[("switch", index)],
                                                     in_x[index], f"{gate}{channel}")
                mux[device].append(drain)
                strips, heads[inverse + "_dummy"] = dummy(layout, top, device, dummies[device], side,
                                                          rows[("dummy", index)], in_x[index])
                ends.setdefault(index, []).extend(area for pair in (sources, strips) for area in pair)

            # each enable reaches the other row's dummy on its own track
            for offset, gate in enumerate(("EN", "ENB")):
                x = TRACK_X + (2 * index + offset) * TRACK_PITCH
                track(layout, top, side, x, (heads[gate], heads[gate + "_dummy"]))

        # input bars over both rings
        for index, areas in ends.items():
            left, right = mirrored(side, in_x[index], in_x[index] + IN_WIDTH)
            box(layout, top, "Metal2", left, min(area.bottom for area in areas), right, max(area.top for area in areas))
            pin(layout, top, "Metal2", left, nmos_top + 0.3, right, well_bottom - 0.3, f"IN{order[index]}")

    # break dummies on the strip next to the rings: each one's end toward the switches is MUX, and the ends
    # toward the rings reach MUX through one rsil, because Magic books a net's whole Metal1 area as the
    # junction of a device whose two ends share that net
    nmos_mux, nmos_second = break_dummy(layout, top, "nmosHV", breaks["nmosHV"], nmos_rows[("break", None)], "NONE")
    pmos_second, pmos_mux = break_dummy(layout, top, "pmosHV", breaks["pmosHV"], pmos_rows[("break", None)], "NONEB")
    link(layout, top, nmos_mux, nmos_second)
    levels = [second_end(layout, top, area) for area in (nmos_second, pmos_second)]
    box(layout, top, "Metal2", SECOND_X - 0.145, levels[0] - 0.145, SECOND_X + 0.145, levels[1] + 0.145)

    # mux strip: metal1 in each row, metal2 across the rings
    box(layout, top, "Metal1", -MUX_HALF, min(area.bottom for area in mux["nmosHV"]), MUX_HALF, nmos_mux.top + 0.1)
    box(layout, top, "Metal1", -MUX_HALF, pmos_mux.bottom - 0.1, MUX_HALF, max(area.top for area in mux["pmosHV"]))
    bridge_low, bridge_high = nmos_mux.center().y, pmos_mux.center().y
    for level in (bridge_low, bridge_high):
        box(layout, top, "Via1", -0.095, level - 0.095, 0.095, level + 0.095)
    pin(layout, top, "Metal2", -MUX_HALF, bridge_low - 0.145, MUX_HALF, bridge_high + 0.145, "MUX")

    pin(layout, top, "Metal1", -1.0, 0.08, 1.0, RING - 0.08, "VSS")
    pin(layout, top, "Metal1", -1.0, well_top - RING + 0.08, 1.0, well_top - 0.08, "VDD")
    kit.write(layout, path)


if __name__ == "__main__":
    draw("tg_mux4", 4, sys.argv[1])
