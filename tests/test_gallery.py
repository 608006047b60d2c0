"""Abutment: every cell beside and above other cells (row cells beside
every cell, rows flipped and shifted by one and several sites, the
feedthrough over its copies at every shift), clean in the kit's DRC as one
block; a feedthrough with its vias on the row edge fails there."""
from collections import Counter

import pytest

from zadiab import drc, gallery
from zadiab.synth import write_gds

import damage

FT = "zadiab_row_feedthrough_x1"


def _check_coverage(rows, widths):
    """Every row cell beside every cell, on both sides; rows over copies
    of themselves shifted by 1 and STAGGER sites, across both rails; the
    vernier cells over copies at every shift."""
    cov = gallery.coverage(rows, widths)
    names = sorted(widths)
    missing = [(a, b) for r in names if gallery.is_row_cell(r)
               for c in names for a, b in ((r, c), (c, r))
               if (a, b) not in cov["beside"]]
    assert missing == []
    rails = ("VSS", "VNW")
    assert {(r, s) for r in rails for s in (1, gallery.STAGGER)} <= \
        cov["shifted"]
    for n in gallery.VERNIER:
        w = widths[n]
        assert {(n, r, s) for r in rails for s in range(1 - w, w)} <= \
            cov["stacked"]


def test_plan_shows_every_row_cell_beside_every_cell():
    widths = {"zadiab_cssal_and2_x1": 40, "zadiab_ecrl_invbuf_x1": 7,
              "zadiab_row_fill_x1": 1, "zadiab_row_tie_x1": 18, FT: 26}
    rows = gallery.plan(widths, {"zadiab_row_fill_x1", FT})
    assert [r.flip for r in rows] == [i % 2 == 1 for i in range(len(rows))]
    _check_coverage(rows, widths)
    # an asymmetric row cell gets each neighbour plain and mirrored
    tie = next(r for r in rows if r.section == "neighbours" and
               r.cells[0][0] == "zadiab_row_tie_x1")
    assert ("zadiab_ecrl_invbuf_x1", True) in tie.cells
    fill = next(r for r in rows if r.section == "neighbours" and
                r.cells[0][0] == "zadiab_row_fill_x1")
    assert not any(m for _, m in fill.cells)


def test_a_plan_short_of_a_row_fails_the_coverage_check():
    """The same plan without the tie's neighbour row, without its
    one-site shifted rows, or without the vernier."""
    widths = {"zadiab_cssal_and2_x1": 40, "zadiab_row_fill_x1": 1,
              "zadiab_row_tie_x1": 18, FT: 26}
    rows = gallery.plan(widths, {"zadiab_row_fill_x1", FT})
    cuts = [lambda r: r.section == "neighbours" and
            r.cells[0][0] == "zadiab_row_tie_x1",
            lambda r: r.section == "orders" and r.shift == 1,
            lambda r: r.section == "vernier"]
    for cut in cuts:
        short = [r for r in rows if not cut(r)]
        for i, r in enumerate(short):
            r.flip = i % 2 == 1
        with pytest.raises(AssertionError):
            _check_coverage(short, widths)


def test_gallery_rows_are_drc_clean(built, tmp_path):
    out, cells = built
    gds = {b.name: out / "gds" / f"{b.name}.gds" for b in cells}
    st = gallery.build(gds, tmp_path / "gallery.gds")
    _check_coverage(st["plan"], st["widths"])
    # the cells without devices are their own mirror images, the rest not
    assert {n for n in gds if n.startswith(("zadiab_row_fill",
                                            "zadiab_row_endcap", FT))} \
        <= st["symmetric"]
    items = drc.run(tmp_path / "gallery.gds", gallery.GALLERY_TOP,
                    tmp_path / "drc")
    assert items == [], items[:10]


def test_feedthrough_with_vias_on_the_row_edge_fails_when_staggered(
        built, tmp_path):
    """The feedthrough as it was (Via1, Via2 and Metal3 centred on the row
    edge): clean alone, it fails in the gallery of itself and the one-site
    fill, where copies in abutting rows shifted by whole sites overlap
    their cuts in part (cut size and space: Vn.a, Vn.b)."""
    out, cells = built
    geo = next(b.geo for b in cells if b.name == FT)
    write_gds([damage.feed_on_rails(geo)], tmp_path / "ft.gds")
    assert drc.run(tmp_path / "ft.gds", FT, tmp_path / "drc_cell") == []
    fill = "zadiab_row_fill_x1"
    gallery.build({FT: tmp_path / "ft.gds",
                   fill: out / "gds" / f"{fill}.gds"},
                  tmp_path / "gallery.gds")
    items = drc.run(tmp_path / "gallery.gds", gallery.GALLERY_TOP,
                    tmp_path / "drc")
    rules = Counter(rule for rule, _, _ in items)
    assert {"V1.a", "V1.b", "V2.a", "V2.b"} <= set(rules), rules


def test_orders_cover_every_cell():
    names = ["a", "b", "c", "d", "e"]
    for o in gallery.orders(names):
        assert sorted(o) == names
    assert gallery.orders(names)[2] == ["a", "e", "b", "d", "c"]
