# ==============================================================================
# capacitance.py    Shunt capacitance of the RF nodes of an extracted stage
# ==============================================================================

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from fleck.errors import DesignError, FleckError
from fleck.spice.corners import corner_by_name, header, locked_corners
from fleck.spice.ngspice import run_deck

KIT          = "sky130A"
CORNER       = "tt_27c"
FREQUENCY_HZ = 2.45e9
RF_NODES     = ("IN", "OUT")
SHUNT_NODE   = {"IN": "na", "OUT": "nb"}
SERIES_GATE  = "g1"
GROUND       = "VSS"

# Wiring groups of an RF node, by the base net at the far end of a capacitor
WIRING_GROUPS = (("VSS",     ("VSS",)),
                 ("g1",      ("g1",)),
                 ("g2a/g2b", ("g2a", "g2b")),
                 ("na/nb",   ("na", "nb")),
                 ("VG/VGB",  ("VG", "VGB")))

_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*",
                     re.IGNORECASE)
_SCALE  = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
           "n": 1e-9, "p": 1e-12, "f": 1e-15}


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def base_net(piece):
    """Net of a piece that Magic names NET__something."""
    return piece.split("__", 1)[0]


def spice_number(text):
    match = _NUMBER.fullmatch(text)
    if not match:
        raise ValueError(f"{text!r} is not a number")
    value = float(match.group(1)) * _SCALE[(match.group(2) or "").lower() or None]
    if not math.isfinite(value):
        raise ValueError(f"{text!r} is not finite")
    return value


@dataclass
class Element:
    """One element line of the cell, split into its fields."""
    name:   str
    nodes:  list
    model:  str = ""
    params: dict = field(default_factory=dict)
    value:  float = 0.0

    def line(self):
        if self.name[0] in "Xx":
            params = " ".join(f"{key}={value}" for key, value in self.params.items())
            return " ".join([self.name, *self.nodes, self.model, params]).rstrip()
        return f"{self.name} {' '.join(self.nodes)} {self.value:.9g}"

    def joins(self, first, second):
        nets = {base_net(node) for node in self.nodes[:2]}
        return nets == {first, second}


@dataclass
class Netlist:
    cell:     str
    ports:    list
    elements: list
    source:   str

    def capacitors(self):
        return [e for e in self.elements if e.name[0] in "Cc"]

    def nets(self):
        return {base_net(node) for element in self.elements for node in element.nodes}

    def text(self, cell, elements):
        lines = [f".subckt {cell} {' '.join(self.ports)}"]
        lines += [element.line() for element in elements]
        return "\n".join(lines + [f".ends {cell}"]) + "\n"


def _logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:].strip())
        else:
            lines.append((number, stripped))
    return lines


def _element(words, where):
    name = words[0]
    if name[0] in "Xx":
        params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        plain = [word for word in words[1:] if "=" not in word]
        if len(plain) < 3:
            raise DesignError(f"{where}: device {name} needs two nodes and a model")
        return Element(name, plain[:-1], plain[-1], params)

    if len(words) != 4:
        raise DesignError(f"{where}: element {name} needs two nodes and a value, "
                          f"not {len(words) - 1} fields")
    try:
        value = spice_number(words[3])
    except ValueError as error:
        raise DesignError(f"{where}: element {name} has a value that does not parse ({error})") \
            from None
    if value < 0 or (name[0] in "Rr" and value == 0):
        raise DesignError(f"{where}: element {name} has the value {words[3]}")
    return Element(name, words[1:3], value=value)


def parse_netlist(text, cell="pi_stage", source="netlist"):
    """The named cell of an extracted netlist, with its RF nets checked."""
    lines = _logical_lines(text)
    start = next((i for i, (_, line) in enumerate(lines)
                  if re.match(rf"\.subckt\s+{re.escape(cell)}(\s|$)", line, re.IGNORECASE)), None)
    if start is None:
        raise DesignError(f"{source}: no .subckt {cell}")
    ports = lines[start][1].split()[2:]

    elements = []
    for number, line in lines[start + 1:]:
        if line.lower().startswith(".ends"):
            break
        where = f"{source}, line {number}"
        if line.startswith("."):
            raise DesignError(f"{where}: {line.split()[0]} inside the cell is not read")
        if line[0] not in "XxCcRr":
            raise DesignError(f"{where}: element {line.split()[0]} is not a device, "
                              "capacitor or resistor")
        elements.append(_element(line.split(), where))
    else:
        raise DesignError(f"{source}: .subckt {cell} has no .ends")

    netlist = Netlist(cell, ports, elements, source)
    nets = netlist.nets()
    for node in (*RF_NODES, GROUND, SERIES_GATE, *SHUNT_NODE.values()):
        if node not in ports and node not in nets:
            raise DesignError(f"{source}: cell {cell} has no net {node}")
    for node in (*RF_NODES, GROUND):
        if node not in ports:
            raise DesignError(f"{source}: {node} is not a port of {cell} ({' '.join(ports)})")
    if not netlist.capacitors():
        raise DesignError(f"{source}: cell {cell} holds no wiring capacitors")
    return netlist


def netlist_text(path):
    path = Path(path)
    try:
        return path.read_text()
    except FileNotFoundError:
        raise DesignError(f"{path}: netlist not found") from None
    except UnicodeDecodeError:
        raise DesignError(f"{path}: netlist is not text") from None


def read_netlist(path, cell="pi_stage"):
    return parse_netlist(netlist_text(path), cell, str(Path(path)))


# ------------------------------------------------------------------------------
# Groups
# ------------------------------------------------------------------------------
# Each group is a copy of the element list with some elements deleted, except
# the junction groups, which keep the fingers and zero their area and
# perimeter on one side.

def wiring_groups(netlist, node):
    """Groups of the capacitors of an RF node by far net, with a group of
    its own for any net that the list does not name."""
    far = set()
    for capacitor in netlist.capacitors():
        nets = [base_net(piece) for piece in capacitor.nodes]
        if node in nets:
            far.update(net for net in nets if net != node)
    named = {net for _, nets in WIRING_GROUPS for net in nets}
    groups = [(label, nets) for label, nets in WIRING_GROUPS if far & set(nets)]
    return groups + [(net, (net,)) for net in sorted(far - named - set(RF_NODES))]


def wiring_between(netlist, node, others):
    return [i for i, e in enumerate(netlist.elements) if e.name[0] in "Cc"
            and any(e.joins(node, other) for other in others)]


def series_fingers(netlist):
    fingers = [i for i, e in enumerate(netlist.elements)
               if "nfet" in e.model and len(e.nodes) == 4 and base_net(e.nodes[1]) == SERIES_GATE]
    if not fingers:
        raise DesignError(f"{netlist.source}: no nfet finger has a {SERIES_GATE} gate")
    return fingers


def resistors_between(netlist, first, second):
    return [i for i, e in enumerate(netlist.elements)
            if "__res_" in e.model and e.joins(first, second)]


def leg_elements(netlist, node):
    """The element of the shunt leg that touches the RF node: Rp where Rp sits
    between the node and na or nb, or the shunt switch fingers where the
    switch sits at the node and Rp goes to ground."""
    shunt = SHUNT_NODE[node]
    resistors = resistors_between(netlist, node, shunt)
    fingers = [i for i, e in enumerate(netlist.elements)
               if "nfet" in e.model and len(e.nodes) == 4
               and {base_net(e.nodes[0]), base_net(e.nodes[2])} == {node, shunt}]
    return resistors + fingers


def junction_free(netlist, node):
    """Copy of the elements with the M1 junction areas on one node set to zero."""
    elements = list(netlist.elements)
    touched = 0
    for i in series_fingers(netlist):
        finger = elements[i]
        params = dict(finger.params)
        for terminal, keys in ((0, ("ad", "pd")), (2, ("as", "ps"))):
            if base_net(finger.nodes[terminal]) == node:
                if not all(key in params for key in keys):
                    raise DesignError(f"{netlist.source}: finger {finger.name} gives no "
                                      f"{' or '.join(keys)}")
                params.update({key: "0" for key in keys})
                touched += 1
        elements[i] = Element(finger.name, finger.nodes, finger.model, params)
    if not touched:
        raise DesignError(f"{netlist.source}: no {SERIES_GATE} finger reaches {node}")
    return elements


def variants(netlist):
    """Named copies of the element list, the whole stage first."""
    other = dict(zip(RF_NODES, reversed(RF_NODES)))
    result = {"whole": list(netlist.elements)}

    def without(indices, what):
        if not indices:
            raise DesignError(f"{netlist.source}: no {what}")
        drop = set(indices)
        return [e for i, e in enumerate(netlist.elements) if i not in drop]

    for node in RF_NODES:
        for label, nets in wiring_groups(netlist, node):
            result[f"{node} wiring {label}"] = without(wiring_between(netlist, node, nets),
                                                       f"capacitor joins {node} and {label}")
        result[f"{node} series coupling"] = without(wiring_between(netlist, node, (other[node],)),
                                                    f"capacitor joins {node} and {other[node]}")
        result[f"{node} junctions"] = junction_free(netlist, node)
        result[f"{node} leg"] = without(leg_elements(netlist, node),
                                        f"resistor or switch joins {node} and {SHUNT_NODE[node]}")
    result["Rs"] = without(resistors_between(netlist, *RF_NODES), "resistor joins IN and OUT")
    result["M1"] = without(series_fingers(netlist), f"{SERIES_GATE} finger")
    return result


def wiring_sum_ff(netlist, node, others):
    return 1e15 * sum(netlist.elements[i].value for i in wiring_between(netlist, node, others))


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
# Each copy of the stage sits between two AC voltage sources. Copy a drives
# IN with OUT held at 0 and copy b the reverse, so that the port currents of
# the two copies are the columns of Y. The shunt capacitance of each node is
# Im(Y11 + Y12) or Im(Y22 + Y21) over omega, printed in fF for the first copy
# and as the drop from it for the others, so that each drop keeps its own
# six digits.
#
# The model splits the M1 channel charge by the sign of the drain-source
# voltage, which is zero in the through state and so set by rounding, finger
# by finger. Each deck therefore holds OUT a small offset above or below IN,
# and the figures are the mean of the two decks.

OFFSET_V = 1e-4
OFFSETS  = (("out_above", OFFSET_V), ("out_below", -OFFSET_V))


def shunt_deck(kit, corner, netlist, copies, frequency_hz, offset_v=0.0):
    lines = [f"* shunt capacitance of {netlist.cell} at {corner.name} ({corner}), "
             f"OUT {offset_v:+g} V from IN", header(kit, corner).rstrip(), "", "VHI hi 0 {vdd}"]
    for k, elements in enumerate(copies.values()):
        cell = f"{netlist.cell}_{k}"
        lines += ["", netlist.text(cell, elements).rstrip()]
        for way, levels in (("a", (1, 0)), ("b", (0, 1))):
            pins = {"IN": f"in{way}{k}", "OUT": f"out{way}{k}", "VG": "hi", "VGB": "0", "VSS": "0"}
            nodes = [pins.get(port) for port in netlist.ports]
            if None in nodes:
                raise DesignError(f"{netlist.source}: port list {' '.join(netlist.ports)} "
                                  f"differs from IN OUT VG VGB VSS")
            lines += [f"X{way}{k} {' '.join(nodes)} {cell}",
                      f"VIN{way}{k} in{way}{k} 0 dc 0 ac {levels[0]}",
                      f"VOUT{way}{k} out{way}{k} 0 dc {offset_v:.6g} ac {levels[1]}"]

    lines += ["", ".control", f"ac lin 1 {frequency_hz:.9g} {frequency_hz:.9g}",
              f"let scale = 1e15 / (2 * pi * {frequency_hz:.9g})"]
    for k in range(len(copies)):
        for node, source in (("in", "VIN"), ("out", "VOUT")):
            lines.append(f"let c{node}_{k} = -scale * imag(i({source}a{k}) + i({source}b{k}))")
            name = f"c{node}_{k}" if k == 0 else f"d{node}_{k}"
            if k:
                lines.append(f"let {name} = c{node}_0 - c{node}_{k}")
            lines.append(f'echo "{name} = $&{name}"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _names(count):
    return [f"{'d' if k else 'c'}{node}_{k}" for k in range(count) for node in ("in", "out")]


def shunt_capacitance(netlist, run_dir, kit=KIT, corner_name=CORNER, frequency_hz=FREQUENCY_HZ,
                      copies=None):
    """Shunt capacitance of IN and OUT in fF in the through state: the first
    copy whole, the drop of each other copy from it, and the move of each
    between the two offsets (the first under the name whole)."""
    copies = copies if copies is not None else {"whole": netlist.elements}
    corner = corner_by_name(locked_corners(), corner_name)
    runs = []
    for folder, offset in OFFSETS:
        deck = shunt_deck(kit, corner, netlist, copies, frequency_hz, offset)
        runs.append(run_deck(deck, Path(run_dir) / folder, timeout_s=900,
                             expect=_names(len(copies))))

    def mean(kind, k):
        return {node: sum(run[f"{kind}{tag}_{k}"] for run in runs) / len(runs)
                for node, tag in zip(RF_NODES, ("in", "out"))}

    def move(kind, k):
        return {node: runs[0][f"{kind}{tag}_{k}"] - runs[1][f"{kind}{tag}_{k}"]
                for node, tag in zip(RF_NODES, ("in", "out"))}

    names = list(copies)
    drops = {names[k]: mean("d", k) for k in range(1, len(names))}
    spread = {names[k]: move("d" if k else "c", k) for k in range(len(names))}
    spread["whole"] = spread.pop(names[0])
    return mean("c", 0), drops, spread


# ------------------------------------------------------------------------------
# Breakdown
# ------------------------------------------------------------------------------

@dataclass
class NodeBreakdown:
    node:        str
    whole_ff:    float
    wiring:      dict          # group label to (removed, summed) in fF
    coupling:    tuple         # series-arm coupling, (removed, summed) in fF
    junction_ff: float
    leg_ff:      float
    rs_ff:       float
    switch_ff:   float         # every M1 finger removed
    spread:      dict = field(default_factory=dict)

    def parts(self):
        """The parts that add towards the whole, by label."""
        parts = {f"wiring to {label}": removed for label, (removed, _) in self.wiring.items()}
        parts["M1 junctions"] = self.junction_ff
        parts["shunt leg"] = self.leg_ff
        return parts

    def parts_ff(self):
        return sum(self.parts().values())


@dataclass
class Breakdown:
    cell:      str
    corner:    str
    frequency: float
    nodes:     dict            # RF node to NodeBreakdown
    to_ground: dict            # shunt node to its summed wiring to VSS in fF


def largest_part(node_breakdown):
    """Label and value of the greatest part of one RF node."""
    return max(node_breakdown.parts().items(), key=lambda item: item[1])


def breakdown(netlist, run_dir, kit=KIT, corner_name=CORNER, frequency_hz=FREQUENCY_HZ):
    copies = variants(netlist)
    whole, drops, spread = shunt_capacitance(netlist, run_dir, kit, corner_name, frequency_hz,
                                             copies)
    other = dict(zip(RF_NODES, reversed(RF_NODES)))

    nodes = {}
    for node in RF_NODES:
        groups = wiring_groups(netlist, node)
        wiring = {label: (drops[f"{node} wiring {label}"][node], wiring_sum_ff(netlist, node, nets))
                  for label, nets in groups}
        coupling = (drops[f"{node} series coupling"][node],
                    wiring_sum_ff(netlist, node, (other[node],)))
        moves = {"whole": spread["whole"][node]}
        moves.update({f"wiring to {label}": spread[f"{node} wiring {label}"][node]
                      for label, _ in groups})
        moves.update({"M1 junctions": spread[f"{node} junctions"][node],
                      "shunt leg": spread[f"{node} leg"][node]})
        nodes[node] = NodeBreakdown(node, whole[node], wiring, coupling,
                                    drops[f"{node} junctions"][node], drops[f"{node} leg"][node],
                                    drops["Rs"][node], drops["M1"][node], moves)
    to_ground = {shunt_node: wiring_sum_ff(netlist, shunt_node, (GROUND,))
                 for shunt_node in SHUNT_NODE.values()}
    return Breakdown(netlist.cell, corner_name, frequency_hz, nodes, to_ground)


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def _ff(value):
    # Round first, so that a drop of -0.001 prints as 0.00
    return "" if value is None else f"{round(value, 2) + 0.0:.2f}"


def table(result):
    first, second = (result.nodes[node] for node in RF_NODES)
    rows = []
    for label in dict.fromkeys([*first.wiring, *second.wiring]):
        cells = []
        for item in (first, second):
            cells += list(item.wiring.get(label, (None, None)))
        rows.append((f"Wiring to {label}", *cells))

    def single(title, attribute):
        return (title, attribute(first), None, attribute(second), None)

    rows += [single("M1 junctions on the node", lambda n: n.junction_ff),
             single("Shunt leg (from its element at the node)", lambda n: n.leg_ff),
             single("Sum of the parts above", lambda n: n.parts_ff()),
             single("Whole shunt capacitance", lambda n: n.whole_ff),
             single("Whole less the parts", lambda n: n.whole_ff - n.parts_ff()),
             single("M1 switch (every finger)", lambda n: n.switch_ff),
             single("Rs array", lambda n: n.rs_ff),
             ("Series-arm coupling IN to OUT", *first.coupling, *second.coupling)]

    moves = [(abs(value), label, node) for node, item in result.nodes.items()
             for label, value in item.spread.items() if label != "whole"]
    move, move_label, move_node = max(moves)

    lines = [f"The shunt capacitance of the RF nodes of {result.cell} in the through state at "
             f"{result.corner} and {result.frequency / 1e9:g} GHz is given below in fF. A removed "
             "value is the drop of the shunt capacitance when the group is deleted from the "
             "netlist, and a summed value is the total of its Magic wiring capacitors. VSS "
             "stands for the substrate and the VSS wiring, which Magic extracts as one node.", "",
             "| Part | IN removed | IN summed | OUT removed | OUT summed |",
             "|---|---:|---:|---:|---:|"]
    lines += ["| " + " | ".join([row[0], *(_ff(value) for value in row[1:])]) + " |"
              for row in rows]
    lines += ["", "The parts need not add up to the whole, because the leg and part of the "
              "wiring are reached through series resistance. The M1 channel, its gate edge, its "
              "gate node and the Rs array are not among the parts. The last three rows are not "
              "counted in the sum, and the drop of the M1 switch includes its junctions.", "",
              f"Each figure is the mean of two runs with OUT held {OFFSET_V * 1e3:g} mV above "
              "and below IN, "
              "because the model splits the M1 channel charge by the sign of that voltage. "
              f"Between the two runs the whole moves by {first.spread['whole']:.2f} fF at "
              f"{first.node} and {second.spread['whole']:.2f} fF at {second.node}, and a part "
              f"by at most {move:.2f} fF ({move_label} of {move_node}).", ""]
    for node in RF_NODES:
        label, value = largest_part(result.nodes[node])
        lines.append(f"The largest part of {node} is the {label} ({value:.2f} fF).")
    lines += ["", "The wiring capacitance of the shunt nodes to VSS, summed from the Magic "
              "capacitors, is listed below.", "", "| Node | Wiring to VSS (fF) |", "|---|---:|"]
    lines += [f"| {node} | {value:.2f} |" for node, value in result.to_ground.items()]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="fleck.attenuator.capacitance",
                                     description="Shunt capacitance of the RF nodes of a stage")
    parser.add_argument("netlist", help="netlist that Magic extracted")
    parser.add_argument("--cell", default="pi_stage")
    parser.add_argument("--runs", default="build/runs/capacitance")
    args = parser.parse_args(argv)
    try:
        result = breakdown(read_netlist(args.netlist, args.cell), args.runs)
    except FleckError as error:
        print(f"fleck.attenuator.capacitance: error: {error}", file=sys.stderr)
        return 2
    sys.stdout.write(table(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
