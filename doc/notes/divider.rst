Divider chain
=============

The feedback path divides the tank by 20 in three leaf cells: a CML divide-by-2
(div2), a CML-to-CMOS converter (c2c) and a five-flop TSPC Johnson counter
(div10). Every transistor is a kit nfet_01v8 or pfet_01v8, loads are
res_high_po, and the bias resistors are res_xhigh_po.

div2
----

Two CML latches in a loop, each with a clock pair on a mirrored tail, a track
pair, a cross-coupled hold pair and 3.8 kohm loads. Each tail carries 120 uA
(6 units of the 2/0.5 diode at ib_div2), for 0.46 V of swing per side. The
clock pair is wide (6 um) so that a small clock steers the whole tail, and the
hold pair is twice the track pair, which brings the free-running rate down
toward the input. Without input the divider runs at 1.8, 2.1 and 2.4 GHz at
its output (ss, tt, ff), and it divides from 1.75 to 2.8 GHz with 0.12 V
differential peak at every corner (div2 alone, 8 fF per output).

The tank cannot drive the clock pair directly. Its common mode of 1.5 V puts the
clock pair's source near 0.7 V, while the track pair's source sits one Vgs
(about 0.8 V with body effect) below the 1.6 V output level, so the clock pair
would have about 0.1 V across it. The clock is therefore coupled through 100 fF
MIM capacitors and rebiased to 0.69 vdd (1.25 V at tt) through 74 kohm. This
leaves at least 0.35 V on the tail and 0.22 V on the clock pair at ss.
Followers were rejected because an nfet_01v8 follower drops 0.9 V at 100 uA.

The input capacitance seen by the tank is about 22 fF per side, mostly the
coupling capacitor in series with the clock gates, plus the wire estimate.

c2c
---

A resistively loaded pair (160 uA from ib_c2c, 3.1 kohm) amplifies the divider
output and isolates it from the coupling capacitors. Each side is then coupled
through 50 fF into an inverter held at its own threshold by a 147 kohm feedback
resistor, so the waveform is centred on the threshold of the following stages
at every corner. Weak cross-coupled inverters keep the two halves in antiphase.
One side drives clk1g through two inverters, and the other carries a dummy
inverter to keep the loads equal.

div10
-----

Five positive-edge TSPC flops (precharged stages, nine transistors each) with an
inverter after each for the true output. Each flop's true output feeds the next
flop, and the first flop closes the loop with

    d0 = qb4 and (q0 or qb3)

in place of qb4, built into its input stage. The legal ten-state sequence is
unchanged, and every one of the 22 illegal states returns to it within ten
clocks (10011 is the slowest). fb comes from q0 through a 1.5/3.75 and a
2.4/6 inverter, the same two stages as the reference buffer, so that fb and
ref reach the PFD with the same edge. Each phase output is a 0.42/0.84
inverter.

Results
-------

The testbench drives a differential sine of 0.35 V peak through 100 ohm per
side, loads fb with 20 fF and each phase with 5 fF, and counts tank cycles in
every fb period from 30 ns on. The large case is 0.9 V peak at 2.3 GHz. The
illegal case forces the counter to 10011 through the operating point.
Bias currents come from ideal sources standing in for the bias cell. Figures
are from the schematic with estimated wire loads.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - ratio at 1.75, 2.0 and 2.3 GHz
     - 20
     - 20
     - 20
   * - ratio, 0.9 V at 2.3 GHz and the illegal start
     - 20
     - 20
     - 20
   * - clk1g duty cycle (%)
     - 49.5
     - 50.2 to 50.3
     - 48.6 to 48.8
   * - power (mW)
     - 1.20 to 1.33
     - 1.11 to 1.23
     - 1.31 to 1.44
   * - fb delay from the tank crossing (ps)
     - 522 to 527
     - 646 to 650
     - 416 to 422
   * - fb delay against vdd (ps/V)
     - -488
     - -640
     - -369
   * - input capacitance per side (fF)
     - 21.9
     - 22.2
     - 21.6

The supply sensitivity is taken from two runs at 50 mV either side of the
corner's supply. At ff, c2c accounts for about -270 ps/V of it (239 ps of
delay), div10 for about -95 ps/V (115 ps) and div2 for almost none (64 ps).
This is far above the 15 ps/V that the supply-spur budget allows for the
feedback path less the reference path, so the reference path must match it or
the spur must be rechecked with these figures.

Phase path on vdig
------------------

The chain, like the reference buffer, now runs from vdig, a second instance of
the regulator cell at 1.50 V. The figures above are from a 1.8 V bench
supply. At 1.50 V and tt, before the fb driver below was changed, every case
counted 20, with a duty cycle of 49.0 to 49.6 %, 0.89 to 0.98 mW and an fb
delay of 769 to 777 ps. The chain cases have not been run at 1.50 V at ss and
ff. The supply sensitivity that matters for the spur is
that of the feedback path less the reference path against vdd. The bench
measures it in two steps:

* One ngspice run takes the operating point of the bandgap, bias, regulator,
  bleed load and phase path at vdd ± 0.1 V and prints vdig at each.
* Two transients of 110 ns with a 2 ps step run the reference buffer, the
  chain and the PFD (on vdd) at each supply, with vdig held at the value that
  the regulator gave. The reference comes through 50 ohm with a 1.8 V swing
  that does not follow vdd, since it comes from off the chip. The figure is
  the mean time from the PFD's up edge to its down edge over three cycles.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - vdig (V)
     - 1.502
     - 1.499
     - 1.499
   * - vdig against vdd (mV/V)
     - 8.5
     - 13.8
     - 3.8
   * - reference buffer delay against vdd (ps/V)
     - -0.6
     - -1.0
     - -0.2
   * - feedback path against vdd (ps/V)
     - -17.0
     - -26.2
     - -8.9
   * - up to down edge against vdd (ps/V)
     - -17.4
     - -26.0
     - -12.8

The phase path moves 17, 26 and 13 ps/V at tt, ss and ff against the
15 ps/V budget, down from 488, 640 and 369 ps/V for the chain on vdd. The reference buffer adds almost nothing, so what
is left is the feedback chain, whose supply follows vdd by 8.5 mV/V through
the regulator's DC loop gain, and whose bias currents come from the bias cell
on vdd. ff has not been run.

The crossings were run once outside CI with the same testbench. Every case
counted 20 at every crossing.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Duty cycle (%)
     - Power (mW)
     - fb delay (ps)
     - ps/V
   * - ss, -40 C, 1.71 V
     - 48.1 to 49.1
     - 1.08 to 1.19
     - 729 to 740
     - -1226
   * - ff, 85 C, 1.71 V
     - 50.5 to 50.7
     - 1.18 to 1.29
     - 479 to 485
     - -390
   * - ss, 85 C, res and cap low
     - 50.0
     - 1.13 to 1.24
     - 668 to 681
     - -821
   * - ff, -40 C, res and cap high
     - 48.7
     - 1.28 to 1.42
     - 419 to 426
     - -318

With the whole chain at ss, the divider still counts 20 with 0.15 V
differential peak at 1.75 and 2.3 GHz.

These crossings were run on an earlier cut of the chain. On the present
cells the model bench's divider run (``make crossings``, vdig from a 1.50 V
source, 20 uA into ib_div2 and ib_c2c) fails at ss, −40 °C and 1.71 V. div2
still divides (36 cycles of d2 in the last 36 ns, 0.97 V differential peak),
but the C2C converter gives only 7 rising edges of clk1g in that time, so
div10 sees no regular clock and fb has one edge. The converter is too slow
at that crossing. Its bias or input pair must be raised and the divider's
corners and crossings rerun. No fix has been tried yet, and the row stands in
the pending list as phase-delay-ss-cold.

Design failures
---------------

- The first div2 never divided. The balanced operating point of a symmetric
  latch is an equilibrium that a noiseless simulator never leaves, so the
  outputs only carried the clock's common-mode ripple. One slave load is now
  2 % longer (about 5 mV of offset), which starts the division from the
  operating point and costs nothing against the 0.35 V input.
- The first sizing (240 uA tails, 2.2 kohm loads, a 4 um clock pair and equal
  track and hold pairs) free-ran at 3.6 GHz at its output and stopped dividing
  at ss with 0.25 V differential peak at 2.3 GHz, little margin over the
  0.35 V requirement. Its clock pair did not switch fully and its free-running
  rate was far from the input. Halving the tails, widening the clock pair,
  doubling the hold pair and raising the loads to 3.8 kohm fixed both.
- With the clock common mode at 0.64 vdd the tails sat at 0.25 V and lost
  current. It was raised to 0.69 vdd.
- The bench's worst-count helper first took the minimum of the distance to 20,
  so it would have reported 20 over a miscounted cycle. Its known-answer test
  caught it, and it now takes the maximum.
- ngspice's wrdata read ``v(fb) -i(Vdd)`` as one difference and wrote a column
  short. Every column is now a named vector.
- On vdig, fb (a 2/5 inverter straight from the flop's qb0) rose over 88 ps
  from 0.4 to 1.1 V against 68 ps for ref, so the phase error read at the
  PFD inputs moved by 20 ps between those two levels. The whole loop at tt
  settled to about -8 ps read at half of vdig, and the late start ended at
  -10.5 ps. fb is now driven from q0 through two stages sized like the
  reference buffer's, and the two edges differ by 2.7 ps over the same range.
