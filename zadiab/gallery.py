"""The abutment gallery: rows of every cell, in several orders and in every
orientation rows of our SITE allow, checked by the kit's DRC as one block.

Rows alternate R0 / MX (each row flipped about the rail it shares with the
row below), and within a row every other cell is mirrored (MY, the SITE's
``SYMMETRY Y``).  Cells abut on the site grid with no gap.
"""
from __future__ import annotations

import sys
from pathlib import Path

GALLERY_TOP = "zadiab_gallery"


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


def build(cell_gds: dict, out: Path) -> dict:
    """cell_gds: name -> GDS path.  Writes the gallery GDS; returns stats."""
    import klayout.db as kdb
    from .arch import arch
    from .synth.layout import KIT_CELL_BOUNDARY
    H = arch().height
    ly = kdb.Layout()
    ly.dbu = 0.001
    cells = {}
    for name, path in sorted(cell_gds.items()):
        src = kdb.Layout()
        src.read(str(path))
        c = ly.create_cell(name)
        c.copy_tree(src.cell(name))
        cells[name] = c
    top = ly.create_cell(GALLERY_TOP)
    names = sorted(cells)
    rows = orders(names)
    rows = rows + rows                     # each order in both row flips
    n_inst = 0
    for i, order in enumerate(rows):
        flip_row = i % 2 == 1
        y = (i + 1) * H if flip_row else i * H
        x = 0.0
        for j, name in enumerate(order):
            c = cells[name]
            w = c.dbbox_per_layer(ly.layer(*KIT_CELL_BOUNDARY)).width()
            mirror_x = j % 2 == 1
            # MY about the cell's own axis, MX about the shared rail
            if flip_row and mirror_x:
                t = kdb.DTrans(kdb.DTrans.R180, x + w, y)
            elif flip_row:
                t = kdb.DTrans(kdb.DTrans.M0, x, y)
            elif mirror_x:
                t = kdb.DTrans(kdb.DTrans.M90, x + w, y)
            else:
                t = kdb.DTrans(kdb.DTrans.R0, x, y)
            top.insert(kdb.DCellInstArray(c.cell_index(), t))
            x = round(x + w, 3)
            n_inst += 1
    opt = kdb.SaveLayoutOptions()
    opt.gds2_write_timestamps = False
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out), opt)
    return {"rows": len(rows), "instances": n_inst}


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
