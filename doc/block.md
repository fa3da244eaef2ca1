# The routed block

`ovel_block` is a small OpenROAD-flow-scripts design that places and routes every row cell of the library beside the kit's `sg13g2` cells, so that signoff's routed check can judge the cells in a real block. A register of `sg13g2` flip-flops in the 1.2 V domain feeds XOR gates, each gate drives the A input of one shifter, and each shifter's X is a block pin. The Verilog top `block/ovel_block.v` is written by `python3 -m ovel block` from the cell list of `signoff/ovel.toml` (four copies of each row cell), so a new cell joins the block without a change to the flow. `make block` writes the top and the flow's cell list into `build/block`, runs the flow there from the start, and checks the final netlist.

| Port | Domain | Use |
|---|---|---|
| `clk` | 1.2 V | register clock, 10 ns in `block/constraint.sdc` |
| `rst_n` | 1.2 V | asynchronous reset, active low |
| `d` | 1.2 V | register input |
| `ovel_lsup_1_X[3:0]` | 3.3 V | one output per shifter copy |
| `VDD`, `VSS`, `VDDH` | supplies | the power ring on TopMetal1 and TopMetal2 |

## Floorplan

The die is 170 by 170 um and the core 119.52 by 117.18 um, 25 um inside the die, because the kit's power ring carries VDDH as a third net and needs 23.5 um. The floorplan has 31 `CoreSite` rows, and `ADDITIONAL_SITES = ovel_dh` adds 15 double-height rows on the pairs that start on an R0 row. These rows alternate R0 and MX, so a shifter stands N or FS and always has VSS at its top and bottom. Tracks are made at 0.48 um in x and 0.42 um in y on Metal1 to Metal5, with the kit's TopMetal1 and TopMetal2 tracks.

The shifters are placed by `block/shifters.tcl` right after the power grid and fixed there. It writes the rows, the stripes and each shifter's VDDH bars to `shifters.geometry` in the results folder, and `ovel straps` returns the positions and straps (`ovel/block.py`). It runs under the Python that runs make, passed in as `OVEL_PYTHON`, because OpenROAD puts its own python3 first on the PATH. Each shifter goes under a TopMetal1 stripe of the kit's grid with every bar inside the stripe's 2.2 um width, on the site that brings its bar nearest the stripe's centre. A stripe whose column would push a cell past either end of the row is passed over for that cell. The shifters stand in pairs in neighbouring double-height rows, so each cell is placed both ways up, and the pairs of a cell take turns between a VDD and a VSS stripe. A pair under VDD starts on an R0 row, so its two cells meet top to top, and a pair under VSS starts on an MX row, so they meet bottom to bottom. Each stripe's column is filled from the bottom of the core before the next one is used. The core has two VDD and two VSS stripes inside it. `ovel_lsup_1`, 28.8 um wide with its bar 17.76 um from its left side, fits under one of each (the VDD stripe at x = 89.2 um and the VSS stripe at 51.4 um of the core), which hold 14 cells of its kind each. `ovel straps` stops with the stripe that has run out of room. A cell with bars in both halves must keep them within one 2.2 um column.

The placer then puts the kit cells around the shifters, and fill cells (`sg13g2_fill_1`, `sg13g2_fill_2`, no decap cells) close every gap. `make block` lists what touches each side of each shifter in `build/block/neighbours.txt` (`block/neighbours.py`).

## Power

VDD and VSS use the kit's grid: Metal1 rails, TopMetal1 and TopMetal2 stripes 2.2 um wide at a 75.6 um pitch, and the ring. The TopMetal1 stripes reach the rails through Metal1-to-TopMetal1 via stacks, which land Metal2 on every rail they cross. A VDD stripe passes over the bars of half of each cell's copies and a VSS stripe over the other half, so a bar that came within reach of a rail's via stack would short that rail to VDDH, and routed DRC and LVS would show it.

VDDH is a secondary power net of the core domain (`set_voltage_domain -secondary_power VDDH` in `block/pdn.tcl`). Its Metal3 stripes are 0.8 um wide and run in the middle of every `CoreSite` row, 1.49 um from each rail centre, so a bar in the upper or the lower half of a cell is crossed by one of them. A stripe at the double-row pitch would miss the bars of every cell placed the other way up. A stripe with its spacing takes about three of the nine Metal3 tracks of each row over the 1.2 V logic as well, which this sparse block does not feel but a dense one can. A TopMetal1 VDDH stripe, 2.2 um wide at the 75.6 um pitch and offset 64.0 um into the core, joins the Metal3 stripes through via stacks and ends on the VDDH ring, which carries the block pins. The kit grid puts each VSS stripe 25.2 um right of a VDD stripe, and the VDDH stripe stands in the middle of the remaining 50.4 um, so the stripes of the three nets are 25.2 um apart and none comes near the kick capacitors of a shifter under its neighbour. Only one VDDH stripe of that pitch falls inside this core. pdngen connects no core cell pin above Metal1, so `block/shifters.tcl` adds a Via2 from each bar to the Metal3 stripe that crosses it, as a special wire of the VDDH net, and a Metal3 stub where a stripe ends short of a bar (none in this block). The script stops if a bar has no stripe across it or a VDDH stripe comes within 0.50 um of a rail centre. It also refuses a placement where a TopMetal1 stripe of any net comes within TM1.b of a TopMetal1 obstruction of the cell, or a VDDH Metal3 stripe within Mn.b (Mn.e beside a wide stripe) of a Metal3 obstruction, so that no stripe or its via stacks can meet the kick capacitors or their via stacks (`doc/frame.md`). The obstructions are read from the committed LEF, so `make views` comes before `make block` when a cell changes. The geometry file therefore lists the VDDH TopMetal1 stripes as well as the VDD and VSS ones. `check_power_grid` then reports every shape of VDD, VSS and VDDH connected.

The VDDH path is sized by the average current densities of the kit's technology LEF. The weakest link of a shifter is its single Via2 cut (0.4 mA). The Metal2 bar (0.29 um at 2 mA/um) carries 0.58 mA, a Metal3 stripe (0.8 um) 1.6 mA for all shifters of its row, and a TopMetal1 stripe (2.2 um at 15 mA/um) 33 mA. At tt with the largest load of the Liberty tables (0.1 pF) and a 0.1 ns input edge, `lib/ovel_tt.lib` gives 392.2 fJ and 525.8 fJ of VDDH internal energy on the two edges of X, which is 278 fC at 3.3 V. The rising edge also draws the load's 0.1 pF times 3.3 V, 330 fC, so one input cycle takes 608 fC from VDDH. One Via2 therefore carries an input cycle rate of 0.4 mA / 608 fC = 0.66 GHz per shifter. The block's own register changes at most once per 10 ns clock, which draws 30 uA per shifter at that load. A larger drive has to repeat this sum at its own largest load and may need more cuts per bar.

## 3.3 V nets

A kit buffer or a resized driver on a 3.3 V net would put 3.3 V on a thin-oxide gate and still pass routed DRC and LVS. Before the flow's first repair, `block/thick_nets.tcl` marks every net on a VDDH-domain pin of a library cell don't-touch (today each X), and `DONT_BUFFER_PORTS = 1` leaves all ports unbuffered. A VDDH-domain input of a later cell (ISO, CLK, the isolation cells' A) becomes a block input pin of its own. After the flow, `python3 -m ovel thick-nets` reads `6_final.v` and fails the block where a kit cell pin or a 1.2 V pin of ours is on a 3.3 V net, or where a 3.3 V net reaches no block pin. `tests/test_block.py` runs it on a clean netlist and on netlists with a kit buffer, a kit gate and a second shifter's A on an output net, an output cut from its pin, a 3.3 V input with no pin and one on a tie cell, a garbled connection, no shifter, an open output and a second module.

## Results

`make block` on 8 cores took 58 s in a clone of main with an empty HOME, most of it spent starting the flow's tools, and 54 s under `taskset -c 0,1` (`doc/ci_time.md`). In the run with the redrawn `ovel_lsup_1` (commit b33c16e), the final database held 3,564 instances: 4 `ovel_lsup_1`, 4 flip-flops, 5 XOR gates, 3 clock buffers and 3,548 fill cells. Detailed routing ended with no violation, `python3 -m ovel thick-nets` found no fault, and `signoff run signoff/ovel.toml --only routed,abutment,rebuilt` passed routed (DRC and LVS of `6_final.gds` against `6_final.odb`) and abutment. In `build/block/neighbours.txt` of that run, three of the four shifters touch an XOR gate on a side, above or below, and the other sides touch fill cells, the other shifter of the pair, or the core's edge.

The first routed run failed TGO.e (0.86 um between ThickGateOx shapes) at the two junctions where an FS shifter sat below an N one: the NMOS strip's oxide came 0.42 um from the cell's bottom side. Neither the flow's checks nor signoff's abutment array, which had passed, showed it. The frame now keeps ThickGateOx 0.43 um from every side (`doc/frame.md`), and `tests/test_frame.py` holds it.

The flow's timing, antenna and density results are not judged here, and the flow's own `make lvs` is not used.
