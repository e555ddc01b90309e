# ==============================================================================
# test_capacitance.py    Shunt capacitance breakdown of the extracted stage
# ==============================================================================

import json
import subprocess
import sys
from pathlib import Path

import pytest

from fleck.attenuator.capacitance import (NodeBreakdown, breakdown, largest_part, leg_elements,
                                          main, parse_netlist, read_netlist, table, wiring_groups,
                                          wiring_sum_ff)
from fleck.errors import DesignError
from fleck.record import load_record

RECORD = Path(__file__).resolve().parents[1] / "designs" / "pi_stage.record.toml"

SMALL = """* small extracted stage
.subckt pi_stage IN OUT VG VGB VSS
X0 IN__a g1__b OUT__c VSS sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X1 na IN__d VSS sky130_fd_pr__res_high_po_2p85 l=1.61
X2 OUT__e nb VSS sky130_fd_pr__res_high_po_2p85 l=1.61
X3 g1__b VG VSS sky130_fd_pr__res_xhigh_po_0p35 l=4
Rw0 IN__a IN__d 0.5
Cw0 IN__a VSS 6e-15
Cw1 na VSS 2e-15
Cw2 VSS na__f 1.5e-15
Cw3 OUT__c VSS 3e-15
.ends pi_stage
"""


# ------------------------------------------------------------------------------
# Hand calculation
# ------------------------------------------------------------------------------
# Capacitance of each layer to substrate, as area (aF/um^2) and fringe
# (aF/um), from the sky130A Magic technology file, section extract, style
# ngspice, nominal capacitances (defaultareacap and defaultperimeter).

SUBSTRATE_CAP = {"li":     (36.99, 40.70),
                 "metal1": (25.78, 40.57),
                 "metal2": (17.50, 37.76),
                 "metal3": (12.37, 40.99)}
HAND_NET       = "VG"
HAND_TOLERANCE = 0.35

# Area of each metal layer of one labelled net that lies over field (no
# conductor of any net below it), and the perimeter of its merged shapes,
# from KLayout's Python module in a process of its own.
GEOMETRY = """
import json, sys
import klayout.db as db

path, name = sys.argv[1:3]
layout = db.Layout()
layout.read(path)
top = layout.top_cell()
l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

def drawn(number, datatype):
    return l2n.make_layer(layout.layer(number, datatype), f"l{number}_{datatype}")

diff, tap, poly, body = drawn(65, 20), drawn(65, 44), drawn(66, 20), drawn(66, 13)
licon, li, mcon, metal1 = drawn(66, 44), drawn(67, 20), drawn(67, 44), drawn(68, 20)
via, metal2, via2, metal3 = drawn(68, 44), drawn(69, 20), drawn(69, 44), drawn(70, 20)
source_drain, heads = diff - poly, poly - body
l2n.register(source_drain, "source_drain")
l2n.register(heads, "heads")

stack = [source_drain, tap, heads, licon, li, mcon, metal1, via, metal2, via2, metal3]
for layer in stack:
    l2n.connect(layer)
for lower, upper in zip([source_drain, tap, heads], [licon] * 3):
    l2n.connect(lower, upper)
for lower, upper in zip(stack[3:], stack[4:]):
    l2n.connect(lower, upper)
for layer, number in ((li, 67), (metal1, 68), (metal2, 69), (metal3, 70)):
    text = l2n.make_text_layer(layout.layer(number, 5), f"text{number}")
    l2n.connect(layer, text)
l2n.extract_netlist()

net = l2n.netlist().circuit_by_name(top.name).net_by_name(name)
if net is None:
    sys.exit(f"no net labelled {name} in {path}")
below = db.Region()
for number, datatype in ((65, 20), (65, 44), (66, 20)):
    below += db.Region(top.begin_shapes_rec(layout.layer(number, datatype)))
scale = layout.dbu
shapes = {}
for label, layer, number in (("li", li, 67), ("metal1", metal1, 68),
                             ("metal2", metal2, 69), ("metal3", metal3, 70)):
    region = l2n.shapes_of_net(net, layer, True).merged()
    shapes[label] = ((region - below).area() * scale ** 2, region.perimeter() * scale)
    below += db.Region(top.begin_shapes_rec(layout.layer(number, 20)))
print(json.dumps(shapes))
"""


def net_geometry(layout, name):
    result = subprocess.run([sys.executable, "-c", GEOMETRY, str(layout), name],
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, f"geometry script failed: {result.stderr.strip()}"
    return json.loads(result.stdout)


def test_hand_calculation_of_vg_wiring_to_vss(extracted_stage):
    """VG is used rather than na. The VG shapes (the lower head stack of the
    gate resistor, its met1 pad and the met2 run to the port) lie over open
    field and are found by the port label. The na entry also holds the side
    coupling of the interleaved drain and source strips of M2a to VSS, which
    an area and fringe sum leaves out. The poly head is left out on both
    sides, because Magic leaves resistor layers to the resistor model.

    Some difference is expected: the fringe of the met2 run also reaches the
    met3 VSS plate 0.3 um away, and Magic shields part of the fringe by the
    neighbouring shapes, which this sum ignores. On the stage of make build
    at commit bf2fe1b the sum gave 0.792 fF against 0.879 fF extracted."""
    shapes = net_geometry(extracted_stage.layout, HAND_NET)
    hand_ff = sum(area * SUBSTRATE_CAP[layer][0] + perimeter * SUBSTRATE_CAP[layer][1]
                  for layer, (area, perimeter) in shapes.items()) / 1000
    extracted_ff = wiring_sum_ff(read_netlist(extracted_stage.netlist), HAND_NET, ("VSS",))

    assert shapes["metal2"][0] > 1.0 and shapes["metal3"] == [0.0, 0.0]
    assert abs(hand_ff / extracted_ff - 1) <= HAND_TOLERANCE, (hand_ff, extracted_ff)


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def test_small_netlist_parses():
    netlist = parse_netlist(SMALL)
    assert netlist.ports == ["IN", "OUT", "VG", "VGB", "VSS"]
    assert len(netlist.elements) == 9
    assert wiring_sum_ff(netlist, "na", ("VSS",)) == pytest.approx(3.5)
    assert wiring_sum_ff(netlist, "IN", ("VSS", "OUT")) == pytest.approx(6.0)


def test_leg_is_found_in_both_orders_of_the_shunt_leg():
    # Rp at the node (first drawn stage) and the switch at the node (M2 moved
    # to the RF side, Rp to ground)
    series = ("X0 IN__e g1__f OUT__g VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15\n"
              "X9 nb__h g2b__i VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15\n"
              "Cw1 IN__e VSS 1e-15\n")
    rp_first = parse_netlist(".subckt pi_stage IN OUT VG VGB VSS\n" + series +
                             "X1 IN__a na__b VSS sky130_fd_pr__res_high_po_2p85 l=1.6\n"
                             "X2 na__c g2a__d VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15\n"
                             ".ends pi_stage\n")
    switch_first = parse_netlist(".subckt pi_stage IN OUT VG VGB VSS\n" + series +
                                 "X1 na__b VSS VSS sky130_fd_pr__res_high_po_2p85 l=1.6\n"
                                 "X2 na__c g2a__d IN__a VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15\n"
                                 ".ends pi_stage\n")
    assert leg_elements(rp_first, "IN") == [3]
    assert leg_elements(switch_first, "IN") == [4]
    assert leg_elements(switch_first, "OUT") == []


def test_unnamed_far_net_has_its_own_group():
    netlist = parse_netlist(SMALL.replace("Cw3", "Cw4 b1__g IN__a 1e-15\nCw3"))
    assert [label for label, _ in wiring_groups(netlist, "IN")] == ["VSS", "b1"]
    assert [label for label, _ in wiring_groups(netlist, "OUT")] == ["VSS"]


# Devices of the drawn stage besides the fingers and segments of the record
GATE_RESISTORS = 3
BODY_RESISTORS = 1
SYMMETRY_SHARE = 0.05


def test_extracted_netlist_parses(extracted_stage):
    """Magic writes each transistor finger and each resistor segment as one
    X line, so their count follows from the committed record: M1 and both
    M2, the Rs array and the two Rp arrays with their dummies, the three gate
    resistors and the body resistor. Every C line of the file must be parsed.

    The two shunt legs are drawn as mirror images, row A above M1 and row B
    below it, so the wiring of na and nb to VSS must agree within
    SYMMETRY_SHARE. On the stage of make build at commit bf2fe1b it was
    7.21 and 7.40 fF."""
    netlist = read_netlist(extracted_stage.netlist)
    record = load_record(RECORD)
    kinds = [element.name[0] for element in netlist.elements]
    fingers = record["switch"]["series_fingers"] + 2 * record["switch"]["shunt_fingers"]
    segments = (record["rs"]["count"] + record["rs"]["dummies"]
                + 2 * (record["rp"]["count"] + record["rp"]["dummies"]))
    capacitor_lines = [line for line in extracted_stage.netlist.read_text().splitlines()
                       if line[:1] in ("C", "c")]

    assert kinds.count("X") == fingers + segments + GATE_RESISTORS + BODY_RESISTORS
    assert kinds.count("C") == len(capacitor_lines) > 0

    na = wiring_sum_ff(netlist, "na", ("VSS",))
    nb = wiring_sum_ff(netlist, "nb", ("VSS",))
    assert na > 0 and nb > 0
    assert abs(na / nb - 1) <= SYMMETRY_SHARE, (na, nb)


@pytest.mark.parametrize("old, new, message", [
    ("Cw1 na VSS 2e-15", "Cw1 na VSS 2x-15", "line 9: element Cw1 has a value that does not parse"),
    ("Cw1 na VSS 2e-15", "Cw1 na VSS", "line 9: element Cw1 needs two nodes and a value"),
    ("Cw1 na VSS 2e-15", "Cw1 na VSS -2e-15", "line 9: element Cw1 has the value -2e-15"),
    ("Cw1 na VSS 2e-15", "Cw1 na VSS 2e-15 3e-15", "needs two nodes and a value"),
    (".ends pi_stage\n", "", "has no .ends"),
    ("IN", "RF", "has no net IN"),
    ("OUT", "RFOUT", "has no net OUT"),
])
def test_garbled_netlist_fails(old, new, message):
    with pytest.raises(DesignError, match=message):
        parse_netlist(SMALL.replace(old, new))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(DesignError, match="netlist not found"):
        read_netlist(tmp_path / "absent.spice")
    assert main([str(tmp_path / "absent.spice"), "--runs", str(tmp_path / "runs")]) == 2


def test_other_cell_fails():
    with pytest.raises(DesignError, match="no .subckt nocell"):
        parse_netlist(SMALL, cell="nocell")


# ------------------------------------------------------------------------------
# Largest part
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("junction, leg, expected", [
    (30.0, 50.0, ("shunt leg", 50.0)),
    (50.0, 30.0, ("M1 junctions", 50.0)),
])
def test_largest_part_in_both_orders(junction, leg, expected):
    node = NodeBreakdown("IN", 150.0, {"VSS": (20.0, 21.0), "g1": (0.5, 6.0)}, (0.0, 55.0),
                         junction, leg, 7.0, 100.0)
    assert largest_part(node) == expected


# ------------------------------------------------------------------------------
# Breakdown
# ------------------------------------------------------------------------------
# The wiring, junction and leg parts leave out the M1 channel, gate edge and
# gate node and the Rs array, which held about a fifth of the whole on the
# stage of make build at commit bf2fe1b. With the whole M1 switch and Rs in
# their place, the parts closed on the whole within 8%.

PARTS_SHARE   = (0.45, 1.0)
CLOSURE_SHARE = 0.10
ROUNDING_FF   = 0.01


@pytest.mark.ngspice
def test_breakdown_of_extracted_stage(tmp_path, extracted_stage):
    netlist = read_netlist(extracted_stage.netlist)
    result = breakdown(netlist, tmp_path / "runs")

    for node, item in result.nodes.items():
        # Loads to ground
        loads = {"wiring to VSS": item.wiring["VSS"][0], "M1 junctions": item.junction_ff,
                 "shunt leg": item.leg_ff, "Rs array": item.rs_ff, "M1 switch": item.switch_ff}
        assert all(value > 0 for value in loads.values()), (node, loads)

        # A capacitor to a node that follows the RF node (na across Rp, g1
        # across the M1 gate) can remove little, or a little less than nothing.
        for label, (removed, summed) in item.wiring.items():
            assert abs(removed) <= summed + ROUNDING_FF, (node, label, removed, summed)
        assert abs(item.coupling[0]) <= ROUNDING_FF, (node, item.coupling)

        share = item.parts_ff() / item.whole_ff
        assert PARTS_SHARE[0] <= share <= PARTS_SHARE[1], (node, share)
        closed = (sum(removed for removed, _ in item.wiring.values()) + item.switch_ff
                  + item.leg_ff + item.rs_ff)
        assert abs(closed / item.whole_ff - 1) <= CLOSURE_SHARE, (node, closed, item.whole_ff)

    # Wiring of the shunt nodes to VSS, the same sum as the netlist's own
    to_ground = {node: wiring_sum_ff(netlist, node, ("VSS",)) for node in ("na", "nb")}
    assert result.to_ground == pytest.approx(to_ground, abs=1e-9)
    assert abs(result.to_ground["na"] / result.to_ground["nb"] - 1) <= SYMMETRY_SHARE
    text = table(result)
    assert "| Whole shunt capacitance |" in text
    assert f"| nb | {to_ground['nb']:.2f} |" in text
