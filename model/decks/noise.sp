whole channel output noise, pad 0 selected
.include @HEADER@
.include @NETLIST@
.include @CHANNEL@

xdut pad0 pad1 pad2 pad3 s0 s1 out ibias vdd 0 padmux
vdd vdd 0 {vdd}
iref vdd ibias dc 1u
cload out 0 @LOAD@

vsource0 source0 0 dc @LEVEL@ ac 1
rsource0 source0 pad0 @SOURCE@
vsource1 source1 0 dc @LEVEL@
rsource1 source1 pad1 @SOURCE@
vsource2 source2 0 dc @LEVEL@
rsource2 source2 pad2 @SOURCE@
vsource3 source3 0 dc @LEVEL@
rsource3 source3 pad3 @SOURCE@

vselect0 select0 0 dc 0
rselect0 select0 s0 1k
vselect1 select1 0 dc 0
rselect1 select1 s1 1k

.options reltol=1e-4 vntol=1e-7

.control
noise v(out) vsource0 dec 50 @FLOW@ @FHIGH@ 1
setplot noise2
let channel_uvrms = onoise_total * 1e6
echo channel_uvrms = $&channel_uvrms
@GROUPS@
.endc

.end
