buffer closed loop in unity gain at each level of the signal range
.include @HEADER@
.include @NETLIST@

vdd vdd 0 {vdd}
iref vdd ibias dc 1u
xbias ibias vbn vdd 0 bias_mirror
xbuffer inp out out vbn vdd 0 buffer_opamp
cload out 0 @LOAD@
vinput inp 0 dc 1.65 ac 1

.options method=gear reltol=1e-6 vntol=1e-10 abstol=1e-15

.control
let closed_re = 0
let closed_im = 0
foreach level @LEVELS@
  alter vinput dc = $level
  op
  ac lin 1 @FREQUENCY@ @FREQUENCY@
  let const.closed_re = real(v(out))
  let const.closed_im = imag(v(out))
  echo row: $level $&closed_re $&closed_im
  destroy all
end
.endc

.end
