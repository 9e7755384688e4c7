Amplitude loop
==============

The loop holds the tank's differential peak amplitude inside a window of
±3.75 % around the target. A peak detector and a replica on the tank's common
mode feed two comparators, and the amplitude state machine (aac_fsm) steps the
tail code of vco_core until neither comparator is asserted. The detector and
comparator pair follows the digital loop of Rogers, Rahn and Plett, "A Study of
Digital and Analog Automatic-Amplitude Control Circuitry for Voltage-Controlled
Oscillators" (IEEE JSSC, 2003), section IV, "VCO With Digital Control Loop".

peakdet
-------

Two nfet_01v8 followers from tank_p and tank_n share a 2 pF MIM hold capacitor
at vdet, which a 20 uA mirror of ib_det discharges. Two matched res_high_po
resistors (about 50 kohm each) take the tank's common mode to a 0.2 pF node,
and a replica pair of the same followers, current and hold capacitor gives
vrep. Both sides see the same body effect and current density, so vdet less
vrep is the single-ended peak above the common mode, scaled by about 1/n and
less the detector shortfall.

.. list-table::
   :header-rows: 1

   * - Devices
     - Size
     - Reason
   * - MDP, MDN, MRP, MRN followers
     - W 40 um, L 0.3 um, nf 8
     - 12 um², four times the first cut, at the first cut's W/L of 133
   * - MB diode, MSD and MSR sinks
     - W 8 um, L 4 um, nf 2
     - 32 um², same W/L as the first cut (20 uA)
   * - CH0, CH1 and CR0, CR1
     - cap_mim_m3_1, 25 x 20 um each
     - 2 pF of hold on each side

The first cut's 20/0.15 followers gave about 1.9 mV between two mismatch
samples at 0.4 V, where 1 mV of detector output is about 0.75 % of the target.
Followers of 80/0.6 (48 um²) lowered the tank amplitude of the window bench by
5.6 % at the same drive, which is about 1.7 % of detuning, so the 40/0.3 size
was kept, which costs 1 % there.

comparators
-----------

The trip references are a resistor chain above vrep. A PMOS copy of iwin enters
at vth_hi, flows through RH (about 1.2 kohm) to vth_lo and through RL (three
segments, about 15.3 kohm) to vrep. A 5/8 copy of iptat is taken out at vth_lo.
So the offsets are

* vth_lo less vrep = RL (iwin less 5/8 iptat),
* vth_hi less vth_lo = RH iwin.

iwin is 25 uA per volt of target. The iptat share cancels the change of the
detector's shortfall with temperature. Because R times iwin is a bandgap
voltage and R times iptat is PTAT, neither depends on the resistor corner. The
chain current is taken back out of vrep by an NMOS copy of iwin and a PMOS copy
of the PTAT share, so the replica follower keeps its own 20 uA.

Each comparator is a two-stage amplifier with a 60/2 nfet_01v8 input pair
(120 um² per device) on a 20 uA tail, a pfet_01v8_lvt mirror load sized for
0.2 V of overdrive, a 10 uA pfet_01v8_lvt second stage and an output inverter.
amp_hi is asserted when vdet is above vth_hi, and amp_lo when vdet is below
vth_lo.

aac_fsm
-------

The comparator outputs pass through two flops and a four-sample history. Every
14 cycles a decision is taken if the four samples agree (the logic's own note
gives the reason for 14). Fail causes are coded as follows:

.. list-table::
   :header-rows: 1

   * - fail_cause
     - Meaning
   * - 0
     - no failure
   * - 1
     - window unreachable (direction reversed with no in-window decision between)
   * - 2
     - both comparators asserted
   * - 3
     - code at an end stop and still outside

holm_logic wraps aac_fsm with one input vector (clk, rst_n, enable, track,
amp_hi, amp_lo, start_code[5:0]) and one output vector (code[5:0], done, fail,
fail_cause[1:0]) for d_cosim. While enable is low the code follows start_code,
which the amplitude bench uses for its sweep.

Amplitude bench
---------------

benches/amplitude.py runs vco_core with the coil, the regulator, bias and
bandgap cells, peakdet, comparators and the co-simulated logic in the
corner's lock band with vtune held at vmid through 1 kohm. The lock band is
found first, as band search leaves it: the core and coil alone run at vmid on
a 1.50 V bench supply at the logic's reset start code (40), from band 4
outwards, until the band nearest 2.000 GHz has been measured with its
neighbour beyond the target (holm/band.py, shared with the loop bench). The tank carries 40 fF per side for div2 and
the output buffer. At the 0.4 V target div2 itself is also on the tank, on a
second regulator instance (vdig) with c2c as its load, as in the top level, so
the tank there carries div2's input on top of the 40 fF. The clock, reset,
enable and start code reach the logic through 50 ohm with 100 ps edges, and the
code bits return through dac_bridge and 50 ohm.

Each corner and target then runs three transients:

1. A sweep with enable low. The oscillator starts at code 63, and after 150 ns
   the code steps down every 40 ns through 55, 47, ..., 7 and 0. At the end of
   each plateau the bench reads the tank amplitude and vdet less vth_hi and
   vth_lo, and interpolates the codes at which each margin passes through zero.
   That gives the window's predicted code range. At 0.4 V it also counts div2
   over the last 20 ns of every plateau at 0.35 V or more.
2. Two calibrations in parallel, one started two codes below the lowest code
   the window may hold and one two codes above the highest. The detector is
   still discharging at the end of each plateau, so the plain edges read up to
   three codes low. The bench therefore also reads each margin as three 5 ns
   means 6 ns apart and takes where they are heading (Aitken's delta-squared
   extrapolation of an exponential), which puts the edges within about a code.
   The lower start is placed two codes under the higher of the plain edge less
   half a code and that settled edge less one code. The upper start is placed
   two codes over the lower of the plain edge plus three codes and the settled
   edge plus one code. Where the settled margins do not pass through zero
   once, the plain edges alone are used. A start falls back to the array's end where the
   widened edge passes it. Where the predicted window itself reaches within
   two codes of an end, or past it, the run on that side starts at the end
   code and must hold it or step inwards. This happens at ss and 0.8 V, where
   the lock band is band 1 and the upper comparator does not trip during the
   sweep at code 63 (0.840 V, +5.0 %). The bench fails where the window's
   lower edge lies above the array. The code is held at
   the start code until calibration is enabled at 400 ns, and each run stops
   one tracking decision
   (8 cycles in the bench's build of the logic, 512 in the product) after done.

A calibration run fails the bench when

* fail is raised, whatever its cause,
* done is never asserted,
* it settled fewer than two codes from its start (a start at the array's end
  excepted, as above),
* a window reference (vth_hi or vth_lo less vrep) moves more than 0.5 mV in
  the 100 ns after enable, while the code still holds its start, or
* at 0.4 V, div2 gives other than half the tank's cycles over the last 50 ns,
  or its clock bias (clk_cm) leaves the supply at any time.

At 0.4 V the deck sets a nodeset on div2's clock bias at 1.04 V (0.69 of
vdig), because the operating point can otherwise land on a false solution
at 492 V (see the divider note).

Reversals are counted from the logic's own decisions. Every code step sets the
direction, and once done has been asserted, a step against the step before it
is a reversal. A fail for an unreachable window counts as one more, although it
already fails the bench. The amplitude is the mean of the cycle peaks of tank_p
less tank_n over the last 50 ns, after the tracking decision, and error_pct is
the worse of both starts.

Window bench
------------

benches/window.py measures the window under mismatch, 30 samples at each
target at tt. One ngspice run serves a sample, so that every part sees the
same draw, after a short run that only finds the rest point.

* Comparator trips. The comparators' vdet input is driven from the detector's
  vdet through a 0 V source, vprobe. With the tank at rest, vprobe is set by
  bisection until the output changes, and the input less vrep at the trip is
  printed. The bracket is 8 mV either side of the comparator's chain tap, and
  9 steps resolve the trip to 31 uV (0.01 % of a 0.4 V target).
* Rest point. A first ngspice run of the same deck solves the rest point and
  writes its node voltages, and the main run starts every operating point from
  them as a .nodeset. The taps of both runs must agree within 10 uV, which
  shows that both drew the same mismatch.
* Detector transfer. The tank (the coil model and the capacitance that tunes it
  to 2 GHz) is driven by sine currents that give 1.10, 1.00 and 0.90 of the
  target for 60, 25 and 25 ns. The tank amplitude and vdet less vrep over the
  last 5 ns of each plateau give three points, and a quadratic through them is
  inverted at each trip.

It prints high_pct and low_pct (the amplitude at each trip against the target),
the window's width, the detector output at the target and each comparator's
offset against its chain tap.

Results
-------

Extracted core with the other cells from their schematics, one pair at a
time through ``signoff sim`` on commit 18a844a, each pair in its corner's lock band. Every pair met both rows: the
worst error is -3.86 % (ss, 0.8 V, from below) and no run reversed. The
references moved at most 0.36 mV in the 100 ns after enable (ss, 0.8 V,
from code 63). At 0.4 V div2 gave exactly half the tank's cycles in both
runs and at every sweep plateau of 0.35 V or more (1.02 to 0.46 V at tt,
0.84 to 0.44 V at ss, 1.27 to 0.47 V at ff).

.. list-table::
   :header-rows: 1

   * - Pair
     - Sweep prediction, plain and settled (codes)
     - Starts
     - From below: settled code, amplitude
     - From above: settled code, amplitude
   * - tt, 0.4 V, band 3
     - 9.17 to 11.47, 11.27 to 13.62
     - 9 and 16
     - 12, 0.4055 V (+1.38 %)
     - 12, 0.4055 V (+1.38 %)
   * - tt, 0.6 V, band 3
     - 22.27 to 26.12, 23.41 to 27.84
     - 21 and 30
     - 25, 0.5919 V (-1.34 %)
     - 27, 0.6180 V (+3.00 %)
   * - tt, 0.8 V, band 3
     - 36.46 to 42.29, 37.46 to 43.99
     - 35 and 46
     - 40, 0.7782 V (-2.73 %)
     - 43, 0.8132 V (+1.65 %)
   * - ss, 0.4 V, band 1
     - 16.22 to 19.02, 18.86 to 22.34
     - 16 and 24
     - 20, 0.3992 V (-0.21 %)
     - 20, 0.3992 V (-0.21 %)
   * - ss, 0.6 V, band 1
     - 32.58 to 37.73, 35.69 to 40.95
     - 33 and 42
     - 37, 0.5966 V (-0.56 %)
     - 39, 0.6171 V (+2.84 %)
   * - ss, 0.8 V, band 1
     - 50.27 to above 63, 50.52 to 62.74
     - 48 and 63
     - 55, 0.7691 V (-3.86 %)
     - 60, 0.8130 V (+1.62 %)
   * - ff, 0.4 V, band 6
     - 1.75 to 3.64, 3.60 to 5.27
     - 1 and 8
     - 4, 0.4152 V (+3.80 %)
     - 4, 0.4152 V (+3.79 %)
   * - ff, 0.6 V, band 6
     - 12.56 to 15.45, 13.23 to 16.17
     - 11 and 19
     - 14, 0.5905 V (-1.58 %)
     - 15, 0.6070 V (+1.17 %)
   * - ff, 0.8 V, band 6
     - 23.21 to 27.43, 24.70 to 28.72
     - 22 and 31
     - 26, 0.7826 V (-2.18 %)
     - 28, 0.8133 V (+1.66 %)

The two starts settle one to five codes apart at 0.6 and 0.8 V, where the
window holds two to four codes; each settles on the first code inside the
window from its side.

The window bench without mismatch at tt and 0.6 V gives the trips at −3.29 %
and +5.09 % of the target (8.38 % wide), with the comparators within 0.04 mV of
their chain taps. Under mismatch (30 samples at tt, seeds 1 to 30):

.. list-table::
   :header-rows: 1

   * - Target
     - high_pct, mean and sigma
     - high_pct, largest
     - low_pct, mean and sigma
     - low_pct, smallest
     - Width, mean and sigma
     - Detector at target, sigma
     - Comparator offsets, sigma
   * - 0.4 V
     - +6.23, 2.51
     - +12.73 (sample 20), limit +12
     - −2.58, 2.36
     - −6.71
     - 8.81, 1.05
     - 1.03 mV
     - 0.94 and 0.83 mV
   * - 0.6 V
     - +5.49, 2.53
     - +12.89 (sample 20), limit +12
     - −2.90, 2.21
     - −6.23
     - 8.38, 0.73
     - 1.03 mV
     - 0.93 and 0.82 mV
   * - 0.8 V
     - +3.37, 2.12
     - +8.28 (sample 20)
     - −4.65, 1.80
     - −7.28 (sample 25)
     - 8.01, 0.56
     - 1.03 mV
     - 0.93 and 0.81 mV

The upper trip misses its row in one sample of 30 at 0.4 and 0.6 V. At 0.8 V
both rows are met, but in one sample the upper trip lies 0.5 % below the
target. In that
sample the chain taps sit 13 to 15 mV above their nominal values (191.4 and
211.0 mV at 0.6 V, against 178.5 and 196.1 mV) and the window is 9.8 % wide,
so the chain current from the bias cell is about 15 % high there, while the
comparators' own offsets are 1.1 and 0.5 mV. The window's centre moves with
a sigma of 2.4 % of the target. At 0.4 V one sigma of the detector (1.03 mV)
is about 0.8 % of the target and one sigma of each comparator (0.9 mV) about
0.7 %, so detector and comparators together reach about 3 % at 3 sigma,
against 1 %.

Bench time
----------

CPU and wall minutes through ``signoff sim`` on the shared 8-core machine
(load about 8):

.. list-table::
   :header-rows: 1

   * - Bench, pair
     - CPU minutes
     - Wall minutes
   * - amplitude, tt 0.6 V
     - 31.1
     - 23.9
   * - amplitude, tt 0.4 V (div2 and vdig on)
     - 46.7
     - 29.3
   * - amplitude, tt 0.6 V, core with 26 fixed legs
     - 42.2
     - 27.4
   * - window, one sample
     - 0.51 to 0.54
     - 0.52 to 0.54
   * - window, 30 samples at 0.4 V
     - 15.4
     - 15.6
   * - window, 30 samples at 0.6 V
     - 15.8
     - 16.0
   * - window, 30 samples at 0.8 V
     - 14.1
     - 14.3
   * - window, tt 0.6 V sample 1, before the rest point run (load about 20)
     - 0.73
     - 0.75
   * - window, tt 0.6 V sample 1, with the rest point run (same load)
     - 0.64
     - 0.65

The table above is from earlier cuts of the bench. In the clean-clone CI
run on commit 1193805 (8 cores, benches side by side) each pair took 8.3 to
8.9 wall minutes at 0.6 and 0.8 V and 13.0 to 14.2 at 0.4 V, where div2, c2c
and the second regulator are on the tank, with two workers each: at most
184 CPU minutes for the nine pairs, against a budget of 50. Each pair runs
the lock-band search (30 ns a band, two to six bands), a 470 ns sweep and two
calibrations of about 1.2 to 1.6 us. The largest shares are the 400 ns
before enable, the tracking decision and the 140 ns decision interval of the
logic.

Run one pair at a time through ``signoff sim`` on the shared machine, the
bench on c1c51fd took 7.3 CPU minutes (4.5 wall) at tt and 0.4 V and 6.0
(3.7) at tt and 0.6 V, each for 3140 ns of transient (the 470 ns sweep and
calibrations of 1405 and 1265 ns). Starts placed from the settled margins
save one or two decisions of 140 ns in eight of the nine pairs, up to 280 ns
of some 3000 ns a pair. On 18a844a:

.. list-table::
   :header-rows: 1

   * - Pair
     - Transient (ns)
     - CPU minutes
     - Wall minutes
   * - tt, 0.4 V
     - 2860
     - 9.2
     - 5.6
   * - tt, 0.6 V
     - 2860
     - 5.1
     - 3.2
   * - tt, 0.8 V
     - 3000
     - 6.1
     - 3.8
   * - ss, 0.4 V
     - 3000
     - 9.4
     - 5.7
   * - ss, 0.6 V
     - 2860
     - 5.3
     - 3.4
   * - ss, 0.8 V
     - 3420
     - 6.2
     - 4.2
   * - ff, 0.4 V
     - 2860
     - 9.9
     - 6.1
   * - ff, 0.6 V
     - 3000
     - 5.1
     - 3.1
   * - ff, 0.8 V
     - 3000
     - 5.0
     - 3.0

The nine pairs took 61.3 CPU minutes against the aim of 35. At tt and 0.4 V
the CPU time per simulated nanosecond rose from 0.14 to 0.19 s with the
machine's load, so that pair took more CPU time after the cut than before,
and the transient time is the steadier measure. What is left is set by the logic's 140 ns decision interval, the
400 ns wait for the references, the 160 ns of tracking and amplitude window
after done, and the cost of a time step.

Design notes
------------

* In the window bench a DC sweep run after the transient found the bandgap in
  its zero-current state (vbg 0.59 V), so both comparators read above the
  window at every point. The trips are now found first, and the bench checks
  vbg at the end of the transient.
* A DC sweep of the comparator input needed gmin stepping at every point
  (the bandgap), 110 ms a point and two minutes a sample. Bisection of
  operating points finds each trip to 5 uV in 15 of them.
* Every operating point of the window bench needed gmin stepping (the
  bandgap), and those within a few mV of a trip took about 500 iterations
  each. On tt, 0.6 V, sample 1, the 39 points of the first bisection took
  11490 iterations and the 23 points from a .nodeset of the rest point take
  429, with the same figures within 0.008 % on three samples at each target.
  KLU aborted the run ("out of memory") with every node in the .nodeset, and
  runs without vdd and vosc, which only sources hold. wrnodev writes nothing
  when given a path, so the bench names a file in the run folder.
* The transient now takes about 90 % of a window sample (11000 time points at
  3 iterations, 26 to 33 CPU seconds with the machine's load), so a sample
  still costs 36 to 38 CPU seconds (44 before) against 8. Shorter plateaus,
  read earlier in the same waveforms, moved high_pct and low_pct by 0.1 % with
  a 55 ns first plateau and by 0.3 to 0.5 % with 20 ns plateaus, so they stay
  at 60 and 25 ns.
* A slow transient ramp on the comparator input (0.06 mV/ns) read the upper
  trip 9 mV late going up and 5 mV early going down, because the comparators
  are slow at small overdrive. Ramps were dropped.
* Rising plateaus of the detector transfer settle ever more slowly as the
  followers approach the peak. Falling plateaus settle within 0.15 mV in
  25 ns, and vrep needs about 60 ns after the start, hence the plateau order
  and the longer first plateau.
* Under mismatch at 0.4 V the window moves about 3 % between samples with the
  larger followers as with the first ones. The lower tap follows the iptat
  output of the bias cell, which differed by 7 % between two samples
  (4.70 and 5.04 uA), 3.2 mV across RL. The comparators' own offsets against
  their taps were 0.5 to 1.5 mV in four samples, about 0.4 to 1.1 % of the
  target at 0.4 V each, more than the 1 % at 3 sigma that the detector and
  comparators may take together. The input pairs must grow or be auto-zeroed.
  Pairs of 120/4 with 32/4 loads moved the systematic trips by 0.5 mV and
  slowed the detector, and were not kept.
* The first sweep used 30 ns plateaus. The detector was still discharging
  (time constant about 15 ns) and the chain taps still recovering from the
  kick of each code step through the comparator input pairs (up to 6 mV), so
  the window read two to three codes low. At tt and 0.6 V the start from above
  was only one code outside the window and settled after one step. The plateaus
  are now 40 ns, the margin above a predicted edge is 3 codes, and every run
  fails unless it stepped at least two codes.
* The window references carry a kick of up to 24 % in the chain current when
  the oscillator starts (first cut of the cells), which decays over 150 to
  275 ns. At code 8 and 0.4 V they were still moving by 2.4 mV after an enable
  at 200 ns, and the bench caught it. Enable is now at 300 ns.
* The first form of that check compared the references at enable with the end
  of the run, and failed a good run at 0.4 V because the references move about
  1 mV with the amplitude between codes 8 and 13. The second compared them
  with 50 ns before enable and failed a good run at 0.6 V (1.8 mV while still
  arriving, 0.08 mV from final at enable). The check now holds them against
  100 ns after enable, before the first step.
* In ngspice, tran with a start time drops the logic's events before that
  time. The bench writes every point and cuts its windows by time.
* In Icarus 13, $isunknown on a concatenation reported known values as
  unknown. The testbench uses a reduction XOR compared with 1'bx instead.
* The bench first calibrated in band 4 at every corner, while the loop
  locks in band 3 at tt, band 0 at ss and band 6 at ff. At ss band 4 reaches
  only 0.52 V at code 63 and at ff code 0 already gives 0.42 V, so four pairs
  had no figure. The bench now finds the lock band first (holm/band.py).
* In the lock bands the array with 26 fixed legs left the ff 0.4 V window at
  codes 0.75 to 3.0 and the ss 0.8 V window at 47.6 to 62.1, with no start two
  codes outside either. The array now has 21 fixed legs of 5.5 kohm (see the
  oscillator core's note), which puts them at 3.4 to 5.4 and 48.1 to 56.0.
* At ss, 0.6 V, the start from code 39 found the window references still
  moving 1.16 mV in the 100 ns after an enable at 300 ns (they settle by
  375 ns, after a slow ring of about 2 mV from start-up); the start from
  code 28 moved 0.00 mV. Enable is now at 400 ns, and the same pair then
  passed (+2.96 %, 0 reversals).
* The first comparator loads were pfet_01v8 at 8/4. Their 1.4 V of source-gate
  drop left the input pair in triode and gave a systematic offset of −3.3 mV.
  Wider pfet_01v8_lvt loads (16/2) keep the pair saturated.
* On the extracted core at ss and 0.4 V both starts settled at code 20
  (−0.32 %), but the bench failed on its divider check: 98 tank cycles
  against 50 of div2 in the last 50 ns. At 1.98 GHz a 50 ns window holds
  about 99 tank cycles, and counting each waveform over the whole window can
  take a cycle from one count and not the other. Both counts now run between
  the first and last div2 edge in the window, where the tank makes exactly
  two cycles for each of div2's. A test sweeps the window's start over one
  tank period and failed on the old count at one start of twenty.
* At tt and 0.4 V on 20f5e6b both starts settled at code 12, but the bench
  stopped on 92 div2 cycles for 99 tank cycles. The count was right. div2 ran
  free on a false operating point with its clock bias at 491.7 V (see the
  divider note). The deck now sets a nodeset on that node, each run at 0.4 V
  fails if it leaves the supply, and the sweep counts div2 at every plateau of
  0.35 V or more, so that the divider is seen to divide over the range the
  loop can leave and not only at the settled code.
* The window references settle with a ring of vosc (about 60 mV, 150 ns)
  that follows the oscillator's start and the step from the logic's reset
  code (32) to the start code at 45 ns. A differential kick of 1 pC into the
  tank in place of the 20 mV initial condition left that ring unchanged. In
  the 100 ns after 300 ns the references moved at most 0.35 mV at tt, 0.4 V
  (codes 7 and 9), ss, 0.6 V (code 39) and ff, 0.4 V (code 1), but with
  enable at 350 ns the start from code 63 at ss and 0.8 V moved 0.98 mV and
  the start from code 42 at ss and 0.6 V 0.36 mV. Enable stays at 400 ns.
* A largest time step of 40 ps instead of 20 ps cut the points of a 150 ns run
  at 0.6 V by 21 % but took 11 % longer (21.2 against 19.0 s), because
  ngspice's error control holds the step near 20 ps anyway. The step stays at
  20 ps. About 70 % of each step goes into loading the matrix, mostly the
  voltage coefficients of about 240 poly resistors in the regulators, the bias
  cell and the core.
