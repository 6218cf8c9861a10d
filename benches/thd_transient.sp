a 1 Vpp 1 kHz tone through the whole channel from a 10 kOhm source
.include ../netlist/padmux.spice

xdut pad0 pad1 pad2 pad3 s0 s1 out ibias vdd 0 padmux
vdd vdd 0 {vdd}
iref vdd ibias dc 1u
cload out 0 5p

* the tone on pad 0, the other pads at mid-range
vsource0 source0 0 dc 1.65 sin(1.65 0.5 1k)
rsource0 source0 pad0 10k
vsource1 source1 0 dc 1.65
rsource1 source1 pad1 1k
vsource2 source2 0 dc 1.65
rsource2 source2 pad2 1k
vsource3 source3 0 dc 1.65
rsource3 source3 pad3 1k

* code 0 held
vselect0 select0 0 dc 0
rselect0 select0 s0 1k
vselect1 select1 0 dc 0
rselect1 select1 s1 1k

* reltol comes from the configuration, which runs the deck at two tolerances; the step limit keeps
* at least 5000 points a period for the spectrum
.options method=gear vntol=1e-10 abstol=1e-15
.save v(out) v(source0)
.tran 0.2u 6m 1m 0.2u

.control
set wr_singlescale
set wr_vecnames
run
wrdata thd.txt v(out) v(source0)
.endc

.end
