* capacitor_held: a buffer from the VDD domain to the VDDH domain with the ports and node names of ovel_lsup_1,
* in which the gate of the output's foot (XP) sits between two capacitors and nothing else
.subckt ovel_lsup_1 A X VDD VDDH VSS

* INPUT INVERTER
xinn AB A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
xinp AB A VDD VDD sg13_lv_pmos w=1.48u l=0.13u ng=1

* PULL-DOWNS, their PRECHARGE and CASCODES
xpull1 M1 A VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xpull2 M2 AB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xpre1 M1 A VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xpre2 M2 AB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xcasn1 D1 VDD M1 VSS sg13_hv_nmos w=3u l=0.45u ng=1
xcasn2 D2 VDD M2 VSS sg13_hv_nmos w=3u l=0.45u ng=1

* LATCH and its BUFFERS, P2 driving the output and P1 the same load on D1
xlatch1 D1 D2 VDDH VDDH sg13_hv_pmos w=0.5u l=0.45u ng=1
xlatch2 D2 D1 VDDH VDDH sg13_hv_pmos w=0.5u l=0.45u ng=1
xbuf1p P1 D1 VDDH VDDH sg13_hv_pmos w=1u l=0.45u ng=1
xbuf1n P1 D1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
xbuf2p P2 D2 VDDH VDDH sg13_hv_pmos w=1u l=0.45u ng=1
xbuf2n P2 D2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

* OUTPUT, its pull-down over a foot whose gate XP is held only by the divider
xoutp X P2 VDDH VDDH sg13_hv_pmos w=2u l=0.45u ng=1
xoutn X P2 XN VSS sg13_hv_nmos w=2u l=0.45u ng=1
xfoot XN XP VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
cup XP VDDH 20f
cdown XP VSS 40f
* The DC point is singular on a node with no DC path, so XP is set there to the divider's level.
.ic v(XP)=1.1
.ends ovel_lsup_1
