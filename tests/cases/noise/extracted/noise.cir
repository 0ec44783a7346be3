lectern_bandgap noise: output noise density at 1 kHz
.include "lbg/res_xhigh_po.spice"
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
.end
