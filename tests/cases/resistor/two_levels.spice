* ----------------------------------------------------------------------------
* two_levels.spice  resistor bodies two subcircuit levels down
* ----------------------------------------------------------------------------

.subckt pair a b vss
XR0  a m vss sky130_fd_pr__res_xhigh_po w=5.73
+ l=10
XR1  m b vss sky130_fd_pr__res_xhigh_po w = 5.73 l = 10  ; spaces around the signs
.ends pair

.subckt block a b vss
XA     a m vss pair
XB     m b vss pair
XFIXED b c vss sky130_fd_pr__res_xhigh_po_1p41 l=50
XDIRECT c vss vss sky130_fd_pr__res_xhigh_po w=1.41 l=13.5
XM1    c c vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends block

XDUT in out 0 block
