"""Twin nets see the same capacitance to every other net, on the extraction.

A CSSAL stage draws the same energy for every input only if what it charges
and throws away is the same whatever the data.  At switch level that is the
netlist's balance (zadiab.balance); after extraction it also needs the
layout to give each net the same capacitance as the net that stands in for
it when the data change - its *twin*:

* the outputs Y and Y_N;
* each input's two rails (X and X_N: one of them rises in every cycle);
* two internal nodes of the input network that stand in for each other:
  one input pattern charges the one where another pattern charges the
  other, all else equal (AND2's M and MB, XOR2's S1 and S2, MAJ3's K1 and
  K1_N; zadiab.balance.charged at switch level).

For every twin pair (a, b) and every other net n of the extraction, the
capacitance between a and n must agree with that between b and n within
``TOL_F`` (absolute) or ``TOL_REL`` of the larger, whichever is larger.
Capacitance here is Magic's coupling and ground capacitance plus each net's
diffusion junctions (the devices' drain and source areas and perimeters at
the kit model's zero-bias junction capacitance), to the device's bulk: an
unshared diffusion is as visible to the data as a longer wire.  The limits
are the specification's (docs/characterisation.md, "Twin coupling").

    python -m zadiab.char.coupling [cells]     (on build/pex/*.spice)
"""
from __future__ import annotations

import itertools
import re
import sys
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from ..arch import CLOCK_NETS  # noqa: F401  (re-exported for the reports)
from ..drc import KIT

#: |C(a, n) - C(b, n)| for twins a, b: 0.05 fF, or 5 % of the larger.  A
#: net swinging VDD through 0.05 fF moves 0.17 fC, about 0.5 fJ at 3.3 V: a
#: quarter of the NED budget (2 %) of the smallest CSSAL cell's ~60 fJ.
TOL_F = 0.05e-15
TOL_REL = 0.05
#: Styles whose cells must pass (the others are drawn unbalanced on
#: purpose: their data dependence is what the style comparison measures).
REQUIRED_STYLES = ("cssal", "row")

_UNIT = {"f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9, "u": 1e-6,
         "m": 1e-3}
MODELS = KIT / "libs.tech/ngspice/models/sg13g2_moshv_parm.lib"
_BULK = {"sg13_hv_nmos": ("nmos", "VSS"), "sg13_hv_pmos": ("pmos", "VNW")}


def _value(text: str) -> float:
    m = re.fullmatch(r"([0-9.eE+-]+)([fapnum]?)[Ff]?", text)
    if not m:
        raise ValueError(f"not a value: {text!r}")
    return float(m.group(1)) * _UNIT.get(m.group(2), 1.0)


@lru_cache(maxsize=None)
def junction_caps(models: Path = MODELS) -> dict:
    """Zero-bias junction capacitance of the kit's hv devices, per area
    (F/m^2, cjorbot) and per perimeter (F/m, cjorsti) of a source/drain,
    read from the kit's PSP parameters (the typical model, the first
    .model of each type)."""
    text = Path(models).read_text()
    out = {}
    for kind in ("nmos", "pmos"):
        m = re.search(rf"^\.model\s+sg13g2_hv_{kind}_psp\b(.*?)^\.model",
                      text, re.M | re.S)
        if not m:
            raise ValueError(f"{models}: no sg13g2_hv_{kind}_psp model")
        vals = {}
        for key in ("cjorbot", "cjorsti"):
            v = re.search(rf"\b{key}\s*=\s*'?([0-9.eE+-]+)", m.group(1))
            if not v:
                raise ValueError(f"{models}: no {key} in sg13g2_hv_{kind}_psp")
            vals[key] = float(v.group(1))
        out[kind] = (vals["cjorbot"], vals["cjorsti"])
    return out


def capacitances(spice: Path | str, junctions: bool = True) -> dict:
    """frozenset({net a, net b}) -> capacitance (F) between them in an
    extracted netlist: its C lines summed, and (``junctions``) every drain
    and source diffusion's junction capacitance to the device's bulk."""
    out = {}

    def add(a, b, c):
        key = frozenset((a, b))
        out[key] = out.get(key, 0.0) + c

    jc = junction_caps() if junctions else None
    for line in Path(spice).read_text().splitlines():
        f = line.split()
        if len(f) >= 4 and f[0][:1] in "Cc":
            add(f[1], f[2], _value(f[3]))
        elif jc and len(f) >= 6 and f[0][:1] in "Xx" and f[5] in _BULK:
            kind, bulk = _BULK[f[5]]
            kw = dict(t.split("=", 1) for t in f[6:] if "=" in t)
            ca, cp = jc[kind]
            for net, a, p in ((f[1], "ad", "pd"), (f[3], "as", "ps")):
                if net != bulk and a in kw:
                    add(net, bulk, ca * _value(kw[a]) + cp * _value(kw[p]))
    return out


def to(caps: dict, a: str, b: str) -> float:
    return caps.get(frozenset((a, b)), 0.0)


def twins(cell) -> list:
    """The twin pairs of a cell (zadiab.cdl.Cell): Y/Y_N, each input's two
    rails, and the internal nodes that stand in for each other (one input
    pattern charges the one where another charges the other, all else
    equal)."""
    from ..balance import charged
    from ..functions import FUNCTIONS, NO_LOGIC
    if cell.function in NO_LOGIC or not cell.devices:
        return []
    ins = FUNCTIONS[cell.function][0]
    if not ins:
        return []           # a constant: nothing to tell apart
    out = [("Y", "Y_N")] + [(x, x + "_N") for x in ins]
    sets = {frozenset(charged(cell, dict(zip(ins, bits)))[1])
            for bits in itertools.product((0, 1), repeat=len(ins))}
    nodes = set().union(*sets)
    # one group of nodes that stand in for each other: joined where one
    # pattern charges the one and another the other, all else equal, and
    # a node with its complement (K1, K1_N): every node of a group must
    # look alike
    group = {n: n for n in nodes}

    def find(n):
        while group[n] != n:
            n = group[n]
        return n
    joins = [(*(s - t), *(t - s)) for s, t in itertools.combinations(sets, 2)
             if len(s - t) == 1 and len(t - s) == 1]
    joins += [(n, n + "_N") for n in nodes if n + "_N" in nodes]
    for a, b in joins:
        group[find(a)] = find(b)
    inner = [tuple(sorted(ab)) for ab in itertools.combinations(nodes, 2)
             if find(ab[0]) == find(ab[1])]
    return out + sorted(inner)


def mirror_twins(cell, tpl=None) -> tuple:
    """What one mirror axis can make alike in a cell: (automorphism,
    alike, apart).

    The placer's twin map (zadiab.synth.place.twin_nets) is an
    *automorphism* when every device has a twin of the same kind and size
    whose nets are its nets' twins: only then can the two halves be
    net-for-net mirror images.  ``alike``: the cell's twin pairs (twins)
    that the map swaps, on an automorphism - a mirrored layout gives them
    the same capacitance to every net, but for the axis crossings;
    ``apart``: the others, which a mirror cannot make alike.

    A cell whose every input pair and Y/Y_N swap under an automorphism
    computes a self-dual function (f(not x) = not f(x)): the network pulls
    Y_N down where f = 1, its mirror image pulls Y down where f(not x) = 1.
    So AND2, OR2 and AND3 have no such map, and XOR2 (f(not a, b) =
    not f(a, b)) has one for one input pair at a time."""
    from .. import cdl, template
    from ..synth.place import fingers_of, twin_nets
    tpl = tpl or template.load()
    fingers = fingers_of(cell, cdl.sizes(cell, tpl))
    m = twin_nets(cell, fingers)
    per = {}
    for f in fingers:
        per.setdefault(f.device, []).append(f.w)
    have = {}
    for d in cell.devices:
        if d.name in per:
            k = (d.kind, per[d.name][0], len(per[d.name]), d.g,
                 frozenset((d.d, d.s)))
            have[k] = have.get(k, 0) + 1
    auto = True
    for d in cell.devices:
        if d.name in per:
            k = (d.kind, per[d.name][0], len(per[d.name]), m.get(d.g, d.g),
                 frozenset((m.get(d.d, d.d), m.get(d.s, d.s))))
            auto &= k in have
    pairs = twins(cell)
    alike = [p for p in pairs if auto and m.get(p[0]) == p[1]]
    return auto, alike, [p for p in pairs if p not in alike]


def states(cell) -> dict:
    """Net -> its state (1 high or charged, 0 not) in each input pattern,
    at switch level: the inputs' rails, the outputs and the charged
    internal nodes."""
    from ..balance import charged
    from ..functions import FUNCTIONS
    ins = FUNCTIONS[cell.function][0]
    per = []
    for bits in itertools.product((0, 1), repeat=len(ins)):
        v = dict(zip(ins, bits))
        hi, nodes = charged(cell, v)
        now = {**v, **{x + "_N": 1 - b for x, b in v.items()},
               "Y": int(hi == "Y"), "Y_N": int(hi == "Y_N")}
        now.update({n: 1 for n in nodes})
        per.append(now)
    nets = set().union(*per)
    return {n: tuple(p.get(n, 0) for p in per) for n in nets}


def partners(cell, pairs: list) -> dict:
    """(a, b) -> {n: n'}: the other twin pairs (n, n') whose states always
    change with a's and b's (n high exactly when a is, or exactly when b
    is).  What a couples to n then stands for what b couples to n', not to
    n: an inverter's Y rises only with A, never with A_N, so Y-to-A is the
    twin of Y_N-to-A_N.  Pairs that change independently are compared net
    for net."""
    st = states(cell)
    size = {}
    for a, b in pairs:
        size[a] = size.get(a, 0) + 1
        size[b] = size.get(b, 0) + 1
    out = {}
    for a, b in pairs:
        m = {}
        for n, n2 in pairs:
            if {n, n2} & {a, b} or size[n] > 1 or size[n2] > 1:
                continue     # the pair itself, or a group of more than two
            if st.get(a) in (st.get(n), st.get(n2)):
                m[n], m[n2] = n2, n
        out[(a, b)] = m
    return out


@dataclass(frozen=True)
class Offence:
    a: str
    b: str
    net: str
    ca: float      # F, a to net
    cb: float      # F, b to net (or to its twin: ``net_b``)
    net_b: str = ""

    @property
    def limit(self) -> float:
        return limit(self.ca, self.cb)

    def __str__(self):
        to_b = "" if self.net_b in ("", self.net) else f" ({self.b} to " \
            f"{self.net_b})"
        return (f"{self.a}/{self.b} to {self.net}{to_b}: "
                f"{self.ca * 1e15:.3f} / {self.cb * 1e15:.3f} fF (limit "
                f"{self.limit * 1e15:.3f})")


def limit(ca: float, cb: float) -> float:
    return max(TOL_F, TOL_REL * max(ca, cb))


def check(spice: Path | str, pairs: list, partner: dict | None = None
          ) -> list:
    """Every (twin pair, other net) whose capacitances disagree beyond the
    tolerance, largest difference first.  ``partner`` ((a, b) -> {n: n'},
    ``partners``): the nets whose twin stands in for them on b's side."""
    caps = capacitances(spice)
    nets = {n for k in caps for n in k}
    # a pair's own group (K1, K1_N, KB1, KB1_N) is left out: what one
    # member couples to another stands for what its twin couples to a third
    kin = {}
    for a, b in pairs:
        kin.setdefault(a, {a}).add(b)
        kin.setdefault(b, {b}).add(a)
    bad = []
    for a, b in pairs:
        other = (partner or {}).get((a, b), {})
        for n in sorted(nets - kin[a] - kin[b]):
            ca, cb = to(caps, a, n), to(caps, b, other.get(n, n))
            if abs(ca - cb) > limit(ca, cb):
                bad.append(Offence(a, b, n, ca, cb, other.get(n, n)))
    bad.sort(key=lambda o: -abs(o.ca - o.cb))
    return bad


def required(cell) -> bool:
    """Whether the cell must pass (a balanced style with logic)."""
    return cell.style in REQUIRED_STYLES and bool(twins(cell))


def main(argv=None) -> int:
    from .. import cdl
    from ..library import BUILD, netlist_paths
    want = set(argv or [])
    status = 0
    for p in netlist_paths():
        cell = cdl.read(p)
        spice = BUILD / "pex" / f"{cell.name}.spice"
        if (want and cell.name not in want) or not spice.exists():
            continue
        pairs = twins(cell)
        if not pairs:
            continue
        bad = check(spice, pairs, partners(cell, pairs))
        must = required(cell)
        print(f"{cell.name:36s} {'balanced' if not bad else 'UNBALANCED'}"
              + ("" if must or not bad else " (not required of its style)"))
        for o in bad[:8]:
            print(f"    {o}")
        if len(bad) > 8:
            print(f"    ... {len(bad) - 8} more")
        status |= bool(bad) and must
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
