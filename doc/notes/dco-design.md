xschem/dco_stage.sch, dco_band_bit.sch, dco_dac_unit.sch, dco_output.sch, spice/dco.spice; testbench bench/dco.py

# DCO

The DCO is a three-stage pseudo-differential ring that runs from a starved supply node, vtop. Its frequency is set
coarsely by a 5-bit bank of switched MIM capacitors on all six ring nodes and finely by the current fed into vtop.
A fixed current comes from PMOS headers on a gate line that the DCO drives itself from the bias cell's vbp_dco,
and an 8-bit DAC of steered current sources adds up to about 12% more. Frequency rises with both the band code and
the fine code. The output stage turns one ring phase into a full-swing clock for the divider and the clock buffer.

## Ring

Each dco_stage holds two inverters, one for each phase, and a pair of cross-coupled keepers at a quarter of their
width that hold the phases apart. The pull-ups are pfet_01v8_lvt of W = 32 um at their least length, 0.35 um,
with the bulk on vtop. The pull-downs are nfet_01v8 of W = 20 um at 0.15 um, and their sources go to a common
footer, `foot`. Each stage also carries a third of the fixed current as 25 header devices (W = 6, L = 1), each a
copy of the gate-line diode at about 21 uA, so the fixed current is 75 times 21 uA, about 1.6 mA at tt. The ring
settles at the vtop where it draws that current, a little above 1 V.

We moved the pull-ups to low Vt because the regular pfet lost too much speed at -40 C, where vtop would have had
to rise beyond what the headers allow (see the crossings note). Each ring node also carries 12 fF of estimated
wire, which covers about 50 um of ring wiring and the band bus across the 31 units of the bank.

The pull-up gates are most of the load of the fastest band, which switches no MIM in, while the slowest band's
load is about half MIM. Their width therefore sets how far the top band reaches at the slow corners against the
bottom band at the fast ones. We narrowed them from 40 to 32 um to lift the top at ss with the passives low (see
the note "DCO: top short of 1.0 GHz at ss with the passives low").

Flicker noise sets a ring's phase noise, so longer devices help. The lvt pull-up at 0.35 um is 2.3 times the
regular minimum and has 11.2 um2 of gate, against 6 um2 for the first ring's regular device. The pull-downs stay at 0.15 um, because the top band
at fast and hot has little to spare and a longer NMOS would load the previous stage more. The noise budget puts the
ring's own devices well under a picosecond of the output jitter (see the noise budget note), so a longer NMOS would
buy nothing there.

## Band bank

A dco_band_bit holds one capacitor per ring node (1.68 um square, about 6.7 fF) with an NMOS switch (W = 0.5 um)
from its bottom plate to ground, and the input inverter that drives the six switch gates. The top level
instantiates it with m = 1, 2, 4, 8 and 16. A band bit that is set opens its switches, so the band code counts up
in frequency. An open switch leaves its plate floating, and the capacitor then loads the node only through the
switch's junction. We use half the switch width of the first cut, which halves that junction, at the cost of a
slower closed switch (about 16 ps with the unit).

## Fine DAC

The fine code has 31 thermometer lines of 8 LSB each (ft0 to ft30) and three binary lines of 4, 2 and 1 LSB
(fb2, fb1, fb0), so the code is 8 times the number of thermometer lines set plus the binary value. A dco_dac_unit
is one LSB: a PMOS source (W = 0.5, L = 2.7, about 1.0 uA at tt) and a pair of PMOS switches that steer its current
into vtop when its line is set and into vdump when it is clear. vdump is held near vtop by a wide PMOS to ground
in dco_output, so the source's drain hardly moves when its bit changes and the gate line is not kicked (see the
gate-line note). The top level instantiates the unit with m = 8 for each thermometer line and m = 4, 2 and 1 for
the binary lines.

## Gate line, enable and output

dco_output filters vbias (33 kohm, 2 pF) and copies it twice into an NMOS mirror, which feeds a diode of four
header devices on the gate line. The line holds 75 headers and 255 fine sources, and its time constant is near
15 ns. Enable does not touch the line. When enable is low, the footer opens, vtop rises to vdd and the ring and
the headers stop. The driver and the dumped fine current still flow, about 0.3 mA in all.

The output stage senses a3 and b3 with two inverters whose NMOS is twice their PMOS, so they trip near the middle
of the ring swing, and a cross-coupled pair at half their size makes the outputs switch together. A NAND with the
enable and an inverter sized for 30 fF plus the clock buffer's input give `out`, which is held low while enable
is low.

## Ports

| Port | Direction | Function |
|---|---|---|
| vbias | input | vbp_dco from the bias cell |
| enable | input | high runs the DCO, low stops the ring |
| band0 to band4 | input | band code, band0 the least significant |
| ft0 to ft30 | input | thermometer lines of the fine code, 8 LSB each |
| fb0 to fb2 | input | binary lines of the fine code, 1, 2 and 4 LSB |
| out | output | full-swing clock |
| vdd, vss | supply | 1.8 V |

The leaves are `dco_stage` (inp inn outp outn vtop vgate foot), `dco_band_bit` (band ring0 to ring5),
`dco_dac_unit` (ft vgate vtop vdump) and `dco_output` (enable vbias inp inn vgate vdump foot out), each followed
by vdd and vss. Every control input drives only the cell's own input inverter.

## Bench

The bench (bench/dco.py) first settles the bias cell for 1.5 us under the DCO's input and gate line (deck
dco_bias) and starts every DCO deck from those node voltages, because the switched-capacitor references take
about 0.5 us to settle. It loads `out` with 30 fF and a sky130_fd_sc_hd__inv_4 and drives the band bits with 100
ps edges. The sweep deck (dco_bands) makes three transients, one for each fine code (0, 128 and 255), each held
from the operating point. In each transient the band code counts from 0 to 31, one band every 5 ns, after 8 ns of
start-up. A band's frequency comes from the rising crossings of `out` between 1.2 ns after its band change and the
next change. The fine-255 sweep runs at a 12.5 ps step, and again at the step its fastest band needs with 2% to
spare where that band holds fewer than 50 steps a cycle (ff with the passives high); the other two take the step
of the fastest band that the first one found. The dynamics deck (dco_dynamics) starts the DCO from enable and steps the fine code, and the drift
deck (dco_drift) runs one code at five points of temperature and supply, each after its own bias run.

The bench writes dco_table.csv (every band at fine 0, 128 and 255), dco_fine_step.csv (time from the step in ns
and the frequency of each period ending then, from 20 ns before the step) and dco_drift.csv (temperature, supply
and frequency) in the dco run folder, and prints:

| Figure | Definition |
|---|---|
| dco_fmin_mhz, dco_fmax_mhz | lowest frequency at fine 0 and highest at fine 255 over all bands |
| dco_band_overlap | least (f255 of band b minus f0 of band b+1) over the wider of the two fine ranges |
| dco_fine_to_step_min | least fine range of a band over the larger of its steps to either neighbour, taken at fine 0 and 255 |
| dco_fine_to_step_min_inband | the same over the bands whose fine range reaches into 0.8 to 1.0 GHz |
| dco_kdco_mhz_per_lsb | fine range over 255 of the band that the loop would pick for 1.0 GHz, or for the nearest frequency that the DCO reaches |
| dco_power_mw, dco_power_at_mhz, dco_duty_pct | supply power and duty at the sweep point nearest 1.0 GHz |
| dco_start_error_pct | largest error of a one-period window from 50 ns after enable, against the mean over the 20 ns before the step, % of the frequency |
| dco_fine_step_error_pct | error of the window that starts 50 ns after a +38 LSB step, against the mean over the last 20 ns, % of the step |
| dco_drift_span_pct | highest minus lowest frequency of the drift points over their mean, % |
| dco_drift_code | band times 256 plus fine of the drift runs (the code nearest 1 GHz at this corner) |
| dco_stopped_current_ua | supply current with enable low, every fine line set |

The drift points are -40 and 125 C at 1.71 and 1.89 V, and 27 C at 1.8 V, all at the corner's process and
passives. `preset_for(table, f)` picks the band whose fine range holds f nearest its middle and interpolates the
fine code between the measured points. The loop bench uses it with `characterise`.

## Results

Schematic with estimated wire loads, bench `blocks` through signoff (`LAITRO_BLOCKS=dco,bias,noise_budget signoff
sim signoff/laitro.toml blocks --corner CORNER`), one run per corner on commit e2203d2, 2026-12-22, with the ring and
band unit of the note "DCO: top short of 1.0 GHz at ss with the passives low". The runs before that change are in
that note, in the sections below and in the README.

| Figure | tt | ss | ff |
|---|---|---|---|
| dco_fmin_mhz | 610.1 | 501.7 | 730.4 |
| dco_fmax_mhz | 1360 | 1176 | 1530 |
| dco_band_overlap | 0.678 | 0.572 | 0.764 |
| dco_fine_to_step_min | 3.02 | 2.27 | 4.14 |
| dco_fine_to_step_min_inband | 3.74 | 2.43 | 5.56 |
| dco_kdco_mhz_per_lsb | 0.408 | 0.329 | 0.486 |
| dco_power_mw (at MHz) | 3.87 (1002) | 3.50 (998) | 4.10 (999) |
| dco_duty_pct | 51.0 | 50.3 | 52.0 |
| dco_start_error_pct | 0.221 | 0.220 | 0.233 |
| dco_fine_step_error_pct | 0.158 | 0.236 | 0.224 |
| dco_drift_span_pct | 19.6 | 22.1 | 21.0 |
| dco_stopped_current_ua | 285 | 252 | 329 |

The crossings are in doc/crossings.md and the note on the top at ss with the passives low. Every corner covers 0.8
to 1.0 GHz with 5% to spare at both ends (760 and 1050 MHz), and the DCO draws 3.87 mW near 1 GHz at tt against
its 4.0 mW budget (4.10 mW at ff). Three figures miss the plan. The gain near 1 GHz at ss is 0.329 MHz per LSB
against 0.4 to 0.5, while tt and ff sit near the two edges of that window. The gain spreads over the corners by 1.5
to 1, which no window of 1.25 to 1 can hold. The fine range of the bands serving 0.8 to 1.0 GHz at ss is 2.43 band
steps against 2.6, the price of the reach at the top. The start error, judged at 300 ns, is 0.22 to 0.23% against
0.2%. These are schematic figures. An extracted ring runs at 0.45 to 0.8 of its schematic frequency, so the band
plan would have to be redone if the DCO were drawn.

The drift at one code is about 20 to 22% over -40 to 125 C and 1.71 to 1.89 V, so the loop must step bands while
it tracks.

One corner's DCO bench took 2,740 to 3,030 s of CPU in these runs, with 15 or more simulations sharing 8 cores:
1,210 to 1,440 s in the three sweep transients, 790 to 880 s in the 380 ns dynamics run and 690 to 720 s in the five
drift points and their bias runs.

## Range margin and power

The first design with the low-Vt ring (31 header devices a stage, fine sources at L = 2 um, 1.8 um band units and
1 um band switches) missed two targets that pull against each other. Its lowest frequency at ff was 775 MHz against
the 760 MHz that 5% to spare asks for, and it drew 4.66 mW near 1 GHz at tt against the 4.0 mW budget. We tried
changes to copies of the leaves in scratch runs first. The records, with every variant's figures, are
runs/attempts/dco_range_margin.md and runs/attempts/dco_power.md.

The fine current always flows and dco_output's share is fixed, so the power near 1 GHz follows the fixed current.
Near 1 GHz the frequency goes roughly as the 0.65th power of the ring's current, so a cut in current costs less
range than its own size. Four figures set the limits:
- The top band at the slow corners and at the fast and hot crossing sets how far the fixed current can fall.
- The gain at ff sets how large the fine current can be against the fixed one.
- The in-band fine range at ss goes as the fine current over the band unit at a given frequency.
- The lowest frequency at ff goes as the fixed current over the whole bank.

A larger band unit alone lowers the bottom at ff but costs the fine range at ss in proportion, and the unit sizes
that meet both lie in a window under 1% wide. Note that the in-band figure at ss moves in steps. It is taken on the
highest band whose fine 0 lies at or below 1000 MHz, so a band that crosses 1000 MHz changes it at once.

We therefore cut the fixed current, the fine current and the band unit together, which keeps the gain and the fine
range at a given frequency and lowers both ends of the range. The header count went from 31 to 25 a stage, the fine
source from L = 2 to 2.7 um, and the band unit from 1.8 to 1.6 um square. The band switches went from W = 1 to
0.5 um, which lowers the load of the bits that are open and lifts the top band. The gate-line driver must stay as
it is. In the scratch runs a driver with 87 uA instead of 130 uA made the start error 0.32% at tt and 0.53% at the
fast and hot crossing, most likely because the line recovers more slowly from the kick it gets when vtop falls at
enable. The bench decks that copy the gate line as a load (bias, dco_bias, loop_dtc and loop_settling) carry the
same 75 headers and 255 sources at L = 2.7 um.

The change has its costs, which the tables above show. The gain at ss fell from 0.350 to 0.331 MHz per LSB. The
top band at the fast and hot crossing keeps only 1.8% over 1050 MHz, so that end now limits any further cut. The
fine-step error grew (0.43% to 1.33% at ff), though it stays within 2%. The drift span at one code grew by about 1.5
points at tt, ss and ff and by 2.6 at the fast and hot crossing.

Less ring current raises the ring's phase noise, but the ring is not what limits it. The noise budget at tt on the
scaled ring (`LAITRO_BLOCKS=dco,noise_budget signoff sim build/work/dco.toml blocks --corner tt`, 2026-12-21,
07:36 to 07:57 UTC) gives 9.77 ps of jitter against 9.58 ps in the clean-clone run of 951e287. The DCO's share is
6.69 ps (6.46 before), nearly all of it the gate-line driver (6.52) and the bias cell (1.36), with the ring's own
devices at 0.44 ps and the headers at 0.44 ps. The free-running DCO reads -78.6 dBc/Hz at 1 MHz (-78.8 before).

Mismatch moves the band edges a little more with the smaller unit but leaves the overlap alone. The mismatch bench
at tt (`signoff sim build/work/dco.toml mismatch --corner tt -j 2`, five samples, 2026-12-21, 07:36 to 08:07 UTC)
gives a least overlap of 0.733 to 0.740 band against 0.711 in the clean-clone run of 951e287, with the lowest
frequency at 608 to 650 MHz and the highest at 1231 to 1316 MHz.

The loop bench at tt on the scaled ring (`signoff sim build/work/dco.toml loop --corner tt`, 2026-12-21, 07:58 to
08:57 UTC) holds 126 cycles in lock at the end of 200 and draws 9.13 mW of analog power (9.91 mW in the clean-clone
run of 951e287), with the model within 6.96% of the transistors.

## Noise of the bias path

The DCO's fixed current is copied four times on its way from the bias cell's switched-capacitor reference to the
ring: by XM18 into the PMOS diode XM19 in the bias cell, by XM20 into the NMOS diode XM21, by XM22 into the line
diode XM23, and 75:4 from XM23 by the headers. Each copy hands its own relative current noise on to the ring's whole
current, and the frequency follows that current, so below the gate line's pole (near 10 MHz) the bias path, not
the ring, sets the DCO's phase noise. The noise budget's device table at tt on the circuit before this change
(commit 3f3edfe, `LAITRO_BLOCKS=noise_budget`, with the budget that sees XM17 and R1's body) shows it:

| Device | dBc/Hz at 1 MHz | flicker share at 1 MHz | in loop (ps) |
|---|---|---|---|
| dco_output XM21 (nfet 8/1, 43 uA) | −81.5 | 80% | 5.11 |
| dco_output XM22 (nfet 2 × 8/1, 86 uA) | −84.6 | 78% | 3.61 |
| dco_output XM20 (pfet 2 × 2/1) | −94.1 | 37% | 1.57 |
| dco_output R1 body (66 kohm) | −87.7 | 0% | 1.50 |
| dco_output XM23 (pfet 4 × 6/1) | −95.1 | 24% | 1.49 |
| bias XM18 (nfet_01v8_lvt 8/1, 21.5 uA) | −87.1 | 3% | 1.22 |
| bias XM17 (its diode) | −87.3 | 3% | 1.14 |
| bias XM19 (pfet 2/1) | −92.9 | 41% | 0.67 |
| ring devices, headers | | | 0.45, 0.44 |

We sized each device by its flicker against the thermal noise that its current and gate drive leave it, because
that thermal noise, not the ring's, is the floor below it:
- XM21 and XM22 carried 80% flicker. At 32/4, 16 times the gate area at the same W/L, their flicker falls by 12 dB
  to about a quarter of their thermal noise. The W/L stays at 8, so XM22 stays saturated at a vgate of 0.3 V.
- XM19 and its copy XM20 go from 2/1 to 4/2, four times the area, which brings their flicker from about 40% to
  under 20%. vbp_dco sits at 0.22 V instead of 0.25 V at tt (the DCO bench's bias run).
- XM23 keeps the headers' own 6/1, because the headers copy it. At L = 4 it made every header carry about 30% more
  (note "DCO: a long gate-line diode does not copy the short headers").
- XM17 and XM18 are 97% thermal, so more area buys nothing, and XM17's gate voltage sets the reference current.
- R1's body was the fourth source in the loop. It is now 33 kohm with a 2 pF gate capacitor (M26, 40/6), so the
  ripple pole stays near 2 MHz. 16 kohm with 4 pF took R1 out of the eight largest sources, but it loaded vbp_dco
  so much that vbp_dco became the bias cell's last node and settled in 0.536 us at tt instead of 0.508 us (blocks
  bench at tt on commit 4180b8b with runs/attempts/dco_noise_filter16k.diff).

We did not use degeneration. XM22 has no headroom for a source resistor at a vgate of 0.3 V, and XM19, XM20 and
XM23 are diodes or copies whose partners (the bias cell's diode and the 75 headers) would need the same resistors.
Degeneration would also have cut the thermal noise by only as much as the resistor's drop exceeds the overdrive.

The noise budget at tt, ss and ff on commit 4180b8b (`LAITRO_BLOCKS=dco,bias,noise_budget signoff sim
signoff/laitro.toml blocks --corner CORNER`, 2026-12-21, run folders `spec/blocks/CORNER/noise_budget`) gives:

| Figure | before, tt | tt | ss | ff |
|---|---|---|---|---|
| DCO at 1 MHz (dBc/Hz), plan −90 | −77.6 | −81.0 | −82.4 | −80.6 |
| figure of merit (dBc/Hz) | −131.7 | −135.0 | −136.9 | −134.4 |
| DCO share in the loop (ps) | 7.09 | 4.85 | 4.42 | 4.98 |
| `jitter_rms_ps` | 10.1 | 8.37 | 8.11 | 8.36 |
| jitter with 3 dB more DCO noise (ps) | 16.9 | 10.2 | 9.59 | 10.5 |
| jitter with 6 dB more DCO noise (ps) | 44.6 | 16.0 | 13.5 | 17.0 |

The jitter row now keeps its limit of 20 ps with 6 dB more DCO noise, where before it kept it with 3 dB and not 6.
At 1 MHz the change gains 3.4 dB, not 12, because what is left is thermal noise: XM21 and XM22 (thermal at about −88
and −91 dBc/Hz), XM17 and XM18 (about −88 each), R1 and the PMOS copies. The plan's −90 dBc/Hz asks for about 9 dB
less of it. At the same overdrive a copy's relative thermal noise falls only with its current, so that would take
several times the 21.5 uA of the reference and the 129 uA of the driver, and the driver's current counts in the DCO's
4.0 mW. A filter below 1 MHz between the driver and the headers would work too, but the gate line must settle within
50 ns of a kick. The DCO's figure of merit therefore stays near −135 dBc/Hz, against the −150 dBc/Hz or so that a
ring of this power can reach on its own devices.

At the four crossings of that time the change moved the range and power by under 1% (`LAITRO_BLOCKS=dco,bias
signoff sim build/work/noise.toml blocks --corner CROSSING` on 4180b8b). The present ring's figures at every
crossing are in doc/crossings.md.

In the bias bench of the same runs, vbp_dco and the gate line settle within 0.26 to 0.45 us at every corner and
crossing, and vbp_dtc stays the bias cell's last node (0.508 us at tt, 0.737 us at ss, -40 C and 1.71 V).

The mismatch bench at tt on the same commit (`signoff sim signoff/laitro.toml mismatch --corner tt -j 2`, five
samples, 2026-12-21) gives a least overlap of 0.735 to 0.739 band (0.735 in the clean-clone run of 8db0176), with
the lowest frequency at 609 to 632 MHz and the highest at 1238 to 1281 MHz.
