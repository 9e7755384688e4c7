Charge pump and loop filter
===========================

Design
------

The pump steers two cascoded current sources. The up source (32 units of
48/1 PMOS under 48/0.3 cascodes) and the down sink (32 units of 16/1 NMOS
under 8/0.3 cascodes) always run. A pair of switches at each cascode drain
sends the current either to vtune or to vrep, a node that the replica
amplifier holds at vtune. The up switches are 60/0.35 pfet_01v8_lvt and the
down switches 24/0.15 nfet_01v8_lvt. The low threshold lets the up switch
conduct with vtune at 0.4 V and the down switch with vtune at 1.3 V.

Both sources mirror one PMOS reference unit, which carries the trimmed copy
of icp. A second PMOS unit feeds the NMOS reference, so the up and down
currents differ only by the mirrors' drain voltages. Low-voltage cascode
mirrors hold those equal, and the cascode biases (vcasp, vcasn) come from
small diodes fed by icp and by a third PMOS unit. There is no loop in the
bias, so it needs no start-up.

The PFD runs from vdig, so up, upb, dn and dnb arrive with a 1.5 V swing.
Each passes the same two inverters on vdd (1/2 then 2/4 um), so that all four
cross to vdd at one threshold, and then one NAND or NOR and three inverters
per switch as before. Hold forces both currents onto vrep through the same
gates. The down switch's predriver NMOS (2.9 um) sets the static offset at
vmid to zero at tt.

Trim
----

The 5-bit code multiplies the current by close to 1.0284 a step, from 0.65 at
code 0 to 1.55 at code 31 (564 uA at code 15 at tt).

.. list-table::
   :header-rows: 1

   * - Bits
     - How
     - Factor
   * - trim2 to trim0
     - DAC of 32 fixed and 1, 2 and 4 switched units of 2/1 NMOS, from icp
       into the PMOS reference
     - (32 + k) / 32, linear, close to 1.0284 to the power k over k = 0 to 7
   * - trim3
     - a segment of the icp diode is switched out
     - 1.0284 to the power 8, exact
   * - trim4
     - a segment of the PMOS reference diode is switched out
     - 1.0284 to the power 16, exact

A plain binary DAC would give steps from 1.9 to 4.5 %. The split code keeps
every step between about 2.4 and 3.4 % at every corner.

Replica amplifier and hold
--------------------------

The amplifier has an NMOS and a PMOS lvt input pair, so that one of them
works anywhere in 0.4 to 1.3 V. Both fold into one cascode stage (PMOS top
sources of 30 uA, NMOS low-voltage cascode mirror), which drives a PMOS
common-source output with a 100 uA NMOS sink, compensated by 0.5 pF Miller
capacitance. vrep carries 1 pF of MIM to hold it through the switching edges.
The amplifier runs from ib_amp (20 uA into its own diode).

In pumping mode (hold = 00) the amplifier input follows vtune through a
transmission gate and its output is vrep. In hold (01, 10, 11) the input is
switched to vmid, vcal_lo or vcal_hi, vrep is tied to vtune by a 10/20 um
transmission gate, and both pump currents are parked on vrep, so the
amplifier drives the filter as a follower. The references see only gate
capacitance and a switch.

Results
-------

From ``benches/pump.py`` (``signoff sim signoff/pll.toml pump --corner
CORNER``), schematic, commit b247ad6. The bandgap and bias cells set icp (trim
15), ib_amp and the references at the corner, vdig comes from the regulator
cell with the top level's bleed resistors, reference and feedback come from
50 ohm sources with 100 ps edges through their own reference buffers, and
the PFD drives the pump, whose output goes into a source on vtune. The run
starts 40 ns before the first edge, as the loop bench does. Icp is the mean
of the up and down DC currents at vmid in the same run. The static offset is
the net charge of the last two of four aligned cycles over Icp, positive for
net down charge. The charge gain is (Q(skew) - Q(0)) / (Icp * skew) from the
second of two cycles at each skew, fb late for a positive skew, at vmid.
Power is the pump's own supply with its bias currents.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Row
   * - Icp at trim 15, mean of up and down at vmid (uA)
     - 564.5
     - 487.9
     - 663.7
     -
   * - worst up/down mismatch over 0.40 to 1.30 V (%)
     - -0.79
     - -1.09
     - +1.05
     -
   * - leakage, idle, worst over the window (nA)
     - 0.007
     - 0.009
     - 0.008
     - at most 1
   * - static offset at 0.40 V (ps)
     - +4.36
     - +7.05
     - +0.81
     -
   * - at 0.625 V
     - +7.48
     - +9.14
     - +0.18
     -
   * - at 0.85 V
     - -0.72
     - -2.03
     - -5.71
     -
   * - at 1.075 V
     - -10.49
     - -13.24
     - -15.84
     -
   * - at 1.30 V
     - -15.56
     - -17.31
     - -20.18
     -
   * - static_offset_ps, worst magnitude
     - 15.56
     - 17.31
     - 20.18
     - at most 1.5 (pending)
   * - charge gain at +100, +50, +20 ps
     - 1.259, 1.304, 1.315
     - 1.333, 1.355, 1.368
     - 1.171, 1.260, 1.323
     -
   * - charge gain at -20, -50, -100 ps
     - 1.687, 1.480, 1.313
     - 1.767, 1.562, 1.390
     - 1.520, 1.374, 1.230
     -
   * - charge_gain_min
     - 1.259
     - 1.333
     - 1.171
     - at least 0.98
   * - charge_gain_max
     - 1.687
     - 1.767
     - 1.520
     - at most 1.02 (pending)
   * - reset_ps (PFD)
     - 214.5
     - 247.6
     - 179.5
     -
   * - power_mw
     - 1.92
     - 1.64
     - 2.24
     - 3.5 at tt
   * - CPU time, one corner
     - 3.5 min
     -
     -
     -

The ss current is 14 % and the ff current 18 % off tt because icp follows
the bandgap over a res_high_po resistor; the loop's gain trim takes this up.
The mismatch at ss (1.09 % at 1.30 V) is still just over the 1 % aim: the
down current rises and the up current falls with vtune through the cascodes'
output resistance, and longer cascodes traded ss against ff.
The trim steps, hold settling and hold errors were last measured with the
PFD on vdd at 800 uA (``benches/cp.sp`` and ``benches/cp_hold.sp``): trim 0.65 to
1.55 times in 2.4 to 3.4 % steps, hold settling 1.0 to 1.3 us and hold
errors under 0.3 mV at every corner. The input buffers and the predriver do
not touch the current, trim or hold paths.

With these cells the whole loop on transistors (``signoff sim
signoff/pll.toml cycles --corner tt``, schematic cells with the extracted
core, commit b247ad6) locks in band 3 at vtune 0.923 V, divides by 20 and
corrects a 20 ps offset with the right sign: starts of +19.8 and -20.5 ps end
at +2.24 and -4.04 ps ten cycles later, with vdig at 1.502 V.

The filter cell measures R1 = 4198, 4890 and 3513 ohm and C1 + C2 = 69.8,
78.4 and 61.7 pF at tt, ss and ff, from a DC and a 2 kHz AC run of the drawn
devices.

Why the rows are not met
------------------------

Two mechanisms set both figures, and neither is removed by the present
switches:

- The switch pairs' common nodes (pu2, nd2) follow vtune, so each switch
  turns off at a gate voltage that depends on vtune, and at the crossover both
  switches of a pair can be off for a time that depends on vtune. This is the
  slope of the static offset (about 20 ps over the window at every corner).
- During a skew only one side steers into vtune, so vrep carries the other
  side's whole current (560 uA for 100 ps moves its 1 pF by 56 mV), and the
  replica amplifier restores it only over microseconds. The common nodes then
  swing between vtune and vrep at later edges, and after each crossover they
  recover over 200 to 300 ps, longer than the 180 to 250 ps pulses. The charge
  per pulse is therefore not Icp times the width: from clean 220 ps pulses,
  100 ps more up width gives 1.04 to 1.17 times Icp * 100 ps and 200 ps more
  1.01 to 1.14 times, depending on the cycle before, which moves the charge
  by up to 15 fC.

The PFD adds 1.7 to 8 ps of width error over +-100 ps (see the PFD note).

Pump trials
-----------

Each trial ran in a copy of the pump bench with vdig from a 2 ohm source,
icp from an ideal 17.5 uA source and the PFD on vdig, at tt. Charges are per
cycle into vtune.

.. list-table::
   :header-rows: 1

   * - Trial
     - Result
     - Why it failed
   * - switched cascodes: the switch pair replaced by two cascodes per side
       (128/0.15 PMOS, 48/0.25 NMOS) whose gates swing between vcasp or vcasn
       and the rail, so the switch nodes sit at fixed voltages
     - DC 559 to 565 uA over the window, mismatch within 1.4 % at ss; aligned
       150 ps pulses leave 0.0 fC; 100 ps more up width gives 127 fC against
       56 fC
     - the drivers to the mid-supply rails had only 0.5 V of overdrive and
       took 100 to 300 ps, both cascodes were off at the crossover, and the
       sources' drains (about 0.7 pF) then needed about 100 ps to recover
   * - the same with delayed turn-off (series off devices on a delayed copy)
       and wide lvt pull-downs to vcasp
     - 100 ps more width gives 116 fC
     - the drivers' own edges kicked the cascode gates past the rails through
       their overlap capacitance, and pu1 fell 0.25 V with both cascodes on
   * - the same with 10 pF MIM on the sources' drains
     - 300 fC for 100 ps of skew
     - the charge lost at a crossover returns only after the pulse
   * - present switches with delayed turn-off, so that both switches of a
       pair are on at every crossover
     - offset +11.6 ps at 0.40 V and +13.5 ps at 1.30 V but +36 ps at vmid;
       aligned charge drifts from -10 to -29 fC after skewed cycles
     - with both switches on, vtune and vrep are joined through the common
       node, and vrep sags after every skew
   * - vrep capacitor 1 pF to 10 pF
     - cycle memory gone, gain still 1.28 between 150 and 250 ps pulses
     - the common nodes' recovery remains
   * - equal buffers at the four inputs (design)
     - offset at vmid +36 to +7 ps, width error at 100 ps 3.4 to 1.5 ps
     - kept; the down predriver then set vmid to -0.7 ps in the pump bench

The switched cascodes were then given working drivers and taken through the
pump bench at every corner (schematic, cell as drawn at the time, not
committed). Each cascode gate has a tapered chain (4/8, 8/16, 16/32 um), a
turn-on device to its rail (32 um lvt NMOS to vcasp, or a 32 um PMOS with a
16 um lvt NMOS beside it to vcasn) and a turn-off through two series devices,
one of them driven by a copy delayed by two small inverters, so the incoming
cascode is on before the outgoing one turns off. vcasp and vcasn carry
10 pF each and six times the bias current. From clean 220 ps pulses at tt it
gave 1.04, 1.00 and 0.99 times Icp * skew for +100, +200 and -100 ps, with
2 fC of memory.

.. list-table::
   :header-rows: 1

   * - Switched cascodes, pump bench
     - tt
     - ss
     - ff
   * - static offset at 0.40, 0.625, 0.85, 1.075, 1.30 V (ps)
     - -2.0, -1.7, -2.6, -4.8, -15.7
     - -11.1, -10.7, -12.3, -15.9, -35.1
     - -13.8, -12.4, -11.6, -12.2, -15.5
   * - charge gain, smallest and largest
     - 1.105, 1.574
     - 1.222, 1.683
     - 0.970, 1.528
   * - worst up/down mismatch (%)
     - -1.64
     - -2.25
     - -1.22
   * - power_mw
     - 2.23
     - 1.90
     - 2.63

The offset is flat within 3 ps from 0.40 to 1.075 V at tt, but it moves by
10 ps between corners, falls at 1.30 V (at ss, where vdd is 1.71 V, to
-35 ps), and the DC mismatch at ss doubles, so the switches above stayed in
the design. Two things remain from this trial. The rails must also reach
1.30 V at ss, which the 0.15 um up cascodes with 0.25 V across the sources
do not. At +-20 ps the gain is set by the PFD: with vdig from the regulator
its width error is 2.7 ps at 20 ps of skew (13 %), and the pump adds about
5 fC at the onset of a skew. An offset servo (a replica PFD fed one edge on
both inputs and a replica pump into a capacitor held at vtune, trimming a
small current in both pumps) is still needed for the corner shifts.

Earlier work
------------

Twenty-two trials of switch widths, driver stages, gate loads and
capacitance on the common nodes, run with the PFD on vdd at 800 uA, moved
the offset curve but not its slope by more than half; capacitance on the
common nodes was the strongest lever (up to 40 ps at 1.30 V). The best of
them (no gate loads on the down switches) halved the slope at tt and ff but
raised the offset at vmid, so it was not kept. The settling runs of that
time ended 15 to 23 ps below the model at the upper lock point, which the
charge gain above explains.

Failures fixed
--------------

- With the PFD on vdig the switch logic saw 1.5 V inputs, and the NAND (up)
  and NOR (dnb) first gates crossed at different points of the swing, which
  left +36 ps of static offset at vmid. Four equal buffers on vdd now take
  the inputs, and the down predriver was cut from 4.5 to 2.9 um.
- The first up switches were pfet_01v8 and could not carry the current at
  vtune 0.4 V; they are pfet_01v8_lvt (minimum L 0.35 um), and the down
  switches nfet_01v8_lvt for the same reason at 1.3 V.
- A plain 5-bit binary trim gave steps from 1.9 to 4.5 %; the split code gives
  2.4 to 3.4 %.
- The first replica amplifier summed two five-transistor stages into one node
  and left vrep 5 to 34 mV off vtune; the folded cascode holds it within
  0.6 mV.
- Switch drivers of one gate stage could not drive the 200 fF switch gates
  (offset 48 ps); three-stage chains fixed the drive.
- The first R1 took its contact resistance from the kit model's head term and
  measured 4290 ohm; the script now uses 310 ohm fitted at tt.
- Device names built from gate names clashed once ngspice folded their case,
  which stopped the first simulation; the inverters were renamed.
