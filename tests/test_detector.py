# ==============================================================================
# test_detector.py    Sizing of the envelope detector
# ==============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from fleck.detector import size
from fleck.errors import DesignError, SizingError
from fleck.relations import abcd_to_s, cascade, series_abcd, shunt_abcd
from fleck.spice.corners import corner_by_name, header, locked_corners
from fleck.spice.ngspice import run_deck

ROOT    = Path(__file__).parents[1]
DESIGN  = ROOT / "designs" / "envelope_detector.toml"
RECORD  = ROOT / "designs" / "envelope_detector.record.toml"
NETWORK = ROOT / "designs" / "envelope_detector_network.record.toml"


def variant(tmp_path, old, new):
    text = DESIGN.read_text()
    assert text.count(old) == 1, f"{old!r} must occur once"
    path = tmp_path / "detector.toml"
    path.write_text(text.replace(old, new))
    return path


# ------------------------------------------------------------------------------
# Design input
# ------------------------------------------------------------------------------

def test_committed_design_input_loads():
    design = size.load_design(DESIGN)
    assert design["input"]["gm_id_min"] == 25.0
    assert design["bench"]["available_dbm"] == -40.0


@pytest.mark.parametrize("old, new, message", [
    ("length_um    = 1.0", "length_um    = 0.45", "input.length_um = 0.45 must be at least 0.5"),
    ("length_um    = 1.0", "length_um    = 0.5\nwidth     = 1", "unknown key input.width"),
    ("branch_units    = 2", "branch_units    = 1.5", "must be of type int"),
    ("divider_min = 0.9", "divider_min = 1.0", "below 1"),
    ("reference_um       = 100.0", "reference_um       = -100.0", "must be positive"),
    ("devices            = 2", "devices            = 0", "output.devices = 0 must be at least 1"),
    ("reltol          = 1e-4", "reltol          = 1.0", "below 1"),
    ("sigmas          = 5.0", "sigmas          = 0.0", "mismatch.sigmas = 0.0 must be positive"),
    ("supply_limit_na = 40.0", "supply_limit = 40.0", "unknown key mismatch.supply_limit"),
    ("steps_per_cycle = 100", "steps_per_cycle = 49", "steps_per_cycle = 49 must be at least 50"),
    ("ibias_na = 10.0", "ibias_na = \"ten\"", "must be of type float"),
    ('kit  = "sky130A"', 'kit  = "nokit"', "nokit"),
    ("[gate]", "[gates]", "unknown table or key [gates]"),
])
def test_garbled_design_input_fails(tmp_path, old, new, message):
    with pytest.raises(DesignError, match=message.replace("[", r"\[").replace("]", r"\]")):
        size.load_design(variant(tmp_path, old, new))


def test_input_length_just_at_the_limit_passes(tmp_path):
    design = size.load_design(variant(tmp_path, "length_um    = 1.0", "length_um    = 0.5"))
    assert design["input"]["length_um"] == 0.5


def test_missing_or_unreadable_design_input_fails(tmp_path):
    with pytest.raises(DesignError, match="not found"):
        size.load_design(tmp_path / "absent.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[design\nname = ")
    with pytest.raises(DesignError, match="not valid TOML"):
        size.load_design(garbled)


# ------------------------------------------------------------------------------
# Network arithmetic
# ------------------------------------------------------------------------------

def test_s_to_abcd_inverts_abcd_to_s():
    abcd = cascade(series_abcd(12 + 30j), shunt_abcd(0.004 - 0.002j), series_abcd(3.0))
    back = size.s_to_abcd(abcd_to_s(abcd))
    assert np.allclose(back, abcd, rtol=1e-12, atol=1e-12)


def test_pad_amplitude_of_a_lossless_match_is_sqrt_2_p_rt():
    """Hand check: a lossless L-match into RT through a through-line gives
    the gate the amplitude sqrt(2 P RT): 14.1 mV at 1 kohm and -40 dBm."""
    rt, f = 1000.0, 2.45e9
    w = 2 * math.pi * f
    q = math.sqrt(rt / 50.0 - 1.0)
    network = {"inductor_h": q * 50.0 / w, "inductor_esr_ohm": 0.0,
               "capacitor_f": q / (w * rt), "capacitor_esr_ohm": 0.0}
    through = np.array([[0.0, 1.0], [1.0, 0.0]], dtype=complex)
    amplitude = size.pad_amplitude(through, network, f, rt, 0.0, -40.0)
    assert amplitude == pytest.approx(math.sqrt(2 * 1e-7 * rt), rel=1e-9)
    assert amplitude == pytest.approx(14.14e-3, rel=1e-3)


def test_pad_amplitude_falls_with_attenuator_loss():
    rt, f = 1000.0, 2.45e9
    w = 2 * math.pi * f
    q = math.sqrt(rt / 50.0 - 1.0)
    network = {"inductor_h": q * 50.0 / w, "inductor_esr_ohm": 0.0,
               "capacitor_f": q / (w * rt), "capacitor_esr_ohm": 0.0}
    t = 10 ** (-1.0 / 20)
    lossy = np.array([[0.0, t], [t, 0.0]], dtype=complex)
    through = np.array([[0.0, 1.0], [1.0, 0.0]], dtype=complex)
    ratio = (size.pad_amplitude(lossy, network, f, rt, 0.0, -40.0)
             / size.pad_amplitude(through, network, f, rt, 0.0, -40.0))
    assert ratio == pytest.approx(t, rel=1e-9)


def test_rectified_current_is_square_law():
    assert size.rectified_a(10e-9, 0.01, 25.0) == pytest.approx(10e-9 * 0.0625 / 4)
    assert size.rectified_a(10e-9, 0.02, 25.0) == pytest.approx(
        4 * size.rectified_a(10e-9, 0.01, 25.0))


# ------------------------------------------------------------------------------
# Transfer of OUT, spread limits and network
# ------------------------------------------------------------------------------

def test_transfer_by_hand():
    """Two units a branch (k = 2): 3/5 of the rectified current flows in
    RO and 1/5 moves PB over gm of MPB. 20 Mohm and 100 nS give 12 + 2 Mohm."""
    assert size.transfer_ohm(20e6, 2, 100e-9) == pytest.approx(14e6)
    # one unit a branch: 2/3 and 1/3
    assert size.transfer_ohm(30e6, 1, 100e-9) == pytest.approx(20e6 + 10e6 / 3)


def test_transfer_with_output_conductance_by_hand():
    """20 Mohm against 2 nS (500 Mohm) is 19.23 Mohm in the differential
    half. The common half is 1 / (5 x 100 nS / 4 + 2 nS) = 7.87 Mohm against
    8 Mohm without it, so the transfer is 13.55 Mohm against 14 Mohm."""
    differential = 1 / (1 / 20e6 + 2e-9)
    common = 1 / (5 * 100e-9 / (20e6 * 100e-9 + 2) + 2e-9)
    assert size.transfer_ohm(20e6, 2, 100e-9, 2e-9) == pytest.approx((differential + common) / 2)
    assert size.transfer_ohm(20e6, 2, 100e-9, 2e-9) == pytest.approx(13.55e6, rel=1e-3)
    with pytest.raises(SizingError, match="at least 0"):
        size.transfer_ohm(20e6, 2, 100e-9, -1e-12)


def test_string_for_transfer_inverts_the_transfer():
    for units in (1, 2, 4):
        for output in (0.0, 2e-9):
            string = size.string_for_transfer(10e6, units, 100e-9, output)
            assert size.transfer_ohm(string, units, 100e-9, output) == pytest.approx(10e6,
                                                                                     rel=1e-9)


def test_transfer_beyond_the_output_conductance_fails():
    # with 20 nS the branch alone caps the transfer near 50 Mohm
    assert size.string_for_transfer(49e6, 2, 100e-9, 20e-9) > 0
    with pytest.raises(SizingError, match="no string gives"):
        size.string_for_transfer(50e6, 2, 100e-9, 20e-9)


def test_transfer_that_the_mirror_alone_gives_fails():
    # with k = 2 and 100 nS the mirror alone gives 2 Mohm
    assert size.string_for_transfer(2.01e6, 2, 100e-9) > 0
    with pytest.raises(SizingError, match="needs no string"):
        size.string_for_transfer(2.0e6, 2, 100e-9)
    with pytest.raises(SizingError, match="positive"):
        size.transfer_ohm(-1.0, 2, 100e-9)


MISMATCH = {"sigmas": 5.0, "offset_limit_mv": 50.0, "supply_limit_na": 40.0}


def test_spread_scale_just_inside_and_past_each_limit():
    # offset: 5 sigma of 10 mV is at the limit, a hair more asks for area
    assert size.spread_scale(30e-9, 1e-9, 10e-3, MISMATCH) == (1.0, 1.0)
    scale, offset = size.spread_scale(30e-9, 1e-9, 10.001e-3, MISMATCH)
    assert scale == offset == pytest.approx(1.0002, rel=1e-6)
    # supply: 30 nA and 5 sigma of 2 nA is at 40 nA, a hair more scales the pairs only
    assert size.spread_scale(30e-9, 2e-9, 1e-3, MISMATCH) == (1.0, 1.0)
    scale, offset = size.spread_scale(30e-9, 2.001e-9, 1e-3, MISMATCH)
    assert scale == pytest.approx(1.001, rel=1e-3) and offset == 1.0


def test_spread_scale_takes_the_larger_need_in_both_orders():
    supply_first = size.spread_scale(30e-9, 4e-9, 12e-3, MISMATCH)
    assert supply_first == (pytest.approx(4.0), pytest.approx(1.44))
    offset_first = size.spread_scale(30e-9, 2.4e-9, 20e-3, MISMATCH)
    assert offset_first == (pytest.approx(4.0), pytest.approx(4.0))


def test_supply_current_at_its_limit_leaves_no_room():
    with pytest.raises(SizingError, match="leaves no room"):
        size.spread_scale(40e-9, 0.1e-9, 1e-3, MISMATCH)


def test_tuned_network_keeps_the_shunt_c():
    network = {"shunt_c_f": 241e-15, "capacitor_f": 215e-15, "capacitor_esr_ohm": 3.0}
    tuned = size.tuned_network(network, 64.7e-15)
    assert tuned["capacitor_f"] == pytest.approx(176.3e-15)
    # the same Q, so the series loss grows as the part shrinks
    assert tuned["capacitor_esr_ohm"] == pytest.approx(3.0 * 215 / 176.3)
    with pytest.raises(SizingError, match="whole shunt C"):
        size.tuned_network(network, 241e-15)


def test_parts_area_by_hand():
    record = {"input": {"unit_width_um": 4.0, "length_um": 1.0, "units": 2},
              "mirror": {"unit_width_um": 2.0, "length_um": 4.0},
              "output": {"count": 2, "length_um": 1000.0},
              "coupling": {"width_um": 10.0, "length_um": 10.0},
              "gate": {"length_um": 50.0}}
    network = {"rt": {"device": "sky130_fd_pr__res_high_po_2p85", "count": 1, "length_um": 10.0}}
    area = size.parts_area(record, network)
    assert area["pair_um2"] == pytest.approx(2 * 2 * 5.0 * 2.0)
    assert area["bias_um2"] == pytest.approx(2 * 2 * 5.0 * 2.0 + 5.0 * 2.0)
    assert area["mirror_um2"] == pytest.approx(5 * 3.0 * 5.0)
    assert area["strings_um2"] == pytest.approx(4000 * 22.76 * 105.15 / 2600, abs=0.1)
    assert area["coupling_um2"] == pytest.approx(11.2 * 11.2, abs=0.1)
    assert area["rt_um2"] == pytest.approx(4.85 * 12.0, abs=0.1)
    parts = [value for key, value in area.items() if key != "total_um2"]
    assert area["total_um2"] == pytest.approx(sum(parts), abs=0.5)


OUTPUT = {"reference_um": 100.0, "devices": 2, "length_step_um": 10.0}


def test_output_device_length_by_hand():
    # 7000 ohm/um with a -200 ohm offset: 100 um is 699.8 k and 1000 um 6999.8 k
    passive = {"segment_ohm": 699800.0, "long_ohm": 6999800.0}
    # 9 Mohm a device is 1285.74 um, so 1290 um in 10 um steps
    length, ohm = size.output_device(passive, 18e6, OUTPUT)
    assert length == pytest.approx(1290.0)
    assert ohm == pytest.approx(7000.0 * 1290.0 - 200.0)
    # just at a whole step it is not rounded up
    length, _ = size.output_device(passive, 2 * (7000.0 * 1280.0 - 200.0), OUTPUT)
    assert length == pytest.approx(1280.0)
    length, _ = size.output_device(passive, 2 * (7000.0 * 1280.0 - 200.0) + 2.0, OUTPUT)
    assert length == pytest.approx(1290.0)


def test_output_device_of_more_devices_is_shorter():
    passive = {"segment_ohm": 699800.0, "long_ohm": 6999800.0}
    two, _ = size.output_device(passive, 18e6, OUTPUT)
    three, _ = size.output_device(passive, 18e6, dict(OUTPUT, devices=3))
    assert three < two


def test_output_device_from_garbled_passives_fails():
    with pytest.raises(SizingError, match="ohm/um"):
        size.output_device({"segment_ohm": 7e5, "long_ohm": 7e5}, 18e6, OUTPUT)
    with pytest.raises(SizingError, match="ohm/um"):
        size.output_device({"segment_ohm": 7e6, "long_ohm": 7e5}, 18e6, OUTPUT)


def test_network_record_with_a_missing_key_fails(tmp_path):
    text = NETWORK.read_text().replace("offchip_c_ff", "offchip_cap_ff")
    path = tmp_path / "network.toml"
    path.write_text(text)
    from fleck.design import read_toml
    with pytest.raises(DesignError, match="offchip_c_ff"):
        size.network_values(read_toml(path, "network record"), path)


def test_attenuator_without_the_bench_frequency_fails(tmp_path):
    folder = tmp_path / "ff_85c"
    folder.mkdir()
    (folder / "sparam_00.s2p").write_text(
        "! title\n# Hz S RI R 50\n2.4e9 0 0 1 0 1 0 0 0\n2.5e9 0 0 1 0 1 0 0 0\n")
    with pytest.raises(SizingError, match="no point at 2.45e"):
        size.attenuator_s(tmp_path, "ff_85c", 2.45e9)


# ------------------------------------------------------------------------------
# Output element
# ------------------------------------------------------------------------------

@pytest.mark.ngspice
def test_output_string_conductance_holds_over_the_offset_range(tmp_path):
    """The drawn output string holds its small-signal conductance within 10%
    with OUT 50 mV below and above the node that it returns to (finding 12)."""
    from fleck.design import read_toml
    record = read_toml(RECORD, "design record")
    out = record["output"]
    corner = corner_by_name(locked_corners(), "tt_27c")
    lines = ["* output string at three offsets", header("sky130A", corner),
             "VM M 0 0.85", "VO O 0 dc {0.85 + offset} ac 1", ".param offset=0"]
    for k in range(out["count"]):
        top = "O" if k == 0 else f"N{k}"
        bottom = "M" if k == out["count"] - 1 else f"N{k + 1}"
        lines.append(f"XR{k} {top} {bottom} 0 {out['device']} l={out['length_um']:.3f}")
    lines += [".control", "set num_threads=1"]
    for name, offset in (("low", -0.05), ("mid", 0.0), ("high", 0.05)):
        lines += [f"alterparam offset = {offset}", "reset", "ac lin 1 1 1",
                  f"let g_{name} = real(-i(VO))", f'echo "g_{name} = $&g_{name}"']
    lines += [".endc", ".end", ""]
    figures = run_deck("\n".join(lines), tmp_path, expect=("g_low", "g_mid", "g_high"))

    g = [figures["g_low"], figures["g_mid"], figures["g_high"]]
    assert max(g) / min(g) <= 1.10
    # and it is the drawn string: within 1% of the record's total at 0 V
    assert 1.0 / figures["g_mid"] == pytest.approx(out["total_ohm"], rel=0.01)


@pytest.mark.ngspice
def test_measured_mim_capacitor_matches_the_model_card(tmp_path):
    """Hand calculation from the kit's typical values, camimc = 2.00 fF/um2
    and cpmimc = 0.19 fF/um: 20 x 20 um gives 800 + 80 x 0.19 = 815.2 fF,
    with m3_dw and tol_m3 taken as zero. A factor of 2 or a wrong unit shows."""
    design = size.load_design(DESIGN)
    passives = size.measure_passives("sky130A", design, tmp_path)
    assert passives["tt_27c"]["mim_f"] == pytest.approx(815.2e-15, rel=0.02)
    # the output device is the same element at every corner, highest when cold and slow
    assert passives["ss_m40c"]["segment_ohm"] > passives["tt_27c"]["segment_ohm"] \
        > passives["ff_85c"]["segment_ohm"]
    # ten times the length is close to ten times the resistance
    assert passives["tt_27c"]["long_ohm"] == pytest.approx(10 * passives["tt_27c"]["segment_ohm"],
                                                           rel=0.01)


@pytest.mark.ngspice
def test_record_transfer_and_bandwidth_match_an_ac_run(tmp_path):
    """Second opinion on the committed record: the transfer that sizes the
    string against the resistance of OUT from an AC run of the committed
    schematic at ff 85 C (within 2%), and the record's bandwidth at ss 85 C
    against the same run there, within 2%. The transfer without the output
    conductance of the branch reads about 3% high here."""
    from fleck.design import read_toml
    from fleck.detector.spread import operating_point
    record = read_toml(RECORD, "design record")
    cell = (ROOT / "cells" / "envelope_detector.spice").read_text()
    corners = locked_corners()
    runs = {}
    for name in ("ff_85c", "ss_85c"):
        runs[name] = operating_point("sky130A", corner_by_name(corners, name), cell,
                                     "envelope_detector", 10e-9, 100e-15, tmp_path / name)
    assert record["conversion"]["transfer_mohm"] * 1e6 == pytest.approx(
        runs["ff_85c"]["rout_ohm"], rel=0.02)
    assert record["output"]["bandwidth_ss_85c_khz"] * 1e3 == pytest.approx(
        runs["ss_85c"]["bandwidth_hz"], rel=0.02)
