# DTC: start pulse too short for the run latch

The rising edge of start is turned into a pulse that sets the run latch, whose output (idle) releases the ramp reset and drives the eight plate gates and the source switch buffer. With a pulse of five inv_1 delays (about 100 ps at tt) the latch never set: idle fell only to 1.0 to 1.3 V before the pulse ended, and the ramp stayed in reset.

The pulse now comes from a dlygate4sd3_1, about 0.6 ns wide, and the latch gate that drives idle is a nor2_4. A pulse longer than the shortest delay is harmless because the latch then releases the ramp when the pulse ends, after the trip, which only widens the trip pulse at the highest codes. The clear pulse of the output latch stays much shorter (two dlygate4sd1_1), because a trip 0.5 ns after the clear edge must still set out.

The delay gate has since gone. The start edge now sets the run latch through an AOI gate, and an armed latch ends the set as soon as the ramp runs, so the set lasts only as long as the latch needs (see dtc-design.md).
