# ==============================================================================
# test_guard_ring.py    Closed p+ tap ring check on small layouts
# ==============================================================================

import subprocess
import sys

import klayout.db as db
import pytest

from fleck.checks.guard_ring import main

TAP   = (65, 44)
DIFF  = (65, 20)
PSDM  = (94, 20)
NSDM  = (93, 44)
POLY  = (66, 20)
BODY  = (66, 13)
LICON = (66, 44)
LI1   = (67, 20)
MCON  = (67, 44)
MET1  = (68, 20)
LABEL = (68, 5)

# Ring from (0, 0) to (20, 20) um, 1 um wide, inner edge at 1 and 19 um
OUTER = 20.0
WIDTH = 1.0

OUTSIDE = "{} of {} devices outside every closed p+ tap ring on VSS, first at ({}) um"


# ------------------------------------------------------------------------------
# Layout builder
# ------------------------------------------------------------------------------

class Cell:
    """A cell of a new layout, drawn in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell   = layout.create_cell(name)

    def draw(self, layer, shape):
        self.cell.shapes(self.layout.layer(*layer)).insert(shape)

    def box(self, layer, left, bottom, right, top):
        self.draw(layer, db.DBox(left, bottom, right, top))

    def label(self, name, x, y, layer=LABEL):
        self.draw(layer, db.DText(name, x, y))

    def ring(self, implant=PSDM, gap=False, net="VSS"):
        """Tap ring with licon, li1, mcon and met1 over it and a met1 label."""
        dbu   = self.layout.dbu
        outer = db.Region(db.DBox(0, 0, OUTER, OUTER).to_itype(dbu))
        inner = db.Region(db.DBox(WIDTH, WIDTH, OUTER - WIDTH, OUTER - WIDTH).to_itype(dbu))
        shape = outer - inner
        if gap:
            shape -= db.Region(db.DBox(9.75, -1, 10.25, WIDTH + 1).to_itype(dbu))
        for layer in (TAP, implant, LI1, MET1):
            self.cell.shapes(self.layout.layer(*layer)).insert(shape)

        for x in (2.0, 4.0, 16.0, 18.0):
            self.box(LICON, x, 0.415, x + 0.17, 0.585)
            self.box(MCON, x, 0.415, x + 0.17, 0.585)
        if net:
            self.label(net, 3.0, 0.5)

    def transistor(self, left, bottom, right, top):
        """Gate from poly over diff, the diff reaching 1 um to the left."""
        self.box(POLY, left, bottom - 0.5, right, top + 0.5)
        self.box(DIFF, left - 1, bottom, right, top)

    def resistor(self, left, bottom, right, top):
        self.box(POLY, left, bottom - 1, right, top + 1)
        self.box(BODY, left, bottom, right, top)


def new_cell(name="top"):
    layout = db.Layout()
    layout.dbu = 0.001
    return Cell(layout, name)


def write(cell, path):
    cell.layout.write(str(path))
    return str(path)


def ringed(**ring):
    """Ring with one transistor and one resistor inside it."""
    cell = new_cell()
    cell.ring(**ring)
    cell.transistor(5, 4, 5.5, 6)
    cell.resistor(10, 5, 11, 11)
    return cell


def run(capsys, *argv):
    status = main([str(arg) for arg in argv])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


# ------------------------------------------------------------------------------
# Rings
# ------------------------------------------------------------------------------

def test_closed_ring_passes(tmp_path, capsys):
    path = write(ringed(), tmp_path / "good.gds")
    status, out, _ = run(capsys, path)
    assert status == 0
    assert out == (f"{path}: 1 transistor gates, 1 resistor bodies, 0 capacitors, "
                   "all inside a closed p+ tap ring on VSS\n")


# A 0.5 um cut in the bottom side, and a closed ring of n+ tap
@pytest.mark.parametrize("ring", [{"gap": True}, {"implant": NSDM}], ids=["cut", "n_plus"])
def test_open_or_n_plus_ring_fails(tmp_path, capsys, ring):
    path = write(ringed(**ring), tmp_path / "ring.gds")
    status, out, _ = run(capsys, path)
    assert status == 1
    assert out == f"{path}: no closed p+ tap ring on VSS around its 2 devices\n"


def test_device_outside_fails(tmp_path, capsys):
    cell = ringed()
    cell.transistor(25, 4, 25.5, 6)
    path = write(cell, tmp_path / "outside.gds")
    status, out, _ = run(capsys, path)
    assert status == 1
    assert OUTSIDE.format(1, 3, "25.000, 4.000") in out


@pytest.mark.parametrize("lower_x, upper_x", [(22, 26), (26, 22)])
def test_lowest_outside_device_is_reported(tmp_path, capsys, lower_x, upper_x):
    cell = ringed()
    cell.transistor(upper_x, 10, upper_x + 0.5, 12)
    cell.transistor(lower_x, 3, lower_x + 0.5, 5)
    path = write(cell, tmp_path / "two_outside.gds")
    status, out, _ = run(capsys, path)
    assert status == 1
    assert OUTSIDE.format(2, 4, f"{lower_x:.3f}, 3.000") in out


def test_device_at_inner_edge_passes(tmp_path, capsys):
    cell = ringed()
    cell.transistor(OUTER - WIDTH - 0.5, 8, OUTER - WIDTH, 10)
    path = write(cell, tmp_path / "edge.gds")
    status, out, _ = run(capsys, path)
    assert status == 0
    assert "2 transistor gates" in out


def test_device_across_inner_edge_fails(tmp_path, capsys):
    cell = ringed()
    cell.transistor(OUTER - WIDTH - 0.25, 8, OUTER - WIDTH + 0.25, 10)
    path = write(cell, tmp_path / "across.gds")
    status, out, _ = run(capsys, path)
    assert status == 1
    assert OUTSIDE.format(1, 3, "18.750, 8.000") in out


# ------------------------------------------------------------------------------
# Net
# ------------------------------------------------------------------------------

def test_ring_on_other_net_fails(tmp_path, capsys):
    cell = ringed(net="VDD")
    cell.box(MET1, 30, 0, 32, 2)
    cell.label("VSS", 31, 1)
    path = write(cell, tmp_path / "vdd.gds")
    status, out, _ = run(capsys, path)
    assert status == 1
    assert "no closed p+ tap ring on VSS" in out

    status, out, _ = run(capsys, path, "--net", "VDD")
    assert status == 0
    assert "all inside a closed p+ tap ring on VDD" in out


def test_only_other_label_fails(tmp_path, capsys):
    path = write(ringed(net="VDD"), tmp_path / "vdd_only.gds")
    status, out, _ = run(capsys, path)
    assert status == 1
    assert f"{path}: no VSS label in the top cell" in out


def test_label_in_subcell_only_fails(tmp_path, capsys):
    cell = ringed(net=None)
    pin = Cell(cell.layout, "pin")
    pin.box(MET1, 0, 0, 0.5, 0.5)
    pin.label("VSS", 0.25, 0.25)
    cell.cell.insert(db.DCellInstArray(pin.cell.cell_index(), db.DTrans(2.75, 0.25)))
    path = write(cell, tmp_path / "subcell.gds")
    status, out, _ = run(capsys, path)
    assert status == 1
    assert "no VSS label in the top cell" in out


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [("good", "bad"), ("bad", "good")])
def test_one_failing_file_fails_in_both_orders(tmp_path, capsys, order):
    paths = {"good": write(ringed(), tmp_path / "good.gds"),
             "bad":  write(ringed(gap=True), tmp_path / "bad.gds")}
    status, out, _ = run(capsys, *(paths[name] for name in order))
    lines = out.splitlines()
    assert status == 1
    assert len(lines) == 2
    assert [line.split(":")[0] for line in lines] == [paths[name] for name in order]
    assert "all inside" in lines[order.index("good")]
    assert "no closed p+ tap ring" in lines[order.index("bad")]


def test_no_devices_fails(tmp_path, capsys):
    cell = new_cell()
    cell.ring()
    path = write(cell, tmp_path / "empty_ring.gds")
    status, out, _ = run(capsys, path)
    assert status == 1
    assert out == f"{path}: no devices\n"


def test_missing_file_is_an_error(tmp_path, capsys):
    path = tmp_path / "missing.gds"
    status, out, err = run(capsys, path)
    assert status == 2
    assert out == ""
    assert f"{path}: layout not found" in err


def test_garbled_file_is_an_error(tmp_path, capsys):
    path = tmp_path / "x.gds"
    path.write_bytes(b"this is not a layout\n")
    status, out, err = run(capsys, path)
    assert status == 2
    assert out == ""
    assert f"{path}: not a readable layout" in err


def test_two_top_cells_is_an_error(tmp_path, capsys):
    cell = ringed()
    cell.layout.create_cell("other")
    path = write(cell, tmp_path / "two_tops.gds")
    status, _, err = run(capsys, path)
    assert status == 2
    assert f"{path}: layout has 2 top cells, not one" in err


def test_error_does_not_stop_the_other_files(tmp_path, capsys):
    good = write(ringed(), tmp_path / "good.gds")
    status, out, err = run(capsys, tmp_path / "missing.gds", good)
    assert status == 2
    assert "missing.gds: layout not found" in err
    assert out.startswith(f"{good}: ")


def test_command_line(tmp_path):
    path = write(ringed(gap=True), tmp_path / "cut.gds")
    result = subprocess.run([sys.executable, "-m", "fleck.checks.guard_ring", path],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "no closed p+ tap ring on VSS" in result.stdout
