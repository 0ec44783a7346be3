* ----------------------------------------------------------------------------
* models_resistors.spice  a card whose body sits between other nodes
* ----------------------------------------------------------------------------

.subckt  sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1
+ w=1 l=1
rend1 r0 n1 reshead r = 100
rend2 n2 r1 reshead r = 100
rbody n1 n2 resbody r = 1000
.ends sky130_fd_pr__res_xhigh_po
