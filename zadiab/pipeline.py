"""Dual-rail adiabatic pipelines from gate networks, as structural Verilog.

Every zadiab cell is a pipeline stage: a gate at level L (one more than its
latest input) runs on power-clock phase (L - 1) mod 4 and reads inputs of
level L - 1 only.  Inputs that are older are carried forward by the row's
dual-rail buffer stages (``zadiab_row_buf``), one per missing level, shared
by every reader (x4 where it has FANOUT_X4 readers or more); all outputs
are brought to the same, last level.  A complement is free: the gate reads
the other rail.  Each phase k has four clock ports: vpc<k>, dis<k>, ev<k>
and cx<k> (the Cx pulse of zadiab.char.clocks).  The input ports are
declared ``(* phase = PHASES - 1 *)``: they stand for the outputs of the
phase before the first stage's (the block flow's ERC, zadiab.block.erc).

    python -m zadiab.pipeline     # writes build/demo/<design>.v
"""
from __future__ import annotations

import sys
from dataclasses import dataclass, field
from pathlib import Path

from .arch import PHASES

BUF = "zadiab_row_buf_x1"
BUF_X4 = "zadiab_row_buf_x4"
#: A balancing buffer with this many readers or more is the x4 one.
FANOUT_X4 = 4
#: Each style's balancing buffer and its strong version (None: the style
#: has one drive): CSSAL's are the row's; a 2N-2N2P design stays 2N-2N2P.
BUFFERS = {"cssal": (BUF, BUF_X4), "2n2n2p": ("zadiab_2n2n2p_invbuf_x1",
                                              None)}
#: Clock port prefixes of a phase, by cell pin.
CLOCK_PORTS = {"VPC": "vpc", "DISCHG": "dis", "EVAL": "ev", "CX": "cx"}
#: How the netlist's first line names each style.
STYLE_NAMES = {"cssal": "CSSAL", "2n2n2p": "2N-2N2P"}
#: cell -> its true input pins, in order
PINS = {"invbuf": ("A",), "buf": ("A",), "and2": ("A", "B"), "or2": ("A", "B"),
        "xor2": ("A", "B"), "and3": ("A", "B", "C"), "maj3": ("A", "B", "C"),
        "xor3": ("A", "B", "C")}


@dataclass
class Gate:
    cell: str           # function, e.g. 'and2'
    out: str            # output signal (dual rail: out, out_n)
    ins: tuple          # input signals; a leading '~' reads the complement
    drive: int = 1


@dataclass
class Design:
    name: str
    inputs: list
    outputs: list
    gates: list = field(default_factory=list)
    style: str = "cssal"
    #: output -> the signal it is ('~s': the other rail of s), where an
    #: output is not a gate's own
    alias: dict = field(default_factory=dict)

    def signal(self, out: str) -> str:
        return self.alias.get(out, out)

    def add(self, cell, out, *ins, drive=1):
        self.gates.append(Gate(cell, out, tuple(ins), drive))
        return out


def _base(sig):
    return sig[1:] if sig.startswith("~") else sig


def levels(d: Design) -> dict:
    lv = {i: 0 for i in d.inputs}
    by_out = {g.out: g for g in d.gates}

    def level(s):
        if s not in lv:
            g = by_out[s]
            lv[s] = 1 + max(level(_base(i)) for i in g.ins)
        return lv[s]
    for g in d.gates:
        level(g.out)
    return lv


def verilog(d: Design) -> tuple:
    """(Verilog text, statistics): the pipelined netlist of a design."""
    if d.style not in BUFFERS:
        raise ValueError(f"{d.name}: no pipeline buffers for style "
                         f"{d.style!r} (styles: {', '.join(BUFFERS)})")
    buf, buf_x4 = BUFFERS[d.style]
    lv = levels(d)
    last = max(lv[_base(d.signal(o))] for o in d.outputs)
    insts, wires = [], set()
    delayed = {}        # (signal, level) -> name of the delayed signal

    def at(sig, level):
        """The signal as a stage of ``level`` reads it (buffers added)."""
        base, inv = _base(sig), sig.startswith("~")
        if lv[base] > level:
            raise ValueError(f"{base} is not ready at level {level}")
        name = base
        for L in range(lv[base] + 1, level + 1):
            key = (base, L)
            if key not in delayed:
                nm = f"{base}_d{L}"
                insts.append((buf, f"ub_{nm}", L, [delayed.get((base, L - 1),
                                                              base)], nm))
                delayed[key] = nm
                wires.add(nm)
            name = delayed[key]
        return ("~" if inv else "") + name

    for g in d.gates:
        L = lv[g.out]
        ins = [at(i, L - 1) for i in g.ins]
        cell = f"zadiab_{d.style}_{g.cell}_x{g.drive}"
        insts.append((cell, f"u_{g.out}", L, ins, g.out))
        wires.add(g.out)
    outs = {o: at(d.signal(o), last) for o in d.outputs}
    if len({_base(s) for s in outs.values()}) < len(outs):
        raise ValueError(f"{d.name}: two outputs are one signal")
    # the last stage drives the output ports directly: rename its nets
    rename = {}
    for o, sig in outs.items():
        if sig.startswith("~"):
            rename[_base(sig)] = (f"{o}_q_n", f"{o}_q")
        else:
            rename[sig] = (f"{o}_q", f"{o}_q_n")
    insts = [(c, n, L, ins, out) for c, n, L, ins, out in insts]
    wires -= set(rename)

    def rails(sig):
        base = _base(sig)
        t, c = base, f"{base}_n"
        return (c, t) if sig.startswith("~") else (t, c)

    ports = []
    for s in d.inputs:
        ports += [s, f"{s}_n"]
    for o in d.outputs:
        ports += [f"{o}_q", f"{o}_q_n"]
    # buffers read by many stages drive with x4
    readers = {}
    for _, _, _, ins, _ in insts:
        for sig in ins:
            readers[_base(sig)] = readers.get(_base(sig), 0) + 1
    for o in outs.values():
        readers[_base(o)] = readers.get(_base(o), 0) + 1
    insts = [(buf_x4 if buf_x4 and c == buf and readers.get(out, 0) >=
              FANOUT_X4 else c, n, L, ins, out)
             for c, n, L, ins, out in insts]
    used = sorted({(L - 1) % PHASES for _, _, L, _, _ in insts})
    clk = [f"{k}{p}" for p in used for k in CLOCK_PORTS.values()]
    lines = [f"// {d.name}: pipelined {STYLE_NAMES[d.style]} netlist by "
             "zadiab.pipeline; "
             f"{last} stages, outputs valid {last} phases after the "
             "inputs.",
             f"module {d.name} ({', '.join(ports + clk)});"]
    # the inputs stand for the outputs of the phase before the first stage
    lines.append(f"  (* phase = {PHASES - 1} *) input " + ", ".join(
        p for p in ports if not p.endswith(("_q", "_q_n"))) + ";")
    lines.append("  input " + ", ".join(clk) + ";")
    lines.append("  output " + ", ".join(p for p in ports if p.endswith(
        ("_q", "_q_n"))) + ";")
    ws = sorted(wires - set(d.inputs))
    if ws:
        lines.append("  wire " + ", ".join(f"{w}, {w}_n" for w in ws) + ";")
    for cell, name, L, ins, out in insts:
        ph = (L - 1) % PHASES
        conn = []
        for pin, sig in zip(PINS[cell.split("_")[2]], ins):
            t, c = rails(sig)
            conn += [f".{pin}({t})", f".{pin}_N({c})"]
        yt, yc = rename.get(out, (out, f"{out}_n"))
        conn += [f".Y({yt})", f".Y_N({yc})"]
        conn += [f".{pin}({pre}{ph})" for pin, pre in CLOCK_PORTS.items()]
        lines.append(f"  {cell} {name} ({', '.join(conn)});")
    lines.append("endmodule")
    stats = {"stages": last, "cells": len(insts),
             "buffers": sum(1 for i in insts if i[1].startswith("ub_")),
             "phases": used, "by_cell": {c: sum(1 for i in insts if i[0] == c)
                                         for c in sorted({i[0] for i in
                                                          insts})}}
    return "\n".join(lines) + "\n", stats


def full_adder() -> Design:
    d = Design("zadiab_fa", ["a", "b", "ci"], ["s", "co"])
    d.add("xor3", "s", "a", "b", "ci")
    d.add("maj3", "co", "a", "b", "ci")
    return d


def ripple_carry(n: int = 4) -> Design:
    ins = [f"{x}{i}" for i in range(n) for x in "ab"] + ["ci"]
    d = Design(f"zadiab_rca{n}", ins, [f"s{i}" for i in range(n)] + ["co"])
    c = "ci"
    for i in range(n):
        d.add("xor3", f"s{i}", f"a{i}", f"b{i}", c)
        c = d.add("maj3", f"c{i + 1}" if i < n - 1 else "co", f"a{i}",
                  f"b{i}", c)
    return d


def carry_lookahead(n: int = 4) -> Design:
    """Generate/propagate, then every carry as an OR of AND terms
    (c_{i+1} = g_i | p_i g_{i-1} | ... | p_i..p_0 c_0), AND terms of up to
    three inputs and OR trees of two; sums s_i = p_i ^ c_i."""
    ins = [f"{x}{i}" for i in range(n) for x in "ab"] + ["ci"]
    d = Design(f"zadiab_cla{n}", ins, [f"s{i}" for i in range(n)] + ["co"])
    g = [d.add("and2", f"g{i}", f"a{i}", f"b{i}", drive=2) for i in range(n)]
    p = [d.add("xor2", f"p{i}", f"a{i}", f"b{i}", drive=2) for i in range(n)]
    carries = ["ci"]
    for i in range(n):
        terms = [g[i]]
        for j in range(i - 1, -2, -1):       # p_i..p_{j+1} g_j, then c_0
            prods = p[j + 1:i + 1][::-1] + [g[j] if j >= 0 else "ci"]
            terms.append(_and(d, prods, f"t{i}_{j + 1}"))
        c = _or(d, terms, f"c{i + 1}" if i < n - 1 else "co")
        carries.append(c)
    for i in range(n):
        d.add("xor2", f"s{i}", p[i], carries[i])
    return d


def _and(d, sigs, name):
    k = 0
    while len(sigs) > 1:
        take = sigs[:3] if len(sigs) >= 3 else sigs[:2]
        cell = "and3" if len(take) == 3 else "and2"
        out = d.add(cell, f"{name}a{k}" if len(sigs) > len(take) else name,
                    *take)
        sigs = [out] + sigs[len(take):]
        k += 1
    return sigs[0]


def _or(d, sigs, name):
    k = 0
    while len(sigs) > 1:
        nxt = []
        for i in range(0, len(sigs) - 1, 2):
            last = len(sigs) == 2
            nxt.append(d.add("or2", name if last else f"{name}o{k}",
                             sigs[i], sigs[i + 1]))
            k += 1
        if len(sigs) % 2:
            nxt.append(sigs[-1])
        sigs = nxt
    if sigs[0] != name:               # a single term: buffer it to its name
        d.add("invbuf", name, sigs[0])
    return name


def _sbox(style: str):
    from . import sbox
    return lambda: sbox.design(style)


#: the demonstrators: the adders, checked against their arithmetic, and
#: the S-box test structures, against their table
ADDERS = {"zadiab_fa": full_adder, "zadiab_rca4": ripple_carry,
          "zadiab_cla4": carry_lookahead}
SBOXES = {"zadiab_sbox_cssal": _sbox("cssal"),
          "zadiab_sbox_2n2n2p": _sbox("2n2n2p")}
DESIGNS = {**ADDERS, **SBOXES}


def reference(d: Design) -> str:
    """The adder's behavioural reference for the block flow's function
    check (zadiab.block.logic): a module ``<name>_ref`` of the true rails,
    {co, s<n-1>, ..., s0} = a + b + ci, written from the arithmetic, not
    from the gates."""
    n = len(d.outputs) - 1
    a = [x for x in d.inputs if x.startswith("a")]
    b = [x for x in d.inputs if x.startswith("b")]
    if len(a) != n or len(b) != n or d.outputs[-1] != "co":
        raise ValueError(f"{d.name}: not an adder of a, b, ci")
    ports = d.inputs + [f"{o}_q" for o in d.outputs]
    outs = ", ".join(f"{o}_q" for o in reversed(d.outputs))
    return (f"// {d.name}_ref: {n}-bit addition, the reference of "
            f"{d.name}.\n"
            f"module {d.name}_ref ({', '.join(ports)});\n"
            f"  input {', '.join(d.inputs)};\n"
            f"  output {', '.join(f'{o}_q' for o in d.outputs)};\n"
            f"  assign {{{outs}}} = {{{', '.join(reversed(a))}}} + "
            f"{{{', '.join(reversed(b))}}} + ci;\n"
            "endmodule\n")


def write(name: str, out: Path) -> tuple:
    """A demo design's netlist and its reference written into ``out``:
    (<name>.v, <name>_ref.v, statistics)."""
    d = DESIGNS[name]()
    text, st = verilog(d)
    src = out / f"{name}.v"
    src.write_text(text)
    if name in SBOXES:
        # the S-box's reference: its table over every ordered pair of values
        from . import sbox
        ref = out / f"{name}_ref.csv"
        ref.write_text(sbox.truth_table(d))
    else:
        ref = out / f"{name}_ref.v"
        ref.write_text(reference(d))
    return src, ref, st


def main(argv=None) -> int:
    from .library import BUILD
    out = BUILD / "demo"
    out.mkdir(parents=True, exist_ok=True)
    for name, make in DESIGNS.items():
        text, st = verilog(make())
        (out / f"{name}.v").write_text(text)
        print(f"{name}: {st['cells']} cells ({st['buffers']} buffers), "
              f"{st['stages']} stages")
    return 0


if __name__ == "__main__":
    sys.exit(main())
