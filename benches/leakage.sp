pad leakage with the channel on and off at both ends of the pad range
.include ../netlist/padmux.spice

xdut pad0 pad1 pad2 pad3 s0 s1 out ibias vdd 0 padmux
vdd vdd 0 dc {vdd}
iref vdd ibias dc 1u
cload out 0 5p

.param level0=0.3 level1=3.0 level2=3.0 level3=3.0
vsource0 source0 0 dc {level0}
rsource0 source0 pad0 1k
vsource1 source1 0 dc {level1}
rsource1 source1 pad1 1k
vsource2 source2 0 dc {level2}
rsource2 source2 pad2 1k
vsource3 source3 0 dc {level3}
rsource3 source3 pad3 1k

.param code0=0 code1=0
vselect0 select0 0 dc {code0 * vdd}
rselect0 select0 s0 1k
vselect1 select1 0 dc {code1 * vdd}
rselect1 select1 s1 1k

* primary PMOS clamp alone, sized as in pad_clamp
vgidl gidl 0 dc 0.3
xgidl gidl vdd vdd vdd sg13_hv_pmos w=266u l=0.6u ng=14

.options method=gear reltol=1e-4

.control
* pad k at one end and the other pads at the other, under each of the four codes
let stored_code = vector(32)
let stored_level0 = vector(32)
let stored_level1 = vector(32)
let stored_level2 = vector(32)
let stored_level3 = vector(32)
let stored_current0 = vector(32)
let stored_current1 = vector(32)
let stored_current2 = vector(32)
let stored_current3 = vector(32)
let stored_gidl = 0
let stored_clamp = 0
let index = 0
let pad_number = 0
repeat 4
  let side = 0
  repeat 2
    let own_level = 0.3 + 2.7 * side
    let other_level = 3.0 - 2.7 * side
    alterparam level0 = $&other_level
    alterparam level1 = $&other_level
    alterparam level2 = $&other_level
    alterparam level3 = $&other_level
    alterparam level$&pad_number = $&own_level
    let selected = 0
    repeat 4
      let bit0 = selected % 2
      let bit1 = floor(selected / 2)
      alterparam code0 = $&bit0
      alterparam code1 = $&bit1
      reset
      op
      let const.stored_code[const.index] = const.selected
      let const.stored_level0[const.index] = v(pad0)
      let const.stored_level1[const.index] = v(pad1)
      let const.stored_level2[const.index] = v(pad2)
      let const.stored_level3[const.index] = v(pad3)
      let const.stored_current0[const.index] = -i(vsource0)
      let const.stored_current1[const.index] = -i(vsource1)
      let const.stored_current2[const.index] = -i(vsource2)
      let const.stored_current3[const.index] = -i(vsource3)
      let const.stored_gidl = @n.xgidl.nsg13_hv_pmos[igidl]
      let const.stored_clamp = i(vgidl)
      let const.selected = const.selected + 1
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
let ipad0 = stored_current0
let ipad1 = stored_current1
let ipad2 = stored_current2
let ipad3 = stored_current3
set wr_singlescale
set wr_vecnames
wrdata leakage.txt code vpad0 vpad1 vpad2 vpad3 ipad0 ipad1 ipad2 ipad3

* the primary PMOS clamp's GIDL and its whole drain current with the pad at 0.3 V
let gidl_na = 1e9 * abs(stored_gidl)
let pmos_clamp_na = 1e9 * abs(stored_clamp)
echo "gidl_na = $&gidl_na"
echo "pmos_clamp_na = $&pmos_clamp_na"
.endc
.end
