CONFIG ?= configs/default.tcl
SIGNOFF_CONFIG = signoff/shd.toml

# SECOND BUILD
# One other parameter file is built into its own folder and held to drc, lvs and
# lef, so that a generator change that breaks other weights shows in CI.
TWO_LEGS_CONFIG = configs/two_legs.tcl
TWO_LEGS_DRIVER = shd_tbuf2_w13
TWO_LEGS_BUILD = build/two_legs
TWO_LEGS_VARS = -D variant=two_legs -D driver=$(TWO_LEGS_DRIVER) -D views=$(TWO_LEGS_BUILD) -D build=$(TWO_LEGS_BUILD)
TWO_LEGS_CHECKS = drc,lvs,lef

# STEP TIMES
# Where STEP_TIMES names a file, as .ci/run sets it, each step appends its seconds.
timed = @start=$$(date +%s); $(2); status=$$?; \
	if [ -n "$(STEP_TIMES)" ]; then \
		echo "$(RUN_ID),$$(nproc),$(1),$$(( $$(date +%s) - start ))" >> "$(STEP_TIMES)"; \
	fi; \
	exit $$status

.PHONY: all views update test signoff two-legs check clean keeper-sweep

all: views

# VIEWS
views:
	$(call timed,views,bin/shard build $(CONFIG))

# Copies the built .mag, schematics, Verilog, CDL and LEF over the committed ones.
update: views
	bin/shard update

# CHECKS
test: views
	$(call timed,test,tclsh tests/all.tcl)

signoff: views
	$(call timed,signoff,signoff run $(SIGNOFF_CONFIG))

two-legs:
	$(call timed,two_legs,bin/shard build $(TWO_LEGS_CONFIG) $(TWO_LEGS_BUILD) && \
		signoff run $(SIGNOFF_CONFIG) $(TWO_LEGS_VARS) --only $(TWO_LEGS_CHECKS))

check: test signoff two-legs

clean:
	rm -rf build

# STUDIES
# The keeper contention deck at the fifteen process and temperature points.
keeper-sweep:
	tclsh bench/keeper_sweep.tcl
