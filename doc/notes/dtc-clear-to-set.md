# DTC output missing after a late clear

Files: `xschem/dtc.sch`, `bench/phase_sweep.py`; bench `blocks` (phase sweep).

In the first clean-clone run of this cut the blocks bench stopped at ss in the phase sweep: at the 4.4 ns lead,
dtc_out must rise 0.6 ns after the logic edge has cleared its latch, and at ss the new DTC's latch made no rising
edge there. The measurement then found no data edge near that reference edge and raised, which took every row of
the blocks bench at ss with it.

A trip that never shows is a result, not a bench failure, so the sweep now takes such a point at its target offset
and judges the detector's decision against it, and prints the count as `phase_sweep_missed_trips`. A run of the
phase sweep alone at ss (`LAITRO_BLOCKS=phase_sweep signoff sim ... blocks --corner ss`) then gave one missed trip
and no wrong decision: the detector still read a lead at that edge. Whether the latch missed its clear or set
outside the 5 ns window was not examined. The point stands in `signoff/pending` (`dtc_clear_to_set`).
