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

The loop, cycles, vco and amplitude figures come from ``signoff run
signoff/pll.toml`` in a clean clone (benches loop, cycles, vco and amplitude),
on the schematic.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss
     - ff
     - Limit
     - Source
   * - Output frequency
     - 2.000 GHz
     - 2.000 GHz
     - 2.000 GHz
     -
     - schematic, loop bench
   * - Phase error 40 cycles after a 50 ps step, worse start
     - 4.74 ps
     - 5.13 ps
     - 3.22 ps
     - 10 ps
     - schematic, loop bench
   * - Divide ratio over the last ten cycles
     - 20
     - 20
     - 20
     - 20
     - schematic, loop bench
   * - Supply power, locked, output loaded
     - 19.97 mW
     -
     -
     - 36 mW
     - schematic, loop bench
   * - Lowest frequency of band 7
     - 1.857 GHz
     - 1.816 GHz
     - 1.899 GHz
     - 1.95 GHz at most
     - schematic, vco bench
   * - Highest frequency of band 0
     - 2.197 GHz
     - 2.183 GHz
     - 2.210 GHz
     - 2.05 GHz at least
     - schematic, vco bench
   * - Smallest band overlap
     - 41.0 %
     - 31.2 %
     - 47.4 %
     - 25 % at least
     - schematic, vco bench
   * - Smallest in-band range
     - 2.91 %
     - 2.77 %
     - 3.00 %
     - 2.5 % at least
     - schematic, vco bench
   * - Kvco at the lock point
     - 104.9 MHz/V
     - 124.3 MHz/V
     - 93.1 MHz/V
     -
     - schematic, vco bench
   * - Capacitance on vtune from the oscillating core
     - 0.76 pF
     - 0.91 pF
     - 0.78 pF
     -
     - schematic, vco bench
   * - Amplitude error at the 0.6 V target
     - +0.56 %
     - +3.4 %
     - −6.7 %
     - ±12 %
     - schematic with co-simulated aac_fsm, amplitude bench
   * - Amplitude error at the 0.4 V target
     - −6.4 %
     - +3.1 %
     - end stop, fail raised
     - ±12 %
     - schematic with co-simulated aac_fsm, amplitude bench
   * - Amplitude error at the 0.8 V target
     - −2.9 %
     - code 63, no start above it
     - −7.1 %
     - ±12 %
     - schematic with co-simulated aac_fsm, amplitude bench

Loop bandwidth, phase margin, random jitter, supply and reference spurs and
cold lock are the model's figures, and the model is not built yet. The jitter
figures will be estimates from .noise and the impulse sensitivity function.

Block figures
-------------

Block benches run at tt, ss and ff outside CI (``signoff sim`` on the
decks in ``benches/``), schematic. The notes in ``doc/notes`` give every
corner and the crossings.

.. list-table::
   :header-rows: 1

   * - Block
     - Figure at tt
     - Budget
   * - pfd
     - reset pulse 193 ps, no dead zone (±20 ps in gives ±22.2 ps out)
     - 150 to 250 ps
   * - cp
     - 796 µA, mismatch 0.69 % over 0.40 to 1.30 V (1.04 % at ss), trim 0.654 to 1.554, static offset 0.95 ps at vmid, 2.45 mW
     - 1 % mismatch, 2 ps offset, 3.5 mW
   * - filter
     - R1 3.37 kΩ, C1 85 pF, C2 4.16 pF (with 0.84 pF of varactor and wiring)
     - crossover 2.5 MHz, zero fc/4.5, pole 4 fc
   * - bandgap
     - 1.232 V, 2.4 mV drift from −40 to 85 °C, 0.09 mW
     - 0.3 mW
   * - bias
     - icp 25.0 µA, 20.1 µA outputs, vmid 0.849 V, vcal 0.599 and 1.099 V, vref_reg pole 20 kHz, 0.54 mW with the bandgap
     -
   * - regulator
     - 1.500 V at 2 to 10 mA, phase margin 55 to 72 °, rejection 42 to 46 dB at 1 MHz and 18.8 to 26.4 dB at 20 MHz
     - 45 °, 32 dB and 20 dB
   * - vco_core
     - 9.7 mW from vdd through the regulator at code 32, code step 2.6 % of amplitude and −0.11 MHz
     - 3.5 % and 0.2 MHz a step
   * - div2, c2c, div10
     - ratio 20 from 1.75 to 2.3 GHz at 0.35 V differential peak, duty 49.5 %, 1.3 mW
     - 45 to 55 %, 5 mW
   * - outbuf
     - 0.55 V differential peak into 200 fF per side at 2.05 GHz, 3.2 mA, 5.75 mW
     - 0.4 V, 4 mA, 8 mW
