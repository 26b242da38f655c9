# DCO band sweep read the first period after a band change

## Symptom

At ss the band table showed an uneven step at the most significant band bit. Band 16 at fine 0 read 760 MHz
between 736 MHz (band 15) and 773 MHz (band 17), while the same bands held from the operating point gave even
steps of about 18 MHz.

## Cause

Going from band 15 to band 16 switches all five band bits at once. Fifteen units of capacitance are connected, and
their plates are pulled from their floating level to ground, while the sixteen units of the top bit are let go.
The ring's next period after such a change came out about 3% short. The sweep started its window 0.5 ns after the
change, so that period counted.

## Fix

The window now starts 1.2 ns after each band change and each band is held for 5 ns, so the disturbed period is
never used and at least one whole settled period remains at the slowest band at ss (about 1.8 ns). The steps
across the top bit are now as even as their neighbours at every corner.
