# Fault checks after the DTC was drawn

Files: `Makefile` (`work-config`), `bench/dco_fastest_check.py`, `bench/dtc_curve_check.py`, `signoff/laitro.toml`.

Three things broke the fault checks once the DTC had its layout key and the decks loaded vbp_dtc with it.

- `make work-config` inserted the worker's `name` after every line that starts with `include =`. The new `[spice]`
  table has one too, so signoff refused the copy (`unknown setting spice.name`), and both `make dtc-curve-check` and
  `make dco-fastest-check` stopped before any bench ran. The name now goes after the first line only.
- The DCO fastest-band check listed the DCO's cells and the bias, but the bias deck now loads vbp_dtc with an idle
  DTC, so ngspice stopped on `unknown subckt ... dtc`. The DTC is now among the check's cells, which also makes it
  run on the extracted DTC like every other bench. At ss it reads 1100 MHz clean.
- The DTC curve fault patched M74 in the schematic only, so the drawn DTC no longer matched it. The patch now
  changes the layout script's top plate pull-up too, and the fault rebuilds the layout.

We saw all three on 21 December before the clean-clone CI run of f556c41, by running each check in a copy of the
project. The fourth problem, a model stop in the patched DTC curve check, is in dtc-curve-fault.md.
