import importlib.util
import sys
from pathlib import Path

import kit
from kit import box, pin, ring, write

SCHEMATIC = Path(__file__).resolve().parents[1] / "cells" / "sel_decoder.py"

# (pmos, nmos) sharing each column, left to right: each bit's Schmitt input with its own buffers, then
# decode, lock and gate of each channel side by side, and the drive inverters last.
# the Schmitt outputs are weakly driven, so the two bits are drawn alike and their nets kept off each
# other's tracks: a longer or coupled S0T made one bit lag the other by 2.5 ns at slow, and the
# intermediate code of a two-bit change then outlasted the lock and lifted a third channel's EN
COLUMNS = []
for bit in (0, 1):
    COLUMNS += [(f"MPI{bit}A", f"MNH{bit}"), (f"MPH{bit}", f"MNI{bit}A"), (f"MPI{bit}B", f"MNI{bit}B")]
    COLUMNS += [(f"MP{stage}{bit}", f"MN{stage}{bit}") for stage in "BC"]
for k in range(4):
    COLUMNS += [(f"MPD{k}{half}", f"MND{k}{half}") for half in "AB"]
    COLUMNS += [(f"MPF{k}{link}", f"MNF{k}{link}") for link in "ABC"]
    COLUMNS += [(f"MPG{k}{half}", f"MNG{k}{half}") for half in "AB"]
COLUMNS += [(f"MPE{k}", f"MNE{k}") for k in range(4)]
COLUMNS += [(f"MPN{letter}", f"MNN{letter}") for letter in "ABCD"] + [("MPO", "MNO")]

# devices whose drain is the left strip; every other one has its source there
DRAIN_LEFT = {"MNH0", "MNH1", "MPH0", "MPH1"}

TIE = 1.0
RING_GAP = 1.0      # ring to the nearest device
FAR_GAP = 0.8       # device far edge to its ring
PAD = 0.45          # strip and gate pads beyond the channel edge of the active
BAR_GAP = 0.9       # channel edge of the active to its ring
WELL = 0.62         # NW.e1 and NW.f1 inside ThickGateOx
PITCH = 0.5         # channel tracks on Metal3
STUB = 0.2
STUB_APART = 0.41   # Metal2 stubs closer than this must not meet
EAR = 0.48          # drain strip to the gate contact of a short device
COLUMN_GAP = 0.4
EDGE = 1.0          # pin length at the cell's edges
LANDING = 0.74
OUTPUT_APART = 2    # tracks between EN or ENB lines of two channels: 12 fF beside a held EN lifted it 0.15 V
INPUTS = ("S0", "S1")
OUTPUTS = tuple(f"EN{k}" for k in range(4)) + tuple(f"ENB{k}" for k in range(4)) + ("NONE", "NONEB")


def schematic_devices(schematic=SCHEMATIC, drain_left=DRAIN_LEFT):
    spec = importlib.util.spec_from_file_location("sel_decoder_cell", schematic)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    table = {}
    for name, kind, drain, gate, source, (width, length), _ in module.devices():
        left, right = (drain, source) if name in drain_left else (source, drain)
        table[name] = {"kind": kind, "left": left, "right": right, "gate": gate, "w": width, "l": length}
    return table


class Terminal:
    def __init__(self, net, x, side, through=False):
        self.net, self.x, self.side, self.through = net, x, side, through


def strip_x(device, x0):
    return {"left": x0 + 0.15, "right": x0 + device["l"] + 0.53}


def gate_x(device, x0, side):
    """Gate contact: an ear past the drain strip for a short gate, off the middle of a long one."""
    if device["l"] < 2:
        return x0 + device["l"] + 0.53 + EAR
    return x0 + 0.34 + device["l"] / 2 + side * device["l"] / 6


def column_width(devices):
    reach = [device["l"] + 0.53 + (EAR + 0.15 if device["l"] < 2 else 0.13) for device in devices]
    return max(reach + [device["l"] + 0.68 for device in devices]) + COLUMN_GAP


def terminals(device, x0, side):
    """Channel terminals of one transistor; side is +1 for an nmos below the channel, -1 for a pmos above."""
    rail = "VSS" if side > 0 else "VDD"
    ends = [(device[end], x) for end, x in strip_x(device, x0).items() if device[end] != rail]
    ends.append((device["gate"], gate_x(device, x0, side)))
    return [Terminal(net, x, side, through=net in ("VDD", "VSS")) for net, x in ends]


def draw_device(layout, top, device, x0, edge, side, rail_edge):
    width, length = device["w"], device["l"]
    name = "nmosHV" if device["kind"] == "n" else "pmosHV"
    bottom = edge - width if side > 0 else edge
    kit.place(layout, top, name, x0, bottom, w=f"{width}u", l=f"{length}u", ng=1)
    far = bottom if side > 0 else bottom + width
    pad_y = edge + side * PAD

    # source and drain strips: the rail's to the far ring, the others to a pad at the channel
    rail = "VSS" if side > 0 else "VDD"
    for end, x in strip_x(device, x0).items():
        if device[end] == rail:
            box(layout, top, "Metal1", x - 0.08, min(far, rail_edge), x + 0.08, max(far, rail_edge))
            continue
        box(layout, top, "Metal1", x - 0.08, min(edge, pad_y), x + 0.08, max(edge, pad_y))
        box(layout, top, "Metal1", x - 0.13, pad_y - 0.16, x + 0.13, pad_y + 0.16)

    # gate contact
    x = gate_x(device, x0, side)
    gate_left = x0 + 0.34
    poly_end = edge + side * 0.18
    if length < 2:
        box(layout, top, "GatPoly", gate_left, min(poly_end, pad_y), gate_left + length, max(poly_end, pad_y))
        box(layout, top, "GatPoly", gate_left, pad_y - 0.15, x + 0.15, pad_y + 0.15)
    else:
        box(layout, top, "GatPoly", x - 0.15, min(poly_end, pad_y - 0.15), x + 0.15, max(poly_end, pad_y + 0.15))
    box(layout, top, "Cont", x - 0.08, pad_y - 0.08, x + 0.08, pad_y + 0.08)
    box(layout, top, "Metal1", x - 0.15, pad_y - 0.16, x + 0.15, pad_y + 0.16)


def order_tracks(terminals, left, right, inputs=INPUTS, outputs=OUTPUTS):
    """Nets on channel tracks from the top down, by the left-edge rule under the stubs' vertical constraints."""
    spans = {}
    for terminal in terminals:
        if terminal.through:
            continue
        low, high = spans.get(terminal.net, (terminal.x, terminal.x))
        spans[terminal.net] = (min(low, terminal.x), max(high, terminal.x))
    for net in inputs:
        spans[net] = (left, spans[net][1])
    for net in outputs:
        spans[net] = (spans[net][0], right)

    above = {net: set() for net in spans}
    for upper in terminals:
        for lower in terminals:
            if upper.side < 0 < lower.side and abs(upper.x - lower.x) < STUB_APART and upper.net != lower.net:
                if upper.through or lower.through:
                    raise ValueError(f"a rail stub of {upper.net} or {lower.net} meets another at x = {upper.x:.2f}")
                above[lower.net].add(upper.net)

    def family(net):
        """Nets kept apart from their kind of another channel or bit: the outputs on Metal4, the select bits."""
        if net in outputs:
            return "output", net[-1] if net[-1].isdigit() else "none", OUTPUT_APART
        if net[0] == "S" and net[1].isdigit():
            return "select", net[1], 1
        return None

    def crowded(net, tracks):
        kind, member, apart = family(net)
        low, high = spans[net]
        for track in tracks[-apart:]:
            for other in track:
                near = family(other)
                if near and near[:2] != (kind, member) and near[0] == kind and spans[other][0] < high + 1 \
                        and spans[other][1] > low - 1:
                    return True
        return False

    tracks, placed = [], set()
    while len(placed) < len(spans):
        ready = sorted((net for net in spans if net not in placed and above[net] <= placed), key=lambda n: spans[n])
        track, end, waiting = [], -float("inf"), False
        for net in ready:
            if family(net) and crowded(net, tracks):
                waiting = True
                continue
            if spans[net][0] - 0.145 >= end + 0.21:
                track.append(net)
                end = max(spans[net][1], spans[net][0] + 0.5) + 0.145
        if not track and not waiting:
            raise ValueError(f"cyclic stub constraints among {sorted(set(spans) - placed)}")
        tracks.append(track)
        placed.update(track)
    return tracks, spans


def main(path, name="sel_decoder", schematic=SCHEMATIC, order=COLUMNS, drain_left=DRAIN_LEFT, inputs=INPUTS,
         outputs=OUTPUTS):
    devices = schematic_devices(schematic, drain_left)
    layout, top = kit.new_layout(name)

    # columns and their channel terminals, which alone decide the tracks
    x = TIE + RING_GAP
    columns, found = [], []
    for pmos, nmos in order:
        columns.append((x, devices[pmos], devices[nmos]))
        found += terminals(devices[pmos], x, -1) + terminals(devices[nmos], x, 1)
        x += column_width([devices[pmos], devices[nmos]])
    right = x - COLUMN_GAP + RING_GAP + TIE
    tracks, spans = order_tracks(found, -WELL + 0.145, right + WELL - 0.145, inputs, outputs)

    # rows: nmos actives hang from n_edge, pmos actives stand on p_edge, the tracks between
    n_width = max(nmos["w"] for _, _, nmos in columns)
    p_width = max(pmos["w"] for _, pmos, _ in columns)
    n_edge = TIE + FAR_GAP + n_width
    n_pad = n_edge + PAD
    p_pad = max(n_pad + PITCH * (len(tracks) + 1), n_edge + 2 * (BAR_GAP + TIE + WELL) - PAD)
    p_edge = p_pad + PAD
    level = {net: p_pad - PITCH * (index + 1) for index, track in enumerate(tracks) for net in track}

    # tie rings: P+ round the nmos row, N+ round the pmos row in one NWell
    n_ring = (0.0, 0.0, right, n_edge + BAR_GAP + TIE)
    p_ring = (0.0, p_edge - BAR_GAP - TIE, right, p_edge + p_width + FAR_GAP + TIE)
    ring(layout, top, "ptap1", *n_ring, width=TIE)
    ring(layout, top, "ntap1", *p_ring, width=TIE)
    box(layout, top, "NWell", -WELL, p_ring[1] - WELL, right + WELL, p_ring[3] + WELL)
    box(layout, top, "ThickGateOx", -WELL, -WELL, right + WELL, p_ring[3] + WELL)

    for x0, pmos, nmos in columns:
        draw_device(layout, top, nmos, x0, n_edge, 1, TIE - 0.2)
        draw_device(layout, top, pmos, x0, p_edge, -1, p_ring[3] - TIE + 0.2)

    # one implant over the pmos row, so no two devices' pSD lie closer than pSD.b
    box(layout, top, "pSD", columns[0][0] - 0.18, p_edge - 0.4, right - TIE - RING_GAP + 0.18,
        p_edge + p_width + 0.4)

    # stubs on Metal2 from each pad to its track, or to the inner bar of its rail's ring
    ties = {"VSS": n_ring[3] - TIE / 2, "VDD": p_ring[1] + TIE / 2}
    landed, landings = [], []
    for terminal in found:
        pad_y = n_pad if terminal.side > 0 else p_pad
        end = ties[terminal.net] if terminal.through else level[terminal.net]
        box(layout, top, "Metal2", terminal.x - STUB / 2, min(pad_y, end) - 0.145, terminal.x + STUB / 2,
            max(pad_y, end) + 0.145)
        box(layout, top, "Via1", terminal.x - 0.095, pad_y - 0.095, terminal.x + 0.095, pad_y + 0.095)

        # a pmos and an nmos stub of one net a few tens of nm apart share one cut
        if any(net == terminal.net and abs(x - terminal.x) < STUB_APART for net, x in landed):
            continue
        landed.append((terminal.net, terminal.x))
        cuts = ["Via1"] if terminal.through else ["Via2", "Via3"] if terminal.net in outputs else ["Via2"]
        for cut in cuts:
            box(layout, top, cut, terminal.x - 0.095, end - 0.095, terminal.x + 0.095, end + 0.095)
        if terminal.net in outputs:
            low, high = spans[terminal.net]
            left = min(max(terminal.x - LANDING / 2, low - 0.145), max(high, low + 0.5) + 0.145 - LANDING)
            landings.append((terminal.net, end, left))

    # Metal3 landings of the stacked cuts, long enough for Mn.d, within the net's own span, and
    # joined where they would stand closer than Mn.b
    joined = []
    for net, y, left in sorted(landings):
        if joined and joined[-1][:2] == [net, y] and left < joined[-1][3] + 0.21:
            joined[-1][3] = max(joined[-1][3], left + LANDING)
        else:
            joined.append([net, y, left, left + LANDING])
    for _, y, left, right_end in joined:
        box(layout, top, "Metal3", left, y - STUB / 2, right_end, y + STUB / 2)

    # tracks on Metal3, but EN and ENB on Metal4 of their own, out to Metal3 pins at the edge toward the mux
    for net, (low, high) in spans.items():
        y = level[net]
        metal = "Metal4" if net in outputs else "Metal3"
        box(layout, top, metal, low - 0.145, y - STUB / 2, max(high, low + 0.5) + 0.145, y + STUB / 2)
    for net in inputs:
        pin(layout, top, "Metal3", -WELL, level[net] - STUB / 2, -WELL + EDGE, level[net] + STUB / 2, net)
    for net in outputs:
        y = level[net]
        pin(layout, top, "Metal3", right + WELL - EDGE, y - STUB / 2, right + WELL, y + STUB / 2, net)
        box(layout, top, "Via3", right + WELL - 0.29, y - 0.095, right + WELL - 0.1, y + 0.095)

    # rails on the rings' outer bars
    pin(layout, top, "Metal1", 0.08, 0.08, right - 0.08, TIE - 0.08, "VSS")
    pin(layout, top, "Metal1", 0.08, p_ring[3] - TIE + 0.08, right - 0.08, p_ring[3] - 0.08, "VDD")
    write(layout, path)


if __name__ == "__main__":
    main(sys.argv[1])
