# ==============================================================================
# test_mismatch.py    Mismatch sample statistics and run comparison
# ==============================================================================

import math
from pathlib import Path

import pytest

from fleck.studies.mismatch import (MismatchError, Row, Sample, compare, figure_rows, main,
                                    read_run, sample_statistics)

ROOT     = Path(__file__).resolve().parent.parent
FIXTURES = Path(__file__).parent / "fixtures" / "mismatch"
HEADER   = "row,where,value,unit,netlist"
ROW      = Row("step_error_mismatch", 0.5, "dB", "Step error in each mismatch sample", 30)
NOMINAL  = Row("step_error", 0.5, "dB", "Worst error of the steps", 0)


def _samples(values):
    return [Sample(k, k, value) for k, value in enumerate(values, 1)]


def write_run(folder, values, seeds=None, lines=None, corner="tt_27c"):
    """A signoff sim folder holding the mismatch rows of the values and one
    run deck per sample; lines, if given, replace the rows of values.csv."""
    folder = Path(folder)
    if lines is None:
        lines = [HEADER, f"step_error,{corner},0.0988,dB,layout"]
        lines += [f"step_error_mismatch,{corner} sample {k},{value},dB,layout"
                  for k, value in enumerate(values, 1)]
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    for k in range(1, len(values) + 1):
        deck = folder / "spec" / "sparam" / f"{corner}_sample_{k}" / "run.sp"
        deck.parent.mkdir(parents=True)
        seed = seeds[k - 1] if seeds else k
        deck.write_text(f"* run at tt, 1.8 V, 27 C\n.option seed={seed} \n.temp 27\n")
    return folder


def fixture_run(tmp_path, name, count, changed=None):
    """A run folder from a fixture's values, with seed k in the deck of sample
    k; changed adds an offset to the value of one sample."""
    lines = (FIXTURES / f"{name}.csv").read_text().splitlines()
    if changed:
        sample, offset = changed
        for i, line in enumerate(lines):
            row, where, value, unit, netlist = line.split(",")
            if row == ROW.name and where.endswith(f" sample {sample}"):
                lines[i] = ",".join([row, where, repr(float(value) + offset), unit, netlist])
    return write_run(tmp_path / name, [0.0] * count, lines=lines)


# ------------------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------------------

def test_mean_and_sample_sigma_of_a_hand_worked_set():
    # Deviations -0.03, -0.01, 0.01, 0.03 give a sum of squares of 0.002 over n - 1 = 3
    stats = sample_statistics(_samples([0.10, 0.12, 0.14, 0.16]), ROW.limit)
    assert stats.count == 4
    assert stats.mean == pytest.approx(0.13, abs=1e-12)
    assert stats.sigma == pytest.approx(math.sqrt(0.002 / 3), abs=1e-12)


@pytest.mark.parametrize("values, sample", [([0.31, 0.12, 0.20], 1), ([0.20, 0.12, 0.31], 3)])
def test_worst_is_the_largest_first_and_last(values, sample):
    stats = sample_statistics(_samples(values), ROW.limit)
    assert (stats.worst, stats.worst_sample) == (0.31, sample)


def test_value_just_over_the_limit_is_over_and_the_limit_is_not():
    stats = sample_statistics(_samples([0.5, 0.5001, 0.1]), ROW.limit)
    assert stats.over == 1


def test_limit_and_rows_come_from_the_locked_specification(monkeypatch):
    monkeypatch.chdir(ROOT)
    row, nominal = figure_rows("signoff/step_attenuator.toml")
    assert (row.name, row.limit, row.unit, row.samples) == ("step_error_mismatch", 0.5, "dB", 30)
    assert nominal.name == "step_error"


# ------------------------------------------------------------------------------
# Run folders that must fail
# ------------------------------------------------------------------------------

def test_missing_values_file_fails(tmp_path):
    with pytest.raises(MismatchError, match="values file not found"):
        read_run(tmp_path, ROW, NOMINAL, 3)


def test_missing_run_deck_fails(tmp_path):
    folder = write_run(tmp_path / "run", [0.1, 0.2, 0.3])
    (folder / "spec" / "sparam" / "tt_27c_sample_2" / "run.sp").unlink()
    with pytest.raises(MismatchError, match="run deck of sample 2 not found"):
        read_run(folder, ROW, NOMINAL, 3)


@pytest.mark.parametrize("line, message", [
    ("step_error_mismatch,tt_27c sample 2,0.1O3,dB,layout", "not a number"),
    ("step_error_mismatch,tt_27c sample 2,nan,dB,layout",   "not finite"),
    ("step_error_mismatch,tt_27c sample 2,0.103",           "3 fields"),
    ("step_error_mismatch,tt_27c,0.103,dB,layout",          "not 'CORNER sample N'")])
def test_garbled_line_fails(tmp_path, line, message):
    lines = [HEADER, "step_error,tt_27c,0.0988,dB,layout",
             "step_error_mismatch,tt_27c sample 1,0.1,dB,layout", line,
             "step_error_mismatch,tt_27c sample 3,0.3,dB,layout"]
    folder = write_run(tmp_path / "run", [0.1, 0.2, 0.3], lines=lines)
    with pytest.raises(MismatchError, match=message):
        read_run(folder, ROW, NOMINAL, 3)


def test_missing_sample_in_the_range_fails(tmp_path):
    lines = [HEADER, "step_error,tt_27c,0.0988,dB,layout",
             *(f"step_error_mismatch,tt_27c sample {k},0.1,dB,layout" for k in (1, 2, 4))]
    folder = write_run(tmp_path / "run", [0.1] * 4, lines=lines)
    with pytest.raises(MismatchError, match="lacks samples 3"):
        read_run(folder, ROW, NOMINAL, 4)


def test_fewer_samples_than_asked_fails(tmp_path):
    folder = write_run(tmp_path / "run", [0.1] * 29)
    with pytest.raises(MismatchError, match="fewer than the 30 asked"):
        read_run(folder, ROW, NOMINAL, 30)


# ------------------------------------------------------------------------------
# First 30 samples against a 30-sample run
# ------------------------------------------------------------------------------

def test_fixture_runs_agree_on_the_same_draws(tmp_path):
    run = read_run(fixture_run(tmp_path, "mc300_first40", 40), ROW, NOMINAL, 40)
    against = read_run(fixture_run(tmp_path, "mc30", 30), ROW, NOMINAL, 30)
    comparison = compare(run, against, 30, ROW.limit)
    assert comparison.differing_seeds == []
    assert comparison.largest < 1e-5
    assert comparison.first.mean == pytest.approx(comparison.against.mean, abs=1e-5)


def test_one_value_off_by_a_millidecibel_is_reported(tmp_path):
    run = read_run(fixture_run(tmp_path, "mc300_first40", 40), ROW, NOMINAL, 40)
    against = read_run(fixture_run(tmp_path, "mc30", 30, changed=(17, 0.001)), ROW, NOMINAL, 30)
    comparison = compare(run, against, 30, ROW.limit)
    assert comparison.largest_sample == 17
    assert comparison.largest == pytest.approx(0.001, abs=1e-5)


def test_different_seeds_are_not_the_same_draw(tmp_path):
    run = read_run(write_run(tmp_path / "long", [0.1, 0.2, 0.3, 0.4]), ROW, NOMINAL, 4)
    against = read_run(write_run(tmp_path / "short", [0.1, 0.2, 0.3], seeds=[1, 302, 3]),
                       ROW, NOMINAL, 3)
    assert compare(run, against, 3, ROW.limit).differing_seeds == [2]


def test_report_names_the_command_date_and_samples_over(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    run = write_run(tmp_path / "long", [0.1, 0.5001, 0.3, 0.2])
    against = write_run(tmp_path / "short", [0.1, 0.5001])
    report = tmp_path / "mismatch.md"
    assert main([str(run), "--samples", "4", "--first", "2", "--against", str(against),
                 "--date", "2026-01-02", "-o", str(report)]) == 0
    text = report.read_text()
    assert "Generated by `python -m fleck.studies.mismatch " in text
    assert "from the 4-sample run of 2026-01-02" in text
    over = [line for line in text.splitlines() if line.startswith("| Samples over 0.5 dB ")]
    assert "| 1 of 4 (25.0%)" in over[0]
    assert "Samples 1 to 2 of both runs ran with the same seeds" in text
