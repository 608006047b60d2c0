"""Parasitic extraction with Magic and the kit's own technology.

Magic (``ihp-sg13g2.magicrc``) extracts the devices with their diffusion
areas and perimeters and every node's capacitance, coupling capacitances
included (``ext2spice cthresh 0``).  Chosen over klayout-pex for being one
fast process for the whole library (well under a second a cell) with no
extra Python; the ThickGateOx devices come out as ``sg13_hv_nmos`` /
``sg13_hv_pmos`` subcircuit calls that the kit's ngspice models take as
they are.  Results go to build/pex/<cell>.spice; the subcircuit's port
order is Magic's (read it with ``ports``), not the CDL's.
"""
from __future__ import annotations

import re
import shutil
import subprocess
from pathlib import Path

from .. import tools
from ..drc import KIT

MAGICRC = KIT / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"


class PexError(RuntimeError):
    pass


def extract(gds: Path, cells: list, out: Path) -> dict:
    """Extract every cell of a GDS in one Magic session.  Returns name ->
    path of the extracted SPICE."""
    out = Path(out)
    work = out / "work"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    lines = [f"gds read {Path(gds).resolve()}"]
    for c in cells:
        lines += [f"load {c}", "select top cell", "extract do local",
                  "extract all", "ext2spice lvs", "ext2spice cthresh 0",
                  f"ext2spice -o {c}.spice"]
    lines.append("quit -noprompt")
    (work / "extract.tcl").write_text("\n".join(lines) + "\n")
    p = tools.run(["magic", "-dnull", "-noconsole", "-rcfile",
                   str(MAGICRC), "extract.tcl"], cwd=work,
                  capture_output=True, text=True)
    (work / "magic.log").write_text(p.stdout + p.stderr)
    res = {}
    for c in cells:
        src = work / f"{c}.spice"
        if not src.exists():
            raise PexError(f"Magic wrote no netlist for {c}; see "
                           f"{work / 'magic.log'}")
        dst = out / f"{c}.spice"
        tmp = dst.with_suffix(".tmp")
        tmp.write_text(src.read_text())
        tmp.replace(dst)
        res[c] = dst
    return res


def ports(spice: Path, cell: str) -> list:
    """Port order of the extracted subcircuit (from its .subckt line,
    continuation lines included)."""
    text = Path(spice).read_text()
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\b(.*?)(?=^[^+])", text,
                  re.M | re.S | re.I)
    if not m:
        raise PexError(f"{spice}: no .subckt {cell}")
    body = m.group(1).replace("\n+", " ")
    return body.split()


def devices(spice: Path) -> int:
    return sum(1 for line in Path(spice).read_text().splitlines()
               if line[:1] in "XxMm")


def main() -> int:
    from ..library import BUILD, LIB_TOP, lib_boxes
    cells = sorted(lib_boxes())
    res = extract(BUILD / "gds" / f"{LIB_TOP}.gds", cells, BUILD / "pex")
    for c, p in res.items():
        print(f"{c:36s} {devices(p):3d} devices  ports {' '.join(ports(p, c))}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
