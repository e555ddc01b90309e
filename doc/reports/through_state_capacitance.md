# Through-state capacitance of the pi stage

## 1 Design

In the 0 dB state of a pi stage, the return loss and the phase difference to the attenuating state are set by the capacitance that loads the RF nodes IN and OUT. The absorption loop moves Rs and Rp and cannot cancel it. This report breaks that capacitance down on the extracted stage, records the changes made from the breakdown, and measures one stage and the two-stage block before and after them.

Two changes were made to the stage, and the loop re-centred it afterwards:

1. **Shunt leg order.** Each shunt switch M2 now sits at its RF node, and Rp runs from the switch to VSS. Before, Rp sat at the RF node and loaded it in the 0 dB state with the capacitance of node NA or NB behind it (wiring and the drain of M2). That load vanished in the attenuating state, where M2 grounds the node, so it set most of the phase difference between the states.
2. **Isolated p-well of M1.** The series switch M1 sits in a p-well over deep n-well. Its body is held at VSS through RB, a 0.35 um by 10 um xhigh_po resistor, so that its drain and source junctions follow the RF node instead of loading it. The n-well ring over the deep n-well edge is tied to VSS. Body taps lie on both sides of the diffusion, which holds every finger within the 15 um latch-up distance.

The width search now starts at 160 um (series_width_min_um of the design input). With the junctions of M1 bootstrapped, a narrower switch holds the step spread, but the loop's first choice of 120 um gave one stage 19.89 dB of 0 dB return loss at ss 85 C, under the 20 dB target, because of its on-resistance. The final stage has M1 of 34 fingers of 5 um (170 um), M2 of 8 fingers of 5 um, Rs of 6 segments of 5.73 by 1.55 um (26.76 ohm) and Rp of 2 segments of 2.85 by 1.55 um (159.9 ohm). The stage area is 2619.1 um2 (2462.4 um2 before).

## 2 Capacitance breakdown

The breakdown was made with `python -m fleck.capacitance NETLIST` on the netlist that `signoff extract` wrote for the stage. It gives the shunt capacitance of each RF node in the 0 dB state at tt 27 C and 2.45 GHz, Im(Y11 + Y12) / omega for IN, from two AC runs with the ports driven in turn. Each part is the drop of that figure when the part is removed from a copy of the netlist. The parts need not add up to the whole, because the shunt leg and part of the wiring are reached through series resistance. Each figure is the mean of two runs with OUT held 0.1 mV above and below IN, because the model splits the channel charge of M1 by the sign of that voltage.

The following table gives the breakdown of node IN before (the stage of the first two-stage block) and after the changes. Node OUT differs by less than 4 fF in every part.

| Part | Before (fF) | After (fF) |
|---|---:|---:|
| Wiring to VSS | 24.49 | 18.16 |
| Wiring to the M1 gate (g1) | 0.37 | 0.07 |
| Wiring to the M2 gates | 0.17 | 0.68 |
| Wiring to the shunt node na | -0.04 | 10.32 |
| Wiring to the M1 body (b1) | | 0.18 |
| M1 junctions on the node (drain area and perimeter) | 30.28 | 0.83 |
| Shunt leg (all of it, removed at its element on the node) | 53.35 | 25.12 |
| Whole shunt capacitance | 192.93 | 72.89 |
| M1, every finger removed | 102.64 | 5.85 |
| Rs array | 6.91 | 6.59 |

Before, M1 took about 100 fF of each node, of which the zero-bias gate-edge junction (0.238 fF/um over 160 um, about 38 fF) stays in the model when the drain area is removed. The shunt leg took about 53 fF, including 19.6 fF of wiring from na to VSS, most of it side coupling between the interleaved drain and source strips of M2. After the changes M1 takes under 6 fF and the leg 25 fF. The new wiring from IN to na is the coupling inside the M2 comb, now that one side of it is the RF node.

The hand calculation of tests/test_capacitance.py holds one entry to the kit's area and fringe capacitance: the wiring of VG to VSS over open field, 0.792 fF by hand against 0.883 fF extracted. The na wiring was not used, because side coupling inside the M2 comb, which an area and fringe sum leaves out, makes up a third of it.

## 3 One extracted stage

Each table below comes from `python -m fleck.stage_report RECORD --extract signoff/step_attenuator.toml`, which draws the stage from the record, extracts it with `signoff extract`, and runs it between 50 ohm ports at the nine locked corners. The return loss of a state is the worse of S11 and S22. The phase difference is the phase of S21 in the attenuating state less that in the 0 dB state.

Before, the stage of the first two-stage block (record of 6e8555d) gave the following figures.

| Corner | 0 dB return loss (dB) | 4 dB return loss (dB) | 0 dB loss (dB) | Step (dB) | Phase difference (deg) |
|---|---|---|---|---|---|
| tt_27c | 16.83 | 22.94 | 0.736 | 4.044 | 3.67 |
| tt_m40c | 17.00 | 23.12 | 0.667 | 4.145 | 3.55 |
| tt_85c | 16.67 | 22.32 | 0.790 | 3.976 | 3.49 |
| ss_m40c | 16.42 | 21.30 | 0.750 | 4.114 | 3.58 |
| ss_27c | 16.27 | 20.75 | 0.814 | 4.038 | 3.57 |
| ss_85c | 16.13 | 20.36 | 0.870 | 3.973 | 3.84 |
| ff_m40c | 17.69 | 22.36 | 0.592 | 4.202 | 3.52 |
| ff_27c | 17.51 | 22.72 | 0.654 | 4.095 | 3.49 |
| ff_85c | 17.27 | 23.09 | 0.748 | 3.929 | 3.73 |

With the shunt legs reordered and the same values, the phase difference fell to 0.27 to 0.98 deg, while the 0 dB return loss rose only to 16.51 to 18.35 dB (16.51 dB at ss 85 C). Adding the isolated p-well, again with the same values, gave 21.01 to 23.01 dB of 0 dB return loss, 21.28 dB or more in the 4 dB state, -0.05 to 0.37 deg of phase difference and 0.470 to 0.651 dB of 0 dB loss.

After the loop re-centred the stage (the committed record), the figures are as follows.

| Corner | 0 dB return loss (dB) | 4 dB return loss (dB) | 0 dB loss (dB) | Step (dB) | Phase difference (deg) |
|---|---|---|---|---|---|
| tt_27c | 22.61 | 25.54 | 0.534 | 4.028 | 0.22 |
| tt_m40c | 23.15 | 25.64 | 0.477 | 4.124 | 0.18 |
| tt_85c | 22.19 | 25.24 | 0.576 | 3.961 | 0.30 |
| ss_m40c | 22.57 | 23.62 | 0.519 | 4.128 | 0.12 |
| ss_27c | 22.11 | 23.02 | 0.569 | 4.057 | 0.17 |
| ss_85c | 21.71 | 22.36 | 0.612 | 4.001 | 0.24 |
| ff_m40c | 23.73 | 23.62 | 0.443 | 4.141 | 0.28 |
| ff_27c | 23.21 | 24.43 | 0.495 | 4.035 | 0.32 |
| ff_85c | 22.40 | 25.48 | 0.576 | 3.871 | 0.42 |

Both targets of one stage are met at every locked corner: at least 20 dB of return loss in the 0 dB state (21.71 dB at ss 85 C) and at most 2 deg of phase difference (0.42 deg at ff 85 C). The step spreads 0.270 dB over the corners.

## 4 The block

The block figures come from `signoff run signoff/step_attenuator.toml` on the extracted block, before the changes (Step attenuator block after extraction, Section 2) and after them, each run on this machine after `make views`. The following table gives the worst figure of each row.

| Row | Limit | Before | Corner | After | Corner |
|---|---|---|---|---|---|
| step_error | at most 0.5 dB | 0.296 dB | ff -40 C | 0.321 dB | ff -40 C |
| step_error_mismatch | at most 0.5 dB | 0.061 dB | tt 27 C | 0.143 dB | tt 27 C |
| insertion_loss | at most 3 dB (stretch 2 dB) | 1.927 dB | ss 85 C | 1.284 dB | ss 85 C |
| return_loss | at least 10 dB | 11.04 dB | ss 85 C | 16.00 dB | ss 85 C |
| output_return_loss (stretch) | at least 10 dB | 11.09 dB | ss 85 C | 16.06 dB | ss 85 C |
| phase_difference | at most 8 deg | 7.88 deg | ff 85 C | 1.27 deg | ff 85 C |
| static_current | at most 100 nA | 0.0157 nA | ff 85 C | 0.0157 nA | ff 85 C |
| area | at most 20000 um2 | 5830 um2 | | 6158.6 um2 | |

After the changes the block gave the following figures at each corner.

| Corner | Step error (dB) | 0 dB loss (dB) | Return loss (dB) | Output return loss (dB) | Phase spread (deg) |
|---|---|---|---|---|---|
| tt 27 C | 0.106 | 1.134 | 16.77 | 16.83 | 0.81 |
| tt -40 C| 0.295 | 1.028 | 17.22 | 17.28 | 0.75 |
| tt 85 C | 0.036 | 1.212 | 16.44 | 16.50 | 0.83 |
| ss -40 C| 0.291 | 1.110 | 16.70 | 16.76 | 0.42 |
| ss 27 C | 0.147 | 1.204 | 16.32 | 16.38 | 0.46 |
| ss 85 C | 0.053 | 1.284 | 16.00 | 16.06 | 0.49 |
| ff -40 C| 0.321 | 0.960 | 17.74 | 17.80 | 1.12 |
| ff 27 C | 0.139 | 1.058 | 17.30 | 17.36 | 1.17 |
| ff 85 C | 0.197 | 1.208 | 16.64 | 16.69 | 1.27 |

The return loss gained 5 dB and the phase spread fell from 7.9 to 1.3 deg. The step error rose by 0.025 dB and the mismatch step error by 0.08 dB. The step error now has the least margin of the binding rows.

## 5 The rival cell

The rival cell puts a tracking switch M3, driven by VGB, in series with Rs. It was measured once on the improved extracted stage by `python -m fleck.stage_report designs/pi_stage.record.toml --extract signoff/step_attenuator.toml --rival-m3 80 160 240`, and the two-stage figures by the same command with `--rival-m3 80 160 --pair`. That command adds M3 to the extracted netlist of the stage, with 10 fF of estimated wiring on each of its terminals, since M3 is not drawn. It also shortens the Rs segments so that Rs plus Ron3 at tt 27 C equals the record's Rs. A width of 40 um left no length for Rs. With `--pair`, two cascaded copies of each netlist run at the nine corners in the loop's deck. The following table compares the cells.

| Cell | Ron3 at tt 27 C (ohm) | One stage: step spread (dB) | One stage: worst 0 dB return loss (dB) | Two stages: 8 dB step spread (dB) | Two stages: centred step error (dB) | Two stages: worst 0 dB loss (dB) | Two stages: worst return loss (dB) | Two stages: phase spread (deg) |
|---|---|---|---|---|---|---|---|---|
| Paper's cell | | 0.270 | 21.71 | 0.518 | 0.259 | 1.222 | 16.33 | 1.36 |
| M3 of 80 um | 9.55 | 0.126 | 18.05 | 0.275 | 0.138 | 1.658 | 13.01 | 1.30 |
| M3 of 160 um | 4.77 | 0.136 | 16.32 | 0.217 | 0.116 | 1.874 | 11.27 | 1.40 |
| M3 of 240 um | 3.18 | 0.202 | 14.75 | | | | | |

M3 halves the step spread, but it adds 0.44 dB or more to the 0 dB loss and takes 3.3 dB or more of the return loss. Taken as a fraction of each limit, the worst margin of the paper's cell is the step error, 48% (0.259 dB against 0.5 dB). With M3 of 80 um the step error margin rises to 72%, but the return loss margin falls to 30% (13.0 dB against 10 dB), and that becomes the worst. M3 therefore does not improve the worst margin of the binding rows, and the block keeps the paper's cell.

## 6 Not run

The crossing corners, the compression sweep and the mismatch runs beyond the 30 samples of signoff were not run on the changed stage. The large-signal behaviour of the floating body and of the zero-biased deep n-well junctions was not simulated here. The rival cell was not drawn, and its wiring is an estimate.
