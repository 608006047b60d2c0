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


def ring_gap(geo):
    """One segment of the ptap ring cut open (0.5 um gap in its Activ)."""
    a = arch()
    g = renamed(geo, "dmg_ringgap")
    y0 = a.ptap_top_lo
    seg = next(r for r in g.shapes["Activ"] if abs(r.y0 - y0) < 1e-6 and
               r.x1 - r.x0 > g.width)
    g.shapes["Activ"].remove(seg)
    mid = g.width / 2 - 0.24       # off the axis: any gap must be caught
    g.shapes["Activ"] += [R(seg.x0, seg.y0, mid - 0.25, seg.y1),
                          R(mid + 0.25, seg.y0, seg.x1, seg.y1)]
    return g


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


def ring_thick(geo):
    """The top ptap segment drawn 0.1 um wider than the architecture's."""
    a = arch()
    g = renamed(geo, "dmg_ringthick")
    seg = next(r for r in g.shapes["Activ"] if abs(r.y0 - a.ptap_top_lo)
               < 1e-6 and r.x1 - r.x0 > g.width)
    g.shapes["Activ"].append(R(seg.x0, seg.y1, seg.x1, seg.y1 + 0.1))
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


def input_on_quiet_track(geo, net="A"):
    """An input's pin drawn on into a run along the quiet track beside the
    DISCHG rail (a Metal2 jog down from the pin, then 1.5 um along)."""
    from zadiab.arch import QUIET_TRACKS, TRACK
    from zadiab.rules import rules
    g = renamed(geo, "dmg_quiet")
    hw = rules().m2_w / 2
    pin = geo.pins[net][1]
    y = min(QUIET_TRACKS) * TRACK
    g.shapes["Metal2"] += [R(pin.x0, y - hw, pin.x0 + 2 * hw, pin.y1),
                           R(pin.x0 - 1.5, y - hw, pin.x0 + 2 * hw, y + hw)]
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
