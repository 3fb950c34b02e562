# ============================================================================
# Makefile    Builds, simulates and signs off narvik
# ============================================================================

CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES  := sparam noise switch stability lattice
CORNERS  := tt slow_hot slow_cold fast_cold
CORNER   ?= tt

.PHONY: all benches corners table test unit signoff cases clean

# main job: every bench at one corner, then the table
all: benches table

benches:
	@for bench in $(BENCHES); do \
	    echo "== $$bench at $(CORNER)"; \
	    signoff sim signoff/narvik.toml $$bench --corner $(CORNER) --samples 0 || exit 1; \
	done

# every bench at every corner, for the datasheet
corners:
	@for corner in $(CORNERS); do \
	    $(MAKE) --no-print-directory benches CORNER=$$corner || exit 1; \
	    tclsh meas/results_table.tcl build/results_$$corner.md $$corner; \
	done

table:
	tclsh meas/results_table.tcl build/results_$(CORNER).md $(CORNER)

# tcltest suite, then the sign-off of every configuration
test: unit signoff

unit:
	tclsh tests/all.tcl

signoff:
	@status=0; \
	for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; \
	cat signoff/pending; \
	exit $$status

# measure-log cases of the suite
cases:
	tclsh tests/cases/make_cases.tcl

clean:
	rm -rf build
