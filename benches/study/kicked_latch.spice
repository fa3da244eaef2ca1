* kicked_latch: stacked latch whose P nodes follow their D nodes through MIM, with M precharge and P clamps
.subckt ovel_lsup_1 A X VDD VDDH VSS

* INPUT INVERTER
xinn AB A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
xinp AB A VDD VDD sg13_lv_pmos w=2.50u l=0.13u ng=1

* STACKS
xpull1 M1 A VSS VSS sg13_lv_nmos w=5.00u l=0.13u ng=1
xpull2 M2 AB VSS VSS sg13_lv_nmos w=5.00u l=0.13u ng=1
xcasn1 D1 VDD M1 VSS sg13_hv_nmos w=12.00u l=0.60u ng=1
xcasn2 D2 VDD M2 VSS sg13_hv_nmos w=12.00u l=0.60u ng=1
xfloor1 D1 VDD P1 VDDH sg13_hv_pmos w=4.00u l=0.50u ng=1
xfloor2 D2 VDD P2 VDDH sg13_hv_pmos w=4.00u l=0.50u ng=1

* PRECHARGE
xpre1 M1 A VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
xpre2 M2 AB VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1

* KICKS
xkick1 P1 D1 cap_cmim w=5.50u l=5.50u
xkick2 P2 D2 cap_cmim w=5.50u l=5.50u

* CLAMPS
xclamp1 VDDH VDD P1 VSS sg13_hv_nmos w=0.3u l=0.60u ng=1
xclamp2 VDDH VDD P2 VSS sg13_hv_nmos w=0.3u l=0.60u ng=1

* LATCH
xlatch1 P1 P2 VDDH VDDH sg13_hv_pmos w=0.50u l=0.50u ng=1
xlatch2 P2 P1 VDDH VDDH sg13_hv_pmos w=0.50u l=0.50u ng=1

* OUTPUT
xoutp XP P1 VDDH VDDH sg13_hv_pmos w=5.00u l=0.50u ng=1
xcasp X VDD XP VDDH sg13_hv_pmos w=6.00u l=0.50u ng=1
xcaso X VDD XN VSS sg13_hv_nmos w=8.00u l=0.60u ng=1
xoutn XN AB VSS VSS sg13_lv_nmos w=3.00u l=0.13u ng=1
.ends
