# Short fine range with the DCO's measured flicker

Files: rtl/band_search.sv, rtl/laitro_control.sv; logic bench case `fine_short` (`signoff sim signoff/laitro.toml logic --corner tt`).

On the corner file written with the noise budget's figures (DCO flicker 0.42 ps, where the earlier file had 0.15 ps), `fine_short` never declared lock. Its DCO has a fine range of 1.5 band steps, so a band step is about 170 fine LSB and a fine LSB moves the frequency by about 0.115 MHz.

## Cause

With the new noise the fine trial on the search's own band (band 22) read fast on every bit and ended at code 4, a rail, while its neighbour (band 21) found 120. A trial at a rail was always rejected, so the band step stayed at the stored 48 LSB from reset. The filter then kept its normal gains and window, meant for a fine LSB four times coarser, and tracked with a proportional step of 1 LSB (half of `beta_track` while LMS learns), which is 0.115 MHz or about 1.2 ps of edge a cycle. The flicker walked the phase away in runs of 30 to 60 equal signs, each run over 32 reset the `holding` window, and the LMS ladder stayed in its 1/2-code gear until a run of 64 signs re-acquired the loop at 13.9 us.

A second, smaller cause showed once the step was right. The filter doubles its gains for a step above 96 LSB, and the halving of β while LMS learns then took it back to 2 LSB (0.23 MHz), half the proportional step of a normal DCO while learning. The loop still ran in long runs of equal signs, `holding` broke twice, and the ladder took 500 cycles, so lock came at 10.6 us.

## Fix

- When exactly one of the two fine trials has railed, and on its own side (the faster band at the low rail or the slower band at the high rail), the true step is at least the difference of the two codes. A stored step smaller than that difference is raised to it. With a fine range below two band steps the other trial then finds a code between the rails, so the difference is always above about 120 LSB. In `fine_short` the step is stored as 112 LSB, which sets the doubled gains and the wider window. A smaller difference, or a trial railed on the wrong side, keeps the stored step as before, because those are the cases that once stored a step of a few LSB (the note "Channel writes during start-up", section Fix).
- The tracking gear keeps its full β while LMS learns when the stored step is above 96 LSB, so the doubled gains give a limit cycle near that of a normal DCO while learning (0.46 MHz against 0.45 MHz).

## Results

`fine_short` on the model built from this logic, over eight noise seeds (a scratch build with the same logic, its run file with `seed` 1 to 8):

| Logic | Seed 1 | Seeds 2 to 8 |
|---|---|---|
| before | no lock, one re-acquisition | 7.1 to 10.36 us, two over 10 us |
| step bound only | 10.61 us | unchanged, since their search measured a step between the rails |
| step bound and full β (kept) | 7.73 us | 7.47 to 8.51 us |

k at the first lock was within 0.33% on every seed. The logic bench's `fine_short` (seed 1) now locks at 7.73 us. Neither change touches a run whose stored step stays at or below 96 LSB and whose search finds both codes between the rails, and the 511 runs of `python3 -m bench.logic sweep` gave exactly the same figures before and after.
