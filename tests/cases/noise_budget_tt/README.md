These two files were written by `bench/noise_budget.py` in the tt `blocks` bench with
`LAITRO_BLOCKS=dco,divider,dtc,detectors,noise_budget` on 21 December 2026, on the DCO of commit 3f3edfe, and
copied here unchanged. `tests/test_model_noise.py` fits the model's DCO noise to them.
