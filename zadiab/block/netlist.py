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

Verilog attributes ``(* name = value, ... *)`` before a declaration belong
to every net it declares (``(* phase = 2 *) input vpc2, ...;``,
``(* unused *) wire x;``: the electrical rule check, zadiab.block.erc, reads
them); elsewhere they are ignored.  ``assign a = b;`` between two plain
nets makes them one net: every instance connection is read through it, and
the net keeps the port's name where one side is a port (two ports cannot be
joined).  Errors name the file and line.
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
    conns: dict          # pin -> net (assigned nets joined)
    line: int
    written: dict = field(default_factory=dict)   # pin -> net as written


@dataclass
class Netlist:
    path: Path
    top: str
    ports: list          # in module order
    directions: dict     # port -> input / output / inout
    insts: list
    phases: list = field(default_factory=list)   # [{clock pin: net}], k
    attrs: dict = field(default_factory=dict)    # net -> {attribute: value}
    decl: dict = field(default_factory=dict)     # net -> declaration line
    assigns: list = field(default_factory=list)  # [(lhs, rhs, line)]
    alias: dict = field(default_factory=dict)    # assigned name -> net

    def phase_of(self, inst: Inst) -> int:
        key = {p: inst.conns[p] for p in CLOCK_NETS}
        return self.phases.index(key)

    @property
    def clock_nets(self) -> set:
        return {n for ph in self.phases for n in ph.values()}


_TOKEN = re.compile(r"//[^\n]*|/\*.*?\*/", re.S)
_ATTR = re.compile(r"\(\*(.*?)\*\)", re.S)
_NAME = re.compile(r"[A-Za-z_]\w*")


def _blank(m) -> str:
    return re.sub(r"[^\n]", " ", m.group(0))


def _strip_comments(text: str) -> str:
    """Comments blanked out, line numbers kept."""
    return _TOKEN.sub(_blank, text)


def _attributes(s: str) -> dict | None:
    """``phase = 2, unused`` -> {'phase': 2, 'unused': True}; None if it
    cannot be read."""
    out = {}
    for item in s.split(","):
        m = re.fullmatch(r"\s*([A-Za-z_]\w*)\s*(?:=\s*(\S.*?))?\s*", item)
        if not m:
            return None
        v = m.group(2)
        if v is None:
            v = True
        elif re.fullmatch(r"-?\d+", v):
            v = int(v)
        else:
            v = v.strip('"')
        out[m.group(1)] = v
    return out


def read(path: Path | str, top: str | None = None,
         pins: dict | None = None) -> Netlist:
    """Parse a structural netlist.  ``pins``: cell -> its pins (from the
    library LEF, lef_pins); with it, unknown cells and pins are errors."""
    path = Path(path)
    try:
        raw = path.read_text()
    except OSError as e:
        raise NetlistError(f"{path}: cannot read ({e.strerror})") from None
    text = _strip_comments(raw)
    # attributes: read, then blanked out (line numbers kept)
    attrs_at = []
    for a in _ATTR.finditer(text):
        attrs_at.append((a.start(), a.group(1)))
    text = _ATTR.sub(_blank, text)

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
    directions, attrs, decl, assigns = {}, {}, {}, []
    insts = []
    prev = body_start
    for st in re.finditer(r"([^;]*);", body, re.S):
        s = st.group(1).strip()
        pos = body_start + st.start(1) + (len(st.group(1)) -
                                          len(st.group(1).lstrip()))
        start, prev = prev, body_start + st.end()
        if not s:
            continue
        kw = s.split(None, 1)[0]
        if kw in ("input", "output", "inout", "wire"):
            # the attributes written before this declaration are its own
            att = {}
            for at, a in attrs_at:
                if start <= at < pos:
                    d = _attributes(a)
                    if d is None:
                        raise err(at, f"cannot read attribute (*{a}*)")
                    att.update(d)
            names = s[len(kw):]
            if kw != "wire":            # 'input wire a' is 'input a'
                names = re.sub(r"^\s*wire\b", "", names)
            for n in names.split(","):
                n = n.strip()
                if n.startswith("["):
                    raise err(pos, "buses are not supported")
                if not _NAME.fullmatch(n):
                    raise err(pos, f"cannot read the declaration of '{n}'")
                if kw != "wire":
                    directions[n] = kw
                    decl[n] = line_of(pos)
                else:
                    decl.setdefault(n, line_of(pos))
                attrs.setdefault(n, {}).update(att)
            continue
        if kw in ("supply0", "supply1"):
            raise err(pos, f"'{kw}': supplies are not written in the "
                      "netlist (the flow ties VSS and VNW)")
        if kw == "assign":
            for a in s[len(kw):].split(","):
                am = re.fullmatch(r"\s*([A-Za-z_]\w*)\s*=\s*([A-Za-z_]\w*)"
                                  r"\s*", a)
                if not am:
                    raise err(pos, f"assign '{a.strip()}': only 'assign net "
                              "= net;' between two plain net names is "
                              "supported (no constants, operators, bits or "
                              "concatenations)")
                assigns.append((am.group(1), am.group(2), line_of(pos)))
            continue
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
        insts.append(Inst(cell, name, conns, line_of(pos), dict(conns)))
    if not insts:
        raise NetlistError(f"{path}: module {m.group(1)} has no instances")
    missing = [p for p in ports if p not in directions]
    if missing:
        raise NetlistError(f"{path}: no direction for port(s) "
                           f"{', '.join(missing)}")
    alias = _join(path, assigns, ports)
    for i in insts:
        i.conns = {p: alias.get(n, n) for p, n in i.written.items()}
    joined_attrs, joined_decl = {}, {}
    for n in set(attrs) | set(decl):
        c = alias.get(n, n)
        joined_attrs.setdefault(c, {}).update(attrs.get(n, {}))
        if n in decl and (c not in joined_decl or n == c):
            joined_decl[c] = decl[n]
    nl = Netlist(path, m.group(1), ports, directions, insts,
                 attrs=joined_attrs, decl=joined_decl, assigns=assigns,
                 alias=alias)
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


def _join(path: Path, assigns: list, ports: list) -> dict:
    """name -> the net it is joined to by ``assign``: the port where one
    side is a port, else the right-hand side."""
    parent = {}

    def find(n):
        while parent.get(n, n) != n:
            n = parent[n]
        return n
    for lhs, rhs, line in assigns:
        a, b = find(lhs), find(rhs)
        if a == b:
            continue
        if a in ports and b in ports:
            raise NetlistError(f"{path}:{line}: assign {lhs} = {rhs} joins "
                               f"the ports {a} and {b} (a block's ports are "
                               "nets of their own: put a stage between "
                               "them)")
        if a in ports:
            a, b = b, a
        parent[a] = b
    return {n: find(n) for lhs, rhs, _ in assigns for n in (lhs, rhs)}


def _natural(s: str):
    return [int(t) if t.isdigit() else t for t in re.split(r"(\d+)", s)]


def lef_pins(lef_text: str) -> dict:
    """cell -> {pin: LEF DIRECTION (INPUT, OUTPUT, INOUT)}, from our LEF."""
    from ..lef import parse
    return {n: {p: m["dirs"].get(p, "INOUT") for p in m["pins"]}
            for n, m in parse(lef_text)["macros"].items()}


def verilog(nl: Netlist) -> str:
    """The netlist as the tools downstream read it: one module, assigned
    nets joined into one (the port's name kept), no attributes."""
    ins = [p for p in nl.ports if nl.directions[p] == "input"]
    outs = [p for p in nl.ports if nl.directions[p] == "output"]
    ios = [p for p in nl.ports if nl.directions[p] == "inout"]
    wires = sorted({n for i in nl.insts for n in i.conns.values()}
                   - set(nl.ports), key=_natural)
    lines = [f"// {nl.top}: from {nl.path.name} by zadiab.block "
             "(assigned nets joined)",
             f"module {nl.top} ({', '.join(nl.ports)});"]
    for kw, names in (("input", ins), ("output", outs), ("inout", ios),
                      ("wire", wires)):
        if names:
            lines.append(f"  {kw} {', '.join(names)};")
    for i in nl.insts:
        conns = ", ".join(f".{p}({n})" for p, n in i.conns.items())
        lines.append(f"  {i.cell} {i.name} ({conns});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"
