fullswing-padmux datasheet
==========================

fullswing-padmux is a four-to-one analog input channel for a battery-powered audio codec on IHP SG13G2.
Each pad has a primary clamp, an rppd series resistor and a secondary clamp. A transmission-gate
multiplexer of folded switches selects one of the four protected pads, and a two-stage Miller op-amp in
unity gain buffers it into the codec's 5 pF sampling capacitor. Every device is the kit's sg13_hv MOS,
rppd or cap_cmim.

Every figure in this datasheet is from a schematic simulation in ngspice with the kit's models, with the
fold's junction areas and estimated wire loads. No cell is drawn yet, so no figure is extracted, and the
Python model of errors and noise is not built yet, so no figure is from the model.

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
input pair runs out of headroom at slow and cold.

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
`signoff run signoff/padmux.toml` and by `signoff sim` of that bench. The noise bench runs each corner
at 85 C. The offset figure is the sigma of 30 seeded mismatch samples. The sign-off runs them at tt, and
the slow and fast figures are from `signoff sim signoff/padmux.toml offset --corner slow` (and fast),
which CI does not run.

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
     - 0.0038
     - 0.0056
     - 0.0018
     - 5
   * - Supply current, reference included (uA)
     - supply
     - 15.07
     -
     -
     - 20 at tt
   * - Settling to 1 mV, 1.15 to 2.15 V and back (us)
     - settling
     - 2.73
     - 3.03
     - 2.42
     - 10
   * - Phase margin in unity gain (degrees)
     - stability
     - 99.7
     - 110.3
     - 89.8
     - 55 at least
   * - Unity-gain frequency of the loop (MHz)
     - stability
     - 1.13
     - 1.32
     - 1.01
     -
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
     - 3.90
     - 5 at fast
   * - Pad leakage at 85 C (nA)
     - leakage
     - 0.79
     - 0.30
     - 3.90
     - 0.5 (stretch)
   * - Buffer offset sigma, untrimmed (mV)
     - offset
     - 1.70
     - 1.70
     - 1.70
     - 3
   * - Output noise, 20 Hz to 20 kHz, at 85 C (uVrms)
     - noise
     - 12.1
     - 12.6
     - 11.7
     - 60
   * - Charge from the old pad after a select edge (fC)
     - switching
     - 10.6
     - 10.5
     - 11.0
     - 100
   * - Largest move of a third channel's enable (V)
     - switching
     - 0.0382
     - 0.0365
     - 0.0405
     - 0.3

The stretch limit of 0.5 nA at 85 C is missed at tt and fast. At fast the primary PMOS clamp leaks
3.26 nA, of which 1.80 nA is GIDL, and that clamp's width is set by the kit's analog pad. THD from a
10 kOhm source is a figure of the model, which is not built yet.

Select inputs
-------------

S0 and S1 are Schmitt-trigger inputs of long-channel devices, read at VDD levels. The codec's 1.2 V
select register reaches them through level shifters of its own. A pin held between the rails draws the
crowbar current below. Figures are from the select_input bench, which sweeps S0 up and down in 1 ms and
then holds it at VDD/2.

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

Clamps
------

Clamp snapback is not modelled, so ESD conduction is shown only in the forward mode (the junction to
the rail conducts) and the on mode (the clamp's channel conducts). The clamp bench puts each primary
clamp 1 V beyond its rail.

.. list-table::
   :header-rows: 1

   * - Clamp current at 1 V beyond the rail (mA)
     - tt
     - slow
     - fast
   * - NMOS, channel
     - 3.26
     - 3.26
     - 3.17
   * - NMOS, total
     - 3.92
     - 3.65
     - 4.18
   * - PMOS, channel
     - 5.50
     - 5.38
     - 5.40
   * - PMOS, total
     - 7.45
     - 6.74
     - 8.18

Above the kit's IMAX per finger, its junction model turns linear, so a total current depends on the
finger count. The channel currents do not. The schematic uses the finger count that the layout will
have (8 NMOS and 14 PMOS fingers).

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
     - NMOS input pair 48/1.5 um, PMOS load 30/1.5 um, PMOS second stage with a 10 uA sink, Cc of
       about 8 pF (cap_cmim) and an rppd nulling resistor of about 15.5 kOhm
   * - bias_mirror
     - NMOS diode of unit devices taking the 1 uA reference, with an always-on gate-line device

Changes from the usual 3.3 V channel
------------------------------------

The usual 3.3 V analog input uses the same three stages. On SG13G2 the channel runs on the sg13_hv
devices, and these changes follow from them and from the codec:

* The switches are folded, so MUX sees half a drain junction of each device. The switches load MUX with
  12.2 fF against 17.1 fF unfolded at tt, and it carries a further 20 fF of estimated wire.
* The select pins are VDD-level Schmitt inputs with a lock of the other channels, rather than 1.2 V
  inputs with a delay-based break before make. A 1.2 V level leaves the hv NMOS about 0.45 V of
  overdrive, and a delay does not keep an NMOS at 0.3 V and a PMOS at 3.0 V from conducting together.
* The buffer's input pair runs in weak to moderate inversion to keep 1.15 V within its range at slow
  and cold. Its high gm/ID needs a Miller capacitor of about 8 pF to keep the unity-gain frequency near
  1 MHz.
* The PMOS clamp's GIDL, not its subthreshold current, is the largest pad leakage at fast, so the clamp
  width stays at the kit pad's and is not raised for forward current.
* The bias cell has no resistor, because an rppd gate-line resistor lost the operating point in
  mismatch runs.

The MUX capacitance and the input range below come from runs outside CI: an AC run of tg_mux4 alone at
tt, and a DC sweep of buffer_opamp alone in unity gain, whose input range is 0.37 to 2.99 V at slow and
0.30 to 3.58 V at fast.

Area
----

No cell is drawn yet, so no area is reported.
