buffer DC transfer in unity gain
.include @HEADER@
.include @NETLIST@

vdd vdd 0 {vdd}
iref vdd ibias dc 1u
xbias ibias vbn vdd 0 bias_mirror
xbuffer inp out out vbn vdd 0 buffer_opamp
cload out 0 @LOAD@
vinput inp 0 dc @LEVEL@

* tight tolerances, because the error is read to microvolts
.options method=gear reltol=1e-7 vntol=1e-10 abstol=1e-15

.control
set wr_singlescale
set wr_vecnames
dc vinput @LOW@ @HIGH@ @STEP@
let vin = v(inp)
let vout = v(out)
wrdata transfer.txt vin vout
.endc

.end
