"""The library build: every netlist to GDS, sized CDL and LEF under build/."""
from __future__ import annotations

import json
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from . import cdl, lef, template
from .synth import choices, drawn, synthesize, write_gds

ROOT = Path(__file__).resolve().parent.parent
NETLISTS = ROOT / "netlists"
BUILD = ROOT / "build"
LIB_TOP = "zadiab_lib"


@dataclass
class Built:
    cell: cdl.Cell
    geo: object
    seconds: float

    @property
    def name(self) -> str:
        return self.cell.name


def netlist_paths(only=None, netlists: Path = NETLISTS) -> list:
    paths = sorted(Path(netlists).glob("*/*.cdl"))
    if only:
        want = set(only)
        paths = [p for p in paths if p.stem in want]
        missing = want - {p.stem for p in paths}
        if missing:
            raise SystemExit(f"zadiab: no netlist for {', '.join(sorted(missing))}")
    return paths


def cores() -> int:
    """The cores this process may run on (its affinity, as taskset or a
    container sets it), not the machine's count."""
    import os
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def _atomic_write(path: Path, text: str) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(path.suffix + ".tmp")
    tmp.write_text(text)
    tmp.replace(path)


def _synth_one(args):
    path, tpl_path = args
    t0 = time.perf_counter()
    tpl = template.load(tpl_path) if tpl_path else template.load()
    cell = cdl.read(path)
    geo = synthesize(cell, tpl)
    return Built(cell, geo, time.perf_counter() - t0)


def build(only=None, out: Path = BUILD, tpl_path=None, quiet=False,
          jobs: int | None = None, netlists: Path = NETLISTS) -> list:
    """Synthesise the cells of ``netlists`` (in parallel, one process per
    core); write build/gds, build/cdl and build/lef.  Nothing is written
    unless every netlist reads and every cell synthesises.  A whole build
    (no ``only``) removes the GDS and sized CDL of library cells whose
    netlist is gone."""
    from concurrent.futures import ProcessPoolExecutor
    tpl = template.load(tpl_path) if tpl_path else template.load()
    paths = netlist_paths(only, netlists)
    if not paths:
        # an empty build would also remove every cell's views
        raise cdl.CDLError(f"{netlists}: no netlists (<style>/<cell>.cdl)")
    choices.load()                       # templates/routing.toml
    devices, seen = {}, {}
    for p in paths:                      # fail fast, with file:line
        c = cdl.read(p)
        cdl.sizes(c, tpl)
        if c.name in seen:
            n = next(i for i, ln in enumerate(p.read_text().splitlines(), 1)
                     if ln.upper().startswith(".SUBCKT"))
            raise cdl.CDLError(f"{p}:{n}: cell {c.name} has a netlist "
                               f"already, {seen[c.name]}")
        seen[c.name] = p
        devices[p] = len(c.devices)
    jobs = jobs or min(len(paths), cores())
    t_all = time.perf_counter()
    built = []
    work = [(p, tpl_path) for p in paths]
    if jobs > 1:
        # the largest cells first (longest-processing-time scheduling): a
        # big cell started last would keep one process busy alone
        with ProcessPoolExecutor(jobs) as ex:
            futs = {w[0]: ex.submit(_synth_one, w) for w in sorted(
                work, key=lambda w: (-devices[w[0]], w[0].name))}
            for i, p in enumerate(paths, 1):
                b = futs[p].result()
                built.append(b)
                _progress(i, len(paths), b, quiet)
    else:
        for i, w in enumerate(work, 1):
            b = _synth_one(w)
            built.append(b)
            _progress(i, len(paths), b, quiet)
    wall = time.perf_counter() - t_all
    # Everything synthesised: every text view made (they can still refuse
    # a cell), then written (no half-built library on error).
    sized = {b.name: cdl.sized_text(b.cell, tpl, drawn(b.geo)) for b in built}
    lef_text = lef.library([b.geo for b in built],
                           {b.name: b.cell.pininfo for b in built})
    for b in built:
        write_gds([b.geo], out / "gds" / f"{b.name}.gds")
        _atomic_write(out / "cdl" / f"{b.name}.cdl", sized[b.name])
    boxes = write_gds([b.geo for b in built], out / "gds" / f"{LIB_TOP}.gds",
                      top=LIB_TOP)
    _atomic_write(out / "lef" / "zadiab.lef", lef_text)
    _atomic_write(out / "gds" / f"{LIB_TOP}.boxes", "\n".join(
        f"{n} {' '.join(f'{v:.3f}' for v in bb)}" for n, bb in boxes.items())
        + "\n")
    total = time.perf_counter() - t_all
    if not only:
        for p in remove_stale(out, {b.name for b in built}):
            if not quiet:
                print(f"removed {p} (its netlist is gone)", flush=True)
        _atomic_write(out / "routing.json", json.dumps(
            {b.name: routing(b.geo) for b in built if b.cell.devices},
            indent=1, sort_keys=True) + "\n")
        _atomic_write(out / "timing.json", json.dumps({
            "cells": {b.name: round(b.seconds, 2) for b in built},
            "search_steps": {b.name: b.geo.steps for b in built},
            "synthesis_wall_s": round(wall, 1), "total_wall_s":
            round(total, 1), "processes": jobs}, indent=1) + "\n")
    if not quiet:
        print(f"built {len(built)} cells in {total:.1f} s ({jobs} processes)"
              f" -> {out}", flush=True)
    return built


def remove_stale(out: Path, names: set) -> list:
    """Delete out/gds/<cell>.gds and out/cdl/<cell>.cdl of library cells
    (names zadiab.cdl.CELL_RE accepts) not in ``names``; anything else in
    out is kept.  The library GDS and LEF are rewritten from the built
    cells, so they lose the cell too.  Returns the paths removed."""
    gone = []
    for sub in ("gds", "cdl"):
        for p in sorted((out / sub).glob(f"zadiab_*.{sub}")):
            if cdl.CELL_RE.match(p.stem) and p.stem not in names:
                p.unlink()
                gone.append(p)
    return gone


def routing(geo) -> dict:
    """How a cell was routed: its nets drawn as mirror images of their
    twins (or of themselves) and the nets routed freely."""
    r = geo.routed
    nets = {n for lst in r.shapes.values() for n, _ in lst} - \
        {"VSS", "VNW", "__pin__"}
    return {"level": r.level, "mirrored": sorted(r.mirror_nets & nets),
            "free": sorted(nets - r.mirror_nets)}


def _progress(i, n, b, quiet):
    if not quiet:
        print(f"[{i}/{n}] {b.name:32s} {b.geo.width:6.2f} x "
              f"{b.geo.height:.2f} um  {len(b.cell.devices):2d} devices  "
              f"{b.seconds:5.2f} s", flush=True)


def _timing_row(path: Path, out: Path, built: list) -> None:
    """reports/build.csv: the measured build (read by zadiab.shortfalls).
    The router's search steps summed over the library are the measure (the
    same on any machine and for any number of processes); the times are
    information only."""
    import csv
    t = json.loads((out / "timing.json").read_text())
    slow = max(built, key=lambda b: b.seconds)
    most = max(built, key=lambda b: (b.geo.steps, b.name))
    row = {"cells": len(built),
           "search_steps": sum(b.geo.steps for b in built),
           "most_steps": f"{most.name} {most.geo.steps}",
           "processes": t["processes"],
           "cores": cores(), "total_wall_s": t["total_wall_s"],
           "synthesis_cpu_s": round(sum(b.seconds for b in built), 1),
           "slowest": f"{slow.name} {slow.seconds:.1f} s"}
    with open(path, "w", newline="") as f:
        w = csv.DictWriter(f, fieldnames=list(row))
        w.writeheader()
        w.writerow(row)


def lib_boxes(out: Path = BUILD) -> dict:
    boxes = {}
    for line in (out / "gds" / f"{LIB_TOP}.boxes").read_text().splitlines():
        n, *v = line.split()
        boxes[n] = tuple(float(x) for x in v)
    return boxes


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(prog="python -m zadiab.library")
    ap.add_argument("cells", nargs="*", help="cell names (default: all)")
    ap.add_argument("--out", type=Path, default=BUILD,
                    help="build directory (default: build/)")
    ap.add_argument("--netlists", type=Path, default=NETLISTS,
                    help="netlist folder, <style>/<cell>.cdl (default: "
                    "netlists/)")
    ap.add_argument("--jobs", type=int, default=None,
                    help="processes (default: one per core)")
    ap.add_argument("--timing-csv", type=Path, default=None,
                    help="write the build's search steps (and, for "
                    "information, its times) to this CSV (reports/build.csv)")
    args = ap.parse_args(argv)
    try:
        built = build(args.cells or None, out=args.out, jobs=args.jobs,
                      netlists=args.netlists)
        if args.timing_csv:
            _timing_row(args.timing_csv, args.out, built)
    except (cdl.CDLError, template.TemplateError, choices.ChoiceError) as e:
        print(f"zadiab: error: {e}", file=sys.stderr)
        return 1
    except RuntimeError as e:
        print(f"zadiab: error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
