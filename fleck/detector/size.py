# ==============================================================================
# size.py    Sizing of the envelope detector by gm/ID
# ==============================================================================
# The detector of Fleck architecture, Section 5: an NMOS input device in weak
# inversion with a replica, a PMOS mirror feeding both branches, and poly
# resistor strings from OUT and REF to PB, the gate of the mirror. The sizing
# reads the gm/ID tables, the record of the input network and the
# attenuator's Touchstone files, and measures the kit's passives, the drawn
# devices and the operating point of the drawn schematic with short ngspice
# runs.

import argparse
import math
import sys
from pathlib import Path
from types import SimpleNamespace

import jinja2
import numpy as np

from fleck.design import (DESIGN_TABLE, any_rule, at_least_rule, name_rule, positive_rule,
                          read_tables, read_toml, require_kit)
from fleck.detector.gmid import density_for_gm_id, gm_id_at, load_gmid_table
from fleck.detector.spread import (DEVICES, operating_point, spread, threshold_sigma_v,
                                   xhigh_po_sigma)
from fleck.errors import DesignError, FleckError, SizingError
from fleck.record import write_atomic, write_record
from fleck.relations import cascade, series_abcd, shunt_abcd
from fleck.render import environment
from fleck.spice.corners import corner_by_name, header, locked_corners
from fleck.spice.ngspice import run_deck
from fleck.spice.post import CHECK_LIMIT
from fleck.touchstone import read_touchstone

TYPICAL   = "tt_27c"
FAST_HOT  = "ff_85c"
SLOW_COLD = "ss_m40c"
SLOW      = (SLOW_COLD, "ss_85c")

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
MIM  = "sky130_fd_pr__cap_mim_m3_1"

BOLTZMANN_Q = 8.617333e-5          # k/q in V/K
ROUNDS      = 10                   # rounds of gm/ID and spread before the sizing gives up
WIDEN       = 1.5                  # widening of an input device short of its gm/ID

BENCHES = ("bias", "baseband", "detect", "noise")

MIN_DETECTOR_LENGTH_UM = 0.5
LONG_REFERENCE         = 10       # the second length of the output device, in reference lengths
CIN_TOLERANCE          = 0.05     # input capacitance against the network's, relative


# ------------------------------------------------------------------------------
# Design input
# ------------------------------------------------------------------------------

def _below_one(value):
    if not value < 1.0:
        raise ValueError("must be below 1")
    return value


F = (float, positive_rule)

SCHEMA = {
    "design":   DESIGN_TABLE,
    "bias":     {"ibias_na": F, "vdd_v": F},
    "input":    {"length_um": (float, at_least_rule(MIN_DETECTOR_LENGTH_UM)), "gm_id_min": F,
                 "gm_id_margin": F},
    "mirror":   {"length_um": (float, at_least_rule(MIN_DETECTOR_LENGTH_UM)), "width_um": F,
                 "branch_units": (int, at_least_rule(1))},
    "mismatch": {"sigmas": F, "offset_limit_mv": F, "supply_limit_na": F, "avt_nfet_mv_um": F,
                 "avt_pfet_mv_um": F},
    "output":   {"device": (str, name_rule), "devices": (int, at_least_rule(1)), "length_step_um": F,
                 "reference_um": F, "conversion_mv": F, "margin": F, "bandwidth_khz": F},
    "coupling": {"divider_min": (float, _below_one)},
    "gate":     {"device": (str, name_rule), "length_um": F},
    "bench":    {"available_dbm": (float, any_rule), "frequency_ghz": F, "load_ff": F,
                 "flat_hz": F, "stop_hz": F, "settle_cycles": (int, at_least_rule(1)),
                 "steps_per_cycle": (int, at_least_rule(50)), "reltol": (float, _below_one),
                 "vntol_v": F, "abstol_a": F, "chgtol_c": F, "noise_start_hz": F,
                 "noise_stop_hz": F},
}


def load_design(path):
    """Mirrors and branches keep L of 0.5 um or more (Section 5.2)."""
    path = Path(path)
    design = read_tables(path, read_toml(path, "design input"), SCHEMA)
    require_kit(path, design)
    return design


# ------------------------------------------------------------------------------
# Passives of the kit
# ------------------------------------------------------------------------------

def passives_deck(kit, corner, design):
    """The output device at its reference length and at ten times that, one
    gate resistor and a 20 x 20 um MIM capacitor, each across its own
    source. The two lengths give the resistance per micron and the offset."""
    out, gate = design["output"], design["gate"]
    return "\n".join([
        f"* passives of the envelope detector at {corner.name}",
        header(kit, corner),
        f"VSEG A 0 1",
        f"XSEG A 0 0 {out['device']} l={out['reference_um']:.3f}",
        f"VLONG L 0 1",
        f"XLONG L 0 0 {out['device']} l={LONG_REFERENCE * out['reference_um']:.3f}",
        f"VGATE B 0 1",
        f"XGATE B 0 0 {gate['device']} l={gate['length_um']:.3f}",
        "VCAP C 0 dc 0 ac 1",
        f"XCAP C 0 {MIM} W=20 L=20 MF=1",
        ".control",
        "set num_threads=1",
        "op",
        "let seg = -1 / i(VSEG)",
        "let long = -1 / i(VLONG)",
        "let gate = -1 / i(VGATE)",
        'echo "segment_ohm = $&seg"',
        'echo "long_ohm = $&long"',
        'echo "gate_ohm = $&gate"',
        "ac lin 1 1e6 1e6",
        "let cap = imag(-i(VCAP)) / (2 * pi * 1e6)",
        'echo "mim_f = $&cap"',
        ".endc",
        ".end",
        ""])


def measure_passives(kit, design, run_root):
    corners = locked_corners()
    values = {}
    for name in (TYPICAL, FAST_HOT, SLOW_COLD):
        corner = corner_by_name(corners, name)
        figures = run_deck(passives_deck(kit, corner, design), Path(run_root) / f"passives_{name}",
                           expect=("segment_ohm", "long_ohm", "gate_ohm", "mim_f"))
        for key, value in figures.items():
            if not value > 0:
                raise SizingError(f"{key} = {value!r} at {name} must be positive")
        values[name] = figures
    return values


def devices_deck(kit, corner, current_a, nfet, pfet):
    """The input device and a mirror device at their drawn sizes (unit width,
    length and unit count), each as a
    diode that carries the branch current. The gm/ID tables hold devices
    1 um wide, and the kit's models are binned by width, so the sizing reads
    gm/ID and Cgg of the drawn devices from this run."""
    vn, vp = "@m.xmn.msky130_fd_pr__nfet_01v8", "@m.xmp.msky130_fd_pr__pfet_01v8"
    return "\n".join([
        f"* drawn devices of the envelope detector at {corner.name}",
        header(kit, corner),
        "VDD VDD 0 {vdd}",
        f"IN 0 DN {current_a:.6g}",
        f"XMN DN DN 0 0 {NFET} W={nfet[0]:.3f} L={nfet[1]:.3f} nf=1 m={nfet[2]}",
        f"IP DP 0 {current_a:.6g}",
        f"XMP DP DP VDD VDD {PFET} W={pfet[0]:.3f} L={pfet[1]:.3f} nf=1 m={pfet[2]}",
        ".control",
        "set num_threads=1",
        "op",
        f"let gmid_n = {vn}[gm] / {vn}[id]",
        f"let cgg_n = {vn}[cgg] + {vn}[cgso] + {vn}[cgdo] + {vn}[cgbo]",
        f"let gmid_p = {vp}[gm] / abs({vp}[id])",
        'echo "gm_id_n = $&gmid_n"',
        'echo "cgg_n = $&cgg_n"',
        'echo "gm_id_p = $&gmid_p"',
        ".endc",
        ".end",
        ""])


def measure_devices(kit, current_a, nfet, pfet, run_root):
    corners = locked_corners()
    values = {}
    for name in (TYPICAL, FAST_HOT):
        deck = devices_deck(kit, corner_by_name(corners, name), current_a, nfet, pfet)
        figures = run_deck(deck, Path(run_root) / f"devices_{name}",
                           expect=("gm_id_n", "cgg_n", "gm_id_p"))
        for key, value in figures.items():
            if not (math.isfinite(value) and value > 0):
                raise SizingError(f"{key} = {value!r} of the drawn devices at {name} "
                                  f"must be positive")
        values[name] = figures
    return values


# ------------------------------------------------------------------------------
# Gate amplitude through the attenuator and the network
# ------------------------------------------------------------------------------

def s_to_abcd(s, z0=50.0):
    s11, s12, s21, s22 = s[0, 0], s[0, 1], s[1, 0], s[1, 1]
    if abs(s21) == 0:
        raise SizingError("S21 of the attenuator is zero")
    a = ((1 + s11) * (1 - s22) + s12 * s21) / (2 * s21)
    b = z0 * ((1 + s11) * (1 + s22) - s12 * s21) / (2 * s21)
    c = ((1 - s11) * (1 - s22) - s12 * s21) / (2 * s21 * z0)
    d = ((1 - s11) * (1 + s22) + s12 * s21) / (2 * s21)
    return np.array([[a, b], [c, d]])


def network_abcd(network, frequency):
    """Series L and shunt C of the board, each with the series loss of its Q."""
    w = 2 * math.pi * frequency
    inductor = series_abcd(complex(network["inductor_esr_ohm"], w * network["inductor_h"]))
    capacitor = shunt_abcd(1.0 / complex(network["capacitor_esr_ohm"],
                                         -1.0 / (w * network["capacitor_f"])))
    return cascade(inductor, capacitor)


def load_voltage(abcd, source_v, source_ohm, load_ohm):
    """Amplitude at the load of a two-port driven from a source of the given
    open-circuit amplitude and resistance."""
    (a, b), (c, d) = abcd
    return abs(source_v / (a + b / load_ohm + source_ohm * (c + d / load_ohm)))


def pad_amplitude(attenuator_s, network, frequency, rt_ohm, cin_f, available_dbm, z0=50.0):
    """Amplitude at RFDET for a tone of the given available power at RFIN."""
    source = math.sqrt(8.0 * z0 * 1e-3 * 10.0 ** (available_dbm / 10.0))
    w = 2 * math.pi * frequency
    load = 1.0 / (1.0 / rt_ohm + 1j * w * cin_f)
    chain = cascade(s_to_abcd(attenuator_s, z0), network_abcd(network, frequency))
    return load_voltage(chain, source, z0, load)


def tuned_network(network, cin_f):
    """The network with its off-chip C retuned for an input capacitance, so
    that the shunt C at RFDET stays that of the match."""
    offchip = network["shunt_c_f"] - cin_f
    if not offchip > 0:
        raise SizingError(f"an input capacitance of {cin_f * 1e15:.4g} fF takes the whole shunt C "
                          f"of {network['shunt_c_f'] * 1e15:.4g} fF at RFDET")
    return dict(network, capacitor_f=offchip,
                capacitor_esr_ohm=network["capacitor_esr_ohm"] * network["capacitor_f"] / offchip)


def attenuator_s(folder, corner, frequency, state="00"):
    path = Path(folder) / corner / f"sparam_{state}.s2p"
    freq, s, _ = read_touchstone(path)
    index = int(np.argmin(abs(freq - frequency)))
    if not abs(freq[index] - frequency) <= 1e-6 * frequency:
        raise SizingError(f"{path} has no point at {frequency:.6g} Hz")
    return s[index]


def network_values(record, path):
    """Parts of the input network and RT from the network's record."""
    try:
        net, rt = record["network"], record["rt"]
        values = {
            "z0_ohm":            float(net["z0_ohm"]),
            "frequency_ghz":     float(net["frequency_ghz"]),
            "inductor_q":        float(net["inductor_q"]),
            "capacitor_q":       float(net["capacitor_q"]),
            "inductor_h":        float(net["inductor_nh"]) * 1e-9,
            "inductor_esr_ohm":  float(net["inductor_esr_ohm"]),
            "capacitor_f":       float(net["offchip_c_ff"]) * 1e-15,
            "capacitor_esr_ohm": float(net["capacitor_esr_ohm"]),
            "shunt_c_f":         float(net["shunt_c_ff"]) * 1e-15,
            "input_c_f":         float(record["detector"]["input_capacitance_ff"]) * 1e-15,
            "rt_ohm":            float(rt["drawn_ohm"]),
            "rt_factor":         {name: float(value) for name, value in rt["corner_factor"].items()},
            "rt":                {"device": rt["device"], "length_um": float(rt["length_um"]),
                                  "count": int(rt["count"]), "total_ohm": float(rt["drawn_ohm"])},
        }
    except (KeyError, TypeError, ValueError) as error:
        raise DesignError(f"{path}: network record lacks or garbles {error}") from None
    for name, value in values.items():
        if isinstance(value, float) and not (math.isfinite(value) and value > 0):
            raise DesignError(f"{path}: {name} = {value!r} must be positive")
    return values


# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------

def _four(value):
    return float(f"{value:.4g}")


def output_device(passive, total_ohm, out):
    """Length of each of the string's devices, in whole steps, for at least
    the given resistance of the string at the corner of the passives, and the
    resistance of one device. The resistance per micron and the offset come
    from the two reference lengths; the offset is negative, because the
    model shortens the body by more than its heads add."""
    per_um, offset = _per_um(passive, out)
    step = out["length_step_um"]
    length = max(math.ceil((total_ohm / out["devices"] - offset) / per_um / step) * step, step)
    return length, offset + per_um * length


def _per_um(passive, out):
    reference = out["reference_um"]
    per_um = (passive["long_ohm"] - passive["segment_ohm"]) / ((LONG_REFERENCE - 1) * reference)
    if not per_um > 0:
        raise SizingError(f"the output device gives {per_um:.4g} ohm/um from its two reference "
                          f"lengths")
    return per_um, passive["segment_ohm"] - per_um * reference


def device_ohm_at(passive, length_um, out):
    """Resistance of one output device of the given length."""
    per_um, offset = _per_um(passive, out)
    return offset + per_um * length_um


def rectified_a(current_a, gate_v, gm_id):
    """Rectified current of a device in weak inversion, ID (Vg gm/ID)^2 / 4."""
    return current_a * (gate_v * gm_id) ** 2 / 4.0


def transfer_ohm(string_ohm, units, gm_reference_s, output_s=0.0):
    """Settled change of OUT for a unit of rectified current drawn at OUT,
    the mean of its differential and common-mode halves. The strings join
    at PB, so the current that the branches leave over flows into the diode
    MPB and turns the mirror down, each branch by the ratio k of its units
    to MPB's one. The differential half is the string against the output
    conductance of the branch. With no output conductance a share
    (1 + k) / (1 + 2k) of the current flows through RO, and the rest returns
    through the mirror, whose diode moves PB by its share over gm of MPB."""
    k = units
    if not (string_ohm > 0 and gm_reference_s > 0 and output_s >= 0):
        raise SizingError(f"the transfer needs a positive string and gm of MPB, not "
                          f"{string_ohm!r} and {gm_reference_s!r}, and an output conductance of "
                          f"at least 0, not {output_s!r}")
    differential = 1.0 / (1.0 / string_ohm + output_s)
    common = 1.0 / ((1 + 2 * k) * gm_reference_s / (string_ohm * gm_reference_s + 2) + output_s)
    return (differential + common) / 2


def string_for_transfer(transfer, units, gm_reference_s, output_s=0.0):
    """The string that gives the transfer, the inverse of transfer_ohm, by
    bisection: the transfer rises with the string."""
    low, high = 0.0, 1e12
    if not transfer > transfer_ohm(1e-3, units, gm_reference_s, output_s):
        raise SizingError(f"a transfer of {transfer / 1e6:.3g} Mohm needs no string: the mirror "
                          f"alone gives {transfer_ohm(1e-3, units, gm_reference_s, output_s) / 1e6:.3g} "
                          f"Mohm")
    if not transfer < transfer_ohm(high, units, gm_reference_s, output_s):
        raise SizingError(f"no string gives a transfer of {transfer / 1e6:.3g} Mohm against an "
                          f"output conductance of {output_s:.3g} S")
    for _ in range(200):
        middle = (low + high) / 2
        if transfer_ohm(middle, units, gm_reference_s, output_s) < transfer:
            low = middle
        else:
            high = middle
    return high


# ------------------------------------------------------------------------------
# Area of the drawn parts
# ------------------------------------------------------------------------------
# A transistor unit takes its gate and 0.5 um on each side for diffusion,
# contacts and spacing. The strings and gate resistors take 0.92 um2 for each
# micron of poly, the two 1300 um serpentines and their dummies of Output
# resistors drawn as serpentines, Section 3 (22.76 by 105.15 um). The MIM
# capacitor and RT take 0.6 um and 1 um all round. Placement, routing and the
# guard ring come on top, and the layout's own area row holds the whole.

MOS_MARGIN_UM     = 0.5
SERPENTINE_UM2_UM = 22.76 * 105.15 / 2600.0
MIM_MARGIN_UM     = 0.6
RT_MARGIN_UM      = 1.0


def mos_area_um2(width_um, length_um, units):
    return units * (width_um + 2 * MOS_MARGIN_UM) * (length_um + 2 * MOS_MARGIN_UM)


def parts_area(record, network):
    inp, mir, out = record["input"], record["mirror"], record["output"]
    cc, gate, rt = record["coupling"], record["gate"], network["rt"]
    n_unit = (inp["unit_width_um"], inp["length_um"])
    p_unit = (mir["unit_width_um"], mir["length_um"])
    units = inp["units"]
    rt_width = float(rt["device"].rsplit("_", 1)[-1].replace("p", "."))
    parts = {
        "pair_um2":     2 * mos_area_um2(*n_unit, units),
        "bias_um2":     2 * mos_area_um2(*n_unit, units) + mos_area_um2(*n_unit, 1),
        "mirror_um2":   2 * mos_area_um2(*p_unit, units) + mos_area_um2(*p_unit, 1),
        "strings_um2":  2 * out["count"] * out["length_um"] * SERPENTINE_UM2_UM,
        "gate_um2":     2 * gate["length_um"] * SERPENTINE_UM2_UM,
        "coupling_um2": (cc["width_um"] + 2 * MIM_MARGIN_UM) * (cc["length_um"] + 2 * MIM_MARGIN_UM),
        "rt_um2":       rt["count"] * (rt_width + 2 * RT_MARGIN_UM) * (rt["length_um"] + 2 * RT_MARGIN_UM),
    }
    parts["total_um2"] = sum(parts.values())
    return {key: round(value, 1) for key, value in parts.items()}


# ------------------------------------------------------------------------------
# Mismatch spread
# ------------------------------------------------------------------------------

def device_sigmas(record, mismatch):
    """Threshold sigma of each device of the schematic, as drawn."""
    inp, mir = record["input"], record["mirror"]
    units = {"M1": inp["units"], "M2": inp["units"], "MB0": inp["units"], "MB1": inp["units"],
             "MB2": 1, "MPB": 1, "MP1": mir["units"], "MP2": mir["units"]}
    sigmas = {}
    for name, device in DEVICES.items():
        unit = inp if device == NFET else mir
        avt = mismatch["avt_nfet_mv_um"] if device == NFET else mismatch["avt_pfet_mv_um"]
        sigmas[name] = threshold_sigma_v(device, unit["unit_width_um"], unit["length_um"],
                                         units[name], avt)
    return sigmas


def spread_scale(supply_a, supply_sigma_a, offset_sigma_v, mismatch):
    """Area factors of the pairs and of the mirror that bring both bounds
    within their limits, 1 where a bound holds already."""
    sigmas = mismatch["sigmas"]
    offset_limit = mismatch["offset_limit_mv"] * 1e-3
    supply_limit = mismatch["supply_limit_na"] * 1e-9
    if not supply_a < supply_limit:
        raise SizingError(f"the supply current of {supply_a * 1e9:.4g} nA at {TYPICAL} leaves no "
                          f"room under {mismatch['supply_limit_na']:g} nA for its spread")
    offset = max((sigmas * offset_sigma_v / offset_limit) ** 2, 1.0)
    supply = max((sigmas * supply_sigma_a / (supply_limit - supply_a)) ** 2, 1.0)
    return max(offset, supply), offset


def detector_record(design, passives, width, mirror_width, length, cgg, cc, side, gm_id):
    """The sized devices of one round as a design record, without its figures."""
    inp, mir, out = design["input"], design["mirror"], design["output"]
    units = int(mir["branch_units"])
    gm_id_tt, gm_id_ff, gm_id_p, table_gm_id = gm_id
    return {
        "design": dict(design["design"]),
        "bias": {"ibias_na": design["bias"]["ibias_na"], "vdd_v": design["bias"]["vdd_v"]},
        "input": {"device": NFET, "width_um": width, "length_um": inp["length_um"],
                  "count": 1, "units": units, "unit_width_um": width / units,
                  "gm_id_tt_27c": gm_id_tt, "gm_id_ff_85c": gm_id_ff,
                  "gm_id_table_tt_27c": table_gm_id, "cgg_ff": cgg * 1e15},
        "mirror": {"device": PFET, "width_um": mirror_width, "length_um": mir["length_um"],
                   "count": 1, "gm_id_tt_27c": gm_id_p, "units": units,
                   "unit_width_um": mirror_width / units},
        "bench": dict(design["bench"]),
        "coupling": {"device": MIM, "width_um": side, "length_um": side,
                     "capacitance_ff": cc * 1e15, "divider": cc / (cc + cgg),
                     "input_ff": cc * cgg / (cc + cgg) * 1e15},
        "gate": {"device": design["gate"]["device"], "length_um": design["gate"]["length_um"],
                 "ohm": passives[TYPICAL]["gate_ohm"]},
        "output": {"device": out["device"], "length_um": length, "count": out["devices"],
                   "device_ohm": device_ohm_at(passives[TYPICAL], length, out),
                   "total_ohm": out["devices"] * device_ohm_at(passives[TYPICAL], length, out)},
    }


def size(design, nfet_table, pfet_table, network, touchstone, run_root):
    bias, inp, mir = design["bias"], design["input"], design["mirror"]
    mis, out, cpl, bench = design["mismatch"], design["output"], design["coupling"], design["bench"]
    kit = design["design"]["kit"]
    current = bias["ibias_na"] * 1e-9
    frequency = bench["frequency_ghz"] * 1e9
    passives = measure_passives(kit, design, Path(run_root))
    typical = corner_by_name(locked_corners(), TYPICAL)
    fast = corner_by_name(locked_corners(), FAST_HOT)
    load_f = bench["load_ff"] * 1e-15
    length = out["reference_um"]

    # Input device: the widest current density that holds the gm/ID target
    target = inp["gm_id_min"] + inp["gm_id_margin"]
    density = density_for_gm_id(nfet_table, TYPICAL, inp["length_um"], target)
    units = int(mir["branch_units"])
    step = units / 100.0
    width = math.ceil(current / density / step) * step
    mirror_width = math.ceil(mir["width_um"] / step) * step

    # Output string and spread, repeated with larger devices while the offset
    # or the supply current passes its limit at the stated sigmas
    for round_ in range(1, ROUNDS + 1):
        run_dir = Path(run_root) / f"round_{round_}"
        density = current / width
        table_gm_id = gm_id_at(nfet_table, TYPICAL, inp["length_um"], density)
        drawn = measure_devices(kit, current, (width / units, inp["length_um"], units),
                                (mirror_width / units, mir["length_um"], units), run_dir)
        gm_id_tt = drawn[TYPICAL]["gm_id_n"]
        gm_id_ff = drawn[FAST_HOT]["gm_id_n"]
        gm_id_p = drawn[TYPICAL]["gm_id_p"]
        cgg = drawn[TYPICAL]["cgg_n"]
        # The table holds devices 1 um wide and the kit bins its models by
        # width, so a drawn device short of the target is widened.
        if gm_id_tt < target:
            width = math.ceil(width * WIDEN / step) * step
            continue
        cc = cgg * cpl["divider_min"] / (1.0 - cpl["divider_min"])
        side = math.ceil(math.sqrt(cc / passives[TYPICAL]["mim_f"] * 400.0) * 100) / 100
        cc = passives[TYPICAL]["mim_f"] * side * side / 400.0
        divider = cc / (cc + cgg)
        cin = cc * cgg / (cc + cgg)

        # Conversion at ff 85 C with the low resistor corner, from the branch
        # current and gm/ID of M1 in the drawn schematic. The strings carry
        # no current at rest, so the operating point does not depend on their
        # length, and the last round's length serves for it.
        # The network is tuned for the input at tt 27 C, and the coupling
        # divider and the input take CC and Cgg at the corner.
        rt_ff = network["rt_ohm"] * network["rt_factor"][FAST_HOT]
        s = attenuator_s(touchstone, FAST_HOT, frequency)
        cc_ff = cc * passives[FAST_HOT]["mim_f"] / passives[TYPICAL]["mim_f"]
        cgg_ff = drawn[FAST_HOT]["cgg_n"]
        divider_ff = cc_ff / (cc_ff + cgg_ff)
        pad = pad_amplitude(s, tuned_network(network, cin), frequency, rt_ff,
                            cc_ff * cgg_ff / (cc_ff + cgg_ff), bench["available_dbm"])
        gate = pad * divider_ff
        factor_ff = passives[FAST_HOT]["segment_ohm"] / passives[TYPICAL]["segment_ohm"]
        target_v = out["conversion_mv"] * out["margin"] * 1e-3
        values = dict(width=width, mirror_width=mirror_width, length=length, cgg=cgg, cc=cc,
                      side=side, gm_id=(gm_id_tt, gm_id_ff, gm_id_p, table_gm_id))
        fast_op = operating_point(kit, fast, render_cell(detector_record(design, passives, **values),
                                                         network),
                                  design["design"]["cell"], current, load_f, run_dir / "fast")
        branch = fast_op["id_M1_a"]
        rectified = rectified_a(branch, gate, fast_op["gm_M1_s"] / branch)
        gm_reference = fast_op["gm_MPB_s"]
        output_s = fast_op["gds_M1_s"] + fast_op["gds_MP1_s"]
        ro_ff = string_for_transfer(target_v / rectified, units, gm_reference, output_s)
        length, device_ohm = output_device(passives[TYPICAL], ro_ff / factor_ff, out)
        ro = out["devices"] * device_ohm
        transfer = transfer_ohm(ro * factor_ff, units, gm_reference, output_s)
        values["length"] = length
        record = detector_record(design, passives, **values)
        record["conversion"] = {
            "corner": FAST_HOT, "rt_ohm": rt_ff,
            # From the attenuator's extracted Touchstone files, whose last
            # digits move between extractions of the same layout: 4
            # significant digits
            "pad_mv": _four(pad * 1e3), "divider": _four(divider_ff), "gate_mv": _four(gate * 1e3),
            "branch_na": _four(branch * 1e9), "gm_id": _four(fast_op["gm_M1_s"] / branch),
            "rectified_pa": _four(rectified * 1e12),
            "reference_gm_ns": _four(gm_reference * 1e9),
            "output_ns": _four(output_s * 1e9),
            "transfer_mohm": _four(transfer / 1e6),
            "estimate_mv": _four(rectified * transfer * 1e3),
            "target_mv": out["conversion_mv"] * out["margin"]}

        # Spread at the typical corner, from the drawn schematic's operating
        # point and the threshold spread of each device
        op = operating_point(kit, typical, render_cell(record, network), record["design"]["cell"],
                             current, load_f, run_dir / "typical")
        sigmas_v = device_sigmas(record, mis)
        string_width = float(out["device"].rsplit("_", 1)[-1].replace("p", "."))
        result = spread(op, sigmas_v, ro, xhigh_po_sigma(string_width, length, out["devices"]))
        scale, offset_scale = spread_scale(op["idd_a"], result["supply_sigma_a"],
                                           result["offset_sigma_v"], mis)
        if scale == 1.0:
            break
        width = math.ceil(width * scale / step) * step
        mirror_width = math.ceil(mirror_width * offset_scale / step) * step
    else:
        raise SizingError(f"no input device of gm/ID {target:g} at {TYPICAL} with an offset within "
                          f"{mis['offset_limit_mv']:g} mV and a supply current within "
                          f"{mis['supply_limit_na']:g} nA at {mis['sigmas']:g} sigma after "
                          f"{ROUNDS} rounds")

    # The network is sized for an input capacitance of the design input, so
    # the benches' match holds only while that is the one sized here.
    if abs(cin - network["input_c_f"]) > CIN_TOLERANCE * cin:
        raise SizingError(f"the input capacitance is {cin * 1e15:.4g} fF, and the network is sized "
                          f"for {network['input_c_f'] * 1e15:.4g} fF: set input_capacitance_ff of "
                          f"the network's design input to it and size the network again")

    # Bandwidth of the drawn schematic at the slow corners, where the string
    # is highest, as the baseband bench takes it
    cell_text = render_cell(record, network)
    bandwidths = {}
    for name in SLOW:
        corner = corner_by_name(locked_corners(), name)
        slow_op = operating_point(kit, corner, cell_text, record["design"]["cell"], current, load_f,
                                  Path(run_root) / f"bandwidth_{name}", bench["flat_hz"],
                                  bench["stop_hz"])
        bandwidths[name] = slow_op["bandwidth_hz"]
    slowest = min(bandwidths, key=bandwidths.get)
    if bandwidths[slowest] < out["bandwidth_khz"] * 1e3:
        raise SizingError(f"RO of {ro / 1e6:.1f} Mohm gives {bandwidths[slowest] / 1e3:.1f} kHz at "
                          f"{slowest}, under {out['bandwidth_khz']:g} kHz")
    record["output"].update({"ff_85c_factor": factor_ff,
                             **{f"bandwidth_{name}_khz": value / 1e3
                                for name, value in bandwidths.items()}})

    sigmas = mis["sigmas"]
    record["mismatch"] = {
        "corner":          TYPICAL,
        "sigmas":          sigmas,
        "supply_na":       op["idd_a"] * 1e9,
        "supply_sigma_na": result["supply_sigma_a"] * 1e9,
        "supply_bound_na": (op["idd_a"] + sigmas * result["supply_sigma_a"]) * 1e9,
        "supply_limit_na": mis["supply_limit_na"],
        "offset_sigma_mv": result["offset_sigma_v"] * 1e3,
        "offset_bound_mv": sigmas * result["offset_sigma_v"] * 1e3,
        "offset_limit_mv": mis["offset_limit_mv"],
        "rounds":          round_,
        "sigma_vth_mv":    {name: value * 1e3 for name, value in sigmas_v.items()},
        "supply_terms_na": {name: value * 1e9 for name, value in result["supply_a"].items()},
        "offset_terms_mv": {name: value * 1e3 for name, value in result["offset_v"].items()},
    }
    record["area"] = parts_area(record, network)
    return record


# ------------------------------------------------------------------------------
# Schematic and benches
# ------------------------------------------------------------------------------

def held_runs(step_s, reltol):
    """The held runs of the detect bench: its step and tolerance, half the
    step, and reltol ten times tighter. The noise bench runs the first."""
    return [SimpleNamespace(name="base", seconds=step_s, reltol=reltol,
                            about="the bench's step and tolerance"),
            SimpleNamespace(name="half", seconds=step_s / 2, reltol=reltol,
                            about="half the step"),
            SimpleNamespace(name="tight", seconds=step_s, reltol=reltol / 10,
                            about="reltol ten times tighter")]


def context(record, record_name, network, design_name):
    bench = record["bench"]
    period = 1.0 / (bench["frequency_ghz"] * 1e9)
    return {
        "cell":        record["design"]["cell"],
        "record_name": record_name,
        "design_name": design_name,
        "nfet":        NFET,
        "pfet":        PFET,
        "ibias_na":    record["bias"]["ibias_na"],
        "ibias_a":     record["bias"]["ibias_na"] * 1e-9,
        "input":       SimpleNamespace(**record["input"]),
        "pmirror":     SimpleNamespace(**record["mirror"]),
        "nbias":       SimpleNamespace(**record["input"]),
        "cc":          SimpleNamespace(**record["coupling"]),
        "rb":          SimpleNamespace(**record["gate"]),
        "ro":          SimpleNamespace(**record["output"]),
        "rt":          SimpleNamespace(**network["rt"]),
        "load_ff":     bench["load_ff"],
        "load_f":      bench["load_ff"] * 1e-15,
        "flat_hz":     bench["flat_hz"],
        "stop_hz":     bench["stop_hz"],
        "available_dbm": bench["available_dbm"],
        "frequency_hz": bench["frequency_ghz"] * 1e9,
        "source_amplitude_v": math.sqrt(8.0 * network["z0_ohm"] * 1e-3
                                        * 10.0 ** (bench["available_dbm"] / 10.0)),
        "settle_cycles": bench["settle_cycles"],
        "steps_per_cycle": bench["steps_per_cycle"],
        "check_limit_pct": 100 * CHECK_LIMIT,
        "reltol":      bench["reltol"],
        "vntol_v":     bench["vntol_v"],
        "abstol_a":    bench["abstol_a"],
        "chgtol_c":    bench["chgtol_c"],
        "noise_start_hz": bench["noise_start_hz"],
        "noise_stop_hz": bench["noise_stop_hz"],
        "runs":        held_runs(period / bench["steps_per_cycle"], bench["reltol"]),
        "gm_vector":   f"@m.xdut.xm1.m{NFET}[gm]",
        "start_s":     bench["settle_cycles"] * period,
        "end_s":       (bench["settle_cycles"] + 1) * period,
        "stop_s":      (bench["settle_cycles"] + 1.25) * period,
        "z0_ohm":      network["z0_ohm"],
        "frequency_ghz": network["frequency_ghz"],
        "q_inductor":  network["inductor_q"],
        "q_capacitor": network["capacitor_q"],
        "inductor_h":  network["inductor_h"],
        "inductor_esr_ohm": network["inductor_esr_ohm"],
        "capacitor_f": network["capacitor_f"],
        "capacitor_esr_ohm": network["capacitor_esr_ohm"],
    }


def render_cell(record, network):
    """Schematic text of a record, as render writes it."""
    values = context(record, f"the {record['design']['cell']} design record", network,
                     "the envelope_detector design record")
    try:
        return environment().get_template("envelope_detector.spice.j2").render(**values)
    except jinja2.TemplateError as error:
        raise DesignError(f"schematic template failed ({error})") from None


def render(record_path, network_path, schematic, benches):
    """Every file is rendered before any is written."""
    record = read_toml(record_path, "design record")
    network = network_values(read_toml(network_path, "network record"), network_path)
    try:
        values = context(record, f"the {record['design']['cell']} design record", network,
                         "the envelope_detector design record")
    except KeyError as error:
        raise DesignError(f"{record_path} or {network_path}: missing key {error}") from None
    env = environment()
    try:
        texts = {Path(schematic): env.get_template("envelope_detector.spice.j2").render(**values)}
        for name in BENCHES:
            texts[Path(benches) / f"{name}.sp"] = env.get_template(f"{name}.sp.j2").render(**values)
    except jinja2.TemplateError as error:
        raise DesignError(f"{record_path}: template failed ({error})") from None
    return [write_atomic(path, text) for path, text in texts.items()]


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fleck.detector.size",
                                     description="Sizing of the envelope detector")
    commands = parser.add_subparsers(dest="command", required=True)

    sizer = commands.add_parser("size", help="design input to the design record")
    sizer.add_argument("design")
    sizer.add_argument("--nfet", required=True, help="gm/ID table of nfet_01v8")
    sizer.add_argument("--pfet", required=True, help="gm/ID table of pfet_01v8")
    sizer.add_argument("--network", required=True, help="record of the input network")
    sizer.add_argument("--touchstone", required=True,
                       help="folder of the attenuator's sparam runs, one folder per corner")
    sizer.add_argument("--runs", default="build/runs/detector")
    sizer.add_argument("-o", "--output", required=True)

    writer = commands.add_parser("render", help="design record to the schematic and benches")
    writer.add_argument("record")
    writer.add_argument("--network", required=True)
    writer.add_argument("--schematic", required=True)
    writer.add_argument("--benches", required=True, help="folder of the rendered benches")
    args = parser.parse_args(argv)

    try:
        if args.command == "size":
            design = load_design(args.design)
            network = read_toml(args.network, "network record")
            record = size(design, load_gmid_table(args.nfet), load_gmid_table(args.pfet),
                          network_values(network, args.network), args.touchstone, args.runs)
            write_record(args.output, record, "detector size", Path(args.design).name)
        else:
            render(args.record, args.network, args.schematic, args.benches)
    except FleckError as error:
        print(f"fleck.detector.size: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
