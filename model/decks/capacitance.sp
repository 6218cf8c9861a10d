whole channel, pad 0 selected: capacitance and DC current of the pad and of the mux side against level
.include @HEADER@
.include @NETLIST@
.include @CHANNEL@

xdut @PINS@ out ibias vdd 0 @TOP@
vdd vdd 0 {vdd}
iref vdd ibias dc 1u
cload out 0 @LOAD@

vsource0 pad0 0 dc 1.65 ac 1
@PADS@

@SELECTS@

.options method=gear reltol=1e-6 vntol=1e-10 abstol=1e-15

.control
* figures of each level live in the constants plot, which the analyses keep
let total_f = 0
let mux_f = 0
let current_a = 0
let output_v = 0
foreach level @LEVELS@
  alter vsource0 dc = $level
  op
  let const.current_a = -i(vsource0)
  let const.output_v = v(out)
  ac lin 1 @FREQUENCY@ @FREQUENCY@
  let const.total_f = -imag(i(vsource0)) / (2 * pi * @FREQUENCY@)
  let const.mux_f = imag(i(v.xdut.vprobe_switch0)) / (2 * pi * @FREQUENCY@)
  echo row: $level $&total_f $&mux_f $&current_a $&output_v
  destroy all
end
.endc

.end
