Control logic
=============

The logic is synthesisable SystemVerilog in ``rtl/``, one module a file, under
the top module pll_logic. It is clocked by the 100 MHz reference, and its
asynchronous reset is released through two flops. The only other clocks are
the edges of phase[0] (fb), which run the coarse part of the frequency
counter. The amplitude bench keeps co-simulating aac_fsm alone through
holm_logic.

.. list-table::
   :header-rows: 1

   * - Module
     - Function
   * - pll_ctrl
     - sequencer, fail causes, analog controls
   * - band_search
     - binary search over the MIM bank, then the nearest counted band
   * - aac_fsm
     - amplitude calibration and tracking
   * - freq_counter
     - 1 GHz divider cycles over 16, 64 or 512 reference cycles
   * - gain_trim
     - pump trim from the oscillator gain between vcal_lo and vcal_hi
   * - lock_detect
     - lock and loss of lock from 16-cycle counts
   * - regs
     - register block on a synchronous bus

Ports
-----

pll_logic has one input vector and one output vector, so that it can serve as
a single d_cosim device. On the device the bits are listed from the most
significant down.

.. list-table::
   :header-rows: 1

   * - Vector
     - Bits
     - Signal
   * - din[20:0]
     - 20
     - ref, the clock
   * -
     - 19
     - rst_n, asynchronous, active low
   * -
     - 18:14
     - phase[4:0] from div10, phase[0] is fb
   * -
     - 13, 12
     - amp_hi, amp_lo
   * -
     - 11
     - we
   * -
     - 10:8
     - addr[2:0]
   * -
     - 7:0
     - wdata[7:0]
   * - dout[31:0]
     - 31
     - pfd_en
   * -
     - 30:29
     - hold[1:0] (00 pumps, 01 vmid, 10 vcal_lo, 11 vcal_hi)
   * -
     - 28:24
     - trim[4:0]
   * -
     - 23:21
     - band[2:0]
   * -
     - 20:15
     - code[5:0]
   * -
     - 14:11
     - target[3:0]
   * -
     - 10
     - ref_fast (high closes the bypass of the reference filter)
   * -
     - 9
     - lock
   * -
     - 8
     - fail
   * -
     - 7:0
     - rdata[7:0]

Sequence
--------

Reset holds the PFD off, the pump in hold at vmid, band 4, the start code from
the CODE register and ref_fast high. The steps below follow in order, and each
forced value (CTRL force_band, force_code, force_trim) skips its steps, so a
bench with all three set reaches the loop right after the wait. The cycle
counts are those of the cold lock at tt in the logic bench (``signoff sim``
on commit 69f2a9e).

.. list-table::
   :header-rows: 1

   * - State
     - Step
     - Outputs
     - Cycles at tt
   * - 0 idle
     - CTRL enable low
     - hold vmid, ref_fast high
     - 4
   * - 1 wait
     - fixed wait for the regulators
     - hold vmid, ref_fast high
     - 128
   * - 2 search
     - binary search and the neighbour, 8 cycles of settling and a 64-cycle count a band
     - hold vmid
     - 303
   * - 3 amplitude
     - aac_fsm steps the code into the window
     - hold vmid
     - 16
   * - 4 recount
     - the kept band counted again, and its neighbour if needed
     - hold vmid
     - 78
   * - 5 trim
     - 128 cycles of settling and a 512-cycle count at vcal_lo, then at vcal_hi
     - hold vcal_lo, vcal_hi
     - 1289
   * - 6 acquire
     - pump released, PFD enabled, lock windows restart
     - pfd_en
     - 51
   * - 7 locked
     - aac_fsm tracks every 512 cycles when CTRL aac_track is set
     - pfd_en, lock
     -
   * - 8 failed
     - PFD off, pump at vmid, until restart or enable low
     - fail
     -

The wait is the top's parameter WAIT_CYCLES, which a co-simulation may
shorten. Loss of lock, and 1024 cycles in acquire without lock, start again at
band search. A failure of aac_fsm in any state after calibration has started moves
the sequencer to failed with its cause, and the code stays where aac_fsm
stopped it.

The 128 cycles of settling before each trim count are there because the
pump's hold takes 1.0 to 1.3 µs to settle within 5 mV from the far end of the
window (Charge pump and loop filter, Results). The plan's cold-lock budget of
about 16 µs has no such wait, so the cold lock takes 18.68 µs.

Registers
---------

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Bits
     - Reset
   * - 0
     - CTRL
     - restart[5] (reads 0), force_trim[4], force_code[3], force_band[2], aac_track[1], enable[0]
     - 0x03
   * - 1
     - TARGET
     - target[3:0], 0.40 V plus 50 mV a step
     - 4
   * - 2
     - BAND
     - band[2:0], written value used under force_band, reads the band in use
     - 4
   * - 3
     - CODE
     - code[5:0], start code (and the code under force_code), reads the code in use
     - 40
   * - 4
     - TRIM
     - trim[4:0], written value used under force_trim, reads the trim in use
     - 15
   * - 5
     - STATUS
     - lock[7], fail_cause[6:4], state[3:0]
     - 0

Writes take effect at the reference edge that samples we. rdata is registered,
so it shows the addressed register one cycle later. STATUS has no separate
fail bit, because nine bits do not fit, and fail is any non-zero cause (and
the fail output).

.. list-table::
   :header-rows: 1

   * - fail_cause
     - Meaning
   * - 1
     - amplitude window unreachable (direction reversed with no in-window decision between)
   * - 2
     - both comparators asserted
   * - 3
     - code at an end stop and still outside the window
   * - 4
     - no band within one band step of 2.000 GHz at vmid

The reset start code of 40 lies above code 32, at which the oscillator bench
runs every band at every corner, and away from the 31 to 32 carry.

Frequency counter
-----------------

The counter reads a running phase of the divider in 1 GHz cycles, ten times a
coarse count plus the Johnson step (0 to 9), and a count is the difference of
two readings. Back-to-back windows share their end readings, so the count
errors of successive windows add up to the true phase drift.

* The coarse count is a 10-bit Gray counter clocked by the falling edge of
  phase[0], half a feedback period after fb. A second copy takes it over on the
  rising edge.
* phase[4:0] and both copies are sampled together and pass through two flops.
* The sampled phase[0] selects the copy. With phase[0] high (steps 0 to 4) the
  first copy last moved at least half a period before, and with phase[0] low
  the second did, so the selected copy is never read near its own edge.
* A single copy would be read with the new phase and the old count whenever a
  reference edge falls within the flop's clock-to-output time after its edge,
  ten counts wrong.

Resolution is 3.1 MHz of oscillator frequency over 64 cycles and 0.39 MHz
over 512.

Band search
-----------

The binary search tries bands 4, then 2 or 6, then an odd band, at vmid, and
keeps a bit when the count is at or above 640 (2.000 GHz). Its last trial is
always odd, so it then counts the neighbour on the side of the error (the next
slower band for a fast trial, except at band 7), and keeps whichever count is
nearer 640. Band 0 is reached this way. The search fails with cause 4 when the
kept band's error is larger than the difference between the two counted
bands, which is one band step at that corner. After amplitude calibration the
kept band is counted again, because calibration moves the frequency. If it is
still within half that band step of 640 it stays, and otherwise its neighbour
on the side of the error is counted and judged as above.

Each decision is spread over three cycles so that each fits the slow corner.
Synthesis builds a comparison of two registers as a ripple of majority cells,
about 0.8 ns a bit at the slow corner, so a negate and a comparison cannot
share a cycle, and a whole 14-bit comparison does not fit in one.

.. list-table::
   :header-rows: 1

   * - Cycle
     - Registered
   * - count done
     - the count, whether it is at or above 640, \|count − 640\| and
       \|last count − count\|, each magnitude picked from both signs of its
       difference formed side by side
   * - compare (last and neighbour passes only)
     - for each of the four comparisons a ≤ b, the upper halves' less and
       equal (bits 13 to 7) and the lower halves' at most (bits 6 to 0)
   * - decide
     - band, the kept band's count and magnitude, the band step, no_band and
       done, with each comparison joined from its halves by two gates

The binary trials decide from the registered side of 640 alone, so only the
last and neighbour counts wait one cycle more. The search takes 303 cycles and
the recount 78 at tt, against 302 and 77 before, and the cold lock 18.68 µs
against 18.66 µs at every corner (logic bench, commits e8709dd and 69f2a9e).

Amplitude state machine
-----------------------

The code steps by one every 14 reference cycles after four agreeing samples of
amp_hi and amp_lo, and stops inside the window. The 14 cycles are the
detector's 60 ns, two synchronizer flops, four samples and the history
register, plus one for the comparators, so that every sample of a decision
was taken after the last step. The failure flag is raised and the code stops
when the code is at an end stop and still outside, when both comparators are
asserted, or when the direction reverses with no in-window sample between. On
a reversal the larger code is held. Once settled, the tracking mode makes one
check every 512 cycles.

Gain trim
---------

The count difference between vcal_hi and vcal_lo over 512 cycles is 1.28
counts per MHz/V. The gain is estimated at the lock voltage, where Kvco is
1/16 higher per volt above the middle of the taps, from the same two counts,
in 1/128 count (5120 counts is 2.000 GHz)::

  estimate = 128·(high − low) + 2·(2·5120 − low − high)

Each trim code multiplies the pump current by 1.0284, and trim 15 is right
at 97.25 MHz/V (REFERENCE_GAIN 15933), as in the model's gain trim. The trim
is the code whose current ratio lies nearest the reference over the
estimate, from 31 thresholds at the geometric midpoints between codes, and
it saturates at 0 and 31. A difference or estimate of zero or below gives
31.

The difference high − low and the offset 2·5120 − low − high are registered
with the high count (2·5120 − low already with the low count), and then the
estimate, the 31 comparisons and the count of thresholds above the estimate
take one clock cycle each. Computed in one cycle the estimate, comparisons
and count missed setup by 3.06 ns at the slow corner of the routed logic, and
with only the estimate registered by 0.64 ns. The difference and offset add
no cycle. The timing of each stage is in the flow's note (Logic through the
stock flow).

Lock detector
-------------

Windows of 16 cycles start on the rising edge of pfd_en, so the first lock
decision comes two windows after the pump is released. Lock is asserted on two
consecutive counts within ±1 of 160. While locked, each window's error is
added to a running sum, and lock is lost when the sum reaches ±3. While
unlocked the sum stays at zero, so the sum counts only phase drift after lock.
A locked loop sits with its feedback edge on a Johnson edge, so its sum
toggles within ±1. In the cold-lock cases it never left ±1 over 40 windows at
any corner.

Logic bench
-----------

``benches/logic/bench.py`` (command bench logic) runs the reset test and then
every case below in one cocotb run on Icarus, with the loop model as the plant
(``benches/logic/plant.py``).

* With the pump on hold, the oscillator runs at the model's tuning curve at the
  hold level, and the Johnson edges follow from its frequency.
* Once pfd_en is high, the model's edge-by-edge Loop takes over, started at the
  oscillator's present phase, with the pump current scaled to the trim in use.
  The Johnson edges are placed evenly between its feedback edges, so the
  counts follow the model's phase exactly.
* amp_hi and amp_lo come from the corner's amplitude table at the code of 60 ns
  before, against a window of ±3.75 % around the target. The model's
  parameter files have no amplitude table yet, and then both comparators read
  inside the window at every code, so the cold lock's calibration settles at
  the start code.
* The testbench top replaces both coarse copies by copies that switch a flop's
  clock-to-output delay after their clock edge, because zero-delay RTL hides
  the race between count and phase. The delays are the kit's dfrtp_1 at a
  light load from the sky130_fd_sc_hd Liberty files: 196 ps (ff), 307 ps (tt)
  and 631 ps (ss).
* A phase edge that would fall exactly on a reference edge is moved 1 fs
  later, so no sample is a race.

.. list-table::
   :header-rows: 1

   * - Case
     - What is checked
     - Result
   * - cold_lock_tt, _ss, _ff
     - the wait with ref_fast high, PFD off, hold at vmid, band 4 and code 40,
       lock from reset with the corner's parameters, the band nearest 2.000 GHz
       at vmid, trim within one code of the model's gain trim, lock held for 40
       windows with a running sum within ±1
     - pass, 18.68 µs at every corner, with the band and trim that
       the parameter files call for
   * - amplitude_both_sides
     - codes 38 to 42 inside the window at 0.6 V (10 mV steps), calibration
       from codes 20 and 60 stops at 38 and 42; only code 10 inside (40 mV
       steps), calibration from codes 20 and 2 stops at 10; no failure
     - pass
   * - unreachable_window
     - steps of 50 mV around a 45 mV window at 0.6 V: fail with cause 1, the
       code stopped for 1000 cycles, PFD off
     - pass, code 10 held
   * - both_comparators
     - fail with cause 2
     - pass
   * - end_stop
     - amplitude below the window at every code: fail with cause 3 at code 63
     - pass
   * - no_band
     - tt curves moved so that band 7 at vmid lies two band steps above 2.000 GHz (13 % fast): fail with cause 4 before calibration
     - pass
   * - stuck_5mhz_off
     - locked at tt, then the oscillator held 5 MHz below 2.000 GHz: lock
       dropped within four windows and band search restarted
     - miss, 7.9 windows
   * - stuck_10mhz_off
     - the same 10 MHz below, 159.2 counts a window
     - miss, 4.9 windows
   * - fb_sweep_around_ref
     - fb held at 21 offsets from −1 ns to +1 ns of ref: lock with the second
       window after pfd_en and held for twelve, every count equal to the
       divider cycles that passed
     - pass, 210 windows
   * - fb_sweep_period_ff, _tt, _ss
     - fb slid over its whole period (1.25 MHz high) with each corner's flop
       delay, every count exact
     - pass, 104 windows each
   * - band_search_ss_band0
     - ss curves moved so that 2.000 GHz lies nearest band 0 at vmid (design
       review case 6)
     - pass, band 0

Through ``signoff sim`` on a loaded machine the whole bench took 3.1 CPU
minutes and 3.1 wall minutes. It prints one
line a case, ``failures`` (the number of missed cases), ``unreachable_flagged``
(1 when the unreachable case passed) and ``reset_unknown_outputs``, and the tt
cold-lock time as a comment line. ``benches/logic/cold_lock.py PARAMETERS``
runs the cold-lock case alone on a parameter file and prints ``cold_lock_us``
(about 13 s).

The stuck cases miss the plan's four windows. A loop 5 MHz off at the
oscillator drifts 0.4 counts a window, and the plan's 159.2 counts a window
is 10 MHz. With 1 ns of resolution and a locked sum anywhere within ±1, the
±3 rule needs 5 to 10 windows at 5 MHz and 2.5 to 5 at 10 MHz, and no
threshold that a locked loop cannot reach can drop lock within four windows
at 5 MHz. A loss at ±2 would meet four windows at 159.2 counts a window (3.75
at worst), but we keep the plan's ±3 for its margin against a loop that is
still settling when lock is asserted.

Reset test
----------

``benches/logic/reset_test.py [FILES]`` builds pll_logic (by default from
``rtl/``, or from the files given, such as a routed netlist with its cell
models) with ``benches/logic/reset_bench.sv``. It asserts reset with the
divider running, releases it and samples every output bit at each reference
edge for 4 µs. It prints the number of output bits that were ever unknown
and exits non-zero if it cannot build or finish. The RTL gives 0, and so does
a generic Yosys netlist of pll_logic with Yosys's cell models, which was tried
once by hand. The unit testbench also passes on generic netlists of the
counter, band search, gain trim, lock detector and registers.

Design failures
---------------

* With a decision every 8 cycles, as first planned, the samples of a decision
  were taken before the comparators had seen the last step through the 60 ns
  detector, so the code stepped once more than the comparators asked. From
  codes 20 and 60 calibration stopped at 39 and 41 instead of 38 and 42, one
  code inside the window, and the unreachable case held code 9 instead of the
  larger code 10. With a window one code wide (40 mV steps) calibration
  settled at codes 9 and 11, outside the window on either side. The decision
  interval is now 14 cycles.
* With the two qualifying windows included in the running sum, a healthy
  loop sat at a sum of +2 after lock, one count from a false loss, because the
  phase was still settling when lock was asserted. The sum now starts at zero
  on lock.
* A trim target of 100 MHz/V at code 15 left the trim two codes below the
  model's, which uses the 104.9 MHz/V that the filter was sized for.

Fault
-----

``tests/faults/logic_fail_while_tracking.patch`` makes the sequencer watch the
amplitude loop's failure only while tracking in lock, so a calibration that
cannot succeed raises no flag. The logic bench then reads
``unreachable_flagged = 0`` and the row logic_unreachable_window fails.
