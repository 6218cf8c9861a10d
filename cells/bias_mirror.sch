v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {reference diode: the unit device (2/4 um) that the tail (4), sink (5), cascode sinks (4) and cascode bias (1) repeat.
L = 4 um keeps the mirrors' error from channel-length modulation small} 80 -60 0 0 0.2 0.2 {}
T {gate line: always on (gate at VDD), no DC current, so VBN equals the diode voltage.
Same unit size. A poly resistor here fails the mismatch operating point} 80 140 0 0 0.2 0.2 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=IBIAS}
C {opin.sym} -200 -170 0 0 {name=p2 lab=VBN}
C {iopin.sym} -200 -140 0 0 {name=p3 lab=VDD}
C {iopin.sym} -200 -110 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MB
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=p5 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -20 0 0 0 {name=p6 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 30 0 1 {name=p7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=p8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MG
l=4u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 1 {name=p9 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -20 200 0 0 {name=p10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 230 0 1 {name=p11 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 200 0 1 {name=p12 sig_type=std_logic lab=VSS}
