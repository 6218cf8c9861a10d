primary clamps in forward and on modes at 1 V beyond each rail
vdd vdd 0 dc {vdd}

* schematic copies of the clamp devices, whose channel current the drawn cell can't separate
vnmos nmos_pad 0 dc -1
xnmos nmos_pad 0 0 0 sg13_hv_nmos w=88u l=0.6u ng=8
vpmos pmos_pad 0 dc {vdd + 1}
xpmos pmos_pad vdd vdd vdd sg13_hv_pmos w=266u l=0.6u ng=14

* the drawn cell, whose total current the rows hold
vlow low_pad 0 dc -1
xlow low_pad vdd 0 pad_clamp
vhigh high_pad 0 dc {vdd + 1}
xhigh high_pad vdd 0 pad_clamp

.options method=gear reltol=1e-4

.control
op
let nmos_ids_ma = 1e3 * abs(@n.xnmos.nsg13_hv_nmos[ids])
let pmos_ids_ma = 1e3 * abs(@n.xpmos.nsg13_hv_pmos[ids])
let cell_low_ma = 1e3 * abs(i(vlow))
let cell_high_ma = 1e3 * abs(i(vhigh))
echo "nmos_ids_ma = $&nmos_ids_ma"
echo "pmos_ids_ma = $&pmos_ids_ma"
echo "cell_low_ma = $&cell_low_ma"
echo "cell_high_ma = $&cell_high_ma"
.endc
.end
