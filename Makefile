# ==============================================================================
# Makefile    Sizing, views and sign-off of the Fleck blocks
# ==============================================================================

PYTHON   ?= python3
PDK      ?= sky130A
MAGICRC   = $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
CELLS     = pi_stage
BLOCK     = step_attenuator
BENCHES   = sparam supply
CONFIGS   = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SOURCES   = $(wildcard fleck/*.py)

TABLES    = nfet_01v8_switch
CONFIG    = signoff/step_attenuator.toml

BUILT_TABLES = $(TABLES:%=build/tables/%.csv)
RECORDS   = $(CELLS:%=build/records/%.toml)
NETLISTS  = $(CELLS:%=build/cells/%.spice) build/cells/$(BLOCK).spice
LAYOUTS   = $(CELLS:%=build/gds/%.gds) build/gds/$(BLOCK).gds
DECKS     = $(BENCHES:%=build/benches/%.sp)

# signoff runs the benches' post scripts as python3 from PATH
PYTHON_BIN = $(shell $(PYTHON) -c 'import os, sys; print(os.path.dirname(sys.executable))')

.PHONY: all build views redraw test pytest signoff guard-rings pending clean loop-benchmark mc300
.SECONDARY:

all: views

# ------------------------------------------------------------------------------
# Sizing and rendering
# ------------------------------------------------------------------------------

build: $(BUILT_TABLES) $(RECORDS) $(NETLISTS) $(LAYOUTS) $(DECKS)

# Switch tables of the nine locked corners, one ngspice process per corner
build/tables/nfet_01v8_switch.csv: $(SOURCES)
	$(PYTHON) -m fleck.tables -o $@ --runs build/runs/tables

# Width search and absorption loop on the schematic, then on the extracted stage
build/records/%.toml: designs/%.toml build/tables/nfet_01v8_switch.csv templates/%.spice.j2 \
                      templates/%.tcl.j2 $(CONFIG) $(SOURCES)
	$(PYTHON) -m fleck size $< -o $@ --table build/tables/nfet_01v8_switch.csv \
	    --extract $(CONFIG) --runs build/runs

build/cells/%.spice build/layout/%.tcl: build/records/%.toml templates/%.spice.j2 templates/%.tcl.j2 $(SOURCES)
	$(PYTHON) -m fleck render $< --schematic build/cells/$*.spice \
	    --layout build/layout/$*.tcl --gds ../gds/$*.gds

# The block reads the stage's GDS, so its script names it relative to build/layout
build/cells/$(BLOCK).spice build/layout/$(BLOCK).tcl &: designs/$(BLOCK).toml \
        templates/$(BLOCK).spice.j2 templates/$(BLOCK).tcl.j2 $(SOURCES)
	$(PYTHON) -m fleck render-block $< --schematic build/cells/$(BLOCK).spice \
	    --layout build/layout/$(BLOCK).tcl --stage-gds ../gds/pi_stage.gds --gds ../gds/$(BLOCK).gds

build/gds/$(BLOCK).gds: build/gds/pi_stage.gds

$(DECKS) &: designs/$(BLOCK).toml $(BENCHES:%=templates/%.sp.j2) $(SOURCES)
	$(PYTHON) -m fleck render-benches $< --out build/benches

# Magic writes the GDS beside a log; a script that stops early leaves no GDS.
build/gds/%.gds: build/layout/%.tcl
	@mkdir -p build/gds
	@rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $*.tcl > $*.magic.log 2>&1 < /dev/null
	@grep -q "^$* layout written" build/layout/$*.magic.log && test -s $@ \
	    || { tail -20 build/layout/$*.magic.log; rm -f $@; echo "magic: $* layout not written"; exit 1; }

# Redraw from the committed design record, with no sizing: the schematics,
# layout scripts and GDS of the stage and the block. The planted faults build
# with this, so that a patched record or layout script is drawn as it stands
# and not sized again around the fault.
redraw:
	@mkdir -p build/records
	cp designs/pi_stage.record.toml build/records/pi_stage.toml
	$(MAKE) --always-make -o build/records/pi_stage.toml -o build/tables/nfet_01v8_switch.csv \
	    $(NETLISTS) $(LAYOUTS)

# ------------------------------------------------------------------------------
# Committed views
# ------------------------------------------------------------------------------
# The switch tables, the design record, the schematics and the benches are
# committed; signoff compares them with the ones just built.

views: build
	@for table in $(TABLES); do \
	    cp build/tables/$$table.csv designs/tables/$$table.csv; \
	done
	@for cell in $(CELLS); do \
	    cp build/records/$$cell.toml designs/$$cell.record.toml; \
	done
	@for cell in $(CELLS) $(BLOCK); do \
	    cp build/cells/$$cell.spice cells/$$cell.spice; \
	done
	@for bench in $(BENCHES); do \
	    cp build/benches/$$bench.sp benches/$$bench.sp; \
	done

# ------------------------------------------------------------------------------
# Loop benchmark
# ------------------------------------------------------------------------------
# The loop against a coarse grid search on the same stage, with the report
# written to doc/reports/. It reads the committed switch table, because the
# built one depends on every source and would be measured again first.

loop-benchmark: designs/pi_stage.toml designs/tables/nfet_01v8_switch.csv
	$(PYTHON) -m fleck.benchmark $< --table designs/tables/nfet_01v8_switch.csv \
	    --extract $(CONFIG) --runs build/runs/benchmark -o doc/reports/loop_benchmark.md

# ------------------------------------------------------------------------------
# Mismatch samples
# ------------------------------------------------------------------------------
# Step error of the extracted block on 300 fixed-seed mismatch samples, with
# its first 30 against a 30-sample run, and the report written to
# doc/reports/. Like the sign-off, it takes the layout last built in
# build/gds, because build depends on every source and would size the stage
# again first. Each run keeps to one core to leave the others free.

mc300:
	PATH="$(PYTHON_BIN):$$PATH" signoff sim $(CONFIG) sparam --samples 300 -j 1 --out build/mc300
	PATH="$(PYTHON_BIN):$$PATH" signoff sim $(CONFIG) sparam --samples 30 -j 1 --out build/mc30
	$(PYTHON) -m fleck.mismatch build/mc300 --samples 300 --first 30 --against build/mc30 \
	    --config $(CONFIG) -o doc/reports/mismatch_300.md

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: pytest signoff guard-rings pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    PATH="$(PYTHON_BIN):$$PATH" signoff run $$config || exit 1; \
	done

# A closed p+ tap ring on VSS around every device of each cell, a layout
# check of the project's own that signoff does not make. It reads the layouts
# that signoff has just judged, and builds nothing.
guard-rings:
	$(PYTHON) -m fleck.guard_ring $(LAYOUTS)

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | sed '/^ *$$/d'

clean:
	rm -rf build
