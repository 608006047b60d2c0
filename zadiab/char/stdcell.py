"""Context for the security figures: the nearest sg13g2_stdcell gates.

The kit's static-CMOS cells (1.2 V core devices) driven by ideal inputs
that change at the start of each cycle, through the same sequence of input
vectors as our benches, each output loaded with the same capacitance our
cell's output sees (its measured load).  Energy per cycle is taken from the
1.2 V supply; NED and NSD over the cycles.  Context, never a pass mark.
"""
from __future__ import annotations

from pathlib import Path

import numpy as np

from .. import metrics, tools
from ..drc import KIT
from . import analyze, bench

SPICE = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
VDD = 1.2
EDGE = 50e-12          # input edge time of the ideal sources
#: function -> list of (stdcell, {pin: net}); nets A, B, C (inputs), Y
#: (output) and internal nets; the kit has no majority or 3-input XOR.
NETWORKS = {
    "invbuf": [("sg13g2_buf_1", {"A": "A", "X": "Y"})],
    "and2": [("sg13g2_and2_1", {"A": "A", "B": "B", "X": "Y"})],
    "or2": [("sg13g2_or2_1", {"A": "A", "B": "B", "X": "Y"})],
    "xor2": [("sg13g2_xor2_1", {"A": "A", "B": "B", "X": "Y"})],
    "and3": [("sg13g2_and3_1", {"A": "A", "B": "B", "C": "C", "X": "Y"})],
    "xor3": [("sg13g2_xor2_1", {"A": "A", "B": "B", "X": "I1"}),
             ("sg13g2_xor2_1", {"A": "I1", "B": "C", "X": "Y"})],
}


def _ports(cell):
    for line in SPICE.read_text().splitlines():
        t = line.split()
        if t[:2] == [".subckt", cell]:
            return t[2:]
    raise KeyError(cell)


def _src(name, bits, T):
    pts = [(0.0, VDD * bits[0])]
    for j in range(1, len(bits)):
        if bits[j] != bits[j - 1]:
            t = j * T
            pts += [(t, VDD * bits[j - 1]), (t + EDGE, VDD * bits[j])]
    pts.append((len(bits) * T, VDD * bits[-1]))
    return f"V{name} {name} 0 PWL(" + " ".join(f"{t:.6e} {v:.3g}"
                                                for t, v in pts) + ")"


def simulate(functions_cload: dict, freq: float, cycles: int,
             run_dir: Path) -> dict:
    """functions_cload: function -> load capacitance (F).  Returns
    function -> {'e': energies per cycle (J), 'ned', 'nsd', 'cells'}."""
    T = 1 / freq
    lines = ["* sg13g2_stdcell context benches", ".lib cornerMOSlv.lib mos_tt",
             f".include {SPICE}", ".temp 25"]
    probes = {}
    for fn, cload in sorted(functions_cload.items()):
        if fn not in NETWORKS:
            continue
        n_in = {"invbuf": 1, "and2": 2, "or2": 2, "xor2": 2, "and3": 3,
                "xor3": 3}[fn]
        vecs = bench.vectors_for(n_in, cycles)
        p = f"{fn}."
        lines.append(f"V{p}vdd {p}vdd 0 {VDD}")
        for i, name in enumerate("ABC"[:n_in]):
            lines.append(_src(p + name, [v[i] for v in vecs], T))
        for k, (cell, pins) in enumerate(NETWORKS[fn]):
            conn = {"VDD": p + "vdd", "VSS": "0"}
            conn.update({pin: p + net for pin, net in pins.items()})
            lines.append(f"X{p}{k} " + " ".join(conn[q] for q in
                                                 _ports(cell)) + f" {cell}")
        lines.append(f"C{p}load {p}Y 0 {cload:.4e}")
        probes[fn] = (f"i(V{p}vdd)", vecs)
    vecs_all = " ".join(v for v, _ in probes.values())
    tmax = T / 2000
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {tmax:.3e} {cycles * T:.4e} 0 {tmax:.3e}",
              f"wrdata stdcell.data {vecs_all}", "quit", ".endc", ".end"]
    bench.prepare(run_dir)
    (run_dir / "stdcell.sp").write_text("\n".join(lines) + "\n")
    # bench.environment: OMP_NUM_THREADS=1, one thread a run
    pr = tools.run(["ngspice", "-b", "stdcell.sp"], cwd=run_dir,
                   env=bench.environment(), capture_output=True,
                   text=True)
    (run_dir / "stdcell.log").write_text(pr.stdout + pr.stderr)
    if pr.returncode != 0:
        raise RuntimeError(f"ngspice failed on the stdcell benches; see "
                           f"{run_dir / 'stdcell.log'}:\n"
                           + tools.ngspice_errors(pr.stdout + pr.stderr))
    t, cols = analyze.load(run_dir / "stdcell.data")
    out = {}
    for fn, (probe, vecs) in probes.items():
        i = -cols[probe.lower()]
        e = metrics.cycle_energies(t, np.full_like(t, VDD), i, T, T,
                                   len(vecs) - 1)
        out[fn] = {"e": e.tolist(), "ned": metrics.ned(e),
                   "nsd": metrics.nsd(e),
                   "cells": [c for c, _ in NETWORKS[fn]]}
    (run_dir / "stdcell.data").unlink()
    return out
