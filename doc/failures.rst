Design failures
===============

Each entry is a failure met while the channel was built, with its cause and the fix that was made. Runs
up to entry 11 are schematic simulations in ngspice with the kit's models. Entries 12 to 17 were met
while the core was drawn, in the kit's DRC deck, in signoff's LVS or in benches on the extracted core.
Entries 18 to 21 were met in the model's decks, and 22 to 25 in the select register's testbenches and
its flow. Entries 26 to 28 were met in the kit's DRC deck while the pad cells were redrawn with double
rings and strapped clamps. Entries 29 to 32 were met in runs of the buffer while its compensation
was moved to the cascode's source (scratch decks of the stability, supply-rejection and operating-point
benches), 33 to 35 in the model bench, 36 and 37 while the buffer was drawn, 38 to 40 while the
decoder was drawn, 41 to 45 while the eight-input version was built, and 46 to 61 while the
charge-injection cancellation was built (scratch and signoff runs of the injection and break benches,
and whole runs of .ci/run).

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 30

   * - #
     - Failure
     - Cause
     - Fix
   * - 1
     - The whole channel found no DC operating point in mismatch samples of the offset bench (30 of 30
       samples with a 1 um wide rppd gate-line resistor in bias_mirror, 11 of 30 at 2 um).
     - The rppd mismatch model of a narrow resistor gave the operating point search no stable start.
     - bias_mirror has no resistor. The gate line is held by an always-on unit NMOS instead.
   * - 2
     - With the resistor gone, the offset bench still lost its operating point at full supply in one
       sample of 30 (NaN at every node).
     - A DC solution at full supply from a cold start fails for that sample of the kit's rppd.
     - The offset bench ramps VDD from zero and reads OUT and MUX over 80 to 100 us.
   * - 3
     - The first offset cut (input pair 40/1.2 um, load 20/1 um) gave a sigma of 2.21 mV at tt.
     - Both pairs were below the areas that the budget assumed.
     - Input pair 48/1.5 um (72 um2) and load 30/1.5 um (45 um2), for 1.70 mV.
   * - 4
     - The noise bench read the op-amp's thermal noise high and could not name the device noise
       vectors in .control.
     - ngspice counts the channel thermal noise of the kit's hv MOS twice in a device's total, and the
       names of hierarchical noise vectors are not readable from .control.
     - The noise bench sums each device's own noise sources and prints the op-amp's contributions by
       device.
   * - 5
     - The first ron bench printed plausible figures while the select never changed.
     - It set the select from {vdd} inside .control, where the parameter is not defined.
     - The select is changed by alterparam, and Ron is the pad's voltage step divided by that pad's own
       current change.
   * - 6
     - The leakage bench wrote no data file.
     - A let on a new plot replaced the constant vectors of the same name.
     - Each result is first kept in a constant vector of its own name and then copied.
   * - 7
     - A long-channel select input inverter drew 6.7 uA with its pin at VDD/2 and 130 uA at its
       threshold at fast.
     - A plain inverter conducts fully through both devices near its threshold.
     - The decoder's inputs are Schmitt triggers with long devices, 2 to 3 uA with the pin mid-rail.
   * - 8
     - With 10 um long Schmitt inputs, the two bits of a change from code 1 to code 2 arrived 3 ns apart
       and the intermediate channel turned fully on.
     - The slow input stage let code 3 or code 0 be decoded for long enough to turn a switch on.
     - Schmitt devices at 6 um and a slow pull-down in each channel's NAND3 lock. The largest glitch of
       a third channel is now 0.04 V.
   * - 9
     - The channel bench stopped with "insertnumber fails" in its measures.
     - A .meas param line does not work when the analysis runs from .control.
     - The channel bench measures inside .control with meas, vecmax and print.
   * - 10
     - With supply and pads ramping together, one offset sample of 30 at tt and one at slow stopped
       with "timestep too small" at pad 0, with VDD near 0.8 V.
     - Points to the step control of ngspice around the kit's hv MOS models, as in failure 11, rather
       than to the circuit. A step limit of 50 ns cured the tt sample and left the slow one failing.
       Rerun with the present cells and that ramp, sample 19 at tt still stops, at 2.15 us, and all 30
       at slow run. On a copy of the decoder with 2 fF on each Schmitt node, all 30 at tt run. The
       failure moves with the step sequence.
     - The pads are held at 0 V until VDD is up and rise from 10 to 20 us. All 30 samples run at tt,
       slow and fast.
   * - 11
     - The select input bench stopped with "timestep too small" at pad 0 at the instant a slowly swept
       select pin switched a Schmitt input over, at tt or at fast depending on the options.
     - Points to the step control of ngspice around the kit's hv MOS models rather than to the circuit.
       At the failing instant at fast (710.86 us), S0's Schmitt node was falling through its snap while
       pad 0, its protected node, MUX and OUT stood still to within 1 uV. ngspice named pad 0 all the
       same. On copies of the deck, each of three unrelated changes carried the run past that instant:
       no primary clamp on pad 0, an ideal resistor in place of pad 0's rppd, or 10 fF on each Schmitt
       node. 2 fF on each Schmitt node only moved the failure to 2502 us at tt. A step limit, a lower
       abstol or other pad levels had also only moved the failure to another corner or instant.
     - The bench runs with trtol = 1 instead of the default 7, and passes at every corner. The benches
       with 10 ns select edges need no change.
   * - 12
     - The channel bench stopped with "timestep too small" at ff, 3.0 V, -20 C, 17 ns after the first
       select edge (30.0017 us, trouble named at pad 0). The measures that followed failed, and a run cut
       short could still have printed a figure.
     - The step control of ngspice around the kit's hv MOS models, as in failures 10 and 11. The same
       deck ran at the five crossings once the top level carried the route loads, so the failure moves
       with the step sequence.
     - The bench runs with trtol = 1, which completed the failing case in 7 s (a 10 ns step limit also
       did, in 16 s), and prints error_mv only when the transient reached 90 us.
   * - 13
     - DRC of pad_clamp flagged TGO.b at the PMOS tie ring.
     - The active width of the 14-finger PMOS was taken as 14 x 0.98 + 0.16 um instead of the PCell's
       14 x 0.98 + 0.30 um, so the ring's Activ sat 0.24 um from the ThickGateOx edge, where 0.27 um is
       required.
     - The active width is ng x pitch + 0.30 um, which leaves 1 um inside the ring.
   * - 14
     - DRC of tg_mux4 flagged NW.e1 at the ntap ring.
     - The NWell was drawn 0.24 um beyond the ring, as the ntap1 PCell draws its own. Inside ThickGateOx
       the rule asks for 0.62 um.
     - The NWell reaches 0.62 um beyond the ring.
   * - 15
     - DRC of tg_mux4 flagged V1.c1 and M2.c1 at the input bars.
     - The Via1s sat at the middle of the 0.16 um source strips, with less than the 0.05 um end
       enclosure at the bar ends.
     - The vias sit 0.05 um inside the bar ends.
   * - 16
     - After the via arrays of the drawing scripts were shared, LVS of pad_series found the PAD head, a
       drain of each clamp and PROT apart.
     - A box exactly one via wide rounded down to no column at all in floating point, so those columns
       lost every via.
     - The count of the shared array function carries a small term against rounding. The GDS of all three
       cells is equal to the one before the change.
   * - 17
     - Once the pad cells were simulated from their extraction, the select input bench stopped again
       with "timestep too small" at slow, 730 us into the run, with trouble named at the upper internal
       node of S0's Schmitt trigger.
     - The step control of ngspice around the kit's hv MOS models, as in failure 11. On copies of the
       deck at slow, a step limit of 0.1 us, reltol = 1e-5, or the trapezoidal method each completed the
       run, while maxord = 2 did not.
     - The bench runs with reltol = 1e-5 as well as trtol = 1. That deck completed at tt, slow, fast and
       the five crossings (109 s for the seven corners on 4 cores).

   * - 18
     - The model's first kick-back charge read -11.6 fC, against about 130 fC from the settling bench.
     - The deck resampled the source current onto a 5 ns grid (linearize) before integrating it, which
       missed the sub-nanosecond current of the switch edge.
     - The model integrates the raw transient points.
   * - 19
     - The model's buffer deck stopped with "no such plot named noise1".
     - ngspice numbers the noise plots after the AC plots that came before them in the same run.
     - The deck runs .noise first.
   * - 20
     - The model's C(v) sweep printed no values.
     - Vectors of the operating point plot are out of reach once an AC run has made its own plot, and
       `let const.x` updates only a vector that already exists.
     - The result vectors are made in the constants plot before the loop.
   * - 21
     - The model's kick deck stopped with "no such vector i(xdut.vprobe_buffer)".
     - ngspice names a voltage source inside a subcircuit v.xdut.vprobe_buffer.
     - The deck reads the current under that name.
   * - 22
     - The stock flow stopped at the power grid (PDN-0185) with a 40 um core.
     - The platform grid's TopMetal1 straps do not fit in a core that small.
     - The core is 60 um wide in a 100 um die.
   * - 23
     - A second run of the flow kept the results of the first after config.mk changed.
     - The stock flow does not track changes of its configuration.
     - flow/harden.sh clears build/flow before each run, and make reruns it when flow/ or the RTL
       changes. A lock on build/flow.lock keeps two runs in one checkout from clearing each other.
   * - 24
     - A select register clocked on the falling edge passed the logic bench.
     - The inputs were driven and checked on the falling edge, which left half a cycle of slack either
       way.
     - Inputs change a quarter cycle after the rising edge, and the outputs are checked before and after
       every capture edge. The same copy then fails 23 checks.
   * - 25
     - Both corners' slack read 0.0000 ns.
     - OpenSTA's worst_slack_cmd returns seconds, which the report rounded to zero.
     - flow/corner_slack.tcl uses worst_slack -max and -min, which give ns.
   * - 26
     - The redrawn rings failed Cnt.b (12 errors) at their corners.
     - The ptap1 and ntap1 PCells centre their contacts, so for some bar lengths a side bar's first
       contact sat 0.08 um from its end and 0.16 um from the next bar's contacts.
     - The side bars of a ring stop 0.1 um short of each corner, and bare Activ (with pSD and Substrate
       for a ptap ring) closes the ring (layout/kit.py, ring).
   * - 27
     - pad_clamp failed V2.b, V3.b and V4.b (204 errors each).
     - The Metal2 to Metal5 plate that joins the two PAD bars overlapped the NMOS's PAD bar, so two via
       arrays on different grids landed on each other.
     - The plate starts at the bar's top edge, and the NMOS's PAD bar is as wide as the PMOS's.
   * - 28
     - tg_mux4 failed NW.e1 once its PMOS row had an outer P+ ring.
     - The NWell reached only 0.24 um past the ntap ring inside ThickGateOx, where the rule asks 0.62 um.
     - The double ring takes a well margin, 0.62 um in tg_mux4, and ThickGateOx is one box per row.
   * - 29
     - The first cascoded buffer was unstable in unity gain. Its loop gain flattened at 15 to 20 dB from
       100 kHz to 1 MHz and crossed -180 deg at 0.69 MHz with 15 dB of gain left.
     - The cascode gate's PMOS source took its gate from the mirror's diode node N1, which carries half
       the differential signal. VCN, a node of about 1 MOhm, passed that signal on to both cascode gates
       about twenty times larger, which closed a second loop through the cascodes.
     - The PMOS source (MPB) takes its gate from a diode of its own (MPD) fed by one VBN unit (MS3), so
       VCN carries no signal.
   * - 30
     - With one sink unit a side (cascode at 3 uA) the gain margin was 4.2 to 5.5 dB at 12 MHz, and at
       slow the loop crossed unity three times (phase margins 107, 75 and 46 deg).
     - Above the left-half-plane zero of the compensation (near the cascode's gm over Cc) the loop gain
       flattens toward gm1 over the cascode's gm, which sat only 2 to 4 dB under unity.
     - Two sink units a side, so the cascode runs at 4 uA: 8.3 to 8.6 dB of gain margin and one crossing
       at every corner.
   * - 31
     - At the top of the input range at fast the pair's drain sat 0.03 V above its source (two stacked
       1/8 um diodes at 1 uA for VCN), and a later cut (0.5 uA into one 0.3/30 um diode) dropped GBW to
       0.15 MHz at 2.15 V and the supply rejection at fast to 65 dB at 1 kHz.
     - A stack of weakly inverted diodes falls by 0.3 V from slow to fast, while the tail node rises with
       the falling threshold. The second cut halved both the current and the length, which halves the
       diode's overdrive, so VCN fell below what the pair needs.
     - One strongly inverted diode of 0.3/120 um (two 60 um devices in series) at 0.5 uA holds VCN at
       2.70, 2.73 and 2.80 V at slow, tt and fast, so the pair keeps 0.43 V and the cascode 0.53 V across
       them at the top of the range at slow.
   * - 32
     - Supply rejection fell to 47.5 dB at 20 kHz at ss, 3.0 V and 85 C (extracted), under the 50 dB row,
       with the cascode gate's diode of entry 31.
     - A strongly inverted diode's VGS rises with temperature, so VCN reached 2.85 V there, and its 2/4 um
       PMOS source left saturation with 0.15 V across it. VCN then followed VDD at -2 dB.
     - VCN comes from a strong 0.3/40 um diode over a weak 2/2 um one, whose slopes partly cancel, and
       the source is a weakly inverted 6/1 um PMOS mirrored from 12/1 um. VCN stays within 2.54 to 2.82 V
       at the corners and at the crossings run, and the point reads 61.1 dB.
   * - 33
     - The model's settling read 13 % short on the rising and 27 % short on the falling step at tt.
     - Its loop fit had two poles and a zero, which can't follow the complex pole pair near 12 MHz (Q
       about 1) of the new compensation, and pushed the zero to 1.6e15 Hz.
     - The fit takes a pole pair, a third pole and a zero.
   * - 34
     - The falling step settled about 0.3 us later than the model's slew and linear settling gave.
     - X returns from VDD after the sink-limited slew and kicks the cascode gate through the cascodes'
       gate-drain capacitance. VCN recovers in about 0.3 us, and Cc carries its slope to OUT.
     - The model carries the cascode gate's kick and recovery as a term of the falling step.
   * - 35
     - The model refused a buffer whose output sink had been lengthened, and later the extracted buffer
       ("no role for x19").
     - Its role finder required every unit of a group to have one length, and read drain and source as
       written, while the extraction swaps them on some devices.
     - Lengths must agree only where a flicker term needs them, and each device is tried in both
       orientations.
   * - 36
     - The noise bench stopped on the extracted buffer ("RHS ... invalid").
     - It summed each device's contributions by its schematic name, which the extraction renumbers.
     - The deck writes every contribution to a table, and benches/noise_groups.py groups the buffer's
       devices by their terminals.
   * - 37
     - The miller_tenth fault would no longer have been caught once the buffer was drawn.
     - The patch changed only the schematic, while the benches simulate the extraction.
     - The patch changes the schematic and the drawing alike, and its build remakes the GDS.
   * - 38
     - With the decoder drawn, a third channel's enable moved 0.142 V at slow, and 0.372 V in one
       mismatch sample, against the 0.3 V row.
     - EN and ENB lines of different channels ran 0.3 um apart for tens of um, with up to 12.5 fF between
       them.
     - The decoder's router keeps lines of different channels at least two tracks apart.
   * - 39
     - One select bit lagged the other by 2.5 ns at slow (0.75 ns on the schematic), and a third
       channel's enable lifted during two-bit changes.
     - The weakly driven Schmitt output of one bit had more wire and 2.8 fF of coupling to the other
       bit's pin track, so the intermediate code outlasted the lock.
     - Both bits' Schmitt triggers and buffers are drawn alike, and nets of the two bits never take
       adjacent tracks.
   * - 40
     - The drawn decoder's break before make reached 2.94 ns at slow (5.7 ns longest).
     - With all decoders, then all locks, then all gates grouped, the FN and DN tracks ran the length of
       each group.
     - Decode, lock and gate of each channel sit side by side.
   * - 41
     - In the eight-input decoder, a change between the two halves left MUX floating for up to 16.55 ns
       at slow, against 3.49 ns within a half.
     - Each half's shared lock, a NAND4 of 0.3/3 um NMOS over its four ENB, drives four enable gates and
       a track across the 324 um row (about 50 fF), and fell late.
     - The NAND4's NMOS are 1.2/3 um. The longest break is 6.33 ns at slow, the least 3.20 ns.
   * - 42
     - The eight-input decoder's break deck stopped at tt with "trouble with node en4" before its first
       change.
     - The supply was switched on at once, and the operating point of the decoder's locks was not found.
     - The eight-input deck ramps VDD over 100 ns. The four-input deck is unchanged.
   * - 43
     - The eight-input channel found no operating point in the settling, ron and leakage benches at tt
       (every cell extracted), in the psrr bench at ff, 3.0 V and -20 C (every cell as schematic) and in
       the model's capacitance run at fast. gmin stepping, source stepping and the transient start all
       failed with every node at nan, and node sets and looser tolerances did not help.
     - The four-input channel converges at the same points. The solver's default gmin of 1e-12 S across
       the eight-input decoder's and mux's junctions did not lead to a solution, while 1e-15 S does.
     - padmux8's configuration sets gmin to 1e-15 for every simulation. The four-input channel keeps
       the default.
   * - 44
     - One run of the eight-input switching bench took 11 minutes at tt and about 18 at slow, and its
       lost-lock fault ran it again at each corner, which CI could not afford.
     - The deck took the four-input bench's scheme: every directed change in two rounds, 112 select
       edges, each costing about 900 time points.
     - The eight-input deck takes every directed change once, 56 edges, with the old pad low or high
       by the codes' parity, so that every channel still turns on and off with its pad at each end, and
       benches/switching.py holds each run to that coverage.
   * - 45
     - The eight-input decoder's break deck took about 20 minutes a run at slow.
     - Its fixed 0.1 ns step over 22.4 us of 112 slots.
     - The deck takes the switching deck's 56 slots and keeps the 0.1 ns step only for 40 ns from each
       select edge, by a breakpoint grid, with up to 2 ns elsewhere. A run still takes 730 s at slow, so
       the decoder's lost lock is planted in padmux8's configuration rather than in the decoder's own.
   * - 46
     - The eight-input injection bench took about 35 s a select change at slow, so that one run of its
       120 changes would have taken about 70 minutes (stopped after 24.5).
     - The four-input deck's settings (reltol 1e-5, a 0.2 ns breakpoint grid for 60 ns from each edge, a
       100 ns largest step). On the extracted channel every grid point forces a run of small steps.
     - The eight-input deck runs at reltol 1e-4 with no grid and a 1 us largest step, about 6 s a change.
       Against reltol 1e-5 with the grid it reads MUX within 0.6 %, OUT within 2 % and the new source's
       charge 2 % low at slow.
   * - 47
     - OUT moved 4.0 to 4.4 mV on a change between pads at one level in the uncancelled four-input
       channel, and 5.4 to 6.5 mV with eight inputs, against the plan's 1.1 mV.
     - The plan took OUT to follow MUX at the buffer's unity-gain bandwidth during the break. The break's
       30 mV, few-ns pulse on MUX instead sets the buffer ringing at about 9 MHz for about 300 ns (tt,
       2.15 V, code 3 to 2: +3.97 mV 30 ns after the break). The same holds at reltol 1e-6.
     - The OUT rows are set from the measured figures (half of the uncancelled worst), not from the plan.
   * - 48
     - With NONE added to the decoder's break bench, the lost-lock fault gave no break figure and the
       fault check failed.
     - The bench's script stopped with an error when NONE did not span a break, which a lost lock never
       has.
     - A break that NONE misses is counted (none_missed) and never voids the break figure. The lost lock
       reads -2.05 ns.
   * - 49
     - NONE of the eight-input decoder, taken as a NOR2 of the two halves' shared lock gates, rose 3.2 to
       6.0 ns after the last ENB at tt, after the new channel conducted on some changes, and lengthened
       the break by 12 %.
     - The shared lock gates are slow by design (long series NMOS), and they carried the extra load.
     - NONE and NONEB come from a NOR4 of each half's EN, a NAND2 and an inverter of their own, 0.40 ns
       after the last ENB at tt.
   * - 50
     - A 6 um PMOS in the eight-input decoder's NONE inverter grew the cell from 10286 to 11150 um2.
     - The PMOS row is as tall as its widest device.
     - The inverter keeps a 3 um PMOS. Two 3 um devices in parallel gave 0.406 ns against 0.400 ns.
   * - 51
     - A CI run of the eight-input channel's last state failed in make signoff after 29.5 minutes, and the
       tail of its output showed only the last configurations' logs, all passed, so the failed one was
       not known. A later whole run of the same commit passed.
     - The logs were printed whole in the order of the configurations, and nothing summed them up at the
       end. The model's block runs also had a time-out of 900 s of their own, which a busy machine
       brings nearer (the eight-input capacitance run took 505 s at slow in a loaded run).
     - On a failure .ci/run ends with every configuration's verdict line and failed items, then the open
       items. The model's block runs have no time-out of their own, because the bench's bounds them.
   * - 52
     - padmux8's lost-lock fault ran the whole eight-input switching bench again at every corner, about
       10 minutes, which with the injection benches would have taken CI past 30 minutes.
     - The fault was caught by the switching_overlap row, whose bench takes every one of 56 changes.
     - A short deck takes the eight changes between the halves (every channel off and on once), with its
       own overlap row. The lost lock reads 467 fC there at tt, and a run takes 81 s at slow.
   * - 53
     - The kick-back charge of the 1.15 to 2.15 V change rose with the cancellation, against rows that hold
       it to the uncancelled channel's figure at each corner: 119.66, 120.25 and 119.14 fC at tt, slow and
       fast against 118.47, 120.06 and 116.08 fC (settling bench, every cell extracted), and 131.48
       against 130.67 fC in padmux8 at tt.
     - The break dummy and its far end's wiring add about 1 fF to MUX, and 1 fF costs 0.99 fC at fast. With
       the whole break structure deleted from the extracted netlist the kick still reads 116.92 fC at fast.
       The settling bench reads the kick at reltol 1e-4, where it moves by 2.5 to 3 fC against 1e-5
       (116.09 against 118.92 fC for the uncancelled channel at fast), more than the rows' margins. At
       1e-5 the cancelled channel is 0.39 fC above the uncancelled at tt and 1.66 fC at fast.
     - Three layout attempts, each run at fast: an rsil against each dummy's far end so that muxb has no
       run (119.29 fC), the same with a 0.21 um MUX strip (119.06 fC), and one rsil on the NMOS side with a
       narrow bridge at Metal2's least space from MUX (118.90 fC, 118.89 before its DRC fix). The last is
       drawn, with 119.42 and 120.04 fC at tt and slow. The rows stay on signoff/pending with these best
       figures.
   * - 54
     - An rsil inside the PMOS well failed NBL.b, and a 0.4 um gap between the break dummy's row and the
       switches failed pSD.b.
     - The rsil's RES layer cuts a 0.5 um hole in the buried layer that the kit's deck derives from NWell,
       under the 1.5 um notch rule, and the two rows' pSD regions left a notch under 0.31 um.
     - One rsil on the NMOS side, and the usual 0.8 um row gap.
   * - 55
     - A 0.2 um via pad on the break dummy's far end failed V1.c, V1.c1 and M1.b, and the rsil sat 0.15 um
       from the gate poly (Gat.b).
     - The pad was drawn at the via's own size, and the rsil was placed against the dummy.
     - A 0.21 um pad merged into the rsil's head Metal1, and the rsil 0.19 um from the gate.
   * - 56
     - A break dummy at half the switch's width and at its length added 13 % to C_MUX (4.3 fF on the
       schematic).
     - Its junctions and overlaps on MUX grow with its width, while its channel charge grows with W L.
     - A long-channel break dummy of about a third of the switch's W L (0.35/1.2 um NMOS and 0.77/1.1 um
       PMOS).
   * - 57
     - The extracted PMOS break dummy had as = 7.49 pm2 and ps = 73.8 um, the MUX net's Metal1 area, which
       put the extracted C_MUX at 41.4 fF against 35.2 fF.
     - Magic books a net's whole Metal1 area as the junction of a device whose two ends share that net.
     - Each break dummy's far end is a net of its own, MUXB, joined to MUX by one rsil in the NMOS row. An
       rsil in the PMOS well is not recognised by the kit's deck and notches the buried layer (NBL.b).
   * - 58
     - Dummy rows placed between the switch rows lengthened the MUX strip by 0.8 fF, extracted.
     - The strip had to pass every dummy row.
     - The dummy rows lie beyond the switch rows, so the MUX strip passes none of them.
   * - 59
     - Dummy sizes fitted on a scratch decoder over-cancelled on the drawn channel: -10.85 mV of residual
       and 2.79 fC from a source.
     - The drawn decoder's enable edges are slower, so the pad side takes more of the switch's charge.
     - The sizes were fitted again on the extracted channel.
   * - 60
     - The four-input channel's dummy sizes left 10.12 mV of residual in padmux8 at tt, against 7.34 mV.
     - The eight-input decoder's NONE comes later and its edges are slower.
     - tg_mux8 has its own sizes: a 2.3 um pad-side NMOS dummy and a break dummy of 0.3/1.02 um NMOS and
       0.93/1.1 um PMOS (5.93, 6.62 and 6.94 mV at tt, slow and fast).
   * - 61
     - After the break structure was redrawn for the kick-back (entry 53), padmux8's residual at fast read
       7.52 mV against its 7.34 mV row, from 6.94 mV before the redraw (last whole run, every cell
       extracted; 6.45 and 6.38 mV at tt and slow).
     - Not run down. The redraw changed MUX's wiring beside the break dummy (the far ends' bridge at
       Metal2's least space from MUX's, a narrower MUX strip), and tg_mux8's break dummy had been sized on
       the earlier drawing. The eight-input injection bench was not run on the redrawn cell before the
       whole run.
     - None yet. The row stands on signoff/pending with its figure; the break dummy of tg_mux8 is to be
       sized again on the redrawn cell.
