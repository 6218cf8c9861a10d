input range of the buffer in unity gain, fed by the bias mirror and a 1 kOhm source
vdd vdd 0 {vdd}
iref vdd ibias dc 1u
xbias ibias vbn vdd 0 bias_mirror
xbuffer inp out out vbn vdd 0 buffer_opamp
cload out 0 5p

vsource source 0 dc 1.65
rsource source inp 1k

.options method=gear reltol=1e-5 vntol=1e-7

.control
dc vsource 0 3.0 5m
let error_mv = 1e3 * abs(v(out) - v(inp))
* the ends nearest mid-range, because OUT's floor near 0 V crosses the window as well
meas dc range_low_v when error_mv=1 fall=last from=0 to=1.65
meas dc range_high_v when error_mv=1 rise=1 from=1.65 to=3.0
meas dc error_mid_mv find error_mv at=1.65
.endc
.end
