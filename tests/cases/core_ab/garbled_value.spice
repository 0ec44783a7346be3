* A capacitor whose value is not a number
.subckt lbg_core vss vref tail x
C0 a vss 10f
C1 b vss 1.2q
.ends lbg_core
