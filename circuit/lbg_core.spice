* ----------------------------------------------------------------------------
* lbg_core.spice  matched bandgap core and input pair
* ----------------------------------------------------------------------------
* Typed out by circuit/lbg_core.py; edit the script, not this file.

.subckt lbg_core vss vref tail x tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15

* Q1 cell
* Four devices a cell average the 1.66 % Is mismatch of each W0p68L0p68 device.
XQ1_0    vss   vss   a     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ1_1    vss   vss   a     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ1_2    vss   vss   a     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ1_3    vss   vss   a     sky130_fd_pr__pnp_05v5_W0p68L0p68

* Q8 cells
XQ8_0    vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_1    vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_2    vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_3    vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_4    vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_5    vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_6    vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_7    vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_8    vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_9    vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_10   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_11   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_12   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_13   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_14   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_15   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_16   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_17   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_18   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_19   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_20   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_21   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_22   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_23   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_24   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_25   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_26   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_27   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_28   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_29   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_30   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_31   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68

* R1
* Every ratio resistor is a 3.55 kOhm unit (w 5.73, l 10) drawn as its own instance,
* so the layout can interdigitate R1, R2a and R2b. R2/R1 is 8.0 for zero TC near 1.21 V.
* R1 is three strings of nine units, 1540 um2, because its ratio error reaches vref
* at 0.46 V per unit change: 0.12 % a sigma, 0.55 mV.
XR1_0_0  b       r1_0_1  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR1_0_1  r1_0_1  r1_0_2  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR1_0_2  r1_0_2  r1_0_3  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR1_0_3  r1_0_3  r1_0_4  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR1_0_4  r1_0_4  r1_0_5  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR1_0_5  r1_0_5  r1_0_6  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR1_0_6  r1_0_6  r1_0_7  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR1_0_7  r1_0_7  r1_0_8  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR1_0_8  r1_0_8  c       vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR1_1_0  b       r1_1_1  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR1_1_1  r1_1_1  r1_1_2  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR1_1_2  r1_1_2  r1_1_3  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR1_1_3  r1_1_3  r1_1_4  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR1_1_4  r1_1_4  r1_1_5  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR1_1_5  r1_1_5  r1_1_6  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR1_1_6  r1_1_6  r1_1_7  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR1_1_7  r1_1_7  r1_1_8  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR1_1_8  r1_1_8  c       vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR1_2_0  b       r1_2_1  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR1_2_1  r1_2_1  r1_2_2  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR1_2_2  r1_2_2  r1_2_3  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR1_2_3  r1_2_3  r1_2_4  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR1_2_4  r1_2_4  r1_2_5  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR1_2_5  r1_2_5  r1_2_6  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR1_2_6  r1_2_6  r1_2_7  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR1_2_7  r1_2_7  r1_2_8  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR1_2_8  r1_2_8  c       vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10

* R2b
XR2B_0   vref    r2b_1   vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2B_1   r2b_1   r2b_2   vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2B_2   r2b_2   r2b_3   vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2B_3   r2b_3   r2b_4   vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2B_4   r2b_4   r2b_5   vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2B_5   r2b_5   r2b_6   vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2B_6   r2b_6   r2b_7   vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2B_7   r2b_7   r2b_8   vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2B_8   r2b_8   r2b_9   vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2B_9   r2b_9   r2b_10  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2B_10  r2b_10  r2b_11  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2B_11  r2b_11  r2b_12  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2B_12  r2b_12  r2b_13  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2B_13  r2b_13  r2b_14  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2B_14  r2b_14  r2b_15  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2B_15  r2b_15  r2b_16  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2B_16  r2b_16  r2b_17  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2B_17  r2b_17  r2b_18  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2B_18  r2b_18  r2b_19  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2B_19  r2b_19  r2b_20  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2B_20  r2b_20  r2b_21  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2B_21  r2b_21  r2b_22  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2B_22  r2b_22  r2b_23  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2B_23  r2b_23  b       vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10

* R2a body
* 23 units and one tap segment put the best code near 8 with the body's
* temperature coefficient in place. With the 22 units of a plain ratio, where
* the branches match at code 8, the best code was 1 to 4 (design note 4.4).
XR2A_0   a       r2a_1   vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2A_1   r2a_1   r2a_2   vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2A_2   r2a_2   r2a_3   vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2A_3   r2a_3   r2a_4   vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2A_4   r2a_4   r2a_5   vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2A_5   r2a_5   r2a_6   vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2A_6   r2a_6   r2a_7   vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2A_7   r2a_7   r2a_8   vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2A_8   r2a_8   r2a_9   vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2A_9   r2a_9   r2a_10  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2A_10  r2a_10  r2a_11  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2A_11  r2a_11  r2a_12  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2A_12  r2a_12  r2a_13  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2A_13  r2a_13  r2a_14  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2A_14  r2a_14  r2a_15  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2A_15  r2a_15  r2a_16  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2A_16  r2a_16  r2a_17  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2A_17  r2a_17  r2a_18  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2A_18  r2a_18  r2a_19  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2A_19  r2a_19  r2a_20  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2A_20  r2a_20  r2a_21  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2A_21  r2a_21  r2a_22  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2A_22  r2a_22  r2a_fine vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XRF_0    r2a_fine r2a_top vss   sky130_fd_pr__res_xhigh_po w=5.73 l=2.6

* R2a tap string
* Segments of 0.95 kOhm with their heads give about 2.8 mV a code. The switch on tapK
* shorts the segments beyond it, so VREF rises with K.
XRT_0    r2a_top tap15   vss   sky130_fd_pr__res_xhigh_po w=5.73 l=2.6
XRT_1    tap15   tap14   vss   sky130_fd_pr__res_xhigh_po w=5.73 l=2.6
XRT_2    tap14   tap13   vss   sky130_fd_pr__res_xhigh_po w=5.73 l=2.6
XRT_3    tap13   tap12   vss   sky130_fd_pr__res_xhigh_po w=5.73 l=2.6
XRT_4    tap12   tap11   vss   sky130_fd_pr__res_xhigh_po w=5.73 l=2.6
XRT_5    tap11   tap10   vss   sky130_fd_pr__res_xhigh_po w=5.73 l=2.6
XRT_6    tap10   tap9    vss   sky130_fd_pr__res_xhigh_po w=5.73 l=2.6
XRT_7    tap9    tap8    vss   sky130_fd_pr__res_xhigh_po w=5.73 l=2.6
XRT_8    tap8    tap7    vss   sky130_fd_pr__res_xhigh_po w=5.73 l=2.6
XRT_9    tap7    tap6    vss   sky130_fd_pr__res_xhigh_po w=5.73 l=2.6
XRT_10   tap6    tap5    vss   sky130_fd_pr__res_xhigh_po w=5.73 l=2.6
XRT_11   tap5    tap4    vss   sky130_fd_pr__res_xhigh_po w=5.73 l=2.6
XRT_12   tap4    tap3    vss   sky130_fd_pr__res_xhigh_po w=5.73 l=2.6
XRT_13   tap3    tap2    vss   sky130_fd_pr__res_xhigh_po w=5.73 l=2.6
XRT_14   tap2    tap1    vss   sky130_fd_pr__res_xhigh_po w=5.73 l=2.6
XRT_15   tap1    tap0    vss   sky130_fd_pr__res_xhigh_po w=5.73 l=2.6

* feed-forward capacitors
* Equal on both branches. While VREF rises from zero the pnp carry nanoamps, so
* each node follows VREF through its capacitor against the pair's 34 pF of gate;
* a larger capacitor on node b lifted it over node a, and the loop pulled VREF back
* into the start-up in some mismatch samples.
XCFA    vref  a     sky130_fd_pr__cap_mim_m3_1 w=27 l=27  ; 1.5 pF, flattens the R2a divider
XCFB    vref  b     sky130_fd_pr__cap_mim_m3_1 w=27 l=27  ; 1.5 pF, as on node a

* input pair
XM1      d1    b     tail  tail  sky130_fd_pr__pfet_01v8_lvt w=1000 l=4 nf=40 as=152.2 ad=145 ps=1062 pd=1012 sa=0.29 sb=0.29 sd=0.28  ; 5 uA a side, 4000 um2 for 2.5 mV at vref
XM2      x     a     tail  tail  sky130_fd_pr__pfet_01v8_lvt w=1000 l=4 nf=40 as=152.2 ad=145 ps=1062 pd=1012 sa=0.29 sb=0.29 sd=0.28  ; wells at tail

* load mirror
XM3      d1    d1    s3    vss   sky130_fd_pr__nfet_01v8_lvt w=160 l=4 nf=8 as=29 ad=23.2 ps=202.9 pd=162.3 sa=0.29 sb=0.29 sd=0.28  ; lvt keeps x below 0.5 V at fast_hot
XM4      x     d1    s4    vss   sky130_fd_pr__nfet_01v8_lvt w=160 l=4 nf=8 as=29 ad=23.2 ps=202.9 pd=162.3 sa=0.29 sb=0.29 sd=0.28  ; 640 um2 for low flicker

* mirror degeneration
* Six units, 21 kOhm a side, cut the mirror's gm to a third of the pair's and drop
* 0.11 V. The mirror's current then follows the resistor ratio, so each side has
* 340 um2: 0.25 % a sigma, 1 mV at vref through the loop's gain of 10.
* One element a side: ngspice runs each body as a behavioural element, and a node
* between two bodies can settle at 1e15 V, where the card's voltage coefficient turns
* them negative. LVS merges the layout's series units.
XRS3     s3      vss     vss   sky130_fd_pr__res_xhigh_po w=5.73 l=60
XRS4     s4      vss     vss   sky130_fd_pr__res_xhigh_po w=5.73 l=60

.ends lbg_core
