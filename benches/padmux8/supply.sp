supply current of the whole channel, eight inputs
* typed out by padmux8_decks.py from benches/supply.sp: change either, not this deck
.include ../../netlist/padmux8.spice

xdut pad0 pad1 pad2 pad3 pad4 pad5 pad6 pad7 s0 s1 s2 out ibias vdd 0 padmux8
vdd vdd 0 pwl(0 0 10u {vdd})
iref vdd ibias dc 1u
cload out 0 5p

vsource0 source0 0 dc 1.65
rsource0 source0 pad0 1k
vsource1 source1 0 dc 1.2
rsource1 source1 pad1 1k
vsource2 source2 0 dc 1.8
rsource2 source2 pad2 1k
vsource3 source3 0 dc 2.1
rsource3 source3 pad3 1k
vsource4 source4 0 dc 1.35
rsource4 source4 pad4 1k
vsource5 source5 0 dc 1.5
rsource5 source5 pad5 1k
vsource6 source6 0 dc 1.95
rsource6 source6 pad6 1k
vsource7 source7 0 dc 2.15
rsource7 source7 pad7 1k

* channel 1 selected
vselect0 select0 0 pwl(0 0 10u {vdd})
rselect0 select0 s0 1k
vselect1 select1 0 dc 0
rselect1 select1 s1 1k
vselect2 select2 0 dc 0
rselect2 select2 s2 1k

.options method=gear reltol=1e-4
.tran 10n 60u 0 100n

* the reference source hangs on vdd, so its 1 uA is in i(vdd)
.meas tran idd_ua avg par('-1e6 * i(vdd)') from=40u to=60u
.end
