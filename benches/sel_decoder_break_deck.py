#!/usr/bin/env python3
"""Types out benches/sel_decoder_break.sp, and benches/sel_decoder8_break.sp with the argument 8."""

import sys
from pathlib import Path

from switching_deck import EDGE_NS, LEVEL_WORDS, bits, changes, grid, points, sequence

START_NS = 200
SLOT_NS = 200
STEP_NS = 0.1
# largest step by channel count. The eight-input deck keeps 0.1 ns for 40 ns from each select edge by a
# breakpoint grid and takes up to 2 ns elsewhere; with its 56 slots a run still takes about 12 minutes at slow
TMAX_NS = {4: 0.1, 8: 2}
BREAK_GRID = (0.1, 100)

# the decoder and the mux of each channel count, and the deck
CELLS = {4: ("sel_decoder", "tg_mux4", "sel_decoder_break.sp"), 8: ("sel_decoder8", "tg_mux8", "sel_decoder8_break.sp")}

# the eight-input decoder's operating point failed at tt with the supply at once, so its supply ramps up
SUPPLY = {4: "vdd vdd 0 dc {vdd}", 8: "vdd vdd 0 pwl(0 0 100n {vdd})"}

HEAD = """\
{decoder} break before make: the drawn decoder driving the mux over every select change
* typed out by sel_decoder_break_deck.py: change that script, not this deck
.options reltol=1e-4 vntol=1e-7 method=gear

{supply}

* the mux from its schematic's netlist, whose own .subckt line xschem leaves as a comment. a cell
* listed in this configuration would need its layout, and the stage after the decoder is its schematic
.subckt {mux} {mux_ports} MUX VDD VSS
.include ../build/xschem/{mux}.spice
.ends

xdec {selects} {enables} none noneb vdd 0 {decoder}
xmux {inputs} {enables} none noneb mux vdd 0 {mux}

* routes from the decoder to the mux, as the channel's netlist estimates them
{routes}
* buffer input and the route to it
cmux mux 0 0.1p

* select pins from the level shifters, and mux inputs through 1 kOhm
{sources}

* each slot sets the old channel's input and the others, then changes the code half a slot later
* slots of {slot} ns from {start} ns, code sequence {codes}, {levels}
"""

TAIL = """
.control
save {probes}
tran {step}n {stop}n 0 {tmax}n
set wr_singlescale
set wr_vecnames
wrdata sel_decoder_break.txt {probes}
.endc
.end
"""


def probes(channels):
    return ([f"v(s{bit}src)" for bit in range(bits(channels))] + [f"v(in{k}src)" for k in range(channels)]
            + [f"v(en{k})" for k in range(channels)] + [f"v(enb{k})" for k in range(channels)]
            + ["v(none)", "v(noneb)", "v(mux)"])


def deck(channels=4):
    codes = sequence(channels)
    width = bits(channels)
    slots = changes(channels)
    first, _, first_selected, first_other = slots[0]
    inputs = [[(0, first_selected if k == first else first_other)] for k in range(channels)]
    selects = [[(0, "{vdd}" if codes[0] >> bit & 1 else 0)] for bit in range(width)]
    edges = []
    for slot, (old, new, selected_level, other_level) in enumerate(slots):
        start = START_NS + slot * SLOT_NS
        for k in range(channels):
            inputs[k] += [(start, inputs[k][-1][1]), (start + EDGE_NS, selected_level if k == old else other_level)]
        edge = start + SLOT_NS // 2
        for bit in range(width):
            before = "{vdd}" if old >> bit & 1 else 0
            after = "{vdd}" if new >> bit & 1 else 0
            selects[bit] += [(edge, before), (edge + EDGE_NS, after)]
        edges.append(edge)

    decoder, mux, _ = CELLS[channels]
    enables = [f"{net}{k}" for net in ("en", "enb") for k in range(channels)]
    routes = "\n".join(f"xroute_{net} {net} 0 cparasitic C=20f" for net in enables + ["none", "noneb"])
    sources = "\n".join([f"rs{bit} s{bit}src s{bit} 1k" for bit in range(width)]
                        + [f"rin{k} in{k}src in{k} 1k" for k in range(channels)])
    text = HEAD.format(decoder=decoder, supply=SUPPLY[channels], mux=mux, mux_ports=" ".join(name.upper() for name in
                                                                  [f"in{k}" for k in range(channels)] + enables
                                                                  + ["none", "noneb"]),
                       selects=" ".join(f"s{bit}" for bit in range(width)), enables=" ".join(enables),
                       inputs=" ".join(f"in{k}" for k in range(channels)), routes=routes, sources=sources,
                       slot=SLOT_NS, start=START_NS, codes=" ".join(map(str, codes)), levels=LEVEL_WORDS[channels].replace("selected pad", "old input").replace("old pad", "old input"))
    for k in range(channels):
        text += f"vin{k} in{k}src 0 pwl(\n{points(inputs[k])} )\n"
    for bit in range(width):
        text += f"vs{bit} s{bit}src 0 pwl(\n{points(selects[bit])} )\n"
    if TMAX_NS[channels] > STEP_NS:
        text += grid(edges, *BREAK_GRID)
    return text + TAIL.format(probes=" ".join(probes(channels)), step=STEP_NS, tmax=TMAX_NS[channels],
                              stop=START_NS + len(slots) * SLOT_NS)


if __name__ == "__main__":
    channels = int(sys.argv[1]) if len(sys.argv) > 1 else 4
    Path(__file__).with_name(CELLS[channels][2]).write_text(deck(channels))
