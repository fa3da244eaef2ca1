# Device stress

Every device of a cell must keep its terminal voltages inside the limits of the SG13G2 Process Specification Rev. 1.2, section 2. signoff does not judge voltages across devices, so we do it ourselves: `benches/stress.sp` runs the extracted cell through both edges of its input and writes every node voltage, and `ovel stress` judges the largest magnitude of every terminal pair of every device against `limits/devices.toml`. `ovel_lsup_1`, redrawn on the stage that the stress study chose (`doc/stress_study.md`), keeps every pair inside the limits at every corner that signoff runs. The kit's `sg13g2_LevelUp` and the cross-coupled stage that `ovel_lsup_1` used to be do not meet the thick-oxide gate limit at VDDH 3.3 V.

## Limits

| Row | Devices | Pairs | Limit (V) | Stated conditions | Source (section) |
|---|---|---|---|---|---|
| lv_gate | `sg13_lv_nmos`, `sg13_lv_pmos` | g-s, g-d, g-b | 1.65 | 125 C | 2.1 to 2.3 |
| lv_nmos_drain | `sg13_lv_nmos` | d-s | 2.0 | minimum breakdown | 2.1, 2.3 |
| lv_pmos_drain | `sg13_lv_pmos` | d-s | 2.2 | minimum breakdown | 2.2 |
| hv_nmos_gate | `sg13_hv_nmos` | g-s, g-d, g-b | 3.3 | 27 C, L of 0.6 um or more | 2.4, 2.6 |
| hv_pmos_gate | `sg13_hv_pmos` | g-s, g-d, g-b | 3.3 | 27 C, L of 0.5 um or more | 2.5 |
| hv_nmos_drain | `sg13_hv_nmos` | d-s | 5.2 | minimum breakdown | 2.4, 2.6 |
| hv_pmos_drain | `sg13_hv_pmos` | d-s | 5.3 | minimum breakdown | 2.5 |
| junction | every MOS | d-b, s-b | 11 | our derating of 12 V typical | 2.1, 2.2, 2.4, 2.5 |
| isolation_junction | `isolbox` | isosub-nwell, nwell-bn | 11 | our derating, no value stated | 2 |
| mim | `cap_cmim` | plus-minus | 15 | minimum breakdown | 2.12 |

The values were read from the specification's tables, which the kit carries among its documents. The specification states the gate limits as VGS only, and we hold VGD and VGB to the same value, because drain and bulk face the same oxide. It gives 5.3 V for the plain thick-oxide NMOS and 5.2 V for the isolated one, and a netlist does not tell them apart, so 5.2 V holds for both. The junction rows are typical values with no minimum, and the specification gives none at all for the well junctions of the isolation box, so 11 V is our own choice for all of them. The gate limits are stated at one temperature and are applied at every corner. The terminal names and their order come from the kit's `.subckt` lines at run time. Every pair of a device's terminals has a row or a written reason (`[[unjudged]]`: the isolation box's isosub-bn pair, which is two junctions in series).

The model cards carry their own safe operating area (VGS_MAX 3.0 V, VDB_MAX 1.6 V on the thick-oxide devices). The kit's IO cells exceed those at their 3.3 V supply, so the file records them as the models' statement and the specification is the limit.

## Bench and check

`benches/stress.sp` drives A with a 16.67 ps ramp (10 ps from 20 to 80 %, the fastest slew of the Liberty grid) up at 1 ns and down at 9 ns. Two copies of the cell drive 100 fF (`xlarge`) and 1 fF (`xsmall`), the ends of the Liberty load axis. The deck writes all node voltages to a binary raw file and measures X after each edge, and `switches` must be 1 for the margin to count. The deck's 5 ps step was chosen from one tt run of each step size: with a 1 ps step the worst peak was 3.8489 V, with 5 ps 3.8487 V, and with 20 ps 3.8455 V.

`ovel stress` reads the deck and the netlists it includes, expands every instance of our own subcircuits down to the kit's devices and maps each terminal to its node in the waveform. Parasitic R and C elements are wiring. It fails, with a message and no figure, on a device model with no row, a pair with no row, a node that is not in the waveform, an empty, truncated or garbled waveform, and a thick-oxide device shorter than its row's stated length. It prints `margin_mv`, the least margin of any pair in mV, and writes every pair to `stress.md` in the run folder.

signoff runs the bench as a `[[bench]]` with `ovel stress` as its post script. `signoff/ovel.toml` holds the rows `stress` (margin_mv at least 0) and `stress_switches` at tt and ss, each at VDDH 3.0 and 3.3 V. `signoff/ovel_fast.toml` holds the same rows at ff, VDD 1.32 V, VDDH 3.3 V and -40 C, and nothing else. `signoff/ovel_skew.toml` holds them at sf, VDD 1.08 V, VDDH 3.3 V, -40 C and 125 C, where the stress study found the least margin of its stages.

## Results

| Corner | VDDH (V) | Worst pair of `ovel_lsup_1` | Largest (V) | Margin (mV) | Worst thick-oxide pair | Largest (V) | Margin (mV) |
|---|---|---|---|---|---|---|---|
| tt, 1.2 V, 25 C | 3.0 | thin NMOS g-d (AB to M2) | 1.259 | 391.3 | latch PMOS g-b (P2 to VDDH) | 2.488 | 812.4 |
| tt | 3.3 | thin NMOS g-d (AB to M2) | 1.259 | 391.3 | latch PMOS g-b | 2.707 | 592.7 |
| ss, 1.08 V, 125 C | 3.0 | precharge PMOS g-b (AB to VDD) | 1.150 | 500.4 | latch PMOS g-b | 2.434 | 866.5 |
| ss | 3.3 | precharge PMOS g-b | 1.150 | 500.4 | latch PMOS g-b | 2.643 | 656.7 |
| ff, 1.32 V, -40 C | 3.3 | precharge PMOS g-b | 1.372 | 278.1 | latch PMOS g-b | 2.745 | 554.8 |
| sf, 1.08 V, -40 C | 3.3 | thin NMOS g-d | 1.149 | 501.0 | latch PMOS g-b | 2.626 | 674.5 |
| sf, 1.08 V, 125 C | 3.3 | thin NMOS g-d | 1.141 | 509.4 | latch PMOS g-b | 2.627 | 672.6 |

These were made by `signoff run` on `signoff/ovel.toml`, `signoff/ovel_fast.toml` and `signoff/ovel_skew.toml` in the clean-clone CI run at 32b41be, each on the netlist of `signoff extract`. The least margin of every run is now a thin-oxide gate at the VDD level, the input inverter's output against the pull-down it drives, which leaves the 1.65 V row 278 mV at ff and 1.32 V. The worst thick-oxide pair is the gate of a latch PMOS against its bulk: its gate, the pulled side's P node, falls to about 0.6 V, the level that the clamp holds, so 2.71 V stand across that oxide at tt. In schematic the stress study found 2.674 V there at tt and 2.711 V at ff, and the drawn cell reaches 2.707 V and 2.745 V. The MIM kick is a `cap_cmim` of 5.5 by 5.5 um in both, and the extracted wiring on the P nodes moves the divider by the few tens of mV seen here.

The table above is of the kicked latch. On the rested latch, the signoff runs of the three configurations at 37d6a09 leave a least margin of 398.2 mV at tt, 511.4 mV at sf and -40 C and 281.1 mV at ff and -40 C, each again on a thin-oxide gate at the VDD level. The worst thick-oxide pair is a PMOS gate against its bulk, 2.726 V at tt with VDDH 3.3 V and 2.805 V at ff (574 and 496 mV inside the limit). The rest switches hold the pulled P node on VDD, where the clamps held it near 0.6 V, so the latch PMOS see less than before.

| Corner | Cell | Worst pair | Largest (V) | Overshoot (mV) | Highest VDDH meeting the limits (V) |
|---|---|---|---|---|---|
| tt | `ovel_lsup_1` (cross-coupled stage, before the redraw) | x3 g-b (n2 to VDDH) | 3.849 | 549 | 2.74 |
| tt | `sg13g2_LevelUp` | x1 g-b (lvld to iovdd) | 3.822 | 522 | 2.77 |
| ss, VDDH 3.0 V | `ovel_lsup_1` (before the redraw) | x3 g-b | 3.475 | 175 | 2.82 |
| ss, VDDH 3.0 V | `sg13g2_LevelUp` | x1 g-b | 3.447 | 147 | 2.85 |
| ff, VDDH 3.3 V | `ovel_lsup_1` (before the redraw) | x3 g-b | 3.867 | 567 | |
| ff, VDDH 3.3 V | `sg13g2_LevelUp` | x1 g-b | 3.841 | 541 | |

The rows of the cell before the redraw are from `python3 -m ovel datasheet` and signoff at e1e4e4c. The kit cell overshoots on the gate of its latch PMOS, as the cross-coupled stage did. It also fails on a second count: its thick-oxide devices are drawn at L 0.45 um, where the specification states no gate limit at all. The datasheet's stress table and highest VDDH come from the same deck on both extracted netlists (`doc/datasheets/ovel_lsup_1.md`).

The redrawn cell still has one mode outside these rows. With VDD ramped to 0 V and VDDH held at 3.3 V, the gates of the floors and output cascodes fall to 0 V while their bulks or sources stay near VDDH, so those pairs sit at the full 3.3 V, with no margin (`benches/study/vdd_off.sp`, design review S2). The rest switches were not run in that mode. No signoff row runs it yet (`plan:bench:vdd_off` on `signoff/pending`).

## Tests

`tests/test_stress.py` runs, for every row of the table, every device and pair 5 mV inside and 5 mV past the limit. The decks are in `tests/cases/stress/`, written by `make_cases.py` there, and the tests write the two-point waveforms from the same generator into a temporary folder, because waveforms are never committed, and thick-oxide NMOS at 0.59 and 0.60 um and PMOS at 0.49 and 0.50 um with 3.0 V on the gate. It picks the worst of two unequal devices and of two pairs of one device, each in both orders, and fails a garbled, truncated or empty waveform (one-line edits of a generated one), an unknown device, a missing node and a limits table that leaves a pair out. Two figures are compared with a second source. A DC bias of one NMOS and one PMOS at six distinct node voltages gives the twelve margins worked out by hand, and the worst pair of the bench on the extracted `ovel_lsup_1` at tt agrees within 0.1 mV with ngspice's own `.meas` of that pair, with its nodes taken from the netlist line by the test itself. The highest VDDH on the datasheet is run again: it meets the limits, and one search step above it does not.

## Not judged

The NWell of a PMOS against the substrate is not a terminal of any device in the netlist, so that junction is not judged. The input is an ideal ramp, so the 1.2 V driver that a block would use is not part of the run.
