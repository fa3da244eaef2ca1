# CI time

CI's limit is 60 minutes. Every step that adds work to CI records its measured time here, on all cores of the machine and under `taskset -c 0,1`, which stands for a 2-core machine. The runs below were made on an 8-core machine, in a fresh clone of main with an empty HOME and CI=true, timed with `/usr/bin/time`.

| Run | 8 cores | 2 cores (`taskset -c 0,1`) |
|---|---|---|
| `bash .ci/run` whole (apt, pip, build, extraction, characterisation, datasheet, both signoff runs, pytest) | 379.0 s | 428.4 s |
| `python3 -m ovel lib` (both corners, 20 ngspice processes) | 35.6 s | 45.0 s |
| `python3 -m ovel datasheet` (with `sg13g2_LevelUp`) | 2.2 s | 3.4 s |
| `signoff run signoff/ovel.toml` | 28.7 s | 47.6 s |
| `signoff run signoff/ovel_skew.toml` | 44.5 s | 93.5 s |
| pytest inside `.ci/run` | 232.8 s | 171.4 s |

The library held one cell, `ovel_lsup_1`, with its Liberty at tt and ss, its Verilog model and datasheet, no routed block and no fault entries. `signoff run signoff/ovel.toml` covered drc, lvs, pex (with wire resistance), lef, original, abutment, logic, liberty, arcs, rebuilt and the spec rows (contention, static current and the lowest-VDD stretch row). The lowest-VDD bench steps VDD down in 20 mV steps until the cell stops switching, one transient a step, and is the largest share of each spec check. Most of the pytest time is `tests/test_variants.py`, which runs the kit's `run_drc.py` (with `--mp=2`) and `run_lvs.py` on two other sizings of the cell, one after the other. Its two cases took 135 s and 133 s on 8 cores in a run outside CI on the same day, about three times what they took on the host of the earlier measurement, so the pytest rows move with the host more than with the tests. The 8-core pytest row is longer than the 2-core one. Short jobs of ours (two datasheet runs and a few test files) ran beside the 8-core run, and a characterisation on cores 2 to 7 ran beside the 2-core run, so these two rows carry that noise. The step rows were timed one after the other in the CI clone after `.ci/run` had finished. A last clean-clone `.ci/run` of this step on 8 cores, with nothing of ours beside it, took 253.6 s, 160.3 s of it pytest.
