# ==============================================================================
# detector_mismatch.py    Envelope detector figures on mismatch samples
# ==============================================================================

import argparse
import datetime
import math
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

from fleck.design import read_toml, spec_entries
from fleck.errors import DesignError, FleckError
from fleck.record import write_atomic
from fleck.run_values import SAMPLE_WHERE, value_lines
from fleck.studies.mismatch import DECK, NETLISTS, SEED_LINE, TITLE_LINE, VALUES
from fleck.text import finite_number

PROGRAM   = "python -m fleck.studies.detector_mismatch"
SUPPLY    = "bias.idd_na"
OFFSET    = "bias.offset_mv"
AGREEMENT = 1.5

# Unit and name of each hand-modelled figure
HAND = {SUPPLY: ("nA", "supply current"), OFFSET: ("mV", "offset")}

# Figures that are the magnitude of a difference whose mean is zero
MAGNITUDES = {OFFSET}


class DetectorMismatchError(FleckError):
    """A sample run, design record or row of the specification that cannot be used."""


# ------------------------------------------------------------------------------
# Specification rows
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Row:
    name:    str
    figure:  str
    sense:   str
    limit:   float
    unit:    str

    @property
    def bench(self):
        return self.figure.partition(".")[0]


@dataclass(frozen=True)
class Configuration:
    path:    Path
    rows:    list
    benches: dict


def _row(path, entry):
    name = entry["name"]
    senses = [sense for sense in ("max", "min") if sense in entry]
    if len(senses) != 1:
        raise DetectorMismatchError(f"{path}: row {name} needs one limit, a max or a min")
    sense = senses[0]
    limit = entry[sense]
    if isinstance(limit, bool) or not isinstance(limit, (int, float)) or not math.isfinite(limit):
        raise DetectorMismatchError(f"{path}: row {name} has {sense} = {limit!r}, not a number")
    return Row(name, entry["figure"], sense, float(limit), str(entry.get("unit", "")))


def read_configuration(config):
    """Rows on mismatch samples of a sign-off configuration, and the bench of
    every row, which tells the benches of a run from its values file."""
    try:
        entries = spec_entries(config)
    except DesignError as error:
        raise DetectorMismatchError(str(error)) from None

    rows, benches = [], {}
    for path, entry in entries:
        name, figure = entry.get("name"), entry.get("figure")
        if not isinstance(name, str) or not isinstance(figure, str) or "." not in figure:
            raise DetectorMismatchError(f"{path}: row {name!r} needs a name and a figure "
                                        f"BENCH.NAME, not {figure!r}")
        if name in benches:
            raise DetectorMismatchError(f"{path}: row {name} is defined twice")
        benches[name] = figure.partition(".")[0]
        if "samples" in entry and not entry.get("stretch", False):
            rows.append(_row(path, entry))

    if not rows:
        raise DetectorMismatchError(f"{config}: no row on mismatch samples")
    return Configuration(Path(config), rows, benches)


# ------------------------------------------------------------------------------
# Sample runs
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Sample:
    number: int
    seed:   object
    value:  float


@dataclass
class Run:
    folder:  Path
    corner:  str
    netlist: str
    title:   str
    rows:    list
    seeds:   dict
    figures: dict


def _read_values(path, configuration):
    rows = {row.name: row for row in configuration.rows}
    sampled, benches = {}, set()
    for where, (name, place, value, unit, netlist) in value_lines(path, DetectorMismatchError):
        if name in configuration.benches:
            benches.add(configuration.benches[name])
        row = rows.get(name)
        if row is None:
            continue

        if unit != row.unit:
            raise DetectorMismatchError(f"{where}: unit {unit!r} where {row.unit!r} is due")
        match = SAMPLE_WHERE.fullmatch(place)
        if not match:
            raise DetectorMismatchError(f"{where}: {place!r} is not 'CORNER sample N'")
        sample = int(match.group(2))
        if sample < 1:
            raise DetectorMismatchError(f"{where}: sample numbers start at 1")
        samples = sampled.setdefault(name, {})
        if sample in samples:
            raise DetectorMismatchError(f"{where}: sample {sample} of {name} is listed twice")
        reading = finite_number(value, DetectorMismatchError, f"{where}: value {value!r}")
        samples[sample] = (match.group(1), netlist, reading)
    return sampled, benches


def _check_range(path, row, samples, count):
    last = max(samples)
    if last < count:
        raise DetectorMismatchError(f"{path}: {row.name} holds samples up to {last}, fewer "
                                    f"than the {count} asked")
    if last > count:
        raise DetectorMismatchError(f"{path}: {row.name} holds samples up to {last}, more "
                                    f"than the {count} asked")
    missing = [k for k in range(1, count + 1) if k not in samples]
    if missing:
        raise DetectorMismatchError(f"{path}: {row.name} lacks samples "
                                    f"{', '.join(map(str, missing[:10]))}")


def _seed(deck, sample):
    """Seed and corner title of a sample's run deck, or None and no title
    where the deck is not in the run folder."""
    try:
        text = deck.read_text()
    except FileNotFoundError:
        return None, ""
    except (OSError, UnicodeDecodeError) as problem:
        raise DetectorMismatchError(f"{deck}: run deck of sample {sample} cannot be read "
                                    f"({problem})") from None
    seeds = SEED_LINE.findall(text)
    if len(seeds) != 1 or not seeds[0].isdigit():
        raise DetectorMismatchError(f"{deck}: needs one '.option seed=N' line, has {seeds}")
    title = TITLE_LINE.fullmatch(text.splitlines()[0].strip()) if text.strip() else None
    return int(seeds[0]), title.group(1) if title else ""


def read_run(folder, configuration, count):
    """Samples 1 to count of each row on mismatch samples whose bench ran in a
    folder of signoff sim, with the seeds of the decks that the folder holds."""
    folder = Path(folder)
    path = folder / VALUES
    sampled, benches = _read_values(path, configuration)
    rows = [row for row in configuration.rows if row.bench in benches]
    if not rows:
        raise DetectorMismatchError(f"{path}: holds no row of a bench that has rows on "
                                    f"mismatch samples in {configuration.path}")

    # Sample range of each row
    places = set()
    for row in rows:
        if row.name not in sampled:
            raise DetectorMismatchError(f"{path}: no rows {row.name}, though the {row.bench} "
                                        f"bench ran")
        _check_range(path, row, sampled[row.name], count)
        places |= {(corner, netlist) for corner, netlist, _ in sampled[row.name].values()}

    # One corner and one netlist
    if len(places) != 1:
        corners = sorted({corner for corner, _ in places})
        netlists = sorted({netlist for _, netlist in places})
        raise DetectorMismatchError(f"{path}: the samples span corners {corners} and "
                                    f"netlists {netlists}")
    corner, netlist = places.pop()

    seeds, titles = {}, set()
    for bench in sorted({row.bench for row in rows}):
        for k in range(1, count + 1):
            deck = folder / "spec" / bench / f"{corner}_sample_{k}" / DECK
            seeds[bench, k], title = _seed(deck, k)
            titles.add(title)
    titles.discard("")

    figures = {row.name: [Sample(k, seeds[row.bench, k], sampled[row.name][k][2])
                          for k in range(1, count + 1)] for row in rows}
    return Run(folder, corner, netlist, titles.pop() if len(titles) == 1 else "", rows, seeds,
               figures)


@dataclass
class RunSet:
    name:    str
    runs:    list
    corner:  str
    netlist: str
    title:   str


def read_run_set(name, folders, configuration, count):
    """The runs of one set, which share a corner and a netlist and hold each
    row once."""
    runs = [read_run(folder, configuration, count) for folder in folders]
    places = {(run.corner, run.netlist) for run in runs}
    if len(places) != 1:
        listed = ", ".join(f"{run.folder} at {run.corner} on the {run.netlist}" for run in runs)
        raise DetectorMismatchError(f"the {name} runs differ in corner or netlist: {listed}")

    holders = {}
    for run in runs:
        for row in run.rows:
            if row.name in holders:
                raise DetectorMismatchError(f"{row.name} is in both {holders[row.name]} and "
                                            f"{run.folder}")
            holders[row.name] = run.folder
    titles = {run.title for run in runs} - {""}
    corner, netlist = places.pop()
    return RunSet(name, runs, corner, netlist, titles.pop() if len(titles) == 1 else "")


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
    past:         int


def figure_statistics(row, samples):
    """Mean, sigma, worst value and count past the limit of a row's samples.

    A magnitude's sigma is its root mean square, the sigma of the signed
    difference, whose mean is zero. The worst value is the largest of a max
    row and the smallest of a min row, the first listed on a tie."""
    if len(samples) < 2:
        raise DetectorMismatchError(f"{row.name}: {len(samples)} samples give no sigma")
    values = [sample.value for sample in samples]

    if row.figure in MAGNITUDES:
        negative = next((s for s in samples if s.value < 0), None)
        if negative:
            raise DetectorMismatchError(f"{row.name}: sample {negative.number} is "
                                        f"{negative.value:g}, but {row.figure} is a magnitude")
        sigma = math.sqrt(statistics.fmean(value * value for value in values))
    else:
        sigma = statistics.stdev(values)

    if row.sense == "max":
        worst = max(samples, key=lambda sample: sample.value)
        past = sum(value > row.limit for value in values)
    else:
        worst = min(samples, key=lambda sample: sample.value)
        past = sum(value < row.limit for value in values)
    return Statistics(len(values), statistics.fmean(values), sigma, worst.value, worst.number,
                      past)


# ------------------------------------------------------------------------------
# Hand model
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class HandModel:
    path:           Path
    form:           str
    sigmas:         object
    nominal_supply: object
    sigma:          dict
    bound:          dict
    terms:          dict


def _number(path, table, values, key):
    if key not in values:
        raise DetectorMismatchError(f"{path}: missing key {table}.{key}")
    value = values[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DetectorMismatchError(f"{path}: {table}.{key} = {value!r} is not a finite number")
    return float(value)


def _positive(path, table, values, key):
    value = _number(path, table, values, key)
    if not value > 0:
        raise DetectorMismatchError(f"{path}: {table}.{key} = {value:g} must be positive")
    return value


def _terms(path, values, key):
    terms = values.get(key)
    if not isinstance(terms, dict) or not terms:
        raise DetectorMismatchError(f"{path}: missing table [mismatch.{key}] of terms by device")
    return {device: _number(path, f"mismatch.{key}", terms, device) for device in terms}


def _table_of(path, record, name):
    table = record.get(name)
    if table is not None and not isinstance(table, dict):
        raise DetectorMismatchError(f"{path}: {name} must be a table")
    return table


def read_record(path):
    """Hand model of a design record. A record from before the resizing has
    an [offset] table only, and no model of the supply current."""
    path = Path(path)
    try:
        record = read_toml(path, "design record")
    except DesignError as error:
        raise DetectorMismatchError(str(error)) from None

    mismatch = _table_of(path, record, "mismatch")
    if mismatch is not None:
        positive = lambda key: _positive(path, "mismatch", mismatch, key)
        return HandModel(
            path, "mismatch", positive("sigmas"), positive("supply_na"),
            {SUPPLY: positive("supply_sigma_na"), OFFSET: positive("offset_sigma_mv")},
            {SUPPLY: positive("supply_bound_na"), OFFSET: positive("offset_bound_mv")},
            {SUPPLY: _terms(path, mismatch, "supply_terms_na"),
             OFFSET: _terms(path, mismatch, "offset_terms_mv")})

    offset = _table_of(path, record, "offset")
    if offset is not None:
        return HandModel(path, "offset", None, None,
                         {OFFSET: _positive(path, "offset", offset, "sigma_mv")},
                         {OFFSET: _positive(path, "offset", offset, "bound_mv")}, {})

    raise DetectorMismatchError(f"{path}: design record has neither a [mismatch] nor an "
                                f"[offset] table")


def agreement(hand, sigma):
    """Ratio of the hand sigma to the sample sigma, and whether it lies
    within the factor of agreement."""
    if not sigma > 0:
        raise DetectorMismatchError(f"a sample sigma of {sigma:g} gives no ratio to the hand "
                                    f"sigma")
    ratio = hand / sigma
    return ratio, 1.0 / AGREEMENT <= ratio <= AGREEMENT


@dataclass(frozen=True)
class Result:
    row:    Row
    stats:  Statistics
    hand:   object
    ratio:  object
    within: object


def set_results(run_set, model):
    """Statistics and hand comparison of each row of a run set."""
    results = []
    for run in run_set.runs:
        for row in run.rows:
            stats = figure_statistics(row, run.figures[row.name])
            hand = ratio = within = None
            if row.figure in HAND:
                unit = HAND[row.figure][0]
                if row.unit != unit:
                    raise DetectorMismatchError(f"{row.name}: unit {row.unit!r} where the hand "
                                                f"model gives {unit!r}")
                hand = model.sigma.get(row.figure)
            if hand is not None:
                ratio, within = agreement(hand, stats.sigma)
            results.append(Result(row, stats, hand, ratio, within))
    return results


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    line = lambda cells: "| " + " | ".join(str(c).ljust(w) for c, w in zip(cells, widths)) + " |"
    return "\n".join([line(header), "|" + "|".join("-" * (w + 2) for w in widths) + "|",
                      *(line(row) for row in rows)])


def number(value):
    """Four significant digits, trailing zeros kept."""
    return f"{value:#.4g}".rstrip(".")


def _limit(row):
    return f"{'at most' if row.sense == 'max' else 'at least'} {row.limit:g} {row.unit}"


def _past(stats):
    return f"{stats.past} of {stats.count} ({100.0 * stats.past / stats.count:.1f}%)"


def _seed_text(run):
    read = {key: seed for key, seed in run.seeds.items() if seed is not None}
    if not read:
        return "Not read, because the run decks are not in the folder"

    odd = sorted((k, seed) for (_, k), seed in read.items() if seed != k)
    unread = sorted({k for (_, k), seed in run.seeds.items() if seed is None})
    if odd:
        text = (f"{len(odd)} samples ran with a seed other than their number, sample "
                f"{odd[0][0]} with seed {odd[0][1]}")
    else:
        text = "Sample k ran with seed k, as read from its deck"
    if unread:
        text += (f". The decks of {len(unread)} samples, from sample {unread[0]}, are not in "
                 f"the folder, so their seeds were not read")
    return text


def _result_line(result):
    row, stats = result.row, result.stats
    unit = row.unit
    sigma = f"{number(stats.sigma)} {unit}" + (" (rms)" if row.figure in MAGNITUDES else "")
    if row.figure not in HAND:
        hand, ratio = "none", "none"
    elif result.hand is None:
        hand, ratio = "not modelled", "none"
    else:
        hand = f"{number(result.hand)} {unit}"
        ratio = f"{result.ratio:.3f}, {'within' if result.within else 'outside'} {AGREEMENT:g}"
    return [row.name, _limit(row), f"{number(stats.mean)} {unit}", sigma,
            f"{number(stats.worst)} {unit} at sample {stats.worst_sample}", _past(stats),
            hand, ratio]


def _agreement_sentence(name, results):
    modelled = [result for result in results if result.hand is not None]
    outside = [result.row.name for result in modelled if not result.within]
    if not modelled:
        return f"No row of the {name} set has a hand sigma."
    if outside:
        return (f"In the {name} set, the hand sigma of {' and '.join(outside)} lies outside a "
                f"factor of {AGREEMENT:g} of the samples.")
    return (f"Every hand sigma of the {name} set lies within a factor of {AGREEMENT:g} of the "
            f"samples.")


def _figure_limits(configuration, figure):
    limits = [f"{_limit(row)} ({row.name})" for row in configuration.rows if row.figure == figure]
    return ", ".join(limits) or "no row on mismatch samples"


def _hand_section(model, configuration):
    lines = []
    for figure, sigma in model.sigma.items():
        unit, what = HAND[figure]
        lines.append([f"{what.capitalize()} ({figure})", f"{number(sigma)} {unit}",
                      f"{number(model.bound[figure])} {unit}",
                      _figure_limits(configuration, figure)])
    bounds = table(["Figure", "Hand sigma", "Bound", "Limit"], lines)

    if model.form == "offset":
        return (f"The after record {model.path} is of the form from before the resizing. It "
                f"models the offset alone and holds no terms by device, so the supply current "
                f"has no hand sigma. The offset bound of the record is compared with the limit "
                f"below.\n\n{bounds}\n")

    text = (f"The after record {model.path} gives the hand model. The bounds lie "
            f"{model.sigmas:g} sigma from the nominal, which is {number(model.nominal_supply)} "
            f"nA for the supply current and zero for the offset by symmetry. They are compared "
            f"with the limits below.\n\n{bounds}\n")
    for figure, (unit, what) in HAND.items():
        terms, sigma = model.terms[figure], model.sigma[figure]
        lines = [[device, number(value), f"{100.0 * value * value / (sigma * sigma):.1f}%"]
                 for device, value in terms.items()]
        root = math.sqrt(sum(value * value for value in terms.values()))
        text += (f"\nThe terms of the {what} by device are listed below, each with its share "
                 f"of the variance of the record's hand sigma of {number(sigma)} {unit}. Their "
                 f"root sum of squares is {number(root)} {unit}.\n\n"
                 f"{table(['Device', f'Term ({unit})', 'Share of the variance'], lines)}\n")
    return text


def report_text(name, command, date, configuration, count, sets, results, models):
    after = sets[-1]
    rule = "<!-- " + "=" * 74 + " -->"
    corner = f"{after.corner} ({after.title})" if after.title else after.corner
    netlist = NETLISTS.get(after.netlist, after.netlist)
    both = len(sets) > 1

    # Runs
    draws = ("signoff sim draws sample k with seed k, so sample k of the before and the after "
             "set ran with the same seed." if both else "signoff sim draws sample k with seed k.")
    runs = table(["Set", "Folder", "Rows", "Seeds"],
                 [[run_set.name.capitalize(), run.folder, ", ".join(r.name for r in run.rows),
                   _seed_text(run)] for run_set in sets for run in run_set.runs])
    records = (f"{models['after'].path} after the resizing and {models['before'].path} before it"
               if both else f"{models['after'].path}")
    reported = {row.name for run_set in sets for run in run_set.runs for row in run.rows}
    left = [f"{row.name} ({row.figure})" for row in configuration.rows if row.name not in reported]
    left_sentence = ""
    if len(left) == 1:
        left_sentence = (f" The row on mismatch samples {left[0]} is not reported, because its "
                         f"bench ran in none of the folders.")
    elif left:
        left_sentence = (f" The rows on mismatch samples {', '.join(left[:-1])} and {left[-1]} "
                         f"are not reported, because their benches ran in none of the folders.")

    # Results
    header = ["Row", "Limit", "Mean", "Sigma", "Worst", "Past the limit", "Hand sigma",
              "Hand / sample"]
    magnitudes = sorted({r.row.name for rs in results.values() for r in rs
                         if r.row.figure in MAGNITUDES})
    magnitude_sentence = ""
    if magnitudes:
        magnitude_sentence = (
            f" The figure {OFFSET} of {', '.join(magnitudes)} is the magnitude of OUT - REF, so "
            f"its mean is that of the magnitudes and its sigma is the root mean square (rms). "
            f"The rms is the sigma of OUT - REF, because the mean of OUT - REF is zero by "
            f"symmetry.")
    tables = "\n\n".join(
        f"The {run_set.name} set gives the following figures.\n\n"
        f"{table(header, [_result_line(r) for r in results[run_set.name]])}\n\n"
        f"{_agreement_sentence(run_set.name, results[run_set.name])}"
        for run_set in sets)

    scope = "before and after the resizing" if both else "after the resizing"
    return f"""{rule}
<!-- {name}    Envelope detector on {count} mismatch samples -->
{rule}

Generated by `{command}` from the {count}-sample runs of {date} after the resizing. Do not edit: rerun make mc300-detector.

# Envelope detector on {count} mismatch samples

## 1 Runs

The report holds the figures of the envelope detector {scope}, on the {netlist} at the corner {corner}, each on {count} mismatch samples. {draws} The folders below were read.

{runs}

The rows and their limits come from {configuration.path} and the files it includes. The hand model comes from the design record {records}.{left_sentence}

## 2 Results

Sigma is the sample standard deviation (n - 1).{magnitude_sentence} The worst value is the largest for a row with a maximum and the smallest for a row with a minimum, the first sample on a tie. The hand sigma agrees with the samples when its ratio to the sample sigma lies between 1/{AGREEMENT:g} and {AGREEMENT:g}.

{tables}

## 3 Hand model

{_hand_section(models['after'], configuration)}"""


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def run_date(folders):
    """UTC date on which signoff wrote the latest values file of the folders."""
    stamps = []
    for folder in folders:
        path = Path(folder) / VALUES
        try:
            stamps.append(path.stat().st_mtime)
        except FileNotFoundError:
            raise DetectorMismatchError(f"{path}: values file not found") from None
    latest = datetime.datetime.fromtimestamp(max(stamps), datetime.timezone.utc)
    return latest.date().isoformat()


def main(argv=None):
    parser = argparse.ArgumentParser(prog=PROGRAM, description="Envelope detector figures on "
                                     "mismatch samples, before and after a resizing")
    parser.add_argument("--after", nargs="+", required=True, metavar="DIR",
                        help="--out folders of signoff sim after the resizing")
    parser.add_argument("--after-record", required=True, metavar="FILE",
                        help="design record after the resizing")
    parser.add_argument("--before", nargs="+", metavar="DIR",
                        help="--out folders of signoff sim before the resizing")
    parser.add_argument("--before-record", metavar="FILE",
                        help="design record before the resizing")
    parser.add_argument("--samples", type=int, required=True, help="samples each run must hold")
    parser.add_argument("--config", default="signoff/envelope_detector.toml",
                        help="sign-off configuration that holds the rows")
    parser.add_argument("--date", help="date of the report, by default that of the after runs "
                        "(UTC)")
    parser.add_argument("-o", "--report", required=True, help="report to write")
    args = parser.parse_args(argv)
    command = f"{PROGRAM} " + " ".join(sys.argv[1:] if argv is None else argv)
    if (args.before is None) != (args.before_record is None):
        parser.error("--before and --before-record go together")
    if args.samples < 2:
        parser.error("--samples must be at least 2")

    wanted = [("before", args.before, args.before_record)] if args.before else []
    wanted.append(("after", args.after, args.after_record))
    try:
        configuration = read_configuration(args.config)
        sets, results, models = [], {}, {}
        for name, folders, record in wanted:
            models[name] = read_record(record)
            sets.append(read_run_set(name, folders, configuration, args.samples))
            results[name] = set_results(sets[-1], models[name])
        places = {(run_set.corner, run_set.netlist) for run_set in sets}
        if len(places) != 1:
            raise DetectorMismatchError(f"the before runs are at {sets[0].corner} on the "
                                        f"{sets[0].netlist}, the after runs at {sets[1].corner} "
                                        f"on the {sets[1].netlist}")
        date = args.date or run_date(args.after)
        text = report_text(Path(args.report).name, command, date, configuration, args.samples,
                           sets, results, models)
        write_atomic(args.report, text)
    except FleckError as error:
        print(f"{PROGRAM.split()[-1]}: error: {error}", file=sys.stderr)
        return 2

    # Summary
    for name, lines in results.items():
        for result in lines:
            row, stats = result.row, result.stats
            hand = "no hand sigma"
            if result.hand is not None:
                hand = f"hand sigma {number(result.hand)} {row.unit}, ratio {result.ratio:.3f}"
            print(f"{name} {row.name}: mean {number(stats.mean)} {row.unit}, sigma "
                  f"{number(stats.sigma)} {row.unit}, worst {number(stats.worst)} {row.unit} at "
                  f"sample {stats.worst_sample}, {stats.past} past {row.limit:g} {row.unit}, "
                  f"{hand}")

    outside = [result for result in results["after"] if result.within is False]
    for result in outside:
        print(f"after {result.row.name}: hand sigma {number(result.hand)} {result.row.unit} is "
              f"{result.ratio:.3f} times the sample sigma, outside a factor of {AGREEMENT:g}")
    return 1 if outside else 0


if __name__ == "__main__":
    sys.exit(main())
