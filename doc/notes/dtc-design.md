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

The source is 57 copies of the bias cell's mirror device (pfet_01v8, W = 2 um, L = 0.5 um), so it carries about 1 mA at tt. The source never switches. Its current goes through a cascode (pfet_01v8, W = 40 um) with its gate at vss into the ramp node, and between ramps the reset nfet (W = 20 um) simply takes it to ground with the ramp near 40 mV. The cascode holds the sources' drain near 1.1 V whatever the ramp does, so the gate line vbias sees neither a switch nor the ramp, and the ramp's current stays flat up to the threshold.

The ramp node holds 255 units of cap_mim_m3_1 of 1.2 um by 1.2 um (Cu = 3.6 fF at tt) and a fixed capacitor of four plates of 11.6 um by 11.6 um (1.10 pF at tt). Stepping the plates of code units by vdd lifts the ramp by code·Cu·vdd/Ctot, so the LSB is vdd·Cu/I whatever Ctot is, and the fixed plates set the length of the code-0 ramp. One unit moves 6.6 fC at 1.8 V. The fixed plates are large because a large plate moves less than a unit at the cap corners, which keeps the code-0 ramp within 3% from ss to ff (see the note "DTC: the delay at code 0 and the top codes in use").

The sense inverter has a 20 um nfet against a 6 um pfet. Its DC threshold is 0.73 V at tt, 0.71 V at ss (125 C, 1.71 V) and 0.75 V at ff (−40 C, 1.89 V), from a DC sweep of the two devices alone with the corner headers of the whole-bench runs in the Results section. The nfet sets most of it. We want that because the nfet threshold falls at 125 C, where the bias cell's current is lowest, and the two effects partly cancel in the ramp time. The pfet is as wide as it is so that the sense node comes back quickly after the plate step kicks it above vdd through the nfet's gate-drain capacitance. The first cut's 0.42 um pfet recovered so slowly that the top codes in use tripped late, by up to 1.5 LSB (see the note "DTC: the delay at code 0 and the top codes in use", section Why the top codes flattened).

## Sequencing

The start edge passes two inverters and releases the reset through an AOI gate (idle = not((start_i and armed) or run)). The run latch holds the release until the sense trips. The armed latch drops as soon as the ramp runs and comes back only while start is low, so a start pulse of a whole DCO period can't restart a ramp that has already tripped. The delay at code 0 less the ramp (dtc_t0_ps less dtc_ramp_ps) is what the start and sense paths add.

idle_b then enables the eight plate drivers (a NAND of idle_b and the code, and an inverter). From bit 2 up both are sized with the bit, with 0.27 um of NAND pull-down and 1 um of plate pfet a unit, so the plates settle early in the ramp (see the same note). Bits 0 and 1 keep 0.5 um of plate pfet a unit. The plates step after the reset has let go, because charge that they push while the reset conducts is lost. The start path (M2, M3, the idle pull-down stack M8 and M9, and the idle_b inverter M11 and M12) is sized for speed, because it adds to the delay at code 0.

The sense output sets out through one NAND, and the trip resets the ramp through the run latch. out is cleared by a pulse made from the rising edge of clear by two dlygate4sd1_1, as in the first cut.

## Hazards

The top codes trip soon after the plates' own edge, and the plate step kicks the sense node through the nfet's gate-drain capacitance. The 6 um sense pfet pulls the node back quickly, so the codes in use stay on their line, and the curve flattens only above them. It stays monotonic.

The bias cell's switched-capacitor reference settles slowly, most of all at ss, and 1 mV on vbias moves the delay at code 0 by roughly 1%. The bench therefore settles the bias for 1.5 us with the DTC running and checks that its nodes have stopped moving before it starts the sweep.

## Results

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| range, code 0 to 255 (ps) | 1525 | 1519 | 1543 | at least 1300 |
| largest step (ps) | 7.06 | 8.00 | 6.57 | at most 15 |
| delay at code 0, dtc_t0_ps (ps) | 1881 | 1947 | 1838 | at most 2000 (plan) |
| ramp of code 0, release to sense (ps) | 1633 | 1663 | 1624 | at least 1560 (plan) |
| start of the top code in use, share of the ramp | 0.76 | 0.75 | 0.77 | at most 0.8 (plan) |
| top code in use (1250 ps/LSB) | 180 | 164 | 193 | |
| LSB over the codes in use (ps) | 6.93 | 7.60 | 6.45 | 7 at tt, 5.5 to 8 (plan) |
| INL over the codes in use, least-squares line (LSB) | 0.16 | 0.15 | 0.21 | within 1 (plan) |
| the same from the end points (LSB) | 0.21 | 0.16 | 0.36 | |
| INL over all codes, end points (LSB) | 30.0 | 46.8 | 14.0 | within 1 (stretch) |
| largest step against the slope (ps) | 0 | 0 | 0 | 0 |
| code 0 after 255 less code 0 after 0 (ps) | −0.16 | −0.35 | −0.19 | within 2 |
| drift of code 0 over the lead-in (ps) | +0.03 | +0.09 | −0.07 | within 0.2 (bench) |
| largest move of vbias during a ramp (mV) | 0.39 | 0.49 | 0.48 | under 2 |
| vbias drift over the sweep (mV) | −0.02 | −0.00 | −0.03 | |
| power of the DTC at 100 MHz (mW) | 2.07 | 2.14 | 1.95 | at most 3 |
| largest solver step inside a ramp (ps) | 4.82 | 4.82 | 4.82 | at most 5 |
| CPU of the DTC bench (s) | 554 | 552 | 523 | about 300 (plan) |

The figures come from the DTC bench through signoff on 21 December 2026, on commit 79536b0 with the DTC change of runs/attempts/dtc_attempt1.diff and the bench's warm-up. tt is the clean run of `make dtc-curve-check` (run folder build/dtc_curve_check/sim), and ss and ff are `LAITRO_BLOCKS=dtc signoff sim build/work/dtcadopt.toml blocks --corner C` on the configuration of `make work-config WORKER=dtcadopt`. Other jobs shared the machine, so the CPU figures depend on its load. The crossings, the loop bench and the mismatch bench have not been run with this version.

The curve stays within 0.4 LSB of its line over the codes in use and flattens above them (see the note "DTC: the delay at code 0 and the top codes in use"). Before the warm-up of the bench the largest step was the one from code 0 to code 1, which held the bench's own drift, and the INL over the codes in use read 0.66, 0.34 and 1.00 LSB (see the note "DTC bench: warm-up before the memory figure").

## Mismatch

bench/mismatch.py runs the DTC, after the DTC bench's warm-up, over code 0, 255 and 0, then the fifteen carries of the upper bits (15 to 16, 31 to 32 and so on up to 239 to 240), and then the DCO bench's band sweep, in one mismatch sample. The seed reaches the decks through the header that signoff writes for the sample (MC_MM_SWITCH = 1 and `.option seed`), which every deck includes, so the settling run and the sweep see the same devices. One sample (seed 1, at tt) was run by hand with the header of a signoff sample, because `signoff sim` takes no single sample: the largest carry step was 7.32 ps, the delay at code 0 2052 ps, and the band overlap 0.719. The DTC part took 277 s and the DCO part 332 s of CPU. The five samples of the rows have not been run.
