# ihp-sg13g2 for HEVEL cells: our site and cells in place of the kit's.
# hevel.block copies the kit's platform from FLOW_HOME into build/block and
# writes this file, pdn.tcl and tapcell.tcl over the copy.
export PROCESS = ihp-sg13g2

# TECH AND CELLS
export TECH_LEF = $(PLATFORM_DIR)/lef/sg13g2_tech.lef
export SC_LEF = $(HEVEL_BLOCK)/hevel_cells.lef
export LIB_FILES = $(HEVEL_LIB) $(HEVEL_BLOCK)/hevel_abstract.lib
export TYP_LIB_FILES = $(LIB_FILES)
export SLOW_LIB_FILES = $(LIB_FILES)
export FAST_LIB_FILES = $(LIB_FILES)
export GDS_FILES = $(foreach cell,$(HEVEL_CELLS),$(HEVEL_GDS)/$(cell).gds)
export DONT_USE_CELLS =
export FILL_CELLS = $(HEVEL_FILL_CELLS)
export MIN_BUF_CELL_AND_PORTS = hevel_rbuf_1 A X
export CTS_BUF_LIST = hevel_rbuf_1

# The library has no tie cell.
export SKIP_REPAIR_TIE_FANOUT = 1

# FLOORPLAN
export PLACE_SITE = hevel_site
export IO_PLACER_V = Metal2
export IO_PLACER_H = Metal3
export PDN_TCL = $(PLATFORM_DIR)/pdn.tcl
export TAPCELL_TCL = $(PLATFORM_DIR)/tapcell.tcl
export CORE_MARGIN = 17.5

# PLACE
export PLACE_DENSITY = 0.65

# ROUTE
# Metal5 and TopMetal1 carry the MIM arrays, so signals stop at Metal4.
export MIN_ROUTING_LAYER = Metal2
export MAX_ROUTING_LAYER = Metal4
export FASTROUTE_TCL = $(PLATFORM_DIR)/fastroute.tcl
export RCX_RULES = $(PLATFORM_DIR)/rcx_patterns.rules
export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/sg13g2.lyt

export PWR_NETS_VOLTAGES = VDD 1.2
export GND_NETS_VOLTAGES = VSS 0.0
export IR_DROP_LAYER = Metal1
