"""The library LEF: committed, current, on our SITE, accepted by OpenROAD,
and true to the GDS (every Metal1..Metal3 shape of a cell is in a pin or an
obstruction, and nothing else is); a Dischg pin moved onto the VSS rail
fails both the LEF check and LVS; a LEF that drops a shape fails the
truth test; probes one grid step past each of these limits fail them (the
SITE one step wider, narrower, taller or shorter among them), and a cell
placed off the site grid fails the placement check."""
from pathlib import Path

import pytest

from zadiab import lef, lvs, rows
from zadiab.arch import SITE_W, arch
from zadiab.library import ROOT
from zadiab.rules import rules
from zadiab.synth import write_gds
from zadiab.synth.route import R

VIEWS = ROOT / "views" / "zadiab.lef"


def test_views_lef_is_current(built):
    out, _ = built
    assert VIEWS.read_text() == (out / "lef" / "zadiab.lef").read_text(), \
        "views/zadiab.lef is stale: run make views"


def test_lef_follows_our_rules(built):
    out, cells = built
    text = (out / "lef" / "zadiab.lef").read_text()
    assert lef.check(text) == []
    assert set(lef.parse(text)["macros"]) == {b.name for b in cells}


def _pin_rect_moved(text, macro, pin, move, layer=None):
    """The same LEF with the first rectangle of one pin of one macro (on
    ``layer``, or its first layer: a rail's rail) replaced by
    ``move(rect)``, a rectangle."""
    head, body = text.split(f"MACRO {macro}\n", 1)
    body, tail = body.split(f"END {macro}\n", 1)
    block = body.split(f"  PIN {pin}\n", 1)[1].split(f"  END {pin}\n", 1)[0]
    lay, r = next((lay, r) for lay, r in lef.parse(
        f"MACRO {macro}\n{body}END {macro}\n")["macros"][macro]["pins"][pin]
        if layer in (None, lay))
    old = lef._rect(r)
    part = block.split(f"LAYER {lay} ;\n", 1)
    assert old in part[1]
    moved = part[0] + f"LAYER {lay} ;\n" + part[1].replace(
        old, lef._rect(move(r)), 1)
    return head + f"MACRO {macro}\n" + body.replace(block, moved, 1) + \
        f"END {macro}\n" + tail


def _on_vss_rail(r):
    a = arch()
    return R(1, -a.rail_w / 2, 2, a.rail_w / 2)


def _dischg_on_rail_lef(text, macro):
    """The DISCHG rail of one macro redrawn on the VSS rail."""
    return _pin_rect_moved(text, macro, "DISCHG", _on_vss_rail)


def _step(dx=0.0, dy=0.0, dx0=0.0, dy0=0.0):
    """A rectangle moved by (dx, dy), then its low corner by (dx0, dy0)."""
    return lambda r: R(round(r.x0 + dx + dx0, 6), round(r.y0 + dy + dy0, 6),
                       round(r.x1 + dx, 6), round(r.y1 + dy, 6))


def test_dischg_on_vss_rail_fails_lef_check(built):
    out, _ = built
    text = (out / "lef" / "zadiab.lef").read_text()
    bad = _dischg_on_rail_lef(text, "zadiab_cssal_and2_x1")
    msgs = [m for c, m in lef.check(bad) if c == "zadiab_cssal_and2_x1"]
    assert any("DISCHG lies on the VSS rail" in m for m in msgs), msgs
    assert any("DISCHG is not a Metal2 rail" in m for m in msgs), msgs


def test_lef_tells_the_truth_about_every_cell(built):
    out, cells = built
    text = (out / "lef" / "zadiab.lef").read_text()
    bad = {b.name: lef.against_gds(text, out / "gds" / f"{b.name}.gds",
                                   b.name) for b in cells}
    assert not {k: v for k, v in bad.items() if v}


def test_clock_rails_are_abutting_power_pins(built):
    out, _ = built
    text = (out / "lef" / "zadiab.lef").read_text()
    for name in ("zadiab_cssal_xor3_x1", "zadiab_row_fill_x1"):
        body = text.split(f"MACRO {name}\n", 1)[1].split(f"END {name}", 1)[0]
        for pin in ("VPC", "DISCHG", "EVAL", "CX"):
            block = body.split(f"PIN {pin}\n", 1)[1].split(f"END {pin}")[0]
            assert "USE POWER ;" in block and "SHAPE ABUTMENT ;" in block


def test_a_hidden_shape_fails_the_truth_test(built):
    """The same LEF with one Metal2 obstruction of a cell left out."""
    out, _ = built
    text = (out / "lef" / "zadiab.lef").read_text()
    name = "zadiab_cssal_and2_x1"
    head, body = text.split(f"MACRO {name}\n", 1)
    body, tail = body.split(f"END {name}\n", 1)
    obs = body.split("  OBS\n", 1)[1]
    m2 = obs.split("    LAYER Metal2 ;\n", 1)[1]
    first = m2.splitlines()[0]
    assert first.strip().startswith("RECT")
    bad = head + f"MACRO {name}\n" + body.replace(first + "\n", "", 1) + \
        f"END {name}\n" + tail
    msgs = lef.against_gds(bad, out / "gds" / f"{name}.gds", name)
    assert ("Metal2", "metal outside the LEF") in [m[:2] for m in msgs]


def test_a_pin_moved_off_its_shape_fails_the_truth_test(built):
    """The same LEF with input A's pin rectangle of MUX2 moved 1 um up."""
    import re
    out, _ = built
    text = (out / "lef" / "zadiab.lef").read_text()
    name = "zadiab_cssal_mux2_x1"
    head, body = text.split(f"MACRO {name}\n", 1)
    body, tail = body.split(f"END {name}\n", 1)
    pin = body.split("  PIN A\n", 1)[1].split("  END A\n", 1)[0]
    m = re.search(r"RECT ([\d.]+) ([\d.]+) ([\d.]+) ([\d.]+) ;", pin)
    x0, y0, x1, y1 = (float(v) for v in m.groups())
    moved = pin.replace(m.group(0), f"RECT {x0:.3f} {y0 + 1:.3f} "
                        f"{x1:.3f} {y1 + 1:.3f} ;")
    bad = head + f"MACRO {name}\n" + body.replace(pin, moved, 1) + \
        f"END {name}\n" + tail
    msgs = lef.against_gds(bad, out / "gds" / f"{name}.gds", name)
    assert ("PIN A", "not on its net's label") in [m[:2] for m in msgs], msgs


def test_dischg_on_vss_rail_fails_lvs(built, tmp_path):
    import copy
    out, cells = built
    # a copy: the session's cells are shared with every other test
    geo = copy.deepcopy(next(b.geo for b in cells
                             if b.name == "zadiab_cssal_and2_x1"))
    rail = geo.pins["VSS"][1]
    geo.pins["DISCHG"] = ("Metal1", R(rail.x0 + 1, rail.y0, rail.x0 + 2,
                                       rail.y1))
    geo.labels = [(l, t, x, y) for l, t, x, y in geo.labels if t != "DISCHG"]
    geo.labels.append(("Metal1", "DISCHG", rail.x0 + 1.5, 0.0))
    gds = tmp_path / f"{geo.name}.gds"
    write_gds([geo], gds)
    r = lvs.run(gds, out / "cdl" / f"{geo.name}.cdl", geo.name,
                tmp_path / "lvs")
    assert not r.match, r.summary


def test_openroad_places_cells_on_our_site(built, tmp_path):
    out, _ = built
    res = rows.place(out / "lef" / "zadiab.lef",
                     ROOT / "tests" / "data" / "chain.v", "chain", tmp_path)
    assert res["ok"], res["log"][-2000:]
    assert len(res["insts"]) == 4
    assert rows.off_site(res["insts"]) == []


def test_a_cell_off_the_site_grid_fails_the_placement_check():
    """Of four instances on the site grid, one moved half a site, or one
    grid step, in x, or one grid step in y, fails alone."""
    h = arch().height
    insts = {f"u{k}": (k * 3 * SITE_W, (k % 2) * h, "R0") for k in range(4)}
    assert rows.off_site(insts) == []
    for dx, dy in ((SITE_W / 2, 0), (GRID, 0), (0, GRID)):
        x, y, o = insts["u2"]
        assert rows.off_site(dict(insts, u2=(round(x + dx, 6),
                                             round(y + dy, 6), o))) == \
            ["u2"], (dx, dy)


# ---- probes one grid step past each limit, one pin or rail at a time

AND2 = "zadiab_cssal_and2_x1"
GRID = rules().grid


@pytest.mark.parametrize("pin", ["VPC", "EVAL", "CX", "VNW"])
def test_one_rail_on_the_vss_rail_fails_lef_check(built, pin):
    """One power clock (or VNW) alone drawn on the VSS rail."""
    out, _ = built
    text = (out / "lef" / "zadiab.lef").read_text()
    msgs = sorted(m for c, m in lef.check(_pin_rect_moved(
        text, AND2, pin, _on_vss_rail)) if c == AND2)
    if pin == "VNW":
        assert msgs == ["VNW is not on its rail"], msgs
    else:
        assert msgs == sorted([f"pin {pin} lies on the VSS rail",
                               f"{pin} is not a Metal2 rail on its tracks "
                               "from edge to edge"]), msgs


@pytest.mark.parametrize("pin", ["VSS", "VNW", "VPC", "DISCHG", "EVAL",
                                 "CX"])
def test_one_rail_one_step_off_its_track_fails_lef_check(built, pin):
    """One rail alone moved up by one grid step; the others and the other
    macros pass."""
    out, _ = built
    text = (out / "lef" / "zadiab.lef").read_text()
    bad = lef.check(_pin_rect_moved(text, AND2, pin, _step(dy=GRID)))
    if pin in ("VSS", "VNW"):
        assert bad == [(AND2, f"{pin} is not on its rail")], bad
    else:
        assert bad == [(AND2, f"{pin} is not a Metal2 rail on its tracks "
                        "from edge to edge")], bad


@pytest.mark.parametrize("macro, pin, layer, move", [
    (AND2, "VSS", "Metal1", _step(dy0=-GRID)),
    ("zadiab_row_feedthrough_x1", "VSS", "Metal3", _step(dx0=-GRID)),
], ids=["Metal1", "Metal3"])
def test_a_pin_one_step_past_its_metal_fails_the_truth_test(
        built, macro, pin, layer, move):
    """One pin rectangle grown by one grid step past its metal (the VSS
    rail below the row edge on Metal1, a feedthrough's VSS bar along its
    track on Metal3): exactly that sliver is a LEF shape without metal."""
    out, _ = built
    text = (out / "lef" / "zadiab.lef").read_text()
    bad = _pin_rect_moved(text, macro, pin, move, layer)
    r = next(r for lay, r in lef.parse(text)["macros"][macro]["pins"][pin]
             if lay == layer)
    w = (r.x1 - r.x0) if layer == "Metal1" else (r.y1 - r.y0)
    msgs = lef.against_gds(bad, out / "gds" / f"{macro}.gds", macro)
    assert msgs == [(layer, "LEF shape without metal",
                     round(w * GRID, 4))], msgs


def test_a_pin_moved_one_step_fails_the_truth_test(built):
    """Input A's pin rectangle of MUX2 moved up by one grid step."""
    out, _ = built
    text = (out / "lef" / "zadiab.lef").read_text()
    name = "zadiab_cssal_mux2_x1"
    bad = _pin_rect_moved(text, name, "A", _step(dy=GRID))
    msgs = lef.against_gds(bad, out / "gds" / f"{name}.gds", name)
    r = lef.parse(text)["macros"][name]["pins"]["A"][0][1]
    sliver = round((r.x1 - r.x0) * GRID, 4)
    assert sorted(msgs) == [("Metal2", "LEF shape without metal", sliver),
                            ("Metal2", "metal outside the LEF", sliver)], msgs


@pytest.mark.parametrize("dw, dh", [(GRID, 0), (-GRID, 0), (0, GRID),
                                    (0, -GRID)],
                         ids=["wide", "narrow", "tall", "short"])
def test_a_site_one_step_off_its_size_fails_lef_check(built, dw, dh):
    """The SITE one grid step wider, narrower, taller or shorter than the
    architecture's, every macro left as it is: the SITE alone fails."""
    out, _ = built
    text = (out / "lef" / "zadiab.lef").read_text()
    a = arch()
    site = lef.site()
    assert text.count(site) == 1
    wrong = site.replace(f"SIZE {lef._f(a.site_w)} BY {lef._f(a.height)}",
                         f"SIZE {lef._f(a.site_w + dw)} BY "
                         f"{lef._f(a.height + dh)}")
    assert wrong != site
    bad = lef.check(text.replace(site, wrong))
    assert bad == [("SITE", f"{lef.SITE_NAME} missing or not {a.site_w} x "
                    f"{a.height}")], bad
    # and a LEF without the SITE
    assert ("SITE", f"{lef.SITE_NAME} missing or not {a.site_w} x "
            f"{a.height}") in lef.check(text.replace(site, ""))
