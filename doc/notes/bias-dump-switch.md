# Bias: charge dump switch of the switched-capacitor reference

The reference capacitor is charged to vdd in one phase and dumped into an nfet diode in the other, so the mean current is Cref·fref·(vdd − Vdiode) with the diode near 0.75 V. In the first cut the dump switch was a plain nfet_01v8 of 1 um. With its source at the diode voltage it had only about 1 V of gate drive, close to its threshold with body effect, so the plate stopped 0.13 V (tt) to 0.48 V (ss) above the diode. The DTC source current then fell by a third at ss.

We now use an nfet_01v8_lvt of 2 um for the dump, with a pfet in parallel for the first part of the swing. The plate now settles onto the diode within the 5 ns phase at every corner, and the mirrored DTC current is within 7% of its tt value at ss and ff.
