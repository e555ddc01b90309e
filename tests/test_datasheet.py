# ==============================================================================
# test_datasheet.py    Datasheet writer and its check against a run
# ==============================================================================

import shutil
from pathlib import Path

import pytest

from fleck.views.datasheet import figure_text, main, read_run

CASES      = Path(__file__).parent / "fixtures" / "datasheet"
SPEC       = CASES / "spec"
TOUCHSTONE = CASES / "touchstone"
DESIGN     = CASES / "design.toml"
CONFIG     = CASES / "limits.toml"
PNG_MAGIC  = b"\x89PNG\r\n\x1a\n"

# Worst figure and its place of each row, read from the records of values.csv
EXPECTED = {
    "step_error":             (0.303357,    "ff_m40c",                             "worst of 3 corners"),
    "step_error_mismatch":    (0.128353,    "tt_27c sample 11",                    "worst of 3 samples"),
    "insertion_loss":         (1.35472,     "ss_85c",                              "worst of 3 corners"),
    "return_loss":            (15.4704,     "ss_85c",                              "worst of 3 corners"),
    "area":                   (6095.0,      "the bounding box of step_attenuator", "single figure"),
    "sparam_crosscheck":      (2.52379e-06, "ss_85c",                              "worst of 3 corners"),
    "insertion_loss_stretch": (1.35472,     "ss_85c",                              "worst of 3 corners"),
    "input_p1db":             (10.0,        "tt_27c",                              "worst of 3 corners"),
    "output_return_loss":     (15.527,      "ss_85c",                              "worst of 3 corners"),
}


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def copy_inputs(tmp_path):
    """The case inputs in tmp_path: run/spec, run/touchstone, design.toml and limits.toml."""
    shutil.copytree(SPEC, tmp_path / "run" / "spec")
    shutil.copytree(TOUCHSTONE, tmp_path / "run" / "touchstone")
    shutil.copy(DESIGN, tmp_path / "design.toml")
    shutil.copy(CONFIG, tmp_path / "limits.toml")
    return tmp_path / "run" / "spec"


def inputs_in(tmp_path):
    return dict(spec=tmp_path / "run" / "spec", touchstone=tmp_path / "run" / "touchstone",
                design=tmp_path / "design.toml", config=tmp_path / "limits.toml")


def edit(path, old, new):
    text = path.read_text()
    assert old in text, f"{old!r} is not in {path}"
    path.write_text(text.replace(old, new, 1))


def write(output, spec=SPEC, touchstone=TOUCHSTONE, design=DESIGN, config=CONFIG,
          run="signoff run at abc1234"):
    return main(["--spec", str(spec), "--config", str(config), "--touchstone", str(touchstone),
                 "--design", str(design), "--run", run, "-o", str(output)])


def check(sheet, spec=SPEC, config=CONFIG):
    return main(["--check", str(sheet), "--spec", str(spec), "--config", str(config)])


def sheet_line(text, name):
    lines = [line for line in text.splitlines() if line.startswith(f"| `{name}` ")]
    assert len(lines) == 1
    return [cell.strip() for cell in lines[0].strip("|").split(" | ")]


def one_row_run(tmp_path, row, limit, table_line, values):
    spec = tmp_path / "spec"
    spec.mkdir()
    (spec / "table.md").write_text(
        "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
        "|---|---|---|---|---|---|---|---|\n" + table_line + "\n")
    (spec / "values.csv").write_text(
        "row,where,value,unit,netlist\n" + "".join(f"{row},{v},dB,layout\n" for v in values))
    config = tmp_path / "limits.toml"
    config.write_text(f'[[spec]]\nname = "{row}"\n{limit}\nunit = "dB"\nabout = "Row"\n')
    return read_run(spec, config)[0][0]


@pytest.fixture
def sheet(tmp_path):
    output = tmp_path / "doc" / "step_attenuator.md"
    assert write(output) == 0
    return output


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("value, text", [
    (0.0414986,   "0.04150"),
    (1.6431,      "1.643"),
    (11.5862,     "11.59"),
    (6095.0,      "6095"),
    (15234.5,     "15230"),
    (2.52379e-06, "2.524e-06"),
    (-40.0,       "-40.00"),
    (0.0,         "0"),
])
def test_four_significant_digits(value, text):
    assert figure_text(value) == text


# ------------------------------------------------------------------------------
# Worst figure and place
# ------------------------------------------------------------------------------

def reverse_values(spec):
    """The records of each row in the opposite order."""
    path = spec / "values.csv"
    header, *records = path.read_text().splitlines()
    rows = {}
    for record in records:
        rows.setdefault(record.split(",")[0], []).append(record)
    path.write_text("\n".join([header, *(r for group in rows.values() for r in group[::-1])]) + "\n")


@pytest.mark.parametrize("order", ["listed", "reversed"])
def test_worst_and_place_of_each_row(tmp_path, order):
    spec = copy_inputs(tmp_path)
    if order == "reversed":
        reverse_values(spec)
    rows, _ = read_run(spec, CONFIG)
    assert [row.name for row in rows] == list(EXPECTED)
    for row in rows:
        worst, where, statistic = EXPECTED[row.name]
        # All three input_p1db values are 10 dBm, and the first listed wins a tie
        if row.name == "input_p1db" and order == "reversed":
            where = "ff_m40c"
        assert (row.name, row.worst, row.where, row.statistic) == (row.name, worst, where, statistic)


@pytest.mark.parametrize("values, where", [
    (["tt_27c,0.25", "ss_85c,0.35"], "ss_85c"),
    (["tt_27c,0.35", "ss_85c,0.25"], "tt_27c"),
])
def test_greatest_value_is_worst_of_an_at_most_row(tmp_path, values, where):
    row = one_row_run(tmp_path, "step_error", "max = 0.5",
                      f"| Row | at most 0.5 | 0.35 | dB | {where} | 0.25 | 0.35 | met |", values)
    assert (row.worst, row.where, row.status) == (0.35, where, "met")


@pytest.mark.parametrize("values, where", [
    (["tt_27c,12.5", "ss_85c,11.5"], "ss_85c"),
    (["tt_27c,11.5", "ss_85c,12.5"], "tt_27c"),
])
def test_least_value_is_worst_of_an_at_least_row(tmp_path, values, where):
    row = one_row_run(tmp_path, "return_loss", "min = 10",
                      f"| Row | at least 10 | 11.5 | dB | {where} | 11.5 | 12.5 | met |", values)
    assert (row.worst, row.where, row.status) == (11.5, where, "met")


# ------------------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------------------

def test_datasheet_names_its_writer_and_inputs(sheet):
    head = "\n".join(sheet.read_text().splitlines()[:6])
    assert "Generated by fleck.views.datasheet" in head
    for name in (f"{SPEC / 'table.md'}", f"{SPEC / 'values.csv'}",
                 f"{TOUCHSTONE / 'sparam_00.s2p'}", str(CONFIG), str(DESIGN)):
        assert name in head


def test_datasheet_rows_and_run(sheet):
    text = sheet.read_text()
    assert sheet_line(text, "step_error")[2:8] == [
        "at most 0.5", "0.3034", "dB", "worst of 3 corners", "ff_m40c", "met"]
    assert sheet_line(text, "step_error_mismatch")[3:8] == [
        "0.1284", "dB", "worst of 3 samples", "tt_27c sample 11", "met"]
    assert sheet_line(text, "return_loss")[2:4] == ["at least 10", "15.47"]
    assert sheet_line(text, "area")[5:7] == ["single figure", "the bounding box of step_attenuator"]
    assert "signoff run at abc1234" in text.split("## 5 Run", 1)[1]


def test_ports_section_names_the_vss_return(sheet):
    ports = sheet.read_text().split("## 1 Ports", 1)[1].split("## 2 ", 1)[0]
    assert "VSS joined to the ground of the 50 ohm ports" in ports
    assert "as little inductance as the package allows" in ports


def test_stretch_row_is_printed_as_stretch(sheet):
    text = sheet.read_text()
    assert sheet_line(text, "insertion_loss_stretch")[-1] == "met (stretch)"
    assert sheet_line(text, "insertion_loss")[-1] == "met"


def test_compression_at_the_top_of_the_sweep_is_a_lower_bound(tmp_path, sheet):
    assert "input_p1db is therefore a lower bound" in sheet.read_text()

    copy_inputs(tmp_path)
    edit(tmp_path / "design.toml", "9, 10]", "9, 10, 12]")
    output = tmp_path / "higher" / "step_attenuator.md"
    assert write(output, **inputs_in(tmp_path)) == 0
    assert "lower bound" not in output.read_text()


def test_plots_are_small_pngs(sheet):
    for name in ("step_attenuator_s21.png", "step_attenuator_s11.png"):
        data = (sheet.parent / name).read_bytes()
        assert data.startswith(PNG_MAGIC)
        assert len(data) < 60_000
        assert f"]({name})" in sheet.read_text()


# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------

def assert_nothing_written(output):
    assert not output.parent.exists() or not any(output.parent.iterdir())


@pytest.mark.parametrize("missing", ["run/spec/table.md", "run/spec/values.csv",
                                     "run/touchstone/sparam_10.s2p", "design.toml",
                                     "limits.toml"])
def test_missing_input_fails_and_writes_nothing(tmp_path, missing):
    copy_inputs(tmp_path)
    (tmp_path / missing).unlink()
    output = tmp_path / "doc" / "step_attenuator.md"
    assert write(output, **inputs_in(tmp_path)) == 1
    assert_nothing_written(output)


@pytest.mark.parametrize("name, old, new", [
    ("run/spec/table.md",            "| 0.30336 |",              "| 0.30x36 |"),
    ("run/spec/table.md",            "| Worst |",                "| Worse |"),
    ("run/spec/table.md",            "| at most 3 | 1.3547 |",   "| at most 3 | 1.4547 |"),
    ("run/spec/table.md",            "| 6095 | um2 |",           "| um2 |"),
    ("run/spec/table.md",            "| at most 0.05 |",         "| below 0.05 |"),
    ("run/spec/table.md",            "| at most 3 |",            "| at most 4 |"),
    ("run/spec/table.md",            "| Layout area (0.02 mm2)", "| Layout area"),
    ("run/spec/table.md",            "| ff_m40c | 0.049984",     "| tt_27c | 0.049984"),
    ("run/spec/table.md",            "| 17.208 | met (stretch)", "| 17.208 | fails (stretch)"),
    ("run/spec/table.md",            "| 17.208 | met (stretch)", "| 17.208 | met"),
    ("run/spec/values.csv",          "1.35472",                  "1.35x72"),
    ("run/spec/values.csv",          "0.303357",                 "nan"),
    ("run/spec/values.csv",          "row,where,value",          "row,place,value"),
    ("run/spec/values.csv",          "6095.0,um2,layout",        "6095.0,um2"),
    ("run/spec/values.csv",          "6095.0,um2,layout",        "6095.0,mm2,layout"),
    ("run/spec/values.csv",          "area,the bounding",        "static_current,the bounding"),
    ("run/spec/values.csv",          "tt_27c sample 20",         "tt_27c"),
    ("run/spec/values.csv",          "1.00995,dB,layout",        "1.00995,dB,schematic"),
    ("run/touchstone/sparam_01.s2p", "# Hz S RI R 50",           "# Hz S MA R 50"),
    ("run/touchstone/sparam_01.s2p", "# Hz S RI R 50",           "# Hz S RI R 75"),
    ("run/touchstone/sparam_01.s2p", "run at tt, 1.8 v, 27 c",   "run at ss, 1.8 v, 85 c"),
    ("run/touchstone/sparam_11.s2p", "-5.225956e-02",            ""),
    ("run/touchstone/sparam_11.s2p", " 3.000000e+09",            " 2.000000e+09"),
    ("limits.toml",                  "max    = 3.0",             "max    = 3.0\nmin    = 1.0"),
    ("limits.toml",                  "samples = 3",              "samples = 30"),
    ("limits.toml",                  "samples = 3",              'samples = 3\nstatistic = "3sigma"'),
    ("limits.toml",                  'name   = "area"',          'name   = "area'),
    ("design.toml",                  "powers_dbm      = [",      'powers_dbm      = ["10", '),
    ("design.toml",                  "powers_dbm      = [-10, 0, 4, 7, 8, 9, 10]", "powers_dbm      = []"),
    ("design.toml",                  "powers_dbm      = [-10, 0, 4, 7, 8, 9, 10]", "powers_dbm      = 10"),
    ("design.toml",                  "powers_dbm",               "power_stop_dbm"),
])
def test_garbled_input_fails_and_writes_nothing(tmp_path, name, old, new):
    copy_inputs(tmp_path)
    edit(tmp_path / name, old, new)
    output = tmp_path / "doc" / "step_attenuator.md"
    assert write(output, **inputs_in(tmp_path)) == 1
    assert_nothing_written(output)


def test_failed_write_keeps_the_old_datasheet(tmp_path, sheet):
    before = sheet.read_text()
    copy_inputs(tmp_path)
    (tmp_path / "run" / "spec" / "values.csv").unlink()
    assert write(sheet, **inputs_in(tmp_path)) == 1
    assert sheet.read_text() == before
    assert sorted(p.name for p in sheet.parent.iterdir()) == [
        "step_attenuator.md", "step_attenuator_s11.png", "step_attenuator_s21.png"]


# ------------------------------------------------------------------------------
# Check against a run
# ------------------------------------------------------------------------------

def test_check_passes_on_the_run_it_was_written_from(sheet):
    assert check(sheet) == 0


@pytest.mark.parametrize("printed, fails", [
    ("1.382", True),     # 2.01% over the run's 1.35472 dB
    ("1.381", False),    # 1.94% over
    ("1.327", True),     # 2.05% under
    ("1.328", False),    # 1.97% under
])
def test_check_holds_a_figure_to_two_percent(sheet, capsys, printed, fails):
    edit(sheet, "| at most 3     | 1.355 ", f"| at most 3     | {printed} ")
    assert check(sheet) == (1 if fails else 0)
    error = capsys.readouterr().err
    assert ("row insertion_loss: worst" in error) == fails
    assert "insertion_loss_stretch" not in error


def test_check_holds_a_limit_to_two_percent(sheet, capsys):
    edit(sheet, "| at most 3     |", "| at most 3.1   |")
    assert check(sheet) == 1
    assert ("row insertion_loss: limit 3.100 in the datasheet, 3.000 in the run"
            in capsys.readouterr().err)


def test_check_fails_on_a_row_missing_from_the_datasheet(sheet, capsys):
    text = sheet.read_text()
    sheet.write_text("\n".join(line for line in text.splitlines()
                               if not line.startswith("| `area` ")) + "\n")
    assert check(sheet) == 1
    assert "row area: in the run, missing from the datasheet" in capsys.readouterr().err


def test_check_fails_on_a_row_missing_from_the_run(tmp_path, sheet, capsys):
    spec = copy_inputs(tmp_path)
    edit(spec / "table.md", "| Layout area (0.02 mm2) | at most 20000 | 6095 | um2 | the bounding "
         "box of step_attenuator | 6095 | 6095 | met |\n", "")
    edit(spec / "values.csv", "area,the bounding box of step_attenuator,6095.0,um2,layout\n", "")
    assert check(sheet, spec) == 1
    assert "lacks rows ['area']" in capsys.readouterr().err


def test_check_fails_on_a_changed_status(sheet, capsys):
    line = next(line for line in sheet.read_text().splitlines()
                if line.startswith("| `insertion_loss_stretch` "))
    edit(sheet, line, line.replace("met (stretch)", "met          "))
    assert check(sheet) == 1
    assert "row insertion_loss_stretch: 'met' in the datasheet" in capsys.readouterr().err


def test_check_fails_on_a_changed_sample_count(sheet, capsys):
    edit(sheet, "worst of 3 samples", "worst of 4 samples")
    assert check(sheet) == 1
    assert "row step_error_mismatch: 'worst of 4 samples'" in capsys.readouterr().err


@pytest.mark.parametrize("what", ["datasheet", "run/spec/table.md", "run/spec/values.csv",
                                  "limits.toml", "garbled worst"])
def test_check_that_cannot_run_fails(tmp_path, sheet, what):
    copy_inputs(tmp_path)
    if what == "datasheet":
        sheet.unlink()
    elif what == "garbled worst":
        edit(sheet, "| 0.3034 ", "| 0.3O34 ")
    else:
        (tmp_path / what).unlink()
    assert check(sheet, tmp_path / "run" / "spec", tmp_path / "limits.toml") == 1
