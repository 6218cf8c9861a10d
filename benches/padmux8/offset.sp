buffer offset in the whole channel, pad 0 selected at 1.65 V, eight inputs
* typed out by padmux8_decks.py from benches/offset.sp: change either, not this deck
.include ../../netlist/padmux8.spice

xdut pad0 pad1 pad2 pad3 pad4 pad5 pad6 pad7 s0 s1 s2 out ibias vdd 0 padmux8
* supply ramps up from zero, because a DC solution at full supply fails for some mismatch samples
* of the kit's rppd, and the pads follow once it is up, because pads rising with a low supply stall
* the time step in a few samples
vdd vdd 0 pwl(0 0 10u {vdd})
iref vdd ibias dc 1u
cload out 0 5p

* every pad to 1.65 V through its source resistor
vsource0 source0 0 pwl(0 0 10u 0 20u 1.65)
rsource0 source0 pad0 1k
vsource1 source1 0 pwl(0 0 10u 0 20u 1.65)
rsource1 source1 pad1 1k
vsource2 source2 0 pwl(0 0 10u 0 20u 1.65)
rsource2 source2 pad2 1k
vsource3 source3 0 pwl(0 0 10u 0 20u 1.65)
rsource3 source3 pad3 1k
vsource4 source4 0 pwl(0 0 10u 0 20u 1.65)
rsource4 source4 pad4 1k
vsource5 source5 0 pwl(0 0 10u 0 20u 1.65)
rsource5 source5 pad5 1k
vsource6 source6 0 pwl(0 0 10u 0 20u 1.65)
rsource6 source6 pad6 1k
vsource7 source7 0 pwl(0 0 10u 0 20u 1.65)
rsource7 source7 pad7 1k

* code 0 held
vselect0 select0 0 dc 0
rselect0 select0 s0 1k
vselect1 select1 0 dc 0
rselect1 select1 s1 1k
vselect2 select2 0 dc 0
rselect2 select2 s2 1k

* trtol = 1: with the default, one schematic sample stalled at pad 0 while VDD ramped
.options reltol=1e-4 vntol=1e-7 method=gear trtol=1
.save v(out) v(xdut.mux)

.control
tran 0.1u 100u
meas tran out_settled avg v(out) from=80u to=100u
meas tran mux_settled avg v(xdut.mux) from=80u to=100u
let offset_mv = 1000*(out_settled - mux_settled)
echo offset_mv = $&offset_mv
.endc

.end
