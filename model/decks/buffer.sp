buffer and bias mirror alone, unity gain into the load
.include @HEADER@
.include @NETLIST@

vdd vdd 0 {vdd}
iref vdd ibias dc 1u
xbias ibias vbn vdd 0 bias_mirror
xbuffer inp inn out vbn vdd 0 buffer_opamp
cload out 0 @LOAD@

vinput inp 0 dc @LEVEL@ ac 1
vinject inn out dc 0 ac 0

* the miller capacitor as the buffer's netlist draws it
vcap cap 0 dc 0 ac 0
xmiller cap 0 @MILLER@

.options method=gear reltol=1e-4 vntol=1e-7

.control
set wr_singlescale
set wr_vecnames

* input-referred noise and the closed loop, first so that its plots are noise1 and noise2
noise v(out) vinput dec 50 20 20k 1
setplot noise1
wrdata buffer_noise.txt onoise_spectrum inoise_spectrum
setplot noise2
let buffer_uvrms = onoise_total * 1e6
echo buffer_uvrms = $&buffer_uvrms

* bias currents
op
@CURRENTS@

* miller capacitance
alter vinput acmag = 0
alter vcap acmag = 1
ac lin 1 1k 1k
let miller_f = -imag(i(vcap)) / (2 * pi * 1k)
echo miller_f = $&miller_f
alter vcap acmag = 0

* loop gain, voltage injected at INN
alter vinject acmag = 1
ac dec 40 1 100meg
let loop_re = real(-v(out) / v(inn))
let loop_im = imag(-v(out) / v(inn))
wrdata buffer_loop.txt loop_re loop_im
alter vinject acmag = 0

.endc

.end
