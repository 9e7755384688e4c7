Design review findings
======================

The plan was reviewed twice before design work. The first review found the
twelve faults below, each with a failing case worked by hand or with small
edge-by-edge loop models, and the plan was fixed before any circuit was drawn.
A second reading of the plan found five more cases (S1 to S5). The last column
names the bench or test that covers each finding.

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
     - vco bench (vtune_cap_pf); model bench (phase_margin_deg with the varactor in C2); loop bench model_error_pct
   * - 3
     - A 4-bit trim, the secant Kvco and a count of ±1 add to ±10 % of loop gain, which leaves 10.2 ps at cycle 40.
     - risks lock_settle_error, loop_bandwidth
     - 5-bit trim in about 2.8 % steps, taps at vmid ± 0.25 V, trim after amplitude calibration.
     - model bench (bandwidth_mhz, settle_error_ps); logic bench cold-lock cases, which check the trim that gain trim sets
   * - 4
     - Two 1 % comparator offsets shrink a 5 % window below the 3.5 % code step, so the code toggles with no flag.
     - blocks amplitude_reversals
     - Window ±3.75 %, each comparator at most 1 % at 3 sigma, fail on a reversal with no in-window sample.
     - amplitude bench (amplitude_reversals); window bench, 30 mismatch samples at each target
   * - 5
     - A follower detector falls short of the peak by 60 to 72 mV, rising a third over temperature, so fixed-ratio references miss by up to 13.7 % at the slow-cold crossing.
     - risks amplitude_error
     - Window offsets from a bandgap current less a PTAT share, fitted per target.
     - amplitude bench at 0.4, 0.6 and 0.8 V; crossings outside CI not yet run
   * - 6
     - A binary band search from band 4 never counts band 0, and keeps band 1 with vtune 50 mV from its limit at ss.
     - risks lock in use
     - Count the neighbour of the result and keep the nearest counted band.
     - logic bench case band_search_ss_band0
   * - 7
     - In lock the reference-domain sample of the Gray count lands on its transition, so counts read 150 or 170.
     - risks lock_settle_detect
     - Coarse count clocked by the Johnson bit half a feedback period after fb, lock within ±1 and loss at ±3.
     - logic bench fb sweeps (±1 ns around ref and over the whole period with the flops' delays); model bench settle_lock_detect
   * - 8
     - The filtered regulator reference reaches 38 % by the end of the 128-cycle wait, so band search counts a half-started oscillator.
     - risks cold start
     - ref_fast bypass held by the sequencer during the wait.
     - bias cell (ref_fast switch across the filter resistor); logic bench cold-lock cases check the wait's outputs
   * - 9
     - The supply-spur sum left out ripple carried by the regulator's reference, −32 dBc alone with a 1 MHz pole.
     - risks supply_spur_1mhz
     - Reference filter at 20 kHz, spur budget split into five paths.
     - bias bench (filter pole); model bench spur paths (spur_1mhz_vref_dbc, spur_20mhz_vref_dbc)
   * - 10
     - A window bench of long transients takes 46 minutes on 8 cores for 90 samples.
     - risks CI time
     - Detector transfer from short transients and comparator trips by slow ramps.
     - window bench times in the README
   * - 11
     - The fixed counts alone take 19.2 µs, not the 17 µs claimed.
     - minor
     - 64-cycle band counts, about 16 µs in all.
     - model bench cold_lock_us (18.6 us, from the logic's whole sequence against the model)
   * - 12
     - A free-running lock window asserts lock near cycle 50 instead of 35.
     - minor
     - The window restarts on pfd_en.
     - logic bench cold-lock cases (lock on the second window after pfd_en); model bench settle_lock_detect
   * - S1
     - One count in 160 is 12.5 MHz, so a loop stuck 5 MHz off with vtune at its limit keeps lock asserted and never restarts band search.
     - blocks lock in use
     - The lock detector carries the count error from window to window, drops lock when the running sum reaches ±3, and restarts the sum only while unlocked (doc/logic.rst). A bench case with the oscillator stuck 5 MHz off joins the logic bench.
     - logic bench cases stuck_5mhz_off and stuck_10mhz_off, both listed misses (finding L1 below)
   * - S2
     - During calibration a reference edge between the Johnson phase change and the coarse counter's update reads the new phase with the old coarse count, an error of 10 counts.
     - blocks gain trim and band search
     - A second coarse copy registered half a feedback period later, selected by the sampled Johnson phase, and a bench sweep of fb over its whole period with counter delay (doc/logic.rst).
     - logic bench fb sweeps with the ff, tt and ss flop delays
   * - S3
     - The settling error was signed and corrected by an offset taken from the same 40-cycle run, so an undershoot of −12.7 ps would pass.
     - blocks lock_transistors_*, lock_settle_error
     - The loop bench reports the magnitude of the raw error at cycle 40, the worse of starts 50 ps late and 50 ps early, with no offset subtracted. The static offset is held by its own budget and is printed by the pump bench.
     - loop bench (final_error_ps); model bench settle_error_ps, raw magnitude at both lock points and both signs
   * - S4
     - Nothing required div2 to work at the lowest amplitude setting (0.36 V differential peak after calibration at the 0.4 V target).
     - risks lock at target 0
     - div2 is specified from 1.75 to 2.3 GHz with 0.35 V differential peak at every corner (doc/ports.rst), and the divider bench drives it at that amplitude.
     - divider bench at 0.35 V; amplitude bench at the 0.4 V target with div2 loading the tank and its count checked
   * - S5
     - Band search runs at the high start code, and amplitude calibration can then move the frequency by 8 MHz, so lock may fall outside the range where Kvco flatness is held.
     - risks lock_settle_error between corners
     - The nearest-band count is repeated after amplitude calibration and before gain trim, and Kvco flatness is held over vmid ± 0.30 V (doc/logic.rst).
     - logic bench cold-lock cases (recount after calibration); vco bench kvco_flat_pct over vmid ± 0.30 V; pending row kvco-flatness

Review of the first landing
---------------------------

A third reading, of the first landing's netlists, benches and CI logs, found
the ten cases R1 to R10. The fixes below are in the design; none eases a
limit. Where a fix is not complete the pending row named in the last column
holds it open.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 26 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Tail legs sized from a sheet resistance with no head term gave weights of 1 : 1.88 : 3.35 : 7.54 : 13.3 : 21.5, a 12.7 % fall from code 31 to 32 and low-code steps of 4 to 6 %.
     - blocks amplitude rows
     - Every bit is 2^i copies of one unit leg, and the fixed share is 21 of the same units (5.5 kohm), which leaves both ends of the array two codes to spare at the lock bands. The reset start code is 40, off the major carries.
     - vco bench 64-code sweep (rows tail_step_largest and tail_step_monotonic of our own configuration); pending row amplitude-code-step for the 3.5 % budget
   * - R2
     - The feedback path's delay moved 370 to 1230 ps per volt of vdd, which alone puts the 1 MHz supply spur near −24 dBc, and vosc pushing of −129 MHz/V gave −37 to −43 dBc at 20 MHz.
     - blocks supply_spur rows
     - The phase path runs from vdig, a second regulator instance. The varactor gates are coupled through MIM and biased from filtered followers in the bias cell, which brings vosc pushing to 2 to 3 MHz/V. Each regulator's rejection is measured at the load it serves.
     - model bench (supply_spur_1mhz, supply_spur_20mhz and each path); divider bench phase-path sensitivity; regulator bench
   * - R3
     - A peaked C-V curve gave Kvco of 53 to 117 MHz/V over the band, 0.7 to 1.2 times the design gain at the lock point, and R1 from \|Z(fc)\| = R1 left the crossover 6 % low.
     - blocks lock_settle_error, loop_bandwidth
     - Six varactor steps on three staggered biases, R1 sized for a loop gain of 1 at crossover with C2 and the pole, and the settling run at both band-edge lock points.
     - vco bench (kvco_flat_pct); model bench (settle_error_ps at both lock points, bandwidth_mhz, phase_margin_deg)
   * - R4
     - The amplitude bench ignored the fail flag and counted reversals from code changes, so an unreachable window passed with zero reversals.
     - bench could pass a failure
     - A run with fail raised fails the bench, and reversals are counted from the state machine's decisions.
     - amplitude bench; tests/test_amplitude.py
   * - R5
     - Detector followers of 20/0.15 gave about 3.8 % of the target at 0.4 V at 3 sigma, against 1.5 % for detector and comparators together.
     - risks window rows at 0.4 V
     - Followers of 40/0.3. Under mismatch detector and comparators together still reach about 3 % at 0.4 V.
     - window bench, 30 samples at each target; pending row amplitude-mismatch-budget
   * - R6
     - CI took 87 and 109 minutes on 8 cores, mostly amplitude runs behind a free search.
     - blocks every landing
     - Start codes predicted from a short sweep, starts two codes outside the window, an 8-cycle tracking interval in the bench's build of the logic, KLU, shorter loop and cycles chains, one pool for the model bench.
     - bench times in the README; pending row ci-time
   * - R7
     - Leaf schematics were written by a Python schematic writer, a second source to keep in step.
     - style
     - The committed schematics are the sources, edited directly, and the writer and its check are removed.
     - the tree (cells/ holds schematics only)
   * - R8
     - The cycles bench enabled the pump 60 ns after start-up while vosc was still settling, so the correction sign read −1 at ss and ff.
     - blocks lock_cycles_sign
     - The cycles and loop benches start from the regulators' settled state.
     - cycles bench (correction_sign, read from the late start's vtune move less the early start's, loop note) at tt, ss and ff
   * - R9
     - The amplitude bench started two codes either side of the code where its search stopped, which is the window's edge, so one start at ss began inside the window.
     - bench could pass without calibrating
     - Each start is two codes outside the window's code range from the sweep, and the bench fails when a start settles fewer than two codes away.
     - amplitude bench
   * - R10
     - ``make lock`` stopped with Error 1 after 29 minutes on an unmeasured row, so the lock plot was never written.
     - the main command fails
     - The target draws the plot whenever the bench finished and fails only when a lock row is missed.
     - ``make lock`` on a clean clone
   * - L1
     - The plan's loop stuck 5 MHz off reads 159.2 counts a window, which is 10 MHz. At 5 MHz it reads 159.6, so a running sum must reach ±3 over about 7.5 windows, not four.
     - logic bench case
     - None in the lock rule, whose ±3 keeps a healthy loop, which sits within ±1, locked. The logic bench keeps the four-window case as a listed miss.
     - logic bench cases stuck_5mhz_off and stuck_10mhz_off; pending row logic_bench_failures

Review after the oscillator core was drawn
------------------------------------------

A fourth reading, of the netlists, benches, logic, model and result files
after the core was drawn, found the twelve cases R11 to R22, worked with short
single-thread runs of the pump, the PFD and the C2C converter, Icarus runs of
the lock detector and runs of the model. None eases a limit. Rows marked
"later work" belong to the oscillator and lock-detection work that follows
the phase path, and their pending rows hold them open until then.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 26 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R11
     - The ideal loop alone leaves 9.3, 8.7 and 10.7 ps at cycle 40 with its crossover at 2.37, 2.36 and 2.24 MHz, and gain trim cannot see R1, the pump's charge gain of 1.51 to 1.64 or the trim's own current.
     - blocks lock_settle_error
     - Crossover 2.65 MHz. Gain trim corrects the secant Kvco between vcal_lo and vcal_hi to the lock voltage read off the same two counts (a slope of 1/16 a volt, no divide in the logic), and the model runs each band-edge lock point at the trim the logic picks there, with the charge gain from a run that holds each skew for ten cycles. Every band-edge point lands within ±3.5 % (worst +3.25 % at the upper point at ss). The zero stays at fc/9 and the pole at 2.9·fc: the plan's placement needs 1.33 times the loop gain's Icp·Kvco and settles no faster in the model (filter note).
     - model bench (loop_gain_*_edge_pct, bandwidth_mhz at both band-edge lock points, phase_margin_deg, settle_error_ps, which meets lock_settle_error at tt, ss and ff); tests/test_model.py and tests/test_blocks.py for the trim law and the held-skew gain; pending row filter-placement
   * - R12
     - With aligned edges the pump leaves +4.7 fC at 0.40 V and −11.1 fC at 1.30 V at tt, because its switch nodes follow vtune, and the pump bench ran at 800 µA with 1.8 V inputs.
     - blocks lock_settle_error
     - The pump switches its current units at their sources, so only fixed-gate cascodes touch vtune, with a current-matching replica loop on the down bias. The PFD runs from vdig with both inputs through the same buffer. The charge the source nodes return is balanced by a PMOS gate on the down source node, which follows the fet corner as the up node does (a MIM capacitor there followed the cap corner and moved the offset by +13 and −8 ps at ss and ff). The bias solve of the held-bias decks starts from the bias cells' own levels, so the gate no longer leads to a false operating point. The static offset is 1.95, 3.89 and 2.95 ps; a trial cell with longer up cascodes and replica-copy main devices meets 1.5 ps at tt and ff but moves the settling run's offset at ff by −4 ps, so it is not in the cell (pump note). The offset-nulling servo is not built, and the PFD's reset pulse is stretched to about 350 ps.
     - pump bench at the loop's current with ref and fb through their own buffers on vdig (pump_static_offset, pump_charge_gain_low, pump_charge_gain_high, the aligned charge read from settled cycles); loop bench (lock_transistors_every_corner at tt, ss and ff); pending rows pump_static_offset, pump_charge_gain_low, pump_charge_gain_high and pfd-reset-width
   * - R13
     - The model carried the pump's offset at one tuning voltage and its charge gain as one secant, and ran model_agreement from its own lock point, so a 2 ps change in offset moved the figure by 4 %.
     - the model cannot predict the row it judges
     - The model carries the pump's charge as a table over ±100 ps at both band-edge lock points and vmid, measured in its own run. model_agreement runs the model at the loop bench's lock point, Kvco and trim, judges late minus early, and prints the static offsets of model and transistors beside it.
     - loop bench (model_error_pct, model_static_offset_ps, transistor_static_offset_ps); tests/test_loop_bench.py; the model bench's PFD and settling decks carry the top level's wire loads on up, upb, dn and dnb and vdig from its regulator, without which they read the aligned-edge charge 15 fC high (model note); the PFD runs open with four aligned cycles and read none of the first two, which hold the first pulse's tail
   * - R14
     - At ss and −40 °C the C2C converter's standard devices add to 1.75 V of threshold on a 1.5 V vdig, so the chain stops dividing and the loop cannot lock.
     - the loop fails inside the specification's range
     - lvt devices in the C2C converter's CMOS stages, which carry 11 µA at ss and −40 °C where the standard devices carried under 0.3 µA.
     - crossing bench (divide_ratio_ss_cold and divide_ratio_ff_hot with their band ends, our own rows); pending rows phase-delay-ss-cold and crossings
   * - R15
     - The lock detector asserts lock on a loop held 5 or 10 MHz off for three quarters of the time, and the loss sum of ±3 is one count loose.
     - lock status wrong on an unlocked loop
     - phase_wide from the PFD, lock after two good counts and 32 clean cycles, loss at ±2 or four wide cycles (later work).
     - pending rows lock-detect-phase-wide and logic_bench_failures
   * - R16
     - The flow's constraints clock only ref, so the Gray counters in the feedback domain are not timed.
     - the slack rows do not cover the feedback domain
     - A second clock on the Johnson phase, asynchronous to ref, with a maximum delay and skew on the Gray bits (later work).
     - pending row flow-feedback-domain
   * - R17
     - The window's worst sample (+12.79 % at tt, 0.6 V) comes from about 15 % more chain current through a small PTAT mirror, not from comparator offset.
     - blocks amplitude_window_high_mismatch
     - Thresholds from the chain's own current through matched resistors and large mirrors (later work).
     - pending row amplitude_window_high_mismatch
   * - R18
     - The loop, cycles and ripple benches ran at tail codes copied from another bench, the loop bench fell back to trim 15 when its fit failed, and the lock band was picked with every varactor bias at vmid.
     - figures taken at the wrong operating point
     - The loop, cycles and ripple benches take the band from the bias cell's varactor levels, sweep the tail code at that band in their own run, and set the trim from the frequencies at vcal_lo and vcal_hi through the gain-trim law. A failed measurement or model fit fails the bench. Each tuning frequency is paired with the mean vtune over its own window, because the tank's build-up lifts vtune by 3 to 3.5 mV and the lock runs otherwise started below the lock point (loop note). The model bench's code per band and target is later work (pending row cold-lock-amplitude-table).
     - loop, cycles and ripple benches (band, tail_code and trim printed at every corner); tests/test_operating.py
   * - R19
     - vdd pushing was read 10 to 20 ns after a step, before the bias ladder and the varactor bias filter had moved, and vosc pushing (−40.4 MHz/V) had no row.
     - risks supply_spur_1mhz
     - Pushing from steady sines after the core has settled, with a row on vosc pushing (later work).
     - pending rows vdd-pushing and vosc-pushing
   * - R20
     - The varactor uses nfet_01v8_lvt and nfet_03v3_nvt, not the specification's nfet_01v8, and one gate reaches 1.86 V at ff.
     - departs from the specification's device
     - nfet_01v8 in an isolated p-well with its body at vtune, the code capped for 1.8 V on every oxide (later work).
     - pending rows varactor-device and varactor-gate-ff
   * - R21
     - An environment variable could swap any cell of the transistor loop for a behavioural stand-in, and another could drop one start, unseen by signoff.
     - a judged bench could run stand-ins
     - The loop bench refuses HOLM_BEHAVIOURAL and HOLM_STARTS when signoff runs it.
     - tests/test_loop_bench.py; a signoff run of the cycles bench with HOLM_STARTS set fails
   * - R22
     - The cold-lock figure takes no amplitude calibration step, and the sequencer retries a failed lock for ever with no flag.
     - stretch row overstated, and a failure that never reports
     - An amplitude table from the model bench's own run and a retry limit that raises fail (later work).
     - pending rows cold-lock-amplitude-table and lock-retry-limit

Review of the phase path on settled readings
--------------------------------------------

A fifth reading, of the pump and PFD benches, cells and notes, the model's
agreement row, the filter's sizing and the logic behind the flow's setup
slack, with paper calculations on a copy of the model and a standalone
synthesis of band search, found the seven cases R23 to R29. None eases a
limit.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 26 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R23
     - The pump bench read the last two of four aligned cycles, held each skew for two cycles, ran at trim 15 at every corner and drove vtune from an ideal source. Read after 40 cycles the worst offset over the window was 2.22, 5.77 and 2.57 ps at tt, ss and ff where the bench printed 1.95, 3.89 and 2.95 ps.
     - the pump rows were the bench's figures, not the pump's
     - The pump bench reads 40 aligned cycles at each of five vtune points from 0.40 to 1.30 V over their last four, and holds each skew of ±20, ±50 and ±100 ps for 14 cycles, read over the last three, with the least-squares slope and its standard error beside the rows. It fails when a reading still moves by more than a tenth of its row's limit. Band, tail code and trim come from the loop bench's own decks in the same run, and vtune reaches each point through the filter cell with the core's capacitance, held through 10 Mohm. On the present cells it reads 2.72, 5.94 and 4.09 ps of offset and gains of 0.988 to 1.001, 0.998 to 1.014 and 0.954 to 0.971 at tt, ss and ff. Three trials on it at ff are in the pump note. The model's PFD runs read their aligned charge in the same way, over the last four of 40 aligned cycles, and fail while it moves.
     - pump bench rows pump_static_offset, pump_charge_gain_low and pump_charge_gain_high at tt, ss and ff; tests/test_pump_bench.py, tests/test_pump.py, tests/test_blocks.py; pending rows pump_static_offset and pump_charge_gain_low
   * - R24
     - The PFD reset was stretched to 298 to 412 ps on the two-cycle reading of R23, which spends the offset budget and raised the reference spur from −64 to −55 dBc.
     - reference spur past its −60 dBc budget
     - Not fixed. Behind the 104 ps reset of the short-reset PFD no pump held its rows on the settled bench at ff: the source-switched pump in three trials (drivers, unit width) and a pump steered below its cascodes in seven (pump and PFD notes). The reset stays at 298 to 412 ps. The reference spur is printed against the plan's −60 dBc as the own row reference_spur_budget, which is missed.
     - pump bench figure reset_ps; model bench row reference_spur_budget; pending rows pfd-reset-width and reference_spur_budget
   * - R25
     - model_agreement judged only late minus early, from the transistors' own first error at their lock point and Kvco, and the offsets it printed were not judged.
     - the agreement row read looser than the phase-step response
     - The model runs the loop bench's step from its own lock point, Kvco and trim, with every parameter from the block benches at the corner. The row takes the worst of each start's own response (offset included) and late minus early, each as a share of the transistors' first error. The offset difference is the own row model_offset_difference (±2 ps).
     - loop bench rows model_agreement and model_offset_difference at tt, ss and ff; tests/test_loop_bench.py
   * - R26
     - flow_setup_slack fell from +0.299 to −0.464 ns at the slow corner in band search (error register, conditional negate, 14-bit comparison, selects enabling about 40 flops) and the row was moved into pending.
     - a met row moved into pending
     - Band search registers its two magnitudes from two candidates and its comparisons in two 7-bit halves, and gain trim registers its difference and offset with the high count. The routed logic meets setup at the slow corner by +0.518 ns and hold by +0.092 ns.
     - flow bench rows flow_setup_slack and flow_hold_slack; tests/test_logic_units.sv; logic bench
   * - R27
     - The committed parameter files still carried the old table secant's charge gain and no held-skew gains, so the logic bench ran a loop that no longer existed.
     - logic bench on the wrong loop
     - ``make parameters`` runs the model bench at tt, ss and ff side by side and writes holm/parameters/CORNER.json with the generator, the run folder and the commit it ran from (e668232), and the loader refuses a garbled record. The logic bench loads them.
     - tests/test_parameter_files.py; make parameters; logic bench
   * - R28
     - The filter's zero sits at fc/9 and its pole at 2.9·fc, not at the plan's fc/4 and 4·fc.
     - departs from the plan's placement, no row fails
     - Decided again once the new varactor sets the capacitance on vtune (later work). The filter bench prints the zero and pole against the 2.65 MHz crossover as own rows.
     - filter bench rows filter_zero and filter_pole; pending row filter-placement
   * - R29
     - CI took 3,262 s against the 1,800 s aim: the C2 fault reran the 60-minute model bench at every corner, and the loop bench repeated the model bench's held-skew runs in its own fit.
     - every landing waits an hour
     - The C2 fault is judged by the filter bench's pole row (3.91, 3.23 and 5.22 MHz with the fault against at least 6.625 MHz). One PFD run at vmid gives both the charge table and the steady gain. The faults took 420 s against 1,030 s, but the clean-clone run on 31577b9 took 3,517 s in all, because the settled pump bench and the 40 aligned cycles of the model's PFD runs added more to the spec check than these cuts saved (pending row ci-time).
     - fault circuit_filter_c2_units; tests/test_filter_bench.py; tests/test_blocks.py; clean-clone .ci/run on 31577b9 (3,517 s), its time in the README; pending row ci-time
   * - R30
     - 20 mV at 1 MHz on vdd: −32.1 and −30.0 dBc on the transistor loop (tt, ss), from pump charge the model missed.
     - spur row missed
     - The model reads it; the cell is not mended (pump note).
     - model bench; make ripple-loop-1mhz; pending
   * - R31
     - Lower band-edge margin 52.4° at ss against 55°.
     - margin row met
     - R1 0.84, C1 2.1 times: at least 60.3° at every band-edge point; own model_offset_difference missed at ss (−2.86 ps, slow tail at cycle 40).
     - model bench; pending
