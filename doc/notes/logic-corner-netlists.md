# Logic corner file from stale netlists

Target `make logic-corner`; file tests/cases/logic_corner_tt.txt.

The first `make logic-corner` after the DCO and DTC changes of 21 December wrote a corner file with the old DCO and
DTC in it (lowest frequency 646.6 MHz and delay at code 0 1881 ps at tt, the figures of the clean-clone run of
951e287). The target ran `signoff sim` on `build/netlist/*.spice` without asking make to rebuild them from the
changed schematics, so the block benches simulated the netlists of the last `make`. The same run also stopped make
before the corner file was written, because `signoff sim` exits 1 when only some blocks are selected and the rows of
the others go unmeasured.

Both targets that run block benches outside CI (`logic-corner` and `channel-sweep`) now depend on `netlists`, and the
block run's exit status no longer stops them. The corner file's writer still fails on any block result that is
missing. The corner file was then written again from a fresh tt block run.
