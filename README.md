# Laitro

Laitro is a fractional-N bang-bang digital PLL for SKY130 at 1.8 V that makes a 0.8 to 1.0 GHz core clock from a
100 MHz reference. One copy sits in every tile cluster of a many-core accelerator, so it is built for low power and
small area first. A ring DCO drives the core clock buffer and a TSPC multi-modulus divider. A constant-slope DTC
delays each divided edge by the modulator's residue, so the sense-amplifier bang-bang detector sees only the loop's
own phase error, and sign-sign LMS keeps the DTC gain calibrated. The analog blocks are transistor-level circuits on
the PDK, and the loop filter, modulator, LMS and sequencing are SystemVerilog on sky130_fd_sc_hd.

```
 ref_clk ─► reference_buffer ─┬─ ref ─────────────► bbpd ─ early ───────┐
 100 MHz                      ├─ ref ─────────────► pfd ── up down first ┤
                              ├─ ref ─► bias ─ vbp_dco, vbp_dtc          │
                              └─ clk_logic (inverted) ─► logic ◄─────────┘
                                                          │ band, fine, dtc_code, modulus
 bias ─► dco ─┬─► clock_buffer ─► clk_out (0.5 pF)        │
          ▲   └─► divider ─► dtc ─ dtc_out ─► bbpd        │
          │                      └ trip ────► pfd         │
          └───────────────────────────────────────────────┘
```

## Results

Every figure below comes from one named run. "Schematic" means transistor-level schematics with junction areas
and estimated wire loads; nothing is extracted yet. The model figures come from the real-number model around the
real logic, with first-cut parameters that are not yet fitted to the block benches.

RESULTS_TABLE

Rows that are not met yet, and parts not yet built, are listed with their reasons in `signoff/pending`, which CI
prints at the end of every run.

## Using it

The sign-off tool `signoff` must be installed (it is on the project's machines at `/usr/local/bin/signoff`). The
project never edits it or works round it. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make test` | builds the netlists, the cosim library and the model, then runs the known-answer tests and the model runs |
| `make loop` | runs the closed loop on transistors at the typical corner (`signoff sim signoff/laitro.toml loop --corner tt`) |
| `make model-runs` | runs the model at N.frac = 9.95 (the loop sequence), 9.3, 9.5 and 9.7 |
| `signoff run signoff/laitro.toml` | the whole sign-off at tt, ss and ff, as CI runs it |

CI (`.ci/run`) installs what it uses, builds everything, runs `make test` and then `signoff run` on every
configuration in `signoff/`.

## Layout of the project

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics; `make netlists` writes their SPICE to `build/netlist/` |
| `spice/` | hand-written levels above the leaves: `dco`, `divider` and the analog top `laitro_analog` |
| `rtl/` | the loop logic (`laitro_control` and its modules) and the d_cosim wrapper |
| `model/` | the real-number SystemVerilog model of the DCO, divider, DTC and detectors around the real logic |
| `bench/` | the block and loop benches that `signoff` runs, their ngspice decks and the measurement code |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | known-answer tests of the measurement code and the model; `tests/cases/` holds the model's run files |
| `doc/` | the design review table and the notes on design failures |
