xschem/bias.sch; testbench bench/bias.py (deck bias)

# Bias cell

The bias cell makes two PMOS gate voltages, each from a switched-capacitor reference clocked by the 100 MHz
reference. vbp_dco sets the DCO's fixed current and comes from one large MIM plate. vbp_dtc sets the DTC's slope
current and comes from 36 of the DTC's own MIM units, so that the DTC's LSB is set by capacitor ratios and the
reference frequency. Both references share one non-overlapping phase generator. The cell has no start-up circuit,
because both references start from the clock, and without a clock neither output carries current.

## Ports

| Port | Direction | Function |
|---|---|---|
| clk | input | buffered reference, 100 MHz |
| vbp_dco | output | gate of a pfet_01v8 of W = 2 um and L = 1 um carrying the DCO's reference current, 21.5 uA at tt |
| vbp_dtc | output | gate of the DTC's source units (pfet_01v8, W = 8 um, L = 1 um) |
| vdd, vss | supply | 1.8 V |

## DCO reference

Cref is one 9.7 um square of cap_mim_m3_1 (about 0.19 pF). In the first phase it is charged to vdd. In the second
it is dumped into a low-Vt NMOS diode (W = 8, L = 1) at about 0.6 V, whose node vbn is smoothed by 3.2 pF, so
the mean current is Cref·fref·(vdd − Vdiode). The diode's voltage is copied 1:1 into a pfet diode of the DCO's
input geometry, whose gate is vbp_dco. A pfet of 20 by 10 um on vbp_dco serves as a 3.4 pF gate capacitor, which
with the diode's 11 kohm makes a 4 MHz pole on the reference's ripple.

We chose a single large plate because its edge term is small, so at the cap corners it moves about half as much
as the DCO's 1.8 um band units. About half of the slowest band's load is MIM, so the current follows the ring's
own cap corner at the bottom of the range and costs the top band only part of it. The low-Vt diode
keeps vdd − Vdiode from moving much with process and temperature. The crossings note for the DCO says why this
replaced the constant-gm core.

## DTC reference

Cref is 36 of the DTC's own units (cap_mim_m3_1, 1.2 um by 1.2 um). In the first phase it is charged to vdd through
a 3 um pfet. In the second it is dumped through a 6 um low-Vt nfet into a low-Vt nfet diode (W = 16, L = 4) that
sits near 0.75 V, so the mean current is Cref·fref·(vdd − Vdiode), about 18 uA at tt. The diode's node is smoothed
by 3.2 pF and copied 1:1 by a second low-Vt nfet of the same size into a pfet diode of one DTC source unit (W = 8,
L = 1), whose gate is vbp_dtc. That diode sits behind a cascode with its gate at vss, a 57th of the DTC's own, so it
sees the drain voltage of the DTC's units. The DTC has m = 57 of these units, so its slope current is 57 times the
reference. The switches, the long copy device and the cascode came from the DTC's miss at ss, −40 C and 1.71 V
(note "DTC: slow at ss, −40 °C and short at ff, 125 °C").

The DTC charges its ramp with I and steps its plates by vdd, so its LSB is vdd·Cu/I. With the reference current
above this becomes

LSB = Cu/(m·Cref·fref) · vdd/(vdd − Vdiode)

The unit's edge capacitance moves Cu by 21 to 25% at the cap corners, but Cu and Cref move together and cancel.
The factor vdd/(vdd − Vdiode) stays within about 7% over the corners, because the diode and the supply move in
the same direction.

## Bench

The bias bench (bench/bias.py) ramps the supply from 0 in 1 us and runs to 2.5 us. vbp_dco drives the DCO's own
input (a dco_output leaf) with the DCO's whole gate line behind it (75 header devices and 255 fine sources at
L = 2.7 um, drains at 1.1 V), and a 2/1 copy at vdd/2 that gives the reference current. vbp_dtc drives the DTC's source as the DTC
has it: 57 units behind their 40 um cascode, with the ramp held at 0.5 V, and the DTC's 3 pF hold capacitor. The
settling time is judged on the currents that the blocks draw, each averaged over a reference period so that the
references' ripple drops out:

| Figure | Current that stays within 1% of its final value |
|---|---|
| `bias_settle_dco_us` | the gate line's 75 headers and 255 fine sources (the ring's current), and the 2/1 copy on vbp_dco |
| `bias_settle_dtc_us` | the DTC's 57 source units |
| `bias_settle_us` | the later of the two |
| `bias_settle_nodes_us` | vbp_dco, vbp_dtc and the gate line's voltage, for comparison |
| `bias_start_count_needed` | the least settling count of the sequencer whose band search starts after `bias_settle_us` |

We judge currents rather than node voltages because near the end of settling a move of vbp_dtc by 1% (5.5 mV at
tt) moves the DTC's current by 3 to 5.5% over the corners, where 1% of the current is at most about 18 ps of the DTC's
delay at code 0. Each
time is counted from the end of the supply ramp and reads up to 5 ns late, because the period average is dated at
the end of its window.

## Results

Bias bench on the DCO's present gate line, one run per corner and crossing on 2026-12-21
(`LAITRO_BLOCKS=dco,bias signoff sim build/work/dco.toml blocks --corner CORNER` for tt, ss and ff, and `python3 -m
bench.crossings --blocks dco,bias` for the crossings). These runs had the DTC reference and the bench's vbp_dtc load
of before the DTC change (140 units of W = 2 um, L = 0.5 um at 0.5 V, no hold capacitor), so their DTC column is
that of the old load. The DCO current is the 2/1 copy's.

| Corner | settling (us) | started | DCO reference (uA) | DTC sources (mA) | power (mW) |
|---|---|---|---|---|---|
| tt | 0.24 | yes | 21.7 | 2.48 | 0.157 |
| ss | 0.33 | yes | 21.8 | 2.74 | 0.157 |
| ff | 0.18 | yes | 20.9 | 2.15 | 0.153 |
| ss, -40 C, 1.71 V, passives high | 0.45 | yes | 19.2 | 2.31 | 0.140 |
| ff, 125 C, 1.71 V, passives low | 0.21 | yes | 19.2 | 2.00 | 0.127 |
| tt, passives high | 0.32 | yes | 24.0 | 2.98 | 0.179 |
| tt, passives low | 0.22 | yes | 19.4 | 2.02 | 0.136 |

The table reads as it did with the first gate line (93 headers, sources at L = 2 um). The gate line is the last
node to settle at tt (0.243 us) and ff, vbp_dco at the fast and hot crossing and with passives low, and vbp_dtc at
ss, at slow and cold and with passives high. The settling at slow and cold, 0.45 us, leaves little of the 0.5 us in
the start-up budget. The DTC's current at tt, 2.48 mA, is the same as the first cut's, as it should be, since its
reference did not change.

## The DTC's own load

With the DTC reference of the DTC change and the bench's vbp_dtc load made like the DTC's source, the bias bench at
tt (`LAITRO_BLOCKS=bias signoff sim build/work/lead.toml blocks --corner tt`, 2026-12-21, on commit b78f76e) settled
in 0.508 us by its node voltages, with the 57 units carrying 0.97 mA. The 3 pF hold capacitor on vbp_dtc,
which the DTC needs against the cascode's kick near the threshold, is what the old load left out. In the clean-clone
CI run of 8db0176 the node voltages settled in 0.508, 0.553 and 0.476 us at tt, ss and ff.

## Settling of the currents

Bias bench on commit 5bf3cd2, one run per corner (`LAITRO_BLOCKS=bias signoff sim signoff/laitro.toml blocks
--corner CORNER --out build/runs/bias_CORNER`), about 20 s of CPU each with the machine shared:

| Corner | DCO current (us) | DTC current (us) | node voltages (us) | DCO reference (uA) | DTC sources (mA) | power (mW) |
|---|---|---|---|---|---|---|
| tt | 0.331 | 0.597 | 0.508 | 21.7 | 0.965 | 0.156 |
| ss | 0.374 | 0.655 | 0.553 | 21.8 | 1.118 | 0.158 |
| ff | 0.276 | 0.563 | 0.476 | 20.9 | 0.818 | 0.151 |

At the crossings of `bench/crossings.toml`, one bias run each on commit 68889d5 (`make work-config WORKER=modelrows`,
then `LAITRO_BLOCKS=bias signoff sim build/work/modelrows.toml blocks --corner CROSSING`):

| Crossing | DCO current (us) | DTC current (us) | node voltages (us) | DTC sources (mA) |
|---|---|---|---|---|
| ss, −40 °C, 1.71 V, passives high | 0.439 | 0.815 | 0.737 | 1.052 |
| ff, 125 °C, 1.71 V, passives low | 0.290 | 0.518 | 0.417 | 0.766 |
| tt, passives high | 0.358 | 0.640 | 0.539 | 1.188 |
| tt, passives low | 0.308 | 0.598 | 0.507 | 0.774 |

The DTC's current is the last to settle everywhere, about 0.1 us after the node voltages. The corners are within
the 0.7 us that the start-up budget gives the bias and the DCO's start, but slow and cold is not (0.815 us).

The band search must not start before the DTC's current is within 1%, because the search's first decisions see
the DTC's delay through the divided edge. The logic starts the search at cycle START_CYCLES + 1 after reset release
(cycle 33 with today's 32), which is 0.33 us, while the DTC's current is still 65%, 51% and 73% low at tt, ss
and ff. Taking reset release
at the end of the supply ramp, the count must satisfy 10 ns × (START_CYCLES + 1) ≥ the DTC's settling time:

| Corner | DTC current settled (us) | first cycle allowed | START_CYCLES at least |
|---|---|---|---|
| tt | 0.597 | 60 | 59 |
| ss | 0.655 | 66 | 65 |
| ff | 0.563 | 57 | 56 |
| ss, −40 °C, 1.71 V, passives high | 0.815 | 82 | 81 |

The bench prints the last column as `bias_start_count_needed`. A count of 69 starts the search at 0.70 us, the
budget's figure, and covers the three corners with 45 ns of margin at ss, but not slow and cold. A count of 85
(0.86 us) covers every crossing too. Either needs a 7-bit counter in the sequencer, because the 6-bit one holds a
count of 64 at most, and they add 0.37 and 0.53 us to every start from reset, where the worst start from reset at
ss already locks at 9.89 us (model-lock-time.md). A faster vbp_dtc path would avoid that cost.
