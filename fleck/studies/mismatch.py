# ==============================================================================
# mismatch.py    Step error statistics of mismatch sample runs
# ==============================================================================

import argparse
import datetime
import re
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

from fleck.design import spec_entries
from fleck.errors import DesignError, FleckError
from fleck.record import write_atomic
from fleck.run_values import SAMPLE_WHERE, value_lines
from fleck.text import finite_number

FIGURE       = "sparam.step_error_db"
VALUES       = Path("spec") / "values.csv"
DECK         = "run.sp"
SEED_LINE    = re.compile(r"^\.option\s+seed\s*=\s*(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
TITLE_LINE   = re.compile(r"\* run at (.+)")
NETLISTS     = {"layout": "extracted block", "schematic": "schematic"}


class MismatchError(FleckError):
    """A sample run, or a row of the specification, that cannot be used."""


# ------------------------------------------------------------------------------
# Specification rows
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Row:
    name:    str
    limit:   float
    unit:    str
    about:   str
    samples: int


def _spec_entries(path):
    try:
        return spec_entries(path)
    except DesignError as error:
        raise MismatchError(str(error)) from None


def _row(path, entry):
    limit = entry.get("max")
    if isinstance(limit, bool) or not isinstance(limit, (int, float)) or "min" in entry:
        raise MismatchError(f"{path}: row {entry.get('name')} needs one numeric max")
    return Row(str(entry.get("name")), float(limit), str(entry.get("unit", "")),
               str(entry.get("about", "")), int(entry.get("samples", 0)))


def figure_rows(config, figure=FIGURE):
    """The mismatch row of a figure and its row at the corners."""
    entries = [(path, entry) for path, entry in _spec_entries(config)
               if entry.get("figure") == figure and not entry.get("stretch", False)]
    sampled = [(path, entry) for path, entry in entries if "samples" in entry]
    nominal = [(path, entry) for path, entry in entries if "samples" not in entry]
    if len(sampled) != 1 or len(nominal) != 1:
        raise MismatchError(f"{config}: {figure} needs one row on mismatch samples and one "
                            f"without, not {len(sampled)} and {len(nominal)}")
    return _row(*sampled[0]), _row(*nominal[0])


# ------------------------------------------------------------------------------
# Sample runs
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Sample:
    number: int
    seed:   int
    value:  float


@dataclass
class SampleRun:
    folder:  Path
    corner:  str
    title:   str
    netlist: str
    nominal: float
    samples: list


def _value(text, where):
    return finite_number(text, MismatchError, f"{where}: value {text!r}")


def _read_values(path, row, nominal_row):
    sampled, nominal = {}, {}
    for where, fields in value_lines(path, MismatchError):
        name, place, value, unit, netlist = fields
        if name not in (row.name, nominal_row.name):
            continue
        if unit != row.unit:
            raise MismatchError(f"{where}: unit {unit!r} where {row.unit!r} is due")
        if name == nominal_row.name:
            nominal[place, netlist] = _value(value, where)
            continue
        match = SAMPLE_WHERE.fullmatch(place)
        if not match:
            raise MismatchError(f"{where}: {place!r} is not 'CORNER sample N'")
        sample = int(match.group(2))
        if sample < 1:
            raise MismatchError(f"{where}: sample numbers start at 1")
        if sample in sampled:
            raise MismatchError(f"{where}: sample {sample} is listed twice")
        sampled[sample] = (match.group(1), _value(value, where), netlist)
    return sampled, nominal


def _seed(deck, sample):
    try:
        text = deck.read_text()
    except FileNotFoundError:
        raise MismatchError(f"{deck}: run deck of sample {sample} not found") from None
    seeds = SEED_LINE.findall(text)
    if len(seeds) != 1 or not seeds[0].isdigit():
        raise MismatchError(f"{deck}: needs one '.option seed=N' line, has {seeds}")
    title = TITLE_LINE.fullmatch(text.splitlines()[0].strip()) if text.strip() else None
    return int(seeds[0]), title.group(1) if title else ""


def read_run(folder, row, nominal_row, count, bench=FIGURE.partition(".")[0]):
    """Samples 1 to count of the figure in a run of signoff sim, with their seeds."""
    folder = Path(folder)
    path = folder / VALUES
    sampled, nominal = _read_values(path, row, nominal_row)

    # Sample range
    if not sampled:
        raise MismatchError(f"{path}: no rows {row.name}")
    last = max(sampled)
    if last < count:
        raise MismatchError(f"{path}: holds samples up to {last}, fewer than the {count} asked")
    if last > count:
        raise MismatchError(f"{path}: holds samples up to {last}, more than the {count} asked")
    missing = [k for k in range(1, count + 1) if k not in sampled]
    if missing:
        raise MismatchError(f"{path}: lacks samples {', '.join(map(str, missing[:10]))}")

    # One corner and one netlist
    corners = {corner for corner, _, _ in sampled.values()}
    netlists = {netlist for _, _, netlist in sampled.values()}
    if len(corners) != 1 or len(netlists) != 1:
        raise MismatchError(f"{path}: the samples span corners {sorted(corners)} and "
                            f"netlists {sorted(netlists)}")
    corner, netlist = corners.pop(), netlists.pop()
    if (corner, netlist) not in nominal:
        raise MismatchError(f"{path}: no row {nominal_row.name} at {corner} on the {netlist}")

    samples, titles = [], set()
    for k in range(1, count + 1):
        seed, title = _seed(folder / "spec" / bench / f"{corner}_sample_{k}" / DECK, k)
        samples.append(Sample(k, seed, sampled[k][1]))
        titles.add(title)
    return SampleRun(folder, corner, titles.pop() if len(titles) == 1 else "", netlist,
                     nominal[corner, netlist], samples)


# ------------------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Statistics:
    count:        int
    mean:         float
    sigma:        float
    worst:        float
    worst_sample: int
    over:         int


def sample_statistics(samples, limit):
    """Count, mean, sample sigma and largest value of a set of samples. The
    first listed wins a tie, and over counts the values above the limit."""
    if len(samples) < 2:
        raise MismatchError(f"{len(samples)} samples give no sigma")
    values = [s.value for s in samples]
    worst = max(samples, key=lambda s: s.value)
    return Statistics(len(values), statistics.fmean(values), statistics.stdev(values),
                      worst.value, worst.number, sum(v > limit for v in values))


@dataclass(frozen=True)
class Comparison:
    count:           int
    differing_seeds: list
    largest:         float
    largest_sample:  int
    nominal:         float
    first:           Statistics
    against:         Statistics


def compare(run, against, first, limit):
    """The first samples of a run against a run of that many samples."""
    if (run.corner, run.netlist) != (against.corner, against.netlist):
        raise MismatchError(f"{run.folder} ran at {run.corner} on the {run.netlist}, "
                            f"{against.folder} at {against.corner} on the {against.netlist}")
    if len(run.samples) < first or len(against.samples) != first:
        raise MismatchError(f"{run.folder} holds {len(run.samples)} and {against.folder} "
                            f"{len(against.samples)} samples, not {first} to compare")
    pairs = list(zip(run.samples[:first], against.samples))
    differing = [a.number for a, b in pairs if a.seed != b.seed]
    largest = max(pairs, key=lambda pair: abs(pair[0].value - pair[1].value))
    return Comparison(first, differing, abs(largest[0].value - largest[1].value),
                      largest[0].number, abs(run.nominal - against.nominal),
                      sample_statistics(run.samples[:first], limit),
                      sample_statistics(against.samples, limit))


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def _table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    line = lambda cells: "| " + " | ".join(str(c).ljust(w) for c, w in zip(cells, widths)) + " |"
    return "\n".join([line(header), "|" + "|".join("-" * (w + 2) for w in widths) + "|",
                      *(line(row) for row in rows)])


def _over(stats):
    return f"{stats.over} of {stats.count} ({100.0 * stats.over / stats.count:.1f}%)"


def _seed_sentence(run):
    if all(s.seed == s.number for s in run.samples):
        return f"sample k runs with seed k (seeds 1 to {len(run.samples)})"
    odd = next(s for s in run.samples if s.seed != s.number)
    return f"the seeds are not the sample numbers (sample {odd.number} runs with seed {odd.seed})"


def _draw_sentence(comparison):
    if not comparison.differing_seeds:
        return (f"Samples 1 to {comparison.count} of both runs ran with the same seeds, so each "
                f"pair is the same mismatch draw.")
    listed = ", ".join(map(str, comparison.differing_seeds[:10]))
    return (f"Samples {listed} of the two runs ran with different seeds, so those pairs are "
            f"not the same mismatch draw.")


def report_text(name, command, date, row, nominal_row, run, against, stats, comparison):
    unit = row.unit
    corner = f"{run.corner} ({run.title})" if run.title else run.corner
    rule = "<!-- " + "=" * 74 + " -->"
    first, other = comparison.first, comparison.against

    results = _table(
        ["Figure", "Value"],
        [["Samples", stats.count],
         [f"Mean ({unit})", f"{stats.mean:.4f}"],
         [f"Sigma ({unit})", f"{stats.sigma:.4f}"],
         [f"Worst ({unit})", f"{stats.worst:.4f} at sample {stats.worst_sample}"],
         [f"Samples over {row.limit:g} {unit}", _over(stats)]])

    agreement = _table(
        ["Figure", f"First {comparison.count} of {run.folder}", str(against.folder)],
        [["Samples", first.count, other.count],
         [f"Mean ({unit})", f"{first.mean:.6f}", f"{other.mean:.6f}"],
         [f"Sigma ({unit})", f"{first.sigma:.6f}", f"{other.sigma:.6f}"],
         [f"Worst ({unit})", f"{first.worst:.6f} at sample {first.worst_sample}",
          f"{other.worst:.6f} at sample {other.worst_sample}"],
         [f"Samples over {row.limit:g} {unit}", _over(first), _over(other)]])

    about = nominal_row.about[:1].lower() + nominal_row.about[1:]
    return f"""{rule}
<!-- {name}    Step error on {stats.count} mismatch samples -->
{rule}

Generated by `{command}` from the {stats.count}-sample run of {date}. Do not edit: rerun make mc300.

# Step error on {stats.count} mismatch samples

## 1 Runs

The figure is the step error ({FIGURE}), the {about}, on the {NETLISTS.get(run.netlist, run.netlist)}. make mc300 runs the sparam bench with signoff sim on {stats.count} fixed-seed mismatch samples into {run.folder} and on {comparison.count} samples into {against.folder}, and then writes this report. The samples run at the corner {corner}, and {_seed_sentence(run)}. The sign-off row {row.name} holds each of its {row.samples} samples to at most {row.limit:g} {unit}.

## 2 Results

The statistics of the {stats.count} samples are listed below. Sigma is the sample standard deviation (n - 1).

{results}

## 3 Agreement with the {comparison.count}-sample run

{_draw_sentence(comparison)} The following table compares the first {comparison.count} samples of {run.folder} with the {comparison.count} samples of {against.folder}.

{agreement}

The largest difference between a sample of one run and the same sample of the other is {comparison.largest:.2g} {unit}, at sample {comparison.largest_sample}. The nominal run at {run.corner}, which has no mismatch, differs by {comparison.nominal:.2g} {unit} between the two runs.
"""


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def run_date(folder):
    """UTC date on which signoff wrote the values of a run."""
    path = Path(folder) / VALUES
    try:
        stamp = path.stat().st_mtime
    except FileNotFoundError:
        raise MismatchError(f"{path}: values file not found") from None
    return datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc).date().isoformat()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fleck.studies.mismatch",
                                     description="Step error statistics of mismatch sample runs")
    parser.add_argument("run", help="--out folder of signoff sim")
    parser.add_argument("--samples", type=int, required=True, help="samples the run must hold")
    parser.add_argument("--first", type=int, required=True, help="samples to compare")
    parser.add_argument("--against", required=True, help="--out folder of a run of --first samples")
    parser.add_argument("--config", default="signoff/step_attenuator.toml",
                        help="sign-off configuration that holds the rows")
    parser.add_argument("--date", help="date of the report, by default that of the run (UTC)")
    parser.add_argument("-o", "--report", required=True, help="report to write")
    args = parser.parse_args(argv)
    command = "python -m fleck.studies.mismatch " + " ".join(sys.argv[1:] if argv is None else argv)
    if not 2 <= args.first <= args.samples:
        parser.error("--first must lie between 2 and --samples")

    try:
        row, nominal_row = figure_rows(args.config)
        run = read_run(args.run, row, nominal_row, args.samples)
        against = read_run(args.against, row, nominal_row, args.first)
        stats = sample_statistics(run.samples, row.limit)
        comparison = compare(run, against, args.first, row.limit)
        date = args.date or run_date(args.run)
        text = report_text(Path(args.report).name, command, date, row, nominal_row, run,
                           against, stats, comparison)
        write_atomic(args.report, text)
    except FleckError as error:
        print(f"fleck.studies.mismatch: error: {error}", file=sys.stderr)
        return 2

    print(f"{stats.count} samples: mean {stats.mean:.4f} {row.unit}, sigma {stats.sigma:.4f} "
          f"{row.unit}, worst {stats.worst:.4f} {row.unit} at sample {stats.worst_sample}, "
          f"{stats.over} over {row.limit:g} {row.unit}")
    print(f"first {args.first} against {args.against}: seeds differ at "
          f"{comparison.differing_seeds or 'no sample'}, largest difference "
          f"{comparison.largest:.2g} {row.unit} at sample {comparison.largest_sample}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
