CONFIG ?= configs/default.tcl
BUILD ?= build
PYTHON_EXE ?= python3
SIGNOFF_CONFIG = signoff/shd.toml

# DEFAULT BUILD
# make update commits the views of this folder, and any other build takes from
# it the tables of each cell whose extracted netlist and LEF equal its own.
DEFAULT_BUILD = build
REUSE = $(if $(filter-out $(abspath $(DEFAULT_BUILD)),$(abspath $(BUILD))),--reuse $(DEFAULT_BUILD))

# SECOND BUILD
# One other parameter file is built into its own folder through make library
# and held to drc, lvs, lef and liberty, so that a view that only the default
# file reaches shows in CI.
TWO_LEGS_CONFIG = configs/two_legs.tcl
TWO_LEGS_BUILD = build/two_legs
TWO_LEGS_CHECKS = drc,lvs,lef,liberty

# signoff's -D entries for a build come from bin/shard vars. They are taken
# into a shell variable first, so that a refused parameter file stops the
# step rather than leaving signoff with the default build's entries.
signoff_vars = vars=$$(bin/shard vars $(1) $(2)) &&

# STEP TIMES
# Where STEP_TIMES names a file, as .ci/run sets it, each step appends its seconds.
timed = @start=$$(date +%s); $(2); status=$$?; \
	if [ -n "$(STEP_TIMES)" ]; then \
		echo "$(RUN_ID),$$(nproc),$(1),$$(( $$(date +%s) - start ))" >> "$(STEP_TIMES)"; \
	fi; \
	exit $$status

.PHONY: all library views extract block char verilog datasheets datasheet-pictures rc-check second-check capacitance-check \
	update update-folder \
	test signoff second-library two-legs check clean keeper-sweep sensor-study sensor-table \
	node-check settle-check driver-table code-table sensor-dies \
	sensor-extracted select-check driver-check

all: library

# LIBRARY
# Every view of the parameter file CONFIG in the folder BUILD: layouts, CDL and
# LEF, the netlists of signoff extract, Liberty at the three corners, Verilog
# with specify and datasheets.
library: verilog datasheets

views:
	$(call timed,views,bin/shard build $(CONFIG) $(BUILD))

extract: views
	$(call timed,extract,$(call signoff_vars,$(CONFIG),$(BUILD)) signoff extract $(SIGNOFF_CONFIG) $$vars --to $(BUILD)/extracted)

# BLOCK
# The first routed block. gen/block.tcl places the slices, and ORFS places the
# rest and routes from block/config.mk. signoff's routed check reads the
# database and the GDS copied to build/block.
FLOW_HOME ?= /opt/orfs/flow
BLOCK = shd_first_block
BLOCK_SLICES = 2
BLOCK_BUILD = build/block
BLOCK_RESULTS = $(BLOCK_BUILD)/flow/results/ihp-sg13g2/$(BLOCK)/base
BLOCK_FLOW = $(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/block/config.mk \
	WORK_HOME=$(CURDIR)/$(BLOCK_BUILD)/flow SHARD_ROOT=$(CURDIR) \
	SLICE_PLACEMENT=$(CURDIR)/$(BLOCK_BUILD)/placement.tcl finish

block: views
	$(call timed,block,rm -rf $(BLOCK_BUILD) && mkdir -p $(BLOCK_BUILD) && \
		tclsh gen/block.tcl $(CONFIG) $(BLOCK_SLICES) lef $(BLOCK_BUILD)/placement.tcl && \
		{ $(BLOCK_FLOW) > $(BLOCK_BUILD)/flow.log 2>&1 || { tail -n 30 $(BLOCK_BUILD)/flow.log; false; }; } && \
		cp $(BLOCK_RESULTS)/6_final.odb $(BLOCK_BUILD)/$(BLOCK).odb && \
		cp $(BLOCK_RESULTS)/6_final.gds $(BLOCK_BUILD)/$(BLOCK).gds)

# CHARACTERISATION
# The characteriser reads only the netlists that signoff extract writes. The
# Verilog models take their specify delays from the typical Liberty file, and
# the datasheets their figures from all three.
char: extract
	$(call timed,char,tclsh char/char.tcl $(REUSE) $(CONFIG) $(BUILD)/extracted $(BUILD)/lef $(BUILD)/lib)

verilog: char
	$(call timed,verilog,tclsh char/verilog.tcl $(CONFIG) $(BUILD)/lib/shd_typ_1p20V_25C.lib $(BUILD)/verilog/shd_cells.v)

datasheets: char
	$(call timed,datasheets,tclsh char/datasheet.tcl $(CONFIG) $(BUILD)/lib $(BUILD)/lef $(BUILD)/datasheets)

# A page per cell with its layout, drawn in the kit's layer colours, into
# build/datasheet_pictures. The committed pages stay text only, so that
# signoff can hold them equal to the rebuilt ones word by word.
LAYER_PROPERTIES = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

datasheet-pictures: datasheets
	for page in $(BUILD)/datasheets/*.md; do \
		cell=$$(basename $$page .md); \
		$(PYTHON_EXE) char/picture.py $(BUILD)/gds/$$cell.gds $$page $(LAYER_PROPERTIES) $(BUILD)/datasheet_pictures || exit 1; \
	done

# The growth of two typical Liberty delays over the last load step against
# 0.69 R C of the output device, from ngspice operating points of the extracted
# cell. The two devices of shd_skinv_lo differ about fifteenfold, so a table of
# the other edge falls outside the band as well as a wrong scale.
rc-check: char
	tclsh char/rc_check.tcl build/lib/shd_typ_1p20V_25C.lib build/extracted/shd_skinv_lo.spice shd_skinv_lo A ZN
	tclsh char/rc_check.tcl build/lib/shd_typ_1p20V_25C.lib build/extracted/shd_tbuf_leg.spice shd_tbuf_leg A Z

# The disable delay of shd_tbuf_leg and the max_capacitance of shd_skinv_lo,
# which signoff does not simulate again, each against a deck of its own.
second-check: char
	tclsh char/second_check.tcl build/lib/shd_typ_1p20V_25C.lib build/extracted

# Each pin's rise capacitance against its fall at the three corners, and the
# released Z of both drivers, whose capacitance signoff does not simulate
# again, against its small-signal admittance.
capacitance-check: char
	tclsh char/capacitance_check.tcl build/lib build/extracted

# Copies the built .mag, schematics, Verilog, CDL, LEF, Liberty, Verilog with
# specify and datasheets over the committed ones.
update: update-folder library
	bin/shard update
	mkdir -p lib verilog doc/datasheets
	cp build/lib/*.lib lib/
	cp build/verilog/shd_cells.v verilog/
	cp build/datasheets/*.md doc/datasheets/

update-folder:
	@[ "$(abspath $(BUILD))" = "$(abspath $(DEFAULT_BUILD))" ] || \
		{ echo "make update commits the views of $(DEFAULT_BUILD)/ alone, not of $(BUILD)"; exit 1; }

# CHECKS
# The second build follows the default one, whose tables it reuses. Its inner
# steps record no times of their own, so that its whole cost stands in one row.
second-library: library
	$(call timed,two_legs_library,$(MAKE) --no-print-directory library \
		CONFIG=$(TWO_LEGS_CONFIG) BUILD=$(TWO_LEGS_BUILD) STEP_TIMES=)

test: library second-library block
	$(call timed,test,tclsh tests/all.tcl)

signoff: library block
	$(call timed,signoff,signoff run $(SIGNOFF_CONFIG))

two-legs: second-library
	$(call timed,two_legs_checks,$(call signoff_vars,$(TWO_LEGS_CONFIG),$(TWO_LEGS_BUILD)) \
		signoff run $(SIGNOFF_CONFIG) $$vars --only $(TWO_LEGS_CHECKS))

check: test signoff two-legs

clean:
	rm -rf build

# STUDIES
# The keeper contention deck at the fifteen process and temperature points.
keeper-sweep:
	tclsh bench/keeper_sweep.tcl

# Corner sensor candidates of the sensor study's second round, each a parameter
# file, with candidate F of the first round as the baseline. Each one's DC table,
# corner order at 27 C, latched spread and, where the order holds, 30 dies and
# the rppd corners go to build/sensor_study.
SENSOR_CANDIDATES = configs/sensor_narrow_rppd_long.tcl configs/sensor_stage_n2.tcl \
	configs/sensor_stage_n3.tcl configs/sensor_stage_n2_margin2.tcl configs/sensor_stage_n2_wide_diode.tcl \
	configs/sensor_stage_n2_wide_nsens.tcl configs/sensor_stage_n2_midpoint.tcl \
	configs/sensor_stage_n2_short_diode.tcl configs/sensor_stage_n2_mixed_sink.tcl \
	configs/sensor_stage_n2_extremes.tcl
SENSOR_CELLS = shd_skinv_hi shd_skinv_lo shd_psens_f shd_psens_s shd_nsens_f shd_nsens_s

sensor-study:
	tclsh bench/sensor_study.tcl $(SENSOR_CANDIDATES)

# The chosen sensor of the parameter file alone, with the same figures.
sensor-table:
	tclsh bench/sensor_study.tcl $(CONFIG)

# The node of each sensor kind against a hand figure from its diode's own operating point.
build/sensors.spice: views
	printf '.include %s\n' $(abspath $(SENSOR_CELLS:%=build/cells/%.spice)) > $@

node-check: build/sensors.spice
	tclsh bench/node_check.tcl build/sensors.spice shd_psens_f
	tclsh bench/node_check.tcl build/sensors.spice shd_nsens_f

# The node settle of shd_psens_f in the settle bench against a hand figure from
# its capacitance and conductance at the operating point.
settle-check: build/sensors.spice
	tclsh bench/settle_check.tcl build/sensors.spice shd_psens_f

# The driver table of the extracted shd_tbuf3 and the nine-row code table made
# from it. Both are committed, and the code table is the encoder's.
driver-table: views
	signoff extract $(SIGNOFF_CONFIG) shd_tbuf3
	tclsh bench/driver_table.tcl build/extracted/shd_tbuf3.spice bench/driver_table.csv

# With --reach, a row that a one-step misread lands on also takes the corner
# misread, so that the misread costs little.
code-table:
	tclsh bench/code_table.tcl --reach bench/driver_table.csv block/rtl/shd_codes.vh

# The die bench on the default build's schematics.
sensor-dies: build/sensors.spice
	tclsh bench/sensor_dies.tcl build/sensors.spice

# The unit leg and sg13g2_ebufn_2 of the driver bench against 0.69 R C of their
# output devices, and the leg ratio against the weights, at the typical corner.
# The kit's cell is extracted into a folder of its own.
driver-check: views
	signoff extract $(SIGNOFF_CONFIG) shd_tbuf3 shd_tbuf_leg
	signoff extract $(SIGNOFF_CONFIG) sg13g2_ebufn_2 --to build/extracted_kit
	tclsh bench/driver_check.tcl build/extracted build/extracted_kit/sg13g2_ebufn_2.spice configs/default.tcl

# EXTRACTED SENSORS
# The drawn sensor cells as signoff extracts them, beside the schematics of the
# sensors not drawn yet. signoff judges a sensor row on the schematics alone
# until all four are drawn, so these figures are the project's own runs.
SENSOR_DRAWN = shd_skinv_hi shd_skinv_lo shd_psens_f
SENSOR_SCHEMATIC = shd_psens_s shd_nsens_f shd_nsens_s

build/sensors_extracted.spice: views
	signoff extract $(SIGNOFF_CONFIG) $(SENSOR_DRAWN)
	printf '.include %s\n' $(abspath $(SENSOR_DRAWN:%=build/extracted/%.spice) \
		$(SENSOR_SCHEMATIC:%=build/cells/%.spice)) > $@

sensor-extracted: build/sensors_extracted.spice
	tclsh bench/sensor_table.tcl --drift --folder build/sensor_extracted/table build/sensors_extracted.spice
	tclsh bench/sensor_dies.tcl --folder build/sensor_extracted/dies build/sensors_extracted.spice
	tclsh bench/settle_check.tcl build/sensors_extracted.spice shd_psens_f

# SELECT CHECK
# The growth of the select bench's A0 rise delay with 20 fF more load against
# 0.69 R C of the output PMOS, on the extracted shd_mux2 and its shd_tbuf3 load.
build/select_extracted.spice: views
	signoff extract $(SIGNOFF_CONFIG) shd_mux2 shd_tbuf3
	printf '.include %s\n' $(abspath build/extracted/shd_mux2.spice build/extracted/shd_tbuf3.spice) > $@

select-check: build/select_extracted.spice
	tclsh bench/select_check.tcl build/select_extracted.spice
