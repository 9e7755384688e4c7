Output buffer
=============

The output buffer is a single CML stage driven straight from the tank. An
nfet_01v8 pair (24 um each, six fingers) steers a mirrored tail of 165 fingers,
each a copy of the 2/0.5 diode at ib_out, into 270 ohm res_high_po loads, and
each output drives 200 fF. The pair's gates sit at the tank's 1.5 V common
mode, which leaves the tail about 0.47 V.

We left out the predriver. Driven straight from the tank at the lowest
calibrated amplitude, the pair already gives 0.47 V at its worst crossing, so
a predriver would only take load off the tank. The cost is about 43 fF per side
on the tank, which the oscillator's band plan must carry. If that is too much, a
predriver within the 2.2 mW left in the budget can be added later.

Results
-------

The testbench drives a differential sine of 0.35 V peak (the lowest calibrated
amplitude) at 2.05 GHz through 100 ohm per side, with 200 fF on each output.
The bias current comes from an ideal source standing in for the bias cell.
Figures are from the schematic with estimated wire loads, measured from 6 to
12 ns.

.. list-table::
   :header-rows: 1

   * - Corner
     - out_vpk (V)
     - Output stage (mA)
     - Power (mW)
     - Input capacitance (fF)
   * - tt
     - 0.550
     - 3.17
     - 5.75
     - 43.2
   * - ss
     - 0.544
     - 3.22
     - 5.54
     - 42.0
   * - ff
     - 0.561
     - 3.10
     - 5.90
     - 45.0
   * - ss, -40 C
     - 0.618
     - 3.23
     - 5.56
     - 43.8
   * - ff, 85 C, 1.71 V
     - 0.472
     - 3.13
     - 5.38
     - 42.6
   * - ss, res and cap low
     - 0.471
     - 3.23
     - 5.55
     - 41.5
   * - ff, res and cap high
     - 0.653
     - 3.09
     - 5.89
     - 45.8

The lowest swing comes with low resistance. Note that the stage current was
simulated with a fixed 20 uA at ib_out. A constant-gm bias raises its current
at low resistance, which helps the swing but eats into the 4 mA limit, so the
stage current must be checked again with the bias cell in place.

Design failures
---------------

- The first cut used a tail of 10 um fingers for a nominal 3.6 mA and drew
  4.1 mA, over the 4 mA limit. A 10 um finger has a lower threshold than the
  diode's 2 um finger and carried 18 % more per unit width. The tail is now
  built of exact copies of the diode finger, and the spread over all seven
  corners and crossings fell to 3.09 to 3.23 mA.
