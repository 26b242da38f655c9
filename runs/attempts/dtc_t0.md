# dtc_t0: attempts on the DTC schematic

The item asks for a delay at code 0 of at most 2.0 ns at tt, ss and ff, while the ramp of code 0 lasts at least 1.56 ns (so that the loop's top code, 1250 ps/LSB, starts at most 0.8 of the way), the range stays at least 1.3 ns, the LSB stays within 5.5 to 8 ps (7 at tt), the largest step stays within 15 ps and the DTC within 3 mW. The schematic at commit 9b04b77 gives 2020, 2229 and 1810 ps on the full DTC bench.

The scratch bench, its code set and its agreement with the full bench are described in dtc_inl_used.md. Every run below used it.

## The window

The delay at code 0 is the start path (start to the reset's release), the ramp, and one gate after the sense. On the unchanged schematic the ramp is 1737, 1882 and 1576 ps at tt, ss and ff, and the rest is 283, 348 and 233 ps. The ramp follows the LSB, which spreads 18% from ss to ff, so with the ramp at 1.56 ns at ff the ramp at ss is 1.86 ns and its delay 2.2 ns. To fit, the ramp at ss may be at most about 6% longer than at ff with the old start path, or 10% with a start path 60 ps faster at ss.

The ramp is Vth·Ctot/I and I is Cref·fref·(vdd − Vdiode) mirrored. Part of the spread is the cap corner: the DTC's 1.2 um unit moves +28% and −23% at caps high and low, the reference's 1.5 um unit +25% and −21%. A large MIM plate moves only +13.5% and −12.5%, because its edge is a small part of it. Built from large plates, the fixed part of Ctot shrinks against Cref at ss (caps high) and grows at ff (caps low), which is the opposite of the rest of the spread. The LSB itself still spreads, because the code units stay 1.2 um (the unit charge must stay near 6 fC).

## Attempt 1: the fixed ramp cap as four large plates, on the faster start path and sense

Change: the copy of dtc_inl_used.md's attempt 2 (stronger sense, faster start path and plates), with the 338 fixed units C8 (1.2 by 1.2 um, 1232 fF at tt) replaced by four plates of 11.6 by 11.6 um (1105 fF at tt). The size came from that attempt's ramps at the three corners, with the cap model's corner values for each geometry and about 150 fF of devices and wire on the ramp that don't follow the cap corner. The prediction was 1624, 1657 and 1614 ps of ramp and 1876, 1948 and 1828 ps of delay.

Runs: 2026-12-20, 20:12 to 20:21 UTC, `python3 /tmp/dtccircuit/short.py c1/dtc.spice CORNER c1 --t0 T` at tt, ss and ff.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| delay at code 0, dtc_t0_ps (ps) | 1878 | 1948 | 1832 | at most 2000 |
| ramp of code 0, release to sense (ps) | 1630 | 1664 | 1617 | at least 1560 |
| start path and output gate (ps) | 248 | 284 | 215 | |
| start of the top code in use, share of the ramp | 0.76 | 0.75 | 0.77 | at most 0.8 |
| top code in use | 180 | 164 | 194 | |
| LSB over the codes in use (ps) | 6.91 | 7.59 | 6.42 | 7 at tt, 5.5 to 8 |
| range, code 0 to 255 (ps) | 1522 | 1520 | 1536 | at least 1300 |
| INL over the codes in use (LSB) | 0.32 | 0.16 | 0.59 | within 1 |
| step from code 0 to 1 (ps) | 8.70 | 9.83 | 7.58 | at most 15 |
| largest carry step sampled (ps) | 6.86 | 7.66 | 6.53 | at most 15 |
| largest step against the slope (ps) | 0 | 0 | 0 | 0 |
| code 0 after 255 less code 0 after 0 (ps) | −1.78 | −1.95 | −1.50 | within 2 |
| largest move of vbias during a ramp (mV) | 0.39 | 0.49 | 0.49 | under 2 |
| power of the DTC at 100 MHz (mW) | 2.06 | 2.12 | 1.94 | at most 3 |
| largest solver step inside a ramp (ps) | 4.78 | 5.00 | 5.00 | at most 5 |
| ngspice CPU (s) | 164 | 171 | 142 | |

Meets the item at tt, ss and ff on the scratch bench, with 52 ps of margin on the delay at ss and 57 ps on the ramp at ff. The ramp spread from ss to ff fell from 19% to 3%. The start path is 35 to 64 ps faster than before. The memory figure is within its limit at ss by 0.05 ps only (−1.66 ps before). Most of that figure is not memory, see below.

The copy is /tmp/dtccircuit/c1/dtc.sch. /tmp/dtccircuit/final/dtc.sch is the same circuit with its two notes updated, and its netlist is identical.

The whole DTC bench (bench.dtc.measure of commit 9b04b77, every code, its own 1.5 us settle) was then run on this copy at ss only, `python3 /tmp/dtccircuit/full.py c1/dtc.spice ss c1`, 2026-12-20 21:04 to 21:29 UTC, with the header and cell netlist as above:

| Figure at ss | Whole bench | Scratch bench |
|---|---|---|
| dtc_t0_ps | 1948.3 | 1948.1 |
| dtc_ramp_ps | 1664.6 | 1664.4 |
| dtc_top_start | 0.748 | 0.748 |
| dtc_top_code | 164 | 164 |
| dtc_lsb_ps | 7.60 | 7.59 |
| dtc_inl_used_lsb | 0.34 | 0.16 |
| dtc_step_max_ps | 9.90 | |
| dtc_range_ps | 1521 | 1520 |
| dtc_reversal_ps | 0 | 0 |
| dtc_memory_ps | −2.008 | −1.95 |
| dtc_kick_mv | 0.48 | 0.49 |
| dtc_power_mw | 2.13 | 2.12 |
| dtc_time_step_ps | 5.00 | 5.00 |
| dtc_cpu_s | 1102 | 171 |

Every figure holds except the memory figure, which reads 8 fs over its 2 ps limit. Its first two steps of code 0 are −1.46 and −1.29 ps, so the drift over the two periods is about −2.15 ps and the memory itself about +0.14 ps (see The memory figure below). Not run on this copy: the whole DTC bench at tt and ff, the loop bench, the mismatch bench.

### Crossings

The same scratch bench at the four crossings of bench/crossings.toml, on this copy and on the unchanged schematic, with the bias settled once per crossing (`short.py DIR/dtc.spice CROSSING LABEL --settle`, then the other copy with the saved bias). Runs of 2026-12-20, 20:21 to 20:56 UTC.

| Figure | ss −40 °C, before | after | ff 125 °C, before | after | tt passives high, before | after | tt passives low, before | after |
|---|---|---|---|---|---|---|---|---|
| delay at code 0 (ps) | 2944 | 2532 | 1750 | 1777 | 2094 | 1844 | 1956 | 1934 |
| ramp of code 0 (ps) | 2567 | 2200 | 1480 | 1532 | 1806 | 1596 | 1676 | 1684 |
| start of the top code, share | 0.49 | 0.57 | 0.80 | 0.81 | 0.69 | 0.78 | 0.74 | 0.74 |
| LSB over the codes in use (ps) | 9.24 | 9.21 | 5.83 | 6.13 | 7.39 | 7.39 | 6.46 | 6.48 |
| INL over the codes in use (LSB) | 0.02 | 0.06 | 13.4 | 0.43 | 0.76 | 0.21 | 1.84 | 0.48 |
| range (ps) | 2193 | 2055 | 1253 | 1407 | 1567 | 1500 | 1440 | 1546 |
| memory (ps) | 0.07 | −0.15 | −1.71 | −2.14 | −1.56 | −1.80 | −1.43 | −1.74 |

The copy is better than the schematic at every crossing except in memory, but two crossings still miss. At ss and −40 °C the LSB is 9.2 ps before and after, because the source units are in triode there (vbias at 0.315 V, their drains at 1.26 V behind the cascode, 0.45 V across them), so the delay at code 0 stays far above 2.0 ns. That is the mirror's headroom, which the ramp cap can't fix. At ff and 125 °C the ramp is 28 ps short of 1.56 ns and the memory reads −2.14 ps against 2 ps.

### The memory figure

The memory figure is code 0 after 255 less code 0 two periods earlier, after code 0. The bench starts the sweep from the settled bias nodes (.ic), and in the first periods code 0 itself still drifts, by −1.0 to −4.1 ps a period, on the unchanged schematic as much as on the copy. Extrapolating that drift (each step the previous one times the ratio of the first two) over the two periods gives −1.9 to −2.8 ps, so the figure is mostly the bench's own settling:

| Run | code 0, first and second step (ps) | memory figure (ps) | figure less drift (ps) |
|---|---|---|---|
| schematic, tt | −2.51, −1.80 | −1.58 | +0.64 |
| schematic, ss | −1.59, −1.37 | −1.66 | +0.54 |
| schematic, ff | −3.84, −2.29 | −1.17 | +1.01 |
| schematic, ff 125 °C | −2.62, −1.95 | −1.71 | +0.83 |
| attempt 1, tt | −2.42, −1.80 | −1.78 | +0.54 |
| attempt 1, ss | −1.41, −1.25 | −1.95 | +0.13 |
| attempt 1, ff | −4.08, −2.41 | −1.50 | +0.76 |
| attempt 1, ff 125 °C | −2.80, −2.11 | −2.14 | +0.64 |

By this estimate the memory itself is +0.1 to +1.0 ps on both, and the copy is no worse than the schematic. The full bench begins its sweep the same way (bench/dtc.py, SEQUENCE and settled_bias), and its figures on the schematic (−1.55, −1.65, −1.13 ps) agree with these, so it carries the same drift.

## Side check: a larger vbias hold cap

Change: attempt 1 with C9, the hold cap on vbias, at 10 plates of 10 um instead of 5 (2 pF). Copy /tmp/dtccircuit/c2/dtc.sch.

Runs: 2026-12-20, 20:56 to 21:54 UTC, `short.py c2/dtc.spice CORNER c2` at tt, ss, ff and ff with 125 °C, and the whole DTC bench at ss, `full.py c2/dtc.spice ss c2` (1030 s of ngspice CPU).

| Figure | tt | ss | ss, whole bench | ff | ff 125 °C |
|---|---|---|---|---|---|
| delay at code 0 (ps) | 1879 | 1949 | 1949 | 1833 | 1778 |
| INL over the codes in use (LSB) | 0.21 | 0.22 | 0.27 | 0.45 | 0.32 |
| memory figure (ps) | −1.85 | −1.66 | −1.63 | −2.01 | −2.16 |
| code 0, first and second step (ps) | −1.88, −1.52 | −1.06, −1.02 | −1.02, −0.99 | −3.27, −2.25 | −2.16, −1.80 |
| figure less drift (ps) | +0.40 | +0.25 | +0.26 | +0.61 | +0.58 |
| largest move of vbias during a ramp (mV) | 0.27 | 0.34 | 0.34 | 0.34 | 0.43 |

The larger cap halves the kick on vbias, and the other figures stay as in attempt 1 (whole bench at ss: largest step 9.63 ps, range 1521 ps, power 2.13 mW). It changes how fast code 0 drifts at the start of the sweep, which moves the memory figure up at ss and down at tt and ff, and it leaves the memory itself where it was. It is not part of the proposal.

The schematic change of attempt 1 is kept as `runs/attempts/dtc_attempt1.diff` (for `patch -p1`). It is not on the schematic yet, because the loop, mismatch and whole DTC benches at tt and ff have not run on it.

## On the schematic: attempt 1 with the whole DTC bench

Change: runs/attempts/dtc_attempt1.diff applied with `patch -p1` to xschem/dtc.sch at commit 79536b0, and a comment with the reason for its size added at each changed device. `make -B build/netlist/dtc.spice` gives the sizes of the diff (M2 3, M3 8, M8 and M9 12, M11 30, M12 15, NAND pull-downs of bits 2 to 7 1.06 to 34.14, plate pfets of bits 2 to 7 4 to 128, M83 6, M84 20 um, C8 four plates of 11.6 by 11.6 um), and the comments leave the netlist unchanged.

### Whole bench, bench/dtc.py as at 79536b0

Runs: 2026-12-21, 01:50 to 02:07 UTC, `make work-config WORKER=dtcadopt`, then `LAITRO_BLOCKS=dtc signoff sim build/work/dtcadopt.toml blocks --corner C --out build/dtcadopt/C` for tt, ss and ff at the same time. The machine ran six to eight ngspice jobs on eight cores meanwhile, so the CPU figures are high by a share that depends on the load.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| dtc_t0_ps | 1878.13 | 1947.47 | 1832.87 | at most 2000 |
| dtc_ramp_ps | 1630.02 | 1663.29 | 1618.66 | at least 1560 |
| dtc_top_start | 0.764 | 0.748 | 0.766 | at most 0.8 |
| dtc_top_code | 180 | 164 | 193 | |
| dtc_lsb_ps | 6.926 | 7.592 | 6.444 | 7 at tt, 5.5 to 8 |
| dtc_inl_used_lsb | 0.662 | 0.337 | 1.004 | within 1 |
| dtc_inl_used_endpoint_lsb | 0.431 | 0.316 | 0.824 | |
| dtc_inl_lsb (all codes, end points) | 29.93 | 46.79 | 13.89 | within 1 (stretch) |
| dtc_step_max_ps | 8.786 | 9.832 | 7.550 | at most 15 |
| dtc_range_ps | 1522.40 | 1519.38 | 1538.32 | at least 1300 |
| dtc_reversal_ps | 0 | 0 | 0 | 0 |
| dtc_memory_ps | −1.813 | −1.963 | −1.482 | within 2 |
| dtc_kick_mv | 0.386 | 0.492 | 0.476 | under 2 |
| dtc_bias_drift_mv | 0.272 | −0.023 | 0.437 | |
| dtc_power_mw | 2.068 | 2.135 | 1.951 | at most 3 |
| dtc_time_step_ps | 4.818 | 4.818 | 4.818 | at most 5 |
| dtc_cpu_s | 797 | 822 | 894 | |

The delay at code 0, the ramp, the top code's start, the LSB, range, step, kick and power hold at every corner. The memory figure reads within 2 ps (by 0.04 ps at ss). The INL over the codes in use misses at ff by 0.004 LSB. Its worst code is code 1 at −1.00 LSB, and codes 0 to 10 all sit below the line (−0.83 at code 0, −0.25 at code 10), and at tt the same start of the curve sets the 0.66 LSB (code 1 at −0.66). The scratch bench, which samples every 8th code, had not seen this.

### Memory against the bench's drift

Runs: 2026-12-21, 02:12 to 02:17 UTC, one script at each corner, three at once. Each starts two runs from the bias nodes that the whole-bench settling run above left at its corner (bench/dtc.py's interpolation at BIAS_INSTANT of that run's dtc_bias.txt), on the header and cell netlist of the same run, with the bench's own deck, guard and 5 ps step (bench.dtc.run, bench.dtc.edge_delays). One run holds the bench's lead-in (code 0 three times, then 255, then 36 more periods of code 0), the other 40 periods of code 0. HOME pointed at the run's folder of `.spiceinit`, so that ngspice had the settings that signoff gives it. The code-0 delays of the first run at periods 2 and 4 are those of the whole bench within 0.01 ps, and both runs agree exactly up to the 255. ngspice CPU 100 to 127 s a run.

| Figure (ps) | tt | ss | ff |
|---|---|---|---|
| bench memory figure, code 0 at period 4 less period 2 | −1.813 | −1.963 | −1.482 |
| code 0 at period 4 after 255 less code 0 at period 4 without it | −0.249 | −0.404 | −0.201 |
| the same at period 5 | −0.153 | −0.270 | −0.075 |
| code 0 without 255, period 4 less period 2 | −1.564 | −1.559 | −1.281 |
| code 0 without 255, period 0 less its lowest | +5.87 (period 5) | +4.90 (period 7) | +7.65 (period 4) |
| code 0 without 255, period 39 less its lowest | +4.53 | +2.33 | +6.36 |
| code 0 without 255, period 31 less period 29 | +0.031 | +0.091 | −0.073 |

The memory of the circuit is −0.2 to −0.4 ps and falls below 0.03 ps within six periods. The rest of the bench figure, −1.3 to −1.6 ps, is code 0 itself moving at the start of the sweep: it dips by 5 to 8 ps and recovers over about 30 periods. The earlier estimate of this record (+0.1 to +1.0 ps, from extrapolating the first two steps of code 0) had the right share but the wrong sign, because the drift turns round after four to seven periods.

A first try of the same script, run without the `.spiceinit` of signoff (no ngbehavior=hsa), gave code-0 delays 1.6 to 6.8 ps away from the bench's at ss and a drift of the opposite sign. It was discarded.

The script, /tmp/dtcmem/probe.py, is not kept in the project. Its core:

```python
bias = {node: float(np.interp(dtc.BIAS_INSTANT, time, volts)) for node, volts in zip(dtc.BIAS_NODES, nodes)}
sequences = {"after255": [0] * dtc.LEAD + [255] + [0] * (count - dtc.LEAD - 1), "control": [0] * count}
for name, sequence in sequences.items():
    folder = dtc.run(session, name, sequence, len(sequence) * dtc.PERIOD + 2e-9, dtc.QUIET_STEP,
                     dtc.guard_windows(len(sequence)), bias)
    t, start, out, vbias, *_rest = read_wrdata(folder / "dtc.txt", 7)
    delays = dtc.edge_delays(t, start, out, vdd / 2, len(sequence))
```

### The bench's change

bench/dtc.py now runs 29 periods of code 0 (WARM_UP) ahead of every sequence and drops them, so the lead-in, the 255 and the sweep come after the drift has died out. The memory figure is unchanged in form, and `memory_figure` refuses it (the bench fails) when code 0 moves by more than 0.2 ps (LEAD_DRIFT) over the three lead-in periods. That drift is printed as dtc_lead_drift_ps. Known-answer tests in tests/test_dtc.py: a memory of +0.4 and −0.7 ps under a drift of +0.05 and −0.09 ps a period, drifts of ±0.11 and −0.75 ps a period that must be refused, a missing delay and a short sequence that must fail, and the position of code 255 after the warm-up in the code sources. `/usr/bin/python3 -m pytest -q -p no:cacheprovider tests/test_dtc.py tests/test_mismatch.py tests/test_dtc_curve_check.py`: 39 passed. The mismatch bench calls the same run_sequence and gets the warm-up with it.

### Whole bench with the warm-up

Runs: tt from the clean `make dtc-curve-check` in the worktree (2026-12-21, 02:22 to 02:32 UTC, configuration build/work/dtc_curve.toml, run folder build/dtc_curve_check/sim), ss with `LAITRO_BLOCKS=dtc signoff sim build/work/dtcadopt.toml blocks --corner ss --out build/dtcadopt2/ss` (02:22 to 02:32 UTC), ff the same with `--corner ff --out build/dtcadopt2/ff` (02:37 to 02:46 UTC). Worktree at 79536b0 with the diff and the bench change above.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| dtc_t0_ps | 1880.82 | 1947.44 | 1837.96 | at most 2000 |
| dtc_ramp_ps | 1632.61 | 1663.23 | 1623.54 | at least 1560 |
| dtc_top_start | 0.764 | 0.748 | 0.767 | at most 0.8 |
| dtc_top_code | 180 | 164 | 193 | |
| dtc_lsb_ps | 6.934 | 7.598 | 6.451 | 7 at tt, 5.5 to 8 |
| dtc_inl_used_lsb | 0.163 | 0.155 | 0.213 | within 1 |
| dtc_inl_used_endpoint_lsb | 0.206 | 0.157 | 0.358 | |
| dtc_inl_lsb (all codes, end points) | 29.98 | 46.79 | 13.95 | within 1 (stretch) |
| dtc_step_max_ps | 7.064 | 7.997 | 6.572 | at most 15 |
| dtc_range_ps | 1525.07 | 1519.35 | 1543.49 | at least 1300 |
| dtc_reversal_ps | 0 | 0 | 0 | 0 |
| dtc_memory_ps | −0.157 | −0.352 | −0.190 | within 2 |
| dtc_lead_drift_ps | +0.031 | +0.091 | −0.073 | within 0.2 (bench) |
| dtc_kick_mv | 0.386 | 0.491 | 0.476 | under 2 |
| dtc_bias_drift_mv | −0.020 | −0.003 | −0.026 | |
| dtc_power_mw | 2.068 | 2.135 | 1.951 | at most 3 |
| dtc_time_step_ps | 4.818 | 4.818 | 4.818 | at most 5 |
| dtc_cpu_s | 554 | 552 | 523 | |

Every figure of both items holds at tt, ss and ff. The memory figures agree with the separated memory above within 0.1 ps at every corner, which is what code 0 of the runs without 255 still moved from period 31 to 33. The sweep now keeps about 16% more time points (113143 against 97452 at tt, 113937 against 97898 at ss, 113195 against 97731 at ff). The CPU figures fell instead, because the machine was less loaded than in the first runs, so they can't show the cost of the warm-up. The INL over all codes, a stretch row that the schematic missed before as well (30.2, 36.2 and 29.0 LSB in the design note's results), is 30.0, 46.8 and 14.0 LSB: the codes above those in use bend more at ss and less at ff than before.

Not run on the schematic: the loop bench, the mismatch bench and the crossings.

## The curve fault on this schematic

tests/faults/dtc_top_plate_pullup.patch drew M74 at 10 um instead of 64 um and no longer applies. To choose the new width, short scratch runs at tt (2026-12-21, 02:18 to 02:21 UTC) ran 30 periods of code 0 and then codes 96, 112, 120, 124, 126, 127, 128, 129, 132, 136, 144, 160, 176, 180, 192, 208, 224, 240, 255 and 0, from the tt settling run's bias nodes as above, on the cell netlist of the tt whole-bench run with M74 at 128 (clean), 12.8 and 10 um. Delay less the clean delay (ps):

| Code | 127 | 128 | 129 | 132 | 136 | 144 | 160 | 176 | 192 | 208 | 224 | 240 | 255 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 12.8 um | 0.00 | −12.55 | −11.88 | −9.82 | −6.56 | +1.54 | +24.67 | +57.74 | +96.68 | +125.54 | +130.86 | +116.05 | +93.41 |
| 10 um | 0.00 | +0.88 | +2.03 | +5.62 | +10.88 | +22.99 | +53.05 | +90.60 | +131.23 | +159.18 | +161.85 | +142.77 | +114.90 |

At 12.8 um the step from code 127 to 128 grows to 19.4 ps, which the DTC's step row would also catch. The patch now draws M74 at 10 um instead of 128 um. `make dtc-curve-check` in a copy of the worktree (without .git) with the patch applied and `make -B build/netlist/dtc.spice`, 2026-12-21, 02:22 to 02:33 UTC: dtc_range_ps 1410.15, dtc_inl_used_lsb 10.98, dtc_step_max_ps 7.06, dtc_reversal_ps 0, spur_worst_dbc −23.24, check_cpu_s 628, and the line "FAIL: the worst fractional spur with the measured DTC curve is -23.2 dBc, over the specification's -30 dBc" (make exit 2). The clean check in the worktree at the same time: spur_worst_dbc −41.71, "The worst fractional spur with the measured DTC curve is -41.7 dBc, within -30 dBc", exit 0.
