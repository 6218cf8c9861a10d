v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {mirror load: W/L = 20 at 2 uA (moderate inversion), gm3/gm1 about 0.63.
W L = 45 um2 for offset and flicker noise} -60 -420 0 0 0.2 0.2 {}
T {second stage: five load units, so VSG6 = VSG3 at 10 uA against 2 uA
(zero systematic offset). gm6 about 165 uS, at least 140 uS at every corner} 380 -420 0 0 0.2 0.2 {}
T {input pair: W/L = 32 at 2 uA, weak to moderate inversion (gm1 about 52 uS).
W L = 72 um2 each for offset and flicker noise} -60 -160 0 0 0.2 0.2 {}
T {tail: four bias units, 4 uA} -60 170 0 0 0.2 0.2 {}
T {sink: ten bias units, 10 uA, above Itail (1 + CL/Cc) = 6.5 uA} -60 370 0 0 0.2 0.2 {}
T {about 15.5 kOhm = 1/gm6 + 1/(2 gm1), so the zero is
in the left half plane near 2 GBW} 1230 -160 0 0 0.2 0.2 {}
T {8.0 pF: GBW = gm1/Cc near 1 MHz} 1380 -100 0 0 0.2 0.2 {}
T {estimated wire loads} 1560 -160 0 0 0.2 0.2 {}
C {ipin.sym} -300 -600 0 0 {name=p1 lab=INP}
C {ipin.sym} -300 -570 0 0 {name=p2 lab=INN}
C {opin.sym} -300 -540 0 0 {name=p3 lab=OUT}
C {ipin.sym} -300 -510 0 0 {name=p4 lab=VBN}
C {iopin.sym} -300 -480 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 -450 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=M3
l=1.5u
w=30u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -330 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=N1}
C {lab_pin.sym} 20 -270 0 1 {name=l3 sig_type=std_logic lab=N1}
C {lab_pin.sym} 20 -300 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -300 0 0 {name=M4
l=1.5u
w=30u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -330 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -300 0 0 {name=l6 sig_type=std_logic lab=N1}
C {lab_pin.sym} 220 -270 0 1 {name=l7 sig_type=std_logic lab=X}
C {lab_pin.sym} 220 -300 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 -300 0 0 {name=M6a
l=1.5u
w=30u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 470 -330 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 430 -300 0 0 {name=l10 sig_type=std_logic lab=X}
C {lab_pin.sym} 470 -270 0 1 {name=l11 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 470 -300 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -300 0 0 {name=M6b
l=1.5u
w=30u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -330 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 -300 0 0 {name=l14 sig_type=std_logic lab=X}
C {lab_pin.sym} 620 -270 0 1 {name=l15 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 620 -300 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 -300 0 0 {name=M6c
l=1.5u
w=30u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 770 -330 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 730 -300 0 0 {name=l18 sig_type=std_logic lab=X}
C {lab_pin.sym} 770 -270 0 1 {name=l19 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 770 -300 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -300 0 0 {name=M6d
l=1.5u
w=30u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 -330 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 -300 0 0 {name=l22 sig_type=std_logic lab=X}
C {lab_pin.sym} 920 -270 0 1 {name=l23 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 920 -300 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1050 -300 0 0 {name=M6e
l=1.5u
w=30u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1070 -330 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1030 -300 0 0 {name=l26 sig_type=std_logic lab=X}
C {lab_pin.sym} 1070 -270 0 1 {name=l27 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1070 -300 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -50 0 0 {name=M1
l=1.5u
w=48u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -80 0 1 {name=l29 sig_type=std_logic lab=N1}
C {lab_pin.sym} -20 -50 0 0 {name=l30 sig_type=std_logic lab=INN}
C {lab_pin.sym} 20 -20 0 1 {name=l31 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 -50 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -50 0 0 {name=M2
l=1.5u
w=48u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -80 0 1 {name=l33 sig_type=std_logic lab=X}
C {lab_pin.sym} 180 -50 0 0 {name=l34 sig_type=std_logic lab=INP}
C {lab_pin.sym} 220 -20 0 1 {name=l35 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 220 -50 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=M5a
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 70 0 1 {name=l37 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -20 100 0 0 {name=l38 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 130 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 100 0 0 {name=M5b
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 170 70 0 1 {name=l41 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 130 100 0 0 {name=l42 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 170 130 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 170 100 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 100 0 0 {name=M5c
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 70 0 1 {name=l45 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 280 100 0 0 {name=l46 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 320 130 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 100 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 100 0 0 {name=M5d
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 470 70 0 1 {name=l49 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 430 100 0 0 {name=l50 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 470 130 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 470 100 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=M7a
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 270 0 1 {name=l53 sig_type=std_logic lab=OUT}
C {lab_pin.sym} -20 300 0 0 {name=l54 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 330 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 300 0 0 {name=M7b
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 170 270 0 1 {name=l57 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 130 300 0 0 {name=l58 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 170 330 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 170 300 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 300 0 0 {name=M7c
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 270 0 1 {name=l61 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 280 300 0 0 {name=l62 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 320 330 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 300 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 300 0 0 {name=M7d
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 470 270 0 1 {name=l65 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 430 300 0 0 {name=l66 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 470 330 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 470 300 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 300 0 0 {name=M7e
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 270 0 1 {name=l69 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 580 300 0 0 {name=l70 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 620 330 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 300 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 300 0 0 {name=M7f
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 770 270 0 1 {name=l73 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 730 300 0 0 {name=l74 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 770 330 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 770 300 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 300 0 0 {name=M7g
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 270 0 1 {name=l77 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 880 300 0 0 {name=l78 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 920 330 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 300 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1050 300 0 0 {name=M7h
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1070 270 0 1 {name=l81 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1030 300 0 0 {name=l82 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1070 330 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1070 300 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 300 0 0 {name=M7i
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 270 0 1 {name=l85 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1180 300 0 0 {name=l86 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1220 330 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 300 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1350 300 0 0 {name=M7j
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1370 270 0 1 {name=l89 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1330 300 0 0 {name=l90 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1370 330 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1370 300 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1250 -50 0 0 {name=RZ
w=1.0e-6
l=60e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1250 -80 0 1 {name=l93 sig_type=std_logic lab=X}
C {lab_pin.sym} 1250 -20 0 1 {name=l94 sig_type=std_logic lab=NZ}
C {sg13g2_pr/cap_cmim.sym} 1400 -50 0 0 {name=CC
model=cap_cmim
w=73.0e-6
l=73.0e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1400 -80 0 1 {name=l95 sig_type=std_logic lab=NZ}
C {lab_pin.sym} 1400 -20 0 1 {name=l96 sig_type=std_logic lab=OUT}
C {sg13g2_pr/cap_cpara.sym} 1580 -50 0 0 {name=CX
model=cparasitic
C=10f
spiceprefix=X
}
C {lab_pin.sym} 1580 -80 0 1 {name=l97 sig_type=std_logic lab=X}
C {lab_pin.sym} 1580 -20 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1680 -50 0 0 {name=CN
model=cparasitic
C=5f
spiceprefix=X
}
C {lab_pin.sym} 1680 -80 0 1 {name=l99 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1680 -20 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1780 -50 0 0 {name=CT
model=cparasitic
C=10f
spiceprefix=X
}
C {lab_pin.sym} 1780 -80 0 1 {name=l101 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1780 -20 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1580 100 0 0 {name=CO
model=cparasitic
C=20f
spiceprefix=X
}
C {lab_pin.sym} 1580 70 0 1 {name=l103 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1580 130 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1680 100 0 0 {name=CB
model=cparasitic
C=20f
spiceprefix=X
}
C {lab_pin.sym} 1680 70 0 1 {name=l105 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1680 130 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1780 100 0 0 {name=CI
model=cparasitic
C=10f
spiceprefix=X
}
C {lab_pin.sym} 1780 70 0 1 {name=l107 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1780 130 0 1 {name=l108 sig_type=std_logic lab=VSS}
