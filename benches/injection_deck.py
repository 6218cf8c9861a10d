#!/usr/bin/env python3
"""Types out benches/injection.sp, benches/padmux8/injection.sp with the argument 8, and the short
benches/injection_ends.sp with the argument ends."""

import re
import sys
from pathlib import Path

from injection import ENDS_CODES, ENDS_V, LEVELS_V
from switching_deck import EDGE_NS, bits, grid, points

BENCHES = Path(__file__).resolve().parent
SETTLE_US = 30
SLOT_US = 31
# solver tolerance, breakpoint grid (spacing in ns, pulses) and largest step by channel count. Eight channels
# at 1e-4 without the grid read MUX within 0.6 % and OUT within 2 % of 1e-5 with the grid at slow, the new
# source's charge 2 % low, in a sixth of the time a change (about 6 against 35 s)
SOLVER = {4: ("1e-5", (0.2, 75)), 8: ("1e-4", None)}
TMAX_NS = 1000

# the channel of each pad count: its deck, its netlist as the deck includes it, and its subcircuit
CHANNELS = {4: ("injection.sp", "../netlist/padmux.spice", "padmux"),
            8: ("padmux8/injection.sp", "../../netlist/padmux8.spice", "padmux8")}
ENDS_DECK = "injection_ends.sp"

HEAD = """\
fullswing-padmux injection: {title}
* typed out by injection_deck.py: change that script, not this deck
.include {include}
.options reltol={reltol} vntol=1e-7 method=gear

vdd vdd 0 dc {{vdd}}
iref vdd ibias dc 1u

* channel
xdut {pins} out ibias vdd 0 {cell}
cload out 0 5p
{sources}

* every pad at {levels} V in turn, {settle} us to settle, then a one-bit select change every {slot} us,
* code sequence {codes} at each level
"""

GRID = """
* breakpoint grid: the step stays at {step:g} ns or less for {span:g} ns from each select edge and at
* {tmax} ns or less elsewhere
"""

TAIL = """
.control
save {probes}
tran 0.2n {stop}n {first}n {tmax}n
set wr_singlescale
set wr_vecnames
wrdata injection.txt {probes}
.endc
.end
"""


def walk(channels):
    """Codes from 0 back to 0 that make every one-bit change once in each direction."""
    width = bits(channels)
    unused = {code: [code ^ (1 << bit) for bit in range(width)] for code in range(channels)}
    stack, found = [0], []
    while stack:
        code = stack[-1]
        if unused[code]:
            stack.append(unused[code].pop(0))
        else:
            found.append(stack.pop())
    return found[::-1]


def has_break_dummy(channels):
    """True where the channel's netlist carries the decoder's NONE and NONEB nets."""
    deck_path, include, _ = CHANNELS[channels]
    text = ((BENCHES / deck_path).parent / include).read_text()
    lines = [line for line in text.splitlines() if not line.startswith("*")]
    return all(re.search(rf"\b{net}\b", "\n".join(lines)) for net in ("NONE", "NONEB"))


def probes(channels, dummy):
    names = ([f"v(s{bit}src)" for bit in range(bits(channels))] + [f"v(pad{k}src)" for k in range(channels)]
             + [f"i(vpad{k})" for k in range(channels)] + [f"v(xdut.en{k})" for k in range(channels)]
             + [f"v(xdut.enb{k})" for k in range(channels)] + ["v(xdut.mux)", "v(out)"])
    return names + (["v(xdut.none)", "v(xdut.noneb)"] if dummy else [])


def schedule(codes, levels=LEVELS_V):
    """Block start of each level and the edge times of its changes, in ns."""
    blocks, start = [], 0
    for level in levels:
        edges = [start + (SETTLE_US + index * SLOT_US) * 1000 for index in range(len(codes) - 1)]
        blocks.append((start, level, edges))
        start = edges[-1] + SLOT_US * 1000
    return blocks, start


def deck(channels=4, dummy=None, ends=False):
    if ends and channels != 4:
        raise ValueError("the short bench at the ends of the pad range has four channels")
    if dummy is None:
        dummy = has_break_dummy(channels)
    codes, levels = (ENDS_CODES, ENDS_V) if ends else (walk(channels), LEVELS_V)
    width = bits(channels)
    blocks, stop = schedule(codes, levels)

    pads = [(0, levels[0])]
    selects = [[(0, 0)] for _ in range(width)]
    edges = []
    for start, level, block_edges in blocks:
        if start:
            pads += [(start, pads[-1][1]), (start + EDGE_NS, level)]
        for old, new, edge in zip(codes, codes[1:], block_edges):
            for bit in range(width):
                before = "{vdd}" if old >> bit & 1 else 0
                after = "{vdd}" if new >> bit & 1 else 0
                if before != after:
                    selects[bit] += [(edge, before), (edge + EDGE_NS, after)]
        edges += block_edges

    _, include, cell = CHANNELS[channels]
    pins = " ".join([f"pad{k}" for k in range(channels)] + [f"s{bit}" for bit in range(width)])
    sources = "\n".join([f"rpad{k} pad{k}src pad{k} 1k" for k in range(channels)]
                        + [f"rs{bit} s{bit}src s{bit} 1k" for bit in range(width)])
    reltol, spacing = SOLVER[channels]
    title = ("channels 0 and 1 at the ends of the pad range" if ends
             else "select changes between pads held at one level")
    text = HEAD.format(title=title, include=include, reltol=reltol, pins=pins, cell=cell, sources=sources,
                       levels=", ".join(f"{level:g}" for level in levels), settle=SETTLE_US, slot=SLOT_US,
                       codes=" ".join(map(str, codes)))

    for pad in range(channels):
        text += f"vpad{pad} pad{pad}src 0 pwl(\n{points(pads)} )\n"
    text += "\n* select pins\n"
    for bit in range(width):
        text += f"vs{bit} s{bit}src 0 pwl(\n{points(selects[bit])} )\n"

    if spacing:
        # the shared grid's own note speaks of the switching deck's ramp
        sources = [line for line in grid(edges, *spacing).splitlines() if not line.startswith("*")]
        text += GRID.format(step=spacing[0], span=4 * spacing[0] * spacing[1], tmax=TMAX_NS)
        text += "\n".join(line for line in sources if line) + "\n"

    names = " ".join(probes(channels, dummy))
    return text + TAIL.format(probes=names, stop=stop, first=edges[0] - 1000, tmax=TMAX_NS)


if __name__ == "__main__":
    ends = sys.argv[1:] == ["ends"]
    channels = 4 if ends or len(sys.argv) < 2 else int(sys.argv[1])
    path = BENCHES / (ENDS_DECK if ends else CHANNELS[channels][0])
    path.parent.mkdir(exist_ok=True)
    path.write_text(deck(channels, ends=ends))
