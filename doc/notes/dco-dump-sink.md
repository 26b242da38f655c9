xschem/dco_output.sch, xschem/dco_dac_unit.sch; testbench bench/dco.py (deck dco_dynamics)

# DCO dump node sat near vdd

## Symptom

With the first steering pair, a 38-LSB fine step at tt first overshot to about twice its final size and took
some 20 ns to settle (DCO bench at tt, dynamics deck). A scratch run that saved the internal nodes showed the dump
node vdump sitting about half a volt above vtop.

## Cause

The sink was a pfet_01v8 of W = 4 and L = 0.5 um with its gate and drain at ground. At the 100 uA or so of
dumped current it needs nearly the whole supply across it, so the dumped sources ran in triode, and each unit's
drain jumped by about half a volt when its bit changed.

## Fix

The sink is now W = 40 um at the same length, sized to hold vdump near vtop over the 20 to 230 uA of dumped
current, so every source stays saturated in both states. The DCO bench's fine-step error at tt was 1.80% of the step
with the first sink and is 0.90% in the final design, which also added the input filter of the reference ripple
note.
