# ==============================================================================
# ngspice.py    Batch ngspice runs and printed figures
# ==============================================================================

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from fleck.design import model_library
from fleck.errors import KitError, SimulationError

DECK_NAME = "deck.spice"
LOG_NAME  = "deck.log"
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\n"

ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted", re.IGNORECASE)

_FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(.*?)\s*$")
_VALUE  = re.compile(r"(\S+)(?:\s+[A-Za-z_]\w*\s*=\s*\S+)*\Z")


# ------------------------------------------------------------------------------
# Model library
# ------------------------------------------------------------------------------

def models_line(kit, corner):
    library = model_library(kit)
    text = library.read_text(errors="replace")
    if not re.search(rf"^\.lib\s+{re.escape(corner)}\s*$", text, re.MULTILINE):
        raise KitError(f"corner {corner} is not a section of {library}")
    return f'.lib "{library}" {corner}'


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def parse_figures(output, log_path=None):
    """Figures of every "name = value" line; trailing "key=value" pairs are allowed."""
    where = f" (log {log_path})" if log_path else ""
    figures = {}
    for line in output.splitlines():
        match = _FIGURE.match(line)
        if not match:
            continue
        name, rest = match.groups()

        value = _VALUE.match(rest)
        try:
            number = float(value.group(1)) if value else math.nan
        except ValueError:
            number = math.nan
        if not math.isfinite(number):
            raise SimulationError(f"figure line does not parse: {line.strip()!r}{where}")
        if name in figures:
            raise SimulationError(f"figure {name} is printed twice{where}")
        figures[name] = number
    return figures


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run_deck(deck_text, run_dir, timeout_s=120, expect=(), figures=True):
    """Runs a deck in its folder and returns its "name = value" figures, or
    its output when figures is false (a bench whose .meas lines repeat a
    name, which the figure reader refuses)."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    deck = run_dir / DECK_NAME
    log = run_dir / LOG_NAME
    deck.write_text(deck_text)
    (run_dir / ".spiceinit").write_text(SPICEINIT)

    executable = shutil.which("ngspice")
    if executable is None:
        log.write_text("ngspice is not on PATH\n")
        raise SimulationError(f"ngspice is not on PATH (log {log})")

    # One thread per run
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run([executable, "-b", DECK_NAME], cwd=run_dir, env=environment,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, errors="replace", timeout=timeout_s)
    except subprocess.TimeoutExpired as error:
        partial = error.stdout or ""
        if isinstance(partial, bytes):
            partial = partial.decode(errors="replace")
        log.write_text(partial + f"\nngspice timed out after {timeout_s} s\n")
        raise SimulationError(f"ngspice timed out after {timeout_s} s (log {log})") from None
    output = result.stdout
    log.write_text(output)

    # Failures
    for line in output.splitlines():
        if ERROR_LINE.search(line):
            raise SimulationError(f"ngspice reported: {line.strip()} (log {log})")
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with status {result.returncode} (log {log})")

    if not figures:
        return output
    figures = parse_figures(output, log)
    missing = [name for name in expect if name not in figures]
    if missing:
        raise SimulationError(f"ngspice did not print {', '.join(missing)} (log {log})")
    return figures
