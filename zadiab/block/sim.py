"""A routed block simulated after extraction: every checked input vector
gives the right output levels at the block's latency.

    python -m zadiab.block.sim [GDS] [TOP] [--lib-gds G] [--out DIR]
                               [--corner typ|slow|fast]

The merged block GDS is extracted whole with Magic (zadiab.char.pex), so
the routing's capacitances are in.  The bench is the characterisation's
(zadiab.char.bench, zadiab.char.clocks):

* four-phase clocks (VPC, DISCHG, EVAL, CX) on every phase the block uses;
  its first stage on phase 0 (zadiab.pipeline: stage L on phase L - 1);
* ideal phase-2 dual-rail data, each pair through an extracted driver on
  phase 3 (the block style's inverter/buffer: real slopes from its own
  style);
* each output pair loaded by ``run.FANOUT`` of those drivers on the phase
  after the outputs';
* a warm-up vector, then the checked vectors, one per period, and the
  periods the latency needs.

A second bench in the same ngspice session crosses one input's rails at
the block (the damaged copy): the check must fail there.  The check: in
the middle of the outputs' hold phase, ``latency`` phases after each
vector's inputs, every output's true rail is above HIGH x VDD and its
complement below LOW x VDD exactly when its function of the vector is 1.

A block is described by a Spec: the full adder's (all eight vectors) and
the S-boxes' (every ordered pair of the values of p xor k,
zadiab.sbox.sequence) are here (SPECS).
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
from ..char.analyze import HIGH, LOW, load, reached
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
#: the block's first stage
BLOCK_PHASE = 0
DRIVER_PHASE = (BLOCK_PHASE - 1) % clocks.PHASES
DATA_PHASE = (BLOCK_PHASE - 2) % clocks.PHASES
#: before the eight checked vectors: differs from the first in every input
WARMUP = (1, 1, 1)


def sample_q(latency: int) -> float:
    """Quarter periods from the start of a data cycle to the middle of the
    outputs' hold phase: data evaluates in quarter DATA_PHASE, the driver
    one quarter later, the block's stages one each, then its last stage
    holds for a quarter."""
    return DATA_PHASE + 1 + latency + 1.5


#: the full adder's: one stage
SAMPLE_Q = sample_q(1)
#: the damaged copy crosses the first input's rails at the block
DAMAGED_PREFIX = "swap_"
DAMAGED = DAMAGED_PREFIX + INPUTS[0]


@dataclass
class Spec:
    """What a block computes and how it is driven."""
    top: str
    inputs: tuple                   # true rails of the input pairs
    outputs: dict                   # output (port <o>_q) -> fn(*bits)
    vectors: list                   # the checked vectors, in order
    warmup: tuple                   # the vector before them
    latency: int = 1                # stages, phases from inputs to outputs
    phases: tuple = (BLOCK_PHASE,)  # the block's clock phases
    driver: str = bench.DRIVER      # drives the inputs, loads the outputs

    @property
    def load_phase(self) -> int:
        return (BLOCK_PHASE + self.latency) % clocks.PHASES

    @property
    def damage(self) -> tuple:
        return (self.inputs[0],)


def fa_spec() -> Spec:
    return Spec(TOP, INPUTS, OUTPUTS, vectors(), WARMUP)


def sbox_spec(style: str) -> Spec:
    """The S-box of ``style`` behind its key addition (zadiab.sbox): every
    ordered pair of the values of p xor k, the first vector's complement
    before them."""
    from .. import pipeline, sbox
    d = sbox.design(style)
    n = sbox.BITS
    seq = [tuple(p >> i & 1 for i in range(n)) +
           tuple(k >> i & 1 for i in range(n)) for p, k in sbox.sequence()]

    def out(b):
        def f(*v):
            x = sum((v[i] ^ v[n + i]) << i for i in range(n))
            return sbox.PRESENT[x] >> b & 1
        return f
    st = pipeline.verilog(d)[1]
    return Spec(d.name, tuple(d.inputs), {o: out(b) for b, o in
                                          enumerate(d.outputs)}, seq,
                tuple(1 - b for b in seq[0]), st["stages"],
                tuple(st["phases"]), f"zadiab_{style}_invbuf_x1")


#: block -> its Spec
SPECS = {TOP: fa_spec, "zadiab_sbox_cssal": lambda: sbox_spec("cssal"),
         "zadiab_sbox_2n2n2p": lambda: sbox_spec("2n2n2p")}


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


def _outs(spec: Spec | None = None):
    return [r for o in (spec.outputs if spec else OUTPUTS)
            for r in _rails(f"{o}_q")]


def cycles(spec: Spec, n_seq: int) -> int:
    """Periods simulated: the vectors and as many more as the outputs of
    the last one need (its hold phase)."""
    return n_seq + int(np.ceil(sample_q(spec.latency) / clocks.PHASES))


def bench_text(tag: str, block: Path, top: str, driver: Path, T: float,
               vdd: float, seq: list, swap=(), spec: Spec | None = None
               ) -> tuple:
    """The bench netlist (nodes prefixed by tag) and its probe vectors."""
    spec = spec or fa_spec()
    p = f"{tag}."
    n = cycles(spec, len(seq))
    lines = [f"* ---- {tag}: {top}, first stage on phase {BLOCK_PHASE}"]
    for k in range(clocks.PHASES):
        for kind in clocks.KINDS:
            lines.append(f"V{p}{kind}{k} {p}{kind}{k} 0 " + clocks.spice_pwl(
                clocks.pwl(kind, k, T, vdd, n)))
    lines.append(f"V{p}VNW {p}VNW 0 {vdd}")

    def clk(k):
        return {"VPC": f"{p}VPC{k}", "DISCHG": f"{p}DISCHG{k}",
                "EVAL": f"{p}EVAL{k}", "CX": f"{p}CX{k}", "VSS": "0",
                "VNW": f"{p}VNW"}
    for i, name in enumerate(spec.inputs):
        # the last vector held over the periods that only carry it through
        t, f = clocks.data([v[i] for v in seq] + [seq[-1][i]] *
                           (n - len(seq)), T, vdd, k=DATA_PHASE)
        lines.append(f"V{p}D{name} {p}D{name} 0 " + clocks.spice_pwl(t))
        lines.append(f"V{p}D{name}_n {p}D{name}_n 0 " + clocks.spice_pwl(f))
        yt, yc = _rails(f"{p}{name}")
        if name in swap:
            yt, yc = yc, yt
        conn = dict(clk(DRIVER_PHASE), A=f"{p}D{name}", A_N=f"{p}D{name}_n",
                    Y=yt, Y_N=yc)
        lines.append(bench._sub(f"{p}drv{name}", spec.driver, driver, conn))
    conn = {"VSS": "0", "VNW": f"{p}VNW"}
    for k in spec.phases:
        conn.update({f"vpc{k}": f"{p}VPC{k}", f"dis{k}": f"{p}DISCHG{k}",
                     f"ev{k}": f"{p}EVAL{k}", f"cx{k}": f"{p}CX{k}"})
    for name in list(spec.inputs) + [f"{o}_q" for o in spec.outputs]:
        for r in _rails(name):
            conn[r] = f"{p}{r}"
    missing = set(pex.ports(block, top)) - set(conn)
    if missing or set(conn) - set(pex.ports(block, top)):
        raise pex.PexError(f"{block}: ports {pex.ports(block, top)} do not "
                           f"match the bench's {sorted(conn)}")
    lines.append(bench._sub(f"{p}dut", top, block, conn))
    for o in spec.outputs:
        t, c = _rails(f"{p}{o}_q")
        for j in range(run.FANOUT):
            conn = dict(clk(spec.load_phase), A=t, A_N=c, Y=f"{p}ld{o}{j}",
                        Y_N=f"{p}ld{o}{j}_n")
            lines.append(bench._sub(f"{p}ld{o}{j}", spec.driver, driver,
                                    conn))
    last = (BLOCK_PHASE + spec.latency - 1) % clocks.PHASES
    probes = [f"v({p}{r})" for r in _outs(spec)] + [f"v({p}VPC{last})"]
    return "\n".join(lines), probes


#: The block bench's solver options: the characterisation's integration
#: (gear, rshunt: see bench.circuit) with ngspice's default tolerance, and
#: a largest step of T / STEPS.  A level check needs no energy-grade
#: accuracy: on the extracted CSSAL S-box (8700 capacitors) five periods
#: ran 1.25x faster at reltol=1e-3 than at the characterisation's 1e-4,
#: and 2x faster again at T/200 than at its T/600, every output within
#: 15 mV of the characterisation's options (the check's margin is 0.1 VDD,
#: 330 mV).  (KLU was 5 % faster still, but stopped some benches at their
#: start with "timestep too small", depending on the stop time.)  A bench
#: whose transient stops short runs again in a session of its own with the
#: characterisation's options and step.
OPTIONS = (".option method=gear reltol=1e-3 rshunt=1e12",
           ".option method=gear reltol=1e-4 rshunt=1e12")
STEPS = (200, bench.STEPS_PER_PERIOD)


def circuit(text: str, block: Path, driver: Path, corner,
            options: str = OPTIONS[0]) -> str:
    return (f"* zadiab block bench\n.lib cornerMOShv.lib {corner.lib}\n"
            f".temp {corner.temp}\n{options}\n"
            f".include {Path(block).resolve()}\n"
            f".include {Path(driver).resolve()}\n\n{text}\n.end\n")


def check(res: Result, t, cols, probes, T, vdd,
          spec: Spec | None = None) -> None:
    """Levels in the middle of the outputs' hold phase for each checked
    vector (cycle j + 1 of the data: cycle 0 carries the warm-up)."""
    spec = spec or fa_spec()
    q = T / clocks.PHASES
    rails = dict(zip(_outs(spec), probes))
    vpc = cols[probes[-1].lower()]
    for j, v in enumerate(res.vectors, start=1):
        tm = j * T + sample_q(spec.latency) * q
        # a bench timing slip would sample outside the hold phase
        if np.interp(tm, t, vpc) < HIGH * vdd:
            raise RuntimeError(f"{res.tag}: t = {tm:.3e} s is not in the "
                               f"outputs' hold phase")
        row = {}
        for o, fn in spec.outputs.items():
            tr, cr = _rails(f"{o}_q")
            vt = float(np.interp(tm, t, cols[rails[tr].lower()]))
            vc = float(np.interp(tm, t, cols[rails[cr].lower()]))
            row[o] = (round(vt, 3), round(vc, 3))
            hi, lo = (vt, vc) if fn(*v) else (vc, vt)
            if not (hi > HIGH * vdd and lo < LOW * vdd):
                res.fails.append((v, o, round(vt, 3), round(vc, 3)))
        res.levels.append(row)


def simulate(gds: Path = GDS, top: str = TOP, out: Path = OUT,
             lib_gds: Path | None = None, damaged: bool = True,
             corner: str = CORNER, spec: Spec | None = None,
             vectors: list | None = None, warmup: tuple | None = None,
             pexd: dict | None = None) -> dict:
    """Extract, simulate the intact (and damaged) bench in one ngspice
    session, check.  ``spec``: the block's (default SPECS[top]);
    ``vectors`` and ``warmup``: the checked vectors and the one before them
    (default the spec's); ``pexd``: the extracted block and driver (cell ->
    netlist), extracted here if not given.  Returns tag -> Result."""
    t0 = time.perf_counter()
    spec = spec or SPECS[top]()
    vecs = list(spec.vectors if vectors is None else vectors)
    out = Path(out)
    block, driver = (pexd or {}).get(top), (pexd or {}).get(spec.driver)
    if block is None:
        block = pex.extract(gds, [top], out / "pex_block")[top]
    if driver is None:
        lib_gds = Path(lib_gds or BUILD / "gds" / f"{LIB_TOP}.gds")
        driver = pex.extract(lib_gds, [spec.driver], out / "pex_lib")[
            spec.driver]
    c = bench.CORNERS[corner]
    T = 1 / FREQ
    seq = [spec.warmup if warmup is None else warmup] + vecs
    benches = {"ok": ()}
    if damaged:
        benches[DAMAGED_PREFIX + "_".join(spec.damage)] = spec.damage
    run_dir = out / "run"
    run_dir.mkdir(parents=True, exist_ok=True)
    n = cycles(spec, len(seq))
    texts = {tag: bench_text(tag, block, top, driver, T, c.vdd, seq, swap,
                             spec) for tag, swap in benches.items()}

    def finished(data):
        return reached(data, n * T)
    todo, meta = list(benches), []
    for k, (options, steps) in enumerate(zip(OPTIONS, STEPS)):
        jobs, meta_k = [], []
        for tag in todo:
            text, probes = texts[tag]
            cir = run_dir / f"{tag}.cir"
            cir.write_text(circuit(text, block, driver, c, options))
            data = run_dir / f"{tag}.data"
            if data.exists():
                data.unlink()
            jobs.append((cir.resolve(), T, n, data.resolve(), probes))
            meta_k.append((tag, data, probes))
        name = f"{top}_sim" + (f"_{k}" if k else "")
        bench.run(bench.session(jobs, run_dir, name, steps=steps), run_dir,
                  name)
        meta = [m for m in meta if m[0] not in todo] + meta_k
        todo = [tag for tag, data, _ in meta_k if not finished(data)]
        if not todo:
            break
    results = {}
    for tag, data, probes in meta:
        if not data.exists():
            raise RuntimeError(f"ngspice wrote no waveforms for {tag}; see "
                               f"{run_dir / name}.log")
        t, cols = load(data)
        if t[-1] < n * T * (1 - 1e-6):
            raise RuntimeError(f"the simulation of {tag} stopped at "
                               f"{t[-1]:.3e} s with each of the options "
                               f"({'; '.join(OPTIONS)}); see "
                               f"{run_dir / name}.log")
        r = Result(tag, list(vecs))
        check(r, t, cols, probes, T, c.vdd, spec)
        results[tag] = r
        data.unlink()              # waveforms are large
    dt = time.perf_counter() - t0
    for r in results.values():
        r.seconds = round(dt, 1)
    return results


def report(res: Result, spec: Spec | None = None) -> str:
    spec = spec or fa_spec()
    head = " ".join(f"{o}_q/{o}_q_n (want)" for o in spec.outputs)
    lines = [f"{res.tag}: {' '.join(spec.inputs)}   {head}"]
    for v, row in zip(res.vectors, res.levels):
        cells = [f"{row[o][0]:5.2f} / {row[o][1]:5.2f} ({fn(*v)})"
                 for o, fn in spec.outputs.items()]
        lines.append(f"  {' '.join(map(str, v))}   " + "   ".join(cells))
    lines.append(f"  {'PASS' if not res.fails else 'FAIL'}: "
                 f"{len(res.fails)} wrong output(s)")
    return "\n".join(lines)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m zadiab.block.sim")
    ap.add_argument("gds", nargs="?", type=Path, default=GDS)
    ap.add_argument("top", nargs="?", default=TOP, choices=sorted(SPECS))
    ap.add_argument("--lib-gds", type=Path)
    ap.add_argument("--out", type=Path)
    ap.add_argument("--corner", default=CORNER, choices=sorted(bench.CORNERS))
    args = ap.parse_args(argv)
    out = args.out or OUT / args.top / args.corner
    spec = SPECS[args.top]()
    res = simulate(args.gds, args.top, out, args.lib_gds,
                   corner=args.corner, spec=spec)
    for r in res.values():
        print(report(r, spec))
    ok, bad = res["ok"], [r for k, r in res.items() if k != "ok"]
    caught = all(r.fails for r in bad)
    verdict = "works" if not ok.fails else "FAILS"
    seen = "caught" if caught else "NOT caught"
    print(f"{args.top} ({args.corner}): {verdict} after extraction; damaged "
          f"copy {seen} ({ok.seconds} s)")
    return 0 if not ok.fails and caught else 1


if __name__ == "__main__":
    sys.exit(main())
