# Transistor run starts away from lock

The ten-cycle transistor run trims the fine code from the DCO's frequency just before the divider is released, to
start 100 ps late. The transistor DCO still creeps about 2% upward for some 0.5 us after the logic loads the preset
band and fine code, because a code step couples into its 10 pF gate line, which the bias cell recovers slowly. The
trim therefore overshoots, and in the CI run the ten cycles started 0.87 ns early at tt, 0.73 ns early at ss and
0.46 ns late at ff. The count and sign checks still hold, apart from one count at tt where the drifting edge met a
modulus change.

This is not fixed yet. Either the logic should drive the preset codes from reset, so the DCO settles before the
divider is released, or the DCO's gate line should be made stiff to code steps. It stands in the pending list.
