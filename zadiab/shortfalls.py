"""reports/shortfalls.md: every figure the project has set itself, or been
asked for, and not yet met - generated from the measured results, never
typed.  CI prints it (.ci/run); ``make release`` refuses while it holds a
row.

Each figure is a function of committed measurements (reports/*.csv, the
Liberty views, the netlists) that returns the rows it is not met in:
(figure, target, measured, where measured).

    python -m zadiab.shortfalls          (writes reports/shortfalls.md)
    python -m zadiab.shortfalls --check  (exit 1 while a row is listed)
"""
from __future__ import annotations

import csv
import re
import sys
from pathlib import Path

from .library import ROOT

REPORTS = ROOT / "reports"
OUT = REPORTS / "shortfalls.md"

#: The CSSAL security target (docs/specification.md): every CSSAL cell
#: with Cx, on extracted netlists with real drivers and loads.
NED_MAX = {("typ", "1"): 0.02, ("typ", "10"): 0.02, ("slow", "10"): 0.03}
NSD_MAX = {("typ", "1"): 0.005, ("typ", "10"): 0.005}
#: The netlist's own balance: every CSSAL cell with Cx, on its sized
#: schematic with ideal inputs (no drivers), typical corner, 10 MHz.
SCH_IDEAL_NED_MAX = 0.01
SCH_IDEAL_AT = ("typ", "10")
#: SyAL's symmetric discharge (docs/library.md, The other styles): its NED
#: at least this many times below ECRL's, the unprotected reference, on the
#: same bench, at each of SYAL_POINTS (corner, MHz).
SYAL_NED_FACTOR = 4.0
SYAL_POINTS = (("typ", "1"), ("typ", "10"), ("slow", "10"))
SYAL, ECRL = "zadiab_syal_invbuf_x1", "zadiab_ecrl_invbuf_x1"
#: The synthesis work of the whole library: the router's search steps
#: summed over every cell, failed placements and levels included
#: (reports/build.csv, search_steps); the count, and the margin over the
#: measured total, are docs/specification.md's.
BUILD_MAX_STEPS = 1_315_000
#: The VPC rail's worst IR drop in the budget row (zadiab.docs.rail_budget),
#: as a share of the typical corner's supply (docs/specification.md).
RAIL_DROP_MAX = 0.01


def _rows(path: Path) -> list:
    if not path.exists():
        return []
    with open(path, newline="") as f:
        return list(csv.DictReader(f))


def cssal_security(reports: Path = REPORTS) -> list:
    where = "reports/security.csv"
    rows = _rows(reports / "security.csv")
    if not rows:
        return [("CSSAL NED/NSD after extraction", "NED <= 0.02, NSD <= "
                 "0.005", "not measured", where)]
    out = []
    cells = sorted({r["cell"] for r in rows if r["style"] == "cssal"})
    for cell in cells:
        bad = []
        for r in rows:
            if r["cell"] != cell:
                continue
            key = (r["corner"], r["frequency_mhz"])
            ned, nsd = float(r["ned"]), float(r["nsd"])
            if key in NED_MAX and ned > NED_MAX[key]:
                bad.append(f"NED {ned:.3f} ({key[0]}, {key[1]} MHz)")
            if key in NSD_MAX and nsd > NSD_MAX[key]:
                bad.append(f"NSD {nsd:.3f} ({key[0]}, {key[1]} MHz)")
        missing = [k for k in NED_MAX if not any(
            r["cell"] == cell and (r["corner"], r["frequency_mhz"]) == k
            for r in rows)]
        bad += [f"{k[0]} {k[1]} MHz not measured" for k in missing]
        if bad:
            out.append((f"NED/NSD of `{cell}`", "NED <= 0.02, NSD <= 0.005 "
                        "(typ 1 and 10 MHz); NED <= 0.03 (slow 10 MHz)",
                        "; ".join(bad) + _apart(cell), where))
    return out


def _apart(cell: str) -> str:
    """Why a mirrored layout leaves a cell's energy data dependent: the
    twin pairs one mirror axis cannot make alike (docs/architecture.md,
    Symmetry)."""
    from . import cdl
    from .char.coupling import mirror_twins
    from .library import netlist_paths
    path = next((p for p in netlist_paths() if p.stem == cell), None)
    if path is None:
        return ""
    auto, _, apart = mirror_twins(cdl.read(path))
    if not apart:
        return ""
    return (" - twin pairs no mirror makes alike: " + ", ".join(
        "/".join(p) for p in apart) + ("" if auto else
                                        " (its halves are not mirror "
                                        "images net for net)"))


def syal_below_ecrl(ned_syal: float, ned_ecrl: float) -> bool:
    """SyAL's NED is at least SYAL_NED_FACTOR times below ECRL's."""
    return ned_syal * SYAL_NED_FACTOR <= ned_ecrl


def syal_security(reports: Path = REPORTS) -> list:
    where = "reports/security.csv"
    target = (f"NED of `{SYAL}` at least {SYAL_NED_FACTOR:g} x below "
              f"`{ECRL}`'s (" + ", ".join(f"{c} {f} MHz" for c, f in
                                         SYAL_POINTS) + ")")
    ned = {(r["cell"], r["corner"], r["frequency_mhz"]): float(r["ned"])
           for r in _rows(reports / "security.csv")}
    bad = []
    for c, f in SYAL_POINTS:
        s, e = ned.get((SYAL, c, f)), ned.get((ECRL, c, f))
        if s is None or e is None:
            bad.append(f"{c} {f} MHz not measured")
        elif not syal_below_ecrl(s, e):
            bad.append(f"{s:.3f} against {e:.3f} ({c}, {f} MHz)")
    return [("SyAL's symmetric discharge", target, "; ".join(bad),
             where)] if bad else []


def ideal_ned_ok(ned: float) -> bool:
    """The schematic's NED with ideal inputs within its limit."""
    return ned <= SCH_IDEAL_NED_MAX


def schematic_balance(reports: Path = REPORTS) -> list:
    """CSSAL cells with Cx whose sized schematic, with ideal inputs, is
    above SCH_IDEAL_NED_MAX (reports/security.csv, column ideal_ned)."""
    where = "reports/security.csv"
    target = (f"NED <= {SCH_IDEAL_NED_MAX:g} on the sized schematic with "
              f"ideal inputs ({SCH_IDEAL_AT[0]}, {SCH_IDEAL_AT[1]} MHz)")
    rows = [r for r in _rows(reports / "security.csv")
            if r["style"] == "cssal" and
            (r["corner"], r["frequency_mhz"]) == SCH_IDEAL_AT]
    if not rows:
        return [("Schematic NED of the CSSAL cells with Cx", target,
                 "not measured", where)]
    out = []
    for r in sorted(rows, key=lambda r: r["cell"]):
        v = r.get("ideal_ned") or ""
        if not v or not ideal_ned_ok(float(v)):
            out.append((f"Schematic NED of `{r['cell']}`", target,
                        f"NED {float(v):.4f}" if v else "not measured",
                        where))
    return out


def coupling(reports: Path = REPORTS) -> list:
    """Cells of a balanced style whose twin nets do not see the same
    capacitance to every other net (zadiab.char.coupling)."""
    from .char.coupling import TOL_F, TOL_REL
    where = "reports/coupling.csv"
    target = (f"every twin pair within {TOL_F * 1e15:g} fF or "
              f"{TOL_REL:.0%} to every other net")
    rows = _rows(reports / "coupling.csv")
    if not rows:
        return [("Twin coupling of the CSSAL cells", target, "not measured",
                 where)]
    out = []
    for cell in sorted({r["cell"] for r in rows}):
        bad = [r for r in rows if r["cell"] == cell and r["required"] ==
               "yes" and r["balanced"] == "no"]
        if bad:
            out.append((f"Twin coupling of `{cell}`", target, "; ".join(
                f"{r['pair']} to {r['net']} {r['c_a_ff']} / {r['c_b_ff']} "
                f"fF ({r['nets_off']} nets off)" for r in bad), where))
    return out


def build_steps(reports: Path = REPORTS) -> list:
    """The library's synthesis work in search steps: a count, the same on
    every machine and for any number of processes (the times in the CSV
    are information only)."""
    where = "reports/build.csv"
    rows = _rows(reports / "build.csv")
    figure = "Library synthesis work"
    target = (f"at most {BUILD_MAX_STEPS} router search steps for the "
              "whole library")
    if not rows or not (rows[-1].get("search_steps") or "").strip():
        return [(figure, target, "not measured", where)]
    r = rows[-1]
    try:
        n = int(r["search_steps"])
    except ValueError:
        raise ValueError(f"{reports / 'build.csv'}:{len(rows) + 1}: "
                         f"search_steps {r['search_steps']!r} is not a "
                         "count") from None
    if n > BUILD_MAX_STEPS:
        return [(figure, target, f"{n} steps for {r.get('cells', '?')} "
                 f"cells (most: {r.get('most_steps', '-')})", where)]
    return []


def setup_hold(views: Path = ROOT / "views") -> list:
    """The Liberty's setup and hold are the clocking's T/8, not swept."""
    from .char.liberty import NOMINAL_FREQ, lib_path
    t8 = f"{1e9 / NOMINAL_FREQ / 8:.4f}"
    text = lib_path("typ", views).read_text() if \
        lib_path("typ", views).exists() else ""
    vals = set(re.findall(r'timing_type : (?:setup|hold)_rising;\s*'
                          r'rise_constraint \(scalar\) \{ values \("([\d.]+)"',
                          text))
    if not text or vals <= {t8}:
        return [("Setup and hold in the Liberty", "swept per pin and "
                 "corner", f"every constraint is T/8 = {t8} ns (the "
                 "clocking's, not measured)", "views/*.lib")]
    return []


#: What the timing views must carry besides the scalar arcs, each found by
#: a pattern in every committed Liberty (or the LEF): load-indexed tables,
#: the output's return to zero with VPC's fall, output load limits and
#: leakage; antenna areas on the LEF's pins.
TIMING_VIEW = (
    ("load-indexed delay, transition and power tables (NLDM)", "lib",
     r"\blu_table_template\s*\(", "every arc a scalar at the bench's load"),
    ("the return-to-zero arc (each output's fall with VPC's fall)", "lib",
     r"timing_type\s*:\s*falling_edge\s*;", "no arc on VPC falling"),
    ("max_capacitance on every output pin", "lib",
     r"\bmax_capacitance\s*:", "no output load limit"),
    ("leakage power of every cell", "lib", r"\bcell_leakage_power\s*:",
     "no leakage"),
    ("antenna areas on the LEF's pins", "lef", r"\bANTENNA(?:GATE|DIFF)AREA\b",
     "no antenna data"),
)


def timing_view(views: Path = ROOT / "views") -> list:
    """Parts of the timing view (TIMING_VIEW) that a committed Liberty
    corner (or the LEF) does not carry."""
    from .char.liberty import CORNERS, lib_path
    out = []
    for what, kind, pattern, got in TIMING_VIEW:
        paths = ([lib_path(c, views) for c in CORNERS] if kind == "lib"
                 else [Path(views) / "zadiab.lef"])
        lacking = [p.name for p in paths if not p.exists() or
                   not re.search(pattern, p.read_text())]
        if lacking:
            out.append((f"Timing view: {what}", "in every corner's Liberty"
                        if kind == "lib" else "in views/zadiab.lef",
                        f"{got} ({', '.join(lacking)})", "views/"))
    return out


def sbox(reports: Path = REPORTS) -> list:
    """The S-box test structures (reports/sbox.csv, make sbox): each style
    at each corner through every ordered pair of values after extraction,
    its damaged bench failing."""
    from .block import sboxsim
    rows = sboxsim.read_csv(reports / "sbox.csv")
    out = []
    for style in sboxsim.DESIGNS:
        for corner in sboxsim.CORNERS:
            r = next((r for r in rows if r["style"] == style and
                      r["corner"] == corner), None)
            if r is not None and sboxsim.passed(r):
                continue
            got = "not measured" if r is None else (
                f"{r['failures']} wrong outputs over {r['transitions']} "
                f"transitions; damaged bench {r['damaged_failures']} wrong")
            out.append((f"S-box `{sboxsim.DESIGNS[style]}` after extraction, "
                        f"{corner}", "S[p xor k] for all 256 transitions, the "
                        "damaged bench failing", got, "reports/sbox.csv"))
    return out


def mismatch(reports: Path = REPORTS) -> list:
    from .char.mismatch import CELLS, SAMPLES
    want = (f">= {SAMPLES} Monte Carlo samples on " +
            " and ".join(f"`{c}`" for c in CELLS))
    path = reports / "mismatch.csv"
    if not path.exists():
        return [("NED under device mismatch", want,
                 "not run", "reports/mismatch.csv")]
    import csv
    with open(path, newline="") as f:
        got = [r["cell"] for r in csv.DictReader(f)]
    short = [f"`{c}` {got.count(c)}" for c in CELLS if got.count(c) < SAMPLES]
    if short:
        return [("NED under device mismatch", want,
                 "samples: " + ", ".join(short), "reports/mismatch.csv")]
    return []


def block_loops() -> list:
    """The block flow's function check of netlists with a feedback loop."""
    from .block.logic import LOOPS_SIMULATED
    if LOOPS_SIMULATED:
        return []
    return [("Function check of a block with a feedback loop", "simulated "
             "like a loop-free block", "refused with the loop named: its "
             "state needs a first value that the cells' Verilog views do "
             "not give", "zadiab/block/logic.py")]


def rail_drop(budget: dict | None = None) -> list:
    """The VPC rail's worst IR drop (``budget``: zadiab.docs.rail_budget(),
    from the committed peak currents and the kit's resistances) against
    RAIL_DROP_MAX of the typical supply."""
    from .char.bench import CORNERS
    if budget is None:
        from .docs import rail_budget
        budget = rail_budget()
    vdd = CORNERS["typ"].vdd
    limit = RAIL_DROP_MAX * vdd * 1e3
    if budget["drop_mv"] <= limit:
        return []
    return [("VPC rail IR drop", f"<= {RAIL_DROP_MAX * 100:g} % of {vdd:g} V"
             f" ({limit:.0f} mV), worst in the budget row",
             f"{budget['drop_mv']:.2f} mV ({budget['drop_rail_mv']:.2f} rail "
             f"+ {budget['drop_via_mv']:.2f} vias), `{budget['cell']}` "
             f"{budget['n']:.1f} cells", "docs/architecture.md "
             "(zadiab.docs.rail_budget)")]


def verification(reports: Path = REPORTS) -> list:
    """Entries of the committed views and security report that the
    independent bench does not confirm (reports/verification.csv, made by
    ``make verification``): one row per entry and corner, naming the
    cells."""
    from .verify.compare import FAIL
    from .verify.report import entry_kind
    where = "reports/verification.csv"
    target = ("committed value within the tolerance of the independent "
              "bench (docs/specification.md)")
    rows = _rows(reports / "verification.csv")
    if not rows:
        return [("Independent verification of the views", target,
                 "not run", where)]
    bad = {}
    for r in rows:
        if r["verdict"] == FAIL:
            key = (entry_kind(r["entry"]), r["corner"])
            bad.setdefault(key, []).append(r)
    out = []
    for (kind, corner), rs in sorted(bad.items()):
        out.append((f"Independent check of {kind} ({corner})", target,
                    "; ".join(f"`{r['cell']}` {r['entry']} {r['committed']}"
                              f" / {r['independent'] or '-'}" for r in rs),
                    where))
    return out


GATES = ROOT / "docs" / "gates.md"
#: the limit column of a gate whose limit the specification does not state
NO_LIMIT = "no limit stated"


def gate_rows(text: str) -> list:
    """docs/gates.md's table: [{gate, limit, module, probes: [file::test]}]
    (the probe column comma-separated, empty where none is listed)."""
    out = []
    for line in text.splitlines():
        t = [c.strip() for c in line.strip().strip("|").split("|")]
        if not line.startswith("|") or len(t) != 4 or t[0] in ("gate", "") \
                or set(t[0]) <= set("- "):
            continue
        out.append({"gate": t[0], "limit": t[1], "module": t[2].strip("`"),
                    "probes": [p.strip().strip("`") for p in
                               t[3].split(",") if p.strip()]})
    return out


def gate_probes(doc: Path = GATES) -> list:
    """Gates (docs/gates.md) without a named test that plants a case just
    past their limit, and gates whose limit is not stated."""
    if not doc.exists():
        return [("Gate table", "every gate with its limit and probes",
                 "missing", "docs/gates.md")]
    out = []
    for g in gate_rows(doc.read_text()):
        if g["limit"] == NO_LIMIT:
            out.append((f"Gate without a stated limit: {g['gate']}",
                        "a limit in docs/specification.md", NO_LIMIT,
                        f"docs/gates.md ({g['module']})"))
        elif not g["probes"]:
            out.append((f"Gate without a probe just past its limit: "
                        f"{g['gate']}", "a named test with a planted case "
                        "just past the limit, each side and term",
                        "no probe listed", f"docs/gates.md ({g['module']})"))
    return out


FIGURES = (cssal_security, schematic_balance, syal_security, coupling,
           build_steps, setup_hold, timing_view, sbox, mismatch, block_loops,
           verification, rail_drop, gate_probes)


def rows() -> list:
    out = []
    for f in FIGURES:
        out += f()
    return out


def render(items: list) -> str:
    lines = ["# Shortfalls", "",
             "Figures the project has set itself or been asked for and not "
             "yet met.  Generated by `make shortfalls` (`zadiab/shortfalls.py`"
             ") from the committed measurements; CI prints this list and "
             "`make release` refuses while it holds a row.", ""]
    if not items:
        return "\n".join(lines + ["None.", ""])
    lines += ["| figure | target | measured | where measured |",
              "| --- | --- | --- | --- |"]
    lines += [f"| {a} | {b} | {c} | {d} |" for a, b, c, d in items]
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    items = rows()
    if "--check" in argv:
        if items:
            print(f"zadiab: {len(items)} figures not met "
                  "(reports/shortfalls.md): no release")
            return 1
        return 0
    OUT.write_text(render(items))
    print(f"wrote {OUT.relative_to(ROOT)} ({len(items)} rows)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
