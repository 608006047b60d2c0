"""The shuttle die: the demonstrator blocks side by side inside the kit's
seal ring, filled by the kit's own fill scripts and checked by the kit's
full DRC deck, density rules included.

    python -m zadiab.block.shuttle [BLOCK_DIR]          (make shuttle)

BLOCK_DIR (build/demo) holds <block>/<block>.gds for every demonstrator;
build() takes each block's GDS by name, so the tests place the blocks their
own fixtures routed.
The kit's scripts run where they lie, in KLayout batch mode: sealring.py
(the seal ring PCell; its inside, EdgeSeal.holes, is the only place the
fill macros draw) and filler.py (sg13g2_filler_ActGatP, _Metal and
_TopMetal).  ORFS fills this platform with OpenROAD's density_fill and
fill.json instead: metal only, no Activ/GatPoly, which the deck's global
minima need.  full_deck() is the verdict: the deck's rule counts and its
density report (densities(), density_failures()).  Writes
build/shuttle/zadiab_shuttle.gds, the DRC run in build/shuttle/drc and
reports/shuttle.md; exits 1 on any violation.
"""
from __future__ import annotations

import os
import re
import sys
import time
from collections import Counter
from pathlib import Path

from .. import drc, tools
from ..library import BUILD, ROOT
from ..pipeline import DESIGNS

TOP = "zadiab_shuttle"
OUT = BUILD / "shuttle"
REPORT = ROOT / "reports" / "shuttle.md"
BLOCK_DIR = BUILD / "demo"
KLAYOUT_DIR = drc.KIT / "libs.tech" / "klayout"
SCRIPTS = KLAYOUT_DIR / "tech" / "scripts"

#: Die edge (EdgeSeal.boundary) to the blocks, um.  The seal ring takes
#: the outer 36.4 um (53.2 in its corners) and leaves the rest empty for
#: fill; the deck's global minima (Activ and Metal1..5 35 %, over the whole
#: die, seal ring included) are only met when the filled margin outweighs
#: the ring and the sparsely filled blocks.  Measured: 150 um fails AFil.g
#: and M1/M3/M4/M5.j (Metal3 32 %), 220 um just passes (Metal3 35.1 %),
#: 300 um leaves about 2 % to spare.
EDGE = 300.0
#: Space between two blocks, um (filled too).
GAP = 20.0
#: Die size grid, um.
GRID = 10.0
#: prBoundary: the density deck takes the chip area from it before the
#: seal ring's EdgeSeal.boundary; our cells carry their own, so without a
#: die-sized one the "chip" would be the union of the cells.
PR_BOUNDARY = (189, 0)
#: datatype of the kit's fill shapes (Activ, GatPoly, Metal1..TopMetal2)
FILL_DATATYPE = 22
#: the layers whose fill is reported (GDS numbers from the kit's map)
FILL_LAYERS = ("Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4",
               "Metal5", "TopMetal1", "TopMetal2")


def _layer_names() -> dict:
    from ..synth.layout import layer_map
    lm = layer_map()
    return {lm[n][0]: n for n in FILL_LAYERS}


def _snap(x: float) -> float:
    return -(-x // GRID) * GRID


def blocks_in(block_dir: Path) -> dict:
    """block -> its GDS, for every demonstrator, as make demo lays them."""
    return {n: Path(block_dir) / n / f"{n}.gds" for n in DESIGNS}


def assemble(blocks: dict, out: Path) -> tuple:
    """The blocks (name -> GDS whose one top cell is name) in a row, bottoms
    aligned, on a die of EDGE margin; writes out and returns (die (w, h),
    {block: (x0, y0, x1, y1)}) in um."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(TOP)
    boxes, x = {}, EDGE
    for name, g in blocks.items():
        g = Path(g)
        if not g.exists():
            raise RuntimeError(f"{g} missing: run make demo first")
        src = kdb.Layout()
        src.read(str(g))
        if src.cell(name) is None or len(src.top_cells()) != 1:
            raise RuntimeError(f"{g}: expected the one top cell {name}")
        c = ly.create_cell(name)
        c.copy_tree(src.cell(name))
        bb = c.dbbox()
        top.insert(kdb.DCellInstArray(
            c.cell_index(), kdb.DTrans(x - bb.left, EDGE - bb.bottom)))
        boxes[name] = (x, EDGE, x + bb.width(), EDGE + bb.height())
        x += bb.width() + GAP
    die = (_snap(x - GAP + EDGE),
           _snap(max(b[3] for b in boxes.values()) + EDGE))
    top.shapes(ly.layer(*PR_BOUNDARY)).insert(kdb.DBox(0, 0, *die))
    _write(ly, out)
    return die, boxes


def _write(ly, out: Path) -> None:
    import klayout.db as kdb
    so = kdb.SaveLayoutOptions()
    so.gds2_write_timestamps = False
    so.write_context_info = False
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out), so)


def klayout(script: Path, args: dict, infile: Path | None, log: Path) -> None:
    """Run one of the kit's scripts in KLayout batch mode with the kit's
    technology (its PCell library and macros) loaded."""
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(drc.KIT.parent),
               KLAYOUT_PATH=str(KLAYOUT_DIR),
               # the kit's PCells are Python: keep their caches out of it
               PYTHONPYCACHEPREFIX=str(log.parent / "pycache"))
    cmd = ["klayout", "-n", "sg13g2", "-zz", "-r", str(script)]
    for k, v in args.items():
        cmd += ["-rd", f"{k}={v}"]
    if infile:
        cmd.append(str(infile))
    p = tools.run(cmd, capture_output=True, text=True, env=env)
    log.write_text(p.stdout + p.stderr)
    if p.returncode:
        raise RuntimeError(f"{script.name} failed (exit {p.returncode}); "
                           f"see {log}")


def fill_drawn(gds: Path) -> dict:
    """Fill shapes and their area (um2) per layer, counted flat."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(TOP)
    out = {}
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        if info.datatype != FILL_DATATYPE:
            continue
        r = kdb.Region(top.begin_shapes_rec(li))
        out[_layer_names().get(info.layer, str(info.layer))] = (
            r.count(), r.area() * ly.dbu ** 2)
    return out


_DENSITY = re.compile(r"(\w+)\s+Density % =\s*([\d.]+)%\s*(\[[^\]]*\])?")


def densities(run_dir: Path) -> dict:
    """layer -> (density %, limits) from the density deck's report log."""
    out = {}
    for f in sorted(run_dir.glob("*density*.log")):
        for m in _DENSITY.finditer(f.read_text()):
            out[m.group(1)] = (float(m.group(2)),
                               (m.group(3) or "").strip("[]").strip())
    return out


_LIMIT = re.compile(r"(Min|Max) = ([\d.]+)%")


def density_failures(dens: dict) -> list:
    """Layers whose density lies outside the deck's own limits (as its
    report states them, densities()): [(layer, density %, limit)].  The
    deck's rule counts are the verdict; this reads the same figures, so a
    limit the deck reported but did not flag is seen too."""
    out = []
    for layer, (d, lim) in dens.items():
        for kind, v in _LIMIT.findall(lim):
            v = float(v)
            if (kind == "Min" and d < v) or (kind == "Max" and d > v):
                out.append((layer, d, f"{kind} = {v:.2f}%"))
    return out


def full_deck(gds: Path, top: str, run_dir: Path) -> dict:
    """The kit's full DRC deck, density included, on a die: {"counts":
    violations per rule, "densities": the deck's density report
    (densities()), "density_failures", "seconds", "verdict": "clean" or
    "not clean"}, all read from the deck's own report and logs."""
    t = time.perf_counter()
    items = drc.run(gds, top, run_dir, density=True)
    seconds = time.perf_counter() - t
    counts = Counter(it[0] for it in items)
    dens = densities(run_dir)
    fails = density_failures(dens)
    return {"counts": counts, "items": items, "densities": dens,
            "density_failures": fails, "seconds": seconds,
            "verdict": "not clean" if counts or fails else "clean"}


def build(blocks: dict, out: Path = OUT, log=print) -> tuple:
    """Assemble the blocks (name -> GDS), seal, fill; returns (die, boxes)
    and leaves the result in out/TOP.gds."""
    work = out / "work"
    work.mkdir(parents=True, exist_ok=True)
    die, boxes = assemble(blocks, work / "assembled.gds")
    log(f"{TOP}: {len(boxes)} blocks, die {die[0]:.0f} x {die[1]:.0f} um")
    # the PCell's w is its Y extent and sealring.py hands it `width`
    klayout(SCRIPTS / "sealring.py",
            {"input": work / "assembled.gds", "output": work / "sealed.gds",
             "width": die[1], "height": die[0]}, None, work / "sealring.log")
    log("seal ring: kit sealring.py")
    klayout(SCRIPTS / "filler.py", {"output_file": work / "filled.gds"},
            work / "sealed.gds", work / "filler.log")
    log("fill: kit filler.py (Activ/GatPoly, Metal1..5, TopMetal1..2)")
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(work / "filled.gds"))
    tops = [c.name for c in ly.top_cells()]
    if tops != [TOP]:
        raise RuntimeError(f"filled layout has top cells {tops}, not {TOP}")
    bb = ly.cell(TOP).dbbox()
    if (round(bb.width(), 3), round(bb.height(), 3)) != die:
        raise RuntimeError(f"sealed die is {bb}, not {die}")
    # written again: the kit scripts' output carries timestamps
    _write(ly, out / f"{TOP}.gds")
    return die, boxes


def report(die, boxes, fill, counts, dens, seconds) -> str:
    rows = ["| block | x0, y0 (um) | size (um) |", "| --- | --- | --- |"]
    for n, (x0, y0, x1, y1) in boxes.items():
        rows.append(f"| `{n}` | {x0:.2f}, {y0:.2f} | "
                    f"{x1 - x0:.2f} x {y1 - y0:.2f} |")
    frows = ["| layer | fill shapes | fill area (um2) |", "| --- | --- | --- |"]
    frows += [f"| {k} | {n} | {a:.0f} |" for k, (n, a) in fill.items()]
    drows = ["| rule | violations |", "| --- | --- |"]
    drows += [f"| {r} | {n} |" for r, n in sorted(counts.items())] or \
        ["| (none) | 0 |"]
    srows = ["| layer | density (%) | deck's limits |", "| --- | --- | --- |"]
    srows += [f"| {k} | {d:.2f} | {lim} |" for k, (d, lim) in dens.items()]
    total = sum(counts.values())
    return (
        "# zadiab shuttle die\n\n"
        "Generated by `make shuttle` (`zadiab/block/shuttle.py`): the "
        "demonstrator blocks of `make demo` side by side in the kit's seal "
        "ring (`sealring.py`), filled by the kit's own scripts "
        "(`filler.py`: `sg13g2_filler_ActGatP`, `_Metal`, `_TopMetal`) and "
        "checked by the kit's full DRC deck (`run_drc.py` with its density "
        f"rules).  Die {die[0]:.0f} x {die[1]:.0f} um, {EDGE:.0f} um from "
        f"the die edge to the blocks, {GAP:.0f} um between them: the "
        "deck's global density minima count the whole die, seal ring and "
        "blocks included, so the filled margin must outweigh both.\n\n"
        "## Blocks\n\n" + "\n".join(rows) + "\n\n"
        "## Fill drawn\n\n" + "\n".join(frows) + "\n\n"
        f"## Kit DRC (full deck, {seconds:.0f} s): "
        + ("clean" if not total else f"{total} violations") + "\n\n"
        + "\n".join(drows) + "\n\n"
        "## Densities (the deck's report)\n\n" + "\n".join(srows) + "\n")


def main(argv=None) -> int:
    argv = argv if argv is not None else sys.argv[1:]
    block_dir = Path(argv[0]) if argv else BLOCK_DIR
    die, boxes = build(blocks_in(block_dir))
    fill = fill_drawn(OUT / f"{TOP}.gds")
    for k, (n, a) in fill.items():
        print(f"  fill {k:10s} {n:7d} shapes {a:10.0f} um2")
    print("kit DRC (full deck, density included) ...", flush=True)
    v = full_deck(OUT / f"{TOP}.gds", TOP, OUT / "drc")
    counts, dens = v["counts"], v["densities"]
    for k, (d, lim) in dens.items():
        print(f"  density {k:10s} {d:6.2f} %  {lim}")
    for r, n in sorted(counts.items()):
        print(f"  {r:24s} {n:5d}")
    for layer, d, lim in v["density_failures"]:
        print(f"  density {layer} {d:.2f} % outside {lim}")
    total = sum(counts.values())
    print(f"kit DRC: {'clean' if not total else f'{total} violations'} "
          f"({v['seconds']:.0f} s)")
    REPORT.write_text(report(die, boxes, fill, counts, dens, v["seconds"]))
    return 0 if v["verdict"] == "clean" else 1


if __name__ == "__main__":
    sys.exit(main())
