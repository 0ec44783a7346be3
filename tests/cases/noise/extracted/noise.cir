lectern_bandgap noise: output noise density at 1 kHz
.include "header.spice"
.include "cells.spice"
* circuit/lectern_bandgap.spice
.subckt lectern_bandgap vdd vss vref
Xcore    vss vref tail x tap0 tap1 lbg_core
Xamp     vdd vss pbias tail x vref lbg_amp
.ends lectern_bandgap
Vsup  sup  0    1.8 ac 1
Rsup  sup  vdd  1
XDUT  vdd 0 vref lectern_bandgap
.model rcorr_body r tc1=-2.47e-3 tc2=2.7e-6 tnom=25
rcorr0 xdut.xcore.x4.x0.t1 xdut.xcore.x4.x0.t2 rcorr_body r=1.7e4
rcorr1 xdut.xcore.x8.x0.t1 xdut.xcore.x8.x0.t2 rcorr_body r=1.7e4
rcorr2 xdut.xcore.x9.x0.t1 xdut.xcore.x9.x0.t2 rcorr_body r=1.7e4
rcorr3 xdut.xcore.x10.x0.t1 xdut.xcore.x10.x0.t2 rcorr_body r=1.7e4
rcorr4 xdut.xcore.x15.x0.t1 xdut.xcore.x15.x0.t2 rcorr_body r=1.7e4
rcorr5 xdut.xcore.x16.x0.t1 xdut.xcore.x16.x0.t2 rcorr_body r=1.7e4
rcorr6 xdut.xcore.x17.x0.t1 xdut.xcore.x17.x0.t2 rcorr_body r=1.7e4
rcorr7 xdut.xcore.x18.x0.t1 xdut.xcore.x18.x0.t2 rcorr_body r=1.7e4
rcorr8 xdut.xcore.x19.x0.t1 xdut.xcore.x19.x0.t2 rcorr_body r=4.4e3
rcorr9 xdut.xcore.x20.x0.t1 xdut.xcore.x20.x0.t2 rcorr_body r=4.4e3
rcorr10 xdut.xcore.x21.x0.t1 xdut.xcore.x21.x0.t2 rcorr_body r=4.4e3
rcorr11 xdut.xcore.x22.x0.t1 xdut.xcore.x22.x0.t2 rcorr_body r=5.2e4
rcorr12 xdut.xcore.x23.x0.t1 xdut.xcore.x23.x0.t2 rcorr_body r=5.2e4
rcorr13 xdut.xcore.x24.x0.t1 xdut.xcore.x24.x0.t2 rcorr_body r=1.04e5
.end
