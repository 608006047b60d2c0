"""Draw a placed and routed cell with klayout.db in the kit's layers."""
from __future__ import annotations

import math
from dataclasses import dataclass, field

from ..arch import CLOCK_NETS, FEED_TRACKS, SITE_W, arch
from ..rules import rules, snap_up
from .place import Strip
from .route import CellRouter, R, Rect, Routed, Terminal


def layer_map() -> dict:
    """Kit layer name -> (gds layer, datatype), from the PDKMaster package."""
    from ..rules import kit_module
    kit = kit_module()
    lm = dict(kit.gds_layers)
    for k, v in kit.textgds_layers.items():
        lm[k.replace(".pin", ".text")] = v
    # the cell boundary on the layer the kit's own cells use for it
    # (sg13g2_stdcell: prBoundary.boundary, 189/4), not PDKMaster's 189/0
    lm["prBoundary"] = KIT_CELL_BOUNDARY
    return lm


#: GDS layer of a cell's boundary in the kit's standard cells.
KIT_CELL_BOUNDARY = (189, 4)


@dataclass
class CellGeometry:
    name: str
    width: float
    height: float
    shapes: dict          # layer name -> list of Rect
    labels: list          # (layer name, text, x, y)
    pins: dict            # net -> (layer name, Rect)
    nstrip: Strip
    pstrip: Strip
    routed: Routed
    #: net -> further layers that are part of its LEF pin (a feedthrough's
    #: Metal3 bars); the pin's main layer is always part of it
    pin_layers: dict = field(default_factory=dict)
    #: search steps the synthesis of the cell spent in all, the routings
    #: of its failed placements and levels included (zadiab.synth)
    steps: int = 0


class LayoutError(RuntimeError):
    pass


def _contacts_along(lo: float, w: float):
    """Centres (y) of the contacts in a diffusion of width w from lo."""
    r = rules()
    pitch = r.cont_w + r.cont_s
    n = int(math.floor((w - 2 * r.cont_act_enc + r.cont_s) / pitch + 1e-9))
    if n < 1:
        raise LayoutError(f"diffusion of width {w} um holds no contact")
    used = n * r.cont_w + (n - 1) * r.cont_s
    y0 = lo + (w - used) / 2
    y0 = round(math.floor(y0 / r.grid + 1e-9) * r.grid, 6)
    return [round(y0 + i * pitch + r.cont_w / 2, 6) for i in range(n)]


def cell_width(nstrip: Strip, pstrip: Strip) -> float:
    a = arch()
    half = 0.0
    for s in (nstrip, pstrip):
        if s.gates:
            L = s.gates[0].finger.l
            edge = max(abs(s.gates[0].xc), abs(s.gates[-1].xc)) + L / 2
            half = max(half, edge + a.ring_gate + a.ring_w / 2)
    n = math.ceil(round(2 * half / SITE_W, 6))
    return round(max(n, 2) * SITE_W, 6)


def _rails(W: float) -> list:
    a = arch()
    return [("VSS", R(0, -a.rail_w / 2, W, a.rail_w / 2)),
            ("VNW", R(0, a.height - a.rail_w / 2, W,
                      a.height + a.rail_w / 2))]


def _pad_xs(W: float, reach: float, cols: list) -> list:
    """x of the contacted pads along a bare ring segment, left of the axis
    (mirrored on the right): every point of the segment within reach of a
    pad or a corner, and each pad a Metal1 space clear of a stub on any of
    the terminal columns cols (a stub rising past the ring would otherwise
    be walled in).  Greedy, as far apart as reach allows; None when no
    clear place is in reach."""
    r, a = rules(), arch()
    # half a pad, the space, half a stub (a pad is as wide as a stub)
    c = a.seg_pad[0] + r.m1_s
    step = 5 * r.grid
    clear = [round(i * step, 6) for i in range(1, int(W / 2 / step))
             if all(abs(i * step - q) >= c - 1e-9 for q in cols)]
    out, last = [], 0.0
    while W - 2 * last > 2 * reach + 1e-9:
        nxt = [x for x in clear if last < x <= last + 2 * reach + 1e-9]
        if not nxt:
            return None
        last = nxt[-1]
        out.append(last)
    return out


def _frame(W: float, add, pstrip=None, ax=0.0, avoid=None) -> list:
    """What every cell has: the closed ptap and ntap rings (with their
    contacts), NWell, ThickGateOx and the prBoundary.  Returns the Metal1
    drops (net, Rect) of the ring contacts.  A cell narrower than a ring
    with a hole (Act.b, pSD.b between its side segments) gets solid tap
    columns instead."""
    a, r = arch(), rules()
    H = a.height
    hc = r.cont_w / 2
    drops = []
    rw = a.ring_w
    h = rw / 2
    solid = W - rw < max(r.act_s, r.psd_s + 2 * r.psd_enc_pact_pw) - 1e-9
    ptap = [R(-h, -h, W + h, h),                              # bottom (rail)
            R(-h, a.ptap_top_lo, W + h, a.ptap_top_lo + rw),  # top
            R(-h, -h, h, a.ptap_top_lo + rw),                 # left
            R(W - h, -h, W + h, a.ptap_top_lo + rw)]          # right
    ntap = [R(-h, a.ntap_bot_lo, W + h, a.ntap_bot_lo + rw),  # bottom
            R(-h, H - h, W + h, H + h),                       # top (rail)
            R(-h, a.ntap_bot_lo, h, H + h),                   # left
            R(W - h, a.ntap_bot_lo, W + h, H + h)]            # right
    if solid:
        ptap = [R(-h, -h, W + h, a.ptap_top_lo + rw)]
        ntap = [R(-h, a.ntap_bot_lo, W + h, H + h)]
    for q in ptap + ntap:
        add("Activ", q)
    e = r.psd_enc_pact_pw
    for q in ptap:
        add("pSD", R(q.x0 - e, q.y0 - e, q.x1 + e, q.y1 + e))
    # ring contacts only under the rails, one per site (same in every cell,
    # so abutted cells keep Cnt.b)
    for k in range(int(round(W / SITE_W))):
        x = (k + 0.5) * SITE_W
        for y in (0.0, H):
            add("Cont", R(x - hc, y - hc, x + hc, y + hc))
    # The bare ring segments need a contact within LU.d/LU.d1 of every
    # point: one contacted Metal1 pad at each corner, centred on the cell
    # edge so that neighbours share it, and more along the segment when the
    # cell is wider than two such reaches.
    for net, yc in (("VSS", a.ptap_top_lo + h), ("VNW", a.ntap_bot_lo + h)):
        n_extra = max(0, math.ceil(W / (2 * a.tap_reach)) - 1)
        xs = {0.0, W}
        placed = None
        for cols in (avoid or {}).get(net, ()):
            # every terminal column first; then only those whose stubs may
            # have to cross the ring
            placed = _pad_xs(W, a.tap_reach, cols)
            if placed is not None:
                break
        if placed is not None:
            xs |= {x for q in placed for x in (q, round(W - q, 6))}
        else:
            for i in range(n_extra):      # evenly, and mirror-symmetric
                x = round(W * (i + 1) / (n_extra + 1) / r.grid) * r.grid
                xs |= {round(x, 6), round(W - x, 6)}
        xs = sorted(xs)
        for x in xs:
            add("Cont", R(x - hc, yc - hc, x + hc, yc + hc))
            pw, ph = (a.tap_pad, rw) if x in (0.0, W) or placed is None \
                else a.seg_pad
            drops.append((net, R(x - pw / 2, yc - ph / 2, x + pw / 2,
                                 yc + ph / 2)))
    add("NWell", R(-a.nw_overhang, a.nw_lo, W + a.nw_overhang,
                   H + a.nw_overhang))
    t = h + a.tgo_overhang
    add("ThickGateOx", R(-t, -t, W + t, H + t))
    add("prBoundary", R(0, 0, W, H))
    return drops



def build(name: str, nstrip: Strip, pstrip: Strip, ports: list,
          clock_nets: set, pair_outputs: int = 1,
          inputs: set = frozenset(), fixed_cache: dict = None,
          clocks_first: bool = False, step_limit: int = None,
          quiet_crossings: bool = False,
          units=False) -> CellGeometry:
    a, r = arch(), rules()
    W, H = cell_width(nstrip, pstrip), a.height
    ax = W / 2
    shapes = {k: [] for k in ("Activ", "GatPoly", "Cont", "pSD", "NWell",
                              "ThickGateOx", "Metal1", "Metal2", "Metal3",
                              "Via1", "Via2", "prBoundary")}
    add = lambda layer, rect: shapes[layer].append(rect)  # noqa: E731
    hc = r.cont_w / 2
    terms, drops = [], []
    rw = a.ring_w

    # ---------------------------------------------------------- devices
    for s, is_n in ((nstrip, True), (pstrip, False)):
        for x0, x1, w in s.actives:
            if is_n:
                add("Activ", R(ax + x0, a.n_act_lo, ax + x1, a.n_act_lo + w))
            else:
                add("Activ", R(ax + x0, a.p_act_hi - w, ax + x1, a.p_act_hi))
        for g in s.gates:
            L = g.finger.l
            x = round(ax + g.xc, 6)
            if is_n:
                add("GatPoly", R(x - L / 2, a.n_act_lo - r.poly_endcap,
                                 x + L / 2, a.n_poly_hi))
                cy = a.n_pad_cont_lo + hc
            else:
                add("GatPoly", R(x - L / 2, a.p_poly_lo, x + L / 2,
                                 a.p_act_hi + r.poly_endcap))
                cy = a.p_pad_cont_lo + hc
            add("Cont", R(x - hc, cy - hc, x + hc, cy + hc))
            tie = None
            if is_n and g.finger.g == "VSS":
                # a dummy's gate (zadiab.balance): a Metal1 stub straight up
                # over a contact on the ptap ring above it, drawn by the
                # router as long as its mirror partner's stub
                yr = a.ptap_top_lo + rw / 2
                tie = round(yr + hc + r.m1_cont_end, 6)
                add("Cont", R(x - hc, yr - hc, x + hc, yr + hc))
            elif g.finger.g in ("VSS", "VNW"):
                raise LayoutError(f"{name}: {g.finger.g} on a "
                                  f"{'N' if is_n else 'P'}MOS gate")
            terms.append(Terminal(g.finger.g, x, cy - hc - r.m1_cont_end,
                                  cy + hc + r.m1_cont_end, "gate",
                                  "n" if is_n else "p", tie=tie))
        for d in s.diffs:
            if not d.contacted:
                continue
            # the contact keeps Cnt.f from its gate(s): centred between two
            # gates, against the gate in an end diffusion
            gl = any(abs(g.xc + g.finger.l / 2 - d.x0) < 1e-6 for g in s.gates)
            gr = any(abs(g.xc - g.finger.l / 2 - d.x1) < 1e-6 for g in s.gates)
            if gl and not gr:
                xc = d.x0 + r.cont_gate_s + hc
            elif gr and not gl:
                xc = d.x1 - r.cont_gate_s - hc
            else:
                xc = d.xc
            x = round(ax + xc, 6)
            lo = a.n_act_lo if is_n else a.p_act_hi - d.w
            ys = _contacts_along(lo, d.w)
            for y in ys:
                add("Cont", R(x - hc, y - hc, x + hc, y + hc))
            ylo, yhi = ys[0] - hc - r.m1_cont_end, ys[-1] + hc + r.m1_cont_end
            if d.net == "VSS" and is_n:
                drops.append(("VSS", R(x - r.m1_w / 2, 0, x + r.m1_w / 2,
                                       yhi)))
            elif d.net == "VNW" and not is_n:
                drops.append(("VNW", R(x - r.m1_w / 2, ylo, x + r.m1_w / 2,
                                       H)))
            elif d.net in ("VSS", "VNW"):
                raise LayoutError(f"{name}: {d.net} on a "
                                  f"{'N' if is_n else 'P'}MOS diffusion")
            else:
                terms.append(Terminal(d.net, x, ylo, yhi, "sd",
                                      "n" if is_n else "p"))

    # ---------------------------------------------------------- frame
    # A PMOS diffusion on VPC drops onto the VPC rail, which lies over the
    # PMOS strip: its stub never crosses the ntap ring below the strip, so a
    # ring pad may stand under it when no column is clear of all stubs
    drops += _frame(W, add, pstrip, ax, avoid={
        "VSS": [[t.x for t in terms if t.block == "n"]],
        "VNW": [[t.x for t in terms if t.block == "p"],
                [t.x for t in terms if t.block == "p" and not
                 (t.kind == "sd" and t.net == "VPC")]]})
    if pstrip.actives:
        wmax = max(w for _, _, w in pstrip.actives)
        ey = max(r.psd_enc_pact_nw, r.psd_enc_pgate_tgo)
        add("pSD", R(ax + pstrip.x0 - r.psd_enc_pact_nw,
                     a.p_act_hi - wmax - ey,
                     ax + pstrip.x1 + r.psd_enc_pact_nw, a.p_act_hi + ey))

    # ---------------------------------------------------------- routing
    rails = _rails(W)
    fixed = [("m1", n, q) for n, q in rails + drops]
    router = CellRouter(W, terms, fixed, set(ports), clock_nets,
                        pair_outputs, inputs, fixed_cache, clocks_first,
                        quiet_crossings, units)
    routed = router.route(step_limit=step_limit)
    for layer, kit in (("m1", "Metal1"), ("m2", "Metal2"), ("m3", "Metal3"),
                       ("v1", "Via1"), ("v2", "Via2")):
        for net, rect in routed.shapes[layer]:
            add(kit, rect)

    # ---------------------------------------------------------- pins
    pins, labels = {}, []
    for net, rect in rails:
        pins[net] = ("Metal1", rect)
        labels.append(("Metal1", net, (rect.x0 + rect.x1) / 2,
                       (rect.y0 + rect.y1) / 2))
    for net, rect in routed.pins.items():
        if net in ports:
            pins[net] = ("Metal2", rect)
            labels.append(("Metal2", net, round((rect.x0 + rect.x1) / 2, 3),
                           round((rect.y0 + rect.y1) / 2, 3)))
    missing = [p for p in ports if p not in pins]
    if missing:
        raise LayoutError(f"{name}: no pin drawn for {', '.join(missing)}")
    # internal nets named as in the netlist (a Metal1 label over one of its
    # contacts), so that the extraction keeps the netlist's names and the
    # twin-coupling check (zadiab.char.coupling) can find M, MB, S1, S2...
    named = set(ports)
    for t in sorted(terms, key=lambda t: (t.net, t.x, t.ylo)):
        if t.net not in named:
            named.add(t.net)
            labels.append(("Metal1", t.net, t.x,
                           round((t.ylo + t.yhi) / 2, 3)))
    return CellGeometry(name, W, H, shapes, labels, pins, nstrip, pstrip,
                        routed)


def _cuts(rect: Rect, w: float, s: float, ex: float, ey: float) -> list:
    """An array of square cuts (side w, space s) inside rect, ex/ey in from
    its sides; at least one, centred, when rect is just big enough."""
    g = rules().grid
    out = []

    def axis(lo, hi, e):
        n = max(1, int(math.floor((hi - lo - 2 * e + s) / (w + s) + 1e-9)))
        used = n * w + (n - 1) * s
        c0 = lo + (hi - lo - used) / 2
        c0 = round(math.floor(c0 / g + 1e-9) * g, 6)
        return [round(c0 + i * (w + s), 6) for i in range(n)]
    for x in axis(rect.x0, rect.x1, ex):
        for y in axis(rect.y0, rect.y1, ey):
            out.append(R(x, y, x + w, y + w))
    return out


def bar_y(net: str) -> tuple:
    """(y0, y1) of a feedthrough's Metal3 bar of a rail's net, in the cell:
    on a clock rail, the rail's own band; VSS and VNW, one wire on the
    free track nearest their rail (zadiab.arch.FEED_TRACKS), clear of the
    row edge that the abutting row's cells share."""
    a = arch()
    if net in CLOCK_NETS:
        return a.clock_rail(net)
    yc, hw = a.track_y(FEED_TRACKS[net]), rules().m3_w / 2
    return (round(yc - hw, 6), round(yc + hw, 6))


def build_row(name: str, sites: int, ports: list,
              feedthrough: bool = False) -> CellGeometry:
    """A row cell without devices (fill, end-cap, feedthrough): the frame,
    the rails and, in a feedthrough, the Metal3 bars the straps land on."""
    from .place import Strip
    a, r = arch(), rules()
    W, H = round(sites * SITE_W, 6), a.height
    shapes = {k: [] for k in ("Activ", "GatPoly", "Cont", "pSD", "NWell",
                              "ThickGateOx", "Metal1", "Metal2", "Metal3",
                              "Via1", "Via2", "prBoundary")}
    add = lambda layer, rect: shapes[layer].append(rect)  # noqa: E731
    drops = _frame(W, add)
    routed = Routed()
    put = lambda lay, net, q: routed.shapes[lay].append((net, q))  # noqa
    rails = _rails(W)
    for net, q in rails + drops:
        put("m1", net, q)
    clock = {}
    for net in CLOCK_NETS:
        y0, y1 = a.clock_rail(net)
        # a rail too short for M2.d on its own (a one-site cell) reaches
        # past both sides, over the rail every neighbour draws there
        over = max(0.0, snap_up((r.m2_area / (y1 - y0) - W) / 2))
        clock[net] = R(-over, y0, W + over, y1)
        put("m2", net, clock[net])
    pin_layers = {}
    if feedthrough:
        # Metal3 bars, tied down by vias, kept M3.b/2 and M2.b/2 from the
        # cell sides and off the row edges: clean beside any cell, in any
        # row above or below, at any site
        e2, e3 = a.edge_m2, round(r.m3_s / 2, 6)
        for net in ("VSS", "VNW") + tuple(CLOCK_NETS):
            y0, y1 = bar_y(net)
            bar = R(e3, y0, W - e3, y1)
            put("m3", net, bar)
            ex = max(r.m2_via2_end, r.m3_via2_end)
            ey = max(r.m2_via2_enc, r.m3_via2_enc)
            for c in _cuts(bar, r.via2_w, r.via2_s, ex, ey):
                put("v2", net, c)
            if net in ("VSS", "VNW"):
                # Metal2 under the bar, on Via1s, each on a Metal1 stub
                # from the rail (stub-wide, so no stub is wide metal)
                pad = R(e2, y0, W - e2, y1)
                put("m2", net, pad)
                ex = max(r.m1_via1_end, r.m2_via1_end)
                ey = max(r.m1_via1_enc, r.m2_via1_enc)
                rail, e, f = (0.0 if net == "VSS" else H, r.m1_via1_enc,
                              r.m1_via1_end)
                for c in _cuts(pad, r.via1_w, r.via1_s, ex, ey):
                    put("v1", net, c)
                    put("m1", net, R(c.x0 - e, min(rail, c.y0 - f),
                                     c.x1 + e, max(rail, c.y1 + f)))
            pin_layers[net] = ("Metal3",)
    for layer, kit in (("m1", "Metal1"), ("m2", "Metal2"), ("m3", "Metal3"),
                       ("v1", "Via1"), ("v2", "Via2")):
        for net, q in routed.shapes[layer]:
            add(kit, q)
    pins, labels = {}, []
    for net, q in rails:
        pins[net] = ("Metal1", q)
        labels.append(("Metal1", net, W / 2, 0.0 if net == "VSS" else H))
    for net, q in clock.items():
        pins[net] = ("Metal2", q)
        labels.append(("Metal2", net, round(W / 2, 3),
                       round((q.y0 + q.y1) / 2, 3)))
    missing = set(ports) ^ set(pins)
    if missing:
        raise LayoutError(f"{name}: ports and rails differ "
                          f"({', '.join(sorted(missing))})")
    empty = Strip("n", [], [], [], 0.0, 0.0)
    return CellGeometry(name, W, H, shapes, labels, pins, empty,
                        Strip("p", [], [], [], 0.0, 0.0), routed, pin_layers)


def to_klayout(geo: CellGeometry, layout):
    """Insert the cell into a klayout.db.Layout; returns the Cell."""
    import klayout.db as kdb
    lm = layer_map()
    dbu = layout.dbu
    cell = layout.create_cell(geo.name)

    def li(name):
        l, d = lm[name]
        return layout.layer(l, d)

    def box(rect: Rect):
        return kdb.Box(round(rect.x0 / dbu), round(rect.y0 / dbu),
                       round(rect.x1 / dbu), round(rect.y1 / dbu))

    for name in sorted(geo.shapes):
        reg = kdb.Region()
        for rect in geo.shapes[name]:
            reg.insert(box(rect))
        reg.merge()
        cell.shapes(li(name)).insert(reg)
    for net in sorted(geo.pins):
        layer, rect = geo.pins[net]
        cell.shapes(li(layer + ".pin")).insert(box(rect))
    for layer, text, x, y in sorted(geo.labels):
        cell.shapes(li(layer + ".text")).insert(
            kdb.Text(text, kdb.Trans(round(x / dbu), round(y / dbu))))
    return cell
