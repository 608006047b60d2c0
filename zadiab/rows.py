"""Rows in OpenROAD: our LEF with the kit's technology LEF, a netlist of our
cells placed onto the zadiab SITE (detailed_placement, check_placement)."""
from __future__ import annotations

import os
import re
from pathlib import Path

from . import tools
from .drc import KIT

TECH_LEF = KIT / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"
TCL = Path(__file__).resolve().parent / "openroad" / "place_rows.tcl"


def place(lef: Path, netlist: Path, top: str, run_dir: Path) -> dict:
    """Run OpenROAD; returns {'ok': bool, 'log': text, 'insts': {name:
    (x_um, y_um, orient)}}."""
    run_dir.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, TECH_LEF=str(TECH_LEF), ZADIAB_LEF=str(lef),
               NETLIST=str(netlist), TOP=top)
    # one thread: the placement is the same on every machine and load
    p = tools.run(["openroad", "-no_init", "-threads", "1", "-exit",
                   str(TCL)], cwd=run_dir, env=env, capture_output=True,
                  text=True)
    log = p.stdout + p.stderr
    (run_dir / "openroad.log").write_text(log)
    insts = {}
    for m in re.finditer(r"^INST (\S+) (\d+) (\d+) (\S+)$", log, re.M):
        insts[m.group(1)] = (int(m.group(2)) / 1000, int(m.group(3)) / 1000,
                             m.group(4))
    ok = p.returncode == 0 and "PLACEMENT_OK" in log and "[ERROR" not in log
    return {"ok": ok, "log": log, "insts": insts}
