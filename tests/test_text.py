# ==============================================================================
# test_text.py    Finite numbers and text files read with named errors
# ==============================================================================

import re
import sys

import pytest

from fleck.text import finite_number, finite_numbers, read_text


class ReadError(Exception):
    """Error class handed to the readers under test."""


# ------------------------------------------------------------------------------
# One number
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [
    ("0.25",    0.25),
    (" -1e-3 ", -1e-3),
    ("1.7e308", 1.7e308),
    ("5e-324",  5e-324),
])
def test_finite_number_reads(text, value):
    assert finite_number(text, ReadError, "x") == value


def test_largest_float_reads_and_one_past_it_fails():
    assert finite_number(repr(sys.float_info.max), ReadError, "x") == sys.float_info.max
    with pytest.raises(ReadError, match="^x = 1.8e308 is not finite$"):
        finite_number("1.8e308", ReadError, "x = 1.8e308")


@pytest.mark.parametrize("text", ["nan", "inf", "-inf", "1e309", "-1e309"])
def test_non_finite_number_fails(text):
    with pytest.raises(ReadError, match="^x is not finite$"):
        finite_number(text, ReadError, "x")


@pytest.mark.parametrize("text", ["0.1O3", "1.0 dB", "", " ", "--1", None])
def test_garbled_or_missing_number_fails(text):
    with pytest.raises(ReadError, match="^x is not a number$"):
        finite_number(text, ReadError, "x")


def test_caller_gives_the_messages():
    with pytest.raises(ReadError, match="^line 4: a value does not parse$"):
        finite_number("4x", ReadError, "line 4: a value", not_number="does not parse")
    with pytest.raises(ReadError, match="^v = 'nan' is not a number$"):
        finite_number("nan", ReadError, "v = 'nan'", not_finite="is not a number")


# ------------------------------------------------------------------------------
# A line of numbers
# ------------------------------------------------------------------------------

def test_finite_numbers_read():
    assert finite_numbers(["1", "-2.5", "3e-9"], ReadError, "x") == [1.0, -2.5, 3e-9]
    assert finite_numbers([], ReadError, "x") == []


@pytest.mark.parametrize("fields", [["1", "nan", "2"], ["1", "2", "1e309"]])
def test_line_with_a_non_finite_field_fails(fields):
    with pytest.raises(ReadError, match="^x is not finite$"):
        finite_numbers(fields, ReadError, "x")


@pytest.mark.parametrize("fields", [["nan", "1x"], ["1x", "nan"], ["1", ""]])
def test_field_that_does_not_parse_is_named_first_in_both_orders(fields):
    with pytest.raises(ReadError, match="^x is not a number$"):
        finite_numbers(fields, ReadError, "x")


def test_missing_line_fails():
    with pytest.raises(ReadError, match="^x is not a number$"):
        finite_numbers([None], ReadError, "x")


# ------------------------------------------------------------------------------
# Text files
# ------------------------------------------------------------------------------

def test_read_text_reads(tmp_path):
    path = tmp_path / "log.txt"
    path.write_text("a = 1\n")
    assert read_text(path, "log", ReadError) == "a = 1\n"


def test_missing_text_file_fails(tmp_path):
    path = tmp_path / "absent.txt"
    with pytest.raises(ReadError, match=f"^{re.escape(str(path))}: log not found$"):
        read_text(path, "log", ReadError)


def test_undecodable_or_unreadable_text_file_fails(tmp_path):
    path = tmp_path / "binary.txt"
    path.write_bytes(b"\xff\xfe\x00a")
    with pytest.raises(ReadError, match="log cannot be read"):
        read_text(path, "log", ReadError)
    with pytest.raises(ReadError, match="log cannot be read"):
        read_text(tmp_path, "log", ReadError)
