# ==============================================================================
# post.py    Figures of the step attenuator and envelope detector benches
# ==============================================================================

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from fleck.errors import BenchError, FleckError
from fleck.text import finite_number
from fleck.touchstone import numbers, read_touchstone, text_lines

STATES      = ("00", "01", "10", "11")
STEPS_DB    = {"01": 4.0, "10": 4.0, "11": 8.0}
FREQ_TOL_HZ = 1.0e3


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def read_ports(path):
    """Frequencies and complex V(1), V(2), I(VP1), I(VP2) written by wrdata."""
    rows = []
    for number, line in enumerate(text_lines(path, "port data"), 1):
        if line.strip():
            rows.append(numbers(line, 12, f"{path}:{number}"))
    if not rows:
        raise BenchError(f"{path}: no data")
    data = np.array(rows)
    freq = data[:, 0]
    for column in (3, 6, 9):
        if not np.allclose(data[:, column], freq, rtol=0, atol=FREQ_TOL_HZ):
            raise BenchError(f"{path}: the vectors do not share one frequency axis")
    values = data[:, 1::3] + 1j * data[:, 2::3]
    return freq, values


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def _index(freq, frequency, where):
    k = int(np.argmin(np.abs(freq - frequency)))
    if abs(freq[k] - frequency) > FREQ_TOL_HZ:
        raise BenchError(f"{where}: no point at {frequency:g} Hz")
    return k


def db(x):
    return 20.0 * np.log10(np.abs(x))


def wrapped_deg(angle):
    """Angle in degrees brought into -180 to 180."""
    return (angle + 180.0) % 360.0 - 180.0


def phase_spread_deg(phases):
    """Largest magnitude of the wrapped difference between any two phases."""
    values = list(phases.values())
    if len(values) < 2:
        raise BenchError("a phase difference needs at least two states")
    if not all(math.isfinite(value) for value in values):
        raise BenchError("a phase of S21 is not finite")
    return max(abs(wrapped_deg(b - a)) for a in values for b in values)


def sparam_figures(networks, frequency):
    """Figures at one frequency from the S matrices of the four states.

    networks maps each state code to (freq, s). The phase of S21 of each
    state is read at the frequency alone, so a sweep need not start below
    the band."""
    missing = [code for code in STATES if code not in networks]
    if missing:
        raise BenchError(f"states {', '.join(missing)} are missing")

    loss, s11, s22, phase = {}, {}, {}, {}
    for code in STATES:
        freq, s = networks[code]
        k = _index(freq, frequency, f"state {code}")
        loss[code] = -float(db(s[k, 1, 0]))
        s11[code] = -float(db(s[k, 0, 0]))
        s22[code] = -float(db(s[k, 1, 1]))
        phase[code] = float(np.degrees(np.angle(s[k, 1, 0])))

    errors = {code: abs(loss[code] - loss["00"] - step) for code, step in STEPS_DB.items()}
    return {
        "step_error_db":         max(errors.values()),
        "insertion_loss_db":     loss["00"],
        "return_loss_db":        min(s11.values()),
        "output_return_loss_db": min(s22.values()),
        "phase_spread_deg":      phase_spread_deg(phase),
    }, {"loss_db": loss, "step_error_db": errors, "s11_db": s11, "s22_db": s22, "phase_deg": phase}


def port_impedance(first, second):
    """Z of a two-port from two excitations: Z = V I^-1, with the current
    taken into the network (the port sources report it the other way)."""
    volts = np.stack([first[:, :2], second[:, :2]], axis=-1)
    amps = -np.stack([first[:, 2:], second[:, 2:]], axis=-1)
    if np.any(np.abs(np.linalg.det(amps)) == 0):
        raise BenchError("the two excitations are not independent")
    return volts @ np.linalg.inv(amps)


def skrf_delta_db(networks, impedances, z0, frequency):
    """Largest difference of |S21| and |S11| in dB at one frequency between
    the ngspice S-parameters and scikit-rf's conversion of Z."""
    import skrf

    worst = 0.0
    for code in STATES:
        freq, s = networks[code]
        zfreq, z = impedances[code]
        k = _index(freq, frequency, f"state {code}")
        j = _index(zfreq, frequency, f"state {code} port data")
        theirs = skrf.network.z2s(z[j:j + 1], z0)[0]
        for row, column in ((1, 0), (0, 0)):
            delta = abs(float(db(s[k, row, column]) - db(theirs[row, column])))
            if not math.isfinite(delta):
                raise BenchError(f"state {code}: S{row + 1}{column + 1} is not finite")
            worst = max(worst, delta)
    return worst


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def sparam_bench(folder, frequency):
    folder = Path(folder)
    networks, impedances, z0 = {}, {}, None
    for code in STATES:
        freq, s, ref = read_touchstone(folder / f"sparam_{code}.s2p")
        if z0 is not None and ref != z0:
            raise BenchError(f"state {code}: reference impedance {ref} ohm differs from {z0} ohm")
        z0 = ref
        networks[code] = (freq, s)
        f1, first = read_ports(folder / f"ports_{code}_p1.txt")
        f2, second = read_ports(folder / f"ports_{code}_p2.txt")
        if len(f1) != len(f2) or np.any(np.abs(f1 - f2) > FREQ_TOL_HZ):
            raise BenchError(f"state {code}: the two AC runs have different frequencies")
        impedances[code] = (f1, port_impedance(first, second))

    figures, detail = sparam_figures(networks, frequency)
    figures["skrf_delta_db"] = skrf_delta_db(networks, impedances, z0, frequency)
    return figures, detail


def log_values(log_text, name):
    """Values that a deck printed as "name = value", with a two-digit index
    in place of XX in the name, keyed by that index."""
    prefix, suffix = name.split("XX")
    pattern = re.compile(rf"^\s*{re.escape(prefix)}(\d\d){re.escape(suffix)}\s*=\s*(\S+)\s*$")
    values = {}
    for line in log_text.splitlines():
        match = pattern.match(line)
        if not match:
            continue
        index, text = match.groups()
        label = f"{prefix}{index}{suffix}"
        value = finite_number(text, BenchError, f"{label} = {text}")
        if index in values:
            raise BenchError(f"{label} is printed twice")
        values[index] = value
    return values


def supply_figures(log_text):
    """Largest static current of the four states from the bench's log."""
    currents = log_values(log_text, "idd_XX_na")
    missing = [code for code in STATES if code not in currents]
    if missing:
        raise BenchError(f"no current printed for states {', '.join(missing)}")
    return {"idd_max_na": max(currents.values())}, currents


# ------------------------------------------------------------------------------
# Compression
# ------------------------------------------------------------------------------

def read_waves(path):
    """Time and the two voltages written by wrdata on a uniform grid."""
    rows = []
    for number, line in enumerate(text_lines(path, "transient data"), 1):
        if line.strip():
            rows.append(numbers(line, 4, f"{path}:{number}"))
    if len(rows) < 2:
        raise BenchError(f"{path}: too few points")
    data = np.array(rows)
    if not np.allclose(data[:, 0], data[:, 2], rtol=0, atol=1e-15):
        raise BenchError(f"{path}: the two vectors do not share one time axis")
    step = np.diff(data[:, 0])
    if np.any(step <= 0) or np.ptp(step) > 1e-3 * step.mean():
        raise BenchError(f"{path}: the time grid is not uniform")
    return data[:, 0], data[:, 1], data[:, 3]


def fundamental(time, wave, frequency, cycles):
    """Peak amplitude at the frequency over the last whole cycles."""
    step = time[1] - time[0]
    per_cycle = 1.0 / (frequency * step)
    if abs(per_cycle - round(per_cycle)) > 1e-3:
        raise BenchError(f"the time step {step:g} s is no whole fraction of a period")
    count = int(round(per_cycle)) * cycles
    if count > len(time):
        raise BenchError(f"{len(time)} points hold fewer than {cycles} cycles")
    t, v = time[-count:], wave[-count:]
    return float(abs(2.0 / count * np.sum(v * np.exp(-2j * np.pi * frequency * t))))


def compression_point(points, limit_db=1.0):
    """Input power at which the gain has fallen by the limit from that of the
    lowest power, by linear interpolation, and whether the sweep reached it.

    points are (available input power, gain) in rising input power."""
    if len(points) < 2:
        raise BenchError("a power sweep needs at least two points")
    inputs = [p for p, _ in points]
    if any(b <= a for a, b in zip(inputs, inputs[1:])):
        raise BenchError("the input powers do not rise")
    target = points[0][1] - limit_db
    for (p0, g0), (p1, g1) in zip(points, points[1:]):
        if g1 <= target:
            return p0 + (p1 - p0) * (g0 - target) / (g0 - g1), True
    return points[-1][0], False


def available_powers(log_text):
    """Available input power of each point, as the deck printed it."""
    return {int(index): value for index, value in log_values(log_text, "available_dbm_XX").items()}


def compression_bench(folder, frequency, cycles=10, log_name="run.log"):
    """Input 1 dB compression point of a power sweep.

    The gain is the output fundamental over half the source's, so the
    interpolation that linearize applies to both cancels, and the input
    power is the available power that the deck printed."""
    folder = Path(folder)
    files = sorted(folder.glob("compression_*.txt"))
    if not files:
        raise BenchError(f"{folder}: no compression_*.txt files")
    expected = [f"compression_{k:02d}.txt" for k in range(len(files))]
    if [f.name for f in files] != expected:
        raise BenchError(f"{folder}: the power points are not numbered 00 to {len(files) - 1:02d}")
    powers = available_powers("\n".join(text_lines(folder / log_name, "bench log")))
    if sorted(powers) != list(range(len(files))):
        raise BenchError(f"{folder}: the log gives available powers for points "
                         f"{sorted(powers)}, not for the {len(files)} files")
    points = []
    for k, path in enumerate(files):
        time, source, output = read_waves(path)
        ratio = fundamental(time, output, frequency, cycles) / (
            fundamental(time, source, frequency, cycles) / 2.0)
        if not ratio > 0:
            raise BenchError(f"{path}: no output at {frequency:g} Hz")
        points.append((powers[k], 20.0 * math.log10(ratio)))
    p1db, reached = compression_point(points)
    return {"input_p1db_dbm": p1db}, {"points": points, "reached": reached}


# ------------------------------------------------------------------------------
# Detect
# ------------------------------------------------------------------------------

DETECT_RUNS   = ("base", "half", "tight")
DETECT_PHASES = ("0", "180")
CHECK_LIMIT   = 0.02      # change of the figure with the step halved or reltol tightened
GATE_LIMIT    = 0.10      # gate correction, against the rectified current
FAR_LIMIT     = 0.25      # net current at the second hold, against the first


def printed_value(log_text, name):
    """A value that a deck printed once as "name = value"."""
    found = [line.split("=", 1)[1].strip() for line in log_text.splitlines()
             if "=" in line and line.split("=", 1)[0].strip() == name]
    if len(found) != 1:
        raise BenchError(f"{name} is printed {len(found)} times, not once")
    return finite_number(found[0], BenchError, f"{name} = {found[0]}")


def held_current(log_text, hold, run, gm):
    """Net holding current of one hold and run: the mean of the carrier at 0
    and 180 degrees, with the gate's offset below its bias times gm added,
    and that correction."""
    current = sum(printed_value(log_text, f"ihold_{hold}_{run}_{phase}_a") for phase in DETECT_PHASES) / 2
    offset = sum(printed_value(log_text, f"dgate_{hold}_{run}_{phase}_v") for phase in DETECT_PHASES) / 2
    return current + gm * offset, gm * offset


def settled_offset(near, far, offset):
    """Offset of OUT below its quiescent voltage at which the net holding
    current with the carrier is zero, from its values at the quiescent
    voltage (near) and at the given offset (far), linear between them."""
    if not near > 0:
        raise BenchError(f"the net holding current at the quiescent voltage is {near:.4g} A, "
                         f"not positive")
    if not abs(far) <= FAR_LIMIT * near:
        raise BenchError(f"the net holding current at the second hold is {far:.4g} A, more than "
                         f"{100 * FAR_LIMIT:g}% of {near:.4g} A at the first, so the second hold "
                         f"lies too far from where OUT settles")
    return offset * near / (near - far)


def worst_change(settled, runs):
    """Largest relative move of the figure from the first run to any other,
    and the run that makes it."""
    first = settled[runs[0]]
    changes = {run: abs(settled[run] - first) / first for run in runs[1:]}
    run = max(changes, key=changes.get)
    return changes[run], run


def detect_figures(log_text, runs=DETECT_RUNS, limit=CHECK_LIMIT, gate_limit=GATE_LIMIT):
    """Change of OUT from the two holds of the detect bench, for each run:
    where the net holding current falls to zero between the quiescent
    voltage and the second hold. The first run gives the figure, and each
    other run (the step halved, reltol tightened) must stay within the limit
    of it."""
    rout = printed_value(log_text, "rout_ohm")
    if not rout > 0:
        raise BenchError(f"rout_ohm = {rout} must be positive")
    offset = printed_value(log_text, "hold2_offset_v")
    if not offset > 0:
        raise BenchError(f"hold2_offset_v = {offset} must be positive")
    base = {hold: printed_value(log_text, f"hold{hold}_base_a") for hold in (1, 2)}
    gm = {hold: printed_value(log_text, f"hold{hold}_gm_s") for hold in (1, 2)}
    for hold, value in gm.items():
        if not value > 0:
            raise BenchError(f"hold{hold}_gm_s = {value} must be positive")

    settled, rectified, corrections, far = {}, {}, {}, {}
    for run in runs:
        near, correction = held_current(log_text, 1, run, gm[1])
        far[run], _ = held_current(log_text, 2, run, gm[2])
        rectified[run] = near - base[1]
        if not rectified[run] > 0:
            raise BenchError(f"the rectified current of run {run} is {rectified[run]:.4g} A, "
                             f"not positive")
        if not abs(correction) <= gate_limit * rectified[run]:
            raise BenchError(f"the gate's offset moves the held current of run {run} by "
                             f"{correction:.4g} A, more than {100 * gate_limit:g}% of "
                             f"{rectified[run]:.4g} A, so the gate has not settled")
        corrections[run] = correction
        settled[run] = settled_offset(near, far[run], offset)

    change, worst = (0.0, None) if len(runs) == 1 else worst_change(settled, runs)
    if not change <= limit:
        raise BenchError(f"run {worst} moves the change of OUT by {100 * change:.2f}%, more than "
                         f"{100 * limit:g}% ({1e3 * settled[worst]:.5g} mV against "
                         f"{1e3 * settled[runs[0]]:.5g} mV)")

    gate = sum(printed_value(log_text, f"gate_{phase}_v") for phase in DETECT_PHASES) / 2
    first = runs[0]
    figures = {"dv_out_mv": settled[first] * 1e3}
    return figures, {"rectified_a": rectified[first], "settled_v": settled, "change": change,
                     "worst_run": worst, "rout_ohm": rout, "gate_v": gate,
                     "gate_correction_a": corrections[first], "second_a": far[first],
                     "vout_q_v": printed_value(log_text, "vout_q_v"),
                     "small_signal_mv": rectified[first] * rout * 1e3}


def sensitivity_dbm(available_dbm, dv_out_v, noise_v):
    """Input power at which the change of OUT is four times the rms noise,
    from the conversion at the available power, linear in power."""
    if not (dv_out_v > 0 and noise_v > 0):
        raise BenchError(f"conversion {dv_out_v} V and noise {noise_v} V must be positive")
    return available_dbm + 10.0 * math.log10(4.0 * noise_v / dv_out_v)


def noise_figures(log_text, available_dbm):
    """Sensitivity from the conversion of the noise bench's first run, which
    the detect bench checks at the same corner, and the integrated noise."""
    figures, detail = detect_figures(log_text, runs=DETECT_RUNS[:1])
    noise = printed_value(log_text, "vn_rms_v")
    detail["vn_rms_v"] = noise
    return {"mds_dbm": sensitivity_dbm(available_dbm, figures["dv_out_mv"] * 1e-3, noise),
            "vn_rms_uv": noise * 1e6}, detail


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="fleck.spice.post", description="Figures of a bench run")
    parser.add_argument("bench", choices=("sparam", "supply", "compression", "detect", "noise"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--frequency", type=float, default=2.45e9, help="Hz")
    parser.add_argument("--power", type=float, default=-40.0,
                        help="available power of the noise bench's tone, dBm")
    args = parser.parse_args(argv)
    if not args.dir:
        print("fleck.spice.post: error: no run folder (--dir or SIGNOFF_DIR)", file=sys.stderr)
        return 2

    try:
        if args.bench == "sparam":
            figures, detail = sparam_bench(args.dir, args.frequency)
            for code in STATES:
                print(f"state {code}: loss {detail['loss_db'][code]:.4f} dB, "
                      f"S11 {-detail['s11_db'][code]:.3f} dB, S22 {-detail['s22_db'][code]:.3f} dB, "
                      f"phase {detail['phase_deg'][code]:.3f} deg")
        elif args.bench == "compression":
            figures, detail = compression_bench(args.dir, args.frequency)
            for available, gain in detail["points"]:
                print(f"input {available:+.2f} dBm: gain {gain:.4f} dB")
            if not detail["reached"]:
                print("the gain does not fall by 1 dB within the sweep: input_p1db_dbm is the top "
                      "of the sweep, a lower bound")
        elif args.bench in ("detect", "noise"):
            log = read_log(Path(args.dir) / "run.log")
            if args.bench == "detect":
                figures, detail = detect_figures(log)
            else:
                figures, detail = noise_figures(log, args.power)
            for run, value in detail["settled_v"].items():
                print(f"run {run}: change of OUT {value * 1e3:.4f} mV")
            print(f"rectified current {detail['rectified_a'] * 1e12:.4f} pA with "
                  f"{detail['gate_correction_a'] * 1e12:.4f} pA for the gate's offset; gate "
                  f"amplitude {detail['gate_v'] * 1e3:.3f} mV; OUT {detail['rout_ohm'] / 1e6:.3f} "
                  f"Mohm at {detail['vout_q_v']:.4f} V")
            print(f"small-signal change {detail['small_signal_mv']:.4f} mV; net holding current "
                  f"{detail['second_a'] * 1e12:.3f} pA at the second hold")
            if detail["worst_run"]:
                print(f"largest move of the figure: {100 * detail['change']:.3f}% in run "
                      f"{detail['worst_run']}")
        else:
            figures, _ = supply_figures(read_log(Path(args.dir) / "run.log"))
    except FleckError as error:
        print(f"fleck.spice.post: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def read_log(path):
    return "\n".join(text_lines(path, "bench log"))


if __name__ == "__main__":
    sys.exit(main())
