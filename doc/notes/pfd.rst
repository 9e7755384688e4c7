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

Width step at a short reset
---------------------------

We looked for the step of the cell of commit 5c85b81 with a PFD-only deck,
run by hand at each corner. It has vdig from an ideal 1.5 V source, ref and
fb from 50 ohm sources with 100 ps edges through their own refbuf with
20 fF of route each, and on each of up, upb, dn and dnb 10 fF of route and
the pump's two crossing inverters (2/1 um and 4/2 um on vdd). The skew (fb
less ref) is 0, +20, -20, +50, -50, +100 and -100 ps, each held for three
cycles, and the widths are read at 0.75 V in the last cycle of each. The step
is (up width less dn width) less the skew. Every run was symmetric to
0.01 ps, so only the positive skews are listed.

For the cell of 5c85b81 the deck gives a reset of 109.0, 160.1 and 73.7 ps
at tt, ss and ff, against 125.9, 148.9 and 104.8 ps on the pump bench. Its
step at ff is +2.16, +2.78 and +2.85 ps at 20, 50 and 100 ps, against
+3.23, +5.14 and +6.11 ps behind the steered pump. The deck holds two thirds
of the step at 20 ps and half of it at 100 ps. The rest was not found here.

Mechanism
~~~~~~~~~

Edge times in the deck at tt, for the cell of 5c85b81 and for the cell with
its output chains twice as wide:

.. list-table::
   :header-rows: 1

   * - Cell, skew
     - clock to up, clock to dn (ps)
     - rst to B rising, ref flop and fb flop (ps)
     - rst to up falling, rst to dn falling (ps)
   * - 5c85b81, 0
     - 164.1, 164.1
     - 49.4, 49.4
     - 142.8, 142.8
   * - 5c85b81, +20
     - 164.1, 164.2
     - 49.6, 49.3
     - 144.1, 142.2
   * - 5c85b81, +100
     - 164.2, 164.1
     - 49.9, 49.3
     - 145.5, 142.5
   * - chains twice as wide, +20
     - 164.3, 164.3
     - 54.9, 54.6
     - 144.4, 143.7
   * - chains twice as wide, +100
     - 164.3, 164.2
     - 55.3, 54.6
     - 145.2, 143.8

Both pulses start cleanly, and the leading flop's B node rises only 0.3 to
0.6 ps later than the lagging one's. The leading output falls 1.9 to 3.0 ps
later, so most of the step is in the output chains. The chain from B to up
takes about 123 ps, longer than the pulse. When the end of the pulse
reaches the lagging chain, its nodes are still swinging from the start, so
it returns sooner than the leading chain, whose nodes have settled. The
step therefore grows with the skew until the leading chain has settled, and
at tt it hardly moves from 50 to 100 ps. The slow node is the first stage's
output (4.1/3 um on B, standard NMOS). Doubling stages two and three alone
loads it more and doubles the step, and doubling all three removes about
two thirds of it.

The rest is on B itself. With the chains doubled, the B rise still differs
by 0.3 to 0.7 ps, and it follows the width of the reset inverter's PMOS
(MPSu, MPSd, 10 um), whose gate hangs on B. Halving it halves the remaining
step, and 3 um leaves 0.18 to 0.34 ps. We read this as that gate's load on B
changing while su completes its rise, which the leading flop's su has done
and the lagging flop's has not. A smaller MPS slows su and lengthens the
reset, and a 32 um precharge and reset NAND NMOS of 4 um (half the load on
su) win part of it back.

Trials
~~~~~~

Changes are to the cell of 5c85b81. "Chains" scales every device of both
output chains of both flops, the pass gates included.

.. list-table::
   :header-rows: 1

   * - PFD, deck at tt
     - reset_ps
     - step at 20, 50, 100 ps (ps)
     - What it showed
   * - cell of 5c85b81
     - 109.0
     - +1.98, +2.86, +2.96
     - the step of the pump bench, two thirds as large
   * - output route loads 0.01 fF instead of 10 fF
     - 113.4
     - +0.98, +1.40, +1.46
     - half of the step is the chains' speed
   * - stages two and three twice as wide
     - 94.7
     - +4.27, +6.61, +7.09
     - the first stage is the slow one
   * - chains twice as wide
     - 122.4
     - +0.75, +1.17, +1.39
     - two thirds of the step removed
   * - chains three times as wide
     - 131.8
     - +0.84, +1.40, +1.60
     - no better than twice, with more load on B
   * - first stage twice as wide, the rest unchanged
     - 126.3
     - +0.99, +1.48, +1.60
     - less than doubling the whole chain
   * - first stage three times as wide, the rest unchanged
     - 137.5
     - +0.83, +1.26, +1.34
     - close to the whole chain doubled, with a longer reset
   * - first stage three times, stages two and three twice as wide
     - 135.6
     - +0.65, +1.07, +1.30
     - the best change of the chains alone
   * - chains twice, first stage NMOS lvt
     - 116.5
     - +0.75, +1.16, +1.35
     - no change
   * - chains twice, evaluation NMOS 16 um
     - 132.9
     - +0.81, +1.39, +1.73
     - a faster B fall does not help
   * - chains twice, evaluation NMOS 12 um, MPS 5 um, MPB 32 um, reset NAND NMOS 4 um
     - 136.6
     - +0.35, +0.56, +0.67
     - as the row without the wider evaluation devices
   * - chains twice, MPB 32 um
     - 115.9
     - +0.73, +1.09, +1.17
     - the wider precharge alone gives little
   * - chains twice, MPS 5 um
     - 143.5
     - +0.41, +0.67, +0.79
     - the reset inverter's PMOS is the second source
   * - chains twice, MPS 5 um, MPB 32 um
     - 137.7
     - +0.34, +0.55, +0.63
     - the precharge wins back 6 ps of reset
   * - chains twice, MPS 3 um, MPB 32 um
     - 165.2
     - +0.18, +0.29, +0.34
     - the smallest step, but the reset is out of the aim
   * - chains twice, MPS 3 um, MPB 32 um, reset NAND NMOS 5 um
     - 154.4
     - +0.22, +0.34, +0.39
     - the reset is still out of the aim
   * - chains twice, MPS 5 um, MPB 32 um, reset NAND NMOS 5 um
     - 133.1
     - +0.36, +0.55, +0.67
     - as E
   * - chains twice, MPS 5 um, MPB 32 um, reset NAND NMOS 4 um (E)
     - 133.7
     - +0.34, +0.52, +0.62
     - the candidate
   * - E with MNA 14 um
     - 132.9
     - +0.34, +0.52, +0.63
     - no change
   * - E with the first stage 1.5 times instead of twice
     - 125.2
     - +0.56, +0.83, +0.92
     - a shorter reset costs step
   * - chains twice, MPS 4 um, MPB 32 um, reset NAND NMOS 4 um (F)
     - 140.8
     - +0.29, +0.44, +0.51
     - a smaller step than E, with a longer reset

A PMOS lvt reset inverter could not be run, since the kit's pfet_01v8_lvt
has no model at L = 0.15 um.

At the other corners in the deck:

.. list-table::
   :header-rows: 1

   * - PFD, deck
     - reset_ps
     - step at 20, 50, 100 ps (ps)
   * - cell of 5c85b81, ss
     - 160.1
     - +1.65, +2.84, +3.23
   * - cell of 5c85b81, ff
     - 73.7
     - +2.16, +2.78, +2.85
   * - chains twice, MPS 5 um, ff
     - 99.4
     - +0.35, +0.52, +0.55
   * - E, ss
     - 190.7
     - +0.32, +0.65, +0.83
   * - E, ff
     - 92.8
     - +0.25, +0.38, +0.43
   * - F, ss
     - 201.5
     - +0.26, +0.53, +0.71

E meets the width aim (0.5 ps at 20 ps, 2 ps at 100 ps) at all three
corners in the deck. Its reset in the deck is 92.8 to 190.7 ps, while the
deck spreads the cell of 5c85b81 over 73.7 to 160.1 ps where the pump bench
gave 104.8 to 148.9 ps, so the reset aim must be judged on the pump bench.
We drew E into a working copy of the cell for runs of the pump bench at ff
and ss behind the present pump (``signoff sim signoff/pll.toml pump
--corner CORNER``).
The cell itself was left as it is.

.. list-table::
   :header-rows: 1

   * - PFD, pump bench at ff unless given
     - reset_ps
     - width error (ps)
     - charge gain at +20, +50, +100 ps and at -20, -50, -100 ps
     - What it showed
   * - cell of 5c85b81 (from above)
     - 104.2
     - -6.1
     - not read
     - the step
   * - E
     - 130.0
     - -2.7
     - 1.501, 1.349, 1.204 and 1.408, 1.246, 1.117
     - the width error is 0.44 of that of the cell of 5c85b81, the gain is
       the pump's, whose units need the longer pulse, and the bench stopped
       because the gain at +20 ps still moved by 0.0024
   * - E, at ss
     - 182.4
     - +2.7
     - 1.935, 1.695, 1.449 and 2.003, 1.699, 1.391
     - the reset is out of the aim at ss, and the bench stopped because a
       gain still moved by 0.0074

The width error on the pump bench is twice that of the main cell (1.31 ps
on the same bench) and six times the deck's 0.43 ps at ff, so most of
the step on this bench is not in the deck. The reset of E on the pump bench is
25 ps longer than that of 5c85b81 at ff and 34 ps longer at ss, where it
misses the aim. E was not run on the pump bench at tt.

The reset NAND's input order, equal loading of both flops at every instant
and outputs taken from a node that the reset clears directly were not
tried. The NOR first stages of the trials behind the steered pump kept the
slow chains, which is why their step fell only as the pulse grew. None of
these cells was committed, and the cell keeps the 350 ps reset.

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
