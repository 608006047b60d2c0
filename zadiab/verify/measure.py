"""Figures of one bench run, as docs/characterisation.md ("Definitions")
defines them.

Cycle j is [jT, (j+1)T); cycle 0 warms up.  A counted cycle j belongs,
for every input, to the transition that input makes from cycle j-1's
vector to cycle j's (0->0, 0->1, 1->0 or 1->1).  The CUT sits on phase 1:
its VPC starts to rise at jT + q (q = T/4).  Every current a source delivers
is -i(V) in ngspice's sign; the input pins' 0 V sources read the current
into the pin directly.  Energies integrate v x i exactly for v and i
linear between the simulator's time points (each step's integral of the
product of two straight lines), per cycle.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np

from ..arch import CLOCK_NETS, PHASES
from . import stimulus as st

#: Output levels (fractions of VDD) of a valid value in the hold quarter.
HIGH, LOW = 0.9, 0.1
#: Where a transition starts and ends (fractions of VDD).
SLEW = (0.1, 0.9)
#: An input's transitions from one cycle's bit to the next's.
TRANSITIONS = {(0, 0): "0->0", (0, 1): "0->1", (1, 0): "1->0",
               (1, 1): "1->1"}


class MeasureError(ValueError):
    pass


@dataclass
class Figures:
    cell: str
    corner: str
    vdd: float
    vectors: list
    #: Y's value per counted cycle: 1, 0 or None (not a dual-rail value)
    values: list = field(default_factory=list)
    energy: np.ndarray = None       # J per counted cycle, the CUT's clocks
    peak: np.ndarray = None         # A per counted cycle, |i| of VPC
    #: per output pin: cell_rise, rise_transition, cell_fall,
    #: fall_transition (s), rise_power, fall_power (J); None if no cycle
    pins: dict = field(default_factory=dict)
    cin: dict = field(default_factory=dict)     # input rail -> F
    cclk: dict = field(default_factory=dict)    # clock pin -> F

    @property
    def mean(self):
        return float(self.energy.mean())

    @property
    def emin(self):
        return float(self.energy.min())

    @property
    def emax(self):
        return float(self.energy.max())

    @property
    def ned(self):
        return (self.emax - self.emin) / self.emax

    @property
    def nsd(self):
        return float(self.energy.std()) / self.mean


def integral(t, y, a, b):
    """Integral of y over [a, b], y linear between samples."""
    c = _cumulative(t, y)
    return float(np.interp(b, t, c) - np.interp(a, t, c))


def _cumulative(t, y):
    return np.concatenate(([0.0], np.cumsum(np.diff(t) * (y[1:] + y[:-1]) /
                                            2)))


def energy_cumulative(t, v, i):
    """Running integral of v x i with both linear over each step:
    h (v0 i0 / 3 + v1 i1 / 3 + (v0 i1 + v1 i0) / 6)."""
    h = np.diff(t)
    v0, v1, i0, i1 = v[:-1], v[1:], i[:-1], i[1:]
    step = h * ((v0 * i0 + v1 * i1) / 3 + (v0 * i1 + v1 * i0) / 6)
    return np.concatenate(([0.0], np.cumsum(step)))


def rise_time(t, y, level, a, b):
    """First time in [a, b] where y rises through level (linear between
    samples), or None."""
    lo, hi = np.searchsorted(t, a), np.searchsorted(t, b, side="right")
    tt, yy = t[lo:hi], y[lo:hi]
    k = np.nonzero((yy[:-1] < level) & (yy[1:] >= level))[0]
    if not k.size:
        return None
    k = k[0]
    return float(tt[k] + (level - yy[k]) * (tt[k + 1] - tt[k]) /
                 (yy[k + 1] - yy[k]))


def figures(w: dict, cell: str, corner: st.Corner, inputs: tuple,
            vectors: list) -> Figures:
    """Every figure of a bench run (w: the rawfile's variables)."""
    T, vdd = 1 / st.FREQ, corner.vdd
    q = T / PHASES
    k = st.CUT_PHASE
    t = w["time"]
    n = len(vectors)
    if t[-1] < n * T * (1 - 1e-9):
        raise MeasureError(f"{cell}, {corner.name}: the run stops at "
                           f"{t[-1]:.4g} s of {n * T:.4g} s")
    f = Figures(cell, corner.name, vdd, vectors)
    y, yn = w["v(y)"], w["v(y_n)"]
    counted = range(1, n)
    # value in the middle of the hold quarter
    for j in counted:
        tm = j * T + k * q + 1.5 * q
        vy, vyn = np.interp(tm, t, y), np.interp(tm, t, yn)
        if vy > HIGH * vdd and vyn < LOW * vdd:
            f.values.append(1)
        elif vyn > HIGH * vdd and vy < LOW * vdd:
            f.values.append(0)
        else:
            f.values.append(None)
    # energy per cycle from the CUT's four clocks, peak VPC current
    cum = sum(energy_cumulative(t, w[f"v({kind.lower()}{k})"],
                                -w[f"i(v{kind.lower()}{k})"])
              for kind in CLOCK_NETS)
    edges = T * np.arange(1, n + 1)
    f.energy = np.diff(np.interp(edges, t, cum))
    ivpc = np.abs(w[f"i(vvpc{k})"])
    f.peak = np.array([ivpc[(t >= j * T) & (t < (j + 1) * T)].max()
                       for j in counted])
    # arcs: VPC through VDD/2 to a rising output through VDD/2, searched
    # from the start of the evaluate quarter to the end of the hold quarter
    vpc = w[f"v(vpc{k})"]
    rises = {}
    for name, wave in (("Y", y), ("Y_N", yn)):
        out = []
        for j in counted:
            a, b = j * T + k * q, j * T + k * q + 2 * q
            t0 = rise_time(t, vpc, vdd / 2, a, b)
            t50 = rise_time(t, wave, vdd / 2, a, b)
            t10 = rise_time(t, wave, SLEW[0] * vdd, a, b)
            t90 = rise_time(t, wave, SLEW[1] * vdd, a, b)
            out.append((None if None in (t0, t50) else t50 - t0,
                        None if None in (t10, t90) else t90 - t10))
        rises[name] = out
    comp = {"Y": "Y_N", "Y_N": "Y"}
    for name in ("Y", "Y_N"):
        # Z's value per cycle: Y's, or its complement for Y_N
        zval = [None if v is None else (v if name == "Y" else 1 - v)
                for v in f.values]
        ones = [i for i, v in enumerate(zval) if v == 1]
        zeros = [i for i, v in enumerate(zval) if v == 0]
        f.pins[name] = {
            "cell_rise": _mean(rises[name][i][0] for i in ones),
            "rise_transition": _mean(rises[name][i][1] for i in ones),
            "cell_fall": _mean(rises[comp[name]][i][0] for i in zeros),
            "fall_transition": _mean(rises[comp[name]][i][1] for i in zeros),
            # each cycle is an event on both pins: half its energy a pin
            "rise_power": _half(_mean(f.energy[i] for i in ones)),
            "fall_power": _half(_mean(f.energy[i] for i in zeros))}
    # input rails: charge into the pin over the driver's evaluate quarter
    # of the cycles in which the rail rises
    for i, a in enumerate(inputs):
        for s, bit in (("", 1), ("_N", 0)):
            cur = w[f"i(vin_{a.lower()}{s.lower()})"]
            qs = [integral(t, cur, j * T + st.DRIVER_PHASE * q,
                           j * T + (st.DRIVER_PHASE + 1) * q)
                  for j in counted if vectors[j][i] == bit]
            if qs:
                f.cin[a + s] = float(np.mean(qs)) / vdd
    # clock pins: charge over each rising ramp of the cycle, over VDD; a
    # ramp is taken where it falls nearest the cycle (DISCHG rises just
    # before the cycle's start, CX right at it)
    for kind in CLOCK_NETS:
        r0, r1 = st.RISING[kind]
        start = ((r0 * T + k * q + T / 2) % T) - T / 2
        cur = -w[f"i(v{kind.lower()}{k})"]
        qs = [integral(t, cur, j * T + start, j * T + start + (r1 - r0) * T)
              for j in counted]
        f.cclk[kind] = float(np.mean(qs)) / vdd
    return f


def per_transition(f: Figures, inputs: tuple) -> dict:
    """(input, transition) -> (mean energy J, largest peak A, cycles) over
    the counted cycles in which the input made that transition."""
    groups = {}
    for j in range(1, len(f.vectors)):
        for i, a in enumerate(inputs):
            tr = TRANSITIONS[(f.vectors[j - 1][i], f.vectors[j][i])]
            groups.setdefault((a, tr), []).append(j - 1)
    return {key: (float(f.energy[ix].mean()), float(f.peak[ix].max()),
                  len(ix)) for key, ix in groups.items()}


def _half(x):
    return None if x is None else x / 2


def _mean(xs):
    xs = [x for x in xs if x is not None]
    return float(np.mean(xs)) if xs else None


def record(f: Figures, inputs: tuple) -> dict:
    """The figures in the views' units (ns, pF, pJ; fJ and uA as in
    reports/security.csv), as plain data."""
    ns = lambda x: None if x is None else x * 1e9     # noqa: E731
    pj = lambda x: None if x is None else x * 1e12    # noqa: E731
    pins = {}
    for name, p in f.pins.items():
        pins[name] = {k: (pj(v) if k.endswith("power") else ns(v))
                      for k, v in p.items()}
    return {"inputs": list(inputs), "vectors": [list(v) for v in f.vectors],
            "values": f.values, "pins": pins,
            "cin": {k: v * 1e12 for k, v in f.cin.items()},
            "cclk": {k: v * 1e12 for k, v in f.cclk.items()},
            "energy_fj": [e * 1e15 for e in f.energy],
            "mean_e_fj": f.mean * 1e15, "min_e_fj": f.emin * 1e15,
            "max_e_fj": f.emax * 1e15, "ned": f.ned, "nsd": f.nsd,
            "peak_vpc_ua": float(f.peak.max()) * 1e6,
            "peak_ua": [p * 1e6 for p in f.peak],
            # "<input> <transition>" -> mean energy (fJ), largest peak VPC
            # current (uA), cycles
            "transitions": {f"{a} {tr}": {"mean_e_fj": e * 1e15,
                                          "peak_vpc_ua": p * 1e6,
                                          "cycles": n}
                            for (a, tr), (e, p, n) in
                            sorted(per_transition(f, inputs).items())}}
