"""The synthesiser: CDL + template + rules + architecture -> layout."""
from __future__ import annotations

import itertools
from pathlib import Path

from .. import cdl, template
from . import choices
from .layout import CellGeometry, LayoutError, build, build_row, to_klayout
from .place import PlaceError, fingers_of, junctions, placements
from .route import CellRouter, RouteError

from ..arch import CLOCK_NETS as CLOCK_PINS
from ..char.coupling import REQUIRED_STYLES


class SynthError(RuntimeError):
    pass


#: Placements tried with Y and Y_N routed as mirror images before any
#: other routing is accepted.
PAIRED_TRIES = 8
#: Placements tried with every net that has a twin routed as its mirror
#: image (level 3).  Where it succeeds at all it did within the first five
#: placements of every cell.
MIRROR_TRIES = 5
#: Search steps (states the router's A* expands) that levels 3 and 2 may
#: spend in all on one cell before it falls to level 1: a failed try at
#: these levels costs up to ORDER_TRIES routings of the whole cell.  MAJ3
#: reaches level 3 after 420 000 steps (21 s), every other cell within
#: 90 000 (AND2 x2 the most); ECRL, which cannot, runs out of placements
#: after 5 000.
MIRROR_STEPS = 500_000
#: Search steps that level 3 with crossing units may spend on a cell,
#: for each of the two kinds of twist, before it is tried without them:
#: their own budget, so that they take no steps from level 3.  The cells
#: that route with units do so within 6 000 (INV x1's narrow twist after
#: 5 700; XOR2 x1's wide one after 3 800); a cell that does not costs the
#: build at most twice this.
UNIT_STEPS = 6_000


def synthesize(cell: cdl.Cell, tpl: template.Template,
               tries: int = 24) -> CellGeometry:
    """Place and route one cell; the first placement that routes wins.
    Row cells without devices (fill, end-cap, feedthrough) are drawn to
    the width the architecture gives them."""
    if not cell.devices:
        from ..arch import ENDCAP_SITES, FILL_SITES, feedthrough_sites
        f = cell.function
        if f == "fill" and cell.drive in FILL_SITES:
            sites = cell.drive
        elif f == "endcap":
            sites = ENDCAP_SITES
        elif f == "feedthrough":
            sites = feedthrough_sites()
        else:
            raise SynthError(f"{cell.path}: {cell.name} has no devices and "
                             "is not a fill (x" + "/x".join(
                                 map(str, FILL_SITES)) + "), endcap or "
                             "feedthrough cell")
        try:
            return build_row(cell.name, sites, cell.ports,
                             feedthrough=f == "feedthrough")
        except LayoutError as e:
            raise SynthError(f"{cell.path}: {e}") from None
    sizes = cdl.sizes(cell, tpl)
    fingers = fingers_of(cell, sizes)
    opts = choices.for_cell(cell.name)   # templates/routing.toml
    # crossing units wherever twins must see the same capacitance (the
    # styles the twin-coupling check requires), unless the cell says not
    units = opts.pop("crossing_units", cell.style in REQUIRED_STYLES)
    clock = set(CLOCK_PINS)          # every cell carries every rail
    inputs = {p for p, d in cell.pininfo.items() if d == "I"} - clock
    last = None
    # the placements, cheapest first, and per placement what its routers
    # drew before reading a net order (CellRouter._fixed): the same for
    # every level that pairs the same nets, so drawn (or failed) once
    cands = placements(cell, fingers)
    tried, fixed = [], []
    budget = {"wide": UNIT_STEPS, "narrow": UNIT_STEPS, False: MIRROR_STEPS}
    spent = 0                # every try's steps, failed ones included
    # Every net with a twin as its mirror image, as far as it goes (level
    # 3: the couplings that tell the data apart come in equal pairs); else
    # Y and Y_N as mirror images (what the clocks see of one they see of
    # the other), with the clocks' branches symmetric too (level 2) or not
    # (level 1), in the cheapest placements; then any routing.  At levels
    # 3 and 2 each placement is tried with Y/Y_N drawn before the clocks'
    # branches and after them (either can wall in the other).
    # With crossing units, level 3 is tried with them first (every twin
    # mirrored, the crossings as units), within their own budget of steps.
    levels = [(3, False, MIRROR_TRIES), (2, False, PAIRED_TRIES),
              (1, False, PAIRED_TRIES), (0, False, tries)]
    if units:
        # the twist from the pads' column first, then from beside the axis
        levels[:0] = [(3, "wide", MIRROR_TRIES), (3, "narrow", MIRROR_TRIES)]
    for pair, units, n in levels:
        key = units             # whose steps: each kind of unit, or none
        for i, cf in itertools.product(range(n), (False, True) if pair > 1
                                       else (False,)):
            if pair > 1 and budget[key] <= 0:
                break
            if i == len(tried):
                nxt = next(cands, None)
                if nxt is None:
                    break
                tried.append(nxt)
                fixed.append({})
            if isinstance(fixed[i].get(CellRouter.fixed_key(pair, cf, units)),
                          str):
                continue         # fails here as it did at another level
            ns, ps = tried[i]
            try:
                geo = build(cell.name, ns, ps, cell.ports, clock,
                            pair_outputs=pair, inputs=inputs,
                            fixed_cache=fixed[i], clocks_first=cf,
                            step_limit=budget[key] if pair > 1 else None,
                            units=units, **opts)
            except RouteError as e:
                last = e
                spent += e.steps
                if pair > 1:
                    budget[key] -= e.steps
                continue
            geo.steps = spent + geo.routed.steps
            return geo
    raise SynthError(f"{cell.path}: no placement of {cell.name} routes "
                     f"({last})")


def drawn(geo: CellGeometry) -> dict:
    """Finger name -> (left, right) Junctions (net, area, perimeter) of
    every finger of a drawn cell, both strips: what the sized CDL
    (zadiab.cdl.sized_text) writes."""
    return {**junctions(geo.nstrip), **junctions(geo.pstrip)}


#: Space between cells in a library GDS with a top cell, so that the cells
#: are checked alone (their overhanging wells and rings do not meet).
LIB_GAP = 5.0


def write_gds(geos: list, path: Path, top: str | None = None) -> dict:
    """Write cells into one GDS, byte-identical for identical input.

    With ``top``, a top cell places every cell once, side by side, LIB_GAP
    apart; returns name -> bounding box (um) of each placement.
    """
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.dbu = 0.001
    cells = [to_klayout(g, ly) for g in geos]
    boxes = {}
    if top:
        t = ly.create_cell(top)
        x = 0.0
        for g, c in zip(geos, cells):
            t.insert(kdb.DCellInstArray(c.cell_index(), kdb.DTrans(x, 0)))
            bb = c.dbbox()
            boxes[g.name] = (x + bb.left, bb.bottom, x + bb.right, bb.top)
            x = round(x + g.width + LIB_GAP, 3)
    opt = kdb.SaveLayoutOptions()
    opt.format = "GDS2"
    opt.gds2_write_timestamps = False
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(path.suffix + ".tmp")
    ly.write(str(tmp), opt)
    tmp.replace(path)
    return boxes
