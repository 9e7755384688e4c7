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
It has its own start-up of the same form as the bandgap's. PMOS copies (10/1)
of the core give ib_amp, ib_out, ib_det, ib_comp, ib_reg and ib_reg_dig. The
core holds gm, not current, so the current moves with the resistor corner
and with mobility. It also moves about 17 %/V with vdd, because the drains of
mp_gm_a and mn_gm_b follow vdd, and a constant-gm core's current changes
about as much as its mirror ratio does. That is harmless for the blocks on vdd but not for
the phase path (below).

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

**Phase-path currents.** ib_div2 and ib_c2c set the tails and swings of div2
and c2c, which run from vdig, so every change of these currents with vdd moves
the feedback delay against the reference. They come from a branch of their
own that holds them against vdd at DC and over the first tens of
nanoseconds after a supply step:

* Sixteen ladder units (6/2 on ref_gate, 20 uA) feed a wide, long NMOS diode
  (64/8). The ladder loop makes this current flat with vdd at DC.
* The diode's gate voltage reaches a matched sink through 0.5 Mohm and 1.8 pF
  (pole near 180 kHz), so a supply step reaches the sink's gate only slowly.
* The sink is cascoded by a 16/1 NMOS whose gate is ladder tap 60 (1.0 V),
  through its own 0.5 Mohm and 1.8 pF. After a 0.1 V step the ladder taps
  move 14 mV within 10 ns and still 5 mV at 80 ns, and an unfiltered cascode
  gate passed that on.
* The sink's 20 uA runs a 10/1 PMOS diode, and each output is a 10.7/1 copy
  cascoded by a 10/0.5 PMOS. The cascode gate (phase_cascode) is a 2/1 PMOS
  diode fed by a second sink on the unfiltered diode voltage, so it follows
  vdd with 0.3 V left across the copy. The copy is 7 % wider than the
  diode because it has about 0.9 V less across it.

The two outputs therefore follow the bandgap over the resistor, as icp does,
rather than the constant-gm core. They are 20.0 uA at tt, 17.4 uA at ss and
23.5 uA at ff, where the core copies were 20.1, 19.1 and 20.2 uA. The CML
swing (current times a res_high_po load) now stays at its tt value over the
resistor corner. The branch adds 60 uA from vdd (0.11 mW at tt). After a
10 us supply ramp it reaches 95 % of its current 10 us later at tt and 89 %
at ss, and 99.6 % (tt) and 99.8 % (ss) 20 to 30 us later. The core copies
settle within 2 us, and icp is within 1 % after 10 us at ss. The sink's gate
has to settle to a fraction of a millivolt, which takes several of the
filter's time constants.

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
the varactor followers were added. With the followers the bias bench reads
0.788 mW at tt, and with the phase-path branch 0.895 mW. The bench also
prints how much ib_div2 and ib_c2c move per volt of vdd at DC.

The bandgap bench ramps vdd over 10 us and vbg ends within 2 uV of its DC
value at every corner. Both cells also start in the regulator bench, whose
supply ramps over 2 us. A 10 mV step on vbg, run once outside the benches,
moved the ladder top with 5 to 8 % overshoot at tt, ff, and ss at -40 C.

Results
-------

Schematic, benches bandgap and bias, loads as the bench describes (2/1
diode-connected nfet_01v8 on every current output).
The icp figures are from the earlier twenty-unit output. It now has fourteen
units (17.5 uA at tt), as the pump note explains, and these runs were not
repeated.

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
   * - icp (uA), twenty units
     - 25.0
     - 21.6
     - 29.6
   * - ib, each core copy (uA)
     - 20.1
     - 19.0
     - 20.1
   * - ib_div2, ib_c2c (uA)
     - 20.0
     - 17.4
     - 23.5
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
     - 0.895
     - 0.787
     - 0.992
   * - ib_div2, ib_c2c against vdd (%/V)
     - 1.04
     - 1.54
     - 0.57

icp and iwin follow the resistor corner by design, so that the pump current
times the filter resistor holds to a resistor ratio. The ladder voltages stay
within 0.4 % of 0.60, 0.85 and 1.10 V at the three corners.

At the crossings (run once, outside CI) the ladder is within 0.7 % (ss at
-40 C is the worst, 0.844 V for vmid). The constant-gm currents spread from
12 uA (slow and cold with high resistors) to 34 uA (slow process, hot, low
resistors), as a constant-gm core must.

Phase-path supply rejection
---------------------------

The feedback delay less the reference delay may move 15 ps per volt of vdd
(the supply-spur budget). We measured the design in three ways:

* DC: bandgap and bias at the corner's vdd and 0.1 V either side, with the
  div2 and c2c cells on a fixed 1.5 V vdig as the consumers of ib_div2 and
  ib_c2c and a 2/1 diode on every other current.
* Step: the same circuit with vdd stepped by 0.1 V in 0.5 ns, ib_div2 read
  10 and 20 ns after the step.
* Delay: the phase-path deck of the supply-spur analysis (reference buffer,
  PFD, div2, c2c and div10 from the top level, bias on vdd, vdig from a
  source), with vdd stepped by 0.1 V and fb less ref read 10 to 20 ns after.

With ideal 20 uA sources in place of ib_div2 and ib_c2c the delay deck reads
0.4 ps/V at tt, so the PFD's own supply adds nothing and the whole
sensitivity came through these two currents.

.. list-table::
   :header-rows: 1

   * - Design
     - ib_div2 at DC (%/V), tt, ss, ff
     - After the step (%/V), tt
     - fb less ref (ps/V), tt, ss, ff
   * - Core copies (before)
     - 17.3, 18.9, 16.8
     - 27, 24
     - -100.3, -91.6, -127.4
   * - Core and copies cascoded
     - 20.8 (tt)
     - not run
     - not run
   * - Ladder copies
     - 0.32, 0.43, 0.03
     - 14, 9
     - -47.7, -42.9, -55.7
   * - Sink from the ladder, no sink cascode
     - 4.4 to 7.2 (tt)
     - not run
     - not run
   * - Sink cascoded from tap 60 directly
     - 1.02, 1.50, not run
     - 5.6, 4.6
     - -18.5, -12.4, not run
   * - Sink cascode gate filtered (final)
     - 1.02, 1.51, 0.56
     - 1.7, 1.8
     - -5.5, -7.3, -9.9

At ss and -40 C the ladder loop runs out of headroom just below 1.71 V (the
ladder top falls 23 mV at 1.61 V), and the branch follows it. From 1.71 to
1.81 V it moves 4.4 %/V there, against 20 %/V for the core copies (12.6 uA).
At that crossing the delay deck gave no regular fb edges with either design,
so we have no delay figure for it.

The other outputs of the bias bench at tt did not move (every figure within
0.01 %) except the power, which rose by the new branch's 0.11 mW.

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
- The phase-path currents were core copies and moved 17 to 19 %/V with vdd,
  which put the feedback delay at -92 to -127 ps/V. Cascoding the core and
  its copies made it worse (20.8 %/V), because the PMOS diode sits 1.23 V
  below vdd and leaves mn_gm_b no room for a cascode at 1.71 V.
- Copies of the ladder mirror were flat at DC (the loop holds the ladder
  current and the reference and copies see the same drain change), but the
  loop needs hundreds of nanoseconds to correct a step, so the delay still
  moved -43 to -56 ps/V.
- A sink fed through an RC from a ladder-mirror diode, with a cascoded PMOS
  copy, was first 4 to 7 %/V at DC because the NMOS sink's drain followed vdd.
  Cascoding the sink from ladder tap 60 brought it to 1 %/V. After a step the
  cascode-gate bias sink's drain kicked the filtered gate through Cgd by
  1 mV, so that sink now takes the unfiltered gate, and the ladder tap's own
  settling reached the sink through the cascode, so the tap is now filtered
  too.
- With 1 Mohm filters the branch needed 30 us to reach 99 % of its current
  after power-up, because the sink's gate must settle to a fraction of a
  millivolt. The filters are now 0.5 Mohm.
- The first varactor followers were pfet_01v8. At 40 uA their gate-source
  voltage is 1.06 V at tt, so no ladder tap could make the 0.64 V that vvar0
  needs. The pfet_01v8_lvt follower sits 0.45 to 0.50 V above its tap over the
  corners.
