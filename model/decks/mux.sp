mux alone with its route: capacitance of the MUX node with every switch off, and channel 0 on at each level
.include @HEADER@
.include @NETLIST@

vdd vdd 0 {vdd}
* the break dummy held off, as while a channel is selected
xmux @MUX_PINS@ 0 vdd mux vdd 0 @MUX@
xroute mux 0 cparasitic C=@ROUTE@
@INPUTS@
ven0 en0 0 dc 0
venb0 enb0 0 dc {vdd}
vmux mux 0 dc 1.65 ac 1

.options method=gear reltol=1e-6 vntol=1e-10 abstol=1e-15

.control
let mux_f = 0
foreach level @LEVELS@
@INPUT_LEVELS@
  alter vmux dc = $level
  ac lin 1 @FREQUENCY@ @FREQUENCY@
  let const.mux_f = -imag(i(vmux)) / (2 * pi * @FREQUENCY@)
  echo row: $level $&mux_f
  destroy all
end

* channel 0 on, settled with no drop across it, at the two ends of the step
alter ven0 dc = @VDD@
alter venb0 dc = 0
alter vin0 dc = @LOW@
alter vmux dc = @LOW@
op
@SWITCH_LOW@
alter vin0 dc = @HIGH@
alter vmux dc = @HIGH@
op
@SWITCH_HIGH@
.endc

.end
