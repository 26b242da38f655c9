# logic_preset_slip: preset starts two bands off on the present DCO ring

Every run below was made on 22 December 2026 with the model built from the logic named, on the logic bench's corner
file `tests/cases/logic_corner_tt.txt` (`make logic-corner` on 6b048d7) unless a corner is named. The ss and ff
corner files are the blocks bench's model corner files of `signoff sim signoff/laitro.toml blocks --corner ss` and
`--corner ff` on d85af8b (blocks dco, dtc, divider, detectors and noise_budget), and the tt file of the same run is
identical to the committed one. All three are identical to those of the clean-clone CI run of c2e542c. "Seeds" are the model's noise seeds 1 to 6 of `preset_bands_high` and
`preset_bands_low`.

## Logic variants

Each variant was built on top of the one before unless it says otherwise.

| Variant | Two bands high, tt | Two bands low, tt | Other effects | Verdict |
|---|---|---|---|---|
| 1f82047 as it was | model stops in all six seeds | 10.90 to 11.67 us or model stops | | fault |
| A. LMS frozen while the PFD check counted a cycle in the present or last window | 9.34 to 11.58 us | 6.08 to 11.51 us | `short_dtc` and all eight `k_low` seeds stop the model, because the PFD cycle of the preset release froze LMS for 128 cycles | dropped |
| B. A with `STEP` 62 at reset (the ring's step at 9.95) | 7.38 to 9.73 us | 6.78 to 8.89 us | shows the stored step's part, but a reset value fits one channel and corner only | not taken |
| C. A with the release mask left out, and a loss before the first lock of a preset start runs the band search | 7.98 to 8.83 us | 8.31 to 9.24 us | sweep: `lead_-100` re-acquired and locked at 10.10 us, since a PFD paired one edge off froze LMS and lasted two windows | dropped |
| D. C with one slipped window enough on a preset start | 6.95 to 8.71 us | 6.99 to 8.12 us | sweep: all three `lead` starts re-acquired | dropped |
| F. C with LMS held only from a second run of PFD cycles within a window | 8.31 to 8.92 us | 7.62 to 8.99 us | `lead` passes; ss two bands low seed 3 at 10.03 us (k rose 5% in the first slip run) | kept, extended |
| G. F with k and the gear rolled back to their values at the first run | 8.52 to 9.45 us | 8.34 to 9.89 us | ss 7.83 to 10.02 us | dropped |
| H. F with a preset start declared lost once held for a slip and 16 PFD cycles are in the window | 6.98 to 8.80 us | 6.78 to 8.89 us | ss 7.02 to 8.80 us; ss `dco_step_down` still never relocks | kept, extended |
| f84dca1. H with any loss of a loop on presets running the search | 6.98 to 8.80 us | 6.78 to 8.89 us | ss 7.02 to 8.80 us, ff 7.37 to 8.76 us; all 21 corner cases pass at tt, ss and ff | taken |

## What is still missed, and why

On f84dca1 the logic bench misses `band_sweep` at 9.4926 (10.35 us, seed 1) and `k_high` seed 5 (k 2.52% off at the
first lock), and the logic sweep misses four k presets at 9.95 (2.40 to 3.19%). The same runs pass on a copy of the
corner file with the earlier ring's 32 band lines (from the file of 68889d5), so more seeds were run on both files:

| Runs on f84dca1 | Earlier ring's band lines | Present file |
|---|---|---|
| k presets 20% low, 40% high, 40% low and 20% high at 9.95, 48 seeds each: first lock more than 2% off | 15 of 192, worst 3.20% | 19 of 192, worst 3.95% |
| Cold starts at 21 channels across one band near 9.5, 12 seeds each: lock after 10 us | 0 of 252, mean 7.62 us, worst 9.79 us | 2 of 252, mean 7.78 us, worst 10.35 us |

Both files miss the k presets at about the same rate, which is LMS counting as settled on chance reversals (design
review T3). The cold starts lock 0.16 us later on average on the present file, and its two late runs are the tail of a
distribution that reaches 9.79 us on the earlier lines too. Neither is a rule of the logic that reads the band table.

## Full proportional step while LMS learns (dropped)

Tracking at the full `beta_track` while LMS learns, in place of half of it, on f84dca1: the logic bench missed
`k_low` seeds 5 to 7 (2.17 to 3.75%) instead of `band_sweep` and `k_high`. On the ss and ff model corner files above,
the blocks bench's model part gave lock 10.52 us at ss (11.38 before) but an LMS error of 2.35% at ss (1.55), lock
10.04 us at ff (9.70) and a worst spur of -27.5 dBc at ff (-28.7), with LMS settling unchanged at 55.7 and 60 us.
