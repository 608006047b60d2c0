"""Decks and ngspice sessions of the verification bench.

One bench per cell (its own circuit file): four-phase clocks of its own
(one source per clock and phase, so the four of phase 1 feed the cell
under test alone), each input from an extracted ``zadiab_cssal_invbuf_x1``
on phase 0 fed by ideal phase-3-shaped dual-rail data, each input pin
behind a 0 V source (its current), the cell under test (CUT) on phase 1,
two extracted ``invbuf_x1`` loading its outputs on phase 2.  One ngspice
session per corner reads every cell's bench in turn and writes each run's
waveforms as a binary rawfile (``raw.read``).  Subcircuit ports are taken
from each extracted netlist's ``.subckt`` line.
"""
from __future__ import annotations

import os
import re
from dataclasses import dataclass
from pathlib import Path

from .. import tools
from ..arch import CLOCK_NETS, PHASES
from . import stimulus as st

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
SPICEINIT = KIT / "libs.tech" / "ngspice" / ".spiceinit"
#: Largest time step as a fraction of T: a CX ramp (T/64) gets 9 steps.
#: Against T/3000 the energies differ by under 2 %, NED by 0.001 (CSSAL
#: AND2, typ), well inside the comparison's tolerances; T/1000 costs 25 %
#: more time.  Against the characterisation's energy meters the step puts
#: 0.2-0.4 fJ on every cycle of the 2N-2N2P and ECRL cells (1.3 fJ on
#: CSSAL INV x1): on their smallest cycles (4-10 fJ) that is several %.
#: At T/1200 and T/3000 the 2N-2N2P AND2's 0.41 fJ (its 0->0 cycle)
#: falls to 0.20 and 0.09 fJ.
STEPS = 600
#: Integration methods in the order tried: a bench whose run stops short is
#: run again with the next (trapezoidal first: Gear's step collapses on
#: ECRL's first VPC edge; Gear where the trapezoidal rule rings).
METHODS = ("trap", "gear")
#: Relative tolerance of the transient (energies cancel to a few fJ of
#: +-100 fJ ramps: tighter than the default 1e-3).
RELTOL = 1e-4


class DeckError(RuntimeError):
    pass


def environment() -> dict:
    """ngspice's environment: the kit's .spiceinit reads PDK and PDK_ROOT;
    one OpenMP thread a run (parallelism comes from sessions)."""
    env = dict(os.environ)
    env.update(PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parent),
               OMP_NUM_THREADS="1", OMP_WAIT_POLICY="passive")
    return env


def ports(spice: Path, cell: str) -> list:
    """The subcircuit's port order, from its .subckt line (continuations
    included)."""
    lines = Path(spice).read_text().splitlines()
    for i, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" \
                and words[1] == cell:
            out = words[2:]
            for more in lines[i + 1:]:
                if not more.startswith("+"):
                    break
                out += more[1:].split()
            return [w for w in out if "=" not in w]
    raise DeckError(f"{spice}: no .subckt {cell}")


@dataclass
class Bench:
    cell: str
    inputs: tuple          # true input names, in order
    vectors: list          # one input vector per cycle (cycle 0 warm-up)

    @property
    def cycles(self) -> int:
        return len(self.vectors)


def pwl(pts) -> str:
    body = " ".join(f"{t:.7e} {v:.5g}" for t, v in pts)
    # continuation lines of at most ~80 characters
    words, lines, cur = body.split(" "), [], "PWL("
    for a, b in zip(words[::2], words[1::2]):
        item = f"{a} {b}"
        if len(cur) + len(item) > 78:
            lines.append(cur.rstrip())
            cur = "+ "
        cur += item + " "
    return "\n".join(lines + [cur.rstrip() + ")"])


def instance(name: str, cell: str, spice: Path, conn: dict) -> str:
    order = ports(spice, cell)
    missing = [p for p in order if p not in conn]
    if missing:
        raise DeckError(f"{spice}: port(s) {', '.join(missing)} of {cell} "
                        "not connected by the bench")
    return f"X{name} " + " ".join(conn[p] for p in order) + f" {cell}"


def clock_node(kind: str, k: int) -> str:
    return f"{kind.lower()}{k}"


def bench_deck(b: Bench, netlists: dict, corner: st.Corner,
               method: str = METHODS[0]) -> str:
    """The circuit of one bench."""
    T, vdd, n = 1 / st.FREQ, corner.vdd, b.cycles
    files = sorted({Path(netlists[b.cell]).resolve(),
                    Path(netlists[st.DRIVER]).resolve()})
    out = [f"* zadiab verification bench {b.cell}, {corner.name}, "
           f"{st.FREQ / 1e6:g} MHz",
           f".lib cornerMOShv.lib {corner.models}", f".temp {corner.temp:g}",
           # a 1 Tohm leak at every node keeps the time step alive where a
           # node floats in the wait quarter
           f".option method={method} reltol={RELTOL:g} rshunt=1e12"]
    out += [f".include {f}" for f in files]
    for k in range(PHASES):
        for kind in CLOCK_NETS:
            node = clock_node(kind, k)
            out.append(f"V{node} {node} 0 " +
                       pwl(st.clock(kind, k, T, vdd, n)))
    out.append(f"Vvnw vnw 0 {vdd:g}")

    def stage(name, cell, phase, conn):
        conn = dict(conn, VSS="0", VNW="vnw")
        for kind in CLOCK_NETS:
            conn[kind] = clock_node(kind, phase)
        return instance(name, cell, netlists[cell], conn)
    cut = {"Y": "y", "Y_N": "y_n"}
    for i, a in enumerate(b.inputs):
        bits = [v[i] for v in b.vectors]
        low = a.lower()
        out.append(f"Vd_{low} d_{low} 0 " + pwl(st.rail(bits, T, vdd)))
        out.append(f"Vd_{low}_n d_{low}_n 0 " +
                   pwl(st.rail([1 - x for x in bits], T, vdd)))
        out.append(stage(f"drv_{low}", st.DRIVER, st.DRIVER_PHASE,
                         {"A": f"d_{low}", "A_N": f"d_{low}_n",
                          "Y": f"o_{low}", "Y_N": f"o_{low}_n"}))
        for s in ("", "_n"):
            out.append(f"Vin_{low}{s} o_{low}{s} p_{low}{s} 0")
        cut[a], cut[a + "_N"] = f"p_{low}", f"p_{low}_n"
    out.append(stage("cut", b.cell, st.CUT_PHASE, cut))
    for j in range(st.FANOUT):
        out.append(stage(f"load{j}", st.DRIVER, st.LOAD_PHASE,
                         {"A": "y", "A_N": "y_n", "Y": f"l{j}",
                          "Y_N": f"l{j}_n"}))
    return "\n".join(out) + "\n.end\n"


def probes(b: Bench) -> list:
    """What each run writes: the CUT's clock voltages and currents, its
    outputs, its input pins' currents."""
    k = st.CUT_PHASE
    vec = ["v(y)", "v(y_n)"]
    for kind in CLOCK_NETS:
        node = clock_node(kind, k)
        vec += [f"v({node})", f"i(v{node})"]
    for a in b.inputs:
        vec += [f"i(vin_{a.lower()})", f"i(vin_{a.lower()}_n)"]
    return vec


#: One bench of a session: read it, simulate it, write the probes as a
#: binary rawfile, free its vectors and circuit (a session of many benches
#: otherwise grows by each one's).
JOB = """source {cir}
tran {step:.5e} {stop:.5e} 0 {step:.5e}
write {raw} {vectors}
destroy all
remcirc"""


def session_deck(jobs: list) -> str:
    """One ngspice session over jobs (circuit file, rawfile, cycles,
    probes)."""
    T = 1 / st.FREQ
    body = "\n".join(JOB.format(cir=cir, raw=raw, step=T / STEPS,
                                stop=cycles * T, vectors=" ".join(vec))
                     for cir, raw, cycles, vec in jobs)
    return ("* zadiab verification session\n.control\nset filetype=binary\n"
            f"{body}\nquit\n.endc\n.end\n")


def run_session(folder: Path, name: str, jobs: list) -> Path:
    """Write and run one session in ``folder`` (the kit's .spiceinit beside
    it, one thread a run); returns its log."""
    tools.spiceinit(SPICEINIT, folder)
    deck = folder / f"{name}.sp"
    deck.write_text(session_deck(jobs))
    p = tools.run(["ngspice", "-b", deck.name], cwd=folder,
                  env=environment(), capture_output=True, text=True)
    log = folder / f"{name}.log"
    # a run that stops short is found in its rawfile (and run again with
    # the next method), so the exit status is only logged
    log.write_text(p.stdout + p.stderr + f"\nexit status {p.returncode}\n")
    return log


_SAFE = re.compile(r"[^A-Za-z0-9_]")


def write_bench(folder: Path, b: Bench, netlists: dict, corner: st.Corner,
                method: str) -> tuple:
    """The bench's circuit file; returns the session job for it."""
    stem = _SAFE.sub("_", f"{b.cell}_{corner.name}_{method}")
    cir = folder / f"{stem}.cir"
    folder.mkdir(parents=True, exist_ok=True)
    cir.write_text(bench_deck(b, netlists, corner, method))
    return (cir.name, f"{stem}.raw", b.cycles, probes(b))
