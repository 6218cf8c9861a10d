#!/usr/bin/env python3
"""Types out benches/tg_mux4_ron.sp and benches/tg_mux8_ron.sp."""

from pathlib import Path

# the mux cell of each channel count, with its decoder
CELLS = {4: ("tg_mux4", "sel_decoder"), 8: ("tg_mux8", "sel_decoder8")}

# ports of the neighbouring stages as their schematics' netlists give them
NEIGHBOURS = {
    "pad_series": "PAD PROT VDD VSS",
    "buffer_opamp": "INP INN OUT VBN VDD VSS",
    "bias_mirror": "IBIAS VBN VDD VSS",
}

HEAD = """\
On-resistance of one transmission gate of the {cell} cell
* typed out by mux_ron_deck.py: change that script, not this deck
xdut {inputs} {enables} {inverses} none noneb mux vdd 0 {cell}
vdd vdd 0 dc {{vdd}}

* the stages before and after the mux from their schematics' netlists, whose own .subckt lines xschem
* leaves as comments. a cell listed in this configuration would need its layout
{neighbours}
* pads through 1 kOhm sources and their series stage
{pads}
* channel 0 selected by the decoder, with the routes to the mux as the channel's netlist estimates them
xdecoder {selects} {enables} {inverses} none noneb vdd 0 {decoder}
{routes}
* buffer in unity gain into the sampling capacitor, and the route to it
iref vdd ibias dc 1u
xbias ibias vbn vdd 0 bias_mirror
xbuffer mux out out vbn vdd 0 buffer_opamp
cload out 0 5p
xroute_mux mux 0 cparasitic C=20f

* test current drawn from the mux node at both signs. the difference cancels the off
* channels' leakage, and dividing by the pad's own current change fails on a wrong selection
itest mux 0 dc 1u

.options method=gear reltol=1e-4 vntol=1e-7

.control
dc vsource0 0.3 3.0 0.05 itest -1u 1u 2u
let drop = v(in0) - v(mux)
let current = -i(vsource0)
let points = length(drop) / 2
let last = 2 * points - 1
let ron = (drop[points, last] - drop[0, points - 1]) / (current[points, last] - current[0, points - 1])
let worst = maximum(ron)
echo "ron_ohm = $&worst"
.endc
.end
"""


def deck(channels):
    cell, decoder = CELLS[channels]
    bits = channels.bit_length() - 1
    names = {kind: " ".join(f"{kind}{k}" for k in range(channels)) for kind in ("in", "en", "enb")}
    neighbours = [(name, ports) for name, ports in NEIGHBOURS.items()]
    neighbours.append((decoder, " ".join([f"S{bit}" for bit in range(bits)] + [f"EN{k}" for k in range(channels)]
                                          + [f"ENB{k}" for k in range(channels)] + ["NONE", "NONEB", "VDD", "VSS"])))
    wrappers = "".join(f".subckt {name} {ports}\n.include ../build/xschem/{name}.spice\n.ends\n"
                       for name, ports in neighbours)
    pads = "".join(f"vsource{k} source{k} 0 dc 1.65\nrsource{k} source{k} pad{k} 1k\n"
                   f"xseries{k} pad{k} in{k} vdd 0 pad_series\n" for k in range(channels))
    routes = "\n".join([f"xroute_{kind}{k} {kind}{k} 0 cparasitic C=20f" for kind in ("en", "enb")
                        for k in range(channels)] + [f"xroute_{net} {net} 0 cparasitic C=20f" for net in ("none", "noneb")])
    return HEAD.format(cell=cell, decoder=decoder, inputs=names["in"], enables=names["en"],
                       inverses=names["enb"], neighbours=wrappers, pads=pads, routes=routes,
                       selects=" ".join("0" for _ in range(bits)))


if __name__ == "__main__":
    for channels, (cell, _) in CELLS.items():
        Path(__file__).with_name(f"{cell}_ron.sp").write_text(deck(channels))
