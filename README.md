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

This is the first cut: every block exists at transistor level and the loop locks at tt, ss and ff in the loop bench's
settling run, but the band search, the register block, the noise budget, the mismatch bench, the DTC layout and the
logic's flow are still to come. `signoff/pending` lists each of them, and each row not met yet, with its reason.

## Results

The figures come from the clean-clone CI run of commit becdeb9 (`signoff run signoff/laitro.toml`, benches
`blocks` and `loop`), whose report gave SIGNOFF FAIL only because `lock_corners` was still on the pending list
although it was met at every corner. That row has since been taken off the list. Rows whose limit is marked "plan"
are the plan's budgets, printed by the benches but not rows of the specification. The DTC is not drawn yet, so its
rows come from the schematic and not from an extracted layout.

| Row or figure | Limit | tt | ss | ff | From |
|---|---|---|---|---|---|
| Lowest DCO frequency (MHz) | at most 800 | 629.9 | 567.6 | 705.3 | schematic, DCO bench |
| Highest DCO frequency (MHz) | at least 1000 | 1302 | 1231 | 1380 | schematic, DCO bench |
| Least band overlap (band) | at least 1/3 | 0.7664 | 0.6543 | 0.8326 | schematic, DCO bench |
| Least fine range in band steps, bands in 0.8 to 1.0 GHz | plan: 2.6 | 4.836 | 3.121 | 7.104 | schematic, DCO bench |
| DCO gain near 1 GHz (MHz per LSB) | plan: 0.4 to 0.5 | 0.4719 | 0.3641 | 0.568 | schematic, DCO bench |
| DTC range (ps) | at least 1300 | 1980 | 2163 | 1912 | schematic, DTC bench (not yet drawn) |
| Largest DTC step (ps) | at most 15 (missed, pending) | 15.5 | 18.95 | 20.18 | schematic, DTC bench (not yet drawn) |
| DTC LSB (ps) | plan: 5.1 to 15 | 7.763 | 8.483 | 7.496 | schematic, DTC bench |
| DTC INL (LSB) | stretch: 1 | 35.33 | 30.67 | 39.45 | schematic, DTC bench |
| DTC slope sign | -1 | -1 | -1 | -1 | schematic, DTC bench |
| Wrong BBPD decisions in the DTC-plus-BBPD sweep | 0 | 0 | 0 | 0 | schematic, phase sweep |
| Divider count errors, moduli 8 to 15 | 0 | 0 | 0 | 0 | schematic, divider bench |
| Divider retiming margin (% of Tdco) | plan: 25 | 33.8 | 32.01 | 33.78 | schematic, divider bench |
| Clock buffer duty cycle, least (%) | plan: 45 to 55 | 48.51 | 48.06 | 48.64 | schematic, buffer bench |
| Cycles in lock at the end of 220 | at least 100 | 151 | 157 | 157 | settling run |
| Edge error at the end (ps) |  | 5.667 | 17.52 | -7.803 | settling run |
| Lock flag high (cycles of 220) |  | 50 | 27 | 50 | settling run |
| Divider count errors in ten cycles |  | 1 | 0 | 0 | transistor run |
| Wrong decisions or fine steps in ten cycles |  | 0 | 0 | 0 | transistor run |
| Start error of the ten cycles (ps) | aimed at +100 | -871.8 | -725.4 | 456.3 | transistor run |
| Analog power near 1 GHz (mW) | at most 12 (tt) | 7.094 | 6.875 | 7.365 | transistor run, schematic |
| CPU of the whole loop bench (s) |  | 2776 | 2394 | 3178 | loop bench |

The rows that come from the model (jitter, spur, LMS gain error and settling, lock time), the model's agreement
with the transistors, the logic bench and the logic's flow are not measured yet. The model itself runs in
`make test` at N.frac = 9.95, 9.3, 9.5 and 9.7, where its residue assertion (the review's R8) found no error and
LMS ended within 1% of the DTC curve's gain, with first-cut parameters that are not a fit.

At tt the loop bench took 2,776 s of CPU, of which the settling run took 1,869 s.

![Edge error of the settling run at tt, ss and ff](doc/lock_transient.png)

The plot shows the edge error at the BBPD in the settling runs of the same CI run, drawn by
`doc/plots/lock_transient.py` from each corner's `settling_errors.csv`. The loop overshoots to about -150 ps after
the +100 ps start, because the integrator keeps moving while the proportional step closes the error, and the
+150 ps reference step at cycle 60 is back inside the window within about 15 cycles.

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
- The transistor run has every block on transistors for ten reference cycles. It counts the DCO edges in each
  divided period against the modulus (`loop_transistor_count_errors`) and checks that each detector decision and
  each fine step has the right sign (`loop_transistor_wrong_corrections`). `analog_power_mw` comes from this run.
  The run is aimed to start 100 ps late, with the fine code trimmed from the DCO's frequency in place. The transistor
  DCO still creeps toward its final frequency for about 0.5 us after the logic loads the preset codes, so the trim
  overshoots and the run starts early by the amount in `loop_transistor_start_error_ps`. This is on the pending list.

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
