v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by tg_mux8.py: change that script, not this schematic} -60 -410 0 0 0.3 0.3 {}
T {folded switches: two fingers of W/2 share the drain (MUX) and the outer diffusions are the sources (INk).
the kit computes junctions only when as=0, so the fold's own values are given:
ad = (W/2) z2, pd = 2 (W/2 + z2), as = W z1, ps = 2 (W + 2 z1), with z1 = 0.34 um, z2 = 0.38 um} -60 -330 0 0 0.25 0.25 {}
T {each gate is tg_mux4's: NMOS 3 um, PMOS 6 um at minimum L, about 1700 Ohm worst over 0.3 to 3.0 V
at ss, 3.0 V, -20 C. seven off gates hang on MUX here, so the node is kept small} -60 -250 0 0 0.25 0.25 {}
T {pad-side dummies: source and drain on INk, the gate on the opposite enable, two fingers at the switch's L.
each takes back the charge that its switch leaves in INk as it opens. the enables' edges are slow enough
that the pad side takes more than half of the channel charge, and the eight-input decoder's edges are
slower still, so NMOS 2.3 um and PMOS 3.48 um (0.77 and 0.58 of the switch) give the least source charge
over 0.3 to 3.0 V on this channel at tt, slow and fast} 90 180 0 0 0.25 0.25 {}
T {break dummy: on only while NONE is high (every ENB high), it takes back the old switch's MUX share for the
break. one pair serves every channel. the old switch returns most of its charge to its source before it
stops conducting, and the eight-input decoder's NONE comes later than the four-input one's, so 0.23
(NMOS) and 0.43 (PMOS) of the switch's W L leave the least residual over 0.3 to 3.0 V on this channel.
the long L carries that charge on less junction and overlap, which keeps C_MUX within 10 % of the
uncancelled node. RB: Magic books a net's whole Metal1 area as the junction of a device whose two ends
share that net, so each dummy's second end reaches MUX through one rsil} 2340 180 0 0 0.25 0.25 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=IN0}
C {iopin.sym} -200 -170 0 0 {name=p2 lab=IN1}
C {iopin.sym} -200 -140 0 0 {name=p3 lab=IN2}
C {iopin.sym} -200 -110 0 0 {name=p4 lab=IN3}
C {iopin.sym} -200 -80 0 0 {name=p5 lab=IN4}
C {iopin.sym} -200 -50 0 0 {name=p6 lab=IN5}
C {iopin.sym} -200 -20 0 0 {name=p7 lab=IN6}
C {iopin.sym} -200 10 0 0 {name=p8 lab=IN7}
C {ipin.sym} -200 40 0 0 {name=p9 lab=EN0}
C {ipin.sym} -200 70 0 0 {name=p10 lab=EN1}
C {ipin.sym} -200 100 0 0 {name=p11 lab=EN2}
C {ipin.sym} -200 130 0 0 {name=p12 lab=EN3}
C {ipin.sym} -200 160 0 0 {name=p13 lab=EN4}
C {ipin.sym} -200 190 0 0 {name=p14 lab=EN5}
C {ipin.sym} -200 220 0 0 {name=p15 lab=EN6}
C {ipin.sym} -200 250 0 0 {name=p16 lab=EN7}
C {ipin.sym} -200 280 0 0 {name=p17 lab=ENB0}
C {ipin.sym} -200 310 0 0 {name=p18 lab=ENB1}
C {ipin.sym} -200 340 0 0 {name=p19 lab=ENB2}
C {ipin.sym} -200 370 0 0 {name=p20 lab=ENB3}
C {ipin.sym} -200 400 0 0 {name=p21 lab=ENB4}
C {ipin.sym} -200 430 0 0 {name=p22 lab=ENB5}
C {ipin.sym} -200 460 0 0 {name=p23 lab=ENB6}
C {ipin.sym} -200 490 0 0 {name=p24 lab=ENB7}
C {ipin.sym} -200 520 0 0 {name=p25 lab=NONE}
C {ipin.sym} -200 550 0 0 {name=p26 lab=NONEB}
C {iopin.sym} -200 580 0 0 {name=p27 lab=MUX}
C {iopin.sym} -200 610 0 0 {name=p28 lab=VDD}
C {iopin.sym} -200 640 0 0 {name=p29 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=MP0
l=0.4u
w=6u
ng=2
m=1
ad=1.14p
as=2.04p
pd=6.76u
ps=13.36u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 20 -130 0 1 {name=p30 sig_type=std_logic lab=IN0}
C {lab_pin.sym} -20 -100 0 0 {name=p31 sig_type=std_logic lab=ENB0}
C {lab_pin.sym} 20 -100 0 1 {name=p32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -70 0 1 {name=p33 sig_type=std_logic lab=MUX}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MN0
l=0.45u
w=3u
ng=2
m=1
ad=0.57p
as=1.02p
pd=3.76u
ps=7.36u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 20 70 0 1 {name=p34 sig_type=std_logic lab=MUX}
C {lab_pin.sym} -20 100 0 0 {name=p35 sig_type=std_logic lab=EN0}
C {lab_pin.sym} 20 100 0 1 {name=p36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 130 0 1 {name=p37 sig_type=std_logic lab=IN0}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -100 0 0 {name=MP1
l=0.4u
w=6u
ng=2
m=1
ad=1.14p
as=2.04p
pd=6.76u
ps=13.36u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 320 -130 0 1 {name=p38 sig_type=std_logic lab=IN1}
C {lab_pin.sym} 280 -100 0 0 {name=p39 sig_type=std_logic lab=ENB1}
C {lab_pin.sym} 320 -100 0 1 {name=p40 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -70 0 1 {name=p41 sig_type=std_logic lab=MUX}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 100 0 0 {name=MN1
l=0.45u
w=3u
ng=2
m=1
ad=0.57p
as=1.02p
pd=3.76u
ps=7.36u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 320 70 0 1 {name=p42 sig_type=std_logic lab=MUX}
C {lab_pin.sym} 280 100 0 0 {name=p43 sig_type=std_logic lab=EN1}
C {lab_pin.sym} 320 100 0 1 {name=p44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 130 0 1 {name=p45 sig_type=std_logic lab=IN1}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -100 0 0 {name=MP2
l=0.4u
w=6u
ng=2
m=1
ad=1.14p
as=2.04p
pd=6.76u
ps=13.36u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 620 -130 0 1 {name=p46 sig_type=std_logic lab=IN2}
C {lab_pin.sym} 580 -100 0 0 {name=p47 sig_type=std_logic lab=ENB2}
C {lab_pin.sym} 620 -100 0 1 {name=p48 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -70 0 1 {name=p49 sig_type=std_logic lab=MUX}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 100 0 0 {name=MN2
l=0.45u
w=3u
ng=2
m=1
ad=0.57p
as=1.02p
pd=3.76u
ps=7.36u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 620 70 0 1 {name=p50 sig_type=std_logic lab=MUX}
C {lab_pin.sym} 580 100 0 0 {name=p51 sig_type=std_logic lab=EN2}
C {lab_pin.sym} 620 100 0 1 {name=p52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 130 0 1 {name=p53 sig_type=std_logic lab=IN2}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -100 0 0 {name=MP3
l=0.4u
w=6u
ng=2
m=1
ad=1.14p
as=2.04p
pd=6.76u
ps=13.36u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 920 -130 0 1 {name=p54 sig_type=std_logic lab=IN3}
C {lab_pin.sym} 880 -100 0 0 {name=p55 sig_type=std_logic lab=ENB3}
C {lab_pin.sym} 920 -100 0 1 {name=p56 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 -70 0 1 {name=p57 sig_type=std_logic lab=MUX}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 100 0 0 {name=MN3
l=0.45u
w=3u
ng=2
m=1
ad=0.57p
as=1.02p
pd=3.76u
ps=7.36u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 920 70 0 1 {name=p58 sig_type=std_logic lab=MUX}
C {lab_pin.sym} 880 100 0 0 {name=p59 sig_type=std_logic lab=EN3}
C {lab_pin.sym} 920 100 0 1 {name=p60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 130 0 1 {name=p61 sig_type=std_logic lab=IN3}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -100 0 0 {name=MP4
l=0.4u
w=6u
ng=2
m=1
ad=1.14p
as=2.04p
pd=6.76u
ps=13.36u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 1220 -130 0 1 {name=p62 sig_type=std_logic lab=IN4}
C {lab_pin.sym} 1180 -100 0 0 {name=p63 sig_type=std_logic lab=ENB4}
C {lab_pin.sym} 1220 -100 0 1 {name=p64 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 -70 0 1 {name=p65 sig_type=std_logic lab=MUX}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 100 0 0 {name=MN4
l=0.45u
w=3u
ng=2
m=1
ad=0.57p
as=1.02p
pd=3.76u
ps=7.36u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 1220 70 0 1 {name=p66 sig_type=std_logic lab=MUX}
C {lab_pin.sym} 1180 100 0 0 {name=p67 sig_type=std_logic lab=EN4}
C {lab_pin.sym} 1220 100 0 1 {name=p68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 130 0 1 {name=p69 sig_type=std_logic lab=IN4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -100 0 0 {name=MP5
l=0.4u
w=6u
ng=2
m=1
ad=1.14p
as=2.04p
pd=6.76u
ps=13.36u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 1520 -130 0 1 {name=p70 sig_type=std_logic lab=IN5}
C {lab_pin.sym} 1480 -100 0 0 {name=p71 sig_type=std_logic lab=ENB5}
C {lab_pin.sym} 1520 -100 0 1 {name=p72 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 -70 0 1 {name=p73 sig_type=std_logic lab=MUX}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 100 0 0 {name=MN5
l=0.45u
w=3u
ng=2
m=1
ad=0.57p
as=1.02p
pd=3.76u
ps=7.36u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 1520 70 0 1 {name=p74 sig_type=std_logic lab=MUX}
C {lab_pin.sym} 1480 100 0 0 {name=p75 sig_type=std_logic lab=EN5}
C {lab_pin.sym} 1520 100 0 1 {name=p76 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 130 0 1 {name=p77 sig_type=std_logic lab=IN5}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -100 0 0 {name=MP6
l=0.4u
w=6u
ng=2
m=1
ad=1.14p
as=2.04p
pd=6.76u
ps=13.36u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 1820 -130 0 1 {name=p78 sig_type=std_logic lab=IN6}
C {lab_pin.sym} 1780 -100 0 0 {name=p79 sig_type=std_logic lab=ENB6}
C {lab_pin.sym} 1820 -100 0 1 {name=p80 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 -70 0 1 {name=p81 sig_type=std_logic lab=MUX}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 100 0 0 {name=MN6
l=0.45u
w=3u
ng=2
m=1
ad=0.57p
as=1.02p
pd=3.76u
ps=7.36u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 1820 70 0 1 {name=p82 sig_type=std_logic lab=MUX}
C {lab_pin.sym} 1780 100 0 0 {name=p83 sig_type=std_logic lab=EN6}
C {lab_pin.sym} 1820 100 0 1 {name=p84 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 130 0 1 {name=p85 sig_type=std_logic lab=IN6}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -100 0 0 {name=MP7
l=0.4u
w=6u
ng=2
m=1
ad=1.14p
as=2.04p
pd=6.76u
ps=13.36u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 2120 -130 0 1 {name=p86 sig_type=std_logic lab=IN7}
C {lab_pin.sym} 2080 -100 0 0 {name=p87 sig_type=std_logic lab=ENB7}
C {lab_pin.sym} 2120 -100 0 1 {name=p88 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 -70 0 1 {name=p89 sig_type=std_logic lab=MUX}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 100 0 0 {name=MN7
l=0.45u
w=3u
ng=2
m=1
ad=0.57p
as=1.02p
pd=3.76u
ps=7.36u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
}
C {lab_pin.sym} 2120 70 0 1 {name=p90 sig_type=std_logic lab=MUX}
C {lab_pin.sym} 2080 100 0 0 {name=p91 sig_type=std_logic lab=EN7}
C {lab_pin.sym} 2120 100 0 1 {name=p92 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 130 0 1 {name=p93 sig_type=std_logic lab=IN7}
C {sg13g2_pr/sg13_hv_pmos.sym} 150 -100 0 0 {name=MDP0
l=0.4u
w=3.48u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 170 -130 0 1 {name=p94 sig_type=std_logic lab=IN0}
C {lab_pin.sym} 130 -100 0 0 {name=p95 sig_type=std_logic lab=EN0}
C {lab_pin.sym} 170 -100 0 1 {name=p96 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 170 -70 0 1 {name=p97 sig_type=std_logic lab=IN0}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 100 0 0 {name=MDN0
l=0.45u
w=2.3u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 170 70 0 1 {name=p98 sig_type=std_logic lab=IN0}
C {lab_pin.sym} 130 100 0 0 {name=p99 sig_type=std_logic lab=ENB0}
C {lab_pin.sym} 170 100 0 1 {name=p100 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 170 130 0 1 {name=p101 sig_type=std_logic lab=IN0}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 -100 0 0 {name=MDP1
l=0.4u
w=3.48u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 470 -130 0 1 {name=p102 sig_type=std_logic lab=IN1}
C {lab_pin.sym} 430 -100 0 0 {name=p103 sig_type=std_logic lab=EN1}
C {lab_pin.sym} 470 -100 0 1 {name=p104 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 470 -70 0 1 {name=p105 sig_type=std_logic lab=IN1}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 100 0 0 {name=MDN1
l=0.45u
w=2.3u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 470 70 0 1 {name=p106 sig_type=std_logic lab=IN1}
C {lab_pin.sym} 430 100 0 0 {name=p107 sig_type=std_logic lab=ENB1}
C {lab_pin.sym} 470 100 0 1 {name=p108 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 470 130 0 1 {name=p109 sig_type=std_logic lab=IN1}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 -100 0 0 {name=MDP2
l=0.4u
w=3.48u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 770 -130 0 1 {name=p110 sig_type=std_logic lab=IN2}
C {lab_pin.sym} 730 -100 0 0 {name=p111 sig_type=std_logic lab=EN2}
C {lab_pin.sym} 770 -100 0 1 {name=p112 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 770 -70 0 1 {name=p113 sig_type=std_logic lab=IN2}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 100 0 0 {name=MDN2
l=0.45u
w=2.3u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 770 70 0 1 {name=p114 sig_type=std_logic lab=IN2}
C {lab_pin.sym} 730 100 0 0 {name=p115 sig_type=std_logic lab=ENB2}
C {lab_pin.sym} 770 100 0 1 {name=p116 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 770 130 0 1 {name=p117 sig_type=std_logic lab=IN2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1050 -100 0 0 {name=MDP3
l=0.4u
w=3.48u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1070 -130 0 1 {name=p118 sig_type=std_logic lab=IN3}
C {lab_pin.sym} 1030 -100 0 0 {name=p119 sig_type=std_logic lab=EN3}
C {lab_pin.sym} 1070 -100 0 1 {name=p120 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1070 -70 0 1 {name=p121 sig_type=std_logic lab=IN3}
C {sg13g2_pr/sg13_hv_nmos.sym} 1050 100 0 0 {name=MDN3
l=0.45u
w=2.3u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1070 70 0 1 {name=p122 sig_type=std_logic lab=IN3}
C {lab_pin.sym} 1030 100 0 0 {name=p123 sig_type=std_logic lab=ENB3}
C {lab_pin.sym} 1070 100 0 1 {name=p124 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1070 130 0 1 {name=p125 sig_type=std_logic lab=IN3}
C {sg13g2_pr/sg13_hv_pmos.sym} 1350 -100 0 0 {name=MDP4
l=0.4u
w=3.48u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1370 -130 0 1 {name=p126 sig_type=std_logic lab=IN4}
C {lab_pin.sym} 1330 -100 0 0 {name=p127 sig_type=std_logic lab=EN4}
C {lab_pin.sym} 1370 -100 0 1 {name=p128 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1370 -70 0 1 {name=p129 sig_type=std_logic lab=IN4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1350 100 0 0 {name=MDN4
l=0.45u
w=2.3u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1370 70 0 1 {name=p130 sig_type=std_logic lab=IN4}
C {lab_pin.sym} 1330 100 0 0 {name=p131 sig_type=std_logic lab=ENB4}
C {lab_pin.sym} 1370 100 0 1 {name=p132 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1370 130 0 1 {name=p133 sig_type=std_logic lab=IN4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1650 -100 0 0 {name=MDP5
l=0.4u
w=3.48u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1670 -130 0 1 {name=p134 sig_type=std_logic lab=IN5}
C {lab_pin.sym} 1630 -100 0 0 {name=p135 sig_type=std_logic lab=EN5}
C {lab_pin.sym} 1670 -100 0 1 {name=p136 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1670 -70 0 1 {name=p137 sig_type=std_logic lab=IN5}
C {sg13g2_pr/sg13_hv_nmos.sym} 1650 100 0 0 {name=MDN5
l=0.45u
w=2.3u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1670 70 0 1 {name=p138 sig_type=std_logic lab=IN5}
C {lab_pin.sym} 1630 100 0 0 {name=p139 sig_type=std_logic lab=ENB5}
C {lab_pin.sym} 1670 100 0 1 {name=p140 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1670 130 0 1 {name=p141 sig_type=std_logic lab=IN5}
C {sg13g2_pr/sg13_hv_pmos.sym} 1950 -100 0 0 {name=MDP6
l=0.4u
w=3.48u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1970 -130 0 1 {name=p142 sig_type=std_logic lab=IN6}
C {lab_pin.sym} 1930 -100 0 0 {name=p143 sig_type=std_logic lab=EN6}
C {lab_pin.sym} 1970 -100 0 1 {name=p144 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1970 -70 0 1 {name=p145 sig_type=std_logic lab=IN6}
C {sg13g2_pr/sg13_hv_nmos.sym} 1950 100 0 0 {name=MDN6
l=0.45u
w=2.3u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1970 70 0 1 {name=p146 sig_type=std_logic lab=IN6}
C {lab_pin.sym} 1930 100 0 0 {name=p147 sig_type=std_logic lab=ENB6}
C {lab_pin.sym} 1970 100 0 1 {name=p148 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1970 130 0 1 {name=p149 sig_type=std_logic lab=IN6}
C {sg13g2_pr/sg13_hv_pmos.sym} 2250 -100 0 0 {name=MDP7
l=0.4u
w=3.48u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2270 -130 0 1 {name=p150 sig_type=std_logic lab=IN7}
C {lab_pin.sym} 2230 -100 0 0 {name=p151 sig_type=std_logic lab=EN7}
C {lab_pin.sym} 2270 -100 0 1 {name=p152 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2270 -70 0 1 {name=p153 sig_type=std_logic lab=IN7}
C {sg13g2_pr/sg13_hv_nmos.sym} 2250 100 0 0 {name=MDN7
l=0.45u
w=2.3u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2270 70 0 1 {name=p154 sig_type=std_logic lab=IN7}
C {lab_pin.sym} 2230 100 0 0 {name=p155 sig_type=std_logic lab=ENB7}
C {lab_pin.sym} 2270 100 0 1 {name=p156 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2270 130 0 1 {name=p157 sig_type=std_logic lab=IN7}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -100 0 0 {name=MBP
l=1.1u
w=0.93u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2420 -130 0 1 {name=p158 sig_type=std_logic lab=MUXB}
C {lab_pin.sym} 2380 -100 0 0 {name=p159 sig_type=std_logic lab=NONEB}
C {lab_pin.sym} 2420 -100 0 1 {name=p160 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2420 -70 0 1 {name=p161 sig_type=std_logic lab=MUX}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 100 0 0 {name=MBN
l=1.02u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2420 70 0 1 {name=p162 sig_type=std_logic lab=MUX}
C {lab_pin.sym} 2380 100 0 0 {name=p163 sig_type=std_logic lab=NONE}
C {lab_pin.sym} 2420 100 0 1 {name=p164 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 130 0 1 {name=p165 sig_type=std_logic lab=MUXB}
C {sg13g2_pr/rsil.sym} 2600 0 0 0 {name=RB
w=0.5e-6
l=0.5e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2600 -30 0 0 {name=p166 sig_type=std_logic lab=MUX}
C {lab_pin.sym} 2600 30 0 0 {name=p167 sig_type=std_logic lab=MUXB}
