"""Charge balance of a dual-rail evaluation network, at switch level.

A CSSAL stage dissipates what its high output and the internal nodes joined
to it hold when the next Dischg empties them (internal nodes cut off by a
falling input in the hold phase are never recovered).  It draws the same
energy for every input only if every input pattern charges the same
capacitance.  At switch level, with every input device of one size, that
is:

* ``nodes``: for every input pattern, the internal nodes joined to the high
  output (through conducting input devices, EVAL high) hold the same number
  of device terminals;
* ``outputs``: Y and Y_N carry the same number of device terminals;
* ``inputs``: each input and its complement drive the same number of gates
  (the driving stage sees the same load whatever the data);
* ``dischg``: every internal node has a Dischg pull-down, so that it starts
  every cycle empty;
* ``pulldowns``: for every input pattern, the internal nodes joined to the
  high output have the same number of Dischg pull-downs.  The Dischg clock
  charges the gates of all pull-downs alike, but a pull-down whose drain
  still holds charge takes a different gate charge: measured (AND3
  schematic, typical corner, 10 MHz), a cycle after a pattern that left one
  charged node with one pull-down drew 0.63 fJ from Dischg, a cycle after
  one that left two charged nodes with one each 1.0 fJ: NED 0.014 with the
  balancing nodes D1 and D2 drawn as one node of their nine terminals,
  0.008 with two;
* ``hold``: for every input pattern, the input devices whose gate is high
  (true rail of a 1, complement rail of a 0) have the same number of
  terminals on the high output itself.  In the hold phase the driving
  stage recovers its outputs: every high input gate falls from VDD to 0.
  A device with a terminal on the held output couples it down through its
  gate overlap, and the recovery PMOS tops it up from Vpc at full VDD:
  charge drawn in the hold phase for that pattern only.  An internal node
  joined to the output sits a threshold below it and is cut off as soon as
  the gate starts to fall, so devices whose terminals are on internal nodes
  only draw nothing from Vpc and do not count.  (Measured on the schematic
  of an AND3 with ideal inputs, typical corner, 10 MHz: 2.2 fJ from Vpc in
  the hold phase per such terminal, 4.85 fJ in the patterns with two and
  2.63 fJ in those with one; counting devices on the nodes joined to the
  output as well would have found that AND3 balanced.)

A cell meets these with balancing branches (role ``balance``: a copy of a
node's connections to the outputs with Y and Y_N swapped, never reaching
the foot E, so that it is charged exactly when its original is not; or, where
such a copy would put a device on an output that the hold rule does not
allow, as in AND3, nodes that follow a network node through an input
device) and dummy devices (role ``dummy``: off, gate on VSS) that even out
terminal counts.  The extracted netlist is the real measure
(``zadiab.char``); this check finds the structural cause early.
"""
from __future__ import annotations

import itertools
import sys

from .cdl import Cell
from .functions import FUNCTIONS, NO_LOGIC, network

OUTPUTS = ("Y", "Y_N")
#: Styles whose cells must be balanced: CSSAL and the row cells (CSSAL
#: stages).  ECRL, 2N-2N2P and SyAL are drawn as the papers give them: their
#: imbalance is what the style comparison measures (reports/security.md).
BALANCED_STYLES = ("cssal", "row")


def _terminals(cell: Cell, net: str) -> int:
    return sum((d.d == net) + (d.s == net) for d in cell.devices)


def internal_nodes(cell: Cell) -> list:
    """Nets of the NMOS network that are neither ports nor the foot E, nor
    dead ends that only dummies (gate on VSS, never on) touch."""
    nets = {n for d in cell.devices if d.kind == "n" for n in (d.d, d.s)}
    live = {n for d in cell.devices if d.kind == "n" and d.g != "VSS"
            for n in (d.d, d.s)}
    return sorted(n for n in nets & live
                  if n not in cell.ports and n != "E")


def charged(cell: Cell, values: dict) -> tuple:
    """(high output, {internal node: terminals}) for true input values."""
    find = network(cell, values)
    hi = "Y" if find("Y") != find("VSS") else "Y_N"
    return hi, {n: _terminals(cell, n) for n in internal_nodes(cell)
                if find(n) == find(hi)}


def profile(cell: Cell) -> dict:
    """Input pattern (bits) -> terminals charged on internal nodes."""
    ins = FUNCTIONS[cell.function][0]
    return {bits: sum(charged(cell, dict(zip(ins, bits)))[1].values())
            for bits in itertools.product((0, 1), repeat=len(ins))}


def _pulldowns(cell: Cell) -> dict:
    """Internal node -> its Dischg pull-downs (gate DISCHG, other side VSS)."""
    out = {}
    for d in cell.devices:
        if d.g == "DISCHG" and "VSS" in (d.d, d.s) and d.d != d.s:
            n = d.s if d.d == "VSS" else d.d
            out[n] = out.get(n, 0) + 1
    return out


def pulldown_profile(cell: Cell) -> dict:
    """Input pattern (bits) -> Dischg pull-downs on the internal nodes
    joined to the high output."""
    ins = FUNCTIONS[cell.function][0]
    pulls = _pulldowns(cell)
    return {bits: sum(pulls.get(n, 0) for n in
                      charged(cell, dict(zip(ins, bits)))[1])
            for bits in itertools.product((0, 1), repeat=len(ins))}


def _levels(values: dict) -> dict:
    """Input net -> 1 if high for the true input values (both rails)."""
    lv = {}
    for k, v in values.items():
        lv[k], lv[k + "_N"] = v, 1 - v
    return lv


def falling(cell: Cell, values: dict) -> tuple:
    """(high output, {device: terminals on it}) of the devices whose gate is
    an input net that is high for the true input values: their gates fall
    in the hold phase."""
    hi = charged(cell, values)[0]
    lv = _levels(values)
    out = {}
    for d in cell.devices:
        t = (d.d == hi) + (d.s == hi)
        if lv.get(d.g) and t:
            out[d.name] = t
    return hi, out


def hold_profile(cell: Cell) -> dict:
    """Input pattern (bits) -> {device: terminals on the high output} of
    the devices whose gate falls in the hold phase."""
    ins = FUNCTIONS[cell.function][0]
    return {bits: falling(cell, dict(zip(ins, bits)))[1]
            for bits in itertools.product((0, 1), repeat=len(ins))}


def check(cell: Cell) -> list:
    """What is unbalanced, as readable lines (empty: balanced)."""
    if cell.function in NO_LOGIC or not cell.devices:
        return []
    bad = []
    prof = profile(cell)
    if len(set(prof.values())) > 1:
        bad.append("nodes: internal terminals charged per input pattern "
                   + ", ".join(f"{''.join(map(str, k)) or '-'}={v}"
                               for k, v in prof.items()))
    pulls = pulldown_profile(cell)
    if len(set(pulls.values())) > 1:
        bad.append("pulldowns: Dischg pull-downs on the internal nodes "
                   "charged per input pattern "
                   + ", ".join(f"{''.join(map(str, k)) or '-'}={v}"
                               for k, v in pulls.items()))
    hold = hold_profile(cell)
    if len({sum(v.values()) for v in hold.values()}) > 1:
        bad.append("hold: terminals on the high output of input devices "
                   "whose gate falls, per input pattern "
                   + ", ".join(f"{''.join(map(str, k)) or '-'}="
                               f"{sum(v.values())} ({' '.join(sorted(v))})"
                               for k, v in hold.items()))
    ty, tyn = _terminals(cell, "Y"), _terminals(cell, "Y_N")
    if ty != tyn:
        bad.append(f"outputs: Y has {ty} device terminals, Y_N {tyn}")
    for x in FUNCTIONS[cell.function][0]:
        g = sum(d.g == x for d in cell.devices)
        gn = sum(d.g == x + "_N" for d in cell.devices)
        if g != gn:
            bad.append(f"inputs: {x} drives {g} gates, {x}_N {gn}")
    pulled = {d.d for d in cell.devices if d.g == "DISCHG" and d.s == "VSS"}
    pulled |= {d.s for d in cell.devices if d.g == "DISCHG" and d.d == "VSS"}
    for n in internal_nodes(cell):
        if n not in pulled:
            bad.append(f"dischg: internal node {n} has no Dischg pull-down")
    return bad


def main(argv=None) -> int:
    from . import cdl
    from .library import netlist_paths
    status = 0
    for p in netlist_paths():
        c = cdl.read(p)
        bad = check(c)
        must = c.style in BALANCED_STYLES
        print(f"{c.name:36s} {'balanced' if not bad else 'UNBALANCED'}"
              + ("" if must or not bad else " (not required of its style)"))
        for b in bad:
            print(f"    {b}")
        status |= bool(bad) and must
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
