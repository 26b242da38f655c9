# DTC output missing after a late clear

Files: `xschem/dtc.sch`, `bench/phase_sweep.py`; bench `blocks` (phase sweep).

In the first clean-clone run of this cut the blocks bench stopped at ss in the phase sweep: at the 4.4 ns lead,
dtc_out must rise 0.6 ns after the logic edge has cleared its latch, and at ss the new DTC's latch made no rising
edge there. The measurement then found no data edge near that reference edge and raised, which took every row of
the blocks bench at ss with it.

A trip that never shows is a result, not a bench failure, so the sweep now takes such a point at its target offset
and judges the detector's decision against it, and prints the count as `phase_sweep_missed_trips`.

We then looked inside the latch. The phase sweep was run alone at ss (`LAITRO_BLOCKS=phase_sweep signoff sim` on a
private copy of the configuration, 2026-12-20: 22 points, 0 wrong decisions, 1 missed trip), and its deck was run
again by hand in a copy of the run folder with the DTC's inner nodes saved. At the 4.4 ns lead the clear reaches
the DTC 0.17 ns after the reference's falling edge (through the reference buffer), wipe_b falls 0.17 ns later, and
the ramp trips 0.24 ns after that, 0.43 ns after the clear. Out would fall about 0.33 ns after the clear, but
sensed_b is already on its way down, so the NAND never sees both inputs high and out simply stays high through the
clear. There is no new rising edge, and the detector reads dtc_out high at the reference edge, which is a lead.

So a trip that comes within about 0.45 ns of the clear at ss merges with the previous high level, and the decision
keeps its right sign. This is the behaviour that the architecture relies on (dtc_out high from its trip to the next
logic edge, so leads up to 5 ns read right). Such a lead only occurs far outside the lock window, where the PFD
acquires, and the PFD takes the DTC's unlatched trip output, which does not pass through this latch. Nothing is
changed in the circuit.
