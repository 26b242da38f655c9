bench/noise_budget.py, bench/decks/noise_*.sp, bench/spectrum.py; plot doc/plots/phase_noise.py

# Noise budget

ngspice has no periodic noise analysis, and its devices are silent in a transient. Every random jitter and phase
noise figure of Laitro is therefore an estimate, built from simulated sensitivities and the kit's device noise
models (thermal and flicker). The noiseless loop's own limit cycle is deterministic and is never counted as random
jitter. The budget runs in the `blocks` bench at tt only, on the channel N.frac = 9.95 (995 MHz), and reports
`jitter_rms_ps`, the row that the specification holds to 20 ps rms from 10 kHz to 50 MHz.

## DCO

We get the DCO's phase noise from its impulse sensitivity and from `.noise` at the bias points of one cycle.

1. One transient runs the DCO at the channel's band and fine code, with its bias cell started from a settling
   run. A 5 uA step into vtop comes first, then 14 triangular kicks of 2 fC into ring node a1 and 6 into vtop,
   2.618 periods apart so that their phases spread over the cycle. A least-squares fit of a1's rising edges to a
   slow drift, the ramp under the step and one step at each kick gives each kick's delay. Delay over charge is
   the sensitivity (s/C) at that phase. The step gives the mean sensitivity of vtop, which sets how the slow
   noise of the fixed current turns into frequency noise.
2. The cycle before the step is sampled at 16 instants. At each instant a noise deck holds the six ring nodes
   and vtop with voltage sources at their transient values, and the bias cell's switched-capacitor nodes where
   they settled, since the reference clock stands still in a noise analysis. The noise current of every device
   then flows into the holding sources, and ngspice reports it device by device and generator by generator
   (1overf, id and the rest) from 1 kHz to 100 MHz.
3. For each device we weight its noise by the sensitivity of the node it feeds. A channel between a ring node
   and vtop feeds both with opposite signs, so it sees the difference of the two sensitivities. The other ring
   nodes' sensitivities are a1's, shifted by their own rising edges. The mean of sensitivity times noise amplitude
   turns the noise near each offset (flicker included) into frequency noise there, and the rest of the thermal
   noise, taken at 100 MHz, adds the white part that comes from around the harmonics.

## Other blocks

The DTC, reference buffer and detector are run through one reference period after the bias cell has settled, with
the DTC at codes 0 and 128 in turn (which also gives its LSB). Each stage is then held at its crossing for `.noise`.

| Stage | Held at | Jitter taken as |
|---|---|---|
| DTC ramp | ramp node at mid-ramp, code 0 | noise charge of the ramp current over the ramp time, over the current |
| DTC sense inverter | ramp at the level where the transient tripped it | output noise over 10 kHz to 100 GHz, referred to the input by the low-frequency gain, over the ramp's slope |
| reference buffer, two inverters | input at the level that puts the output at half the supply | as the sense inverter, over the transient's input slope |
| detector clock, delayed clock and data inverters | as the reference buffer | as the sense inverter |

The DTC's output latch and the detector's StrongARM after its input inverters are left out. The reference itself
is the plan's crystal with a -150 dBc/Hz floor (0.50 ps over the band), and the DTC's quantization is its LSB
over the square root of 12.

## Loop

The loop is the logic's tracking gear: a proportional step of 2 LSB moves the edge 9 ps a reference cycle, the
integrator adds 2/64 LSB a cycle in its six fraction bits, the fine code is the integrator plus the step rounded
to a whole code, and a code set at +6.5 ns moves the next edge by 0.35 of a full cycle's worth and every later
edge fully. The DCO's exact frequency is put midway between two codes, where the rounding gives the largest limit
cycle (about ±14 ps in six cycles, as the logic idles). We run it cycle by cycle in Python for 131,072 reference
cycles with seeded noise: the DCO's timing sequence drawn from its phase-noise profile, every edge noise as white
jitter, and the DTC code's dithered rounding, which has a variance of LSB²/6. The rms of that run's output timing
over 10 kHz to 50 MHz is printed as `noise_loop_jitter_ps`, a cross-check. `jitter_rms_ps` itself comes from the
model's own output edges (model-loop.md). The same Python run without noise gives `noise_limit_cycle_ps`, which is
deterministic and is printed apart.

For the shares, the detector is linearised with the gain sqrt(2/pi) over the rms jitter at its input in the
seeded run, taken over the same band. That linear loop shapes each source: the DCO's noise by 1/(1 + L), the
reference, DTC and detector by L/(1 + L), and the bang-bang quantization (variance 1 - 2/pi a decision) by the
path from the detector to the edge. We do not use the usual self-consistent linearisation because with this
DCO it has no solution: the DCO's wander grows faster than the loop's gain falls.

## Results at tt (estimates)

The figures below come from the `blocks` bench at tt with the noise budget alone
(`LAITRO_BLOCKS=noise_budget`), run on the tree that has the DCO's gate-line driver, its switched-capacitor
current reference and the steered DTC. Its run folder is `spec/blocks/tt/noise_budget` of that sign-off run. Every
CI run repeats the budget, and its figures replace these. Run alone, the bench sweeps the DCO's bands itself, which
took about 6.5 minutes. Inside the whole `blocks` bench it reuses the DCO bench's table, and the budget's own decks
took about 3.5 minutes.

| Figure | tt | Note |
|---|---|---|
| `jitter_rms_ps` | 17.5 ps | seeded cycle-by-cycle loop, 10 kHz to 50 MHz; limit 20, stretch 15 |
| linearised total | 15.6 ps | root sum of the shares below |
| DCO, in the loop | 14.8 ps | gate-line driver 14.0, bias cell 4.5, ring 0.72, headers 0.57, fine DAC 0.15 |
| bang-bang quantization | 4.8 ps | |
| DTC device noise | 1.2 ps | 3.3 ps on each edge: sense inverter 3.0, ramp 1.3 |
| DTC quantization | 0.72 ps | LSB 7.0 ps at codes 0 to 128 |
| reference | 0.18 ps | 0.50 ps on each edge, nearly all the assumed crystal |
| detector | 0.013 ps | 0.035 ps on each edge |
| limit cycle without noise | 2.4 ps | deterministic, not part of the random jitter |
| jitter at the detector input, in the band | 17.9 ps | sets the linearised gain |
| loop bandwidth, linearised | 4.6 MHz | |
| DCO free-running at 1 MHz | -78.8 dBc/Hz | plan: -90 |
| DCO free-running jitter, 10 kHz to 50 MHz | 1.13 ns | |

![Phase noise at tt by source, estimate](../phase_noise.png)

doc/phase_noise.png is drawn by `python3 doc/plots/phase_noise.py doc/phase_noise.png .../noise_budget/phase_noise.csv`
from the clean-clone run of commit 951e287 (the last section), not from the run of the table above.

The row holds at tt with about 2.5 ps to spare, and the stretch row does not. Most of what is left is the
DCO's flicker, and it does not come from the ring. The flicker of the NMOS mirror in the gate-line driver
(xoutput XM21 and XM22) and of the bias cell's DCO mirror (XM18 and XM19) reaches vtop as flicker of the whole fixed
current, so it moves the frequency by the same share. The ring's own devices give 0.7 ps, so a longer ring device
buys nothing that the budget can see, and the ring can keep its drawn lengths (lvt pull-ups at 0.35 um, pull-downs
at 0.15 um). The lever is the gate area of those mirrors, because a device's flicker current falls with its area.
Four times the area of XM21, XM22, XM18 and XM19 should cut the DCO's share by up to a half. This has not been
run.

The free-running DCO misses the plan's -90 dBc/Hz at 1 MHz by 11 dB for the same reason, and its flicker frequency
noise stays above its white noise up to about 16 MHz. The loop holds the output because it pushes that noise down
by 78 dB at 10 kHz, 39 dB at 100 kHz and 10 dB at 1 MHz.

The DTC's 3.3 ps on each edge is mostly its sense inverter, a pair of minimum-length devices that a ramp of only
0.41 mV/ps takes slowly through its threshold. It is above the plan's 2.2 ps for DTC noise and quantization together, but
the loop's low-pass leaves 1.2 ps of it at the output.

## Files for the model

The run folder `noise_budget` holds `noise_sources.csv` (source, kind, value, unit), which the model reads for its
seeded noise sources, `phase_noise.csv` for the plot, and `edge_stages.csv` with each edge stage's jitter.

| source | kind | meaning |
|---|---|---|
| dco | white_period_jitter | rms period jitter of the white frequency noise (ps) |
| dco | flicker_period_jitter | rms period deviation of the flicker frequency noise over 10 kHz to 50 MHz (ps) |
| dco | flicker_corner | offset where flicker and white frequency noise are equal (Hz) |
| dco | flicker_rate_slope | slope of the flicker frequency noise PSD near 100 kHz (about -1) |
| reference, dtc, detector | white_jitter | rms jitter of each edge (ps) |

The model fits its DCO flicker to the `dco_free_dbc` column of `phase_noise.csv` less the white part (model-loop.md),
so the flicker rows above serve it only where that file is missing.

The budget runs at tt, ss and ff, so that the model at each corner carries that corner's noise. The jitter row is
judged at tt only. Runs of the budget alone at ss and ff on commit 9743216 with the noise budget turned on there
(2026-12-21, `LAITRO_BLOCKS=noise_budget`, which also sweeps the DCO's bands for itself) gave 9.97 and 10.41 ps. The
DTC's edge jitter was 5.53 ps at ss and 1.58 ps at ff against 3.31 ps at tt, and the DCO's flicker period jitter
0.34 and 0.46 ps against 0.41 ps.

## At the tracking gains of 2 and 2/64

The logic now resets its tracking gains to 2 and 2/64 (logic-tracking-gains.md), because at 1 and 1/64 the loop
could not follow the DCO's flicker and lost lock in the drift cases. The budget's proportional step is two fine
LSB, 9 ps a reference period, and its impulse-sensitivity run now steps at 5 ps. In the clean-clone run of commit
2db92ca (blocks bench at tt) the seeded loop gives 10.0 ps, the linearised total 9.9 ps with the DCO at 6.7 ps
(gate-line driver 6.6, bias cell 1.4), bang-bang quantization 6.5 ps, DTC 2.6 ps and DTC quantization 1.6 ps, and the
loop bandwidth is 22 MHz. Both the row (20 ps) and the stretch row (15 ps) hold at tt. With the changed DTC (dtc-design.md) the clean-clone run of commit 951e287 gives 9.58 ps at tt, the linearised total 9.36 ps with the DCO at 6.46 ps (gate-line driver 6.30, bias cell 1.30), bang-bang quantization 6.44 ps, DTC 1.10 ps and DTC quantization 1.73 ps, and 8.71 and 10.4 ps at ss and ff, where the budget now runs too. The DCO's free-running
noise is unchanged at -78.8 dBc/Hz at 1 MHz, so the mirror areas above are still the lever for the DCO's share.

