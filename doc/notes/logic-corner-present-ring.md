# Logic cases on the present DCO ring

Files: `tests/cases/logic_corner_tt.txt` (`make logic-corner`), `bench/logic.py`, `rtl/`, `model/laitro_model.sv`.

The logic bench's tt corner file had been written on 68889d5, before the DCO's pull-ups were narrowed (note "DCO:
top short of 1.0 GHz at ss with the passives low"), so the logic bench kept judging the logic on the old ring's band
table. We rewrote it with `make logic-corner` on 6b048d7. Near 1 GHz the present ring's band step is 24.7 MHz
against a fine range of 104 MHz, where the old one had 22.1 against 105, and the preset table now puts 9.95 in band
22 at fine code 106 instead of band 23.

On the new file the logic bench (`signoff sim signoff/laitro.toml logic --corner tt`, 22 December 2026) misses four
of its 21 cases, where the old file missed one:

| Case | Old file | New file |
|---|---|---|
| `band_sweep` at 9.70 | locks at 7.68 us | locks at 10.35 us, against 10 |
| `k_high`, seed 5 | k 1.30% off at first lock | k 2.52% off, against 2% |
| `preset_bands_low` | locks at 8.92 us | locks at 11.04 us |
| `preset_bands_high` | locks at 7.18 us | the model stops at cycle 666 |

In `preset_bands_high` the search starts in band 24, passes through 23, 21 and 22, and settles in band 21 at fine
code 168, one band below the table's preset and also a valid code for 9.95. The model then stops on its residue
assertion, where the DTC code wraps from 115 to 1 at a ratio change (a code step of -114 against -64.5 +- 20.7
predicted by its fit). We have not traced whether the logic or the model's check is wrong there.

`python3 -m bench.logic sweep` on the new file missed 7 of its 511 runs: three starts two bands off at 9.95 stop the
model in the same way, and four k presets at 9.95 declare first lock with k 2.40 to 3.19% off. All 224 cold starts
lock within 9.77 us, and the DCO steps, leads and writes pass. `python3 -m bench.logic corners` on the corner files
of the clean-clone CI run of 45f4e90 misses the two preset-band cases at tt and the -4% DCO step at ss, which never
locks again, and passes every case at ff.

The DTC curve check also reads this file. With the new file on 6b048d7 the clean check still gave -36.6 dBc, and the
patched copy gave fractional tones of -23.9 to -25.9 dBc before a spur run at 8.0156 stopped the model, so the
fault is still caught.

Fix: not made yet. The cases stay in the bench as listed misses (`laitro:spec:logic_bench`, `logic_slip_cases`,
`logic_sweep_tt` in `signoff/pending`).
