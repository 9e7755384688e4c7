Design review findings
======================

The plan was reviewed twice before design work. The first review found the
twelve faults below, each with a failing case worked by hand or with small
edge-by-edge loop models, and the plan was fixed before any circuit was drawn.
A second reading of the plan found five more cases (S1 to S5). Where the part
that covers a finding is not built yet, the finding is held open by the pending
row named in the last column, and that row stays in signoff/pending until the
test exists.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 26 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - At 60 MHz/V the varactor gives 2.25 % at the lowest band at ss, under the 2.5 % row, and MIM at +11.5 % cuts band overlap to about 20 %.
     - blocks varactor_range, band_overlap
     - Kvco near 100 MHz/V, MIM unit at most 0.64 of the varactor's swing.
     - vco bench at tt, ss and ff (band_overlap, varactor_range)
   * - 2
     - The varactor puts about 2 pF on vtune beside a 0.6 pF C2, which drops the phase margin to 40 to 45 degrees.
     - blocks phase_margin, model_agreement
     - The vco bench measures the vtune capacitance at every corner, and the filter's C2 is sized as the total less that measurement.
     - vco bench (vtune_cap_pf); loop bench; pending rows phase_margin and model_agreement until the model exists
   * - 3
     - A 4-bit trim, the secant Kvco and a count of ±1 add to ±10 % of loop gain, which leaves 10.2 ps at cycle 40.
     - risks lock_settle_error, loop_bandwidth
     - 5-bit trim in about 2.8 % steps, taps at vmid ± 0.25 V, trim after amplitude calibration.
     - pump bench trim end points; pending rows lock_settle_error and loop_bandwidth until the model and gain trim exist
   * - 4
     - Two 1 % comparator offsets shrink a 5 % window below the 3.5 % code step, so the code toggles with no flag.
     - blocks amplitude_reversals
     - Window ±3.75 %, each comparator at most 1 % at 3 sigma, fail on a reversal with no in-window sample.
     - amplitude bench (amplitude_reversals); pending window rows until the mismatch bench exists
   * - 5
     - A follower detector falls short of the peak by 60 to 72 mV, rising a third over temperature, so fixed-ratio references miss by up to 13.7 % at the slow-cold crossing.
     - risks amplitude_error
     - Window offsets from a bandgap current less a PTAT share, fitted per target.
     - amplitude bench at 0.4, 0.6 and 0.8 V; crossings outside CI not yet run
   * - 6
     - A binary band search from band 4 never counts band 0, and keeps band 1 with vtune 50 mV from its limit at ss.
     - risks lock in use
     - Count the neighbour of the result and keep the nearest counted band.
     - pending row logic until band_search exists
   * - 7
     - In lock the reference-domain sample of the Gray count lands on its transition, so counts read 150 or 170.
     - risks lock_settle_detect
     - Coarse count clocked by the Johnson bit half a feedback period after fb, lock within ±1 and loss at ±3.
     - pending rows lock_settle_detect and logic
   * - 8
     - The filtered regulator reference reaches 38 % by the end of the 128-cycle wait, so band search counts a half-started oscillator.
     - risks cold start
     - ref_fast bypass held by the sequencer during the wait.
     - bias cell (ref_fast switch across the filter resistor); pending rows cold_lock and logic
   * - 9
     - The supply-spur sum left out ripple carried by the regulator's reference, −32 dBc alone with a 1 MHz pole.
     - risks supply_spur_1mhz
     - Reference filter at 20 kHz, spur budget split into five paths.
     - bias bench (filter pole); pending rows supply_spur_1mhz and supply_spur_20mhz
   * - 10
     - A window bench of long transients takes 46 minutes on 8 cores for 90 samples.
     - risks CI time
     - Detector transfer from short transients and comparator trips by slow ramps.
     - pending window rows until the window bench exists
   * - 11
     - The fixed counts alone take 19.2 µs, not the 17 µs claimed.
     - minor
     - 64-cycle band counts, about 16 µs in all.
     - pending row cold_lock
   * - 12
     - A free-running lock window asserts lock near cycle 50 instead of 35.
     - minor
     - The window restarts on pfd_en.
     - pending row lock_settle_detect
   * - S1
     - One count in 160 is 12.5 MHz, so a loop stuck 5 MHz off with vtune at its limit keeps lock asserted and never restarts band search.
     - blocks lock in use
     - The lock detector carries the count error from window to window, drops lock when the running sum reaches ±3, and restarts the sum only while unlocked (doc/logic.rst). A bench case with the oscillator stuck 5 MHz off joins the logic bench.
     - pending row lock-detect-running-sum
   * - S2
     - During calibration a reference edge between the Johnson phase change and the coarse counter's update reads the new phase with the old coarse count, an error of 10 counts.
     - blocks gain trim and band search
     - A second coarse copy registered half a feedback period later, selected by the sampled Johnson phase, and a bench sweep of fb over its whole period with counter delay (doc/logic.rst).
     - pending row counter-coarse-fine-skew
   * - S3
     - The settling error was signed and corrected by an offset taken from the same 40-cycle run, so an undershoot of −12.7 ps would pass.
     - blocks lock_transistors_*, lock_settle_error
     - The loop bench reports the magnitude of the raw error at cycle 40, the worse of starts 50 ps late and 50 ps early, with no offset subtracted. The static offset is held by its own budget and is printed by the pump bench.
     - loop bench (final_error_ps); pending row lock_settle_error for the model's settling run
   * - S4
     - Nothing required div2 to work at the lowest amplitude setting (0.36 V differential peak after calibration at the 0.4 V target).
     - risks lock at target 0
     - div2 is specified from 1.75 to 2.3 GHz with 0.35 V differential peak at every corner (doc/ports.rst), and the divider bench drives it at that amplitude.
     - divider bench at 0.35 V; pending row div2-in-amplitude-bench
   * - S5
     - Band search runs at the high start code, and amplitude calibration can then move the frequency by 8 MHz, so lock may fall outside the range where Kvco flatness is held.
     - risks lock_settle_error between corners
     - The nearest-band count is repeated after amplitude calibration and before gain trim, and Kvco flatness is held over vmid ± 0.30 V (doc/logic.rst).
     - pending rows band-recount-after-calibration and kvco-flatness-wide
