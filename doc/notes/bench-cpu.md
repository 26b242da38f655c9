Testbenches bench/dco.py, bench/divider.py, bench/detectors.py, bench/bias.py, bench/buffers.py, bench/phase_sweep.py,
bench/mismatch.py

# Bench CPU of the block benches

The blocks bench runs the same ngspice decks at tt, ss and ff, and the mismatch bench reruns the DCO's band sweep
in each of its five samples, so these benches take most of CI's CPU outside the DTC and the closed loop. Each
block now prints its own CPU as a figure (`dco_cpu_s`, `divider_cpu_s`, `detectors_cpu_s`, `bias_cpu_s`,
`buffers_cpu_s`, `phase_sweep_cpu_s`), and the DCO also splits its own (`dco_sweep_cpu_s` with the nominal bias
run, `dco_dynamics_cpu_s`, `dco_drift_cpu_s`). The figures are the CPU of the bench's ngspice runs, so they grow
when the machine is shared. Accepted time points, which ngspice writes one a line, are a steadier measure.

## Where the time goes

The table compares the clean-clone CI run at tt (its CPU taken from the file times of each deck's run folder)
with our run of `LAITRO_BLOCKS=dco,divider,detectors,bias,buffers,phase_sweep signoff sim
build/work/benchcpu.toml blocks --corner tt --out build/signoff/laitro_benchcpu_tt` on 2026-12-20. Its mismatch
line comes from `signoff sim build/work/benchcpu.toml mismatch --corner tt --samples 2 -j 1` on the same day.
Both machines were shared, and differently, so the unchanged DCO sweep took 550 s in the CI run and 386 s in ours.

| Part | ngspice runs | Time points, CI | Time points, now | CPU s, CI | CPU s, now |
|---|---|---|---|---|---|
| DCO band sweep and its bias run | 2 | 43769 | 43769 | 565 | 386 |
| DCO start and fine step | 1 | 13077 | 13077 | 219 | 175 |
| DCO drift, five points | 10 (now 9) | 40558 | 33974 | 190 | 147 |
| DCO stopped | 1 | 211 | 211 | 4 | 5 |
| Divider | 2 | 14610 | 14610 | 116 | 129 |
| Detectors | 2 | 21949 | 21949 | 49 | 60 |
| Bias | 1 | 28733 | 28733 | 38 | 35 |
| Buffers | 3 | 3982 | 3982 | 7 | 10 |
| Phase sweep | 3 | 30568 | 23383 | 281 | 254 |
| Mismatch sample, DCO part | 2 | 43769 | 31374 | 472 | 263 and 266 |

Every figure of these benches came out as in the CI run, except the phase sweep's placed offsets, which moved
by up to 2.5 ps near zero and 44 ps at the 4.4 ns lead (span 8884 ps against 8840 ps), with the same 22 points,
4 near zero and no wrong decision. The phase sweep alone (`LAITRO_BLOCKS=phase_sweep`, same day) gave the same
counts at ss and ff. At ss it kept one missed trip and a span of 8900 ps, as a run of the unchanged bench at ss
had shown earlier that day, and at ff the span was 8899 ps (8900 ps in the CI run). Its settling run took 7771
time points at ff against 14761.

The DCO's band sweep is the floor. It runs 32 bands at 5 ns each for every fine code, now at 12.5 ps, which gives
the fastest band at ff (1559 MHz) 51 steps a cycle. Every step costs about 10 to 15 ms because the DCO carries about
400 transistors (the fine DAC alone has 238), and nearly every step is taken at the maximum step.

## What was cut

The mismatch bench only needs the band edges, so its sweep now runs fine codes 0 and 255 and leaves out 128.
The blocks bench keeps all three, because the loop model reads fine code 128 of every band from `dco_table.csv`.

The phase sweep's settling run now takes steps of up to 200 ps instead of 50 ps. It only sets the bias start
values and the first pass's aim, and both passes start from the same values, so the second pass still corrects
what the first one measured. Its accepted time points fell from 14205 to about 7000.

The drift point at the corner's own temperature and supply uses the bias that the DCO bench settled at the start,
so the DCO bench runs one bias deck fewer at tt, ss and ff.

## What stays

The start and fine-step run stays at 14 ps. Its fine-step error compares two window frequencies whose difference
is about 0.15 MHz for each percent of the 38-LSB step, so the figure follows the solver's step closely.

The sweep keeps its step and its dwell. Each band's frequency is read from a few periods and carries the step's
error, while the low bands are only about 10 MHz apart, so a coarser step there would show in the fine-to-step
figures. Shorter dwells for the faster fine codes would average fewer periods in the top bands, where single
periods already scatter by about 0.05% (fine code 255 at tt in the CI run). Dwells that are not whole half periods
of the reference would also read each band at another phase of the reference's ripple.

## The sweep one run a code, its step from its fastest band

The band sweep now makes one ngspice run for each fine code (`dco_fine255`, `dco_fine0`, `dco_fine128`, and the
table in `dco/dco_table.csv` as before), so that a bench can run them side by side and give each its own step.
Fine code 255 runs first at 12.5 ps, which gives the fastest band of any corner (1559 MHz at ff) 51 steps a cycle.
The other codes run at the step that gives the fastest band of the 255 run 50 steps a cycle, rounded down to
0.1 ps, because no band runs faster at a lower code. At tt that is 15.8 ps. After each run the bench refuses a
sweep whose fastest band held fewer than 50 steps a cycle (`check_sweep_step`). The loop bench sweeps fine 0 and
255 over every band and fine 128 only over the channel's band and two on either side, which is all that its fitted
DCO and the trim use. The model's table gets fine 128 of the other bands on the line between their end codes, as
the model itself takes a band given at its end codes.

The mismatch bench keeps fine 0 and 255 over every band, because the band overlap needs every pair of bands. Its
bias run for the DTC part is the DTC bench's settling run, which stays.

The DCO decks and the loop's trim deck now load vbp_dtc with the present DTC, idle with its start low, in place of
140 source devices (or one, in the trim deck). The divider deck's load is now the present DTC with its current source off, in
place of the first cut's start stage, behind 15 fF of wire.

| Part, tt, 21 December 2026 | CPU s | Run folder |
|---|---|---|
| mismatch sample 1, DTC part | 144 | build/signoff/mismatch_mult2 |
| mismatch sample 1, DCO part (bias, fine 255, fine 0) | 177 | build/signoff/mismatch_mult2 |
| mismatch sample 2, whole | 318 | build/signoff/mismatch_mult2 |
| DCO bench, whole | 808 | build/signoff/blocks3_tt |
| DCO bias run with the DTC as load | 29 | build/signoff/blocks3_tt |
| DCO sweep at fine 255, 0 and 128 | 159, 116, 94 | build/signoff/blocks3_tt |
| DCO start (300 ns) and fine step | 223 | build/signoff/blocks3_tt |
| DCO drift, four bias runs and five points | 182 | build/signoff/blocks3_tt |
| divider, with the DTC as its load | 82 | build/signoff/blocks1_tt |
| phase sweep, with its fine pass | 137 | build/signoff/blocks1_tt |

The mismatch figures come from `signoff sim signoff/laitro.toml mismatch --corner tt --samples 2 -j 1`, the
divider and phase sweep from `LAITRO_BLOCKS=phase_sweep,divider signoff sim signoff/laitro.toml blocks --corner tt`,
the DCO bench from `LAITRO_BLOCKS=dco` in the same way. The DCO bench's figures at tt stayed as in the clean-clone
run of 8db0176 (624 and 1261 MHz at the band ends, overlap 0.739, 0.406 MHz per LSB), except the start. The DCO's
start test now runs to 300 ns and judges the start against the frequency at its end (990.7 MHz), so the start
error from 50 ns on reads 0.235% (0.088% against the mean of 80 to 100 ns before), above the plan's 0.2%. The DCO
reads 0.155% below that end 70 to 80 ns after its start (`dco_start_creep_pct`) and stays within 0.01% of it
only from 230 ns on (`dco_start_settled_ns`). The start run costs about 50 s more than before.
The machine was shared with other simulations, so these CPU figures are high by a share that depends on the load.
A mismatch sample took about 814 s in the clean-clone CI run of 8db0176, under a heavier load.

## Parts side by side

The whole CI run of 4629258 did not finish within CI's two hours. Most of the wall time went into the blocks bench,
serial inside at each corner, and into the faults after the spec check, where the DTC curve check runs the DTC
bench twice. The blocks bench now runs its blocks side by side in threads, one ngspice process each. The noise
budget waits for the DCO bench's band table and the model for every block. Inside the DCO bench, fine codes 0 and
128 sweep side by side after fine code 255, and the start run, the five drift points and the stopped run go side by
side after the sweep. A mismatch sample runs its DTC and DCO parts side by side. Each part keeps its own CPU
figure (`dco_sweep_cpu_s`, `dtc_cpu_s` and the rest), counted over its own ngspice runs.

| Run, tt, 22 December 2026 | Wall | CPU s |
|---|---|---|
| blocks bench, whole (`signoff sim signoff/laitro.toml blocks --corner tt`) | 12.1 min | 1,857 |
| DCO bench, of which the sweep, the start and the drift | 10.0 min | 845 (410, 211, 219) |
| DTC bench | 10.4 min | 534 |

The blocks figures at tt are those of the serial bench in the clean-clone CI run of 202d4d6 (610.1 and 1360 MHz at
the band ends, overlap 0.678, 0.408 MHz per LSB, 3.87 mW, start error 0.221%). The run shared the machine with a
loop bench at ss and two DTC curve checks. One after the other, its blocks would take at least their 31 minutes of
CPU.

## Open points

The sweep ran at 14 ps in every run above, which gave the fastest band at ff 46 steps a cycle, short of the 50
that a frequency figure needs. It now steps at 12.5 ps, about an eighth more of the sweep's CPU, and the noise
budget's impulse-sensitivity run now steps at 5 ps (200 steps a cycle at 995 MHz, where it had 125 at 8 ps).
Neither change had been run when this was written; the next clean-clone run is the first.

The drift runs read the frequency 10 to 20 ns after start, while it still falls by 0.02 to 0.04% a nanosecond
(0.23 to 0.43 MHz/ns in the clean-clone run's drift waveforms at tt, ss and ff). The drift span is a ratio of such
readings, so much of it cancels, but the frequencies that the model reads sit above the settled ones by an amount
that no run has measured yet. Reading them after 50 ns would take the drift runs to about three times their CPU.
This stands in `signoff/pending` (`dco_drift_settling`).
