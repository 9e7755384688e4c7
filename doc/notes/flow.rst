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

From ``signoff sim signoff/pll.toml flow`` after the changes below (commit
250c01b's logic). The clean-clone CI run on c677120, after the counter's
window start was written in one place, printed +0.299 ns setup and +0.094 ns
hold with 0 violations.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - route_violations
     - 0
     - 0
   * - setup_slack_ns, worst (slow)
     - +0.373
     - ≥ 0
   * - hold_slack_ns, worst (fast)
     - +0.097
     - ≥ 0
   * - outputs unknown after reset, routed netlist
     - 0
     - 0 (own row)
   * - standard cells after synthesis
     - 2318, 21,145 um²
     -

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
