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

RESULTS_TABLE

Figures marked schematic come from ngspice on the xschem netlists of the leaf
cells with junction areas and estimated wire loads; nothing is drawn yet. The
model, the logic's bench and flow, layout and the faults are later work, and
every row that waits for them is in `signoff/pending` with its reason.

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
configuration in `signoff/`. CI_TIME

## Tree

| Folder | Contents |
|---|---|
| cells/ | leaf cells as xschem schematics, drawn by the scripts in cells/draw |
| netlist/ | SPICE above the leaves: the top level and the coil model |
| rtl/ | SystemVerilog logic |
| benches/ | ngspice decks and Python command benches; behavioural/ holds the loop's bench-side stand-ins |
| holm/ | measurement code and the bench runner |
| tests/ | known-answer tests of the measurements |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, ports, design review, design notes and plots |
