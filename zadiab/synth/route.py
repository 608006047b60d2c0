"""In-cell routing with Metal1 that is an exact mirror image.

Every contacted diffusion and every gate pad is a *terminal* on a column (its
x).  Placement is mirror-symmetric, so each terminal has a *partner*: the
terminal at the mirrored column, in the same block (a terminal on the axis is
its own partner).  The two halves of a cell hold the same devices but not
always the same nets: a dual-rail AND is not its own dual, so its true and
complement networks differ.  Symmetry is therefore kept on geometry:

* Metal1 is used only for *stubs*: a terminal reaches one Metal2 track by a
  straight Metal1 stub and a Via1.  Whenever a terminal gets a stub to track
  k, its partner gets the mirrored stub to track k, whatever its net.  So
  Activ and Metal1 are exact mirror images.
* Connectivity lives in Metal2 (horizontal tracks, vertical jogs) and, where
  two nets must cross (Y and Y_N of every latch) or a full-width clock track
  is in the way, Metal3 hops.  These are not mirrored.

Nets are routed one at a time by a maze search over the grid of columns x
tracks; every step is checked against the shapes already drawn, so what the
router returns is clean by construction (the kit's DRC then confirms it).
VSS diffusions drop straight onto the VSS rail; the clock nets (VPC,
DISCHG, EVAL, CX) are Metal2 rails from edge to edge (zadiab.arch).

The router is split by job: the board and its rule checks
(``zadiab.synth.board``), the path search (``zadiab.synth.search``),
mirroring (``zadiab.synth.mirror``) and pins (``zadiab.synth.pins``);
this module holds the router's state, its drawing primitives, the net
order and the minimum-area growth.
"""
from __future__ import annotations

from ..arch import DATA_FREE_NETS, QUIET_TRACKS, SHIELD_TRACKS, arch
from ..rules import area_run, rules, snap_up
from .board import (LAYERS, Board, R, Rect, Routed, Terminal, _area,
                    _islands, _splits, connectivity)
from .mirror import Mirror
from .pins import Pins
from .search import Search

__all__ = ["CellRouter", "RouteError", "ORDER_TRIES", "LAYERS", "Board",
           "R", "Rect", "Routed", "Terminal", "connectivity"]


#: Net orders tried per placement, at every level (0 plain, 1 Y/Y_N
#: mirrored, 2 the clocks' branches too, 3 every other net that has a twin
#: as well, as far as it goes).  Levels 2 and 3 are bounded instead by the
#: search steps they may spend on a cell (zadiab.synth.MIRROR_STEPS): with
#: 16 orders MAJ3 and 2N-2N2P XOR2 reach level 3 (they did not with 4).
ORDER_TRIES = 16


class RouteError(RuntimeError):
    def __init__(self, msg: str, steps: int = 0):
        super().__init__(msg)
        #: search steps the router spent before it gave up
        self.steps = steps


class CellRouter(Search, Mirror, Pins):
    """Routes one placed cell: the state (board, output, terminals' stubs),
    the drawing primitives every part uses, the net order (``route``) and
    the minimum-area growth; the search, mirroring and pins are its parts
    (``Search``, ``Mirror``, ``Pins``)."""

    def __init__(self, width: float, terminals: list, fixed: list,
                 ports: set, clock_nets: set, pair_outputs: int = 1,
                 inputs: set = frozenset(), fixed_cache: dict = None,
                 clocks_first: bool = False, quiet_crossings: bool = False,
                 units=False):
        self.clocks_first = clocks_first
        #: pairs that cross the axis do so in a crossing unit
        #: (Mirror._pair_crossed), its twist from the pads' column
        #: ("wide") or from beside the axis ("narrow"), a net that is its
        #: own twin by one straight piece centred on the axis; False: free
        #: crossings
        self.units = units
        #: the axis crossings of a pair keep off the quiet tracks (a
        #: per-cell choice, templates/routing.toml)
        self.quiet_crossings = quiet_crossings
        self._xnet = None       # the net whose crossing is being searched
        self.a, self.r = arch(), rules()
        #: the part routed before the net order is read, per level (see
        #: _fixed): shared by the routers of one placement
        self.fixed_cache = {} if fixed_cache is None else fixed_cache
        #: data inputs: kept off the quiet tracks (zadiab.arch)
        self.inputs = set(inputs)
        r = self.r
        self.W = width
        self.terms = terminals
        self.ports = ports
        self.clock_nets = clock_nets
        self.fixed = fixed
        self.pair_outputs = pair_outputs
        self.hv1, self.hv2 = r.via1_w / 2, r.via2_w / 2
        self.m1_hw = r.m1_w / 2
        self.m1p = (r.via1_w / 2 + r.m1_via1_enc, r.via1_w / 2 + r.m1_via1_end)
        self.m2_hw = r.m2_w / 2
        self.m2_end = max(r.via1_w / 2 + r.m2_via1_end,
                          r.via2_w / 2 + r.m2_via2_end)
        self.m3_hw = r.m3_w / 2
        self.m3_end = r.via2_w / 2 + r.m3_via2_end
        self._segs = {}             # wire and via shapes by grid nodes
        self._nb = {}               # a state's moves (_nbrs)
        self.steps = 0              # states the searches expanded
        self.cols = sorted({t.x for t in terminals})
        self.cidx = {x: i for i, x in enumerate(self.cols)}
        # terminals whose stub a Metal2 jog on a column would cover
        near = r.m2_w + r.m2_s
        self.col_terms = [[t for t in terminals if abs(t.x - x) < near - 1e-9]
                          for x in self.cols]
        self.ys = {k: self.a.track_y(k) for k in self.a.tracks}
        # NMOS stubs reach the tracks up to the row's split track, PMOS stubs
        # the tracks above it: stubs of the two blocks never share a column
        # span, so neither block can wall in the other's terminals.
        ks = self.a.stub_split
        self.reach = {"n": [k for k in self.ys if k <= ks],
                      "p": [k for k in self.ys if k > ks]}
        self._pair_terminals()

    def _pair_terminals(self):
        by = {}
        for t in self.terms:
            by[(t.block, t.kind, round(t.x, 4), t.ylo, t.yhi)] = t
        for t in self.terms:
            key = (t.block, t.kind, round(self.W - t.x, 4), t.ylo, t.yhi)
            p = by.get(key)
            if p is None:
                raise RouteError(f"terminal of {t.net} at x={t.x} has no "
                                 "mirror partner (placement not symmetric)")
            t.partner = p

    def _reset(self):
        self.board = Board()
        self.out = Routed()
        self.banned = set()
        self.bound = None   # (net, largest x, shapes allowed past it)
        for t in self.terms:
            t.access = None
        for layer, net, rect in self.fixed:     # mirror-symmetric already
            self._put(layer, net, rect)
        for t in self.terms:
            self._put("m1", t.net, self._term_rect(t))
        for t in self.terms:
            if t.tie is not None and t.partner.tie is not None:
                t.access = -1           # no track: Metal1 only
                r = self._term_rect(t)
                self._put("m1", t.net, R(r.x0, r.y0, r.x1, max(r.y1, t.tie)))

    # ------------------------------------------------------------ shapes
    def _term_rect(self, t: Terminal) -> Rect:
        return R(t.x - self.m1_hw, t.ylo, t.x + self.m1_hw, t.yhi)

    def seg(self, layer, x0, y0, x1, y1) -> Rect:
        """A Metal2/Metal3 wire between two grid nodes.  Via pads are upright
        (wire width across, the end enclosure along y), so pads on
        neighbouring columns keep the metal space; a horizontal wire ends
        half a width past its last node, which is the side enclosure."""
        key = (layer, x0, y0, x1, y1)
        r = self._segs.get(key)
        if r is None:
            hw, he = ((self.m2_hw, self.m2_end) if layer == "m2" else
                      (self.m3_hw, self.m3_end))
            if abs(y0 - y1) < 1e-9:      # horizontal
                r = R(min(x0, x1) - hw, y0 - hw, max(x0, x1) + hw, y0 + hw)
            else:
                r = R(x0 - hw, min(y0, y1) - he, x0 + hw, max(y0, y1) + he)
            self._segs[key] = r
        return r

    def pad(self, layer, x, y) -> Rect:
        hw, he = ((self.m2_hw, self.m2_end) if layer == "m2" else
                  (self.m3_hw, self.m3_end))
        return R(x - hw, y - he, x + hw, y + he)

    def _via2(self, x, y):
        key = ("via2", x, y)
        if key not in self._segs:
            self._segs[key] = self._via2_shapes(x, y)
        return self._segs[key]

    def _via2_shapes(self, x, y):
        return [("v2", R(x - self.hv2, y - self.hv2, x + self.hv2,
                         y + self.hv2)),
                ("m2", self.pad("m2", x, y)),
                ("m3", self.pad("m3", x, y))]

    def _stub(self, t: Terminal, k: int):
        """Stub of a terminal to track k: Metal1, Via1 and a Metal2 pad."""
        y = self.ys[k]
        hw, he = self.m1p
        m1 = R(t.x - hw, min(t.ylo, y - he), t.x + hw, max(t.yhi, y + he))
        v1 = R(t.x - self.hv1, y - self.hv1, t.x + self.hv1, y + self.hv1)
        return [("m1", m1), ("v1", v1), ("m2", self.pad("m2", t.x, y))]

    def _inside(self, layer: str, rect: Rect) -> bool:
        e = self.a.edge_m1 if layer == "m1" else self.a.edge_m2
        return rect.x0 >= e - 1e-9 and rect.x1 <= self.W - e + 1e-9

    def _shielded(self, layer, net, k) -> bool:
        """A data net may not take a shield track (zadiab.arch)."""
        return layer == "m2" and k in SHIELD_TRACKS and \
            net not in self.clock_nets and net not in DATA_FREE_NETS

    def _quiet(self, layer, net, k) -> bool:
        """An input may not run along a quiet track in Metal2
        (zadiab.arch)."""
        return layer == "m2" and k in QUIET_TRACKS and net in self.inputs

    def _ok(self, layer, net, rect) -> bool:
        return self._inside(layer, rect) and \
            self._ok_inside(layer, net, rect)

    def _ok_inside(self, layer, net, rect) -> bool:
        """_ok for a shape known to lie inside the routing area."""
        b = self.bound
        if b and net == b[0] and rect.x1 > b[1] + 1e-9 and \
                (layer, rect) not in b[2]:
            return False
        if self.banned and (layer, rect) in self.banned:
            return False
        return self.board.ok(layer, net, rect)

    def _put(self, layer, net, rect):
        self.board.add(layer, net, rect)
        self.out.shapes[layer].append((net, rect))

    # ------------------------------------------------------------ main
    def route(self, step_limit: int = None) -> Routed:
        """Route the cell, trying up to ORDER_TRIES net orders, and no
        further order once step_limit search steps are spent."""
        by = {}
        for t in self.terms:
            by.setdefault(t.net, []).append(t)
        nets = sorted(n for n in set(by) | self.ports | self.clock_nets
                      if n not in ("VSS", "VNW"))

        def weight(n):
            # clocks, then ports (their pins need Metal3-free room, taken
            # before any bridge), then the widest nets
            xs = [t.x for t in by.get(n, [])] or [0]
            return (n not in self.clock_nets, n not in self.ports,
                    -(max(xs) - min(xs)), n)

        order = sorted(nets, key=weight)
        failed = None
        tried = set()
        for attempt in range(ORDER_TRIES):
            tried.add(tuple(order))
            failed = self._run(order, by)
            if failed is None and self.units:
                # with crossing units every twin is drawn mirrored, or the
                # cell is routed without them (zadiab.synth)
                free = sorted(n for n in by if n not in self.clock_nets and
                              n not in self.out.mirror_nets and
                              self._twin(n, by) is not None)
                failed = free[0] if free else None
            if failed is None:
                self.out.level = self.pair_outputs
                self.out.units = bool(self.units)
                self._min_areas()
                for n in set(by) - {"VSS", "VNW"}:
                    if len(connectivity(self.out.shapes, n)) != 1:
                        raise RouteError(f"net {n} left in pieces (router "
                                         "defect)", self.steps)
                self.out.steps = self.steps
                return self.out
            if self._fixed_part:
                break       # routed before the order is read: no order helps
            order = [failed] + [n for n in order if n != failed]
            if tuple(order) in tried or \
                    step_limit is not None and self.steps >= step_limit:
                break
        raise RouteError(f"could not route net {failed}", self.steps)

    def _clock_rail(self, net) -> Rect:
        # the rail crosses the cell edges: it abuts the neighbour's
        y0, y1 = self.a.clock_rail(net)
        return R(0, y0, self.W, y1)

    def _run(self, order, by):
        paired = self._fixed(by)
        if isinstance(paired, str):
            return paired
        clock = {net: self._clock_rail(net) for net in self.clock_nets}
        done = set()            # nets routed so far
        self._pin_marks = {}
        for net in order:
            ts = by.get(net, [])
            if net in paired:
                pass
            elif self.pair_outputs > 2 and \
                    self._mirror_net(net, by, paired, done):
                pass
            elif net in clock or len(ts) > 1:
                if not self._connect(net, ts, clock.get(net)):
                    return net
            elif net in self.ports and ts and ts[0].access is None:
                # a lone terminal of a port: its stub is its pin's start
                if not self._connect(net, ts, False):
                    return net
            if net in self.ports and net not in clock and \
                    net not in self.out.pins and \
                    not self._twin_pin(net, by, paired):
                # what the pin adds (a path to room for it), for its twin
                self._pin_marks[net] = {k: len(v) for k, v in
                                        self.out.shapes.items()}
                if not self._any_pin(net, by):
                    return net
            done.add(net)
        return None

    def _snapshot(self, paired) -> dict:
        o = self.out
        return {"paired": frozenset(paired), "board": self.board.copy(),
                "out": {k: list(v) for k, v in o.shapes.items()},
                "pins": dict(o.pins), "mirrored": o.mirrored,
                "mirror_nets": frozenset(o.mirror_nets),
                "banned": frozenset(self.banned),
                "access": [t.access for t in self.terms]}

    def _restore(self, snap: dict) -> None:
        self.board = snap["board"].copy()
        self.out = Routed({k: list(v) for k, v in snap["out"].items()},
                          dict(snap["pins"]), snap["mirrored"],
                          set(snap["mirror_nets"]))
        self.banned = set(snap["banned"])
        self.bound = None
        for t, a in zip(self.terms, snap["access"]):
            t.access = a

    # ------------------------------------------------------------ undo
    def _mark(self):
        return ({k: len(v) for k, v in self.board.shapes.items()},
                {k: len(v) for k, v in self.out.shapes.items()},
                {t: t.access for t in self.terms})

    def _rollback(self, mark):
        bm, om, acc = mark
        for k, n in bm.items():
            self.board.truncate(k, n)
        for k, n in om.items():
            del self.out.shapes[k][n:]
        for t, v in acc.items():
            t.access = v

    # ------------------------------------------------------------ areas
    AREA_LAYERS = ("m1", "m2", "m3")

    def _area_min(self, layer):
        return {"m1": self.r.m1_area, "m2": self.r.m2_area,
                "m3": self.r.m3_area}[layer]

    def _grow(self, layer, net, isl) -> bool:
        """Grow one island below the minimum area; False if it cannot."""
        amin = self._area_min(layer)
        bb = R(min(r.x0 for r in isl), min(r.y0 for r in isl),
               max(r.x1 for r in isl), max(r.y1 for r in isl))
        # grow along y (Metal1 stubs) or along the track (Metal2/3: a
        # wire-wide piece through the island), or both ways for Metal2/3
        opts = []
        need = snap_up(amin / (bb.x1 - bb.x0) - (bb.y1 - bb.y0) + 0.01)
        vert = [R(bb.x0, bb.y0 - d, bb.x1, bb.y1 + need - d)
                for d in _splits(need)]
        if layer != "m1":
            hw = self.m2_hw if layer == "m2" else self.m3_hw
            # on the track nearest the island's centre (a piece off the
            # track would leave a neck narrower than the wire)
            yc = min(self.ys.values(),
                     key=lambda y: abs(y - (bb.y0 + bb.y1) / 2))
            length = area_run(amin, 2 * hw)
            grow = max(0.0, length - (bb.x1 - bb.x0))
            opts += [R(bb.x0 - d, yc - hw, bb.x1 + grow - d, yc + hw)
                     for d in _splits(grow)]
        opts += vert
        for o in opts:
            if not self._ok(layer, net, o):
                continue
            if layer == "m1":
                mo = R(self.W - o.x1, o.y0, self.W - o.x0, o.y1)
                mnet = self._net_at(mo)
                if mnet is None or not self._ok("m1", mnet, mo):
                    continue
                self._put("m1", net, o)
                if mo != o:
                    self._put("m1", mnet, mo)
            else:
                self._put(layer, net, o)
            return True
        return False

    def _small_islands(self, layer, net):
        own = [r for n, r in self.out.shapes[layer] if n == net]
        amin = self._area_min(layer)
        # an island holding one rectangle of the minimum area is large
        # enough whatever else it holds (the exact area is the slow part)
        return [isl for isl in _islands(own)
                if all((r.x1 - r.x0) * (r.y1 - r.y0) < amin - 1e-9
                       for r in isl) and _area(isl) < amin - 1e-9]

    def _min_areas(self):
        """Grow Metal islands below the minimum area rule (Metal1 islands in
        mirrored pairs, so the mirror image holds)."""
        for layer in self.AREA_LAYERS:
            for net in sorted({n for n, _ in self.out.shapes[layer]}):
                for isl in self._small_islands(layer, net):
                    if self._grow(layer, net, isl):
                        continue
                    if layer == "m2" and self._drop_dangling_pad(net, isl):
                        continue
                    raise RouteError(f"{layer} island of net {net} is below "
                                     "the minimum area", self.steps)

    def _drop_dangling_pad(self, net, isl) -> bool:
        """A lone Via1 pad on a net with one terminal (the mirror of a real
        stub) connects nothing: remove its Via1 and Metal2, keep the Metal1
        stub that mirrors the partner's."""
        if len(isl) != 1 or sum(t.net == net for t in self.terms) != 1 or \
                net in self.ports:
            return False
        pad = isl[0]
        vias = [(n, v) for n, v in self.out.shapes["v1"]
                if n == net and pad.gap(v) < 0]
        for item in vias:
            self.out.shapes["v1"].remove(item)
        self.out.shapes["m2"].remove((net, pad))
        return True

    def _net_at(self, rect):
        """The net of the Metal1 that rect overlaps (for mirrored growth)."""
        for n, s in self.board.near("m1", rect):
            if rect.gap(s) < 0:
                return n
        return None

