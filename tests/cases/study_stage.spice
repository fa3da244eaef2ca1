* area by hand: transistors 1 x (0.6 + 0.38) + 2 x (0.5 + 0.38) = 2.74 um2, MIM 2 x 3 = 6 um2, one NWell island on p1
.subckt ovel_lsup_1 A X VDD VDDH VSS
xn1 n1 A VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
xp1 X n1 p1 p1 sg13_hv_pmos w=2u l=0.5u ng=2
xc1 n1 new cap_cmim w=2u l=3u
.ends
