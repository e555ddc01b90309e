# ==============================================================================
# test_agreement.py    Closed form, scikit-rf and ngspice on ideal elements
# ==============================================================================

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest
import skrf
from skrf.circuit import Circuit
from skrf.media import DefinedGammaZ0

from fleck.attenuator.pi import series_resistance, shunt_leg_resistance
from fleck.errors import DesignError, SimulationError
from fleck.record import load_record
from fleck.relations import abcd_to_s, cascade, parallel, pi_abcd
from fleck.spice.ngspice import run_deck

RECORD       = Path(__file__).resolve().parent.parent / "designs" / "pi_stage.record.toml"
LIMIT_DB     = 0.05
Z0_OHM       = 50.0
FREQUENCY_HZ = 2.45e9
STEP_DB      = 4.0
OPEN_OHM     = 1e12
CODES        = ("00", "01", "10", "11")
VALUE_SETS   = ("record", "closed-form")
SOURCES      = ("closed form", "scikit-rf", "ngspice")


@dataclass(frozen=True)
class StageValues:
    rs_ohm:   float
    rp_ohm:   float
    ron1_ohm: float
    ron2_ohm: float


def attenuating(code):
    """Stage 1 (at RFIN) and stage 2 of code B1B0."""
    return code[1] == "1", code[0] == "1"


def decibels(value):
    return float(20.0 * np.log10(np.abs(value)))


# ------------------------------------------------------------------------------
# Lumped values
# ------------------------------------------------------------------------------

def record_values():
    # The record holds Ron1 and Ron2 at tt 27 C, so the switch table is not read
    record = load_record(RECORD)
    switch = record["switch"]
    if not switch["ron_corner"].startswith("tt 27 C"):
        raise DesignError(f"{RECORD}: switch Ron is for {switch['ron_corner']}, not tt 27 C")
    return StageValues(record["rs"]["total_ohm"], record["rp"]["total_ohm"],
                       switch["series_ron_ohm"], switch["shunt_ron_ohm"])


def closed_form_values():
    return StageValues(series_resistance(STEP_DB, Z0_OHM), shunt_leg_resistance(STEP_DB, Z0_OHM),
                       4.8, 10.0)


def stage_values(value_set):
    return record_values() if value_set == "record" else closed_form_values()


# ------------------------------------------------------------------------------
# Closed form
# ------------------------------------------------------------------------------

def closed_form_stage(values, attenuates, open_ohm):
    series_switch = open_ohm if attenuates else values.ron1_ohm
    shunt_switch = values.ron2_ohm if attenuates else open_ohm
    leg = values.rp_ohm + shunt_switch
    return pi_abcd(parallel(values.rs_ohm, series_switch), leg, leg)


def closed_form(values, code, open_ohm=math.inf):
    first, second = attenuating(code)
    s = abcd_to_s(cascade(closed_form_stage(values, first, open_ohm),
                          closed_form_stage(values, second, open_ohm)), Z0_OHM)
    return decibels(s[1, 0]), decibels(s[0, 0])


# ------------------------------------------------------------------------------
# scikit-rf
# ------------------------------------------------------------------------------

def skrf_stage(media, values, attenuates):
    frequency = media.frequency
    port_in = Circuit.Port(frequency, "port_in", z0=Z0_OHM)
    port_out = Circuit.Port(frequency, "port_out", z0=Z0_OHM)
    series = media.resistor(values.rs_ohm, name="rs")

    # Open switches are left out
    if attenuates:
        leg_in = media.resistor(values.rp_ohm, name="rp_in")
        leg_out = media.resistor(values.rp_ohm, name="rp_out")
        switch_in = media.resistor(values.ron2_ohm, name="m2_in")
        switch_out = media.resistor(values.ron2_ohm, name="m2_out")
        ground = Circuit.Ground(frequency, "ground", z0=Z0_OHM)
        connections = [[(port_in, 0), (series, 0), (leg_in, 0)],
                       [(port_out, 0), (series, 1), (leg_out, 0)],
                       [(leg_in, 1), (switch_in, 0)],
                       [(leg_out, 1), (switch_out, 0)],
                       [(switch_in, 1), (switch_out, 1), (ground, 0)]]
    else:
        switch = media.resistor(values.ron1_ohm, name="m1")
        connections = [[(port_in, 0), (series, 0), (switch, 0)],
                       [(port_out, 0), (series, 1), (switch, 1)]]
    return Circuit(connections).network


def skrf_block(values, code):
    frequency = skrf.Frequency(FREQUENCY_HZ, FREQUENCY_HZ, 1, unit="Hz")
    media = DefinedGammaZ0(frequency, z0=Z0_OHM)
    first, second = attenuating(code)
    block = skrf_stage(media, values, first) ** skrf_stage(media, values, second)
    return float(block.s_db[0, 1, 0]), float(block.s_db[0, 0, 0])


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------
# An open switch is a resistor of OPEN_OHM, set by alter between the sp runs.

def ngspice_deck(values):
    lines = ["* Ideal two-stage attenuator in four states",
             f"V1 in  0 dc 0 ac 1 portnum 1 z0 {Z0_OHM:g}",
             f"V2 out 0 dc 0 ac 1 portnum 2 z0 {Z0_OHM:g}"]
    for stage, (left, right) in enumerate((("in", "mid"), ("mid", "out")), 1):
        lines += [f"RS{stage}   {left} {right} {values.rs_ohm:.9g}",
                  f"RM1{stage}  {left} {right} {OPEN_OHM:g}",
                  f"RPI{stage}  {left} legi{stage} {values.rp_ohm:.9g}",
                  f"RM2I{stage} legi{stage} 0 {OPEN_OHM:g}",
                  f"RPO{stage}  {right} lego{stage} {values.rp_ohm:.9g}",
                  f"RM2O{stage} lego{stage} 0 {OPEN_OHM:g}"]

    lines.append(".control")
    for code in CODES:
        for stage, attenuates in enumerate(attenuating(code), 1):
            series_switch = OPEN_OHM if attenuates else values.ron1_ohm
            shunt_switch = values.ron2_ohm if attenuates else OPEN_OHM
            lines += [f"alter RM1{stage} {series_switch:.9g}",
                      f"alter RM2I{stage} {shunt_switch:.9g}",
                      f"alter RM2O{stage} {shunt_switch:.9g}"]
        lines += [f"sp lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}",
                  "let s21_db = db(S_2_1)",
                  "let s11_db = db(S_1_1)",
                  f'echo "s21_db_{code} = $&s21_db"',
                  f'echo "s11_db_{code} = $&s11_db"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def ngspice_states(deck_text, run_dir):
    names = [f"{quantity}_db_{code}" for code in CODES for quantity in ("s21", "s11")]
    figures = run_deck(deck_text, run_dir, expect=names)
    return {code: (figures[f"s21_db_{code}"], figures[f"s11_db_{code}"]) for code in CODES}


# ------------------------------------------------------------------------------
# Comparer
# ------------------------------------------------------------------------------

def check_agreement(named_db, label):
    """Greatest difference among the named dB values, at most LIMIT_DB."""
    listed = ", ".join(f"{name} {value:.4f}" for name, value in named_db.items())
    values = list(named_db.values())
    if len(values) < 2 or not all(math.isfinite(value) for value in values):
        raise AssertionError(f"{label}: cannot compare {listed}")
    spread = max(values) - min(values)
    if spread > LIMIT_DB:
        raise AssertionError(f"{label}: values {spread:.4f} dB apart, limit {LIMIT_DB} dB "
                             f"({listed})")
    return spread


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_comparer_fails_just_past_limit(order):
    with pytest.raises(AssertionError, match="apart"):
        check_agreement(dict(zip(order, (-8.0, -8.051))), "case")


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_comparer_passes_just_inside_limit(order):
    assert check_agreement(dict(zip(order, (-8.0, -8.049))), "case") == pytest.approx(0.049)


@pytest.mark.parametrize("bad", [math.nan, -math.inf])
def test_comparer_fails_on_value_that_is_not_finite(bad):
    with pytest.raises(AssertionError, match="cannot compare"):
        check_agreement({"a": -8.0, "b": bad}, "case")


@pytest.mark.parametrize("old, new, message", [
    ('echo "s11_db_11 = $&s11_db"', "", "did not print s11_db_11"),
    ("db(S_2_1)", "db(S_2_9)", "ngspice reported"),
    ('echo "s21_db_00 = $&s21_db"', 'echo "s21_db_00 = $&s21_db dB"', "does not parse"),
])
def test_missing_or_garbled_ngspice_output_fails(tmp_path, old, new, message):
    deck_text = ngspice_deck(closed_form_values())
    assert old in deck_text
    with pytest.raises(SimulationError, match=message):
        ngspice_states(deck_text.replace(old, new), tmp_path)


# ------------------------------------------------------------------------------
# Agreement
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def results(tmp_path_factory):
    """S21 and S11 in dB by value set, state and source, one ngspice run per value set."""
    table = {}
    for value_set in VALUE_SETS:
        values = stage_values(value_set)
        run_dir = tmp_path_factory.mktemp(f"agreement_{value_set}")
        spice = ngspice_states(ngspice_deck(values), run_dir)
        table[value_set] = {code: dict(zip(SOURCES, (closed_form(values, code),
                                                     skrf_block(values, code),
                                                     spice[code])))
                            for code in CODES}
    return table


@pytest.mark.parametrize("code", CODES)
@pytest.mark.parametrize("value_set", VALUE_SETS)
def test_three_sources_agree(results, value_set, code):
    by_source = results[value_set][code]
    quantities = {quantity: {source: pair[index] for source, pair in by_source.items()}
                  for index, quantity in enumerate(("S21", "S11"))}
    for quantity, named_db in quantities.items():
        print(f"\n{value_set:<11} {code}  {quantity} dB  " +
              "  ".join(f"{source} {value:9.4f}" for source, value in named_db.items()), end="")

    for quantity, named_db in quantities.items():
        check_agreement(named_db, f"{value_set} {code} {quantity}")


def test_through_state_is_about_eight_db_above_both_attenuating(results):
    for source in SOURCES:
        step = results["closed-form"]["00"][source][0] - results["closed-form"]["11"][source][0]
        assert 7.0 < step < 9.0, f"{source}: 00 is {step:.3f} dB above 11"


# A resistor of OPEN_OHM in place of an open shifts the closed form by far
# less than the limit, which holds the ngspice deck to the same open.
@pytest.mark.parametrize("code", CODES)
def test_open_resistor_does_not_move_result(code):
    values = closed_form_values()
    shift = max(abs(resistor - open_) for resistor, open_ in
                zip(closed_form(values, code, OPEN_OHM), closed_form(values, code)))
    print(f"\n{code}  shift with {OPEN_OHM:g} ohm for open  {shift:.3e} dB", end="")
    assert shift < 1e-6
