"""The block flow: a structural Verilog netlist of zadiab cells to a routed,
checked block.

    python -m zadiab.block NETLIST TOP [--out DIR]      (make block)

Steps: read the netlist (each cell's phase from its clock connections),
check it (zadiab.block.erc: drivers, dual rails, phases, loops, unused
outputs; a refused netlist leaves nothing written), plan the rows
(zadiab.block.floorplan), place and route with OpenROAD (zadiab.block.pnr),
merge DEF and cell GDS, write the CDL from the netlist,
run the kit's DRC (as shipped, --no_density: fill and density are the
chip's, see make shuttle) and the kit's LVS in hierarchical mode (the
verdict read from its log), then check the function: the netlist simulated
in Icarus Verilog on the cells' Verilog views (zadiab.block.logic), always
for dual-rail consistency, and against ``--reference FILE`` (a Verilog
module of the true rails, or a CSV truth table) when given.  Writes into
DIR (build/blocks/TOP): TOP.gds, TOP.def, TOP.cdl, TOP.v (the input as
P&R reads it: assigned nets joined), function/ (the testbench and its
logs), result.json.
"""
from __future__ import annotations

import json
import shutil
import sys
import time
from collections import Counter
from pathlib import Path

from .. import drc, lvs
from ..char.liberty import typ_path
from ..library import BUILD, ROOT
from . import erc, floorplan, logic, merge, pnr
from .netlist import NetlistError, lef_pins, read, verilog

LIBERTY = typ_path()


def _sizes(lef_text: str) -> dict:
    from ..lef import parse
    return {n: m["size"] for n, m in parse(lef_text)["macros"].items()}


def run(netlist: Path, top: str | None = None, out: Path | None = None,
        build_dir: Path = BUILD, checks: bool = True, log=print,
        reference: Path | None = None) -> dict:
    t_all = time.perf_counter()
    lef = build_dir / "lef" / "zadiab.lef"
    if not lef.exists():
        raise RuntimeError(f"{lef} missing: build the library first (make)")
    text = lef.read_text()
    pins = lef_pins(text)
    nl = read(netlist, top, pins=pins)
    erc.check(nl, pins)
    out = Path(out or build_dir / "blocks" / nl.top)
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    v = out / f"{nl.top}.v"
    v.write_text(verilog(nl))
    sizes = _sizes(text)
    widths = {}
    for i in nl.insts:
        widths.setdefault(nl.phase_of(i), []).append(sizes[i.cell][0])
    p = floorplan.plan(widths)
    res = {"design": nl.top, "cells": len(nl.insts),
           "phases": len(nl.phases), "rows": len(p.rows),
           "die": list(p.die)}
    log(f"{nl.top}: {len(nl.insts)} cells on {len(nl.phases)} phase(s), "
        f"{len(p.rows)} rows, die {p.die[0]:.2f} x {p.die[1]:.2f} um")
    r = pnr.run(p, nl, v, lef, out / "pnr", liberty=[LIBERTY] if
                LIBERTY.exists() else [], log=log)
    res.update(pnr_seconds=r["seconds"], pnr_steps=r["steps"],
               router_violations=r["router_violations"], ok=r["ok"])
    if not r["ok"]:
        res["error"] = f"OpenROAD failed, see {r['log']}"
        _write(out, res)
        return res
    shutil.copyfile(out / "pnr" / f"{nl.top}.def", out / f"{nl.top}.def")
    gds = out / f"{nl.top}.gds"
    merge.gds(nl.top, out / f"{nl.top}.def", [pnr_tech_lef(), lef],
              build_dir / "gds", gds)
    (out / f"{nl.top}.cdl").write_text(merge.cdl(nl, build_dir / "cdl"))
    if checks:
        t = time.perf_counter()
        items = drc.run(gds, nl.top, out / "drc")
        res["kit_drc"] = dict(Counter(i[0] for i in items))
        res["drc_seconds"] = round(time.perf_counter() - t, 1)
        log(f"  {nl.top}: kit DRC {sum(res['kit_drc'].values())} "
            f"({res['drc_seconds']} s)")
        t = time.perf_counter()
        lr = lvs.run(gds, out / f"{nl.top}.cdl", nl.top, out / "lvs",
                     mode="deep")
        res["kit_lvs"] = "match" if lr.match else "MISMATCH"
        res["lvs_seconds"] = round(time.perf_counter() - t, 1)
        log(f"  {nl.top}: kit LVS {res['kit_lvs']} ({res['lvs_seconds']} s)")
    f = logic.check(nl, out / "function", reference)
    res["function"] = f["verdict"]
    res["function_check"] = {k: f[k] for k in ("against", "vectors",
                                                "latency", "failures",
                                                "first") if k in f}
    log(f"  {nl.top}: {logic.summary(f)}")
    res["seconds"] = round(time.perf_counter() - t_all, 1)
    _write(out, res)
    return res


def pnr_tech_lef() -> Path:
    from ..rows import TECH_LEF
    return TECH_LEF


def _write(out: Path, res: dict) -> None:
    (out / "result.json").write_text(json.dumps(res, indent=1) + "\n")


def passed(res: dict) -> bool:
    return bool(res.get("ok")) and res.get("kit_drc") == {} and \
        res.get("kit_lvs") == "match" and res.get("function") == "pass"


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(prog="python -m zadiab.block")
    ap.add_argument("netlist", type=Path)
    ap.add_argument("top", nargs="?")
    ap.add_argument("--out", type=Path)
    ap.add_argument("--reference", type=Path,
                    help="the block's function: a Verilog module of the "
                    "true rails or a CSV truth table (zadiab.block.logic)")
    args = ap.parse_args(argv)
    try:
        if args.reference:      # a bad reference stops before P&R
            logic.load_reference(args.reference, read(args.netlist,
                                                      args.top))
        res = run(args.netlist, args.top, args.out,
                  reference=args.reference)
    except (NetlistError, logic.FunctionError) as e:
        print(f"zadiab: error: {e}", file=sys.stderr)
        return 1
    except RuntimeError as e:
        print(f"zadiab: error: {e}", file=sys.stderr)
        return 1
    print(json.dumps(res))
    return 0 if passed(res) else 1
