# ==============================================================================
# test_detector_crossings.py    Envelope detector crossings and their rows
# ==============================================================================

import copy

import pytest

from fleck.errors import DesignError, SimulationError
from fleck.spice.corners import Corner, header
from fleck.studies.crossings import crossing_deck
from fleck.studies.detector_crossings import (bench_figures, compare, corner_table,
                                              detector_crossings, failing, load_rows, measure,
                                              read_schematic, row_table, signoff_command, worst)
from detect_log import held_log
from fleck.spice.post import detect_figures

KIT       = "sky130A"
SCHEMATIC = ("* schematic\n.subckt envelope_detector RFDET OUT REF IBIAS VDD VSS\n"
             "R1 OUT VSS 1e6\n.ends envelope_detector\n")
BENCH     = ("* bench title\nXdut RFDET OUT REF IBIAS VDD 0 envelope_detector\n"
             ".control\nop\n.endc\n.end\n")
BIAS_LOG  = "Note: Simulation\nidd_na = 24.1226\nvout_dc_v = 1.01502\noffset_mv = 7.61302E-07\n"
GOOD      = {
    "bias":   {"idd_na": 25.0, "vout_dc_v": 0.9, "offset_mv": 1e-6},
    "detect": {"dv_out_mv": 3.0, "rectified_pa": 150.0, "check_pct": 0.5, "gate_mv": 14.0},
}
LIMITS    = {
    "supply_current": ("bias",   "idd_na",    None, 40.0),
    "output_level":   ("bias",   "vout_dc_v", 0.3,  1.5),
    "conversion":     ("detect", "dv_out_mv", 2.0,  None),
}
FIRST, SECOND = "ss_low_27c", "ff_high_27c"


def detect_log(**values):
    """A detect log of the held bench with the given settings (tests/detect_log.py)."""
    return held_log(**values)


def results(**values):
    """Two crossings of passing figures; values maps crossing to (figure, value)."""
    table = {name: copy.deepcopy(GOOD) for name in (FIRST, SECOND)}
    for name, (figure, value) in values.items():
        bench = "detect" if figure in GOOD["detect"] else "bias"
        table[name][bench][figure] = value
    return table


def row(name):
    return next(r for r in load_rows() if r.name == name)


# ------------------------------------------------------------------------------
# Crossing corners and decks
# ------------------------------------------------------------------------------

def test_crossings_of_the_detector_corners():
    locked, corners = detector_crossings()
    corners = {c.name: c for c in corners}
    assert len(corners) == 8
    assert corners["ss_m40c"] == Corner("ss_m40c", "ss", 1.8, -40.0, "high", "high")
    assert corners["ff_85c_1v62"] == Corner("ff_85c_1v62", "ff", 1.62, 85.0, "low", "low")
    for temp, tag in ((-40.0, "m40c"), (27.0, "27c"), (85.0, "85c")):
        assert corners[f"ss_low_{tag}"] == Corner(f"ss_low_{tag}", "ss", 1.8, temp, "low", "low")
        name = f"ff_high_{tag}"
        assert corners[name] == Corner(name, "ff", 1.8, temp, "high", "high")
    assert signoff_command(corners["ff_85c_1v62"], locked) == (
        "signoff sim signoff/envelope_detector.toml bias detect --schematic --corner ff_85c "
        "--at vdd=1.62 --samples 0")
    assert signoff_command(corners["ss_low_27c"], locked) is None


def test_deck_is_title_header_schematic_and_body(tmp_path):
    path = tmp_path / "envelope_detector.spice"
    path.write_text(SCHEMATIC)
    corner = detector_crossings()[1][2]
    lines = crossing_deck(BENCH, read_schematic(path), KIT, corner).splitlines()
    models = header(KIT, corner).splitlines()
    assert lines[0] == "* bench title"
    assert lines[1:1 + len(models)] == models
    block = lines.index(".subckt envelope_detector RFDET OUT REF IBIAS VDD VSS")
    assert block > len(models)
    assert lines.index("Xdut RFDET OUT REF IBIAS VDD 0 envelope_detector") > block
    assert lines[-1] == ".end"


@pytest.mark.parametrize("text, message", [
    (None, "not found"),
    ("R1 a b 10\n", "no .subckt envelope_detector"),
    (SCHEMATIC + ".end\n", "an .end line"),
])
def test_missing_or_garbled_schematic_fails(tmp_path, text, message):
    path = tmp_path / "envelope_detector.spice"
    if text is not None:
        path.write_text(text)
    with pytest.raises(DesignError, match=message):
        measure(path, tmp_path, KIT, tmp_path / "runs", detector_crossings()[1])


# ------------------------------------------------------------------------------
# Bench outputs
# ------------------------------------------------------------------------------

def test_bias_figures_are_the_printed_values(tmp_path):
    (tmp_path / "run.log").write_text(BIAS_LOG)
    assert bench_figures("bias", tmp_path, "run.log") == {
        "idd_na": 24.1226, "vout_dc_v": 1.01502, "offset_mv": 7.61302e-07}


@pytest.mark.parametrize("text, message", [
    (None, "bench log not found"),
    (BIAS_LOG.replace("idd_na = 24.1226\n", ""), "idd_na is printed 0 times"),
    (BIAS_LOG.replace("1.01502", "1.01502V"), "vout_dc_v = 1.01502V is not a number"),
    (BIAS_LOG.replace("7.61302E-07", "nan"), "offset_mv = nan is not finite"),
    (BIAS_LOG + "idd_na = 24.2\n", "idd_na is printed 2 times"),
])
def test_missing_or_garbled_bias_output_fails(tmp_path, text, message):
    if text is not None:
        (tmp_path / "deck.log").write_text(text)
    with pytest.raises(SimulationError, match=message):
        bench_figures("bias", tmp_path)


def test_detect_figures_come_from_the_post_arithmetic(tmp_path):
    (tmp_path / "deck.log").write_text(detect_log())
    figures = bench_figures("detect", tmp_path)
    expected, _ = detect_figures(detect_log())
    assert figures["dv_out_mv"] == expected["dv_out_mv"]

    # by hand: the net current falls from 360.1 pA at OUT's quiescent level
    # to -9 pA at 9 mV below it; the half-step run moves the figure by 1.5%
    assert figures["rectified_pa"] == pytest.approx(360.0, rel=1e-6)
    assert figures["check_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["gate_mv"] == pytest.approx(13.48)
    assert figures["dv_out_mv"] == pytest.approx(9.0 * 360.1 / 369.1, rel=1e-6)
    (tmp_path / "deck.log").write_text(detect_log(changes={"half": 0.015}))
    assert bench_figures("detect", tmp_path)["check_pct"] == pytest.approx(1.5, rel=1e-6)


@pytest.mark.parametrize("text, message", [
    (None, "bench log not found"),
    ("\n".join(line for line in detect_log().splitlines() if not line.startswith("rout_ohm")),
     "rout_ohm is printed 0 times"),
    (detect_log().replace("gate_180_v = 0.01348", "gate_180_v = 14 mV"),
     "gate_180_v = 14 mV is not a number"),
    (detect_log(changes={"tight": 0.03}), "run tight moves the change of OUT"),
    (detect_log(far=-100e-12), "second hold lies too far"),
])
def test_missing_or_garbled_detect_output_fails(tmp_path, text, message):
    if text is not None:
        (tmp_path / "deck.log").write_text(text)
    with pytest.raises(SimulationError, match=message):
        bench_figures("detect", tmp_path)


# ------------------------------------------------------------------------------
# Rows and report tables
# ------------------------------------------------------------------------------

def test_rows_follow_the_limits_without_the_mismatch_rows():
    rows = {r.name: (r.bench, r.figure, r.minimum, r.maximum) for r in load_rows()}
    assert rows == LIMITS


def test_row_without_a_number_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "output_level"\nfigure = "bias.vout_dc_v"\nmax = "1.5"\n')
    with pytest.raises(DesignError, match="numeric"):
        load_rows(limits)


@pytest.mark.parametrize("name, figure, value", [
    ("supply_current", "idd_na",    40.0 * 1.001),
    ("output_level",   "vout_dc_v", 0.3 * 0.999),
    ("output_level",   "vout_dc_v", 1.5 * 1.001),
    ("conversion",     "dv_out_mv", 2.0 * 0.999),
])
def test_value_just_past_a_limit_fails(name, figure, value):
    rows = load_rows()
    table = results(**{SECOND: (figure, value)})
    failed = [line for line in row_table(rows, table).splitlines() if line.endswith("| fails |")]
    assert len(failed) == 1 and failed[0].startswith(f"| {name} | ")
    _, corners = detector_crossings()
    corners = {c.name: c for c in corners}
    lines = corner_table([corners[FIRST], corners[SECOND]], table, rows).splitlines()
    assert lines[2].endswith("| none |") and lines[3].endswith(f"| {name} |")


@pytest.mark.parametrize("figure, value", [
    ("idd_na", 40.0), ("vout_dc_v", 0.3), ("vout_dc_v", 1.5), ("dv_out_mv", 2.0),
])
def test_value_at_a_limit_holds(figure, value):
    assert "fails" not in row_table(load_rows(), results(**{SECOND: (figure, value)}))


@pytest.mark.parametrize("name, first, second, picked", [
    ("supply_current", 25.0, 31.0, 31.0),
    ("conversion",     2.6,  4.1,  2.6),
    ("output_level",   0.45, 0.95, 0.45),
    ("output_level",   1.40, 0.95, 1.40),
    ("output_level",   0.35, 1.48, 1.48),
])
def test_worst_in_both_orders(name, first, second, picked):
    figure = LIMITS[name][1]
    one = results(**{FIRST: (figure, first), SECOND: (figure, second)})
    other = results(**{FIRST: (figure, second), SECOND: (figure, first)})
    assert worst(row(name), one) == (FIRST if picked == first else SECOND, picked)
    assert worst(row(name), other) == (SECOND if picked == first else FIRST, picked)


def test_crossing_without_a_figure_fails_its_rows():
    table = results()
    del table[SECOND]["detect"]
    assert worst(row("conversion"), table) == (SECOND, None)
    assert [r.name for r in failing(load_rows(), table)[SECOND]] == ["conversion"]
    lines = row_table(load_rows(), table).splitlines()
    assert lines[-1] == f"| conversion | at least 2 mV | no figure | {SECOND} | fails |"


def test_second_opinion_just_past_one_percent_disagrees():
    table = results()
    lines = compare(table, {(FIRST, "bias"): {**GOOD["bias"], "idd_na": 25.0 / 1.0101},
                            (SECOND, "bias"): {**GOOD["bias"], "idd_na": 25.0 / 0.9899}})
    agreement = {(name, figure): agrees for name, figure, _, _, agrees in lines}
    assert agreement[FIRST, "idd_na"] is False and agreement[SECOND, "idd_na"] is False
    lines = compare(table, {(FIRST, "bias"): {**GOOD["bias"], "idd_na": 25.0 / 1.0099},
                            (SECOND, "bias"): {**GOOD["bias"], "idd_na": 25.0 / 0.9901}})
    assert all(agrees for *_, agrees in lines)
