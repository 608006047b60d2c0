"""Deliberately broken copies of cells, for tests that a check can fail."""
from __future__ import annotations

import copy

from zadiab.arch import arch
from zadiab.synth.route import R


def renamed(geo, prefix):
    g = copy.deepcopy(geo)
    g.name = f"{prefix}_{geo.name}"
    return g


def nwell_short(geo):
    """NWell pulled in by 0.1 um: the ntap ring loses its NW.e1 margin."""
    g = renamed(geo, "dmg_nwell")
    g.shapes["NWell"] = [R(r.x0, r.y0 + 0.1, r.x1, r.y1)
                         for r in g.shapes["NWell"]]
    return g


def ring_contacts_removed(geo):
    """The contacted pads on the bare ring segments removed: the top ptap
    and bottom ntap segments lose their ties (LU.d / LU.d1)."""
    a = arch()
    g = renamed(geo, "dmg_taps")
    bands = [(a.ptap_top_lo, a.ptap_top_lo + a.ring_w),
             (a.ntap_bot_lo, a.ntap_bot_lo + a.ring_w)]

    def on_band(r):
        return any(lo - 1e-6 <= r.y0 and r.y1 <= hi + 1e-6
                   for lo, hi in bands)
    for layer in ("Cont", "Metal1"):
        g.shapes[layer] = [r for r in g.shapes[layer] if not on_band(r)]
    return g


def ring_gap(geo, lo=None, gap=0.5, prefix="dmg_ringgap"):
    """One segment of a ring cut open: a ``gap`` um gap in the Activ of the
    segment from ``lo`` (the top ptap segment unless told)."""
    a = arch()
    g = renamed(geo, prefix)
    y0 = a.ptap_top_lo if lo is None else lo
    seg = next(r for r in g.shapes["Activ"] if abs(r.y0 - y0) < 1e-6 and
               r.x1 - r.x0 > g.width)
    g.shapes["Activ"].remove(seg)
    mid = g.width / 2 - 0.24       # off the axis: any gap must be caught
    x0 = _snap(mid - gap / 2)
    g.shapes["Activ"] += [R(seg.x0, seg.y0, x0, seg.y1),
                          R(round(x0 + gap, 6), seg.y0, seg.x1, seg.y1)]
    return g


def ntap_gap_one_step(geo):
    """The bottom ntap ring segment cut open by one grid step (ring.p)."""
    from zadiab.rules import rules
    return ring_gap(geo, arch().ntap_bot_lo, rules().grid, "dmg_ntapgap1")


def ptap_gap_one_step(geo):
    """The top ptap ring segment cut open by one grid step (ring.n)."""
    from zadiab.rules import rules
    return ring_gap(geo, None, rules().grid, "dmg_ptapgap1")


def asymmetric(geo):
    """A Metal1 piece added to the true half only."""
    a = arch()
    g = renamed(geo, "dmg_asym")
    y = (a.ptap_top_lo + a.nw_lo) / 2
    g.shapes["Metal1"].append(R(1.0, y, 1.5, y + 0.2))
    return g


def l_gate(geo):
    """One gate made L-shaped (a GatPoly foot added to its top)."""
    g = renamed(geo, "dmg_lgate")
    p = g.shapes["GatPoly"][0]
    g.shapes["GatPoly"].append(R(p.x0, p.y1 - 0.3, p.x1 + 0.5, p.y1))
    return g


def vpc_on_rail(geo):
    """The power clock's pin and label moved onto the VSS rail."""
    g = renamed(geo, "dmg_vpcrail")
    rail = g.pins["VSS"][1]
    g.pins["VPC"] = ("Metal1", R(rail.x0 + 1.0, rail.y0, rail.x0 + 2.0,
                                  rail.y1))
    g.labels = [(lay, t, x, y) for lay, t, x, y in g.labels if t != "VPC"]
    g.labels.append(("Metal1", "VPC", rail.x0 + 1.5, 0.0))
    return g


def ring_moved_in(geo):
    """The bottom ptap segment moved 0.1 um towards the gates."""
    g = renamed(geo, "dmg_ringin")
    seg = next(r for r in g.shapes["Activ"] if r.y0 < 0 and
               r.x1 - r.x0 > g.width)
    g.shapes["Activ"].remove(seg)
    g.shapes["Activ"].append(R(seg.x0, seg.y0 + 0.1, seg.x1, seg.y1 + 0.1))
    return g


def ring_thick(geo, by=0.1, prefix="dmg_ringthick"):
    """The top ptap segment drawn ``by`` um wider than the architecture's
    (on its outer side, away from the gates)."""
    a = arch()
    g = renamed(geo, prefix)
    seg = next(r for r in g.shapes["Activ"] if abs(r.y0 - a.ptap_top_lo)
               < 1e-6 and r.x1 - r.x0 > g.width)
    g.shapes["Activ"].append(R(seg.x0, seg.y1, seg.x1,
                               round(seg.y1 + by, 6)))
    return g


def ring_wide_one_step(geo):
    """The top ptap segment one grid step wider than ``ring_w``."""
    from zadiab.rules import rules
    return ring_thick(geo, rules().grid, "dmg_ringwide1")


def ring_thin_one_step(geo):
    """The bottom ptap segment one grid step thinner than ``ring_w`` (its
    outer edge moved in: the gates keep their distance)."""
    from zadiab.rules import rules
    g = renamed(geo, "dmg_ringthin1")
    seg = _bottom_ptap(g)
    g.shapes["Activ"].remove(seg)
    g.shapes["Activ"].append(R(seg.x0, round(seg.y0 + rules().grid, 6),
                               seg.x1, seg.y1))
    return g


def _bottom_ptap(g):
    return next(r for r in g.shapes["Activ"] if r.y0 < 0 and
                r.x1 - r.x0 > g.width)


def _snap(v):
    from zadiab.rules import rules
    grid = rules().grid
    return round(round(v / grid) * grid, 6)


def _region(rects):
    import klayout.db as kdb
    reg = kdb.Region()
    for r in rects:
        reg.insert(kdb.DBox(r.x0, r.y0, r.x1, r.y1).to_itype(0.001))
    return reg.merged()


def ring_gate_one_step(geo):
    """A tab of the bottom ptap segment (``ring_w`` wide, so the ring stays
    ``ring_w`` wide everywhere) under the leftmost NMOS gate nearest it,
    reaching one grid step closer to that gate than ``ring_gate``; every
    other gate keeps its distance."""
    from zadiab.rules import rules
    a, r = arch(), rules()
    g = renamed(geo, "dmg_ringgate1")
    gates = (_region(g.shapes["Activ"]) & _region(g.shapes["GatPoly"])) - \
        _region(g.shapes["pSD"])
    boxes = [p.bbox() for p in gates.each()]
    low = min(b.bottom for b in boxes)
    gate = min((b for b in boxes if b.bottom == low), key=lambda b: b.left)
    seg = _bottom_ptap(g)
    cx = _snap((gate.left + gate.right) / 2000)
    top = round(gate.bottom / 1000 - a.ring_gate + r.grid, 6)
    assert top > seg.y1, "the gate is farther than ring_gate + a grid step"
    g.shapes["Activ"].append(R(round(cx - a.ring_w / 2, 6), seg.y1,
                               round(cx + a.ring_w / 2, 6), top))
    return g


def eval_track_cut(geo):
    """The EVAL rail cut short: the clock no longer spans the cell."""
    g = renamed(geo, "dmg_evalcut")
    y0, y1 = arch().clock_rail("EVAL")
    y = (y0 + y1) / 2
    wire = next(r for r in g.shapes["Metal2"] if r.y0 < y < r.y1 and
                r.x1 - r.x0 > g.width - 1)
    g.shapes["Metal2"].remove(wire)
    g.shapes["Metal2"].append(R(wire.x0, wire.y0, g.width / 2, wire.y1))
    return g


def latch_cut_pex(text: str, cell: str, new: str) -> str:
    """An extracted netlist of ``cell`` renamed ``new`` whose cross-coupled
    latch device holding Y low (drain Y, gate Y_N, source VSS) has its gate
    cut: the gate is left on a node of its own (tied to VSS through 1 Tohm
    so that the simulator has a DC path)."""
    lines = text.splitlines()
    out, cut = [], False
    for line in lines:
        t = line.split()
        if t and t[0].lower() == ".subckt" and t[1] == cell:
            t[1] = new
            line = " ".join(t)
        elif t and t[0][:1] in "Xx" and "sg13_hv_nmos" in t and not cut:
            if t[2] == "Y_N" and {t[1], t[3]} == {"Y", "VSS"}:
                t[2] = "latch_cut"
                line = " ".join(t)
                cut = True
        elif t and t[0].lower() == ".ends":
            out.append("Rcut latch_cut VSS 1e12")
        out.append(line)
    assert cut, "no latch device found"
    return "\n".join(out) + "\n"


def metal1_space_cut(geo):
    """One Metal1 piece widened towards its neighbour until the two are one
    grid step closer than the rule (M1.b)."""
    from zadiab.rules import rules
    r = rules()
    g = renamed(geo, "dmg_m1space")
    m1 = g.shapes["Metal1"]
    best = None
    for i, a in enumerate(m1):
        for b in m1:
            gap = round(b.x0 - a.x1, 6)
            if gap >= r.m1_s - 1e-9 and min(a.y1, b.y1) - max(a.y0, b.y0) > \
                    0.2 and (best is None or gap < best[0]):
                best = (gap, i)
    gap, i = best
    a = m1[i]
    m1[i] = R(a.x0, a.y0, round(a.x1 + gap - r.m1_s + r.grid, 6), a.y1)
    return g


def contacts_removed(geo, net="Y"):
    """Every contact under one Metal1 terminal of ``net`` removed: that
    device's source/drain loses its only contact."""
    g = renamed(geo, "dmg_nocont")
    term = next(rr for n, rr in g.routed.shapes["m1"] if n == net and
                any(rr.x0 <= c.x0 and c.x1 <= rr.x1 and rr.y0 <= c.y0 and
                    c.y1 <= rr.y1 for c in g.shapes["Cont"]))
    g.shapes["Cont"] = [c for c in g.shapes["Cont"] if not (
        term.x0 <= c.x0 and c.x1 <= term.x1 and term.y0 <= c.y0 and
        c.y1 <= term.y1)]
    return g


def inner_node_cut(geo, net):
    """The Metal2 of an internal net removed: its terminals fall apart."""
    g = renamed(geo, "dmg_nodecut")
    wires = {rr for n, rr in g.routed.shapes["m2"] if n == net}
    assert wires, f"{geo.name}: net {net} has no Metal2"
    g.shapes["Metal2"] = [r for r in g.shapes["Metal2"] if r not in wires]
    return g


def labels_swapped(geo, a, b):
    """The pin labels of two inputs exchanged (both rails)."""
    g = copy.deepcopy(geo)
    swap = {a: b, b: a, a + "_N": b + "_N", b + "_N": a + "_N"}
    g.labels = [(lay, swap.get(t, t), x, y) for lay, t, x, y in g.labels]
    return g


def input_on_quiet_track(geo, net="A", run=1.7, prefix="dmg_quiet"):
    """An input's pin drawn on into a run along the quiet track beside the
    DISCHG rail (a Metal2 jog down from the pin, then along it): ``run`` um
    of Metal2 on the track in all, the jog included."""
    from zadiab.arch import QUIET_TRACKS, TRACK
    from zadiab.rules import rules
    g = renamed(geo, prefix)
    hw = rules().m2_w / 2
    pin = geo.pins[net][1]
    y = min(QUIET_TRACKS) * TRACK
    x1 = round(pin.x0 + 2 * hw, 6)
    g.shapes["Metal2"] += [R(pin.x0, y - hw, x1, pin.y1),
                           R(round(x1 - run, 6), y - hw, x1, y + hw)]
    return g


def quiet_run_one_step(geo, net="A"):
    """An input's run on the quiet track one grid step longer than the via
    pad the QA deck allows (``area_run`` of the minimum Metal2 area)."""
    from zadiab.rules import area_run, rules
    r = rules()
    return input_on_quiet_track(geo, net, round(
        area_run(r.m2_area, r.m2_w) + r.grid, 6), "dmg_quiet1")


def gate_wide_one_step(geo):
    """The leftmost GatPoly (true half) one grid step longer (in x): its
    gate no longer mirrors the complement's."""
    from zadiab.rules import rules
    g = renamed(geo, "dmg_symgate1")
    polys = g.shapes["GatPoly"]
    i = min(range(len(polys)), key=lambda k: (polys[k].x0, polys[k].y0))
    p = polys[i]
    polys[i] = R(p.x0, p.y0, round(p.x1 + rules().grid, 6), p.y1)
    return g


def activ_long_one_step(geo):
    """The device Activ reaching furthest left (true half, no ring) one
    grid step longer at that end, where no gate is: the halves' Activ differ
    by a grid-step sliver, the gates not."""
    from zadiab.rules import rules
    g = renamed(geo, "dmg_symactiv1")
    act = g.shapes["Activ"]
    dev = [k for k, r in enumerate(act) if r.x1 <= g.width / 2 and any(
        q.x0 < r.x1 and r.x0 < q.x1 and q.y0 < r.y1 and r.y0 < q.y1
        for q in g.shapes["GatPoly"])]
    i = min(dev, key=lambda k: act[k].x0)
    p = act[i]
    act[i] = R(round(p.x0 - rules().grid, 6), p.y0, p.x1, p.y1)
    return g


def feed_on_rails(geo):
    """A feedthrough with its old VSS and VNW feeds: Metal2 pad, Via1s,
    Metal3 bar and Via2s centred on the row edge, over the rail, in place
    of the stacks on the tracks nearest the rails.  Clean alone and in
    aligned columns; the cuts of a flipped copy one site along overlap
    them in part."""
    from zadiab.arch import FEED_TRACKS
    from zadiab.rules import rules
    from zadiab.synth.layout import _cuts
    r, a = rules(), arch()
    g = copy.deepcopy(geo)
    feeds = [a.track_y(k) for k in FEED_TRACKS.values()]
    for layer in ("Metal2", "Metal3", "Via1", "Via2"):
        g.shapes[layer] = [q for q in g.shapes[layer] if not any(
            q.y0 < y < q.y1 for y in feeds)]
    e = a.edge_m2
    for yc in (0.0, a.height):
        bar = R(e, yc - r.m3_w / 2, g.width - e, yc + r.m3_w / 2)
        g.shapes["Metal2"].append(bar)
        g.shapes["Metal3"].append(bar)
        g.shapes["Via1"] += _cuts(bar, r.via1_w, r.via1_s, r.m1_via1_end,
                                  r.m2_via1_enc)
        g.shapes["Via2"] += _cuts(bar, r.via2_w, r.via2_s, r.m2_via2_end,
                                  r.m2_via2_enc)
    return g
