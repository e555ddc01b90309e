# ==============================================================================
# stage_report.py    One extracted stage at the locked corners
# ==============================================================================

import argparse
import cmath
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from fleck.attenuator.loop import (PARAMETERS, STATES as CODES, centred_worst_error, corner_figures,
                                   expected_figures, loop_deck, s_parameters, sparameter_echoes)
from fleck.attenuator.render import stage_extractor
from fleck.attenuator.switch import diffusion
from fleck.attenuator.switch_table import load_switch_table, ron_per_um
from fleck.errors import FleckError, SimulationError
from fleck.record import load_record
from fleck.resistors import exact_length, segment_resistance
from fleck.spice.corners import header, locked_corners
from fleck.spice.ngspice import run_deck

STATES  = ("through", "attenuating")
WORKERS = 2

# Rival cell: the tracking switch M3 in series with Rs
M3_FINGER_UM   = 5.0
M3_WIRING_FF   = 10.0
M3_GATE_LENGTH = 4.0
STEP_DB        = 4.0


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
# Each state has two copies of the stage between z0 terminations, one driven
# at IN and one at OUT, so that one AC run gives S11, S21 and S22.

def stage_deck(kit, corner, netlist, cell, frequency_hz, z0=50.0):
    lines = [f"* single {cell} at {corner.name} ({corner})", header(kit, corner).rstrip(),
             "", netlist.rstrip(), "", "VHI hi 0 {vdd}"]
    for state in STATES:
        gates = "hi 0" if state == "through" else "0 hi"
        for way in ("f", "r"):
            drive, far = (f"i{way}{state}", f"o{way}{state}")
            tag = f"{way}{state}"
            lines += [f"VS{tag} s{tag} 0 dc 0 ac 1",
                      f"RS{tag} s{tag} {drive if way == 'f' else far} {z0:g}",
                      f"X{tag} {drive} {far} {gates} 0 {cell}",
                      f"RL{tag} {far if way == 'f' else drive} 0 {z0:g}"]
    lines += ["", ".control", f"ac lin 1 {frequency_hz:.9g} {frequency_hz:.9g}"]
    for state in STATES:
        vectors = {"s21": f"2*v(of{state})", "s11": f"2*v(if{state})-1",
                   "s22": f"2*v(or{state})-1"}
        for part, vector in vectors.items():
            for kind, function in (("re", "real"), ("im", "imag")):
                name = f"{part}_{state}_{kind}"
                lines += [f"let {name} = {function}({vector})", f'echo "{name} = $&{name}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def expected():
    return [f"{part}_{state}_{kind}" for state in STATES for part in ("s21", "s11", "s22")
            for kind in ("re", "im")]


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def stage_figures(figures):
    """Loss, return losses and phase of each state, and the step and phase
    difference of the attenuating state against the through state."""
    result = {}
    for state in STATES:
        s = {part: complex(figures[f"{part}_{state}_re"], figures[f"{part}_{state}_im"])
             for part in ("s21", "s11", "s22")}
        if not all(math.isfinite(abs(v)) for v in s.values()) or abs(s["s21"]) == 0:
            raise SimulationError(f"state {state} has S-parameters {s}")
        result[state] = {
            "loss_db":   -20.0 * math.log10(abs(s["s21"])),
            "input_return_db":  math.inf if s["s11"] == 0 else -20.0 * math.log10(abs(s["s11"])),
            "output_return_db": math.inf if s["s22"] == 0 else -20.0 * math.log10(abs(s["s22"])),
            "s21":       s["s21"],
        }
    through, attenuating = result["through"], result["attenuating"]
    return {
        "through_loss_db":   through["loss_db"],
        "step_db":           attenuating["loss_db"] - through["loss_db"],
        "phase_diff_deg":    math.degrees(cmath.phase(attenuating["s21"] / through["s21"])),
        "through_return_db": min(through["input_return_db"], through["output_return_db"]),
        "attenuating_return_db": min(attenuating["input_return_db"],
                                     attenuating["output_return_db"]),
    }


def measure(netlist, cell, kit, run_root, frequency_hz=2.45e9, corners=None):
    """Figures of one extracted stage at each locked corner."""
    corners = corners or locked_corners()

    def one(corner):
        deck = stage_deck(kit, corner, netlist, cell, frequency_hz)
        return corner.name, stage_figures(run_deck(deck, Path(run_root) / corner.name,
                                                   expect=expected()))

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return dict(pool.map(one, corners))


# ------------------------------------------------------------------------------
# Rival cell
# ------------------------------------------------------------------------------
# The rival puts a tracking switch M3, driven by VGB, in series with Rs on
# the extracted stage. Rs is shortened by Ron3 at tt 27 C so that the
# attenuating arm keeps its value there, and each M3 terminal gets an
# estimated wiring capacitance to VSS, since M3 is not drawn.

def _base(node):
    return node.split("__")[0]


def with_tracking_switch(netlist, record, ron_um_ohm_um, width_um):
    fingers = round(width_um / M3_FINGER_UM)
    if fingers < 2 or fingers % 2:
        raise SimulationError(f"M3 of {width_um} um is no even number of {M3_FINGER_UM} um fingers")
    rs = record["rs"]
    ron3 = ron_um_ohm_um / width_um
    segment = (rs["total_ohm"] - ron3) * rs["count"]
    if segment <= segment_resistance(rs["width_um"], 0.0):
        raise SimulationError(f"Ron3 of {ron3:.2f} ohm leaves no length for the Rs segments")
    length = exact_length(rs["width_um"], segment)

    lines, moved = [], 0
    for line in netlist.splitlines():
        fields = line.split()
        if (line.startswith("X") and rs["device"] in fields and len(fields) > 4
                and {_base(fields[1]), _base(fields[2])} == {"IN", "OUT"}):
            fields = [("RS3" if _base(f) == "OUT" else f) if k in (1, 2) else f
                      for k, f in enumerate(fields)]
            fields = [f"l={length:.4f}" if f.startswith("l=") else f for f in fields]
            line, moved = " ".join(fields), moved + 1
        if line.strip().lower().startswith(".ends"):
            area = " ".join(f"{k}={v:.4f}" for k, v in diffusion(M3_FINGER_UM, fingers).items())
            lines += [f"XM3 RS3 G3 OUT VSS sky130_fd_pr__nfet_01v8 W={M3_FINGER_UM:g} L=0.15 "
                      f"nf=1 m={fingers} {area}",
                      f"XRG3 VGB G3 VSS {record['gate']['device']} l={M3_GATE_LENGTH:g}",
                      f"CM3A RS3 VSS {M3_WIRING_FF:g}f",
                      f"CM3B OUT VSS {M3_WIRING_FF:g}f"]
        lines.append(line)
    if moved != rs["count"]:
        raise SimulationError(f"found {moved} active Rs segments in the netlist, "
                              f"not the record's {rs['count']}")
    return "\n".join(lines) + "\n"


def spread(figures):
    steps = [f["step_db"] for f in figures.values()]
    return max(steps) - min(steps)


# ------------------------------------------------------------------------------
# Two cascaded stages
# ------------------------------------------------------------------------------

def pair_deck(kit, corner, netlist, cell, frequency_hz):
    """The loop's deck of two cascaded stages in four states, for a fixed netlist."""
    unused = {name: 1.0 for name in PARAMETERS}
    deck = loop_deck(kit, corner, netlist, cell, unused, frequency_hz)
    control = [".control", f"ac lin 1 {frequency_hz:.9g} {frequency_hz:.9g}",
               *sparameter_echoes(CODES), ".endc"]
    return deck.replace("\n.end\n", "\n" + "\n".join(control) + "\n.end\n")


def measure_pair(netlist, cell, kit, run_root, frequency_hz=2.45e9, corners=None):
    corners = corners or locked_corners()

    def one(corner):
        deck = pair_deck(kit, corner, netlist, cell, frequency_hz)
        figures = run_deck(deck, Path(run_root) / corner.name, expect=expected_figures())
        return corner.name, corner_figures(s_parameters(figures), STEP_DB)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return dict(pool.map(one, corners))


def pair_summary(figures):
    """Worst figures of two cascaded stages over the corners."""
    errors = [f.error_db["11"] for f in figures.values()]
    return {
        "spread_8db":      max(errors) - min(errors),
        "centred_error_db": centred_worst_error(figures),
        "worst_loss_db":   max(f.loss_db["00"] for f in figures.values()),
        "worst_return_db": min(min(f.return_db.values()) for f in figures.values()),
        "worst_phase_deg": max(max(f.phase_deg.values()) - min(f.phase_deg.values())
                               for f in figures.values()),
    }


def pair_line(summary):
    return (f"two stages: 8 dB step spread {summary['spread_8db']:.3f} dB, centred step error "
            f"{summary['centred_error_db']:.3f} dB, worst 0 dB loss {summary['worst_loss_db']:.3f} dB, "
            f"worst return loss {summary['worst_return_db']:.2f} dB, phase spread "
            f"{summary['worst_phase_deg']:.2f} deg")


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

COLUMNS = (("through_return_db", "0 dB return loss (dB)", "{:.2f}"),
           ("attenuating_return_db", "4 dB return loss (dB)", "{:.2f}"),
           ("through_loss_db", "0 dB loss (dB)", "{:.3f}"),
           ("step_db", "Step (dB)", "{:.3f}"),
           ("phase_diff_deg", "Phase difference (deg)", "{:.2f}"))


def table(figures):
    lines = ["| Corner | " + " | ".join(title for _, title, _ in COLUMNS) + " |",
             "|---" * (len(COLUMNS) + 1) + "|"]
    for corner, values in figures.items():
        lines.append(f"| {corner} | " + " | ".join(form.format(values[key])
                                                     for key, _, form in COLUMNS) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="fleck.attenuator.stage_report",
                                     description="One extracted stage at the locked corners")
    parser.add_argument("record", help="design record of the stage")
    parser.add_argument("--extract", metavar="CONFIG", required=True)
    parser.add_argument("--runs", default="build/runs/stage_report")
    parser.add_argument("--rival-m3", type=float, nargs="*", metavar="WIDTH_UM", default=[],
                        help="also measure the rival cell with a tracking switch of these widths")
    parser.add_argument("--table", default="designs/tables/nfet_01v8_switch.csv",
                        help="switch table, for Ron3 of the rival cell")
    parser.add_argument("--pair", action="store_true",
                        help="also run two cascaded copies of each netlist")
    args = parser.parse_args(argv)
    try:
        record = load_record(args.record)
        cell, kit = record["design"]["cell"], record["design"]["kit"]
        extract = stage_extractor(args.extract, cell, kit, f"{args.runs}/layouts")
        netlist = extract(record, "stage")
        figures = measure(netlist, cell, kit, f"{args.runs}/corners")
        sys.stdout.write(table(figures))
        print(f"\nstep spread over the corners: {spread(figures):.3f} dB")
        if args.pair:
            print(pair_line(pair_summary(measure_pair(netlist, cell, kit, f"{args.runs}/pair"))))
        if args.rival_m3:
            ron = ron_per_um(load_switch_table(args.table), "tt_27c")
        for width in args.rival_m3:
            rival = with_tracking_switch(netlist, record, ron, width)
            figures = measure(rival, cell, kit, f"{args.runs}/rival_{width:g}")
            print(f"\nRival cell with M3 of {width:g} um (Ron3 {ron / width:.2f} ohm at tt 27 C)\n")
            sys.stdout.write(table(figures))
            print(f"\nstep spread over the corners: {spread(figures):.3f} dB")
            if args.pair:
                pair = measure_pair(rival, cell, kit, f"{args.runs}/rival_{width:g}_pair")
                print(pair_line(pair_summary(pair)))
    except FleckError as error:
        print(f"fleck.attenuator.stage_report: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
