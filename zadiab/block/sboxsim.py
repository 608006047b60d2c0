"""The S-box DPA test structures after extraction: reports/sbox.md and
reports/sbox.csv.

    python -m zadiab.block.sboxsim [--jobs N] [--corners typ slow]   (make sbox)

Each style's routed S-box (``make demo``: build/demo/<design>/) is
extracted whole once and simulated on the four power clocks
(zadiab.block.sim) over the whole applied sequence (zadiab.sbox.sequence:
every ordered pair of the 16 values of p xor k, 256 transitions) at each
corner.  The sequence is cut into CHUNKS consecutive runs, each an ngspice
session of its own in its own folder (a worker each, ``--jobs`` at once):
a run's warm-up vector is the one before its first, so every ordered pair
is still made in some run.  The first run of each style and corner also
simulates the damaged bench (one input's rails crossed at the block), which
must fail.  The report also counts each structure's gates, buffers, stages
and transistors, against the transistor cost of the same gates in
Table 1 of the paper that evaluates 2N-2N2P as a DPA countermeasure.
"""
from __future__ import annotations

import argparse
import csv
import io
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from .. import cdl, pipeline, sbox
from ..library import BUILD, LIB_TOP, ROOT, netlist_paths
from ..char import pex
from . import sim

OUT = BUILD / "sbox"
DEMO = BUILD / "demo"
REPORT = ROOT / "reports" / "sbox.md"
CSV = ROOT / "reports" / "sbox.csv"
DESIGNS = {s: f"zadiab_sbox_{s}" for s in sbox.STYLES}
CORNERS = ("typ", "slow")
#: Runs the sequence is cut into (per style and corner).
CHUNKS = 8
#: Transistor cost of a cell, N + P, for the gates it lists: Table 1 (sec.
#: 3.1) of the paper that evaluates 2N-2N2P as a DPA countermeasure.
PAPER_COST = {"2N-2N2P": {"invbuf": 4 + 2, "and2": 6 + 2, "xor2": 10 + 2},
              "SABL": {"invbuf": 8 + 6, "and2": 12 + 6, "xor2": 12 + 6},
              "TDPL": {"invbuf": 9 + 7, "and2": 11 + 7, "xor2": 13 + 7}}
FIELDS = ("style", "design", "corner", "vectors", "transitions",
          "failures", "damaged_failures", "cells", "buffers", "stages",
          "transistors", "seconds")


def chunks(spec: sim.Spec, n: int = CHUNKS) -> list:
    """[(warm-up, vectors)]: the checked vectors in n consecutive runs, each
    warmed up by the vector before its first (the spec's own warm-up for
    the first)."""
    v = spec.vectors
    cut = [round(i * len(v) / n) for i in range(n + 1)]
    return [(spec.warmup if a == 0 else v[a - 1], v[a:b])
            for a, b in zip(cut, cut[1:]) if b > a]


def transitions(spec: sim.Spec, runs: list) -> set:
    """The ordered pairs of S-box inputs (p xor k) that ``runs`` make, the
    warm-up's transition into a run's first vector included."""
    n = sbox.BITS

    def x(v):
        return sum((v[i] ^ v[n + i]) << i for i in range(n))
    out = set()
    for warm, vecs in runs:
        seq = [warm] + list(vecs)
        out |= {(x(a), x(b)) for a, b in zip(seq, seq[1:])}
    return out


def _run(job):
    style, corner, i, warm, vecs, pexd, damaged, out = job
    spec = sim.SPECS[DESIGNS[style]]()
    res = sim.simulate(top=spec.top, out=out, corner=corner, spec=spec,
                       vectors=vecs, warmup=warm, pexd=pexd, damaged=damaged)
    return style, corner, i, {k: (len(r.fails), r.fails[:4], r.seconds)
                              for k, r in res.items()}


def transistors(design: str) -> dict:
    """Devices of a pipelined design's cells (its netlists), and the
    paper's cost of the same gates where Table 1 lists every one."""
    d = pipeline.DESIGNS[design]()
    st = pipeline.verilog(d)[1]
    devices = {p.stem: len(cdl.read(p).devices) for p in netlist_paths()}
    ours = sum(devices[c] * k for c, k in st["by_cell"].items())
    fn = {c: c.split("_")[2] for c in st["by_cell"]}
    fn = {c: "invbuf" if f in ("buf", "invbuf") else f for c, f in fn.items()}
    paper = {}
    for style, cost in PAPER_COST.items():
        if all(f in cost for f in fn.values()):
            paper[style] = sum(cost[fn[c]] * k
                               for c, k in st["by_cell"].items())
    return {"ours": ours, "paper": paper, "stats": st}


def run(styles=sbox.STYLES, corners=CORNERS, jobs: int = 2,
        out: Path = OUT, demo: Path = DEMO, n_chunks: int = CHUNKS,
        log=print) -> list:
    """Every style at every corner over the whole sequence; CSV rows."""
    work, specs = [], {}
    lib_gds = BUILD / "gds" / f"{LIB_TOP}.gds"
    for style in styles:
        top = DESIGNS[style]
        gds = demo / top / f"{top}.gds"
        if not gds.exists():
            raise FileNotFoundError(f"{gds}: the routed S-box is missing; "
                                    "run make demo first")
        spec = specs[style] = sim.SPECS[top]()
        pexd = pex.extract(gds, [top], out / style / "pex_block")
        pexd.update(pex.extract(lib_gds, [spec.driver],
                                out / style / "pex_lib"))
        for corner in corners:
            for i, (warm, vecs) in enumerate(chunks(spec, n_chunks)):
                work.append((style, corner, i, warm, vecs, pexd, i == 0,
                             out / style / corner / f"run{i}"))
    t0 = time.perf_counter()
    got = {}
    with ProcessPoolExecutor(jobs) as ex:
        for style, corner, i, res in ex.map(_run, work):
            got[(style, corner, i)] = res
            log(f"{DESIGNS[style]} {corner} run {i + 1}/{n_chunks}: "
                f"{res['ok'][0]} wrong output(s) "
                f"({time.perf_counter() - t0:.0f} s)")
    rows = []
    for style in styles:
        spec = specs[style]
        tr = transistors(DESIGNS[style])
        st = tr["stats"]
        for corner in corners:
            parts = [got[(style, corner, i)] for i in range(n_chunks)
                     if (style, corner, i) in got]
            damaged = [v for p in parts for k, v in p.items() if k != "ok"]
            rows.append({
                "style": style, "design": DESIGNS[style], "corner": corner,
                "vectors": len(spec.vectors),
                "transitions": len(transitions(spec, chunks(spec,
                                                            n_chunks))),
                "failures": sum(p["ok"][0] for p in parts),
                "damaged_failures": sum(d[0] for d in damaged),
                "cells": st["cells"], "buffers": st["buffers"],
                "stages": st["stages"], "transistors": tr["ours"],
                "seconds": round(sum(p["ok"][2] for p in parts), 1)})
    return rows


def write_csv(rows: list, path: Path = CSV) -> None:
    buf = io.StringIO()
    w = csv.DictWriter(buf, FIELDS, lineterminator="\n")
    w.writeheader()
    w.writerows(rows)
    path.write_text(buf.getvalue())


def read_csv(path: Path = CSV) -> list:
    if not path.exists():
        return []
    with open(path, newline="") as f:
        return list(csv.DictReader(f))


def passed(row: dict) -> bool:
    """A style and corner is signed off when its whole sequence (every
    ordered pair of values) gives S[p xor k] and the damaged bench fails."""
    return (int(row["transitions"]) == 4 ** sbox.BITS and
            int(row["failures"]) == 0 and int(row["damaged_failures"]) > 0)


def report(rows: list) -> str:
    lines = [
        "# zadiab S-box test structures", "",
        "Generated by `make sbox` (`zadiab/block/sboxsim.py`): PRESENT's S-box "
        "behind a key addition, y = S[p xor k] (`zadiab/sbox.py`: the "
        "decomposition, generated from the table; `docs/library.md`, The "
        "S-box), pipelined in each style (`zadiab/pipeline.py`), placed, "
        "routed and signed off by `make demo` (`reports/demo.md`), extracted "
        "whole (Magic) and simulated in ngspice on the four power clocks "
        "(`zadiab/block/sim.py`): every ordered pair of the 16 values of p "
        "xor k (256 transitions, each value after each, with keys of a "
        "fixed seed), every output pair checked in the middle of its hold "
        "phase at the block's latency (true rail above 0.9 VDD, complement "
        f"below 0.1 VDD).  The sequence runs in {CHUNKS} consecutive parts, "
        "each warmed up by the vector before it; the first part also runs "
        "a damaged bench (p0's rails crossed at the block) that must fail.  "
        "Seconds: the simulations' wall time, summed over the parts.",
        "", "| design | corner | vectors | transitions | wrong outputs | "
        "damaged bench | seconds |", "| --- | --- | --- | --- | --- | --- | "
        "--- |"]
    for r in rows:
        dmg = (f"fails ({r['damaged_failures']} wrong)"
               if int(r["damaged_failures"]) else "PASSES (not caught)")
        lines.append(f"| `{r['design']}` | {r['corner']} | {r['vectors']} | "
                     f"{r['transitions']} | {r['failures']} | {dmg} | "
                     f"{r['seconds']} |")
    lines += ["", "## Size", "",
              "Gates of the decomposition, the pipeline's balancing "
              "buffers, stages (one a phase), and transistors: every device "
              "of every cell's netlist (dummies included).  Beside them, "
              "the transistor cost (N + P) of the same cells in Table 1 (sec. "
              "3.1) of the paper that evaluates 2N-2N2P as a DPA "
              "countermeasure, for the structure whose every cell that "
              "table lists.", "",
              "| design | cells | buffers | stages | transistors | "
              "2N-2N2P (Table 1) | SABL (Table 1) | TDPL (Table 1) |",
              "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    for style, top in DESIGNS.items():
        tr = transistors(top)
        st = tr["stats"]
        paper = [str(tr["paper"].get(s, "-")) for s in PAPER_COST]
        lines.append(f"| `{top}` | {st['cells']} | {st['buffers']} | "
                     f"{st['stages']} | {tr['ours']} | " + " | ".join(paper)
                     + " |")
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m zadiab.block.sboxsim")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--corners", nargs="+", default=list(CORNERS))
    ap.add_argument("--styles", nargs="+", default=list(sbox.STYLES))
    args = ap.parse_args(argv)
    rows = run(args.styles, args.corners, args.jobs)
    if set(args.styles) == set(sbox.STYLES) and \
            set(args.corners) == set(CORNERS):
        write_csv(rows)
        REPORT.write_text(report(rows))
        print(f"wrote {REPORT} and {CSV}")
    for r in rows:
        print(f"{r['design']} {r['corner']}: "
              f"{'pass' if passed(r) else 'FAIL'} ({r['failures']} wrong, "
              f"{r['transitions']} transitions)")
    return 0 if all(passed(r) for r in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
