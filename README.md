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
layout yet. The figures were printed by `signoff sim signoff/pll.toml BENCH
--corner C` on the design of this landing (cells as at commit d521ecb), one
bench at a time, unless the row names another run. Noise figures are
estimates from .noise and the impulse sensitivity function. Rows still open
stand in `signoff/pending` with their reasons.

| Row | Figure | tt | ss | ff | Limit | Source, bench |
|---|---|---|---|---|---|---|
| lock_transistors_typical | phase error 40 cycles after a 50 ps step, worse start | 3.96 ps | | | ≤ 10 ps at tt | schematic, loop |
| lock_transistors_every_corner | the same at every corner | 3.96 ps | 12.6 ps | 4.84 ps | ≤ 10 ps | schematic, loop (pending) |
| lock_transistors_count | oscillator cycles per reference cycle | 20 | 20 | 20 | 20 | schematic, loop |
| power | supply power, locked, output loaded | 23.1 mW | | | ≤ 36 mW at tt | schematic, loop |
| model_agreement | model against transistors over 40 cycles, share of the step | 24.1 % | 18.7 % | 28.5 % | ≤ 20 % | model and schematic, loop (pending) |
| lock_cycles_count | oscillator cycles per reference cycle, ten cycles from lock | 20 | 20 | 20 | 20 | schematic, cycles |
| lock_cycles_sign | sign of the correction of a 20 ps offset | +1 | +1 | +1 | +1 | schematic, cycles |
| band_low | lowest frequency of band 7 | 1.802 GHz | 1.699 GHz | 1.917 GHz | ≤ 1.95 GHz | schematic, vco |
| band_high | highest frequency of band 0 | 2.190 GHz | 2.065 GHz | 2.322 GHz | ≥ 2.05 GHz | schematic, vco |
| band_overlap | smallest overlap of adjacent bands | 53.7 % | 48.2 % | 58.2 % | ≥ 25 % | schematic, vco |
| varactor_range | smallest in-band range | 3.92 % | 3.57 % | 4.24 % | ≥ 2.5 % | schematic, vco |
| tail_step_largest (own) | largest amplitude step between tail codes above 0.35 V | 3.93 % | 3.95 % | 4.34 % | ≤ 5.5 % | schematic, vco |
| tail_step_monotonic (own) | smallest step between tail codes above 0.35 V | 0.88 % | 0.86 % | 0.85 % | ≥ 0 | schematic, vco |
| amplitude_error | settled amplitude against the target, from two codes outside the window | +2.20 / +2.81 % at 0.4 / 0.6 V; 0.8 V: start off the array | +2.19 % at 0.4 V; 0.6 and 0.8 V out of reach in band 4 | +2.46 / −3.79 % at 0.6 / 0.8 V; 0.4 V out of reach in band 4 | ±12 % | schematic with co-simulated logic, amplitude (pending) |
| amplitude_reversals | direction reversals once settled | 0 at 0.4 and 0.6 V | 0 at 0.4 V | 0 at 0.6 and 0.8 V | 0 | schematic with co-simulated logic, amplitude (pending) |
| amplitude_window_high_mismatch | upper trip against the target, worst of 30 samples, 0.4 / 0.6 / 0.8 V | +12.73 / +12.89 / +8.28 % | +4.74 % (3 samples) | +8.50 % (3 samples) | ≤ 12 % | schematic, window (pending) |
| amplitude_window_low_mismatch | lower trip against the target, worst of 30 samples, 0.4 / 0.6 / 0.8 V | −6.71 / −6.23 / −7.28 % | −7.38 % (3 samples) | −7.14 % (3 samples) | ≥ −12 % | schematic, window |
| lock_settle_error | phase error 40 cycles after 100 ps, worst of both signs at both band-edge lock points | 24.1 ps | 24.7 ps | 42.7 ps | ≤ 10 ps | settling run, model (pending) |
| lock_settle_detect | lock detector asserted by cycle 40 | 1 | 1 | 1 | 1 | settling run with the logic replayed, model |
| loop_bandwidth | unity-gain frequency | 2.41 MHz | 2.25 MHz | 2.38 MHz | 1.2 to 2.8 MHz | model |
| phase_margin | with the reference sampling delay | 59.0° | 58.0° | 57.6° | ≥ 55° | model |
| random_jitter | 10 kHz to 40 MHz, estimate | 0.27 ps | 0.30 ps | | ≤ 1.5 ps at ss | model estimate |
| supply_spur_1mhz | 20 mV peak at 1 MHz on vdd | −36.1 dBc | −30.6 dBc | −28.9 dBc | ≤ −40 dBc | model with pushing and regulator benches (pending) |
| supply_spur_20mhz | 20 mV peak at 20 MHz on vdd | −47.5 dBc | −47.9 dBc | −46.1 dBc | ≤ −45 dBc | model with pushing and regulator benches |
| reference_spur | untrimmed | −60.2 dBc | −62.1 dBc | −59.5 dBc | ≤ −45 dBc | model with the pump in lock |
| cold_lock (stretch) | from reset through the logic's whole sequence | 18.6 µs | 18.6 µs | 18.6 µs | ≤ 20 µs | model with the logic |
| logic_bench_failures | cases missed by the cocotb bench | 2 | | | 0 | RTL, logic (pending) |
| logic_unreachable_window | fail raised on an unreachable window | 1 | | | 1 | RTL, logic |
| logic_reset_unknowns | outputs unknown after reset | 0 | | | 0 | RTL, logic |
| flow_* | routed logic | not built | | | | flow (pending) |

The settling, bandwidth, margin, lock-detect and jitter figures come from the
model bench of the landing's clean-clone sign-off run (commit 1b20c5c, the same
cells), read before that run ended. Runs behind the other figures that are not
from the cells at d521ecb: the
1 MHz spur at tt from the model bench of the pump study (a pump trial that is
not in the design, which does not move the supply paths), and at ss and ff
and the 20 MHz spur from the model bench on the cells before the cascoded
divider currents, which lower the delay path by about 20 dB; the reference spur from the noise and spur estimates on the first cut of the
oscillator core; the
window rows at tt from 30 samples of the first window bench, and at ss and ff
from three samples of the present one. The amplitude figures come from the landing's clean-clone sign-off run
(commit 1b20c5c), read pair by pair before it ended. The lock plot comes from the loop bench at
tt on the cells of commit d521ecb (10 ps steps),
the tuning curves from the vco bench at tt, the settling plot from the model
bench at tt, and the phase-noise plot from the noise estimate at ss on the
first-cut core.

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

`make lock` takes about 35 minutes on a free 8-core machine; it fails only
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

Measured with `signoff sim` on the shared 8-core machine while other runs
were going (load 8 to 25), so they are upper figures. signoff runs the benches
and corners side by side.

| Bench | Runs in CI | CPU min a run | Wall min a run | CPU min in all |
|---|---|---|---|---|
| loop | 3 corners | 46 | 27 to 28 | 138 |
| cycles | 3 corners | 19 | 13 | 57 |
| model | 3 corners, and 3 more for its fault | 16 to 21 | 10 to 13 | about 110 |
| vco | 3 corners | 11 to 12.5 | 5.6 to 7.2 | 36 |
| amplitude | 9 corner and target pairs | 31 to 47 at 10 ps steps; 20 ps steps not timed | 24 to 29 | about 250 |
| window | 270 mismatch samples (30 at three targets and three corners) | 0.27 | 0.27 | 72 |
| logic | once, and once more for its fault | 3.1 | 3.1 | 6 |

In all about 670 CPU minutes against the 220 planned, so `.ci/run` takes
well over its 30-minute aim on 8 cores (roughly 80 to 90 minutes) and would
not land on 2 cores; this stands in `signoff/pending` as ci-time. The
amplitude bench is the largest share, because the oscillator core, its bias
and the detector run at 0.6 to 1.0 CPU seconds a simulated nanosecond over
about 3 µs a pair.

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
