# Lock window frozen by an early PFD count

Files: rtl/lock_detect.sv; the `lead` runs of `python3 -m bench.logic sweep` (preset starts at 9.95 with the first edge 30 to 300 ps early, on the logic bench's corner file with the detector offset moved to the loop's lock point of −18 ps).

The first version of the frequency check counted the cycles with a PFD output still high over the lock window and declared lock at the window's end only if the count was 4 or less. Once a window completes, though, the steady flag holds and lock is decided again every cycle without a new window, so the count of the first window stayed frozen. A preset start with a leading edge has many such cycles in its first window while the PFD sorts out its pairing, and none after. In a scratch model run of that kind lock came only after the backstop had re-acquired the loop, about 9 us late.

A fifth cycle with a PFD output still high now restarts the window, like a drift of the integrator or a long run of equal signs, and the count goes on while the window stays complete. In the sweep (build/logic-sweep) the starts 300, 100 and 30 ps early lock at 5.85, 3.45 and 3.29 us with no re-acquisition.

The PFD needs no separate re-arming at the start of tracking. A PFD paired one edge off keeps its output high until a divided edge arrives after its reference edge. Leads of a few hundred picoseconds are pulled in within the first few tens of cycles; the leads of up to about 3 ns that the divider's release gives are pulled in in the acquisition gear (logic-preset-release-lead.md).
