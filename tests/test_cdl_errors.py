"""Damaged copies of a real cell (tests/cases/cdl/<fault>/, one fault each)
and of the device template: each is refused naming its file and line, and
the library build writes nothing for them; a cell whose netlist is gone
loses its views."""
import shutil

import pytest

from zadiab import cdl, library, template
from zadiab.cdl import CDLError
from zadiab.template import TemplateError

CASES = library.ROOT / "tests" / "cases"
CELL = "zadiab_cssal_invbuf_x1.cdl"


def refused(fault, line, start):
    """The copy in cdl/<fault>/ is refused at its line; the message."""
    path = CASES / "cdl" / fault / CELL
    with pytest.raises(CDLError) as e:
        cdl.read(path)
    assert str(e.value).startswith(f"{path}:{line}: {start}"), str(e.value)
    return str(e.value)


def test_stray_parenthesis_is_not_a_net():
    refused("paren", 30, "device MN5: gate net '(EVAL' is not a plain name")


def test_device_line_missing_a_terminal():
    assert "got 5 fields" in refused("terminal", 30, "device MN5: want ")


def test_unknown_model():
    refused("model", 32, "device MN6: unknown model 'sg13_hv_nfet'")


def test_wrong_bulk_names_the_expected_one():
    msg = refused("bulk", 32, "device MN6: bulk must be VSS")
    assert msg.endswith("not VNW") and "{" not in msg


def test_floating_internal_node():
    """YN (a misspelt Y_N) reaches the gates of MP2 and MN1 only."""
    refused("floating", 18, "internal net YN reaches gates only (MP2, MN1)")


def test_net_appearing_once():
    refused("once", 28, "net EE appears once in the subcircuit (source of "
            "MN4)")


def test_pininfo_missing_a_pin():
    assert refused("pininfo", 14, "no *.PININFO direction for CX").endswith(
        "for CX")


def test_template_width_below_the_rule():
    path = CASES / "template" / "devices.toml"
    with pytest.raises(TemplateError) as e:
        template.load(path)
    assert str(e.value).startswith(f"{path}:21: [nmos.roles] latch: finger "
                                   "width 0.2 um is below the rule minimum")


def _netlists(tmp_path, *cells):
    """A netlist folder holding copies of library cells (by path)."""
    for src in cells:
        dst = tmp_path / "netlists" / src.parent.name / src.name
        dst.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(src, dst)
    return tmp_path / "netlists"


def test_library_build_refuses_and_writes_nothing(tmp_path, capsys):
    """A folder with one good and one bad netlist: the build names the bad
    line, exits non-zero and leaves its output folder untouched."""
    good = library.netlist_paths(["zadiab_row_fill_x1"])[0]
    nets = _netlists(tmp_path, good, CASES / "cdl" / "paren" / CELL)
    bad = nets / "paren" / CELL
    out = tmp_path / "out"
    rc = library.main(["--netlists", str(nets), "--out", str(out),
                       "--jobs", "1"])
    assert rc == 1
    assert capsys.readouterr().err.startswith(f"zadiab: error: {bad}:30: ")
    assert not out.exists()


def test_removed_netlist_loses_its_views(tmp_path):
    """Built twice, the second time without FILL x2: its GDS and sized CDL
    are gone, and so is its macro in the LEF and its cell in the library
    GDS; files that are no cell's views stay."""
    import klayout.db as kdb
    fills = library.netlist_paths(["zadiab_row_fill_x1", "zadiab_row_fill_x2"])
    nets = _netlists(tmp_path, *fills)
    out = tmp_path / "out"
    gone = "zadiab_row_fill_x2"
    library.build(out=out, netlists=nets, jobs=1, quiet=True)
    assert (out / "gds" / f"{gone}.gds").exists()
    assert f"MACRO {gone}" in (out / "lef" / "zadiab.lef").read_text()
    keep = [out / "gds" / "other.gds", out / "cdl" / "zadiab_notes.cdl"]
    for p in keep:
        p.write_text("not a view of a cell\n")
    (nets / "row" / f"{gone}.cdl").unlink()
    library.build(out=out, netlists=nets, jobs=1, quiet=True)
    assert not (out / "gds" / f"{gone}.gds").exists()
    assert not (out / "cdl" / f"{gone}.cdl").exists()
    assert (out / "gds" / "zadiab_row_fill_x1.gds").exists()
    assert (out / "cdl" / "zadiab_row_fill_x1.cdl").exists()
    lef = (out / "lef" / "zadiab.lef").read_text()
    assert f"MACRO {gone}" not in lef and "MACRO zadiab_row_fill_x1" in lef
    ly = kdb.Layout()
    ly.read(str(out / "gds" / f"{library.LIB_TOP}.gds"))
    names = {c.name for c in ly.each_cell()}
    assert gone not in names and "zadiab_row_fill_x1" in names
    assert gone not in library.lib_boxes(out)
    assert all(p.exists() for p in keep)


def test_library_build_refuses_a_cell_twice_or_none(tmp_path, capsys):
    """Two netlists of one cell (in two style folders) are refused naming
    the second's .SUBCKT line; an empty folder is refused before anything
    could be removed as stale."""
    src = library.netlist_paths(["zadiab_row_fill_x1"])[0]
    nets = _netlists(tmp_path, src)
    twin = nets / "other" / src.name
    twin.parent.mkdir()
    shutil.copy(src, twin)
    out = tmp_path / "out"
    assert library.main(["--netlists", str(nets), "--out", str(out)]) == 1
    line = next(i for i, ln in enumerate(src.read_text().splitlines(), 1)
                if ln.startswith(".SUBCKT"))
    first, second = sorted([nets / "row" / src.name, twin])
    assert capsys.readouterr().err == (
        f"zadiab: error: {second}:{line}: cell zadiab_row_fill_x1 has a "
        f"netlist already, {first}\n")
    empty = tmp_path / "empty"
    empty.mkdir()
    assert library.main(["--netlists", str(empty), "--out", str(out)]) == 1
    assert "no netlists" in capsys.readouterr().err
    assert not out.exists()
