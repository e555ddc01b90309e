# ==============================================================================
# test_detector_mismatch.py    Envelope detector mismatch statistics and report
# ==============================================================================

import math
from pathlib import Path

import pytest

from fleck.studies.detector_mismatch import (DetectorMismatchError, Row, Sample, agreement,
                                             figure_statistics, main, read_configuration,
                                             read_record, read_run, read_run_set)

ROOT    = Path(__file__).resolve().parent.parent
CASES   = Path(__file__).parent / "cases" / "detector_mismatch"
CONFIG  = "tests/cases/detector_mismatch/signoff.toml"
SUPPLY  = Row("supply_current_mismatch", "bias.idd_na", "max", 40.0, "nA")
OFFSET  = Row("offset_mismatch", "bias.offset_mv", "max", 50.0, "mV")
CONVERT = Row("conversion_mismatch", "detect.dv_out_mv", "min", 2.0, "mV")


@pytest.fixture(autouse=True)
def project_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def _samples(values):
    return [Sample(k, k, value) for k, value in enumerate(values, 1)]


def write_run(folder, case, bench, replace=None, decks=True):
    """A signoff sim folder holding a case's values file, with one run deck
    per sample; replace swaps one line of the values for another."""
    folder = Path(folder)
    text = (CASES / case).read_text()
    if replace:
        old, new = replace
        assert text.count(old + "\n") == 1
        text = text.replace(old + "\n", new + "\n" if new else "")
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(text)
    for k in range(1, 5) if decks else ():
        deck = folder / "spec" / bench / f"tt_27c_sample_{k}" / "run.sp"
        deck.parent.mkdir(parents=True)
        deck.write_text(f"* run at tt, 1.8 V, 27 C\n.option seed={k} \n.temp 27\n")
    return folder


# ------------------------------------------------------------------------------
# Specification rows
# ------------------------------------------------------------------------------

def test_rows_and_limits_come_from_the_configuration():
    configuration = read_configuration(CONFIG)
    rows = {row.name: row for row in configuration.rows}
    assert set(rows) == {"bandwidth_mismatch", "supply_current_mismatch", "conversion_mismatch",
                         "offset_mismatch"}
    assert rows["supply_current_mismatch"] == SUPPLY
    assert rows["conversion_mismatch"] == CONVERT
    assert configuration.benches["supply_current"] == "bias"


def test_missing_configuration_fails():
    with pytest.raises(DetectorMismatchError, match="configuration not found"):
        read_configuration("tests/cases/detector_mismatch/absent.toml")


# ------------------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------------------

def test_statistics_of_a_hand_worked_set():
    # Deviations -1, 2, -4, 3 from 29 give a sum of squares of 30 over n - 1 = 3
    supply = figure_statistics(SUPPLY, _samples([28.0, 31.0, 25.0, 32.0]))
    assert supply.mean == pytest.approx(29.0, abs=1e-12)
    assert supply.sigma == pytest.approx(math.sqrt(10.0), abs=1e-12)

    # Squares 9, 16, 0, 25 give a mean square of 12.5
    offset = figure_statistics(OFFSET, _samples([3.0, 4.0, 0.0, 5.0]))
    assert offset.mean == pytest.approx(3.0, abs=1e-12)
    assert offset.sigma == pytest.approx(math.sqrt(12.5), abs=1e-12)


@pytest.mark.parametrize("row, values, sample", [
    (SUPPLY,  [35.0, 20.0, 30.0], 1),
    (SUPPLY,  [30.0, 20.0, 35.0], 3),
    (CONVERT, [4.0, 6.0, 5.0],    1),
    (CONVERT, [5.0, 6.0, 4.0],    3),
    (SUPPLY,  [35.0, 20.0, 35.0], 1),
    (CONVERT, [4.0, 6.0, 4.0],    1)])
def test_worst_follows_the_sense_of_the_row_and_a_tie_goes_first(row, values, sample):
    stats = figure_statistics(row, _samples(values))
    assert stats.worst_sample == sample
    assert stats.worst == values[sample - 1]


@pytest.mark.parametrize("row, values", [
    (SUPPLY,  [40.0, 40.001, 30.0]),
    (OFFSET,  [50.0, 50.001, 10.0]),
    (CONVERT, [2.0, 1.999, 5.0])])
def test_a_value_just_past_the_limit_counts_and_the_limit_does_not(row, values):
    assert figure_statistics(row, _samples(values)).past == 1


def test_negative_magnitude_fails():
    with pytest.raises(DetectorMismatchError, match="sample 2 is -1, but bias.offset_mv is a "
                                                    "magnitude"):
        figure_statistics(OFFSET, _samples([3.0, -1.0, 2.0]))


@pytest.mark.parametrize("hand, sigma, within", [
    (1.499, 1.0, True), (1.501, 1.0, False), (1.0, 1.499, True), (1.0, 1.501, False)])
def test_hand_sigma_agrees_within_a_factor_of_one_and_a_half(hand, sigma, within):
    assert agreement(hand, sigma) == (pytest.approx(hand / sigma), within)


# ------------------------------------------------------------------------------
# Design records
# ------------------------------------------------------------------------------

def test_record_after_the_resizing_models_supply_and_offset():
    model = read_record(CASES / "record_new.toml")
    assert model.sigma == {"bias.idd_na": 3.0, "bias.offset_mv": 4.0}
    assert model.bound == {"bias.idd_na": 43.0, "bias.offset_mv": 20.0}
    assert math.hypot(*model.terms["bias.idd_na"].values()) == pytest.approx(3.0)
    assert math.hypot(*model.terms["bias.offset_mv"].values()) == pytest.approx(4.0)


def test_record_before_the_resizing_models_the_offset_alone():
    model = read_record(CASES / "record_old.toml")
    assert model.sigma == {"bias.offset_mv": 4.0}
    assert model.terms == {}


@pytest.mark.parametrize("case, old, new, message", [
    ("record_old.toml", "[offset]", "[design]", "neither a \\[mismatch\\] nor an \\[offset\\]"),
    ("record_old.toml", "sigma_mv = 4.0", "sigma_mv = true", "offset.sigma_mv = True is not a"),
    ("record_new.toml", "offset_sigma_mv = 4.0", 'offset_sigma_mv = "4.O"', "'4.O' is not a "
                                                                            "finite number"),
    ("record_new.toml", "supply_sigma_na = 3.0", "", "missing key mismatch.supply_sigma_na"),
    ("record_new.toml", "[mismatch.offset_terms_mv]", "[mismatch.other]",
     "missing table \\[mismatch.offset_terms_mv\\]")])
def test_garbled_record_fails(tmp_path, case, old, new, message):
    text = (CASES / case).read_text()
    assert text.count(old) == 1
    path = tmp_path / "record.toml"
    path.write_text(text.replace(old, new))
    with pytest.raises(DetectorMismatchError, match=message):
        read_record(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(DetectorMismatchError, match="design record not found"):
        read_record(tmp_path / "record.toml")


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def test_run_holds_the_rows_of_its_bench_with_their_seeds(tmp_path):
    run = read_run(write_run(tmp_path / "bias", "bias.csv", "bias"), read_configuration(CONFIG), 4)
    assert [row.name for row in run.rows] == ["supply_current_mismatch", "offset_mismatch"]
    assert (run.corner, run.netlist, run.title) == ("tt_27c", "schematic", "tt, 1.8 V, 27 C")
    assert [s.seed for s in run.figures["offset_mismatch"]] == [1, 2, 3, 4]


def test_run_without_decks_leaves_the_seeds_unread(tmp_path):
    folder = write_run(tmp_path / "detect", "detect.csv", "detect", decks=False)
    run = read_run(folder, read_configuration(CONFIG), 4)
    assert [s.seed for s in run.figures["conversion_mismatch"]] == [None] * 4


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(DetectorMismatchError, match="values file not found"):
        read_run(tmp_path, read_configuration(CONFIG), 4)


@pytest.mark.parametrize("old, new, message", [
    ("offset_mismatch,tt_27c sample 2,4.0,mV,schematic",
     "offset_mismatch,tt_27c sample 2,4.O,mV,schematic", "not a number"),
    ("offset_mismatch,tt_27c sample 2,4.0,mV,schematic", "", "offset_mismatch lacks samples 2"),
    ("offset_mismatch,tt_27c sample 2,4.0,mV,schematic",
     "offset_mismatch,tt_27c sample 3,4.0,mV,schematic", "sample 3 of offset_mismatch is listed "
                                                         "twice"),
    ("offset_mismatch,tt_27c sample 2,4.0,mV,schematic",
     "offset_mismatch,ff_85c sample 2,4.0,mV,schematic", "span corners \\['ff_85c', 'tt_27c'\\]"),
    ("offset_mismatch,tt_27c sample 2,4.0,mV,schematic",
     "offset_mismatch,tt_27c sample 2,4.0,V,schematic", "unit 'V' where 'mV' is due"),
    ("offset_mismatch,tt_27c sample 2,4.0,mV,schematic",
     "offset_mismatch,tt_27c sample 2,4.0", "3 fields")])
def test_garbled_run_fails(tmp_path, old, new, message):
    folder = write_run(tmp_path / "bias", "bias.csv", "bias", replace=(old, new))
    with pytest.raises(DetectorMismatchError, match=message):
        read_run(folder, read_configuration(CONFIG), 4)


def test_bench_run_without_its_sampled_row_fails(tmp_path):
    folder = write_run(tmp_path / "bias", "bias.csv", "bias")
    values = folder / "spec" / "values.csv"
    lines = values.read_text().splitlines()
    values.write_text("\n".join(l for l in lines if not l.startswith("offset_mismatch")) + "\n")
    with pytest.raises(DetectorMismatchError, match="no rows offset_mismatch, though the bias"):
        read_run(folder, read_configuration(CONFIG), 4)


def test_row_in_two_folders_of_a_set_fails(tmp_path):
    first = write_run(tmp_path / "first", "bias.csv", "bias")
    second = write_run(tmp_path / "second", "bias.csv", "bias")
    with pytest.raises(DetectorMismatchError, match="supply_current_mismatch is in both"):
        read_run_set("after", [first, second], read_configuration(CONFIG), 4)


def test_garbled_seed_line_fails(tmp_path):
    folder = write_run(tmp_path / "bias", "bias.csv", "bias")
    (folder / "spec" / "bias" / "tt_27c_sample_3" / "run.sp").write_text(".option seed=x\n")
    with pytest.raises(DetectorMismatchError, match="needs one '.option seed=N' line"):
        read_run(folder, read_configuration(CONFIG), 4)


# ------------------------------------------------------------------------------
# Command line and report
# ------------------------------------------------------------------------------

def _arguments(tmp_path, report, record=CASES / "record_new.toml"):
    bias = tmp_path / "bias"
    detect = tmp_path / "detect"
    if not bias.exists():
        write_run(bias, "bias.csv", "bias")
        write_run(detect, "detect.csv", "detect", decks=False)
    return ["--before", str(bias), str(detect), "--before-record", str(CASES / "record_old.toml"),
            "--after", str(bias), str(detect), "--after-record", str(record),
            "--samples", "4", "--config", CONFIG, "--date", "2026-01-02", "-o", str(report)]


def test_report_names_the_command_runs_and_results(tmp_path):
    report = tmp_path / "detector_mismatch.md"
    assert main(_arguments(tmp_path, report)) == 0
    text = report.read_text()
    lines = text.splitlines()
    assert lines[4].startswith("Generated by `python -m fleck.studies.detector_mismatch --before ")
    assert "from the 4-sample runs of 2026-01-02" in lines[4]
    assert "Not read, because the run decks are not in the folder" in text
    assert "bandwidth_mismatch (baseband.bandwidth_khz) is not reported" in text
    supply = [line for line in lines if line.startswith("| supply_current_mismatch ")]
    assert "| not modelled " in supply[0] and "| 0.949, within 1.5 " in supply[1]
    assert "| 3.536 mV (rms) " in text
    assert "| MB0    | 2.400     | 64.0%" in text


def test_hand_sigma_outside_the_factor_gives_status_one(tmp_path, capsys):
    record = tmp_path / "record.toml"
    text = (CASES / "record_new.toml").read_text()
    record.write_text(text.replace("offset_sigma_mv = 4.0", "offset_sigma_mv = 5.4"))
    assert main(_arguments(tmp_path, tmp_path / "report.md", record)) == 1
    assert "after offset_mismatch: hand sigma 5.400 mV is 1.527 times" in capsys.readouterr().out
    assert "| 1.527, outside 1.5 " in (tmp_path / "report.md").read_text()


def test_sets_at_different_corners_fail(tmp_path, capsys):
    arguments = _arguments(tmp_path, tmp_path / "report.md")
    before = tmp_path / "hot"
    write_run(before, "bias.csv", "bias")
    values = before / "spec" / "values.csv"
    values.write_text(values.read_text().replace("tt_27c sample", "ff_85c sample"))
    arguments[1:3] = [str(before)]
    assert main(arguments) == 2
    error = capsys.readouterr().err
    assert "the before runs are at ff_85c on the schematic, the after runs at tt_27c" in error
    assert not (tmp_path / "report.md").exists()


def test_failing_run_keeps_the_report_already_written(tmp_path):
    report = tmp_path / "detector_mismatch.md"
    assert main(_arguments(tmp_path, report)) == 0
    first = report.read_text()
    (tmp_path / "detect" / "spec" / "values.csv").unlink()
    assert main(_arguments(tmp_path, report)) == 2
    assert report.read_text() == first
    assert not (tmp_path / "detector_mismatch.md.partial").exists()
