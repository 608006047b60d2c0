"""Antenna areas read from the layout (zadiab.antenna), by net, agree with
the sized CDL to the grid for every pin of every cell: the gate area with
W x L x m of the fingers the pin's net gates, the diffusion area with the
as/ad of the fingers whose source or drain is on it.  A layout with one
gate cut off its net fails the cross-check there alone, and so does a CDL
with one finger a grid step wider or one drain a grid square larger."""
from pathlib import Path

import pytest

from zadiab import antenna
from zadiab.rules import rules

AND2 = "zadiab_cssal_and2_x1"
GRID = rules().grid


def _cross_check(out, b, gds=None, cdl=None):
    la = antenna.from_gds(gds or out / "gds" / f"{b.name}.gds", b.name)
    ca = antenna.from_cdl(cdl or out / "cdl" / f"{b.name}.cdl")
    return antenna.against_cdl(la, ca, b.cell.ports)


def test_layout_areas_agree_with_the_sized_cdl_for_every_cell(built):
    out, cells = built
    bad = {b.name: _cross_check(out, b) for b in cells}
    assert not {k: v for k, v in bad.items() if v}, bad
    # not vacuous: every input of a logic cell gates, every output of
    # one gates and diffuses, and every pin's net is found by its label
    for b in cells:
        la = antenna.from_gds(out / "gds" / f"{b.name}.gds", b.name)
        assert set(b.cell.ports) <= set(la), b.name
        if not b.cell.devices:
            assert all(v == (0.0, 0.0) for v in la.values()), b.name
            continue
        for p, d in b.cell.pininfo.items():
            if d == "O":
                assert la[p][0] > 0 and la[p][1] > 0, (b.name, p)
            elif p in ("A", "A_N", "B", "B_N", "C", "C_N", "S", "S_N"):
                assert la[p][0] > 0, (b.name, p)


def test_and2_areas_are_its_fingers(built):
    """AND2 x1 as drawn: A gates two 0.6 x 0.45 fingers, B one, DISCHG
    eight (two fingers of MP1 1.0 wide, two pull-downs 0.6 wide, four
    0.3 wide); Y's diffusion is its fingers' drains and sources."""
    out, _ = built
    la = antenna.from_gds(out / "gds" / f"{AND2}.gds", AND2)
    assert la["A"] == (0.54, 0.0)
    assert la["B"] == (0.27, 0.0)
    assert la["DISCHG"] == (round(2 * 0.45 + 2 * 0.27 + 4 * 0.135, 6), 0.0)
    assert la["Y"] == (0.72, 1.204)


def _cut_one_gate(src: Path, cell: str, net: str, dst: Path) -> float:
    """A copy of a cell's GDS with the contacts of one GatPoly piece of
    ``net`` removed: its gates are cut off the net.  Returns their area."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(src))
    l2n, circ, reg = antenna.extract(ly, cell)
    n = circ.net_by_name(net)
    polys = l2n.shapes_of_net(n, reg["GatPoly"], True).merged()
    poly = kdb.Region(next(polys.each()))
    cut = l2n.shapes_of_net(n, reg["Cont"], True).interacting(poly)
    gone = (poly & reg["gate"]).area() * ly.dbu ** 2
    assert not cut.is_empty() and gone > 0
    top = ly.cell(cell)
    shapes = top.shapes(ly.find_layer(6, 0))
    doomed = [s for s in shapes.each()
              if not cut.interacting(kdb.Region(s.polygon)).is_empty()]
    for s in doomed:
        shapes.erase(s)
    ly.write(str(dst))
    return round(gone, 6)


def test_a_gate_cut_off_its_net_fails_the_cdl_cross_check(built, tmp_path):
    """AND2 with the contacts of one of A's gate polys removed: the layout
    has that much less gate on A, and the cross-check fails on A alone."""
    out, cells = built
    b = next(b for b in cells if b.name == AND2)
    gds = tmp_path / f"{AND2}.gds"
    gone = _cut_one_gate(out / "gds" / f"{AND2}.gds", AND2, "A", gds)
    assert _cross_check(out, b, gds=gds) == [
        ("A", "gate", round(0.54 - gone, 6), 0.54)]


def _cdl_edited(out, name, tmp_path, finger, key, step):
    """The sized CDL with one finger's ``key`` (w in um, as/ad in um2)
    larger by ``step``."""
    src = (out / "cdl" / f"{name}.cdl").read_text()
    unit = {"w": "u", "as": "p", "ad": "p"}[key]
    lines = []
    for ln in src.splitlines():
        tok = ln.split()
        if tok and tok[0] == finger:
            i = next(i for i, t in enumerate(tok) if t.startswith(key + "="))
            v = float(tok[i].split("=")[1].rstrip(unit))
            tok[i] = f"{key}={v + step:.7f}{unit}"
            ln = " ".join(tok)
        lines.append(ln)
    dst = tmp_path / f"{name}.cdl"
    dst.write_text("\n".join(lines) + "\n")
    return dst


@pytest.mark.parametrize("finger, key, step, pin, what, cdl_value", [
    ("MN10", "w", GRID, "A", "gate", round(0.54 + GRID * 0.45, 6)),
    ("MN10", "w", -GRID, "A", "gate", round(0.54 - GRID * 0.45, 6)),
    ("MN6", "ad", GRID ** 2, "Y", "diffusion", round(1.204 + GRID ** 2, 6)),
    ("MN6", "ad", -GRID ** 2, "Y", "diffusion", round(1.204 - GRID ** 2, 6)),
], ids=["w+", "w-", "ad+", "ad-"])
def test_one_finger_one_step_off_in_the_cdl_fails_alone(
        built, tmp_path, finger, key, step, pin, what, cdl_value):
    """One finger of AND2's CDL a grid step wider or narrower (gate term),
    or its drain a grid square larger or smaller (diffusion term): the
    cross-check fails on that pin and term alone."""
    out, cells = built
    b = next(b for b in cells if b.name == AND2)
    cdl = _cdl_edited(out, AND2, tmp_path, finger, key, step)
    lay = 0.54 if what == "gate" else 1.204
    assert _cross_check(out, b, cdl=cdl) == [(pin, what, lay, cdl_value)]


def test_a_difference_under_half_a_grid_square_passes():
    tol = antenna.tolerance()
    assert antenna.against_cdl({"A": (0.54, 0.0)},
                               {"A": (0.54 + 0.9 * tol, 0.0)}, ["A"]) == []
    assert antenna.against_cdl({"A": (0.54, 0.0)},
                               {"A": (0.54 + 1.1 * tol, 0.0)}, ["A"]) != []


def test_a_device_line_without_w_is_refused_with_its_line(tmp_path):
    p = tmp_path / "bad.cdl"
    p.write_text(".SUBCKT bad A Y VSS\n"
                 "MN1 Y A VSS VSS sg13_hv_nmos l=0.45u as=0.1p ad=0.1p\n"
                 ".ENDS\n")
    with pytest.raises(ValueError, match=r"bad\.cdl:2: MN1 has no w="):
        antenna.from_cdl(p)
