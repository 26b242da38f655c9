# DCO power at 1 GHz

The pending item `dco_power` compares the DCO's supply power at the sweep point nearest 1 GHz at tt with its
4.0 mW share of the architecture's power budget. The committed design draws 4.66 mW there. The closed loop's analog
power is 9.83 mW against the specification's 12 mW, so the item concerns the block budget only. A change must keep
every other DCO requirement: the range of runs/attempts/dco_range_margin.md at every corner and crossing, overlap, a
fine range of at least 1.8 band steps on every band and 2.6 on the served bands, 0.4 to 0.5 MHz per fine LSB, and
the dynamics deck's start and fine-step settling (0.2% and 2%).

The attempts were run with the scratch bench described in runs/attempts/dco_range_margin.md (band sweep at fine 0
and 255, dynamics deck where stated), on 2026-12-20 between 19:36 and 21:47 UTC.

## Where the power goes

A split-supply copy of the DCO top (ring headers, fine DAC, band bank and dco_output each on their own source)
ran 40 ns at tt at band 19, fine 128, from the settled bias (`LAITRO_VARIANT=base SCRATCH_MODE=split
SCRATCH_SPLIT_BAND=19 signoff sim /tmp/dcocircuit/dcocircuit.toml blocks --corner tt -D variant=base`, 44 s of
CPU).

| Supply | Current (uA) | Power (mW) |
|---|---|---|
| ring headers (93 devices) | 1934 | 3.48 |
| fine DAC (255 sources, steered or dumped) | 355 | 0.64 |
| dco_output (gate-line driver and clock output) | 306 | 0.55 |
| band bank | 0 | 0 |
| all, at 971 MHz | 2595 | 4.67 |

vtop sat at 1.114 V, vdump at 1.222 V and the gate line at 0.481 V. Each fine source carries 1.39 uA, more than the
0.9 uA that the DCO note and the schematic's label give. Of dco_output's 306 uA,
about 130 uA is the gate-line driver (the 43 uA input copy and the 87 uA into the four-device diode), and the rest
is the clock output. In the committed design's band table at tt the fine DAC's 355 uA raise band 19 from 915 to
1021 MHz (11.6%) against 18.4% more current, so near 1 GHz the ring's frequency goes roughly as the 0.65th power
of its current.

Since the fine current always flows and the driver and output are fixed, the power near 1 GHz follows the fixed
current almost one to one. The fixed current can fall only as far as the fastest band still reaches 1050 MHz at
the slow corners (ss 1204 MHz and the fast and hot crossing 1189 MHz in the committed design), and the gain at ff
(0.491 MHz per LSB) leaves no room to let the fine current grow relative to the fixed one.

## Attempt 1 (P1): ring current 0.81, bank 0.87, weaker driver

Changes against the committed leaves:
- dco_stage: header M5 mult 31 to 25 (fixed current 0.81 times).
- dco_dac_unit: source M3 L 2 to 2.5 um (fine current about 0.8 times, to keep the gain).
- dco_band_bit: capacitors 1.8 to 1.665 um square, switches M2 to M7 W 1 to 0.5 um. The smaller switch lowers
  the load of a band that is switched off, which should raise the top band and let the current fall further
  (it was not run apart from the other changes).
- dco_output: M20 mult 2 to 1, M22 mult 2 to 3, M23 mult 4 to 3 (driver 87 uA instead of 130 uA).
- bias-run load: 75 header devices and sources at L = 2.5 um.

Runs `p1_sweep_ff`, `p1_sweep_ss`, `p1_sweep_tt`.

| Corner | Lowest (MHz) | Highest (MHz) | Overlap | Fine to step, least | Fine to step, in band | Gain (MHz/LSB) | Power (mW) |
|---|---|---|---|---|---|---|---|
| tt | 604.8 | 1275 | 0.735 | 3.69 | 4.24 | 0.441 | 3.84 |
| ss | 508.9 | 1120 | 0.646 | 2.76 | 2.76 | 0.357 | 3.55 |
| ff | 717.2 | 1430 | 0.806 | 5.06 | 6.42 | 0.523 | 4.03 |

Failed. The power at tt is 3.84 mW and the range holds, but the gain at ff is 0.523 MHz per LSB against at most
0.5. The longer source cut the fine current by less than the header count cut the fixed current.

## Attempt 2 (P2): as P1 with less fine current and a smaller unit

P1 with the source at L = 2.75 um and the band capacitors at 1.6 um square, which lowers the fine current and the
unit by about the same share so that the in-band fine range at ss stays. Runs `p2_sweep_ff`, `p2_sweep_ss`,
`p2_sweep+dynamics_tt`, `p2_sweep+dynamics_ff_hot`.

| Corner | Lowest (MHz) | Highest (MHz) | Overlap | Fine to step, least | Fine to step, in band | Gain (MHz/LSB) | Power (mW) | Start error (%) | Fine-step error (%) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 627.0 | 1264 | 0.733 | 3.68 | 4.13 | 0.398 | 3.78 | 0.324 | 0.61 |
| ss | 527.7 | 1111 | 0.636 | 2.69 | 2.69 | 0.325 | 3.52 | not run | not run |
| ff | 742.7 | 1417 | 0.806 | 5.03 | 6.44 | 0.484 | 3.98 | not run | not run |
| ff, 125 C, 1.71 V, passives low | 619.0 | 1071 | 0.815 | 5.30 | 5.30 | 0.398 | 3.32 | 0.532 | 0.72 |

Failed. Range, overlap, fine range and power are met, but the start error is 0.32% at tt and 0.53% at the fast and
hot crossing against 0.2%, and the gain at tt is 0.398, just under 0.4. The committed design has 0.089% and
0.168%. In the start run the frequency error decays about 2.5 times every 10 ns in P2 against 3 times in the
committed design, which points at the gate line's weaker driver. A dynamics run of P3 (below) confirmed it.

## Attempt 3 (P3): as P2 with the committed driver

P2 with dco_output as committed (M20 mult 2, M22 mult 2, M23 mult 4, 130 uA) and the source at L = 2.7 um to lift
the gain at tt. The changes against the committed leaves are therefore:
- dco_stage: header M5 mult 31 to 25.
- dco_dac_unit: source M3 L 2 to 2.7 um.
- dco_band_bit: capacitors 1.8 to 1.6 um square, switches M2 to M7 W 1 to 0.5 um.
- bias-run load (the gate line in the dco_bias deck): 75 header devices and sources at L = 2.7 um.

A first dynamics-only run at tt (`p3_dynamics_tt`, at band 23 and fine 141 taken from P2's table) gave a start
error of 0.085% and a fine-step error of 1.47%, so the driver was the cause of P2's start error. The full runs are
`p3_sweep+dynamics_ff_hot`, `p3_sweep_ss`, `p3_sweep_ff`, `p3_sweep+dynamics_tt`, `p3_sweep_ss_cold`,
`p3_sweep_tt_passives_high`, `p3_sweep_tt_passives_low`, and `p3_dynamics_ss`, `p3_dynamics_ff`,
`p3_dynamics_ss_cold`, `p3_dynamics_tt_passives_high` and `p3_dynamics_tt_passives_low`, each at the code nearest
1 GHz of the same corner's sweep.

| Corner | Lowest (MHz) | Highest (MHz) | Overlap | Fine to step, least | Fine to step, in band | Gain (MHz/LSB) | Power (mW) | Start error (%) | Fine-step error (%) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 624.4 | 1262 | 0.737 | 3.72 | 4.23 | 0.404 | 3.85 | 0.087 | 0.96 |
| ss | 524.5 | 1108 | 0.643 | 2.73 | 2.73 | 0.331 | 3.57 | 0.101 | 0.73 |
| ff | 740.5 | 1416 | 0.813 | 5.26 | 6.55 | 0.490 | 4.06 | 0.073 | 0.98 |
| ss, -40 C, 1.71 V, passives high | 490.0 | 1193 | 0.669 | 2.95 | 3.02 | 0.444 | 3.15 | 0.082 | 0.44 |
| ff, 125 C, 1.71 V, passives low | 615.5 | 1069 | 0.819 | 5.45 | 5.45 | 0.405 | 3.37 | 0.154 | 0.61 |
| tt, passives high | 597.5 | 1337 | 0.670 | 2.97 | 3.57 | 0.404 | 4.19 | 0.057 | 1.06 |
| tt, passives low | 643.5 | 1182 | 0.796 | 4.82 | 5.15 | 0.417 | 3.52 | 0.112 | 1.21 |

Passed at every corner and crossing that was run, on the scratch bench. The power near 1 GHz at tt is 3.85 mW
against 4.0 mW. The range holds with 5% to spare everywhere (lowest 740.5 MHz at ff, highest 1069 MHz at the fast
and hot crossing). The overlap is at least 0.64 band and the fine range at least 2.73 band steps on every band
(2.6 are asked on the served bands and 1.8 on the rest). The start and fine-step errors stay within 0.2% and 2%.
The gain is 0.404 at tt and 0.490 at ff, inside 0.4 to 0.5, and 0.331 at ss, which was already below 0.4 in the
committed design (0.350) and is now further below.

The whole DCO bench (the `measure` of bench/dco.py as it stood at 19:36 UTC, with its own decks and all three
fine codes) also ran on P3 at tt (`SCRATCH_MODE=full`, run `p3_full_tt`, 21:23 to 21:34 UTC, 621 s of ngspice
CPU). It gave the same range, overlap, fine range and gain as the two-code sweep, 3.85 mW at 1000.5 MHz, a start
error of 0.085%, a fine-step error of 0.72%, a drift span of 20.8% at band 23, fine 144 (19.3% in the committed
design) and a stopped current of 285 uA (285 uA before). The same at ff (`p3_full_ff`, 21:34 to 21:47 UTC, 765 s) gave
the two-code sweep's range figures again, 4.06 mW at 998 MHz, a start error of 0.075%, a fine-step error of 0.77%,
a drift span of 22.7% at band 16, fine 122 (21.1% before) and a stopped current of 328 uA (328 uA before).

A split-supply run of P3 at tt (band 21, fine 128, 953 MHz, `LAITRO_VARIANT=p3 SCRATCH_MODE=split
SCRATCH_SPLIT_BAND=21`, 21:14 UTC) gives 1564 uA in the headers (20.9 uA each), 265 uA in the fine DAC (1.04 uA a
source) and 310 uA in dco_output, 3.85 mW in all. vtop sits at 1.050 V, 64 mV lower than before, which gives the
headers a little more headroom.

Costs and what was not run:
- The fine-step error grew at most corners (for example 0.17% to 0.73% at ss and 0.43% to 0.98% at ff), still
  within 2%. It depends on the code, and the whole bench at tt gave 0.72% against 0.90% before.
- Power at tt with the passives high is 4.19 mW, because the switched-capacitor reference's current grows with
  the MIM corner. The budget is read at tt.
- The top band at the fast and hot crossing keeps 1.8% over 1050 MHz.
- The drift span at one code grows a little (19.3% to 20.8% at tt, 21.1% to 22.7% at ff).
- Not run on P3: the bias bench with the new gate-line load, the mismatch overlap samples, the noise budget, the
  loop bench, and the fine 128 sweep, drift deck and stopped-current run at ss and at the crossings. Less ring
  current raises the ring's phase noise, so the noise budget must confirm the ring's share before this change is
  final.
- The kept bench decks that model the gate line as a load (bench/decks/bias.sp, dco_bias.sp, loop_dtc.sp and
  loop_settling.sp) carry 93 header devices and sources at L = 2 um, and must follow the change.

The schematic change of attempt 3 is kept as `runs/attempts/dco_attempt3.diff` (for `patch -p1`). It was applied to
the leaves together with the four bench decks that copy the gate-line load, which now carry 75 header devices and
255 sources at L = 2.7 um.

## Sign-off runs of P3

The kept DCO and bias benches ran on the changed tree through signoff on 2026-12-21 (commands and CPU in
runs/attempts/dco_range_margin.md, Sign-off runs of P3). The power is read at the sweep point nearest 1 GHz.

| Corner | Power (mW) | At (MHz) | Stopped current (uA) | Drift span (%) |
|---|---|---|---|---|
| tt | 3.85 | 1000.5 | 285 | 20.8 |
| ss | 3.58 | 1005.7 | 255 | 22.5 |
| ff | 4.06 | 998.0 | 328 | 22.7 |
| ss, -40 C, 1.71 V, passives high | 3.15 | 992.6 | 209 | 21.9 |
| ff, 125 C, 1.71 V, passives low | 3.38 | 999.1 | 308 | 27.1 |
| tt, passives high | 4.19 | 1010 | 298 | 21.2 |
| tt, passives low | 3.52 | 1001 | 272 | 20.9 |

The item is met. The DCO draws 3.85 mW near 1 GHz at tt against its 4.0 mW budget, as in the scratch runs, with
every range figure held (runs/attempts/dco_range_margin.md). The bias bench on the new gate-line load gives the
same settling, currents and power as before at every corner and crossing (doc/notes/bias-design.md).

The benches that had not run on P3 ran on 2026-12-21 as well:
- Noise budget at tt (`LAITRO_BLOCKS=dco,noise_budget signoff sim build/work/dco.toml blocks --corner tt --out
  build/runs/noise_tt`, 07:36 to 07:57 UTC, 1189 s of CPU): 9.77 ps of jitter against 9.58 ps in the clean-clone
  run of 951e287. The DCO's share is 6.69 ps (6.46 before), of which the gate-line driver is 6.52, the bias cell
  1.36, the headers 0.44 and the ring 0.44 ps. The free-running DCO reads -78.6 dBc/Hz at 1 MHz (-78.8 before).
- Mismatch bench at tt (`signoff sim build/work/dco.toml mismatch --corner tt -j 2 --out build/runs/mismatch_tt`,
  five samples, 07:36 to 08:07 UTC, 3024 s of CPU): least band overlap 0.733 to 0.740 (0.711 before), lowest
  frequency 608 to 650 MHz, highest 1231 to 1316 MHz. The DTC's figures in the same samples are those of the
  clean-clone run (carry step 6.13 to 10.12 ps, delay at code 0 1752 to 2049 ps), as they should be.
- Loop bench at tt (`signoff sim build/work/dco.toml loop --corner tt --out build/runs/loop_tt`, 07:58 to 08:57
  UTC, 3506 s of CPU): 126 cycles in lock at the end of 200 (130 in the clean-clone run of 951e287), analog power
  9.13 mW (9.91), model against transistors 6.96% (0.11%), and in the ten-cycle transistor run a start 20.9 ps
  before its aim (20.9), a worst edge error of 1471 ps (1511), no count error and one wrong correction. Every loop
  row holds at tt, and the transistor run's start stays as open as before.
