#!/usr/bin/env python3
"""Types out benches/switching.sp, benches/padmux8/switching.sp with the argument 8, and
benches/padmux8/switching_halves.sp with the arguments 8 halves."""

import sys
from pathlib import Path

# every directed change between two of the four codes, once each, from code 3 back to code 3
CODES = [3, 0, 1, 0, 2, 0, 3, 1, 2, 1, 3, 2, 3]
RAMP_NS = 10000
PADS_NS = 11000
START_NS = 12000
SLOT_NS = 300
EDGE_NS = 10
# breakpoint grid (spacing in ns, pulses) by channel count. Eight channels take 0.5 ns, which reads every
# event's charge within 0.2 fC and glitch within 1.2 mV of the 0.2 ns grid at tt in half the time points
GRIDS = {4: (0.2, 50), 8: (0.5, 20)}
# solver tolerance by channel count. Eight channels at 1e-3 read charge within 0.04 fC and glitch within
# 2.2 mV of 1e-4 at tt and slow, extracted, in 314 and 463 s against 401 and 598 s in a busier whole run
RELTOL = {4: "1e-4", 8: "1e-3"}
# the eight-input changes between the halves, each channel turned off and on once, where the lock runs through
# the other half's shared gate
HALVES = [7, 0, 4, 1, 5, 2, 6, 3, 7]
# (selected pad, every other pad) in the two rounds
LEVELS = [(0.3, 3.0), (3.0, 0.3)]
LOW, HIGH = 0.3, 3.0

# the channel of each pad count: its netlist, as the deck includes it, and its subcircuit
CHANNELS = {4: ("switching.sp", "../netlist/padmux.spice", "padmux"),
            8: ("padmux8/switching.sp", "../../netlist/padmux8.spice", "padmux8")}
HALVES_DECK = "padmux8/switching_halves.sp"

HEAD = """\
fullswing-padmux switching: break before make over every select change
* typed out by switching_deck.py: change that script, not this deck
.include {include}
.options reltol={reltol} vntol=1e-7 method=gear

* supply ramp and reference
vdd vdd 0 pwl(0 0 {ramp}n {{vdd}})
iref vdd ibias dc 1u

* channel
xdut {pins} out ibias vdd 0 {cell}
cload out 0 5p
{sources}

* pads: each slot sets the selected pad and the others, then changes the code half a slot later
* slots of {slot} ns from {start} ns, code sequence {codes}, {levels}
"""

GRID = """
* breakpoint grid: keeps the step at {grid} ns or less for {span:g} ns from each select edge,
* while tmax stays at 2 ns elsewhere, so the long supply ramp costs little
"""

TAIL = """
.control
save {probes}
tran 0.2n {stop}n {first}n 2n
set wr_singlescale
set wr_vecnames
wrdata switching.txt {probes}
.endc
.end
"""


def bits(channels):
    if channels < 2 or channels & (channels - 1):
        raise ValueError(f"not a power of two: {channels} channels")
    return channels.bit_length() - 1


def sequence(channels):
    """Codes that make every directed change between two channels once, from the last code back to it."""
    if channels == 4:
        return CODES

    # Hierholzer's walk over the complete directed graph, lowest unused change first
    unused = {code: [other for other in range(channels) if other != code] for code in range(channels)}
    stack, walk = [channels - 1], []
    while stack:
        code = stack[-1]
        if unused[code]:
            stack.append(unused[code].pop(0))
        else:
            walk.append(stack.pop())
    return walk[::-1]


def changes(channels, halves=False):
    """(old code, new code, old pad's level, every other pad's level) of each slot.

    Four channels take the walk twice, the old pad low in the first round and high in the second. Eight
    channels take it once: the old pad is low on a change up between an odd and an even code, or down between
    two odd or two even codes, so every channel turns on and off at both ends in half the slots. The changes
    between the halves take the old pad low and high in turn.
    """
    if halves:
        return [(old, new, LOW, HIGH) if slot % 2 == 0 else (old, new, HIGH, LOW)
                for slot, (old, new) in enumerate(zip(HALVES, HALVES[1:]))]
    codes = sequence(channels)
    if channels == 4:
        return [(old, new, selected, other) for selected, other in LEVELS for old, new in zip(codes, codes[1:])]
    slots = []
    for old, new in zip(codes, codes[1:]):
        low = ((old + new) % 2 == 1) == (old < new)
        slots.append((old, new, LOW, HIGH) if low else (old, new, HIGH, LOW))
    return slots


LEVEL_WORDS = {4: f"first round selected pad at {LEVELS[0][0]} V",
               8: "the old pad low on a change up between codes of unlike parity or down between like ones",
               "halves": "the old pad low and high in turn"}


def probes(channels):
    return ([f"v(s{bit}src)" for bit in range(bits(channels))] + [f"v(pad{k}src)" for k in range(channels)]
            + [f"i(vpad{k})" for k in range(channels)] + [f"v(xdut.en{k})" for k in range(channels)]
            + [f"v(xdut.enb{k})" for k in range(channels)] + ["v(xdut.mux)"])


def points(pairs):
    words = " ".join(f"{time}n {value}" for time, value in pairs).split()
    return "\n".join("+ " + " ".join(words[i:i + 12]) for i in range(0, len(words), 12))


def grid(edges, spacing, pulses):
    """Pulse sources whose corners keep the step at spacing or less for a while from each select edge."""
    text = GRID.format(grid=spacing, span=spacing * 4 * pulses)
    for index, edge in enumerate(edges):
        lower = f"grid{index - 1}" if index else "0"
        text += (f"vgrid{index} grid{index} {lower} pulse(0 1 {edge}n {spacing}n {spacing}n {spacing}n "
                 f"{4 * spacing:g}n {pulses})\n")
    return text + f"rgrid grid{len(edges) - 1} 0 1meg\n"


def deck(channels=4, halves=False):
    if halves and channels != 8:
        raise ValueError("changes between the halves need eight channels")
    codes = HALVES if halves else sequence(channels)
    width = bits(channels)
    pads = [[(0, 0), (PADS_NS, 0)] for _ in range(channels)]
    selects = [[(0, 0), (RAMP_NS, "{vdd}")] for _ in range(width)]
    edges = []
    for old, new, selected_level, other_level in changes(channels, halves):
        slot = len(edges)
        start = START_NS + slot * SLOT_NS if slot else PADS_NS
        for pad in range(channels):
            level = selected_level if pad == old else other_level
            if slot:
                pads[pad].append((start, pads[pad][-1][1]))
            pads[pad].append((start + EDGE_NS, level))
        edge = START_NS + slot * SLOT_NS + SLOT_NS // 2
        for bit in range(width):
            before = "{vdd}" if old >> bit & 1 else 0
            after = "{vdd}" if new >> bit & 1 else 0
            selects[bit] += [(edge, before), (edge + EDGE_NS, after)]
        edges.append(edge)

    _, include, cell = CHANNELS[channels]
    pins = " ".join([f"pad{k}" for k in range(channels)] + [f"s{bit}" for bit in range(width)])
    sources = "\n".join([f"rpad{k} pad{k}src pad{k} 1k" for k in range(channels)]
                        + [f"rs{bit} s{bit}src s{bit} 1k" for bit in range(width)])
    text = HEAD.format(include=include, reltol=RELTOL[channels], pins=pins, cell=cell, sources=sources, ramp=RAMP_NS, slot=SLOT_NS,
                       start=START_NS, codes=" ".join(map(str, codes)), levels=LEVEL_WORDS["halves" if halves else channels])
    for pad in range(channels):
        text += f"vpad{pad} pad{pad}src 0 pwl(\n{points(pads[pad])} )\n"
    text += "\n* select pins\n"
    for bit in range(width):
        text += f"vs{bit} s{bit}src 0 pwl(\n{points(selects[bit])} )\n"

    text += grid(edges, *GRIDS[channels])

    return text + TAIL.format(probes=" ".join(probes(channels)), stop=START_NS + len(edges) * SLOT_NS,
                              first=START_NS - 100)


if __name__ == "__main__":
    channels = int(sys.argv[1]) if len(sys.argv) > 1 else 4
    halves = sys.argv[2:] == ["halves"]
    path = Path(__file__).parent / (HALVES_DECK if halves else CHANNELS[channels][0])
    path.parent.mkdir(exist_ok=True)
    path.write_text(deck(channels, halves))
