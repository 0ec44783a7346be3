* ----------------------------------------------------------------------------
* lbg_amp.spice  two-stage Miller error amplifier
* ----------------------------------------------------------------------------

.subckt lbg_amp vdd vss pbias tail x vref

* tail
* Ten copies of the 1 uA pbias unit give 10 uA in weak inversion. Multi-finger
* devices would see other stress than the single-finger diode and mirror at a
* different ratio, so every unit is its own instance.
XM5_0   tail  pbias vdd   vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 as=5.8 ad=5.8 ps=40.58 pd=40.58 sa=0.29 sb=0.29
XM5_1   tail  pbias vdd   vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 as=5.8 ad=5.8 ps=40.58 pd=40.58 sa=0.29 sb=0.29
XM5_2   tail  pbias vdd   vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 as=5.8 ad=5.8 ps=40.58 pd=40.58 sa=0.29 sb=0.29
XM5_3   tail  pbias vdd   vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 as=5.8 ad=5.8 ps=40.58 pd=40.58 sa=0.29 sb=0.29
XM5_4   tail  pbias vdd   vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 as=5.8 ad=5.8 ps=40.58 pd=40.58 sa=0.29 sb=0.29
XM5_5   tail  pbias vdd   vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 as=5.8 ad=5.8 ps=40.58 pd=40.58 sa=0.29 sb=0.29
XM5_6   tail  pbias vdd   vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 as=5.8 ad=5.8 ps=40.58 pd=40.58 sa=0.29 sb=0.29
XM5_7   tail  pbias vdd   vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 as=5.8 ad=5.8 ps=40.58 pd=40.58 sa=0.29 sb=0.29
XM5_8   tail  pbias vdd   vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 as=5.8 ad=5.8 ps=40.58 pd=40.58 sa=0.29 sb=0.29
XM5_9   tail  pbias vdd   vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 as=5.8 ad=5.8 ps=40.58 pd=40.58 sa=0.29 sb=0.29

* stage 2
* x is M2's drain, so M6's gate-source voltage sets M2's headroom. The standard
* device held x at 0.46 V at fs and 125 C and left M2 0.12 V. lvt at l 1 holds
* x within 15 mV of the mirror's diode d1, so both halves see nearly one drain voltage.
XM6     vref  x     vss   vss   sky130_fd_pr__nfet_01v8_lvt w=128 l=1 nf=8 as=20.88 ad=18.56 ps=171.2 pd=132.6 sa=0.29 sb=0.29 sd=0.28  ; weak inversion, 190 uS at 9.9 uA at fast_hot

* stage-2 source
* 20 uA covers the core, RB and at least 4 uA in M6 at fast_hot.
XM7_0   vref  pbias vdd   vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 as=5.8 ad=5.8 ps=40.58 pd=40.58 sa=0.29 sb=0.29
XM7_1   vref  pbias vdd   vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 as=5.8 ad=5.8 ps=40.58 pd=40.58 sa=0.29 sb=0.29
XM7_2   vref  pbias vdd   vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 as=5.8 ad=5.8 ps=40.58 pd=40.58 sa=0.29 sb=0.29
XM7_3   vref  pbias vdd   vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 as=5.8 ad=5.8 ps=40.58 pd=40.58 sa=0.29 sb=0.29
XM7_4   vref  pbias vdd   vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 as=5.8 ad=5.8 ps=40.58 pd=40.58 sa=0.29 sb=0.29
XM7_5   vref  pbias vdd   vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 as=5.8 ad=5.8 ps=40.58 pd=40.58 sa=0.29 sb=0.29
XM7_6   vref  pbias vdd   vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 as=5.8 ad=5.8 ps=40.58 pd=40.58 sa=0.29 sb=0.29
XM7_7   vref  pbias vdd   vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 as=5.8 ad=5.8 ps=40.58 pd=40.58 sa=0.29 sb=0.29
XM7_8   vref  pbias vdd   vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 as=5.8 ad=5.8 ps=40.58 pd=40.58 sa=0.29 sb=0.29
XM7_9   vref  pbias vdd   vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 as=5.8 ad=5.8 ps=40.58 pd=40.58 sa=0.29 sb=0.29
XM7_10  vref  pbias vdd   vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 as=5.8 ad=5.8 ps=40.58 pd=40.58 sa=0.29 sb=0.29
XM7_11  vref  pbias vdd   vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 as=5.8 ad=5.8 ps=40.58 pd=40.58 sa=0.29 sb=0.29
XM7_12  vref  pbias vdd   vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 as=5.8 ad=5.8 ps=40.58 pd=40.58 sa=0.29 sb=0.29
XM7_13  vref  pbias vdd   vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 as=5.8 ad=5.8 ps=40.58 pd=40.58 sa=0.29 sb=0.29
XM7_14  vref  pbias vdd   vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 as=5.8 ad=5.8 ps=40.58 pd=40.58 sa=0.29 sb=0.29
XM7_15  vref  pbias vdd   vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 as=5.8 ad=5.8 ps=40.58 pd=40.58 sa=0.29 sb=0.29
XM7_16  vref  pbias vdd   vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 as=5.8 ad=5.8 ps=40.58 pd=40.58 sa=0.29 sb=0.29
XM7_17  vref  pbias vdd   vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 as=5.8 ad=5.8 ps=40.58 pd=40.58 sa=0.29 sb=0.29
XM7_18  vref  pbias vdd   vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 as=5.8 ad=5.8 ps=40.58 pd=40.58 sa=0.29 sb=0.29
XM7_19  vref  pbias vdd   vdd   sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 as=5.8 ad=5.8 ps=40.58 pd=40.58 sa=0.29 sb=0.29

* compensation
* With the pair of 8000 um2 and R2a below R2b the loop gain at fast_hot flattens near
* -6 dB above 300 kHz while its phase falls, and 6.8 pF left 7.5 dB of gain margin.
* Twice the capacitance takes the crossover down to 160 kHz there (13 dB), and 30 kOhm
* adds the phase back near it.
XCC     x     cz    sky130_fd_pr__cap_mim_m3_1 w=82 l=82        ; 13.6 pF
XRZ     cz    vref  vss   sky130_fd_pr__res_xhigh_po w=1.41 l=20.25 ; 30 kOhm, zero near 390 kHz

.ends lbg_amp
