fullswing-padmux injection: select changes between pads held at one level
* typed out by injection_deck.py: change that script, not this deck
.include ../../netlist/padmux8.spice
.options reltol=1e-4 vntol=1e-7 method=gear

vdd vdd 0 dc {vdd}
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

* every pad at 0.3, 1.15, 1.65, 2.15, 3 V in turn, 30 us to settle, then a one-bit select change every 31 us,
* code sequence 0 1 0 2 3 2 0 4 5 4 6 7 5 7 3 1 5 1 3 7 6 2 6 4 0 at each level
vpad0 pad0src 0 pwl(
+ 0n 0.3 774000n 0.3 774010n 1.15 1548000n 1.15 1548010n 1.65 2322000n 1.65
+ 2322010n 2.15 3096000n 2.15 3096010n 3.0 )
vpad1 pad1src 0 pwl(
+ 0n 0.3 774000n 0.3 774010n 1.15 1548000n 1.15 1548010n 1.65 2322000n 1.65
+ 2322010n 2.15 3096000n 2.15 3096010n 3.0 )
vpad2 pad2src 0 pwl(
+ 0n 0.3 774000n 0.3 774010n 1.15 1548000n 1.15 1548010n 1.65 2322000n 1.65
+ 2322010n 2.15 3096000n 2.15 3096010n 3.0 )
vpad3 pad3src 0 pwl(
+ 0n 0.3 774000n 0.3 774010n 1.15 1548000n 1.15 1548010n 1.65 2322000n 1.65
+ 2322010n 2.15 3096000n 2.15 3096010n 3.0 )
vpad4 pad4src 0 pwl(
+ 0n 0.3 774000n 0.3 774010n 1.15 1548000n 1.15 1548010n 1.65 2322000n 1.65
+ 2322010n 2.15 3096000n 2.15 3096010n 3.0 )
vpad5 pad5src 0 pwl(
+ 0n 0.3 774000n 0.3 774010n 1.15 1548000n 1.15 1548010n 1.65 2322000n 1.65
+ 2322010n 2.15 3096000n 2.15 3096010n 3.0 )
vpad6 pad6src 0 pwl(
+ 0n 0.3 774000n 0.3 774010n 1.15 1548000n 1.15 1548010n 1.65 2322000n 1.65
+ 2322010n 2.15 3096000n 2.15 3096010n 3.0 )
vpad7 pad7src 0 pwl(
+ 0n 0.3 774000n 0.3 774010n 1.15 1548000n 1.15 1548010n 1.65 2322000n 1.65
+ 2322010n 2.15 3096000n 2.15 3096010n 3.0 )

* select pins
vs0 s0src 0 pwl(
+ 0n 0 30000n 0 30010n {vdd} 61000n {vdd} 61010n 0 123000n 0
+ 123010n {vdd} 154000n {vdd} 154010n 0 247000n 0 247010n {vdd} 278000n {vdd}
+ 278010n 0 340000n 0 340010n {vdd} 619000n {vdd} 619010n 0 804000n 0
+ 804010n {vdd} 835000n {vdd} 835010n 0 897000n 0 897010n {vdd} 928000n {vdd}
+ 928010n 0 1021000n 0 1021010n {vdd} 1052000n {vdd} 1052010n 0 1114000n 0
+ 1114010n {vdd} 1393000n {vdd} 1393010n 0 1578000n 0 1578010n {vdd} 1609000n {vdd}
+ 1609010n 0 1671000n 0 1671010n {vdd} 1702000n {vdd} 1702010n 0 1795000n 0
+ 1795010n {vdd} 1826000n {vdd} 1826010n 0 1888000n 0 1888010n {vdd} 2167000n {vdd}
+ 2167010n 0 2352000n 0 2352010n {vdd} 2383000n {vdd} 2383010n 0 2445000n 0
+ 2445010n {vdd} 2476000n {vdd} 2476010n 0 2569000n 0 2569010n {vdd} 2600000n {vdd}
+ 2600010n 0 2662000n 0 2662010n {vdd} 2941000n {vdd} 2941010n 0 3126000n 0
+ 3126010n {vdd} 3157000n {vdd} 3157010n 0 3219000n 0 3219010n {vdd} 3250000n {vdd}
+ 3250010n 0 3343000n 0 3343010n {vdd} 3374000n {vdd} 3374010n 0 3436000n 0
+ 3436010n {vdd} 3715000n {vdd} 3715010n 0 )
vs1 s1src 0 pwl(
+ 0n 0 92000n 0 92010n {vdd} 185000n {vdd} 185010n 0 309000n 0
+ 309010n {vdd} 371000n {vdd} 371010n 0 402000n 0 402010n {vdd} 464000n {vdd}
+ 464010n 0 557000n 0 557010n {vdd} 712000n {vdd} 712010n 0 866000n 0
+ 866010n {vdd} 959000n {vdd} 959010n 0 1083000n 0 1083010n {vdd} 1145000n {vdd}
+ 1145010n 0 1176000n 0 1176010n {vdd} 1238000n {vdd} 1238010n 0 1331000n 0
+ 1331010n {vdd} 1486000n {vdd} 1486010n 0 1640000n 0 1640010n {vdd} 1733000n {vdd}
+ 1733010n 0 1857000n 0 1857010n {vdd} 1919000n {vdd} 1919010n 0 1950000n 0
+ 1950010n {vdd} 2012000n {vdd} 2012010n 0 2105000n 0 2105010n {vdd} 2260000n {vdd}
+ 2260010n 0 2414000n 0 2414010n {vdd} 2507000n {vdd} 2507010n 0 2631000n 0
+ 2631010n {vdd} 2693000n {vdd} 2693010n 0 2724000n 0 2724010n {vdd} 2786000n {vdd}
+ 2786010n 0 2879000n 0 2879010n {vdd} 3034000n {vdd} 3034010n 0 3188000n 0
+ 3188010n {vdd} 3281000n {vdd} 3281010n 0 3405000n 0 3405010n {vdd} 3467000n {vdd}
+ 3467010n 0 3498000n 0 3498010n {vdd} 3560000n {vdd} 3560010n 0 3653000n 0
+ 3653010n {vdd} 3808000n {vdd} 3808010n 0 )
vs2 s2src 0 pwl(
+ 0n 0 216000n 0 216010n {vdd} 433000n {vdd} 433010n 0 495000n 0
+ 495010n {vdd} 526000n {vdd} 526010n 0 588000n 0 588010n {vdd} 650000n {vdd}
+ 650010n 0 681000n 0 681010n {vdd} 743000n {vdd} 743010n 0 990000n 0
+ 990010n {vdd} 1207000n {vdd} 1207010n 0 1269000n 0 1269010n {vdd} 1300000n {vdd}
+ 1300010n 0 1362000n 0 1362010n {vdd} 1424000n {vdd} 1424010n 0 1455000n 0
+ 1455010n {vdd} 1517000n {vdd} 1517010n 0 1764000n 0 1764010n {vdd} 1981000n {vdd}
+ 1981010n 0 2043000n 0 2043010n {vdd} 2074000n {vdd} 2074010n 0 2136000n 0
+ 2136010n {vdd} 2198000n {vdd} 2198010n 0 2229000n 0 2229010n {vdd} 2291000n {vdd}
+ 2291010n 0 2538000n 0 2538010n {vdd} 2755000n {vdd} 2755010n 0 2817000n 0
+ 2817010n {vdd} 2848000n {vdd} 2848010n 0 2910000n 0 2910010n {vdd} 2972000n {vdd}
+ 2972010n 0 3003000n 0 3003010n {vdd} 3065000n {vdd} 3065010n 0 3312000n 0
+ 3312010n {vdd} 3529000n {vdd} 3529010n 0 3591000n 0 3591010n {vdd} 3622000n {vdd}
+ 3622010n 0 3684000n 0 3684010n {vdd} 3746000n {vdd} 3746010n 0 3777000n 0
+ 3777010n {vdd} 3839000n {vdd} 3839010n 0 )

.control
save v(s0src) v(s1src) v(s2src) v(pad0src) v(pad1src) v(pad2src) v(pad3src) v(pad4src) v(pad5src) v(pad6src) v(pad7src) i(vpad0) i(vpad1) i(vpad2) i(vpad3) i(vpad4) i(vpad5) i(vpad6) i(vpad7) v(xdut.en0) v(xdut.en1) v(xdut.en2) v(xdut.en3) v(xdut.en4) v(xdut.en5) v(xdut.en6) v(xdut.en7) v(xdut.enb0) v(xdut.enb1) v(xdut.enb2) v(xdut.enb3) v(xdut.enb4) v(xdut.enb5) v(xdut.enb6) v(xdut.enb7) v(xdut.mux) v(out) v(xdut.none) v(xdut.noneb)
tran 0.2n 3870000n 29000n 1000n
set wr_singlescale
set wr_vecnames
wrdata injection.txt v(s0src) v(s1src) v(s2src) v(pad0src) v(pad1src) v(pad2src) v(pad3src) v(pad4src) v(pad5src) v(pad6src) v(pad7src) i(vpad0) i(vpad1) i(vpad2) i(vpad3) i(vpad4) i(vpad5) i(vpad6) i(vpad7) v(xdut.en0) v(xdut.en1) v(xdut.en2) v(xdut.en3) v(xdut.en4) v(xdut.en5) v(xdut.en6) v(xdut.en7) v(xdut.enb0) v(xdut.enb1) v(xdut.enb2) v(xdut.enb3) v(xdut.enb4) v(xdut.enb5) v(xdut.enb6) v(xdut.enb7) v(xdut.mux) v(out) v(xdut.none) v(xdut.noneb)
.endc
.end
