# fullswing-padmux

fullswing-padmux is a four-to-one analog input channel for a battery-powered audio codec on IHP SG13G2.
Four ESD-protected pads pass through a transmission-gate multiplexer of folded switches into a two-stage
unity-gain buffer, which drives the codec's 5 pF sampling capacitor. The buffer's compensation capacitor
returns to the source of a cascode over its input pair, so that ripple on the battery supply stays off
OUT. Dummies beside the switches cancel the switches' charge injection over the whole pad range. The
channel runs from 3.0 to 3.6 V over -20 to 85 C and draws 15.7 uA at typical. All of it is the kit's
sg13_hv MOS, rppd, rsil and cap_cmim devices, and every leaf cell is drawn. An eight-input version,
padmux8, is the same channel with eight pads, an eight-input mux (tg_mux8) and a 3-to-8 decoder
(sel_decoder8) with the same lock, judged by the same limits at the same corners.

```
PAD0 ──┬── rppd ──┬── TG0 (folded) ──┐
   pad_clamp   pad_series            │
PAD1 … PAD3 (same)          TG1..TG3 ├── MUX ──(+)buffer_opamp──┬── OUT ── 5 pF
                                     │           (-)────────────┘
S0, S1 ── sel_decoder ── EN0..3, ENB0..3, NONE, NONEB ──┘     VBN
IBIAS (1 uA in) ── bias_mirror ─────────────────┘
```

## Results

Every figure is printed by `signoff run signoff/padmux.toml`, which simulates the whole channel in
ngspice (each bench can be rerun alone with `make sim-BENCH CORNER=...`). Every leaf cell (pad_clamp,
pad_series, tg_mux4, sel_decoder, buffer_opamp, bias_mirror) is simulated from its Magic extraction, and
only the routes between cells are estimated loads in netlist/padmux.spice. The model, logic and flow
rows come from the Python model under model/, the Icarus testbenches of the select register and the
kit's stock OpenROAD flow, which the same command runs. The Netlist column says which netlist each row
bears on. The worst corner is named. The rows of the cancellation and those it moved (settling, pad
leakage, switching) give the figures of the last whole run of .ci/run. The other rows give those of the
whole run before the cancellation (commit 7f01d8a), and the last run's log holds them all.

| Row | Bench | Limit | Figure | Worst corner | Netlist | Status |
|---|---|---|---|---|---|---|
| function_typical | channel | 5 mV | 0.0158 mV | tt | every cell extracted | met |
| function | channel | 5 mV | 0.0218 mV | fast | every cell extracted | met |
| supply_current | supply | 20 uA | 15.66 uA | tt | every cell extracted | met |
| settling | settling | 10 us | 1.85 us | slow | every cell extracted | met |
| phase_margin | stability | 55 deg at least | 71.8 deg | fast | extracted buffer and bias mirror | met |
| stability_every_crossing | stability | 55 deg at least | 71.8 deg | fast | extracted buffer and bias mirror | met |
| stability_gain_margin | stability | 6 dB at least | 8.14 dB | slow | extracted buffer and bias mirror | met |
| psrr_1k, psrr_20k | psrr | 70 dB, 50 dB at least | 94.5 dB, 68.5 dB | slow | every cell extracted | met |
| psrr_1k_low_supply, psrr_20k_low_supply | psrr | 70 dB, 50 dB at least | 87.1 dB, 61.1 dB | slow at 3.0 V and 85 C | every cell extracted | met |
| input_range_low, input_range_high | input_range | 1.05 V at most, 2.3 V at least | 0.53 V, 2.58 V | slow, fast | extracted buffer and bias mirror | met |
| ron | ron | 3000 Ohm | 2286 Ohm | slow | every cell extracted | met |
| pad_leakage | leakage | 5 nA | 2.35 nA | fast | every cell extracted | met |
| offset_sigma | offset | 3 mV | 2.07 mV | tt, 30 samples | every cell extracted | met |
| offset_sigma_slow, offset_sigma_fast | offset | 3 mV | 2.02 mV, 2.11 mV | 30 samples each | every cell extracted | met |
| noise | noise | 60 uVrms | 17.8 uVrms | slow, 85 C | every cell extracted | met |
| switching_charge | switching | 100 fC | 32.9 fC | fast | every cell extracted | met |
| switching_glitch | switching | 0.3 V | 0.086 V | fast | every cell extracted | met |
| switching_overlap | switching | 1 fC | 0 fC | tt, slow and fast alike | every cell extracted | met |
| switching_selection | switching | 0 | 0 | tt, slow and fast alike | every cell extracted | met |
| switching_overlap_mismatch, switching_selection_mismatch | switching | 1 fC, 0 | 0 fC, 0 | tt, 10 samples | every cell extracted | met |
| injection_source, injection_source_ends | injection, injection_ends | 2.76 fC | 1.58 fC, 1.58 fC | fast, fast | every cell extracted | met |
| injection_residual | injection | 8.34 mV | 6.41 mV | fast | every cell extracted | met |
| injection_out | injection | 2.2 mV | 1.87 mV | tt | every cell extracted | met |
| mux_capacitance | model | 36.3 fF | 35.30 fF | tt | the model's capacitance run of every cell extracted | met |
| kick_back_tt, kick_back_slow, kick_back_fast | settling | 118.47, 120.06, 116.08 fC | 119.42, 120.04, 118.90 fC | each corner | every cell extracted | missed at tt, fast, on signoff/pending |
| select_high_level | select_input | 0.7 VDD | 0.630 VDD | slow | every cell extracted | met |
| select_low_level | select_input | 0.3 VDD at least | 0.403 VDD | slow | every cell extracted | met |
| latchup_reach | rules | 20 um | 11.2 um | buffer_opamp | drawn GDS | met |
| wide_line_space | rules | 0 um at least | 0.04 um | pad_clamp | drawn GDS | met |
| pad_guard_rings | rules | 0 um2 | 0 um2 | every drawn cell | drawn GDS | met |
| clamp_strap | rules | 0.02244 um2/um at least | 0.0438 um2/um | pad_clamp | drawn GDS | met |
| pad_leakage_stretch | leakage | 0.5 nA (stretch) | 2.33 nA | fast, 85 C | every cell extracted | missed, gates nothing |
| model_noise_agreement | model | 15 % | 0.48 % | fast | model against every cell extracted | met |
| thd | model | -80 dB (stretch) | -111.4 dB | fast | model of every cell extracted | met, gates nothing |
| clamp_low_total, clamp_high_total | clamp | 1 mA at least (stretch) | 4.37 mA, 9.73 mA | slow | extracted pad_clamp | met, gates nothing |
| clamp_nmos_channel, clamp_pmos_channel | clamp | 1 mA at least (stretch) | 3.17 mA, 5.38 mA | fast, slow | schematic copies of the clamp devices | met, gates nothing |
| logic_bench, logic_reset | logic | 0, 0 | 0, 0 | once | RTL in Icarus | met |
| flow_violations | flow | 0 | 0 | once | routed standard cells | met |
| flow_slack_slow, flow_slack_fast | flow | 0 ns at least | 0.39 ns, 0.14 ns (hold) | slow, fast | routed standard cells | met |
| gate_failures | flow | 0 | 0 | once | final netlist in Icarus | met |

The eight-input channel's configuration, signoff/padmux8.toml, holds padmux8 to the same locked rows and
to the same rows of its own but the buffer's input range, the offset at slow and fast and the switching
rows with mismatch samples (left to `make mismatch8-200`, not run). Its figures from the same run, every
cell extracted (the datasheet gives every corner beside the four-input channel's):

| Row | Limit | padmux8 | Worst corner | Status |
|---|---|---|---|---|
| function_typical, function | 5 mV | 0.0158 mV, 0.0218 mV | tt, fast | met |
| supply_current | 20 uA | 15.66 uA | tt | met |
| settling | 10 us | 1.85 us | slow | met |
| phase_margin, stability_every_crossing | 55 deg at least | 71.8 deg | fast | met |
| stability_gain_margin | 6 dB at least | 8.14 dB | slow | met |
| psrr_1k, psrr_20k | 70 dB, 50 dB at least | 94.4 dB, 68.4 dB | slow | met |
| psrr_1k_low_supply, psrr_20k_low_supply | 70 dB, 50 dB at least | 87.1 dB, 61.0 dB | slow at 3.0 V and 85 C | met |
| ron | 3000 Ohm | 2286 Ohm | slow | met |
| pad_leakage | 5 nA | 2.41 nA | fast | met |
| offset_sigma | 3 mV | 1.89 mV | tt, 30 samples | met |
| noise | 60 uVrms | 17.8 uVrms | slow, 85 C | met |
| switching_charge | 100 fC | 30.0 fC | tt | met |
| switching_glitch | 0.3 V | 0.074 V | fast | met |
| switching_overlap, switching_selection | 1 fC, 0 | 0 fC, 0 | tt, slow and fast alike | met |
| switching_overlap_halves | 1 fC | 0 fC | tt, slow and fast alike | met |
| injection_source, injection_residual, injection_out | 3.11 fC, 7.34 mV, 3.26 mV | 2.20 fC, 7.52 mV, 2.60 mV | fast, fast, tt | residual missed at fast, on signoff/pending |
| mux_capacitance | 50.0 fF | 47.85 fF | tt | met |
| kick_back_tt, kick_back_slow, kick_back_fast | 130.67, 132.34, 128.35 fC | 131.79, 132.87, 130.88 fC | each corner | missed at tt, slow, fast, on signoff/pending |
| select_high_level, select_low_level | 0.7 VDD, 0.3 VDD at least | 0.630 VDD, 0.403 VDD | slow | met |
| latchup_reach, wide_line_space, pad_guard_rings, clamp_strap | as above | 11.2 um, 0.04 um, 0 um2, 0.0438 um2/um | buffer_opamp, pad_clamp | met |
| pad_leakage_stretch | 0.5 nA (stretch) | 2.39 nA | fast, 85 C | missed, gates nothing |
| model_noise_agreement | 15 % | 0.48 % | fast | met |
| thd | -80 dB (stretch) | -111.4 dB | fast | met, gates nothing |
| logic_bench, logic_reset, gate_failures | 0 | 0 | once | met |
| flow_violations, flow_slack_slow, flow_slack_fast | 0, 0 ns at least | 0, 0.39 ns, 0.14 ns | slow, fast | met |

The supply rejection of the buffer as first landed, with its Miller capacitor on the second stage's gate,
was 60.1 dB at 1 kHz and 34.1 dB at 20 kHz at tt. The datasheet gives both, with the loop's margins and
the buffer's distortion.

Each configuration applies its planted faults, each a patch in tests/cases/ whose first lines say that it
is a deliberate test bug, and each is caught:

| Fault | Slip | Configuration | Caught by |
|---|---|---|---|
| miller_tenth | the compensation capacitor drawn and typed at a tenth of its width | padmux, buffer_opamp | phase_margin (-5.4 deg at fast) |
| open_drain | the drain stub of channel 0's NMOS switch left out of the layout | padmux, tg_mux4 | ron (1.79 MOhm), and LVS in tg_mux4's own configuration |
| outer_ring_left_out | the NMOS clamp's outer NWell ring left out of pad_clamp's layout | padmux | pad_guard_rings (16.72 um2) |
| dropped_reset | the select register's reset branch dropped | padmux | logic_reset (26 unknown or wrong outputs) |
| lock_lost | the decoder's lock of the other channels left out | sel_decoder | break_before_make (-1.91 ns) |
| short_diode | the bias mirror's diode drawn and typed shorter | bias_mirror | tail_ratio (3.59) |
| open_drain | the same stub left out of tg_mux8's layout | tg_mux8 | LVS |
| dummy_slip | channel 0's NMOS dummy on EN0, its own switch's enable, in tg_mux4's schematic and layout | padmux | injection_source_ends (23.2 fC at tt) |
| lock_lost8 | the eight-input decoder's enable gates with their lock inputs tied to VSS | padmux8 | switching_overlap_halves (467 fC at tt) |
| dropped_reset8 | the three-bit select register's reset branch dropped | padmux8 | logic_reset (45 unknown or wrong outputs) |
| miller_tenth | as above | padmux8 | phase_margin (-5.4 deg at fast) |

lock_lost sits in the decoder's configuration, whose break bench takes under a minute a corner. In the
channel's configuration it made the switching bench, with its mismatch samples, run again for about
23 minutes. The switching_overlap row still sees a lost lock: a patched copy read 268.6 fC at slow.

Every drawn cell has a configuration of its own, of kind analog with one row on that cell alone, and
each prints SIGNOFF PASS (DRC clean, LVS matched, row met on the extraction). A cell's bench takes the
cells before and after it as schematics: buffer_opamp's includes bias_mirror's schematic, netlisted as a
subcircuit into build/subckt, and sel_decoder's deck wraps tg_mux4's schematic netlist in a subcircuit.

| Cell | Row | Limit | Figure | Corner | Area |
|---|---|---|---|---|---|
| pad_clamp | clamp_leakage | 5 nA | 1.91 nA | fast | 1418.8 um2 |
| pad_series | series_resistance | 590 Ohm | 538.9 Ohm | slow | 669.1 um2 |
| tg_mux4 | switch_ron | 1900 Ohm | 1746.8 Ohm | slow | 1007.7 um2 |
| sel_decoder | break_before_make | 1 ns at least | 2.80 ns | slow | 3205.8 um2 |
| buffer_opamp | phase_margin | 55 deg at least | 71.8 deg | fast | 6865.3 um2 |
| bias_mirror | tail_ratio | 3.9 to 4.1 | 3.99 | slow | 159.7 um2 |
| tg_mux8 | switch_ron | 1900 Ohm | 1746.8 Ohm | slow | 2006.9 um2 |
| sel_decoder8 | break_before_make | 1 ns at least | 3.38 ns | slow | 10285.6 um2 |

The figures at every corner, the crossings of the ranges, the kick-back charge and what the fold saves,
the select input levels and the clamp currents are in the datasheet under doc/. The channel
bench at tt, with OUT following each selected pad after the supply ramp:

![channel bench at tt](doc/channel_tt.png)

The plot is made by `make plots` (scripts/plot_channel.py) from the channel bench at tt, which also draws
the layout pictures in doc/.

## Commands

```
make          # netlists the cells, draws every cell and runs the channel bench at tt
make check    # extraction of the muxes, the select registers' flows, pytest tests, signoff run on each configuration in signoff/, then signoff/pending
```

Both start from a fresh checkout. `make` stops with a message when a tool, the kit or a netlist is
missing. CI runs .ci/run, which installs the Python packages and then runs `make check`; its last whole
run took 33.4 minutes on 8 cores, beside no other work, over the 30 minutes that the channel's CI should take, because the injection benches add about 14 minutes of runs a corner set. `make check` runs the four- and eight-input channels' and
sel_decoder8's configurations in the background beside the other cells' own, which spend most of their
time in one-process DRC, LVS and fault runs, runs the tests beside them, prints each log whole and ends
with each configuration's verdict. signoff starts a configuration's benches in the order of its rows, so
the channels' longest benches have the first of their own rows. The long runs are targets of their own, and none of them is run by CI:

| Target | Run |
|---|---|
| `make sim-BENCH CORNER=slow` | one bench at one corner |
| `make crossings` | every bench but offset at the seven crossings of the ranges, configured in sweeps/crossings.toml |
| `make kickback-fold` | the settling bench on the schematic with the switches folded and unfolded |
| `make plots` | the datasheet's plots: the channel at tt, Ron against pad level, the settling step, the loop gain and phase, the output noise density, the supply rejection against frequency, and the layout pictures |
| `make flow`, `make flow8` | the stock OpenROAD flow of the four- and eight-input select registers (`make check` and the flow benches run them too) |
| `make model-ron-sweep`, `make model-thd-sweep` | the model's Ron against level at each corner, and its THD against level and frequency |
| `make thd-transient` | the whole channel's THD transient at tt, at reltol 1e-6 and 1e-7, configured in sweeps/thd.toml and sweeps/thd_tight.toml |
| `make kit-strap` | the strap figure of the kit's analog pad, which is the clamp_strap row's limit |
| `make mismatch-200` | the offset and switching benches with 200 fixed-seed samples at each corner (MISMATCH_CORNERS=tt for one) |
| `make injection-curve` | one switch of the drawn tg_mux4 opened onto 1 pF at eleven levels and every corner, the discrete multiplexers' figure of the datasheet |
| `make crossings8`, `make kickback-fold8`, `make mismatch8-200` | the same runs on the eight-input channel, configured in sweeps/crossings8.toml and signoff/padmux8.toml |

The project needs these tools:

| Tool | Use |
|---|---|
| signoff | the project's sign-off, which runs every bench at every corner, clears the drawn cells in DRC and LVS, and holds each figure to its limit |
| ngspice | every simulation |
| Icarus Verilog (iverilog, vvp) | the select register's testbenches |
| OpenROAD-flow-scripts under FLOW_HOME, with OpenROAD, Yosys and OpenSTA | hardening the select register |
| xschem | netlists of the leaf cells |
| KLayout, as the klayout module of PYTHON_EXE (default /opt/eda/bin/python3) | drawing the cells with the kit's PCells, and the layout pictures |
| IHP SG13G2 kit under PDK_ROOT | devices, models, PCells and the xschem symbols |
| Python 3 with numpy, scipy, pytest and klayout | post scripts of the benches, layout/rules.py and the tests |
| matplotlib | `make plots` only |

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every item that failed is listed in signoff/pending, which `make check` prints. That list holds every
row that is not met yet and every part of the specification that is not built yet. In the last whole run every cell's configuration printed SIGNOFF PASS and padmux SIGNOFF OPEN (its kick-back rows at tt and fast). padmux8 printed SIGNOFF FAIL on its residual row at fast, which has since been put on the list with its figure, so that its configuration reads SIGNOFF OPEN on the same figures. The list
holds the stretch row of pad leakage at 85 C, which is missed in both channels with its best figure given,
the kick-back rows, which the cancellation misses by up to 2.8 fC after three attempts (each with its
best figure), Magic's booking of a false junction on each pad as a tool row, the model's part of the
cancellation, and the power-down and the drawn macro of the architecture, which are not built yet.

## Checks of the project's own

A configuration of kind models does not check that the corners are there, that the blocks are
transistors, or that a figure comes from a simulation. tests/test_netlists.py checks that the
configuration has the tt, slow and fast corners, that every leaf cell holds only the kit's devices
(sg13_hv MOS, rppd, rsil, cap_cmim and cparasitic wire loads), that a drawn cell has no wire load of its own and
every other cell has one, that the routes between cells are loads of the top level, that each switch of
tg_mux4 is folded with its ad, as, pd and ps given, that the top level instantiates only the leaf cells
and uses no m= on them, and that every bench is a deck with an analysis, except the rules command.
tests/test_extracted_fold.py checks that the extracted tg_mux4 and tg_mux8 put exactly the fold's drain
area and perimeter, and the break dummy's drawn junctions, on MUX. Every figure is printed by a deck or by a script that reads the deck's own output or
the drawn GDS, and each script (benches/settle.py, benches/leakage.py, benches/switching.py,
layout/rules.py, benches/thd.py, benches/loop.py, benches/noise_groups.py, benches/sel_decoder_break.py,
benches/injection.py, benches/tg_mux4_injection.py, scripts/unfold.py, the plot scripts) has tests of known answers in tests/. benches/loop.py reads the
loop gain at each input level and takes the phase margin at every unity crossing and the gain margin at
every crossing of the phase through an odd multiple of -180 degrees; its tests hold a three-pole loop to
its exact margins, a loop that a resonance lifts back through unity, a doubled gain, and missing, inverted
and garbled tables. benches/noise_groups.py groups the buffer's devices by their terminals, so that the
extracted buffer, whose devices Magic renumbers, is grouped as its schematic is. The model
bench lists every leaf cell and runs at every corner (tests/test_netlists.py), simulates its blocks
through the netlists that signoff hands it, and stops on any ngspice error or missing figure. Its
equations and its fitting and measuring code are tested on known answers (a white density against
4kTR times the band, the thermal term and the junction formula against hand values, the unfolded
formula against the folded one, a first-order step against its time constants, a known quadratic and a
level-dependent lag against their second harmonics), and so
are the Icarus runner (benches/logic.py) and the reader of the flow's reports (flow/report.py), on
garbled and missing inputs as well. The runner also reads the ports of the flow's final netlist, and a
test holds them to clk, reset, write, select[1:0] and sel[1:0] (select[2:0] and sel[2:0] for the
eight-input register); its gate-level mode is tested on hand-written gate netlists of both registers in
tests/cases/, with and without their reset. The same two testbenches run either width (benches/sel_path.sv
holds the register and the decoder model of each). tests/test_padmux8.py checks that padmux8's netlist
places eight pad chains and the eight-input cells with the four-input route loads, that every eight-input
deck drives eight pads and three select pins, and that the typed-out decks match their scripts.

layout/rules.py measures two of the kit's rules on every drawn cell: the distance of every point of N+
active outside NWell to the nearest substrate tie (LU.b asks for 20 um at most), and the margin of the
space beside wide lines over the rule's width and run. The kit's LU.b flags a merged N+ area only when no
part of it is within reach, and a scratch copy of pad_clamp with a wide Metal1 strap 0.20 um from the
wide ring frame, where 0.22 um is required, passed the kit's DRC deck, while rules.py printed a margin
of -0.02 um. The same script measures two figures that no deck of the kit has: the area of pad-connected
diffusion outside a closed double ring (its own tie ring inside a ring of the other type), and the least
metal cross-section per um of gate width between a primary clamp finger and PAD or a rail, held against
the same figure of the kit's analog pad, which `make kit-strap` measures with the same code.

## Files

| Path | Contents |
|---|---|
| cells/ | xschem leaf cells; sel_decoder.sch, sel_decoder8.sch and tg_mux8.sch are typed out by the scripts of the same names |
| netlist/padmux.spice, netlist/padmux8.spice | the four- and eight-input channels above the leaf cells, with the route loads between cells |
| layout/ | KLayout scripts of the drawn cells, their shared helpers (kit.py, and units.py for the buffer's and the bias mirror's unit devices), the rule script (rules.py) and its measure of the kit's analog pad (kit_strap.py) |
| benches/ | ngspice decks and their post scripts (the switching, injection, break and mux on-resistance decks are typed out by switching_deck.py, injection_deck.py, sel_decoder_break_deck.py and mux_ron_deck.py), and the Icarus testbenches of the select logic with their runner |
| benches/padmux8/ | the eight-input channel's decks under the four-input names; padmux8_decks.py types out those that differ only in the pad count |
| rtl/ | the select registers (sel_register.sv, sel_register8.sv), and the SystemVerilog models of the select decoders that their testbenches use |
| flow/ | the stock flow's configurations (config.mk, config8.mk over common.mk), SDC and script, and the reader of its reports |
| model/ | the Python model of errors and noise, with its block decks |
| signoff/ | the sign-off configurations, the copy of the specification's limits and the pending list |
| sweeps/ | the configurations of the crossings of both channels and of the THD transient, which CI does not run |
| scripts/ | plots, and the unfolded copy of the mux netlist for `make kickback-fold` |
| doc/ | datasheet, design review, design failures and plots |
| tests/ | pytest tests; tests/cases/ holds the inputs written here, the planted faults among them |
