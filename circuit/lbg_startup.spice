* ----------------------------------------------------------------------------
* lbg_startup.spice  start-up kick on pbias and x
* ----------------------------------------------------------------------------

.subckt lbg_startup vdd vss vref pbias x

* vref sense inverter
* The pull-up's gate is on vref too, so it is strong while vref is low and
* nearly off once vref is up: the standing current stays in the nanoamps.
XMS1  sense  vref   vdd  vdd  sky130_fd_pr__pfet_01v8 w=2    l=4  nf=1 as=0.58  ad=0.58  ps=4.58  pd=4.58  sa=0.29 sb=0.29  ; trip 0.6 to 1.0 V over corners
XMS2  sense  vref   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 as=0.122 ad=0.122 ps=1.42  pd=1.42  sa=0.29 sb=0.29  ; weak, lifts the trip above VBE

* kick
* Pulling pbias down starts M5 and M7. x is held low at the same time, so
* M6 cannot sink M7's current while the core is still off and the input
* pair is left to its offset.
XMS3  pbias  sense  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8  nf=1 as=0.122 ad=0.122 ps=1.42  pd=1.42  sa=0.29 sb=0.29  ; a few uA, so M5 stays within reach of MS4
XMS4  x      sense  vss  vss  sky130_fd_pr__nfet_01v8 w=4    l=0.5 nf=1 as=1.16 ad=1.16  ps=8.58  pd=8.58  sa=0.29 sb=0.29  ; sinks the whole tail current

.ends lbg_startup
