# ovel

ovel is a level-shifter cell library for IHP SG13G2. A signal of the 1.2 V domain (VDD) goes in, a 3.3 V signal (VDDH) comes out, and every cell is judged on its extracted netlist. The cells are drawn from source by our own generators on `klayout.db`, checked with the kit's DRC and LVS, and signed off with the machine's `signoff` command.

## Use

```
make size     # set up, build ovel_lsup_1 at its hand-sized point and check it (DRC, LVS, extraction, spec rows)
make test     # set up, rebuild every cell, run signoff on every configuration, then pytest
```

`make size` does not search yet. The sizing loop (`ovel size`) is a later part of the plan; until then the target builds the cell from `cells/ovel_lsup_1/sizing.yaml` and runs the drawn and spec checks on it. `make size CELL=...` takes any cell of `ovel/library.py`.

Other targets: `make cells` writes `build/gds`, `build/cells` (the schematics filled in from the sizing files) and `build/lef`; `make views` renews the committed LEF in `lef/` from the build; `make extract` writes the netlists that signoff simulates to `build/extracted`.

## Cells

| Cell | Function | Size | State |
|---|---|---|---|
| `ovel_lsup_1` | X = A, cross-coupled up-shifter with input and output inverters | 9.60 by 7.56 um, 72.6 um2 | drawn, DRC, LVS, LEF, abutment and spec rows pass; Liberty, Verilog and the routed block are open |

The kit's own shifter, `sg13g2_LevelUp` of the IO library, is 3.51 by 18.5 um of Activ and Metal1 (65 um2) and draws its thick-oxide devices at 0.45 um, shorter than the lengths at which the process specification states the 3.3 V gate limit. Every thick-oxide device of ovel is drawn at 0.6 um (NMOS) or 0.5 um (PMOS) or longer. The frame is described in `doc/frame.md`.

## Sign-off

The project needs `signoff` on the PATH. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on `signoff/pending` with its reason, and `make test` prints that list. There are two configurations:

| Configuration | Kind | Corners | What it holds |
|---|---|---|---|
| `signoff/ovel.toml` | cells | tt (1.2 V, VDDH 3.3 V, 25 C), ss (1.08 V, VDDH 3.0 V, 125 C) | drawn checks, views, spec rows for contention and static current |
| `signoff/ovel_skew.toml` | analog | tt, sf, fs and ff, VDDH 3.3 V, -40 C and 125 C | the contention and static current rows where slow NMOS meet fast PMOS, and static current at the fast and hot end; characterises nothing |

## Needs

The machine's image provides the kit (`$PDK_ROOT/ihp-sg13g2`), ngspice with the kit's OSDI models, Magic, Netgen, KLayout and `signoff`. `make setup` installs the Python packages of `requirements.txt` (klayout, PyYAML, pytest) into `python3`. The CI script `.ci/run` installs make from Debian and calls `make test`.
