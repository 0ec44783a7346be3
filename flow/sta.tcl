# ----------------------------------------------------------------------------
# sta.tcl  routed decoder timing at one Liberty corner
# ----------------------------------------------------------------------------

foreach liberty $::env(LBG_LIBERTY) {
  read_liberty $liberty
}
read_verilog $::env(LBG_NETLIST)
link_design lbg_trim_decoder
read_sdc $::env(LBG_SDC)
read_spef $::env(LBG_SPEF)

# checks
report_units
report_parasitic_annotation
check_setup -verbose

# paths
report_checks -path_delay max -digits 4 -fields {slew cap}
report_checks -path_delay min -digits 4 -fields {slew cap}

# figures
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
