# Fleck

Fleck (Fast Lumped-Element Calculator Kit) sizes the passive RF parts of nanowatt wake-up receivers on SKY130 with 1.8 V devices. It turns the sizing equations into SPICE netlists, runs ngspice in batch, and writes the Magic Tcl that draws each layout. The first release delivers a 2.45 GHz two-stage step attenuator (0, 4 and 8 dB) and a subthreshold envelope detector.

## 1 Commands

The project is driven by two make targets.

| Command     | Action |
|-------------|--------|
| `make`      | Sizes every block from its design input in designs/, renders its schematic and Magic script, draws the layout into build/gds/, and refreshes the committed design records and schematics |
| `make test` | Runs pytest, runs `signoff run` on each configuration in signoff/, and prints the open items of signoff/pending |

`make build` does the first part of `make` without touching the committed files, which is what `make test` uses.

## 2 Sign-off

The project is signed off by `signoff`, a tool that the project needs and does not ship. `signoff run signoff/step_attenuator.toml` judges the layouts, their extraction, the committed views and the specification rows. The last line that it prints is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending with its reason.

The limits files in signoff/ are the locked specification, copied unchanged from the project's lock with `rsync -rl --exclude pending ../shared/lock/ .`, and are never edited.

## 3 Requirements

The flow needs Python 3.11 or later with the packages of pyproject.toml, ngspice, Magic, Netgen, KLayout, `signoff`, and the sky130A PDK under `$PDK_ROOT`. Models are loaded from `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`. `.ci/run` sets up a fresh Python environment and calls `make test`.

## 4 Layout of the repository

The folders are listed below.

| Folder     | Contents |
|------------|----------|
| fleck/     | The Python package: relations, characterisation, sizing, writers |
| templates/ | Jinja2 templates of netlists and Magic Tcl |
| designs/   | Design inputs and the design records that Fleck writes |
| cells/     | Schematic netlists of each cell, rendered by Fleck |
| signoff/   | signoff configurations, the locked limits and the pending list |
| doc/       | The design review table and short reports |
| tests/     | pytest cases; cases/ holds own inputs, fixtures/ outside files, faults/ patches |
