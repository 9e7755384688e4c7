Control logic
=============

The logic is SystemVerilog in ``rtl/``, clocked by the 100 MHz reference with
an asynchronous reset released synchronously. Today it holds the amplitude
state machine (aac_fsm), which is co-simulated with the transistor oscillator,
detector and comparators in the amplitude bench through ngspice's d_cosim and
Icarus. Every module is wrapped in one top module, holm_logic, because a second
Icarus co-simulation device in one run crashes ngspice.

Amplitude state machine
-----------------------

The code steps by one every 8 reference cycles after four agreeing samples of
amp_hi and amp_lo, and stops inside the window. The failure flag is raised and
the code stops when the code is at an end stop and still outside, when both
comparators are asserted, or when the direction reverses with no in-window
sample between. On a reversal the larger code is held. Once settled, the
tracking mode makes one check every 512 cycles.

Rules for the modules still to be written
-----------------------------------------

The sequencer, band search, frequency counter, gain trim, lock detector and
register block come with the model. They must keep these rules, which the
second reading of the plan added.

* Lock detector. The count error of each 16-cycle window is carried into the
  next instead of being discarded. Lock is dropped when the running sum reaches
  ±3, and the sum restarts only while unlocked. The logic bench holds a case
  with the oscillator stuck 5 MHz off with vtune at its limit, which must drop
  lock and restart band search.
* Frequency counter. A second copy of the coarse count is registered half a
  feedback period after the first, and the sampled Johnson phase selects the
  copy that is stable at the reference edge. The logic bench sweeps fb over its
  whole period against ref with the counter's clock-to-output delay included.
* Sequence. The nearest-band count is repeated after amplitude calibration and
  before gain trim, because calibration can move the frequency by several
  megahertz after band search.
* Gain trim. Kvco flatness of ±3 % is held over vmid ± 0.30 V, every lock
  voltage that remains possible after the band recount, and the model is run
  at both extremes.
