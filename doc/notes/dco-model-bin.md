# DCO fine source hit a bad model bin at ff

A fine DAC source of W = 0.55 um and L = 8 um stopped every ff run with "Pclm is not positive" from the kit's
pfet_01v8 model (bin 42). The same device at W = 0.42, 0.5 and 0.64 um runs at every corner. The source is now W =
0.42 um, L = 7 um, which runs at tt, ss and ff, both alone and in each corner's band sweep. Note that the ss and ff
runs also print warnings about Eta0, A2 and Pdibl1 from other bins. They are warnings from the kit's parameter
check, not errors.
