# CI time

CI's limit is 60 minutes. Every step that adds work to CI records its measured time here, on all cores of the machine and under `taskset -c 0,1`, which stands for a 2-core machine. The runs below were made on an 8-core machine, in a fresh clone of main with an empty HOME and CI=true, timed with `/usr/bin/time`.

| Run | 8 cores | 2 cores (`taskset -c 0,1`) |
|---|---|---|
| `bash .ci/run` whole (apt, pip, build, both signoff runs, pytest) | 127.6 s | 192.5 s |
| `signoff run signoff/ovel.toml` | 15.1 s | 25.1 s |
| `signoff run signoff/ovel_skew.toml` | 16.4 s | 57.6 s |
| pytest inside `.ci/run` | 94.5 s | 104.6 s |

The library held one cell, `ovel_lsup_1`, with no Liberty, no routed block and no fault entries, so the signoff runs covered drc, lvs, pex (with wire resistance), lef, original, abutment and the spec rows (contention, static current and the lowest-VDD stretch row). The lowest-VDD bench steps VDD down in 20 mV steps until the cell stops switching, one transient a step, and is the largest share of each spec check. Most of the pytest time is `tests/test_variants.py`, which runs the kit's `run_drc.py` (with `--mp=2`) and `run_lvs.py` on two other sizings of the cell, one after the other.
