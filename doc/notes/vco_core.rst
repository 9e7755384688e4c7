Oscillator core
===============

vco_core is an NMOS cross-coupled pair on nfet_01v8 with its tank capacitance
inside the cell and the coil outside it. The coil is a pi model in
``netlist/coil.spice`` with 1.8 nH differential (two 0.6 nH halves coupled by
k = 0.5), Q of 10 at 2 GHz and 50 fF to ground at each end. Its centre tap is
vosc, so the tank sits at 1.5 V. No gate of the cell is tied to the tank: the
fixed capacitance is MIM, and the varactor gates are coupled through MIM and
biased from vvar0 to vvar2, so that vosc reaches the frequency only through
the pair and the bank switches.

Design
------

.. list-table::
   :header-rows: 1

   * - Part
     - Devices
     - Size
   * - Pair
     - M1, M2, nfet_01v8
     - W 40 um, L 0.15 um, nf 8
   * - Fixed capacitance
     - CFP0 to CFN3, cap_mim_m3_1
     - four 24 x 24 um units a side, 4.6 pF a side
   * - Varactor gate node k (k = 0, 1, 2)
     - CCkP, CCkN, cap_mim_m3_1 from the tank to gatek_p and gatek_n
     - 36.5, 33.5 and 40.5 um square (2.7, 2.2 and 3.3 pF)
   * - Varactor devices on gate node k
     - one nfet_01v8_lvt and two or three nfet_03v3_nvt a side, gate on the
       gate node, source and drain on vtune, body vss, L 0.5 um
     - lvt W 90, 68, 76 um, native W 186, 150, 300 um in all (instances of
       at most 93 um, inside the native model's widest bin)
   * - Gate bias
     - RBkP, RBkN, res_high_po W 0.35 L 4.2 from vvark to each gate node,
       and CDk, 22.4 um MIM on vvark
     - 5.1 kohm and 1 pF
   * - Band bank
     - cap_mim_m3_1 units of 12.62 x 12.62 um, 2^i units a side for bit i
     - series switch MB0 to MB2 of 50, 100 and 200 um, bottom plates pulled
       to vvar0 by 200 kohm res_xhigh_po and to vss by a 1 um switch when on
   * - Tail
     - unit legs of res_high_po (W 1.41, L 21.6) and an nfet_01v8 switch
       (W 2.8, L 0.15), 5.5 kohm a leg
     - 21 fixed legs (switch gates on vosc), 2^i legs for code bit i

Band code k switches in k units a side, so band 0 is the fastest.

**Varactor.** Each gate node carries two steps. The lvt device with its body
at vss turns on about 0.3 V below its gate bias in vtune, and the native
device about 0.25 V above it. With vvar0 to vvar2 at 0.64, 0.83 and 1.07 V the
six steps sit about 0.18 V apart from 0.35 to 1.33 V, close enough for the
swing to smear them into one flat slope. The lowest and highest steps are the
largest, so that the slope holds out to 0.55 and 1.15 V, and the native step
on vvar1 is cut back, because Kvco grows as f cubed for a given slope of
capacitance, about 8 % across the window. All three gate biases lie below
1.1 V, so a 1.8 V gate oxide (the lvt devices) sees at most about 1.1 V at the
0.6 V target. The native devices have the 3.3 V oxide.

**Gate bias.** Each gate node sees 5.1 kohm to a source follower in the bias
cell (about 0.9 kohm). At loop frequencies vtune moves the gate nodes through
the varactors, and the bias resistors must pull them back well above the
loop's crossover, or the loop would see only Cc/(Cc + Cv) of the static Kvco
that the calibration counts. From the component values (not simulated) each
gate node gives Kvco a pole near 6 to 7 MHz and a zero near 7 to 8.5 MHz,
about 2 % of gain and 3 degrees of phase at a 2.5 MHz crossover. The
resistors load the tank by about 3 % of its Q.

**Tail.** The array is built of one unit leg (resistor and switch) repeated:
21 fixed legs and 2^i legs for bit i, so the weights hold whatever the
kit's head resistance. Range and step pull against each other. With 26 fixed
legs of 6.1 kohm the amplitude bench, calibrating in each corner's lock band,
found the 0.4 V window at ff between codes 0.75 and 3.0 and the 0.8 V window
at ss between codes 47.6 and 62.1, so neither had a start two codes outside
it. In the old units those edges are 26.75 and 88.05 legs of conductance. A
fixed share of F legs of k times the old conductance puts them at codes
26.75/k - F and 88.05/k - F, which needs (F + 61)/(F + 2) of at least 3.29,
F at most 23. F = 21 with k = 1.11 (5.5 kohm, the switch widened with the
resistor) puts them near codes 3 and 58; the bench then found the ff 0.4 V
window at codes 3.4 to 5.4 and the ss 0.8 V window at 48.1 to 56.0. The
range is (21 + 63)/21 = 4.0 and the conductance step at code 0 is 1/21,
4.0 to 5.0 % of amplitude at the largest step above 0.35 V.

**Start code.** The reset start code must make the tank run and drive div2 at
every corner, sit off the major carries (15/16, 31/32, 47/48) and leave room
above the 0.6 V code at every corner. It is 40 (101000), above the 0.6 V
codes of 17 to 36 at the three lock bands (table below).

Testbench
---------

``benches/vco.py`` runs the core from a 1.50 V bench source on vosc (0.5 ohm,
1 nF). The bandgap and bias cells are solved once for their operating point
at the corner, and vvar0 to vvar2 are then held at those levels in every
transient. Each tank node carries 90 fF for the divider, output buffer and
detector inputs, and vtune carries 2 pF for the filter's own share of C2.
Bits are driven through 50 ohm with 100 ps edges, and vtune through 1 kohm.
The time step is 10 ps, 50 a cycle.

.. list-table::
   :header-rows: 1

   * - Run
     - What it measures
   * - bias
     - operating point of the bandgap and bias cells: vvar0 to vvar2
   * - band0 to band7
     - the tuning curve at code 32, seven vtune levels from 0.40 to 1.30 V,
       15 ns of settling and a 5 ns window each
   * - codes0 to codes3
     - amplitude at each of 64 codes at the lock band and vtune, 16 codes a
       run stepping down every 10 ns (a falling envelope below 0.35 V counts
       as no oscillation)
   * - fine
     - the lock band at the code nearest 0.6 V from 0.50 to 1.20 V in 50 mV
       steps, for Kvco at the lock point and its flatness over vmid +- 0.30 V
   * - vosc_1.45, vosc_1.55
     - frequency at the lock point with vosc 50 mV low and high
   * - gates
     - code 63 at band 0 (every bank switch off) with vtune at 0.40 and then
       1.30 V, for the largest voltage from each varactor gate to vtune and to
       vss and from each bank plate to its off switch's gate
   * - gates_top
     - the same at the lock band and the code nearest 0.83 V
   * - vtune_cap
     - vtune held through 1 Mohm, 100 fC pushed in and pulled out: the core's
       capacitance on vtune, less the bench's 2 pF

kvco_flat_pct is the local slope's largest departure, with its sign, from the
chord between the samples nearest 0.55 and 1.15 V. The local slope is the
quadratic through each sample and its neighbours. Steps below 0.35 V (the
lowest target less the 12 % budget) are not counted in code_step_max_pct.

Extracted core
--------------

The core is drawn in ``layout/vco_core.tcl`` (see the layout note), and every
bench that holds it now simulates its extracted netlist. From
``signoff sim signoff/pll.toml vco`` at each corner on the extracted core
(tree 2b6041c with the layout key), against the schematic figures in the
table below:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - f_low_ghz, f_high_ghz
     - 1.8106, 2.1941
     - 1.7121, 2.0805
     - 1.9186, 2.3125
   * - band_overlap_min_pct, band_range_min_pct
     - 51.27, 3.79
     - 45.79, 3.48
     - 55.95, 4.05
   * - lock_band, vtune_lock_v
     - 3, 0.856
     - 1, 1.008
     - 6, 0.915
   * - kvco_mhz_v, kvco_flat_pct
     - 99.46, −3.47
     - 102.8, −3.46
     - 94.66, +6.67
   * - pushing_vosc_mhz_v
     - 3.78
     - 2.73
     - 2.34
   * - vtune_cap_pf (core only)
     - 3.279
     - 3.066
     - 3.034
   * - code for 0.6 V, largest and smallest code step (%)
     - 26, 4.48, 0.89
     - 36, 3.78, 0.88
     - 14, 5.10, 0.82
   * - gate_max_v, gate_max_top_v
     - 1.691, 1.506
     - 1.543, 1.485
     - 1.858, 1.535

What moved, and why:

- The bands first sat 3 to 5 % low, because 0.60 to 0.65 pF a side of the
  tank wiring acts as fixed capacitance. The fixed MIMs went from 24 to
  22.3 um, which brings the band edges back within 0.6 % of the schematic's.
- At ss the lock point moved from band 0 at 0.69 V to band 1 at 1.01 V, so
  band search now has a faster band there too.
- vtune capacitance rose by 0.6 to 0.8 pF. 271 fF of it is the vtune wiring.
  Most of the rest is the varactors' source and drain diffusion, which the
  generators draw with contacts and which the schematic's junction estimate
  (0.29 um wide) understates. The filter's C2 was not changed. The model's
  phase margin is now 57.2, 57.4 and 56.4° at tt, ss and ff (59.1, 58.0 and
  57.6° before), above the 55° limit.
- The amplitude at a given code fell, so the 0.6 V codes moved from 29, 36
  and 17 to 26, 36 and 14. The loop, cycles and ripple benches take these
  codes.
- Pushing from vosc rose from 3.0 to 3.8 MHz/V at tt.

Results
-------

Schematic, ``signoff sim signoff/pll.toml vco`` at each corner with two
workers on a shared machine, from the core with 21 fixed legs of 5.5 kohm
and the bias of this landing.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - f_low_ghz (band 7 at 0.40 V, GHz)
     - 1.8021
     - 1.699
     - 1.9168
   * - f_high_ghz (band 0 at 1.30 V, GHz)
     - 2.1894
     - 2.0653
     - 2.3214
   * - overlap_min_pct
     - 53.647
     - 48.231
     - 58.167
   * - band_range_min_pct
     - 3.9172
     - 3.5666
     - 4.2334
   * - lock_band
     - 3
     - 0
     - 6
   * - vtune_lock_v
     - 0.9308
     - 0.6902
     - 0.9048
   * - kvco_mhz_v
     - 103.4
     - 111.0
     - 98.25
   * - kvco_flat_pct (vmid +- 0.30 V)
     - -3.44
     - -3.49
     - 7.19
   * - pushing_vosc_mhz_v
     - 3.02
     - 2.56
     - 2.08
   * - vtune_cap_pf (core only)
     - 2.439
     - 3.025
     - 2.46
   * - gate_max_v (code 63, band 0)
     - 1.682
     - 1.528
     - 1.853
   * - gate_max_top_v (about 0.85 V at the lock band)
     - 1.513
     - 1.517
     - 1.543
   * - code for 0.6 V at the lock point
     - 29
     - 36
     - 17
   * - amplitude_code0_v
     - 0.1608
     - 0 (no oscillation)
     - 0.3242
   * - amplitude_code63_v
     - 0.9599
     - 0.857
     - 1.201
   * - code_step_max_pct (from 0.35 V up)
     - 4.049 (code 11)
     - 4.722 (code 15)
     - 4.954 (code 2)
   * - code_step_min_pct
     - 0.9112
     - 0.91
     - 0.8548
   * - code_step_mhz (largest within 4 codes of it)
     - 0.0589
     - 0.0103
     - 0.056
   * - power_mw (vosc, at the lock point)
     - 7.234
     - 6.676
     - 7.399
   * - vvar0_v
     - 0.6403
     - 0.6218
     - 0.675
   * - vvar1_v
     - 0.8316
     - 0.8126
     - 0.8662
   * - vvar2_v
     - 1.071
     - 1.052
     - 1.106

Codes that calibration settles on at the lock band (amplitude bench in the
CI run on commit 1193805, from below and from above), with the predicted
window:

.. list-table::
   :header-rows: 1

   * - Corner
     - 0.4 V
     - 0.6 V
     - 0.8 V
   * - tt (band 3)
     - 14 and 14 (11.8 to 14.1)
     - 28 and 30 (25.6 to 29.8)
     - 44 and 48 (41.3 to 47.4)
   * - ss (band 0)
     - 18 and 18 (14.5 to 17.0)
     - 34 and 36 (30.0 to 34.6)
     - 52 and 56 (48.1 to 56.0)
   * - ff (band 6)
     - 5 and 5 (3.4 to 5.4)
     - 17 and 18 (14.2 to 17.5)
     - 29 and 31 (26.5 to 31.0)

The reset start code 40 lies above every 0.6 V code and runs the tank at
every corner.

What is not met:

- kvco_flat_pct is -3.4 and -3.5 % at tt and ss and +7.2 % at ff, against +-3 %. At
  ff the steps sit higher in vtune and the slope rises towards 1.15 V.
- code_step_max_pct is 4.0 to 5.0 %, against about 3.5 %, at the codes just
  above 0.35 V (inside the 5.5 % narrowest window, the row of our own
  configuration). The 21-leg fixed share that gives both ends of the array
  two codes to spare sets this step.
- gate_max_v at ff is 1.85 V, on gate2 at code 63 in band 0 (1.9 V
  differential peak). At the largest target the gates stay at 1.55 V or below.
- At ss the lock band is band 0, so band search has no faster band to move
  to, and band 0 ends at 2.065 GHz, 0.7 % above the 2.05 GHz row.

The bench took 3.4 to 3.5 wall minutes a corner with four workers in the CI
run on commit 1193805 (699, 652 and 747 s of CPU on an earlier core with two
workers).
The regulator is no longer part of it. With vosc from the regulator instead,
pushing of about 3 MHz/V and the regulator's few millivolts of error move the
frequency by well under 0.1 MHz.

Design notes
------------

- The kit's accumulation varactor (cap_var_lvt) has no model in the combined
  library that signoff uses, so every varactor is an nfet.
- With the body at vss an nfet_01v8 step sits about 0.65 V below its gate
  bias and an lvt step about 0.3 V below it. Steps at 0.85 to 1.25 V then need
  gate biases of 1.5 to 1.7 V, which put the gate 1.94 to 2.0 V above vss at
  the 0.6 V target in a trial with the top section at 1.72 V. The top steps
  were moved to the native nfet_03v3_nvt, whose step sits 0.25 V above its
  gate bias.
- An isolated p-well with the varactor body on vtune was tried to remove the
  body effect. The channel then accumulates once the gate falls below vtune,
  the C-V curve turns U-shaped and the slope went to -22 MHz/V above 0.3 V.
- Three single steps 0.4 V apart rippled by +-5 to 6 % at 0.6 V, because the
  swing smears each step over only about 0.55 V. Putting an lvt and a native
  device on each gate node gives six steps at half the spacing.
- A first bias for the gates came from pfet_01v8 source followers. Their
  gate-source voltage of 1.06 V cannot make 0.64 V from a ladder tap. The
  followers are pfet_01v8_lvt at 0.46 V.
- The native model's bins end at W 101 um, and a 400 um instance failed with
  no model. Native devices are repeated instances of at most 93 um.
- The fixed share in MIM moves the bands by about -6 % at ss and +6.5 % at ff
  instead of +-2.5 % with the MOS capacitor. With the old bank unit band 7
  started at 1.967 GHz at ff (band_low missed), so the unit was widened from
  11.77 to 12.62 um, a band step of about 2.4 %.
- The first sizing of six steps was flat within 2 % from 0.6 to 1.05 V at tt
  but fell 6 % at 0.55 and 1.15 V (kvco_flat_pct -6.2 %), and -11.9 % at ss.
  The lowest lvt and the highest native devices were enlarged and the native
  device on vvar1 cut back.
- The tuning sweeps first ran every band at the code that gives 0.6 V at
  band 4. At ss the lock band is band 1, where that code gave 0.81 V and a
  wider smear. The lock band's runs now take the code scaled to it.
- In a sweep the ``mult`` parameter of the kit's res_high_po did not multiply
  the resistor (182 uA of tail current instead of about 8 mA), so sweeps use
  ``m`` or repeated instances.
- The first tail (9 fixed legs of 3.06 kohm) was sized from band 4 at vmid,
  where ss needs 97 legs for 0.8 V and ff 17 for 0.4 V, a ratio that only a
  fixed share of 10 or fewer legs reaches. Its steps near 0.4 V were 6 to 8.5
  %. The lock bands, which the amplitude loop works at, need only 42 and 14
  legs, so the unit was halved and the fixed share raised to 24 legs. At ss
  code 63 then gave only 0.810 V at the lock band, 0.8 V at code 62, so two
  more fixed legs were added.
- With 26 fixed legs of 6.1 kohm both ends of the array were short by one to
  two codes once the amplitude bench calibrated in the lock band (ff 0.4 V
  window from code 0.75, ss 0.8 V window up to code 62.05). The fixed share
  went down to 21 legs and the unit up to 1.11 times the conductance
  (L 24 to 21.6 um, switch W 2.5 to 2.8 um); tail_step_largest rose from
  3.93 / 3.95 / 4.34 % to 4.05 / 4.72 / 4.95 % at tt / ss / ff, inside the
  5.5 % window. At ss code 0 no longer starts the tank (0.14 V before); the
  reset start code 40 and every window's codes lie far above it.
- The code sweep first stepped up from code 0, and the codes just above
  start-up had not grown within their window. It now steps down, and a
  falling envelope marks a code at which the tank dies.
- With the bandgap and bias cells in every transient each run took three times
  as long (44 s against 17 s of CPU for 80 ns), so they are solved once.
