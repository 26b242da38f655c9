# DTC

Schematic xschem/dtc.sch, testbench bench/dtc.py with bench/decks/dtc.sp.

The DTC delays the retimed divider edge by t0 − code·LSB. A current source charges a ramp node that holds the top plates of a binary MIM bank. Between edges a reset nfet holds the ramp near ground and takes the whole source current. At the rising edge of start the reset lets go, the bottom plates of the bank step from 0 to vdd by the code, and the current charges the bank at a constant slope until a sense inverter trips, which sets the output latch and resets the ramp.

## Ports

| Port | Direction | Function |
|---|---|---|
| start | input | retimed divider edge, the rising edge starts the ramp |
| code0 to code7 | input | delay code, delay falls as the code rises |
| clear | input | logic clock, its rising edge clears out |
| vbias | input | vbp_dtc from the bias cell |
| out | output | dtc_out, latched |
| trip | output | unlatched threshold pulse for the PFD and the arbiter |
| vdd, vss | supply | 1.8 V |

Every input enters through the block's own inverter.

## Source and ramp

The source is 57 copies of the bias cell's mirror device (pfet_01v8, W = 8 um, L = 1 um), so it carries about 1 mA at tt. The source never switches. Its current goes through a cascode (pfet_01v8, W = 40 um) with its gate at vss into the ramp node, and between ramps the reset nfet (W = 20 um) simply takes it to ground with the ramp near 40 mV. The cascode holds the sources' drain near 1.2 V, so the gate line vbias sees no switch and the ramp's current stays flat over the codes in use. The mirror device in the bias cell has a cascode of the same current density (M27), so it sees the same drain voltage as the 57 units and their current is 57 times its own at every corner. Near the threshold the cascode leaves saturation and the units' drain rises by about 60 mV, which kicks vbias through their overlap capacitance, so vbias has a 3 pF hold capacitor here.

The ramp node holds 255 units of cap_mim_m3_1 of 1.2 um by 1.2 um (Cu = 3.6 fF at tt) and a fixed capacitor of four plates of 9.55 um by 9.55 um (0.75 pF at tt). Stepping the plates of code units by vdd lifts the ramp by code·Cu·vdd/Ctot, so the LSB is vdd·Cu/I whatever Ctot is, and the fixed plates set the length of the code-0 ramp. One unit moves 6.6 fC at 1.8 V. The fixed plates are large because a large plate moves less than a unit at the cap corners, which works against the reference's spread from ss to ff (see the note "DTC: the delay at code 0 and the top codes in use"). The bias cell's reference is made of 36 of the same 1.2 um units.

The sense inverter has a 20 um nfet against a 40 um pfet. Its DC threshold is 0.84 V at tt, 0.83 V at ss (125 C, 1.71 V), 0.84 V at ff (−40 C, 1.89 V), 0.75 V at ss and −40 C and 0.85 V at ff and 125 C, from a DC sweep of the two devices alone with the corner headers of signoff. The pfet sets most of it, so the threshold follows vdd less a pfet threshold. The reference current follows vdd less an nfet threshold, and both fall at −40 C and at 1.71 V, so the ramp time moves less than either. An nfet-heavy sense (20 um against 6 um) sat near an nfet threshold and, at ss and −40 C, lagged its DC threshold by 85 mV on the ramp, which added about 8% to the ramp there (see the note "DTC: slow at ss, −40 °C and short at ff, 125 °C"). The wide pfet also brings the sense node back quickly after the plate step kicks it above vdd through the nfet's gate-drain capacitance (see the note "DTC: the delay at code 0 and the top codes in use", section Why the top codes flattened).

## Sequencing

The start edge passes two inverters and releases the reset through an AOI gate (idle = not((start_i and armed) or run)). The run latch holds the release until the sense trips. The armed latch drops as soon as the ramp runs and comes back only while start is low, so a start pulse of a whole DCO period can't restart a ramp that has already tripped. The delay at code 0 less the ramp (dtc_t0_ps less dtc_ramp_ps) is what the start and sense paths add.

idle_b then enables the eight plate drivers (a NAND of idle_b and the code, and an inverter). From bit 2 up both are sized with the bit, with 0.27 um of NAND pull-down and 1 um of plate pfet a unit, so the plates settle early in the ramp (see the same note). Bits 0 and 1 keep 0.5 um of plate pfet a unit. The plates step after the reset has let go, because charge that they push while the reset conducts is lost. The start path (M2, M3, the idle pull-down stack M8 and M9, and the idle_b inverter M11 and M12) is sized for speed, because it adds to the delay at code 0.

The sense output sets out through one NAND, and the trip resets the ramp through the run latch. out is cleared by a pulse made from the rising edge of clear by two dlygate4sd1_1, as in the first cut.

## Hazards

The top codes trip soon after the plates' own edge, and the plate step kicks the sense node through the nfet's gate-drain capacitance. The 40 um sense pfet pulls the node back quickly, so the codes in use stay on their line, and the curve flattens only above them. It stays monotonic.

The bias cell's switched-capacitor reference settles slowly, most of all at ss, and 1 mV on vbias moves the delay at code 0 by roughly 1%. The bench therefore settles the bias for 1.5 us with the DTC running and checks that its nodes have stopped moving before it starts the sweep.

## Results

| Figure | tt | ss | Limit |
|---|---|---|---|
| range, code 0 to 255 (ps) | 1486 | 1440 | at least 1300 |
| largest step (ps) | 7.22 | 8.22 | at most 15 |
| delay at code 0, dtc_t0_ps (ps) | 1830 | 1861 | at most 2000 (plan) |
| ramp of code 0, release to sense (ps) | 1585 | 1585 | at least 1560 (plan) |
| start of the top code in use, share of the ramp | 0.79 | 0.79 | at most 0.8 (plan) |
| top code in use (1250 ps/LSB) | 183 | 175 | |
| LSB over the codes in use (ps) | 6.82 | 7.13 | 7 at tt, 5.5 to 8 (plan) |
| INL over the codes in use, least-squares line (LSB) | 0.25 | 0.33 | within 1 (plan) |
| the same from the end points (LSB) | 0.31 | 0.35 | |
| INL over all codes, end points (LSB) | 32.8 | 46.8 | within 1 (stretch) |
| largest step against the slope (ps) | 0 | 0 | 0 |
| code 0 after 255 less code 0 after 0 (ps) | −0.60 | −1.36 | within 2 |
| drift of code 0 over the lead-in (ps) | +0.09 | +0.14 | within 0.2 (bench) |
| largest move of vbias during a ramp (mV) | 0.75 | 1.08 | under 2 |
| vbias drift over the sweep (mV) | −0.19 | −0.76 | |
| power of the DTC at 100 MHz (mW) | 2.13 | 2.28 | at most 3 |
| largest solver step inside a ramp (ps) | 4.82 | 4.82 | at most 5 |
| CPU of the DTC bench (s) | 561 | 550 | about 300 (plan) |

The figures come from the DTC bench through signoff on 21 December 2026, on commit 2a75d0b with the changes of the note "DTC: slow at ss, −40 °C and short at ff, 125 °C", by `LAITRO_BLOCKS=dtc,bias signoff sim build/work/dtc.toml blocks --corner C --out build/dtcrun/C` on the configuration of `make work-config WORKER=dtc`. The bias bench in the same runs settled within 0.25 us at tt and 0.36 us at ss and started. Other jobs shared the machine, so the CPU figures depend on its load. ff has not been run through signoff with this version, nor have the loop bench and the noise budget. The crossings are in doc/crossings.md.

The curve stays within 0.4 LSB of its line over the codes in use and flattens above them (see the note "DTC: the delay at code 0 and the top codes in use"). The memory figure and the kick on vbias are larger than with the nfet-heavy sense (−0.16 and −0.35 ps, 0.39 and 0.49 mV), because the source cascode now leaves saturation near the higher threshold. With the 1 pF hold capacitor of before they read −1.23 and −2.69 ps and 1.09 and 1.62 mV at tt and ss.

## Mismatch

bench/mismatch.py runs the DTC, after the DTC bench's warm-up, over code 0, 255 and 0, then the fifteen carries of the upper bits (15 to 16, 31 to 32 and so on up to 239 to 240), and then the DCO bench's band sweep, in one mismatch sample. The seed reaches the decks through the header that signoff writes for the sample (MC_MM_SWITCH = 1 and `.option seed`), which every deck includes, so the settling run and the sweep see the same devices. On the schematic of 951e287 one sample (seed 1, at tt) was run by hand with the header of a signoff sample, because `signoff sim` takes no single sample: the largest carry step was 7.32 ps, the delay at code 0 2052 ps, and the band overlap 0.719. The DTC part took 277 s and the DCO part 332 s of CPU. The mismatch bench has not been run on the present schematic, whose reference copy (16/4) and source unit (8/1) were made larger to cut the mismatch of the current.

The clean-clone CI run of 8db0176 read a largest carry step of 14.6 ps in sample 1, at the 127 to 128 carry. That figure was not the circuit's. The kit's MIM symbol writes no `mult`, so each bit's array moved as one unit with the spread of a single capacitor (see the note on MIM arrays in mismatch runs). With `mult` equal to `m` on every array, `signoff sim signoff/laitro.toml mismatch --corner tt --samples 2 -j 1` (21 December 2026) gave 7.37 ps in sample 1 and 7.03 ps in sample 2, with the delay at code 0 at 1791 and 1817 ps. Samples 3 to 5 have not been run with it.
