# ----------------------------------------------------------------------------
# config.mk
# ORFS design configuration of fesga_ctrl on sky130hd
# ----------------------------------------------------------------------------

FESGA_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
FESGA_ROOT := $(abspath $(FESGA_FLOW)/..)
FESGA_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---------------------------------------------------------------- design
export PLATFORM           = sky130hd
export DESIGN_NAME        = fesga_ctrl
export DESIGN_NICKNAME    = fesga_ctrl
export VERILOG_FILES      = $(FESGA_ROOT)/rtl/fesga_clock_gate.sv $(FESGA_ROOT)/rtl/fesga_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FESGA_FLOW)/fesga_ctrl.sdc
export FESGA_SDC          = $(FESGA_FLOW)/fesga_ctrl.sdc

# ---------------------------------------------------------------- corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(FESGA_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(FESGA_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---------------------------------------------------------------- floorplan and placement
export CORE_UTILIZATION = 45
export PLACE_DENSITY    = 0.60
export CORE_MARGIN      = 2

# ---------------------------------------------------------------- timing repair
# The tree is built without repair. The hook sources the SDC again so that
# port delays see the propagated clock, then repairs both corners.
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FESGA_FLOW)/post_cts.tcl

# ---------------------------------------------------------------- clock tree
# Most registers sit behind clock gates, so the free-running part of the tree
# sets the controller's power. Small buffers, no dummy loads and no latency
# balancing against the gated branches keep it short, and the hold repair
# takes the skew that is left.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load \
                  -no_insertion_delay -root_buf sky130_fd_sc_hd__clkbuf_4 \
                  -buf_list {sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4}

# ---------------------------------------------------------------- legalisation
# conb_1 beside some cells breaks npc.2 in the GDS, so it is padded by one
# site before every legalisation.
export PRE_DETAIL_PLACE_TCL             = $(FESGA_FLOW)/pad_tie.tcl
export PRE_CTS_TCL                      = $(FESGA_FLOW)/pad_tie.tcl
export PRE_GLOBAL_ROUTE_TCL             = $(FESGA_FLOW)/pad_tie.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FESGA_FLOW)/pad_tie.tcl
