xschem/dco_stage.sch, xschem/dco_band_bit.sch; testbenches bench/dco.py, bench/crossings.py

# DCO: top short of 1.0 GHz at ss with the passives low

## Symptom

At ss, 1.71 V, 125 C with the resistors and capacitors at their low corner, the fastest code (band 31, fine 255)
ran at 997.1 MHz in the band sweep, against the specification's 1000 MHz (`make crossings` on 2a09c4b, DCO of
065b43a). Channels above about 9.97 could not be reached there. The CI corners tie the passives to the
transistors, and ss comes with the passives high, which gives the DCO's reference its most current (1095 MHz at
ss). Our crossings crossed the passives only at tt, so no run saw it.

## Cause

The DCO's fixed current comes from the switched-capacitor reference on the bias cell's 9.7 um MIM plate, so it
falls with the cap corner. The fastest band switches no MIM in, and its load is mostly the gates of the ring's
pull-ups, which don't fall with it. The reference's charge per cycle is also the plate times vdd less its diode's
voltage, so 1.71 V takes the current down further. In scratch runs (runs/attempts/dco_top_passives_low.md) the cap
corner moved the top code at ss by 9.8% and 5% of supply moved it by about 6.5%.

The cap law is still the right one for the other end. The slowest band's load is about half MIM, and the bottom
at ff (1.89 V, -40 C, passives low) is the end that binds there. A reference that follows the MIM only in part gained
0.6% at the top at ss and cost 1.9% at the bottom at ff, so we kept it.

## Fix

We took load off the fastest band instead. The ring's pull-ups go from W = 40 to 32 um, with the pfet keepers from
10 to 8 um so that they stay a quarter of the inverters. That lifts the top code by about 8% and the bottom by 3%.
The band unit goes from 1.6 to 1.68 um square (6.7 fF at tt), which takes the bottom down by 4.5% and leaves the top
where it was, since the fastest band has every unit switched out. The fixed current, the fine DAC and the power are
unchanged. A pull-up of 28 um would have gained 4% more at the top, but it takes the fastest band at tt past the
1.4 GHz at which the divider bench tests it.

The larger reach at the top costs the band step. At ss the least overlap falls from 0.645 to 0.572 band, and the fine
range of the bands serving 0.8 to 1.0 GHz from 2.75 to 2.43 band steps against the plan's 2.6.

## The bench at the new crossings

The DCO bench stopped at three of the crossings on the way:
- at ss with the passives low, no band reached 1.0 GHz, so it found no code for its gain, start and drift runs. Those
  runs now take the code nearest 1.0 GHz that the DCO reaches, and the range rows report the miss;
- at ff with the passives high, the fastest band (1632.8 MHz, 1750.9 MHz after the fix) held fewer than 50 steps of
  12.5 ps a cycle. That sweep now runs again at the step its fastest band needs with 2% to spare. On the old ring
  that second run, at 12.0 ps, stopped on a time step too small at 122.95 ns; on the present ring it runs at 11.1 ps;
- at ss, -40 C with the passives high, the slowest band, now near 470 MHz, held one rising edge in its 3.8 ns window.
  A band like that now takes its period from two falling edges.

## Results

DCO bench, `LAITRO_BLOCKS=dco,bias,noise_budget signoff sim signoff/laitro.toml blocks --corner CORNER` for tt, ss
and ff on e2203d2 (2026-12-22, 05:18 to 06:40 UTC), and `make crossings` on e2203d2 for the crossings, ss and -40 C
on 09f5d3c (doc/crossings.md). These are schematic figures, from runs that shared the machine.

| Corner | Lowest (MHz) | Highest (MHz) | Least overlap (band) | Fine to step, in band | Gain near 1 GHz (MHz per LSB) | Power near 1 GHz (mW) |
|---|---|---|---|---|---|---|
| tt | 610.1 | 1360 | 0.678 | 3.74 | 0.408 | 3.87 |
| ss | 501.7 | 1176 | 0.572 | 2.43 | 0.329 | 3.50 |
| ff | 730.4 | 1530 | 0.764 | 5.56 | 0.486 | 4.10 |
| ss, -40 C, 1.71 V, passives high | 465.6 | 1262 | 0.603 | 2.66 | 0.458 | 3.15 |
| ff, 125 C, 1.71 V, passives low | 615.5 | 1166 | 0.771 | 4.48 | 0.402 | 3.36 |
| tt, passives high | 576.7 | 1435 | 0.599 | 3.08 | 0.402 | 4.18 |
| tt, passives low | 635.8 | 1276 | 0.747 | 4.40 | 0.418 | 3.53 |
| ss, 125 C, 1.71 V, passives low | 565.0 | 1073 | 0.725 | 3.57 | 0.343 | 3.06 |
| ff, -40 C, 1.89 V, passives high | 672.9 | 1751 | 0.621 | 4.01 | 0.455 | 4.93 |

The fastest code at ss with the passives low now runs at 1073 MHz, 7.3% over the specification's 1000 MHz and
2.2% over the 1050 MHz that the plan's 5% asks for, and it is the lowest top of every corner and crossing. The
highest bottom is 730.4 MHz at ff. The start error (0.22% at tt and ss, 0.23% at ff) and the DCO's phase noise at 1
MHz (-81.1 dBc/Hz at tt, -81.0 before) stay where they were. The keeper fault's check (`make dco-fastest-check`
on a copy of e2203d2 with the fault's patch) still catches its fault at ss, at 943.5 MHz.

The larger lever is left. A reference whose charge does not follow vdd would give both binding ends about 6% back
(the top at ss and 1.71 V, the bottom at ff and 1.89 V), but it needs a supply-independent voltage in the bias cell,
and that is a new circuit on the path that sets the DCO's phase noise.
