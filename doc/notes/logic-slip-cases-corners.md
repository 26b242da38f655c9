# Preset starts on a wrong band and DCO steps

Files: `rtl/sequencer.sv`, `rtl/lock_detect.sv`, `rtl/laitro_control.sv`, `bench/logic.py`, `bench/model.py`,
`tests/cases/logic_preset_bands_*.txt`.

The logic bench runs on the committed tt corner file. `python3 -m bench.logic corners FILE...` runs its slip and
start-up write cases (preset starts two bands low and high, DCO steps of -4% and +4% after lock, the downward channel
change, and the writes at eight instants of the start-up) on the model corner files of a `blocks` run at any corner,
outside CI.

## Fault

After the DCO's pull-ups were narrowed (note "DCO: top short of 1.0 GHz at ss with the passives low") the logic
bench still ran on a corner file with the old ring's band table. Once that file was rewritten from the present ring
(`make logic-corner` on 6b048d7), a preset start two bands off no longer locked in time. On the logic of 1f82047,
with the preset-band cases run over seeds 1 to 6 (logic bench on d85af8b), two bands high stopped the model on its
residue assertion in every seed, and two bands low locked at 10.90 to 11.67 us or stopped the model. On the model
corner files of the clean-clone CI run of 45f4e90 a -4% DCO step at ss left the loop unlocked to the end of the run.

## Cause

Two rules of the logic, each harmless while the stored band step was close to the ring's.

1. LMS kept learning while the loop slipped. A slipping loop's detector signs follow the slip, and they correlate
   with the residue, so two blocks ran one way and took the 1-code gear. In `preset_bands_high`, seed 1, k fell
   from 1350 to 738 in 130 cycles before the loss was found. After re-acquisition LMS raised k again by about 3 a
   cycle, and the model's residue check, which fits the code step on the last ramps, stopped the run (code step
   -114 against -64.5 +- 20.7).
2. A preset start never measures the band step. Its jumps use `STEP`, 48 LSB after reset, where the present ring
   steps by 62 LSB at 9.95 at tt and by 96 at ss (the band tables of the corner files). Acquisition then jumped the integrator by the wrong amount at each
   band step, and at 9.95 both neighbouring bands hold the target near the edges of the 85 to 170 window (fine 106
   on band 22 and 168 on band 21 at tt), so the band went back and forth for about 390 cycles. At ss after the -4%
   step each tracking window ended with the loop not yet steady, and the loop went back to acquisition again.

The earlier ring's step at 9.95 at tt was about 54 LSB, closer to 48, which is why the same logic passed there.

## Fix

- LMS holds k while the loop slips. A slip shows as runs of PFD cycles that come and go, so the hold starts when a
  second run begins within 64 cycles of the first, and it ends once 64 cycles have passed without a PFD cycle. A
  single long run, as from a PFD paired one edge off after a start with a leading edge, does not hold LMS.
- A loop that runs on presets, with no band search since, goes to the band search on any loss instead of to
  acquisition, so that its band steps use a measured step. Before its first lock it is declared lost as soon as the
  slip hold is on and the present window has 16 PFD cycles, without waiting for a second window.

The blocks bench at tt now compares the logic corner file's band table with the one that it has just measured and
fails above 1% (`logic_corner_band_error_pct`), so that a DCO change can't leave the logic bench on an older ring.

## Results

Preset starts two bands off at 9.95, seeds 1 to 6, on the logic of the fix and the model corner files of block
runs of d85af8b's circuits (the tt file is the committed one, identical to the run's):

| Corner | Two bands high | Two bands low | -4% DCO step, relock | +4% DCO step, relock |
|---|---|---|---|---|
| tt | 6.98 to 8.80 us | 6.78 to 8.89 us | 5.02 us | 4.77 us |
| ss | 7.36 to 8.27 us | 7.02 to 8.80 us | 5.55 us | 5.06 us |
| ff | 7.37 to 7.88 us | 7.72 to 8.76 us | 5.37 us | 4.74 us |

No run stopped the model. All 21 corner cases pass at the three corners. The model rows of the blocks bench
(LMS error and settling, lock time, spurs, jitter) came out as in the clean-clone CI run of 8b601f7 at every
corner, since no PFD cycle appears in those runs.

Still missed, on the tt corner file: `band_sweep` at 9.4926 locks at 10.35 us with seed 1 (seeds 2 and 3 lock
within 9.1 us), and `k_high` with seed 5 and four k presets of the logic sweep at 9.95 declare their first lock with
k 2.40 to 3.19% off. These are LMS counting as settled on reversals that a gain error of 2% still gives by chance
(design review T3, `runs/attempts/logic_bench_noise.md`). With the band lines of the earlier ring in the same file
the same runs pass, but the preset there sits on another band at fine 133 instead of 106, and the fine gain at the
two points differs by 4% only (0.395 and 0.412 MHz per LSB), so no rule of the logic that reads the band table was
found behind them. Tracking at the full proportional step while LMS learns was tried and gave three `k_low` seeds
at 2.17 to 3.75% instead.
