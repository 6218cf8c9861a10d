export PLATFORM = ihp-sg13g2

PADMUX_FLOW := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
PADMUX_ROOT := $(patsubst %/,%,$(dir $(PADMUX_FLOW)))
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PADMUX_ROOT)/rtl/$(DESIGN_NAME).sv
export SDC_FILE = $(PADMUX_FLOW)/sel_register.sdc

# slow and fast corners of the codec's 1.2 V core
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# the core is 60 um wide because the platform grid's TopMetal1 straps do not fit in 40 um
export DIE_AREA = 0 0 100 100
export CORE_AREA = 20.16 20.16 79.68 79.38
export PLACE_DENSITY = 0.5

# the stock tracks miss the cell grid
export MAKE_TRACKS = $(PADMUX_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(PADMUX_FLOW)/fastroute.tcl

# the Liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
