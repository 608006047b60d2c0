"""The kit's DRC (run_drc.py, as shipped) and its report database.

The chip-level density rules are left out (``--no_density``) unless asked
for: fill and density belong to the chip (see zadiab.block.shuttle), where
the full deck runs.  Pass or fail is read from the ``.lyrdb`` the deck
writes, never from the exit code alone.
"""
from __future__ import annotations

import os
import re
import shutil
import xml.etree.ElementTree as ET
from collections import Counter
from pathlib import Path

from . import tools

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
RUN_DRC = KIT / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
#: A Python with klayout, pandas and docopt, which the kit's scripts need.
KIT_PYTHON = os.environ.get("ZADIAB_KIT_PYTHON", "/opt/eda/bin/python")
#: How a missing KIT_PYTHON is named
KIT_PYTHON_IS = "the kit's Python, $ZADIAB_KIT_PYTHON, runs its DRC and LVS"


#: How often a run is repeated when KLayout crashes (segfault) in it.
CRASH_RETRIES = 2
#: Threads of KLayout's deep-mode engine (run_drc.py's --density_thr, which
#: defaults to every core).  KLayout 0.30.8 segfaults now and then in its
#: threaded local processor: seen three runs in a row with 8 threads on the
#: gallery; with 2 (CI's cores) it is rare, and a retry runs on one.
THREADS = 2


class DRCError(RuntimeError):
    pass


_NUM = re.compile(r"-?\d+(?:\.\d+)?")


def read_items(path: Path | str) -> list:
    """(rule, cell, (x, y) of the first point) for every violation in a
    lyrdb; the point is in the coordinates of that cell."""
    root = ET.parse(path).getroot()
    out = []
    for item in root.iter("item"):
        cat = item.findtext("category", "").strip().strip("'\"")
        cell = item.findtext("cell", "").strip()
        val = " ".join(v.text or "" for v in item.iter("value"))
        nums = [float(n) for n in _NUM.findall(val.split(":", 1)[-1])][:2]
        out.append((cat, cell, tuple(nums) if len(nums) == 2 else None))
    return out


def read_lyrdb(path: Path | str) -> Counter:
    """Violation count per rule from a KLayout report database."""
    return Counter(it[0] for it in read_items(path))


def by_cell(items: list, boxes: dict) -> dict:
    """Count violations per placed cell.  An item reported in a cell belongs
    to it; one reported in the top cell is placed by its point in boxes
    (name -> (x0, y0, x1, y1) in um); the rest go to '?'."""
    out = {n: Counter() for n in boxes}
    out["?"] = Counter()
    for rule, cell, pt in items:
        owner = cell if cell in boxes else "?"
        if owner == "?" and pt is not None:
            for n, (x0, y0, x1, y1) in boxes.items():
                if x0 <= pt[0] <= x1 and y0 <= pt[1] <= y1:
                    owner = n
                    break
        out[owner][rule] += 1
    return out


def run(gds: Path | str, topcell: str, run_dir: Path | str,
        mp: int = 1, density: bool = False) -> list:
    """Run the kit deck on one top cell (with its density rules if density);
    returns the violations as (rule, point) items (see read_items)."""
    run_dir = Path(run_dir)
    cmd = [KIT_PYTHON, str(RUN_DRC), f"--path={Path(gds).resolve()}",
           f"--topcell={topcell}", f"--run_dir={run_dir.resolve()}",
           f"--mp={mp}"] + ([] if density else ["--no_density"])
    for attempt in range(CRASH_RETRIES + 1):
        threads = THREADS if attempt == 0 else 1
        if run_dir.exists():
            shutil.rmtree(run_dir)
        run_dir.mkdir(parents=True)
        p = tools.run(cmd + [f"--density_thr={threads}"], KIT_PYTHON_IS,
                      capture_output=True, text=True)
        (run_dir / "run_drc.out").write_text(p.stdout + p.stderr)
        # KLayout 0.30.8 now and then dies of a segfault after a deck has
        # finished; that is the tool failing, not the layout: run again
        if "Signal number: 11" not in p.stdout + p.stderr:
            break
    dbs = sorted(run_dir.glob("*.lyrdb"))
    if not dbs:
        raise DRCError(f"kit DRC wrote no report (exit {p.returncode}); see "
                       f"{run_dir / 'run_drc.out'}")
    total = []
    for db in dbs:
        total += read_items(db)
    if p.returncode not in (0, 1) or (p.returncode == 1 and not total):
        raise DRCError(f"kit DRC failed (exit {p.returncode}) with no "
                       f"violation in its report; see {run_dir}/run_drc.out")
    return total


def check_library(build_dir: Path | None = None) -> dict:
    """Kit DRC on the library GDS (every cell, one run); per-cell counts.

    Writes build/drc/results.json: cell -> {rule: count}.
    """
    import json
    from .library import BUILD, LIB_TOP, lib_boxes
    build_dir = Path(build_dir or BUILD)
    items = run(build_dir / "gds" / f"{LIB_TOP}.gds", LIB_TOP,
                build_dir / "drc")
    per = by_cell(items, lib_boxes(build_dir))
    res = {c: dict(sorted(v.items())) for c, v in per.items()}
    (build_dir / "drc" / "results.json").write_text(
        json.dumps(res, indent=1, sort_keys=True) + "\n")
    return res


def main() -> int:
    res = check_library()
    bad = 0
    for cell, rules in sorted(res.items()):
        n = sum(rules.values())
        if cell == "?" and not n:
            continue
        bad += n
        print(f"{cell:36s} DRC {n:4d}" + (f"  {dict(rules)}" if n else ""))
    print("kit DRC: " + ("clean" if not bad else f"{bad} violations"))
    return 1 if bad else 0


if __name__ == "__main__":
    raise SystemExit(main())
