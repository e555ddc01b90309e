# ==============================================================================
# test_switch.py    Switch on-resistance and the ngspice runner
# ==============================================================================

import pytest

from fleck.attenuator.switch import (corner_vth_shift, measure_ron_per_um, model_bin,
                                     square_law_ron_per_um)
from fleck.errors import KitError, SimulationError, SizingError
from fleck.spice.ngspice import models_line, parse_figures, run_deck


# ------------------------------------------------------------------------------
# Ron per micron
# ------------------------------------------------------------------------------

@pytest.mark.ngspice
def test_ron_per_um_against_square_law(tmp_path):
    measured = measure_ron_per_um("sky130A", "tt", 27, 5.0, 0.15, 1.8, run_dir=tmp_path)
    estimate = square_law_ron_per_um("sky130A", "tt", 5.0, 0.15, 1.8)

    assert measured == pytest.approx(764.0, rel=0.01)
    assert estimate == pytest.approx(201.6, rel=0.01)

    # The square law leaves out the card's mobility degradation (ua = 6.0e-9 m/V
    # cuts u0 about 2.8 times at VGS = 1.8 V) and the diffusion resistance
    # (0.14/W squares of 461 ohm/sq at each end, about 130 ohm um), which put
    # ngspice near 3.8 times the square law. The band is that ratio times or over
    # 1.4, so a factor of 2 in either figure falls outside it.
    assert 2.7 < measured / estimate < 5.4


def test_square_law_moves_with_corner_threshold():
    typical = square_law_ron_per_um(corner="tt")
    assert corner_vth_shift("sky130A", "tt", 5.0, 0.15) == 0.0
    assert square_law_ron_per_um(corner="ff") < typical < square_law_ron_per_um(corner="ss")


def test_square_law_needs_overdrive():
    with pytest.raises(SizingError, match="VTH"):
        square_law_ron_per_um(vdd=0.49)
    assert square_law_ron_per_um(vdd=0.51) > square_law_ron_per_um(vdd=1.8)


@pytest.mark.parametrize("argument", ["finger_um", "length_um", "vdd"])
def test_switch_geometry_not_positive_fails(argument, tmp_path):
    with pytest.raises(SizingError, match=argument):
        square_law_ron_per_um(**{argument: 0.0})
    with pytest.raises(SizingError, match=argument):
        measure_ron_per_um(**{argument: -1.0}, run_dir=tmp_path)


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(KitError, match="xx"):
        square_law_ron_per_um(corner="xx")
    with pytest.raises(KitError, match="xx"):
        measure_ron_per_um(corner="xx", run_dir=tmp_path)


def test_kit_not_on_machine_fails(tmp_path):
    with pytest.raises(KitError, match="nokit"):
        square_law_ron_per_um(kit="nokit")
    with pytest.raises(KitError, match="nokit"):
        measure_ron_per_um(kit="nokit", run_dir=tmp_path)


# ------------------------------------------------------------------------------
# Model bins
# ------------------------------------------------------------------------------

def test_bin_edges_follow_ngspice():
    assert model_bin(finger_um=5.0, length_um=0.15)[0] == "nshort_model.16"
    assert model_bin(finger_um=4.99, length_um=0.15)[0] == "nshort_model.24"
    assert model_bin(finger_um=5.0, length_um=0.18)[0] == "nshort_model.15"
    assert model_bin(finger_um=5.0, length_um=0.179)[0] == "nshort_model.16"


def test_no_bin_fails():
    with pytest.raises(KitError, match="0 bins"):
        model_bin(finger_um=5.0, length_um=0.1)


# ------------------------------------------------------------------------------
# ngspice runner
# ------------------------------------------------------------------------------

DIVIDER = """* divider
V1 in 0 1
R1 in out 1k
R2 out 0 3k
.control
op
let vout = v(out)
echo "vout = $&vout"
{extra}
.endc
.end
"""


def test_run_deck_reads_figures_and_keeps_log(tmp_path):
    figures = run_deck(DIVIDER.format(extra=""), tmp_path / "run", expect=["vout"])

    assert figures["vout"] == pytest.approx(0.75)
    assert (tmp_path / "run" / "deck.log").is_file()
    assert "num_threads=1" in (tmp_path / "run" / ".spiceinit").read_text()


def test_run_deck_missing_figure_fails(tmp_path):
    with pytest.raises(SimulationError, match="vmid.*deck.log"):
        run_deck(DIVIDER.format(extra=""), tmp_path, expect=["vout", "vmid"])


def test_run_deck_garbled_figure_fails(tmp_path):
    with pytest.raises(SimulationError, match="does not parse"):
        run_deck(DIVIDER.format(extra='echo "gain = high"'), tmp_path)


def test_run_deck_error_line_fails(tmp_path):
    with pytest.raises(SimulationError, match="(?i)error.*deck.log"):
        run_deck(DIVIDER.format(extra="let bad = v(nowhere)"), tmp_path)


def test_run_deck_time_out_fails(tmp_path):
    deck = "* slow\nV1 in 0 sin(0 1 1g)\nR1 in out 1k\nC1 out 0 1p\n.control\ntran 1p 10u\n.endc\n.end\n"
    with pytest.raises(SimulationError, match="timed out.*deck.log"):
        run_deck(deck, tmp_path, timeout_s=1)
    assert (tmp_path / "deck.log").is_file()


def test_run_deck_without_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError, match="not on PATH"):
        run_deck(DIVIDER.format(extra=""), tmp_path / "run")


def test_run_deck_non_zero_exit_fails(tmp_path, monkeypatch):
    stand_in = tmp_path / "bin" / "ngspice"
    stand_in.parent.mkdir()
    stand_in.write_text("#!/bin/sh\necho 'vout = 0.75'\nexit 3\n")
    stand_in.chmod(0o755)
    monkeypatch.setenv("PATH", str(stand_in.parent))
    with pytest.raises(SimulationError, match="status 3"):
        run_deck(DIVIDER.format(extra=""), tmp_path / "run")


@pytest.mark.parametrize("output", [
    "vout = 0.75.1",
    "vout = nan",
    "vout =",
    "vout = 0.75 0.80",
    "vout = 0.75\nvout = 0.75",
])
def test_garbled_figure_lines_fail(output):
    with pytest.raises(SimulationError):
        parse_figures(output)


def test_figure_lines_with_measure_fields_pass():
    figures = parse_figures("Circuit: * divider\ndelay = 1.5e-09 targ= 2.5e-09 trig= 1e-09\nvout = 7.5e-01")
    assert figures == {"delay": 1.5e-09, "vout": 0.75}


def test_models_line_names_library_and_corner():
    line = models_line("sky130A", "ff")
    assert line.startswith('.lib "') and line.endswith('sky130.lib.spice" ff')
