On-resistance of one transmission gate of the tg_mux4 cell
* typed out by mux_ron_deck.py: change that script, not this deck
xdut in0 in1 in2 in3 en0 en1 en2 en3 enb0 enb1 enb2 enb3 none noneb mux vdd 0 tg_mux4
vdd vdd 0 dc {vdd}

* the stages before and after the mux from their schematics' netlists, whose own .subckt lines xschem
* leaves as comments. a cell listed in this configuration would need its layout
.subckt pad_series PAD PROT VDD VSS
.include ../build/xschem/pad_series.spice
.ends
.subckt buffer_opamp INP INN OUT VBN VDD VSS
.include ../build/xschem/buffer_opamp.spice
.ends
.subckt bias_mirror IBIAS VBN VDD VSS
.include ../build/xschem/bias_mirror.spice
.ends
.subckt sel_decoder S0 S1 EN0 EN1 EN2 EN3 ENB0 ENB1 ENB2 ENB3 NONE NONEB VDD VSS
.include ../build/xschem/sel_decoder.spice
.ends

* pads through 1 kOhm sources and their series stage
vsource0 source0 0 dc 1.65
rsource0 source0 pad0 1k
xseries0 pad0 in0 vdd 0 pad_series
vsource1 source1 0 dc 1.65
rsource1 source1 pad1 1k
xseries1 pad1 in1 vdd 0 pad_series
vsource2 source2 0 dc 1.65
rsource2 source2 pad2 1k
xseries2 pad2 in2 vdd 0 pad_series
vsource3 source3 0 dc 1.65
rsource3 source3 pad3 1k
xseries3 pad3 in3 vdd 0 pad_series

* channel 0 selected by the decoder, with the routes to the mux as the channel's netlist estimates them
xdecoder 0 0 en0 en1 en2 en3 enb0 enb1 enb2 enb3 none noneb vdd 0 sel_decoder
xroute_en0 en0 0 cparasitic C=20f
xroute_en1 en1 0 cparasitic C=20f
xroute_en2 en2 0 cparasitic C=20f
xroute_en3 en3 0 cparasitic C=20f
xroute_enb0 enb0 0 cparasitic C=20f
xroute_enb1 enb1 0 cparasitic C=20f
xroute_enb2 enb2 0 cparasitic C=20f
xroute_enb3 enb3 0 cparasitic C=20f
xroute_none none 0 cparasitic C=20f
xroute_noneb noneb 0 cparasitic C=20f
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
