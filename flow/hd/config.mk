# ------------------------------------------------------------------
# config.mk    agate_block in hd cells on the sky130hd platform
# ------------------------------------------------------------------

ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))../..)

# ==================================================================
# Design
# ==================================================================

export DESIGN_NAME         = agate_block
export DESIGN_NICKNAME     = agate_block_hd
export PLATFORM            = sky130hd
export SYNTH_NETLIST_FILES = $(ROOT)/build/block/agate_block_hd.v
export SDC_FILE            = $(ROOT)/flow/hd/constraint.sdc
export WORK_HOME           = $(ROOT)/build/hd
export NUM_CORES           = 2

# ==================================================================
# Floorplan
# ==================================================================

# The core is given as a box, because the flow's utilisation option
# rounds the core's corner onto the site grid and loses part of a row.
# The hd cells of the netlist cover 1029.739 um2, so 50% utilisation asks
# for 2059.48 um2. The rows and sites follow the agate block's rule, rows
# rounded from the square root and then sites rounded from the area: 17
# rows (46.24 um) of 97 unithd sites (44.62 um), or 2063.23 um2 at 0.4991.
# The margin is 6 sites and 1 row on each side, as in the agate block.
# make compare-block fails when the two blocks' achieved utilisations
# drift apart, so a netlist change that moves the cell area calls for new
# numbers here.
export DIE_AREA            = 0 0 50.14 51.68
export CORE_AREA           = 2.76 2.72 47.38 48.96

# ==================================================================
# Netlist kept as written
# ==================================================================

# The netlist given above goes to the floorplan in place of synthesis.
# Every later step that could buffer, resize or remove a cell is turned
# off where the flow has a switch. Placement's repair_design has none,
# and its log gives the instance count before and after.
export DONT_BUFFER_PORTS       = 1
export GPL_TIMING_DRIVEN       = 0
export SKIP_REPAIR_TIE_FANOUT  = 1
export SKIP_CTS_REPAIR_TIMING  = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_ANTENNA_REPAIR     = 1

# ==================================================================
# Route
# ==================================================================

export OR_SEED             = 1
