HEVEL_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export HEVEL_ROOT ?= $(abspath $(HEVEL_FLOW)/..)
export HEVEL_BLOCK ?= $(HEVEL_ROOT)/build/block
export HEVEL_GDS ?= $(HEVEL_ROOT)/build/gds
export HEVEL_LIB ?= $(HEVEL_ROOT)/lib/hevel_tt_1p20V_25C.lib

export DESIGN_NAME = hevel_block
export DESIGN_NICKNAME = hevel_block
export PLATFORM = ihp-sg13g2
export PLATFORM_DIR = $(HEVEL_BLOCK)/platform

# The netlist is already mapped to our cells, so synthesis is skipped.
export SYNTH_NETLIST_FILES = $(HEVEL_FLOW)/hevel_block.v
export SDC_FILE = $(HEVEL_FLOW)/hevel_block.sdc

# FLOORPLAN
# The kit's power ring needs a core of 100 um or more.
export DIE_AREA = 0 0 141.12 95.58
export CORE_AREA = 20.16 21.24 120.96 74.34
export PRE_FLOORPLAN_TCL = $(HEVEL_FLOW)/keep_analog.tcl
export POST_FLOORPLAN_TCL = $(HEVEL_FLOW)/release_analog.tcl
export POST_TAPCELL_TCL = $(HEVEL_FLOW)/place_pairs.tcl

# PLACE
# The netlist is ours, so none of its buffers may be removed as a synthesis
# leftover. Timing-driven placement starts by removing buffers too, and it
# took one of the netlist's in a trial run.
export REMOVE_ABC_BUFFERS = 0
export GPL_TIMING_DRIVEN = 0

export OR_SEED = 42
