"""What balancing costs: every CSSAL cell whose netlist carries balancing
devices, simulated with and without them (reports/balancing.csv).

Balancing (docs/library.md) adds branches (role ``balance``), dummies
(``dummy``) and the Dischg pull-downs of the branches' nodes, so that every
input pattern charges the same capacitance; the charge it adds is thrown
away in every cycle.  The unbalanced network is never drawn, so both
netlists are compared as sized schematics with the template's sizes (no
drawn diffusion: the kit model's defaults for both), on the schematic bench
(schematic drivers and loads, docs/characterisation.md), typical corner,
10 MHz: mean energy per cycle and NED, before and after.

    python -m zadiab.char.balcost
"""
from __future__ import annotations

import csv
import sys
from pathlib import Path

import numpy as np

from .. import cdl, functions, template
from ..library import BUILD, ROOT, netlist_paths
from . import bench, run, schematic

OUT = ROOT / "reports" / "balancing.csv"
ROLES = ("balance", "dummy")
CORNER, FREQ = "typ", 10e6
#: suffixes of the two netlists of a cell in the bench
BEFORE, AFTER = "_unbalanced", "_balanced"


def unbalanced(cell: cdl.Cell) -> list:
    """The cell's devices without its balancing branches and dummies, nor
    the pull-downs of nodes only those touched."""
    keep = [d for d in cell.devices if d.role not in ROLES]
    live = {n for d in keep if d.role != "ndischg" for n in (d.d, d.s)}
    return [d for d in keep if d.role != "ndischg" or
            ({d.d, d.s} - {"VSS"}) <= live]


def balanced_cells() -> list:
    """The CSSAL cells whose netlists carry balancing devices."""
    out = []
    for p in netlist_paths():
        c = cdl.read(p)
        if c.style == "cssal" and any(d.role in ROLES for d in c.devices):
            out.append(c)
    return out


def _text(cell: cdl.Cell, devices: list, name: str, tpl) -> str:
    """A sized schematic with the template's sizes (ng fingers, no drawn
    diffusion), as an ngspice subcircuit."""
    lines = [f".SUBCKT {name} {' '.join(cell.ports)}"]
    for d in devices:
        s = tpl.size(d.model, d.role, cell.drive)
        lines.append(f"M{d.name} {d.d} {d.g} {d.s} {d.b} {d.model} "
                     f"w={s.w:.3f}u l={s.l:.3f}u ng={s.fingers} m=1")
    lines.append(".ENDS")
    return schematic.to_spice("\n".join(lines) + "\n")


def measure(cells=None, build: Path = BUILD, run_dir: Path = None) -> list:
    """Rows (cell, mean energy and NED before and after balancing)."""
    cells = cells or balanced_cells()
    tpl = template.load()
    run_dir = Path(run_dir or build / "balcost")
    run_dir.mkdir(parents=True, exist_ok=True)
    nets = schematic.netlists([bench.DRIVER], build, run_dir / "sch")
    benches, fn = [], {}
    for c in cells:
        ins, f = functions.spec(c)
        for suffix, devs in ((BEFORE, unbalanced(c)), (AFTER, c.devices)):
            name = c.name + suffix
            path = run_dir / "sch" / f"{name}.spice"
            path.write_text(_text(c, devs, name, tpl))
            nets[name] = path
            n = bench.cycles_for(len(ins))
            b = bench.Bench(name, ins, bench.vectors_for(len(ins), n),
                            view="schematic")
            benches.append(b)
            fn[name] = f
    res = run.corner_session(CORNER, benches, [FREQ], {}, run_dir / "run",
                             function=lambda b: fn[b.cell], sch=nets)
    res = {r.cell: r for r in res[run.fname(CORNER, FREQ)].values()}
    rows = []
    for c in cells:
        a, b = res[c.name + BEFORE], res[c.name + AFTER]
        if a.fails or b.fails:
            raise RuntimeError(f"{c.name}: a bench's function failed "
                               f"({'before' if a.fails else 'after'})")
        ea, eb = float(np.mean(a.e_cut)), float(np.mean(b.e_cut))
        rows.append({"cell": c.name, "corner": CORNER,
                     "frequency_mhz": f"{FREQ / 1e6:g}",
                     "devices_before": len(unbalanced(c)),
                     "devices_after": len(c.devices),
                     "mean_e_before_fj": f"{ea * 1e15:.2f}",
                     "mean_e_after_fj": f"{eb * 1e15:.2f}",
                     "energy_cost": f"{eb / ea - 1:.3f}",
                     "ned_before": f"{a.ned:.4f}",
                     "ned_after": f"{b.ned:.4f}"})
    return rows


def write(rows: list, path: Path = OUT) -> None:
    with open(path, "w", newline="") as f:
        w = csv.DictWriter(f, fieldnames=list(rows[0]))
        w.writeheader()
        w.writerows(rows)


def markdown(path: Path = OUT) -> list:
    """The report's section, from the committed CSV."""
    if not path.exists():
        return []
    with open(path, newline="") as f:
        rows = list(csv.DictReader(f))
    out = ["", "## What balancing costs (sized schematics, "
           f"{CORNER}, {FREQ / 1e6:g} MHz)", "",
           "Each cell with balancing branches and dummies, simulated with "
           "and without them (template sizes, schematic drivers and loads; "
           "`zadiab/char/balcost.py`, `reports/balancing.csv`).", "",
           "| cell | devices | mean E (fJ) | energy cost | NED |",
           "| --- | --- | --- | --- | --- |"]
    for r in rows:
        out.append(f"| `{r['cell']}` | {r['devices_before']} -> "
                   f"{r['devices_after']} | {r['mean_e_before_fj']} -> "
                   f"{r['mean_e_after_fj']} | "
                   f"{float(r['energy_cost']):+.0%} | {r['ned_before']} -> "
                   f"{r['ned_after']} |")
    return out


def main(argv=None) -> int:
    rows = measure()
    write(rows)
    for r in rows:
        print(f"{r['cell']:28s} E {r['mean_e_before_fj']} -> "
              f"{r['mean_e_after_fj']} fJ, NED {r['ned_before']} -> "
              f"{r['ned_after']}")
    print(f"wrote {OUT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
