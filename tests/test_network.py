# ==============================================================================
# test_network.py    Detector input L-match and RT search
# ==============================================================================

import math
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest
import skrf
from skrf.media import DefinedGammaZ0

from fleck.detector.network import (Case, Conditions, Parts, SegmentRuns, corner_factors,
                                    design_parts, dumps, input_reflection, load_impedance,
                                    load_network_design, lossless_amplitude, match_q, network_abcd,
                                    network_record, offchip_capacitance, read_attenuator,
                                    read_state_set, reflection, return_loss_table, rfdet_amplitude,
                                    search_rt, series_inductance, shunt_capacitance, significant,
                                    size_network, tolerance_pair, worst_case)
from fleck.errors import BenchError, DesignError, KitError, SizingError
from fleck.relations import cascade, series_abcd, shunt_abcd
from fleck.resistors import segment_resistance
from fleck.spice.corners import Corner
from fleck.touchstone import read_touchstone

ROOT      = Path(__file__).resolve().parents[1]
CASES     = Path(__file__).parent / "cases" / "network"
DESIGN    = CASES / "network.toml"
PI_STATES = CASES / "pi_states"
STATES    = ("00", "01", "10", "11")
CENTRE    = 2.45e9
OMEGA     = 2.0 * math.pi * CENTRE
BAND      = np.arange(2.40e9, 2.50e9 + 1.0, 10e6)
GRID      = np.arange(60.0, 3000.0 + 1.0, 10.0)
LOSSLESS  = dict(inductor_q=math.inf, capacitor_q=math.inf)


def parts(rt, input_ff=0.0, inductor_q=30.0, capacitor_q=100.0):
    input_f = input_ff * 1e-15
    return Parts(series_inductance(rt, CENTRE), offchip_capacitance(rt, CENTRE, input_f),
                 input_f, inductor_q, capacitor_q, CENTRE)


def thru_states(frequencies=BAND):
    s = np.zeros((len(STATES), len(frequencies), 2, 2), dtype=complex)
    s[..., 0, 1] = s[..., 1, 0] = 1.0
    return s


def conditions(attenuator=None, factors=None, tolerance=0.05, input_ff=60.0):
    factors = factors or {"tt_27c": 1.0}
    attenuator = attenuator or {name: thru_states() for name in factors}
    return Conditions(corners=tuple(factors), factors=factors, attenuator=attenuator,
                      frequencies=BAND, z0=50.0, frequency_hz=CENTRE,
                      input_capacitance_f=input_ff * 1e-15, inductor_q=30.0, capacitor_q=100.0,
                      tolerance=tolerance)


def worst(rt, case):
    return float(return_loss_table(rt, case)[0].min())


# ------------------------------------------------------------------------------
# L-match relations
# ------------------------------------------------------------------------------

def test_match_of_one_kilohm_by_hand():
    assert match_q(1000.0) == pytest.approx(math.sqrt(19.0), rel=1e-12)
    assert series_inductance(1000.0, CENTRE) == pytest.approx(14.158e-9, rel=1e-4)
    assert shunt_capacitance(1000.0, CENTRE) == pytest.approx(283.16e-15, rel=1e-4)
    assert offchip_capacitance(1000.0, CENTRE, 60e-15) == pytest.approx(223.16e-15, rel=1e-4)


def test_lossless_match_reflects_nothing_at_centre():
    for rt in (200.0, 600.0, 1000.0):
        lossless = parts(rt, input_ff=60.0, **LOSSLESS)
        assert abs(reflection(load_impedance(lossless, rt, CENTRE))) < 1e-12


def test_lossless_match_reflects_off_centre():
    lossless = parts(1000.0, **LOSSLESS)
    assert abs(reflection(load_impedance(lossless, 1000.0, 2.50e9))) > 0.05


@pytest.mark.parametrize("inductor, capacitor", [(1.0, 1.0), (0.95, 1.05), (1.05, 0.95)])
def test_load_against_abcd_of_the_same_network(inductor, capacitor):
    lossy = parts(600.0, input_ff=60.0)
    inductance, capacitance = lossy.inductance_h * inductor, lossy.capacitance_f * capacitor
    series_r = OMEGA * inductance / 30.0
    capacitor_r = 1.0 / (OMEGA * capacitance * 100.0)
    rt = 700.0

    for frequency in BAND:
        omega = 2.0 * math.pi * frequency
        abcd = cascade(series_abcd(series_r + 1j * omega * inductance),
                       shunt_abcd(1.0 / (capacitor_r + 1.0 / (1j * omega * capacitance))),
                       shunt_abcd(1j * omega * 60e-15),
                       shunt_abcd(1.0 / rt))
        # Port 2 open: Zin = A / C
        expected = abcd[0, 0] / abcd[1, 0]
        ours = load_impedance(lossy, rt, frequency, inductor, capacitor)
        assert abs(ours - expected) <= 1e-9 * abs(expected)


def test_load_against_skrf_of_the_same_network():
    lossy = parts(600.0, input_ff=60.0)
    series_r = OMEGA * lossy.inductance_h / 30.0
    capacitor_r = 1.0 / (OMEGA * lossy.capacitance_f * 100.0)
    media = DefinedGammaZ0(skrf.Frequency.from_f(BAND, unit="hz"), z0=50.0)
    rt = 650.0

    theirs = (media.inductor(lossy.inductance_h) ** media.resistor(series_r)
              ** media.shunt(media.capacitor(lossy.capacitance_f) ** media.resistor(capacitor_r)
                             ** media.short())
              ** media.shunt_capacitor(60e-15)
              ** media.resistor(rt) ** media.short())
    ours = reflection(load_impedance(lossy, rt, BAND))
    assert np.max(np.abs(ours - theirs.s[:, 0, 0])) <= 1e-9


def test_input_reflection_against_skrf_cascade():
    frequencies = np.array([2.40e9, 2.45e9, 2.50e9])
    gamma_load = reflection(load_impedance(parts(600.0, input_ff=60.0), 690.0, frequencies))
    load = skrf.Network(frequency=skrf.Frequency.from_f(frequencies, unit="hz"),
                        s=gamma_load[:, None, None], z0=50.0)
    for code in STATES:
        freq, s, z0 = read_touchstone(PI_STATES / "tt_27c" / f"sparam_{code}.s2p")
        keep = np.isin(freq, frequencies)
        attenuator = skrf.Network(frequency=skrf.Frequency.from_f(freq[keep], unit="hz"),
                                  s=s[keep], z0=z0)
        theirs = (attenuator ** load).s[:, 0, 0]
        ours = input_reflection(s[keep], gamma_load)
        assert np.max(np.abs(ours - theirs)) <= 1e-9, code


@pytest.mark.parametrize("rt", [50.0, 49.9, 0.0, -10.0, math.nan, math.inf])
def test_termination_at_or_below_z0_fails(rt):
    with pytest.raises(SizingError, match="RT"):
        match_q(rt)
    with pytest.raises(SizingError):
        series_inductance(rt, CENTRE)
    with pytest.raises(SizingError):
        shunt_capacitance(rt, CENTRE)


def test_termination_just_above_z0_passes():
    rt = 50.001
    assert match_q(rt) == pytest.approx(math.sqrt(0.001 / 50.0), rel=1e-9)
    assert series_inductance(rt, CENTRE) == pytest.approx(14.526e-12, rel=1e-4)
    lossless = Parts(series_inductance(rt, CENTRE), shunt_capacitance(rt, CENTRE), 0.0,
                     math.inf, math.inf, CENTRE)
    assert abs(reflection(load_impedance(lossless, rt, CENTRE))) < 1e-12


def test_input_capacitance_above_the_shunt_c_fails():
    total = shunt_capacitance(600.0, CENTRE)
    assert offchip_capacitance(600.0, CENTRE, 0.999 * total) > 0
    with pytest.raises(SizingError, match="fF at RFDET"):
        offchip_capacitance(600.0, CENTRE, total)
    with pytest.raises(SizingError, match="negative"):
        offchip_capacitance(600.0, CENTRE, -1e-15)


def test_parts_round_to_three_digits():
    assert significant(14.158e-9) == 14.2e-9
    assert significant(299.49e-15) == 299e-15
    assert significant(299.51e-15) == 300e-15
    with pytest.raises(SizingError):
        significant(0.0)


# ------------------------------------------------------------------------------
# Amplitude at RFDET
# ------------------------------------------------------------------------------

def test_lossless_amplitude_by_hand():
    assert lossless_amplitude(-40.0, 200.0) == pytest.approx(6.32e-3, abs=0.005e-3)
    assert lossless_amplitude(-40.0, 1000.0) == pytest.approx(14.14e-3, abs=0.005e-3)


@pytest.mark.parametrize("rt", [200.0, 1000.0])
def test_lossless_match_delivers_the_whole_power(rt):
    lossless = parts(rt, input_ff=60.0, **LOSSLESS)
    assert rfdet_amplitude(lossless, rt, CENTRE, -40.0) == pytest.approx(
        lossless_amplitude(-40.0, rt), rel=1e-9)


def test_lossy_match_loses_a_fraction_of_a_decibel():
    lossy = parts(600.0, input_ff=60.0)
    ratio = rfdet_amplitude(lossy, 600.0, CENTRE, -40.0) / lossless_amplitude(-40.0, 600.0)
    assert 0.4 < -20.0 * math.log10(ratio) < 0.8


def test_network_abcd_is_reciprocal():
    abcd = network_abcd(parts(600.0, input_ff=60.0), CENTRE)
    assert abs(np.linalg.det(abcd) - 1.0) < 1e-12


# ------------------------------------------------------------------------------
# Design input
# ------------------------------------------------------------------------------

def variant(tmp_path, old, new):
    text = DESIGN.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "variant.toml"
    path.write_text(text.replace(old, new))
    return path


def test_design_case_loads():
    design = load_network_design(DESIGN)
    assert design["rt"]["width_um"] == 2.85
    assert design["detector"]["input_capacitance_ff"] == 60.0


@pytest.mark.parametrize("old, new, message", [
    ("start_ohm  = 60.0", "start_ohm  = 50.0", "must exceed network.z0_ohm"),
    ("stop_ohm   = 3000.0", "stop_ohm   = 60.0", "must exceed search.start_ohm"),
    ("step_ohm   = 10.0", "step_ohm   = 11.0", "does not divide the grid"),
    ("band_step_mhz  = 10.0", "band_step_mhz  = 30.0", "does not divide the band"),
    ("frequency_ghz  = 2.45", "frequency_ghz  = 2.55", "must lie in the band"),
    ("estimate_ohm = 800.0", "estimate_ohm = 5000.0", "must lie in the grid"),
    ("tolerance      = 0.05", "tolerance      = 1.5", "tolerance"),
    ("tolerance      = 0.05", 'tolerance      = "5%"', "must be of type float"),
    ("width_um     = 2.85", "width_um     = 3.0", "kit width"),
    ("input_capacitance_ff = 60.0", "input_capacitance_ff = -1.0", "must not be negative"),
    ("inductor_q     = 30.0\n", "", "missing key network.inductor_q"),
    ("[detector]", "[detectr]", "unknown table"),
    ("count        = 1", "count        = 1\nspare        = 1", "unknown key rt.spare"),
    ("z0_ohm         = 50.0", "z0_ohm         = ", "not valid TOML"),
])
def test_garbled_design_input_fails(tmp_path, old, new, message):
    with pytest.raises(DesignError, match=message):
        load_network_design(variant(tmp_path, old, new))


def test_missing_design_input_fails(tmp_path):
    with pytest.raises(DesignError, match="not found"):
        load_network_design(tmp_path / "absent.toml")


def test_kit_not_on_this_machine_fails(tmp_path):
    with pytest.raises(KitError, match="nokit"):
        load_network_design(variant(tmp_path, 'kit  = "sky130A"', 'kit  = "nokit"'))


# ------------------------------------------------------------------------------
# Touchstone sets
# ------------------------------------------------------------------------------

def copy_states(tmp_path, corner="tt_27c"):
    folder = tmp_path / "sparam" / corner
    shutil.copytree(PI_STATES / "tt_27c", folder)
    return folder


def test_state_set_interpolates_between_points():
    states = read_state_set(PI_STATES / "tt_27c", BAND, 50.0)
    assert states.shape == (4, len(BAND), 2, 2)
    freq, s, _ = read_touchstone(PI_STATES / "tt_27c" / "sparam_01.s2p")
    at_point = int(np.argmin(np.abs(BAND - 2.45e9)))
    assert states[1, at_point] == pytest.approx(s[np.argmin(np.abs(freq - 2.45e9))], abs=1e-12)
    halfway = int(np.argmin(np.abs(BAND - 2.42e9)))
    lower, upper = s[np.argmin(np.abs(freq - 2.40e9))], s[np.argmin(np.abs(freq - 2.45e9))]
    assert states[1, halfway] == pytest.approx(0.6 * lower + 0.4 * upper, abs=1e-12)


def test_missing_touchstone_root_or_corner_fails(tmp_path):
    with pytest.raises(BenchError, match="root not found"):
        read_attenuator(tmp_path / "absent", ("tt_27c",), BAND, 50.0)
    copy_states(tmp_path)
    with pytest.raises(BenchError, match="ss_85c: Touchstone folder not found"):
        read_attenuator(tmp_path / "sparam", ("tt_27c", "ss_85c"), BAND, 50.0)


def test_missing_state_fails(tmp_path):
    folder = copy_states(tmp_path)
    (folder / "sparam_10.s2p").unlink()
    with pytest.raises(BenchError, match="sparam_10.s2p: Touchstone file not found"):
        read_state_set(folder, BAND, 50.0)


@pytest.mark.parametrize("old, new, message", [
    ("# Hz S RI R 50", "# Hz S RI R 75", "reference impedance 75 ohm"),
    ("# Hz S RI R 50", "# GHz S MA R 50", "option line"),
    (" 2.450000e+09 ", " 2.450000e+O9 ", "not a number"),
    (" 2.450000e+09 ", " 2.400000e+09 ", "do not rise"),
])
def test_garbled_touchstone_fails(tmp_path, old, new, message):
    folder = copy_states(tmp_path)
    path = folder / "sparam_00.s2p"
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))
    with pytest.raises(BenchError, match=message):
        read_state_set(folder, BAND, 50.0)


def test_touchstone_short_of_the_band_fails(tmp_path):
    folder = copy_states(tmp_path)
    path = folder / "sparam_00.s2p"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(line for line in lines if not line.startswith((" 2.55", " 2.60"))) + "\n")
    read_state_set(folder, np.arange(2.40e9, 2.50e9 + 1.0, 10e6), 50.0)
    with pytest.raises(BenchError, match="does not cover the band"):
        read_state_set(folder, np.arange(2.40e9, 2.55e9 + 1.0, 10e6), 50.0)


def test_touchstone_with_two_band_points_fails(tmp_path):
    folder = copy_states(tmp_path)
    path = folder / "sparam_11.s2p"
    path.write_text("\n".join(line for line in path.read_text().splitlines()
                              if not line.startswith(" 2.450000e+09")) + "\n")
    with pytest.raises(BenchError, match="2 points in the band"):
        read_state_set(folder, BAND, 50.0)


# ------------------------------------------------------------------------------
# Worst-case picks
# ------------------------------------------------------------------------------

def case(value, corner="tt_27c", inductor=0, capacitor=0, state="00"):
    return Case(value, corner, state, CENTRE, inductor, capacitor)


def test_worst_case_picks_least_in_either_order():
    low, high = case(9.8, "ss_85c"), case(10.3, "ff_m40c")
    assert worst_case([low, high]) is low
    assert worst_case([high, low]) is low


def test_worst_case_tie_keeps_the_first():
    first, second = case(10.0, "tt_27c"), case(10.0, "ss_85c")
    assert worst_case([first, second]) is first
    assert worst_case([second, first]) is second


def test_worst_case_of_nothing_or_nan_fails():
    with pytest.raises(SizingError, match="no cases"):
        worst_case([])
    with pytest.raises(SizingError, match="not finite"):
        worst_case([case(10.0), case(math.nan)])


def test_tolerance_pair_in_either_order():
    cases = [case(12.0, inductor=1, capacitor=1), case(10.5, inductor=-1, capacitor=-1),
             case(11.0, inductor=1, capacitor=-1), case(9.0), case(11.5, inductor=-1, capacitor=1)]
    for order in (cases, cases[::-1]):
        first, second = tolerance_pair(order)
        assert (first.return_loss_db, second.return_loss_db) == (10.5, 11.0)
        assert first.tolerance(0.05) == "L -5%, C -5%"
        assert second.tolerance(0.05) == "L +5%, C -5%"


def test_tolerance_pair_takes_each_case_at_its_worst():
    cases = [case(12.0, inductor=1), case(10.2, inductor=1, state="11"),
             case(10.1, capacitor=-1), case(13.0, capacitor=-1)]
    first, second = tolerance_pair(cases)
    assert (first.return_loss_db, second.return_loss_db) == (10.1, 10.2)
    assert first.tolerance(0.05) == "L nominal, C -5%"


def test_tolerance_pair_needs_two_cases():
    with pytest.raises(SizingError, match="fewer than two"):
        tolerance_pair([case(9.0), case(10.0, inductor=1)])


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

def test_return_loss_falls_as_rt_rises_on_a_thru():
    setup = conditions()
    values = [worst(rt, setup) for rt in (200.0, 400.0, 800.0, 1600.0)]
    assert values == sorted(values, reverse=True)


def test_search_stops_at_the_ten_decibel_limit():
    setup = conditions()
    result = search_rt(GRID, setup, 10.0)
    assert worst(result.rt_ohm, setup) >= 10.0
    assert worst(result.rt_ohm + 10.0, setup) < 10.0
    assert result.worst_db == worst(result.rt_ohm, setup)


def test_search_limit_just_past_a_grid_point():
    setup = conditions()
    at_600 = worst(600.0, setup)
    assert search_rt(GRID, setup, at_600).rt_ohm == 600.0
    assert search_rt(GRID, setup, at_600 + 1e-9).rt_ohm == 590.0


def test_search_uses_the_corner_values_of_rt():
    typical = search_rt(GRID, conditions(), 10.0).rt_ohm
    spread = search_rt(GRID, conditions(factors={"tt_27c": 1.0, "ss_85c": 1.16}), 10.0).rt_ohm
    assert spread < typical


def test_search_through_attenuator_states():
    states = read_state_set(PI_STATES / "tt_27c", BAND, 50.0)
    through = search_rt(GRID, conditions(attenuator={"tt_27c": states}), 10.0).rt_ohm
    alone = search_rt(GRID, conditions(), 10.0).rt_ohm
    assert through < alone


def test_search_without_a_passing_rt_fails():
    with pytest.raises(SizingError, match=r"no RT from 60 to 3000 ohm.*best is .* at RT = 60 ohm"):
        search_rt(GRID, conditions(), 40.0)


def test_search_passing_at_the_grid_top_fails():
    with pytest.raises(SizingError, match="top of the search grid"):
        search_rt(np.arange(60.0, 300.0 + 1.0, 10.0), conditions(), 10.0)


def test_table_holds_every_case():
    table, sized = return_loss_table(600.0, conditions(factors={"tt_27c": 1.0, "ss_85c": 1.16}))
    assert table.shape == (2, 3, 3, 4, len(BAND))
    assert sized == design_parts(600.0, conditions())


def test_corner_factors_need_the_reference():
    assert corner_factors({"tt_27c": 500.0, "ss_85c": 580.0}) == {"tt_27c": 1.0, "ss_85c": 1.16}
    with pytest.raises(SizingError, match="reference corner tt_27c"):
        corner_factors({"ss_85c": 580.0})


# ------------------------------------------------------------------------------
# RT corners and sizing against ngspice
# ------------------------------------------------------------------------------

TWO_CORNERS = (Corner("tt_27c", "tt", 1.8, 27.0),
               Corner("ss_85c", "ss", 1.8, 85.0, "high", "high"))


@pytest.mark.ngspice
def test_segment_runs_hold_the_segment_model(tmp_path):
    with SegmentRuns("sky130A", TWO_CORNERS, "sky130_fd_pr__res_high_po_2p85", 4.0, tmp_path) as runs:
        first = runs.values(4.0)
        longer = runs.values(8.0)
    assert first["tt_27c"] == pytest.approx(segment_resistance(2.85, 4.0), rel=0.01)
    assert longer["tt_27c"] == pytest.approx(segment_resistance(2.85, 8.0), rel=0.01)
    assert 1.12 < first["ss_85c"] / first["tt_27c"] < 1.20


@pytest.mark.ngspice
def test_sizing_of_two_corners(tmp_path):
    root = tmp_path / "sparam"
    for corner in TWO_CORNERS:
        shutil.copytree(PI_STATES / "tt_27c", root / corner.name)
    design = load_network_design(DESIGN)
    sized = size_network(design, root, tmp_path / "runs", corners=TWO_CORNERS)

    rt = sized["result"].rt_ohm
    setup = sized["conditions"]
    assert worst(rt, setup) >= 10.0 > worst(rt + 10.0, setup)
    assert sized["passes"][-1] == (rt, rt)
    assert sized["worst"].return_loss_db == pytest.approx(sized["result"].worst_db, abs=1e-12)

    record = network_record(design, sized, root)
    text = dumps(record, DESIGN)
    assert text.splitlines()[3].startswith("# Generated by fleck.detector.network size from")
    loaded = tomllib.loads(text)
    assert loaded["rt"]["value_ohm"] == rt
    assert set(loaded["rt"]["corner_factor"]) == {"tt_27c", "ss_85c"}
    assert loaded["tolerance_cases"]["first"]["return_loss_db"] == pytest.approx(
        loaded["worst"]["return_loss_db"], abs=1e-5)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def run_size(*args):
    return subprocess.run([sys.executable, "-m", "fleck.detector.network", "size", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


def test_command_line_with_garbled_design_fails(tmp_path):
    garbled = variant(tmp_path, "step_ohm   = 10.0", "step_ohm   = 11.0")
    result = run_size(garbled, "--touchstone", PI_STATES, "-o", tmp_path / "record.toml",
                      "--runs", tmp_path / "runs")
    assert result.returncode == 2
    assert "does not divide the grid" in result.stderr
    assert not (tmp_path / "record.toml").exists()


def test_command_line_with_missing_touchstone_fails(tmp_path):
    result = run_size(DESIGN, "--touchstone", tmp_path / "absent", "-o", tmp_path / "record.toml",
                      "--runs", tmp_path / "runs")
    assert result.returncode == 2
    assert "Touchstone root not found" in result.stderr
    assert not (tmp_path / "record.toml").exists()
