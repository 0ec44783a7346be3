res_xhigh_po on the project's model
* ----------------------------------------------------------------------------
* res_xhigh_po_model.sp  one resistor on the project's model
* ----------------------------------------------------------------------------

* kit at the typical corner, as the benches load it
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/tt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice

.options sparse rshunt=1e10

* resistor, substrate and r1 at ground
Idrive   0 top     dc 1u ac 1
XR1      top 0 0   sky130_fd_pr__res_xhigh_po w=1.41 l=60

.control
set num_threads=1

* resistance over temperature
foreach temperature -40 27 125
  option temp=$temperature
  op
  let resistance = v(top)/1u
  echo "RESULT resistance plot=$curplot temp=$temperature ohm=$&resistance"
end

* voltage noise across the drive at 27 C
option temp=27
op
let resistance = v(top)/1u
echo "RESULT noise_ohm plot=$curplot ohm=$&resistance"
noise v(top) idrive dec 1 100 10k
setplot previous
let density = onoise_spectrum[1]
let hz = frequency[1]
echo "RESULT noise plot=$curplot hz=$&hz v_rthz=$&density"
.endc

.end
