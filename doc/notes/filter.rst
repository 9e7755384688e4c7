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
     - 2.94 to 3.99 pF over the band-edge lock points
     - oscillator core (extracted) at the calibrated tail code on its bench
       supply, read at 2.5 MHz by the model bench (``signoff sim`` at tt on
       16e2b4f)

The lengths and unit sizes come from the kit's sheet resistance (230.3 ohm/um
at 1.41 um, with 278 ohm for both heads, fitted to the filter's AC run at tt)
and the MIM area and perimeter capacitance (2.0 fF/um^2, 0.19 fF/um). The
filter bench's AC run of the cell at tt reads R1 = 5.441 kohm, C1 = 175.55 pF
and C2 = 0.121 pF with the cell's 20 fF of wiring (``signoff sim`` on
16e2b4f).

Sizing
------

The filter is sized for the phase margin at the lower band-edge lock
points, where the core loads vtune most. The model bench reads the core's
capacitance on vtune at 2.5 MHz from a driven sine and the idle pump's by
.ac, at vlock and at both band-edge lock points, and each point takes its
own sum as C2'. The varactors load vtune most at low vtune and the pump's up
cascodes lose headroom at high vtune, so C2' is 4.47, 4.72 and 4.24 pF at
the lower point at tt, ss and ff (core 3.99, 4.19 and 3.80 pF at the tail
code that amplitude calibration leaves, 26, 37 and 15; idle pump 0.27 to
0.33 pF) against 3.50, 3.86 and 3.28 pF at the upper one. A charge step read
6 ns after it lands sees 3.72 pF of core at the tt lower point against
3.99 pF at 2.5 MHz, because part of the varactors' charge arrives through
their gate biases over hundreds of nanoseconds, which is why the bench reads
the core with a sine near crossover. That late tenth of the varactors'
response also lags the loop's Kvco by 25 to 50 ns, worth about 2° of margin
in a linear estimate; the model leaves it out.

With C2' set by the core, the margin is set by the pole R1·C2' against
crossover. R1 at 5.44 kohm puts the crossover at 2.21 to 2.34 MHz over the
six band-edge lock points and the pole at 2.4 to 3.7 times crossover at the
lower points (2.8 to 4.7 at the upper ones). C1 at 176 pF puts the zero at
fc/10 to fc/18, so that its slow tail stays small in the settling row. The
design crossover of 2.27 MHz is the centre of the six points: the model
bench prints the loop gain there, and the filter bench its zero and pole
against it. The own C2 is small so that the pump's switching edges meet a
capacitor right at its output rather than the varactor at the end of the
route.

Margin at the lower band-edge lock points
-----------------------------------------

Model, loop and pump benches at each corner (``signoff sim`` on 16e2b4f,
extracted core, each lock point with its own capacitance on vtune), against
the filter before it (R1 6.48 kohm, C1 83.4 pF; ``signoff sim`` on 25c4bae
unless named):

.. list-table::
   :header-rows: 1

   * - Figure, tt / ss / ff
     - This filter
     - Filter before
   * - Crossover, lower and upper point (MHz)
     - 2.278, 2.341 / 2.244, 2.334 / 2.211, 2.261
     - 2.556, 2.663 / 2.490, 2.621 / 2.513, 2.602
   * - Pole at the lower point
     - 2.87 / 2.37 / 3.73·fc
     - 2.15 / 1.79 / 2.76·fc
   * - Margin, lower and upper point (°)
     - 62.96, 66.37 / 60.33, 63.28 / 65.58, 68.52
     - 55.01, 58.90 / 52.40, 55.62 / 57.55, 61.09
   * - Settling error at cycle 40, model (ps)
     - 8.43 / 6.73 / 9.02
     - 9.06 / 7.36 / 9.44
   * - Loop bench, worse start (ps)
     - 3.92 / 4.79 / 4.05
     - 3.87 / 4.15 / 4.22 (clean-clone CI on 31577b9)
   * - model_agreement (%)
     - 6.45 / 6.66 / 3.80
     - 8.30 / 8.39 / 2.14 (clean-clone CI on c0e7a44)
   * - model_offset_difference (ps)
     - −0.790 / −2.863 / −1.387
     - −0.517 / −1.814 / −0.257 (clean-clone CI on c0e7a44)
   * - Jitter, estimate (ps)
     - 0.325 / 0.372 / 0.293
     - 0.344 / 0.393 / 0.309
   * - Reference spur (dBc)
     - −56.0 / −54.9 / −57.5
     - −56.0 / −54.9 / −57.5
   * - supply_spur_1mhz (dBc)
     - −32.5 / −29.9 / −35.2
     - −32.3 / −29.6 / −35.0
   * - pump_static_offset, pump bench (ps)
     - 2.71 / 5.99 / 4.07
     - 2.70 / 5.95 / 4.06 (clean-clone CI on c0e7a44)

The margin holds at least 60.3° at every band-edge lock point at tt, ss
and ff, 5.3° above the row, which leaves room for the lagging tenth of Kvco
(about 2°) and for the spread between runs. At the crossings the model bench
reads (benches/crossings.toml, outside CI, the same two trees):

.. list-table::
   :header-rows: 1

   * - Crossing
     - Margin, lower point (°), this filter / before
     - Settling error at cycle 40 (ps), this filter / before
     - supply_spur_1mhz (dBc), this filter / before
   * - ss, −40 °C, 1.71 V, passives high
     - 61.60 / 53.61
     - 17.82 / 18.65
     - −28.9 / −28.6
   * - ff, 85 °C, 1.89 V, passives low
     - 64.95 / 56.91
     - 13.27 / 13.45
     - −32.8 / −32.5
   * - ff, −40 °C, 1.89 V, passives high
     - 62.81 / 55.05
     - 22.19 / 23.66
     - −37.7 / −37.9

The settling row at the crossings and supply_spur_1mhz stay missed, for the
pump's static offset and its supply-to-charge path (pump note; pending rows
crossings, pump_static_offset and supply_spur_1mhz).

The loop bench's own row model_offset_difference reads the transistors'
static offset as half the sum of both starts over the last five of 40
cycles, while the early start still moves. With this filter's larger R1·C1
that slow tail is larger at cycle 40, and the row is missed at ss
(−2.863 ps against ±2 ps; see Static offset once settled, and the
pending rows model_offset_difference and loop-offset-settling). Phase margin
is a row of the specification and model_offset_difference is our own, so
the row keeps its limit and stands as missed.

Static offset once settled
--------------------------

Both filters' lock runs were run once for 160 cycles at ss, by hand: the
loop bench of 592e896 with its cycle count set to 160 in a scratch copy of
the tree, its lock decks then run again in ngspice alone, because the
bench's 75-minute time-out ended the first runs. The copy with
the first trial filter took cells/filter.sch from cbb6937. Each lock run
took 2300 to 2500 s of CPU. Half the sum of both starts, over the five
cycles up to each cycle named (model at its own lock point, on the
parameters that each run's block benches fitted):

.. list-table::
   :header-rows: 1

   * - Cycle
     - Filter for 2.65 MHz: transistors / model (ps)
     - This filter (the first trial): transistors / model (ps)
   * - 40
     - +1.675 / −0.105 (difference −1.78)
     - +2.730 / −0.102 (difference −2.83)
   * - 80
     - +0.837 / −0.092 (−0.93)
     - +1.866 / −0.100 (−1.97)
   * - 120
     - +0.427 / −0.088 (−0.52)
     - +1.304 / −0.095 (−1.40)
   * - 160
     - +0.222 / −0.086 (−0.31)
     - +0.914 / −0.091 (−1.01)

The model's half sum is flat from cycle 20 on. The transistors' halves every
40 cycles with the filter for 2.65 MHz and falls to 0.70 of itself every 40
cycles with this one (time constants of about 58 and 112 cycles, against R1·C1
of 71 and 125 cycles at ss). Both fall towards about 0.0 ps (the
geometric tail extrapolated from cycles 80 to 160; an estimate, not a
settled reading). So the −2.83 ps that undid the first trial filter is the
transistors' slow tail read at cycle 40, not a difference in static
offset: read at cycle 160 it is −1.01 ps and still shrinking. Within 0.05 ps
of settled, this filter's tail would need about 450 cycles. The loop bench
on 16e2b4f reads the same row at −2.863 ps at ss at cycle 40 (transistors
+2.730 ps, model −0.133 ps), so the row is missed there and stands on the
pending list.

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
filter_zero and filter_pole hold the zero at most 0.8833 MHz and the pole at
least 6.625 MHz, 0.39 and 2.92 times the 2.27 MHz design crossover.

Filter bench on the schematic filter and the extracted core, ``signoff sim``
at each corner on 16e2b4f (fc the 2.27 MHz design crossover):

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
     - 0.1666 (fc/13.6)
     - 8.731 (3.85·fc)
     - 0.35
   * - ss
     - 1, 1.004
     - 3.035, 0.137, 3.232
     - 197.01, 6.342
     - 0.1274 (fc/17.8)
     - 7.893 (3.48·fc)
     - 0.48
   * - ff
     - 6, 0.916
     - 2.942, 0.106, 3.108
     - 155.24, 4.551
     - 0.2253 (fc/10.1)
     - 11.477 (5.06·fc)
     - 0.45

The pole at ss has 19 % to spare against its row. The kit's high resistor
corner raises R1 by 17 % there, and the pole follows R1 because the core
sets C2'. The model bench's tuning sweep puts the tt lock point 16 mV higher
(0.867 V), where it reads c_var as 3.186 pF.

The planted C2 fault draws the two C2 units at the C1 unit size, which takes
the cell's own C2 to about 3.5 pF. The bench then reads the pole at 4.472,
3.703 and 5.961 MHz at tt, ss and ff (cell C2 3.50, 3.92 and 3.10 pF;
clean-clone CI on e30bf11), under the row's 6.625 MHz at every corner.
phase_margin still judges the loop in the model bench.

Pump current and R1
-------------------

icp is fourteen fingers of the bias cell's ladder mirror, so it is the
bandgap voltage over 74 res_high_po units, and the pump multiplies it by 32
at trim 15. R1 is the same res_high_po at the same width, so Icp·R1 holds to
a resistor ratio: 581.3 uA times 5.441 kohm is 3.163 V at tt, and 3.205 and
3.082 V at ss and ff (+1.3 and −2.6 %, ff scaled from trim 17 to 15; R1 from
the filter bench on 16e2b4f, the currents as read on f505c42). The kit's correlated RC
corner (R1 +17 %, C1 +12 % at ss; −16 % and −12 % at ff) moves the zero,
while the pole, which c_var sets, moves with R1 alone.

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
on every band at tt, ss and ff (0.065 a volt over vmid ± 0.24 V).
The reference sat 2.75 % under the sizing point of the filter for
2.65 MHz, because the pump gives 581.3 uA at trim 15 at tt where that
filter was sized at 564.5 uA, and its charge gain is 0.98 to 1.03. Before rounding, the six band-edge lock
points of tt, ss and ff then spread over 4.5 % about a centre at
96.7 MHz/V. Every point lies within ±3.5 % for references from 94.4 to
97.4 MHz/V, and 97.25 MHz/V is in the part of that range (97.10 to 97.45)
where the largest error is least, with every point at a trim whose current
the bench measures.

The model runs the trim at every band-edge lock point from the lock band's
curve moved to that point, as the logic would see it, and the pump at each
trim that results, so a point may sit one code from the bench's own. It
takes the frequencies as they are, where the logic's counts carry up to one
count in about 128 (±0.8 %). The pump's charge gain is read with each skew
held for ten cycles (model note). Model bench at each corner, ``signoff sim`` on 16e2b4f:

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
     - +0.39 %
     - 2.278, 62.96
   * - tt, upper
     - 1.065
     - 101.8, 100.9
     - 14, 566.4
     - 0.989
     - +3.35 %
     - 2.341, 66.37
   * - ss, lower
     - 0.604
     - 98.1, 99.9
     - 14, 492.8
     - 1.016
     - −1.34 %
     - 2.244, 60.33
   * - ss, upper
     - 1.088
     - 103.8, 102.9
     - 13, 479.8
     - 1.002
     - +3.14 %
     - 2.334, 63.28
   * - ff, lower
     - 0.654
     - 94.5, 93.4
     - 16, 693.5
     - 0.983
     - −2.79 %
     - 2.211, 65.58
   * - ff, upper
     - 1.040
     - 96.3, 95.7
     - 16, 693.5
     - 0.970
     - −0.40 %
     - 2.261, 68.52

Every point lies within ±3.5 % of the loop gain at 2.27 MHz, the tt upper
point with the least room (+3.35 %). The crossover lies between 2.211 and
2.341 MHz, inside the bandwidth row, and the margin is at least 60.33°. The
reference was chosen on the filter sized for 2.65 MHz (record of attempts
below); R1 and C1 scale the loop gain of every point alike, so the spread
over the six points is the trim's, not the filter's.

The margin is small. Before rounding the six points spread over 4.5 %, and
the trim step is 2.6 to 3.3 %. A spread of more than 7 % less one step can
leave a point outside ±3.5 %, so the six points are inside here because of
where the rounding falls at these corners, not with room to spare. Three
things the counts cannot see set most of the spread: the pump's charge
gain, which moves from 1.019 at the tt lower point to 0.970 at the ff upper
one, the local wiggle of Kvco about the corrected secant (−2.4 to +1.2 %),
and the trim's current steps. A finer trim step or a pump whose charge gain
stays flat over the window would give the budget room.

Record of attempts
------------------

The filter sized for 2.65 MHz
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The filter before this one (R1 6.48 kohm, res_high_po 1.41/26.92; C1
83.4 pF, 48 MIM units) was sized for a loop gain of exactly 1 at 2.65 MHz, with C2, c_var,
the pole and the reference sampling delay included. The loop gain uses the
model's transfer (holm/model.py) with the pump at trim 15 (564.5 uA at tt
in the model bench), a charge per phase difference of 1.00 times Icp·Δt, and
Kvco 100.0 MHz/V (the extracted core's secant between vcal_lo and vcal_hi
at tt is 99.6 MHz/V). The gain trim's reference holds that product at the
lock points (see below). With C2' = 3.37 pF the pole sits at 2.86·fc and
the zero at fc/9.

The plan placed the zero at fc/4 and the pole at 4·fc. That needs
C1 = 15·C2' and C1 + C2' = 4·Icp·Kvco/(N·ωc²), which is 41.8 pF at 570 uA
and 100 MHz/V, so C2' could be only 2.6 pF. The varactor's share alone is
3.19 pF at tt (3.02 at ss, 2.92 at ff), so with the pump at its then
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

We ran the plan's placement again on the parameter files of the then
pump and core (model bench, commit f505c42). With C2' at 3.37, 3.20 and
3.07 pF at tt, ss and ff, the zero at fc/4 and the pole at 4·fc need
C1 = 15·C2' = 50.5 pF and R1 = 4.76 kohm at tt, and a loop gain of 1 at
2.65 MHz then needs Icp·g·Kvco (g the pump's charge gain) 1.33 times what
that filter needed at every corner. The RC corners are applied to the
tt sizing, the pump is ideal and the loop gain is set to 1 at each corner:

.. list-table::
   :header-rows: 1

   * - Placement at tt
     - Icp·g·Kvco at tt, ss, ff (mA·MHz/V)
     - Margin at tt, ss, ff (°)
     - Error at cycle 40, tt, ss, ff (ps)
   * - fc/9 and 2.86·fc (as then built)
     - 56.3, 48.8, 65.5
     - 59.6, 59.1, 61.8
     - 6.3, 5.3, 7.4
   * - fc/4 and 4·fc
     - 74.7, 64.7, 86.3
     - 57.2, 58.8, 55.8
     - 7.2, 7.5, 5.9
   * - fc/3 and 6·fc
     - 108, 93.9, 123
     - 57.3, 60.4, 53.7
     - 6.3, 7.6, 3.5

The factor of 1.33 is reachable in two ways, and neither is taken. The gain
trim's reference could move up ten codes (1.0284^10 = 1.32), which puts the
lock trims at 23 to 26 and leaves five to eight codes for a slower
oscillator, with the pump at 1.3 times the current it is characterised at.
Or icp could take nineteen fingers of the bias cell's ladder mirror in place
of fourteen (1.36 times). The placement buys nothing for it: the margin falls
to 55.8° at ff against the 55° row, and the ideal loop settles no faster
(5.9 to 7.5 ps against 5.3 to 7.4 ps). The zero stayed at fc/9.


Margin on the filter for 2.65 MHz, and four attempts
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Once each lock point took its own C2' (Sizing, above) in place of the
3.19 pF taken at every point before, the filter for 2.65 MHz read 55.0,
52.4 and 57.6° at the lower point at tt, ss and ff, missing the row at ss
(model bench, ``signoff sim`` on 6a511cc).

The model bench then came to read the core's load at the tail code that amplitude
calibration leaves (26, 37 and 15 at tt, ss and ff), on the core's bench
supply: at the lower point 3.994, 4.193 and 3.803 pF, C2' 4.47, 4.72 and
4.24 pF, and a margin of 55.01, 52.40 and 57.55° (upper point 58.90, 55.62
and 61.09°; ``signoff sim`` of the model bench on 0a7fd6b). On the top level's
oscillator side, as 95cedc4 to e442d04 read it (now on the core's bench
supply, pending row vtune-load-top-level), the lower point reads 3.925, 4.124
and 3.744 pF, C2' 4.40, 4.65 and 4.18 pF, and a margin of 55.27, 52.67 and
57.76° (upper point 59.06, 55.77 and 61.05°; ``signoff sim`` on 95cedc4,
whose settling runs passed that tree's 60-minute time-out on a machine
running fifteen ngspice at once). Hand runs at the lower point (extracted
core, the bench's 20 mV sine at 2.5 MHz):

.. list-table::
   :header-rows: 1

   * - Deck
     - tt, 0.635 V, band 3
     - ss, 0.614 V, band 1
   * - core on a 1.5 V bench supply, varactor biases at the bias cell's
       levels, 90 fF on each tank node (the reading before)
     - 3.976 pF at code 32, 3.979 pF at code 26
     - 4.164 pF at codes 32, 37 and 39
   * - the top level's oscillator side, div10 included
     - 3.909 pF at code 32, 3.908 pF at code 26
     - 4.096 pF at code 37

The tail code moves the load by under 0.01 pF over these codes, and the top
level's cells take about 0.07 pF off it. A different reading (a 10 mV sine,
deck not kept) had given 0.7 to 0.8 pF more at the 0.60 V codes at ss and
4.44 pF at tt; these runs do not show it.

The margin is set by R1·C2' at crossover. Four attempts were run and none
was kept, so the row stood unmet at 52.40° (ss, lower point) until the fifth.

The first trial filter (commit 75da6b0, every corner) took R1 to 0.84 times
(5.44 kohm) and C1 to 2.1 times (175.6 pF). It was undone, because the loop
bench's model_offset_difference at ss fell to −2.83 ps against ±2 ps: the
transistors' static offset over the last five of 40 cycles read +2.73 ps
against +1.675 ps with the filter for 2.65 MHz, while the model's stayed at −0.10 ps.
The second, run by hand and not committed, took R1 to 0.9 times
(res_high_po 1.41/24.11) and C1 to 1.5 times (72 units): the model bench
read 57.2° at ss and 62.4° at ff and a settling error of 7.15 and 9.77 ps,
and the loop bench read model_offset_difference at −0.64, −2.37 and
−0.75 ps at tt, ss and ff (transistors +2.27 ps at ss).

.. list-table::
   :header-rows: 1

   * - Figure, tt / ss / ff
     - Filter for 2.65 MHz
     - First trial filter (75da6b0)
   * - Crossover, lower and upper point (MHz)
     - 2.556, 2.667 / 2.490, 2.621 / 2.512, 2.599
     - 2.278, 2.343 / 2.244, 2.334 / 2.210, 2.260
   * - Margin at the lower point (°)
     - 55.0 / 52.4 / 57.6
     - 63.0 / 60.3 / 65.6
   * - Settling error at cycle 40, model (ps)
     - 9.06 / 7.36 / 9.44
     - 8.43 / 6.73 / 9.02
   * - Loop bench, worse start (ps)
     - 3.87 / 4.15 / 4.22 (CI run on 0a81907)
     - 3.92 / 4.79 / 4.05
   * - model_offset_difference (ps)
     - −0.50 / −1.78 / −0.18 (CI run on 0a81907)
     - −0.77 / −2.83 / −1.32

Why the trial filters moved model_offset_difference. In the loop bench's
runs at ss (clean-clone CI on a5d58df) the late start ends flat at
−0.95 ps, while the early start still falls from +4.45 to +4.15 ps over the
last five cycles, so half their sum (+1.76 to +1.60 ps) is not yet static.
The lock runs start with vtune at the lock voltage fitted from the tuning
runs. The model, run from its own lock point but started 0.875 mV below it
(the least-squares fit to half the transistors' sum over cycles 15 to 40),
ends its starts at −1.14 and +4.09 ps, within 0.2 ps of the transistors.
At tt and ff the same fit gives −0.09 and −0.23 mV. So the transistors'
figure carries the slow tail of a start about 90 kHz off lock, and that tail
grows with C1 at a given Icp. Run the same way, the model predicts the row
at −2.41 ps for the first trial filter (−2.83 measured) and −2.08 ps for
the second (−2.37 measured). On a grid of R1 0.70 to 1.05 times, C1 0.8 to 2.0
times and the gain trim's reference 0 to 8 codes higher, 250 filters hold
55.5° at all six band-edge lock points. Of the 68 among them at the then
pump current, the twelve that settle within 9.5 ps in the model (this
filter: 9.37 ps) give −2.03 to −2.36 ps at ss on this prediction, against
−1.65 ps for the filter for 2.65 MHz, and the rest settle in more than 9.5 ps. Only a
higher pump current with R1 scaled down comes near −1.65 ps (the model
run on the parameter files of that CI run; scripts not kept).

The third attempt scaled the filter's impedance against the pump's current:
R1 down and C1 and Icp up by the same factor keep the crossover and the
zero's time constant, so that tail stays as it is, while the pole, which
R1·C2' sets, moves out. The model put the margin at 56.3° at the ss lower
point for a factor of 1.25 and model_offset_difference at ss where it is
now. Two ways of raising Icp were run (``signoff sim``, schematic cells,
extracted core, not committed):

.. list-table::
   :header-rows: 1

   * - Figure
     - Gain trim reference 8 codes higher (REFERENCE_GAIN 19934), R1 5.18 kohm (1.41/21.30), C1 104.3 pF (60 units)
     - icp from eighteen units of the bias cell's ladder mirror in place of fourteen, R1 5.04 kohm (1.41/20.67), C1 107.8 pF (62 units)
   * - Filter bench pole at tt, ss, ff (MHz)
     - 9.28, 8.38, 12.21
     - 9.54, 8.61, 12.55
   * - Model bench at ss: trim, Icp (uA)
     - 21, 600.5
     - 13, 614.9
   * - Margin at ss, lower and upper point (°)
     - 56.03, 59.29
     - 56.60, 59.79
   * - Pump's aligned charge at ss, vlock (fC)
     - −2.00 (+0.04 on this cell)
     - −3.58
   * - Settling error at ss (ps)
     - 11.24, missed
     - 13.21, missed
   * - Model bench at ff
     - trim 24, 869.6 uA, margin 60.74°, aligned charge −5.91 fC (+0.23), settling 17.13 ps, missed
     - stopped: the PFD deck's operating point at the upper lock point failed
   * - Pump bench at ss, static offset (ps)
     - 7.48 (5.94 on this cell)
     - 11.91

The margin holds, but the pump's charge with aligned edges moves by 2 to
6 fC when its units carry a quarter more current, whether the trim code or
the bias sets it. Its static offset then takes the early starts to 11 to
17 ps at cycle 40 against the settling row's 10 ps. Raising Icp first
needs a pump whose aligned charge does not move with its current (pending
row pump_static_offset).

The fourth attempt drew the first trial filter again (cbb6937), with the
loop bench's model started from each lock run's own free-running error. On
the model bench's parameters of 95cedc4 it holds 63.22, 60.60 and 65.79° at
the lower points at tt, ss and ff (crossover 2.21 to 2.34 MHz). But the
free-running error is +0.3 kHz at ss, and started from it the model reads
model_offset_difference at −1.793 ps on the filter for 2.65 MHz against
−1.788 ps from its own lock point (loop note), so the row that undid
75da6b0 did not move, and the filter was undone again before its CI run
ended. That start also took the row out of its limit at tt (−2.01 ps, from
a free-running error of +89 kHz), so the model starts from its own lock
point again.
The tail the transistors carry comes from the start with the PFD running
(pending row loop-offset-settling).

The fifth attempt (16e2b4f) draws the first trial filter again, as this
filter. Phase margin is a row of the specification and
model_offset_difference is our own, so the own row no longer undoes the
filter: it keeps its ±2 ps limit and stands as missed at ss (−2.863 ps at
cycle 40; −1.01 ps at cycle 160 on the hand runs below). The second trial
filter was not taken: its 57.2° at the ss lower point leaves no room for the
tenth of Kvco that lags vtune (about 2°, which the model leaves out). Every
row of the specification that held on the filter for 2.65 MHz holds on this
one at tt, ss and ff (Margin at the lower band-edge lock points, above). The
logic bench's cold lock at ff, run on the model's parameter file from
16e2b4f, now reads a running sum of 2 in the 40 windows after lock against
its case's limit of 1 (the same file with the previous R1 and C1 reads at
most 1): the slower phase pull-in of the larger C1 is still moving when the
detector first declares lock (pending row logic_bench_failures).

Failures
--------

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
