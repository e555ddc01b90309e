# ==============================================================================
# test_relations.py    Matched-pi relations against ABCD networks
# ==============================================================================

import math

import numpy as np
import pytest
import skrf

from fleck.attenuator.pi import (series_resistance, shunt_leg_resistance, through_loss_db,
                                 transmission)
from fleck.errors import SizingError
from fleck.relations import abcd_to_s, cascade, parallel, pi_abcd, s21_db, series_abcd, shunt_abcd


# ------------------------------------------------------------------------------
# 4 dB stage
# ------------------------------------------------------------------------------

def test_four_db_stage_values():
    assert series_resistance(4.0) == pytest.approx(23.85, abs=0.01)
    assert shunt_leg_resistance(4.0) == pytest.approx(220.97, abs=0.01)


def test_through_loss_matches_abcd_of_series_resistor():
    closed_form = through_loss_db(7.05)
    network = -s21_db(series_abcd(7.05), 50.0)

    assert closed_form == pytest.approx(0.59, abs=0.005)
    assert abs(closed_form - network) < 1e-9


@pytest.mark.parametrize("step_db", [0.5, 4.0, 8.0, 20.0])
def test_matched_pi_is_matched_and_attenuates_by_step(step_db):
    leg = shunt_leg_resistance(step_db)
    s = abcd_to_s(pi_abcd(series_resistance(step_db), leg, leg))

    assert abs(s[0, 0]) < 1e-12
    assert abs(s[1, 1]) < 1e-12
    assert s21_db(pi_abcd(series_resistance(step_db), leg, leg)) == pytest.approx(-step_db, abs=1e-9)


def test_pi_over_frequency_array_matches_single_points():
    frequency = np.array([1e9, 2.45e9, 4e9])
    leg = shunt_leg_resistance(4.0)
    arm = series_resistance(4.0) + 1j * 2 * np.pi * frequency * 1e-9
    loss = s21_db(pi_abcd(arm, leg, leg))

    assert loss.shape == (3,)
    for k in range(3):
        assert loss[k] == pytest.approx(s21_db(pi_abcd(arm[k], leg, leg)), abs=1e-12)
    assert loss[0] > loss[1] > loss[2]


def test_open_shunt_legs_leave_a_series_resistor():
    assert s21_db(pi_abcd(7.05, math.inf, math.inf)) == pytest.approx(-through_loss_db(7.05), abs=1e-12)


def test_cascade_keeps_order():
    series, shunt = series_abcd(10.0), shunt_abcd(0.01)

    assert np.allclose(cascade(series, shunt), series @ shunt)
    assert np.allclose(cascade(shunt, series), shunt @ series)
    assert not np.allclose(cascade(series, shunt), cascade(shunt, series))


# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("step_db", [0.0, -0.01, math.nan, math.inf])
def test_step_not_positive_fails(step_db):
    with pytest.raises(SizingError, match="step"):
        transmission(step_db)
    with pytest.raises(SizingError):
        series_resistance(step_db)
    with pytest.raises(SizingError):
        shunt_leg_resistance(step_db)


def test_smallest_step_passes():
    assert transmission(0.01) < 1.0
    assert series_resistance(0.01) > 0
    assert shunt_leg_resistance(0.01) > 0


@pytest.mark.parametrize("call", [
    lambda z0: series_resistance(4.0, z0),
    lambda z0: shunt_leg_resistance(4.0, z0),
    lambda z0: through_loss_db(7.05, z0),
    lambda z0: abcd_to_s(series_abcd(7.05), z0),
    lambda z0: s21_db(series_abcd(7.05), z0),
])
def test_reference_impedance_zero_fails_and_small_passes(call):
    with pytest.raises(SizingError, match="z0"):
        call(0.0)
    with pytest.raises(SizingError, match="z0"):
        call(-50.0)
    call(0.01)


def test_negative_series_resistance_fails():
    with pytest.raises(SizingError):
        through_loss_db(-0.01)
    assert through_loss_db(0.0) == 0.0


def test_zero_shunt_impedance_fails():
    with pytest.raises(SizingError, match="shunt"):
        pi_abcd(23.85, 0.0, 220.97)


# ------------------------------------------------------------------------------
# Parallel combination
# ------------------------------------------------------------------------------

def test_parallel_values():
    assert parallel(100.0, 100.0) == pytest.approx(50.0)
    assert parallel(30.0, 60.0) == pytest.approx(parallel(60.0, 30.0)) == pytest.approx(20.0)
    assert parallel(47.0, math.inf) == 47.0
    assert parallel(0.0, 47.0) == 0.0


def test_parallel_bad_inputs_fail():
    with pytest.raises(SizingError):
        parallel()
    with pytest.raises(SizingError):
        parallel(100.0, -0.01)


# ------------------------------------------------------------------------------
# Second opinion from scikit-rf
# ------------------------------------------------------------------------------

def test_abcd_to_s_matches_scikit_rf():
    frequency = np.array([1.0e9, 2.45e9, 5.0e9])
    omega = 2 * np.pi * frequency
    z_series = 26.1 + 1 / (1j * omega * 0.2e-12)
    z_shunt = 185.0 + 19.1 + 1 / (1j * omega * 0.05e-12)

    ours = pi_abcd(z_series, z_shunt, z_shunt * 1.1)
    theirs = skrf.network.a2s(ours, 50.0)

    assert np.allclose(abcd_to_s(ours, 50.0), theirs, atol=1e-12)
