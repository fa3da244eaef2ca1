* wiring sum by hand: 0.25 + 1.5 + 2 + 0.25 + 0.5 + 0 = 4.5 fF
.subckt wiring A X VSS
X1 X A VSS VSS sg13_lv_nmos w=1u l=0.13u pre_layout=0
C1 A X 0.25f m=2
C2 A VSS 1.5fF
c3 X VSS 0.002p $ **FLOATING
Cext_4 \$3 VSS 250a
C5 X VSS
+ 0.5f
C6 A X 0
.ends wiring
