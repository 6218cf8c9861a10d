pad series resistor and one switch of the mux, DC sweep through the source resistor
.include @HEADER@
.include @NETLIST@

vdd vdd 0 {vdd}
vsource source 0 dc 1.65
rsource source pad @SOURCE@
xseries pad prot vdd 0 pad_series

* channel 0 on, every other channel off at mid-range, the break dummy off as while a channel is selected
xmux @MUX_PINS@ 0 vdd mux vdd 0 @MUX@
vmiddle middle 0 dc 1.65

* test current at both signs: the difference cancels the clamps' and off switches' leakage
itest mux 0 dc 1u

.options method=gear reltol=1e-5 vntol=1e-9

.control
set wr_singlescale
set wr_vecnames
dc vsource @LOW@ @HIGH@ @STEP@ itest -1u 1u 2u
let points = length(v(pad)) / 2
let last = 2 * points - 1
let current = -i(vsource)[points, last] + i(vsource)[0, points - 1]
let resistor_ohm = (v(pad)[points, last] - v(prot)[points, last] - v(pad)[0, points - 1] + v(prot)[0, points - 1]) / current
let switch_ohm = (v(prot)[points, last] - v(mux)[points, last] - v(prot)[0, points - 1] + v(mux)[0, points - 1]) / current
let level = (v(pad)[points, last] + v(pad)[0, points - 1]) / 2
set sweep = $curplot
setplot new
let level = {$sweep}.level
let resistor_ohm = {$sweep}.resistor_ohm
let switch_ohm = {$sweep}.switch_ohm
setscale level
wrdata ron.txt resistor_ohm switch_ohm
.endc

.end
