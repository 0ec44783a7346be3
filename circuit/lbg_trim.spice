* ----------------------------------------------------------------------------
* lbg_trim.spice  trim decoder and R2a tap switches
* ----------------------------------------------------------------------------
* Typed out by circuit/lbg_trim.py; edit the script, not this file.

.subckt lbg_trim vdd vss vref tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 trim3 trim2 trim1 trim0

* trim complements, smallest cells because the pins are static
Xinv3   trim3   vss vss vdd vdd  trim_n3     sky130_fd_sc_hd__inv_1
Xinv2   trim2   vss vss vdd vdd  trim_n2     sky130_fd_sc_hd__inv_1
Xinv1   trim1   vss vss vdd vdd  trim_n1     sky130_fd_sc_hd__inv_1
Xinv0   trim0   vss vss vdd vdd  trim_n0     sky130_fd_sc_hd__inv_1

* one-hot decode, select low at its own code
Xdec0   trim_n3 trim_n2 trim_n1 trim_n0 vss vss vdd vdd  select_n0   sky130_fd_sc_hd__nand4_1
Xdec1   trim_n3 trim_n2 trim_n1 trim0   vss vss vdd vdd  select_n1   sky130_fd_sc_hd__nand4_1
Xdec2   trim_n3 trim_n2 trim1   trim_n0 vss vss vdd vdd  select_n2   sky130_fd_sc_hd__nand4_1
Xdec3   trim_n3 trim_n2 trim1   trim0   vss vss vdd vdd  select_n3   sky130_fd_sc_hd__nand4_1
Xdec4   trim_n3 trim2   trim_n1 trim_n0 vss vss vdd vdd  select_n4   sky130_fd_sc_hd__nand4_1
Xdec5   trim_n3 trim2   trim_n1 trim0   vss vss vdd vdd  select_n5   sky130_fd_sc_hd__nand4_1
Xdec6   trim_n3 trim2   trim1   trim_n0 vss vss vdd vdd  select_n6   sky130_fd_sc_hd__nand4_1
Xdec7   trim_n3 trim2   trim1   trim0   vss vss vdd vdd  select_n7   sky130_fd_sc_hd__nand4_1
Xdec8   trim3   trim_n2 trim_n1 trim_n0 vss vss vdd vdd  select_n8   sky130_fd_sc_hd__nand4_1
Xdec9   trim3   trim_n2 trim_n1 trim0   vss vss vdd vdd  select_n9   sky130_fd_sc_hd__nand4_1
Xdec10  trim3   trim_n2 trim1   trim_n0 vss vss vdd vdd  select_n10  sky130_fd_sc_hd__nand4_1
Xdec11  trim3   trim_n2 trim1   trim0   vss vss vdd vdd  select_n11  sky130_fd_sc_hd__nand4_1
Xdec12  trim3   trim2   trim_n1 trim_n0 vss vss vdd vdd  select_n12  sky130_fd_sc_hd__nand4_1
Xdec13  trim3   trim2   trim_n1 trim0   vss vss vdd vdd  select_n13  sky130_fd_sc_hd__nand4_1
Xdec14  trim3   trim2   trim1   trim_n0 vss vss vdd vdd  select_n14  sky130_fd_sc_hd__nand4_1
Xdec15  trim3   trim2   trim1   trim0   vss vss vdd vdd  select_n15  sky130_fd_sc_hd__nand4_1

* tap switches
* An off gate sits only vdd - vref above its source, so leakage peaks at fast, hot
* and 1.62 V. L of 0.5 holds it near 0.3 nA a switch there, a sixth of L = 0.35.
* Drains take the inner strips of each four-finger stack to keep the tap junction small.
Xsw0    tap0   select_n0   vref vref  sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=4 as=12.9 ad=8.4 ps=91.72 pd=61.12 sa=0.29 sb=0.29 sd=0.28  ; 166 Ohm at ss and -40 C, limit 300
Xsw1    tap1   select_n1   vref vref  sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=4 as=12.9 ad=8.4 ps=91.72 pd=61.12 sa=0.29 sb=0.29 sd=0.28  ; 166 Ohm at ss and -40 C, limit 300
Xsw2    tap2   select_n2   vref vref  sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=4 as=12.9 ad=8.4 ps=91.72 pd=61.12 sa=0.29 sb=0.29 sd=0.28  ; 166 Ohm at ss and -40 C, limit 300
Xsw3    tap3   select_n3   vref vref  sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=4 as=12.9 ad=8.4 ps=91.72 pd=61.12 sa=0.29 sb=0.29 sd=0.28  ; 166 Ohm at ss and -40 C, limit 300
Xsw4    tap4   select_n4   vref vref  sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=4 as=12.9 ad=8.4 ps=91.72 pd=61.12 sa=0.29 sb=0.29 sd=0.28  ; 166 Ohm at ss and -40 C, limit 300
Xsw5    tap5   select_n5   vref vref  sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=4 as=12.9 ad=8.4 ps=91.72 pd=61.12 sa=0.29 sb=0.29 sd=0.28  ; 166 Ohm at ss and -40 C, limit 300
Xsw6    tap6   select_n6   vref vref  sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=4 as=12.9 ad=8.4 ps=91.72 pd=61.12 sa=0.29 sb=0.29 sd=0.28  ; 166 Ohm at ss and -40 C, limit 300
Xsw7    tap7   select_n7   vref vref  sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=4 as=12.9 ad=8.4 ps=91.72 pd=61.12 sa=0.29 sb=0.29 sd=0.28  ; 166 Ohm at ss and -40 C, limit 300
Xsw8    tap8   select_n8   vref vref  sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=4 as=12.9 ad=8.4 ps=91.72 pd=61.12 sa=0.29 sb=0.29 sd=0.28  ; 166 Ohm at ss and -40 C, limit 300
Xsw9    tap9   select_n9   vref vref  sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=4 as=12.9 ad=8.4 ps=91.72 pd=61.12 sa=0.29 sb=0.29 sd=0.28  ; 166 Ohm at ss and -40 C, limit 300
Xsw10   tap10  select_n10  vref vref  sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=4 as=12.9 ad=8.4 ps=91.72 pd=61.12 sa=0.29 sb=0.29 sd=0.28  ; 166 Ohm at ss and -40 C, limit 300
Xsw11   tap11  select_n11  vref vref  sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=4 as=12.9 ad=8.4 ps=91.72 pd=61.12 sa=0.29 sb=0.29 sd=0.28  ; 166 Ohm at ss and -40 C, limit 300
Xsw12   tap12  select_n12  vref vref  sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=4 as=12.9 ad=8.4 ps=91.72 pd=61.12 sa=0.29 sb=0.29 sd=0.28  ; 166 Ohm at ss and -40 C, limit 300
Xsw13   tap13  select_n13  vref vref  sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=4 as=12.9 ad=8.4 ps=91.72 pd=61.12 sa=0.29 sb=0.29 sd=0.28  ; 166 Ohm at ss and -40 C, limit 300
Xsw14   tap14  select_n14  vref vref  sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=4 as=12.9 ad=8.4 ps=91.72 pd=61.12 sa=0.29 sb=0.29 sd=0.28  ; 166 Ohm at ss and -40 C, limit 300
Xsw15   tap15  select_n15  vref vref  sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=4 as=12.9 ad=8.4 ps=91.72 pd=61.12 sa=0.29 sb=0.29 sd=0.28  ; 166 Ohm at ss and -40 C, limit 300

.ends lbg_trim
