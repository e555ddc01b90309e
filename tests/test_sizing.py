# ==============================================================================
# test_sizing.py    Closed-form sizing and the committed record
# ==============================================================================

from pathlib import Path

import pytest

from fleck.attenuator.pi import series_resistance, shunt_leg_resistance, through_loss_db
from fleck.errors import SizingError
from fleck.record import load_record
from fleck.relations import abcd_to_s, parallel, pi_abcd, s21_db, series_abcd
import fleck.attenuator.size
from fleck.attenuator.size import (attenuating_step_db, closed_form, series_fingers, shunt_fingers,
                                   size_pi_stage)
from fleck.attenuator.switch_table import load_switch_table, ron_per_um

RECORD  = Path(__file__).resolve().parent.parent / "designs" / "pi_stage.record.toml"
CORNERS = ("tt_27c", "tt_m40c", "tt_85c", "ss_m40c", "ss_27c", "ss_85c",
           "ff_m40c", "ff_27c", "ff_85c")

RON_UM = 763.8


# ------------------------------------------------------------------------------
# Through loss
# ------------------------------------------------------------------------------

def test_attenuating_step_adds_the_through_loss():
    step, loss = attenuating_step_db(4.0, 4.77)
    rs = series_resistance(step)

    assert loss == pytest.approx(through_loss_db(parallel(4.77, rs)), abs=1e-9)
    assert step - loss == pytest.approx(4.0, abs=1e-9)
    assert loss == pytest.approx(0.34, abs=0.01)


def test_step_between_states_in_abcd():
    ron1 = 4.77
    step, _ = attenuating_step_db(4.0, ron1)
    rs, leg = series_resistance(step), shunt_leg_resistance(step)

    attenuating = s21_db(pi_abcd(rs, leg, leg))
    through = s21_db(series_abcd(parallel(ron1, rs)))
    assert through - attenuating == pytest.approx(4.0, abs=1e-9)
    assert abs(abcd_to_s(pi_abcd(rs, leg, leg))[0, 0]) < 1e-12


@pytest.mark.parametrize("ron", [0.0, -0.01])
def test_series_switch_not_positive_fails(ron):
    with pytest.raises(SizingError, match="on-resistance"):
        attenuating_step_db(4.0, ron)


def test_small_series_switch_passes():
    step, loss = attenuating_step_db(4.0, 1e-6)
    assert loss == pytest.approx(0.0, abs=1e-6)
    assert step == pytest.approx(4.0, abs=1e-6)


# ------------------------------------------------------------------------------
# Fingers
# ------------------------------------------------------------------------------

def test_series_fingers():
    assert series_fingers(160.0, 5.0) == 32
    assert series_fingers(10.0, 5.0) == 2


@pytest.mark.parametrize("width", [5.0, 165.0])
def test_series_fingers_single_or_odd_fails(width):
    with pytest.raises(SizingError, match="even count"):
        series_fingers(width, 5.0)


def test_shunt_fingers_hold_the_fraction():
    leg = 204.12
    fingers = shunt_fingers(RON_UM, leg, 0.1, 5.0)

    assert fingers == 8
    assert RON_UM / (fingers * 5.0) <= 0.1 * leg


@pytest.mark.parametrize("width_in_fingers, expected", [(0.5, 2), (1.0, 2), (2.0, 2),
                                                        (2.01, 4), (3.0, 4), (4.0, 4)])
def test_shunt_fingers_round_up_to_even(width_in_fingers, expected):
    leg = RON_UM / (0.1 * 5.0 * width_in_fingers)
    assert shunt_fingers(RON_UM, leg, 0.1, 5.0) == expected


@pytest.mark.parametrize("leg", [0.0, -1.0])
def test_shunt_leg_not_positive_fails(leg):
    with pytest.raises(SizingError, match="shunt leg"):
        shunt_fingers(RON_UM, leg, 0.1, 5.0)


# ------------------------------------------------------------------------------
# Stage
# ------------------------------------------------------------------------------

def test_shunt_switch_too_large_for_the_leg_fails():
    leg = shunt_leg_resistance(attenuating_step_db(4.0, 4.77)[0])
    with pytest.raises(SizingError, match="no room for Rp"):
        closed_form(4.0, 4.77, leg)
    assert closed_form(4.0, 4.77, leg * 0.999)["rp"] > 0


def test_closed_form_of_the_four_db_stage():
    """The sizing test that the swapped_rp_formula fault is aimed at.

    With a negligible Ron1 the attenuating step is the 4 dB step itself, and
    the matched pi gives Rs = 23.85 ohm and Rp + Ron2 = 220.97 ohm in 50 ohm.
    """
    ron2 = 10.0
    start = closed_form(4.0, 1e-6, ron2)
    found = (f"4 dB stage from the closed form: Rs = {start['rs']:.2f} ohm, "
             f"Rp + Ron2 = {start['rp'] + ron2:.2f} ohm")
    print(found)
    assert start["rs"] == pytest.approx(23.85, abs=0.005), found
    assert start["rp"] + ron2 == pytest.approx(220.97, abs=0.005), found
    assert start["leg"] == pytest.approx(start["rp"] + ron2, rel=1e-12), found


# ------------------------------------------------------------------------------
# Committed record
# ------------------------------------------------------------------------------

def test_committed_record_holds_its_rules():
    record = load_record(RECORD)
    switch, table = record["switch"], load_switch_table()
    typical = ron_per_um(table, "tt_27c")
    leg = record["rp"]["total_ohm"] + switch["shunt_ron_ohm"]

    assert switch["width_search_error_db"] < 0.3
    assert switch["shunt_ron_ohm"] == pytest.approx(typical / switch["shunt_width_um"], rel=1e-5)
    assert switch["shunt_ron_fraction"] == pytest.approx(switch["shunt_ron_ohm"] / leg, rel=1e-5)
    assert record["loop"]["schematic"]["corners"]["tt_27c"]["shunt_share"] <= 0.1
    # with the final Rp too, once the extraction pass has moved it
    assert switch["shunt_ron_fraction"] <= 0.1
    for name in ("schematic", "extracted"):
        report = record["loop"][name]
        assert report["iterations"] <= 8
        assert abs(report["centred_error_db"]) < 0.1
        assert set(report["corners"]) == set(CORNERS)
        assert report["worst_step_error_db"] == max(
            corner["step_error_db"] for corner in report["corners"].values())


# ------------------------------------------------------------------------------
# Shunt fraction with the final Rp
# ------------------------------------------------------------------------------

def fake_rounds(monkeypatch, fractions):
    """Stand-in for one sizing round: each call takes the next fraction."""
    calls = []

    def once(design, run_dir, table, extract, corners, shunt_least):
        calls.append(shunt_least)
        fingers = max(8, shunt_least)
        return {"switch": {"shunt_fingers": fingers,
                           "shunt_ron_fraction": fractions[len(calls) - 1]}}

    monkeypatch.setattr(fleck.attenuator.size, "_size_once", once)
    return calls


DESIGN = {"switch": {"shunt_ron_fraction": 0.1}}


def test_final_fraction_just_past_the_limit_widens_the_shunt_switch(monkeypatch):
    calls = fake_rounds(monkeypatch, [0.1067, 0.0839])
    record = size_pi_stage(DESIGN, "unused", None, extract=object())
    assert calls == [2, 10]
    assert record["switch"]["final_shunt_rounds"] == 2


def test_final_fraction_at_the_limit_stops(monkeypatch):
    calls = fake_rounds(monkeypatch, [0.1, 0.05])
    record = size_pi_stage(DESIGN, "unused", None, extract=object())
    assert calls == [2] and record["switch"]["final_shunt_rounds"] == 1


def test_final_fraction_that_never_holds_fails(monkeypatch):
    fake_rounds(monkeypatch, [0.2, 0.15, 0.12, 0.11])
    with pytest.raises(SizingError, match="after 4 rounds"):
        size_pi_stage(DESIGN, "unused", None, extract=object())
