PFD and reference buffer
========================

Design
------

The reference buffer (``refbuf``) is two static inverters. The first is
small (1/0.15 and 2.5/0.15) so that it loads the 50 ohm line lightly, and the
second (2/0.15 and 5/0.15) drives the PFD's flop inputs and the run to them.
The feedback edge from div10 (``fb_div`` in the top level) passes a second
instance of the same cell (``xfbbuf``), so both PFD inputs are driven by
identical stages from the same supply.

The PFD, both buffers and the dividers run from vdig (1.50 V). Signals cross
to vdd at the pump's inputs, where up, upb, dn and dnb each pass the same two
inverters on vdd before the switch logic (see the pump note).

The PFD is tri-state, with two resettable flops that have D tied high. Each
flop is a dynamic TSPC-style stage drawn from kit transistors:

- node A is pulled high only while the clock is low and reset is released,
  and reset pulls it low;
- node B is precharged high by A low, and is discharged on the clock's rising
  edge when A is high.

B low means the flop is set. An edge that arrives while reset is high is not
counted, and A can only re-arm after the clock has gone low again.

Each B node feeds the reset through an inverter of its own (su, sd), so the
reset gate is not a load on B and the output chain never sees the other
flop's state. A NAND of su and sd, split into two mirrored series stacks so
that neither input sits nearer the output, gives rstb. Two small inverters
(1/2 um) delay rstb to rstd, and a second NAND of rstd and ``pfd_en`` gives rst, which clears both flops. The delay
stretches the reset pulse to about 350 ps at tt, so that the source-switched
pump's current settles inside it (see the pump note). Holding ``pfd_en`` low
keeps rst high, so both flops stay reset and up and dn stay low.

The outputs come from B through three inverters to ``up`` and through an
inverter, an always-on pass gate and an inverter to ``upb``, so the true and
complement edges leave together.

Results
-------

From ``benches/pump.py`` (``signoff sim signoff/pll.toml pump --corner
CORNER``), schematic, commit fa80c69. Reference and feedback come from 50 ohm
sources with 100 ps edges through their own buffers on vdig from the
regulator cell, and the PFD drives the pump. The reset pulse is the width of
up and dn at zero phase error, read at half of vdig. The width error is the
worst of (up width less dn width) less the skew over -100 to +100 ps.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Aim
   * - reset_ps
     - 352.2
     - 412.4
     - 298.0
     - 100 to 150
   * - width error over +-100 ps (ps)
     - 3.1
     - 2.9
     - 3.3
     - a few ps
   * - up less dn at zero skew (ps)
     - 1.6
     - 1.5
     - 1.5
     - 0

The difference of up and dn at ss and ff was read from the pump bench's
static decks run by hand, at 0.40 and 1.30 V, and does not move with vtune.
It stays within 0.1 ps over the corners, so the PFD takes no part in the
pump's offset move over process (see the pump note).

Without the delay (commit b247ad6) the same bench gave 214.5, 247.6 and
179.5 ps and a width error of 8.0, 8.2 and 9.1 ps. With 215 ps pulses the
width difference grew 6 to 14 % faster than the skew (the later flop's B
node had not fully discharged when the reset arrived), and the pump's unit
nodes had not settled, which together gave a charge gain of 1.10 to 1.32.
With 352 ps the PFD's share falls to about 1.5 % at 100 ps.

The 1.7 ps at zero skew is wiring: the feedback buffer's input carries 30 fF
of route from div10 and the reference buffer's none. With both inputs from
a 2 ohm supply and no route loads, the same cell gives 218 ps and a width
error of +1.7, +2.8 and +3.4 ps at 20, 50 and 100 ps of skew at tt.

``benches/pfd.sp`` (vdig from an ideal 1.5 V source, the pump at 800 uA as
load, tt) gives a 220 ps pulse, +20.66 and -20.66 ps of width difference for
20 ps of lead and lag, under 10 uV on up and dn with pfd_en low, and a 114 ps
reference buffer delay. The complement output leads the true one by 4.6 ps
at the start of a pulse and lags it by 17.1 ps at the end; both now pass equal
buffers in the pump, so this shows as a shift of the pump's switching and is
trimmed with the offset.

The width error is not linear in the skew. From the pump bench's gain deck
at tt (widths at vdig/2, against the aligned pair of the same run):

.. list-table::
   :header-rows: 1

   * - Skew (ps)
     - up (ps)
     - dn (ps)
     - width difference less skew, against aligned (ps)
   * - 0
     - 353.34
     - 351.78
     - 0
   * - +20, +50, +100
     - 368.22, 398.53, 452.33
     - 346.11, 346.01, 349.17
     - +0.55, +0.96, +1.59
   * - -20, -50, -100
     - 346.47, 345.70, 348.21
     - 365.49, 395.17, 448.28
     - -0.59, -1.03, -1.62

The difference grows by about 0.35 ps plus 1.25 % of the skew more than the
skew, the same for both signs, so the PFD alone gives the pump a charge gain
of 1.027 at 20 ps and 1.016 at 100 ps. The lagging pulse is 5.7 to 7.6 ps
shorter than an aligned one at 20 and 50 ps and 2.6 to 5.1 ps at 100 ps, so
the reset comes earlier after a lone late edge than after two aligned ones.
The 0.35 ps step at small skews takes most of the charge gain's 2 % margin
at 20 ps (see the pump note).

The reset pulse misses the 100 to 150 ps aim at every corner (pending),
and now by choice: the charge gain and the offset come first, and both need
the longer pulse with this pump. Without the delay the pulse is five gate
delays long (B falls, su rises, rstb falls, rst rises, A falls, B rises),
each 40 to 60 ps at 1.5 V, and every trial that shortened the loop with wider
devices made the width error larger (see below).

Trials on vdig
--------------

A copy of the pump bench with vdig from a 2 ohm source, the original pump and
the PFD at tt, width error at 100 ps of skew:

.. list-table::
   :header-rows: 1

   * - PFD
     - reset_ps
     - width error at 100 ps
   * - the vdd design moved to vdig unchanged
     - 282
     - 4.4
   * - MPB 5 um, MNA 4 um, OAI twice as wide
     - 198
     - 10.9
   * - MPB 8 um, MNA 6 um, OAI three times as wide
     - 170
     - 17.1
   * - MPB 10 um, MNA 8 um, OAI four times, MNB 3 um
     - 164 (183 ss, 144 ff)
     - 16.7
   * - the same with lvt evaluation and clear devices
     - 148
     - 18.0
   * - NAND reset from the output chain's first inverters
     - 209
     - 9.3
   * - NAND reset from own inverters of B, MNB 4 um
     - 218
     - 3.4
   * - the same with two 1/2 um inverters before the second NAND (design,
       pump bench with the source-switched pump)
     - 352
     - 3.1

Trials with a 100 to 150 ps reset
---------------------------------

The short-reset cell of commit 5c85b81 (lvt clear and evaluation devices,
24 um precharge, reset NAND straight into the second NAND) was run on the
whole pump bench at ff in front of the pump trials of the pump note
(Short reset, source-switched units). On its own commit it gave a reset of
125.9, 148.9 and 104.8 ps at tt, ss and ff. The width error is the worst of
(up width less dn width) less the skew over -100 to +100 ps.

.. list-table::
   :header-rows: 1

   * - Pump behind it, ff
     - reset_ps
     - width error (ps)
     - What it showed
   * - present pump
     - 104.2
     - -6.1
     - the reset is in the aim, but the width error is 4.7 times the
       present cell's 1.31 ps on the same bench
   * - switch drivers twice as strong (pump inputs 4/2 and 8/4 um)
     - 101.1
     - -7.7
     - with the heavier inputs the aligned pulses peak at 1.32 V instead of
       1.50 V
   * - half-width units, drivers as above
     - 101.1
     - -7.7
     - the PFD reads as in the row above, since the pump's inputs are the
       same

The later trial with lvt clear and evaluation devices and a wider precharge
was not run. Since no pump held its rows behind this cell, main's cell with
the 352 ps reset stays in place.

Trials behind the steered pump
------------------------------

The cell of commit 5c85b81 was the starting point for the steered pump's
trials (pump note, "Short reset, steered units below the cascodes"). Its
width difference exceeds the skew by a step that grows with the skew, so the
PFD alone gives a charge gain of 1.16 at 20 ps. We changed its copy of the
netlist by hand and ran the pump note's 32-cycle deck at ff, behind the
steered pump. In each trial the first stage of both output chains of each
flop is a NOR of B and rst (series PMOS twice the former width, a 3 um lvt
NMOS on rst), so that both pulses end when rst rises, whatever state the
lagging flop's B node has reached. The delay stands between rstb and the
second reset NAND.

.. list-table::
   :header-rows: 1

   * - PFD at ff
     - reset_ps
     - width difference less skew at 20, 50 and 100 ps
   * - cell of 5c85b81
     - 104.2
     - +3.23, +5.14, +6.11
   * - NOR first stages, no delay
     - 53.4
     - +13.23, +21.97, +24.57
   * - NOR first stages, two 2/1 um inverters
     - 247.8
     - +0.66, +1.30, +2.11
   * - NOR first stages, two 8/4 um inverters
     - 143.3
     - +1.80, +3.11, +4.07
   * - NOR first stages, two 12/6 um inverters
     - 132.6
     - +2.31, +3.93, +5.07

Ending both pulses on rst does not remove the step. At the same pulse length
the error is about that of the cell of 5c85b81, and it falls only as the
pulse grows, so the lagging B node's partial discharge is not its only
source. None of these was drawn, and the cell keeps the 350 ps reset.

Failures fixed
--------------

- The OAI reset hung on both B nodes. Its gate load on one B node depends on
  whether the other flop is already set, so a lagging flop set at a
  different speed from an aligned one, and the width difference exceeded the
  skew by 4 to 18 ps (more the wider the OAI). Own inverters between B and the
  reset gate removed most of it.
- With the reset NAND fed from the output chain's first inverters the width
  error was still 9 ps, for the same reason one stage later.
- A three-input NAND with pfd_en in the stack released the flops when
  pfd_en was low. pfd_en now sits in the second NAND, whose output is rst.
- With pfd_en high through the operating point the pump bench found a state
  with vdig at 1.29 V, which stretched the pulse to 293 ps. The bench holds
  pfd_en low until 20 ns, as the logic does.
- On vdd the first cut took its inputs from vdig, so its input PMOS kept 0.2
  to 0.4 V of gate drive while the clock was high; the PFD now runs from the
  supply of its own inputs.
- The first reset path (OAI and four inverters of L = 0.3 um) gave 450 ps
  pulses, and one series stack in the OAI pull-up made up 2.5 ps wider than
  dn at zero error; the complement output through a minimum pass gate lagged
  by 25 ps. These were fixed in the vdd design and carried over.
