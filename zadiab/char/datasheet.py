"""One-page datasheets: build/datasheets/<cell>.html with its pictures.

Each page: the layout, pins and their capacitance, the function, area and
transistor count, clock-to-output and energy per cycle at both corners, NED
and NSD, energy per cycle against the power-clock frequency (a sweep run
here), and the CUT's power-clock current in the four transitions of input A
overlaid (one cycle each, from the 10 MHz sweep point).

    python -m zadiab.char.datasheet [cells]
"""
from __future__ import annotations

import html
import itertools
import json
import sys
from pathlib import Path

import numpy as np

from .. import cdl, functions, template
from ..library import BUILD, lib_boxes, netlist_paths
from ..view import png
from .bench import CORNERS
from . import analyze, bench, pex, run

OUT = BUILD / "datasheets"
#: Power-clock frequencies of the datasheet sweep (Hz).
SWEEP = (0.5e6, 1e6, 2e6, 5e6, 10e6, 20e6, 50e6)
#: Input vectors of the sweep benches: all inputs together 0, 0, 1, 1, 0,
#: so input A makes each of its four transitions once after the warm-up.
SWEEP_BITS = (0, 0, 1, 1, 0)
TRACE_FREQ = 10e6


def sweep(cells, run_dir: Path) -> dict:
    """cell -> {freq: mean energy per cycle (J)}, and the 10 MHz traces."""
    pexd = pex.extract(BUILD / "gds" / "zadiab_lib.gds",
                       sorted(set(cells) | {bench.DRIVER}), run_dir / "pex")
    c = bench.CORNERS["typ"]
    jobs, meta = [], []
    run_dir.mkdir(parents=True, exist_ok=True)
    for f in SWEEP:
        for name in cells:
            b = run.make_bench(name)
            b.vectors = [(bit,) * len(b.inputs) for bit in SWEEP_BITS]
            tag = f"{name}_{f / 1e6:g}MHz"
            cir = run_dir / f"{tag}.cir"
            cir.write_text(bench.circuit(b, pexd, c, 1 / f, run.FANOUT,
                                         len(b.vectors)))
            data = run_dir / f"{tag}.data"
            jobs.append((cir.resolve(), 1 / f, len(b.vectors),
                         data.resolve(), list(b.probes.values())))
            meta.append((f, b, data))
    bench.run(bench.session(jobs, run_dir, "sweep"), run_dir, "sweep")
    energy, traces = {}, {}
    for f, b, data in meta:
        t, cols = analyze.load(data)
        fn = functions.spec(run._cell(b.cell))[1]
        r = analyze.analyse(t, cols, b, c, 1 / f, fn)
        energy.setdefault(b.cell, {})[f] = float(np.mean(r.e_cut))
        if f == TRACE_FREQ:
            traces[b.cell] = _traces(t, cols, b, 1 / f)
        data.unlink()
    return energy, traces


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


def _plots(cell, energy, traces, out: Path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(4.2, 3))
    fs = sorted(energy)
    ax.semilogx([f / 1e6 for f in fs], [energy[f] * 1e15 for f in fs], "o-")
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


def page(cell: cdl.Cell, res: dict, area: float) -> str:
    tpl = template.load()
    fingers = sum(s.fingers for s in cdl.sizes(cell, tpl).values())
    ins, f = functions.spec(cell)
    typ = res.get("typ", {})
    rows = []
    for p in cell.ports:
        cap = typ.get("cin", {}).get(p) or typ.get("cclk", {}).get(p)
        rows.append(f"<tr><td>{p}</td><td>{cell.pininfo[p]}</td><td>"
                    f"{'' if cap is None else f'{cap * 1e15:.2f} fF'}</td></tr>")
    truth = []
    for bits in itertools.product((0, 1), repeat=len(ins)):
        y = f(*bits)
        truth.append("<tr>" + "".join(f"<td>{b}</td>" for b in bits) +
                     f"<td>{y}</td><td>{1 - y}</td></tr>")

    def fig(r, key, scale, unit, nd=1):
        v = r.get(key)
        if v is None:
            return "-"
        if isinstance(v, list):
            v = float(np.mean(v))
        return f"{v * scale:.{nd}f} {unit}"

    def arc(r, pin, key):
        v = r.get("arcs", {}).get(pin, {}).get(key)
        return "-" if v is None else f"{v * 1e9:.2f} ns"
    perf = ""
    for corner, c in CORNERS.items():
        r = res.get(corner, {})
        name = f"{corner} ({c.lib}, {c.vdd} V, {c.temp:g} C)"
        if r:
            perf += (f"<tr><td>{name}</td><td>{arc(r, 'Y', 'cell_rise')}"
                     f"</td><td>{arc(r, 'Y_N', 'cell_rise')}</td><td>"
                     f"{fig(r, 'e_cut', 1e15, 'fJ')}</td><td>"
                     f"{max(r['p_cut']) * 1e6:.1f} uA</td><td>{r['ned']:.3f}"
                     f"</td><td>{r['nsd']:.3f}</td></tr>")
    n = cell.name
    return f"""<!doctype html><html><head><meta charset="utf-8">
<title>{n}</title><style>
body {{ font-family: sans-serif; max-width: 60em; margin: 1em auto; }}
table {{ border-collapse: collapse; margin: 0.5em 0; }}
td, th {{ border: 1px solid #999; padding: 2px 6px; font-size: 90%; }}
.row {{ display: flex; gap: 1em; }} img {{ max-width: 100%; }}
</style></head><body>
<h1>{n}</h1>
<p>CSSAL {html.escape(cell.function)} stage, drive x{cell.drive}: Y =
{cell.function}({', '.join(ins)}), Y_N its complement; dual-rail, one stage
per power-clock phase (output valid one phase after the inputs).
Area {area:.1f} um<sup>2</sup>; {len(cell.devices)} devices, {fingers}
transistors drawn; 3.3 V thick-oxide devices.</p>
<div class="row"><div><img src="{n}.png" width="420"></div><div>
<table><tr><th>pin</th><th>dir</th><th>capacitance (typ)</th></tr>
{''.join(rows)}</table>
<table><tr>{''.join(f'<th>{i}</th>' for i in ins)}<th>Y</th><th>Y_N</th></tr>
{''.join(truth)}</table></div></div>
<h2>Performance at 10 MHz (extracted netlist, fan-out 2)</h2>
<table><tr><th>corner</th><th>VPC to Y rising</th><th>VPC to Y_N rising</th>
<th>energy / cycle</th>
<th>peak VPC current</th><th>NED</th><th>NSD</th></tr>{perf}</table>
<div class="row"><img src="{n}_energy.png"><img src="{n}_current.png"></div>
</body></html>
"""


def main(argv=None) -> int:
    # every cell with logic (a row cell without devices has no datasheet)
    cells = (argv or sys.argv[1:]) or sorted(
        c for c in lib_boxes() if c.split("_")[2] not in functions.NO_LOGIC)
    OUT.mkdir(parents=True, exist_ok=True)
    energy, traces = sweep(cells, OUT / "run")
    from .liberty import areas
    ar = areas()
    for p in netlist_paths():
        if p.stem not in cells:
            continue
        cell = cdl.read(p)
        res = {}
        for corner in CORNERS:
            f = BUILD / "char" / f"{corner}_10MHz.json"
            if f.exists():
                res[corner] = json.loads(f.read_text()).get(cell.name, {})
        png(BUILD / "gds" / f"{cell.name}.gds", OUT / f"{cell.name}.png",
            cell.name, 800, 600)
        _plots(cell.name, energy[cell.name], traces.get(cell.name, {}), OUT)
        (OUT / f"{cell.name}.html").write_text(page(cell, res,
                                                   ar[cell.name]))
        print(f"wrote {OUT / (cell.name + '.html')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
