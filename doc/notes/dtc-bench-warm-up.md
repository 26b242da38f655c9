# DTC bench: warm-up before the memory figure

Testbench bench/dtc.py with bench/decks/dtc.sp.

Every DTC sequence (the sweep of the DTC bench and the carry sequence of the mismatch bench) runs after 29 periods of code 0 that the bench drops (WARM_UP). The sequence itself still begins with three periods of code 0, then 255 and 0, and the memory figure is still code 0 right after 255 less code 0 two periods earlier. The bench prints the drift of code 0 over the three lead-in periods as dtc_lead_drift_ps, and fails when it exceeds 0.2 ps (LEAD_DRIFT), a tenth of the memory limit, because the memory figure would then read the bench's own drift.

## Why

The sweep starts from the bias nodes of the settling run, set by `.ic`, and every other node starts from the operating point. Code 0 then dips by 5 to 8 ps over the first four to seven periods and recovers over the next 30 or so, and vbias moves with it (by 0.7 mV over the first six periods at ss). Without the warm-up the memory figure fell in the steepest part of that dip.

We separated the two at each corner with two runs from the bias nodes of the whole-bench settling run, on the bench's own deck and 5 ps step. One run had the bench's lead-in (three periods of code 0, then 255, then 36 of code 0) and the other 40 periods of code 0. The two agree exactly up to the 255, so their difference at a later period is what the 255 alone leaves behind:

| Figure (ps) | tt | ss | ff |
|---|---|---|---|
| memory figure without the warm-up, code 0 at period 4 less period 2 | −1.81 | −1.96 | −1.48 |
| code 0 at period 4 after 255 less code 0 at period 4 without it | −0.25 | −0.40 | −0.20 |
| the same at period 5 | −0.15 | −0.27 | −0.08 |
| code 0 without 255, period 4 less period 2 | −1.56 | −1.56 | −1.28 |
| code 0 without 255, period 39 less its lowest | +4.53 | +2.33 | +6.36 |
| code 0 without 255, period 31 less period 29 | +0.03 | +0.09 | −0.07 |

So about four fifths of the old figure was the bench's drift. The memory itself is −0.2 to −0.4 ps and falls below 0.03 ps within six periods.

The drift reached into the curve as well. Codes 1 to 10 were swept in periods 5 to 14, while code 0 still moved by up to 0.66 ps a period, and at ff code 1 came out 1.00 LSB below the line through the codes in use (1.004 LSB against the limit of 1). The separation runs were scratch runs of a script that calls the bench's own functions. They, and the runs before and after the change, are recorded in the record "dtc_t0: attempts on the DTC schematic", sections Memory against the bench's drift and Whole bench with the warm-up.

## Results

| Figure | tt | ss | ff |
|---|---|---|---|
| memory figure without the warm-up (ps) | −1.813 | −1.963 | −1.482 |
| memory figure with the warm-up (ps) | −0.157 | −0.352 | −0.190 |
| drift of code 0 over the lead-in, dtc_lead_drift_ps (ps) | +0.031 | +0.091 | −0.073 |
| INL over the codes in use without the warm-up (LSB) | 0.662 | 0.337 | 1.004 |
| INL over the codes in use with the warm-up (LSB) | 0.163 | 0.155 | 0.213 |
| largest step without the warm-up (ps) | 8.79 | 9.83 | 7.55 |
| largest step with the warm-up (ps) | 7.06 | 8.00 | 6.57 |
| sweep, accepted time points with the warm-up | 113143 | 113937 | 113195 |

Both columns come from the DTC bench through signoff on 21 December 2026, on commit 79536b0 with the DTC change of runs/attempts/dtc_attempt1.diff. The runs without the warm-up are `LAITRO_BLOCKS=dtc signoff sim build/work/dtcadopt.toml blocks --corner C` (01:50 to 02:07 UTC). With the warm-up, tt is the clean `make dtc-curve-check` (02:22 to 02:32 UTC) and ss and ff the same signoff command (02:22 to 02:46 UTC). The largest step used to be the step from code 0 to code 1, which held two periods of drift.

The warm-up adds 29 periods to each sweep and to each mismatch sample, about 16% more time points in the sweep (113143 against 97452 at tt).
