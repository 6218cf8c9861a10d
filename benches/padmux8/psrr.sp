supply rejection of the whole channel, VDD ripple to OUT with pad 0 selected, eight inputs
* typed out by padmux8_decks.py from benches/psrr.sp: change either, not this deck
.include ../../netlist/padmux8.spice

xdut pad0 pad1 pad2 pad3 pad4 pad5 pad6 pad7 s0 s1 s2 out ibias vdd 0 padmux8
vdd vdd 0 dc {vdd} ac 1
iref vdd ibias dc 1u
cload out 0 5p

* the selected pad at mid-range, the others spread over the range
vsource0 source0 0 dc 1.65
rsource0 source0 pad0 1k
vsource1 source1 0 dc 1.15
rsource1 source1 pad1 1k
vsource2 source2 0 dc 2.15
rsource2 source2 pad2 1k
vsource3 source3 0 dc 0.3
rsource3 source3 pad3 1k
vsource4 source4 0 dc 3.0
rsource4 source4 pad4 1k
vsource5 source5 0 dc 1.4
rsource5 source5 pad5 1k
vsource6 source6 0 dc 1.9
rsource6 source6 pad6 1k
vsource7 source7 0 dc 2.6
rsource7 source7 pad7 1k

* code 0 held
vselect0 select0 0 dc 0
rselect0 select0 s0 1k
vselect1 select1 0 dc 0
rselect1 select1 s1 1k
vselect2 select2 0 dc 0
rselect2 select2 s2 1k

.options reltol=1e-4 vntol=1e-7 method=gear
.save v(out)

.control
set wr_singlescale
set wr_vecnames
ac dec 20 10 100meg
let rejection_db = -db(v(out))
wrdata rejection.txt rejection_db
meas ac psrr_1k_db find rejection_db at=1k
meas ac psrr_20k_db find rejection_db at=20k
meas ac psrr_min_db min rejection_db from=10 to=100meg
.endc
.end
