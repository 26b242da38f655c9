# logic_bench_noise: the logic bench on the corner file with the noise budget's figures

The corner file `tests/cases/logic_corner_tt.txt` now carries the noise budget's DCO flicker of 0.42 ps and its fitted spectrum, where the earlier file had a fixed 0.15 ps. On the logic of 3734a4a the logic bench (`signoff sim signoff/laitro.toml logic --corner tt`) missed two cases, `fine_short` (no lock) and `k_high` seed 3 (k 2.17% low at the first lock against 2%). Every run below was made on 21 December with the model built from the tree named, on that corner file. The bench takes about 20 s and the sweep about 22 s of wall time on the shared machine, where CPU figures read 2 to 4 times high.

## Sweep on the new corner file before any change

`python3 -m bench.logic sweep` reads the same corner file as the bench. On the logic of 3734a4a it gave these worst figures (511 runs, 5 misses). The sweep figures of 9.93 us and 2.78% in the record "near_integer_calibration: attempts on calibration and lock time near an integer" were taken on the earlier corner file.

| Group | Runs | Worst lock | Worst k at the first lock | Worst residual | Misses |
|---|---|---|---|---|---|
| cold | 224 | 10.81 us (8.001, seed 3) | 2.10% (9.95, seed 3) | 1.83% (9.99, seed 1) | 8.0, 8.001 and 8.03 seed 3 over 10 us |
| k_preset | 160 | 6.33 us | 2.17% (9.95, +40%, seed 3) | 0.57% | k at the first lock at 9.95 +40% seed 3 and −20% seed 1 (−2.12%) |
| preset_band | 36 | 10.3 us | 1.20% | 0.63% | 0 |
| dco_step | 18 | 3.60 us, relock 5.30 us | 1.01% | 0.57% | 0 |
| lead | 3 | 4.57 us | 0.93% | 0.21% | 0 |
| write | 70 | 12.1 us from reset, 9.37 us from the write | 1.13% | 1.68% | 0 |

Fractional cold starts locked within 8.95 us (9.7) and 7.58 us on average, near-integer ones within 10.81 us and 8.60 us on average.

## fine_short (fixed, 9865f84)

The band search railed the fine trial on its own band and kept the stored step of 48 LSB against a true step of about 170, so the filter ran gains meant for a coarser fine LSB and could not follow the flicker (the note "Short fine range with the DCO's measured flicker"). Two changes were kept together: a stored step is raised to the difference of the two codes when exactly one trial has railed on its own side, and the tracking gear keeps its full β while LMS learns when the stored step is above 96 LSB. `fine_short` over eight seeds (scratch build of the same logic) locked at 7.47 to 8.51 us, against no lock on seed 1 and two seeds over 10 us before, and the bench's run (seed 1) at 7.73 us. The sweep's 511 runs gave the same figures as in the table above, line for line. `make test` (537 passed), `make lint`, `make synth-check` (no latch) and `make logic-loop` pass.

The step bound alone brought seed 1 to 10.61 us. Its LMS ladder took 500 cycles, because at a proportional step of 2 LSB (0.23 MHz) the loop ran in runs of 30 to 60 equal signs and broke the `holding` window twice.

## k_high seed 3 (pending after two attempts)

From presets at 9.95 with k 40% high, the 1-code gear ends at 2.0 us and the 1/4 and 1/8-code rungs each take the least possible two blocks of 16 updates (2.8 to 3.45 us), so LMS counts as settled with k 1.4% low and still rising. Lock follows at 4.09 us. The register then reads −0.95%, but the model's 64-ramp estimate before lock, taken while k passed through 1441 to 1450, reads −2.17%. This is the T3 failure of the design review: two reversals a rung still pass on coin-toss block directions when k is 1 to 2% off.

Each attempt was run on top of 9865f84 with the one change named.

| Attempt | Logic bench | Sweep: misses, worst cold lock, worst k at the first lock in k_preset | Verdict |
|---|---|---|---|
| 1. at 1/4 and 1/8 code, off the calibration channel, a reversal counts only when the block before was not one | 3 misses: `fine_short` 14.5 us, `k_low` seed 2 at −2.63%, `write_down_start_40` 10.41 us from the write | 21, 11.2 us (8.37, seed 6), 2.63% | dropped |
| 2. off the calibration channel LMS counts as settled after the second reversal at 1/16 code rather than at 1/8 | 2 misses: `band_sweep_0p50` and `_0p80` at 10.26 and 10.28 us, `write_down_start_280` 10.09 us from the write; `k_high` passes (worst seed −1.50%) | 6, 10.81 us, 1.87% (no k_preset miss) | dropped |

Attempt 1 filters out the alternating blocks that a coin toss gives, but a turn then needs about twice as many blocks, and with the extra wander k came out worse on other seeds. Attempt 2 brings every k preset within 2%, but the extra rung costs up to 1.4 us on fractional cold starts: 9.5 seed 1, 9.55 seed 2 and 9.893 seed 4 went over 10 us (10.08 to 10.36 us), against 8.95 us at the latest before. Both limits hold together only if time is found elsewhere in the start-up (the search takes 2.63 us against a budget of 1.2 us), so `k_high` seed 3 stays a listed miss of the logic bench.
