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
