# Detector threshold as the loop drives it

Testbench bench/phase_sweep.py with bench/decks/phase_sweep.sp; bench `blocks`.

The BBPD bench drives the detector's data input through a copy of the reference buffer, whose edge is faster than
the one that the DTC's sense inverter and latch give in the loop. Its threshold (−1.8, +4.1 and −6.4 ps at tt, ss
and ff in the clean-clone run of 8db0176) was therefore far from the lock point that the loop's settling run shows
(−18.8, −15.6 and −19.6 ps), and the model read the BBPD bench's figure.

The phase sweep already drives the BBPD from the DTC, through the reference buffer and bias cell, so it now takes the
threshold itself. After its two passes it makes a fine pass of twelve points from 34 ps to 1 ps of lead, leads and
lags in turn, aimed with the first pass's placement errors near zero, at the 20 ps step of the transistor runs. The
threshold is midway between the latest rise read as early and the earliest read as late, and a sweep in which these
overlap fails. The sweep's guard, inside which a decision is not counted wrong whichever way it falls, is now the
threshold's distance from zero plus 3 ps of placement error, in place of a fixed 15 ps. The points go to
`phase_sweep_fine/phase_sweep_fine.csv`.

| Figure, tt | Value | Run |
|---|---|---|
| `phase_sweep_threshold_ps` | −19.17 | build/signoff/blocks1_tt |
| `phase_sweep_guard_ps` | 22.17 | build/signoff/blocks1_tt |
| `loop_detector_lock_point_ps` | −18.50 | build/signoff/loop1_tt |
| fine pass, CPU (s) | 36 | build/signoff/blocks1_tt |

The threshold lies 0.7 ps from the loop's lock point at tt (`LAITRO_BLOCKS=phase_sweep,divider signoff sim
signoff/laitro.toml blocks --corner tt` and `signoff sim signoff/laitro.toml loop --corner tt`, 21 December 2026).
ss and ff have not been run. The model still reads the BBPD bench's threshold from `bbpd/bbpd.txt`; it should read
the phase sweep's, which takes a change to the model's corner writer.
