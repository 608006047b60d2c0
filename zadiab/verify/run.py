"""The verification runs: per corner, one ngspice session for all its
cells (its own folder under the output directory), sessions in parallel;
a bench whose run stops short is run again with the next integration
method.  Results: corner -> cell -> ``measure.record``, also written as
<out>/<corner>.json."""
from __future__ import annotations

import json
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import cdl, functions, tools
from ..library import BUILD, netlist_paths
from . import deck, measure, raw
from . import stimulus as st

OUT = BUILD / "verify"
#: The corners and cells ``make verification`` and the tests simulate:
#: every cell with logic at typ and slow, three at fast.
FAST_CELLS = ("zadiab_cssal_invbuf_x1", "zadiab_2n2n2p_and2_x1",
              "zadiab_cssal_xor2_x1")


def logic_cells() -> list:
    """Every cell with a function (the row cells without devices have
    none)."""
    return [p.stem for p in netlist_paths()
            if cdl.read(p).function in functions.FUNCTIONS]


def plan() -> dict:
    cells = logic_cells()
    return {"typ": cells, "slow": cells,
            "fast": [c for c in FAST_CELLS if c in cells]}


def bench(cell: str) -> deck.Bench:
    ins = functions.FUNCTIONS[cell.split("_")[2]][0]
    return deck.Bench(cell, tuple(ins), st.vectors(len(ins)))


def corner_run(corner: str, cells: list, netlists: dict, out: Path) -> dict:
    c = st.CORNERS[corner]
    folder = Path(out) / corner
    benches = {name: bench(name) for name in cells}
    todo, res = list(cells), {}
    for method in deck.METHODS:
        if not todo:
            break
        jobs = {name: deck.write_bench(folder, benches[name], netlists, c,
                                       method) for name in todo}
        log = deck.run_session(folder, f"session_{method}",
                               list(jobs.values()))
        left = []
        for name in todo:
            b = benches[name]
            try:
                w = raw.read(folder / jobs[name][1])
                f = measure.figures(w, name, c, b.inputs, b.vectors)
            except (raw.RawError, measure.MeasureError, FileNotFoundError):
                left.append(name)
                continue
            res[name] = measure.record(f, b.inputs)
            res[name]["method"] = method
        todo = left
    if todo:
        raise deck.DeckError(f"{corner}: no method ran {', '.join(todo)} to "
                             f"the end; see {log}:\n"
                             + tools.ngspice_errors(log.read_text()))
    (Path(out) / f"{corner}.json").write_text(json.dumps(res, indent=1))
    return res


def simulate(plan_: dict, pex_dir: Path = BUILD / "pex",
             out: Path = OUT, workers: int = 2) -> dict:
    """corner -> cell -> record, every corner of the plan in its own
    session (``workers`` at a time)."""
    need = {c for cells in plan_.values() for c in cells} | {st.DRIVER}
    netlists = {c: Path(pex_dir) / f"{c}.spice" for c in need}
    gone = [str(p) for p in netlists.values() if not p.exists()]
    if gone:
        raise deck.DeckError("no extracted netlist: " + ", ".join(gone) +
                             " (python -m zadiab.char.pex)")
    # the longest sessions first
    order = sorted(plan_, key=lambda k: -sum(4 ** len(bench(c).inputs)
                                             for c in plan_[k]))
    with ThreadPoolExecutor(workers) as ex:
        futs = {k: ex.submit(corner_run, k, plan_[k], netlists, out)
                for k in order}
        return {k: futs[k].result() for k in plan_}


def load(out: Path = OUT, corners=("typ", "slow", "fast")) -> dict:
    return {k: json.loads((Path(out) / f"{k}.json").read_text())
            for k in corners if (Path(out) / f"{k}.json").exists()}
