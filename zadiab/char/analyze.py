"""From the benches' waveforms to figures: function, timing, energy.

For every cell (bench) and every cycle j >= 1 (cycle 0 warms up):

* value and function: in the middle of the CUT's hold quarter Y above
  ``HIGH`` x VDD and Y_N below ``LOW`` x VDD is 1, the other way round 0,
  anything else a failure, as is a value other than the cell's function;
* energy per cycle drawn from the CUT's own clocks (VPC, DISCHG, EVAL, CX
  of its phase, which only the CUT uses) and from all sixteen clock sources of
  the bench together (drivers and loads included); peak supply current of
  the CUT's VPC and of all clocks together;
* per output pin Z (Y, Y_N) the arcs of VPC rising (``ARCS``):
  cell_rise and rise_transition over the cycles whose value of Z is 1 (Z
  rises), cell_fall and fall_transition over those whose value of Z is 0
  (Z's logical fall: its complement rises), VDD/2 to VDD/2 and 10 % to
  90 %; rise_energy and fall_energy, the mean CUT energy of the same two
  groups of cycles;
* input pin capacitance: the charge the driver pushes into the pin while it
  rises, over VDD.

The per-transition tables group cycles by the transition (0->0, 0->1,
1->0, 1->1) of each input; NED and NSD are taken over all cycles' CUT
energy (zadiab.metrics).  docs/characterisation.md, Definitions, is what
each figure means.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from pathlib import Path

import numpy as np

from .. import metrics
from . import clocks
from .bench import CUT_PHASE, DRIVER_PHASE, METER_C

#: An output's value (docs/characterisation.md, Definitions): the high rail
#: above HIGH x VDD, the low one below LOW x VDD.
HIGH, LOW = 0.9, 0.1
#: The low rail must still be below this (x VDD) at the end of the hold
#: quarter (hold_fails).
HOLD_LOW = 0.2
OUTPUTS = ("Y", "Y_N")
#: The figures of each output pin's arc, s and J.
ARCS = ("cell_rise", "rise_transition", "cell_fall", "fall_transition",
        "rise_energy", "fall_energy")


def reached(path, t_end: float) -> bool:
    """Whether the waveforms at ``path`` (wrdata) reach ``t_end``: the
    transient did not stop short.  Reads only the last line."""
    path = Path(path)
    if not path.exists():
        return False
    with open(path, "rb") as fh:
        fh.seek(max(0, path.stat().st_size - 4096))
        last = (fh.read().splitlines() or [b""])[-1].split()
    try:
        return float(last[0]) >= t_end * (1 - 1e-6)
    except (IndexError, ValueError):     # no row written: the header
        return False


def load(path) -> tuple:
    """(time, {vector name (lower case): values}) from an ngspice wrdata
    file (single scale, with names); repeated time points dropped."""
    with open(path) as f:
        names = f.readline().split()
    data = np.loadtxt(path, skiprows=1)
    t = data[:, 0]
    keep = np.concatenate([[True], np.diff(t) > 0])
    cols = {n.lower(): data[keep, i] for i, n in enumerate(names)}
    return t[keep], cols


@dataclass
class CellResult:
    cell: str
    corner: str
    freq: float
    vdd: float
    inputs: tuple
    vectors: list
    fails: list = field(default_factory=list)   # cycles with a wrong output
    #: Y read in the hold phase of cycles 1 .. n-1: 1, 0, or None when
    #: Y and Y_N are not a valid dual-rail pair
    outputs: list = field(default_factory=list)
    e_cut: np.ndarray = None      # J per cycle, CUT's own three clocks
    e_vpc: np.ndarray = None      # J per cycle, CUT's power clock alone
    e_dis: np.ndarray = None      # J per cycle, CUT's DISCHG alone
    e_eval: np.ndarray = None     # J per cycle, CUT's EVAL alone
    e_cx: np.ndarray = None       # J per cycle, CUT's CX alone
    e_all: np.ndarray = None      # J per cycle, all twelve clock sources
    p_cut: np.ndarray = None      # A, peak of the CUT's VPC current
    p_all: np.ndarray = None      # A, peak of all clocks' current together
    #: output pin -> {ARCS name: s or J, None without such cycles}
    arcs: dict = field(default_factory=dict)
    cin: dict = field(default_factory=dict)  # pin -> F
    cclk: dict = field(default_factory=dict)  # clock pin -> F (charge/VDD)
    hold: list = None             # hold benches: cycles that lost the hold

    @property
    def ned(self):
        return metrics.ned(self.e_cut)

    @property
    def nsd(self):
        return metrics.nsd(self.e_cut)

    def by_transition(self) -> dict:
        """(input, transition) -> (mean energy, max peak, cycles)."""
        labels = metrics.transitions([v for v in self.vectors])
        out = {}
        # labels[j-1] is the transition into cycle j
        for j in range(1, len(self.vectors)):
            for i, name in enumerate(self.inputs):
                key = (name, labels[j - 1][i])
                out.setdefault(key, []).append(j)
        res = {}
        for key, js in out.items():
            js = [j for j in js if j - 1 < len(self.e_cut)]
            e = self.e_cut[[j - 1 for j in js]]
            p = self.p_cut[[j - 1 for j in js]]
            res[key] = (float(e.mean()), float(p.max()), len(js))
        return res


def analyse(t, cols, bench, corner, T, function) -> CellResult:
    b = bench
    vdd = corner.vdd
    n = len(b.vectors)
    r = CellResult(b.cell, corner.name, 1 / T, vdd, b.inputs, b.vectors)
    col = lambda key: cols[b.probes[key].lower()]  # noqa: E731
    # function in the middle of the CUT's hold phase of each cycle
    q = T / clocks.PHASES
    y, yn = col("Y"), col("Y_N")
    for j in range(1, n):
        tm = j * T + (CUT_PHASE + 1.5) * q
        want = function(*b.vectors[j])
        vy, vyn = np.interp(tm, t, y), np.interp(tm, t, yn)
        r.outputs.append(1 if vy > HIGH * vdd and vyn < LOW * vdd else
                         0 if vyn > HIGH * vdd and vy < LOW * vdd else None)
        hi, lo = (vy, vyn) if want else (vyn, vy)
        if not (hi > HIGH * vdd and lo < LOW * vdd):
            r.fails.append((j, b.vectors[j], round(float(vy), 3),
                            round(float(vyn), 3)))
    # energies and peaks, cycles 1 .. n-1; delivered current = -i(V)
    k = CUT_PHASE
    cut_src = [f"{kind}{k}" for kind in clocks.KINDS]
    all_src = [f"{kind}{p}" for p in range(clocks.PHASES)
               for kind in clocks.KINDS]

    def energy(srcs):
        # the meters' readings at the cycle edges (zadiab.char.bench)
        edges = T * np.arange(1, n + 1)
        return sum(np.diff(np.interp(edges, t, col("e_" + s))) *
                   METER_C for s in srcs)

    r.e_cut = energy(cut_src)
    r.e_vpc = energy([f"VPC{k}"])
    r.e_dis = energy([f"DISCHG{k}"])
    r.e_eval = energy([f"EVAL{k}"])
    r.e_cx = energy([f"CX{k}"])
    # all sixteen clocks: v x i sampled and integrated per cycle.  Not the
    # meters: a clock that starts high draws a leakage current at the
    # operating point, which parks its meter at v x i x R (hundreds of MV),
    # beyond what the relative tolerance resolves; the sampled integral is
    # good to a few fJ, enough for this context figure.
    edges = T * np.arange(1, n + 1)
    r.e_all = sum(_cycle_energy(t, col(f"v_{s}"), -col(f"i_{s}"), edges)
                  for s in all_src)
    r.p_cut = metrics.cycle_peaks(t, -col(f"i_VPC{k}"), T, T, n - 1)
    i_all = sum(-col("i_" + s) for s in all_src)
    r.p_all = metrics.cycle_peaks(t, i_all, T, T, n - 1)
    # per output pin and edge: the rail that rises in a cycle gives its own
    # pin's rise and its complement's (logical) fall
    vpc = col(f"v_VPC{k}")
    rails = {"Y": y, "Y_N": yn}
    delay = {1: ([], [], []), 0: ([], [], [])}   # value -> (tcq, tr, cycle)
    for j in range(1, n):
        v = r.outputs[j - 1]
        if v is None:
            continue
        a, bnd = j * T + k * q, j * T + (k + 2) * q
        out = rails["Y" if v else "Y_N"]
        t50c = _cross(t, vpc, vdd / 2, a, bnd)
        t50 = _cross(t, out, vdd / 2, a, bnd)
        t10 = _cross(t, out, 0.1 * vdd, a, bnd)
        t90 = _cross(t, out, 0.9 * vdd, a, bnd)
        if None not in (t50c, t50):
            delay[v][0].append(t50 - t50c)
        if None not in (t10, t90):
            delay[v][1].append(t90 - t10)
        delay[v][2].append(j)

    def mean(xs):
        return float(np.mean(xs)) if len(xs) else None
    for pin in OUTPUTS:
        up, down = (1, 0) if pin == "Y" else (0, 1)   # Z's value 1, 0
        r.arcs[pin] = {
            "cell_rise": mean(delay[up][0]),
            "rise_transition": mean(delay[up][1]),
            "cell_fall": mean(delay[down][0]),
            "fall_transition": mean(delay[down][1]),
            "rise_energy": mean(r.e_cut[[j - 1 for j in delay[up][2]]]),
            "fall_energy": mean(r.e_cut[[j - 1 for j in delay[down][2]]])}
    # clock pins: the charge each of the CUT's clocks delivers while it
    # rises, over VDD (an effective capacitance, data averaged)
    wait = ((k + 3) % clocks.PHASES) * q
    rising = {"VPC": (k * q, (k + 1) * q), "EVAL": (k * q, (k + 1) * q)}
    for kind, (start, rise, _, _) in (("DISCHG", clocks.DISCHG_PULSE),
                                   ("CX", clocks.CX_PULSE)):
        rising[kind] = (wait + start * q, wait + (start + rise) * q)
    for kind, (a0, a1) in rising.items():
        cur = -col(f"i_{kind}{k}")
        qs = [_charge(t, cur, j * T + a0, j * T + a1) for j in range(1, n)]
        r.cclk[kind] = float(np.mean(qs)) / vdd
    # input capacitance: charge into a rising pin during the driver's
    # evaluate phase
    for i, name in enumerate(b.inputs):
        for s, bit in (("", 1), ("_N", 0)):
            qs = []
            cur = col(f"i_in_{name}{s}")
            for j in range(1, n):
                if b.vectors[j][i] != bit:
                    continue
                a = j * T + DRIVER_PHASE * q
                qs.append(_charge(t, cur, a, a + q))
            if qs:
                r.cin[name + s] = float(np.mean(qs)) / vdd
    return r


def hold_fails(t, cols, bench, corner, T, function) -> list:
    """Cycles whose low output is not back below HOLD_LOW x VDD at the end of
    the hold phase (the bench's aggressor kicked it late in the hold, when
    only the cross-coupled latch holds it)."""
    q = T / clocks.PHASES
    b = bench
    y, yn = cols[b.probes["Y"].lower()], cols[b.probes["Y_N"].lower()]
    bad = []
    for j in range(1, len(b.vectors)):
        te = j * T + (CUT_PHASE + 2) * q - q / 100
        low = yn if function(*b.vectors[j]) else y
        v = float(np.interp(te, t, low))
        if v > HOLD_LOW * corner.vdd:
            bad.append((j, round(v, 3)))
    return bad


def _cross(t, y, level, a, b):
    """First time in [a, b] where y rises through level."""
    m = (t >= a) & (t <= b)
    tt, yy = t[m], y[m]
    idx = np.nonzero((yy[:-1] < level) & (yy[1:] >= level))[0]
    if not len(idx):
        return None
    i = idx[0]
    return float(tt[i] + (level - yy[i]) * (tt[i + 1] - tt[i]) /
                 (yy[i + 1] - yy[i]))


def _cycle_energy(t, v, i, edges):
    """Energy delivered (v x i integrated) between consecutive edges."""
    p = v * i
    cum = np.concatenate(([0.0], np.cumsum(np.diff(t) * (p[1:] + p[:-1]) /
                                            2)))
    return np.diff(np.interp(edges, t, cum))


def _charge(t, i, a, b):
    m = (t >= a) & (t <= b)
    # i(V) of the 0 V source runs from the driver into the pin
    return float(np.trapezoid(i[m], t[m]))
