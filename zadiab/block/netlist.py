"""Structural Verilog of zadiab cells: the block flow's input.

A netlist is one module of cell instances with named connections::

    module top (a, a_n, ..., vpc0, dis0, ev0, cx0);
      input a, a_n, ...;  output ...;  wire ...;
      zadiab_cssal_xor2_x1 u1 (.A(a), .A_N(a_n), ..., .VPC(vpc0),
                               .DISCHG(dis0), .EVAL(ev0), .CX(cx0));
    endmodule

Supplies (VSS, VNW) are not written: the block flow ties every cell's rails
to the block's VSS and VNW.  Each cell's *phase* is given by its clock
connections: the cells whose VPC, DISCHG, EVAL and CX go to the same four
nets form one phase, and a phase's four nets serve no other purpose.
Errors name the file and line.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from ..arch import CLOCK_NETS, PHASES


class NetlistError(ValueError):
    pass


@dataclass
class Inst:
    cell: str
    name: str
    conns: dict          # pin -> net
    line: int


@dataclass
class Netlist:
    path: Path
    top: str
    ports: list          # in module order
    directions: dict     # port -> input / output / inout
    insts: list
    phases: list = field(default_factory=list)   # [{clock pin: net}], k

    def phase_of(self, inst: Inst) -> int:
        key = {p: inst.conns[p] for p in CLOCK_NETS}
        return self.phases.index(key)

    @property
    def clock_nets(self) -> set:
        return {n for ph in self.phases for n in ph.values()}


_TOKEN = re.compile(r"//[^\n]*|/\*.*?\*/", re.S)


def _strip_comments(text: str) -> str:
    """Comments blanked out, line numbers kept."""
    return _TOKEN.sub(lambda m: re.sub(r"[^\n]", " ", m.group(0)), text)


def read(path: Path | str, top: str | None = None,
         pins: dict | None = None) -> Netlist:
    """Parse a structural netlist.  ``pins``: cell -> its pin names (from
    the library LEF); with it, unknown cells and pins are errors."""
    path = Path(path)
    try:
        raw = path.read_text()
    except OSError as e:
        raise NetlistError(f"{path}: cannot read ({e.strerror})") from None
    text = _strip_comments(raw)

    def line_of(pos):
        return text.count("\n", 0, pos) + 1

    def err(pos, msg):
        return NetlistError(f"{path}:{line_of(pos)}: {msg}")

    mods = list(re.finditer(r"\bmodule\s+(\w+)\s*(\((.*?)\))?\s*;", text,
                            re.S))
    if not mods:
        raise NetlistError(f"{path}: no module found")
    if top is None:
        if len(mods) > 1:
            raise NetlistError(f"{path}: {len(mods)} modules; name the top "
                               "one (TOP=...)")
        m = mods[0]
    else:
        m = next((x for x in mods if x.group(1) == top), None)
        if m is None:
            raise NetlistError(f"{path}: no module '{top}' (found: "
                               f"{', '.join(x.group(1) for x in mods)})")
    end = text.find("endmodule", m.end())
    if end < 0:
        raise err(m.start(), f"module {m.group(1)} has no endmodule")
    body_start = m.end()
    body = text[body_start:end]
    ports = [p.strip() for p in (m.group(3) or "").split(",") if p.strip()]
    for p in ports:
        if not re.fullmatch(r"[A-Za-z_]\w*", p):
            raise err(m.start(), f"port '{p}': only scalar ports by name are "
                      "supported (no buses, no ANSI declarations)")
    directions = {}
    insts = []
    for st in re.finditer(r"([^;]*);", body, re.S):
        s = st.group(1).strip()
        pos = body_start + st.start(1) + (len(st.group(1)) -
                                          len(st.group(1).lstrip()))
        if not s:
            continue
        kw = s.split(None, 1)[0]
        if kw in ("input", "output", "inout"):
            for n in s.split(None, 1)[1].split(","):
                n = n.strip()
                if n.startswith("["):
                    raise err(pos, "buses are not supported")
                directions[n] = kw
            continue
        if kw in ("wire", "supply0", "supply1"):
            if kw != "wire":
                raise err(pos, f"'{kw}': supplies are not written in the "
                          "netlist (the flow ties VSS and VNW)")
            continue
        if kw == "assign":
            raise err(pos, "assign statements are not supported: connect "
                      "cells directly")
        im = re.fullmatch(r"(\w+)\s+(\\?\S+?)\s*\((.*)\)", s, re.S)
        if not im:
            raise err(pos, f"cannot read statement '{s[:40]}'")
        cell, name, conns_s = im.groups()
        conns = {}
        for c in re.finditer(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", conns_s):
            pin, net = c.groups()
            if not net:
                continue
            if not re.fullmatch(r"[A-Za-z_]\w*", net):
                raise err(pos, f"instance {name}: pin {pin} connects to "
                          f"'{net}' (only plain net names are supported)")
            if pin in conns:
                raise err(pos, f"instance {name}: pin {pin} connected twice")
            conns[pin] = net
        if conns_s.strip() and not conns and "." not in conns_s:
            raise err(pos, f"instance {name}: connect pins by name")
        if pins is not None:
            if cell not in pins:
                raise err(pos, f"instance {name}: unknown cell '{cell}' "
                          "(not in the zadiab LEF)")
            bad = [p for p in conns if p not in pins[cell]]
            if bad:
                raise err(pos, f"instance {name}: {cell} has no pin(s) "
                          f"{', '.join(bad)}")
        missing = [p for p in CLOCK_NETS if p not in conns]
        if missing:
            raise err(pos, f"instance {name}: clock pin(s) "
                      f"{', '.join(missing)} not connected (every zadiab "
                      "cell sits in a row of one phase)")
        if any(n in ("VSS", "VNW") for n in conns.values()):
            raise err(pos, f"instance {name}: VSS/VNW are the block's "
                      "supplies and are not connected in the netlist")
        if any(i.name == name for i in insts):
            raise err(pos, f"instance name {name} used twice")
        insts.append(Inst(cell, name, conns, line_of(pos)))
    if not insts:
        raise NetlistError(f"{path}: module {m.group(1)} has no instances")
    missing = [p for p in ports if p not in directions]
    if missing:
        raise NetlistError(f"{path}: no direction for port(s) "
                           f"{', '.join(missing)}")
    nl = Netlist(path, m.group(1), ports, directions, insts)
    # phases: the distinct clock connections
    seen = {}
    for i in insts:
        key = tuple(i.conns[p] for p in CLOCK_NETS)
        seen.setdefault(key, i)
    owner = {}
    for key, i in seen.items():
        for pin, net in zip(CLOCK_NETS, key):
            if net in owner and owner[net] != (key, pin):
                raise NetlistError(
                    f"{path}:{i.line}: instance {i.name}: net {net} is a "
                    f"{pin} here but serves another clock elsewhere (each "
                    "phase has four nets of its own)")
            owner[net] = (key, pin)
    for i in insts:
        for p, n in i.conns.items():
            if p not in CLOCK_NETS and n in owner:
                raise NetlistError(f"{path}:{i.line}: instance {i.name}: "
                                   f"clock net {n} on signal pin {p}")
    keys = sorted(seen, key=lambda k: _natural(k[0]))
    if len(keys) > PHASES:
        raise NetlistError(f"{path}: {len(keys)} phases; the rows hold "
                           f"{PHASES}")
    nl.phases = [dict(zip(CLOCK_NETS, k)) for k in keys]
    for ph in nl.phases:
        for n in ph.values():
            if n not in ports:
                raise NetlistError(f"{path}: clock net {n} is not a port of "
                                   f"{nl.top} (the block's clocks come from "
                                   "outside)")
    return nl


def _natural(s: str):
    return [int(t) if t.isdigit() else t for t in re.split(r"(\d+)", s)]


def lef_pins(lef_text: str) -> dict:
    """cell -> set of pin names, from our LEF."""
    from ..lef import parse
    return {n: set(m["pins"]) for n, m in parse(lef_text)["macros"].items()}
