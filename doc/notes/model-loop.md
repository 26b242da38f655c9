# Loop model

The loop model is a real-number SystemVerilog model of the DCO, divider, DTC and detectors wrapped around the real logic top, `laitro_logic`, so that the register block clamps and flags channel words as in the IP. It runs in Verilator (`make model` builds `build/model/Vlaitro_model`). Physical time is kept in real picoseconds and moves from one event to the next, so a run of 10,000 reference cycles takes about 0.1 s of CPU.

## How a reference period is modelled

The events follow the timing of the loop in lock, and the model keeps their order even when the edges drift apart during acquisition.

| Event | Time | What the model does |
|---|---|---|
| reference edge n | n·Tref, plus the reference step from its cycle on, plus reference jitter | `clk` falls, the PFD sees its ref edge, drift and flicker take their next value |
| bbpd sample | reference edge + detector offset + detector noise | bbpd samples the dtc_out latch |
| bbpd decision | sample + 0.3 ns | `early` changes at the logic's input |
| logic edge | reference edge + Tref/2 | edge error of cycle n recorded, APB signals set, `clk` rises, dtc_out latch cleared |
| controls settle | 1.5 ns after any output change | band, fine, dtc_code, modulus, divider_reset and dco_enable reach the blocks |
| divider edge D(n+1) | when the DCO has run 8 + modulus cycles since D(n) | the modulus register takes the next modulus, the DTC ramp starts with the code present |
| DTC trip | D(n+1) + divider latency + delay(code) + DTC noise | dtc_out latch set, PFD sees its fb edge |

The DCO frequency of a band is piecewise linear in the fine code through the DCO bench's frequencies at fine 0, 128 and 255. A fine-code step arrives in two parts, a share at once and the rest with the gate line's time constant, as fitted to the DCO bench's 38-LSB step. The DCO's phase is integrated exactly over that exponential, and each divider edge is found on the phase by Newton steps. The DTC delay is read from its code-to-delay curve, which falls with the code. The PFD is the usual tri-state machine, and `first` records which edge came first in the latest PFD cycle.

The edge error of cycle n is the time of the first DTC trip between the logic edges around reference edge n, minus that reference edge. It is positive when dtc_out lags, and a missing trip is written as `nan`. A positive reference step makes the reference edges later, so it shows as a negative jump in the edge error.

The logic is released from reset after two reference cycles. Once the register block is out of reset the model writes the run's channel, then CONTROL (`lms_enable` and `preset_start`) and PRESET over APB, one write every two logic edges, so the presets are in place within the sequencer's settling count. There are two ways to start:

- From presets (`presets 1`, the default), the logic loads the preset band, fine code and k and starts in tracking. The first divider edge after the divider is released is placed so that its trip lands `phase_error_ps` after a reference edge, because the loop bench starts the same way, and that reference edge is cycle 0. The DCO starts settled at its preset codes.
- From reset (`presets 0`), the presets keep the register block's reset values (the run file gives them) and the sequencer runs its band search and acquisition. Cycle 0 is the reference edge that releases `rst_n`.

Every later release of the divider restarts it at the next DCO edge once the controls have settled, with the DCO's phase left as it was. The band search releases its band trials through the one flop of the logic that runs on the falling logic edge, so `clk` must fall at the reference edge for such a trial to start there (logic-band-search.md). The first version of the model pulsed `clk` high and low at the logic edge and restarted the divider at the reference edge after the change had settled, which started every trial one cycle late. Its first period was then not shortened and its first ramp had code 255 instead of 0, and a DCO a few percent fast could be paired one cycle off by the PFD and read as slow. In the logic bench's band sweep that put the search up to five bands high.

## Noise

Every noise source is seeded (`seed`, default 1) and counter based, so a sample belongs to its reference edge, ramp or divider period, and a run repeats exactly. The figures come from the noise budget's `noise_sources.csv` in the same blocks run. Where that file or one of its figures is missing, `bench/model.py` uses fixed figures and prints a note.

| Key | Meaning | Fixed figure (ps rms) | Where the fixed figure comes from |
|---|---|---|---|
| `dco_white_ps` | white period jitter of one DCO period | 1.0 | −90 dBc/Hz at 1 MHz from 1 GHz |
| `dco_flicker_pole` | one line a pole: its time constant (ns) and rms period deviation (ps) | none | |
| `dco_flicker_ps` | period deviation of a 1/f flicker, 1 kHz to 20 MHz, in place of the poles | 0.15 | the same with a 1 MHz flicker corner |
| `reference_jitter_ps` | jitter of each reference edge | 0.5 | the −150 dBc/Hz floor over 50 MHz |
| `dtc_noise_ps` | delay noise of each DTC trip | 1.0 | the DTC's share of the jitter budget |
| `bbpd_noise_ps` | input-referred noise of each decision | 0.5 | the detector's share of the jitter budget |

White period jitter is given to each divided period as a frequency offset over that period, so the DCO phase stays continuous and the output edges stay in order. The loop sees only the divider's edges, so that is all it needs. The output edges inside the period get the rest as a Brownian bridge between the divider edges, drawn from a stream of its own, which makes each output cycle's jitter independent and its spectrum white up to the DCO's own rate. Without it the white noise would fall by 3.9 dB at 50 MHz, because it would be held for a whole reference period.

The flicker part is a sum of first-order processes, one a `dco_flicker_pole` line, stepped once a reference cycle and held in between. `bench/model.py` fits their variances, with a non-negative least-squares fit on the relative error, to the noise budget's free-running DCO spectrum (`phase_noise.csv`, less the white part), with 23 candidate poles from 300 Hz to 100 MHz, four a decade, of which the fit drops those it does not need. The fit includes the hold's sinc squared and carries the budget's lowest decade down to 1 kHz at its slope. The fitted spectrum must agree with the budget's within 1 dB from 10 kHz to 50 MHz, and the blocks bench prints the worst difference as `model_dco_spectrum_error_db`. Where the budget's spectrum is missing, `dco_flicker_ps` gives the old shape, five poles of equal variance a decade apart. The detector's offset (`bbpd_offset_ps`) is not noise. It is the detector bench's decision threshold.

With `dco_hold 1` in the run file, the DCO, DTC and divider keep the codes they had when the divider started, and the logic's later outputs are ignored. Its output edges then show the DCO's own noise, free-running. `tests/test_model_noise.py` runs the model that way with known white jitter and known poles, and checks the variance of a cycle and the spectrum over one band within 5% of the formulas, so that a factor of 2 in noise power fails.

## Parameter files

The model reads two plain text files, `+corner=FILE` and `+run=FILE`, and writes the edge errors to `+csv=FILE` (default `edge_error.csv`). `+edges=FILE` also writes the DCO's rising edge times in ps from cycle `edges_from` on. Both files use the same format: one key and its values a line, separated by spaces, with `#` starting a comment. A key may be given only once over the two files, so the split between them is a convention. Any unknown key, bad number, value out of range, repeated or missing entry stops the model with a message naming the file and line.

Keys that every run needs:

| Key | Values | Usually in |
|---|---|---|
| `reference_period_ps` | reference period | corner |
| `band` | band index (0 to 31), then frequency in MHz at fine 0, (optionally) 128 and 255 | corner, 32 lines |
| `dtc` | code (0 to 255), delay from start to out in ps | corner, 256 lines |
| `channel` | N.frac as a decimal number, rounded to the 4.16 word | run |
| `preset_band`, `preset_fine`, `preset_k` | presets of the logic | run |
| `phase_error_ps` | edge error at cycle 0 of a preset start | run |
| `step_ps`, `step_cycle` | reference phase step and the cycle it starts | run |
| `cycles` | run length in reference cycles | run |

Optional keys, with their defaults:

| Key | Default | Meaning |
|---|---|---|
| `divider_latency_ps` | 0 | DCO edge to divided edge, from the divider bench |
| `bbpd_offset_ps` | 0 | detector decision threshold, from the detector bench |
| `fine_step_instant`, `fine_step_tau_ns` | 1, 0 | share of a fine step that arrives at once, and the time constant of the rest |
| noise keys | 0 | see above |
| `drift_range_pct` | none | lowest and highest DCO frequency over temperature and supply, in % of nominal |
| `seed` | 1 | noise seed |
| `presets` | 1 | 1 starts from presets, 0 from reset |
| `dtc_scale` | 1 | DTC curve scaled about its shortest delay (a short DTC below 1) |
| `fine_span_steps` | unchanged | every fine range set to this many band steps about its middle |
| `write_cycle`, `write_channel` | none | channel word written over APB at that cycle, in place two logic edges later |
| `drift` | none | `drift CYCLE VALUE`, one line a point of a piecewise-linear DCO drift |
| `drift_unit` | 0 | drift values in %, 1 in fine LSB of the preset band, 2 as a share of `drift_range_pct` |
| `measure_from` | last quarter | first cycle of the LMS and output figures |
| `edges_from` | none | first cycle of the edge file |
| `residue_checks` | 1 | 0 turns the residue and sequence checks off, for a channel the logic clamps |
| `dco_hold` | 0 | 1 holds the DCO, DTC and divider at the codes they had when the divider started |

The default files in `tests/cases` are first-cut estimates, not fits. `model_corner_first_cut.txt` has 32 bands from 0.70 to 1.15 GHz at 0.45 MHz per fine LSB and a DTC of 7 ps LSB whose delay at code 255 is 0.3 ns, with no noise. `bench/model.py` writes each corner's own file from the block benches of the same blocks run (see below).

## Checks

Every check that fails ends the run with a message, the figures so far and a non-zero exit.

The residue check guards against the pipeline mistake of the design review (R8). With code = k·(1 − r)/N.frac and r(n) = r(n−1) + frac − carry(n), the step from one ramp's code to the next is (k/N.frac)·(ratio − N.frac), where ratio is the division ratio of the period that the update set. So each code step must lie on a rising line in the ratio of its own period. The line is fitted to the steps of the previous ramps with a forgetting factor of 7/8, and each new step must fall within 3 codes plus a quarter of the line's slope. A mistake of one update puts the large step of a carry on the wrong ramp, which misses by about the whole slope. The check uses the ratio rather than N.frac because the logic can run on a calibration channel other than the one written. On channels near an integer the carries are too rare for the fit to hold its slope, so the last slope found stands in. A code at 0 or 255 is not fitted. The check starts again after a divider edge that does not take exactly one settled logic update, as in a cycle slip, and 32 ramps after a channel write, while the logic brings in its new reciprocal.

The sequence check asserts that the divider never takes ratios more than one apart within eight periods, as no first-order accumulator can. The delay check (R2) compares each ramp with the one before: when the code moved by 4 or more, the delay must have moved the other way.

`tests/cases/model_residue_fault.patch` is a deliberate test bug that makes the logic's modulus leave one update late. `tests/test_model.py` applies it to a copy of `rtl/` and builds a model from it, and the residue check must stop that model in each of the four default runs (N.frac = 9.95, 9.3, 9.5 and 9.7).

## Figures

Each run prints `name = value` lines.

| Figure | Meaning |
|---|---|
| `locked_cycles` | cycles counted back from the end whose edge error is within ±100 ps |
| `step_correction_cycles` | cycles from the reference step until 90% of it is corrected, against the mean error of the 16 cycles before (−1 if the step is not seen with its sign or never corrected) |
| `first_lock_cycle`, `lock_time_us` | first cycle with `lock` high (−1 if never), and its time after `rst_n` rose |
| `lock_losses`, `lock_at_end` | falling edges of `lock`, and `lock` at the end |
| `write_lock_drop`, `write_lock_us` | whether `lock` fell after the channel write, and how long after the write it rose for the last time (0 if it never fell, −1 if low at the end) |
| `worst_error_after_lock_ps`, `band_changes_after_lock` | largest edge error and number of band changes after the first lock |
| `dtc_code_span`, `output_ratio` | DTC code range, and DCO frequency over the reference frequency, from `measure_from` on |
| `cal_fail` | `cal_fail` at the end |
| `dtc_k_ideal`, `dtc_k_in_use` | Tref/LSB of the curve's end-point line, and of its fit over the codes the run used from `measure_from` on |
| `lms_precal_error_pct` | the preset k, or from reset the k of the first 8 checked ramps, against `dtc_k_in_use` (nan if the run never checked 8 ramps) |
| `lms_k_end`, `lms_gain_error_pct` | k of the logic from `measure_from` on, found as the slope of code·N.frac against the lead that the moduli left, and its error against `dtc_k_in_use` |
| `k_register_end`, `k_register_at_lock` | the logic's k as the STATUS register shows it, at the end and at the first lock (−1 if never) |
| `lms_settle_cycles`, `lms_settle_us` | end of the first 64-ramp block after which no block's k is off by more than 2% |
| `gain_error_at_lock_pct` | error of k in the last block that ended by the first lock |
| `lms_block_wander_pct` | rms change of k from block to block from `measure_from` on, which is about 0.1% in the slow gear and 0.2 to 0.5% in the fast one |
| `register_flag` | the register block's clamped flag (STATUS bit 2) at the end |
| check counts | `residue_assertions`, `residue_failures`, `delay_assertions`, `delay_failures`, `sequence_failures`, `residue_resyncs` |

N.frac in the lead and in code·N.frac is the working channel, which the model reads from the logic's control block. Near an integer that is the calibration channel until LMS has settled, and a lead taken from the written channel would read k about 20% off there. On an integer channel the residue stands still, so the ramps say nothing of k and `lms_gain_error_pct` is nan. The logic's own k is printed for that case.

We take k against the curve's fit over the codes in use rather than its end-point line, because the DTC's INL makes the two differ by up to 20% at tt, and LMS converges to the slope over the codes the loop uses.

`Vlaitro_model +measure=FILE +run=FILE` measures `locked_cycles` and `step_correction_cycles` on any edge-error file in the model's CSV form (cycle and error in ps as the first two columns), with the step taken from the run file. That way a transistor run can be judged exactly as the model is.

## Use in the benches

`bench/model.py` is the last block of the `blocks` bench. It writes `model/corner.txt` in the corner's run folder from the block benches of the same run: the band table (`dco/dco_table.csv`), the DTC curve (`dtc/dtc_curve.csv`), the divider latency (from `divider_1000`), the detector's offset (from `bbpd`), the fine-step response (`dco/dco_fine_step.csv`), the drift range (`dco/dco_drift.csv`) and the noise (`noise_sources.csv`). A result missing from the run stops the model part with an error that names it, since a corner judged on estimates would pass for a fitted one. Then it runs these, each with noise seeds 1 to 8:

| Runs | Length | Figures of each run |
|---|---|---|
| LMS from presets at N.frac = 9.95, 8.0625, 9.3, 9.5 and 9.7, k preset 40% high and 40% low | 6,000 cycles | `lms_gain_error_pct`, `lms_settle_us`, `lock_time_us` |
| starts from reset at N.frac = 9.95 (the reset channel), 8.001, 9.0, 9.001, 9.97 and 9.999 | 4,000 cycles | the logic's k at the end against the curve's k over the codes the channel uses (`bench.model.k_in_use`), `lock_time_us` |

The rows take the worst over all runs:

| Row | Worst of |
|---|---|
| `lms_gain_error_pct` | the magnitude of the gain error, over the LMS runs and the starts from reset |
| `lms_settle_us` | the settling time, over the LMS runs |
| `lock_time_us` | the lock time, over the LMS runs and the starts from reset |
| `lms_precal_error_pct` | no worst: the start from reset at 9.95 with seed 1 |
| `spur_worst_dbc` | channels 8.0039, 8.0156, 8.9961, 9.0039, 9.0156 and 9.9961, and offsets of 1/1024, 1/512 and 3/256 on either side of 8, 9 and 10 within 8.0 to 10.0 (18 channels), each with seeds 1, 2 and 3 and entered at cycle 3,000 by a write from 0.0625 further from the integer, with LMS running; the spur is taken by `bench/spectrum.py` on the DCO edges of 4,096 cycles from cycle 4,000 (16,384 cycles at 1/1024, whose tone would otherwise sit in the window's lobe), from half the channel's offset from its integer up to 45 MHz; the worst fractional tone and the worst other line are printed apart, each with its channel and seed |
| `jitter_rms_ps` | N.frac = 9.95 from presets with seeds 1 to 4, each 65,536 cycles after 2,048 to settle; the rms over seeds of the jitter of the DCO's own output edges from 10 kHz to 50 MHz (`spectrum.edge_jitter`), an estimate |
| `jitter_deterministic_ps` | the same run with every noise source off, which is the limit cycle and not random jitter |

On a start from reset the gain error comes from the logic's k, because on an integer channel the ramps give none. On the fractional and near-integer starts it agrees with the model's own `lms_gain_error_pct` to within 0.1%. The bench prints every run's figures and, for each row, the worst with its run, N.frac and seed. A figure that is missing, nan or not a number stops the model part with an error.

A figure that a run never reached (LMS not settled, no lock) is printed as the run's length, with a note.

## Jitter and spur

The figures below come from the `blocks` bench with `LAITRO_BLOCKS=dco,divider,dtc,detectors,noise_budget,model`, at
tt on commit 7821c1d and at ss and ff on commit eabbf48 (21 December 2026), with the logic of that tree. The jitter
figures are estimates. The noiseless run holds half of the jitter's power at tt, 63% at ss and 88% at ff.

| Corner | `jitter_rms_ps` | `jitter_deterministic_ps` | `spur_worst_dbc` | worst fractional tone | worst other line | `model_dco_spectrum_error_db` |
|---|---|---|---|---|---|---|
| tt | 11.5 | 8.14 | −38.2 (9.99805, seed 1) | −39.2 (9.99805) | −38.2 (9.99805) | 0.53 |
| ss | 10.4 | 8.27 | −37.3 (9.99805, seed 1) | −37.3 (9.99805) | −40.3 (9.98828) | 0.63 |
| ff | 13.0 | 12.2 | −35.7 (9.99902, seed 1) | −35.7 (9.99902) | −37.7 (9.99609) | 0.45 |

The budget's Python loop gives 10.1, 9.7 and 11.0 ps as its cross-check (`noise_loop_jitter_ps`). The worst spurs
sit at 1/512 and 1/1024 below 10, channels that the old six-channel sweep did not visit. The model part took 21.6,
28.4 and 25.4 s of CPU at tt, ss and ff (`model_cpu_s`) on a shared machine, most of it in the 54 spur runs and the
five jitter runs.

`bench.model.settling_edges(session, folder)` runs the loop bench's settling sequence (`model_run_loop.txt`) on a corner file written from the block runs in `folder`, with the loop bench's presets if given, and returns the per-cycle edge errors in seconds. It leaves the noise out and makes fine steps arrive at once, because the settling run it is compared with is a noiseless transient with a behavioural DCO.

## What the model leaves out

The model has no DCO settling after a band step, and no metastability or dead zone in the bbpd beyond its noise. The logic outputs reach the blocks a fixed 1.5 ns after they change, and the retiming flop's delay is the divider latency.
