# ==============================================================================
# test_block.py    Block design input, schematic and benches
# ==============================================================================

from pathlib import Path

import pytest

from fleck.attenuator.render import render_benches, render_block, render_plot_deck
from fleck.design import load_block
from fleck.errors import DesignError, KitError

BLOCK = Path(__file__).resolve().parent.parent / "designs" / "step_attenuator.toml"


@pytest.fixture
def block_variant(tmp_path):
    def make(old, new):
        text = BLOCK.read_text()
        assert old in text
        path = tmp_path / "variant.toml"
        path.write_text(text.replace(old, new, 1))
        return path
    return make


# ------------------------------------------------------------------------------
# Design input
# ------------------------------------------------------------------------------

def test_block_input_loads():
    design = load_block(BLOCK)
    assert design["block"]["stage"] == "pi_stage"
    assert design["inverter"]["length_um"] == 0.5
    assert design["bench"]["frequency_ghz"] == 2.45


@pytest.mark.parametrize("old, new, message", [
    ("nfet_width_um = 1.0", "nfet_width_um = 0.55", r"nfet_width_um .* from 0.6"),
    ("pfet_width_um = 1.0", "pfet_width_um = 5.05", r"pfet_width_um .* to 5.0"),
    ("length_um     = 0.5", "length_um     = 0.14", r"length_um .* at least 0.15"),
    ("sweep_points    = 3", "sweep_points    = 4", r"bench sweep .* no point at bench.frequency_ghz"),
    ("sweep_stop_ghz  = 2.50", "sweep_stop_ghz  = 2.45", r"inside the bench sweep"),
    ("sweep_points    = 60", "sweep_points    = 59", r"plot sweep .* no point at bench.frequency_ghz"),
    ("sweep_stop_ghz  = 3.0", "sweep_stop_ghz  = 2.4", r"inside the plot sweep"),
    ("[plot]", "[plots]", r"unknown table"),
    ("stage = \"pi_stage\"", "stage = \"pi stage\"", r"block.stage"),
    ("[inverter]", "[inverters]", r"unknown table"),
    ("[bench]", "[bench", r"not valid TOML"),
    ("[-10, 0, 4, 7, 9, 10]", "[-10, 0, 4, 9, 7, 10]", r"powers_dbm .* must rise"),
    ("[-10, 0, 4, 7, 9, 10]", "[-10, 0, 4, 7, 7, 10]", r"powers_dbm .* must rise"),
    ("[-10, 0, 4, 7, 9, 10]", "[10]", r"powers_dbm .* at least two"),
    ("[-10, 0, 4, 7, 9, 10]", "[-10, 0, 4.5, 10]", r"powers_dbm .* whole dBm"),
    ("[-10, 0, 4, 7, 9, 10]", '"-10, 10"', r"powers_dbm .* type list"),
    ("steps_per_cycle = 25", "steps_per_cycle = 19", r"steps_per_cycle .* at least 20"),
    ("settle_cycles   = 5", "settle_cycles   = 0", r"settle_cycles .* at least 1"),
])
def test_bad_block_input_fails(block_variant, old, new, message):
    path = block_variant(old, new)
    with pytest.raises(DesignError, match=message):
        load_block(path)


def test_inverter_widths_at_their_limits_load(block_variant):
    path = block_variant("nfet_width_um = 1.0", "nfet_width_um = 0.6")
    path.write_text(path.read_text().replace("pfet_width_um = 1.0", "pfet_width_um = 5.0"))
    design = load_block(path)
    assert design["inverter"]["nfet_width_um"] == 0.6


def test_missing_block_input_fails(tmp_path):
    with pytest.raises(DesignError, match="absent.toml"):
        load_block(tmp_path / "absent.toml")


def test_unknown_kit_fails(block_variant):
    with pytest.raises(KitError, match="nokit"):
        load_block(block_variant('kit  = "sky130A"', 'kit  = "nokit"'))


# ------------------------------------------------------------------------------
# Rendered views
# ------------------------------------------------------------------------------

def test_schematic_drives_each_stage_from_its_bit(tmp_path):
    design = load_block(BLOCK)
    render_block(design, "the test input", tmp_path / "block.spice", tmp_path / "block.tcl",
                 "../gds/pi_stage.gds", "../gds/block.gds")
    lines = (tmp_path / "block.spice").read_text().splitlines()

    assert ".subckt step_attenuator RFIN RFOUT B0 B1 VDD VSS" in lines
    assert "X1 RFIN MID G1 B0 VSS pi_stage" in lines
    assert "X2 MID RFOUT G2 B1 VSS pi_stage" in lines
    inverters = [line.split() for line in lines if line.startswith("XM")]
    assert len(inverters) == 4
    assert all("L=0.500" in fields for fields in inverters)
    # each inverter's output is the VG of the stage whose bit is its input
    assert {(f[1], f[2]) for f in inverters} == {("G1", "B0"), ("G2", "B1")}

    script = (tmp_path / "block.tcl").read_text()
    assert "set stage_gds   ../gds/pi_stage.gds" in script


def test_benches_set_each_state_from_its_code(tmp_path):
    design = load_block(BLOCK)
    sparam, supply, compression = render_benches(design, "the test input", tmp_path)
    for deck in (sparam, supply):
        text = Path(deck).read_text()
        for code in ("00", "01", "10", "11"):
            block = text[text.index(f"* state {code}"):]
            assert block.index(f"alterparam b1 = {code[0]}") < block.index("reset")
            assert block.index(f"alterparam b0 = {code[1]}") < block.index("reset")
    text = Path(sparam).read_text()
    for analysis in ("sp", "ac"):
        assert text.count(f"{analysis} lin 3 2.4e+09 2.5e+09") == 4 * (1 if analysis == "sp" else 2)
    assert "wrs2p sparam_11.s2p" in text


def test_plot_deck_takes_the_wide_sweep(tmp_path):
    design = load_block(BLOCK)
    sparam = render_benches(design, "the test input", tmp_path / "sign-off")[0]
    plot = render_plot_deck(design, "the test input", tmp_path / "plot")
    assert Path(plot).name == "sparam.sp"
    assert sorted(path.name for path in (tmp_path / "plot").iterdir()) == ["sparam.sp"]
    text = Path(plot).read_text()
    assert text.count("sp lin 60 5e+07 3e+09") == 4
    assert text.count("ac lin 60 5e+07 3e+09") == 8
    assert text.replace("60 5e+07 3e+09", "3 2.4e+09 2.5e+09") == Path(sparam).read_text()


def test_compression_sweep_steps_the_available_power(tmp_path):
    design = load_block(BLOCK)
    text = Path(render_benches(design, "the test input", tmp_path)[2]).read_text()
    amplitudes = [float(line.split()[5]) for line in text.splitlines()
                  if line.startswith("alter @VS[sin]")]
    powers = [int(line.split()[3].strip('"')) for line in text.splitlines()
              if line.startswith('echo "available_dbm_')]
    assert powers == [-10, 0, 4, 7, 9, 10]
    # -10 dBm available from 50 ohm is 0.2 V open-circuit peak, and the
    # amplitude follows each step of power, whatever its size
    assert amplitudes[0] == pytest.approx(0.2, rel=1e-5)
    for (low, high), (first, second) in zip(zip(powers, powers[1:]), zip(amplitudes, amplitudes[1:])):
        assert second / first == pytest.approx(10 ** ((high - low) / 20), rel=1e-5)
    # the 0 dB state: both bits low
    assert "VB0 B0 0 0" in text and "VB1 B1 0 0" in text
    assert text.count("wrdata compression_") == 6
