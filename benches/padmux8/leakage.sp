pad leakage of eight pads with the channel on and off at both ends of the pad range
.include ../../netlist/padmux8.spice

xdut pad0 pad1 pad2 pad3 pad4 pad5 pad6 pad7 s0 s1 s2 out ibias vdd 0 padmux8
vdd vdd 0 dc {vdd}
iref vdd ibias dc 1u
cload out 0 5p

.param level0=0.3 level1=3.0 level2=3.0 level3=3.0 level4=3.0 level5=3.0 level6=3.0 level7=3.0
vsource0 source0 0 dc {level0}
rsource0 source0 pad0 1k
vsource1 source1 0 dc {level1}
rsource1 source1 pad1 1k
vsource2 source2 0 dc {level2}
rsource2 source2 pad2 1k
vsource3 source3 0 dc {level3}
rsource3 source3 pad3 1k
vsource4 source4 0 dc {level4}
rsource4 source4 pad4 1k
vsource5 source5 0 dc {level5}
rsource5 source5 pad5 1k
vsource6 source6 0 dc {level6}
rsource6 source6 pad6 1k
vsource7 source7 0 dc {level7}
rsource7 source7 pad7 1k

.param code0=0 code1=0 code2=0
vselect0 select0 0 dc {code0 * vdd}
rselect0 select0 s0 1k
vselect1 select1 0 dc {code1 * vdd}
rselect1 select1 s1 1k
vselect2 select2 0 dc {code2 * vdd}
rselect2 select2 s2 1k

* primary PMOS clamp alone, sized as in pad_clamp
vgidl gidl 0 dc 0.3
xgidl gidl vdd vdd vdd sg13_hv_pmos w=266u l=0.6u ng=14

.options method=gear reltol=1e-4

.control
* pad k at one end and the other seven at the other, with channel k on and with the next channel on.
* the selected pad carries the seven off switches' leakage, and an off pad leaks alike whichever other
* channel is on, so these 32 states hold every pad at both ends on and off
let stored_code = vector(32)
let stored_level0 = vector(32)
let stored_level1 = vector(32)
let stored_level2 = vector(32)
let stored_level3 = vector(32)
let stored_level4 = vector(32)
let stored_level5 = vector(32)
let stored_level6 = vector(32)
let stored_level7 = vector(32)
let stored_current0 = vector(32)
let stored_current1 = vector(32)
let stored_current2 = vector(32)
let stored_current3 = vector(32)
let stored_current4 = vector(32)
let stored_current5 = vector(32)
let stored_current6 = vector(32)
let stored_current7 = vector(32)
let stored_gidl = 0
let stored_clamp = 0
let index = 0
let pad_number = 0
repeat 8
  let side = 0
  repeat 2
    let own_level = 0.3 + 2.7 * side
    let other_level = 3.0 - 2.7 * side
    alterparam level0 = $&other_level
    alterparam level1 = $&other_level
    alterparam level2 = $&other_level
    alterparam level3 = $&other_level
    alterparam level4 = $&other_level
    alterparam level5 = $&other_level
    alterparam level6 = $&other_level
    alterparam level7 = $&other_level
    alterparam level$&pad_number = $&own_level
    let selected = pad_number
    repeat 2
      let bit0 = selected % 2
      let bit1 = floor(selected / 2) % 2
      let bit2 = floor(selected / 4)
      alterparam code0 = $&bit0
      alterparam code1 = $&bit1
      alterparam code2 = $&bit2
      reset
      op
      let const.stored_code[const.index] = const.selected
      let const.stored_level0[const.index] = v(pad0)
      let const.stored_level1[const.index] = v(pad1)
      let const.stored_level2[const.index] = v(pad2)
      let const.stored_level3[const.index] = v(pad3)
      let const.stored_level4[const.index] = v(pad4)
      let const.stored_level5[const.index] = v(pad5)
      let const.stored_level6[const.index] = v(pad6)
      let const.stored_level7[const.index] = v(pad7)
      let const.stored_current0[const.index] = -i(vsource0)
      let const.stored_current1[const.index] = -i(vsource1)
      let const.stored_current2[const.index] = -i(vsource2)
      let const.stored_current3[const.index] = -i(vsource3)
      let const.stored_current4[const.index] = -i(vsource4)
      let const.stored_current5[const.index] = -i(vsource5)
      let const.stored_current6[const.index] = -i(vsource6)
      let const.stored_current7[const.index] = -i(vsource7)
      let const.stored_gidl = @n.xgidl.nsg13_hv_pmos[igidl]
      let const.stored_clamp = i(vgidl)
      let const.selected = (const.selected + 1) % 8
      let const.index = const.index + 1
    end
    let const.side = const.side + 1
  end
  let const.pad_number = const.pad_number + 1
end

* one row a state: the code, every pad's level and every pad's current into the pin
setplot new
let state = vector(32)
let code = stored_code
let vpad0 = stored_level0
let vpad1 = stored_level1
let vpad2 = stored_level2
let vpad3 = stored_level3
let vpad4 = stored_level4
let vpad5 = stored_level5
let vpad6 = stored_level6
let vpad7 = stored_level7
let ipad0 = stored_current0
let ipad1 = stored_current1
let ipad2 = stored_current2
let ipad3 = stored_current3
let ipad4 = stored_current4
let ipad5 = stored_current5
let ipad6 = stored_current6
let ipad7 = stored_current7
set wr_singlescale
set wr_vecnames
wrdata leakage.txt code vpad0 vpad1 vpad2 vpad3 vpad4 vpad5 vpad6 vpad7 ipad0 ipad1 ipad2 ipad3 ipad4 ipad5 ipad6 ipad7

* the primary PMOS clamp's GIDL and its whole drain current with the pad at 0.3 V
let gidl_na = 1e9 * abs(stored_gidl)
let pmos_clamp_na = 1e9 * abs(stored_clamp)
echo "gidl_na = $&gidl_na"
echo "pmos_clamp_na = $&pmos_clamp_na"
.endc
.end
