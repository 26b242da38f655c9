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

The ramp node holds 255 + 338 units of cap_mim_m3_1 of 1.2 um by 1.2 um (Cu = 3.6 fF at tt). Stepping the plates of code units by vdd lifts the ramp by code·Cu·vdd/Ctot, so the LSB is vdd·Cu/I whatever Ctot is, and the 338 fixed units set the length of the code-0 ramp. One unit moves 6.6 fC at 1.8 V.

The sense inverter has a 4 um nfet against a 0.42 um pfet, which puts its threshold near 0.8 V, set mostly by the nfet. We chose it this way because the nfet threshold falls at 125 C, where the bias cell's current is lowest, and the two effects partly cancel in the ramp time. A threshold set by the pfet rose at 125 C and widened that spread instead.

## Sequencing

The start edge passes two inverters and releases the reset through an AOI gate (idle = not((start_i and armed) or run)). The run latch holds the release until the sense trips. The armed latch drops as soon as the ramp runs and comes back only while start is low, so a start pulse of a whole DCO period can't restart a ramp that has already tripped. The delay at code 0 less the ramp (dtc_t0_ps less dtc_ramp_ps) is what the start and sense paths add.

idle_b then enables the eight plate drivers (a NAND of idle_b and the code, and an inverter sized with the bit). The plates step after the reset has let go, because charge that they push while the reset conducts is lost.

The sense output sets out through one NAND, and the trip resets the ramp through the run latch. out is cleared by a pulse made from the rising edge of clear by two dlygate4sd1_1, as in the first cut.

## Hazards

The top codes trip on the plates' own edge. The plates step about 0.1 ns after the release, and above about code 150 at tt the ramp's start comes within 0.2 of the threshold, so those codes trip while the plates still rise, and the curve flattens there. It stays monotonic.

The bias cell's switched-capacitor reference settles slowly, most of all at ss, and 1 mV on vbias moves the delay at code 0 by roughly 1%. The bench therefore settles the bias for 1.5 us with the DTC running and checks that its nodes have stopped moving before it starts the sweep.

## Results

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| range, code 0 to 255 (ps) | 1500 | 1575 | 1413 | at least 1300 |
| largest step (ps) | 8.59 | 9.68 | 7.35 | at most 15 |
| delay at code 0, dtc_t0_ps (ps) | 2020 | 2229 | 1810 | at most 2000 (plan) |
| ramp of code 0, release to sense (ps) | 1737 | 1881 | 1578 | at least 1560 (plan) |
| start of the top code in use, share of the ramp | 0.71 | 0.66 | 0.78 | at most 0.8 (plan) |
| top code in use (1250 ps/LSB) | 180 | 164 | 194 | |
| LSB over the codes in use (ps) | 6.92 | 7.58 | 6.44 | 7 at tt, 5.5 to 8 (plan) |
| INL over the codes in use, least-squares line (LSB) | 1.19 | 1.36 | 1.51 | within 1 (plan) |
| the same from the end points (LSB) | 1.23 | 1.47 | 1.55 | |
| INL over all codes, end points (LSB) | 30.2 | 36.2 | 29.0 | within 1 (stretch) |
| largest step against the slope (ps) | 0 | 0 | 0 | 0 |
| code 0 after 255 less code 0 after 0 (ps) | -1.55 | -1.65 | -1.13 | within 2 |
| largest move of vbias during a ramp (mV) | 0.40 | 0.46 | 0.52 | under 2 |
| vbias drift over the sweep (mV) | 0.38 | 0.15 | 0.49 | |
| power of the DTC at 100 MHz (mW) | 1.98 | 2.06 | 1.84 | at most 3 |
| largest solver step inside a ramp (ps) | 4.99 | 4.98 | 5.00 | at most 5 |
| CPU of the DTC bench (s) | 1512 | 1575 | 1169 | about 300 (plan) |

The figures come from the DTC bench through signoff on a private copy of signoff/laitro.toml (`LAITRO_BLOCKS=dtc signoff sim CONFIG blocks --corner C`), runs in build/signoff/laitro_dtc.sim.blocks (tt) and laitro_dtc_b.sim.blocks (ss) and laitro_dtc_c.sim.blocks (ff). The crossings have not been run with this version.

The curve is straight to within a fraction of an LSB up to about code 150 and then flattens, as the top codes trip on the plates' edge (see dtc-ramp-window.md). The largest step is the first one, from code 0 to code 1, because code 1 follows the 255-to-0 pair of the memory check.

## Mismatch

bench/mismatch.py runs the DTC over code 0, 255 and 0, then the fifteen carries of the upper bits (15 to 16, 31 to 32 and so on up to 239 to 240), and then the DCO bench's band sweep, in one mismatch sample. The seed reaches the decks through the header that signoff writes for the sample (MC_MM_SWITCH = 1 and `.option seed`), which every deck includes, so the settling run and the sweep see the same devices. One sample (seed 1, at tt) was run by hand with the header of a signoff sample, because `signoff sim` takes no single sample: the largest carry step was 7.32 ps, the delay at code 0 2052 ps, and the band overlap 0.719. The DTC part took 277 s and the DCO part 332 s of CPU. The five samples of the rows have not been run.
