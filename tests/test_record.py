# ==============================================================================
# test_record.py    Design record writer, reader and command line
# ==============================================================================

import math
from pathlib import Path

import pytest

from fleck.__main__ import main
from fleck.attenuator.render import render_stage
from fleck.errors import DesignError
from fleck.record import dumps, load_record, write_record

ROOT = Path(__file__).resolve().parent.parent
RECORD = ROOT / "designs" / "pi_stage.record.toml"


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def test_committed_record_loads():
    record = load_record(RECORD)
    assert record["design"]["cell"] == "pi_stage"
    assert record["switch"]["series_fingers"] % 2 == 0


def test_record_round_trip(tmp_path):
    record = load_record(RECORD)
    path = write_record(tmp_path / "copy.toml", record, "size", "designs/pi_stage.toml")
    assert load_record(path) == record


def test_missing_record_fails(tmp_path):
    with pytest.raises(DesignError, match="not found"):
        load_record(tmp_path / "none.toml")


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text(RECORD.read_text().replace("[rs]", "[rs"))
    with pytest.raises(DesignError, match="not valid TOML"):
        load_record(path)


def test_record_missing_key_fails(tmp_path):
    path = tmp_path / "short.toml"
    path.write_text("\n".join(line for line in RECORD.read_text().splitlines()
                              if not line.startswith("series_fingers")))
    with pytest.raises(DesignError, match="switch.series_fingers"):
        load_record(path)


def test_failed_write_keeps_the_old_record(tmp_path):
    path = tmp_path / "record.toml"
    path.write_text("kept\n")
    record = load_record(RECORD)
    record["rs"]["total_ohm"] = math.nan

    with pytest.raises(DesignError, match="not finite"):
        write_record(path, record, "size", "x.toml")
    assert path.read_text() == "kept\n"


def test_whole_float_keeps_its_point():
    text = dumps({"stage": {"z0_ohm": 50.0, "count": 6}}, "size", "x.toml")
    assert "z0_ohm = 50.0" in text
    assert "count  = 6" in text


# ------------------------------------------------------------------------------
# Rendering
# ------------------------------------------------------------------------------

def test_render_writes_schematic_and_script(tmp_path):
    record = load_record(RECORD)
    schematic, script = render_stage(record, "the pi_stage design record", tmp_path / "pi.spice",
                                     tmp_path / "pi.tcl", "pi.gds")
    text = schematic.read_text()

    assert text.count("sky130_fd_pr__res_high_po_5p73") == record["rs"]["count"] + 2
    assert text.count("sky130_fd_pr__res_high_po_2p85") == 2 * (record["rp"]["count"] + 2)
    assert f"m={record['switch']['series_fingers']}" in text
    assert "gds write $gds_out" in script.read_text()


@pytest.mark.parametrize("key, value", [("series_fingers", 31), ("shunt_fingers", 0)])
def test_render_odd_or_missing_fingers_fails_and_writes_nothing(tmp_path, key, value):
    record = load_record(RECORD)
    record["switch"][key] = value
    schematic = tmp_path / "pi.spice"
    schematic.write_text("kept\n")

    with pytest.raises(DesignError, match=key):
        render_stage(record, "record", schematic, tmp_path / "pi.tcl", "pi.gds")
    assert schematic.read_text() == "kept\n"
    assert not (tmp_path / "pi.tcl").exists()


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_command_with_unknown_kit_fails_and_keeps_the_record(design_variant, tmp_path, capsys):
    design = design_variant('kit  = "sky130A"', 'kit  = "nokit"')
    record = tmp_path / "record.toml"
    record.write_text("kept\n")

    assert main(["size", str(design), "-o", str(record), "--runs", str(tmp_path),
                 "--table", "designs/tables/nfet_01v8_switch.csv"]) == 2
    assert "nokit" in capsys.readouterr().err
    assert record.read_text() == "kept\n"


def test_command_with_garbled_record_fails(tmp_path, capsys):
    record = tmp_path / "record.toml"
    record.write_text("[design\n")

    assert main(["render", str(record), "--schematic", str(tmp_path / "a.spice"),
                 "--layout", str(tmp_path / "a.tcl"), "--gds", "a.gds"]) == 2
    assert "not valid TOML" in capsys.readouterr().err
