"""The abutment gallery: every cell beside and above other cells, in every
orientation rows of our SITE allow, checked by the kit's DRC as one block.

Rows alternate R0 / MX from the bottom (each row flipped about the rail it
shares with the row below), as in a block; a cell may be mirrored (MY, the
SITE's ``SYMMETRY Y``).  Cells abut on the site grid with no gap.  The rows,
bottom up:

  orders      every cell once, in three orders (as listed, reversed,
              interleaved from both ends), every other cell mirrored; each
              order in three abutting rows, shifted against the row below
              by 1 and by STAGGER sites.  The orders start on alternate
              row flips, so that both kinds of shared rail (VNW: an R0 row
              under an MX row; VSS: MX under R0) see a one-site and a
              several-site shift: every cell over a shifted copy of itself
              and over its neighbours, in R0 and MX rows.
  neighbours  for every row cell R (style ``row``: fill, end-cap,
              feedthrough, tie, the row buffers) one row R C R C ... R with
              every cell C of the library between two R's: each cell is
              R's left and right neighbour.  Where R is not its own mirror
              image, each C comes plain and mirrored (R|C, C|R, R|C', C'|R
              are then every case: a pair mirrored as a whole is the same
              layout).  One row each: the row flipped is its mirror image,
              the same to the DRC, and the rows alternate R0 / MX.
  vernier     the feedthrough (the cell the block flow steps down a column,
              as a tap cell would be) in three rows, the middle one with a
              one-site fill after each copy: one row slips a site per copy
              against the next, so copies in abutting rows meet at every
              shift from 0 to the cell's width, across VNW and VSS.
"""
from __future__ import annotations

import sys
from dataclasses import dataclass, field
from pathlib import Path

GALLERY_TOP = "zadiab_gallery"
#: The several-site shift of abutting rows (besides the one-site shift).
STAGGER = 5
#: Where the three rows of an order start (sites): shifted by 1 and STAGGER.
SHIFTS = (0, 1, 1 + STAGGER)
#: The cells stepped at every shift against their own copies (vernier).
VERNIER = ("zadiab_row_feedthrough_x1",)
#: The one-site cell that makes a vernier row slip.
SLIP = "zadiab_row_fill_x1"


@dataclass
class Row:
    section: str
    cells: list                 # [(name, mirrored)], left to right
    shift: int = 0              # sites from the gallery's left edge
    flip: bool = False          # MX (set by position: rows alternate)
    xs: list = field(default_factory=list)   # site of each cell's left edge


def orders(names: list) -> list:
    """Row orders: as listed, reversed, and interleaved from both ends."""
    inter = []
    lo, hi = 0, len(names) - 1
    while lo <= hi:
        inter.append(names[lo])
        if lo != hi:
            inter.append(names[hi])
        lo, hi = lo + 1, hi - 1
    return [list(names), list(reversed(names)), inter]


def is_row_cell(name: str) -> bool:
    """A cell of style ``row`` (zadiab_row_<function>_x<n>)."""
    return name.split("_")[1:2] == ["row"]


def plan(widths: dict, symmetric: set) -> list:
    """The gallery's rows, bottom up.  widths: name -> sites; symmetric:
    the cells that are their own mirror image (MY)."""
    names = sorted(widths)
    rows = []
    for order in orders(names):
        cells = [(n, j % 2 == 1) for j, n in enumerate(order)]
        for shift in SHIFTS:
            rows.append(Row("orders", list(cells), shift))
    for r in (n for n in names if is_row_cell(n)):
        cells = [(r, False)]
        for c in names:
            kinds = (False,) if r in symmetric else (False, True)
            for m in kinds:
                cells += [(c, m), (r, False)]
        rows.append(Row("neighbours", cells))
    for v in VERNIER:
        if v not in widths or SLIP not in widths:
            continue
        n = widths[v] + 1
        plain = [(v, False)] * n
        slip = [c for _ in range(n) for c in ((v, False), (SLIP, False))]
        rows += [Row("vernier", plain), Row("vernier", slip),
                 Row("vernier", list(plain))]
    for i, row in enumerate(rows):
        row.flip = i % 2 == 1
        x, row.xs = row.shift, []
        for name, _ in row.cells:
            row.xs.append(x)
            x += widths[name]
    return rows


def coverage(rows: list, widths: dict) -> dict:
    """What the rows show: 'beside': {(left, right)} of cells abutting in a
    row (either orientation); 'shifted': {(rail, shift)} of abutting rows
    that hold the same cells, rail the one they share, shift the upper
    row's offset in sites; 'stacked': {(cell, rail, shift)} of two copies
    of a cell in abutting rows that overlap."""
    beside, shifted, stacked = set(), set(), set()
    for row in rows:
        for (a, _), (b, _) in zip(row.cells, row.cells[1:]):
            beside.add((a, b))
    for lo, hi in zip(rows, rows[1:]):
        rail = "VSS" if lo.flip else "VNW"
        if lo.cells == hi.cells:
            shifted.add((rail, hi.shift - lo.shift))
        j = 0
        for (name, _), x in zip(lo.cells, lo.xs):
            end = x + widths[name]
            # the upper row's cells from the first that may overlap this one
            while j < len(hi.xs) and \
                    hi.xs[j] + widths[hi.cells[j][0]] <= x:
                j += 1
            k = j
            while k < len(hi.xs) and hi.xs[k] < end:
                if hi.cells[k][0] == name:
                    stacked.add((name, rail, hi.xs[k] - x))
                k += 1
    return {"beside": beside, "shifted": shifted, "stacked": stacked}


def _symmetric(layout, cell, width_dbu: int) -> bool:
    """The cell is its own mirror image about its axis (texts aside)."""
    import klayout.db as kdb
    mirror = kdb.Trans(kdb.Trans.M90, width_dbu, 0)
    for li in layout.layer_indexes():
        it = cell.begin_shapes_rec(li)
        it.shape_flags = kdb.Shapes.SBoxes | kdb.Shapes.SPolygons | \
            kdb.Shapes.SPaths
        reg = kdb.Region(it)
        if not (reg ^ reg.transformed(mirror)).is_empty():
            return False
    return True


def build(cell_gds: dict, out: Path) -> dict:
    """cell_gds: name -> GDS path.  Writes the gallery GDS; returns
    'rows', 'instances', the rows ('plan'), the cells' 'widths' (sites) and
    the cells that are their own mirror images ('symmetric')."""
    import klayout.db as kdb
    from .arch import SITE_W, arch
    from .synth.layout import KIT_CELL_BOUNDARY
    H = arch().height
    ly = kdb.Layout()
    ly.dbu = 0.001
    cells, widths, symmetric = {}, {}, set()
    for name, path in sorted(cell_gds.items()):
        src = kdb.Layout()
        src.read(str(path))
        c = ly.create_cell(name)
        c.copy_tree(src.cell(name))
        cells[name] = c
        w = c.bbox_per_layer(ly.layer(*KIT_CELL_BOUNDARY)).width()
        widths[name] = round(w * ly.dbu / SITE_W)
        if _symmetric(ly, c, w):
            symmetric.add(name)
    top = ly.create_cell(GALLERY_TOP)
    rows = plan(widths, symmetric)
    n_inst = 0
    for i, row in enumerate(rows):
        y = (i + 1) * H if row.flip else i * H
        for (name, mirror_x), s in zip(row.cells, row.xs):
            x, w = s * SITE_W, widths[name] * SITE_W
            # MY about the cell's own axis, MX about the shared rail
            if row.flip and mirror_x:
                t = kdb.DTrans(kdb.DTrans.R180, x + w, y)
            elif row.flip:
                t = kdb.DTrans(kdb.DTrans.M0, x, y)
            elif mirror_x:
                t = kdb.DTrans(kdb.DTrans.M90, x + w, y)
            else:
                t = kdb.DTrans(kdb.DTrans.R0, x, y)
            top.insert(kdb.DCellInstArray(cells[name].cell_index(), t))
            n_inst += 1
    opt = kdb.SaveLayoutOptions()
    opt.gds2_write_timestamps = False
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out), opt)
    return {"rows": len(rows), "instances": n_inst, "plan": rows,
            "widths": widths, "symmetric": symmetric}


def main() -> int:
    from . import drc
    from .library import BUILD, LIB_TOP
    gds = {p.stem: p for p in (BUILD / "gds").glob("zadiab_*.gds")
           if p.stem != LIB_TOP}
    out = BUILD / "gallery" / f"{GALLERY_TOP}.gds"
    st = build(gds, out)
    items = drc.run(out, GALLERY_TOP, BUILD / "gallery" / "drc")
    print(f"gallery: {st['rows']} rows, {st['instances']} instances; kit DRC"
          f" {len(items)} violations")
    for it in items[:20]:
        print("   ", it)
    return 1 if items else 0


if __name__ == "__main__":
    sys.exit(main())
