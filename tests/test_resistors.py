# ==============================================================================
# test_resistors.py    res_high_po segment model and picker
# ==============================================================================

import pytest

from fleck.errors import SegmentTooShortError, SizingError
from fleck.resistors import (MIN_LENGTH_UM, ResistorArray, pick_parallel, pick_series_arm,
                             pick_shunt_arm, segment_resistance, solve_length)
from fleck.spice.ngspice import models_line, run_deck


# ------------------------------------------------------------------------------
# Segment model
# ------------------------------------------------------------------------------

def test_wide_segment_is_head_dominated():
    assert segment_resistance(5.73, 0.0) == pytest.approx(72.8, abs=0.05)
    assert segment_resistance(5.73, 0.5) == pytest.approx(101.1, abs=0.05)
    assert segment_resistance(5.73, 0.8) == pytest.approx(118.1, abs=0.05)


def test_narrow_widths_carry_larger_heads():
    heads = [segment_resistance(width, 0.0) for width in (0.35, 0.69, 1.41, 2.85, 5.73)]
    assert heads == sorted(heads, reverse=True)
    assert 2 * segment_resistance(5.73, 0.0) > 145.0


def test_solve_length_inverts_segment():
    for width, length in ((5.73, 0.8), (2.85, 2.24), (0.35, 12.5)):
        assert solve_length(width, segment_resistance(width, length)) == length


def test_solve_length_snaps_to_grid():
    between = 0.5 * (segment_resistance(2.85, 1.00) + segment_resistance(2.85, 1.01))
    assert solve_length(2.85, between - 0.01) == 1.00
    assert solve_length(2.85, between + 0.01) == 1.01


def test_width_outside_kit_fails():
    with pytest.raises(SizingError, match="kit width"):
        segment_resistance(5.7, 0.8)
    with pytest.raises(SizingError, match="kit width"):
        solve_length(3.0, 200.0)


def test_negative_length_fails():
    with pytest.raises(SizingError):
        segment_resistance(5.73, -0.01)


# ------------------------------------------------------------------------------
# Minimum length
# ------------------------------------------------------------------------------

def test_shunt_segment_just_under_minimum_fails():
    ohm = segment_resistance(2.85, MIN_LENGTH_UM - 0.01)
    with pytest.raises(SegmentTooShortError, match=r"2\.85 um.*ohm.*l = 0\.490 um"):
        solve_length(2.85, ohm)
    with pytest.raises(SegmentTooShortError):
        pick_shunt_arm(ohm / 2, 2.85, 2)


def test_shunt_segment_at_minimum_passes():
    ohm = segment_resistance(2.85, MIN_LENGTH_UM)
    assert solve_length(2.85, ohm) == MIN_LENGTH_UM
    assert pick_shunt_arm(ohm / 2, 2.85, 2).length_um == MIN_LENGTH_UM


def test_target_below_head_fails():
    with pytest.raises(SegmentTooShortError, match="5.73 um"):
        solve_length(5.73, 50.0)


# ------------------------------------------------------------------------------
# Picker
# ------------------------------------------------------------------------------

def test_series_arm_of_four_db_stage():
    array = pick_series_arm(23.85, 5.73, 6)
    grid_step_ohm = segment_resistance(5.73, 1.01) - segment_resistance(5.73, 1.00)

    assert isinstance(array, ResistorArray)
    assert array.device == "sky130_fd_pr__res_high_po_5p73"
    assert array.count == 6 and array.dummies == 2
    assert array.total_ohm == pytest.approx(array.segment_ohm / 6)
    assert abs(array.total_ohm - 23.85) <= 0.5 * grid_step_ohm / 6


def test_shunt_arm_of_four_db_stage():
    target = 0.9 * 220.97
    array = pick_shunt_arm(target, 2.85, 2)

    assert array.device == "sky130_fd_pr__res_high_po_2p85"
    assert array.total_ohm == pytest.approx(target, rel=0.005)


def test_shunt_arm_limits():
    with pytest.raises(SizingError, match="at least 2"):
        pick_shunt_arm(199.0, 2.85, 1)
    with pytest.raises(SizingError, match="narrower"):
        pick_shunt_arm(199.0, 5.73, 2)
    with pytest.raises(SizingError, match="kit width"):
        pick_shunt_arm(199.0, 2.8, 2)


def test_series_arm_needs_widest_segment():
    with pytest.raises(SizingError, match="5.73"):
        pick_series_arm(23.85, 2.85, 2)


@pytest.mark.parametrize("target, count", [(0.0, 2), (-1.0, 2), (float("nan"), 2),
                                           (199.0, 0), (199.0, 2.0), (199.0, True)])
def test_parallel_bad_target_or_count_fails(target, count):
    with pytest.raises(SizingError):
        pick_parallel(target, 2.85, count)


def test_parallel_single_segment_passes():
    assert pick_parallel(118.07, 5.73, 1).length_um == 0.8


# ------------------------------------------------------------------------------
# Against ngspice
# ------------------------------------------------------------------------------

@pytest.mark.ngspice
def test_segments_match_op_run(tmp_path):
    segments = {
        "picked": pick_parallel(118.0, 5.73, 1),
        "minimum": pick_parallel(segment_resistance(5.73, 0.5), 5.73, 1),
        "shunt": pick_shunt_arm(0.9 * 220.97, 2.85, 2),
        "narrow": pick_parallel(1460.0, 0.35, 1),
    }
    assert segments["picked"].length_um == 0.8

    lines = []
    for name, array in segments.items():
        lines += [f"X{name} n{name} 0 0 {array.device} l={array.length_um}",
                  f"V{name} n{name} 0 1"]
    control = [f'let r_{name} = -1 / i(V{name})\necho "r_{name} = $&r_{name}"' for name in segments]
    deck = "\n".join(["* res_high_po segments at tt 27 C", models_line("sky130A", "tt"), ".temp 27",
                      *lines, ".control", "op", *control, ".endc", ".end", ""])
    figures = run_deck(deck, tmp_path, expect=[f"r_{name}" for name in segments])

    assert figures["r_picked"] == pytest.approx(118.0, rel=0.01)
    for name, array in segments.items():
        assert figures[f"r_{name}"] == pytest.approx(array.segment_ohm, rel=0.01), name
