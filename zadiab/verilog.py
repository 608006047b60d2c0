"""Behavioural Verilog views: one module per cell, with a specify block.

Each cell is one pipeline stage clocked by its own power clock VPC.  At the
rising edge of VPC the model samples its dual-rail inputs; Y = f(inputs) and
Y_N = !f when every input pair is complementary (A != A_N, ...), and both
are 1'bx when any pair is not (both 0 = the null token, or both 1), each
output after its own delay for its value: Y's cell_rise when Y is 1, its
cell_fall when Y is 0, Y_N's likewise (the Liberty's arcs, per output pin
and edge: docs/characterisation.md, Definitions; a pin's logical fall is
its complement's rise, so it stays at 0 either way).  At the falling edge
(recovery) both outputs return to 0, the null token, each its cell_rise
later.  The four phases of a zadiab design are square waves of
period T, high for T/2, phase k rising T/4 after phase k-1; the Liberty
views use the same convention.

Ports: the cell's signal and clock pins in the netlist's order.  The supplies
VSS and VNW are left out (a behavioural model has no use for them and most
digital flows connect supplies separately).  DISCHG and EVAL are kept as
inputs but ignored: the clock generator derives them from the same phase as
VPC, so they carry no information that VPC does not.

Delays: the parameters ``y_rise``, ``y_fall``, ``y_n_rise`` and ``y_n_fall``
(ns) delay the outputs both by intra-assignment delays (correct without
``-gspecify``) and by the specify paths (rise, fall).  Where a module has
both, the larger of the two is used (IEEE 1364 14.4), so the simulated delay
is the same either way; a back-annotated (SDF) path delay shorter than the
parameter needs the parameter overridden as well.  The $setup/$hold
checks are for tools that honour them (Icarus parses them and warns that it
does not check them).

``python -m zadiab.verilog`` writes views/zadiab_<style>.v for every style.
"""
from __future__ import annotations

import itertools
import sys
from pathlib import Path

from . import cdl, functions
from .library import ROOT, netlist_paths

VIEWS = ROOT / "views"
#: Clock-to-output delay (ns) of every arc until the Liberty
#: characterisation measures them.
DEFAULT_TCQ_NS = 1.0
#: The delay parameters of a module: (output pin, edge) -> name.
DELAYS = {("Y", "rise"): "y_rise", ("Y", "fall"): "y_fall",
          ("Y_N", "rise"): "y_n_rise", ("Y_N", "fall"): "y_n_fall"}
#: Data setup and hold around the rising edge of VPC (ns); placeholders too.
DEFAULT_SETUP_NS = 0.2
DEFAULT_HOLD_NS = 0.2
#: Pins that the clock generator drives together with VPC (ignored).
CLOCK_SIDE_PINS = ("DISCHG", "EVAL", "CX")
#: Delays are in ns; a file holding a module() alone needs this line first.
TIMESCALE = "`timescale 1ns/1ps"
INDENT = "    "


def _ns(v: float) -> str:
    return f"{v:.3f}"


def ports(cell: cdl.Cell) -> list:
    """The Verilog ports: every CDL port but the supplies, in CDL order."""
    return [p for p in cell.ports if p not in cdl.POWER_PINS]


def truth_table(cell: cdl.Cell) -> str:
    """Y for every input vector as a Verilog literal whose bit i is Y for the
    vector {A, B, ...} = i (A the most significant input)."""
    ins, f = functions.spec(cell)
    bits = [f(*v) for v in itertools.product((0, 1), repeat=len(ins))]
    # a literal is written most significant bit (highest vector) first
    return f"{len(bits)}'b" + "".join(str(b) for b in reversed(bits))


def delays(tcq_ns) -> dict:
    """{(pin, edge): ns} of DELAYS from one figure for all (a number) or a
    Liberty's arcs ({pin: {"cell_rise", "cell_fall"}}; an edge the pin never
    makes, None, takes the pin's other edge)."""
    if not isinstance(tcq_ns, dict):
        return dict.fromkeys(DELAYS, float(tcq_ns))
    out = {}
    for pin, edge in DELAYS:
        arc = tcq_ns[pin]
        other = "fall" if edge == "rise" else "rise"
        v = arc[f"cell_{edge}"]
        out[pin, edge] = v if v is not None else arc[f"cell_{other}"]
    return out


def module(cell: cdl.Cell, tcq_ns=DEFAULT_TCQ_NS,
           setup_ns: float = DEFAULT_SETUP_NS,
           hold_ns: float = DEFAULT_HOLD_NS) -> str:
    """One cell as a behavioural Verilog module with a specify block (a
    row cell without logic: a module of its rail inputs, nothing else).
    tcq_ns: one delay for every arc, or the Liberty's per output pin and
    edge (``delays``)."""
    pins = ports(cell)
    direction = {"I": "input ", "O": "output", "B": "inout "}
    if cell.function in functions.NO_LOGIC:
        decl = [f"{INDENT}{direction[cell.pininfo[p]]} wire {p}"
                for p in pins]
        return "\n".join(["`celldefine",
                          f"// {cell.name}: no logic (a row cell: its rails "
                          "only).",
                          f"module {cell.name} (", ",\n".join(decl), ");",
                          "endmodule", "`endcelldefine"]) + "\n"
    ins, _ = functions.spec(cell)
    rails = [r for x in ins for r in (x, x + "_N")]
    for p in rails + ["Y", "Y_N", "VPC"]:
        if p not in pins:
            raise functions.FunctionError(f"{cell.path}: no pin {p}")
    decl = [f"{INDENT}{direction[cell.pininfo[p]]} wire {p}" for p in pins]
    i = INDENT
    # a cell without inputs (the tie) is always valid, its Y a constant
    d = delays(tcq_ns)
    valid = "&{" + ", ".join(f"{x} ^ {x}_N" for x in ins) + "}" if ins \
        else "1'b1"
    index = "{" + ", ".join(ins) + "}" if ins else "0"
    width = 2 ** len(ins)
    out = ["`celldefine",
           f"// {cell.name}: Y = {cell.function}({', '.join(ins)}), "
           "Y_N = !Y; one stage on power clock VPC.",
           f"// {', '.join(CLOCK_SIDE_PINS)} are ignored (generated with "
           "VPC).",
           f"module {cell.name} (",
           ",\n".join(decl),
           ");",
           *(f"{i}parameter real {name} = {_ns(d[key])};  // VPC rising to "
             f"{key[0]}'s cell_{key[1]} (ns)" for key, name in DELAYS.items()),
           f"{i}// Y for input vector {{{', '.join(ins)}}} = index",
           f"{i}localparam [{width - 1}:0] TRUTH = {truth_table(cell)};",
           f"{i}// 1 only when every input pair is complementary",
           f"{i}wire valid = {valid};",
           f"{i}wire f = TRUTH[{index}];",
           f"{i}reg y, y_n;",
           f"{i}// each output after its own arc for its value",
           f"{i}always @(posedge VPC) begin",
           f"{i}{i}y <= #((f === 1'b1) ? y_rise : y_fall) "
           "(valid === 1'b1) ? f : 1'bx;",
           f"{i}{i}y_n <= #((f === 1'b1) ? y_n_fall : y_n_rise) "
           "(valid === 1'b1) ? ~f : 1'bx;",
           f"{i}end",
           f"{i}// recovery: the charge goes back to the clock, null token",
           f"{i}always @(negedge VPC) begin",
           f"{i}{i}y <= #(y_rise) 1'b0;",
           f"{i}{i}y_n <= #(y_n_rise) 1'b0;",
           f"{i}end",
           f"{i}assign Y = y;",
           f"{i}assign Y_N = y_n;",
           f"{i}specify",
           f"{i}{i}specparam tsetup = {_ns(setup_ns)};",
           f"{i}{i}specparam thold = {_ns(hold_ns)};",
           f"{i}{i}(posedge VPC => (Y +: f)) = (y_rise, y_fall);",
           f"{i}{i}(posedge VPC => (Y_N -: f)) = (y_n_rise, y_n_fall);",
           f"{i}{i}(negedge VPC => (Y +: 1'b0)) = y_rise;",
           f"{i}{i}(negedge VPC => (Y_N +: 1'b0)) = y_n_rise;"]
    out += [f"{i}{i}$setup({r}, posedge VPC, tsetup);" for r in rails]
    out += [f"{i}{i}$hold(posedge VPC, {r}, thold);" for r in rails]
    out += [f"{i}endspecify", "endmodule", "`endcelldefine"]
    return "\n".join(out) + "\n"


def library(style: str = "cssal", tcq_ns=DEFAULT_TCQ_NS,
            setup_ns: float = DEFAULT_SETUP_NS,
            hold_ns: float = DEFAULT_HOLD_NS, paths=None) -> str:
    """Every cell of one style (or of the given netlists) in one file."""
    cells = [cdl.read(p) for p in (paths or netlist_paths())]
    cells = [c for c in cells if c.style == style]
    head = [f"// zadiab_{style}: behavioural Verilog of the zadiab {style} "
            "cells, generated by zadiab.verilog.",
            "// Rising VPC: sample the inputs, Y/Y_N = f/!f after each pin's "
            "delay for its value",
            "// (x if an input pair is not complementary); falling VPC: "
            "Y = Y_N = 0 (null token).",
            "// Supplies VSS and VNW are not ports.",
            TIMESCALE, ""]
    def tcq(c):  # one value, or the arcs per cell (the Liberty's, see char)
        return tcq_ns.get(c.name, DEFAULT_TCQ_NS) if isinstance(
            tcq_ns, dict) else tcq_ns
    body = "\n".join(module(c, tcq(c), setup_ns, hold_ns) for c in cells)
    return "\n".join(head) + body


def styles() -> list:
    return sorted({cdl.read(p).style for p in netlist_paths()})


def from_liberty(style: str = "cssal") -> str:
    """The views file with the timing of the committed typical Liberty:
    per cell, output pin and edge the clock-to-output, and its setup and
    hold (the same one-phase latency in both views).  Falls back to the
    defaults without a Liberty."""
    from .char import liberty
    path = liberty.typ_path()
    if not path.exists():
        return library(style)
    t = liberty.timing(path)
    setup = next(iter(t.values()))["setup"] or DEFAULT_SETUP_NS
    hold = next(iter(t.values()))["hold"] or DEFAULT_HOLD_NS
    return library(style, {c: {p: v[p] for p in ("Y", "Y_N")}
                           for c, v in t.items()}, setup, hold)


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(prog="python -m zadiab.verilog")
    ap.add_argument("--tcq", type=float, default=DEFAULT_TCQ_NS,
                    help="clock-to-output delay, ns "
                    f"(default {DEFAULT_TCQ_NS})")
    ap.add_argument("--setup", type=float, default=DEFAULT_SETUP_NS,
                    help=f"setup time, ns (default {DEFAULT_SETUP_NS})")
    ap.add_argument("--hold", type=float, default=DEFAULT_HOLD_NS,
                    help=f"hold time, ns (default {DEFAULT_HOLD_NS})")
    ap.add_argument("--out", type=Path, default=VIEWS,
                    help="directory for zadiab_<style>.v (default views/)")
    ap.add_argument("--from-liberty", action="store_true",
                    help="timing from the committed typical Liberty")
    args = ap.parse_args(argv)
    try:
        for s in styles():
            path = args.out / f"zadiab_{s}.v"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(from_liberty(s) if args.from_liberty else
                            library(s, args.tcq, args.setup, args.hold))
            print(f"wrote {path}")
    except (cdl.CDLError, functions.FunctionError) as e:
        print(f"zadiab: error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
