Check bench/dco_fastest_check.py (`make dco-fastest-check`), fault tests/faults/dco_keeper_half.patch on xschem/dco_stage.sch.

# DCO keeper fault

The row on the DCO's highest frequency comes from the DCO bench, which sweeps all 32 bands at three fine codes and
takes about 1,000 s of CPU a corner. A fault on that row would rerun it at every corner, so the keeper fault has a
check of its own. The check runs the fastest code alone (band 31, fine code 255) at ss, the corner with the least
margin on that row, through signoff on the project's netlists (a copy of signoff/laitro.toml named
laitro_dco_fastest with the bench `dco_fastest` added, run folder build/dco_fastest_check/sim). It settles the bias
cell as the DCO bench does, runs the DCO's one-code deck for 20 ns at a 12.5 ps step, and reads the mean frequency
over the last 10 ns. It fails with a line that begins `FAIL: the fastest DCO band` when that frequency is under the
specification's limit, which it reads from signoff/laitro.limits.toml. A ring that has stopped counts as 0 MHz. A
bench that can't run is no verdict: the check then exits with 2 and prints no failing line.

The fault is a slip in the ring's sizing. The cross-coupled keepers of each dco_stage are drawn at half the width
of the inverters (M3P and M4P at 20 um, M3N and M4N at 10 um) instead of a quarter, so each inverter has a stronger
keeper to overturn at every transition and the ring slows down.

| Fastest code (band 31, fine 255), MHz | tt | ss | ff |
|---|---|---|---|
| clean | 1266.3 | 1113.0 | 1421.1 |
| fault | 1018.2 | 889.0 | 1141.6 |
| DCO bench, clean-clone CI run of 8db0176 | 1261 | 1107 | 1416 |

The ss column comes from `make dco-fastest-check` on commit b68a6c8, clean in the worktree and with the fault on a
copy of the same files with the patch applied and its netlist remade (`make -B build/netlist/dco_stage.spice`).
The clean check ends with "The fastest DCO band at ss runs at 1113 MHz, over 1000 MHz" and exits with 0, the
patched one with "FAIL: the fastest DCO band at ss, band 31 and fine code 255, runs at 889 MHz, under the
specification's 1000 MHz". The tt and ff columns come from the check's bench at those corners on the same two
copies (`signoff sim build/work/dco_fastest.toml dco_fastest --corner tt,ff`). They show that the fault holds the
row at tt and ff, so a check at tt alone would miss it. The check reads within 0.5% of the DCO bench's band sweep at
every corner.

The bench took 20.7 s of ngspice CPU at ss, clean and with the fault, on a machine that other simulations shared.
`signoff run --only faults` on a copy of the configuration with this fault alone passed it in 48 s of wall time,
clean copy and patched copy together ("the command exited with 2 and printed 'FAIL: the fastest DCO band'").
