PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG := signoff/padmux.toml
CELLS := pad_clamp pad_series tg_mux4 tg_mux8 sel_decoder sel_decoder8 buffer_opamp bias_mirror
NETLISTS := $(CELLS:%=build/xschem/%.spice)
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
DRAWN := pad_clamp pad_series tg_mux4 tg_mux8 sel_decoder sel_decoder8 buffer_opamp bias_mirror
LAYOUTS := $(DRAWN:%=build/gds/%.gds)
CORNER ?= tt

.PHONY: all netlists layout extracted check test signoff verdicts pending tools plots clean kickback-fold kickback-fold8 crossings kit-strap

all: netlists layout
	signoff sim $(CONFIG) channel --corner tt

netlists: $(NETLISTS) build/subckt/bias_mirror.spice

layout: $(LAYOUTS)

# the fold test reads the muxes as Magic extracts them
extracted: layout
	signoff extract signoff/tg_mux4.toml
	signoff extract signoff/tg_mux8.toml

tools:
	@for tool in xschem ngspice signoff iverilog vvp yosys openroad sta $(PYTHON) $(PYTHON_EXE); do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; done
	@test -f $(XSCHEMRC) || { echo "missing kit: $(XSCHEMRC) (set PDK_ROOT)" >&2; exit 1; }

# xschem exits 1 without a netlist where HOME has no .xschem
build/xschem/%.spice: cells/%.sch | tools
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o build/xschem $< >build/xschem/$*.log 2>&1
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "xschem wrote no netlist of $*: see build/xschem/$*.log" >&2; rm -f $@; exit 1; }

# the bias mirror as a subcircuit, the stage before the drawn buffer in the buffer's own configuration
build/subckt/%.spice: cells/%.sch | tools
	@mkdir -p build/subckt $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' --rcfile $(XSCHEMRC) -o build/subckt $< >build/subckt/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit of $*: see build/subckt/$*.log" >&2; rm -f $@; exit 1; }

# kit PCells need the klayout module of PYTHON_EXE
build/gds/%.gds: layout/%.py layout/kit.py | tools
	$(PYTHON_EXE) layout/$*.py $@

build/gds/buffer_opamp.gds build/gds/bias_mirror.gds: layout/units.py

# the eight-input mux is drawn by the four-input one's script
build/gds/tg_mux8.gds: layout/tg_mux4.py

# the decoder's drawing reads the schematic's device table
build/gds/sel_decoder.gds: cells/sel_decoder.py
build/gds/sel_decoder8.gds: cells/sel_decoder8.py cells/sel_decoder.py layout/sel_decoder.py

# the clamp_strap row's limit: the kit's analog pad measured by the rule script, from the kit's own GDS
kit-strap:
	$(PYTHON) layout/kit_strap.py

sim-%: netlists
	signoff sim $(CONFIG) $* --corner $(CORNER)

# the fold's saving: kick_fc of the settling bench on the schematic, switches folded and unfolded
kickback-fold: netlists
	@mkdir -p build/unfolded
	cp build/xschem/*.spice build/unfolded/
	$(PYTHON) scripts/unfold.py build/xschem/tg_mux4.spice build/unfolded/tg_mux4.spice
	signoff sim $(CONFIG) settling --schematic --corner tt,slow,fast --out build/kickback/folded
	signoff sim $(CONFIG) settling --schematic --corner tt,slow,fast -D netlists=build/unfolded --out build/kickback/unfolded

# the same on the eight-input channel
CONFIG8 := signoff/padmux8.toml
kickback-fold8: netlists
	@mkdir -p build/unfolded
	cp build/xschem/*.spice build/unfolded/
	$(PYTHON) scripts/unfold.py build/xschem/tg_mux8.spice build/unfolded/tg_mux8.spice
	signoff sim $(CONFIG8) settling --schematic --corner tt,slow,fast --out build/kickback8/folded
	signoff sim $(CONFIG8) settling --schematic --corner tt,slow,fast -D netlists=build/unfolded --out build/kickback8/unfolded

# each block's benches once at the crossings of the ranges, outside CI
CROSSING_JOBS ?= 4
CROSSINGS := hot_low,slow_bcs,fast_wcs,fast_cold_low,slow_hot_high,slow_hot_low,fast_cold_high
CROSSING_BENCHES := channel supply settling stability psrr input_range ron leakage noise switching clamp select_input
crossings: netlists layout
	signoff sim sweeps/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j $(CROSSING_JOBS) --out build/crossings

# the eight-input channel's benches at the same crossings; its buffer-alone benches are the four-input ones
CROSSING_BENCHES8 := channel supply settling psrr ron leakage noise switching select_input
.PHONY: crossings8
crossings8: netlists layout
	signoff sim sweeps/crossings8.toml $(CROSSING_BENCHES8) --corner $(CROSSINGS) --samples 0 -j $(CROSSING_JOBS) --out build/crossings8

# the mismatch benches with 200 fixed-seed samples, outside CI, whose 30 and 10 samples are a short draw
MISMATCH_CORNERS ?= tt,slow,fast
.PHONY: mismatch-200
mismatch-200: netlists layout
	signoff sim $(CONFIG) offset switching --corner $(MISMATCH_CORNERS) --samples 200 --out build/mc200

.PHONY: mismatch8-200
mismatch8-200: netlists layout
	signoff sim $(CONFIG8) offset switching --corner $(MISMATCH_CORNERS) --samples 200 --out build/mc200_8

.PHONY: injection-curve

# one switch of the drawn tg_mux4 opened onto 1 pF at eleven levels, the discrete multiplexers' figure, which no
# row binds and so no signoff run makes
injection-curve: netlists layout
	signoff sim signoff/tg_mux4.toml tg_mux4_injection --corner tt,slow,fast -j 3 --out build/injection/switch

.PHONY: model-ron-sweep model-thd-sweep thd-transient

# the model's long sweeps, from fresh block runs of the model bench
model-ron-sweep: netlists layout
	signoff sim $(CONFIG) model --corner tt,slow,fast -j 2 --out build/model/ron
	$(PYTHON) -m model.sweeps ron build/model/ron build/model/ron_sweep.txt

model-thd-sweep: netlists layout
	signoff sim $(CONFIG) model --corner tt,slow,fast -j 2 --out build/model/thd
	$(PYTHON) -m model.sweeps thd build/model/thd build/model/thd_sweep.txt

# the THD row's tone through the transistors at tt, at two solver tolerances, beside the model's thd_db
thd-transient: netlists layout
	signoff sim sweeps/thd.toml thd_transient --corner tt -j 1 --out build/thd/reltol_1e-6
	signoff sim sweeps/thd_tight.toml thd_transient --corner tt -j 1 --out build/thd/reltol_1e-7

.PHONY: flow flow8

# the select registers of four and eight inputs through the kit's stock OpenROAD flow
FLOW_INPUTS := flow/harden.sh flow/common.mk flow/sel_register.sdc $(wildcard flow/*.tcl)

flow: build/flow/done

flow8: build/flow8/done

build/flow/done: $(FLOW_INPUTS) flow/config.mk rtl/sel_register.sv
	bash flow/harden.sh sel_register
	touch $@

build/flow8/done: $(FLOW_INPUTS) flow/config8.mk rtl/sel_register8.sv
	bash flow/harden.sh sel_register8
	touch $@

test:
	$(PYTHON) -m pytest -q tests

# the long configurations (name:cores) run in the background beside the other cells' own, which spend most
# of their time in one-process DRC, LVS and fault runs; each log is printed whole once all are done
BACKGROUND := padmux:3 padmux8:6 sel_decoder8:1
signoff: netlists layout
	@rm -rf build/logs && mkdir -p build/logs
	@for item in $(BACKGROUND); do \
	  name=$${item%%:*}; \
	  { signoff run -j $${item##*:} signoff/$$name.toml >build/logs/$$name.log 2>&1; echo $$? >build/logs/$$name.rc; } & \
	done; \
	( status=0; for config in signoff/*.toml; do \
	    name=$$(basename $$config .toml); \
	    case " $(BACKGROUND) " in *" $$name:"*) continue;; esac; \
	    case $$config in *.limits.toml) continue;; esac; \
	    signoff run -j 2 $$config >build/logs/$$name.log 2>&1 || status=1; \
	  done; echo $$status >build/logs/cells.rc ); \
	wait; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  cat build/logs/$$(basename $$config .toml).log; done; \
	$(MAKE) -s verdicts; \
	for rc in build/logs/*.rc; do test "$$(cat $$rc)" = 0 || exit 1; done

# each configuration's verdict and failed items, from the logs of the last make signoff
verdicts:
	@echo "signoff verdicts:"
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  log=build/logs/$$(basename $$config .toml).log; \
	  if [ -s $$log ]; then grep -E '^(FAIL|SIGNOFF)|^ +fail ' $$log || echo "$$log: no verdict"; \
	  else echo "$$log: missing"; fi; done

pending:
	@echo "signoff/pending:"; cat signoff/pending

# the tests run beside the sign-off, whose first minutes leave a core free, and their log follows its logs
check: netlists layout extracted flow flow8
	@mkdir -p build
	@{ $(MAKE) --no-print-directory test >build/test.log 2>&1; echo $$? >build/test.rc; } & \
	$(MAKE) --no-print-directory signoff; status=$$?; wait; \
	echo "pytest:"; cat build/test.log; \
	test "$$(cat build/test.rc)" = 0 && test $$status = 0
	@$(MAKE) --no-print-directory pending

clean:
	rm -rf build

# datasheet plots: the benches' curves (needs matplotlib) and the drawn cells
plots: doc/channel_tt.png $(DRAWN:%=doc/%_layout.png) doc/ron_corners.png doc/settling_tt.png doc/stability_tt.png doc/noise_tt_85c.png doc/psrr_corners.png

doc/%_layout.png: build/gds/%.gds scripts/plot_layout.py
	$(PYTHON_EXE) scripts/plot_layout.py $< $@

doc/channel_tt.png: netlists benches/channel.sp scripts/plot_channel.py
	signoff sim $(CONFIG) channel --corner tt
	$(PYTHON) scripts/plot_channel.py build/signoff/padmux.sim.channel/spec/channel/tt/channel.txt $@

doc/ron_corners.png: netlists layout benches/ron.sp scripts/plot_ron.py scripts/plot_run.py
	signoff sim $(CONFIG) ron --corner tt,slow,fast -j 2 --out build/plots/ron
	$(PYTHON) scripts/plot_ron.py build/plots/ron $@

doc/settling_tt.png: netlists layout benches/settling.sp scripts/plot_settling.py scripts/plot_run.py
	signoff sim $(CONFIG) settling --corner tt --out build/plots/settling
	$(PYTHON) scripts/plot_settling.py build/plots/settling/spec/settling/tt $@

doc/stability_tt.png: netlists layout benches/stability.sp scripts/plot_stability.py scripts/plot_run.py
	signoff sim $(CONFIG) stability --corner tt --out build/plots/stability
	$(PYTHON) scripts/plot_stability.py build/plots/stability/spec/stability/tt $@

# the noise row runs at 85 C
doc/noise_tt_85c.png: netlists layout benches/noise.sp scripts/plot_noise.py scripts/plot_run.py
	signoff sim $(CONFIG) noise --corner tt --at temp=85 --out build/plots/noise
	$(PYTHON) scripts/plot_noise.py build/plots/noise/spec/noise/tt_temp_85.0 $@

doc/psrr_corners.png: netlists layout benches/psrr.sp scripts/plot_psrr.py scripts/plot_run.py
	signoff sim $(CONFIG) psrr --corner tt,slow,fast -j 2 --out build/plots/psrr
	$(PYTHON) scripts/plot_psrr.py build/plots/psrr $@
