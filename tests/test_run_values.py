# ==============================================================================
# test_run_values.py    Values file of a sign-off run
# ==============================================================================

import pytest

from fleck.run_values import SAMPLE_WHERE, VALUES_HEADER, value_lines

HEADER = ",".join(VALUES_HEADER)


class ReadError(Exception):
    """Error class handed to the reader under test."""


def _values(tmp_path, *lines):
    path = tmp_path / "values.csv"
    path.write_text("".join(line + "\n" for line in lines))
    return path


# ------------------------------------------------------------------------------
# Lines
# ------------------------------------------------------------------------------

def test_value_lines_read(tmp_path):
    path = _values(tmp_path, HEADER, "step_error,tt_27c,0.25,dB,layout",
                   "step_error_mismatch,tt_27c sample 2,0.31,dB,layout")
    assert list(value_lines(path, ReadError)) == [
        (f"{path}:2", ["step_error", "tt_27c", "0.25", "dB", "layout"]),
        (f"{path}:3", ["step_error_mismatch", "tt_27c sample 2", "0.31", "dB", "layout"]),
    ]


def test_header_alone_has_no_lines(tmp_path):
    assert list(value_lines(_values(tmp_path, HEADER), ReadError)) == []


@pytest.mark.parametrize("line, count", [
    ("step_error,tt_27c,0.25,dB",               4),
    ("step_error,tt_27c,0.25,dB,layout,extra",  6),
])
def test_line_one_field_short_or_over_fails(tmp_path, line, count):
    path = _values(tmp_path, HEADER, line)
    with pytest.raises(ReadError, match=f":2: {count} fields where 5 are due$"):
        list(value_lines(path, ReadError))


@pytest.mark.parametrize("lines", [
    (),
    ("row,where,value,unit",),
    ("row,where,value,units,netlist", "step_error,tt_27c,0.25,dB,layout"),
    ("step_error,tt_27c,0.25,dB,layout",),
])
def test_garbled_header_fails(tmp_path, lines):
    with pytest.raises(ReadError, match="the first line is not row,where,value,unit,netlist"):
        list(value_lines(_values(tmp_path, *lines), ReadError))


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(ReadError, match="values file not found"):
        list(value_lines(tmp_path / "absent.csv", ReadError))


# ------------------------------------------------------------------------------
# Sample places
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("place, corner, sample", [
    ("tt_27c sample 1",  "tt_27c", "1"),
    ("ss_85c sample 30", "ss_85c", "30"),
])
def test_sample_place_names_corner_and_sample(place, corner, sample):
    assert SAMPLE_WHERE.fullmatch(place).groups() == (corner, sample)


@pytest.mark.parametrize("place", ["tt_27c", "tt_27c sample", "tt_27c sample x", "sample 2"])
def test_corner_place_is_no_sample(place):
    assert SAMPLE_WHERE.fullmatch(place) is None
