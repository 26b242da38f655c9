These two files were written by `bench/noise_budget.py` in the tt `blocks` bench with
`LAITRO_BLOCKS=dco,divider,dtc,detectors,noise_budget` on 21 December 2026 and copied here unchanged. The same
bench of commit 7821c1d, with the model added, wrote the same two files again. `tests/test_model_noise.py` fits the
model's DCO noise to them.
