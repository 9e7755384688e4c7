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
fitted to block benches with the extracted core at the same corner. Every
row below comes from the clean-clone `.ci/run` on commit 31577b9 (SIGNOFF
OPEN, exit 0, 3517 s), except where its source names another run. The
window bench's ss and ff columns are from earlier three-sample runs (see
below). Noise figures
are estimates from .noise and the impulse sensitivity function. Rows still
open stand in `signoff/pending` with their reasons.

The phase path runs the PFD from vdig with ref and fb through the same
buffer. The pump switches its current units at their sources, with a
current-matching replica loop and a PMOS gate that balances the charge of
its source nodes. The filter (R1 5.44 kΩ, C1 176 pF) is sized for the phase
margin at the lower band-edge lock points, where the core loads vtune most,
and gain trim corrects the secant Kvco between vcal_lo and vcal_hi to the
lock voltage, so that every band-edge lock point lands within ±3.5 % of the
loop gain at the 2.27 MHz design crossover. With each lock point's own
capacitance on vtune (the core's at 2.5 MHz, read at the tail code that
calibration leaves, on the core's bench supply, and the idle pump's) the
margin is at least 60.33° at every band-edge lock point at tt, ss and ff
(`signoff sim` of the model bench on 16e2b4f). The loop bench's own row
model_offset_difference is missed at ss (−2.863 ps against ±2 ps), because
it reads the transistors' static offset while the larger R1·C1's slow tail
still moves at cycle 40 (filter note). The
loop, cycles, ripple and pump benches find band, tail code and trim in their
own run, and pair each tuning frequency with the mean vtune over its own
window. The settling row and the whole transistor loop are met at tt, ss and
ff. The pump bench reads 32 settled aligned cycles at five vtune points and
skews held 14 cycles, at the corner's lock trim through the filter. Its
offset (2.71, 5.99 and 4.07 ps) and its low charge gain at ff (0.955) are not
met, and the PFD's reset stays at 298 to 412 ps, because no pump of ten
trials held its rows behind the 104 ps reset of the short-reset PFD (pump and
PFD notes). The reference spur misses the plan's −60 dBc budget for the same
reason.

| Row | Figure | tt | ss | ff | Limit | Source, bench |
|---|---|---|---|---|---|---|
| lock_transistors_typical | phase error 40 cycles after a 50 ps step, worse start | 3.92 ps | | | ≤ 10 ps at tt | extracted core, loop (`signoff sim` on 16e2b4f, as the loop rows below) |
| lock_transistors_every_corner | the same at every corner | 3.92 ps | 4.79 ps | 4.05 ps | ≤ 10 ps | extracted core, loop |
| lock_transistors_count | oscillator cycles per reference cycle | 20 | 20 | 20 | 20 | extracted core, loop |
| power | supply power, locked, output loaded | 25.2 mW | | | ≤ 36 mW at tt | extracted core, loop |
| model_agreement | worst of each start's own response (offset included) and late minus early, model at its own lock point and trim against the transistors, share of the step | 6.45 % | 6.66 % | 3.80 % | ≤ 20 % | model and extracted core, loop |
| model_offset_difference (own) | model's static offset less the transistors', last five of 40 cycles | −0.79 ps | −2.86 ps | −1.39 ps | ±2 ps | model and extracted core, loop (missed at ss, pending) |
| lock_cycles_count | oscillator cycles per reference cycle, ten cycles from lock | 20 | 20 | 20 | 20 | extracted core, cycles |
| lock_cycles_sign | sign of the correction of a 20 ps offset, from the late less the early start's mean vtune move | +1 | +1 | +1 | +1 | extracted core, cycles (late less early +9.3, +7.1 and +3.0 mV, `signoff sim` on 16e2b4f) |
| band_low | lowest frequency of band 7 | 1.811 GHz | 1.712 GHz | 1.919 GHz | ≤ 1.95 GHz | extracted core, vco |
| band_high | highest frequency of band 0 | 2.194 GHz | 2.081 GHz | 2.312 GHz | ≥ 2.05 GHz | extracted core, vco |
| band_overlap | smallest overlap of adjacent bands | 51.3 % | 45.8 % | 56.0 % | ≥ 25 % | extracted core, vco |
| varactor_range | smallest in-band range | 3.79 % | 3.48 % | 4.05 % | ≥ 2.5 % | extracted core, vco |
| tail_step_largest (own) | largest amplitude step between tail codes above 0.35 V | 4.52 % | 3.76 % | 5.04 % | ≤ 5.5 % | extracted core, vco |
| tail_step_monotonic (own) | smallest step between tail codes above 0.35 V | 0.88 % | 0.89 % | 0.79 % | ≥ 0 | extracted core, vco |
| core_coverage (vco_core) | bands past 1.95 to 2.05 GHz at the nearer end, core alone at 1.50 V | 139.4 MHz | 30.5 MHz | 31.4 MHz | ≥ 0 | extracted core with schematic bias cells, core (pending: bias cells not drawn) |
| amplitude_error | settled amplitude against the target, from two codes outside the window, at 0.4 / 0.6 / 0.8 V | +1.38 / +3.00 / −2.73 % | −0.21 / +2.84 / −3.86 % | +3.80 / −1.58 / −2.18 % | ±12 % | extracted core with co-simulated logic, amplitude, in the lock band |
| amplitude_reversals | direction reversals once settled, at 0.4 / 0.6 / 0.8 V | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 | 0 | extracted core with co-simulated logic, amplitude |
| amplitude_window_high_mismatch | upper trip against the target, worst of 30 samples, 0.4 / 0.6 / 0.8 V | +12.61 / +12.79 / +8.15 % | +4.90 % (3 samples a target) | +8.65 % (3 samples a target) | ≤ 12 % | schematic, window (pending) |
| amplitude_window_low_mismatch | lower trip against the target, worst of 30 samples, 0.4 / 0.6 / 0.8 V | −7.08 / −6.90 / −8.47 % | −7.42 % (3 samples a target) | −6.20 % (3 samples a target) | ≥ −12 % | schematic, window |
| lock_settle_error | phase error 40 cycles after 100 ps, worst of both signs at both band-edge lock points | 8.43 ps | 6.73 ps | 9.02 ps | ≤ 10 ps | settling run, model (`signoff sim` on 16e2b4f, as the model rows below) |
| lock_settle_detect | lock detector asserted by cycle 40 | 1 | 1 | 1 | 1 | settling run with the logic replayed, model |
| loop_bandwidth | unity-gain frequency at the lower / upper band-edge lock point | 2.278 / 2.341 MHz | 2.244 / 2.334 MHz | 2.211 / 2.261 MHz | 1.2 to 2.8 MHz | model, each point at the trim the logic picks there |
| phase_margin | with the reference sampling delay, worse band-edge lock point, each point with the core's load (at the calibrated tail code, on the core's bench supply) and the idle pump's read there | 62.96° | 60.33° | 65.58° | ≥ 55° | model |
| phase_margin_low_edge, _high_edge (own) | the same at each band-edge lock point | 62.96 / 66.37° | 60.33 / 63.28° | 65.58 / 68.52° | ≥ 55° | model |
| random_jitter | 10 kHz to 40 MHz, estimate | 0.33 ps | 0.37 ps | 0.29 ps | ≤ 1.5 ps at ss | model estimate |
| supply_spur_1mhz | 20 mV peak at 1 MHz on vdd | −32.5 dBc | −29.9 dBc | −35.2 dBc | ≤ −40 dBc | model with pushing, regulator and pump-charge benches (missed, pending) |
| supply_spur_20mhz | 20 mV peak at 20 MHz on vdd | −50.5 dBc | −49.2 dBc | −50.8 dBc | ≤ −45 dBc | model with pushing, regulator and pump-charge benches |
| reference_spur | untrimmed | −56.0 dBc | −54.9 dBc | −57.5 dBc | ≤ −45 dBc | model with the pump in lock |
| reference_spur_budget (own) | the same against the plan's budget | −56.0 dBc | −54.9 dBc | −57.5 dBc | ≤ −60 dBc | model (pending) |
| cold_lock (stretch) | from reset through the logic's sequence, without the amplitude calibration steps, which the model does not yet take | 18.68 µs | 18.68 µs | 18.68 µs | ≤ 20 µs | model with the logic |
| regulator_ripple_vosc_1mhz, _20mhz (own) | vosc ripple with 20 mV on vdd, 1 / 20 MHz | 0.151 / 1.23 mV | 0.139 / 1.54 mV | 0.166 / 1.23 mV | ≤ 0.50 / 2.0 mV (PSRR 32 / 20 dB) | extracted core, ripple |
| regulator_ripple_vdig_1mhz, _20mhz (own) | vdig ripple with 20 mV on vdd, 1 / 20 MHz | 0.128 / 1.04 mV | 0.106 / 1.16 mV | 0.159 / 1.12 mV | ≤ 0.50 / 2.0 mV (PSRR 32 / 20 dB) | schematic phase path, ripple |
| pump_static_offset (own) | aligned edges, 32 cycles at the lock trim through the filter, worst over vtune 0.40 to 1.30 V | 2.71 ps | 5.99 ps | 4.07 ps | ≤ 1.5 ps | schematic, pump (`signoff sim` on 16e2b4f, as the pump rows below; pending) |
| pump_charge_gain_low, _high (own) | charge per phase difference against Icp·Δt, skews of ±20 to ±100 ps each held 14 cycles | 0.989 to 1.002 | 0.998 to 1.015 | 0.955 to 0.973 | 0.98 to 1.02 | schematic, pump (low pending) |
| pfd reset (own figure) | up and dn width at zero error | 351.8 ps | 411.9 ps | 297.2 ps | 100 to 150 ps (plan) | schematic, pump (pending pfd-reset-width) |
| filter_zero, filter_pole (own) | zero and pole of the filter with the core's vtune load at the bench's lock point | 0.167 / 8.73 MHz | 0.127 / 7.89 MHz | 0.225 / 11.48 MHz | zero ≤ 0.883 MHz, pole ≥ 6.625 MHz | extracted core, filter |
| divide_ratio_ss_cold, _ff_hot (own, with band ends) | div2, C2C and ÷10 on vdig at ss −40 °C 1.71 V and ff 85 °C 1.89 V | 20 and 20 | | | 20 | schematic, crossing |
| logic_bench_failures | cases missed by the cocotb bench | 3 | | | 0 | RTL, logic, `signoff sim` on 16e2b4f (pending) |
| logic_unreachable_window | fail raised on an unreachable window | 1 | | | 1 | RTL, logic |
| logic_reset_unknowns | outputs unknown after reset | 0 | | | 0 | RTL, logic |
| flow_route_violations | violations left by detailed routing | 0 | | | 0 | routed layout, flow |
| flow_setup_slack | worst setup slack, slow and fast corners, 5 % derate | +0.519 ns (slow) | | | ≥ 0 | routed layout, flow |
| flow_hold_slack | worst hold slack, slow and fast corners, 5 % derate | +0.092 ns (fast) | | | ≥ 0 | routed layout, flow |
| flow_reset_unknowns (own) | outputs of the routed netlist unknown after reset | 0 | | | 0 | routed netlist with the kit's cell models, flow |

Under 20 mV of supply ripple the ripple bench (every corner in CI, extracted
core, open loop) finds 22.8, 24.6 and 19.7 kHz of tank deviation at 1 MHz
and 65.0, 88.7 and 61.9 kHz at 20 MHz at tt, ss and ff (`signoff sim` runs on
finger-by-finger extraction before CI). The whole transistor
loop locked with the same ripple at 1 MHz (`make ripple-loop-1mhz
RIPPLE_CORNERS="tt ss"` on e4abb7a, extracted core, the filter sized for
2.65 MHz, outside CI; not rerun on the present filter) misses its
own row at −32.1 and −30.0 dBc at tt and ss. The pump turns its supply into
charge: with aligned edges its net charge a cycle moves by −1.45, −1.74 and
−1.11 fC for 20 mV on its own supply, which the loop follows as a phase
offset of 1.6 to 3.6 ps. The model's pump path reads that charge, and
supply_spur_1mhz reads −32.3, −29.7 and −35.2 dBc, within 0.3 dB of the
transistor loop, and is missed (pending). The pump note (Supply to charge) has the
cause and four mends that were not drawn. The whole loop has not been run
at ff or at 20 MHz on the present cells. doc/notes/ripple.rst gives the rest.

The window bench holds no oscillator and runs at tt in CI; its ss and ff
figures are from three samples at each target through `signoff sim
signoff/pll.toml window --corner C --samples 3` on commit 1193805's cells. The
amplitude, loop and ripple benches find each corner's lock band first (band 3
at tt, 1 at ss, 6 at ff), as band search leaves it. At ss and 0.8 V the
window's upper edge lies above the array's top code in band 1, so the run
from above starts at code 63 and steps down from there.

Five planted faults stand in tests/faults. The CI run on 31577b9 caught four:
the filter's C2 units drawn at the C1 unit size (filter_pole), the lower
comparator's reference-side input drawn with nine fingers in place of twelve
(amplitude_window_low_mismatch), the sequencer watching for a failed
calibration only while tracking (logic_unreachable_window), and the varactor
gate strips of the drawn core stopping short of their bias resistors (LVS).
The fifth, the bit-4 tail switches labelled code3 in the core's schematic, is
a listed miss: every bench simulates the drawn core, so a slip in its
schematic alone no longer reaches the vco bench. The lock plot
(loop bench at tt), the settling plot (model bench at tt) and the
phase-noise plot (model bench at ss, an estimate) were drawn by
tools/plot_lock.py, plot_settling.py and plot_phase_noise.py from the result
files of `signoff sim` on 16e2b4f (extracted core), the tuning curves (vco
bench at tt) by plot_tuning.py from the CI run on 92939c8 (finger-by-finger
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

`make lock` runs the loop bench at tt, which took 26 wall minutes and 48 CPU minutes in `signoff sim` on 27268cf; it fails only
when a lock row is missed, so the plot is drawn whatever the other rows say.
`make parameters` rewrites the model's parameter files in holm/parameters
from the model bench at tt, ss and ff (a single run at tt took 26 wall minutes in `signoff sim` on 27268cf),
each with the command that wrote it, its run folder and its commit.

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

signoff starts the bench runs in the order of the rows that need them, the
specification's rows first, eight at a time on an 8-core machine, and each
bench runs one to three ngspice of its own. The machine is therefore loaded
throughout the spec check, which takes about the benches' CPU minutes over
the cores' throughput (about 7.3 cores' worth with eight ngspice or more at
once). The faults run side by side afterwards, each with the cores over the
number of faults (two here).

The clean-clone `.ci/run` on c0e7a44 (empty HOME, ../shared beside it,
nothing else on this machine) ended SIGNOFF OPEN for pll and vco_core, exit 0, in
5526 s (92 minutes): 4716 s in the spec check
of signoff/pll.toml and 672 s in its faults. The CPU column sums each
bench's ngspice processes over all its runs, read from /proc every 2 s
during that run by a helper outside the repository; the wall columns come
from each run folder's first and last files. The clean-clone `.ci/run` on
e30bf11 (the filter of R1 5.44 kΩ and C1 176 pF, nothing else on this
machine) ended SIGNOFF OPEN for pll and vco_core, exit 0, in 6185 s
(103 minutes): 5388 s in the spec check and 668 s in its faults; its CPU by
bench was not read, so the table below is still that of c0e7a44.

| Bench | Runs in CI | Workers | CPU min, all runs | Wall min a run | Started, min into the spec check |
|---|---|---|---|---|---|
| amplitude | 9 corner and target pairs | 2 | 124 | 9.5 to 19 | 0 to 9 |
| loop | 3 corners | 2, and 1 for its model's block benches | 122 | 33 to 36 | 19 to 36 |
| model | 3 corners | 2 | 122 | 42 to 47 | 19 |
| pump | 3 corners | 3 | 62 | 17 to 21 | 45 to 56 |
| ripple | 3 corners | 2 | 62 | 14 to 15 | 62 to 64 |
| cycles | 3 corners | 2 | 46 | 17 to 19 | 19 |
| window | 90 mismatch samples at tt, and 90 more for its fault | 1 | 21 | 0.2 to 0.7 each | 9 to 19 |
| vco | 3 corners | 4 | 9.4 | 2.0 | 0 |
| crossing | once | 2 | 5.7 | 5.2 | 59 |
| logic | once, and once more for its fault | 1 | not read (Icarus under cocotb) | 4.7 | 38 |
| filter | 3 corners, and 3 more for its fault | 1 | 1.2 | under 1 | 43 to 45 |
| flow | once (the stock flow on 2 threads, then OpenSTA at each corner) | 2 | not read (the helper followed ngspice and the simulators only) | 20 | 38 |

A corner's model bench spends 13 to 14 CPU minutes in its four settling
runs, 11 to 12 in its three PFD runs, 3.4 to 3.9 in its pump supply run and
3.7 in its three capacitance runs on vtune; a corner's loop bench 24 to 25
in its two lock runs, 8.6 to 10.6 in its model's block benches and 5.8 to
7.7 in its band, tail code, settling, tuning and gain-trim runs. Each
whole-loop time point costs about 16 ms of CPU, and the step is held at
10 ps by the tank, so the lock runs of 470 ns are set by the 40 cycles of the
specification's lock rows. The ripple bench spends 11 and 7.5 CPU minutes a
corner in its 1 MHz and 20 MHz runs.

The run before it, on 27268cf, ended SIGNOFF OPEN, exit 0, in 7125 s (6240 s
in the spec check, 760 s in its faults) with about 30 CPU minutes of hand
runs beside it. Its benches took 755 CPU minutes in the spec check (amplitude
162, model 158, loop 154, pump 97, ripple 78, cycles 55), and the loop bench
49 to 52 wall minutes. Since then the whole-loop, PFD, pump and settling
decks keep only the vectors they read, which leaves the solution as it was
(a 60 ns lock run at tt matched to the last digit, with 6 % less CPU; a
lock run held about 1 GB of memory before). The loop bench's lock runs now go on beside its
model's block benches, and the pump bench opens its runs with 32 aligned
cycles. The benches that did not change also took less CPU in the run on
c0e7a44 (amplitude 124 against 162, ripple 62 against 78), so most of the
difference is the load on the machine, not the benches.

Earlier clean-clone runs on this machine: 31577b9 3517 s; 0a81907 3738 s;
abadab8 6347 s; 30994fe failed after 6827 s (the loop bench passed its
45 minutes); 0a7fd6b failed after 6857 s (the model bench passed its
60 minutes); 24f3c40 6727 s with hand runs beside it; 57a10e3 5915 s. The CI
run on record on c4d5dfe did not finish within its 7200 s: its spec check
took 6848 s and the loop bench passed its 75 minutes at every corner. Since
then the loop bench's model reads its pump, PFD and capacitances on vtune at
its own lock point alone (one PFD run in place of three; 48 in place of 65
CPU minutes for the bench at tt), and the model's PFD runs open with 28
aligned cycles in place of 40. The same benches in one `signoff sim` at tt on
27268cf took 47.7 (loop), 45.5 (model) and, at ss, 32.0 (pump) CPU minutes.
Every time remains over the 30-minute aim (`signoff/pending`, ci-time).

The cuts in 4ff6261 are a code sweep over codes 39 to 12 in one run (all 64
codes in two runs before; the next 28 codes run only when the nearest code
lies at an open end), tuning and gain-trim runs of 30 ns (40 ns before), the
model bench's PFD and settling runs with the pump's bias held at the bias
cells' operating point from a short run (16.9 to 12 CPU minutes at tt), and
amplitude starts placed from where the sweep's margins are heading (up to
280 ns less a pair).

The ripple bench's two runs each settle for 300 ns before their fit. A window sample
spends 85 % of its 8 s in the detector transient, and the detector output is
still moving at the end of each plateau (201.2, 202.3 and 202.8 mV at 60,
100 and 150 ns at 0.6 V in sample 20), so shorter plateaus would move the
trips. The vco bench's sweeps keep 15 ns after each vtune step, because 8 ns
after a 50 mV step the tank frequency still drifted by 80 kHz in 2.5 ns. The
amplitude bench's calibration waits 400 ns for the window references, since
at 350 ns they still moved 0.98 mV at ss, 0.8 V from code 63. In a PFD run
of the model bench at tt, plain resistors in place of the kit's poly
resistor models took 7 % off the CPU (hand run, 120 ns), and KLU in place of
the default solver nothing in a lock run; a 40 ps largest step in a PFD run
moved the aligned charge by 1.56 fC against 10 ps, and ngspice's device
bypass moved vtune by 43 mV in 60 ns of a lock run, so neither is used.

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
