whole channel output noise, pad 0 selected
.include @HEADER@
.include @NETLIST@
.include @CHANNEL@

xdut @PINS@ out ibias vdd 0 @TOP@
vdd vdd 0 {vdd}
iref vdd ibias dc 1u
cload out 0 @LOAD@

vsource0 source0 0 dc @LEVEL@ ac 1
rsource0 source0 pad0 @SOURCE@
@PADS@

@SELECTS@

.options reltol=1e-4 vntol=1e-7

.control
noise v(out) vsource0 dec 50 @FLOW@ @FHIGH@ 1
setplot noise2
let channel_uvrms = onoise_total * 1e6
echo channel_uvrms = $&channel_uvrms
@GROUPS@
.endc

.end
