* The cells of bench ron
* pad_clamp
.subckt pad_clamp PAD VDD VSS
.ends
* tg_mux4
.subckt tg_mux4 IN0 IN1 IN2 IN3 EN0 EN1 EN2 EN3 ENB0 ENB1 ENB2 ENB3 MUX VDD VSS
.ends
