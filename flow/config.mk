# fagus_ctrl on the stock asap7 flow

FAGUS_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME = fagus_ctrl
export DESIGN_NICKNAME = fagus_ctrl
export PLATFORM = asap7

export VERILOG_FILES = $(sort $(wildcard $(FAGUS_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FAGUS_ROOT)/flow/fagus_ctrl.sdc
# the SDC again after the clock tree, when SDC_FILE is no longer set
export FAGUS_SDC = $(SDC_FILE)
# abc takes one period: fb's, the faster clock
export ABC_CLOCK_PERIOD_IN_PS = 2000

# synthesis at the slow corner; timing and repair at slow and fast
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

export CORE_UTILIZATION = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60

# hold repaired to 20 ps, so that the routed design keeps positive hold slack
export HOLD_SLACK_MARGIN = 20

# port delays follow the tree: repair once the SDC is read again with the tree built
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FAGUS_ROOT)/flow/post_cts.tcl

# two threads, so that the flow shares CI's cores with the ngspice benches
export NUM_CORES = 2
export OR_SEED = 1
