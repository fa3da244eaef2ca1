* A thick-oxide nmos at L 0.59 um with 3.0 V on its gate
.subckt one d g s b
xdevice d g s b sg13_hv_nmos w=1u l=0.59u
.ends
xcase d g s b one
.end
