# ==============================================================================
# test_sizing.py    First sizing of the pi stage
# ==============================================================================

import pytest

from fleck.design import load_design
from fleck.errors import SizingError
from fleck.relations import (abcd_to_s, parallel, pi_abcd, s21_db, series_abcd,
                             series_resistance, shunt_leg_resistance, through_loss_db)
from fleck import sizing
from fleck.sizing import attenuating_step_db, series_fingers, shunt_fingers, size_pi_stage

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

def test_shunt_switch_too_large_for_the_leg_fails(reference_case, monkeypatch):
    design = load_design(reference_case)
    design["stage"]["step_db"] = 20.0
    design["switch"]["shunt_ron_fraction"] = 2.0
    monkeypatch.setattr(sizing, "measure_ron_per_um", lambda **_: RON_UM)

    with pytest.raises(SizingError, match="no room for Rp"):
        size_pi_stage(design, run_dir=None)


@pytest.mark.ngspice
def test_reference_stage(reference_case, tmp_path):
    record = size_pi_stage(load_design(reference_case), run_dir=tmp_path / "ron")
    switch, stage = record["switch"], record["stage"]

    assert switch["ron_um_ohm_um"] == pytest.approx(764, rel=0.01)
    assert switch["series_width_um"] == 160.0
    assert switch["series_ron_ohm"] == pytest.approx(4.77, abs=0.01)
    assert switch["shunt_ron_fraction"] <= 0.1
    assert stage["rs_target_ohm"] == pytest.approx(26.06, abs=0.02)
    assert stage["leg_target_ohm"] == pytest.approx(204.1, abs=0.1)
    assert record["rs"]["total_ohm"] == pytest.approx(stage["rs_target_ohm"], rel=0.005)
    assert record["rp"]["total_ohm"] == pytest.approx(stage["leg_target_ohm"] - switch["shunt_ron_ohm"],
                                                      rel=0.005)
    assert record["rs"]["count"] == 6 and record["rp"]["count"] == 2
