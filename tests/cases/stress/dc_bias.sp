* A thick-oxide NMOS and PMOS held at fixed node voltages, for the margins worked out by hand
.subckt pair nd ng ns nb pd pg ps pb
xn nd ng ns nb sg13_hv_nmos w=1u l=0.6u
xp pd pg ps pb sg13_hv_pmos w=1u l=0.5u
.ends
vnd nd 0 1.7
vng ng 0 3.1
vns ns 0 0.4
vnb nb 0 0
vpd pd 0 0.5
vpg pg 0 0.2
vps ps 0 3.2
vpb pb 0 3.25
xdut nd ng ns nb pd pg ps pb pair
.tran 10p 1n
.control
set filetype=binary
run
write stress.raw
quit
.endc
.end
