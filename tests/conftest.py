# ==============================================================================
# conftest.py    Shared test marks, design variants and session runs
# ==============================================================================

import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

from fleck.attenuator.render import render_plot_deck
from fleck.design import load_block
from fleck.spice.ngspice import run_deck

ROOT           = Path(__file__).resolve().parents[1]
CASES          = Path(__file__).parent / "cases"
REFERENCE_CASE = CASES / "pi_stage_4db.toml"
SPARAM_CASE    = CASES / "sparam" / "step_attenuator.spice"
BLOCK_DESIGN   = ROOT / "designs" / "step_attenuator.toml"
SPARAM_SWEEP   = {"sweep_start_ghz": 0.05, "sweep_stop_ghz": 3.0, "sweep_points": 60}
STAGE_LAYOUT   = "build/gds/pi_stage.gds"
STAGE_NETLIST  = "build/extracted/pi_stage.spice"
MAKE_HANG_S    = 3600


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


# ------------------------------------------------------------------------------
# Sparam bench on the stand-in case
# ------------------------------------------------------------------------------
# The bench of the project, rendered from the block design input with a sweep
# of 60 points from 50 MHz to 3 GHz, runs once on the case of tests/cases/sparam.
# Each test copies the folder before it changes anything in it.

@pytest.fixture(scope="session")
def sparam_run(tmp_path_factory):
    """Folder of the Touchstone and port files of the four states."""
    folder = tmp_path_factory.mktemp("sparam_case")
    design = load_block(BLOCK_DESIGN)
    design["plot"] = dict(SPARAM_SWEEP)
    bench = render_plot_deck(design, "the step_attenuator design input", folder)

    title, body = bench.read_text().split("\n", 1)
    run_deck(f"{title}\n{SPARAM_CASE.read_text()}{body}", folder, figures=False)
    return folder


# ------------------------------------------------------------------------------
# Extracted stage of the build
# ------------------------------------------------------------------------------
# The layout and the netlist are make targets that make build already
# reaches, so that after it make has nothing to do. In a clean tree make
# sizes and draws the stage first, which takes about ten minutes.

@pytest.fixture(scope="session")
def extracted_stage():
    """GDS and extracted netlist of the pi stage that make build draws."""
    command = ["make", STAGE_LAYOUT, STAGE_NETLIST, f"PYTHON={sys.executable}"]
    try:
        result = subprocess.run(command, cwd=ROOT, stdin=subprocess.DEVNULL,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, errors="replace", timeout=MAKE_HANG_S)
    except subprocess.TimeoutExpired:
        pytest.fail(f"{' '.join(command)} did not finish in {MAKE_HANG_S} s", pytrace=False)
    except OSError as error:
        pytest.fail(f"{' '.join(command)} cannot run ({error})", pytrace=False)
    if result.returncode != 0:
        tail = "\n".join(result.stdout.splitlines()[-30:])
        pytest.fail(f"{' '.join(command)} failed with status {result.returncode}:\n{tail}",
                    pytrace=False)
    return SimpleNamespace(layout=ROOT / STAGE_LAYOUT, netlist=ROOT / STAGE_NETLIST)
