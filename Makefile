CONFIG ?= configs/default.tcl
SIGNOFF_CONFIG = signoff/shd.toml

.PHONY: all views update test signoff check clean keeper-sweep

all: views

# VIEWS
views:
	bin/shard build $(CONFIG)

# Copies the built .mag, schematics, CDL and LEF over the committed ones.
update: views
	bin/shard update

# TESTS
test: views
	tclsh tests/all.tcl

signoff: views
	signoff run $(SIGNOFF_CONFIG)

check: test signoff

clean:
	rm -rf build

# STUDIES
# The keeper contention deck at the fifteen process and temperature points.
keeper-sweep:
	tclsh bench/keeper_sweep.tcl
