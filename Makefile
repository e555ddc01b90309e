# ==============================================================================
# Makefile    Sizing, views and sign-off of the Fleck blocks
# ==============================================================================

SHELL     = /bin/bash
PYTHON   ?= python3
PDK      ?= sky130A
MAGICRC   = $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
CELLS     = pi_stage
BLOCK     = step_attenuator
BENCHES   = sparam supply compression
CONFIGS   = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SOURCES   = $(wildcard fleck/*.py fleck/*/*.py)

TABLES    = nfet_01v8_switch nfet_01v8_gmid pfet_01v8_gmid
CONFIG    = signoff/step_attenuator.toml
RUN_DIR   = build/signoff/$(BLOCK)
DATASHEET = doc/$(BLOCK).md
PLOT_DIR  = build/datasheet

BUILT_TABLES = $(TABLES:%=build/tables/%.csv)
RECORDS   = $(CELLS:%=build/records/%.toml)
NETLISTS  = $(CELLS:%=build/cells/%.spice) build/cells/$(BLOCK).spice
LAYOUTS   = $(CELLS:%=build/gds/%.gds) build/gds/$(BLOCK).gds
DECKS     = $(BENCHES:%=build/benches/%.sp)
LEFS      = build/lef/$(BLOCK).lef
SYMBOLS   = build/views/$(BLOCK).sym
MODELS    = build/views/pi_stage_parasitics.toml build/views/$(BLOCK).va build/views/$(BLOCK).osdi
EXTRACTED = $(CELLS:%=build/extracted/%.spice)

# signoff runs the benches' post scripts as python3 from PATH
PYTHON_BIN = $(shell $(PYTHON) -c 'import os, sys; print(os.path.dirname(sys.executable))')

.PHONY: all build views redraw test pytest signoff guard-rings veriloga quasistatic datasheet datasheet-check \
        pending clean \
        loop-benchmark mc300 mc300-detector
.SECONDARY:

all: views

# ------------------------------------------------------------------------------
# Sizing and rendering
# ------------------------------------------------------------------------------

DETECTOR  = envelope_detector
NETWORK   = envelope_detector_network
NETWORK_SPARAM = build/network/attenuator/spec/sparam
DETECTOR_BENCHES = bias baseband detect noise
DETECTOR_BUILT = build/records/$(NETWORK).toml build/records/$(DETECTOR).toml \
                 build/cells/$(DETECTOR).spice $(DETECTOR_BENCHES:%=build/benches/%.sp)

build: $(BUILT_TABLES) $(RECORDS) $(NETLISTS) $(LAYOUTS) $(EXTRACTED) $(DECKS) $(LEFS) $(SYMBOLS) \
       $(MODELS) $(DETECTOR_BUILT)

# Switch tables of the nine locked corners, one ngspice process per corner
build/tables/nfet_01v8_switch.csv: $(SOURCES)
	$(PYTHON) -m fleck.attenuator.switch_table -o $@ --runs build/runs/tables

# Width search and absorption loop on the schematic, then on the extracted stage
build/records/%.toml: designs/%.toml build/tables/nfet_01v8_switch.csv templates/%.spice.j2 \
                      templates/%.tcl.j2 $(CONFIG) $(SOURCES)
	$(PYTHON) -m fleck size $< -o $@ --table build/tables/nfet_01v8_switch.csv \
	    --extract $(CONFIG) --runs build/runs

build/cells/%.spice build/layout/%.tcl: build/records/%.toml templates/%.spice.j2 templates/%.tcl.j2 $(SOURCES)
	$(PYTHON) -m fleck render $< --schematic build/cells/$*.spice \
	    --layout build/layout/$*.tcl --gds ../gds/$*.gds

# gm/ID tables of nfet_01v8 and pfet_01v8 over the nine locked corners, one
# ngspice process per corner and two at a time
build/tables/nfet_01v8_gmid.csv build/tables/pfet_01v8_gmid.csv &: $(SOURCES)
	$(PYTHON) -m fleck.detector.gmid -o build/tables/ --runs build/runs/gmid

# ------------------------------------------------------------------------------
# Envelope detector
# ------------------------------------------------------------------------------
# The input network is sized through the extracted attenuator, from its
# sparam bench at the nine corners; the detector then from its gm/ID tables,
# the network's record and the attenuator's 0 dB loss.

$(NETWORK_SPARAM)/tt_27c/sparam_00.s2p: build/gds/$(BLOCK).gds build/cells/$(BLOCK).spice \
        build/benches/sparam.sp $(CONFIG)
	PATH="$(PYTHON_BIN):$$PATH" signoff sim $(CONFIG) sparam --samples 0 -j 2 \
	    -D gds=build/gds -D cells=build/cells --out build/network/attenuator

build/records/$(NETWORK).toml: designs/$(NETWORK).toml $(NETWORK_SPARAM)/tt_27c/sparam_00.s2p $(SOURCES)
	$(PYTHON) -m fleck.detector.network size $< --touchstone $(NETWORK_SPARAM) -o $@ --runs build/runs/network

build/records/$(DETECTOR).toml: designs/$(DETECTOR).toml build/records/$(NETWORK).toml \
        build/tables/nfet_01v8_gmid.csv build/tables/pfet_01v8_gmid.csv $(SOURCES)
	$(PYTHON) -m fleck.detector.size size $< --nfet build/tables/nfet_01v8_gmid.csv \
	    --pfet build/tables/pfet_01v8_gmid.csv --network build/records/$(NETWORK).toml \
	    --touchstone $(NETWORK_SPARAM) --runs build/runs/detector -o $@

build/cells/$(DETECTOR).spice $(DETECTOR_BENCHES:%=build/benches/%.sp) &: build/records/$(DETECTOR).toml \
        build/records/$(NETWORK).toml templates/$(DETECTOR).spice.j2 templates/network.sp.j2 \
        templates/held.sp.j2 templates/held_circuit.sp.j2 \
        $(DETECTOR_BENCHES:%=templates/%.sp.j2) $(SOURCES)
	$(PYTHON) -m fleck.detector.size render $< --network build/records/$(NETWORK).toml \
	    --schematic build/cells/$(DETECTOR).spice --benches build/benches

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
	    $(NETLISTS) $(LAYOUTS) $(LEFS)

# xschem symbol of the block, with the ports of its schematic in their order
build/views/%.sym: build/cells/%.spice $(SOURCES)
	$(PYTHON) -m fleck.views.symbol $< $* -o $@

# Netlist that signoff extract writes from the GDS of a stage, read by the
# Verilog-A characterisation and by the tests. Its report folder is kept
# apart, because the default one is that of the sign-off run and is emptied
# first.
build/extracted/%.spice: build/gds/%.gds build/cells/%.spice $(CONFIG)
	@rm -f $@
	PATH="$(PYTHON_BIN):$$PATH" signoff extract $(CONFIG) $* -D gds=build/gds -D cells=build/cells \
	    --out build/runs/extract/$* --to build/extracted
	@test -s $@ || { echo "signoff extract: $* netlist not written"; exit 1; }

# Verilog-A model of the block: the parasitics of the extracted stage at
# tt 27 C, the model rendered from them with the record and the switch table,
# and its OpenVAF build that ngspice loads
build/views/pi_stage_parasitics.toml: build/extracted/pi_stage.spice build/records/pi_stage.toml \
        build/tables/nfet_01v8_switch.csv $(SOURCES)
	$(PYTHON) -m fleck.views.veriloga characterise --netlist $< --record build/records/pi_stage.toml \
	    --table build/tables/nfet_01v8_switch.csv --runs build/runs/veriloga_char -o $@

build/views/$(BLOCK).va: build/records/pi_stage.toml build/tables/nfet_01v8_switch.csv \
        build/views/pi_stage_parasitics.toml templates/$(BLOCK).va.j2 $(SOURCES)
	$(PYTHON) -m fleck.views.veriloga render build/records/pi_stage.toml \
	    build/tables/nfet_01v8_switch.csv build/views/pi_stage_parasitics.toml -o $@

build/views/%.osdi: build/views/%.va
	$(PYTHON) -m fleck.views.veriloga compile $< -o $@

# LEF abstract of the block, written by Magic from its GDS, with every layer
# other than the pins hidden under obstructions
build/lef/%.lef: build/gds/%.gds
	@mkdir -p build/lef
	@rm -f $@
	printf 'gds read %s\nload %s\nlef write %s -hide\nquit -noprompt\n' \
	    $(abspath $<) $* $(abspath $@) \
	    | magic -dnull -noconsole -rcfile $(MAGICRC) > build/lef/$*.magic.log 2>&1
	@test -s $@ || { tail -20 build/lef/$*.magic.log; echo "magic: $* LEF not written"; exit 1; }
	@sed -i '1i # $*.lef: written by Magic with lef write -hide from the GDS of make build\n# (Makefile rule build/lef/%.lef). Do not edit: rerun make.' $@

# ------------------------------------------------------------------------------
# Committed views
# ------------------------------------------------------------------------------
# The switch tables, the design record, the schematics and the benches are
# committed; signoff compares them with the ones just built.

views: build
	@for table in $(TABLES); do \
	    cp build/tables/$$table.csv designs/tables/$$table.csv; \
	done
	@for cell in $(CELLS) $(NETWORK) $(DETECTOR); do \
	    cp build/records/$$cell.toml designs/$$cell.record.toml; \
	done
	@for cell in $(CELLS) $(BLOCK) $(DETECTOR); do \
	    cp build/cells/$$cell.spice cells/$$cell.spice; \
	done
	@for bench in $(BENCHES) $(DETECTOR_BENCHES); do \
	    cp build/benches/$$bench.sp benches/$$bench.sp; \
	done
	@mkdir -p views
	cp $(LEFS) $(SYMBOLS) build/views/pi_stage_parasitics.toml build/views/$(BLOCK).va views/

# ------------------------------------------------------------------------------
# Loop benchmark
# ------------------------------------------------------------------------------
# The loop against a coarse grid search on the same stage, with the report
# written to doc/reports/. It reads the committed switch table, because the
# built one depends on every source and would be measured again first.

loop-benchmark: designs/pi_stage.toml designs/tables/nfet_01v8_switch.csv
	$(PYTHON) -m fleck.studies.benchmark $< --table designs/tables/nfet_01v8_switch.csv \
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
	$(PYTHON) -m fleck.studies.mismatch build/mc300 --samples 300 --first 30 --against build/mc30 \
	    --config $(CONFIG) -o doc/reports/mismatch_300.md

# Supply current, offset and conversion of the detector's schematic on 300
# fixed-seed mismatch samples at tt 27 C, with the bias and detect benches,
# against the same samples of the detector before its resizing. The values
# files and the record of that run are kept in doc/reports/ beside the
# report, because the old schematic is not built any more.

DETECTOR_CONFIG = signoff/$(DETECTOR).toml
DETECTOR_MC     = build/mc300_detector
DETECTOR_BEFORE = doc/reports/detector_mismatch_300/before
MC_JOBS        ?= 2

mc300-detector:
	PATH="$(PYTHON_BIN):$$PATH" signoff sim $(DETECTOR_CONFIG) bias --samples 300 -j $(MC_JOBS) \
	    --out $(DETECTOR_MC)/bias
	PATH="$(PYTHON_BIN):$$PATH" signoff sim $(DETECTOR_CONFIG) detect --samples 300 -j $(MC_JOBS) \
	    --out $(DETECTOR_MC)/detect
	$(PYTHON) -m fleck.studies.detector_mismatch --after $(DETECTOR_MC)/bias $(DETECTOR_MC)/detect \
	    --after-record designs/$(DETECTOR).record.toml \
	    --before $(DETECTOR_BEFORE)/bias $(DETECTOR_BEFORE)/detect \
	    --before-record $(DETECTOR_BEFORE)/$(DETECTOR).record.toml \
	    --samples 300 --config $(DETECTOR_CONFIG) -o doc/reports/detector_mismatch_300.md

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

# Each part prints its wall and CPU time (bash's time, children included),
# which the CI budget report reads.
TIMED = TIMEFORMAT="time $@: %R s wall, %U s user, %S s system"; time

test: pytest signoff guard-rings veriloga quasistatic datasheet-check pending

pytest:
	@$(TIMED) $(PYTHON) -m pytest -q tests

signoff: build
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    TIMEFORMAT="time signoff run $$config: %R s wall, %U s user, %S s system"; \
	    time PATH="$(PYTHON_BIN):$$PATH" signoff run $$config || exit 1; \
	done

# A closed p+ tap ring on VSS around every device of each cell, a layout
# check of the project's own that signoff does not make. It reads the layouts
# that signoff has just judged, and builds nothing.
guard-rings:
	@$(TIMED) $(PYTHON) -m fleck.checks.guard_ring $(LAYOUTS)

# The Verilog-A model against the extracted block at tt 27 C, from the sparam
# run of the last signoff run. No difference is over its tolerance, and no
# miss is listed. A miss is listed as --listed-miss "NAME" (such as
# "step 01"), and a listed miss that comes within tolerance fails the compare.
VA_MISSES =

veriloga:
	@$(TIMED) $(PYTHON) -m fleck.views.veriloga compare --model build/views/$(BLOCK).osdi \
	    --extracted $(RUN_DIR)/spec/sparam/tt_27c --runs build/runs/veriloga $(VA_MISSES)

# The rectified current of the detect bench at tt 27 C against the
# quasi-static average of a DC sweep of the input device at the same bias,
# from the detect run of the last signoff run (Fleck architecture, Section 7.4)
quasistatic:
	@$(TIMED) $(PYTHON) -m fleck.detector.quasistatic build/signoff/$(DETECTOR)/spec/detect/tt_27c/run.log \
	    --record designs/$(DETECTOR).record.toml --runs build/runs/quasistatic

# The datasheet from the spec folder of the last signoff run, with S21 and
# S11 plots of the extracted block at tt 27 C. The sign-off's sparam deck
# holds only the band, so the plots come from a deck of the wide sweep of the
# design input, run here with signoff sim. SIGNOFF_RUN names the run of the
# figures. make test holds the committed datasheet to the run that it has
# just made, within 2% on each figure.
SIGNOFF_RUN ?= signoff run $(CONFIG)

$(PLOT_DIR)/sparam.sp: designs/$(BLOCK).toml templates/sparam.sp.j2 $(SOURCES)
	$(PYTHON) -m fleck render-benches $< --plot --out $(PLOT_DIR)

datasheet: $(PLOT_DIR)/sparam.sp
	PATH="$(PYTHON_BIN):$$PATH" signoff sim $(CONFIG) sparam --corner tt_27c --samples 0 -j 1 \
	    -D sparam=$(PLOT_DIR)/sparam.sp --out $(PLOT_DIR)/run
	$(PYTHON) -m fleck.views.datasheet --spec $(RUN_DIR)/spec --config $(CONFIG) \
	    --touchstone $(PLOT_DIR)/run/spec/sparam/tt_27c --design designs/$(BLOCK).toml \
	    --run "The figures come from \`$(SIGNOFF_RUN)\`. The plots come from \`signoff sim $(CONFIG) sparam --corner tt_27c -D sparam=$(PLOT_DIR)/sparam.sp\` of make datasheet, on the deck of the wide sweep. Both ran on the layouts that make build drew into build/gds, and make datasheet ran at commit $$(git describe --always --dirty)." \
	    -o $(DATASHEET)

datasheet-check:
	@$(TIMED) $(PYTHON) -m fleck.views.datasheet --check $(DATASHEET) --spec $(RUN_DIR)/spec --config $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | sed '/^ *$$/d'

clean:
	rm -rf build
