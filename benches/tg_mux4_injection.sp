Charge injected by one transmission gate of the tg_mux4 cell as it opens onto 1 pF
.options reltol=1e-6 vntol=1e-8 method=gear

vdd vdd 0 dc {vdd}

* the decoder from its schematic's netlist, whose own .subckt line xschem leaves as a comment. a cell
* listed in this configuration would need its layout, and the stage before the mux is its schematic
.subckt sel_decoder S0 S1 EN0 EN1 EN2 EN3 ENB0 ENB1 ENB2 ENB3 NONE NONEB VDD VSS
.include ../build/xschem/sel_decoder.spice
.ends

xdecoder s0 s1 en0 en1 en2 en3 enb0 enb1 enb2 enb3 none noneb vdd 0 sel_decoder
xdut hold in1 in2 in3 en0 en1 en2 en3 enb0 enb1 enb2 enb3 none noneb mux vdd 0 tg_mux4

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

* the decoder has no state with every channel open, so channel 0 holds the 1 pF on its pad side and the
* fixed input drives MUX, which the next channel closes onto
chold hold 0 1p
rsource source mux 1k
rin1 source in1 1k
rin2 source in2 1k
rin3 source in3 1k

* one level a microsecond: channel 0 closed, opened at 400 ns by code 1, closed again at 900 ns
vsource source 0 pwl(
+ 0n 0.3 1000n 0.3 1010n 0.6 2000n 0.6 2010n 0.9 3000n 0.9 3010n 1.15
+ 4000n 1.15 4010n 1.4 5000n 1.4 5010n 1.65 6000n 1.65 6010n 1.9
+ 7000n 1.9 7010n 2.15 8000n 2.15 8010n 2.4 9000n 2.4 9010n 2.7
+ 10000n 2.7 10010n 3.0 )
vs0 s0src 0 pulse(0 {vdd} 400n 10n 10n 490n 1000n 11)
rs0 s0src s0 1k
vs1 s1src 0 dc 0
rs1 s1src s1 1k

.control
save v(s0src) v(source) v(hold) v(mux) v(en0) v(enb0)
tran 0.05n 11000n 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata tg_mux4_injection.txt v(s0src) v(source) v(hold) v(mux) v(en0) v(enb0)
.endc
.end
