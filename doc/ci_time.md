# CI time

CI's limit is 60 minutes. Every step that adds work to CI records its measured time here, on all cores of the machine and under `taskset -c 0,1`, which stands for a 2-core machine. The runs below were made on an 8-core machine, in a fresh clone of main with an empty HOME and CI=true, timed with `/usr/bin/time`.

| Run | 8 cores | 2 cores (`taskset -c 0,1`) | Measured with |
|---|---|---|---|
| `make views` on the rested latch (build, extraction, both Liberty corners from the opposite-edge arcs, the kit cell, datasheet, block top), while other simulations shared the machine | 715.9 s | not measured | the rested latch |
| the spec check inside `signoff run signoff/ovel.toml` (with the history rows at tt and ss) | 178 s | | the rested latch |
| the faults check inside `signoff run signoff/ovel.toml` (four faults, the static row among them) | 115 s | | the rested latch |
| the spec check inside `signoff run signoff/ovel_skew.toml` (with the history rows at sf cold) | 385 s | | the rested latch |
| the spec check inside `signoff run signoff/ovel_fast.toml` (with the history rows at ff hot) | 202 s | | the rested latch |
| `python3 -m ovel size ovel_lsup_1 --workers 4` (48 candidates, not part of CI) | 17 min 56 s | | the rested latch |
| `bash .ci/run` whole, with `ovel_lsup_1` adopted from the loop (the re-check in `make test`, the loop's start-only run, adopt and re-check in pytest, the fault built by the patched loop and adopted) | 1857.3 s | not measured | the loop's adopted cell |
| `python3 -m ovel recheck ovel_lsup_1`, one chosen cell at two loads (`make recheck` in `make test`) | 48.0 s | | the loop's adopted cell |
| `make size` in a fresh clone (setup, 48 candidates, the final check; not part of CI) | 13 min 18 s (the search alone, work tree) | 55 min 0 s | the loop's adopted cell |
| `bash .ci/run` whole, with `ovel_lsup_1` redrawn (a larger cell, characterisation points after a reset, the block's clearance check, the variants and faults re-made) | 1440.4 s | not measured | the redraw |
| the faults check inside `signoff run signoff/ovel.toml` (the loop fault errs on its clean copy) | 38 s | | the redraw |
| pytest inside `.ci/run` (475 passed, 4 listed misses) | 623.8 s | | the redraw |
| `bash .ci/run` whole (as below, with three faults, the stress rows at sf and the stress study's tests) | 762.3 s | 975.6 s | the stress study |
| the faults check inside `signoff run signoff/ovel.toml` (the loop fault and both swapped-input faults, side by side) | 57 s | 69 s | the stress study |
| pytest inside `.ci/run` | 443.1 s | 464.3 s | the stress study |
| `tests/test_study.py` and `tests/test_faults.py` alone, on one core (`taskset -c 4`) | 156.2 s | | the stress study |
| `python3 -m ovel study` (six stages at seven points, 7 jobs, not part of CI) | 82.8 s | | the stress study |
| `bash .ci/run` whole, before the stress study (with both swapped-input faults) | 604.6 s | | the swapped-input fault |
| `bash .ci/run` whole (apt, pip and the kpex venv, build, extraction, characterisation, datasheet, block, three signoff runs with the loop fault, pytest) | 615.3 s | 699.7 s | the sizing loop |
| the loop fault inside `signoff run signoff/ovel.toml` (the patched loop on the start, the re-check on the fault and on a clean copy) | 63 s | 66 s | the sizing loop |
| pytest inside `.ci/run` | 277.6 s | 235.8 s | the sizing loop |
| `python3 -m ovel size` (48 candidates, not part of CI) | 439.3 s | 1185.1 s | the sizing loop |
| `bash .ci/run` whole, before the sizing loop | 412.9 s | 561.3 s | the stress bench |
| `signoff run signoff/ovel_fast.toml` (drc, lvs, pex and the stress rows at ff) | 8.9 s | 14.9 s | the stress bench |
| `python3 -m ovel datasheet` (with `sg13g2_LevelUp` and the stress figures) | 23.2 s | 40.0 s | the stress bench |
| `signoff run signoff/ovel.toml` (with the routed check and the stress rows) | 32.0 s | 92.3 s | the stress bench |
| pytest inside `.ci/run` | 199.4 s | 198.0 s | the stress bench |
| `bash .ci/run` whole, before the stress bench | 348.9 s | 458.3 s | the block |
| `make block` (top, flow from synthesis to GDS, 3.3 V net check) | 57.7 s | 53.6 s | the block |
| `signoff run signoff/ovel.toml` (with the routed check) | 32.1 s | 72.6 s | the block |
| pytest inside `.ci/run` | 157.7 s | 185.3 s | the block |
| `python3 -m ovel lib` (both corners, 20 ngspice processes) | 35.6 s | 45.0 s | the characterisation |
| `signoff run signoff/ovel_skew.toml` | 44.5 s | 93.5 s | the characterisation |

The library holds one cell, `ovel_lsup_1`, with its Liberty at tt and ss, its Verilog model and datasheet, and the routed block `ovel_block` with four copies of it. `signoff run signoff/ovel.toml` covers drc, lvs, pex (with wire resistance), lef, original, abutment, logic, liberty, arcs, rebuilt, routed and the spec rows (contention, static current, device stress and the lowest-VDD stretch row). `signoff/ovel_fast.toml` runs the drawn checks again and the stress rows at ff. The block's flow spends most of its time starting OpenROAD, Yosys and KLayout for each of its 19 steps, so two cores take no longer than eight. The routed check runs the kit's DRC and LVS on the block's GDS and is the longest check of `signoff/ovel.toml` (37 s to 42 s on 8 cores).

The re-check row is `/usr/bin/time` of one run on an idle machine at cf45f14, on the start evaluated alone; the 2-core `make size` shared the machine with a CI run pinned to the other six cores. The rows of the redraw were measured in a fresh clone with an empty HOME at d3bffe6. An earlier clone at 32b41be took 1367.1 s and failed six tests that d3bffe6 mended. The 2-core run was not made in the time left. The characterisation recomputes the operating point for every point after its reset, and the datasheet runs the same arcs, so those two steps and the larger cell's DRC, extraction and routed check make most of the growth.

The rows of the stress study were measured in fresh clones with an empty HOME: the 8-core run at 682bfaf and the 2-core run at 249062a, which differ only in one sentence of a note. The faults and pytest rows are what those runs printed. The swapped-input faults are planted beside the loop fault, so the faults check grew by no more than the scatter between runs, while pytest grew by the study's tests, which run every stage's benches at tt. The whole run before the study was made at f74d531 while other simulations shared the machine, and has no 2-core row.

The rows of the sizing loop were measured at the commit that made the command line import the loop only for size and recheck, both whole runs in fresh clones. The fault's time is what `signoff run` printed for the faults check in those runs, and the loop's own runs were made in the work tree (8 cores) and in a fresh clone under `taskset -c 0,1`. pytest grew by the loop's and the extractor's tests and by a third sizing through the kit's DRC and LVS in `tests/test_variants.py`.

The rows of the stress bench were measured at the commit that made the stress cases' waveforms in the tests: both whole runs in fresh clones, and the step rows one after the other in those clones once their `.ci/run` had finished. The datasheet now runs 40 stress decks besides its arcs, most of them in the search for the highest VDDH, and that is the larger part of its time.

The 8-core whole run before the stress bench was made at the commit that added `doc/block.md`, and the 2-core one two commits later, before the review of the block moved half of the shifters under a VSS stripe. The step rows of the block were timed one after the other in the 8-core clone after its `.ci/run` had finished. The rows of the characterisation were measured in the same way when it was added, and that work has not changed since. Most of the pytest time is `tests/test_variants.py`, which runs the kit's `run_drc.py` (with `--mp=2`) and `run_lvs.py` on two other sizings of the cell, one after the other, and moves with the host more than with the tests.

The rows of the rested latch were measured in the work tree at 37d6a09 while other simulations and the project's helpers shared the machine, so they are upper bounds; the three signoff runs ran side by side. The history bench costs one to two minutes of one core for each corner it runs at.
