* ovel_lsup_1: cross-coupled up-shifter, X = A, A in the VDD domain, X in the VDDH domain
.subckt ovel_lsup_1 A X VDD VDDH VSS
.param input_n_w=0.74u input_n_l=0.13u input_n_fingers=1
+ input_p_w=1.12u input_p_l=0.13u input_p_fingers=1
+ pull_n_w=3.6u pull_n_l=0.60u pull_n_fingers=2
+ latch_p_w=0.30u latch_p_l=0.50u latch_p_fingers=1
+ out_n_w=1.0u out_n_l=0.60u out_n_fingers=1
+ out_p_w=2.0u out_p_l=0.50u out_p_fingers=2

* INPUT INVERTER
xinn AB A VSS VSS sg13_lv_nmos w=input_n_w l=input_n_l ng=input_n_fingers
xinp AB A VDD VDD sg13_lv_pmos w=input_p_w l=input_p_l ng=input_p_fingers

* PULL-DOWNS
xpull1 N1 A VSS VSS sg13_hv_nmos w=pull_n_w l=pull_n_l ng=pull_n_fingers
xpull2 N2 AB VSS VSS sg13_hv_nmos w=pull_n_w l=pull_n_l ng=pull_n_fingers

* LATCH
xlatch1 N1 N2 VDDH VDDH sg13_hv_pmos w=latch_p_w l=latch_p_l ng=latch_p_fingers
xlatch2 N2 N1 VDDH VDDH sg13_hv_pmos w=latch_p_w l=latch_p_l ng=latch_p_fingers

* OUTPUT INVERTER
xoutn X N1 VSS VSS sg13_hv_nmos w=out_n_w l=out_n_l ng=out_n_fingers
xoutp X N1 VDDH VDDH sg13_hv_pmos w=out_p_w l=out_p_l ng=out_p_fingers
.ends ovel_lsup_1
