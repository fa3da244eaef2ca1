# ovel

ovel is a level-shifter cell library for IHP SG13G2. A signal of the 1.2 V domain (VDD) goes in, a 3.3 V signal (VDDH) comes out, and every cell is judged on its extracted netlist. The cells are drawn from source by our own generators on `klayout.db`, checked with the kit's DRC and LVS, and signed off with the machine's `signoff` command.

## Use

```
make size     # set up and size ovel_lsup_1 from its hand-sized start on the default budget of 48 candidates
make adopt    # make the last run's result the library's ovel_lsup_1 and renew the views
make test     # set up, rebuild every cell and the routed block, run signoff on every configuration, re-check every
              # adopted sizing, then pytest
```

`make size CELL=...` runs `ovel size` on any cell of `ovel/library.py` that has bounds in `limits/loop.toml`. It searches the width a finger and the finger count of the cell's devices. Each candidate is drawn, checked with the kit's LVS and DRC, extracted with klayout-pex (Magic where kpex fails), gated on static current and switching, and scored on delay and energy at the smallest and largest Liberty loads, area and stress margin at tt and ss. The best candidate that is no worse than the start in all of these then runs every other point at which signoff holds a row for the cell. The run writes its result and every candidate under `runs/CELL/` and prints how the result differs from the library's sizing. `make adopt` (`ovel adopt`) copies a kpex-scored result into `cells/CELL/chosen.yaml` and `scores.toml`, which the library then draws, and `make recheck` (`ovel recheck`) measures every adopted sizing again with its own extraction and decks. `doc/loop.md` describes all three.

Other targets: `make cells` writes `build/gds`, `build/cells` (the schematics filled in from the sizing files) and `build/lef`; `make extract` writes the netlists that signoff simulates to `build/extracted`; `make lib` characterises those netlists into `build/lib/ovel_tt.lib` and `build/lib/ovel_ss.lib` and writes the Verilog models to `build/verilog`; `make kit` copies the kit's `sg13g2_LevelUp` out of the IO library's GDS into `build/kit` and extracts it; `make datasheet` writes `build/datasheets`; `make block` places and routes every row cell beside kit cells in `build/block` (`doc/block.md`); `make views` renews the committed LEF, Liberty, Verilog, datasheets and block top from the build. signoff holds every committed view equal to the rebuilt one.

## Views

| View | Files | Made by |
|---|---|---|
| Liberty | `lib/ovel_tt.lib`, `lib/ovel_ss.lib`, one file per corner for every row cell | `ovel/liberty.py` (`python3 -m ovel lib`) |
| Verilog | `verilog/CELL.v`, with a `specify` block from the tt tables and power pins under `USE_POWER_PINS` | `ovel/verilog.py`, from the tt Liberty |
| LEF | `lef/CELL.lef`, `lef/ovel_site.lef` | `ovel/lef.py`, from the layout |
| Datasheet | `doc/datasheets/CELL.md` and its layout picture | `ovel/datasheet.py` and `ovel/plot.py` (`python3 -m ovel datasheet`) |

The characteriser runs our own ngspice benches on the netlist that `signoff extract` writes, never on another extraction. Each arc is one ngspice process, one thread, over a grid of 8 input slews (10 ps to 1.6 ns, 20 to 80 %) and 7 loads (1 to 100 fF). Where a table bends by more than 3% between three neighbouring points, up to three midpoints per axis are added and simulated in a second process. Delays are taken at 50 % and slews between 20 and 80 %. Energy is reported from VDD and VDDH apart, and leakage in every input state from each supply. A failed measure, an ngspice error or a missing value stops the run.

## Cells

| Cell | Function | Size | State |
|---|---|---|---|
| `ovel_lsup_1` | X = A, rested-latch up-shifter: thin pull-downs under thick-oxide cascodes, a PMOS latch whose nodes are kicked through MIM capacitors and held by rest switches, a cascoded output whose middle nodes rest on VDD | 31.68 by 7.56 um, 239.5 um2 | drawn, DRC, LVS, LEF, abutment, contention, lowest-VDD, stress and history rows, logic, Liberty and the routed block pass; static current passes except from VDD at ff, 1.32 V and 125 C (106.6 nA against 100), and the aims of no more energy than `sg13g2_LevelUp` and no more area than 210.5 um2 are missed (`signoff/pending`) |

The kit's own shifter, `sg13g2_LevelUp` of the IO library, spans 3.51 by 18.80 um of Activ, GatPoly and Metal1 (66.0 um2, from `python3 -m ovel datasheet`) and draws its thick-oxide devices at 0.45 um, shorter than the lengths at which the process specification states the 3.3 V gate limit. Every thick-oxide device of ovel is drawn at 0.6 um (NMOS) or 0.5 um (PMOS) or longer. The frame is described in `doc/frame.md`.

The datasheet (`doc/datasheets/ovel_lsup_1.md`, from `python3 -m ovel datasheet`) sets `ovel_lsup_1` beside `sg13g2_LevelUp`, both extracted by `signoff extract` and simulated by the same arc benches. At tt with 10 fF and a 100 ps input edge, X of `ovel_lsup_1` rises 472 ps and falls 432 ps after A, against 561 ps and 633 ps for the kit cell, and draws 463 and 510 fJ from VDDH on the two edges (less the load's energy on the rise) against 338 and 307 fJ. At ss the figures are 789 and 951 ps against 1377 and 1297 ps. Each edge charges the released side's D node and its 47 fF kick capacitor back up towards VDDH, which is where most of that energy goes.

`ovel_lsup_1` is the stage that the stress study chose (`doc/stress_study.md`), drawn. No thick-oxide device of it sees more than 2.75 V between any two terminals at any corner that signoff runs, where the cross-coupled stage it replaced reached 3.87 V and `sg13g2_LevelUp` reaches 3.84 V (`doc/stress.md`). It pays for that in area, about 3.6 times the kit cell's, because of its two 47 fF kick capacitors, the NWell islands of its three rest switches and its 22 devices.

## Sign-off

The project needs `signoff` on the PATH. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on `signoff/pending` with its reason, and `make test` prints that list. There are two configurations:

| Configuration | Kind | Corners | What it holds |
|---|---|---|---|
| `signoff/ovel.toml` | cells | tt (1.2 V, VDDH 3.3 V, 25 C), ss (1.08 V, VDDH 3.0 V, 125 C) | drawn checks, views, spec rows for contention and static current, and the routed block |
| `signoff/ovel_skew.toml` | analog | tt, sf, fs and ff, VDDH 3.3 V, -40 C and 125 C | the contention, static current and stress rows where slow NMOS meet fast PMOS, the history rows at sf and -40 C, and static current at the fast and hot end; characterises nothing |
| `signoff/ovel_fast.toml` | analog | ff (1.32 V, VDDH 3.3 V) at -40 C and 125 C; tt and ss are named because the kind needs them | the device stress rows at the fast and cold end and the history rows at the fast and hot end; characterises nothing |

Device voltages are our own check, because signoff does not judge them. `limits/devices.toml` holds the limits of the process specification, one row per device class and terminal pair with its stated conditions, and `python3 -m ovel stress` judges a run of `benches/stress.sp` against it (signoff calls it as the bench's post script). `doc/stress.md` describes both and gives the results: `ovel_lsup_1` keeps at least 278 mV on every pair at every corner, while `sg13g2_LevelUp` overshoots the 3.3 V thick-oxide gate limit at VDDH 3.3 V. Resting levels are our own check as well. `benches/history.sp` times each edge and meters each supply after the opposite edge and holds of 10 ns to 1 s and from the DC point, pushes every internal node 0.3 V up and down and repeats the 1 s holds at reltol 1e-4, and `python3 -m ovel history` judges it as its post script. Its rows hold the spread of the delay to 5 % or 2 ps and of each supply's energy to 5 % or 5 fJ, the next edge after a push to the same, and every pushed node to within 30 mV of its level when that edge starts. `python3 -m ovel study` runs the stages of `benches/study/` in schematic at tt, ss, the contention point, sf cold and hot and ff, and `doc/stress_study.md` gives the result that chose the stage of `ovel_lsup_1`.

## Needs

The machine's image provides the kit (`$PDK_ROOT/ihp-sg13g2`), ngspice with the kit's OSDI models, Magic, Netgen, KLayout, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME` (`/opt/orfs/flow` by default) and `signoff`. `make setup` installs the Python packages of `requirements.txt` (klayout, PyYAML, scipy, pytest) into `python3`, and klayout-pex (`requirements-kpex.txt`) into a Python 3.12 venv in `build/kpex/venv`, made with the machine's `/root/.pyenv/versions/3.12.1/bin/python`. The CI script `.ci/run` installs make from Debian and calls `make test`.
