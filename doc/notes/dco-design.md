# DCO

The DCO is a three-stage pseudo-differential ring that runs from a starved supply node, vtop. Its frequency is set
coarsely by a 5-bit bank of switched MIM capacitors on all six ring nodes and finely by the current fed into vtop.
A fixed current comes from PMOS headers that mirror the bias cell's reference (vbp_dco), and an 8-bit DAC of
steered current sources adds 10 to 16% more, depending on the corner. Frequency rises with both the band code and
the fine code. The output stage turns one ring phase into a full-swing clock for the divider and the clock buffer.

## Ring

Each dco_stage holds two inverters, one for each phase, and a pair of cross-coupled keepers at a quarter of their
width that hold the phases apart. Both devices are at minimum length, W = 40 um for the PMOS and 20 um for the
NMOS, and the PMOS bulk is on vtop. Longer devices could not draw the header current at a vtop low enough to keep
the headers saturated (see the ring speed note). Each stage also carries a third of the fixed current as 22 copies
of the bias reference device (W = 2, L = 1), so the fixed current is 66 times the 20 uA reference, about 1.3 mA.
The ring settles at the vtop where it draws that current, 1.04 to 1.11 V over the corners, which leaves the headers
about 0.6 V to stay saturated.

Each side of the ring is a chain of three inverters, a1 to a2 to a3 and b1 to b2 to b3, closed back on itself.
The keepers in each stage tie a and b in antiphase.

## Band bank

A dco_band_bit holds one capacitor per ring node (1.45 um square, about 5.1 fF) with an NMOS switch from its
bottom plate to ground, and the input inverter that drives the six switch gates. The top level instantiates it with
m = 1, 2, 4, 8 and 16. A band bit that is set opens its switches, so the band code counts up in frequency. An open
switch leaves its plate floating, and the capacitor then loads the node only through the switch's junction.

## Fine DAC

The fine code has 31 thermometer lines of 8 LSB each (ft0 to ft30) and three binary lines of 4, 2 and 1 LSB
(fb2, fb1, fb0), so the code is 8 times the number of thermometer lines set plus the binary value. A dco_dac_unit
is one LSB: a long PMOS source (W = 0.42, L = 7, about 0.74 uA at tt) whose current a series PMOS steers into vtop
when its line is set and an NMOS dumps to ground when it is clear. The top level instantiates it with m = 8 for
each thermometer line and m = 4, 2 and 1 for the binary lines. Steering keeps every source saturated, which keeps
code steps from kicking the gate line (see the bias kick note).

A large code step still leaves a tail. About 70% of the frequency change appears at once and the rest follows
over about 0.4 us, the time constant of the gate line (some 10 pF) behind the bias cell. In tracking the code moves
a few LSB at a time, so the tail is then a fraction of one LSB.

## Output and enable

dco_output senses a3 and b3 with two inverters whose NMOS is twice their PMOS, so they trip near the middle of the
ring swing, and a cross-coupled pair at half their size makes the outputs switch together. A NAND with the enable
and an inverter sized for 30 fF plus the clock buffer's input give `out`. Its duty cycle near 1 GHz is 50.8 to 52.1%
over the corners.

enable also gates the bias. When it is low, the pass gate from vbias to the gate line opens and a PMOS pulls the
gate line to vdd, so every header and DAC source turns off and the ring stops. The cross-coupled pair in the output
stage loses its ground at the same time, so both sense outputs rest high and `out` is held low. The DCO then draws
a few nanoamperes. When enable rises, the gate line (about 10 pF at vdd) shares its charge with vbp_dco, which
jumps to about 1.45 V, and the bias cell then has to pull both back down. In a scratch run at tt (band 16, fine 128,
outside the bench) the first edge came 53 ns after enable rose, and the frequency was within 3% of its final
874 MHz after 0.8 us and within 1% after 1.0 us. The start-up sequence must allow for this, or keep the DCO
enabled from reset.

## Ports

| Port | Direction | Function |
|---|---|---|
| vbias | input | vbp_dco from the bias cell |
| enable | input | high runs the DCO, low stops it with no current |
| band0 to band4 | input | band code, band0 the least significant |
| ft0 to ft30 | input | thermometer lines of the fine code, 8 LSB each |
| fb0 to fb2 | input | binary lines of the fine code, 1, 2 and 4 LSB |
| out | output | full-swing clock |
| vdd, vss | supply | 1.8 V |

The leaves are `dco_stage` (inp inn outp outn vtop vgate), `dco_band_bit` (band ring0 to ring5),
`dco_dac_unit` (ft vgate vtop) and `dco_output` (enable vbias inp inn vgate out), each followed by vdd and vss.
Every control input drives only the cell's own input inverter.

## Bench

The bench (bench/dco.py, decks dco_bands and dco_off) runs the DCO with the real bias cell, loads `out` with
30 fF and a sky130_fd_sc_hd__inv_4, and drives the band bits with 100 ps edges. One ngspice run makes three
transients, one for each fine code (0, 128 and 255), each held from the operating point for the whole transient.
In each transient the band code counts from 0 to 31, one band every 5 ns, after 5 ns of start-up. A band's
frequency comes from the rising crossings of `out` at vdd/2 between 1.2 ns after its band change and the next
change. The first period after a change is still disturbed by the switched plates, so it is skipped. The bench
fails when a band has fewer than two edges in its window. It writes dco_table.csv (every band at fine 0, 128 and
255) and prints:

| Figure | Definition |
|---|---|
| dco_fmin_mhz, dco_fmax_mhz | lowest frequency at fine 0 and highest at fine 255 over all bands |
| dco_band_overlap | least (f255 of band b minus f0 of band b+1) over the wider of the two fine ranges |
| dco_fine_to_step_min | least fine range of a band over the larger of its steps to either neighbour, taken at fine 0 and 255 |
| dco_fine_to_step_min_inband | the same over the bands whose fine range reaches into 0.8 to 1.0 GHz |
| dco_kdco_mhz_per_lsb | fine range over 255 of the band that the loop would pick for 1.0 GHz |
| dco_power_mw, dco_power_at_mhz, dco_duty_pct | supply power and duty at the sweep point nearest 1.0 GHz |
| dco_stopped_current_ua | supply current with enable low, every fine line set |

`preset_for(table, f)` picks the band whose fine range holds f nearest its middle and interpolates the fine code
between the measured points. The loop bench uses it with `characterise`.

## Results

Schematic with estimated wire loads, bench `blocks` through signoff (`LAITRO_BLOCKS=dco`), one run per corner.

| Figure | tt | ss | ff |
|---|---|---|---|
| dco_fmin_mhz | 629.9 | 567.6 | 705.3 |
| dco_fmax_mhz | 1302.4 | 1231.4 | 1380.2 |
| dco_band_overlap | 0.766 | 0.654 | 0.833 |
| dco_fine_to_step_min | 4.19 | 2.82 | 5.84 |
| dco_fine_to_step_min_inband | 4.84 | 3.12 | 7.10 |
| dco_kdco_mhz_per_lsb | 0.472 | 0.364 | 0.568 |
| dco_power_mw (at MHz) | 3.05 (996) | 2.79 (997) | 3.32 (999) |
| dco_duty_pct | 51.1 | 52.1 | 50.8 |
| dco_stopped_current_ua | 0.007 | 0.145 | 0.003 |

The low end has the least margin at ff (705 MHz against the 760 MHz that leaves 5% to spare) and the in-band fine
range has the least at ss (3.1 band steps against 2.6). These are schematic figures. An extracted ring runs at 0.45
to 0.8 of its schematic frequency, so the band plan would have to be redone if the DCO were drawn.

One corner's DCO bench takes about 4 minutes of CPU, most of it in the three sweep transients.

## Crossings

We ran the sweep deck once, outside CI, at the two crossings of temperature against process, with the passives
following the process. The DCO misses its range at both, so these cases are listed here as open.

| Crossing | Lowest (band 0, fine 0) | Highest (band 31, fine 255) | Row missed |
|---|---|---|---|
| ss, -40 C, 1.71 V, passives high | 324 MHz | 811 MHz | dco_fmax |
| ff, 125 C, 1.71 V, passives low | 946 MHz | 1669 MHz | dco_fmin |

At slow and cold the bench itself stops, because bands 0 to 8 run slower than 530 MHz and leave fewer than two
edges in a 3.8 ns window, so the slow-and-cold figures were read with a 0.7 ns settling time. The fast-and-hot
figures are the bench's own (overlap 0.79, least fine-to-step ratio 4.8).

The spread comes mostly from the ring's pull-up. At -40 C the regular PMOS needs more than the 1.1 V that vtop
can reach with the headers saturated, and at 125 C the ring is no longer starved. A quick trial with
pfet_01v8_lvt pull-ups (W = 40, L = 0.35 um), held from the operating point rather than swept, narrowed the
range to 409 to 897 MHz at slow and cold and 743 to 1176 MHz at fast and hot, but it also lowered the top at tt
to 1117 MHz. The next step is to retune the lvt ring (smaller width, more current) and rerun every corner. In
that trial the DCO's supply current at slow and cold was also about 30% below tt with the headers still
saturated, which points at the bias cell's current.
