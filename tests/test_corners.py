# ==============================================================================
# test_corners.py    Locked corners, model sections and kept sessions
# ==============================================================================

import pytest

from fleck.errors import DesignError, KitError, SimulationError
from fleck.spice.corners import Corner, corner_by_name, header, locked_corners, model_lines
from fleck.spice.session import CornerSessions, Session

DIVIDER = """* divider
.param top=1k
V1 in 0 1
R1 in out {top}
R2 out 0 3k
.end
"""


# ------------------------------------------------------------------------------
# Locked corners
# ------------------------------------------------------------------------------

def test_locked_corners_start_typical():
    corners = locked_corners()
    assert [c.name for c in corners][:1] == ["tt_27c"]
    assert len(corners) == 9
    assert corner_by_name(corners, "ss_85c") == Corner("ss_85c", "ss", 1.8, 85.0, "high", "high")


def test_missing_limits_fail(tmp_path):
    with pytest.raises(DesignError, match="not found"):
        locked_corners(tmp_path / "absent.toml")


def test_garbled_limits_fail(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text("[[corner]\nname = 1\n")
    with pytest.raises(DesignError, match="TOML"):
        locked_corners(path)


@pytest.mark.parametrize("entry, message", [
    ('name = "a"\nprocess = "tt"\nvdd = 1.8', "temp"),
    ('name = "a"\nprocess = "xx"\nvdd = 1.8\ntemp = 27', "process"),
    ('name = "a"\nprocess = "ss"\nvdd = 1.8\ntemp = 27\nres = "high"', "only one"),
    ('name = "a"\nprocess = "tt"\nvdd = 0.0\ntemp = 27', "vdd"),
])
def test_bad_corner_fails(tmp_path, entry, message):
    path = tmp_path / "limits.toml"
    path.write_text(f"[[corner]]\n{entry}\n")
    with pytest.raises(DesignError, match=message):
        locked_corners(path)


def test_repeated_corner_fails(tmp_path):
    path = tmp_path / "limits.toml"
    entry = '[[corner]]\nname = "a"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n'
    path.write_text(entry + entry)
    with pytest.raises(DesignError, match="repeat"):
        locked_corners(path)


def test_unknown_corner_name_fails():
    with pytest.raises(DesignError, match="no corner named ss_125c"):
        corner_by_name(locked_corners(), "ss_125c")


# ------------------------------------------------------------------------------
# Model sections
# ------------------------------------------------------------------------------

def test_passive_files_are_swapped_with_the_transistor_section():
    slow = "\n".join(model_lines("sky130A", Corner("ss_85c", "ss", 1.8, 85.0, "high", "high")))
    assert "parameters_fet_ss.spice" in slow
    assert "parameters_res_high.spice" in slow and "parameters_cap_high.spice" in slow
    assert "res_high__cap_high.spice" in slow
    assert "res_nom" not in slow and "res_typical" not in slow


def test_typical_passives_are_kept():
    typical = "\n".join(model_lines("sky130A", Corner("ff_27c", "ff", 1.8, 27.0)))
    assert "parameters_fet_ff.spice" in typical and "parameters_res_nom.spice" in typical


def test_header_sets_temperature_and_vdd():
    text = header("sky130A", Corner("tt_m40c", "tt", 1.62, -40.0))
    assert ".temp -40\n" in text and ".param vdd=1.62\n" in text


def test_kit_not_on_machine_fails():
    with pytest.raises(KitError, match="nokit"):
        model_lines("nokit", Corner("tt_27c", "tt", 1.8, 27.0))


def test_missing_section_fails():
    with pytest.raises(KitError, match="xx"):
        model_lines("sky130A", Corner("xx_27c", "xx", 1.8, 27.0))


# ------------------------------------------------------------------------------
# Kept sessions
# ------------------------------------------------------------------------------

def _vout(top):
    return [f"alterparam top={top}", "reset", "op", "let vout = v(out)", 'echo "vout = $&vout"']


def test_session_keeps_its_deck_across_parameters(tmp_path):
    loads = Session.loads
    with Session(DIVIDER, tmp_path) as session:
        assert session.command(_vout("1k"), expect=["vout"])["vout"] == pytest.approx(0.75)
        assert session.command(_vout("3k"), expect=["vout"])["vout"] == pytest.approx(0.5)
    assert Session.loads == loads + 1
    assert "num_threads=1" in (tmp_path / ".spiceinit").read_text()


def test_session_error_line_fails_and_names_the_log(tmp_path):
    with Session(DIVIDER, tmp_path) as session:
        with pytest.raises(SimulationError, match="deck.log"):
            session.command(["let bad = v(nowhere)", 'echo "bad = $&bad"'], expect=["bad"])


def test_session_missing_figure_fails(tmp_path):
    with Session(DIVIDER, tmp_path) as session:
        with pytest.raises(SimulationError, match="vmid"):
            session.command(_vout("1k"), expect=["vout", "vmid"])


def test_session_garbled_figure_fails(tmp_path):
    with Session(DIVIDER, tmp_path) as session:
        with pytest.raises(SimulationError, match="does not parse"):
            session.command(['echo "gain = high"'])


def test_session_without_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError, match="not on PATH"):
        Session(DIVIDER, tmp_path / "run")


def test_garbled_deck_fails_at_start(tmp_path):
    with pytest.raises(SimulationError):
        Session(DIVIDER.replace("R2 out 0 3k", "R2 out 0"), tmp_path, expect=["never"])


def test_corner_sessions_run_each_in_its_own_folder(tmp_path):
    decks = {"a": DIVIDER, "b": DIVIDER.replace("3k", "1k")}
    with CornerSessions(decks, tmp_path) as sessions:
        figures = sessions.command(_vout("1k"), expect=["vout"])
    assert figures["a"]["vout"] == pytest.approx(0.75)
    assert figures["b"]["vout"] == pytest.approx(0.5)
    assert (tmp_path / "a" / "deck.log").is_file() and (tmp_path / "b" / "deck.log").is_file()


def test_one_failed_corner_fails_all(tmp_path):
    decks = {"a": DIVIDER, "b": DIVIDER}
    with CornerSessions(decks, tmp_path) as sessions:
        with pytest.raises(SimulationError):
            sessions.command({"a": _vout("1k"), "b": ["let bad = v(nowhere)"]}, expect=["vout"])
