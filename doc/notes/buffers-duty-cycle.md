# Clock buffer duty cycle

## Cause

The first run gave 41 to 43% at tt. Two things added up. The bench drove the buffer from one kit inverter, whose slow hvt pull-up gave a 200 ps rise against a 75 ps fall and a 44% duty cycle at the buffer input. The last stage (35 um n, 85 um p) then rose in 95 ps and fell in 73 ps into 0.5 pF, which took off another 2%.

## Fix

The bench now drives the input through two kit inverters (inv_2) behind 1 kohm, so the input edges are 104 ps rising and 47 ps falling at tt with 49% duty, close to what the DCO output stage gives. The last p device was widened to 100 um (20 fingers of 5 um), which evens the output edges (85 ps and 76 ps at tt). The scratch runs then gave 48.5 to 48.8% at tt, 48.1 to 48.4% at ss and 48.6 to 49.0% at ff, at 2.9 to 3.0 mW.
