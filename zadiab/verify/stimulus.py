"""Clock waveforms, ideal input data and the order of input vectors.

The clocking is the documented one (docs/characterisation.md, "Clocking"),
written here as breakpoints in fractions of the period T, from the start
of the stage's VPC rise (the start of its evaluate quarter); phase k is
phase 0 delayed by k quarters.  At 10 MHz: VPC rises 0-25 ns, high to 50,
falls to 75; EVAL rises 0-25, falls 25-50; DISCHG rises 71.875-75, high
to 103.125, falls to 106.25; CX rises 75-76.5625, high to 78.125, falls to
79.6875.

The vectors: an Eulerian circuit of the complete directed graph (loops
included) on the 2**n input vectors, found by Hierholzer's algorithm taking
each vector's successors from the highest down, so every ordered pair of
vectors is one transition; cycle 0 (warm-up) holds the circuit's start,
which is also its end.
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass

from ..arch import CLOCK_NETS, PHASES

#: Breakpoints (fraction of T from the stage's VPC starting to rise, level
#: as a fraction of VDD) of one period of each clock of a stage.
SHAPES = {
    "VPC": ((0.0, 0.0), (0.25, 1.0), (0.5, 1.0), (0.75, 0.0)),
    "EVAL": ((0.0, 0.0), (0.25, 1.0), (0.5, 0.0)),
    "DISCHG": ((0.71875, 0.0), (0.75, 1.0), (1.03125, 1.0), (1.0625, 0.0)),
    "CX": ((0.75, 0.0), (0.765625, 1.0), (0.78125, 1.0), (0.796875, 0.0)),
}
#: Where each clock rises (fractions of T from the stage's VPC starting to
#: rise, modulo T): the clock pin capacitance's windows.
RISING = {kind: (SHAPES[kind][0][0] % 1.0, SHAPES[kind][1][0] % 1.0 or 1.0)
          for kind in CLOCK_NETS}
#: Phases of the bench (docs/characterisation.md, "Benches").
DRIVER_PHASE, CUT_PHASE, LOAD_PHASE = 0, 1, 2
#: Loads on each output pair.
FANOUT = 2
#: The driver of every input and the load of every output.
DRIVER = "zadiab_cssal_invbuf_x1"
FREQ = 10e6


@dataclass(frozen=True)
class Corner:
    name: str
    models: str      # section of the kit's cornerMOShv.lib
    vdd: float
    temp: float


#: The documented corners (docs/characterisation.md, "Benches" and
#: "Liberty").
CORNERS = {"typ": Corner("typ", "mos_tt", 3.3, 25.0),
           "slow": Corner("slow", "mos_ss", 3.0, 125.0),
           "fast": Corner("fast", "mos_ff", 3.6, -40.0)}


def clock(kind: str, phase: int, T: float, vdd: float, cycles: int) -> list:
    """(t, v) breakpoints of a clock of ``phase`` over [0, cycles T], the
    periodic pattern continued back before t = 0 (the run starts in the
    clocks' steady state)."""
    shape = SHAPES[kind]
    off = phase * T / PHASES
    pts = []
    for j in range(-2, cycles + 2):
        for f, lv in shape:
            pts.append((off + (j + f) * T, lv * vdd))
    return window(pts, cycles * T)


def rail(bits: list, T: float, vdd: float) -> list:
    """An ideal rail written by a phase-3 stage: in cycle j it follows the
    phase-3 VPC of the period before (rising over the last quarter of cycle
    j-1, high over the first of cycle j, falling over the second) when
    bits[j] is 1, and stays at 0 V otherwise."""
    q = T / PHASES
    pts = [(-T, 0.0)]
    for j, b in enumerate(bits):
        if b:
            t0 = j * T - q
            pts += [(t0, 0.0), (t0 + q, vdd), (t0 + 2 * q, vdd),
                    (t0 + 3 * q, 0.0)]
    pts.append((len(bits) * T + T, 0.0))
    return window(pts, len(bits) * T)


def window(pts: list, tstop: float) -> list:
    """The piecewise-linear curve through ``pts`` on [0, tstop]: its value
    at both ends interpolated, repeated times dropped."""
    pts = sorted(pts)

    def at(t):
        for (t0, v0), (t1, v1) in zip(pts, pts[1:]):
            if t0 <= t <= t1 and t1 > t0:
                return v0 + (v1 - v0) * (t - t0) / (t1 - t0)
        return pts[-1][1] if t > pts[-1][0] else pts[0][1]
    out = [(0.0, at(0.0))]
    for t, v in pts:
        if 0.0 < t < tstop and t - out[-1][0] > 1e-15:
            out.append((t, v))
    out.append((tstop, at(tstop)))
    return out


def circuit(n_inputs: int) -> list:
    """A closed walk over the 2**n input vectors that takes every ordered
    pair (loops included) once: 4**n + 1 vectors, first = last."""
    vecs = list(itertools.product((0, 1), repeat=n_inputs))
    if n_inputs == 0:
        # a constant: its one vector, four counted cycles
        return [()] * 5
    # successors still unused, highest first (popped from the end)
    left = {v: sorted(vecs) for v in vecs}
    start = vecs[0]
    stack, walk = [start], []
    while stack:
        v = stack[-1]
        if left[v]:
            stack.append(left[v].pop())
        else:
            walk.append(stack.pop())
    return walk[::-1]


def vectors(n_inputs: int) -> list:
    """The input vector of every cycle: cycle 0 (warm-up) holds the walk's
    start, so the transitions into cycles 1 .. 4**n are all ordered pairs."""
    return circuit(n_inputs)


def pairs(vecs: list) -> set:
    """The ordered pairs (previous vector, vector) of the counted cycles."""
    return {(vecs[j - 1], vecs[j]) for j in range(1, len(vecs))}
