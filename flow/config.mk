# pga_ctrl through the kit's stock OpenROAD-flow-scripts ($FLOW_HOME, platform ihp-sg13g2);
# flow/ctrl_flow.sh runs it with WORK_HOME outside the repo, then times the routed design
PGA_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = pga_ctrl
export PLATFORM    = ihp-sg13g2

# Yosys reads the SystemVerilog through its built-in slang front end
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PGA_ROOT)/rtl/pga_ctrl_pkg.sv $(PGA_ROOT)/rtl/pga_ctrl.sv
export SDC_FILE      = $(PGA_ROOT)/flow/pga_ctrl.sdc

# both ends of the library at once, so that repair sees setup at the slow end and hold at the fast end:
# 1.08 V 125 C and 1.32 V -40 C cover the stage's 1.08 to 1.32 V, -20 to 85 C
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# hold repaired to 0.25 ns: with 0.1 the synchroniser's flop-to-flop hold read 0.123 ns at the fast
# corner after the 5% derate; 0.25 ns costs 14 buffers and reads 0.235 ns
export HOLD_SLACK_MARGIN  = 0.25
export SETUP_SLACK_MARGIN = 0.1

# 354 cells placed and routed, 40 of them flip-flops: a small core inside the platform's TopMetal
# rings (CORE_MARGIN 17.5 um), 157 um square with them
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# pins on the top and bottom edges only (Metal2): on the left and right edges the Metal3 pins met the
# via stacks that join the rows' Metal1 rails to the TopMetal ring (a Metal3 spacing violation between
# clk and VDD that the detailed router could not mend)
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# Liberty's fanout limit of 8 binds the clock tree: leaves of 8 at most, and a buffer distance for the root
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100

# tracks on the cells' grid (0.48 um across, 0.42 um up) on Metal1 to Metal5, and a lighter layer adjustment
export MAKE_TRACKS   = $(PGA_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PGA_ROOT)/flow/fastroute.tcl

# fillers only: the platform's list adds decap cells, which the stock fill step places after detailed
# routing (a trap of the stock flow on this kit, 'signoff help closing')
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# let the router mend antennas that it leaves
export MAX_REPAIR_ANTENNAS_ITER_DRT = 3
