"""The four-phase clocking of CSSAL stages, as piecewise-linear waveforms.

Phase k (0..3) of a period T, all times modulo T, quarter q = T/4:

* ``VPC``, the trapezoidal power clock: rises over [k q, (k+1) q]
  (evaluate), stays high over [(k+1) q, (k+2) q] (hold), falls over
  [(k+2) q, (k+3) q] (recovery) and stays low over [(k+3) q, (k+4) q]
  (wait).  Phase k+1 is phase k delayed by a quarter period: 90 degrees.
* ``DISCHG`` (``DISCHG_PULSE``) rises over the last eighth of the
  recovery quarter (VPC is below VDD/8 there, under |Vtp|: the high output
  no longer follows it and nothing more comes back), is high from the
  start of the wait into the first eighth of the next evaluate quarter and
  falls over the next eighth: it empties the outputs and internal nodes
  (and opens MP1 again).  The output the recovery left high (about |Vtp|)
  drives the next stage's inputs in that stage's recovery: DISCHG takes it
  down before the wait.  High into the evaluate quarter, it holds the
  outputs while the stages this one drives start their wait.
* ``CX`` (``CX_PULSE``) is a short pulse while DISCHG is fully high, at
  the start of the wait (high from its first to its second sixteenth, low
  again by its third): Cx joins Y and Y_N while DISCHG holds them at 0 V,
  and its edges meet two outputs in the same state, before the inputs
  (the driving stage's evaluate) have risen far.  The earlier CX, a pulse
  before DISCHG, let the outputs share the recovered charge and rest at
  about |Vtp|/2, on the next stage's input rails in its recovery; the next
  stage paid for that by a data-dependent amount (docs/characterisation.md,
  Clocking).
* ``EVAL`` rises with VPC during evaluate and falls during hold, when the
  latch has taken over.

A stage on phase k evaluates while its inputs (phase k-1) hold: its output
is valid one phase after its inputs.
"""
from __future__ import annotations

from ..arch import PHASES  # noqa: F401  (one home: zadiab.arch)


#: (start, rise, high, fall) of the CX and DISCHG pulses, in quarters from
#: the start of the wait (a negative start: in the recovery quarter before
#: it).  DISCHG: rises over the recovery's last eighth, high until an
#: eighth into the evaluate quarter, falls over the next eighth.  CX:
#: rises over the wait's first sixteenth, high for a sixteenth, falls over
#: the next.
CX_PULSE = (0.0, 0.0625, 0.0625, 0.0625)
DISCHG_PULSE = (-0.125, 0.125, 1.125, 0.125)
KINDS = ("VPC", "DISCHG", "EVAL", "CX")


def _quarter(T):
    return T / PHASES


def _pulse(q, start, rise, high, fall):
    """The pulse's four corners (low elsewhere: ``pwl`` joins the periods'
    corners, so a pulse may start before the wait or end after it)."""
    t0 = start * q
    return [(t0, 0), (t0 + rise * q, 1), (t0 + (rise + high) * q, 1),
            (t0 + (rise + high + fall) * q, 0)]


def segments(kind: str, k: int, T: float, vdd: float):
    """One period of a phase-k control signal as (t, v) points from 0 to T
    (the pattern repeats every T)."""
    q = _quarter(T)
    if kind == "VPC":
        pts = [(0, 0), (q, vdd), (2 * q, vdd), (3 * q, 0), (4 * q, 0)]
        off = k * q
    elif kind in ("DISCHG", "CX"):
        pulse = DISCHG_PULSE if kind == "DISCHG" else CX_PULSE
        pts = [(t, v * vdd) for t, v in _pulse(q, *pulse)]
        off = (k + 3) * q
    elif kind == "EVAL":
        pts = [(0, 0), (q, vdd), (2 * q, 0), (4 * q, 0)]
        off = k * q
    else:
        raise ValueError(f"unknown clock signal {kind!r}")
    return [(t + off, v) for t, v in pts]


def pulse_times(kind: str, T: float) -> tuple:
    """(start, end of rise, start of fall, end of fall) of a DISCHG or CX
    pulse, in seconds from the start of its phase's evaluate quarter (VPC
    starting to rise), modulo T: start in [0, T)."""
    q = _quarter(T)
    start, rise, high, fall = DISCHG_PULSE if kind == "DISCHG" else CX_PULSE
    t0 = (3 + start) * q % T
    return (t0, t0 + rise * q, t0 + (rise + high) * q,
            t0 + (rise + high + fall) * q)


def pwl(kind: str, k: int, T: float, vdd: float, cycles: int) -> list:
    """Phase-k control signal over ``cycles`` periods from t = 0, as a
    sorted list of (t, v) (starting at 0 V at t = 0)."""
    pts = []
    for j in range(-2, cycles + 1):
        for t, v in segments(kind, k, T, vdd):
            pts.append((t + j * T, v))
    return _clip(pts, cycles * T)


def data(bits: list, T: float, vdd: float, k: int = 3) -> tuple:
    """An ideal dual-rail signal written by a phase-k stage: in cycle j the
    true rail follows phase k's VPC if bits[j] is 1 (else stays at 0) and the
    complement rail the other way round.  bits[j] is read by phase k+1 in
    cycle j (for k = 3, the phase-3 slot of cycle j-1)."""
    q = _quarter(T)
    start = (k - PHASES) * q if k + 1 >= PHASES else k * q
    true, comp = [], []
    for j, b in enumerate(bits):
        t0 = j * T + start
        shape = [(t0, 0), (t0 + q, vdd), (t0 + 2 * q, vdd), (t0 + 3 * q, 0)]
        (true if b else comp).extend(shape)
    return _clip(true, len(bits) * T), _clip(comp, len(bits) * T)


def _clip(pts, tstop):
    """Sorted, duplicate-free points on [0, tstop], the value at 0 (and at
    tstop) interpolated from the neighbours."""
    pts = sorted(pts)
    if not pts:
        return [(0.0, 0.0), (tstop, 0.0)]

    def at(t):
        if t <= pts[0][0]:
            return pts[0][1] if t == pts[0][0] else 0.0
        for (t0, v0), (t1, v1) in zip(pts, pts[1:]):
            if t0 <= t <= t1:
                return v0 if t1 == t0 else v0 + (v1 - v0) * (t - t0) / (t1 - t0)
        return 0.0
    out = [(0.0, at(0.0))]
    for t, v in pts:
        if 0 < t < tstop and t > out[-1][0] + 1e-15:
            out.append((t, v))
    out.append((tstop, at(tstop)))
    return out


def spice_pwl(pts) -> str:
    """A SPICE PWL(...) with continuation lines."""
    items = [f"{t:.6e} {v:.4g}" for t, v in pts]
    lines, cur = [], "PWL("
    for it in items:
        if len(cur) + len(it) > 70:
            lines.append(cur)
            cur = "+ "
        cur += it + " "
    lines.append(cur.rstrip() + ")")
    return "\n".join(lines)
