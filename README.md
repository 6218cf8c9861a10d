# fullswing-padmux

fullswing-padmux is a four-to-one analog input channel for a battery-powered audio codec on IHP SG13G2.
Four ESD-protected pads pass through a transmission-gate multiplexer of folded switches into a
Miller-compensated unity-gain buffer, which drives the codec's 5 pF sampling capacitor. The channel runs
from 3.0 to 3.6 V over -20 to 85 C and draws 15 uA at typical. All of it is the kit's sg13_hv MOS, rppd
and cap_cmim devices.

```
PAD0 ──┬── rppd ──┬── TG0 (folded) ──┐
   pad_clamp   pad_series            │
PAD1 … PAD3 (same)          TG1..TG3 ├── MUX ──(+)buffer_opamp──┬── OUT ── 5 pF
                                     │           (-)────────────┘
S0, S1 ── sel_decoder ── EN0..3, ENB0..3 ──┘     VBN
IBIAS (1 uA in) ── bias_mirror ─────────────────┘
```

## Results

Every figure is printed by `signoff run signoff/padmux.toml`, which simulates the whole channel in
ngspice (each bench can be rerun alone with `make sim-BENCH CORNER=...`). The drawn core (pad_clamp,
pad_series, tg_mux4) is simulated from its Magic extraction, and the select decoder, the buffer and the
bias mirror from their schematics. The model, logic and flow rows come from the Python model under
model/, the Icarus testbenches of the select register and the kit's stock OpenROAD flow, which the same
command runs. The Netlist column says which netlist each row bears on. The worst corner is named.

| Row | Bench | Limit | Figure | Worst corner | Netlist | Status |
|---|---|---|---|---|---|---|
| function_typical | channel | 5 mV | 0.0038 mV | tt | extracted core | met |
| function | channel | 5 mV | 0.0056 mV | slow | extracted core | met |
| supply_current | supply | 20 uA | 15.07 uA | tt | extracted core | met |
| settling | settling | 10 us | 3.03 us | slow | extracted core | met |
| phase_margin | stability | 55 deg at least | 89.8 deg | fast | schematic | met |
| ron | ron | 3000 Ohm | 2286 Ohm | slow | extracted core | met |
| pad_leakage | leakage | 5 nA | 2.33 nA | fast | extracted core | met |
| offset_sigma | offset | 3 mV | 1.16 mV | tt, 30 samples | extracted core | met |
| noise | noise | 60 uVrms | 12.6 uVrms | slow, 85 C | extracted core | met |
| switching_charge | switching | 100 fC | 8.6 fC | fast | extracted core | met |
| switching_glitch | switching | 0.3 V | 0.040 V | fast | extracted core | met |
| switching_overlap | switching | 1 fC | 0 fC | tt, slow and fast alike | extracted core | met |
| switching_selection | switching | 0 | 0 | tt, slow and fast alike | extracted core | met |
| switching_overlap_mismatch, switching_selection_mismatch | switching | 1 fC, 0 | 0 fC, 0 | tt, 10 samples | extracted core | met |
| offset_sigma_slow, offset_sigma_fast | offset | 3 mV | 1.15 mV, 1.16 mV | 30 samples each | extracted core | met |
| select_high_level | select_input | 0.7 VDD | 0.630 VDD | slow | extracted core | met |
| select_low_level | select_input | 0.3 VDD at least | 0.403 VDD | slow | extracted core | met |
| latchup_reach | rules | 20 um | 8.01 um | pad_clamp | drawn GDS | met |
| wide_line_space | rules | 0 um at least | 0.04 um | pad_clamp | drawn GDS | met |
| pad_guard_rings | rules | 0 um2 | 0 um2 | every drawn cell | drawn GDS | met |
| clamp_strap | rules | 0.02244 um2/um at least | 0.0438 um2/um | pad_clamp | drawn GDS | met |
| pad_leakage_stretch | leakage | 0.5 nA (stretch) | 2.33 nA | fast, 85 C | extracted core | missed, gates nothing |
| model_noise_agreement | model | 15 % | 1.35 % | fast | model against extracted core | met |
| thd | model | -80 dB (stretch) | -97.9 dB | fast | model of extracted core | met, gates nothing |
| clamp_low_total, clamp_high_total | clamp | 1 mA at least (stretch) | 4.37 mA, 9.73 mA | slow | extracted pad_clamp | met, gates nothing |
| clamp_nmos_channel, clamp_pmos_channel | clamp | 1 mA at least (stretch) | 3.17 mA, 5.38 mA | fast, slow | schematic copies of the clamp devices | met, gates nothing |
| logic_bench, logic_reset | logic | 0, 0 | 0, 0 | once | RTL in Icarus | met |
| flow_violations | flow | 0 | 0 | once | routed standard cells | met |
| flow_slack_slow, flow_slack_fast | flow | 0 ns at least | 0.39 ns, 0.14 ns (hold) | slow, fast | routed standard cells | met |
| gate_failures | flow | 0 | 0 | once | final netlist in Icarus | met |

The same run applies five planted faults, each a patch in tests/cases/ whose first lines say that it is
a deliberate test bug, and each is caught by its row:

| Fault | Slip | Caught by |
|---|---|---|
| lock_lost | the decoder's lock of the other channels left out | switching_overlap (16.0 to 24.2 fC) |
| miller_tenth | the Miller capacitor typed at a tenth of its width | phase_margin (19.0 to 28.5 deg); the model's settle_us falls from 2.69 to 0.99 us at tt |
| open_drain | the drain stub of channel 0's NMOS switch left out of the layout | ron (1.79 MOhm), and LVS in tg_mux4's own configuration |
| outer_ring_left_out | the NMOS clamp's outer NWell ring left out of pad_clamp's layout | pad_guard_rings (16.72 um2) |
| dropped_reset | the select register's reset branch dropped | logic_reset (26 unknown or wrong outputs) |

The drawn cells have configurations of their own, each of kind analog with one row on that cell alone,
and each prints SIGNOFF PASS (DRC clean, LVS matched, row met on the extraction):

| Cell | Row | Limit | Figure | Corner | Area |
|---|---|---|---|---|---|
| pad_clamp | clamp_leakage | 5 nA | 1.91 nA | fast | 1418.8 um2 |
| pad_series | series_resistance | 590 Ohm | 538.9 Ohm | slow | 669.1 um2 |
| tg_mux4 | switch_ron | 1900 Ohm | 1746.9 Ohm | slow | 496.5 um2 |

The figures at every corner, the crossings of the ranges, the kick-back charge and what the fold saves,
the select input levels and the clamp currents are in the datasheet under doc/. The channel
bench at tt, with OUT following each selected pad after the supply ramp:

![channel bench at tt](doc/channel_tt.png)

The plot is made by `make plots` (scripts/plot_channel.py) from the channel bench at tt, which also draws
the layout pictures in doc/.

## Commands

```
make          # netlists the cells, draws the core and runs the channel bench at tt
make check    # extraction of tg_mux4, the select register's flow, pytest tests, signoff run on each configuration in signoff/, then signoff/pending
```

Both start from a fresh checkout. `make` stops with a message when a tool, the kit or a netlist is
missing. CI runs .ci/run, which installs the Python packages and then runs `make check`. The long runs
are targets of their own, and none of them is run by CI:

| Target | Run |
|---|---|
| `make sim-BENCH CORNER=slow` | one bench at one corner |
| `make crossings` | every bench but offset at the five crossings of the ranges, configured in sweeps/crossings.toml |
| `make kickback-fold` | the settling bench on the schematic with the switches folded and unfolded |
| `make plots` | the datasheet's plots: the channel at tt, Ron against pad level, the settling step, the loop gain and phase, the output noise density, and the layout pictures |
| `make flow` | the stock OpenROAD flow of the select register (`make check` and the flow bench run it too) |
| `make model-ron-sweep`, `make model-thd-sweep` | the model's Ron against level at each corner, and its THD against level and frequency |
| `make thd-transient` | the whole channel's THD transient at tt, at reltol 1e-6 and 1e-7, configured in sweeps/thd.toml and sweeps/thd_tight.toml |
| `make kit-strap` | the strap figure of the kit's analog pad, which is the clamp_strap row's limit |

The project needs these tools:

| Tool | Use |
|---|---|
| signoff | the project's sign-off, which runs every bench at every corner, clears the drawn cells in DRC and LVS, and holds each figure to its limit |
| ngspice | every simulation |
| Icarus Verilog (iverilog, vvp) | the select register's testbenches |
| OpenROAD-flow-scripts under FLOW_HOME, with OpenROAD, Yosys and OpenSTA | hardening the select register |
| xschem | netlists of the leaf cells |
| KLayout, as the klayout module of PYTHON_EXE (default /opt/eda/bin/python3) | drawing the core with the kit's PCells, and the layout pictures |
| IHP SG13G2 kit under PDK_ROOT | devices, models, PCells and the xschem symbols |
| Python 3 with numpy, scipy, pytest and klayout | post scripts of the benches, layout/rules.py and the tests |
| matplotlib | `make plots` only |

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every item that failed is listed in signoff/pending, which `make check` prints. That list holds every
row that is not met yet and every part of the specification that is not built yet. In the last whole
run every configuration printed SIGNOFF PASS, and the list holds only the stretch row of pad leakage at
85 C, which is missed with its best figure given.

## Checks of the project's own

A configuration of kind models does not check that the corners are there, that the blocks are
transistors, or that a figure comes from a simulation. tests/test_netlists.py checks that the
configuration has the tt, slow and fast corners, that every leaf cell holds only the kit's devices
(sg13_hv MOS, rppd, cap_cmim and cparasitic wire loads), that a drawn cell has no wire load of its own and
every other cell has one, that the routes between cells are loads of the top level, that each switch of
tg_mux4 is folded with its ad, as, pd and ps given, that the top level instantiates only the leaf cells
and uses no m= on them, and that every bench is a deck with an analysis, except the rules command.
tests/test_extracted_fold.py checks that the extracted tg_mux4 puts exactly the fold's drain area and
perimeter on MUX. Every figure is printed by a deck or by a script that reads the deck's own output or
the drawn GDS, and each script (benches/settle.py, benches/leakage.py, benches/switching.py,
layout/rules.py, benches/thd.py, scripts/unfold.py, the plot scripts) has tests of known answers in tests/. The model
bench lists every leaf cell and runs at every corner (tests/test_netlists.py), simulates its blocks
through the netlists that signoff hands it, and stops on any ngspice error or missing figure. Its
equations and its fitting and measuring code are tested on known answers (a white density against
4kTR times the band, the thermal term and the junction formula against hand values, the unfolded
formula against the folded one, a first-order step against its time constants, a known quadratic and a
level-dependent lag against their second harmonics), and so
are the Icarus runner (benches/logic.py) and the reader of the flow's reports (flow/report.py), on
garbled and missing inputs as well. The runner also reads the ports of the flow's final netlist, and a
test holds them to clk, reset, write, select[1:0] and sel[1:0]; its gate-level mode is tested on a
hand-written gate netlist of the register in tests/cases/, with and without its reset.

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
| cells/ | xschem leaf cells; sel_decoder.sch is typed out by sel_decoder.py |
| netlist/padmux.spice | the channel above the leaf cells, with the route loads between cells |
| layout/ | KLayout scripts of the drawn cells, their shared helpers (kit.py), the rule script (rules.py) and its measure of the kit's analog pad (kit_strap.py) |
| benches/ | ngspice decks and their post scripts (switching.sp is typed out by switching_deck.py), and the Icarus testbenches of the select logic with their runner |
| rtl/ | the select register (sel_register.sv), and the SystemVerilog model of the select decoder that its testbenches use |
| flow/ | the stock flow's configuration, SDC and script, and the reader of its reports |
| model/ | the Python model of errors and noise, with its block decks |
| signoff/ | the sign-off configurations, the copy of the specification's limits and the pending list |
| sweeps/ | the configuration of the crossings, which CI does not run |
| scripts/ | plots, and the unfolded copy of the mux netlist for `make kickback-fold` |
| doc/ | datasheet, design review, design failures and plots |
| tests/ | pytest tests; tests/cases/ holds the inputs written here, the planted faults among them |
