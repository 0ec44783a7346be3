* ----------------------------------------------------------------------------
* lbg_startup.spice  start-up kick on pbias and x
* ----------------------------------------------------------------------------

.subckt lbg_startup vdd vss vref pbias x

* The resistors are res_high_po, whose body is a plain resistor. A node
* between two res_xhigh_po bodies with only a gate on it fell to 4.7 kV in a
* transient (design note 3.9), so no res_xhigh_po is used here.

* vref divider
* While the kick is on, XMD closes the divider and MS2 sees 0.7 VREF, so the
* release needs VREF at 0.96 to 1.14 V. Once the kick is off the divider
* carries no current and MS2 sees all of VREF, which holds the kick off down
* to 0.5 to 0.7 V.
XRT   vref  g      vss  sky130_fd_pr__res_high_po w=0.35 l=90                                                           ; 90 kOhm
XRB   g     gb     vss  sky130_fd_pr__res_high_po w=0.35 l=210                                                          ; 210 kOhm, ratio 0.7
XMD   gb    kick   vss  vss  sky130_fd_pr__nfet_01v8 w=4    l=0.5 nf=1 as=1.16  ad=1.16  ps=8.58 pd=8.58 sa=0.29 sb=0.29  ; wide, so the ratio holds with vdd near 0.6 V

* vref sense
XMS2  sense g      vss  vss  sky130_fd_pr__nfet_01v8 w=1    l=4   nf=1 as=0.29  ad=0.29  ps=2.58 pd=2.58 sa=0.29 sb=0.29  ; at 1 uA its gate moves only 60 mV from -40 to 125 C
XMS1  sense vref   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=8   nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42 sa=0.29 sb=0.29  ; arms the kick at zero VREF, 3 to 18 nA once up

* release hysteresis
* The current that MS2 must overcome while the kick is on comes mostly from
* MSH through RH, which varies with vdd far less than MS1 does, so the
* release point moves by at most 50 mV over the supply range. A long PMOS in
* place of RH stored enough channel charge to make the kick chatter at its
* re-arm point.
XMSH  hs    sense_n vdd vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=1   nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42 sa=0.29 sb=0.29  ; on only while the kick is
XRH   hs    sense  vss  sky130_fd_pr__res_high_po w=0.35 l=1000                                                         ; 1 MOhm, about 0.5 uA

* buffer
XMS5  sense_n  sense    vdd  vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.5 nf=1 as=0.29  ad=0.29  ps=2.58 pd=2.58 sa=0.29 sb=0.29
XMS6  sense_n  sense    vss  vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.5 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 sa=0.29 sb=0.29
XMS7  kick     sense_n  vdd  vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.5 nf=1 as=0.29  ad=0.29  ps=2.58 pd=2.58 sa=0.29 sb=0.29
XMS8  kick     sense_n  vss  vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.5 nf=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 sa=0.29 sb=0.29

* kick
* Pulling pbias down starts M5 and M7. x is held low at the same time, so
* M6 cannot sink M7's current while the core is still off and the input
* pair is left to its offset.
* RK limits the pull to about 1 uA, the bias branch's own current. A kick of
* tens of uA slewed VREF at 7 V/us, the feed-forward capacitors then drove
* node b 0.1 V over node a, and the loop pulled VREF below 0.8 V on release.
* A stack of long devices in place of RK pulled too little below 1 V of
* supply, and a 10 ms ramp then released with VREF at 0.62 V.
XMS3  pbias    kick     ks   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1   nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42 sa=0.29 sb=0.29  ; switch
XRK   ks       vss      vss  sky130_fd_pr__res_high_po w=0.35 l=1000                                                     ; 1 MOhm
XMS4  x        kick     vss  vss  sky130_fd_pr__nfet_01v8 w=4    l=0.5 nf=1 as=1.16  ad=1.16  ps=8.58 pd=8.58 sa=0.29 sb=0.29  ; sinks the whole tail current

.ends lbg_startup
