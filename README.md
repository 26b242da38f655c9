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

This is the first cut: every block exists at transistor level and the loop locks at the typical corner, but the band
search, the register block, the noise budget, the mismatch bench, the DTC layout and the logic's flow are still to
come. `signoff/pending` lists each of them, and each row not met yet, with its reason.

## Results

RESULTS

## The closed-loop runs

With every analog block on transistors and the logic in d_cosim, the deck has about 5,300 circuit equations. At tt
a 30 ns probe took 38 s of CPU with KLU, so the 220-cycle sequence would need about 50 minutes at one corner, which
is more than the 30 minutes a corner that the specification allows. The `loop` bench therefore uses the
specification's two-run form, and each figure names the run that made it:

- The settling run keeps the reference buffer, bias, DTC, BBPD and PFD on transistors. The DCO is a d_osc through
  the DCO bench's band table at that corner, and the divider is a counter in the cosim library with the transistor
  divider's latency at that corner. It starts from the preset band, fine code and k with a +100 ps phase error,
  steps the reference by +150 ps at cycle 60 and runs 220 reference cycles. `locked_cycles` counts back from the
  end the cycles whose edge error at the detector stays within 100 ps, measured on the analog nodes.
- The transistor run has every block on transistors for ten reference cycles, started 100 ps late. It counts the DCO
  edges in each divided period against the modulus (`loop_transistor_count_errors`) and checks that each detector
  decision and each fine step has the right sign (`loop_transistor_wrong_corrections`). `analog_power_mw` comes
  from this run.

Both runs start with the bias cell's nodes at the voltages that the DTC fit reached after 0.5 us, because the
switched-capacitor reference would otherwise need 0.5 us of settling in every run.

## Using it

The sign-off tool `signoff` must be installed (it is on the project's machines at `/usr/local/bin/signoff`). The
project never edits it or works round it. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make test` | builds the netlists, the cosim libraries and the model, then runs the known-answer tests and the model runs |
| `make loop` | runs the closed loop at the typical corner (`signoff sim signoff/laitro.toml loop --corner tt`) |
| `make model-runs` | runs the model at N.frac = 9.95 (the loop sequence), 9.3, 9.5 and 9.7 |
| `signoff run signoff/laitro.toml` | the whole sign-off at tt, ss and ff, as CI runs it |

CI (`.ci/run`) installs what it uses, builds everything, runs `make test` and then `signoff run` on every
configuration in `signoff/`, and prints `signoff/pending`. A whole run takes about an hour on 8 cores, most of it in
the loop bench.

## Layout of the project

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics; `make netlists` writes their SPICE to `build/netlist/` |
| `spice/` | hand-written levels above the leaves: `dco`, `divider` and the analog top `laitro_analog` |
| `rtl/` | the loop logic (`laitro_control` and its modules) and the d_cosim wrapper |
| `model/` | the real-number SystemVerilog model around the real logic, and the settling run's divider and wrapper |
| `bench/` | the block and loop benches that `signoff` runs, their ngspice decks and the measurement code |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | known-answer tests of the measurement code and the model; `tests/cases/` holds the model's run files |
| `doc/` | the design review table and short notes on the design failures met so far |

The cosim libraries are built with a copy of ngspice's Verilator shim in which the output bits are read with a 64-bit
shift, because the installed shim returns bits 32 and up of a wide output vector as copies of the low bits.
