xschem/dco_output.sch (XM23), xschem/bias.sch (XM17 to XM19); testbench bench/dco.py, bench/noise_budget.py

# DCO: a long gate-line diode does not copy the short headers

## Symptom

We first gave every mirror device of the DCO's bias path 16 times its gate area at the same W/L, L = 1 um going to
4 um: XM17, XM18 and XM19 in the bias cell, XM20 to XM23 in dco_output. In the blocks bench at tt
(`LAITRO_BLOCKS=dco,bias,noise_budget`, 2026-12-21, on commit 3f3edfe with runs/attempts/dco_noise_area16.diff)
the DCO ran far too fast and drew too much:

| Figure | clean-clone CI run of 8db0176 | 16 times the area |
|---|---|---|
| dco_fmin_mhz | 624.0 | 759.0 |
| dco_fmax_mhz | 1261 | 1502 |
| dco_power_mw | 3.85 | 4.90 |
| dco_start_error_pct | 0.088 | 0.194 |

## Cause

XM23 is the diode that the 75 ring headers (pfet_01v8, W = 6, L = 1) copy. At L = 4 its threshold is higher than
the headers', so it needs a larger gate-source voltage for the same current, and at that voltage every header
carried about 30% more than its share. The bias cell's PMOS diode XM19 showed the same at 8/4: vbp_dco fell from
0.25 to 0.18 V. The lengthened low-Vt pair XM17 and XM18 also moved vbn from 0.59 to 0.56 V (the DCO bench's bias
run), which raises the switched-capacitor current by about 3%. The extra 3.3 pF of XM23's gate on the
line slowed its recovery, so the start error came within 0.01 of its 0.2% limit.

## Fix

XM23 keeps the headers' own geometry (four devices of 6/1), so the headers copy it exactly. Only devices whose
partner has the same length are lengthened: XM21 with XM22, XM19 with XM20. XM17 and XM18 keep their size, because
their noise is thermal (see the DCO note).
