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

Every figure is from a schematic simulation of the whole channel in ngspice, as printed by
`signoff run signoff/padmux.toml` (each bench can be rerun alone with `signoff sim`). No cell is drawn
yet, so the rows that the specification states on the extracted core (settling, ron, pad_leakage) are
judged on the schematic for now. The worst corner is named.

| Row | Bench | Limit | Figure | Worst corner | Status |
|---|---|---|---|---|---|
| function_typical | channel | 5 mV | 0.0038 mV | tt | met |
| function | channel | 5 mV | 0.0056 mV | slow | met |
| supply_current | supply | 20 uA | 15.07 uA | tt | met |
| settling | settling | 10 us | 3.03 us | slow | met (schematic) |
| phase_margin | stability | 55 deg at least | 89.8 deg | fast | met |
| ron | ron | 3000 Ohm | 2286 Ohm | slow | met (schematic) |
| pad_leakage | leakage | 5 nA | 3.90 nA | fast | met (schematic) |
| offset_sigma | offset | 3 mV | 1.70 mV | tt, 30 samples | met |
| noise | noise | 60 uVrms | 12.6 uVrms | slow, 85 C | met |
| switching_charge | switching | 100 fC | 11.0 fC | fast | met |
| switching_glitch | switching | 0.3 V | 0.0405 V | fast | met |
| switching_selection | switching | 0 | 0 | tt, slow and fast alike | met |
| select_high_level | select_input | 0.7 VDD | 0.630 VDD | slow | met |
| select_low_level | select_input | 0.3 VDD at least | 0.403 VDD | slow | met |
| pad_leakage_stretch | leakage | 0.5 nA (stretch) | 3.90 nA | fast, 85 C | missed, gates nothing |
| thd | model | -80 dB (stretch) | none | | model not built |
| model_noise_agreement | model | 15 % | none | | model not built |
| logic_bench, logic_reset | logic | 0 | none | | not built |
| flow_violations, flow_slack_slow, flow_slack_fast | flow | 0, 0 ns, 0 ns | none | | not built |

The figures at every corner, the select input levels and the clamp currents are in the datasheet,
doc/datasheet.rst. The channel bench at tt, with OUT following each selected pad after the supply ramp:

![channel bench at tt](doc/channel_tt.png)

The plot is made by `make plots` (scripts/plot_channel.py) from the channel bench at tt.

## Commands

```
make          # netlists the cells and runs the channel bench at tt
make check    # pytest tests, signoff run on each configuration in signoff/, then signoff/pending
```

Both start from a fresh checkout. `make` stops with a message when a tool, the kit or a netlist is
missing. CI runs .ci/run, which installs the Python packages and then runs `make check`. The long runs
are targets of their own: `make sim-BENCH CORNER=slow` runs one bench at one corner, and `make plots`
redraws the channel plot.

The project needs these tools:

| Tool | Use |
|---|---|
| signoff | the project's sign-off, which runs every bench at every corner and holds each figure to its limit |
| ngspice | every simulation |
| xschem | netlists of the leaf cells |
| IHP SG13G2 kit under PDK_ROOT | devices, models and the xschem symbols |
| Python 3 with numpy, scipy and pytest | post scripts of the benches and the tests |
| matplotlib | `make plots` only |

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every item that failed is listed in signoff/pending, which `make check` prints. That list holds every
row that is not met yet and every part of the specification that is not built yet: the model, the select
register and its flow, the drawn cells, the planted faults, the runs at the crossings of the ranges and
the project's own layout-rule script.

## Checks of the project's own

A configuration of kind models does not check that the corners are there, that the blocks are
transistors, or that a figure comes from a simulation. tests/test_netlists.py checks that the
configuration has the tt, slow and fast corners, that every leaf cell holds only the kit's devices
(sg13_hv MOS, rppd, cap_cmim and cparasitic wire loads) and at least one wire load, that each switch of
tg_mux4 is folded with its ad, as, pd and ps given, that the top level instantiates only the leaf cells
and uses no m= on them, and that every bench is a deck with an analysis. Every figure is printed by a
deck or by a post script that reads the deck's own output, and each post script (benches/settle.py,
benches/leakage.py, benches/switching.py) has tests of known answers in tests/.

## Files

| Path | Contents |
|---|---|
| cells/ | xschem leaf cells; sel_decoder.sch is typed out by sel_decoder.py |
| netlist/padmux.spice | the channel above the leaf cells |
| benches/ | ngspice decks and their post scripts; switching.sp is typed out by switching_deck.py |
| rtl/sel_decoder.sv | SystemVerilog model of the select decoder |
| signoff/ | the sign-off configuration, the copy of the specification's limits and the pending list |
| doc/ | datasheet, design review, design failures and plots |
| tests/ | pytest tests; tests/cases/ holds the inputs written here |
