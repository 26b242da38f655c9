# Laitro

Laitro is a fractional-N bang-bang digital PLL for SKY130 at 1.8 V that makes a 0.8 to 1.0 GHz core clock from a
100 MHz reference. One copy sits in every tile cluster of a many-core accelerator, so it is built for low power and
small area first. A ring DCO drives the core clock buffer and a TSPC multi-modulus divider. A constant-slope DTC
delays each divided edge by the modulator's residue, so the sense-amplifier bang-bang detector sees only the loop's
own phase error, and sign-sign LMS keeps the DTC gain calibrated. The analog blocks are transistor-level circuits on
the PDK, and the loop filter, modulator, LMS, start-up sequencer, lock detection and registers are SystemVerilog on
sky130_fd_sc_hd.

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

From reset the logic runs a successive-approximation band search on the PFD's arbiter, acquires with the PFD and a
fast filter gear, hands over to the bang-bang detector, and declares lock once LMS has settled. With no register
write it locks at N.frac = 9.95 (995 MHz). The DCO's fixed current and the DTC's current both come from
switched-capacitor references of MIM plates clocked by the reference, so the DCO's range and the DTC's LSB follow
the capacitor corner instead of a resistor. The DTC's current source always conducts and is steered, so one ramp
leaves no trace on the next.

Lock means that the loop neither slips nor wanders. Besides the detector's signs and the integrator, the lock window
counts the cycles in which a PFD output is still high at the logic edge, which never happens in lock and happens in
about half the cycles of a loop that slips. A slip after lock drops the lock flag and starts the acquisition again,
and a channel write during the band search or acquisition restarts the search at once.

The DTC is drawn by a Magic script (`layout/dtc.tcl`), passes DRC and LVS, and every bench simulates its extracted
netlist. The logic goes through the stock OpenROAD flow by `flow/run.sh`. `signoff/pending` lists every open item
with its reason, among them the extracted DTC's largest step, the calibration of integer and near-integer cold
starts, and the routed logic's setup slack at the slow corner.

## Results

The figures come from one clean-clone run of `.ci/run` on commit 8db0176 (`signoff run signoff/laitro.toml`). Its
`make test` passed (347 tests, no listed misses), both faults were caught, and every row of the specification that is built held at
every corner except the logic bench, whose case `k_high` is a listed miss (the stretch row for the DTC's INL over all
codes, which gates nothing, was missed too). The run ended SIGNOFF OPEN, with the logic bench and the rows of the logic's OpenROAD flow in `signoff/pending`. "Model" figures come from the real-number model fitted to the block benches of
the same run, "schematic" ones from the transistor benches. Rows whose limit says "plan" are the plan's budgets,
printed by the benches but not rows of the specification. The DTC is not drawn yet, so its rows come from the
schematic.

| Row or figure | Limit | tt | ss | ff | From |
|---|---|---|---|---|---|
| Lowest DCO frequency (MHz) | at most 800 | 624.0 | 524.2 | 740.1 | schematic, DCO bench |
| Highest DCO frequency (MHz) | at least 1000 | 1261 | 1107 | 1416 | schematic, DCO bench |
| Least band overlap (band) | at least 1/3 | 0.738 | 0.645 | 0.812 | schematic, DCO bench |
| Least band overlap in five mismatch samples (band) | at least 1/3 | 0.735 | | | schematic, mismatch bench |
| DCO start error from 50 ns on (%) | plan: 0.2 | 0.088 | 0.105 | 0.077 | schematic, DCO bench |
| DCO error 50 ns after a 38-LSB step (% of the step) | plan: 2 | 1.11 | 0.50 | 0.66 | schematic, DCO bench |
| DCO gain near 1 GHz (MHz per LSB) | plan: 0.4 to 0.5 | 0.405 | 0.331 | 0.489 | schematic, DCO bench |
| DCO power near 1 GHz (mW) | plan: 4.0 | 3.85 | 3.57 | 4.06 | schematic, DCO bench |
| Bias settling with its loads (us) | plan: 0.5 | 0.508 | 0.553 | 0.476 | schematic, bias bench |
| DTC range (ps) | at least 1300 | 1486 | 1440 | 1543 | schematic, DTC bench (not yet drawn) |
| Largest DTC step (ps) | at most 15 | 7.22 | 8.22 | 6.72 | schematic, DTC bench (not yet drawn) |
| Largest DTC carry step in mismatch samples 1 and 2, each unit with its own mismatch (ps) | at most 15 | 7.37 | | | schematic, mismatch bench, run of 21 December |
| DTC INL over all codes (LSB) | stretch: 1 | 32.8 | 46.8 | 16.5 | schematic, DTC bench |
| DTC INL over the codes in use (LSB) | plan: 1 | 0.25 | 0.33 | 0.22 | schematic, DTC bench |
| DTC LSB (ps) | plan: 5.5 to 8 | 6.82 | 7.13 | 6.51 | schematic, DTC bench |
| DTC delay at code 0 (ps) | plan: 2000 | 1830 | 1861 | 1820 | schematic, DTC bench |
| Largest DTC delay at code 0 in five mismatch samples (ps) | plan: 2000 | 1833 | | | schematic, mismatch bench |
| DTC ramp from code 0 (ps) | plan: at least 1560 | 1585 | 1585 | 1589 | schematic, DTC bench |
| DTC start of the top code in use (share of the ramp) | plan: 0.8 | 0.787 | 0.786 | 0.783 | schematic, DTC bench |
| DTC memory, code 0 after 255 against after 0 (ps) | plan: 2 | -0.60 | -1.36 | -0.37 | schematic, DTC bench |
| DTC power (mW) | plan: 3 | 2.13 | 2.28 | 2.01 | schematic, DTC bench |
| Divider count errors, moduli 8 to 15 | 0 | 0 | 0 | 0 | schematic, divider bench |
| Wrong decisions in the DTC-plus-BBPD sweep | 0 | 0 | 0 | 0 | schematic, phase sweep |
| Integrated jitter, 10 kHz to 50 MHz (ps rms) | at most 20 (stretch 15), tt | 9.78 | 8.99 | 10.65 | model estimate, noise budget |
| Worst fractional spur after LMS (dBc) | at most -30 | -40.9 | -42.8 | -39.9 | model |
| Residual DTC gain error after LMS (%) | at most 2 | 0.27 | 0.34 | 0.47 | model |
| LMS settling (us) | at most 40 | 5.15 | 3.87 | 2.84 | model |
| DTC gain error before calibration (%) | printed | -3.35 | 1.10 | -7.71 | model |
| Lock declared after reset (us) | at most 10 | 6.68 | 6.66 | 6.20 | model |
| Cycles in lock at the end of 200 | at least 100 | 130 | 126 | 131 | schematic, settling run |
| Model against transistors, 90% step correction at the slew (%) | at most 20 | 1.89 | 1.86 | 10.93 | model and schematic, settling run |
| Analog power near 1 GHz (mW) | at most 12 (tt) | 9.39 | 9.20 | 9.54 | transistor run, schematic |
| Transistor run start, against its +10 ps aim (ps) | plan: 20 | -15.3 | 11.1 | 0.2 | schematic, transistor run |
| Transistor run, worst edge error of ten cycles (ps) | plan: 100 | 60.3 | 63.9 | 34.2 | schematic, transistor run |
| Transistor run, early and late decisions | both signs | 8 and 2 | 6 and 4 | 6 and 4 | schematic, transistor run |
| Transistor run, divider count errors | 0 | 0 | 0 | 0 | schematic, transistor run |
| Transistor run, wrong corrections from the lock point | 0 | 0 | 0 | 0 | schematic, transistor run |
| Transistor run, wrong corrections by sign alone | printed | 2 | 2 | 2 | schematic, transistor run |
| Detector lock point in the settling run (ps) | printed | -18.8 | -15.6 | -19.6 | schematic, settling run |
| Logic bench failures | 0 | 1 | | | model with the real logic |
| Logic bench, short DTC raises cal_fail | 1 | 1 | | | model with the real logic |
| Logic outputs unknown after reset | 0 | 0 | | | logic, Icarus reset test |

At ss the phase sweep's 4.4 ns lead asks the DTC to trip 0.43 ns after its latch is cleared, where dtc_out stays
high through the clear and reads as a lead (doc/notes/dtc-clear-to-set.md). The logic bench's case `k_high`
declares its first lock with k 2.51% off against the case's 2% on the corner file of the present schematics
(doc/notes/logic-k-high-first-lock.md), and at tt with passives high the DTC's ramp from code 0 is 1514 ps against
1560 ps (doc/crossings.md). These and the other open items stand in `signoff/pending`.

![Edge error of the settling run at tt, ss and ff](doc/lock_transient.png)

The plot shows the edge error at the BBPD in the settling runs of the same CI run, drawn by
`doc/plots/lock_transient.py` from each corner's `settling_errors.csv`.

## Ports

The analog top (`spice/laitro_analog.spice`) and the logic top (`rtl/laitro_logic.sv`) meet at the signals in the
lower part of the table. In ngspice the logic is one d_cosim instance built by vlnggen, with one input and one
output vector.

| Port | Direction | Width | Function |
|---|---|---|---|
| vdda, vssa | supply | | analog 1.8 V |
| ref_in | input | 1 | 100 MHz reference, into the reference buffer |
| clk_out | output | 1 | core clock into 0.5 pF |
| rst_n | input | 1 | asynchronous reset of the logic, released through a two-flop synchroniser |
| psel, penable, pwrite | input | 1 each | APB control, reference domain |
| paddr | input | 6 | byte address, bits 1:0 ignored |
| pwdata, prdata | input, output | 32 each | APB data |
| pready | output | 1 | always high |
| lock | output | 1 | lock indicator |
| early | analog to logic | 1 | bang-bang detector, high when the divided edge leads |
| first | analog to logic | 1 | arbiter, high when the divided edge came first |
| up, down | analog to logic | 1 each | PFD outputs |
| band | logic to analog | 5 | DCO band |
| fine_therm, fine_bin | logic to analog | 31, 3 | fine DAC, thermometer lines of fine[7:3] and binary fine[2:0] |
| dtc_code | logic to analog | 8 | DTC code |
| modulus | logic to analog | 3 | divide ratio minus 8 |
| divider_reset, dco_enable | logic to analog | 1 each | divider hold (high in reset) and DCO enable (high from reset on) |

## Registers

Every register is in the reference domain. Unused bits and unmapped addresses read 0. A channel word below 8.0 or
above 10.0 is written as the nearer limit and sets `clamped`, which the next in-range write clears. The presets and
`preset_start` act only when the loop leaves reset.

| Address | Name | Access | Bits | Field | Reset value |
|---|---|---|---|---|---|
| 0x00 | CHANNEL | read, write | 19:0 | N.frac in 4.16 fixed point, 8.0 to 10.0 | 0x9F333 (9.95) |
| 0x04 | CONTROL | read, write | 0 | lms_enable | 1 |
| | | | 1 | preset_start: start in tracking from the presets, no band search | 0 |
| 0x08 | PRESET | read, write | 4:0 | preset_band | 16 |
| | | | 15:8 | preset_fine | 128 |
| | | | 27:16 | preset_k (Tref/LSB) | 1429 |
| 0x0C | GAINS | read, write | 5:0 | alpha_track, 1/64 LSB | 2 |
| | | | 11:8 | beta_track, LSB | 2 |
| | | | 21:16 | alpha_acquire, 1/64 LSB | 32 |
| | | | 27:24 | beta_acquire, LSB | 15 |
| 0x10 | STATUS | read | 0 | lock | |
| | | | 1 | cal_fail | |
| | | | 2 | clamped | 0 |
| | | | 12:8 | band | |
| | | | 23:16 | fine code | |
| 0x14 | CALIBRATION | read | 11:0 | k, integer part | |
| | | | 23:16 | band step in fine LSB, from the band search or from STEP | |
| 0x18 | STEP | read, write | 7:0 | preset band step in fine LSB, for a preset start | 48 |

## The closed-loop runs

With every analog block on transistors and the logic in d_cosim, the deck has about 5,300 circuit equations and
needs about 2.5 s of CPU a nanosecond, so the 200-cycle sequence would take far more than the 30 minutes a corner
that the specification allows. The `loop` bench therefore uses the specification's two-run form, and each figure
names the run that made it:

- The settling run keeps the reference buffer, bias, DTC, BBPD and PFD on transistors. The DCO is a d_osc through
  the loop bench's own band table at that corner, and the divider is a counter in the cosim library with the
  transistor divider's latency. It starts from the preset band, fine code and k with a +100 ps phase error, steps the
  reference by +150 ps at cycle 60 and runs 200 reference cycles. `locked_cycles` counts back from the end the
  cycles whose edge error at the detector stays within 100 ps, measured on the analog nodes.
- The transistor run has every block on transistors for ten reference cycles. The fine code is trimmed from a
  300 ns run of the DCO in place, and every later run starts from that run's vbp_dco, DCO input filter and gate
  line, because the running ring pulls vbp_dco about 2 mV below where it sits with the ring stopped and the DCO
  would otherwise creep through the ten cycles. The start is aimed from a run with the trimmed code, a check run to
  the first trip takes its miss off the DCO's start delay, and the ten cycles start 10 ps late, in lock. The bench
  counts the DCO edges in each divided period against the modulus, judges every decision and fine step against the
  detector's lock point (the mean edge error over the last 100 cycles of the settling run), and takes the worst edge
  error: these are the rows `lock_transistor_count`, `lock_transistor_sign` and `lock_transistor_window`.
  `analog_power_mw` comes from this run.
- Both runs keep the reference regular from t = 0. The logic counts its reset and preset cycles on a short burst of
  bench edges added to its own clock, and one more edge releases the divider when the bench chooses, so the runs
  skip the 16 preset cycles and the bias cell's references never see a long cycle. The transistor runs set the
  DCO's phase with a delay on its enable, the settling run with the d_osc's initial phase.
- The model runs the settling run's sequence with the same band table, presets and divider latency, and
  `model_step_error_pct` compares the time to correct 90% of the reference step at the slew that each run shows
  while it corrects the step (fitted from 20% to 80% of the step corrected). LMS is off in both runs, so k stays at
  the preset. The model also replays the ten transistor cycles from their presets and first edge error, with the
  settling run's lock point as its detector offset, and the bench prints the largest difference of the two runs'
  edge errors, cycle by cycle (`loop_ten_cycle_model_worst_diff_ps`). Both comparisons use the loop bench's band
  table and a straight DTC line, and the model's DCO steps at once, because the loop bench measures no fine-step
  response.

The bench runs its decks as two chains side by side, each ngspice run on its own core: after the fit (band sweep
beside the DTC fit), the transistor chain runs trim, aim, check and the ten cycles, while the settling chain waits
only for the aim run's divider latency and buffer delay. Every run starts from the bias cell's nodes as a 0.6 us run
of the DTC fit deck at a 1 ns step leaves them, itself started from the DCO bench's settled bias. Each run prints a
progress line with its CPU as it starts and ends, which `make loop` shows. The analog top carries wire estimates on
the nets between blocks (clk_logic, vbp_dco, vbp_dtc, dco_out, div_out, dtc_out and trip), and the loop decks load
clk_logic with a clock-tree root buffer and 1 pF of tree on a supply of its own. All loop runs use the reset gains
of the register block.

## Model, noise budget and logic bench

The real-number model (`model/`) wraps the real logic with the DCO, divider, DTC and detector fitted at each corner
to the block benches of the same `blocks` run: the band table, the DTC's code-to-delay curve, the divider's
latency, the detector's offset and the DCO's response to a fine-code step. It carries seeded noise sources from the
noise budget of the same corner, so LMS, lock and spur figures are not judged on a noiseless limit cycle. The noise budget
(`bench/noise_budget.py`) takes the DCO's impulse sensitivity from charge kicks in one transient and its device
noise from `.noise` at 16 points of a cycle, adds the DTC, detector and reference, and integrates the output phase
noise from 10 kHz to 50 MHz. Its figures are estimates, because ngspice has no periodic noise analysis and its
devices are silent in a transient.

![Phase noise by source at tt, an estimate](doc/phase_noise.png)

The plot is drawn by `doc/plots/phase_noise.py` from the tt noise budget of the clean-clone run of 8db0176.

The logic bench (`bench/logic.py`) closes the real logic around the model at tt with the committed corner file
`tests/cases/logic_corner_tt.txt`, written by `make logic-corner` with the noise budget, and runs 21 cases. Among
them are a DTC whose range is too short, k preset 40% high and low over eight noise seeds, preset starts two bands
low and high, DCO steps of -4% and +4% after lock, channel writes at eight instants of the start-up and after lock, a
start at 9.001, band steps in tracking and a drift over the temperature and supply range. It also runs the Icarus
reset test of `laitro_logic`. A case that fails stays in as a listed miss. `python3 -m bench.logic sweep` runs 511
more cases outside CI (cold starts on 26 channels with eight seeds, k presets, band offsets, DCO steps and writes).

![DCO tuning curves](doc/plots/dco_tuning.png)

The tuning curves are drawn by `doc/plots/dco_tuning.py` from the DCO bench's band tables at tt, ss and ff in the
clean-clone run of 8db0176.

## Using it

The sign-off tool `signoff` must be installed (it is on the project's machines at `/usr/local/bin/signoff`). The
project never edits it or works round it. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make test` | builds the netlists, the cosim libraries and the model, then runs the known-answer tests, the RTL tests in Icarus and the model tests |
| `make loop` | runs the closed loop at the typical corner (`signoff sim signoff/laitro.toml loop --corner tt`), printing a line with the corner and CPU as each ngspice run starts and ends, as `make crossings` and `make channel-sweep` do |
| `make model-runs` | runs the model at N.frac = 9.95 (the loop sequence), 9.3, 9.5 and 9.7 |
| `make logic-lms`, `make logic-loop` | LMS on the model at five channels, and the logic's loop cases in Icarus |
| `make logic-corner` | regenerates `tests/cases/logic_corner_tt.txt` from the tt block benches |
| `make channel-sweep` | cold starts on the model from 8.0 to 10.0 in eighth-band steps at every corner, into `doc/notes/model-channel-sweep.md` (outside CI) |
| `make crossings` | each block's bench once at the four crossings, into `doc/crossings.csv` and `doc/crossings.md` (outside CI); `--blocks` in `bench/crossings.py` reruns some blocks and keeps the others |
| `make dtc-curve-check` | the DTC bench at tt and the model's worst spur on the curve it measured, the check of the DTC curve fault |
| `make dco-fastest-check` | the DCO's fastest band alone at ss against the specification's 1 GHz, the check of the DCO keeper fault |
| `make lock-plot` | the model's cold start from reset on the logic bench's tt corner file, drawn into `doc/plots/lock_from_reset.png`; `LOCK_RUNS="tt=CSV ss=CSV ff=CSV"` draws the `model/cold_start.csv` files of a run's blocks bench instead |
| `make datasheet LABEL=commit` | `doc/datasheet.md` and the results table of this README from the run folder `build/signoff/laitro` of a whole `signoff run` (another with `DATASHEET_RUN=folder`) |
| `make layout` | the DTC's layout from `layout/dtc.tcl` into `build/layout/dtc.gds` (part of `make all`) |
| `make flow` | the logic through the stock OpenROAD flow into `build/flow`, with its slack, violations and area |
| `make work-config WORKER=name` | a private copy of the configuration with the crossings as corners, for one designer's runs |
| `signoff run signoff/laitro.toml` | the whole sign-off at tt, ss and ff, as CI runs it; `signoff run signoff/dtc.toml` signs off the drawn DTC alone (DRC, LVS, extraction and its range) |

CI (`.ci/run`) installs what it uses, builds everything, runs `make test` and then `signoff run` on every
configuration in `signoff/`, and prints `signoff/pending`.

In the clean-clone run of commit 8db0176 the DCO bench took 1,040 to 1,122 s of CPU a corner, the DTC bench 894 to
1,020 s, the noise budget 314 to 552 s and the phase sweep 245 to 413 s, the loop bench 3,525 s, 3,130 s and 3,953 s
at tt, ss and ff (the three transistor runs 1,314 s, 1,048 s and 1,600 s of that, against 1,842 s, 1,488 s and
2,188 s before they skipped the preset cycles), the five mismatch samples about 4,070 s together and the logic bench
35 s. These figures are the CPU of each bench's ngspice runs on a machine that all of CI shared. The whole run took
109 minutes on 8 cores and 426 minutes of CPU (the faults 1,394 s), far over the 200 minutes that a 2-core machine allows, which stands in
`signoff/pending` (`ci_cpu`).

Since that run the loop bench runs its settling and transistor chains side by side, its band sweep runs fine 128 over
five bands only and sizes each code's time step from its fastest band, and the mismatch bench sweeps at the sized
step as well. On a machine shared with other simulations (21 December 2026), the loop bench at tt took 2,142 s of CPU
and 25.5 minutes from its first ngspice run to its figures (doc/notes/loop-bench-cpu.md), and a mismatch sample
318 to 321 s (doc/notes/bench-cpu.md). The CPU of a whole CI run on an idle machine has not been measured since.

## Faults

Each fault is a patch that signoff applies to a copy of the project, and it must turn a passing check into a
failing one.

| Fault | Patch | Caught by |
|---|---|---|
| `logic_lock_before_lms` | lock detection is told that LMS is ready whenever calibration has not failed, so lock comes before LMS has settled | `tests/test_rtl_loop.py -k short_dtc`: a short DTC must raise cal_fail and never lock |
| `dtc_top_plate_pullup` | the top bit's plate pull-up (M74) drawn at 10 um instead of 128 um, which bends the upper half of the DTC curve | `make dtc-curve-check`: the DTC bench at tt and the model's worst fractional spur on the measured curve, against the specification's -30 dBc |
| `dco_keeper_half` | the DCO stage's cross-coupled keepers drawn at half the width of the inverters instead of a quarter, which slows the ring | `make dco-fastest-check`: the fastest band at full fine code alone at ss, against the specification's 1000 MHz |
| `dtc_layout_short_line` | in the DTC's layout script the search for each bit's top unit stops one row short, so the units of row 15 float off their plate lines | LVS of the drawn DTC in `signoff/dtc.toml` |

## Layout of the project

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics; `make netlists` writes their SPICE to `build/netlist/` |
| `spice/` | hand-written levels above the leaves: `dco`, `divider` and the analog top `laitro_analog` |
| `rtl/` | the logic (`laitro_logic` with its registers, `laitro_control` and their modules) and the d_cosim wrapper |
| `model/` | the real-number SystemVerilog model around the real logic, and the settling run's divider and wrapper |
| `layout/` | the DTC's Magic layout script; `make layout` writes its GDS to `build/layout/` |
| `flow/` | the logic's stock OpenROAD flow: its script, configuration and SDC |
| `bench/` | the block, loop, mismatch and logic benches that `signoff` runs, their ngspice decks, the noise budget and the measurement code |
| `signoff/` | the sign-off configurations (`laitro.toml` for the whole design, `dtc.toml` for the drawn DTC), the locked limits and the pending list |
| `tests/` | known-answer tests of the measurement code, the RTL tests, the model tests and the faults; `tests/cases/` holds the run files |
| `doc/` | the design review table, short notes on the design and on each design failure met so far, and the plots with their scripts |

The cosim libraries are built with a copy of ngspice's Verilator shim in which the output bits are read with a 64-bit
shift, because the installed shim returns bits 32 and up of a wide output vector as copies of the low bits.
