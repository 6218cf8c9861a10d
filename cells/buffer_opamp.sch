v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -700 0 0 {name=p1 lab=INP}
C {ipin.sym} -300 -670 0 0 {name=p2 lab=INN}
C {opin.sym} -300 -640 0 0 {name=p3 lab=OUT}
C {ipin.sym} -300 -610 0 0 {name=p4 lab=VBN}
C {iopin.sym} -300 -580 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 -550 0 0 {name=p6 lab=VSS}
T {mirror load: 4 uA a side, two units of 15/1.5 a side, W L = 45 um2 for offset and flicker noise} -60 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=M3a
l=1.5u
w=15u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -330 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l8 sig_type=std_logic lab=N1}
C {lab_pin.sym} 20 -270 0 1 {name=l9 sig_type=std_logic lab=N1}
C {lab_pin.sym} 20 -300 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 150 -300 0 0 {name=M4a
l=1.5u
w=15u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 170 -330 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 130 -300 0 0 {name=l12 sig_type=std_logic lab=N1}
C {lab_pin.sym} 170 -270 0 1 {name=l13 sig_type=std_logic lab=X}
C {lab_pin.sym} 170 -300 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -300 0 0 {name=M3b
l=1.5u
w=15u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 -330 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 -300 0 0 {name=l16 sig_type=std_logic lab=N1}
C {lab_pin.sym} 320 -270 0 1 {name=l17 sig_type=std_logic lab=N1}
C {lab_pin.sym} 320 -300 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 -300 0 0 {name=M4b
l=1.5u
w=15u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 470 -330 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 430 -300 0 0 {name=l20 sig_type=std_logic lab=N1}
C {lab_pin.sym} 470 -270 0 1 {name=l21 sig_type=std_logic lab=X}
C {lab_pin.sym} 470 -300 0 1 {name=l22 sig_type=std_logic lab=VDD}
T {cascodes at 4 uA a side, two units of 12/1 a side, 2 uA from the pair and 2 uA from their sinks, so that
their common-gate gm keeps the loop through Cc 6 dB under unity} -60 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -150 0 0 {name=MC1a
l=1u
w=12u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -180 0 1 {name=l23 sig_type=std_logic lab=N1}
C {lab_pin.sym} -20 -150 0 0 {name=l24 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 20 -120 0 1 {name=l25 sig_type=std_logic lab=C1}
C {lab_pin.sym} 20 -150 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 -150 0 0 {name=MC2a
l=1u
w=12u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 170 -180 0 1 {name=l27 sig_type=std_logic lab=X}
C {lab_pin.sym} 130 -150 0 0 {name=l28 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 170 -120 0 1 {name=l29 sig_type=std_logic lab=C2}
C {lab_pin.sym} 170 -150 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -150 0 0 {name=MC1b
l=1u
w=12u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 -180 0 1 {name=l31 sig_type=std_logic lab=N1}
C {lab_pin.sym} 280 -150 0 0 {name=l32 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 320 -120 0 1 {name=l33 sig_type=std_logic lab=C1}
C {lab_pin.sym} 320 -150 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 -150 0 0 {name=MC2b
l=1u
w=12u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 470 -180 0 1 {name=l35 sig_type=std_logic lab=X}
C {lab_pin.sym} 430 -150 0 0 {name=l36 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 470 -120 0 1 {name=l37 sig_type=std_logic lab=C2}
C {lab_pin.sym} 470 -150 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {input pair: four units of 12/1.5 a side, W/L = 32 at 2 uA, weak to moderate inversion
(gm1 about 52 uS). W L = 72 um2 a side for offset and flicker noise} -60 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1a
l=1.5u
w=12u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l39 sig_type=std_logic lab=C1}
C {lab_pin.sym} -20 0 0 0 {name=l40 sig_type=std_logic lab=INN}
C {lab_pin.sym} 20 30 0 1 {name=l41 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 0 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 0 0 0 {name=M2a
l=1.5u
w=12u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 170 -30 0 1 {name=l43 sig_type=std_logic lab=C2}
C {lab_pin.sym} 130 0 0 0 {name=l44 sig_type=std_logic lab=INP}
C {lab_pin.sym} 170 30 0 1 {name=l45 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 170 0 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=M1b
l=1.5u
w=12u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 -30 0 1 {name=l47 sig_type=std_logic lab=C1}
C {lab_pin.sym} 280 0 0 0 {name=l48 sig_type=std_logic lab=INN}
C {lab_pin.sym} 320 30 0 1 {name=l49 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 320 0 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 0 0 0 {name=M2b
l=1.5u
w=12u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 470 -30 0 1 {name=l51 sig_type=std_logic lab=C2}
C {lab_pin.sym} 430 0 0 0 {name=l52 sig_type=std_logic lab=INP}
C {lab_pin.sym} 470 30 0 1 {name=l53 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 470 0 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=M1c
l=1.5u
w=12u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 1 {name=l55 sig_type=std_logic lab=C1}
C {lab_pin.sym} 580 0 0 0 {name=l56 sig_type=std_logic lab=INN}
C {lab_pin.sym} 620 30 0 1 {name=l57 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 620 0 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 0 0 0 {name=M2c
l=1.5u
w=12u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 770 -30 0 1 {name=l59 sig_type=std_logic lab=C2}
C {lab_pin.sym} 730 0 0 0 {name=l60 sig_type=std_logic lab=INP}
C {lab_pin.sym} 770 30 0 1 {name=l61 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 770 0 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=M1d
l=1.5u
w=12u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 -30 0 1 {name=l63 sig_type=std_logic lab=C1}
C {lab_pin.sym} 880 0 0 0 {name=l64 sig_type=std_logic lab=INN}
C {lab_pin.sym} 920 30 0 1 {name=l65 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 920 0 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1050 0 0 0 {name=M2d
l=1.5u
w=12u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1070 -30 0 1 {name=l67 sig_type=std_logic lab=C2}
C {lab_pin.sym} 1030 0 0 0 {name=l68 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1070 30 0 1 {name=l69 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1070 0 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {tail: four bias units, 4 uA} -60 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=M5a
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 1 {name=l71 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -20 200 0 0 {name=l72 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 230 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 200 0 0 {name=M5b
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 170 170 0 1 {name=l75 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 130 200 0 0 {name=l76 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 170 230 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 170 200 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 200 0 0 {name=M5c
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 170 0 1 {name=l79 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 280 200 0 0 {name=l80 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 320 230 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 200 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 200 0 0 {name=M5d
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 470 170 0 1 {name=l83 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 430 200 0 0 {name=l84 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 470 230 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 470 200 0 1 {name=l86 sig_type=std_logic lab=VSS}
T {cascode sinks: two bias units on each side} -60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MS1a
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 370 0 1 {name=l87 sig_type=std_logic lab=C1}
C {lab_pin.sym} -20 400 0 0 {name=l88 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 430 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 400 0 0 {name=MS2a
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 370 0 1 {name=l91 sig_type=std_logic lab=C2}
C {lab_pin.sym} 280 400 0 0 {name=l92 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 320 430 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 400 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 400 0 0 {name=MS1b
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 170 370 0 1 {name=l95 sig_type=std_logic lab=C1}
C {lab_pin.sym} 130 400 0 0 {name=l96 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 170 430 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 170 400 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 400 0 0 {name=MS2b
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 470 370 0 1 {name=l99 sig_type=std_logic lab=C2}
C {lab_pin.sym} 430 400 0 0 {name=l100 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 470 430 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 470 400 0 1 {name=l102 sig_type=std_logic lab=VSS}
T {second stage: 5 uA, gm6 about 120 uS, two fingers of 15/1.5 beside the load} 700 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 -300 0 0 {name=M6
l=1.5u
w=30u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 -330 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 -300 0 0 {name=l104 sig_type=std_logic lab=X}
C {lab_pin.sym} 780 -270 0 1 {name=l105 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 780 -300 0 1 {name=l106 sig_type=std_logic lab=VDD}
T {sink: five bias units, 5 uA} 700 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 200 0 0 {name=M7a
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 170 0 1 {name=l107 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 680 200 0 0 {name=l108 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 720 230 0 1 {name=l109 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 200 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 850 200 0 0 {name=M7b
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 870 170 0 1 {name=l111 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 830 200 0 0 {name=l112 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 870 230 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 870 200 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 200 0 0 {name=M7c
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 170 0 1 {name=l115 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 980 200 0 0 {name=l116 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1020 230 0 1 {name=l117 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 200 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1150 200 0 0 {name=M7d
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1170 170 0 1 {name=l119 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1130 200 0 0 {name=l120 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1170 230 0 1 {name=l121 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1170 200 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 200 0 0 {name=M7e
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 170 0 1 {name=l123 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1280 200 0 0 {name=l124 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1320 230 0 1 {name=l125 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 200 0 1 {name=l126 sig_type=std_logic lab=VSS}
T {1.9 pF from OUT to the cascode's source: GBW = gm1/Cc near 4.5 MHz.
The bottom plate on OUT, which a low impedance drives} 980 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -50 0 0 {name=CC
model=cap_cmim
w=36.0e-6
l=36.0e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1000 -80 0 1 {name=l127 sig_type=std_logic lab=C2}
C {lab_pin.sym} 1000 -20 0 1 {name=l128 sig_type=std_logic lab=OUT}
T {cascode gate: 0.5 uA from VDD into a diode stack to VSS. The strong 0.3/40 over a weak 2/2
keeps VCN within 2.54 to 2.82 V at the three corners and at ss 3.0 V 85 C and ff -20 C, so the pair keeps
its drain above saturation at 2.3 V in and MPB, weakly inverted, stays saturated at 3.0 V and 85 C} 1300 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 200 0 0 {name=MS3
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1720 170 0 1 {name=l129 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1680 200 0 0 {name=l130 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1720 230 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 200 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1340 -300 0 0 {name=MPD
l=1u
w=12u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1360 -330 0 1 {name=l133 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 -300 0 0 {name=l134 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1360 -270 0 1 {name=l135 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1360 -300 0 1 {name=l136 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 -300 0 0 {name=MPB
l=1u
w=6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1560 -330 0 1 {name=l137 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 -300 0 0 {name=l138 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1560 -270 0 1 {name=l139 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1560 -300 0 1 {name=l140 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 -100 0 0 {name=MDA
l=40u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1560 -130 0 1 {name=l141 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1520 -100 0 0 {name=l142 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1560 -70 0 1 {name=l143 sig_type=std_logic lab=VD}
C {lab_pin.sym} 1560 -100 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 20 0 0 {name=MDB
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1560 -10 0 1 {name=l145 sig_type=std_logic lab=VD}
C {lab_pin.sym} 1520 20 0 0 {name=l146 sig_type=std_logic lab=VD}
C {lab_pin.sym} 1560 50 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1560 20 0 1 {name=l148 sig_type=std_logic lab=VSS}
