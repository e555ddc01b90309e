# ==============================================================================
# test_gmid.py    gm/ID tables and their lookups
# ==============================================================================

import math
import re
import threading
import time
from dataclasses import replace

import pytest

from fleck.detector import gmid
from fleck.detector.gmid import (COLUMNS, DEVICES, FOLDER, GmidRow, GmidTable, LENGTHS_UM,
                                 best_gm_id, cgg_at, density_at_vgs, density_for_gm_id, dumps,
                                 gm_id_at, load_gmid_table, measure_gmid_tables, read_sweep,
                                 table_name)
from fleck.errors import DesignError, KitError, SimulationError
from fleck.spice.corners import corner_by_name, header, locked_corners
from fleck.spice.ngspice import run_deck

CORNERS = locked_corners()
NFET    = FOLDER / table_name("nfet")
PFET    = FOLDER / table_name("pfet")
DEVICE  = DEVICES["nfet"]

# Synthetic curve: densities a decade apart, gm/ID rising to a peak and falling
VGS_V    = (0.0, 0.1, 0.2, 0.3, 0.4, 0.5)
DENSITY  = (1e-12, 1e-11, 1e-10, 1e-9, 1e-8, 1e-7)
GM_ID    = (28.0, 30.0, 29.0, 24.0, 15.0, 6.0)
LENGTHS  = (0.5, 1.0)


def synthetic_rows(gm_id=GM_ID, lengths=LENGTHS, corners=CORNERS):
    """Rows held to the five digits that the writer keeps."""
    rows = []
    for corner in corners:
        for length in lengths:
            for vgs, density, value in zip(VGS_V, DENSITY, gm_id):
                figures = (density, density * value, density / 100, 1e-15, value, value * 100,
                           density * value / (2 * math.pi * 1e-15))
                rows.append(GmidRow(corner.name, length, vgs,
                                    *(float(f"{figure:.5g}") for figure in figures)))
    return rows


def synthetic_table(gm_id=GM_ID, order=1):
    return GmidTable(DEVICE, tuple(synthetic_rows(gm_id)[::order]))


def _write(tmp_path, text, name="table.csv"):
    path = tmp_path / name
    path.write_text(text)
    return path


# ------------------------------------------------------------------------------
# Second opinion
# ------------------------------------------------------------------------------
# An .op of a 2 um by 1 um nfet near 10 nA, the detector's branch current, read
# per um against the committed table: the current at the same VGS, and gm as
# the table's gm/ID times the measured current. The gate sits between two rows
# of the sweep, so the interpolation is part of the compare.

CHECK_WIDTH_UM  = 2.0
CHECK_LENGTH_UM = 1.0
CHECK_VGS_V     = 0.415
CHECK_STEP_V    = 1e-3


def _check_deck(corner):
    inner = f"@m.xm.m{DEVICE}[gm]"
    return f"""* Second opinion on the nfet gm/ID table
{header("sky130A", corner)}
VG g 0 {CHECK_VGS_V:g}
VD d 0 {corner.vdd / 2:g}
XM d g 0 0 {DEVICE} W={CHECK_WIDTH_UM:g} L={CHECK_LENGTH_UM:g}

.control
op
let drain_a = -i(VD)
let gm_s = {inner}
echo "drain_a = $&drain_a"
echo "gm_s = $&gm_s"
alter VG dc = {CHECK_VGS_V + CHECK_STEP_V:g}
op
let above_a = -i(VD)
echo "above_a = $&above_a"
alter VG dc = {CHECK_VGS_V - CHECK_STEP_V:g}
op
let below_a = -i(VD)
echo "below_a = $&below_a"
.endc
.end
"""


@pytest.mark.ngspice
def test_table_agrees_with_an_op_point(tmp_path):
    corner = corner_by_name(CORNERS, "tt_27c")
    figures = run_deck(_check_deck(corner), tmp_path,
                       expect=("drain_a", "gm_s", "above_a", "below_a"))
    density = figures["drain_a"] / CHECK_WIDTH_UM
    gm = figures["gm_s"] / CHECK_WIDTH_UM
    difference = (figures["above_a"] - figures["below_a"]) / (2 * CHECK_STEP_V) / CHECK_WIDTH_UM

    table = load_gmid_table(NFET)
    assert 1e-9 < density < 1e-8
    assert difference == pytest.approx(gm, rel=0.01)
    assert density_at_vgs(table, "tt_27c", CHECK_LENGTH_UM, CHECK_VGS_V) == \
        pytest.approx(density, rel=0.02)
    assert gm_id_at(table, "tt_27c", CHECK_LENGTH_UM, density) * density == \
        pytest.approx(gm, rel=0.02)


# ------------------------------------------------------------------------------
# Committed tables
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def generated(tmp_path_factory):
    """Both tables as the generator writes them now, from its command line."""
    folder = tmp_path_factory.mktemp("gmid")
    assert gmid.main(["-o", str(folder), "--runs", str(folder / "runs")]) == 0
    return folder


@pytest.mark.ngspice
@pytest.mark.parametrize("key", list(DEVICES))
def test_committed_table_is_current(generated, key):
    assert (generated / table_name(key)).read_text() == (FOLDER / table_name(key)).read_text()


@pytest.mark.parametrize("path, key", [(NFET, "nfet"), (PFET, "pfet")])
def test_committed_table_loads(path, key):
    table = load_gmid_table(path)
    assert table.device == DEVICES[key]
    assert len(table.rows) == len(CORNERS) * len(LENGTHS_UM) * 181
    assert tuple(path.read_text().splitlines()[3].split(",")) == COLUMNS
    assert path.read_text().startswith("# Generated by python -m fleck.detector.gmid")


def test_committed_tables_are_not_swapped():
    nfet, pfet = load_gmid_table(NFET), load_gmid_table(PFET)
    assert density_at_vgs(nfet, "tt_27c", 1.0, 0.6) > 10 * density_at_vgs(pfet, "tt_27c", 1.0, 0.6)


# ------------------------------------------------------------------------------
# Deck and sweep reader
# ------------------------------------------------------------------------------

def test_deck_sweeps_every_device_and_length_once():
    deck = gmid.deck("sky130A", CORNERS[0])
    for key, device in DEVICES.items():
        lines = [line for line in deck.splitlines()
                 if line.startswith("X") and f" {device} " in line]
        assert [line.split()[-1] for line in lines] == [f"L={length:g}" for length in LENGTHS_UM]
        assert all("W=1 " in line for line in lines)
    assert deck.count("models_fet.spice") == 1
    assert "VDN dn 0 0.9" in deck and "VDP dp 0 -0.9" in deck and "EGP gp 0 g 0 -1" in deck
    assert "dc VG 0 1.8 0.01" in deck and ".temp 27" in deck


def test_kit_not_on_machine_fails(tmp_path):
    with pytest.raises(KitError, match="nokit"):
        measure_gmid_tables(tmp_path, kit="nokit")


def _sweep_text(corner, change=None, points=None):
    """A sweep file as ngspice writes it, each quantity a fixed multiple of a decade."""
    names = gmid.vectors()
    count = gmid.steps(corner) + 1 if points is None else points
    lines = [" ".join(["v-sweep"] + names)]
    for number in range(count):
        values = [number * gmid.VGS_STEP_V]
        for name in names:
            quantity = name[name.index("[") + 1:-1]
            scale = {"id": 1.0, "gm": 25.0, "gds": 0.1, "cgg": 1e-3}.get(quantity, 1e-4)
            values.append(scale * 1e-12 * 10 ** (number / 30))
        if change:
            change(number, names, values)
        lines.append(" ".join(f"{value:.12e}" for value in values))
    return "\n".join(lines) + "\n"


def test_sweep_reads_per_um_and_sums_the_overlaps(tmp_path):
    corner = CORNERS[0]
    rows = read_sweep(_write(tmp_path, _sweep_text(corner)), corner)
    assert set(rows) == set(DEVICES)
    assert len(rows["pfet"]) == len(LENGTHS_UM) * 181
    first = rows["nfet"][0]
    cgg = 1e-15 + 3e-16
    assert (first.corner, first.length_um, first.vgs_v) == ("tt_27c", 0.15, 0.0)
    assert first.gm_id == pytest.approx(25.0)
    assert first.gm_gds == pytest.approx(250.0)
    assert first.cgg_f_per_um == pytest.approx(cgg)
    assert first.ft_hz == pytest.approx(25e-12 / (2 * math.pi * cgg))
    assert rows["nfet"][-1].vgs_v == 1.8


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(SimulationError, match="wrote no sweep"):
        read_sweep(tmp_path / "none.txt", CORNERS[0])


def test_sweep_missing_a_vector_fails(tmp_path):
    text = _sweep_text(CORNERS[0]).replace("@m.xp3.msky130_fd_pr__pfet_01v8[gds]", "v(x)", 1)
    with pytest.raises(SimulationError, match=re.escape("misses @m.xp3")):
        read_sweep(_write(tmp_path, text), CORNERS[0])


@pytest.mark.parametrize("points", [180, 182])
def test_sweep_of_wrong_length_fails(tmp_path, points):
    with pytest.raises(SimulationError, match=f"{points} sweep points where 181"):
        read_sweep(_write(tmp_path, _sweep_text(CORNERS[0], points=points)), CORNERS[0])


def test_sweep_off_the_grid_fails(tmp_path):
    def shift(number, names, values):
        if number == 40:
            values[0] += 2e-6
    with pytest.raises(SimulationError, match="sweep at 0.400002 V, not 0.400 V"):
        read_sweep(_write(tmp_path, _sweep_text(CORNERS[0], shift)), CORNERS[0])


@pytest.mark.parametrize("quantity, value", [("gm", 0.0), ("id", -1e-12), ("gds", 0.0)])
def test_sweep_value_not_positive_fails(tmp_path, quantity, value):
    target = f"@m.xn2.msky130_fd_pr__nfet_01v8[{quantity}]"

    def spoil(number, names, values):
        if number == 7:
            values[names.index(target) + 1] = value
    with pytest.raises(SimulationError, match="L = 0.5 um at tt_27c, VGS = 0.070 V"):
        read_sweep(_write(tmp_path, _sweep_text(CORNERS[0], spoil)), CORNERS[0])


def test_sweep_value_not_a_number_fails(tmp_path):
    text = _sweep_text(CORNERS[0]).splitlines()
    text[3] = text[3].replace("e-", "x-", 1)
    with pytest.raises(SimulationError, match="line 4: a value does not parse"):
        read_sweep(_write(tmp_path, "\n".join(text) + "\n"), CORNERS[0])


def test_at_most_two_ngspice_processes_run_at_once(monkeypatch, tmp_path):
    running, peak, lock = [0], [0], threading.Lock()

    def measure(deck, run_dir, corner):
        with lock:
            running[0] += 1
            peak[0] = max(peak[0], running[0])
        time.sleep(0.05)
        with lock:
            running[0] -= 1
        return {key: [row for row in synthetic_rows(corners=[corner], lengths=(1.0,))]
                for key in DEVICES}

    monkeypatch.setattr(gmid, "_measure_corner", measure)
    tables = measure_gmid_tables(tmp_path)
    assert peak[0] == 2
    assert [row.corner for row in tables["nfet"][::len(VGS_V)]] == [c.name for c in CORNERS]


def test_one_failed_corner_fails_the_build(monkeypatch, tmp_path):
    def measure(deck, run_dir, corner):
        if corner.name == "ss_85c":
            raise SimulationError("ngspice stopped")
        return {key: [] for key in DEVICES}

    monkeypatch.setattr(gmid, "_measure_corner", measure)
    with pytest.raises(SimulationError, match="ngspice stopped"):
        measure_gmid_tables(tmp_path)


def test_generator_without_ngspice_fails_and_keeps_old_tables(monkeypatch, tmp_path):
    kept = _write(tmp_path, "kept\n", table_name("nfet"))
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    assert gmid.main(["-o", str(tmp_path), "--runs", str(tmp_path / "runs")]) == 2
    assert kept.read_text() == "kept\n"
    assert not (tmp_path / table_name("pfet")).exists()


# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

def _text(rows=None):
    return dumps("nfet", synthetic_rows() if rows is None else rows, 0.9)


def test_round_trip(tmp_path):
    rows = synthetic_rows()
    assert load_gmid_table(_write(tmp_path, _text(rows))) == GmidTable(DEVICE, tuple(rows))


def test_missing_table_fails(tmp_path):
    with pytest.raises(DesignError, match="gm/ID table not found"):
        load_gmid_table(tmp_path / "none.csv")


def test_table_without_device_line_fails(tmp_path):
    text = _text().replace(f"# device {DEVICE}\n", "")
    with pytest.raises(DesignError, match="names no device"):
        load_gmid_table(_write(tmp_path, text))


def test_table_of_unknown_device_fails(tmp_path):
    text = _text().replace(f"# device {DEVICE}", "# device sky130_fd_pr__nfet_03v3_nvt")
    with pytest.raises(DesignError, match="names no device"):
        load_gmid_table(_write(tmp_path, text))


def test_empty_table_fails(tmp_path):
    with pytest.raises(DesignError, match="no column line"):
        load_gmid_table(_write(tmp_path, gmid.title("nfet", 0.9)))


FIRST_ROW = "tt_27c,0.5,0.000,1e-12,2.8e-11,1e-14,1e-15,28,2800,4456.3"


@pytest.mark.parametrize("new, message", [
    ("tt_27c,0.5,0.000,1e-1x,2.8e-11,1e-14,1e-15,28,2800,4456.3",
     "id_a_per_um = '1e-1x' is not a number"),
    ("tt_27c,0.5,0.000,1e-12,nan,1e-14,1e-15,28,2800,4456.3",
     "gm_s_per_um = 'nan' is not a number"),
    ("tt_27c,0.5,0.000,1e-12,2.8e-11,-1e-14,1e-15,28,2800,4456.3",
     "gds_s_per_um = -1e-14 must be positive"),
    ("tt_27c,0.5,0.000,1e-12,2.8e-11,1e-14,0,28,2800,4456.3", "cgg_f_per_um = 0 must be positive"),
    ("tt_27c,0,0.000,1e-12,2.8e-11,1e-14,1e-15,28,2800,4456.3", "length_um = 0 must be positive"),
    ("tt_27c,0.5,,1e-12,2.8e-11,1e-14,1e-15,28,2800,4456.3", "vgs_v = '' is not a number"),
    ("tt_27c,0.5,0.000,1e-12,2.8e-11,1e-14,1e-15,28,2800", "9 fields where the column line has 10"),
    ("tt_27c,0.5,0.000,1e-12,2.8e-11,1e-14,1e-15,28,2800,4456.3,1", "11 fields"),
    (",0.5,0.000,1e-12,2.8e-11,1e-14,1e-15,28,2800,4456.3", "corner is empty"),
])
def test_garbled_row_fails(tmp_path, new, message):
    text = _text()
    assert text.splitlines()[4] == FIRST_ROW
    with pytest.raises(DesignError, match=re.escape(message)) as caught:
        load_gmid_table(_write(tmp_path, text.replace(FIRST_ROW, new, 1)))
    assert "line 5:" in str(caught.value)


@pytest.mark.parametrize("column", COLUMNS)
def test_missing_column_fails(tmp_path, column):
    index = COLUMNS.index(column)
    lines = _text().splitlines()
    kept = lines[:3] + [",".join(field for i, field in enumerate(line.split(",")) if i != index)
                        for line in lines[3:]]
    with pytest.raises(DesignError, match=f"misses column {column}"):
        load_gmid_table(_write(tmp_path, "\n".join(kept) + "\n"))


@pytest.mark.parametrize("corner", [corner.name for corner in CORNERS])
def test_missing_corner_fails(tmp_path, corner):
    lines = [line for line in _text().splitlines() if not line.startswith(corner + ",")]
    with pytest.raises(DesignError, match=f"misses corner {corner}"):
        load_gmid_table(_write(tmp_path, "\n".join(lines) + "\n"))


def test_corner_outside_the_locked_list_fails(tmp_path):
    text = _text() + FIRST_ROW.replace("tt_27c", "sf_27c") + "\n"
    with pytest.raises(DesignError, match="sf_27c is not a locked corner"):
        load_gmid_table(_write(tmp_path, text))


def test_length_missing_at_one_corner_fails(tmp_path):
    lines = [line for line in _text().splitlines() if not line.startswith("ff_85c,1,")]
    with pytest.raises(DesignError, match="ff_85c holds 0 rows at L = 1 um"):
        load_gmid_table(_write(tmp_path, "\n".join(lines) + "\n"))


def test_repeated_row_fails(tmp_path):
    text = _text() + FIRST_ROW + "\n"
    with pytest.raises(DesignError, match="tt_27c at L = 0.5 um and VGS = 0.000 V repeats"):
        load_gmid_table(_write(tmp_path, text))


def test_density_that_does_not_rise_fails(tmp_path):
    rows = synthetic_rows()
    rows[2] = replace(rows[2], id_a_per_um=1e-11)
    with pytest.raises(DesignError, match="line 7: current density does not rise with VGS at "
                                          "corner tt_27c, L = 0.5 um"):
        load_gmid_table(_write(tmp_path, _text(rows)))


# ------------------------------------------------------------------------------
# Lookups
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_gm_id_at_rows_and_between(order):
    table = synthetic_table(order=order)
    for density, value in zip(DENSITY, GM_ID):
        assert gm_id_at(table, "tt_27c", 1.0, density) == pytest.approx(value)
    assert gm_id_at(table, "tt_27c", 1.0, 10 ** -7.5) == pytest.approx((15.0 + 6.0) / 2)
    assert gm_id_at(table, "tt_27c", 1.0, 10 ** -8.9) == pytest.approx(24.0 - 0.1 * 9.0)


def test_cgg_at_follows_the_same_interpolation():
    rows = [replace(row, cgg_f_per_um=row.gm_id * 1e-16) for row in synthetic_rows()]
    table = GmidTable(DEVICE, tuple(rows[::-1]))
    assert cgg_at(table, "tt_27c", 1.0, 10 ** -8.9) == pytest.approx(23.1e-16)
    with pytest.raises(DesignError, match="holds 1e-12 to 1e-07 A/um"):
        cgg_at(table, "tt_27c", 1.0, 1e-7 * (1 + 1e-6))


@pytest.mark.parametrize("density, inside", [
    (DENSITY[0] * (1 + 1e-9), True), (DENSITY[0] * (1 - 1e-6), False),
    (DENSITY[-1] * (1 - 1e-9), True), (DENSITY[-1] * (1 + 1e-6), False),
])
def test_gm_id_at_the_ends_of_the_range(density, inside):
    table = synthetic_table()
    if inside:
        assert GM_ID[-1] - 1e-6 < gm_id_at(table, "tt_27c", 1.0, density) < GM_ID[0] + 1e-6
    else:
        with pytest.raises(DesignError, match="holds 1e-12 to 1e-07 A/um"):
            gm_id_at(table, "tt_27c", 1.0, density)


@pytest.mark.parametrize("density", [0.0, -1e-9, math.nan, math.inf, "1e-9", True])
def test_gm_id_at_a_density_not_positive_fails(density):
    with pytest.raises(DesignError, match="current density .* is not a positive number"):
        gm_id_at(synthetic_table(), "tt_27c", 1.0, density)


@pytest.mark.parametrize("order", [1, -1])
def test_density_for_gm_id_picks_the_greatest(order):
    # 29.5 is met on the way up to the peak at 0.1 V and again past it
    table = synthetic_table(order=order)
    assert density_for_gm_id(table, "tt_27c", 1.0, 29.5) == pytest.approx(10 ** -10.5)
    assert density_for_gm_id(table, "tt_27c", 1.0, 26.5) == pytest.approx(10 ** -9.5)

    # A curve that dips and rises again meets 20 three times
    dipping = synthetic_table(gm_id=(30.0, 18.0, 22.0, 25.0, 19.0, 6.0), order=order)
    assert density_for_gm_id(dipping, "tt_27c", 1.0, 20.0) == pytest.approx(10 ** (-9 + 5 / 6))
    rising = synthetic_table(gm_id=(30.0, 18.0, 22.0, 19.0, 15.0, 21.0), order=order)
    assert density_for_gm_id(rising, "tt_27c", 1.0, 20.0) == pytest.approx(10 ** (-8 + 5 / 6))


@pytest.mark.parametrize("target, inside", [
    (30.0 * (1 - 1e-9), True), (30.0 * (1 + 1e-6), False),
    (6.0 * (1 + 1e-9), True), (6.0 * (1 - 1e-6), False),
])
def test_density_for_gm_id_at_the_ends_of_the_range(target, inside):
    table = synthetic_table()
    if inside:
        assert 1e-12 <= density_for_gm_id(table, "tt_27c", 1.0, target) <= 1e-7
    else:
        with pytest.raises(DesignError, match="reaches gm/ID 6 to 30 1/V"):
            density_for_gm_id(table, "tt_27c", 1.0, target)


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("gm_id, best", [((28.0, 30.0, 29.0, 24.0, 15.0, 6.0), 30.0),
                                         ((31.0, 30.0, 29.5, 24.0, 15.0, 6.0), 31.0),
                                         ((20.0, 21.0, 19.0, 22.0, 15.0, 6.0), 22.0)])
def test_best_gm_id_is_the_greatest(gm_id, best, order):
    assert best_gm_id(synthetic_table(gm_id, order), "tt_27c", 1.0) == best


@pytest.mark.parametrize("order", [1, -1])
def test_density_at_vgs(order):
    table = synthetic_table(order=order)
    assert density_at_vgs(table, "tt_27c", 0.5, 0.25) == pytest.approx(10 ** -9.5)
    assert density_at_vgs(table, "tt_27c", 0.5, 0.0) == pytest.approx(1e-12)
    assert density_at_vgs(table, "tt_27c", 0.5, 0.5) == pytest.approx(1e-7)
    for vgs in (-1e-9, 0.5 + 1e-9):
        with pytest.raises(DesignError, match="holds VGS 0 to 0.5 V"):
            density_at_vgs(table, "tt_27c", 0.5, vgs)


def test_unknown_corner_lookup_fails():
    table = synthetic_table()
    for lookup, value in ((gm_id_at, 1e-9), (density_for_gm_id, 20.0), (density_at_vgs, 0.2)):
        with pytest.raises(DesignError, match="no corner sf_27c; it holds tt_27c"):
            lookup(table, "sf_27c", 1.0, value)
    with pytest.raises(DesignError, match="no corner sf_27c"):
        best_gm_id(table, "sf_27c", 1.0)


@pytest.mark.parametrize("length", [0.75, 0.15, 1.0001])
def test_unknown_length_lookup_fails(length):
    table = synthetic_table()
    with pytest.raises(DesignError, match=f"no length {length:g} um at tt_27c; it holds 0.5, 1 um"):
        gm_id_at(table, "tt_27c", length, 1e-9)
    with pytest.raises(DesignError, match="lengths are not interpolated"):
        best_gm_id(table, "tt_27c", length)
