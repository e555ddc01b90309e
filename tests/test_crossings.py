# ==============================================================================
# test_crossings.py    Crossing corners, their decks and the report tables
# ==============================================================================

import copy
from dataclasses import replace

import pytest

from fleck.errors import DesignError, SimulationError
from fleck.spice.corners import Corner, header, locked_corners
from fleck.studies.crossings import (bench_figures, compare, corner_table, crossing_corners,
                                     crossing_deck, load_rows, measure, row_table, worst)

KIT     = "sky130A"
NETLIST = ".subckt step_attenuator RFIN RFOUT B0 B1 VDD VSS\nR1 RFIN RFOUT 10\n.ends step_attenuator\n"
BENCH   = "* bench title\nXdut RFIN RFOUT B0 B1 VDD 0 step_attenuator\n.control\nop\n.endc\n.end\n"
GOOD    = {
    "sparam": {"step_error_db": 0.2, "insertion_loss_db": 1.2, "return_loss_db": 16.0,
               "output_return_loss_db": 16.0, "phase_spread_deg": 1.0, "skrf_delta_db": 1e-6},
    "supply": {"idd_max_na": 0.01},
}
LIMITS  = {
    "step_error":        ("sparam", "step_error_db",     "max", 0.5),
    "insertion_loss":    ("sparam", "insertion_loss_db", "max", 3.0),
    "return_loss":       ("sparam", "return_loss_db",    "min", 10.0),
    "phase_difference":  ("sparam", "phase_spread_deg",  "max", 8.0),
    "static_current":    ("supply", "idd_max_na",        "max", 100.0),
    "sparam_crosscheck": ("sparam", "skrf_delta_db",     "max", 0.05),
}


def results(**values):
    """Two crossings of passing figures; values maps crossing to (figure, value)."""
    table = {name: copy.deepcopy(GOOD) for name in ("ss_low_27c", "ff_high_27c")}
    for name, (figure, value) in values.items():
        bench = "supply" if figure == "idd_max_na" else "sparam"
        table[name][bench][figure] = value
    return table


def row(name):
    return next(r for r in load_rows() if r.name == name)


# ------------------------------------------------------------------------------
# Crossing corners
# ------------------------------------------------------------------------------

def test_crossings_hold_the_four_cases():
    corners = {c.name: c for c in crossing_corners()}
    assert len(corners) == 8
    assert corners["ss_m40c"] == Corner("ss_m40c", "ss", 1.8, -40.0, "high", "high")
    assert corners["ff_85c_1v62"] == Corner("ff_85c_1v62", "ff", 1.62, 85.0, "low", "low")
    for temp, tag in ((-40.0, "m40c"), (27.0, "27c"), (85.0, "85c")):
        name = f"ss_low_{tag}"
        assert corners[name] == Corner(name, "ss", 1.8, temp, "low", "low")
        name = f"ff_high_{tag}"
        assert corners[name] == Corner(name, "ff", 1.8, temp, "high", "high")


def test_locked_corner_without_passive_pairing_fails():
    locked = [replace(c, res="typ", cap="typ") if c.name == "ss_27c" else c
              for c in locked_corners()]
    with pytest.raises(DesignError, match="ss_27c"):
        crossing_corners(locked)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def test_deck_is_title_header_block_and_body():
    corner = crossing_corners()[2]
    lines = crossing_deck(BENCH, NETLIST, KIT, corner).splitlines()
    models = header(KIT, corner).splitlines()
    assert lines[0] == "* bench title"
    assert lines[1:1 + len(models)] == models
    assert lines.count("* bench title") == 1
    block = lines.index(".subckt step_attenuator RFIN RFOUT B0 B1 VDD VSS")
    assert block > len(models) and lines.index("Xdut RFIN RFOUT B0 B1 VDD 0 step_attenuator") > block
    assert lines[-1] == ".end"


@pytest.mark.parametrize("text, message", [
    (None, "not found"),
    ("R1 a b 10\n", "no .subckt step_attenuator"),
    (NETLIST + ".end\n", "an .end line"),
])
def test_missing_or_garbled_netlist_fails(tmp_path, text, message):
    netlist = tmp_path / "step_attenuator.spice"
    if text is not None:
        netlist.write_text(text)
    with pytest.raises(DesignError, match=message):
        measure(netlist, tmp_path, KIT, tmp_path / "runs", 2.45e9, crossing_corners())


def test_missing_outputs_fail(tmp_path):
    with pytest.raises(SimulationError, match="sparam_00.s2p"):
        bench_figures("sparam", tmp_path, 2.45e9)
    (tmp_path / "deck.log").write_text("idd_00_na = 1\nidd_01_na = 1\nidd_10_na = garbled\n")
    with pytest.raises(SimulationError, match="idd_10_na"):
        bench_figures("supply", tmp_path, 2.45e9)


# ------------------------------------------------------------------------------
# Rows and report tables
# ------------------------------------------------------------------------------

def test_rows_follow_the_limits():
    rows = {r.name: (r.bench, r.figure, r.sense, r.limit) for r in load_rows() if not r.stretch}
    assert rows == LIMITS


@pytest.mark.parametrize("name", LIMITS)
def test_value_just_past_a_limit_fails(name):
    _, figure, sense, limit = LIMITS[name]
    past = limit * (1.001 if sense == "max" else 0.999)
    table = results(ff_high_27c=(figure, past))
    rows = [r for r in load_rows() if not r.stretch]
    failed = [line for line in row_table(rows, table).splitlines() if line.endswith("| fails |")]
    assert len(failed) == 1 and failed[0].startswith(f"| {name} | ")
    crossings = {c.name: c for c in crossing_corners()}
    lines = corner_table([crossings["ss_low_27c"], crossings["ff_high_27c"]], table, rows).splitlines()
    assert lines[2].endswith("| none |") and lines[3].endswith(f"| {name} |")

    at_limit = results(ff_high_27c=(figure, limit))
    assert "fails" not in row_table(rows, at_limit)


@pytest.mark.parametrize("name, low, high, picked", [
    ("step_error", 0.1, 0.3, 0.3),
    ("return_loss", 12.0, 15.0, 12.0),
])
def test_worst_in_both_orders(name, low, high, picked):
    figure = LIMITS[name][1]
    first = results(ss_low_27c=(figure, low), ff_high_27c=(figure, high))
    second = results(ss_low_27c=(figure, high), ff_high_27c=(figure, low))
    assert worst(row(name), first) == ("ss_low_27c" if picked == low else "ff_high_27c", picked)
    assert worst(row(name), second) == ("ff_high_27c" if picked == low else "ss_low_27c", picked)


def test_second_opinion_just_past_agreement_disagrees():
    table = results()
    lines = compare(table, {("ss_low_27c", "sparam"): {"insertion_loss_db": 1.2 + 0.0101},
                            ("ff_high_27c", "sparam"): {"insertion_loss_db": 1.2 - 0.0099}})
    assert [line[-1] for line in lines] == [False, True]
