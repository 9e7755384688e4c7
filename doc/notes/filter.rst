Loop filter
===========

Design
------

The filter is R1 in series with C1 from vtune to ground, with C2 on vtune.
R1 is one res_high_po 1.41 um wide. C1 and C2 are arrays of equal square
cap_mim_m3_1 units no larger than 30 um. The oscillator's capacitance on
vtune (c_var, the varactors with the tank nodes at AC ground), the idle
pump's output capacitance and the vtune route are part of C2, and at this
impedance level they are most of it.

.. list-table::
   :header-rows: 1

   * - Part
     - Value at tt
     - Devices
   * - R1
     - 5.44 kohm
     - one res_high_po 1.41/22.42
   * - C1
     - 175.6 pF
     - 101 MIM units of 29.33 um
   * - C2
     - 0.10 pF
     - 2 MIM units of 4.82 um, at the pump's output
   * - vtune route
     - 0.08 pF
     - 20 fF in the cell, 60 fF in the top level
   * - c_var
     - 2.90 to 3.99 pF over the band-edge lock points
     - oscillator core (extracted), read at 2.5 MHz by the model bench
   * - pump
     - 0.29 to 0.38 pF
     - idle pump cell, .ac at 2.5 MHz by the model bench

The lengths and unit sizes come from the kit's sheet resistance (230.3 ohm/um
at 1.41 um, with 278 ohm for both heads, fitted to the filter's AC run at tt)
and the MIM area and perimeter capacitance (2.0 fF/um^2, 0.19 fF/um). The
filter bench's AC run of the cell at tt reads R1 = 5.441 kohm, C1 =
175.55 pF and C2 = 0.121 pF with the cell's 20 fF of wiring. C1 takes
86,900 um^2.

Sizing
------

The phase margin is set at the lower band-edge lock point at ss, where the
varactors load vtune most. The model bench reads the core's capacitance on
vtune at 2.5 MHz from a driven sine and the idle pump's by .ac, at vlock and
at both band-edge lock points, and the model takes each point's own sum as
C2'. At the lower point C2' is 4.47, 4.72 and 4.23 pF at tt, ss and ff,
against 3.29 to 3.86 pF at the upper point, because the varactor's C-V
curve is steepest at low vtune and the pump's up cascodes lose headroom at
high vtune (0.66 pF at 1.09 V at ss).

With the margin limited by R1·C2' at crossover, the loop gain that holds it
is Icp·R1·Kvco, and the pole follows R1 alone. R1 was lowered to 0.84 of
its value for a loop gain of 1 at 2.65 MHz, which moves crossover to
2.21 to 2.34 MHz over the lock points. C1 was doubled (0.84 R1 with 2.1 C1)
so that the zero's slow tail stays as small as before: the settling error at
cycle 40 falls at every corner. Model bench, both band-edge lock points
each, present filter against the previous one (R1 6.48 kohm, C1 83.4 pF):

.. list-table::
   :header-rows: 1

   * - Corner
     - Crossover (MHz)
     - Margin (°)
     - Settling error at cycle 40 (ps)
   * - tt, previous filter
     - 2.556, 2.667
     - 55.0, 59.1
     - 9.06
   * - tt
     - 2.278, 2.343
     - 63.0, 66.5
     - 8.43
   * - ss, previous filter
     - 2.490, 2.621
     - 52.4, 55.6
     - 7.36
   * - ss
     - 2.244, 2.334
     - 60.3, 63.3
     - 6.73
   * - ff, previous filter
     - 2.512, 2.599
     - 57.6, 61.0
     - 9.44
   * - ff
     - 2.210, 2.260
     - 65.6, 68.5
     - 9.02

The core's load read by a charge step 6 ns after it lands is 3.72 pF at the
lower point at tt, against 3.99 pF at 2.5 MHz, because part of the
varactors' charge arrives through their gate biases over hundreds of
nanoseconds, so the model bench reads it with a sine near crossover. A
linear loop built from top-level transistor figures (every tank load on,
tail code at lock) read the core at 4.57 and 4.76 pF at the tt and ss lower
points, and about a tenth of Kvco lagging by 24 to 47 ns, which costs about
2°. The present filter was sized with those larger figures in the model and
keeps at least 57° there.

The zero sits at fc/14 and the pole at 3.8·fc at tt with the core's load at
the filter bench's own lock point, not at the plan's fc/4 and 4·fc. With
the varactor in C2' the plan's placement needs C1 = 15·C2' and a loop gain
of Icp·g·Kvco (g the pump's charge gain) 1.33 times what the filter for
2.65 MHz needed (74.7 against 56.3 mA·MHz/V at tt), and it settles no faster
in the model. The own C2 is small so that the pump's switching edges meet a
capacitor right at its output rather than the varactor at the end of the
route.


Zero and pole with the core's load
----------------------------------

The filter bench (benches/filter.py) runs an AC analysis of the cell with
the core's capacitance and the top level's 60 fF of vtune wiring beside it.
It finds its own lock point first. Band search runs as the logic leaves it
(holm/band.py), the core then runs in that band at vcal_lo, vmid and vcal_hi
as the model bench's oscillator runs hold it, and a quadratic through the
three frequencies gives vtune at 2.000 GHz. The core's capacitance on vtune
is read at that voltage from a charge pushed in and pulled back out. Each
reading must have settled, and the capacitance run must sit within 0.5 % of
2.000 GHz. The impedance into vtune from 1 kHz to 1 GHz is fitted to::

    Z(s) = (1 + s/ωz) / (s·(C1 + C2')·(1 + s/ωp))

and the bench fails when the fit is more than 2 % off anywhere on the
sweep. R1, C1 and C2' follow from the fitted values. The own rows
filter_zero and filter_pole hold the zero at most 0.883 MHz and the pole at
least 6.625 MHz, a third of and 2.5 times the 2.65 MHz crossover of the
filter before this one. The present filter crosses over at 2.21 to
2.34 MHz, so both rows are stricter than that rule against it.

Filter bench on the schematic filter and the extracted core, `signoff sim`
at each corner on the present filter:

.. list-table::
   :header-rows: 1

   * - Corner
     - Band, vtune (V)
     - c_var, own C2, C2' (pF)
     - C1 (pF), R1 (kohm)
     - Zero (MHz)
     - Pole (MHz)
     - CPU (min)
   * - tt
     - 3, 0.851
     - 3.235, 0.121, 3.415
     - 175.55, 5.441
     - 0.1666
     - 8.731
     - 0.33
   * - ss
     - 1, 1.004
     - 3.035, 0.137, 3.232
     - 197.01, 6.342
     - 0.1274
     - 7.893
     - 0.44
   * - ff
     - 6, 0.916
     - 2.942, 0.106, 3.108
     - 155.24, 4.551
     - 0.2253
     - 11.477
     - 0.38

The pole at ss has 19 % to spare. The kit's high resistor corner raises R1
by 17 % there, and the pole follows R1 because the core sets C2'. This bench
reads the core's load by a charge step, as the pump bench does, and leaves
out the idle pump, so its C2' is the smaller one. The phase margin is
judged in the model bench, with both.

The planted C2 fault draws the two C2 units at the C1 unit size. On the
present filter the bench then reads the cell's own C2 as 3.50 pF at tt and
the pole at 4.472 MHz, and 3.703 and 5.961 MHz at ss and ff (hand runs of
the patched copy), so filter_pole fails at every corner.

Pump current and R1
-------------------

icp is fourteen fingers of the bias cell's ladder mirror, so it is the
bandgap voltage over 74 res_high_po units, and the pump multiplies it by 32
at trim 15. R1 is the same res_high_po at the same width, so Icp·R1 holds to
a resistor ratio: 581.3 uA times 5.441 kohm is 3.163 V at tt, and +1.3 and
−2.6 % at ss and ff. The kit's correlated RC corner (R1 +17 %, C1 +12 % at
ss; −16 % and −12 % at ff) moves the zero, while the pole, which c_var
sets, moves with R1 alone.

Loop gain at the lock points
----------------------------

The logic counts 512 reference cycles with the pump holding vtune at
vcal_lo and then at vcal_hi, and the gain trim brings Icp times its Kvco
estimate to the reference, 97.25 MHz/V at trim 15. Kvco rises across the
window, so the estimate is the secant corrected to the lock voltage. The
lock voltage is read off the same secant, as the offset x (in volts) from
the middle of the taps to where the secant meets 2.000 GHz, and the
estimate is the secant times (1 + x/16). With the 512-cycle counts low and
high (5120 at 2.000 GHz) the logic forms, in 1/128 count and without a
divide::

  estimate = 128·(high − low) + 2·(2·5120 − low − high)

The slope of 1/16 a volt is the linear fit of the local Kvco over the secant
on every band at tt, ss and ff (0.065 a volt over vmid ± 0.24 V). The
reference was placed for the filter before this one (R1 6.48 kohm), where
the six band-edge lock points of tt, ss and ff fell within ±3.5 % of a loop
gain of 1 at 2.65 MHz. The present filter keeps it: R1 at 0.84 of that value
moves the centre to 2.27 MHz, and the spread among the points, which the
counts, the trim steps and the pump's charge gain set, stays as it was.

The model runs the trim at every band-edge lock point from the lock band's
curve moved to that point, as the logic would see it, and the pump at each
trim that results, so a point may sit one code from the bench's own. It
takes the frequencies as they are, where the logic's counts carry up to one
count in about 128 (±0.8 %). The pump's charge gain is read with each skew
held for ten cycles (model note). C2' is each point's own (Sizing). Model
bench at each corner on the present filter:

.. list-table::
   :header-rows: 1

   * - Corner, point
     - vtune (V)
     - Kvco, estimate (MHz/V)
     - Trim, Icp (uA)
     - Charge gain
     - Loop gain at 2.27 MHz
     - Crossover (MHz), margin (°)
   * - tt, lower
     - 0.629
     - 95.9, 98.2
     - 15, 581.3
     - 1.019
     - +0.40 %
     - 2.278, 63.0
   * - tt, upper
     - 1.065
     - 101.8, 100.9
     - 14, 566.4
     - 0.989
     - +3.45 %
     - 2.343, 66.5
   * - ss, lower
     - 0.604
     - 98.1, 99.9
     - 14, 492.8
     - 1.016
     - −1.34 %
     - 2.244, 60.3
   * - ss, upper
     - 1.088
     - 103.8, 102.9
     - 13, 479.8
     - 1.002
     - +3.14 %
     - 2.334, 63.3
   * - ff, lower
     - 0.654
     - 94.5, 93.4
     - 16, 693.5
     - 0.983
     - −2.83 %
     - 2.210, 65.6
   * - ff, upper
     - 1.040
     - 96.3, 95.7
     - 16, 693.5
     - 0.969
     - −0.49 %
     - 2.260, 68.5

Every point lies within ±3.5 %, the tt upper point with the least room
(+3.45 %). The crossover lies between 2.210 and 2.343 MHz, inside the
bandwidth row, and the margin is at least 60.3°.

The margin on the loop gain is small. The trim step is 2.6 to 3.3 %, so the
points sit inside ±3.5 % because of where the rounding falls at these
corners, not with room to spare. Three things the counts cannot see set
most of the spread: the pump's charge gain (1.019 at the tt lower point,
0.969 at the ff upper one), the local wiggle of Kvco about the corrected
secant, and the trim's current steps.

Failures
--------

- The filter sized for 2.65 MHz (R1 6.48 kohm, C1 83.4 pF) read 52.4° at
  the lower band-edge lock point at ss once the model took each point's own
  capacitance on vtune. The model had taken the core's load once, at its
  own lock voltage, for every point, and had left out the idle pump
  (0.27 to 0.66 pF), while the varactors load vtune with 4.19 pF at that
  point against 3.15 pF at vlock. R1 is now 0.84 times and C1 2.1 times
  their values, which gives 60.3° there and settles faster.

- The filter sized for the first pump (charge per phase difference 1.64 times
  Icp·Δt) and 2.5 MHz had R1 = 3.28 kohm, C1 = 87.3 pF and C2 = 2.71 pF. With
  the pump at 560 to 600 uA and a charge gain of 1.00 the impedance level
  doubles, and C2 is then set by the varactor.
- The gain trim first set Icp times the bare secant between vcal_lo and
  vcal_hi to 100.0 MHz/V. The local Kvco at the band-edge lock points is
  3.2 to 3.7 % under the secant at the lower point and 2.2 to 2.4 % over it
  at the upper point at tt and ss, and the trim rounds by up to half a step,
  so at tree eea954f the loop gain at 2.65 MHz read −6.7 and −4.2 % at tt,
  −11.4 and +7.1 % at ss and −3.4 and −1.8 % at ff, and the ss upper point
  crossed over at 2.813 MHz, above the 2.8 MHz row. Part of that was the
  charge gain, read as the charge table's secant over ±10 ps (0.87 to 1.00,
  model note). With the held-skew gain the bare secant would still leave a
  spread of 7.2 % over the six points, and the lock-voltage correction
  brings it to 4.5 %.
