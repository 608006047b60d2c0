"""The routed full adder simulated after extraction: every input vector
gives the right sum and carry levels.

    python -m zadiab.block.sim [GDS] [TOP] [--lib-gds G] [--out DIR]

The merged block GDS is extracted whole with Magic (zadiab.char.pex), so
the routing's capacitances are in.  The bench is the characterisation's
(zadiab.char.bench, zadiab.char.clocks), shifted to the block's phase:

* four-phase clocks (VPC, DISCHG, EVAL, CX); the block's phase-0 ports on
  phase 0;
* ideal phase-2 dual-rail data, each pair through an extracted
  ``invbuf_x1`` driver on phase 3 (real slopes from the block's own style);
* each output pair loaded by ``run.FANOUT`` extracted ``invbuf_x1`` on
  phase 1;
* a warm-up vector, then all eight (a, b, ci), one per period.

A second bench in the same ngspice session crosses a and a_n at the block
(the damaged copy): the check must fail there.  The check: in the middle
of the block's hold phase for each vector, the true rail of s_q is above
HIGH x VDD and its complement below LOW x VDD exactly when a + b + ci is
odd, and co_q likewise for the majority.
"""
from __future__ import annotations

import argparse
import itertools
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..char import bench, clocks, pex, run
from ..char.analyze import HIGH, LOW, load
from ..library import BUILD, LIB_TOP

TOP = "zadiab_fa"
GDS = BUILD / "demo" / TOP / f"{TOP}.gds"          # make demo writes it
OUT = BUILD / "blocksim"
FREQ = 10e6
CORNER = "typ"
INPUTS = ("a", "b", "ci")
#: output -> its function of the input bits (independent of the cells)
OUTPUTS = {"s": lambda a, b, ci: (a + b + ci) % 2,
           "co": lambda a, b, ci: int(a + b + ci >= 2)}
BLOCK_PHASE = 0
DRIVER_PHASE = (BLOCK_PHASE - 1) % clocks.PHASES
DATA_PHASE = (BLOCK_PHASE - 2) % clocks.PHASES
LOAD_PHASE = (BLOCK_PHASE + 1) % clocks.PHASES
#: before the eight checked vectors: differs from the first in every input
WARMUP = (1, 1, 1)
#: quarter periods from the start of a data cycle to the middle of the
#: block's hold phase: data evaluates in quarter DATA_PHASE, the driver one
#: quarter later, the block one more, then it holds for a quarter
SAMPLE_Q = DATA_PHASE + 2 + 1.5
#: the damaged copy crosses these inputs' rails at the block
DAMAGE_SWAP = ("a",)
DAMAGED = "swap_" + "_".join(DAMAGE_SWAP)


@dataclass
class Result:
    tag: str
    vectors: list                               # checked (a, b, ci)
    levels: list = field(default_factory=list)  # per vector {out: (t, c)}
    fails: list = field(default_factory=list)   # (vector, out, t, c)
    seconds: float = 0.0


def vectors() -> list:
    return list(itertools.product((0, 1), repeat=len(INPUTS)))


def _rails(name):
    return name, f"{name}_n"


def _outs():
    return [r for o in OUTPUTS for r in _rails(f"{o}_q")]


def bench_text(tag: str, block: Path, top: str, driver: Path, T: float,
               vdd: float, seq: list, swap=()) -> tuple:
    """The bench netlist (nodes prefixed by tag) and its probe vectors."""
    p = f"{tag}."
    cycles = len(seq) + 1
    lines = [f"* ---- {tag}: {top} on phase {BLOCK_PHASE}"]
    for k in range(clocks.PHASES):
        for kind in clocks.KINDS:
            lines.append(f"V{p}{kind}{k} {p}{kind}{k} 0 " + clocks.spice_pwl(
                clocks.pwl(kind, k, T, vdd, cycles)))
    lines.append(f"V{p}VNW {p}VNW 0 {vdd}")

    def clk(k):
        return {"VPC": f"{p}VPC{k}", "DISCHG": f"{p}DISCHG{k}",
                "EVAL": f"{p}EVAL{k}", "CX": f"{p}CX{k}", "VSS": "0",
                "VNW": f"{p}VNW"}
    for i, name in enumerate(INPUTS):
        t, f = clocks.data([v[i] for v in seq], T, vdd, k=DATA_PHASE)
        lines.append(f"V{p}D{name} {p}D{name} 0 " + clocks.spice_pwl(t))
        lines.append(f"V{p}D{name}_n {p}D{name}_n 0 " + clocks.spice_pwl(f))
        yt, yc = _rails(f"{p}{name}")
        if name in swap:
            yt, yc = yc, yt
        conn = dict(clk(DRIVER_PHASE), A=f"{p}D{name}", A_N=f"{p}D{name}_n",
                    Y=yt, Y_N=yc)
        lines.append(bench._sub(f"{p}drv{name}", bench.DRIVER, driver, conn))
    conn = {"VSS": "0", "VNW": f"{p}VNW", f"vpc{BLOCK_PHASE}":
            f"{p}VPC{BLOCK_PHASE}", f"dis{BLOCK_PHASE}":
            f"{p}DISCHG{BLOCK_PHASE}", f"ev{BLOCK_PHASE}":
            f"{p}EVAL{BLOCK_PHASE}", f"cx{BLOCK_PHASE}": f"{p}CX{BLOCK_PHASE}"}
    for name in list(INPUTS) + [f"{o}_q" for o in OUTPUTS]:
        for r in _rails(name):
            conn[r] = f"{p}{r}"
    missing = set(pex.ports(block, top)) - set(conn)
    if missing or set(conn) - set(pex.ports(block, top)):
        raise pex.PexError(f"{block}: ports {pex.ports(block, top)} do not "
                           f"match the bench's {sorted(conn)}")
    lines.append(bench._sub(f"{p}dut", top, block, conn))
    for o in OUTPUTS:
        t, c = _rails(f"{p}{o}_q")
        for j in range(run.FANOUT):
            conn = dict(clk(LOAD_PHASE), A=t, A_N=c, Y=f"{p}ld{o}{j}",
                        Y_N=f"{p}ld{o}{j}_n")
            lines.append(bench._sub(f"{p}ld{o}{j}", bench.DRIVER, driver,
                                    conn))
    probes = [f"v({p}{r})" for r in _outs()] + [f"v({p}VPC{BLOCK_PHASE})"]
    return "\n".join(lines), probes


def circuit(text: str, block: Path, driver: Path, corner) -> str:
    # the characterisation's models and options (see bench.circuit)
    return (f"* zadiab block bench\n.lib cornerMOShv.lib {corner.lib}\n"
            f".temp {corner.temp}\n"
            f".option method=gear reltol=1e-4 rshunt=1e12\n"
            f".include {Path(block).resolve()}\n"
            f".include {Path(driver).resolve()}\n\n{text}\n.end\n")


def check(res: Result, t, cols, probes, T, vdd) -> None:
    """Levels in the middle of the block's hold phase for each checked
    vector (cycle j + 1 of the data: cycle 0 carries the warm-up)."""
    q = T / clocks.PHASES
    rails = dict(zip(_outs(), probes))
    vpc = cols[probes[-1].lower()]
    for j, v in enumerate(res.vectors, start=1):
        tm = j * T + SAMPLE_Q * q
        # a bench timing slip would sample outside the hold phase
        if np.interp(tm, t, vpc) < HIGH * vdd:
            raise RuntimeError(f"{res.tag}: t = {tm:.3e} s is not in the "
                               f"block's hold phase")
        row = {}
        for o, fn in OUTPUTS.items():
            tr, cr = _rails(f"{o}_q")
            vt = float(np.interp(tm, t, cols[rails[tr].lower()]))
            vc = float(np.interp(tm, t, cols[rails[cr].lower()]))
            row[o] = (round(vt, 3), round(vc, 3))
            hi, lo = (vt, vc) if fn(*v) else (vc, vt)
            if not (hi > HIGH * vdd and lo < LOW * vdd):
                res.fails.append((v, o, round(vt, 3), round(vc, 3)))
        res.levels.append(row)


def simulate(gds: Path = GDS, top: str = TOP, out: Path = OUT,
             lib_gds: Path | None = None, damaged: bool = True) -> dict:
    """Extract, simulate the intact (and damaged) bench in one ngspice
    session, check.  Returns tag -> Result."""
    t0 = time.perf_counter()
    out = Path(out)
    lib_gds = Path(lib_gds or BUILD / "gds" / f"{LIB_TOP}.gds")
    block = pex.extract(gds, [top], out / "pex_block")[top]
    driver = pex.extract(lib_gds, [bench.DRIVER], out / "pex_lib")[
        bench.DRIVER]
    corner = bench.CORNERS[CORNER]
    T = 1 / FREQ
    seq = [WARMUP] + vectors()
    benches = {"ok": ()}
    if damaged:
        benches[DAMAGED] = DAMAGE_SWAP
    run_dir = out / "run"
    run_dir.mkdir(parents=True, exist_ok=True)
    jobs, meta = [], []
    for tag, swap in benches.items():
        text, probes = bench_text(tag, block, top, driver, T, corner.vdd,
                                  seq, swap)
        cir = run_dir / f"{tag}.cir"
        cir.write_text(circuit(text, block, driver, corner))
        data = run_dir / f"{tag}.data"
        if data.exists():
            data.unlink()
        jobs.append((cir.resolve(), T, len(seq) + 1, data.resolve(), probes))
        meta.append((tag, data, probes))
    name = f"{top}_sim"
    bench.run(bench.session(jobs, run_dir, name), run_dir, name)
    results = {}
    for tag, data, probes in meta:
        if not data.exists():
            raise RuntimeError(f"ngspice wrote no waveforms for {tag}; see "
                               f"{run_dir / name}.log")
        t, cols = load(data)
        if t[-1] < (len(seq) + 1) * T * (1 - 1e-6):
            raise RuntimeError(f"the simulation of {tag} stopped at "
                               f"{t[-1]:.3e} s; see {run_dir / name}.log")
        r = Result(tag, vectors())
        check(r, t, cols, probes, T, corner.vdd)
        results[tag] = r
    dt = time.perf_counter() - t0
    for r in results.values():
        r.seconds = round(dt, 1)
    return results


def report(res: Result) -> str:
    head = " ".join(f"{o}_q/{o}_q_n (want)" for o in OUTPUTS)
    lines = [f"{res.tag}: {' '.join(INPUTS)}   {head}"]
    for v, row in zip(res.vectors, res.levels):
        cells = [f"{row[o][0]:5.2f} / {row[o][1]:5.2f} ({fn(*v)})"
                 for o, fn in OUTPUTS.items()]
        lines.append(f"  {' '.join(map(str, v))}   " + "   ".join(cells))
    lines.append(f"  {'PASS' if not res.fails else 'FAIL'}: "
                 f"{len(res.fails)} wrong output(s)")
    return "\n".join(lines)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m zadiab.block.sim")
    ap.add_argument("gds", nargs="?", type=Path, default=GDS)
    ap.add_argument("top", nargs="?", default=TOP)
    ap.add_argument("--lib-gds", type=Path)
    ap.add_argument("--out", type=Path)
    args = ap.parse_args(argv)
    out = args.out or OUT / args.top
    res = simulate(args.gds, args.top, out, args.lib_gds)
    for r in res.values():
        print(report(r))
    ok, bad = res["ok"], [r for k, r in res.items() if k != "ok"]
    caught = all(r.fails for r in bad)
    print(f"{args.top}: {'works' if not ok.fails else 'FAILS'} after "
          f"extraction; damaged copy {'caught' if caught else 'NOT caught'} "
          f"({ok.seconds} s)")
    return 0 if not ok.fails and caught else 1


if __name__ == "__main__":
    sys.exit(main())
