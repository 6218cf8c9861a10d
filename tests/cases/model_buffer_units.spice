* buffer_opamp and bias_mirror as xschem netlists them, with the pair, cascodes and load in units
.subckt buffer_opamp INP INN OUT VBN VDD VSS
XM3a N1 N1 VDD VDD sg13_hv_pmos w=15u l=1.5u ng=1 m=1
XM4a X N1 VDD VDD sg13_hv_pmos w=15u l=1.5u ng=1 m=1
XM3b N1 N1 VDD VDD sg13_hv_pmos w=15u l=1.5u ng=1 m=1
XM4b X N1 VDD VDD sg13_hv_pmos w=15u l=1.5u ng=1 m=1
XMC1a N1 VCN C1 VSS sg13_hv_nmos w=12u l=1u ng=1 m=1
XMC2a X VCN C2 VSS sg13_hv_nmos w=12u l=1u ng=1 m=1
XMC1b N1 VCN C1 VSS sg13_hv_nmos w=12u l=1u ng=1 m=1
XMC2b X VCN C2 VSS sg13_hv_nmos w=12u l=1u ng=1 m=1
XM1a C1 INN TAIL VSS sg13_hv_nmos w=12u l=1.5u ng=1 m=1
XM2a C2 INP TAIL VSS sg13_hv_nmos w=12u l=1.5u ng=1 m=1
XM1b C1 INN TAIL VSS sg13_hv_nmos w=12u l=1.5u ng=1 m=1
XM2b C2 INP TAIL VSS sg13_hv_nmos w=12u l=1.5u ng=1 m=1
XM1c C1 INN TAIL VSS sg13_hv_nmos w=12u l=1.5u ng=1 m=1
XM2c C2 INP TAIL VSS sg13_hv_nmos w=12u l=1.5u ng=1 m=1
XM1d C1 INN TAIL VSS sg13_hv_nmos w=12u l=1.5u ng=1 m=1
XM2d C2 INP TAIL VSS sg13_hv_nmos w=12u l=1.5u ng=1 m=1
XM5a TAIL VBN VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=1
XM5b TAIL VBN VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=1
XM5c TAIL VBN VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=1
XM5d TAIL VBN VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=1
XMS1a C1 VBN VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=1
XMS2a C2 VBN VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=1
XMS1b C1 VBN VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=1
XMS2b C2 VBN VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=1
XM6 OUT X VDD VDD sg13_hv_pmos w=30u l=1.5u ng=1 m=1
XM7a OUT VBN VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=1
XM7b OUT VBN VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=1
XM7c OUT VBN VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=1
XM7d OUT VBN VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=1
XM7e OUT VBN VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=1
XCC C2 OUT cap_cmim w=36.0e-6 l=36.0e-6 m=1
XMS3 PB VBN VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=1
XMPD PB PB VDD VDD sg13_hv_pmos w=4u l=4u ng=1 m=1
XMPB VCN PB VDD VDD sg13_hv_pmos w=2u l=4u ng=1 m=1
XMDA VCN VCN VD VSS sg13_hv_nmos w=0.3u l=60u ng=1 m=1
XMDB VD VCN VSS VSS sg13_hv_nmos w=0.3u l=60u ng=1 m=1
XCWX X VSS cparasitic C=10f
XCWN1 N1 VSS cparasitic C=5f
XCWC2 C2 VSS cparasitic C=5f
XCWC1 C1 VSS cparasitic C=5f
XCWTAIL TAIL VSS cparasitic C=10f
XCWOUT OUT VSS cparasitic C=20f
XCWVBN VBN VSS cparasitic C=20f
XCWINP INP VSS cparasitic C=10f
.ends buffer_opamp
.subckt bias_mirror IBIAS VBN VDD VSS
XMB IBIAS IBIAS VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=1
XMG IBIAS VDD VBN VSS sg13_hv_nmos w=2u l=4u ng=1 m=1
XCB VBN VSS cparasitic C=20f
.ends bias_mirror
