fullswing-padmux injection: select changes between pads held at one level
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

* every pad at 0.3, 1.15, 1.65, 2.15, 3 V in turn, 30 us to settle, then a one-bit select change every 31 us,
* code sequence 0 1 0 2 3 1 3 2 0 at each level
vpad0 pad0src 0 pwl(
+ 0n 0.3 278000n 0.3 278010n 1.15 556000n 1.15 556010n 1.65 834000n 1.65
+ 834010n 2.15 1112000n 2.15 1112010n 3.0 )
vpad1 pad1src 0 pwl(
+ 0n 0.3 278000n 0.3 278010n 1.15 556000n 1.15 556010n 1.65 834000n 1.65
+ 834010n 2.15 1112000n 2.15 1112010n 3.0 )
vpad2 pad2src 0 pwl(
+ 0n 0.3 278000n 0.3 278010n 1.15 556000n 1.15 556010n 1.65 834000n 1.65
+ 834010n 2.15 1112000n 2.15 1112010n 3.0 )
vpad3 pad3src 0 pwl(
+ 0n 0.3 278000n 0.3 278010n 1.15 556000n 1.15 556010n 1.65 834000n 1.65
+ 834010n 2.15 1112000n 2.15 1112010n 3.0 )

* select pins
vs0 s0src 0 pwl(
+ 0n 0 30000n 0 30010n {vdd} 61000n {vdd} 61010n 0 123000n 0
+ 123010n {vdd} 216000n {vdd} 216010n 0 308000n 0 308010n {vdd} 339000n {vdd}
+ 339010n 0 401000n 0 401010n {vdd} 494000n {vdd} 494010n 0 586000n 0
+ 586010n {vdd} 617000n {vdd} 617010n 0 679000n 0 679010n {vdd} 772000n {vdd}
+ 772010n 0 864000n 0 864010n {vdd} 895000n {vdd} 895010n 0 957000n 0
+ 957010n {vdd} 1050000n {vdd} 1050010n 0 1142000n 0 1142010n {vdd} 1173000n {vdd}
+ 1173010n 0 1235000n 0 1235010n {vdd} 1328000n {vdd} 1328010n 0 )
vs1 s1src 0 pwl(
+ 0n 0 92000n 0 92010n {vdd} 154000n {vdd} 154010n 0 185000n 0
+ 185010n {vdd} 247000n {vdd} 247010n 0 370000n 0 370010n {vdd} 432000n {vdd}
+ 432010n 0 463000n 0 463010n {vdd} 525000n {vdd} 525010n 0 648000n 0
+ 648010n {vdd} 710000n {vdd} 710010n 0 741000n 0 741010n {vdd} 803000n {vdd}
+ 803010n 0 926000n 0 926010n {vdd} 988000n {vdd} 988010n 0 1019000n 0
+ 1019010n {vdd} 1081000n {vdd} 1081010n 0 1204000n 0 1204010n {vdd} 1266000n {vdd}
+ 1266010n 0 1297000n 0 1297010n {vdd} 1359000n {vdd} 1359010n 0 )

* breakpoint grid: the step stays at 0.2 ns or less for 60 ns from each select edge and at
* 1000 ns or less elsewhere
vgrid0 grid0 0 pulse(0 1 30000n 0.2n 0.2n 0.2n 0.8n 75)
vgrid1 grid1 grid0 pulse(0 1 61000n 0.2n 0.2n 0.2n 0.8n 75)
vgrid2 grid2 grid1 pulse(0 1 92000n 0.2n 0.2n 0.2n 0.8n 75)
vgrid3 grid3 grid2 pulse(0 1 123000n 0.2n 0.2n 0.2n 0.8n 75)
vgrid4 grid4 grid3 pulse(0 1 154000n 0.2n 0.2n 0.2n 0.8n 75)
vgrid5 grid5 grid4 pulse(0 1 185000n 0.2n 0.2n 0.2n 0.8n 75)
vgrid6 grid6 grid5 pulse(0 1 216000n 0.2n 0.2n 0.2n 0.8n 75)
vgrid7 grid7 grid6 pulse(0 1 247000n 0.2n 0.2n 0.2n 0.8n 75)
vgrid8 grid8 grid7 pulse(0 1 308000n 0.2n 0.2n 0.2n 0.8n 75)
vgrid9 grid9 grid8 pulse(0 1 339000n 0.2n 0.2n 0.2n 0.8n 75)
vgrid10 grid10 grid9 pulse(0 1 370000n 0.2n 0.2n 0.2n 0.8n 75)
vgrid11 grid11 grid10 pulse(0 1 401000n 0.2n 0.2n 0.2n 0.8n 75)
vgrid12 grid12 grid11 pulse(0 1 432000n 0.2n 0.2n 0.2n 0.8n 75)
vgrid13 grid13 grid12 pulse(0 1 463000n 0.2n 0.2n 0.2n 0.8n 75)
vgrid14 grid14 grid13 pulse(0 1 494000n 0.2n 0.2n 0.2n 0.8n 75)
vgrid15 grid15 grid14 pulse(0 1 525000n 0.2n 0.2n 0.2n 0.8n 75)
vgrid16 grid16 grid15 pulse(0 1 586000n 0.2n 0.2n 0.2n 0.8n 75)
vgrid17 grid17 grid16 pulse(0 1 617000n 0.2n 0.2n 0.2n 0.8n 75)
vgrid18 grid18 grid17 pulse(0 1 648000n 0.2n 0.2n 0.2n 0.8n 75)
vgrid19 grid19 grid18 pulse(0 1 679000n 0.2n 0.2n 0.2n 0.8n 75)
vgrid20 grid20 grid19 pulse(0 1 710000n 0.2n 0.2n 0.2n 0.8n 75)
vgrid21 grid21 grid20 pulse(0 1 741000n 0.2n 0.2n 0.2n 0.8n 75)
vgrid22 grid22 grid21 pulse(0 1 772000n 0.2n 0.2n 0.2n 0.8n 75)
vgrid23 grid23 grid22 pulse(0 1 803000n 0.2n 0.2n 0.2n 0.8n 75)
vgrid24 grid24 grid23 pulse(0 1 864000n 0.2n 0.2n 0.2n 0.8n 75)
vgrid25 grid25 grid24 pulse(0 1 895000n 0.2n 0.2n 0.2n 0.8n 75)
vgrid26 grid26 grid25 pulse(0 1 926000n 0.2n 0.2n 0.2n 0.8n 75)
vgrid27 grid27 grid26 pulse(0 1 957000n 0.2n 0.2n 0.2n 0.8n 75)
vgrid28 grid28 grid27 pulse(0 1 988000n 0.2n 0.2n 0.2n 0.8n 75)
vgrid29 grid29 grid28 pulse(0 1 1019000n 0.2n 0.2n 0.2n 0.8n 75)
vgrid30 grid30 grid29 pulse(0 1 1050000n 0.2n 0.2n 0.2n 0.8n 75)
vgrid31 grid31 grid30 pulse(0 1 1081000n 0.2n 0.2n 0.2n 0.8n 75)
vgrid32 grid32 grid31 pulse(0 1 1142000n 0.2n 0.2n 0.2n 0.8n 75)
vgrid33 grid33 grid32 pulse(0 1 1173000n 0.2n 0.2n 0.2n 0.8n 75)
vgrid34 grid34 grid33 pulse(0 1 1204000n 0.2n 0.2n 0.2n 0.8n 75)
vgrid35 grid35 grid34 pulse(0 1 1235000n 0.2n 0.2n 0.2n 0.8n 75)
vgrid36 grid36 grid35 pulse(0 1 1266000n 0.2n 0.2n 0.2n 0.8n 75)
vgrid37 grid37 grid36 pulse(0 1 1297000n 0.2n 0.2n 0.2n 0.8n 75)
vgrid38 grid38 grid37 pulse(0 1 1328000n 0.2n 0.2n 0.2n 0.8n 75)
vgrid39 grid39 grid38 pulse(0 1 1359000n 0.2n 0.2n 0.2n 0.8n 75)
rgrid grid39 0 1meg

.control
save v(s0src) v(s1src) v(pad0src) v(pad1src) v(pad2src) v(pad3src) i(vpad0) i(vpad1) i(vpad2) i(vpad3) v(xdut.en0) v(xdut.en1) v(xdut.en2) v(xdut.en3) v(xdut.enb0) v(xdut.enb1) v(xdut.enb2) v(xdut.enb3) v(xdut.mux) v(out) v(xdut.none) v(xdut.noneb)
tran 0.2n 1390000n 29000n 1000n
set wr_singlescale
set wr_vecnames
wrdata injection.txt v(s0src) v(s1src) v(pad0src) v(pad1src) v(pad2src) v(pad3src) i(vpad0) i(vpad1) i(vpad2) i(vpad3) v(xdut.en0) v(xdut.en1) v(xdut.en2) v(xdut.en3) v(xdut.enb0) v(xdut.enb1) v(xdut.enb2) v(xdut.enb3) v(xdut.mux) v(out) v(xdut.none) v(xdut.noneb)
.endc
.end
