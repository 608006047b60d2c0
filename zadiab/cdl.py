"""Reader for zadiab's hand-written CDL netlists, and the sized CDL writer.

A source netlist holds one ``.SUBCKT`` named like its file stem, a
``*.PININFO`` line giving every port a direction, and MOS devices::

    MN1 Y Y_N VSS VSS sg13_hv_nmos role=latch

Sizes are not written in the source: ``role=`` names an entry of the device
template, which gives W, L and fingers.  ``sized_text`` writes, once the
cell is drawn, the CDL that the kit's LVS compares the layout with and that
the schematic benches simulate: every finger as drawn, with its diffusion
areas and perimeters (w/l/as/ad/ps/pd in the kit's units).

Errors name the file and line: ``netlists/x.cdl:12: ...``.  Refused: a
line that is neither a directive (.SUBCKT, .ENDS, ``*.PININFO``, a comment,
a '+' continuation) nor a MOS device ``M<name> d g s b <model> role=<role>
[mirror=<device>]``; a net, port or device name that is not a plain
identifier; an unknown model; a bulk other than the cell's ring (VSS for
NMOS, VNW for PMOS); a floating internal node (a net that is not a port and
touches one device only, or gates only: nothing charges or discharges it);
a port without a ``*.PININFO`` direction or a ``*.PININFO`` pin that is not
a port.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from .arch import CLOCK_NETS
from .template import MODELS, Size, Template

#: Supply pins every zadiab cell carries (its Metal1 rails) ...
POWER_PINS = ("VSS", "VNW")
#: ... and the four power-clock rails of its phase (Metal2, zadiab.arch).
CLOCK_PINS = CLOCK_NETS
#: Pins that are rails: a cell carries them through whether or not a device
#: of its own uses them (the _nocx cells leave CX alone; fill cells use
#: none).
RAIL_PINS = POWER_PINS + CLOCK_PINS
CELL_RE = re.compile(r"^zadiab_([a-z0-9]+)_([a-z0-9]+)(_nocx)?_x([1-9])$")
#: Net, port and device names: plain identifiers (a stray parenthesis or
#: comma would otherwise become a net of its own).
NAME_RE = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")
#: A device parameter: key=value, both without blanks.
PARAM_RE = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)=([A-Za-z0-9_]+)\Z")
TERMINALS = ("drain", "gate", "source", "bulk")


class CDLError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    d: str
    g: str
    s: str
    b: str
    model: str
    role: str
    line: int
    #: the device this one faces across the cell's mirror axis (mirror=),
    #: when the halves are not complements of each other
    mirror: str = ""

    @property
    def kind(self) -> str:
        return MODELS[self.model]


@dataclass
class Cell:
    name: str
    path: Path
    ports: list
    pininfo: dict             # port -> I/O/B
    devices: list
    comments: dict = field(default_factory=dict)  # device name -> comment

    @property
    def style(self) -> str:
        return CELL_RE.match(self.name).group(1)

    @property
    def function(self) -> str:
        return CELL_RE.match(self.name).group(2)

    @property
    def drive(self) -> int:
        return int(CELL_RE.match(self.name).group(4))

    @property
    def nets(self) -> set:
        n = set(self.ports)
        for d in self.devices:
            n |= {d.d, d.g, d.s, d.b}
        return n


def _logical_lines(text: str):
    """Yield (line number, text) with '+' continuations joined."""
    cur, start = None, 0
    for i, raw in enumerate(text.splitlines(), 1):
        line = raw.rstrip()
        if line.startswith("+"):
            if cur is None:
                raise CDLError(f"{i}: continuation '+' with nothing before it")
            cur += " " + line[1:]
            continue
        if cur is not None:
            yield start, cur
        cur, start = line, i
    if cur is not None:
        yield start, cur


def _plain(at: str, what: str, name: str) -> None:
    if not NAME_RE.match(name):
        raise CDLError(at + f"{what} '{name}' is not a plain name (letters, "
                       "digits and '_', not starting with a digit)")


def read(path: Path | str) -> Cell:
    path = Path(path)
    text = path.read_text()
    where = lambda n: f"{path}:{n}: "  # noqa: E731
    name = ports = None
    subckt_line = pininfo_line = 0
    pin_line = {}                        # pin -> line of its *.PININFO entry
    pininfo, devices, comments = {}, [], {}
    ended = False
    last_comment = ""
    try:
        lines = list(_logical_lines(text))
    except CDLError as e:
        raise CDLError(f"{path}:{e}") from None
    eof = max(len(text.splitlines()), 1)
    for n, line in lines:
        s = line.strip()
        if not s:
            continue
        up = s.upper()
        if up.startswith("*.PININFO"):
            pininfo_line = pininfo_line or n
            for tok in s.split()[1:]:
                if ":" not in tok:
                    raise CDLError(where(n) + f"bad PININFO entry '{tok}' "
                                   "(want NAME:I, NAME:O or NAME:B)")
                p, d = tok.split(":", 1)
                _plain(where(n), "pin", p)
                if d.upper() not in ("I", "O", "B"):
                    raise CDLError(where(n) + f"bad direction '{d}' for {p}")
                if p in pininfo:
                    raise CDLError(where(n) + f"pin {p} has a direction "
                                   f"already (line {pin_line[p]})")
                pininfo[p], pin_line[p] = d.upper(), n
            continue
        if s.startswith("*"):
            last_comment = s.lstrip("* ").strip()
            continue
        if ended:
            raise CDLError(where(n) + "text after .ENDS (one cell per file)")
        if up.startswith(".SUBCKT"):
            if name is not None:
                raise CDLError(where(n) + "second .SUBCKT (one cell per file)")
            tok = s.split()
            if len(tok) < 2:
                raise CDLError(where(n) + ".SUBCKT without a name")
            name, ports, subckt_line = tok[1], tok[2:], n
            if name != path.stem:
                raise CDLError(where(n) + f"subckt '{name}' must be named "
                               f"like its file, '{path.stem}'")
            if not CELL_RE.match(name):
                raise CDLError(where(n) + f"cell name '{name}' does not "
                               "follow zadiab_<style>_<function>[_nocx]_x<n>")
            for p in ports:
                _plain(where(n), "port", p)
            dup = {p for p in ports if ports.count(p) > 1}
            if dup:
                raise CDLError(where(n) + f"port(s) listed twice: "
                               f"{', '.join(sorted(dup))}")
            continue
        if up.startswith(".ENDS"):
            if name is None:
                raise CDLError(where(n) + ".ENDS without .SUBCKT")
            ended = True
            continue
        if s.startswith("."):
            raise CDLError(where(n) + f"unsupported statement '{s.split()[0]}'")
        if name is None:
            raise CDLError(where(n) + "device outside .SUBCKT")
        if s[0] not in "Mm":
            raise CDLError(where(n) + f"unsupported element '{s.split()[0]}' "
                           "(zadiab cells hold MOS devices only)")
        dv = _device(where(n), s, n)
        if any(other.name == dv.name for other in devices):
            raise CDLError(where(n) + f"device name {dv.name} used twice")
        devices.append(dv)
        if last_comment:
            comments[dv.name] = last_comment
        last_comment = ""
    if name is None:
        raise CDLError(where(eof) + "no .SUBCKT found")
    if not ended:
        raise CDLError(where(eof) + f".SUBCKT {name} (line {subckt_line}) "
                       "has no .ENDS")
    at_subckt = where(subckt_line)
    if not devices and any(p not in RAIL_PINS for p in ports):
        raise CDLError(at_subckt + f".SUBCKT {name} has signal ports but no "
                       "devices")
    for p in RAIL_PINS:
        if p not in ports:
            raise CDLError(at_subckt + f"missing pin {p} in .SUBCKT {name} "
                           f"(every cell carries {' '.join(RAIL_PINS)})")
    missing = [p for p in ports if p not in pininfo]
    if missing and not pininfo_line:
        raise CDLError(at_subckt + "no *.PININFO line: no direction for "
                       f"{', '.join(missing)}")
    if missing:
        raise CDLError(where(pininfo_line) + "no *.PININFO direction for "
                       f"{', '.join(missing)}")
    for p in pininfo:
        if p not in ports:
            raise CDLError(where(pin_line[p]) + f"*.PININFO names {p}, which "
                           f"is not a port of {name}")
    names = {dv.name: dv for dv in devices}
    for dv in devices:
        if not dv.mirror:
            continue
        other = names.get(dv.mirror)
        if other is None or other is dv:
            raise CDLError(f"{path}:{dv.line}: device {dv.name}: mirror="
                           f"{dv.mirror} names no other device of the cell")
        if other.mirror and other.mirror != dv.name:
            raise CDLError(f"{path}:{dv.line}: device {dv.name} faces "
                           f"{other.name}, which faces {other.mirror}")
        if other.kind != dv.kind:
            raise CDLError(f"{path}:{dv.line}: device {dv.name} faces "
                           f"{other.name}, a device of the other type")
    used = {net for dv in devices for net in (dv.d, dv.g, dv.s, dv.b)}
    unused = [p for p in ports if p not in used and p not in RAIL_PINS]
    if unused:
        raise CDLError(at_subckt + f"port(s) {', '.join(unused)} connect to "
                       "no device")
    _floating(path, ports, devices)
    return Cell(name, path, ports, pininfo, devices, comments)


def _device(at: str, s: str, n: int) -> Device:
    """One device line: M<name> drain gate source bulk model key=value..."""
    tok = s.split("$")[0].split()
    pos = [t for t in tok if "=" not in t]
    params = [t for t in tok if "=" in t]
    dname = tok[0]
    if len(pos) != 6:
        raise CDLError(at + f"device {dname}: want 'Mname d g s b model "
                       f"role=...' (4 terminals), got {len(pos)} fields "
                       f"before the parameters: {' '.join(pos)}")
    if params and tok.index(params[0]) < len(pos):
        raise CDLError(at + f"device {dname}: '{tok[len(pos) - 1]}' after "
                       "the parameters (terminals and model come first)")
    _plain(at, "device name", dname)
    dname, d, g, s_, b, model = pos
    for term, net in zip(TERMINALS, (d, g, s_, b)):
        _plain(at + f"device {dname}: ", f"{term} net", net)
    if model not in MODELS:
        raise CDLError(at + f"device {dname}: unknown model "
                       f"'{model}' (known: {', '.join(MODELS)})")
    kw = {}
    for t in params:
        m = PARAM_RE.match(t)
        if not m:
            raise CDLError(at + f"device {dname}: malformed parameter '{t}' "
                           "(want key=value)")
        if m.group(1) in kw:
            raise CDLError(at + f"device {dname}: {m.group(1)}= given twice")
        kw[m.group(1)] = m.group(2)
    if "role" not in kw:
        raise CDLError(at + f"device {dname}: no role= (sizes come "
                       "from the template by role)")
    extra = set(kw) - {"role", "mirror"}
    if extra:
        raise CDLError(at + f"device {dname}: sizes are not written "
                       f"in the netlist ({', '.join(sorted(extra))}); "
                       "set them in the template")
    _plain(at + f"device {dname}: ", "role", kw["role"])
    if "mirror" in kw:
        _plain(at + f"device {dname}: ", "mirror device", kw["mirror"])
    want_b = "VSS" if MODELS[model] == "n" else "VNW"
    if b != want_b:
        ring = "ptap" if MODELS[model] == "n" else "ntap"
        raise CDLError(at + f"device {dname}: bulk must be {want_b} (the "
                       f"{ring} ring of a {model}), not {b}")
    return Device(dname, d, g, s_, b, model, kw["role"], n,
                  kw.get("mirror", ""))


def _floating(path: Path, ports: list, devices: list) -> None:
    """Refuse an internal net that nothing can charge or discharge: one
    that appears once, touches one device only, or reaches gates only.  A
    dummy's dead-end diffusion (role=dummy: an off device standing in for
    a terminal, zadiab_2n2n2p_and2_x1's Z) is what the dummy is for."""
    touch = {}                           # net -> [(device, terminal)]
    for dv in devices:
        for term, net in zip(TERMINALS, (dv.d, dv.g, dv.s, dv.b)):
            touch.setdefault(net, []).append((dv, term))
    for net, ts in touch.items():
        if net in ports or all(d.role == "dummy" and t != "gate"
                               for d, t in ts):
            continue
        dv, term = ts[0]
        at = f"{path}:{dv.line}: "
        if len(ts) == 1:
            raise CDLError(at + f"net {net} appears once in the subcircuit "
                           f"({term} of {dv.name}): a floating node")
        if len({d.name for d, _ in ts}) == 1:
            raise CDLError(at + f"internal net {net} touches device "
                           f"{dv.name} only ({', '.join(t for _, t in ts)}):"
                           " a floating node")
        if all(t == "gate" for _, t in ts):
            raise CDLError(at + f"internal net {net} reaches gates only ("
                           f"{', '.join(d.name for d, _ in ts)}), no drain "
                           "or source: nothing charges or discharges it")


def sizes(cell: Cell, tpl: Template) -> dict:
    """Device name -> Size, with errors naming the netlist line."""
    out = {}
    for d in cell.devices:
        out[d.name] = tpl.size(d.model, d.role, cell.drive,
                               where=f"{cell.path}:{d.line}: {d.name}: ")
    names = {d.name for d in cell.devices}
    for d in cell.devices:
        if out[d.name].fingers == 1:
            continue
        clash = names & set(finger_names(d.name, out[d.name].fingers))
        if clash:
            raise CDLError(f"{cell.path}:{d.line}: device {d.name}: its "
                           f"finger {sorted(clash)[0]} would be named like "
                           "another device")
    return out


def finger_names(device: str, fingers: int) -> list:
    """The names of a device's fingers, as the synthesiser places them and
    the sized CDL lists them: the device's own name for one finger, else
    MN5_1, MN5_2, ... (not MN5.1: ngspice joins the names of a flattened
    hierarchy with dots)."""
    if fingers == 1:
        return [device]
    return [f"{device}_{i}" for i in range(1, fingers + 1)]


def _n(v: float) -> str:
    return f"{v:.3f}u"


def _si(v: float, unit: str) -> str:
    """A diffusion area (um2 as 'p', i.e. 1e-12 m2) or perimeter (um as
    'u'), exact to the drawing grid, without trailing zeros."""
    return f"{v:.7f}".rstrip("0").rstrip(".") + unit


def sized_text(cell: Cell, tpl: Template, drawn: dict,
               sz: dict | None = None) -> str:
    """The cell as drawn, as sized CDL (kit style): one line per finger
    (ng=1), with the diffusion area and perimeter of its drain and source
    as drawn (as/ad in um2, ps/pd in um, the whole outline of the diffusion,
    gate edges included; a diffusion shared by two fingers split equally).

    ``drawn``: finger name (finger_names) -> (left, right) sides of the
    finger as placed, each with .net, .area and .perimeter
    (zadiab.synth.drawn).  Each side goes to the terminal on its net."""
    sz = sz or sizes(cell, tpl)
    out = [f"* {cell.name}: generated by zadiab from {cell.path.name} and "
           f"{tpl.path.name}, fingers and diffusions as drawn",
           f".SUBCKT {cell.name} {' '.join(cell.ports)}",
           "*.PININFO " + " ".join(f"{p}:{cell.pininfo[p]}" for p in
                                    cell.ports)]
    for d in cell.devices:
        s: Size = sz[d.name]
        for fn in finger_names(d.name, s.fingers):
            if fn not in drawn:
                raise CDLError(f"{cell.path}:{d.line}: finger {fn} of "
                               f"{d.name} is not in the layout")
            left, right = drawn[fn]
            if {left.net, right.net} != {d.d, d.s}:
                raise CDLError(f"{cell.path}:{d.line}: finger {fn} drawn "
                               f"between {left.net} and {right.net}, not "
                               f"{d.d} and {d.s}")
            dr, sr = (left, right) if left.net == d.d else (right, left)
            out.append(f"{fn} {d.d} {d.g} {d.s} {d.b} {d.model} "
                       f"w={_n(s.wf)} l={_n(s.l)} ng=1 m=1 "
                       f"as={_si(sr.area, 'p')} ad={_si(dr.area, 'p')} "
                       f"ps={_si(sr.perimeter, 'u')} "
                       f"pd={_si(dr.perimeter, 'u')}")
    out.append(".ENDS")
    return "\n".join(out) + "\n"
