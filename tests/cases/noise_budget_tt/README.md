These two files were written by `bench/noise_budget.py` in the tt `blocks` bench of commit 7821c1d
(`LAITRO_BLOCKS=dco,divider,dtc,detectors,noise_budget,model signoff sim signoff/laitro.toml blocks --corner tt`,
21 December 2026) and copied here unchanged. `tests/test_model_noise.py` fits the model's DCO noise to them.
