"""Electrical rule check of a block's netlist, before place and route.

The block flow's LVS compares the layout with a schematic made from the
same netlist, so it passes netlists that cannot work; this check refuses
them first.  Pin directions are the library LEF's (DIRECTION INPUT /
OUTPUT); the clock and supply pins are the rows' and not checked here.

* Drivers: every net has exactly one driver, a cell output or an input
  port.  Two outputs on a net, an output on an input port's net, or an
  ``assign`` joining two driven nets is an error; so is a net that is read
  (or an output port) with nothing driving it.
* Inputs: every input pin of a cell is connected.
* Rails: a cell's dual-rail input pair X / X_N reads the Y and Y_N of one
  driver (either way round: swapped rails are an inversion) or one input
  port pair, the ports ``n`` and ``n_n``.
* Phases: a cell's phase is the number of its clocks: ``(* phase = k *)``
  on their port declaration, else the number that ends the VPC net's name
  (vpc0 .. vpc3).  A stage of phase k reads only stages of phase
  (k - 1) mod PHASES.  An input port stands for the outputs of the phase
  its declaration states with ``(* phase = k *)``; without one it is the
  phase before its readers, which must then all be of one phase.
* Loops: with every edge from phase k - 1 to k a feedback loop closes only
  on a whole number of periods; a loop whose length in stages is not a
  multiple of PHASES is reported as such (it matters where the phase
  numbers come from attributes that may not say what the wiring does).
* Outputs: every cell output is connected, to a net that a cell or an
  output port reads, unless the net is declared ``(* unused *) wire n;``
  (and then nothing may read it).

All errors are reported at once, one per line, each with the file and
the line of the instance or declaration concerned.
"""
from __future__ import annotations

import re
from collections import deque

from ..arch import CLOCK_NETS, PHASES
from .netlist import Netlist, NetlistError

SUPPLIES = ("VSS", "VNW")


def _back(n: int) -> str:
    return {0: "its own phase", 2: "two phases back",
            PHASES - 1: "one phase ahead"}.get(n, f"{n} phases back")


def check(nl: Netlist, pins: dict) -> None:
    """Raise NetlistError carrying every error, one per line."""
    errs = errors(nl, pins)
    if errs:
        raise NetlistError("\n".join(errs))


def errors(nl: Netlist, pins: dict) -> list:
    """['path:line: message'], sorted by line.  ``pins``: cell -> {pin:
    LEF direction} (zadiab.block.netlist.lef_pins)."""
    return [f"{nl.path}:{line}: {msg}" for line, msg in
            sorted(_Check(nl, pins).found, key=lambda e: e[0])]


class _Check:
    def __init__(self, nl: Netlist, pins: dict):
        self.nl, self.found = nl, []
        self.drivers, self.readers = {}, {}
        self.outs = {p for p in nl.ports if nl.directions[p] == "output"}
        clocks = nl.clock_nets
        for p in nl.ports:
            d = nl.directions[p]
            if d == "inout":
                self.err(self.decl(p), f"inout port {p}: a block's signal "
                         "ports are inputs or outputs")
            if d != "output" and p not in clocks:
                self.drivers.setdefault(p, []).append((None, p))
        self.sig = {}
        for i in nl.insts:
            sig = {p: d for p, d in pins[i.cell].items()
                   if p not in CLOCK_NETS and p not in SUPPLIES}
            self.sig[i.name] = sig
            for p, d in sig.items():
                n = i.conns.get(p)
                if n is None:
                    continue
                if d == "OUTPUT":
                    self.drivers.setdefault(n, []).append((i, p))
                elif d == "INPUT":
                    self.readers.setdefault(n, []).append((i, p))
        self.inputs()
        self.driven()
        self.rails()
        self.phases()
        self.loops()
        self.unused()

    # ------------------------------------------- shared by the checks
    def err(self, line: int, msg: str) -> None:
        self.found.append((line, msg))

    def decl(self, net: str) -> int:
        return self.nl.decl.get(net, 0)

    def what(self, src) -> str:
        i, p = src
        if i is None:
            return f"input port {p} (line {self.decl(p)})"
        return f"{i.name}.{p} (line {i.line})"

    def source(self, net):
        """The one driver of a net, or None."""
        ds = self.drivers.get(net, [])
        return ds[0] if len(ds) == 1 else None

    # ---------------------------------------------------------- checks
    def inputs(self):
        for i in self.nl.insts:
            miss = [p for p, d in self.sig[i.name].items()
                    if d == "INPUT" and p not in i.conns]
            if miss:
                self.err(i.line, f"instance {i.name}: input pin(s) "
                         f"{', '.join(miss)} of {i.cell} not connected")

    def driven(self):
        nets = set(self.drivers) | set(self.readers) | self.outs
        for net in sorted(nets):
            ds = self.drivers.get(net, [])
            if len(ds) > 1:
                self.double(net, ds)
            elif not ds:
                rs = self.readers.get(net, [])
                if rs:
                    self.err(min(i.line for i, _ in rs),
                             f"net {net} is read by "
                             f"{', '.join(self.what(r) for r in rs)} but "
                             "nothing drives it (no cell output, no input "
                             "port)")
                else:
                    self.err(self.decl(net), f"output port {net}: nothing "
                             "drives it")

    def double(self, net, ds):
        written = {(p if i is None else i.written[p]) for i, p in ds}
        listed = ", ".join(self.what(d) for d in ds)
        if len(written) > 1:
            # the drivers are on different nets as written: an assign
            # joined them
            for lhs, rhs, line in self.nl.assigns:
                if self.nl.alias.get(lhs) == net:
                    self.err(line, f"assign {lhs} = {rhs} joins driven "
                             "nets: " + ", ".join(
                                 f"{i.written[p]} by {self.what((i, p))}"
                                 for i, p in ds if i is not None))
                    return
        line = max([i.line for i, _ in ds if i is not None] or
                   [self.decl(net)])
        self.err(line, f"net {net} has {len(ds)} drivers: {listed}")

    def rails(self):
        for i in self.nl.insts:
            sig = self.sig[i.name]
            for p, d in sig.items():
                q = p + "_N"
                if d != "INPUT" or sig.get(q) != "INPUT" or \
                        p not in i.conns or q not in i.conns:
                    continue
                t, c = i.conns[p], i.conns[q]
                st, sc = self.source(t), self.source(c)
                if st is None or sc is None:
                    continue          # reported as undriven or double
                if t == c:
                    ok = False
                elif st[0] is None and sc[0] is None:
                    ok = {st[1], sc[1]} in ({t, t + "_n"}, {c, c + "_n"})
                else:
                    ok = st[0] is not None and st[0] is sc[0] and \
                        {st[1], sc[1]} in ({st[1], st[1] + "_N"},
                                           {sc[1], sc[1] + "_N"})
                if not ok:
                    self.err(i.line, f"instance {i.name}: {p}/{q} are not "
                             f"one dual-rail pair: {p} reads {t} from "
                             f"{self.what(st)}, {q} reads {c} from "
                             f"{self.what(sc)} (both rails come from one "
                             "driver's Y and Y_N, or from the input ports "
                             "n and n_n)")

    def phase_numbers(self) -> list:
        """The physical phase of each of nl.phases (None where unknown)."""
        return phase_numbers(self.nl, self.err)

    def phases(self):
        nl = self.nl
        num = self.phase_numbers()
        self.of = {i.name: num[nl.phase_of(i)] for i in nl.insts}
        port_phase = {}
        for port, ds in self.drivers.items():
            if ds != [(None, port)]:
                continue
            att = nl.attrs.get(port, {})
            if "phase" in att:
                k = att["phase"]
                if k not in range(PHASES):
                    self.err(self.decl(port), f"input port {port}: phase "
                             f"{k} is not one of 0..{PHASES - 1}")
                else:
                    port_phase[port] = k
                continue
            rs = self.readers.get(port, [])
            ks = {self.of[i.name] for i, _ in rs} - {None}
            if len(ks) == 1:
                port_phase[port] = (ks.pop() - 1) % PHASES
            elif len(ks) > 1:
                by = {}
                for i, _ in rs:
                    by.setdefault(self.of[i.name], []).append(
                        f"{i.name}, line {i.line}")
                self.err(self.decl(port), f"input port {port} states no "
                         "phase and is read by stages of phases " +
                         ", ".join(f"{k} ({'; '.join(v)})" for k, v in
                                   sorted(by.items())) +
                         f": declare it (* phase = k *)")
        for r in nl.insts:
            k = self.of[r.name]
            if k is None:
                continue
            seen = set()
            for p, d in self.sig[r.name].items():
                src = self.source(r.conns.get(p)) if d == "INPUT" else None
                if src is None:
                    continue
                i, name = src
                key = name if i is None else i.name
                if key in seen:
                    continue
                seen.add(key)
                kd = port_phase.get(name) if i is None else self.of[i.name]
                if kd is None or kd == (k - 1) % PHASES:
                    continue
                what = f"input port {name} (phase {kd}, line " \
                    f"{self.decl(name)})" if i is None else \
                    f"{i.name} (phase {kd}, line {i.line})"
                self.err(r.line, f"instance {r.name} (phase {k}) reads "
                         f"{what}, {_back((k - kd) % PHASES)}: a stage of "
                         f"phase {k} reads only phase {(k - 1) % PHASES}")

    def loops(self):
        """Every feedback loop a whole number of periods long."""
        insts = {i.name: i for i in self.nl.insts}
        succ = {n: set() for n in insts}
        for r in self.nl.insts:
            for p, d in self.sig[r.name].items():
                src = self.source(r.conns.get(p)) if d == "INPUT" else None
                if src is not None and src[0] is not None:
                    succ[src[0].name].add(r.name)
        for comp in cycles(succ):
            cyc = _odd_cycle(comp, succ)
            if cyc is None:
                continue
            k = min(range(len(cyc)), key=lambda j: insts[cyc[j]].line)
            cyc = cyc[k:] + cyc[:k]
            self.err(insts[cyc[0]].line, "feedback loop " + " -> ".join(
                cyc + cyc[:1]) + f" is {len(cyc)} stage(s) long, not a "
                f"multiple of the {PHASES} phases: its data would come back "
                "on the wrong phase")

    def unused(self):
        nl = self.nl
        for i in nl.insts:
            miss = [p for p, d in self.sig[i.name].items()
                    if d == "OUTPUT" and p not in i.conns]
            if miss:
                self.err(i.line, f"instance {i.name}: output(s) "
                         f"{', '.join(miss)} not connected (connect each "
                         "to a net declared '(* unused *) wire' if meant)")
            for p, d in self.sig[i.name].items():
                n = i.conns.get(p)
                if d != "OUTPUT" or n is None or n in self.outs or \
                        self.readers.get(n) or \
                        nl.attrs.get(n, {}).get("unused"):
                    continue
                self.err(i.line, f"instance {i.name}: output {p} drives "
                         f"{n}, which nothing reads and is no output port "
                         f"(declare '(* unused *) wire {n};' if meant)")
        for n, att in sorted(nl.attrs.items()):
            if not att.get("unused"):
                continue
            rs = self.readers.get(n, [])
            if rs or n in self.outs:
                by = ", ".join(self.what(r) for r in rs) or "the block"
                self.err(self.decl(n), f"net {n} is declared (* unused *) "
                         f"but {by} reads it")


def phase_numbers(nl: Netlist, err=None) -> list:
    """The physical phase of each of nl.phases: stated by ``(* phase = k
    *)`` on its clock ports, else the number that ends its VPC net's name;
    None where unknown or in conflict (``err(line, message)`` is told
    why)."""
    err = err or (lambda line, msg: None)
    out, by = [], {}
    for ph in nl.phases:
        vpc = ph["VPC"]
        nets = ", ".join(ph.values())
        stated = {n: nl.attrs.get(n, {})["phase"]
                  for n in ph.values()
                  if "phase" in nl.attrs.get(n, {})}
        k = None
        if len(set(stated.values())) > 1:
            err(nl.decl.get(vpc, 0), "clocks of one phase state "
                "different phases: " + ", ".join(
                    f"{n} {v}" for n, v in stated.items()))
        elif stated:
            k = next(iter(stated.values()))
        else:
            m = re.search(r"(\d+)$", vpc)
            if m:
                k = int(m.group(1))
            else:
                err(nl.decl.get(vpc, 0), f"clocks {nets}: no phase: "
                    "state it on their declaration, (* phase = k "
                    f"*), or end the VPC net's name in it ({vpc}"
                    " -> vpc0 .. vpc3)")
        if k is not None and k not in range(PHASES):
            err(nl.decl.get(vpc, 0), f"clocks {nets}: phase {k} is not "
                f"one of 0..{PHASES - 1}")
            k = None
        if k is not None and k in by:
            err(nl.decl.get(vpc, 0), f"clocks {nets} and "
                f"{', '.join(by[k].values())} are both phase {k}")
            k = None
        if k is not None:
            by[k] = ph
        out.append(k)
    return out


def cycles(succ: dict) -> list:
    """Strongly connected components with a loop (Tarjan, iterative)."""
    index, low, on, stack, out = {}, {}, set(), [], []
    counter = 0
    for root in succ:
        if root in index:
            continue
        work = [(root, iter(sorted(succ[root])))]
        index[root] = low[root] = counter
        counter += 1
        stack.append(root)
        on.add(root)
        while work:
            v, it = work[-1]
            w = next(it, None)
            if w is not None:
                if w not in index:
                    index[w] = low[w] = counter
                    counter += 1
                    stack.append(w)
                    on.add(w)
                    work.append((w, iter(sorted(succ[w]))))
                elif w in on:
                    low[v] = min(low[v], index[w])
                continue
            work.pop()
            if work:
                low[work[-1][0]] = min(low[work[-1][0]], low[v])
            if low[v] == index[v]:
                comp = []
                while True:
                    w = stack.pop()
                    on.discard(w)
                    comp.append(w)
                    if w == v:
                        break
                if len(comp) > 1 or v in succ[v]:
                    out.append(sorted(comp))
    return out


def _odd_cycle(comp: list, succ: dict):
    """A simple cycle in a strongly connected component whose length is
    not a multiple of PHASES, or None: depths from a root are a phase
    assignment unless an edge u -> v breaks it; then one of the closed
    walks root..u v..root and root..v..root has such a length, and so
    has one of the simple cycles it splits into."""
    inside = set(comp)
    root = comp[0]
    depth, parent = {root: 0}, {root: None}
    q = deque([root])
    while q:
        u = q.popleft()
        for v in sorted(succ[u] & inside):
            if v not in depth:
                depth[v], parent[v] = depth[u] + 1, u
                q.append(v)
    # shortest paths back to the root
    pred = {n: set() for n in comp}
    for u in comp:
        for v in succ[u] & inside:
            pred[v].add(u)
    nxt = {root: None}
    q = deque([root])
    while q:
        v = q.popleft()
        for u in sorted(pred[v]):
            if u not in nxt:
                nxt[u] = v
                q.append(u)

    def down(n):            # root .. n
        path = []
        while n is not None:
            path.append(n)
            n = parent[n]
        return path[::-1]

    def back(n):            # n .. root
        path = [n]
        while nxt[path[-1]] is not None:
            path.append(nxt[path[-1]])
        return path
    for u in comp:
        for v in sorted(succ[u] & inside):
            if (depth[u] + 1 - depth[v]) % PHASES == 0:
                continue
            walk = down(u) + back(v)[:-1]
            if len(walk) % PHASES == 0:
                walk = down(v) + back(v)[1:-1]
            while True:     # split at a repeated stage, keep the bad part
                seen = {}
                for j, x in enumerate(walk):
                    if x in seen:
                        break
                    seen[x] = j
                else:
                    return walk
                a = walk[seen[x]:j]
                b = walk[:seen[x]] + walk[j:]
                walk = a if len(a) % PHASES else b
    return None
