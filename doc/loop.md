# Sizing loop

`ovel size CELL` (`make size CELL=...`, default `ovel_lsup_1`) searches the width a finger and the finger count of a cell's devices from its hand-sized start (`cells/CELL/sizing.yaml`). Each candidate is drawn, checked, extracted and simulated in its own folder under `runs/CELL/candidates/` and scored. The run writes every candidate to `runs/CELL/pareto.csv`, the seconds of each step to `runs/CELL/costs.csv`, and its result to `runs/CELL/chosen.yaml` and `scores.toml`, and prints how that result differs from the sizing and scores the library has. It writes nothing under `cells/`.

`ovel adopt CELL` (`make adopt`) makes a run's result the library's cell. It copies `chosen.yaml` and `scores.toml` into `cells/CELL/`, with a first line that names the run and its settings, and `make adopt` then renews the views. A result scored on Magic's netlist is refused, because Magic is the fallback extractor and the re-check would compare unlike netlists. The library draws `cells/CELL/chosen.yaml` where one is committed and the start otherwise, and the start stays the loop's reference. `make test` runs `ovel recheck` on every cell with a `chosen.yaml`, and fails when one fails.

## One candidate

The gates run cheapest first, and a candidate is dropped at the first it fails, with that reason. The seconds are the mean over the candidates of the adopted default run that reached each step, with eight candidates running at once on eight cores (`runs/ovel_lsup_1/costs.csv`).

| Step | Tool | s | A candidate is infeasible when |
|---|---|---|---|
| layout and schematic | the cell's generator, the hand-written schematic filled in | 0.03 | the generator refuses the sizing |
| LVS | the kit's `run_lvs.py --run_mode=deep` | 6.9 | the netlists do not match |
| DRC | the kit's `run_drc.py`, main rules (`--no_density`, one part) | 25.7 | any violation |
| extraction | klayout-pex 0.6.12, `kpex --pdk ihp-sg13g2 --2.5D`, Magic if kpex fails | 32.1 | both extractors fail |
| static current | `benches/static.sp` at tt and ss | 6.4 | more than 100 nA from either supply in either state |
| switching | `benches/contention.sp` at the contention point (ss, 1.08 V, VDDH 3.3 V, 125 C) and at sf and fs, 1.08 V and VDDH 3.3 V, -40 C and 125 C | 17.6 | X misses a rail |
| edges | the loop's edge deck at tt and ss, 1 fF and 100 fF | 16.2 | X has not settled within 1 % of its rail when the next edge comes, or a measure fails |
| stress | `benches/stress.sp` and `ovel stress` at tt and ss | 13.1 | X does not switch in it |

A feasible candidate costs about 118 s of one core, against the 30 s the plan budgets. The DRC, LVS and kpex take about half of it. At tt and ss the edge deck checks that X settles at both rails, so the contention bench runs only at the other five points.

kpex writes capacitance only, and its devices lack `pre_layout=0`, so `ovel/extract.py` adds it. Left at 1, the models would add their own overlap and fringe capacitance on top of the extracted wiring. Nets that kpex names `\$3` are renamed `net3`, because ngspice's control language takes `$` for a variable. The progress line of each candidate counts the candidates done against the run's total, gives the time so far and names the extractor that served.

## Scores

The edge deck drives A with the characteriser's ideal ramp (100 ps from 20 to 80 %), rising at 1 ns and falling at 11 ns, into the smallest and largest loads of the Liberty grid (1 fF and 100 fF), one ngspice process per corner. Each edge's delay runs from A to X at half their swings. Each supply's energy is integrated from 0.1 ns before the edge to 0.1 ns before the next (the fall's window ends at 20.9 ns), less the current still flowing at the window's end. The rise's VDDH energy has the load's C x VDDH^2 taken off.

The fall is timed 10 ns after the rise, as it comes in use, rather than from an operating point with A high. In the kicked latch the pulled side's P node has no settled operating point (design review S4), and an operating point found by ngspice depends on the solver's path. On the start at tt and 10 fF the fall took 326 ps from the operating point and 463 ps after the rise. The rise starts from the operating point with A low, where the two timings agree.

| Score | Figure |
|---|---|
| delay at each load | the worst of rise and fall over tt and ss |
| energy at each load | the mean of rise and fall at tt, VDD plus VDDH |
| area | the placement width times 7.56 um |
| stress margin | the least margin at tt and ss, from `ovel stress` |

`scores.toml` names the sizing it scored in a `[sizing]` table and keeps the raw figures, one `[[edge]]` for each corner, edge and load with its delay and both supplies' energy, and the margin of each corner. It keeps no ratios, so that the re-check compares like with like.

A candidate may end the run only if it is no worse than the start in delay and energy at both loads, in area and in margin, and better in one. Among those, the least weighted sum wins. For the weights (delay, energy, area) the sum is

weight_delay x max over the loads of (delay / the start's delay at that load) + weight_energy x max over the loads of (energy / the start's energy at that load) + weight_area x area / the start's area, divided by the weights' total,

so that a point cannot win at one load by losing at the other. Once the start meets the device limits (a margin of 0 mV or more), a candidate with a negative margin is infeasible.

## Search

The search is scipy's `differential_evolution` (strategy best1bin, `polish=False`, `tol=0`) with the settings of `limits/loop.toml`: seed 1, a population of 16 and 2 generations, which is 16 x 3 = 48 evaluations per weight vector whatever the number of variables. The first population is set directly: the start, then 15 points of a seeded Latin hypercube within a tenth of each variable's range to either side of the start, or one step for a finger count, cut at the bounds. The crossover probability is 0.3, so that a trial moves few variables of its target. A population must have more members than there are variables, so a count of 16 or more is refused with a message. Finger counts are integer variables (scipy's `integrality`), and pull_n and out_cas_p count in steps of two, because their rows share columns only at even and odd counts. Each generation goes to a process pool at once, one candidate per worker (`--workers`, default the cores the process may use). An exception in a candidate costs that candidate only.

The search minimises the weighted sum plus 10 times the candidate's excess over the start: the relative excess of each delay and energy and of the area over the start's, and the margin's shortfall relative to the start's margin (or to 100 mV where that is smaller), summed. The excess is 0 for a point that may end the run, so the search is drawn towards such points rather than towards a point that wins the weighted sum by losing at one load or in margin.

Widths snap to 10 nm a finger, so that the generator's centred shapes stay on the 5 nm grid. On `ovel_lsup_1` the search moves eight devices, 14 variables, and input_n, input_p, pre_p, kick, rest_p, out_pre_p and out_rest_p stay at the start.

| Device | Start | Width a finger (um) | Fingers | Least width set by | Greatest width set by |
|---|---|---|---|---|---|
| pull_n | 4 x 1.23 | 1.09 to 1.39 | 2, 4, 6 | refusal, Gat.b between the AB bar and the AB contact's poly pad | refusal, the AB contact row |
| cas_n | 5 x 2.35 | 0.30 to 2.40 | 1 to 8 | contacted width | refusal, NW.d1 to the VDDH well |
| floor_p | 2 x 1.90 | 0.30 to 2.14 | 2 | contacted width | refusal, the VDDH well under the VSS rail's tie |
| latch_p | 1 x 0.50 | 0.30 to 0.50 | 1 | contacted width | refusal, the latch gate contacts |
| out_p | 4 x 0.94 | 0.49 to 1.29 | 1 to 8 | refusal, M1.b from its gate contact to the XP Via1 pads | refusal, its gate contact under the P track |
| out_cas_p | 3 x 1.92 | 0.30 to 2.04 | 1, 3, 5, 7 | contacted width | refusal, M1.b from the XP columns to the X bar |
| out_n | 4 x 0.92 | 0.30 to 1.20 | 1 to 8 | contacted width | refusal, the AB contact row |
| out_cas_n | 4 x 1.93 | 0.30 to 2.09 | 1 to 7 | contacted width | TGO.f at two fingers, where the oxide necks into the output PMOS row's |

More floor or latch fingers were drawn with only the first D column on its kick and the extra latch gates uncontacted, and are refused. Eight fingers is as far as the counts were tried. Since the XP rest switch was drawn, eight pull_n or out_cas_n fingers no longer draw even with the other devices at the start (the cascodes then sit so far right that their oxide necks into the upper rows'), so the counts stop at six and seven; runs 5 and 6 below searched up to eight and found three such candidates infeasible. Some sizings inside the box are refused too, for example one out_n finger beside pull_n wider than 1.27 um, and cascodes that sit so far right that the D tracks to the kick plates meet. Such a candidate is infeasible with the generator's reason and the run goes on. The width in sites moves with the counts of pull_n (6 and up), cas_n (6 and up), out_p, out_cas_p, out_n (6 and up) and out_cas_n (6 and up), from 50 to 92 sites over the box as measured on the kicked latch before the rest switches were drawn, while the width a finger never moves it.

We found the ends with `ovel.lsup.build` in steps of 10 nm, then ran the kit's `run_drc.py --mp=1 --no_density` and `run_lvs.py --run_mode=deep` on each device alone at its least and greatest width and at every count up to 8, and on the corners of the box. Every drawing that passed still draws, and every one that failed is now refused. `tests/test_loop.py` draws every corner of the widths, each end of each count, runs the loop's own DRC and LVS on the least and greatest corners, and checks that one step past each greatest width is refused. `tests/test_variants.py` holds the refusals one step either side and four finger-count variants through the kit's DRC and LVS.

## Final check

Before a result is written, the best point runs every point at which signoff holds a row for the cell beyond the search's own (`loop.FINAL`):

| Bench | Points |
|---|---|
| `benches/lowest_vdd.sp`, which must switch down to 1.08 V | tt and ss at VDDH 3.3 V, and tt, sf, fs and ff at -40 C and 125 C |
| `benches/stress.sp`, a margin of 0 mV or more | tt at VDDH 3.0 V, ss at 3.3 V, ff at -40 C, sf at -40 C and 125 C |
| `benches/history.sp`, every history row within its allowance | tt, ss, sf at -40 C and ff at 125 C |
| `benches/static.sp`, 100 nA at most | ss at VDDH 3.3 V, and tt, sf, fs and ff at 1.08 V and 1.32 V, -40 C and 125 C (tt and ss at their own VDDH ran in the search) |

The lowest-VDD sweep stops at 1.08 V, because below that the answer no longer decides the row. A point that misses gives way to the next of the ranking, with the reason printed. If none passes, or none beats the start, the run ends on the start and prints `MISS cell score start result`. On the start the 34 points the check then held took 61 s on six workers; the two static points that repeated the search's own have since been dropped, which leaves 32.

## Result on ovel_lsup_1

The library's cell is the rested latch's hand-sized start. Two default runs were made on it in the work tree on 8 cores, both with the settings above, and both ended on the start, because no candidate was at least as good in every scored figure. The final check therefore ran on no candidate, and the start's history, stress, static and lowest-VDD points were judged by the signoff runs instead.

| Run | Start | Feasible | Wall time | Ended on |
|---|---|---|---|---|
| 5 (c1be04a's start, 3 workers) | the rest switches without the output rest devices | 47 of 48 (1 not settled at ss and 100 fF) | 24 min 57 s | the start: 663/2186 ps, 505/474 fJ at 1/100 fF, 235.9 um2 |
| 6 (4091fe3's start, 4 workers) | with the XN precharge and the XP rest switch | 45 of 48 (3 refused by the generator) | 17 min 56 s | the start: 684/2058 ps, 522/493 fJ at 1/100 fF, 239.5 um2 |

The times are the progress lines of `python3 -m ovel size`, while other simulations shared the machine. The runs below were made on the kicked latch, which the library drew before.

The default run that the library adopted for the kicked latch is the fourth below, made with the settings above at 11d4b5c, in the work tree on 8 cores with 8 workers. Runs 1, 2 and 3 were made at cab8608, eaeb008 and 9b29fb1. It ended on candidate 13, which passed all 34 points the final check then held at the first attempt, and `ovel adopt ovel_lsup_1` made it the library's cell.

| Run | Settings | Feasible | Wall time | Ended on |
|---|---|---|---|---|
| 1 | first population over the whole box | 25 of 48 (14 layout refusals or X not settled at 100 fF in 10 ns, 3 not switching) | 11 min 4 s | the start: nothing dominated it |
| 2 | first population within a quarter of each range | 46 of 48 | 13 min 24 s | the start: candidate 47 was ahead in delay and energy at both loads and 4.5 mV short in margin |
| 3 | as 2, objective steered by the excess over the start | 43 of 48 | 12 min 28 s | the start: candidate 37 was ahead in delay and energy and one site wider |
| 4 | within a tenth of each range, crossover 0.3 | 46 of 48 (2 refused, cas_n oxide necking into the PMOS row's) | 13 min 18 s | candidate 13 |

The wall times are what `/usr/bin/time` printed for `python3 -m ovel size ovel_lsup_1`, on an otherwise idle machine. `make size` in a fresh clone of 5561ad4 under `taskset -c 0,1` (two workers, setup included) ended on the same candidate 13 with the same 46 feasible candidates in 55 min 0 s, while the machine's other six cores ran CI. The budget is (1 + ceil(P / workers) x (G + 1)) rounds of a candidate: 7 rounds of 118 s is 13.8 min on 8 cores and 25 rounds 49 min on 2, against the plan's 4 and 12 min (`plan:loop:budget` on `signoff/pending`).

| | Start | Chosen (candidate 13) |
|---|---|---|
| pull_n, cas_n (um in fingers) | 5.00 in 4, 12.00 in 5 | 4.92 in 4, 11.75 in 5 |
| floor_p, latch_p | 4.00 in 2, 0.50 in 1 | 3.80 in 2, 0.50 in 1 |
| out_p, out_cas_p | 5.00 in 5, 6.00 in 3 | 3.76 in 4, 5.76 in 3 |
| out_n, out_cas_n | 3.00 in 3, 8.00 in 4 | 3.68 in 4, 7.72 in 4 |
| delay at 1 fF, rise / fall at tt (ps) | 360.7 / 330.5 | 376.7 / 270.9 |
| delay at 1 fF, rise / fall at ss (ps) | 596.5 / 929.3 | 619.8 / 756.1 |
| delay at 100 fF, rise / fall at tt (ps) | 1151.2 / 1065.8 | 1289.6 / 1010.4 |
| delay at 100 fF, rise / fall at ss (ps) | 1824.2 / 2154.4 | 2044.2 / 2059.8 |
| energy at tt and 1 fF, VDD rise / fall (fJ) | -0.1 / 107.9 | -0.1 / 107.4 |
| energy at tt and 1 fF, VDDH rise / fall (fJ) | 376.1 / 520.9 | 357.4 / 468.0 |
| energy at tt and 100 fF, VDD rise / fall (fJ) | -0.1 / 107.3 | -0.2 / 106.8 |
| energy at tt and 100 fF, VDDH rise / fall (fJ) | 377.1 / 417.7 | 358.4 / 382.2 |
| scored delay at 1 / 100 fF (ps) | 929.3 / 2154.4 | 756.1 / 2059.8 |
| scored energy at 1 / 100 fF (fJ) | 502.4 / 451.0 | 466.3 / 423.6 |
| area (um2) | 217.73 (60 sites) | 210.47 (58 sites) |
| stress margin at tt / ss (mV) | 388.5 / 498.4 | 391.2 / 501.0 |

The chosen point trades some rise for a faster ss fall, which limited the start at both loads. Its output PMOS is a quarter narrower in one finger less, so the cell is two sites narrower and the P node carries less gate, and the thin output NMOS gained a finger. Both runs scored on kpex's netlist of the candidate. The figures of the library's views come from the netlist that `signoff extract` writes, so they differ from these by the extraction.

## Re-check

`ovel recheck CELL` rebuilds `cells/CELL/chosen.yaml` from source after checking that it is exactly the `[sizing]` of `scores.toml`, extracts it with `ovel/extract.py` in `runs/CELL/recheck/`, and measures both edges at tt and ss and at both loads with a deck of its own: one transient per corner and load with the loop's timeline, delays by `.meas` trig and targ, and each supply's charge by `.meas integ` less its current at the window's end. It fails when the worst delay or the mean energy at either load, or the total wiring capacitance, differs from the loop's by more than the tolerances of `limits/loop.toml` (0.5 %, 0.5 % and 1 %).

| Figure of the start | Loop | Re-check | Apart | Schematic in place of the extraction | Gap |
|---|---|---|---|---|---|
| delay at 1 fF (ps) | 929.33 | 929.43 | 0.01 % | 869.26 | 6.5 % |
| delay at 100 fF (ps) | 2154.38 | 2154.48 | 0.005 % | 2108.61 | 2.1 % |
| energy at 1 fF (fJ) | 502.400 | 502.354 | 0.009 % | 467.801 | 6.9 % |
| energy at 100 fF (fJ) | 451.000 | 450.881 | 0.03 % | 421.073 | 6.6 % |
| wiring (fF) | 126.906 | 126.906 | 0 | 0 | 100 % |

The loop's figures come from `python3 -m ovel size ovel_lsup_1 --start-only --workers 1` (104 s), the re-check's from `python3 -m ovel recheck ovel_lsup_1` (48 s), both on an idle machine at cf45f14. The schematic figures come from the same start-only run in a copy of the project with `tests/faults/unextracted_loop.patch` applied, adopted there and re-checked, which failed on all five lines. kpex writes each kick MIM as a plate-to-plate capacitance of 47.3 fF, so the wiring total holds 94.6 fF of kick capacitance beside 32.3 fF of wiring.

The tolerances were set on the cross-coupled stage drawn before the redraw, where the re-check's scatter was under 0.01 % and the schematic's gap 2.2 % in delay and 4.6 % in energy (at 8b91738, 10 fF). On the redrawn start the gap at 1 fF is 13 times the delay tolerance and 14 times the energy tolerance, and at 100 fF 4.3 and 13 times. Before the edges were timed one after the other, the loop timed the fall from an operating point and the re-check after the rise, and the re-check missed by 34 % in delay and 24 % in energy. The fault `unextracted_loop` of `signoff/ovel.toml` builds by running the patched loop on the start alone and adopting it, and must make `ovel recheck` print `recheck fails on delay at 1 fF`.
