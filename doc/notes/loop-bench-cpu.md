# Loop bench CPU time

Files: `bench/loop.py`, `bench/decks/loop_dtc.sp`, `bench/decks/loop_trim.sp`; bench `loop`.

The loop bench prints its whole CPU time (`loop_cpu_s`) and, since this change, the CPU of the fit
(`loop_fit_cpu_s`), of the settling run alone (`loop_settling_run_cpu_s`) and of the three transistor runs
together (`loop_transistor_runs_cpu_s`: trim, aim and the ten cycles). `loop_settling_cpu_s` is kept as it was. It
counts from the start of the bench to the end of the settling run, so it holds the fit, the trim and the aim as well.
At tt in the clean-clone run of commit 279fc98 it read 2,795 s, of which the settling run itself was about 845 s.

## Where the time went

Every ngspice run takes one core, so the time between the ends of two runs in the run folder is that run's CPU
time, and at each corner these add up to `loop_cpu_s` within 10 s. Clean-clone run of commit 279fc98, seconds:

| Run | What it is | tt | ss | ff |
|---|---|---|---|---|
| `loop_dco_bias`, `loop_dco` | DCO bench's bias run and band sweep at fine 0, 128 and 255 | 386 | 383 | 407 |
| `loop_dtc` | DTC fit: 0.5 us of bias settling, then 8 periods at a 10 ps step | 418 | 380 | 406 |
| `settling_release` | fitted blocks up to the divider's release | 67 | 53 | 79 |
| `transistor_trim` | DCO in place, 285 ns | 369 | 329 | 407 |
| `transistor_aim` | all transistors to the first trip, 210 ns | 664 | 522 | 805 |
| `settling_first` | fitted blocks to their first trip | 51 | 48 | 46 |
| `settling` | fitted blocks, 238 reference cycles | 845 | 826 | 897 |
| `transistor` | all transistors, ten cycles, 292 ns | 867 | 660 | 966 |
| all | | 3,667 | 3,201 | 4,013 |

The three transistor runs take about half of the bench, and about 185 ns of each of them (64% of the ten-cycle run)
is spent before the divider's release, while the logic counts its 16 preset cycles after reset. The settling run
is under a quarter.

## What was cut

- The DTC fit no longer settles the bias for 0.5 us at its 10 ps step. A bias run of the same deck at a 1 ns step
  starts from the DCO bench's settled bias and runs 0.6 us, and the fit run starts from its state and measures
  after 40 ns (loop-bias-start.md). The loop runs now start from a better settled state than before.
- The settling run has 200 reference cycles instead of 220. The step stays at cycle 60, where the model's
  sequence has it. In the run of 279fc98 the edge was back inside the 100 ps window for good 13 to 23 cycles after
  the step (after cycles 72, 81 and 82 at ff, tt and ss), which would leave 118 to 128 cycles in lock at the end of
  200, against 100 required.
- The release run stops at 210 ns instead of 250 ns, and the aim run and the fitted first-trip run stop
  25 ns after the last held edge instead of 30. The first trip comes about 12 ns after the release at every corner.
- The ten-cycle run now goes on 2.5 ns past the last logic edge. Before, it stopped before the tenth logic edge, so
  the tenth fine step was never seen and that cycle's correction could not be judged wrong. This adds about 8 s.
- The trim deck takes its reference from the bench, as a piecewise-linear source with the same edges as its old
  pulse source, so that the reference-gap check in loop-transistor-start.md can drive it with the ten-cycle run's
  reference. The tt run below still had the pulse source, the ff run the new one.

## Results

Loop bench at tt and ff, `signoff sim build/work/loop.toml loop --corner tt` (and `--corner ff`) on 20 December
2026, one corner at a time, against the clean-clone run of 279fc98. The machine was loaded, which stretches the wall
time but hardly the CPU time.

| Figure | tt, 279fc98 | tt, now | ff, 279fc98 | ff, now |
|---|---|---|---|---|
| fit: DCO bias and sweep, DTC (s) | 804 | 564 | 813 | 703 |
| settling run alone (s) | 845 | 811 | 897 | 791 |
| trim, aim and ten cycles (s) | 1,900 | 1,899 | 2,178 | 2,118 |
| `loop_cpu_s` | 3,660 | 3,366 | 4,007 | 3,714 |
| `locked_cycles` | 139 of 220 | 120 of 200 | 148 of 220 | 128 of 200 |
| `model_step_error_pct` | 12.9 | 10.7 | 5.7 | 5.6 |
| `analog_power_mw` | 9.83 | 9.81 | 9.89 | 9.90 |
| `loop_transistor_start_miss_ps` | -20.5 | -20.5 | -20.8 | -20.7 |
| `loop_transistor_wrong_corrections` | 1 | 2 | 1 | 1 |

So the bench is 7 to 8% cheaper, far from the 1,500 s a corner that the CI budget asks for. The second wrong
correction at tt came with the new start state. The first two of the ten cycles now come 10.5 ps and 3.1 ps early
(the second was 6.5 ps late in the run of 279fc98), and the detector reads both as late. ss was not run.

## What it would take to reach 1,500 s a corner

The three transistor runs alone took 1,900 s at tt. Nothing above touches them, so 1,500 s a corner cannot be
reached by trimming the settling run and the fits. The levers that remain are these, none of them built:

- A shorter preset count in the closed-loop runs. About 120 of the 185 ns before the release would go from each of
  the trim, aim and ten-cycle runs, about 900 s at tt. The count is the sequencer's `PRESET_CYCLES` (16), which
  the cosim wrapper does not set, so this needs a change to the logic's wrapper for the benches and a reason why
  the transistor run may start from a shorter count.
- One transistor run fewer. The aim needs the first trip of a run with the trimmed code and the same history, and
  the trim needs the DCO in place, so both stay as long as the ten cycles are aimed that way. The fix proposed in
  loop-transistor-start.md keeps the reference regular and aims by the DCO's start, and it still needs an aim run.
- The band sweep at fine 0 and 255 alone, about 125 s at tt, if the fitted DCO may be a line between the band
  ends. It is now a line through three codes.
