# Stress study for the cross-coupled up-shifter

The thick-oxide gate limit is 3.3 V (SG13G2 Process Specification Rev. 1.2, sections 2.4 to 2.6), and VDDH is 3.3 V. In the cross-coupled `ovel_lsup_1` that the library first drew, every latch node swung from rail to rail and met a thick-oxide gate, so a node held at one rail had no margin at all and any kick past the rail failed. The extracted cell reached 3.849 V on a latch PMOS at tt. We compared, in schematic, six stages with the pins and function of `ovel_lsup_1` and chose `kicked_latch`, a stacked latch whose latch nodes follow their cascode nodes through MIM capacitors, the only stage that met every row at every point. Drawn, its falling edge depended on how long A was high, because the pulled side's latch node had no resting level. A seventh stage, `rested_latch`, gives that node a rest switch to VDD and is the stage the library now draws ("The rested latch", below).

## Stages

Each stage is a subcircuit `ovel_lsup_1` with the cell's pins in `benches/study/`, except `present`, which is the library's own schematic filled in from `cells/ovel_lsup_1/sizing.yaml`.

| Stage | What it is |
|---|---|
| `present` | the library's own schematic, filled in from its sizing file. In the run at 004cc44 (Results, below) that was the cross-coupled stage: input inverter, thick NMOS pull-downs gated by A and AB, a cross-coupled thick PMOS latch on N1 and N2, output inverter on N1 |
| `keepers` | the same with thick NMOS keepers on the latch nodes, each gated by the opposite node, sized for the least overshoot while it still switches everywhere |
| `cascoded_output` | the latch of `keepers` behind a cascoded output: a PMOS gated by N1 through a PMOS cascode at VDD, and an NMOS cascode at VDD over an NMOS gated by AB |
| `stacked_latch` | per side a thin NMOS pull-down, a thick NMOS cascode at VDD, a thick PMOS floor at VDD and a cross-coupled thick PMOS latch, with a thin PMOS that precharges the released side's cascode source to VDD, and the cascoded output of `cascoded_output` |
| `kicked_latch` | `stacked_latch` resized, with a MIM capacitor (5.5 by 5.5 um, about 47 fF) from each latch node P to its cascode node D, and a thick NMOS clamp from VDDH to each P node gated at VDD |
| `boosted_latch` | a stacked latch whose cascode gates are lifted above VDD by a MIM kick on their own side's edge, whose floor gates are kicked below VDD on the pulled side, with floors in NWells tied to their sources |
| `rested_latch` | `kicked_latch` without its clamps, with a rest switch on each side: a thick PMOS of 1.0 by 0.5 um in an NWell tied to its P node, source on P, drain on VDD and gate on D |

In `kicked_latch`, a rising A takes D1 to 0 V through the thin pull-down and the cascode. The floor pulls P1 down until it cuts off near VDD + |Vtp|, and the MIM then carries P1 further down with D1, so that the opposite latch PMOS and the output PMOS turn fully on. The clamp stops P1 at about VDD - Vtn, and at DC the pulled node rests between the clamp's and the floor's cut-off. The released side's P node rises through its latch PMOS and charges D through the floor, while the precharge PMOS holds its M node at VDD and so keeps the cascode off. X falls through the output NMOS cascode at once and rises through the output PMOS once P1 is low. Settled, the latch PMOS on the pulled side has VDDH on its gate and no path conducts. Every thick-oxide gate sits at VDD or on a P node, which stays between about 0.5 V and VDDH, and the nodes that swing from 0 V to VDDH (D1, D2 and X) meet only drains and MIM plates. The thin devices sit under VDD-gated cascodes, where no node rises above VDD.

## Method

`python3 -m ovel study` (`ovel/study.py`) runs every stage at seven points with the project's own benches:

| Point | MOS sections | VDD | VDDH | Temperature |
|---|---|---|---|---|
| tt | `mos_tt` | 1.2 V | 3.3 V | 25 C |
| ss | `mos_ss` | 1.08 V | 3.0 V | 125 C |
| contention | `mos_ss` | 1.08 V | 3.3 V | 125 C |
| sf_cold, sf_hot | `mos_sf` | 1.08 V | 3.3 V | -40 C, 125 C |
| ff | `mos_ff` | 1.32 V | 3.3 V | -40 C |
| ff_hot | `mos_ff` | 1.32 V | 3.3 V | 125 C |

- Switching is `benches/contention.sp` (X within 10 % of each rail 9.5 ns after each edge of A, 10 fF).
- Static current is `benches/static.sp`, from VDD and from VDDH with A settled low and high. The bound is the shifters' 100 nA.
- Stress is `benches/stress.sp` judged by `ovel stress` over every device and terminal pair: a 10 ps edge (20 to 80 %) into 1 fF and 100 fF. X must reach both rails in that run too. The tables give the worst pair of any device and the worst of the thick-oxide devices.
- Delay and energy per supply come from the characterisation bench (`ovel/liberty.py`) at a 100 ps edge into 10 fF, at tt and ss, from the DC point as the characteriser starts. The VDDH energy of the rising edge has the load's C VDDH2 taken off, as in the Liberty.
- `benches/study/history.sp` times the fall of X three ways at tt and ss: from the DC point with A high, after 10 ns high following 10 ns low, and after 10 ns high from the DC point with A low. The spread is the difference of the slowest and the fastest over the fastest.
- `benches/study/vdd_off.sp` ramps VDD to 0 V in 10 ns at tt with VDDH held at 3.3 V, A high (following VDD) and low, and holds it for 185 ns. `ovel stress` judges the run.
- The highest VDDH that meets the limits is searched at tt and ff by 7 halvings from 2.0 V, or from 3.0 V (the lowest VDDH of the library) where a stage does not switch at 2.0 V.

The schematic runs carry a wiring estimate taken from `build/extracted/ovel_lsup_1.spice` (`signoff extract`) at each run: every capacitor of the extracted netlist is added to both of its nets, pieces of a net counted as one. X gets the extracted X's 2.01 fF to VSS, a node that the drawn cell has (AB, N1, N2) keeps its own total (1.63, 2.56 and 1.46 fF), and every other internal node gets the mean of those three, 1.88 fF.

The drawn area is estimated from the drawn `ovel_lsup_1`. Every shifter spends 4.9 um of width on a VDD NWell piece at each side and the VDDH well's two 1.8 um gaps (`doc/frame.md`). The rest of the present cell's 9.6 um holds its transistors at 2.40 um2 of contacted-pitch area (W times L plus 0.38 um) per um of width. A stage is estimated at 7.56 um times the sum of 4.9 um, its own contacted-pitch area at that density, and 2.42 um for each NWell at a potential of its own. MIM plates lie above the devices, between Metal5 and TopMetal1, and would count only where they need more area than that.

## Results

The figures are from `python3 -m ovel study --jobs 7` at commit 004cc44, on 8 cores in 83 s. The full tables of that run are at the end.

| Stage | Meets every row everywhere | Least thick-oxide margin (mV) | Largest static current (nA) | Delay rise / fall, tt (ps) | Delay rise / fall, ss (ps) | VDDH energy rise / fall, tt (fJ) | Fall spread over histories, tt / ss (%) | Worst pair with VDD off (mV inside) | Estimated area (um2) | Highest VDDH at tt / ff (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| `present` | no | -546 (ff_hot) | 16.6 | 441 / 798 | 930 / 1425 | 230 / 230 | 0 / 0 | -114 | 73 | 2.782 / 2.762 |
| `keepers` | no | -105 (ff_hot) | 12.3 | 993 / 1451 | 2377 / 2810 | 795 / 732 | 0 / 0 | -47 | 99 | 3.219 / 3.219 |
| `cascoded_output` | no | -116 (ff_hot) | 44.7 | 1175 / 673 | 2130 / 1271 | 703 / 866 | 4 / 3 | -40 | 197 | 3.218 / 3.220 |
| `stacked_latch` | no, it does not flip in time | | | | | | 43 / 83 | 0 | 168 | none |
| `kicked_latch` | yes | 432 (sf_cold) | 89.3 (ff_hot) | 565 / 430 | 906 / 796 | 474 / 307 | 45 / 67 | 0 | 221 | 3.300 / 3.300 |
| `boosted_latch` | no, 143 nA at ff_hot | 349 (sf_cold) | 143.2 (ff_hot) | 552 / 262 | 828 / 425 | 346 / 699 | 3 / 4 | 0 | 210 | 3.300 / 3.300 |

- `present` in schematic overshoots by 514 mV at tt and 533 mV at ff, against 549 and 567 mV extracted. The wiring estimate brings the schematic within 35 mV of the drawn cell.
- `keepers` misses by 52 to 105 mV at every point with VDDH at 3.3 V, always on N1 going past a rail as A's edge couples through the pull-down's gate-drain capacitance before AB has moved. In the runs that sized it, neutralising MIM from AB to N1 and from A to N2 made it worse at every size tried (down to -101 mV at tt): the A-to-N2 capacitor pulls N2 down just when the keeper it gates must hold N1, and AB first moves the wrong way for one inverter delay. More capacitance or stronger keepers slow it past the ss settling of the characterisation bench.
- `cascoded_output` takes X off the worst list, but its latch is the same and misses by 68 to 116 mV. Its output NMOS path needs 16 um devices because both have only VDD on their gates.
- `stacked_latch` does not flip within the benches' windows at any point. With its bulk at VDDH, a floor PMOS whose source has fallen to about 2.3 V has a threshold above 1 V (1.21 V by 100 nA times W/L at 1.5 V of source-to-bulk bias) and cannot pull its P node lower, while the latch PMOS it fights has up to 2.1 V of gate drive. Both P nodes then stall near 2.1 to 2.3 V. The static currents in its table are of a stage caught half-way.
- `kicked_latch` meets every row at every point. While it was sized, it was run through the same benches without its clamps: the MIM pushed a P node to about 0.1 V and the DC start left it well below VDD, so the latch PMOS's gate-to-drain pair came to 3.185 V at ff, 115 mV inside. The 0.3 um clamps hold P at about VDD - Vtn and give 432 mV. Its VDD current at ff and 125 C is 89.3 nA with A high, close to the 100 nA row.
- `boosted_latch` meets every row but one: at ff and 125 C it draws 143 nA from VDD with A high.
- With VDD off, the three stacked latches keep their VDD-gated PMOS cascodes at exactly 3.300 V from gate to bulk, 0 mV inside. The other stages go over, on a pull-down or latch device whose node passes a rail as VDD falls.

## The first chosen stage

We chose `kicked_latch`, the only stage that meets every row at every point. It keeps every thick-oxide pair at least 432 mV inside the limit and meets the limits up to VDDH 3.3 V at tt and ff, and it draws at most 89 nA settled. `boosted_latch` is faster on the falling edge and its fall does not depend on the input's history, but it draws 143 nA at ff and 125 C, it spends 655 fJ per transition at tt against 455 fJ, and it needs 26 transistors and four MIM capacitors, with nodes lifted above VDD, against 20 transistors and two capacitors.

The review of the change (`doc/design_review.rst`, S1 to S5) found what must be settled before the stage is drawn, and the first three stand on `signoff/pending`:
- Its fall depends on how long A was high: 430 ps from the DC point at tt, 512 ps after 10 ns high following 10 ns low, and 626 ps after 10 ns high from a settled low, a spread of 45 % (67 % at ss). The pulled side's P node rests anywhere between the clamp's cut-off near VDD - Vtn and the floor's near VDD + |Vtp|, and it moves between them over tens of microseconds. The characteriser, which starts at the DC point, would give Liberty the fastest of the three. The P node needs a resting level that it reaches within nanoseconds, without a path that the 100 nA rows see.
- The MIM capacitors fit neither between the frame's rail keep-outs nor under the block's TopMetal1 stripes as planned. The reviewer's own rebuild of the stage switched with 4.5 um capacitors and had a faster worse edge at ss than with 5.5 um (861 against 938 ps).
- With VDD off and VDDH on, the VDD-gated PMOS cascodes and floors sit at exactly 3.3 V from gate to bulk.

Beside the present cell and the kit's shifter, at 10 fF and a 100 ps input edge:

| Figure | `kicked_latch` (schematic) | `present` (schematic) | `ovel_lsup_1` (extracted) | `sg13g2_LevelUp` (extracted) |
|---|---|---|---|---|
| worst pair at tt, VDDH 3.3 V | latch1 gate to bulk, 2.674 V, 626 mV inside | 3.814 V, 514 mV over | 3.849 V, 549 mV over | 3.822 V, 522 mV over |
| worst pair at ss, VDDH 3.0 V | latch1 gate to bulk, 2.405 V, 895 mV inside | 3.442 V, 142 mV over | 3.475 V, 175 mV over | 3.447 V, 147 mV over |
| worst pair at ff, VDDH 3.3 V | latch1 gate to bulk, 2.711 V, 589 mV inside | 3.833 V, 533 mV over | 3.867 V, 567 mV over | 3.841 V, 541 mV over |
| delay rise / fall at tt (ps) | 565 / 430 | 441 / 798 | 397 / 710 | 561 / 633 |
| delay rise / fall at ss (ps) | 906 / 796 | 930 / 1425 | 832 / 1272 | 1377 / 1297 |
| fall after 10 ns high from a settled low, tt (ps) | 626 | 798 | | |
| VDD energy rise / fall at tt (fJ) | -1.0 / 131.9 | -1.1 / 21.1 | -2.2 / 19.9 | -3.8 / 24.8 |
| VDDH energy rise / fall at tt (fJ) | 474 / 307 | 230 / 230 | 197 / 205 | 338 / 307 |
| largest static current (nA) | 89.3 (ff, 125 C) | 16.6 (ff, 125 C) | 16.6 (ff, 125 C, `signoff/ovel_skew.toml`) | |
| area (um2) | about 221, estimated | 73, estimated | 72.6 | 66.0 (drawn shapes) |

The extracted figures of `ovel_lsup_1` and `sg13g2_LevelUp` are those of the datasheet (`python3 -m ovel datasheet`) and `doc/stress.md`. Against the present stage in schematic, the chosen one costs three times the area and about twice the VDDH energy per edge (474 and 307 fJ against 230 and 230 fJ), which we take to be mostly the two 47 fF capacitors swinging with their D nodes. Its rising edge is 124 ps slower at tt and its falling edge 368 ps faster, and at ss both edges are faster. Its falling edge draws 132 fJ from VDD, which reaches the input inverter, the precharge PMOS and the gates tied to VDD; we have not split it among them.

The MIM lies between Metal5 and TopMetal1, so the drawn cell will hold shapes on both. The block puts a TopMetal1 stripe over each shifter's VDDH bar, and a stripe must not cross a capacitor's top plate. The drawn cell, its loop bounds and its block placement are the redraw's work, and the stress rows stay pending until then. The review of this change is in `doc/design_review.rst`.

## The rested latch

A pulled P node of `kicked_latch` has no conducting path at rest. The floor stops conducting near VDD + |Vtp| and the clamp near VDD - Vtn, so after the kick the node sits anywhere between and drifts under leakage, for microseconds at ff and 125 C and for seconds at tt. A resting level needs a switch to a rail that is on while the side is pulled and off while it is released, and the only rail that keeps the latch PMOS gates inside the limit is VDD. We tried three switches in schematic before settling on one:

- Thick NMOS keepers from P to VDD, cross-coupled from the other P node, in an isolated PWell at VDD. The floor pulls a P node down only to about 2.2 to 2.5 V, where the keeper on the other side still has 1 V of gate drive, so A held low left the latch in its old state with 110 to 230 uA from VDDH at every point. The kick flips it, but the DC point is not unique.
- The same keepers with long, weak devices (0.3 by 4 and 0.3 by 8 um) and a weak latch. The latch stays in its old state with A held in the same way.
- A thick PMOS from P to VDD, gated by D, in an NWell tied to P. While the side is pulled, D is at 0 V and the switch conducts in both directions, so it holds P on VDD whichever way P is pushed. While the side is released, D sits at VDDH through the floor and the switch is off. Its gate-to-bulk voltage is P - D, which the kick keeps small during the pull, and never VDDH against 0 V as it would be in the VDDH well.

With the third switch the DC point is unique. A schematic run started in the wrong state (P1 on VDD, P2 at VDDH, D2 at 0 V) with A held low has flipped by 21.9 ns at tt, ss and the contention point and ends with P2 on VDD. The clamps are no longer needed, because the switch also stops a P node that the kick takes below VDD. The switch's width sets how fast P comes back to VDD after the kick: with 0.3 um at L 1 um, P2 was still 0.18 V below VDD 10 ns after the edge at ss, and with 1.0 um it was within 2 mV. Smaller kick capacitors slow every edge, because the rest switch then fights the latch for longer: the worse edge at tt went from 587 ps with 5.5 um capacitors to 828 ps with 3 um and 1448 ps with 1 um. These sweeps were made with hand-written decks outside the project and are not repeated by it.

`python3 -m ovel study --jobs 3` at c1be04a (8 cores, shared with other runs, 114 s) gives, for the two kicked stages (`rested_latch` with the start sizes of `cells/ovel_lsup_1/sizing.yaml`, `kicked_latch` with its own study sizes, both with the wiring estimate of the extracted kicked latch):

| Figure | `rested_latch` | `kicked_latch` |
|---|---|---|
| meets every row at every point | yes | yes |
| least thick-oxide margin (mV) | 692 (ff) | 439 (sf_cold) |
| largest static current (nA) | 77.3 (ff_hot, VDD, A high) | 88.9 (ff_hot, VDD, A high) |
| delay rise / fall at tt (ps) | 602 / 410 | 640 / 461 |
| delay rise / fall at ss (ps) | 999 / 967 | 1034 / 863 |
| VDD energy rise / fall at tt (fJ) | -11.5 / 140.5 | 11.8 / 153.4 |
| VDDH energy rise / fall at tt (fJ) | 515.3 / 537.1 | 500.3 / 357.3 |
| fall from the DC point, after 10 ns high following 10 ns low, after 10 ns high from a settled low, tt (ps) | 410, 408, 408 | 462, 512, 648 |
| spread of those falls, tt / ss (%) | 1 / 0 | 40 / 68 |
| worst pair with VDD off (mV inside) | 0 | 0 |
| estimated area (um2) | 247 | 213 |

The drawn cell adds two devices that the study stage does not have. The history bench's push test found that the output stack's middle nodes had no resting level either: on the extracted cell at ss, XN pushed 0.3 V up while X was high and XP pushed 0.3 V down while X was low were still 275 and 265 mV off when the next edge began, although that edge moved by under 1 %. XN now rests on VDD through a thin PMOS gated by AB, like the precharge of the M nodes, and XP through a thick PMOS of 0.3 by 1.0 um gated by X, in an NWell island tied to XP. In schematic every node was then within 0.9 mV of its level 10 ns after a push at tt, ss, sf cold and ff hot (the history bench on the schematic, run with `ovel.history.run`).

The rested latch's fall no longer depends on what came before it. Its fall is slower at ss, and its fall draws 180 fJ more from VDDH at tt. We take both to come from where the fall starts: the kicked latch's pulled P node sat below VDD when its fall began, while the rested latch's P node starts from VDD. We have not split the energy further. The energy is about 1.6 times that of `sg13g2_LevelUp` (338 and 307 fJ from VDDH), which we take to be mostly the D node and its 47 fF capacitor charged to VDDH on each edge. The islands cost area, each 1.8 um (NW.b1) from the VDD pieces and from the VDDH well. The history bench (`benches/history.sp`) judges the drawn cell, and its figures are in `doc/stress.md` and the datasheet.

## Tests

`tests/test_study.py` runs every stage at tt and reads its switching, static and stress figures, its history and VDD-off figures, and its delay and energy where it switches. A missing or non-finite figure fails, and the plain stacked latch must fail to settle as above. The wiring estimate, the area estimate, the history spread and the verdict are checked on hand cases, each bound just past its limit and the worse value in every order. `kicked_latch` settled with A low is compared with a hand calculation of its cascode nodes at tt: M1 at VDD (precharged), D1 and P1 at VDDH, M2, D2, XN and X at 0 V, so the cascodes' gate-to-drain pairs are VDDH - VDD and VDD within 10 mV, and XP between VDD and VDD plus the output cascode's threshold at a source-to-bulk bias of VDDH - VDD (1.21 V by 100 nA times W/L). The same comparison fails when a cascode's gate is moved to the wrong rail or its gate and drain are swapped. The case that `kicked_latch` falls within 5 % whatever came before is kept as a listed miss (`study:history:kicked_latch`).

The stress rows now also run at sf, -40 C and 125 C, in `signoff/ovel_skew.toml`, where the study found the least margin. The present cell misses there by 535 mV and 471 mV, and the row stands on `signoff/pending`.

## Tables of the run

### present: the cross-coupled stage of the library's ovel_lsup_1, from its schematic

Estimated drawn area 73 um2. Highest VDDH meeting the limits: tt 2.782 V, ff 2.762 V. The stage misses a row.
With VDD ramped to 0 V and VDDH at 3.3 V (tt), the worst pair is xlatch1 g-b (n2-vddh), 3.414 V, -114 mV inside.

| Point | Switches | VDD low, high (nA) | VDDH low, high (nA) | Worst pair | Margin (mV) | Worst thick-oxide pair | Margin (mV) |
|---|---|---|---|---|---|---|---|
| tt | yes | 0.0, 0.0 | 0.0, 0.0 | xlatch1 g-b (n2-vddh), 3.814 V | -514 | xlatch1 g-b (n2-vddh), 3.814 V | -514 |
| ss | yes | 0.1, 0.4 | 0.1, 0.0 | xlatch1 g-b (n2-vddh), 3.442 V | -142 | xlatch1 g-b (n2-vddh), 3.442 V | -142 |
| contention | yes | 0.1, 0.4 | 0.1, 0.0 | xlatch1 g-b (n2-vddh), 3.743 V | -443 | xlatch1 g-b (n2-vddh), 3.743 V | -443 |
| sf_cold | yes | 0.0, 0.0 | 0.0, 0.0 | xlatch1 g-b (n2-vddh), 3.785 V | -485 | xlatch1 g-b (n2-vddh), 3.785 V | -485 |
| sf_hot | yes | 0.4, 6.2 | 0.2, 0.1 | xlatch1 g-b (n2-vddh), 3.742 V | -442 | xlatch1 g-b (n2-vddh), 3.742 V | -442 |
| ff | yes | 0.1, 0.0 | 0.0, 0.0 | xlatch1 g-b (n2-vddh), 3.833 V | -533 | xlatch1 g-b (n2-vddh), 3.833 V | -533 |
| ff_hot | yes | 5.2, 16.6 | 0.5, 0.3 | xlatch1 g-d (n2-n1), 3.846 V | -546 | xlatch1 g-d (n2-n1), 3.846 V | -546 |

| Point | Rise (ps) | Fall (ps) | Rise VDD, VDDH (fJ) | Fall VDD, VDDH (fJ) | Fall after DC high, 10 ns high after 10 ns low, 10 ns high after DC low (ps) | Spread (%) |
|---|---|---|---|---|---|---|
| tt | 441 | 798 | -1.1, 229.9 | 21.1, 230.2 | 798, 798, 798 | 0 |
| ss | 930 | 1425 | -0.7, 216.9 | 16.5, 194.5 | 1425, 1425, 1425 | 0 |

### keepers: today's stage with NMOS keepers on the latch

Estimated drawn area 99 um2. Highest VDDH meeting the limits: tt 3.219 V, ff 3.219 V. The stage misses a row.
With VDD ramped to 0 V and VDDH at 3.3 V (tt), the worst pair is xpull2 g-d (ab-n2), 3.347 V, -47 mV inside.

| Point | Switches | VDD low, high (nA) | VDDH low, high (nA) | Worst pair | Margin (mV) | Worst thick-oxide pair | Margin (mV) |
|---|---|---|---|---|---|---|---|
| tt | yes | 0.0, 0.0 | 0.0, 0.0 | xlatch2 g-b (n1-vddh), 3.372 V | -72 | xlatch2 g-b (n1-vddh), 3.372 V | -72 |
| ss | yes | 0.0, 0.3 | 0.1, 0.0 | xlatch2 g-b (n1-vddh), 3.067 V | 233 | xlatch2 g-b (n1-vddh), 3.067 V | 233 |
| contention | yes | 0.0, 0.3 | 0.1, 0.0 | xlatch2 g-b (n1-vddh), 3.366 V | -66 | xlatch2 g-b (n1-vddh), 3.366 V | -66 |
| sf_cold | yes | 0.0, 0.0 | 0.0, 0.0 | xlatch2 g-b (n1-vddh), 3.352 V | -52 | xlatch2 g-b (n1-vddh), 3.352 V | -52 |
| sf_hot | yes | 0.1, 4.5 | 0.3, 0.1 | xlatch2 g-b (n1-vddh), 3.365 V | -65 | xlatch2 g-b (n1-vddh), 3.365 V | -65 |
| ff | yes | 0.0, 0.0 | 0.0, 0.0 | xlatch2 g-b (n1-vddh), 3.374 V | -74 | xlatch2 g-b (n1-vddh), 3.374 V | -74 |
| ff_hot | yes | 2.1, 12.3 | 0.6, 0.4 | xlatch2 g-b (n1-vddh), 3.405 V | -105 | xlatch2 g-b (n1-vddh), 3.405 V | -105 |

| Point | Rise (ps) | Fall (ps) | Rise VDD, VDDH (fJ) | Fall VDD, VDDH (fJ) | Fall after DC high, 10 ns high after 10 ns low, 10 ns high after DC low (ps) | Spread (%) |
|---|---|---|---|---|---|---|
| tt | 993 | 1451 | -0.7, 794.7 | 22.9, 732.0 | 1451, 1451, 1451 | 0 |
| ss | 2377 | 2810 | -0.4, 123.6 | 17.5, 223.4 | 2810, 2810, 2810 | 0 |

### cascoded_output: the keeper latch behind a cascoded output stage

Estimated drawn area 197 um2. Highest VDDH meeting the limits: tt 3.218 V, ff 3.220 V. The stage misses a row.
With VDD ramped to 0 V and VDDH at 3.3 V (tt), the worst pair is xpull2 g-d (ab-n2), 3.340 V, -40 mV inside.

| Point | Switches | VDD low, high (nA) | VDDH low, high (nA) | Worst pair | Margin (mV) | Worst thick-oxide pair | Margin (mV) |
|---|---|---|---|---|---|---|---|
| tt | yes | 0.0, 9.0 | 0.0, 30.7 | xkeep2 g-b (n1-vss), 3.380 V | -80 | xkeep2 g-b (n1-vss), 3.380 V | -80 |
| ss | yes | 0.0, 12.0 | 0.1, 44.7 | xkeep2 g-b (n1-vss), 3.084 V | 216 | xkeep2 g-b (n1-vss), 3.084 V | 216 |
| contention | yes | 0.0, 12.0 | 0.1, 44.7 | xkeep2 g-b (n1-vss), 3.382 V | -82 | xkeep2 g-b (n1-vss), 3.382 V | -82 |
| sf_cold | yes | 0.0, 7.2 | 0.0, 25.3 | xkeep2 g-b (n1-vss), 3.368 V | -68 | xkeep2 g-b (n1-vss), 3.368 V | -68 |
| sf_hot | yes | 0.1, 7.8 | 0.2, 43.9 | xkeep2 g-b (n1-vss), 3.382 V | -82 | xkeep2 g-b (n1-vss), 3.382 V | -82 |
| ff | yes | 0.0, 7.2 | 0.0, 23.1 | xlatch2 g-b (n1-vddh), 3.379 V | -79 | xlatch2 g-b (n1-vddh), 3.379 V | -79 |
| ff_hot | yes | 2.1, 0.0 | 0.5, 40.2 | xlatch2 g-b (n1-vddh), 3.416 V | -116 | xlatch2 g-b (n1-vddh), 3.416 V | -116 |

| Point | Rise (ps) | Fall (ps) | Rise VDD, VDDH (fJ) | Fall VDD, VDDH (fJ) | Fall after DC high, 10 ns high after 10 ns low, 10 ns high after DC low (ps) | Spread (%) |
|---|---|---|---|---|---|---|
| tt | 1175 | 673 | -48.8, 702.5 | 123.2, 866.0 | 673, 649, 649 | 4 |
| ss | 2130 | 1271 | -33.9, 446.6 | 64.2, 553.7 | 1272, 1233, 1233 | 3 |

### stacked_latch: stacked latch with NMOS cascodes and PMOS floor devices at VDD

Estimated drawn area 168 um2. Highest VDDH meeting the limits: tt none, ff none. The stage misses a row.
With VDD ramped to 0 V and VDDH at 3.3 V (tt), the worst pair is xcasp g-b (vdd-vddh), 3.300 V, 0 mV inside.

| Point | Switches | VDD low, high (nA) | VDDH low, high (nA) | Worst pair | Margin (mV) | Worst thick-oxide pair | Margin (mV) |
|---|---|---|---|---|---|---|---|
| tt | not in the stress run | 0.3, 669.3 | 0.0, 2181.7 | xpre2 g-b (ab-vdd), 1.272 V | 378 | xcasn1 g-d (vdd-d1), 2.157 V | 1143 |
| ss | not in the stress run | 0.8, 338.3 | 0.1, 1542.1 | xpre2 g-b (ab-vdd), 1.159 V | 491 | xcasn1 g-d (vdd-d1), 1.961 V | 1339 |
| contention | not in the stress run | 0.8, 916.0 | 0.1, 2053.1 | xpre2 g-b (ab-vdd), 1.159 V | 491 | xcasn1 g-d (vdd-d1), 2.260 V | 1040 |
| sf_cold | not in the stress run | 0.0, 1466.8 | 0.0, 2377.7 | xpre2 g-b (ab-vdd), 1.155 V | 495 | xcasn1 g-d (vdd-d1), 2.259 V | 1041 |
| sf_hot | not in the stress run | 4.8, 677.2 | 0.3, 1192.9 | xoutn g-b (ab-vss), 1.146 V | 504 | xcasn1 g-d (vdd-d1), 2.262 V | 1038 |
| ff | not in the stress run | 0.7, 616.4 | 0.0, 2240.0 | xpre2 g-b (ab-vdd), 1.378 V | 272 | xcasn1 g-d (vdd-d1), 2.051 V | 1249 |
| ff_hot | not in the stress run | 31.6, 1048.4 | 0.4, 1822.9 | xpre2 g-b (ab-vdd), 1.377 V | 273 | xcasn1 g-d (vdd-d1), 2.063 V | 1237 |

| Point | Rise (ps) | Fall (ps) | Rise VDD, VDDH (fJ) | Fall VDD, VDDH (fJ) | Fall after DC high, 10 ns high after 10 ns low, 10 ns high after DC low (ps) | Spread (%) |
|---|---|---|---|---|---|---|
| tt | no figures: ovel_lsup_1 A_X_rise at tt, slew 0.1 ns, load 0.01 pF: A_X_rise: X ends at 1.217 V, not settled to 3.3 V | | |  | 608, 427, 426 | 43 |
| ss | no figures: ovel_lsup_1 A_X_rise at ss, slew 0.1 ns, load 0.01 pF: A_X_rise: X ends at 0.5389 V, not settled to 3 V | | |  | 1472, 810, 802 | 83 |

### kicked_latch: stacked latch whose P nodes follow their D nodes through MIM, with P clamps

Estimated drawn area 221 um2. Highest VDDH meeting the limits: tt 3.300 V, ff 3.300 V. The stage meets every row at every point.
With VDD ramped to 0 V and VDDH at 3.3 V (tt), the worst pair is xcasp g-b (vdd-vddh), 3.300 V, 0 mV inside.

| Point | Switches | VDD low, high (nA) | VDDH low, high (nA) | Worst pair | Margin (mV) | Worst thick-oxide pair | Margin (mV) |
|---|---|---|---|---|---|---|---|
| tt | yes | 0.6, 5.3 | 0.0, 17.2 | xoutn g-b (ab-vss), 1.275 V | 375 | xlatch1 g-b (p2-vddh), 2.674 V | 626 |
| ss | yes | 1.9, 4.6 | 0.2, 24.3 | xoutn g-b (ab-vss), 1.155 V | 495 | xlatch1 g-b (p2-vddh), 2.405 V | 895 |
| contention | yes | 1.9, 4.6 | 0.2, 24.3 | xoutn g-b (ab-vss), 1.155 V | 495 | xlatch1 g-b (p2-vddh), 2.607 V | 693 |
| sf_cold | yes | 0.1, 4.4 | 0.0, 14.0 | xlatch1 g-d (p2-p1), 2.868 V | 432 | xlatch1 g-d (p2-p1), 2.868 V | 432 |
| sf_hot | yes | 8.0, 12.8 | 0.4, 24.4 | xoutn g-b (ab-vss), 1.154 V | 496 | xlatch1 g-b (p2-vddh), 2.593 V | 707 |
| ff | yes | 1.5, 4.4 | 0.0, 13.1 | xoutn g-b (ab-vss), 1.389 V | 261 | xlatch1 g-b (p2-vddh), 2.711 V | 589 |
| ff_hot | yes | 69.5, 89.3 | 0.5, 33.6 | xoutn g-b (ab-vss), 1.385 V | 265 | xlatch1 g-b (p2-vddh), 2.707 V | 593 |

| Point | Rise (ps) | Fall (ps) | Rise VDD, VDDH (fJ) | Fall VDD, VDDH (fJ) | Fall after DC high, 10 ns high after 10 ns low, 10 ns high after DC low (ps) | Spread (%) |
|---|---|---|---|---|---|---|
| tt | 565 | 430 | -1.0, 474.2 | 131.9, 306.5 | 430, 512, 626 | 45 |
| ss | 906 | 796 | 15.6, 321.1 | 112.5, 202.8 | 796, 1031, 1330 | 67 |

### boosted_latch: stacked latch with boosted cascode gates and kicked floor gates

Estimated drawn area 210 um2. Highest VDDH meeting the limits: tt 3.300 V, ff 3.300 V. The stage misses a row.
With VDD ramped to 0 V and VDDH at 3.3 V (tt), the worst pair is xcasp g-b (vdd-vddh), 3.300 V, 0 mV inside.

| Point | Switches | VDD low, high (nA) | VDDH low, high (nA) | Worst pair | Margin (mV) | Worst thick-oxide pair | Margin (mV) |
|---|---|---|---|---|---|---|---|
| tt | yes | 0.5, 32.2 | 0.0, 38.5 | xdp g-b (at-vdd), 1.288 V | 362 | xcaso g-d (c2-xs), 2.612 V | 688 |
| ss | yes | 2.0, 37.7 | 0.4, 69.9 | xoutn g-b (ab-vss), 1.172 V | 478 | xcaso g-d (c2-xs), 2.412 V | 888 |
| contention | yes | 2.0, 39.0 | 0.5, 68.7 | xoutn g-b (ab-vss), 1.172 V | 478 | xcaso g-d (c2-xs), 2.728 V | 572 |
| sf_cold | yes | 0.2, 28.0 | 0.1, 31.6 | xcaso g-d (c2-xs), 2.951 V | 349 | xcaso g-d (c2-xs), 2.951 V | 349 |
| sf_hot | yes | 17.3, 73.6 | 1.3, 60.5 | xoutn g-b (ab-vss), 1.169 V | 481 | xcaso g-d (c2-xs), 2.692 V | 608 |
| ff | yes | 1.4, 28.3 | 0.1, 24.5 | xdp g-b (at-vdd), 1.424 V | 226 | xcaso g-d (c2-xs), 2.583 V | 717 |
| ff_hot | yes | 70.0, 143.2 | 12.6, 68.2 | xdp g-b (at-vdd), 1.421 V | 229 | xfloor2 g-d (f2-d2), 2.625 V | 675 |

| Point | Rise (ps) | Fall (ps) | Rise VDD, VDDH (fJ) | Fall VDD, VDDH (fJ) | Fall after DC high, 10 ns high after 10 ns low, 10 ns high after DC low (ps) | Spread (%) |
|---|---|---|---|---|---|---|
| tt | 552 | 262 | 79.3, 346.0 | 186.7, 698.6 | 263, 256, 256 | 3 |
| ss | 828 | 425 | 54.4, 196.0 | 131.0, 514.9 | 425, 411, 410 | 4 |
