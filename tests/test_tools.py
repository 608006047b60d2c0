"""Every program the checks need is installed: a missing one is a failure
that names it, never a skipped test.  The damaged copy: an empty PATH."""
import pytest

from zadiab import tools


@pytest.mark.parametrize("tool", sorted(tools.REQUIRED))
def test_tool_is_installed(tool):
    assert tool not in tools.missing(), \
        f"{tool} is not on PATH: {tools.REQUIRED[tool]}"


def test_an_empty_path_reports_every_tool(tmp_path):
    assert set(tools.missing(str(tmp_path))) == set(tools.REQUIRED)


# A missing program stops its call site with a message naming it (never a
# bare FileNotFoundError): each kind of tool, called where the project
# calls it, with PATH emptied (the damaged copy of the machine).

@pytest.fixture
def no_path(tmp_path, monkeypatch):
    empty = tmp_path / "empty_path"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    return empty


def _names(exc, name):
    assert isinstance(exc.value, tools.ToolMissing)
    assert name in str(exc.value)


def test_missing_ngspice_is_named(no_path, tmp_path):
    from zadiab.char import bench
    from zadiab.verify import deck
    with pytest.raises(tools.ToolMissing) as e:
        bench.run("* nothing\n.end\n", tmp_path / "run", "s")
    _names(e, "ngspice")
    with pytest.raises(tools.ToolMissing) as e:
        deck.run_session(tmp_path / "verify", "s", [])
    _names(e, "ngspice")


def test_missing_magic_is_named(no_path, tmp_path):
    from zadiab.char import pex
    with pytest.raises(tools.ToolMissing) as e:
        pex.extract(tmp_path / "x.gds", ["x"], tmp_path / "pex")
    _names(e, "magic")


def test_missing_openroad_is_named(no_path, tmp_path):
    from zadiab import rows
    with pytest.raises(tools.ToolMissing) as e:
        rows.place(tmp_path / "x.lef", tmp_path / "x.v", "x", tmp_path / "r")
    _names(e, "openroad")


def test_missing_icarus_is_named(no_path, tmp_path):
    import shutil

    from zadiab.block import logic, netlist
    from zadiab.library import ROOT
    nl = netlist.read(ROOT / "tests" / "cases" / "block" / "good.v")
    with pytest.raises(tools.ToolMissing) as e:
        logic.check(nl, tmp_path / "f1")
    _names(e, "iverilog")
    # iverilog there, vvp not
    real = shutil.which("iverilog", path="/usr/local/bin:/usr/bin:/bin")
    (no_path / "iverilog").symlink_to(real)
    with pytest.raises(tools.ToolMissing) as e:
        logic.check(nl, tmp_path / "f2")
    _names(e, "vvp")


def test_missing_klayout_is_named(no_path, tmp_path):
    from zadiab.block import shuttle
    with pytest.raises(tools.ToolMissing) as e:
        shuttle.klayout(tmp_path / "x.py", {}, None, tmp_path / "x.log")
    _names(e, "klayout")


def test_missing_kit_python_is_named(tmp_path, monkeypatch):
    from zadiab import drc, lvs
    gone = str(tmp_path / "no" / "python")
    monkeypatch.setattr(drc, "KIT_PYTHON", gone)
    monkeypatch.setattr(lvs, "KIT_PYTHON", gone)
    with pytest.raises(tools.ToolMissing) as e:
        drc.run(tmp_path / "x.gds", "x", tmp_path / "drc")
    _names(e, gone)
    _names(e, "ZADIAB_KIT_PYTHON")
    with pytest.raises(tools.ToolMissing) as e:
        lvs.run(tmp_path / "x.gds", tmp_path / "x.cdl", "x", tmp_path / "lvs")
    _names(e, gone)


def test_missing_flow_home_is_named(tmp_path, monkeypatch):
    from zadiab.block import merge
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "no_flow"))
    with pytest.raises(tools.ToolMissing) as e:
        merge.gds("x", tmp_path / "x.def", [], tmp_path, tmp_path / "x.gds")
    _names(e, "FLOW_HOME")
    _names(e, "no_flow")


def test_ngspice_errors_name_the_deck_line(tmp_path):
    # the damaged copy: a deck calling a subcircuit nobody defines, line 3
    from zadiab.char import bench
    deck = "* bad deck\nv1 a 0 1\nxbad a b nosuch\n.tran 1n 10n\n.end\n"
    with pytest.raises(RuntimeError) as e:
        bench.run(deck, tmp_path / "run", "bad")
    msg = str(e.value)
    assert "line no. 3" in msg, msg
    assert "nosuch" in msg, msg


def test_ngspice_errors_are_picked_from_a_log():
    log = ("\nCircuit: * t\n\nError: unknown subckt: xbad a b nosuch\n"
           "    in line no. 4 from file t2.sp\n\nDoing analysis\n")
    assert tools.ngspice_errors(log) == ("Error: unknown subckt: xbad a b "
                                         "nosuch\nin line no. 4 from file "
                                         "t2.sp")
    assert tools.ngspice_errors("Circuit: * t\nDoing analysis\n") == ""
