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
and a channel write during the band search or acquisition restarts the search at once. A loop started from presets
goes back to the band search instead until a search has run, because its stored band step need not be this DCO's.
Its divider counts from the first DCO edge after the release, so its first divided edge can lead the reference by up
to about 3 ns with the PFD paired one edge off; the loop then pulls the lead in in the fast filter gear, with the
loss rules held until it is steady. LMS holds k while the loop slips.

The DTC is drawn by a Magic script (`layout/dtc.tcl`), passes DRC and LVS, and every bench simulates its extracted
netlist. The logic goes through the stock OpenROAD flow by `flow/run.sh`. In the clean-clone CI run of dba4b01 the
drawn DTC measures 420.5 by 95.9 um (40,326 um²) and the routed logic 394.8 um square (0.156 mm²), and
`doc/datasheet.md` gives the area of every block, the undrawn ones estimated. `signoff/pending` lists every open item
with its reason, among them the extracted DTC's largest step, the calibration of integer and near-integer cold
starts, and the routed logic's setup slack.

## Results

The figures come from one clean-clone run of `.ci/run` on commit dba4b01, with an empty HOME and nothing else on the
machine. The commit after it that changes code, 15571ab, reads the paired-off run's length from a counter that the lock
detector already had instead of a second one; the model's runs of the logic bench, the corner cases and the sweep are
byte for byte the same, but the routed logic's figures are those of dba4b01, since the clean-clone run of 15571ab had
not ended when this was written. Its `make test` passed (683 tests, one listed miss: the bias deck's DTC hold capacitor still lacks `mult`).
The drawn DTC's own configuration (`signoff run signoff/dtc.toml`) passed DRC, LVS, extraction and its layout fault,
and ended SIGNOFF OPEN on its one row, which the sign-off judges on the schematic while the bias cell that feeds the
DTC's bench is not drawn. `signoff run signoff/laitro.toml` met 18 of its 27 rows and ended SIGNOFF OPEN. Every miss
is in `signoff/pending`: the extracted DTC's largest step and the fractional spur at ff that follows from its curve,
the LMS residual, settling and lock time of the cold starts, two of the logic bench's cases (in the model, a cold start at
9.4926 that locks at 10.35 us and a k preset that first locks 2.52% off), the transistor run's worst edge at tt (128 ps after a trim that missed by 1,960 ppm), and the routed logic's setup slack
at the slow corner and, by 0.06 ns, on one output at the fast corner. All three faults were caught. The DCO keeper fault took the fastest band at ss from 1185 MHz to
943.5 MHz, and the DTC curve fault gave fractional tones of -23.9 to -25.9 dBc before a spur run at 8.0156 stopped
the model on an assertion, while the clean curve gave -36.6 dBc.

"Model" figures come from the real-number model fitted to the block benches of the same run, "schematic" ones from
the transistor benches, and "extracted" ones from benches on the drawn DTC's extracted netlist. Every bench of the
run simulates the extracted DTC, so the loop's rows are named "schematic with the extracted dtc". The Status column
is the sign-off's own word, which calls every row of this configuration "on the schematic" while any cell is one.
Rows whose limit says "plan" are the plan's budgets, printed by the benches but not rows of the specification. The
table and `doc/datasheet.md` are written by `python3 doc/datasheet.py dba4b01 --run RUN/build/signoff/laitro
--dtc-run RUN/build/signoff/dtc/report.json --readme README.md` on that run's clone (RUN), which is what
`make datasheet LABEL=dba4b01` does inside the clone itself.

| Row or figure | Limit | tt | ss | ff | Status | From |
|---|---|---|---|---|---|---|
| Lowest DCO frequency: slowest band, fine code 0 (MHz) | at most 800 | 610 | 502 | 730 | met on the schematic | schematic, DCO bench |
| Highest DCO frequency: fastest band, full fine code (MHz) | at least 1000 | 1360 | 1176 | 1530 | met on the schematic | schematic, DCO bench |
| Least overlap of adjacent bands, as a share of one band's fine range (band) | at least 0.333 | 0.678 | 0.572 | 0.764 | met on the schematic | schematic, DCO bench |
| Least band overlap in each mismatch sample at the typical corner (band), 5 mismatch samples | at least 0.333 | 0.675 (worst of 5) |  |  | met on the schematic | schematic, DCO bench |
| DTC delay span from the least to the greatest code (ps) | at least 1300 | 1623 | 1564 | 1694 | met on the schematic | extracted, DTC bench |
| Largest delay step between adjacent DTC codes (ps) | at most 15 | 21.2 | 29.2 | 16.5 | missed on the schematic | extracted, DTC bench |
| Largest DTC step in each mismatch sample at the typical corner (ps), 5 mismatch samples | at most 15 | 21.7 (worst of 5) |  |  | missed on the schematic | extracted, DTC bench |
| DTC integral nonlinearity over the whole code range (LSB) | stretch: at most 1 | 32.3 | 44.1 | 20.4 | missed on the schematic (stretch) | extracted, DTC bench |
| Integrated jitter from 10 kHz to 50 MHz, fractional channel near 1.0 GHz (ps) | at most 20 (tt) | 11 |  |  | met on the schematic | model estimate, noise budget |
| Integrated jitter, stretch limit (ps) | stretch: at most 15 (tt) | 11 |  |  | met on the schematic (stretch) | model estimate, noise budget |
| Worst fractional spur after LMS over a sweep of near-integer channels, with the extracted DTC curve (dBc) | at most -30 | -36.4 | -31 | -28.7 | missed on the schematic | model |
| Residual DTC gain error after LMS (%) | at most 2 | 1.88 | 1.55 | 3.05 | missed on the schematic | model |
| LMS settling time from the start of calibration (us) | at most 40 | 5.64 | 55.7 | 60 | missed on the schematic | model |
| DTC gain error before calibration, printed for comparison (%) | printed | 5.42 | 7.04 | 3.41 | measured on the schematic (stretch) | model |
| Lock declared after reset release (us) | at most 10 | 9.45 | 11.4 | 9.7 | missed on the schematic | model |
| Reference cycles in lock at the end of the closed-loop run on transistors (cycles) | at least 100 (tt) | 125 |  |  | met on the schematic | schematic with the extracted dtc |
| Reference cycles in lock at the end of the closed-loop run on transistors, every corner (cycles) | at least 100 | 125 | 119 | 130 | met on the schematic | schematic with the extracted dtc |
| Divider count errors in the ten reference cycles with every block on transistors, started in lock (errors) | at most 0 | 0 | 0 | 0 | met on the schematic | schematic with the extracted dtc |
| Corrections of the wrong sign in the ten reference cycles on transistors, judged from the detector's lock point (corrections) | at most 0 | 0 | 0 | 0 | met on the schematic | schematic with the extracted dtc |
| Largest edge error at the detector in the ten reference cycles on transistors (ps) | at most 100 | 128 | 34.9 | 83.2 | missed on the schematic | schematic with the extracted dtc |
| Analog supply power in lock near 1.0 GHz (mW) | at most 12 (tt) | 9.69 |  |  | met on the schematic | schematic with the extracted dtc, closed-loop run |
| Model against transistors on the response to a reference phase step (%) | at most 20 | 8.89 | 19.6 | 1.39 | met on the schematic | model and schematic |
| Failures of the self-checking logic bench closed around the model (failures) | at most 0 (tt) | 2 |  |  | missed | model with the real logic |
| Calibration reports failure on a DTC whose range is too short (flag) | at least 1 (tt) | 1 |  |  | met | model with the real logic |
| Outputs still unknown after reset (outputs) | at most 0 (tt) | 0 |  |  | met | logic, Icarus reset test |
| Worst setup slack of the routed logic at the slow and fast corners, 5% derate (ns) | at least 0 (tt) | -9.2 |  |  | missed | routed logic |
| Worst hold slack of the routed logic at the slow and fast corners, 5% derate (ns) | at least 0 (tt) | 0.115 |  |  | met | routed logic |
| Detailed-routing DRC violations of the logic (violations) | at most 0 (tt) | 0 |  |  | met | routed logic |
| Antenna violations of the routed logic (violations) | at most 0 (tt) | 0 |  |  | met | routed logic |
| Slew, capacitance and fanout violations of the routed logic (violations) | at most 0 (tt) | 0 |  |  | met | routed logic |
| DCO start error from 50 ns on (%) | plan: 0.2 | 0.221 | 0.22 | 0.233 | outside plan | schematic, DCO bench |
| DCO error 50 ns after a 38-LSB step (% of the step) | plan: 2 | 0.158 | 0.236 | 0.224 | within plan | schematic, DCO bench |
| DCO gain near 1 GHz (MHz per LSB) | plan: 0.4 to 0.5 | 0.408 | 0.329 | 0.486 | outside plan | schematic, DCO bench |
| Bias settling with its loads (us) | plan: 0.5 | 0.597 | 0.655 | 0.563 | outside plan | schematic, bias bench |
| DTC INL over the codes in use (LSB) | plan: 1 | 0.941 | 1.45 | 1.57 | outside plan | DTC bench |
| DTC LSB (ps) | plan: 5.5 to 8 | 7.41 | 7.55 | 7.28 | within plan | DTC bench |
| DTC delay at code 0 (ps) | plan: 2000 | 2112 | 2167 | 2086 | outside plan | DTC bench |
| DTC ramp from code 0 (ps) | plan: at least 1560 | 1759 | 1760 | 1740 | within plan | DTC bench |
| DTC start of the top code in use (share of the ramp) | plan: 0.8 | 0.708 | 0.709 | 0.713 | within plan | DTC bench |
| DTC memory, code 0 after 255 against after 0 (ps) | plan: 2 | -0.674 | -1.28 | -0.385 | within plan | DTC bench |
| Divider count errors, moduli 8 to 15 | plan: 0 | 0 | 0 | 0 | within plan | schematic, divider bench |
| Divider retiming margin (% of the DCO period) | plan: at least 25 | 33.8 | 32 | 33.8 | within plan | schematic, divider bench |
| Wrong decisions in the DTC-plus-BBPD sweep | plan: 0 | 2 | 2 | 0 | outside plan | phase sweep |
| Clock buffer duty cycle, least (%) | plan: 45 to 55 | 48.5 | 48.1 | 48.6 | within plan | schematic, buffer bench |
| Clock buffer duty cycle, greatest (%) | plan: 45 to 55 | 48.8 | 48.4 | 49 | within plan | schematic, buffer bench |
| Transistor run start, against its +10 ps aim (ps) | plan: 20 | 7.18 | 4.81 | 9.94 | within plan | schematic, transistor run |
| Latest lock of a preset start with the divider released as the sequencer releases it, part of the lock row (us) | printed | 6 | 5.37 | 6.64 | printed | model |
| Detector lock point in the settling run (ps) | printed | -45.5 | -44 | -42.1 | printed | schematic, settling run |

The lock row is the model's latest first lock over the LMS runs, the cold starts and 72 preset starts a corner (nine channels
from 8.0 to 10.0, eight seeds) with the divider released as the sequencer releases it; the latest of those preset
starts is the printed row above it, 6.01, 5.37 and 6.65 us at tt, ss and ff, none of them leaving tracking. Its miss at
ss is a cold start at 8.001 (11.38 us).

The ten transistor cycles start from a fine code trimmed in a 300 ns run of the DCO in place. In this run the
trim missed by 1,860 ppm at tt and 5,500 ppm at ss, so the edges walked 13.6 and 3.9 ps a cycle, and the model's
replay of the ten cycles differs from them by up to 472 ps (doc/notes/loop-ten-cycle-replay.md). On the extracted DTC
the phase sweep at tt and ss finds no trip at lags of 1.5 and 4.5 ns and reads both as leads (two wrong decisions and
four missed trips at each, none at ff), which stands in `signoff/pending` (`phase_sweep_extracted`).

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
| | | | 1 | preset_start: start in tracking from the presets, with no band search; a loss while on the presets runs the search | 0 |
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
  would otherwise creep through the ten cycles. The start is aimed from a run with the trimmed code. Check runs to
  the first trip take their miss off the DCO's start delay, at the start gain they measure, until the start misses
  by at most 30 ps, and the ten cycles start 10 ps late, in lock. The bench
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

The plot is drawn by `doc/plots/phase_noise.py` from the tt noise budget of the clean-clone run of f556c41.

The logic bench (`bench/logic.py`) closes the real logic around the model at tt with the committed corner file
`tests/cases/logic_corner_tt.txt`, written by `make logic-corner` with the noise budget, and runs 22 cases. Among
them are a DTC whose range is too short, k preset 40% high and low over eight noise seeds, preset starts two bands
low and high over six, preset starts on their band at nine channels with the divider released as the sequencer
releases it, DCO steps of -4% and +4% after lock, channel writes at eight instants of the start-up and after lock, a
start at 9.001, band steps in tracking and a drift over the temperature and supply range. It also runs the Icarus
reset test of `laitro_logic`. A case that fails stays in as a listed miss. The blocks bench at tt compares the
corner file's band table with the one that it has just measured and fails when they differ by more than 1%, so the
logic bench can't be left on an older DCO. `python3 -m bench.logic sweep [MODEL [CORNER]]` runs
839 more cases outside CI (cold starts on 26 channels with eight seeds, k presets, band offsets, released preset
starts every 0.05 from 8.0 to 10.0, DCO steps and writes).

![DCO tuning curves](doc/plots/dco_tuning.png)

The tuning curves are drawn by `doc/plots/dco_tuning.py` from the DCO bench's band tables at tt, ss and ff in the
clean-clone run of 45f4e90 (the same circuits and figures as that of 6c1e760), and at the two crossings of the passives against the transistors from `make crossings`
(`--blocks dco`) on the same circuits.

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
| `make crossings` | each block's bench once at the six crossings, every figure judged against its row of the specification, into `doc/crossings.csv` and `doc/crossings.md` (outside CI); `--blocks` and `--crossings` in `bench/crossings.py` rerun some blocks or crossings and keep the others |
| `make dtc-curve-check` | the DTC bench at tt, its sweep in four pieces side by side, and the model's worst spur on the curve it measured, the check of the DTC curve fault |
| `make dco-fastest-check` | the DCO's fastest band alone at ss against the specification's 1 GHz, the check of the DCO keeper fault |
| `make lock-plot` | the model's cold start from reset on the logic bench's tt corner file, drawn into `doc/plots/lock_from_reset.png`; `LOCK_RUNS="tt=CSV ss=CSV ff=CSV"` draws the model's cold starts of a run's blocks bench instead (`model/cold_9p95_seed1.csv` at each corner) |
| `make datasheet LABEL=commit` | `doc/datasheet.md` and the results table of this README from the run folder `build/signoff/laitro` of a whole `signoff run` (another with `DATASHEET_RUN=folder`) |
| `make layout` | the DTC's layout from `layout/dtc.tcl` into `build/layout/dtc.gds` (part of `make all`) |
| `make flow` | the logic through the stock OpenROAD flow into `build/flow`, with its slack, violations and area |
| `make work-config WORKER=name` | a private copy of the configuration with the crossings as corners, for one designer's runs |
| `signoff run signoff/laitro.toml` | the whole sign-off at tt, ss and ff, as CI runs it; `signoff run signoff/dtc.toml` signs off the drawn DTC alone (DRC, LVS, extraction and its range) |

CI (`.ci/run`) installs what it uses, builds everything, runs `make test` and then `signoff run` on every
configuration in `signoff/`, and prints `signoff/pending`.

CI runs both configurations at once. Inside the blocks bench the blocks run side by side, as do the DCO bench's
sweeps, its start, drift and stopped runs, and each mismatch sample's DTC and DCO parts. The DTC curve check sweeps
in four pieces side by side. In the clean-clone run of dba4b01 each bench took, in CPU seconds:

| Bench | tt | ss | ff |
|---|---|---|---|
| blocks, of which | 2,120 | 2,070 | 2,270 |
| DCO (sweep, dynamics, drift) | 1,033 | 999 | 1,048 |
| DTC, extracted | 596 | 600 | 620 |
| phase sweep | 226 | 214 | 291 |
| noise budget | 93 | 90 | 135 |
| model | 27 | 27 | 26 |
| loop (the transistor runs) | 1,388 (524) | 1,403 (572) | 1,683 (750) |
| mismatch, five samples at tt | 2,710 | | |
| logic | 16 | | |
| flow | 1,582 | | |
| DTC's own configuration, three corners | 1,823 | | |

The whole run took 52 minutes on 8 cores and 313 minutes of CPU: the spec check 42 minutes, then the faults 9
minutes. The clean-clone run of 6c1e760 in an earlier session took 73 minutes and 456 minutes of CPU with the same
benches on the same circuits (its DCO bench took 1,448 s at tt), so these figures move with the machine. That is still far over the 150 CPU-minutes (190 with the layout and the flow) that a 2-core machine
allows, and CI's CPU stands in `signoff/pending` (`ci_cpu`). The figures are the CPU of each bench's own runs with
the rest of CI on the other cores, which raises them by up to two to four times against a bench run alone.

## Faults

Each fault is a patch that signoff applies to a copy of the project, and it must turn a passing check into a
failing one.

| Fault | Patch | Caught by |
|---|---|---|
| `logic_lock_before_lms` | lock detection is told that LMS is ready whenever calibration has not failed, so lock comes before LMS has settled | `tests/test_rtl_loop.py -k short_dtc`: a short DTC must raise cal_fail and never lock |
| `dtc_top_plate_pullup` | the top bit's plate pull-up (M74) drawn at 10 um instead of 128 um, which bends the upper half of the DTC curve | `make dtc-curve-check`: the DTC bench at tt, its sweep in four pieces, and the model's worst fractional spur on the measured curve, against the specification's -30 dBc |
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
