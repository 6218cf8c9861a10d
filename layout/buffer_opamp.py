import sys
from collections import defaultdict

import kit
import units
from kit import box, pin, ring, write
from units import HEAD, LANE, PITCH, RING, gate_contact, lane, stack, via

PAIR = {"w": "12u", "l": "1.5u", "ng": 1}
CASCODE = {"w": "12u", "l": "1u", "ng": 1}
LOAD = {"w": "15u", "l": "1.5u", "ng": 1}
SECOND = {"w": "30u", "l": "1.5u", "ng": 2}
DIODE = {"w": "0.3u", "l": "40u", "ng": 1}
WEAK_DIODE = {"w": "2u", "l": "2u", "ng": 1}

# columns of the pair, cascode and load rows, dummies at both ends
LOWER_PAIR = [None, "B", "A", "A", "B", None]
UPPER_PAIR = [None, "A", "B", "B", "A", None]
CASCODES = [None, "A", "B", "B", "A", None]
LOADS = [None, "A", "B", "B", "A", None]
PAIR_NETS = {"A": ("INN", "C1"), "B": ("INP", "C2")}

# unit row, left to right
UNITS = [None] + ["TAIL"] * 4 + ["C1"] * 2 + ["PB"] + ["C2"] * 2 + ["OUT"] * 5 + [None]
UNITS_X = -6.0

# main ring (pair and cascodes): bus tracks and active edges, bottom to top
MAIN = (-4.0, 0.0, 21.2, 50.0)
BELOW_PAIR = {"C2": 1.9, "C1": 2.7, "TAIL": 3.5}
LOWER_Y = 4.2
INPUTS = {"INN": 17.1, "INP": 17.9}
UPPER_Y = 18.8
ABOVE_PAIR = {"TAIL": 31.5, "C1": 32.3, "C2": 33.1}
CASCODE_Y = 33.8
ABOVE_CASCODE = {"VCN": 46.7, "N1": 47.5, "X": 48.3}
TAIL_X, C1_X, C2_X = -1.0, -2.0, 18.4

# well ring (load, second stage, cascode bias)
WELL = (-12.8, 51.4, 28.86, 71.7)
WELL_MARGIN = 0.62
BELOW_LOAD = {"X": 53.2, "VCN": 53.2, "N1": 54.0, "PB": 54.0}
LOAD_Y = 54.9
SECOND_X = 23.0
SOURCE_X, MIRROR_X = -11.0, -5.5
PB_X, VCN_X = -5.0, -6.0
N1_LINK_X, X_LINK_X = 6.0, 10.0

# unit row and its ring
UNIT_Y = -8.98
UNIT_RING = units.row_ring(UNITS_X, len(UNITS), UNIT_Y)
BAR_Y = UNIT_Y + units.ALONG + units.DRAIN_BAR
PB_JOG_Y = -1.0

# long diode ring
DIODE_RING = (-8.3, -19.5, 43.0, -12.48)
DIODE_X, WEAK_X = -6.5, 37.0
UPPER_DIODE_Y, WEAK_Y = -14.98, -17.5

# Miller capacitor: C2 on the top plate, OUT on the bottom plate
CAP_X, CAP_Y = 23.3, 1.0
CAP_WIDTH, CAP_LENGTH = 36.0, 36.0
C2_TAP_Y = 20.0
OUT_TAP_X = 26.0


class Buses:
    """Metal2 buses drawn last, each as long as the lanes and links that land on it."""

    def __init__(self):
        self.taps = defaultdict(list)

    def land(self, net, y, x):
        self.taps[net, y].append(x)

    def draw(self, layout, top):
        for (net, y), xs in self.taps.items():
            units.bus(layout, top, min(xs) - 0.25, max(xs) + 0.25, y)


def finger(layout, top, device, parameters, x, y):
    placed = units.device(layout, top, device, x, y, **parameters)
    return placed, placed["active"]


def head(layout, top, gate, active, side, x):
    """Poly from the gate's end to a contact at x beyond the active edge on side (+1 above, -1 below)."""
    edge = active.top if side > 0 else active.bottom
    centre = edge + side * units.HEAD
    reach = edge + side * (units.HEAD + 0.15)
    box(layout, top, "GatPoly", gate.left, min(edge, reach), gate.right, max(edge, reach))
    gate_contact(layout, top, x, centre)
    return centre


def strap(layout, top, buses, strip, active, side, net, y):
    x = strip.center().x
    lane(layout, top, x, active.top if side > 0 else active.bottom, y)
    buses.land(net, y, x)


def finger_dummy(layout, top, device, parameters, x, y, gate_side, rail_edge=None, rail_side=0):
    """A unit with gate, source and drain on one Metal1 plate, which runs sideways to rail_edge or up to it."""
    placed, active = finger(layout, top, device, parameters, x, y)
    gate = placed["gates"][0]
    centre = head(layout, top, gate, active, gate_side, gate.center().x)
    low, high = min(active.bottom, centre - LANE / 2), max(active.top, centre + LANE / 2)
    box(layout, top, "Metal1", active.left + 0.01, low, active.right - 0.01, high)
    if rail_side:
        left, right = sorted((rail_edge, active.center().x))
        box(layout, top, "Metal1", left, active.bottom, right, active.top)
    else:
        box(layout, top, "Metal1", active.left + 0.01, high, active.right - 0.01, rail_edge)
    return active


def pair_row(layout, top, buses, columns, y, gate_side, gate_offset, strap_side, straps):
    for column, kind in enumerate(columns):
        x = column * PITCH
        if kind is None:
            rail = MAIN[0] + 0.5 if column == 0 else MAIN[2] - 0.5
            finger_dummy(layout, top, "nmosHV", PAIR, x, y, gate_side, rail, -1 if column == 0 else 1)
            continue
        gate_net, drain_net = PAIR_NETS[kind]
        placed, active = finger(layout, top, "nmosHV", PAIR, x, y)
        gate = placed["gates"][0]
        lane_x = gate.left + gate_offset
        centre = head(layout, top, gate, active, gate_side, lane_x)
        lane(layout, top, lane_x, centre, INPUTS[gate_net])
        buses.land(gate_net, INPUTS[gate_net], lane_x)
        source, drain = placed["strips"]
        strap(layout, top, buses, source, active, strap_side, "TAIL", straps["TAIL"])
        strap(layout, top, buses, drain, active, strap_side, drain_net, straps[drain_net])


def main_ring(layout, top, buses):
    ring(layout, top, "ptap1", *MAIN, width=RING)

    # both pair rows bring their gates into the band between them, so each contacts its poly at its own end
    pair_row(layout, top, buses, LOWER_PAIR, LOWER_Y, 1, 0.26, -1, BELOW_PAIR)
    pair_row(layout, top, buses, UPPER_PAIR, UPPER_Y, -1, 1.24, 1, ABOVE_PAIR)

    # cascodes over the pair in the same order
    for column, kind in enumerate(CASCODES):
        x = column * PITCH
        if kind is None:
            rail = MAIN[0] + 0.5 if column == 0 else MAIN[2] - 0.5
            finger_dummy(layout, top, "nmosHV", CASCODE, x, CASCODE_Y, 1, rail, -1 if column == 0 else 1)
            continue
        source_net, drain_net = ("C1", "N1") if kind == "A" else ("C2", "X")
        placed, active = finger(layout, top, "nmosHV", CASCODE, x, CASCODE_Y)
        gate = placed["gates"][0]
        centre = head(layout, top, gate, active, 1, gate.center().x)
        lane(layout, top, gate.center().x, centre, ABOVE_CASCODE["VCN"])
        buses.land("VCN", ABOVE_CASCODE["VCN"], gate.center().x)
        source, drain = placed["strips"]
        strap(layout, top, buses, source, active, -1, source_net, ABOVE_PAIR[source_net])
        strap(layout, top, buses, drain, active, 1, drain_net, ABOVE_CASCODE[drain_net])

    # tail and cascode sources joined beside the pair
    for net, x in (("TAIL", TAIL_X), ("C1", C1_X), ("C2", C2_X)):
        for tracks in (BELOW_PAIR, ABOVE_PAIR):
            via(layout, top, "Via2", x, tracks[net])
            buses.land(net, tracks[net], x)
    box(layout, top, "Metal3", C1_X - 0.25, BELOW_PAIR["C1"] - 0.25, C1_X + 0.25, ABOVE_PAIR["C1"] + 0.25)


def well_ring(layout, top, buses):
    ring(layout, top, "ntap1", *WELL, width=RING)
    left, bottom, right, top_edge = WELL
    box(layout, top, "NWell", left - WELL_MARGIN, bottom - WELL_MARGIN, right + WELL_MARGIN, top_edge + WELL_MARGIN)
    rail = top_edge - RING + 0.08

    # mirror load under the pair's centroid
    for column, kind in enumerate(LOADS):
        x = column * PITCH
        if kind is None:
            finger_dummy(layout, top, "pmosHV", LOAD, x, LOAD_Y, -1, rail)
            continue
        well_finger(layout, top, buses, LOAD, x, rail, "N1", "N1" if kind == "A" else "X")

    # second stage: both gates on one poly bar, contacted on the left finger
    placed, active = finger(layout, top, "pmosHV", SECOND, SECOND_X, LOAD_Y)
    gates = placed["gates"]
    box(layout, top, "GatPoly", gates[0].left, active.bottom - units.HEAD - 0.15, gates[1].right, gates[0].bottom)
    centre = active.bottom - units.HEAD
    gate_contact(layout, top, gates[0].center().x, centre)
    lane(layout, top, gates[0].center().x, centre, BELOW_LOAD["X"])
    buses.land("X", BELOW_LOAD["X"], gates[0].center().x)
    low, drain, high = placed["strips"]
    for source in (low, high):
        lane_to_rail(layout, top, source, active, rail)
    drain_x = drain.center().x
    box(layout, top, "Metal1", drain_x - LANE / 2, BELOW_LOAD["N1"], drain_x + LANE / 2, active.bottom)
    stack(layout, top, drain_x, BELOW_LOAD["N1"], "Metal1", "Metal5")
    box(layout, top, "Metal5", drain_x - 0.4, CAP_Y + CAP_LENGTH, drain_x + 0.4, BELOW_LOAD["N1"] + 0.25)

    # cascode bias: a diode-connected source and its half-width mirror
    for x, parameters, drain_net in ((SOURCE_X, {"w": "12u", "l": "1u", "ng": 1}, "PB"),
                                     (MIRROR_X, {"w": "6u", "l": "1u", "ng": 1}, "VCN")):
        well_finger(layout, top, buses, parameters, x, rail, "PB", drain_net)

    # first stage's outputs down to the cascodes' drains
    for net, x in (("N1", N1_LINK_X), ("X", X_LINK_X)):
        box(layout, top, "Metal3", x - 0.25, ABOVE_CASCODE[net] - 0.25, x + 0.25, BELOW_LOAD[net] + 0.25)
        for y in (ABOVE_CASCODE[net], BELOW_LOAD[net]):
            via(layout, top, "Via2", x, y)
            buses.land(net, y, x)


def well_finger(layout, top, buses, parameters, x, rail, gate_net, drain_net):
    """One PMOS finger of the well row: gate down to its bus, source up to the rail, drain strapped to its bus."""
    placed, active = finger(layout, top, "pmosHV", parameters, x, LOAD_Y)
    gate = placed["gates"][0]
    centre = head(layout, top, gate, active, -1, gate.center().x)
    lane(layout, top, gate.center().x, centre, BELOW_LOAD[gate_net])
    buses.land(gate_net, BELOW_LOAD[gate_net], gate.center().x)
    source, drain = placed["strips"]
    lane_to_rail(layout, top, source, active, rail)
    strap(layout, top, buses, drain, active, -1, drain_net, BELOW_LOAD[drain_net])


def lane_to_rail(layout, top, strip, active, rail):
    x = strip.center().x
    box(layout, top, "Metal1", x - LANE / 2, active.top, x + LANE / 2, rail + 0.1)


def unit_row(layout, top):
    ring(layout, top, "ptap1", *UNIT_RING, width=RING)
    left_frame, right_frame = UNIT_RING[0] + 0.5, UNIT_RING[2] - 0.5
    bottom_frame = UNIT_RING[1] + RING - 0.08
    placed = []
    for index, net in enumerate(UNITS):
        x = UNITS_X + index * PITCH
        if net is None:
            side = -1 if index == 0 else 1
            units.unit_dummy(layout, top, x, UNIT_Y, side, left_frame if side < 0 else right_frame)
            continue
        unit = units.unit(layout, top, x, UNIT_Y)
        active = unit["active"]
        source, drain = unit["strips"]
        box(layout, top, "Metal1", active.left, bottom_frame - 0.1, active.right, source.top)
        middle = active.center().x
        box(layout, top, "Metal1", middle - 0.25, drain.bottom, middle + 0.25, BAR_Y + 0.15)
        via(layout, top, "Via1", middle, BAR_Y)
        placed.append((net, unit))

    # one poly band over every gate, contacted in each gap
    first, last = placed[0][1], placed[-1][1]
    gate_low = min(gate.bottom for gate in first["gates"])
    gate_high = max(gate.top for gate in first["gates"])
    band_left = min(gate.left for gate in first["gates"])
    band_right = max(gate.right for gate in last["gates"])
    box(layout, top, "GatPoly", band_left, gate_low, band_right, gate_high)
    middle = (gate_low + gate_high) / 2
    for (_, left), (_, right) in zip(placed, placed[1:]):
        gate_contact(layout, top, (left["active"].right + right["active"].left) / 2, middle)
    pin(layout, top, "Metal1", first["active"].left, middle - 0.15, last["active"].right, middle + 0.15, "VBN")

    # drain bars, one for each net
    groups = defaultdict(list)
    for net, unit in placed:
        groups[net].append(unit["active"])
    for net, actives in groups.items():
        units.bus(layout, top, actives[0].left, actives[-1].right, BAR_Y)
    return groups


def diodes(layout, top):
    """Cascode gate's diode stack: the long strong device over a short weak one, each with its own gate."""
    ring(layout, top, "ptap1", *DIODE_RING, width=RING)
    upper = units.device(layout, top, "nmosHV", DIODE_X, UPPER_DIODE_Y, **DIODE)
    lower = units.device(layout, top, "nmosHV", WEAK_X, WEAK_Y, **WEAK_DIODE)

    # VCN: the long device's left strip and its gate, contacted below its left end
    gate_left = upper["gates"][0].left
    contact_y = upper["active"].bottom - 0.5
    box(layout, top, "GatPoly", gate_left, contact_y - 0.15, gate_left + 1.0, upper["gates"][0].bottom)
    gate_contact(layout, top, gate_left + 0.5, contact_y)
    upper_drain = upper["strips"][0]
    box(layout, top, "Metal1", upper_drain.left - 0.02, contact_y - LANE / 2, gate_left + 0.5 + LANE / 2,
        upper["active"].top + 0.75)
    stack(layout, top, VCN_X, upper["active"].top + 0.5, "Metal1", "Metal3")

    # VD: the long device's right strip, the weak device's left strip and its gate, contacted above
    joint, weak_drain, weak_source = upper["strips"][1], lower["strips"][0], lower["strips"][1]
    box(layout, top, "Metal1", joint.left, upper["active"].bottom, weak_drain.right, upper["active"].top)
    box(layout, top, "Metal1", weak_drain.left, weak_drain.bottom, weak_drain.right, upper["active"].top)
    gate = lower["gates"][0]
    weak_contact_y = lower["active"].top + HEAD
    box(layout, top, "GatPoly", gate.left, gate.top - 0.1, gate.right, weak_contact_y + 0.15)
    gate_contact(layout, top, gate.center().x, weak_contact_y)
    box(layout, top, "Metal1", weak_drain.left, weak_contact_y - LANE / 2, gate.center().x + LANE / 2,
        weak_contact_y + LANE / 2)

    # VSS: the weak device's right strip out to the ring
    box(layout, top, "Metal1", weak_source.left, weak_source.bottom, DIODE_RING[2] - 0.5, weak_source.top)


def main(path):
    layout, top = kit.new_layout("buffer_opamp")
    buses = Buses()
    main_ring(layout, top, buses)
    well_ring(layout, top, buses)
    groups = unit_row(layout, top)
    diodes(layout, top)

    # Miller capacitor beside the pair
    kit.place(layout, top, "cmim", CAP_X, CAP_Y, w=f"{CAP_WIDTH:g}u", l=f"{CAP_LENGTH:g}u")
    stack(layout, top, C2_X, C2_TAP_Y, "Metal3", "Metal5", size=1.0)
    box(layout, top, "TopVia1", C2_X - 0.21, C2_TAP_Y - 0.21, C2_X + 0.21, C2_TAP_Y + 0.21)
    box(layout, top, "TopMetal1", C2_X - 0.7, C2_TAP_Y - 0.82, CAP_X + 1.0, C2_TAP_Y + 0.82)
    box(layout, top, "Metal5", OUT_TAP_X - 0.4, BAR_Y, OUT_TAP_X + 0.4, CAP_Y)
    stack(layout, top, OUT_TAP_X, BAR_Y, "Metal2", "Metal5")

    # links of the pair's nets down to the unit row; C2 and TAIL carry on from beside the pair
    box(layout, top, "Metal3", TAIL_X - 0.25, BAR_Y - 0.25, TAIL_X + 0.25, ABOVE_PAIR["TAIL"] + 0.25)
    box(layout, top, "Metal3", C2_X - 0.25, BAR_Y - 0.25, C2_X + 0.25, ABOVE_PAIR["C2"] + 0.25)
    c1_x = groups["C1"][0].right + 0.5
    box(layout, top, "Metal3", c1_x - 0.25, BAR_Y - 0.25, c1_x + 0.25, BELOW_PAIR["C1"] + 0.25)
    via(layout, top, "Via2", c1_x, BELOW_PAIR["C1"])
    buses.land("C1", BELOW_PAIR["C1"], c1_x)
    for x in (TAIL_X, C2_X, c1_x):
        via(layout, top, "Via2", x, BAR_Y)

    # cascode bias nets down the left side: PB to its unit, VCN to the cascode gates and the diode
    pb = groups["PB"][0].center().x
    box(layout, top, "Metal3", PB_X - 0.25, PB_JOG_Y - 0.25, PB_X + 0.25, BELOW_LOAD["PB"] + 0.25)
    via(layout, top, "Via2", PB_X, BELOW_LOAD["PB"])
    buses.land("PB", BELOW_LOAD["PB"], PB_X)
    via(layout, top, "Via2", PB_X, PB_JOG_Y)
    units.bus(layout, top, PB_X - 0.25, pb + 0.2, PB_JOG_Y)
    box(layout, top, "Metal2", pb - 0.2, BAR_Y, pb + 0.2, PB_JOG_Y)
    lowest = UPPER_DIODE_Y + 0.3 + 0.5
    box(layout, top, "Metal3", VCN_X - 0.25, lowest - 0.25, VCN_X + 0.25, BELOW_LOAD["VCN"] + 0.25)
    for y in (BELOW_LOAD["VCN"], ABOVE_CASCODE["VCN"]):
        via(layout, top, "Via2", VCN_X, y)
        buses.land("VCN", y, VCN_X)
    buses.draw(layout, top)

    # one ground: every ptap ring joined on Metal1
    for left, right, bottom, top_edge in ((MAIN[0], MAIN[0] + RING, UNIT_RING[3], MAIN[1]),
                                          (MAIN[2] - RING, MAIN[2], UNIT_RING[3], MAIN[1]),
                                          (0.0, RING, DIODE_RING[3], UNIT_RING[1])):
        box(layout, top, "Metal1", left + 0.08, bottom - 0.1, right - 0.08, top_edge + 0.1)

    box(layout, top, "ThickGateOx", WELL[0] - 1.2, DIODE_RING[1] - 0.5, DIODE_RING[2] + 0.5, WELL[3] + 1.2)
    pin(layout, top, "Metal2", 3.0, INPUTS["INN"] - 0.2, 14.0, INPUTS["INN"] + 0.2, "INN")
    pin(layout, top, "Metal2", 3.0, INPUTS["INP"] - 0.2, 14.0, INPUTS["INP"] + 0.2, "INP")
    out = groups["OUT"]
    pin(layout, top, "Metal2", out[0].left, BAR_Y - 0.2, out[-1].right, BAR_Y + 0.2, "OUT")
    pin(layout, top, "Metal1", WELL[0] + 0.08, WELL[3] - RING + 0.08, WELL[2] - 0.08, WELL[3] - 0.08, "VDD")
    pin(layout, top, "Metal1", DIODE_RING[0] + 0.08, DIODE_RING[1] + 0.08, DIODE_RING[2] - 0.08,
        DIODE_RING[1] + RING - 0.08, "VSS")
    write(layout, path)


if __name__ == "__main__":
    main(sys.argv[1])
