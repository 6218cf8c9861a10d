whole channel after power-up, each of eight pads selected in turn
.include ../../netlist/padmux8.spice

xdut pad0 pad1 pad2 pad3 pad4 pad5 pad6 pad7 s0 s1 s2 out ibias vdd 0 padmux8
vdd vdd 0 pwl(0 0 10u {vdd})
iref vdd ibias dc 1u
cload out 0 5p

* pads at distinct levels inside the buffer's range, neighbouring codes at least 0.15 V apart
vsource0 source0 0 dc 1.20
rsource0 source0 pad0 1k
vsource1 source1 0 dc 1.55
rsource1 source1 pad1 1k
vsource2 source2 0 dc 1.85
rsource2 source2 pad2 1k
vsource3 source3 0 dc 2.10
rsource3 source3 pad3 1k
vsource4 source4 0 dc 1.35
rsource4 source4 pad4 1k
vsource5 source5 0 dc 1.70
rsource5 source5 pad5 1k
vsource6 source6 0 dc 2.00
rsource6 source6 pad6 1k
vsource7 source7 0 dc 1.25
rsource7 source7 pad7 1k

* select: code 0 to 7 in 20 us slots after the ramp
vselect0 select0 0 pwl(0 0 30u 0 30.01u {vdd} 50u {vdd} 50.01u 0 70u 0 70.01u {vdd} 90u {vdd} 90.01u 0
+ 110u 0 110.01u {vdd} 130u {vdd} 130.01u 0 150u 0 150.01u {vdd})
rselect0 select0 s0 1k
vselect1 select1 0 pwl(0 0 50u 0 50.01u {vdd} 90u {vdd} 90.01u 0 130u 0 130.01u {vdd})
rselect1 select1 s1 1k
vselect2 select2 0 pwl(0 0 90u 0 90.01u {vdd})
rselect2 select2 s2 1k

* trtol = 1: at ff, 3.0 V and -20 C the four-input channel's default step control stalled after a select edge
.options method=gear reltol=1e-4 vntol=1e-7 trtol=1
.tran 10n 170u 0 50n

.control
set wr_singlescale
set wr_vecnames
run

* a run cut short prints no error at all, so nothing partial reads as a result
let stop = time[length(time) - 1]
if stop < 169.95u
  echo "channel: the transient stopped at $&stop s, before the last slot ends"
else
  * worst error at the end of each slot
  let errors = vector(8)
  let error = abs(v(out) - v(pad0))
  meas tran error0 find error at=29.9u
  let errors[0] = error0
  let error = abs(v(out) - v(pad1))
  meas tran error1 find error at=49.9u
  let errors[1] = error1
  let error = abs(v(out) - v(pad2))
  meas tran error2 find error at=69.9u
  let errors[2] = error2
  let error = abs(v(out) - v(pad3))
  meas tran error3 find error at=89.9u
  let errors[3] = error3
  let error = abs(v(out) - v(pad4))
  meas tran error4 find error at=109.9u
  let errors[4] = error4
  let error = abs(v(out) - v(pad5))
  meas tran error5 find error at=129.9u
  let errors[5] = error5
  let error = abs(v(out) - v(pad6))
  meas tran error6 find error at=149.9u
  let errors[6] = error6
  let error = abs(v(out) - v(pad7))
  meas tran error7 find error at=169.9u
  let errors[7] = error7
  let error_mv = 1000 * vecmax(errors)
  print error_mv
end

linearize v(out) v(pad0) v(pad1) v(pad2) v(pad3) v(pad4) v(pad5) v(pad6) v(pad7) v(s0) v(s1) v(s2) v(vdd)
wrdata channel.txt v(out) v(pad0) v(pad1) v(pad2) v(pad3) v(pad4) v(pad5) v(pad6) v(pad7) v(s0) v(s1) v(s2) v(vdd)
.endc
.end
