# CI time

CI's limit is 60 minutes. Every step that adds work to CI records its measured time here, on all cores of the machine and under `taskset -c 0,1`, which stands for a 2-core machine. The runs below were made on an 8-core machine, in a fresh clone of main with an empty HOME and CI=true, timed with `/usr/bin/time`.

| Run | 8 cores | 2 cores (`taskset -c 0,1`) |
|---|---|---|
| `bash .ci/run` whole (apt, pip, build, both signoff runs, pytest) | 15.6 s | 28.4 s |
| `signoff run signoff/ovel.toml` | 6.5 to 6.9 s | 15.4 s |
| `signoff run signoff/ovel_skew.toml` | 5.0 to 5.6 s | 9.6 s |

The library held one cell, `ovel_lsup_1`, with no Liberty, no routed block and no fault entries, so the signoff runs covered drc, lvs, pex, lef, original, abutment and the spec rows only. The two signoff runs were each made twice, and both values are given where they differed.
