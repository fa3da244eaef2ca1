.SUBCKT pair X A VSS
X$1 \$3 A VSS VSS sg13_lv_nmos w=7.4e-07 l=1.3e-07 as=2.516e-13 ad=2.516e-13
+ ps=2.16e-06 pd=2.16e-06
X$2 X \$3 VSS VSS sg13_hv_nmos w=1e-06 l=6e-07 pre_layout=1
Cext_1 net3 X 0.272588f
.ENDS pair
