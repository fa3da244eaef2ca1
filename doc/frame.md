# Cell frame

Every row cell is two kit rows high, 7.56 um, and a whole number of 0.48 um sites wide. It names the site `ovel_dh` (`lef/ovel_site.lef`). The rails match a flipped pair of the kit's `CoreSite` rows, so our cells and the kit's cells share rails when placed side by side. The frame is written once, in `ovel/frame.py`, and the numbers below were read from the built `ovel_lsup_1` (`make cells`), which passes signoff's drc and abutment with `sg13g2_inv_1`, `sg13g2_dfrbp_1` and `sg13g2_fill_1` on both sides (`signoff run signoff/ovel.toml`).

## Rails and pins

| Item | Value |
|---|---|
| VSS rails | Metal1, 0.44 um wide, centred on y = 0 and y = 7.56 |
| VDD rail | Metal1, 0.44 um wide, centred on y = 3.78 |
| VDDH bar | Metal2, 0.29 um wide, centred on a Metal2 track (x = 0.48 k), y = 4.28 to 7.06 |
| Metal2 keep-out | every Metal2 of a cell lies at least 0.50 um from each rail centre |
| Signal pins | Metal1, each holding Via1 pads on two Metal2 tracks (x pitch 0.48) and one Metal1 track (y pitch 0.42) |

The bar is 0.29 um wide so that a Via1 pad with its 0.05 um endcap across the bar stays inside it. The kit's power grid drops Metal1-to-TopMetal1 via stacks on every rail, VDD included, and the stack's Metal2 would join any cell Metal2 that crosses a rail. So no cell Metal2 crosses the VDD rail: the bar sits in the half that holds the thick-oxide PMOS (the upper half in `ovel_lsup_1`), and signals cross between the halves on GatPoly under the rail. A cell that needs VDDH in both halves gets a bar in each.

## Wells and ties

| Item | Value |
|---|---|
| VDD NWell | one piece at each cell side, y = 1.75 to 5.81, from 0.24 um outside the side to at least 0.65 um inside, and further where it holds thin-oxide PMOS (1.32 um in `ovel_lsup_1`) |
| VDDH NWell | closed inside the cell, at least 1.8 um (NW.b1) from every VDD piece and at least 2.04 um from each side |
| ThickGateOx | one rectangle over every thick-oxide device, closed inside the cell, at least 0.43 um (half of TGO.e) from every side |
| pSD in the PMOS band | reaches 0.07 um past the side where the cell has thin PMOS at that side, as the kit's cells do |
| Substrate ties | P+ Activ 0.30 um high under each VSS rail, across the whole cell, contacts at x = 0.24 + 0.48 k |
| VDD ties | N+ Activ 0.30 um high under the VDD rail in each VDD piece, contacts at x = 0.24 + 0.48 k |
| VDDH tie | N+ Activ inside the VDDH NWell, joined to the bar |

Tie contacts sit on the kit's 0.48 um pitch so that they coincide with the contacts of a neighbour above or below, which share the rail. Off that pitch the contacts of two cells overlap partly and break CntB.a1, CntB.b and Cnt.b in the abutment array. The VDD ties keep the kit's 0.30 um height, because the kit's pSD reaches 0.07 um into the cell just above and below them, and grow along the rail instead until they meet Act.d (0.122 um2), which needs 0.41 um. A VDD piece is therefore at least 0.65 um wide inside the cell.

Two of our cells in neighbouring double-height rows, one placed N and the one below it FS, meet bottom to bottom on a shared VSS rail. Their ThickGateOx rectangles then face each other across the rail, and TGO.e asks for 0.86 um between them. The first routed block had the NMOS strip's oxide 0.42 um above the bottom side and failed TGO.e by 0.02 um at both such junctions, so the oxide now keeps 0.43 um from the top and bottom sides and the strip sits at y = 0.77 um. The same margin holds at the left and right sides, where two of our cells can meet side by side in any flip.

## Minimum width

A shifter needs a VDDH well and a VDD piece at both sides. The VDDH well stays 1.8 um from each piece, and with a thick-oxide PMOS of one finger at 0.5 um and the VDDH tie beside it, the well is 2.93 um wide. With bare pieces (0.65 um) on both sides that gives 0.65 + 1.8 + 2.93 + 1.8 + 0.65 = 7.83 um, 17 sites. Where the left piece also holds the input inverter's PMOS (1.32 um), the least is 18 sites.

`ovel_lsup_1` is 60 sites (28.80 um, 217.7 um2). Its width is set by the kick capacitors, which must keep clear of the power stripes beside the VDDH bar (below), and the lower half needs 56 sites of its own. The kit's `sg13g2_LevelUp` is 66.0 um2 with its thick-oxide devices at 0.45 um.

## Capacitors

A cell may hold MIM capacitors (`cap_cmim`) over its devices, with the Metal5 plate below and TopMetal1 on top. They meet the frame as follows.

| Item | Value |
|---|---|
| Metal5 plate | inside the cell, at least 0.43 um from the top and bottom sides |
| TopMetal1 | at least 0.82 um (half of TM1.b) from every side, at least 2.98 um (half a 2.2 um stripe, TM1.b and half a site) from the centre of the VDDH bar, and within 22.22 um of it |
| Top plate | reaches its TopVia1 on a Metal5 island beside the Metal5 plate, then down a via stack |
| Via stacks | Metal2 to Metal5 pads at y = 0.90 um or 6.69 um, clear of the VDDH Metal3 stripe in the middle of each half by Mn.b |

The block places a shifter with its bar under a 2.2 um TopMetal1 stripe of the power grid, and the stripes of VDD, VSS and VDDH stand 25.2 um apart (`doc/block.md`). The block snaps a cell to the site grid, so the bar can lie up to half a site (0.24 um) from the stripe's centre. The window of 2.98 to 22.22 um from the bar keeps every TopMetal1 shape of the cell TM1.b clear of the stripe over the bar and of its neighbours on either side, whichever stripe the bar is under, so the capacitors stand on both sides of the bar. The block script refused the first two routed runs of the redrawn cell. In the first, with a window of 2.74 um, a cell half a site off its stripe's centre had its top plate 1.565 um from that stripe. In the second, the VDDH TopMetal1 stripe stood only 6.3 um left of a VSS stripe and came within 0.545 um of a top plate, so the block's VDDH stripe moved to the middle of the widest gap. The LEF carries Metal3 to TopMetal1 as obstructions, and the block script refuses a placement where a TopMetal1 stripe comes within TM1.b of a TopMetal1 obstruction or a VDDH Metal3 stripe within Mn.b of a Metal3 obstruction. A block of the user's must keep the same clearances: its TopMetal1 stripes may only cross the cell over the bar, and no Metal4 or Metal5 power strap may cross the cell at all, because the Metal5 plates cross the VDD rail.

## Layout of ovel_lsup_1

- The lower half holds, from the left side, the input inverter, the two precharge PMOS and the XN precharge above the second of them on its AB gate (the PMOS in the left VDD piece), the output's thick-oxide NMOS cascode, the XP rest switch in an NWell island tied to XP, one thin NMOS strip with the pull-downs on A and AB and the output's thin NMOS sharing their VSS columns, and the two thick-oxide NMOS cascodes under the latch. The island keeps NW.b1 from the VDDH well above it, and XP climbs from it on Metal4 and crosses the VDD rail on Metal3.
- The upper half holds the first rest switch in an NWell island tied to P1, then the VDDH well with the output PMOS and its cascode, the first floor and latch, the VDDH tie under its bar, the second latch and floor, and then the second rest switch in its island tied to P2. Each island is tied through an N+ row and keeps NW.b1 from every other NWell.
- Every thick-oxide gate tied to VDD reaches the VDD rail on GatPoly and is contacted under it. A reaches the inverter and the pull-downs on GatPoly under the strips, and X crosses the VDD rail on a GatPoly jumper beside the output cascode. M1, M2, AB, XN and the D nets run on Metal2 tracks of the lower half, VDDH, XP and the P nets on tracks of the upper half, and each latch gate reaches the far P node on Metal1 under the bar.
- The kick capacitors stand on either side of the bar. Each bottom plate joins its D net in both halves, so the D nets cross the rail on Metal5, and each top plate reaches its P track through a via stack in the upper half.
