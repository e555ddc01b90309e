# ==============================================================================
# test_spread.py    Hand model of the detector's mismatch spread
# ==============================================================================

import math
import statistics

import pytest

from fleck.detector import spread
from fleck.errors import SizingError
from fleck.spice.corners import corner_by_name, header, locked_corners
from fleck.spice.ngspice import run_deck

NFET, PFET = spread.NFET, spread.PFET


# ------------------------------------------------------------------------------
# Threshold spread
# ------------------------------------------------------------------------------

def test_threshold_sigma_by_hand():
    """nfet 4.43 by 1 um: 3.356 / sqrt(4.43) = 1.5945 mV times the model's
    size factor 1.056 x 1.0203 x 1.0116 = 1.0899, so 1.738 mV; two units in
    parallel give 1/sqrt(2) of it. The pfet model has no size factor."""
    assert spread.threshold_sigma_v(NFET, 4.43, 1.0, 1, 3.356) == pytest.approx(1.738e-3, rel=1e-3)
    assert spread.threshold_sigma_v(NFET, 4.43, 1.0, 2, 3.356) == pytest.approx(
        1.738e-3 / math.sqrt(2), rel=1e-3)
    assert spread.threshold_sigma_v(PFET, 2.34, 4.0, 1, 5.856) == pytest.approx(
        5.856e-3 / math.sqrt(9.36), rel=1e-9)


@pytest.mark.parametrize("args, message", [
    ((NFET, 0.0, 1.0, 1, 3.356), "positive sizes"),
    ((NFET, 4.0, 1.0, 0, 3.356), "positive sizes"),
    ((PFET, 4.0, -1.0, 1, 5.856), "positive sizes"),
    (("sky130_fd_pr__nfet_01v8_lvt", 4.0, 1.0, 1, 3.356), "no threshold spread"),
])
def test_threshold_sigma_of_a_garbled_device_fails(args, message):
    with pytest.raises(SizingError, match=message):
        spread.threshold_sigma_v(*args)


def test_xhigh_po_string_by_hand():
    # 4.64% for 1 um2, a 0.35 by 1000 um body is 350 um2, two in series
    assert spread.xhigh_po_sigma(0.35, 1000.0, 2) == pytest.approx(
        0.0464 / math.sqrt(350.0) / math.sqrt(2))


@pytest.mark.ngspice
@pytest.mark.parametrize("device, width, length, units, avt", [
    (NFET, 4.43, 1.0, 1, 3.356),
    (NFET, 11.16, 1.0, 2, 3.356),
    (PFET, 5.88, 4.0, 2, 5.856),
])
def test_threshold_sigma_matches_the_kit(tmp_path, device, width, length, units, avt):
    """200 diodes of one drawn size, each its own mismatch draw of the kit's
    model at tt 27 C (seed 1), carry 1 nA a unit in weak inversion, where
    their gate voltages spread as their thresholds. The sample sigma of 200
    lies within 15% of the relation at about 3 sigma of its own spread."""
    corner = corner_by_name(locked_corners(), "tt_27c")
    models = header("sky130A", corner).replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1")
    assert "MC_MM_SWITCH=1" in models
    lines = [f"* threshold spread of {device}", models, ".option seed=1", "VDD VDD 0 1.8"]
    count = 200
    for k in range(count):
        if device == NFET:
            lines += [f"I{k} VDD D{k} {units * 1e-9:g}",
                      f"X{k} D{k} D{k} 0 0 {device} W={width} L={length} nf=1 mult={units} m={units}"]
        else:
            lines += [f"I{k} D{k} 0 {units * 1e-9:g}",
                      f"X{k} D{k} D{k} VDD VDD {device} W={width} L={length} nf=1 mult={units} "
                      f"m={units}"]
    lines += [".control", "set num_threads=1", "op"]
    lines += [f'echo "v{k} = $&v(D{k})"' for k in range(count)]
    lines += [".endc", ".end", ""]
    figures = run_deck("\n".join(lines), tmp_path)
    measured = statistics.stdev(figures[f"v{k}"] for k in range(count))
    assert measured == pytest.approx(spread.threshold_sigma_v(device, width, length, units, avt),
                                     rel=0.15)


# ------------------------------------------------------------------------------
# Spread terms
# ------------------------------------------------------------------------------

def _op(**overrides):
    op = {"idd_a": 28e-9, "out_v": 0.95, "ref_v": 0.95, "pb_v": 0.95}
    for name in spread.DEVICES:
        op[f"id_{name}_a"] = 10e-9
        op[f"gm_{name}_s"] = 250e-9
    op.update(overrides)
    return op


SIGMAS = {name: 1e-3 for name in spread.DEVICES}


def test_supply_terms_by_hand():
    """MB0 moves NB under M1, M2 and MB2 together; each other device moves
    its own current. 1 mV on 300, 300 and 150 nS."""
    op = _op(gm_M1_s=300e-9, gm_M2_s=300e-9, gm_MB2_s=150e-9)
    result = spread.spread(op, SIGMAS, 20e6, 0.001)
    assert result["supply_a"]["MB0"] == pytest.approx(0.75e-9)
    assert result["supply_a"]["MB2"] == pytest.approx(0.15e-9)
    assert result["supply_a"]["M1"] == pytest.approx(0.30e-9)
    assert result["supply_sigma_a"] == pytest.approx(math.sqrt(0.75 ** 2 + 0.15 ** 2 + 2 * 0.09)
                                                     * 1e-9)
    # the PMOS devices and MB1 set no supply term
    assert set(result["supply_a"]) == {"MB0", "MB2", "M1", "M2"}


def test_offset_terms_by_hand_in_both_orders():
    """The pairs on a 20 Mohm string: 300 nS x 1 mV x 20 Mohm = 6 mV for
    M1 and 200 nS for MP1 gives 4 mV; swapping the two swaps the terms."""
    one = spread.spread(_op(gm_M1_s=300e-9, gm_MP1_s=200e-9), SIGMAS, 20e6, 0.001)
    two = spread.spread(_op(gm_M1_s=200e-9, gm_MP1_s=300e-9), SIGMAS, 20e6, 0.001)
    assert one["offset_v"]["M1"] == pytest.approx(6e-3) == two["offset_v"]["MP1"]
    assert one["offset_v"]["MP1"] == pytest.approx(4e-3) == two["offset_v"]["M1"]
    assert one["offset_sigma_v"] == pytest.approx(two["offset_sigma_v"])


def test_string_term_follows_its_current():
    # 10 mV across 20 Mohm is 0.5 nA, times 20 Mohm and 1% is 0.1 mV
    result = spread.spread(_op(out_v=0.96), SIGMAS, 20e6, 0.01)
    assert result["offset_v"]["RO"] == pytest.approx(0.1e-3)
    assert result["offset_v"]["RR"] == 0.0


# ------------------------------------------------------------------------------
# Second opinion on the committed design
# ------------------------------------------------------------------------------

@pytest.mark.ngspice
def test_hand_sensitivities_match_gate_shifts_of_the_schematic(tmp_path):
    """Each term of the record over its device's threshold sigma is the
    sensitivity that the hand model claims. Moving each gate of the committed
    schematic by 1 mV at tt 27 C gives the simulated one: within 10%. The
    PMOS devices and MB1 move the supply current by under 1% of MB0's share,
    and the bias devices and MPB move the offset by under 5% of M1's."""
    import re
    from pathlib import Path
    from fleck.design import read_toml
    root = Path(__file__).parents[1]
    record = read_toml(root / "designs" / "envelope_detector.record.toml", "design record")
    cell = (root / "cells" / "envelope_detector.spice").read_text()
    lines, names = [], []
    for line in cell.splitlines():
        match = re.match(r"^X(M\w+) (\S+) (\S+) (.*)$", line)
        if match and match.group(1) in spread.DEVICES:
            name, gate = match.group(1), match.group(3)
            names.append(name)
            line = (f"X{name} {match.group(2)} {gate}_{name} {match.group(4)}\n"
                    f"VS{name} {gate}_{name} {gate} {{d{name}}}")
        lines.append(line)
    assert sorted(names) == sorted(spread.DEVICES)
    corner = corner_by_name(locked_corners(), "tt_27c")
    deck = ["* gate shifts", header("sky130A", corner), ".param " +
            " ".join(f"d{name}=0" for name in names), *lines,
            "Xdut RFDET OUT REF IBIAS VDD 0 envelope_detector", "VDD VDD 0 {vdd}",
            "VBG BG 0 {vdd}", f"IBIAS BG IBIAS {record['bias']['ibias_na'] * 1e-9:g}",
            ".control", "set num_threads=1", "op", 'echo "idd_base = $&i(VDD)"',
            'let off = v(OUT) - v(REF)', 'echo "off_base = $&off"']
    for name in names:
        deck += [f"alterparam d{name} = 1e-3", "reset", "op", f'echo "idd_{name} = $&i(VDD)"',
                 "let off = v(OUT) - v(REF)", f'echo "off_{name} = $&off"',
                 f"alterparam d{name} = 0"]
    figures = run_deck("\n".join(deck + [".endc", ".end", ""]), tmp_path)
    supply = {name: abs(figures[f"idd_{name}"] - figures["idd_base"]) / 1e-3 for name in names}
    offset = {name: abs(figures[f"off_{name}"] - figures["off_base"]) / 1e-3 for name in names}

    mismatch = record["mismatch"]
    sigma = {name: value * 1e-3 for name, value in mismatch["sigma_vth_mv"].items()}
    for name, term in mismatch["supply_terms_na"].items():
        assert term * 1e-9 / sigma[name] == pytest.approx(supply[name], rel=0.10), name
    for name in ("M1", "M2", "MP1", "MP2"):
        term = mismatch["offset_terms_mv"][name]
        assert term * 1e-3 / sigma[name] == pytest.approx(offset[name], rel=0.10), name
    # the terms that the model leaves out are small
    for name in ("MPB", "MP1", "MP2", "MB1"):
        assert supply[name] < 0.01 * supply["MB0"], name
    for name in ("MB0", "MB1", "MB2", "MPB"):
        assert offset[name] < 0.05 * offset["M1"], name
