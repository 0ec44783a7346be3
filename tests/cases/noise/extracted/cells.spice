* The cells of bench noise
* lbg_core, extracted by Magic
.subckt lbg_core vss vref tail x tap0 tap1
X0 vss vss a sky130_fd_pr__pnp_05v5_W0p68L0p68
X1 d1 b tail tail sky130_fd_pr__pfet_01v8_lvt ad=3.5 pd=25.28 as=3.5 ps=25.28 w=25 l=4 sa=8.85 sb=21.69
X2 vss vss c sky130_fd_pr__pnp_05v5_W0p68L0p68
X3 tail b d1 tail sky130_fd_pr__pfet_01v8_lvt ad=3.5 pd=25.28 as=3.5 ps=25.28
+ w=25 l=4 sa=13.13 sb=17.41
X4 b net_12_4 vss sky130_fd_pr__res_xhigh_po_5p73 l=10
X5 x a tail tail sky130_fd_pr__pfet_01v8_lvt ad=3.5 pd=25.28 as=3.5 ps=25.28 w=25 l=4 sa=17.41 sb=13.13
X6 tail a x tail sky130_fd_pr__pfet_01v8_lvt ad=3.5 pd=25.28 as=3.5 ps=25.28 w=25 l=4 sa=21.69 sb=8.85
X7 tail tail tail tail sky130_fd_pr__pfet_01v8_lvt ad=7 pd=50.58 as=7 ps=50.58 w=25 l=4 sa=0.29 sb=30.25
X8 c net_12_4 vss sky130_fd_pr__res_xhigh_po_5p73 l=10
X9 net_20_4 b vss sky130_fd_pr__res_xhigh_po_5p73 l=10
X10 net_20_4 c vss sky130_fd_pr__res_xhigh_po_5p73 l=10
X11 vss vss a sky130_fd_pr__pnp_05v5_W0p68L0p68
X12 vss vss vss sky130_fd_pr__pnp_05v5_W0p68L0p68
X13 s3 d1 d1 vss sky130_fd_pr__nfet_01v8_lvt ad=2.8 pd=20.28 as=2.8 ps=20.28 w=20 l=4 sa=8.85 sb=8.85
X14 x d1 s4 vss sky130_fd_pr__nfet_01v8_lvt ad=2.8 pd=20.28 as=2.8 ps=20.28 w=20 l=4 sa=8.85 sb=8.85
X15 vref net_30_2 vss sky130_fd_pr__res_xhigh_po_5p73 l=10
X16 net_30_2 b vss sky130_fd_pr__res_xhigh_po_5p73 l=10
X17 a net_40_2 vss sky130_fd_pr__res_xhigh_po_5p73 l=10
X18 net_40_2 net_40_7 vss sky130_fd_pr__res_xhigh_po_5p73 l=10
X19 net_40_7 net_41_0 vss sky130_fd_pr__res_xhigh_po_5p73 l=2.6
X20 net_41_0 tap1 vss sky130_fd_pr__res_xhigh_po_5p73 l=2.6
X21 tap1 tap0 vss sky130_fd_pr__res_xhigh_po_5p73 l=2.6
X22 s3 net_50_1 vss sky130_fd_pr__res_xhigh_po_5p73 l=30
X23 net_50_1 vss vss sky130_fd_pr__res_xhigh_po_5p73 l=30
X24 s4 vss vss sky130_fd_pr__res_xhigh_po_5p73 l=60
X25 vref a sky130_fd_pr__cap_mim_m3_1 l=27 w=27
Cw0 a vss 1.5e-15
Cw1 b vss 1.6e-15
.ends lbg_core

* lbg_amp
.subckt lbg_amp vdd vss pbias tail x vref
XM5_0 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1
XM5_1 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1
.ends lbg_amp
