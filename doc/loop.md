# Sizing loop

`ovel size CELL` (`make size CELL=...`, default `ovel_lsup_1`) searches the device widths of a cell from its hand-sized start (`cells/CELL/sizing.yaml`). Each candidate is drawn, checked, extracted and simulated in its own folder under `runs/CELL/candidates/`, and scored. The search ends on the best candidate that is no worse than the start in any score, and `ovel recheck CELL` measures that result again by its own means.

## One candidate

| Step | Tool | A candidate is infeasible when |
|---|---|---|
| layout and schematic | the cell's generator, the hand-written schematic filled in | the generator refuses the sizing |
| DRC | the kit's `run_drc.py`, main rules (`--no_density`, one part) | any violation |
| LVS | the kit's `run_lvs.py --run_mode=deep` | the netlists do not match |
| extraction | klayout-pex 0.6.12, `kpex --pdk ihp-sg13g2 --2.5D`, in `build/kpex/venv` (made by `make setup`), Magic if kpex fails | both extractors fail |
| switching | `benches/contention.sp` at tt, ss, the contention point (ss, 1.08 V, VDDH 3.3 V, 125 C) and sf and fs at 1.08 V and VDDH 3.3 V, -40 C and 125 C | X misses a rail at any of them |
| static current | `benches/static.sp` at tt and ss | more than 100 nA from either supply in either state |
| delay and energy | the characteriser's arc bench, a 100 ps input edge (20 to 80 %) and the sizing's load (10 fF) | a measure fails |
| stress | `benches/stress.sp` and `ovel stress` at tt and ss | X does not switch in it |

The input is the characteriser's ideal ramp rather than a 1.2 V inverter, so that the loop's figures compare with the Liberty tables and the datasheet. kpex writes capacitance only, and its devices lack `pre_layout=0`, so `ovel/extract.py` adds it. Left at 1, the models would add their own overlap and fringe capacitance on top of the extracted wiring. Nets that kpex names `\$3` are renamed `net3`, because ngspice's control language takes `$` for a variable. The progress line of each candidate names the extractor that served.

The scores are the delay (the worse edge over tt and ss), the energy per transition (VDD plus VDDH, the mean of both edges at tt, each supply also kept) and the area (placement width times 7.56 um). The stress margin is a fourth criterion. The run ends on the archive point that is at least as good as the start in all four and better in one, with the least weighted sum of delay, energy and area, each over the start's value. A candidate worse than the start in margin is therefore never chosen, and once a start meets the stress limits no candidate with a negative margin can be. If nothing beats the start, the run ends on it and prints `MISS cell score start result`.

## Search

The search is scipy's `differential_evolution` over the unit cube of the widths, with the settings of `limits/loop.toml`: seed 1, popsize 2, 3 generations, `polish=False`, `tol=0` and the start as one member of the first population. For six widths that is exactly 48 evaluations per weight vector, and settings that need more are refused. Each generation is handed to a process pool at once, one candidate per worker (`--workers`, default the cores the process may use). An exception in a candidate costs that candidate only, with its reason. The candidates' ngspice runs are bounded by their fixed stop times and time steps and by ngspice's own convergence limits, but there is no count of steps after which a candidate is dropped (`plan:loop:step_limit` on `signoff/pending`).

Widths snap to 10 nm per finger, so that the generator's centred shapes stay on the 5 nm grid. On `ovel_lsup_1` the search moves pull_n, cas_n, floor_p, latch_p, out_p and out_cas_p, and the other seven devices stay at the start. `limits/loop.toml` gives each bound and what sets it:

| Device | Fingers | Start (um) | Bounds (um) | Least set by | Greatest set by |
|---|---|---|---|---|---|
| pull_n | 4 | 5.00 | 4.36 to 5.56 | Gat.b, AB bar to the AB contact's poly pad | refusal, the AB contact row |
| cas_n | 5 | 12.00 | 1.50 to 12.00 | contacted width | refusal, NW.d1 to the VDDH well |
| floor_p | 2 | 4.00 | 1.54 to 4.28 | TGO.f beside the second clamp | refusal, the VDDH well under the VSS rail's tie |
| latch_p | 1 | 0.50 | 0.30 to 0.50 | contacted width | refusal, the latch gate contacts |
| out_p | 5 | 5.00 | 2.45 to 6.45 | M1.b, gate contact to the XP track's Via1 pads | refusal, the gate contact under the P track |
| out_cas_p | 3 | 6.00 | 2.31 to 6.12 | TGO.f beside the first clamp, with out_p at its least | refusal, M1.b from the XP columns to the X bar |

Below the DRC-set least widths the generator still draws, so such candidates would be lost to the kit's DRC rather than refused. Alone, with out_p at the start, out_cas_p draws clean down to 0.90 um. cas_n and latch_p start at their greatest, so the search can only narrow them. Area does not move at all (217.73 um2 at every corner), because the widths grow upwards inside the fixed frame and the finger counts are fixed.

We found the ends with `ovel.lsup.build` in steps of 10 nm a finger, then ran the kit's `run_drc.py --mp=2 --no_density` and `run_lvs.py --run_mode=deep` (against the CDL of the filled schematic) on the corners below, with the generator and start of commit 32b41be. All 64 corners of the box also passed the DRC tables activ, cont, gatpoly, thickgateox, nwell, psd, latchup, metal1, via1 and metaln. `tests/test_loop.py` draws every corner, runs the loop's own DRC and LVS on the least and greatest, and checks that one step past each greatest width is refused.

| Sizing | Kit DRC | Kit LVS |
|---|---|---|
| all six at their least | clean | match |
| all six at their greatest | clean | match |
| each alone at its greatest, the rest at the start | clean, 6 of 6 | match, 6 of 6 |
| each alone at its least, the rest at the start | clean, 6 of 6 | match, 6 of 6 |

On the cross-coupled stage drawn before the redraw, the first runs found three generator faults, each then refused or fixed:

- 47 of 48 candidates failed DRC. A latch PMOS wider than 0.31 um crowded the N2 track (M1.b), an output pull-down taller than the pull-down fingers broke the poly rules, and odd widths put via and metal edges off grid.
- 13 of 48 failed M1.b where tall pull-down fingers raised their contact columns to within 0.16 um of the AB route. The route now keeps Metal1 space above the column (`tests/cases/ovel_lsup_1_tall_contacts.yaml` through the kit's DRC and LVS).

## Result on the cross-coupled stage

The default search has not been run on the redrawn cell. The table and times in this section are from the cross-coupled `ovel_lsup_1` (commits 8b91738 and f116053), whose bounds named input_n, input_p, pull_n, latch_p, out_n and out_p.

| | Start | Chosen (candidate 27) |
|---|---|---|
| input_n, input_p (um) | 0.74, 1.12 | 0.60, 0.89 |
| pull_n, latch_p (um) | 3.60, 0.30 | 3.56, 0.30 |
| out_n, out_p (um) | 1.00, 2.00 | 1.22, 0.66 |
| delay, worst edge (ps) | 1176.0 (ss fall) | 1032.2 (ss fall) |
| energy, VDD plus VDDH (fJ) | 190.9 (8.5 plus 182.4) | 161.1 (8.2 plus 152.9) |
| area (um2) | 72.58 | 72.58 |
| stress margin (mV) | -549.6 | -547.8 |

The default run (`python3 -m ovel size`, 8 workers on 8 cores) took 439 s: 48 candidates, 38 feasible, 10 refused by the generator for out_n, none failing DRC or LVS. A second and a third run (the third with fs added to the gate) chose the same candidate with the same scores to ten significant digits. The same run under `taskset -c 0,1` (2 workers, in a fresh clone) took 1185 s and chose the same candidate. Both are over the plan's budgets of 4 and 12 minutes, because one candidate costs 45 to 60 s serial against the 30 s planned (`plan:loop:budget` on `signoff/pending`). kpex and the kit's DRC take about 10 s each, and the switching gate at seven points, the static rows, four arcs and two stress runs take most of the rest. Its chosen sizing, scores and 48-row archive are in git at f116053. `cells/ovel_lsup_1/chosen.yaml`, `scores.toml` and `runs/ovel_lsup_1/pareto.csv` now hold the redrawn start evaluated alone, all three written by `ovel size --start-only`.

The library's `ovel_lsup_1` is drawn from the start. On the cross-coupled stage the loop's choice had an output PMOS a third of the start's, which suits the loop's 10 fF but would rise far slower at the Liberty grid's 100 fF. Adopting a loop result for the library needs a score over the load range.

## Re-check

`ovel recheck CELL` rebuilds `chosen.yaml` from source, extracts it with `ovel/extract.py` in `runs/CELL/recheck/`, and measures delay and energy with a deck of its own: one transient with both edges, delays by `.meas` trig and targ, and each supply's charge by `.meas integ` less its settled current, with the load's charge taken off the rising edge. It fails when delay, energy or total wiring capacitance differs from `scores.toml` by more than the tolerances of `limits/loop.toml`.

### Cross-coupled stage

| Figure | Loop | Re-check | Apart | Schematic, not extracted | Gap | Tolerance |
|---|---|---|---|---|---|---|
| delay of the start (ps) | 1175.98 | 1176.01 | 0.003 % | 1150.22 | 2.2 % | 0.5 % |
| energy of the start (fJ) | 190.943 | 190.933 | 0.005 % | 182.131 | 4.6 % | 0.5 % |
| delay of the result (ps) | 1032.24 | 1032.25 | 0.001 % | | | 0.5 % |
| energy of the result (fJ) | 161.066 | 161.056 | 0.006 % | | | 0.5 % |
| wiring of the start (fF) | 6.934 | 6.934 | 0 | 0 | 100 % | 1 % |

These figures were measured at 8b91738. The loop's come from `python3 -m ovel size --start-only` and the default run, the re-check's from `python3 -m ovel recheck`, and the schematic figures from the start evaluated with the schematic in place of the extraction. Both sides ran kpex on the same layout and gear integration with a 5 ps largest step and no random element, so the scatter was in the deck methods alone and stayed below 0.01 %. The tolerances were set well above that and several times below the schematic's gap. The wiring total alone would catch an unextracted netlist.

### Redrawn start

| Figure | Loop | Re-check | Apart | Schematic, not extracted | Gap | Tolerance |
|---|---|---|---|---|---|---|
| delay of the start (ps) | 713.06 (ss rise) | 1077.53 (ss fall) | 33.8 % | 701.32 | 1.6 % | 0.5 % |
| energy of the start (fJ) | 373.607 | 494.163 | 24.4 % | 355.174 | 4.9 % | 0.5 % |
| wiring of the start (fF) | 126.906 | 126.906 | 0.0002 % | 0 | 100 % | 1 % |

The loop's figures come from `python3 -m ovel size ovel_lsup_1 --start-only --workers 2` (103 s), the re-check's from two runs of `python3 -m ovel recheck ovel_lsup_1` (39 s and 43 s), all on 8 cores shared with other runs and with the generator, start and bounds of commit 32b41be. The two re-check runs agreed to the last printed digit. The schematic figures come from `loop.evaluate` on the start with `loop.netlist_for` returning the filled schematic, as `tests/faults/unextracted_loop.patch` does. kpex writes each kick MIM as a plate-to-plate capacitance of 47.3 fF, so the wiring total holds 94.6 fF of kick capacitance beside 32.3 fF of wiring.

The re-check fails on the committed start. To see where, we ran `loop.arcs` and `recheck.deck` on the start's own kpex netlist (`runs/ovel_lsup_1/candidates/000/ovel_lsup_1.spice`):

| Corner and edge | Delay, loop (ps) | Delay, re-check (ps) | Apart | Energy, loop (fJ) | Energy, re-check (fJ) | Apart |
|---|---|---|---|---|---|---|
| tt rise | 435.40 | 435.45 | 0.011 % | 375.093 | 376.208 | 0.30 % |
| tt fall | 326.27 | 463.19 | 42 % | 372.120 | 612.119 | 64 % |
| ss rise | 713.06 | 713.15 | 0.013 % | 289.014 | 300.368 | 3.9 % |
| ss fall | 627.66 | 1077.53 | 72 % | 282.379 | 501.396 | 78 % |

The loop times each edge from an operating point with A settled, while the re-check's one transient times the fall 10 ns after the rise, and the fall of the kicked latch depends on what came before it (design review S4 and R19-1). The rise still agrees in delay to about 0.01 %, but its energy at tt is 0.30 % apart, which is 60 % of the energy tolerance, where the old cell's mean of both edges was 0.005 % apart. The scored energy is the tt mean, so the ss rise's 3.9 % does not enter it.

The schematic's gap is 3.3 times the delay tolerance (4.4 times on the old cell) and 9.9 times the energy tolerance. The delay margin is therefore thin, and the wiring total still separates an unextracted score on its own. While the re-check fails on the clean start, though, no fault can be told apart by it, so `loop:recheck:ovel_lsup_1` and the fault below stand on `signoff/pending`. A search on the new bounds has not been run.

The fault `unextracted_loop` in `signoff/ovel.toml` patches the loop to score the schematic (`tests/faults/unextracted_loop.patch`), builds by running the patched loop on the start alone, and must make `ovel recheck` fail.
