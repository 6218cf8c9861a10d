* fullswing-padmux channel

.subckt padmux PAD0 PAD1 PAD2 PAD3 S0 S1 OUT IBIAS VDD VSS

* pad chains
xclamp0 PAD0 VDD VSS pad_clamp
xseries0 PAD0 PROT0 VDD VSS pad_series
xclamp1 PAD1 VDD VSS pad_clamp
xseries1 PAD1 PROT1 VDD VSS pad_series
xclamp2 PAD2 VDD VSS pad_clamp
xseries2 PAD2 PROT2 VDD VSS pad_series
xclamp3 PAD3 VDD VSS pad_clamp
xseries3 PAD3 PROT3 VDD VSS pad_series

* select and switches
xdecoder S0 S1 EN0 EN1 EN2 EN3 ENB0 ENB1 ENB2 ENB3 NONE NONEB VDD VSS sel_decoder
xmux PROT0 PROT1 PROT2 PROT3 EN0 EN1 EN2 EN3 ENB0 ENB1 ENB2 ENB3 NONE NONEB MUX VDD VSS tg_mux4

* buffer
xbias IBIAS VBN VDD VSS bias_mirror
xbuffer MUX OUT OUT VBN VDD VSS buffer_opamp

* routes between cells, drawn in none of them
xroute_mux MUX VSS cparasitic C=20f
xroute0 PROT0 VSS cparasitic C=5f
xroute1 PROT1 VSS cparasitic C=5f
xroute2 PROT2 VSS cparasitic C=5f
xroute3 PROT3 VSS cparasitic C=5f
xroute_en0 EN0 VSS cparasitic C=20f
xroute_en1 EN1 VSS cparasitic C=20f
xroute_en2 EN2 VSS cparasitic C=20f
xroute_en3 EN3 VSS cparasitic C=20f
xroute_enb0 ENB0 VSS cparasitic C=20f
xroute_enb1 ENB1 VSS cparasitic C=20f
xroute_enb2 ENB2 VSS cparasitic C=20f
xroute_enb3 ENB3 VSS cparasitic C=20f
xroute_none NONE VSS cparasitic C=20f
xroute_noneb NONEB VSS cparasitic C=20f
xroute_vbn VBN VSS cparasitic C=20f

.ends
