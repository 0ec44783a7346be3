lectern_bandgap VREF at tt, plain deck
* ----------------------------------------------------------------------------
* integration_tt.sp  VREF of the IP at tt and 27 C
* ----------------------------------------------------------------------------

* Run from the project's root: ngspice -b doc/integration_tt.sp
* The kit is taken from /opt/pdk. The resistor model must come first,
* because ngspice keeps the first definition of a subcircuit.
.include lbg/res_xhigh_po.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* IP
.include circuit/lbg_core.spice
.include circuit/lbg_amp.spice
.include circuit/lbg_bias.spice
.include circuit/lbg_startup.spice
.include circuit/lbg_trim.spice
.include circuit/lectern_bandgap.spice

.option reltol=1e-4 rshunt=1e10
.temp 27

* supply, code 8 and the 5 pF load
Vdd   vdd  0    1.8
Xref  vdd  0    vref  vdd 0 0 0  lectern_bandgap
Cload vref 0    5p

.control
set num_threads=1
optran 1 1 1 0 0 0
op
print v(vref)
.endc
.end
