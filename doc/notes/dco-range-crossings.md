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
fixed current by 1.4 times (31 header devices a stage instead of 22) and made the band unit 1.8 um square.

We compared the options in scratch runs before building one. At constant current the low-Vt ring's band centres
spread much less over the corners and crossings than the regular one's, and the switched-capacitor law kept
every corner inside the range. A coarse current range set at start-up would also have worked, but it needs two
more ports on the DCO and a step in the band search, so we kept the ports.

## Results

DCO bench, `LAITRO_BLOCKS=dco signoff sim build/work/dco.toml blocks --corner CORNER` (the crossings come from
bench/crossings.toml through `make work-config`), one run each. The limits with 5% to spare are 760 MHz at the
bottom and 1050 MHz at the top.

| Corner | Lowest (MHz) | Highest (MHz) | Least overlap (band) | Least fine to step, in band | Gain near 1 GHz (MHz per LSB) |
|---|---|---|---|---|---|
| tt | 646.6 | 1381 | 0.718 | 4.33 | 0.426 |
| ss | 537.9 | 1204 | 0.619 | 2.84 | 0.350 |
| ff | 774.8 | 1559 | 0.788 | 6.32 | 0.491 |
| ss, -40 C, 1.71 V, passives high | 505.7 | 1296 | 0.648 | 3.09 | 0.462 |
| ff, 125 C, 1.71 V, passives low | 646.2 | 1189 | 0.808 | 5.33 | 0.443 |
| tt, passives high | 614.7 | 1459 | 0.641 | 3.58 | 0.415 |
| tt, passives low | 671.4 | 1298 | 0.783 | 5.17 | 0.441 |

Every corner and crossing covers 0.8 to 1.0 GHz with more than a third of a band of overlap. All but ff also
keep 5% to spare at both ends. At ff (-40 C, 1.89 V, passives low) the lowest frequency is 775 MHz, which is
inside 800 MHz but 15 MHz short of the 760 MHz target. A larger band unit would lower it, but it would also
shrink the in-band fine range at ss (2.84 band steps against the plan's 2.6), so we left it for the next pass.

The ff corner is itself the crossing of fast, cold, high supply and low passives, so no crossing run is needed
for this figure. In scratch runs (runs/attempts/dco_range_margin.md) a 1.86 um unit took the bottom at ff to 751
MHz and the in-band fine range at ss to 2.59 steps, which confirms the trade. Cutting the fixed current, the fine
current and the unit together, with half-width band switches, gave 740 MHz at ff and kept every other DCO figure
except the gain at ss (see the DCO note, Range margin and power).

![DCO band tables at every corner and crossing](../plots/dco_tuning.png)

The plot shows each band's span from fine 0 to 255, with fine 128 as a line, from the dco_table.csv of each run
above, drawn by `doc/plots/dco_tuning.py OUT.png CORNER=CSV ...`.
