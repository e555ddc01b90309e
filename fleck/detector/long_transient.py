# ==============================================================================
# long_transient.py    Detect bench conversion from a free-running transient
# ==============================================================================

import argparse
import datetime
import math
import os
import shlex
import shutil
import subprocess
import sys
import time
import warnings
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import jinja2
import numpy as np

from fleck.design import read_toml
from fleck.detector.size import context, network_values
from fleck.errors import BenchError, DesignError, FleckError, SimulationError
from fleck.record import write_atomic
from fleck.render import environment
from fleck.spice.corners import corner_by_name, header, locked_corners
from fleck.spice.ngspice import DECK_NAME, ERROR_LINE, LOG_NAME, SPICEINIT, run_deck
from fleck.spice.post import DETECT_PHASES, printed_value
from fleck.touchstone import text_lines

CORNER          = "tt_27c"
STEPS_PER_CYCLE = (100, 200)          # coarse, then fine
RUN_S           = 1.0e-6              # carrier runs with OUT free
FIT_START_S     = 0.3e-6              # the gate bias has settled by then
WINDOW_STARTS_S = (0.1e-6, 0.2e-6, 0.3e-6, 0.5e-6)
CHECK_S         = 0.05e-6             # tolerance checks
CHECK_FROM      = 10                  # first period of a check's drift
RELEASE_S       = 40e-6
RELEASE_STEP_S  = 2e-9
FLAT_HZ         = 10.0
HIGH_HZ         = 1e8
PRESET_V        = 10e-6               # first sample of a run against the preset
MIN_OFFSET_V    = 1e-3                # release offset that s(t) is normalised by
MIN_POINTS      = 20                  # periods in a fit
EDGE_SLACK      = 1e-3                # of a period, at the ends of a waveform
WORKERS         = 2
TIMEOUT_S       = 4 * 3600
SECONDS_NAME    = "seconds.txt"
COMMAND_NAME    = "commands.txt"
HOLD_LINE       = "alterparam vhold = $&vq"
AC_FIGURES      = ("vout_q_v", "rout_flat_ohm", "cout_flat_f", "cout_high_f", "ihold_preset_a",
                   "vnb_q_v", "vnb_preset_v", "id_input_a", "gm_input_s")
INPUT_DEVICE    = "m.xdut.xm1.msky130_fd_pr__nfet_01v8"
GATE_RETURN_V   = 1e-6                # gate within this of NB

# The held bench of commit 7584d26 that this study compares: three steps,
# each halving extrapolated
DETECT_STEPS    = ("s1", "s2", "s3")
HALVING_LIMIT   = 0.02

# Newton tolerances. At the ngspice defaults the gate and OUT drift with
# an error that does not scale with the step, so the runs tighten them.
TIGHT   = "reltol=1e-5 vntol=1e-9 abstol=1e-15 chgtol=1e-18"
LOOSER  = {"default":     "",
           "reltol_1e-4": "reltol=1e-4 vntol=1e-8 abstol=1e-14 chgtol=1e-16"}
CHECKS  = (("default", 100), ("default", 200), ("reltol_1e-4", 100))
TOLERANCE_NAMES = {"default": "ngspice defaults", "reltol_1e-4": LOOSER["reltol_1e-4"],
                   "tight": TIGHT}


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def bench_circuit(record_path, network_path):
    """Circuit lines of the detect bench and their values, from the records."""
    record = read_toml(record_path, "design record")
    network = network_values(read_toml(network_path, "network record"), network_path)
    try:
        values = context(record, f"the {record['design']['cell']} design record", network,
                         "the envelope_detector design record")
        text = environment().get_template("held_circuit.sp.j2").render(**values)
    except KeyError as error:
        raise DesignError(f"{record_path} or {network_path}: missing key {error}") from None
    except jinja2.TemplateError as error:
        raise DesignError(f"{record_path}: template failed ({error})") from None
    return text, values, record["design"]["kit"]


def deck(title, models, cells, circuit, control, options="", preset_v=None):
    lines = [f"* {title}", models.rstrip("\n"), f'.include "{Path(cells).resolve()}"', circuit]
    if options:
        lines.append(f".options {options}")
    if preset_v is not None:
        lines.append(f".ic v(OUT)={preset_v:.9g}")
    return "\n".join(lines + [".control", "set num_threads=1", *control, ".endc", ".end", ""])


def ac_control(offset_v):
    """Quiescent voltage of OUT, the current that holds OUT at the preset
    without the carrier, and the resistance and capacitance of OUT."""
    control = ["op",
               "let vq = v(OUT)",
               'echo "vout_q_v = $&vq"',
               "let nbq = v(xdut.nb)",
               'echo "vnb_q_v = $&nbq"',
               f"let idq = @{INPUT_DEVICE}[id]",
               f"let gmq = @{INPUT_DEVICE}[gm]",
               'echo "id_input_a = $&idq"',
               'echo "gm_input_s = $&gmq"',
               f"let vpreset = vq - {offset_v:.9g}",
               "alterparam vhold = $&vpreset",
               "alterparam rhold = 1e-3",
               "reset",
               "op",
               "let ihold = i(VHOLD)",
               'echo "ihold_preset_a = $&ihold"',
               "let nbp = v(xdut.nb)",
               'echo "vnb_preset_v = $&nbp"',
               "alterparam rhold = 1e15",
               "reset"]
    for name, frequency in (("flat", FLAT_HZ), ("high", HIGH_HZ)):
        control += [f"ac lin 1 {frequency:g} {frequency:g}",
                    "let z = -v(OUT)",
                    "let r = mag(z)",
                    f"let c = imag(1 / z) / (2 * pi * {frequency:g})",
                    f'echo "rout_{name}_ohm = $&r"',
                    f'echo "cout_{name}_f = $&c"']
    return control


def release_control():
    return [f"tran {RELEASE_STEP_S:.6g} {RELEASE_S:.6g} 0 {RELEASE_STEP_S:.6g}",
            "wrdata release.txt v(OUT)"]


def carrier_control(amplitude_v, period_s, steps, periods):
    step = period_s / steps
    return [f"alterparam amp = {amplitude_v:.9g}",
            "reset",
            f"tran {step:.9g} {periods * period_s:.9g} 0 {step:.9g}",
            "wrdata carrier.txt v(OUT) v(xdut.g1) v(xdut.nb)"]


def held_deck(path, offset_v=None):
    """The detect bench's rendered run with the tolerances of the long runs,
    its relative includes made absolute. With an offset, the hold sits that
    far below the quiescent voltage instead of at it."""
    path = Path(path)
    lines = text_lines(path, "detect bench deck")
    if ".control" not in (line.strip() for line in lines):
        raise BenchError(f"{path}: no .control line")
    if offset_v is not None and sum(line.strip() == HOLD_LINE for line in lines) != 1:
        raise BenchError(f"{path}: the line {HOLD_LINE!r} is not there once")
    out = []
    for line in lines:
        words = line.split()
        if (len(words) > 1 and words[0].lower() == ".include"
                and not words[1].strip('"').startswith("/")):
            line = f'.include "{(path.parent / words[1].strip(chr(34))).resolve()}"'
        if line.strip() == ".control" and not any(text.startswith(".options") for text in out):
            out.append(f".options {TIGHT}")
        if offset_v is not None and line.strip() == HOLD_LINE:
            out += [f"let vpreset = vq - {offset_v:.9g}", "alterparam vhold = $&vpreset"]
            continue
        out.append(line)
    return "\n".join(out) + "\n"


def rectified_current(base, first, second):
    """Mean holding current of the carrier at 0 and 180 degrees less the
    holding current without the carrier."""
    return (first + second) / 2.0 - base


def extrapolated(coarse, fine):
    """Richardson's extrapolation of a figure whose error goes as the step,
    from a run and one at half its step."""
    return 2.0 * fine - coarse


def held_current(log_text):
    """Rectified current of each step of the held bench, its extrapolations
    from the two coarser and the two finer steps, and the holding current
    without the carrier."""
    base = printed_value(log_text, "ihold_base_a")
    raw = {step: rectified_current(base, *(printed_value(log_text, f"ihold_{step}_{phase}_a")
                                           for phase in DETECT_PHASES))
           for step in DETECT_STEPS}
    return raw, extrapolated(raw["s1"], raw["s2"]), extrapolated(raw["s2"], raw["s3"]), base


def zero_crossing(near_a, far_a, offset_v):
    """Offset at which the net holding current, near_a at the quiescent
    voltage and far_a at offset_v below it, falls to zero, linear between."""
    if not near_a > 0:
        raise BenchError(f"the net holding current at the quiescent voltage is {near_a:.4g} A, "
                         f"not positive")
    if not near_a - far_a > 0:
        raise BenchError(f"the net holding current does not fall from {near_a:.4g} A to "
                         f"{far_a:.4g} A over the offset")
    return offset_v * near_a / (near_a - far_a)


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def read_waveform(path, count):
    """Time and count vectors of a wrdata file, which pairs a time column
    with each vector."""
    path = Path(path)
    try:
        # An empty file only warns, and the shape check below rejects it
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: waveform not readable ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * count or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: waveform has {data.shape[0]} rows of {data.shape[1]} "
                         f"finite columns, not at least 2 of {2 * count}")
    times = data[:, 0]
    for k in range(1, count):
        if not np.array_equal(data[:, 2 * k], times):
            raise BenchError(f"{path}: time column {k + 1} differs from the first")
    if np.any(np.diff(times) < 0):
        raise BenchError(f"{path}: time runs backwards")
    return times, [data[:, 2 * k + 1] for k in range(count)]


def period_means(times, values, period_s, count):
    """Means over the first count whole periods from t = 0, of the waveform
    taken as linear between its samples."""
    if count < 1:
        raise BenchError(f"{count} periods asked for")
    ends = period_s * np.arange(count + 1)
    slack = EDGE_SLACK * period_s
    if times[0] > slack or times[-1] < ends[-1] - slack:
        raise BenchError(f"waveform from {times[0]:.4g} s to {times[-1]:.4g} s does not cover "
                         f"{count} periods of {period_s:.6g} s")
    area = np.concatenate(([0.0], np.cumsum(np.diff(times) * (values[1:] + values[:-1]) / 2)))
    index = np.clip(np.searchsorted(times, ends, side="right") - 1, 0, len(times) - 2)
    edge = np.interp(ends, times, values)
    integral = area[index] + (ends - times[index]) * (values[index] + edge) / 2
    return np.diff(integral) / period_s


def whole_periods(stop_s, period_s):
    count = int(math.floor(stop_s / period_s + 1e-6))
    if count < 1:
        raise BenchError(f"{stop_s:.4g} s holds no whole period of {period_s:.6g} s")
    return count


# ------------------------------------------------------------------------------
# Response of OUT and the fit
# ------------------------------------------------------------------------------

def step_response(times, out_v, quiescent_v, preset_v):
    """Normalised response s(t) of OUT released from the preset towards its
    quiescent voltage, and its slope, on the release's own time points."""
    offset = quiescent_v - preset_v
    if not abs(offset) >= MIN_OFFSET_V:
        raise BenchError(f"the release starts {offset * 1e3:.4g} mV from the quiescent voltage, "
                         f"less than {MIN_OFFSET_V * 1e3:g} mV")
    if not abs(out_v[0] - preset_v) <= PRESET_V:
        raise BenchError(f"the release starts at {out_v[0]:.7f} V, not at the preset "
                         f"{preset_v:.7f} V")
    times, first = np.unique(times, return_index=True)
    response = (out_v[first] - preset_v) / offset
    return times, response, np.gradient(response, times)


def exponential_response(times, tau_s):
    if not tau_s > 0:
        raise BenchError(f"time constant {tau_s:.4g} s must be positive")
    return times, 1.0 - np.exp(-times / tau_s), np.exp(-times / tau_s) / tau_s


def sampled(response, centres):
    times, value, slope = response
    if times[0] > centres[0] or times[-1] < centres[-1]:
        raise BenchError(f"the response of OUT covers {times[0]:.4g} to {times[-1]:.4g} s, "
                         f"short of the run's {centres[-1]:.4g} s")
    return np.interp(centres, times, value), np.interp(centres, times, slope)


def fit_drift(centres, drift_v, response, start_s):
    """Fit drift = b s(t) + c s'(t) over the periods from start_s: b is the
    settled change from the preset, c the charge that the turn-on of the
    carrier left on OUT, as a voltage times a time."""
    chosen = centres >= start_s
    if chosen.sum() < MIN_POINTS:
        raise BenchError(f"{chosen.sum()} periods after {start_s:.4g} s, fewer than {MIN_POINTS}")
    value, slope = sampled(response, centres[chosen])
    basis = np.column_stack([value, slope])
    scale = np.linalg.norm(basis, axis=0)
    if not np.all(scale > 0):
        raise BenchError("a fit column is zero")
    solution, _, rank, _ = np.linalg.lstsq(basis / scale, drift_v[chosen], rcond=None)
    if rank < 2:
        raise BenchError("the fit columns are not independent")
    settled, kick = solution / scale
    residual = drift_v[chosen] - basis @ (solution / scale)
    return settled, kick, float(np.sqrt(np.mean(residual ** 2)))


def halving_change(coarse, fine, limit=HALVING_LIMIT):
    """Move of a figure when the step is halved, relative to the finer."""
    if not fine > 0:
        raise BenchError(f"the settled change at the finer step is {fine:.4g} V, not positive")
    change = abs(coarse - fine) / fine
    if not change <= limit:
        raise BenchError(f"halving the step moves the settled change by {100 * change:.2f}%, "
                         f"more than {100 * limit:g}% ({coarse * 1e3:.4f} mV against "
                         f"{fine * 1e3:.4f} mV)")
    return change


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run_held(text, folder):
    """The held bench's measures print "name = value" once per step, which
    run_deck takes for a figure printed twice, so this runs the deck in
    the same way but leaves its log to held_current."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / DECK_NAME).write_text(text)
    (folder / ".spiceinit").write_text(SPICEINIT)
    executable = shutil.which("ngspice")
    if executable is None:
        raise SimulationError("ngspice is not on PATH")
    try:
        result = subprocess.run([executable, "-b", DECK_NAME], cwd=folder,
                                env=dict(os.environ, OMP_NUM_THREADS="1"),
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                errors="replace", timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice timed out after {TIMEOUT_S} s ({folder})") from None
    (folder / LOG_NAME).write_text(result.stdout)
    for line in result.stdout.splitlines():
        if ERROR_LINE.search(line):
            raise SimulationError(f"ngspice reported: {line.strip()} (log {folder / LOG_NAME})")
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with status {result.returncode} "
                              f"(log {folder / LOG_NAME})")


def run_free(text, folder):
    run_deck(text, folder, timeout_s=TIMEOUT_S)


def _timed(runner, text, folder):
    start = time.monotonic()
    runner(text, folder)
    (Path(folder) / SECONDS_NAME).write_text(f"{time.monotonic() - start:.1f}\n")


def _seconds(folder):
    text = "\n".join(text_lines(Path(folder) / SECONDS_NAME, "run time"))
    try:
        return float(text)
    except ValueError:
        raise BenchError(f"{folder}: run time {text!r} is not a number") from None


def finished(folder, text):
    """Whether an earlier run of this very deck finished in the folder."""
    folder = Path(folder)
    if not (folder / SECONDS_NAME).is_file():
        return False
    if not (folder / DECK_NAME).is_file() or (folder / DECK_NAME).read_text() != text:
        raise BenchError(f"{folder}: the finished run holds another deck; remove the folder "
                         f"to run it again")
    return True


def run_all(args, circuit, values, kit, bench_mv, resume):
    """Runs every deck, or with resume only those not finished before, two
    at a time. Returns the names of the decks run now."""
    corner = corner_by_name(locked_corners(), CORNER)
    models = header(kit, corner)
    runs = Path(args.runs)
    period = 1.0 / values["frequency_hz"]
    amplitude = values["source_amplitude_v"]
    periods = whole_periods(args.run_us * 1e-6, period)
    check_periods = whole_periods(CHECK_S, period)
    title = "envelope_detector with OUT free, tt 27 C"
    ran = []

    # Quiescent point, OUT's admittance and the hold at the preset
    text = deck(f"{title}: quiescent point and AC", models, args.cells, circuit,
                ac_control(bench_mv * 1e-3))
    if not (resume and finished(runs / "ac", text)):
        _timed(run_free, text, runs / "ac")
        ran.append("ac")
    log = "\n".join(text_lines(runs / "ac" / LOG_NAME, "log of the AC run"))
    figures = {name: printed_value(log, name) for name in AC_FIGURES}
    quiescent = figures["vout_q_v"]
    preset = quiescent - bench_mv * 1e-3

    # Longest first, so that the two workers end together
    jobs = {f"carrier_{steps}": (run_free, deck(f"{title}: carrier at a {steps}th of a period",
                                                models, args.cells, circuit,
                                                carrier_control(amplitude, period, steps,
                                                                periods), TIGHT, preset))
            for steps in sorted(STEPS_PER_CYCLE, reverse=True)}
    jobs["release"] = (run_free, deck(f"{title}: release without the carrier", models,
                                      args.cells, circuit, release_control(), TIGHT, preset))
    for name, steps in CHECKS:
        jobs[f"check_{name}_{steps}"] = (run_free, deck(
            f"{title}: tolerance check, {name}", models, args.cells, circuit,
            carrier_control(amplitude, period, steps, check_periods), LOOSER[name], preset))
    jobs["held"] = (run_held, held_deck(args.bench_deck))
    jobs["held_preset"] = (run_held, held_deck(args.bench_deck, bench_mv * 1e-3))

    pending = {name: job for name, job in jobs.items()
               if not (resume and finished(runs / name, job[1]))}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(_timed, runner, text, runs / name)
                   for name, (runner, text) in pending.items()]
        for future in futures:
            future.result()
    ran += list(pending)

    seconds = {name: _seconds(runs / name) for name in ["ac", *jobs]}
    return {"figures": figures, "quiescent_v": quiescent, "preset_v": preset, "period_s": period,
            "periods": periods, "check_periods": check_periods, "seconds": seconds,
            "amplitude_v": amplitude, "ran": ran,
            "bench_window": (values["settle_cycles"],
                             values["settle_cycles"] + values["measured_cycles"])}


def _drift(means):
    if len(means) <= CHECK_FROM + 1:
        raise BenchError(f"{len(means)} periods, too few for a drift from period {CHECK_FROM}")
    return means[-1] - means[CHECK_FROM]


def _log_text(path, what):
    return "\n".join(text_lines(path, what))


def carrier_fit(runs, run, steps, measured, tau, fit_start_s):
    """Period means of one carrier run and the fits of the drift of OUT."""
    period, quiescent, preset = run["period_s"], run["quiescent_v"], run["preset_v"]
    times, (out, gate, bias) = read_waveform(runs / f"carrier_{steps}" / "carrier.txt", 3)
    if not abs(out[0] - preset) <= PRESET_V:
        raise BenchError(f"carrier run at a {steps}th of a period starts at {out[0]:.7f} V, "
                         f"not at the preset {preset:.7f} V")
    means = period_means(times, out, period, run["periods"])
    gate_means = period_means(times, gate, period, run["periods"])
    bias_means = period_means(times, bias, period, run["periods"])
    centres = period * (np.arange(run["periods"]) + 0.5)
    fits = {"release": fit_drift(centres, means - preset, measured, fit_start_s),
            "exponential": fit_drift(centres, means - preset,
                                     exponential_response(centres, tau), fit_start_s)}
    windows = {start: quiescent - preset - fit_drift(centres, means - preset, measured,
                                                      start)[0]
               for start in WINDOW_STARTS_S if start < centres[-1]}
    return {"means": means, "gate": gate_means,
            "bias": bias_means, "bias_start_v": bias[0], "centres": centres,
            "fits": fits, "windows": windows,
            "change_v": {name: quiescent - preset - fit[0] for name, fit in fits.items()}}


def tolerance_drifts(runs, run, results):
    """Drift of OUT and of the gate in each tolerance check and, as the
    tightest set, over the same periods of the long runs."""
    checks = {}
    for name, steps in CHECKS:
        times, (out, gate, _) = read_waveform(runs / f"check_{name}_{steps}" / "carrier.txt", 3)
        checks[(name, steps)] = tuple(_drift(period_means(times, wave, run["period_s"],
                                                          run["check_periods"]))
                                      for wave in (out, gate))
    for steps in STEPS_PER_CYCLE:
        checks[("tight", steps)] = tuple(_drift(results[steps][key][:run["check_periods"]])
                                         for key in ("means", "gate"))
    return checks


def gate_offsets(run, results):
    """Mean of the gate less NB over the periods that the held bench
    averages, in each run, and the period from which the finer run stays
    within GATE_RETURN_V of NB."""
    first, last = run["bench_window"]
    fine_run = results[max(STEPS_PER_CYCLE)]
    if not last <= len(fine_run["gate"]):
        raise BenchError(f"the run holds {len(fine_run['gate'])} periods, short of the bench's "
                         f"window to period {last}")
    offsets = {steps: float(np.mean(results[steps]["gate"][first:last]
                                    - results[steps]["bias"][first:last]))
               for steps in STEPS_PER_CYCLE}
    away = np.abs(fine_run["gate"] - fine_run["bias"]) > GATE_RETURN_V
    gate_return = int(len(away) - np.argmax(away[::-1])) if away.any() else 0
    return offsets, gate_return


def analyse(runs, run, fit_start_s, bench_log):
    runs = Path(runs)
    quiescent, preset = run["quiescent_v"], run["preset_v"]
    figures = run["figures"]
    tau = figures["rout_flat_ohm"] * figures["cout_flat_f"]

    # Fits of the carrier runs
    times, (out,) = read_waveform(runs / "release" / "release.txt", 1)
    measured = step_response(times, out, quiescent, preset)
    results = {steps: carrier_fit(runs, run, steps, measured, tau, fit_start_s)
               for steps in STEPS_PER_CYCLE}
    coarse, fine = (results[steps]["change_v"]["release"] for steps in STEPS_PER_CYCLE)
    change = halving_change(coarse, fine)
    checks = tolerance_drifts(runs, run, results)

    # Held bench at both holds
    held = held_current(_log_text(runs / "held" / LOG_NAME, "log of the held bench"))
    bench_held = held_current(_log_text(bench_log, "log of the detect bench"))
    held_preset = held_current(_log_text(runs / "held_preset" / LOG_NAME,
                                         "log of the held bench at the preset"))
    crossing = zero_crossing(held[3] + held[2], held_preset[3] + held_preset[2],
                             quiescent - preset)

    # Gate below its bias in the periods that the held bench averages
    offsets, gate_return = gate_offsets(run, results)
    gate_offset = offsets[max(STEPS_PER_CYCLE)]
    shortfall = -figures["gm_input_s"] * gate_offset
    settled_gate = zero_crossing(held[3] + held[2] + shortfall,
                                 held_preset[3] + held_preset[2] + shortfall, quiescent - preset)
    return {"results": results, "response": measured, "tau_s": tau, "coarse_v": coarse,
            "held": held, "bench_held": bench_held, "held_preset": held_preset,
            "crossing_v": crossing, "gate_offset_v": gate_offset, "shortfall_a": shortfall,
            "gate_offsets_v": offsets, "gate_return": gate_return,
            "crossing_gate_v": settled_gate,
            "fine_v": fine, "linear_v": extrapolated(coarse, fine),
            "square_v": (4 * fine - coarse) / 3, "halving": change, "checks": checks}


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def _mv(volts, digits=3):
    return f"{volts * 1e3:.{digits}f}"


class Page:
    """Inputs of the report and the figures that more than one of its
    sections quotes."""

    def __init__(self, info, run, analysis):
        self.info, self.run, self.analysis = info, run, analysis
        self.figures, self.seconds = run["figures"], run["seconds"]
        self.rout = self.figures["rout_flat_ohm"]
        self.period = run["period_s"]
        self.times, self.response, self.slope = analysis["response"]
        self.results = analysis["results"]
        self.coarse_result, self.fine_result = (self.results[steps]
                                                for steps in STEPS_PER_CYCLE)
        self.linear = analysis["linear_v"]
        self.bench = info["bench_mv"] * 1e-3
        self.offset = run["quiescent_v"] - run["preset_v"]
        self.chord = self.offset / self.figures["ihold_preset_a"]
        _, _, self.held_fine, _ = analysis["held"]
        _, _, self.preset_fine, self.preset_base = analysis["held_preset"]
        self.quasistatic = info["quasistatic_pa"] * 1e-12

    def at(self, t_s):
        return float(np.interp(t_s, self.times, self.response))

    def against(self, volts):
        return f"{100 * (volts / self.linear - 1):+.2f}%"

    def windows(self):
        """Fit window starts that both runs hold, with the settled change of each."""
        coarser, finer = self.coarse_result["windows"], self.fine_result["windows"]
        return [(start, coarser[start], finer[start]) for start in WINDOW_STARTS_S
                if start in coarser and start in finer]


# Section 1
def run_design(page):
    info, run, seconds, times, response = (page.info, page.run, page.seconds, page.times,
                                           page.response)
    coarse_steps, fine_steps = STEPS_PER_CYCLE
    settle_s = float(times[np.argmax(response >= 0.99)]) if np.any(response >= 0.99) else times[-1]
    per_step = seconds[f"carrier_{fine_steps}"] / (run["periods"] * fine_steps)
    return [
        "# Detect bench conversion from a long transient",
        "",
        "## 1 Design of the run",
        "",
        "The detect bench (Fleck architecture, Section 5.4) holds OUT at its quiescent voltage "
        "and averages the holding current over a few carrier periods. This report takes a "
        "third look at the same conversion with OUT free, as the receiver uses it. The circuit "
        "is the bench's own: the envelope_detector schematic, the input network driven from a "
        "50 ohm source of -40 dBm available power at 2.45 GHz, and 100 fF on OUT and on REF, "
        "with the hold left open. It is rendered from the design records with the bench's "
        "template and runs at tt 27 C with the model lines of the combined SKY130 library.",
        "",
        f"The figure compared is the {info['bench_mv']:.3f} mV of the detect bench's run at "
        "tt 27 C with OUT held once, at its quiescent voltage. The bench has since gained a "
        "second hold at the predicted change, for the reason that Section 6 measures. That "
        "version was not run by the commands of Section 2"
        + (", and Section 7 gives its figure from one run outside them." if info["two_hold_mv"]
           else "."),
        "",
        f"OUT settles to within 1% of its change in about {settle_s * 1e6:.0f} us (Section 3), "
        f"which is {settle_s / page.period:,.0f} carrier periods. At the {fine_steps} steps per "
        f"period of the finer run below, and at its measured rate of "
        f"{per_step * 1e3:.1f} ms per step, a transient from the quiescent point would take "
        f"about {settle_s / page.period * fine_steps * per_step / 3600:.0f} h. Instead, each "
        "carrier run starts with OUT at the "
        "voltage where the detect bench predicts that it settles, set by an .ic line. The "
        "operating point is solved with OUT held there, so REF, IBIAS, NB and the gate start "
        "where they sit with OUT at that voltage. OUT is released at t = 0 as the carrier "
        "starts. If the prediction were exact, the mean of OUT over each period would stay "
        "where it started, and its drift measures the error of the prediction.",
        "",
        "The drift is read against the response of OUT itself. A run without the carrier, "
        "released from the same preset, gives the normalised response s(t), which rises from 0 "
        "to 1 as OUT returns to its quiescent voltage. The rectified current acts on OUT as a "
        "current step at t = 0, so with the carrier the period means follow "
        "V(t) = V0 + (Vf - V0) s(t), where V0 is the preset and Vf the settled voltage. The "
        "start of the carrier also leaves a small charge on OUT, whose decay follows the slope "
        "s'(t). The period means from "
        f"{FIT_START_S * 1e6:g} us to the end of the run are fitted to b s(t) + c s'(t) by least "
        "squares, and the settled change is the quiescent voltage less V0 + b. The window starts "
        "after the gate has returned close to its bias (Section 6).",
        "",
        f"Each carrier run uses a fixed step, a {coarse_steps}th of a period in one run and a "
        f"{fine_steps}th in the other. Their settled changes are extrapolated in the step as the "
        "bench does, to twice the finer less the coarser. The runs tighten the Newton "
        "tolerances of ngspice, for the reason given in Section 4.",
        "",
    ]


# Section 2
def command_table(page):
    lines = [
        "## 2 Runs",
        "",
        "The figures come from the commands below, run from the repository with the project's "
        "Python. A run with --resume runs only the decks that have not finished, and reuses "
        "the finished runs after checking that their decks are unchanged. The AC deck was run "
        "again each time it gained figures.",
        "",
        "| Date | Command | Decks run |",
        "|---|---|---|",
    ]
    for date, command, decks in page.info["commands"]:
        lines.append(f"| {date} | `{command}` | {decks.replace(' ', ', ')} |")
    return lines + [""]


def deck_table(page):
    info, run, seconds, period = page.info, page.run, page.seconds, page.period
    total = sum(seconds.values())
    carrier_s = sum(seconds[f"carrier_{steps}"] for steps in STEPS_PER_CYCLE)
    lines = [
        f"This page was written by `{info['command']}`"
        + (", the last command above." if info["ran"] else ", which ran no deck.")
        + " Each deck runs in its own folder with one ngspice thread, and two decks run at a time. "
        "The following table lists the decks and their run times, taken on a machine shared "
        "with other work.",
        "",
        "| Deck | Content | Run time (s) |",
        "|---|---|---:|",
        f"| ac | operating point, AC at {FLAT_HZ:g} Hz and {HIGH_HZ / 1e6:g} MHz, OUT held at the "
        f"preset | {seconds['ac']:.0f} |",
        f"| release | no carrier, OUT released from the preset, {RELEASE_S * 1e6:g} us at steps "
        f"of at most {RELEASE_STEP_S * 1e9:g} ns | {seconds['release']:.0f} |",
    ]
    for steps in STEPS_PER_CYCLE:
        lines.append(f"| carrier_{steps} | carrier, {run['periods']} periods "
                     f"({run['periods'] * period * 1e6:.3f} us) at T/{steps} | "
                     f"{seconds[f'carrier_{steps}']:.0f} |")
    for name, steps in CHECKS:
        lines.append(f"| check_{name}_{steps} | carrier, {run['check_periods']} periods at "
                     f"T/{steps}, {TOLERANCE_NAMES[name]} | "
                     f"{seconds[f'check_{name}_{steps}']:.0f} |")
    return lines + [
        f"| held | the deck of the detect bench's run at tt 27 C, with the tolerances of the "
        f"long runs | "
        f"{seconds['held']:.0f} |",
        f"| held_preset | the same with the hold at the preset | {seconds['held_preset']:.0f} |",
        f"| total | | {total:.0f} ({total / 60:.1f} min) |",
        "",
        f"T is the carrier period, {period * 1e12:.2f} ps. Every deck except the tolerance "
        f"checks sets `.options {TIGHT}`. The source amplitude is "
        f"{run['amplitude_v'] * 1e3:.4f} mV, the open-circuit value for -40 dBm into 50 ohm. "
        f"The two carrier runs took {carrier_s / 60:.1f} min of ngspice time, against the 40 min "
        f"that the run was planned for, and the other decks {(total - carrier_s) / 60:.1f} min.",
        "",
    ]


# Section 3
def output_node(page):
    figures, run = page.figures, page.run
    return [
        "## 3 Output node",
        "",
        f"OUT sits at {run['quiescent_v']:.6f} V without the carrier. The preset is "
        f"{run['preset_v']:.6f} V, "
        f"{page.info['bench_mv']:.3f} mV below it, which is the detect bench's dv_out_mv. The AC "
        f"run gives {page.rout / 1e6:.3f} Mohm at {FLAT_HZ:g} Hz. The capacitance of OUT, "
        f"Im(Y)/omega, is {figures['cout_flat_f'] * 1e15:.1f} fF at {FLAT_HZ:g} Hz and "
        f"{figures['cout_high_f'] * 1e15:.1f} fF at "
        f"{HIGH_HZ / 1e6:g} MHz, as expected where the capacitance of the RO string and of "
        "the nodes behind it (IBIAS, REF) counts in full only at low frequency. OUT is "
        "therefore not a single pole. The low-frequency product R C is "
        f"{page.analysis['tau_s'] * 1e6:.2f} us.",
        "",
    ]


def release_table(page):
    tail = [(t, 1 - page.at(t)) for t in (20e-6, 40e-6)]
    late_tau = (tail[1][0] - tail[0][0]) / math.log(tail[0][1] / tail[1][1])
    lines = [
        "The following table gives the release's s(t) against a single exponential with that "
        "time constant.",
        "",
        "| t (us) | s(t), release | 1 - exp(-t/RC) |",
        "|---:|---:|---:|",
    ]
    for t_us in (0.1, 0.3, 0.5, 1.0, 2.0, 5.0, 10.0, 20.0, 40.0):
        if t_us * 1e-6 <= page.times[-1]:
            lines.append(f"| {t_us:g} | {page.at(t_us * 1e-6):.4f} | "
                         f"{1 - math.exp(-t_us * 1e-6 / page.analysis['tau_s']):.4f} |")
    return lines + [
        "",
        "Early on s(t) rises faster than the exponential, and late it settles more slowly, with "
        f"{late_tau * 1e6:.1f} us between 20 and 40 us. The fit therefore uses the measured "
        "s(t), and a fit to the exponential is given only for comparison.",
        "",
    ]


def chord_resistance(page):
    return [
        f"With OUT held at the preset and no carrier, the hold draws "
        f"{page.figures['ihold_preset_a'] * 1e12:.2f} pA from OUT. The chord resistance of OUT "
        f"between its quiescent voltage and the preset is therefore {page.chord / 1e6:.3f} Mohm, "
        f"{100 * (page.chord / page.rout - 1):+.2f}% from the small-signal value. A current at "
        "OUT moves it by that chord resistance, not by the small-signal one.",
        "",
    ]


# Section 4
def tolerance_table(page):
    lines = [
        "## 4 Newton tolerances",
        "",
        "At the ngspice defaults (reltol 1e-3, vntol 1 uV), a carrier run with OUT free drifts "
        "by far more than the conversion explains. The tolerance checks run the carrier for "
        f"{page.run['check_periods']} periods from the same preset. The following table gives "
        f"the change of the period means of OUT and of the gate G1 from period {CHECK_FROM} to "
        "the last, with the same periods of the two long runs as the tightest set.",
        "",
        "| Tolerances | Step | Drift of OUT (mV) | Drift of G1 (mV) |",
        "|---|---|---:|---:|",
    ]
    for name, steps in CHECKS + tuple(("tight", steps) for steps in STEPS_PER_CYCLE):
        out, gate = page.analysis["checks"][(name, steps)]
        lines.append(f"| {TOLERANCE_NAMES[name]} | T/{steps} | {_mv(out, 4)} | {_mv(gate, 4)} |")
    return lines + [
        "",
        "At the defaults the gate's mean rises and OUT falls, and halving the step does not "
        "halve either drift. The gate is a high-impedance node, fed through RB1 from NB, where a "
        "small DC error current left by the Newton solutions would move the bias, and the input "
        "device would turn that into a current at OUT. Tighter tolerances remove the drift, "
        "which supports that reading, and with reltol 1e-5 it falls to a few microvolts. In "
        "trial runs of the carrier deck at T/100, made before the commands above and not part "
        "of them, reltol 3e-6 cut the step at irregular times, and 1e-6 stopped at the start "
        "with a timestep too small.",
        "",
    ]


def held_tolerance_table(page):
    _, _, bench_fine, _ = page.analysis["bench_held"]
    lines = [
        "The detect bench itself runs at the defaults. The deck of its run at tt 27 C was run "
        "again with the tolerances above, and the following table compares the rectified "
        "current of each step, the mean holding current at 0 and 180 degrees less the current "
        "without the carrier.",
        "",
        "| Tolerances | T/500 (pA) | T/1000 (pA) | T/2000 (pA) | Extrapolated, coarser pair (pA) | "
        "Extrapolated, finer pair (pA) |",
        "|---|---:|---:|---:|---:|---:|",
    ]
    for name, (raw, coarse, finer, _) in (("ngspice defaults (the bench's run)",
                                           page.analysis["bench_held"]),
                                          (TIGHT, page.analysis["held"])):
        lines.append(f"| {name} | " + " | ".join(f"{raw[step] * 1e12:.2f}" for step in DETECT_STEPS)
                     + f" | {coarse * 1e12:.2f} | {finer * 1e12:.2f} |")
    return lines + [
        "",
        "With the tighter tolerances each step reads much closer to the extrapolation, and the "
        f"extrapolated current moves by {100 * (page.held_fine / bench_fine - 1):+.2f}%. The "
        "bench's step error at the defaults is thus mostly the tolerance error, which happened "
        "to go as the step in the held runs.",
        "",
    ]


# Section 5
def fit_table(page):
    analysis, preset = page.analysis, page.run["preset_v"]
    lines = [
        "## 5 Settled change",
        "",
        "The following table gives the fit of each run. The drift is the change of the period "
        "mean of OUT over the run, b the settled change from the preset, and the residual the "
        "rms of the period means about the fit.",
        "",
        "| Step | Drift over the run (mV) | b (mV) | Residual (uV) | Settled change (mV) | "
        "Settled change, exponential fit (mV) |",
        "|---|---:|---:|---:|---:|---:|",
    ]
    for steps in STEPS_PER_CYCLE:
        result = page.results[steps]
        b, _, residual = result["fits"]["release"]
        lines.append(f"| T/{steps} | {_mv(result['means'][-1] - preset, 4)} | {_mv(b, 4)} | "
                     f"{residual * 1e6:.2f} | {_mv(result['change_v']['release'], 4)} | "
                     f"{_mv(result['change_v']['exponential'], 4)} |")
    return lines + [
        "",
        f"Halving the step moves the settled change by {100 * analysis['halving']:.2f}%, within "
        f"the bench's limit of {100 * HALVING_LIMIT:g}%. Twice the finer less the coarser gives "
        f"{_mv(page.linear, 4)} mV. That extrapolation assumes that the step error of the "
        "settled change goes as the step, and that OUT responds linearly over the fraction of a "
        "millivolt that it moves during the runs. If the error went as the square of the step, "
        "as the trapezoidal rule gives on smooth waveforms, the extrapolation would be "
        f"{_mv(analysis['square_v'], 4)} mV.",
        "",
    ]


def window_table(page):
    coarse_steps, fine_steps = STEPS_PER_CYCLE
    fine_result = page.fine_result
    _, kick, _ = fine_result["fits"]["release"]
    lines = [
        "The start of the fit window moves the result as the following table shows. An early "
        "start takes in more of the gate's return to its bias, which s'(t) describes only "
        "roughly.",
        "",
        f"| Window from (us) | T/{coarse_steps} (mV) | T/{fine_steps} (mV) | Extrapolated (mV) |",
        "|---:|---:|---:|---:|",
    ]
    for start, coarser, finer in page.windows():
        lines.append(f"| {start * 1e6:g} | {_mv(coarser, 4)} | {_mv(finer, 4)} | "
                     f"{_mv(extrapolated(coarser, finer), 4)} |")
    return lines + [
        "",
        f"In the run at T/{fine_steps}, the fit leaves c = {kick * 1e12:.1f} mV ns, which is "
        f"{kick * np.interp(FIT_START_S, page.times, page.slope) * 1e6:.1f} uV "
        f"at {FIT_START_S * 1e6:g} us. Over the last period the gate's mean lies "
        f"{(fine_result['gate'][-1] - fine_result['bias'][-1]) * 1e6:.2f} uV from NB's, and NB "
        f"lies {(fine_result['bias'][-1] - fine_result['bias_start_v']) * 1e6:.2f} uV from its "
        "value at t = 0.",
        "",
    ]


# Section 6
def preset_bias(page):
    figures = page.figures
    nb_drop = figures["vnb_q_v"] - figures["vnb_preset_v"]
    return [
        "## 6 Held bench at the preset",
        "",
        "The bench's run takes the rectified current with OUT at its quiescent voltage. With "
        "OUT held at the preset, the operating point of the AC deck puts NB "
        f"{nb_drop * 1e3:.3f} mV "
        "lower, because IBIAS, where the RO string ends, follows OUT. The input device M1, "
        f"which carries {figures['id_input_a'] * 1e9:.2f} nA with "
        f"{figures['gm_input_s'] * 1e6:.3f} uS "
        "at the quiescent point, then carries less bias current, about "
        f"{100 * (1 - math.exp(-figures['gm_input_s'] / figures['id_input_a'] * nb_drop)):.1f}% "
        "less in weak inversion, and its rectified current falls with it. The held bench was "
        "therefore run a second time with its hold at the preset, again with the tighter "
        "tolerances and at all three steps.",
        "",
    ]


def held_table(page):
    analysis, held_fine, preset_fine, preset_base = (page.analysis, page.held_fine,
                                                     page.preset_fine, page.preset_base)
    return [
        "The following table gives the two held runs, extrapolated from the two finer steps. "
        "The net holding current is the holding current with the carrier, positive where OUT, "
        "released, would fall below the hold.",
        "",
        "| Hold | Holding current without the carrier (pA) | Rectified current (pA) | "
        "Net holding current (pA) |",
        "|---|---:|---:|---:|",
        f"| quiescent voltage | {analysis['held'][3] * 1e12:.2f} | {held_fine * 1e12:.2f} | "
        f"{(analysis['held'][3] + held_fine) * 1e12:.2f} |",
        f"| preset, {_mv(page.offset, 4)} mV below | {preset_base * 1e12:.2f} | "
        f"{preset_fine * 1e12:.2f} | {(preset_base + preset_fine) * 1e12:.2f} |",
        "",
        f"At the preset the carrier adds {100 * (1 - preset_fine / held_fine):.1f}% less current "
        "than at the quiescent voltage. Taken as linear between the two holds, the net "
        f"holding current falls to zero {_mv(analysis['crossing_v'], 4)} mV below the quiescent "
        "voltage, which is where OUT settles in the held view.",
        "",
    ]


def gate_offset(page):
    analysis = page.analysis
    first, last = page.run["bench_window"]
    return [
        f"The held bench averages periods {first} to {last} after the carrier starts. Over "
        "those periods the mean of the gate lies "
        + " and ".join(f"{-analysis['gate_offsets_v'][steps] * 1e6:.2f} uV (T/{steps})"
                       for steps in STEPS_PER_CYCLE)
        + " below NB, and in the finer run it stays within "
        f"{GATE_RETURN_V * 1e6:g} uV of NB only from "
        f"period {analysis['gate_return']} "
        f"({analysis['gate_return'] * page.period * 1e6:.2f} us) on. An offset that does not "
        "move with the step belongs to the circuit, not to the integration. A likely cause is "
        "the charge that the gate's nonlinear capacitance takes from the gate node when the "
        "carrier starts, which RB1 returns from NB, but these runs do not separate it. At the "
        "gm of M1 it takes "
        f"{analysis['shortfall_a'] * 1e12:.1f} pA off the current that the held bench reads. "
        "With that current added at both holds, an estimate that neglects the small change of "
        f"gm between them, the zero crossing moves to {_mv(analysis['crossing_gate_v'], 4)} mV.",
        "",
    ]


# Section 7
def comparison_table(page):
    info, analysis, rout, against = page.info, page.analysis, page.rout, page.against
    _, fine_steps = STEPS_PER_CYCLE
    fine, square, bench = analysis["fine_v"], analysis["square_v"], page.bench
    crossing, gate_crossing = analysis["crossing_v"], analysis["crossing_gate_v"]
    quasistatic, held_fine = page.quasistatic, page.held_fine
    return [
        "## 7 Comparison",
        "",
        "The following table compares the long transient with the detect bench, the held "
        "bench at the tighter tolerances, and the quasi-static figure of the second opinion "
        "(Section 7.4). A current taken at the quiescent voltage is converted with the "
        f"{rout / 1e6:.3f} Mohm of the AC run, as the detect bench does.",
        "",
        "| Source | Change of OUT (mV) | Against the long transient |",
        "|---|---:|---:|",
        f"| Long transient, extrapolated | {_mv(page.linear)} | |",
        f"| Long transient, T/{fine_steps} | {_mv(fine)} | {against(fine)} |",
        f"| Long transient, extrapolated for an error as the square of the step | "
        f"{_mv(square)} | {against(square)} |",
        f"| Detect bench, one hold, dv_out_mv ({bench / rout * 1e12:.1f} pA) | {_mv(bench)} | "
        f"{against(bench)} |",
        *([f"| Detect bench, two holds, dv_out_mv | {info['two_hold_mv']:.3f} | "
           f"{against(info['two_hold_mv'] * 1e-3)} |"] if info["two_hold_mv"] else []),
        f"| Quasi-static average ({info['quasistatic_pa']:.1f} pA) | {_mv(quasistatic * rout)} | "
        f"{against(quasistatic * rout)} |",
        f"| Held bench at the quiescent voltage, tighter tolerances ({held_fine * 1e12:.1f} pA) | "
        f"{_mv(held_fine * rout)} | {against(held_fine * rout)} |",
        f"| Held bench at both holds, zero crossing | {_mv(crossing)} | {against(crossing)} |",
        f"| The same with the gate's offset added (estimate) | {_mv(gate_crossing)} "
        f"| {against(gate_crossing)} |",
        "",
    ]


def comparison_summary(page):
    info, analysis, against = page.info, page.analysis, page.against
    linear, bench, quasistatic = page.linear, page.bench, page.quasistatic * page.rout
    held_fine, shortfall = page.held_fine, analysis["shortfall_a"]
    window_values = [extrapolated(coarser, finer) for _, coarser, finer in page.windows()]
    window_values.append(analysis["square_v"])
    return [
        f"The long transient gives {_mv(linear)} mV. The detect bench's {_mv(bench)} mV lies "
        f"{against(bench)} from it and the quasi-static {_mv(quasistatic)} mV "
        f"{against(quasistatic)}. Both have the sense of the long transient and lie "
        f"within {100 * max(abs(bench / linear - 1), abs(quasistatic / linear - 1)):.1f}% "
        "of it, far inside the factor of 2 that a second opinion must catch. The runs above "
        "separate three effects that the bench's one-hold figure leaves out: the fall of the "
        "rectified current as OUT settles "
        f"({100 * (1 - page.preset_fine / held_fine):.1f}%), the chord resistance of OUT "
        f"({100 * (page.chord / page.rout - 1):+.2f}% against the small-signal value), and the "
        f"gate's offset in the bench's window ({shortfall * 1e12:.1f} pA, "
        f"{100 * shortfall / held_fine:.1f}%). They partly cancel. The held "
        f"estimate that takes all three lies {against(analysis['crossing_gate_v'])} from the "
        "long transient, and these runs do not explain the rest. The spread of the long "
        f"transient over its fit windows and its two extrapolations is "
        f"{_mv(max(window_values) - min(window_values))} mV.",
        "",
        *([f"The bench with its second hold was run once at tt 27 C outside the commands of "
           "Section 2, from its committed deck with the model lines of that corner and at the "
           "ngspice defaults, and read by its post script. It gives "
           f"{info['two_hold_mv']:.3f} mV, {against(info['two_hold_mv'] * 1e-3)} from the long "
           "transient. Its two holds take the first two effects into account but not the "
           "gate's offset in its window, which lowers the current at both holds.", ""]
          if info["two_hold_mv"] else []),
    ]


# Sections 8 and 9
def assumptions(page):
    return [
        "## 8 Assumptions",
        "",
        "The result rests on the following assumptions:",
        "",
        "1. The carrier acts on the slow nodes as a current step at OUT, so the release's s(t) "
        "describes the drift. An effect of the carrier on another slow node (NB, IBIAS) that "
        "does not pass through OUT would take another shape.",
        "2. OUT responds linearly between the preset and the settled voltage, which lie "
        f"{_mv(abs(page.bench - page.linear))} mV apart.",
        "3. The gate's return to its bias and the charge that the carrier's start leaves on OUT "
        f"follow s'(t) from {FIT_START_S * 1e6:g} us on. Section 5 gives the effect of the "
        "window's start.",
        "4. The step error of the settled change goes as the step, as the bench assumes for its "
        "held current. Section 5 also gives the figure for an error that goes as its square.",
        "5. The tolerances of Section 4 leave no drift that matters.",
        "",
    ]


def not_run(page):
    return [
        "## 9 Not run",
        "",
        "The carrier runs were not continued to full settling, and the carrier ran only at 0 "
        "degrees, so its linear feedthrough at the start is fitted, not cancelled. Only tt 27 C "
        "on the schematic was run, with no other corner, extracted netlist or mismatch sample. "
        "The quasi-static sweep was not run again, and its figure is that of its own run. The "
        "detect bench's one-hold run was not repeated at the ngspice defaults, and its figures "
        "at the defaults are read from the log of its earlier run at tt 27 C. No run checks "
        "the linear extrapolation in the step with a third step.",
        "",
    ]


SECTIONS = (run_design, command_table, deck_table, output_node, release_table,
            chord_resistance, tolerance_table, held_tolerance_table, fit_table, window_table,
            preset_bias, held_table, gate_offset, comparison_table, comparison_summary,
            assumptions, not_run)


def report(info, run, analysis):
    page = Page(info, run, analysis)
    return "\n".join(line for section in SECTIONS for line in section(page))


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def arguments():
    parser = argparse.ArgumentParser(prog="python -m fleck.detector.long_transient",
                                     description="Detect bench conversion with OUT free")
    parser.add_argument("--record", default="designs/envelope_detector.record.toml")
    parser.add_argument("--network", default="designs/envelope_detector_network.record.toml")
    parser.add_argument("--cells", default="build/cells/envelope_detector.spice")
    parser.add_argument("--bench-post", required=True,
                        help="post.log of the detect bench at tt 27 C, for dv_out_mv")
    parser.add_argument("--quasistatic-pa", type=float, required=True,
                        help="rectified current of the quasi-static second opinion")
    parser.add_argument("--runs", default="build/runs/long_transient")
    parser.add_argument("--run-us", type=float, default=RUN_S * 1e6)
    parser.add_argument("--fit-start-us", type=float, default=FIT_START_S * 1e6)
    parser.add_argument("--bench-deck", default="build/det_detect/spec/detect/tt_27c/run.sp",
                        help="rendered run of the detect bench at tt 27 C, run again with the "
                             "tolerances of the long runs")
    parser.add_argument("--two-hold-post",
                        help="post.log of a run of the detect bench with its second hold at "
                             "tt 27 C, made outside this command")
    parser.add_argument("--resume", action="store_true",
                        help="run only the decks that have not finished in the run folders")
    parser.add_argument("-o", "--report", default="doc/reports/detect_long_transient.md")
    return parser


def bench_change_mv(path):
    return printed_value(_log_text(path, "detect bench post log"), "dv_out_mv")


def command_history(stamp, command, ran):
    """Commands that made the run folders, with this one added when it ran a deck."""
    if ran:
        history = text_lines(stamp, "commands") if stamp.is_file() else []
        write_atomic(stamp, "\n".join(history + [
            "\t".join([datetime.date.today().isoformat(), command, " ".join(ran)])]) + "\n")
    commands = [line.split("\t") for line in text_lines(stamp, "commands")]
    if not commands or any(len(fields) != 3 for fields in commands):
        raise BenchError(f"{stamp}: garbled, each line must hold a date, a command and decks")
    return commands


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    args = arguments().parse_args(argv)
    command = shlex.join(["python", "-m", "fleck.detector.long_transient", *argv])

    try:
        bench_mv = bench_change_mv(args.bench_post)
        if not bench_mv > 0:
            raise BenchError(f"dv_out_mv = {bench_mv} must be positive")
        circuit, values, kit = bench_circuit(args.record, args.network)
        run = run_all(args, circuit, values, kit, bench_mv, args.resume)
        commands = command_history(Path(args.runs) / COMMAND_NAME, command, run["ran"])
        analysis = analyse(args.runs, run, args.fit_start_us * 1e-6,
                           Path(args.bench_deck).with_name("run.log"))
        two_hold = bench_change_mv(args.two_hold_post) if args.two_hold_post else None
        info = {"commands": commands, "bench_mv": bench_mv, "two_hold_mv": two_hold,
                "command": command, "ran": run["ran"], "quasistatic_pa": args.quasistatic_pa}
        write_atomic(args.report, report(info, run, analysis))
    except FleckError as error:
        print(f"fleck.detector.long_transient: error: {error}", file=sys.stderr)
        return 1

    for steps in STEPS_PER_CYCLE:
        change = analysis["results"][steps]["change_v"]["release"]
        print(f"T/{steps}: settled change {change * 1e3:.4f} mV")
    print(f"extrapolated {analysis['linear_v'] * 1e3:.4f} mV, detect bench {bench_mv:.4f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
