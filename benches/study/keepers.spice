* keepers: today's stage with NMOS keepers on the latch, sized for the least overshoot; neutralising MIM sized out
.subckt ovel_lsup_1 A X VDD VDDH VSS

* INPUT INVERTER
xinn AB A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
xinp AB A VDD VDD sg13_lv_pmos w=0.78u l=0.13u ng=1

* PULL-DOWNS
xpull1 N1 A VSS VSS sg13_hv_nmos w=3.06u l=0.60u ng=2
xpull2 N2 AB VSS VSS sg13_hv_nmos w=4.46u l=0.60u ng=2

* LATCH
xlatch1 N1 N2 VDDH VDDH sg13_hv_pmos w=0.30u l=0.50u ng=1
xlatch2 N2 N1 VDDH VDDH sg13_hv_pmos w=0.40u l=0.50u ng=1

* KEEPERS
xkeep1 N1 N2 VSS VSS sg13_hv_nmos w=3.33u l=0.60u ng=1
xkeep2 N2 N1 VSS VSS sg13_hv_nmos w=2.81u l=0.60u ng=1

* OUTPUT INVERTER
xoutn X N1 VSS VSS sg13_hv_nmos w=2.59u l=0.60u ng=1
xoutp X N1 VDDH VDDH sg13_hv_pmos w=3.04u l=0.50u ng=2
.ends ovel_lsup_1
