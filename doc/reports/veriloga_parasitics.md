# Parasitics of the Verilog-A model at 2.45 GHz

## 1 Design

The Verilog-A model of the step attenuator (views/step_attenuator.va) holds two pi stages in cascade. Each stage carries the sized values of the design record (Rs, Rp, Ron1, Ron2, Coff1 and Coff2) and the parasitics of the extracted pi_stage at tt 27 C, which `python -m fleck.views.veriloga characterise` writes to views/pi_stage_parasitics.toml. The resistive parasitics are rswitch in series with M1, rarray in series with Rs, and rleg_in and rleg_out in series with Rp in the legs at IN and OUT. The node capacitances of both states and the series capacitance across the off M1 complete the model.

The capacitances were already taken from the Y parameters of the extracted stage at 2.45 GHz, while the resistances came from a DC deck. The resistances now come from the same Y parameters. The topology of the model and its parameters are unchanged.

## 2 Method

The stage is run in an AC analysis at 2.45 GHz in each state. Copy a of the stage drives IN and copy b drives OUT, so that the port currents give the columns of Y. The pi of the model has the arm Y11 + Y12 at IN, the arm Y22 + Y12 at OUT and the series arm -Y12. Each deck holds both ports 0.1 mV above or below VSS, and Y is the mean of the two decks. The deck prints Y with twelve digits, because a leg arm is the difference of two entries about eight times larger. The following table gives each figure and the arm that it is taken from.

| Figure | State | Taken as |
|---|---|---|
| through_ohm | 0 dB | 1 / Re(-Y12) |
| series_off_ohm | attenuating | 1 / Re(-Y12) |
| leg_in_ohm | attenuating | 1 / Re(Y11 + Y12) |
| leg_out_ohm | attenuating | 1 / Re(Y22 + Y12) |
| node_att_in_ff | attenuating | Im(Y11 + Y12) / omega |
| node_att_out_ff | attenuating | Im(Y22 + Y12) / omega |
| series_att_ff | attenuating | Im(-Y12) / omega |

The extras are derived as before. rswitch is the M1 branch of the two series resistances less Ron1, rarray is series_off_ohm less Rs, and each rleg is its leg less Ron2 and Rp. The off M1 adds about 1e-5 S to Re(-Y12) in the attenuating state, which reads the Rs path 0.008 ohm low. A conductance that is not positive and finite, or a missing or unparsed line of the deck, stops the characterisation. The DC deck that gave the resistances before was run beside the Y deck at commit 4ed9c2b, which gave the DC column of Section 3. It was then removed, because the model reads none of its figures, and the characterisation now reads its netlist from `make build/extracted/pi_stage.spice` instead of extracting the stage itself.

## 3 Figures

The following table gives the resistances of the extracted stage and the extras over the lumped values of the record (Rs 26.9476 ohm, Rp 166.72 ohm, Ron1 4.77388 ohm and Ron2 15.2764 ohm).

| Figure | DC (ohm) | 2.45 GHz (ohm) |
|---|---:|---:|
| through_ohm, 0 dB state | 6.14887 | 6.14918 |
| series_off_ohm | 27.9098 | 27.9133 |
| leg_in_ohm | 203.288 | 198.389 |
| leg_out_ohm | 202.033 | 197.148 |
| rswitch | 3.11244 | 3.11268 |
| rarray | 0.9622 | 0.965651 |
| rleg_in | 21.2916 | 16.3923 |
| rleg_out | 20.0366 | 15.1521 |

The series figures agree within 0.004 ohm. Each leg reads 4.9 ohm less at 2.45 GHz than at DC. The capacitances are unchanged apart from cseries_att, which moves from 10.3968 to 10.3961 fF because the Rs path is no longer taken from the DC deck.

## 4 Cause of the lower leg resistance

The attenuating-state deck was also run on copies of the extracted netlist with one group of elements changed in each. The copies and their script are not committed. The following table gives the IN leg, 1 / Re(Y11 + Y12), of each copy at 1 MHz and at 2.45 GHz.

| Copy of the extracted stage | 1 MHz (ohm) | 2.45 GHz (ohm) |
|---|---:|---:|
| As extracted | 203.29 | 198.39 |
| Every extracted capacitor removed | 203.29 | 198.41 |
| Rp segments as plain 333.44 ohm resistors, without the poly capacitance of the kit model | 203.29 | 198.40 |
| Gate resistors of M1 and M2 and body resistor of M1 at 1 Tohm | 203.29 | 200.19 |
| Gate resistors of M1 and M2 shorted | 203.29 | 187.65 |
| Every extracted wiring resistor shorted | 181.88 | 180.09 |

Neither the extracted wiring capacitance nor the poly capacitance of Rp moves the leg. Opening the gate and body resistors recovers 1.8 ohm of the 4.9 ohm, and shorting the wiring resistance leaves a drop of 1.8 ohm. The legs therefore conduct more at 2.45 GHz because the device capacitance of M1 and M2 at each node is reached through the contact and wiring resistance of the extraction and through the gate and body resistors. A DC deck cannot see either path.

## 5 Comparison with the extracted block

`python -m fleck.views.veriloga compare` runs the compiled model in the four states and compares it at 2.45 GHz with the sparam run of the extracted block at tt 27 C. The tolerances are 0.10 dB on each step, 0.15 dB on the 0 dB loss and 3 deg on each phase. The following table gives the figures of the model of bf2fe1b (DC resistances) and of the model of this change against the same extracted run.

| Figure | Extracted block | Model before | Difference | Model after | Difference |
|---|---:|---:|---:|---:|---:|
| Step 01 (dB) | 4.0988 | 3.9888 | -0.1100 | 4.0444 | -0.0544 |
| Step 10 (dB) | 4.0634 | 3.9889 | -0.0744 | 4.0445 | -0.0188 |
| Step 11 (dB) | 8.0958 | 7.9594 | -0.1364 | 8.0671 | -0.0286 |
| 0 dB loss (dB) | 1.1950 | 1.1212 | -0.0738 | 1.1201 | -0.0748 |
| Worst phase (deg) | | | -0.054 (state 10) | | +0.051 (state 11) |

Every difference is now within its tolerance, and steps 01 and 11 are no longer listed misses of `make veriloga`. A compare that still lists them fails, as the listed misses come within tolerance.

The remaining differences come mostly from the block. The Y matrices of the two states were turned into ABCD matrices and cascaded, which gives two extracted stages in series without the wiring between them. The following table compares that cascade with the model and with the extracted block.

| Figure | Model after | Two stages in cascade | Extracted block |
|---|---:|---:|---:|
| 0 dB loss (dB) | 1.1201 | 1.1323 | 1.1950 |
| Step 01 (dB) | 4.0444 | 4.0387 | 4.0988 |
| Step 10 (dB) | 4.0445 | 4.0388 | 4.0634 |
| Step 11 (dB) | 8.0671 | 8.0561 | 8.0958 |

The model is within 0.013 dB of the cascade on each figure. Its 0 dB loss is the lower because the node of the extracted stage conducts 5.8e-5 S in the 0 dB state, against 4.5e-5 S in the model, whose node capacitance is lossless. The block has 0.063 dB more 0 dB loss than the cascade, and its steps are 0.025 to 0.060 dB larger, with step 01 0.035 dB above step 10. The model cannot follow this, because both of its stages are the one characterised stage. Step 01 keeps 0.046 dB of its tolerance.

## 6 Runs

The figures of Sections 3 and 5 were made at commit 4ed9c2b with the commands below, run from the repository with the project's virtual environment. The model before was built by the same make build at bf2fe1b and compared with the extracted run of step 2.

1. `make build PYTHON=$PWD/build/venv/bin/python`, then `make views PYTHON=$PWD/build/venv/bin/python`, which changed only views/pi_stage_parasitics.toml and views/step_attenuator.va.
2. `PATH=$PWD/build/venv/bin:$PATH signoff sim signoff/step_attenuator.toml sparam --corner tt_27c --samples 0 -j 1 --out build/va_sparam`.
3. `build/venv/bin/python -m fleck.views.veriloga compare --model build/views/step_attenuator.osdi --extracted build/va_sparam/spec/sparam/tt_27c --runs build/runs/veriloga`, and the same with `--model` of the model before and `--listed-miss "step 01" --listed-miss "step 11"`.
4. `make veriloga RUN_DIR=build/va_sparam PYTHON=$PWD/build/venv/bin/python`, which passed with no listed miss.
5. `build/venv/bin/python -m pytest -q tests/test_veriloga.py`, which passed 190 tests.

The cascade of Section 5 was computed by a short script, not committed, from the Y matrices printed in build/runs/veriloga_char/band and the Touchstone files of step 2. The copies of Section 4 were run with the same deck from a script that is not committed either.

## 7 Not run

`signoff run`, `make test` and the rest of the pytest suite were not run for this change. The model was compared at tt 27 C only, which is the one corner that `make veriloga` covers.
