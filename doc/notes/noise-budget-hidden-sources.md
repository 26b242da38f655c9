bench/noise_budget.py, bench/decks/noise_dco_points.sp; cells xschem/bias.sch, xschem/dco_output.sch

# Noise budget: two sources of the DCO's bias path were not seen

## Symptom

The budget's DCO noise at tt was −78.6 dBc/Hz at 1 MHz, with 6.68 ps of DCO share in the loop. With the two
sources below put back, the same circuit gives −77.6 dBc/Hz and 7.09 ps (`LAITRO_BLOCKS=noise_budget signoff sim
signoff/laitro.toml blocks --corner tt` on the circuit of commit 3f3edfe, with the budget of 3f3edfe and then of
4901b6f, 2026-12-21).

| Source | dBc/Hz at 1 MHz | in loop (ps) |
|---|---|---|
| bias cell XM17, the switched-capacitor reference's diode | −87.3 | 1.14 |
| body of dco_output's filter resistor R1 (66 kohm at tt) | −87.7 | 1.50 |

## Cause

The noise deck held the bias cell's vbn with a voltage source, because the reference clock stands still in a noise
analysis. That source also shorted the noise of XM17, the diode that sets vbn. With the clock running the reference
is a current source, so XM17's noise reaches vbn just as the noise of its copy XM18 reaches vbp_dco.

The kit models the body of a poly resistor as a behavioural resistor (its value depends on its own voltage), and
ngspice gives such a resistor no noise. Only the two head resistors of R1 were in the budget.

## Fix

vbn is now held through a 1 GH inductor, which fixes its operating point and leaves it free at every offset of the
analysis. The deck probes a copy of R1 with 1 uA to get its resistance at the corner, sets an ideal resistor of that
value between two grounded ends, and drives its noise current across R1 with a unity current-controlled current
source. The bench reads R1's length from the dco_output netlist and fails when it finds no such resistor, and it
fails when the deck prints no resistance. The resistance is printed as `noise_filter_resistor_kohm`.

Note that the same holds for every other kit poly resistor. R1 is the only one in the DCO's bias path, since the
bias cell's R2 filters the DTC's reference.
