# ==============================================================================
# test_design.py    Design file reading and kit lookup
# ==============================================================================

import pytest

from fleck.design import kit_root, load_design, model_library
from fleck.errors import DesignError, KitError


# ------------------------------------------------------------------------------
# Reference case
# ------------------------------------------------------------------------------

def test_reference_case_loads(reference_case):
    design = load_design(reference_case)

    assert design["design"]["kit"] == "sky130A"
    assert design["stage"]["step_db"] == 4.0
    assert design["switch"]["shunt_ron_fraction"] == 0.1
    assert design["resistors"]["shunt_count"] == 2
    assert design["resistors"]["series_width_um"] == 5.73


def test_whole_number_is_taken_as_float(design_variant):
    design = load_design(design_variant("z0_ohm        = 50.0", "z0_ohm        = 50"))
    assert isinstance(design["stage"]["z0_ohm"], float)


# ------------------------------------------------------------------------------
# Missing and garbled files
# ------------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    path = tmp_path / "absent.toml"
    with pytest.raises(DesignError, match="absent.toml"):
        load_design(path)


def test_garbled_toml_fails(design_variant):
    path = design_variant("[stage]", "[stage")
    with pytest.raises(DesignError, match="variant.toml.*TOML"):
        load_design(path)


def test_missing_key_fails(design_variant):
    path = design_variant("gate_length_um  = 4.0\n", "")
    with pytest.raises(DesignError, match=r"missing key resistors\.gate_length_um"):
        load_design(path)


def test_missing_table_fails(reference_case, tmp_path):
    text = reference_case.read_text()
    path = tmp_path / "no_switch.toml"
    path.write_text(text[:text.index("[switch]")] + text[text.index("[resistors]"):])
    with pytest.raises(DesignError, match=r"missing table \[switch\]"):
        load_design(path)


def test_unknown_key_fails(design_variant):
    path = design_variant("frequency_ghz = 2.45", "frequency_ghz = 2.45\nbandwidth_ghz = 0.1")
    with pytest.raises(DesignError, match=r"unknown key stage\.bandwidth_ghz"):
        load_design(path)


def test_unknown_table_fails(design_variant):
    path = design_variant("[resistors]", "[inductors]\nq = 10.0\n\n[resistors]")
    with pytest.raises(DesignError, match="inductors"):
        load_design(path)


@pytest.mark.parametrize("old, new, key", [
    ("step_db       = 4.0", 'step_db       = "4"', "stage.step_db"),
    ("series_count    = 6", "series_count    = 6.0", "resistors.series_count"),
    ("shunt_count     = 2", "shunt_count     = true", "resistors.shunt_count"),
    ('cell = "pi_stage"', "cell = 7", "design.cell"),
])
def test_wrong_type_fails(design_variant, old, new, key):
    with pytest.raises(DesignError, match=key.replace(".", r"\.") + ".*type"):
        load_design(design_variant(old, new))


# ------------------------------------------------------------------------------
# Value limits
# ------------------------------------------------------------------------------

STEP = "step_db       = 4.0"
FRACTION = "shunt_ron_fraction  = 0.1"
SHUNT_COUNT = "shunt_count     = 2"
SHUNT_WIDTH = "shunt_width_um  = 2.85"
SERIES_WIDTH = "series_width_um = 5.73"
GATE_LENGTH = "length_um           = 0.15"
FINGER = "shunt_finger_um     = 5.0"
STEP_FRACTION = "max_step_fraction = 0.2"


@pytest.mark.parametrize("old, new, key", [
    (STEP, "step_db       = 0.0", "stage.step_db"),
    (STEP, "step_db       = -0.01", "stage.step_db"),
    ("z0_ohm        = 50.0", "z0_ohm        = 0.0", "stage.z0_ohm"),
    ("frequency_ghz = 2.45", "frequency_ghz = 0.0", "stage.frequency_ghz"),
    (FRACTION, "shunt_ron_fraction  = 0.1001", "switch.shunt_ron_fraction"),
    (FRACTION, "shunt_ron_fraction  = 0.0", "switch.shunt_ron_fraction"),
    (GATE_LENGTH, "length_um           = 0.149", "switch.length_um"),
    (FINGER, "shunt_finger_um     = 0.41", "switch.shunt_finger_um"),
    ("series_width_max_um = 320.0", "series_width_max_um = 322.5", "switch.series_width_max_um"),
    (STEP_FRACTION, "max_step_fraction = 1.0", "loop.max_step_fraction"),
    (STEP_FRACTION, "max_step_fraction = 0.0", "loop.max_step_fraction"),
    ("max_iterations    = 8", "max_iterations    = 0", "loop.max_iterations"),
    ("centre_tol_db     = 0.05", "centre_tol_db     = 0.0", "loop.centre_tol_db"),
    (SHUNT_COUNT, "shunt_count     = 1", "resistors.shunt_count"),
    (SHUNT_WIDTH, "shunt_width_um  = 5.73", "resistors.shunt_width_um"),
    (SHUNT_WIDTH, "shunt_width_um  = 2.8", "resistors.shunt_width_um"),
    (SERIES_WIDTH, "series_width_um = 5.7", "resistors.series_width_um"),
    ("series_count    = 6", "series_count    = 0", "resistors.series_count"),
    ("gate_length_um  = 4.0", "gate_length_um  = 0.99", "resistors.gate_length_um"),
    ('name = "pi_stage_4db"', 'name = "pi stage"', "design.name"),
])
def test_value_past_limit_fails(design_variant, old, new, key):
    with pytest.raises(DesignError, match=key.replace(".", r"\.")):
        load_design(design_variant(old, new))


@pytest.mark.parametrize("old, new", [
    (STEP, "step_db       = 0.01"),
    (FRACTION, "shunt_ron_fraction  = 0.1"),
    (FRACTION, "shunt_ron_fraction  = 0.0001"),
    (GATE_LENGTH, "length_um           = 0.15"),
    (FINGER, "shunt_finger_um     = 0.42"),
    (STEP_FRACTION, "max_step_fraction = 0.999"),
    ("max_iterations    = 8", "max_iterations    = 1"),
    (SHUNT_COUNT, "shunt_count     = 2"),
    (SHUNT_WIDTH, "shunt_width_um  = 0.35"),
    ("series_count    = 6", "series_count    = 1"),
    ("gate_length_um  = 4.0", "gate_length_um  = 1.0"),
])
def test_value_at_limit_passes(design_variant, old, new):
    load_design(design_variant(old, new))


# ------------------------------------------------------------------------------
# Kit
# ------------------------------------------------------------------------------

def test_kit_not_on_machine_fails(design_variant):
    path = design_variant('kit  = "sky130A"', 'kit  = "nokit"')
    with pytest.raises(KitError, match="nokit"):
        load_design(path)
    with pytest.raises(KitError, match="nokit"):
        kit_root("nokit")


def test_pdk_root_unset_fails(reference_case, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        kit_root("sky130A")
    with pytest.raises(KitError, match="PDK_ROOT"):
        load_design(reference_case)


def test_kit_without_model_library_fails(monkeypatch, tmp_path):
    (tmp_path / "sky130A").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert kit_root("sky130A") == tmp_path / "sky130A"
    with pytest.raises(KitError, match="model library"):
        model_library("sky130A")


def test_kit_name_with_path_fails():
    with pytest.raises(KitError):
        kit_root("../sky130A")


def test_installed_kit_has_library():
    assert model_library("sky130A").name == "sky130.lib.spice"
