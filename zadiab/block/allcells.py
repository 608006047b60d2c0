"""A block that uses every cell of the library at least once, for the
block flow's test: every logic cell in one chain (each reads the previous
one's outputs on its A pair, block inputs on the rest, one phase per
stage) and the tie feeding a spare input.  The row cells without devices
are the flow's own: end-caps, feedthroughs and fill (the test checks that
every size is in the DEF).

    python -m zadiab.block.allcells > every_cell.v
"""
from __future__ import annotations

import sys

from .. import cdl
from ..arch import CLOCK_NETS, PHASES
from ..library import netlist_paths
from ..pipeline import CLOCK_PORTS

TOP = "zadiab_every_cell"


def verilog(paths=None) -> str:
    cells = [cdl.read(p) for p in (paths or netlist_paths())]
    logic = [c for c in cells if any(p in c.ports for p in ("A", "Y"))
             and c.function != "tie"]
    ties = [c for c in cells if c.function == "tie"]
    ports, ins, outs, wires, lines = [], [], [], [], []

    def clk(k):
        return [f".{pin}({CLOCK_PORTS[pin]}{k})" for pin in CLOCK_NETS]
    prev = None
    spare = []
    for t in ties:            # the constants, on the first stage's phase
        y = f"{t.name}_y"
        wires += [y, y + "_n"]
        spare.append(y)
        lines.append(f"  {t.name} u_{t.name} (.Y({y}), .Y_N({y}_n), "
                     + ", ".join(clk(PHASES - 1)) + ");")
    for i, c in enumerate(logic):
        k = i % PHASES
        conn = []
        for pin in [p for p in c.ports if not p.endswith("_N") and
                    c.pininfo[p] == "I" and p not in CLOCK_NETS]:
            if pin == "A" and prev:
                src = prev
            elif spare and i == 0:
                src = spare.pop()
            else:
                src = f"i{i}_{pin.lower()}"
                ins += [src, src + "_n"]
            conn += [f".{pin}({src})", f".{pin}_N({src}_n)"]
        y = f"s{i}"
        conn += [f".Y({y})", f".Y_N({y}_n)"] + clk(k)
        lines.append(f"  {c.name} u{i}_{c.function} ({', '.join(conn)});")
        if prev:
            wires += [prev, prev + "_n"]
        prev = y
    outs += [prev, prev + "_n"]
    clocks = [f"{CLOCK_PORTS[p]}{k}" for k in range(PHASES)
              for p in CLOCK_NETS]
    ports = ins + outs + clocks
    head = [f"// {TOP}: every zadiab cell at least once "
            "(zadiab.block.allcells)",
            f"module {TOP} ({', '.join(ports)});",
            f"  input {', '.join(ins + clocks)};",
            f"  output {', '.join(outs)};"]
    if wires:
        head.append(f"  wire {', '.join(wires)};")
    return "\n".join(head + lines + ["endmodule"]) + "\n"


if __name__ == "__main__":
    sys.stdout.write(verilog())
    sys.exit(0)
