# near_integer_calibration: attempts on calibration and lock time near an integer

The limits are the specification's 2% residual gain error and 10 us lock time, judged as the worst over the cold starts of `python3 -m bench.logic sweep` (511 runs on tests/cases/logic_corner_tt.txt, eight seeds a channel, folder build/logic-sweep, about 30 s of wall time on two workers). The plan also asks for a band search of about 1.2 us. Every run below is that sweep on 21 December, on a scratch build of the logic of 884c129 with the one change named, except where a row says otherwise. A change was kept only if no group of the sweep got worse in any of its worst figures.

The starting point (884c129):

| Group | Runs | Worst lock | Worst residual | Misses |
|---|---|---|---|---|
| cold | 224 | 10.19 us (9.0, seed 7) | 2.78% (8.999, seed 1) | 6 over 10 us, 2 of 72 near-integer residuals over 2% |
| k_preset | 160 | 6.17 us | 0.73% | 0 |
| preset_band | 36 | 8.79 us | 0.77% | 0 |
| dco_step | 18 | 3.77 us, relock 5.36 us | 0.90% | 0 |
| lead | 3 | 5.84 us | 1.07% | 0 |
| write | 70 | 12.9 us from reset, 9.50 us from the write | 1.15% | 0 |

Near-integer cold starts locked at 8.75 us on average and fractional ones at 7.58 us (worst 8.88 us).

## Lock time: the move from the calibration channel in tracking (kept, 21f3fe0)

Change: when LMS has settled, the loop moves from the calibration channel to the written one without leaving tracking. The integrator is moved ahead by the channel change at the nominal 0.45 MHz per fine LSB, and an acquisition-gear window follows as after a band step.

Result: every group's worst figures are equal or better. Cold starts lock at 9.93 us at the latest (8.001, seed 4), none over 10 us, near-integer mean 8.37 us. The write group's worst lock from the write fell from 9.50 to 9.00 us. Residuals are unchanged, because nothing changes before LMS has settled. The loop now locks 130 to 162 cycles after the move on the 24 exact-integer cold starts, against about 190 before (`cold_9_7`). The logic bench (`signoff sim signoff/laitro.toml logic --corner tt`), `make test`, `make lint` and `make synth-check` pass.

The feed-forward uses a nominal fine gain, not a measured one. A fine code found for the written channel by a second fine search would cost 100 cycles and carry the search's 7 LSB uncertainty, more than the nominal gain's error over the DCO's 0.4 to 0.5 MHz per LSB (1 to 2 LSB on a move of 0.05). At ss the DCO's fine gain is 0.33 MHz per LSB, so the feed-forward there falls short by about 4 LSB, which the window takes up. No ss corner file exists for the logic bench, so this was not run.

### The move's window ended on a phase condition (not kept)

On top of 21f3fe0, the move's acquisition-gear window also ended once the sign had changed twice within 8 cycles, at least 16 cycles into the window. Near-integer cold starts then locked at 8.02 us on average (8.37 us before) and 9.91 us at the latest (9.93 us), and the write group's worst lock from the write fell to 8.65 us. It was not kept, because the model's k at the first lock (`gain_error_at_lock_pct`) then reads 4 to 98% on 35 near-integer cold starts and 4 writes to 9.001, against nan or at most 2.76% before. The model takes that figure from the last of its k estimates that ends before the first lock, and with lock this soon after the move that estimate spans the calibration channel and the written one. The logic may well be right, but the figure can't tell, and a k estimate that excludes the move belongs to the model.

## Band search of about 1.2 us (pending after four attempts)

| Attempt | Search (cycles) | Cold: worst lock, over 10 us | Fractional lock, worst and mean | Other groups | Verdict |
|---|---|---|---|---|---|
| 1. fine bits read after 8 cycles (MEASURE_CYCLES 8) | 183 | 17.3 us, 3 (cold_10_2 never locks) | not recorded | write_8.9_9.1_221 never relocks | dropped |
| 2. fine bits read after 12 cycles | 223 | 10.27 us, 4 | 8.88 us, 7.19 us | near-integer residual 2.53% with 5 over 2%, write residual 2.01% against 1.15% | dropped |
| 3. four fine bits a band (bits 7 to 4, low bits 8), 16 cycles | 223 | 10.27 us, 3 | 9.02 us, 7.24 us | write residual 1.32% against 1.15% | dropped |
| 4. attempt 3 with reads after 12 cycles | 191 | 10.74 us, 3 | 9.51 us, 7.06 us | write lock from the write 10.41 us | dropped |

Attempt 1 fails outright: with 8-cycle fine trials the wait for the first DCO edge makes each fine code uncertain by about 14 LSB, the measured band step is then badly off, and the cold start at 10.0 (seed 2) stepped between bands 23 and 24 for the whole run without locking while LMS drove k 96% low. Attempts 2 to 4 lower the mean lock time by 0.2 to 0.5 us, but a coarser fine code costs acquisition time on the fractional channels, and the worst near-integer start is set by the LMS ladder, which varies by about 1 us from seed to seed. Attempt 3 also brought the near-integer residuals to 1.42% at worst, which is the ladder's seed-to-seed spread and not a property of the search.

A search of about 120 cycles would leave 60 cycles for the ten fine trials after the five band trials (60 cycles). That is 6 cycles a trial including the two-cycle hold and the register, so two cycles of reading, and each fine code would then be uncertain by about 56 LSB. Only dropping the measurement of the band step reaches it, and the logic bench's `fine_short` (band steps of about 170 LSB) needs the measured step. The search stays at 263 cycles.

## Residual within 2% near an integer (pending after three attempts)

Each attempt was run on top of the kept move in tracking (21f3fe0).

| Attempt | Near-integer residual: worst, over 2%, over 1% | Near-integer lock: worst, mean, over 10 us | Fractional lock, worst and mean | Verdict |
|---|---|---|---|---|
| kept logic, for comparison | 2.78%, 2 of 72, 16 of 72 | 9.93 us, 8.37 us, 0 | 8.88 us, 7.58 us | |
| 1. settled after two reversals at 1/16 code too, on every channel | 2.66%, 2, 8 | 11.27 us, 8.94 us, 10 | 10.88 us, 8.25 us | dropped |
| 2. the same on the calibration channel only | 2.66%, 2, 8 | 11.27 us, 8.90 us, 10 | 8.88 us, 7.58 us | dropped |
| 3. balance test in the 1/8-code gear: the raising less the lowering updates over the informative residues must satisfy balance² ≤ 2n with n ≥ 32, else two more reversals | 2.58%, 2, 9 | 13.54 us, 9.11 us, 19 | 8.88 us, 7.58 us | dropped |

Attempt 3 is the plan's up/down balance weighted by the residue. On the calibration channel the informative updates have a right-way rate of 0.057 per percent of gain error (logic-lms-near-integer.md), so n of them give a balance of 0.114·e·n with a standard deviation of √n. At n = 128 (about 256 cycles, 2.6 us) a 2% error gives 29 against 11.3, and a threshold at 1.4 standard deviations passes an exact k 84% of the time and a 2% error 12% of the time. The test therefore needs at least 2.6 us of dwell to resolve the 2% with margin, and attempt 3 already put the worst start 3.6 us later. Every attempt halves the runs over 1%, but the two runs over 2% stay, and the lock time goes over 10 us.

With the search at 2.63 us and the near-integer starts at 9.93 us at worst, there is no room for a test that resolves 2%. Both limits hold together only if the search or the ladder gets shorter first.
