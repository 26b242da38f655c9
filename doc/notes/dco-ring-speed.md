# DCO ring too slow at twice the minimum length

## Symptom

The first ring used pfet_01v8 and nfet_01v8 at L = 0.3 um (W = 4 and 2 um). Its slowest band ran at 177 MHz
instead of about 600 MHz, vtop sat at 1.70 V, and the header devices were in triode, so the fine DAC barely moved
the frequency.

## Cause

The header must stay in saturation. With the bias reference at 20 uA in W = 2, L = 1 its gate sits near 0.28 V,
so vtop has to stay below about 1.35 V at tt and lower at ss (1.71 V). At a source voltage of 1.1 to 1.3 V a
pfet_01v8 at L = 0.3 um carries only about 20 uA per um, and a longer NMOS loses drive while it adds gate load to
the previous stage. The ring then cannot draw the header current at a safe vtop.

## Fix

Both devices are now at minimum length (0.15 um), with W = 40 um for the PMOS and 20 um for the NMOS, and the
PMOS bulk on vtop to avoid body effect. Wider devices at L = 0.3 um left the fastest band at 0.83 to 1.03 GHz
with vtop at 1.48 to 1.57 V. At L = 0.2 um vtop sat at 1.34 V at tt and 1.28 V at ss, where the fine range fell
to 10% of the carrier because the headers were leaving saturation. vtop is now 1.04 to 1.11 V over the corners,
so the header keeps at least 0.6 V across it.

The twice-minimum length asked for flicker noise was therefore not met in the first ring. The pull-ups are now
pfet_01v8_lvt at their least length (0.35 um, 14 um2 of gate), which also fixed the ring's range at the crossings
(see the crossings note). The pull-downs are still at 0.15 um.
