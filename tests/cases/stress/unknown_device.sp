* A thick-oxide NMOS beside a poly resistor, which has no row in the limits table
.subckt one d g s b
xdevice d g s b sg13_hv_nmos w=1u l=0.6u
xresistor g s b rppd w=1u l=2u
.ends
xcase d g s b one
.end
