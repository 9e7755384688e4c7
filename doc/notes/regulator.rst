Regulator
=========

The regulator makes a 1.50 V rail from vdd through a PMOS pass device. Two
instances of the cell serve the loop: one makes vosc for the oscillator core
(about 5 mA), the other vdig for the reference buffer and the divider chain
(about 3 mA with its bleed, see below). A five-transistor error amplifier compares a
res_high_po divider tap with vref_reg and drives the pass gate. The gate pole
is dominant. Most of the output capacitance sits behind a small resistor, whose
zero restores the phase near crossover at light load.

Design
------

.. list-table::
   :header-rows: 1

   * - Part
     - Devices
     - Reason
   * - Tail
     - nfet_01v8 24/1 (12 fingers) on the 2/1 diode at ib_reg
     - 240 uA, for gm enough to keep 32 dB at 1 MHz at ss
   * - Input pair
     - nfet_01v8 72/0.5 (9 fingers), feedback on the diode side
     - the output rises when vosc rises
   * - Mirror load
     - pfet_01v8 160/0.5 (16 fingers)
     - the load node sits high enough to keep the pair saturated
   * - Pass device
     - pfet_01v8 16000/0.5 (1600 fingers)
     - saturated at 10 mA with 0.21 V across it at ss, gm/gds about 50
   * - Divider
     - 28 res_high_po units of 1.8 kohm, tap 5 units below vosc
     - vosc = 28/23 vref_reg = 1.500 V, 30 uA
   * - Output capacitor
     - 10 MIM units direct, and 160 MIM units with an nfet_01v8 capacitor
       (200 fingers of 20/20) behind 22 ohm (six 5.73/1 res_high_po)
     - about 1 nF in all, zero near 7 MHz
   * - Lead and gate capacitors
     - 3 MIM units across the upper divider, 8 from the gate to vdd
     - phase at 2 mA, gate tracking of vdd at high frequency

Every MIM unit is 30 by 30 um, 181 in all (about 0.16 mm2). The nfet
capacitor (0.08 mm2) and the pass array go under them in layout.

The divider ratio is set for the measured vbg of 1.232 V. The block ports table
gives the ratio as 1.25 for a 1.20 V reference, and both give 1.50 V at vosc.
The amplifier draws 0.24 mA from vdd and the divider 30 uA from vosc.

Testbench
---------

The regulator testbench runs the real bandgap and bias cells in front of the
regulator, with a resistor load of 750 or 150 ohm (2 or 10 mA). Every bias
output ends in a 2/1 diode-connected nfet_01v8. Supply rejection is vosc over an
AC source on vdd, through all three cells. The loop is broken in a copy of the
cell at the gate of the feedback input device, which is fed from the divider
tap through 1 MH and driven through 1 F. The start-up run ramps vdd over 2 us,
and ref_fast, driven through 1 kohm, stays high until 4 us.

dropout_ok is 1 when the pass device is saturated at 10 mA and vosc at 10 mA is
within 1 % of vosc at 2 mA.

Results
-------

Schematic, regulator testbench, at the three CI corners. The served loads
are 5 mA for vosc and 3 mA for vdig.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - vosc at 2 mA, 10 mA (V)
     - 1.50
     - 1.502, 1.500
     - 1.499, 1.496
     - 1.499, 1.497
   * - Phase margin at 2 mA, 10 mA (deg)
     - 45 at least
     - 46.8, 67.2
     - 47.5, 68.1
     - 46.4, 66.6
   * - Crossover at 2 mA, 10 mA (MHz)
     -
     - 6.8, 15.6
     - 5.7, 12.4
     - 8.1, 18.9
   * - PSRR at 1 MHz, vosc at 5 mA and vdig at 3 mA (dB)
     - 32 at least
     - 44.3, 45.0
     - 39.7, 40.4
     - 44.9, 45.9
   * - PSRR at 20 MHz, vosc at 5 mA and vdig at 3 mA (dB)
     - 20 at least
     - 22.9, 25.9
     - 20.6, 24.1
     - 23.3, 26.2
   * - PSRR at 1 MHz, 2 mA and 10 mA (dB)
     -
     - 45.0, 41.9
     - 40.5, 37.0
     - 46.4, 43.0
   * - PSRR at 20 MHz, 2 mA and 10 mA (dB)
     -
     - 28.4, 19.5
     - 26.7, 16.1
     - 28.7, 20.6
   * - Voltage across the pass device at 10 mA (V)
     -
     - 0.300
     - 0.214
     - 0.393
   * - dropout_ok
     - 1
     - 1
     - 1
     - 1
   * - vosc error when ref_fast is released (%)
     -
     - -0.04
     - 0.03
     - 0.00
   * - Start-up to 99 % of final vosc (us)
     -
     - 2.8
     - 2.2
     - 2.2

Every served load meets its rejection, with 0.6 dB to spare at 20 MHz for
vosc at ss. At 10 mA the rejection at 20 MHz is still short (16.1 dB at ss),
but neither rail draws that much. Above crossover the supply reaches the
output through the pass device's output conductance and its gate-to-drain
capacitance, which keeps the gate from following vdd exactly, and both flow
into the damped branch. The gate-to-vdd capacitance and the damping resistor
were traded against the phase margin at 2 mA (see below).

The vdig instance serves the reference buffer and the divider chain, which
draw about 0.7 mA. At 0.7 mA the phase margin is 33.8 deg at tt. In a loop
run that held vdig at 1.50 V through the operating point, vdig rose to 1.65 V
on release and took over 300 ns to come back. Three 1.8 kohm res_high_po units from vdig to vss in the top level
hold its load near 3 mA, inside the 2 to 10 mA that the cell is designed for,
at a cost of 4.5 mW.

At the crossings (run once, outside CI, with the earlier output network of
four gate capacitors and 26 ohm) the phase margin stays above 53 deg,
the rejection at 20 MHz above 23 dB at 2 mA and 15 dB at 10 mA, and the
rejection at 1 MHz above 39 dB, except at ss and -40 C. There the pass gate
falls to 0.53 V at 10 mA, the amplifier's output device leaves saturation, and
the rejection at 1 MHz drops to 27.4 dB (32.9 dB at 2 mA). A 24000 um pass
device fixed that case in an earlier version but cost 1 to 2 dB at 20 MHz at
the CI corners, so it was not taken.

The load in these runs is a resistor. Two transients stand in for the
oscillator. A 2 mA load step in 10 ns from 4 mA makes vosc dip 38, 44 and 32 mV
(tt, ss, ff) and settle within 1 mV of its old value. A 2 mA peak current at
4 GHz on a 5 mA load leaves 7 to 9 mV peak-to-peak on vosc, set by the direct
MIM units.

Failures and fixes
------------------

- A minimum-length pass device (2000/0.15) has gm/gds of about 7. The phase
  margin at 2 mA was 26 deg and the rejection at 20 MHz 12 dB. We moved to
  L 0.5, where gm/gds is 50 to 80.
- A pfet_01v8_lvt pass device would have left more gate drive, but its gm/gds
  at L 0.5 and L 1 was 3 to 15, so it was dropped.
- With L 0.5 the output pole at 2 mA sat below crossover. Most of the output
  capacitor was put behind a resistor, which gave 10 to 20 deg. A 64 ohm
  resistor with 290 pF of MIM left the rejection at 20 MHz at 17 dB (2 mA) and
  13 dB (10 mA), so an nfet capacitor was added behind 26 ohm.
- The first amplifier load (10/0.5) put the load node at 0.64 V, so the
  feedback input device was nearly out of saturation. The amplifier then turned
  supply ripple into about 20 mV/V at its input, and the rejection stayed at
  32 dB even at 10 kHz. Widening the load to 80/0.5 and then 160/0.5 fixed it.
- At ss the rejection at 20 MHz for vosc at 5 mA was 18.9 dB with four gate
  capacitors and 26 ohm of damping. Eight gate capacitors gave 19.6 dB and
  cost 2.7 deg at 2 mA. Seven damping resistors (19 ohm) then gave 21.5 dB
  but only 42.9 deg at 2 mA, and two more lead capacitors made it worse
  (41.8 deg). Six resistors (22 ohm) give 20.6 dB at 47.5 deg.
- At ss with 0.21 V across it, the pass device needed a wider gate (16000 um)
  to stay saturated with margin, and the amplifier tail went from 60 to 240 uA
  to keep the gain at 1 MHz.
- The start-up measure first looked for 0.99 of 1.50 V, which vosc never
  reached at ss when vbg was low, so the run failed. It is now taken relative
  to the final vosc.
