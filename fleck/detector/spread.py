# ==============================================================================
# spread.py    Hand model of the detector's mismatch spread
# ==============================================================================
# The supply current and the offset of OUT against REF, each as the root sum
# of one term per device: the kit's threshold spread of the device times the
# sensitivity of the figure to it, read from an operating point of the drawn
# schematic.

import math
from pathlib import Path

from fleck.errors import SizingError
from fleck.spice.corners import header
from fleck.spice.ngspice import run_deck

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"

# Devices of the schematic, with their kind
DEVICES = {"M1": NFET, "M2": NFET, "MB0": NFET, "MB1": NFET, "MB2": NFET,
           "MPB": PFET, "MP1": PFET, "MP2": PFET}

# Body mismatch of sky130_fd_pr__res_xhigh_po, relative, for 1 um2 of body
# (sw_mm_sky130_fd_pr__res_xhigh_po of the kit's models_global.spice)
XHIGH_PO_MATCH = 0.0464


# ------------------------------------------------------------------------------
# Threshold spread of the kit
# ------------------------------------------------------------------------------

def nfet_size_factor(width_um, length_um):
    """Factor by which the model of nfet_01v8 scales its threshold shift,
    mismatch included; the pfet_01v8 model has none."""
    w, l = width_um, length_um
    return (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)


def threshold_sigma_v(device, width_um, length_um, units, avt_mv_um):
    """One sigma of the threshold of a device of parallel units, each
    width_um by length_um, as the kit draws it with mult set to the units."""
    if not (width_um > 0 and length_um > 0 and units >= 1 and avt_mv_um > 0):
        raise SizingError(f"threshold spread of {device} needs positive sizes, not "
                          f"W = {width_um!r}, L = {length_um!r}, units = {units!r}")
    sigma = avt_mv_um * 1e-3 / math.sqrt(width_um * length_um * units)
    if device == NFET:
        sigma *= nfet_size_factor(width_um, length_um)
    elif device != PFET:
        raise SizingError(f"no threshold spread is known for {device}")
    return sigma


def xhigh_po_sigma(width_um, length_um, count):
    """Relative one sigma of a string of equal xhigh_po devices in series."""
    return XHIGH_PO_MATCH / math.sqrt(width_um * length_um) / math.sqrt(count)


# ------------------------------------------------------------------------------
# Operating point of the drawn schematic
# ------------------------------------------------------------------------------

def circuit_deck(kit, corner, cell_text, cell, ibias_a, load_f, flat_hz, stop_hz):
    """The bias bench around the drawn schematic, printing the current,
    transconductance and output conductance of every device, and the
    resistance and bandwidth of OUT for a current drawn there, as the
    baseband bench takes them."""
    lines = [f"* operating point of {cell} at {corner.name}", header(kit, corner), cell_text,
             f"Xdut RFDET OUT REF IBIAS VDD 0 {cell}",
             "VDD VDD 0 {vdd}",
             "VBG BG 0 {vdd}",
             f"IBIAS BG IBIAS {ibias_a:.6g}",
             f"CLO OUT 0 {load_f:.6g}",
             f"CLR REF 0 {load_f:.6g}",
             "IENV OUT 0 dc 0 ac 1",
             ".control",
             "set num_threads=1",
             "op",
             "let idd = -i(VDD)",
             'echo "idd_a = $&idd"',
             'echo "out_v = $&v(OUT)"',
             'echo "ref_v = $&v(REF)"',
             'echo "pb_v = $&v(xdut.pb)"']
    for name, device in DEVICES.items():
        vector = f"@m.xdut.x{name.lower()}.m{device}"
        lines += [f"let id_{name} = abs({vector}[id])",
                  f"let gm_{name} = {vector}[gm]",
                  f"let gds_{name} = {vector}[gds]",
                  f'echo "id_{name}_a = $&id_{name}"',
                  f'echo "gm_{name}_s = $&gm_{name}"',
                  f'echo "gds_{name}_s = $&gds_{name}"']
    lines += [f"ac dec 40 {flat_hz:.6g} {stop_hz:.6g}",
              f"meas ac rout find vm(OUT) at={flat_hz:.6g}",
              "let corner = rout / sqrt(2)",
              "meas ac f3db when vm(OUT)=$&corner fall=1",
              'echo "rout_ohm = $&rout"',
              'echo "bandwidth_hz = $&f3db"']
    return "\n".join(lines + [".endc", ".end", ""])


def operating_point(kit, corner, cell_text, cell, ibias_a, load_f, run_dir, flat_hz=10.0,
                    stop_hz=1e7):
    expect = (["idd_a", "out_v", "ref_v", "pb_v", "rout_ohm", "bandwidth_hz"] +
              [f"{kind}_{name}_{unit}" for name in DEVICES
               for kind, unit in (("id", "a"), ("gm", "s"), ("gds", "s"))])
    deck = circuit_deck(kit, corner, cell_text, cell, ibias_a, load_f, flat_hz, stop_hz)
    figures = run_deck(deck, Path(run_dir), expect=expect)
    for key in expect:
        value = figures[key]
        if not math.isfinite(value) or (not key.endswith("_v") and not value > 0):
            raise SizingError(f"{key} = {value!r} of {cell} at {corner.name} must be positive")
    return figures


# ------------------------------------------------------------------------------
# Spread
# ------------------------------------------------------------------------------

def root_sum(terms):
    return math.sqrt(sum(value * value for value in terms.values()))


def spread(op, sigmas_v, string_ohm, string_sigma):
    """Terms and sigmas of the supply current and of OUT - REF.

    The supply current is that of MB2, M1 and M2, because the current that
    both branches leave over flows into PB and turns the mirror down. A shift
    of MB0 moves NB, and so all three. MB1 carries IBIAS and sets nothing,
    and the PMOS devices move only how the branch current divides.

    OUT - REF is the difference of the branch currents times the string. The
    bias devices and MPB feed both branches alike and drop out. A string's
    own mismatch counts with the current that it carries."""
    gm = {name: op[f"gm_{name}_s"] for name in DEVICES}
    supply = {"MB0": (gm["M1"] + gm["M2"] + gm["MB2"]) * sigmas_v["MB0"],
              "MB2": gm["MB2"] * sigmas_v["MB2"],
              "M1":  gm["M1"] * sigmas_v["M1"],
              "M2":  gm["M2"] * sigmas_v["M2"]}
    string_a = {"RO": abs(op["out_v"] - op["pb_v"]) / string_ohm,
                "RR": abs(op["ref_v"] - op["pb_v"]) / string_ohm}
    offset = {name: gm[name] * sigmas_v[name] * string_ohm for name in ("M1", "M2", "MP1", "MP2")}
    offset.update({name: current * string_ohm * string_sigma for name, current in string_a.items()})
    return {"supply_a": supply, "offset_v": offset,
            "supply_sigma_a": root_sum(supply), "offset_sigma_v": root_sum(offset)}
