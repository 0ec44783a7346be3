* lbg_core  small core schematic for the contributor grouping

.subckt lbg_core vss vref tail x tap0 tap1

* pnp cells
XQ1_0    vss   vss   a     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ1_1    vss   vss   a     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_0    vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68

* input pair
XM1_0    d1    b     tail  tail  sky130_fd_pr__pfet_01v8_lvt w=25 l=4
XM1_1    d1    b     tail  tail  sky130_fd_pr__pfet_01v8_lvt w=25 l=4
XM2_0    x     a     tail  tail  sky130_fd_pr__pfet_01v8_lvt w=25 l=4
XM2_1    x     a     tail  tail  sky130_fd_pr__pfet_01v8_lvt w=25 l=4

* load mirror
XM3_0    d1    d1    s3    vss   sky130_fd_pr__nfet_01v8_lvt w=20 l=4
XM4_0    x     d1    s4    vss   sky130_fd_pr__nfet_01v8_lvt w=20 l=4

* R1, two strings
XR1_0_0  b       r1_0_1   vss  sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR1_0_1  r1_0_1  c        vss  sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR1_1_0  b       r1_1_1   vss  sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR1_1_1  r1_1_1  c        vss  sky130_fd_pr__res_xhigh_po w=5.73 l=10

* R2b, R2a, fine segment and taps
XR2B_0   vref     r2b_1    vss  sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2B_1   r2b_1    b        vss  sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2A_0   a        r2a_1    vss  sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2A_1   r2a_1    r2a_fine vss  sky130_fd_pr__res_xhigh_po w=5.73 l=10
XRF_0    r2a_fine r2a_top  vss  sky130_fd_pr__res_xhigh_po w=5.73 l=2.6
XRT_0    r2a_top  tap1     vss  sky130_fd_pr__res_xhigh_po w=5.73 l=2.6
XRT_1    tap1     tap0     vss  sky130_fd_pr__res_xhigh_po w=5.73 l=2.6

* mirror degeneration
XRS3_0   s3       vss      vss  sky130_fd_pr__res_xhigh_po w=5.73 l=60
XRS4_0   s4       vss      vss  sky130_fd_pr__res_xhigh_po w=5.73 l=60

XCFA     vref     a        sky130_fd_pr__cap_mim_m3_1 w=27 l=27
.ends lbg_core
