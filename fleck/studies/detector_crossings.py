# ==============================================================================
# detector_crossings.py    Envelope detector benches at the crossing corners
# ==============================================================================

import argparse
import datetime
import math
import re
import shlex
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from fleck.design import read_toml
from fleck.detector.size import load_design
from fleck.errors import BenchError, DesignError, FleckError, SimulationError
from fleck.spice.corners import corner_by_name, locked_corners
from fleck.spice.ngspice import LOG_NAME, run_deck
from fleck.spice.post import CHECK_LIMIT, FAR_LIMIT, detect_figures, printed_value
from fleck.studies.crossings import crossing_corners, crossing_deck, read_bench

ROOT        = Path(__file__).resolve().parents[2]
CELL        = "envelope_detector"
CONFIG      = "signoff/envelope_detector.toml"
LIMITS      = ROOT / "signoff" / "envelope_detector.limits.toml"
BENCHES     = ("bias", "detect")
FIGURES     = {
    "bias":   ("idd_na", "vout_dc_v", "offset_mv"),
    "detect": ("dv_out_mv", "rectified_pa", "check_pct", "gate_mv"),
}
COMPARED    = {
    "bias":   ("idd_na", "vout_dc_v", "offset_mv"),
    "detect": ("dv_out_mv", "rectified_pa", "gate_mv"),
}
WORKERS     = 2
TIMEOUT_S   = 1800
AGREEMENT   = 0.01
SIGNOFF_LOG = "run.log"



# ------------------------------------------------------------------------------
# Crossing corners
# ------------------------------------------------------------------------------

def detector_crossings(path=LIMITS):
    """The crossings of the detector's own locked corners."""
    locked = locked_corners(path)
    return locked, crossing_corners(locked)


def signoff_command(corner, locked):
    """The signoff sim command of a crossing that is a locked corner at
    another supply, or None for a pairing that no locked corner holds."""
    for other in locked:
        if (other.process, other.temp, other.res, other.cap) == \
           (corner.process, corner.temp, corner.res, corner.cap):
            at = "" if other.vdd == corner.vdd else f" --at vdd={corner.vdd:g}"
            return (f"signoff sim {CONFIG} {' '.join(BENCHES)} --schematic "
                    f"--corner {other.name}{at} --samples 0")
    return None


# ------------------------------------------------------------------------------
# Decks and runs
# ------------------------------------------------------------------------------

def read_schematic(path):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise DesignError(f"{path}: schematic not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DesignError(f"{path}: schematic cannot be read ({error})") from None
    if not re.search(rf"^\.subckt\s+{CELL}\s", text, re.MULTILINE | re.IGNORECASE):
        raise DesignError(f"{path}: no .subckt {CELL} in the schematic")
    if not re.search(r"^\.ends\b", text, re.MULTILINE | re.IGNORECASE):
        raise DesignError(f"{path}: the schematic has no .ends")
    if re.search(r"^\.end\s*$", text, re.MULTILINE | re.IGNORECASE):
        raise DesignError(f"{path}: the schematic holds an .end line")
    return text


# The detect deck prints each .meas result under the same name in every
# transient, which the figure parser of fleck.spice.ngspice refuses as a repeated
# figure, so the runs here only write the log and check it for errors.
def run_bench(deck_text, folder, timeout_s=TIMEOUT_S):
    """A bench deck in its own folder; its log is read by the bench's post
    arithmetic, not by the figure reader of fleck.spice.ngspice."""
    run_deck(deck_text, folder, timeout_s, figures=False)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def bias_figures(log_text):
    """Supply current, level of OUT and offset as the bias bench prints them."""
    return {name: printed_value(log_text, name) for name in FIGURES["bias"]}


def conversion_figures(log_text):
    """Conversion of the detect bench by its post arithmetic, with the
    rectified current, the largest move of the checks and the gate amplitude."""
    figures, detail = detect_figures(log_text)
    return {"dv_out_mv":    figures["dv_out_mv"],
            "rectified_pa": detail["rectified_a"] * 1e12,
            "check_pct":  detail["change"] * 100.0,
            "gate_mv":      detail["gate_v"] * 1e3}


def bench_figures(bench, folder, log_name=LOG_NAME):
    """Figures of one bench run folder."""
    log = Path(folder) / log_name
    try:
        try:
            text = log.read_text(errors="replace")
        except FileNotFoundError:
            raise BenchError(f"{log}: bench log not found") from None
        if bench == "bias":
            figures = bias_figures(text)
        elif bench == "detect":
            figures = conversion_figures(text)
        else:
            raise DesignError(f"no bench named {bench}; the crossings run {', '.join(BENCHES)}")
    except BenchError as error:
        raise SimulationError(f"{bench} in {folder}: {error}") from None

    for name in FIGURES[bench]:
        if not math.isfinite(figures[name]):
            raise SimulationError(f"{bench} in {folder}: {name} = {figures[name]} is not finite")
    return figures


def measure(schematic_path, bench_folder, kit, run_root, corners):
    """Figures of each bench at each crossing, two ngspice processes at a
    time, and the failure of each run that gave none."""
    schematic = read_schematic(schematic_path)
    benches = {bench: read_bench(Path(bench_folder) / f"{bench}.sp") for bench in BENCHES}
    decks = {(corner.name, bench): crossing_deck(benches[bench], schematic, kit, corner)
             for corner in corners for bench in BENCHES}

    # Each run folder is emptied first, because a stale log would stand in for
    # one that a failed run did not write.
    def one(name, bench):
        folder = Path(run_root) / name / bench
        shutil.rmtree(folder, ignore_errors=True)
        run_bench(decks[name, bench], folder)
        return bench_figures(bench, folder)

    # A run that fails is kept as a failure of its crossing, so that one
    # failed run does not throw away the others.
    results = {corner.name: {} for corner in corners}
    failures = {}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {key: pool.submit(one, *key) for key in decks}
        for (name, bench), future in futures.items():
            try:
                results[name][bench] = future.result()
            except SimulationError as error:
                failures[name, bench] = str(error)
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


def load_rows(path=LIMITS):
    """Rows of the specification on the figures of the bias and detect
    benches, leaving out the mismatch rows."""
    path = Path(path)
    limits = read_toml(path, "limits file")

    rows = []
    for entry in limits.get("spec", []):
        bench, _, figure = str(entry.get("figure", "")).partition(".")
        if bench not in BENCHES or "samples" in entry:
            continue
        if figure not in FIGURES[bench]:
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
        raise DesignError(f"{path}: no rows on the {' or '.join(BENCHES)} benches")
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


def compare(results, references, tolerance=AGREEMENT):
    """Own figures against those of other run folders, as (crossing, figure,
    own, other, agrees), where agreeing is a difference within the tolerance
    of the other figure."""
    lines = []
    for (name, bench), figures in references.items():
        if name not in results:
            raise DesignError(f"no crossing named {name} to compare")
        for figure in COMPARED[bench]:
            own = results[name].get(bench, {}).get(figure)
            other = figures[figure]
            agrees = own is not None and abs(own - other) <= tolerance * abs(other)
            lines.append((name, figure, own, other, agrees))
    return lines


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

COLUMNS = (("bias",   "idd_na",       "Supply current (nA)",      "{:.3f}"),
           ("bias",   "vout_dc_v",    "OUT level (V)",            "{:.4f}"),
           ("bias",   "offset_mv",    "Nominal offset (mV)",      "{:.1e}"),
           ("detect", "dv_out_mv",    "Conversion (mV)",          "{:.3f}"),
           ("detect", "rectified_pa", "Rectified current (pA)",   "{:.2f}"),
           ("detect", "check_pct",  "Largest move of the checks (%)",  "{:.3f}"),
           ("detect", "gate_mv",      "Gate amplitude (mV)",      "{:.3f}"))


def _row_names(rows):
    if not rows:
        return "none"
    return ", ".join(row.name + (" (stretch)" if row.stretch else "") for row in rows)


def _cell(figures, bench, figure, form):
    value = figures.get(bench, {}).get(figure)
    return "no figure" if value is None else form.format(value)


def corner_table(corners, results, rows):
    fails = failing(rows, results)
    titles = " | ".join(title for _, _, title, _ in COLUMNS)
    lines = [f"| Crossing | {titles} | Rows failing |",
             "|---" + "|---:" * len(COLUMNS) + "|---|"]
    for corner in corners:
        figures = results[corner.name]
        values = " | ".join(_cell(figures, *column[:2], column[3]) for column in COLUMNS)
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


def comparison_table(lines):
    table = ["| Crossing | Figure | Fleck | signoff sim | Difference (%) | Agrees |",
             "|---|---|---:|---:|---:|---|"]
    for name, figure, own, other, agrees in lines:
        if own is None:
            own_text, difference = "no figure", "-"
        else:
            own_text = f"{own:.6g}"
            difference = f"{100 * abs(own - other) / abs(other):.2g}" if other else "-"
        table.append(f"| {name} | {figure} | {own_text} | {other:.6g} | {difference} "
                     f"| {'yes' if agrees else 'no'} |")
    return "\n".join(table) + "\n"


def report(context, corners, locked, results, failures, rows, comparison):
    runs = len(corners) * len(BENCHES)
    binding = [row for row in rows if not row.stretch]
    failed = [row for row in binding if not row.holds(worst(row, results)[1])]
    missed = [row for row in rows if row.stretch and not row.holds(worst(row, results)[1])]

    text = [
        "# Envelope detector at the crossing corners",
        "",
        "## 1 Crossings",
        "",
        "The locked corners pair slow transistors with high resistance and capacitance and "
        "fast transistors with low. The detector has no layout yet, so the crossings below are "
        "run once outside CI on its schematic with the bias and detect benches. The first is "
        "the locked slow corner at -40 C, the second the locked fast corner at 85 C with VDD "
        f"lowered to {corners[1].vdd:g} V, and the others pair slow and fast transistors with "
        "the opposite passives at each temperature. IBIAS is 10 nA at every crossing.",
        "",
        "| Crossing | Transistors | VDD (V) | Temperature (C) | Res and cap |",
        "|---|---|---:|---:|---|",
    ]
    text += [f"| {c.name} | {c.process} | {c.vdd:g} | {c.temp:g} | {c.res} |" for c in corners]

    text += [
        "",
        "## 2 Figures",
        "",
        f"The figures below come from `{context['command']}`, run on {context['date']}. "
        "Each deck holds the bench's title line, the model lines of the crossing from the "
        "combined SKY130 library, the schematic of the detector and the rest of the bench. "
        "Each bench runs in its own folder with one ngspice thread. The bias figures are the "
        "values that the bias bench prints, and the detect figures come from the post "
        "arithmetic of the detect bench. The rectified current is that of OUT held at its "
        "quiescent level, and the conversion is the change of OUT at which the net holding "
        "current with the carrier falls to zero between the two holds of the bench. The post "
        "arithmetic fails a run whose conversion moves by more than "
        f"{100 * CHECK_LIMIT:g}% when the step is halved or reltol tightened tenfold, or whose "
        f"net current at the second hold exceeds {100 * FAR_LIMIT:g}% of that at the first. "
        "The gate amplitude is the mean of the two carrier phases at the bench's step. The {runs} runs took "
        f"{context['seconds']:.0f} s with {WORKERS} ngspice processes at a time.",
        "",
        corner_table(corners, results, rows).rstrip(),
        "",
        "The offset is that of the nominal devices. Its row holds the offset of 30 mismatch "
        "samples, which are not run here, so the offset is printed and not held to a limit.",
    ]
    if failures:
        text += ["", "The following runs gave no figure and count as failures of their rows.", "",
                 "| Crossing | Bench | Failure |", "|---|---|---|"]
        text += [f"| {name} | {bench} | {message} |"
                 for (name, bench), message in sorted(failures.items())]

    text += [
        "",
        "## 3 Rows",
        "",
        "The worst figure of each row over the crossings is listed below. For the output level, "
        "which has two limits, the worst figure is the one nearest to either limit.",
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

    if comparison:
        names = list(dict.fromkeys(name for name, *_ in comparison))
        commands = [signoff_command(corner_by_name(corners, name), locked) for name in names]
        agree = all(line[-1] for line in comparison)
        text += [
            "",
            "## 4 Second opinion",
            "",
            f"The crossings {' and '.join(names)} are locked corners, the second at another "
            "supply, so `signoff sim` can run them on the schematic as well. Its run folders "
            "come from the commands below, each run with build/venv/bin first on PATH, and "
            "their logs are read by the same functions.",
            "",
            *[f"    {command}" for command in commands if command],
            "",
            f"The figures are compared below, and must agree within {100 * AGREEMENT:g}% of the "
            "figure of `signoff sim`. The largest move of the checks is a difference of two "
            "runs and is not compared. "
            + ("They agree." if agree else "Some do not agree."),
            "",
            comparison_table(comparison).rstrip(),
        ]

    text += ["", f"## {5 if comparison else 4} Not run", "",
             "The baseband and noise benches and the mismatch samples are not run at the "
             "crossings, so the offset_mismatch, conversion_mismatch, bandwidth and sensitivity "
             "rows are not checked here. The detector has no layout, so no extracted "
             "parasitics are included."]
    return "\n".join(text).rstrip() + "\n"


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="fleck.studies.detector_crossings",
                                     description="Envelope detector benches at the crossing "
                                                 "corners")
    parser.add_argument("-o", "--report", required=True, help="report to write")
    parser.add_argument("--schematic", default=f"cells/{CELL}.spice",
                        help="schematic netlist of the detector")
    parser.add_argument("--design", default=f"designs/{CELL}.toml",
                        help="detector design input, for the kit")
    parser.add_argument("--benches", default="benches", help="folder of the bench decks")
    parser.add_argument("--runs", default="build/runs/detector_crossings",
                        help="folder of run folders")
    parser.add_argument("--second-opinion", nargs=3, action="append", default=[],
                        metavar=("CROSSING", "BENCH", "FOLDER"),
                        help="compare a crossing with the figures of another run folder of "
                             "the bench, such as one of signoff sim")
    args = parser.parse_args(argv)

    try:
        kit = load_design(args.design)["design"]["kit"]
        locked, corners = detector_crossings()
        rows = load_rows()
        names = [corner.name for corner in corners]
        for name, bench, _ in args.second_opinion:
            if name not in names or bench not in BENCHES:
                raise DesignError(f"second opinion {name} {bench}: the crossings are "
                                  f"{', '.join(names)} and the benches {', '.join(BENCHES)}")

        # The second opinions are read first, because a garbled one would
        # otherwise only show after the runs.
        references = {(name, bench): bench_figures(bench, folder, SIGNOFF_LOG)
                      for name, bench, folder in args.second_opinion}

        start = time.monotonic()
        results, failures = measure(args.schematic, args.benches, kit, args.runs, corners)
        seconds = time.monotonic() - start

        comparison = compare(results, references)
        context = {"command": shlex.join(["python", "-m", "fleck.studies.detector_crossings", *argv]),
                   "date": datetime.date.today().isoformat(), "seconds": seconds}
        text = report(context, corners, locked, results, failures, rows, comparison)
        Path(args.report).parent.mkdir(parents=True, exist_ok=True)
        Path(args.report).write_text(text)
    except FleckError as error:
        print(f"fleck.studies.detector_crossings: error: {error}", file=sys.stderr)
        return 2

    sys.stdout.write(corner_table(corners, results, rows))
    for (name, bench), message in sorted(failures.items()):
        print(f"fleck.studies.detector_crossings: {name} {bench}: {message}", file=sys.stderr)
    binding = [row for row in rows if not row.stretch]
    held = all(row.holds(worst(row, results)[1]) for row in binding)
    agreed = all(line[-1] for line in comparison)
    if not held:
        print("fleck.studies.detector_crossings: a binding row fails at a crossing", file=sys.stderr)
    if not agreed:
        print("fleck.studies.detector_crossings: a second opinion does not agree", file=sys.stderr)
    return 0 if held and agreed else 1


if __name__ == "__main__":
    sys.exit(main())
