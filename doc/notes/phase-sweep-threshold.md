# Detector threshold as the loop drives it

Testbench bench/phase_sweep.py with bench/decks/phase_sweep.sp; bench `blocks`.

The BBPD bench drives the detector's data input through a copy of the reference buffer, whose edge is faster than
the one that the DTC's sense inverter and latch give in the loop. Its threshold (−1.8, +4.1 and −6.4 ps at tt, ss
and ff in the clean-clone run of 8db0176) was therefore far from the lock point that the loop's settling run shows
(−18.8, −15.6 and −19.6 ps), and the model read the BBPD bench's figure.

The phase sweep already drives the BBPD from the DTC, through the reference buffer and bias cell, so it now takes the
threshold itself. After its two passes it makes a fine pass of points 3 ps apart around the lock point, outward in
turn, aimed with the first pass's placement errors near zero, at the 20 ps step of the transistor runs. The
threshold is midway between the latest rise read as early and the earliest read as late, and a sweep in which these
overlap, or whose decisions never turn, fails. The sweep's guard, inside which a decision is not counted wrong
whichever way it falls, is now the threshold's distance from zero plus 3 ps of placement error, in place of a fixed
15 ps. The points go to `phase_sweep_fine/phase_sweep_fine.csv`. The phase sweep deck carries the analog top's wire
estimates on dtc_out, trip and vbp_dtc, because with the estimates in the analog top the loop's lock point moved
by about 12 ps at tt.

| Figure, tt | Without wire estimates | With them |
|---|---|---|
| `phase_sweep_threshold_ps` | −19.17 (blocks1_tt) | −28.71 (blocks2_tt) |
| `phase_sweep_guard_ps` | 22.17 | 31.71 |
| `loop_detector_lock_point_ps` | −18.50 (loop1_tt) | −30.25 (loop2_tt) |
| phase sweep CPU (s) | 137 | 168 |

The runs are `LAITRO_BLOCKS=phase_sweep signoff sim signoff/laitro.toml blocks --corner tt --out
build/signoff/blocksN_tt` and `signoff sim signoff/laitro.toml loop --corner tt --out build/signoff/loopN_tt` of
21 December 2026, on a shared machine. Both phase sweeps had a fine pass of twelve points from −34 to −1 ps. It now
has fourteen from −43 to −4 ps, so that a threshold some 10 ps either side of tt's still turns inside it. The
threshold lies within 0.7 and 1.5 ps of the loop's lock point.

With the fourteen-point pass and the wire estimates the threshold read −30.34 ps at ff (blocks4_ff) and −30.88 ps
at ss (blocks6_ss), with no wrong decision and guards of 33.3 and 33.9 ps. At ss a first run (blocks5_ss) failed
because a rise at −30.6 ps read early and one at −31.2 ps late, so a threshold may now sit inside an overlap of up to
2 ps. The loop's lock point with the wire estimates has been measured at tt alone, so the 3 ps agreement at ss and
ff is not yet shown. The model still reads
the BBPD bench's threshold from `bbpd/bbpd.txt`; it should read the phase sweep's, which takes a change to the
model's corner writer.
