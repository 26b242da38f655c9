# dtc_inl_used: attempts on the DTC schematic

The item asks the DTC curve to stay within ±1 LSB of its least-squares line over the codes the loop uses (0 to 1250 ps/LSB) at tt, ss and ff, and to stay monotonic above. The schematic at commit 9b04b77 reads 1.19, 1.36 and 1.51 LSB on the full DTC bench.

## Scratch bench

Every attempt is a copy of xschem/dtc.sch under /tmp/dtccircuit/DIR, netlisted with the Makefile's xschem command (same rcfile, `set top_is_subckt 1`, HOME with an empty .xschem). The bench is /tmp/dtccircuit/short.py, which calls the functions of bench/dtc.py (a copy taken at 19:35 UTC, before the bench's CPU rework) and runs bench/decks/dtc.sp with a few extra saved nodes. Header and cell netlist are the ones `signoff sim` writes for each corner (captured from a private configuration whose bench copied $SIGNOFF_HEADER and $SIGNOFF_NETLIST), with the dtc subcircuit replaced by the copy's netlist. One ngspice thread, 5 ps largest step inside each ramp, as in the bench.

The sequence is three periods of code 0, then 255, 0, then 1, 8, 15, 16, 24, 31, 32, 40 and every 8th code up to 248, with the carries 63, 64, 127, 128, 191, 192 and 255, then 0 (44 periods). The curve is interpolated linearly between the sampled codes and judged with bench.measure.dtc_used_codes, so the line and the INL are those of the full bench on a sparser curve. The bias cell was settled once per corner with the unchanged DTC (bench.dtc.settled_bias, 1.5 us) and its nodes reused for every copy, because no attempt touches the source or the load on vbias.

On the unchanged schematic the scratch bench gives the full bench's delay at code 0 within 2 ps and its LSB within 0.02 ps, and an INL equal or somewhat higher (sparser samples shift the line). It can also read low: on the proposed copy at ss the whole bench gave 0.34 LSB where the scratch bench gave 0.16, because the sampled codes miss the small code-to-code ripple.

| Figure | tt | ss | ff |
|---|---|---|---|
| delay at code 0 (ps) | 2020 | 2230 | 1809 |
| ramp of code 0 (ps) | 1737 | 1882 | 1576 |
| top code in use | 181 | 165 | 194 |
| LSB over the codes in use (ps) | 6.90 | 7.57 | 6.42 |
| INL over the codes in use (LSB) | 1.26 | 1.47 | 1.51 |
| ngspice CPU, settle and sweep (s) | 224 | 240 | 270 |

Runs of 2026-12-20, 19:35 to 19:50 UTC: `python3 /tmp/dtccircuit/short.py dtc_base.spice CORNER base --settle`.

## Why the top codes flatten

Saved ramp and sense nodes at ss show the mechanism. The plate drivers' MSB reaches 99.9% of vdd about 450 ps after the reset lets go, and codes 160 to 192 trip 500 to 700 ps after it, so the plates have settled by then and the slope at the trip is the same as for code 0 (0.36 V/ns). The sense node is what lags. Its 0.42 um pull-up gives it a time constant of a few hundred picoseconds near the trip, and the plate step kicks sensed_b above vdd through the sense nfet's gate-drain capacitance. For code 176 sensed_b is still 1.32 V when the ramp passes 0.74 V, where code 0 has 1.05 V, and the trip comes 18 mV higher on the ramp. The later the plate step lands on the ramp (the higher the code), the less time the node has to recover, so the error grows with the code.

## Attempt 1: cascode on the sense nfet

Change: the sense nfet M84 (W = 4) becomes W = 8 with its drain on a new node sense_mid, and a new nfet M85 (W = 8, L = 0.15, gate at vdd) connects sense_mid to sensed_b, so the Miller kick lands on sense_mid instead of sensed_b.

Runs: 2026-12-20, 19:50 to 19:59 UTC, `python3 /tmp/dtccircuit/short.py a1/dtc.spice CORNER a1 --t0 T` at tt, ss and ff.

| Figure | tt | ss | ff |
|---|---|---|---|
| INL over the codes in use (LSB) | 2.43 | 2.99 | 1.89 |
| delay at code 0 (ps) | 2028 | 2208 | 1838 |
| ramp of code 0 (ps) | 1715 | 1829 | 1592 |
| LSB (ps) | 6.86 | 7.48 | 6.40 |
| ngspice CPU (s) | 173 | 185 | 164 |

Failed, and worse than before. sensed_b no longer rises above vdd, but sense_mid now integrates the nfet's weak current from the moment the ramp passes about 0.5 V, so the trip depends even more on how long the ramp spent below the threshold. The cascode also made the sense path 30 ps slower.

## Exploration between attempts

Four single-corner runs at tt on a short sequence (0, 0, 0, 255, 0, then 8, 128 and codes from 160 to 208, then 0), each about 60 s of ngspice CPU, `short.py DIR/dtc.spice tt LABEL --codes ...`. The error is the distance of each code from the line through codes 8 and 128, and the share is code·LSB/ramp.

| Copy | Change from the schematic | ramp (ps) | error at a share near 0.73 | error at a share near 0.78 |
|---|---|---|---|---|
| q_b | sense 2.1/20 um (same ratio), faster start path and idle_b (below) | 1640 | +4.7 ps (0.74) | +10.5 ps (0.78) |
| q_c | q_b with the plate drivers' pull-downs in the NAND and the plate pfets doubled | 1639 | +1.3 ps (0.74) | +4.1 ps (0.78) |
| q_d | q_c with the sense pfet at 6 um | 1723 | −0.8 ps (0.74) | −0.5 ps (0.77), +1.1 ps at 0.80 |

The plate drivers set how early the plates settle (the MSB at 99.9% of vdd 215 ps after the release in q_c against 279 ps in q_b, at tt), and the stronger pull-up sets how fast the sense node recovers from the kick. Both were needed.

## Attempt 2: faster plates and a stronger sense

Change, all widths in um at L = 0.15:

| Device | Function | Before | After |
|---|---|---|---|
| M83 | sense pfet | 0.42 | 6 |
| M84 | sense nfet | 4 | 20 |
| M2 | start_b pull-down | 2 | 3 |
| M3 | start_i pull-up | 4 | 8 |
| M8, M9 | idle pull-down stack | 4 | 12 |
| M11, M12 | idle_b inverter | 8, 4 | 30, 15 |
| M30/M31 to M50/M51 | NAND pull-downs, bits 2 to 7 | 0.53 to 17.07 | doubled (1.06 to 34.14) |
| M64 to M74 | plate pfets, bits 2 to 7 | 2 to 64 | doubled (4 to 128) |

Runs: 2026-12-20, 20:03 to 20:12 UTC, `python3 /tmp/dtccircuit/short.py b2/dtc.spice CORNER b2 --t0 T` at tt, ss and ff.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| INL over the codes in use (LSB) | 0.31 | 0.19 | 0.60 | within 1 |
| the same from the end points (LSB) | 0.32 | 0.30 | 0.67 | |
| top code in use | 180 | 164 | 194 | |
| start of the top code, share of the ramp | 0.72 | 0.67 | 0.78 | at most 0.8 |
| largest step against the slope (ps) | 0 | 0 | 0 | 0 |
| LSB (ps) | 6.91 | 7.59 | 6.42 | 5.5 to 8 |
| range, code 0 to 255 (ps) | 1598 | 1694 | 1523 | at least 1300 |
| step from code 0 to 1 (ps) | 8.79 | 9.90 | 7.58 | at most 15 |
| largest carry step sampled (ps) | 6.88 | 7.97 | 6.51 | at most 15 |
| ramp of code 0 (ps) | 1723 | 1867 | 1600 | at least 1560 |
| delay at code 0 (ps) | 1975 | 2157 | 1814 | at most 2000 |
| code 0 after 255 less code 0 after 0 (ps) | −1.81 | −1.92 | −1.50 | within 2 |
| largest move of vbias during a ramp (mV) | 0.36 | 0.35 | 0.49 | under 2 |
| power of the DTC (mW) | 2.06 | 2.14 | 1.94 | at most 3 |
| ngspice CPU (s) | 199 | 167 | 183 | |

Passes the item at all three corners. The codes in use now stay within 0.35 LSB of the line at tt and ss. What is left at ff is a smooth bow of 0.9 LSB peak to peak (steeper at both ends), which is not the plate edge. The curve bends only above code 200 at ss and 216 at ff, beyond the codes in use, and stays monotonic. The memory figure came closer to its 2 ps limit (−1.92 ps at ss against −1.66 ps before), but most of that figure is the bench's start drift (see dtc_t0.md, The memory figure). The delay at code 0 still misses at ss, so this copy alone doesn't close dtc_t0. dtc_t0.md's attempt 1 adds the ramp cap change to it and is the copy proposed for both items.

Not run: the full DTC bench on this copy (every code), the crossings, the loop bench and the mismatch bench. The scratch bench samples every 8th code, so the largest step over all 255 steps was not measured (the sampled carries and the step from code 0 to 1 are all under 10 ps).

## The same circuit in the dtc_t0 attempts

The copies of dtc_t0.md's attempts 1 and 2 carry this change with the fixed ramp cap in four large plates, which shortens the ramp to about 1.63 ns and moves the top code's start to 0.75 to 0.77 of it. Their INL over the codes in use stays within 0.6 LSB at tt, ss and ff and within 0.5 LSB at the four crossings (figures in dtc_t0.md), where the schematic read up to 13.4 LSB at ff and 125 °C.

The schematic change of the passing attempt is kept as `runs/attempts/dtc_attempt1.diff` (for `patch -p1`), not yet on the schematic.

## On the schematic

The change of attempt 1 in the record "dtc_t0: attempts on the DTC schematic" is now on xschem/dtc.sch (worktree at 79536b0 with the diff), and the whole DTC bench has run at tt, ss and ff. The runs, commands and every figure are in that record, section On the schematic: attempt 1 with the whole DTC bench. The figures of this item:

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| INL over the codes in use, bench as at 79536b0 (LSB) | 0.662 | 0.337 | 1.004 | within 1 |
| its worst code, and its distance from the line (LSB) | 1, −0.66 | 3, −0.34 | 1, −1.00 | |
| INL over the codes in use, bench with the warm-up (LSB) | 0.163 | 0.155 | 0.213 | within 1 |
| the same from the end points (LSB) | 0.206 | 0.157 | 0.358 | |
| top code in use | 180 | 164 | 193 | |
| start of the top code, share of the ramp | 0.764 | 0.748 | 0.767 | at most 0.8 |
| largest step against the slope (ps) | 0 | 0 | 0 | 0 |

With the bench as it was, the low codes (1 to 10 in periods 5 to 14 of the sweep) all sat below the line, by up to 1.00 LSB at ff. Code 0 itself, run alone from the same bias nodes, still moved by up to 0.35 ps a period at tt, 0.40 ps at ss and 0.66 ps at ff in those periods (same record, section Memory against the bench's drift), so they were swept while the bench was still settling. The bench now runs 29 periods of code 0 first, and the same circuit reads 0.16 to 0.21 LSB. Without the warm-up the codes from 8 up alone gave 0.41, 0.28 and 0.49 LSB at tt, ss and ff (least-squares line over codes 8 to the top code, from the curves of the first runs), so the drift reached past the first codes as well.

Not run on the schematic: the loop bench, the mismatch bench and the crossings. The curve fault was rewritten for the new M74 (same record, section The curve fault on this schematic).
