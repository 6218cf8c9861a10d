Design review
=============

The plan of the channel was reviewed before design work by reading it against the specification and the
locked limits. Each case below was worked through from the kit's model cards, and the plan was changed
where it failed. No limit was eased. The last column names the bench, row or test that covers the case.
What those runs showed on the schematic follows the table.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - A 1.2 V select register driving S0 and S1 directly gives the decoder's input NMOS about 0.45 V of
       overdrive, so codes 1 to 3 read as 0, and each pin draws about 13 uA of crowbar current.
     - high
     - S0 and S1 are full-swing VDD-level pins. The codec's level shifters sit between its 1.2 V register
       and the pins. The datasheet gives the input levels and the crowbar current of a pin held mid-rail.
     - channel and supply benches (select at VDD levels); select_input bench (rows select_high_level and
       select_low_level)
   * - 2
     - A gate-tied PMOS clamp sized for 20 mA of forward current (600 to 1000 um) leaks 4 to 8 nA of GIDL
       at fast and 85 C with the pad at 0.3 V. A longer L does not help.
     - high
     - Clamp widths follow the kit's analog pad (NMOS 88 um, PMOS 266 um at 0.6 um). GIDL bounds the PMOS
       width, and the leakage budget carries a GIDL line.
     - leakage bench (row pad_leakage, figure gidl_na), both channel states
   * - 3
     - With a 5 pF Miller capacitor the GBW is 1.5 to 1.7 MHz and the margin at fast is 46 to 54 degrees,
       because Rz is low (bcs) and 1/gm6 high (hot).
     - medium
     - Cc of about 8 pF keeps GBW near 1 MHz. The second stage runs at 10 uA with gm6 of at least 90 uS.
       Rz places the zero near 2 GBW in the left half plane.
     - stability bench (row phase_margin) at every corner; Rz sweep and ss cold with bcs capacitors
       outside CI
   * - 4
     - From a 0.3 V pad to a 3.0 V pad, the old NMOS still conducts while the new PMOS has turned on, so a
       delay-based break before make fails. A two-bit change passes through code 0.
     - medium
     - Each channel turns on only once the other three ENB outputs are high (feedback, not delay).
     - switching bench (rows switching_charge and switching_glitch) at every corner, VDD ramp first
   * - 5
     - The pad current changes sign over 0.3 to 3.0 V, so a signed maximum misses a leak at one end.
     - medium
     - pad_na is the largest magnitude of each pad's current, both channel states, both range ends, the other
       pads at the opposite end.
     - leakage bench; tests/test_leakage.py
   * - 6
     - Above IMAX per finger the kit's junction model turns linear, so the forward current of one clamp width
       depends tenfold on its finger count.
     - medium
     - Clamps are sized by channel current in the on mode and by the kit pad's widths. Schematic and layout
       use the same finger count. Forward currents carry the IMAX caveat.
     - clamp bench at every corner; 2 against 20 fingers outside CI
   * - 7
     - In the hv NMOS the threshold rises at short L, so a longer clamp leaks more (3.6 nA instead of 0.2 nA
       at 1000 um, 2 um long).
     - medium
     - The NMOS clamp stays at 0.6 um and is never lengthened. Width sets its leakage.
     - leakage bench; L of 0.45, 0.6 and 2 um outside CI
   * - 8
     - 1 mV on 2.15 V is below ngspice's default reltol, so the settled time moves with the time step.
     - medium
     - Benches read to 1 mV run at reltol 1e-4 and vntol 1e-7.
     - settling, channel and offset benches; settling once at reltol 1e-5 outside CI
   * - 9
     - With Cc = CL = 5 pF an 8 uA sink equals Itail(1 + CL/Cc), so the falling edge is sink-limited at fast.
     - low
     - 10 uA sink and Cc of about 8 pF (6.5 uA needed).
     - settling bench, rising and falling, at fast
   * - 10
     - The zero-offset ratio ties gm3 to gm6, so gm3/gm1 is about 0.7 and the op-amp's thermal noise
       exceeds a 5 uVrms budget line.
     - low
     - The thermal line is 6 uVrms, with the mirror at W L of at least 20 um2.
     - noise bench at 85 C with per-device contributions

Cases that held: the supply split of 15 uA, the buffer's input range at slow and cold, output headroom,
switch Ron with no dead zone at mid-range, rppd near 585 Ohm at wcs and -20 C, a settling total of 4 to 6 us,
offset sigma near 1.9 mV, noise of 15 to 41 uVrms, the fold's ad and pd (equal to the kit's own ng = 2
values), power-up with a late reference, and a CI time of 15 to 20 minutes on 8 cores.

Two limits have no row because they lie outside the specification's ranges. While VDD is below about
VTN + abs(VTP) at power-up, the PMOS switches conduct and tie the pads together. An unselected pad beyond a
rail forward-biases its off PMOS switch through PROT and disturbs the selected channel.

Results of the covering runs
----------------------------

Every figure below is from a schematic simulation. Figures of the benches come from `signoff sim` runs of
that bench at the named corner, which are the runs that CI repeats. The runs marked as outside CI were
made once on scratch copies of a bench or a cell, and are not part of the project's make targets.

.. list-table::
   :header-rows: 1
   :widths: 4 40 56

   * - #
     - Run
     - Result
   * - 1
     - select_input bench at tt, slow and fast
     - A rising pin is read as 1 at 0.62, 0.63 and 0.61 of VDD and a falling pin as 0 at 0.41, 0.40 and
       0.41 of VDD. A pin held at VDD/2 draws 2.9, 2.0 and 3.7 uA from below and 1.9, 1.3 and 2.5 uA from
       above, and at most 5.2, 4.3 and 5.9 uA anywhere on its sweep.
   * - 2
     - leakage bench at fast
     - pad_na is 3.90 nA (PAD0 at 0.3 V with its channel on). The primary PMOS clamp alone leaks
       3.26 nA, of which 1.80 nA is GIDL. The budget's PMOS line left out 1.4 nA of subthreshold
       current, and the row is still met.
   * - 3
     - stability bench at tt, slow and fast; Rz from 6.9 to 14.1 kOhm at fast and ss cold with bcs
       capacitors, outside CI
     - Phase margin 99.7, 110.3 and 89.8 degrees at GBW of 1.13, 1.32 and 1.01 MHz, DC gain 101 dB.
       Over the Rz sweep at fast the margin rises from 73 to 90 degrees. At ss and -20 C with bcs
       capacitors it is 106 degrees at 1.58 MHz.
   * - 4
     - switching bench at tt, slow and fast; the same deck with the lock removed from a scratch copy of
       sel_decoder, and on a four times finer time grid, at tt, outside CI
     - through_fc 10.6, 10.5 and 11.0 fC, glitch_v 0.0382, 0.0365 and 0.0405 V, no wrong selection.
       Without the lock the charge grows by 30 to 51 fC and a third channel's enable moves by 3 V. The
       finer grid gives the same figures.
   * - 5
     - tests/test_leakage.py; leakage bench at fast
     - The worst pad current is taken by magnitude, so a negative leak at either end is found (tested in
       both orders).
   * - 6
     - clamp bench at tt, slow and fast; the clamp devices drawn with 2 and with 20 fingers of the same
       total width at tt, outside CI
     - At 1 V beyond the rail the NMOS clamp carries 3.2 to 3.3 mA of channel current and 3.7 to
       4.2 mA in total, and the PMOS clamp 5.4 to 5.5 mA and 6.7 to 8.2 mA. With 2 and 20 fingers the
       channel currents agree within 5 %, but the totals do not (NMOS 4.7 and 3.6 mA, PMOS 10.8 and
       7.0 mA, 2 fingers first), so the junction share of a total depends on the finger count as the
       case said.
   * - 7
     - NMOS clamp alone at fast with L of 0.45, 0.6 and 2 um, outside CI
     - With the pad at 3.0 V it leaks 1.25, 0.22 and 0.14 nA, and at 0.3 V 0.40, 0.10 and 0.12 nA. The
       kit's models do not show the longer device leaking more at these lengths, so the case is not
       reproduced. The clamp stays at 0.6 um as planned.
   * - 8
     - settling bench at tt with reltol 1e-5 instead of 1e-4, outside CI
     - 2.7297 us against 2.7296 us, so the settled time does not move with the tolerance.
   * - 9
     - settling bench at tt, slow and fast
     - Rising and falling steps settle in 2.69 and 2.73, 2.97 and 3.03, 2.42 and 2.42 us, so the falling
       step is not slower at fast.
   * - 10
     - noise bench at tt, slow and fast, at 85 C
     - 12.1, 12.6 and 11.7 uVrms. At tt the op-amp gives 12.1 uVrms, of which 4.0 is thermal and 11.1
       flicker, and its input pair 7.2 uVrms a device.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The specification asks for a script of the project's own that measures the kit's latch-up rule LU.b
       and the wide-metal spacings on the drawn cells, in addition to the kit's decks. The plan wrote none,
       so the item could never leave the pending list.
     - medium
     - layout/rules.py measures both on every drawn cell. Its lu_b_um is the distance of every point of
       N+ active outside NWell to the nearest substrate tie, which the kit's LU.b does not measure (the
       deck flags a merged N+ area only when no part of it lies within reach). A cell with no N+ area or
       no wide line fails, so a script reading the wrong layers can't pass.
     - rules bench (rows lu_b and wide_space); tests/test_rules.py

Review of the landed channel
----------------------------

The channel as landed on the schematic was read again at a design review, and each case below was shown
on a scratch copy of the project. The fixes are in the benches and their post scripts.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 11
     - The settling row passes a channel that never switches. With the decoder's S0 on VSS in a copy of
       padmux.spice the function rows miss by 350 mV, but settle.py printed settle_us = 0, because its
       final value was OUT's own mean and a flat OUT is settled.
     - medium
     - The final value of each slot must lie within 1 mV of the selected source, and OUT must move by at
       least 0.9 V after each edge, or settle.py fails. The same copy now fails the settling row with
       "OUT ends at 1.1500 V ..., not at the selected source's 2.1500 V".
     - tests/test_settle.py (flat output, wrong final value, small step); settling bench
   * - 12
     - switching_charge can't see a lost break before make. With the lock gates of the decoder on VSS,
       through_fc only goes from 10.4 to 39.1 fC at tt against 100 fC, because the net integral mixes
       injection of both signs with the overlap current.
     - medium
     - A row of its own, switching_overlap, integrates the old pad's current only while the old and the new
       channel both have 0.3 V of gate drive past their ends. It reads 0 fC with the lock and 31.2 fC
       without it at tt, against 1 fC. The lock-lost copy is the planted circuit fault lock_lost.
     - switching bench (rows switching_overlap and switching_overlap_mismatch); fault lock_lost;
       tests/test_switching.py
   * - 13
     - The channel bench aborted at ff, 3.0 V, -20 C with "timestep too small" 17 ns after the first
       select edge, and a run cut short could print a figure.
     - medium
     - The channel bench runs with trtol = 1 and prints error_mv only when the transient reached its end.
     - make crossings (every bench completes at each crossing); Design failures, entry 12
   * - 14
     - A 1.15 to 2.15 V switch delivers about 133 fC into the new source at tt, most of it the buffer's
       input pair while OUT slews, and the fold saves only about 5 fC of it. A model that takes the MUX
       charge from tg_mux4 alone reads the kick-back about three times low.
     - medium
     - The settling bench, which makes exactly that switch, prints kick_fc for the whole channel at every
       corner, and make kickback-fold runs it on the schematic with the switches folded and unfolded. The
       datasheet states the saving (4.5 to 5.4 fC).
     - settling bench (kick_fc); make kickback-fold

Review of the drawn core
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 15
     - Extraction can undo the fold. Magic gives a shared diffusion's whole area to the first terminal that
       reaches it, and the kit's hv MOS recomputes all four junctions of a device whose as is zero, so a
       switch's second finger could carry a recomputed drain on MUX.
     - high
     - A test sums the drain area and perimeter that the extracted tg_mux4 puts on MUX. In the drawn cell
       Magic splits each shared drain evenly between the two fingers and gives no device as = 0, so the
       sums equal the drawn fold (6.84 pm2 and 42.08 um). The fold's saving is still stated from the
       schematic, because an unfolded copy can't be run against the layout key.
     - tests/test_extracted_fold.py; make kickback-fold
   * - 16
     - Dropping tg_mux4's wire loads also drops the MUX route to the buffer and the pad routes (20 fF and
       4 x 5 fF), which lie between cells and which no extraction carries.
     - medium
     - The routes between cells are cparasitic loads in padmux.spice. A drawn cell drops only the loads of
       its inner wiring.
     - tests/test_netlists.py (route loads at the top level, none inside a drawn cell); settling bench
       (kick_fc)
   * - 17
     - The reset test can't see an unknown output. The decoder model wrote en = 0000 and then en[code] = 1,
       which is skipped for an unknown code, so a register with no reset gave en = 0000, enb = 1111 and no
       unknown output.
     - medium
     - The decoder model is written as gates and passes an unknown code through as unknown enables. The
       reset test checks the register's state and EN = 0001, ENB = 1110 after each reset edge. With the
       reset dropped it counts 26 unknown or wrong bits.
     - logic bench (row logic_reset); fault dropped_reset; tests/test_logic.py
   * - 18
     - A layout fault aimed at lu_b_um can't be a slip. By the review's estimate, a tie ring left open on
       one side still keeps every N+ point of these cells within about 12 um of a tie, and only moving every
       tie away fails, which is a weakened layout. The cells as first drawn measured 5.07 um at worst with
       closed rings, and 8.01 um with the double rings.
     - medium
     - lu_b_um is proven by its unit tests. The planted layout fault is a wiring slip, the drain stub of
       channel 0's NMOS left out, which LVS in tg_mux4's own configuration and the ron row catch (a
       short of IN0 to MUX was tried first, but a shorted port stops the extraction, so no row can
       measure it).
     - tests/test_rules.py; fault open_drain in signoff/tg_mux4.toml and signoff/padmux.toml
   * - 19
     - A circuit fault meant to move a figure of the model can move none. With Cc at a tenth the phase
       margin fails, but noise_error_pct compares two runs of the same faulty buffer, and thd_db holds no
       Cc.
     - low
     - The model prints its own noise_uvrms, settle_us, kick_fc and ron_ohm. The planted fault is the
       Miller capacitor typed at a tenth of its width, which the phase_margin row catches (19.0 to 28.5
       degrees) and which moves the model's settle_us from 2.67 to 0.98 us at tt (schematic), and from 2.69
       to 0.99 us in the model that predicts from device parameters.
     - fault miller_tenth; model bench (settle_us)

Review of the signed-off channel
--------------------------------

The channel as signed off was read again at a design review: the drawn cells, their extraction, the
planted faults, the select flow's final netlist and the model's code, with short runs on scratch copies.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 20
     - The primary clamps' fingers had only the PCell's 0.16 um of Metal1, with no Metal2 or via, while
       the extracted cell takes 5.26 and 11.86 mA at 1 V beyond the rails at tt, several times the kit's
       Metal1 rating per um, and ESD currents are amperes.
     - high
     - Every source and drain finger carries a 0.7 um strip on Metal1 to Metal5 with a via column over its
       length, ending on PAD and rail bars of 3 and 5 um on the same layers. rules.py measures the least
       metal cross-section per um of gate width between a finger and PAD or a rail: 0.0438 um2/um against
       the kit analog pad's 0.02244 (0.00177 before).
     - row clamp_strap (rules bench); tests/test_rules.py
   * - 21
     - The clamps had a single guard ring. The NMOS clamp's pad-connected N+ lay 5.46 um from the PMOS
       clamp's NWell with only its own P+ ring between, so a pad pulled below VSS injects electrons that
       the PMOS's well collects.
     - high
     - Every pad-connected device in pad_clamp, pad_series and tg_mux4 sits in its own ring and a closed
       outer ring of the other type, and the devices moved apart. rules.py measures the pad-connected
       diffusion outside such a double ring: 0 um2 in every cell (92.8 um2 before).
     - row pad_guard_rings (rules bench); fault outer_ring_left_out (16.72 um2); tests/test_rules.py
   * - 22
     - The hardened select block did not have the channel's pins. The flow hardened the register with the
       decoder model, so the final netlist had en[3:0] and enb[3:0] as 1.2 V standard-cell outputs with no
       break before make, the code bits had no port, and the output budget sat on en and enb.
     - medium
     - The register outputs sel[1:0] from its flip-flops and is hardened alone, with its output delays on
       sel[*]. The decoder model stays in the testbenches. Both testbenches also run on the final netlist
       with the kit's cell models, after a check of its ports.
     - row gate_failures (flow bench); tests/test_logic.py (ports of the final netlist, a hand-written gate
       netlist with and without its reset)
   * - 23
     - The clamp rows measured two standalone devices at the schematic's size, 3.92 and 7.45 mA at tt,
       while the drawn cell in the same deck takes 5.26 and 11.86 mA, because the extraction splits the
       clamp into single-finger devices and the junction model turns linear above IMAX per finger.
     - low
     - The rows take the total current into the extracted pad_clamp. The devices' channel currents stay as
       schematic figures, labelled so in the rows and the datasheet.
     - rows clamp_low_total and clamp_high_total (clamp bench)
   * - 24
     - The model did not predict noise or kick-back. Its noise term was the buffer's own .noise density,
       so noise_error_pct read 0.015 % and compared the kit's models with themselves, and its kick_fc
       re-integrated the whole channel's transient. A slip in the input pair moved the model and the
       transistors alike.
     - medium
     - Noise is built from the buffer's operating points (gm1, gm3), each device type's flicker
       coefficient from one-device .noise runs, and 4kTR of the source, rppd and Ron, through the closed
       loop, and each group's share is printed. The kick-back is C_MUX dV from the fold's junction formula
       with the kit's Cj and Cjsw, the off switches and the route, plus the input pair's net gate charge
       and the switch's channel charge. The whole-channel runs are printed beside and used as no input.
     - row model_noise_agreement (model bench); tests/test_model_noise.py, test_model_charge.py,
       test_model_kit.py; fault miller_tenth (settle_us)
   * - 25
     - Supply ripple reaches OUT at -60 dB at 1 kHz and -34 dB at 20 kHz at every corner, because Cc ties
       the second stage's gate to OUT above the dominant pole.
     - medium
     - Cc runs from OUT to the source of an NMOS cascode over the pair's output side, whose gate is biased
       from VSS. The psrr bench read 60.1 and 34.1 dB at tt on the landed buffer (34.2 and 33.9 dB at
       slow and fast at 20 kHz), and reads 94.5 to 99.9 dB and 68.5 to 73.8 dB with every cell extracted
       (signoff sim of the psrr bench, tt, slow and fast).
     - rows psrr_1k and psrr_20k (psrr bench); finding 39 for the lowest supply
   * - 26
     - The model's THD was the buffer's DC transfer alone (-124.3 dB at tt), while a transistor transient
       of the channel gives about -98 dB, the buffer's second harmonic from a lag that follows the
       common-mode level.
     - medium
     - The model adds the level-dependent lag, tau(v) from the buffer's closed-loop AC run at each level,
       to its DC transfer. make thd-transient runs the whole channel's transient at tt at two tolerances,
       and the datasheet puts its H2, H3 and THD beside the model's.
     - model bench (row thd, stretch); make thd-transient; make model-thd-sweep; tests/test_thd.py,
       test_model_distortion.py

Review of the plan beyond the specification
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 27
     - A split-length PMOS load can't meet supply-rejection rows, because its middle node is held to VDD
       and Cc still sees VDD - OUT.
     - high
     - Cc returns to the source of the NMOS cascode over the pair. The split-length load was not built.
     - rows psrr_1k, psrr_20k, psrr_1k_low_supply and psrr_20k_low_supply
   * - 28
     - A cascode at the pair's own 2 uA leaves the loop near 0 dB at 5 to 9 MHz at fast while the first
       unity crossing reads over 100 degrees, so pm_deg alone would pass.
     - high
     - Each cascode runs at 4 uA, 2 uA of it from two bias units at its source, and the stability bench
       prints the phase margin at every unity crossing and the gain margin at every phase crossing up to
       1 GHz (benches/loop.py). Extracted: 8.1 to 8.4 dB and 71.8 to 81.8 deg. A scratch copy without the
       cascode sinks read 3.4 dB and 30.4 deg at fast (schematic).
     - rows stability_gain_margin and stability_every_crossing; tests/test_loop.py
   * - 29
     - The one-cell rows of bias_mirror and buffer_opamp can't be measured on either cell alone without an
       ideal source or load.
     - medium
     - buffer_opamp's configuration takes bias_mirror's schematic, netlisted as a subcircuit
       (build/subckt) and included, fed by the bench's 1 uA. bias_mirror's bench loads VBN with a copy of
       the buffer's fourteen VBN units at the drain levels that they see in the buffer at mid-range.
     - signoff/buffer_opamp.toml (phase margin at fast), signoff/bias_mirror.toml (tail ratio at slow,
       fault short_diode)
   * - 30
     - A strap figure compared per finger with the kit's clamp passes straps that carry 2.5 to 2.85 times
       the kit's current, because the kit's fingers are 4.4 and 6.66 um and these are 11 and 19 um.
     - medium
     - The figure is the metal cross-section per um of gate width, and its limit is the same figure of
       the kit's sg13g2_IOPadAnalog measured by the same code (0.02244 um2/um).
     - row clamp_strap; make kit-strap; tests/test_rules.py (one layer against two, a neck, a narrow bus,
       both orders)
   * - 31
     - A guard figure that counts any closed ring of the other type read 0 on the single-ringed pad_clamp,
       whose PAD N+ sits inside its own P+ ring, and tg_mux4's INk diffusions on PROT had one ring.
     - medium
     - Pad-connected N+ counts as guarded only inside its own P+ ring to VSS inside a closed NWell ring to
       VDD, and P+ only inside its NWell inside a closed P+ ring to VSS, on every drawn cell. The
       single-ringed cells read 92.8 um2, and a copy with the NMOS clamp's outer ring left out reads
       16.72 um2.
     - row pad_guard_rings; fault outer_ring_left_out; tests/test_rules.py (single ring, double ring open
       on one side, closed double ring)

Review of the cascoded buffer and the drawn buffer, bias mirror and decoder
---------------------------------------------------------------------------

The changed buffer (cascodes over the pair, Cc into the cascode's source, the cascode gate's bias), the
drawn buffer_opamp, bias_mirror and sel_decoder, their configurations and the model were read again by one
reviewer who had no part in them, with short runs of the benches at the three corners and at three more
points of the ranges (ss at 3.0 V and 85 C, ff at 3.0 V and 3.6 V at -20 C), on scratch copies where a
claim needed a number. Findings 32 to 38 of the plan's later review are listed after them.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 39
     - Supply rejection missed 50 dB at 20 kHz at 3.0 V and 85 C: 47.5 dB at ss and 49.6 dB at tt
       (extracted). The cascode gate's diode of 0.3/120 um in strong inversion set VCN between 2.46 V (ff,
       -20 C) and 2.85 V (ss, 3.0 V, 85 C), where its PMOS source (2/4 um) left saturation and VCN followed
       VDD at -2 dB. No corner combined the lowest supply with heat.
     - high
     - VCN comes from 0.5 uA into a strongly inverted 0.3/40 um diode over a weakly inverted 2/2 um one,
       whose temperature slopes partly cancel, and the PMOS source is 6/1 um (its mirror 12/1 um), weakly
       inverted. VCN now lies within 2.54 to 2.82 V at those points (schematic operating points), and ss at
       3.0 V and 85 C reads 87.1 and 61.1 dB (extracted). The first cut stays in the design failures.
     - rows psrr_1k_low_supply and psrr_20k_low_supply (3.0 V at -20 and 85 C at each corner); make
       crossings (slow_hot_low)
   * - 40
     - At ff and -20 C the pair's drain sat 0.016 V above saturation at a 2.3 V input (VCN 2.46 V), so
       the top of the input range, whose budget is 2.3 V, was worst at fast and cold, not at slow and cold.
     - medium
     - The new VCN stack keeps at least 0.05 V at 2.3 V at every point run (0.14 V more at 2.15 V). The
       input range rows read 2.58 V at fast and 2.83 V at slow.
     - rows input_range_low and input_range_high; make crossings (fast_cold_low, fast_cold_high)
   * - 41
     - The input range measures took the first and last crossings of the 1 mV window over the sweep, and
       OUT's floor of about 40 mV near 0 V crosses it too: ff at 3.0 V and -20 C read 0.039 V for the low
       end, and ss at 3.6 V and 85 C read 0.050 V for the high end.
     - medium
     - The low end is the last crossing below 1.65 V and the high end the first above it, and a missing
       crossing voids the run. The 1 mV criterion stays; it asks about 67 dB of loop gain, so a pair just
       out of saturation can still pass it, which the headroom of finding 40 covers by runs, not by a row.
     - rows input_range_low and input_range_high; scratch copies (schematic, slow) with the cascode gate's
       long diode at 0.3/4 um read 1.93 V at the high end, and with the pair's units at 0.3/30 um 1.07 V at
       the low end
   * - 42
     - Offset split at tt (30 samples, schematic, one group mismatched at a time): pair 1.11, load 0.81,
       cascode sinks 0.68, cascodes 0.008 mV. gm3/gm1 is 1.03, not the plan's 0.7, and the sinks of the two
       sides sit 9 um apart in the unit row, so a gradient is not cancelled.
     - low
     - No change. The offset rows hold at 1.4 to 1.5 mV extracted against 3 mV. The unit row's order is
       kept until the macro places the cells.
     - rows offset_sigma, offset_sigma_slow and offset_sigma_fast
   * - 43
     - The bias diode is drawn in bias_mirror's own ring, about 12 um from the first tail unit, and the
       tail-ratio bench holds the units' drains at typed levels, so no row sees a mirror error of the
       placement. Random error alone gives a sigma of 0.099 (2.5 %) on the ratio at slow.
     - low
     - Open until the macro places bias_mirror beside the unit row.
     - the macro's extraction (not built)
   * - 44
     - Rejection falls about 40 dB a decade above 20 kHz (56 dB at 100 kHz, 26.5 dB at 1 MHz at tt), and
       the bench's minimum was the value at its 10 MHz end.
     - low
     - The bench sweeps to 100 MHz and the datasheet plots the curve at the three corners.
     - psrr bench; the datasheet's supply-rejection plot
   * - 45
     - The gain margin was 6.98 dB at ff, 3.6 V, -20 C and 7.04 dB at ff, 3.0 V, -20 C with the first
       cascode gate bias, about 1.1 dB under the schematic, before any route of the macro.
     - low
     - The crossings run holds both points. With the new bias the corners read 8.1 to 8.4 dB.
     - row stability_gain_margin; make crossings (fast_cold_low, fast_cold_high)
   * - 46
     - The documents described the Miller buffer.
     - low
     - README, datasheet and this table describe the cascoded buffer.
     - none needed

Review of the eight-input version
--------------------------------

The eight-input version (tg_mux8, sel_decoder8 with its seven-input lock, the select register of three
bits, padmux8's netlist, configuration and decks, and the model's channel count) was read by one reviewer
who had no part in it, while it was being built, with short schematic runs of the channel, settling,
leakage, ron and switching benches at tt and slow, and with scratch copies where a claim needed a number.
No extracted run was made at that review.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 47
     - CI could not afford the eight-input runs. One switching run took 511 to 551 s at tt on the
       schematic (112 select edges, 124,089 time points, against 60 s for four inputs), signoff would
       have run it 13 times with its mismatch samples, and the decoder's break deck took about 20 minutes
       a run at slow, again in its lost-lock fault.
     - high
     - The eight-input switching deck makes every directed change once (56 edges), with every channel
       turning on and off with its pad at each end, and the break deck does the same with a fine step
       only near each edge. The switching mismatch rows of padmux8 run outside CI (make mismatch8-200),
       and padmux8 runs beside the four-input channel with its own -j.
     - the time of the last whole run of .ci/run, given in the README
   * - 48
     - padmux8's configuration planted no fault in an eight-input part: a dead channel 5 read 365.8 mV
       on the channel bench, a stuck S2 849.98 mV, and a lost cross-half lock 12.7 fC of overlap, all in
       scratch copies that no fault repeated.
     - medium
     - Faults lock_lost8 (caught by switching_overlap) and dropped_reset8 (caught by logic_reset) in
       padmux8's configuration, beside miller_tenth on the shared buffer, and lock_lost8 in
       sel_decoder8's own configuration (caught by break_before_make). No fault stands for a stuck S2.
     - faults lock_lost8, dropped_reset8 and miller_tenth of padmux8; lock_lost8 of sel_decoder8
   * - 49
     - A change between the decoder's halves floats MUX 2.4 times longer than a change within a half:
       4.01 to 5.47 ns against 1.52 to 2.33 ns in the channel at tt, and 32 to 49 mV ns of MUX's move
       over the break with the pads at 0.3 V, against 13.5 to 20.
     - low
     - The cross-half lock's NAND4 was widened (design failure 41). The longest break is stated, and the
       charge-injection cancellation must take changes between halves into its bench.
     - the break bench's break_max_ns; the cancellation's injection bench (not built)
   * - 50
     - The select_input bench sweeps S0 alone, and padmux8's configuration said that it read S0, S1
       and S2.
     - low
     - The comment says what the bench sweeps. The three pins' Schmitt inputs are typed out from one
       device list, and a scratch deck of the drawn decoder gave the same levels on all three (0.62 and
       0.41 VDD at tt).
     - rows select_high_level and select_low_level of padmux8

Review of the charge-injection cancellation
-------------------------------------------

The cancellation (the mux cells' pad-side dummies and break dummy, the decoders' NONE and NONEB, the
injection benches, the rows and the planted dummy slip) was read by one reviewer who had no part in it,
while the model's part was still being built. The reviewer ran the injection bench at fast, its short
deck at the ends of the range at every corner, scratch decks at two crossings and on two-bit changes, and
the settling bench at every corner, all with every cell extracted, and edited copies of the extracted
netlist with the dummies' gates tied off or the break structure removed. padmux8's injection bench,
tg_mux8's dummies, the switching and break benches and mismatch samples were not run.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 51
     - The kick-back rows failed on the cancelled channel: 119.66, 120.25 and 119.14 fC at tt, slow and
       fast against the uncancelled 118.47, 120.06 and 116.08 fC, and 131.48 against 130.67 fC in padmux8
       at tt. The break dummy's devices cost about 0.9 fC and its far end's wiring with the rsil about
       1.1 fC, and at fast 1 fC more came from elsewhere.
     - high
     - The break structure was redrawn three times (narrower MUX strip and bridge, one rsil on the NMOS
       side), which brought the kick to 119.42, 120.04 and 118.90 fC. The rows stay missed at tt and fast,
       because the break dummy's own capacitance costs about 1 fC and the bench reads the kick at reltol
       1e-4, which moves it by 2.5 to 3 fC (design failures, entry 53). They stand on signoff/pending with
       their best figures. C_MUX is 35.30 fF at tt against the row's 36.3 fF.
     - rows kick_back_tt, kick_back_slow and kick_back_fast of padmux and padmux8
   * - 52
     - Magic books a net's whole Metal1 area as the junction of a device whose two ends share that net,
       so each pad-side dummy carries 12.0 to 12.9 um2 and 134 to 145 um of junction on its INk in the
       extraction, against 0.5 to 0.9 um2 drawn.
     - low
     - The effect was measured small: with those junctions zeroed the ends deck's source charge moved
       from 1.015 to 0.971 fC at tt, and pad leakage reads 2.354 nA at fast against 2.33 nA before the
       cancellation. It stays open as a tool row of signoff/pending.
     - pad_leakage; signoff/pending
   * - 53
     - The residual is read where the new switch reaches 0.3 V of gate drive, about 0.5 ns before it
       really conducts. At a drive of 0.6 V the worst residual at fast is 7.32 mV, against 5.50 mV at
       0.3 V, still under the 8.34 mV bound.
     - low
     - None yet. The bound holds at either reading.
     - injection_residual
   * - 54
     - The one-switch bench loads the pad side with an ideal 1 pF and drives MUX from a source through
       1 kOhm where the buffer would be.
     - low
     - That is how discrete multiplexers are characterised, and no row is bound to its figure. The
       datasheet says so beside the curve.
     - datasheet

Cases that held: the pad-side dummies cancel between the five levels too (the one-switch curve at slow
runs from -0.41 fC at 0.3 V to +2.07 fC at 3.0 V, with no peak between), two-bit changes read no worse
than one-bit ones (1.01 fC and 2.81 mV at tt), and each injection row fails when the break dummy's gates
are tied off (residual 23.19 mV at the ends at tt, 23.31 mV and OUT 3.95 mV at 1.15 V at fast). A
threshold sigma of about 15 mV against 2 V of drive makes the dummies' mismatch about 1 % of their charge.

Findings of the plan's later review, and of a run made at the same review:

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 32
     - A dummy that acts after the old switch can't lower MUX's peak during the break.
     - high
     - Pad-side dummies on every channel cancel the sources' charge, and one break dummy on MUX, gated by
       the decoder's NONE and NONEB, takes back the old switch's share for the rest of the break. The rows
       bind the sources' charge and MUX's residual at a quarter of the uncancelled channel's worst and
       OUT's move at half of it, and MUX's peak and the dummy's lag are printed and bound by nothing. The
       uncancelled worst figures came from the injection bench (11.06 fC, 33.36 mV and 4.42 mV with four
       inputs, 12.46 fC, 29.39 mV and 6.54 mV with eight), not from the plan's estimate. At 0.3 V the
       break dummy starts conducting up to 0.45 ns before the old NMOS leaves off, so it lowers the peak
       there too (26.4 to 16.8 mV at tt, review below).
     - rows injection_source, injection_residual, injection_out of padmux and padmux8,
       injection_source_ends of padmux, and the planted dummy_slip
   * - 33
     - Leaving power-down could bypass the lock.
     - medium
     - Open. Power-down is not built.
     - none yet
   * - 34
     - A 20 nA power-down row can't hold for eight inputs.
     - medium
     - Open. Power-down is not built. The eight-input version is built, and its drawn decoder draws about
       2.0 nA at fast and 85 C when static (a scratch deck of the extracted decoder), not the 0.8 nA that
       the plan estimated, which still fits a 25 nA budget with eight pads at about 2.4 nA.
     - none yet
   * - 35
     - A Metal5 supply grid in the macro would short the cells.
     - medium
     - Open. The macro is not built.
     - none yet
   * - 36
     - OUT's leakage in power-down fails at 0.3 V on the schematic.
     - low
     - Open. Power-down is not built.
     - none yet
   * - 37
     - The Miller compensation spent its bandwidth on 89.8 to 110 deg of phase margin.
     - medium
     - The cascoded buffer's Cc of about 1.9 pF gives 71.8 to 81.8 deg and a GBW of 4.9 to 5.3 MHz
       (extracted). The falling step is now limited by the 5 uA sink, 0.71 to 0.76 V/us, and settles in
       under 2 us.
     - rows phase_margin, stability_every_crossing, stability_gain_margin, settling, psrr_20k; the
       model's THD sweep
   * - 38
     - The offset bench converges only on the draws that CI takes; 200 samples give a wider sigma.
     - medium
     - `make mismatch-200` runs the offset and switching benches with 200 fixed-seed samples at each
       corner, outside CI. On the cascoded buffer with every cell extracted, every one of the 600 offset
       samples converged (tt in an earlier run; slow and fast in a run of the channel before the
       cancellation), with sigmas of 1.80, 1.76 and 1.83 mV. All 200 switching samples at tt converged
       with no wrong selection and no overlap. The switching samples at slow and fast were not run.
     - make mismatch-200 (offset at every corner and switching at tt run; switching at slow and fast not
       run)
