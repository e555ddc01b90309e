# ==============================================================================
# conftest.py    Shared test marks and design file variants
# ==============================================================================

from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
REFERENCE_CASE = CASES / "pi_stage_4db.toml"


def pytest_configure(config):
    config.addinivalue_line("markers", "ngspice: runs ngspice on the kit's model library")


@pytest.fixture
def reference_case():
    return REFERENCE_CASE


@pytest.fixture
def design_variant(tmp_path):
    """Copy of the reference case with one text replacement."""
    def write(old, new, name="variant.toml"):
        text = REFERENCE_CASE.read_text()
        assert text.count(old) == 1, f"{old!r} must occur once in {REFERENCE_CASE.name}"
        path = tmp_path / name
        path.write_text(text.replace(old, new))
        return path
    return write
