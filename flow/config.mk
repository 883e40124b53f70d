export DESIGN_NAME = piadac_frontend
export PLATFORM = ihp-sg13g2

export FRONTEND_ROOT ?= $(realpath $(dir $(DESIGN_CONFIG))..)

export VERILOG_FILES = $(FRONTEND_ROOT)/rtl/piadac_frontend.sv
export SDC_FILE = $(FRONTEND_ROOT)/flow/piadac_frontend.sdc
export SYNTH_HDL_FRONTEND = slang

# the platform's power ring needs a core of 100 um
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120

# repair both corners, not only the typical one
export CORNERS = slow fast

# liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# port budgets count from the mean clock arrival, but the derates still charge the tree's
# latency to the input paths, so it is kept to two levels of buf_8
export CTS_BUF_LIST = sg13g2_buf_8

# port budgets follow the built tree, so the SDC is read again before repair
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FRONTEND_ROOT)/flow/post_cts.tcl
export FRONTEND_SDC = $(SDC_FILE)
export HOLD_SLACK_MARGIN = 0.05

# lets repair size the port paths across footprints. the platform's config.mk sets this after
# the design's, so a plain assignment is lost
override export MATCH_CELL_FOOTPRINT = 0

# decap cells break the metal1 spacing rule
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1
export NUM_CORES = 2
