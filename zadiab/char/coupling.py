"""Mirror symmetry as the clocks see it, on the extracted netlist.

The QA deck checks that the true and complement halves are mirror images on
polygons; what a power-analysis attacker sees is charge, and charge follows
capacitance.  A clock edge that couples more into Y than into Y_N draws a
different energy depending on which of them is high, so for every clock net
of the cell (VPC, DISCHG, EVAL, CX) the extracted coupling to Y and to Y_N
must agree within ``TOL_F`` (absolute) or ``TOL_REL`` of the larger,
whichever is larger.

    python -m zadiab.char.coupling [cells]     (on build/pex/*.spice)
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

from ..arch import CLOCK_NETS

#: Tolerance on |C(Y, clock) - C(Y_N, clock)|: 0.05 fF, or 5 % of the
#: larger.  An edge of 3.3 V through 0.05 fF moves 0.17 fC, about 0.5 fJ
#: at VDD: 1 % of an INV's energy per cycle, half the NED budget of 2 %.
TOL_F = 0.05e-15
TOL_REL = 0.05
PAIRS = (("Y", "Y_N"),)

_UNIT = {"f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9}


def _value(text: str) -> float:
    m = re.fullmatch(r"([0-9.eE+-]+)([fapn]?)F?", text, re.I)
    if not m:
        raise ValueError(f"not a capacitance: {text!r}")
    return float(m.group(1)) * _UNIT.get(m.group(2).lower(), 1.0)


def capacitances(spice: Path | str) -> dict:
    """frozenset({net a, net b}) -> total capacitance (F) between them, from
    the C lines of an extracted netlist (a single net: to ground)."""
    out = {}
    for line in Path(spice).read_text().splitlines():
        f = line.split()
        if len(f) >= 4 and f[0][:1] in "Cc":
            key = frozenset((f[1], f[2]))
            out[key] = out.get(key, 0.0) + _value(f[3])
    return out


def to(caps: dict, a: str, b: str) -> float:
    return caps.get(frozenset((a, b)), 0.0)


def check(spice: Path | str) -> list:
    """Every (pair, clock) whose couplings disagree:
    [(clock, net, C, complement, C)]."""
    caps = capacitances(spice)
    bad = []
    for t, c in PAIRS:
        for clk in CLOCK_NETS:
            ct, cc = to(caps, t, clk), to(caps, c, clk)
            if abs(ct - cc) > max(TOL_F, TOL_REL * max(ct, cc)):
                bad.append((clk, t, ct, c, cc))
    return bad


def main(argv=None) -> int:
    from ..library import BUILD
    paths = sorted((BUILD / "pex").glob("*.spice"))
    want = set(argv or [])
    status = 0
    for p in paths:
        if want and p.stem not in want:
            continue
        bad = check(p)
        print(f"{p.stem:36s} {'balanced' if not bad else 'UNBALANCED'}")
        for clk, t, ct, c, cc in bad:
            print(f"    {clk}: {t} {ct * 1e15:.3f} fF, {c} {cc * 1e15:.3f} fF")
        status |= bool(bad)
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
