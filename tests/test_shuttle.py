"""The shuttle die: the session's demonstrator blocks (conftest's
fa_block, rca4_block, cla4_block and sbox_cssal_block: routed and signed
off once; make shuttle adds the 2N-2N2P S-box) in the kit's
seal ring, filled by the kit's scripts, clean in the kit's full DRC deck
with every layer's density inside the limits its report states.  The
full deck's verdict (zadiab.block.shuttle.full_deck) on a small die with
one Metal1 wire a grid step below the minimum width fails on that rule.
The density verdict (density_failures) on the density deck's report of the
committed shuttle (tests/cases/shuttle): every layer inside its limits
passes; one layer moved just past its minimum or its maximum fails there
alone."""
from pathlib import Path

import pytest

from zadiab.block import shuttle

from conftest import CI_DEMONSTRATORS

CASE = Path(__file__).resolve().parent / "cases" / "shuttle" / \
    "density_report.txt"


def _read(d: Path) -> dict:
    # the deck's log, under the name its run gives it (logs are not
    # committed: the case is a .txt)
    (d / "zadiab_shuttle_zadiab_shuttle_density.log").write_text(
        CASE.read_text())
    return shuttle.densities(d)


def _dens():
    import tempfile
    with tempfile.TemporaryDirectory() as d:
        return _read(Path(d))


def test_the_deck_report_is_read_with_its_limits():
    d = _dens()
    assert d["Activ"] == (38.62, "Min = 35.00%,  Max = 55.00%")
    assert d["LBE"] == (0.0, "Max = 20.00%")
    assert shuttle.density_failures(d) == []


#: every limit the deck states: (layer, Min or Max, value %)
LIMITS = [(layer, kind, float(v)) for layer, (_, lim) in
          _dens().items()
          for kind, v in shuttle._LIMIT.findall(lim)]


@pytest.mark.parametrize("layer,kind,limit", LIMITS,
                         ids=[f"{a}-{b}" for a, b, _ in LIMITS])
def test_one_layer_just_past_one_limit_fails_alone(layer, kind, limit):
    d = _dens()
    sign = -1 if kind == "Min" else 1
    d[layer] = (limit - sign * 0.01, d[layer][1])      # just inside
    assert shuttle.density_failures(d) == []
    d[layer] = (limit + sign * 0.01, d[layer][1])      # just past
    assert shuttle.density_failures(d) == [
        (layer, limit + sign * 0.01, f"{kind} = {limit:.2f}%")]


# ------------------------------------------------------------ the die
@pytest.fixture(scope="module")
def die(demonstrators, tmp_path_factory):
    """The die built from the session's blocks and checked by the full
    deck: {"die", "boxes", "fill", "deck"} (deck: full_deck())."""
    out = tmp_path_factory.mktemp("shuttle")
    blocks = {n: d / f"{n}.gds" for n, (d, _) in demonstrators.items()}
    size, boxes = shuttle.build(blocks, out, log=lambda *a: None)
    gds = out / f"{shuttle.TOP}.gds"
    return {"die": size, "boxes": boxes, "fill": shuttle.fill_drawn(gds),
            "deck": shuttle.full_deck(gds, shuttle.TOP, out / "drc")}


def test_the_die_holds_every_demonstrator_in_the_kit_fill(die):
    assert list(die["boxes"]) == list(CI_DEMONSTRATORS)
    w, h = die["die"]
    for x0, y0, x1, y1 in die["boxes"].values():
        assert shuttle.EDGE <= x0 < x1 <= w - shuttle.EDGE, die["boxes"]
        assert shuttle.EDGE <= y0 < y1 <= h - shuttle.EDGE, die["boxes"]
    assert [k for k in shuttle.FILL_LAYERS if die["fill"].get(
        k, (0, 0))[0] == 0] == [], die["fill"]


def test_the_shuttle_die_is_clean_in_the_full_deck(die):
    v = die["deck"]
    assert v["counts"] == {}, dict(v["counts"])
    # the density report read: every filled layer with its limits
    assert [k for k in shuttle.FILL_LAYERS if k not in v["densities"] or
            not v["densities"][k][1]] == [], v["densities"]
    assert v["density_failures"] == [], v["densities"]
    assert v["verdict"] == "clean"


def test_a_metal1_wire_one_step_narrow_fails_the_full_deck(tmp_path):
    """Two Metal1 wires on a small die: one at the minimum width (M1.a),
    one a grid step narrower.  The deck flags the narrow one alone; the
    unfilled die fails its density minima too, and the verdict is not
    clean."""
    import klayout.db as kdb
    from zadiab.rules import rules
    from zadiab.synth.layout import layer_map
    r = rules()
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("zadiab_probe")
    m1 = ly.layer(*layer_map()["Metal1"])
    top.shapes(m1).insert(kdb.DBox(2, 2, 2 + r.m1_w, 12))
    narrow = kdb.DBox(4, 2, 4 + r.m1_w - r.grid, 12)
    top.shapes(m1).insert(narrow)
    top.shapes(ly.layer(*shuttle.PR_BOUNDARY)).insert(kdb.DBox(0, 0, 20, 20))
    gds = tmp_path / "probe.gds"
    ly.write(str(gds))
    v = shuttle.full_deck(gds, "zadiab_probe", tmp_path / "drc")
    assert v["verdict"] == "not clean"
    at = [pt for rule, _, pt in v["items"] if rule == "M1.a"]
    assert len(at) == 1 and narrow.enlarged(r.grid, r.grid).contains(
        kdb.DPoint(*at[0])), v["items"]
    assert "Metal1" in [k for k, _, _ in v["density_failures"]], \
        v["density_failures"]
