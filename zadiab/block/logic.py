"""The block's function: the structural netlist simulated in Icarus Verilog
on the cells' Verilog views (``views/zadiab_*.v``, zadiab.verilog).

    check(netlist, out_dir, reference=None) -> verdict (a dict)

What is checked:

* dual-rail consistency, always: every cell's output pair (Y, Y_N) holds
  complementary levels (one 1, one 0, no x) in the middle of the hold
  quarter of its phase for every vector, and no pair is ever high on both
  rails;
* with a reference, the output ports against it for every vector, true and
  complement rail (the complement must be the inverse of the true rail).

Ports.  A dual-rail port pair is ``x`` (true rail) and ``x_n`` (its
complement); every data port (one that a cell connects, not a clock net)
belongs to such a pair.  A reference names the pairs by their true rails only:

* a Verilog module (combinational, zero delay) whose ports are the true
  rails of the block's data ports, inputs and outputs, by name: the file's
  only module (not named like the block) or the module ``<TOP>_ref``;
* a truth table, ``.csv``: a header of true-rail names (every input and
  every output of the block), then one row of 0/1 per vector; the rows are
  the vectors applied, in their order.

Without a truth table the vectors are every input combination up to
``EXHAUSTIVE_INPUTS`` input pairs, else ``RANDOM_VECTORS`` random ones
(seed ``SEED``).

Phases: the netlist's physical phases (zadiab.block.erc.phase_numbers:
stated on the clock ports, or the number that ends the VPC net's name).

Timing (the four-phase pipeline, zadiab.char.clocks; the views' convention:
VPC of phase k as a square wave through its VDD/2 crossings, rising T/4
after phase k-1's).  Every signal gets a *time*, in phases (quarter
periods) relative to phase 0 of the cycle its vector enters; see
``schedule`` for the one assumption about input ports.  A cell's output is
one phase later than its inputs, which must all be of one time (balanced
paths), and the cell's phase must be its time modulo 4; an output's
latency is its time minus its inputs'.  Vector j's input of time t is
driven as an ideal phase-t stage would write it: complementary rails from
VPC(t) rising (plus the views' default clock-to-output) until VPC(t)
falls, then the null token (both 0); an output of time t is read in the
middle of the hold quarter of phase t, j periods later.

The testbench (``tb.v``), the compiled simulation and vvp's output go into
``out_dir``; the simulation stops by ``$finish`` after its last vector.
"""
from __future__ import annotations

import csv
import itertools
import random
import re
from pathlib import Path

from .. import tools
from ..arch import CLOCK_NETS, PHASES
from ..char import clocks
from ..char.liberty import NOMINAL_FREQ
from .erc import cycles, phase_numbers
from .netlist import verilog
from ..verilog import DEFAULT_TCQ_NS, TIMESCALE, VIEWS

#: Up to this many input pairs every input combination is applied.
#: Whether a netlist with a feedback loop (which the ERC allows, a whole
#: number of periods long) is simulated: not yet - its state needs a first
#: value, and the views give x for an input pair that is not complementary
#: (reports/shortfalls.md lists it).
LOOPS_SIMULATED = False
EXHAUSTIVE_INPUTS = 6
#: Otherwise this many random vectors, from this seed.
RANDOM_VECTORS = 128
SEED = 2026
#: Clock period (ns): the nominal power-clock frequency's.
T_NS = 1e9 / NOMINAL_FREQ
#: Failures listed in the verdict (all are counted).
LISTED = 8
#: The complement rail of port x.
COMPLEMENT = "_n"
TB_TOP = "zadiab_function_tb"


class FunctionError(ValueError):
    """A netlist or reference the function check cannot simulate."""


# ------------------------------------------------------------ the netlist
def _decl_line(nl, name: str) -> int:
    """The line declaring port ``name`` (else the module's)."""
    lines = nl.path.read_text().splitlines()
    for i, line in enumerate(lines, 1):
        if re.match(r"\s*(\(\*.*?\*\)\s*)?(input|output|inout)\b",
                    line) and \
                re.search(rf"\b{re.escape(name)}\b", line):
            return i
    return next((i for i, line in enumerate(lines, 1)
                 if re.search(rf"\bmodule\s+{nl.top}\b", line)), 1)


def pairs(nl) -> tuple:
    """(input true rails, output true rails) in port order; every data
    port must be x or x_n of a pair with one direction."""
    used = {n for i in nl.insts for n in i.conns.values()}
    data = [p for p in nl.ports if p not in nl.clock_nets and p in used]
    ins, outs = [], []
    for p in data:
        if p.endswith(COMPLEMENT) and p[:-len(COMPLEMENT)] in data:
            continue
        c = p + COMPLEMENT
        if c not in data:
            raise FunctionError(
                f"{nl.path}:{_decl_line(nl, p)}: port {p} has no complement "
                f"rail {c} (every data port is one rail of a pair x, x_n)")
        d = nl.directions[p]
        if nl.directions[c] != d:
            raise FunctionError(f"{nl.path}:{_decl_line(nl, c)}: {p} is an "
                                f"{d} but {c} an {nl.directions[c]}")
        if d not in ("input", "output"):
            raise FunctionError(f"{nl.path}:{_decl_line(nl, p)}: {d} port "
                                f"{p}: a data pair is an input or an output")
        (ins if d == "input" else outs).append(p)
    if not ins or not outs:
        raise FunctionError(f"{nl.path}: {nl.top} has no "
                            f"{'input' if not ins else 'output'} pair")
    return ins, outs


def view_pins(paths=None) -> dict:
    """cell -> its output pins, from the Verilog views."""
    cells = {}
    for p in paths or sorted(VIEWS.glob("zadiab_*.v")):
        text = p.read_text()
        for m in re.finditer(r"\bmodule\s+(\w+)\s*\((.*?)\);", text, re.S):
            cells[m.group(1)] = re.findall(r"\boutput\s+wire\s+(\w+)",
                                           m.group(2))
    return cells


def physical_phases(nl) -> list:
    """The physical phase of each of nl.phases (zadiab.block.erc), or its
    place in the order of the VPC nets' names where the netlist leaves it
    unknown."""
    return [k if n is None else n
            for k, n in enumerate(phase_numbers(nl))]


def schedule(nl, outputs_of: dict) -> dict:
    """Every cell's and input's time in phases (see the module docstring):
    a cell is one phase later than each of its data inputs, and its time
    modulo 4 is its phase.  Cells whose inputs are all constants (the tie
    and what reads only ties) are constants, valid in their phase of every
    cycle.

    The one assumption about input ports: an input read by phase-k cells
    belongs to phase k-1 (read by phase-0 cells: the phase before, time
    -1), as if a stage of phase k-1 outside the block wrote it.  Of each
    group of cells and inputs joined by data, the earliest input is placed
    in the first cycle (time -1 to 2); an input that no cell reads goes
    with the earliest.  An input read by cells of two phases is an
    unbalanced path.

    Returns {"insts": {name: time}, "ports": {port: time}, "const": {names
    of the constant cells}}."""
    clock = set(CLOCK_NETS)
    driver = {}
    for i in nl.insts:
        if i.cell not in outputs_of:
            raise FunctionError(f"{nl.path}:{i.line}: instance {i.name}: "
                                f"{i.cell} has no Verilog view")
        for pin in outputs_of[i.cell]:
            n = i.conns.get(pin)
            if n is None:
                continue
            if n in driver:
                j, q = driver[n]
                raise FunctionError(f"{nl.path}:{i.line}: net {n} driven by "
                                    f"{i.name}.{pin} and {j.name}.{q}")
            driver[n] = (i, pin)
    # the physical phases (zadiab.block.erc); the order of the VPC nets'
    # names where a netlist leaves them unknown
    num = physical_phases(nl)
    phase = {i.name: num[nl.phase_of(i)] for i in nl.insts}
    used = {n for i in nl.insts for n in i.conns.values()}
    inputs = [p for p in nl.ports if nl.directions.get(p) == "input"
              and p not in nl.clock_nets and p in used]
    cells = [i for i in nl.insts if outputs_of[i.cell]]

    def data_in(i):
        return [n for p, n in i.conns.items()
                if p not in clock and p not in outputs_of[i.cell]]
    for i in cells:
        for n in data_in(i):
            if n not in driver and n not in inputs:
                raise FunctionError(f"{nl.path}:{i.line}: instance {i.name} "
                                    f"reads {n}, driven by no cell and no "
                                    "input port")
    by_line = {i.name: i for i in cells}
    const = set()
    grew = True
    while grew:
        grew = False
        for i in cells:
            if i.name not in const and all(
                    n in driver and driver[n][0].name in const
                    for n in data_in(i)):
                const.add(i.name)
                grew = True
    # a feedback loop holds state from one cycle to the next, which the
    # views cannot start: an input pair that is not complementary gives x
    succ = {i.name: set() for i in cells}
    for i in cells:
        for n in data_in(i):
            if n in driver and driver[n][0].name not in const:
                succ[driver[n][0].name].add(i.name)
    for comp in cycles(succ):
        first = min((by_line[n] for n in comp), key=lambda i: i.line)
        raise FunctionError(
            f"{nl.path}:{first.line}: a feedback loop through "
            f"{', '.join(sorted(comp))}: the function check simulates "
            "loop-free netlists only (a loop's state needs a first value, "
            "which the cells' views do not give)")
    # time(reader) = time(source) + 1: edges between cells and inputs
    adj = {}
    for i in cells:
        if i.name in const:
            continue
        for n in data_in(i):
            if n in driver and driver[n][0].name in const:
                k = phase[driver[n][0].name]
                if (k + 1) % PHASES != phase[i.name] % PHASES:
                    raise FunctionError(
                        f"{nl.path}:{i.line}: instance {i.name} on phase "
                        f"{phase[i.name]} reads {n}, a constant of phase {k}"
                        " (a cell reads the phase before its own: phase "
                        f"{(k + 1) % PHASES})")
                continue
            src = ("p", n) if n in inputs else ("i", driver[n][0].name)
            adj.setdefault(src, []).append((("i", i.name), 1, i, n))
            adj.setdefault(("i", i.name), []).append((src, -1, i, n))
    times = {}
    by_name = {i.name: i for i in nl.insts}
    for start in [("i", i.name) for i in cells] + [("p", p) for p in inputs]:
        if start in times or start not in adj:
            continue
        comp, todo = {start: 0}, [start]
        while todo:
            node = todo.pop()
            for other, off, i, n in adj[node]:
                t = comp[node] + off
                if other not in comp:
                    comp[other] = t
                    todo.append(other)
                elif comp[other] != t:
                    raise FunctionError(
                        f"{nl.path}:{i.line}: instance {i.name} reads {n}, "
                        f"whose data are {abs(comp[other] - t)} phase(s) off "
                        "its other inputs' (an unbalanced path, or a loop)")
        # the phases fix the times modulo 4: the shift most cells agree on
        deltas = {}
        for (kind, name), t in comp.items():
            if kind == "i":
                d = (phase[name] - t) % PHASES
                deltas[d] = deltas.get(d, 0) + 1
        shift = max(sorted(deltas), key=lambda d: deltas[d])
        for (kind, name), t in comp.items():
            if kind == "i" and (t + shift - phase[name]) % PHASES:
                i = by_name[name]
                m = (t + shift - 1) % PHASES
                raise FunctionError(
                    f"{nl.path}:{i.line}: instance {i.name} is on phase "
                    f"{phase[name]} but reads data of phase {m} (a cell "
                    f"reads the phase before its own: phase "
                    f"{(m + 1) % PHASES})")
        first = min(t for (kind, _), t in comp.items() if kind == "p")
        shift += -PHASES * ((first + shift + 1) // PHASES)
        times.update({node: t + shift for node, t in comp.items()})
    ports = {p: times[("p", p)] for p in inputs if ("p", p) in times}
    for p in inputs:
        ports.setdefault(p, min(ports.values(), default=-1))
    insts = {i.name: phase[i.name] if i.name in const else
             times[("i", i.name)] for i in cells}
    for p in nl.ports:
        if nl.directions.get(p) == "output":
            if p not in driver:
                raise FunctionError(f"{nl.path}:{_decl_line(nl, p)}: output "
                                    f"{p} is driven by no cell")
            ports[p] = insts[driver[p][0].name]
    return {"insts": insts, "ports": ports, "const": const}


# ------------------------------------------------------------ references
def _line_of(text, pos):
    return text.count("\n", 0, pos) + 1


def verilog_reference(path: Path, top: str, ins: list, outs: list) -> str:
    """The reference module's name; its ports must be the true rails."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/",
                  lambda m: re.sub(r"[^\n]", " ", m.group(0)),
                  path.read_text(), flags=re.S)
    mods = list(re.finditer(r"\bmodule\s+(\w+)\s*(?:#\s*\(.*?\)\s*)?"
                            r"\((.*?)\)\s*;", text, re.S))
    if not mods:
        raise FunctionError(f"{path}: no module found")
    if len(mods) == 1:
        m = mods[0]
        if m.group(1) == top:
            raise FunctionError(
                f"{path}:{_line_of(text, m.start())}: the reference module "
                f"is named {top} like the block: name it {top}_ref")
    else:
        m = next((x for x in mods if x.group(1) == f"{top}_ref"), None)
        if m is None:
            raise FunctionError(f"{path}: {len(mods)} modules and none "
                                f"named {top}_ref")
    got = []
    for piece in m.group(2).split(","):
        words = re.findall(r"[A-Za-z_]\w*", re.sub(r"\[.*?\]", "", piece))
        if words:
            got.append(words[-1])
    line = _line_of(text, m.start())
    want = ins + outs
    missing = [p for p in want if p not in got]
    extra = [p for p in got if p not in want]
    if missing or extra:
        raise FunctionError(
            f"{path}:{line}: module {m.group(1)} has ports "
            f"{', '.join(got)}; the block's true rails are "
            f"{', '.join(want)}"
            + (f" (missing {', '.join(missing)})" if missing else "")
            + (f" (not in the block: {', '.join(extra)})" if extra else ""))
    return m.group(1)


def truth_table(path: Path, ins: list, outs: list) -> list:
    """[(input bits, output bits)] from a CSV truth table."""
    rows = []
    with open(path, newline="") as f:
        lines = [(n, r) for n, r in enumerate(csv.reader(f), 1)
                 if r and not r[0].lstrip().startswith("#")]
    if not lines:
        raise FunctionError(f"{path}: empty truth table")
    n0, head = lines[0]
    head = [h.strip() for h in head]
    want = ins + outs
    missing = [p for p in want if p not in head]
    extra = [p for p in head if p not in want]
    if missing or extra or len(set(head)) != len(head):
        raise FunctionError(
            f"{path}:{n0}: the header must name every true rail of the "
            f"block once ({', '.join(want)}); got {', '.join(head)}")
    col = {h: k for k, h in enumerate(head)}
    seen = {}
    for n, r in lines[1:]:
        vals = [v.strip() for v in r]
        if len(vals) != len(head) or any(v not in ("0", "1") for v in vals):
            raise FunctionError(f"{path}:{n}: want {len(head)} values of 0 "
                                f"or 1, got {','.join(r)}")
        vi = tuple(int(vals[col[p]]) for p in ins)
        vo = tuple(int(vals[col[p]]) for p in outs)
        if seen.get(vi, (vo,))[0] != vo:
            raise FunctionError(f"{path}:{n}: inputs {vi} already given "
                                f"other outputs on line {seen[vi][1]}")
        seen[vi] = (vo, n)
        rows.append((vi, vo))
    if not rows:
        raise FunctionError(f"{path}: no rows under the header")
    return rows


def load_reference(path, nl) -> dict:
    """Read and check a reference against the netlist's ports: {"kind":
    "verilog" | "table", "path", "module" | "rows"}."""
    path = Path(path)
    if not path.exists():
        raise FunctionError(f"{path}: no such reference file")
    ins, outs = pairs(nl)
    if path.suffix.lower() == ".csv":
        return {"kind": "table", "path": path,
                "rows": truth_table(path, ins, outs)}
    return {"kind": "verilog", "path": path,
            "module": verilog_reference(path, nl.top, ins, outs)}


def vectors(n: int) -> list:
    """Every combination of n inputs (the first input the most significant
    bit), or RANDOM_VECTORS random ones (SEED) above EXHAUSTIVE_INPUTS."""
    if n <= EXHAUSTIVE_INPUTS:
        return list(itertools.product((0, 1), repeat=n))
    rnd = random.Random(SEED)
    return [tuple(rnd.randrange(2) for _ in range(n))
            for _ in range(RANDOM_VECTORS)]


# ------------------------------------------------------------ the bench
def _ns(t: float) -> str:
    return f"{t:.4f}"


def clock_edges(kind: str, k: int, T: float) -> tuple:
    """(rise, high time) of phase k's digital clock (its VDD/2 crossings,
    zadiab.char.clocks), the rise modulo T."""
    pts = clocks.segments(kind, k, T, 1.0)
    cross = []
    for (t0, v0), (t1, v1) in zip(pts, pts[1:]):
        if (v0 < 0.5) != (v1 < 0.5):
            cross.append((t0 + (0.5 - v0) * (t1 - t0) / (v1 - v0), v1 > v0))
    rise = next(t for t, up in cross if up)
    fall = next(t for t, up in cross if not up)
    return rise % T, (fall - rise) % T


def _tag(t: int) -> str:
    """A time as part of a Verilog name: t3, tm1."""
    return f"t{t}".replace("-", "m")


def _clock(net: str, rise: float, high: float, T: float) -> str:
    if rise + high > T:         # high at t = 0: the end of last period's
        first = rise + high - T
        return (f"  initial begin {net} = 1; #{_ns(first)} {net} = 0; "
                f"#{_ns(T - high)}; forever begin {net} = 1; #{_ns(high)} "
                f"{net} = 0; #{_ns(T - high)}; end end")
    return (f"  initial begin {net} = 0; #{_ns(rise)}; forever begin "
            f"{net} = 1; #{_ns(high)} {net} = 0; #{_ns(T - high)}; end end")


def testbench(nl, sched: dict, ins: list, outs: list, vecs: list,
              ref: dict | None, T: float = T_NS) -> str:
    q = T / PHASES
    rise0, high = clock_edges("VPC", 0, T)
    n, ni, no = len(vecs), len(ins), len(outs)
    # the reference's vectors are evaluated 1 ns apart before the first
    base = (2 + -(-n // int(T))) * T
    L = ["// The function check of " + nl.top + " (zadiab.block.logic).",
         TIMESCALE, f"module {TB_TOP};"]
    clk = [net for ph in nl.phases for net in ph.values()]
    L.append("  reg " + ", ".join(clk) + ";")
    num = physical_phases(nl)
    for k, ph in enumerate(nl.phases):
        k = num[k]
        for kind in CLOCK_NETS:
            r, h = clock_edges(kind, k, T)
            L.append(_clock(ph[kind], r, h, T))
    rails = [r for p in ins for r in (p, p + COMPLEMENT)]
    L.append("  reg " + ", ".join(f"{r} = 0" for r in rails) + ";")
    L.append("  wire " + ", ".join(r for p in outs for r in
                                   (p, p + COMPLEMENT)) + ";")
    known = set(clk) | set(rails) | {r for p in outs
                                     for r in (p, p + COMPLEMENT)}
    conns = [f".{p}({p if p in known else ''})" for p in nl.ports]
    L.append(f"  {nl.top} dut ({', '.join(conns)});")
    L += [f"  reg [{ni - 1}:0] vec [0:{n - 1}];",
          f"  reg [{no - 1}:0] want [0:{n - 1}];",
          "  integer errors = 0, k;"]
    if ref and ref["kind"] == "verilog":
        L.append("  reg " + ", ".join(f"r_{p}" for p in ins) + ";")
        L.append("  wire " + ", ".join(f"w_{p}" for p in outs) + ";")
        c = [f".{p}(r_{p})" for p in ins] + [f".{p}(w_{p})" for p in outs]
        L.append(f"  {ref['module']} reference ({', '.join(c)});")
    L.append("  initial begin")

    def cat(names):
        return "{" + ", ".join(names) + "}"

    def lit(v):
        return f"{len(v)}'b" + "".join(map(str, v))
    for j, v in enumerate(vecs):
        L.append(f"    vec[{j}] = {lit(v)};" + (
            f" want[{j}] = {lit(ref['rows'][j][1])};"
            if ref and ref["kind"] == "table" else ""))
    if ref and ref["kind"] == "verilog":
        L += [f"    for (k = 0; k < {n}; k = k + 1) begin",
              f"      {cat(f'r_{p}' for p in ins)} = vec[k]; #1;",
              f"      want[k] = {cat(f'w_{p}' for p in outs)};",
              "    end"]
    L.append("  end")
    # inputs: one process per time, as a stage of that phase writes them
    by_time = {}
    for p in ins:
        by_time.setdefault(sched["ports"][p], []).append(p)
    for t, ps in sorted(by_time.items()):
        start = base + t * q + rise0 + DEFAULT_TCQ_NS
        drive = " ".join(f"{p} = vec[j][{ni - 1 - ins.index(p)}]; "
                         f"{p}{COMPLEMENT} = !vec[j][{ni - 1 - ins.index(p)}];"
                         for p in ps)
        null = " ".join(f"{p} = 0; {p}{COMPLEMENT} = 0;" for p in ps)
        L += [f"  initial begin : drive_{_tag(t)}", "    integer j;",
              f"    #{_ns(start)};",
              f"    for (j = 0; j < {n}; j = j + 1) begin",
              f"      {drive}", f"      #{_ns(high)};", f"      {null}",
              f"      #{_ns(T - high)};", "    end", "  end"]
    # reads: one process per time, in the middle of the hold quarter
    checks = {}
    if ref:
        for p in outs:
            i = no - 1 - outs.index(p)
            c = p + COMPLEMENT
            checks.setdefault(sched["ports"][p], []).append(
                f"if ({p} !== want[j][{i}] || {c} !== !want[j][{i}]) begin "
                f"errors = errors + 1; $display(\"ZF OUT %0d {p} %b %b %b\", "
                f"j, {p}, {c}, want[j][{i}]); end")
    pairs_ = []
    for i in nl.insts:
        y, yn = i.conns.get("Y"), i.conns.get("Y_N")
        if y is None or yn is None or i.name not in sched["insts"]:
            continue
        pairs_.append((y, yn))
        checks.setdefault(sched["insts"][i.name], []).append(
            f"if (!((dut.{y} === 1'b1 && dut.{yn} === 1'b0) || "
            f"(dut.{y} === 1'b0 && dut.{yn} === 1'b1))) begin "
            f"errors = errors + 1; $display(\"ZF PAIR %0d {i.name} %b %b\", "
            f"j, dut.{y}, dut.{yn}); end")
    last = max(checks)
    for t, lines in sorted(checks.items()):
        L += [f"  initial begin : read_{_tag(t)}", "    integer j;",
              f"    #{_ns(base + (t + 1.5) * q)};",
              f"    for (j = 0; j < {n}; j = j + 1) begin"]
        L += [f"      {x}" for x in lines]
        L += [f"      #{_ns(T)};", "    end", "  end"]
    for y, yn in pairs_:
        L.append(f"  always @(dut.{y} or dut.{yn}) if (dut.{y} === 1'b1 && "
                 f"dut.{yn} === 1'b1) begin errors = errors + 1; "
                 f"$display(\"ZF BOTH %0.3f {y} {yn}\", $realtime); end")
    stop = base + (n - 1) * T + (last + 2) * q
    L += [f"  initial begin #{_ns(stop)}; "
          "$display(\"ZF END %0d\", errors); $finish; end", "endmodule"]
    return "\n".join(L) + "\n"


# ------------------------------------------------------------ the check
def _describe(line: str, vecs, ins, outs, sched, nl) -> str:
    w = line.split()
    kind = w[1]
    if kind == "BOTH":
        return f"t = {w[2]} ns: {w[3]} and {w[4]} both high"
    j = int(w[2])
    v = " ".join(f"{p}={b}" for p, b in zip(ins, vecs[j]))
    if kind == "OUT":
        p, t, c, want = w[3:7]
        lat = sched["ports"][p] - min(sched["ports"][x] for x in ins)
        return (f"vector {j} ({v}): {p}/{p}{COMPLEMENT} = {t}/{c} after "
                f"{lat} phase(s), want {p} = {want}")
    inst, t, c = w[3:6]
    i = next(x for x in nl.insts if x.name == inst)
    return (f"vector {j} ({v}): {inst} ({i.cell}, line {i.line}) Y/Y_N = "
            f"{t}/{c}, want complementary rails")


def check(nl, out: Path, reference=None, views=None) -> dict:
    """Simulate and judge.  Returns {"verdict": "pass" | "FAIL", "against",
    "vectors", "latency": {output: phases}, "failures", "first": [...],
    "testbench"}; a netlist or reference it cannot simulate gives a FAIL
    with the reason in "first"."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    views = list(views or sorted(VIEWS.glob("zadiab_*.v")))
    res = {"verdict": "FAIL", "against": "dual-rail consistency",
           "vectors": 0, "failures": 1, "first": []}
    try:
        ref = load_reference(reference, nl) if reference else None
        if ref:
            kind = "truth table" if ref["kind"] == "table" else "reference"
            res["against"] = f"{kind} {ref['path']}"
        ins, outs = pairs(nl)
        sched = schedule(nl, view_pins(views))
    except FunctionError as e:
        res["first"] = [str(e)]
        return res
    vecs = [r[0] for r in ref["rows"]] if ref and ref["kind"] == "table" \
        else vectors(len(ins))
    t_in = min(sched["ports"][p] for p in ins)
    res["vectors"] = len(vecs)
    res["latency"] = {p: sched["ports"][p] - t_in for p in outs}
    tb = out / "tb.v"
    tb.write_text(testbench(nl, sched, ins, outs, vecs, ref))
    res["testbench"] = str(tb)
    # the netlist as P&R reads it: assigned nets joined (an assign that
    # renames an input port points from the port's net, as Verilog's
    # continuous assignment would not)
    joined = out / f"{nl.top}.v"
    joined.write_text(verilog(nl))
    srcs = [str(p) for p in views] + [str(joined), str(tb)]
    if ref and ref["kind"] == "verilog":
        srcs.append(str(Path(ref["path"]).resolve()))
    sim = out / "sim.vvp"
    r = tools.run(["iverilog", "-g2012", "-s", TB_TOP, "-o", str(sim),
                   *srcs], capture_output=True, text=True)
    (out / "iverilog.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0:
        res["first"] = [f"iverilog failed: {r.stderr.strip()[:2000]}"]
        return res
    r = tools.run(["vvp", "-n", str(sim)], capture_output=True,
                  text=True, cwd=out)
    (out / "vvp.log").write_text(r.stdout + r.stderr)
    lines = [x for x in r.stdout.splitlines() if x.startswith("ZF ")]
    end = [x for x in lines if x.startswith("ZF END")]
    fails = [x for x in lines if not x.startswith("ZF END")]
    res["failures"] = len(fails)
    res["first"] = [_describe(x, vecs, ins, outs, sched, nl)
                    for x in fails[:LISTED]]
    if not end:
        res["failures"] += 1
        res["first"].append(f"the simulation did not finish; see "
                            f"{out / 'vvp.log'}")
    res["verdict"] = "pass" if not res["failures"] else "FAIL"
    return res


def summary(res: dict) -> str:
    """One line for the flow's log."""
    s = (f"function {res['verdict']} ({res['vectors']} vectors, "
         f"{res['against']})")
    if res["verdict"] != "pass":
        s += f": {res['failures']} failure(s); " + "; ".join(res["first"][:3])
    return s
