# Timvra sequencer on sky130hd, read by the stock flow through DESIGN_CONFIG
export DESIGN_NAME = timvra_sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(TIMVRA_ROOT)/rtl/timvra_sequencer.sv
export SDC_FILE = $(TIMVRA_ROOT)/flow/timvra_sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# Library corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export DIE_AREA = 0 0 100 100
export CORE_AREA = 10 10 90 90

# Timing repair after the tree is our own, because SDC_FILE is unset by then
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(TIMVRA_ROOT)/flow/post_cts.tcl
export TIMVRA_SDC = $(SDC_FILE)

# The platform deck runs four threads, so a copy with one thread is made under build/
export KLAYOUT_DRC_FILE = $(TIMVRA_DRC_DECK)
