buffer and bias mirror alone, unity gain into the load
.include @HEADER@
.include @NETLIST@

vdd vdd 0 {vdd}
iref vdd ibias dc 1u
xbias ibias vbn vdd 0 bias_mirror
xbuffer inp inn out vbn vdd 0 buffer_opamp
cload out 0 @LOAD@

vinput inp 0 dc @LEVEL@ ac 0
vinject inn out dc 0 ac 0

* the compensation capacitor as the buffer's netlist draws it
vcap cap 0 dc 0 ac 0
@COMPENSATION@

* current into the cascodes' gate, for its admittance
igate 0 @CASCODE_GATE@ dc 0 ac 0

.options method=gear reltol=1e-4 vntol=1e-7

.control
set wr_singlescale
set wr_vecnames

* operating point at mid-range: gm and bias of each device
op
@POINT@

* compensation capacitance
alter vcap acmag = 1
ac lin 1 1k 1k
let cc_f = -imag(i(vcap)) / (2 * pi * 1k)
echo cc_f = $&cc_f
alter vcap acmag = 0

* noise of the cascodes' gate over the band, the first noise run of the deck
noise v(@CASCODE_GATE@) vinput dec 50 @FLOW@ @FHIGH@ 1
setplot noise1
let cascode_gate_noise = onoise_spectrum
wrdata buffer_cascode_gate.txt cascode_gate_noise

* admittance of the cascodes' gate, below the closed loop's bandwidth
alter igate acmag = 1
ac dec 10 1k 1meg
let gate_y_re = real(1 / v(@CASCODE_GATE@))
let gate_y_im = imag(1 / v(@CASCODE_GATE@))
wrdata buffer_cascode_gate_y.txt gate_y_re gate_y_im
alter igate acmag = 0

* closed loop over the noise band
alter vinput acmag = 1
ac dec 50 @FLOW@ @FHIGH@
let closed_re = real(v(out))
let closed_im = imag(v(out))
wrdata buffer_closed.txt closed_re closed_im
alter vinput acmag = 0

* loop gain and input device at the ends of the step, voltage injected at INN
alter vinject acmag = 1
alter vinput dc = @LOW@
ac dec 40 1 100meg
let loop_re = real(-v(out) / v(inn))
let loop_im = imag(-v(out) / v(inn))
wrdata buffer_loop_low.txt loop_re loop_im
op
@INPUT_LOW@

alter vinput dc = @HIGH@
ac dec 40 1 100meg
let loop_re = real(-v(out) / v(inn))
let loop_im = imag(-v(out) / v(inn))
wrdata buffer_loop_high.txt loop_re loop_im
op
@INPUT_HIGH@
.endc

.end
