Charge pump
===========

Design
------

The pump switches its current units at their sources, so that no switched
node follows vtune:

- up: a PMOS switch from vdd (64/0.2, 8 fingers) feeds the source of the
  PMOS current unit (32 units of 12/0.25, gate at vbp), whose drain passes a
  PMOS cascode (32 units of 12/0.15, gate at vcasp) to vtune;
- down: the mirror image, an NMOS switch to vss (24/0.15, 8 fingers), the
  NMOS unit (32 units of 4/0.25, gate at vbn) and an NMOS cascode (32 units
  of 4/0.15, gate at vcasn).

Only the cascodes' drains touch vtune and their gates are fixed, so the
charge each edge moves does not depend on vtune while the cascodes stay
saturated. The units are short (L = 0.25 um) because a switched source
moves the unit's whole channel charge through its gate at every edge: with
the former 48/1 units the gate charge was about 16 times larger.

Each side has a dummy of the same devices whose switch is driven by the
complementary chain (gup_rep, gdn_rep), so that the dummy turns off as the
main unit turns on. Its gate charge cancels most of the main unit's kick on
vbp and vbn, and its current goes to the other rail. The bias nodes carry
MOS decoupling (17 pF on vbp and vbn, 8 pF on vcasp and vcasn). With 1.7 pF
instead the charge gain fell to 0.82 at +20 ps.

A PMOS gate of 8/5.3 um on the down source node (ns, about 0.29 pF)
balances the charge the larger up source nodes return after each pulse. Gate
oxide follows the fet corner as the up node's gates and junctions do, where
the former MIM capacitor moved with the cap corner (see Balance over
corners).

Both sources mirror one PMOS reference unit, which carries the trimmed copy
of icp through an always-on 1/32 copy of the up switch (the trim4 segment
has its own), and a fourth PMOS unit
feeds the vcasn diode. vbn is not mirrored: it comes from the current
matching loop.

Current-matching loop
---------------------

A replica of one eighth of each side (4 units, switches always on) runs
from vdd to vss, and the junction of its up and down halves (vx) is tied to
vrep through a 5 kohm res_high_po, so that the node's pole stays far above
the loop's crossover. A second folded-cascode amplifier with NMOS and PMOS
lvt pairs (a copy of the replica amplifier's input stage) compares vx with
vtune and drives vbn, which is shared by the replica and the main down
units. The loop therefore sets the down current equal to the up current at
the present vtune. The 17 pF on vbn is its dominant pole.

The switch finger widths must match between the replica and the main path:
with 6 um fingers in the main down switch against 3 um in the replica, the
up and down currents differed by 4.0 % at ff. With 3 um fingers in both,
the DC mismatch was +0.12, -0.42 and +0.62 % at tt, ss and ff, from the
32-finger units' ratio to the replica. With the main units and switches
drawn as eight copies of the replica's devices it is at most 0.11, 0.10 and
0.12 %, largest at 0.40 V.

Drive
-----

The PFD runs from vdig, so up, upb, dn and dnb arrive with a 1.5 V swing.
Each passes the same two inverters on vdd (1/2 then 2/4 um), so that all four
cross to vdd at one threshold, and then one NAND or NOR and two inverters
per switch. The up switch takes NAND(up, run), the down switch NOR(dnb,
hold), and the dummies the complementary gates from upb and dn. In hold both
main switches are off and both dummies on.

Trim
----

The 5-bit code multiplies the current by close to 1.0284 a step, from 0.65 at
code 0 to 1.55 at code 31 (575 uA at code 15 at tt).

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

The replica amplifier is unchanged. It has an NMOS and a PMOS lvt input
pair, so that one of them works anywhere in 0.4 to 1.3 V. Both fold into one
cascode stage (PMOS top sources of 30 uA, NMOS low-voltage cascode mirror),
which drives a PMOS common-source output with a 100 uA NMOS sink,
compensated by 0.5 pF Miller capacitance, with 1 pF of MIM on vrep. It runs
from ib_amp (20 uA into its own diode).

In pumping mode (hold = 00) the amplifier input follows vtune through a
transmission gate and its output vrep holds the far end of the replica's
resistor. In hold (01, 10, 11) the input is switched to vmid, vcal_lo or
vcal_hi, vrep is tied to vtune by a 10/20 um transmission gate, and both main
sources are off, so the amplifier drives the filter as a follower.

The loop filter has a note of its own.

Results
-------

From ``benches/pump.py`` (``signoff sim signoff/pll.toml pump --corner
CORNER``), schematic, commit 71ac4cb. The bench finds band, tail code and
trim as the loop bench does, with the loop bench's own decks: the bias
point, the core alone for the band and the code sweep, then the whole loop
settled at vmid and held at vcal_lo and vcal_hi, from whose frequencies the
logic's trim follows. It measures the core's share of the vtune capacitance
in its own run at vmid. The PFD and pump runs are the model bench's PFD
deck: reference and feedback from 50 ohm sources with 100 ps edges through
their own reference buffers on vdig (regulator cell with the top level's
bleed resistors), the top level's wire loads, and the pump into the filter
cell with the core's share and the route on vtune, held at each level
through 10 Mohm. The bias is held at the cells' operating point. The pump
has its own supply source, so that its power is read alone.

- Static offset: 32 aligned cycles at each of 0.40, 0.625, 0.85, 1.075 and
  1.30 V (40 up to 27268cf; read at cycle 32 in the clean-clone CI on
  27268cf, the last four moved by at most 0.031, 0.061 and 0.040 ps at tt,
  ss and ff, at 0.40 V, and lay within 0.04 ps of the reading at cycle 40;
  at cycle 28 the ss run at 0.40 V moved 0.17 ps). A cycle's offset is its phase error at the PFD's inputs less its
  net charge over Icp, positive for net down charge. The figure is the mean
  of the last 4 cycles, and its movement is that mean less the mean of the 4
  cycles before.
- Charge gain: the 0.85 V run goes on after its 32 aligned cycles with
  +100, -100, +50, -50, +20 and -20 ps (fb late for a positive skew), each
  held for 14 cycles. Each skew's gain is (Q - Q0) / (Icp (e - e0)) over its
  last 3 cycles, against the last 4 aligned cycles, and its movement is set
  against the 3 cycles before. The rows take the smallest and largest of the
  six. The least-squares slope of charge against phase error over all read
  cycles and its standard error are printed beside them.
- Icp is the mean of the up and down DC currents at vmid at the same trim.
- The bench fails when a reading still moves by more than a tenth of its
  row's limit: 0.15 ps for the offset, 0.002 for a gain.

The largest step is 10 ps, as in the model bench. A 20-cycle run at 0.40 V
at tt with a 1 ps largest step read every cycle's offset within 0.035 ps of
the 10 ps run (and the reset within 0.9 ps), for 6.3 CPU minutes against
about 1.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Row
   * - band, tail code, trim
     - 3, 26, 14
     - 1, 37, 13
     - 6, 15, 16
     -
   * - Kvco as the logic counts it (MHz/V)
     - 99.26
     - 101.25
     - 94.37
     -
   * - core's vtune capacitance at vmid (pF)
     - 3.208
     - 3.364
     - 3.094
     -
   * - Icp at the trim, mean of up and down at vmid (uA)
     - 566.7
     - 481.5
     - 696.3
     -
   * - up/down mismatch, worst over the window (%)
     - +0.12
     - -0.42
     - +0.61
     -
   * - leakage, idle, worst over the window (nA)
     - 0.011
     - 0.091
     - 0.010
     - at most 1
   * - static offset at 0.40, 0.625, 0.85 V (ps)
     - +2.72, +1.67, +0.34
     - +1.84, +1.75, +0.62
     - +4.09, +2.21, +0.21
     -
   * - at 1.075, 1.30 V (ps)
     - -0.64, +0.28
     - -0.31, +5.94
     - -1.22, -1.65
     -
   * - static_offset_ps, worst magnitude
     - 2.72
     - 5.94
     - 4.09
     - at most 1.5
   * - largest movement of the offset (ps)
     - 0.004
     - 0.013
     - 0.012
     - at most 0.15
   * - charge gain at +100, +50, +20 ps
     - 0.994, 1.000, 0.988
     - 1.006, 1.011, 1.014
     - 0.966, 0.971, 0.965
     -
   * - charge gain at -20, -50, -100 ps
     - 1.001, 0.997, 0.988
     - 1.008, 1.005, 0.998
     - 0.971, 0.958, 0.954
     -
   * - charge_gain_min, charge_gain_max
     - 0.988, 1.001
     - 0.998, 1.014
     - 0.954, 0.971
     - at least 0.98, at most 1.02
   * - largest movement of a gain
     - 0.0012
     - 0.0013
     - 0.0014
     - at most 0.002
   * - least-squares slope, standard error
     - 0.9924, 0.0009
     - 1.0033, 0.0008
     - 0.9610, 0.0011
     -
   * - reset_ps (PFD)
     - 351.8
     - 411.9
     - 297.2
     -
   * - width error of the PFD over +-100 ps (ps)
     - 1.13
     - 1.12
     - 1.31
     -
   * - power_mw
     - 3.19
     - 2.65
     - 3.91
     - 3.5 at tt
   * - CPU and wall minutes, one corner (3 workers)
     - 12.3, 6.4
     - 12.2, 7.1
     - 14.0, 7.4
     -

Every reading is settled: the offsets move by at most 0.013 ps over their
last cycles, the gains by at most 0.0014. With 12 cycles a skew, a gain at
ss still moved by 0.0023 between cycles 4 to 6 and 7 to 9 of its skew, where
the charge rings over about three cycles, so the skews are held for 14.

The trim is the one the logic's arithmetic gives today on the whole loop's
two frequencies (1.968135 and 2.017704 GHz at tt, within 0.25 MHz of the
loop note's). The core alone, on its bench supply, read 1.9797 and
2.0303 GHz at tt and gave trim 14 too, but trim 15 at ff where the whole
loop gives 16.

Against the two-cycle bench at trim 15 into an ideal source (commit
0271573, 1.95, 3.89 and 2.95 ps worst), the settled offsets are larger at
0.40 V (+2.72, +1.84 and +4.09 ps) and at ss at 1.30 V (+5.94 ps). The
design review (R23) gives 2.22, 5.77 and 2.57 ps for 40 cycles into the
ideal source at trim 15. At ff trim 16 carries 2.4 % more current than
trim 15 and moved the offset at 0.40 V from +3.43 to +4.09 ps (the same
bench with the core alone's trim, commit 4e9a16e).

The held skews change the charge gain rows. Held for 14 cycles, tt and ss
lie within 0.988 to 1.014, where two cycles a skew read 0.966 to 1.067. At
ff every skew reads 0.954 to 0.971, a slope of 0.961 (see Why the rows are
not met).

The whole-loop cycles bench (``signoff sim signoff/pll.toml cycles --corner
tt``, every block on transistors, schematic, commit fa80c69) counts 20 with a
correction sign of +1 (band 3, trim 15, lock at vtune 0.923 V, Kvco
100.2 MHz/V). Its late start goes from 19.77 to 12.08 ps and its early start
from -20.54 to -2.40 ps over the run (11.95 and -2.75 ps on commit 881683a).

The steering pump gave +4.4 to -15.6 ps and a charge gain of 1.26 to 1.69
at tt on the same bench (commit b247ad6).

The offset falls by 2.2 to 5.3 ps from 0.40 to 1.075 V at every corner,
and at ss it then rises by 6.3 ps to 1.30 V (see Why the rows are not met).

The held-skew gain is the PFD's width gain times the pump's. The PFD's up
less dn width grows 1.1 % (tt) and 1.3 % (ff) faster than the phase error
at 100 ps. The pump then delivers 0.981, about 0.99 and 0.949 of Icp times
that extra width at tt, ss and ff. Every pulse kicks the bias nodes by an
amount that grows with its width (vbp by about +4 mV a pulse on 17 pF, see
the trial cell below), so the longer pulse of a skew carries less than its
share of current. With four to eight times the decoupling on vbp, vcasp,
vbn and vcasn (trial 3 under Trials on the settled bench) the gain at ff
reads 0.996 to 1.017, and with half-width up cascodes it does not move.

``benches/cp.sp`` and ``benches/cp_hold.sp`` (icp and ib_amp from ideal
sources, 800 uA nominal, tt only, the cell of commit fa80c69) give trim 0.673
to 1.592 times in 2.49 to 3.13 % steps, a DC mismatch of 0.09 %, hold
settling of 1.45 us (1.0 to 1.3 us on the steering pump) and hold errors
under 0.17 mV. The trim DAC and the hold path are unchanged since, but
neither deck was rerun after the balance capacitor became a PMOS gate.

The filter cell measures R1 = 4198, 4890 and 3513 ohm and C1 + C2 = 69.8,
78.4 and 61.7 pF at tt, ss and ff, from a DC and a 2 kHz AC run of the drawn
devices.

Trials of the source-switched pump
----------------------------------

Each trial ran the pump bench's decks on a copy of the cell netlist at tt,
with the PFD, buffers, bias and regulator cells as in the bench.

.. list-table::
   :header-rows: 1

   * - Trial
     - Result
     - Why it failed or what it showed
   * - source switches, 1.7 pF on vbp and vbn, no dummy balance capacitor,
       reset 215 ps
     - offset -77.6 to -80.4 ps (flat), gain 0.99 to 1.26, aligned charge
       moving 4 ps between cycles
     - the unit's gate charge kicked vbp by up to 35 mV at each edge
   * - the same with 17 pF on vbp and vbn and 8 pF on the cascode gates
     - offset -77.9 to -85.1 ps, gain 1.10 to 1.32, cycle memory gone
     - the pump alone gave 1.02 to 1.06; the PFD's 215 ps pulses added 6 to
       14 % of width error
   * - no cascodes
     - offset -75.6 to -83.4 ps, gain 1.03 to 1.17, 3.48 mW
     - the same settling, less headroom margin, more power
   * - 0.17 and 0.27 pF MIM on ns
     - offset -28.8 to -32.2 ps, then +2.2 to -1.4 ps
     - balanced at tt; gain unchanged
   * - PFD reset stretched to 352 ps by two inverters
     - gain 0.999 to 1.028, PFD width error 3.1 ps
     - kept
   * - decoupling cut to a quarter
     - gain 0.82 to 1.15, aligned charge moving 4 ps
     - kicks return
   * - main down switch in 6 um fingers, replica in 3 um
     - DC mismatch -4.0 % at ff, -1.8 % at ss
     - the finger width changes the switch's drop; both now in 3 um fingers
   * - up switches at L = 0.15 um
     - idle leakage 1.47 nA at ss (85 C)
     - now L = 0.2 um, 0.09 nA
   * - one always-on switch for the reference unit and the trim4 segment
     - code 16 gave 14.5 % less current than code 15, trim up to 1.27
     - the main switch's drop grew 1.57 times, the reference's did not; the
       segment has its own switch

Offset servo, netlist trials
----------------------------

We tried an offset servo as devices added to the cell's netlist, not yet in
the schematic. A replica of one quarter of the pump is driven from the up
signal alone (its up switch from up_v, its down switch from upb_v), so that
its two sides always see aligned edges, and its output node vs has no source.
A copy of the matching amplifier's input stage compares vs with vtune and
sets the gate vk of the PMOS correction units through a diode-connected PMOS
that a fixed NMOS sink on vbn feeds. Four correction units of each polarity go
into vtune and one into vs, switched at their sources by NAND(up_v, dn_v,
run), so that they act only during the reset overlap. vs integrates the
replica's net charge, so the loop settles where the replica leaves none, and
the main pump then carries four times the replica's correction.

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
   * - replica pump
     - 8 up units (switch 16/0.2 in 8 um fingers, 96/0.25 and 96/0.15 in
       12 um fingers), 8 down units (32/0.15 and 32/0.25 in 4 um fingers,
       switch 6/0.15 in 3 um fingers), 5.97/5.97 um MIM on its down source
       node, junction areas a quarter of the main devices' own
   * - replica drivers
     - full-size copies of the main chains (NAND 3/3.75 from up_v, NOR
       1.5/7.5 from upb_v, then 6/12 or 2.9/12 and 24/48), gate-only dummies
       of 48/0.2 and 18/0.15 for the missing three quarters of the switch
       gates, and copies of the NAND on dn_v and of the NOR on dnb_v
   * - correction
     - per unit a PMOS switch 2/0.2, a PMOS 12/0.25 on vk, an NMOS 4/0.25 on
       vbn and an NMOS switch 0.75/0.15, with cascodes on vcasp and vcasn;
       four units into vtune, one into vs
   * - servo amplifier
     - NMOS and PMOS lvt pairs with a folded cascode, as the matching
       amplifier (20 uA tails), into a 3/0.25 PMOS diode with a 1/0.25 NMOS
       sink on vbn
   * - replica node
     - 100 fF of MIM, two diode-connected lvt PMOS to vtune for the
       operating point

Every trial ran the pump bench's static decks at 0.40 and 1.30 V for 10
cycles (two of them for 24) at tt, ss and ff. Offsets are in ps of each
corner's Icp, at the last cycle.

.. list-table::
   :header-rows: 1

   * - Trial
     - tt
     - ss
     - ff
     - What it showed
   * - correction off, vs held at vtune, main less four times the replica,
       quarter-size drivers (NAND 0.75/0.94, NOR 0.42/1.875)
     - +6.4, +6.3
     - -0.2, -0.4
     - +14.8, +14.3
     - flat in vtune and from cycle to cycle, but not over corners: the
       narrow driver devices fall in other model bins, and the replica's taps
       loaded up_v and dnb_v unequally
   * - the same with full-size driver copies and equal loads on up_v, upb_v,
       dn_v and dnb_v
     - +0.7, +0.6
     - 0.0, -0.2
     - +0.4, +0.5
     - the replica tracks the main pump over corners and vtune
   * - main pump in that cell, correction off
     - +17.2, +16.1
     - +29.7, +35.5
     - +8.5, +4.6
     - the doubled loads on up_v and dnb_v move the main pump by about +15
       ps, so Cns must be re-centred
   * - servo on, correction units without cascodes, no capacitor on vs
     - +6.2, +3.9
     - +5.9, +5.9
     - +7.0, +2.8
     - still moving; the correction units' drains sit at vtune in the main
       pump and at vs in the replica, 10 to 25 mV apart, and vs moves by tens
       of mV during the overlap
   * - servo on, cascoded correction units, 100 fF on vs, Cns 11/11 um and
       the replica's 5.4/5.4 um
     - +1.9 at 1.30 V (24 cycles)
     - +4.4 at 0.40 V (24 cycles)
     - +2.2, +1.2 (10 cycles)
     - settles after about 15 cycles; the residual is 2 to 4 ps more than the
       replica's tracking error
   * - the same with twice the servo gain (diode 1.5/0.25, sink 0.5/0.25)
       and 250 fF on vs, 24 cycles
     - +1.9, +1.4
     - +3.0 at 0.40 V
     - +1.0 at 0.40 V
     - settles after about 20 cycles with vs within 11 mV of vtune; at tt
       vs sits within 2 mV and still leaves +1.9 ps
   * - the cascoded servo with vk held at 0.72 V and vs held at vtune, main
       less four times the replica
     - +1.1, +1.1
     - +1.5, +1.2
     -
     - the correction path's ratio error is 1 to 3 % of a correction of
       about 40 ps
   * - the same with vs 26 mV below or above vtune, 0.40 V
     -
     - +1.6, -1.2 against vs at vtune
     -
     - the replica's offset moves by about 55 ps/V of its node voltage near
       0.40 V, where its down cascode runs out of headroom

The first pulse after the operating point leaves +200 to +260 ps of charge
at 0.40 V and -40 to -210 ps at 1.30 V in the main pump, and the same share in
the replica. The replica node moves by -170 mV at 0.40 V and +75 mV at
1.30 V, the amplifier saturates, and the main pump's offset swings to between
-56 and +58 ps for the next two to four cycles before the servo recovers.

A servo that the loop must not see (a time constant well above the loop's)
cannot settle in the pump bench, which reads cycles 3 and 4 of a run that
starts 40 ns before the first edge, nor in the cycles bench (10 cycles).
The first cut drew 3.48 mW at tt against the 3.5 mW row.

Still to do before the servo goes into the schematic:

- hold the replica node at vtune (integral action in the amplifier rather
  than on vs), because the settled servo leaves vs up to 26 mV off vtune and
  that alone is worth 1.6 ps at ss;
- limit the correction to about twice the needed range, so that the first
  pulse does not drive it to its limits;
- re-centre Cns and the replica's capacitor for the new loads, so that the
  servo corrects only the spread over corners and the path's 3 % ratio error
  stays under 0.5 ps;
- give the pump bench's static decks about 20 cycles, and decide how the
  short benches give the servo its start.

Balance over corners
--------------------

We split the aligned-edge charge into its parts with the pump bench's static
decks, run by hand on a copy of the cell netlist in which each cascode drain
reaches vtune through its own zero-volt source. Each side's charge is set
against its switch gate's pulse (gup_vt low, gdn_vt high, at vdd/2) times the
side's own DC current at that vtune. The figures are in ps of the corner's
current, down less up, at 0.40 and 1.30 V, from cycles 3 and 4.

.. list-table::
   :header-rows: 1

   * - Part
     - tt
     - ss
     - ff
   * - PFD pulse widths at vdig/2
     - -1.6
     - -1.5
     - -1.5
   * - switch gate pulse widths
     - +13.2
     - +7.7
     - +14.3
   * - DC mismatch over the gate pulse
     - -0.4, -0.2
     - +1.2, +1.6
     - -1.8, -1.7
   * - charge beyond the gate pulse (source and unit nodes)
     - -11.0, -14.3
     - +5.4, +7.1
     - -18.1, -22.7
   * - static offset
     - +1.57, -1.45
     - +14.93, +17.15
     - -6.31, -10.89

The PFD's widths do not move with process. The drive chains narrow the down
gate pulse against the up one by 5.5 ps at ss, which works against the
offset. The charge beyond the gate pulse moves by +19 ps at ss and -8 ps at
ff, about as much as the offset. The node swings hardly change (ns 0.25, 0.27
and 0.23 V, ps 0.41, 0.41 and 0.40 V at tt, ss and ff), but the MIM capacitor
on ns measures 300, 340 and 263 fF (1 MHz AC at 0.13 V). The sign-off
corners pair ss with the high cap corner and ff with the low one, while the
up node's charge sits in PMOS gates and junctions that follow the fet corner.
A pfet_01v8 gate of 36 um2 in inversion measures 269, 265 and 272 fF.

.. list-table::
   :header-rows: 1

   * - Trial
     - tt
     - ss
     - ff
     - What it showed
   * - an ideal 300 fF capacitor in place of the MIM, 0.40 and 1.30 V
     - +1.54, -1.48
     - +2.20, +4.24
     - +1.47, -2.82
     - the MIM's cap corner is 12.8 of the 16.0 ps move at ss and 7.9 of
       the 8.7 ps at ff
   * - a PMOS gate of 8/5 um on ns (source, drain and body on vdd), 0.40,
       0.85 and 1.30 V
     - -2.83, -5.59, -5.94
     - -3.46, -6.04, -1.52
     - -2.18, -4.60, -6.59
     - the corners agree within 1.5 ps at 0.40 and 0.85 V, with about
       4.5 ps too little down charge; ss steps up at 1.30 V
   * - the same at 8/5.3 um
     - +1.59, -1.13, -1.42
     -
     -
     - centred as the MIM was at tt; taken into the cell
   * - equal ideal pulses at the four pump inputs in place of the PFD
       (1.5 V, 60 ps edges, 350 ps), 8/5.3 um gate, 0.40 and 1.30 V
     - -32.9, -36.3
     - -30.5, -28.6
     - -36.5, -41.1
     - the down gate pulse comes out 23 to 26 ps shorter than the up one,
       against 8 to 14 ps longer from the PFD; with fixed edges the corners
       spread by 6 to 12 ps

The drive chains turn the shape of their input edges into about 35 ps of
offset, and their difference moves by 5.5 ps at ss. The PFD's own edges move
with them, so with the PFD the drive path and the source nodes' remaining
move (about +5 ps at ss, where ns swings 8 to 10 % further and ps does not)
largely cancel. The balance therefore still depends on the loads and edges of
up and dnb.

The pump bench on the cell with the 8/5.3 um gate (commit 3560a67) gives:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - static offset at 0.40, 0.625, 0.85 V (ps)
     - +1.61, -0.11, -1.13
     - +1.92, +0.47, -0.65
     - +1.28, -0.13, -1.10
   * - at 1.075, 1.30 V (ps)
     - -1.95, -1.38
     - -1.55, +3.89
     - -1.99, -2.95
   * - static_offset_ps, worst magnitude
     - 1.95
     - 3.89
     - 2.95
   * - charge_gain_min, charge_gain_max
     - 1.004, 1.029
     - 0.995, 1.041
     - 0.997, 1.048
   * - power_mw
     - 3.22
     - 2.72
     - 3.84

With the PMOS gate the centre over the five points is -0.55, +0.82 and
-0.98 ps at tt, ss and ff, against -0.2, +13.5 and -8.5 ps before. What is left is the offset's
shape over vtune, which the corners share (+1.3 to +1.9 ps at 0.40 V and
-1.6 to -2.0 ps at 1.075 V), the DC mismatch over the pulse (up to +1.6 ps at
ss and -1.8 ps at ff), and a step at 1.30 V at ss (+3.9 ps against -1.6 ps at
1.075 V; +5.4 ps in the MIM cell). The step is not start-up: 8-cycle decks
at ss read -0.2 ps at 0.85 V and +5.3 ps at 1.30 V at cycles 7 and 8. From
0.85 to 1.30 V at ss both DC currents fall by 1.1 %, because the up unit and
cascode share 0.41 V of headroom (pu1 reaches 1.48 V) and the matching loop
lowers vbn to follow. The up charge a pulse falls by 1.3 % with them, but the
down charge by only 0.4 %, so lowering vbn does not scale the charge that the
down nodes return. The charge gain is unchanged.

The cycles bench (``signoff sim signoff/pll.toml cycles --corner CORNER``,
whole loop on transistors, 10 cycles from both starts) shows the same move in
the whole loop. The ends of the late and early starts are:

.. list-table::
   :header-rows: 1

   * - Balance on ns
     - ss (lock at 1.080 V)
     - ff (lock at 0.969 V)
   * - 0.30 pF MIM (d3cc022)
     - +19.53, +18.53 ps
     - +3.99, +2.48 ps
   * - PMOS gate 8/5.3 um (3560a67)
     - +7.19, +6.04 ps
     - +10.99, +9.48 ps

Both starts end within 1.5 ps of each other, so these are close to the
loop's own offset. With the PMOS gate the whole loop still sits at +6.6 ps at
ss and +10.2 ps at ff, where the pump bench reads about -1.6 ps near both
lock points. So the whole loop adds about +8 to +12 ps that the pump bench
does not see, and at ff the MIM's -8 ps had hidden it.

With the PMOS gate in the cell the model bench at tt first stopped on a
false bias operating point (vmid 2.91 V, icp 4 pA) in the clean-clone run on
1e56005. The bias solve now starts the held-bias operating point from the
bias cells' own levels and rejects a point that leaves them (b89a864), and
the gate is back in the cell.

Longer up cascodes and replica copies, trial cell
-------------------------------------------------

We ran the pump bench's decks by hand on copies of the cell netlist (the
bench's own deck, bias and regulator cells, up to 40 aligned cycles and
probes on the bias nodes), then the whole bench on each candidate. Offsets
are in ps of the corner's Icp, positive for net down charge.

What the bench reads on the cell of eea954f is not the settled offset. At tt
the first pulse after the operating point carries -112 to +211 ps of extra
charge over the window (1.30 and 0.40 V), because the floating unit nodes
start from their idle levels (pu1 at 0.70 V against 1.18 V between pulses
at 0.40 V, ps at vtune above 1.07 V). It steps vbp by +2.2 mV and vcasn by -2.8 mV, and these
recover over about 100 ns (17 pF on vbp against a reference unit of 18 uA).
Cycles 3 and 4 read +1.61 and -1.38 ps at 0.40 and 1.30 V, where 40 cycles
settle at +2.22 and +0.14 ps. Every pulse also kicks vbp by +4 mV, which
returns over the whole 10 ns cycle as the main unit's ps decays, while the
dummy's node recovers at once.

.. list-table::
   :header-rows: 1

   * - Trial (tt unless stated)
     - Result
     - What it showed
   * - vbp, vcasp and vcasn held by ideal sources, 0.40 and 1.30 V
     - -4.2 and -6.4 ps, settled by cycle 3
     - the bias kicks are worth about +6 ps of centre and all of the slow
       settling but the matching loop's; a slope of 2.2 ps remains
   * - decoupling on vbp, vcasp and vcasn four times larger (bench)
     - -2.97, -3.88, -4.80, -5.80, -5.73 ps
     - flat from cycle 2 at 0.40 V; at 1.30 V vbn still settles over five
       cycles
   * - the same and four times on vbn (bench)
     - +0.27, -1.01, -2.33, -3.51, -3.47 ps
     - the slower matching loop lags vbp's recovery, 2 ps over 10 cycles at
       0.40 V; vbn keeps 17 pF
   * - each side's charge through its own zero-volt source, fourfold
       decoupling, 0.40 and 1.30 V
     - up 511.9 and 505.0 ps, down 508.9 and 500.1 ps
     - the DC current falls 2.6 % over the window on both sides (the loop
       matches them); the down charge follows it over about 340 ps of the
       pulse, the up charge over about 260 ps, which is the 2 ps slope
   * - up cascodes 24/0.3 in place of 12/0.15 (all copies), DC
     - pu1 1.66 V, unit in triode, span 3.5 %
     - the longer cascode needs a lower vcasp
   * - the same with the vcasp diode 2/0.5 (8/0.5 before), DC
     - span 0.45, 0.48 and 0.50 % at tt, ss and ff
     - taken; a 1/0.5 diode left the cascode in triode at 1.30 V at ss
       (span 0.93 %)
   * - those cascodes and decoupling (bench)
     - -5.48, -5.89, -6.26, -6.66, -6.91 ps
     - spread 1.43 ps; with the former decoupling 2.0 ps
   * - the same, Cns 8/5.7 um (bench at tt, ss, ff)
     - worst 1.02, 6.62 and 3.06 ps
     - the corners' centres (-0.3, +2.2, -2.5 ps) follow the DC mismatch
       (-0.42 and +0.60 % at ss and ff) times the 350 ps pulse
   * - main down unit against the replica's, DC at ss and ff, equal node
       voltages
     - 8.047 and 7.949 (up 8.007 and 7.992)
     - junction areas scaled by hand from the replica changed nothing; the
       unit in eight 4-finger copies gave 8.012, with the switch in eight
       copies 8.003, with the cascode too 8.000
   * - down unit and switch in eight copies, Cns 8/5.35 um (bench)
     - worst 0.84, 5.64 and 1.33 ps
     - ss centre +1.2 ps; the up ratio is left
   * - up unit and switch in eight copies too, Cns 8/6.55 um (bench)
     - worst 0.95, 4.37 and 0.98 ps
     - ss within -0.75 to +0.48 ps from 0.40 to 1.075 V; the step at 1.30 V
       at ss is left
   * - units twice as wide, to give the up side headroom at 1.30 V, ss
     - -83.5 and -78.4 ps at 1.075 and 1.30 V
     - the step shrinks only from 5.9 to 5.1 ps, and the larger ps node adds
       85 ps of up charge
   * - vcasp diode 3/0.5, Cns 8/6.55 um (bench)
     - worst 3.44, 3.08 and 2.24 ps
     - the step at ss falls to 2.3 ps, but the units lose drain voltage and
       the slope at tt grows to 2.3 ps; no common shift brings all three
       corners under 1.52 ps
   * - vcasp diode 2.5/0.5, Cns 8/6.63 um (bench, b7c5238)
     - worst 1.06, 3.04 and 1.24 ps
     - the step at ss is 3.5 ps; the model bench stops (below)
   * - the same with 136 pF on vbp, Cns 8/6.68 um (bench, trial cell a189be7)
     - worst 1.11, 2.98 and 1.07 ps
     - the model bench runs; the gain rises by about 0.004

The model bench's PFD and pump block runs then started their first edge
1 ns after pfd_en and read the zero column of the charge table from the
second cycle, which still holds the first pulse's tail, as the pump bench's
gain run did (fixed since, see Failures fixed).
With 0.3 um cascodes pu1 has more capacitance, and the first pulse at the
lower lock point (vtune 0.629 V) carries -216 ps of Icp against -136 ps on
the cell of eea954f. With 68 pF on vbp (b7c5238) the zero column read
-10.90 ps and the -10 ps column -10.78 ps (charges over 580 uA), and the
model refused a table that does not rise with the skew, so the bench stopped
before the settling run. The zero column reads -4.81 ps on the cell of
eea954f, -5.17 ps with 0.15 um cascodes in this cell, and -9.77 and
-9.18 ps with 136 and 272 pF on vbp.

With 136 pF (a189be7) the model bench at tt (``signoff sim signoff/pll.toml
model --corner tt``, 13.6 CPU minutes) solves the held bias, runs the
settling runs and meets its rows: lock_settle_error 7.18 ps (ends at -4.99,
+7.18, -5.86 and +5.28 ps from the late and early starts at both lock
points), loop bandwidth 2.46 MHz, phase margin 60.8 degrees. Its charge table
still carries the tail: 11.2 ps of offset at 0.629 V and charge ratios of
0.05 and 1.81 at -10 and +10 ps, where the pump bench reads +0.35 ps at
0.625 V.

The whole model bench on that cell, with the PFD run's lead cycles fixed
(tree 09283e1), gave lock_settle_error 6.90 ps at ss and 12.84 ps at ff. Its
PFD runs read the aligned charge at +0.43, -1.95 and -3.38 ps at 0.654, 0.848
and 1.040 V at ff, against +2.84, +1.53 and -0.11 ps on the cell of eea954f,
and the settling runs settled at -2.7 and -5.6 ps at the lower and upper lock
points, where the pump bench with its ideal vtune source read +0.28 to
-0.33 ps there. The reference spur rose to -47.3, -47.0 and -48.0 dBc at tt,
ss and ff, from -55.5, -54.5 and -56.9 dBc. We put the pump back on the cell
of eea954f, on which lock_settle_error is met at every corner, and keep this
cell's changes as a trial. The ff shift appears only with the filter and the
varactor on vtune, so the next trial must be judged on the model bench's
settling run as well as on the pump bench.

Trials on the settled bench
---------------------------

Each trial ran the whole pump bench by hand on a copy of the cells'
netlist from the bench's own run, with the pump's subcircuit (or the PFD's)
swapped for the netlist of a trial schematic under build/. Trials ran at ff
first, where the present cell misses both rows and where the trial cell of
the previous section moved the model bench's settling run. Offsets are at
0.40, 0.625, 0.85, 1.075 and 1.30 V, in ps of the corner's Icp.

.. list-table::
   :header-rows: 1

   * - Trial at ff
     - Offsets (ps)
     - Gain, smallest and largest
     - What it showed
   * - present cell (commit 71ac4cb)
     - +4.09, +2.21, +0.21, -1.22, -1.65
     - 0.954, 0.971
     -
   * - 1: trial cell a189be7 (0.3 um up cascodes, main devices as copies of
       the replica's, 136 pF on vbp, 32 pF on vcasp, Cns 8/6.68 um)
     - +1.66, -1.21, -3.79, -4.52, -3.83
     - 0.959, 1.013
     - the -4 ps shift that the model bench's settling run saw at ff is
       here too, now with a slope of -6.2 ps from 0.40 to 1.075 V; the DC
       mismatch falls to 0.12 %; the up side's gain rises to 1.009 to 1.013
       and the down side's stays at 0.959 to 0.995
   * - 2: present cell with the up cascodes at half width (192/0.15 and the
       same share in the dummy, replica, reference and vcasn branches)
     - +4.04, +2.43, +0.71, -0.86, -1.87
     - 0.953, 0.970
     - no change: the cascode source node does not set the gain
   * - 4: present cell behind the PFD with the 100 to 150 ps reset (PFD
       schematic of 2549abc, reset 103 ps)
     - -72.8 to -72.3, flat
     - 2.55, 8.89
     - the source-switched units do not reach their current in 103 ps;
       the bench also stops because a gain still moves by 0.038
   * - 3: present cell with 136 pF on vbp (MCbp 1600/10, 160 fingers),
       32 pF on vcasp (MCcp 400/10, 40 fingers), 68 pF on vbn (MCbn 800/10,
       80 fingers) and 32 pF on vcasn (MCcn 400/10, 40 fingers)
     - +1.34, +0.13, -1.21, -2.32, -3.26
     - 0.996, 1.017
     - the gain row is met at ff: the bias nodes' kicks set the gain; the
       offset's centre moves by -1.4 ps and its slope grows to -4.6 ps

Short reset, source-switched units
----------------------------------

We put the PFD of commit 5c85b81 (reset about 100 to 150 ps) in front of
the pump and changed the pump step by step. Each full trial is a ``signoff
sim signoff/pll.toml pump --corner ff`` run on the committed cells, at ff
only, because none came near the rows there. Offsets are at 0.40, 0.625,
0.85, 1.075 and 1.30 V, in ps of each run's Icp (696.3 uA in A and B and
684.3 uA in C, all at trim 16).

.. list-table::
   :header-rows: 1

   * - Trial at ff
     - Offsets (ps)
     - Gain, smallest and largest
     - Reset (ps)
     - What it showed
   * - A: present pump behind the PFD of 5c85b81 (commit 966a326)
     - +137.65, +137.76, +135.74, +134.69, +133.62
     - 1.808, 6.851
     - 104.2
     - the down switch never opens fully: its gate peaks at 0.50 V in a
       100 ps pulse, because the second driver inverter has a 2.9 um NMOS;
       PFD width error -6.1 ps, 3.88 mW, and the bench stops because a gain
       still moves by 0.0137
   * - B: A with every switch driver about twice as strong (pump input
       inverters 4/2 and 8/4 um, NAND and NOR twice as wide, second
       inverters 24/12 um, main and dummy alike; commit 1499ceb)
     - +79.11, +77.62, +74.97, +73.66, +72.43
     - 1.156, 1.915
     - 101.1
     - both switches now open for the whole pulse, but the charge still
       grows 1.16 to 1.92 times faster than the skew; PFD width error
       -7.7 ps, 4.02 mW, a gain still moves by 0.0021
   * - C: B with the units, cascodes, replica and reference at half width
       (6 um PMOS and 2 um NMOS fingers; commit 9000a05)
     - +118.88, +111.88, +106.34, +102.87, +99.69
     - 1.172, 1.706
     - 101.1
     - half the node lowers the largest gain only from 1.92 to 1.71, and the
       offset gains a slope of -19 ps over the window; DC mismatch
       +0.95 %, PFD width error -7.7 ps, 4.00 mW, a gain still moves by
       0.0049

Between the full runs we ran single decks by hand at ff and 0.85 V, taken
from the run folders of trials A to C with the pump's subcircuit swapped. The PFD deck
is the bench's gain deck cut to 16 aligned cycles and 8 at +20 or -20 ps,
and it repeats trial B's figures (74.8 ps, 1.92 and 1.73 against 74.97,
1.915 and 1.758). The ideal-pulse deck drives up, upb, dn and dnb from
1.5 V sources with 30 ps edges and holds vtune at a source.

.. list-table::
   :header-rows: 1

   * - Hand run at ff, 0.85 V
     - Offset (ps)
     - Gain at +20 and -20 ps
     - What it showed
   * - ideal 100 ps pulses, pump of trial A
     - -150.3
     - 1.75, 7.04
     - the down gate peaks at 0.50 V, the up gate reaches ground for about
       25 ps
   * - ideal 100 ps pulses, pump of trial B
     - +0.16
     - 1.34, 1.28
     - the up source node rises from 1.57 to 1.86 V in the pulse and decays
       to 1.77 V 100 ps after it, 1.70 V after 1 ns and 1.61 V after 5 ns,
       so most of the up charge reaches vtune after the pulse
   * - PFD deck, pump of trial B with half-width units
     - +104.2
     - 1.64, 1.59
     - the smaller nodes lower the gain but do not bring it near 1
   * - PFD deck, pump of trial B with switches twice as wide (128/0.2 and
       48/0.15 um, replica and reference switches alike)
     - +25.7
     - 1.82, 1.80
     - wider switches move the offset but hardly the gain
   * - PFD deck, both changes
     - +74.4
     - 1.73, 1.67
     - no better than half-width units alone
   * - PFD deck, pump of trial C with clamps that pull the up source nodes
       to 1.45 V and the down source nodes to 0.45 V (ideal sources, 8/0.15
       and 16/0.15 um clamps, main and dummy) while their switches are off
     - +103.1
     - 1.69, 1.63
     - against +106.0, 1.67 and 1.61 without them: the nodes already rest
       near these levels, so the charge the clamps take is small
   * - PFD deck, half-width units with the pump input inverters back at 2/1
       and 4/2 um
     - +108.8
     - 1.97, 2.56
     - the PFD's aligned pulses now reach 1.50 V (1.32 V with the heavier
       inputs), but the weak inverters shorten short pulses more than long
       ones

A source node carries the unit's gate-source and junction capacitance,
which we estimate at about 0.9 pF on the up side with 32 units of 12 um,
and it must swing by the unit's overdrive plus its turn-off margin
(0.29 V at ff in the hand run). That is
about 260 fC, against 70 fC of Icp in 100 ps, so the node is still charging
at the end of every short pulse and each extra picosecond of width brings
more than Icp's share. Halving the units halves the node but the swing
cannot shrink while the unit keeps its headroom. The PFD deck's gains lie
0.4 to 0.6 above the ideal-pulse deck's, so the shape of the PFD's short
pulses, passed through the pump's five-stage input chain, adds to the
gain as well.
A clamp deep enough to cut the unit off at once would need a rail of its
own, because vbp or vcasp would take about 50 uA of average current at
this node size, and we did not draw one.

We restored the PFD and pump of commit c2c3190 in the cells, so the
present cell's figures above still hold.

Why the rows are not met
------------------------

- The static offset reads 1.95, 3.89 and 2.95 ps at tt, ss and ff. Most of
  it is a slope of about 3.5 ps over the window, which comes from the
  0.15 um up cascodes (the DC current falls 2.6 % from 0.40 to 1.30 V and the
  down charge follows it over more of the pulse than the up charge), the
  DC mismatch of the 32-finger main devices against the replica (-0.41 and
  +0.61 % at ss and ff) and, at ss, the step at 1.30 V where the up side has
  0.41 V for switch, unit and cascode. The trial cell above removes the
  first two and meets 1.5 ps at tt and ff and at ss up to 1.075 V, but moves
  the settling run's offset at ff by about -4 ps, so that lock_settle_error
  fails there. The offset servo of the netlist trials above remains the way
  to remove what is left over corners.
- The charge gain reads 0.966 to 1.067. The PFD's width difference grows
  0.35 ps plus 1.25 % of the skew faster than the skew (PFD note), worth
  2.7 % at 20 ps, and the unit nodes return after each pulse a tail that
  grows with the pulse and reaches the next cycle. The first needs the PFD's
  aligned-edge step removed, the second a pulse long enough for the unit
  nodes to settle or smaller unit nodes. Units at half width behind a
  101 ps reset still read 1.17 to 1.71 at ff (see Short reset,
  source-switched units).

Steering pump
-------------

The pump before this one steered always-on cascoded sources between vtune
and vrep with switch pairs at the cascode drains. The switch pairs' common
nodes followed vtune, so the switches turned off at vtune-dependent points
(+4.4 to -15.6 ps over the window at tt), and vrep sagged by Icp times the
skew over 1 pF during a skew while the common nodes recovered over 200 to
300 ps, longer than the pulses (charge gain up to 1.69). Twenty-eight trials
of switch sizes, drivers, make-before-break timing, switched cascodes and
capacitance on vrep and the common nodes did not remove either mechanism,
so that topology was replaced.

Short reset, steered units below the cascodes
---------------------------------------------

This pump keeps each unit on at all times and steers its drain current with
a switch pair placed between the unit and two matched cascodes, one to vtune
and one to a dump node. Both cascodes of a side share vcasp (or vcasn), so the
unit's drain sits near the cascodes' source level whatever vtune is. The up
unit dumps into the node that the down unit dumps from, so that only their
difference leaves it. The former dummy units are gone, and the former dummy
switches and cascodes became the dump switches and dump cascodes (same sizes,
driven by gup_rep and gdn_rep as before). The reference unit, the trim4
segment and the replica have their always-on switch moved below the unit as
well, so that the mirror still sees the main path's order of devices. The PMOS
gate on ns is removed.

The trials ran at ff behind the PFD of commit 5c85b81 (reset 104.2 ps at
ff) unless stated. Rows marked "bench" are the whole pump bench (``signoff
sim signoff/pll.toml pump --corner ff``) on the committed schematic. Rows
marked "short" ran by hand on a copy of the bench's netlist, in a 32-cycle
deck built from the bench's gain run (8 aligned cycles, then +100, -100, +20,
-20, +50 and -50 ps, each held 4 cycles), with the offset read on the last
aligned cycle and each gain on the last cycle of its skew. Offsets are at
0.40, 0.625, 0.85, 1.075 and 1.30 V, in ps of the corner's Icp.

.. list-table::
   :header-rows: 1

   * - Trial at ff
     - Offsets (ps)
     - Gain, smallest and largest
     - Reset (ps)
     - What it showed
   * - present cell behind the PFD of 5c85b81 (bench, cells of c2c3190
       and 5c85b81)
     - +137.7 to +133.6
     - 1.808, 6.851
     - 104.2
     - the source-switched units do not follow the short pulse; the PFD
       alone makes up less dn exceed the skew by 3.23, 5.14 and 6.11 ps at
       20, 50 and 100 ps; 3.88 mW
   * - 1: dump node tied to vrep (short)
     - +3.76 at 0.85 V
     - 1.39, 3.25
     - 104.2
     - the DC run read Icp 1448 uA and -108 % of mismatch: with one side
       steered to vtune, the other side's whole unit current goes into vrep,
       which the amplifier's 100 uA sink cannot take, and vx and vbn follow
   * - 2: dump node held at vrep through 20 kohm (res_high_po 1.41/80) with
       4 pF of PMOS gate (bench, commit c850ae7)
     - +14.66, +8.00, +2.52, -2.28, -6.18
     - 1.447, 3.397 (slope 1.658)
     - 104.2
     - Icp 685.8 uA, DC mismatch 0.71 %, 2.41 mW; the bench also fails
       because a gain still moves by 0.008. The drive chains do not pass a
       104 ps pulse: the up switch gate is low for 59 ps and reaches only
       0.35 V, while the up dump gate is high for 147 ps, so both up
       switches are off for about 90 ps and the unit's drain rises to 1.86 V.
       The down gates are 101 and 53 ps, so both down switches are on
       together. The longer pulse of a skew switches fully and the shorter
       one does not, so the charge difference exceeds Icp times the skew
   * - 3: stage two of all four chains with 30 um PMOS (12 um before)
       (short)
     - -88.3 at 0.85 V
     - 1.64, 7.40
     - 104.2
     - the main gates widen but the chains stay unequal
   * - 4: stage two of the two NAND chains only, 30 and 20 um PMOS (short)
     - -41.5 and -54.9 at 0.85 V
     - 1.50, 6.53 and 1.18, 2.41
     - 104.2
     - no sizing of that stage balances the up and down pairs
   * - 5: make-before-break latches, each pair's stage two cross-coupled
       (NAND for the PMOS pair, NOR for the NMOS pair) (short)
     - +82.3 at 0.85 V
     - 0.34, 3.87
     - 104.2
     - each gate now waits for its partner, but the up and down latches
       stretch their pulses by different amounts, and a skew's two pulses
       by different amounts again
   * - 6: trial 2 behind a PFD whose outputs take their falling edge from
       rst (short)
     - -46.9 at 0.85 V
     - 0.88, 0.93
     - 247.8
     - with pulses that long every gate switches fully and the gains lie
       within 0.05 of each other, but 7 to 12 % low, and the up side delivers
       about 47 ps more charge than the down side
   * - 7: trial 2 behind the PFD with the 350 ps reset (bench, commit
       b15a7b5)
     - -45.37, -47.26, -47.26, -47.01, -45.67
     - 0.916, 0.979 (slope 0.932)
     - 297.5
     - settled, 2.46 mW; the offset is flat within 1.9 ps over the window,
       where the present cell's moves by 5.7 ps, so the unit drain no
       longer follows vtune. What is left is the drive chains' unequal gate
       widths (a constant -47 ps) and a gain 7 % low

Neither row is met at ff, so the cell was not run at tt or ss and the
present cell stays. What the trials show:

- The steered units themselves behave as planned. Behind the 300 ps reset
  the offset is flat within 1.9 ps from 0.40 to 1.30 V, the DC mismatch is
  0.71 % at ff, and the pump takes 2.41 to 2.46 mW at ff against 3.91 mW,
  because the up and down units now share one path from vdd to vss where
  the dummies each ran rail to rail.
- The drive chains limit the pulse. Each switch gate is the end of a chain
  of five stages (two level-crossing inverters, a NAND or NOR with the hold
  decode, and two inverters into 64 or 24 um of switch gate), and the up and
  down pairs take their two gates from chains of different logic. At 104 ps
  they neither reach full swing nor overlap as make-before-break needs.
  Chains that pass a 100 ps pulse unchanged and drive each pair's two gates
  from one node (a single stage of complementary outputs, or smaller
  switches) are the next step.
- The off cascode's source node floats. It rises by about 0.15 V while its
  switch is on and returns through the cascode's own subthreshold current
  over several ns (about 80 uA into vtune 300 ps after the pulse). A small
  keep-alive current on each cascode source would hold it.
- The PFD of 5c85b81 alone makes the width difference exceed the skew by
  3.2 ps at 20 ps (a gain of 1.16 from the PFD alone). Any pump behind it
  misses the gain row until that step is removed (see the PFD note).

We then replaced the four drive chains of trial 2 in a copy of its bench
netlist at ff and ran the short deck of the rows above (offset on the last
aligned cycle, gain on the last cycle of the +20 and -20 ps skews, Icp
685.8 uA). Each pair now takes both gates from one node. The up pulse (from
up) and the down pulse (from dn) each pass the two level-crossing inverters
and a NAND with run (4/6 um), then one inverter (16/8 um) onto a split node.
From that node an inverter (8/4 um) and a pass gate of the same size (8/4 um,
both gates tied on) feed two final inverters, 32/16 um into the up switch
and its dump switch, 16/8 um into the down pair. On the up side the pass
gate drives the switch and the inverter the dump switch, and on the down side
the other way round, so that both sides have the same logic and the same
delay. In hold the NAND output is high, which turns both main switches off
and both dump switches on. The upb and dnb inputs keep their first two
inverters as loads only, so that the PFD sees equal loads. The keep-alive is
a 1.5/0.25 um PMOS on vbp into each up cascode source and a 0.5/0.25 um NMOS
on vbn out of each down cascode source, 1/256 of a unit (about 2.7 uA).
Only the drive chains, the first inverters and the keep-alives were changed,
and no trial was drawn or run on the pump bench.

.. list-table::
   :header-rows: 1

   * - Driver trial at ff, 0.85 V (short)
     - Offset (ps)
     - Gain at +20 and -20 ps
     - What it showed
   * - trial 2 as committed, on this deck
     - +2.68
     - 3.31, 3.23
     - the up switch gate is low for 50 ps and reaches 0.35 V, the up
       dump gate is high for 148 ps, the down dump gate is low for 49 ps
   * - D1: NAND (4/6 um) straight onto the split node, no inverter before
       it
     - +127.5
     - 7.03, 1.80
     - the down gates pass 110 and 99 ps, but the aligned up pulse does not
       pass, because the NAND drives 72 um of gate, most of it through the
       pass gate
   * - D1 with the keep-alives
     - +137.5
     - 6.74, 1.96
     - as D1
   * - D2: D1 with the NAND at 8/12 um and the split stages at 16/8 um
     - 0.00
     - 6.47, 6.52
     - worse: the heavier NAND slows the second level-crossing inverter,
       so no aligned pulse passes on either side, only the 123 ps pulses
   * - D2 with the keep-alives
     - +13.6
     - 6.21, 6.53
     - as D2
   * - D3: D2 at 1.5 times (NAND 12/18, split 24/12, final 48/24 and
       24/12 um)
     - 0.00
     - -0.07, 0.02
     - no pulse passes at 100 to 123 ps
   * - D4: 16/8 um inverter between the NAND and the split node
     - -21.1
     - 1.44, 1.60
     - all four gates now swing to the rail (up pair 91 and 86 ps, down
       pair 108 and 98 ps). The level-crossing inverters shrink the 104 ps
       pulse to 74 ps with a 1.73 V peak, so they now set the gain
   * - D4 with the keep-alives
     - -2.67
     - 1.48, 1.64
     - the keep-alives move the offset by 18 ps and hardly the gain
   * - D5: D4 with both final pairs at 24/12 um
     - -41.7
     - 1.24, 1.58
     - the gain at +20 ps falls and the one at -20 ps does not, and the
       offset doubles
   * - D6: D4 with the keep-alives and 16/8 um pass gates
     - -18.6
     - 1.49, 1.73
     - the larger pass gate loads the split node, and the up dump gate
       peaks at 1.83 V and is high for only 69 ps
   * - D7: D4 with the keep-alives and the first inverter of all four
       inputs at 1/2 um (2/1 before)
     - -0.72
     - 1.25, 1.23
     - the lower threshold suits the 1.5 V input, so that the pulse grows
       from 104 to 136 ps at the first inverter and every gate is at the
       rail for 174 to 184 ps. Gains at +100 and -100 ps are 1.05 and 1.01,
       and the PFD's own width error (+3.33 ps at 20 ps) accounts for 1.17
   * - D8: D7 with 16/8 um pass gates
     - -17.4
     - 1.13, 1.17
     - the gains fall to about the PFD's own share, but the offset moves
       by 17 ps
   * - D9: D7 without the keep-alives
     - -17.3
     - 1.22, 1.20
     - the keep-alives are worth 16.6 ps of offset here and 0.03 of gain
       (1.03 and 1.00 at +100 and -100 ps)
   * - D10: D7 with keep-alives twice as wide (3/0.25 and 1/0.25 um)
     - -65.8
     - 1.25, 1.22
     - the offset does not follow the keep-alive current in proportion, so
       the up and down keep-alives do not match each other
   * - D11: D7 with the first inverters at 1.5/1.5 um
     - -2.18
     - 1.25, 1.31
     - gates at the rail for 131 to 145 ps, gains a little worse than D7
   * - D12: D7 with 4/2 um pass gates
     - +20.9
     - 1.22, 1.21
     - the pass gate path now lags the inverter path by 1 to 12 ps, the
       other way from D7
   * - D13: D7 with 12/6 um split inverters
     - +6.25
     - 1.17, 1.17
     - the two gates of each pair now cross within 2 to 7 ps of each other,
       and the gains equal the PFD's own share (1.02 and 1.05 at +100 and
       -100 ps)
   * - D14: D12 without the keep-alives
     - +5.41
     - 1.17, 1.20
     - as D12 with the offset moved by 15.5 ps
   * - D15: D13 without the keep-alives
     - -9.97
     - 1.13, 1.15
     - gains of 1.00 and 1.04 at +100 and -100 ps, and an offset 16.2 ps
       below D13
   * - D13 at 0.40 and 1.30 V (the bench's 40-cycle aligned decks of
       trial 2, read over the last 4 cycles)
     - +20.57, +0.64
     - not run
     - with +6.25 at 0.85 V the offset falls by 19.9 ps over the window,
       where trial 7 behind the 350 ps reset was flat within 1.9 ps
   * - D15 at 0.40 and 1.30 V (as above)
     - +0.73, -14.99
     - not run
     - the slope stays (-15.7 ps over the window) without the keep-alives,
       so it comes from the short pulse and not from them

With these drivers the pump passes the PFD's 104 ps pulse, and the gain at
20 ps falls from 3.3 to 1.17, which is the PFD's own width error. What we
found:

- The split node must hang on an inverter of its own. Driving the pass gate
  and its final inverter straight from the NAND, or widening the NAND, left
  the aligned pulse at a node that did not reach the rail (D1 to D3).
- The first inverter sets the gain once the rest of the chain passes the
  pulse. At 2/1 um its threshold is above the middle of the PFD's 1.5 V
  swing, so it shortens the pulse to 74 ps with a 1.73 V peak. At 1/2 um it
  lengthens it to about 175 ps at the switch gates (D7).
- In D7 the inverter path lags the pass gate path by 5 to 21 ps, so each pair
  overlaps at one edge and leaves both switches off at the other. With
  12/6 um split inverters (D13) the two gates of each pair cross within 7 ps
  of each other near mid-rail.
- The keep-alives move the offset by 15 to 20 ps, and to -65.8 ps at twice
  the width (D10), and hardly move the gain. Their difference flows into
  vtune outside the current-matching loop, and the up and down copies
  mirror their units at other drain voltages, so they do not match.
  They must either be matched through the replica (the same devices on the
  replica's cascode sources) or be left out, because that offset will move
  with corner and vtune.
- The offsets of D7, D13 and D14 (-0.72, +6.25 and +5.41 ps) move with
  the timing between each pair's gates and with the keep-alives. D13 and
  D15 also fall by 16 to 20 ps from 0.40 to 1.30 V, a slope that the long
  pulse of trial 7 did not have, so some charge at the pulse edges still
  follows vtune.

D13 is the driver to draw next, with the keep-alives either matched in the
replica or removed. It was run only at ff, on the short deck at 0.85 V and
on the aligned decks at 0.40 and 1.30 V, so the next runs are the pump bench
at ff, then tt and ss, once the offset slope is understood. The gain row
stays out of reach behind the PFD of 5c85b81 until its own width error is
removed (see the PFD note).

Supply to charge
----------------

With 20 mV on vdd the pump moves its net charge a cycle, with aligned edges,
by −1.45, −1.74 and −1.11 fC at tt, ss and ff (the model bench's pump
supply run: its PFD deck at the lock voltage and trim, the pump on a supply
of its own, read settled before and after the step). Read from the DC
current with both switches on and off, as the model read it before, the same
path gave −77 and −73 dBc at tt and ss, so the charge comes from the
switching. Inside its bandwidth the loop follows this charge as a phase
offset of 1.6 to 3.6 ps, and the whole transistor loop
under 20 mV at 1 MHz reads −32.1 and −30.0 dBc at tt and ss against −40 dBc
(ripple note).

At tt the charge splits into two parts of opposite sign. Run by hand with
the drivers (every inverter, NAND and NOR of the cell) on a supply of their
own, 20 mV on the drivers alone gives −3.11 fC and 20 mV on the rest alone
+1.64 fC.

- The drivers. Each of the four inputs crosses from vdig in an inverter on
  vdd whose threshold sits above the middle of the 1.5 V swing and rises
  with vdd. The up switch follows up, a rising pulse, which a higher
  threshold shortens, and the down switch follows dnb, a falling pulse,
  which it lengthens. Both move the charge down.
- The rest. The up switch leaves its channel charge, which grows with its
  gate swing (vdd), on the up source node at each turn-off, and that charge
  reaches vtune. The PMOS gate on ns that balances the up node's charge does
  not follow vdd.

Four mends were run by hand on copies of the cell netlist (model's PFD deck
at the parameter files' lock voltage and trim, 40 or 50 aligned cycles with a
20 mV step on the pump after 25, at each sign-off corner). None is drawn,
because none keeps the aligned charge where the loop's rows need it.

.. list-table::
   :header-rows: 1

   * - Trial
     - Charge for 20 mV, tt, ss, ff (fC)
     - Aligned charge, tt, ss, ff (fC)
   * - present cell
     - −1.45, −1.74, −1.15
     - −0.14, +0.09, +0.40
   * - 1: both main switches from the rising pulses (down switch from dn
       through its first inverter and the NOR, the dump switch from dnb
       through its first inverter and the NAND)
     - +0.56, +0.61, +0.62
     - +29.1, +23.4, +33.8
   * - 2: half-size dummies on the source nodes (32/0.2 PMOS on the up
       node, 12/0.15 NMOS on ns, each source and drain on the node, gates on
       the dump switches' lines)
     - −2.73, −2.98, −2.38
     - −24.5, −22.2, −25.2
   * - 3: 1 and 2, down predriver NMOS 2.7 um, PMOS gate on ns 8/7.5 um
     - −0.04, +0.02, +0.03
     - +1.4, −4.7, +7.5
   * - 4: 3 with a 6 um down predriver, a 40/0.2 um up dummy and the
       PMOS gate on ns 8/2.6 um
     - +0.49, +0.74, +0.43
     - +2.4, −5.9, +3.7

Trial 3 takes the pump's supply path 40 to 100 times down, below the
0.14 fC that supply_spur_1mhz allows at ss beside the model's other paths,
but its aligned charge spreads by 12 fC between ss and ff (+9.8 and
−10.7 ps), which the settling row (7.5 to 9.1 ps of its 10 ps) and the loop
bench's lock rows do not have room for. Trial 1 removes a term of about
50 ps of width at every corner (29, 23 and 33 fC at the corners' Icp), on
which the present balance rests. The predriver and the ns gate move the
aligned charge at every corner alike (about −20 fC per um of predriver NMOS
and −8.3 fC per um of ns gate length), so with trial 3's structure they
cannot close the spread; a predriver of 6 or 8 um kept it at 11.4 and
12.4 fC and raised the supply charge to 0.5 to 1.5 fC.

The switch gates show where the spread comes from (12 aligned cycles at ss
and ff, gate pulses at vdd/2). In the present cell the down gate pulse is
15.5 and 8.8 ps longer than the up one at ff and ss, so the gate-width term
falls by 6.6 fC from ss to ff and cancels the node charge, which rises by
6.8 fC. In trial 3 the down gate pulse is 42.1 and 49.6 ps shorter, and both
terms rise from ss to ff (5.4 and 6.6 fC). The next trial is a down pulse
some 10 to 15 ps longer than the up one behind the rising-pulse drive, with
the predriver's supply slope cancelled by the dummies' sizes instead of its
skew. Trial 4 was a first such run: a larger up dummy alone does not take
back the predriver's slope.

Failures fixed
--------------

- The source-switched units first kicked vbp by up to 35 mV at each edge
  through their gate charge, which moved the aligned charge by 4 ps from
  cycle to cycle. Short units, complementary dummies and 17 pF on vbp and vbn
  took it below 1 mV.
- The main down switch in 6 um fingers against 3 um in the replica left
  -4.0 % of DC mismatch at ff; both are now in 3 um fingers.
- The gain run took its aligned charge partly from its second cycle, which
  still holds the first pulse's tail (1.9 ps in the trial cell, 3 to 4 ps in
  some of its trials, 0.4 ps on the cell), and read gains of 1.09 and 0.97 at
  +20 and -20 ps for a pump near 1.02 and 1.04. The run now starts with
  four aligned cycles and leaves the first two out. The model bench's PFD
  run read its zero column from its second cycle in the same way, and now
  opens with four aligned cycles too.
- The reference unit and the trim4 segment shared one always-on switch, so
  cutting the segment left the main switch's drop 1.57 times larger than the
  reference's, and the top codes reached only 1.27 times; the segment now has
  its own switch (1.142/0.2) and the unit its own (2/0.2).
- Up switches at L = 0.15 um leaked 1.47 nA into vtune at ss (85 C); at
  L = 0.2 um the leakage is 0.09 nA.
- With the PFD on vdig the switch logic saw 1.5 V inputs, and the NAND (up)
  and NOR (dnb) first gates crossed at different points of the swing. Four
  equal buffers on vdd now take the inputs.
- A plain 5-bit binary trim gave steps from 1.9 to 4.5 %; the split code gives
  2.4 to 3.4 %.
- The first replica amplifier summed two five-transistor stages into one node
  and left vrep 5 to 34 mV off vtune; the folded cascode holds it within
  0.6 mV.
- The first R1 took its contact resistance from the kit model's head term and
  measured 4290 ohm; the script now uses 310 ohm fitted at tt.
- Device names built from gate names clashed once ngspice folded their case,
  which stopped the first simulation; the inverters were renamed.
