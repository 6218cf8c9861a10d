#!/usr/bin/env python3
"""Types out benches/sel_decoder_break.sp."""

from pathlib import Path

from switching_deck import CODES, EDGE_NS, LEVELS, points

START_NS = 200
SLOT_NS = 200
STEP_NS = 0.1

PROBES = (["v(s0src)", "v(s1src)"] + [f"v(in{k}src)" for k in range(4)] + [f"v(en{k})" for k in range(4)]
          + [f"v(enb{k})" for k in range(4)] + ["v(mux)"])

HEAD = """\
sel_decoder break before make: the drawn decoder driving the mux over every select change
* typed out by sel_decoder_break_deck.py: change that script, not this deck
.options reltol=1e-4 vntol=1e-7 method=gear

vdd vdd 0 dc {{vdd}}

* the mux from its schematic's netlist, whose own .subckt line xschem leaves as a comment. a cell
* listed in this configuration would need its layout, and the stage after the decoder is its schematic
.subckt tg_mux4 IN0 IN1 IN2 IN3 EN0 EN1 EN2 EN3 ENB0 ENB1 ENB2 ENB3 MUX VDD VSS
.include ../build/xschem/tg_mux4.spice
.ends

xdec s0 s1 en0 en1 en2 en3 enb0 enb1 enb2 enb3 vdd 0 sel_decoder
xmux in0 in1 in2 in3 en0 en1 en2 en3 enb0 enb1 enb2 enb3 mux vdd 0 tg_mux4

* routes from the decoder to the mux, as the channel's netlist estimates them
{routes}
* buffer input and the route to it
cmux mux 0 0.1p

* select pins from the level shifters, and mux inputs through 1 kOhm
rs0 s0src s0 1k
rs1 s1src s1 1k
rin0 in0src in0 1k
rin1 in1src in1 1k
rin2 in2src in2 1k
rin3 in3src in3 1k

* each slot sets the old channel's input and the others, then changes the code half a slot later
* slots of {slot} ns from {start} ns, code sequence {codes}, first round old input at {low} V
"""

TAIL = """
.control
save {probes}
tran {step}n {stop}n 0 {step}n
set wr_singlescale
set wr_vecnames
wrdata sel_decoder_break.txt {probes}
.endc
.end
"""


def deck():
    inputs = [[(0, LEVELS[0][0] if k == CODES[0] else LEVELS[0][1])] for k in range(4)]
    selects = [[(0, "{vdd}" if CODES[0] >> bit & 1 else 0)] for bit in range(2)]
    slot = 0
    for selected_level, other_level in LEVELS:
        for old, new in zip(CODES, CODES[1:]):
            start = START_NS + slot * SLOT_NS
            for k in range(4):
                inputs[k] += [(start, inputs[k][-1][1]), (start + EDGE_NS, selected_level if k == old else other_level)]
            edge = start + SLOT_NS // 2
            for bit in range(2):
                before = "{vdd}" if old >> bit & 1 else 0
                after = "{vdd}" if new >> bit & 1 else 0
                selects[bit] += [(edge, before), (edge + EDGE_NS, after)]
            slot += 1

    routes = "\n".join(f"xroute_{net}{k} {net}{k} 0 cparasitic C=20f" for net in ("en", "enb") for k in range(4))
    text = HEAD.format(routes=routes, slot=SLOT_NS, start=START_NS, codes=" ".join(map(str, CODES)), low=LEVELS[0][0])
    for k in range(4):
        text += f"vin{k} in{k}src 0 pwl(\n{points(inputs[k])} )\n"
    for bit in range(2):
        text += f"vs{bit} s{bit}src 0 pwl(\n{points(selects[bit])} )\n"
    probes = " ".join(PROBES)
    return text + TAIL.format(probes=probes, step=STEP_NS, stop=START_NS + slot * SLOT_NS)


if __name__ == "__main__":
    Path(__file__).with_name("sel_decoder_break.sp").write_text(deck())
