# ==============================================================================
# symbol.py    xschem symbol of a cell from its schematic
# ==============================================================================

import argparse
import re
import sys
from pathlib import Path

from fleck.errors import DesignError, FleckError
from fleck.record import write_atomic

RULE           = "* " + "=" * 78 + "\n"
FILE_VERSION   = "xschem version=3.4.7 file_version=1.2"

# Geometry in xschem units
PITCH       = 20
MARGIN      = 40
HALF_WIDTH  = 80
STUB        = 20
PIN_HALF    = 2.5
LABEL_INSET = 5
LABEL_SIZE  = 0.2
TITLE_SIZE  = 0.3

SUPPLY_NAMES = {"VDD", "VCC", "VPWR", "VPB"}
GROUND_NAMES = {"VSS", "GND", "VGND", "VNB"}

_PORT = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")


# ------------------------------------------------------------------------------
# Schematic reader
# ------------------------------------------------------------------------------

def _statements(text):
    """SPICE lines with their continuations joined, comments dropped."""
    statements = []
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if statements:
                statements[-1][1].append(stripped[1:])
            continue
        statements.append((number, [stripped]))
    return [(number, " ".join(parts).split()) for number, parts in statements]


def subckt_ports(path, cell):
    """Port names of cell in the order of its .subckt line."""
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"schematic {path} is missing")
    statements = _statements(path.read_text(errors="replace"))

    found = []
    for index, (number, words) in enumerate(statements):
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            found.append((index, number, words))
        elif keyword == ".subckt" and len(words) == 1:
            raise DesignError(f"{path}:{number}: .subckt line without a cell name")
    if not found:
        raise DesignError(f"{path}: no .subckt line of cell {cell}")
    if len(found) > 1:
        lines = ", ".join(str(number) for _, number, _ in found)
        raise DesignError(f"{path}: cell {cell} is defined more than once (lines {lines})")
    index, number, words = found[0]

    ports = words[2:]
    if not ports:
        raise DesignError(f"{path}:{number}: .subckt {cell} has no ports")
    for port in ports:
        if "=" in port or port.lower() == "params:":
            raise DesignError(f"{path}:{number}: .subckt {cell} has parameters ({port}), "
                              f"which the symbol cannot carry")
        if not _PORT.match(port):
            raise DesignError(f"{path}:{number}: port {port!r} of {cell} is not a plain name")
    repeated = sorted({port for port in ports if ports.count(port) > 1})
    if repeated:
        raise DesignError(f"{path}:{number}: .subckt {cell} repeats port {', '.join(repeated)}")

    for _, words in statements[index + 1:]:
        keyword = words[0].lower()
        if keyword == ".ends":
            break
        if keyword == ".subckt":
            raise DesignError(f"{path}:{number}: .subckt {cell} has no .ends before the next .subckt")
    else:
        raise DesignError(f"{path}:{number}: .subckt {cell} has no .ends")
    return ports


# ------------------------------------------------------------------------------
# Symbol writer
# ------------------------------------------------------------------------------

def side(port):
    """Side and direction of a pin: supplies on top, grounds below, outputs right."""
    name = port.upper()
    if name in SUPPLY_NAMES:
        return "top", "inout"
    if name in GROUND_NAMES:
        return "bottom", "inout"
    if "OUT" in name:
        return "right", "out"
    return "left", "in"


def _numbers(*values):
    return " ".join(f"{value:g}" for value in values)


def _text(text, x, y, flip, size, attributes):
    return f"T {{{text}}} {_numbers(x, y)} 0 {flip} {size} {size} {{{attributes}}}\n"


def symbol_text(ports, cell, source):
    sides = {"left": [], "right": [], "top": [], "bottom": []}
    for port in ports:
        sides[side(port)[0]].append(port)

    rows       = max(len(sides["left"]), len(sides["right"]), 1)
    columns    = max(len(sides["top"]), len(sides["bottom"]), 1)
    first_row  = -(rows - 1) * PITCH / 2
    top        = first_row - MARGIN
    bottom     = first_row + (rows - 1) * PITCH + MARGIN
    half_width = max(HALF_WIDTH, (columns + 1) * MARGIN / 2)

    # header and attributes
    # The cell's netlist is the schematic in cells/, not an xschem schematic:
    # spice_primitive keeps xschem from writing an empty .subckt of the cell.
    lines = [
        "v {" + FILE_VERSION + "\n",
        RULE,
        f"* {cell}.sym    xschem symbol of the {cell} cell\n",
        RULE,
        f"* Generated by fleck.views.symbol from the .subckt line of {cell} in {source}.\n",
        "* Do not edit: rerun make.\n",
        "}\n",
        "G {}\n",
        "K {type=subcircuit\n",
        'format="@name @pinlist @symname"\n',
        'template="name=x1"\n',
        "spice_primitive=true\n",
        "}\n",
        "V {}\n",
        "S {}\n",
        "E {}\n",
    ]

    # body
    corners = [(-half_width, top), (half_width, top), (half_width, bottom),
               (-half_width, bottom), (-half_width, top)]
    points = _numbers(*(value for corner in corners for value in corner))
    lines.append(f"P 4 {len(corners)} {points} {{}}\n")

    # pins in subckt order
    for order, port in enumerate(ports, start=1):
        where, direction = side(port)
        index = sides[where].index(port)
        if where in ("left", "right"):
            sign = -1 if where == "left" else 1
            y = first_row + index * PITCH
            x = sign * (half_width + STUB)
            stub = (x, y, sign * half_width, y)
            label = _text(port, sign * (half_width - LABEL_INSET), y, int(sign > 0), LABEL_SIZE,
                          "vcenter=true")
        else:
            sign = -1 if where == "top" else 1
            edge = top if where == "top" else bottom
            x = index * MARGIN - (len(sides[where]) - 1) * MARGIN / 2
            y = edge + sign * STUB
            stub = (x, y, x, edge)
            label = _text(port, x, edge - sign * 3 * LABEL_INSET, 0, LABEL_SIZE,
                          "hcenter=true vcenter=true")
        lines.append(f"L 4 {_numbers(*stub)} {{}}\n")
        lines.append(f"B 5 {_numbers(x - PIN_HALF, y - PIN_HALF, x + PIN_HALF, y + PIN_HALF)} "
                     f"{{name={port} dir={direction} sim_pinnumber={order}}}\n")
        lines.append(label)

    # cell and instance names
    lines.append(_text("@symname", 0, (top + bottom) / 2, 0, LABEL_SIZE,
                       "hcenter=true vcenter=true"))
    lines.append(_text("@name", -half_width, top - 3 * LABEL_INSET, 0, TITLE_SIZE, "vcenter=true"))
    return "".join(lines)


def write_symbol(schematic, cell, out):
    """The symbol is built in full before the file is written."""
    ports = subckt_ports(schematic, cell)
    text = symbol_text(ports, cell, Path(schematic).name)
    return write_atomic(out, text)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="fleck.views.symbol",
                                     description="xschem symbol of a cell from its schematic")
    parser.add_argument("schematic", help="SPICE netlist holding the .subckt of the cell")
    parser.add_argument("cell")
    parser.add_argument("-o", "--out", required=True, help="symbol file to write")
    args = parser.parse_args(argv)
    try:
        write_symbol(args.schematic, args.cell, args.out)
    except FleckError as error:
        print(f"fleck.views.symbol: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
