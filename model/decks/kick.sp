whole channel, switch from pad 0 at 1.15 V to pad 1 at 2.15 V and back
.include @HEADER@
.include @NETLIST@
.include @CHANNEL@

xdut @PINS@ out ibias vdd 0 @TOP@
vdd vdd 0 {vdd}
iref vdd ibias dc 1u
cload out 0 @LOAD@

vsource0 source0 0 dc 1.15
rsource0 source0 pad0 @SOURCE@
vsource1 source1 0 dc 2.15
rsource1 source1 pad1 @SOURCE@
@PADS@

* code 0, then 1 at the switch time, then 0 again
vselect0 select0 0 pwl(0 0 @SWITCH@ 0 @SWITCH_END@ {vdd} @BACK@ {vdd} @BACK_END@ 0)
rselect0 select0 s0 1k
@SELECTS@

* trtol=1 keeps the hv devices from stalling on 'timestep too small'
.options method=gear reltol=1e-4 vntol=1e-7 trtol=1
.save v(out) v(s0) v(source0) v(source1) i(vsource1) i(v.xdut.vprobe_buffer)
.tran 5n @STOP@ 0 20n

.control
set wr_singlescale
set wr_vecnames
run
let source_a = -i(vsource1)
let buffer_a = i(v.xdut.vprobe_buffer)
wrdata kick.txt source_a buffer_a v(out) v(s0) v(source0) v(source1)
.endc

.end
