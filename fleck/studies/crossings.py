# ==============================================================================
# crossings.py    Block benches at the crossing corners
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
from dataclasses import dataclass, replace
from pathlib import Path

from fleck.design import load_block, read_toml
from fleck.errors import BenchError, DesignError, FleckError, SimulationError
from fleck.spice.corners import LIMITS, corner_by_name, header, locked_corners
from fleck.spice.ngspice import LOG_NAME, run_deck
from fleck.spice.post import sparam_bench, supply_figures

CELL        = "step_attenuator"
CONFIG      = "signoff/step_attenuator.toml"
BENCHES     = ("sparam", "supply")
FIGURES     = {
    "sparam": ("step_error_db", "insertion_loss_db", "return_loss_db", "output_return_loss_db",
               "phase_spread_deg", "skrf_delta_db"),
    "supply": ("idd_max_na",),
}
LOW_VDD     = 1.62
OPPOSITE    = {"high": "low", "low": "high"}
WORKERS     = 2
TIMEOUT_S   = 900
AGREEMENT   = 0.01
SIGNOFF_LOG = "run.log"


# ------------------------------------------------------------------------------
# Crossing corners
# ------------------------------------------------------------------------------

def _temperature_tag(temp):
    return f"m{-temp:g}c" if temp < 0 else f"{temp:g}c"


def crossing_corners(locked=None):
    """ss -40 C, ff 85 C at the low supply, and ss and ff with the opposite
    passives at each locked temperature."""
    locked = locked if locked is not None else locked_corners()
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


def describe(corner):
    return (f"{corner.process}, {corner.vdd:g} V, {corner.temp:g} C, "
            f"res {corner.res}, cap {corner.cap}")


def signoff_command(corner, locked):
    """The signoff sim command of a crossing that is a locked corner at
    another supply, or None for a pairing that no locked corner holds."""
    for other in locked:
        if (other.process, other.temp, other.res, other.cap) == \
           (corner.process, corner.temp, corner.res, corner.cap):
            at = "" if other.vdd == corner.vdd else f" --at vdd={corner.vdd:g}"
            return (f"signoff sim {CONFIG} {' '.join(BENCHES)} --corner {other.name}{at} "
                    f"--samples 0")
    return None


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def _read(path, what):
    path = Path(path)
    try:
        return path.read_text()
    except FileNotFoundError:
        raise DesignError(f"{path}: {what} not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DesignError(f"{path}: {what} cannot be read ({error})") from None


def read_netlist(path):
    text = _read(path, "extracted netlist")
    if not re.search(rf"^\.subckt\s+{CELL}\s", text, re.MULTILINE | re.IGNORECASE):
        raise DesignError(f"{path}: no .subckt {CELL} in the extracted netlist")
    if not re.search(r"^\.ends\b", text, re.MULTILINE | re.IGNORECASE):
        raise DesignError(f"{path}: the extracted netlist has no .ends")
    if re.search(r"^\.end\s*$", text, re.MULTILINE | re.IGNORECASE):
        raise DesignError(f"{path}: the extracted netlist holds an .end line")
    return text


def read_bench(path):
    text = _read(path, "bench deck")
    lines = text.splitlines()
    if not lines or not lines[0].strip():
        raise DesignError(f"{path}: the bench deck has no title line")
    if not any(line.strip().lower() == ".end" for line in lines):
        raise DesignError(f"{path}: the bench deck has no .end line")
    return text


def crossing_deck(bench, netlist, kit, corner):
    """Title of the bench, the corner's model lines, the extracted block and
    the bench body."""
    title, *body = bench.splitlines()
    return "\n".join([title, header(kit, corner).rstrip(), "", netlist.rstrip(), "",
                      *body]).rstrip() + "\n"


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def bench_figures(bench, folder, frequency, log_name=LOG_NAME):
    """Figures of one bench run folder, read by the bench's post functions."""
    folder = Path(folder)
    try:
        if bench == "sparam":
            figures, _ = sparam_bench(folder, frequency)
        elif bench == "supply":
            log = folder / log_name
            try:
                text = log.read_text(errors="replace")
            except FileNotFoundError:
                raise BenchError(f"{log}: bench log not found") from None
            figures, _ = supply_figures(text)
        else:
            raise DesignError(f"no bench named {bench}; the crossings run {', '.join(BENCHES)}")
    except BenchError as error:
        raise SimulationError(f"{bench} in {folder}: {error}") from None

    missing = [name for name in FIGURES[bench] if name not in figures]
    if missing:
        raise SimulationError(f"{bench} in {folder}: no figure {', '.join(missing)}")
    for name in FIGURES[bench]:
        if not math.isfinite(figures[name]):
            raise SimulationError(f"{bench} in {folder}: {name} = {figures[name]} is not finite")
    return {name: figures[name] for name in FIGURES[bench]}


def measure(netlist_path, bench_folder, kit, run_root, frequency, corners):
    """Figures of each bench at each crossing, two ngspice processes at a time."""
    netlist = read_netlist(netlist_path)
    benches = {bench: read_bench(Path(bench_folder) / f"{bench}.sp") for bench in BENCHES}

    # Each run folder is emptied first, because a stale output file would stand
    # in for one that a failed run did not write.
    def one(corner, bench):
        folder = Path(run_root) / corner.name / bench
        shutil.rmtree(folder, ignore_errors=True)
        run_deck(crossing_deck(benches[bench], netlist, kit, corner), folder, timeout_s=TIMEOUT_S)
        return bench_figures(bench, folder, frequency)

    results = {corner.name: {} for corner in corners}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {(corner.name, bench): pool.submit(one, corner, bench)
                   for corner in corners for bench in BENCHES}
        try:
            for (name, bench), future in futures.items():
                results[name][bench] = future.result()
        except FleckError:
            for future in futures.values():
                future.cancel()
            raise
    return results


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Row:
    name:    str
    bench:   str
    figure:  str
    sense:   str
    limit:   float
    unit:    str
    stretch: bool = False

    def holds(self, value):
        return value <= self.limit if self.sense == "max" else value >= self.limit

    def limit_text(self):
        word = "at most" if self.sense == "max" else "at least"
        return f"{word} {self.limit:g} {self.unit}"


def load_rows(path=LIMITS):
    """Rows of the specification on the figures of the sparam and supply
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
        senses = [sense for sense in ("max", "min") if sense in entry]
        if len(senses) != 1 or not isinstance(entry[senses[0]], (int, float)):
            raise DesignError(f"{path}: row {entry.get('name')} needs one numeric max or min")
        rows.append(Row(entry["name"], bench, figure, senses[0], float(entry[senses[0]]),
                        entry.get("unit", ""), bool(entry.get("stretch", False))))
    if not rows:
        raise DesignError(f"{path}: no rows on the {' or '.join(BENCHES)} benches")
    return rows


def worst(row, results):
    """Crossing and value of the worst figure of a row."""
    values = {name: figures[row.bench][row.figure] for name, figures in results.items()}
    pick = max if row.sense == "max" else min
    name = pick(values, key=values.get)
    return name, values[name]


def failing(rows, results):
    """Rows that fail at each crossing."""
    return {name: [row for row in rows if not row.holds(figures[row.bench][row.figure])]
            for name, figures in results.items()}


def compare(results, references, tolerance=AGREEMENT):
    """Own figures against those of other run folders, as (crossing, figure,
    own, other, agrees)."""
    lines = []
    for (name, bench), figures in references.items():
        if name not in results:
            raise DesignError(f"no crossing named {name} to compare")
        for figure, other in figures.items():
            own = results[name][bench][figure]
            lines.append((name, figure, own, other, abs(own - other) <= tolerance))
    return lines


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

COLUMNS = (("sparam", "step_error_db",         "Step error (dB)",         "{:.3f}"),
           ("sparam", "insertion_loss_db",     "0 dB loss (dB)",          "{:.3f}"),
           ("sparam", "return_loss_db",        "Return loss (dB)",        "{:.2f}"),
           ("sparam", "output_return_loss_db", "Output return loss (dB)", "{:.2f}"),
           ("sparam", "phase_spread_deg",      "Phase spread (deg)",      "{:.3f}"),
           ("sparam", "skrf_delta_db",         "scikit-rf delta (dB)",    "{:.1e}"),
           ("supply", "idd_max_na",            "Static current (nA)",     "{:.4f}"))


def _row_names(rows):
    if not rows:
        return "none"
    return ", ".join(row.name + (" (stretch)" if row.stretch else "") for row in rows)


def corner_table(corners, results, rows):
    fails = failing(rows, results)
    lines = ["| Crossing | " + " | ".join(title for _, _, title, _ in COLUMNS) + " | Rows failing |",
             "|---" + "|---:" * len(COLUMNS) + "|---|"]
    for corner in corners:
        figures = results[corner.name]
        values = " | ".join(form.format(figures[bench][figure])
                            for bench, figure, _, form in COLUMNS)
        lines.append(f"| {corner.name} | {values} | {_row_names(fails[corner.name])} |")
    return "\n".join(lines) + "\n"


def row_table(rows, results):
    lines = ["| Row | Limit | Worst | Crossing | Status |", "|---|---|---:|---|---|"]
    for row in rows:
        name, value = worst(row, results)
        status = "holds" if row.holds(value) else "fails"
        if row.stretch:
            status += " (stretch)"
        lines.append(f"| {row.name} | {row.limit_text()} | {value:.4g} {row.unit} | {name} "
                     f"| {status} |")
    return "\n".join(lines) + "\n"


def comparison_table(lines):
    table = ["| Crossing | Figure | Fleck | signoff sim | Difference | Agrees |",
             "|---|---|---:|---:|---:|---|"]
    for name, figure, own, other, agrees in lines:
        table.append(f"| {name} | {figure} | {own:.6g} | {other:.6g} | {abs(own - other):.1e} "
                     f"| {'yes' if agrees else 'no'} |")
    return "\n".join(table) + "\n"


def report(context, corners, locked, results, rows, comparison):
    runs = len(corners) * len(BENCHES)
    binding = [row for row in rows if not row.stretch]
    failed = [row for row in binding if not row.holds(worst(row, results)[1])]
    missed = [row for row in rows if row.stretch and not row.holds(worst(row, results)[1])]

    text = [
        "# Step attenuator at the crossing corners",
        "",
        "## 1 Crossings",
        "",
        "The locked corners pair slow transistors with high resistance and capacitance and "
        "fast transistors with low. The crossings below are run once outside CI on the "
        "extracted block with its sparam and supply benches. The first is the locked slow "
        "corner at -40 C, the second the locked fast corner at 85 C with VDD lowered to "
        f"{LOW_VDD:g} V, and the others pair slow and fast transistors with the opposite "
        "passives at each temperature.",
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
        "Each deck holds the bench's title line, the model lines "
        "of the crossing from the combined SKY130 library, the extracted block and the rest of "
        "the bench. Each bench runs in its own folder with one ngspice thread, and the figures "
        f"are read by the post functions of the benches at {context['frequency'] / 1e9:g} GHz. "
        f"The {runs} runs took {context['seconds']:.0f} s with {WORKERS} ngspice processes at "
        "a time.",
        "",
        corner_table(corners, results, rows).rstrip(),
        "",
        "## 3 Rows",
        "",
        "The worst figure of each row over the crossings is listed below.",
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
            "supply, so `signoff sim` can run them as well. Its run folders come from the "
            "commands below, and their outputs are read by the same post functions. Note that "
            "`signoff sim` extracts the block itself.",
            "",
            *[f"    {command}" for command in commands if command],
            "",
            f"The figures are compared below, and must agree within {AGREEMENT:g} in their units. "
            + ("They agree." if agree else "Some do not agree."),
            "",
            comparison_table(comparison).rstrip(),
        ]

    text += ["", f"## {5 if comparison else 4} Not run", "",
             "The compression bench and the mismatch samples are not run at the crossings."]
    return "\n".join(text).rstrip() + "\n"


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="fleck.studies.crossings",
                                     description="Block benches at the crossing corners")
    parser.add_argument("--netlist", required=True, help="extracted netlist of the block")
    parser.add_argument("-o", "--report", required=True, help="report to write")
    parser.add_argument("--design", default="designs/step_attenuator.toml",
                        help="block design input, for the kit and the frequency")
    parser.add_argument("--benches", default="benches", help="folder of the bench decks")
    parser.add_argument("--runs", default="build/runs/crossings", help="folder of run folders")
    parser.add_argument("--second-opinion", nargs=3, action="append", default=[],
                        metavar=("CROSSING", "BENCH", "FOLDER"),
                        help="compare a crossing with the figures of another run folder of "
                             "the bench, such as one of signoff sim")
    args = parser.parse_args(argv)

    try:
        design = load_block(args.design)
        kit = design["design"]["kit"]
        frequency = design["bench"]["frequency_ghz"] * 1e9
        locked = locked_corners()
        corners = crossing_corners(locked)
        rows = load_rows()
        names = [corner.name for corner in corners]
        for name, bench, _ in args.second_opinion:
            if name not in names or bench not in BENCHES:
                raise DesignError(f"second opinion {name} {bench}: the crossings are "
                                  f"{', '.join(names)} and the benches {', '.join(BENCHES)}")

        start = time.monotonic()
        results = measure(args.netlist, args.benches, kit, args.runs, frequency, corners)
        seconds = time.monotonic() - start

        references = {(name, bench): bench_figures(bench, folder, frequency, SIGNOFF_LOG)
                      for name, bench, folder in args.second_opinion}
        comparison = compare(results, references)
        context = {"command": shlex.join(["python", "-m", "fleck.studies.crossings", *argv]),
                   "date": datetime.date.today().isoformat(),
                   "frequency": frequency, "seconds": seconds}
        text = report(context, corners, locked, results, rows, comparison)
        Path(args.report).parent.mkdir(parents=True, exist_ok=True)
        Path(args.report).write_text(text)
    except FleckError as error:
        print(f"fleck.studies.crossings: error: {error}", file=sys.stderr)
        return 2

    sys.stdout.write(corner_table(corners, results, rows))
    binding = [row for row in rows if not row.stretch]
    held = all(row.holds(worst(row, results)[1]) for row in binding)
    agreed = all(line[-1] for line in comparison)
    if not held:
        print("fleck.studies.crossings: a binding row fails at a crossing", file=sys.stderr)
    if not agreed:
        print("fleck.studies.crossings: a second opinion does not agree", file=sys.stderr)
    return 0 if held and agreed else 1


if __name__ == "__main__":
    sys.exit(main())
