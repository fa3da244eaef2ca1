* ovel_lsup_1: up-shifter, X = A, A in the VDD domain, X in the VDDH domain. The stage rested_latch of the stress
* study: a PMOS latch on the P nodes, whose floors (gate VDD) keep P above VDD, kicked down through MIM from the D
* nodes, which thick-oxide cascodes (gate VDD) pull down. A rest switch on each side, a thick PMOS in an NWell of its
* own tied to P and gated by D, holds the pulled P node on VDD; no thick-oxide gate sees the full 3.3 V swing. The
* output stack's middle nodes rest on VDD while their halves are off: XN through a thin PMOS gated by AB, XP through
* a thick PMOS gated by X in an NWell of its own tied to XP.
.subckt ovel_lsup_1 A X VDD VDDH VSS
.param input_n_w=0.74u input_n_l=0.13u input_n_fingers=1
+ input_p_w=2.48u input_p_l=0.13u input_p_fingers=2
+ pull_n_w=5.0u pull_n_l=0.13u pull_n_fingers=4
+ pre_p_w=0.5u pre_p_l=0.13u pre_p_fingers=1
+ cas_n_w=12.0u cas_n_l=0.60u cas_n_fingers=5
+ floor_p_w=4.0u floor_p_l=0.50u floor_p_fingers=2
+ kick_w=5.5u kick_l=5.5u kick_fingers=1
+ rest_p_w=1.0u rest_p_l=0.50u rest_p_fingers=1
+ latch_p_w=0.5u latch_p_l=0.50u latch_p_fingers=1
+ out_p_w=5.0u out_p_l=0.50u out_p_fingers=5
+ out_cas_p_w=6.0u out_cas_p_l=0.50u out_cas_p_fingers=3
+ out_cas_n_w=8.0u out_cas_n_l=0.60u out_cas_n_fingers=4
+ out_n_w=3.0u out_n_l=0.13u out_n_fingers=3
+ out_pre_p_w=0.5u out_pre_p_l=0.13u out_pre_p_fingers=1
+ out_rest_p_w=0.3u out_rest_p_l=1.0u out_rest_p_fingers=1

* INPUT INVERTER
xinn AB A VSS VSS sg13_lv_nmos w=input_n_w l=input_n_l ng=input_n_fingers
xinp AB A VDD VDD sg13_lv_pmos w=input_p_w l=input_p_l ng=input_p_fingers

* PULL-DOWNS and their PRECHARGE to VDD
xpull1 M1 A VSS VSS sg13_lv_nmos w=pull_n_w l=pull_n_l ng=pull_n_fingers
xpull2 M2 AB VSS VSS sg13_lv_nmos w=pull_n_w l=pull_n_l ng=pull_n_fingers
xpre1 M1 A VDD VDD sg13_lv_pmos w=pre_p_w l=pre_p_l ng=pre_p_fingers
xpre2 M2 AB VDD VDD sg13_lv_pmos w=pre_p_w l=pre_p_l ng=pre_p_fingers

* CASCODES (gate VDD) and FLOORS (gate VDD), which keep D in the VDD domain below and P above VDD
xcasn1 D1 VDD M1 VSS sg13_hv_nmos w=cas_n_w l=cas_n_l ng=cas_n_fingers
xcasn2 D2 VDD M2 VSS sg13_hv_nmos w=cas_n_w l=cas_n_l ng=cas_n_fingers
xfloor1 D1 VDD P1 VDDH sg13_hv_pmos w=floor_p_w l=floor_p_l ng=floor_p_fingers
xfloor2 D2 VDD P2 VDDH sg13_hv_pmos w=floor_p_w l=floor_p_l ng=floor_p_fingers

* KICKS: P follows D through MIM, top plate on P
xkick1 P1 D1 cap_cmim w=kick_w l=kick_l
xkick2 P2 D2 cap_cmim w=kick_w l=kick_l

* REST SWITCHES, each in an NWell tied to its P node: on while D is low, so the pulled P node rests on VDD
xrest1 VDD D1 P1 P1 sg13_hv_pmos w=rest_p_w l=rest_p_l ng=rest_p_fingers
xrest2 VDD D2 P2 P2 sg13_hv_pmos w=rest_p_w l=rest_p_l ng=rest_p_fingers

* LATCH
xlatch1 P1 P2 VDDH VDDH sg13_hv_pmos w=latch_p_w l=latch_p_l ng=latch_p_fingers
xlatch2 P2 P1 VDDH VDDH sg13_hv_pmos w=latch_p_w l=latch_p_l ng=latch_p_fingers

* OUTPUT: PMOS on P1 over its cascode, NMOS on AB under its cascode
xoutp XP P1 VDDH VDDH sg13_hv_pmos w=out_p_w l=out_p_l ng=out_p_fingers
xcasp X VDD XP VDDH sg13_hv_pmos w=out_cas_p_w l=out_cas_p_l ng=out_cas_p_fingers
xcaso X VDD XN VSS sg13_hv_nmos w=out_cas_n_w l=out_cas_n_l ng=out_cas_n_fingers
xoutn XN AB VSS VSS sg13_lv_nmos w=out_n_w l=out_n_l ng=out_n_fingers

* OUTPUT REST: XN on VDD while X is high, XP on VDD while X is low
xpreo XN AB VDD VDD sg13_lv_pmos w=out_pre_p_w l=out_pre_p_l ng=out_pre_p_fingers
xresto VDD X XP XP sg13_hv_pmos w=out_rest_p_w l=out_rest_p_l ng=out_rest_p_fingers
.ends ovel_lsup_1
