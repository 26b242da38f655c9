# Preset starts released as the sequencer releases the divider

Files: `rtl/lock_detect.sv`, `rtl/sequencer.sv`, `rtl/laitro_control.sv`, `model/laitro_model.sv`,
`tests/cases/logic_preset_release.txt`, `bench/logic.py`, `bench/model.py`.

## Fault

The sequencer releases the divider on a logic edge, and the divider counts from the next DCO edge, so a preset
start's first divided edge lands wherever that release puts it. The model used to place it `phase_error_ps` after a
reference edge, as the loop bench does, so no bench started with the lead that the circuit gives. With the run key
`preset_release`, the model's preset start counts from the next DCO edge as a cold start does. On the logic of
2bdb7c3, the release group of `python3 -m bench.logic sweep` (preset starts on their band every 0.05 from 8.0 to
10.0, seeds 1 to 8, run on 23 December on the tt corner file and on the model corner files of tt, ss and ff block
runs of the same day) left tracking for the band search in 286, 269 and 280 of 328 starts at tt, ss and ff. Three,
nine and seven of them locked after 10 us (worst 10.1, 15.7 and 10.4 us).

## Cause

In these starts the first divided edge leads its reference by up to 2.8, 2.7 and 3.1 ns at tt, ss and ff. While the divider is held, every reference edge sets
the PFD's `up`, so the first divided edge clears a stale `up`, and the PFD then pairs each divided edge with the
reference edge after it. Its output is high at every logic edge until a divided edge comes after its reference
edge. The bang-bang loop pulls the lead in at its tracking gear's rate, about 100 cycles for 0.9 ns and 160 for 2.6
ns. The two-window rule reads 16 PFD cycles in each of two 64-cycle windows as a slip. Since f84dca1 a loss on
presets runs the band search, so a start on the right band ran the whole search of about 2.6 us.

## Fix

A loop whose PFD output has been high at every logic edge since it began tracking, for 16 cycles and with no slip
held, is paired one edge off (`paired_off` from `lock_detect`). On presets the sequencer then opens the acquisition
gear window that a band step opens. Its proportional step of 15 LSB, against the tracking gear's 2, pulls the lead in
about seven times faster, and its mask holds the loss rules until the loop is steady. A start on a wrong band whose first
edge is near its reference shows its first slip run only after quiet cycles, so it still meets the slip rule and
runs the search.

## Attempts

Each was tried on the tt corner file with 328 released starts (runs outside the bench).

- The two-window rule left out for a loop on presets that does not slip: 11 starts over 10 us, worst 17.8 us. The
  tracking gear rang for about 700 cycles after a 2.6 ns lead, so the backstop fired and ran the search.
- A loss on presets without a slip sent to acquisition rather than the search, as the logic of 1f82047 did:
  3 over 10 us, worst 11.6 us. Acquisition cut in at cycle 128 on leads that were nearly pulled in.
- Every preset start in the acquisition gear: no start over 10 us. But the loss rules were held through the
  window, so preset starts two bands off locked at up to 10.5 us, and `short_dtc` stopped the model on its residue
  check.
- The gear opened on any run of 16 PFD cycles without a slip: a start one band low at 9.95 locked at 16.2 us,
  because its first slip run opened the gear.

## Results

On the logic of this fix and the same corner files, the release group of `python3 -m bench.logic sweep` locks every
start on its band without leaving tracking at tt and ff (worst 6.80 and 7.12 us). At ss one start misses
(`release_9.15_8`, 15.7 us, as on the logic of 2bdb7c3). Its preset fine code is 85 on band 25, at the edge of the
window set by the stored band step of 48 LSB, where the ring at ss steps by 96. The band steps back and forth, and
the backstop runs the search (`logic_preset_window_edge_ss` in `signoff/pending`). In the clean-clone CI run of dba4b01 the blocks bench's 72 released starts a corner lock within 6.01, 5.37 and 6.65 us at tt, ss and ff, none leaving tracking, and the logic bench's cases are as above. `preset_release` passes at tt,
and under `python3 -m bench.logic corners` at ss and ff (worst 6.01, 5.37 and 6.65 us). Every other case of the
logic bench and of `corners`, the sweep's cold, k preset, DCO step and write groups and every model row of the blocks
bench at tt, ss and ff gave the same figures as on the logic of 2bdb7c3. The sweep's placed leads of 30 to 300 ps
now lock within 5.04, 3.92 and 4.08 us (9.03 us at ss before, a miss), and its worst preset start off its band at ff
within 9.22 us (9.37 before).

Channel writes into released starts, outside the benches (9.95 to 8.5 and 8.2 to 9.7 at cycles 30 to 100, seeds 1 to
8, 112 runs a corner on the same corner files): one run at ff relocks 10.11 us after its write against 8.76 us at
worst on the logic of 2bdb7c3, after a band search that ended two bands high (`logic_release_write_ff` in
`signoff/pending`); over the three corners 32 runs relock after 8 us against 37 before.
