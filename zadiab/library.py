"""The library build: every netlist to GDS, sized CDL and LEF under build/."""
from __future__ import annotations

import json
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from . import cdl, lef, template
from .synth import drawn, synthesize, write_gds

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


def netlist_paths(only=None) -> list:
    paths = sorted(NETLISTS.glob("*/*.cdl"))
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
          jobs: int | None = None) -> list:
    """Synthesise the cells (in parallel, one process per core); write
    build/gds, build/cdl and build/lef.  Nothing is written unless every
    cell synthesises."""
    from concurrent.futures import ProcessPoolExecutor
    tpl = template.load(tpl_path) if tpl_path else template.load()
    paths = netlist_paths(only)
    devices = {}
    for p in paths:                      # fail fast, with file:line
        c = cdl.read(p)
        cdl.sizes(c, tpl)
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
    # Everything synthesised: now write (no half-built library on error).
    for b in built:
        write_gds([b.geo], out / "gds" / f"{b.name}.gds")
        _atomic_write(out / "cdl" / f"{b.name}.cdl",
                      cdl.sized_text(b.cell, tpl, drawn(b.geo)))
    boxes = write_gds([b.geo for b in built], out / "gds" / f"{LIB_TOP}.gds",
                      top=LIB_TOP)
    _atomic_write(out / "lef" / "zadiab.lef", lef.library(
        [b.geo for b in built], {b.name: b.cell.pininfo for b in built}))
    _atomic_write(out / "gds" / f"{LIB_TOP}.boxes", "\n".join(
        f"{n} {' '.join(f'{v:.3f}' for v in bb)}" for n, bb in boxes.items())
        + "\n")
    total = time.perf_counter() - t_all
    if not only:
        _atomic_write(out / "routing.json", json.dumps(
            {b.name: routing(b.geo) for b in built if b.cell.devices},
            indent=1, sort_keys=True) + "\n")
        _atomic_write(out / "timing.json", json.dumps({
            "cells": {b.name: round(b.seconds, 2) for b in built},
            "synthesis_wall_s": round(wall, 1), "total_wall_s":
            round(total, 1), "processes": jobs}, indent=1) + "\n")
    if not quiet:
        print(f"built {len(built)} cells in {total:.1f} s ({jobs} processes)"
              f" -> {out}", flush=True)
    return built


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
    """reports/build.csv: the measured build (read by zadiab.shortfalls)."""
    import csv
    t = json.loads((out / "timing.json").read_text())
    slow = max(built, key=lambda b: b.seconds)
    row = {"cells": len(built), "processes": t["processes"],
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
    ap.add_argument("--jobs", type=int, default=None,
                    help="processes (default: one per core)")
    ap.add_argument("--timing-csv", type=Path, default=None,
                    help="append the build's wall time to this CSV "
                    "(reports/build.csv)")
    args = ap.parse_args(argv)
    try:
        built = build(args.cells or None, out=args.out, jobs=args.jobs)
        if args.timing_csv:
            _timing_row(args.timing_csv, args.out, built)
    except (cdl.CDLError, template.TemplateError) as e:
        print(f"zadiab: error: {e}", file=sys.stderr)
        return 1
    except RuntimeError as e:
        print(f"zadiab: error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
