# ==============================================================================
# test_long_transient.py    Arithmetic and report of the free-running transient
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from fleck.detector.long_transient import (EDGE_SLACK, FIT_START_S, HOLD_LINE, MIN_OFFSET_V,
                                           MIN_POINTS, PRESET_V, SECONDS_NAME, TIGHT, analyse,
                                           carrier_control, command_history, deck,
                                           exponential_response, extrapolated, finished,
                                           fit_drift, gate_offsets, halving_change, held_current,
                                           held_deck, period_means, read_waveform, report,
                                           step_response, whole_periods, zero_crossing)
from fleck.errors import BenchError

PERIOD = 1 / 2.45e9
TAU    = 6e-6


def write_columns(path, *columns):
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")
    return path


# ------------------------------------------------------------------------------
# Period means
# ------------------------------------------------------------------------------

def test_period_means_of_a_ramp_on_irregular_samples_are_exact():
    rng = np.random.default_rng(1)
    times = np.sort(np.concatenate(([0.0, 5 * PERIOD], rng.uniform(0, 5 * PERIOD, 300))))
    values = 0.8 - 2e3 * times
    means = period_means(times, values, PERIOD, 5)
    centres = PERIOD * (np.arange(5) + 0.5)
    assert means == pytest.approx(0.8 - 2e3 * centres, abs=1e-15)


def test_period_means_of_a_sine_with_offset_edges_vanish():
    step = PERIOD / 100
    times = 0.37 * step + step * np.arange(-1, 1002)
    times[0] = 0.0
    values = 1e-3 * np.sin(2 * np.pi * times / PERIOD + 0.4)
    means = period_means(times, values, PERIOD, 10)
    # the interpolant of a sine misses its mean by the order of (step / period) squared
    assert np.max(np.abs(means)) < 1e-3 * 1e-3


def test_waveform_short_of_the_periods_fails_just_past_the_slack():
    times = np.linspace(0, 3 * PERIOD, 301)
    values = np.ones_like(times)
    inside = times.copy()
    inside[-1] = 3 * PERIOD - 0.99 * EDGE_SLACK * PERIOD
    assert period_means(inside, values, PERIOD, 3) == pytest.approx([1, 1, 1])
    outside = times.copy()
    outside[-1] = 3 * PERIOD - 1.01 * EDGE_SLACK * PERIOD
    with pytest.raises(BenchError, match="does not cover"):
        period_means(outside, values, PERIOD, 3)
    with pytest.raises(BenchError, match="periods asked"):
        period_means(times, values, PERIOD, 0)


def test_whole_periods_of_a_microsecond():
    assert whole_periods(1e-6, PERIOD) == 2450
    assert whole_periods(0.05e-6, PERIOD) == 122
    with pytest.raises(BenchError, match="no whole period"):
        whole_periods(0.5 * PERIOD, PERIOD)


# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------

def test_waveform_file_is_read(tmp_path):
    times = np.linspace(0, 1e-9, 11)
    path = write_columns(tmp_path / "w.txt", times, times * 2, times, times * 3)
    read, (first, second) = read_waveform(path, 2)
    assert read == pytest.approx(times)
    assert second == pytest.approx(times * 3)


def test_missing_or_garbled_waveform_fails(tmp_path):
    with pytest.raises(BenchError, match="not readable"):
        read_waveform(tmp_path / "absent.txt", 1)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(out)\n0 0.8\n")
    with pytest.raises(BenchError, match="not readable"):
        read_waveform(garbled, 1)
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(BenchError):
        read_waveform(empty, 1)


def test_waveform_of_the_wrong_shape_or_order_fails(tmp_path):
    times = np.linspace(0, 1e-9, 11)
    with pytest.raises(BenchError, match="not at least 2 of 4"):
        read_waveform(write_columns(tmp_path / "a.txt", times, times), 2)
    with pytest.raises(BenchError, match="time column 2"):
        read_waveform(write_columns(tmp_path / "b.txt", times, times, times * 1.5, times), 2)
    with pytest.raises(BenchError, match="backwards"):
        read_waveform(write_columns(tmp_path / "c.txt", times[::-1], times), 1)
    values = times.copy()
    values[4] = np.nan
    with pytest.raises(BenchError, match="finite"):
        read_waveform(write_columns(tmp_path / "d.txt", times, values), 1)
    with pytest.raises(BenchError, match="not at least 2"):
        read_waveform(write_columns(tmp_path / "e.txt", times[:1], times[:1]), 1)


# ------------------------------------------------------------------------------
# Response of OUT
# ------------------------------------------------------------------------------

def release(times, quiescent=0.8178, preset=0.8086, start=None):
    out = quiescent + (preset - quiescent) * np.exp(-times / TAU)
    if start is not None:
        out[0] = start
    return out


def test_release_of_an_exponential_gives_its_response():
    times = np.linspace(0, 2e-6, 2001)
    _, response, slope = step_response(times, release(times), 0.8178, 0.8086)
    assert response == pytest.approx(1 - np.exp(-times / TAU), abs=1e-12)
    assert slope[1:-1] == pytest.approx(np.exp(-times[1:-1] / TAU) / TAU, rel=1e-6)


def test_release_too_close_to_the_quiescent_voltage_fails_just_past_the_limit():
    times = np.linspace(0, 2e-6, 201)
    preset = 0.8178 - 1.01 * MIN_OFFSET_V
    step_response(times, release(times, preset=preset), 0.8178, preset)
    preset = 0.8178 - 0.99 * MIN_OFFSET_V
    with pytest.raises(BenchError, match="less than"):
        step_response(times, release(times, preset=preset), 0.8178, preset)


def test_release_away_from_the_preset_fails_just_past_the_limit():
    times = np.linspace(0, 2e-6, 201)
    step_response(times, release(times, start=0.8086 + 0.99 * PRESET_V), 0.8178, 0.8086)
    with pytest.raises(BenchError, match="not at the preset"):
        step_response(times, release(times, start=0.8086 - 1.01 * PRESET_V), 0.8178, 0.8086)


def test_exponential_needs_a_positive_time_constant():
    with pytest.raises(BenchError, match="must be positive"):
        exponential_response(np.linspace(0, 1e-6, 11), 0.0)


# ------------------------------------------------------------------------------
# Fit of the drift
# ------------------------------------------------------------------------------

def centres(count=2450):
    return PERIOD * (np.arange(count) + 0.5)


def test_single_exponential_gives_the_settled_voltage():
    """V(t) = Vf + (V0 - Vf) exp(-t/tau) with the time constant known."""
    v0, vf = 0.8086, 0.80872
    t = centres()
    drift = vf + (v0 - vf) * np.exp(-t / TAU) - v0
    settled, kick, rms = fit_drift(t, drift, exponential_response(t, TAU), 0.3e-6)
    assert settled == pytest.approx(vf - v0, rel=1e-9)
    assert kick == pytest.approx(0, abs=1e-18)
    assert rms < 1e-12


def test_two_pole_response_with_a_kick_and_ripple():
    """A response of two poles, as OUT has, a charge left at the start and a
    ripple of a microvolt that the period means have not removed."""
    grid = np.linspace(0, 3e-6, 30001)
    response = 1 - 0.6 * np.exp(-grid / 1e-6) - 0.4 * np.exp(-grid / 9.6e-6)
    slope = 0.6 / 1e-6 * np.exp(-grid / 1e-6) + 0.4 / 9.6e-6 * np.exp(-grid / 9.6e-6)
    t = centres()
    value, rate = np.interp(t, grid, response), np.interp(t, grid, slope)
    drift = 120e-6 * value + 2e-12 * rate + 1e-6 * np.sin(t / 37e-9)
    settled, kick, rms = fit_drift(t, drift, (grid, response, slope), 0.3e-6)
    assert settled == pytest.approx(120e-6, rel=0.02)
    assert kick == pytest.approx(2e-12, rel=0.1)
    assert rms == pytest.approx(1e-6 / np.sqrt(2), rel=0.1)


def test_fit_needs_enough_periods_just_past_the_limit():
    t = centres(100)
    drift = 1e-4 * (1 - np.exp(-t / TAU))
    start = t[-MIN_POINTS]
    fit_drift(t, drift, exponential_response(t, TAU), start)
    with pytest.raises(BenchError, match="fewer than"):
        fit_drift(t, drift, exponential_response(t, TAU), t[-MIN_POINTS + 1])


def test_fit_fails_on_dependent_columns_or_a_short_response():
    t = centres(200)
    growing = (t, np.exp(t / TAU), np.exp(t / TAU) / TAU)
    with pytest.raises(BenchError, match="not independent"):
        fit_drift(t, 1e-4 * growing[1], growing, 0.0)
    short = exponential_response(t[:100], TAU)
    with pytest.raises(BenchError, match="short of"):
        fit_drift(t, 1e-4 * (1 - np.exp(-t / TAU)), short, 0.0)


# ------------------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------------------

def test_extrapolation_of_an_error_linear_in_the_step():
    settled, slope = 9.1e-3, 0.4e-3
    coarse, fine = settled + slope * 1.0, settled + slope * 0.5
    assert extrapolated(coarse, fine) == pytest.approx(settled, rel=1e-12)


@pytest.mark.parametrize("coarse, fine, holds", [
    (9.1e-3 * 1.0199, 9.1e-3, True), (9.1e-3 * 1.0201, 9.1e-3, False),
    (9.1e-3 * 0.9801, 9.1e-3, True), (9.1e-3 * 0.9799, 9.1e-3, False)])
def test_halving_just_either_side_of_the_limit_in_both_orders(coarse, fine, holds):
    if holds:
        assert halving_change(coarse, fine) <= 0.02
    else:
        with pytest.raises(BenchError, match="more than 2%"):
            halving_change(coarse, fine)


def test_halving_of_a_non_positive_change_fails():
    with pytest.raises(BenchError, match="not positive"):
        halving_change(9e-3, -1e-6)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def test_carrier_deck_holds_the_preset_and_the_fixed_step():
    control = carrier_control(0.0063245553, PERIOD, 100, 2450)
    text = deck("title line", "* models\n", "cells.spice", "Xdut ...", control,
                "reltol=1e-5", 0.80852645)
    lines = text.splitlines()
    assert lines[0] == "* title line"
    assert ".options reltol=1e-5" in lines and ".ic v(OUT)=0.80852645" in lines
    assert lines.index(".ic v(OUT)=0.80852645") < lines.index(".control")
    tran = next(line for line in lines if line.startswith("tran "))
    step, stop, _, largest = (float(word) for word in tran.split()[1:])
    assert step == largest == pytest.approx(PERIOD / 100, rel=1e-8)
    assert stop == pytest.approx(1e-6, rel=1e-8)
    assert "set num_threads=1" in lines and lines[-2:] == [".endc", ".end"]


# ------------------------------------------------------------------------------
# Held bench
# ------------------------------------------------------------------------------

def held_log(base=1e-13, currents=((999.9, 860.1), (681.2, 610.7), (524.7, 482.9))):
    lines = [f"ihold_base_a = {base:.6g}", "ihold               =  -9.9e-10 from= 3e-09 to= 4e-09"]
    for step, (first, second) in zip(("s1", "s2", "s3"), currents):
        lines += [f"ihold_{step}_0_a = {first * 1e-12:.6g}",
                  f"ihold_{step}_180_a = {second * 1e-12:.6g}"]
    return "\n".join(lines)


def test_held_currents_and_their_extrapolations():
    raw, coarse, fine, base = held_current(held_log())
    assert raw["s1"] == pytest.approx((999.9 + 860.1) / 2 * 1e-12 - 1e-13)
    assert coarse == pytest.approx(2 * raw["s2"] - raw["s1"])
    assert fine == pytest.approx(2 * raw["s3"] - raw["s2"])
    assert base == 1e-13


def test_held_log_missing_a_figure_fails():
    text = "\n".join(line for line in held_log().splitlines() if "s2_180" not in line)
    with pytest.raises(BenchError, match="ihold_s2_180_a is printed 0 times"):
        held_current(text)


@pytest.mark.parametrize("near, far, expected", [
    (363e-12, -9e-12, 9.2296e-3 * 363 / 372), (363e-12, 9e-12, 9.2296e-3 * 363 / 354)])
def test_zero_crossing_on_either_side_of_the_preset(near, far, expected):
    assert zero_crossing(near, far, 9.2296e-3) == pytest.approx(expected)


def test_zero_crossing_fails_just_past_its_limits():
    zero_crossing(1e-15, 0.0, 9e-3)
    with pytest.raises(BenchError, match="not positive"):
        zero_crossing(0.0, -1e-12, 9e-3)
    zero_crossing(363e-12, 362.9e-12, 9e-3)
    with pytest.raises(BenchError, match="does not fall"):
        zero_crossing(363e-12, 363e-12, 9e-3)


def bench_deck(tmp_path, hold=True):
    lines = ["* held bench", ".include cells.spice", ".param vhold=0", ".control", "op",
             "let vq = v(OUT)"] + ([HOLD_LINE] if hold else []) + ["tran 1p 1n", ".endc", ".end"]
    path = tmp_path / "run.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_held_deck_gets_the_tolerances_and_an_absolute_include(tmp_path):
    lines = held_deck(bench_deck(tmp_path)).splitlines()
    assert lines[1] == f'.include "{(tmp_path / "cells.spice").resolve()}"'
    assert lines.index(f".options {TIGHT}") == lines.index(".control") - 1
    assert HOLD_LINE in lines


def test_held_deck_moves_the_hold_to_the_preset(tmp_path):
    lines = held_deck(bench_deck(tmp_path), 9.22955e-3).splitlines()
    assert HOLD_LINE not in lines
    assert lines[lines.index("let vq = v(OUT)") + 1:][:2] == [
        "let vpreset = vq - 0.00922955", "alterparam vhold = $&vpreset"]


def test_held_deck_without_its_hold_or_control_fails(tmp_path):
    with pytest.raises(BenchError, match="not there once"):
        held_deck(bench_deck(tmp_path, hold=False), 9e-3)
    path = tmp_path / "bare.sp"
    path.write_text("* bare\n.end\n")
    with pytest.raises(BenchError, match="no .control"):
        held_deck(path)
    with pytest.raises(BenchError, match="not found"):
        held_deck(tmp_path / "absent.sp")


# ------------------------------------------------------------------------------
# Resumed runs
# ------------------------------------------------------------------------------

def test_finished_run_is_reused_only_with_the_same_deck(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "deck.spice").write_text("* deck\n")
    assert not finished(folder, "* deck\n")
    (folder / SECONDS_NAME).write_text("12.0\n")
    assert finished(folder, "* deck\n")
    with pytest.raises(BenchError, match="another deck"):
        finished(folder, "* changed deck\n")


def test_command_history_grows_only_when_a_deck_ran(tmp_path):
    stamp = tmp_path / "commands.txt"
    first = command_history(stamp, "python -m fleck.detector.long_transient", ["ac", "release"])
    assert [fields[1:] for fields in first] == [["python -m fleck.detector.long_transient",
                                                 "ac release"]]
    assert command_history(stamp, "python -m fleck.detector.long_transient --resume", []) == first
    assert len(command_history(stamp, "the same again", ["held"])) == 2


def test_missing_or_garbled_command_history_fails(tmp_path):
    with pytest.raises(BenchError, match="commands not found"):
        command_history(tmp_path / "absent.txt", "command", [])
    stamp = tmp_path / "commands.txt"
    stamp.write_text("2026-12-21\tcommand without its decks\n")
    with pytest.raises(BenchError, match="garbled"):
        command_history(stamp, "command", [])
    stamp.write_text("")
    with pytest.raises(BenchError, match="garbled"):
        command_history(stamp, "command", [])


# ------------------------------------------------------------------------------
# Gate in the held bench's window
# ------------------------------------------------------------------------------

def gate_runs(fine_gate):
    bias = np.full(len(fine_gate), 0.55)
    return {100: {"gate": bias - 3e-6, "bias": bias},
            200: {"gate": bias + np.asarray(fine_gate), "bias": bias}}


def test_gate_offset_over_a_window_ending_at_the_last_period():
    offsets, gate_return = gate_offsets({"bench_window": (2, 4)},
                                        gate_runs([-9e-6, -2e-6, -1e-6, -3e-6]))
    assert offsets[100] == pytest.approx(-3e-6)
    assert offsets[200] == pytest.approx(-2e-6)
    assert gate_return == 4
    with pytest.raises(BenchError, match="short of the bench's window to period 5"):
        gate_offsets({"bench_window": (2, 5)}, gate_runs([-9e-6, -2e-6, -1e-6, -3e-6]))


@pytest.mark.parametrize("fine_gate, expected", [
    ([-9e-6, -1.01e-6, -0.99e-6, 0.0], 2), ([-9e-6, 0.0, -0.99e-6, 1.01e-6], 4),
    ([0.5e-6, -0.5e-6, 0.0, 0.0], 0)])
def test_gate_returns_after_its_last_period_away_from_nb(fine_gate, expected):
    assert gate_offsets({"bench_window": (0, 4)}, gate_runs(fine_gate))[1] == expected


# ------------------------------------------------------------------------------
# Report from fixed runs
# ------------------------------------------------------------------------------
# Synthetic run folders, each read by analyse and written out by report. The
# expected pages in tests/cases/long_transient come from the generator there.

REPORT_CASES = Path(__file__).parent / "cases" / "long_transient"
QUIESCENT_V  = 0.817756
BENCH_MV     = 9.230
COMMAND      = ("python -m fleck.detector.long_transient --bench-post "
                "build/det_detect/spec/detect/tt_27c/post.log --quasistatic-pa 365.3")
DECKS_RUN    = ("ac carrier_200 carrier_100 release check_default_100 check_default_200 "
                "check_reltol_1e-4_100")
AC_VALUES    = {"vout_q_v": QUIESCENT_V, "rout_flat_ohm": 25.535e6, "cout_flat_f": 238.5e-15,
                "cout_high_f": 106.9e-15, "ihold_preset_a": 359.02e-12, "vnb_q_v": 0.551229,
                "vnb_preset_v": 0.550000, "id_input_a": 11.61e-9, "gm_input_s": 0.307e-6}
RUN_SECONDS  = {"ac": 1.2, "release": 49.7, "carrier_100": 827.3, "carrier_200": 1585.0,
                "check_default_100": 35.1, "check_default_200": 70.6,
                "check_reltol_1e-4_100": 42.8, "held": 219.4, "held_preset": 223.0}

# Rectified current of each held step in pA, and the holding current without
# the carrier
HELD_RUNS = {"held":        ((352.15, 357.45, 360.38), 0.11),
             "held_preset": ((341.36, 346.70, 349.36), -359.02),
             "bench":       ((929.89, 645.86, 503.65), 0.11)}

# period, periods, release end, slow pole of s(t), bench window, second hold
REPORT_RUNS = {"two_holds": (10e-9, 80, 40e-6, 8e-6, (8, 10), 9.104),
               "one_hold":  (5e-9, 90, 39.9e-6, 12e-6, (12, 20), None)}


def response(times, slow_s):
    fast = 0.15 * np.exp(-times / 0.8e-6)
    slow = 0.85 * np.exp(-times / slow_s)
    return 1 - fast - slow, fast / 0.8e-6 + slow / slow_s


def write_held(path, name):
    rectified, base = HELD_RUNS[name]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(held_log(base * 1e-12, tuple((current + base + 35.0, current + base - 35.0)
                                                 for current in rectified)) + "\n")


def write_carrier(folder, period, periods, samples, out, gate, bias):
    folder.mkdir(parents=True)
    times = period / samples * np.arange(periods * samples + 1)
    ripple = np.sin(2 * np.pi * times / period)
    write_columns(folder / "carrier.txt", times, out(times) + 1e-6 * ripple, times,
                  gate(times) + 2e-3 * ripple, times, bias(times))


def write_runs(folder, case):
    """Run folders of one case, and the run and command line facts that go
    with them."""
    period, periods, release_end, slow_s, window, two_hold = REPORT_RUNS[case]
    preset = QUIESCENT_V - BENCH_MV * 1e-3

    # Release without the carrier
    times = np.linspace(0, release_end, 4001)
    (folder / "release").mkdir(parents=True)
    write_columns(folder / "release" / "release.txt", times,
                  preset + BENCH_MV * 1e-3 * response(times, slow_s)[0])

    # Carrier runs, b falling and the gate's offset shrinking with the step
    for steps, settled in ((100, 0.1281e-3), (200, 0.1014e-3)):
        def out(t, settled=settled):
            value, slope = response(t, slow_s)
            return preset + settled * value + 20e-12 * slope + 0.3e-6 * np.sin(t / 37e-9)

        def bias(t):
            return 0.551229 + 0.66e-6 * (1 - np.exp(-t / 0.2e-6))

        def gate(t, steps=steps):
            return bias(t) - 0.13e-6 * (1 + 20 / steps) - 25e-6 * np.exp(-t / 60e-9)

        write_carrier(folder / f"carrier_{steps}", period, periods, steps // 5, out, gate, bias)

    # Tolerance checks, drifting linearly
    for name, rate in (("default_100", -0.56e-3), ("default_200", -0.40e-3),
                       ("reltol_1e-4_100", -0.0074e-3)):
        write_carrier(folder / f"check_{name}", period, 30, 20,
                      lambda t, rate=rate: preset + rate * t / (19 * period),
                      lambda t, rate=rate: 0.551229 - 0.6 * rate * t / (19 * period),
                      lambda t: 0.551229 + 0 * t)

    # Held bench
    for name in ("held", "held_preset"):
        write_held(folder / name / "deck.log", name)
    write_held(folder / "bench" / "run.log", "bench")

    run = {"figures": dict(AC_VALUES), "quiescent_v": QUIESCENT_V, "preset_v": preset,
           "period_s": period, "periods": periods, "check_periods": 30,
           "seconds": dict(RUN_SECONDS), "amplitude_v": 6.3245553e-3,
           "ran": ["ac"] if two_hold is None else [], "bench_window": window}
    commands = [["2026-12-21", COMMAND, DECKS_RUN],
                ["2026-12-21", f"{COMMAND} --resume", "ac held held_preset"]]
    info = {"commands": commands, "bench_mv": BENCH_MV, "two_hold_mv": two_hold,
            "command": f"{COMMAND} --resume", "ran": run["ran"], "quasistatic_pa": 365.3}
    return info, run, folder / "bench" / "run.log"


def written_report(folder, case):
    info, run, bench_log = write_runs(folder, case)
    return report(info, run, analyse(folder, run, FIT_START_S, bench_log))


@pytest.mark.parametrize("case", sorted(REPORT_RUNS))
def test_report_of_fixed_runs_is_unchanged(tmp_path, case):
    header, expected = (REPORT_CASES / f"{case}.md").read_text().split("\n", 1)
    assert header.startswith("<!-- Generated by tests/cases/long_transient/generate.py")
    assert written_report(tmp_path, case) == expected
