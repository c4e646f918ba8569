# ------------------------------------------------------------------------------
# config.mk    OpenROAD flow settings of the self-test controller
# ------------------------------------------------------------------------------
LINETAG_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LINETAG_ROOT := $(abspath $(LINETAG_FLOW)/..)
LINETAG_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------
export DESIGN_NAME        = linetag_bist
export DESIGN_NICKNAME    = linetag_bist
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(LINETAG_ROOT)/rtl/linetag_bist.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(LINETAG_FLOW)/linetag_bist.sdc

# The flow unsets SDC_FILE before clock tree synthesis, so the hook reads this.
export LINETAG_SDC        = $(LINETAG_FLOW)/linetag_bist.sdc

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LINETAG_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(LINETAG_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Synthesis maps against the slow corner, where setup binds. The platform sets
# its typical library later, hence the override.
override export LIB_FILES = $(SLOW_LIB_FILES)

# OR and NOR gates of four inputs stack four PMOS devices, which take over a
# nanosecond at the slow corner, so they are kept out of the netlist.
export DONT_USE_CELLS    += $(foreach size,1 2 4,$(foreach gate,or4 or4b or4bb nor4 nor4b nor4bb o41a o41ai, \
                              sky130_fd_sc_hd__$(gate)_$(size)))

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------
export CORE_UTILIZATION   = 40
export PLACE_DENSITY      = 0.60

# The port buffer would otherwise be the smallest one, a delay cell.
export BUFFER_PORTS_ARGS  = -buffer_cell sky130_fd_sc_hd__buf_4

# ------------------------------------------------------------------------------
# Timing repair
# ------------------------------------------------------------------------------
export SETUP_SLACK_MARGIN = 0.10
export HOLD_SLACK_MARGIN  = 0.10
export TNS_END_PERCENT    = 100

# Repair after the tree runs in the hook, once the port budgets have been
# moved to the mean clock arrival.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(LINETAG_FLOW)/post_cts.tcl

# conb_1 beside some cells breaks the npc.2 rule, so it is padded before
# every legalisation.
export PRE_DETAIL_PLACE_TCL   = $(LINETAG_FLOW)/tie_padding.tcl
export PRE_CTS_TCL            = $(LINETAG_FLOW)/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL   = $(LINETAG_FLOW)/tie_padding.tcl
