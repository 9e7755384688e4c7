Logic through the stock flow
============================

The whole logic (pll_logic, every file in rtl/ but the co-simulation wrapper)
goes through OpenROAD-flow-scripts on sky130hd by ``flow/run.sh``, with the
design's settings in ``flow/config.mk`` and a plain SDC in
``flow/constraint.sdc``: the 100 MHz reference on din[20] with 0.25 ns of
uncertainty, 2 ns of input and output delay on every other port, and a 5 %
derate on both early and late paths. The flow repairs timing at two corners,
both from the kit's Liberty:

.. list-table::
   :header-rows: 1

   * - Corner
     - Liberty
     - Why
   * - slow
     - ss, −40 °C, 1.60 V
     - the kit's nearest below the 1.71 V low supply; cold is the slower at low supply
   * - fast
     - ff, −40 °C, 1.95 V
     - the kit's nearest above the 1.89 V high supply

After the flow, OpenSTA reads the routed netlist and its extracted
parasitics with one corner loaded at a time, and ``benches/flow.py`` prints
the worst setup and hold slack over both, with the routing violations that
detailed routing leaves. The routed netlist then runs the logic's reset test
in Icarus with the kit's cell models (``FUNCTIONAL``, unit delays). ``make
flow`` runs the script alone.

Results
-------

From ``signoff sim signoff/pll.toml flow`` on commit 69f2a9e, after the
changes below. The clean-clone CI run on c677120 had printed +0.299 ns setup
and +0.094 ns hold with 0 violations, and the one on 55e67fb −0.464 ns setup.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - route_violations
     - 0
     - 0
   * - setup_slack_ns, worst (slow)
     - +0.518
     - ≥ 0
   * - hold_slack_ns, worst (fast)
     - +0.092
     - ≥ 0
   * - outputs unknown after reset, routed netlist
     - 0
     - 0 (own row)
   * - standard cells after synthesis
     - 2739, 25,249 um²
     -

The worst setup path at the slow corner runs in gain trim, from the
registered comparisons through the count of thresholds to trim (+0.518 ns).
The worst path of each other block is the lock detector's running sum
(+0.615 ns), band search's change magnitude (+0.796 ns) and the counter's
window (+1.110 ns), read by OpenSTA from the same routed netlist.

The flow takes about 9 minutes of wall time and 10 CPU minutes.

Failures on the way
-------------------

- **Setup −8.0 ns at the slow corner.** The frequency counter decoded the
  Gray count, scaled it by ten, added the phase step and then took the
  window's difference modulo 10,240, all in one cycle (18.4 ns). The reading
  is now registered. Every reading is delayed by one reference cycle alike,
  so the counts do not change. A second register, between the decode and the
  reading, broke the logic bench's stuck_10mhz_off case (lock dropped after
  4.9 windows instead of 2.9), so it was taken out again.
- **Setup −4.2 ns in band search.** The decision took the change of error
  between two bands, its magnitude and a comparison in one cycle. The error,
  the change and the last band's magnitude are now registered with the count,
  from the last error plus the target kept beside it, so no extra cycle is
  added. A first version with two more cycles per decision also broke
  stuck_10mhz_off, through the shift in window alignment.
- **Setup −1.9 ns in the lock detector and the counter's window.** The lock
  detector clamps the count's error with two comparisons against constants
  and keeps its six-bit arithmetic narrow. The counter keeps the window's
  start negated, and negated less the modulus, so that both candidate
  differences take one adder each.
- **Ripple carries of 12 ns.** With the platform's adder map, Yosys built
  every adder from the kit's full-adder cells, whose carry takes about 0.9 ns
  a bit at the slow corner. Without the map (ADDER_MAP_FILE empty, as the
  flow's own example design does) ABC builds the carries from gates, and the
  worst setup slack went from −2.0 to +0.37 ns.
- **Ten metal3 spacing violations that detailed routing could not clear.**
  The pins on the right edge sat beside the power grid's via stacks. The
  pins are now on the top and bottom edges only.
- **Setup −3.06 ns in the gain trim.** Its lock estimate, the 31 threshold
  comparisons and their count were in one cycle (CI run on 98cd143). With
  the estimate registered the flow read −0.64 ns, and with the comparisons
  registered too −0.46 ns, now in band search.
- **Setup −0.46 ns in band search.** The decision took the error's
  magnitude by a negate, a 14-bit comparison and the enables of about 40
  flops in one cycle. Synthesis built the comparison as a ripple of maj3
  cells at about 0.8 ns a bit at the slow corner. The magnitudes are now
  registered with the count, each picked from both signs of its difference,
  and the comparisons are registered a cycle later. Whole 14-bit comparisons
  in that cycle still missed by 0.91 ns at within_half (flow bench on
  7e08f19), so each comparison is registered in two halves of 7 bits, which
  the decision joins. Band search then closed, but the worst path moved to
  the gain trim's estimate at −1.64 ns, with band search's change magnitude
  at −1.02 ns and the counter's window at −0.42 ns (a517f60).
- **Every arithmetic path as slow as the deepest one.** ABC maps against the
  typical Liberty and gives up speed for area on any path shorter than the
  design's deepest cone. In the synthesized netlist of a517f60 the gain
  trim's estimate, its count of thresholds, the counter's window and band
  search's change magnitude all arrived at 4.1 to 4.4 ns at typical. The slow
  corner is about 2.4 times slower, so each sat near 10 ns there. The gain
  trim's difference and offset are now registered with the high count, so
  that the estimate's cycle holds one addition. The same paths then arrived
  at 3.5 to 3.7 ns at typical, and the routed logic met the slow corner at
  +0.518 ns (69f2a9e).
