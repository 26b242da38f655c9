# DTC layout: the clear pulse did not reach the output latch

Layout script layout/dtc.tcl, testbench bench/dtc.py through the blocks bench.

In the second placement the clear-pulse cells (two inverters, the two dlygate4sd1_1, the inverter and the NAND that makes wipe_b) sat with the code inverters at the right end of the device row, about 230 um from the output latch. Their wipe_b track ran along the channel next to idle_b and code_i6, and extraction gave it 73.5 fF. The nand2_1 that drives it could not pull it down within the pulse, so wipe_b fell only to 0.86 V, the latch kept out high, and the DTC bench stopped on its settling run ("start edge 0 has 0 out edges", run build/runs/laitro_dtc_tt2). LVS matched, because the wiring was right.

The clear-pulse cells now sit in the same group of cells as the output latch, so wipe_b is 9.8 fF of wire (`signoff extract signoff/dtc.toml dtc`), and the DTC bench ran through on the next placement (run build/runs/laitro_dtc_tt3). Only the clear input runs the long way now, and it is driven from outside the block.
