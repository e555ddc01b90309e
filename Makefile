# ==============================================================================
# Makefile    Sizing, views and sign-off of the Fleck blocks
# ==============================================================================

PYTHON   ?= python3
PDK      ?= sky130A
MAGICRC   = $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
CELLS     = pi_stage
CONFIGS   = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SOURCES   = $(wildcard fleck/*.py)

TABLES    = nfet_01v8_switch
CONFIG    = signoff/step_attenuator.toml

BUILT_TABLES = $(TABLES:%=build/tables/%.csv)
RECORDS   = $(CELLS:%=build/records/%.toml)
NETLISTS  = $(CELLS:%=build/cells/%.spice)
LAYOUTS   = $(CELLS:%=build/gds/%.gds)

.PHONY: all build views test pytest signoff pending clean loop-benchmark
.SECONDARY:

all: views

# ------------------------------------------------------------------------------
# Sizing and rendering
# ------------------------------------------------------------------------------

build: $(BUILT_TABLES) $(RECORDS) $(NETLISTS) $(LAYOUTS)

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

# Magic writes the GDS beside a log; a script that stops early leaves no GDS.
build/gds/%.gds: build/layout/%.tcl
	@mkdir -p build/gds
	@rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $*.tcl > $*.magic.log 2>&1 < /dev/null
	@grep -q "^$* layout written" build/layout/$*.magic.log && test -s $@ \
	    || { tail -20 build/layout/$*.magic.log; rm -f $@; echo "magic: $* layout not written"; exit 1; }

# ------------------------------------------------------------------------------
# Committed views
# ------------------------------------------------------------------------------
# The switch tables, the design record and the schematic are committed;
# signoff compares them with the ones just built.

views: build
	@for table in $(TABLES); do \
	    cp build/tables/$$table.csv designs/tables/$$table.csv; \
	done
	@for cell in $(CELLS); do \
	    cp build/records/$$cell.toml designs/$$cell.record.toml; \
	    cp build/cells/$$cell.spice cells/$$cell.spice; \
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
# Tests and sign-off
# ------------------------------------------------------------------------------

test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | sed '/^ *$$/d'

clean:
	rm -rf build
