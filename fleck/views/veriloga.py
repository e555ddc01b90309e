# ==============================================================================
# veriloga.py    Verilog-A view of the step attenuator and its comparison
# ==============================================================================

import argparse
import math
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import jinja2

from fleck.attenuator.capacitance import (RF_NODES, leg_elements, netlist_text, read_netlist,
                                          shunt_capacitance)
from fleck.attenuator.switch_table import coff_per_um, load_switch_table, ron_per_um
from fleck.design import load_block, read_toml
from fleck.errors import BenchError, DesignError, FleckError, SimulationError
from fleck.record import RULE, load_record, write_atomic
from fleck.relations import parallel
from fleck.render import environment
from fleck.spice.corners import corner_by_name, header, locked_corners
from fleck.spice.ngspice import LOG_NAME, parse_figures, run_deck
from fleck.spice.post import STATES, sparam_figures
from fleck.touchstone import read_touchstone

ROOT         = Path(__file__).resolve().parents[2]
DESIGN       = ROOT / "designs" / "step_attenuator.toml"
RECORD       = ROOT / "designs" / "pi_stage.record.toml"
TABLE        = ROOT / "designs" / "tables" / "nfet_01v8_switch.csv"
TEMPLATE     = "step_attenuator.va.j2"
CELL         = "step_attenuator"
STAGE        = "pi_stage"
KIT          = "sky130A"
CORNER       = "tt_27c"
RON_MATCH    = 1e-3
LUMPED_MATCH = 1e-6
DRIVE_V      = 1e-4

# Parasitics of the stage, with the keys and sections of the parasitics file
LUMPED_KEYS      = {"rs":    ("rs_ohm",   1.0),
                    "rp":    ("rp_ohm",   1.0),
                    "ron1":  ("ron1_ohm", 1.0),
                    "ron2":  ("ron2_ohm", 1.0),
                    "coff1": ("coff1_ff", 1e15)}
EXTRA_KEYS       = ("through_ohm", "rswitch_ohm", "rarray_ohm", "rleg_in_ohm", "rleg_out_ohm",
                    "cnode_in_ff", "cnode_out_ff")
ATTENUATING_KEYS = ("cnode_att_in_ff", "cnode_att_out_ff", "cseries_att_ff")
STAGE_PORTS      = ("IN", "OUT", "VG", "VGB", "VSS")
ADMITTANCES      = ("y11_real_s", "y11_imag_s", "y12_real_s", "y12_imag_s", "y22_real_s",
                    "y22_imag_s")
STATE_GATES      = {"through": ("hi", "0"), "attenuating": ("0", "hi")}
PORT_OFFSETS     = (("ports_above", DRIVE_V), ("ports_below", -DRIVE_V))

STEP_TOL_DB   = 0.10
LOSS_TOL_DB   = 0.15
PHASE_TOL_DEG = 3.0

OPENVAF_TIMEOUT_S = 120
COLUMN            = 12


# ------------------------------------------------------------------------------
# Values from the record and the switch table
# ------------------------------------------------------------------------------

def _number(record, path, table, key, least=0.0):
    section = record
    for name in table.split("."):
        section = section.get(name) if isinstance(section, dict) else None
    value = section.get(key) if isinstance(section, dict) else None
    if value is None:
        raise DesignError(f"{path}: missing key {table}.{key}")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DesignError(f"{path}: {table}.{key} = {value!r} is not a number")
    if not value > least:
        raise DesignError(f"{path}: {table}.{key} = {value!r} must be above {least:g}")
    return float(value)


def _fingers(record, path, key):
    value = record["switch"][key]
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise DesignError(f"{path}: switch.{key} = {value!r} is not a finger count")
    return value


def lumped_values(record_path, table_path):
    """Lumped values of the stage at tt 27 C in ohm and farad, and the record."""
    record = load_record(record_path)
    table = load_switch_table(table_path)

    # Switch widths
    series_fingers = _fingers(record, record_path, "series_fingers")
    shunt_fingers = _fingers(record, record_path, "shunt_fingers")
    series_width = series_fingers * _number(record, record_path, "switch", "series_finger_um")
    shunt_width = shunt_fingers * _number(record, record_path, "switch", "shunt_finger_um")

    # On-resistance of the record, held to the table it was sized from
    values = {
        "rs":   _number(record, record_path, "rs", "total_ohm"),
        "rp":   _number(record, record_path, "rp", "total_ohm"),
        "ron1": _number(record, record_path, "switch", "series_ron_ohm"),
        "ron2": _number(record, record_path, "switch", "shunt_ron_ohm"),
    }
    ron_um = ron_per_um(table, CORNER)
    for name, width in (("ron1", series_width), ("ron2", shunt_width)):
        if abs(values[name] * width / ron_um - 1.0) > RON_MATCH:
            raise DesignError(f"{record_path}: {name} = {values[name]:.6g} ohm over {width:g} um "
                              f"is not the {ron_um:.6g} ohm um of {table_path} at {CORNER}")

    # Off capacitance
    values["coff1"] = coff_per_um(table, CORNER, series_fingers) * series_width * 1e-15
    values["coff2"] = coff_per_um(table, CORNER, shunt_fingers) * shunt_width * 1e-15
    return values, record


def model_values(record_path, table_path, parasitics_path):
    """Parameters of the model: the lumped values and the parasitics of the
    extracted stage, in ohm and farad."""
    values, record = lumped_values(record_path, table_path)
    extras = read_parasitics(parasitics_path, values)
    values.update({
        "rswitch":       extras["rswitch_ohm"],
        "rarray":        extras["rarray_ohm"],
        "rleg_in":       extras["rleg_in_ohm"],
        "rleg_out":      extras["rleg_out_ohm"],
        "cnode_in":      extras["cnode_in_ff"] * 1e-15,
        "cnode_out":     extras["cnode_out_ff"] * 1e-15,
        "cnode_att_in":  extras["cnode_att_in_ff"] * 1e-15,
        "cnode_att_out": extras["cnode_att_out_ff"] * 1e-15,
        "cseries_att":   extras["cseries_att_ff"] * 1e-15,
    })
    return values, record, extras


# ------------------------------------------------------------------------------
# Parasitics of the extracted stage
# ------------------------------------------------------------------------------
# The resistive extras are the resistances of the extracted stage at the
# bench frequency less the lumped values of the record, and each node
# capacitance is the 0 dB shunt capacitance of the node less the part that
# its shunt leg takes. Ron1 and Ron2 are the switch table's values at
# VGS 1.8 V and VDS 10 mV, taken as the on-resistance near VDS 0. The decks
# hold the stage within 0.1 mV of VSS, and the change of the on-resistance
# between the two drain voltages is carried into the extras.
#
# The resistances are taken from the Y parameters at 2.45 GHz and not at DC,
# because the legs of the extracted stage conduct more there (198.4 against
# 203.3 ohm at IN). The device capacitance of each node is reached through
# contact and wiring resistance and through the gate and body resistors of
# M1 and M2.

def _stage_ports(path, cell):
    for line in netlist_text(path).splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            ports = words[2:]
            if sorted(ports) != sorted(STAGE_PORTS):
                raise DesignError(f"{path}: {cell} has the ports {' '.join(ports)}, "
                                  f"not {' '.join(STAGE_PORTS)}")
            return ports
    raise DesignError(f"{path}: no .subckt {cell}")


def measure_nodes(netlist, run_dir, frequency_hz, cell=STAGE, kit=KIT):
    """Shunt capacitance of IN and OUT in the 0 dB state in fF, whole and the
    part of it that the shunt leg takes."""
    stage = read_netlist(netlist, cell)
    copies = {"whole": stage.elements}
    for node in RF_NODES:
        leg = set(leg_elements(stage, node))
        if not leg:
            raise DesignError(f"{stage.source}: no shunt leg element at {node}")
        copies[f"{node} leg"] = [e for i, e in enumerate(stage.elements) if i not in leg]
    whole, drops, _ = shunt_capacitance(stage, run_dir, kit, CORNER, frequency_hz, copies)
    return {"node_in_ff":      whole["IN"],
            "leg_part_in_ff":  drops["IN leg"]["IN"],
            "node_out_ff":     whole["OUT"],
            "leg_part_out_ff": drops["OUT leg"]["OUT"]}


# ------------------------------------------------------------------------------
# Stage at the bench frequency
# ------------------------------------------------------------------------------
# The resistances of both states and the capacitances of the attenuating
# state are taken from the two-port Y parameters of the stage at the bench
# frequency. Copy a of the stage drives IN and copy b drives OUT, each port
# held by an AC voltage source, so that the port currents of the two copies
# are the columns of Y. The pi of the model has the arms Y11 + Y12 and
# Y22 + Y12 from IN and OUT to VSS and -Y12 from IN to OUT. Each resistance
# is the inverse of the real part of its arm, and each capacitance the
# imaginary part over omega. The deck prints Y with twelve digits, because a
# leg arm is the difference of two entries some eight times larger.
#
# In the attenuating state the leg is Ron2 + Rp + rleg, near 198 ohm, and the
# model holds it as a resistor, so that the whole of Im(Y11 + Y12) is placed
# at the node. A capacitance at the far end of M2 is read smaller by the
# square of (Rp + rleg) / (Ron2 + Rp + rleg), 0.85 with the lumped values and
# rleg, so that a capacitance as large as Coff2 (32 fF) there would be read
# 4.8 fF low. The imaginary part of the node admittance in the model is the
# measured one either way.
#
# The series arm of the attenuating state is the Rs path in parallel with the
# off M1 behind rswitch. The branch of M1 adds (omega C)^2 rswitch to
# Re(-Y12), near 1e-5 S against 0.036 S, which reads the Rs path 0.008 ohm
# low, and the model keeps that. The series capacitance Im(-Y12) / omega is
# held as Coff1 and an extra. In the 0 dB state the series arm is the Rs path
# in parallel with M1 and rswitch.
#
# With the ports at VSS, M2 conducts in the attenuating state with its drain
# and source at one DC voltage, where the model splits the channel charge by
# the sign of VDS. Each deck therefore holds both ports a small offset above
# or below VSS, which sets the sign in both legs, and Y is the mean of the
# two decks. M1 in the 0 dB state stays at VDS 0, where the two decks give
# through resistances 0.0003 ohm apart.
#
# In the 0 dB state 64.4 fF lies across the on M1 of the extracted stage, in
# parallel with Ron1 || Rs of near 6 ohm. In a hand calculation of the block
# at 2.45 GHz it adds 0.0007 dB to the 0 dB loss and takes at most
# 0.0007 dB from a step, so the model leaves it out.

def admittance_deck(kit, corner, netlist, ports, state, frequency_hz, offset_v, cell=STAGE):
    gate, gate_bar = STATE_GATES[state]
    lines = [f"* {state}-state admittance of {cell} at {corner.name} ({corner}), "
             f"ports {offset_v:+g} V from VSS", header(kit, corner).rstrip(),
             f'.include "{Path(netlist).resolve()}"', "", "VHI hi 0 {vdd}"]
    for way, levels in (("a", (1, 0)), ("b", (0, 1))):
        pins = {"IN": f"in_{way}", "OUT": f"out_{way}", "VG": gate, "VGB": gate_bar, "VSS": "0"}
        lines += ["", f"X{way} {' '.join(pins[port] for port in ports)} {cell}",
                  f"VIN_{way} in_{way} 0 dc {offset_v:.6g} ac {levels[0]}",
                  f"VOUT_{way} out_{way} 0 dc {offset_v:.6g} ac {levels[1]}"]

    # Current leaves a driven port through its source, so Y is -i()
    lines += ["", ".control", "set numdgt=12", f"ac lin 1 {frequency_hz:.9g} {frequency_hz:.9g}"]
    for name, source in (("y11", "VIN_a"), ("y12", "VIN_b"), ("y22", "VOUT_b")):
        lines += [f"let {name}_real_s = -real(i({source}))",
                  f"let {name}_imag_s = -imag(i({source}))"]
    lines += [f"print {name}" for name in ADMITTANCES]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_admittances(output, log_path=None):
    """Y11, Y12 and Y22 in S from the printed lines of an admittance deck."""
    figures = parse_figures(output, log_path)
    missing = [name for name in ADMITTANCES if name not in figures]
    if missing:
        where = f" (log {log_path})" if log_path else ""
        raise SimulationError(f"ngspice did not print {', '.join(missing)}{where}")
    return {name: complex(figures[f"{name}_real_s"], figures[f"{name}_imag_s"])
            for name in ("y11", "y12", "y22")}


def measure_admittances(netlist, run_dir, state, frequency_hz, cell=STAGE, kit=KIT):
    """Y11, Y12 and Y22 of the stage in S in one state, the mean of the two
    port offsets."""
    corner = corner_by_name(locked_corners(), CORNER)
    ports = _stage_ports(netlist, cell)
    runs = []
    for folder, offset in PORT_OFFSETS:
        folder = Path(run_dir) / folder
        output = run_deck(admittance_deck(kit, corner, netlist, ports, state, frequency_hz,
                                          offset, cell),
                          folder, timeout_s=900, figures=False)
        runs.append(read_admittances(output, folder / LOG_NAME))
    return {name: sum(run[name] for run in runs) / len(runs) for name in runs[0]}


def _arm_resistance(name, admittance, where):
    if not (math.isfinite(admittance.real) and admittance.real > 0):
        raise DesignError(f"{where}: {name} has a conductance of {admittance.real:.6g} S, "
                          "which is not a resistance")
    return 1.0 / admittance.real


def _arm_capacitance_ff(name, admittance, omega, where):
    if not math.isfinite(admittance.imag):
        raise DesignError(f"{where}: {name} has a susceptance of {admittance.imag!r} S")
    return 1e15 * admittance.imag / omega


def band_figures(through, attenuating, frequency_hz, where="Y parameters"):
    """Resistances in ohm and capacitances in fF of the stage at the bench
    frequency, from Y11, Y12 and Y22 of the 0 dB and the attenuating state."""
    if not (math.isfinite(frequency_hz) and frequency_hz > 0):
        raise DesignError(f"{where}: {frequency_hz!r} Hz is not a frequency")
    omega = 2 * math.pi * frequency_hz
    shunt_in = attenuating["y11"] + attenuating["y12"]
    shunt_out = attenuating["y22"] + attenuating["y12"]
    return {
        "through_ohm":     _arm_resistance("the 0 dB series arm -Y12", -through["y12"], where),
        "series_off_ohm":  _arm_resistance("the attenuating series arm -Y12", -attenuating["y12"],
                                           where),
        "leg_in_ohm":      _arm_resistance("the attenuating arm Y11 + Y12", shunt_in, where),
        "leg_out_ohm":     _arm_resistance("the attenuating arm Y22 + Y12", shunt_out, where),
        "node_att_in_ff":  _arm_capacitance_ff("the attenuating arm Y11 + Y12", shunt_in, omega,
                                               where),
        "node_att_out_ff": _arm_capacitance_ff("the attenuating arm Y22 + Y12", shunt_out, omega,
                                               where),
        "series_att_ff":   _arm_capacitance_ff("the attenuating series arm -Y12",
                                               -attenuating["y12"], omega, where),
    }


def measure_band(netlist, run_dir, frequency_hz, cell=STAGE, kit=KIT):
    """Resistances of both states and capacitances of the attenuating state
    at the bench frequency, in ohm and fF."""
    run_dir = Path(run_dir)
    states = {state: measure_admittances(netlist, run_dir / state, state, frequency_hz, cell, kit)
              for state in STATE_GATES}
    return band_figures(states["through"], states["attenuating"], frequency_hz, netlist)


def _not_negative(name, value, where):
    if not value >= 0:
        raise DesignError(f"{where}: {name} = {value:.6g} is below zero, so the lumped values "
                          "or the measurement are wrong")
    return value


def parasitics(measured, lumped, where="characterisation"):
    """Extras of the stage over the lumped values, in ohm and fF, from the
    resistances at the bench frequency.

    The through extra is that of the 0 dB state over Ron1 || Rs. A resistor
    shared by M1 and Rs would add the same in both states, and the extracted
    stage need not. The model therefore holds rswitch in series with M1 and
    rarray in series with Rs, which keep the resistance of both states."""
    through, series_off = measured["through_ohm"], measured["series_off_ohm"]
    if not 0 < through < series_off:
        raise DesignError(f"{where}: the 0 dB resistance {through:.6g} ohm is not below the "
                          f"attenuating-state {series_off:.6g} ohm, so M1 does not conduct")
    switch_ohm = 1.0 / (1.0 / through - 1.0 / series_off)
    extras = {
        "through_ohm":      through - parallel(lumped["ron1"], lumped["rs"]),
        "rswitch_ohm":      switch_ohm - lumped["ron1"],
        "rarray_ohm":       series_off - lumped["rs"],
        "rleg_in_ohm":      measured["leg_in_ohm"] - lumped["ron2"] - lumped["rp"],
        "rleg_out_ohm":     measured["leg_out_ohm"] - lumped["ron2"] - lumped["rp"],
        "cnode_in_ff":      measured["node_in_ff"] - measured["leg_part_in_ff"],
        "cnode_out_ff":     measured["node_out_ff"] - measured["leg_part_out_ff"],
        "cnode_att_in_ff":  measured["node_att_in_ff"],
        "cnode_att_out_ff": measured["node_att_out_ff"],
        "cseries_att_ff":   measured["series_att_ff"] - lumped["coff1"] * 1e15,
    }
    for name in (*EXTRA_KEYS, *ATTENUATING_KEYS):
        _not_negative(name, extras[name], where)
    return extras


def characterise(netlist, record_path, table_path, run_dir, frequency_hz, kit=KIT):
    lumped, _ = lumped_values(record_path, table_path)
    run_dir = Path(run_dir)
    measured = measure_band(netlist, run_dir / "band", frequency_hz, kit=kit)
    measured.update(measure_nodes(netlist, run_dir / "capacitance", frequency_hz, kit=kit))
    return lumped, measured, parasitics(measured, lumped)


# ------------------------------------------------------------------------------
# Parasitics file
# ------------------------------------------------------------------------------

MEASURED_NOTES = {
    "through_ohm":       "0 dB state, 1 / Re(-Y12)",
    "series_off_ohm":    "attenuating state, 1 / Re(-Y12)",
    "leg_in_ohm":        "attenuating state, 1 / Re(Y11 + Y12)",
    "leg_out_ohm":       "attenuating state, 1 / Re(Y22 + Y12)",
    "node_in_ff":        "0 dB state, whole shunt capacitance of IN",
    "leg_part_in_ff":    "0 dB state, part of it taken by the IN leg",
    "node_out_ff":       "0 dB state, whole shunt capacitance of OUT",
    "leg_part_out_ff":   "0 dB state, part of it taken by the OUT leg",
    "node_att_in_ff":    "attenuating state, Im(Y11 + Y12) / omega",
    "node_att_out_ff":   "attenuating state, Im(Y22 + Y12) / omega",
    "series_att_ff":     "attenuating state, Im(-Y12) / omega",
}


def _rows(values, notes=None, digits=6):
    width = max(len(key) for key in values)
    lines = []
    for key, value in values.items():
        line = f"{key.ljust(width)} = {value:.{digits}g}"
        if notes:
            line = f"{line.ljust(width + 14)}# {notes[key]}"
        lines.append(line)
    return lines


def parasitics_text(source, lumped, measured, extras, frequency_hz):
    lines = [RULE.rstrip(), f"# {STAGE}_parasitics.toml    Parasitics of the extracted pi stage",
             RULE.rstrip(),
             "# Generated by python -m fleck.views.veriloga characterise from",
             f"# {source},",
             f"# at {CORNER} from the Y parameters of the stage at {frequency_hz / 1e9:g} GHz.",
             "# Do not edit: rerun make.",
             "", "[stage]", f'cell   = "{STAGE}"', f'corner = "{CORNER}"',
             "", "# Lumped values of the record and switch table, which the extras leave out",
             "[lumped]"]
    # Coff1 comes from the table, not the record, and needs more digits to match
    lines += _rows({key: lumped[name] * scale for name, (key, scale) in LUMPED_KEYS.items()},
                   digits=9)
    band = f"{frequency_hz / 1e9:g} GHz"
    lines += ["", f"# Resistance at {band} and shunt capacitance of the extracted stage",
              "[measured]"]
    lines += _rows({key: measured[key] for key in MEASURED_NOTES}, MEASURED_NOTES)
    lines += ["", f"# Parasitics over the lumped values, the resistances at {band}", "[extra]"]
    lines += _rows({key: extras[key] for key in EXTRA_KEYS})
    lines += ["", "# Capacitances of the attenuating state, the series one over Coff1",
              "[attenuating]"]
    lines += _rows({key: extras[key] for key in ATTENUATING_KEYS})
    return "\n".join(lines) + "\n"


def read_parasitics(path, lumped):
    """Extras of a parasitics file, whose lumped values must be those given."""
    path = Path(path)
    data = read_toml(path, "parasitics file")
    for name, (key, scale) in LUMPED_KEYS.items():
        value, expected = _number(data, path, "lumped", key), lumped[name] * scale
        if abs(value / expected - 1.0) > LUMPED_MATCH:
            raise DesignError(f"{path}: lumped.{key} = {value:.6g} is not the {expected:.6g} "
                              "of the record; characterise the stage again")
    sections = [("extra", key) for key in EXTRA_KEYS]
    sections += [("attenuating", key) for key in ATTENUATING_KEYS]
    return {key: _not_negative(f"{section}.{key}",
                               _number(data, path, section, key, -math.inf), path)
            for section, key in sections}


# ------------------------------------------------------------------------------
# Rendering
# ------------------------------------------------------------------------------

def _resistance(value):
    return f"{value:.6g}".ljust(COLUMN)


def _capacitance(value):
    return f"{value * 1e15:.6g}e-15".ljust(COLUMN)


def render_text(record_path, table_path, parasitics_path):
    values, record, extras = model_values(record_path, table_path, parasitics_path)
    context = {name: (_capacitance if name.startswith("c") else _resistance)(value)
               for name, value in values.items()}
    context.update({
        "cell":            CELL,
        "record_name":     f"the {record['design']['cell']} design record",
        "table_stem":      Path(table_path).stem,
        "parasitics_stem": Path(parasitics_path).stem,
        "through_extra":   f"{extras['through_ohm']:.3f}",
        "array_extra":     f"{extras['rarray_ohm']:.3f}",
    })
    try:
        return environment().get_template(TEMPLATE).render(**context)
    except jinja2.TemplateError as error:
        raise DesignError(f"{record_path}: template failed ({error})") from None


def render(record_path, table_path, parasitics_path, output):
    return write_atomic(output, render_text(record_path, table_path, parasitics_path))


# ------------------------------------------------------------------------------
# Compilation
# ------------------------------------------------------------------------------

def compile_model(source, output):
    """The .osdi of a Verilog-A file, built by OpenVAF."""
    source, output = Path(source), Path(output)
    if not source.is_file():
        raise DesignError(f"{source}: Verilog-A model not found")
    executable = shutil.which("openvaf")
    if executable is None:
        raise SimulationError("openvaf is not on PATH")

    output.parent.mkdir(parents=True, exist_ok=True)
    output.unlink(missing_ok=True)
    try:
        result = subprocess.run([executable, str(source), "-o", str(output)],
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                errors="replace", timeout=OPENVAF_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"openvaf timed out after {OPENVAF_TIMEOUT_S} s on {source}") from None
    if result.returncode != 0 or not output.is_file():
        last = result.stdout.strip().splitlines()[-5:]
        raise SimulationError(f"openvaf failed on {source} with status {result.returncode}: "
                              + " | ".join(line.strip() for line in last))
    return output


# ------------------------------------------------------------------------------
# Model deck
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Sweep:
    points: int
    start:  float
    stop:   float
    z0:     float


def design_sweep(design_path=DESIGN):
    bench = load_block(design_path)["bench"]
    sweep = Sweep(bench["sweep_points"], bench["sweep_start_ghz"] * 1e9,
                  bench["sweep_stop_ghz"] * 1e9, bench["z0_ohm"])
    return sweep, bench["frequency_ghz"] * 1e9


def deck(osdi, sweep, vdd, temp, parameters=None):
    """The .sp sweep of the sparam bench on the model, one Touchstone file per state."""
    overrides = "".join(f" {name}={value:.9g}" for name, value in (parameters or {}).items())
    lines = [f"* {CELL} behavioural model in its four states, {sweep.z0:.0f} ohm ports",
             f".model attenuator {CELL}{overrides}",
             "NDUT RFIN RFOUT B0 B1 VDD 0 attenuator",
             "",
             f".temp {temp:g}",
             f"VDD VDD 0 {vdd:g}",
             ".param b0=0 b1=0",
             f"VB0 B0 0 {{b0 * {vdd:g}}}",
             f"VB1 B1 0 {{b1 * {vdd:g}}}",
             f"VP1 RFIN 0 dc 0 ac 1 portnum 1 z0 {sweep.z0:g}",
             f"VP2 RFOUT 0 dc 0 ac 0 portnum 2 z0 {sweep.z0:g}",
             "",
             ".control",
             f"pre_osdi {Path(osdi).resolve()}",
             "set num_threads=1"]
    for code in STATES:
        lines += ["",
                  f"* state {code}",
                  f"alterparam b1 = {code[0]}",
                  f"alterparam b0 = {code[1]}",
                  "reset",
                  f"sp lin {sweep.points} {sweep.start:.6g} {sweep.stop:.6g}",
                  f"let Rbase = {sweep.z0:g}",
                  f"wrs2p sparam_{code}.s2p"]
    lines += [".endc", "", ".end", ""]
    return "\n".join(lines)


def _networks(folder, z0=None):
    networks = {}
    for code in STATES:
        freq, s, ref = read_touchstone(Path(folder) / f"sparam_{code}.s2p")
        if z0 is not None and ref != z0:
            raise BenchError(f"{folder}: state {code} is referred to {ref:g} ohm, not {z0:g} ohm")
        networks[code] = (freq, s)
    return networks


def model_networks(osdi, run_dir, sweep, corner, parameters=None):
    osdi = Path(osdi)
    if not osdi.is_file():
        raise DesignError(f"{osdi}: compiled model not found")

    # pre_osdi takes the path as one word and does not strip quotes
    if any(character.isspace() for character in str(osdi.resolve())):
        raise DesignError(f"{osdi}: ngspice cannot load a model whose path holds a space")
    run_dir = Path(run_dir)
    for code in STATES:
        (run_dir / f"sparam_{code}.s2p").unlink(missing_ok=True)
    run_deck(deck(osdi, sweep, corner.vdd, corner.temp, parameters), run_dir)
    return _networks(run_dir, sweep.z0)


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Difference:
    name:      str
    model:     float
    extracted: float
    value:     float
    tolerance: float
    unit:      str

    @property
    def over(self):
        return not abs(self.value) <= self.tolerance


def _wrapped(degrees):
    return (degrees + 180.0) % 360.0 - 180.0


def differences(model, extracted):
    """Steps, 0 dB loss and S21 phases of the model against the extracted block.

    Each argument maps loss_db and phase_deg to a value per state."""
    rows = []
    for code in STATES[1:]:
        ours = model["loss_db"][code] - model["loss_db"]["00"]
        theirs = extracted["loss_db"][code] - extracted["loss_db"]["00"]
        rows.append(Difference(f"step {code}", ours, theirs, ours - theirs, STEP_TOL_DB, "dB"))
    ours, theirs = model["loss_db"]["00"], extracted["loss_db"]["00"]
    rows.append(Difference("insertion loss 00", ours, theirs, ours - theirs, LOSS_TOL_DB, "dB"))
    for code in STATES:
        ours, theirs = model["phase_deg"][code], extracted["phase_deg"][code]
        rows.append(Difference(f"phase {code}", ours, theirs, _wrapped(ours - theirs),
                               PHASE_TOL_DEG, "deg"))
    return rows


def worst(rows, prefix):
    """The difference of largest size among those whose name starts with prefix."""
    picked = [row for row in rows if row.name.startswith(prefix)]
    if not picked:
        raise BenchError(f"no difference named {prefix}")
    return max(picked, key=lambda row: abs(row.value))


def compare(osdi, extracted_dir, run_dir, design_path=DESIGN):
    """Figures of the model and the extracted block at the bench frequency."""
    sweep, frequency = design_sweep(design_path)
    corner = corner_by_name(locked_corners(), CORNER)
    extracted_dir = Path(extracted_dir)
    if not extracted_dir.is_dir():
        raise BenchError(f"{extracted_dir}: folder of the extracted block not found")
    theirs = sparam_figures(_networks(extracted_dir, sweep.z0), frequency)[1]

    osdi = Path(osdi)
    if osdi.suffix == ".va":
        osdi = compile_model(osdi, Path(run_dir) / f"{osdi.stem}.osdi")
    ours = sparam_figures(model_networks(osdi, run_dir, sweep, corner), frequency)[1]
    return ours, theirs, differences(ours, theirs)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def _report(ours, theirs, rows):
    for code in STATES:
        print(f"state {code}: model S21 {-ours['loss_db'][code]:.4f} dB {ours['phase_deg'][code]:.3f} deg, "
              f"extracted S21 {-theirs['loss_db'][code]:.4f} dB {theirs['phase_deg'][code]:.3f} deg")
    for row in rows:
        places = 4 if row.unit == "dB" else 3
        flag = ", over" if row.over else ""
        print(f"{row.name}: model {row.model:.{places}f} {row.unit}, extracted "
              f"{row.extracted:.{places}f} {row.unit}, difference {row.value:+.{places}f} {row.unit} "
              f"(tolerance {row.tolerance:g} {row.unit}){flag}")
    for prefix in ("step", "phase"):
        row = worst(rows, prefix)
        places = 4 if row.unit == "dB" else 3
        print(f"worst {prefix} difference: {row.name}, {row.value:+.{places}f} {row.unit}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fleck.views.veriloga",
                                     description="Verilog-A view of the step attenuator")
    commands = parser.add_subparsers(dest="command", required=True)

    measurer = commands.add_parser("characterise", help="parasitics of the extracted stage")
    measurer.add_argument("--netlist", required=True, help="netlist of the extracted stage")
    measurer.add_argument("--record", default=str(RECORD), help="design record of the stage")
    measurer.add_argument("--table", default=str(TABLE), help="switch table of the record")
    measurer.add_argument("--design", default=str(DESIGN), help="block design input with the bench")
    measurer.add_argument("--runs", default="build/runs/veriloga_char", help="run folder")
    measurer.add_argument("-o", "--output", required=True)

    writer = commands.add_parser("render", help="record, switch table and parasitics to the model")
    writer.add_argument("record")
    writer.add_argument("table")
    writer.add_argument("parasitics")
    writer.add_argument("-o", "--output", required=True)

    builder = commands.add_parser("compile", help="Verilog-A model to .osdi with OpenVAF")
    builder.add_argument("source")
    builder.add_argument("-o", "--output", required=True)

    checker = commands.add_parser("compare", help="model against the extracted block")
    checker.add_argument("--model", required=True, help=".osdi, or .va to compile first")
    checker.add_argument("--extracted", required=True, help="folder of sparam_00.s2p to sparam_11.s2p")
    checker.add_argument("--design", default=str(DESIGN), help="block design input with the sweep")
    checker.add_argument("--runs", default="build/runs/veriloga", help="ngspice run folder")
    checker.add_argument("--listed-miss", action="append", default=[], metavar="NAME",
                         help="a difference known to be over its tolerance, such as 'step 11'; "
                              "it does not fail the compare, and fails it once within tolerance")
    args = parser.parse_args(argv)

    try:
        if args.command == "characterise":
            runs = Path(args.runs)
            frequency = design_sweep(args.design)[1]
            lumped, measured, extras = characterise(args.netlist, args.record, args.table, runs,
                                                    frequency)
            write_atomic(args.output, parasitics_text(args.netlist, lumped, measured, extras,
                                                      frequency))
            for name, value in extras.items():
                print(f"{name} = {value:.6g}")
            return 0
        if args.command == "render":
            render(args.record, args.table, args.parasitics, args.output)
            return 0
        if args.command == "compile":
            compile_model(args.source, args.output)
            return 0
        ours, theirs, rows = compare(args.model, args.extracted, args.runs, args.design)
    except FleckError as error:
        print(f"fleck.views.veriloga: error: {error}", file=sys.stderr)
        return 2

    _report(ours, theirs, rows)
    return verdict(rows, args.listed_miss)


def verdict(rows, listed):
    """Exit status of a compare: 0 when each difference over its tolerance is
    a listed miss and each listed miss is still over, else 1."""
    names = {row.name for row in rows}
    unknown = [name for name in listed if name not in names]
    if unknown:
        print(f"fleck.views.veriloga: listed misses not among the differences: {', '.join(unknown)}")
        return 1
    missed = [row.name for row in rows if row.over]
    new = [name for name in missed if name not in listed]
    mended = [name for name in listed if name not in missed]
    if missed:
        print(f"fleck.views.veriloga: {len(missed)} over tolerance: {', '.join(missed)}")
    if new:
        print(f"fleck.views.veriloga: not listed as misses: {', '.join(new)}")
    if mended:
        print(f"fleck.views.veriloga: listed misses now within tolerance, to be dropped from the list: "
              f"{', '.join(mended)}")
    if new or mended:
        return 1
    if missed:
        print("fleck.views.veriloga: every difference over its tolerance is a listed miss")
    else:
        print("fleck.views.veriloga: every difference within tolerance")
    return 0


if __name__ == "__main__":
    sys.exit(main())
