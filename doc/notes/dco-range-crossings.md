xschem/bias.sch, xschem/dco_stage.sch, xschem/dco_band_bit.sch; testbench bench/dco.py (decks dco_bias, dco_bands)

# DCO range lost at the crossings

## Symptom

The first cut covered 0.8 to 1.0 GHz at tt, ss and ff but not at the crossings. At ss, -40 C, 1.71 V with
passives high the fastest code reached only 811 to 833 MHz, and at ff, 125 C, 1.71 V with passives low the
slowest code ran at 946 MHz.

## Cause

Two effects added up. The constant-gm reference gives a current near 1/(mobility R^2), which is flat only where
the mobility and resistor corners cancel (ss hot, ff cold). At the crossings they add, so the current fell at
slow and cold and rose at fast and hot. The ring made it worse. With a regular-Vt pull-up at minimum length it
slows down sharply at -40 C, because vtop can rise only about 1.2 V before the headers leave saturation.

In scratch runs (not kept) we fed the first-cut ring from an ideal constant current at every corner and
crossing. That alone came close to the range, so the reference needed no special law, only one without the
resistor and mobility terms. The DTC's switched-capacitor reference has neither, but its 1.5 um units move by
about a fifth at the cap corners, and the fastest band has no MIM switched in, so it would carry that whole swing
into the top band (P4).

## Fix

The bias cell now has a second switched-capacitor reference for the DCO. It is one 9.7 um MIM plate, whose
relative capacitance moves about half as much as a small unit's at the cap corners because the edge term is
small, dumped into a low-Vt NMOS diode. About half of the slowest band's load is MIM in 1.8 um units, so the plate
follows the ring's own cap corner at the bottom of the range and costs the top band only part of it. The low-Vt
diode keeps vdd minus the diode voltage from moving much with process and temperature. The constant-gm core and
its start-up are gone. The DTC's reference is untouched.

The ring's pull-ups are now pfet_01v8_lvt at its least length (0.35 um). The low threshold takes most of the
cold slowdown away, so the ring's speed moves much less with temperature. To get the range back we raised the
fixed current by 1.4 times (31 header devices a stage instead of 22) and made the band unit 1.8 um square. That
left the bottom at ff short of its margin and the power over budget, and the ring was later scaled down to 25
headers a stage with a 1.6 um unit (see the DCO note, Range margin and power). The results below are for that ring.

We compared the options in scratch runs before building one. At constant current the low-Vt ring's band centres
spread much less over the corners and crossings than the regular one's, and the switched-capacitor law kept
every corner inside the range. A coarse current range set at start-up would also have worked, but it needs two
more ports on the DCO and a step in the band search, so we kept the ports.

## Results

DCO bench, `LAITRO_BLOCKS=dco,bias signoff sim build/work/dco.toml blocks --corner CORNER` for tt, ss and ff, and
`python3 -m bench.crossings --blocks dco,bias` for the crossings (doc/crossings.md), one run each on 2026-12-21
between 06:55 and 07:36 UTC. The limits with 5% to spare are 760 MHz at the bottom and 1050 MHz at the top.

| Corner | Lowest (MHz) | Highest (MHz) | Least overlap (band) | Least fine to step, in band | Gain near 1 GHz (MHz per LSB) |
|---|---|---|---|---|---|
| tt | 624.5 | 1262 | 0.737 | 4.25 | 0.405 |
| ss | 524.6 | 1108 | 0.645 | 2.75 | 0.331 |
| ff | 740.5 | 1417 | 0.811 | 6.56 | 0.489 |
| ss, -40 C, 1.71 V, passives high | 490.0 | 1194 | 0.668 | 3.03 | 0.444 |
| ff, 125 C, 1.71 V, passives low | 615.5 | 1069 | 0.819 | 5.44 | 0.405 |
| tt, passives high | 597.4 | 1337 | 0.669 | 3.57 | 0.404 |
| tt, passives low | 643.6 | 1182 | 0.797 | 5.15 | 0.419 |

Every corner and crossing in the table covers 0.8 to 1.0 GHz with 5% to spare at both ends and more than a third of
a band of overlap. The bottom at ff, which is itself the crossing of fast, cold, high supply and low passives, is
740.5 MHz. The start error stays within 0.151% and the fine-step error within 1.55% at every crossing of the table.
The table leaves out ss, 125 C, 1.71 V with the passives low, where this ring's fastest code ran at 997.1 MHz
(`make crossings` on 2a09c4b) and that of the present ring reaches 1073 MHz (note "DCO: top short of 1.0 GHz at ss
with the passives low").

![DCO band tables of the present ring](../plots/dco_tuning.png)

The plot shows each band's span from fine 0 to 255, with fine 128 as a line, drawn by `doc/plots/dco_tuning.py
OUT.png CORNER=CSV ...` from the dco_table.csv of each run. It shows the present ring at tt, ss and ff from the
clean-clone CI run of 45f4e90 and at the two crossings of the passives against the transistors from `make crossings`
(`--blocks dco`) on the same circuits, not the crossings of the table.
