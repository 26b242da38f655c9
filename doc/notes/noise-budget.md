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

The DCO bench's fine gain fits the vtop sensitivity: 1 uA into vtop moves the frequency by a few hundred ppm,
the size of one fine LSB.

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

The loop is the plan's: a proportional step of 1 LSB moves the edge 4.5 ps a reference cycle, the integrator adds
1/64 LSB a cycle, and a code set at +6.5 ns moves the next edge by 0.35 of a full cycle's worth and every later edge
fully. We run it cycle by cycle in Python for 131,072 reference cycles with seeded noise: the DCO's timing
sequence drawn from its phase-noise profile, and every edge noise as white jitter. `jitter_rms_ps` is the rms of
that run's output timing over 10 kHz to 50 MHz. The same run without noise gives the limit cycle, which is
deterministic and is printed apart.

For the shares, the detector is linearised with the gain sqrt(2/pi) over the rms jitter at its input in the
seeded run, taken over the same band. That linear loop shapes each source: the DCO's noise by 1/(1 + L), the
reference, DTC and detector by L/(1 + L), and the bang-bang quantization (variance 1 - 2/pi a decision) by the
path from the detector to the edge. We do not use the usual self-consistent linearisation because with this
DCO it has no solution: the DCO's wander grows faster than the loop's gain falls.

## Results at tt (estimates)

RESULTS

![Phase noise at tt by source, estimate](../phase_noise.png)

doc/phase_noise.png is drawn by `python3 doc/plots/phase_noise.py doc/phase_noise.png .../noise_budget/phase_noise.csv`
from the same run.

FINDINGS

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

The budget runs at tt alone, so the file exists only there. At ss and ff it would cost the same CPU again.
