fullswing-padmux injection: channels 0 and 1 at the ends of the pad range
* typed out by injection_deck.py: change that script, not this deck
.include ../netlist/padmux.spice
.options reltol=1e-5 vntol=1e-7 method=gear

vdd vdd 0 dc {vdd}
iref vdd ibias dc 1u

* channel
xdut pad0 pad1 pad2 pad3 s0 s1 out ibias vdd 0 padmux
cload out 0 5p
rpad0 pad0src pad0 1k
rpad1 pad1src pad1 1k
rpad2 pad2src pad2 1k
rpad3 pad3src pad3 1k
rs0 s0src s0 1k
rs1 s1src s1 1k

* every pad at 0.3, 3 V in turn, 30 us to settle, then a one-bit select change every 31 us,
* code sequence 0 1 0 at each level
vpad0 pad0src 0 pwl(
+ 0n 0.3 92000n 0.3 92010n 3.0 )
vpad1 pad1src 0 pwl(
+ 0n 0.3 92000n 0.3 92010n 3.0 )
vpad2 pad2src 0 pwl(
+ 0n 0.3 92000n 0.3 92010n 3.0 )
vpad3 pad3src 0 pwl(
+ 0n 0.3 92000n 0.3 92010n 3.0 )

* select pins
vs0 s0src 0 pwl(
+ 0n 0 30000n 0 30010n {vdd} 61000n {vdd} 61010n 0 122000n 0
+ 122010n {vdd} 153000n {vdd} 153010n 0 )
vs1 s1src 0 pwl(
+ 0n 0 )

* breakpoint grid: the step stays at 0.2 ns or less for 60 ns from each select edge and at
* 1000 ns or less elsewhere
vgrid0 grid0 0 pulse(0 1 30000n 0.2n 0.2n 0.2n 0.8n 75)
vgrid1 grid1 grid0 pulse(0 1 61000n 0.2n 0.2n 0.2n 0.8n 75)
vgrid2 grid2 grid1 pulse(0 1 122000n 0.2n 0.2n 0.2n 0.8n 75)
vgrid3 grid3 grid2 pulse(0 1 153000n 0.2n 0.2n 0.2n 0.8n 75)
rgrid grid3 0 1meg

.control
save v(s0src) v(s1src) v(pad0src) v(pad1src) v(pad2src) v(pad3src) i(vpad0) i(vpad1) i(vpad2) i(vpad3) v(xdut.en0) v(xdut.en1) v(xdut.en2) v(xdut.en3) v(xdut.enb0) v(xdut.enb1) v(xdut.enb2) v(xdut.enb3) v(xdut.mux) v(out) v(xdut.none) v(xdut.noneb)
tran 0.2n 184000n 29000n 1000n
set wr_singlescale
set wr_vecnames
wrdata injection.txt v(s0src) v(s1src) v(pad0src) v(pad1src) v(pad2src) v(pad3src) i(vpad0) i(vpad1) i(vpad2) i(vpad3) v(xdut.en0) v(xdut.en1) v(xdut.en2) v(xdut.en3) v(xdut.enb0) v(xdut.enb1) v(xdut.enb2) v(xdut.enb3) v(xdut.mux) v(out) v(xdut.none) v(xdut.noneb)
.endc
.end
