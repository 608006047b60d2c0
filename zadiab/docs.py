"""Generated parts of the documentation: the architecture table and picture.

``python -m zadiab.docs`` rewrites the block between the GENERATED markers
in docs/architecture.md and docs/architecture.svg (a cell drawn to scale with
the row's levels marked).  tests/test_docs.py checks both are up to date.
"""
from __future__ import annotations

import sys
from pathlib import Path

from .arch import (CLOCK_RAILS, ROW_TRACKS, SITE_NAME, STRAP_TRACKS, TRACK,
                   arch, describe, feedthrough_sites)

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "docs" / "architecture.md"
SVG = ROOT / "docs" / "architecture.svg"
BEGIN, END = "<!-- GENERATED: zadiab.docs -->", "<!-- END GENERATED -->"
RAILS_BEGIN = "<!-- GENERATED: zadiab.docs rails -->"
SECURITY = ROOT / "reports" / "security.md"
LEF = ROOT / "views" / "zadiab.lef"
#: The row the rail budget is stated for: the longest stretch of row one
#: feedthrough column feeds from each side (zadiab.block.floorplan's
#: FT_PITCH), packed with the cell that draws the most VPC current per um.
BUDGET_FREQ = 10e6
PICTURE_CELL = "zadiab_cssal_invbuf_x1"

WHAT = {
    "site_name": "SITE of zadiab rows",
    "site_w": "site width = Metal2 track pitch",
    "height": "row height",
    "row_tracks": "row height in Metal2 tracks",
    "track": "Metal2 track pitch (horizontal in the cell)",
    "ring_w": "tap-ring Activ width (Cont + 2 x Cnt.c)",
    "rail_w": "VSS / VNW rail width (Metal1, centred on the row edge)",
    "ring_gate": "ring inner edge to nearest gate (min, derived from pSD.j1, "
                 "pSD.i1, pSD.d/d1, Act.b)",
    "wn_max": "largest NMOS finger",
    "wp_max": "largest PMOS finger",
    "n_act_lo": "NMOS Activ bottom (ring_w/2 + ring_gate)",
    "n_act_hi": "top of the widest NMOS finger",
    "n_pad_cont_lo": "NMOS gate-contact row (Cnt.e above the strip)",
    "n_poly_hi": "top of NMOS gates",
    "ptap_top_lo": "top ptap ring segment, lower edge",
    "pwell_gap": "free PWell between ptap ring and NWell (>= NW.f1)",
    "nw_lo": "NWell lower edge",
    "ntap_bot_lo": "bottom ntap ring segment, lower edge (NWell + NW.e1)",
    "p_poly_lo": "bottom of PMOS gates",
    "p_pad_cont_lo": "PMOS gate-contact row",
    "p_act_lo": "bottom of the widest PMOS finger",
    "p_act_hi": "PMOS Activ top (height - ring_w/2 - ring_gate)",
    "nw_overhang": "NWell beyond the ntap ring centre (cell edges, top)",
    "tgo_overhang": "ThickGateOx beyond the outer ring edge (TGO.a)",
    "stub_split": "NMOS Metal1 stubs reach tracks up to this one, PMOS stubs "
                  "the tracks above",
    "tap_pad": "Metal1 pad on a bare ring corner (M1.d area)",
    "seg_pad": "Metal1 pad (w, h) along a bare ring segment: as wide as a "
               "stub (V1.a + 2 x V1.c), M1.d area, set between terminal "
               "columns",
    "tap_reach": "largest ring distance to a ring contact (LU.d - margin)",
    "edge_m1": "Metal1 keep-out from a cell's side (M1.b / 2)",
    "edge_m2": "Metal2 keep-out from a cell's side (M2.b / 2)",
    "sd_end": "contacted end diffusion (Cnt.f + Cnt.a + Cnt.c)",
    "sd_contacted": "gate-to-gate over a contacted diffusion",
    "sd_plain": "gate-to-gate over an uncontacted diffusion (Gat.b1)",
    "clock_rails": "Metal2 tracks (lowest, highest) of each power-clock "
                   "rail; a rail spans them as one wire, edge to edge",
    "feed_tracks": "tracks of a feedthrough's VSS and VNW bars: the free "
                   "track nearest each rail, so no via or Metal3 of it "
                   "lies on the row edge",
    "pin_min_len": "shortest signal pin on its Metal2 track",
}


def table() -> str:
    d = describe()
    rows = ["| name | value | what |", "| --- | --- | --- |"]
    for k in WHAT:
        v = d[k]
        if isinstance(v, float):
            v = f"{v:.3f} um"
        elif k == "feed_tracks":
            v = ", ".join(f"{n} {t} (y = {t * TRACK:.2f} um)"
                          for n, t in v.items())
        elif isinstance(v, dict):
            a = arch()
            parts = []
            for n, (lo, hi) in sorted(v.items(), key=lambda t: t[1]):
                y0, y1 = a.clock_rail(n)
                tr = f"{lo}" if lo == hi else f"{lo}-{hi}"
                parts.append(f"{n} {tr} (y = {y0:.2f}..{y1:.2f} um)")
            v = ", ".join(parts)
        rows.append(f"| `{k}` | {v} | {WHAT[k]} |")
    missing = set(d) - set(WHAT)
    if missing:
        raise SystemExit(f"zadiab.docs: undocumented arch values {missing}")
    return "\n".join(rows)


COLOURS = [("NWell", "#2e8b57", 0.12), ("ThickGateOx", "#cccc66", 0.0),
           ("pSD", "#d2a000", 0.15), ("Activ", "#2ca02c", 0.45),
           ("GatPoly", "#d62728", 0.6), ("Metal1", "#1f77b4", 0.45),
           ("Metal2", "#9467bd", 0.35), ("Metal3", "#e377c2", 0.5),
           ("Cont", "#111111", 0.9), ("Via1", "#444444", 0.9)]


def svg(geo) -> str:
    a = arch()
    s = 60.0                       # px per um
    pad_l, pad_r = 40.0, 330.0
    x0, y0 = -1.0, -0.8
    W = (geo.width + 2) * s + pad_l + pad_r
    H = (geo.height + 1.6) * s
    X = lambda x: pad_l + (x - x0) * s  # noqa: E731
    Y = lambda y: H - (y - y0) * s      # noqa: E731
    out = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{W:.0f}" '
           f'height="{H:.0f}" font-family="sans-serif" font-size="13">',
           f'<rect width="{W:.0f}" height="{H:.0f}" fill="white"/>']
    for layer, col, op in COLOURS:
        for r in sorted(geo.shapes.get(layer, [])):
            fill = f'fill="{col}" fill-opacity="{op}"' if op else 'fill="none"'
            out.append(f'<rect x="{X(r.x0):.1f}" y="{Y(r.y1):.1f}" '
                       f'width="{(r.x1 - r.x0) * s:.1f}" '
                       f'height="{(r.y1 - r.y0) * s:.1f}" {fill} '
                       f'stroke="{col}" stroke-width="0.6"/>')
    out.append(f'<rect x="{X(0):.1f}" y="{Y(geo.height):.1f}" '
               f'width="{geo.width * s:.1f}" height="{geo.height * s:.1f}" '
               'fill="none" stroke="black" stroke-dasharray="6,4"/>')
    marks = [(0.0, "0: VSS rail / contacted ptap segment"),
             (a.n_act_lo, "NMOS Activ (ring_gate from ring)"),
             (a.ptap_top_lo, "top ptap segment (bare)"),
             (a.nw_lo, "NWell edge"),
             (a.ntap_bot_lo, "bottom ntap segment (bare)"),
             (a.p_act_hi, "PMOS Activ top"),
             (a.height, f"{a.height:.2f}: VNW rail / contacted ntap")]
    marks += [((lo + hi) / 2 * TRACK, f"rail {n} (track{'s' if lo != hi else ''}"
               f" {lo}{'-' + str(hi) if lo != hi else ''})")
              for n, (lo, hi) in CLOCK_RAILS.items()]
    for y, text in sorted(marks):
        out.append(f'<line x1="{X(-0.8):.1f}" x2="{X(geo.width + 0.9):.1f}" '
                   f'y1="{Y(y):.1f}" y2="{Y(y):.1f}" stroke="#555" '
                   'stroke-dasharray="2,3"/>')
        out.append(f'<text x="{X(geo.width + 1.0):.1f}" y="{Y(y) + 4:.1f}">'
                   f'{y:.2f} um  {text}</text>')
    out.append(f'<text x="{pad_l:.0f}" y="16">{geo.name}: '
               f'{geo.width:.2f} x {geo.height:.2f} um, SITE {SITE_NAME} '
               f'{a.site_w} x {a.height} um ({ROW_TRACKS} tracks)</text>')
    out.append("</svg>")
    return "\n".join(out) + "\n"


def _sheet_r(layer: str) -> float:
    """Ohm per square of a metal, from the kit's technology LEF."""
    import re
    from .rows import TECH_LEF
    text = TECH_LEF.read_text()
    block = text.split(f"LAYER {layer}\n", 1)[1].split(f"END {layer}", 1)[0]
    return float(re.search(r"RESISTANCE RPERSQ ([\d.]+)", block).group(1))


def _via_r(layer: str) -> float:
    """Ohm per cut of a via layer, from the kit's technology LEF."""
    import re
    from .rows import TECH_LEF
    text = TECH_LEF.read_text()
    block = text.split(f"LAYER {layer}\n", 1)[1].split(f"END {layer}", 1)[0]
    return float(re.findall(r"^\s*RESISTANCE ([\d.]+)", block, re.M)[-1])


def _security_columns() -> dict:
    """cell -> (mean E per cycle fJ, peak VPC current uA), typical 10 MHz,
    from the committed reports/security.md."""
    out = {}
    for line in SECURITY.read_text().splitlines():
        t = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(t) > 6 and t[0].startswith("`zadiab_"):
            out.setdefault(t[0].strip("`"), (float(t[1]), float(t[5])))
    return out


def rail_budget() -> dict:
    """IR drop and energy lost in the VPC rail of the budget row."""
    from .block.floorplan import FT_PITCH
    from .block.pnr import via_boxes
    from .lef import parse
    from .rules import rules
    a, r = arch(), rules()
    widths = {n: m["size"][0] for n, m in parse(LEF.read_text())[
        "macros"].items()}
    figures = _security_columns()
    cell = max((c for c in figures if c in widths),
               key=lambda c: figures[c][1] / widths[c])
    e_cell, i_peak = figures[cell]
    y0, y1 = a.clock_rail("VPC")
    w = y1 - y0
    rs = _sheet_r("Metal2")
    r_per_um = rs / w
    span = FT_PITCH                      # between two feedthrough columns
    n = span / widths[cell]
    i_tot = n * i_peak * 1e-6            # every cell of a row peaks together
    r_span = r_per_um * span
    # a load spread evenly along a rail fed at both ends: the drop in the
    # middle is I R / 8, the power lost I^2 R / 12
    drop_rail = i_tot * r_span / 8
    # the feed: half the span's current through each feedthrough's vias
    strap_w = STRAP_TRACKS["VPC"] * TRACK - TRACK + r.m4_w
    cuts3 = len(via_boxes(strap_w, w)["Via3"])
    ft_w = feedthrough_sites() * TRACK   # the bar's Via2s, its length
    cuts2 = max(1, int((ft_w - 2 * r.m2_via2_end + r.via2_s) //
                       (r.via2_w + r.via2_s))) * max(1, int(
                           (w - 2 * r.m2_via2_enc + r.via2_s) //
                           (r.via2_w + r.via2_s)))
    r_via = _via_r("Via3") / cuts3 + _via_r("Via2") / cuts2
    drop_via = i_tot / 2 * r_via
    # energy: the peak current flowing through the evaluate and recovery
    # quarters (half the period) bounds the real, ramped one
    T = 1 / BUDGET_FREQ
    e_rail = (i_tot ** 2 * r_span / 12 + 2 * (i_tot / 2) ** 2 * r_via) * T / 2
    return {"cell": cell, "width": widths[cell], "n": n, "i_peak_ua": i_peak,
            "e_cell_fj": e_cell, "w": w, "rs": rs, "span": span,
            "i_tot_ma": i_tot * 1e3, "r_span": r_span, "r_via": r_via,
            "drop_mv": (drop_rail + drop_via) * 1e3,
            "drop_rail_mv": drop_rail * 1e3, "drop_via_mv": drop_via * 1e3,
            "e_rail_fj": e_rail * 1e15, "e_cells_fj": n * e_cell,
            "share": e_rail * 1e15 / (n * e_cell)}


def rails_md() -> str:
    from .char.bench import CORNERS
    from .shortfalls import RAIL_DROP_MAX
    b = rail_budget()
    vdd = CORNERS["typ"].vdd
    return (
        f"| figure | value |\n| --- | --- |\n"
        f"| budget row | {b['span']:.0f} um of row between two feedthrough "
        f"columns, packed with `{b['cell']}` ({b['width']:.2f} um, the most "
        f"VPC current per um): {b['n']:.1f} cells |\n"
        f"| VPC rail | Metal2, {b['w']:.2f} um wide, {b['rs']} ohm/sq (kit "
        f"LEF): {b['r_span']:.1f} ohm over the row |\n"
        f"| peak VPC current | {b['i_peak_ua']} uA a cell (typical, "
        f"10 MHz, reports/security.md), {b['i_tot_ma']:.3f} mA for the row, "
        "all cells peaking together (one phase) |\n"
        f"| feed | both ends, each through {b['r_via']:.2f} ohm of Via2 and "
        "Via3 cuts in the feedthrough |\n"
        f"| IR drop (worst, mid-row) | {b['drop_mv']:.2f} mV "
        f"({b['drop_rail_mv']:.2f} rail + {b['drop_via_mv']:.2f} vias) of "
        f"{vdd:g} V; the limit {RAIL_DROP_MAX * 100:g} %, "
        f"{RAIL_DROP_MAX * vdd * 1e3:.0f} mV (docs/specification.md) |\n"
        f"| energy lost in rail and vias | at most {b['e_rail_fj']:.2f} fJ a "
        f"cycle at 10 MHz, {100 * b['share']:.2f} % of the row's cells' "
        f"{b['e_cells_fj']:.0f} fJ |\n")


def render():
    """(architecture.md text, architecture.svg text) as they should be."""
    from . import cdl, template
    from .library import NETLISTS
    from .synth import synthesize
    text = DOC.read_text()
    i = text.index(BEGIN)
    j = text.index(END, i)
    md = text[:i] + BEGIN + "\n" + table() + "\n" + text[j:]
    i = md.index(RAILS_BEGIN)
    j = md.index(END, i)
    md = md[:i] + RAILS_BEGIN + "\n" + rails_md() + md[j:]
    path = next(NETLISTS.glob(f"*/{PICTURE_CELL}.cdl"))
    geo = synthesize(cdl.read(path), template.load())
    return md, svg(geo)


def main() -> int:
    md, pic = render()
    DOC.write_text(md)
    SVG.write_text(pic)
    print(f"wrote {DOC.relative_to(ROOT)} and {SVG.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
