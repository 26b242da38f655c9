# Loop bench CPU time

Files: `bench/loop.py`, `bench/decks/loop.sp`, `bench/decks/loop_dtc.sp`, `bench/decks/loop_trim.sp`; bench `loop`.

The loop bench prints its whole CPU time (`loop_cpu_s`) and, since this change, the CPU of the fit
(`loop_fit_cpu_s`), of the settling run alone (`loop_settling_run_cpu_s`) and of the three transistor runs
together (`loop_transistor_runs_cpu_s`: trim, aim, check and the ten cycles). `loop_settling_cpu_s` is kept as it was. It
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

## Transistor runs without the preset wait

The transistor runs used to spend about 185 ns each before the divider's release while the logic counted its 16
preset cycles on the reference. The logic now counts them on bench pulses merged into its own clock in `loop.sp`,
and the divider is released on one more pulse (loop-transistor-start.md). Only the logic sees these pulses, the
reference is regular from t = 0, and nothing in `rtl/` changed. The ten cycles
start at the sixth reference edge, 60 ns into the run. The DCO is then still settling from its start by 0.1 to 0.2%,
which the ten cycles show as an early walk of their edge (loop-transistor-start.md).

| Run | Before (ns) | Now (ns) |
|---|---|---|
| `transistor_trim` | 285 | 160 |
| `transistor_aim` | 205 | 63 |
| `transistor_check` | | about 61 |
| `transistor` | 292 | 157.5 |
| full-deck runs together | 497 | about 282 |

The new check run (loop-transistor-start.md) costs as much as the aim run, and it is what brings the start within a
few picoseconds of its aim.

Wall seconds of each run in the loop bench runs of 21 December 2026 (`signoff sim build/work/loopstart.toml loop
--corner C --out build/signoff/loopstart_C`, the three corners in parallel on a loaded machine), against the
clean-clone run of 951e287. Each run uses one core, so its wall time is close to its CPU time.

| Run | tt, 951e287 | tt, now | ss, 951e287 | ss, now | ff, 951e287 | ff, now |
|---|---|---|---|---|---|---|
| `transistor_trim` | 327 | 287 | 299 | 267 | 449 | 310 |
| `transistor_aim` | 684 | 268 | 537 | 222 | 772 | 320 |
| `transistor_check` | | 230 | | 187 | | 320 |
| `transistor` | 834 | 548 | 654 | 433 | 968 | 643 |
| `settling`, unchanged | 704 | 1,069 | 721 | 1,018 | 755 | 1,042 |

| Figure | tt, 951e287 | tt, now | ss, 951e287 | ss, now | ff, 951e287 | ff, now |
|---|---|---|---|---|---|---|
| `loop_transistor_runs_cpu_s` | 1,842 | 1,283 | 1,489 | 1,053 | 2,188 | 1,537 |
| `loop_cpu_s` | 3,255 | 3,272 | 2,855 | 2,936 | 3,650 | 3,559 |

The settling run, whose deck did not change, took 1.4 to 1.5 times as long as in the clean-clone run, and so did the
fit, so the whole bench barely moved in these runs. Scaled by the settling run's ratio, the transistor runs come to
about 850, 750 and 1,110 s, a cut of about 1,000, 740 and 1,080 s a corner, or roughly 47 minutes of CPU over the
three corners of a CI run. That is an estimate, and the next clean-clone run will give the figure.

## What it would take to reach 1,500 s a corner

The levers that remain are these, none of them built:

- One transistor run fewer. The check run could be skipped when the aim run's DCO delay moves by less than about
  100 ps, where the check's correction is a few picoseconds, which saves about 230 s in those cases.
- The band sweep at fine 0 and 255 alone, about 125 s at tt, if the fitted DCO may be a line between the band
  ends. It is now a line through three codes.
- The settling run's 16 preset cycles could be counted the same way, but its deck (`loop_settling.sp`) and its
  cosim library are outside this change.

## Two chains side by side

The bench used to run its ngspice decks one after the other, although only the settling run's start needs anything
from the transistor runs. It now runs them as two chains in threads, each ngspice run on its own core:

| Chain | Runs | Waits for |
|---|---|---|
| fit, DCO side | bias run, band sweep at fine 255, fine 0, fine 128 over five bands | |
| fit, DTC side | DTC bias run from the DCO bench's bias, DTC fit | the DCO bias run |
| transistor | trim (300 ns), aim, check, ten cycles | the fit |
| settling | release run, first-trip run, settling run, model | the fit, and the aim run's divider latency and buffer delay |

The model's replay of the ten cycles comes last. Each run's CPU is its own (`os.wait4` on the run), written to
`cpu.txt` in its folder and printed with its start and end as a progress line, which `make loop` shows. The figures
`loop_fit_cpu_s`, `loop_settling_run_cpu_s` and `loop_transistor_runs_cpu_s` are sums of these. `loop_cpu_s` is the
CPU of every run and the model together.

Loop bench at tt, `signoff sim signoff/laitro.toml loop --corner tt --out build/signoff/loopN_tt`, 21 December
2026, with other simulations sharing the machine (a load of 10 to 11 on 8 cores during loop2 and loop3). loop1 ran
on commit 92d1978, loop2 on 5fe2ac3 (wire estimates, the present DTC as load, the trim run's vbp_dco), loop3 on
5369eb5 (settling run on a regular reference, so no release run):

| Run | loop1 | loop2 | loop3 |
|---|---|---|---|
| `loop_dco_bias` | 10 | 25 | 34 |
| `loop_dco_fine255`, `loop_dco_fine0`, `loop_dco_fine128` | 104, 94, 11 | 128, 100, 19 | 160, 104, 20 |
| `loop_dtc_bias`, `loop_dtc` | 98, 60 | 70, 44 | 92, 38 |
| `transistor_trim` (300 ns) | 268 | 233 | 349 |
| `transistor_aim`, `transistor_check`, `transistor` | 149, 148, 328 | 115, 143, 385 | 142, 160, 420 |
| `settling_release`, `settling_first`, `settling` | 31, 29, 429 | 22, 24, 583 | none, 12, 611 |
| `loop_cpu_s` | 1,758 | 1,891 | 2,142 |
| wall, first run to figures (min) | 26.5 | 30 | 25.5 |

The longest path is the fit (about 220 to 290 s of CPU), the trim and aim runs, then the check and ten-cycle runs
beside the settling chain, so about 60% of the bench's CPU. The band sweep fell from about 386 s to 210 to 285 s,
because fine 128 runs over five bands and fine 0 at the step that its fastest band needs. The DCO bias run costs
more with the DTC as its load (10 s against 25 to 34 s), and so do the transistor runs with the wire estimates and
the clock-tree root.

The clean-clone run of 8db0176 took 3,525 s at tt under the load of the whole CI. The same bench takes two to four
times the CPU under load, so the figure for an idle machine, which the CI budget needs, has to come from the next
clean-clone run on an idle machine.
