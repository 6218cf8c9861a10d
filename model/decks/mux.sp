mux alone with its route: capacitance of the MUX node with every switch off, and channel 0 on at each level
.include @HEADER@
.include @NETLIST@

vdd vdd 0 {vdd}
xmux in0 in1 in2 in3 en0 0 0 0 enb0 vdd vdd vdd mux vdd 0 tg_mux4
xroute mux 0 cparasitic C=@ROUTE@
vin0 in0 0 dc 1.65
vin1 in1 0 dc 1.65
vin2 in2 0 dc 1.65
vin3 in3 0 dc 1.65
ven0 en0 0 dc 0
venb0 enb0 0 dc {vdd}
vmux mux 0 dc 1.65 ac 1

.options method=gear reltol=1e-6 vntol=1e-10 abstol=1e-15

.control
let mux_f = 0
foreach level @LEVELS@
  alter vin0 dc = $level
  alter vin1 dc = $level
  alter vin2 dc = $level
  alter vin3 dc = $level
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
