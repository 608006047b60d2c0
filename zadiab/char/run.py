"""Run the characterisation: extraction, then one ngspice session per corner
and kind of bench (every cell at every power-clock frequency, loaded in
turn), analysis.

Three benches a cell (``BENCHES``): ``extracted`` (the Magic extractions of
the cell, its drivers and loads; results in build/char/<corner>_<f>MHz.json,
the figures of the views), ``schematic`` (the same bench on the sized
schematics: build/char/schematic/...) and ``ideal`` (the sized schematic
with its inputs straight from ideal sources, no drivers:
build/char/ideal/...).  All of a corner's benches run in its one ngspice
session.

    python -m zadiab.char.run [--corners typ slow] [--freqs 1e6 1e7]
        [--benches extracted schematic ideal | --schematic | --ideal] [cells]
"""
from __future__ import annotations

import argparse
import json
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from .. import cdl, functions
from ..library import BUILD, LIB_TOP, lib_boxes, netlist_paths
from . import analyze, bench, pex, schematic

#: Fan-out of the load on each output pair (invbuf_x1 stages on phase 2).
FANOUT = 2
FREQS = (1e6, 10e6)
#: The benches of a cell: name -> (view of the netlists, ideal inputs).
BENCHES = {"extracted": ("extracted", False),
           "schematic": ("schematic", False),
           "ideal": ("schematic", True)}


def _cell(name):
    return cdl.read(next(p for p in netlist_paths() if p.stem == name))


def make_bench(name: str, kind: str = "extracted", **kw) -> bench.Bench:
    """A cell's bench; kind is one of BENCHES."""
    ins, _ = functions.spec(_cell(name))
    n = bench.cycles_for(len(ins))
    view, ideal = BENCHES[kind]
    return bench.Bench(name, ins, bench.vectors_for(len(ins), n), view=view,
                       ideal=ideal, **kw)


def cssal_cx() -> list:
    """The CSSAL cells with the equalising transistor Cx (the security
    target's cells: docs/characterisation.md)."""
    return sorted(p.stem for p in netlist_paths()
                  if p.parent.name == "cssal" and "_nocx" not in p.stem
                  and cdl.read(p).function in functions.FUNCTIONS)


def kind_of(b: bench.Bench) -> str:
    """The BENCHES name of a bench."""
    return next(k for k, v in BENCHES.items() if v == (b.view, b.ideal))


def char_dir(kind: str, out: Path = BUILD / "char") -> Path:
    """Where a kind of bench's results go."""
    return out if kind == "extracted" else out / kind


def fname(corner, freq):
    return f"{corner}_{freq / 1e6:g}MHz"


def corner_session(corner: str, benches: list, freqs, pexd: dict,
                   run_dir: Path, function=None, sch: dict = None,
                   on_data=None) -> dict:
    """Simulate every bench at every frequency in one ngspice session;
    returns {freq name: {bench key: CellResult}}.  ``function`` gives a
    bench's Boolean function (default: its cell's).  pexd: cell ->
    extracted netlist; sch: cell -> schematic subcircuit (for the benches
    whose view is the schematic).  on_data(f, bench, t, cols) sees each
    bench's waveforms before they are deleted (the datasheets' traces)."""
    run_dir.mkdir(parents=True, exist_ok=True)
    c = bench.CORNERS[corner]

    def job(f, b, method):
        T, n = 1 / f, len(b.vectors)
        tag = f"{b.key.replace(':', '_')}_{fname(corner, f)}"
        cir = run_dir / f"{tag}.cir"
        b.probes = {}
        nets = sch if b.view == "schematic" else pexd
        cir.write_text(bench.circuit(b, nets, c, T, FANOUT, n, method))
        data = run_dir / f"{tag}.data"
        if data.exists():
            data.unlink()
        return ((cir.resolve(), T, n, data.resolve(),
                 list(b.probes.values())), (f, b, data, dict(b.probes)))

    def complete(f, b, data):
        return analyze.reached(data, len(b.vectors) / f)

    todo = [(f, b) for f in freqs for b in benches]
    meta, log = {}, run_dir / f"{corner}.log"
    for i, method in enumerate(bench.METHODS):
        jobs = [job(f, b, method) for f, b in todo]
        name = corner if i == 0 else f"{corner}_{method}"
        log = bench.run(bench.session([j for j, _ in jobs], run_dir, name),
                        run_dir, name)
        for _, m in jobs:
            meta[(m[0], m[1].key)] = m
        # benches whose transient aborted go round again with the next
        # integration method (one session for all of them)
        todo = [(f, b) for (f, b, data, _) in (m for _, m in jobs)
                if not complete(f, b, data)]
        if not todo:
            break
    out = {}
    for f, b, data, probes in meta.values():
        if not complete(f, b, data):
            raise RuntimeError(f"the simulation of {b.key} at {f / 1e6:g} "
                               f"MHz did not finish with any integration "
                               f"method ({', '.join(bench.METHODS)}); see "
                               f"{log}")
        b.probes = probes
        t, cols = analyze.load(data)
        fn = function(b) if function else functions.spec(_cell(b.cell))[1]
        r = analyze.analyse(t, cols, b, c, 1 / f, fn)
        if b.aggressor:
            r.hold = analyze.hold_fails(t, cols, b, c, 1 / f, fn)
        if on_data:
            on_data(f, b, t, cols)
        out.setdefault(fname(corner, f), {})[b.key] = r
        data.unlink()          # waveforms are large; rebuilt on demand
    return out


def to_json(r: analyze.CellResult) -> dict:
    return {
        "corner": r.corner, "freq": r.freq, "vdd": r.vdd,
        "inputs": list(r.inputs), "vectors": [list(v) for v in r.vectors],
        "fails": r.fails, "outputs": r.outputs, "e_cut": r.e_cut.tolist(),
        "e_vpc": r.e_vpc.tolist(), "e_dis": r.e_dis.tolist(),
        "e_eval": r.e_eval.tolist(), "e_cx": r.e_cx.tolist(),
        "e_all": r.e_all.tolist(),
        "p_cut": r.p_cut.tolist(), "p_all": r.p_all.tolist(),
        "arcs": r.arcs, "cin": r.cin, "cclk": r.cclk,
        "ned": r.ned, "nsd": r.nsd,
        "by_transition": {f"{k[0]} {k[1]}": v for k, v in
                          r.by_transition().items()},
    }


def _corner_job(args):
    """One ngspice session: a corner's benches of one kind, in their own
    run folder."""
    corner, cells, freqs, nets, kinds, run_dir = args
    t0 = time.perf_counter()
    benches = [make_bench(c, k) for k in kinds for c in cells]
    res = corner_session(corner, benches, freqs, nets.get("extracted"),
                         session_dir(args), sch=nets.get("schematic"))
    kind = {b.key: kind_of(b) for b in benches}
    out = {}
    for name, rr in res.items():
        for key, r in rr.items():
            out.setdefault(kind[key], {}).setdefault(name, {})[r.cell] = \
                to_json(r)
    return corner, out, time.perf_counter() - t0


def jobs(corners, cells, freqs, nets, kinds, run_dir: Path) -> list:
    """One session per corner and kind of bench, side by side, each in its
    own folder (run_dir/<corner>/<kind>: every session copies the kit's
    .spiceinit into its folder); a corner or kind named twice runs once."""
    return [(c, cells, freqs, nets, [k], run_dir)
            for c in dict.fromkeys(corners) for k in dict.fromkeys(kinds)]


def session_dir(job: tuple) -> Path:
    """The run folder of one of jobs()' sessions."""
    corner, *_, kinds, run_dir = job
    return run_dir / corner / "_".join(kinds)


def netlists(cells, kinds, build: Path = BUILD) -> dict:
    """view -> {cell -> subcircuit file} for the cells and their driver."""
    need = {BENCHES[k][0] for k in kinds}
    cells = sorted(set(cells) | {bench.DRIVER})
    nets = {}
    if "extracted" in need:
        nets["extracted"] = pex.extract(build / "gds" / f"{LIB_TOP}.gds",
                                        cells, build / "pex")
    if "schematic" in need:
        nets["schematic"] = schematic.netlists(cells, build)
    return nets


def characterise(cells=None, corners=("typ", "slow"), freqs=FREQS,
                 out=BUILD / "char", kinds=tuple(BENCHES)) -> dict:
    """Every bench kind of every cell (default: every cell with logic) at
    every corner and frequency; returns {kind: {corner_freq: {cell:
    figures}}} and writes them under ``out`` (``char_dir``)."""
    # every cell with logic (row cells without devices have nothing to time)
    some = bool(cells)
    cells = cells or sorted(c for c in lib_boxes() if c.split("_")[2] not in
                            functions.NO_LOGIC)
    nets = netlists(cells, kinds)
    out.mkdir(parents=True, exist_ok=True)
    t0 = time.perf_counter()
    results = {}
    work = jobs(corners, cells, freqs, nets, kinds, out / "run")
    done = {}
    with ProcessPoolExecutor(len(work)) as ex:
        for (corner, *_, kk, _), (_, res, dt) in zip(
                work, ex.map(_corner_job, work)):
            print(f"{corner}: {len(cells)} cells x {len(freqs)} frequencies "
                  f"on the {kk[0]} bench in one ngspice session, "
                  f"{dt:.0f} s", flush=True)
            for kind, rk in res.items():
                for name, rr in rk.items():
                    done[char_dir(kind, out) / f"{name}.json"] = (kind, name,
                                                                  rr)
    # written only once every corner has succeeded: a corner that fails
    # leaves the previous results whole, never a mix of old and new
    staged = []
    try:
        for path, (kind, name, rr) in done.items():
            path.parent.mkdir(parents=True, exist_ok=True)
            if (some or set(kinds) != set(BENCHES)) and path.exists():
                # some cells again: the others' results stay
                rr = {**json.loads(path.read_text()), **rr}
            tmp = path.with_suffix(".json.tmp")
            staged.append((tmp, path))
            tmp.write_text(json.dumps(rr, indent=1))
            results.setdefault(kind, {})[name] = rr
    except BaseException:
        for tmp, _ in staged:
            tmp.unlink(missing_ok=True)
        raise
    for tmp, path in staged:
        tmp.replace(path)
    wall = time.perf_counter() - t0
    if not some and set(kinds) == set(BENCHES):
        # the stamp of a whole characterisation (make char)
        (out / "timing.json").write_text(json.dumps(
            {"wall_s": round(wall, 1), "corners": list(corners),
             "benches": list(kinds),
             "freqs": list(freqs), "cells": len(cells)}, indent=1) + "\n")
    print(f"characterised {len(cells)} cells in {wall:.0f} s")
    return results


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m zadiab.char.run")
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--corners", nargs="+", default=["typ", "slow"])
    ap.add_argument("--freqs", nargs="+", type=float, default=list(FREQS))
    ap.add_argument("--benches", nargs="+", choices=list(BENCHES),
                    help="which benches (default: all three)")
    ap.add_argument("--schematic", action="store_true",
                    help="the sized schematics with schematic drivers and "
                    "loads (alone, or with --ideal)")
    ap.add_argument("--ideal", action="store_true",
                    help="the sized schematics with ideal inputs (alone, or "
                    "with --schematic)")
    args = ap.parse_args(argv)
    kinds = args.benches or [k for k, on in (("schematic", args.schematic),
                                             ("ideal", args.ideal)) if on] \
        or list(BENCHES)
    res = characterise(args.cells or None, args.corners, args.freqs,
                       kinds=tuple(kinds))
    bad = {(k, s, c): r["fails"] for k, rk in res.items()
           for s, rr in rk.items() for c, r in rr.items() if r["fails"]}
    for k, v in bad.items():
        print(f"FUNCTION FAIL {k}: {v[:3]}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
