one input device and one load device of the buffer alone, each at its own bias in the buffer
.include @HEADER@
.include @NETLIST@

* input pair device
vdrainn drainn 0 dc @PAIR_DRAIN@
vgaten gaten 0 dc @PAIR_GATE@ ac 1
vsourcen sourcen 0 dc @PAIR_SOURCE@
xpair drainn gaten sourcen 0 sg13_hv_nmos @PAIR_SIZE@
hsensen sensen 0 vdrainn 1

* mirror load device
vdrainp drainp 0 dc @LOAD_DRAIN@
vgatep gatep 0 dc @LOAD_GATE@ ac 1
vsourcep sourcep 0 dc @LOAD_SOURCE@
xload drainp gatep sourcep sourcep sg13_hv_pmos @LOAD_SIZE@
hsensep sensep 0 vdrainp 1

.options reltol=1e-4 vntol=1e-7

.control
set wr_singlescale
set wr_vecnames

* drain current noise read through a noiseless sense, referred to the gate by the run itself
noise v(sensen) vgaten dec 20 @FLOW@ @FHIGH@ 1
setplot noise1
let thermal = onoise_n.xpair.nsg13_hv_nmos_idid / (onoise_spectrum / inoise_spectrum)
wrdata pair_noise.txt inoise_spectrum thermal

noise v(sensep) vgatep dec 20 @FLOW@ @FHIGH@ 1
setplot noise3
let thermal = onoise_n.xload.nsg13_hv_pmos_idid / (onoise_spectrum / inoise_spectrum)
wrdata load_noise.txt inoise_spectrum thermal

op
let pair_id = -i(vdrainn)
let load_id = i(vdrainp)
echo pair_id = $&pair_id
echo load_id = $&load_id
.endc

.end
