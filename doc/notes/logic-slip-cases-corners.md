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
   steps by 62 LSB at 9.95 at tt and by 96 at ss (the band tables of the model corner files). Acquisition then jumped the integrator by the wrong amount at each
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

Preset starts two bands off at 9.95, seeds 1 to 6, and the DCO steps of `python3 -m bench.logic corners`, on the
logic of f84dca1 and the model corner files of the clean-clone CI run of c2e542c (the tt file is identical to the
committed one):

| Corner | Two bands high | Two bands low | -4% DCO step, relock | +4% DCO step, relock |
|---|---|---|---|---|
| tt | 6.98 to 8.80 us | 6.78 to 8.89 us | 5.02 us | 4.77 us |
| ss | 7.36 to 8.27 us | 7.02 to 8.80 us | 5.55 us | 5.06 us |
| ff | 7.37 to 7.88 us | 7.72 to 8.76 us | 5.37 us | 4.74 us |

No run stopped the model. All 21 corner cases pass at the three corners. In the clean-clone CI run of 6c1e760
the model rows of the blocks bench (LMS error and settling, lock time, spurs, jitter) came out as in that of 8b601f7
at every corner, figure for figure.

Still missed, on the tt corner file: `band_sweep` at 9.4926 locks at 10.35 us with seed 1, and `k_high` with seed 5
and four k presets of the logic sweep at 9.95 declare their first lock with k 2.40 to 3.19% off. With the earlier ring's band lines in the same file these runs pass, but over more seeds both
files miss alike: k presets at 9.95 more than 2% off at the first lock in 15 and 19 of 192 runs, and cold starts
across a band near 9.5 after 10 us in 0 and 2 of 252 (worst 9.79 and 10.35 us). The first is LMS counting as settled
on chance reversals (design review T3), and the second the tail of the lock time, whose search takes 2.63 us
(`laitro:spec:lock_time`). `runs/attempts/logic_preset_slip.md` keeps the variants and these runs.

Beyond the bench's cases, preset starts one and two bands off at seven channels from 8.0 to 10.0, seeds 1 to 6, on
the logic of 6c1e760 and the model corner files of its clean-clone CI run (504 runs) never stopped the model, and
501 locked within 10 us. Three starts one band off locked at 10.04 and 10.09 us at tt (9.5 and 9.95, seeds 4 and
1) and 10.40 us at ff (8.3, seed 6). In the one at 9.95 the search had ended at 3.41 us, and k then wandered by about 8%
over long runs of equal signs before the LMS ladder settled, which is the same tail as that of the cold starts
(`logic_preset_one_band` in `signoff/pending`).
