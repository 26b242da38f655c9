# Model replay of the ten transistor cycles

Testbench bench/loop.py; bench `loop`.

`model_step_error_pct` compares the model with the settling run, whose DCO is a d_osc through the same band table,
so it cannot see an error of the table itself. The loop bench now also replays the ten transistor cycles on the
model: the same presets, band, trimmed fine code and k, the ten-cycle run's first edge error as the model's start,
the settling run's lock point as the detector's offset, no noise, and LMS off. The two runs' edge errors go to
`ten_cycle_errors.csv` in the run folder, and `loop_ten_cycle_model_worst_diff_ps` prints their largest difference,
cycle by cycle. This is a printed figure, not a row. The loop bench has no fine-step response of its own, so the
model's DCO steps at once, and its DTC is the straight line through codes 0 and 128.

At tt (`signoff sim signoff/laitro.toml loop --corner tt --out build/signoff/loop3_tt`, 21 December 2026):

| Cycle | 1 | 2 | 3 | 4 | 6 | 8 | 10 |
|---|---|---|---|---|---|---|---|
| transistors (ps) | 3.7 | 9.1 | 24.8 | 39.5 | 56.1 | 68.4 | 59.1 |
| model (ps) | 3.7 | −41.1 | −95.6 | −130.9 | −201.7 | −273.5 | −351.1 |

The model runs about 40 ps a cycle ahead, because the band table reads the DCO about 0.46% faster than the DCO in
place: the table gives 994.1 MHz at band 23 and fine 128, and so about 994.9 MHz at fine 130, where the trim run
found 990.28 MHz over its last ten cycles. The band table comes from the loop bench's own sweep, which starts from
the DCO bench's bias run with the ring stopped and reads each band within 5 ns, and the trim run from the DCO in
place after 300 ns with the ring running, which pulls vbp_dco about 2 mV lower (loop-transistor-start.md). Which of
these, or the sweep's output load, gives the 0.46% has not been run apart. The model's band tables from the DCO
bench carry the same sweep, so the model's absolute frequencies are likely off by a similar share, which its fine
loop takes up in the code but which shifts the settled fine code by about 12 LSB.
