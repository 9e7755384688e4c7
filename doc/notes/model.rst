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
With C2' = C2 + c_var, Q the charge on both capacitors and u = vtune − v(zero):

- Q(t) = Q0 + I·t
- u(t) = u∞ + (u0 − u∞)·exp(−t/τ), with u∞ = I·R1·C1/(C1 + C2') and
  τ = R1·C1·C2'/(C1 + C2')
- vtune = (Q + C1·u)/(C1 + C2')

The oscillator runs at f(vtune), a monotone cubic through the measured points
of the band. Its phase over an interval is the integral of f(vtune(t)), taken
by 8-point Gauss-Legendre quadrature on the exact vtune(t). fb rises when the
phase has gained N cycles, plus the divider's delay, and the time of that
crossing is solved by Brent's method.

The PFD's leader turns its pump on at its own edge and holds it alone for the
pump's measured charge gain times the phase difference, so that the pulse
carries the charge that the pump gives for that phase difference. Both pulses then end together one
reset delay later, so the width difference is the gain times the phase
difference. The
up and down currents are Icp·(1 ± m/2), the leakage flows at all times, and the
offset charge (the pump's net charge a cycle at zero phase difference) is added
at the end of each reset.

The linear loop uses the same parameters:

- G(s) = Icp·g·Kvco·Z(s)/(N·s)·exp(−s/(2·fref)), with g the pump's charge gain and
  Z(s) = 1/(s·C2' + 1/(R1 + 1/(s·C1)))
- the crossover is where |G| = 1, and the margin is 180° plus the phase of G,
  summed term by term so that it never wraps.

We checked the model against closed forms in ``tests/test_model.py``: the
crossover and margin of a loop without C2, the filter step against an ODE
solver, the first cycle's charge (gain times step) and the static error from
a leakage and from an offset charge.

Parameters
----------

Every parameter comes from a run at the corner through ``$SIGNOFF_HEADER`` and
``$SIGNOFF_NETLIST``. Two workers run them in about 3 wall minutes.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Run
   * - vmid, vcal_lo, vcal_hi, varactor biases
     - operating point of the bandgap and bias cells
   * - curves, band, vlock, Kvco, Kvco secant
     - vco_core with the coil, vosc from a 1.5 V bench supply, the varactor
       biases held at the bias cell's levels, 90 fF per tank node, code 32,
       every band stepped through ten vtune levels from 0.40 to 1.30 V (one
       transient a band, 6 ns settling and 6 ns read a level)
   * - trim
     - the code that brings Icp·(secant Kvco between vcal_lo and vcal_hi) back
       to its value at 104.9 MHz/V and trim 15, in steps of 1.0284, which is
       the rule of the logic's gain trim
   * - icp, mismatch, leakage
     - pump at that trim with the bandgap and bias cells, DC sweep of a source
       on vtune from 0.40 to 1.30 V pumping up, down and idle, read at vlock
   * - reset delay, pfd_gain, offset charge, charge gain
     - two reference buffers, PFD and pump (trim, bandgap, bias) into a source
       at vlock, fb skewed by 0, +20 and −20 ps for two cycles each, the second
       cycle of each read
   * - R1, C1, C2
     - AC run of the filter cell from 1 kHz to 1 GHz, fitted to R1 and C1 in
       series beside C2 (within 2 %), plus the 60 fF of the top level's vtune
       route
   * - c_var
     - the core at the lock point, vtune held through 1 Mohm, 100 fC pushed in
       and pulled out
   * - divider delay
     - div2, c2c and div10 from a 2 GHz sine of 0.6 V differential peak,
       tank fall to fb rise through the chain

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

The run is judged at both ends of what band search can leave: vtune where the
lock band's curve, moved by half a band step either way from its value at vmid,
meets 2.000 GHz. Kvco at each point is the curve's slope there. A first short
run with the PFD held off measures the skew of the two paths (9 to 17 ps), and
the start is set from it. The PFD is enabled half a period before the first
compared edge, and the phase error is read at the PFD's ref and fb inputs.
The figure is the largest magnitude at cycle 40 of four runs (both lock points,
100 ps late and early), with nothing subtracted. The measured start differs
from ±100 ps by up to 9 ps, because the first edge pair meets a PFD whose
flops have just been released.

Lock detect is not co-simulated in ngspice. Each settling run's reference
edges and the Johnson phases of its divided phase are replayed through
``rtl/pll_logic.sv`` in Icarus, with band, code and trim forced so that the
sequencer goes from its wait to pfd_en. pfd_en is placed on the run's own
enable, and settle_lock_detect is 1 when lock is asserted by cycle 40 in all
four runs. A replay with the oscillator 20 MHz off never locks.

Results
-------

From the model bench through ``signoff sim signoff/pll.toml model`` at each
corner, on the schematic, with the oscillator core on staggered varactor
biases, the phase path on vdig and the filter resized for the new varactor
share, as they stood in the working tree during these runs. Each corner wrote
its parameter file.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - lock band, vtune (V)
     - 3, 0.943
     - 0, 0.703
     - 6, 0.916
   * - Kvco at lock, secant, low edge, high edge (MHz/V)
     - 102.7, 101.8, 102.5, 101.9
     - 109.5, 109.9, 109.1, 107.3
     - 98.2, 98.7, 97.8, 101.8
   * - trim, icp (uA)
     - 16, 824.2
     - 13, 656.7
     - 17, 995.2
   * - pfd_gain, pump charge gain
     - 1.144, 1.646
     - 1.127, 1.579
     - 1.147, 1.519
   * - reset delay (ps), offset charge (fC)
     - 190.4, +1.85
     - 238.8, −6.40
     - 156.1, +2.98
   * - R1 (kohm), C1 (pF), C2 with route (pF), c_var (pF)
     - 3.283, 87.04, 2.783, 2.350
     - 3.822, 97.66, 3.121, 2.937
     - 2.750, 76.97, 2.464, 2.365
   * - divider delay (ps)
     - 772.8
     - 833.6
     - 752.8
   * - bandwidth_mhz (limit 1.2 to 2.8)
     - 2.388
     - 2.257
     - 2.380
   * - phase_margin_deg (limit 55)
     - 59.14
     - 58.06
     - 57.60
   * - settling at cycle 40, low edge, late and early (ps)
     - −11.36, +5.03
     - −12.46, +2.23
     - −23.48, +11.44
   * - the same, high edge (ps)
     - −27.95, −10.84
     - −25.09, −15.99
     - −41.51, −4.39
   * - model at cycle 40, low edge, late and early (ps)
     - −10.97, +8.39
     - +0.40, +19.69
     - −12.16, +6.43
   * - model, high edge (ps)
     - −11.10, +8.46
     - +0.10, +19.90
     - −11.32, +5.74
   * - settle_error_ps (limit 10)
     - 27.95
     - 25.09
     - 41.51
   * - lock asserted at cycle, settle_lock_detect
     - 34, 1
     - 34, 1
     - 34, 1
   * - cold_lock_us
     - 18.64
     - 18.64
     - 18.64
   * - bench CPU and wall minutes, noise and spurs included
     - 17.3, 10.1
     - 15.9, 9.6
     - 21.3, 12.5

The table is from the schematic core with the pump at 800 uA. With the
extracted core, the pump at 17.5 uA of icp and the charge gain in the model
(``signoff sim`` with ``HOLM_WRITE_PARAMETERS=1`` before the CI run, tree
2b6041c with the layout key), the parameter files were refitted:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - lock band, vtune (V), Kvco (MHz/V)
     - 3, 0.867, 99.8
     - 1, 1.022, 103.2
     - 6, 0.930, 94.2
   * - trim, icp (uA), pump charge gain
     - 17, 600.1, 1.637
     - 16, 505.2, 1.644
     - 19, 745.2, 1.509
   * - c_var (pF)
     - 3.198
     - 3.019
     - 2.920
   * - bandwidth_mhz, phase_margin_deg
     - 2.373, 57.20
     - 2.367, 57.35
     - 2.244, 56.40
   * - settle_error_ps (limit 10)
     - 32.59
     - 28.95
     - 44.04

Of each corner's time, the block runs take about 3 wall minutes and the
settling run about 3 on two workers (about 11 CPU minutes together), and the
noise and spur runs the rest. Eight to ten other simulations shared the
machine during these runs.

The circuit fault for this bench draws the three C2 units at the C1 unit
size. On a patched copy at tt, C2 with its route reads 5.52 pF instead of
2.78 pF, and phase_margin_deg falls from 59.14 to 53.34, below its 55° limit
(bandwidth 2.39 to 2.29 MHz).

.. image:: ../plots/settling_tt.png

Failures and open items
-----------------------

- The settling row is missed at every corner, worst in the late start at the
  upper lock point (1.06 V at tt), which undershoots to −38 ps at tt and ends
  at −27.9, −25.1 and −41.5 ps at tt, ss and ff. The early start there ends
  at −10.8, −16.0 and −4.4 ps. At the lower lock point both starts end within
  the model's figures to 1 to 11 ps. The mean of the two starts at cycle 40 is
  −19.4 ps at the upper point against −3.2 ps at the lower one at tt
  (−20.5 and −5.1 ps at ss). The pump above 1 V is the suspect (the pump note
  gives a static offset of −14 ps at 1.30 V at tt), and the PFD run, which
  holds vtune at the lock voltage, does not see it.
- The loop alone leaves about 11 ps at cycle 40 in the model at every corner
  (−10.97 and −11.10 ps from a late start at tt), and the transistor run at
  the lower lock point agrees (−11.36 ps). With the offset charges set to zero
  the model's worst case over the three corners and both lock points is
  10.7 ps with today's filter. R1 = 3.61 kohm, C1 = 209 pF and C2 = 2.7 pF at
  tt (scaled at ss and ff as the kit scales them) bring it to 7.0 ps, with
  crossover 2.43 to 2.67 MHz and margin at least 60.7°. The zero then sits
  near fc/10, and C1 grows to 2.4 times its area.
- The offset charge from the PFD run (+1.85, −6.40 and +2.98 fC) does not
  predict the settling runs' static error: at ss it puts the model's static
  error at +9.7 ps while both settling runs end negative.
- The pump's charge per phase difference, read from the same PFD run as the
  width gain, is 1.52 to 1.65 times icp against a width gain of 1.13 to 1.15.
  The model first used the width gain, and the transistor loop from an early
  start ran 22 to 27 % ahead of it (model_agreement). With the charge gain in
  both the edge model and the linear loop, the same loop runs read 13.6,
  12.2 and 17.0 % from the committed parameters, but the loop at 800 uA then
  crossed over at 3.0 to 3.3 MHz with 54 to 57° of margin. The pump now runs
  at about 560 uA (see the pump note), and the model takes the charge gain.
  The width gain is printed for the record.
- The first settling runs started at 116.7 ps instead of 100 ps, because the
  two buffers' paths differ by 11 to 17 ps (fb source shape, wire loads and
  the PFD's inputs). A short run with the PFD held off now measures that skew
  and the start is set from it. The first edge pair still lands up to 9 ps
  from ±100 ps, because it meets flops that have just been released.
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
- Each corner takes 16 to 21 CPU minutes and 10 to 13 wall minutes with the
  noise and spur runs, against about 12 and 8.
