"""Rows in OpenROAD: our LEF with the kit's technology LEF, a netlist of our
cells placed onto the zadiab SITE (detailed_placement, check_placement),
and the pins' antenna data as OpenROAD reads them."""
from __future__ import annotations

import os
import re
from pathlib import Path

from . import tools
from .drc import KIT

TECH_LEF = KIT / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"
TCL = Path(__file__).resolve().parent / "openroad" / "place_rows.tcl"
ANTENNA_PY = Path(__file__).resolve().parent / "openroad" / "antenna_pins.py"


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


def antenna(lef: Path, run_dir: Path) -> dict:
    """OpenROAD reads the kit's technology LEF and ``lef``; returns {'ok':
    bool, 'log': text, 'warnings': [lines], 'pins': {macro: {pin: {kind:
    {layer: um2}}}}} with kind GATE (the default model, OXIDE1), GATE2
    (OXIDE2) or DIFF, as its database holds them."""
    run_dir.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, TECH_LEF=str(TECH_LEF),
               ZADIAB_LEF=str(Path(lef).resolve()))
    p = tools.run(["openroad", "-python", "-no_init", "-threads", "1",
                   "-exit", str(ANTENNA_PY)], cwd=run_dir, env=env,
                  capture_output=True, text=True)
    log = p.stdout + p.stderr
    (run_dir / "openroad.log").write_text(log)
    pins = {}
    for m in re.finditer(r"^ANTENNA (\w+) (\S+) (\S+) (\S+) (\S+)$", log,
                         re.M):
        kind, macro, pin, layer, a = m.groups()
        pins.setdefault(macro, {}).setdefault(pin, {}).setdefault(
            kind, {})[layer] = float(a)
    ok = p.returncode == 0 and "ANTENNA_OK" in log and "[ERROR" not in log
    return {"ok": ok, "log": log, "pins": pins,
            "warnings": [ln for ln in log.splitlines() if "[WARNING" in ln]}


def off_site(insts: dict) -> list:
    """Names of the instances ({name: (x_um, y_um, orient)}, as place()
    returns them) not on the zadiab site grid: x a whole number of sites
    and y a whole number of rows from the origin (where place_rows.tcl puts
    its core)."""
    from .arch import arch
    a = arch()
    sw, h = round(a.site_w * 1000), round(a.height * 1000)
    return sorted(n for n, (x, y, _) in insts.items()
                  if round(x * 1000) % sw or round(y * 1000) % h)


def def_off_site(text: str) -> list:
    """Names of the COMPONENTS of a DEF not on a site of one of its ROWs: y
    that of the row, x a whole number of STEPs from the row's origin and
    within its DO count."""
    rows = [tuple(map(int, m)) for m in re.findall(
        r"^\s*ROW \S+ \S+ (-?\d+) (-?\d+) \S+ DO (\d+) BY 1 STEP (\d+) 0 ;",
        text, re.M)]
    comps = text.split("\nCOMPONENTS", 1)[-1].split("END COMPONENTS", 1)[0]
    bad = []
    for name, x, y in re.findall(r"^\s*- (\S+) \S+ [^;]*?\+ (?:PLACED|"
                                 r"FIXED) \( (-?\d+) (-?\d+) \)", comps,
                                 re.M):
        x, y = int(x), int(y)
        if not any(y == ry and (x - rx) % st == 0 and 0 <= (x - rx) // st < n
                   for rx, ry, n, st in rows):
            bad.append(name)
    return bad
