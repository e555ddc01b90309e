# Through-state capacitance of the pi stage

## 1 Design

In the 0 dB state of a pi stage, the return loss and the phase difference to the attenuating state are set by the capacitance that loads the RF nodes IN and OUT. The absorption loop moves Rs and Rp and cannot cancel it. This report breaks that capacitance down on the extracted stage, records the changes made from the breakdown, and measures one stage and the two-stage block before and after them.

Two changes were made to the stage, and the loop re-centred it afterwards:

1. **Shunt leg order.** Each shunt switch M2 now sits at its RF node, and Rp runs from the switch to VSS. Before, Rp sat at the RF node and loaded it in the 0 dB state with the capacitance of node NA or NB behind it (wiring and the drain of M2). That load vanished in the attenuating state, where M2 grounds the node, so it set most of the phase difference between the states.
2. **Isolated p-well of M1.** The series switch M1 sits in a p-well over deep n-well. Its body is held at VSS through RB, a 0.35 um by 10 um xhigh_po resistor, so that its drain and source junctions follow the RF node instead of loading it. The n-well ring over the deep n-well edge is tied to VSS. Body taps lie on both sides of the diffusion, which holds every finger within the 15 um latch-up distance.

The width search now starts at 160 um (series_width_min_um of the design input). With the junctions of M1 bootstrapped, a narrower switch holds the step spread, but the loop's first choice of 120 um gave one stage 19.89 dB of 0 dB return loss at ss 85 C, under the 20 dB target, because of its on-resistance. The sizing also holds the shunt switch to 10% of the leg once more after the extraction pass, with the final Rp. The first round took 34 fingers for M1 and 8 for M2, and with the final Rp the shunt switch took 10.7% of the leg. The second round widened M2 to 10 fingers (8.4%), and the search then took 32 fingers for M1. The final stage has M1 of 32 fingers of 5 um (160 um), M2 of 10 fingers of 5 um (50 um), Rs of 6 segments of 5.73 by 1.57 um (26.95 ohm) and Rp of 2 segments of 2.85 by 1.67 um (166.7 ohm). The stage area is 2588.8 um2 (2462.4 um2 before).

## 2 Capacitance breakdown

The breakdown was made with `python -m fleck.attenuator.capacitance NETLIST` on the netlist that `signoff extract` wrote for the stage. It gives the shunt capacitance of each RF node in the 0 dB state at tt 27 C and 2.45 GHz, Im(Y11 + Y12) / omega for IN, from two AC runs with the ports driven in turn. Each part is the drop of that figure when the part is removed from a copy of the netlist. The parts need not add up to the whole, because the shunt leg and part of the wiring are reached through series resistance. Each figure is the mean of two runs with OUT held 0.1 mV above and below IN, because the model splits the channel charge of M1 by the sign of that voltage.

The following table gives the breakdown of node IN before (the stage of the first two-stage block) and after the changes. Node OUT differs by less than 4 fF in every part.

| Part | Before (fF) | After (fF) |
|---|---:|---:|
| Wiring to VSS | 24.49 | 17.88 |
| Wiring to the M1 gate (g1) | 0.37 | 0.07 |
| Wiring to the M2 gates | 0.17 | 0.83 |
| Wiring to the shunt node na | -0.04 | 12.76 |
| Wiring to the M1 body (b1) | | 0.18 |
| M1 junctions on the node (drain area and perimeter) | 30.28 | 0.80 |
| Shunt leg (all of it, removed at its element on the node) | 53.35 | 31.42 |
| Whole shunt capacitance | 192.93 | 80.60 |
| M1, every finger removed | 102.64 | 4.67 |
| Rs array | 6.91 | 6.62 |

Before, M1 took about 100 fF of each node, of which the zero-bias gate-edge junction (0.238 fF/um over 160 um, about 38 fF) stays in the model when the drain area is removed. The shunt leg took about 53 fF, including 19.6 fF of wiring from na to VSS, most of it side coupling between the interleaved drain and source strips of M2. After the changes M1 takes under 5 fF and the leg 31 fF. The new wiring from IN to na is the coupling inside the M2 comb, now that one side of it is the RF node.

The hand calculation of tests/test_capacitance.py holds one entry to the kit's area and fringe capacitance: the wiring of VG to VSS over open field. It runs on the stage that `make build` draws and extracts, and on the build of commit bf2fe1b it gave 0.792 fF by hand against 0.879 fF extracted. The na wiring was not used, because side coupling inside the M2 comb, which an area and fringe sum leaves out, makes up a third of it.

## 3 One extracted stage

Each table below comes from `python -m fleck.attenuator.stage_report RECORD --extract signoff/step_attenuator.toml`, which draws the stage from the record, extracts it with `signoff extract`, and runs it between 50 ohm ports at the nine locked corners. The return loss of a state is the worse of S11 and S22. The phase difference is the phase of S21 in the attenuating state less that in the 0 dB state.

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
| tt_27c | 21.97 | 24.59 | 0.561 | 4.018 | 0.05 |
| tt_m40c | 22.48 | 24.73 | 0.503 | 4.108 | 0.01 |
| tt_85c | 21.56 | 24.28 | 0.606 | 3.956 | 0.10 |
| ss_m40c | 21.90 | 22.77 | 0.547 | 4.112 | -0.12 |
| ss_27c | 21.47 | 22.24 | 0.599 | 4.045 | -0.08 |
| ss_85c | 21.08 | 21.66 | 0.645 | 3.993 | -0.02 |
| ff_m40c | 23.06 | 23.27 | 0.466 | 4.129 | 0.18 |
| ff_27c | 22.56 | 23.93 | 0.520 | 4.031 | 0.22 |
| ff_85c | 21.81 | 24.69 | 0.604 | 3.880 | 0.29 |

Both targets of one stage are met at every locked corner: at least 20 dB of return loss in the 0 dB state (21.08 dB at ss 85 C) and at most 2 deg of phase difference (0.29 deg at ff 85 C). The step spreads 0.249 dB over the corners.

## 4 The block

The block figures come from `signoff run signoff/step_attenuator.toml` on the extracted block, before the changes (Step attenuator block after extraction, Section 2) and after them, each run on this machine after `make views`. The following table gives the worst figure of each row.

| Row | Limit | Before | Corner | After | Corner |
|---|---|---|---|---|---|
| step_error | at most 0.5 dB | 0.296 dB | ff -40 C | 0.303 dB | ff -40 C |
| step_error_mismatch | at most 0.5 dB | 0.061 dB | tt 27 C | 0.128 dB | tt 27 C |
| insertion_loss | at most 3 dB (stretch 2 dB) | 1.927 dB | ss 85 C | 1.355 dB | ss 85 C |
| return_loss | at least 10 dB | 11.04 dB | ss 85 C | 15.47 dB | ss 85 C |
| output_return_loss (stretch) | at least 10 dB | 11.09 dB | ss 85 C | 15.53 dB | ss 85 C |
| phase_difference | at most 8 deg | 7.88 deg | ff 85 C | 1.10 deg | ff 85 C |
| static_current | at most 100 nA | 0.0157 nA | ff 85 C | 0.0157 nA | ff 85 C |
| area | at most 20000 um2 | 5830 um2 | | 6095 um2 | |

After the changes the block gave the following figures at each corner.

| Corner | Step error (dB) | 0 dB loss (dB) | Return loss (dB) | Output return loss (dB) | Phase spread (deg) |
|---|---|---|---|---|---|
| tt 27 C | 0.099 | 1.195 | 16.21 | 16.27 | 0.48 |
| tt -40 C | 0.271 | 1.085 | 16.62 | 16.69 | 0.43 |
| tt 85 C | 0.035 | 1.277 | 15.91 | 15.96 | 0.49 |
| ss -40 C | 0.268 | 1.173 | 16.11 | 16.17 | 0.04 |
| ss 27 C | 0.135 | 1.271 | 15.76 | 15.82 | 0.02 |
| ss 85 C | 0.050 | 1.355 | 15.47 | 15.53 | 0.01 |
| ff -40 C | 0.303 | 1.010 | 17.14 | 17.21 | 0.96 |
| ff 27 C | 0.137 | 1.112 | 16.74 | 16.80 | 1.00 |
| ff 85 C | 0.174 | 1.268 | 16.13 | 16.18 | 1.10 |

The return loss gained 4.4 dB, the phase spread fell from 7.9 to 1.1 deg and the 0 dB loss fell by 0.57 dB. The step error rose by 0.007 dB and the mismatch step error by 0.067 dB. The step error now has the least margin of the binding rows.

## 5 The rival cell

The rival cell puts a tracking switch M3, driven by VGB, in series with Rs. It was measured once on the improved extracted stage by `python -m fleck.attenuator.stage_report designs/pi_stage.record.toml --extract signoff/step_attenuator.toml --pair --rival-m3 80 160 240`. That command adds M3 to the extracted netlist of the stage, with 10 fF of estimated wiring on each of its terminals, since M3 is not drawn. It also shortens the Rs segments so that Rs plus Ron3 at tt 27 C equals the record's Rs. A width of 40 um leaves no length for Rs. With `--pair`, two cascaded copies of each netlist run at the nine corners in the loop's deck. The following table compares the cells.

| Cell | Ron3 at tt 27 C (ohm) | One stage: step spread (dB) | One stage: worst 0 dB return loss (dB) | Two stages: 8 dB step spread (dB) | Two stages: centred step error (dB) | Two stages: worst 0 dB loss (dB) | Two stages: worst return loss (dB) | Two stages: phase spread (deg) |
|---|---|---|---|---|---|---|---|---|
| Paper's cell | | 0.249 | 21.08 | 0.471 | 0.236 | 1.294 | 15.74 | 1.05 |
| M3 of 80 um | 9.55 | 0.138 | 17.58 | 0.308 | 0.154 | 1.783 | 12.48 | 1.18 |
| M3 of 160 um | 4.77 | 0.120 | 15.84 | 0.192 | 0.111 | 1.992 | 10.96 | 1.29 |
| M3 of 240 um | 3.18 | 0.190 | 14.31 | 0.342 | 0.171 | 2.274 | 9.65 | 1.51 |

M3 halves the step spread, but it adds 0.49 dB or more to the 0 dB loss of two stages and takes 3.3 dB or more of their return loss. Taken as a fraction of each limit, the worst margin of the paper's cell is the step error, 53% (0.236 dB against 0.5 dB). With M3 of 80 um the step error margin rises to 69%, but the return loss margin falls to 25% (12.48 dB against 10 dB), and that becomes the worst. Wider M3 cut the return loss further (10.96 dB at 160 um, and 9.65 dB at 240 um, which fails the row). M3 therefore does not improve the worst margin of the binding rows, and the block keeps the paper's cell.

## 6 Limits

A review of the change, recorded in Fleck first release plan findings (Section 5.2), found that the p-well to deep n-well junction has no device in the schematic and that Magic's technology file gives it 120 aF/um2, against 0.38 fF/um2 and 0.37 fF/um in the kit's parasitic diode model sky130_fd_pr__model__parasitic__diode_pw2dn. That is 14.8 fF extracted against about 60 fF at tt 27 C. On the intermediate stage of 170 um and 8 shunt fingers, the kit's junction in place of Magic's raised the block's 0 dB loss at ss 85 C by 0.14 dB and lowered one stage's 0 dB return loss at ss 85 C by 0.25 dB. The figures of this report, like those of the signoff run, hold Magic's smaller capacitance. The same review found that the shunt switch took 10.7% of the leg with the final Rp, which the second round of the sizing now prevents (Section 1).

## 7 Not run

The crossing corners, the compression sweep and the 300 mismatch samples were run on the final stage afterwards, and Step attenuator at the crossing corners, Compression of the step attenuator and Step error on 300 mismatch samples record them. The large-signal behaviour of the floating body and of the zero-biased deep n-well junctions was simulated only by the review, on the intermediate stage, and not by a bench of the project. The rival cell was not drawn, and its wiring is an estimate.
