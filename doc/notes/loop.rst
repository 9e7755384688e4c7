Closing the loop
================

The loop and cycles benches run the whole loop on transistors. The loop
bench starts 50 ps from lock and runs 40 reference cycles, the cycles bench
starts 20 ps from lock and runs 10. Both run a late and an early start.

Bench
-----

Each whole-loop run costs about 16 ms of CPU a time point, so the chain is
built to keep the number of simulated nanoseconds small:

* An operating point of the bandgap and bias cells gives the varactor
  biases (vvar0 to vvar2), vmid and the gain-trim levels vcal_lo and vcal_hi
  at the corner.
* The oscillator core alone on a bench supply, with vtune at vmid and the
  varactor biases at those levels, is run in bands 3, 4 and 5 for 30 ns at
  the logic's start code (40), and in the next band out while the nearest
  band is not bracketed.
* One transient of the core alone in that band at vmid steps down through
  codes 39 to 12, 10 ns a code. The tail code is the one whose amplitude
  lies nearest 0.60 V (the target register's reset value), where amplitude
  calibration would leave it. The amplitude rises with the code, so the next
  28 codes up or down are run only when the nearest code lies at an open end
  of the window. A sweep that does not enclose the nearest code, or whose
  nearest code misses 0.60 V by more than 12 %, fails the bench.
* An operating point of the whole loop gives vosc. One run then starts the
  tank with the coil current of the settled amplitude split equally either
  side of the centre tap, so that the regulators see no common-mode step, and
  runs for 100 ns at vmid. Both regulators settle within 60 ns at tt. The run
  prints the regulators' internal nodes averaged over its last 40 ns.
* Every later run starts from that state, and its frequency is steady from
  15 ns. Two runs of 30 ns at vmid ± 0.15 V give the other two points of a
  parabola, from which the lock voltage and Kvco are taken. Each frequency
  is paired with the mean vtune over its own window, because the tank's
  build-up lifts vtune by a few millivolts (see Offset of the whole loop). A lock point more
  than 30 mV outside the points is run once more and refitted from the three
  nearest points.
* Gain trim is read as the logic reads it. Two more runs of 30 ns hold the
  PFD off and the pump's hold at vcal_lo (hold 10) and at vcal_hi (hold 11),
  each starting with vtune at the bias cell's level, because the hold takes
  over a microsecond to move the filter. The frequencies over 15 to 30 ns
  give Kvco over vcal_hi less vcal_lo, and the gain-trim law of the model
  (holm/model.py) gives the trim of the lock runs. A run in which vtune
  leaves its level by more than 10 mV fails the bench.
* Each lock run stops at 40 ns, predicts the next feedback edges from the
  last two, and moves the reference source so that its compared edge, after
  the buffer's own delay, leads the third of them by the offset. The PFD is
  enabled half a period earlier, and the run resumes to the end. The two
  starts run in parallel and no separate alignment run is needed.
* The loop bench measures the model's parameters at the corner beside the
  chain (holm/blocks.py, one ngspice at a time), runs the model on the same
  step and compares it with the transistor runs (below). A failed fit fails
  the bench after the transistor figures are printed.

Correction sign
---------------

The cycles bench reads lock_cycles_sign from the tuning-voltage move that
the 20 ps offset causes. Each start's move is the mean of vtune at the ten
reference edges less its first value. A start that is not quite in lock
(the lock point is fitted from three free-running frequencies), and the
pump's first pulse, move vtune the same way from both starts, so the move
caused by the offset is the late start's move less the early start's, and
its sign against Kvco gives the figure.

At ff the bench first read each start on its own and gave -1, although both
starts corrected their phase (+20.8 to +4.0 ps and -19.5 to +2.5 ps). The
late start moved vtune by +8.3 mV and the early start by +4.4 mV: a common
+6.4 mV drift towards the true lock point outweighed the offset's own
+-1.9 mV. Read from the difference (+3.9 mV) the sign is +1 (``signoff sim``
at ff on 02b020f). At tt the two moves are +6.6 and -4.3 mV.

Model agreement
---------------

The model runs the loop bench's own step (±50 ps, 40 cycles) from its own
lock point, Kvco and trim, with every parameter from the block benches at the
corner (model note) and the top level's 60 fF vtune route added to C2. The
model runs only at its own lock point, so the pump, the PFD and the
capacitances on vtune are read there alone: one PFD run, which gives both the
charge table and the steady gain, in place of the model bench's three. It
takes nothing from the transistor runs, so the comparison judges the model's
lock point and static offset as well as its dynamics. Each start begins with
the filter at rest at the model's lock voltage. The block benches run on one
worker beside the bench's bias, band, tuning and lock runs.

Each lock run starts with vtune at the lock voltage that the bench fitted
from its tuning runs, so it starts with the free-running error that it reads
before the PFD is enabled (free_run_error_mhz; both starts share it). That
error is not the start that the transistors' slow tail comes from. With the
model started where its own oscillator runs that error off N times fref,
model_offset_difference read −2.01 ps at tt (error +89 kHz) against −0.49 ps
from the model's own lock point (``signoff sim`` of the loop bench at tt
on 0a7fd6b, whose folder was compared again with the model at its own lock
point), and −1.793 against −1.788 ps at ss (error +0.3 kHz, filter note).
The tail comes from the start with the PFD running, where the loop needs a
mean vtune about 1 mV above its free-running lock point (see below), which
the model does not hold (pending row loop-offset-settling).
Run for 160 cycles at ss, the transistors' half sum falls from +1.675 ps at
cycle 40 to +0.222 ps at cycle 160 while the model's stays at −0.09 ps
(filter note, Static offset once settled).

Every figure is the largest difference over the 41 compared edges, as a share
of the transistors' first error:

.. list-table::
   :header-rows: 1

   * - Figure
     - Compares
   * - model_error_late_pct, model_error_early_pct
     - each start on its own, static offset included
   * - model_error_difference_pct
     - late minus early, which cancels the static offset and isolates the
       dynamics
   * - model_error_pct
     - the worst of the three, judged by model_agreement (20 %)

The difference figure cannot exceed the larger start figure, because its
largest difference is at most the sum of the starts' and its step is the sum
of theirs. It is printed beside them, but in practice one of the starts sets
the row.

The static offset is the mean of late plus early, halved, over the last five
cycles, for the model (model_static_offset_ps) and the transistors
(transistor_static_offset_ps). Their difference, model_offset_difference_ps,
is our own row model_offset_difference and must lie within ±2 ps, a fifth of
the settling row. The range of that difference over the same five cycles,
cycle by cycle, is printed as model_offset_difference_move_ps (filter note,
Margin at the lower band-edge lock points, for its figures). A run with one start, or a response with a missing or
non-finite edge, gives no comparison: none of these figures is printed and
both rows fail.

``python3 benches/loop.py compare FOLDER`` repeats the comparison from a run
folder's loop_result.json and model_parameters.json, without the transistor
runs.

In ``signoff sim`` of the loop bench on 16e2b4f (extracted core, model from
the block benches at the corner at its own lock point, the filter of R1
5.44 kohm and C1 176 pF):

.. list-table::
   :header-rows: 1

   * - Corner
     - Late, early, late minus early (%)
     - Static offset, model and transistors (ps)
     - model_offset_difference (ps)
   * - tt
     - 6.45, 5.84, 1.84
     - +0.153, +0.943
     - −0.790
   * - ss
     - 6.20, 6.66, 0.80
     - −0.133, +2.730
     - −2.863 (missed)
   * - ff
     - 3.50, 3.80, 1.63
     - −0.649, +0.738
     - −1.387

At ss the row is missed: the transistors' half sum still falls at cycle 40,
and with this filter's larger R1·C1 its tail is slower (filter note, Static
offset once settled; pending rows model_offset_difference and
loop-offset-settling). With the filter sized for 2.65 MHz the clean-clone CI
on c0e7a44 read −0.517, −1.814 and −0.257 ps.

With the aligned charge read in cycles 3 and 4 the model sat 1.46, 3.52 and
1.12 ps below the transistors at tt, ss and ff (model note).

The band, tail code and trim are shared with the ripple bench
(holm/band.py, holm/operating.py), and the amplitude bench takes its band
from the same search. Until the 21-leg tail array the tail code was 19 at
every corner (about 0.5 V at tt); with the 0.6 V codes the worse start ended
at 4.08, 12.98 and 4.76 ps at tt, ss and ff (3.96, 12.6 and 4.84 ps before),
and the locked power at tt rose from 20.0 to 24.6 mW. Every whole-loop run uses a 10 ps
step (50 a cycle), the largest that ngspice may take; its error control takes
smaller ones around the pump pulses. A 10 ps step runs the oscillator
1.8 MHz slower than 5 ps with the same amplitude, which is the same in every
run of a bench, because the tuning runs that place the lock point use the
same step. We first kept 5 ps, and went to 10 ps to halve the bench's CPU
time. At tt the worse start ended at 4.43 ps with 5 ps steps and at 3.96 ps
with 10 ps steps.

The landing's runs with 10 ps steps (``signoff sim``, cells of d521ecb, a
loaded machine):

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Ends, late and early (ps)
     - Other figures
     - CPU, wall (min)
   * - loop tt
     - -0.97, +3.96
     - band 3, 1.004 V, 23.1 mW, model error 24.1 %
     - 46, 28
   * - loop ss
     - +7.51, +12.62
     - band 0, 0.774 V, 19.4 mW, model error 18.7 %
     - 42, 26
   * - loop ff
     - +0.42, +4.84
     - band 6, 0.960 V, 27.9 mW, model error 28.5 %
     - 46, 27
   * - cycles tt
     - +1.29, +5.72 from ±20 ps
     - sign +1, ratio 20
     - 18, 13
   * - cycles ss
     - +8.14, +12.55 from ±20 ps
     - sign +1, ratio 20
     - 19, 13
   * - cycles ff
     - +3.57, +7.33 from ±20 ps
     - sign +1, ratio 20
     - 19, 13

At ss both starts settle above zero, towards the pump's static offset near
the 0.77 V lock point (5.7 to 10 ps at ss in the pump note), so the worse
start misses the 10 ps row at 12.6 ps.

Results at tt
-------------

With the phase path on vdig, the resized filter and the fb driver matched to
the reference buffer, the loop bench at tt chose band 3, trim 16 and a lock
point of 0.985 V (Kvco 104.2 MHz/V). The free-running error before the
PFD was enabled was 0.02 MHz.

.. list-table::
   :header-rows: 1

   * - Figure
     - Late start
     - Early start
   * - Start (ps)
     - 48.6
     - -51.8
   * - Cycle 40 (ps)
     - -0.4
     - 4.4
   * - Largest difference from the model (% of the start)
     - 14.3
     - 24.4

The loop settles to 4.4 ps at worst (limit 10 ps), with 23.0 mW and a count
of 20. The model's agreement misses its 20 % from the early start: the
transistor loop is faster than the model, at +5.9 ps at cycle 9 where the
model is still at -6.7 ps, and overshoots to +13.1 ps. The cycles bench at tt, run before the filter and the
fb driver were changed, gave +20.4 and -19.8 ps starts and a correction sign
of +1 with a count of 20. Neither bench has been run at ss or ff with this
design.

The loop bench at tt on tree c43844a (source-switched pump, the PFD runs of
its model parameters on the loop's own conditions, see the model note) gives
a model error of 3.71 % against 20 %. The transistor loop settles onto
+3.45 ps and the model onto −0.56 ps, 4.0 ps apart. The PFD runs of
c1c51fd put the charge of aligned inputs near vmid at −29.8 ps (model bench
at tt). The remaining 4 ps are the lock runs' start, which the model does not
have (see Offset of the whole loop). The bench took about 20
CPU and 9.9 wall minutes.

Offset of the whole loop
------------------------

On eea954f (PMOS gate on the pump's ns node) the cycles bench ended at
+7.38 and +6.00 ps at tt and at +7.19 and +6.04 ps at ss, so the half sum
of the starts read about +6.7 ps where the pump bench reads -1.3 ps
(0.92 V, tt) and -1.6 ps (1.08 V, ss). The difference is not a static
offset. It is the lock runs' start, which the half sum of 10 or 40 cycles
still holds.

We found this with hand decks in which 0 V sources carry the pump's, the
filter's and the core's currents on vtune, so that each cycle's pump charge
can be set against its phase error. The pump's balance point is the error at
which its charge a cycle would be zero (the error plus the charge over Icp).
Cycles are counted from the first compared edge (cycle 0). A lock run with
both edges aligned at enable followed the cycles bench's half sum within
0.2 ps at tt and ss:

.. list-table::
   :header-rows: 1

   * - Run, corner
     - Error at cycles 0, 5, 10, 20 (ps)
     - Pump's balance point at cycles 10, 20 (ps)
   * - aligned start, tt, lock point 0.9207 V
     - +0.26, +8.50, +6.74, +4.85
     - +1.05, +1.46
   * - aligned start, ss, lock point 1.0799 V
     - +0.49, +0.41, +6.62, +11.93
     - +0.55, +1.10
   * - aligned start, ss, lock point paired as below (1.0834 V)
     - +0.50, -7.19, -3.21, +3.77
     - +0.57, +0.96

Three things move the loop after the PFD is enabled:

* The pump's first pulse, after it has sat idle since the operating point,
  leaves +46.6 ps of net down charge at tt and -59.1 ps (net up) at ss,
  about 27 and 30 fC. The pump bench's cycle 0 holds the same (+48.2 and
  -66.3 ps), and that bench reads only cycles 2 and 3.
* The tank's swing builds up on the varactors in the first nanoseconds of
  every run, and the core drives about 0.4 uA into vtune while the pump is
  idle. vtune sits 2.9 to 3.5 mV above its starting level over the tuning
  runs' window (15 to 30 ns) and 0.9 to 1.3 mV above it over the settling
  run's (60 to 100 ns), and the lift decays through R1 into C1.
  Each frequency was paired with the starting level, so the lock point came
  out 1.4 mV low at tt and 3.5 mV low at ss, and the lock runs began with C1
  below the lock. At ss the oscillator then ran 0.3 MHz slow for a dozen
  cycles and the error climbed to +12 ps by cycle 19.
* Each pulse sinks 65 to 75 fC of down charge in its first nanosecond and
  returns nearly all of it within 6 ns, so vtune dips by up to 24 mV after
  every reference edge. With the PFD running the loop needs a mean vtune
  about 1 mV above the free-running lock point at tt and ss, which C1 must
  gain through the phase error.

The bench now pairs each tuning frequency with the mean vtune over its own
window. The cycles bench on the same tree then gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - Lock point (V)
     - Ends from +-20 ps (ps)
     - Half sum at cycles 4 and 10 (ps)
   * - tt, before
     - 0.9207
     - +7.38, +6.00
     - +8.25, +6.69
   * - tt, paired
     - 0.9221
     - +3.34, +1.82
     - +5.66, +2.58
   * - ss, before
     - 1.0799
     - +7.19, +6.04
     - -0.55, +6.62
   * - ss, paired
     - 1.0834
     - -2.78, -3.92
     - -6.96, -3.35

At tt both the first pulse and the low lock point pushed the error up, so
pairing alone takes the half sum at cycle 10 from +6.7 to +2.6 ps. At ss the
first pulse is net up charge, which had been hidden under the ramp of the low
lock point, and the half sum now swings to -7.3 ps at cycle 5. The first
pulse and the dip are the pump's, and a lock run that enables the PFD half a
period before its offset carries both into the settling rows. A start taken
from a loop already running on aligned edges would leave them out.

The loop bench (40 cycles from +-50 ps) on the same tree:

.. list-table::
   :header-rows: 1

   * - Corner
     - Lock point (V)
     - Ends (ps)
     - Half sum over the last five cycles, transistors and model (ps)
     - Model error (%)
   * - tt, before
     - 0.9207
     - +0.65, +6.59
     - +3.68, -0.52
     - 3.58
   * - tt, paired
     - 0.9221
     - -1.67, +4.72
     - +1.52, -0.53
     - 3.95
   * - ss, before
     - 1.0799
     - +5.81, +10.98
     - +8.64, -2.97
     - 3.65
   * - ss, paired
     - 1.0834
     - +0.29, +4.94
     - +2.70, -3.03
     - 3.62
   * - ff, before
     - 0.9687
     - -0.21, +6.68
     - +3.45, +0.45
     - 4.49
   * - ff, paired
     - 0.9706
     - -2.76, +4.01
     - +0.66, +0.39
     - 3.41

With the paired lock point the worse start ends at 4.72, 4.94 and 4.02 ps
at tt, ss and ff against 10 ps. At tt the half sum is +5.1 ps at cycle 5 and
stays within +1.1 to +1.5 ps from cycle 20, next to the pump's balance point
of the aligned run above.

The static part is small. The pump's balance point at the PFD inputs under
each of the loop's conditions, at tt and 0.9207 V, one change at a time
from the pump bench's static deck:

.. list-table::
   :header-rows: 1

   * - Deck
     - Balance point (ps)
   * - pump bench deck, cycles 1 to 3 (its figure is -1.28 ps, referred to
       the sources)
     - +0.12 to +0.41
   * - the same read on, cycles 7 and 11
     - +1.14, +1.67 (still rising by 0.11 ps a cycle)
   * - fb from div10's own output stage, clocked by an ideal 1 GHz source,
       cycles 1 and 2
     - +0.74, +0.46
   * - the whole divider chain on vdig from ideal 2 GHz tank sines, cycles
       10 and 19
     - +2.22, +2.65
   * - the filter and 2 pF for the varactor in place of the vtune source,
       cycles 4, 10 and 19
     - -1.67, -0.29, +0.12
   * - ref_in swinging to vdd rather than vdig (at 20 ps of skew, so within
       about 0.5 ps)
     - +0.33 to +0.58
   * - the whole loop, cycles 10 and 20
     - +1.05, +1.46

The pump bench refers its offset to the sources, and the fb node trails the
reference node by 1.54 ps there because fb_div carries 30 fF from a 50 ohm
source, so its figure reads 1.5 ps below the same pump at the PFD inputs.
Its cycles 2 and 3 are read before the pump has recovered from its first
pulse. In the whole loop the PFD's up and dn widths differ by the phase error
plus 0.13 to 0.26 ps in every cycle, and ref and fb reach the PFD with nearly
the same edge (96.5 and 97.7 ps from 20 to 80 %), so neither the PFD output
loads nor the feedback driver account for the difference. What remains
between the pump bench and the whole loop is the pump's slow recovery and
the filter's dip, each worth about 1.5 ps and of opposite sign, and up to
0.7 ps from the divider chain on vdig.

Run time
--------

The loop bench at tt in ``signoff sim`` on 27268cf, beside one model bench,
and both benches at every corner in the clean-clone CI on 27268cf, where the
machine was loaded throughout (CPU summed over each bench's ngspice
processes, read from /proc during the run).

.. list-table::
   :header-rows: 1

   * - Bench, corner, run
     - Wall (min)
     - CPU (min)
     - Parallel ngspice runs
   * - loop, tt, signoff sim
     - 25.8
     - 47.7
     - 2, and 1 for the model's block benches
   * - loop, tt, ss and ff, CI
     - 49 to 52
     - 49.9, 50.9, 53.0
     - the same
   * - cycles, tt, ss and ff, CI
     - 19 to 21
     - 17.8, 18.4, 19.1
     - 2

About 16 ms of CPU go into each time point of the whole loop, and the tank
holds the step at 10 ps. Each of the loop bench's two lock runs of 470 ns
takes 15 to 16 CPU minutes (30 to 32 for both in the CI run), its model's
block benches 11 to 14 and its band, tail code, settling, tuning and
gain-trim runs 7 to 9.

The loop was first closed with every block replaced by its bench-side
stand-in (benches/behavioural/blocks.spice), and the blocks were then put back
as transistors a few at a time. Each step is a run of the loop bench with
HOLM_BEHAVIOURAL naming the blocks that are still stand-ins (HOLM_STARTS
runs one start alone). The bench refuses either variable in a run that
signoff makes, in sign-off and in ``signoff sim`` alike, which it tells by
SIGNOFF_PROCESS or SIGNOFF_SEED. A design run with stand-ins runs
``python3 benches/loop.py loop`` by hand with SIGNOFF_HEADER and
SIGNOFF_NETLIST naming a corner's header and cell netlist, such as those
that ``signoff sim`` leaves in its run folder.

Stand-ins with XSPICE bridges
-----------------------------

* The first behavioural run settled to ±5 ps and ±10 ps of wander, in steps
  of exactly 5 ps. An XSPICE adc_bridge moves each edge to the next time
  point, so the 5 ps step became the phase resolution. The bench now uses a
  1 ps step whenever a stand-in sits in the phase path (refbuf, pfd, div2, c2c,
  div10). With that, the all-behavioural loop went from 50 ps to 4.0 ps after
  40 cycles from both starts, with an overshoot to −8 ps near cycle 17.
* ngspice repeats a time point when an event is evaluated, which made the
  crossing measurement refuse the table. The table reader keeps the last
  value at each time and still refuses a table whose time runs backwards.

Swap steps
----------

Every run is at tt from a 50 ps late start unless stated. The stand-ins
carry the plan's loop values (800 uA, 4.2 kohm, 68 pF, 2 pF, 100 MHz/V).

.. list-table::
   :header-rows: 1

   * - Step
     - Transistor blocks
     - Error at cycle 40
     - What broke, cause and fix
   * - 0
     - none
     - 4.0 ps (late), 4.0 ps (early)
     - Nothing, once the 1 ps step was in.
   * - 1
     - refbuf, pfd, div2, c2c, div10
     - −9.6 ps
     - The undershoot deepened from −8 ps to −14.8 ps near cycle 19. The
       transistor PFD's gain is 1.11 (22.2 ps of pulse difference for 20 ps
       in), which raises the loop gain, and its edges leave a few picoseconds
       of offset against the ideal pump. The filter was later sized with the
       measured PFD gain.
   * - 2
     - step 1 and cp, filter
     - −4.5 ps
     - With the first cuts of pfd and cp, a 10-cycle run with the oscillator
       still a stand-in settled 25 to 33 ps late and pumped the wrong way from
       a 20 ps late start: the up pulse had to be 34 ps longer than the down
       pulse to balance its charge. The pump's notes trace it to single-stage
       switch drivers and unequal turn-on and turn-off edges, fixed with
       three-stage drivers of equal edges. With the final pump the step
       settles like step 1. The filter here is sized for the measured
       oscillator (3.37 kohm, 85 pF, 4.16 pF) while the stand-in oscillator
       keeps 100 MHz/V and 2 pF, so this loop has 6.2 pF on vtune.
   * - 3
     - step 2 and bandgap, bias, regulator
     - −4.4 ps
     - Nothing new; the real bias sets the pump current through icp.
   * - 4
     - every block
     - −4.7 ps (late), +0.1 ps (early)
     - The first attempt is described below. After the fix the loop locks at
       tt, ss and ff within 10 ps (see the datasheet).

A first run of every block on transistors (with the first cuts of the
cells) swung to −500 ps and +600 ps and never settled. The frequency drifted
by 40 MHz over the first 100 ns at a fixed vtune, so the calibration runs
had measured a different oscillator from the one in the lock run. The cause
was the start-up kick: ``.ic`` forced tank_p to 1.6 V, and because the coil
shorts the tank to vosc in the operating point, it pulled vosc up with it.
The regulator then dropped vosc to 1.15 V and took 150 ns to recover, and
vosc moves the varactor's bias as hard as vtune does. The bench now holds
vosc at 1.50 V through the operating point and kicks tank_p by 20 mV only,
and vosc settles within 40 ns. The free-running frequency is read over the
same window (50 to 80 ns) in every calibration run, and the pump is enabled
after 60 ns.

Failures of the faster bench
----------------------------

* Holding vosc and vdig through the operating point left each regulator
  carrying the forced node's current. On release vosc rose by 80 mV and vdig
  by 150 mV, and vdig took over 300 ns to come back (see the regulator's
  note for its light-load margin). The balanced kick from the free operating
  point removes both steps.
* The first in-run alignment placed the reference source's edge, not the
  buffered ref, against the predicted feedback edge, so every start was
  174 ps off. The buffer delay is now measured in the same run and taken off.
* Three tuning points at 0.70, 0.85 and 1.00 V put the lock point at 1.15 V
  by extrapolation in one run, and the free-running frequency at the lock run
  was 5.2 MHz off. A lock point outside the points now gets a run of its own.
* With the phase path on vdig, the first whole-loop run at tt ended at
  -10.5 ps from the late start and -5.7 ps from the early one: both starts
  were settling towards about -8 ps. fb and ref reached the PFD with
  different edges (88 and 68 ps from 0.4 to 1.1 V), so the error read at half
  of vdig was 11 ps more negative than at 1.1 V. fb now has a driver like the
  reference buffer's (see the divider note).

Operating point
---------------

* The loop, cycles and ripple benches ran at tail codes copied by hand from
  the vco bench's code figure (26, 36 and 14 at tt, ss and ff), the loop
  bench fell back to trim 15 when its model fit failed, and the cycles bench
  always ran trim 15. The band was picked with every varactor bias at
  0.85 V, where the bias cell gives 0.640, 0.832 and 1.071 V (vvar0 to vvar2
  at tt). Each bench now finds band, tail code and trim in its own run at
  the bias cell's levels, as described above, and a failed measurement or
  model fit fails it.
* The first cycles run at ss failed in the run at vcal_lo: ngspice printed
  an overflow in a kit resistor's expression in the bias cell
  (rf_phase) in the direct Newton iterations from the .ic guess, then found the
  operating point by gmin stepping. The same deck with ``.option noopiter``
  gives the same waveform without the error, so the two hold runs now start
  with gmin stepping. The other runs keep their deck.

``signoff sim`` at tt on commit cdb01b2 (extracted core, a machine shared
with other runs):

.. list-table::
   :header-rows: 1

   * - Bench
     - Band, code, trim
     - Kvco for the trim (MHz/V)
     - Figures
     - CPU, wall (min)
   * - cycles
     - 3, 26, 17
     - 99.08 (whole loop in hold)
     - ends +3.58 and +1.40 ps from ±20 ps, sign +1, ratio 20
     - 10.9, 6.7
   * - loop
     - 3, 26, 17
     - 99.08 (whole loop in hold)
     - ends −2.35 and +6.35 ps, 23.87 mW, model error 9.53 %, ratio 20
     - 15.6, 8.1
   * - ripple
     - 3, 26, 18
     - 97.6 (core alone)
     - vosc 0.151 / 1.234 mV, vdig 0.126 / 1.008 mV at 1 / 20 MHz
     - 9.7, 5.6

The cycles bench at the other corners (``signoff sim`` on commit dbe5ed7):

.. list-table::
   :header-rows: 1

   * - Corner
     - Band, code, trim
     - Kvco for the trim (MHz/V)
     - Lock point (V)
     - Ends from ±20 ps (ps)
   * - ss
     - 1, 37, 16
     - 101.09
     - 1.084
     - +7.85, +3.79
   * - ff
     - 6, 15, 19
     - 94.23
     - 0.972
     - +5.07, +3.85

Both read sign +1 and a count of 20. The codes lie one above the table's
(36 and 14), which came from the vco bench's sweep at the lock point with
90 fF of tank load a side, where this sweep runs at vmid with 60 fF. The
cycles bench at tt and ff on dbe5ed7 repeated the figures of cdb01b2.

At tt the code sweep gives 0.602 V at code 26 (0.195 V at code 0, 1.016 V
at code 63), and the whole loop in hold reads 1.967988 GHz at 0.5988 V and
2.017467 GHz at 1.0984 V, so the trim is 17, the same as the model fit's.
The loop bench's figures match the CI run on 6ff831a in every digit, which
ran code 26 from the table. The cycles bench at trim 15 (commit 2e76baf)
ended at +3.81 and +0.31 ps. The core alone reads
1.5 % less Kvco than the whole loop and would give trim 18, so the loop and
cycles benches take the whole loop's reading. The bias point, code sweep
and two hold runs add about 1.5 wall minutes to a whole-loop bench.
