# MIM arrays that moved as one unit in a mismatch run

Schematics xschem/dtc.sch, xschem/bias.sch and xschem/dco_band_bit.sch with spice/dco.spice; bench `mismatch`.

The kit's models divide a device's mismatch by the square root of its `mult` parameter, while the kit's xschem
symbol for `cap_mim_m3_1` writes only `MF` and `m`. Every MIM array, such as the DTC's 128-unit bit 7, was therefore
simulated as a single unit scaled by 128, with the spread of one unit. The same held for the DCO's band bits and fine
DAC units, which `spice/dco.spice` instances with `m` of up to 16, because a subcircuit instance with `m` shares one
draw among its copies. In the clean-clone run of 8db0176, mismatch sample 1 read a 14.6 ps step at the 127 to 128
carry of the DTC, close to the 15 ps limit, where each unit's own mismatch gives about half of it.

## Fix

The netlist rule of the Makefile now runs `bench/netlist_mult.py` on every netlist that xschem writes. It gives
every kit device `mult` equal to its `m`. The DCO's band bit and DAC unit get a parameter `units` (default 1), which
`spice/dco.spice` sets equal to the instance's `m`, and their devices take `mult = m * units`. Every one of the 31
thermometer units and 3 binary units remains its own instance with its own draw, and each now has the spread of 8
(or 1, 2 and 4) devices in parallel, as drawn. The capacitance and the currents do not change, because the models
use `mult` for the mismatch alone. `tests/test_netlist_mult.py` checks that every MIM line of the netlists, the
hand-written levels and the bench decks carries `mult` equal to `m`; the bias deck's stand-in for the DTC's hold
capacitor has none and is a listed miss there.

## Result

`signoff sim signoff/laitro.toml mismatch --corner tt --samples 2 -j 1` on 21 December 2026 (run folder
`build/signoff/mismatch_mult2`), on the schematics of the clean-clone run of 8db0176:

| Figure | Sample 1 | Sample 2 | Limit |
|---|---|---|---|
| largest DTC carry step (ps) | 7.37 | 7.03 | at most 15 |
| DTC delay at code 0 (ps) | 1791 | 1817 | |
| least band overlap (band) | 0.738 | 0.737 | at least 1/3 |
| CPU of the sample (s) | 321 | 318 | |

Samples 3 to 5 were not run. The CPU figures were taken while other simulations shared the machine.
