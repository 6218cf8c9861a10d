on-resistance from each of eight pads to the mux node
.include ../../netlist/padmux8.spice

xdut pad0 pad1 pad2 pad3 pad4 pad5 pad6 pad7 s0 s1 s2 out ibias vdd 0 padmux8
vdd vdd 0 dc {vdd}
iref vdd ibias dc 1u
cload out 0 5p

vsource0 source0 0 dc 1.65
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

.param code0=0 code1=0 code2=0
vselect0 select0 0 dc {code0 * vdd}
rselect0 select0 s0 1k
vselect1 select1 0 dc {code1 * vdd}
rselect1 select1 s1 1k
vselect2 select2 0 dc {code2 * vdd}
rselect2 select2 s2 1k

* test current drawn from the mux node at both signs. the difference cancels leakage and
* offset, and dividing by the pad's own current change fails loudly on a wrong selection
itest xdut.mux 0 dc 1u

.options method=gear reltol=1e-4 vntol=1e-7

.control
set wr_singlescale
set wr_vecnames
let worst = 0
set suffix = _ohm
let channel = 0
repeat 8
  let bit0 = channel % 2
  let bit1 = floor(channel / 2) % 2
  let bit2 = floor(channel / 4)
  alterparam code0 = $&bit0
  alterparam code1 = $&bit1
  alterparam code2 = $&bit2
  reset
  dc vsource$&channel 0.3 3.0 0.05 itest -1u 1u 2u
  wrdata ron_pad{$&channel}.txt v(pad$&channel) v(xdut.mux) i(vsource$&channel)
  let drop = v(pad$&channel) - v(xdut.mux)
  let current = -i(vsource$&channel)
  let points = length(drop) / 2
  let last = 2 * points - 1
  let ron = (drop[points, last] - drop[0, points - 1]) / (current[points, last] - current[0, points - 1])
  let ron_channel = maximum(ron)
  echo "ron_pad$&channel$suffix = $&ron_channel"
  if ron_channel > worst
    let worst = ron_channel
  end
  let channel = channel + 1
end
echo "ron_ohm = $&worst"
.endc
.end
