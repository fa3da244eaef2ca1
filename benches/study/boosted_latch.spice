* boosted_latch: stacked latch with boosted cascode gates and kicked floor gates
.subckt ovel_lsup_1 A X VDD VDDH VSS

* INPUT
xinn AB A VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xinp AB A VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
xtn AT AB VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
xtp AT AB VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1
xdn AD AT VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
xdp AD AT VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1

* PULL-DOWNS
xpull1 M1 A VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xpull2 M2 AB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xcasn1 D1 C1 M1 VSS sg13_hv_nmos w=4u l=0.6u ng=2
xcasn2 D2 C2 M2 VSS sg13_hv_nmos w=4u l=0.6u ng=2
xfloor1 D1 F1 P1 P1 sg13_hv_pmos w=3u l=0.5u ng=1
xfloor2 D2 F2 P2 P2 sg13_hv_pmos w=3u l=0.5u ng=1

* CASCODE BOOST
xboot1 C1 AT cap_cmim w=4u l=4u
xboot2 C2 AD cap_cmim w=6u l=6u
xcclamp1 VDD VDD C1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcclamp2 VDD VDD C2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xcharge1 C1 A VDD VDD sg13_hv_pmos w=1.5u l=0.5u ng=1
xcharge2 C2 AB VDD VDD sg13_hv_pmos w=1.5u l=0.5u ng=1

* FLOOR KICK
xfk1 F1 AB cap_cmim w=4u l=4u
xfk2 F2 AT cap_cmim w=4u l=4u
xfrest1 F1 AT VDD VDD sg13_hv_pmos w=0.5u l=0.5u ng=1
xfrest2 F2 AD VDD VDD sg13_hv_pmos w=0.5u l=0.5u ng=1
xfclamp1 VDD VDD F1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xfclamp2 VDD VDD F2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* LATCH
xlatch1 P1 P2 VDDH VDDH sg13_hv_pmos w=0.3u l=0.5u ng=1
xlatch2 P2 P1 VDDH VDDH sg13_hv_pmos w=0.3u l=0.5u ng=1

* OUTPUT
xoutp XP P1 VDDH VDDH sg13_hv_pmos w=5u l=0.5u ng=2
xcasp X VDD XP VDDH sg13_hv_pmos w=5u l=0.5u ng=2
xcaso X C2 XN VSS sg13_hv_nmos w=6u l=0.6u ng=2
xoutn XN AB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
.ends
