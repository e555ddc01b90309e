# ==============================================================================
# datasheet.py    Datasheet of the step attenuator from a sign-off run
# ==============================================================================

import argparse
import io
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from matplotlib.figure import Figure

from fleck.design import read_toml, spec_entries
from fleck.errors import DesignError, FleckError
from fleck.record import write_atomic
from fleck.run_values import SAMPLE_WHERE, value_lines
from fleck.spice.post import STATES, STEPS_DB, db
from fleck.text import finite_number, read_text
from fleck.touchstone import read_touchstone

TABLE_HEADER  = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
SHEET_HEADER  = ["Row", "Parameter", "Limit", "Worst", "Unit", "Statistic", "Where", "Status"]
LIMIT_TEXT    = re.compile(r"(at most|at least) (\S+)")
STATISTIC     = re.compile(r"worst of (\d+) (corners|samples)|single figure")
TITLE_LINE    = re.compile(r"!\s*Title:\s*\*?\s*run at (.+)", re.IGNORECASE)
PLOT_CORNER   = ("tt", "27 c")
COMPRESSION   = "input_p1db"
NETLISTS      = {"layout": "extracted layout", "schematic": "schematic"}

# signoff prints five significant digits in its table
TABLE_TOLERANCE = 1e-4
CHECK_TOLERANCE = 0.02

BAND_HZ        = 2.45e9
PLOT_START_HZ  = 0.05e9
PLOT_STOP_HZ   = 3.0e9
FREQ_TOL_HZ    = 1.0e3
PLOT_SIZE_IN   = (5.0, 3.0)
PLOT_DPI       = 100
PLOT_LIMIT_B   = 60_000

PORTS = [
    ("RFIN",  "input",  "RF input of stage 1"),
    ("RFOUT", "output", "RF output of stage 2"),
    ("B0",    "input",  "Control bit of stage 1, which attenuates 4 dB when B0 is high"),
    ("B1",    "input",  "Control bit of stage 2, which attenuates 4 dB when B1 is high"),
    ("VDD",   "supply", "1.8 V supply of the two control inverters"),
    ("VSS",   "ground", "Ground of the shunt legs, the inverters and the p+ guard ring"),
]


class DatasheetError(FleckError):
    """An input of the datasheet, or a datasheet to check, that is missing or garbled."""


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figure_text(value):
    """A figure to four significant digits, in plain notation from 0.001 to 99990."""
    if value == 0:
        return "0"
    rounded = float(f"{value:.3e}")
    exponent = math.floor(math.log10(abs(rounded)))
    if -3 <= exponent < 5:
        return f"{rounded:.{max(0, 3 - exponent)}f}"
    return f"{rounded:.3e}"


def _number(text, where):
    return finite_number(text, DatasheetError, f"{where}: {text!r}")


def _close(first, second, tolerance):
    return abs(first - second) <= tolerance * max(abs(first), abs(second))


def _read(path, what):
    return read_text(path, what, DatasheetError)


# ------------------------------------------------------------------------------
# Markdown tables
# ------------------------------------------------------------------------------

def _cells(line):
    """Cells of a markdown table line, keeping escaped pipes."""
    text = line.strip()
    if not (text.startswith("|") and text.endswith("|")) or len(text) < 2:
        return None
    return [cell.strip() for cell in re.split(r"(?<!\\)\|", text[1:-1])]


def _is_rule(cells):
    return all(re.fullmatch(r":?-+:?", cell) for cell in cells)


def _table_lines(text, header, where):
    """Numbered body lines of the one table under a header, as cells."""
    lines = text.splitlines()
    starts = [k for k, line in enumerate(lines) if _cells(line) == header]
    if len(starts) != 1:
        raise DatasheetError(f"{where}: {len(starts)} tables with the header "
                             f"{' | '.join(header)}, where one is due")
    start = starts[0]
    rule = _cells(lines[start + 1]) if start + 1 < len(lines) else None
    if rule is None or len(rule) != len(header) or not _is_rule(rule):
        raise DatasheetError(f"{where}:{start + 2}: no rule line under the table header")

    body = []
    for number, line in enumerate(lines[start + 2:], start + 3):
        cells = _cells(line)
        if cells is None:
            break
        if len(cells) != len(header):
            raise DatasheetError(f"{where}:{number}: {len(cells)} cells where "
                                 f"{len(header)} are due")
        body.append((number, cells))
    if not body:
        raise DatasheetError(f"{where}: the table has no rows")
    return body


def _markdown_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    line = lambda cells: "| " + " | ".join(str(c).ljust(w) for c, w in zip(cells, widths)) + " |"
    return "\n".join([line(header), "|" + "|".join("-" * (w + 2) for w in widths) + "|",
                      *(line(row) for row in rows)])


def _limit(text, where):
    match = LIMIT_TEXT.fullmatch(text)
    if not match:
        raise DatasheetError(f"{where}: limit {text!r} is not 'at most N' or 'at least N'")
    return match.group(1), _number(match.group(2), where)


# ------------------------------------------------------------------------------
# Specification
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Requirement:
    name:    str
    about:   str
    kind:    str
    limit:   float
    unit:    str
    stretch: bool
    samples: int


def _spec_entries(path):
    try:
        return spec_entries(path)
    except DesignError as error:
        raise DatasheetError(str(error)) from None


def read_specification(config):
    """The rows of a sign-off configuration and the files it includes."""
    requirements = []
    for path, entry in _spec_entries(config):
        name = entry.get("name")
        where = f"{path}: row {name}"
        bounds = [(kind, entry[key]) for key, kind in (("max", "at most"), ("min", "at least"))
                  if key in entry]
        if not isinstance(name, str) or not name:
            raise DatasheetError(f"{path}: a row has no name")
        if len(bounds) != 1:
            raise DatasheetError(f"{where}: needs one of max and min, not {len(bounds)}")
        kind, limit = bounds[0]
        if isinstance(limit, bool) or not isinstance(limit, (int, float)):
            raise DatasheetError(f"{where}: limit {limit!r} is not a number")
        if "statistic" in entry:
            raise DatasheetError(f"{where}: statistic {entry['statistic']!r} is not supported, "
                                 f"only the worst sample")
        requirements.append(Requirement(name, str(entry.get("about", "")), kind, float(limit),
                                        str(entry.get("unit", "")),
                                        bool(entry.get("stretch", False)),
                                        int(entry.get("samples", 0))))
    if not requirements:
        raise DatasheetError(f"{config}: no [[spec]] rows")
    names = [r.name for r in requirements]
    if len(set(names)) != len(names):
        raise DatasheetError(f"{config}: a row name is given twice")
    return requirements


# ------------------------------------------------------------------------------
# Run readers
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class TableRow:
    about:    str
    kind:     str
    limit:    float
    worst:    float
    unit:     str
    where:    str
    least:    float
    greatest: float
    status:   str
    line:     int


def read_table(path):
    """Rows of signoff's spec/table.md, in the order of the specification."""
    rows = []
    for number, cells in _table_lines(_read(path, "table"), TABLE_HEADER, path):
        where = f"{path}:{number}"
        about, limit, worst, unit, place, least, greatest, status = cells
        kind, value = _limit(limit, where)
        if not status:
            raise DatasheetError(f"{where}: no status")
        rows.append(TableRow(about, kind, value, _number(worst, where), unit, place,
                             _number(least, where), _number(greatest, where), status, number))
    return rows


@dataclass(frozen=True)
class Value:
    where:   str
    value:   float
    unit:    str
    netlist: str


def read_values(path):
    """Values of signoff's spec/values.csv by row name, in the order of the rows."""
    values = {}
    for where, fields in value_lines(path, DatasheetError):
        name, place, value, unit, netlist = fields
        if not name or not place:
            raise DatasheetError(f"{where}: no row name or place")
        if name in values and list(values)[-1] != name:
            raise DatasheetError(f"{where}: the values of row {name} are not together")
        entries = values.setdefault(name, [])
        if any(entry.where == place for entry in entries):
            raise DatasheetError(f"{where}: row {name} at {place} is listed twice")
        entries.append(Value(place, _number(value, where), unit, netlist))
    if not values:
        raise DatasheetError(f"{path}: no values")
    return values


# ------------------------------------------------------------------------------
# Specification rows
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class SpecRow:
    name:    str
    about:   str
    kind:    str
    limit:   float
    worst:   float
    unit:    str
    where:   str
    count:   int
    sampled: bool
    stretch: bool
    netlist: str

    @property
    def met(self):
        return self.worst <= self.limit if self.kind == "at most" else self.worst >= self.limit

    @property
    def limit_text(self):
        return f"{self.kind} {self.limit:g}"

    @property
    def statistic(self):
        if self.sampled:
            return f"worst of {self.count} samples"
        return f"worst of {self.count} corners" if self.count > 1 else "single figure"

    @property
    def status(self):
        return ("met" if self.met else "not met") + (" (stretch)" if self.stretch else "")


def _spec_row(requirement, entries, table_row, spec):
    name = requirement.name
    where = f"{spec}: row {name}"

    # The table row must be this row of the specification
    about = table_row.about.replace("\\|", "|")
    facts = (("text", about, requirement.about),
             ("limit", f"{table_row.kind} {table_row.limit:g}",
              f"{requirement.kind} {requirement.limit:g}"),
             ("unit", table_row.unit, requirement.unit),
             ("stretch", table_row.status.endswith("(stretch)"), requirement.stretch))
    for label, theirs, ours in facts:
        if theirs != ours:
            raise DatasheetError(f"{where}: the table's line {table_row.line} gives {label} "
                                 f"{theirs!r} where the specification gives {ours!r}")

    # Corners or samples
    sampled = [bool(SAMPLE_WHERE.fullmatch(entry.where)) for entry in entries]
    if any(sampled) and not all(sampled):
        raise DatasheetError(f"{where}: mixes corners and mismatch samples")
    if requirement.samples and (not all(sampled) or len(entries) != requirement.samples):
        raise DatasheetError(f"{where}: {sum(sampled)} mismatch samples where the "
                             f"specification asks for {requirement.samples}")
    if not requirement.samples and any(sampled):
        raise DatasheetError(f"{where}: mismatch samples in a row without samples")
    units = {entry.unit for entry in entries}
    netlists = {entry.netlist for entry in entries}
    if units != {requirement.unit}:
        raise DatasheetError(f"{where}: units {sorted(units)} where {requirement.unit!r} is due")
    if len(netlists) != 1:
        raise DatasheetError(f"{where}: spans netlists {sorted(netlists)}")

    # Worst, the first listed on a tie
    if requirement.kind == "at most":
        worst = max(entries, key=lambda entry: entry.value)
    else:
        worst = min(entries, key=lambda entry: entry.value)
    least = min(entry.value for entry in entries)
    greatest = max(entry.value for entry in entries)

    # The table must tell the same
    pairs = (("worst", worst.value, table_row.worst), ("least", least, table_row.least),
             ("greatest", greatest, table_row.greatest))
    for label, ours, theirs in pairs:
        if not _close(ours, theirs, TABLE_TOLERANCE):
            raise DatasheetError(f"{where}: {label} {ours:g} differs from the table's "
                                 f"{theirs:g} (line {table_row.line})")
    tied = [entry for entry in entries if entry.where == table_row.where
            and entry.value == worst.value]
    if not tied:
        raise DatasheetError(f"{where}: worst at {worst.where}, the table's line "
                             f"{table_row.line} says at {table_row.where}")
    row = SpecRow(name, table_row.about, requirement.kind, requirement.limit, worst.value,
                  requirement.unit, worst.where, len(entries), all(sampled),
                  requirement.stretch, netlists.pop())
    if row.met != table_row.status.startswith("met"):
        raise DatasheetError(f"{where}: {row.worst:g} is {row.status} against "
                             f"{row.limit_text}, the table says {table_row.status!r}")
    return row


def read_run(spec, config):
    """The rows of a run's spec folder, from its table and its values, in the
    order of the specification, and the values themselves."""
    spec = Path(spec)
    requirements = read_specification(config)
    table = read_table(spec / "table.md")
    values = read_values(spec / "values.csv")
    names = [r.name for r in requirements]
    missing = [name for name in names if name not in values]
    extra = [name for name in values if name not in names]
    if missing or extra:
        raise DatasheetError(f"{spec / 'values.csv'}: lacks rows {missing} of the "
                             f"specification and holds rows {extra} that it lacks")
    if list(values) != names:
        raise DatasheetError(f"{spec / 'values.csv'}: the rows are not in the order of the "
                             f"specification")
    if len(table) != len(requirements):
        raise DatasheetError(f"{spec / 'table.md'}: {len(table)} rows where the specification "
                             f"lists {len(requirements)}")
    rows = [_spec_row(requirement, values[requirement.name], table_row, spec)
            for requirement, table_row in zip(requirements, table)]
    return rows, values


def spec_rows(spec, config):
    return read_run(spec, config)[0]


def sweep_top(design):
    """Top of the compression bench's power sweep in the design input."""
    try:
        data = read_toml(design, "design input")
    except FleckError as error:
        raise DatasheetError(str(error)) from None
    powers = data.get("bench", {}).get("powers_dbm")
    if (not isinstance(powers, list) or not powers
            or any(isinstance(value, bool) or not isinstance(value, (int, float)) for value in powers)):
        raise DatasheetError(f"{design}: [bench] powers_dbm is not a list of numbers")
    return float(max(powers))


# ------------------------------------------------------------------------------
# Touchstone files
# ------------------------------------------------------------------------------

def _check_title(path):
    """The plots are labelled tt 27 C, so the deck title must say so."""
    lines = _read(path, "Touchstone file").splitlines()
    titles = [match.group(1).strip() for match in map(TITLE_LINE.match, lines) if match]
    if len(titles) != 1:
        raise DatasheetError(f"{path}: {len(titles)} title lines where one is due")
    fields = [field.strip().lower() for field in titles[0].split(",")]
    if fields[0] != PLOT_CORNER[0] or PLOT_CORNER[1] not in fields:
        raise DatasheetError(f"{path}: a run at {titles[0]!r}, not at tt and 27 C")


def read_states(folder):
    """Frequencies and S matrices of the four states, which must share one
    sweep that spans the plotted band."""
    folder = Path(folder)
    networks, axis, reference = {}, None, None
    for code in STATES:
        path = folder / f"sparam_{code}.s2p"
        try:
            freq, s, z0 = read_touchstone(path)
        except FleckError as error:
            raise DatasheetError(str(error)) from None
        _check_title(path)
        if axis is not None and (len(freq) != len(axis)
                                 or np.any(np.abs(freq - axis) > FREQ_TOL_HZ)):
            raise DatasheetError(f"{path}: its frequencies differ from those of state 00")
        if reference is not None and z0 != reference:
            raise DatasheetError(f"{path}: reference impedance {z0:g} ohm differs from "
                                 f"{reference:g} ohm")
        if freq[0] > PLOT_START_HZ + FREQ_TOL_HZ or freq[-1] < PLOT_STOP_HZ - FREQ_TOL_HZ:
            raise DatasheetError(f"{path}: spans {freq[0]:g} to {freq[-1]:g} Hz, not "
                                 f"{PLOT_START_HZ:g} to {PLOT_STOP_HZ:g} Hz")
        if not np.all(np.isfinite(db(s[:, 1, 0]))) or not np.all(np.isfinite(db(s[:, 0, 0]))):
            raise DatasheetError(f"{path}: S21 or S11 is zero at some frequency")
        axis, reference = freq, z0
        networks[code] = (freq, s)
    return networks, reference


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def _state_label(code):
    return f"{code} ({STEPS_DB.get(code, 0.0):g} dB)"


def plot(networks, row, column, title):
    """PNG of one S-parameter of the four states in dB."""
    figure = Figure(figsize=PLOT_SIZE_IN, dpi=PLOT_DPI, layout="constrained")
    axes = figure.add_subplot()
    for code in STATES:
        freq, s = networks[code]
        axes.plot(freq / 1e9, db(s[:, row, column]), linewidth=1.2, label=_state_label(code))
    axes.axvline(BAND_HZ / 1e9, color="0.4", linestyle="--", linewidth=0.8)
    axes.annotate(f"{BAND_HZ / 1e9:g} GHz", (BAND_HZ / 1e9, 1.0), xycoords=("data", "axes fraction"),
                  xytext=(-3, -3), textcoords="offset points", ha="right", va="top", fontsize=7,
                  color="0.3")
    axes.set_xlim(PLOT_START_HZ / 1e9, PLOT_STOP_HZ / 1e9)
    axes.set_xlabel("Frequency (GHz)", fontsize=8)
    axes.set_ylabel(f"{title} (dB)", fontsize=8)
    axes.tick_params(labelsize=7)
    axes.grid(True, linewidth=0.4, color="0.85")
    figure.legend(loc="outside lower center", ncols=len(STATES), fontsize=7, title="B1 B0",
                  title_fontsize=7, frameon=False)

    # No software tag, so that the same run gives the same bytes
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", metadata={"Software": None})
    data = buffer.getvalue()
    if len(data) > PLOT_LIMIT_B:
        raise DatasheetError(f"the {title} plot takes {len(data)} bytes, over {PLOT_LIMIT_B}")
    return data


# ------------------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------------------

def _sources(spec, config, touchstone, design):
    return (f"{Path(spec) / 'table.md'}, {Path(spec) / 'values.csv'}, "
            f"{Path(touchstone) / 'sparam_00.s2p'} to sparam_11.s2p, {config} and {design}")


def _corner_sentence(rows, values):
    corners = []
    for row in rows:
        if not row.sampled and row.count > 1:
            corners += [entry.where for entry in values[row.name] if entry.where not in corners]
    netlists = sorted({NETLISTS.get(row.netlist, row.netlist) for row in rows})
    text = f"The rows are judged on the {' and '.join(netlists)}. "
    if corners:
        text += (f"A row at the corners is judged at each of the {len(corners)} corners "
                 f"({', '.join(corners)}), and its worst figure is listed with the corner at "
                 f"which it occurs. A corner name gives the process and the temperature, with "
                 f"m40c standing for -40 C. ")
    return text


def _single_sentence(rows):
    sentences = []
    for row in rows:
        if not row.sampled and row.count == 1:
            sentences.append(f"The row {row.name} is a single figure, taken from {row.where}. ")
    return "".join(sentences)


def _sample_sentence(rows):
    sentences = []
    for row in rows:
        if row.sampled:
            corner = SAMPLE_WHERE.fullmatch(row.where).group(1)
            sentences.append(f"The row {row.name} is judged in each of {row.count} fixed-seed "
                             f"mismatch samples at {corner}, and its worst sample is listed. ")
    return "".join(sentences)


def _bound_sentence(rows, sweep_top_dbm):
    row = next((row for row in rows if row.name == COMPRESSION), None)
    if row is None or row.worst < sweep_top_dbm:
        return ""
    return (f"\n\nThe compression bench gives {sweep_top_dbm:+g} dBm, the top of its sweep, "
            f"when the gain does not fall by 1 dB within it. The figure of {row.name} is "
            f"therefore a lower bound.")


def _verdict(rows):
    binding = [row for row in rows if not row.stretch]
    failing = [row.name for row in binding if not row.met]
    stretch_failing = [row.name for row in rows if row.stretch and not row.met]
    text = ("All binding rows are met." if not failing
            else f"The binding rows {', '.join(failing)} are not met.")
    if stretch_failing:
        text += f" The stretch rows {', '.join(stretch_failing)} are not met."
    return text


def datasheet_text(name, rows, values, sweep_top_dbm, z0, sources, run, s21_name, s11_name):
    rule = "<!-- " + "=" * 74 + " -->"
    ports = _markdown_table(["Port", "Direction", "Function"], [list(p) for p in PORTS])
    states = _markdown_table(["B1", "B0", "Nominal step"],
                             [[code[0], code[1], f"{STEPS_DB.get(code, 0.0):g} dB"]
                              for code in STATES])
    spec = _markdown_table(SHEET_HEADER, [
        [f"`{row.name}`", row.about, row.limit_text, figure_text(row.worst), row.unit,
         row.statistic, row.where, row.status] for row in rows])

    return f"""{rule}
<!-- {name}    Datasheet of the step attenuator -->
{rule}

Generated by fleck.views.datasheet from {sources}. It is rewritten by make datasheet and is not edited by hand.

# Step attenuator

The step_attenuator cell is a 2.45 GHz attenuator of two cascaded 4 dB pi stages for SKY130 with 1.8 V devices. It gives steps of 0, 4 and 8 dB between {z0:g} ohm ports. In each stage a series switch lies across the series resistor and a shunt switch sits in each shunt leg, and the control bit of the stage drives the shunt switches directly and the series switch through a control inverter. VDD feeds only the two inverters.

## 1 Ports

The ports of the cell are listed below.

{ports}

The rows of Section 3 hold with VSS joined to the ground of the {z0:g} ohm ports, as it is in every bench of the sign-off. VSS carries the RF current of every shunt leg, so an inductance in series with it, such as a bond wire or a package lead, is shared by all of them and moves the steps and the insertion phase. VSS must therefore be returned to the RF ground of the ports with as little inductance as the package allows.

## 2 Attenuation states

The two control bits select the attenuation as listed below. The step is given against the 0 dB state, whose insertion loss is specified in Section 3.

{states}

## 3 Specification

{_corner_sentence(rows, values)}{_sample_sentence(rows)}{_single_sentence(rows)}Stretch rows are targets beyond the specification and gate nothing. The results of the run of Section 5 are listed below.

{spec}

{_verdict(rows)}{_bound_sentence(rows, sweep_top_dbm)}

## 4 S-parameters

The plots below show S21 and S11 of the four states on the extracted layout at tt 27 C, from {PLOT_START_HZ / 1e9:g} to {PLOT_STOP_HZ / 1e9:g} GHz, with the centre frequency of {BAND_HZ / 1e9:g} GHz marked. The sign-off sweeps only the band around the centre frequency, so the plots come from a wide sweep of their own, named in Section 5.

![S21 of the four states]({s21_name})

![S11 of the four states]({s11_name})

## 5 Run

The figures and plots were produced by the following runs.

{run}
"""


def write_datasheet(spec, config, touchstone, design, run, output):
    """Reads every input and draws both plots before writing any file."""
    output = Path(output)
    rows, values = read_run(spec, config)
    top_dbm = sweep_top(design)
    networks, z0 = read_states(touchstone)
    s21 = plot(networks, 1, 0, "S21")
    s11 = plot(networks, 0, 0, "S11")
    s21_path = output.with_name(f"{output.stem}_s21.png")
    s11_path = output.with_name(f"{output.stem}_s11.png")
    text = datasheet_text(output.name, rows, values, top_dbm, z0,
                          _sources(spec, config, touchstone, design), run, s21_path.name, s11_path.name)

    output.parent.mkdir(parents=True, exist_ok=True)
    for path, data in ((s21_path, s21), (s11_path, s11)):
        partial = path.with_name(path.name + ".partial")
        partial.write_bytes(data)
        partial.replace(path)
    write_atomic(output, text)
    return rows, (s21_path, s11_path)


# ------------------------------------------------------------------------------
# Check against a run
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class SheetRow:
    name:      str
    kind:      str
    limit:     float
    worst:     float
    unit:      str
    statistic: str
    status:    str


def read_sheet(path):
    """Rows of the specification table of a written datasheet."""
    rows = {}
    for number, cells in _table_lines(_read(path, "datasheet"), SHEET_HEADER, path):
        where = f"{path}:{number}"
        name, _, limit, worst, unit, statistic, _, status = cells
        name = name.strip("`")
        kind, value = _limit(limit, where)
        if not STATISTIC.fullmatch(statistic):
            raise DatasheetError(f"{where}: statistic {statistic!r} is not 'worst of N "
                                 f"corners', 'worst of N samples' or 'single figure'")
        if name in rows:
            raise DatasheetError(f"{where}: row {name} is listed twice")
        rows[name] = SheetRow(name, kind, value, _number(worst, where), unit, statistic, status)
    return rows


def _differs(printed, run):
    if run == 0:
        return printed != 0
    return abs(printed - run) > CHECK_TOLERANCE * abs(run)


def check(sheet_path, spec, config):
    """Lines naming each row whose printed figures differ from the run's."""
    sheet = read_sheet(sheet_path)
    rows = {row.name: row for row in spec_rows(spec, config)}
    misses = []
    for name, row in rows.items():
        printed = sheet.get(name)
        if printed is None:
            misses.append(f"row {name}: in the run, missing from the datasheet")
            continue
        for label, ours, theirs in (("limit", printed.limit, row.limit),
                                    ("worst", printed.worst, row.worst)):
            if _differs(ours, theirs):
                share = f" ({100.0 * abs(ours - theirs) / abs(theirs):.2f}%)" if theirs else ""
                misses.append(f"row {name}: {label} {figure_text(ours)} in the datasheet, "
                              f"{figure_text(theirs)} in the run{share}")
        if printed.kind != row.kind:
            misses.append(f"row {name}: '{printed.kind}' in the datasheet, '{row.kind}' in the run")
        if printed.statistic != row.statistic:
            misses.append(f"row {name}: {printed.statistic!r} in the datasheet, "
                          f"{row.statistic!r} in the run")
        if printed.unit != row.unit:
            misses.append(f"row {name}: unit {printed.unit!r} in the datasheet, "
                          f"{row.unit!r} in the run")
        if printed.status != row.status:
            misses.append(f"row {name}: {printed.status!r} in the datasheet, "
                          f"{row.status!r} in the run")
    for name in sheet:
        if name not in rows:
            misses.append(f"row {name}: in the datasheet, missing from the run")
    return misses, len(rows)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fleck.views.datasheet",
                                     description="Datasheet of the step attenuator from a run")
    parser.add_argument("--spec", required=True, help="spec folder of a signoff run or sim")
    parser.add_argument("--config", default="signoff/step_attenuator.toml",
                        help="sign-off configuration that holds the rows")
    parser.add_argument("--touchstone", help="folder of sparam_00.s2p to sparam_11.s2p at tt 27 C")
    parser.add_argument("--design", default="designs/step_attenuator.toml",
                        help="design input, for the top of the compression sweep")
    parser.add_argument("--run", help="command and commit of the run, printed in Section 5")
    parser.add_argument("-o", "--output", help="datasheet to write")
    parser.add_argument("--check", metavar="DATASHEET",
                        help="compare a written datasheet with the run instead")
    args = parser.parse_args(argv)

    if args.check:
        if args.touchstone or args.run or args.output:
            parser.error("--check takes only --spec and --config")
        try:
            misses, count = check(args.check, args.spec, args.config)
        except FleckError as error:
            print(f"fleck.views.datasheet: error: {error}", file=sys.stderr)
            return 1
        for miss in misses:
            print(f"fleck.views.datasheet: {args.check}: {miss}", file=sys.stderr)
        if misses:
            return 1
        print(f"{args.check}: {count} rows within {100 * CHECK_TOLERANCE:g}% of {args.spec}")
        return 0

    if not (args.touchstone and args.run and args.output):
        parser.error("writing a datasheet needs --touchstone, --run and -o")
    if not args.run.strip():
        parser.error("--run is empty")
    try:
        rows, plots = write_datasheet(args.spec, args.config, args.touchstone, args.design,
                                      args.run.strip(), args.output)
    except FleckError as error:
        print(f"fleck.views.datasheet: error: {error}", file=sys.stderr)
        return 1
    print(f"{args.output}: {len(rows)} rows, plots {plots[0]} and {plots[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
