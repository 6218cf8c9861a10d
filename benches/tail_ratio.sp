Tail units' current over the reference, the bias mirror loaded by every buffer unit on VBN

vdd vdd 0 {vdd}
iref vdd reference dc 1u
vreference reference ibias dc 0
xdut ibias vbn vdd 0 bias_mirror

* the buffer's units on VBN, each drain held where the buffer holds it with its input at 1.65 V
xtail1 tail vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1
xtail2 tail vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1
xtail3 tail vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1
xtail4 tail vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1
xcascode1 c1 vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1
xcascode2 c1 vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1
xcascode3 c2 vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1
xcascode4 c2 vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1
xsink1 out vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1
xsink2 out vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1
xsink3 out vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1
xsink4 out vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1
xsink5 out vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1
xgate_bias pb vbn 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1

* drain levels of the buffer at each corner (its mid-range operating point, given in the corner's parameters)
vtail tail 0 dc {tail_v}
vc1 c1 0 dc {cascode_v}
vc2 c2 0 dc {cascode_v}
vout out 0 dc 1.65
vpb pb 0 dc {pb_v}

.options reltol=1e-4 vntol=1e-7 method=gear

.control
op
let ratio = i(vtail) / -i(vreference)
echo "ratio = $&ratio"
.endc

.end
