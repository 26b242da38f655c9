# DTC short of range at ff, 125 C, 1.71 V

Schematic `xschem/dtc.sch`; run `python3 -m bench.crossings --blocks dtc,divider` on commit 06cf454 (2026-12-20),
table in `doc/crossings.md`.

At the hot fast crossing the DTC's LSB falls to 5.87 ps, so the ramp from code 0 takes 1481 ps instead of the
1560 ps that the top code's start share needs, and the range is 1256 ps against the specification's 1300 ps. The
top code in use climbs to 212, where the plates' edge overlaps the sense inverter's transition, and the INL over
the codes in use reads 12.6 LSB. At tt, ss and ff themselves the range is 1413 to 1575 ps.

The LSB is set by the DTC's unit against the bias cell's switched-capacitor reference. The bias bench at the same
crossing gives a DTC current of 1996 uA, close to the 2023 uA at tt with passives low, so the current alone does not
explain the short ramp, and the threshold and the unit's corner at 125 C have not been examined yet. The DTC change kept in `runs/attempts/dtc_attempt1.diff` (a fixed ramp capacitor of large plates, which tracks the
reference's corner) brought the ramp at ff, 125 C to 1532 ps in a scratch run, still 28 ps short. The item stands
in `signoff/pending` under `crossings`.

The change of the note "DTC: slow at ss, −40 °C and short at ff, 125 °C" (a reference that holds its current at −40 °C and a sense that trips near vdd less a pfet threshold) brings the ramp at this crossing to 1716 ps, with the top code in use starting at 0.73 of it and the delay at code 0 at 1970 ps (`python3 -m bench.crossings --blocks dtc` on 2a75d0b with that change, 21 December 2026).
