* A thick-oxide NMOS whose source node is not in the waveform
.subckt one d g s b
xdevice d g s b sg13_hv_nmos w=1u l=0.6u
.ends
xcase d g source b one
.end
