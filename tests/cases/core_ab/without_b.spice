* Net b has no capacitor
.subckt lbg_core vss vref tail x
C0 a vss 10f
C1 x vss 5f
.ends lbg_core
