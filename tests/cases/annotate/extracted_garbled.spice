* lbg_core, extracted by Magic
.subckt lbg_core vss vref tail x
X0 d1 b tail tail sky130_fd_pr__pfet_01v8_lvt ad=3.5 pd=25.28 as=3.5 ps=25.28 w=2 5 l=4
X1 vss vss c sky130_fd_pr__pnp_05v5_W0p68L0p68
X2 tail a x tail sky130_fd_pr__pfet_01v8_lvt ad=3.5 pd=25.28 as=3.5 ps=25.28 w=25 l=4
X3 tail b d1 tail sky130_fd_pr__pfet_01v8_lvt ad=3.5 pd=25.28 as=3.5 ps=25.28 w=25 l=4
X4 x a tail tail sky130_fd_pr__pfet_01v8_lvt ad=3.5 pd=25.28 as=3.5 ps=25.28
+ w=25 l=4
X5 tail tail tail tail sky130_fd_pr__pfet_01v8_lvt ad=7 pd=50.58 as=7 ps=50.58 w=25 l=4
X6 net_1 vref vss sky130_fd_pr__res_xhigh_po_5p73 l=10
X7 vref a sky130_fd_pr__cap_mim_m3_1 l=27 w=27
Cw0 a vss 1.5e-15
Cw1 tail x 2.25e-15
.ends lbg_core
