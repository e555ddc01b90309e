# ==============================================================================
# switch.py    Switch on-resistance from ngspice and square law
# ==============================================================================

import ast
import math
import operator
import re
from pathlib import Path

from fleck.design import model_library
from fleck.errors import KitError, SimulationError, SizingError
from fleck.spice.ngspice import models_line, run_deck

DEVICE          = "sky130_fd_pr__nfet_01v8"
MODEL_FILE      = Path("continuous", "models_fet.spice")
DRAIN_VOLTAGE_V = 0.01
VACUUM_F_PER_M  = 8.8541878128e-12


def _check_geometry(finger_um, length_um, vdd):
    for name, value in (("finger_um", finger_um), ("length_um", length_um), ("vdd", vdd)):
        if not (math.isfinite(value) and value > 0):
            raise SizingError(f"switch {name} = {value} must be positive")


# ------------------------------------------------------------------------------
# ngspice measurement
# ------------------------------------------------------------------------------

def measure_ron_per_um(kit="sky130A", corner="tt", temp_c=27, finger_um=5.0,
                       length_um=0.15, vdd=1.8, run_dir=None):
    """Ron times W in ohm um from one .op run, source and body at 0."""
    _check_geometry(finger_um, length_um, vdd)
    if run_dir is None:
        run_dir = Path("build", "runs", f"ron_{corner}_{temp_c}c")

    deck = f"""* Ron of {DEVICE} at VGS = VDD, VDS = {DRAIN_VOLTAGE_V * 1000:g} mV
{models_line(kit, corner)}
.temp {temp_c}

VD  d 0 {DRAIN_VOLTAGE_V}
VG  g 0 {vdd}
XM1 d g 0 0 {DEVICE} W={finger_um} L={length_um} nf=1

.control
op
let ron_ohm = {DRAIN_VOLTAGE_V} / (-i(VD))
let ron_ohm_um = ron_ohm * {finger_um}
echo "ron_ohm = $&ron_ohm"
echo "ron_ohm_um = $&ron_ohm_um"
.endc
.end
"""
    figures = run_deck(deck, run_dir, expect=["ron_ohm_um"])
    ron_per_um = figures["ron_ohm_um"]
    if ron_per_um <= 0:
        raise SimulationError(f"Ron times W came out at {ron_per_um} ohm um in {run_dir}")
    return ron_per_um


# ------------------------------------------------------------------------------
# Model card reading
# ------------------------------------------------------------------------------

_OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
              ast.Div: operator.truediv, ast.Pow: operator.pow,
              ast.USub: operator.neg, ast.UAdd: operator.pos}
_FUNCTIONS = {"max": max, "min": min, "sqrt": math.sqrt}
_PARAMETER = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|\S+)")


def evaluate_expression(expression, names):
    """Arithmetic of a model expression; names outside the given ones are refused."""
    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id.lower() in names:
            return names[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](walk(node.operand))
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name)
                and node.func.id.lower() in _FUNCTIONS and not node.keywords):
            return _FUNCTIONS[node.func.id.lower()](*(walk(arg) for arg in node.args))
        raise ValueError(ast.dump(node))

    text = expression.strip().strip("{}'").strip()
    try:
        return walk(ast.parse(text, mode="eval"))
    except (SyntaxError, ValueError, ZeroDivisionError, TypeError) as error:
        raise KitError(f"model expression {expression!r} cannot be evaluated ({error})") from None


def _statements(text):
    """SPICE statements with their '+' continuation lines joined."""
    statements = []
    for line in text.splitlines():
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            statements.append(line)
    return statements


def _parameters(statement):
    return {key.lower(): value for key, value in _PARAMETER.findall(statement)}


def _subckt(kit, device):
    path = model_library(kit).parent / MODEL_FILE
    if not path.is_file():
        raise KitError(f"kit {kit} has no model file {path}")
    match = re.search(rf"^\.subckt\s+{re.escape(device)}\s.*?^\.ends\b", path.read_text(),
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise KitError(f"{path} does not define {device}")
    return path, _statements(match.group(0))


def model_bin(kit="sky130A", finger_um=5.0, length_um=0.15, device=DEVICE):
    """Name and parameters of the model bin that ngspice picks for one finger."""
    path, statements = _subckt(kit, device)
    width_m, length_m = finger_um * 1e-6, length_um * 1e-6

    # Half-open bins, as ngspice selects them
    found = []
    for statement in statements:
        words = statement.split()
        if words[0].lower() != ".model":
            continue
        parameters = _parameters(statement)
        try:
            lmin, lmax, wmin, wmax = (float(parameters[key]) for key in ("lmin", "lmax", "wmin", "wmax"))
        except (KeyError, ValueError):
            raise KitError(f"{path}: model {words[1]} has no plain bin limits") from None
        if (lmin * (1 - 1e-9) <= length_m < lmax * (1 - 1e-9)
                and wmin * (1 - 1e-9) <= width_m < wmax * (1 - 1e-9)):
            found.append((words[1], parameters))
    if len(found) != 1:
        raise KitError(f"{path}: {len(found)} bins of {device} hold "
                       f"W = {finger_um} um, L = {length_um} um")
    return found[0]


def corner_vth_shift(kit, corner, finger_um, length_um, device=DEVICE):
    """delvto of the device at a nominal corner, no mismatch."""
    library = model_library(kit)
    section = re.search(rf"^\.lib\s+{re.escape(corner)}\s*$(.*?)^\.endl\b", library.read_text(),
                        re.MULTILINE | re.DOTALL)
    if not section:
        raise KitError(f"corner {corner} is not a section of {library}")
    names = {"mc_pr_switch": 0.0, "mc_mm_switch": 0.0}
    for key, value in re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)", section.group(1), re.MULTILINE):
        names[key.lower()] = evaluate_expression(value, names)
    include = re.search(r"^\.include\s+(\S*parameters_fet_\w+\.spice)", section.group(1), re.MULTILINE)
    if not include or "corner_factor" not in names:
        raise KitError(f"corner {corner} of {library} names no transistor parameters")

    # Only the braced term is read, because the Monte Carlo terms after it are
    # switched off outside the mc sections.
    parameters = (library.parent / include.group(1)).read_text()
    shift = re.search(rf"^\.param\s+sw_vth0_{re.escape(device)}\s*=\s*(\{{[^}}]*\}})",
                      parameters, re.MULTILINE)
    if not shift:
        raise KitError(f"{include.group(1)} sets no sw_vth0 of {device}")
    swx_vth = evaluate_expression(shift.group(1), names)

    path, statements = _subckt(kit, device)
    for statement in statements:
        delvto = _parameters(statement).get("delvto")
        if delvto:
            return evaluate_expression(delvto, {"swx_vth": swx_vth, "l": length_um, "w": finger_um})
    raise KitError(f"{path}: {device} has no delvto")


# ------------------------------------------------------------------------------
# Square law
# ------------------------------------------------------------------------------

def square_law_ron_per_um(kit="sky130A", corner="tt", finger_um=5.0, length_um=0.15, vdd=1.8):
    """Ron times W in ohm um from u0, toxe and vth0 of the bin, at the card's tnom."""
    _check_geometry(finger_um, length_um, vdd)
    name, card = model_bin(kit, finger_um, length_um)
    values = {}
    for key in ("u0", "toxe", "vth0", "epsrox"):
        if key not in card:
            raise KitError(f"model {name} has no {key}")
        values[key] = evaluate_expression(card[key], {})

    oxide_f_per_m2 = values["epsrox"] * VACUUM_F_PER_M / values["toxe"]
    threshold = values["vth0"] + corner_vth_shift(kit, corner, finger_um, length_um)
    overdrive = vdd - threshold
    if overdrive <= 0:
        raise SizingError(f"VGS = {vdd} V does not exceed VTH = {threshold:.3f} V of {name}")
    return length_um / (values["u0"] * oxide_f_per_m2 * overdrive)


# ------------------------------------------------------------------------------
# Drawn diffusion
# ------------------------------------------------------------------------------
# The kit's nfet_01v8 generator at L = 0.15 um draws 0.33 um strips between
# gates and 0.31 um strips at the ends. Magic gives each finger half of a
# shared strip (ad 0.825 um2 and pd 5.33 um at W = 5 um), and the schematic
# carries the same areas so that it sees the junction capacitance.

INNER_STRIP_UM = 0.33
OUTER_STRIP_UM = 0.31


def diffusion(finger_um, fingers):
    """ad, as, pd and ps of one finger of an even-fingered switch, drains outside.

    fingers is a count, or the name of a parameter for an expression.
    """
    w, inner, outer = finger_um, INNER_STRIP_UM, OUTER_STRIP_UM
    if isinstance(fingers, str):
        n = fingers
        return {"ad": f"{{{w:g}*({2 * outer:g}+({n}/2-1)*{inner:g})/{n}}}",
                "as": f"{{{w * inner / 2:g}}}",
                "pd": f"{{(2*({2 * w:g}+{2 * outer:g})+({n}/2-1)*({2 * w:g}+{2 * inner:g}))/{n}}}",
                "ps": f"{{{w + inner:g}}}"}
    if fingers < 2 or fingers % 2:
        raise SizingError(f"a switch of {fingers} fingers has no drain strip at each end")
    half = fingers // 2
    return {"ad": w * (2 * outer + (half - 1) * inner) / fingers,
            "as": w * inner / 2,
            "pd": (2 * (2 * w + 2 * outer) + (half - 1) * (2 * w + 2 * inner)) / fingers,
            "ps": w + inner}
