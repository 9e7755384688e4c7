Oscillator core
===============

vco_core is an NMOS cross-coupled pair on nfet_01v8 with its tank capacitance
inside the cell and the coil outside it. The coil is a pi model in
``netlist/coil.spice`` with 1.8 nH differential (two 0.6 nH halves coupled by
k = 0.5), Q of 10 at 2 GHz and 50 fF to ground at each end. Its centre tap is
vosc, so the tank and the varactor gates sit at 1.5 V.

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
   * - Varactor
     - MV1, MV2, nfet_01v8, gate on the tank, source and drain on vtune, body vss
     - W 152 um, L 0.5 um, nf 38 per side
   * - Fixed capacitance
     - MF1, MF2, nfet_01v8 in inversion, gate on the tank
     - W 1240 um, L 0.5 um, nf 248 per side
   * - Band bank
     - cap_mim_m3_1 units of 11.77 x 11.77 um, 2^i units per side for bit i
     - series switch MB0 to MB2 of 50, 100 and 200 um, bottom plates pulled
       to vosc by 200 kohm res_xhigh_po and to vss by a 1 um switch when on
   * - Tail
     - res_high_po from the pair's sources to vss
     - fixed 186.5 ohm, code i branch 3870 / 2^i ohm with its nfet_01v8
       switch of 1.5 x 2^i um

Band code k switches in k units per side, so band 0 is the fastest. The band
step is 1.7 to 2.2 % and the bank unit is about half the varactor's swing, which
keeps the overlap of adjacent bands above 30 % at every corner.

The fixed share of the tank is an inversion MOS capacitor and not MIM. MIM moves
by +-12 % over corners and nfet_01v8 gate capacitance by about +-1.3 %, so the
bands move by only about +-2.5 % between ss and ff instead of +-6.5 %. The
gate of MF1 and MF2 reaches 1.9 V at 0.8 V differential peak, slightly above the
1.8 V rating, which must be reviewed before layout.

The tail is a fixed conductance of 20.75 code steps in parallel with the six
binary legs. Code 63 then reaches 0.81 V at ss and code 0 stays at 0.38 V at
ff, so every target from 0.4 to 0.8 V lies inside the code range at every
corner, with little margin at either end.

Testbench
---------

``benches/vco.py`` runs the core with the regulator, bias and bandgap cells
when they are in the netlist, with target 4 and ref_fast low. Without them vosc
comes from a 1.5 V bench supply through 0.5 ohm with 1 nF. Each tank node
carries 90 fF for the divider, output buffer and detector inputs, and vtune
carries 2 pF for the filter's own share of C2. Bits are driven through 50 ohm
with 100 ps edges, and vtune through 1 kohm.

Each band is one transient at code 32. vtune steps through 13 levels from 0.40
to 1.30 V, dense near vmid, and each level settles for 8 ns before a 6 ns
window. The frequency is taken from zero crossings of the differential tank
voltage, and the mean vtune of the same window is the curve's abscissa. The
lock point is the band whose vtune at 2.000 GHz lies nearest vmid, and Kvco is
the slope of a quadratic through the three nearest samples.

Two more runs start at the lock point after 200 ns, which lets the regulator
recover from the start-up load step. The first steps the code from 32 to 33,
63 and 0 with 40 ns of settling each. The second holds vtune through 1 Mohm and
pushes 100 fC in and out with 10 uA pulses. The capacitance on vtune is the
charge over the mean voltage step, less the bench's 2 pF.

Results
-------

Schematic at code 32 with the regulator, bias and bandgap, as signoff/pll.toml
runs the bench. The lock-point rows at ff come from a run that started the
lock point at 100 ns instead of 200 ns.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - f_low_ghz (band 7 at 0.40 V)
     - 1.857
     - 1.816
     - 1.899
   * - f_high_ghz (band 0 at 1.30 V)
     - 2.197
     - 2.183
     - 2.210
   * - overlap_min_pct
     - 41.0
     - 31.2
     - 47.4
   * - band_range_min_pct (band 7)
     - 2.91
     - 2.77
     - 3.00
   * - lock_band
     - 4
     - 3
     - 5
   * - vtune_lock_v
     - 0.932
     - 0.873
     - 0.910
   * - kvco_mhz_v
     - 104.9
     - 124.3
     - 93.1
   * - kvco_flat_pct (chord between vmid +- 0.25 V against the slope)
     - -6.5
     - -19.2
     - -3.0
   * - vtune_cap_pf (core only)
     - 0.760
     - 0.908
     - 0.756
   * - amplitude_v
     - 0.662
     - 0.515
     - 0.877
   * - amplitude at code 0 and 63 (V)
     - 0.247, 1.065
     - 0.105, 0.848
     - 0.392, 1.348
   * - code_step_pct (32 to 33)
     - 2.64
     - 2.73
     - 2.33
   * - code_step_mhz (32 to 33)
     - -0.109
     - +0.021
     - -0.160
   * - power_mw (regulator vdd)
     - 9.71
     - 7.56
     - 13.25

With vosc from the bench supply instead the band edges agree within
0.1 %, and the code step moves the frequency by -0.089, +0.039 and -0.158 MHz
at tt, ss and ff. Those bench-supply runs take about 75 s at tt on two
workers. The regulator's netlist (about 450 nfet and 180 MIM instances) makes
each band's run about five times longer, 7.5 minutes in all at tt on two
workers.

Design notes
------------

- The first tail (10.8 kohm per step) gave 0.30 V at code 32 instead of
  0.6 V. The pair's sources sit at 0.58 V, not near 1 V as first assumed,
  because the pair's Vgs is about 0.9 V with body effect while it oscillates.
  The tail conductance was raised in steps to 2.8 times its first value.
- With a fixed MIM capacitor of 2.6 pF across the tank the bands moved by
  -6.3 % at ss and +6.9 % at ff. Band 7 at ff then started at 2.0005 GHz and
  no band reached 1.95 GHz. The fixed share became an inversion MOS capacitor,
  which moves about +-1.3 %, and the bank step was kept at 2.2 %.
- With the fixed share in MOS the first sizing ran 2.6 % fast and its band 0
  step was 2.36 %. The MOS capacitor was widened from 1150 to 1240 um.
- A second varactor pair, coupled through 1.5 pF MIM with its gates 0.24 V
  lower from a divider on vosc, was tried to widen the C-V step. It moved the
  peak slope down to 0.75 V and made Kvco at vmid less flat (-19 % against
  -18 %), so it was removed. A gate bias above vosc would be needed to flatten
  Kvco around vmid, and the cell has none.
- At ss the tail reached only 0.74 V with code 63, and at ff code 0 gave
  0.39 V. The fixed tail share was cut from 28 to 22.7 code steps and the step
  conductance raised by 17 %. With the tank loads raised to 90 fF code 63
  still gave only 0.785 V at ss, so the step conductance was raised by a
  further 9 % with the fixed share unchanged (20.75 steps).
- A bench run at ff in which no band reached 2.000 GHz printed no figure at
  all. The coverage figures are now printed before the lock point is sought.
- With the regulator in, the first code step read -0.41 MHz. The regulator
  was still settling from the oscillator's start-up load step 30 ns into the
  run (vosc 4 mV high), and the varactor turns that into frequency. The
  lock-point runs were moved to 100 ns, and then to 200 ns because at ss vosc
  still moves by 3 mV between 100 and 180 ns. The sweep itself still starts
  at 50 ns, which at ss can put the first level (0.40 V) about 1 MHz high.

Open issues
-----------

- The varactor gates sit at the tank's DC level, which is vosc. Pushing from
  vosc is therefore about -Kvco (-129 MHz/V at tt from a 20 mV step of the
  bench supply, measured before the last tail change, which does not touch
  the varactor), against a budget of 10 MHz/V. A quiet bias near 1.5 V that
  does not follow vosc, for AC-coupled varactor gates, needs a new port on
  vco_core and a source in the bias cell.
- Kvco is not flat within +-3 % over vmid +- 0.25 V. A single nfet_01v8 C-V
  step smeared by the swing is about 0.5 V wide and peaks near 0.8 V, so the
  chord between the calibration taps is 3 to 19 % below the slope at lock.
- The fixed tail share puts the conductance step at code 0 at 4.8 %. The
  amplitude step near 0.4 V at ff, where code 0 to 2 are used, was not
  measured and may exceed 3.5 %.
- At ss code 0 gives only 0.1 V, so the reset start code must be well above
  0 for the divider to count during band search.
