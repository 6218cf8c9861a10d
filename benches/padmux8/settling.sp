settling after a channel switch from 1.15 V to 2.15 V, eight inputs
* typed out by padmux8_decks.py from benches/settling.sp: change either, not this deck
.include ../../netlist/padmux8.spice

xdut pad0 pad1 pad2 pad3 pad4 pad5 pad6 pad7 s0 s1 s2 out ibias vdd 0 padmux8
vdd vdd 0 {vdd}
iref vdd ibias dc 1u
cload out 0 5p

* pads
vsource0 source0 0 dc 1.15
rsource0 source0 pad0 1k
vsource1 source1 0 dc 2.15
rsource1 source1 pad1 1k
vsource2 source2 0 dc 1.65
rsource2 source2 pad2 1k
vsource3 source3 0 dc 1.65
rsource3 source3 pad3 1k
vsource4 source4 0 dc 1.65
rsource4 source4 pad4 1k
vsource5 source5 0 dc 1.65
rsource5 source5 pad5 1k
vsource6 source6 0 dc 1.65
rsource6 source6 pad6 1k
vsource7 source7 0 dc 1.65
rsource7 source7 pad7 1k

* select: code 0, 1 at 30 us, back to 0 at 60 us
vselect0 select0 0 pwl(0 0 30u 0 30.01u {vdd} 60u {vdd} 60.01u 0)
rselect0 select0 s0 1k
vselect1 select1 0 dc 0
rselect1 select1 s1 1k
vselect2 select2 0 dc 0
rselect2 select2 s2 1k

.options method=gear reltol=1e-4 vntol=1e-7
.tran 5n 90u 0 20n

.control
set wr_singlescale
set wr_vecnames
run

* charge kicked back into the new pad's source by the first switch. the pad's own leakage
* moves with the selection, so the settled current after the switch is the baseline
meas tran delivered integ i(vsource1) from=30u to=60u
meas tran settled avg i(vsource1) from=55u to=60u
let kick_fc = -1e15 * (delivered - settled * 30u)
print kick_fc

wrdata settling_pads.txt v(out) v(pad0) v(pad1) v(s0)
linearize v(out) v(s0) v(source0) v(source1)
wrdata settling.txt v(out) v(s0) v(source0) v(source1)
.endc
.end
