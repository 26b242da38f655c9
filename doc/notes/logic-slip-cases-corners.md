# Slip and start-up write cases at ss and ff

Files: `bench/logic.py` (`python3 -m bench.logic corners`), `rtl/`, the model corner files of a `blocks` run.

The logic bench runs on the committed tt corner file alone. `python3 -m bench.logic corners FILE...` runs its slip
and start-up write cases (preset starts two bands low and high, DCO steps of -4% and +4% after lock, the downward
channel change, and the writes at eight instants of the start-up) on any model corner files, outside CI.

On the tt, ss and ff corner files of the clean-clone CI run of f556c41 (`build/signoff/laitro/spec/blocks/*/model/corner.txt`),
18 of the 21 cases pass. Every case passes at tt and ff. At ss three miss:

| Case at ss | Figure | Limit |
|---|---|---|
| `preset_bands_low` | lock at 10.19 us | 10 us |
| `preset_bands_high` | never locks in the run | lock within 10 us |
| `dco_step_down` | lock again 18.2 us after the -4% step | 10 us |

No slipping loop was declared locked in any of them, and the model's lock assertion held. The cause is not traced
yet. One candidate is the DCO's fine gain, which at ss is 0.328 MHz per LSB, the lowest of the three corners, so a
band-sized frequency error takes the most fine codes and the longest integrator walk to take up there.
