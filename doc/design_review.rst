.. ==============================================================================
.. design_review.rst    Findings of the first release plan review
.. ==============================================================================

=================================
Fleck first release plan findings
=================================

1 Design
========

Fleck sizes the passive RF parts of a nanowatt wake-up receiver on SKY130 with 1.8 V devices. Its first
release plan (Fleck architecture, Section 1) contains two blocks. The step attenuator works at
2.45 GHz and is two identical 4 dB MOS-switched pi stages in cascade, which give the 0, 4 and 8 dB states.
The envelope detector is a pseudo-differential common-source square-law detector in weak inversion, sized
by gm/ID from a 10 nA bias.

Design review of the first release plan records the faults of this plan in three rounds. The table below
holds the eleven of the first round, Section 4 the three cases that opened the second, and Section 5 the
third round with the review of the later change of the pi stage. Sections 6 to 12 hold the later rounds
and reviews, the last of them the held-out draws of the detector's mismatch and the review of the detector's
changed output return. Each fault is
shown with a worked case from small ngspice runs on the combined SKY130 library or from lumped ABCD models.
The plan was changed for each finding, and no limit of the specification was revised.

2 Coverage at this stage
========================

At this stage the step attenuator exists with its hand-over views. Its 4 dB pi stage is sized by the
resistor picker, the closed-form relations, the switch tables of the nine corners and the absorption loop.
The block holds two copies of the stage and their control inverters, and its sparam, supply and compression
benches run every attenuator row of the specification at the nine corners on the netlist that Magic
extracts. Its planted faults run in every signoff run. The envelope detector is sized, and its bias,
baseband, detect and noise benches run every detector row on its schematic, but it has no layout yet. A
finding is covered by a named pytest case or by a signoff run. Where the covering part is not built yet, the table says
"not yet covered" and names the missing part. The pending list keeps these parts open until they are
built (Fleck architecture, Section 7.1).

3 Findings
==========

The following table lists the findings. The number and title follow the sections of Design review of the
first release plan, and the section cited under the fix is a section of Fleck architecture.

.. list-table::
   :header-rows: 1
   :widths: 14 7 30 27 22

   * - Finding
     - Severity
     - Failing case
     - Fix adopted in the plan
     - Covered by
   * - 1 Step error misses 0.5 dB at the fast corners
     - High
     - With W1 = 80 um, Ron2 a quarter of the shunt leg and the stage centred at tt 27 C, the 8 dB step is
       7.35 dB at ff 85 C and 8.63 dB at ff -40 C. Ron1 at 80 um runs from 6.6 ohm (ff -40 C) to
       12.3 ohm (ff 85 C), and Ron2 contributes more than Ron1.
     - W1 (about 160 um) and Ron2 (at most 10% of the shunt leg) are sized for the step spread over the
       nine corners, and the step is centred between its extreme corners (Sections 3.4 and 9).
     - Covered. The width search of the sizing flow picks the narrowest series switch whose centred
       step error over the nine corners stays under 0.3 dB, holds the measured share of the shunt leg below Rp
       to 10% at every corner of the schematic, and the loop centres the 8 dB step of two cascaded stages
       between its extreme corners. tests/test_loop.py::test_schematic_loop_converges runs it on the 2, 4
       and 6 dB stages, and tests/test_sizing.py::test_committed_record_holds_its_rules holds the committed
       record to the same rules. The step_error row runs on the extracted block at the nine corners in
       every signoff run; the run of CI at commit 1263c18 gave 0.303 dB at ff -40 C. The
       half_series_w_step fault shows that the row sees a series switch of half the width (0.673 dB).
   * - 2 No detector output resistance meets conversion and offset
     - High
     - Offset and conversion are both a current times the output resistance, so their ratio is set by
       matching. Pairs of 1 um2 give 7.7% sigma of branch mismatch and offsets near 180 mV against the
       50 mV limit. The ro of the devices alone (about 500 Mohm) fails the 10 kHz bandwidth.
     - A drawn element sets the output resistance between 40 and 159 Mohm. The pairs are sized for about
       3% sigma, or REF is built by offset cancellation (Section 5).
     - Partly covered. fleck.detector.size sizes the output string from the conversion at ff 85 C (two
       devices of 1490 um, 22.0 Mohm at tt 27 C) and the pairs from the hand model of the offset at
       5 sigma (Section 11). On the schematic the offset_mismatch row gives 19.8 mV in the worst of 30
       samples, the bandwidth row 67.6 kHz at ss 85 C and the conversion_mismatch row 5.37 mV (signoff run
       on the schematic of commit b05bb63). The rows after extraction wait for the detector layout.
   * - 3 Detector gm/ID target cannot hold at 85 C
     - Medium
     - At 85 C no device with L of 0.5 um or more exceeds a gm/ID of about 22.5. At L = 0.15 um, DIBL
       makes each branch carry 18 nA, which breaks the 40 nA supply_current row.
     - The gm/ID target is stated at tt 27 C, the conversion is sized with the 85 C value, and mirrors keep
       L at 0.5 um or more (Section 5).
     - Covered on the schematic. The gm/ID tables of fleck.detector.gmid hold both devices at five lengths and the
       nine corners, and tests/test_gmid.py compares one point with an .op run. The sizing reads gm/ID of
       the drawn devices from an .op run, since the tables hold 1 um wide devices and the kit bins its
       models by width: M1 gives 26.5 at tt 27 C and 22.3 at ff 85 C, and the conversion is sized with the
       latter. Every device has L of 1 um or more, and the supply_current row gives 34.8 nA at ff 85 C on
       the schematic.
   * - 4 The 0 dB loss relation was off by a factor of two
     - Medium
     - The plan used 20 log(1 + R/Z0) for a series resistor between 50 ohm ports. A 7.05 ohm resistor then
       gives 1.15 dB instead of 0.59 dB, and a stage pre-sized this way gave a first 8 dB step of 9.2 dB.
     - The relation is 20 log(1 + R/(2 Z0)) (Section 3.1).
     - tests/test_relations.py::test_through_loss_matches_abcd_of_series_resistor, which holds the relation
       to the ABCD S21 of a 7.05 ohm series resistor (0.59 dB).
   * - 5 Resistor heads were counted twice, and Rp cannot be a series string
     - Medium
     - The model has one head per segment. The old rule cut a 166 ohm Rs segment to l = 0.80 um, which is
       118 ohm. Two 5.73 um heads alone are 145.6 ohm, so a series Rp near 200 ohm cannot be built, and
       narrower widths have larger heads.
     - The picker uses the single-head formula, Rp is made of parallel narrower segments, and a segment
       under the 0.5 um minimum length is a named error (Section 3.3).
     - Three cases in tests/test_resistors.py. test_segments_match_op_run holds the picker to an ngspice
       .op run of one 5.73 um by 0.8 um segment (about 118 ohm). test_shunt_segment_just_under_minimum_fails
       and test_shunt_arm_limits cover the other two rules.
       tests/test_loop.py::test_segment_at_minimum_passes_and_just_under_fails holds the loop to the same
       minimum.
   * - 6 A secant on the unsigned step error diverges
     - Medium
     - Two iterates that straddle the target (0.10 dB and 0.08 dB at Rp -5% and +6%) sent the next Rp to
       -2.8 ohm, and equal errors divide by zero.
     - The loop solves signed errors with a bounded Broyden step on Rs and Rp, and a non-positive value is
       a named error (Section 3.4).
     - tests/test_loop.py: test_straddling_iterates_converge_with_positive_values,
       test_equal_errors_on_two_iterates_do_not_divide_by_zero,
       test_wrong_sign_slope_is_bounded_and_stays_positive, test_non_positive_start_fails and
       test_impossible_match_fails_with_its_figures, on nine lumped corners.
   * - 7 The swapped Rp relation cannot fail the step row
     - Medium
     - With 1+t and 1-t swapped, Rp + Ron2 starts at 12.9 ohm. The loop either pulls it back to about
       194 ohm, so that the step row passes, or stops with an error, and a failed fault build counts as no
       catch.
     - The fault is a command fault on the sizing test, which holds Rs and Rp + Ron2 of the 4 dB stage to
       23.85 ohm and 220.97 ohm (Section 7.6).
     - Covered. tests/test_sizing.py::test_closed_form_of_the_four_db_stage holds Rs and Rp + Ron2
       of the 4 dB stage to 23.85 ohm and 220.97 ohm and prints what it found. The swapped_rp_formula
       fault entry plants the swap against this test, which then prints Rp + Ron2 = 11.31 ohm; signoff's
       faults check runs it in every signoff run.
   * - 8 Wildcard pending rows hide regressions
     - Medium
     - A row such as envelope_detector:spec:* stays legal for the whole first release, because the area
       row cannot be met without a layout, and it also covers each schematic item. A met row that is later
       missed then shows as open rather than failed.
     - The starting pending list names each specification row and its schematic item. Wildcards remain
       only for per-rule items (drc, lvs, pex, lef, rebuilt, faults) until the failing items are known by
       name. A pending row under which nothing fails is an error. The list is not locked, so that it can
       take the listed miss of a fault added later (Section 7.1).
     - Every signoff run in CI. The starting pending list names each row and its schematic item, the
       project's pending list is narrowed by name, and the signoff command fails a pending row under
       which nothing fails.
   * - 9 RF routing resistance was underestimated four to eleven times
     - Medium
     - A 2 um line over 90 um is 5.6 ohm on met2 (0.125 ohm/sq) or 2.1 ohm on met3 (0.047 ohm/sq), before
       via cuts of 3.4 to 4.5 ohm each. With 2.8 ohm per stage in the series arm, the tt loss rose from
       1.15 dB to 1.57 dB.
     - The RF path is about 9 um of met3 with via arrays of ten cuts or more, routing is part of the loss
       budget, and the final pass of the loop runs on the extracted stage (Sections 3.4 and 4).
     - Covered. The pi stage layout carries the RF path on met3 about 9 um wide with via arrays of
       at least ten cuts, and the signoff command extracts the stage with R and C (pex). The extraction
       pass of the loop runs the loop again on the netlist that Magic extracts, in every make build, and
       the design record reports its figures. The insertion_loss row runs on the extracted block in every
       signoff run; the run of CI at commit 1263c18 gave 1.355 dB at ss 85 C. The ground return of the
       shunt legs is part of the same budget. Through the met1 rings it moved the 8 dB step by about
       0.4 dB, and the block now returns it through met3 (Step attenuator block after extraction,
       Section 3).
   * - 10 Mismatch samples ran at the cold typical corner
     - Medium
     - The samples of a row run at the first typical corner of the locked list, which was tt -40 C. There
       the step error was already 0.48 dB before mismatch.
     - The locked corner list starts with tt 27 C (Sections 7.7 and 9).
     - Covered. The signoff configuration includes the locked limits, whose corner list starts with
       tt 27 C, and the step_error_mismatch row runs its 30 samples there in every signoff run. The run
       of CI at commit 1263c18 names tt_27c for its worst sample (0.128 dB).
   * - 11 A fault aimed at a failing row cannot be caught
     - None stated
     - The signoff command refuses a fault whose item already fails on the clean design.
     - Each [[fault]] entry is added with the part that it tests, once the clean design meets that row. A
       fault that cannot yet be judged stays on the pending list (Section 7.6).
     - Covered for the step attenuator. Its seven [[fault]] entries were added once the clean block met
       every row that they are aimed at, and signoff's faults check runs them in every signoff run. One is
       not caught and stays on the pending list with its figure: half_series_w, which leaves the worst
       insertion loss at 1.960 dB under the 3 dB row. The short across Rs is drawn in the block's top cell
       over the first stage only, so that the ports stay apart, the layout extracts and both short_rs_layout
       entries can be judged. In the clean-clone CI run at commit 3bcad16, lvs caught short_rs_layout (the
       middle net of the schematic has no match) and the step row caught short_rs_layout_step (2.199 dB at
       ss 85 C, every corner from 1.695 dB up). The detector has no [[fault]] entry yet. Its first, rt_open, comes with the
       detector layout that it guards, and unbuilt:layout:envelope_detector holds that layout open.

4 Cases of the second review
============================

The second round of Design review of the first release plan opens with three cases that were raised against
the plan (findings 12 to 14). The plan was changed for each. The first two cases were run again as short
ngspice decks at tt 27 C on the combined SKY130 library, which the committed decks under tests/cases/review2
hold. The third needs no simulation. The sections cited below are sections of Fleck architecture.

4.1 Diode-connected output load
-------------------------------

The case holds. A diode-connected sky130_fd_pr__nfet_01v8 of W = 1 um and L = 1 um stays in weak inversion
over the three currents of the case, and its small-signal resistance goes nearly as one over its current.
Branch mismatch moves the diode current and therefore the output resistance by the same ratio. With the
500 Mohm ro of the branch devices in parallel and 120 fF at OUT (100 fF of load and 20 fF of the node), the
bandwidth is 18.4 kHz at 0.42 nA and 9.8 kHz at 0.19 nA. The nominal load meets the 10 kHz row and the low
mismatch sample misses it, which only a bandwidth run on the mismatch samples can see. A string of 27
sky130_fd_pr__res_xhigh_po_0p35 segments, each 100 um long, is 19.9 Mohm. Its small-signal conductance is
50.250, 50.252 and 50.253 nS with OUT 50 mV below, at and 50 mV above the mid-rail node, a change of less
than 0.01%.

The following table lists the diode figures of
tests/test_review_cases.py::test_diode_load_follows_current_and_poly_string_holds.

.. list-table::
   :header-rows: 1
   :widths: 16 12 18 18 18 18

   * - Diode current
     - gm/ID
     - Diode alone
     - Diode with ro
     - Bandwidth, diode alone
     - Bandwidth, diode with ro
   * - 0.80 nA
     - 28.2
     - 43.9 Mohm
     - 40.4 Mohm
     - 29.6 kHz
     - 32.2 kHz
   * - 0.42 nA
     - 28.5
     - 82.6 Mohm
     - 70.9 Mohm
     - 15.7 kHz
     - 18.4 kHz
   * - 0.19 nA
     - 28.8
     - 180.8 Mohm
     - 132.8 Mohm
     - 7.2 kHz
     - 9.8 kHz

The plan now requires the output element to hold its small-signal conductance within 10% over plus and minus
50 mV at OUT and over the mismatch samples. A high-resistance poly resistor from OUT to a mid-rail node that
REF shares is the example, and the bandwidth also runs on the 30 mismatch samples as the project's own row
bandwidth_mismatch (Section 5.3). This is not yet covered. The detector, its output element, the sizing test
of the element's conductance and the row bandwidth_mismatch are not built. The test above holds the two
candidate elements on their own.

4.2 Load of the attenuator
--------------------------

The case holds through the return loss. Two copies of the first drawn pi stage schematic (before the
absorption loop, kept as tests/cases/review2/pi_stage_first_drawn.spice) were placed in cascade and driven from a 50 ohm source, once into 50 ohm and once into 1 Gohm, which stands for the
unterminated gate. Into the open gate the input return loss is 0.16 dB in the 00 state and 8.0 to 8.6 dB
in the 4 dB states, against the 10 dB row. The step part of the case did not hold on this schematic. The
11 step into the open gate is 8.33 dB, and the step error of 0.33 dB meets the 0.5 dB row. Into 50 ohm the
0 dB loss is 0.78 dB, the step error is 0.05 dB and the return loss is at least 16.9 dB. In the 00 state
the 50 ohm load receives 0.48 times the voltage of the open gate, so a plain termination halves the gate
voltage as the case states.

The following table lists the figures of
tests/test_review_cases.py::test_open_gate_breaks_attenuator_and_50_ohm_does_not. A step into 50 ohm is the
loss of the state minus the loss of the 00 state. A step into the open gate is the voltage gain of the 00
state over that of the state, in dB.

.. list-table::
   :header-rows: 1
   :widths: 12 22 22 22 22

   * - State
     - Step into 50 ohm
     - Return loss with 50 ohm
     - Step into the open gate
     - Return loss with the open gate
   * - 00
     - 0 dB
     - 16.9 dB
     - 0 dB
     - 0.16 dB
   * - 01
     - 3.98 dB
     - 24.5 dB
     - 4.14 dB
     - 8.55 dB
   * - 10
     - 3.97 dB
     - 20.2 dB
     - 4.26 dB
     - 7.99 dB
   * - 11
     - 7.95 dB
     - 27.5 dB
     - 8.33 dB
     - 16.7 dB

The detector now terminates RFDET in a drawn resistor RT, and an off-chip L-match brings the attenuator's
50 ohm load up to RT (Section 5.1). A receiver bench of the joined blocks checks the return loss at RFIN,
the step at the detector output and the conversion in all four states (Section 5.6). This is not yet
covered. The input network, the sizing of RT and the receiver bench with its rows receiver_return_loss,
receiver_step_error and receiver_conversion are not built. The test above holds the first drawn stage alone
into the two loads.

4.3 Detector layout and the first release
-----------------------------------------

The case holds on the old plan and needs no simulation. The detector's area row is binding and needs a
layout, which the old plan left to a later release, and no release is cut while the pending list holds a
row. The plan now draws the detector in the first release and holds its rows on the extracted netlist before
any release is cut (Sections 5.5 and 10). Only the order of work covers this now. The detector layout is not
drawn yet and stays on the pending list.

5 Third round and the change of the stage
=========================================

5.1 Findings 20 to 23
---------------------

The third round of Design review of the first release plan withdrew the tracking switch M3 and corrected the
budgets of the paper's cell. Its four findings are now covered by signoff runs on the extracted block and by
the one-stage measurements of Through-state capacitance of the pi stage. The figures below are from the runs
that report names (Sections 4 and 5).

.. list-table::
   :header-rows: 1
   :widths: 26 40 34

   * - Finding
     - Covered by
     - Figure
   * - 20 M3 takes the 0 dB state's return-loss margin
     - The return_loss row of every signoff run, and the rival cell measured once on the improved stage
       (``python -m fleck.attenuator.stage_report ... --pair --rival-m3 80 160 240``)
     - 15.47 dB at ss 85 C for the block. With M3 of 80 um two stages give 12.48 dB, so M3 stays out.
   * - 21 The 0 dB loss budget was about half the real figure
     - The insertion_loss and insertion_loss_stretch rows of every signoff run
     - 1.355 dB at ss 85 C, against 1.927 dB before the change of the stage
   * - 22 The step budget left out the resistor corner
     - The loop's nine locked corners with their resistor and capacitor files
       (tests/test_loop.py, tests/test_corners.py) and the step_error row of every signoff run
     - 0.303 dB at ff -40 C
   * - 23 The phase budget was low by almost half
     - The phase_difference row of every signoff run, and the one-stage phase difference of
       ``python -m fleck.attenuator.stage_report``
     - 1.10 deg at ff 85 C for the block and 0.29 deg for one stage. At the crossing corners the worst
       is 1.148 deg at ff 85 C with VDD = 1.62 V (Step attenuator at the crossing corners, Section 3).

5.2 Review of the change of the stage
-------------------------------------

Two changes were made to the pi stage to raise the 0 dB state's return loss and to cut the phase
difference between the states. The shunt switch now sits at the RF node with Rp to ground, and M1 sits in
an isolated p-well over deep n-well whose body is held at VSS through a 10 um xhigh_po resistor
(Through-state capacitance of the pi stage, Section 1). The change was given with the specification to one
reviewer that had no part in it. It worked cases at the worst corners by hand calculation and short ngspice
runs on the extracted stage and block, and reported two faults.

The first fault was that the shunt switch took 10.67% of the shunt leg with the final Rp, against the rule
that holds Ron2 to at most 10% of the leg. The share was checked on the schematic only (9.09%), before the
extraction pass moved Rp from 189.9 to 159.9 ohm, and the 8-finger shunt switch had passed the width
budget by 0.001 dB. The sizing now checks the fraction again with the final Rp and widens the shunt switch
from the width search on when it is exceeded. The committed stage took a second round, which gave 10
fingers and 8.4%. This is covered by tests/test_sizing.py (the committed record and three cases of the
repeated check).

The second fault is not mended. The p-well to deep n-well junction has no device in the schematic, and
Magic's technology file gives it 120 aF/um2, where the kit's parasitic diode model
sky130_fd_pr__model__parasitic__diode_pw2dn gives 0.38 fF/um2 and 0.37 fF/um at zero bias. For the
110 um2 well that is 14.8 fF extracted against 60 fF at tt 27 C. On the intermediate stage (M1 of 170 um,
M2 of 8 fingers), the reviewer's runs with the kit's junction in place of Magic's raised the block's
0 dB loss at ss 85 C from 1.284 to 1.420 dB and lowered its worst return loss from 16.00 to 15.89 dB and
one stage's 0 dB return loss at ss 85 C from 21.71 to 21.46 dB. No row and no target broke. A diode in the
schematic would fail LVS, because Magic extracts none, and the signoff run simulates Magic's netlist, so the
signed-off figures hold the smaller capacitance. This is a listed miss.

The reviewer found no fault in the Rp relation and the closed-form start, the phase, the output port and
the two 4 dB codes, the large-signal behaviour of the 0 dB and 8 dB states up to +10 dBm (compression
under 1 dB at +10 dBm in its runs), the settling of the body after a change of state, the noise of the body
resistor and the static current. It did not run mismatch samples, DRC of the well, or compression on the
extracted netlist.

6 Second round: findings 12 to 19
=================================

The second round of Design review of the first release plan changed the detector, its input network and the
order of work. The table below gives each finding in short, what the project has built for it, and the test
or run that covers it. The figures are from the schematic of the detector, in the signoff run of
signoff/envelope_detector.toml that make test makes, and from the design records that make build writes.

.. list-table::
   :header-rows: 1
   :widths: 24 40 36

   * - Finding
     - What was built
     - Covered by
   * - 12 A diode-connected output load follows its current, which mismatch moves
     - The output element is a string of sky130_fd_pr__res_xhigh_po_0p35 devices from OUT, and an equal
       one from REF, to PB, the gate of the PMOS mirror (to the top of the diode stack that IBIAS feeds
       until the resizing of Section 11). No diode sets the output resistance.
     - tests/test_detector.py::test_output_string_conductance_holds_over_the_offset_range holds the drawn
       string's conductance with OUT 50 mV below and above its node (within 10%; the run gives a change
       under 0.01%). The project's own row bandwidth_mismatch runs the baseband bench on 30 samples; on the
       schematic of commit b05bb63 its worst sample is 84.5 kHz. The row waits for the layout on the
       pending list.
   * - 13 The detector did not load RFOUT, so the attenuator saw no 50 ohm load
     - RFDET is terminated in the drawn RT, and the L-match of the board brings 50 ohm up to RT. RT is sized
       by fleck.detector.network through the extracted attenuator in its four states
       (designs/envelope_detector_network.record.toml).
     - Partly covered. tests/test_network.py holds the relations to the ABCD and scikit-rf S11 of the same
       network. The receiver bench and its rows receiver_return_loss, receiver_step_error and
       receiver_conversion are not written yet.
   * - 14 The first release could not be cut with the detector unlaid
     - The order of work draws the detector before any release.
     - Not yet covered. The detector layout is not drawn, and unbuilt:layout:envelope_detector holds it open.
   * - 15 The detect bench measures its own integration error
     - The detect bench holds OUT, runs the carrier at 0 and 180 degrees and takes the trapezoidal
       average of the holding current over one whole period, at a fixed step of a 100th of a period with
       reltol 1e-4 and its other tolerances set in the deck. Every run is repeated at half the step and
       with reltol 1e-5, and the bench fails when either moves the figure by more than 2%. Section 7 gives
       the review of the first bench and Section 9 that of this one.
     - The bench's own checks in every run of the detect bench (largest move 0.28% to 0.41% at the nine
       corners in the signoff run at commit 9a14f24), and make quasistatic, which compares the rectified
       current at tt 27 C with the quasi-static average of a DC sweep of the input device at the same bias
       (363.9 against 365.3 pA). tests/test_detect.py and tests/test_quasistatic.py hold the arithmetic,
       with a hand calculation of the Bessel-function average of an exponential.
   * - 16 The conversion budget left out the resistor corner
     - The output string is sized at ff 85 C with the low resistor corner (0.850 of its tt 27 C value),
       the lossy network at RT's ff 85 C value and the attenuator's 0 dB state at ff 85 C from its sparam
       bench, with a margin of 1.25 on 2 mV. The record estimates 2.51 mV there with two devices of
       1260 um a string.
     - The conversion row at ff 85 C on the schematic. Before the resizing of Section 11 the detect bench
       gave 6.01 mV there (signoff run at commit 9a14f24) against the sizing's estimate of 2.51 mV, which
       left out the resistance of the diode stack in OUT. The resized detector returns its strings to PB,
       the estimate takes the branch current of the drawn schematic and the transfer of the strings and
       the mirror with the output conductance of the branch, and it gives 2.501 mV with the attenuator's
       0 dB loss (Section 12). The detect bench, which has no attenuator, gives 3.16 mV on the schematic
       of commit b05bb63, and its AC resistance of OUT equals the sizing's transfer of 12.84 Mohm. The
       receiver_conversion row is not written yet.
   * - 17 RT = 1 kohm broke its own tolerance rule
     - RT is the largest value that holds 10 dB at RFIN with L and C at both ends of their tolerance. At 5%
       parts that is 600 ohm, below the about 600 ohm at which Fleck architecture, Section 5.1 asks for
       tighter parts, so the parts are 2%: RT = 1400 ohm, L = 16.9 nH, off-chip C = 215 fF, with a worst
       return loss of 10.08 dB at ff 85 C, state 00, 2.40 GHz, L and C both 2% low.
     - tests/test_network.py (the search's boundary, the worst pick in both orders, the lossless gate
       amplitude sqrt(2 P RT)) and the network record that make build writes and signoff's rebuilt check
       holds. receiver_return_loss is not written yet.
   * - 18 The attenuator does not see 50 ohm at the tolerance edge
     - The RT rule runs at RFIN through the attenuator's Touchstone files of the nine corners in all four
       states, and the record names the two tolerance cases that set the worst return loss.
     - Partly covered by the network record. The receiver bench that runs at those two cases is not
       written yet.
   * - 19 The first release waits for later-release parts
     - Not adopted: the pending list holds every part of the specification, later-release parts included.
     - signoff/pending, whose rows unbuilt:cell:fine_stage and unbuilt:cell:rtps_load hold the two parts.

7 Review of the detect bench
============================

The detect bench departs from Fleck architecture, Section 5.4 in two ways. It extrapolates each halving of
the step, because the averaged holding current moves in proportion to the step at every step that a
transient of a few periods can afford. It also holds OUT a second time. The change was given with the
specification to one reviewer that had no part in it, who ran 25 transients and the operating-point, AC
and noise decks of the schematic at tt 27 C and ff 85 C.

The reviewer found the error of the average first order in the step at ff 85 C as well. There the two
halvings differ by 198.66 and 99.20 pA, a ratio of 2.003, and the two extrapolations lie 0.10% apart. The
average taken over periods 8 to 10, 10 to 12 and 14 to 16 agreed within 0.1%, so 8 settling periods
suffice there.

It reported one fault. Holding OUT also holds the bias of the input device, because the output string
returns to the top of the diode stack that sets that bias. When OUT settles lower, the input device's
current, and with it the rectified current, falls by about 3%. The first bench therefore read the settled
change 2.5% high at tt 27 C (9.23 against 9.01 mV) and 1.7% high at ff 85 C. Neither the halving check nor
the quasi-static average could see it, since both run at the frozen bias. The bench now holds OUT a second
time, at the change that the extrapolated current and the AC resistance predict. It takes the step error
of the first hold out of the holding current there, and reports the offset at which the net holding
current falls to zero. At ff 85 C this gives 6.10 mV, against 6.20 mV before and the reviewer's 6.08 mV.
This is covered by tests/test_detect.py and by the conversion rows.

Two limits of the check were noted, not seen in the runs. An error that went as the square root of the
step would pass the 2% check with about 4.8% left. And the gate of the input device sits a few microvolts
below its bias during the transient, which it would leave only after about 290 periods, so the bench reads
about 0.5% low at tt 27 C. The reviewer found the noise bench's setup right for the specification's
definition. It gave the sensitivity as -46.0 dBm at tt 27 C and -43.7 dBm at ff 85 C. The run of CI at
commit 38c2247 gives -45.88 dBm at tt 27 C, -44.45 dBm at tt 85 C and -43.60 dBm at ff 85 C on the
schematic, so the stretch row sensitivity (at most -45 dBm) is missed at the two corners at 85 C. A stretch
row gates nothing, so this miss is written here and not on the pending list.

8 Fourth round: findings 24 and 25
==================================

The fourth round of Design review of the first release plan planned the fine stage, the reflective load and
the attenuator of 0 to 11 dB, and budgeted CI for all five blocks. Two of its findings bear on the plan as a
whole and are listed below. Finding 26 belongs to the fine stage and is taken up with it. Finding 27 belongs
to the package and is listed in Section 10.

.. list-table::
   :header-rows: 1
   :widths: 20 8 26 24 22

   * - Finding
     - Severity
     - Failing case
     - Fix adopted in the plan
     - Covered by
   * - 24 The CI budget has no room for five blocks
     - High
     - Tallied from the plan's own per-run figures, the benches of the five blocks come to about 7260 CPU s,
       about 60 min on 2 cores, before sizing, extraction, DRC, LVS, faults and pytest are counted. The
       compression bench already took 91 CPU s a run against a target of 30, and the detect bench about
       400 CPU s a run.
     - Each block has a share of a budget of 5100 CPU s (Section 9). The CI decks compute only what the rows
       need: three frequencies in the sparam deck, the phase difference wrapped at 2.45 GHz, compression
       points where the gain starts to fall, and a noise bench that does not repeat the detect transients
       at full cost. The budget is measured on 2 cores after each step of the order of work.
     - Covered by CI budget on two cores, which gives the wall and CPU time of each part of a clean-clone
       run of CI pinned to two cores and compares each with its share. In its runs at commits 0b0c44d and
       026864c the whole of CI took 1070 s and 1198 s, and each built part stayed within its share. It is written
       again with each block.
   * - 25 The release waits on a block the request does not ask for
     - Medium, adopted in part
     - The attenuator of 0 to 11 dB stood ahead of the release. The reflective load's phase range had less
       than a degree of margin at ff 85 C once 80 to 120 fF of fixed capacitance sits at its inner node,
       where a 0.20 um varactor unit falls to about 44 to 45 deg.
     - The joined attenuator follows the load as the project's own step. The load's rows are 2.0 dB of
       loss, 1.5 dB of loss variation and 45 deg of phase range, so that a unit of 0.25 to 0.30 um keeps
       several degrees of margin, and stacked MIM layers halve CB's bottom plate (Section 13).
     - Not yet covered. The rtps_load rows after extraction at ff 85 C cover it once the reflective load is
       laid out, and signoff/pending holds the load until then.

9 Review of the rebuilt detect bench
====================================

The detect bench was rebuilt for its cost (Detect bench at a fraction of its time points). It departs from
Fleck architecture, Section 5.4 in its step, which is a 100th of a period rather than at most a 500th. The
average is now the trapezoidal integral of the holding current, whose step error is small at that step, and
each run shows it by repeating the measurement at half the step and with reltol ten times tighter. The
change was given with the specification to one reviewer that had no part in it. The reviewer ran held and
free-running transients of the committed schematic at ff 85 C, the corner of the lowest conversion, and at
tt 27 C, with one ngspice thread a run in the hsa mode that signoff uses.

The bench's figure was found sound. The following table compares it with the reviewer's converged runs.
The converged held figure takes the bench's window at steps from a 500th to a 2000th of a period with
reltol 1e-6. The free-running figure releases OUT from a preset near the bench's figure with the carrier on
and fits its drift against its own response, as the long transient of commit 7584d26 did, at reltol 1e-6
for 1 us.

.. list-table::
   :header-rows: 1
   :widths: 16 20 22 22 20

   * - Corner
     - Bench (mV)
     - Converged held (mV)
     - Free-running (mV)
     - Bench against free-running
   * - ff 85 C
     - 6.014
     - 6.025
     - 6.055 to 6.059
     - -0.7%
   * - tt 27 C
     - 8.873
     - 8.887
     - 8.916
     - -0.5%

The reviewer recomputed the ff 85 C figure by hand from the run's log and found the post arithmetic, the
sense of the gate's correction, the two holds (the net current at the second hold is 1.6% of that at the
first, and linear to 0.3% over 3 mV) and the limits right. Four faults were reported:

1. The free-running reference of commit 7584d26 was not converged in reltol. Going from reltol 1e-5 to
   1e-6 moves the free-running figure by -1.3% at ff 85 C and -0.5% at tt 27 C, so the 9.155 mV of that
   study is probably 0.5% to 1% high. The comparison of Detect bench at a fraction of its time points,
   Section 4, is therefore pessimistic, and the free-running runs above at reltol 1e-6 stand in for it.
2. The window sees a bias that has not settled. With NB held, the correction for the gate's offset covers
   75% of the rise of the held current, and with NB free the carrier's start also pulls NB down by up to
   4.6 uV, which settles over more than 1500 periods. The three runs share the window, so the checks cannot
   see it. The bench reads about 0.3% low for it, on the safe side of a minimum row. It stays, with that
   figure.
3. reltol 1e-5 diverges at fine steps. At ff 85 C the held figure is 6.028 mV at a 1000th of a period,
   6.103 mV at a 2000th and 7.562 mV at a 3000th, while reltol 1e-6 gives 6.025 mV at all three. The
   tightened run of the bench is therefore a check of the tolerance at the bench's step, not a proof of
   convergence at any step. The design input now warns that the step must not be shortened without
   tightening reltol.
4. The documents disagreed with the bench. Fleck architecture, Section 5.4 still asks for at most a 500th of
   a period, which this section records as the departure. The design input said the mean current was within
   0.1% of its settled value after 8 periods, which holds for the network alone. It now says so.

This is covered by the checks of every detect run, by tests/test_detect.py and by the conversion rows.

10 Fifth round: finding 27
==========================

The package was divided by block (Fleck architecture, Section 8). The plan's first rule let a block package
import only from itself and from fleck/spice/, which the blocks cannot keep, and the finding below records
the change.

.. list-table::
   :header-rows: 1
   :widths: 20 8 26 24 22

   * - Finding
     - Severity
     - Failing case
     - Fix adopted in the plan
     - Covered by
   * - 27 The package rule forbade the imports that blocks share
     - Low
     - The detector's input network uses the two-port relations and the resistor picker of the attenuator,
       the gm/ID tables use the writer and reader of the switch table, and the reflective load will need
       both. Under the first rule each block would keep its own copy. Before the division four modules also
       imported private names of others (the extraction's run helper, ngspice's error pattern, and two log
       readers of the post script), and the detector's sizing imported the private value rules of the
       design reader.
     - The two-port relations, resistor picking, the device tables, the Touchstone reader, the template
       environment and the design and record readers stay in fleck/ itself. A block package imports from
       itself, from fleck/ and from fleck/spice/, fleck/views/ and fleck/studies/ may import every block
       package, and what two packages share is a public name of the lower one.
     - Covered by tests/test_packages.py, which reads the imports of every module of fleck/ from its syntax
       tree and fails on an import of a private name across packages, by a name, an alias, a relative import
       or an attribute of an imported module, and on an import that the rule above does not allow. Its
       cases in tests/cases/packages/ plant each of these once.

11 Held-out draws: findings 28 and 29
=====================================

Two faults of the detector came from mismatch draws with seeds other than the project's own. The old
schematic's 300 samples at tt 27 C (seeds 1 to 300, run with signoff sim before the resizing and kept in
doc/reports/detector_mismatch_300/before/) show both. Gate-shift runs of the old schematic
(doc/reports/detector_mismatch_300/sensitivity.py) gave their cause. The figures after the fix come from
`make mc300-detector` on the schematic of commit b05bb63, which wrote Envelope detector on 300 mismatch
samples, and from the run of `signoff run signoff/envelope_detector.toml` on the same schematic.

.. list-table::
   :header-rows: 1
   :widths: 16 7 27 27 23

   * - Finding
     - Severity
     - Failing case
     - Fix adopted
     - Covered by
   * - 28 The supply current is held at the corners only
     - High
     - Sample 28 of the project's 30 drew 44.48 nA, and two draws of 30 with other seeds gave worst samples
       of 60.6 and 44.4 nA against the 40 nA row. The 300 samples give a mean of 30.56 nA, a sigma of
       6.45 nA, a worst sample of 54.23 nA and 24 of 300 over 40 nA. The strings returned to the top of the
       diode stack, so the current that both branches leave over raised the stack's current and every
       current with it. A 1 mV shift of MB2 moved the supply current by 2.55 nA, against 0.15 nA for its
       own current.
     - The strings return to PB, the gate of the PMOS mirror, where the current left over turns the mirror
       down. The supply current is then that of MB2, M1 and M2. A hand model of its spread holds one term
       each for MB0, MB2, M1 and M2, and the devices are sized for 5 sigma within 40 nA. The project's own
       row supply_current_mismatch holds the 30 samples.
     - The row supply_current_mismatch (29.3 nA in the worst of 30 samples on the schematic) and the
       300-sample report (mean 27.97 nA, sigma 0.681 nA against 0.680 nA by hand, worst 29.94 nA, none
       over 40 nA). The row after extraction waits for the detector layout.
   * - 29 The offset sigma of the sizing is low by a factor of 2
     - High
     - The record gave 9.99 mV from M1, M2, MP1 and MP2, each with the threshold sigma of its whole area.
       The 300 samples give an rms of 16.88 mV, a worst sample of 53.89 mV and 1 of 300 over 50 mV. The
       kit's model draws one threshold an instance unless mult is given, so each device of two units
       drew the spread of one. The model also scales an nfet's threshold shift by a factor of its size
       (1.09 at 4.43 by 1 um), and the positive loop of finding 28 raised the branch current to 11.6 nA.
     - Every device carries mult equal to its units. The hand model takes each device's sigma from the
       kit's constant with the nfet's size factor, and its sensitivity from the gm of an operating point of
       the drawn schematic. It also holds a term for each string. The pairs and the mirror are sized for
       5 sigma within 50 mV.
     - The row offset_mismatch (19.8 mV in the worst of 30 samples on the schematic), the 300-sample
       report (rms 8.56 mV against 9.06 mV by hand, worst 23.78 mV, none over 50 mV), and
       tests/test_spread.py, which holds the threshold sigma to 200 drawn devices of each size within 15%
       and the hand sensitivities to gate shifts of the committed schematic within 10%.


12 Review of the detector's output return
=========================================

The fix of findings 28 and 29 returns the output strings RO and RR to PB, the gate of the PMOS mirror, where
they had returned to the top of the diode stack. It also gives every device a mult equal to its units, and
it sizes the pairs, the bias devices, the mirror and the strings with the hand model of Section 11. The
change was given with the specification to one reviewer that had no part in it. The reviewer ran the
resized schematic at the locked corners with one ngspice thread a run, about 245 runs in all, and drew
mismatch samples with seeds 1001 to 1060, which are not the project's own.

Two faults were reported, and both were mended before the figures of Section 11 were taken.

1. The conversion estimate of the record was 7% high (medium). At ff 85 C the sizing gave 2.506 mV
   through the attenuator's 0 dB state, which stands for 3.232 mV at the detect bench, and the bench read
   3.001 mV. The receiver would have kept a margin of 1.16 on 2 mV, not the 1.25 of the design input.
   Three terms made up the gap. The transfer relation left out the output conductance of M1 and MP1
   (1.66 nS at ff 85 C, -2.4%), the coupling divider took CC at its tt 27 C value instead of the MIM's
   low corner (0.889 for 0.900, -2.4%), and the square-law relation reads 1.3% above the bench. The
   sizing now takes the output conductance from its operating point at ff 85 C and the divider at that
   corner. The transfer of the record (12.84 Mohm) then equals the AC resistance of OUT in the detect run
   at ff 85 C, and tests/test_detector.py::test_record_transfer_and_bandwidth_match_an_ac_run holds the
   two within 2%. The strings grew from 1430 to 1490 um a device.
2. The record's hand bandwidth belonged to the old return (low, on the safe side). It took the whole
   string and 238.5 fF at OUT, which the long transient had measured when the strings joined OUT to REF,
   and gave 27.5 kHz at ss -40 C against 71.9 kHz in the baseband bench. The sizing now takes the
   bandwidth from an AC run of the drawn schematic at ss -40 C and ss 85 C, and the design input no
   longer holds the old capacitance.

The following checks found the change sound. The table lists the common-mode loop through PB, broken at
the gates of MP1 and MP2 with replica gates on PB and the 100 fF loads in place.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Loop gain at low frequency
     - Unity gain
     - Phase margin
     - Gain margin
   * - ss -40 C
     - 3.62
     - 59.2 kHz
     - 75.3 deg
     - 18.2 dB
   * - tt 27 C
     - 3.68
     - 62.7 kHz
     - 78.1 deg
     - 19.4 dB
   * - ff 85 C
     - 3.73
     - 70.8 kHz
     - 79.7 deg
     - 20.4 dB

A 250 pA step at OUT settled without overshoot on OUT, within 2% in 12.7 us at ss -40 C. OUT stayed
within 0.795 V and 1.088 V over the corners, and M1 and MP1 kept at least 0.71 V across them against
saturation voltages under 0.05 V. The supply current's sensitivities to each threshold agreed with the
hand model within 2%, and the PMOS devices and MB1 moved it by under 0.01 nA/mV, so they drop out as the
model says. Sixty samples at tt 27 C gave 0.72 nA of supply sigma and 9.02 mV of offset rms against 0.71 nA
and 9.05 mV by hand, and splitting every device of two units into two instances gave the same within the
sampling error. The input capacitance runs from 56.3 fF at ff 85 C to 60.9 fF at ss -40 C, and with the
simulated input admittance in place of the network record's fixed value the worst return loss at RFIN
through the attenuator was 10.11 dB against the record's 10.06 dB. These figures are of the schematic
before the two mends, whose strings were 1430 um a device.

The reviewer noted two points that it did not show to fail. Whether Magic's extraction writes parallel
units as separate devices or as one device with m and no mult is not known until the detector is laid out.
If it wrote the latter, the extracted spread of every device of two units would rise by the root of 2. The
offset rms on 30 samples was 9.93 mV at ss -40 C, where 5 sigma would reach the 50 mV row, while the row
runs its samples at tt 27 C only. Not run were the receiver bench, which is not written, any extracted
netlist, the detect bench on samples or away from ff 85 C, the noise bench and large-signal behaviour.

13 Use of the step attenuator: finding 30
=========================================

.. list-table::
   :header-rows: 1
   :widths: 20 8 30 20 22

   * - Finding
     - Severity
     - Failing case
     - Fix adopted
     - Covered by
   * - 30 The datasheet left the VSS return unstated
     - Low
     - VSS returns every shunt leg, so an inductance in series with it moves the steps and phase.
     - Section 1 of the step attenuator's datasheet states the condition.
     - tests/test_datasheet.py
