xschem/dco_stage.sch, dco_band_bit.sch, dco_dac_unit.sch, dco_output.sch, spice/dco.spice; testbench bench/dco.py

# DCO

The DCO is a three-stage pseudo-differential ring that runs from a starved supply node, vtop. Its frequency is set
coarsely by a 5-bit bank of switched MIM capacitors on all six ring nodes and finely by the current fed into vtop.
A fixed current comes from PMOS headers on a gate line that the DCO drives itself from the bias cell's vbp_dco,
and an 8-bit DAC of steered current sources adds up to about 12% more. Frequency rises with both the band code and
the fine code. The output stage turns one ring phase into a full-swing clock for the divider and the clock buffer.

## Ring

Each dco_stage holds two inverters, one for each phase, and a pair of cross-coupled keepers at a quarter of their
width that hold the phases apart. The pull-ups are pfet_01v8_lvt of W = 40 um at their least length, 0.35 um,
with the bulk on vtop. The pull-downs are nfet_01v8 of W = 20 um at 0.15 um, and their sources go to a common
footer, `foot`. Each stage also carries a third of the fixed current as 31 header devices (W = 6, L = 1), each a
copy of the gate-line diode at 20 uA, so the fixed current is 93 times 20 uA, about 1.9 mA at tt. The ring
settles at the vtop where it draws that current, near 1.1 V.

We moved the pull-ups to low Vt because the regular pfet lost too much speed at -40 C, where vtop would have had
to rise beyond what the headers allow (see the crossings note). Each ring node also carries 12 fF of estimated
wire, which covers about 50 um of ring wiring and the band bus across the 31 units of the bank.

Flicker noise sets a ring's phase noise, so longer devices help. The lvt pull-up at 0.35 um is 2.3 times the
regular minimum and has 14 um2 of gate, against 6 um2 before. The pull-downs stay at 0.15 um, because the top band
at fast and hot has only about 13% to spare and a longer NMOS would load the previous stage more. We have not
tried a longer NMOS, and the noise budget is not built yet, so whether the ring meets its 6 ps share is open.

## Band bank

A dco_band_bit holds one capacitor per ring node (1.8 um square, about 7.7 fF) with an NMOS switch from its
bottom plate to ground, and the input inverter that drives the six switch gates. The top level instantiates it with
m = 1, 2, 4, 8 and 16. A band bit that is set opens its switches, so the band code counts up in frequency. An open
switch leaves its plate floating, and the capacitor then loads the node only through the switch's junction.

## Fine DAC

The fine code has 31 thermometer lines of 8 LSB each (ft0 to ft30) and three binary lines of 4, 2 and 1 LSB
(fb2, fb1, fb0), so the code is 8 times the number of thermometer lines set plus the binary value. A dco_dac_unit
is one LSB: a PMOS source (W = 0.5, L = 2, about 0.9 uA at tt) and a pair of PMOS switches that steer its current
into vtop when its line is set and into vdump when it is clear. vdump is held near vtop by a wide PMOS to ground
in dco_output, so the source's drain hardly moves when its bit changes and the gate line is not kicked (see the
gate-line note). The top level instantiates the unit with m = 8 for each thermometer line and m = 4, 2 and 1 for
the binary lines.

## Gate line, enable and output

dco_output filters vbias (50 kohm, 1 pF) and copies it twice into an NMOS mirror, which feeds a diode of four
header devices on the gate line. The line holds 93 headers and 255 fine sources, and its time constant is near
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
next change. The dynamics deck (dco_dynamics) starts the DCO from enable and steps the fine code, and the drift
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
| dco_kdco_mhz_per_lsb | fine range over 255 of the band that the loop would pick for 1.0 GHz |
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

Schematic with estimated wire loads, bench `blocks` through signoff (`LAITRO_BLOCKS=dco`), one run per corner
on a private configuration (build/work/NAME.toml from `make work-config`).

| Figure | tt | ss | ff |
|---|---|---|---|
| dco_fmin_mhz | 646.6 | 537.9 | 774.8 |
| dco_fmax_mhz | 1381 | 1204 | 1559 |
| dco_band_overlap | 0.718 | 0.619 | 0.788 |
| dco_fine_to_step_min | 3.46 | 2.56 | 4.61 |
| dco_fine_to_step_min_inband | 4.33 | 2.84 | 6.32 |
| dco_kdco_mhz_per_lsb | 0.426 | 0.350 | 0.491 |
| dco_power_mw (at MHz) | 4.66 (1000) | 4.34 (1001) | 4.89 (1000) |
| dco_duty_pct | 49.7 | 49.9 | 51.6 |
| dco_start_error_pct | 0.089 | 0.142 | 0.079 |
| dco_fine_step_error_pct | 0.90 | 0.17 | 0.43 |
| dco_drift_span_pct | 19.3 | 21.0 | 21.1 |
| dco_stopped_current_ua | 285 | 255 | 328 |

The crossings are in the crossings note. Three figures miss the plan. The lowest frequency at ff is 775 MHz,
inside the specification's 800 MHz but short of the 760 MHz that leaves 5% to spare. The gain near 1 GHz at ss is
0.35 MHz per LSB against 0.4 to 0.5. The DCO draws 4.7 mW near 1 GHz at tt against its 4.0 mW budget, because the
fixed current grew by 1.4 times to hold the range at the crossings and the gate-line driver and the dumped fine
current add about 0.4 mW. These are schematic figures. An extracted ring runs at 0.45 to 0.8 of its schematic
frequency, so the band plan would have to be redone if the DCO were drawn.

The drift at one code is about 20% over -40 to 125 C and 1.71 to 1.89 V, so the loop must step bands while it
tracks (eight or nine band steps over the whole span near 1 GHz).

One corner's DCO bench takes about 12 minutes of CPU: 6 in the three sweep transients, 2.5 in the dynamics
run, 3 in the five drift points and their bias runs, and the rest in the bias run and the stopped run. That is
three times the 4 minutes a corner set for it.

## Range margin and power

Two of the misses above are small and pull against each other: the lowest frequency at ff (775 MHz against the 760
MHz that 5% to spare asks for) and the power near 1 GHz at tt (4.66 mW against the 4.0 mW budget). We tried changes
to copies of the leaves in scratch runs. The records are runs/attempts/dco_range_margin.md and
runs/attempts/dco_power.md, and their figures stay scratch figures until this bench runs on a committed change.

Near 1 GHz at tt the headers take 3.48 mW, the fine DAC 0.64 mW and dco_output 0.55 mW, of which about 0.23 mW is
the gate-line driver (split-supply run at band 19, fine 128, 971 MHz). The fine current always flows and
dco_output's share is fixed, so the power follows the fixed current. Near 1 GHz the frequency goes roughly as the
0.65th power of the ring's current, so a cut in current costs less range than its own size.

Four figures set the limits:
- The top band at the slow corners (about 1190 to 1200 MHz at ss and at the fast and hot crossing) sets how far
  the fixed current can fall.
- The gain at ff (0.49 MHz per LSB) sets how large the fine current can be against the fixed one.
- The in-band fine range at ss (2.84 band steps) goes as the fine current over the band unit at a given frequency.
- The lowest frequency at ff goes as the fixed current over the whole bank.

A larger band unit alone lowers the bottom at ff but costs the fine range at ss in proportion. At 1.86 um the bottom
at ff came to 751 MHz and the in-band fine range at ss to 2.59 steps, and the unit sizes that meet both lie in a
window under 1% wide. Note that the in-band figure at ss moves in steps. It is taken on the highest band whose fine
0 lies at or below 1000 MHz, and band 28 at ss sits at 1001 MHz in the committed design.

Cutting the fixed current, the fine current and the band unit together keeps the gain and the fine range at a given
frequency, and lowers both ends of the range. The bottom at ff then gains margin and the top at the slow corners
limits. Halving the band switches (W = 0.5 um) lowers the load of the bits that are open, which should lift the top
band by several percent (it was not run apart from the other changes). With 25 header devices a stage, fine sources
at L = 2.7 um and 1.6 um band units, and the gate-line driver as it is, the scratch runs met the range with 5% to
spare, the overlap, both fine-range figures, the start and fine-step settling and the power budget (3.85 mW at tt)
at tt, ss, ff and the four crossings. The driver must stay. With 87 uA instead of 130 uA in it, the start error grew
to 0.32% at tt and 0.53% at the fast and hot crossing, most likely because the line recovers more slowly from the
kick it gets when vtop falls at enable.

That design has its costs. The gain at ss falls from 0.350 to 0.331 MHz per LSB, further below 0.4, while tt (0.404)
and ff (0.490) sit at the two edges of the window. The gain spreads over the corners by 1.4 to 1 in the committed
design and 1.5 to 1 here, both wider than the window's 1.25 to 1. The top band at the fast and hot crossing keeps
only 1.8% over 1050 MHz. And less current raises the ring's phase noise, which the noise budget has not assessed
yet. The fine-step error also grows (0.43% to 0.98% at ff), though it stays well within 2%.
