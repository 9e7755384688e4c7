PFD and reference buffer
========================

Design
------

The reference buffer (``refbuf``) is two static inverters. The first is
small (1/0.15 and 2.5/0.15) so that it loads the 50 ohm line lightly, and the
second (2/0.15 and 5/0.15) drives the PFD's flop inputs and the run to them.
It runs from vdig, as the divider chain does, so the two paths into the PFD
share one quiet supply.

The PFD itself stays on vdd, and its two input stages are where ref and fb
cross from vdig (1.50 V) to vdd. The stages are identical and both are
triggered by a rising edge, so a change of vdd moves both crossings alike. A
crossing at the pump's switch drivers would need one more inversion on one
side than the other, because the up switch is PMOS and the down switch NMOS.
With a 1.50 V high level the input PMOS of node A keeps 0.2 to 0.4 V of
gate drive, still below its threshold, while the clock is high.

The PFD is tri-state, with two resettable flops that have D tied high. Each
flop is a dynamic TSPC-style stage drawn from kit transistors:

- node A is pulled high only while the clock is low and reset is released,
  and reset pulls it low;
- node B is precharged high by A low, and is discharged on the clock's rising
  edge when A is high.

B low means the flop is set. An edge that arrives while reset is high is not
counted, and A can only re-arm after the clock has gone low again, so a
clock that is still high when reset ends does not set the flop a second time.

The reset gate is one OAI, ``rst = not((bu or bd) and pfd_en)``, driving both
flops directly. Its series pull-up is split into two mirrored stacks so that
neither input sits nearer the output, which removed an up/down width
difference at zero phase error. Holding ``pfd_en`` low keeps ``rst`` high, so
both flops stay reset and up and dn stay low.

The outputs come from B through three inverters to ``up`` and through an
inverter, an always-on pass gate and an inverter to ``upb``, so the true and
complement edges leave together (the pump uses both polarities).

Results
-------

From ``benches/pfd.sp``, run with ``signoff sim dev/pfd.toml pfd --corner
CORNER``. The reset pulse is taken as the width of the up and dn pulses at
zero phase error, which is what the pump sees. The clocks come from 50 ohm
sources with 100 ps edges through a reference buffer each, and the outputs
drive the charge pump.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - reset_ps (up and dn width at zero error)
     - 193.3
     - 241.5
     - 158.8
   * - reset node high time (ps)
     - 155.0
     - 196.6
     - 124.4
   * - up minus dn at zero error (ps)
     - 0.04
     - 0.05
     - 0.02
   * - up minus dn, ref leading 20 ps (ps)
     - 22.27
     - 22.36
     - 22.15
   * - up minus dn, ref lagging 20 ps (ps)
     - -22.23
     - -22.30
     - -22.13
   * - up to upb edge skew (ps)
     - 0.62
     - 3.49
     - -3.24
   * - reference buffer delay (ps)
     - 84.6
     - 104.1
     - 68.6
   * - largest up or dn with pfd_en low (V)
     - 1.1e-5
     - 1.3e-5
     - 1.1e-5

The 20 ps cases give 22.2 ps of width difference, about 11 % more than the
phase error, with no dead zone. The pump's gain figure should take the pulse
charge from the pump bench rather than assume a unit PFD gain.

Failures fixed
--------------

- The first reset path (OAI and four inverters of L = 0.3 um) gave 450 ps
  pulses. We dropped the inverter chain and let the OAI drive both flops,
  then set the pulse with the size of the precharge PMOS (``MPB``), which the
  width follows closely (1.5 um gave 238 ps, 2 um 207 ps, 2.3 um 195 ps at
  tt). The range over corners is about 160 to 243 ps, so the margin to the
  150 and 250 ps limits is about 10 ps at each end.
- With one series stack in the OAI pull-up, up was 2.5 ps wider than dn at
  zero phase error. Mirroring the stack removed it (0.01 ps at tt).
- The complement output through an inverter and a minimum pass gate lagged
  the true output by 25 ps. Doubling the pass gate and the inverter ahead of
  it brought the skew under 1 ps at tt.
- An early pump whose up and upb inputs carried larger gates than dn and dnb
  made the up pulse 23 ps narrower than dn at zero phase error, and left only
  2 ps of difference for a 20 ps lead. The pump now presents equal gates on
  up and dn and on upb and dnb, and the PFD bench runs with the pump as its
  load to catch this.
