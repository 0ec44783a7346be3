* No lbg_core in the netlist
.subckt lbg_amp a b
C0 a b 10f
.ends lbg_amp
