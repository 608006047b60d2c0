"""The sized schematic of a cell as an ngspice subcircuit, for benches that
tell the netlist from its layout.

The library build writes each cell's sized CDL to ``build/cdl/<cell>.cdl``
(``cdl.sized_text``): one ``M`` line a device (or a finger), drain gate
source bulk, the kit's device name, then ``key=value`` parameters (w, l,
ng, m, and the drawn diffusion areas and perimeters where the writer gives
them).  The kit's ngspice models of ``sg13_hv_nmos``/``sg13_hv_pmos`` are
subcircuits, so every device line becomes an instance line: its name gets
an ``X`` in front and everything else, parameters included, passes through
unchanged.  The port order is the CDL's ``.SUBCKT`` line, read by the
benches as they read an extraction's (``pex.ports``).  No parasitic
capacitance is added: the figures of these benches are the netlist's own.
"""
from __future__ import annotations

from pathlib import Path

from ..library import BUILD


class SchematicError(RuntimeError):
    pass


def _logical_lines(text: str) -> list:
    """The lines of a SPICE/CDL text with ``+`` continuations joined;
    comments (``*``) and blank lines dropped."""
    out = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise SchematicError("a continuation line opens the netlist")
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def to_spice(text: str) -> str:
    """A sized CDL subcircuit as ngspice text: device lines (``M...``)
    become subcircuit instances (``XM...``) with every parameter kept."""
    out = []
    for line in _logical_lines(text):
        head = line.split()[0]
        if head.upper() in (".SUBCKT", ".ENDS"):
            out.append(line)
        elif head[0] in "Mm":
            out.append("X" + line)
        else:
            raise SchematicError(f"not a device or subcircuit line: {line!r}")
    if not any(x.upper().startswith(".SUBCKT") for x in out):
        raise SchematicError("no .SUBCKT line")
    return "\n".join(out) + "\n"


def netlists(cells, build: Path = BUILD, out: Path = None) -> dict:
    """Convert each cell's sized CDL of a build; returns cell -> path of
    the ngspice subcircuit (``<out>/<cell>.spice``)."""
    build = Path(build)
    out = Path(out) if out is not None else build / "sch"
    out.mkdir(parents=True, exist_ok=True)
    res = {}
    for c in cells:
        src = build / "cdl" / f"{c}.cdl"
        if not src.exists():
            raise SchematicError(f"{src}: no sized CDL (make build)")
        dst = out / f"{c}.spice"
        tmp = dst.with_suffix(".tmp")
        tmp.write_text(f"* {c}: sized schematic from {src.name}\n" +
                       to_spice(src.read_text()))
        tmp.replace(dst)
        res[c] = dst
    return res
