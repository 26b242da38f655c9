# Crossings run: benches edited under a running run, and the divider at crossing names

Generator `bench/crossings.py` (`make crossings`), results `doc/crossings.csv` and `doc/crossings.md`.

The first run of `make crossings` on this design was started in the working tree while the block benches were
being edited for their CPU. Each block starts a new Python process, so a block could have read a bench half way
through an edit. We stopped that run and ran the generator again in a separate worktree at commit b5cfd26, and the
generator now names the commit it ran on, with "uncommitted changes" added when the tree differs from it.

That run left the divider empty at every crossing. The divider bench chose its test frequency from a table keyed by
the corner's name (tt, ss, ff), so a crossing such as ss_cold raised a KeyError before the first simulation. The
generator reported it only as "the bench printed no figure". The table is now keyed by the process, and a block
that prints nothing has the last line of its log quoted in the table. The same run also stopped the DTC at ff_hot,
where the solver took a 5.03 ps step inside a ramp under the DTC bench's old step guard.

Rerunning everything for two blocks would have cost about three hours of CPU, so the results now sit in
`doc/crossings.csv`, one row a figure with its commit, and `--blocks dtc,divider` replaced only those two blocks
(commit 06cf454, 0 of 8 runs failed). The b5cfd26 rows were read back from that run's table, to four significant
figures, because its logs had been overwritten block by block.
