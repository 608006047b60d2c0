"""The library LEF: committed, current, on our SITE, accepted by OpenROAD,
and true to the GDS (every Metal1..Metal3 shape of a cell is in a pin or an
obstruction, and nothing else is); a Dischg pin moved onto the VSS rail
fails both the LEF check and LVS; a LEF that drops a shape fails the
truth test; probes one grid step past each of these limits fail them (the
SITE one step wider, narrower, taller or shorter among them), and a cell
placed off the site grid fails the placement check.  Every pin but a
supply carries its net's antenna areas as the cell's layout has them
(ANTENNAGATEAREA under ANTENNAMODEL OXIDE1, ANTENNADIFFAREA, on the pin's
layer), and OpenROAD reads the same without a warning; a gate area halved,
one gate short, a grid square off, outside OXIDE1 or on another layer, a
diffusion area missing or where the layout has none, and antenna data on a
supply fail, each alone."""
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


# ---- antenna data: every pin's areas as its cell's layout has them

MAJ3 = "zadiab_cssal_maj3_x1"


@pytest.fixture(scope="module")
def layout_areas(built):
    """cell -> net -> (gate, diffusion) um2, read from each cell's GDS."""
    from zadiab import antenna
    out, cells = built
    return {b.name: antenna.from_gds(out / "gds" / f"{b.name}.gds", b.name)
            for b in cells}


def _antenna_bad(text, areas):
    """(macro, pin, message) of every macro of a LEF text whose antenna
    data do not tell the truth about its layout."""
    macros = lef.parse(text)["macros"]
    return sorted((name, pin, msg) for name, m in macros.items()
                  for pin, msg in lef.antenna_against(m, areas[name]))


def _pin_edited(text, macro, pin, edit):
    """The same LEF with one pin block of one macro passed through
    ``edit`` (text -> text), which must change it."""
    head, body = text.split(f"MACRO {macro}\n", 1)
    body, tail = body.split(f"END {macro}\n", 1)
    block = body.split(f"  PIN {pin}\n", 1)[1].split(f"  END {pin}\n", 1)[0]
    new = edit(block)
    assert new != block
    return head + f"MACRO {macro}\n" + body.replace(block, new, 1) + \
        f"END {macro}\n" + tail


def _gate_area(text, macro, pin, value):
    """One pin's ANTENNAGATEAREA written as ``value``."""
    import re
    return _pin_edited(text, macro, pin, lambda b: re.sub(
        r"ANTENNAGATEAREA \S+", f"ANTENNAGATEAREA {value}", b))


def test_every_pin_has_its_layouts_antenna_areas(built, layout_areas):
    """Every pin of every macro: the GDS's areas of its net, on its layer,
    in the kit's form; inputs gate, outputs gate and diffuse."""
    out, cells = built
    text = (out / "lef" / "zadiab.lef").read_text()
    assert _antenna_bad(text, layout_areas) == []
    assert all(lef.antenna_against_gds(text, out / "gds" / f"{b.name}.gds",
                                       b.name) == [] for b in cells)
    and2 = text.split(f"MACRO {AND2}\n", 1)[1].split(f"END {AND2}\n", 1)[0]
    a = and2.split("  PIN A\n", 1)[1].split("    PORT", 1)[0]
    assert a.endswith("    ANTENNAMODEL OXIDE1 ;\n"
                      "      ANTENNAGATEAREA 0.54 LAYER Metal2 ;\n"), a
    y = and2.split("  PIN Y\n", 1)[1].split("    PORT", 1)[0]
    assert "    ANTENNADIFFAREA 1.204 LAYER Metal2 ;\n" in y, y
    for name, m in lef.parse(text)["macros"].items():
        for pin in lef.SUPPLIES:
            assert pin not in m["antenna"], (name, pin)
        for pin, d in m["dirs"].items():
            ant = m["antenna"].get(pin, {})
            if d == "OUTPUT":
                assert ant["diff"] and ant["gate"]["OXIDE1"], (name, pin)
            elif d == "INPUT" and pin not in ("VPC", "DISCHG", "EVAL",
                                               "CX"):
                assert ant["gate"]["OXIDE1"], (name, pin)


def test_openroad_reads_every_pins_antenna_areas(built, layout_areas,
                                                 tmp_path):
    """OpenROAD reads the kit's tech LEF and ours without a warning, and
    its database holds, for every pin but a supply, the layout's gate area
    (default model, OXIDE1) and diffusion area on the pin's layers."""
    out, cells = built
    res = rows.antenna(out / "lef" / "zadiab.lef", tmp_path)
    assert res["ok"], res["log"][-2000:]
    assert res["warnings"] == [], res["warnings"]
    macros = lef.parse((out / "lef" / "zadiab.lef").read_text())["macros"]
    want = {}
    for b in cells:
        for pin, shapes in macros[b.name]["pins"].items():
            if pin in lef.SUPPLIES:
                continue
            g, d = layout_areas[b.name].get(pin, (0.0, 0.0))
            layers = {lay for lay, _ in shapes}
            got = {k: {lay: g if k == "GATE" else d for lay in layers}
                   for k, v in (("GATE", g), ("DIFF", d)) if v > 0}
            if got:
                want.setdefault(b.name, {})[pin] = got
    assert res["pins"] == want


def test_a_halved_gate_area_fails_alone(built, layout_areas):
    """AND2's A with half its gate area: that pin alone fails."""
    out, _ = built
    text = (out / "lef" / "zadiab.lef").read_text()
    assert _antenna_bad(_gate_area(text, AND2, "A", "0.27"), layout_areas) \
        == [(AND2, "A", "ANTENNAGATEAREA 0.27 LAYER Metal2: the layout has "
             "0.54 um2")]


def test_one_gate_left_out_of_a_pins_sum_fails_alone(built, layout_areas):
    """MAJ3's A gates three fingers (0.81 um2); the sum of two fails."""
    out, _ = built
    text = (out / "lef" / "zadiab.lef").read_text()
    assert layout_areas[MAJ3]["A"][0] == 0.81
    assert _antenna_bad(_gate_area(text, MAJ3, "A", "0.54"), layout_areas) \
        == [(MAJ3, "A", "ANTENNAGATEAREA 0.54 LAYER Metal2: the layout has "
             "0.81 um2")]


@pytest.mark.parametrize("value, fails", [
    ("0.540025", True), ("0.539975", True),
    ("0.54001", False), ("0.53999", False)],
    ids=["square_more", "square_less", "inside_more", "inside_less"])
def test_a_gate_area_a_grid_square_off_fails(built, layout_areas, value,
                                             fails):
    """AND2's A one grid square (0.000025 um2) above or below the layout's
    area fails; less than half a square off passes."""
    out, _ = built
    text = (out / "lef" / "zadiab.lef").read_text()
    bad = _antenna_bad(_gate_area(text, AND2, "A", value), layout_areas)
    assert bad == ([(AND2, "A", f"ANTENNAGATEAREA {value} LAYER Metal2: "
                     "the layout has 0.54 um2")] if fails else []), bad


def test_a_pin_with_diffusion_and_no_antennadiffarea_fails(built,
                                                           layout_areas):
    out, _ = built
    text = (out / "lef" / "zadiab.lef").read_text()
    bad = _pin_edited(text, AND2, "Y", lambda b: b.replace(
        "    ANTENNADIFFAREA 1.204 LAYER Metal2 ;\n", ""))
    assert _antenna_bad(bad, layout_areas) == [
        (AND2, "Y", "no ANTENNADIFFAREA LAYER Metal2: the layout has 1.204 "
         "um2")]


def test_a_diffusion_area_where_the_layout_has_none_fails(built,
                                                          layout_areas):
    out, _ = built
    text = (out / "lef" / "zadiab.lef").read_text()
    bad = _pin_edited(text, AND2, "A", lambda b: b.replace(
        "    ANTENNAMODEL", "    ANTENNADIFFAREA 0.27 LAYER Metal2 ;\n"
        "    ANTENNAMODEL"))
    assert _antenna_bad(bad, layout_areas) == [
        (AND2, "A", "ANTENNADIFFAREA 0.27 LAYER Metal2: the layout has "
         "none")]


@pytest.mark.parametrize("edit, msgs", [
    (lambda b: b.replace("    ANTENNAMODEL OXIDE1 ;\n", ""),
     ["ANTENNAGATEAREA under ANTENNAMODEL None, not OXIDE1",
      "no ANTENNAGATEAREA LAYER Metal2: the layout has 0.54 um2"]),
    (lambda b: b.replace("OXIDE1", "OXIDE2"),
     ["ANTENNAGATEAREA under ANTENNAMODEL OXIDE2, not OXIDE1",
      "no ANTENNAGATEAREA LAYER Metal2: the layout has 0.54 um2"]),
    (lambda b: b.replace("ANTENNAGATEAREA 0.54 LAYER Metal2",
                         "ANTENNAGATEAREA 0.54 LAYER Metal1"),
     ["ANTENNAGATEAREA 0.54 LAYER Metal1: the pin is not on Metal1",
      "no ANTENNAGATEAREA LAYER Metal2: the layout has 0.54 um2"]),
], ids=["no_model", "oxide2", "metal1"])
def test_a_gate_area_outside_the_kits_form_fails(built, layout_areas, edit,
                                                 msgs):
    """AND2's A with its gate area outside ANTENNAMODEL OXIDE1 (none, or
    OXIDE2, for which the kit's tech LEF has no rule) or on a layer the
    pin is not on."""
    out, _ = built
    text = (out / "lef" / "zadiab.lef").read_text()
    bad = _antenna_bad(_pin_edited(text, AND2, "A", edit), layout_areas)
    assert bad == sorted((AND2, "A", m) for m in msgs), bad


def test_antenna_data_on_a_supply_fails(built, layout_areas):
    out, _ = built
    text = (out / "lef" / "zadiab.lef").read_text()
    bad = _pin_edited(text, AND2, "VSS", lambda b: b.replace(
        "    SHAPE ABUTMENT ;\n", "    SHAPE ABUTMENT ;\n"
        "    ANTENNADIFFAREA 1.092 LAYER Metal1 ;\n"))
    assert _antenna_bad(bad, layout_areas) == [
        (AND2, "VSS", "antenna data on a supply")]
