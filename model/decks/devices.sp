one unit of each device group of the buffer alone, each at its own bias in the buffer
.include @HEADER@
.include @NETLIST@

@DEVICES@

.options reltol=1e-4 vntol=1e-7

.control
set wr_singlescale
set wr_vecnames

* drain current noise read through a noiseless sense, referred to the gate by the run itself
@RUNS@
.endc

.end
