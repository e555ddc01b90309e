# ==============================================================================
# quasistatic.py    Second opinion on the rectified current of the detect bench
# ==============================================================================
# Fleck architecture, Section 7.4: the rectified current of the input device
# is the quasi-static average of its drain current over one period of the
# gate voltage, less the current at the bias, from a DC sweep of the same
# device at the same bias and drain voltage. The detect bench's log gives
# the bias, the drain voltage, the gate amplitude and its own rectified
# current; this module sweeps the device and compares the two.

import argparse
import sys
from pathlib import Path

import numpy as np

from fleck.design import read_toml
from fleck.errors import BenchError, FleckError
from fleck.spice.corners import corner_by_name, header, locked_corners
from fleck.spice.ngspice import run_deck
from fleck.spice.post import detect_figures, printed_value, read_log

NFET    = "sky130_fd_pr__nfet_01v8"
POINTS  = 201          # sweep points across the gate swing
ANGLES  = 3600         # samples of one period of the gate voltage
AGREE   = 0.20         # largest relative difference of the two figures


def sweep_deck(kit, corner, unit_width_um, length_um, units, drain_v, low_v, high_v):
    step = (high_v - low_v) / (POINTS - 1)
    return "\n".join([
        f"* drain current of the input device over its gate swing at {corner.name}",
        header(kit, corner),
        "VG G 0 0",
        f"VD D 0 {drain_v:.9g}",
        f"XM1 D G 0 0 {NFET} W={unit_width_um:.3f} L={length_um:.3f} nf=1 m={units}",
        ".control",
        "set num_threads=1",
        f"dc VG {low_v:.9g} {high_v + step / 2:.9g} {step:.9g}",
        "wrdata sweep.txt -i(VD)",
        ".endc",
        ".end",
        ""])


def quasistatic_average(gate_v, current_a, bias_v, amplitude_v):
    """Mean of I(bias + A cos theta) over one period, less I(bias)."""
    theta = np.linspace(0.0, 2 * np.pi, ANGLES, endpoint=False)
    swing = bias_v + amplitude_v * np.cos(theta)
    if swing.min() < gate_v[0] - 1e-12 or swing.max() > gate_v[-1] + 1e-12:
        raise BenchError("the sweep does not cover the gate swing")
    return float(np.mean(np.interp(swing, gate_v, current_a)) - np.interp(bias_v, gate_v, current_a))


def read_sweep(path):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: sweep not readable ({error})") from None
    if data.shape[1] != 2 or data.shape[0] != POINTS or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: sweep has {data.shape[0]} rows of {data.shape[1]} columns, "
                         f"not {POINTS} of 2")
    return data[:, 0], data[:, 1]


def second_opinion(log_path, record_path, run_dir, corner_name="tt_27c"):
    log = read_log(Path(log_path))
    _, detail = detect_figures(log)
    bias, drain, amplitude = printed_value(log, "vgate_q_v"), detail["vout_q_v"], detail["gate_v"]
    record = read_toml(record_path, "design record")
    device = record["input"]
    corner = corner_by_name(locked_corners(), corner_name)
    deck = sweep_deck(record["design"]["kit"], corner, device["unit_width_um"], device["length_um"],
                      device["units"], drain, bias - 1.2 * amplitude, bias + 1.2 * amplitude)
    run_deck(deck, run_dir)
    gate, current = read_sweep(Path(run_dir) / "sweep.txt")
    average = quasistatic_average(gate, current, bias, amplitude)
    return detail["rectified_a"], average, {"bias_v": bias, "drain_v": drain,
                                            "amplitude_v": amplitude}


def agree(bench_a, average_a, limit=AGREE):
    """Same sense and within the limit of each other, relative to the average."""
    if not average_a > 0:
        raise BenchError(f"the quasi-static average is {average_a:.4g} A, not positive")
    return bench_a > 0 and abs(bench_a - average_a) / average_a <= limit


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fleck.detector.quasistatic",
                                     description="Second opinion on the detect bench")
    parser.add_argument("log", help="run.log of the detect bench at tt 27 C")
    parser.add_argument("--record", required=True, help="design record of the detector")
    parser.add_argument("--runs", default="build/runs/quasistatic")
    args = parser.parse_args(argv)
    try:
        bench, average, where = second_opinion(args.log, args.record, args.runs)
        ok = agree(bench, average)
    except FleckError as error:
        print(f"fleck.detector.quasistatic: error: {error}", file=sys.stderr)
        return 2
    print(f"gate bias {where['bias_v']:.4f} V, amplitude {where['amplitude_v'] * 1e3:.3f} mV, "
          f"drain {where['drain_v']:.4f} V")
    print(f"rectified current: bench {bench * 1e12:.2f} pA, quasi-static average "
          f"{average * 1e12:.2f} pA, {100 * (bench - average) / average:+.1f}% "
          f"(limit {100 * AGREE:.0f}%)")
    if not ok:
        print("fleck.detector.quasistatic: the two figures do not agree")
        return 1
    print("fleck.detector.quasistatic: the two figures agree")
    return 0


if __name__ == "__main__":
    sys.exit(main())
