# PFD arbiter

We first considered a flop that samples down on the ref edge. It has a dead zone of one clock-to-Q plus one setup time (about 400 ps), inside which an fb edge that came first still reads as ref first. The arbiter therefore takes the two PFD flop outputs (up_q and down_q), which have matched clock-to-Q paths, into a NAND mutual-exclusion pair. The earlier output wins the grant and holds it while both are high. A NAND SR latch keeps the last grant after the reset has cleared both flops, so first changes only when the next cycle's earlier edge arrives.

The threshold was within 1 ps of zero at tt and ff and about +4 ps at ss (fb 3 ps late still read as fb first), from the unequal loads of the AND's two inputs on up_q and down_q. This is well inside what band search and acquisition need.
