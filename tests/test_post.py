# ==============================================================================
# test_post.py    Figures of the sparam and supply benches
# ==============================================================================

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

from fleck.errors import BenchError
from fleck.relations import abcd_to_s, cascade, pi_abcd, shunt_abcd
from fleck.spice.ngspice import run_deck
from fleck.spice.post import (compression_bench, compression_point, fundamental, phase_spread_deg,
                              port_impedance, read_waves, skrf_delta_db, sparam_bench,
                              sparam_figures, supply_figures)
from fleck.touchstone import read_touchstone

ROOT    = Path(__file__).resolve().parents[1]
CASE    = Path(__file__).parent / "cases" / "sparam" / "step_attenuator.spice"
STATES  = ("00", "01", "10", "11")
BAND    = 2.45e9
FREQ    = np.arange(1, 61) * 50e6
FIGURES = {"step_error_db", "insertion_loss_db", "return_loss_db", "output_return_loss_db",
           "phase_spread_deg", "skrf_delta_db"}


# ------------------------------------------------------------------------------
# Synthetic networks
# ------------------------------------------------------------------------------

def two_port(loss_db, s11_db, s22_db, phase_deg, freq=FREQ):
    """Reciprocal two-port whose S21 phase is linear in frequency."""
    s = np.zeros((len(freq), 2, 2), dtype=complex)
    s21 = 10.0 ** (-loss_db / 20.0) * np.exp(1j * np.radians(phase_deg * freq / BAND))
    s[:, 1, 0] = s[:, 0, 1] = s21
    s[:, 0, 0] = 10.0 ** (s11_db / 20.0)
    s[:, 1, 1] = 10.0 ** (s22_db / 20.0)
    return freq, s


def networks(**changes):
    """Four states at 1/5/5/9 dB loss, with some values changed."""
    values = {
        "loss_db":   {"00": 1.0, "01": 5.0, "10": 5.0, "11": 9.0},
        "s11_db":    dict.fromkeys(STATES, -20.0),
        "s22_db":    dict.fromkeys(STATES, -20.0),
        "phase_deg": dict.fromkeys(STATES, -10.0),
    }
    for name, change in changes.items():
        values[name].update(change)
    return {code: two_port(*(values[name][code] for name in values)) for code in STATES}


def figure(name, **changes):
    return sparam_figures(networks(**changes), BAND)[0][name]


def tee_impedance(freq=FREQ):
    """Z of a resistive tee, 20 and 30 ohm arms on a 100 ohm leg."""
    z = np.array([[120.0, 100.0], [100.0, 130.0]], dtype=complex)
    return np.broadcast_to(z, (len(freq), 2, 2)).copy()


# ------------------------------------------------------------------------------
# Figure arithmetic
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, changes, value", [
    ("step_error_db",         {"loss_db": {"11": 9.51}},   0.51),
    ("step_error_db",         {"loss_db": {"11": 9.49}},   0.49),
    ("step_error_db",         {"loss_db": {"01": 5.51}},   0.51),
    ("step_error_db",         {"loss_db": {"01": 5.49}},   0.49),
    ("step_error_db",         {"loss_db": {"10": 4.49}},   0.51),
    ("insertion_loss_db",     {"loss_db": {"00": 3.01}},   3.01),
    ("insertion_loss_db",     {"loss_db": {"00": 2.99}},   2.99),
    ("insertion_loss_db",     {"loss_db": {"00": 2.01}},   2.01),
    ("insertion_loss_db",     {"loss_db": {"00": 1.99}},   1.99),
    ("return_loss_db",        {"s11_db": {"10": -9.99}},   9.99),
    ("return_loss_db",        {"s11_db": {"10": -10.01}},  10.01),
    ("output_return_loss_db", {"s22_db": {"01": -9.99}},   9.99),
    ("output_return_loss_db", {"s22_db": {"01": -10.01}},  10.01),
    ("phase_spread_deg",      {"phase_deg": {"11": -1.99}}, 8.01),
    ("phase_spread_deg",      {"phase_deg": {"11": -2.01}}, 7.99),
])
def test_figure_at_its_limit(name, changes, value):
    assert figure(name, **changes) == pytest.approx(value, abs=1e-9)


@pytest.mark.parametrize("delta_db, code, row, column", [
    (0.051, "10", 1, 0),
    (0.049, "10", 1, 0),
    (0.051, "01", 0, 0),
    (0.049, "01", 0, 0),
])
def test_skrf_delta_at_its_limit(delta_db, code, row, column):
    impedances = {state: (FREQ, tee_impedance()) for state in STATES}
    ours = {state: (FREQ, skrf.network.z2s(tee_impedance(), 50.0)) for state in STATES}
    ours[code][1][:, row, column] *= 10.0 ** (delta_db / 20.0)

    assert skrf_delta_db(ours, impedances, 50.0, BAND) == pytest.approx(delta_db, abs=1e-9)


# ------------------------------------------------------------------------------
# Worst of the states, both orders
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, changes, value", [
    ("step_error_db",         {"loss_db": {"01": 5.6, "10": 5.3}},             0.6),
    ("step_error_db",         {"loss_db": {"01": 5.3, "10": 5.7}},             0.7),
    ("return_loss_db",        {"s11_db": {"00": -11.0, "11": -14.0}},          11.0),
    ("return_loss_db",        {"s11_db": {"00": -14.0, "11": -12.0}},          12.0),
    ("output_return_loss_db", {"s22_db": {"00": -11.0, "11": -14.0}},          11.0),
    ("output_return_loss_db", {"s22_db": {"00": -14.0, "11": -12.0}},          12.0),
    ("phase_spread_deg",      {"phase_deg": {"00": -4.0, "11": -11.0}},        7.0),
    ("phase_spread_deg",      {"phase_deg": {"00": -11.0, "11": -4.0}},        7.0),
    ("phase_spread_deg",      {"phase_deg": {"00": -12.0, "10": -6.0}},        6.0),
])
def test_worst_state_in_either_order(name, changes, value):
    assert figure(name, **changes) == pytest.approx(value, abs=1e-9)


def test_phase_spread_across_the_wrap():
    # The 10 and 11 states lie past -180 deg and read +179 and +177 deg
    phases = {"00": -177.0, "01": -179.5, "10": -181.0, "11": -183.0}
    figures, detail = sparam_figures(networks(phase_deg=phases), BAND)

    assert figures["phase_spread_deg"] == pytest.approx(6.0, abs=1e-9)
    assert detail["phase_deg"]["11"] == pytest.approx(177.0, abs=1e-9)


@pytest.mark.parametrize("phases, value", [
    ({"00": 175.0, "01": -178.0},                         7.0),
    ({"00": -178.0, "01": 175.0},                         7.0),
    ({"00": 10.0, "01": 12.5, "10": 7.0, "11": 9.0},      5.5),
    ({"00": 12.5, "01": 10.0, "10": 9.0, "11": 7.0},      5.5),
    ({"00": 179.0, "01": -179.0, "10": 178.0, "11": 0.0}, 179.0),
    ({"00": 0.0, "01": 180.0},                            180.0),
])
def test_phase_spread_is_the_largest_wrapped_difference(phases, value):
    assert phase_spread_deg(phases) == pytest.approx(value, abs=1e-9)


def test_phase_spread_needs_no_sweep_below_the_band():
    freq = np.array([2.40e9, 2.45e9, 2.50e9])
    states = {code: two_port(1.0 + 4.0 * code.count("1"), -20.0, -20.0, phase, freq)
              for code, phase in zip(STATES, (-170.0, -176.0, 178.0, 172.0))}
    assert sparam_figures(states, BAND)[0]["phase_spread_deg"] == pytest.approx(18.0, abs=1e-9)


@pytest.mark.parametrize("phases, message", [
    ({"00": -10.0},                     "at least two states"),
    ({"00": -10.0, "01": float("nan")}, "not finite"),
    ({"00": -10.0, "01": float("inf")}, "not finite"),
])
def test_missing_or_garbled_phase_fails(phases, message):
    with pytest.raises(BenchError, match=message):
        phase_spread_deg(phases)


@pytest.mark.parametrize("currents, value", [
    ({"00": 3.0, "01": 100.01, "10": 5.0, "11": 4.0}, 100.01),
    ({"00": 3.0, "01": 99.99, "10": 5.0, "11": 4.0},  99.99),
    ({"00": 60.0, "01": 2.0, "10": 5.0, "11": 40.0},  60.0),
    ({"00": 40.0, "01": 2.0, "10": 5.0, "11": 60.0},  60.0),
])
def test_supply_largest_current(currents, value):
    log = "\n".join(["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
                    + [f"idd_{code}_na = {current}" for code, current in currents.items()])

    assert supply_figures(log)[0]["idd_max_na"] == pytest.approx(value, abs=1e-9)


# ------------------------------------------------------------------------------
# Sign and sense
# ------------------------------------------------------------------------------

def test_four_db_more_loss_is_no_step_error():
    assert figure("step_error_db") == pytest.approx(0.0, abs=1e-9)


def test_touchstone_column_order(tmp_path):
    path = tmp_path / "order.s2p"
    path.write_text("# Hz S RI R 50\n2.45e9 0.1 0.0 0.5 0.0 0.2 0.0 0.3 0.0\n")
    _, s, z0 = read_touchstone(path)

    assert z0 == 50.0
    assert np.allclose(s[0], [[0.1, 0.2], [0.5, 0.3]], rtol=0, atol=0)


def test_port_impedance_takes_current_into_the_network():
    z = tee_impedance()
    runs = []
    for port in (0, 1):
        # 1 V behind 50 ohm on the driven port, 50 ohm on the other
        drive = np.zeros((len(FREQ), 2), dtype=complex)
        drive[:, port] = 1.0
        into = np.linalg.solve(z + 50.0 * np.eye(2), drive[..., None])[..., 0]
        volts = (z @ into[..., None])[..., 0]
        runs.append(np.concatenate([volts, -into], axis=1))

    assert np.allclose(port_impedance(*runs), z, rtol=1e-12, atol=0)


@pytest.fixture
def run_folder(tmp_path, sparam_run):
    folder = tmp_path / "tt_27c"
    shutil.copytree(sparam_run, folder)
    return folder


def case_values():
    """Element values of the .param lines of the sparam case."""
    values = {}
    for line in CASE.read_text().splitlines():
        match = re.fullmatch(r"\.param\s+(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def case_networks(freq):
    """S matrices of the four states of the sparam case, from the ABCD
    matrices of its two sections and the capacitor between them."""
    value = case_values()
    omega = 2 * np.pi * freq

    def section(k, attenuating):
        bypass = value["goff"] if attenuating else 1.0 / value["rbypass"]
        shunt = 1.0 / value["rshunt"] if attenuating else value["goff"]
        series = 1.0 / (bypass + 1.0 / value[f"rs{k}"] + 1j * omega * value[f"cs{k}"])
        leg = 1.0 / shunt + value[f"rp{k}"]
        return pi_abcd(series, leg, leg)

    joint = shunt_abcd(1j * omega * value["cmid"])
    return {code: (freq, abcd_to_s(cascade(section(0, code[1] == "1"), joint,
                                           section(1, code[0] == "1"))))
            for code in STATES}


def test_case_run_agrees_with_its_abcd(run_folder):
    """The bench and the post script against the case's element values,
    within the seven digits of the Touchstone files."""
    figures, detail = sparam_bench(run_folder, BAND)
    expected, expected_detail = sparam_figures(case_networks(FREQ), BAND)

    for code in STATES:
        freq, s, _ = read_touchstone(run_folder / f"sparam_{code}.s2p")
        assert np.allclose(freq, FREQ, rtol=0, atol=1.0), code
        assert np.allclose(s, case_networks(freq)[code][1], rtol=0, atol=2e-6), code
        assert detail["loss_db"][code] == pytest.approx(expected_detail["loss_db"][code], abs=1e-4)
        assert detail["phase_deg"][code] == pytest.approx(expected_detail["phase_deg"][code],
                                                          abs=1e-3)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=1e-4), name


def test_case_states_differ():
    """Each state of the case has its own loss, step error and phase, so that
    a file of one state read as another changes the figures."""
    _, detail = sparam_figures(case_networks(FREQ), BAND)
    for name in ("loss_db", "phase_deg", "s11_db"):
        values = sorted(detail[name].values())
        assert min(np.diff(values)) > 0.05, (name, detail[name])
    errors = sorted(detail["step_error_db"].values())
    assert min(np.diff(errors)) > 0.05, detail["step_error_db"]


def test_case_run_agrees_with_skrf(run_folder):
    assert sparam_bench(run_folder, BAND)[0]["skrf_delta_db"] < 1e-3


def test_reversed_currents_are_caught(run_folder):
    for run in ("p1", "p2"):
        path = run_folder / f"ports_01_{run}.txt"
        data = np.loadtxt(path)
        data[:, [7, 8, 10, 11]] *= -1.0
        np.savetxt(path, data, fmt="%.10e")

    assert sparam_bench(run_folder, BAND)[0]["skrf_delta_db"] > 1.0


# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------

def rewrite(path, change):
    path.write_text("\n".join(change(path.read_text().splitlines())) + "\n")


def first_row(lines):
    return next(k for k, line in enumerate(lines) if line.strip()[:1].isdigit())


def garble_number(lines):
    k = first_row(lines)
    fields = lines[k].split()
    fields[3] = fields[3].replace("e", "x")
    return lines[:k] + [" ".join(fields)] + lines[k + 1:]


def eight_fields(lines):
    k = first_row(lines)
    return lines[:k] + [" ".join(lines[k].split()[:8])] + lines[k + 1:]


def swap_rows(lines):
    k = first_row(lines)
    return lines[:k] + [lines[k + 1], lines[k]] + lines[k + 2:]


TOUCHSTONE_FAULTS = {
    "garbled_number": garble_number,
    "eight_fields":   eight_fields,
    "no_option":      lambda lines: [line for line in lines if not line.startswith("#")],
    "ma_format":      lambda lines: [line.replace("# Hz S RI", "# Hz S MA") for line in lines],
    "db_format":      lambda lines: [line.replace("# Hz S RI", "# Hz S DB") for line in lines],
    "falling_freq":   swap_rows,
}


@pytest.mark.parametrize("fault", TOUCHSTONE_FAULTS)
def test_garbled_touchstone_fails(run_folder, fault):
    path = run_folder / "sparam_10.s2p"
    before = path.read_text()
    rewrite(path, TOUCHSTONE_FAULTS[fault])
    assert path.read_text() != before

    with pytest.raises(BenchError):
        sparam_bench(run_folder, BAND)


@pytest.mark.parametrize("name", ["sparam_10.s2p", "ports_01_p2.txt"])
def test_missing_file_fails(run_folder, name):
    (run_folder / name).unlink()

    with pytest.raises(BenchError):
        sparam_bench(run_folder, BAND)


def test_garbled_ports_file_fails(run_folder):
    rewrite(run_folder / "ports_11_p1.txt",
            lambda lines: [lines[0].replace(lines[0].split()[4], "abc", 1)] + lines[1:])

    with pytest.raises(BenchError):
        sparam_bench(run_folder, BAND)


def test_sweep_without_band_point_fails():
    states = networks()
    states["01"] = two_port(5.0, -20.0, -20.0, -10.0, freq=FREQ + 10e6)

    with pytest.raises(BenchError):
        sparam_figures(states, BAND)


def test_missing_state_fails():
    states = networks()
    del states["10"]

    with pytest.raises(BenchError):
        sparam_figures(states, BAND)


@pytest.mark.parametrize("lines", [
    ["idd_00_na = 1.5", "idd_01_na = 2.5", "idd_11_na = 3.5"],
    ["idd_00_na = 1.5", "idd_01_na = nan", "idd_10_na = 2.5", "idd_11_na = 3.5"],
    ["idd_00_na = 1.5", "idd_01_na = abc", "idd_10_na = 2.5", "idd_11_na = 3.5"],
    ["idd_00_na = 1.5", "idd_01_na = 2.5", "idd_10_na = 2.5", "idd_11_na = 3.5", "idd_11_na = 3.5"],
], ids=["missing_state", "nan", "not_a_number", "printed_twice"])
def test_bad_supply_log_fails(lines):
    with pytest.raises(BenchError):
        supply_figures("\n".join(lines))


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def post(*args):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    return subprocess.run([sys.executable, "-m", "fleck.spice.post", *args], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=120)


def test_command_prints_six_figures(run_folder):
    result = post("sparam", "--dir", str(run_folder))
    printed = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    expected = sparam_bench(run_folder, BAND)[0]

    assert result.returncode == 0, result.stderr
    assert set(printed) == FIGURES
    for name, value in printed.items():
        assert float(value) == pytest.approx(expected[name], rel=1e-5, abs=1e-9)


def test_command_fails_on_missing_file(run_folder):
    (run_folder / "ports_11_p1.txt").unlink()
    result = post("sparam", "--dir", str(run_folder))

    assert result.returncode != 0
    assert "error" in result.stderr
    assert not re.search(r"^\w+ = ", result.stdout, re.MULTILINE)


def test_command_fails_without_folder():
    result = post("sparam")

    assert result.returncode != 0
    assert "error" in result.stderr


# ------------------------------------------------------------------------------
# Compression
# ------------------------------------------------------------------------------

F0      = 2.45e9
BENCHES = Path(__file__).resolve().parent.parent / "benches"


def sine(amplitude, cycles=20, per_cycle=32, frequency=F0):
    time = np.arange(cycles * per_cycle + 1) / (per_cycle * frequency)
    return time, amplitude * np.sin(2 * np.pi * frequency * time + 0.3)


def write_waves(path, time, source, output):
    path.write_text("".join(f" {t:.9e} {s:.9e} {t:.9e} {o:.9e}\n"
                            for t, s, o in zip(time, source, output)))


def test_fundamental_of_a_sine():
    time, wave = sine(0.7)
    assert fundamental(time, wave, F0, 10) == pytest.approx(0.7, rel=1e-6)


@pytest.mark.parametrize("change, message", [
    (lambda t: t * np.where(np.arange(len(t)) == 5, 1.001, 1.0), "not uniform"),
    (lambda t: t * 1.01, "whole fraction"),
])
def test_bad_time_grid_fails(tmp_path, change, message):
    time, wave = sine(0.5)
    path = tmp_path / "compression_00.txt"
    write_waves(path, change(time), wave, wave)
    with pytest.raises(BenchError, match=message):
        t, s, _ = read_waves(path)
        fundamental(t, s, F0, 10)


def test_too_few_cycles_fail():
    time, wave = sine(0.5, cycles=5)
    with pytest.raises(BenchError, match="fewer than 10 cycles"):
        fundamental(time, wave, F0, 10)


@pytest.mark.parametrize("drop, reached", [(1.01, True), (0.99, False)])
def test_compression_just_past_and_inside_1_db(drop, reached):
    points = [(-10.0, -1.2), (0.0, -1.2), (10.0, -1.2 - drop)]
    p1db, found = compression_point(points)
    assert found is reached
    if reached:
        assert p1db == pytest.approx(10.0 - 10.0 * 0.01 / drop)
    else:
        assert p1db == 10.0


@pytest.mark.parametrize("points, p1db", [
    # 1 dB reached between +4 and +7 dBm, two thirds of the way
    ([(-10.0, -1.2), (0.0, -1.2), (4.0, -1.5), (7.0, -2.55), (10.0, -3.0)], 6.0),
    # a wide step and then a 1 dB step, low and high in the sweep
    ([(-10.0, -1.2), (0.0, -1.7), (1.0, -2.7)],                             0.5),
    ([(-10.0, -1.2), (9.0, -1.7), (10.0, -2.7)],                            9.5),
])
def test_compression_between_unequal_steps(points, p1db):
    found, reached = compression_point(points)
    assert reached
    assert found == pytest.approx(p1db, abs=1e-9)


def test_compression_past_1_db_at_a_coarse_step():
    points = [(-10.0, -1.2), (0.0, -1.2), (4.0, -1.2), (7.0, -2.21), (10.0, -2.5)]
    found, reached = compression_point(points)
    assert reached
    assert found == pytest.approx(4.0 + 3.0 * 1.0 / 1.01, abs=1e-9)


@pytest.mark.parametrize("points", [[(-10.0, -1.0)], [(0.0, -1.0), (-1.0, -1.0)],
                                    [(-10.0, -1.0), (4.0, -1.0), (4.0, -1.1)]])
def test_short_or_falling_sweep_fails(points):
    with pytest.raises(BenchError):
        compression_point(points)


def test_missing_or_gapped_power_points_fail(tmp_path):
    with pytest.raises(BenchError, match="no compression"):
        compression_bench(tmp_path, F0)
    time, wave = sine(0.5)
    write_waves(tmp_path / "compression_00.txt", time, wave, wave)
    write_waves(tmp_path / "compression_02.txt", time, wave, wave)
    with pytest.raises(BenchError, match="not numbered"):
        compression_bench(tmp_path, F0)
    (tmp_path / "compression_02.txt").rename(tmp_path / "compression_01.txt")
    with pytest.raises(BenchError, match="run.log: bench log not found"):
        compression_bench(tmp_path, F0)
    (tmp_path / "run.log").write_text("available_dbm_00 = -10\n")
    with pytest.raises(BenchError, match="not for the 2 files"):
        compression_bench(tmp_path, F0)
    (tmp_path / "run.log").write_text("available_dbm_00 = -10\navailable_dbm_01 = 4\n")
    # an output equal to the open-circuit source is 6 dB of gain
    assert compression_bench(tmp_path, F0)[1]["points"][1] == (4.0, pytest.approx(20 * np.log10(2)))
    (tmp_path / "compression_01.txt").write_text("1.0 2.0 abc 4.0\n")
    with pytest.raises(BenchError, match="not a number"):
        compression_bench(tmp_path, F0)


@pytest.mark.parametrize("log, message", [
    ("available_dbm_00 = -10\navailable_dbm_00 = -9\n", "printed twice"),
    ("available_dbm_00 = minus\n", "not a number"),
])
def test_garbled_power_log_fails(tmp_path, log, message):
    time, wave = sine(0.5)
    write_waves(tmp_path / "compression_00.txt", time, wave, wave)
    (tmp_path / "run.log").write_text(log)
    with pytest.raises(BenchError, match=message):
        compression_bench(tmp_path, F0)


def test_ideal_resistive_network_does_not_compress(tmp_path):
    # A 10 ohm series resistor in place of the block: its gain between 50 ohm
    # ports is -20 log(1 + 10/100) = -0.828 dB at every power.
    deck = (BENCHES / "compression.sp").read_text()
    title, body = deck.split("\n", 1)
    dut = (".param vdd=1.8\n.subckt step_attenuator RFIN RFOUT B0 B1 VDD VSS\n"
           "R1 RFIN RFOUT 10\n.ends step_attenuator\n")
    run_deck(f"{title}\n{dut}{body}", tmp_path)
    figures, detail = compression_bench(tmp_path, F0, log_name="deck.log")
    powers = [power for power, _ in detail["points"]]
    gains = [gain for _, gain in detail["points"]]
    assert powers == [-10.0, 0.0, 4.0, 7.0, 9.0, 10.0]
    assert max(gains) - min(gains) < 1e-3
    assert gains[0] == pytest.approx(-20 * np.log10(1.1), abs=0.01)
    assert not detail["reached"]
    assert figures["input_p1db_dbm"] == 10.0
