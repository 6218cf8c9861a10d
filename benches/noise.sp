output noise of the whole channel, pad 0 selected
.include ../netlist/padmux.spice

xdut pad0 pad1 pad2 pad3 s0 s1 out ibias vdd 0 padmux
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

* code 0 held
vselect0 select0 0 dc 0
rselect0 select0 s0 1k
vselect1 select1 0 dc 0
rselect1 select1 s1 1k

.options reltol=1e-4 vntol=1e-7

.control
set wr_singlescale
set wr_vecnames
noise v(out) vsource0 dec 50 20 20k 1
wrdata noise_density.txt noise1.onoise_spectrum
setplot noise2
let out_uvrms = onoise_total*1e6
echo out_uvrms = $&out_uvrms

* each op-amp device as the root sum of its own sources: the device total that ngspice lists for the
* kit's MOS counts the channel noise twice, and one of its two flicker entries is always zero
set sources = ( flicker idid ididedge igig igs igd ibd ibs rgate rbulk rwell rdrain rsource rjund rjuns )
let opamp_sq = 0

* input pair, inverting side
let group_sq = 0
foreach device xbuffer.xm1a.nsg13_hv_nmos xbuffer.xm1b.nsg13_hv_nmos xbuffer.xm1c.nsg13_hv_nmos xbuffer.xm1d.nsg13_hv_nmos
  foreach source $sources
    let group_sq = group_sq + onoise_total_n.xdut.{$device}_{$source}^2
  end
end
let opamp_sq = opamp_sq + group_sq
let noise_m1_uvrms = sqrt(group_sq)*1e6
echo noise_m1_uvrms = $&noise_m1_uvrms

* input pair, non-inverting side
let group_sq = 0
foreach device xbuffer.xm2a.nsg13_hv_nmos xbuffer.xm2b.nsg13_hv_nmos xbuffer.xm2c.nsg13_hv_nmos xbuffer.xm2d.nsg13_hv_nmos
  foreach source $sources
    let group_sq = group_sq + onoise_total_n.xdut.{$device}_{$source}^2
  end
end
let opamp_sq = opamp_sq + group_sq
let noise_m2_uvrms = sqrt(group_sq)*1e6
echo noise_m2_uvrms = $&noise_m2_uvrms

* mirror load, diode side
let group_sq = 0
foreach device xbuffer.xm3a.nsg13_hv_pmos xbuffer.xm3b.nsg13_hv_pmos
  foreach source $sources
    let group_sq = group_sq + onoise_total_n.xdut.{$device}_{$source}^2
  end
end
let opamp_sq = opamp_sq + group_sq
let noise_m3_uvrms = sqrt(group_sq)*1e6
echo noise_m3_uvrms = $&noise_m3_uvrms

* mirror load, output side
let group_sq = 0
foreach device xbuffer.xm4a.nsg13_hv_pmos xbuffer.xm4b.nsg13_hv_pmos
  foreach source $sources
    let group_sq = group_sq + onoise_total_n.xdut.{$device}_{$source}^2
  end
end
let opamp_sq = opamp_sq + group_sq
let noise_m4_uvrms = sqrt(group_sq)*1e6
echo noise_m4_uvrms = $&noise_m4_uvrms

* cascodes
let group_sq = 0
foreach device xbuffer.xmc1a.nsg13_hv_nmos xbuffer.xmc1b.nsg13_hv_nmos xbuffer.xmc2a.nsg13_hv_nmos xbuffer.xmc2b.nsg13_hv_nmos
  foreach source $sources
    let group_sq = group_sq + onoise_total_n.xdut.{$device}_{$source}^2
  end
end
let opamp_sq = opamp_sq + group_sq
let noise_mc_uvrms = sqrt(group_sq)*1e6
echo noise_mc_uvrms = $&noise_mc_uvrms

* cascode sinks
let group_sq = 0
foreach device xbuffer.xms1a.nsg13_hv_nmos xbuffer.xms1b.nsg13_hv_nmos xbuffer.xms2a.nsg13_hv_nmos xbuffer.xms2b.nsg13_hv_nmos
  foreach source $sources
    let group_sq = group_sq + onoise_total_n.xdut.{$device}_{$source}^2
  end
end
let opamp_sq = opamp_sq + group_sq
let noise_ms_uvrms = sqrt(group_sq)*1e6
echo noise_ms_uvrms = $&noise_ms_uvrms

* second stage
let group_sq = 0
foreach device xbuffer.xm6.nsg13_hv_pmos
  foreach source $sources
    let group_sq = group_sq + onoise_total_n.xdut.{$device}_{$source}^2
  end
end
let opamp_sq = opamp_sq + group_sq
let noise_m6_uvrms = sqrt(group_sq)*1e6
echo noise_m6_uvrms = $&noise_m6_uvrms

* tail
let group_sq = 0
foreach device xbuffer.xm5a.nsg13_hv_nmos xbuffer.xm5b.nsg13_hv_nmos xbuffer.xm5c.nsg13_hv_nmos xbuffer.xm5d.nsg13_hv_nmos
  foreach source $sources
    let group_sq = group_sq + onoise_total_n.xdut.{$device}_{$source}^2
  end
end
let opamp_sq = opamp_sq + group_sq
let noise_m5_uvrms = sqrt(group_sq)*1e6
echo noise_m5_uvrms = $&noise_m5_uvrms

* sink
let group_sq = 0
foreach device xbuffer.xm7a.nsg13_hv_nmos xbuffer.xm7b.nsg13_hv_nmos xbuffer.xm7c.nsg13_hv_nmos xbuffer.xm7d.nsg13_hv_nmos xbuffer.xm7e.nsg13_hv_nmos
  foreach source $sources
    let group_sq = group_sq + onoise_total_n.xdut.{$device}_{$source}^2
  end
end
let opamp_sq = opamp_sq + group_sq
let noise_m7_uvrms = sqrt(group_sq)*1e6
echo noise_m7_uvrms = $&noise_m7_uvrms

* cascode gate bias
let group_sq = 0
foreach device xbuffer.xms3.nsg13_hv_nmos xbuffer.xmpd.nsg13_hv_pmos xbuffer.xmpb.nsg13_hv_pmos xbuffer.xmda.nsg13_hv_nmos xbuffer.xmdb.nsg13_hv_nmos
  foreach source $sources
    let group_sq = group_sq + onoise_total_n.xdut.{$device}_{$source}^2
  end
end
let opamp_sq = opamp_sq + group_sq
let noise_vcn_uvrms = sqrt(group_sq)*1e6
echo noise_vcn_uvrms = $&noise_vcn_uvrms

* bias diode and gate line
let group_sq = 0
foreach device xbias.xmb.nsg13_hv_nmos xbias.xmg.nsg13_hv_nmos
  foreach source $sources
    let group_sq = group_sq + onoise_total_n.xdut.{$device}_{$source}^2
  end
end
let opamp_sq = opamp_sq + group_sq
let noise_bias_uvrms = sqrt(group_sq)*1e6
echo noise_bias_uvrms = $&noise_bias_uvrms

* channel thermal and flicker parts over the same devices
let thermal_sq = 0
let flicker_sq = 0
foreach device xbuffer.xm1a.nsg13_hv_nmos xbuffer.xm1b.nsg13_hv_nmos xbuffer.xm1c.nsg13_hv_nmos xbuffer.xm1d.nsg13_hv_nmos xbuffer.xm2a.nsg13_hv_nmos xbuffer.xm2b.nsg13_hv_nmos xbuffer.xm2c.nsg13_hv_nmos xbuffer.xm2d.nsg13_hv_nmos xbuffer.xm3a.nsg13_hv_pmos xbuffer.xm3b.nsg13_hv_pmos xbuffer.xm4a.nsg13_hv_pmos xbuffer.xm4b.nsg13_hv_pmos xbuffer.xmc1a.nsg13_hv_nmos xbuffer.xmc1b.nsg13_hv_nmos xbuffer.xmc2a.nsg13_hv_nmos xbuffer.xmc2b.nsg13_hv_nmos xbuffer.xms1a.nsg13_hv_nmos xbuffer.xms1b.nsg13_hv_nmos xbuffer.xms2a.nsg13_hv_nmos xbuffer.xms2b.nsg13_hv_nmos xbuffer.xm6.nsg13_hv_pmos xbuffer.xm5a.nsg13_hv_nmos xbuffer.xm5b.nsg13_hv_nmos xbuffer.xm5c.nsg13_hv_nmos xbuffer.xm5d.nsg13_hv_nmos xbuffer.xm7a.nsg13_hv_nmos xbuffer.xm7b.nsg13_hv_nmos xbuffer.xm7c.nsg13_hv_nmos xbuffer.xm7d.nsg13_hv_nmos xbuffer.xm7e.nsg13_hv_nmos xbuffer.xms3.nsg13_hv_nmos xbuffer.xmpd.nsg13_hv_pmos xbuffer.xmpb.nsg13_hv_pmos xbuffer.xmda.nsg13_hv_nmos xbuffer.xmdb.nsg13_hv_nmos xbias.xmb.nsg13_hv_nmos xbias.xmg.nsg13_hv_nmos
  let thermal_sq = thermal_sq + onoise_total_n.xdut.{$device}_idid^2
  let flicker_sq = flicker_sq + onoise_total_n.xdut.{$device}_flicker^2
end

* totals by kind
let opamp_uvrms = sqrt(opamp_sq)*1e6
let opamp_thermal_uvrms = sqrt(thermal_sq)*1e6
let opamp_flicker_uvrms = sqrt(flicker_sq)*1e6
echo opamp_uvrms = $&opamp_uvrms
echo opamp_thermal_uvrms = $&opamp_thermal_uvrms
echo opamp_flicker_uvrms = $&opamp_flicker_uvrms

* source resistors, and the rest of the channel (pad rppd, switch, clamps) by difference
let source_sq = onoise_total_rsource0^2 + onoise_total_rsource1^2 + onoise_total_rsource2^2 + onoise_total_rsource3^2
let source_uvrms = sqrt(source_sq)*1e6
let rest_uvrms = sqrt(onoise_total^2 - opamp_sq - source_sq)*1e6
echo source_uvrms = $&source_uvrms
echo channel_rest_uvrms = $&rest_uvrms
.endc

.end
