# ==============================================================================
# corners.py    Locked corners and their model library sections
# ==============================================================================

import math
import re
from dataclasses import dataclass
from pathlib import Path

from fleck.design import model_library, read_toml
from fleck.errors import DesignError, KitError

LIMITS    = Path(__file__).resolve().parents[2] / "signoff" / "step_attenuator.limits.toml"
PROCESSES = ("tt", "ss", "ff")
PASSIVES  = ("typ", "low", "high")


@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float
    res:     str = "typ"
    cap:     str = "typ"

    def __str__(self):
        passives = "" if self.res == "typ" else f", res {self.res}, cap {self.cap}"
        return f"{self.process} {self.temp:g} C{passives}"


# ------------------------------------------------------------------------------
# Locked corner list
# ------------------------------------------------------------------------------

def _corner(entry, where):
    if not isinstance(entry, dict):
        raise DesignError(f"{where}: a [[corner]] must be a table")
    try:
        name, process = entry["name"], entry["process"]
        vdd, temp = float(entry["vdd"]), float(entry["temp"])
    except (KeyError, TypeError, ValueError):
        raise DesignError(f"{where}: corner {entry!r} needs name, process, vdd and temp") from None
    res, cap = entry.get("res", "typ"), entry.get("cap", "typ")
    if process not in PROCESSES or res not in PASSIVES or cap not in PASSIVES:
        raise DesignError(f"{where}: corner {name} has process {process!r}, res {res!r}, cap {cap!r}")
    if (res == "typ") != (cap == "typ"):
        raise DesignError(f"{where}: corner {name} moves only one of res and cap")
    if not (math.isfinite(vdd) and vdd > 0 and math.isfinite(temp)):
        raise DesignError(f"{where}: corner {name} has vdd {vdd} and temp {temp}")
    return Corner(name, process, vdd, temp, res, cap)


def locked_corners(path=LIMITS):
    """The nine corners of the specification, in their locked order."""
    path = Path(path)
    limits = read_toml(path, "limits file")
    entries = limits.get("corner")
    if not isinstance(entries, list) or not entries:
        raise DesignError(f"{path}: no [[corner]] entries")
    corners = [_corner(entry, path) for entry in entries]
    names = [corner.name for corner in corners]
    if len(set(names)) != len(names):
        raise DesignError(f"{path}: corner names repeat ({', '.join(names)})")
    return corners


def corner_by_name(corners, name):
    for corner in corners:
        if corner.name == name:
            return corner
    raise DesignError(f"no corner named {name}; the list holds {', '.join(c.name for c in corners)}")


# ------------------------------------------------------------------------------
# Model lines
# ------------------------------------------------------------------------------
# The combined library pairs its passive corners with typical transistors
# only, so a slow or fast corner with high or low passives is written out
# from the transistor section with its resistor and capacitor files swapped.

def model_lines(kit, corner):
    library = model_library(kit)
    text = library.read_text(errors="replace")
    section = re.search(rf"^\.lib\s+{re.escape(corner.process)}\s*$(.*?)^\.endl\b", text,
                        re.MULTILINE | re.DOTALL)
    if not section:
        raise KitError(f"corner {corner.process} is not a section of {library}")

    lines = []
    for line in section.group(1).splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".include":
            lines.append(f'.include "{library.parent / words[1].strip(chr(34) + chr(39))}"')
        elif line.startswith("."):
            lines.append(line.strip())
    body = "\n".join(lines)

    if corner.res != "typ":
        if "res_nom" not in body or "res_typical__cap_typical" not in body:
            raise KitError(f"section {corner.process} of {library} names no passive files to swap")
        body = body.replace("res_nom", f"res_{corner.res}").replace("cap_nom", f"cap_{corner.cap}")
        body = body.replace("res_typical__cap_typical", f"res_{corner.res}__cap_{corner.cap}")
        for path in re.findall(r'^\.include "([^"]+)"', body, re.MULTILINE):
            if not Path(path).is_file():
                raise KitError(f"corner {corner.name} needs {path}, which the kit lacks")
    return body.splitlines()


def header(kit, corner):
    """Models, temperature and vdd of one corner, for the top of a deck."""
    return "\n".join(model_lines(kit, corner) +
                     [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]) + "\n"
