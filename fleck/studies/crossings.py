# ==============================================================================
# crossings.py    Block benches at the crossing corners
# ==============================================================================

import argparse
import datetime
import math
import re
import shlex
import shutil
import subprocess
import sys
import time
from collections.abc import Callable
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

from fleck.design import load_block, read_toml
from fleck.detector.size import load_design
from fleck.errors import BenchError, DesignError, FleckError, SimulationError
from fleck.spice.corners import corner_by_name, header, locked_corners
from fleck.spice.ngspice import LOG_NAME, run_deck
from fleck.spice.post import (CHECK_LIMIT, FAR_LIMIT, detect_figures, printed_value,
                              sparam_bench, supply_figures)
from fleck.text import read_text

ROOT           = Path(__file__).resolve().parents[2]
LOW_VDD        = 1.62
OPPOSITE       = {"high": "low", "low": "high"}
WORKERS        = 2
SIGNOFF_LOG    = "run.log"
SPARAM_FIGURES = ("step_error_db", "insertion_loss_db", "return_loss_db", "output_return_loss_db",
                  "phase_spread_deg", "skrf_delta_db")
BIAS_FIGURES   = ("idd_na", "vout_dc_v", "offset_mv")


# ------------------------------------------------------------------------------
# Bench readers
# ------------------------------------------------------------------------------

def read_log(folder, log_name):
    log = Path(folder) / log_name
    try:
        return log.read_text(errors="replace")
    except FileNotFoundError:
        raise BenchError(f"{log}: bench log not found") from None
    except OSError as error:
        raise BenchError(f"{log}: bench log cannot be read ({error})") from None


def sparam_reader(folder, log_name, frequency):
    return sparam_bench(folder, frequency)[0]


def supply_reader(folder, log_name, frequency):
    return supply_figures(read_log(folder, log_name))[0]


def bias_reader(folder, log_name, frequency):
    """Supply current, level of OUT and offset as the bias bench prints them."""
    text = read_log(folder, log_name)
    return {name: printed_value(text, name) for name in BIAS_FIGURES}


def detect_reader(folder, log_name, frequency):
    """Conversion of the detect bench by its post arithmetic, with the
    rectified current, the largest move of the checks and the gate amplitude."""
    figures, detail = detect_figures(read_log(folder, log_name))
    return {"dv_out_mv":    figures["dv_out_mv"],
            "rectified_pa": detail["rectified_a"] * 1e12,
            "check_pct":    detail["change"] * 100.0,
            "gate_mv":      detail["gate_v"] * 1e3}


# ------------------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------------------

def attenuator_design(path):
    design = load_block(path)
    return design["design"]["kit"], design["bench"]["frequency_ghz"] * 1e9


def detector_design(path):
    return load_design(path)["design"]["kit"], None


@dataclass(frozen=True)
class Block:
    """What the crossings of one block run, read, compare and write."""

    # Inputs and runs
    cell:            str
    config:          str
    limits:          Path
    design:          Callable
    netlist:         str
    netlist_default: str | None
    runs:            str
    figures:         dict
    readers:         dict
    compared:        dict
    printed_figures: bool
    timeout_s:       float
    agreement:       float
    relative:        bool
    signoff_options: tuple
    columns:         tuple

    # Report prose
    # The reading text continues the sentence on the run folders, so it
    # starts with its own punctuation.
    title:           str
    subject:         str
    deck_netlist:    str
    reading:         str
    opinion:         str
    not_run:         str
    crossings_note:  str = ""
    table_note:      str = ""
    rows_note:       str = ""
    compare_note:    str = ""
    text_fields:     dict = field(default_factory=dict)

    @property
    def benches(self):
        return tuple(self.figures)


STEP_ATTENUATOR = Block(
    cell            = "step_attenuator",
    config          = "signoff/step_attenuator.toml",
    limits          = ROOT / "signoff" / "step_attenuator.limits.toml",
    design          = attenuator_design,
    netlist         = "extracted netlist",
    netlist_default = None,
    runs            = "build/runs/crossings",
    figures         = {"sparam": SPARAM_FIGURES, "supply": ("idd_max_na",)},
    readers         = {"sparam": sparam_reader, "supply": supply_reader},
    compared        = {"sparam": SPARAM_FIGURES, "supply": ("idd_max_na",)},
    printed_figures = True,
    timeout_s       = 900,
    agreement       = 0.01,
    relative        = False,
    signoff_options = (),
    columns         = (
        ("sparam", "step_error_db",         "Step error (dB)",         "{:.3f}"),
        ("sparam", "insertion_loss_db",     "0 dB loss (dB)",          "{:.3f}"),
        ("sparam", "return_loss_db",        "Return loss (dB)",        "{:.2f}"),
        ("sparam", "output_return_loss_db", "Output return loss (dB)", "{:.2f}"),
        ("sparam", "phase_spread_deg",      "Phase spread (deg)",      "{:.3f}"),
        ("sparam", "skrf_delta_db",         "scikit-rf delta (dB)",    "{:.1e}"),
        ("supply", "idd_max_na",            "Static current (nA)",     "{:.4f}"),
    ),
    title           = "Step attenuator at the crossing corners",
    subject         = "The crossings below are run once outside CI on the extracted block with "
                      "its sparam and supply benches.",
    deck_netlist    = "the extracted block",
    reading         = ", and the figures are read by the post functions of the benches at "
                      "{frequency_ghz:g} GHz.",
    opinion         = " as well. Its run folders come from the commands below, and their "
                      "outputs are read by the same post functions. Note that `signoff sim` "
                      "extracts the block itself.",
    not_run         = "The compression bench and the mismatch samples are not run at the "
                      "crossings.",
)

# The detect deck prints each .meas result under the same name in every
# transient, which the figure reader of fleck.spice.ngspice refuses as a
# repeated figure, so the detector runs only check the log for errors.
ENVELOPE_DETECTOR = Block(
    cell            = "envelope_detector",
    config          = "signoff/envelope_detector.toml",
    limits          = ROOT / "signoff" / "envelope_detector.limits.toml",
    design          = detector_design,
    netlist         = "schematic",
    netlist_default = "cells/envelope_detector.spice",
    runs            = "build/runs/detector_crossings",
    figures         = {
        "bias":   BIAS_FIGURES,
        "detect": ("dv_out_mv", "rectified_pa", "check_pct", "gate_mv"),
    },
    readers         = {"bias": bias_reader, "detect": detect_reader},
    compared        = {
        "bias":   BIAS_FIGURES,
        "detect": ("dv_out_mv", "rectified_pa", "gate_mv"),
    },
    printed_figures = False,
    timeout_s       = 1800,
    agreement       = 0.01,
    relative        = True,
    signoff_options = ("--schematic",),
    columns         = (
        ("bias",   "idd_na",       "Supply current (nA)",            "{:.3f}"),
        ("bias",   "vout_dc_v",    "OUT level (V)",                  "{:.4f}"),
        ("bias",   "offset_mv",    "Nominal offset (mV)",            "{:.1e}"),
        ("detect", "dv_out_mv",    "Conversion (mV)",                "{:.3f}"),
        ("detect", "rectified_pa", "Rectified current (pA)",         "{:.2f}"),
        ("detect", "check_pct",    "Largest move of the checks (%)", "{:.3f}"),
        ("detect", "gate_mv",      "Gate amplitude (mV)",            "{:.3f}"),
    ),
    title           = "Envelope detector at the crossing corners",
    subject         = "The detector has no layout yet, so the crossings below are run once "
                      "outside CI on its schematic with the bias and detect benches.",
    crossings_note  = "IBIAS is 10 nA at every crossing.",
    deck_netlist    = "the schematic of the detector",
    reading         = ". The bias figures are the values that the bias bench prints, and the "
                      "detect figures come from the post arithmetic of the detect bench. The "
                      "rectified current is that of OUT held at its quiescent level, and the "
                      "conversion is the change of OUT at which the net holding current with "
                      "the carrier falls to zero between the two holds of the bench. The post "
                      "arithmetic fails a run whose conversion moves by more than "
                      "{check_pct:g}% when the step is halved or reltol tightened tenfold, or "
                      "whose net current at the second hold exceeds {far_pct:g}% of that at the "
                      "first. The gate amplitude is the mean of the two carrier phases at the "
                      "bench's step.",
    table_note      = "The offset is that of the nominal devices. Its row holds the offset of "
                      "30 mismatch samples, which are not run here, so the offset is printed "
                      "and not held to a limit.",
    rows_note       = "For the output level, which has two limits, the worst figure is the one "
                      "nearest to either limit.",
    opinion         = " on the schematic as well. Its run folders come from the commands "
                      "below, each run with build/venv/bin first on PATH, and their logs are "
                      "read by the same functions.",
    compare_note    = "The largest move of the checks is a difference of two runs and is not "
                      "compared.",
    not_run         = "The baseband and noise benches and the mismatch samples are not run at "
                      "the crossings, so the offset_mismatch, conversion_mismatch, bandwidth "
                      "and sensitivity rows are not checked here. The detector has no layout, "
                      "so no extracted parasitics are included.",
    text_fields     = {"check_pct": 100 * CHECK_LIMIT, "far_pct": 100 * FAR_LIMIT},
)

BLOCKS = {block.cell: block for block in (STEP_ATTENUATOR, ENVELOPE_DETECTOR)}


# ------------------------------------------------------------------------------
# Crossing corners
# ------------------------------------------------------------------------------

def _temperature_tag(temp):
    return f"m{-temp:g}c" if temp < 0 else f"{temp:g}c"


def crossing_corners(locked):
    """ss -40 C, ff 85 C at the low supply, and ss and ff with the opposite
    passives at each locked temperature."""
    low = f"{LOW_VDD:g}".replace(".", "v")
    crossings = [corner_by_name(locked, "ss_m40c"),
                 replace(corner_by_name(locked, "ff_85c"), name=f"ff_85c_{low}", vdd=LOW_VDD)]

    for corner in locked:
        if corner.process == "tt":
            continue
        if corner.res not in OPPOSITE or corner.cap != corner.res:
            raise DesignError(f"locked corner {corner.name} pairs {corner.process} with res "
                              f"{corner.res} and cap {corner.cap}, which has no single opposite")
        passives = OPPOSITE[corner.res]
        name = f"{corner.process}_{passives}_{_temperature_tag(corner.temp)}"
        crossings.append(replace(corner, name=name, res=passives, cap=passives))
    return crossings


def block_crossings(block, path=None):
    """Locked corners of a block and their crossings."""
    locked = locked_corners(path if path is not None else block.limits)
    return locked, crossing_corners(locked)


def signoff_command(block, corner, locked):
    """The signoff sim command of a crossing that is a locked corner at
    another supply, or None for a pairing that no locked corner holds."""
    for other in locked:
        if (other.process, other.temp, other.res, other.cap) == \
           (corner.process, corner.temp, corner.res, corner.cap):
            at = [] if other.vdd == corner.vdd else ["--at", f"vdd={corner.vdd:g}"]
            return " ".join(["signoff", "sim", block.config, *block.benches,
                             *block.signoff_options, "--corner", other.name, *at,
                             "--samples", "0"])
    return None


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def read_netlist(block, path):
    """The block's subcircuit, extracted or schematic, without an .end line."""
    what = block.netlist
    text = read_text(path, what, DesignError)
    if not re.search(rf"^\.subckt\s+{block.cell}\s", text, re.MULTILINE | re.IGNORECASE):
        raise DesignError(f"{path}: no .subckt {block.cell} in the {what}")
    if not re.search(r"^\.ends\b", text, re.MULTILINE | re.IGNORECASE):
        raise DesignError(f"{path}: the {what} has no .ends")
    if re.search(r"^\.end\s*$", text, re.MULTILINE | re.IGNORECASE):
        raise DesignError(f"{path}: the {what} holds an .end line")
    return text


def read_bench(path):
    text = read_text(path, "bench deck", DesignError)
    lines = text.splitlines()
    if not lines or not lines[0].strip():
        raise DesignError(f"{path}: the bench deck has no title line")
    if not any(line.strip().lower() == ".end" for line in lines):
        raise DesignError(f"{path}: the bench deck has no .end line")
    return text


def crossing_deck(bench, netlist, kit, corner):
    """Title of the bench, the corner's model lines, the block and the bench
    body."""
    title, *body = bench.splitlines()
    return "\n".join([title, header(kit, corner).rstrip(), "", netlist.rstrip(), "",
                      *body]).rstrip() + "\n"


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def bench_figures(block, bench, folder, frequency=None, log_name=LOG_NAME):
    """Figures of one bench run folder, read by the bench's post functions."""
    if bench not in block.readers:
        raise DesignError(f"no bench named {bench}; the {block.cell} crossings run "
                          f"{', '.join(block.benches)}")
    try:
        figures = block.readers[bench](folder, log_name, frequency)
    except BenchError as error:
        raise SimulationError(f"{bench} in {folder}: {error}") from None

    missing = [name for name in block.figures[bench] if name not in figures]
    if missing:
        raise SimulationError(f"{bench} in {folder}: no figure {', '.join(missing)}")
    for name in block.figures[bench]:
        if not math.isfinite(figures[name]):
            raise SimulationError(f"{bench} in {folder}: {name} = {figures[name]} is not finite")
    return {name: figures[name] for name in block.figures[bench]}


def measure(block, netlist_path, bench_folder, kit, run_root, frequency, corners):
    """Figures of each bench at each crossing, two ngspice processes at a
    time, and the failure of each run that gave none."""
    netlist = read_netlist(block, netlist_path)
    benches = {bench: read_bench(Path(bench_folder) / f"{bench}.sp") for bench in block.benches}
    decks = {(corner.name, bench): crossing_deck(benches[bench], netlist, kit, corner)
             for corner in corners for bench in block.benches}

    # Each run folder is emptied first, because a stale output file would stand
    # in for one that a failed run did not write.
    def one(name, bench):
        folder = Path(run_root) / name / bench
        shutil.rmtree(folder, ignore_errors=True)
        run_deck(decks[name, bench], folder, timeout_s=block.timeout_s,
                 figures=block.printed_figures)
        return bench_figures(block, bench, folder, frequency)

    # A failed run is kept as a failure of its crossing, so that it does not
    # throw away the others.
    results = {corner.name: {} for corner in corners}
    failures = {}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {key: pool.submit(one, *key) for key in decks}
        try:
            for (name, bench), future in futures.items():
                try:
                    results[name][bench] = future.result()
                except SimulationError as error:
                    failures[name, bench] = str(error)
        except BaseException:
            pool.shutdown(wait=False, cancel_futures=True)
            raise
    return results, failures


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Row:
    name:    str
    bench:   str
    figure:  str
    minimum: float | None
    maximum: float | None
    unit:    str
    stretch: bool = False

    def margin(self, value):
        """Distance of a value inside its nearest limit, negative outside."""
        margins = []
        if self.minimum is not None:
            margins.append(value - self.minimum)
        if self.maximum is not None:
            margins.append(self.maximum - value)
        return min(margins)

    def holds(self, value):
        return value is not None and self.margin(value) >= 0

    def limit_text(self):
        if self.minimum is not None and self.maximum is not None:
            return f"{self.minimum:g} to {self.maximum:g} {self.unit}"
        if self.maximum is not None:
            return f"at most {self.maximum:g} {self.unit}"
        return f"at least {self.minimum:g} {self.unit}"


def load_rows(block, path=None):
    """Rows of the specification on the figures of the block's benches,
    leaving out the mismatch rows."""
    path = Path(path if path is not None else block.limits)
    limits = read_toml(path, "limits file")

    rows = []
    for entry in limits.get("spec", []):
        bench, _, figure = str(entry.get("figure", "")).partition(".")
        if bench not in block.figures or "samples" in entry:
            continue
        if figure not in block.figures[bench]:
            raise DesignError(f"{path}: row {entry.get('name')} names {bench}.{figure}, "
                              f"which the {bench} bench does not print")
        bounds = [entry.get(sense) for sense in ("min", "max")]
        numeric = [isinstance(value, (int, float)) and not isinstance(value, bool)
                   for value in bounds]
        if not any(numeric) or any(value is not None and not ok
                                   for value, ok in zip(bounds, numeric)):
            raise DesignError(f"{path}: row {entry.get('name')} needs a numeric min, max or both")
        minimum, maximum = (None if value is None else float(value) for value in bounds)
        if minimum is not None and maximum is not None and minimum > maximum:
            raise DesignError(f"{path}: row {entry.get('name')} has min {minimum:g} above "
                              f"max {maximum:g}")
        rows.append(Row(entry["name"], bench, figure, minimum, maximum, entry.get("unit", ""),
                        bool(entry.get("stretch", False))))
    if not rows:
        raise DesignError(f"{path}: no rows on the {' or '.join(block.benches)} benches")
    return rows


def value_of(row, figures):
    """The row's figure at one crossing, or None where its bench gave none."""
    return figures.get(row.bench, {}).get(row.figure)


def worst(row, results):
    """Crossing and value of the worst figure of a row; a crossing whose
    bench gave no figure is worst of all, with the value None."""
    values = {name: value_of(row, figures) for name, figures in results.items()}
    if not values:
        raise DesignError(f"row {row.name}: no crossings to pick the worst of")
    for name, value in values.items():
        if value is None:
            return name, None
    name = min(values, key=lambda name: row.margin(values[name]))
    return name, values[name]


def failing(rows, results):
    """Rows that fail at each crossing."""
    return {name: [row for row in rows if not row.holds(value_of(row, figures))]
            for name, figures in results.items()}


def compare(block, results, references):
    """Own figures against those of other run folders, as (crossing, figure,
    own, other, agrees). The block's agreement is in the figure's units, or
    a fraction of the other figure for a relative block."""
    lines = []
    for (name, bench), figures in references.items():
        if name not in results:
            raise DesignError(f"no crossing named {name} to compare")
        for figure in block.compared[bench]:
            own = results[name].get(bench, {}).get(figure)
            other = figures[figure]
            tolerance = block.agreement * (abs(other) if block.relative else 1.0)
            agrees = own is not None and abs(own - other) <= tolerance
            lines.append((name, figure, own, other, agrees))
    return lines


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def _row_names(rows):
    if not rows:
        return "none"
    return ", ".join(row.name + (" (stretch)" if row.stretch else "") for row in rows)


def _cell(figures, bench, figure, form):
    value = figures.get(bench, {}).get(figure)
    return "no figure" if value is None else form.format(value)


def corner_table(block, corners, results, rows):
    fails = failing(rows, results)
    titles = " | ".join(title for _, _, title, _ in block.columns)
    lines = [f"| Crossing | {titles} | Rows failing |",
             "|---" + "|---:" * len(block.columns) + "|---|"]
    for corner in corners:
        figures = results[corner.name]
        values = " | ".join(_cell(figures, bench, figure, form)
                            for bench, figure, _, form in block.columns)
        lines.append(f"| {corner.name} | {values} | {_row_names(fails[corner.name])} |")
    return "\n".join(lines) + "\n"


def row_table(rows, results):
    lines = ["| Row | Limit | Worst | Crossing | Status |", "|---|---|---:|---|---|"]
    for row in rows:
        name, value = worst(row, results)
        shown = "no figure" if value is None else f"{value:.4g} {row.unit}"
        status = "holds" if row.holds(value) else "fails"
        if row.stretch:
            status += " (stretch)"
        lines.append(f"| {row.name} | {row.limit_text()} | {shown} | {name} | {status} |")
    return "\n".join(lines) + "\n"


def _difference(block, own, other):
    if not block.relative:
        return f"{abs(own - other):.1e}"
    return f"{100 * abs(own - other) / abs(other):.2g}" if other else "-"


def comparison_table(block, lines):
    unit = " (%)" if block.relative else ""
    table = [f"| Crossing | Figure | Fleck | signoff sim | Difference{unit} | Agrees |",
             "|---|---|---:|---:|---:|---|"]
    for name, figure, own, other, agrees in lines:
        if own is None:
            own_text, difference = "no figure", "-"
        else:
            own_text, difference = f"{own:.6g}", _difference(block, own, other)
        table.append(f"| {name} | {figure} | {own_text} | {other:.6g} | {difference} "
                     f"| {'yes' if agrees else 'no'} |")
    return "\n".join(table) + "\n"


def _joined(*parts):
    return " ".join(part for part in parts if part)


def report(block, context, corners, locked, results, failures, rows, comparison):
    """The crossings report of a block. The context holds the command, date,
    commit (None where unknown), frequency (None for a block without one) and
    run time."""
    runs = len(corners) * len(block.benches)
    binding = [row for row in rows if not row.stretch]
    failed = [row for row in binding if not row.holds(worst(row, results)[1])]
    missed = [row for row in rows if row.stretch and not row.holds(worst(row, results)[1])]
    frequency = context.get("frequency")
    fields = {"low_vdd": LOW_VDD, **block.text_fields}
    if frequency is not None:
        fields["frequency_ghz"] = frequency / 1e9
    commit = f" at commit {context['commit']}" if context.get("commit") else ""

    # Corners
    text = [
        f"# {block.title}",
        "",
        "## 1 Crossings",
        "",
        _joined("The locked corners pair slow transistors with high resistance and capacitance "
                "and fast transistors with low.", block.subject,
                "The first is the locked slow corner at -40 C, the second the locked fast corner "
                f"at 85 C with VDD lowered to {LOW_VDD:g} V, and the others pair slow and fast "
                "transistors with the opposite passives at each temperature.",
                block.crossings_note),
        "",
        "| Crossing | Transistors | VDD (V) | Temperature (C) | Res and cap |",
        "|---|---|---:|---:|---|",
    ]
    text += [f"| {c.name} | {c.process} | {c.vdd:g} | {c.temp:g} | {c.res} |" for c in corners]

    # Figures
    text += [
        "",
        "## 2 Figures",
        "",
        f"The figures below come from `{context['command']}`, run on {context['date']}{commit}. "
        "Each deck holds the bench's title line, the model lines of the crossing from the "
        f"combined SKY130 library, {block.deck_netlist} and the rest of the bench. Each bench "
        "runs in its own folder with one ngspice thread" + block.reading.format(**fields) +
        f" The {runs} runs took {context['seconds']:.0f} s with {WORKERS} ngspice processes "
        "at a time.",
        "",
        corner_table(block, corners, results, rows).rstrip(),
    ]
    if block.table_note:
        text += ["", block.table_note]
    if failures:
        text += ["", "The following runs gave no figure and count as failures of their rows.", "",
                 "| Crossing | Bench | Failure |", "|---|---|---|"]
        text += [f"| {name} | {bench} | {message} |"
                 for (name, bench), message in sorted(failures.items())]

    # Rows
    text += [
        "",
        "## 3 Rows",
        "",
        _joined("The worst figure of each row over the crossings is listed below.",
                block.rows_note),
        "",
        row_table(rows, results).rstrip(),
        "",
    ]
    if failed:
        text.append("The following binding rows fail at a crossing: "
                    f"{', '.join(row.name for row in failed)}.")
    else:
        text.append("Every binding row holds at every crossing.")
    if missed:
        text.append(f"The stretch rows {', '.join(row.name for row in missed)} are missed.")

    # Second opinion
    if comparison:
        names = list(dict.fromkeys(name for name, *_ in comparison))
        commands = [signoff_command(block, corner_by_name(corners, name), locked)
                    for name in names]
        agree = all(line[-1] for line in comparison)
        within = (f"{100 * block.agreement:g}% of the figure of `signoff sim`." if block.relative
                  else f"{block.agreement:g} in their units.")
        text += [
            "",
            "## 4 Second opinion",
            "",
            f"The crossings {' and '.join(names)} are locked corners, the second at another "
            f"supply, so `signoff sim` can run them{block.opinion}",
            "",
            *[f"    {command}" for command in commands if command],
            "",
            _joined(f"The figures are compared below, and must agree within {within}",
                    block.compare_note, "They agree." if agree else "Some do not agree."),
            "",
            comparison_table(block, comparison).rstrip(),
        ]

    text += ["", f"## {5 if comparison else 4} Not run", "", block.not_run]
    return "\n".join(text).rstrip() + "\n"


def commit_name():
    """The checkout's commit as git describe names it, or None outside git."""
    try:
        result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                                capture_output=True, text=True, timeout=30)
    except (OSError, subprocess.TimeoutExpired):
        return None
    if result.returncode != 0:
        return None
    return result.stdout.strip() or None


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    prog = "fleck.studies.crossings"
    parser = argparse.ArgumentParser(prog=prog,
                                     description="Block benches at the crossing corners")
    parser.add_argument("block", choices=BLOCKS, help="block whose benches run")
    parser.add_argument("-o", "--report", required=True, help="report to write")
    parser.add_argument("--netlist", "--schematic", dest="netlist",
                        help="extracted netlist of the step attenuator, or schematic of the "
                             "envelope detector (default cells/envelope_detector.spice)")
    parser.add_argument("--design", help="block design input, for the kit and the frequency "
                                         "(default designs/BLOCK.toml)")
    parser.add_argument("--benches", default="benches", help="folder of the bench decks")
    parser.add_argument("--runs", help="folder of run folders (default build/runs/crossings "
                                       "or build/runs/detector_crossings)")
    parser.add_argument("--second-opinion", nargs=3, action="append", default=[],
                        metavar=("CROSSING", "BENCH", "FOLDER"),
                        help="compare a crossing with the figures of another run folder of "
                             "the bench, such as one of signoff sim")
    args = parser.parse_args(argv)
    block = BLOCKS[args.block]
    netlist = args.netlist or block.netlist_default
    if netlist is None:
        parser.error(f"{block.cell} needs --netlist, its {block.netlist}")

    try:
        kit, frequency = block.design(args.design or f"designs/{block.cell}.toml")
        locked, corners = block_crossings(block)
        rows = load_rows(block)
        names = [corner.name for corner in corners]
        for name, bench, _ in args.second_opinion:
            if name not in names or bench not in block.benches:
                raise DesignError(f"second opinion {name} {bench}: the crossings are "
                                  f"{', '.join(names)} and the benches "
                                  f"{', '.join(block.benches)}")

        # The second opinions are read first, because a garbled one would
        # otherwise only show after the runs.
        references = {(name, bench): bench_figures(block, bench, folder, frequency, SIGNOFF_LOG)
                      for name, bench, folder in args.second_opinion}

        start = time.monotonic()
        results, failures = measure(block, netlist, args.benches, kit, args.runs or block.runs,
                                    frequency, corners)
        seconds = time.monotonic() - start

        comparison = compare(block, results, references)
        context = {"command": shlex.join(["python", "-m", prog, *argv]),
                   "date": datetime.date.today().isoformat(), "commit": commit_name(),
                   "frequency": frequency, "seconds": seconds}
        text = report(block, context, corners, locked, results, failures, rows, comparison)
        Path(args.report).parent.mkdir(parents=True, exist_ok=True)
        Path(args.report).write_text(text)
    except FleckError as error:
        print(f"{prog}: error: {error}", file=sys.stderr)
        return 2

    sys.stdout.write(corner_table(block, corners, results, rows))
    for (name, bench), message in sorted(failures.items()):
        print(f"{prog}: {name} {bench}: {message}", file=sys.stderr)
    binding = [row for row in rows if not row.stretch]
    held = all(row.holds(worst(row, results)[1]) for row in binding)
    agreed = all(line[-1] for line in comparison)
    if not held:
        print(f"{prog}: a binding row fails at a crossing", file=sys.stderr)
    if not agreed:
        print(f"{prog}: a second opinion does not agree", file=sys.stderr)
    return 0 if held and agreed and not failures else 1


if __name__ == "__main__":
    sys.exit(main())
