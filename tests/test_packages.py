# ==============================================================================
# test_packages.py    Imports between the packages of fleck
# ==============================================================================

from pathlib import Path

import pytest

from package_rules import RuleError, faults, package_of

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "packages"


# ------------------------------------------------------------------------------
# The project
# ------------------------------------------------------------------------------

def test_fleck_keeps_the_package_rules():
    assert faults(ROOT) == []


# ------------------------------------------------------------------------------
# Rule cases
# ------------------------------------------------------------------------------

def test_allowed_imports_pass():
    assert faults(CASES / "allowed") == []


@pytest.mark.parametrize("case, expected", [
    ("private_from", ["fleck/detector/quasistatic.py:2: imports the private name _one of "
                      "fleck.spice.post"]),
    ("private_alias", ["fleck/detector/long_transient.py:2: imports the private name _ERROR of "
                       "fleck.spice.ngspice"]),
    ("private_attribute", ["fleck/detector/crossings.py:4: imports the private name _one of "
                           "fleck.spice.post",
                           "fleck/detector/quasistatic.py:4: imports the private name _one of "
                           "fleck.spice.post"]),
    ("private_relative", ["fleck/detector/quasistatic.py:2: imports the private name _one of "
                          "fleck.spice.post"]),
    ("private_of_top", ["fleck/detector/network.py:2: imports the private name _positive of "
                        "fleck.design"]),
    ("block_to_block", ["fleck/detector/gmid.py:2: fleck.detector imports "
                        "fleck.attenuator.switch_table"]),
    ("spice_to_block", ["fleck/spice/extract.py:2: fleck.spice imports fleck.attenuator.render"]),
    ("top_to_block", ["fleck/render.py:2: fleck imports fleck.attenuator.switch"]),
    ("unknown_package", ["fleck/tools/__init__.py:1: package fleck.tools is not one of Section 8",
                         "fleck/tools/helper.py:1: package fleck.tools is not one of Section 8"]),
])
def test_each_fault_is_named(case, expected):
    assert faults(CASES / case) == expected


def test_package_of_a_module():
    assert package_of("fleck.design") == "fleck"
    assert package_of("fleck.spice.post") == "fleck.spice"
    assert package_of("fleck.spice", is_package=True) == "fleck.spice"
    assert package_of("numpy.linalg") is None


def test_garbled_module_fails():
    with pytest.raises(RuleError, match="design.py: cannot be read as Python"):
        faults(CASES / "garbled")


def test_missing_package_fails():
    with pytest.raises(RuleError, match="no fleck package"):
        faults(CASES / "empty")
