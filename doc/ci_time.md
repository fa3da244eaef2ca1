# CI time

CI's limit is 60 minutes. Every step that adds work to CI records its measured time here, on all cores of the machine and under `taskset -c 0,1`, which stands for a 2-core machine. The runs below were made on an 8-core machine, in a fresh clone of main with an empty HOME and CI=true, timed with `/usr/bin/time`.

| Run | 8 cores | 2 cores (`taskset -c 0,1`) |
|---|---|---|
| `bash .ci/run` whole (apt, pip, build, both signoff runs, pytest) | 32.0 s | 67.1 s |
| `signoff run signoff/ovel.toml` | 11.3 s | 22.4 s |
| `signoff run signoff/ovel_skew.toml` | 14.0 s | 36.7 s |

The library held one cell, `ovel_lsup_1`, with no Liberty, no routed block and no fault entries, so the signoff runs covered drc, lvs, pex, lef, original, abutment and the spec rows (contention, static current and the lowest-VDD stretch row). The lowest-VDD bench steps VDD down in 20 mV steps until the cell stops switching, one transient a step, and is the largest share of each spec check. Before that bench was added the whole `.ci/run` took 15.6 s on 8 cores and 28.4 s on 2.
