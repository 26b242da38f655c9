# Logic timing at the slow corner

Files: rtl/*.sv and flow/logic.sdc; bench `flow` (`signoff sim signoff/laitro.toml flow --corner tt`).

The routed logic holds every setup check at the fast corner except the unregistered arbiter and PFD inputs, and holds every hold check at both corners. At the slow corner (ss, 1.60 V, 100 C) it misses setup in five places. The figures below are from the flow bench run on b1b6b7a (`signoff sim signoff/laitro.toml flow --corner tt --out build/runs/flow2`), with the logic of that commit, whose `first`, `up` and `down` still reach the state machines unregistered. The bench prints the worst slack of register paths, input paths and output paths, and the rest come from report_checks on that run's routed block with the same SDC and Liberty.

| Paths | Worst slack at the slow corner | Cause |
|---|---|---|
| `up`, `first`, `down` to the fine code | -7.35 ns (at the fast corner -0.97 ns) | they pass through the loop filter before any register, against a 2 ns bound |
| register to register | -3.20 ns | the sequencer's window count, the loop filter's band step and fine jump, and the thermometer decoder's input take about 13 ns of logic in one cycle |
| `early` to the band search's step register | -2.32 ns | `early` arrives 0.3 ns after the reference edge and feeds that arithmetic within the half period before the logic edge |
| outputs to the blocks | -1.95 (`dtc_code` and `modulus` -1.13) ns | the clock tree alone takes 1.35 to 1.59 ns, before 0.8 to 1.2 ns from a flip-flop's clock to its output |
| `lock` and `prdata` to the bus | -0.04 ns | the same tree and flip-flops against the 3 ns left of the half period |

The first is the missing register of the design review's T11, and registering the three inputs once moves those paths onto a register each. The second and third need a pipeline stage in the fine-code path (the specification allows one cycle) and `early` registered at the logic edge before it is used, as the plan's timing within a reference period has it.

The outputs can't meet the plan's 1.5 ns at this corner with a tree of this depth, however the logic is written. The plan counts the logic edge at +5 ns and the outputs settled at +6.5 ns, and the earliest modulus clock in lock comes at +7.3 ns. Here `dtc_code` and `modulus` settle 2.63 ns after the logic edge, at +7.63 ns, so a modulus or DTC code could be caught in transition in lock at the slow corner. The tree's latency has to enter the plan's timing, for example as a later divider release or an output register clocked from the tree's root.
