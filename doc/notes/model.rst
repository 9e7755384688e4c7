Loop model and settling run
===========================

The loop model (``holm/model.py``) follows the loop edge by edge. The model
bench (``benches/model.py``) measures the blocks at the corner with short
ngspice runs (``holm/blocks.py``), fits the model's parameters, prints the
linear loop's bandwidth and margin, and runs the settling run: the transistor
reference buffer, PFD, pump, filter, bias and bandgap around a behavioural
oscillator and divider fitted at the corner.

Model
-----

Between two events (a reference edge, a feedback edge, the end of a pump
pulse) the current into vtune is constant, so the filter is solved exactly.
With C2' = C2 + c_var + c_pump, Q the charge on both capacitors and u = vtune − v(zero):

- Q(t) = Q0 + I·t
- u(t) = u∞ + (u0 − u∞)·exp(−t/τ), with u∞ = I·R1·C1/(C1 + C2') and
  τ = R1·C1·C2'/(C1 + C2')
- vtune = (Q + C1·u)/(C1 + C2')

The oscillator runs at f(vtune), a monotone cubic through the measured points
of the band. Its phase over an interval is the integral of f(vtune(t)), taken
by 8-point Gauss-Legendre quadrature on the exact vtune(t). fb rises when the
phase has gained N cycles, plus the divider's delay, and the time of that
crossing is solved by Brent's method.

The pump's charge is a table: the net charge in one reference cycle against
the phase error (fb minus ref at the PFD's inputs) from −100 to +100 ps, read
at both band-edge lock points and at vmid. Between the rows it is linear in
vtune, and beyond ±100 ps it goes on along the end slopes. The table is kept
per unit of icp, so that another trim scales it. At each reference cycle the
model reads the table at the filter's vtune. The leader's pulse carries the
charge for the phase difference less the charge of aligned edges, and ends
no earlier than the later edge. Both pulses end one reset delay later, and
the charge of aligned edges (the static offset at that vtune) is added then,
with whatever the pulse could not carry. The leakage flows at all times.

The linear loop uses the same parameters:

- G(s) = Icp·g·Kvco·Z(s)/(N·s)·exp(−s/(2·fref)), with g the pump's charge
  gain with the skew held (below) at the lock point, Icp the pump's current
  at the trim that the logic picks there, and
  Z(s) = 1/(s·C2' + 1/(R1 + 1/(s·C1)))
- the crossover is where |G| = 1, and the margin is 180° plus the phase of G,
  summed term by term so that it never wraps.

We checked the model against closed forms in ``tests/test_model.py``: the
crossover and margin of a loop without C2, the filter step against an ODE
solver, the first cycle's charge (gain times step, and from the table), the
static error from a leakage and from the table's offset at two lock points,
and the table's interpolation in skew and vtune.

Parameters
----------

Every parameter comes from a run at the corner through ``$SIGNOFF_HEADER`` and
``$SIGNOFF_NETLIST``. Two workers run them (one in the loop bench).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Run
   * - vmid, vcal_lo, vcal_hi, varactor biases
     - operating point of the bandgap and bias cells
   * - curves, band, vlock, Kvco, Kvco secant
     - vco_core with the coil, vosc from a 1.5 V bench supply, the varactor
       biases held at the bias cell's levels, 90 fF per tank node, code 32
       (the capacitance on vtune below is read at the calibrated code),
       every band stepped through ten vtune levels from 0.40 to 1.30 V (one
       transient a band, 6 ns settling and 6 ns read a level)
   * - trim
     - the logic's gain trim (filter note) from the curve at vcal_lo and
       vcal_hi: the code that brings Icp times the Kvco estimate at the lock
       voltage to 97.25 MHz/V at trim 15, in steps of 1.0284, at vlock and at
       both band-edge lock points
   * - icp, mismatch, leakage
     - pump at each of those trims with the bandgap and bias cells, DC sweep
       of a source on vtune from 0.40 to 1.30 V pumping up, down and idle,
       read at vlock
   * - reset delay, pfd_gain, charge table, offset charge
     - two reference buffers with the top level's wire loads on ref and fb,
       PFD with the top level's 10 fF on each of up, upb, dn and dnb, vdig
       from the regulator cell with the top level's bleed resistors, the PFD
       held in reset through the operating point and enabled at 1 ns, and
       pump (trim, bias held at the cells' operating point) into the filter
       cell with c_var and the route, vtune held at the point through
       10 Mohm, at the lower
       band-edge lock point, vmid and the upper one (three runs; the loop
       bench's model, which runs only at its own lock point, takes one run
       there). fb is
       held aligned for 28 cycles and read over the last four, which must
       not move by more than 0.15 ps of icp against the four before, then
       skewed by ±10, ±30 and ±100 ps for two cycles each, and the second
       cycle of each is read. The charge is read against the phase error
       measured at the PFD's inputs, as the settling run measures it, and put
       back on the applied skews. The offset at vlock is read from the table
   * - charge gain
     - the deck at vmid (at vlock for the loop bench's model) runs on after the table's cycles with ±10 and ±30 ps
       each held for ten cycles, read over the last three: the slope of the
       charge against the phase error at the PFD's inputs over icp (least
       squares). At the band-edge rows it is that gain times the ratio of the
       row's table slope to vmid's (least squares over ±10 and ±30 ps without
       the aligned column), and it is linear in vtune between the rows
   * - enable charge
     - the same three decks: the first cycle's charge less the settled aligned
       charge of the same run, over icp. The pump has been idle since the
       operating point, so its first pulse carries tens of fC more. Only a
       model run that starts as the whole-loop lock runs do, from an idle pump
       with the PFD enabled half a period before the first edge, adds it
   * - R1, C1, C2
     - AC run of the filter cell from 1 kHz to 1 GHz, fitted to R1 and C1 in
       series beside C2 (within 2 %), plus the 60 fF of the top level's vtune
       route
   * - tail code
     - code sweeps of the core on its bench supply at the lock band and vmid
       (holm.operating, as the loop bench runs them): the code whose
       amplitude lies nearest the 0.60 V reset target
   * - c_var
     - the core at that code on the 1.5 V bench supply, varactor biases at
       the bias cell's levels, 90 fF on each tank node, vtune driven with a
       20 mV sine at 2.5 MHz through 10 kohm at vlock and at both band-edge
       lock points, read from the current over the last two of three
       periods, which must agree within 2 % (run before the PFD runs, which
       need it); each lock point takes its own, and the loop bench's model
       reads vlock alone. The top level's oscillator
       side around the core read 0.07 pF less at the lower points at tt and
       ss and took 11 to 15 times as long (filter note; pending row
       vtune-load-top-level)
   * - c_pump
     - the idle pump cell with its bias cells at the same points, .ac at
       2.5 MHz; each lock point takes its own
   * - divider delay
     - div2, c2c and div10 from a 2 GHz sine of 0.6 V differential peak,
       tank fall to fb rise through the chain

The PFD runs and the settling runs hold the pump's and the vdig regulator's
bias (vmid, vcal_lo, vcal_hi, vref_reg, and the currents into icp, ib_amp and
ib_reg_dig) at the operating point of the same deck with the bandgap and bias
cells in it, solved first in a run of its own as the initial solution of a
transient, so that the deck's .ic holds vtune and the filter's zero node as
in the deck's own run. At tt the held PFD run gave
every charge of the table within 0.01 fC of the run with the cells, and the
settling ends within 0.001 ps, at 0.56 and 0.61 of the time.

The wire loads are read from the top level's netlist, so that the routes
are given once.

The first parameter files were typed in from the datasheet and the design
notes. ``make parameters`` now writes ``holm/parameters/{tt,ss,ff}.json``
from the model bench at each corner, and each file names its run.

Settling run
------------

The oscillator and dividers are the stand-in in
``benches/behavioural/settling.spice``. It integrates the advance of the
feedback edge in picoseconds, (f − N·fref)/(N·fref), from a quadratic fit of
the lock band's curve about the lock point, so the run never steps at 2 GHz.
fb is a 100 ps ramp, like the reference source, and reaches the PFD through a
second reference buffer in place of the divider's last stage. The stand-in also
puts c_var on vtune.

The transistor part of the run has the loop's own conditions: the top level's
wire loads on ref, fb, up, upb, dn, dnb and vtune, vdig from the regulator
cell with its bleed resistors, and the PFD held in reset until it is
enabled. The dividers' load on vdig is not in the run.

The run is judged at both ends of what band search can leave: vtune where the
lock band's curve, moved by half a band step either way from its value at vmid,
meets 2.000 GHz. Kvco at each point is the curve's slope there. A first short
run with the PFD held off measures the skew of the two paths (9 to 17 ps), and
the start is set from it. The PFD is enabled half a period before the first
compared edge, and the phase error is read at the PFD's ref and fb inputs.
The figure is the largest magnitude at cycle 40 of four runs (both lock points,
100 ps late and early), with nothing subtracted. Every run takes time steps
of at most 10 ps. The measured start differs
from ±100 ps by up to 9 ps, because the first edge pair meets a PFD whose
flops have just been released.

Lock detect is not co-simulated in ngspice. Each settling run's reference
edges and the Johnson phases of its divided phase are replayed through
``rtl/pll_logic.sv`` in Icarus, with band, code and trim forced so that the
sequencer goes from its wait to pfd_en. pfd_en is placed on the run's own
enable, and settle_lock_detect is 1 when lock is asserted by cycle 40 in all
four runs. A replay with the oscillator 20 MHz off never locks.

The linear loop's bandwidth and margin are printed at vlock and at both
band-edge lock points, each with the Kvco, the logic's Kvco estimate and
trim, the pump current at that trim and the charge gain at that point. Both points' figures are printed under the rows' names, so that each
is judged against both limits. The figure used to be the bandwidth furthest
from the design point, which hid an upper point above 2.8 MHz while
the lower one was further away. The loop gain at the 2.27 MHz design
crossover is printed at each point against the ±3.5 % of the gain trim's
budget.

Results
-------

From the model bench through ``signoff sim signoff/pll.toml model`` at each
corner with ``HOLM_WRITE_PARAMETERS=1``, on the extracted core with every
other cell a schematic, the source-switched pump of fa80c69 and the filter
for 2.65 MHz, tree c43844a (the decks with the loop's conditions and the held
bias). Each corner then wrote its parameter file; the files now in
holm/parameters were written by ``make parameters`` on 16e2b4f, with the
present filter (filter note, for their figures).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - lock band, vtune (V), Kvco secant (MHz/V), trim
     - 3, 0.868, 99.6, 15
     - 1, 1.022, 101.4, 15
     - 6, 0.930, 94.6, 17
   * - icp (uA), reset delay (ps), charge gain at vlock
     - 581.3, 352.5, 0.893
     - 505.3, 412.9, 0.991
     - 716.2, 297.9, 0.932
   * - lower and upper lock point (V)
     - 0.629, 1.065
     - 0.604, 1.088
     - 0.654, 1.040
   * - charge of aligned inputs, lower point, vmid, upper point (fC)
     - −2.84, −0.27, +1.07
     - −11.72, −7.92, −4.40
     - +2.16, +3.12, +4.27
   * - the same over icp and the table's gain (ps)
     - +5.2, +0.5, −2.0
     - +26.5, +16.3, +8.7
     - −3.2, −4.7, −6.4
   * - bandwidth, lower and upper point (MHz)
     - 2.489, 2.542
     - 2.394, 2.831
     - 2.555, 2.596
   * - margin, lower and upper point (°)
     - 60.62, 60.30
     - 60.96, 57.80
     - 62.15, 62.00
   * - loop gain at 2.65 MHz, lower and upper point (%)
     - −6.8, −4.5
     - −10.8, +7.9
     - −3.9, −2.2
   * - settling at cycle 40, lower point, late and early (ps)
     - −3.55, +9.00
     - +11.32, +21.43
     - −12.43, +1.91
   * - the same, upper point (ps)
     - −5.39, +6.32
     - +9.65, +19.24
     - −15.98, −1.30
   * - model at cycle 40, lower point (ps)
     - −3.92, +8.33
     - +12.22, +21.92
     - −13.82, +3.08
   * - model, upper point (ps)
     - −8.41, +4.82
     - +6.25, +18.74
     - −17.01, +0.31
   * - settle_error_ps (limit 10)
     - 9.00
     - 21.43
     - 15.98
   * - settle_lock_detect, cold_lock_us
     - 1, 18.64
     - 1, 18.64
     - 1, 18.64
   * - CPU and wall minutes of the bench
     - 11.8 to 12.6, 6.6 to 7.0
     - 12.2, 6.9
     - 12.5, 7.1

The mean of the two starts at a lock point is where the loop settles, and
half their difference is what is left of the step at cycle 40. At tt the
means are +2.7 and +0.5 ps and the halves 6.3 and 5.9 ps. At ss the means
are +16.4 and +14.4 ps, which is the pump's offset at ss (+13 to +15 ps of
Icp in the PFD run at vmid, +11.5 to +17.0 ps on the pump bench), with
halves of 5.1 and 4.8 ps. At ff the means are −5.3 and −8.6 ps, the pump's
−4.5 to −6.8 ps in the PFD run and −6.4 to −10.6 ps on the pump bench, with
halves of 7.2 and 7.3 ps. At tt, where the pump's offset is small, the
means are +2.7 and +0.5 ps, so the misses at ss and ff are the pump's offset
on top of 5 to 7 ps of settling.

The loop bench at tt on the same tree, whose model parameters come from the
same PFD runs, gives a model error of 3.71 % (limit 20 %). There the
transistor loop settles onto +3.45 ps and the model onto −0.56 ps.

The aligned charge of the charge table is read in cycle 1, while the pump's
bias nodes still settle (0.1 to 1.6 fC from the later cycles), and the
charge is not linear through zero: at ss and the lower point −10 and
+10 ps give 0.11 and 1.65 times Icp·Δt. The upper point at ss crossed over
at 2.831 MHz, above the 2.8 MHz limit, with the charge gain read as the
table's secant over ±10 ps. The linear loop now takes the charge gain from
the held-skew runs (see Failures and open items), and each band-edge point
its own trim. On commit f505c42 the band-edge points
cross over at 2.642 and 2.686 MHz at tt, 2.690 and 2.725 MHz at ss and
2.661 and 2.639 MHz at ff, with 58.6 to 61.8° of margin (filter note). The
settling figure is 9.027, 7.462 and 9.120 ps at tt, ss and ff, against
9.027, 7.752 and 10.090 ps on eea954f: the worst end at ff is the lower
point's early start, which now runs at trim 16 in place of 17. The
held-skew runs (43 cycles each) and the pump runs at the edge trims add
5 to 6 CPU minutes a corner (16.5 to 18.2 CPU and 9.3 to 10.5 wall minutes
on a loaded machine, against 10.9 to 11.9 and 6.2 to 6.8 on eea954f).

The held skews now follow the table's cycles in the PFD run at vmid, so one
run a corner gives both, and the band-edge rows take the steady gain at vmid
scaled by the ratio of their table slopes. At tt the loop bench's fit on
e8709dd, which still held the skews in a run at every row, read 1.0066,
0.9969 and 0.9914 at the lower edge, vmid and the upper edge, and the same
rows carried from vmid read 1.0191 and 0.9928 (+1.2 and +0.1 %). The model
bench at tt on ad451f7 reads 0.9948 at vmid, carried to 1.0170 and 0.9908,
and keeps its figures: lock_settle_error 9.027 ps, crossover 2.667 and
2.684 MHz and margin 59.54 and 59.44° at the band-edge points. The three PFD
runs took 179 CPU seconds, where the six runs before took 372 s in the loop
bench's fit, and the model bench took 7.7 wall minutes. The model bench has
not been repeated at ss and ff with the shared run.

The same bench at tt on the way there:

.. list-table::
   :header-rows: 1

   * - Tree
     - Static offset, low edge, vmid, high edge (ps)
     - Ends, low edge (ps)
     - Ends, high edge (ps)
     - settle_error_ps
   * - first pump, PFD on vdd, filter for 2.65 MHz (858243b)
     - −4.5, −11.2, −20.4
     - −8.98, −0.87 (model −8.73, −0.45)
     - −26.05, −18.61 (model −27.30, −19.03)
     - 26.05
   * - PFD on vdig (pump branch 17e95c3)
     - +24.1, +18.3, +8.9
     - +20.30, +31.18 (model +20.27, +31.31)
     - +5.19, +13.43 (model +5.37, +13.22)
     - 31.18
   * - pump inputs through equal buffers (b247ad6)
     - −0.8, −8.9, −19.5
     - −6.19, +4.03 (model −6.05, +4.30)
     - −25.05, −16.44 (model −24.78, −16.42)
     - 25.05
   * - filter resized for the measured 564.5 uA (d277444)
     - −0.8, −8.9, −19.5
     - −6.12, +3.95 (model −5.96, +4.21)
     - −24.94, −16.49 (model −24.71, −16.48)
     - 24.94
   * - source-switched pump, decks without the PFD's output routes and
       with an ideal vdig (c1c51fd)
     - −24.5, −29.8, high edge +16.6 fC
     - −35.21, −22.33 (model −38.71, −24.40)
     - −36.75, −24.79 (model −41.41, −27.74)
     - 36.75
   * - the routes on up, upb, dn and dnb and vdig from the regulator
       (c66545c)
     - +5.2, +0.5, −2.0
     - −3.55, +9.00 (model −3.91, +8.34)
     - −5.39, +6.32 (model −8.40, +4.82)
     - 9.00

With the steering pump's measured tables (tree d277444) the model said what
the pump had to reach. On those parameter files, with the charge gain set to
1.00 over the whole table:

.. list-table::
   :header-rows: 1

   * - Pump in the model
     - tt
     - ss
     - ff
   * - as measured
     - 24.7 ps
     - 27.6 ps
     - 28.7 ps
   * - charge gain 1.00, offsets as measured
     - 36.1 ps
     - 41.4 ps
     - 39.5 ps
   * - charge gain 1.00, offsets halved
     - 21.1 ps
     - 23.2 ps
     - 23.2 ps
   * - charge gain 1.00, no offset
     - 6.6 ps
     - 5.4 ps
     - 7.2 ps

At a charge gain of 1.00 the same offset charge is a larger phase error,
so the offset has to fall with the gain. The row needs the charge of
aligned inputs within about 1.5 ps of Icp (0.85 fC at tt) at every lock
point, against +1.0 to +28.4 ps of Icp (0.6 to 16.0 fC) at tt with that pump.

The two C2 units drawn at the C1 unit size (29.33 um in place of 4.82 um)
add about 3.4 pF on vtune. In the model with the drawn filter at tt and a
charge gain of 1.00 the margin at vlock falls from 59.6° to 48.2°, below its
55° limit. The planted fault of that slip is judged by the filter bench's
pole row (filter note), which takes a minute where this bench takes sixteen.

.. image:: ../plots/settling_tt.png

Failures and open items
-----------------------

- The core's load on vtune was read on the top level's oscillator side
  (bandgap, bias, both regulators, detector, comparators, div2, C2C and
  output buffer around the core, 95cedc4 to e442d04). Each of the three
  runs took 1101 to 1516 s of CPU against 66 to 99 s for the core alone,
  and in the clean-clone CI run on 4d83c1d the model and loop benches were
  still in their block benches after 64 minutes, on the way past their
  time-outs. Cause: a transient of the bias cells, regulators and tank
  cells at the core's 10 ps step. Fix: the core on its bench supply at the
  calibrated tail code, which reads 0.07 pF more at the lower band-edge
  lock points (pending row vtune-load-top-level).

- The parameters recorded the last trim code as tail_code (cbb6937 fixed
  it): the pump loop reused the name of the tail code. The capacitance
  runs themselves ran at the right code.

- The loop bench waited for its block benches before its lock runs, so
  once the capacitance runs grew it ran past its 75-minute time-out in
  ``signoff sim`` on 95cedc4. Run beside the block benches on two workers
  (cbb6937), the lock runs raised the load while the model benches ran
  their PFD runs, and in the clean-clone CI on 0a7fd6b the model bench
  passed its 60 minutes at every corner. With the capacitance runs back on
  the core's bench supply, the lock runs wait for the block benches on one
  worker again.

- The PFD runs read their aligned charge in cycles 3 and 4, before the
  pump's bias nodes and matching loop had settled (about 100 ns). With it
  the loop bench's model sat 1.46, 3.52 and 1.12 ps below the transistors'
  static offset at tt, ss and ff, and model_offset_difference failed at ss.
  The runs now open with 40 aligned cycles and fail while the last four
  still move. 24 cycles were not enough at ss (0.09 fC of movement against
  0.07 fC). With 40 the difference at ss is -1.81 ps (loop bench, ``signoff
  sim`` on 5d209cb with the change). Read again from the nine PFD runs of
  the model bench on 0a7fd6b (tt, ss and ff, three points each), the last
  four of the first 28 cycles moved by 0.002 to 0.027 fC against the four
  before, and lay within 0.03 fC of the last four of 40; the runs now open
  with 28, which takes 12 cycles off each PFD run (ci-time).

- The linear loop took the pump's charge gain as the charge table's secant
  over ±10 ps, which read 0.87 to 1.00 at the band-edge lock points and put
  the loop gain at 2.65 MHz at −11.4 and +7.1 % at ss (tree eea954f). The
  table is a poor source of the gain for two reasons. Its aligned column is
  read in cycle 1 while the pump still carries the enable's charge (−2.8 fC
  at the tt lower point, where later aligned cycles read −0.4 to −3.9 fC
  after other skews and −1.8 fC settled). And the pump's inner nodes carry
  charge over several cycles, so a skew held for two cycles after one
  of the other sign reads low. A PFD run at the tt lower point with aligned
  cycles between the skews read 0.96 at ±3, ±10, ±30 and ±100 ps, linear
  through −1.4 fC, where the table gave 0.94. With each skew held for ten
  cycles and read over the last three the gain is 0.991 to 1.007 at tt,
  1.011 to 1.025 at ss and 0.977 to 1.004 at ff, against 0.914 to 0.946,
  0.959 to 0.970 and 0.952 to 0.961 from the table (least squares over ±10
  and ±30 ps, both without the aligned column). Four held cycles were not
  enough: at ff the read rose by 1.5 to 3.2 % from the fourth cycle to the
  eighth and by under 0.1 % after it. The held runs now give the loop gain.
  The table is still the edge model's charge, and its aligned column is
  still the cycle-1 read.
- The settling run and the PFD runs read the pump's charge with aligned PFD
  inputs as 15.5, 7.2 and 26.0 fC at tt, ss and ff (about −30, −10 and
  −40 ps), where the pump bench read −1.6, +12.4 and −8.8 ps at vmid and the
  whole transistor loop at tt settled at +3.1 ps, so every settling end sat on
  one side (36.7, 17.2 and 52.2 ps). The cause was the PFD's outputs: the
  decks had none of the top level's 10 fF routes on up, upb, dn and dnb. The
  pump's input inverters run from vdd and switch above the middle of the
  PFD's 1.5 V swing, so a slower edge shortens the high pulse of up and
  lengthens the low pulse of dnb at the switches, and both lower the net
  charge. upb and dn drive only the dummies and move it by under 0.3 fC. The
  ideal 1.5 V vdig added about 1 to 2.5 fC, and the start (first edges at
  2 ns against 42 ns, the PFD enabled from the start) and the filter on
  vtune made no difference. The PFD runs and the settling run now take the
  routes from the top level and vdig from the regulator cell, and hold the
  PFD in reset through the operating point. Each change was run alone on the
  PFD run with aligned edges at vmid (trim 15 at tt and ss, 17 at ff), and
  the charge a cycle read over cycles 1 to 7:

  .. list-table::
     :header-rows: 1

     * - PFD run at vmid
       - tt (fC)
       - ss (fC)
       - ff (fC)
     * - as it was (ideal vdig, no route on the PFD's outputs)
       - +15.4 to +16.6
       - +4.9 to +6.3
       - +25.7 to +27.6
     * - vdig from the regulator cell
       - +14.5 to +15.7
       -
       -
     * - first edges at 42 ns, PFD enabled at 20 ns
       - +15.4 to +16.6
       -
       -
     * - vtune on a source, without the filter
       - +15.7 to +16.3
       -
       -
     * - 10 fF on up only, on dnb only
       - +7.6 to +8.6, +8.8 to +9.8
       -
       -
     * - 10 fF on upb only, on dn only
       - +15.2 to +16.3, +15.6 to +16.8
       -
       -
     * - 10 fF on up, upb, dn and dnb
       - +0.8 to +1.7
       - −5.7 to −4.5
       - +5.7 to +7.2
     * - the routes and vdig from the regulator (the run now)
       - −0.7 to +0.3
       - −7.8 to −6.7
       - +3.2 to +4.9
     * - every change, as the pump bench (vtune on a source)
       - −0.9 to −0.2
       -
       -

  The last two rows are the pump bench's offsets within about 2 ps (−0.6 to
  +1.2 ps of Icp at tt, +13 to +15 ps at ss, −4.5 to −6.8 ps at ff). The
  pump's offset therefore moves by about 0.8 fC for each femtofarad on up or
  dnb, and the drawn routes will set it.

- The settling row is met at tt (9.00 ps) and missed at ss and ff (21.43
  and 15.98 ps, tree c43844a). The loop settles onto the pump's static offset
  (+14 to +16 ps at ss, −5 to −9 ps at ff) with 5 to 7 ps of the step left
  at cycle 40, so the row needs the pump's offset within about 3 ps at every
  corner. With the steering pump it was missed at every corner (24.94, 27.28
  and 28.81 ps at tt, ss and ff, tree d277444), by a charge per phase
  difference of 1.28 to 1.49 times Icp·Δt and an offset that moved from 0.6
  to 16.0 fC over the lock window at tt.
- The upper lock point at ss crosses over at 2.831 MHz against the 2.8 MHz
  limit (loop gain +7.9 % at 2.65 MHz). Its charge gain comes from the
  table's slope over ±10 ps, which is not linear through zero (see Results).

- With the first pump and the filter for 2.5 MHz the settling row was missed
  at every corner (27.9, 25.1 and 41.5 ps at tt, ss and ff on the schematic
  core; 32.6, 29.0 and 44.0 ps on the extracted core), worst in the late
  start at the upper lock point, where the two starts ended −27.9 and
  −10.8 ps at tt and the model, which carried one offset and one secant
  charge gain at vlock, predicted −11.1 and +8.5 ps.
- Two causes were in the bench, not the pump. The settling run's 50 ps
  maximum step moved the PFD's decisions by up to 8 ps from cycle to cycle
  against the edges read at its inputs: with the PFD's output edges probed,
  the difference between the input error and the up-to-down delay jumped
  between −1 and −20 ps at 50 ps steps and held at −10.3 ps at 10 ps. At
  50 ps the two starts at the upper point (tt, filter of that time, first
  pump) ended −31.9 and −13.1 ps, at 10 ps −26.0 and −18.6 ps. The settling
  run now steps at 10 ps at most (2 minutes a run on two workers). The PFD
  run read its charge into a source on vtune against the skew of its
  sources, while the row reads the phase error at the PFD's inputs with the
  filter on vtune. Its aligned sources met the PFD 16 ps apart once the top
  level's wire loads were on (30 fF on fb against 20 fF on ref), so its zero
  was not the row's zero. The PFD run now loads vtune with the filter and c_var, puts the top level's
  wire loads on ref and fb, and reads the charge against the input error.
  With both changes the model predicts every cycle of the four runs within
  1.5 to 4.4 ps at tt (model bench on 858243b's tree, first pump).
- The loop alone left about 11 ps at cycle 40 with the filter for 2.37 MHz.
  The filter was then sized for 2.65 MHz with the pump's charge gain of 1.00
  (see the filter note), which leaves 5.4 to 7.2 ps with the pump's gain at
  1.00 and no offset, at the band-edge lock points of the three corners.
- The pump's charge per phase difference, read from the same PFD run as the
  width gain, is 1.52 to 1.65 times icp against a width gain of 1.13 to 1.15.
  The model first used the width gain, and the transistor loop from an early
  start ran 22 to 27 % ahead of it (model_agreement). With the charge gain in
  both the edge model and the linear loop, the same loop runs read 13.6,
  12.2 and 17.0 % from the committed parameters, but the loop at 800 uA then
  crossed over at 3.0 to 3.3 MHz with 54 to 57° of margin. The pump now runs
  at about 560 uA (see the pump note), and the model takes the charge table.
  The width gain is printed for the record.
- The first settling runs started at 116.7 ps instead of 100 ps, because the
  two buffers' paths differ by 11 to 17 ps (fb source shape, wire loads and
  the PFD's inputs). A short run with the PFD held off now measures that skew
  and the start is set from it. The first edge pair still lands up to 9 ps
  from ±100 ps, because it meets flops that have just been released.
- At ss, −40 °C, 1.71 V the operating point of the PFD deck at the upper
  band-edge lock point, solved as a bare op with vtune held only through the
  deck's 10 Mohm, failed gmin and source stepping, and the transient
  operating point it fell back on left vref_reg 228 mV low. A guess of vdig
  mended the lower point's deck only. The transient's initial solution, which
  honours the deck's .ic, solves both by dynamic gmin stepping (d5a9a00), and
  the tt bench reads as before.
- The pump's DC sweep with the bias cell needs gmin stepping at every point
  (about 1 s a point), so the sweep has seven points. The PFD run with a fixed
  2 ps step took 181 s, and a 10 ps maximum step with the edges left to the
  time-step control takes 43 s with the same widths within 0.2 ps.
- The oscillator runs first held the three varactor biases at 0.85 V, which
  was right while the bias cell gave vmid through 40 kohm to each. Once the
  core's gates moved to staggered biases from followers in the bias cell,
  those runs measured another curve (c_var 2.4 pF and band 7 at 2 GHz at ff).
  The biases now come from the bias cell's operating point at the corner.
- The first model comparison at the band-edge points took the band's curve
  unmoved, so the model started 20 MHz off and never settled. The lock band's
  curve is now moved by the half band step, as in the settling run.
- The bench took 16.9 CPU minutes and 9.2 wall minutes at tt with the noise
  and spur runs (``/usr/bin/time`` on ``signoff sim``), 9.6 CPU minutes of
  them in the four settling runs. With the pump's bias held at its operating
  point it takes 12.6 CPU and 7.0 wall minutes at tt and 12.2 and 6.9 at ss:
  a settling run takes 87 s instead of 143 s and a PFD run 29 s instead of
  50 s, and the ends and charges are unchanged.
