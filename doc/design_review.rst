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

Design review of the first release plan records eleven faults in this plan. Each is shown with a worked
case from small ngspice runs on the combined SKY130 library or from lumped ABCD models. The plan was
changed for each finding, and no limit of the specification was revised.

2 Coverage at this stage
========================

At this stage the first cell exists. It is one 4 dB pi stage with its resistor picker and closed-form
relations, and its layout is taken through drc, lvs and pex by the signoff command. A finding is covered
by a named pytest case or by a signoff run. Where the covering part is not built yet, the table says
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
     - Not yet covered. The absorption loop and its corner report are missing.
   * - 2 No detector output resistance meets conversion and offset
     - High
     - Offset and conversion are both a current times the output resistance, so their ratio is set by
       matching. Pairs of 1 um2 give 7.7% sigma of branch mismatch and offsets near 180 mV against the
       50 mV limit. The ro of the devices alone (about 500 Mohm) fails the 10 kHz bandwidth.
     - A drawn element sets the output resistance between 40 and 159 Mohm. The pairs are sized for about
       3% sigma, or REF is built by offset cancellation (Section 5).
     - Not yet covered. The detector sizing is missing.
   * - 3 Detector gm/ID target cannot hold at 85 C
     - Medium
     - At 85 C no device with L of 0.5 um or more exceeds a gm/ID of about 22.5. At L = 0.15 um, DIBL
       makes each branch carry 18 nA, which breaks the 40 nA supply_current row.
     - The gm/ID target is stated at tt 27 C, the conversion is sized with the 85 C value, and mirrors keep
       L at 0.5 um or more (Section 5).
     - Not yet covered. The gm/ID tables are missing.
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
   * - 6 A secant on the unsigned step error diverges
     - Medium
     - Two iterates that straddle the target (0.10 dB and 0.08 dB at Rp -5% and +6%) sent the next Rp to
       -2.8 ohm, and equal errors divide by zero.
     - The loop solves signed errors with a bounded Broyden step on Rs and Rp, and a non-positive value is
       a named error (Section 3.4).
     - Not yet covered. The loop tests (straddling iterates, equal errors, a non-positive step) are
       missing.
   * - 7 The swapped Rp relation cannot fail the step row
     - Medium
     - With 1+t and 1-t swapped, Rp + Ron2 starts at 12.9 ohm. The loop either pulls it back to about
       194 ohm, so that the step row passes, or stops with an error, and a failed fault build counts as no
       catch.
     - The fault is a command fault on the sizing test, which holds Rs and Rp + Ron2 of the 4 dB stage to
       23.85 ohm and 220.97 ohm (Section 7.6).
     - Not yet covered. The swapped_rp_formula fault entry is missing.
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
     - Partly covered. The pi stage layout carries the RF path on met3 about 9 um wide with via arrays of
       at least ten cuts, and the signoff command extracts the stage with R and C (pex). The extraction
       pass of the loop and the insertion_loss row after extraction are not yet covered.
   * - 10 Mismatch samples ran at the cold typical corner
     - Medium
     - The samples of a row run at the first typical corner of the locked list, which was tt -40 C. There
       the step error was already 0.48 dB before mismatch.
     - The locked corner list starts with tt 27 C (Sections 7.7 and 9).
     - Partly covered. The signoff configuration includes the locked limits, whose corner list starts with
       tt 27 C. The step_error_mismatch row does not run yet, so the corner named in its report is not
       yet seen.
   * - 11 A fault aimed at a failing row cannot be caught
     - None stated
     - The signoff command refuses a fault whose item already fails on the clean design.
     - Each [[fault]] entry is added with the part that it tests, once the clean design meets that row. A
       fault that cannot yet be judged stays on the pending list (Section 7.6).
     - Not yet covered. The fault entries are missing.
