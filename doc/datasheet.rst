fullswing-padmux datasheet
==========================

fullswing-padmux is a four-to-one analog input channel for a battery-powered audio codec on IHP SG13G2.
Each pad has a primary clamp, an rppd series resistor and a secondary clamp. A transmission-gate
multiplexer of folded switches selects one of the four protected pads, and a two-stage op-amp in unity
gain buffers it into the codec's 5 pF sampling capacitor. The op-amp's compensation capacitor returns to
the source of a cascode over its input pair rather than to its second stage's gate, so that ripple on the
supply does not reach OUT. Every device is the kit's sg13_hv MOS, rppd or cap_cmim.

Every figure in this datasheet is from a simulation in ngspice with the kit's models, and each says
whether it is extracted or schematic. Every leaf cell is drawn. An extracted figure comes from a run in
which every cell is its Magic extraction, and only the routes between cells are estimated loads of the
level above. A schematic figure comes from a run with every cell as its schematic. Some figures below are
marked as taken on the drawn core (pad_clamp, pad_series and tg_mux4) with the other cells as schematics;
they are from runs made before the buffer, the bias mirror and the decoder were drawn. A model figure
comes from the Python model of errors and noise, whose parameters are taken from block simulations at
the same corner.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Supply VDD
     - 3.0 to 3.6 V
   * - Temperature
     - -20 to 85 C
   * - Pad voltage
     - 0.3 to 3.0 V
   * - Signal range through the buffer
     - 1.15 to 2.15 V
   * - Reference current into IBIAS, drawn from VDD
     - 1 uA
   * - Load at OUT
     - 5 pF

The signal range is the channel's range. Outside it the pads still pass the switches, but the buffer's
input pair runs out of headroom, at slow and cold at the bottom and at fast and cold at the top, where the
cascode over the pair takes its share.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - PAD0 to PAD3
     - analog in
     - Pads, 0.3 to 3.0 V
   * - S0, S1
     - digital in
     - Channel select at VDD levels. Code k (S1 S0) selects PADk
   * - OUT
     - analog out
     - Buffer output into the 5 pF sampling capacitor
   * - IBIAS
     - analog in
     - Reference current of 1 uA, drawn from VDD
   * - VDD, VSS
     - supply
     - Supply and ground

Performance
-----------

The corners are tt (3.3 V, 27 C), slow (ss, 3.0 V, -20 C, resistors and capacitors wcs) and fast (ff,
3.6 V, 85 C, resistors and capacitors bcs). Each figure is printed by the named bench under
`signoff run signoff/padmux.toml` in the last whole run of .ci/run, with every cell extracted, and by
`make sim-BENCH CORNER=...`. The stability and input_range benches hold the buffer and the bias mirror
alone, both extracted, fed by the 1 uA reference and a 1 kOhm source. The noise bench runs each corner at
85 C. The offset figures are the sigma of 30 seeded mismatch samples at each corner. The supply rejection
at 3.0 V is taken at -20 and 85 C at each corner's process.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - tt
     - slow
     - fast
     - Limit
   * - Worst abs(OUT - selected pad), four channels (mV)
     - channel
     - 0.0158
     - 0.0127
     - 0.0218
     - 5
   * - Supply current, reference included (uA)
     - supply
     - 15.66
     -
     -
     - 20 at tt
   * - Settling to 1 mV, 1.15 to 2.15 V and back (us)
     - settling
     - 1.78
     - 1.85
     - 1.75
     - 10
   * - Phase margin in unity gain, least over every unity crossing (degrees)
     - stability
     - 77.2
     - 81.8
     - 71.8
     - 55 at least
   * - Gain margin in unity gain (dB)
     - stability
     - 8.33
     - 8.14
     - 8.43
     - 6 at least
   * - Supply rejection, VDD to OUT at 1 kHz (dB)
     - psrr
     - 99.9
     - 94.5
     - 98.7
     - 70 at least
   * - Supply rejection, VDD to OUT at 20 kHz (dB)
     - psrr
     - 73.8
     - 68.5
     - 72.6
     - 50 at least
   * - Supply rejection at 3.0 V, worst of -20 and 85 C, 1 kHz and 20 kHz (dB)
     - psrr
     - 96.6, 70.5
     - 87.1, 61.1
     - 99.3, 73.2
     - 70 and 50 at least
   * - Buffer input range, OUT within 1 mV (V)
     - input_range
     - 0.43 to 2.71
     - 0.53 to 2.83
     - 0.31 to 2.58
     - 1.05 to 2.3 at least
   * - On-resistance, pad to MUX, 0.3 to 3.0 V (Ohm)
     - ron
     -
     - 2286
     -
     - 3000 at slow
   * - Pad leakage, channel on or off (nA)
     - leakage
     -
     -
     - 2.33
     - 5 at fast
   * - Pad leakage at 85 C (nA)
     - leakage
     - 0.69
     - 0.30
     - 2.33
     - 0.5 (stretch)
   * - Buffer offset sigma, untrimmed, 30 samples (mV)
     - offset
     - 2.07
     - 2.02
     - 2.11
     - 3
   * - Output noise, 20 Hz to 20 kHz, at 85 C (uVrms)
     - noise
     - 17.2
     - 17.8
     - 16.7
     - 60
   * - Charge from the old pad after a select edge (fC)
     - switching
     - 25.0
     - 22.5
     - 26.1
     - 100
   * - Charge while two channels conduct (fC)
     - switching
     - 0
     - 0
     - 0
     - 1
   * - Largest move of a third channel's enable (V)
     - switching
     - 0.0458
     - 0.0413
     - 0.0498
     - 0.3
   * - Charge kicked back into the new pad's source, 1.15 to 2.15 V (fC)
     - settling
     - 118.5
     - 120.1
     - 116.1
     -
   * - THD, 1 Vpp at 1 kHz on 1.65 V from 10 kOhm (dB, model)
     - model
     - -111.9
     - -112.4
     - -111.4
     - -80 (stretch)

The stretch limit of 0.5 nA at 85 C is missed at tt and fast. The primary PMOS clamp carries most of the
leak, and its width is set by the kit's analog pad. The extraction reads less leakage than the schematic
(2.33 against 3.90 nA at fast), because the kit's hv PMOS takes a shorter gate overlap, and so less GIDL,
when a netlist sets pre_layout = 0, as the extraction does.

The charge from the old pad after an edge rose from 5.6 to 8.6 fC, on the Miller buffer with the decoder
and the buffer from their schematics, to 22.5 to 26.1 fC with the cascoded buffer and every cell
extracted, still a quarter of its limit. The kicked-back charge fell from 124.0 to 130.6 fC to 116.1 to
120.1 fC.

Main curves
-----------

The plots are made by `make plots`, each from a `signoff sim` run of its bench that the target starts,
and each names its bench, corner and netlist in its title.

.. image:: ron_corners.png
   :width: 80 %

On-resistance from the pad to MUX against the pad level, rppd included (ron bench, every cell
extracted). The peak lies where neither device of the switch has much overdrive, near 2.0 V at slow
(2286 Ohm), 2.3 V at tt (1746 Ohm) and 2.65 V at fast (1428 Ohm).

.. image:: settling_tt.png
   :width: 80 %

A channel switch from 1.15 to 2.15 V at tt (settling bench, every cell extracted). OUT slews at about
2 V/us, set by the tail current and Cc, and is within 1 mV of its final value 0.62 us after the edge.
The falling step back, which the second stage's 5 uA sink limits to about 0.73 V/us, settles in 1.78 us.
The dip on the new pad is the charge kicked back into its 1 kOhm source.

.. image:: stability_tt.png
   :width: 80 %

Loop gain and phase of the buffer in unity gain with 5 pF, at 1.65 V and tt (stability bench, buffer and
bias mirror extracted). The crossover is at 5.08 MHz with 77.5 degrees of phase margin, and the phase
then falls through -180 degrees at 14.8 MHz with 8.5 dB of gain margin. The rows' 77.2 degrees and
8.33 dB are the worst of the three input levels, both at 2.15 V.

.. image:: noise_tt_85c.png
   :width: 80 %

Output noise density at tt and 85 C (noise bench, every cell extracted). The flicker noise of the input
pair, the mirror load and the cascodes' sink units dominates the band, and the integrated noise from 20 Hz
to 20 kHz is 17.2 uVrms.

Supply rejection
----------------

The codec's supply carries ripple from its own switching and from the battery. The buffer's compensation
capacitor Cc (one cap_cmim of 36 by 36 um, about 1.9 pF) runs from OUT to C2, the source of the NMOS
cascode over the input pair's output side. C2 is a low-impedance node whose level is set from VSS, so Cc
no longer ties the second stage's gate X to OUT. X follows VDD through the PMOS mirror, VSG of the second
stage holds, and ripple reaches OUT only through the mirror's and the cascodes' output conductance.

The cascode gate VCN is biased from VSS: 0.5 uA from a weakly inverted PMOS source (MPB, 6/1 um,
mirrored from MPD, 12/1 um, which one VBN unit feeds) into a strongly inverted 0.3/40 um diode over a
weakly inverted 2/2 um one. The two diodes' temperature slopes partly cancel, and VCN lies within 2.54 to
2.82 V over the corners and crossings, which keeps the pair's drain above saturation at a 2.3 V input and
leaves MPB saturated at 3.0 V and 85 C. The supply rejection follows that headroom: with one strongly
inverted diode, VCN reached 2.85 V at ss, 3.0 V and 85 C, MPB left saturation, and the rejection at
20 kHz fell to 47.5 dB there (design review, finding 39).

.. list-table::
   :header-rows: 1

   * - VDD to OUT (dB)
     - tt
     - slow
     - fast
     - 3.0 V, worst of -20 and 85 C at the three processes
     - Limit
   * - 1 kHz, Miller buffer as landed (schematic buffer, extracted core)
     - 60.1
     - 60.2
     - 59.9
     -
     - 70 at least
   * - 1 kHz, cascoded buffer (every cell extracted)
     - 99.9
     - 94.5
     - 98.7
     - 87.1 (ss, 85 C)
     - 70 at least
   * - 20 kHz, Miller buffer as landed
     - 34.1
     - 34.2
     - 33.9
     -
     - 50 at least
   * - 20 kHz, cascoded buffer
     - 73.8
     - 68.5
     - 72.6
     - 61.1 (ss, 85 C)
     - 50 at least

The Miller buffer's lines are from `signoff sim signoff/padmux.toml psrr --corner tt,slow,fast` on the
buffer as landed, with the drawn core extracted and the buffer from its schematic, before any change to
the buffer. The cascoded buffer's lines are from the sign-off run with every cell extracted (rows psrr_1k,
psrr_20k, psrr_1k_low_supply and psrr_20k_low_supply).

.. image:: psrr_corners.png
   :width: 80 %

Supply rejection against frequency at tt, slow and fast (psrr bench, every cell extracted). It falls
about 20 dB a decade to the loop's corner near 100 kHz and about 40 dB a decade above, to about 26 dB at
1 MHz and 15 dB at 10 MHz. Ripple at the codec's sampling clock reaches OUT at those levels and aliases
into the band, so the codec's supply must be clean there.

The loop now has a second path, from OUT through Cc and the cascode into X. Above the left-half-plane zero
near the cascode's gm over Cc the loop gain flattens toward gm1 over the cascode's gm, so the cascode runs
at 4 uA a side, 2 uA of it from two VBN units at its source. The stability bench prints the phase margin
at every unity crossing and the gain margin at every crossing of the phase through -180 degrees up to
1 GHz, at inputs of 1.15, 1.65 and 2.15 V. The loop crosses unity once at every corner and crossing run.

.. list-table::
   :header-rows: 1

   * - Loop in unity gain with 5 pF (every cell extracted)
     - tt
     - slow
     - fast
     - Limit
   * - Phase margin, least over every unity crossing (degrees)
     - 77.2
     - 81.8
     - 71.8
     - 55 at least
   * - Gain margin (dB)
     - 8.33
     - 8.14
     - 8.43
     - 6 at least
   * - Unity-gain frequency at 1.65 V (MHz)
     - 5.08
     - 5.26
     - 4.86
     -

A scratch copy of the schematic without the cascode sinks, so that the cascode ran at the pair's own
2 uA, gave 3.4 dB and 30.4 degrees at fast. The Miller buffer as landed had 89.8 to 110.3 degrees at a
unity-gain frequency near 1.1 to 1.3 MHz.

The current budget was split again for the cascodes. At tt the channel draws 15.66 uA: reference 1,
tail 4, cascode sinks 4, the cascode gate's branch 1.5 (one VBN unit and MPB's 0.5 uA), second stage 5 uA,
and the decoder and clamps a few nA. The falling step is limited by the second stage's 5 uA sink, which
is below Itail (1 + CL/Cc) of about 14 uA, to 0.71 to 0.76 V/us, and it still settles within 2 us.

The buffer also sets the channel's distortion. The pair's gm follows the common-mode level, because the
tail node climbs with the input and the pair's bulk is at VSS, so the follower's lag changes with the
level and gives a second harmonic that grows with frequency. The tail current moves from 3.95 to
4.05 uA over 1.15 to 2.15 V at tt (an operating-point run of the buffer's schematic with the cascode
gate's first bias), which costs little.
A scratch copy with every bias unit lengthened to 2/8 um held it within 1.2 % but took the pair out of
saturation at a 2.15 V input, so the units stay at 2/4 um. The wider bandwidth lowers the lag instead,
from 157 ns to 38 ns at 1.65 V at tt. The model's THD for a 1 Vpp tone on 1.65 V from 10 kOhm
(`make model-thd-sweep`, every cell extracted, table in the model's section) is -111.4 to -112.4 dB at
1 kHz and -85.4 to -86.4 dB at 20 kHz, so it stays under -80 dB over the whole band, where the Miller
buffer crossed -80 dB between 5 and 10 kHz. The whole channel's transient at tt (`make thd-transient`)
agrees with the model at 1 kHz within 0.1 dB.

Mismatch
--------

The offset and break-before-make rows are held over fixed-seed mismatch samples. The offset sigma from
30 samples moves with the draw. With every cell extracted, the sign-off's seeds give 2.07, 2.02 and
2.11 mV at tt, slow and fast, and the widest sample reads 5.3 mV. The Miller buffer gave 1.15 to 1.16 mV
with the same seeds. The cascoded buffer's mirror load runs at 4 uA a side against the pair's 2 uA, so
gm3/gm1 is 1.03 rather than about 0.7, and the cascodes' sink units add their own mismatch. A run of the
schematic at tt with one group mismatched at a time (design review, finding 42) gave 1.11 mV from the
pair, 0.81 mV from the load and 0.68 mV from the cascode sinks. Every figure is within the 3 mV limit.
With 200 samples at tt (`signoff sim signoff/padmux.toml offset --corner tt --samples 200`, every cell
extracted, the draw that `make mismatch-200` makes) every sample converged, the sigma is 1.80 mV, the mean
-0.17 mV and the widest sample 7.2 mV, so CI's 30 samples read about 15 % high at tt. The switching
bench with 200 samples at tt (`signoff sim signoff/padmux.toml switching --corner tt --samples 200`)
converged in every sample: no wrong selection, no charge while two channels conducted, 21.1 to 27.7 fC
from the old pad and 0.045 to 0.048 V of glitch. At slow and fast, 200 offset samples each
(`signoff sim signoff/padmux.toml offset --corner slow,fast --samples 200`, every cell extracted, the
channel before the charge-injection cancellation, whose dummies do not touch the buffer) all converged, with
sigmas of 1.76 and 1.83 mV and samples from -6.15 to 7.04 mV and from -6.22 to 7.28 mV. So every one of the
600 offset draws of `make mismatch-200` converges. The switching bench's 200 samples at slow and fast
(about 13 hours of one core) were not run.

The ratio of the buffer's four tail units to the reference has a sigma of 0.099 (2.5 %) over 30 samples
at slow, from bias_mirror's bench (design review, finding 43). The break before make of the drawn decoder
into the mux was 2.69 to 2.75 ns over 10 samples at slow.

In each of 10 samples at tt, every select change selected the coded channel, and no charge passed while two
channels conducted (rows switching_selection_mismatch and switching_overlap_mismatch).

Crossings of the ranges
-----------------------

Besides the three corners, every bench but offset was run once at the crossings that the specification's
ranges allow, by `make crossings` (configuration sweeps/crossings.toml, which CI does not run), with
every cell extracted and the cascoded buffer. The two crossings of the lowest supply with heat and of
the highest supply with cold were added after the buffer's review (design review, finding 39). No bench
stopped and no row was missed but the stretch row of pad leakage at 85 C. The noise bench runs at 85 C at
every crossing, and the other benches at the crossing's own temperature. The noise figures come from a
second run of the noise bench alone at the same crossings, because in the first run benches/noise_groups.py
did not yet place the cascode gate's new diode in a group and stopped. The stability figures are the least over the input levels 1.15, 1.65 and 2.15 V.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff, 3.0 V, 85 C, bcs
     - ss, 3.0 V, -20 C, bcs
     - ff, 3.6 V, 85 C, wcs
     - ff, 3.0 V, -20 C, bcs
     - ss, 3.6 V, 85 C, wcs
     - ss, 3.0 V, 85 C, wcs
     - ff, 3.6 V, -20 C, bcs
     - Limit
   * - Worst abs(OUT - selected pad) (mV)
     - 0.0224
     - 0.0127
     - 0.0218
     - 0.0132
     - 0.0204
     - 0.0210
     - 0.0127
     - 5
   * - Supply current (uA)
     - 15.70
     - 15.60
     - 15.72
     - 15.67
     - 15.65
     - 15.62
     - 15.70
     - 20
   * - Settling to 1 mV (us)
     - 1.76
     - 1.72
     - 1.83
     - 1.69
     - 1.90
     - 1.89
     - 1.68
     - 10
   * - Phase margin, least over every crossing (degrees)
     - 71.2
     - 69.1
     - 82.8
     - 68.6
     - 82.9
     - 82.5
     - 69.2
     - 55 at least
   * - Gain margin (dB)
     - 8.54
     - 7.88
     - 8.67
     - 7.71
     - 8.87
     - 8.97
     - 7.62
     - 6 at least
   * - Supply rejection at 1 kHz (dB)
     - 99.3
     - 96.0
     - 97.3
     - 101.6
     - 97.0
     - 87.1
     - 101.5
     - 70 at least
   * - Supply rejection at 20 kHz (dB)
     - 73.2
     - 70.0
     - 71.2
     - 75.6
     - 70.8
     - 61.1
     - 75.4
     - 50 at least
   * - Input range, low end (V)
     - 0.31
     - 0.53
     - 0.31
     - 0.44
     - 0.39
     - 0.40
     - 0.44
     - 1.05
   * - Input range, high end (V)
     - 2.55
     - 2.83
     - 2.58
     - 2.57
     - 2.86
     - 2.82
     - 2.59
     - 2.3 at least
   * - On-resistance, 0.3 to 3.0 V (Ohm)
     - 1720
     - 2201
     - 1514
     - 1545
     - 2054
     - 2489
     - 1270
     - 3000
   * - Pad leakage (nA)
     - 2.12
     - 9.58e-05
     - 2.33
     - 0.0318
     - 0.3
     - 0.3
     - 0.136
     - 5
   * - Output noise at 85 C (uVrms)
     - 16.7
     - 17.8
     - 16.7
     - 16.7
     - 17.8
     - 17.8
     - 16.7
     - 60
   * - Charge from the old pad (fC)
     - 22.6
     - 20.8
     - 25.4
     - 28.3
     - 25.2
     - 24.9
     - 29.0
     - 100
   * - Charge while two channels conduct (fC)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 1
   * - Largest move of a third channel's enable (V)
     - 0.044
     - 0.043
     - 0.049
     - 0.045
     - 0.047
     - 0.043
     - 0.050
     - 0.3
   * - Kick-back charge into the new source (fC)
     - 119.3
     - 116.2
     - 120.0
     - 118.3
     - 118.6
     - 121.3
     - 115.0
     -
   * - Rising select pin read as 1 (share of VDD)
     - 0.617
     - 0.630
     - 0.611
     - 0.624
     - 0.616
     - 0.623
     - 0.615
     - 0.7
   * - Falling select pin read as 0 (share of VDD)
     - 0.413
     - 0.403
     - 0.414
     - 0.406
     - 0.413
     - 0.411
     - 0.406
     - 0.3 at least

Two of the benches needed a change to complete at every corner and crossing, both in the step control of
ngspice (Design failures, entries 12 and 17). No circuit was changed for the five crossings run before
the buffer's review. The cascode gate's bias was changed for the two added ones (design review, finding
39).

Model of errors and noise
-------------------------

The Python model under model/ predicts the channel's errors and noise from device and block parameters,
taken from short block runs at the same corner. It runs as the model bench of the sign-off, which
simulates the blocks in ngspice at each corner, evaluates the equations, and prints its figures beside
the whole channel's own runs (.noise, a 1.15 to 2.15 V switch and its settling). Those whole-channel
runs are what the model is compared with, and never an input of it. It finds the buffer's devices by
their connections to the ports, with parallel units summed and either orientation of drain and source,
so that it reads the extracted buffer as it reads the schematic.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Equation
     - Parameters from
   * - On-resistance
     - rppd plus the parallel conductance of the NMOS and PMOS of one switch, against the pad level
     - DC sweep of pad_series and one switch of tg_mux4, 0.3 to 3.0 V
   * - Output noise
     - input-referred density 2 (8kT/(3 gm1)) (1 + gm3/gm1 + gms/gm1) plus the flicker of the pair, the load and the cascode sinks, each KF/(Cox W L f^EF), the load's referred through (gm3/gm1) squared and the sinks' through (gms/gm1) squared, plus the cascodes' and the cascode gate's small shares, plus 4kT (Rsource + rppd + Ron), shaped by the closed loop and integrated from 20 Hz to 20 kHz
     - operating points of the buffer (gm1, gm3, gms of the cascode sinks, gmc of the cascodes), one-device .noise runs of one unit each of the pair, the load, the cascode sinks and the cascodes at their own bias (KF, EF), a .noise run of the cascode gate in the buffer's block run, the buffer's closed-loop AC run
   * - Kick-back charge
     - C_MUX dV, with C_MUX from the fold's junction formula ((W/2)E Cj + 2(W/2 + E) Cjsw per finger pair), the off switches and the route, plus the input pair's net gate charge (gate-to-bulk over the step, gate-drain over the step because the cascode holds the pair's drain, gate-source over the rise of VGS that the body effect gives), plus the wire on INP to nodes that do not follow it, plus half the old switch's channel charge
     - Cj and Cjsw of the kit's model cards at the corner, the switch sizes of the tg_mux4 netlist, the pair's operating point at each end of the step, a capacitance run of the MUX node as a check
   * - Settling
     - slew at Itail/Cc rising and at min(Itail/Cc, Isink/(CL + Cc)) falling, the cascode gate's kick and recovery after a sink-limited fall, then the step response of the closed loop to 1 mV, for each edge apart
     - operating point of the buffer, Cc from its netlist, and a fit of the loop gain (DC gain, a zero, a pole pair and a third pole) from the buffer's AC run at each end of the step
   * - THD
     - the tone through Rsource and Ron(vin) into the nonlinear pad and MUX capacitance, to first order in the RC product, then through the buffer's DC transfer and its lag tau(v), which follows the common-mode level
     - C(v) sweep of the whole channel from 1.0 to 2.3 V, a DC sweep of the buffer in unity gain, and its closed-loop AC run at each level from 1.15 to 2.15 V

The kit's rppd makes thermal noise in .noise (2.87 nV/rtHz for 496.5 Ohm at 27 C, which is 4kTR), so the
whole-channel run counts the pad resistors as the model does.

The figures below are from the model bench and the settling bench of the last sign-off run, with every
cell extracted. The transistor figures of Ron at tt and fast are from the run of
`make doc/ron_corners.png`, because the ron row is judged at slow only.

.. list-table::
   :header-rows: 1

   * - Figure
     - Source
     - tt
     - slow
     - fast
   * - Output noise at the corner's temperature (uVrms)
     - model
     - 15.25
     - 13.97
     - 16.74
   * - 
     - whole channel, .noise
     - 15.20
     - 13.94
     - 16.66
   * - Noise error (%, limit 15)
     - model against .noise
     - 0.38
     - 0.28
     - 0.48
   * - Settling to 1 mV, rising 1.15 to 2.15 V (us)
     - model
     - 0.650
     - 0.686
     - 0.621
   * - 
     - settling bench
     - 0.619
     - 0.666
     - 0.574
   * - Settling to 1 mV, falling 2.15 to 1.15 V (us)
     - model
     - 1.642
     - 1.684
     - 1.603
   * - 
     - settling bench
     - 1.780
     - 1.848
     - 1.746
   * - Kick-back charge (fC)
     - model
     - 123.0
     - 121.6
     - 123.6
   * - 
     - settling bench
     - 118.5
     - 120.1
     - 116.1
   * - On-resistance, worst over 0.3 to 3.0 V (Ohm)
     - model
     - 1743
     - 2248
     - 1433
   * - 
     - ron bench
     - 1746
     - 2286
     - 1428
   * - THD, 1 Vpp at 1 kHz on 1.65 V, 10 kOhm source (dB, stretch limit -80)
     - model
     - -111.9
     - -112.4
     - -111.4

Each noise group is printed by the model and, for comparison, taken from the whole-channel run's
per-device contributions (uVrms over the band, at tt and 27 C):

.. list-table::
   :header-rows: 1

   * - Group
     - Model
     - Whole channel, .noise
   * - Input pair, thermal
     - 2.94
     - 2.49
   * - Input pair, flicker
     - 8.91
     - 8.76
   * - Mirror load, thermal
     - 2.98
     - 3.05
   * - Mirror load, flicker
     - 9.24
     - 9.11
   * - Cascode sinks, thermal
     - 1.69
     - 1.68
   * - Cascode sinks, flicker
     - 6.83
     - 6.78
   * - Cascodes
     - 0.087
     - 0.073
   * - Cascode gate's branch
     - 0.40
     - 0.31
   * - Source, rppd and switch
     - 0.89
     - 0.89
   * - Second stage, tail, sink and bias diode together
     - not modelled
     - 0.13 (each under 0.14)

The pair's thermal term reads about 18 % high, because 8kT/(3 gm) is the strong-inversion figure and the
pair runs in weak to moderate inversion (gm1 51.1 uS at 2 uA). Flicker noise sets the total, so the
agreement holds within 0.5 % at every corner. The cascode sinks are a group of their own: their drain
noise enters the cascode's source and passes into the mirror as the pair's does, referred through gms/gm1
(16.8 over 51.1 uS at tt). Their flicker coefficient comes from a one-device run of a sink unit at its own
bias, because the kit's flicker depends on the inversion level (KF 2.18e-24 against the pair's 1.70e-24
at tt). A cascode over a high-impedance source passes only a small part of its own noise, and the cascode
gate moves both cascodes together, which the mirror cancels but for the part that Cc adds on one side.
The agreement row failed on a scratch copy with the sinks at a quarter of their area when the model left
the sinks' flicker out (32.9 %), and held when it kept it (0.19 %), both on the schematic at tt with the
cascode gate's first bias.

The kick-back charge splits at tt into 29.0 fC on the MUX node, 79.1 fC into the buffer's input pair and
14.9 fC of the switch's channel charge. The formula gives C_MUX = 29.0 fF against 33.1 fF from the
capacitance run of the MUX node (29.4 and 35.4 fF at slow, 28.7 and 30.7 fF at fast). The formula takes
the switches' overlap as a fixed plate from the model card and the junctions at their reference
temperature, and reads 7 to 17 % low. The pair's gate charge is 45.4 fF gate-to-bulk and 10.5 fF
gate-drain over the 1 V step, and 71.1 fF gate-source over a 0.191 V rise of VGS. The cascode holds the
pair's drain from VSS, so the whole step falls across the gate-drain capacitance. The same formula with
the unfolded geometry (W E Cj + 2 (W + E) Cjsw) gives the fold's saving as 4.97, 5.52 and 4.46 fC at tt,
slow and fast, against 4.89, 5.46 and 4.45 fC from `make kickback-fold` (the settling bench on the
schematic with the switches folded and unfolded).

Settling in the model is slew then linear settling. The rising edge slews at Itail/Cc, 2.06 V/us at tt
(4.0 uA into 1.95 pF), and settles in 0.65 us. The falling edge is limited by the second stage's sink,
0.73 V/us (5.1 uA into CL and Cc), because Itail (1 + CL/Cc) is about 14 uA. During that slew the second
stage is cut off and X rises to VDD. Its return kicks the cascode gate by 39 mV through the cascodes'
gate-drain capacitance, and VCN recovers with a time constant of 0.13 us, which Cc carries to OUT. The
loop fit takes a zero near 7 MHz (gm of the cascode over Cc), a pole pair near 13 MHz with a Q near 1 and
a third pole near 11 MHz, within 0.029 of the AC run in log magnitude. The model reads the rising edge 3 to
8 % long and the falling edge 8 to 9 % short.

THD in the model is set by the buffer. Its DC transfer alone gives -134.2 dB at tt, and the lag tau(v),
38.3 ns at 1.65 V falling by 1.57 ns per volt of level as the pair's gm rises with the tail node, adds a
second harmonic that grows 20 dB a decade with frequency and gives -111.8 dB at 1 kHz. The input side
(source, Ron and the pads' and MUX's C(v)) gives -144.7 dB. The Miller buffer's lag was 157 ns at 1.65 V
and gave -98.2 dB. A long transistor transient of the whole channel at tt (`make thd-transient`, 1 Vpp at
1 kHz on 1.65 V from 10 kOhm, four periods after 1 ms of settling, every cell extracted) gives:

.. list-table::
   :header-rows: 1

   * - Figure (dB)
     - transistors, reltol 1e-6
     - transistors, reltol 1e-7
     - model
   * - H2
     - -112.00
     - -112.00
     - -111.8 (buffer)
   * - H3
     - -127.19
     - -127.19
     -
   * - THD
     - -111.87
     - -111.87
     - -111.90

The two tolerances give the same harmonics, with a 0.2 us step limit, so the transient is converged.

`make model-ron-sweep` and `make model-thd-sweep` write the model's sweeps to build/model/. The Ron sweep
(extracted core) is fitted within 0.72, 1.22 and 0.31 % at tt, slow and fast. THD against amplitude and
frequency (model, every cell extracted), in dB:

.. list-table::
   :header-rows: 1

   * - Corner, peak amplitude
     - 100 Hz
     - 1 kHz
     - 5 kHz
     - 10 kHz
     - 20 kHz
   * - fast, 0.5 V
     - -130.4
     - -111.4
     - -97.4
     - -91.4
     - -85.4
   * - fast, 0.6 V
     - -127.7
     - -109.8
     - -95.8
     - -89.8
     - -83.8
   * - slow, 0.5 V
     - -130.5
     - -112.4
     - -98.5
     - -92.4
     - -86.4
   * - slow, 0.6 V
     - -128.4
     - -110.6
     - -96.6
     - -90.6
     - -84.6
   * - tt, 0.5 V
     - -130.1
     - -111.9
     - -97.9
     - -91.9
     - -85.9
   * - tt, 0.6 V
     - -128.0
     - -110.2
     - -96.3
     - -90.3
     - -84.2
The model's lag is of first order, which holds while the tone stays far below the loop bandwidth near
5 MHz. Its second harmonic grows 20 dB a decade, and a 1 Vpp tone (0.5 V peak) stays under -80 dB up to
20 kHz at every corner, where the Miller buffer crossed -80 dB between 5 and 10 kHz.

A planted fault shows that a circuit slip moves the model. With the compensation capacitor drawn and
typed at a tenth of its width (fault miller_tenth), the phase margin falls to -5.4 degrees and fails its
row. With the Miller buffer, the same slip moved the model's settling from 2.69 to 0.99 us at tt. On the
cascoded buffer the channel oscillates with that copy (OUT between 2.09 and 2.22 V at the end of the
slot), so the settling bench finds no final value and the model bench stops with the settle measure's
reason, which the fault entry does not use. On scratch copies of the schematic at tt, with the
cascode gate's first bias, the output sink cut to 3.27 uA moved the model's falling settling to 2.61 us
against 2.73 us in the channel run, and 1 pF added on VCN removed the cascode gate's tail in both (1.51
against 1.64 us). Noise, kick-back and Ron do not move with Cc.

Select inputs
-------------

S0 and S1 are Schmitt-trigger inputs of long-channel devices, read at VDD levels. The codec's 1.2 V
select register reaches them through level shifters of its own. A pin held between the rails draws the
crowbar current below. Figures are from the select_input bench with every cell extracted, which
sweeps S0 up and down in 1 ms and then holds it at VDD/2.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Rising pin read as 1 (V)
     - 2.05
     - 1.89
     - 2.20
   * - Falling pin read as 0 (V)
     - 1.35
     - 1.21
     - 1.49
   * - Pin at VDD/2 from below (uA)
     - 2.9
     - 2.0
     - 3.7
   * - Pin at VDD/2 from above (uA)
     - 1.9
     - 1.3
     - 2.5
   * - Largest over the sweep (uA)
     - 5.2
     - 4.3
     - 5.9

Break before make is made by feedback. Each channel turns on only once the other three ENB outputs are
high, so a change of one or two bits never connects two pads, whatever the skew between S0 and S1.

Select register
---------------

The codec writes the channel select through sel_register (rtl/sel_register.sv), a two-bit register on
the codec's control clock with a synchronous reset to channel 0. Its outputs sel[1:0] leave straight
from its flip-flops as 1.2 V signals of the codec's core and reach S0 and S1 through the codec's level
shifters, so the channel itself keeps its sg13_hv decoder. The decoder's SystemVerilog model
(rtl/sel_decoder.sv), whose outputs are the settled EN and ENB of the transistor decoder, is used by the
testbenches only.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - Codec control clock, 20 ns period
   * - reset
     - in
     - Synchronous reset to code 0
   * - write
     - in
     - Loads select on the rising edge of clk
   * - select[1:0]
     - in
     - Channel code, S1 S0
   * - sel[1:0]
     - out
     - Registered code, to the level shifters that drive S1 and S0

The decoder model is written as gates, so an unknown code gives unknown enables and not all channels
off. A register that misses its reset can then be seen in simulation.

Two self-checking testbenches run in Icarus Verilog (benches/logic.py), each with the register and the
decoder model. The logic bench drives all 16 changes from one code to another and checks EN and ENB
before and after each capture edge, 36 checks in all. The reset test starts from an unknown state,
resets the register, and resets it again while a write of channel 3 is pending. It counts every unknown
or wrong bit of sel, EN and ENB after each reset edge.

The register alone is hardened by the kit's stock OpenROAD flow (`make flow`, set up in flow/), with a
20 ns clock, the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) standard-cell corners, and a 5 % derate.
The inputs arrive at most 6.0 ns and at least 0.5 ns after the clock edge, and sel[1:0] must settle
6.0 ns before the next one. Each corner is timed alone in OpenSTA on the routed netlist. The same two
testbenches then run on the flow's final netlist (6_final.v) with the kit's standard-cell Verilog
models and no timing, after a check that its ports are exactly clk, reset, write, select[1:0] (in) and
sel[1:0] (out). The flow's own `make lvs` fails as installed, so the hardened block has no LVS. The
density rules of the kit's DRC deck apply to the whole chip after the codec's fill, so they are counted
apart and not as violations (15 on the bare block).

The figures below are from the logic and flow benches of the sign-off run. The slacks are of the
routed standard-cell netlist with the flow's parasitics.

.. list-table::
   :header-rows: 1

   * - Figure
     - Result
     - Limit
   * - Failed checks of the logic bench (RTL)
     - 0
     - 0
   * - Unknown or wrong outputs after reset (RTL)
     - 0
     - 0
   * - Failed checks and wrong or unknown bits on the final netlist
     - 0
     - 0
   * - Routing and DRC violations
     - 0
     - 0
   * - Worst slack at slow, setup or hold (ns)
     - 0.39 (hold)
     - 0 at least
   * - Worst slack at fast, setup or hold (ns)
     - 0.14 (hold)
     - 0 at least
   * - Cells, area
     - 19, 234.1 um2
     -

Clamps
------

Clamp snapback is not modelled, so ESD conduction is shown only in the forward mode (the junction to
the rail conducts) and the on mode (the clamp's channel conducts). The clamp bench puts the drawn
pad_clamp, as extracted, 1 V beyond each rail and takes the whole current into its PAD (rows
clamp_low_total and clamp_high_total). The extraction splits each clamp into single-finger devices, whose
channel current can't be read apart, so the bench also runs a schematic copy of each device at the same
size and finger count and prints its channel current (rows clamp_nmos_channel and clamp_pmos_channel).
All four rows are stretch rows.

.. list-table::
   :header-rows: 1

   * - Current at 1 V beyond the rail (mA)
     - Netlist
     - tt
     - slow
     - fast
   * - Drawn cell, pad below VSS (NMOS channel and junctions)
     - extracted
     - 5.26
     - 4.37
     - 6.39
   * - Drawn cell, pad above VDD (PMOS channel and junctions)
     - extracted
     - 11.86
     - 9.73
     - 14.78
   * - NMOS, channel only
     - schematic
     - 3.26
     - 3.26
     - 3.17
   * - PMOS, channel only
     - schematic
     - 5.50
     - 5.38
     - 5.40

Above the kit's IMAX per finger, its junction model turns linear, so a total current depends on the
finger count. The channel currents do not. The schematic and the layout use the same finger count
(8 NMOS and 14 PMOS fingers). The extraction carries capacitance only, so the wider straps of the drawn
cell do not change these currents; they set what the metal can carry.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
   * - pad_clamp
     - Gate-grounded NMOS (88/0.6 um, 8 fingers) and gate-tied PMOS (266/0.6 um, 14 fingers), the widths
       of the kit's analog pad
   * - pad_series
     - rppd of about 500 Ohm (1 um wide) and a secondary clamp pair (NMOS 18 um, PMOS 52 um)
   * - tg_mux4
     - Four transmission gates, NMOS 3/0.45 um and PMOS 6/0.4 um, each as two fingers with the shared
       drain on MUX
   * - sel_decoder
     - Schmitt inputs, NAND2 decode, a NAND3 lock on the other three ENB outputs, EN and ENB drivers
   * - buffer_opamp
     - NMOS input pair of four 12/1.5 um units a side at 2 uA a side, NMOS cascodes of two 12/1 um units a
       side at 4 uA (2 uA from two bias units at each cascode's source), PMOS mirror load of two 15/1.5 um
       units a side, PMOS second stage 30/1.5 um (two fingers) with a 5 uA sink, Cc of about 1.9 pF
       (cap_cmim) from OUT to the cascode's source, and the cascode gate from 0.5 uA into a 0.3/40 um diode
       over a 2/2 um one. Every bias device is the 2/4 um unit at 1 uA
   * - bias_mirror
     - NMOS diode (one 2/4 um unit) taking the 1 uA reference, with an always-on gate-line device

Changes from the usual 3.3 V channel
------------------------------------

The usual 3.3 V analog input uses the same three stages. On SG13G2 the channel runs on the sg13_hv
devices, and these changes follow from them and from the codec:

* Every device is a thick-oxide sg13_hv MOS. The hv NMOS threshold rises as L shrinks toward
  0.45 um (by about 0.22 V from 2 um), so a longer NMOS clamp leaks more, and the clamp stays at the
  kit pad's 0.6 um and is never lengthened to cut leakage.
* The pads take 0.3 to 3.0 V, which the switches pass with no dead zone, while the channel's signal
  range through the buffer is 1.15 to 2.15 V. The narrower range keeps the buffer's input pair and
  output stage out of their limits at slow and cold and at fast, with the small currents of a 20 uA
  budget.
* The switches are folded, so MUX sees half a drain junction of each device. The switches load MUX with
  12.2 fF against 17.1 fF unfolded at tt, and it carries a further 20 fF of estimated wire between the
  mux and the buffer. The section on the fold below gives what that saves in kicked-back charge.
* The select pins are VDD-level Schmitt inputs with a lock of the other channels, rather than 1.2 V
  inputs with a delay-based break before make. A 1.2 V level leaves the hv NMOS about 0.45 V of
  overdrive, and a delay does not keep an NMOS at 0.3 V and a PMOS at 3.0 V from conducting together.
* The buffer's input pair runs in weak to moderate inversion to keep 1.15 V within its range at slow
  and cold. The compensation capacitor returns to the source of a cascode over the pair, which is held
  from VSS, so that a battery supply's ripple does not reach OUT. The cascode costs about 0.2 V at the top
  of the buffer's input range, and it needs its own 2 uA a side so that the loop through Cc keeps 6 dB of
  gain margin.
* The PMOS clamp's GIDL, not its subthreshold current, is the largest pad leakage at fast, so the clamp
  width stays at the kit pad's and is not raised for forward current.
* The bias cell has no resistor, because an rppd gate-line resistor lost the operating point in
  mismatch runs.

The MUX capacitance comes from an AC run of tg_mux4 alone at tt, outside CI. The buffer's input range,
where OUT follows within 1 mV in unity gain, is held by the input_range rows: 0.53 to 2.83 V at slow and
0.31 to 2.58 V at fast (every cell extracted), against 0.37 to 2.99 V at slow for the Miller buffer.

Kick-back charge and the fold
-----------------------------

A channel switch from 1.15 V to 2.15 V draws charge from the new pad's source while MUX and the buffer's
input follow it. The settling bench prints that charge as kick_fc, the integral of the source current
over 30 us after the edge less its settled current. `make kickback-fold` runs the bench on the schematic
twice, once as drawn and once with each switch given the drain junction of an unfolded device
(ad = W E and pd = 2 (W + E) instead of (W/2) E and 2 (W/2 + E), E = 0.38 um), because an unfolded copy
can't be run against the extracted layout.

.. list-table::
   :header-rows: 1

   * - Kick-back charge (fC)
     - tt
     - slow
     - fast
   * - Every cell extracted (sign-off run)
     - 118.5
     - 120.1
     - 116.1
   * - Schematic, folded switches
     - 122.6
     - 122.9
     - 121.4
   * - Schematic, unfolded switches
     - 127.5
     - 128.4
     - 125.8
The fold saves 4.4 to 5.5 fC, about 4 % of the charge, and the model's junction formula gives the
same saving (4.97, 5.52 and 4.46 fC). Most of the charge is not the mux's junctions, so the fold matters
less here than in a mux that drives a small sampling capacitor directly. The extracted tg_mux4 keeps the
fold: Magic splits each shared drain evenly between the two fingers, and the drain area and perimeter on
MUX add up to the drawn 6.84 pm2 and 42.08 um (tests/test_extracted_fold.py).

The model splits the charge from its own equations (model bench in the sign-off run, every cell
extracted), and its own whole-channel switch, which probes the current at the buffer's input, is printed
beside.

.. list-table::
   :header-rows: 1

   * - Kick-back charge (fC)
     - tt
     - slow
     - fast
   * - MUX node, C_MUX dV (model)
     - 29.0
     - 29.4
     - 28.7
   * - Input pair's net gate charge and INP's wire (model)
     - 79.1
     - 78.0
     - 80.4
   * - Switch's channel charge (model)
     - 14.9
     - 14.2
     - 14.4
   * - Total (model)
     - 123.0
     - 121.6
     - 123.6
   * - Into the buffer's input, whole-channel switch (transistors)
     - 80.2
     - 79.1
     - 81.5
   * - Total, whole-channel switch (transistors)
     - 120.8
     - 122.0
     - 118.7

The buffer takes about 8 fC less than the Miller buffer's 87.5 to 88.1 fC. In the model its gate-drain
term is 10.5 fF against the Miller buffer's 17.1 fF and its gate-source term 71.1 against 78.3 fF at tt.

Drawn cells
-----------

Every leaf cell is drawn with the kit's PCells by a script under layout/ (`make layout` writes
build/gds). Each is clean in the kit's DRC deck and matches its schematic in signoff's LVS, under a
configuration of its own with one row on that cell alone, and every figure of the channel above is taken
on their extractions. The areas are reported by LVS and are not bound.

Every pad-connected device (drain or source on PAD, PROT or a switch input) sits in two closed rings: its
own tie ring (P+ to VSS around an NMOS, N+ to VDD around a PMOS's NWell) and an outer ring of the other
type (an NWell ring with N+ to VDD around the NMOS, a P+ ring to VSS around the PMOS), as I/O clamps are
drawn. Electrons that a pad pulled below VSS injects from its N+ are collected by the outer NWell ring
before they reach a PMOS well. Every source and drain finger of the primary clamps carries a 0.7 um strip
on each of Metal1 to Metal5 with a via column over its whole length, and the strips end on PAD and rail
bars of 3 um (NMOS) and 5 um (PMOS) on the same five layers.

.. list-table::
   :header-rows: 1

   * - Cell
     - Drawing
     - Row, extracted
     - Area (um2)
   * - pad_clamp
     - NMOS 8 x 11 um and PMOS 14 x 19 um, each in a double ring, every finger strapped on Metal1 to Metal5,
       PAD bars joined on Metal2 to Metal5 across the rings
     - clamp_leakage 1.91 nA at fast (5 nA)
     - 1418.9
   * - pad_series
     - rppd 1 x 1.66 um with its PAD head at the cell's edge, secondary PMOS 4 x 13 um and NMOS 2 x 9 um,
       each in a double ring, outer rings tied on Metal3, PROT strap over both
     - series_resistance 538.9 Ohm at slow (590 Ohm)
     - 669.1
   * - tg_mux4
     - four identical gates mirrored about a short MUX strip, each device two fingers with the shared drain
       toward MUX, the pad-side dummies' rows beyond the switches', each enable carried to the other
       type's dummy on Metal4, the break dummy on the MUX strip next to the rings with its rsil in the
       NMOS row, the NMOS rows and the PMOS well each in a double ring
     - switch_ron 1746.8 Ohm at slow (1900 Ohm)
     - 1007.7
   * - sel_decoder
     - the static gates in one row, NMOS in a ptap ring and PMOS in an ntap-ringed NWell, a routing channel
       between them, the S0 and S1 Schmitt inputs at the left end, decode, lock and gate of each channel
       side by side, and EN and ENB leaving on Metal4, a layer only they use, toward the mux at the right,
       lines of different channels two tracks apart, and the NOR4 and inverter of NONE and NONEB after
       the drive inverters
     - break_before_make 2.80 ns at slow (1 ns at least), the drawn decoder driving the tg_mux4 schematic
     - 3205.8
   * - tg_mux8
     - tg_mux4's drawing with four gates on each side of the MUX strip, the input bars nested, and
       dummies of its own sizes
     - switch_ron 1746.8 Ohm at slow (1900 Ohm)
     - 2006.9
   * - sel_decoder8
     - sel_decoder's row with a third Schmitt input, and for each channel a NAND3 decode, a NAND3 lock
       over the other three ENB of its half and a NOR3 enable gate; each half's ENB meet in one shared
       NAND4 lock for the other half, and NONE from a NOR4 of each half's EN, a NAND2 and an inverter
     - break_before_make 3.38 ns at slow (1 ns at least), the drawn decoder driving the tg_mux8 schematic
     - 10285.6
   * - buffer_opamp
     - the input pair as ABBA over BAAB with a dummy at each end, the cascodes above in ABBA order, the load
       ABBA with dummies on the pair's columns in one orientation, the second stage in the load's well, the
       fourteen VBN units and two dummies in one ring with one poly band, the cascode gate's diodes in a
       ring of their own, Cc as one cap_cmim with its top plate on C2 and its bottom plate (Metal5) on OUT
     - phase_margin 71.8 degrees at fast (55 at least), VBN from the bias_mirror schematic and 1 uA
     - 6865.3
   * - bias_mirror
     - the diode as one unit with a dummy at each side, the same unit and orientation as the buffer's unit
       row, and the gate line
     - tail_ratio 3.99 at slow (3.9 to 4.1), VBN loaded by the buffer's fourteen units at their drain levels
     - 159.7

.. image:: pad_clamp_layout.png
   :width: 45 %
.. image:: pad_series_layout.png
   :width: 45 %
.. image:: tg_mux4_layout.png
   :width: 45 %
.. image:: sel_decoder_layout.png
   :width: 90 %
.. image:: tg_mux8_layout.png
   :width: 45 %
.. image:: sel_decoder8_layout.png
   :width: 90 %
.. image:: buffer_opamp_layout.png
   :width: 45 %
.. image:: bias_mirror_layout.png
   :width: 30 %

Cc's bottom plate carries the larger parasitic to the substrate, so it sits on OUT, which the second stage
drives, and its top plate on C2. The extraction puts 13.0 fF from C2 to VSS and 17.3 fF from OUT to VSS,
2.7 fF from OUT to C2 beside Cc's 1.95 pF, and 1.1 fF from OUT to X. The tail node couples 7.9 fF to C1
and 2.5 fF to C2, where the two verticals run side by side beside the pair. The bias mirror's diode sits
in its own ring, about 12 um from the buffer's first tail unit once the cells abut. The channel's macro,
which is not drawn yet, is to place it inside the buffer's unit row (design review, finding 43). About
1000 um2 above Cc in buffer_opamp is left empty.

layout/rules.py measures on the drawn GDS two of the kit's rules and two figures of the project's own.

.. list-table::
   :header-rows: 1

   * - Figure
     - Result (worst cell)
     - Limit
   * - Largest distance of N+ active outside NWell to a contacted substrate tie (LU.b)
     - 11.2 um (buffer_opamp); pad_clamp 8.01, pad_series 2.13, tg_mux4 2.56, tg_mux8 5.32,
       sel_decoder 1.60, sel_decoder8 1.60, bias_mirror 3.49
     - 20 um at most
   * - Least space beside a wide line, over its rule's space
     - 0.04 um (pad_clamp); pad_series 0.14, tg_mux4 0.36, tg_mux8 0.36, sel_decoder 0.93,
       sel_decoder8 0.93, buffer_opamp 0.16, bias_mirror 0.17
     - 0 at least
   * - Area of pad-connected N+ or P+ active outside a closed double ring
     - 0 um2 (every cell with a pad net; the decoders, buffer_opamp and bias_mirror have none)
     - 0 at most
   * - Least metal cross-section per um of gate width between a primary clamp finger and PAD or a rail
     - 0.0438 um2/um (pad_clamp)
     - 0.02244 um2/um at least

The guard figure joins Activ (cut by the gates), the contacts, the metals and the vias into nets named by
the cells' port labels. N+ on a pad net counts as guarded only inside a closed ptap ring on VSS that is
itself inside a closed ntap ring on VDD, and P+ only inside a closed ntap ring on VDD whose NWell lies
inside a closed ptap ring on VSS. A single ring of either type does not count. The cells as first drawn,
with one ring each, read 92.8 um2 (67.3 um2 in pad_clamp). The planted layout fault outer_ring_left_out, a copy of
pad_clamp with the NMOS clamp's outer NWell ring left out, reads 16.72 um2. That copy still matches in
LVS, and it also fails the kit's DRC at the Via1 (V1.c1) of the tie that joined the missing ring to the
PMOS's rings. The fault entry of the channel's configuration reruns the guard row alone.

The strap figure follows each clamp finger's metal, summed over the layers that vias join over the finger,
to the first stretch of the labelled PAD or rail metal, and divides its narrowest cross-section (width
times the layer's thickness, 0.42 um for Metal1 and 0.49 um for Metal2 to Metal5 from the kit's process
specification) by the gate width that the finger serves. Each bar is swept along the fingers that reach
it, divided by their whole gate width. The limit is the same figure measured by the same code on the
kit's analog pad, sg13g2_IOPadAnalog (`make kit-strap`), where the PMOS clamp's drain fingers set it
with 0.61 um of Metal2 over 13.32 um of gate. The fingers here are 11 and 19 um against the kit's 4.4 and
6.66 um, which is why the figure is taken per um of width. The cells as first drawn read 0.00177 um2/um,
one finger's 0.16 um of Metal1.

The extra metal and the rings add wiring capacitance to each pad, about 236 fF to VDD and 89 fF to VSS
in the extraction, against 32 fF before. No row of the channel moved with it (ron 2286 Ohm at slow,
pad_na 2.33 nA at fast, settle_us 3.03 us at slow, from single bench runs on the new extraction with
the Miller buffer).

Eight-input version
-------------------

padmux8 is the same channel with eight pads. Eight pad_clamp and pad_series copies feed tg_mux8, eight
folded gates identical to tg_mux4's about one MUX strip, and sel_decoder8 decodes S0, S1 and S2 (code
k = 4 S2 + 2 S1 + S0 selects PADk) through the same kind of lock. A channel's enable gate waits for the
other three ENB of its own half, through a NAND3 of its own, and for the four ENB of the other half,
through that half's shared NAND4, so that it turns on only once the other seven ENB are high. The bias
mirror and the buffer are the four-input channel's. netlist/padmux8.spice carries the same route loads
between cells, and signoff/padmux8.toml includes the same limits file. Its benches under benches/padmux8/
keep the four-input names and figures, and benches/padmux8_decks.py types out those that differ only in
the pad count. The select register of three bits, rtl/sel_register8.sv, resets to code 0 and is hardened
by the same flow (flow/config8.mk).

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - PAD0 to PAD7
     - analog in
     - Pads, 0.3 to 3.0 V
   * - S0, S1, S2
     - digital in
     - Channel select at VDD levels. Code k (S2 S1 S0) selects PADk
   * - OUT, IBIAS, VDD, VSS
     - as in the four-input channel
     -

Every row of padmux8 beside the four-input channel's, from the same whole run of .ci/run (every cell
extracted, each channel's own configuration), at tt, slow and fast:

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - padmux
     - padmux8
     - Limit
   * - Worst abs(OUT - selected pad) (mV)
     - channel
     - 0.0158, 0.0127, 0.0218
     - 0.0158, 0.0127, 0.0218
     - 5
   * - Supply current at tt (uA)
     - supply
     - 15.66
     - 15.66
     - 20
   * - Settling to 1 mV, 1.15 to 2.15 V and back (us)
     - settling
     - 1.78, 1.85, 1.75
     - 1.79, 1.86, 1.75
     - 10
   * - Kick-back charge, 1.15 to 2.15 V (fC)
     - settling
     - 118.5, 120.1, 116.1
     - 130.7, 132.3, 128.4
     -
   * - Phase margin, least over every unity crossing (degrees)
     - stability
     - 77.2, 81.8, 71.8
     - 77.2, 81.8, 71.8
     - 55 at least
   * - Gain margin (dB)
     - stability
     - 8.33, 8.14, 8.43
     - 8.33, 8.14, 8.43
     - 6 at least
   * - Supply rejection at 1 kHz and 20 kHz (dB)
     - psrr
     - 99.9/73.8, 94.5/68.5, 98.7/72.6
     - 99.8/73.7, 94.4/68.4, 98.6/72.5
     - 70 and 50 at least
   * - Supply rejection at 3.0 V, worst of -20 and 85 C (dB)
     - psrr
     - 96.6/70.5, 87.1/61.1, 99.3/73.2
     - 96.6/70.5, 87.1/61.0, 98.1/73.1
     - 70 and 50 at least
   * - On-resistance at slow (Ohm)
     - ron
     - 2286
     - 2286
     - 3000
   * - Pad leakage at fast (nA)
     - leakage
     - 2.33
     - 2.39
     - 5
   * - Pad leakage at 85 C (nA)
     - leakage
     - 0.69, 0.30, 2.33
     - 0.69, 0.33, 2.39
     - 0.5 (stretch)
   * - Offset sigma at tt, 30 samples (mV)
     - offset
     - 2.07
     - 1.89
     - 3
   * - Output noise at 85 C (uVrms)
     - noise
     - 17.2, 17.8, 16.7
     - 17.2, 17.8, 16.7
     - 60
   * - Model's noise against the transistors (%)
     - model
     - 0.38, 0.28, 0.48
     - 0.38, 0.28, 0.48
     - 15
   * - THD, 1 Vpp at 1 kHz (dB, model)
     - model
     - -111.9, -112.4, -111.4
     - -111.9, -112.5, -111.4
     - -80 (stretch)
   * - Charge from the old pad after a select edge (fC)
     - switching
     - 25.0, 22.5, 26.1
     - 24.7, 19.6, 17.4
     - 100
   * - Largest move of a third channel's enable (V)
     - switching
     - 0.046, 0.041, 0.050
     - 0.065, 0.063, 0.067
     - 0.3
   * - Charge while two channels conduct (fC), wrong selections
     - switching
     - 0, 0
     - 0, 0
     - 1, 0
   * - Select pin levels, rising and falling (share of VDD)
     - select_input
     - 0.620/0.409, 0.630/0.403, 0.611/0.414
     - 0.620/0.409, 0.630/0.403, 0.611/0.414
     - 0.7 at most, 0.3 at least
   * - Select logic and register flow: failures, slack at slow and fast (ns)
     - logic, flow
     - 0, 0.39, 0.14
     - 0, 0.39, 0.14
     - 0, 0 at least

The buffer-alone benches (stability) are the same decks in both configurations. The noise and THD
figures are the buffer's, so they hardly move with the mux. The offset figures are two different draws of
30 seeded samples, because the eight-input netlist draws its mismatch over more devices. padmux8 has no
rows of the buffer's input range (a bench of the buffer alone, the same as the four-input channel's), of
offset at slow and fast, or of switching with mismatch samples: one switching run of eight inputs takes
about 10 minutes at slow, so its mismatch samples are left to `make mismatch8-200`, whose switching
runs were not made. Its offset bench ran once with 200 samples at tt outside CI (`signoff sim
signoff/padmux8.toml offset --corner tt --samples 200`, every cell extracted): every sample converged,
with a sigma of 1.73 mV and offsets from -4.84 to 5.73 mV.

The eight-input switching bench makes each of the 56 directed code changes once (24 one-bit, 24 two-bit
and 8 three-bit changes), where the four-input bench makes each of its 12 changes twice, once with the old
pad low and once with it high. The old pad is low on a change up between codes of unlike parity, or down
between codes of like parity, so that every channel turns off and on with its pad at each end, and
benches/switching.py holds each run to that coverage. The eight-input deck runs at reltol 1e-3, where
the four-input one runs at 1e-4: at tt and slow the charge read within 0.04 fC and the glitch within
2.2 mV of 1e-4. The worst third-channel enable move, 0.067 V at fast, is ENB6 on a change from code 7
to 4, across the halves.

The MUX node carries eight switches' junctions and overlaps and a longer strip. The model's kick-back
split (model bench in the same run) and the fold's saving follow the channel count read from the
netlist:

.. list-table::
   :header-rows: 1

   * - Figure (tt, slow, fast)
     - padmux
     - padmux8
   * - C_MUX by the model's formula (fF)
     - 29.0, 29.4, 28.7
     - 38.0, 38.7, 37.4
   * - C_MUX from the model's own run (fF)
     - 33.1, 35.4, 30.7
     - 45.5, 48.3, 42.8
   * - Kick-back into MUX, C_MUX dV (fC, model)
     - 29.0, 29.4, 28.7
     - 38.0, 38.8, 37.4
   * - Kick-back into the buffer's input (fC, model)
     - 79.1, 78.0, 80.4
     - 79.1, 78.0, 80.4
   * - Kick-back of the switch's channel (fC, model)
     - 14.9, 14.2, 14.4
     - 14.9, 14.2, 14.4
   * - Kick-back, total (fC, model)
     - 123.0, 121.6, 123.6
     - 132.1, 131.0, 132.3
   * - Kick-back, total (fC, settling bench)
     - 118.5, 120.1, 116.1
     - 130.7, 132.3, 128.4
   * - The fold's saving (fC, model)
     - 4.97, 5.52, 4.46
     - 9.94, 11.04, 8.92

The fold saves twice as much in the eight-input channel. `make kickback-fold8`, run once on the schematic
while the eight-input version was built (with an earlier decoder, which does not take part in the switch
from 1.15 to 2.15 V), read 9.81, 10.80 and 8.94 fC against the four-input 4.89, 5.46 and 4.45 fC. The
extracted tg_mux8 puts on MUX the fold's drain area and perimeter of its eight gates within 3 %
(tests/test_extracted_fold.py). Scratch AC runs of the cell alone, all switches off, read 25.5 fF on MUX at
tt and 1.65 V (13.1 fF for tg_mux4): 8.2 fF of drain junctions, 9.1 fF of wiring and about 8.3 fF of gate
overlap.

The selected pad's leakage with seven off switches on MUX is 2.39 nA at fast (selected_pad_na, the same
as the worst pad's), against 2.33 nA with three in the four-input channel. The stretch row of 0.5 nA at
85 C is missed at tt and fast, as in the four-input channel, because the primary PMOS clamp carries most
of the leak.

The decoder's own configuration drives the tg_mux8 schematic from the drawn decoder over the same 56
changes: the least break is 3.20 ns at slow, on a change from code 0 to 4, and the longest 6.05 ns, on a
change from 7 to 3 between the halves, whose shared lock is the later one (design review, finding 49). A
third channel's enable moves at most 0.064 V there. A scratch deck of the extracted decoder alone, with a
code held, drew about 2.0 nA at fast and 85 C and 0.03 to 0.05 nA at tt, and read the same Schmitt
levels on all three pins (0.62 and 0.41 VDD at tt).

.. list-table::
   :header-rows: 1

   * - Area
     - padmux
     - padmux8
   * - Mux (um2, LVS)
     - tg_mux4 1007.7
     - tg_mux8 2006.9
   * - Decoder (um2, LVS)
     - sel_decoder 3205.8
     - sel_decoder8 10285.6
   * - Select register (standard cells, flow)
     - 19 cells, 234.1 um2
     - 27 cells, 335.7 um2

`make crossings8` ran once outside CI, every cell extracted, at the same seven crossings of the ranges as
the four-input channel's crossings (sweeps/crossings8.toml), on the channel, supply, settling, psrr, ron,
leakage, noise, switching and select_input benches. Every row is met but the stretch row of leakage:

.. list-table::
   :header-rows: 1

   * - Row
     - Worst over the seven crossings
     - Point
     - Limit
   * - function
     - 0.0224 mV
     - hot_low
     - 5 mV
   * - supply_current
     - 15.73 uA
     - fast_wcs
     - 20 uA
   * - settling
     - 1.91 us
     - slow_hot_high
     - 10 us
   * - ron
     - 2489 Ohm
     - slow_hot_low
     - 3000 Ohm
   * - pad_leakage
     - 2.55 nA
     - hot_low
     - 5 nA
   * - noise
     - 17.8 uVrms
     - slow_hot_low, 85 C
     - 60 uVrms
   * - psrr_1k, psrr_20k
     - 87.1 dB, 61.0 dB
     - slow_hot_low
     - 70 dB, 50 dB at least
   * - switching_charge, switching_glitch
     - 28.7 fC, 0.074 V
     - fast_cold_high
     - 100 fC, 0.3 V
   * - switching_overlap, switching_selection
     - 0 fC, 0
     - every point
     - 1 fC, 0
   * - select_high_level, select_low_level
     - 0.630, 0.403 VDD
     - slow_bcs
     - 0.7 at most, 0.3 at least
   * - pad_leakage_stretch
     - 2.55 nA (missed at four of seven points)
     - hot_low, 85 C
     - 0.5 nA (stretch)

Planted faults of padmux8: lock_lost8 (the enable gates' lock inputs of sel_decoder8 tied to VSS) is
caught by switching_overlap, dropped_reset8 (the three-bit register's reset dropped) by logic_reset, and
miller_tenth, the four-input channel's patch of the shared buffer, by phase_margin.

Charge-injection cancellation
-----------------------------

A select change moves charge between the pads' sources. When the old switch opens, its channel charge and
gate feedthrough leave partly into its pad and partly onto MUX, which floats for the break of 2.5 to
4 ns. The NMOS's channel charge falls and the PMOS's grows with the level, so one switch of the drawn
tg_mux4 opened onto 1 pF injects -9.0 fC at 0.3 V and +9.1 fC at 3.0 V at tt, crossing zero near 1.8 V.
Sizing alone could cancel it at one level only. Dummies on MUX for every channel would each add their
junctions to MUX, several times the fold's saving, and would leave the charge drawn from the new source
unchanged. The channel therefore cancels in two places:

- pad-side dummies on every channel, source and drain on INk, the NMOS dummy's gate on ENBk and the PMOS
  dummy's on ENk. Each takes back the share of its switch's charge that goes into the pad as the switch
  opens, and gives it back as the switch closes, at every level, because it is the same device type at the
  same level. They cost MUX nothing. Their widths (NMOS 1.96 um, PMOS 3.48 um, at the switches' lengths,
  against switches of 3 and 6 um) were set on the drawn channel from the measured split of the charge, not
  from the textbook half.
- one break dummy on MUX, a transmission gate of 0.35/1.2 um NMOS and 0.77/1.1 um PMOS whose gates are
  the decoder's NONE and NONEB. NONE is high while every ENB is high, which is the break, and comes from a
  NOR4 of every EN (a NOR4 of each half's EN, a NAND2 and an inverter in sel_decoder8). The dummy takes back
  the old switch's share on MUX for the rest of the break and gives it back as the new switch closes. Its
  long channel gives the charge with little junction. Its far end returns to MUX through one rsil, because
  Magic books a net's whole Metal1 area as the junction of a device whose two ends share that net.

The injection bench (benches/injection.sp, typed by benches/injection_deck.py, and its eight-input copy)
holds every pad at 0.3, 1.15, 1.65, 2.15 and 3.0 V in turn through 1 kOhm and makes every one-bit select
change in both directions at each level (40 changes, 120 with eight inputs). benches/injection.py prints
the charge that the old and the new pad's source deliver over 30 us after the edge less each source's
settled current, MUX's peak during the break, MUX's residual just before the new switch conducts (0.3 V of
gate drive, as the switching bench counts conduction), OUT's largest move at the levels within 1.15 to
2.15 V, and the break dummy's lag behind the old switch's turn-off. The rows bind the sources' charge and the
residual at a quarter of the uncancelled channel's worst and OUT's move at half of it. MUX's peak is
printed and bound by nothing, because a dummy that acts after the old switch can't lower it everywhere
(design review, finding 32).

.. list-table::
   :header-rows: 1

   * - Figure (tt, slow, fast)
     - Uncancelled
     - Cancelled
     - Bound
   * - padmux: source charge (fC)
     - 8.97, 7.22, 11.06
     - 1.19, 1.07, 1.58
     - 2.76
   * - padmux: MUX residual (mV)
     - 29.2, 28.7, 33.4
     - 5.6, 5.2, 6.4
     - 8.34
   * - padmux: OUT move (mV)
     - 3.97, 4.42, 3.60
     - 1.87, 1.85, 1.79
     - 2.2
   * - padmux: MUX peak (mV)
     - 34.0, 29.4, 37.9
     - 25.4, 24.5, 31.2
     - none
   * - padmux: least break (ns)
     - 2.80, 3.15, 2.52
     - 2.88, 3.28, 2.59
     - none
   * - padmux: longest lag of the break dummy (ns)
     - no dummy
     - 0.27, 0.43, 0.21
     - none
   * - padmux8: source charge (fC)
     - 9.98, 7.95, 12.46
     - 2.02, 1.73, 2.20
     - 3.11
   * - padmux8: MUX residual (mV)
     - 28.8, 27.4, 29.4
     - 6.4, 6.4, 7.5
     - 7.34
   * - padmux8: OUT move (mV)
     - 5.95, 6.54, 5.40
     - 2.60, 2.53, 2.54
     - 3.26
   * - padmux8: MUX peak (mV)
     - 29.6, 27.7, 33.3
     - 24.5, 21.3, 27.1
     - none
   * - padmux8: least break (ns)
     - 2.98, 3.68, 2.57
     - 3.12, 3.83, 2.68
     - none
   * - padmux8: longest lag of the break dummy (ns)
     - no dummy
     - 0.47, 0.53, 0.46
     - none

The uncancelled figures are the injection bench's runs of the channel before the cancellation (commit
16ae757, `signoff sim signoff/padmux.toml injection --corner tt,slow,fast` and the same for padmux8,
every cell extracted). The cancelled figures are from the last whole run of .ci/run. OUT moves more than
the buffer's bandwidth alone would give, because the few-ns pulse on MUX sets the buffer ringing at about
9 MHz for about 300 ns (design failures, entry 47). The short deck benches/injection_ends.sp makes code 0
to 1 and back at 0.3 and 3.0 V, where the row injection_source_ends catches the planted slip of channel 0's
NMOS dummy onto EN0 (23.2 fC at tt against 2.76 fC).

.. image:: injection.png
   :alt: injected charge against pad level, with and without the dummies

The left plot is the discrete multiplexers' figure: one switch of the drawn tg_mux4 opened onto 1 pF on
its pad side from a fixed input on MUX, its EN and ENB from the sel_decoder schematic. It follows how
discrete multiplexers are characterised and is bound by no row. The right plot is the channel's largest
source charge at each level. Both are drawn by scripts/plot_injection.py from the runs above.

.. list-table::
   :header-rows: 1

   * - Figure (tt, slow, fast)
     - Uncancelled
     - Cancelled
     - Bound
   * - padmux: kick-back charge (fC)
     - 118.47, 120.06, 116.08
     - 119.42, 120.04, 118.90
     - the uncancelled figure at each corner
   * - padmux: C_MUX from the model's run (fF)
     - 33.06, 35.44, 30.71
     - 35.30, 37.74, 32.90
     - 36.3 at tt
   * - padmux: settling (us)
     - 1.78, 1.85, 1.75
     - 1.78, 1.85, 1.75
     - 10
   * - padmux8: kick-back charge (fC)
     - 130.67, 132.34, 128.35
     - 131.79, 132.87, 130.88
     - the uncancelled figure at each corner
   * - padmux8: C_MUX from the model's run (fF)
     - 45.52, 48.29, 42.83
     - 47.85, 50.69, 45.10
     - 50.0 at tt
   * - padmux8: settling (us)
     - 1.79, 1.86, 1.75
     - 1.79, 1.85, 1.75
     - 10

The cancellation costs MUX about 2.2 fF at tt in the four-input channel and 2.3 fF in the eight-input
one, within the 10 % the rows allow, and it leaves settling, Ron (1746.8 Ohm for one gate at slow) and the
pad leakage where they were. The kick-back charge, which the rows hold to the uncancelled channel's figure
at each corner, rises by up to 2.8 fC in padmux and 2.5 fC in padmux8 and stands on signoff/pending after
three attempts at the break structure's drawing (design failures, entry 53). The decoders' NONE gates and
the break dummy each add about 1 fC, and the settling bench's reltol of 1e-4 moves the figure by 2.5 to
3 fC, more than the rows' margins. padmux8's residual at fast, 7.52 mV against 7.34 mV, also stands on
signoff/pending (entry 61). The one-switch curves are from `make injection-curve` (after) and the same
bench on the uncancelled tg_mux4 (before). The channel's curves are the injection runs named above.
