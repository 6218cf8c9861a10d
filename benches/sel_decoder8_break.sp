sel_decoder8 break before make: the drawn decoder driving the mux over every select change
* typed out by sel_decoder_break_deck.py: change that script, not this deck
.options reltol=1e-4 vntol=1e-7 method=gear

vdd vdd 0 pwl(0 0 100n {vdd})

* the mux from its schematic's netlist, whose own .subckt line xschem leaves as a comment. a cell
* listed in this configuration would need its layout, and the stage after the decoder is its schematic
.subckt tg_mux8 IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 ENB0 ENB1 ENB2 ENB3 ENB4 ENB5 ENB6 ENB7 NONE NONEB MUX VDD VSS
.include ../build/xschem/tg_mux8.spice
.ends

xdec s0 s1 s2 en0 en1 en2 en3 en4 en5 en6 en7 enb0 enb1 enb2 enb3 enb4 enb5 enb6 enb7 none noneb vdd 0 sel_decoder8
xmux in0 in1 in2 in3 in4 in5 in6 in7 en0 en1 en2 en3 en4 en5 en6 en7 enb0 enb1 enb2 enb3 enb4 enb5 enb6 enb7 none noneb mux vdd 0 tg_mux8

* routes from the decoder to the mux, as the channel's netlist estimates them
xroute_en0 en0 0 cparasitic C=20f
xroute_en1 en1 0 cparasitic C=20f
xroute_en2 en2 0 cparasitic C=20f
xroute_en3 en3 0 cparasitic C=20f
xroute_en4 en4 0 cparasitic C=20f
xroute_en5 en5 0 cparasitic C=20f
xroute_en6 en6 0 cparasitic C=20f
xroute_en7 en7 0 cparasitic C=20f
xroute_enb0 enb0 0 cparasitic C=20f
xroute_enb1 enb1 0 cparasitic C=20f
xroute_enb2 enb2 0 cparasitic C=20f
xroute_enb3 enb3 0 cparasitic C=20f
xroute_enb4 enb4 0 cparasitic C=20f
xroute_enb5 enb5 0 cparasitic C=20f
xroute_enb6 enb6 0 cparasitic C=20f
xroute_enb7 enb7 0 cparasitic C=20f
xroute_none none 0 cparasitic C=20f
xroute_noneb noneb 0 cparasitic C=20f
* buffer input and the route to it
cmux mux 0 0.1p

* select pins from the level shifters, and mux inputs through 1 kOhm
rs0 s0src s0 1k
rs1 s1src s1 1k
rs2 s2src s2 1k
rin0 in0src in0 1k
rin1 in1src in1 1k
rin2 in2src in2 1k
rin3 in3src in3 1k
rin4 in4src in4 1k
rin5 in5src in5 1k
rin6 in6src in6 1k
rin7 in7src in7 1k

* each slot sets the old channel's input and the others, then changes the code half a slot later
* slots of 200 ns from 200 ns, code sequence 7 0 1 0 2 0 3 0 4 0 5 0 6 0 7 1 2 1 3 1 4 1 5 1 6 1 7 2 3 2 4 2 5 2 6 2 7 3 4 3 5 3 6 3 7 4 5 4 6 4 7 5 6 5 7 6 7, the old input low on a change up between codes of unlike parity or down between like ones
vin0 in0src 0 pwl(
+ 0n 0.3 200n 0.3 210n 0.3 400n 0.3 410n 0.3 600n 0.3
+ 610n 0.3 800n 0.3 810n 3.0 1000n 3.0 1010n 3.0 1200n 3.0
+ 1210n 0.3 1400n 0.3 1410n 0.3 1600n 0.3 1610n 3.0 1800n 3.0
+ 1810n 3.0 2000n 3.0 2010n 0.3 2200n 0.3 2210n 0.3 2400n 0.3
+ 2410n 3.0 2600n 3.0 2610n 3.0 2800n 3.0 2810n 0.3 3000n 0.3
+ 3010n 3.0 3200n 3.0 3210n 3.0 3400n 3.0 3410n 0.3 3600n 0.3
+ 3610n 0.3 3800n 0.3 3810n 3.0 4000n 3.0 4010n 3.0 4200n 3.0
+ 4210n 0.3 4400n 0.3 4410n 0.3 4600n 0.3 4610n 3.0 4800n 3.0
+ 4810n 3.0 5000n 3.0 5010n 0.3 5200n 0.3 5210n 0.3 5400n 0.3
+ 5410n 0.3 5600n 0.3 5610n 3.0 5800n 3.0 5810n 0.3 6000n 0.3
+ 6010n 0.3 6200n 0.3 6210n 3.0 6400n 3.0 6410n 3.0 6600n 3.0
+ 6610n 0.3 6800n 0.3 6810n 0.3 7000n 0.3 7010n 3.0 7200n 3.0
+ 7210n 3.0 7400n 3.0 7410n 3.0 7600n 3.0 7610n 3.0 7800n 3.0
+ 7810n 0.3 8000n 0.3 8010n 0.3 8200n 0.3 8210n 3.0 8400n 3.0
+ 8410n 3.0 8600n 3.0 8610n 0.3 8800n 0.3 8810n 0.3 9000n 0.3
+ 9010n 0.3 9200n 0.3 9210n 3.0 9400n 3.0 9410n 0.3 9600n 0.3
+ 9610n 0.3 9800n 0.3 9810n 3.0 10000n 3.0 10010n 3.0 10200n 3.0
+ 10210n 3.0 10400n 3.0 10410n 3.0 10600n 3.0 10610n 0.3 10800n 0.3
+ 10810n 0.3 11000n 0.3 11010n 0.3 11200n 0.3 11210n 3.0 )
vin1 in1src 0 pwl(
+ 0n 0.3 200n 0.3 210n 0.3 400n 0.3 410n 3.0 600n 3.0
+ 610n 3.0 800n 3.0 810n 0.3 1000n 0.3 1010n 3.0 1200n 3.0
+ 1210n 3.0 1400n 3.0 1410n 0.3 1600n 0.3 1610n 0.3 1800n 0.3
+ 1810n 3.0 2000n 3.0 2010n 3.0 2200n 3.0 2210n 0.3 2400n 0.3
+ 2410n 0.3 2600n 0.3 2610n 3.0 2800n 3.0 2810n 3.0 3000n 3.0
+ 3010n 3.0 3200n 3.0 3210n 0.3 3400n 0.3 3410n 0.3 3600n 0.3
+ 3610n 3.0 3800n 3.0 3810n 3.0 4000n 3.0 4010n 0.3 4200n 0.3
+ 4210n 0.3 4400n 0.3 4410n 3.0 4600n 3.0 4610n 3.0 4800n 3.0
+ 4810n 0.3 5000n 0.3 5010n 0.3 5200n 0.3 5210n 3.0 5400n 3.0
+ 5410n 0.3 5600n 0.3 5610n 3.0 5800n 3.0 5810n 0.3 6000n 0.3
+ 6010n 0.3 6200n 0.3 6210n 3.0 6400n 3.0 6410n 3.0 6600n 3.0
+ 6610n 0.3 6800n 0.3 6810n 0.3 7000n 0.3 7010n 3.0 7200n 3.0
+ 7210n 3.0 7400n 3.0 7410n 3.0 7600n 3.0 7610n 3.0 7800n 3.0
+ 7810n 0.3 8000n 0.3 8010n 0.3 8200n 0.3 8210n 3.0 8400n 3.0
+ 8410n 3.0 8600n 3.0 8610n 0.3 8800n 0.3 8810n 0.3 9000n 0.3
+ 9010n 0.3 9200n 0.3 9210n 3.0 9400n 3.0 9410n 0.3 9600n 0.3
+ 9610n 0.3 9800n 0.3 9810n 3.0 10000n 3.0 10010n 3.0 10200n 3.0
+ 10210n 3.0 10400n 3.0 10410n 3.0 10600n 3.0 10610n 0.3 10800n 0.3
+ 10810n 0.3 11000n 0.3 11010n 0.3 11200n 0.3 11210n 3.0 )
vin2 in2src 0 pwl(
+ 0n 0.3 200n 0.3 210n 0.3 400n 0.3 410n 3.0 600n 3.0
+ 610n 0.3 800n 0.3 810n 0.3 1000n 0.3 1010n 0.3 1200n 0.3
+ 1210n 3.0 1400n 3.0 1410n 0.3 1600n 0.3 1610n 0.3 1800n 0.3
+ 1810n 3.0 2000n 3.0 2010n 3.0 2200n 3.0 2210n 0.3 2400n 0.3
+ 2410n 0.3 2600n 0.3 2610n 3.0 2800n 3.0 2810n 3.0 3000n 3.0
+ 3010n 3.0 3200n 3.0 3210n 3.0 3400n 3.0 3410n 3.0 3600n 3.0
+ 3610n 0.3 3800n 0.3 3810n 3.0 4000n 3.0 4010n 3.0 4200n 3.0
+ 4210n 0.3 4400n 0.3 4410n 0.3 4600n 0.3 4610n 3.0 4800n 3.0
+ 4810n 3.0 5000n 3.0 5010n 0.3 5200n 0.3 5210n 0.3 5400n 0.3
+ 5410n 0.3 5600n 0.3 5610n 0.3 5800n 0.3 5810n 0.3 6000n 0.3
+ 6010n 3.0 6200n 3.0 6210n 3.0 6400n 3.0 6410n 0.3 6600n 0.3
+ 6610n 0.3 6800n 0.3 6810n 3.0 7000n 3.0 7010n 3.0 7200n 3.0
+ 7210n 0.3 7400n 0.3 7410n 3.0 7600n 3.0 7610n 3.0 7800n 3.0
+ 7810n 0.3 8000n 0.3 8010n 0.3 8200n 0.3 8210n 3.0 8400n 3.0
+ 8410n 3.0 8600n 3.0 8610n 0.3 8800n 0.3 8810n 0.3 9000n 0.3
+ 9010n 0.3 9200n 0.3 9210n 3.0 9400n 3.0 9410n 0.3 9600n 0.3
+ 9610n 0.3 9800n 0.3 9810n 3.0 10000n 3.0 10010n 3.0 10200n 3.0
+ 10210n 3.0 10400n 3.0 10410n 3.0 10600n 3.0 10610n 0.3 10800n 0.3
+ 10810n 0.3 11000n 0.3 11010n 0.3 11200n 0.3 11210n 3.0 )
vin3 in3src 0 pwl(
+ 0n 0.3 200n 0.3 210n 0.3 400n 0.3 410n 3.0 600n 3.0
+ 610n 0.3 800n 0.3 810n 0.3 1000n 0.3 1010n 3.0 1200n 3.0
+ 1210n 3.0 1400n 3.0 1410n 3.0 1600n 3.0 1610n 0.3 1800n 0.3
+ 1810n 3.0 2000n 3.0 2010n 3.0 2200n 3.0 2210n 0.3 2400n 0.3
+ 2410n 0.3 2600n 0.3 2610n 3.0 2800n 3.0 2810n 3.0 3000n 3.0
+ 3010n 3.0 3200n 3.0 3210n 3.0 3400n 3.0 3410n 0.3 3600n 0.3
+ 3610n 0.3 3800n 0.3 3810n 0.3 4000n 0.3 4010n 3.0 4200n 3.0
+ 4210n 0.3 4400n 0.3 4410n 0.3 4600n 0.3 4610n 3.0 4800n 3.0
+ 4810n 3.0 5000n 3.0 5010n 0.3 5200n 0.3 5210n 0.3 5400n 0.3
+ 5410n 0.3 5600n 0.3 5610n 3.0 5800n 3.0 5810n 3.0 6000n 3.0
+ 6010n 0.3 6200n 0.3 6210n 3.0 6400n 3.0 6410n 3.0 6600n 3.0
+ 6610n 0.3 6800n 0.3 6810n 0.3 7000n 0.3 7010n 3.0 7200n 3.0
+ 7210n 3.0 7400n 3.0 7410n 3.0 7600n 3.0 7610n 0.3 7800n 0.3
+ 7810n 0.3 8000n 0.3 8010n 3.0 8200n 3.0 8210n 3.0 8400n 3.0
+ 8410n 0.3 8600n 0.3 8610n 0.3 8800n 0.3 8810n 3.0 9000n 3.0
+ 9010n 0.3 9200n 0.3 9210n 3.0 9400n 3.0 9410n 0.3 9600n 0.3
+ 9610n 0.3 9800n 0.3 9810n 3.0 10000n 3.0 10010n 3.0 10200n 3.0
+ 10210n 3.0 10400n 3.0 10410n 3.0 10600n 3.0 10610n 0.3 10800n 0.3
+ 10810n 0.3 11000n 0.3 11010n 0.3 11200n 0.3 11210n 3.0 )
vin4 in4src 0 pwl(
+ 0n 0.3 200n 0.3 210n 0.3 400n 0.3 410n 3.0 600n 3.0
+ 610n 0.3 800n 0.3 810n 0.3 1000n 0.3 1010n 3.0 1200n 3.0
+ 1210n 3.0 1400n 3.0 1410n 0.3 1600n 0.3 1610n 0.3 1800n 0.3
+ 1810n 0.3 2000n 0.3 2010n 3.0 2200n 3.0 2210n 0.3 2400n 0.3
+ 2410n 0.3 2600n 0.3 2610n 3.0 2800n 3.0 2810n 3.0 3000n 3.0
+ 3010n 3.0 3200n 3.0 3210n 3.0 3400n 3.0 3410n 0.3 3600n 0.3
+ 3610n 0.3 3800n 0.3 3810n 3.0 4000n 3.0 4010n 3.0 4200n 3.0
+ 4210n 3.0 4400n 3.0 4410n 0.3 4600n 0.3 4610n 3.0 4800n 3.0
+ 4810n 3.0 5000n 3.0 5010n 0.3 5200n 0.3 5210n 0.3 5400n 0.3
+ 5410n 0.3 5600n 0.3 5610n 3.0 5800n 3.0 5810n 0.3 6000n 0.3
+ 6010n 0.3 6200n 0.3 6210n 0.3 6400n 0.3 6410n 3.0 6600n 3.0
+ 6610n 0.3 6800n 0.3 6810n 0.3 7000n 0.3 7010n 3.0 7200n 3.0
+ 7210n 3.0 7400n 3.0 7410n 3.0 7600n 3.0 7610n 3.0 7800n 3.0
+ 7810n 3.0 8000n 3.0 8010n 0.3 8200n 0.3 8210n 3.0 8400n 3.0
+ 8410n 3.0 8600n 3.0 8610n 0.3 8800n 0.3 8810n 0.3 9000n 0.3
+ 9010n 0.3 9200n 0.3 9210n 0.3 9400n 0.3 9410n 0.3 9600n 0.3
+ 9610n 3.0 9800n 3.0 9810n 3.0 10000n 3.0 10010n 0.3 10200n 0.3
+ 10210n 3.0 10400n 3.0 10410n 3.0 10600n 3.0 10610n 0.3 10800n 0.3
+ 10810n 0.3 11000n 0.3 11010n 0.3 11200n 0.3 11210n 3.0 )
vin5 in5src 0 pwl(
+ 0n 0.3 200n 0.3 210n 0.3 400n 0.3 410n 3.0 600n 3.0
+ 610n 0.3 800n 0.3 810n 0.3 1000n 0.3 1010n 3.0 1200n 3.0
+ 1210n 3.0 1400n 3.0 1410n 0.3 1600n 0.3 1610n 0.3 1800n 0.3
+ 1810n 3.0 2000n 3.0 2010n 3.0 2200n 3.0 2210n 3.0 2400n 3.0
+ 2410n 0.3 2600n 0.3 2610n 3.0 2800n 3.0 2810n 3.0 3000n 3.0
+ 3010n 3.0 3200n 3.0 3210n 3.0 3400n 3.0 3410n 0.3 3600n 0.3
+ 3610n 0.3 3800n 0.3 3810n 3.0 4000n 3.0 4010n 3.0 4200n 3.0
+ 4210n 0.3 4400n 0.3 4410n 0.3 4600n 0.3 4610n 0.3 4800n 0.3
+ 4810n 3.0 5000n 3.0 5010n 0.3 5200n 0.3 5210n 0.3 5400n 0.3
+ 5410n 0.3 5600n 0.3 5610n 3.0 5800n 3.0 5810n 0.3 6000n 0.3
+ 6010n 0.3 6200n 0.3 6210n 3.0 6400n 3.0 6410n 3.0 6600n 3.0
+ 6610n 3.0 6800n 3.0 6810n 0.3 7000n 0.3 7010n 3.0 7200n 3.0
+ 7210n 3.0 7400n 3.0 7410n 3.0 7600n 3.0 7610n 3.0 7800n 3.0
+ 7810n 0.3 8000n 0.3 8010n 0.3 8200n 0.3 8210n 0.3 8400n 0.3
+ 8410n 3.0 8600n 3.0 8610n 0.3 8800n 0.3 8810n 0.3 9000n 0.3
+ 9010n 0.3 9200n 0.3 9210n 3.0 9400n 3.0 9410n 3.0 9600n 3.0
+ 9610n 0.3 9800n 0.3 9810n 3.0 10000n 3.0 10010n 3.0 10200n 3.0
+ 10210n 3.0 10400n 3.0 10410n 0.3 10600n 0.3 10610n 0.3 10800n 0.3
+ 10810n 3.0 11000n 3.0 11010n 0.3 11200n 0.3 11210n 3.0 )
vin6 in6src 0 pwl(
+ 0n 0.3 200n 0.3 210n 0.3 400n 0.3 410n 3.0 600n 3.0
+ 610n 0.3 800n 0.3 810n 0.3 1000n 0.3 1010n 3.0 1200n 3.0
+ 1210n 3.0 1400n 3.0 1410n 0.3 1600n 0.3 1610n 0.3 1800n 0.3
+ 1810n 3.0 2000n 3.0 2010n 3.0 2200n 3.0 2210n 0.3 2400n 0.3
+ 2410n 0.3 2600n 0.3 2610n 0.3 2800n 0.3 2810n 3.0 3000n 3.0
+ 3010n 3.0 3200n 3.0 3210n 3.0 3400n 3.0 3410n 0.3 3600n 0.3
+ 3610n 0.3 3800n 0.3 3810n 3.0 4000n 3.0 4010n 3.0 4200n 3.0
+ 4210n 0.3 4400n 0.3 4410n 0.3 4600n 0.3 4610n 3.0 4800n 3.0
+ 4810n 3.0 5000n 3.0 5010n 3.0 5200n 3.0 5210n 0.3 5400n 0.3
+ 5410n 0.3 5600n 0.3 5610n 3.0 5800n 3.0 5810n 0.3 6000n 0.3
+ 6010n 0.3 6200n 0.3 6210n 3.0 6400n 3.0 6410n 3.0 6600n 3.0
+ 6610n 0.3 6800n 0.3 6810n 0.3 7000n 0.3 7010n 0.3 7200n 0.3
+ 7210n 3.0 7400n 3.0 7410n 3.0 7600n 3.0 7610n 3.0 7800n 3.0
+ 7810n 0.3 8000n 0.3 8010n 0.3 8200n 0.3 8210n 3.0 8400n 3.0
+ 8410n 3.0 8600n 3.0 8610n 3.0 8800n 3.0 8810n 0.3 9000n 0.3
+ 9010n 0.3 9200n 0.3 9210n 3.0 9400n 3.0 9410n 0.3 9600n 0.3
+ 9610n 0.3 9800n 0.3 9810n 0.3 10000n 0.3 10010n 3.0 10200n 3.0
+ 10210n 3.0 10400n 3.0 10410n 3.0 10600n 3.0 10610n 3.0 10800n 3.0
+ 10810n 0.3 11000n 0.3 11010n 0.3 11200n 0.3 11210n 0.3 )
vin7 in7src 0 pwl(
+ 0n 3.0 200n 3.0 210n 3.0 400n 3.0 410n 3.0 600n 3.0
+ 610n 0.3 800n 0.3 810n 0.3 1000n 0.3 1010n 3.0 1200n 3.0
+ 1210n 3.0 1400n 3.0 1410n 0.3 1600n 0.3 1610n 0.3 1800n 0.3
+ 1810n 3.0 2000n 3.0 2010n 3.0 2200n 3.0 2210n 0.3 2400n 0.3
+ 2410n 0.3 2600n 0.3 2610n 3.0 2800n 3.0 2810n 3.0 3000n 3.0
+ 3010n 0.3 3200n 0.3 3210n 3.0 3400n 3.0 3410n 0.3 3600n 0.3
+ 3610n 0.3 3800n 0.3 3810n 3.0 4000n 3.0 4010n 3.0 4200n 3.0
+ 4210n 0.3 4400n 0.3 4410n 0.3 4600n 0.3 4610n 3.0 4800n 3.0
+ 4810n 3.0 5000n 3.0 5010n 0.3 5200n 0.3 5210n 0.3 5400n 0.3
+ 5410n 3.0 5600n 3.0 5610n 3.0 5800n 3.0 5810n 0.3 6000n 0.3
+ 6010n 0.3 6200n 0.3 6210n 3.0 6400n 3.0 6410n 3.0 6600n 3.0
+ 6610n 0.3 6800n 0.3 6810n 0.3 7000n 0.3 7010n 3.0 7200n 3.0
+ 7210n 3.0 7400n 3.0 7410n 0.3 7600n 0.3 7610n 3.0 7800n 3.0
+ 7810n 0.3 8000n 0.3 8010n 0.3 8200n 0.3 8210n 3.0 8400n 3.0
+ 8410n 3.0 8600n 3.0 8610n 0.3 8800n 0.3 8810n 0.3 9000n 0.3
+ 9010n 3.0 9200n 3.0 9210n 3.0 9400n 3.0 9410n 0.3 9600n 0.3
+ 9610n 0.3 9800n 0.3 9810n 3.0 10000n 3.0 10010n 3.0 10200n 3.0
+ 10210n 0.3 10400n 0.3 10410n 3.0 10600n 3.0 10610n 0.3 10800n 0.3
+ 10810n 0.3 11000n 0.3 11010n 3.0 11200n 3.0 11210n 3.0 )
vs0 s0src 0 pwl(
+ 0n {vdd} 300n {vdd} 310n 0 500n 0 510n {vdd} 700n {vdd}
+ 710n 0 900n 0 910n 0 1100n 0 1110n 0 1300n 0
+ 1310n {vdd} 1500n {vdd} 1510n 0 1700n 0 1710n 0 1900n 0
+ 1910n 0 2100n 0 2110n {vdd} 2300n {vdd} 2310n 0 2500n 0
+ 2510n 0 2700n 0 2710n 0 2900n 0 2910n {vdd} 3100n {vdd}
+ 3110n {vdd} 3300n {vdd} 3310n 0 3500n 0 3510n {vdd} 3700n {vdd}
+ 3710n {vdd} 3900n {vdd} 3910n {vdd} 4100n {vdd} 4110n 0 4300n 0
+ 4310n {vdd} 4500n {vdd} 4510n {vdd} 4700n {vdd} 4710n {vdd} 4900n {vdd}
+ 4910n 0 5100n 0 5110n {vdd} 5300n {vdd} 5310n {vdd} 5500n {vdd}
+ 5510n 0 5700n 0 5710n {vdd} 5900n {vdd} 5910n 0 6100n 0
+ 6110n 0 6300n 0 6310n 0 6500n 0 6510n {vdd} 6700n {vdd}
+ 6710n 0 6900n 0 6910n 0 7100n 0 7110n 0 7300n 0
+ 7310n {vdd} 7500n {vdd} 7510n {vdd} 7700n {vdd} 7710n 0 7900n 0
+ 7910n {vdd} 8100n {vdd} 8110n {vdd} 8300n {vdd} 8310n {vdd} 8500n {vdd}
+ 8510n 0 8700n 0 8710n {vdd} 8900n {vdd} 8910n {vdd} 9100n {vdd}
+ 9110n 0 9300n 0 9310n {vdd} 9500n {vdd} 9510n 0 9700n 0
+ 9710n 0 9900n 0 9910n 0 10100n 0 10110n {vdd} 10300n {vdd}
+ 10310n {vdd} 10500n {vdd} 10510n 0 10700n 0 10710n {vdd} 10900n {vdd}
+ 10910n {vdd} 11100n {vdd} 11110n 0 11300n 0 11310n {vdd} )
vs1 s1src 0 pwl(
+ 0n {vdd} 300n {vdd} 310n 0 500n 0 510n 0 700n 0
+ 710n 0 900n 0 910n {vdd} 1100n {vdd} 1110n 0 1300n 0
+ 1310n {vdd} 1500n {vdd} 1510n 0 1700n 0 1710n 0 1900n 0
+ 1910n 0 2100n 0 2110n 0 2300n 0 2310n 0 2500n 0
+ 2510n {vdd} 2700n {vdd} 2710n 0 2900n 0 2910n {vdd} 3100n {vdd}
+ 3110n 0 3300n 0 3310n {vdd} 3500n {vdd} 3510n 0 3700n 0
+ 3710n {vdd} 3900n {vdd} 3910n 0 4100n 0 4110n 0 4300n 0
+ 4310n 0 4500n 0 4510n 0 4700n 0 4710n 0 4900n 0
+ 4910n {vdd} 5100n {vdd} 5110n 0 5300n 0 5310n {vdd} 5500n {vdd}
+ 5510n {vdd} 5700n {vdd} 5710n {vdd} 5900n {vdd} 5910n {vdd} 6100n {vdd}
+ 6110n 0 6300n 0 6310n {vdd} 6500n {vdd} 6510n 0 6700n 0
+ 6710n {vdd} 6900n {vdd} 6910n {vdd} 7100n {vdd} 7110n {vdd} 7300n {vdd}
+ 7310n {vdd} 7500n {vdd} 7510n {vdd} 7700n {vdd} 7710n 0 7900n 0
+ 7910n {vdd} 8100n {vdd} 8110n 0 8300n 0 8310n {vdd} 8500n {vdd}
+ 8510n {vdd} 8700n {vdd} 8710n {vdd} 8900n {vdd} 8910n {vdd} 9100n {vdd}
+ 9110n 0 9300n 0 9310n 0 9500n 0 9510n 0 9700n 0
+ 9710n {vdd} 9900n {vdd} 9910n 0 10100n 0 10110n {vdd} 10300n {vdd}
+ 10310n 0 10500n 0 10510n {vdd} 10700n {vdd} 10710n 0 10900n 0
+ 10910n {vdd} 11100n {vdd} 11110n {vdd} 11300n {vdd} 11310n {vdd} )
vs2 s2src 0 pwl(
+ 0n {vdd} 300n {vdd} 310n 0 500n 0 510n 0 700n 0
+ 710n 0 900n 0 910n 0 1100n 0 1110n 0 1300n 0
+ 1310n 0 1500n 0 1510n 0 1700n 0 1710n {vdd} 1900n {vdd}
+ 1910n 0 2100n 0 2110n {vdd} 2300n {vdd} 2310n 0 2500n 0
+ 2510n {vdd} 2700n {vdd} 2710n 0 2900n 0 2910n {vdd} 3100n {vdd}
+ 3110n 0 3300n 0 3310n 0 3500n 0 3510n 0 3700n 0
+ 3710n 0 3900n 0 3910n 0 4100n 0 4110n {vdd} 4300n {vdd}
+ 4310n 0 4500n 0 4510n {vdd} 4700n {vdd} 4710n 0 4900n 0
+ 4910n {vdd} 5100n {vdd} 5110n 0 5300n 0 5310n {vdd} 5500n {vdd}
+ 5510n 0 5700n 0 5710n 0 5900n 0 5910n 0 6100n 0
+ 6110n {vdd} 6300n {vdd} 6310n 0 6500n 0 6510n {vdd} 6700n {vdd}
+ 6710n 0 6900n 0 6910n {vdd} 7100n {vdd} 7110n 0 7300n 0
+ 7310n {vdd} 7500n {vdd} 7510n 0 7700n 0 7710n {vdd} 7900n {vdd}
+ 7910n 0 8100n 0 8110n {vdd} 8300n {vdd} 8310n 0 8500n 0
+ 8510n {vdd} 8700n {vdd} 8710n 0 8900n 0 8910n {vdd} 9100n {vdd}
+ 9110n {vdd} 9300n {vdd} 9310n {vdd} 9500n {vdd} 9510n {vdd} 9700n {vdd}
+ 9710n {vdd} 9900n {vdd} 9910n {vdd} 10100n {vdd} 10110n {vdd} 10300n {vdd}
+ 10310n {vdd} 10500n {vdd} 10510n {vdd} 10700n {vdd} 10710n {vdd} 10900n {vdd}
+ 10910n {vdd} 11100n {vdd} 11110n {vdd} 11300n {vdd} 11310n {vdd} )

* breakpoint grid: keeps the step at 0.1 ns or less for 40 ns from each select edge,
* while tmax stays at 2 ns elsewhere, so the long supply ramp costs little
vgrid0 grid0 0 pulse(0 1 300n 0.1n 0.1n 0.1n 0.4n 100)
vgrid1 grid1 grid0 pulse(0 1 500n 0.1n 0.1n 0.1n 0.4n 100)
vgrid2 grid2 grid1 pulse(0 1 700n 0.1n 0.1n 0.1n 0.4n 100)
vgrid3 grid3 grid2 pulse(0 1 900n 0.1n 0.1n 0.1n 0.4n 100)
vgrid4 grid4 grid3 pulse(0 1 1100n 0.1n 0.1n 0.1n 0.4n 100)
vgrid5 grid5 grid4 pulse(0 1 1300n 0.1n 0.1n 0.1n 0.4n 100)
vgrid6 grid6 grid5 pulse(0 1 1500n 0.1n 0.1n 0.1n 0.4n 100)
vgrid7 grid7 grid6 pulse(0 1 1700n 0.1n 0.1n 0.1n 0.4n 100)
vgrid8 grid8 grid7 pulse(0 1 1900n 0.1n 0.1n 0.1n 0.4n 100)
vgrid9 grid9 grid8 pulse(0 1 2100n 0.1n 0.1n 0.1n 0.4n 100)
vgrid10 grid10 grid9 pulse(0 1 2300n 0.1n 0.1n 0.1n 0.4n 100)
vgrid11 grid11 grid10 pulse(0 1 2500n 0.1n 0.1n 0.1n 0.4n 100)
vgrid12 grid12 grid11 pulse(0 1 2700n 0.1n 0.1n 0.1n 0.4n 100)
vgrid13 grid13 grid12 pulse(0 1 2900n 0.1n 0.1n 0.1n 0.4n 100)
vgrid14 grid14 grid13 pulse(0 1 3100n 0.1n 0.1n 0.1n 0.4n 100)
vgrid15 grid15 grid14 pulse(0 1 3300n 0.1n 0.1n 0.1n 0.4n 100)
vgrid16 grid16 grid15 pulse(0 1 3500n 0.1n 0.1n 0.1n 0.4n 100)
vgrid17 grid17 grid16 pulse(0 1 3700n 0.1n 0.1n 0.1n 0.4n 100)
vgrid18 grid18 grid17 pulse(0 1 3900n 0.1n 0.1n 0.1n 0.4n 100)
vgrid19 grid19 grid18 pulse(0 1 4100n 0.1n 0.1n 0.1n 0.4n 100)
vgrid20 grid20 grid19 pulse(0 1 4300n 0.1n 0.1n 0.1n 0.4n 100)
vgrid21 grid21 grid20 pulse(0 1 4500n 0.1n 0.1n 0.1n 0.4n 100)
vgrid22 grid22 grid21 pulse(0 1 4700n 0.1n 0.1n 0.1n 0.4n 100)
vgrid23 grid23 grid22 pulse(0 1 4900n 0.1n 0.1n 0.1n 0.4n 100)
vgrid24 grid24 grid23 pulse(0 1 5100n 0.1n 0.1n 0.1n 0.4n 100)
vgrid25 grid25 grid24 pulse(0 1 5300n 0.1n 0.1n 0.1n 0.4n 100)
vgrid26 grid26 grid25 pulse(0 1 5500n 0.1n 0.1n 0.1n 0.4n 100)
vgrid27 grid27 grid26 pulse(0 1 5700n 0.1n 0.1n 0.1n 0.4n 100)
vgrid28 grid28 grid27 pulse(0 1 5900n 0.1n 0.1n 0.1n 0.4n 100)
vgrid29 grid29 grid28 pulse(0 1 6100n 0.1n 0.1n 0.1n 0.4n 100)
vgrid30 grid30 grid29 pulse(0 1 6300n 0.1n 0.1n 0.1n 0.4n 100)
vgrid31 grid31 grid30 pulse(0 1 6500n 0.1n 0.1n 0.1n 0.4n 100)
vgrid32 grid32 grid31 pulse(0 1 6700n 0.1n 0.1n 0.1n 0.4n 100)
vgrid33 grid33 grid32 pulse(0 1 6900n 0.1n 0.1n 0.1n 0.4n 100)
vgrid34 grid34 grid33 pulse(0 1 7100n 0.1n 0.1n 0.1n 0.4n 100)
vgrid35 grid35 grid34 pulse(0 1 7300n 0.1n 0.1n 0.1n 0.4n 100)
vgrid36 grid36 grid35 pulse(0 1 7500n 0.1n 0.1n 0.1n 0.4n 100)
vgrid37 grid37 grid36 pulse(0 1 7700n 0.1n 0.1n 0.1n 0.4n 100)
vgrid38 grid38 grid37 pulse(0 1 7900n 0.1n 0.1n 0.1n 0.4n 100)
vgrid39 grid39 grid38 pulse(0 1 8100n 0.1n 0.1n 0.1n 0.4n 100)
vgrid40 grid40 grid39 pulse(0 1 8300n 0.1n 0.1n 0.1n 0.4n 100)
vgrid41 grid41 grid40 pulse(0 1 8500n 0.1n 0.1n 0.1n 0.4n 100)
vgrid42 grid42 grid41 pulse(0 1 8700n 0.1n 0.1n 0.1n 0.4n 100)
vgrid43 grid43 grid42 pulse(0 1 8900n 0.1n 0.1n 0.1n 0.4n 100)
vgrid44 grid44 grid43 pulse(0 1 9100n 0.1n 0.1n 0.1n 0.4n 100)
vgrid45 grid45 grid44 pulse(0 1 9300n 0.1n 0.1n 0.1n 0.4n 100)
vgrid46 grid46 grid45 pulse(0 1 9500n 0.1n 0.1n 0.1n 0.4n 100)
vgrid47 grid47 grid46 pulse(0 1 9700n 0.1n 0.1n 0.1n 0.4n 100)
vgrid48 grid48 grid47 pulse(0 1 9900n 0.1n 0.1n 0.1n 0.4n 100)
vgrid49 grid49 grid48 pulse(0 1 10100n 0.1n 0.1n 0.1n 0.4n 100)
vgrid50 grid50 grid49 pulse(0 1 10300n 0.1n 0.1n 0.1n 0.4n 100)
vgrid51 grid51 grid50 pulse(0 1 10500n 0.1n 0.1n 0.1n 0.4n 100)
vgrid52 grid52 grid51 pulse(0 1 10700n 0.1n 0.1n 0.1n 0.4n 100)
vgrid53 grid53 grid52 pulse(0 1 10900n 0.1n 0.1n 0.1n 0.4n 100)
vgrid54 grid54 grid53 pulse(0 1 11100n 0.1n 0.1n 0.1n 0.4n 100)
vgrid55 grid55 grid54 pulse(0 1 11300n 0.1n 0.1n 0.1n 0.4n 100)
rgrid grid55 0 1meg

.control
save v(s0src) v(s1src) v(s2src) v(in0src) v(in1src) v(in2src) v(in3src) v(in4src) v(in5src) v(in6src) v(in7src) v(en0) v(en1) v(en2) v(en3) v(en4) v(en5) v(en6) v(en7) v(enb0) v(enb1) v(enb2) v(enb3) v(enb4) v(enb5) v(enb6) v(enb7) v(none) v(noneb) v(mux)
tran 0.1n 11400n 0 2n
set wr_singlescale
set wr_vecnames
wrdata sel_decoder_break.txt v(s0src) v(s1src) v(s2src) v(in0src) v(in1src) v(in2src) v(in3src) v(in4src) v(in5src) v(in6src) v(in7src) v(en0) v(en1) v(en2) v(en3) v(en4) v(en5) v(en6) v(en7) v(enb0) v(enb1) v(enb2) v(enb3) v(enb4) v(enb5) v(enb6) v(enb7) v(none) v(noneb) v(mux)
.endc
.end
