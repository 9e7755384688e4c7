Charge pump and loop filter
===========================

Design
------

The pump steers two cascoded current sources. The up source (32 units of
48/1 PMOS under 48/0.3 cascodes) and the down sink (32 units of 16/1 NMOS
under 8/0.3 cascodes) always run. A pair of switches at each cascode drain
sends the current either to vtune or to vrep, a node that the replica
amplifier holds at vtune. Because the cascode drains sit at the same voltage
in both states, switching shares no charge with the filter. The up switches
are 60/0.35 pfet_01v8_lvt and the down switches 24/0.15 nfet_01v8_lvt. The
low threshold lets the up switch conduct with vtune at 0.4 V and the down
switch with vtune at 1.3 V, and both then work as a third cascode.

Both sources mirror one PMOS reference unit, which carries the trimmed copy
of icp. A second PMOS unit feeds the NMOS reference, so the up and down
currents differ only by the mirrors' drain voltages. Low-voltage cascode
mirrors hold those equal, and the cascode biases (vcasp, vcasn) come from
small diodes fed by icp and by a third PMOS unit. The icp diode only sets
currents. There is no loop in the bias, so it needs no start-up.

Each switch is driven by one NAND or NOR from the input polarity that needs a
single gate stage, then by two inverters. Hold forces both currents onto vrep
through the same gates.

Trim
----

The 5-bit code multiplies the current by close to 1.0284 a step, from 0.65 at
code 0 to 1.55 at code 31 (nominal 560 uA near code 15).

Pump current
------------

The pump's charge per phase difference, read by the model bench from the
PFD and pump together, is 1.52 to 1.65 times icp, while the PFD's pulse
widths grow only 1.13 to 1.15 times the phase difference. The extra charge
comes with each pulse from the switch nodes, so the loop gain is set by the
charge and not by the width. With the width gain the model was 22 to 27 %
slower than the transistor loop from an early start. With the charge gain
the linear loop at 800 uA would cross over at 3.0 to 3.3 MHz with 54 to 57°
of margin, above the 2.8 MHz limit. We cut the bias cell's icp output from
twenty PMOS units to fourteen (17.5 uA), so the pump runs at about 560 uA
and icp times the charge gain is close to what the plan's 800 uA with the
width gain gave (2.46 MHz and 58.9° at tt). The block results below were
taken at 25 uA (800 uA).

.. list-table::
   :header-rows: 1

   * - Bits
     - How
     - Factor
   * - trim2 to trim0
     - DAC of 32 fixed and 1, 2 and 4 switched units of 2/1 NMOS, from icp
       into the PMOS reference
     - (32 + k) / 32, linear, close to 1.0284 to the power k over k = 0 to 7
   * - trim3
     - a segment of the icp diode is switched out
     - 1.0284 to the power 8, exact
   * - trim4
     - a segment of the PMOS reference diode is switched out
     - 1.0284 to the power 16, exact

A plain binary DAC would give steps from 1.9 to 4.5 %. The split code keeps
every step between about 2.4 and 3.4 % at every corner.

Replica amplifier and hold
--------------------------

The amplifier has an NMOS and a PMOS lvt input pair, so that one of them
works anywhere in 0.4 to 1.3 V. Both fold into one cascode stage (PMOS top
sources of 30 uA, NMOS low-voltage cascode mirror), which drives a PMOS
common-source output with a 100 uA NMOS sink, compensated by 0.5 pF Miller
capacitance. vrep carries 1 pF of MIM to hold it through the switching edges.
The amplifier runs from ib_amp (20 uA into its own diode).

In pumping mode (hold = 00) the amplifier input follows vtune through a
transmission gate and its output is vrep. In hold (01, 10, 11) the input is
switched to vmid, vcal_lo or vcal_hi, vrep is tied to vtune by a 10/20 um
transmission gate, and both pump currents are parked on vrep, so the
amplifier drives the filter as a follower. The references see only gate
capacitance and a switch.

Results
-------

Each figure comes from the schematic with junction areas and estimated wire
loads. The benches take icp (25 uA), ib_amp (20 uA), vmid, vcal_lo and
vcal_hi from bench-side sources in place of the bias cell. The references go
through 20 kohm in the hold bench to stand for the ladder's impedance.

- ``benches/cp.sp`` sweeps a source on vtune over 0.40 to 1.30 V with one pump
  held pumping up, one down and one idle, then steps the trim through every
  code at vmid. The trim ends are against 800 uA.
- ``benches/cp_hold.sp`` starts each hold code from the far end of the window
  into the filter cell plus 2 pF for the varactor. Settling is to within 5 mV
  of the final value.
- ``benches/cp_lock.sp`` drives the pump from the PFD with the reference and
  feedback edges aligned (each through a reference buffer from 50 ohm with
  100 ps edges) into a source on vtune, and integrates its current over five
  cycles at 0.40, 0.85, 1.06 and 1.30 V (1.06 V is near the upper band-edge
  lock point). The static offset is that charge over 800 uA and one cycle,
  positive for net down charge. Power is the pump's own supply, bias currents
  included.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - icp_ua at 0.85 V
     - 796.1
     - 795.3
     - 793.9
   * - lowest up current over the window (uA)
     - 792.7
     - 789.9
     - 791.9
   * - lowest down current over the window (uA)
     - 793.3
     - 794.1
     - 787.7
   * - mismatch_pct, worst over the window
     - 0.69
     - 1.04
     - 0.94
   * - leak_na, idle, worst over the window
     - 0.007
     - 0.008
     - 0.008
   * - trim_min_ratio (code 0)
     - 0.654
     - 0.657
     - 0.647
   * - trim_max_ratio (code 31)
     - 1.554
     - 1.550
     - 1.553
   * - smallest and largest trim step (%)
     - 2.56, 3.10
     - 2.46, 3.39
     - 2.43, 3.27
   * - hold_settle_us, worst of the three codes
     - 1.27
     - 1.32
     - 1.02
   * - hold error at vmid, vcal_lo, vcal_hi (mV)
     - -0.14, -0.19, -0.15
     - -0.23, -0.28, -0.23
     - -0.12, -0.15, -0.12
   * - static_offset_ps at 0.85 V
     - 6.27
     - 11.55
     - 1.34
   * - static offset at 0.40 V and 1.30 V (ps)
     - 7.70, -4.46
     - 11.41, 5.28
     - 3.12, -6.77
   * - power_mw
     - 2.37
     - 2.25
     - 2.49

The static offset and power rows and the hold settling at tt above were rerun
with the gate-load trial of Static offset over the window, which is not in the
design. The design's own static offset is the "before" column of that section.
The trial touched only switching edges, so the DC, trim and hold figures at ss
and ff are from the earlier runs, and hold for both.

The filter cell measures R1 = 4198, 4890 and 3513 ohm and C1 + C2 = 69.8,
78.4 and 61.7 pF at tt, ss and ff, from a DC and a 2 kHz AC run of the drawn
devices.

Static offset over the window
-----------------------------

We trimmed the offset's slope with a two-cycle copy of ``benches/cp_lock.sp``
at 0.64, 1.06 and 1.30 V, the first two being the settling run's lock points
near the band edges. At 1.30 V it agrees with the five-cycle bench within
0.1 ps. Each row changes the design as it stood before this work (up switches
60/0.35, down switches 24/0.15, NMOS gate loads 17/1, down predriver 4.5 um).
Figures are in ps at tt, positive for net down charge.

.. list-table::
   :header-rows: 1

   * - Change
     - 0.64 V
     - 1.06 V
     - 1.30 V
   * - none
     - 6.34
     - -6.49
     - -14.08
   * - third driver stages twice as wide
     - 13.56
     - -10.16
     - -20.01
   * - third driver stages 14 and 28 um
     - 1.57
     - -16.72
     - -26.82
   * - up switches 90 um
     - 6.22
     - -10.24
     - -26.09
   * - up switches 40 um
     - 6.75
     - -4.31
     - -8.43
   * - up switches 30 um
     - 7.08
     - -3.12
     - -5.85
   * - up switches 20 um
     - 7.63
     - -1.67
     - -2.32
   * - up 30 um, down switches 16 um
     - 7.34
     - -3.35
     - -6.31
   * - up 20 um, down switches 36 um
     - 6.80
     - -2.23
     - -2.72
   * - up 30 um, NMOS gate loads 8.5/1
     - 9.42
     - 2.69
     - 0.70
   * - 2 pF on the up switches' common node
     - 19.68
     - 4.46
     - -2.96
   * - 2 pF on both switch pairs' common nodes
     - 3.24
     - -44.13
     - -53.33
   * - NMOS gate loads 8.5/1
     - 8.78
     - -0.54
     - -7.30
   * - NMOS gate loads 0.5/1
     - 10.84
     - 4.02
     - -2.15
   * - loads 0.5/1, up third stages 16 and 32 um
     - 4.69
     - -1.84
     - -8.31
   * - loads 0.5/1, down third stages 36 and 72 um
     - -2.55
     - -10.43
     - -16.74
   * - loads 0.5/1, PMOS loads 8/1 on the up gates
     - 13.44
     - 4.37
     - -3.24
   * - loads 0.5/1, PMOS loads 17/1 on the up gates
     - 16.38
     - 4.81
     - -4.25
   * - loads 0.5/1, NMOS loads 8/1 on the up gates
     - 15.39
     - 6.95
     - 0.37
   * - loads 0.5/1, NMOS loads 17/1 on the up gates
     - 20.51
     - 9.84
     - 2.30
   * - loads 0.5/1, down predriver 3.5 um
     - 2.01
     - -7.19
     - -13.81
   * - loads 0.5/1, down predriver 3 um
     - -6.52
     - -18.06
     - -25.20

What we learned:

- Smaller up switches flatten the top of the window, but the up current then
  falls at 1.30 V at ss. The DC mismatch at ss is 1.37 % with 40 um and
  2.33 % with 30 um against 1.04 % with 60 um, so the up switches stay at
  60 um.
- The NMOS gate load has its large capacitance only above threshold. It
  slowed the top of the down switch gate swing, which is where that switch
  turns off when vtune is high. Without it the slope over the window halves.
- Capacitance on the switch pairs' common nodes is the strongest lever we
  found (2 pF moves the offset at 1.30 V by up to 40 ps). The remaining slope
  is most likely charge that these nodes gain or lose while both switches of
  a pair are off, returned through whichever switch turns on.
- Edge speed and the predriver mostly shift the curve and do little for its
  slope.

The best trial took the NMOS gate loads out and set the down predriver to
4.2 um (from 4.5 um) to pull the offset near 1.1 V towards zero. It is not in
the design: it halves the slope at tt and ff but raises the offset at vmid
from 0.95 to 6.27 ps at tt and from 5.70 to 11.55 ps at ss, where the loop
bench locks near 0.7 V, so the lock rows would move without a pass of the
whole loop at every corner. The five-cycle bench gave with that trial:

.. list-table::
   :header-rows: 1

   * - vtune
     - tt
     - ss
     - ff
   * - 0.40 V
     - 7.70
     - 11.41
     - 3.12
   * - 0.85 V
     - 6.27
     - 11.55
     - 1.34
   * - 1.06 V
     - 1.71
     - 7.61
     - -2.53
   * - 1.30 V
     - -4.46
     - 5.28
     - -6.77

The budget of 2 ps is still missed. The next step is a driver that turns the
incoming switch on before the outgoing one turns off, so that the common
nodes never float.

Settling row
------------

The settling run ends each start 40 cycles after a 100 ps step at the two
band-edge lock points and takes the worst magnitude (limit 10 ps). Model
figures are the edge-by-edge model from the same start.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Corner
     - settle_error_ps before
     - after
   * - pump without the NMOS gate loads, down predriver 4.2 um
     - tt
     - 27.9
     - 21.9
   * - the same
     - ff
     - 41.5
     - 39.2

The tt run with the gate-load trial gave these ends (ps):

.. list-table::
   :header-rows: 1

   * - Start
     - Transistor
     - Model
   * - low point, late
     - -9.24
     - -4.14
   * - low point, early
     - 14.22
     - 15.51
   * - high point, late
     - -21.91
     - -3.55
   * - high point, early
     - -8.18
     - 14.89

Two things kept the row out of reach at tt with the trial, and hold for the design too:

- The model alone leaves up to 15.5 ps at cycle 40 with today's filter, so
  the filter's share by itself is over the limit.
- At the high point the transistor ends sit 15 to 23 ps below the model's
  for both starts. The trial's static offset near 1.06 V is 1.7 ps at tt,
  so most of that shift does not come from the offset at aligned edges.
  The pump's charge per phase difference (1.59 times icp at tt) against the
  PFD's pulse-width gain (1.15) points at the same switch-node charge as the
  offset's slope, and it changes the loop gain the model assumes.

At ff the late starts end 31 to 32 ps below the model at both points
(-39.20 and -38.31 ps against -7.61 and -6.88 ps), while the early starts
stay within 16 ps of it. We did not resize the filter, because the filter
alone cannot remove this transistor shift.

Open items
----------

- The up/down mismatch is 1.04 % at 1.30 V at ss, just over the 1 % target.
  Both currents move with vtune through the cascodes' finite output
  resistance (the down current rises and the up current falls). Longer
  cascodes (L = 0.5 um) on both sides cut it to 0.52 % at ff but raised it to
  1.11 % at ss, longer PMOS cascodes alone gave 1.09 % at ss, and wider up
  switches (72 um) gave 1.01 %, so none was kept. A
  replica branch that sets the up current so that the two match at vtune
  would remove the slope.
- The static offset is still outside the 2 ps budget. It moves by 12 ps
  across the window at tt and 10 ps at ff, and at ss it sits 5 to 12 ps
  positive (see Static offset over the window above). The model should take the offset at the lock
  voltage from this bench.

Failures fixed
--------------

- The first up switches were pfet_01v8, whose threshold near 1 V left them
  unable to carry the current with vtune at 0.4 V and squeezed the up
  cascode into triode. They are pfet_01v8_lvt now (the kit's minimum length
  for it is 0.35 um, which the first netlist violated), and the down
  switches nfet_01v8_lvt for the same reason at 1.3 V.
- With 0.15 um cascodes the down current changed by 2.5 % over the window
  (about 45 kohm out). Main devices of 1 um and cascodes of 0.3 um brought
  the mismatch to 0.4 % at tt.
- The PMOS cascode bias first put 0.09 V across the up source, in triode.
  The vcasp diode was widened until the source sees about 0.2 V at tt.
- A plain 5-bit binary trim from 0.65 gave steps from 1.9 to 4.5 %. The
  split code (three linear bits and two multiplying diode segments) gives
  2.4 to 3.4 %. The two segments are 2 % and 1 % wider than the ideal ratio
  to make up for their switches' drops.
- The first amplifier summed an NMOS and a PMOS five-transistor stage into
  one node. The node sat where it suited the output stage, so the load
  mirrors had unequal drain voltages and the input pairs ran out of drain
  voltage at the window ends. vrep was 5 mV low at vmid and 34 mV low at
  1.3 V. That offset shares charge through the 1 pF of cascode drain
  capacitance at every switching edge, by an amount that changes over the
  window. The folded cascode brought the offset under 0.6 mV at every corner
  over the window, and the hold error from 5 to 18 mV down to 0.3 mV.
- Switch drivers of one gate stage could not drive the 200 fF PMOS switch
  gates, so the up current started late and was partly dumped, and the static
  offset was 48 ps. Three-stage chains fixed the drive.
- Drivers that turned switches on much faster than off left the turning-off
  switch partly on for 300 ps, for a time that depends on vtune, which gave
  a 30 ps spread of static offset over the window. Drivers of about 30 ps
  edges and the same chain for all four switches reduced the spread. A MOS
  load on each NMOS switch gate, first added to match the PMOS gate
  capacitance, was later removed (see Static offset over the window).
- Larger first gates on up and upb than on dn and dnb narrowed the PFD's up
  pulse by 23 ps. The four first gates now present equal loads, and the
  static offset is set with the down switch's predriver instead.
- The first R1 took its contact resistance from the kit model's head term
  alone and measured 4290 ohm. The script now uses an end resistance of
  310 ohm fitted to the model at tt, and R1 measures 4198 ohm.
- Device names built from gate names clashed once ngspice folded their case
  (a NOR's ``b`` transistor and the inverter after it), which stopped the
  first simulation. The inverters were renamed.
