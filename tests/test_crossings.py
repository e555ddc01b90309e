# ==============================================================================
# test_crossings.py    Crossing runner and report of both blocks
# ==============================================================================

import copy
from dataclasses import replace
from pathlib import Path

import pytest

from detect_log import held_log
from fleck.errors import DesignError, SimulationError
from fleck.spice.corners import Corner, header, locked_corners
from fleck.spice.post import detect_figures
from fleck.studies import crossings
from fleck.studies.crossings import (BLOCKS, ENVELOPE_DETECTOR, STEP_ATTENUATOR, bench_figures,
                                     block_crossings, compare, comparison_table,
                                     corner_table, crossing_corners, crossing_deck, failing,
                                     load_rows, measure, read_bench, read_netlist, report,
                                     row_table, signoff_command, worst)

ROOT     = Path(__file__).resolve().parents[1]
DESIGN   = str(ROOT / "designs" / "envelope_detector.toml")
KIT      = "sky130A"
FIRST    = "ss_low_27c"
SECOND   = "ff_high_27c"
NETLISTS = {
    "step_attenuator":   ".subckt step_attenuator RFIN RFOUT B0 B1 VDD VSS\nR1 RFIN RFOUT 10\n"
                         ".ends step_attenuator\n",
    "envelope_detector": "* schematic\n.subckt envelope_detector RFDET OUT REF IBIAS VDD VSS\n"
                         "R1 OUT VSS 1e6\n.ends envelope_detector\n",
}
INSTANCES = {
    "step_attenuator":   "Xdut RFIN RFOUT B0 B1 VDD 0 step_attenuator",
    "envelope_detector": "Xdut RFDET OUT REF IBIAS VDD 0 envelope_detector",
}
GOOD     = {
    "step_attenuator": {
        "sparam": {"step_error_db": 0.2, "insertion_loss_db": 1.2, "return_loss_db": 16.0,
                   "output_return_loss_db": 16.0, "phase_spread_deg": 1.0,
                   "skrf_delta_db": 1e-6},
        "supply": {"idd_max_na": 0.01},
    },
    "envelope_detector": {
        "bias":   {"idd_na": 25.0, "vout_dc_v": 0.9, "offset_mv": 1e-6},
        "detect": {"dv_out_mv": 3.0, "rectified_pa": 150.0, "check_pct": 0.5, "gate_mv": 14.0},
    },
}
LIMITS   = {
    "step_attenuator": {
        "step_error":        ("sparam", "step_error_db",     None, 0.5),
        "insertion_loss":    ("sparam", "insertion_loss_db", None, 3.0),
        "return_loss":       ("sparam", "return_loss_db",    10.0, None),
        "phase_difference":  ("sparam", "phase_spread_deg",  None, 8.0),
        "static_current":    ("supply", "idd_max_na",        None, 100.0),
        "sparam_crosscheck": ("sparam", "skrf_delta_db",     None, 0.05),
    },
    "envelope_detector": {
        "supply_current":    ("bias",   "idd_na",            None, 40.0),
        "output_level":      ("bias",   "vout_dc_v",         0.3,  1.5),
        "conversion":        ("detect", "dv_out_mv",         2.0,  None),
    },
}
BIAS_LOG = "Note: Simulation\nidd_na = 24.1226\nvout_dc_v = 1.01502\noffset_mv = 7.61302E-07\n"
CONTEXT  = {"command": "python -m fleck.studies.crossings", "date": "2026-01-01",
            "commit": None, "frequency": 2.45e9, "seconds": 40.0}


def bench_deck(cell):
    return f"* bench title\n{INSTANCES[cell]}\n.control\nop\n.endc\n.end\n"


def results(cell, **values):
    """Two crossings of passing figures; values maps crossing to (figure, value)."""
    block = BLOCKS[cell]
    table = {name: copy.deepcopy(GOOD[cell]) for name in (FIRST, SECOND)}
    for name, (figure, value) in values.items():
        bench = next(bench for bench, names in block.figures.items() if figure in names)
        table[name][bench][figure] = value
    return table


def row(cell, name):
    return next(r for r in load_rows(BLOCKS[cell]) if r.name == name)


def two_corners(cell):
    corners = {c.name: c for c in block_crossings(BLOCKS[cell])[1]}
    return [corners[FIRST], corners[SECOND]]


def past_cases():
    """Each limit of each binding row, with a value just past it."""
    for cell, limits in LIMITS.items():
        for name, (_, figure, minimum, maximum) in limits.items():
            if minimum is not None:
                yield cell, name, figure, minimum, minimum * 0.999
            if maximum is not None:
                yield cell, name, figure, maximum, maximum * 1.001


PAST = list(past_cases())


# ------------------------------------------------------------------------------
# Blocks and crossing corners
# ------------------------------------------------------------------------------

def test_blocks_by_name():
    assert BLOCKS == {"step_attenuator": STEP_ATTENUATOR, "envelope_detector": ENVELOPE_DETECTOR}


@pytest.mark.parametrize("cell", BLOCKS)
def test_crossings_hold_the_four_cases(cell):
    _, corners = block_crossings(BLOCKS[cell])
    corners = {c.name: c for c in corners}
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
              for c in locked_corners(STEP_ATTENUATOR.limits)]
    with pytest.raises(DesignError, match="ss_27c"):
        crossing_corners(locked)


@pytest.mark.parametrize("cell, expected", [
    ("step_attenuator", "signoff sim signoff/step_attenuator.toml sparam supply --corner ff_85c "
                        "--at vdd=1.62 --samples 0"),
    ("envelope_detector", "signoff sim signoff/envelope_detector.toml bias detect --schematic "
                          "--corner ff_85c --at vdd=1.62 --samples 0"),
])
def test_signoff_command_of_a_locked_crossing(cell, expected):
    locked, corners = block_crossings(BLOCKS[cell])
    corners = {c.name: c for c in corners}
    assert signoff_command(BLOCKS[cell], corners["ff_85c_1v62"], locked) == expected
    assert signoff_command(BLOCKS[cell], corners["ss_m40c"], locked).endswith(
        "--corner ss_m40c --samples 0")
    assert signoff_command(BLOCKS[cell], corners["ss_low_27c"], locked) is None


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cell", BLOCKS)
def test_deck_is_title_header_block_and_body(tmp_path, cell):
    path = tmp_path / f"{cell}.spice"
    path.write_text(NETLISTS[cell])
    corner = block_crossings(BLOCKS[cell])[1][2]
    lines = crossing_deck(bench_deck(cell), read_netlist(BLOCKS[cell], path), KIT,
                          corner).splitlines()
    models = header(KIT, corner).splitlines()
    assert lines[0] == "* bench title"
    assert lines[1:1 + len(models)] == models
    assert lines.count("* bench title") == 1
    block = next(i for i, line in enumerate(lines) if line.startswith(f".subckt {cell} "))
    assert block > len(models) and lines.index(INSTANCES[cell]) > block
    assert lines[-1] == ".end"


@pytest.mark.parametrize("cell, text, message", [
    *[(cell, None, f"{what} not found") for cell, what in
      (("step_attenuator", "extracted netlist"), ("envelope_detector", "schematic"))],
    *[(cell, "R1 a b 10\n", f"no .subckt {cell}") for cell in BLOCKS],
    *[(cell, NETLISTS[cell] + ".end\n", "an .end line") for cell in BLOCKS],
    *[(cell, NETLISTS[cell].replace(f".ends {cell}", ""), "has no .ends") for cell in BLOCKS],
])
def test_missing_or_garbled_netlist_fails(tmp_path, cell, text, message):
    path = tmp_path / f"{cell}.spice"
    if text is not None:
        path.write_text(text)
    block = BLOCKS[cell]
    with pytest.raises(DesignError, match=message):
        measure(block, path, tmp_path, KIT, tmp_path / "runs", 2.45e9,
                block_crossings(block)[1])
    assert not (tmp_path / "runs").exists()


@pytest.mark.parametrize("text, message", [
    (None, "bench deck not found"),
    ("\nXdut a b dut\n.end\n", "no title line"),
    ("* bench title\nXdut a b dut\n", "no .end line"),
])
def test_missing_or_garbled_bench_fails(tmp_path, text, message):
    path = tmp_path / "sparam.sp"
    if text is not None:
        path.write_text(text)
    with pytest.raises(DesignError, match=message):
        read_bench(path)


# ------------------------------------------------------------------------------
# Bench outputs
# ------------------------------------------------------------------------------

def test_missing_attenuator_outputs_fail(tmp_path):
    with pytest.raises(SimulationError, match="sparam_00.s2p"):
        bench_figures(STEP_ATTENUATOR, "sparam", tmp_path, 2.45e9)
    with pytest.raises(SimulationError, match="bench log not found"):
        bench_figures(STEP_ATTENUATOR, "supply", tmp_path, 2.45e9)
    (tmp_path / "deck.log").write_text("idd_00_na = 1\nidd_01_na = 1\nidd_10_na = garbled\n")
    with pytest.raises(SimulationError, match="idd_10_na"):
        bench_figures(STEP_ATTENUATOR, "supply", tmp_path, 2.45e9)


def test_supply_figure_is_the_largest_current(tmp_path):
    (tmp_path / "run.log").write_text("idd_00_na = 1\nidd_01_na = 3\nidd_10_na = 2\n"
                                      "idd_11_na = 0.5\n")
    assert bench_figures(STEP_ATTENUATOR, "supply", tmp_path, 2.45e9, "run.log") == {
        "idd_max_na": 3.0}


def test_unknown_bench_fails(tmp_path):
    with pytest.raises(DesignError, match="no bench named bias; the step_attenuator"):
        bench_figures(STEP_ATTENUATOR, "bias", tmp_path)


@pytest.mark.parametrize("figures, message", [
    ({"idd_na": 24.0, "vout_dc_v": 1.0}, "no figure offset_mv"),
    ({"idd_na": 24.0, "vout_dc_v": float("inf"), "offset_mv": 0.0},
     "vout_dc_v = inf is not finite"),
])
def test_reader_without_a_finite_figure_fails(tmp_path, figures, message):
    block = replace(ENVELOPE_DETECTOR, readers={"bias": lambda *_: figures})
    with pytest.raises(SimulationError, match=message):
        bench_figures(block, "bias", tmp_path)


def test_bias_figures_are_the_printed_values(tmp_path):
    (tmp_path / "run.log").write_text(BIAS_LOG)
    assert bench_figures(ENVELOPE_DETECTOR, "bias", tmp_path, None, "run.log") == {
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
        bench_figures(ENVELOPE_DETECTOR, "bias", tmp_path)


def test_detect_figures_come_from_the_post_arithmetic(tmp_path):
    (tmp_path / "deck.log").write_text(held_log())
    figures = bench_figures(ENVELOPE_DETECTOR, "detect", tmp_path)
    expected, _ = detect_figures(held_log())
    assert figures["dv_out_mv"] == expected["dv_out_mv"]

    # Worked from the log: the net current falls from 360.1 pA at OUT's
    # quiescent level to -9 pA at 9 mV below it; the half-step run moves the
    # figure by 1.5%
    assert figures["rectified_pa"] == pytest.approx(360.0, rel=1e-6)
    assert figures["check_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["gate_mv"] == pytest.approx(13.48)
    assert figures["dv_out_mv"] == pytest.approx(9.0 * 360.1 / 369.1, rel=1e-6)
    (tmp_path / "deck.log").write_text(held_log(changes={"half": 0.015}))
    assert bench_figures(ENVELOPE_DETECTOR, "detect", tmp_path)["check_pct"] == \
        pytest.approx(1.5, rel=1e-6)


@pytest.mark.parametrize("text, message", [
    (None, "bench log not found"),
    ("\n".join(line for line in held_log().splitlines() if not line.startswith("rout_ohm")),
     "rout_ohm is printed 0 times"),
    (held_log().replace("gate_180_v = 0.01348", "gate_180_v = 14 mV"),
     "gate_180_v = 14 mV is not a number"),
    (held_log(changes={"tight": 0.03}), "run tight moves the change of OUT"),
    (held_log(far=-100e-12), "second hold lies too far"),
])
def test_missing_or_garbled_detect_output_fails(tmp_path, text, message):
    if text is not None:
        (tmp_path / "deck.log").write_text(text)
    with pytest.raises(SimulationError, match=message):
        bench_figures(ENVELOPE_DETECTOR, "detect", tmp_path)


# ------------------------------------------------------------------------------
# Runner
# ------------------------------------------------------------------------------

def fake_runs(calls, failing_folder=None, crash=False):
    """A stand-in for run_deck that writes the bias and detect logs of a
    passing run, and fails or crashes in one folder."""
    def run(deck, folder, timeout_s, figures):
        calls.append((folder, timeout_s, figures, deck))
        folder.mkdir(parents=True, exist_ok=True)
        if failing_folder and folder.parts[-2:] == failing_folder:
            if crash:
                raise RuntimeError("crashed")
            raise SimulationError(f"ngspice reported: error (log {folder / 'deck.log'})")
        text = BIAS_LOG if folder.name == "bias" else held_log()
        (folder / "deck.log").write_text(text)
    return run


@pytest.fixture
def detector_inputs(tmp_path):
    schematic = tmp_path / "envelope_detector.spice"
    schematic.write_text(NETLISTS["envelope_detector"])
    benches = tmp_path / "benches"
    benches.mkdir()
    for bench in ENVELOPE_DETECTOR.benches:
        (benches / f"{bench}.sp").write_text(bench_deck("envelope_detector"))
    return schematic, benches


def test_runner_keeps_a_failed_run_as_a_failure(tmp_path, monkeypatch, detector_inputs):
    calls = []
    monkeypatch.setattr(crossings, "run_deck", fake_runs(calls, (SECOND, "detect")))
    stale = tmp_path / "runs" / FIRST / "bias" / "stale.log"
    stale.parent.mkdir(parents=True)
    stale.write_text("idd_na = 1\n")

    results, failures = measure(ENVELOPE_DETECTOR, *detector_inputs, KIT, tmp_path / "runs",
                                None, two_corners("envelope_detector"))
    assert len(calls) == 4
    assert {(timeout, figures) for _, timeout, figures, _ in calls} == {(1800, False)}
    assert results[FIRST]["bias"]["idd_na"] == 24.1226
    assert set(results[SECOND]) == {"bias"}
    assert list(failures) == [(SECOND, "detect")]
    assert "ngspice reported" in failures[SECOND, "detect"]
    rows = load_rows(ENVELOPE_DETECTOR)
    assert [r.name for r in failing(rows, results)[SECOND]] == ["conversion"]
    assert not stale.exists()


def test_runner_stops_on_a_crash(tmp_path, monkeypatch, detector_inputs):
    monkeypatch.setattr(crossings, "run_deck", fake_runs([], (FIRST, "bias"), crash=True))
    with pytest.raises(RuntimeError, match="crashed"):
        measure(ENVELOPE_DETECTOR, *detector_inputs, KIT, tmp_path / "runs", None,
                two_corners("envelope_detector"))


def test_attenuator_runs_read_the_printed_figures(tmp_path, monkeypatch):
    netlist = tmp_path / "step_attenuator.spice"
    netlist.write_text(NETLISTS["step_attenuator"])
    for bench in STEP_ATTENUATOR.benches:
        (tmp_path / f"{bench}.sp").write_text(bench_deck("step_attenuator"))
    calls = []
    monkeypatch.setattr(crossings, "run_deck", fake_runs(calls, (FIRST, "sparam")))
    good = GOOD["step_attenuator"]
    block = replace(STEP_ATTENUATOR, readers={"sparam": lambda *_: good["sparam"],
                                              "supply": lambda *_: good["supply"]})

    results, failures = measure(block, netlist, tmp_path, KIT, tmp_path / "runs", 2.45e9,
                                two_corners("step_attenuator"))
    assert {(timeout, figures) for _, timeout, figures, _ in calls} == {(900, True)}
    assert list(failures) == [(FIRST, "sparam")]
    assert results == {FIRST: {"supply": good["supply"]}, SECOND: good}


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cell", BLOCKS)
def test_rows_follow_the_limits_without_the_mismatch_rows(cell):
    rows = {r.name: (r.bench, r.figure, r.minimum, r.maximum)
            for r in load_rows(BLOCKS[cell]) if not r.stretch}
    assert rows == LIMITS[cell]


def test_attenuator_stretch_rows():
    rows = {r.name: r.limit_text() for r in load_rows(STEP_ATTENUATOR) if r.stretch}
    assert rows == {"insertion_loss_stretch": "at most 2 dB",
                    "output_return_loss": "at least 10 dB"}


@pytest.mark.parametrize("text, message", [
    ('name = "output_level"\nfigure = "bias.vout_dc_v"\nmax = "1.5"\n', "numeric"),
    ('name = "output_level"\nfigure = "bias.vout_dc_v"\nmax = true\n', "numeric"),
    ('name = "output_level"\nfigure = "bias.vout_dc_v"\nunit = "V"\n', "numeric"),
    ('name = "output_level"\nfigure = "bias.vout_dc_v"\nmin = 1.6\nmax = 1.5\n',
     "min 1.6 above max 1.5"),
    ('name = "level"\nfigure = "bias.vout_v"\nmax = 1.5\n', "bias.vout_v, which the bias"),
    ('name = "bandwidth"\nfigure = "baseband.bandwidth_khz"\nmin = 10.0\n', "no rows on the"),
])
def test_garbled_row_fails(tmp_path, text, message):
    limits = tmp_path / "limits.toml"
    limits.write_text(f"[[spec]]\n{text}")
    with pytest.raises(DesignError, match=message):
        load_rows(ENVELOPE_DETECTOR, limits)


def test_missing_limits_fail(tmp_path):
    with pytest.raises(DesignError, match="not found"):
        load_rows(STEP_ATTENUATOR, tmp_path / "absent.toml")


@pytest.mark.parametrize("cell, name, figure, limit, value", PAST)
def test_value_just_past_a_limit_fails(cell, name, figure, limit, value):
    rows = [r for r in load_rows(BLOCKS[cell]) if not r.stretch]
    table = results(cell, **{SECOND: (figure, value)})
    failed = [line for line in row_table(rows, table).splitlines() if line.endswith("| fails |")]
    assert len(failed) == 1 and failed[0].startswith(f"| {name} | ")
    lines = corner_table(BLOCKS[cell], two_corners(cell), table, rows).splitlines()
    assert lines[2].endswith("| none |") and lines[3].endswith(f"| {name} |")


@pytest.mark.parametrize("cell, name, figure, limit, value", PAST)
def test_value_at_a_limit_holds(cell, name, figure, limit, value):
    rows = [r for r in load_rows(BLOCKS[cell]) if not r.stretch]
    assert "fails" not in row_table(rows, results(cell, **{SECOND: (figure, limit)}))


@pytest.mark.parametrize("cell, name, first, second, picked", [
    ("step_attenuator",   "step_error",     0.1,  0.3,  0.3),
    ("step_attenuator",   "return_loss",    12.0, 15.0, 12.0),
    ("envelope_detector", "supply_current", 25.0, 31.0, 31.0),
    ("envelope_detector", "conversion",     2.6,  4.1,  2.6),
    ("envelope_detector", "output_level",   0.45, 0.95, 0.45),
    ("envelope_detector", "output_level",   1.40, 0.95, 1.40),
    ("envelope_detector", "output_level",   0.35, 1.48, 1.48),
])
def test_worst_in_both_orders(cell, name, first, second, picked):
    figure = LIMITS[cell][name][1]
    one = results(cell, **{FIRST: (figure, first), SECOND: (figure, second)})
    other = results(cell, **{FIRST: (figure, second), SECOND: (figure, first)})
    assert worst(row(cell, name), one) == (FIRST if picked == first else SECOND, picked)
    assert worst(row(cell, name), other) == (SECOND if picked == first else FIRST, picked)


def test_worst_of_no_crossings_fails():
    with pytest.raises(DesignError, match="no crossings"):
        worst(row("step_attenuator", "step_error"), {})


@pytest.mark.parametrize("cell, bench, name", [
    ("envelope_detector", "detect", "conversion"),
    ("step_attenuator",   "supply", "static_current"),
])
def test_crossing_without_a_figure_fails_its_rows(cell, bench, name):
    table = results(cell)
    del table[SECOND][bench]
    rows = load_rows(BLOCKS[cell])
    assert worst(row(cell, name), table) == (SECOND, None)
    assert [r.name for r in failing(rows, table)[SECOND]] == [name]
    limit = row(cell, name).limit_text()
    assert f"| {name} | {limit} | no figure | {SECOND} | fails |" in row_table(rows, table)
    assert "no figure" in corner_table(BLOCKS[cell], two_corners(cell), table, rows)


# ------------------------------------------------------------------------------
# Second opinion
# ------------------------------------------------------------------------------

def test_second_opinion_just_past_agreement_disagrees():
    table = results("step_attenuator")
    lines = compare(STEP_ATTENUATOR, table,
                    {(FIRST, "sparam"): {**GOOD["step_attenuator"]["sparam"],
                                         "insertion_loss_db": 1.2 + 0.0101},
                     (SECOND, "sparam"): {**GOOD["step_attenuator"]["sparam"],
                                          "insertion_loss_db": 1.2 - 0.0099}})
    agreement = {(name, figure): agrees for name, figure, _, _, agrees in lines}
    assert agreement[FIRST, "insertion_loss_db"] is False
    assert agreement[SECOND, "insertion_loss_db"] is True
    lines = compare(STEP_ATTENUATOR, table,
                    {(FIRST, "sparam"): {**GOOD["step_attenuator"]["sparam"],
                                         "insertion_loss_db": 1.2 - 0.0101}})
    assert [agrees for _, figure, _, _, agrees in lines if figure == "insertion_loss_db"] == [False]


def test_second_opinion_just_past_one_percent_disagrees():
    table = results("envelope_detector")
    good = GOOD["envelope_detector"]["bias"]
    lines = compare(ENVELOPE_DETECTOR, table,
                    {(FIRST, "bias"): {**good, "idd_na": 25.0 / 1.0101},
                     (SECOND, "bias"): {**good, "idd_na": 25.0 / 0.9899}})
    agreement = {(name, figure): agrees for name, figure, _, _, agrees in lines}
    assert agreement[FIRST, "idd_na"] is False and agreement[SECOND, "idd_na"] is False
    lines = compare(ENVELOPE_DETECTOR, table,
                    {(FIRST, "bias"): {**good, "idd_na": 25.0 / 1.0099},
                     (SECOND, "bias"): {**good, "idd_na": 25.0 / 0.9901}})
    assert all(agrees for *_, agrees in lines)


def test_detector_compares_all_but_the_checks():
    table = results("envelope_detector")
    lines = compare(ENVELOPE_DETECTOR, table,
                    {(FIRST, "detect"): {**GOOD["envelope_detector"]["detect"], "check_pct": 9.0}})
    assert [figure for _, figure, *_ in lines] == ["dv_out_mv", "rectified_pa", "gate_mv"]
    assert all(agrees for *_, agrees in lines)


def test_second_opinion_of_a_failed_run_or_unknown_crossing():
    table = results("envelope_detector")
    del table[FIRST]["bias"]
    lines = compare(ENVELOPE_DETECTOR, table, {(FIRST, "bias"): GOOD["envelope_detector"]["bias"]})
    assert [(own, agrees) for _, _, own, _, agrees in lines] == [(None, False)] * 3
    assert "| ss_low_27c | idd_na | no figure | 25 | - | no |" in \
        comparison_table(ENVELOPE_DETECTOR, lines)
    with pytest.raises(DesignError, match="no crossing named ss_m40c"):
        compare(ENVELOPE_DETECTOR, table, {("ss_m40c", "bias"): GOOD["envelope_detector"]["bias"]})


@pytest.mark.parametrize("cell, own, other, shown", [
    ("step_attenuator",   1.2, 1.21, "| 1.2 | 1.21 | 1.0e-02 | no |"),
    ("envelope_detector", 1.0, 0.0,  "| 1 | 0 | - | no |"),
    ("envelope_detector", 25.0, 25.1, "| 25 | 25.1 | 0.4 | yes |"),
])
def test_comparison_table_difference(cell, own, other, shown):
    block = BLOCKS[cell]
    agrees = abs(own - other) <= block.agreement * (abs(other) if block.relative else 1.0)
    assert shown in comparison_table(block, [(FIRST, "x", own, other, agrees)])


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def full_results(cell):
    locked, corners = block_crossings(BLOCKS[cell])
    return locked, corners, {c.name: copy.deepcopy(GOOD[cell]) for c in corners}


@pytest.mark.parametrize("cell, reading", [
    ("step_attenuator", "one ngspice thread, and the figures are read by the post functions "
                        "of the benches at 2.45 GHz. The 16 runs took 40 s"),
    ("envelope_detector", "more than 2% when the step is halved or reltol tightened tenfold, "
                          "or whose net current at the second hold exceeds 25% of that"),
])
def test_report_of_passing_crossings(cell, reading):
    locked, corners, table = full_results(cell)
    block = BLOCKS[cell]
    context = dict(CONTEXT, frequency=2.45e9 if cell == "step_attenuator" else None)
    text = report(block, context, corners, locked, table, {}, load_rows(block), [])
    assert text.startswith(f"# {block.title}\n")
    assert reading in text
    assert "The 16 runs took 40 s with 2 ngspice processes at a time." in text
    assert "{" not in text and "run on 2026-01-01. " in text
    assert "Every binding row holds at every crossing." in text
    assert "## 4 Not run" in text and "Second opinion" not in text
    assert "gave no figure" not in text


def test_report_of_failing_crossings_with_second_opinion():
    locked, corners, table = full_results("envelope_detector")
    table["ss_m40c"]["bias"]["idd_na"] = 41.0
    del table["ff_85c_1v62"]["detect"]
    failures = {("ff_85c_1v62", "detect"): "detect in runs: ngspice reported: error"}
    rows = load_rows(ENVELOPE_DETECTOR)
    references = {(name, "bias"): GOOD["envelope_detector"]["bias"]
                  for name in ("ss_m40c", "ff_85c_1v62")}
    comparison = compare(ENVELOPE_DETECTOR, table, references)
    text = report(ENVELOPE_DETECTOR, dict(CONTEXT, commit="0123abc", frequency=None), corners,
                  locked, table, failures, rows, comparison)
    assert "run on 2026-01-01 at commit 0123abc." in text
    assert "| ff_85c_1v62 | detect | detect in runs: ngspice reported: error |" in text
    assert "The following binding rows fail at a crossing: supply_current, conversion." in text
    assert "signoff sim signoff/envelope_detector.toml bias detect --schematic --corner ff_85c " \
           "--at vdd=1.62 --samples 0" in text
    assert "within 1% of the figure of `signoff sim`. The largest move" in text
    assert "Some do not agree." in text and "## 5 Not run" in text


def test_report_names_a_missed_stretch_row():
    locked, corners, table = full_results("step_attenuator")
    table["ff_high_85c"]["sparam"]["insertion_loss_db"] = 2.5
    text = report(STEP_ATTENUATOR, CONTEXT, corners, locked, table, {},
                  load_rows(STEP_ATTENUATOR), [])
    assert "Every binding row holds at every crossing." in text
    assert "The stretch rows insertion_loss_stretch are missed." in text


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_unknown_block_or_missing_netlist_fails(tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        crossings.main(["nokit_block", "-o", str(tmp_path / "report.md")])
    assert stop.value.code == 2
    with pytest.raises(SystemExit) as stop:
        crossings.main(["step_attenuator", "-o", str(tmp_path / "report.md")])
    assert stop.value.code == 2 and "needs --netlist" in capsys.readouterr().err


@pytest.mark.parametrize("opinion, message", [
    (["tt_27c", "bias"], "second opinion tt_27c bias"),
    (["ss_m40c", "sparam"], "second opinion ss_m40c sparam"),
    (["ss_m40c", "bias"], "bench log not found"),
])
def test_bad_second_opinion_fails_before_the_runs(tmp_path, monkeypatch, capsys, opinion,
                                                  message):
    monkeypatch.setattr(crossings, "run_deck", fake_runs([]))
    report_path = tmp_path / "report.md"
    report_path.write_text("kept\n")
    code = crossings.main(["envelope_detector", "-o", str(report_path), "--design", DESIGN,
                           "--runs", str(tmp_path / "runs"), "--second-opinion", *opinion,
                           str(tmp_path / "absent")])
    assert code == 2 and message in capsys.readouterr().err
    assert report_path.read_text() == "kept\n"
    assert not (tmp_path / "runs").exists()


def test_command_line_writes_the_report(tmp_path, monkeypatch, capsys, detector_inputs):
    schematic, benches = detector_inputs
    monkeypatch.setattr(crossings, "run_deck", fake_runs([]))
    opinion = tmp_path / "opinion"
    opinion.mkdir()
    (opinion / "run.log").write_text(BIAS_LOG)
    report_path = tmp_path / "doc" / "report.md"
    code = crossings.main(["envelope_detector", "-o", str(report_path), "--design", DESIGN,
                           "--schematic", str(schematic), "--benches", str(benches),
                           "--runs", str(tmp_path / "runs"),
                           "--second-opinion", "ss_m40c", "bias", str(opinion)])
    output = capsys.readouterr()
    assert code == 0, output.err
    text = report_path.read_text()
    assert "`python -m fleck.studies.crossings envelope_detector -o " in text
    assert "They agree." in text and "The 16 runs took" in text
    assert "| ss_m40c | 24.123 |" in output.out


def test_command_line_fails_on_a_failed_run(tmp_path, monkeypatch, capsys, detector_inputs):
    schematic, benches = detector_inputs
    monkeypatch.setattr(crossings, "run_deck", fake_runs([], ("ff_high_85c", "bias")))
    code = crossings.main(["envelope_detector", "-o", str(tmp_path / "report.md"),
                           "--design", DESIGN, "--schematic", str(schematic),
                           "--benches", str(benches), "--runs", str(tmp_path / "runs")])
    assert code == 1
    err = capsys.readouterr().err
    assert "ff_high_85c bias: ngspice reported" in err and "a binding row fails" in err
    assert "| ff_high_85c | bias |" in (tmp_path / "report.md").read_text()


def test_commit_outside_a_checkout(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    assert crossings.commit_name() is None
