# ==============================================================================
# loop.py    Absorption loop of the pi stage over the locked corners
# ==============================================================================

import cmath
import math
import re
from dataclasses import dataclass, field

import numpy as np

from fleck.attenuator.switch import diffusion
from fleck.errors import NonPositiveValueError, NotConvergedError, SimulationError, SizingError
from fleck.relations import abcd_to_s, cascade, pi_abcd
from fleck.spice.corners import header

STATES      = ("00", "01", "10", "11")
REFERENCE   = "tt_27c"
# A reactive reflection over the match counts as limited once the real part
# is under this share of the match
RESISTIVE_SHARE = 0.1
PARAMETERS  = ("rs_l", "rp_l", "m1_m", "m2_m")


# ------------------------------------------------------------------------------
# Netlist parameters
# ------------------------------------------------------------------------------
# The loop moves the Rs and Rp segment lengths, and the width search the
# finger counts, in a schematic or an extracted netlist that stays loaded.

_KEY_VALUE = re.compile(r"^(\w+)=(.*)$")


def _net(name):
    return name.split("__", 1)[0].upper()


def parameterise(netlist, rs_device, rp_device, switch_device="sky130_fd_pr__nfet_01v8"):
    """Netlist with l={rs_l}, l={rp_l}, m={m1_m} and m={m2_m} on the sized devices."""
    if rs_device == rp_device:
        raise SizingError(f"Rs and Rp share the device {rs_device}, so the loop cannot tell "
                          f"their segments apart")
    found = {"rs": 0, "rp": 0, "series": 0, "shunt": 0}
    lines = []
    for line in netlist.splitlines():
        words = line.split()
        if not words or words[0][0].upper() != "X":
            lines.append(line)
            continue
        plain = [w for w in words[1:] if not _KEY_VALUE.match(w)]
        device, nets = plain[-1], [_net(n) for n in plain[:-1]]

        replace = {}
        if device in (rs_device, rp_device) and not all(n == "VSS" for n in nets[:2]):
            role = "rs" if device == rs_device else "rp"
            if role == "rs" and set(nets[:2]) != {"IN", "OUT"}:
                raise SizingError(f"an Rs segment joins {nets[:2]}, not IN and OUT: {line.strip()}")
            found[role] += 1
            replace["l"] = "{%s_l}" % role
        elif device == switch_device:
            role = "series" if {nets[0], nets[2]} == {"IN", "OUT"} else "shunt"
            found[role] += 1
            if any(w.lower().startswith("m=") for w in words):
                count = "m1_m" if role == "series" else "m2_m"
                replace["m"] = "{%s}" % count
                width = [float(_KEY_VALUE.match(w).group(2)) for w in words
                         if w.lower().startswith("w=")]
                if len(width) != 1:
                    raise SizingError(f"a switch without one finger width: {line.strip()}")
                replace.update(diffusion(width[0], count))

        out = []
        for word in words:
            match = _KEY_VALUE.match(word)
            key = match.group(1).lower() if match else None
            out.append(f"{match.group(1)}={replace[key]}" if key in replace else word)
        lines.append(" ".join(out))

    if not (found["rs"] and found["rp"] and found["series"] and found["shunt"]):
        raise SizingError(f"the netlist lacks Rs, Rp or a switch (found {found})")
    return "\n".join(lines) + "\n", found


# ------------------------------------------------------------------------------
# Deck of four states
# ------------------------------------------------------------------------------

def loop_deck(kit, corner, stage, cell, values, frequency_hz, z0=50.0):
    """Two cascaded copies of the stage in each state, from and into z0."""
    lines = [f"* absorption loop of {cell} at {corner.name} ({corner})",
             header(kit, corner).rstrip(),
             ".param " + " ".join(f"{k}={values[k]:.6g}" for k in PARAMETERS),
             "", stage.rstrip(), "",
             "VHI hi 0 {vdd}"]
    for state in STATES:
        first, second = state[1] == "1", state[0] == "1"
        gates = lambda attenuate: "0 hi" if attenuate else "hi 0"
        lines += [f"VS{state} s{state} 0 dc 0 ac 1",
                  f"RS{state} s{state} i{state} {z0:g}",
                  f"XA{state} i{state} m{state} {gates(first)} 0 {cell}",
                  f"XB{state} m{state} o{state} {gates(second)} 0 {cell}",
                  f"RL{state} o{state} 0 {z0:g}"]
    lines.append(".end")
    return "\n".join(lines) + "\n"


def sparameter_echoes(states, prefix=""):
    """Lines that print S21 and S11 of each state from 1 V behind z0 into z0."""
    lines = []
    for state in states:
        for part, vector in (("s21", f"2*v(o{state})"), ("s11", f"2*v(i{state})-1")):
            for kind in ("re", "im"):
                name = f"{prefix}{part}_{state}_{kind}"
                function = "real" if kind == "re" else "imag"
                lines += [f"let {name} = {function}({vector})", f'echo "{name} = $&{name}"']
    return lines


def measure_commands(values, frequency_hz):
    lines = [f"alterparam {k}={values[k]:.9g}" for k in PARAMETERS]
    lines += ["reset", f"ac lin 1 {frequency_hz:.9g} {frequency_hz:.9g}"]
    return lines + sparameter_echoes(STATES)


def share_commands(values, drive_v=0.01):
    """DC share of the input shunt leg taken by the switch, in the 11 state.

    The leg is IN, M2a, NA, Rp and VSS in series, so 1 - V(NA) / V(IN) is
    Ron2 and its wiring over the whole leg.
    """
    lines = [f"alterparam {k}={values[k]:.9g}" for k in PARAMETERS]
    return lines + ["reset", f"alter vs11 dc={drive_v:g}", "op",
                    "let shunt_share = 1 - v(xa11.na) / v(i11)", 'echo "shunt_share = $&shunt_share"']


def expected_figures():
    return [f"{part}_{state}_{kind}" for state in STATES for part in ("s21", "s11")
            for kind in ("re", "im")]


def s_parameters(figures):
    return {state: {part: complex(figures[f"{part}_{state}_re"], figures[f"{part}_{state}_im"])
                    for part in ("s21", "s11")} for state in STATES}


# ------------------------------------------------------------------------------
# Figures of one corner
# ------------------------------------------------------------------------------

@dataclass
class CornerFigures:
    loss_db:   dict
    step_db:   dict
    error_db:  dict
    phase_deg: dict
    return_db: dict

    @property
    def step_error_db(self):
        return max(abs(e) for e in self.error_db.values())

    @property
    def phase_spread_deg(self):
        phases = list(self.phase_deg.values())
        return max(abs(a - b) for a in phases for b in phases)


def corner_figures(sparams, step_db):
    """Losses, steps, signed step errors, phases and return losses of four states."""
    loss, phase, ret = {}, {}, {}
    for state in STATES:
        s21, s11 = sparams[state]["s21"], sparams[state]["s11"]
        if not (abs(s21) > 0 and math.isfinite(abs(s21)) and math.isfinite(abs(s11))):
            raise SimulationError(f"state {state} has S21 = {s21}, S11 = {s11}")
        loss[state] = -20.0 * math.log10(abs(s21))
        ret[state] = math.inf if s11 == 0 else -20.0 * math.log10(abs(s11))

    # Phases relative to the 0 dB state, so that no difference wraps
    reference = sparams["00"]["s21"]
    for state in STATES:
        phase[state] = math.degrees(cmath.phase(sparams[state]["s21"] / reference))

    targets = {"01": step_db, "10": step_db, "11": 2.0 * step_db}
    steps = {state: loss[state] - loss["00"] for state in targets}
    errors = {state: steps[state] - targets[state] for state in targets}
    return CornerFigures(loss, steps, errors, phase, ret)


# ------------------------------------------------------------------------------
# Loop errors
# ------------------------------------------------------------------------------

def centred_error(figures):
    """Error of the 8 dB step midway between its highest and lowest corners."""
    errors = [f.error_db["11"] for f in figures.values()]
    return 0.5 * (max(errors) + min(errors))


def worst_corner(figures):
    """Corner of the largest step error; the first listed wins a tie."""
    return max(figures, key=lambda name: figures[name].step_error_db)


def centred_worst_error(figures):
    """Worst step error over the corners once the 8 dB step is centred.

    Shifting the stage moves the 8 dB step by the centre and each 4 dB step
    by about half of it.
    """
    centre = centred_error(figures)
    shift = {"01": 0.5 * centre, "10": 0.5 * centre, "11": centre}
    return max(abs(f.error_db[s] - shift[s]) for f in figures.values() for s in shift)


def loop_errors(figures, sparams):
    """Signed errors that the loop drives to zero: centred 8 dB step and Re(S11)."""
    if REFERENCE not in figures:
        raise SizingError(f"the loop needs the corner {REFERENCE}")
    return np.array([centred_error(figures), sparams[REFERENCE]["11"]["s11"].real])


# ------------------------------------------------------------------------------
# Loop
# ------------------------------------------------------------------------------

@dataclass
class LoopSettings:
    centre_tol_db:     float = 0.05
    match_db:          float = 20.0
    max_iterations:    int   = 8
    max_step_fraction: float = 0.2


@dataclass
class LoopResult:
    x:          tuple
    start:      tuple
    iterations: int
    figures:    dict
    sparams:    dict
    history:    list = field(default_factory=list)
    jacobian:   np.ndarray = None
    bounded:    int = 0
    kept_slope: int = 0
    match_limited: bool = False

    @property
    def worst(self):
        return worst_corner(self.figures)


def _check_positive(x, names=("Rs", "Rp")):
    for name, value in zip(names, x):
        if not (math.isfinite(value) and value > 0):
            raise NonPositiveValueError(f"the loop reached {name} = {value:.4g} ohm, which is "
                                        f"not positive")


def bounded_step(x, step, fraction):
    """Newton step scaled so that no value moves by more than the fraction."""
    scale = 1.0
    for value, move in zip(x, step):
        if abs(move) > fraction * abs(value):
            scale = min(scale, fraction * abs(value) / abs(move))
    return step * scale, scale < 1.0


def broyden_update(jacobian, dx, de):
    """Good Broyden update; None where it would leave the slope singular."""
    norm = float(dx @ dx)
    if norm == 0.0:
        return None
    updated = jacobian + np.outer(de - jacobian @ dx, dx) / norm
    scale = np.abs(updated).max()
    if scale == 0.0 or abs(np.linalg.det(updated)) < 1e-9 * scale * scale:
        return None
    return updated


def converged(errors, sparams, settings):
    s11 = abs(sparams[REFERENCE]["11"]["s11"])
    match_ok = s11 == 0 or -20.0 * math.log10(s11) >= settings.match_db
    return abs(errors[0]) < settings.centre_tol_db and match_ok


def reactive_limit(sparams, settings):
    """True where the imaginary part of S11 alone misses the match.

    The loop then stops once the real part is nulled and the step centred, and
    says so in its result; the caller decides whether that may stand.

    Rs and Rp move the real part of the input reflection; the imaginary part
    comes from the capacitance of the RF nodes, which only the layout sets.
    """
    limit = 10.0 ** (-settings.match_db / 20.0)
    return abs(sparams[REFERENCE]["11"]["s11"].imag) >= limit


def absorb(measure, x0, jacobian, step_db, settings=LoopSettings(), check=None):
    """Bounded Broyden loop on (Rs, Rp) in ohm.

    measure(x) returns the S-parameters of the four states at each corner;
    check(x) raises a named error for a value that cannot be built.
    """
    x = np.array(x0, dtype=float)
    _check_positive(x)
    jacobian = np.array(jacobian, dtype=float)
    if abs(np.linalg.det(jacobian)) < 1e-12 * max(np.abs(jacobian).max(), 1e-30) ** 2:
        raise SizingError(f"the starting slope {jacobian.tolist()} is singular")

    history, previous = [], None
    bounded = kept = 0
    for iteration in range(1, settings.max_iterations + 1):
        if check:
            check(x)
        sparams = measure(tuple(x))
        figures = {name: corner_figures(s, step_db) for name, s in sparams.items()}
        errors = loop_errors(figures, sparams)
        history.append({"rs_ohm": x[0], "rp_ohm": x[1], "centred_error_db": errors[0],
                        "s11_re": errors[1], "worst_db": centred_worst_error(figures)})

        if previous is not None:
            updated = broyden_update(jacobian, x - previous[0], errors - previous[1])
            if updated is None:
                kept += 1
            else:
                jacobian = updated
        if converged(errors, sparams, settings):
            return LoopResult(tuple(x), tuple(x0), iteration, figures, sparams, history,
                              jacobian, bounded, kept)
        if (reactive_limit(sparams, settings) and abs(errors[0]) < settings.centre_tol_db
                and abs(errors[1]) <= RESISTIVE_SHARE * 10.0 ** (-settings.match_db / 20.0)):
            return LoopResult(tuple(x), tuple(x0), iteration, figures, sparams, history,
                              jacobian, bounded, kept, match_limited=True)

        step = -np.linalg.solve(jacobian, errors)
        step, was_bounded = bounded_step(x, step, settings.max_step_fraction)
        bounded += was_bounded
        previous = (x.copy(), errors)
        x = x + step
        _check_positive(x)

    last = history[-1]
    raise NotConvergedError(
        f"the loop did not converge in {settings.max_iterations} iterations: centred step error "
        f"{last['centred_error_db']:+.3f} dB, Re(S11) {last['s11_re']:+.4f} at "
        f"Rs {last['rs_ohm']:.3f} ohm, Rp {last['rp_ohm']:.3f} ohm")


# ------------------------------------------------------------------------------
# Lumped stage
# ------------------------------------------------------------------------------
# Ideal resistors and switches, for the starting slope and for tests.

def lumped_sparams(rs, rp, ron1, ron2, frequency_hz, z0=50.0, r_factor=1.0, coff1_f=0.0):
    """Four states of two cascaded lumped stages."""
    open_arm = math.inf if coff1_f == 0 else 1.0 / (2j * math.pi * frequency_hz * coff1_f)
    rs, rp = rs * r_factor, rp * r_factor

    def stage(attenuate):
        if attenuate:
            series = rs if open_arm == math.inf else 1.0 / (1.0 / rs + 1.0 / open_arm)
            return pi_abcd(series, rp + ron2, rp + ron2)
        return pi_abcd(1.0 / (1.0 / rs + 1.0 / ron1), math.inf, math.inf)

    result = {}
    for state in STATES:
        network = cascade(stage(state[1] == "1"), stage(state[0] == "1"))
        s = abcd_to_s(network, z0)
        result[state] = {"s11": complex(s[0, 0]), "s21": complex(s[1, 0])}
    return result


def lumped_jacobian(rs, rp, ron1, ron2, step_db, frequency_hz, z0=50.0, delta=0.01):
    """Slope of the loop errors to Rs and Rp at one corner, by central differences."""
    def errors(r_s, r_p):
        sparams = {REFERENCE: lumped_sparams(r_s, r_p, ron1, ron2, frequency_hz, z0)}
        figures = {REFERENCE: corner_figures(sparams[REFERENCE], step_db)}
        return loop_errors(figures, sparams)

    columns = []
    for index in range(2):
        up, down = [rs, rp], [rs, rp]
        up[index] *= 1 + delta
        down[index] *= 1 - delta
        columns.append((errors(*up) - errors(*down)) / (2 * delta * [rs, rp][index]))
    return np.column_stack(columns)
