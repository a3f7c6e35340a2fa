# ORFS design config of the or64_hs block, 2.38 um row (fustr.blocks.orfs sets FUSTR_* at run
# time: a platform derived from sky130hd built in build/blocks_hs -- SITE fustr238, our LEF/GDS/
# Liberty only, our tap, met1 followpin rails -- and our hd238 views built there).
export DESIGN_NAME = or64_hs
export PLATFORM    = sky130hd
export PLATFORM_DIR = $(FUSTR_PLATFORM_DIR)

# structural netlist written by us (no synthesis)
export VERILOG_FILES = $(FUSTR_BLOCKS)/or64_hs/or64_hs.v
export SYNTH_NETLIST_FILES = $(FUSTR_BLOCKS)/or64_hs/or64_hs.v
export SDC_FILE = $(FUSTR_BLOCKS)/or64_hs/constraint.sdc

# 100 x 100 um die; core origin on the met1 track grid (10.88 = 32 x 0.34) and the site grid
# (10.12 = 22 x 0.46); 33 rows of 2.38 um
export DIE_AREA  = 0 0 100 100
export CORE_AREA = 10.12 10.88 89.24 89.42
export PLACE_DENSITY = 0.45

# our tap (platform TAP_CELL_NAME); fill/decap
export FILL_CELLS = $(FUSTR_FILL_CELLS)
# every cell of ours dont_use except fustr_hs__buf_2: the resizer (repair_design) needs one
# buffer to exist; the netlist is dont_touch, so it inserts none (checked after routing)
export DONT_USE_CELLS += fustr_hs__clkinv_* fustr_hs__dom* fustr_hs__inv_* fustr_hs__tie* \
    fustr_hs__decap fustr_hs__fill_* fustr_hs__tap

# keep the structural netlist: no tie repair, no buffer removal/resizing of our gates
export SKIP_REPAIR_TIE_FANOUT = 1
export REMOVE_ABC_BUFFERS = 0
export PRE_FLOORPLAN_TCL = $(FUSTR_BLOCKS)/keep_netlist.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export PRE_CTS_TCL = $(FUSTR_BLOCKS)/keep_clock_net_hs.tcl
# no antenna diode of ours on this row: antenna repair off
export SKIP_ANTENNA_REPAIR = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
# the netlist is kept: no port buffering, placement not timing-driven
# (the interim Liberty has no arcs)
export DONT_BUFFER_PORTS = 1
export GPL_TIMING_DRIVEN = 0

# detailed routing converges in a few iterations on a routable block; stop after 20 (default 64)
# so that a block that does not route fails in minutes (the violations stay in the report)
export DETAILED_ROUTE_END_ITERATION = 20
