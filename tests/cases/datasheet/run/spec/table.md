| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Highest DCO frequency (schematic, DCO bench) | at least 1000 | 1107.4 | MHz | ss | 1107.4 | 1416 | met on the schematic |
| Least band overlap in each mismatch sample (schematic, DCO bench) | at least 0.3333333 | 0.72 | band | tt sample 2 | 0.72 | 0.75 | met on the schematic |
| Largest DTC step (extracted layout, DTC bench) | at most 15 | 8.22 | ps | ss | 6.72 | 8.22 | met on the extracted layout |
| DTC INL over all codes (extracted layout, DTC bench) | at most 1 | 46.8 | LSB | ss | 16.5 | 46.8 | missed on the extracted layout (stretch) |
| Integrated jitter (model estimate) | at most 20 | 9.78 | ps | tt | 9.78 | 9.78 | met on the schematic |
| Lock declared after reset release (model) | at most 10 | 6.68 | us | tt | 6.2 | 6.68 | met on the schematic |
| Analog supply power in lock (schematic, closed-loop run) | at most 12 | 9.39 | mW | tt | 9.39 | 9.39 | met on the schematic |
| Failures of the self-checking logic bench | at most 0 | 1 | failures | tt | 1 | 1 | missed |
