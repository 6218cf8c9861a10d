fullswing-padmux switching: break before make over every select change
* typed out by switching_deck.py: change that script, not this deck
.include ../../netlist/padmux8.spice
.options reltol=1e-3 vntol=1e-7 method=gear

* supply ramp and reference
vdd vdd 0 pwl(0 0 10000n {vdd})
iref vdd ibias dc 1u

* channel
xdut pad0 pad1 pad2 pad3 pad4 pad5 pad6 pad7 s0 s1 s2 out ibias vdd 0 padmux8
cload out 0 5p
rpad0 pad0src pad0 1k
rpad1 pad1src pad1 1k
rpad2 pad2src pad2 1k
rpad3 pad3src pad3 1k
rpad4 pad4src pad4 1k
rpad5 pad5src pad5 1k
rpad6 pad6src pad6 1k
rpad7 pad7src pad7 1k
rs0 s0src s0 1k
rs1 s1src s1 1k
rs2 s2src s2 1k

* pads: each slot sets the selected pad and the others, then changes the code half a slot later
* slots of 300 ns from 12000 ns, code sequence 7 0 4 1 5 2 6 3 7, the old pad low and high in turn
vpad0 pad0src 0 pwl(
+ 0n 0 11000n 0 11010n 3.0 12300n 3.0 12310n 3.0 12600n 3.0
+ 12610n 3.0 12900n 3.0 12910n 0.3 13200n 0.3 13210n 3.0 13500n 3.0
+ 13510n 0.3 13800n 0.3 13810n 3.0 14100n 3.0 14110n 0.3 )
vpad1 pad1src 0 pwl(
+ 0n 0 11000n 0 11010n 3.0 12300n 3.0 12310n 0.3 12600n 0.3
+ 12610n 3.0 12900n 3.0 12910n 3.0 13200n 3.0 13210n 3.0 13500n 3.0
+ 13510n 0.3 13800n 0.3 13810n 3.0 14100n 3.0 14110n 0.3 )
vpad2 pad2src 0 pwl(
+ 0n 0 11000n 0 11010n 3.0 12300n 3.0 12310n 0.3 12600n 0.3
+ 12610n 3.0 12900n 3.0 12910n 0.3 13200n 0.3 13210n 3.0 13500n 3.0
+ 13510n 3.0 13800n 3.0 13810n 3.0 14100n 3.0 14110n 0.3 )
vpad3 pad3src 0 pwl(
+ 0n 0 11000n 0 11010n 3.0 12300n 3.0 12310n 0.3 12600n 0.3
+ 12610n 3.0 12900n 3.0 12910n 0.3 13200n 0.3 13210n 3.0 13500n 3.0
+ 13510n 0.3 13800n 0.3 13810n 3.0 14100n 3.0 14110n 3.0 )
vpad4 pad4src 0 pwl(
+ 0n 0 11000n 0 11010n 3.0 12300n 3.0 12310n 0.3 12600n 0.3
+ 12610n 0.3 12900n 0.3 12910n 0.3 13200n 0.3 13210n 3.0 13500n 3.0
+ 13510n 0.3 13800n 0.3 13810n 3.0 14100n 3.0 14110n 0.3 )
vpad5 pad5src 0 pwl(
+ 0n 0 11000n 0 11010n 3.0 12300n 3.0 12310n 0.3 12600n 0.3
+ 12610n 3.0 12900n 3.0 12910n 0.3 13200n 0.3 13210n 0.3 13500n 0.3
+ 13510n 0.3 13800n 0.3 13810n 3.0 14100n 3.0 14110n 0.3 )
vpad6 pad6src 0 pwl(
+ 0n 0 11000n 0 11010n 3.0 12300n 3.0 12310n 0.3 12600n 0.3
+ 12610n 3.0 12900n 3.0 12910n 0.3 13200n 0.3 13210n 3.0 13500n 3.0
+ 13510n 0.3 13800n 0.3 13810n 0.3 14100n 0.3 14110n 0.3 )
vpad7 pad7src 0 pwl(
+ 0n 0 11000n 0 11010n 0.3 12300n 0.3 12310n 0.3 12600n 0.3
+ 12610n 3.0 12900n 3.0 12910n 0.3 13200n 0.3 13210n 3.0 13500n 3.0
+ 13510n 0.3 13800n 0.3 13810n 3.0 14100n 3.0 14110n 0.3 )

* select pins
vs0 s0src 0 pwl(
+ 0n 0 10000n {vdd} 12150n {vdd} 12160n 0 12450n 0 12460n 0
+ 12750n 0 12760n {vdd} 13050n {vdd} 13060n {vdd} 13350n {vdd} 13360n 0
+ 13650n 0 13660n 0 13950n 0 13960n {vdd} 14250n {vdd} 14260n {vdd} )
vs1 s1src 0 pwl(
+ 0n 0 10000n {vdd} 12150n {vdd} 12160n 0 12450n 0 12460n 0
+ 12750n 0 12760n 0 13050n 0 13060n 0 13350n 0 13360n {vdd}
+ 13650n {vdd} 13660n {vdd} 13950n {vdd} 13960n {vdd} 14250n {vdd} 14260n {vdd} )
vs2 s2src 0 pwl(
+ 0n 0 10000n {vdd} 12150n {vdd} 12160n 0 12450n 0 12460n {vdd}
+ 12750n {vdd} 12760n 0 13050n 0 13060n {vdd} 13350n {vdd} 13360n 0
+ 13650n 0 13660n {vdd} 13950n {vdd} 13960n 0 14250n 0 14260n {vdd} )

* breakpoint grid: keeps the step at 0.5 ns or less for 40 ns from each select edge,
* while tmax stays at 2 ns elsewhere, so the long supply ramp costs little
vgrid0 grid0 0 pulse(0 1 12150n 0.5n 0.5n 0.5n 2n 20)
vgrid1 grid1 grid0 pulse(0 1 12450n 0.5n 0.5n 0.5n 2n 20)
vgrid2 grid2 grid1 pulse(0 1 12750n 0.5n 0.5n 0.5n 2n 20)
vgrid3 grid3 grid2 pulse(0 1 13050n 0.5n 0.5n 0.5n 2n 20)
vgrid4 grid4 grid3 pulse(0 1 13350n 0.5n 0.5n 0.5n 2n 20)
vgrid5 grid5 grid4 pulse(0 1 13650n 0.5n 0.5n 0.5n 2n 20)
vgrid6 grid6 grid5 pulse(0 1 13950n 0.5n 0.5n 0.5n 2n 20)
vgrid7 grid7 grid6 pulse(0 1 14250n 0.5n 0.5n 0.5n 2n 20)
rgrid grid7 0 1meg

.control
save v(s0src) v(s1src) v(s2src) v(pad0src) v(pad1src) v(pad2src) v(pad3src) v(pad4src) v(pad5src) v(pad6src) v(pad7src) i(vpad0) i(vpad1) i(vpad2) i(vpad3) i(vpad4) i(vpad5) i(vpad6) i(vpad7) v(xdut.en0) v(xdut.en1) v(xdut.en2) v(xdut.en3) v(xdut.en4) v(xdut.en5) v(xdut.en6) v(xdut.en7) v(xdut.enb0) v(xdut.enb1) v(xdut.enb2) v(xdut.enb3) v(xdut.enb4) v(xdut.enb5) v(xdut.enb6) v(xdut.enb7) v(xdut.mux)
tran 0.2n 14400n 11900n 2n
set wr_singlescale
set wr_vecnames
wrdata switching.txt v(s0src) v(s1src) v(s2src) v(pad0src) v(pad1src) v(pad2src) v(pad3src) v(pad4src) v(pad5src) v(pad6src) v(pad7src) i(vpad0) i(vpad1) i(vpad2) i(vpad3) i(vpad4) i(vpad5) i(vpad6) i(vpad7) v(xdut.en0) v(xdut.en1) v(xdut.en2) v(xdut.en3) v(xdut.en4) v(xdut.en5) v(xdut.en6) v(xdut.en7) v(xdut.enb0) v(xdut.enb1) v(xdut.enb2) v(xdut.enb3) v(xdut.enb4) v(xdut.enb5) v(xdut.enb6) v(xdut.enb7) v(xdut.mux)
.endc
.end
