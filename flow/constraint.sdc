# ----------------------------------------------------------------------------
# constraint.sdc  timing of the trim decoder
# ----------------------------------------------------------------------------

current_design lbg_trim_decoder

# virtual clock
# The trim pins are static, so the clock only bounds the decoder's path.
# 10 ns with 3 ns of budget at each side still times every arc.
set period       10.0
set input_delay  3.0
set output_delay 3.0

create_clock -name trim_clock -period $period

# ports
set_input_delay  $input_delay  -clock trim_clock [get_ports {trim[*]}]
set_output_delay $output_delay -clock trim_clock [get_ports {select_n[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {trim[*]}]

# Each select drives the gate of one tap switch (pfet_01v8_lvt, w 60, l 0.5),
# about 0.3 pF, which the selects must drive within the library's slews.
set_load 0.3 [get_ports {select_n[*]}]

# derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05
