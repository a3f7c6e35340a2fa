# ORFS design config of the allcells block (fustr.blocks.orfs sets FUSTR_* at run time:
# the sky130hd platform copied into build/, our LEF/GDS/Liberty built there).
export DESIGN_NAME = allcells
export PLATFORM    = sky130hd
export PLATFORM_DIR = $(FUSTR_PLATFORM_DIR)

# structural netlist written by us (no synthesis)
export VERILOG_FILES = $(FUSTR_BLOCKS)/allcells/allcells.v
export SYNTH_NETLIST_FILES = $(FUSTR_BLOCKS)/allcells/allcells.v
export SDC_FILE = $(FUSTR_BLOCKS)/allcells/constraint.sdc

export ADDITIONAL_LEFS = $(FUSTR_LEF)
export ADDITIONAL_GDS = $(FUSTR_GDS)
export ADDITIONAL_LIBS = $(FUSTR_LIB)

# 100 x 100 um die (smaller dies do not take the sky130hd PDN); core on the row grid
export DIE_AREA  = 0 0 100 100
export CORE_AREA = 10.12 10.88 89.24 89.76
export PLACE_DENSITY = 0.45

# our tap (platform copy edited: TAP_CELL_NAME); fill and decap by fill_decap.tcl
export FILL_CELLS =
export DONT_USE_CELLS += fustr_hd__*

# keep the structural netlist: no tie repair, no buffer removal/resizing of our gates
export SKIP_REPAIR_TIE_FANOUT = 1
export REMOVE_ABC_BUFFERS = 0
export PRE_FLOORPLAN_TCL = $(FUSTR_BLOCKS)/keep_netlist.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export PRE_CTS_TCL = $(FUSTR_BLOCKS)/keep_clock_net.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FUSTR_BLOCKS)/antenna_nets.tcl
export POST_DETAIL_ROUTE_TCL = $(FUSTR_BLOCKS)/fill_decap.tcl
# detailed routing converges in a few iterations on a routable block; stop after 20 (default 64)
# so that a block that does not route fails in minutes (the violations stay in the report)
export DETAILED_ROUTE_END_ITERATION = 20
