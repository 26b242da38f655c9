# DTC bench: CPU time

Testbench bench/dtc.py with bench/decks/dtc.sp.

The DTC bench makes two ngspice runs. The settling run takes the bias cell from its operating point through 1.5 us at a maximum step of 200 ps, with the DTC ramping at code 0 over the last 0.5 us. The sweep starts from the settled bias nodes and runs 29 periods of warm-up and 261 of the sequence, each of 10 ns, the reference period that the bias cell's switched-capacitor reference needs, with the step guard of dtc-bench-step.md through each ramp and steps of up to 200 ps elsewhere. Each deck.log ends with ngspice's own count of accepted and rejected time points, Newton iterations and analysis time, and the bench prints its CPU as dtc_cpu_s.

## Where the time went

In the clean-clone CI run of commit 279fc98 the DTC part of the blocks bench took 1501 s of CPU at tt, 1555 s at ss and 1452 s at ff. At tt the settling run took under two minutes of it and the sweep the rest. The sweep kept 225414 time points, 180000 of them steps of at most 5 ps. The guard held those at 3.0 ps on average, and its windows ran from 0.2 ns before the start source's edge, about 0.34 ns before start crosses mid-supply, to 0.33 to 0.52 ns past each out edge. That came to 2.0 ns of fine steps a period, against 1.3 ns of delay on average. The 45000 other points were the quiet part of each period at up to 50 ps and the breakpoints of the sources.

About four fifths of the solver's time goes into loading the device models and an eighth into the matrix (deck.log gives the load, factor and solve times), so the cost follows the number of Newton iterations, and a faster matrix solver would save little.

## What was cut

| Change | Effect at tt |
|---|---|
| guard of three sines at 34 ps in place of one at 22 ps | fine steps of 4.3 ps on average, at most 4.82 ps |
| guard window opens 50 ps after the start source's edge and the guard stops once out has risen | 1.3 ns of fine steps a period |
| guard window closes on the clear edge's breakpoints | no breakpoints of its own after the ramp |
| up to 200 ps between ramps, in place of 50 ps | 24000 other points in place of 45000 |
| DTC ramps only over the last 0.5 us of the settling run | 13292 time points in place of 16466 |

What stays is a step of at most 5 ps through every ramp, the 10 ns period, the order of the codes, and the 1.5 us of settling at 200 ps. A coarser step in the settling run, or steps of 500 ps between the ramps, moved the figures measurably in short runs made while choosing, which were not kept.

## Results

| Figure | tt before | tt | ss before | ss | ff before | ff |
|---|---|---|---|---|---|---|
| range, code 0 to 255 (ps) | 1500.24 | 1500.32 | 1575.09 | 1575.12 | 1413.49 | 1413.40 |
| largest step (ps) | 8.59 | 8.64 | 9.68 | 9.61 | 7.35 | 7.28 |
| delay at code 0, dtc_t0_ps (ps) | 2019.63 | 2019.75 | 2228.87 | 2229.04 | 1809.92 | 1810.00 |
| LSB over the codes in use (ps) | 6.922 | 6.921 | 7.578 | 7.576 | 6.440 | 6.440 |
| INL over the codes in use (LSB) | 1.192 | 1.174 | 1.360 | 1.337 | 1.513 | 1.512 |
| INL over all codes, end points (LSB) | 30.24 | 30.24 | 36.22 | 36.23 | 29.02 | 29.03 |
| code 0 after 255 less code 0 after 0 (ps) | -1.55 | -1.62 | -1.65 | -1.61 | -1.13 | -1.14 |
| ramp of code 0 (ps) | 1736.55 | 1736.59 | 1880.86 | 1881.01 | 1577.95 | 1578.00 |
| largest move of vbias during a ramp (mV) | 0.402 | 0.403 | 0.461 | 0.460 | 0.517 | 0.516 |
| vbias drift over the sweep (mV) | 0.379 | 0.376 | 0.146 | 0.194 | 0.487 | 0.488 |
| power at 100 MHz (mW) | 1.979 | 1.980 | 2.061 | 2.061 | 1.838 | 1.840 |
| largest solver step inside a ramp (ps) | 4.99 | 4.82 | 4.98 | 4.82 | 5.00 | 4.82 |
| sweep: accepted time points | 225414 | 104534 | 236223 | 111848 | 214046 | 96276 |
| CPU of the DTC bench, dtc_cpu_s (s) | 1501 | 510 | 1555 | 559 | 1452 | 584 |

The columns marked before come from the clean-clone CI run of commit 279fc98, the others from `LAITRO_BLOCKS=dtc signoff sim build/work/dtcbench.toml blocks --corner C` on 20 December 2026, one corner after the other in the same run folder, which keeps only the last (ff). The tt run of the clean DTC curve check (dtc-curve-fault.md) gave the same figures and time points at tt, with 593 s of CPU. The delay of each code differs from the CI run by at most 0.25 ps at tt, 0.38 ps at ss and 0.30 ps at ff, and by about 0.11 ps on average. The machine ran ten to eleven jobs on eight cores during these runs, and a Newton iteration cost 1.2 to 1.5 ms, so these CPU figures are high by a share that depends on the load. At ff the sweep needs fewer time points but more iterations for each.

The mismatch bench runs the same settling run and a sweep of 35 periods in each sample, so the settling run is now the larger part of it. In its first sample (seed 1) of `signoff sim build/work/dtcbench.toml mismatch --corner tt --samples 2 -j 1` on 20 December 2026 the DTC part took 208 s of CPU, 118 s of them in the settling run, and gave the largest carry step (7.32 ps) and the delay at code 0 (2052 ps) of the hand run in dtc-design.md, which took 277 s.
