* A thick-oxide pmos at L 0.5 um with 3.0 V on its gate
.subckt one d g s b
xdevice d g s b sg13_hv_pmos w=1u l=0.5u
.ends
xcase d g s b one
.end
