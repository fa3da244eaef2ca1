* rested_latch: the kicked latch with its clamps replaced by a rest switch on each P node, a thick PMOS in an NWell of
* its own tied to P, gated by D, that joins P to VDD while its side is pulled
.subckt ovel_lsup_1 A X VDD VDDH VSS

* INPUT INVERTER
xinn AB A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
xinp AB A VDD VDD sg13_lv_pmos w=2.48u l=0.13u ng=2

* STACKS
xpull1 M1 A VSS VSS sg13_lv_nmos w=4.92u l=0.13u ng=4
xpull2 M2 AB VSS VSS sg13_lv_nmos w=4.92u l=0.13u ng=4
xcasn1 D1 VDD M1 VSS sg13_hv_nmos w=11.75u l=0.60u ng=5
xcasn2 D2 VDD M2 VSS sg13_hv_nmos w=11.75u l=0.60u ng=5
xfloor1 D1 VDD P1 VDDH sg13_hv_pmos w=3.80u l=0.50u ng=2
xfloor2 D2 VDD P2 VDDH sg13_hv_pmos w=3.80u l=0.50u ng=2

* PRECHARGE
xpre1 M1 A VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
xpre2 M2 AB VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1

* KICKS
xkick1 P1 D1 cap_cmim w=5.50u l=5.50u
xkick2 P2 D2 cap_cmim w=5.50u l=5.50u

* REST SWITCHES
xrest1 VDD D1 P1 P1 sg13_hv_pmos w=1.00u l=0.50u ng=1
xrest2 VDD D2 P2 P2 sg13_hv_pmos w=1.00u l=0.50u ng=1

* LATCH
xlatch1 P1 P2 VDDH VDDH sg13_hv_pmos w=0.50u l=0.50u ng=1
xlatch2 P2 P1 VDDH VDDH sg13_hv_pmos w=0.50u l=0.50u ng=1

* OUTPUT
xoutp XP P1 VDDH VDDH sg13_hv_pmos w=3.76u l=0.50u ng=4
xcasp X VDD XP VDDH sg13_hv_pmos w=5.76u l=0.50u ng=3
xcaso X VDD XN VSS sg13_hv_nmos w=7.72u l=0.60u ng=4
xoutn XN AB VSS VSS sg13_lv_nmos w=3.68u l=0.13u ng=4
.ends
