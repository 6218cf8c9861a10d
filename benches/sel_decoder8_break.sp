sel_decoder8 break before make: the drawn decoder driving the mux over every select change
* typed out by sel_decoder_break_deck.py: change that script, not this deck
.options reltol=1e-4 vntol=1e-7 method=gear

vdd vdd 0 pwl(0 0 100n {vdd})

* the mux from its schematic's netlist, whose own .subckt line xschem leaves as a comment. a cell
* listed in this configuration would need its layout, and the stage after the decoder is its schematic
.subckt tg_mux8 IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 ENB0 ENB1 ENB2 ENB3 ENB4 ENB5 ENB6 ENB7 MUX VDD VSS
.include ../build/xschem/tg_mux8.spice
.ends

xdec s0 s1 s2 en0 en1 en2 en3 en4 en5 en6 en7 enb0 enb1 enb2 enb3 enb4 enb5 enb6 enb7 vdd 0 sel_decoder8
xmux in0 in1 in2 in3 in4 in5 in6 in7 en0 en1 en2 en3 en4 en5 en6 en7 enb0 enb1 enb2 enb3 enb4 enb5 enb6 enb7 mux vdd 0 tg_mux8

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
* slots of 200 ns from 200 ns, code sequence 7 0 1 0 2 0 3 0 4 0 5 0 6 0 7 1 2 1 3 1 4 1 5 1 6 1 7 2 3 2 4 2 5 2 6 2 7 3 4 3 5 3 6 3 7 4 5 4 6 4 7 5 6 5 7 6 7, first round old input at 0.3 V
vin0 in0src 0 pwl(
+ 0n 3.0 200n 3.0 210n 3.0 400n 3.0 410n 0.3 600n 0.3
+ 610n 3.0 800n 3.0 810n 0.3 1000n 0.3 1010n 3.0 1200n 3.0
+ 1210n 0.3 1400n 0.3 1410n 3.0 1600n 3.0 1610n 0.3 1800n 0.3
+ 1810n 3.0 2000n 3.0 2010n 0.3 2200n 0.3 2210n 3.0 2400n 3.0
+ 2410n 0.3 2600n 0.3 2610n 3.0 2800n 3.0 2810n 0.3 3000n 0.3
+ 3010n 3.0 3200n 3.0 3210n 3.0 3400n 3.0 3410n 3.0 3600n 3.0
+ 3610n 3.0 3800n 3.0 3810n 3.0 4000n 3.0 4010n 3.0 4200n 3.0
+ 4210n 3.0 4400n 3.0 4410n 3.0 4600n 3.0 4610n 3.0 4800n 3.0
+ 4810n 3.0 5000n 3.0 5010n 3.0 5200n 3.0 5210n 3.0 5400n 3.0
+ 5410n 3.0 5600n 3.0 5610n 3.0 5800n 3.0 5810n 3.0 6000n 3.0
+ 6010n 3.0 6200n 3.0 6210n 3.0 6400n 3.0 6410n 3.0 6600n 3.0
+ 6610n 3.0 6800n 3.0 6810n 3.0 7000n 3.0 7010n 3.0 7200n 3.0
+ 7210n 3.0 7400n 3.0 7410n 3.0 7600n 3.0 7610n 3.0 7800n 3.0
+ 7810n 3.0 8000n 3.0 8010n 3.0 8200n 3.0 8210n 3.0 8400n 3.0
+ 8410n 3.0 8600n 3.0 8610n 3.0 8800n 3.0 8810n 3.0 9000n 3.0
+ 9010n 3.0 9200n 3.0 9210n 3.0 9400n 3.0 9410n 3.0 9600n 3.0
+ 9610n 3.0 9800n 3.0 9810n 3.0 10000n 3.0 10010n 3.0 10200n 3.0
+ 10210n 3.0 10400n 3.0 10410n 3.0 10600n 3.0 10610n 3.0 10800n 3.0
+ 10810n 3.0 11000n 3.0 11010n 3.0 11200n 3.0 11210n 3.0 11400n 3.0
+ 11410n 0.3 11600n 0.3 11610n 3.0 11800n 3.0 11810n 0.3 12000n 0.3
+ 12010n 3.0 12200n 3.0 12210n 0.3 12400n 0.3 12410n 3.0 12600n 3.0
+ 12610n 0.3 12800n 0.3 12810n 3.0 13000n 3.0 13010n 0.3 13200n 0.3
+ 13210n 3.0 13400n 3.0 13410n 0.3 13600n 0.3 13610n 3.0 13800n 3.0
+ 13810n 0.3 14000n 0.3 14010n 3.0 14200n 3.0 14210n 0.3 14400n 0.3
+ 14410n 0.3 14600n 0.3 14610n 0.3 14800n 0.3 14810n 0.3 15000n 0.3
+ 15010n 0.3 15200n 0.3 15210n 0.3 15400n 0.3 15410n 0.3 15600n 0.3
+ 15610n 0.3 15800n 0.3 15810n 0.3 16000n 0.3 16010n 0.3 16200n 0.3
+ 16210n 0.3 16400n 0.3 16410n 0.3 16600n 0.3 16610n 0.3 16800n 0.3
+ 16810n 0.3 17000n 0.3 17010n 0.3 17200n 0.3 17210n 0.3 17400n 0.3
+ 17410n 0.3 17600n 0.3 17610n 0.3 17800n 0.3 17810n 0.3 18000n 0.3
+ 18010n 0.3 18200n 0.3 18210n 0.3 18400n 0.3 18410n 0.3 18600n 0.3
+ 18610n 0.3 18800n 0.3 18810n 0.3 19000n 0.3 19010n 0.3 19200n 0.3
+ 19210n 0.3 19400n 0.3 19410n 0.3 19600n 0.3 19610n 0.3 19800n 0.3
+ 19810n 0.3 20000n 0.3 20010n 0.3 20200n 0.3 20210n 0.3 20400n 0.3
+ 20410n 0.3 20600n 0.3 20610n 0.3 20800n 0.3 20810n 0.3 21000n 0.3
+ 21010n 0.3 21200n 0.3 21210n 0.3 21400n 0.3 21410n 0.3 21600n 0.3
+ 21610n 0.3 21800n 0.3 21810n 0.3 22000n 0.3 22010n 0.3 22200n 0.3
+ 22210n 0.3 22400n 0.3 22410n 0.3 )
vin1 in1src 0 pwl(
+ 0n 3.0 200n 3.0 210n 3.0 400n 3.0 410n 3.0 600n 3.0
+ 610n 0.3 800n 0.3 810n 3.0 1000n 3.0 1010n 3.0 1200n 3.0
+ 1210n 3.0 1400n 3.0 1410n 3.0 1600n 3.0 1610n 3.0 1800n 3.0
+ 1810n 3.0 2000n 3.0 2010n 3.0 2200n 3.0 2210n 3.0 2400n 3.0
+ 2410n 3.0 2600n 3.0 2610n 3.0 2800n 3.0 2810n 3.0 3000n 3.0
+ 3010n 3.0 3200n 3.0 3210n 0.3 3400n 0.3 3410n 3.0 3600n 3.0
+ 3610n 0.3 3800n 0.3 3810n 3.0 4000n 3.0 4010n 0.3 4200n 0.3
+ 4210n 3.0 4400n 3.0 4410n 0.3 4600n 0.3 4610n 3.0 4800n 3.0
+ 4810n 0.3 5000n 0.3 5010n 3.0 5200n 3.0 5210n 0.3 5400n 0.3
+ 5410n 3.0 5600n 3.0 5610n 3.0 5800n 3.0 5810n 3.0 6000n 3.0
+ 6010n 3.0 6200n 3.0 6210n 3.0 6400n 3.0 6410n 3.0 6600n 3.0
+ 6610n 3.0 6800n 3.0 6810n 3.0 7000n 3.0 7010n 3.0 7200n 3.0
+ 7210n 3.0 7400n 3.0 7410n 3.0 7600n 3.0 7610n 3.0 7800n 3.0
+ 7810n 3.0 8000n 3.0 8010n 3.0 8200n 3.0 8210n 3.0 8400n 3.0
+ 8410n 3.0 8600n 3.0 8610n 3.0 8800n 3.0 8810n 3.0 9000n 3.0
+ 9010n 3.0 9200n 3.0 9210n 3.0 9400n 3.0 9410n 3.0 9600n 3.0
+ 9610n 3.0 9800n 3.0 9810n 3.0 10000n 3.0 10010n 3.0 10200n 3.0
+ 10210n 3.0 10400n 3.0 10410n 3.0 10600n 3.0 10610n 3.0 10800n 3.0
+ 10810n 3.0 11000n 3.0 11010n 3.0 11200n 3.0 11210n 3.0 11400n 3.0
+ 11410n 0.3 11600n 0.3 11610n 0.3 11800n 0.3 11810n 3.0 12000n 3.0
+ 12010n 0.3 12200n 0.3 12210n 0.3 12400n 0.3 12410n 0.3 12600n 0.3
+ 12610n 0.3 12800n 0.3 12810n 0.3 13000n 0.3 13010n 0.3 13200n 0.3
+ 13210n 0.3 13400n 0.3 13410n 0.3 13600n 0.3 13610n 0.3 13800n 0.3
+ 13810n 0.3 14000n 0.3 14010n 0.3 14200n 0.3 14210n 0.3 14400n 0.3
+ 14410n 3.0 14600n 3.0 14610n 0.3 14800n 0.3 14810n 3.0 15000n 3.0
+ 15010n 0.3 15200n 0.3 15210n 3.0 15400n 3.0 15410n 0.3 15600n 0.3
+ 15610n 3.0 15800n 3.0 15810n 0.3 16000n 0.3 16010n 3.0 16200n 3.0
+ 16210n 0.3 16400n 0.3 16410n 3.0 16600n 3.0 16610n 0.3 16800n 0.3
+ 16810n 0.3 17000n 0.3 17010n 0.3 17200n 0.3 17210n 0.3 17400n 0.3
+ 17410n 0.3 17600n 0.3 17610n 0.3 17800n 0.3 17810n 0.3 18000n 0.3
+ 18010n 0.3 18200n 0.3 18210n 0.3 18400n 0.3 18410n 0.3 18600n 0.3
+ 18610n 0.3 18800n 0.3 18810n 0.3 19000n 0.3 19010n 0.3 19200n 0.3
+ 19210n 0.3 19400n 0.3 19410n 0.3 19600n 0.3 19610n 0.3 19800n 0.3
+ 19810n 0.3 20000n 0.3 20010n 0.3 20200n 0.3 20210n 0.3 20400n 0.3
+ 20410n 0.3 20600n 0.3 20610n 0.3 20800n 0.3 20810n 0.3 21000n 0.3
+ 21010n 0.3 21200n 0.3 21210n 0.3 21400n 0.3 21410n 0.3 21600n 0.3
+ 21610n 0.3 21800n 0.3 21810n 0.3 22000n 0.3 22010n 0.3 22200n 0.3
+ 22210n 0.3 22400n 0.3 22410n 0.3 )
vin2 in2src 0 pwl(
+ 0n 3.0 200n 3.0 210n 3.0 400n 3.0 410n 3.0 600n 3.0
+ 610n 3.0 800n 3.0 810n 3.0 1000n 3.0 1010n 0.3 1200n 0.3
+ 1210n 3.0 1400n 3.0 1410n 3.0 1600n 3.0 1610n 3.0 1800n 3.0
+ 1810n 3.0 2000n 3.0 2010n 3.0 2200n 3.0 2210n 3.0 2400n 3.0
+ 2410n 3.0 2600n 3.0 2610n 3.0 2800n 3.0 2810n 3.0 3000n 3.0
+ 3010n 3.0 3200n 3.0 3210n 3.0 3400n 3.0 3410n 0.3 3600n 0.3
+ 3610n 3.0 3800n 3.0 3810n 3.0 4000n 3.0 4010n 3.0 4200n 3.0
+ 4210n 3.0 4400n 3.0 4410n 3.0 4600n 3.0 4610n 3.0 4800n 3.0
+ 4810n 3.0 5000n 3.0 5010n 3.0 5200n 3.0 5210n 3.0 5400n 3.0
+ 5410n 3.0 5600n 3.0 5610n 0.3 5800n 0.3 5810n 3.0 6000n 3.0
+ 6010n 0.3 6200n 0.3 6210n 3.0 6400n 3.0 6410n 0.3 6600n 0.3
+ 6610n 3.0 6800n 3.0 6810n 0.3 7000n 0.3 7010n 3.0 7200n 3.0
+ 7210n 0.3 7400n 0.3 7410n 3.0 7600n 3.0 7610n 3.0 7800n 3.0
+ 7810n 3.0 8000n 3.0 8010n 3.0 8200n 3.0 8210n 3.0 8400n 3.0
+ 8410n 3.0 8600n 3.0 8610n 3.0 8800n 3.0 8810n 3.0 9000n 3.0
+ 9010n 3.0 9200n 3.0 9210n 3.0 9400n 3.0 9410n 3.0 9600n 3.0
+ 9610n 3.0 9800n 3.0 9810n 3.0 10000n 3.0 10010n 3.0 10200n 3.0
+ 10210n 3.0 10400n 3.0 10410n 3.0 10600n 3.0 10610n 3.0 10800n 3.0
+ 10810n 3.0 11000n 3.0 11010n 3.0 11200n 3.0 11210n 3.0 11400n 3.0
+ 11410n 0.3 11600n 0.3 11610n 0.3 11800n 0.3 11810n 0.3 12000n 0.3
+ 12010n 0.3 12200n 0.3 12210n 3.0 12400n 3.0 12410n 0.3 12600n 0.3
+ 12610n 0.3 12800n 0.3 12810n 0.3 13000n 0.3 13010n 0.3 13200n 0.3
+ 13210n 0.3 13400n 0.3 13410n 0.3 13600n 0.3 13610n 0.3 13800n 0.3
+ 13810n 0.3 14000n 0.3 14010n 0.3 14200n 0.3 14210n 0.3 14400n 0.3
+ 14410n 0.3 14600n 0.3 14610n 3.0 14800n 3.0 14810n 0.3 15000n 0.3
+ 15010n 0.3 15200n 0.3 15210n 0.3 15400n 0.3 15410n 0.3 15600n 0.3
+ 15610n 0.3 15800n 0.3 15810n 0.3 16000n 0.3 16010n 0.3 16200n 0.3
+ 16210n 0.3 16400n 0.3 16410n 0.3 16600n 0.3 16610n 0.3 16800n 0.3
+ 16810n 3.0 17000n 3.0 17010n 0.3 17200n 0.3 17210n 3.0 17400n 3.0
+ 17410n 0.3 17600n 0.3 17610n 3.0 17800n 3.0 17810n 0.3 18000n 0.3
+ 18010n 3.0 18200n 3.0 18210n 0.3 18400n 0.3 18410n 3.0 18600n 3.0
+ 18610n 0.3 18800n 0.3 18810n 0.3 19000n 0.3 19010n 0.3 19200n 0.3
+ 19210n 0.3 19400n 0.3 19410n 0.3 19600n 0.3 19610n 0.3 19800n 0.3
+ 19810n 0.3 20000n 0.3 20010n 0.3 20200n 0.3 20210n 0.3 20400n 0.3
+ 20410n 0.3 20600n 0.3 20610n 0.3 20800n 0.3 20810n 0.3 21000n 0.3
+ 21010n 0.3 21200n 0.3 21210n 0.3 21400n 0.3 21410n 0.3 21600n 0.3
+ 21610n 0.3 21800n 0.3 21810n 0.3 22000n 0.3 22010n 0.3 22200n 0.3
+ 22210n 0.3 22400n 0.3 22410n 0.3 )
vin3 in3src 0 pwl(
+ 0n 3.0 200n 3.0 210n 3.0 400n 3.0 410n 3.0 600n 3.0
+ 610n 3.0 800n 3.0 810n 3.0 1000n 3.0 1010n 3.0 1200n 3.0
+ 1210n 3.0 1400n 3.0 1410n 0.3 1600n 0.3 1610n 3.0 1800n 3.0
+ 1810n 3.0 2000n 3.0 2010n 3.0 2200n 3.0 2210n 3.0 2400n 3.0
+ 2410n 3.0 2600n 3.0 2610n 3.0 2800n 3.0 2810n 3.0 3000n 3.0
+ 3010n 3.0 3200n 3.0 3210n 3.0 3400n 3.0 3410n 3.0 3600n 3.0
+ 3610n 3.0 3800n 3.0 3810n 0.3 4000n 0.3 4010n 3.0 4200n 3.0
+ 4210n 3.0 4400n 3.0 4410n 3.0 4600n 3.0 4610n 3.0 4800n 3.0
+ 4810n 3.0 5000n 3.0 5010n 3.0 5200n 3.0 5210n 3.0 5400n 3.0
+ 5410n 3.0 5600n 3.0 5610n 3.0 5800n 3.0 5810n 0.3 6000n 0.3
+ 6010n 3.0 6200n 3.0 6210n 3.0 6400n 3.0 6410n 3.0 6600n 3.0
+ 6610n 3.0 6800n 3.0 6810n 3.0 7000n 3.0 7010n 3.0 7200n 3.0
+ 7210n 3.0 7400n 3.0 7410n 3.0 7600n 3.0 7610n 0.3 7800n 0.3
+ 7810n 3.0 8000n 3.0 8010n 0.3 8200n 0.3 8210n 3.0 8400n 3.0
+ 8410n 0.3 8600n 0.3 8610n 3.0 8800n 3.0 8810n 0.3 9000n 0.3
+ 9010n 3.0 9200n 3.0 9210n 3.0 9400n 3.0 9410n 3.0 9600n 3.0
+ 9610n 3.0 9800n 3.0 9810n 3.0 10000n 3.0 10010n 3.0 10200n 3.0
+ 10210n 3.0 10400n 3.0 10410n 3.0 10600n 3.0 10610n 3.0 10800n 3.0
+ 10810n 3.0 11000n 3.0 11010n 3.0 11200n 3.0 11210n 3.0 11400n 3.0
+ 11410n 0.3 11600n 0.3 11610n 0.3 11800n 0.3 11810n 0.3 12000n 0.3
+ 12010n 0.3 12200n 0.3 12210n 0.3 12400n 0.3 12410n 0.3 12600n 0.3
+ 12610n 3.0 12800n 3.0 12810n 0.3 13000n 0.3 13010n 0.3 13200n 0.3
+ 13210n 0.3 13400n 0.3 13410n 0.3 13600n 0.3 13610n 0.3 13800n 0.3
+ 13810n 0.3 14000n 0.3 14010n 0.3 14200n 0.3 14210n 0.3 14400n 0.3
+ 14410n 0.3 14600n 0.3 14610n 0.3 14800n 0.3 14810n 0.3 15000n 0.3
+ 15010n 3.0 15200n 3.0 15210n 0.3 15400n 0.3 15410n 0.3 15600n 0.3
+ 15610n 0.3 15800n 0.3 15810n 0.3 16000n 0.3 16010n 0.3 16200n 0.3
+ 16210n 0.3 16400n 0.3 16410n 0.3 16600n 0.3 16610n 0.3 16800n 0.3
+ 16810n 0.3 17000n 0.3 17010n 3.0 17200n 3.0 17210n 0.3 17400n 0.3
+ 17410n 0.3 17600n 0.3 17610n 0.3 17800n 0.3 17810n 0.3 18000n 0.3
+ 18010n 0.3 18200n 0.3 18210n 0.3 18400n 0.3 18410n 0.3 18600n 0.3
+ 18610n 0.3 18800n 0.3 18810n 3.0 19000n 3.0 19010n 0.3 19200n 0.3
+ 19210n 3.0 19400n 3.0 19410n 0.3 19600n 0.3 19610n 3.0 19800n 3.0
+ 19810n 0.3 20000n 0.3 20010n 3.0 20200n 3.0 20210n 0.3 20400n 0.3
+ 20410n 0.3 20600n 0.3 20610n 0.3 20800n 0.3 20810n 0.3 21000n 0.3
+ 21010n 0.3 21200n 0.3 21210n 0.3 21400n 0.3 21410n 0.3 21600n 0.3
+ 21610n 0.3 21800n 0.3 21810n 0.3 22000n 0.3 22010n 0.3 22200n 0.3
+ 22210n 0.3 22400n 0.3 22410n 0.3 )
vin4 in4src 0 pwl(
+ 0n 3.0 200n 3.0 210n 3.0 400n 3.0 410n 3.0 600n 3.0
+ 610n 3.0 800n 3.0 810n 3.0 1000n 3.0 1010n 3.0 1200n 3.0
+ 1210n 3.0 1400n 3.0 1410n 3.0 1600n 3.0 1610n 3.0 1800n 3.0
+ 1810n 0.3 2000n 0.3 2010n 3.0 2200n 3.0 2210n 3.0 2400n 3.0
+ 2410n 3.0 2600n 3.0 2610n 3.0 2800n 3.0 2810n 3.0 3000n 3.0
+ 3010n 3.0 3200n 3.0 3210n 3.0 3400n 3.0 3410n 3.0 3600n 3.0
+ 3610n 3.0 3800n 3.0 3810n 3.0 4000n 3.0 4010n 3.0 4200n 3.0
+ 4210n 0.3 4400n 0.3 4410n 3.0 4600n 3.0 4610n 3.0 4800n 3.0
+ 4810n 3.0 5000n 3.0 5010n 3.0 5200n 3.0 5210n 3.0 5400n 3.0
+ 5410n 3.0 5600n 3.0 5610n 3.0 5800n 3.0 5810n 3.0 6000n 3.0
+ 6010n 3.0 6200n 3.0 6210n 0.3 6400n 0.3 6410n 3.0 6600n 3.0
+ 6610n 3.0 6800n 3.0 6810n 3.0 7000n 3.0 7010n 3.0 7200n 3.0
+ 7210n 3.0 7400n 3.0 7410n 3.0 7600n 3.0 7610n 3.0 7800n 3.0
+ 7810n 0.3 8000n 0.3 8010n 3.0 8200n 3.0 8210n 3.0 8400n 3.0
+ 8410n 3.0 8600n 3.0 8610n 3.0 8800n 3.0 8810n 3.0 9000n 3.0
+ 9010n 3.0 9200n 3.0 9210n 0.3 9400n 0.3 9410n 3.0 9600n 3.0
+ 9610n 0.3 9800n 0.3 9810n 3.0 10000n 3.0 10010n 0.3 10200n 0.3
+ 10210n 3.0 10400n 3.0 10410n 3.0 10600n 3.0 10610n 3.0 10800n 3.0
+ 10810n 3.0 11000n 3.0 11010n 3.0 11200n 3.0 11210n 3.0 11400n 3.0
+ 11410n 0.3 11600n 0.3 11610n 0.3 11800n 0.3 11810n 0.3 12000n 0.3
+ 12010n 0.3 12200n 0.3 12210n 0.3 12400n 0.3 12410n 0.3 12600n 0.3
+ 12610n 0.3 12800n 0.3 12810n 0.3 13000n 0.3 13010n 3.0 13200n 3.0
+ 13210n 0.3 13400n 0.3 13410n 0.3 13600n 0.3 13610n 0.3 13800n 0.3
+ 13810n 0.3 14000n 0.3 14010n 0.3 14200n 0.3 14210n 0.3 14400n 0.3
+ 14410n 0.3 14600n 0.3 14610n 0.3 14800n 0.3 14810n 0.3 15000n 0.3
+ 15010n 0.3 15200n 0.3 15210n 0.3 15400n 0.3 15410n 3.0 15600n 3.0
+ 15610n 0.3 15800n 0.3 15810n 0.3 16000n 0.3 16010n 0.3 16200n 0.3
+ 16210n 0.3 16400n 0.3 16410n 0.3 16600n 0.3 16610n 0.3 16800n 0.3
+ 16810n 0.3 17000n 0.3 17010n 0.3 17200n 0.3 17210n 0.3 17400n 0.3
+ 17410n 3.0 17600n 3.0 17610n 0.3 17800n 0.3 17810n 0.3 18000n 0.3
+ 18010n 0.3 18200n 0.3 18210n 0.3 18400n 0.3 18410n 0.3 18600n 0.3
+ 18610n 0.3 18800n 0.3 18810n 0.3 19000n 0.3 19010n 3.0 19200n 3.0
+ 19210n 0.3 19400n 0.3 19410n 0.3 19600n 0.3 19610n 0.3 19800n 0.3
+ 19810n 0.3 20000n 0.3 20010n 0.3 20200n 0.3 20210n 0.3 20400n 0.3
+ 20410n 3.0 20600n 3.0 20610n 0.3 20800n 0.3 20810n 3.0 21000n 3.0
+ 21010n 0.3 21200n 0.3 21210n 3.0 21400n 3.0 21410n 0.3 21600n 0.3
+ 21610n 0.3 21800n 0.3 21810n 0.3 22000n 0.3 22010n 0.3 22200n 0.3
+ 22210n 0.3 22400n 0.3 22410n 0.3 )
vin5 in5src 0 pwl(
+ 0n 3.0 200n 3.0 210n 3.0 400n 3.0 410n 3.0 600n 3.0
+ 610n 3.0 800n 3.0 810n 3.0 1000n 3.0 1010n 3.0 1200n 3.0
+ 1210n 3.0 1400n 3.0 1410n 3.0 1600n 3.0 1610n 3.0 1800n 3.0
+ 1810n 3.0 2000n 3.0 2010n 3.0 2200n 3.0 2210n 0.3 2400n 0.3
+ 2410n 3.0 2600n 3.0 2610n 3.0 2800n 3.0 2810n 3.0 3000n 3.0
+ 3010n 3.0 3200n 3.0 3210n 3.0 3400n 3.0 3410n 3.0 3600n 3.0
+ 3610n 3.0 3800n 3.0 3810n 3.0 4000n 3.0 4010n 3.0 4200n 3.0
+ 4210n 3.0 4400n 3.0 4410n 3.0 4600n 3.0 4610n 0.3 4800n 0.3
+ 4810n 3.0 5000n 3.0 5010n 3.0 5200n 3.0 5210n 3.0 5400n 3.0
+ 5410n 3.0 5600n 3.0 5610n 3.0 5800n 3.0 5810n 3.0 6000n 3.0
+ 6010n 3.0 6200n 3.0 6210n 3.0 6400n 3.0 6410n 3.0 6600n 3.0
+ 6610n 0.3 6800n 0.3 6810n 3.0 7000n 3.0 7010n 3.0 7200n 3.0
+ 7210n 3.0 7400n 3.0 7410n 3.0 7600n 3.0 7610n 3.0 7800n 3.0
+ 7810n 3.0 8000n 3.0 8010n 3.0 8200n 3.0 8210n 0.3 8400n 0.3
+ 8410n 3.0 8600n 3.0 8610n 3.0 8800n 3.0 8810n 3.0 9000n 3.0
+ 9010n 3.0 9200n 3.0 9210n 3.0 9400n 3.0 9410n 0.3 9600n 0.3
+ 9610n 3.0 9800n 3.0 9810n 3.0 10000n 3.0 10010n 3.0 10200n 3.0
+ 10210n 3.0 10400n 3.0 10410n 0.3 10600n 0.3 10610n 3.0 10800n 3.0
+ 10810n 0.3 11000n 0.3 11010n 3.0 11200n 3.0 11210n 3.0 11400n 3.0
+ 11410n 0.3 11600n 0.3 11610n 0.3 11800n 0.3 11810n 0.3 12000n 0.3
+ 12010n 0.3 12200n 0.3 12210n 0.3 12400n 0.3 12410n 0.3 12600n 0.3
+ 12610n 0.3 12800n 0.3 12810n 0.3 13000n 0.3 13010n 0.3 13200n 0.3
+ 13210n 0.3 13400n 0.3 13410n 3.0 13600n 3.0 13610n 0.3 13800n 0.3
+ 13810n 0.3 14000n 0.3 14010n 0.3 14200n 0.3 14210n 0.3 14400n 0.3
+ 14410n 0.3 14600n 0.3 14610n 0.3 14800n 0.3 14810n 0.3 15000n 0.3
+ 15010n 0.3 15200n 0.3 15210n 0.3 15400n 0.3 15410n 0.3 15600n 0.3
+ 15610n 0.3 15800n 0.3 15810n 3.0 16000n 3.0 16010n 0.3 16200n 0.3
+ 16210n 0.3 16400n 0.3 16410n 0.3 16600n 0.3 16610n 0.3 16800n 0.3
+ 16810n 0.3 17000n 0.3 17010n 0.3 17200n 0.3 17210n 0.3 17400n 0.3
+ 17410n 0.3 17600n 0.3 17610n 0.3 17800n 0.3 17810n 3.0 18000n 3.0
+ 18010n 0.3 18200n 0.3 18210n 0.3 18400n 0.3 18410n 0.3 18600n 0.3
+ 18610n 0.3 18800n 0.3 18810n 0.3 19000n 0.3 19010n 0.3 19200n 0.3
+ 19210n 0.3 19400n 0.3 19410n 3.0 19600n 3.0 19610n 0.3 19800n 0.3
+ 19810n 0.3 20000n 0.3 20010n 0.3 20200n 0.3 20210n 0.3 20400n 0.3
+ 20410n 0.3 20600n 0.3 20610n 3.0 20800n 3.0 20810n 0.3 21000n 0.3
+ 21010n 0.3 21200n 0.3 21210n 0.3 21400n 0.3 21410n 0.3 21600n 0.3
+ 21610n 3.0 21800n 3.0 21810n 0.3 22000n 0.3 22010n 3.0 22200n 3.0
+ 22210n 0.3 22400n 0.3 22410n 0.3 )
vin6 in6src 0 pwl(
+ 0n 3.0 200n 3.0 210n 3.0 400n 3.0 410n 3.0 600n 3.0
+ 610n 3.0 800n 3.0 810n 3.0 1000n 3.0 1010n 3.0 1200n 3.0
+ 1210n 3.0 1400n 3.0 1410n 3.0 1600n 3.0 1610n 3.0 1800n 3.0
+ 1810n 3.0 2000n 3.0 2010n 3.0 2200n 3.0 2210n 3.0 2400n 3.0
+ 2410n 3.0 2600n 3.0 2610n 0.3 2800n 0.3 2810n 3.0 3000n 3.0
+ 3010n 3.0 3200n 3.0 3210n 3.0 3400n 3.0 3410n 3.0 3600n 3.0
+ 3610n 3.0 3800n 3.0 3810n 3.0 4000n 3.0 4010n 3.0 4200n 3.0
+ 4210n 3.0 4400n 3.0 4410n 3.0 4600n 3.0 4610n 3.0 4800n 3.0
+ 4810n 3.0 5000n 3.0 5010n 0.3 5200n 0.3 5210n 3.0 5400n 3.0
+ 5410n 3.0 5600n 3.0 5610n 3.0 5800n 3.0 5810n 3.0 6000n 3.0
+ 6010n 3.0 6200n 3.0 6210n 3.0 6400n 3.0 6410n 3.0 6600n 3.0
+ 6610n 3.0 6800n 3.0 6810n 3.0 7000n 3.0 7010n 0.3 7200n 0.3
+ 7210n 3.0 7400n 3.0 7410n 3.0 7600n 3.0 7610n 3.0 7800n 3.0
+ 7810n 3.0 8000n 3.0 8010n 3.0 8200n 3.0 8210n 3.0 8400n 3.0
+ 8410n 3.0 8600n 3.0 8610n 0.3 8800n 0.3 8810n 3.0 9000n 3.0
+ 9010n 3.0 9200n 3.0 9210n 3.0 9400n 3.0 9410n 3.0 9600n 3.0
+ 9610n 3.0 9800n 3.0 9810n 0.3 10000n 0.3 10010n 3.0 10200n 3.0
+ 10210n 3.0 10400n 3.0 10410n 3.0 10600n 3.0 10610n 0.3 10800n 0.3
+ 10810n 3.0 11000n 3.0 11010n 3.0 11200n 3.0 11210n 0.3 11400n 0.3
+ 11410n 0.3 11600n 0.3 11610n 0.3 11800n 0.3 11810n 0.3 12000n 0.3
+ 12010n 0.3 12200n 0.3 12210n 0.3 12400n 0.3 12410n 0.3 12600n 0.3
+ 12610n 0.3 12800n 0.3 12810n 0.3 13000n 0.3 13010n 0.3 13200n 0.3
+ 13210n 0.3 13400n 0.3 13410n 0.3 13600n 0.3 13610n 0.3 13800n 0.3
+ 13810n 3.0 14000n 3.0 14010n 0.3 14200n 0.3 14210n 0.3 14400n 0.3
+ 14410n 0.3 14600n 0.3 14610n 0.3 14800n 0.3 14810n 0.3 15000n 0.3
+ 15010n 0.3 15200n 0.3 15210n 0.3 15400n 0.3 15410n 0.3 15600n 0.3
+ 15610n 0.3 15800n 0.3 15810n 0.3 16000n 0.3 16010n 0.3 16200n 0.3
+ 16210n 3.0 16400n 3.0 16410n 0.3 16600n 0.3 16610n 0.3 16800n 0.3
+ 16810n 0.3 17000n 0.3 17010n 0.3 17200n 0.3 17210n 0.3 17400n 0.3
+ 17410n 0.3 17600n 0.3 17610n 0.3 17800n 0.3 17810n 0.3 18000n 0.3
+ 18010n 0.3 18200n 0.3 18210n 3.0 18400n 3.0 18410n 0.3 18600n 0.3
+ 18610n 0.3 18800n 0.3 18810n 0.3 19000n 0.3 19010n 0.3 19200n 0.3
+ 19210n 0.3 19400n 0.3 19410n 0.3 19600n 0.3 19610n 0.3 19800n 0.3
+ 19810n 3.0 20000n 3.0 20010n 0.3 20200n 0.3 20210n 0.3 20400n 0.3
+ 20410n 0.3 20600n 0.3 20610n 0.3 20800n 0.3 20810n 0.3 21000n 0.3
+ 21010n 3.0 21200n 3.0 21210n 0.3 21400n 0.3 21410n 0.3 21600n 0.3
+ 21610n 0.3 21800n 0.3 21810n 3.0 22000n 3.0 22010n 0.3 22200n 0.3
+ 22210n 0.3 22400n 0.3 22410n 3.0 )
vin7 in7src 0 pwl(
+ 0n 0.3 200n 0.3 210n 0.3 400n 0.3 410n 3.0 600n 3.0
+ 610n 3.0 800n 3.0 810n 3.0 1000n 3.0 1010n 3.0 1200n 3.0
+ 1210n 3.0 1400n 3.0 1410n 3.0 1600n 3.0 1610n 3.0 1800n 3.0
+ 1810n 3.0 2000n 3.0 2010n 3.0 2200n 3.0 2210n 3.0 2400n 3.0
+ 2410n 3.0 2600n 3.0 2610n 3.0 2800n 3.0 2810n 3.0 3000n 3.0
+ 3010n 0.3 3200n 0.3 3210n 3.0 3400n 3.0 3410n 3.0 3600n 3.0
+ 3610n 3.0 3800n 3.0 3810n 3.0 4000n 3.0 4010n 3.0 4200n 3.0
+ 4210n 3.0 4400n 3.0 4410n 3.0 4600n 3.0 4610n 3.0 4800n 3.0
+ 4810n 3.0 5000n 3.0 5010n 3.0 5200n 3.0 5210n 3.0 5400n 3.0
+ 5410n 0.3 5600n 0.3 5610n 3.0 5800n 3.0 5810n 3.0 6000n 3.0
+ 6010n 3.0 6200n 3.0 6210n 3.0 6400n 3.0 6410n 3.0 6600n 3.0
+ 6610n 3.0 6800n 3.0 6810n 3.0 7000n 3.0 7010n 3.0 7200n 3.0
+ 7210n 3.0 7400n 3.0 7410n 0.3 7600n 0.3 7610n 3.0 7800n 3.0
+ 7810n 3.0 8000n 3.0 8010n 3.0 8200n 3.0 8210n 3.0 8400n 3.0
+ 8410n 3.0 8600n 3.0 8610n 3.0 8800n 3.0 8810n 3.0 9000n 3.0
+ 9010n 0.3 9200n 0.3 9210n 3.0 9400n 3.0 9410n 3.0 9600n 3.0
+ 9610n 3.0 9800n 3.0 9810n 3.0 10000n 3.0 10010n 3.0 10200n 3.0
+ 10210n 0.3 10400n 0.3 10410n 3.0 10600n 3.0 10610n 3.0 10800n 3.0
+ 10810n 3.0 11000n 3.0 11010n 0.3 11200n 0.3 11210n 3.0 11400n 3.0
+ 11410n 3.0 11600n 3.0 11610n 0.3 11800n 0.3 11810n 0.3 12000n 0.3
+ 12010n 0.3 12200n 0.3 12210n 0.3 12400n 0.3 12410n 0.3 12600n 0.3
+ 12610n 0.3 12800n 0.3 12810n 0.3 13000n 0.3 13010n 0.3 13200n 0.3
+ 13210n 0.3 13400n 0.3 13410n 0.3 13600n 0.3 13610n 0.3 13800n 0.3
+ 13810n 0.3 14000n 0.3 14010n 0.3 14200n 0.3 14210n 3.0 14400n 3.0
+ 14410n 0.3 14600n 0.3 14610n 0.3 14800n 0.3 14810n 0.3 15000n 0.3
+ 15010n 0.3 15200n 0.3 15210n 0.3 15400n 0.3 15410n 0.3 15600n 0.3
+ 15610n 0.3 15800n 0.3 15810n 0.3 16000n 0.3 16010n 0.3 16200n 0.3
+ 16210n 0.3 16400n 0.3 16410n 0.3 16600n 0.3 16610n 3.0 16800n 3.0
+ 16810n 0.3 17000n 0.3 17010n 0.3 17200n 0.3 17210n 0.3 17400n 0.3
+ 17410n 0.3 17600n 0.3 17610n 0.3 17800n 0.3 17810n 0.3 18000n 0.3
+ 18010n 0.3 18200n 0.3 18210n 0.3 18400n 0.3 18410n 0.3 18600n 0.3
+ 18610n 3.0 18800n 3.0 18810n 0.3 19000n 0.3 19010n 0.3 19200n 0.3
+ 19210n 0.3 19400n 0.3 19410n 0.3 19600n 0.3 19610n 0.3 19800n 0.3
+ 19810n 0.3 20000n 0.3 20010n 0.3 20200n 0.3 20210n 3.0 20400n 3.0
+ 20410n 0.3 20600n 0.3 20610n 0.3 20800n 0.3 20810n 0.3 21000n 0.3
+ 21010n 0.3 21200n 0.3 21210n 0.3 21400n 0.3 21410n 3.0 21600n 3.0
+ 21610n 0.3 21800n 0.3 21810n 0.3 22000n 0.3 22010n 0.3 22200n 0.3
+ 22210n 3.0 22400n 3.0 22410n 0.3 )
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
+ 10910n {vdd} 11100n {vdd} 11110n 0 11300n 0 11310n {vdd} 11500n {vdd}
+ 11510n 0 11700n 0 11710n {vdd} 11900n {vdd} 11910n 0 12100n 0
+ 12110n 0 12300n 0 12310n 0 12500n 0 12510n {vdd} 12700n {vdd}
+ 12710n 0 12900n 0 12910n 0 13100n 0 13110n 0 13300n 0
+ 13310n {vdd} 13500n {vdd} 13510n 0 13700n 0 13710n 0 13900n 0
+ 13910n 0 14100n 0 14110n {vdd} 14300n {vdd} 14310n {vdd} 14500n {vdd}
+ 14510n 0 14700n 0 14710n {vdd} 14900n {vdd} 14910n {vdd} 15100n {vdd}
+ 15110n {vdd} 15300n {vdd} 15310n 0 15500n 0 15510n {vdd} 15700n {vdd}
+ 15710n {vdd} 15900n {vdd} 15910n {vdd} 16100n {vdd} 16110n 0 16300n 0
+ 16310n {vdd} 16500n {vdd} 16510n {vdd} 16700n {vdd} 16710n 0 16900n 0
+ 16910n {vdd} 17100n {vdd} 17110n 0 17300n 0 17310n 0 17500n 0
+ 17510n 0 17700n 0 17710n {vdd} 17900n {vdd} 17910n 0 18100n 0
+ 18110n 0 18300n 0 18310n 0 18500n 0 18510n {vdd} 18700n {vdd}
+ 18710n {vdd} 18900n {vdd} 18910n 0 19100n 0 19110n {vdd} 19300n {vdd}
+ 19310n {vdd} 19500n {vdd} 19510n {vdd} 19700n {vdd} 19710n 0 19900n 0
+ 19910n {vdd} 20100n {vdd} 20110n {vdd} 20300n {vdd} 20310n 0 20500n 0
+ 20510n {vdd} 20700n {vdd} 20710n 0 20900n 0 20910n 0 21100n 0
+ 21110n 0 21300n 0 21310n {vdd} 21500n {vdd} 21510n {vdd} 21700n {vdd}
+ 21710n 0 21900n 0 21910n {vdd} 22100n {vdd} 22110n {vdd} 22300n {vdd}
+ 22310n 0 22500n 0 22510n {vdd} )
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
+ 10910n {vdd} 11100n {vdd} 11110n {vdd} 11300n {vdd} 11310n {vdd} 11500n {vdd}
+ 11510n 0 11700n 0 11710n 0 11900n 0 11910n 0 12100n 0
+ 12110n {vdd} 12300n {vdd} 12310n 0 12500n 0 12510n {vdd} 12700n {vdd}
+ 12710n 0 12900n 0 12910n 0 13100n 0 13110n 0 13300n 0
+ 13310n 0 13500n 0 13510n 0 13700n 0 13710n {vdd} 13900n {vdd}
+ 13910n 0 14100n 0 14110n {vdd} 14300n {vdd} 14310n 0 14500n 0
+ 14510n {vdd} 14700n {vdd} 14710n 0 14900n 0 14910n {vdd} 15100n {vdd}
+ 15110n 0 15300n 0 15310n 0 15500n 0 15510n 0 15700n 0
+ 15710n 0 15900n 0 15910n 0 16100n 0 16110n {vdd} 16300n {vdd}
+ 16310n 0 16500n 0 16510n {vdd} 16700n {vdd} 16710n {vdd} 16900n {vdd}
+ 16910n {vdd} 17100n {vdd} 17110n {vdd} 17300n {vdd} 17310n 0 17500n 0
+ 17510n {vdd} 17700n {vdd} 17710n 0 17900n 0 17910n {vdd} 18100n {vdd}
+ 18110n {vdd} 18300n {vdd} 18310n {vdd} 18500n {vdd} 18510n {vdd} 18700n {vdd}
+ 18710n {vdd} 18900n {vdd} 18910n 0 19100n 0 19110n {vdd} 19300n {vdd}
+ 19310n 0 19500n 0 19510n {vdd} 19700n {vdd} 19710n {vdd} 19900n {vdd}
+ 19910n {vdd} 20100n {vdd} 20110n {vdd} 20300n {vdd} 20310n 0 20500n 0
+ 20510n 0 20700n 0 20710n 0 20900n 0 20910n {vdd} 21100n {vdd}
+ 21110n 0 21300n 0 21310n {vdd} 21500n {vdd} 21510n 0 21700n 0
+ 21710n {vdd} 21900n {vdd} 21910n 0 22100n 0 22110n {vdd} 22300n {vdd}
+ 22310n {vdd} 22500n {vdd} 22510n {vdd} )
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
+ 10910n {vdd} 11100n {vdd} 11110n {vdd} 11300n {vdd} 11310n {vdd} 11500n {vdd}
+ 11510n 0 11700n 0 11710n 0 11900n 0 11910n 0 12100n 0
+ 12110n 0 12300n 0 12310n 0 12500n 0 12510n 0 12700n 0
+ 12710n 0 12900n 0 12910n {vdd} 13100n {vdd} 13110n 0 13300n 0
+ 13310n {vdd} 13500n {vdd} 13510n 0 13700n 0 13710n {vdd} 13900n {vdd}
+ 13910n 0 14100n 0 14110n {vdd} 14300n {vdd} 14310n 0 14500n 0
+ 14510n 0 14700n 0 14710n 0 14900n 0 14910n 0 15100n 0
+ 15110n 0 15300n 0 15310n {vdd} 15500n {vdd} 15510n 0 15700n 0
+ 15710n {vdd} 15900n {vdd} 15910n 0 16100n 0 16110n {vdd} 16300n {vdd}
+ 16310n 0 16500n 0 16510n {vdd} 16700n {vdd} 16710n 0 16900n 0
+ 16910n 0 17100n 0 17110n 0 17300n 0 17310n {vdd} 17500n {vdd}
+ 17510n 0 17700n 0 17710n {vdd} 17900n {vdd} 17910n 0 18100n 0
+ 18110n {vdd} 18300n {vdd} 18310n 0 18500n 0 18510n {vdd} 18700n {vdd}
+ 18710n 0 18900n 0 18910n {vdd} 19100n {vdd} 19110n 0 19300n 0
+ 19310n {vdd} 19500n {vdd} 19510n 0 19700n 0 19710n {vdd} 19900n {vdd}
+ 19910n 0 20100n 0 20110n {vdd} 20300n {vdd} 20310n {vdd} 20500n {vdd}
+ 20510n {vdd} 20700n {vdd} 20710n {vdd} 20900n {vdd} 20910n {vdd} 21100n {vdd}
+ 21110n {vdd} 21300n {vdd} 21310n {vdd} 21500n {vdd} 21510n {vdd} 21700n {vdd}
+ 21710n {vdd} 21900n {vdd} 21910n {vdd} 22100n {vdd} 22110n {vdd} 22300n {vdd}
+ 22310n {vdd} 22500n {vdd} 22510n {vdd} )

.control
save v(s0src) v(s1src) v(s2src) v(in0src) v(in1src) v(in2src) v(in3src) v(in4src) v(in5src) v(in6src) v(in7src) v(en0) v(en1) v(en2) v(en3) v(en4) v(en5) v(en6) v(en7) v(enb0) v(enb1) v(enb2) v(enb3) v(enb4) v(enb5) v(enb6) v(enb7) v(mux)
tran 0.1n 22600n 0 0.1n
set wr_singlescale
set wr_vecnames
wrdata sel_decoder_break.txt v(s0src) v(s1src) v(s2src) v(in0src) v(in1src) v(in2src) v(in3src) v(in4src) v(in5src) v(in6src) v(in7src) v(en0) v(en1) v(en2) v(en3) v(en4) v(en5) v(en6) v(en7) v(enb0) v(enb1) v(enb2) v(enb3) v(enb4) v(enb5) v(enb6) v(enb7) v(mux)
.endc
.end
