# holm-tank

holm-tank is a 2.000 GHz integer-N charge-pump PLL on SKY130 (1.8 V ±5 %,
−40 to 85 °C), the fixed second LO of a double-conversion cable-tuner
receiver. A 100 MHz reference is compared with the oscillator divided by 20.
The LC oscillator runs from its own 1.5 V regulator, and its amplitude is held
by a digital loop: a peak detector, two comparators with a window between them,
and an up/down counter that steps a 6-bit array of switched tail resistors.

```
 ref_in ─► refbuf ─► PFD ─► CP ─► filter ─ vtune ─► VCO core ──► outbuf ─► out_p/out_n
                     ▲      ▲ trim, hold   ▲ band, code   │ tank (coil outside the cell)
                     │      │              │              ├─► peakdet ─► comparators ─► amp_hi/amp_lo ─► aac_fsm
                     │      │              │              └─► CML ÷2 ─► C2C ─► TSPC Johnson ÷10 ─► fb, phase
                     └──────┴── logic (reference domain)
 vdd ─► bandgap ─► bias (constant gm, ladder, window currents)     vdd ─► regulator ─► vosc
```

## Results

All figures are from the schematic (ngspice on the xschem netlists with
junction areas and estimated wire loads) and were printed by
`signoff run signoff/pll.toml` in a clean-clone run of `.ci/run` for this
landing. No figure comes from the model or an extracted layout yet. The two
plots are from the same run: the lock transient from the loop bench at tt,
the tuning curves from the vco bench at tt.

| Row | Figure | tt | ss | ff | Limit | Bench |
|---|---|---|---|---|---|---|
| lock_transistors_typical | phase error after 40 cycles from 50 ps (worse of both starts) | 4.74 ps | | | ≤ 10 ps at tt | loop |
| lock_transistors_every_corner | the same at every corner | 4.74 ps | 5.13 ps | 3.22 ps | ≤ 10 ps | loop |
| lock_transistors_count | oscillator cycles per reference cycle | 20 | 20 | 20 | 20 | loop |
| power | supply power of the locked loop, output loaded | 19.97 mW | | | ≤ 36 mW at tt | loop |
| lock_cycles_count | oscillator cycles per reference cycle, 10 cycles from 20 ps | 20 | 20 | 20 | 20 | cycles |
| lock_cycles_sign | sign of the correction | +1 | −1 | −1 | +1 | cycles (pending) |
| band_low | lowest frequency of band 7 | 1.857 GHz | 1.816 GHz | 1.899 GHz | ≤ 1.95 GHz | vco |
| band_high | highest frequency of band 0 | 2.197 GHz | 2.183 GHz | 2.210 GHz | ≥ 2.05 GHz | vco |
| band_overlap | smallest overlap of adjacent bands | 41.0 % | 31.2 % | 47.4 % | ≥ 25 % | vco |
| varactor_range | smallest in-band range | 2.91 % | 2.77 % | 3.00 % | ≥ 2.5 % | vco |
| amplitude_error | settled amplitude against 0.6 V, from two codes away | +0.56 % | +3.4 % | −6.7 % | ±12 % | amplitude (pending at 0.4 and 0.8 V) |
| amplitude_reversals | code reversals once settled, at 0.6 V | 0 | 0 | 0 | 0 | amplitude (pending at 0.4 and 0.8 V) |

The vco bench also measures the lock point (band 4 at 0.93 V at tt), Kvco
(104.9, 124.3 and 93.1 MHz/V) and the capacitance that the oscillating core
puts on vtune (0.76, 0.91 and 0.78 pF), from which the loop filter is sized.
Every other row of the specification (the model's bandwidth, margin, jitter,
spurs and settling, the window under mismatch, the logic's bench and flow) is
not built yet and stands in `signoff/pending` with its reason, as do the
block budgets that the first cuts still miss.

![Lock transient at tt](doc/plots/lock_tt.png)
![Tuning curves at tt](doc/plots/tuning_tt.png)

## Getting started

On a fresh machine with the kit and tools of this workplace, from the project's
root:

```
make lock     # the whole transistor loop locking at tt, and doc/plots/lock_tt.png
make test     # the known-answer tests of the measurement code
```

Both commands install the Python packages they need (scipy, matplotlib,
pytest, cocotb) and build every netlist from source first.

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
configuration in `signoff/`. On the 8-core machine of this landing the whole
of `.ci/run` took 5,233 s (87 minutes) on a clean clone, most of it the
amplitude bench at nine corner and target pairs and the loop bench at three
corners.

## Tree

| Folder | Contents |
|---|---|
| cells/ | leaf cells as xschem schematics, each size's reason beside its device |
| netlist/ | SPICE above the leaves: the top level and the coil model |
| rtl/ | SystemVerilog logic |
| benches/ | ngspice decks and Python command benches; behavioural/ holds the loop's bench-side stand-ins |
| holm/ | measurement code and the bench runner |
| tests/ | known-answer tests of the measurements |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, ports, design review, design notes and plots |
