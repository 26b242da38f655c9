# DCO fine DAC kicked its own bias line

## Symptom

In the first band sweep the fine code was stepped inside one transient (0, 128, 255 in turn for every band). The
frequency at fine 255 came out about 3% below the value found with the same code held from the operating point, and
the fine range read 8% of the carrier instead of 12%.

## Cause

The first DAC unit switched its current off by opening a series PMOS. The long source device then fell into deep
triode, and its gate-to-drain capacitance grew to about half its channel capacitance. Switching 255 such units moved
several picocoulombs onto the gate line, which carries about 9 pF of source gates and is driven only by the bias
cell's diode (some 45 kohm at 20 uA). The line took about 0.4 us to recover, far longer than a reference period.

## Fix

Each unit now steers its current instead of stopping it. The series PMOS passes the current into vtop when the
bit is set, and an NMOS dumps it to ground when the bit is clear, so the source always stays saturated and only
its small overlap capacitance sees the drain move. The drain still swings by the ring supply (about 1.1 V), so
a step of all 255 codes still gives only about 70% of its frequency change at once and the rest over the same
0.4 us. The band sweep therefore holds each fine code for a whole run and measures the settled table. The dumped
current costs at most 0.3 mW at fine 0.

The tail matters to the loop only for large code steps (band search and acquisition), because in tracking the fine
code moves by a few LSB at a time.

The gate line is now driven from a local diode in dco_output and each unit dumps into vdump near vtop, which
together take the tail down to the gate line's 15 ns time constant (see the gate-line note).
