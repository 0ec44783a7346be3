* ----------------------------------------------------------------------------
* lbg_bias.spice  pbias reference taken from vref
* ----------------------------------------------------------------------------

.subckt lbg_bias vdd vss vref pbias

* bias resistor
* 590 kOhm from vref sets 1 uA into the diode.
XRB_0   vref  rb1   vss   sky130_fd_pr__res_xhigh_po w=1.41 l=50
XRB_1   rb1   rb2   vss   sky130_fd_pr__res_xhigh_po w=1.41 l=50
XRB_2   rb2   rb3   vss   sky130_fd_pr__res_xhigh_po w=1.41 l=50
XRB_3   rb3   rb4   vss   sky130_fd_pr__res_xhigh_po w=1.41 l=50
XRB_4   rb4   rb5   vss   sky130_fd_pr__res_xhigh_po w=1.41 l=50
XRB_5   rb5   rb6   vss   sky130_fd_pr__res_xhigh_po w=1.41 l=50
XRB_6   rb6   rb7   vss   sky130_fd_pr__res_xhigh_po w=1.41 l=50
XRB_7   rb7   nb    vss   sky130_fd_pr__res_xhigh_po w=1.41 l=50

* nmos mirror
XMB1    nb    nb    vss   vss   sky130_fd_pr__nfet_01v8 w=5 l=5 nf=1 as=1.45 ad=1.45 ps=10.58 pd=10.58 sa=0.29 sb=0.29
XMB2    pbias nb    vss   vss   sky130_fd_pr__nfet_01v8 w=5 l=5 nf=1 as=1.45 ad=1.45 ps=10.58 pd=10.58 sa=0.29 sb=0.29

* pbias diode
XMP0    pbias pbias vdd   vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 as=5.8 ad=5.8 ps=40.58 pd=40.58 sa=0.29 sb=0.29  ; unit of M5 and M7

.ends lbg_bias
