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
     - 6.39 kohm
     - one res_high_po 1.41/26.53
   * - C1
     - 84.6 pF
     - 48 MIM units of 29.53 um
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
model bench's AC run of the cell at tt reads R1 = 6.388 kohm, C1 = 84.57 pF
and C2 = 0.181 pF with the cell's wiring.

Sizing
------

The filter is sized for a loop gain of exactly 1 at 2.65 MHz, with C2, c_var,
the pole and the reference sampling delay included. The loop gain uses the
model's transfer (holm/model.py) with the pump at trim 15 (570 uA), a charge
per phase difference of 1.00 times Icp·Δt, and Kvco at the gain trim's
reference, 100.0 MHz/V (the extracted core's secant between vcal_lo and
vcal_hi at tt is 99.6 MHz/V).

The plan placed the zero at fc/4 and the pole at 4·fc. That needs
C1 = 15·C2' and C1 + C2' = 4·Icp·Kvco/(N·ωc²), which is 41.8 pF at 570 uA
and 100 MHz/V, so C2' could be only 2.6 pF. The varactor's share alone is
3.19 pF at tt (3.02 at ss, 2.92 at ff), so with the pump at its present
current the pole can sit no higher than 3.07·fc, and with the zero at fc/4
the margin is then 53.0°, under the 55° row. We kept the crossover and moved
the zero down instead: with C2' set by the varactor the pole lands at
2.9·fc, and a zero at fc/9 gives back the margin and settles faster, for
the area that C1 had before. Ideal pump, model, tt parameter file, at the
worse of both band-edge lock points, each sized for a loop gain of 1 at
2.65 MHz:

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
a resistor ratio. From the model bench's parameter files (extracted core,
pump current scaled to trim 15), Icp·R1 at the R1 drawn before was 1.863,
1.878 and 1.832 V at tt, ss and ff, within −1.6 and +0.8 % of tt. The
kit's correlated RC corner (R1 +16 %, C1 +12 % at ss; −16 % and −12 % at
ff) moves the zero, while the pole, which c_var sets, moves with R1 alone.

Loop gain at the lock points
----------------------------

The gain trim sets Icp·(secant Kvco) to the reference, so the loop gain at a
lock point is off by the trim's rounding (±1.4 %) and by the ratio of the
local Kvco to the secant. Ideal pump at 570 uA, filter scaled to the kit's
corner, model, parameter files of the extracted core:

.. list-table::
   :header-rows: 1

   * - Corner
     - Secant, trim
     - Low edge: Kvco, gain at 2.65 MHz
     - High edge: Kvco, gain at 2.65 MHz
   * - tt
     - 99.6 MHz/V, 15
     - 95.9 MHz/V, −4.3 %
     - 101.8 MHz/V, +1.5 %
   * - ss
     - 101.4 MHz/V, 15
     - 98.1 MHz/V, −2.3 %
     - 103.8 MHz/V, +3.3 %
   * - ff
     - 94.6 MHz/V, 17
     - 94.5 MHz/V, +0.8 %
     - 96.4 MHz/V, +2.7 %

The ±3.5 % is missed at the tt low edge, where the local Kvco is 3.7 % under
the secant. No single reference brings every point inside: tt needs the
reference 0.8 % lower, ss at most 0.2 % lower. Holding ±3.5 % with a
step of 2.84 % needs Kvco within ±2.1 % of the secant at every lock point,
which is the oscillator's flatness item, not the filter's.

Failures
--------

- The filter sized for the first pump (charge per phase difference 1.64 times
  Icp·Δt) and 2.5 MHz had R1 = 3.28 kohm, C1 = 87.3 pF and C2 = 2.71 pF. With
  the pump at 560 to 600 uA and a charge gain of 1.00 the impedance level
  doubles, and C2 is then set by the varactor.
