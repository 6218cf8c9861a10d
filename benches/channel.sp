whole channel after power-up, each pad selected in turn
.include ../netlist/padmux.spice

xdut pad0 pad1 pad2 pad3 s0 s1 out ibias vdd 0 padmux
vdd vdd 0 pwl(0 0 10u {vdd})
iref vdd ibias dc 1u
cload out 0 5p

* pads at distinct levels inside the buffer's range
vsource0 source0 0 dc 1.20
rsource0 source0 pad0 1k
vsource1 source1 0 dc 1.55
rsource1 source1 pad1 1k
vsource2 source2 0 dc 1.85
rsource2 source2 pad2 1k
vsource3 source3 0 dc 2.10
rsource3 source3 pad3 1k

* select: code 0, 1, 2, 3 in 20 us slots after the ramp
vselect0 select0 0 pwl(0 0 30u 0 30.01u {vdd} 50u {vdd} 50.01u 0 70u 0 70.01u {vdd})
rselect0 select0 s0 1k
vselect1 select1 0 pwl(0 0 50u 0 50.01u {vdd})
rselect1 select1 s1 1k

.options method=gear reltol=1e-4 vntol=1e-7
.tran 10n 90u 0 50n

.meas tran error0 find par('abs(v(out) - v(pad0))') at=29.9u
.meas tran error1 find par('abs(v(out) - v(pad1))') at=49.9u
.meas tran error2 find par('abs(v(out) - v(pad2))') at=69.9u
.meas tran error3 find par('abs(v(out) - v(pad3))') at=89.9u
.meas tran error_mv param='1000 * max(max(error0, error1), max(error2, error3))'

.control
set wr_singlescale
set wr_vecnames
run
linearize v(out) v(pad0) v(pad1) v(pad2) v(pad3) v(s0) v(s1) v(vdd)
wrdata channel.txt v(out) v(pad0) v(pad1) v(pad2) v(pad3) v(s0) v(s1) v(vdd)
.endc
.end
