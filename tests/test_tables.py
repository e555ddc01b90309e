# ==============================================================================
# test_tables.py    Switch Ron and Coff tables
# ==============================================================================

import math
import re
from pathlib import Path

import pytest

from fleck.attenuator import switch_table
from fleck.attenuator.switch import (evaluate_expression, measure_ron_per_um, model_bin,
                                     square_law_ron_per_um)
from fleck.attenuator.switch_table import (COLUMNS, FINGERS, FINGER_UM, LENGTH_UM, SwitchRow, TABLE,
                                           coff_per_um, dumps, load_switch_table,
                                           measure_switch_table, ron_per_um)
from fleck.design import model_library
from fleck.errors import DesignError, KitError, SimulationError
from fleck.record import load_record
from fleck.spice.corners import locked_corners

ROOT    = Path(__file__).resolve().parent.parent
RECORD  = ROOT / "designs" / "pi_stage.record.toml"
CORNERS = locked_corners()


@pytest.fixture(scope="module")
def generated(tmp_path_factory):
    """The table as the generator writes it now, from its command line."""
    folder = tmp_path_factory.mktemp("tables")
    path = folder / "nfet_01v8_switch.csv"
    assert switch_table.main(["-o", str(path), "--runs", str(folder / "runs")]) == 0
    return path


def synthetic_rows(ron=None, coff=None):
    """Rows of every locked corner; ron and coff map a finger count to a value."""
    ron = ron or dict.fromkeys(FINGERS, 700.0)
    coff = coff or dict.fromkeys(FINGERS, 0.65)
    rows = []
    for corner in CORNERS:
        for fingers in FINGERS:
            width = fingers * FINGER_UM
            rows.append(SwitchRow(corner.name, corner.process, corner.temp, corner.res,
                                  corner.cap, fingers, width, ron[fingers] / width,
                                  ron[fingers], coff[fingers] * width, coff[fingers]))
    return rows


# ------------------------------------------------------------------------------
# Second opinions
# ------------------------------------------------------------------------------

@pytest.mark.ngspice
def test_ron_per_um_against_square_law(generated):
    measured = ron_per_um(load_switch_table(generated), "tt_27c")
    estimate = square_law_ron_per_um("sky130A", "tt", FINGER_UM, LENGTH_UM, 1.8)

    # The square law leaves out the card's mobility degradation (ua and ub cut
    # u0 about 2.8 times at VGS = 1.8 V) and the diffusion resistance (0.14/W
    # squares of 461 ohm/sq at each end, about 130 ohm um), which put ngspice
    # near 3.8 times the square law. The band is that ratio times or over 1.4,
    # so a factor of 2 in either figure falls outside it.
    assert 2.7 < measured / estimate < 5.4


@pytest.mark.ngspice
def test_ron_per_um_matches_single_run(generated, tmp_path):
    single = measure_ron_per_um("sky130A", "tt", 27, FINGER_UM, LENGTH_UM, 1.8, run_dir=tmp_path)
    assert ron_per_um(load_switch_table(generated), "tt_27c") == pytest.approx(single, rel=1e-3)


def _tt_switches():
    """Model switches of the tt section, read as the model files set them."""
    folder = model_library("sky130A").parent / "continuous"
    names = {"corner_factor": 1.0}

    # Only the braced term, because the Monte Carlo terms are off outside mc
    parameters = (folder / "parameters_fet_tt.spice").read_text()
    for key in ("sw_nsd_pw_cj", "sw_tox_lv_corner"):
        match = re.search(rf"^\.param\s+{key}\s*=\s*(\{{[^}}]*\}})", parameters, re.MULTILINE)
        names[key] = evaluate_expression(match.group(1), names)

    functions = (folder / "models_global.spice").read_text()
    for key in ("sw_tox_lv_nom", "sw_tox_lv_mc", "sw_tox_lv", "sw_func_tox_lv_ratio",
                "sw_func_nsd_pw_cj"):
        match = re.search(rf"^\+\s*{key}\s*=\s*(\S+)", functions, re.MULTILINE)
        names[key] = evaluate_expression(match.group(1), names)
    return names


def hand_coff_per_um():
    """Junction and overlap capacitance per micron in fF/um, from the tt card at zero bias."""
    name, card = model_bin("sky130A", FINGER_UM, LENGTH_UM)
    names = _tt_switches()
    value = {key: evaluate_expression(card[key], names)
             for key in ("cjs", "cjsws", "cjswgs", "cgdo", "cf", "dwc")}
    assert card["permod"] == "1" and card["capmod"] == "2", name

    # Drawn drain of one finger, in metres
    width = FINGER_UM * 1e-6
    area = width * switch_table.DIFFUSION_AREA_UM2_PER_UM * 1e-6
    perimeter = width + switch_table.DIFFUSION_EDGE_UM * 1e-6
    edge = width - 2 * value["dwc"]

    # permod 1 counts the gate edge in pd, so the field sidewall is pd less it
    junction = value["cjs"] * area + value["cjsws"] * (perimeter - edge) + value["cjswgs"] * edge
    overlap = (value["cgdo"] + value["cf"]) * edge
    return junction / width * 1e9, overlap / width * 1e9


def test_hand_coff_terms():
    junction, overlap = hand_coff_per_um()
    assert junction == pytest.approx(0.4634, rel=1e-3)
    assert overlap == pytest.approx(0.2463, rel=1e-3)


@pytest.mark.ngspice
def test_coff_per_um_against_hand_calculation(generated):
    junction, overlap = hand_coff_per_um()
    table = load_switch_table(generated)

    # The 29 kohm gate resistor is larger than the gate's own reactance at
    # 2.45 GHz at every finger count, so the gate partly follows the drain. The
    # overlap then counts between half (gate held only by the equal source
    # overlap) and whole (gate grounded); the depletion charge to the body
    # holds the gate as well, which places ngspice between the two. The band
    # widens those bounds by 10% for the intrinsic drain charge and the 3 K from
    # the card's tnom, and a factor of 2 falls outside it.
    lowest, highest = 0.9 * (junction + overlap / 2), 1.1 * (junction + overlap)
    for fingers in FINGERS:
        assert lowest < coff_per_um(table, "tt_27c", fingers) < highest
    assert 2 * lowest > highest


# ------------------------------------------------------------------------------
# Committed table
# ------------------------------------------------------------------------------

def test_hot_fast_corner_has_highest_ron_and_cold_fast_lowest():
    table = load_switch_table(TABLE)
    products = {corner.name: ron_per_um(table, corner.name) for corner in CORNERS}
    assert max(products, key=products.get) == "ff_85c"
    assert min(products, key=products.get) == "ff_m40c"


@pytest.mark.ngspice
def test_committed_table_is_current(generated):
    assert generated.read_text() == TABLE.read_text()


def test_committed_table_names_its_generator():
    assert TABLE.read_text().splitlines()[0].startswith("# Generated by python -m fleck.attenuator.switch_table")


def test_gate_resistor_is_the_design_one():
    gate = load_record(RECORD)["gate"]
    assert (gate["device"], gate["length_um"]) == (switch_table.GATE_DEVICE, switch_table.GATE_LENGTH_UM)


# ------------------------------------------------------------------------------
# Deck and measurement
# ------------------------------------------------------------------------------

def test_deck_draws_the_extracted_diffusion():
    deck = switch_table.deck("sky130A", CORNERS[0])
    for device in ("XMON", "XMFWD", "XMREV"):
        line = next(line for line in deck.splitlines() if line.startswith(device))
        assert "W=5 L=0.15 nf=1 ad=0.825 as=0.825 pd=5.33 ps=5.33 m={fingers}" in line
    assert deck.count("models_fet.spice") == 1
    assert ".temp 27" in deck and "VGON  gon 0 {vdd}" in deck


def test_kit_not_on_machine_fails(tmp_path):
    with pytest.raises(KitError, match="nokit"):
        measure_switch_table(tmp_path, kit="nokit")


class FakeSessions:
    """Stands in for CornerSessions with figures from a function of corner and count."""

    def __init__(self, figures):
        self.figures = figures

    def __call__(self, decks, run_root, workers=None):
        self.names = list(decks)
        return self

    def command(self, lines, expect=()):
        fingers = int(lines[0].split("=")[1])
        return {name: self.figures(name, fingers) for name in self.names}

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        pass


def _figures(ron_ohm_um=lambda fingers: 700.0, forward=2e-6, reverse=1e-6):
    def figures(name, fingers):
        return {"ron_ohm": ron_ohm_um(fingers) / (fingers * FINGER_UM),
                "forward_im": forward * fingers, "reverse_im": reverse * fingers}
    return figures


def test_coff_is_the_mean_of_both_modes(monkeypatch, tmp_path):
    for forward, reverse in ((2e-6, 1e-6), (1e-6, 2e-6)):
        monkeypatch.setattr(switch_table, "CornerSessions",
                            FakeSessions(_figures(forward=forward, reverse=reverse)))
        rows = measure_switch_table(tmp_path, corners=CORNERS[:1])
        mean = 1.5e-6 / (2 * math.pi * switch_table.FREQUENCY_HZ) * 1e15 / FINGER_UM
        assert [row.coff_ff_per_um for row in rows] == pytest.approx([mean] * len(FINGERS))
        assert [row.ron_ohm_um for row in rows] == pytest.approx([700.0] * len(FINGERS))


@pytest.mark.parametrize("forward, reverse", [(-2e-6, 1e-6), (0.0, 0.0)])
def test_coff_not_positive_fails(monkeypatch, tmp_path, forward, reverse):
    monkeypatch.setattr(switch_table, "CornerSessions",
                        FakeSessions(_figures(forward=forward, reverse=reverse)))
    with pytest.raises(SimulationError, match="Coff"):
        measure_switch_table(tmp_path, corners=CORNERS[:1])


@pytest.mark.parametrize("spread, fails", [(1.0099, False), (1.0101, True)])
def test_ron_moving_with_finger_count_fails(monkeypatch, tmp_path, spread, fails):
    def ron(fingers):
        return 700.0 * (spread if fingers == FINGERS[-1] else 1.0)
    monkeypatch.setattr(switch_table, "CornerSessions", FakeSessions(_figures(ron)))
    if fails:
        with pytest.raises(SimulationError, match="moves with the finger count"):
            measure_switch_table(tmp_path, corners=CORNERS[:1])
    else:
        assert len(measure_switch_table(tmp_path, corners=CORNERS[:1])) == len(FINGERS)


@pytest.mark.ngspice
def test_alterparam_that_does_not_take_fails(monkeypatch, tmp_path):
    steady = switch_table.commands
    monkeypatch.setattr(switch_table, "commands", lambda fingers: steady(fingers)[1:])
    with pytest.raises(SimulationError, match="moves with the finger count"):
        measure_switch_table(tmp_path, corners=CORNERS[:1])


def test_generator_without_ngspice_fails_and_keeps_old_table(monkeypatch, tmp_path):
    path = tmp_path / "table.csv"
    path.write_text("kept\n")
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    assert switch_table.main(["-o", str(path), "--runs", str(tmp_path / "runs")]) == 2
    assert path.read_text() == "kept\n"


# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

def _write(tmp_path, text):
    path = tmp_path / "table.csv"
    path.write_text(text)
    return path


def test_round_trip(tmp_path):
    rows = synthetic_rows()
    assert load_switch_table(_write(tmp_path, dumps(rows))) == rows


def test_committed_table_loads():
    table = load_switch_table(TABLE)
    assert len(table) == len(CORNERS) * len(FINGERS)
    assert tuple(TABLE.read_text().splitlines()[1].split(",")) == COLUMNS


def test_missing_table_fails(tmp_path):
    with pytest.raises(DesignError, match="not found"):
        load_switch_table(tmp_path / "none.csv")


def test_empty_table_fails(tmp_path):
    with pytest.raises(DesignError, match="no column line"):
        load_switch_table(_write(tmp_path, switch_table.TITLE))


@pytest.mark.parametrize("old, new, message", [
    ("763.82,", "763.8x,", "ron_ohm_um = '763.8x' is not a number"),
    ("763.82,", "nan,", "ron_ohm_um = 'nan' is not a number"),
    ("763.82,", "-763.82,", "ron_ohm_um = -763.82 must be positive"),
    ("763.82,", "763.82,0.1,", "12 fields where the column line has 11"),
    ("763.82,", "", "10 fields"),
    ("tt_27c,tt,27,typ,typ,2,", "tt_27c,tt,27,typ,typ,2.5,", "not a count"),
    ("tt_27c,tt,27,typ,typ,2,", ",tt,27,typ,typ,2,", "corner is empty"),
])
def test_garbled_line_fails(tmp_path, old, new, message):
    text = TABLE.read_text()
    assert old in text
    with pytest.raises(DesignError, match=re.escape(message)) as caught:
        load_switch_table(_write(tmp_path, text.replace(old, new, 1)))
    assert "line 3:" in str(caught.value)


@pytest.mark.parametrize("column", COLUMNS)
def test_missing_column_fails(tmp_path, column):
    index = COLUMNS.index(column)
    lines = TABLE.read_text().splitlines()
    kept = [lines[0]] + [",".join(field for i, field in enumerate(line.split(",")) if i != index)
                         for line in lines[1:]]
    with pytest.raises(DesignError, match=f"misses column {column}"):
        load_switch_table(_write(tmp_path, "\n".join(kept) + "\n"))


@pytest.mark.parametrize("corner", [corner.name for corner in CORNERS])
def test_missing_corner_fails(tmp_path, corner):
    lines = [line for line in TABLE.read_text().splitlines() if not line.startswith(corner + ",")]
    with pytest.raises(DesignError, match=f"misses corner {corner}"):
        load_switch_table(_write(tmp_path, "\n".join(lines) + "\n"))


def test_stale_corner_fails(tmp_path):
    text = TABLE.read_text().replace("ff_85c,ff,85,", "ff_85c,ff,80,", 1)
    with pytest.raises(DesignError, match="ff_85c is ff 80 C"):
        load_switch_table(_write(tmp_path, text))


def test_corner_outside_the_locked_list_fails(tmp_path):
    text = TABLE.read_text() + "fs_27c,tt,27,typ,typ,2,10,76.382,763.82,6.5418,0.65418\n"
    with pytest.raises(DesignError, match="fs_27c is not a locked corner"):
        load_switch_table(_write(tmp_path, text))


def test_repeated_row_fails(tmp_path):
    lines = TABLE.read_text().splitlines()
    with pytest.raises(DesignError, match="tt_27c with 2 fingers repeats"):
        load_switch_table(_write(tmp_path, "\n".join(lines + [lines[2]]) + "\n"))


# ------------------------------------------------------------------------------
# Lookups
# ------------------------------------------------------------------------------

WIDENING = {2: 0.70, 8: 0.66, 32: 0.65, 64: 0.64}
RON_BY_COUNT = {2: 710.0, 8: 705.0, 32: 702.0, 64: 701.0}


@pytest.mark.parametrize("order", [1, -1])
def test_lookups_take_the_widest_switch(order):
    table = synthetic_rows(ron=RON_BY_COUNT, coff=WIDENING)[::order]
    assert ron_per_um(table, "ss_85c") == 701.0
    assert coff_per_um(table, "ss_85c") == 0.64

    rising = {fingers: 1.4 - value for fingers, value in WIDENING.items()}
    table = synthetic_rows(ron={f: 1400 - v for f, v in RON_BY_COUNT.items()}, coff=rising)[::order]
    assert ron_per_um(table, "ss_85c") == 699.0
    assert coff_per_um(table, "ss_85c") == pytest.approx(0.76)


def test_coff_at_a_held_count():
    table = synthetic_rows(coff=WIDENING)
    for fingers, value in WIDENING.items():
        assert coff_per_um(table, "tt_27c", fingers) == value


def test_coff_between_counts_follows_inverse_square():
    table = synthetic_rows(coff={2: 1.0, 8: 0.5, 32: 0.4, 64: 0.3})
    weight = (1 / 4 - 1 / 16) / (1 / 4 - 1 / 64)
    assert coff_per_um(table, "tt_27c", 4) == pytest.approx(1.0 - 0.5 * weight)
    assert 0.3 < coff_per_um(table, "tt_27c", 63) < 0.4


@pytest.mark.parametrize("fingers", [FINGERS[0] - 1, FINGERS[-1] + 1, 0, -2])
def test_coff_outside_the_swept_counts_fails(fingers):
    with pytest.raises(DesignError, match=f"not {fingers}"):
        coff_per_um(synthetic_rows(), "tt_27c", fingers)


@pytest.mark.parametrize("fingers", [8.0, "8", True])
def test_coff_count_not_whole_fails(fingers):
    with pytest.raises(DesignError, match="not a whole number"):
        coff_per_um(synthetic_rows(), "tt_27c", fingers)


def test_unknown_corner_lookup_fails():
    table = synthetic_rows()
    with pytest.raises(DesignError, match="no corner sf_27c.*tt_27c"):
        ron_per_um(table, "sf_27c")
    with pytest.raises(DesignError, match="no corner sf_27c"):
        coff_per_um(table, "sf_27c", 8)
