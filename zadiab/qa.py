"""zadiab's own QA deck: the library's invariants, checked on polygons.

Runs on a GDS with klayout.db (KLayout's Python API), knowing only the
architecture (zadiab.arch) and the kit's layers, never the synthesiser's
internal data.  Rules:

* ``ring.n`` / ``ring.p``  - closure: every NMOS gate lies inside the hole of
  one closed ptap ring (Activ + pSD outside NWell); every PMOS gate inside
  the hole of one closed ntap ring (Activ in NWell, no pSD), itself in NWell.
* ``ring.width``           - every ring is exactly ``ring_w`` wide (one grid
  step thinner or wider fails).
* ``ring.gate``            - no gate closer than ``ring_gate`` to its ring.
* ``sym.gate`` / ``sym.activ`` / ``sym.metal1`` - the true (left) and
  complement (right) halves are mirror images about the cell's axis: the
  mirrored layer XOR the layer is empty (the mirror is exact in database
  units, so a piece one grid step off fails).
* ``gate.rect``            - every GatPoly shape and every gate is a rectangle.
* ``track.clock``          - VPC, DISCHG, EVAL and CX each have a Metal2 rail
  of their own from edge to edge of the cell on their architecture tracks
  (so that the cells of a row abut into continuous rails).
* ``rail.net``             - the rails carry only VSS (bottom) and VNW (top):
  no other label sits on a rail's Metal1, and no other pin reaches a rail.
* ``track.quiet``          - no input (a labelled net that is not a clock,
  a supply or an output) runs in Metal2 along a quiet track, the tracks
  beside the clock rails (zadiab.arch.QUIET_TRACKS): only a via pad (grown
  to the minimum Metal2 area, ``area_run``) or a jog across it; a run one
  grid step longer than the pad fails.

``python -m zadiab.qa [cells]`` checks the built cells (make qa).
"""
from __future__ import annotations

import sys
from pathlib import Path

from .arch import CLOCK_NETS, QUIET_TRACKS, TRACK, arch
from .rules import area_run, rules

RULES = ("ring.n", "ring.p", "ring.width", "ring.gate", "sym.gate",
         "sym.activ", "sym.metal1", "gate.rect", "track.clock", "rail.net",
         "track.quiet")
#: Nets that are not inputs: the outputs (every cell names them so).
OUTPUTS = ("Y", "Y_N")


def _layers(ly):
    from .synth.layout import layer_map
    lm = layer_map()
    return {k: ly.layer(*lm[k]) for k in (
        "Activ", "GatPoly", "pSD", "NWell", "Metal1", "Metal2", "Metal1.pin",
        "Metal2.pin", "Metal1.text", "Metal2.text", "prBoundary")}


def _holes(region):
    """The holes of a region's polygons, as a region (ring interiors)."""
    import klayout.db as kdb
    out = kdb.Region()
    for p in region.each():
        for h in range(p.holes()):
            out.insert(kdb.Polygon(list(p.each_point_hole(h))))
    return out


def check(gds: Path | str, cell: str | None = None) -> list:
    """Violations of one cell as (rule, message)."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(cell) if cell else ly.top_cell()
    if top is None:
        return [("cell", f"{cell} not in {gds}")]
    L = _layers(ly)
    dbu = ly.dbu
    a, r = arch(), rules()

    def reg(name):
        return kdb.Region(top.begin_shapes_rec(L[name])).merged()

    def um(v):
        return int(round(v / dbu))

    out = []
    activ, poly, psd, nwell = reg("Activ"), reg("GatPoly"), reg("pSD"), \
        reg("NWell")
    m1, m2 = reg("Metal1"), reg("Metal2")
    bnd = reg("prBoundary")
    if bnd.is_empty():
        return [("cell", "no prBoundary")]
    box = bnd.bbox()
    W, H = box.width() * dbu, box.height() * dbu
    gates = (poly & activ)
    ngates = gates - psd
    pgates = gates & psd & nwell
    ptap = (activ & psd) - nwell - poly
    ntap = (activ & nwell) - psd - poly

    # ---- ring closure: gates inside the holes of one ring polygon
    for rule, ring, gg, well in (("ring.n", ptap, ngates, None),
                                 ("ring.p", ntap, pgates, nwell)):
        if gg.is_empty():
            continue
        inner = _holes(ring)
        outside = gg - inner
        if not outside.is_empty():
            out.append((rule, f"{outside.count()} gate(s) not enclosed by a "
                        "closed ring"))
            continue
        # one ring per block: all gates of the block in one hole
        holes_used = [h for h in inner.each() if not (gg & kdb.Region(h))
                      .is_empty()]
        if len(holes_used) != 1:
            out.append((rule, f"gates spread over {len(holes_used)} rings"))
        if well is not None and not (inner - well).is_empty():
            out.append((rule, "ntap ring interior leaves the NWell"))

    # ---- ring width (of a ring around devices: a row cell without gates
    # may have a solid tap column) and ring-to-gate distance
    for ring, gg in ((ptap, ngates), (ntap, pgates)):
        if gg.is_empty():
            continue
        thin = ring.width_check(um(a.ring_w))
        # a ring of exactly ring_w shrinks to nothing; a grid step more
        # leaves a sliver
        wide = ring.sized(-um(a.ring_w / 2))
        if not thin.is_empty() or not wide.is_empty():
            out.append(("ring.width", f"ring not {a.ring_w} um wide"))
    for ring, gg in ((ptap, ngates), (ntap, pgates)):
        inner = _holes(ring)
        if gg.is_empty() or inner.is_empty():
            continue
        close = inner.enclosing_check(gg, um(a.ring_gate))
        if not close.is_empty():
            out.append(("ring.gate", f"{close.count()} gate edge(s) closer "
                        f"than {a.ring_gate} um to the ring"))

    # ---- half symmetry about the axis (inside the cell boundary)
    mirror = kdb.Trans(kdb.Trans.M90, box.left + box.right, 0)
    clip = kdb.Region(box)
    for rule, layer in (("sym.gate", gates), ("sym.activ", activ),
                        ("sym.metal1", m1)):
        inside = layer & clip
        diff = inside.transformed(mirror) ^ inside
        if not diff.is_empty():
            out.append((rule, f"halves differ by {diff.area() * dbu * dbu:.3f}"
                        " um2"))

    # ---- straight gates
    for p in kdb.Region(top.begin_shapes_rec(L["GatPoly"])).each():
        if not p.is_box():
            out.append(("gate.rect", f"GatPoly shape at {p.bbox()} is not a "
                        "rectangle"))
    for p in gates.each():
        if not p.is_box():
            out.append(("gate.rect", f"gate at {p.bbox()} is not a "
                        "rectangle"))

    # ---- labels
    texts = {}
    for name in ("Metal1.text", "Metal2.text"):
        for sh in top.each_shape(L[name]):
            if sh.is_text():
                texts.setdefault(name, []).append(
                    (sh.text.string, sh.text.x, sh.text.y))

    def polygon_at(region, x, y):
        probe = kdb.Region(kdb.Box(x - 1, y - 1, x + 1, y + 1))
        return region.interacting(probe)

    # ---- clock rails: own wire from edge to edge on the right tracks
    for net in CLOCK_NETS:
        lab = [t for t in texts.get("Metal2.text", []) if t[0] == net]
        y0, y1 = a.clock_rail(net)
        if not lab:
            out.append(("track.clock", f"no {net} rail label"))
            continue
        band = kdb.Region(kdb.Box(box.left, um(y0), box.right, um(y1)))
        owners = m2.interacting(band.sized(-1))
        mine = polygon_at(m2, lab[0][1], lab[0][2])
        if mine.is_empty() or not (band - mine).is_empty() or \
                owners.count() != 1:
            out.append(("track.clock", f"{net} does not own a Metal2 rail "
                        f"at y = {y0:.3f}..{y1:.3f} um across the cell"))

    # ---- rails: only VSS / VNW
    rails = {"VSS": kdb.Region(kdb.Box(box.left, um(-a.rail_w / 2),
                                       box.right, um(a.rail_w / 2))),
             "VNW": kdb.Region(kdb.Box(box.left, box.top - um(a.rail_w / 2),
                                       box.right, box.top + um(a.rail_w / 2)))}
    for want, band in rails.items():
        rail_m1 = m1.interacting(band)
        for lay in ("Metal1.text", "Metal2.text"):
            for name, x, y in texts.get(lay, []):
                on = not polygon_at(rail_m1 if lay == "Metal1.text" else
                                    band, x, y).is_empty()
                if on and name != want:
                    out.append(("rail.net", f"label {name} on the {want} "
                                "rail"))
        for lay in ("Metal1.pin", "Metal2.pin"):
            pins = kdb.Region(top.begin_shapes_rec(L[lay]))
            for p in pins.interacting(band).each():
                names = [t[0] for t in texts.get(lay.replace(".pin", ".text"),
                                                  []) if p.bbox().contains(
                    kdb.Point(t[1], t[2]))]
                if any(n != want for n in names):
                    out.append(("rail.net", f"pin {names} on the {want} "
                                "rail"))
        if not any(t[0] == want for t in texts.get("Metal1.text", [])):
            out.append(("rail.net", f"no {want} label on its rail"))

    # ---- quiet tracks: no input runs beside a clock rail; a via pad
    # grown along the track to the minimum area is not a run
    hw = um(r.m2_w / 2)
    pad = um(area_run(r.m2_area, r.m2_w))
    for name, piece in _input_metal2(ly, top, L):
        for k in QUIET_TRACKS:
            y = um(k * TRACK)
            band = kdb.Region(kdb.Box(box.left, y - hw, box.right, y + hw))
            for p in (piece & band).each():
                if p.bbox().width() > pad:
                    out.append(("track.quiet", f"input {name} runs "
                                f"{p.bbox().width() * dbu:.3f} um along "
                                f"quiet track {k}"))
    return out


def _input_metal2(ly, top, L):
    """(label, Metal2 region) of every net labelled on Metal2 that is not a
    clock, a supply or an output: connectivity through Metal1-3 and their
    vias (klayout.db's netlist extraction)."""
    import klayout.db as kdb
    from .synth.layout import layer_map
    lm = layer_map()
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, top, []))
    lay = {n: l2n.make_layer(ly.layer(*lm[n]), n) for n in (
        "Metal1", "Via1", "Metal2", "Via2", "Metal3")}
    text = l2n.make_text_layer(L["Metal2.text"], "m2text")
    chain = ("Metal1", "Via1", "Metal2", "Via2", "Metal3")
    for a in chain:
        l2n.connect(lay[a])
    for a, b in zip(chain, chain[1:]):
        l2n.connect(lay[a], lay[b])
    l2n.connect(lay["Metal2"], text)
    l2n.extract_netlist()
    circ = l2n.netlist().circuit_by_name(top.name)
    skip = set(CLOCK_NETS) | {"VSS", "VNW"} | set(OUTPUTS)
    for net in circ.each_net():
        names = [n for n in (net.name or "").split(",") if n]
        ins = [n for n in names if n not in skip]
        if ins:
            yield ins[0], l2n.shapes_of_net(net, lay["Metal2"], True)


def main(argv=None) -> int:
    import argparse
    from .library import BUILD
    ap = argparse.ArgumentParser(prog="python -m zadiab.qa")
    ap.add_argument("cells", nargs="*")
    args = ap.parse_args(argv)
    gdss = sorted((BUILD / "gds").glob("zadiab_*.gds"))
    gdss = [g for g in gdss if g.stem != "zadiab_lib" and
            (not args.cells or g.stem in args.cells)]
    bad = 0
    res = {}
    for g in gdss:
        v = check(g, g.stem)
        res[g.stem] = [f"{r}: {m}" for r, m in v]
        bad += len(v)
        print(f"{g.stem:36s} QA {'clean' if not v else len(v)}")
        for rule, msg in v:
            print(f"    {rule}: {msg}")
    if not args.cells:
        import json
        (BUILD / "qa.json").write_text(json.dumps(res, indent=1,
                                                  sort_keys=True) + "\n")
    print("zadiab QA: " + ("clean" if not bad else f"{bad} violations"))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
