"""LEF views: the SITE of zadiab rows and one MACRO per cell."""
from __future__ import annotations

from .arch import SITE_NAME, arch
from .synth.route import R
from .synth.layout import CellGeometry

#: LEF USE of the rails.  Power clocks are power nets: VPC carries the
#: cells' charge and DISCHG, EVAL and CX are swung by the same clock
#: generator; all four are abutting rails that the block flow joins to its
#: straps as special nets, never routed as signals (a router analysing
#: access to rail-long signal pins spent a minute per design on them).
USE = {"VSS": "GROUND", "VNW": "POWER", "VPC": "POWER", "DISCHG": "POWER",
       "EVAL": "POWER", "CX": "POWER"}
DIRECTION = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
#: LEF CLASS of the row cells that are not logic (zadiab_row_<function>).
#: A feedthrough carries the rails to the straps and ties no well (every
#: cell closes its own rings): CORE FEEDTHRU, which OpenROAD's placers
#: treat as any core cell, unlike CORE SPACER (a filler that
#: remove_fillers deletes) or CORE WELLTAP (what tapcell steps down rows).
ROW_CLASS = {"fill": "CORE SPACER", "endcap": "ENDCAP PRE",
             "feedthrough": "CORE FEEDTHRU"}
#: Pins without antenna data, as in the kit's cells: the supplies are
#: special nets, tied to the substrate and the well in every cell, that no
#: antenna check evaluates.
SUPPLIES = ("VSS", "VNW")
#: The kit's antenna model: its tech LEF gives its ratios for OXIDE1 alone
#: (the LEF default) and its antenna DRC deck takes every gate alike, thick
#: oxide (ThickGateOx) included, so our thick-oxide gates are OXIDE1 too.
ANTENNA_MODEL = "OXIDE1"
#: kit layer -> the synthesiser's layer key
KEY = {"Metal1": "m1", "Metal2": "m2", "Metal3": "m3", "Via1": "v1",
       "Via2": "v2"}


def _f(v: float) -> str:
    s = f"{v:.3f}".rstrip("0").rstrip(".")
    return "0" if s == "-0" else s


def _area(v: float) -> str:
    """An area in um2, exact to the database unit (um2 to six places)."""
    return f"{v:.6f}".rstrip("0").rstrip(".")


def _rect(r) -> str:
    return f"RECT {_f(r.x0)} {_f(r.y0)} {_f(r.x1)} {_f(r.y1)} ;"


def _merged(rects, minus=()) -> list:
    """Rectangles (less the ``minus`` ones) as few disjoint rectangles
    covering their union (a router reads every one of them)."""
    import klayout.db as kdb
    dbu = 0.001

    def region(rs):
        reg = kdb.Region()
        for r in rs:
            reg.insert(kdb.Box(round(r.x0 / dbu), round(r.y0 / dbu),
                               round(r.x1 / dbu), round(r.y1 / dbu)))
        return reg
    reg = region(rects) - region(minus)
    out = []
    # Manhattan shapes cut into horizontal trapezoids are rectangles
    for p in reg.merged().decompose_trapezoids_to_region(
            kdb.Polygon.TD_htrapezoids).each():
        b = p.bbox()
        out.append(R(b.left * dbu, b.bottom * dbu, b.right * dbu,
                     b.top * dbu))
    return sorted(out)


def site() -> str:
    a = arch()
    return (f"SITE {SITE_NAME}\n  CLASS CORE ;\n  SYMMETRY Y ;\n"
            f"  SIZE {_f(a.site_w)} BY {_f(a.height)} ;\nEND {SITE_NAME}\n")


def pin_shapes(geo: CellGeometry) -> dict:
    """net -> [(layer, [Rect])].  A rail's pin is every shape of its net on
    each of its layers (rail, drops, a feedthrough's bars), merged, the
    rail itself first and whole.  A signal pin is its track segment (at
    least PIN_MIN_LEN long, kept free of our Metal3 so a router's Via2
    lands anywhere on it) with the net's Metal2 that a via pad on the
    segment could come within a space of (twice that reach: so that what
    stays an obstruction, cut pieces included, is out of reach too); the
    rest of the net's Metal2 is an obstruction: a router that weighs access
    points on every stub and landing of every pin spends minutes on one
    cell's pin patterns."""
    from .rules import rules
    r = rules()
    near = 2 * (r.m2_s + r.m2_via2_end) + r.grid
    out = {}
    for net, (layer, main) in geo.pins.items():
        own = [q for n, q in geo.routed.shapes[KEY[layer]] if n == net]
        if net not in USE:
            own = [q for q in own if q.gap(main) <= near]
        out[net] = [(layer, [main] + _merged(own, [main]))]
        for extra in geo.pin_layers.get(net, ()):
            own = [q for n, q in geo.routed.shapes[KEY[extra]] if n == net]
            out[net].append((extra, _merged(own)))
    return out


def obstructions(geo: CellGeometry) -> dict:
    """layer -> [Rect]: every routing or cut shape that is not part of a
    pin (the rest of each pin's net included: its metal on other layers),
    merged into disjoint rectangles."""
    pinned = {(n, lay) for n, (lay, _) in geo.pins.items() if n in USE}
    pinned |= {(n, lay) for n, lays in geo.pin_layers.items() for lay in lays}
    pin_rects = {}
    for n, layers in pin_shapes(geo).items():
        for lay, rects in layers:
            pin_rects.setdefault(lay, []).extend(rects)
    out = {}
    for layer in ("Metal1", "Metal2", "Metal3", "Via1", "Via2"):
        rects = [q for n, q in geo.routed.shapes[KEY[layer]]
                 if (n, layer) not in pinned]
        merged = _merged(rects, pin_rects.get(layer, ()))
        if merged:
            out[layer] = merged
    return out


def cell_class(name: str) -> str:
    parts = name.split("_")
    if parts[1] == "row" and parts[2] in ROW_CLASS:
        return ROW_CLASS[parts[2]]
    return "CORE"


def antenna_lines(net: str, layers: list, areas: dict) -> list:
    """A pin's antenna data, in the kit's form: ANTENNADIFFAREA where its
    net reaches source/drain diffusion, ANTENNAMODEL OXIDE1 and
    ANTENNAGATEAREA where it reaches gates, each given on every layer of
    the pin's ports (the layer a router's wire meets the pin on: the kit's
    Metal1 cells give Metal1, its Metal2-pinned macros Metal2, a pin on
    both both).  None on a supply."""
    if net in SUPPLIES:
        return []
    gate, diff = areas.get(net, (0.0, 0.0))
    out = [f"    ANTENNADIFFAREA {_area(diff)} LAYER {lay} ;"
           for lay in layers if diff > 0]
    if gate > 0:
        out.append(f"    ANTENNAMODEL {ANTENNA_MODEL} ;")
        out += [f"      ANTENNAGATEAREA {_area(gate)} LAYER {lay} ;"
                for lay in layers]
    return out


def macro(geo: CellGeometry, pininfo: dict, areas: dict | None = None) -> str:
    """One MACRO that tells the truth: each pin is every shape of its net on
    its layer, every other shape of the cell on a routing or cut layer is an
    obstruction, and nothing else is blocked; each pin's antenna data are
    its net's areas in ``areas`` (net -> (gate, diffusion) um2,
    zadiab.antenna), read from the cell's layout when not given."""
    if areas is None:
        from .antenna import from_geometry
        areas = from_geometry(geo)
    out = [f"MACRO {geo.name}",
           f"  CLASS {cell_class(geo.name)} ;",
           "  ORIGIN 0 0 ;",
           f"  FOREIGN {geo.name} 0 0 ;",
           f"  SIZE {_f(geo.width)} BY {_f(geo.height)} ;",
           "  SYMMETRY X Y ;",
           f"  SITE {SITE_NAME} ;"]
    for net, layers in sorted(pin_shapes(geo).items()):
        use = USE.get(net, "SIGNAL")
        out += [f"  PIN {net}",
                f"    DIRECTION {DIRECTION[pininfo.get(net, 'B')]} ;",
                f"    USE {use} ;"]
        if net in USE:          # rails: they abut the neighbours' rails
            out.append("    SHAPE ABUTMENT ;")
        out += antenna_lines(net, [lay for lay, _ in layers], areas)
        out.append("    PORT")
        for layer, rects in layers:
            out.append(f"      LAYER {layer} ;")
            out += [f"        {_rect(q)}" for q in rects]
        out += ["    END", f"  END {net}"]
    out.append("  OBS")
    for layer, rects in obstructions(geo).items():
        out.append(f"    LAYER {layer} ;")
        out += [f"      {_rect(q)}" for q in rects]
    out += ["  END", f"END {geo.name}"]
    return "\n".join(out) + "\n"


def library(geos: list, pininfos: dict, areas: dict | None = None) -> str:
    """The library LEF; ``areas``: cell -> its macro()'s areas (each read
    from the cell's layout when not given)."""
    head = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;',
            "UNITS", "  DATABASE MICRONS 1000 ;", "END UNITS", ""]
    areas = areas or {}
    body = [site()] + [macro(g, pininfos[g.name], areas.get(g.name))
                       for g in geos]
    return "\n".join(head) + "\n" + "\n".join(body) + "END LIBRARY\n"


def parse(text: str) -> dict:
    """A small LEF reader for our own views: SITEs and MACROs with their
    SIZE, SITE, pin rectangles, pin directions and antenna data.  {'sites':
    {name: (w, h)}, 'macros': {name: {'size': (w, h), 'site': s, 'class': c,
    'pins': {pin: [(layer, rect)]}, 'dirs': {pin: INPUT | OUTPUT | INOUT},
    'antenna': {pin: {'diff': {layer: um2}, 'gate': {model: {layer:
    um2}}}}, 'obs': [(layer, rect)]}}}  A gate area before any ANTENNAMODEL
    is under the model None."""
    from .synth.route import R
    out = {"sites": {}, "macros": {}}
    site = macro = pin = layer = model = None
    in_obs = False
    for raw in text.splitlines():
        tok = raw.replace(";", " ").split()
        if not tok:
            continue
        k = tok[0]
        if k == "SITE" and macro is None:
            site = tok[1]
        elif k == "SITE" and macro is not None:
            macro["site"] = tok[1]
        elif k == "SIZE" and site and macro is None:
            out["sites"][site] = (float(tok[1]), float(tok[3]))
        elif k == "END" and len(tok) > 1 and tok[1] == site:
            site = None
        elif k == "MACRO":
            macro = {"size": None, "site": None, "pins": {}, "dirs": {},
                     "antenna": {}, "obs": [], "class": None}
            out["macros"][tok[1]] = macro
        elif macro is not None and k == "CLASS":
            macro["class"] = " ".join(tok[1:])
        elif macro is not None and k == "SIZE":
            macro["size"] = (float(tok[1]), float(tok[3]))
        elif macro is not None and k == "PIN":
            pin, model = tok[1], None
            macro["pins"][pin] = []
        elif macro is not None and pin and k == "DIRECTION":
            macro["dirs"][pin] = tok[1]
        elif macro is not None and pin and k == "ANTENNAMODEL":
            model = tok[1]
        elif macro is not None and pin and k in ("ANTENNAGATEAREA",
                                                 "ANTENNADIFFAREA"):
            ant = macro["antenna"].setdefault(pin, {"diff": {}, "gate": {}})
            lay = tok[3] if len(tok) > 3 and tok[2] == "LAYER" else None
            if k == "ANTENNADIFFAREA":
                ant["diff"][lay] = float(tok[1])
            else:
                ant["gate"].setdefault(model, {})[lay] = float(tok[1])
        elif macro is not None and k == "OBS":
            in_obs = True
        elif macro is not None and k == "LAYER":
            layer = tok[1]
        elif macro is not None and k == "RECT" and pin and not in_obs:
            x0, y0, x1, y1 = map(float, tok[1:5])
            macro["pins"][pin].append((layer, R(x0, y0, x1, y1)))
        elif macro is not None and k == "RECT" and in_obs:
            x0, y0, x1, y1 = map(float, tok[1:5])
            macro["obs"].append((layer, R(x0, y0, x1, y1)))
        elif k == "END" and len(tok) > 1:
            if pin and tok[1] == pin:
                pin = None
            if macro is not None and tok[1] in out["macros"]:
                macro, in_obs = None, False
        elif k == "END" and in_obs:
            in_obs = False
    return out


def check(text: str) -> list:
    """Our LEF rules: the SITE as the architecture fixes it; every MACRO on
    it, a whole number of sites wide; VSS on the bottom rail and VNW on the
    top one (Metal1); VPC, DISCHG, EVAL and CX each a Metal2 rail from edge
    to edge on its own tracks, with SHAPE ABUTMENT; no other pin on a rail.
    Returns [(macro, message)]."""
    from .arch import CLOCK_NETS
    a = arch()
    lib = parse(text)
    bad = []
    if lib["sites"].get(SITE_NAME) != (a.site_w, a.height):
        bad.append(("SITE", f"{SITE_NAME} missing or not {a.site_w} x "
                    f"{a.height}"))
    rails = {"VSS": (-a.rail_w / 2, a.rail_w / 2),
             "VNW": (a.height - a.rail_w / 2, a.height + a.rail_w / 2)}
    for name, m in sorted(lib["macros"].items()):
        w, h = m["size"] or (0, 0)
        if m["site"] != SITE_NAME or abs(h - a.height) > 1e-6 or \
                abs(w / a.site_w - round(w / a.site_w)) > 1e-6:
            bad.append((name, f"not on the {SITE_NAME} site grid"))
        for rail, (y0, y1) in rails.items():
            shapes = m["pins"].get(rail, [])
            if not any(lay == "Metal1" and abs(r.y0 - y0) < 1e-6 and
                       abs(r.y1 - y1) < 1e-6 for lay, r in shapes):
                bad.append((name, f"{rail} is not on its rail"))
        for pin, shapes in m["pins"].items():
            if pin in rails:
                continue
            for lay, r in shapes:
                for rail, (y0, y1) in rails.items():
                    if r.y0 < y1 and r.y1 > y0:
                        bad.append((name, f"pin {pin} lies on the {rail} "
                                    "rail"))
        for clk in CLOCK_NETS:
            y0, y1 = a.clock_rail(clk)
            if clk not in m["pins"]:
                bad.append((name, f"no {clk} rail"))
                continue
            if not any(lay == "Metal2" and abs(r.y0 - y0) < 1e-6 and
                       abs(r.y1 - y1) < 1e-6 and r.x0 < 1e-6 and
                       r.x1 > w - 1e-6 for lay, r in m["pins"][clk]):
                bad.append((name, f"{clk} is not a Metal2 rail on its "
                            "tracks from edge to edge"))
    return bad


def against_gds(lef_text: str, gds, cell: str) -> list:
    """Where a MACRO does not tell the truth about its cell's GDS, per
    routing layer: [(layer, what, um2)] for Metal1..Metal3 shapes of the
    cell outside the macro's pins and obstructions, and pin or obstruction
    area where the cell has no metal."""
    import klayout.db as kdb
    from .synth.layout import layer_map
    m = parse(lef_text)["macros"].get(cell)
    if m is None:
        return [("MACRO", f"{cell} missing", 0.0)]
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    lm = layer_map()
    dbu = ly.dbu
    out = []
    for layer in ("Metal1", "Metal2", "Metal3"):
        gds_reg = kdb.Region(top.begin_shapes_rec(
            ly.layer(*lm[layer]))).merged()
        lef_reg = kdb.Region()
        shapes = [r for lay, r in m["obs"] if lay == layer]
        shapes += [r for pins in m["pins"].values() for lay, r in pins
                   if lay == layer]
        for r in shapes:
            lef_reg.insert(kdb.Box(round(r.x0 / dbu), round(r.y0 / dbu),
                                   round(r.x1 / dbu), round(r.y1 / dbu)))
        lef_reg.merge()
        for what, reg in (("metal outside the LEF", gds_reg - lef_reg),
                          ("LEF shape without metal", lef_reg - gds_reg)):
            if not reg.is_empty():
                out.append((layer, what, round(reg.area() * dbu * dbu, 4)))
    # every pin lies on its own net: one of its shapes holds the net's label
    texts = {}
    for layer in ("Metal1", "Metal2", "Metal3"):
        it = top.begin_shapes_rec(ly.layer(*lm[layer + ".text"]))
        while not it.at_end():
            sh = it.shape()
            if sh.is_text():
                p = it.trans() * sh.text.trans.disp
                texts.setdefault(layer, []).append(
                    (sh.text.string, p.x * dbu, p.y * dbu))
            it.next()
    for pin, shapes in m["pins"].items():
        if not any(t == pin and r.x0 - 1e-6 <= x <= r.x1 + 1e-6 and
                   r.y0 - 1e-6 <= y <= r.y1 + 1e-6
                   for lay, r in shapes for t, x, y in texts.get(lay, [])):
            out.append((f"PIN {pin}", "not on its net's label", 0.0))
    return out


def antenna_against(m: dict, areas: dict) -> list:
    """Where a parsed MACRO's antenna data (parse()) do not tell the truth
    about its cell's areas (net -> (gate, diffusion) um2, zadiab.antenna):
    every pin but a supply whose net reaches gates has ANTENNAMODEL OXIDE1
    and ANTENNAGATEAREA, and one whose net reaches diffusion
    ANTENNADIFFAREA, on each layer of its ports and on no other, each equal
    to the layout's area to the grid (antenna.tolerance); a pin whose net
    reaches neither, and a supply, has none.  [(pin, message)]."""
    from .antenna import tolerance
    tol = tolerance()
    out = []
    for pin, shapes in sorted(m["pins"].items()):
        ant = m["antenna"].get(pin, {"diff": {}, "gate": {}})
        if pin in SUPPLIES:
            if ant["diff"] or ant["gate"]:
                out.append((pin, "antenna data on a supply"))
            continue
        layers = sorted({lay for lay, _ in shapes})
        gate, diff = areas.get(pin, (0.0, 0.0))
        for model in sorted(set(ant["gate"]) - {ANTENNA_MODEL}, key=str):
            out.append((pin, f"ANTENNAGATEAREA under ANTENNAMODEL {model}, "
                        f"not {ANTENNA_MODEL}"))
        for stmt, have, want in (
                ("ANTENNAGATEAREA", ant["gate"].get(ANTENNA_MODEL, {}), gate),
                ("ANTENNADIFFAREA", ant["diff"], diff)):
            expect = {lay: want for lay in layers} if want > 0 else {}
            for lay in sorted(set(have) | set(expect), key=str):
                if lay not in have:
                    out.append((pin, f"no {stmt} LAYER {lay}: the layout "
                                f"has {_area(want)} um2"))
                elif lay not in expect:
                    out.append((pin, f"{stmt} {_area(have[lay])} LAYER {lay}"
                                + (f": the pin is not on {lay}" if want > 0
                                   else ": the layout has none")))
                elif abs(have[lay] - want) >= tol:
                    out.append((pin, f"{stmt} {_area(have[lay])} LAYER {lay}"
                                f": the layout has {_area(want)} um2"))
    return out


def antenna_against_gds(lef_text: str, gds, cell: str) -> list:
    """antenna_against() of a cell's MACRO and the areas of its GDS."""
    from .antenna import from_gds
    m = parse(lef_text)["macros"].get(cell)
    if m is None:
        return [("MACRO", f"{cell} missing")]
    return antenna_against(m, from_gds(gds, cell))
