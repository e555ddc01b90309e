# Fleck

Fleck (Fast Lumped-Element Calculator Kit) sizes the passive RF parts of nanowatt wake-up receivers on SKY130 with 1.8 V devices. It turns the sizing equations into SPICE netlists, runs ngspice in batch, and writes the Magic Tcl that draws each layout. The first release delivers a 2.45 GHz two-stage step attenuator (0, 4 and 8 dB) and a subthreshold envelope detector.

## 1 Commands

The project is driven by two make targets.

| Command     | Action |
|-------------|--------|
| `make`      | Writes the switch tables, sizes every block from its design input in designs/, renders its schematic and Magic script, draws the layout into build/gds/, and refreshes the committed tables, design records and schematics |
| `make test` | Runs pytest, runs `signoff run` on each configuration in signoff/, runs the guard ring check, the Verilog-A comparison, the detect bench's second opinion and the datasheet check on what it built, prints the wall and CPU time of each part, and prints the open items of signoff/pending |
| `make datasheet` | Runs the wide sparam sweep of the plots at tt 27 C and writes doc/step_attenuator.md and its plots, with the figures of the last signoff run |
| `make redraw` | Draws the schematics and layouts of the stage and the block into build/ from the committed design record, without sizing |
| `make mc300` | Runs the sparam bench on 300 mismatch samples and on 30 with `signoff sim`, and writes doc/reports/mismatch_300.md |
| `make mc300-detector` | Runs the detector's bias and detect benches on 300 mismatch samples with `signoff sim`, and writes doc/reports/detector_mismatch_300.md, which compares them with the hand model of the design record and with the same samples before the resizing |

`make build` does the first part of `make` without touching the committed files, which is what `make test` uses.

## 2 Sizing flow

A pi stage is sized in four steps, each of which `fleck size` runs from the design input.

1. The switch table (designs/tables/nfet_01v8_switch.csv, written by `python -m fleck.attenuator.switch_table`) gives Ron and Coff per micron of sky130_fd_pr__nfet_01v8 at L = 0.15 um at the nine locked corners, one ngspice process per corner.
2. The width search starts the shunt switch at Ron2 of the stated fraction of the shunt leg at the corner of highest Ron, and picks the narrowest series switch, from the least width of the design input, whose step error over the nine corners, once centred, stays under the width budget. Once the loop has centred the stage, the share of the shunt leg taken by the switch is measured at every corner on the schematic, and a share over the fraction widens the shunt switch and repeats the search.
3. The absorption loop moves Rs and Rp with a bounded Broyden step until the 8 dB step of two cascaded stages is centred between its extreme corners and the input is matched at tt 27 C. Each corner keeps one ngspice process, and its library, for the whole loop.
4. With `--extract`, the stage is drawn, extracted with `signoff extract`, and the loop runs again on the extracted netlist, so that routing is absorbed. A stage whose lengths move is drawn and extracted once more and checked. The share of the shunt leg on the extracted stage holds the contacts and wiring too, and is reported, not held. Ron2 from the switch table is held to the stated fraction of the leg once more with the final Rp, and a shunt switch that takes more is widened and the sizing repeated.

The loop stops with a named error for a value that is not positive, a segment under the minimum length, and eight iterations without convergence. A reflection whose imaginary part alone misses the match cannot be removed by Rs and Rp. The loop then stops once the step is centred and the real part nulled, and says so; on the schematic that is a named error, and on the extracted stage the record reports it as a target of the layout.

The design record holds the chosen values, the closed-form starting values, and a report of each pass with the step errors, return loss of every state and phase spread at every corner.

## 3 Stage, block and benches

In each pi stage the series switch M1 lies across Rs, and each shunt leg is the shunt switch M2 at the RF node in series with Rp to VSS. M1 sits in a p-well over deep n-well whose body is held at VSS through a 10 um xhigh_po resistor, so that its junctions follow the RF node in the 0 dB state. Through-state capacitance of the pi stage (a report in doc/reports/) gives the capacitance of each RF node before and after these choices, and `python -m fleck.attenuator.capacitance` and `python -m fleck.attenuator.stage_report` give the breakdown and the figures of one extracted stage.

The step attenuator (cells/step_attenuator.spice) contains two copies of the sized pi stage in cascade and one control inverter per stage. The design input designs/step_attenuator.toml holds the inverter sizes (L = 0.5 um), the sweeps and the input powers of the benches, and the wide sweep of the datasheet plots. Stage 1 attenuates when B0 is high and stage 2 when B1 is high. Each bit drives the shunt switches of its stage directly and the series switch through its inverter, and all gates are fed through the stage's poly resistors.

`fleck render-block` writes the block's schematic and its Magic script, which reads the stage's GDS, places the two stages one above the other and joins the output bar of stage 1 to the input bar of stage 2 with a met3 strap. The shunt legs of both stages return to the VSS port through a met3 ground plate over the stages' left rings, because a return through the 0.8 um met1 rings cut the 8 dB step by about 0.4 dB (Step attenuator block after extraction, Section 3). A p+ ring surrounds the block.

`fleck render-benches` writes the three benches that signoff runs (benches/).

| Bench  | Analysis | Figures |
|--------|----------|---------|
| sparam | .sp with 50 ohm ports at 2.40, 2.45 and 2.50 GHz in all four states, and two AC runs per state with one port driven at a time | step_error_db, insertion_loss_db, return_loss_db, output_return_loss_db, phase_spread_deg, skrf_delta_db |
| supply | .op in all four states | idd_max_na |
| compression | transients of the 0 dB state at -10, 0, +4, +7, +9 and +10 dBm available | input_p1db_dbm |

The sparam bench sweeps only the band of the detector's input network, and phase_spread_deg is the largest difference of the S21 phase at 2.45 GHz between any two states, taken within -180 to 180 deg. The compression bench takes its small-signal gain at -10 dBm and places the other powers where the gain starts to fall, closely from +7 dBm. It interpolates the 1 dB point linearly between the powers on either side, and prints +10 dBm, the top of its sweep, when the gain does not fall by 1 dB within it, which makes the figure a lower bound. `python -m fleck.studies.crossings step_attenuator --netlist NETLIST` runs the sparam and supply benches on the extracted block at the crossing corners outside the locked table (slow and fast transistors with the opposite passives, and fast at 85 C with VDD = 1.62 V) and writes doc/reports/crossings.md.

Each sparam run writes a Touchstone file of each state (sparam_00.s2p to sparam_11.s2p) in its run folder. The post script `python3 -m fleck.spice.post` reads these files and prints the figures at 2.45 GHz. It also rebuilds each state from the Z-parameters of the AC runs with scikit-rf and prints the largest difference of |S21| and |S11| as skrf_delta_db. The post scripts need Fleck's Python environment first on PATH, which `make test` arranges. A missing or garbled output file fails the bench.

### 3.1 Hand-over views

The views that a chip team takes over are in views/ and doc/. Each is built by `make build` and held in CI.

| View | File | Built by | Held by |
|------|------|----------|---------|
| xschem symbol | views/step_attenuator.sym | `python -m fleck.views.symbol` from the .subckt line of the schematic | signoff's rebuilt check; tests/test_symbol.py netlists views/step_attenuator_tb.sch with xschem |
| LEF abstract | views/step_attenuator.lef | Magic's `lef write -hide` from the block's GDS | signoff's rebuilt and lef checks |
| Verilog-A model | views/step_attenuator.va | `python -m fleck.views.veriloga render` from the design record, the switch table and the parasitics measured on the extracted stage | signoff's rebuilt check; `make veriloga` compiles it with OpenVAF and compares it with the extracted block at tt 27 C |
| Datasheet | doc/step_attenuator.md with its S21 and S11 plots | `make datasheet` from the spec folder of a signoff run, and for the plots from its own sparam run from 0.05 to 3 GHz at tt 27 C | `make datasheet-check` holds its figures to the run of `make test` within 2% |

The testbench views/step_attenuator_tb.sch places the symbol between 50 ohm ports from xschem's own device library. views/xschemrc points xschem at that library and at views/.

## 4 Envelope detector

The detector is sized in three steps, each rebuilt by `make build`.

1. `python -m fleck.detector.gmid` writes the gm/ID tables of sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8 (designs/tables/) over VGS at five lengths and the nine locked corners, one ngspice process per corner, for devices 1 um wide.
2. `python -m fleck.detector.network size` sizes the input network: RT, which terminates RFDET, and the board's L-match (series L from 50 ohm, shunt C at RFDET). RT is the largest value that holds 10 dB of return loss at RFIN through the extracted attenuator in its four states, from the attenuator's sparam bench at the nine corners, over 2.40 to 2.50 GHz, with L and C at nominal and at both ends of their 2% tolerance and with inductor Q 30 and capacitor Q 100. The record is designs/envelope_detector_network.record.toml.
3. `python -m fleck.detector.size size` sizes the detector from designs/envelope_detector.toml. The input device meets its gm/ID target at tt 27 C, read from an .op run of the drawn device because the kit bins its models by width. The output strings give the conversion at ff 85 C with the low resistor corner, the lossy network and the attenuator's 0 dB loss. The rectified current is taken from the branch current and gm/ID of M1 in an .op run of the drawn schematic at ff 85 C, with the coupling divider at that corner, and the network's off-chip C is taken as retuned for the input capacitance of the round. The transfer of that current to OUT (Section 4) takes the output conductance of M1 and MP1 from the same run. The bandwidth is then held by an AC run of the drawn schematic at ss -40 C and ss 85 C, with the loads of the baseband bench. Each string is two long devices of sky130_fd_pr__res_xhigh_po_0p35, each to be drawn as a serpentine of one poly strip, and their length is found from an .op run of the device at two lengths. The pairs, the bias devices and the mirror are then sized for the mismatch spread (Section 4.1). The sizing stops with a named error when the input capacitance that it finds differs by more than 5% from the one that the network was sized for, because the benches' match holds only for that one. `python -m fleck.detector.size render` writes cells/envelope_detector.spice and the detector's benches.

The detector's benches are rendered with its schematic, and each drives RFDET through the board's network from a 50 ohm source.

| Bench | Analysis | Figures |
|-------|----------|---------|
| bias | .op with IBIAS from a supply of its own | idd_na, vout_dc_v, offset_mv |
| baseband | AC current at OUT, which stands for the rectified current | bandwidth_khz |
| detect | OUT held at its quiescent voltage and at its predicted change; transients of the -40 dBm carrier at 0 and 180 degrees, each also at half the step and with reltol ten times tighter | dv_out_mv |
| noise | the detect measurement at its first step and tolerance, then .noise at OUT from 100 Hz to 10 kHz | mds_dbm |

The detect bench holds OUT with a 1 ohm source at its quiescent voltage and averages the holding current over the ninth period of the carrier, with the carrier at 0 and at 180 degrees, whose mean cancels the linear feedthrough of the input device. It runs at a fixed step of a 100th of a period with reltol 1e-4, vntol 1e-9, abstol 1e-13 and chgtol 1e-18, all set in the deck. The average is taken by the trapezoidal rule (`meas tran ... integ`), because ngspice's `meas avg` reads several percent off at these steps. After eight periods the gate's mean still lies a few microvolts below its bias, because RB1 returns the charge that the gate capacitance takes at the carrier's start over about 300 periods, so that offset times gm of the input device is added to the held current. The branch currents depend a little on OUT, which the first hold keeps at rest, so OUT is held a second time at the change that the first hold and the AC resistance of OUT predict, and the figure is where the net holding current with the carrier falls to zero between the two holds. The whole measurement runs again with the step halved and again with reltol ten times tighter, and the post script fails when either moves the figure by more than 2%. The noise bench repeats only the first run. `make quasistatic` compares the rectified current at tt 27 C with the quasi-static average of a DC sweep of the input device at the same bias, within 20%. The detect bench and its comparison with the long transient are described in Detect bench at a fraction of its time points.

`python -m fleck.studies.crossings envelope_detector` runs the bias and detect benches on the schematic at the crossing corners outside the locked table and writes doc/reports/detector_crossings.md.

In the detector, the input device M1 takes RF from RFDET through the MIM capacitor CC. Its replica M2 gives REF. A PMOS mirror feeds both branches with the current that MB2 draws from its diode MPB, and strings of two long poly devices return OUT and REF to PB, the gate of the mirror. The current that the two branches leave over flows into MPB and turns the mirror down, a common-mode loop whose gain of about 2k is set by the ratio k of the branch units to MPB's one unit (3.6 to 3.7 at the corners that Fleck first release plan findings, Section 12 gives). So OUT settles near PB, the supply current is that of MB2, M1 and M2 alone, and of a rectified current drawn at OUT a share of about (1 + k) / (1 + 2k) flows through RO, less what the output conductance of the branch takes, while the rest returns through the mirror and moves PB by its share over gm of MPB. The difference of OUT and REF carries the whole rectified current times RO. Until the resizing of the detector the strings returned to the top of the diode stack that IBIAS feeds. There the current left over raised the stack's current and with it every current of the detector, and the supply current of 300 mismatch samples spread with a sigma of 6.45 nA (Envelope detector on 300 mismatch samples).

The detector has no layout yet, so signoff/envelope_detector.toml holds its rows on the schematic. The rows that need a layout stay on the pending list. The project's own rows bandwidth_mismatch and supply_current_mismatch hold the bandwidth and the supply current on the 30 samples as well. The stretch row sensitivity (at most -45 dBm) is met on the schematic at the nine corners, at worst -46.97 dBm at ff 85 C, in the run of `signoff run signoff/envelope_detector.toml` on the schematic of commit b05bb63. A stretch row gates nothing and is not on the pending list.

### 4.1 Mismatch spread

The sizing holds the offset of OUT against REF and the supply current each within its limit at 5 sigma of a hand model at tt 27 C. Each device's threshold sigma is the kit's constant (3.356 mV um for nfet_01v8 and 5.856 mV um for pfet_01v8) over the root of its gate area and unit count, and for the nfet times the size factor of its model, about 1.05 at the drawn unit of 10.4 by 1 um. Every device carries `mult` equal to its units, so that the schematic draws the spread of its units in parallel as a layout of separate units would. The sensitivities come from an .op run of the drawn schematic at tt 27 C. The offset holds one term for each of M1, M2, MP1 and MP2 (gm times the threshold sigma times RO) and one for each string (its current at rest times RO times its own mismatch, zero at rest). The bias devices and MPB feed both branches alike and drop out of it. The supply current holds MB0, whose shift moves NB under M1, M2 and MB2 together, and MB2, M1 and M2 each on its own. MB1 carries IBIAS, and the PMOS devices only divide the current between the branches. A device short of its bound is widened, the pairs and the mirror for the offset and the nfet devices for the supply current, and the round is sized again. The record names every term, the area of the drawn parts against the area row, and the bounds, and doc/reports/detector_mismatch_300.md compares the hand sigmas with 300 samples.

## 5 Sign-off

The project is signed off by `signoff`, a tool that the project needs and does not ship. `signoff run signoff/step_attenuator.toml` judges the layouts, their extraction, the committed views and the specification rows. The last line that it prints is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending with its reason.

The limits files in signoff/ are the locked specification, copied unchanged from the project's lock with `rsync -rl --exclude pending ../shared/lock/ .`, and are never edited.

### 5.1 Planted faults

Each [[fault]] entry of signoff/step_attenuator.toml plants a patch from tests/faults/ in a copy of the project, and signoff requires the named check to fail in that copy and to pass without it. Each patch says in its first lines that it is a deliberate test bug. The layout and record faults build with `make redraw`, which draws the schematics and layouts of the stage and the block from the committed design record without sizing, so that a planted fault is drawn as it stands and not sized away.

| Fault | Patched file | Must fail |
|-------|--------------|-----------|
| half_series_w | design record: M1 from 32 to 16 fingers | spec:insertion_loss |
| half_series_w_step | the same patch | spec:step_error |
| short_rp_segment | layout script: met1 across one Rp segment | spec:step_error |
| short_rs_layout | block layout script: met1 across the Rs array of the first stage, placed from the stage's Rs instance | lvs |
| short_rs_layout_step | the same patch | spec:step_error |
| swapped_rp_formula | Fleck's shunt leg relation: 1 + t and 1 - t swapped | the sizing test of the 4 dB stage's closed form |
| no_guard_ring | layout script: the stage's guard ring removed | `make guard-rings` |

A fault that is not caught stays in signoff/pending as a listed miss with its measured figure.

`make guard-rings` runs `python -m fleck.checks.guard_ring` on the built layouts of the stage and the block. It is a layout check of the project's own, which signoff does not make. Each transistor gate, poly resistor body and MIM capacitor must lie inside a closed p+ tap ring whose net carries the VSS label of the top cell. `make test` runs it after signoff.

## 6 Requirements

The flow needs Python 3.11 or later with the packages of pyproject.toml, ngspice, Magic, Netgen, KLayout, xschem, OpenVAF, `signoff`, and the sky130A PDK under `$PDK_ROOT`. Models are loaded from `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`. `.ci/run` sets up a fresh Python environment, runs `make build` and calls `make test`, and prints the wall and CPU time of each. CI must end within 60 minutes on a machine of two cores, and CI budget on two cores (doc/reports/ci_budget.md) gives the time of each part against its share.

## 7 Layout of the repository

The folders are listed below.

| Folder     | Contents |
|------------|----------|
| fleck/     | The Python package, divided by block as the second table shows |
| templates/ | Jinja2 templates of netlists, benches and Magic Tcl |
| designs/   | Design inputs, the design records that Fleck writes, and the switch tables (designs/tables/) |
| cells/     | Schematic netlists of each cell, rendered by Fleck |
| benches/   | ngspice benches that signoff runs, rendered by Fleck |
| signoff/   | signoff configurations, the locked limits and the pending list |
| views/     | The hand-over views of the block: xschem symbol and testbench, LEF abstract and Verilog-A model |
| doc/       | The design review table and short reports |
| tests/     | pytest cases, with the project's own inputs in cases/, files copied or cut from sign-off runs in fixtures/ and the patches of the planted faults in faults/ |

The package is divided by block, so that a block's sizing is found in one folder and the simulation plumbing in another. Its packages are listed below.

| Package           | Contents |
|-------------------|----------|
| fleck/            | Design inputs (design.py), records (record.py), the template environment (render.py), errors, the command line (`fleck size`, `fleck render` and the block's renderers), and what several blocks share: the two-port relations (relations.py), resistor picking (resistors.py), the device tables (tables.py), the Touchstone reader (touchstone.py), the readers of numbers and text files (text.py) and the reader of a sign-off run's values file (run_values.py) |
| fleck/spice/      | ngspice runs and kept sessions, corner headers, the layout and extraction run of a rendered cell, and the bench post scripts (`python3 -m fleck.spice.post`) |
| fleck/attenuator/ | Matched-pi relations, switch model and tables, sizing and absorption loop, the stage's and block's views, capacitance breakdown and stage report |
| fleck/detector/   | gm/ID tables, input network, detector sizing, the quasi-static second opinion and the long transient |
| fleck/views/      | xschem symbol, Verilog-A model and datasheet writers |
| fleck/studies/    | Crossings, mismatch statistics and the loop benchmark |
| fleck/checks/     | The guard ring check of the project's own |

A block package imports from itself, from fleck/ and from fleck/spice/. fleck/views/ and fleck/studies/ may import every block package, and no module imports a private name of another package. tests/test_packages.py holds the imports to these rules.

No layout, waveform or extraction output is committed. The tests that need them make them once per pytest session. The capacitance tests read the GDS and the extracted netlist of the stage, which a session fixture asks of make as `make build/gds/pi_stage.gds build/extracted/pi_stage.spice`. After `make build` make has nothing to do, and in a clean tree it sizes and draws the stage first. The tests of the sparam post script and of the Verilog-A comparison read one run of the sparam bench, rendered from templates/sparam.sp.j2 with 60 points from 50 MHz to 3 GHz, on the stand-in cell of tests/cases/sparam/. That cell holds two switched pi sections of ideal switches, resistors and capacitors, so its run needs no kit models, and the tests derive its S-parameters from its element values.
