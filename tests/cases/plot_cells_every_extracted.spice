* The cells of bench settling
* pad_clamp, extracted by Magic
.subckt pad_clamp PAD VDD VSS
.ends
* pad_series, extracted by Magic
.subckt pad_series PAD PROT VDD VSS
.ends
* tg_mux4, extracted by Magic
.subckt tg_mux4 IN0 IN1 IN2 IN3 EN0 EN1 EN2 EN3 ENB0 ENB1 ENB2 ENB3 MUX VDD VSS
.ends
* sel_decoder, extracted by Magic
.subckt sel_decoder S0 S1 EN0 EN1 EN2 EN3 ENB0 ENB1 ENB2 ENB3 VDD VSS
.ends
* buffer_opamp, extracted by Magic
.subckt buffer_opamp INP INN OUT VBN VDD VSS
.ends
* bias_mirror, extracted by Magic
.subckt bias_mirror IBIAS VBN VDD VSS
.ends
