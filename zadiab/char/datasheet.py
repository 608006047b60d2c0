"""One-page datasheets: build/datasheets/<cell>.html with its pictures.

Every figure a page prints is a committed one, at each corner of the
Liberty views (typ, slow, fast): pin capacitances and VPC-to-output arcs
from the characterisation table the Liberty files are generated from
(views/zadiab_char.json, as the Liberty writer rounds them), the area from
the Liberty, energy per cycle, peak VPC current, NED and NSD from
reports/security.csv (1 and 10 MHz), devices and transistors drawn from
reports/cells.md.  The style line names the cell's style (CSSAL, CSSAL
without Cx, 2N-2N2P, ECRL, SyAL, row cell).

``check`` reads a page back and compares every figure with what it claims
to be in the committed Liberty files (read with a Liberty parser, not the
table), security.csv and cells.md: equal at the page's printed precision,
no committed figure missing, no figure in a table that the check does not
know; the style line, the title and the function table likewise.  Pages are
checked before they are written; one that fails is not written.

The two pictures are simulated here and are not committed figures: energy
per cycle against the power-clock frequency, and the VPC current in input
A's four transitions (typ, extracted netlists, fan-out 2, all inputs
together 0, 0, 1, 1, 0).  One ngspice session a cell, in its own run folder
(run.corner_session, bench.run: one thread).  For a one-input cell these
are the characterisation's four transitions, so its 1 and 10 MHz points are
security.csv's typ mean energies.

    python -m zadiab.char.datasheet [--no-sweep] [--out DIR] [--build DIR]
        [cells]
"""
from __future__ import annotations

import argparse
import csv
import functools
import html
import itertools
import json
import sys
from concurrent.futures import ProcessPoolExecutor
from decimal import Decimal, InvalidOperation
from html.parser import HTMLParser
from pathlib import Path

import numpy as np

from .. import cdl, functions
from ..library import BUILD, LIB_TOP, ROOT, cores, netlist_paths
from ..verify import liberty as libfile
from ..verify.compare import next_state
from ..view import png
from . import bench, liberty, pex, run

OUT = BUILD / "datasheets"
SECURITY = ROOT / "reports" / "security.csv"
CELLS_REPORT = ROOT / "reports" / "cells.md"
#: Power-clock frequencies of the datasheet sweep (Hz).
SWEEP = (0.5e6, 1e6, 2e6, 5e6, 10e6, 20e6, 50e6)
#: Input vectors of the sweep benches: all inputs together 0, 0, 1, 1, 0,
#: so input A makes each of its four transitions once after the warm-up.
SWEEP_BITS = (0, 0, 1, 1, 0)
TRACE_FREQ = 10e6
SWEEP_CORNER = "typ"
#: security.csv's power-clock frequencies (MHz) a page shows per corner
SECURITY_FREQS = ("1", "10")

#: The style line of each style (security.csv's style column).
STYLES = {
    "cssal": "CSSAL, charge-sharing symmetric adiabatic logic, with the "
             "equalising transistor Cx (Lavanya & Karpagam, sec. 4.4)",
    "cssal_nocx": "CSSAL without the equalising transistor Cx (its CX pin "
                  "passes through, unconnected)",
    "2n2n2p": "2N-2N2P (Lavanya & Karpagam, sec. 4.2): ECRL with a "
              "cross-coupled NMOS latch; not balanced",
    "ecrl": "ECRL (Lavanya & Karpagam, sec. 4.1): cross-coupled PMOS to VPC "
            "and one pull-down network per output, no latch; not balanced",
    "syal": "SyAL (Lavanya & Karpagam, sec. 4.3): ECRL with a bridge of two "
            "NMOS between Y and Y_N, gated by DISCHG",
    "row": "row cell: a CSSAL stage with the equalising transistor Cx "
           "(Lavanya & Karpagam, sec. 4.4)",
}

# The tables' columns.  Units are the page's; the Liberty's are ns and pF.
#: timing table: header -> (output pin, Liberty scalar of its rising_edge
#: timing group), ns
TIMING = {"Y cell_rise (ns)": ("Y", "cell_rise"),
          "Y_N cell_rise (ns)": ("Y_N", "cell_rise"),
          "Y rise_transition (ns)": ("Y", "rise_transition"),
          "Y_N rise_transition (ns)": ("Y_N", "rise_transition")}
CONDITIONS = ("Liberty", "voltage (V)", "temperature (C)")
#: security table: header -> security.csv column (its units)
SECURITY_COLS = {"mean energy / cycle (fJ)": "mean_e_fj",
                 "min (fJ)": "min_e_fj", "max (fJ)": "max_e_fj",
                 "peak VPC current (uA)": "peak_vpc_ua",
                 "NED": "ned", "NSD": "nsd"}
#: cell table: row -> cells.md column ("area" is the Liberty's)
CELL_ROWS = {"area (um2)": "area", "devices": "devices",
             "transistors drawn": "transistors drawn"}
#: pins table: a corner's capacitance column, fF
CAP = "{} C (fF)"
#: fF from the Liberty's pF, and the page's decimals (the table's ROUND)
CAP_SHIFT = 3
CAP_DECIMALS = liberty.ROUND["cap"] - CAP_SHIFT
#: the leading cells of a row that name it, per table
KEY_CELLS = {"cell": 1, "pins": 1, "timing": 1, "security": 2}
#: columns without figures (read, not compared)
TEXT_COLS = {"pins": ("note",)}
ABSENT = "-"


class DatasheetError(ValueError):
    pass


def _lib(path: Path):
    """A Liberty file's library group, parsed once for each version of the
    file (a page check reads all three)."""
    st = Path(path).stat()
    return _parsed(str(path), st.st_mtime_ns, st.st_size)


@functools.lru_cache(maxsize=8)
def _parsed(path: str, mtime: int, size: int):
    return libfile.read(Path(path))[0]


def style_of(name: str) -> str:
    """security.csv's style of a cell, from its name."""
    m = cdl.CELL_RE.match(name)
    return m.group(1) + ("_nocx" if m.group(3) else "")


def _security_rows(path: Path, name: str) -> list:
    with open(path, newline="") as f:
        return [r for r in csv.DictReader(f) if r["cell"] == name]


def _cells_report(path: Path) -> dict:
    """cell -> {column: text} from the table of reports/cells.md."""
    head, out = None, {}
    for i, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.startswith("|"):
            continue
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if cells[0] == "cell":
            head = cells
        elif head and cells[0].startswith("`"):
            if len(cells) != len(head):
                raise DatasheetError(f"{path}:{i}: {len(cells)} columns, "
                                     f"the header has {len(head)}")
            out[cells[0].strip("`")] = dict(zip(head, cells))
    return out


def _cap(pf: float) -> str:
    """A capacitance as the page prints it (fF), from the table's pF as the
    Liberty writer writes it."""
    v = Decimal(f"{max(pf, 0.0):.{liberty.ROUND['cap']}f}").scaleb(CAP_SHIFT)
    return f"{v.quantize(Decimal(1).scaleb(-CAP_DECIMALS)):f}"


def figures(name: str, views: Path = liberty.VIEWS,
            security: Path = SECURITY,
            cells_report: Path = CELLS_REPORT) -> dict:
    """A cell's committed figures as its page prints them."""
    views = Path(views)
    cell = cdl.read(netlist_paths([name])[0])
    tab = json.loads((views / liberty.TABLE.name).read_text())
    lib = _lib(liberty.lib_path("typ", views))
    g = lib.one("cell", name)
    if g is None:
        raise DatasheetError(f"{liberty.lib_path('typ', views)}: no cell "
                             f"{name}")
    rep = _cells_report(cells_report).get(name)
    if rep is None:
        raise DatasheetError(f"{cells_report}: no row for {name}")
    sec = {(r["corner"], r["frequency_mhz"]): r
           for r in _security_rows(security, name)}
    out = {"style": style_of(name),
           "cell": {"area (um2)": g.value("area"),
                    "devices": rep["devices"],
                    "transistors drawn": rep["transistors drawn"]},
           "caps": {}, "timing": {}, "security": {}}
    for corner in liberty.CORNERS:
        row = tab[corner].get(name)
        if row is None:
            raise DatasheetError(f"{views / liberty.TABLE.name}: no {name} "
                                 f"at {corner}")
        c = bench.CORNERS[corner]
        # as the Liberty writer reads the row: every input pin, every clock
        out["caps"][corner] = {
            p: _cap(row["cclk"].get(p, 0.0) if p in liberty.CLOCK_PINS
                    else row["cin"].get(p, 0.0))
            for p in cell.ports if cell.pininfo[p] == "I"}
        t = {"Liberty": liberty.lib_path(corner).name,
             "voltage (V)": f"{c.vdd}", "temperature (C)": f"{c.temp:g}"}
        for head, (pin, arc) in TIMING.items():
            v = row["arcs"][pin][arc]
            t[head] = ABSENT if v is None else f"{v:.{liberty.ROUND['time']}f}"
        out["timing"][corner] = t
        for mhz in SECURITY_FREQS:
            r = sec.get((corner, mhz))
            if r is None:
                raise DatasheetError(f"{security}: no row for {name} at "
                                     f"{corner}, {mhz} MHz")
            out["security"][(corner, mhz)] = {
                h: r[k] for h, k in SECURITY_COLS.items()}
    return out


def _direction(cell: cdl.Cell, p: str) -> str:
    if p == "VSS":
        return "ground"
    if p == "VNW":
        return "power"
    if p in liberty.CLOCK_PINS:
        return "clock"
    return {"I": "input", "O": "output"}[cell.pininfo[p]]


def _note(cell: cdl.Cell, p: str) -> str:
    used = {n for d in cell.devices for n in (d.d, d.g, d.s, d.b)}
    if p in liberty.CLOCK_PINS and p not in used:
        return "passes through, not connected"
    return {"Y": "true rail", "Y_N": "complement rail"}.get(p, "")


def _table(tid: str, head: list, rows: list) -> str:
    th = "".join(f"<th>{html.escape(h)}</th>" for h in head)
    body = "".join("<tr>" + "".join(f"<td>{html.escape(str(c))}</td>"
                                    for c in r) + "</tr>\n" for r in rows)
    return f'<table id="{tid}">\n<tr>{th}</tr>\n{body}</table>'


def page(cell: cdl.Cell, figs: dict, sweep: bool = True) -> str:
    """The page's HTML from the cell's committed figures (``figures``)."""
    ins, f = functions.spec(cell)
    n = cell.name
    cell_rows = [[k, figs["cell"][k]] for k in CELL_ROWS]
    pins = []
    for p in cell.ports:
        caps = [figs["caps"][c].get(p, ABSENT) for c in liberty.CORNERS]
        pins.append([p, _direction(cell, p)] + caps + [_note(cell, p)])
    truth = [list(bits) + [f(*bits), 1 - f(*bits)]
             for bits in itertools.product((0, 1), repeat=len(ins))]
    timing = [[c] + [figs["timing"][c][h] for h in CONDITIONS + tuple(TIMING)]
              for c in liberty.CORNERS]
    sec = [[c, mhz] + [figs["security"][(c, mhz)][h] for h in SECURITY_COLS]
           for c in liberty.CORNERS for mhz in SECURITY_FREQS]
    y = (f"Y = {cell.function}({', '.join(ins)})" if ins else
         f"Y = {f()} (a constant)")
    if sweep:
        pictures = f"""<div class="row"><img src="{n}_energy.png"><img
src="{n}_current.png"></div>
<p>Simulated for this page ({SWEEP_CORNER}, extracted netlists, fan-out
{run.FANOUT}, all inputs together 0, 0, 1, 1, 0 so that input A makes its four
transitions): energy per cycle drawn from the cell's clocks against the
power-clock frequency, and the VPC current in each transition at
{TRACE_FREQ / 1e6:g} MHz.  Not committed figures.</p>"""
    else:
        pictures = "<p>The frequency sweep was not run for this page.</p>"
    return f"""<!doctype html><html><head><meta charset="utf-8">
<title>{n}</title><style>
body {{ font-family: sans-serif; max-width: 64em; margin: 1em auto; }}
table {{ border-collapse: collapse; margin: 0.5em 0; }}
td, th {{ border: 1px solid #999; padding: 2px 6px; font-size: 90%; }}
.row {{ display: flex; gap: 1em; }} img {{ max-width: 100%; }}
</style></head><body>
<h1>{n}</h1>
<p id="style">Style: {html.escape(STYLES[figs['style']])}.</p>
<p>{html.escape(cell.function)}, drive x{cell.drive}: {y}, Y_N its
complement; dual-rail, one stage per power-clock phase (output valid one
phase after the inputs); 3.3 V thick-oxide devices.  Figures: the committed
Liberty views (<code>views/</code>), <code>reports/security.csv</code> and
<code>reports/cells.md</code>.</p>
<div class="row"><div><img src="{n}.png" width="420"></div><div>
{_table("cell", ["quantity", "value"], cell_rows)}
{_table("function", list(ins) + ["Y", "Y_N"], truth)}</div></div>
<h2>Pins</h2>
{_table("pins", ["pin", "direction"] + [CAP.format(c) for c in
        liberty.CORNERS] + ["note"], pins)}
<h2>Timing (Liberty, power clocks at {liberty.NOMINAL_FREQ / 1e6:g} MHz)</h2>
<p>VPC rising to each output rising (VDD/2 to VDD/2) and its rise time
(10 % to 90 %); a pin's cell_rise is its complement's cell_fall.</p>
{_table("timing", ["corner", *CONDITIONS, *TIMING], timing)}
<h2>Energy and security (<code>reports/security.csv</code>)</h2>
<p>Energy per cycle drawn from the cell's clocks (mean, least and most over
the input transitions), peak VPC current, normalised energy deviation (NED)
and standard deviation (NSD); extracted netlist, fan-out {run.FANOUT}.</p>
{_table("security", ["corner", "power clock (MHz)", *SECURITY_COLS], sec)}
{pictures}
</body></html>
"""


class _Reader(HTMLParser):
    """The page's title, paragraphs with an id and tables (by id): each
    table a list of rows of (tag, text)."""

    def __init__(self):
        super().__init__()
        self.tables, self.paras, self.title = {}, {}, []
        self.dup = []
        self._table = self._row = self._cell = self._para = None
        self._h1 = False

    def handle_starttag(self, tag, attrs):
        a = dict(attrs)
        if tag == "table":
            self._table = a.get("id")
            if self._table in self.tables:
                self.dup.append(self._table)
            self.tables[self._table] = []
        elif tag == "tr" and self._table is not None:
            self._row = []
        elif tag in ("td", "th") and self._row is not None:
            self._cell = (tag, [])
        elif tag == "p" and a.get("id"):
            self._para = a["id"]
            self.paras[self._para] = []
        elif tag == "h1":
            self._h1 = True

    def handle_endtag(self, tag):
        if tag in ("td", "th") and self._cell is not None:
            self._row.append((self._cell[0], _text(self._cell[1])))
            self._cell = None
        elif tag == "tr" and self._row is not None:
            self.tables[self._table].append(self._row)
            self._row = None
        elif tag == "table":
            self._table = None
        elif tag == "p":
            self._para = None
        elif tag == "h1":
            self._h1 = False

    def handle_data(self, data):
        if self._cell is not None:
            self._cell[1].append(data)
        if self._para is not None:
            self.paras[self._para].append(data)
        if self._h1:
            self.title.append(data)


def _text(parts) -> str:
    return " ".join("".join(parts).split())


def read(text: str) -> _Reader:
    r = _Reader()
    r.feed(text)
    r.close()
    return r


def committed(name: str, views: Path = liberty.VIEWS,
              security: Path = SECURITY,
              cells_report: Path = CELLS_REPORT) -> dict:
    """(table, row key, column) -> [(value, where)] of every committed
    figure a cell's page must show: a Decimal in the page's unit, a word, or
    None where the source has no figure (the page shows ABSENT).  Read
    from the Liberty files, security.csv and cells.md."""
    want = {}

    def put(key, value, where):
        want.setdefault(key, []).append((value, where))
    for corner in liberty.CORNERS:
        path = liberty.lib_path(corner, views)
        lib = _lib(path)
        src = path.name
        g = lib.one("cell", name)
        if g is None:
            raise DatasheetError(f"{path}: no cell {name}")
        put(("cell", "area (um2)", "value"), Decimal(g.value("area")),
            f"{src} {name} area")
        put(("timing", corner, "Liberty"), path.name, "the Liberty file")
        put(("timing", corner, "voltage (V)"),
            Decimal(lib.value("nom_voltage")), f"{src} nom_voltage")
        put(("timing", corner, "temperature (C)"),
            Decimal(lib.value("nom_temperature")), f"{src} nom_temperature")
        for pg in g.find("pg_pin"):
            kind = pg.value("pg_type")
            put(("pins", pg.args[0], "direction"),
                {"primary_ground": "ground",
                 "primary_power": "power"}.get(kind, kind),
                f"{src} {name} pg_pin {pg.args[0]}")
            put(("pins", pg.args[0], CAP.format(corner)), None,
                f"{src} {name} pg_pin {pg.args[0]} capacitance")
        for p in g.find("pin"):
            pin = p.args[0]
            at = f"{src} {name} pin {pin}"
            d = p.value("direction")
            put(("pins", pin, "direction"),
                "clock" if p.value("clock") == "true" else d, at)
            cap = p.value("capacitance")
            put(("pins", pin, CAP.format(corner)),
                None if cap is None else Decimal(cap).scaleb(CAP_SHIFT),
                f"{at} capacitance")
        for head, (pin, arc) in TIMING.items():
            p = g.one("pin", pin)
            tim = next((t for t in (p.find("timing") if p else [])
                        if t.value("timing_type") == "rising_edge"), None)
            s = tim.one(arc) if tim else None
            put(("timing", corner, head),
                Decimal(s.value("values")) if s and s.value("values")
                else None, f"{src} {name} pin {pin} {arc}")
    rows = _security_rows(security, name)
    for r in rows:
        if r["corner"] in liberty.CORNERS and \
                r["frequency_mhz"] in SECURITY_FREQS:
            key = f"{r['corner']} {r['frequency_mhz']}"
            for head, col in SECURITY_COLS.items():
                put(("security", key, head), Decimal(r[col]),
                    f"{Path(security).name} {name} {key} MHz {col}")
    rep = _cells_report(cells_report).get(name, {})
    for head, col in CELL_ROWS.items():
        if col in rep and col != "area":
            put(("cell", head, "value"), Decimal(rep[col]),
                f"{Path(cells_report).name} {name} {col}")
    return want


def _same(page: str, value) -> bool:
    if value is None:
        return page == ABSENT
    if isinstance(value, Decimal):
        try:
            return Decimal(page) == value
        except InvalidOperation:
            return False
    return page == value


def _shown(v) -> str:
    return ABSENT if v is None else f"{v:f}" if isinstance(v, Decimal) \
        else str(v)


def check(text: str, name: str, views: Path = liberty.VIEWS,
          security: Path = SECURITY,
          cells_report: Path = CELLS_REPORT) -> list:
    """Every way a cell's page disagrees with the committed Liberty files,
    security.csv and cells.md: a figure that differs from the one its row
    and column claim (a number must equal the committed one at the page's
    printed precision), a committed figure the page lacks, a figure the
    check does not know, a wrong title, style line or function table.
    [] when the page agrees."""
    page = read(text)
    out = [f"table {t} twice" for t in page.dup]
    title = _text(page.title)
    if title != name:
        out.append(f"title: page {title!r}, cell {name}")
    try:
        want = committed(name, views, security, cells_report)
    except DatasheetError as e:
        return out + [str(e)]
    out += _style_faults(page, name, security)
    out += _function_faults(page, name, views)
    seen = {}
    for tid, rows in page.tables.items():
        if tid == "function":
            continue
        if tid not in KEY_CELLS:
            out.append(f"table {tid}: not a committed figure")
            continue
        k = KEY_CELLS[tid]
        head = [t for _, t in rows[0]] if rows else []
        for row in rows[1:]:
            texts = [t for _, t in row]
            if len(texts) != len(head):
                out.append(f"{tid} {texts[:k]}: {len(texts)} cells, the "
                           f"header {len(head)}")
                continue
            rk = " ".join(texts[:k])
            for col, v in zip(head[k:], texts[k:]):
                if col in TEXT_COLS.get(tid, ()):
                    continue
                key = (tid, rk, col)
                if key in seen:
                    out.append(f"{tid} {rk} / {col}: shown twice")
                seen[key] = v
    for key, v in seen.items():
        tid, rk, col = key
        if key not in want:
            out.append(f"{tid} {rk} / {col}: page {v}, not a committed "
                       "figure")
            continue
        for value, where in want[key]:
            if not _same(v, value):
                out.append(f"{tid} {rk} / {col}: page {v}, {where} "
                           f"{_shown(value)}")
    for key in want:
        if key not in seen:
            tid, rk, col = key
            out.append(f"{tid} {rk} / {col}: missing ({want[key][0][1]} "
                       f"{_shown(want[key][0][0])})")
    return out


def _style_faults(page, name: str, security: Path) -> list:
    styles = {r["style"] for r in _security_rows(security, name)}
    if len(styles) != 1:
        return [f"style: {Path(security).name} gives {sorted(styles)} for "
                f"{name}"]
    style = styles.pop()
    out = []
    if style != style_of(name):
        out.append(f"style: {Path(security).name} says {style}, the name "
                   f"{name} {style_of(name)}")
    line = _text(page.paras.get("style", []))
    want = f"Style: {STYLES.get(style, style)}."
    if line != want:
        out.append(f"style: page {line!r}, {style}: {want!r}")
    return out


def _function_faults(page, name: str, views: Path) -> list:
    """The function table against the Liberty's next_state (typ)."""
    path = liberty.lib_path("typ", views)
    g = _lib(path).one("cell", name)
    rows = page.tables.get("function")
    if g is None or not rows:
        return ["function: no table" if g else f"{path.name}: no {name}"]
    ff = g.one("ff")
    expr = ff.value("next_state") if ff else None
    ins = sorted(p.args[0] for p in g.find("pin")
                 if p.value("direction") == "input" and
                 p.value("clock") != "true" and not p.args[0].endswith("_N"))
    head = [t for _, t in rows[0]]
    names = tuple(head[:-2])
    out = []
    if head[-2:] != ["Y", "Y_N"] or sorted(names) != ins:
        return [f"function: columns {head}, {path.name} inputs {ins} "
                "and Y, Y_N"]
    got = []
    for row in rows[1:]:
        try:
            bits = [int(t) for _, t in row]
        except ValueError:
            out.append(f"function: row {[t for _, t in row]}")
            continue
        *x, y, yn = bits
        got.append(tuple(x))
        f = next_state(expr, names, tuple(x))
        if (y, yn) != (f, 1 - f):
            out.append(f"function {dict(zip(names, x))}: page Y {y} Y_N "
                       f"{yn}, {path.name} next_state {expr!r} gives {f}")
    if sorted(got) != sorted(itertools.product((0, 1), repeat=len(names))):
        out.append("function: the rows are not every input vector once")
    return out


def sweep(cells, run_dir: Path, build: Path = BUILD, freqs=SWEEP) -> dict:
    """cell -> (energy per cycle (J) by frequency, the TRACE_FREQ traces,
    the frequencies whose function check failed); typical corner,
    extracted netlists, one ngspice session a cell in run_dir/<cell>."""
    pexd = pex.extract(build / "gds" / f"{LIB_TOP}.gds",
                       sorted(set(cells) | {bench.DRIVER}), run_dir / "pex")
    jobs = [(name, tuple(freqs), pexd, run_dir / name) for name in cells]
    with ProcessPoolExecutor(max(1, min(len(jobs), cores()))) as ex:
        return {name: r for name, r in ex.map(_sweep_one, jobs)}


def _sweep_one(args):
    name, freqs, pexd, run_dir = args
    b = run.make_bench(name)
    b.vectors = [(bit,) * len(b.inputs) for bit in SWEEP_BITS]
    traces = {}

    def keep(f, b, t, cols):
        if f == TRACE_FREQ:
            traces.update(_traces(t, cols, b, 1 / f))
    res = run.corner_session(SWEEP_CORNER, [b], freqs, pexd, run_dir,
                             on_data=keep)
    rs = {f: res[run.fname(SWEEP_CORNER, f)][b.key] for f in freqs}
    return name, ({f: float(np.mean(r.e_cut)) for f, r in rs.items()},
                  traces, [f for f, r in rs.items() if r.fails])


def _traces(t, cols, b, T):
    """Input A's four transitions: (label, time in cycle, VPC current); one
    cycle for a cell without inputs (the tie)."""
    i = -cols[b.probes[f"i_VPC{bench.CUT_PHASE}"].lower()]
    out = {}
    for j in range(1, len(b.vectors)):
        lab = (f"{b.vectors[j - 1][0]}->{b.vectors[j][0]}" if b.inputs
               else "constant")
        if lab in out:
            continue
        m = (t >= j * T) & (t <= (j + 1) * T)
        out[lab] = ((t[m] - j * T).tolist(), i[m].tolist())
    return out


def _plots(cell, energy, traces, fails, out: Path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(4.2, 3))
    fs = sorted(energy)
    ax.semilogx([f / 1e6 for f in fs], [energy[f] * 1e15 for f in fs], "o-")
    bad = [f for f in fs if f in fails]
    if bad:
        ax.semilogx([f / 1e6 for f in bad], [energy[f] * 1e15 for f in bad],
                    "rx", label="function fails")
        ax.legend(fontsize=7)
    ax.set_xlabel("power-clock frequency (MHz)")
    ax.set_ylabel("energy per cycle (fJ)")
    ax.grid(True, which="both", alpha=0.3)
    fig.tight_layout()
    fig.savefig(out / f"{cell}_energy.png", dpi=110)
    plt.close(fig)
    fig, ax = plt.subplots(figsize=(4.2, 3))
    for lab, (tt, ii) in sorted(traces.items()):
        ax.plot(np.array(tt) * 1e9, np.array(ii) * 1e6, label=f"A {lab}")
    ax.set_xlabel(f"time in cycle (ns, {TRACE_FREQ / 1e6:g} MHz)")
    ax.set_ylabel("VPC current (uA)")
    ax.legend(fontsize=7)
    ax.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig(out / f"{cell}_current.png", dpi=110)
    plt.close(fig)


def logic_cells() -> list:
    """Every cell with logic (a row cell without devices has no
    datasheet)."""
    return [p.stem for p in netlist_paths()
            if cdl.read(p).function not in functions.NO_LOGIC]


def write(cells, out: Path = OUT, build: Path = BUILD, swept: dict = None,
          views: Path = liberty.VIEWS, security: Path = SECURITY,
          cells_report: Path = CELLS_REPORT) -> dict:
    """Each cell's page and pictures into out, each page checked first:
    cell -> its faults ([] for a page written; a page with faults is not
    written).  swept: ``sweep``'s results; a cell without them has no
    simulated pictures."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    swept = swept or {}
    paths = {p.stem: p for p in netlist_paths(cells)}
    faults = {}
    for name in cells:
        cell = cdl.read(paths[name])
        text = page(cell, figures(name, views, security, cells_report),
                    sweep=name in swept)
        faults[name] = check(text, name, views, security, cells_report)
        if faults[name]:
            continue
        png(build / "gds" / f"{name}.gds", out / f"{name}.png", name, 800,
            600)
        if name in swept:
            _plots(name, *swept[name], out)
        tmp = out / f"{name}.html.tmp"
        tmp.write_text(text)
        tmp.replace(out / f"{name}.html")
    return faults


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m zadiab.char.datasheet")
    ap.add_argument("cells", nargs="*")
    ap.add_argument("--out", type=Path, default=OUT)
    ap.add_argument("--build", type=Path, default=BUILD)
    ap.add_argument("--no-sweep", action="store_true",
                    help="leave out the simulated pictures")
    a = ap.parse_args(argv)
    cells = a.cells or logic_cells()
    bad = set(cells) - set(logic_cells())
    if bad:
        print(f"zadiab: error: no datasheet for {', '.join(sorted(bad))} "
              "(no netlist, or a row cell without logic)", file=sys.stderr)
        return 1
    swept = None if a.no_sweep else sweep(cells, a.out / "run", a.build)
    faults = write(cells, a.out, a.build, swept)
    for name, fs in faults.items():
        if fs:
            print(f"zadiab: error: {name}: the page disagrees with the "
                  "committed views, not written:", file=sys.stderr)
            for f in fs:
                print(f"  {f}", file=sys.stderr)
        else:
            print(f"wrote {a.out / (name + '.html')}")
    return 1 if any(faults.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
