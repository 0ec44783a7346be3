# ----------------------------------------------------------------------------
# config.mk  stock sky130hd flow of the trim decoder
# ----------------------------------------------------------------------------

FLOW_SOURCE := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
LIBERTY     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# design
export DESIGN_NAME        = lbg_trim_decoder
export DESIGN_NICKNAME    = lbg_trim_decoder
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(FLOW_SOURCE)/../rtl/lbg_trim_decoder.sv
export SDC_FILE           = $(FLOW_SOURCE)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# floorplan
# The platform's met5 straps stop pdngen (PDN-0185) on a core under about
# 29 um. A 40 um core holds the decoder's 40 cells near 37 % utilization.
export DIE_AREA  = 0 0 50 50
export CORE_AREA = 5 5 45 45

# corners
# The slow view is the cold one, because at 1.60 V these cells are slower
# at -40 C than at 100 C.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES    = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# run
export OR_SEED   = 7
export NUM_CORES = 2
