Closing the loop
================

The loop was closed first with every block replaced by its bench-side
stand-in (benches/behavioural/blocks.spice), and the blocks were then put back
as transistors a few at a time. Each step is a run of the loop bench with
HOLM_BEHAVIOURAL naming the blocks that are still stand-ins. The bench finds
the band with the oscillator alone, fits the tuning voltage for 2.000 GHz from
three free runs of the whole deck, aligns the reference 50 ps from the
feedback edge, and then runs 40 reference cycles from a late and an early
start.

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

SWAP_TABLE
