select pin levels and crowbar current, S0 swept slowly with S1 low, eight inputs
* typed out by padmux8_decks.py from benches/select_input.sp: change either, not this deck
.include ../../netlist/padmux8.spice

xdut pad0 pad1 pad2 pad3 pad4 pad5 pad6 pad7 s0 s1 s2 out ibias vdd 0 padmux8
vdd vdd 0 pwl(0 0 10u {vdd})
iref vdd ibias dc 1u
cload out 0 5p

vsource0 source0 0 dc 1.35
rsource0 source0 pad0 1k
vsource1 source1 0 dc 1.55
rsource1 source1 pad1 1k
vsource2 source2 0 dc 1.75
rsource2 source2 pad2 1k
vsource3 source3 0 dc 1.95
rsource3 source3 pad3 1k
vsource4 source4 0 dc 1.45
rsource4 source4 pad4 1k
vsource5 source5 0 dc 1.65
rsource5 source5 pad5 1k
vsource6 source6 0 dc 1.85
rsource6 source6 pad6 1k
vsource7 source7 0 dc 2.05
rsource7 source7 pad7 1k

* S0 up and down in 1 ms each, then held mid-rail from below and from above
vselect0 select0 0 pwl(0 0 100u 0 1100u {vdd} 1200u {vdd} 2200u 0 2300u 0 2310u {vdd/2} 2500u {vdd/2}
+ 2510u {vdd} 2600u {vdd} 2610u {vdd/2} 2800u {vdd/2})
rselect0 select0 s0 1k
vselect1 select1 0 dc 0
rselect1 select1 s1 1k
vselect2 select2 0 dc 0
rselect2 select2 s2 1k

* trtol of 1 and reltol of 1e-5, because with looser step control the step collapses while a
* Schmitt input snaps over
.options method=gear reltol=1e-5 trtol=1
.save v(vdd) v(s0) v(xdut.en1) i(vdd)

.control
tran 1u 2800u 0 0.2u

* thresholds as a share of VDD, read where channel 1 turns on and off
meas tran supply avg v(vdd) from=2700u to=2800u
meas tran threshold_rise find v(s0) when v(xdut.en1)=supply/2 rise=1
meas tran threshold_fall find v(s0) when v(xdut.en1)=supply/2 fall=1
let rise_fraction = threshold_rise / supply
let fall_fraction = threshold_fall / supply

* crowbar current over the pin at VSS
let idd = -1e6 * i(vdd)
meas tran idle_ua avg idd from=2250u to=2300u
meas tran from_low_ua avg idd from=2400u to=2500u
meas tran from_high_ua avg idd from=2700u to=2800u
let crowbar_from_low_ua = from_low_ua - idle_ua
let crowbar_from_high_ua = from_high_ua - idle_ua

* largest current of a pin held anywhere on either ramp, as 10 us averages, which leave out
* the charge of the switching instant
let peak_ua = 0
let window = 0
repeat 200
  let from = 100u + 10u * window + 100u * floor(window / 100)
  let to = from + 10u
  meas tran window_ua avg idd from=$&from to=$&to
  if window_ua > peak_ua
    let peak_ua = window_ua
  end
  let window = window + 1
end
let crowbar_peak_ua = peak_ua - idle_ua

print rise_fraction fall_fraction
print crowbar_from_low_ua crowbar_from_high_ua crowbar_peak_ua
.endc
.end
