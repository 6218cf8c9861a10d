output noise of the whole channel, pad 0 selected, eight inputs
* typed out by padmux8_decks.py from benches/noise.sp: change either, not this deck
.include ../../netlist/padmux8.spice

xdut pad0 pad1 pad2 pad3 pad4 pad5 pad6 pad7 s0 s1 s2 out ibias vdd 0 padmux8
vdd vdd 0 {vdd}
iref vdd ibias dc 1u
cload out 0 5p

* every pad at mid-range through its source resistor
vsource0 source0 0 dc 1.65 ac 1
rsource0 source0 pad0 1k
vsource1 source1 0 dc 1.65
rsource1 source1 pad1 1k
vsource2 source2 0 dc 1.65
rsource2 source2 pad2 1k
vsource3 source3 0 dc 1.65
rsource3 source3 pad3 1k
vsource4 source4 0 dc 1.65
rsource4 source4 pad4 1k
vsource5 source5 0 dc 1.65
rsource5 source5 pad5 1k
vsource6 source6 0 dc 1.65
rsource6 source6 pad6 1k
vsource7 source7 0 dc 1.65
rsource7 source7 pad7 1k

* code 0 held
vselect0 select0 0 dc 0
rselect0 select0 s0 1k
vselect1 select1 0 dc 0
rselect1 select1 s1 1k
vselect2 select2 0 dc 0
rselect2 select2 s2 1k

.options reltol=1e-4 vntol=1e-7

.control
set wr_singlescale
set wr_vecnames
noise v(out) vsource0 dec 50 20 20k 1
wrdata noise_density.txt noise1.onoise_spectrum
setplot noise2
let out_uvrms = onoise_total*1e6
echo out_uvrms = $&out_uvrms

* every device's and resistor's share, grouped by the post script. A raw file, because some
* contributions have spaces in their names
set filetype=ascii
write noise_parts.raw
.endc

.end
