On-resistance of one transmission gate of the eight-input mux cell
xdut in0 in1 in2 in3 in4 in5 in6 in7 en0 en1 en2 en3 en4 en5 en6 en7 enb0 enb1 enb2 enb3 enb4 enb5 enb6 enb7 mux vdd 0 tg_mux8
vdd vdd 0 dc {vdd}

* inputs through 1 kOhm sources
vsource0 source0 0 dc 1.65
rsource0 source0 in0 1k
vsource1 source1 0 dc 1.65
rsource1 source1 in1 1k
vsource2 source2 0 dc 1.65
rsource2 source2 in2 1k
vsource3 source3 0 dc 1.65
rsource3 source3 in3 1k
vsource4 source4 0 dc 1.65
rsource4 source4 in4 1k
vsource5 source5 0 dc 1.65
rsource5 source5 in5 1k
vsource6 source6 0 dc 1.65
rsource6 source6 in6 1k
vsource7 source7 0 dc 1.65
rsource7 source7 in7 1k

* channel 0 on, the others off
ren0 vdd en0 1k
renb0 enb0 0 1k
ren1 en1 0 1k
renb1 vdd enb1 1k
ren2 en2 0 1k
renb2 vdd enb2 1k
ren3 en3 0 1k
renb3 vdd enb3 1k
ren4 en4 0 1k
renb4 vdd enb4 1k
ren5 en5 0 1k
renb5 vdd enb5 1k
ren6 en6 0 1k
renb6 vdd enb6 1k
ren7 en7 0 1k
renb7 vdd enb7 1k

* buffer input and the route to it
cmux mux 0 0.1p

* test current drawn from the mux node at both signs. the difference cancels the off
* channels' leakage, and dividing by the pad's own current change fails on a wrong selection
itest mux 0 dc 1u

.options method=gear reltol=1e-4 vntol=1e-7

.control
dc vsource0 0.3 3.0 0.05 itest -1u 1u 2u
let drop = v(in0) - v(mux)
let current = -i(vsource0)
let points = length(drop) / 2
let last = 2 * points - 1
let ron = (drop[points, last] - drop[0, points - 1]) / (current[points, last] - current[0, points - 1])
let worst = maximum(ron)
echo "ron_ohm = $&worst"
.endc
.end
