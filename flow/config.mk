# ------------------------------------------------------------------------------
# config.mk  Sequencer design configuration for the stock flow
# ------------------------------------------------------------------------------

GERMU_FLOW_DIR := $(realpath $(dir $(lastword $(MAKEFILE_LIST))))
GERMU_LIB_DIR  := $(or $(PDK_ROOT),/opt/pdk)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = germu_seq
export DESIGN_NICKNAME = germu_seq
export PLATFORM        = sky130hd

export VERILOG_FILES   = $(abspath $(GERMU_FLOW_DIR)/../rtl/germu_seq.sv)
export SDC_FILE        = $(GERMU_FLOW_DIR)/germu_seq.sdc

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

# The kit has no view at 125 C or 1.98 V. At 1.60 V its cells are slower at
# -40 C than at 100 C, so the slow corner is the cold one, and the bench times
# the hot views as well.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(GERMU_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES    = $(GERMU_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# Both met4 and met5 straps of the platform grid (27.2 um pitch) cross the core.
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5 5 55 55

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------

# The stock arguments without dummy loads. cmp clocks the start-up count as
# well, and CTS balanced that tree with load cells whose outputs drive no net,
# which the SPEF leaves unannotated.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

# The machine is shared, so the flow takes two threads at most.
export NUM_CORES := $(shell cores=$$(nproc); echo $$(( cores < 2 ? cores : 2 )))
