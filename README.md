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

Every figure comes from the schematic (ngspice on the xschem netlists with
junction areas and estimated wire loads) or from the model fitted to block
benches at the same corner, as its column says; none comes from an extracted
layout yet. Unless the row says otherwise, every figure was printed by one
clean-clone `.ci/run` on commit 1193805 (`signoff run signoff/pll.toml`,
SIGNOFF OPEN, 2286 s on 8 cores). Noise figures are estimates from .noise and
the impulse sensitivity function. Rows still open stand in `signoff/pending`
with their reasons.

| Row | Figure | tt | ss | ff | Limit | Source, bench |
|---|---|---|---|---|---|---|
| lock_transistors_typical | phase error 40 cycles after a 50 ps step, worse start | 4.08 ps | | | ≤ 10 ps at tt | schematic, loop |
| lock_transistors_every_corner | the same at every corner | 4.08 ps | 12.98 ps | 4.76 ps | ≤ 10 ps | schematic, loop (pending) |
| lock_transistors_count | oscillator cycles per reference cycle | 20 | 20 | 20 | 20 | schematic, loop |
| power | supply power, locked, output loaded | 24.6 mW | | | ≤ 36 mW at tt | schematic, loop |
| model_agreement | model against transistors over 40 cycles, share of the step | 26.97 % | 22.29 % | 27.21 % | ≤ 20 % | model and schematic, loop (pending) |
| lock_cycles_count | oscillator cycles per reference cycle, ten cycles from lock | 20 | 20 | 20 | 20 | schematic, cycles |
| lock_cycles_sign | sign of the correction of a 20 ps offset | +1 | +1 | +1 | +1 | schematic, cycles |
| band_low | lowest frequency of band 7 | 1.802 GHz | 1.699 GHz | 1.917 GHz | ≤ 1.95 GHz | schematic, vco |
| band_high | highest frequency of band 0 | 2.189 GHz | 2.065 GHz | 2.321 GHz | ≥ 2.05 GHz | schematic, vco |
| band_overlap | smallest overlap of adjacent bands | 53.6 % | 48.2 % | 58.2 % | ≥ 25 % | schematic, vco |
| varactor_range | smallest in-band range | 3.92 % | 3.57 % | 4.23 % | ≥ 2.5 % | schematic, vco |
| tail_step_largest (own) | largest amplitude step between tail codes above 0.35 V | 4.05 % | 4.72 % | 4.95 % | ≤ 5.5 % | schematic, vco |
| tail_step_monotonic (own) | smallest step between tail codes above 0.35 V | 0.91 % | 0.91 % | 0.85 % | ≥ 0 | schematic, vco |
| amplitude_error | settled amplitude against the target, from two codes outside the window, at 0.4 / 0.6 / 0.8 V | +0.05 / +2.13 / −3.44 % | −0.14 / +2.96 / −2.64 % | +1.64 / +3.00 / −2.38 % | ±12 % | schematic with co-simulated logic, amplitude, in the lock band |
| amplitude_reversals | direction reversals once settled, at 0.4 / 0.6 / 0.8 V | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 | 0 | schematic with co-simulated logic, amplitude |
| amplitude_window_high_mismatch | upper trip against the target, worst of 30 samples, 0.4 / 0.6 / 0.8 V | +12.61 / +12.79 / +8.15 % | +4.90 % (3 samples a target) | +8.65 % (3 samples a target) | ≤ 12 % | schematic, window (pending) |
| amplitude_window_low_mismatch | lower trip against the target, worst of 30 samples, 0.4 / 0.6 / 0.8 V | −7.08 / −6.90 / −8.48 % | −7.42 % (3 samples a target) | −6.20 % (3 samples a target) | ≥ −12 % | schematic, window |
| lock_settle_error | phase error 40 cycles after 100 ps, worst of both signs at both band-edge lock points | 26.0 ps | 24.7 ps | 42.5 ps | ≤ 10 ps | settling run, model (pending) |
| lock_settle_detect | lock detector asserted by cycle 40 | 1 | 1 | 1 | 1 | settling run with the logic replayed, model |
| loop_bandwidth | unity-gain frequency | 2.41 MHz | 2.25 MHz | 2.38 MHz | 1.2 to 2.8 MHz | model |
| phase_margin | with the reference sampling delay | 59.1° | 58.0° | 57.6° | ≥ 55° | model |
| random_jitter | 10 kHz to 40 MHz, estimate | 0.27 ps | 0.30 ps | 0.25 ps | ≤ 1.5 ps at ss | model estimate |
| supply_spur_1mhz | 20 mV peak at 1 MHz on vdd | −36.0 dBc | −35.2 dBc | −35.1 dBc | ≤ −40 dBc | model with pushing and regulator benches (pending) |
| supply_spur_20mhz | 20 mV peak at 20 MHz on vdd | −48.9 dBc | −48.7 dBc | −48.1 dBc | ≤ −45 dBc | model with pushing and regulator benches |
| reference_spur | untrimmed | −60.4 dBc | −63.0 dBc | −60.0 dBc | ≤ −45 dBc | model with the pump in lock |
| cold_lock (stretch) | from reset through the logic's whole sequence | 18.64 µs | 18.48 µs | 18.64 µs | ≤ 20 µs | model with the logic |
| logic_bench_failures | cases missed by the cocotb bench | 2 | | | 0 | RTL, logic (pending) |
| logic_unreachable_window | fail raised on an unreachable window | 1 | | | 1 | RTL, logic |
| logic_reset_unknowns | outputs unknown after reset | 0 | | | 0 | RTL, logic |
| flow_* | routed logic | not built | | | | flow (pending) |

The window bench runs at tt in CI; its ss and ff figures are from three
samples at each target through `signoff sim signoff/pll.toml window --corner C
--samples 3` on commit 1193805's cells. The amplitude bench
finds each corner's lock band first (band 3 at tt, 0 at ss, 6 at ff), as band
search leaves it, and calibrates there. The three planted faults in tests/faults (the filter's
C2 units drawn at the C1 unit size, the bit-4 tail switches labelled code3, and
the sequencer watching for a failed calibration only while tracking) were each
caught by the same run. The
lock plot (loop bench at tt), the tuning curves (vco bench at tt), the
settling plot (model bench at tt) and the phase-noise plot (model bench at
ss, an estimate) were drawn by tools/plot_lock.py, plot_tuning.py,
plot_settling.py and plot_phase_noise.py from the result files of the same
CI run.

![Lock transient at tt](doc/plots/lock_tt.png)
![Tuning curves at tt](doc/plots/tuning_tt.png)
![Settling run at tt](doc/plots/settling_tt.png)
![Phase noise by source at ss](doc/plots/phase_noise_ss.png)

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

Wall minutes of each run in the clean-clone `.ci/run` on commit 1193805
(8 cores, 2286 s in all: build and tests about 1 minute, the specification's
benches 1720 s and the three faults 553 s, with signoff running benches and
corners side by side). CPU minutes are at most the wall time times the run's
workers; the machine's load is not recorded per run, so they are upper figures.

| Bench | Runs in CI | Workers | Wall min a run | CPU min in all, at most |
|---|---|---|---|---|
| amplitude | 9 corner and target pairs | 2 | 8.3 to 14.2 (13 to 14 at 0.4 V, with div2 and vdig) | 184 |
| loop | 3 corners | 2 | 7.4 to 9.3 | 51 |
| cycles | 3 corners | 2 | 7.1 to 7.6 | 44 |
| model | 3 corners, and 3 more for its fault | 2 | 7.9 to 8.1; fault runs 4.5 to 4.8 | 76 |
| vco | 3 corners, and 3 more for its fault | 4 | 3.4 to 3.5; fault runs 1.6 to 2.2 | 64 |
| window | 90 mismatch samples (30 at three targets, tt) | 1 | 0.1 to 0.3 | 16.5 |
| logic | once, and once more for its fault | 1 | 1.3; fault run 2.5 | 4 |

In all at most about 440 CPU minutes against the 220 planned, and 38 minutes
on 8 cores against the 30-minute aim; on 2 cores it would take well over the
120 minutes that CI allows. This stands in `signoff/pending` as ci-time. The
amplitude bench is the largest share, because the oscillator core, its bias
and the detector run at 0.6 to 1.0 CPU seconds a simulated nanosecond over
about 2 µs a pair.

## Tree

| Folder | Contents |
|---|---|
| cells/ | leaf cells as xschem schematics, each size's reason beside its device |
| netlist/ | SPICE above the leaves: the top level and the coil model |
| rtl/ | SystemVerilog logic |
| benches/ | ngspice decks and Python command benches; behavioural/ holds the loop's bench-side stand-ins |
| holm/ | measurement code, the bench runner and the edge-by-edge model with its parameter files |
| tests/ | known-answer tests of the measurements, the logic's unit tests and the planted faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, ports, design review, design notes and plots |
