sel_decoder break before make: the drawn decoder driving the mux over every select change
* typed out by sel_decoder_break_deck.py: change that script, not this deck
.options reltol=1e-4 vntol=1e-7 method=gear

vdd vdd 0 dc {vdd}

* the mux from its schematic's netlist, whose own .subckt line xschem leaves as a comment. a cell
* listed in this configuration would need its layout, and the stage after the decoder is its schematic
.subckt tg_mux4 IN0 IN1 IN2 IN3 EN0 EN1 EN2 EN3 ENB0 ENB1 ENB2 ENB3 NONE NONEB MUX VDD VSS
.include ../build/xschem/tg_mux4.spice
.ends

xdec s0 s1 en0 en1 en2 en3 enb0 enb1 enb2 enb3 none noneb vdd 0 sel_decoder
xmux in0 in1 in2 in3 en0 en1 en2 en3 enb0 enb1 enb2 enb3 none noneb mux vdd 0 tg_mux4

* routes from the decoder to the mux, as the channel's netlist estimates them
xroute_en0 en0 0 cparasitic C=20f
xroute_en1 en1 0 cparasitic C=20f
xroute_en2 en2 0 cparasitic C=20f
xroute_en3 en3 0 cparasitic C=20f
xroute_enb0 enb0 0 cparasitic C=20f
xroute_enb1 enb1 0 cparasitic C=20f
xroute_enb2 enb2 0 cparasitic C=20f
xroute_enb3 enb3 0 cparasitic C=20f
xroute_none none 0 cparasitic C=20f
xroute_noneb noneb 0 cparasitic C=20f
* buffer input and the route to it
cmux mux 0 0.1p

* select pins from the level shifters, and mux inputs through 1 kOhm
rs0 s0src s0 1k
rs1 s1src s1 1k
rin0 in0src in0 1k
rin1 in1src in1 1k
rin2 in2src in2 1k
rin3 in3src in3 1k

* each slot sets the old channel's input and the others, then changes the code half a slot later
* slots of 200 ns from 200 ns, code sequence 3 0 1 0 2 0 3 1 2 1 3 2 3, first round old input at 0.3 V
vin0 in0src 0 pwl(
+ 0n 3.0 200n 3.0 210n 3.0 400n 3.0 410n 0.3 600n 0.3
+ 610n 3.0 800n 3.0 810n 0.3 1000n 0.3 1010n 3.0 1200n 3.0
+ 1210n 0.3 1400n 0.3 1410n 3.0 1600n 3.0 1610n 3.0 1800n 3.0
+ 1810n 3.0 2000n 3.0 2010n 3.0 2200n 3.0 2210n 3.0 2400n 3.0
+ 2410n 3.0 2600n 3.0 2610n 0.3 2800n 0.3 2810n 3.0 3000n 3.0
+ 3010n 0.3 3200n 0.3 3210n 3.0 3400n 3.0 3410n 0.3 3600n 0.3
+ 3610n 3.0 3800n 3.0 3810n 0.3 4000n 0.3 4010n 0.3 4200n 0.3
+ 4210n 0.3 4400n 0.3 4410n 0.3 4600n 0.3 4610n 0.3 4800n 0.3
+ 4810n 0.3 )
vin1 in1src 0 pwl(
+ 0n 3.0 200n 3.0 210n 3.0 400n 3.0 410n 3.0 600n 3.0
+ 610n 0.3 800n 0.3 810n 3.0 1000n 3.0 1010n 3.0 1200n 3.0
+ 1210n 3.0 1400n 3.0 1410n 3.0 1600n 3.0 1610n 0.3 1800n 0.3
+ 1810n 3.0 2000n 3.0 2010n 0.3 2200n 0.3 2210n 3.0 2400n 3.0
+ 2410n 3.0 2600n 3.0 2610n 0.3 2800n 0.3 2810n 0.3 3000n 0.3
+ 3010n 3.0 3200n 3.0 3210n 0.3 3400n 0.3 3410n 0.3 3600n 0.3
+ 3610n 0.3 3800n 0.3 3810n 0.3 4000n 0.3 4010n 3.0 4200n 3.0
+ 4210n 0.3 4400n 0.3 4410n 3.0 4600n 3.0 4610n 0.3 4800n 0.3
+ 4810n 0.3 )
vin2 in2src 0 pwl(
+ 0n 3.0 200n 3.0 210n 3.0 400n 3.0 410n 3.0 600n 3.0
+ 610n 3.0 800n 3.0 810n 3.0 1000n 3.0 1010n 0.3 1200n 0.3
+ 1210n 3.0 1400n 3.0 1410n 3.0 1600n 3.0 1610n 3.0 1800n 3.0
+ 1810n 0.3 2000n 0.3 2010n 3.0 2200n 3.0 2210n 3.0 2400n 3.0
+ 2410n 0.3 2600n 0.3 2610n 0.3 2800n 0.3 2810n 0.3 3000n 0.3
+ 3010n 0.3 3200n 0.3 3210n 0.3 3400n 0.3 3410n 3.0 3600n 3.0
+ 3610n 0.3 3800n 0.3 3810n 0.3 4000n 0.3 4010n 0.3 4200n 0.3
+ 4210n 3.0 4400n 3.0 4410n 0.3 4600n 0.3 4610n 0.3 4800n 0.3
+ 4810n 3.0 )
vin3 in3src 0 pwl(
+ 0n 0.3 200n 0.3 210n 0.3 400n 0.3 410n 3.0 600n 3.0
+ 610n 3.0 800n 3.0 810n 3.0 1000n 3.0 1010n 3.0 1200n 3.0
+ 1210n 3.0 1400n 3.0 1410n 0.3 1600n 0.3 1610n 3.0 1800n 3.0
+ 1810n 3.0 2000n 3.0 2010n 3.0 2200n 3.0 2210n 0.3 2400n 0.3
+ 2410n 3.0 2600n 3.0 2610n 3.0 2800n 3.0 2810n 0.3 3000n 0.3
+ 3010n 0.3 3200n 0.3 3210n 0.3 3400n 0.3 3410n 0.3 3600n 0.3
+ 3610n 0.3 3800n 0.3 3810n 3.0 4000n 3.0 4010n 0.3 4200n 0.3
+ 4210n 0.3 4400n 0.3 4410n 0.3 4600n 0.3 4610n 3.0 4800n 3.0
+ 4810n 0.3 )
vs0 s0src 0 pwl(
+ 0n {vdd} 300n {vdd} 310n 0 500n 0 510n {vdd} 700n {vdd}
+ 710n 0 900n 0 910n 0 1100n 0 1110n 0 1300n 0
+ 1310n {vdd} 1500n {vdd} 1510n {vdd} 1700n {vdd} 1710n 0 1900n 0
+ 1910n {vdd} 2100n {vdd} 2110n {vdd} 2300n {vdd} 2310n 0 2500n 0
+ 2510n {vdd} 2700n {vdd} 2710n 0 2900n 0 2910n {vdd} 3100n {vdd}
+ 3110n 0 3300n 0 3310n 0 3500n 0 3510n 0 3700n 0
+ 3710n {vdd} 3900n {vdd} 3910n {vdd} 4100n {vdd} 4110n 0 4300n 0
+ 4310n {vdd} 4500n {vdd} 4510n {vdd} 4700n {vdd} 4710n 0 4900n 0
+ 4910n {vdd} )
vs1 s1src 0 pwl(
+ 0n {vdd} 300n {vdd} 310n 0 500n 0 510n 0 700n 0
+ 710n 0 900n 0 910n {vdd} 1100n {vdd} 1110n 0 1300n 0
+ 1310n {vdd} 1500n {vdd} 1510n 0 1700n 0 1710n {vdd} 1900n {vdd}
+ 1910n 0 2100n 0 2110n {vdd} 2300n {vdd} 2310n {vdd} 2500n {vdd}
+ 2510n {vdd} 2700n {vdd} 2710n 0 2900n 0 2910n 0 3100n 0
+ 3110n 0 3300n 0 3310n {vdd} 3500n {vdd} 3510n 0 3700n 0
+ 3710n {vdd} 3900n {vdd} 3910n 0 4100n 0 4110n {vdd} 4300n {vdd}
+ 4310n 0 4500n 0 4510n {vdd} 4700n {vdd} 4710n {vdd} 4900n {vdd}
+ 4910n {vdd} )

.control
save v(s0src) v(s1src) v(in0src) v(in1src) v(in2src) v(in3src) v(en0) v(en1) v(en2) v(en3) v(enb0) v(enb1) v(enb2) v(enb3) v(none) v(noneb) v(mux)
tran 0.1n 5000n 0 0.1n
set wr_singlescale
set wr_vecnames
wrdata sel_decoder_break.txt v(s0src) v(s1src) v(in0src) v(in1src) v(in2src) v(in3src) v(en0) v(en1) v(en2) v(en3) v(enb0) v(enb1) v(enb2) v(enb3) v(none) v(noneb) v(mux)
.endc
.end
