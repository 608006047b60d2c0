"""Four-phase ngspice benches on extracted netlists.

One deck per corner holds a bench for every cell, all simulated in one
ngspice session (one transient).  A bench:

* its own four-phase clock generator (VPC, DISCHG, EVAL, CX of phases
  0..3);
* ideal dual-rail data sources shaped as phase-3 outputs, each feeding a
  *driver*: an extracted ``zadiab_cssal_invbuf_x1`` on phase 0, so the cell
  under test sees real slopes from its own style;
* the cell under test (CUT), extracted, on phase 1, each input pin behind a
  0 V source that measures its charge;
* a load on each output pair: ``fanout`` extracted ``invbuf_x1`` stages on
  phase 2.

The same bench runs on the sized schematics (``view="schematic"``: the CUT,
drivers and loads from ``zadiab.char.schematic``), which tells what the
netlist does from what its layout adds; and with ideal inputs
(``ideal=True``): no drivers, each input pin driven straight by an ideal
phase-0-shaped dual-rail source (``clocks.data(..., k=0)``), which tells
what the cell does from what its drivers' clocks do to it.

The input vectors follow a de Bruijn sequence: every ordered pair of input
vectors (so every transition 0->0, 0->1, 1->0, 1->1 of every input, in every
context) appears once per pass.  Cycle j of the CUT is [jT, (j+1)T): its
wait (Dischg), evaluate, hold and recovery phases for vector j.
"""
from __future__ import annotations

import itertools
import os
from dataclasses import dataclass, field
from pathlib import Path

from .. import tools
from ..drc import KIT
from . import clocks
from .pex import ports

DRIVER = "zadiab_cssal_invbuf_x1"
CUT_PHASE, DRIVER_PHASE, LOAD_PHASE = 1, 0, 2
#: Largest time step, as a fraction of the period: the CX and DISCHG ramps
#: (T/64) get 9 steps each.  (The energy meters, not this step, keep the
#: energies accurate.)
STEPS_PER_PERIOD = 600
SPICEINIT = KIT / "libs.tech" / "ngspice" / ".spiceinit"


@dataclass(frozen=True)
class Corner:
    name: str
    lib: str        # section of cornerMOShv.lib
    vdd: float
    temp: float


CORNERS = {
    "typ": Corner("typ", "mos_tt", 3.3, 25.0),
    "slow": Corner("slow", "mos_ss", 3.0, 125.0),
    # fast: fast devices, 3.3 V + 10 %, cold
    "fast": Corner("fast", "mos_ff", 3.6, -40.0),
}


@dataclass
class Bench:
    cell: str
    inputs: tuple                 # true input names
    vectors: list                 # input vector (tuple of bits) per cycle
    probes: dict = field(default_factory=dict)  # what -> ngspice vector
    #: hold test: a capacitance (F) through which a step in the middle of
    #: every hold phase kicks both outputs; 0 for the characterisation
    aggressor: float = 0.0
    #: damaged benches: inputs whose true and complement rails are crossed
    #: at the cell under test
    swap: tuple = ()
    #: damaged benches: pairs of inputs whose wires (both rails) are
    #: exchanged at the cell under test
    exchange: tuple = ()
    #: a name for benches of the same cell side by side (node prefix)
    tag: str = ""
    #: "extracted" (Magic) or "schematic" (sized CDL): the netlists of the
    #: CUT, its drivers and its loads
    view: str = "extracted"
    #: the inputs straight from ideal phase-0-shaped sources, no drivers
    ideal: bool = False

    @property
    def variant(self) -> str:
        """"" for the extracted bench with drivers, else "sch", "ideal" or
        "schideal"."""
        return (("sch" if self.view == "schematic" else "") +
                ("ideal" if self.ideal else ""))

    @property
    def prefix(self) -> str:
        return "_".join(x for x in (self.tag, self.variant) if x)

    @property
    def key(self) -> str:
        return f"{self.prefix}:{self.cell}" if self.prefix else self.cell


def de_bruijn_pairs(n_inputs: int) -> list:
    """The 4**n input vectors of a cyclic de Bruijn sequence of order 2:
    read round the cycle (the last vector followed by the first), every
    ordered pair of the 2**n vectors occurs exactly once."""
    if n_inputs == 0:            # a constant (the tie): its one vector
        return [()]
    k = 2 ** n_inputs
    seq, a = [], [0] * (2 * k)

    def db(t, p):
        if t > 2:
            if 2 % p == 0:
                seq.extend(a[1:p + 1])
        else:
            a[t] = a[t - p]
            db(t + 1, p)
            for j in range(a[t - p] + 1, k):
                a[t] = j
                db(t + 1, t)
    db(1, 1)
    vecs = [tuple((v >> (n_inputs - 1 - i)) & 1 for i in range(n_inputs))
            for v in seq]
    return vecs


#: The energy meters' capacitance: a meter node at V volts has counted
#: V x METER_C joules (1 pF: 100 fJ reads 0.1 V).
METER_C = 1e-12


def energy_meter(node: str, supply: str, source: str) -> list:
    """A node that integrates the energy a voltage source delivers (v x -i)
    into a capacitor, so ngspice's own step control keeps the integral
    accurate: the clock energies are reactive (+-40 fJ a DISCHG ramp) and
    cancel to a few fJ, which integrating sampled v x i after the run
    resolved only to several fJ a cycle."""
    return [f"B{node} 0 {node} I=-v({supply})*i({source})",
            f"C{node} {node} 0 {METER_C:g}",
            f"R{node} {node} 0 1e15"]


def _sub(prefix, cell, pex, conn):
    """An instance line in the subcircuit's own port order (Magic's for an
    extraction, the CDL's for a schematic)."""
    order = ports(pex, cell)
    return f"X{prefix} " + " ".join(conn[p] for p in order) + f" {cell}"


def bench_text(b: Bench, pex: dict, T: float, vdd: float, fanout: int,
               cycles: int) -> str:
    """The netlist of one bench (nodes prefixed with the cell name)."""
    c = b.cell
    p = f"{b.prefix}_{c}." if b.prefix else f"{c}."
    lines = [f"* ---- bench for {b.key}"]
    for k in range(clocks.PHASES):
        for kind in clocks.KINDS:
            node = f"{p}{kind}{k}"
            lines.append(f"V{p}{kind}{k} {node} 0 " + clocks.spice_pwl(
                clocks.pwl(kind, k, T, vdd, cycles)))
            lines += energy_meter(f"{p}E{kind}{k}", node, f"V{p}{kind}{k}")
    lines.append(f"V{p}VNW {p}VNW 0 {vdd}")
    # data sources and drivers
    for i, name in enumerate(b.inputs):
        bits = [v[i] for v in b.vectors]
        if b.ideal:
            # the driver's outputs, ideal: phase-0-shaped dual rails
            t, f = clocks.data(bits, T, vdd, k=DRIVER_PHASE)
            lines.append(f"V{p}drv{name} {p}drv{name} 0 " +
                         clocks.spice_pwl(t))
            lines.append(f"V{p}drv{name}_N {p}drv{name}_N 0 " +
                         clocks.spice_pwl(f))
        else:
            t, f = clocks.data(bits, T, vdd, k=(DRIVER_PHASE - 1) %
                               clocks.PHASES)
            lines.append(f"V{p}D{name} {p}D{name} 0 " + clocks.spice_pwl(t))
            lines.append(f"V{p}D{name}_N {p}D{name}_N 0 " +
                         clocks.spice_pwl(f))
            k = DRIVER_PHASE
            conn = {"A": f"{p}D{name}", "A_N": f"{p}D{name}_N",
                    "Y": f"{p}drv{name}", "Y_N": f"{p}drv{name}_N",
                    "VPC": f"{p}VPC{k}", "DISCHG": f"{p}DISCHG{k}",
                    "EVAL": f"{p}EVAL{k}", "CX": f"{p}CX{k}", "VSS": "0",
                    "VNW": f"{p}VNW"}
            lines.append(_sub(f"{p}drv{name}", DRIVER, pex[DRIVER], conn))
        # 0 V sources: the current into the CUT's input pins
        t_pin, c_pin = (f"{p}{name}_N", f"{p}{name}") if name in b.swap \
            else (f"{p}{name}", f"{p}{name}_N")
        lines.append(f"V{p}I{name} {p}drv{name} {t_pin} 0")
        lines.append(f"V{p}I{name}_N {p}drv{name}_N {c_pin} 0")
    k = CUT_PHASE
    conn = {"VPC": f"{p}VPC{k}", "DISCHG": f"{p}DISCHG{k}",
            "EVAL": f"{p}EVAL{k}", "CX": f"{p}CX{k}", "VSS": "0",
            "VNW": f"{p}VNW", "Y": f"{p}Y", "Y_N": f"{p}Y_N"}
    for name in b.inputs:
        conn[name], conn[name + "_N"] = f"{p}{name}", f"{p}{name}_N"
    for x, y in b.exchange:
        for s in ("", "_N"):
            conn[x + s], conn[y + s] = conn[y + s], conn[x + s]
    lines.append(_sub(f"{p}cut", c, pex[c], conn))
    k = LOAD_PHASE
    for j in range(fanout):
        conn = {"A": f"{p}Y", "A_N": f"{p}Y_N", "Y": f"{p}ld{j}",
                "Y_N": f"{p}ld{j}_N", "VPC": f"{p}VPC{k}",
                "DISCHG": f"{p}DISCHG{k}", "EVAL": f"{p}EVAL{k}",
                "CX": f"{p}CX{k}", "VSS": "0", "VNW": f"{p}VNW"}
        lines.append(_sub(f"{p}ld{j}", DRIVER, pex[DRIVER], conn))
    if b.aggressor:
        # a step late in the CUT's hold phase (Eval and the inputs are
        # down: only the latch holds the outputs), back to 0 in its
        # wait phase: a working latch pulls the low output back down
        q = T / clocks.PHASES
        pts = [(0.0, 0.0)]
        for j in range(cycles):
            t_up = j * T + (CUT_PHASE + 1.85) * q
            t_dn = j * T + (CUT_PHASE + 3.5) * q
            pts += [(t_up, 0.0), (t_up + q / 50, vdd), (t_dn, vdd),
                    (t_dn + q / 50, 0.0)]
        lines.append(f"V{p}agg {p}agg 0 " + clocks.spice_pwl(pts))
        for o in ("Y", "Y_N"):
            lines.append(f"C{p}agg{o} {p}agg {p}{o} {b.aggressor:.4e}")
    # what the analysis reads: source currents and the CUT's outputs
    for k in range(clocks.PHASES):
        for kind in clocks.KINDS:
            b.probes[f"i_{kind}{k}"] = f"i(V{p}{kind}{k})"
            b.probes[f"v_{kind}{k}"] = f"v({p}{kind}{k})"
            b.probes[f"e_{kind}{k}"] = f"v({p}E{kind}{k})"
    for name in b.inputs:
        for s in ("", "_N"):
            b.probes[f"i_in_{name}{s}"] = f"i(V{p}I{name}{s})"
    b.probes["Y"], b.probes["Y_N"] = f"v({p}Y)", f"v({p}Y_N)"
    return "\n".join(lines)


#: Integration methods, in the order tried: a bench whose transient
#: aborts ("timestep too small") is simulated again with the next.
#: Trapezoidal first: Gear's time step collapses at the first VPC edge of
#: the ECRL stage (no DC path on either output); Gear where the trapezoidal
#: rule rings at an energy meter (XOR2 at the fast corner).  The meters keep
#: the energies accurate with either.
METHODS = ("trap", "gear")


def circuit(b: Bench, pex: dict, corner: Corner, T: float, fanout: int,
            cycles: int, method: str = METHODS[0]) -> str:
    """A complete netlist of one bench (models, subcircuits, sources).
    pex: cell -> subcircuit file of the bench's view (extracted or
    schematic)."""
    models = "\n".join(f".include {Path(pex[c]).resolve()}"
                       for c in sorted({b.cell, DRIVER}))
    return (f"* zadiab bench {b.cell} ({b.view}"
            f"{', ideal inputs' if b.ideal else ''}), corner {corner.name}, "
            f"{1 / T / 1e6:g} MHz\n.lib cornerMOShv.lib {corner.lib}\n"
            f".temp {corner.temp}\n"
            # rshunt: a 1 Tohm path to ground at every node, so that nodes
            # left floating in the wait phase (MP1's drain) keep the
            # simulator's time step alive; it costs < 1e-17 J a cycle.
            f".option method={method} reltol=1e-4 rshunt=1e12\n"
            f"{models}\n\n{bench_text(b, pex, T, corner.vdd, fanout, cycles)}"
            "\n.end\n")


def session(jobs: list, run_dir: Path, name: str, seeds=None,
            steps: int = STEPS_PER_PERIOD) -> str:
    """One ngspice session that loads each bench in turn (``source``),
    simulates it and writes its waveforms.  jobs: (circuit file, T,
    cycles, data file, probe vectors).  seeds: a random seed per job, set
    before its circuit is read (the mismatch models draw their devices'
    deviations when the circuit is read: zadiab.char.mismatch).  steps:
    the largest time step is T / steps."""
    lines = [f"* zadiab characterisation session {name}", ".control",
             "set wr_singlescale", "set wr_vecnames"]
    for i, (cir, T, cycles, data, vecs) in enumerate(jobs):
        tmax = T / steps
        if seeds is not None:
            lines.append(f"setseed {seeds[i]}")
        lines += [f"source {cir}",
                  f"tran {tmax:.4e} {cycles * T:.4e} 0 {tmax:.4e}",
                  f"wrdata {data} {' '.join(vecs)}",
                  # free the bench's waveforms and circuit: a session of
                  # many benches otherwise grows by each one's vectors
                  # (8 GB for a corner's 126 benches)
                  "destroy all", "remcirc"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def prepare(run_dir: Path) -> None:
    """ngspice reads the kit's .spiceinit from the working directory (with
    one thread a run added: tools.spiceinit)."""
    tools.spiceinit(SPICEINIT, run_dir)


def environment() -> dict:
    """The environment of an ngspice session: the kit's .spiceinit reads
    PDK; one OpenMP thread a run (OMP_NUM_THREADS=1: parallelism comes from
    several sessions, each in its own folder), which sleeps when it waits.
    ngspice's OpenMP threads spin while they wait for each other: two
    sessions sharing two cores took 2 minutes for a bench that takes 1.5 s
    alone (CI has two cores)."""
    return dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1",
                OMP_WAIT_POLICY="passive")


def run(deck_text: str, run_dir: Path, name: str) -> Path:
    """Run a session deck in run_dir (ngspice -b); returns the log path."""
    prepare(run_dir)
    (run_dir / f"{name}.sp").write_text(deck_text)
    p = tools.run(["ngspice", "-b", f"{name}.sp"], cwd=run_dir,
                  env=environment(), capture_output=True, text=True)
    log = run_dir / f"{name}.log"
    log.write_text(p.stdout + p.stderr)
    if p.returncode != 0:
        raise RuntimeError(f"ngspice failed in session {name} (exit "
                           f"{p.returncode}); see {log}:\n"
                           + tools.ngspice_errors(p.stdout + p.stderr))
    return log


def cycles_for(n_inputs: int) -> int:
    """Cycles that cover every ordered pair of input vectors once, after one
    warm-up cycle."""
    return 4 ** n_inputs + 1


def vectors_for(n_inputs: int, cycles: int) -> list:
    """The cyclic de Bruijn sequence read round from its last vector: cycle
    0 (warm-up, not measured) holds the last vector, so the transitions into
    cycles 1 .. 4**n are exactly the sequence's 4**n ordered pairs, the
    closing pair (last -> first) included; longer runs go round again."""
    base = de_bruijn_pairs(n_inputs)
    return [base[(j - 1) % len(base)] for j in range(cycles)]


def missing_pairs(n_inputs: int, vectors: list) -> set:
    """Ordered pairs of input vectors that no measured cycle (1 .. end)
    makes: the transition from cycle j-1's vector to cycle j's."""
    every = set(itertools.product(
        itertools.product((0, 1), repeat=n_inputs), repeat=2))
    return every - {(vectors[j - 1], vectors[j])
                    for j in range(1, len(vectors))}
