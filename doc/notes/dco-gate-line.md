xschem/dco_output.sch, xschem/dco_dac_unit.sch, xschem/dco_stage.sch; testbench bench/dco.py (deck dco_dynamics)

# DCO gate line driven from the bias cell's diode

## Symptom

In the first cut the DCO's gate line (the gates of every header and fine source, some 10 pF) hung on the bias
cell's diode, about 45 kohm, so its time constant was about 0.45 us. After enable the frequency crept from 1023
to 997 MHz over 300 ns, and a fine-code step arrived 70% at once and 30% over 0.4 us. The loop's transistor run
and the compensating jump at a band step both suffered from it.

## Cause

Two things moved the line. Enable pulled the whole line to vdd while the DCO was stopped, so every start had to
discharge it through the diode. Each fine unit dumped its current to ground while its bit was clear, so its
source's drain swung by the ring supply (about 1.1 V) at every code change and kicked the line through the
overlap capacitance.

## Fix

We now drive the line locally and keep it biased while the DCO is stopped:
- dco_output copies vbp_dco into an NMOS mirror (40 uA) that feeds a diode of four header devices (80 uA). The
  line (75 header devices and 255 fine sources) sees about 2 kohm, a time constant near 15 ns.
- A 50 kohm and 1 pF filter in front of the copy takes out the bias cell's 100 MHz ripple (see the reference
  ripple note).
- Enable no longer touches the line. It opens a footer (W = 60 um) under the ring's NMOS, so vtop rises to vdd
  and the ring draws nothing while the line stays where it is.
- Each fine unit steers its current between vtop and vdump with a pair of PMOS switches. vdump is held near
  vtop by a wide PMOS to ground, so the source's drain moves by about 0.2 V at a code change instead of 1.1 V.

The price is the driver's 120 uA and the dumped fine current, which now flow also while the DCO is stopped
(`dco_stopped_current_ua`).

## Results

The dynamics deck starts the DCO from enable at the code nearest 1 GHz less 19 LSB, then steps the fine code by
+38 LSB 90 ns after enable and runs 80 ns more. Frequencies are taken over windows of one reference period so
that what is left of the reference ripple averages out. `dco_start_error_pct` is the largest error from 50 ns
after enable, against the mean over the 20 ns before the step. `dco_fine_step_error_pct` is the error of the
window that starts 50 ns after the step, as a share of the step, against the mean over the last 20 ns. The
limits are 0.2% and 2%.

DCO bench on the scaled ring of the DCO note (Range margin and power), one run per corner and crossing on
2026-12-21 (`LAITRO_BLOCKS=dco,bias signoff sim build/work/dco.toml blocks --corner CORNER` for tt, ss and ff, and
`python3 -m bench.crossings --blocks dco,bias` for the crossings), before and after the bias path's change of the
DCO note (Noise of the bias path). The runs after it are on commit 4180b8b, the crossings through a configuration
from `make work-config WORKER=noise` (`LAITRO_BLOCKS=dco,bias signoff sim build/work/noise.toml blocks --corner
CROSSING`).

| Corner | dco_start_error_pct, before | after | dco_fine_step_error_pct, before | after |
|---|---|---|---|---|
| tt | 0.085 | 0.086 | 0.72 | 0.37 |
| ss | 0.102 | 0.153 | 0.75 | 0.55 |
| ff | 0.079 | 0.069 | 1.33 | 0.81 |
| ss, -40 C, 1.71 V, passives high | 0.087 | 0.086 | 0.35 | 0.53 |
| ff, 125 C, 1.71 V, passives low | 0.151 | 0.170 | 0.59 | 0.43 |
| tt, passives high | 0.059 | 0.062 | 1.55 | 0.62 |
| tt, passives low | 0.106 | 0.112 | 1.09 | 0.20 |

The fine-step error is larger than with the first ring (31 headers a stage, at most 0.90%), but it stays within 2%
everywhere. After the bias path's change the start error grew at the two hot corners (to 0.153% at ss and 0.170% at
the fast and hot crossing) and not elsewhere. XM21 and XM22 now put about 2 pF on the driver's mirror node, and
XM22's wider overlap couples more of the line's kick into it, so the node most likely recovers more slowly where
its gm is lowest. We did not simulate that node apart.

We did not run the first-cut DCO through these decks. Its figures in the symptom above are the design review's.

Right after enable the ring runs fast for about 30 ns, because vtop starts at vdd and has to come down to the
level where the ring draws the header current. After a fine step the first periods overshoot and settle within
about 20 ns as vdump and the steered sources find their new level.
