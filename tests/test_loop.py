# ==============================================================================
# test_loop.py    Absorption loop, its figures and its errors
# ==============================================================================

import math

import numpy as np
import pytest

from fleck.attenuator.loop import (LoopSettings, absorb, bounded_step, broyden_update,
                                   centred_error, centred_worst_error, corner_figures, loop_errors,
                                   lumped_jacobian, lumped_sparams, parameterise, worst_corner)
from fleck.attenuator.pi import series_resistance, shunt_leg_resistance
from fleck.attenuator.render import schematic_text
from fleck.attenuator.size import (StageBench, check_lengths, closed_form, more_shunt_fingers,
                                   require_match, size_pi_stage)
from fleck.attenuator.switch_table import load_switch_table, ron_per_um
from fleck.design import load_design
from fleck.errors import (MatchLimitError, NonPositiveValueError, NotConvergedError,
                          SegmentTooShortError, SimulationError, SizingError)
from fleck.record import load_record
from fleck.spice.corners import locked_corners

FREQUENCY = 2.45e9
RON_UM    = 763.8

# Lumped stand-ins of the nine corners: Ron scale and resistor scale
CORNERS = {
    "tt_27c":  (1.00, 1.00), "tt_m40c": (0.77, 0.97), "tt_85c":  (1.17, 1.03),
    "ss_m40c": (0.89, 1.11), "ss_27c":  (1.09, 1.14), "ss_85c":  (1.26, 1.17),
    "ff_m40c": (0.69, 0.84), "ff_27c":  (0.90, 0.86), "ff_85c":  (1.27, 0.89),
}


def lumped_measure(ron1, ron2, offset=0j):
    """Nine lumped corners; offset is added to every S11, as a reflection no value removes."""
    def measure(x):
        result = {}
        for name, (ron_scale, r_scale) in CORNERS.items():
            sp = lumped_sparams(x[0], x[1], ron1 * ron_scale, ron2 * ron_scale, FREQUENCY,
                                r_factor=r_scale)
            for state in sp.values():
                state["s11"] += offset
            result[name] = sp
        return result
    return measure


def lumped_start(step_db, n1=32, n2=10):
    ron1, ron2 = RON_UM / (5.0 * n1), RON_UM / (5.0 * n2)
    start = closed_form(step_db, ron1, ron2)
    x0 = (start["rs"], start["rp"])
    return x0, lumped_jacobian(*x0, ron1, ron2, step_db, FREQUENCY), ron1, ron2


# ------------------------------------------------------------------------------
# Figures of one corner
# ------------------------------------------------------------------------------

def test_ideal_pi_gives_its_step_and_match():
    rs, leg = series_resistance(4.0), shunt_leg_resistance(4.0)
    sp = lumped_sparams(rs, leg, 1e-9, 0.0, FREQUENCY)
    figures = corner_figures(sp, 4.0)

    assert figures.step_db["01"] == pytest.approx(4.0, abs=1e-6)
    assert figures.step_db["11"] == pytest.approx(8.0, abs=1e-6)
    assert figures.return_db["11"] > 100
    assert figures.phase_spread_deg == pytest.approx(0.0, abs=1e-6)


def test_step_error_is_signed_and_worst_is_largest_magnitude():
    rs, leg = series_resistance(4.3), shunt_leg_resistance(4.3)
    figures = corner_figures(lumped_sparams(rs, leg, 1e-9, 0.0, FREQUENCY), 4.0)

    assert figures.error_db["11"] == pytest.approx(0.6, abs=1e-6)
    assert figures.step_error_db == pytest.approx(0.6, abs=1e-6)
    low = corner_figures(lumped_sparams(series_resistance(3.8), shunt_leg_resistance(3.8),
                                        1e-9, 0.0, FREQUENCY), 4.0)
    assert low.error_db["11"] == pytest.approx(-0.4, abs=1e-6)
    assert low.step_error_db == pytest.approx(0.4, abs=1e-6)


def test_zero_transmission_fails():
    sp = lumped_sparams(25.0, 200.0, 4.0, 15.0, FREQUENCY)
    sp["10"]["s21"] = 0j
    with pytest.raises(SimulationError, match="state 10"):
        corner_figures(sp, 4.0)


def test_non_finite_reflection_fails():
    sp = lumped_sparams(25.0, 200.0, 4.0, 15.0, FREQUENCY)
    sp["00"]["s11"] = complex(math.nan, 0.0)
    with pytest.raises(SimulationError, match="state 00"):
        corner_figures(sp, 4.0)


# ------------------------------------------------------------------------------
# Worst and centred corners
# ------------------------------------------------------------------------------

def _figures(errors):
    """Corner figures whose 8 dB step is off by the given amounts."""
    result = {}
    for name, error in errors.items():
        step = 4.0 + error / 2.0
        rs, leg = series_resistance(step), shunt_leg_resistance(step)
        result[name] = corner_figures(lumped_sparams(rs, leg, 1e-9, 0.0, FREQUENCY), 4.0)
    return result


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_corner_in_both_orders(order):
    errors = {"a": 0.20, "b": -0.31}
    figures = _figures({name: errors[name] for name in order})
    assert worst_corner(figures) == "b"


@pytest.mark.parametrize("order", [("hi", "lo"), ("lo", "hi")])
def test_centre_lies_midway_in_both_orders(order):
    errors = {"hi": 0.40, "lo": -0.10}
    figures = _figures({name: errors[name] for name in order})
    assert centred_error(figures) == pytest.approx(0.15, abs=1e-6)
    assert centred_worst_error(figures) == pytest.approx(0.25, abs=1e-6)


def test_loop_errors_need_the_typical_corner():
    with pytest.raises(SizingError, match="tt_27c"):
        loop_errors(_figures({"ff_85c": 0.1}), {})


# ------------------------------------------------------------------------------
# Steps of the loop
# ------------------------------------------------------------------------------

def test_bounded_step_keeps_values_positive():
    step, bounded = bounded_step(np.array([20.0, 200.0]), np.array([-50.0, 10.0]), 0.2)
    assert bounded
    assert step == pytest.approx([-4.0, 0.8])


def test_step_within_bound_is_kept():
    step, bounded = bounded_step(np.array([20.0, 200.0]), np.array([-3.99, 39.9]), 0.2)
    assert not bounded
    assert step == pytest.approx([-3.99, 39.9])


def test_step_just_past_bound_is_cut():
    step, bounded = bounded_step(np.array([20.0, 200.0]), np.array([-4.01, 0.0]), 0.2)
    assert bounded
    assert step[0] == pytest.approx(-4.0)


def test_equal_errors_keep_the_slope():
    jacobian = np.array([[0.1, -0.01], [0.02, 0.003]])
    assert broyden_update(jacobian, np.array([1.0, 0.0]), np.array([0.0, 0.0])) is None
    updated = broyden_update(jacobian, np.array([1.0, 0.0]), np.array([0.12, 0.02]))
    assert updated[0, 0] == pytest.approx(0.12)


# ------------------------------------------------------------------------------
# Convergence on lumped corners
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("step_db", [2.0, 4.0, 6.0])
def test_lumped_loop_converges(step_db):
    x0, jacobian, ron1, ron2 = lumped_start(step_db)
    result = absorb(lumped_measure(ron1, ron2), x0, jacobian, step_db)

    assert result.iterations <= 8
    assert abs(centred_error(result.figures)) < 0.05
    assert result.figures["tt_27c"].return_db["11"] >= 20.0
    assert result.worst in CORNERS


def test_straddling_iterates_converge_with_positive_values():
    x0, jacobian, ron1, ron2 = lumped_start(4.0)
    x0 = (x0[0] * 1.15, x0[1] * 0.9)
    result = absorb(lumped_measure(ron1, ron2), x0, jacobian * 0.55, 4.0)

    errors = [h["centred_error_db"] for h in result.history]
    assert any(a * b < 0 for a, b in zip(errors, errors[1:]))
    assert all(h["rs_ohm"] > 0 and h["rp_ohm"] > 0 for h in result.history)
    assert abs(errors[-1]) < 0.05


def test_equal_errors_on_two_iterates_do_not_divide_by_zero():
    x0, jacobian, ron1, ron2 = lumped_start(4.0)
    measure = lumped_measure(ron1, ron2)
    first = measure((x0[0] * 1.1, x0[1]))
    calls = []

    def flat_then_real(x):
        calls.append(x)
        return first if len(calls) <= 2 else measure(x)

    result = absorb(flat_then_real, (x0[0] * 1.1, x0[1]), jacobian, 4.0)
    assert result.kept_slope >= 1
    assert abs(centred_error(result.figures)) < 0.05


def test_wrong_sign_slope_is_bounded_and_stays_positive():
    x0, jacobian, ron1, ron2 = lumped_start(4.0)
    settings = LoopSettings(max_iterations=3)
    with pytest.raises(NotConvergedError) as caught:
        absorb(lumped_measure(ron1, ron2), (x0[0] * 1.3, x0[1]), -jacobian * 0.05, 4.0, settings)
    assert "3 iterations" in str(caught.value)


@pytest.mark.parametrize("x0", [(0.0, 200.0), (25.0, -1.0), (math.nan, 200.0)])
def test_non_positive_start_fails(x0):
    _, jacobian, ron1, ron2 = lumped_start(4.0)
    with pytest.raises(NonPositiveValueError):
        absorb(lumped_measure(ron1, ron2), x0, jacobian, 4.0)


def test_singular_starting_slope_fails():
    x0, _, ron1, ron2 = lumped_start(4.0)
    with pytest.raises(SizingError, match="singular"):
        absorb(lumped_measure(ron1, ron2), x0, np.zeros((2, 2)), 4.0)


def test_impossible_match_stops_limited_and_fails_where_required():
    x0, jacobian, ron1, ron2 = lumped_start(4.0)
    result = absorb(lumped_measure(ron1, ron2, offset=0.3j), x0, jacobian, 4.0)

    assert result.match_limited
    assert abs(result.sparams["tt_27c"]["11"]["s11"].real) <= 0.01
    assert abs(centred_error(result.figures)) < 0.05
    with pytest.raises(MatchLimitError, match=r"schematic the 11 state at tt_27c.*\+0\.3000j.*reactive"):
        require_match(result, "schematic", LoopSettings())


def test_impossible_step_fails_with_its_figures():
    x0, jacobian, ron1, ron2 = lumped_start(4.0)

    def stuck(x):
        return lumped_measure(ron1, ron2)((x0[0] * 1.2, x0[1]))

    with pytest.raises(NotConvergedError, match=r"8 iterations: centred step error \+0\.[0-9]+ dB"):
        absorb(stuck, x0, jacobian, 4.0)


def test_reflection_just_inside_the_match_converges():
    x0, jacobian, ron1, ron2 = lumped_start(4.0)
    result = absorb(lumped_measure(ron1, ron2, offset=0.099j), x0, jacobian, 4.0)
    assert result.figures["tt_27c"].return_db["11"] >= 20.0
    assert not result.match_limited
    require_match(result, "schematic", LoopSettings())


def test_reflection_just_outside_the_match_is_limited():
    x0, jacobian, ron1, ron2 = lumped_start(4.0)
    result = absorb(lumped_measure(ron1, ron2, offset=0.101j), x0, jacobian, 4.0)
    assert result.match_limited
    with pytest.raises(MatchLimitError):
        require_match(result, "extracted stage", LoopSettings())


@pytest.mark.parametrize("fingers, share, expected", [
    (10, 0.118, 12), (10, 0.1001, 12), (10, 0.15, 16), (12, 0.2, 24)])
def test_more_shunt_fingers_scale_the_share(fingers, share, expected):
    assert more_shunt_fingers(fingers, share, 0.1) == expected


@pytest.mark.parametrize("share", [0.0, 1.0, math.nan])
def test_share_out_of_range_fails(share):
    with pytest.raises(SizingError, match="cannot be scaled"):
        more_shunt_fingers(10, share, 0.1)


# ------------------------------------------------------------------------------
# Segment lengths
# ------------------------------------------------------------------------------

ARRAYS = {"rs": {"width_um": 5.73, "count": 6}, "rp": {"width_um": 2.85, "count": 2}}


def test_segment_at_minimum_passes_and_just_under_fails():
    from fleck.resistors import segment_resistance
    at_minimum = segment_resistance(5.73, 0.5) / 6
    check_lengths(ARRAYS, (at_minimum, 190.0))
    with pytest.raises(SegmentTooShortError, match="Rs"):
        check_lengths(ARRAYS, (at_minimum * 0.999, 190.0))


def test_loop_that_asks_for_a_short_segment_fails():
    x0, jacobian, ron1, ron2 = lumped_start(4.0)
    with pytest.raises(SegmentTooShortError, match="Rp"):
        absorb(lumped_measure(ron1, ron2), x0, jacobian, 4.0,
               check=lambda x: check_lengths(ARRAYS, (x[0], 40.0)))


# ------------------------------------------------------------------------------
# Netlist parameters
# ------------------------------------------------------------------------------

SCHEMATIC = """.subckt pi_stage IN OUT VG VGB VSS
XM1 IN G1 OUT VSS sky130_fd_pr__nfet_01v8 W=5.000 L=0.150 nf=1 m=32 ad=0.87 as=0.825 pd=5.66 ps=5.33
XRS1 IN OUT VSS sky130_fd_pr__res_high_po_5p73 l=1.480
XRPA1 IN NA VSS sky130_fd_pr__res_high_po_2p85 l=1.990
XM2A NA G2A VSS VSS sky130_fd_pr__nfet_01v8 W=5.000 L=0.150 nf=1 m=8 ad=1.0 as=0.825 pd=6.6 ps=5.33
XRSD1 VSS VSS VSS sky130_fd_pr__res_high_po_5p73 l=1.480
.ends pi_stage
"""

EXTRACTED = """.subckt pi_stage IN OUT VG VGB VSS
X0 IN__label0xt4 g1__a OUT__label1xt4 VSS__label4xt10 sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X1 IN__label0xt33 OUT__label1xt31 VSS__label4xt57 sky130_fd_pr__res_high_po_5p73 l=1.48
X2 na__a_0 IN__label0xt28 VSS__label4xt46 sky130_fd_pr__res_high_po_2p85 l=1.99
X3 VSS__label4xt45 g2a na__a_0t6 VSS__label4xt30 sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X4 VSS__label4xt35 VSS__label4xt36 VSS__label4xt34 sky130_fd_pr__res_high_po_5p73 l=1.48
.ends pi_stage
"""


def test_schematic_is_parameterised():
    text, found = parameterise(SCHEMATIC, "sky130_fd_pr__res_high_po_5p73",
                               "sky130_fd_pr__res_high_po_2p85")
    assert found == {"rs": 1, "rp": 1, "series": 1, "shunt": 1}
    assert "m={m1_m}" in text and "m={m2_m}" in text
    assert "l={rs_l}" in text and "l={rp_l}" in text
    assert "VSS VSS VSS sky130_fd_pr__res_high_po_5p73 l=1.480" in text
    assert "ad={5*(0.62+(m1_m/2-1)*0.33)/m1_m}" in text


def test_extracted_netlist_keeps_its_switches():
    text, found = parameterise(EXTRACTED, "sky130_fd_pr__res_high_po_5p73",
                               "sky130_fd_pr__res_high_po_2p85")
    assert found == {"rs": 1, "rp": 1, "series": 1, "shunt": 1}
    assert "{m1_m}" not in text and "ad=0.825" in text
    assert text.count("l={rs_l}") == 1 and text.count("l={rp_l}") == 1


def test_netlist_without_rp_fails():
    with pytest.raises(SizingError, match="lacks"):
        parameterise(SCHEMATIC.replace("res_high_po_2p85", "res_high_po_1p41"),
                     "sky130_fd_pr__res_high_po_5p73", "sky130_fd_pr__res_high_po_2p85")


def test_same_device_for_rs_and_rp_fails():
    with pytest.raises(SizingError, match="share"):
        parameterise(SCHEMATIC, "sky130_fd_pr__res_high_po_5p73", "sky130_fd_pr__res_high_po_5p73")


def test_rs_segment_off_the_rf_nets_fails():
    with pytest.raises(SizingError, match="not IN and OUT"):
        parameterise(SCHEMATIC.replace("XRS1 IN OUT", "XRS1 IN NA"),
                     "sky130_fd_pr__res_high_po_5p73", "sky130_fd_pr__res_high_po_2p85")


# ------------------------------------------------------------------------------
# Loop in ngspice
# ------------------------------------------------------------------------------

# The 4 dB stage is sized by the same flow in every make build, and signoff's
# rebuilt check holds the record that it writes to the committed one, so its
# loop is read from that record here rather than run again.
def test_committed_four_db_stage_converged_on_both_passes():
    record = load_record("designs/pi_stage.record.toml")
    assert record["switch"]["width_search_error_db"] < 0.3
    for name, loads in (("schematic", 9), ("extracted", None)):
        report = record["loop"][name]
        assert report["iterations"] <= 8
        assert abs(report["centred_error_db"]) < 0.1
        assert set(report["corners"]) == set(CORNERS)
        if loads:
            assert report["library_loads"] == loads


@pytest.mark.ngspice
@pytest.mark.parametrize("case", ["pi_stage_2db", "pi_stage_6db"])
def test_schematic_loop_converges(case, tmp_path):
    design = load_design(f"tests/cases/{case}.toml")
    record = size_pi_stage(design, tmp_path, load_switch_table())
    report = record["loop"]["schematic"]

    assert report["iterations"] <= 8
    assert abs(report["centred_error_db"]) < 0.1
    assert report["library_loads"] == 9
    assert record["switch"]["width_search_error_db"] < 0.3
    assert set(report["corners"]) == set(CORNERS)


@pytest.mark.ngspice
def test_shunt_share_against_hand_calculation(tmp_path):
    record = load_record("designs/pi_stage.record.toml")
    rs, rp, switch = record["rs"], record["rp"], record["switch"]
    corners = [c for c in locked_corners() if c.name == "tt_27c"]
    values = {"rs_l": rs["length_um"], "rp_l": rp["length_um"],
              "m1_m": switch["series_fingers"], "m2_m": switch["shunt_fingers"]}
    bench = StageBench("sky130A", "pi_stage", schematic_text(record, "the committed record"),
                       {"rs": rs, "rp": rp}, FREQUENCY, tmp_path, corners, values)
    try:
        share = bench.shunt_share((rs["length_um"], rp["length_um"]))["tt_27c"]
    finally:
        bench.close()

    # Ron2 from the switch table and Rp from the segment model, both at tt 27 C
    ron2 = ron_per_um(load_switch_table(), "tt_27c") / switch["shunt_width_um"]
    assert share == pytest.approx(ron2 / (rp["total_ohm"] + ron2), rel=0.03)
