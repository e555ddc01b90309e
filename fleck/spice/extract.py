# ==============================================================================
# extract.py    Layout and Magic extraction of a rendered cell
# ==============================================================================

import shutil
import subprocess
from pathlib import Path

from fleck.design import kit_root
from fleck.errors import FleckError

MAGIC_HANG_S   = 900
EXTRACT_HANG_S = 900


class ExtractionError(FleckError):
    """Magic or the sign-off extraction failed on a sized stage."""


def run_tool(command, cwd, log, hang_s, what):
    if shutil.which(command[0]) is None:
        raise ExtractionError(f"{command[0]} is not on PATH, so the {what} cannot run")
    try:
        result = subprocess.run(command, cwd=cwd, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True, errors="replace",
                                timeout=hang_s)
    except subprocess.TimeoutExpired:
        log.write_text(f"{' '.join(command)} printed nothing final in {hang_s} s\n")
        raise ExtractionError(f"the {what} hung (log {log})") from None
    log.write_text(result.stdout)
    return result


def extractor(config, cell, kit, work, render):
    """Function from a design record to the netlist that Magic extracts from its layout.
    render(record, name, schematic, layout script, GDS path) writes the cell's views."""
    magicrc = kit_root(kit) / "libs.tech" / "magic" / f"{kit}.magicrc"
    if not magicrc.is_file():
        raise ExtractionError(f"kit {kit} has no Magic start-up file {magicrc}")

    def extract(record, tag):
        folder = Path(work) / tag
        if folder.exists():
            shutil.rmtree(folder)
        cells, layout, gds = folder / "cells", folder / "layout", folder / "gds"
        gds.mkdir(parents=True)
        render(record, f"the {cell} record of pass {tag}", cells / f"{cell}.spice",
                     layout / f"{cell}.tcl", f"../gds/{cell}.gds")

        # Layout
        log = layout / f"{cell}.magic.log"
        run_tool(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), f"{cell}.tcl"],
             layout, log, MAGIC_HANG_S, "layout script")
        if f"{cell} layout written" not in log.read_text() or not (gds / f"{cell}.gds").is_file():
            raise ExtractionError(f"Magic wrote no layout of {cell} (log {log})")

        # Extraction with the project's sign-off settings
        log = folder / "extract.log"
        result = run_tool(["signoff", "extract", str(config), cell,
                       "-D", f"gds={gds}", "-D", f"cells={cells}",
                       "--out", str(folder / "signoff"), "--to", str(folder / "extracted")],
                      Path.cwd(), log, EXTRACT_HANG_S, "extraction")
        netlist = folder / "extracted" / f"{cell}.spice"
        if result.returncode != 0 or not netlist.is_file():
            raise ExtractionError(f"signoff extract failed on {cell} (log {log})")
        return netlist.read_text()

    return extract
