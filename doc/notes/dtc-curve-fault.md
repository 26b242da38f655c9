# DTC curve fault

Check bench/dtc_curve_check.py (`make dtc-curve-check`), fault tests/faults/dtc_top_plate_pullup.patch.

The loop model's rows (worst spur, LMS gain error, lock time) see the DTC only through its measured curve, and only the blocks bench carries them. A fault on those rows would rerun the whole blocks bench at every corner, so the DTC curve fault has a check of its own instead. The check runs the DTC bench alone at tt through signoff on the project's netlist (`LAITRO_BLOCKS=dtc signoff sim` on a copy of signoff/laitro.toml named laitro_dtc_curve, run folder build/dtc_curve_check/sim). It then writes the committed tt corner file of the logic bench, tests/cases/logic_corner_tt.txt, with the measured curve in place of its DTC lines, and runs the model's spur channels on it (`spur_figures` in bench/model.py). It prints the worst spur and fails with a line that begins `FAIL: the worst fractional spur` when that spur is over the specification's limit, which it reads from signoff/laitro.limits.toml. A DTC bench or model run that stops is no verdict: the check then exits with 2 and prints no failing line.

The fault is a slip in the plate drivers. M74, the pull-up of the top bit's plate driver, is drawn at W = 10 um instead of 128 um. plate7 then rises more slowly, and the codes from 128 up come late, most of all in the upper quarter. The DTC's own rows on range and largest step still pass, so the fault shows only through the loop:

| Figure | Clean | Fault |
|---|---|---|
| range, code 0 to 255 (ps) | 1525 | 1410 |
| largest step (ps) | 7.06 | 7.06 |
| largest step against the slope (ps) | 0 | 0 |
| INL over the codes in use (LSB) | 0.16 | 10.98 |
| worst spur, tt corner file of the logic bench (dBc) | −41.7 | −23.2 |
| CPU of the check, check_cpu_s (s) | 564 | 628 |

The figures come from `make dtc-curve-check` on 21 December 2026, clean in the worktree at commit 79536b0 with the DTC change of runs/attempts/dtc_attempt1.diff and the bench's warm-up (see the note "DTC bench: warm-up before the memory figure"), and with the fault on a copy of the same files with the patch applied and its netlist remade (`make -B build/netlist/dtc.spice`). The two ran at the same time, from 02:22 to 02:33 UTC. The clean check ends with "The worst fractional spur with the measured DTC curve is -41.7 dBc, within -30 dBc" and exits with 0, the patched one with "FAIL: the worst fractional spur with the measured DTC curve is -23.2 dBc, over the specification's -30 dBc". Under signoff the check runs on a clean copy and on the patched one, so the fault costs about twice its CPU.

The first version of this fault drew M74 at 10 um instead of 64 um, on the schematic before the plate pfets were doubled. For the present schematic the width was chosen in short scratch runs at tt, each of 22 codes after 30 periods of code 0, on the netlist of the whole-bench run with M74 changed, which are recorded in the record "dtc_t0: attempts on the DTC schematic". At 12.8 um code 128 came 12.6 ps early and the step from code 127 to 128 grew to 19.4 ps, which the DTC's step row would catch as well. At 10 um the codes from 128 up came 0.9 to 162 ps late, most near code 224, and the sampled codes kept falling. A step against the slope would only stop the model, as an 8 um pull-up did on the first version.

## On the drawn DTC

Since the DTC is drawn, the fault patches the layout script's top plate pull-up as well as the schematic, so the
patched copy still passes LVS. In the clean-clone CI run of f556c41 the patched curve gave fractional tones of -23.6
to -26.5 dBc on the first 14 spur runs, and then the model stopped on one of its assertions at 8.0156, seed 3. The
check took that stop for a run it could not finish and printed no verdict, so the fault counted as not caught. A
model stopped by its own assertions now fails the row, because a loop that breaks them on this curve has no spur
figure that could meet it, while any other error still leaves the check without a verdict. With that change,
`signoff run signoff/laitro.toml --only faults` on a clean clone caught the fault.


## The sweep in pieces

The check runs after the spec check, on a machine that is otherwise nearly idle, and signoff runs it twice. Its DTC
bench therefore sweeps the codes in four pieces side by side (`LAITRO_DTC_PIECES=4`), each from the same settled
bias, after the usual warm-up and lead-in, and with the code below its first so that every code follows the one
below it, as in the whole sweep. On 22 December 2026 at commit 4a0cb48 the clean check at tt took 6.3 minutes
(from 14:53 to 14:59 UTC, 812 s of DTC CPU) and gave a range of 1622.57 ps, against 1622.58 ps from the whole sweep
of the blocks bench at tt run beside it. The two curves differ by at most 1.14 ps (code 128, the first of the third
piece) and by -0.09 ps on average. The worst spur was -36.6 dBc, within -30 dBc. The patched check on a worktree of
the same commit gave a range of 1534.44 ps, fractional tones of -26.3 to -26.5 dBc, and then the model stopped on
one of its assertions at 8.0156, seed 3, so it failed with `FAIL: the worst fractional spur`.
