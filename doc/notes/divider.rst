Divider chain
=============

The feedback path divides the tank by 20 in three leaf cells: a CML divide-by-2
(div2), a CML-to-CMOS converter (c2c) and a five-flop TSPC Johnson counter
(div10). Every transistor is a kit nfet_01v8 or pfet_01v8, except in the
C2C converter's CMOS stages, which use nfet_01v8_lvt and pfet_01v8_lvt. Loads
are res_high_po, and the bias resistors are res_xhigh_po.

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

Every CMOS stage of the converter uses lvt devices. With standard devices
Vtn + \|Vtp\| is about 1.75 V at ss and -40 C, so an inverter held at its own
threshold on the 1.5 V vdig carries under 0.3 uA and cannot follow 1 GHz. The
lvt pfet's shortest length is 0.35 um, so every pfet is that long and wide
enough to keep the threshold near the middle of the rail. A self-biased
1/0.15 and 3/0.35 pair sits at 0.79 to 0.80 V and carries 11, 35 and 62 uA at
ss -40 C, tt and ff 85 C (operating point on 1.5 V).

.. list-table::
   :header-rows: 1

   * - Devices
     - nfet_01v8_lvt W/L (um)
     - pfet_01v8_lvt W/L (um)
     - Reason
   * - self-biased inverters (Mself)
     - 1/0.15
     - 3/0.35
     - threshold 0.79 to 0.80 V at every corner, 11 uA at ss -40 C
   * - keepers (Mkeep)
     - 0.42/0.3
     - 0.63/0.35
     - a fifth of the self-biased stage, antiphase without latching
   * - middle and dummy inverters (Mmid)
     - 1/0.15
     - 3/0.35
     - same threshold as the self-biased stage
   * - output inverter (Mout)
     - 4/0.15
     - 7/0.35, two fingers
     - drives the 15 clock gates of div10, duty cycle 49.3 to 50.5 %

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

The first cut (standard devices in the converter) was measured on a 1.8 V
bench supply, not on vdig. The testbench drives a differential sine of
0.35 V peak through 100 ohm per side, loads fb with 20 fF and each phase with 5 fF, and counts tank cycles in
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
delay of 769 to 777 ps. The chain with lvt devices has been run on vdig at
every corner (see below). The supply sensitivity that matters for the spur is
that of the feedback path less the reference path against vdd. The bench
measures it in two steps:

* One ngspice run takes the operating point of the bandgap, bias, regulator,
  bleed load and phase path at vdd ± 0.1 V and prints vdig at each.
* Two transients of 110 ns with a 2 ps step run the reference buffer, the
  chain and the PFD (on vdd) at each supply, with vdig held at the value that
  the regulator gave. The reference comes through 50 ohm with a 1.8 V swing
  that does not follow vdd, since it comes from off the chip. The figure is
  the mean time from the PFD's up edge to its down edge over three cycles.

The table holds the chain with standard devices in the converter.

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
on vdd.

The crossings below were run once outside CI with the same testbench on the
first cut, with the chain on the bench supply (1.71 or 1.8 V), not on vdig.
Every case counted 20 at every crossing.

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

Chain with lvt devices on vdig
------------------------------

The same testbench, with the chain on an ideal 1.50 V vdig and ib_div2 and
ib_c2c from ideal 20 uA sources, gives the figures below on commit a9b4d5c
(schematic with estimated wire loads, the divider bench run directly with
the kit's models at each corner, res and cap high at ss and low at ff). Every case counts 20 at every corner and
crossing, the illegal start included. The supply slope of the fb delay is
against vdig itself. The phase-path figures take vdig from the regulator at
vdd ± 0.1 V, so at ss -40 C the lower supply (1.61 V) lies outside the
specified range, where the bias ladder runs out of headroom and vdig moves
by -208 mV/V; those figures are left out. At ff 85 C the PFD's up to down
figure was garbled (the same fault is noted under the delay deck below).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - ss, -40 C, 1.71 V
     - ff, 85 C, 1.89 V
   * - ratio, every case
     - 20
     - 20
     - 20
     - 20
     - 20
   * - clk1g duty cycle (%)
     - 50.0 to 50.2
     - 49.5 to 49.9
     - 50.0 to 50.3
     - 49.3 to 49.4
     - 50.4 to 50.5
   * - power on vdig (mW)
     - 0.96 to 1.06
     - 0.95 to 1.05
     - 0.96 to 1.06
     - 0.91 to 1.00
     - 1.06 to 1.16
   * - fb delay from the tank crossing (ps)
     - 823 to 827
     - 960 to 964
     - 700 to 707
     - 971 to 973
     - 727 to 733
   * - fb delay against vdig (ps/V)
     - -916
     - -1035
     - -822
     - -1480
     - -635
   * - input capacitance per side (fF)
     - 22.0
     - 22.4
     - 21.7
     - 22.6
     - 21.3
   * - fb less ref against vdd, through the regulator (ps/V)
     - -9.4
     - -17.7
     - -3.7
     - see below
     - -8.3
   * - up to down edge against vdd (ps/V)
     - -9.8
     - -17.6
     - -7.7
     - see below
     - garbled

The model bench's divider deck (the block fit, 0.6 V differential peak,
ideal 20 uA, vdig 1.50 V), run directly on a9b4d5c, reads a divider delay of
824, 964 and 701 ps at tt, ss and ff, and 970 ps at ss, -40 C, 1.71 V, with
20 tank cycles per fb cycle at each.

The crossing bench (``signoff sim signoff/pll.toml crossing``, commits a9b4d5c
and ff851a7 with equal figures, 86 s wall and 2.7 CPU minutes) runs the chain on vdig from the regulator cell
on vdd with its bleed load, biased by the bandgap and bias cells, with the
reference buffer beside it on vdig. The tank is a differential sine of 0.35 V
peak through 100 ohm per side, fb carries 20 fF and each phase 5 fF. Each
crossing writes its own model header (res and cap high at ss -40 C, low at
ff 85 C). The ratio counts tank cycles in each of six fb periods after 30 ns,
and a chain whose periods differ or that gives fewer than seven fb edges
prints no ratio and fails.

The same deck run directly at tt, ss and ff on a9b4d5c gives the columns on
the left, with the bias cell's 20.0, 17.4 and 23.5 uA.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - ss, -40 C, 1.71 V
     - ff, 85 C, 1.89 V
   * - ratio at 1.75, 2.0 and 2.3 GHz
     - 20, 20, 20
     - 20, 20, 20
     - 20, 20, 20
     - 20, 20, 20
     - 20, 20, 20
   * - vdig (V)
     - 1.502
     - 1.498
     - 1.499
     - 1.498
     - 1.502
   * - ib_div2 and ib_c2c from the bias cell (uA)
     - 20.0
     - 17.4
     - 23.5
     - 17.8
     - 22.8
   * - clk1g duty cycle (%)
     - 50.0 to 50.2
     - 50.1 to 50.3
     - 49.7 to 49.9
     - 49.7
     - 50.1 to 50.2
   * - chain power on vdig (mW)
     - 0.90 to 0.99
     - 0.82 to 0.91
     - 0.99 to 1.08
     - 0.79 to 0.87
     - 1.06 to 1.16
   * - fb delay from the tank crossing (ps)
     - 822 to 825
     - 984 to 991
     - 683 to 687
     - 1004 to 1007
     - 711 to 715
   * - reference buffer delay (ps)
     - 117 to 122
     - 131 to 137
     - 104 to 109
     - 146 to 153
     - 98 to 103

The reference buffer's delay follows its input edge (87 to 114 ps, ten time
steps), so it is given as a range over the three tank frequencies.

The supply-spur analysis's phase-path delay deck (reference buffer, PFD,
dividers, bias on vdd, vdig from a source stepped separately), run directly
on a9b4d5c, now finds regular fb edges at ss, -40 C, 1.71 V. The lvt
converter follows vdig less and its bias current more than the first cut
(same deck, cells of 2e76baf):

.. list-table::
   :header-rows: 1

   * - fb less ref (ps/V)
     - tt
     - ss
     - ff
     - ss, -40 C, 1.71 V
   * - against vdd, vdig held, lvt converter
     - -9.3
     - -17.7
     - -5.5
     - -18.5
   * - against vdig, lvt converter
     - -791
     - -927
     - -647
     - -1235
   * - against vdd, vdig held, first cut
     - -5.5
     - -7.3
     - not run
     - no fb edges
   * - against vdig, first cut
     - -1287
     - -1277
     - not run
     - no fb edges

The vdd figures at ss and at the cold crossing are above the 15 ps/V budget
before the regulator's share is added. The model bench (``signoff sim
signoff/pll.toml model``, commit ff851a7, whose converter netlist equals
a9b4d5c's) reads the 1 MHz supply spur at -43.0, -40.9 and -43.1 dBc at tt, ss
and ff against -40 dBc (-43.0, -41.8 and -41.2 dBc with the first cut), so ss
has lost about 1 dB of margin and ff has gained 1.9 dB. The 20 MHz spur reads
-53.0, -51.8 and -52.7 dBc. Bandwidth, phase margin, jitter, reference spur,
cold lock and the settling error (still missing, as before) moved by under
0.1 in their units.

The model bench now also runs at ss, -40 C, 1.71 V (``signoff sim
benches/crossings.toml model --corner ss_cold``, commit ff851a7), where it
stopped before. Every row it holds is met there except the settling error
(37.5 ps, missing at every corner) and the 1 MHz supply spur, which reads
-37.6 dBc against -40 dBc. The delay path is its largest share (-44.5 dBc,
from -18.5 ps/V of vdd and -1235 ps/V of vdig with 36.0 dB of rejection),
ahead of vdd pushing (-47.9 dBc) and vosc (-51.4 dBc).

The rise of the vdd figure is not the converter's own current sensitivity.
With ideal sources at ss and 85 C, 1 uA more into ib_c2c moves the fb delay
by -5.9 ps with the lvt converter and -13.0 ps with the first cut, and 1 uA
into ib_div2 by -3.9 and -6.2 ps (the divider deck run directly). At ss and
-40 C the lvt figures are -11.2 and -3.5 ps, while the bias note gives 4.4 %/V
for the divider current there, so the currents explain about -11 ps/V of the
-18.5. The rest, and the change from the first cut at tt and ss, has not been
traced. It may come from the PFD on vdd, whose inputs now arrive at another
phase, since the deck reads the delay at the pump inputs. At ff, 85 C, 1.89 V fb lands within 1.7 ns of
ref in that deck, the PFD gives extra up and down pulses, and its pairing
reads 11 ns/V, which is not a delay figure. The dividers gave 20 there in
every other run.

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
- On vdig at ss and -40 C the first C2C converter stopped dividing. Its
  self-biased inverters used standard devices, whose Vtn + \|Vtp\| is about
  1.75 V there, so on the 1.5 V rail they carried about 0.2 uA. div2 still
  divided (36 cycles of d2 in the last 36 ns, 0.97 V differential peak), but
  clk1g gave its third edge at 14 ns and div10 saw no regular clock. The
  earlier crossing runs had the chain on 1.71 or 1.8 V, so they missed it.
  Every CMOS stage of the converter now uses lvt devices, with the pfets at
  0.35 um and the output pfet cut from 12 to 7 um for the duty cycle, and
  the crossing bench keeps the case as a row.
- On vdig, fb (a 2/5 inverter straight from the flop's qb0) rose over 88 ps
  from 0.4 to 1.1 V against 68 ps for ref, so the phase error read at the
  PFD inputs moved by 20 ps between those two levels. The whole loop at tt
  settled to about -8 ps read at half of vdig, and the late start ended at
  -10.5 ps. fb is now driven from q0 through two stages sized like the
  reference buffer's, and the two edges differ by 2.7 ps over the same range.
- In the amplitude bench at tt and 0.4 V (clean-clone CI run on 20f5e6b)
  div2 gave 92 cycles for 99 tank cycles. Neither the divider nor the count
  was wrong. The operating point had put the clock bias (clk_cm) at 491.7 V.
  The kit's res_xhigh_po model scales its body resistance by a voltage
  coefficient that passes through zero at a few hundred volts, so Rtop, with
  490 V across it and a negative resistance, balances Rbottom there. Only
  those two resistors hold the node, so the transient stayed on that false
  solution. Both clock pairs were fully on, the tails sat at 0.09 V, and div2
  ran free at about 1.84 GHz with 0.1 V of differential swing at every sweep
  code. The lvt converter changed the path that the operating point search
  took, not div2's load, since the converter's input pair is unchanged. With
  a nodeset of 1.04 V on clk_cm the same deck solves it at 1.044 V, the tails
  at 0.23 V, and div2 gives 49 cycles for 98 at 1.02 V. The amplitude bench
  now sets that nodeset, fails a run in which clk_cm leaves the supply, and
  counts div2 at every sweep plateau of 0.35 V or more. Any other deck that
  holds div2 on a tank can meet the same false solution.
