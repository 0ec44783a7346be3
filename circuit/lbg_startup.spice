* ----------------------------------------------------------------------------
* lbg_startup.spice  start-up kick on pbias and x
* ----------------------------------------------------------------------------

.subckt lbg_startup vdd vss vref pbias x

* vref sense inverter
* The pull-up's gate is on vref too, so it is strong while vref is low and
* nearly off once vref is up: the standing current stays below 0.15 uA.
* Its area is kept small: a large pull-up dumps its channel charge into sense
* as vref rises, which held the kick on past 1.2 V and, at 1.98 V and -40 C,
* made the loop undershoot back into the start-up in a relaxation cycle.
XMS1  sense    vref     vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=2   nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42 sa=0.29 sb=0.29  ; trip 0.62 to 0.90 V over process, supply and temperature
XMS2  sense    vref     vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8   nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42 sa=0.29 sb=0.29  ; weak, lifts the trip above VBE at nanoamps

* buffer
XMS5  sense_n  sense    vdd  vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.5 nf=1 as=0.29  ad=0.29  ps=2.58 pd=2.58 sa=0.29 sb=0.29
XMS6  sense_n  sense    vss  vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.5 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 sa=0.29 sb=0.29
XMS7  kick     sense_n  vdd  vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.5 nf=1 as=0.29  ad=0.29  ps=2.58 pd=2.58 sa=0.29 sb=0.29
XMS8  kick     sense_n  vss  vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.5 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 sa=0.29 sb=0.29

* kick
* Pulling pbias down starts M5 and M7. x is held low at the same time, so
* M6 cannot sink M7's current while the core is still off and the input
* pair is left to its offset.
XMS3  pbias    kick     vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8   nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42 sa=0.29 sb=0.29  ; a few uA, so M5 stays within reach of MS4
XMS4  x        kick     vss  vss  sky130_fd_pr__nfet_01v8 w=4    l=0.5 nf=1 as=1.16  ad=1.16  ps=8.58 pd=8.58 sa=0.29 sb=0.29  ; sinks the whole tail current

.ends lbg_startup
