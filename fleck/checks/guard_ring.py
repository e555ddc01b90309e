# ==============================================================================
# guard_ring.py    Closed p+ tap ring on VSS around every device
# ==============================================================================

import argparse
import sys
from pathlib import Path

import klayout.db as db

from fleck.errors import DesignError, FleckError

NET = "VSS"

# sky130 layers as (number, datatype)
DIFF  = (65, 20)
TAP   = (65, 44)
PSDM  = (94, 20)
POLY  = (66, 20)
BODY  = (66, 13)
RPM   = (86, 20)
URPM  = (79, 20)
CAPM  = (89, 44)
CAP2M = (97, 44)

# Contact and metal stack from licon to met5, each layer joined to the next
STACK = ((66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20),
         (69, 44), (70, 20), (70, 44), (71, 20), (71, 44), (72, 20))

LABEL_NUMBERS  = (67, 68, 69, 70, 71, 72)
LABEL_PURPOSES = (5, 16)
DRAWING        = 20


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"{path}: layout not found")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise DesignError(f"{path}: not a readable layout ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise DesignError(f"{path}: layout has {len(tops)} top cells, not one")
    return layout, tops[0]


def flat_region(layout, top, layer):
    """Shapes of a layer in the top cell and every cell below it."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def labels(layout, top, net):
    """Positions of the net's texts in the top cell, by label layer number."""
    found = []
    for number in LABEL_NUMBERS:
        for purpose in LABEL_PURPOSES:
            index = layout.find_layer(number, purpose)
            if index is None:
                continue
            for shape in top.shapes(index).each(db.Shapes.STexts):
                text = shape.text
                if text.string == net:
                    found.append((number, db.Point(text.x, text.y)))
    return found


# ------------------------------------------------------------------------------
# Connectivity
# ------------------------------------------------------------------------------

def extract(layout, top):
    """Flat extraction of the p+ tap and the metal stack, without poly or diff."""
    l2n = db.LayoutToNetlist(top.name, layout.dbu)
    ptap = flat_region(layout, top, TAP) & flat_region(layout, top, PSDM)
    l2n.register(ptap, "ptap")
    stack = {}
    for layer in STACK:
        stack[layer] = flat_region(layout, top, layer)
        l2n.register(stack[layer], f"l{layer[0]}_{layer[1]}")

    layers = [ptap, *stack.values()]
    for layer in layers:
        l2n.connect(layer)
    for lower, upper in zip(layers, layers[1:]):
        l2n.connect(lower, upper)
    l2n.extract_netlist()
    return l2n, ptap, stack


def net_ids(l2n, stack, found):
    """Nets under the labels, probed on the drawing layer of each label."""
    nets = set()
    for number, point in found:
        net = l2n.probe_net(stack[(number, DRAWING)], point)
        if net is not None:
            nets.add(net.cluster_id)
    return nets


def enclosed_area(l2n, ptap, nets):
    """Holes of every merged p+ tap polygon with a hole on one of the nets."""
    rings = 0
    area = db.Region()
    for polygon in ptap.merged().each():
        if polygon.holes() == 0:
            continue
        trapezoid = polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids)[0]
        corners = list(trapezoid.each_point())
        inner = db.Point(sum(p.x for p in corners) // len(corners),
                         sum(p.y for p in corners) // len(corners))
        net = l2n.probe_net(ptap, inner)
        if net is None or net.cluster_id not in nets:
            continue
        rings += 1
        area += db.Region(db.Polygon(list(polygon.each_point_hull()))) - db.Region(polygon)
    return rings, area.merged()


# ------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------

def devices(layout, top):
    """Merged gates, resistor bodies and capacitors, by kind."""
    def layer(name):
        return flat_region(layout, top, name)

    poly = layer(POLY)
    return {"transistor gates": (poly & layer(DIFF)).merged(),
            "resistor bodies":  (layer(BODY) | (poly & (layer(RPM) | layer(URPM)))).merged(),
            "capacitors":       (layer(CAPM) | layer(CAP2M)).merged()}


def check(path, net=NET):
    """One line on the rings of a layout, and whether it passes."""
    layout, top = read_layout(path)
    found = labels(layout, top, net)
    if not found:
        return False, f"{path}: no {net} label in the top cell"

    kinds = devices(layout, top)
    total = sum(region.count() for region in kinds.values())
    if total == 0:
        return False, f"{path}: no devices"

    l2n, ptap, stack = extract(layout, top)
    rings, area = enclosed_area(l2n, ptap, net_ids(l2n, stack, found))
    if rings == 0:
        return False, f"{path}: no closed p+ tap ring on {net} around its {total} devices"

    outside = [polygon.bbox() for region in kinds.values()
               for polygon in region.not_inside(area).each()]
    if outside:
        first = min(outside, key=lambda box: (box.bottom, box.left))
        return False, (f"{path}: {len(outside)} of {total} devices outside every closed p+ tap "
                       f"ring on {net}, first at ({first.left * layout.dbu:.3f}, "
                       f"{first.bottom * layout.dbu:.3f}) um")
    counts = ", ".join(f"{region.count()} {kind}" for kind, region in kinds.items())
    return True, f"{path}: {counts}, all inside a closed p+ tap ring on {net}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="fleck.checks.guard_ring",
                                     description="Closed p+ tap ring on VSS around every device")
    parser.add_argument("gds", nargs="+", help="layout to check")
    parser.add_argument("--net", default=NET)
    args = parser.parse_args(argv)

    status = 0
    for path in args.gds:
        try:
            passed, line = check(path, args.net)
        except FleckError as error:
            print(f"fleck.checks.guard_ring: error: {error}", file=sys.stderr)
            status = 2
            continue
        print(line)
        if not passed:
            status = max(status, 1)
    return status


if __name__ == "__main__":
    sys.exit(main())
