# holm-tank

holm-tank is a 2.000 GHz integer-N charge-pump PLL on SKY130 (1.8 V ±5 %,
−40 to 85 °C), the fixed second LO of a double-conversion cable-tuner
receiver. A 100 MHz reference is compared with the oscillator divided by 20.
The LC oscillator runs from its own 1.5 V regulator, and its amplitude is held
by a digital loop: a peak detector, two comparators with a window between them,
and an up/down counter that steps a 6-bit array of switched tail resistors of
one repeated unit leg. The phase path runs from a second instance of the
regulator (vdig), and a block of SystemVerilog sequences start-up, band search,
amplitude calibration, gain trim and lock detection.

```
 ref_in ─► refbuf ─► PFD ─► CP ─► filter ─ vtune ─► VCO core ──► outbuf ─► out_p/out_n
                     ▲      ▲ trim, hold   ▲ band, code   │ tank (coil outside the cell)
                     │      │              │ vvar2..0     ├─► peakdet ─► comparators ─► amp_hi/amp_lo
                     │      │              │              └─► CML ÷2 ─► C2C ─► TSPC Johnson ÷10 ─► fb, phase
                     └──────┴── pll_logic (reference domain): sequencer, aac_fsm, band search,
                                 frequency counter, gain trim, lock detector, registers
 vdd ─► bandgap ─► bias (constant gm, ladder, window currents, varactor biases)
 vdd ─► regulator ─► vosc (oscillator core)     vdd ─► regulator ─► vdig (refbuf, PFD inputs, ÷2, C2C, ÷10)
```

## Results

The oscillator core is drawn in Magic (layout/vco_core.tcl), and every bench
that holds it simulates its extracted netlist (capacitance only), with each
device's fingers merged into one instance (`make extracted`); these rows say
"extracted core". The other cells are schematics, simulated with junction
areas and estimated wire loads. Model figures come from the edge-by-edge model
fitted to block benches with the extracted core at the same corner. The
loop, cycles, model, pump, crossing, logic and flow rows come from the
clean-clone `.ci/run` on commit 20f5e6b. That run ended SIGNOFF FAIL on three
rows that had no pending row yet (lock_cycles_sign at ff,
lock_transistors_every_corner at ss and the amplitude bench at tt and
0.4 V), which now stand in `signoff/pending` with their causes. The vco, amplitude, window and
regulator rows did not change cells in that commit and are from the
clean-clone run on 6ff831a, which 20f5e6b repeated in every vco and window
figure read so far (window ss and ff columns: see below). Noise figures are
estimates from .noise and the impulse sensitivity function. Rows still open
stand in `signoff/pending` with their reasons.

The phase path changed in 20f5e6b. The PFD runs from vdig with ref and fb
through the same buffer, the pump switches its current units at their sources
with a current-matching replica loop, the filter is sized for 2.65 MHz, the
C2C converter uses lvt devices, and the loop, cycles and ripple benches find
band, tail code and trim in their own run. The pump's charge gain is now
within 1.00 to 1.045 and the bandwidth rows hold, but its static offset moves
from −2 ps at tt to +17 ps at ss and −11 ps at ff. That offset leaves the
transistor loop at 23.8 ps at ss and flips the cycles bench's vtune sign at
ff, two rows that the steering pump met. Both are on `signoff/pending` with
their cause. The offset-nulling servo that would hold them is not built.

| Row | Figure | tt | ss | ff | Limit | Source, bench |
|---|---|---|---|---|---|---|
| lock_transistors_typical | phase error 40 cycles after a 50 ps step, worse start | 6.39 ps | | | ≤ 10 ps at tt | extracted core, loop |
| lock_transistors_every_corner | the same at every corner | 6.39 ps | 23.8 ps | 9.47 ps | ≤ 10 ps | extracted core, loop (pending: the pump's offset at ss) |
| lock_transistors_count | oscillator cycles per reference cycle | 20 | 20 | 20 | 20 | extracted core, loop |
| power | supply power, locked, output loaded | 25.3 mW | | | ≤ 36 mW at tt | extracted core, loop |
| model_agreement | late minus early, model against transistors, share of the first difference | 4.22 % | 3.01 % | 3.23 % | ≤ 20 % | model and extracted core, loop |
| lock_cycles_count | oscillator cycles per reference cycle, ten cycles from lock | 20 | 20 | 20 | 20 | extracted core, cycles |
| lock_cycles_sign | sign of the correction of a 20 ps offset, from the late less the early start's mean vtune move | +1 | +1 | +1 | +1 | extracted core, cycles (ff from `signoff sim` on 02b020f, +3.9 mV) |
| band_low | lowest frequency of band 7 | 1.811 GHz | 1.712 GHz | 1.919 GHz | ≤ 1.95 GHz | extracted core, vco |
| band_high | highest frequency of band 0 | 2.194 GHz | 2.081 GHz | 2.312 GHz | ≥ 2.05 GHz | extracted core, vco |
| band_overlap | smallest overlap of adjacent bands | 51.3 % | 45.8 % | 56.0 % | ≥ 25 % | extracted core, vco |
| varactor_range | smallest in-band range | 3.79 % | 3.48 % | 4.05 % | ≥ 2.5 % | extracted core, vco |
| tail_step_largest (own) | largest amplitude step between tail codes above 0.35 V | 4.52 % | 3.76 % | 5.04 % | ≤ 5.5 % | extracted core, vco |
| tail_step_monotonic (own) | smallest step between tail codes above 0.35 V | 0.88 % | 0.89 % | 0.79 % | ≥ 0 | extracted core, vco |
| core_coverage (vco_core) | bands past 1.95 to 2.05 GHz at the nearer end, core alone at 1.50 V | 139.4 MHz | 30.5 MHz | 31.4 MHz | ≥ 0 | extracted core with schematic bias cells, core (pending: bias cells not drawn) |
| amplitude_error | settled amplitude against the target, from two codes outside the window, at 0.4 / 0.6 / 0.8 V | +1.38 / +3.00 / −2.73 % | −0.21 / +2.84 / −3.86 % | +3.80 / −1.58 / −2.18 % | ±12 % | extracted core with co-simulated logic, amplitude, in the lock band (`signoff sim` on 18a844a) |
| amplitude_reversals | direction reversals once settled, at 0.4 / 0.6 / 0.8 V | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 | 0 | extracted core with co-simulated logic, amplitude (`signoff sim` on 18a844a) |
| amplitude_window_high_mismatch | upper trip against the target, worst of 30 samples, 0.4 / 0.6 / 0.8 V | +12.61 / +12.79 / +8.15 % | +4.90 % (3 samples a target) | +8.65 % (3 samples a target) | ≤ 12 % | schematic, window (pending) |
| amplitude_window_low_mismatch | lower trip against the target, worst of 30 samples, 0.4 / 0.6 / 0.8 V | −7.08 / −6.90 / −8.47 % | −7.42 % (3 samples a target) | −6.20 % (3 samples a target) | ≥ −12 % | schematic, window |
| lock_settle_error | phase error 40 cycles after 100 ps, worst of both signs at both band-edge lock points | 9.00 ps | 21.43 ps | 15.98 ps | ≤ 10 ps | settling run, model (`signoff sim` on c43844a; pending at ss and ff) |
| lock_settle_detect | lock detector asserted by cycle 40 | 1 | 1 | 1 | 1 | settling run with the logic replayed, model |
| loop_bandwidth | unity-gain frequency at the lower / upper band-edge lock point | 2.489 / 2.542 MHz | 2.394 / 2.831 MHz | 2.555 / 2.596 MHz | 1.2 to 2.8 MHz | model (`signoff sim` on c43844a; pending at ss) |
| phase_margin | with the reference sampling delay, worse band-edge lock point | 60.3° | 57.8° | 62.0° | ≥ 55° | model (`signoff sim` on c43844a) |
| random_jitter | 10 kHz to 40 MHz, estimate | 0.35 ps | 0.39 ps | 0.32 ps | ≤ 1.5 ps at ss | model estimate |
| supply_spur_1mhz | 20 mV peak at 1 MHz on vdd | −43.3 dBc | −41.8 dBc | −44.3 dBc | ≤ −40 dBc | model with pushing and regulator benches (pushing read 300 ns after the core's start) |
| supply_spur_20mhz | 20 mV peak at 20 MHz on vdd | −52.9 dBc | −51.4 dBc | −52.5 dBc | ≤ −45 dBc | model with pushing and regulator benches |
| reference_spur | untrimmed | −55.0 dBc | −54.2 dBc | −56.2 dBc | ≤ −45 dBc | model with the pump in lock |
| cold_lock (stretch) | from reset through the logic's whole sequence | 18.64 µs | 18.48 µs | 18.64 µs | ≤ 20 µs | model with the logic |
| regulator_ripple_vosc_1mhz, _20mhz (own) | vosc ripple with 20 mV on vdd, 1 / 20 MHz | 0.151 / 1.23 mV | 0.136 / 1.53 mV | 0.165 / 1.21 mV | ≤ 0.50 / 2.0 mV (PSRR 32 / 20 dB) | extracted core, ripple |
| regulator_ripple_vdig_1mhz, _20mhz (own) | vdig ripple with 20 mV on vdd, 1 / 20 MHz | 0.126 / 1.01 mV | 0.099 / 1.12 mV | 0.158 / 1.10 mV | ≤ 0.50 / 2.0 mV (PSRR 32 / 20 dB) | schematic phase path, ripple |
| pump_static_offset (own) | aligned edges, worst over vtune 0.40 to 1.30 V | 1.98 ps | 16.96 ps | 10.64 ps | ≤ 1.5 ps | schematic, pump (pending) |
| pump_charge_gain_low, _high (own) | charge per phase difference over ±100 ps against Icp·Δt | 1.004 to 1.029 | 0.997 to 1.040 | 1.002 to 1.045 | 0.98 to 1.02 | schematic, pump (high pending) |
| divide_ratio_ss_cold, _ff_hot (own, with band ends) | div2, C2C and ÷10 on vdig at ss −40 °C 1.71 V and ff 85 °C 1.89 V | 20 and 20 | | | 20 | schematic, crossing |
| logic_bench_failures | cases missed by the cocotb bench | 2 | | | 0 | RTL, logic (pending) |
| logic_unreachable_window | fail raised on an unreachable window | 1 | | | 1 | RTL, logic |
| logic_reset_unknowns | outputs unknown after reset | 0 | | | 0 | RTL, logic |
| flow_route_violations | violations left by detailed routing | 0 | | | 0 | routed layout, flow |
| flow_setup_slack | worst setup slack, slow and fast corners, 5 % derate | +0.406 ns (slow) | | | ≥ 0 | routed layout, flow |
| flow_hold_slack | worst hold slack, slow and fast corners, 5 % derate | +0.094 ns (fast) | | | ≥ 0 | routed layout, flow |
| flow_reset_unknowns (own) | outputs of the routed netlist unknown after reset | 0 | | | 0 | routed netlist with the kit's cell models, flow |

Under 20 mV of supply ripple the ripple bench (every corner in CI, extracted
core, open loop) finds 22.8, 24.6 and 19.7 kHz of tank deviation at 1 MHz
and 65.0, 88.7 and 61.9 kHz at 20 MHz at tt, ss and ff (`signoff sim` runs on
finger-by-finger extraction before CI). The whole transistor
loop locked at tt with the same ripple (`make ripple-loop-1mhz` and
`make ripple-loop-20mhz`, run once on the extracted core) shows −42.0 dBc at
1 MHz and −69.8 dBc at 20 MHz at the output, against the model's −36.0 and
−49.3 dBc at the time. The model's vdd pushing then came from a step read
while the core was still settling; read after 300 ns it gives −43.0 and
−52.5 dBc at tt. The datasheet and doc/notes/ripple.rst give the rest.

The window bench holds no oscillator and runs at tt in CI; its ss and ff
figures are from three samples at each target through `signoff sim
signoff/pll.toml window --corner C --samples 3` on commit 1193805's cells. The
amplitude, loop and ripple benches find each corner's lock band first (band 3
at tt, 1 at ss, 6 at ff), as band search leaves it. At ss and 0.8 V the
window's upper edge lies above the array's top code in band 1, so the run
from above starts at code 63 and steps down from there.

Five planted faults stand in tests/faults. The CI run on 6ff831a caught four:
the filter's C2 units drawn at the C1 unit size (phase_margin), the lower
comparator's reference-side input drawn with nine fingers in place of twelve
(amplitude_window_low_mismatch), the sequencer watching for a failed
calibration only while tracking (logic_unreachable_window), and the varactor
gate strips of the drawn core stopping short of their bias resistors (LVS).
The fifth, the bit-4 tail switches labelled code3 in the core's schematic, is
a listed miss: every bench simulates the drawn core, so a slip in its
schematic alone no longer reaches the vco bench. The lock plot
(loop bench at tt, `signoff sim` on 2b6041c with the layout key), the
tuning curves (vco bench at tt), the settling plot (model bench at tt) and
the phase-noise plot (model bench at ss, an estimate) were drawn by
tools/plot_lock.py, plot_tuning.py, plot_settling.py and plot_phase_noise.py,
the last three from the result files of the CI run on 92939c8 (finger-by-finger
extraction, the same figures within 0.1 %), and the layout by
tools/plot_layout.py from the built GDS.

![Lock transient at tt](doc/plots/lock_tt.png)
![Tuning curves at tt](doc/plots/tuning_tt.png)
![Settling run at tt](doc/plots/settling_tt.png)
![Phase noise by source at ss](doc/plots/phase_noise_ss.png)
![Oscillator core layout](doc/plots/vco_core_layout.png)

## Getting started

On a fresh machine with the kit and tools of this workplace, from the project's
root:

```
make lock     # the whole transistor loop locking at tt, each row's verdict, and doc/plots/lock_tt.png
make test     # the known-answer tests of the measurement code
```

Both commands install the Python packages they need (scipy, matplotlib,
pytest, cocotb) and build every netlist from source first.

`make lock` takes about 12 minutes on an 8-core machine (its loop bench took 9 to 11 minutes at tt); it fails only
when a lock row is missed, so the plot is drawn whatever the other rows say.
`make parameters` refits the model's parameter files in holm/parameters from
the model bench at tt, ss and ff.

## Sign-off

The project needs the `signoff` command of this workplace, which judges every
row of the specification at the tt, ss and ff corners:

```
signoff run signoff/pll.toml
```

Only a last line of SIGNOFF PASS is signed off. Until every row is met, the run
ends SIGNOFF OPEN, and `signoff/pending` lists what is still open, each with
its reason. CI (`.ci/run`) installs what it uses, builds every netlist and the
logic from source, runs `make test` and runs `signoff run` on every
configuration in `signoff/`.

## Bench times

Wall minutes of each run in the clean-clone `.ci/run` on commit a1da5e3 on
8 cores, with signoff running benches and corners side by side. The whole
run took 2006 s (33 minutes): about 2 for the build and tests, 26 for the
spec check of signoff/pll.toml, 7 for its faults and 1 for
signoff/vco_core.toml. It used 236 CPU minutes in all, so a 2-core machine
would need about 118 minutes; this stands in `signoff/pending` as ci-time.
The last clean-clone run, on c677120, took 2019 s and 235 CPU minutes.
The CPU column is from the run on 6ff831a, which shared its 279 CPU minutes
out by each bench's summed run times; the model bench's pushing run has
since grown to 300 ns of settling and is no longer run twice.

The clean-clone `.ci/run` on 20f5e6b spent 2976 s (50 minutes) in the spec
check of signoff/pll.toml alone, with signoff running up to 16 ngspice
processes on the 8 cores; the whole run took 4426 s (74 minutes),
with 1370 s in the faults. This is over the 30-minute aim and stands in
`signoff/pending` as ci-time. Its faults caught three of four, the fourth
the listed miss, and signoff/vco_core.toml ended SIGNOFF OPEN as before. The pump bench took about 2 wall minutes a
corner (3.5 CPU minutes), the crossing bench 1.5 (2.7 CPU minutes), and the
operating-point search adds about 1.5 wall minutes to each loop, cycles and
ripple run (cycles at tt 6.7 wall and 10.9 CPU minutes, loop 8.1 and 15.6,
ripple 5.6 and 9.7, in single runs on the merged tree). The table below is
from the earlier runs.

Single runs at tt with `signoff sim` on the 8-core machine, shared with
other runs (load 4 to 7), give the times below. The loop and cycles runs
held one worker, so that no more than two ngspice processes ran. The
window bench's 90 samples ran side by side as signoff runs them. The code
sweep now steps through codes 39 to 12 in one run (it ran all 64 codes in
two runs of 350 ns), and the loop's tuning and gain-trim runs end at 30 ns
(40 ns before). CPU time rose with the machine's load (the same 100 ns
settle run took 62 s and 79 s), so the saving is also estimated from the
simulated time points of each run at the first run's cost per point. The
loop and cycles runs after the cuts swept codes 35 to 20, about 6 s of CPU
less than the final window of 28 codes. The cycles bench at ff (one worker) took 8.2 wall
and 8.1 CPU minutes, with one code window.

| Bench at tt | Wall min before | CPU min before | Wall min after | CPU min after | CPU min after, at the first run's load |
|---|---|---|---|---|---|
| loop (one worker) | 14.8 | 18.5 | 14.2 | 17.5 | 17.7 |
| cycles (one worker) | 7.6 | 7.6 | 7.5 | 7.6 | 6.9 |
| ripple | 6.8 | 11.3 | 6.8 | 11.1 | 11.0 |
| vco (two workers) | 1.3 | 2.5 | not changed | | |
| window (90 samples) | 2.6 | 11.7 | not changed | | |

In the loop bench at tt, the two lock runs of 470 ns take 330 s each and
the block benches for the model 223 s, so the runs themselves exceed a
budget of 8 CPU minutes a corner. The cycles bench spends 238 s in its two
lock runs, 62 s in the settle run and 110 s (83 s after the cut) in its
four tuning and trim runs, and the ripple bench 350 and 212 s in its two ripple runs, of which
300 ns each is settling. A window sample spends 85 % of its 8 s in the
detector transient. The detector output is still moving at the end of each
plateau (201.2 mV at 60 ns, 202.3 mV at 100 ns and 202.8 mV at 150 ns at
0.6 V in sample 20), so shorter plateaus would move the trips. The vco
bench's sweeps keep 15 ns after each vtune step, because with vtune settled
through 100 ohm the tank frequency still drifted by 80 kHz in 2.5 ns, 8 ns
after a 50 mV step.

| Bench | Runs in CI | Workers | Wall min a run | CPU min in all (estimate) |
|---|---|---|---|---|
| amplitude | 9 corner and target pairs | 2 | 5 to 9 | 85 |
| loop | 3 corners | 2 | 9 to 13 | 55 |
| ripple | 3 corners | 2 | 10 | 34 |
| cycles | 3 corners | 2 | 8 | 26 |
| model | 3 corners, and 3 more for its fault | 2 | 7 | 35 |
| window | 90 mismatch samples (30 at three targets, tt), and 90 more for its fault | 1 | 0.2 | 36 |
| flow | once (the stock flow on 2 threads, then OpenSTA at each corner) | 2 | 8 | 9 |
| vco | 3 corners | 4 | 1 | 9 |
| logic | once, and once more for its fault | 1 | 2 | 4 |
| pump | 3 corners | 2 | 2 | 11 |
| crossing | once | 2 | 1.5 | 3 |
| core (signoff/vco_core.toml) | 3 corners, with DRC, LVS and extraction | 4 | 1 | 5 |

Before the core's fingers were merged (commit 187b57f) the same benches took
over 94 minutes of wall time on 8 cores, and one vco bench run took about 22
minutes where it now takes one.

## Tree

| Folder | Contents |
|---|---|
| cells/ | leaf cells as xschem schematics, each size's reason beside its device |
| netlist/ | SPICE above the leaves: the top level and the coil model |
| rtl/ | SystemVerilog logic |
| flow/ | the logic's stock OpenROAD flow: its settings, SDC, run script and slack report |
| benches/ | ngspice decks and Python command benches; behavioural/ holds the loop's bench-side stand-ins |
| holm/ | measurement code, the bench runner and the edge-by-edge model with its parameter files |
| tests/ | known-answer tests of the measurements, the logic's unit tests and the planted faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, ports, design review, design notes and plots |
