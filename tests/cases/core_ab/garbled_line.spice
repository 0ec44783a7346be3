* A capacitor line cut short
.subckt lbg_core vss vref tail x
C0 a vss 10f
C1 b vss
.ends lbg_core
