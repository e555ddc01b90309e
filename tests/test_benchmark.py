# ==============================================================================
# test_benchmark.py    Grid picker, one-stage figures and extracted netlists
# ==============================================================================

import math

import pytest

from fleck.attenuator.loop import corner_figures, lumped_sparams
from fleck.attenuator.pi import series_resistance, shunt_leg_resistance, through_loss_db
from fleck.design import load_design
from fleck.relations import abcd_to_s, parallel, pi_abcd
from fleck.spice.corners import locked_corners
from fleck.studies.benchmark import (BenchmarkError, PointResult, check_deck, check_extracted,
                                     count_analyses, grid_deck, grid_points, load_extracted,
                                     pick_point, point_result, point_values, stage_figures,
                                     worst_stage_corner)

MATCH_DB  = 20.0
RON_UM    = 763.82
FREQUENCY = 2.45e9
CELL      = "pi_stage"

EXTRACTED = """* pi_stage, extracted by Magic
.subckt pi_stage IN OUT VG VGB VSS
X0 IN__a G1 OUT__b VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
X1 IN OUT VSS sky130_fd_pr__res_high_po_5p73 l=1.7
C0 IN VSS 1f
.ends
"""


# ------------------------------------------------------------------------------
# Grid point picker
# ------------------------------------------------------------------------------

def _result(step_error_db, match_db, tag):
    return PointResult(tag, step_error_db, "tt_27c", match_db)


def _ordered(results, order):
    return [results[name] for name in order]


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_least_step_error_wins_in_both_orders(order):
    results = {"a": _result(0.31, 25.0, "a"), "b": _result(0.27, 22.0, "b")}
    chosen, matched = pick_point(_ordered(results, order), MATCH_DB)
    assert chosen.point == "b"
    assert matched


@pytest.mark.parametrize("order", [("low", "matched"), ("matched", "low")])
def test_point_failing_the_match_loses_in_both_orders(order):
    results = {"low": _result(0.10, 18.0, "low"), "matched": _result(0.40, 21.0, "matched")}
    chosen, matched = pick_point(_ordered(results, order), MATCH_DB)
    assert chosen.point == "matched"
    assert matched


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_least_step_error_when_no_point_meets_the_match(order):
    results = {"a": _result(0.35, 15.0, "a"), "b": _result(0.22, 12.0, "b")}
    chosen, matched = pick_point(_ordered(results, order), MATCH_DB)
    assert chosen.point == "b"
    assert not matched


def test_match_just_past_the_limit_loses():
    past = _result(0.10, MATCH_DB - 0.001, "past")
    at = _result(0.20, MATCH_DB, "at")
    chosen, matched = pick_point([past, at], MATCH_DB)
    assert chosen.point == "at"
    assert matched


def test_match_at_the_limit_is_met():
    chosen, matched = pick_point([_result(0.10, MATCH_DB, "at")], MATCH_DB)
    assert chosen.point == "at"
    assert matched


def test_empty_grid_fails():
    with pytest.raises(BenchmarkError, match="no points"):
        pick_point([], MATCH_DB)


@pytest.mark.parametrize("step, match", [(math.nan, 25.0), (math.inf, 25.0), (0.2, math.nan)])
def test_garbled_point_figure_fails(step, match):
    with pytest.raises(BenchmarkError, match="grid point"):
        pick_point([_result(0.1, 25.0, "good"), _result(step, match, "bad")], MATCH_DB)


def test_point_result_needs_the_typical_corner():
    rs, leg = series_resistance(4.0), shunt_leg_resistance(4.0)
    figures = {"ff_85c": corner_figures(lumped_sparams(rs, leg, 1e-9, 0.0, FREQUENCY), 4.0)}
    with pytest.raises(BenchmarkError, match="tt_27c"):
        point_result("p", figures)


# ------------------------------------------------------------------------------
# One-stage figures against a lumped pi
# ------------------------------------------------------------------------------

def _one_stage(rs, leg, ron1):
    """Through and attenuating states of one lumped stage between 50 ohm ports."""
    result = {}
    for state, network in (("through", pi_abcd(parallel(ron1, rs), math.inf, math.inf)),
                           ("attenuating", pi_abcd(rs, leg, leg))):
        s = abcd_to_s(network)
        result[state] = {"s11": complex(s[0, 0]), "s21": complex(s[1, 0])}
    return result


def test_ideal_pi_with_a_shorted_through_gives_its_step():
    figures = stage_figures(_one_stage(series_resistance(4.0), shunt_leg_resistance(4.0), 0.0),
                            4.0)
    assert figures.step_db == pytest.approx(4.0, abs=1e-9)
    assert figures.error_db == pytest.approx(0.0, abs=1e-9)
    assert figures.return_db["attenuating"] > 100


def test_through_loss_lowers_the_step():
    rs, leg, ron1 = series_resistance(4.0), shunt_leg_resistance(4.0), 4.77
    figures = stage_figures(_one_stage(rs, leg, ron1), 4.0)
    loss = through_loss_db(parallel(ron1, rs))
    assert loss == pytest.approx(0.3386, abs=1e-4)
    assert figures.loss_db["through"] == pytest.approx(loss, abs=1e-9)
    assert figures.error_db == pytest.approx(-loss, abs=1e-9)


def test_stage_sized_for_more_gives_a_positive_error():
    figures = stage_figures(_one_stage(series_resistance(4.3), shunt_leg_resistance(4.3), 0.0),
                            4.0)
    assert figures.error_db == pytest.approx(0.3, abs=1e-9)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_stage_corner_in_both_orders(order):
    steps = {"a": 4.2, "b": 3.69}
    figures = {name: stage_figures(_one_stage(series_resistance(steps[name]),
                                              shunt_leg_resistance(steps[name]), 0.0), 4.0)
               for name in order}
    assert worst_stage_corner(figures) == "b"


def test_worst_stage_corner_needs_corners():
    with pytest.raises(BenchmarkError, match="no corners"):
        worst_stage_corner({})


def test_zero_transmission_fails():
    sparams = _one_stage(series_resistance(4.0), shunt_leg_resistance(4.0), 0.0)
    sparams["attenuating"]["s21"] = 0j
    with pytest.raises(BenchmarkError, match="attenuating"):
        stage_figures(sparams, 4.0)


def test_missing_state_fails():
    sparams = _one_stage(series_resistance(4.0), shunt_leg_resistance(4.0), 0.0)
    del sparams["through"]
    with pytest.raises(BenchmarkError, match="through"):
        stage_figures(sparams, 4.0)


# ------------------------------------------------------------------------------
# Extracted netlist
# ------------------------------------------------------------------------------

def test_extracted_netlist_is_read(tmp_path):
    path = tmp_path / "pi_stage.spice"
    path.write_text(EXTRACTED)
    assert load_extracted(path, CELL) == EXTRACTED


def test_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(BenchmarkError, match="missing"):
        load_extracted(tmp_path / "pi_stage.spice", CELL)


@pytest.mark.parametrize("old, new, message", [
    (".subckt pi_stage", ".subckt other", "0 definitions"),
    ("IN OUT VG VGB VSS", "IN OUT VG VSS", "ports"),
    (".ends\n", "", "no .ends"),
    ("X0 IN__a G1 OUT__b VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15\n"
     "X1 IN OUT VSS sky130_fd_pr__res_high_po_5p73 l=1.7\n", "", "no devices"),
    ("* pi_stage, extracted by Magic\n", ".subckt pi_stage IN OUT VG VGB VSS\n.ends\n",
     "2 definitions"),
])
def test_garbled_extracted_netlist_fails(tmp_path, old, new, message):
    assert EXTRACTED.count(old) == 1
    path = tmp_path / "pi_stage.spice"
    path.write_text(EXTRACTED.replace(old, new))
    with pytest.raises(BenchmarkError, match=message):
        load_extracted(path, CELL)


def test_empty_extracted_netlist_fails():
    with pytest.raises(BenchmarkError, match="0 definitions"):
        check_extracted("", CELL, "empty netlist")


# ------------------------------------------------------------------------------
# Grid and decks
# ------------------------------------------------------------------------------

def test_grid_scales_the_closed_form(reference_case):
    design = load_design(reference_case)
    points = grid_points(design, RON_UM)
    assert len(points) == 81
    widths = {(p.series_width_um, p.shunt_width_um) for p in points}
    assert len(widths) == 9
    for point in points:
        assert point.rs_ohm == pytest.approx(point.start["rs"] * point.rs_factor)
        assert point.rp_ohm == pytest.approx(point.start["rp"] * point.rp_factor)
        values = point_values(design, point)
        assert (values["m1_m"], values["m2_m"]) == (point.series_fingers, point.shunt_fingers)
        assert values["rs_l"] > 0.5 and values["rp_l"] > 0.5


def test_check_deck_drives_one_stage_in_both_states():
    corner = locked_corners()[0]
    values = {"rs_l": 1.7, "rp_l": 1.6, "m1_m": 32, "m2_m": 10}
    deck = check_deck("sky130A", corner, EXTRACTED, CELL, values, FREQUENCY)
    lines = deck.splitlines()
    assert "Xthrough ithrough othrough hi 0 0 pi_stage" in lines
    assert "Xattenuating iattenuating oattenuating 0 hi 0 pi_stage" in lines
    control = lines[lines.index(".control") + 1:lines.index(".endc")]
    assert not any(line.split()[0] in ("alterparam", "reset") for line in control)
    assert sum(line.startswith("ac ") for line in control) == 1
    assert lines[-1] == ".end" and lines.count(".end") == 1


def test_grid_deck_is_one_batch_run():
    corner = locked_corners()[0]
    values = {"rs_l": 1.7, "rp_l": 1.6, "m1_m": 32, "m2_m": 10}
    lines = grid_deck("sky130A", corner, EXTRACTED, CELL, values, FREQUENCY).splitlines()
    assert ".param rs_l=1.7 rp_l=1.6 m1_m=32 m2_m=10" in lines
    control = lines[lines.index(".control") + 1:lines.index(".endc")]
    assert control[0].startswith("ac lin 1 ")
    assert lines[-1] == ".end"


# ------------------------------------------------------------------------------
# Analysis count
# ------------------------------------------------------------------------------

def test_analyses_are_counted(tmp_path):
    logs = []
    for name, count in (("a", 2), ("b", 1)):
        log = tmp_path / f"{name}.log"
        log.write_text("No. of Data Rows : 1\n" * count)
        logs.append(log)
    assert count_analyses(logs) == 3


def test_no_logs_fail():
    with pytest.raises(BenchmarkError, match="no ngspice logs"):
        count_analyses([])


def test_logs_without_analyses_fail(tmp_path):
    log = tmp_path / "deck.log"
    log.write_text("ngspice stopped\n")
    with pytest.raises(BenchmarkError, match="no analysis"):
        count_analyses([log])
