# ==============================================================================
# test_detect.py    Arithmetic of the detect and noise benches
# ==============================================================================

import math

import pytest

from detect_log import OFFSET, held_log
from fleck.errors import BenchError
from fleck.spice.post import (CHECK_LIMIT, FAR_LIMIT, GATE_LIMIT, detect_figures, noise_figures,
                              sensitivity_dbm, settled_offset, worst_change)


# ------------------------------------------------------------------------------
# Conversion
# ------------------------------------------------------------------------------

def test_conversion_is_where_the_net_holding_current_falls_to_zero():
    figures, detail = detect_figures(held_log())
    # by hand: the net current falls from 360.1 pA at the quiescent voltage
    # to -9 pA at 9 mV below it, so it crosses zero at 9 x 360.1 / 369.1 mV
    assert figures["dv_out_mv"] == pytest.approx(9.0 * 360.1 / 369.1, rel=1e-9)
    assert detail["rectified_a"] == pytest.approx(360e-12, rel=1e-9)
    assert detail["small_signal_mv"] == pytest.approx(360e-12 * 25e6 * 1e3, rel=1e-9)
    assert detail["second_a"] == pytest.approx(-9e-12, rel=1e-6)
    assert detail["gate_v"] == pytest.approx(0.01348)
    assert detail["change"] == pytest.approx(0.0, abs=1e-9)


def test_gate_below_its_bias_raises_the_held_current():
    # 8 uV at 0.3 uS is 2.4 pA; the held current is read 2.4 pA low
    _, detail = detect_figures(held_log())
    assert detail["gate_correction_a"] == pytest.approx(2.4e-12, rel=1e-9)
    raised, _ = detect_figures(held_log(dgate=16e-6))
    plain, _ = detect_figures(held_log(dgate=0.0))
    assert raised["dv_out_mv"] == pytest.approx(plain["dv_out_mv"], rel=1e-9)


@pytest.mark.parametrize("correction, passes", [(0.0999, True), (0.1001, False),
                                                (-0.0999, True), (-0.1001, False)])
def test_gate_correction_just_either_side_of_its_limit(correction, passes):
    assert GATE_LIMIT == 0.10
    text = held_log(dgate=correction * 360e-12 / 3e-7)
    if passes:
        detect_figures(text)
    else:
        with pytest.raises(BenchError, match="the gate has not settled"):
            detect_figures(text)


def test_settled_offset_in_both_senses_of_the_far_current():
    assert settled_offset(100e-12, -10e-12, 1e-3) == pytest.approx(1e-3 * 100 / 110)
    assert settled_offset(100e-12, 10e-12, 1e-3) == pytest.approx(1e-3 * 100 / 90)
    assert settled_offset(100e-12, 0.0, 1e-3) == pytest.approx(1e-3)


@pytest.mark.parametrize("far, passes", [(0.249, True), (0.251, False), (-0.249, True), (-0.251, False)])
def test_second_hold_just_either_side_of_its_limit(far, passes):
    assert FAR_LIMIT == 0.25
    if passes:
        settled_offset(100e-12, far * 100e-12, 1e-3)
    else:
        with pytest.raises(BenchError, match="too far"):
            settled_offset(100e-12, far * 100e-12, 1e-3)


# ------------------------------------------------------------------------------
# Step and tolerance checks
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("run", ["half", "tight"])
@pytest.mark.parametrize("change, passes", [(0.0199, True), (0.0201, False),
                                            (-0.0199, True), (-0.0201, False)])
def test_check_runs_just_either_side_of_the_limit(run, change, passes):
    assert CHECK_LIMIT == 0.02
    text = held_log(changes={run: change})
    if passes:
        _, detail = detect_figures(text)
        assert detail["change"] == pytest.approx(abs(change), rel=1e-6)
        assert detail["worst_run"] == run
    else:
        with pytest.raises(BenchError, match=f"run {run} moves the change of OUT"):
            detect_figures(text)


def test_worst_check_is_picked_in_both_orders():
    settled = {"base": 1.0, "half": 1.01, "tight": 0.985}
    assert worst_change(settled, ("base", "half", "tight")) == (pytest.approx(0.015), "tight")
    settled = {"base": 1.0, "half": 0.985, "tight": 1.01}
    assert worst_change(settled, ("base", "half", "tight")) == (pytest.approx(0.015), "half")


def test_figure_is_the_first_run_not_a_check():
    figures, detail = detect_figures(held_log(changes={"half": 0.015}))
    base, _ = detect_figures(held_log(runs=("base",)), runs=("base",))
    assert figures["dv_out_mv"] == pytest.approx(base["dv_out_mv"], rel=1e-9)
    assert detail["settled_v"]["half"] == pytest.approx(1.015 * detail["settled_v"]["base"])


# ------------------------------------------------------------------------------
# Missing and garbled logs
# ------------------------------------------------------------------------------

def test_rectified_current_of_the_wrong_sense_fails():
    with pytest.raises(BenchError, match="not positive"):
        detect_figures(held_log(rectified=-360e-12, far=9e-12))


@pytest.mark.parametrize("drop", ["ihold_1_tight_180_a", "dgate_2_half_0_v", "hold2_gm_s",
                                  "rout_ohm", "hold1_base_a", "hold2_offset_v", "gate_0_v"])
def test_missing_value_fails(drop):
    text = "\n".join(line for line in held_log().splitlines() if not line.startswith(drop + " "))
    with pytest.raises(BenchError, match=f"{drop} is printed 0 times"):
        detect_figures(text)


def test_garbled_or_repeated_value_fails():
    with pytest.raises(BenchError, match="not a number"):
        detect_figures(held_log().replace("rout_ohm = 2.500000e+07", "rout_ohm = 25 Mohm"))
    with pytest.raises(BenchError, match="printed 2 times"):
        detect_figures(held_log(extra="rout_ohm = 2.5e7\n"))
    with pytest.raises(BenchError, match="must be positive"):
        detect_figures(held_log(rout=-25e6))
    with pytest.raises(BenchError, match="hold1_gm_s = -3e-07 must be positive"):
        detect_figures(held_log(gm=-3e-7))
    with pytest.raises(BenchError, match="not finite"):
        detect_figures(held_log().replace("hold2_offset_v = 9.000000000e-03",
                                          "hold2_offset_v = nan"))


def test_hold_offset_as_printed():
    assert f"hold2_offset_v = {OFFSET:.9e}" in held_log()


# ------------------------------------------------------------------------------
# Noise bench
# ------------------------------------------------------------------------------

def test_sensitivity_by_hand():
    # 2 mV at -40 dBm and 10 uV rms: the change is 4 x 10 uV at 40/2000 of
    # the power, -40 + 10 log10(0.02) = -56.99 dBm
    assert sensitivity_dbm(-40.0, 2e-3, 10e-6) == pytest.approx(-40 + 10 * math.log10(0.02))
    assert sensitivity_dbm(-40.0, 2e-3, 10e-6) == pytest.approx(-56.99, abs=0.005)
    # more noise, a higher (worse) sensitivity
    assert sensitivity_dbm(-40.0, 2e-3, 20e-6) > sensitivity_dbm(-40.0, 2e-3, 10e-6)


def test_noise_bench_reads_its_first_run_and_noise():
    text = held_log(runs=("base",), extra="vn_rms_v = 1.2e-05\n")
    figures, detail = noise_figures(text, -40.0)
    dv = 9.0e-3 * 360.1 / 369.1
    assert figures["mds_dbm"] == pytest.approx(-40 + 10 * math.log10(4 * 1.2e-5 / dv), rel=1e-9)
    assert figures["vn_rms_uv"] == pytest.approx(12.0)
    with pytest.raises(BenchError, match="vn_rms_v is printed 0 times"):
        noise_figures(held_log(runs=("base",)), -40.0)
    with pytest.raises(BenchError, match="must be positive"):
        sensitivity_dbm(-40.0, 2e-3, 0.0)
