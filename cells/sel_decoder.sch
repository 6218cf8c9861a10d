v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by sel_decoder.py: change that script, not this schematic} -400 -260 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=S0}
C {ipin.sym} -400 40 0 0 {name=p2 lab=S1}
C {opin.sym} -400 80 0 0 {name=p3 lab=EN0}
C {opin.sym} -400 120 0 0 {name=p4 lab=EN1}
C {opin.sym} -400 160 0 0 {name=p5 lab=EN2}
C {opin.sym} -400 200 0 0 {name=p6 lab=EN3}
C {opin.sym} -400 240 0 0 {name=p7 lab=ENB0}
C {opin.sym} -400 280 0 0 {name=p8 lab=ENB1}
C {opin.sym} -400 320 0 0 {name=p9 lab=ENB2}
C {opin.sym} -400 360 0 0 {name=p10 lab=ENB3}
C {opin.sym} -400 400 0 0 {name=p11 lab=NONE}
C {opin.sym} -400 440 0 0 {name=p12 lab=NONEB}
C {iopin.sym} -400 480 0 0 {name=p13 lab=VDD}
C {iopin.sym} -400 520 0 0 {name=p14 lab=VSS}
T {Schmitt trigger at L = 6u: a select pin held at VDD/2 draws 2 to 3 uA,
and the gates behind it see full levels. The P/N ratio centres the hysteresis
near VDD/2, so both bits of a two-bit change switch within a fraction of a ns} -60 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPI0A
l=6.0u
w=0.8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=S0}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=S0U}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 160 0 0 {name=MPI0B
l=6.0u
w=0.8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 130 0 1 {name=l5 sig_type=std_logic lab=S0U}
C {lab_pin.sym} -20 160 0 0 {name=l6 sig_type=std_logic lab=S0}
C {lab_pin.sym} 20 190 0 1 {name=l7 sig_type=std_logic lab=S0T}
C {lab_pin.sym} 20 160 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 320 0 0 {name=MNI0B
l=6.0u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 290 0 1 {name=l9 sig_type=std_logic lab=S0T}
C {lab_pin.sym} -20 320 0 0 {name=l10 sig_type=std_logic lab=S0}
C {lab_pin.sym} 20 350 0 1 {name=l11 sig_type=std_logic lab=S0L}
C {lab_pin.sym} 20 320 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 480 0 0 {name=MNI0A
l=6.0u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 450 0 1 {name=l13 sig_type=std_logic lab=S0L}
C {lab_pin.sym} -20 480 0 0 {name=l14 sig_type=std_logic lab=S0}
C {lab_pin.sym} 20 510 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 480 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 640 0 0 {name=MPH0
l=6.0u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 610 0 1 {name=l17 sig_type=std_logic lab=S0U}
C {lab_pin.sym} -20 640 0 0 {name=l18 sig_type=std_logic lab=S0T}
C {lab_pin.sym} 20 670 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 640 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MNH0
l=6.0u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 770 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 800 0 0 {name=l22 sig_type=std_logic lab=S0T}
C {lab_pin.sym} 20 830 0 1 {name=l23 sig_type=std_logic lab=S0L}
C {lab_pin.sym} 20 800 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 960 0 0 {name=MPI1A
l=6.0u
w=0.8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 930 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 960 0 0 {name=l26 sig_type=std_logic lab=S1}
C {lab_pin.sym} 20 990 0 1 {name=l27 sig_type=std_logic lab=S1U}
C {lab_pin.sym} 20 960 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1120 0 0 {name=MPI1B
l=6.0u
w=0.8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1090 0 1 {name=l29 sig_type=std_logic lab=S1U}
C {lab_pin.sym} -20 1120 0 0 {name=l30 sig_type=std_logic lab=S1}
C {lab_pin.sym} 20 1150 0 1 {name=l31 sig_type=std_logic lab=S1T}
C {lab_pin.sym} 20 1120 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1280 0 0 {name=MNI1B
l=6.0u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1250 0 1 {name=l33 sig_type=std_logic lab=S1T}
C {lab_pin.sym} -20 1280 0 0 {name=l34 sig_type=std_logic lab=S1}
C {lab_pin.sym} 20 1310 0 1 {name=l35 sig_type=std_logic lab=S1L}
C {lab_pin.sym} 20 1280 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1440 0 0 {name=MNI1A
l=6.0u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1410 0 1 {name=l37 sig_type=std_logic lab=S1L}
C {lab_pin.sym} -20 1440 0 0 {name=l38 sig_type=std_logic lab=S1}
C {lab_pin.sym} 20 1470 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1440 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1600 0 0 {name=MPH1
l=6.0u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1570 0 1 {name=l41 sig_type=std_logic lab=S1U}
C {lab_pin.sym} -20 1600 0 0 {name=l42 sig_type=std_logic lab=S1T}
C {lab_pin.sym} 20 1630 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1600 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1760 0 0 {name=MNH1
l=6.0u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1730 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1760 0 0 {name=l46 sig_type=std_logic lab=S1T}
C {lab_pin.sym} 20 1790 0 1 {name=l47 sig_type=std_logic lab=S1L}
C {lab_pin.sym} 20 1760 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {minimum hv devices: each polarity drives two NAND2 inputs
and comes from a full-swing inverter} 300 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 0 0 0 {name=MPB0
l=0.4u
w=1.0u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 -30 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 0 0 0 {name=l50 sig_type=std_logic lab=S0T}
C {lab_pin.sym} 380 30 0 1 {name=l51 sig_type=std_logic lab=S0P}
C {lab_pin.sym} 380 0 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 160 0 0 {name=MNB0
l=0.45u
w=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 130 0 1 {name=l53 sig_type=std_logic lab=S0P}
C {lab_pin.sym} 340 160 0 0 {name=l54 sig_type=std_logic lab=S0T}
C {lab_pin.sym} 380 190 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 160 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 320 0 0 {name=MPC0
l=0.4u
w=1.0u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 290 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 320 0 0 {name=l58 sig_type=std_logic lab=S0P}
C {lab_pin.sym} 380 350 0 1 {name=l59 sig_type=std_logic lab=S0N}
C {lab_pin.sym} 380 320 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 480 0 0 {name=MNC0
l=0.45u
w=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 450 0 1 {name=l61 sig_type=std_logic lab=S0N}
C {lab_pin.sym} 340 480 0 0 {name=l62 sig_type=std_logic lab=S0P}
C {lab_pin.sym} 380 510 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 480 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 640 0 0 {name=MPB1
l=0.4u
w=1.0u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 610 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 640 0 0 {name=l66 sig_type=std_logic lab=S1T}
C {lab_pin.sym} 380 670 0 1 {name=l67 sig_type=std_logic lab=S1P}
C {lab_pin.sym} 380 640 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 800 0 0 {name=MNB1
l=0.45u
w=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 770 0 1 {name=l69 sig_type=std_logic lab=S1P}
C {lab_pin.sym} 340 800 0 0 {name=l70 sig_type=std_logic lab=S1T}
C {lab_pin.sym} 380 830 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 800 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 960 0 0 {name=MPC1
l=0.4u
w=1.0u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 930 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 960 0 0 {name=l74 sig_type=std_logic lab=S1P}
C {lab_pin.sym} 380 990 0 1 {name=l75 sig_type=std_logic lab=S1N}
C {lab_pin.sym} 380 960 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 1120 0 0 {name=MNC1
l=0.45u
w=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 1090 0 1 {name=l77 sig_type=std_logic lab=S1N}
C {lab_pin.sym} 340 1120 0 0 {name=l78 sig_type=std_logic lab=S1P}
C {lab_pin.sym} 380 1150 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 1120 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {minimum hv devices: one NOR2 input each} 660 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 0 0 0 {name=MPD0A
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 -30 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 0 0 0 {name=l82 sig_type=std_logic lab=S1N}
C {lab_pin.sym} 740 30 0 1 {name=l83 sig_type=std_logic lab=DN0}
C {lab_pin.sym} 740 0 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 160 0 0 {name=MPD0B
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 130 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 160 0 0 {name=l86 sig_type=std_logic lab=S0N}
C {lab_pin.sym} 740 190 0 1 {name=l87 sig_type=std_logic lab=DN0}
C {lab_pin.sym} 740 160 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 320 0 0 {name=MND0A
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 740 290 0 1 {name=l89 sig_type=std_logic lab=DN0}
C {lab_pin.sym} 700 320 0 0 {name=l90 sig_type=std_logic lab=S1N}
C {lab_pin.sym} 740 350 0 1 {name=l91 sig_type=std_logic lab=DS0}
C {lab_pin.sym} 740 320 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 480 0 0 {name=MND0B
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 740 450 0 1 {name=l93 sig_type=std_logic lab=DS0}
C {lab_pin.sym} 700 480 0 0 {name=l94 sig_type=std_logic lab=S0N}
C {lab_pin.sym} 740 510 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 480 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 640 0 0 {name=MPD1A
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 610 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 640 0 0 {name=l98 sig_type=std_logic lab=S1N}
C {lab_pin.sym} 740 670 0 1 {name=l99 sig_type=std_logic lab=DN1}
C {lab_pin.sym} 740 640 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 800 0 0 {name=MPD1B
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 770 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 800 0 0 {name=l102 sig_type=std_logic lab=S0P}
C {lab_pin.sym} 740 830 0 1 {name=l103 sig_type=std_logic lab=DN1}
C {lab_pin.sym} 740 800 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 960 0 0 {name=MND1A
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 740 930 0 1 {name=l105 sig_type=std_logic lab=DN1}
C {lab_pin.sym} 700 960 0 0 {name=l106 sig_type=std_logic lab=S1N}
C {lab_pin.sym} 740 990 0 1 {name=l107 sig_type=std_logic lab=DS1}
C {lab_pin.sym} 740 960 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1120 0 0 {name=MND1B
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 740 1090 0 1 {name=l109 sig_type=std_logic lab=DS1}
C {lab_pin.sym} 700 1120 0 0 {name=l110 sig_type=std_logic lab=S0P}
C {lab_pin.sym} 740 1150 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 1120 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1280 0 0 {name=MPD2A
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 1250 0 1 {name=l113 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 1280 0 0 {name=l114 sig_type=std_logic lab=S1P}
C {lab_pin.sym} 740 1310 0 1 {name=l115 sig_type=std_logic lab=DN2}
C {lab_pin.sym} 740 1280 0 1 {name=l116 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1440 0 0 {name=MPD2B
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 1410 0 1 {name=l117 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 1440 0 0 {name=l118 sig_type=std_logic lab=S0N}
C {lab_pin.sym} 740 1470 0 1 {name=l119 sig_type=std_logic lab=DN2}
C {lab_pin.sym} 740 1440 0 1 {name=l120 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1600 0 0 {name=MND2A
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 740 1570 0 1 {name=l121 sig_type=std_logic lab=DN2}
C {lab_pin.sym} 700 1600 0 0 {name=l122 sig_type=std_logic lab=S1P}
C {lab_pin.sym} 740 1630 0 1 {name=l123 sig_type=std_logic lab=DS2}
C {lab_pin.sym} 740 1600 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 1760 0 0 {name=MND2B
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 740 1730 0 1 {name=l125 sig_type=std_logic lab=DS2}
C {lab_pin.sym} 700 1760 0 0 {name=l126 sig_type=std_logic lab=S0N}
C {lab_pin.sym} 740 1790 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 1760 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 1920 0 0 {name=MPD3A
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 1890 0 1 {name=l129 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 1920 0 0 {name=l130 sig_type=std_logic lab=S1P}
C {lab_pin.sym} 740 1950 0 1 {name=l131 sig_type=std_logic lab=DN3}
C {lab_pin.sym} 740 1920 0 1 {name=l132 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 2080 0 0 {name=MPD3B
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 2050 0 1 {name=l133 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 700 2080 0 0 {name=l134 sig_type=std_logic lab=S0P}
C {lab_pin.sym} 740 2110 0 1 {name=l135 sig_type=std_logic lab=DN3}
C {lab_pin.sym} 740 2080 0 1 {name=l136 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 2240 0 0 {name=MND3A
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 740 2210 0 1 {name=l137 sig_type=std_logic lab=DN3}
C {lab_pin.sym} 700 2240 0 0 {name=l138 sig_type=std_logic lab=S1P}
C {lab_pin.sym} 740 2270 0 1 {name=l139 sig_type=std_logic lab=DS3}
C {lab_pin.sym} 740 2240 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 2400 0 0 {name=MND3B
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 740 2370 0 1 {name=l141 sig_type=std_logic lab=DS3}
C {lab_pin.sym} 700 2400 0 0 {name=l142 sig_type=std_logic lab=S0P}
C {lab_pin.sym} 740 2430 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 2400 0 1 {name=l144 sig_type=std_logic lab=VSS}
T {3 series N at L = 3u against 2u P: FN falls a few ns after the last ENB rises,
which outlasts the skew of a two-bit change, and the ENB threshold
sits near VDD - |VTP|, so a PMOS switch is off before the next channel starts} 1020 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 0 0 0 {name=MPF0A
l=0.4u
w=2.0u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1100 -30 0 1 {name=l145 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 0 0 0 {name=l146 sig_type=std_logic lab=ENB1}
C {lab_pin.sym} 1100 30 0 1 {name=l147 sig_type=std_logic lab=FN0}
C {lab_pin.sym} 1100 0 0 1 {name=l148 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 160 0 0 {name=MNF0A
l=3.0u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1100 130 0 1 {name=l149 sig_type=std_logic lab=FN0}
C {lab_pin.sym} 1060 160 0 0 {name=l150 sig_type=std_logic lab=ENB1}
C {lab_pin.sym} 1100 190 0 1 {name=l151 sig_type=std_logic lab=FA0}
C {lab_pin.sym} 1100 160 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 320 0 0 {name=MPF0B
l=0.4u
w=2.0u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1100 290 0 1 {name=l153 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 320 0 0 {name=l154 sig_type=std_logic lab=ENB2}
C {lab_pin.sym} 1100 350 0 1 {name=l155 sig_type=std_logic lab=FN0}
C {lab_pin.sym} 1100 320 0 1 {name=l156 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 480 0 0 {name=MNF0B
l=3.0u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1100 450 0 1 {name=l157 sig_type=std_logic lab=FA0}
C {lab_pin.sym} 1060 480 0 0 {name=l158 sig_type=std_logic lab=ENB2}
C {lab_pin.sym} 1100 510 0 1 {name=l159 sig_type=std_logic lab=FB0}
C {lab_pin.sym} 1100 480 0 1 {name=l160 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 640 0 0 {name=MPF0C
l=0.4u
w=2.0u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1100 610 0 1 {name=l161 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 640 0 0 {name=l162 sig_type=std_logic lab=ENB3}
C {lab_pin.sym} 1100 670 0 1 {name=l163 sig_type=std_logic lab=FN0}
C {lab_pin.sym} 1100 640 0 1 {name=l164 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 800 0 0 {name=MNF0C
l=3.0u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1100 770 0 1 {name=l165 sig_type=std_logic lab=FB0}
C {lab_pin.sym} 1060 800 0 0 {name=l166 sig_type=std_logic lab=ENB3}
C {lab_pin.sym} 1100 830 0 1 {name=l167 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 800 0 1 {name=l168 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 960 0 0 {name=MPF1A
l=0.4u
w=2.0u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1100 930 0 1 {name=l169 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 960 0 0 {name=l170 sig_type=std_logic lab=ENB0}
C {lab_pin.sym} 1100 990 0 1 {name=l171 sig_type=std_logic lab=FN1}
C {lab_pin.sym} 1100 960 0 1 {name=l172 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 1120 0 0 {name=MNF1A
l=3.0u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1100 1090 0 1 {name=l173 sig_type=std_logic lab=FN1}
C {lab_pin.sym} 1060 1120 0 0 {name=l174 sig_type=std_logic lab=ENB0}
C {lab_pin.sym} 1100 1150 0 1 {name=l175 sig_type=std_logic lab=FA1}
C {lab_pin.sym} 1100 1120 0 1 {name=l176 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 1280 0 0 {name=MPF1B
l=0.4u
w=2.0u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1100 1250 0 1 {name=l177 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 1280 0 0 {name=l178 sig_type=std_logic lab=ENB2}
C {lab_pin.sym} 1100 1310 0 1 {name=l179 sig_type=std_logic lab=FN1}
C {lab_pin.sym} 1100 1280 0 1 {name=l180 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 1440 0 0 {name=MNF1B
l=3.0u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1100 1410 0 1 {name=l181 sig_type=std_logic lab=FA1}
C {lab_pin.sym} 1060 1440 0 0 {name=l182 sig_type=std_logic lab=ENB2}
C {lab_pin.sym} 1100 1470 0 1 {name=l183 sig_type=std_logic lab=FB1}
C {lab_pin.sym} 1100 1440 0 1 {name=l184 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 1600 0 0 {name=MPF1C
l=0.4u
w=2.0u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1100 1570 0 1 {name=l185 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 1600 0 0 {name=l186 sig_type=std_logic lab=ENB3}
C {lab_pin.sym} 1100 1630 0 1 {name=l187 sig_type=std_logic lab=FN1}
C {lab_pin.sym} 1100 1600 0 1 {name=l188 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 1760 0 0 {name=MNF1C
l=3.0u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1100 1730 0 1 {name=l189 sig_type=std_logic lab=FB1}
C {lab_pin.sym} 1060 1760 0 0 {name=l190 sig_type=std_logic lab=ENB3}
C {lab_pin.sym} 1100 1790 0 1 {name=l191 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 1760 0 1 {name=l192 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 1920 0 0 {name=MPF2A
l=0.4u
w=2.0u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1100 1890 0 1 {name=l193 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 1920 0 0 {name=l194 sig_type=std_logic lab=ENB0}
C {lab_pin.sym} 1100 1950 0 1 {name=l195 sig_type=std_logic lab=FN2}
C {lab_pin.sym} 1100 1920 0 1 {name=l196 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 2080 0 0 {name=MNF2A
l=3.0u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1100 2050 0 1 {name=l197 sig_type=std_logic lab=FN2}
C {lab_pin.sym} 1060 2080 0 0 {name=l198 sig_type=std_logic lab=ENB0}
C {lab_pin.sym} 1100 2110 0 1 {name=l199 sig_type=std_logic lab=FA2}
C {lab_pin.sym} 1100 2080 0 1 {name=l200 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 2240 0 0 {name=MPF2B
l=0.4u
w=2.0u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1100 2210 0 1 {name=l201 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 2240 0 0 {name=l202 sig_type=std_logic lab=ENB1}
C {lab_pin.sym} 1100 2270 0 1 {name=l203 sig_type=std_logic lab=FN2}
C {lab_pin.sym} 1100 2240 0 1 {name=l204 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 2400 0 0 {name=MNF2B
l=3.0u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1100 2370 0 1 {name=l205 sig_type=std_logic lab=FA2}
C {lab_pin.sym} 1060 2400 0 0 {name=l206 sig_type=std_logic lab=ENB1}
C {lab_pin.sym} 1100 2430 0 1 {name=l207 sig_type=std_logic lab=FB2}
C {lab_pin.sym} 1100 2400 0 1 {name=l208 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 2560 0 0 {name=MPF2C
l=0.4u
w=2.0u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1100 2530 0 1 {name=l209 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 2560 0 0 {name=l210 sig_type=std_logic lab=ENB3}
C {lab_pin.sym} 1100 2590 0 1 {name=l211 sig_type=std_logic lab=FN2}
C {lab_pin.sym} 1100 2560 0 1 {name=l212 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 2720 0 0 {name=MNF2C
l=3.0u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1100 2690 0 1 {name=l213 sig_type=std_logic lab=FB2}
C {lab_pin.sym} 1060 2720 0 0 {name=l214 sig_type=std_logic lab=ENB3}
C {lab_pin.sym} 1100 2750 0 1 {name=l215 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 2720 0 1 {name=l216 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 2880 0 0 {name=MPF3A
l=0.4u
w=2.0u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1100 2850 0 1 {name=l217 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 2880 0 0 {name=l218 sig_type=std_logic lab=ENB0}
C {lab_pin.sym} 1100 2910 0 1 {name=l219 sig_type=std_logic lab=FN3}
C {lab_pin.sym} 1100 2880 0 1 {name=l220 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 3040 0 0 {name=MNF3A
l=3.0u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1100 3010 0 1 {name=l221 sig_type=std_logic lab=FN3}
C {lab_pin.sym} 1060 3040 0 0 {name=l222 sig_type=std_logic lab=ENB0}
C {lab_pin.sym} 1100 3070 0 1 {name=l223 sig_type=std_logic lab=FA3}
C {lab_pin.sym} 1100 3040 0 1 {name=l224 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 3200 0 0 {name=MPF3B
l=0.4u
w=2.0u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1100 3170 0 1 {name=l225 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 3200 0 0 {name=l226 sig_type=std_logic lab=ENB1}
C {lab_pin.sym} 1100 3230 0 1 {name=l227 sig_type=std_logic lab=FN3}
C {lab_pin.sym} 1100 3200 0 1 {name=l228 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 3360 0 0 {name=MNF3B
l=3.0u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1100 3330 0 1 {name=l229 sig_type=std_logic lab=FA3}
C {lab_pin.sym} 1060 3360 0 0 {name=l230 sig_type=std_logic lab=ENB1}
C {lab_pin.sym} 1100 3390 0 1 {name=l231 sig_type=std_logic lab=FB3}
C {lab_pin.sym} 1100 3360 0 1 {name=l232 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 3520 0 0 {name=MPF3C
l=0.4u
w=2.0u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1100 3490 0 1 {name=l233 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 3520 0 0 {name=l234 sig_type=std_logic lab=ENB2}
C {lab_pin.sym} 1100 3550 0 1 {name=l235 sig_type=std_logic lab=FN3}
C {lab_pin.sym} 1100 3520 0 1 {name=l236 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 3680 0 0 {name=MNF3C
l=3.0u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1100 3650 0 1 {name=l237 sig_type=std_logic lab=FB3}
C {lab_pin.sym} 1060 3680 0 0 {name=l238 sig_type=std_logic lab=ENB2}
C {lab_pin.sym} 1100 3710 0 1 {name=l239 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 3680 0 1 {name=l240 sig_type=std_logic lab=VSS}
T {2 series P at 2u: EN rises in about a ns into the NMOS switch} 1380 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 0 0 0 {name=MPG0A
l=0.4u
w=2.0u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1460 -30 0 1 {name=l241 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 0 0 0 {name=l242 sig_type=std_logic lab=DN0}
C {lab_pin.sym} 1460 30 0 1 {name=l243 sig_type=std_logic lab=GS0}
C {lab_pin.sym} 1460 0 0 1 {name=l244 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 160 0 0 {name=MPG0B
l=0.4u
w=2.0u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1460 130 0 1 {name=l245 sig_type=std_logic lab=GS0}
C {lab_pin.sym} 1420 160 0 0 {name=l246 sig_type=std_logic lab=FN0}
C {lab_pin.sym} 1460 190 0 1 {name=l247 sig_type=std_logic lab=EN0}
C {lab_pin.sym} 1460 160 0 1 {name=l248 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 320 0 0 {name=MNG0A
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1460 290 0 1 {name=l249 sig_type=std_logic lab=EN0}
C {lab_pin.sym} 1420 320 0 0 {name=l250 sig_type=std_logic lab=DN0}
C {lab_pin.sym} 1460 350 0 1 {name=l251 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 320 0 1 {name=l252 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 480 0 0 {name=MNG0B
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1460 450 0 1 {name=l253 sig_type=std_logic lab=EN0}
C {lab_pin.sym} 1420 480 0 0 {name=l254 sig_type=std_logic lab=FN0}
C {lab_pin.sym} 1460 510 0 1 {name=l255 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 480 0 1 {name=l256 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 640 0 0 {name=MPG1A
l=0.4u
w=2.0u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1460 610 0 1 {name=l257 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 640 0 0 {name=l258 sig_type=std_logic lab=DN1}
C {lab_pin.sym} 1460 670 0 1 {name=l259 sig_type=std_logic lab=GS1}
C {lab_pin.sym} 1460 640 0 1 {name=l260 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 800 0 0 {name=MPG1B
l=0.4u
w=2.0u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1460 770 0 1 {name=l261 sig_type=std_logic lab=GS1}
C {lab_pin.sym} 1420 800 0 0 {name=l262 sig_type=std_logic lab=FN1}
C {lab_pin.sym} 1460 830 0 1 {name=l263 sig_type=std_logic lab=EN1}
C {lab_pin.sym} 1460 800 0 1 {name=l264 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 960 0 0 {name=MNG1A
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1460 930 0 1 {name=l265 sig_type=std_logic lab=EN1}
C {lab_pin.sym} 1420 960 0 0 {name=l266 sig_type=std_logic lab=DN1}
C {lab_pin.sym} 1460 990 0 1 {name=l267 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 960 0 1 {name=l268 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 1120 0 0 {name=MNG1B
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1460 1090 0 1 {name=l269 sig_type=std_logic lab=EN1}
C {lab_pin.sym} 1420 1120 0 0 {name=l270 sig_type=std_logic lab=FN1}
C {lab_pin.sym} 1460 1150 0 1 {name=l271 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 1120 0 1 {name=l272 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 1280 0 0 {name=MPG2A
l=0.4u
w=2.0u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1460 1250 0 1 {name=l273 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 1280 0 0 {name=l274 sig_type=std_logic lab=DN2}
C {lab_pin.sym} 1460 1310 0 1 {name=l275 sig_type=std_logic lab=GS2}
C {lab_pin.sym} 1460 1280 0 1 {name=l276 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 1440 0 0 {name=MPG2B
l=0.4u
w=2.0u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1460 1410 0 1 {name=l277 sig_type=std_logic lab=GS2}
C {lab_pin.sym} 1420 1440 0 0 {name=l278 sig_type=std_logic lab=FN2}
C {lab_pin.sym} 1460 1470 0 1 {name=l279 sig_type=std_logic lab=EN2}
C {lab_pin.sym} 1460 1440 0 1 {name=l280 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 1600 0 0 {name=MNG2A
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1460 1570 0 1 {name=l281 sig_type=std_logic lab=EN2}
C {lab_pin.sym} 1420 1600 0 0 {name=l282 sig_type=std_logic lab=DN2}
C {lab_pin.sym} 1460 1630 0 1 {name=l283 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 1600 0 1 {name=l284 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 1760 0 0 {name=MNG2B
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1460 1730 0 1 {name=l285 sig_type=std_logic lab=EN2}
C {lab_pin.sym} 1420 1760 0 0 {name=l286 sig_type=std_logic lab=FN2}
C {lab_pin.sym} 1460 1790 0 1 {name=l287 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 1760 0 1 {name=l288 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 1920 0 0 {name=MPG3A
l=0.4u
w=2.0u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1460 1890 0 1 {name=l289 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 1920 0 0 {name=l290 sig_type=std_logic lab=DN3}
C {lab_pin.sym} 1460 1950 0 1 {name=l291 sig_type=std_logic lab=GS3}
C {lab_pin.sym} 1460 1920 0 1 {name=l292 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 2080 0 0 {name=MPG3B
l=0.4u
w=2.0u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1460 2050 0 1 {name=l293 sig_type=std_logic lab=GS3}
C {lab_pin.sym} 1420 2080 0 0 {name=l294 sig_type=std_logic lab=FN3}
C {lab_pin.sym} 1460 2110 0 1 {name=l295 sig_type=std_logic lab=EN3}
C {lab_pin.sym} 1460 2080 0 1 {name=l296 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 2240 0 0 {name=MNG3A
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1460 2210 0 1 {name=l297 sig_type=std_logic lab=EN3}
C {lab_pin.sym} 1420 2240 0 0 {name=l298 sig_type=std_logic lab=DN3}
C {lab_pin.sym} 1460 2270 0 1 {name=l299 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 2240 0 1 {name=l300 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 2400 0 0 {name=MNG3B
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1460 2370 0 1 {name=l301 sig_type=std_logic lab=EN3}
C {lab_pin.sym} 1420 2400 0 0 {name=l302 sig_type=std_logic lab=FN3}
C {lab_pin.sym} 1460 2430 0 1 {name=l303 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 2400 0 1 {name=l304 sig_type=std_logic lab=VSS}
T {4u P: ENB passes VDD - |VTP| within a ns of the lock threshold
with a PMOS switch of up to 30u} 1740 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=MPE0
l=0.4u
w=4.0u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 -30 0 1 {name=l305 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 0 0 0 {name=l306 sig_type=std_logic lab=EN0}
C {lab_pin.sym} 1820 30 0 1 {name=l307 sig_type=std_logic lab=ENB0}
C {lab_pin.sym} 1820 0 0 1 {name=l308 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 160 0 0 {name=MNE0
l=0.45u
w=1.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 130 0 1 {name=l309 sig_type=std_logic lab=ENB0}
C {lab_pin.sym} 1780 160 0 0 {name=l310 sig_type=std_logic lab=EN0}
C {lab_pin.sym} 1820 190 0 1 {name=l311 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 160 0 1 {name=l312 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 320 0 0 {name=MPE1
l=0.4u
w=4.0u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 290 0 1 {name=l313 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 320 0 0 {name=l314 sig_type=std_logic lab=EN1}
C {lab_pin.sym} 1820 350 0 1 {name=l315 sig_type=std_logic lab=ENB1}
C {lab_pin.sym} 1820 320 0 1 {name=l316 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 480 0 0 {name=MNE1
l=0.45u
w=1.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 450 0 1 {name=l317 sig_type=std_logic lab=ENB1}
C {lab_pin.sym} 1780 480 0 0 {name=l318 sig_type=std_logic lab=EN1}
C {lab_pin.sym} 1820 510 0 1 {name=l319 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 480 0 1 {name=l320 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 640 0 0 {name=MPE2
l=0.4u
w=4.0u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 610 0 1 {name=l321 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 640 0 0 {name=l322 sig_type=std_logic lab=EN2}
C {lab_pin.sym} 1820 670 0 1 {name=l323 sig_type=std_logic lab=ENB2}
C {lab_pin.sym} 1820 640 0 1 {name=l324 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 800 0 0 {name=MNE2
l=0.45u
w=1.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 770 0 1 {name=l325 sig_type=std_logic lab=ENB2}
C {lab_pin.sym} 1780 800 0 0 {name=l326 sig_type=std_logic lab=EN2}
C {lab_pin.sym} 1820 830 0 1 {name=l327 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 800 0 1 {name=l328 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 960 0 0 {name=MPE3
l=0.4u
w=4.0u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1820 930 0 1 {name=l329 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 960 0 0 {name=l330 sig_type=std_logic lab=EN3}
C {lab_pin.sym} 1820 990 0 1 {name=l331 sig_type=std_logic lab=ENB3}
C {lab_pin.sym} 1820 960 0 1 {name=l332 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1120 0 0 {name=MNE3
l=0.45u
w=1.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 1090 0 1 {name=l333 sig_type=std_logic lab=ENB3}
C {lab_pin.sym} 1780 1120 0 0 {name=l334 sig_type=std_logic lab=EN3}
C {lab_pin.sym} 1820 1150 0 1 {name=l335 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 1120 0 1 {name=l336 sig_type=std_logic lab=VSS}
T {NOR4 of every EN rather than a NAND4 of ENB and an inverter: NONE rises as the
last EN falls, ahead of its own ENB, and passes VDD/2 0.17 ns after that ENB at tt
and 0.24 ns at slow, about 0.3 ns sooner. 4 series P of 4u into the dummy and its route} 2100 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 0 0 0 {name=MPNA
l=0.4u
w=4.0u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2180 -30 0 1 {name=l337 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2140 0 0 0 {name=l338 sig_type=std_logic lab=EN0}
C {lab_pin.sym} 2180 30 0 1 {name=l339 sig_type=std_logic lab=NA}
C {lab_pin.sym} 2180 0 0 1 {name=l340 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2160 160 0 0 {name=MNNA
l=0.45u
w=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2180 130 0 1 {name=l341 sig_type=std_logic lab=NONE}
C {lab_pin.sym} 2140 160 0 0 {name=l342 sig_type=std_logic lab=EN0}
C {lab_pin.sym} 2180 190 0 1 {name=l343 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 160 0 1 {name=l344 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 320 0 0 {name=MPNB
l=0.4u
w=4.0u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2180 290 0 1 {name=l345 sig_type=std_logic lab=NA}
C {lab_pin.sym} 2140 320 0 0 {name=l346 sig_type=std_logic lab=EN1}
C {lab_pin.sym} 2180 350 0 1 {name=l347 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2180 320 0 1 {name=l348 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2160 480 0 0 {name=MNNB
l=0.45u
w=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2180 450 0 1 {name=l349 sig_type=std_logic lab=NONE}
C {lab_pin.sym} 2140 480 0 0 {name=l350 sig_type=std_logic lab=EN1}
C {lab_pin.sym} 2180 510 0 1 {name=l351 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 480 0 1 {name=l352 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 640 0 0 {name=MPNC
l=0.4u
w=4.0u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2180 610 0 1 {name=l353 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2140 640 0 0 {name=l354 sig_type=std_logic lab=EN2}
C {lab_pin.sym} 2180 670 0 1 {name=l355 sig_type=std_logic lab=NC}
C {lab_pin.sym} 2180 640 0 1 {name=l356 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2160 800 0 0 {name=MNNC
l=0.45u
w=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2180 770 0 1 {name=l357 sig_type=std_logic lab=NONE}
C {lab_pin.sym} 2140 800 0 0 {name=l358 sig_type=std_logic lab=EN2}
C {lab_pin.sym} 2180 830 0 1 {name=l359 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 800 0 1 {name=l360 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 960 0 0 {name=MPND
l=0.4u
w=4.0u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2180 930 0 1 {name=l361 sig_type=std_logic lab=NC}
C {lab_pin.sym} 2140 960 0 0 {name=l362 sig_type=std_logic lab=EN3}
C {lab_pin.sym} 2180 990 0 1 {name=l363 sig_type=std_logic lab=NONE}
C {lab_pin.sym} 2180 960 0 1 {name=l364 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2160 1120 0 0 {name=MNND
l=0.45u
w=0.45u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2180 1090 0 1 {name=l365 sig_type=std_logic lab=NONE}
C {lab_pin.sym} 2140 1120 0 0 {name=l366 sig_type=std_logic lab=EN3}
C {lab_pin.sym} 2180 1150 0 1 {name=l367 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 1120 0 1 {name=l368 sig_type=std_logic lab=VSS}
T {NONEB from NONE, 1.5u N for the break dummy's PMOS} 2460 -260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 0 0 0 {name=MPO
l=0.4u
w=2.0u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2540 -30 0 1 {name=l369 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2500 0 0 0 {name=l370 sig_type=std_logic lab=NONE}
C {lab_pin.sym} 2540 30 0 1 {name=l371 sig_type=std_logic lab=NONEB}
C {lab_pin.sym} 2540 0 0 1 {name=l372 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 160 0 0 {name=MNO
l=0.45u
w=1.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2540 130 0 1 {name=l373 sig_type=std_logic lab=NONEB}
C {lab_pin.sym} 2500 160 0 0 {name=l374 sig_type=std_logic lab=NONE}
C {lab_pin.sym} 2540 190 0 1 {name=l375 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2540 160 0 1 {name=l376 sig_type=std_logic lab=VSS}
