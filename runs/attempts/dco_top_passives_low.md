# DCO top at ss with the passives low

At ss, 1.71 V, 125 C with the passives low the fastest code of the design of 065b43a ran at 997 to 999 MHz against
the specification's 1000 MHz. These are the scratch runs that chose the repair. The kept DCO bench and `make
crossings` confirmed the chosen design afterwards (doc/notes/dco-top-passives-low.md).

## How the runs were made

Each variant is a copy of the netlists that `make netlists` wrote on 065b43a for bias, dco_stage, dco_band_bit,
dco_dac_unit and dco_output, edited with sed, with spice/dco.spice unchanged. Two scratch decks ran on it. The first
is bench/decks/dco_bias.sp without the idle DTC on vbp_dtc, run for 1.5 us. The second is bench/decks/dco_drift.sp
without the idle DTC, started from the first's node voltages 0.5 ns before its last reference edge, with the band
and fine lines held at one code and a 12.5 ps step. The header of each corner was written as signoff writes it,
from the kit's combined models. A frequency is the mean over the rising edges from 20 to 30 ns after the start,
which runs 0.1 to 0.2% above the settled value of the same run. All runs were made on 2026-12-22 between 04:33 and
05:10 UTC, while the crossings run of fd16d0f shared the machine, so no CPU figure is given.

## The committed design against the cap corner and the supply

| Corner | Band 31, fine 255 (MHz) | Band 0, fine 0 (MHz) | Supply current at the top code (mA) |
|---|---|---|---|
| tt | 1268.8 | 625.3 | 2.19 |
| ss (passives high) | 1097.7 | 516.3 | 2.06 |
| ss, passives low | 999.8 | 570.6 | 1.79 |
| ss, passives low, at 1.80 V | 1063.3 | 610.4 | 1.98 |
| ff (passives low) | 1429.0 | 743.8 | 2.23 |
| ff, passives high | 1638.4 | 699.1 | 2.71 |
| ff at 1.80 V | 1342.8 | 693.2 | 2.02 |

The cap corner moves the top by 9.8% at ss and the bottom by 6.4% at ff, in opposite senses. The reference's
charge per cycle is the plate times vdd less the diode's voltage, so the supply moves the current too: 5% of supply
moves both ends by about 6.5%. The two ends that bind are the top at ss and 1.71 V with the passives low and the
bottom at ff and 1.89 V with the passives low, where their ratio is 1.344 against the 1.382 that 1000 MHz and 800
MHz with 5% to spare at each end ask for.

## Variants

| Variant | Change | Band 31, fine 255 at ss, passives low (MHz) | Band 0, fine 0 at ff (MHz) | Ratio |
|---|---|---|---|---|
| base | none | 999.8 | 743.8 | 1.344 |
| x05 | DCO reference plate 6.81 um square (half the MIM) beside an nfet_01v8 gate of 3.9 by 3 um | 1006.2 | 758.2 | 1.327 |
| pd16 | ring pull-downs 20 to 16 um, nfet keepers 5 to 4 um | 1025.2 | 752.0 | 1.363 |
| pu32 | ring pull-ups 40 to 32 um, pfet keepers 10 to 8 um | 1077.4 | 764.6 | 1.409 |
| pu28 | ring pull-ups 40 to 28 um, pfet keepers 10 to 7 um | 1118.0 | 771.0 | 1.450 |
| pu32u168 | pu32 with the band unit 1.6 to 1.68 um square | 1076.8 | 730.3 | 1.474 |

x05 tries a reference that follows the MIM corner only in part. It gains 0.6% at
the top and loses 1.9% at the bottom, because the slowest band's load is about half MIM and the full law is what
holds it across the cap corner. The ring's transistor load is what the law can't follow, so the repair takes it off
the fastest band. pu32 lifts the top by 7.8% and the bottom by 2.8%, and the larger unit of pu32u168 takes the
bottom down by 4.5% while the top moves by 0.05%. pu28 gains more at the top, but it would bring the fastest band at
tt to about 1.42 GHz and at ff to about 1.58 GHz, past the 1.4 GHz at which the divider bench tests tt.

The keeper fault's patch on pu32u168 (keepers 16 and 10 um) gives 937.2 MHz at ss and 856.4 MHz at ss with the
passives low, so the fault still fails the highest-frequency row at ss.

## Band sweeps of pu32u168 and pu28u172

The kept DCO bench (`LAITRO_BLOCKS=dco signoff sim build/work/NAME.toml blocks --corner CORNER` on worktrees of
065b43a with the variant's schematics) ran the band sweeps before the runs were stopped in their dynamics runs.
pu28u172 is pu28 with a 1.72 um unit. The figures come from each run's dco_table.csv through the functions of
bench/dco.py.

| Variant | Corner | Lowest (MHz) | Highest (MHz) | Overlap (band) | Fine to step, in band | Gain (MHz/LSB) |
|---|---|---|---|---|---|---|
| pu32u168 | ss | 501.7 | 1176.3 | 0.572 | 2.43 | 0.329 |
| pu32u168 | ff | 730.4 | 1530.0 | 0.764 | 5.56 | 0.486 |
| pu32u168 | ss, passives low | 565.0 | 1073.5 | 0.726 | 3.57 | 0.343 |
| pu28u172 | ff | 717.9 | 1584.2 | 0.735 | 5.22 | 0.485 |
| pu28u172 | ss, passives low | 557.9 | 1112.6 | 0.691 | 3.17 | 0.337 |

pu32u168 went into the design. Its bench at ff with the passives high stopped because the fastest band, 1750.9 MHz,
outran the sweep's 12.5 ps step, which the bench now handles by running that sweep again at a finer step.
