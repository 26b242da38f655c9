bench/noise_budget.py, bench/decks/noise_*.sp, bench/spectrum.py; plot doc/plots/phase_noise.py

# Noise budget

ngspice has no periodic noise analysis, and its devices are silent in a transient. Every random jitter and phase
noise figure of Laitro is therefore an estimate, built from simulated sensitivities and the kit's device noise
models (thermal and flicker). The noiseless loop's own limit cycle is deterministic and is never counted as random
jitter. The budget runs in the `blocks` bench at tt, ss and ff on the channel N.frac = 9.95 (995 MHz). The jitter
row is judged at tt only.

## Figures

Blocks bench with the DCO, bias and noise blocks (`LAITRO_BLOCKS=dco,bias,noise_budget signoff sim
signoff/laitro.toml blocks --corner CORNER`), one run per corner on commit 4180b8b, 2026-12-21. The jitter figures
are from the budget's own cycle-by-cycle loop.

| Figure | tt | ss | ff | Note |
|---|---|---|---|---|
| `jitter_rms_ps` | 8.37 | 8.11 | 8.36 | limit 20 at tt, stretch 15 |
| `noise_linear_jitter_ps` | 8.37 | 8.22 | 8.42 | root sum of the linearised shares |
| `noise_share_dco_ps` | 4.85 | 4.42 | 4.98 | DCO noise left in the loop |
| `noise_share_bang_bang_quantization_ps` | 6.46 | 6.48 | 6.47 | |
| `noise_jitter_dco_plus3db_ps` | 10.2 | 9.59 | 10.5 | the loop with 3 dB more DCO noise |
| `noise_jitter_dco_plus6db_ps` | 16.0 | 13.5 | 17.0 | the loop with 6 dB more DCO noise |
| `noise_limit_cycle_ps` | 4.73 | 4.73 | 4.73 | without noise, deterministic |
| `noise_loop_bandwidth_mhz` | 25.3 | 25.7 | 25.4 | linearised |
| `noise_dco_free_1mhz_dbc` | −81.0 | −82.4 | −80.6 | DCO free-running at 1 MHz, plan −90 |
| `noise_dco_fom_dbc` | −135.0 | −136.9 | −134.4 | figure of merit at 1 MHz |
| `noise_dco_power_mw` | 3.89 | 3.54 | 4.12 | DCO supply power at the channel |

The bench also prints the DCO's largest sources, device by device. At tt:

| Device | Group | dBc/Hz at 1 MHz | flicker share at 1 MHz | in loop (ps) |
|---|---|---|---|---|
| xdco.xoutput.xm21 | gate-line driver | −87.2 | 20% | 3.10 |
| xdco.xoutput.xm22 | gate-line driver | −90.2 | 19% | 2.53 |
| xdco.xoutput.xm23 | gate-line driver | −95.2 | 24% | 1.40 |
| xdco.xoutput.xm20 | gate-line driver | −95.3 | 16% | 1.24 |
| xbias.xm18 | bias cell | −87.6 | 3% | 0.95 |
| xbias.xm17 | bias cell | −87.9 | 3% | 0.88 |
| xdco.xoutput.xr1 (body) | gate-line driver | −91.0 | 0% | 0.84 |
| xbias.xm19 | bias cell | −94.8 | 18% | 0.43 |

The ring's own devices and its headers leave 0.45 and 0.44 ps in the loop (`noise_share_dco_ring_ps`,
`noise_share_dco_header_ps`). Every large source is a device of the bias path whose noise is copied onto the ring's
whole current, and most of what is left is thermal noise below the gate line's pole (near 10 MHz). The DCO note
explains the sizes and why the plan's −90 dBc/Hz is out of reach with them.

The budget of commit 4901b6f on the circuit of commit 3f3edfe, before the bias path was resized
(`LAITRO_BLOCKS=noise_budget`, tt), gives −77.6 dBc/Hz at 1 MHz, a figure of merit of −131.7 dBc/Hz, 10.1 ps of jitter with 7.09 ps of DCO share,
16.9 ps with 3 dB more DCO noise and 44.6 ps with 6 dB more. Those figures are about 1 dB worse than the budget
printed at the time (−78.6 dBc/Hz), because two sources of the bias path were hidden from it (see the note on the
hidden sources).

![Phase noise at tt by source, estimate](../phase_noise.png)

doc/phase_noise.png is drawn by `python3 doc/plots/phase_noise.py doc/phase_noise.png .../noise_budget/phase_noise.csv`
from the tt run of the table above.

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
   they settled, since the reference clock stands still in a noise analysis. vbn is held through a large
   inductor, so that the noise of its diode XM17 still reaches it. The thermal noise of the body of dco_output's
   filter resistor R1, which the kit's model leaves out, is driven across R1 from an ideal resistor of its value.
   The noise current of every device then flows into the holding sources, and ngspice reports it device by device
   and generator by generator (1overf, id and the rest) from 1 kHz to 100 MHz.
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
The margin figures run the same loop, with the same edge noise and seed, on the DCO's timing sequence raised
by 3 and 6 dB.

For the shares, the detector is linearised with the gain sqrt(2/pi) over the rms jitter at its input in the
seeded run, taken over the same band. That linear loop shapes each source: the DCO's noise by 1/(1 + L), the
reference, DTC and detector by L/(1 + L), and the bang-bang quantization (variance 1 - 2/pi a decision) by the
path from the detector to the edge. We do not use the usual self-consistent linearisation because with this
DCO it has no solution: the DCO's wander grows faster than the loop's gain falls.

## Files for the model

The run folder `noise_budget` holds `noise_sources.csv` (source, kind, value, unit), which the model reads for its
seeded noise sources, `phase_noise.csv` for the plot (the column `dco_free_dbc` is the free-running DCO),
`dco_contributors.csv` with the table above, and `edge_stages.csv` with each edge stage's jitter.

| source | kind | meaning |
|---|---|---|
| dco | white_period_jitter | rms period jitter of the white frequency noise (ps) |
| dco | flicker_period_jitter | rms period deviation of the frequency noise above white, over 10 kHz to 50 MHz (ps) |
| dco | flicker_corner | lowest offset where the noise above white falls below white (Hz), the band's top if it never does |
| dco | flicker_rate_slope | slope of the frequency noise above white from 10 kHz to 1 MHz |
| reference, dtc, detector | white_jitter | rms jitter of each edge (ps) |

White is the noise from around the harmonics plus the thermal part of the low-offset noise at 100 MHz. The noise
above white is the flicker part, carried along its own power law, plus the thermal noise that the gate line's pole
lifts above the 100 MHz level at lower offsets. The flicker figure therefore keeps its 10 to 50 MHz part, which the
first budget lost by subtracting the whole 100 MHz point. At tt the DCO gives 0.237 ps white and 0.353 ps above
white, which stays above white through the band, and a slope of −0.55, because thermal noise of the bias path fills
the upper part of the band.

The model fits its DCO flicker to the `dco_free_dbc` column of `phase_noise.csv` less the white part (model-loop.md),
so the flicker rows above serve it only where that file is missing.

## CPU

The budget's own decks took 119 s of CPU at tt, 123 s at ss and 231 s at ff (`noise_budget_cpu_s`, runs above,
two simulations sharing the machine with the other helpers' runs), against 314 s for the budget alone at tt on
3f3edfe, which swept the DCO's bands for itself. The four extra runs of the Python loop take about 0.2 s each.
