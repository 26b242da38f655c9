# DTC curve fault

Check bench/dtc_curve_check.py (`make dtc-curve-check`), fault tests/faults/dtc_top_plate_pullup.patch.

The loop model's rows (worst spur, LMS gain error, lock time) see the DTC only through its measured curve, and only the blocks bench carries them. A fault on those rows would rerun the whole blocks bench at every corner, so the DTC curve fault has a check of its own instead. The check runs the DTC bench alone at tt through signoff on the project's netlist (`LAITRO_BLOCKS=dtc signoff sim` on a copy of signoff/laitro.toml named laitro_dtc_curve, run folder build/dtc_curve_check/sim). It then writes the committed tt corner file of the logic bench, tests/cases/logic_corner_tt.txt, with the measured curve in place of its DTC lines, and runs the model's spur channels on it (`spur_figures` in bench/model.py). It prints the worst spur and fails with a line that begins `FAIL: the worst fractional spur` when that spur is over the specification's limit, which it reads from signoff/laitro.limits.toml. A DTC bench or model run that stops is no verdict: the check then exits with 2 and prints no failing line.

The fault is a slip in the plate drivers. M74, the pull-up of the top bit's plate driver, is drawn at W = 10 um instead of 64 um. plate7 then rises more slowly, and the codes from 128 up come late, the more so the higher the code. The DTC's own rows on range and largest step still pass, so the fault shows only through the loop:

| Figure | Clean | Fault |
|---|---|---|
| range, code 0 to 255 (ps) | 1500 | 1400 |
| largest step (ps) | 8.64 | 8.63 |
| largest step against the slope (ps) | 0 | 4.96 |
| INL over the codes in use (LSB) | 1.17 | 11.3 |
| worst spur, tt corner file of the logic bench (dBc) | -40.3 | -23.5 |
| CPU of the check, check_cpu_s (s) | 602 | 526 |

The figures come from `make dtc-curve-check` on copies of the project at commit 9b04b77 with the files of this change, one clean and one with the patch applied and its netlist remade, on 20 December 2026. Under signoff the check runs on a clean copy and on the patched one, so the fault costs about twice its CPU.

The width was chosen in short runs of a few codes, made while choosing the fault and not kept. W = 12.8 um bent the curve less, and W = 8 um made code 128 come later than code 124, a step against the slope over four codes, on which the model stops, so that fault would only crash the model.
