* Two loop inputs with known wiring: a 10 + 20 + 4 = 34 fF, b 10 + 5 + 2.5 = 17.5 fF
.subckt lbg_core vss vref tail x
C0 a b 10f
C1 a vss 2e-14
C2 b vss 5e-15
Cw3 a
+ x 4f
Cw4 b tail 0.0025p
C5 x vss 100f
X0 vss vss a sky130_fd_pr__pnp_05v5_W0p68L0p68
.ends lbg_core
.subckt lbg_other a b
C9 a b 1n
.ends lbg_other
