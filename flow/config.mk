FLOW_SOURCE := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = luzel_march
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_SOURCE)/../rtl/luzel_march.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_SOURCE)/luzel_march.sdc

# SDC_FILE is unset by the time POST_CTS_TCL runs, so the hook reads this one.
export MARCH_SDC = $(SDC_FILE)

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# CORNERS
# The kit has no 1.98 V view. ff at 1.95 V, -40 C is the nearest to the fast end of the specification, and
# ss at 1.60 V, 100 C lies just beyond its slow end (1.62 V, 85 C). The RC rules are no flow variables:
# timing.tcl extracts the slow corner with the max rules and the fast one with the min rules.
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
RC_RULES := $(PDK_ROOT)/sky130A/libs.tech/openlane
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SLOW_RC_RULES = $(RC_RULES)/rules.openrcx.sky130A.max.calibre
export FAST_RC_RULES = $(RC_RULES)/rules.openrcx.sky130A.min.calibre

# TIMING REPAIR
# The tree's latency moves the port budgets, so timing is repaired once the SDC has been read again
# after the tree (post_cts.tcl). The margin covers the step from the flow's estimates to extraction.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_SOURCE)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1

export OR_SEED = 7
export NUM_CORES = 2
