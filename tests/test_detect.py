# ==============================================================================
# test_detect.py    Arithmetic of the detect and noise benches
# ==============================================================================

import math

import pytest


from fleck.post import (FAR_LIMIT, BenchError, detect_figures, extrapolated, noise_figures,
                        sensitivity_dbm, settled_offset)


def log(raw=None, base=1e-13, rout=25e6, extra="", second=-9e-12):
    """A detect log whose rectified current is raw[step] at each step, with
    the linear feedthrough of +-e pA that the two phases cancel."""
    raw = raw or {"s1": 930e-12, "s2": 646e-12, "s3": 503.8e-12}
    lines = ["vout_q_v = 0.8178", "vgate_q_v = 0.37", f"ihold_base_a = {base:.6e}"]
    for step, value in raw.items():
        for phase, sign in (("0", 1), ("180", -1)):
            lines.append(f"ihold_{step}_{phase}_a = {base + value + sign * 35e-12:.9e}")
            lines.append(f"gate_{step}_{phase}_v = 0.01348")
    lines.append(f"rout_ohm = {rout:.6e}")
    # second hold at the small-signal offset, where the net current is -9 pA
    # after the step error of the finest step (503.8 - 362.0 pA) is taken out
    fine = 2 * raw["s3"] - raw["s2"]
    lines.append(f"hold2_offset_v = {fine * rout:.9e}")
    lines.append("ihold2_base_a = -3.5e-10")
    for phase, sign in (("0", 1), ("180", -1)):
        lines.append(f"ihold2_s3_{phase}_a = {second + (raw['s3'] - fine) + sign * 35e-12:.9e}")
    return "\n".join(lines) + "\n" + extra


def test_extrapolation_removes_an_error_that_goes_as_the_step():
    true, slope = 360e-12, 2.8e-7
    for h in (1.0, 0.5):
        assert extrapolated(true + slope * h, true + slope * h / 2) == pytest.approx(true)


def test_conversion_is_where_the_net_holding_current_falls_to_zero():
    figures, detail = detect_figures(log())
    fine = 2 * 503.8e-12 - 646e-12
    assert detail["rectified_a"] == pytest.approx(fine, rel=1e-6)
    assert detail["coarse_a"] == pytest.approx(2 * 646e-12 - 930e-12, rel=1e-6)
    assert detail["small_signal_mv"] == pytest.approx(fine * 25e6 * 1e3, rel=1e-6)
    assert detail["second_a"] == pytest.approx(-9e-12, rel=1e-4)
    # by hand: the net current falls from fine + base at 0 V to -9 pA at the
    # offset, so it crosses zero at offset (fine + base) / (fine + base + 9 pA)
    near = fine + 1e-13
    assert figures["dv_out_mv"] == pytest.approx(fine * 25e6 * near / (near + 9e-12) * 1e3, rel=1e-6)
    assert figures["dv_out_mv"] < detail["small_signal_mv"]
    assert detail["gate_v"] == pytest.approx(0.01348)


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


def test_missing_second_hold_fails():
    text = "\n".join(line for line in log().splitlines() if not line.startswith("ihold2_s3_0"))
    with pytest.raises(BenchError, match="ihold2_s3_0_a is printed 0 times"):
        detect_figures(text)


@pytest.mark.parametrize("change, passes", [(0.0199, True), (0.0201, False),
                                            (-0.0199, True), (-0.0201, False)])
def test_halving_just_either_side_of_the_limit(change, passes):
    # fine extrapolation 400 pA; the coarse one off by the change, in both senses
    fine = 400e-12
    coarse = fine * (1 + change)
    s3 = 300e-12
    s2 = 2 * s3 - fine                   # 2 s3 - s2 = fine
    s1 = 2 * s2 - coarse                 # 2 s2 - s1 = coarse
    text = log({"s1": s1, "s2": s2, "s3": s3})
    if passes:
        detect_figures(text)
    else:
        with pytest.raises(BenchError, match="halving the step moves"):
            detect_figures(text)


def test_rectified_current_of_the_wrong_sense_fails():
    with pytest.raises(BenchError, match="not positive"):
        detect_figures(log({"s1": -930e-12, "s2": -646e-12, "s3": -503.8e-12}))


@pytest.mark.parametrize("drop", ["ihold_s3_180_a", "rout_ohm", "ihold_base_a"])
def test_missing_value_fails(drop):
    text = "\n".join(line for line in log().splitlines() if not line.startswith(drop))
    with pytest.raises(BenchError, match=f"{drop} is printed 0 times"):
        detect_figures(text)


def test_garbled_or_repeated_value_fails():
    with pytest.raises(BenchError, match="not a number"):
        detect_figures(log().replace("rout_ohm = 2.500000e+07", "rout_ohm = 25 Mohm"))
    with pytest.raises(BenchError, match="printed 2 times"):
        detect_figures(log(extra="rout_ohm = 2.5e7\n"))
    with pytest.raises(BenchError, match="must be positive"):
        detect_figures(log(rout=-25e6))


def test_sensitivity_by_hand():
    # 2 mV at -40 dBm and 10 uV rms: the change is 4 x 10 uV at 40/2000 of
    # the power, -40 + 10 log10(0.02) = -56.99 dBm
    assert sensitivity_dbm(-40.0, 2e-3, 10e-6) == pytest.approx(-40 + 10 * math.log10(0.02))
    assert sensitivity_dbm(-40.0, 2e-3, 10e-6) == pytest.approx(-56.99, abs=0.005)
    # more noise, a higher (worse) sensitivity
    assert sensitivity_dbm(-40.0, 2e-3, 20e-6) > sensitivity_dbm(-40.0, 2e-3, 10e-6)


def test_noise_bench_reads_its_conversion_and_noise():
    figures, detail = noise_figures(log(extra="vn_rms_v = 1.2e-05\n"), -40.0)
    dv, _ = detect_figures(log())
    dv = dv["dv_out_mv"] * 1e-3
    assert figures["mds_dbm"] == pytest.approx(-40 + 10 * math.log10(4 * 1.2e-5 / dv))
    assert figures["vn_rms_uv"] == pytest.approx(12.0)
    with pytest.raises(BenchError, match="vn_rms_v is printed 0 times"):
        noise_figures(log(), -40.0)
    with pytest.raises(BenchError, match="must be positive"):
        sensitivity_dbm(-40.0, 2e-3, 0.0)
