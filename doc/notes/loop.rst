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
