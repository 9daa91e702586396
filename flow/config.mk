# tx_logic through the kit's stock OpenROAD flow (OpenROAD-flow-scripts, platform sky130hd).
# Run by flow/run_flow.sh, which sets FLOW_DIR (this folder), RTL_DIR and WORK_HOME.
export DESIGN_NAME     = tx_logic
export DESIGN_NICKNAME = tx_logic
export PLATFORM        = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES   = $(sort $(wildcard $(RTL_DIR)/*.sv))
export SDC_FILE        = $(FLOW_DIR)/tx_logic.sdc
# The SDC again after clock tree synthesis (SDC_FILE is unset by then).
export TX_SDC          = $(FLOW_DIR)/tx_logic.sdc

# Two Liberty corners, repaired together. Slow: ss, 1.60 V, 100 C (the lane's slow corner is
# 1.71 V, 100 C; the nearest ss file at 100 C is at a lower supply, so it is slower than the
# corner). Fast: ff, 1.95 V, -40 C (the lane's fast corner is 1.89 V, 0 C; this is the nearest
# ff file in supply, and it is faster than the corner, which is the side that binds hold).
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60
# The margin between the core and the die edge, where the pins are. With the flow's default of
# 1 um, the power grid's last met4 strap, at the core's right edge (x 217.70 to 219.30 um on a die
# of 220.05 um), put its via stacks' met3 pads among the right edge's met3 pins: the detailed
# route of the repaired logic (2 926 cells) was left with 19 to 21 met3 spacing markers, each
# between a pin's net and VDD at x 218.58 to 219.29 um, after eleven passes (docs/failures/
# flow-pins-beside-edge-strap.md). 4 um keeps the edge strap clear of the pins.
export CORE_MARGIN      = 4

export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.0
# Timing repair after the tree runs in POST_CTS_TCL, after the SDC is read again with the tree
# built (port delays then count from the registers' mean clock arrival).
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

export NUM_CORES = 2
export ABC_CLOCK_PERIOD_IN_PS = 5333
export PRE_CTS_TCL = $(FLOW_DIR)/pre_cts.tcl
# The folder flow/, for the SDC and the hooks (flow/wclk_root.tcl).
export TX_FLOW_DIR = $(FLOW_DIR)
