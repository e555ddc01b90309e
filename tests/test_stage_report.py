# ==============================================================================
# test_stage_report.py    Single-stage figures and the rival cell netlist
# ==============================================================================

import math

import pytest

from fleck.attenuator.loop import CornerFigures
from fleck.attenuator.stage_report import (pair_deck, pair_summary, spread, stage_figures, table,
                                           with_tracking_switch)
from fleck.errors import SimulationError
from fleck.spice.corners import locked_corners

RECORD = {"rs":   {"device": "sky130_fd_pr__res_high_po_5p73", "width_um": 5.73,
                   "total_ohm": 85.0, "count": 2},
          "gate": {"device": "sky130_fd_pr__res_xhigh_po_0p35"}}

NETLIST = """.subckt pi_stage IN OUT VG VGB VSS
X1 IN__a OUT__b VSS sky130_fd_pr__res_high_po_5p73 l=1.66
X2 OUT__c IN__d VSS sky130_fd_pr__res_high_po_5p73 l=1.66
X3 VSS VSS VSS sky130_fd_pr__res_high_po_5p73 l=1.66
X4 IN__e g1 OUT__f b1 sky130_fd_pr__nfet_01v8 ad=0.8 pd=5 as=0.8 ps=5 w=5 l=0.15
.ends pi_stage
"""


def figures(through, attenuating, s11=(0.05, 0.05), s22=(0.05, 0.05)):
    values = {}
    for state, s21, r11, r22 in (("through", through, s11[0], s22[0]),
                                 ("attenuating", attenuating, s11[1], s22[1])):
        for part, value in (("s21", s21), ("s11", r11), ("s22", r22)):
            values[f"{part}_{state}_re"] = complex(value).real
            values[f"{part}_{state}_im"] = complex(value).imag
    return values


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_step_and_phase_sense():
    through = 10 ** (-0.5 / 20)
    attenuating = 10 ** (-4.5 / 20) * complex(math.cos(math.radians(2)), math.sin(math.radians(2)))
    result = stage_figures(figures(through, attenuating))
    assert result["through_loss_db"] == pytest.approx(0.5)
    assert result["step_db"] == pytest.approx(4.0)
    # the attenuating state leads the through state by 2 deg
    assert result["phase_diff_deg"] == pytest.approx(2.0)


@pytest.mark.parametrize("s11, s22, expected", [
    ((0.1, 0.01), (0.01, 0.01), 20.0),
    ((0.01, 0.01), (0.1, 0.01), 20.0),
])
def test_through_return_loss_takes_the_worse_port(s11, s22, expected):
    result = stage_figures(figures(0.9, 0.6, s11, s22))
    assert result["through_return_db"] == pytest.approx(expected)
    assert result["attenuating_return_db"] == pytest.approx(40.0)


def test_return_loss_just_past_20_db():
    result = stage_figures(figures(0.9, 0.6, (10 ** (-19.99 / 20), 0.01)))
    assert result["through_return_db"] < 20.0


def test_missing_or_broken_figure_fails():
    values = figures(0.9, 0.6)
    del values["s22_through_im"]
    with pytest.raises(KeyError):
        stage_figures(values)
    with pytest.raises(SimulationError):
        stage_figures(figures(0.0, 0.6))


@pytest.mark.parametrize("steps, expected", [((4.1, 3.9), 0.2), ((3.9, 4.1), 0.2)])
def test_spread_in_both_orders(steps, expected):
    corners = {f"c{k}": {"step_db": step} for k, step in enumerate(steps)}
    assert spread(corners) == pytest.approx(expected)


def test_table_lists_every_corner():
    row = {"through_return_db": 21.0, "attenuating_return_db": 22.0, "through_loss_db": 0.5,
           "step_db": 4.0, "phase_diff_deg": 0.3}
    text = table({"tt_27c": row, "ss_85c": row})
    assert text.count("| 21.00 |") == 2 and "| ss_85c |" in text


# ------------------------------------------------------------------------------
# Rival cell
# ------------------------------------------------------------------------------

def test_tracking_switch_sits_between_rs_and_out():
    text = with_tracking_switch(NETLIST, RECORD, 764.0, 80.0)
    lines = text.splitlines()
    rs = [line.split() for line in lines if "res_high_po_5p73" in line]
    assert [fields[1:3] for fields in rs[:2]] == [["IN__a", "RS3"], ["RS3", "IN__d"]]
    assert rs[2][1:3] == ["VSS", "VSS"]
    # the active segments are shortened, the dummy is not
    assert rs[0][-1] != "l=1.66" and rs[2][-1] == "l=1.66"
    m3 = next(line for line in lines if line.startswith("XM3"))
    assert m3.split()[1:5] == ["RS3", "G3", "OUT", "VSS"] and "m=16" in m3
    assert lines.index(m3) < lines.index(".ends pi_stage")


def test_tracking_switch_that_leaves_no_rs_fails():
    with pytest.raises(SimulationError, match="no length"):
        with_tracking_switch(NETLIST, RECORD, 764.0, 10.0)


def test_odd_or_missing_segments_fail():
    with pytest.raises(SimulationError, match="even"):
        with_tracking_switch(NETLIST, RECORD, 764.0, 75.0)
    with pytest.raises(SimulationError, match="found 1 active Rs"):
        with_tracking_switch(NETLIST.replace("X2 OUT__c IN__d", "X2 VSS VSS"), RECORD, 764.0, 80.0)


# ------------------------------------------------------------------------------
# Two cascaded stages
# ------------------------------------------------------------------------------

def corner(error_11, loss_00, worst_return, phases):
    return CornerFigures(loss_db={"00": loss_00}, step_db={},
                         error_db={"01": 0.0, "10": 0.0, "11": error_11},
                         phase_deg=dict(zip(("00", "01", "10", "11"), phases)),
                         return_db={"00": worst_return, "11": worst_return + 5})


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_pair_summary_picks_the_worst_in_both_orders(order):
    corners = [corner(0.3, 1.2, 15.0, (0, 1, 1, 2)), corner(-0.1, 1.0, 17.0, (0, 3, 3, 4))]
    figures = {f"c{k}": corners[k] for k in order}
    summary = pair_summary(figures)
    assert summary["spread_8db"] == pytest.approx(0.4)
    assert summary["centred_error_db"] == pytest.approx(0.2)
    assert summary["worst_loss_db"] == pytest.approx(1.2)
    assert summary["worst_return_db"] == pytest.approx(15.0)
    assert summary["worst_phase_deg"] == pytest.approx(4.0)


def test_pair_deck_measures_at_the_frequency():
    tt = next(c for c in locked_corners() if c.name == "tt_27c")
    deck = pair_deck("sky130A", tt, NETLIST, "pi_stage", 2.45e9)
    assert deck.rstrip().endswith(".end")
    assert "ac lin 1 2.45e+09 2.45e+09" in deck
    assert deck.index(".control") < deck.index("echo") < deck.index(".endc")
