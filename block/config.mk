export DESIGN_NAME = shd_first_block
export PLATFORM = ihp-sg13g2

# The Makefile at the project's root sets SHARD_ROOT and SLICE_PLACEMENT.
export VERILOG_FILES = $(SHARD_ROOT)/block/rtl/shd_first_block.v
export SDC_FILE = $(SHARD_ROOT)/block/constraint.sdc

# OWN CELLS
# The committed LEF and Liberty, and the GDS that the views build draws now.
export ADDITIONAL_LEFS = $(sort $(wildcard $(SHARD_ROOT)/lef/shd_*.lef))
export ADDITIONAL_TYP_LIBS = $(SHARD_ROOT)/lib/shd_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(SHARD_ROOT)/lib/shd_slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS = $(SHARD_ROOT)/lib/shd_fast_1p32V_m40C.lib
export ADDITIONAL_GDS = $(sort $(wildcard $(SHARD_ROOT)/build/gds/shd_*.gds))

# FLOORPLAN
# The core starts 10 sites and 2 rows in, so Metal2 tracks at 0.24 + 0.48 k of
# the die are the template's tracks in every cell.
export DIE_AREA = 0 0 76.8 45.36
export CORE_AREA = 4.8 7.56 72.0 37.8
export MAKE_TRACKS = $(SHARD_ROOT)/block/make_tracks.tcl
export PRE_FLOORPLAN_TCL = $(SHARD_ROOT)/block/keep_cells.tcl
export TAPCELL_TCL = $(SHARD_ROOT)/block/tapcell.tcl
export PDN_TCL = $(SHARD_ROOT)/block/pdn.tcl

# PLACEMENT AND FILL
# Decap cells break M1.b beside our cells, so fill uses fill cells only. The
# slices' outputs are three-state, so no port gets a buffer.
export PLACE_DENSITY = 0.60
export DONT_BUFFER_PORTS = 1
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
