# dtc_bias_cold: attempts on the DTC and its reference at the crossings

The items are the ss_cold crossing (ss, −40 °C, 1.71 V, passives high: delay at code 0 2526 ps against 2000, LSB 9.18 ps against 8), the ff_hot crossing (ff, 125 °C, 1.71 V, passives low: ramp of code 0 1536 ps against 1560, top code start 0.81 against 0.8) and one mismatch sample at tt with a delay at code 0 of 2049 ps. The starting point is the schematic of commit 2a75d0b.

Every run below was made on 2026-12-21 in scratch folders under /tmp/dtcw (not kept in the project), with the corner headers and cell netlists that signoff writes, ngspice's settings from signoff's `.spiceinit`, and the DTC and bias subcircuits replaced by each variant's netlist. Two kinds of DTC run were used:

- short: bench.dtc.run_sequence of the worktree (settle, warm-up, the lead-in and 255) on codes 0, 1, 2, 4, every 8th code and 15, 31, 63, 127, 191 and 255. On the unchanged schematic at ss_cold it gave the crossings table's figures exactly (delay at code 0 2526 ps, ramp 2194 ps, LSB 9.18 ps), in 427 s of ngspice CPU.
- quick: bench.dtc's settling run alone, with codes 0 and 128 in its last periods. It gives the delay at code 0, the LSB from code 128 and the code-0 ramp, at a 200 ps maximum step, in 90 to 170 s of CPU. It reads within about 1% of the short run.

The machine ran six to eight other ngspice jobs meanwhile, so the CPU figures are high by a share that depends on the load.

## Where the ss_cold delay came from

Scratch probes of the bias cell alone (3 us transient, loaded by 57 DTC source units behind the DTC's cascode with the ramp at 0.3 V), of the reference's plate, and DC sweeps of the source units and of the sense inverter, at ss (125 °C) and ss_cold, which differ only in temperature:

| Cause | ss_cold against ss |
|---|---|
| the 2 um dump switch M9 leaves the plate 88 mV above sc_node at the end of phase 2 (0.912 V against 0.824 V) | reference current −9% |
| vdd − V(sc_node) of the regular nfet diode (0.903 V against 0.936 V) | −3.5% |
| M11's copy of M10 with its drain at vbp_dtc (0.31 V) instead of 0.81 V (drain-induced barrier lowering, L = 1) | −3% |
| the 57 DTC units at 1.28 V drain against the diode M12 at 1.40 V: 0.92 of 57 times M12's current, against 0.95 at tt and 0.97 at ff_hot | −3% |
| sense: the 20 um nfet against the 6 um pfet is near its threshold at ss and −40 °C, so the output crosses mid-supply 85 mV above the DC threshold on the ramp (0.79 V against 0.70 V), where at ff_hot it lags by 28 mV | ramp +8% |

The units themselves are not in triode: their overdrive is below the 0.43 V across them, and a wider unit (W = 6 um) left the array's current unchanged. What they lack is the diode's drain voltage.

## Attempts

| Variant | Change (cumulative) |
|---|---|
| v4 | bias: M8 3 um, M9 6 um, M13 3 um, M10 and M11 nfet_01v8_lvt 8/2, C3 3.2 pF, M12 W = 4 um with a cascode M27 (0.7 um, gate at vss) so that it sees the DTC units' drain voltage, C2 25 units of 1.5 um. DTC: source units W = 4 um |
| v6 | DTC: sense pull-up M83 40 um, fixed plates C8 4 of 10.4 um |
| v7 | bias: C2 36 units of 1.2 um, the DTC's own unit. DTC: C8 4 of 9.55 um |
| v8 | DTC: M83 60 um, C8 4 of 9.06 um |
| v9 | v8 with a wider start path (M3 12 um, M8 and M9 20 um) |
| v10 | v7 with M10 and M11 nfet_01v8_lvt 16/4 and the source units 8/1 (M12 and M80) |

Short runs (ps, except where given):

| Variant, crossing | delay at code 0 | ramp | LSB | INL used (LSB) | top start | memory | kick (mV) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| schematic, ss_cold | 2526 | 2194 | 9.18 | 0.11 | 0.57 | −0.20 | 0.35 | 427 |
| v4, ss_cold | 2168 | 1852 | 7.75 | 0.17 | 0.67 | −0.52 | 0.55 | 381 |
| v4, ff_hot | 1743 | 1499 | 5.99 | 0.79 | 0.83 | −0.51 | 1.00 | 316 |
| v6, ss_cold | 2110 | 1806 | 7.75 | 0.23 | 0.69 | −1.17 | 0.64 | 381 |
| v6, ff_hot | 1994 | 1740 | 6.00 | 0.30 | 0.72 | +0.22 | 1.42 | 312 |

The mirror fixes of v4 lifted the current at ss_cold by 28% and at ff_hot by 12%, so the ratio of the two ramps fell from 1.43 to 1.24. The rest of the spread was the sense threshold: with the nfet-heavy sense it sits near an nfet threshold and lags at ss_cold, while the reference current follows vdd less an nfet threshold. A sense with a 40 um pull-up trips near vdd less a pfet threshold, which falls at −40 °C and at 1.71 V with the current, and v6 brought the ratio to 1.04.

Quick runs (delay at code 0 / ramp, ps):

| Variant | tt | ss | ff | ss_cold | ff_hot | tt passives high | tt passives low |
|---|---|---|---|---|---|---|---|
| v6 | | 1993 / 1696 | 1850 / 1622 | | | | |
| v7 | | 1898 / 1605 | 1822 / 1590 | 2016 / 1710 | 1962 / 1703 | | |
| v8 | | | 1837 / 1600 | 1999 / 1701 | 2019 / 1761 | | |
| v9 | | | | 2012 / 1700 | | | |
| v10 | 1834 / 1584 | 1878 / 1585 | 1825 / 1592 | 1971 / 1672 | 1979 / 1716 | 1760 / 1513 | 1923 / 1667 |

v10 LSB (ps): 6.91, 7.19, 6.55, 7.61, 6.31, 7.05 and 6.57 in the same order. Its quick runs took 91 to 116 s of CPU each.

v5 (not in the tables) tried a reference whose current follows an nfet's gate voltage instead of vdd less it: the plate was emptied to vss in phase 1 and shared with sc_node in phase 2, M10 (nfet_01v8 8/2, gate at sc_node) and an lvt follower (20/0.5) from a gate node to sc_node closed a loop, and a cascoded pfet diode took the follower's current as vbp_dtc, with a 0.42/20 pfet leak for start-up. In a 3 us bias-cell run at tt and ss_cold the gate node railed at vdd and sc_node sat at the pfet diode's drain (0.62 V at tt, 0.43 V at ss_cold), because the pfet diode, the follower and M10 need more than the supply. It was dropped.

The wider start path of v9 made the path slower at ss_cold (312 ps against 299 ps), because start_b and start_i carry the larger gates, and was dropped. The 60 um pull-up of v8 lengthened the ff_hot ramp more than the ss_cold one. v10 holds the delay at code 0 within 2.0 ns and the ramp above 1.56 ns at tt, ss, ff, ss_cold, ff_hot and tt with passives low, but the ramp at tt with passives high is 1513 ps, so the top code in use starts at 0.83 of it. The window is about ±1.3% wide at the crossings that bind (ss_cold and ff_hot on the delay, ff, ss and tt with passives high on the ramp), and no single size moves tt with passives high up without pushing ss_cold or ff_hot over 2.0 ns.

v10 is on the schematic (xschem/bias.sch and xschem/dtc.sch). Its whole-bench runs follow.

## v10 on the schematic, whole DTC bench through signoff

Runs: `make work-config WORKER=dtc`, then `LAITRO_BLOCKS=dtc,bias signoff sim build/work/dtc.toml blocks --corner tt` (08:03 to 08:17 UTC, run folder build/signoff/laitro_dtc.sim.blocks) and the same at ss with `--out build/dtcrun/ss` (08:05 to 08:17 UTC). The ss folder was later reused for the run below.

| Figure | tt | ss |
|---|---|---|
| dtc_t0_ps | 1831.2 | 1861.0 |
| dtc_ramp_ps | 1585.3 | 1585.5 |
| dtc_top_start | 0.788 | 0.786 |
| dtc_lsb_ps | 6.825 | 7.135 |
| dtc_inl_used_lsb | 0.322 | 0.462 |
| dtc_step_max_ps | 7.67 | 9.22 |
| dtc_range_ps | 1487 | 1440 |
| dtc_memory_ps | −1.230 | −2.687 |
| dtc_kick_mv | 1.089 | 1.622 |
| dtc_bias_drift_mv | −0.315 | −1.137 |
| dtc_power_mw | 2.131 | 2.277 |
| dtc_cpu_s | 693 | 647 |

The memory at ss is over its 2 ps. The trip now sits near 0.86 V, where the source cascode (gate at vss) leaves saturation, so the units' drain rises near the end of each ramp, most of all after a high code, and kicks vbias through their overlap capacitance, which the 8 um units doubled.

## v11: vbias hold capacitor 3 pF

Change: C9 in the DTC from 5 to 15 plates of 10 um (1 to 3 pF). Runs: the same two commands with `--out build/dtcrun/tt` and `--out build/dtcrun/ss`, 08:18 to 08:31 UTC, at the same time.

| Figure | tt | ss | Limit |
|---|---|---|---|
| dtc_t0_ps | 1830.4 | 1860.6 | at most 2000 |
| dtc_ramp_ps | 1584.6 | 1585.2 | at least 1560 |
| dtc_top_start | 0.787 | 0.786 | at most 0.8 |
| dtc_lsb_ps | 6.821 | 7.133 | 5.5 to 8 |
| dtc_inl_used_lsb | 0.254 | 0.326 | within 1 |
| dtc_inl_lsb | 32.8 | 46.8 | within 1 (stretch) |
| dtc_step_max_ps | 7.22 | 8.22 | at most 15 |
| dtc_range_ps | 1486 | 1440 | at least 1300 |
| dtc_memory_ps | −0.596 | −1.355 | within 2 |
| dtc_kick_mv | 0.750 | 1.084 | under 2 |
| dtc_bias_drift_mv | −0.189 | −0.760 | |
| dtc_power_mw | 2.130 | 2.276 | at most 3 |
| bias_settle_us | 0.246 | 0.362 | within 0.5 |
| dtc_cpu_s | 561 | 550 | |
| bias_cpu_s | 30 | 27 | |

## v11 at the crossings

Run: `python3 -m bench.crossings --blocks dtc`, 08:31 to 08:46 UTC, four crossings at once (doc/crossings.md).

| Figure | ss_cold | ff_hot | tt passives high | tt passives low | Limit |
|---|---|---|---|---|---|
| dtc_t0_ps | 1969 | 1970 | 1757 | 1916 | at most 2000 |
| dtc_ramp_ps | 1670 | 1716 | 1514 | 1667 | at least 1560 |
| dtc_top_start | 0.743 | 0.728 | 0.822 | 0.749 | at most 0.8 |
| dtc_lsb_ps | 7.60 | 6.28 | 7.08 | 6.54 | 5.5 to 8 |
| dtc_inl_used_lsb | 0.65 | 0.26 | 0.29 | 0.22 | within 1 |
| dtc_range_ps | 1527 | 1566 | 1421 | 1551 | at least 1300 |
| dtc_memory_ps | −1.50 | −0.28 | −1.08 | −0.29 | within 2 |
| dtc_kick_mv | 0.80 | 1.31 | 0.88 | 0.68 | under 2 |
| dtc_power_mw | 2.09 | 1.85 | 2.53 | 1.79 | at most 3 |
| dtc_cpu_s | 853 | 864 | 781 | 848 | |

ss_cold and ff_hot are met. tt with passives high misses the ramp by 46 ps, as the quick run of v10 had shown.

## v11 in five mismatch samples, quick runs only

The mismatch bench was not run. Quick runs at tt with the mismatch header of a signoff sample (MC_MM_SWITCH = 1 and `.option seed=N`, N = 1 to 5), 08:46 to 08:53 UTC, two at a time. The scratch cell netlist lists the devices in another order than signoff's, so these are five draws of the same statistics and not the bench's five samples.

| Seed | delay at code 0 (ps) | ramp (ps) | LSB (ps) | CPU (s) |
|---|---|---|---|---|
| 1 | 1796 | 1544 | 6.70 | 116 |
| 2 | 1811 | 1557 | 6.76 | 108 |
| 3 | 1829 | 1579 | 6.82 | 111 |
| 4 | 1836 | 1581 | 6.89 | 118 |
| 5 | 1813 | 1559 | 6.81 | 76 |

The same quick run without mismatch gives 1834 ps and 1584 ps. The delay at code 0 spreads over 40 ps, against 1752 to 2049 ps in the mismatch bench's samples of the schematic of 951e287, because the reference's 1:1 nfet copy (now 16/4, low Vt) and the source unit in the bias cell (now 8/1) carry less of the current's mismatch. The ramp falls to 1544 ps in one draw, so the top code in use starts at 0.81 of it there.
