# DCO range margin at ff

The pending item `dco_range_margin` asks the DCO to cover 0.8 to 1.0 GHz with 5% to spare at every corner and
crossing, that is a lowest frequency (slowest band, fine 0) of at most 760 MHz and a highest (fastest band, fine 255)
of at least 1050 MHz, with at least a third of a band of overlap. The design as committed reaches 775 MHz at ff
(-40 C, 1.89 V, passives low), which is the CI corner ff itself and not a crossing. The other DCO requirements must
hold as well: a fine range of at least 1.8 band steps on every band and 2.6 on the bands that serve 0.8 to 1.0 GHz,
0.4 to 0.5 MHz per fine LSB, and the start and fine-step settling of the dynamics deck (0.2% and 2%).

## How the attempts were run

Every attempt is a copy of the DCO leaves (and, where changed, of the bias-run load) under /tmp/dcocircuit/VARIANT,
netlisted with xschem exactly as the Makefile does. The copies ran through `signoff sim` on a private configuration
whose `library.schematic` points at the copy's netlists. It takes the project's limits and corners and appends
bench/crossings.toml as `make work-config` does. Its bench command is a scratch script. The script runs copies of
the project's DCO decks taken at 19:36 UTC: the dco_bias deck, whose gate-line load is read from the variant so that
it follows the header count and the source length, then the dco_bands deck at fine codes 0 and 255 only (fine 128 is
left out, since no figure below uses it), and with `sweep,dynamics` also the dco_dynamics deck at the code nearest 1
GHz. It computes the figures with the functions of bench/dco.py as they stood at 19:36 UTC on 2026-12-20
(`read_sweep`, `band_figures`, `preset_for`, `start_error`, `step_error`). The power is that of the sweep point
nearest 1 GHz among fine 0 and 255. A scratch check compares the DCO and bias subcircuits that signoff wrote with
the variant's own netlists before any run. One run of a corner is

    cd /work/main && LAITRO_VARIANT=r1 SCRATCH_MODE=sweep signoff sim /tmp/dcocircuit/dcocircuit.toml blocks \
      --corner ff -D variant=r1 --out /tmp/dcocircuit/runs/r1_sweep_ff

All runs were made on 2026-12-20 between 19:36 and 21:47 UTC, one at a time (except for about 10 s at 20:52, when a
queued run started early and was stopped). A band sweep at two fine codes took 210 to 330 s of ngspice CPU, the bias
run 7 to 16 s and the dynamics deck about 150 s. With `SCRATCH_MODE=full` the script runs the `measure` of
bench/dco.py instead, with all three fine codes, the drift points and the stopped run. These are scratch figures.
The kept DCO bench must confirm any of them before it goes into a note's results table.

The committed design's figures (DCO bench at tt, ss, ff through signoff) are

| Corner | Lowest (MHz) | Highest (MHz) | Overlap | Fine to step, least | Fine to step, in band | Gain (MHz/LSB) | Power (mW) |
|---|---|---|---|---|---|---|---|
| tt | 646.6 | 1381 | 0.718 | 3.46 | 4.33 | 0.426 | 4.66 |
| ss | 537.9 | 1204 | 0.619 | 2.56 | 2.84 | 0.350 | 4.34 |
| ff | 774.8 | 1559 | 0.788 | 4.61 | 6.32 | 0.491 | 4.89 |

## Attempt 1: band unit 1.86 um

The six MIM capacitors of dco_band_bit go from 1.8 to 1.86 um square, so each unit gains 6.2% at tt (6.6% at ff,
6.0% at ss, after the kit's edge term). Nothing else changes. Runs: `r1_sweep_ff`, `r1_sweep_ss`, `r1_sweep_tt`.

| Corner | Lowest (MHz) | Highest (MHz) | Overlap | Fine to step, least | Fine to step, in band | Gain (MHz/LSB) | Power (mW) |
|---|---|---|---|---|---|---|---|
| tt | 625.6 | 1381 | 0.698 | 3.23 | 4.06 | 0.429 | 4.67 |
| ss | 520.4 | 1204 | 0.596 | 2.40 | 2.59 | 0.356 | 4.33 |
| ff | 750.6 | 1558 | 0.772 | 4.27 | 5.93 | 0.498 | 4.89 |

Failed. The lowest frequency at ff is now 750.6 MHz, but the in-band fine range at ss falls to 2.59 band steps
against 2.6. The worst served band at ss is the highest one whose fine 0 lies at or below 1000 MHz. In the committed
design band 28 starts at 1001 MHz and is just left out of the set. With the larger unit it starts below 1000 MHz,
comes into the set, and brings its ratio of 2.59. Interpolating between the two designs, a unit from about 1.837 to
1.857 um would meet both figures, with less than 1% to spare on either. We did not run that, because a margin of
that size would not survive mismatch or a wire estimate.

## Attempts 2 and 3: less ring current with a smaller bank

The power item's attempts (runs/attempts/dco_power.md) scale the fixed current, the fine current and the band unit
down together and halve the band switches. They lower every frequency while they keep the fine range at a given
frequency, so they also bring the lowest frequency at ff well below 760 MHz. Their figures for this item:

| Variant | Corner | Lowest (MHz) | Highest (MHz) | Overlap | Fine to step, in band | Gain (MHz/LSB) | Start error (%) |
|---|---|---|---|---|---|---|---|
| P1 | ff | 717.2 | 1430 | 0.806 | 6.42 | 0.523 | not run |
| P2 | ff | 742.7 | 1417 | 0.806 | 6.44 | 0.484 | not run |
| P2 | ff, 125 C, 1.71 V, passives low | 619.0 | 1071 | 0.815 | 5.30 | 0.398 | 0.532 |
| P3 | tt | 624.4 | 1262 | 0.737 | 4.23 | 0.404 | 0.087 |
| P3 | ss | 524.5 | 1108 | 0.643 | 2.73 | 0.331 | 0.101 |
| P3 | ff | 740.5 | 1416 | 0.813 | 6.55 | 0.490 | 0.073 |
| P3 | ss, -40 C, 1.71 V, passives high | 490.0 | 1193 | 0.669 | 3.02 | 0.444 | 0.082 |
| P3 | ff, 125 C, 1.71 V, passives low | 615.5 | 1069 | 0.819 | 5.45 | 0.405 | 0.154 |
| P3 | tt, passives high | 597.5 | 1337 | 0.670 | 3.57 | 0.404 | 0.057 |
| P3 | tt, passives low | 643.5 | 1182 | 0.796 | 5.15 | 0.417 | 0.112 |

P1 failed on the gain at ff (0.523 against at most 0.5). P2 met the range at every corner it ran, including the fast
and hot crossing, but its weaker gate-line driver broke the start settling (0.32% at tt and 0.53% at the fast and
hot crossing against 0.2%) and its gain at tt was 0.398. P3 is P2 with the committed gate-line driver and slightly
more fine current (source at L = 2.7 um). It met this item at every corner and crossing, with the lowest frequency
at ff at 740.5 MHz and the highest at the fast and hot crossing at 1069 MHz, and it kept every other DCO requirement
that was run. The exception is the gain at ss, which falls from 0.350 to 0.331 MHz per LSB and was already below
0.4. The full table, the costs and what was not run are in runs/attempts/dco_power.md, attempt 3.

## Result

P3 resolves this item. It is one change for both pending DCO items. The schematic change is kept as
`runs/attempts/dco_attempt3.diff` (for `patch -p1`), and it was applied to the leaves together with the four bench
decks that copy the gate-line load (bench/decks/bias.sp, dco_bias.sp, loop_dtc.sp and loop_settling.sp, now 75
header devices and 255 sources at L = 2.7 um). A band unit alone cannot do it with useful margin.

## Sign-off runs of P3

The kept DCO and bias benches ran on the changed tree through signoff on 2026-12-21: `LAITRO_BLOCKS=dco,bias
signoff sim build/work/dco.toml blocks --corner CORNER --out build/runs/blocks_CORNER` at tt, ss and ff (three at
a time, 06:55 to 07:14 UTC, 935, 905 and 956 s of CPU), and `python3 -m bench.crossings --blocks dco,bias` at the
four crossings (four at a time, 07:14 to 07:36 UTC, 4017 s of CPU in all, doc/crossings.md).

| Corner | Lowest (MHz) | Highest (MHz) | Overlap | Fine to step, least | Fine to step, in band | Gain (MHz/LSB) | Start error (%) | Fine-step error (%) |
|---|---|---|---|---|---|---|---|---|
| tt | 624.5 | 1262 | 0.737 | 3.72 | 4.25 | 0.405 | 0.085 | 0.72 |
| ss | 524.6 | 1108 | 0.645 | 2.75 | 2.75 | 0.331 | 0.102 | 0.75 |
| ff | 740.5 | 1417 | 0.811 | 5.19 | 6.56 | 0.489 | 0.079 | 1.33 |
| ss, -40 C, 1.71 V, passives high | 490.0 | 1194 | 0.668 | 2.92 | 3.03 | 0.444 | 0.087 | 0.35 |
| ff, 125 C, 1.71 V, passives low | 615.5 | 1069 | 0.819 | 5.44 | 5.44 | 0.405 | 0.151 | 0.59 |
| tt, passives high | 597.4 | 1337 | 0.669 | 2.95 | 3.57 | 0.404 | 0.059 | 1.55 |
| tt, passives low | 643.6 | 1182 | 0.797 | 4.85 | 5.15 | 0.419 | 0.106 | 1.09 |

The range figures agree with the scratch runs within 0.1 MHz at the bottom, 1 MHz at the top, 0.002 band of
overlap, 0.07 band steps of fine range and 0.002 MHz per LSB of gain. The item is met at every corner and crossing,
with the lowest frequency at ff at 740.5 MHz and the highest at the fast and hot crossing at 1069 MHz. The gain at
ss is 0.331 MHz per LSB, below 0.4 as before the change (0.350). The fine-step error at ff is 1.33% against the
scratch run's 0.77%, still within 2%. The two runs picked codes one fine step apart (band 16, fine 121 against 122),
and this error moves with the code, but we have not checked that the code is the whole difference.
