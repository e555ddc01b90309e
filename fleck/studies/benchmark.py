# ==============================================================================
# benchmark.py    Library loads of the loop against a grid search
# ==============================================================================

import argparse
import datetime
import math
import os
import shutil
import statistics
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from itertools import product
from pathlib import Path

from fleck.attenuator.loop import (REFERENCE, STATES, corner_figures, expected_figures, loop_deck,
                                   measure_commands, parameterise, s_parameters, sparameter_echoes,
                                   worst_corner)
from fleck.attenuator.render import schematic_text, stage_extractor
from fleck.attenuator.size import (SWITCH_DEVICE, check_lengths, closed_form, series_fingers,
                                   size_pi_stage, stage_record)
from fleck.attenuator.switch_table import load_switch_table, ron_per_um
from fleck.design import load_design
from fleck.errors import FleckError
from fleck.record import write_atomic
from fleck.resistors import exact_length, pick_series_arm, pick_shunt_arm
from fleck.spice.corners import locked_corners
from fleck.spice.ngspice import LOG_NAME, run_deck
from fleck.spice.session import Session

SERIES_WIDTHS_UM = (120.0, 160.0, 200.0)
SHUNT_WIDTHS_UM  = (50.0, 60.0, 70.0)
RS_FACTORS       = (0.95, 1.0, 1.05)
RP_FACTORS       = (0.9, 1.0, 1.1)
ONE_STAGE        = ("through", "attenuating")
PORTS            = ("IN", "OUT", "VG", "VGB", "VSS")
RUN_HANG_S       = 300
ANALYSIS_MARK    = "No. of Data Rows"


class BenchmarkError(FleckError):
    """A benchmark input, netlist or figure that cannot be used."""


# ------------------------------------------------------------------------------
# One stage between two ports
# ------------------------------------------------------------------------------

@dataclass
class StageFigures:
    loss_db:   dict
    return_db: dict
    step_db:   float
    error_db:  float


def stage_figures(sparams, step_db):
    """Step of one stage from its through and attenuating states."""
    loss, ret = {}, {}
    for state in ONE_STAGE:
        if state not in sparams:
            raise BenchmarkError(f"the one-stage figures lack the {state} state")
        s21, s11 = sparams[state]["s21"], sparams[state]["s11"]
        if not (abs(s21) > 0 and math.isfinite(abs(s21)) and math.isfinite(abs(s11))):
            raise BenchmarkError(f"one stage in the {state} state has S21 = {s21}, S11 = {s11}")
        loss[state] = -20.0 * math.log10(abs(s21))
        ret[state] = math.inf if s11 == 0 else -20.0 * math.log10(abs(s11))
    step = loss["attenuating"] - loss["through"]
    return StageFigures(loss, ret, step, step - step_db)


def worst_stage_corner(figures):
    """Corner of the largest one-stage step error; the first listed wins a tie."""
    if not figures:
        raise BenchmarkError("no corners to take the one-stage step error from")
    return max(figures, key=lambda name: abs(figures[name].error_db))


def expected_stage_figures():
    return [f"stage_{part}_{state}_{kind}" for state in ONE_STAGE for part in ("s21", "s11")
            for kind in ("re", "im")]


def stage_sparams(figures):
    return {state: {part: complex(figures[f"stage_{part}_{state}_re"],
                                  figures[f"stage_{part}_{state}_im"])
                    for part in ("s21", "s11")} for state in ONE_STAGE}


# ------------------------------------------------------------------------------
# Decks of one batch run
# ------------------------------------------------------------------------------
# Each deck is read by a fresh ngspice process, so the values sit in the
# .param line and the alterparam and reset commands of the loop are dropped.

def batch_commands(values, frequency_hz):
    return [line for line in measure_commands(values, frequency_hz)
            if line.split()[0] not in ("alterparam", "reset")]


def stage_commands():
    return sparameter_echoes(ONE_STAGE, prefix="stage_")


def _with_control(deck, netlist, control):
    body = deck.rstrip()
    if not body.lower().endswith("\n.end"):
        raise BenchmarkError("the loop deck does not end in .end")
    body = body[:-len(".end")].rstrip()
    return "\n".join([body, *netlist, "", ".control", *control, ".endc", ".end"]) + "\n"


def grid_deck(kit, corner, stage, cell, values, frequency_hz, z0=50.0):
    """Two cascaded stages in four states, one batch run."""
    deck = loop_deck(kit, corner, stage, cell, values, frequency_hz, z0)
    return _with_control(deck, [], batch_commands(values, frequency_hz))


def check_deck(kit, corner, stage, cell, values, frequency_hz, z0=50.0):
    """Two cascaded stages in four states and one stage in two, one batch run."""
    deck = loop_deck(kit, corner, stage, cell, values, frequency_hz, z0)
    netlist = [""]
    for state in ONE_STAGE:
        gates = "hi 0" if state == "through" else "0 hi"
        netlist += [f"VS{state} s{state} 0 dc 0 ac 1",
                    f"RS{state} s{state} i{state} {z0:g}",
                    f"X{state} i{state} o{state} {gates} 0 {cell}",
                    f"RL{state} o{state} 0 {z0:g}"]
    # The .ac analysis of the four states also solves the one-stage copies.
    return _with_control(deck, netlist, batch_commands(values, frequency_hz) + stage_commands())


# ------------------------------------------------------------------------------
# Extracted netlist
# ------------------------------------------------------------------------------

def check_extracted(text, cell, where):
    """Raises unless the text holds the cell's subcircuit with its ports and devices."""
    lines = [line.split() for line in text.splitlines()]
    start = [i for i, words in enumerate(lines)
             if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell]
    if len(start) != 1:
        raise BenchmarkError(f"{where} holds {len(start)} definitions of subcircuit {cell}, "
                             f"not one")
    ports = tuple(word.upper() for word in lines[start[0]][2:])
    if ports != PORTS:
        raise BenchmarkError(f"{where}: subcircuit {cell} has ports {' '.join(ports) or 'none'}, "
                             f"not {' '.join(PORTS)}")
    body = []
    for words in lines[start[0] + 1:]:
        if words and words[0].lower() == ".ends":
            break
        body.append(words)
    else:
        raise BenchmarkError(f"{where}: subcircuit {cell} has no .ends")
    if not any(words and words[0][0].upper() == "X" for words in body):
        raise BenchmarkError(f"{where}: subcircuit {cell} holds no devices")


def load_extracted(path, cell):
    path = Path(path)
    if not path.is_file():
        raise BenchmarkError(f"extracted netlist {path} is missing")
    text = path.read_text(errors="replace")
    check_extracted(text, cell, path)
    return text


# ------------------------------------------------------------------------------
# Batch runs
# ------------------------------------------------------------------------------

def _run_job(job):
    deck, run_dir, expect = job
    begin = time.perf_counter()
    figures = run_deck(deck, run_dir, timeout_s=RUN_HANG_S, expect=expect)
    return figures, time.perf_counter() - begin


def run_batch(jobs, workers):
    """Figures and wall time of each job; one ngspice process and library load each."""
    results = []
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(_run_job, job) for job in jobs]
        try:
            for future in futures:
                results.append(future.result())
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    return results


def count_analyses(logs):
    """AC analyses printed in the given ngspice logs."""
    logs = list(logs)
    if not logs:
        raise BenchmarkError("no ngspice logs to count analyses in")
    count = 0
    for log in logs:
        count += Path(log).read_text(errors="replace").count(ANALYSIS_MARK)
    if count == 0:
        raise BenchmarkError(f"no analysis is logged in {len(logs)} ngspice logs")
    return count


# ------------------------------------------------------------------------------
# Grid
# ------------------------------------------------------------------------------

@dataclass
class GridPoint:
    index:           int
    series_width_um: float
    shunt_width_um:  float
    series_fingers:  int
    shunt_fingers:   int
    rs_factor:       float
    rp_factor:       float
    rs_ohm:          float
    rp_ohm:          float
    start:           dict


@dataclass
class PointResult:
    point:         GridPoint
    step_error_db: float
    worst_corner:  str
    match_db:      float


def grid_points(design, ron_tt):
    """Every W1, W2, Rs and Rp of the grid, Rs and Rp scaled from their closed form."""
    switch, stage = design["switch"], design["stage"]
    wf1, wf2 = switch["series_finger_um"], switch["shunt_finger_um"]
    points = []
    for w1, w2, fs, fp in product(SERIES_WIDTHS_UM, SHUNT_WIDTHS_UM, RS_FACTORS, RP_FACTORS):
        n1 = series_fingers(w1, wf1)
        n2 = round(w2 / wf2)
        if n2 < 2 or n2 % 2 or not math.isclose(n2 * wf2, w2):
            raise BenchmarkError(f"shunt switch of {w2:g} um in {wf2:g} um fingers is not an "
                                 f"even count of at least 2")
        start = closed_form(stage["step_db"], ron_tt / (n1 * wf1), ron_tt / (n2 * wf2),
                            stage["z0_ohm"])
        points.append(GridPoint(len(points), n1 * wf1, n2 * wf2, n1, n2, fs, fp,
                                start["rs"] * fs, start["rp"] * fp, start))
    return points


def point_values(design, point):
    """Segment lengths and finger counts of a point, off the length grid."""
    arrays = design["resistors"]
    shape = {"rs": {"width_um": arrays["series_width_um"], "count": arrays["series_count"]},
             "rp": {"width_um": arrays["shunt_width_um"], "count": arrays["shunt_count"]}}
    check_lengths(shape, (point.rs_ohm, point.rp_ohm))
    return {"rs_l": exact_length(arrays["series_width_um"], point.rs_ohm * arrays["series_count"]),
            "rp_l": exact_length(arrays["shunt_width_um"], point.rp_ohm * arrays["shunt_count"]),
            "m1_m": point.series_fingers, "m2_m": point.shunt_fingers}


def point_record(design, ron_tt, point):
    """Design record of a point, its lengths on the drawing grid."""
    arrays = design["resistors"]
    rs = pick_series_arm(point.rs_ohm, arrays["series_width_um"], arrays["series_count"])
    rp = pick_shunt_arm(point.rp_ohm, arrays["shunt_width_um"], arrays["shunt_count"])
    return stage_record(design, ron_tt, point.series_fingers, point.shunt_fingers, point.start,
                        rs, rp)


def point_result(point, figures):
    if REFERENCE not in figures:
        raise BenchmarkError(f"the grid needs the corner {REFERENCE} for the input match")
    worst = worst_corner(figures)
    return PointResult(point, figures[worst].step_error_db, worst,
                       figures[REFERENCE].return_db["11"])


def pick_point(results, match_db):
    """Least worst-corner step error among the matched points, else among all.

    Returns the result and whether it meets the match.
    """
    if not results:
        raise BenchmarkError("the grid has no points to pick from")
    for result in results:
        if not math.isfinite(result.step_error_db) or math.isnan(result.match_db):
            raise BenchmarkError(f"grid point has step error {result.step_error_db} dB and "
                                 f"return loss {result.match_db} dB")
    matched = [r for r in results if r.match_db >= match_db]
    chosen = min(matched or results, key=lambda r: r.step_error_db)
    return chosen, bool(matched)


# ------------------------------------------------------------------------------
# Sides
# ------------------------------------------------------------------------------

@dataclass
class Side:
    name:            str
    sizing_loads:    int
    check_loads:     int
    analyses:        int
    extractions:     int
    sizing_seconds:  float
    extract_seconds: float
    check_seconds:   float
    steps:           int
    series_width_um: float
    shunt_width_um:  float
    rs_ohm:          float
    rp_ohm:          float
    one_stage:       dict
    two_stage:       dict
    notes:           dict = field(default_factory=dict)

    @property
    def loads(self):
        return self.sizing_loads + self.check_loads

    @property
    def seconds(self):
        return self.sizing_seconds + self.check_seconds

    @property
    def step_seconds(self):
        """Wall time of one sizing step at every corner, extraction left out."""
        return (self.sizing_seconds - self.extract_seconds) / self.steps


def check_pass(design, corners, netlist, values, run_root, workers):
    """One stage and two stages of an extracted netlist at every corner."""
    kit, cell = design["design"]["kit"], design["design"]["cell"]
    step_db, frequency = design["stage"]["step_db"], design["stage"]["frequency_ghz"] * 1e9
    expect = expected_figures() + expected_stage_figures()
    jobs = [(check_deck(kit, c, netlist, cell, values, frequency, design["stage"]["z0_ohm"]),
             Path(run_root) / c.name, expect) for c in corners]
    begin = time.perf_counter()
    results = run_batch(jobs, workers)
    seconds = time.perf_counter() - begin
    one = {c.name: stage_figures(stage_sparams(f), step_db) for c, (f, _) in zip(corners, results)}
    two = {c.name: corner_figures(s_parameters(f), step_db) for c, (f, _) in zip(corners, results)}
    return one, two, len(jobs), seconds


def loop_side(design, table, config, run_root, corners, workers):
    kit, cell = design["design"]["kit"], design["design"]["cell"]
    run_root = Path(run_root)
    layouts = run_root / "layouts"
    extractor = stage_extractor(config, cell, kit, layouts)
    drawn, extract_seconds = [], []

    def extract(record, tag):
        begin = time.perf_counter()
        text = extractor(record, tag)
        extract_seconds.append(time.perf_counter() - begin)
        drawn.append(layouts / tag / "extracted" / f"{cell}.spice")
        return text

    # Design input to centred, extracted stage
    loads0 = Session.loads
    begin = time.perf_counter()
    record = size_pi_stage(design, run_root, table, extract, corners)
    seconds = time.perf_counter() - begin
    passes = record.get("loop", {})
    if "extracted" not in passes or not drawn:
        raise BenchmarkError("the loop returned no extracted pass")
    loads = passes["extracted"]["library_loads"]
    if loads != Session.loads - loads0:
        raise BenchmarkError(f"the record counts {loads} library loads, the sessions "
                             f"{Session.loads - loads0}")
    analyses = count_analyses(log for log in run_root.glob(f"*/*/{LOG_NAME}")
                              if log.parts[-3] != "layouts")
    if analyses % len(corners):
        raise BenchmarkError(f"the loop logged {analyses} analyses, not a whole number of "
                             f"steps at {len(corners)} corners")
    steps = analyses // len(corners)

    # Check pass on the last drawn stage
    netlist = load_extracted(drawn[-1], cell)
    values = {"rs_l": record["rs"]["length_um"], "rp_l": record["rp"]["length_um"],
              "m1_m": record["switch"]["series_fingers"],
              "m2_m": record["switch"]["shunt_fingers"]}
    check_root = run_root.parent / f"{run_root.name}_check"
    one, two, check_loads, check_seconds = check_pass(design, corners, netlist, values,
                                                      check_root, workers)
    analyses += count_analyses(check_root.glob(f"*/{LOG_NAME}"))

    extracted = passes["extracted"]
    return Side("loop", loads, check_loads, analyses, len(drawn), seconds, sum(extract_seconds),
                check_seconds, steps,
                record["switch"]["series_width_um"], record["switch"]["shunt_width_um"],
                record["rs"]["total_ohm"], record["rp"]["total_ohm"], one, two,
                {"width_points":   record["switch"]["width_search_points"],
                 "iterations":     (passes["schematic"]["iterations"], extracted["iterations"]),
                 "record_worst":   (extracted["worst_corner"], extracted["worst_step_error_db"]),
                 "redrawn":        extracted["redrawn"]})


def grid_side(design, table, config, run_root, corners, workers):
    kit, cell = design["design"]["kit"], design["design"]["cell"]
    step_db, frequency = design["stage"]["step_db"], design["stage"]["frequency_ghz"] * 1e9
    z0 = design["stage"]["z0_ohm"]
    run_root = Path(run_root)
    ron_tt = ron_per_um(table, REFERENCE)
    points = grid_points(design, ron_tt)

    # One schematic with its lengths and finger counts as parameters
    provisional = point_record(design, ron_tt, points[0])
    stage, _ = parameterise(schematic_text(provisional, "the grid's provisional record"),
                            provisional["rs"]["device"], provisional["rp"]["device"],
                            SWITCH_DEVICE)

    # Every point at every corner, each its own batch run
    begin = time.perf_counter()
    jobs = []
    for point in points:
        values = point_values(design, point)
        for corner in corners:
            jobs.append((grid_deck(kit, corner, stage, cell, values, frequency, z0),
                         run_root / "points" / f"{point.index:02d}" / corner.name,
                         expected_figures()))
    runs = run_batch(jobs, workers)
    search_seconds = time.perf_counter() - begin

    results = []
    for k, point in enumerate(points):
        block = runs[k * len(corners):(k + 1) * len(corners)]
        figures = {c.name: corner_figures(s_parameters(f), step_db)
                   for c, (f, _) in zip(corners, block)}
        results.append(point_result(point, figures))
    chosen, matched = pick_point(results, design["loop"]["match_db"])

    # Draw and extract the chosen point
    begin = time.perf_counter()
    record = point_record(design, ron_tt, chosen.point)
    extractor = stage_extractor(config, cell, kit, run_root / "layouts")
    extractor(record, "chosen")
    extract_seconds = time.perf_counter() - begin
    netlist = load_extracted(run_root / "layouts" / "chosen" / "extracted" / f"{cell}.spice", cell)

    # Check pass
    values = {"rs_l": record["rs"]["length_um"], "rp_l": record["rp"]["length_um"],
              "m1_m": chosen.point.series_fingers, "m2_m": chosen.point.shunt_fingers}
    one, two, check_loads, check_seconds = check_pass(design, corners, netlist, values,
                                                      run_root / "check", workers)
    analyses = count_analyses(list((run_root / "points").glob(f"*/*/{LOG_NAME}")) +
                              list((run_root / "check").glob(f"*/{LOG_NAME}")))

    return Side("grid", len(jobs), check_loads, analyses, 1, search_seconds + extract_seconds,
                extract_seconds, check_seconds, len(points),
                chosen.point.series_width_um, chosen.point.shunt_width_um,
                record["rs"]["total_ohm"], record["rp"]["total_ohm"], one, two,
                {"points":        len(points),
                 "matched":       matched,
                 "matched_count": sum(r.match_db >= design["loop"]["match_db"] for r in results),
                 "chosen":        chosen,
                 "run_median_s":  statistics.median(t for _, t in runs)})


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def _worst_return(side):
    return min(((f.return_db[s], name, s) for name, f in side.two_stage.items() for s in STATES))


def _loss_00(side):
    return max(((f.loss_db["00"], name) for name, f in side.two_stage.items()))


def _table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    line = lambda cells: "| " + " | ".join(str(c).ljust(w) for c, w in zip(cells, widths)) + " |"
    return "\n".join([line(header), "|" + "|".join("-" * (w + 2) for w in widths) + "|",
                      *(line(row) for row in rows)])


def report_text(command, date, design, corners, loop, grid, workers):
    step_db = design["stage"]["step_db"]
    match_db = design["loop"]["match_db"]
    names = {c.name: f"{c.process} {c.temp:g} C" for c in corners}
    sides = (loop, grid)
    worst = {s.name: worst_stage_corner(s.one_stage) for s in sides}
    pair = {s.name: worst_corner(s.two_stage) for s in sides}
    chosen = grid.notes["chosen"]

    # Tables
    summary = _table(
        ["Figure", "Loop", "Grid search"],
        [["Library loads while sizing", loop.sizing_loads, grid.sizing_loads],
         ["Library loads of the check pass", loop.check_loads, grid.check_loads],
         ["Library loads in all", loop.loads, grid.loads],
         ["AC analyses in all", loop.analyses, grid.analyses],
         ["Magic extractions", loop.extractions, grid.extractions],
         ["Wall time while sizing (s)", *(f"{s.sizing_seconds:.0f}" for s in sides)],
         ["Wall time of Magic and extraction (s)", *(f"{s.extract_seconds:.0f}" for s in sides)],
         ["Wall time of the check pass (s)", *(f"{s.check_seconds:.0f}" for s in sides)],
         ["One-stage step error, worst corner (dB)",
          *(f"{abs(s.one_stage[worst[s.name]].error_db):.3f} at {names[worst[s.name]]}"
            for s in sides)],
         ["Two-stage step error, worst corner (dB)",
          *(f"{s.two_stage[pair[s.name]].step_error_db:.3f} at {names[pair[s.name]]}"
            for s in sides)],
         ["Two-stage 0 dB loss at tt 27 C (dB)",
          *(f"{s.two_stage[REFERENCE].loss_db['00']:.2f}" for s in sides)],
         ["Two-stage 0 dB loss, highest (dB)",
          *(f"{_loss_00(s)[0]:.2f} at {names[_loss_00(s)[1]]}" for s in sides)],
         ["Two-stage return loss, lowest (dB)",
          *(f"{_worst_return(s)[0]:.1f} at {names[_worst_return(s)[1]]}, state "
            f"{_worst_return(s)[2]}" for s in sides)],
         ["W1 (um)", *(f"{s.series_width_um:g}" for s in sides)],
         ["W2 (um)", *(f"{s.shunt_width_um:g}" for s in sides)],
         ["Rs at tt 27 C (ohm)", *(f"{s.rs_ohm:.2f}" for s in sides)],
         ["Rp at tt 27 C (ohm)", *(f"{s.rp_ohm:.2f}" for s in sides)]])

    by_corner = _table(
        ["Corner", "Loop step (dB)", "Loop error (dB)", "Grid step (dB)", "Grid error (dB)"],
        [[names[c.name], f"{loop.one_stage[c.name].step_db:.3f}",
          f"{loop.one_stage[c.name].error_db:+.3f}", f"{grid.one_stage[c.name].step_db:.3f}",
          f"{grid.one_stage[c.name].error_db:+.3f}"] for c in corners])

    # Sentences that depend on the run
    schematic_iterations, extracted_iterations = loop.notes["iterations"]
    record_corner, record_error = loop.notes["record_worst"]
    matched_count, points = grid.notes["matched_count"], grid.notes["points"]
    if not grid.notes["matched"]:
        match_sentence = ("No point meets the match, so the chosen point is the one of least "
                          "step error over the whole grid.")
    elif matched_count == points:
        match_sentence = (f"All {points} points meet the match, so the chosen point is the one "
                          f"of least step error over the whole grid.")
    else:
        match_sentence = (f"Of the {points} points, {matched_count} meet the match, and the "
                          f"chosen point is the one of least step error among them.")
    redrawn = (", after which the stage was redrawn, extracted and checked once more"
               if loop.notes["redrawn"] else "")
    rule = "<!-- " + "=" * 74 + " -->"

    return f"""{rule}
<!-- loop_benchmark.md    Absorption loop against a grid search -->
{rule}

Generated by `{command}` on {date}. Do not edit: rerun make loop-benchmark.

# Absorption loop against a grid search

## 1 Design

The benchmark sizes the {step_db:g} dB MOS-switched pi stage of the design input twice and counts the ngspice library loads of each method. The first method is the absorption loop of Fleck architecture, Section 3.4, which runs from the design input to a centred stage extracted by Magic. The second is a coarse grid search over W1, W2, Rs and Rp, in which every point at every corner is a batch ngspice run. Each side ends with a check pass on its extracted stage at the nine locked corners, one batch run per corner, which gives the figures of Section 2. The ss corners use high and the ff corners low resistance and capacitance. The two sides ran one after the other, each with at most {workers} ngspice processes at once.

## 2 Results

The following table lists both sides. A library load is one ngspice process reading the model files of its corner. The one-stage step error is taken on the extracted stage alone between two 50 ohm ports, as the loss of the attenuating state (VG = 0, VGB = vdd) less the loss of the through state (VG = vdd, VGB = 0), less {step_db:g} dB. The two-stage figures are those of two cascaded copies of the extracted stage in the four states.

{summary}

The loop keeps one ngspice process per corner and changes the widths and resistor lengths with alterparam, so it loads the library nine times for each netlist it simulates, however many values it tries. The grid search loads the library once for each point and corner, so its loads grow with the grid ({points} points at {len(corners)} corners). The loop still runs more analyses, {loop.analyses} against {grid.analyses}, because its width search alone tries {loop.notes['width_points']} width pairs. Both sides read Ron from the committed switch table, whose nine library loads are counted on neither side.

The wall times differ far less than the loads. Both sides write the model lines of each corner as the included files of its section of the combined library, and a batch run of the grid took a median of {grid.notes['run_median_s']:.2f} s with its library load. Leaving out Magic and extraction, a step of the loop (alterparam, reset and one analysis at each of the nine corners) took {loop.step_seconds:.2f} s on average over its schematic and extracted netlists, and a point of the grid took {grid.step_seconds:.2f} s on the schematic.

The one-stage step error at each corner is listed below.

{by_corner}

## 3 Grid

The grid holds W1 of {', '.join(f'{w:g}' for w in SERIES_WIDTHS_UM)} um and W2 of {', '.join(f'{w:g}' for w in SHUNT_WIDTHS_UM)} um in {design['switch']['series_finger_um']:g} um fingers. Rs is set to {', '.join(f'{f:.2f}' for f in RS_FACTORS)} and Rp to {', '.join(f'{f:.2f}' for f in RP_FACTORS)} times their closed-form values for that W1 and W2 at tt 27 C. W2 starts at 50 um because a narrower shunt switch holds Ron2 above 10% of the shunt leg at the corner of highest Ron. Each point is simulated on the schematic as two cascaded stages at the nine corners, with its segment lengths off the drawing grid. A point meets the match when the return loss of the 11 state at tt 27 C is at least {match_db:g} dB. {match_sentence}

The chosen point has W1 = {chosen.point.series_width_um:g} um and W2 = {chosen.point.shunt_width_um:g} um, with Rs at {chosen.point.rs_factor:.2f} and Rp at {chosen.point.rp_factor:.2f} times their closed-form values. On the schematic its worst two-stage step error is {chosen.step_error_db:.3f} dB at {names[chosen.worst_corner]}. Its lengths are snapped to the drawing grid, and the stage is drawn, extracted and checked once.

## 4 Scope

The loop ran as `fleck size` runs it, with {loop.notes['width_points']} width pairs in its width search, {schematic_iterations} iterations on the schematic and {extracted_iterations} on the extracted stage{redrawn}. Its design record gives a worst two-stage step error of {record_error:.3f} dB at {names[record_corner]} on its last extracted netlist. The loop checks its extracted stage within its own loads, so its check pass is counted apart. For the grid search the check pass is its only check after extraction. The grid search does not centre its step and extracts once, so routing is not absorbed in its result. Mismatch, the opposite pairings of transistor and passive corners and the signoff run were not part of this benchmark.
"""


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fleck.studies.benchmark",
                                     description="Library loads of the loop against a grid search")
    parser.add_argument("design")
    parser.add_argument("--table", required=True, help="switch table of the nine corners")
    parser.add_argument("--extract", required=True, metavar="CONFIG",
                        help="sign-off configuration for the extraction")
    parser.add_argument("--runs", default="build/runs/benchmark", help="folder of run folders")
    parser.add_argument("-o", "--report", required=True, help="report to write")
    parser.add_argument("--workers", type=int, help="ngspice processes at once, at most nproc")
    args = parser.parse_args(argv)
    command = "python -m fleck.studies.benchmark " + " ".join(sys.argv[1:] if argv is None else argv)

    cores = len(os.sched_getaffinity(0))
    workers = args.workers or cores
    if not 1 <= workers <= cores:
        parser.error(f"--workers must lie between 1 and {cores}")

    try:
        design = load_design(args.design)
        table = load_switch_table(args.table)
        corners = locked_corners()
        date = datetime.date.today().isoformat()
        runs = Path(args.runs)
        for folder in ("loop", "loop_check", "grid"):
            shutil.rmtree(runs / folder, ignore_errors=True)

        loop = loop_side(design, table, args.extract, runs / "loop", corners, workers)
        print(f"loop: {loop.loads} library loads, {loop.seconds:.0f} s")
        grid = grid_side(design, table, args.extract, runs / "grid", corners, workers)
        print(f"grid: {grid.loads} library loads, {grid.seconds:.0f} s")
        write_atomic(args.report, report_text(command, date, design, corners, loop, grid,
                                                 workers))
    except FleckError as error:
        print(f"fleck.studies.benchmark: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
