# ==============================================================================
# test_review_cases.py    Worked cases of the second plan review
# ==============================================================================

import shutil
from pathlib import Path

import pytest

from fleck.spice.corners import corner_by_name, header, locked_corners
from fleck.spice.ngspice import run_deck

KIT      = "sky130A"
CORNER   = "tt_27c"
REVIEW2  = Path(__file__).parent / "cases" / "review2"
PI_STAGE = REVIEW2 / "pi_stage_first_drawn.spice"

OUTPUT_LOAD_FIGURES = [
    "diode_gm_id_800pa", "diode_gm_id_420pa", "diode_gm_id_190pa",
    "diode_r_800pa_mohm", "diode_r_420pa_mohm", "diode_r_190pa_mohm",
    "load_r_800pa_mohm", "load_r_420pa_mohm", "load_r_190pa_mohm",
    "diode_bw_800pa_hz", "diode_bw_420pa_hz", "diode_bw_190pa_hz",
    "load_bw_800pa_hz", "load_bw_420pa_hz", "load_bw_190pa_hz",
    "poly_g_minus_50mv_ns", "poly_g_zero_ns", "poly_g_plus_50mv_ns",
]
STATES = ("00", "01", "10", "11")
ATTENUATOR_LOAD_FIGURES = (
    ["loss_00_db", "open_gain_00_db", "gate_ratio_00"]
    + [f"{prefix}step_{state}_db" for prefix in ("", "open_") for state in STATES[1:]]
    + [f"{prefix}return_loss_{state}_db" for prefix in ("", "open_") for state in STATES]
)


def run_case(deck_name, run_dir, expect, includes=()):
    """One committed case deck at tt 27 C in its own run folder."""
    run_dir.mkdir(parents=True, exist_ok=True)
    corner = corner_by_name(locked_corners(), CORNER)
    (run_dir / "corner.spice").write_text(header(KIT, corner))
    for path in includes:
        shutil.copyfile(path, run_dir / path.name)
    return run_deck((REVIEW2 / deck_name).read_text(), run_dir, expect=expect)


def step_error(figures, prefix=""):
    return max(abs(figures[f"{prefix}step_01_db"] - 4.0),
               abs(figures[f"{prefix}step_10_db"] - 4.0),
               abs(figures[f"{prefix}step_11_db"] - 8.0))


def return_loss(figures, prefix=""):
    return min(figures[f"{prefix}return_loss_{state}_db"] for state in STATES)


# ------------------------------------------------------------------------------
# Case 1: detector output load
# ------------------------------------------------------------------------------

@pytest.mark.ngspice
def test_diode_load_follows_current_and_poly_string_holds(tmp_path):
    figures = run_case("case1_output_load.spice", tmp_path / "case1", OUTPUT_LOAD_FIGURES)

    # weak inversion at every current
    for current in ("800pa", "420pa", "190pa"):
        assert figures[f"diode_gm_id_{current}"] > 20.0, figures

    # diode resistance goes as one over its current
    assert figures["diode_r_190pa_mohm"] / figures["diode_r_420pa_mohm"] == \
        pytest.approx(420 / 190, rel=0.15), figures
    assert figures["diode_r_420pa_mohm"] / figures["diode_r_800pa_mohm"] == \
        pytest.approx(800 / 420, rel=0.15), figures

    # with the 500 Mohm ro, only the low mismatch sample misses 10 kHz
    assert figures["load_bw_420pa_hz"] >= 10e3, figures
    assert figures["load_bw_190pa_hz"] < 10e3, figures

    # poly string near 20 Mohm, conductance within 10% over 50 mV each way
    assert 1e3 / figures["poly_g_zero_ns"] == pytest.approx(20.0, rel=0.1), figures
    for side in ("minus", "plus"):
        ratio = figures[f"poly_g_{side}_50mv_ns"] / figures["poly_g_zero_ns"]
        assert abs(ratio - 1.0) < 0.1, figures


# ------------------------------------------------------------------------------
# Case 2: attenuator load
# ------------------------------------------------------------------------------

@pytest.mark.ngspice
def test_open_gate_breaks_attenuator_and_50_ohm_does_not(tmp_path):
    figures = run_case("case2_attenuator_load.spice", tmp_path / "case2",
                       ATTENUATOR_LOAD_FIGURES, includes=[PI_STAGE])

    assert step_error(figures, "open_") > 0.5 or return_loss(figures, "open_") < 10.0, figures
    assert return_loss(figures) >= 10.0, figures
