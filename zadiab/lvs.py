"""The kit's LVS (run_lvs.py) on one cell.

``run_lvs.py`` exits 0 even when the netlists differ, so the verdict is read
from its log: a match needs the deck's own "Netlists match" line (or the
``Status | PASS`` summary) and no "don't match" line.
"""
from __future__ import annotations

import shutil
from dataclasses import dataclass
from pathlib import Path

from . import tools
from .drc import KIT, KIT_PYTHON, KIT_PYTHON_IS

RUN_LVS = KIT / "libs.tech" / "klayout" / "tech" / "lvs" / "run_lvs.py"


class LVSError(RuntimeError):
    pass


@dataclass
class LVSResult:
    cell: str
    match: bool
    log: Path
    summary: str

    def __bool__(self):
        return self.match


def verdict(text: str) -> tuple:
    """(match, summary line) from the text of a run_lvs.py log."""
    low = text.lower()
    bad = ("netlists don't match" in low or "netlists do not match" in low
           or "status | fail" in low.replace("  ", " "))
    good = "netlists match" in low or "status | pass" in low.replace("  ",
                                                                      " ")
    for line in text.splitlines():
        if "match" in line.lower() and "netlist" in line.lower():
            summary = line.strip()
            break
    else:
        summary = "no verdict in the log"
    return (good and not bad), summary


def run(gds: Path | str, cdl: Path | str, cell: str,
        run_dir: Path | str, mode: str = "flat") -> LVSResult:
    """mode: 'flat' for a cell, 'deep' (hierarchical) for a block of our
    cells, so that each cell's own labels stay inside it."""
    run_dir = Path(run_dir)
    if run_dir.exists():
        # the deck summarises every log in its run directory: start empty
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    cmd = [KIT_PYTHON, str(RUN_LVS), f"--layout={Path(gds).resolve()}",
           f"--netlist={Path(cdl).resolve()}", f"--topcell={cell}",
           f"--run_dir={run_dir.resolve()}", f"--run_mode={mode}"]
    p = tools.run(cmd, KIT_PYTHON_IS, capture_output=True, text=True)
    log = run_dir / "run_lvs.out"
    log.write_text(p.stdout + p.stderr)
    if p.returncode != 0:
        raise LVSError(f"kit LVS crashed on {cell} (exit {p.returncode}); "
                       f"see {log}")
    ok, summary = verdict(p.stdout + p.stderr)
    return LVSResult(cell, ok, log, summary)


#: The logic cell that flanks a row cell without devices in its LVS context.
CONTEXT_CELL = "zadiab_row_tie_x1"


def row_context(cell: str, build_dir: Path, run_dir: Path) -> tuple:
    """A cell without devices (fill, end-cap, feedthrough) has nothing of
    its own for LVS to compare, so it is checked where it works: abutted
    between two logic cells (CONTEXT_CELL) in a row.  Top-level labels name
    the six rails on the row cell; the schematic is the two logic cells on
    shared rails.  A row cell that shorts two rails, or breaks one, fails.
    Returns (gds, cdl, top cell name)."""
    import klayout.db as kdb
    from .arch import CLOCK_NETS, arch
    from .synth.layout import layer_map
    a = arch()
    run_dir.mkdir(parents=True, exist_ok=True)
    top_name = f"ctx_{cell}"
    ly = kdb.Layout()
    ly.dbu = 0.001
    for n in (CONTEXT_CELL, cell):
        ly.read(str(build_dir / "gds" / f"{n}.gds"))
    top = ly.create_cell(top_name)
    wl = ly.cell(CONTEXT_CELL).dbbox().width()
    logic = ly.cell(CONTEXT_CELL)
    row = ly.cell(cell)
    lw = round(_width(logic, ly) / ly.dbu)
    rw = round(_width(row, ly) / ly.dbu)
    _ = wl
    top.insert(kdb.CellInstArray(logic.cell_index(), kdb.Trans(0, 0)))
    top.insert(kdb.CellInstArray(row.cell_index(), kdb.Trans(lw, 0)))
    top.insert(kdb.CellInstArray(logic.cell_index(),
                                 kdb.Trans(lw + rw, 0)))
    lm = layer_map()
    xc = lw + rw // 2
    for net in ("VSS", "VNW") + tuple(CLOCK_NETS):
        if net in ("VSS", "VNW"):
            layer, y = "Metal1.text", 0.0 if net == "VSS" else a.height
        else:
            y0, y1 = a.clock_rail(net)
            layer, y = "Metal2.text", (y0 + y1) / 2
        top.shapes(ly.layer(*lm[layer])).insert(
            kdb.Text(net, kdb.Trans(xc, round(y / ly.dbu))))
    gds = run_dir / f"{top_name}.gds"
    opt = kdb.SaveLayoutOptions()
    opt.gds2_write_timestamps = False
    ly.write(str(gds), opt)
    rails = ["VPC", "DISCHG", "EVAL", "CX", "VSS", "VNW"]
    sub = (build_dir / "cdl" / f"{CONTEXT_CELL}.cdl").read_text()
    order = next(line.split()[2:] for line in sub.splitlines()
                 if line.upper().startswith(".SUBCKT"))
    inst = []
    for i in (1, 2):
        conn = {"Y": f"Y{i}", "Y_N": f"Y{i}_N"}
        inst.append(f"X{i} " + " ".join(conn.get(p, p) for p in order) +
                    f" {CONTEXT_CELL}")
    cdl = run_dir / f"{top_name}.cdl"
    cdl.write_text(sub + f".SUBCKT {top_name} {' '.join(rails)}\n" +
                   "\n".join(inst) + "\n.ENDS\n")
    return gds, cdl, top_name


def _width(cell, ly) -> float:
    """prBoundary width of a cell (um)."""
    from .synth.layout import layer_map
    li = ly.layer(*layer_map()["prBoundary"])
    return cell.dbbox_per_layer(li).width()


def check_cell(name: str, build_dir: Path, run_dir: Path) -> LVSResult:
    """Kit LVS of one built cell against its sized CDL (a cell without
    devices in its row context)."""
    build_dir, run_dir = Path(build_dir), Path(run_dir)
    if not _has_devices(build_dir / "cdl" / f"{name}.cdl"):
        gds, cdl, top = row_context(name, build_dir, run_dir / "context")
        return run(gds, cdl, top, run_dir / "lvs", mode="deep")
    return run(build_dir / "gds" / f"{name}.gds",
               build_dir / "cdl" / f"{name}.cdl", name, run_dir)


def check_library(cells=None, build_dir: Path | None = None) -> dict:
    """Kit LVS of every built cell against its sized CDL.

    Writes build/lvs/results.json: cell -> "match" / "MISMATCH".
    """
    import json
    from .library import BUILD
    build_dir = Path(build_dir or BUILD)
    names = cells or sorted(p.stem for p in (build_dir / "cdl").glob("*.cdl"))
    res = {}
    for n in names:
        r = check_cell(n, build_dir, build_dir / "lvs" / n)
        res[n] = "match" if r.match else "MISMATCH"
        print(f"{n:36s} LVS {res[n]}", flush=True)
    out = build_dir / "lvs" / "results.json"
    old = json.loads(out.read_text()) if out.exists() else {}
    old.update(res)
    out.write_text(json.dumps(old, indent=1, sort_keys=True) + "\n")
    return res


def _has_devices(cdl: Path) -> bool:
    return any(line[:1] in "Mm" for line in cdl.read_text().splitlines())


def main() -> int:
    res = check_library()
    return 0 if all(v == "match" for v in res.values()) else 1


if __name__ == "__main__":
    raise SystemExit(main())
