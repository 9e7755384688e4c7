holm-tank datasheet
===================

holm-tank is a 2.000 GHz integer-N charge-pump PLL on SKY130 for the fixed
second LO of a double-conversion cable-tuner receiver. It runs from 1.8 V ±5 %
over −40 to 85 °C with a 100 MHz reference and a divide ratio of 20. The LC
oscillator has its own 1.5 V regulator, and its amplitude is held by a digital
loop that steps a 6-bit array of switched tail resistors.

Every figure below names the run that made it and its source. Schematic
figures come from ngspice on the xschem netlists of the leaf cells with
junction areas and estimated wire loads. No block is drawn yet, and the model
is not built yet, so no figure here comes from an extracted layout or from the
model.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - ref_in
     - input
     - 100 MHz reference, CMOS levels
   * - out_p, out_n
     - output
     - 2.000 GHz differential CML output, 200 fF per side
   * - pfd_en
     - input
     - enables the phase detector; low holds both flops reset
   * - hold1, hold0
     - input
     - pump hold: 00 pumps, 01 holds vtune at vmid, 10 at vcal_lo, 11 at vcal_hi
   * - trim4 to trim0
     - input
     - pump current trim
   * - band2 to band0
     - input
     - MIM bank code, band 0 is the fastest
   * - code5 to code0
     - input
     - tail resistor code from the amplitude loop
   * - target3 to target0
     - input
     - amplitude target, 0.40 V plus 50 mV a step
   * - ref_fast
     - input
     - bypasses the regulator reference filter during start-up
   * - amp_hi, amp_lo
     - output
     - amplitude comparators to the logic
   * - phase4 to phase0
     - output
     - Johnson divider phases to the logic
   * - vdd, vss
     - supply
     - 1.8 V and ground

Performance
-----------

PERFORMANCE_TABLE

Block figures
-------------

BLOCK_TABLE
