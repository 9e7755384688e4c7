Bandgap and bias
================

The bandgap cell makes vbg and a PTAT current. The bias cell turns them, with
a constant-gm core of its own, into every current and reference voltage that
the other blocks take. Ports are in subcircuit order as in the block ports
table, and every current leaves through a PMOS mirror into the consumer's
diode-connected NMOS.

bandgap
-------

Three pnp_05v5 branches (W3p40L3p40) share one PMOS mirror (40/2, four
fingers, 10 uA a branch). Q1 is one unit, Q2 is eight units behind R1
(5.4 kohm, so Vt ln 8 over R1 is 10 uA), and Q3 is one unit behind R2
(48.5 kohm). vbg is taken at the top of R2. R2 was set for the flattest vbg
from -40 to 85 C, which lands vbg at 1.232 V rather than 1.20 V. A fourth
mirror branch sources iptat.

The error amplifier has an nfet_01v8_lvt input pair (8/1) on a 4.4 uA tail
and a PMOS mirror load, so its output, the mirror gate, is referred to vdd and
follows it. The tail is fed from a res_xhigh_po resistor to vdd. A 1.8 pF MIM
capacitor from the gate to vdd sets the dominant pole. At power-up a weak pull-up
(0.42/20, 0.5 uA) holds a kick node high and an NMOS pulls the mirror gate
down. Once vbg passes about 0.5 V the kick is released.

The cell draws 50 uA (0.09 mW at tt).

bias
----

**Constant-gm core.** A 1:4 NMOS pair (4/2 and four fingers of 4/2) with a
5.7 kohm res_high_po source resistor and a PMOS mirror (10/1) runs at 20 uA.
It has its own start-up of the same form as the bandgap's. Seven PMOS copies
(10/1) give ib_amp, ib_div2, ib_c2c, ib_out, ib_det, ib_comp and ib_reg. The
core holds gm, not current, so the current moves with the resistor corner
and with mobility.

**Bandgap-referenced current and ladder.** A five-transistor amplifier (NMOS
pair 1/4 on a 5 uA tail from the core) drives the gate of a PMOS of ten 6/2
fingers, whose drain feeds a ladder of 74 identical res_high_po units
(1.32 kohm) to vss. The loop holds the ladder top at vbg, so the ladder
carries vbg over 98 kohm, 12.5 uA. The taps are 36, 51 and 66 units from the
bottom.

.. list-table::
   :header-rows: 1

   * - Output
     - Made from
     - Value at tt
   * - vcal_lo, vmid, vcal_hi
     - ladder taps 36, 51 and 66 of 74
     - 0.599, 0.849, 1.099 V
   * - icp
     - 20 fingers of the ladder mirror
     - 25.0 uA
   * - iwin
     - 8 fingers plus 1, 2, 4 and 8 fingers switched by target0 to target3
     - 1.25 uA times (8 + target)
   * - iptat
     - half of iptat_in, through an NMOS and a PMOS mirror
     - 4.9 uA
   * - vref_reg
     - vbg through 1.04 Mohm and 7.6 pF
     - 1.232 V, pole at 20 kHz

**Varactor biases.** vvar0 to vvar2 set the gate bias of the oscillator's three
varactor sections. Each is a ladder tap (11, 23 and 38 units) through a 1 Mohm
res_xhigh_po and 3.6 pF MIM low-pass (pole near 45 kHz), buffered by a
pfet_01v8_lvt source follower (80/0.5, body on its source) on 40 uA from two
core units. The follower sits about 0.46 V above its tap and has an output
resistance near 0.9 kohm. The oscillator's gate resistors need that low a
source, because a source of tens of kohm would put the gate nodes' pole near
the loop's crossover and make the gain the loop sees differ from the one the
calibration counts.

.. list-table::
   :header-rows: 1

   * - Output
     - Tap
     - Value at tt
   * - vvar0
     - 11
     - 0.640 V
   * - vvar1
     - 23
     - 0.832 V
   * - vvar2
     - 38
     - 1.071 V

Each switched window branch has a series PMOS switch driven through an
inverter from its target bit. The taps are about 20 kohm, and they drive only
gates, so they are not buffered. The reference filter is four 266 um
res_high_po (W 0.35) in series and four 30x30 MIM capacitors. An nfet and
pfet pair across it is closed while ref_fast is high.

Bandgap and bias drew 0.54 mW together at tt with all outputs loaded before
the varactor followers were added. The followers take 120 uA more from vdd,
about 0.22 mW at tt by their sizes; the bias bench has not been rerun since.

The bandgap bench ramps vdd over 10 us and vbg ends within 2 uV of its DC
value at every corner. Both cells also start in the regulator bench, whose
supply ramps over 2 us. A 10 mV step on vbg, run once outside the benches,
moved the ladder top with 5 to 8 % overshoot at tt, ff, and ss at -40 C.

Results
-------

Schematic, benches bandgap and bias, loads as the bench describes (2/1
diode-connected nfet_01v8 on every current output).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - vbg (V)
     - 1.2320
     - 1.2288
     - 1.2300
   * - vbg drift, -40 to 85 C (mV)
     - 2.4
     - 2.4
     - 3.0
   * - vbg supply rejection at 1 kHz (dB)
     - 39.2
     - 35.2
     - 44.9
   * - iptat of the bandgap (uA)
     - 10.0
     - 10.2
     - 9.4
   * - icp (uA)
     - 25.0
     - 21.6
     - 29.6
   * - ib, each of seven (uA)
     - 20.1
     - 19.0
     - 20.1
   * - iwin at target 0, 4, 8 (uA)
     - 10.0, 15.0, 20.0
     - 8.6, 12.9, 17.2
     - 11.9, 17.8, 23.7
   * - iptat (uA)
     - 4.91
     - 4.95
     - 4.65
   * - vmid (V)
     - 0.8490
     - 0.8468
     - 0.8476
   * - vcal_lo, vcal_hi (V)
     - 0.5993, 1.0987
     - 0.5977, 1.0958
     - 0.5983, 1.0968
   * - vref_reg filter pole (kHz)
     - 20.0
     - 15.7
     - 26.3
   * - Power of bandgap and bias (mW)
     - 0.535
     - 0.477
     - 0.580

icp and iwin follow the resistor corner by design, so that the pump current
times the filter resistor holds to a resistor ratio. The ladder voltages stay
within 0.4 % of 0.60, 0.85 and 1.10 V at the three corners.

At the crossings (run once, outside CI) the ladder is within 0.7 % (ss at
-40 C is the worst, 0.844 V for vmid). The constant-gm currents spread from
12 uA (slow and cold with high resistors) to 34 uA (slow process, hot, low
resistors), as a constant-gm core must.

Failures and fixes
------------------

- The first bandgap used a PMOS input pair with an NMOS mirror load. Its output
  was referred to ground, so vbg rejected the supply by only 15 dB, and a
  narrow mirror (8/2, 1.28 V of gate drive) left the amplifier 5 mV off
  balance. R2 over R1 multiplied that to about 40 mV, so vbg sat at 1.16 V and
  moved 1.4 % at ss. We moved to an NMOS lvt pair with a PMOS load and a
  wider mirror. The rejection rose to 39 dB and vbg now holds within 0.3 %.
- With the new amplifier's tail mirrored from the core, start-up settled in a
  second state at 165 uA with vbg at 1.77 V. The tail now comes from a
  resistor to vdd, which has no such state.
- Resistor lengths first came from the sheet resistance in the fixed-width
  model files. The generic res_high_po model has one 221 ohm head and
  225 ohm/um at W 1.41, so the ladder current came out 17 % high. All lengths
  were recomputed from the generic model.
- The ladder amplifier's load ran at twice the current density of the PMOS it
  drives, which left a 6 mV offset and put every tap 0.5 % high. Matching the
  densities removed it. At ss and -40 C the ladder PMOS then had too little
  gate drive and the taps fell 1.4 %, so the mirror fingers were widened from
  2/2 to 6/2.
- In the bias bench an ``alter`` after a second ``op`` could not see a vector of
  the first plot. The supply level is now carried in a shell variable.
- The first varactor followers were pfet_01v8. At 40 uA their gate-source
  voltage is 1.06 V at tt, so no ladder tap could make the 0.64 V that vvar0
  needs. The pfet_01v8_lvt follower sits 0.45 to 0.50 V above its tap over the
  corners.
