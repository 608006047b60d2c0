"""The block floorplan: rows of one phase each, end-caps, feedthrough
columns and the straps over them.

Rows alternate R0 / MX from the bottom of the core (OpenROAD's rows), so
neighbouring rows share their VSS or VNW rail.  Each phase gets the rows
its cells need at UTILISATION; the rows of the phases are interleaved
(0, 1, 2, 3, 0, ...), so that a stage and the next one sit in neighbouring
rows.  Every row starts and ends with an end-cap, and holds a feedthrough
cell in every feedthrough column: one column per FT_PITCH of row, at the
same x in all rows, with the Metal4 straps of the supplies and of every
phase's clocks over it (zadiab.arch.straps).
"""
from __future__ import annotations

import math
from dataclasses import dataclass

from ..arch import ENDCAP_SITES, SITE_W, arch, feedthrough_sites, straps
from ..rules import rules  # noqa: F401

#: Fraction of a row's free sites the logic may fill (the rest is fill).
UTILISATION = 0.5
#: Longest row between two feedthrough columns (um): keeps the rails' IR
#: drop small (docs/architecture.md).
FT_PITCH = 150.0
#: Die margin around the core (um): the straps reach the die edge through
#: it (their pins), the signal pins sit on it, and the rows' well and ring
#: overhangs stay inside the die.
MARGIN = 4.8


@dataclass
class Row:
    index: int
    phase: int
    y: float              # bottom of the row (core coordinates + margin)
    orient: str           # R0 or MX


@dataclass
class Plan:
    die: tuple            # (w, h) um
    core: tuple           # (x0, y0, x1, y1) um
    rows: list            # Row, bottom up
    columns: list         # x (um) of each feedthrough column's left edge
    phase_area: dict      # phase -> logic area (um2)

    @property
    def row_width(self) -> float:
        return self.core[2] - self.core[0]


def _free_sites(row_sites: int, columns: int) -> int:
    return row_sites - 2 * ENDCAP_SITES - columns * feedthrough_sites()


def plan(widths_by_phase: dict) -> Plan:
    """widths_by_phase: phase -> list of cell widths (um)."""
    a = arch()
    H = a.height
    sites = {k: sum(round(w / SITE_W) for w in ws)
             for k, ws in widths_by_phase.items()}
    widest = max(round(w / SITE_W) for ws in widths_by_phase.values()
                 for w in ws)
    best = None
    total = sum(sites.values())
    # row lengths from one that fits the widest cell to one row per phase
    for row_sites in range(widest + 2 * ENDCAP_SITES + feedthrough_sites(),
                           total * 3 + 200):
        cols = max(1, math.ceil(row_sites * SITE_W / FT_PITCH))
        free = _free_sites(row_sites, cols)
        # the feedthroughs cut a row into cols + 1 segments: the widest
        # cell must fit in one
        if free // (cols + 1) < widest:
            continue
        rows_k = {k: max(1, math.ceil(s / (free * UTILISATION)))
                  for k, s in sites.items()}
        # a phase whose cells cannot share rows as packed (a wide cell per
        # row) still fits: every row holds at least one widest cell
        n = sum(rows_k.values())
        w, h = row_sites * SITE_W, n * H
        score = (max(w, h), w * h)
        if best is None or score < best[0]:
            best = (score, row_sites, cols, rows_k)
        if w > 2 * h and best[1] != row_sites:
            break
    _, row_sites, cols, rows_k = best
    order = []
    left = dict(rows_k)
    while any(left.values()):
        for k in sorted(left):
            if left[k]:
                order.append(k)
                left[k] -= 1
    # OpenROAD puts the core on whole sites and rows from the die origin
    m = math.ceil(MARGIN / SITE_W) * SITE_W
    my = math.ceil(MARGIN / H) * H
    core_w = row_sites * SITE_W
    core_h = len(order) * H
    rows = [Row(i, k, round(my + i * H, 6), "R0" if i % 2 == 0 else "MX")
            for i, k in enumerate(order)]
    # feedthrough columns, evenly spread, on the site grid
    ft = feedthrough_sites()
    span = row_sites - 2 * ENDCAP_SITES
    columns = []
    for c in range(cols):
        centre = ENDCAP_SITES + span * (c + 0.5) / cols
        s0 = int(round(centre - ft / 2))
        columns.append(round(m + s0 * SITE_W, 6))
    die = (round(core_w + 2 * m, 6), round(core_h + 2 * my, 6))
    return Plan(die, (m, my, round(m + core_w, 6), round(my + core_h, 6)),
                rows, columns, {k: sum(ws) * H for k, ws in
                                widths_by_phase.items()})


def strap_rects(p: Plan, phases: list) -> list:
    """[(net name, phase or None, x0, x1)] of the Metal4 straps over every
    column; ``phases``: [{clock pin: net}] of the netlist.  Only the
    phases the block uses get straps."""
    out = []
    hw = rules().m4_w / 2
    for x in p.columns:
        for net, k, lo, hi in straps():
            if k is not None and k >= len(phases):
                continue
            name = net if k is None else phases[k][net]
            x0 = round(x + lo * SITE_W - hw, 6)
            x1 = round(x + hi * SITE_W + hw, 6)
            out.append((name, k, x0, x1))
    return out
