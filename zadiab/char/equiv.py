"""The extracted netlist against the Verilog model, vector by vector.

ngspice reads each cell's output in the hold phase of every cycle of its
characterisation bench (``CellResult.outputs``).  Here the cell's committed
behavioural model (views/zadiab_<style>.v) is driven by Icarus with the same
input vectors on the same four-phase clocking (inputs valid before VPC
rises, Y read while VPC is high) and its outputs are compared cycle by
cycle: the model users simulate with is checked against the transistors,
not against a second copy of the function.

    python -m zadiab.char.equiv            (on build/char/*_10MHz.json)
"""
from __future__ import annotations

import json
import subprocess
import sys
import tempfile
from pathlib import Path

from .. import cdl, functions, tools, verilog
from ..library import BUILD, netlist_paths

#: Period of the Icarus clocking (ns); only the order of events matters, so
#: it need only exceed the models' clock-to-output delays by far.
PERIOD_NS = 100


class EquivError(RuntimeError):
    pass


def _tool(name: str) -> str:
    try:
        return tools.require(name)
    except tools.ToolMissing as e:
        raise EquivError(f"{e} (needed to simulate the Verilog views)")


def testbench(cell: cdl.Cell, vectors: list) -> str:
    """A testbench that applies the vectors one per cycle and prints Y and
    Y_N in the middle of each cycle's VPC-high window."""
    ins, _ = functions.spec(cell)
    pins = verilog.ports(cell)
    regs = [p for p in pins if cell.pininfo[p] != "O"]
    T = PERIOD_NS
    lines = [verilog.TIMESCALE, "module tb;",
             "  reg " + ", ".join(f"{p} = 1'b0" for p in regs) + ";",
             "  wire Y, Y_N;",
             f"  {cell.name} dut (" + ", ".join(f".{p}({p})" for p in pins)
             + ");", "  initial begin"]
    for j, v in enumerate(vectors):
        sets = " ".join(f"{x} = 1'b{b}; {x}_N = 1'b{1 - b};"
                        for x, b in zip(ins, v))
        lines += [f"    {sets}" if sets else "    ;",
                  f"    #{T // 4} VPC = 1'b1;",
                  f"    #{T // 4} $display(\"%0d %b %b\", {j}, Y, Y_N);",
                  f"    #{T // 4} VPC = 1'b0;",
                  f"    #{T // 4};"]
    lines += ["    $finish;", "  end", "endmodule"]
    return "\n".join(lines) + "\n"


def model_outputs(cell: cdl.Cell, vectors: list, views: Path = None) -> list:
    """Y per cycle from the Verilog model: 1, 0 or None (not a valid pair)."""
    views = views or verilog.VIEWS
    src = Path(views) / f"zadiab_{cell.style}.v"
    if not src.exists():
        raise EquivError(f"no Verilog view {src} for {cell.name}")
    iverilog, vvp = _tool("iverilog"), _tool("vvp")
    with tempfile.TemporaryDirectory() as d:
        tb = Path(d) / "tb.v"
        tb.write_text(testbench(cell, vectors))
        exe = Path(d) / "tb.vvp"
        p = subprocess.run([iverilog, "-g2012", "-o", str(exe), str(src),
                            str(tb)], capture_output=True, text=True)
        if p.returncode:
            raise EquivError(f"iverilog failed on {cell.name}:\n{p.stderr}")
        p = subprocess.run([vvp, "-n", str(exe)], capture_output=True,
                           text=True)
    out = {}
    for line in p.stdout.splitlines():
        f = line.split()
        if len(f) == 3 and f[0].isdigit():
            y, yn = f[1], f[2]
            out[int(f[0])] = (1 if (y, yn) == ("1", "0") else
                              0 if (y, yn) == ("0", "1") else None)
    if len(out) != len(vectors):
        raise EquivError(f"the Verilog model of {cell.name} printed "
                         f"{len(out)} of {len(vectors)} cycles:\n{p.stdout}")
    return [out[j] for j in range(len(vectors))]


def compare(cell: cdl.Cell, vectors: list, measured: list,
            views: Path = None) -> list:
    """Cycles where the extracted netlist (measured: Y of cycles 1 .. n-1)
    and the Verilog model disagree: [(cycle, vector, spice, verilog)]."""
    model = model_outputs(cell, vectors, views)
    return [(j, tuple(vectors[j]), m, model[j])
            for j, m in enumerate(measured, 1) if m != model[j]]


def _cell(name):
    return cdl.read(next(p for p in netlist_paths() if p.stem == name))


def main(argv=None) -> int:
    bad = 0
    for f in sorted((BUILD / "char").glob("*_10MHz.json")):
        for name, r in json.loads(f.read_text()).items():
            diff = compare(_cell(name), r["vectors"], r["outputs"])
            print(f"{f.stem:12s} {name:34s} "
                  f"{'agrees' if not diff else f'{len(diff)} cycles differ'}")
            bad |= bool(diff)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
