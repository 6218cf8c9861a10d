supply current of the whole channel
.include ../netlist/padmux.spice

xdut pad0 pad1 pad2 pad3 s0 s1 out ibias vdd 0 padmux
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

* channel 1 selected
vselect0 select0 0 pwl(0 0 10u {vdd})
rselect0 select0 s0 1k
vselect1 select1 0 dc 0
rselect1 select1 s1 1k

.options method=gear reltol=1e-4
.tran 10n 60u 0 100n

* the reference source hangs on vdd, so its 1 uA is in i(vdd)
.meas tran idd_ua avg par('-1e6 * i(vdd)') from=40u to=60u
.end
