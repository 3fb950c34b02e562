# ============================================================================
# Makefile    Builds, simulates and signs off narvik
# ============================================================================

CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES  := sparam noise switch stability lattice startup stage
CORNERS  := tt slow_hot slow_hot_bcs slow_cold fast_cold
CROSSINGS := fast_hot fast_hot_wcs slow_cold_bcs fast_cold_wcs
SAMPLES  := 300
CORNER   ?= tt
PDK_ROOT ?= /opt/pdk
PYTHON   ?= $(or $(PYTHON_EXE),python3)
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all benches corners crossings mismatch mismatch-groups table test unit signoff cases plots layout layout-plot footprint logic flow clean

# main job: every bench at one corner, then the table
all: benches table

# A missed row is a result and the loop goes on; a bench that cannot run
# (exit code 2, or a row not measured) stops it.
benches: layout
	@mkdir -p build/benches
	@for bench in $(BENCHES); do \
	    echo "== $$bench at $(CORNER)"; \
	    log=build/benches/$$bench.$(CORNER).txt; \
	    signoff sim signoff/narvik.toml $$bench --corner $(CORNER) --samples 0 > $$log 2>&1; \
	    status=$$?; \
	    grep -v '^[a-z]* $(CORNER): ' $$log; \
	    if [ $$status -gt 1 ] || grep -q 'not measured' $$log; then exit 1; fi; \
	done

# every bench at every corner, for the datasheet
corners:
	@for corner in $(CORNERS); do \
	    $(MAKE) --no-print-directory benches CORNER=$$corner || exit 1; \
	    tclsh meas/results_table.tcl build/results_$$corner.md $$corner; \
	done

# corner crossings inside the specification's ranges, outside CI, every
# bench at every crossing in one run, whose build/crossings/run/spec/values.csv
# holds each row at each crossing; a missed row is a result, and a bench
# that cannot run stops the target
comma := ,
empty :=
space := $(empty) $(empty)
crossings: layout
	@mkdir -p build/crossings
	@signoff sim bench/crossings.toml $(BENCHES) --corner $(subst $(space),$(comma),$(CROSSINGS)) \
	    --samples 0 --out build/crossings/run > build/crossings/sim.txt 2>&1; \
	status=$$?; \
	grep '^row' build/crossings/sim.txt; \
	if [ $$status -gt 1 ] || grep -q 'not measured' build/crossings/sim.txt; then cat build/crossings/sim.txt; exit 1; fi

# fixed-seed mismatch run at tt, outside CI, recorded in doc/
# The schematic run goes first, since both runs write the same folder and
# the plots read the extracted one.
mismatch: layout
	@mkdir -p build/mismatch
	signoff sim signoff/narvik.toml sparam --corner tt --samples $(SAMPLES) --schematic > build/mismatch/schematic.txt 2>&1
	grep '^row' build/mismatch/schematic.txt
	cp build/signoff/narvik.sim.sparam/spec/values.csv build/mismatch/schematic_values.csv
	signoff sim signoff/narvik.toml sparam --corner tt --samples $(SAMPLES) > build/mismatch/sparam.txt 2>&1
	grep '^row' build/mismatch/sparam.txt
	tclsh doc/mismatch_stats.tcl build/signoff/narvik.sim.sparam/spec/values.csv $(SAMPLES) \
	    doc/mismatch.rst "\`\`make mismatch\`\`, the sparam bench at tt with the LNA core, bias, lattice core and buffer core extracted finger by finger" \
	    build/mismatch/schematic_values.csv "300 samples of the same seeds with every block on its schematic (\`\`--schematic\`\`), where the drawn blocks' schematics carry no wire or plate loads"

# chain gain spread by device group, outside CI
# signoff sim makes the fixed-seed sample decks, and doc/mismatch_groups.tcl
# runs copies of them in which only one group of devices keeps its mismatch,
# GROUP_CORES at a time, and writes its table into doc/mismatch.rst.
GROUP_SAMPLES ?= 30
GROUP_CORES   ?= 3
GROUPS_OUT    ?= build/mismatch_groups
mismatch-groups: layout
	rm -rf $(GROUPS_OUT)
	@mkdir -p $(GROUPS_OUT)
	signoff sim signoff/narvik.toml sparam --corner tt --samples $(GROUP_SAMPLES) -j $(GROUP_CORES) \
	    --out $(GROUPS_OUT)/signoff > $(GROUPS_OUT)/signoff.txt 2>&1
	grep '^row' $(GROUPS_OUT)/signoff.txt
	tclsh doc/mismatch_groups.tcl $(GROUPS_OUT)/signoff $(GROUP_SAMPLES) $(GROUPS_OUT)/runs doc/mismatch.rst $(GROUP_CORES)

table:
	tclsh meas/results_table.tcl build/results_$(CORNER).md $(CORNER)

# drawn blocks: Magic's GDS, then the resistors' EXTBlock
# One script a block in layout/, each built on its own by `make layout-BLOCK`,
# and layout/draw.tcl with the procedures that they share.
BLOCKS := $(filter-out draw,$(sort $(basename $(notdir $(wildcard layout/*.tcl)))))

layout: $(addprefix layout-,$(BLOCKS))

layout-%:
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl > build/layout/$*.magic.log 2>&1 \
	    || { cat build/layout/$*.magic.log; exit 1; }
	$(PYTHON) layout/extblock.py build/layout/$*_magic.gds build/layout/$*.gds $*

# pictures of the drawn blocks for the datasheet
layout-plot: layout
	@for block in $(BLOCKS); do \
	    klayout -zz -r layout/plot.py -rd gds=build/layout/$$block.gds -rd png=doc/layout_$$block.png || exit 1; \
	done

# coil footprint estimate and the drawn blocks' areas
footprint: layout
	tclsh meas/footprint.tcl

# phase_ctrl's benches in Icarus, with the chain model
logic:
	tclsh tb/logic.tcl

# phase_ctrl through the stock OpenROAD flow, the kit's DRC and the slack
# check at both corners, after the readers' own tests
# The flow's make sees only PLATFORM and FLOW_ARGS (NAME=VALUE settings)
# from this command line, not the other variables given here.
flow:
	tclsh tests/flow.test
	tclsh flow/flow.tcl $(if $(PLATFORM),PLATFORM=$(PLATFORM)) $(FLOW_ARGS)

# tcltest suite, then the sign-off of every configuration
test: unit signoff

unit:
	tclsh tests/all.tcl

signoff: layout
	@status=0; \
	for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; \
	cat signoff/pending; \
	exit $$status

# runs that the curves and tables are drawn from
RUN          := build/signoff/narvik
RUN_LABEL    := signoff run signoff/narvik.toml
MISMATCH_RUN := build/signoff/narvik.sim.sparam
DATASHEET    ?= doc/datasheet.rst

# datasheet curves and tables from the last sign-off run and the mismatch run
# (needs gnuplot); the characteristics table goes between the markers of
# DATASHEET, and a missing run, log or marker stops the target
plots:
	tclsh doc/plot_sparam_corners.tcl $(RUN) doc/sparam_corners.png "$(RUN_LABEL)"
	tclsh doc/plot_phase_mismatch.tcl $(MISMATCH_RUN) $(SAMPLES) doc/phase_mismatch.png \
	    "make mismatch, signoff sim of sparam at tt with $(SAMPLES) samples"
	tclsh doc/plot_noise_shares.tcl $(RUN) doc/noise_shares.png "$(RUN_LABEL)"
	tclsh doc/plot_noise_band.tcl $(RUN) doc/noise_band.png "$(RUN_LABEL)"
	tclsh doc/plot_switch.tcl $(RUN) doc/switch.png "$(RUN_LABEL)"
	tclsh doc/plots.tcl $(RUN)/spec/sparam/tt_sample_1/run.log doc/sparam.png \
	    "tt, mismatch sample 1 of $(RUN_LABEL)"
	tclsh doc/datasheet_table.tcl README.md
	tclsh doc/noise_table.tcl README.md
	tclsh doc/stage_table.tcl README.md $(DATASHEET)
	tclsh doc/characteristics_table.tcl signoff/narvik.toml $(RUN)/spec/values.csv \
	    $(MISMATCH_RUN)/spec/values.csv $(SAMPLES) $(DATASHEET)
	tclsh model/model_table.tcl $(RUN) $(DATASHEET)

# measure-log cases of the suite
cases:
	tclsh tests/cases/make_cases.tcl

clean:
	rm -rf build
