Loop filter
===========

Design
------

The filter is R1 in series with C1 from vtune to ground, with C2 on vtune.
R1 is one res_high_po 1.41 um wide. C1 and C2 are arrays of equal square
cap_mim_m3_1 units no larger than 30 um. The oscillator's capacitance on
vtune (c_var, the varactors with the tank nodes at AC ground) and the vtune
route are part of C2, and at this impedance level they are most of it.

.. list-table::
   :header-rows: 1

   * - Part
     - Value at tt
     - Devices
   * - R1
     - 6.48 kohm
     - one res_high_po 1.41/26.92
   * - C1
     - 83.4 pF
     - 48 MIM units of 29.33 um
   * - C2
     - 0.10 pF
     - 2 MIM units of 4.82 um, at the pump's output
   * - vtune route
     - 0.08 pF
     - 20 fF in the cell, 60 fF in the top level
   * - c_var
     - 3.19 pF
     - oscillator core (extracted), measured by the model bench

The lengths and unit sizes come from the kit's sheet resistance (230.3 ohm/um
at 1.41 um, with 278 ohm for both heads, fitted to the filter's AC run at tt)
and the MIM area and perimeter capacitance (2.0 fF/um^2, 0.19 fF/um). The
model bench's AC run of the cell at tt reads R1 = 6.478 kohm, C1 = 83.43 pF
and C2 = 0.121 pF with the cell's 20 fF of wiring (tree d277444).

Sizing
------

The filter is sized for a loop gain of exactly 1 at 2.65 MHz, with C2, c_var,
the pole and the reference sampling delay included. The loop gain uses the
model's transfer (holm/model.py) with the pump at trim 15 (564.5 uA at tt
in the model bench), a charge per phase difference of 1.00 times Icp·Δt, and
Kvco at the gain trim's reference, 100.0 MHz/V (the extracted core's secant
between vcal_lo and vcal_hi at tt is 99.6 MHz/V). With C2' = 3.37 pF the
pole sits at 2.86·fc and the zero at fc/9.

The plan placed the zero at fc/4 and the pole at 4·fc. That needs
C1 = 15·C2' and C1 + C2' = 4·Icp·Kvco/(N·ωc²), which is 41.8 pF at 570 uA
and 100 MHz/V, so C2' could be only 2.6 pF. The varactor's share alone is
3.19 pF at tt (3.02 at ss, 2.92 at ff), so with the pump at its present
current the pole can sit no higher than 3.07·fc, and with the zero at fc/4
the margin is then 53.0°, under the 55° row. We kept the crossover and moved
the zero down instead: with C2' set by the varactor the pole lands near
2.9·fc, and a zero at fc/9 gives back the margin and settles faster, for
the area that C1 had before. Ideal pump at 570 uA, model, the tt parameter
file of the first pump, at the worse of both band-edge lock points, each
sized for a loop gain of 1 at 2.65 MHz:

.. list-table::
   :header-rows: 1

   * - Zero, own C2
     - Pole
     - Margin (°)
     - Error at cycle 40 (ps)
     - C1 (pF)
   * - fc/4, none
     - 3.07·fc
     - 53.0
     - 7.0
     - 37.0
   * - fc/6, none
     - 3.02·fc
     - 57.2
     - 7.6
     - 56.1
   * - fc/9, 0.1 pF
     - 2.89·fc
     - 59.6
     - 6.7
     - 84.6
   * - fc/12, 0.1 pF
     - 2.89·fc
     - 61.1
     - 5.7
     - 113.6

Keeping fc/4 and 4·fc needs Icp·Kvco 1.27 times higher, about 730 uA at
trim 15, which means icp from fourteen to eighteen fingers of the ladder
mirror in the bias cell. Moving the gain trim's reference up by the same
factor would do it without the bias cell, but it runs the pump eight codes
above its nominal current, where the pump is not characterised, and leaves
two codes of trim for the slowest oscillator.

The own C2 is small so that the pump's switching edges meet a capacitor
right at its output rather than the varactor at the end of the route.

Pump current and R1
-------------------

icp is fourteen fingers of the bias cell's ladder mirror, so it is the
bandgap voltage over 74 res_high_po units, and the pump multiplies it by 32
at trim 15. R1 is the same res_high_po at the same width, so Icp·R1 holds to
a resistor ratio: 564.5 uA times 6.478 kohm is 3.657 V at tt, and 3.684 and
3.597 V at ss and ff (+0.7 and −1.6 %; model bench, tree d277444, pump
current scaled to trim 15). No bias change is needed for that. The kit's
correlated RC corner (R1 +17 %, C1 +12 % at ss; −16 % and −12 % at ff) moves
the zero, while the pole, which c_var sets, moves with R1 alone.

Loop gain at the lock points
----------------------------

The gain trim sets Icp·(secant Kvco) to the reference, so the loop gain at a
lock point is off by the trim's rounding (±1.4 %) and by the ratio of the
local Kvco to the secant. Refitted parameter files of tree d277444 with the
pump's charge gain set to 1.00, model:

.. list-table::
   :header-rows: 1

   * - Corner
     - Secant, trim
     - Low edge: Kvco, gain at 2.65 MHz, crossover, margin
     - High edge: Kvco, gain at 2.65 MHz, crossover, margin
   * - tt
     - 99.6 MHz/V, 15
     - 95.9 MHz/V, −3.8 %, 2.56 MHz, 60.2°
     - 101.8 MHz/V, +2.0 %, 2.70 MHz, 59.4°
   * - ss
     - 101.4 MHz/V, 15
     - 98.1 MHz/V, −1.8 %, 2.61 MHz, 59.4°
     - 103.8 MHz/V, +3.9 %, 2.74 MHz, 58.5°
   * - ff
     - 94.6 MHz/V, 17
     - 94.5 MHz/V, +1.3 %, 2.68 MHz, 61.7°
     - 96.3 MHz/V, +3.2 %, 2.73 MHz, 61.5°

The ±3.5 % is missed at the tt lower point, where the local Kvco is 3.7 %
under the secant, and at the ss upper point, where the trim rounds half a
step down. No single reference brings every point inside, because the tt
points span 5.8 % and ss needs the reference lower than tt does. Holding
±3.5 % with a step of 2.84 % needs Kvco within ±2.1 % of the secant at
every lock point, which is the oscillator's flatness item, not the
filter's. Neither bias nor trim can fix it. A finer trim step (2 % would
leave ±2.5 % for Kvco) or taps nearer the lock points would.

With the pump as it stands (1.27 to 1.49 times Icp·Δt) the same points read
+17.8 to +56.2 % (model bench, tree d277444), so the loop gain is set by the
pump's charge gain until the pump reaches 1.00.

Failures
--------

- The filter sized for the first pump (charge per phase difference 1.64 times
  Icp·Δt) and 2.5 MHz had R1 = 3.28 kohm, C1 = 87.3 pF and C2 = 2.71 pF. With
  the pump at 560 to 600 uA and a charge gain of 1.00 the impedance level
  doubles, and C2 is then set by the varactor.
