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
"""
from __future__ import annotations

import bisect
import heapq
import itertools
from dataclasses import dataclass, field
from typing import NamedTuple

from ..arch import (DATA_FREE_NETS, PIN_MIN_LEN, QUIET_TRACKS, SHIELD_TRACKS,
                    TRACK, arch)
from ..rules import area_run, rules, snap_up

LAYERS = ("m1", "m2", "m3", "v1", "v2")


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


class Rect(NamedTuple):
    """A rectangle (um); a tuple, so that hashing it is cheap."""
    x0: float
    y0: float
    x1: float
    y1: float

    def gap(self, o: "Rect") -> float:
        """Projected separation (max of x and y gaps); < 0 when overlapping."""
        return max(o.x0 - self.x1, self.x0 - o.x1, o.y0 - self.y1,
                   self.y0 - o.y1)

    def contains(self, x: float, y: float) -> bool:
        return self.x0 - 1e-9 <= x <= self.x1 + 1e-9 and \
            self.y0 - 1e-9 <= y <= self.y1 + 1e-9


def R(x0, y0, x1, y1) -> Rect:
    return Rect(round(min(x0, x1), 6), round(min(y0, y1), 6),
                round(max(x0, x1), 6), round(max(y0, y1), 6))


@dataclass
class Terminal:
    net: str
    x: float
    ylo: float      # Metal1 already drawn over the terminal (contacts/pad)
    yhi: float
    kind: str       # 'sd' or 'gate'
    block: str      # 'n' or 'p'
    partner: "Terminal" = field(default=None, repr=False, compare=False)
    access: int = None   # track of its stub, once drawn
    #: a dummy's gate, tied down to the ptap ring (VSS): the height its
    #: Metal1 stub reaches to cover the ring's contact.  The stub is drawn
    #: with its partner's, both reaching the partner's track and this
    #: height (so Metal1 stays a mirror image), or alone when the partner is
    #: tied too.
    tie: float = None

    def __hash__(self):
        return id(self)

    def __eq__(self, o):
        return self is o


@dataclass
class Routed:
    shapes: dict = field(default_factory=lambda: {k: [] for k in LAYERS})
    pins: dict = field(default_factory=dict)  # net -> Rect on Metal2
    mirrored: bool = False    # Y and Y_N routed as mirror images
    #: every net routed as the mirror image of its twin (or of itself)
    mirror_nets: set = field(default_factory=set)
    #: the symmetry level routed at (docs/architecture.md, Symmetry)
    level: int = 0

    @property
    def m1(self):
        return self.shapes["m1"]

    @property
    def m2(self):
        return self.shapes["m2"]


SPACE = {}
WIDTH = {}


def _width(layer):
    if not WIDTH:
        r = rules()
        WIDTH.update(m1=r.m1_w, m2=r.m2_w, m3=r.m3_w)
    return WIDTH[layer]



def _space(layer):
    if not SPACE:
        r = rules()
        SPACE.update(m1=r.m1_s, m2=r.m2_s, m3=r.m3_s, v1=r.via1_s,
                     v2=r.via2_s)
    return SPACE[layer]


class Board:
    """Shapes drawn so far, with rule-aware legality checks.

    Shapes are binned on a coarse grid so a check only looks at neighbours.
    """
    BIN = 1.0

    def __init__(self):
        self.shapes = {k: [] for k in LAYERS}
        self.bins = {k: {} for k in LAYERS}
        # answers of ok(), forgotten when a shape is added or removed in
        # one of the bins the answer looked at
        self.memo = {}
        self.memo_bins = {k: {} for k in LAYERS}

    def copy(self) -> "Board":
        """An independent copy (the checks' answers are not copied: that
        costs more than asking again)."""
        b = Board()
        b.shapes = {k: list(v) for k, v in self.shapes.items()}
        b.bins = {k: {i: list(v) for i, v in d.items()}
                  for k, d in self.bins.items()}
        return b

    def _forget(self, layer, rect):
        mb = self.memo_bins[layer]
        for k in self._keys(rect):
            for key in mb.pop(k, ()):
                self.memo.pop(key, None)

    def _keys(self, rect: Rect, grow: float = 0.25):
        b = self.BIN
        for i in range(int((rect.x0 - grow) // b),
                       int((rect.x1 + grow) // b) + 1):
            for j in range(int((rect.y0 - grow) // b),
                           int((rect.y1 + grow) // b) + 1):
                yield i, j

    def add(self, layer, net, rect):
        lst = self.shapes[layer]
        idx = len(lst)
        lst.append((net, rect))
        bins = self.bins[layer]
        for k in self._keys(rect):
            bins.setdefault(k, []).append(idx)
        self._forget(layer, rect)

    def truncate(self, layer, n):
        lst, bins = self.shapes[layer], self.bins[layer]
        for idx in range(n, len(lst)):
            for k in self._keys(lst[idx][1]):
                bins[k].remove(idx)
            self._forget(layer, lst[idx][1])
        del lst[n:]

    def near(self, layer, rect):
        lst, bins = self.shapes[layer], self.bins[layer]
        seen = set()
        for k in self._keys(rect, 0.0):
            for idx in bins.get(k, ()):
                if idx not in seen:
                    seen.add(idx)
                    yield lst[idx]

    def ok(self, layer: str, net: str, rect: Rect) -> bool:
        # The nets closer to rect than the space hold for whichever net
        # asks (the router asks about the same shapes for net after net):
        # none near is legal, another net near is not; only the net's own
        # metal near needs the full check.
        key = (layer, rect)
        near = self.memo.get(key)
        if near is None:
            near = self.memo[key] = self._near_nets(layer, rect)
            self._remember(layer, rect, key)
        if not near:
            return True
        if len(near) > 1 or net not in near:
            return False
        key = (layer, net, rect)
        v = self.memo.get(key)
        if v is None:
            v = self.memo[key] = self._ok(layer, net, rect)
            self._remember(layer, rect, key)
        return v

    def _remember(self, layer, rect, key):
        mb = self.memo_bins[layer]
        for k in self._keys(rect, 0.0):
            mb.setdefault(k, set()).add(key)

    def _near_nets(self, layer: str, rect: Rect) -> frozenset:
        sp = _space(layer) - 1e-9
        x0, y0, x1, y1 = rect.x0, rect.y0, rect.x1, rect.y1
        return frozenset(n for n, s in self.near(layer, rect)
                         if max(s.x0 - x1, x0 - s.x1, s.y0 - y1,
                                y0 - s.y1) < sp)

    def _ok(self, layer: str, net: str, rect: Rect) -> bool:
        sp = _space(layer)
        x0, y0, x1, y1 = rect.x0, rect.y0, rect.x1, rect.y1
        close_same = []
        for n, s in self.near(layer, rect):
            g = max(s.x0 - x1, x0 - s.x1, s.y0 - y1, y0 - s.y1)
            if n == net:
                if layer in ("v1", "v2"):
                    if g < sp - 1e-9 and rect != s:
                        return False
                elif 1e-9 < g < sp - 1e-9:
                    close_same.append(s)
                elif g <= 1e-9:
                    # joined pieces: the joint must be a full wire wide,
                    # or the merged polygon has a neck below the min width
                    ox = min(x1, s.x1) - max(x0, s.x0)
                    oy = min(y1, s.y1) - max(y0, s.y0)
                    if max(ox, oy) < _width(layer) - 1e-9:
                        return False
            elif g < sp - 1e-9:
                return False
        # Metal of the same net closer than the space is fine only where the
        # gap between the two pieces is filled by the net's metal (otherwise
        # the merged polygon has a notch the space rule forbids).
        for s in close_same:
            gx0, gx1 = sorted((max(x0, s.x0), min(x1, s.x1)))
            gy0, gy1 = sorted((max(y0, s.y0), min(y1, s.y1)))
            if not any(n == net and t.x0 <= gx0 + 1e-9 and t.x1 >= gx1 - 1e-9
                       and t.y0 <= gy0 + 1e-9 and t.y1 >= gy1 - 1e-9
                       for n, t in self.near(layer, rect)):
                return False
        return True


class CellRouter:
    def __init__(self, width: float, terminals: list, fixed: list,
                 ports: set, clock_nets: set, pair_outputs: int = 1,
                 inputs: set = frozenset(), fixed_cache: dict = None,
                 clocks_first: bool = False, quiet_crossings: bool = False):
        self.clocks_first = clocks_first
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
        # the drawing state (board, output, bans) is set up by the first
        # run's _fixed: drawn afresh, or restored from fixed_cache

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

    def _access(self, t: Terminal):
        """States through which terminal t joins Metal2: state -> (cost,
        shapes).  A new stub comes with its partner's mirrored stub."""
        ci = self.cidx[t.x]
        if t.access is not None:
            return {("m2", ci, t.access): (0.0, [])}
        out = {}
        mid = (t.ylo + t.yhi) / 2
        p = t.partner
        for k in self.reach[t.block]:
            if p.access is not None and p.access != k:
                continue
            if self._shielded("m2", t.net, k) or \
                    self._shielded("m2", p.net, k) and p.tie is None:
                continue
            mine = [(lay, t.net, rr) for lay, rr in self._stub(t, k)]
            if p.tie is not None and p.access is None:
                # up to the tied partner's ring contact, and its mirror
                m1 = mine[0][2]
                m1 = R(m1.x0, m1.y0, m1.x1, max(m1.y1, p.tie))
                mine[0] = ("m1", t.net, m1)
                theirs = [("m1", p.net, R(p.x - (t.x - m1.x0), m1.y0,
                                          p.x + (m1.x1 - t.x), m1.y1))]
            else:
                theirs = [] if (p is t or p.access is not None) else \
                    [(lay, p.net, rr) for lay, rr in self._stub(p, k)]
            shapes = mine + theirs
            if not all(self._ok(lay, n, rr) for lay, n, rr in shapes):
                continue
            # the two stubs must keep apart from each other too
            if theirs and not _apart(mine, theirs):
                continue
            c = 2.0 + abs(self.ys[k] - mid) / TRACK
            out[("m2", ci, k)] = (c, [("stub", t, k)] + shapes)
        return out

    # ------------------------------------------------------------ search
    def _nbrs(self, st):
        """The moves out of a state that do not depend on the net or on
        what is drawn: (cost, next state, layer, shape, column or track)
        along the track, along the column, and the Via2 hop's shapes (or
        None), each kept only where it lies inside the cell's routing
        area."""
        v = self._nb.get(st)
        if v is None:
            layer, ci, k = st
            x, y = self.cols[ci], self.ys[k]
            along, jogs = [], []
            for dc in (-1, 1):
                if 0 <= ci + dc < len(self.cols):
                    x2 = self.cols[ci + dc]
                    rect = self.seg(layer, x, y, x2, y)
                    if self._inside(layer, rect):
                        along.append((abs(x2 - x) / TRACK *
                                      (1 if layer == "m2" else 3),
                                      (layer, ci + dc, k), rect, ci + dc))
            for dk in (-1, 1):
                if k + dk in self.ys:
                    rect = self.seg(layer, x, y, x, self.ys[k + dk])
                    if self._inside(layer, rect):
                        jogs.append((1.5 if layer == "m2" else 3.0,
                                     (layer, ci, k + dk), rect, k + dk))
            via = self._via2(x, y)
            if not all(self._inside(lay, rr) for lay, rr in via):
                via = None
            other = "m3" if layer == "m2" else "m2"
            v = self._nb[st] = (along, jogs, via, (other, ci, k))
        return v

    def _moves(self, net, st):
        layer, ci, k = st
        along, jogs, via, hop = self._nbrs(st)
        ok = self._ok_inside
        out = []
        m2 = layer == "m2"
        if not (m2 and (self._shielded(layer, net, k) or
                        self._quiet(layer, net, k))) and \
                not (net == self._xnet and k in QUIET_TRACKS):
            for c, st2, rect, ci2 in along:
                if ok(layer, net, rect):
                    if m2:
                        c += self._covers(net, ci2, k)
                    out.append((c, st2, [(layer, net, rect)]))
        for c, st2, rect, k2 in jogs:
            if m2 and self._reserved(net, ci, k, k2):
                continue
            if ok(layer, net, rect):
                out.append((c, st2, [(layer, net, rect)]))
        if via is not None and not self._shielded("m2", net, k) and \
                all(ok(lay, net, rr) for lay, rr in via):
            out.append((8.0, hop, [(lay, net, rr) for lay, rr in via]))
        return out

    def _covers(self, net, ci, k) -> float:
        """Cost of Metal2 over a column at track k: it takes that track from
        the column's terminals that still wait for a stub."""
        c = 0.0
        for t in self.col_terms[ci]:
            if t.net != net and t.access is None and \
                    (k <= self.a.stub_split) == (t.block == "n"):
                c += 3.0
        return c

    def _reserved(self, net, ci, k0, k1) -> bool:
        """A Metal2 jog along a column would take the only way out of a
        terminal there that has no stub yet: keep such columns free."""
        ks = self.a.stub_split
        for t in self.col_terms[ci]:
            if t.net == net or t.access is not None:
                continue
            if (t.block == "n" and min(k0, k1) <= ks) or \
                    (t.block == "p" and max(k0, k1) > ks):
                return True
        return False

    def _dijkstra(self, net, starts, goals):
        """A* from the start states to the cheapest goal state."""
        if not goals:
            return None
        # admissible estimate: the cheapest moves are Metal2 along a track
        # (1 per track pitch) and Metal2 jogs (1.5 per track), and a goal
        # costs at least its own stub
        h = _Estimate(self.cols, goals)
        dist, prev, heap = {}, {}, []
        cnt = itertools.count()
        for st, (c, shapes) in starts.items():
            if c < dist.get(st, 1e18):
                dist[st] = c
                prev[st] = (None, shapes)
                heapq.heappush(heap, (c + h[st[1:]], next(cnt), st))
        best, found = 1e18, None
        while heap:
            f, _, st = heapq.heappop(heap)
            if f >= best:
                break
            self.steps += 1
            d = dist[st]
            if f > d + h[st[1:]] + 1e-9:
                continue
            if st in goals and d + goals[st][0] < best:
                best, found = d + goals[st][0], st
            for c, st2, shapes in self._moves(net, st):
                nd = d + c
                if nd < dist.get(st2, 1e18) and nd < best:
                    dist[st2] = nd
                    prev[st2] = (st, shapes)
                    heapq.heappush(heap, (nd + h[st2[1:]], next(cnt), st2))
        if found is None:
            return None
        path = list(goals[found][1])
        st = found
        while st is not None:
            p, shapes = prev[st]
            path += shapes
            st = p
        return path

    def _commit(self, path):
        """Draw a path (stubs included).  If two of its own shapes clash -
        the search checks each step against what is drawn, not against the
        rest of its own path - undo it and return the clashing shape."""
        mark = {k: len(v) for k, v in self.board.shapes.items()}
        stubs = []
        for item in path:
            if item[0] == "stub":
                stubs.append(item)
                continue
            lay, net, rect = item
            if not self._ok(lay, net, rect):
                for k, n in mark.items():
                    self.board.truncate(k, n)
                    del self.out.shapes[k][n:]
                return (lay, rect)
            self._put(lay, net, rect)
        for _, t, k in stubs:
            t.access = k
            t.partner.access = k
        return None

    def _undo(self, mark, access):
        for k, n in mark.items():
            self.board.truncate(k, n)
            del self.out.shapes[k][n:]
        for t, a in access.items():
            t.access = a

    def _path_areas(self, net, path):
        """Grow the Metal2/3 islands a new path left below the minimum area
        (a pad under a Via2 hop); if one cannot grow, return a Via2 of it to
        ban, so the search hops elsewhere."""
        for layer in ("m2", "m3"):
            for isl in self._small_islands(layer, net):
                if self._grow(layer, net, isl):
                    continue
                for item in path:
                    if item[0] == "v2" and any(item[2].gap(r) < 0
                                               for r in isl):
                        return ("v2", item[2])
        return None

    def _nodes(self, net, anchor):
        """Metal2/Metal3 grid nodes of the piece of the net that holds the
        anchor shape (the tree built so far, not stubs still waiting)."""
        tree = next(isl for isl in connectivity(self.out.shapes, net)
                    if anchor in isl)
        out = {}
        for lay, rect in tree:
            if lay not in ("m2", "m3"):
                continue
            for ci, x in enumerate(self.cols):
                if not rect.x0 - 1e-9 <= x <= rect.x1 + 1e-9:
                    continue
                for k, y in self.ys.items():
                    if rect.contains(x, y):
                        out[(lay, ci, k)] = (0.0, [])
        return out

    def _connect(self, net, terms, seed) -> bool:
        """Connect the terminals of one net (and a seed Metal2 piece)."""
        pending = list(terms)
        if seed:
            anchor = ("m2", seed)
        else:
            t0 = pending.pop(0)
            anchor = ("m1", self._term_rect(t0))
            # the first stub goes towards the middle of the net's terminals
            ym = sorted((t.ylo + t.yhi) / 2 for t in terms)[len(terms) // 2]
            for _ in range(20):
                acc = self._access(t0)
                if not acc:
                    return False
                st, (c, shapes) = min(
                    acc.items(), key=lambda kv: (
                        kv[1][0] + abs(self.ys[kv[0][2]] - ym) / TRACK, kv[0]))
                clash = self._commit(shapes)
                if clash is None:
                    break
                self.banned.add(clash)
            else:
                return False
        while pending:
            def goals():
                out = {}
                for t in pending:
                    for st, (c, shapes) in self._access(t).items():
                        if st not in out or out[st][0] > c:
                            out[st] = (c, shapes + [("t", t)])
                return out
            path = self._search(net, lambda: self._nodes(net, anchor), goals)
            if path is None:
                return False
            pending.remove(next(p[1] for p in path if p[0] == "t"))
        return True

    def _search(self, net, starts, goals):
        """Find a path from starts() to goals() and draw it; a path that
        clashes (with itself, or leaves a Metal2/3 island below the minimum
        area) is banned at the clash and searched again.  Returns the drawn
        path, or None."""
        for _ in range(20):
            path = self._dijkstra(net, starts(), goals())
            if path is None:
                return None
            mark = {k: len(v) for k, v in self.board.shapes.items()}
            access = {t: t.access for t in self.terms}
            clash = self._commit([p for p in path if p[0] != "t"])
            if clash is None:
                clash = self._path_areas(net, path)
                if clash is None:
                    return path
                self._undo(mark, access)
            self.banned.add(clash)
        return None

    def _pin(self, net, min_len) -> bool:
        """Make sure a port has a Metal2 piece at least min_len long."""
        # horizontal pieces and via pads, as wire-wide rows on their tracks
        segs = []
        for n, r in self.out.shapes["m2"]:
            if n != net or r.y1 - r.y0 > 2 * self.m2_end + 1e-6:
                continue
            yc = round((r.y0 + r.y1) / 2, 6)
            segs.append(R(r.x0, yc - self.m2_hw, r.x1, yc + self.m2_hw))
        rows = [c for c in _merge_rows(sorted(segs))
                if not self._quiet("m2", net, round((c.y0 + c.y1) / 2 /
                                                    TRACK))]
        if not rows:
            return False
        step = 10 * self.r.grid
        cands = []
        for c in rows:
            n = int(round((c.x1 - c.x0 + min_len) / step))
            for i in range(n + 1):
                a = round(c.x0 - min_len + i * step, 6)
                lo, hi = a, round(a + min_len, 6)
                if hi < c.x0 or lo > c.x1:
                    continue
                lo, hi = min(lo, c.x0) if hi < c.x1 else lo, hi
                w = R(lo, c.y0, max(hi, lo + min_len), c.y1)
                ext = max(0.0, c.x0 - w.x0) + max(0.0, w.x1 - c.x1)
                cands.append((ext, -(c.x1 - c.x0), w, c))
        for ext, _, w, c in sorted(cands):
            if self._take_pin(net, w):
                return True
        return False

    def _pin_room(self, net, w) -> bool:
        """Whether a router can reach the Metal2 rectangle w as the net's
        pin: it comes down from Metal3 through a Via2, so no Metal3 may lie
        over w or within a space of a Via2's pad on it, and a Via2 pad may
        stand across w (the via's Metal2 end enclosure along y), so other
        nets' Metal2 keeps a space from that."""
        reach = self.r.m3_s + self.m3_end - self.m3_hw
        if any(w.gap(q) < reach - 1e-9 for _, q in self.board.near("m3", w)):
            return False
        room = self._fat(w)
        return not any(n != net and room.gap(q) < self.r.m2_s - 1e-9
                       for n, q in self.board.near("m2", room))

    def _take_pin(self, net, w) -> bool:
        """Make the Metal2 rectangle w (a piece of a track) the net's pin if
        a router can reach it.  Where it can, the pin is drawn as tall as a
        Via2 pad (w grown by the pad's end enclosure on both sides): a pad
        the block's router drops anywhere on it then lies inside it, and
        can form no notch with the net's own Via1 pads, which stand as far
        across the track (a 0.165 um notch between the two was CLA4's
        M2.b).  Where that would make a notch itself, the pin is w."""
        reach = self.r.m3_s + self.m3_end - self.m3_hw
        if not self._pin_room(net, w):
            return False
        room = pin = self._fat(w)
        if not self._ok("m2", net, pin):
            pin = w
            if not self._on_own_metal(net, w) and not self._ok("m2", net, w):
                return False
        self._put("m2", net, pin)
        self.out.pins[net] = pin
        # keep later Metal3 off the pin, and later Metal2 of other nets a
        # space from a Via2 pad on a pin drawn thin
        self.board.add("m3", "__pin__", R(w.x0, w.y0 - reach + self.r.m3_s,
                                          w.x1, w.y1 + reach - self.r.m3_s))
        if pin is w:
            self.board.add("m2", net, room)
        return True

    def _pin_route(self, net, min_len, by) -> bool:
        """A pin where the net's own metal has no room for one: a path from
        the net to a free stretch of min_len on a track (the stretch drawn
        with it), found by the router's search."""
        ts = by.get(net, [])
        if not ts or ts[0].access is None:
            return False
        wins = {}
        n = len(self.cols)
        for k, y in self.ys.items():
            if self._shielded("m2", net, k) or self._quiet("m2", net, k) or \
                    not self.a.tracks.start <= k < self.a.tracks.stop:
                continue
            for ci, x in enumerate(self.cols):
                # the stretch from this column to the right, else to the left
                right = [cj for cj in range(ci + 1, n) if self.cols[cj] - x +
                         2 * self.m2_hw >= min_len]
                left = [cj for cj in range(ci - 1, -1, -1) if x -
                        self.cols[cj] + 2 * self.m2_hw >= min_len]
                for cj in right[:1] + left[:1]:
                    w = self.seg("m2", x, y, self.cols[cj], y)
                    if self._ok("m2", net, w) and \
                            self._ok("m2", net, self._fat(w)) and \
                            self._pin_room(net, w):
                        wins[("m2", ci, k)] = (1.0, [("m2", net, w)])
                        break
        if not wins:
            return False
        mark = self._mark()
        anchor = ("m1", self._term_rect(ts[0]))
        path = self._search(net, lambda: self._nodes(net, anchor),
                            lambda: dict(wins))
        if path is None:
            return False
        goal = {v[1][0][2] for v in wins.values()}
        w = next(rr for lay, _, rr in (p for p in path if len(p) == 3)
                 if lay == "m2" and rr in goal)
        if self._take_pin(net, w):
            return True
        self._rollback(mark)
        return False

    def _fat(self, w):
        """A pin's track piece grown to the height of a Via2 pad."""
        pad = self.pad("m2", 0.0, 0.0)
        over = round((pad.y1 - pad.y0 - (2 * self.m2_hw)) / 2, 6)
        return R(w.x0, w.y0 - over, w.x1, w.y1 + over)

    def _pin_mirror(self, net, twin, before) -> bool:
        """The net's pin as the mirror image of its twin's, with the mirror
        image of what the twin's pin added since ``before`` (a path to it,
        an extension).  Leaves nothing drawn when it cannot be done."""
        mark = self._mark()
        w = self.out.pins[twin]
        yc = round((w.y0 + w.y1) / 2, 6)
        m = R(round(self.W - w.x1, 6), yc - self.m2_hw,
              round(self.W - w.x0, 6), yc + self.m2_hw)
        if self._mirror_copy(twin, net, before) and \
                self._on_own_metal(net, m) and self._take_pin(net, m):
            return True
        self._rollback(mark)
        return False

    def _on_own_metal(self, net, w) -> bool:
        """Whether the net's Metal2 covers the rectangle w (along its
        track, pieces joined end to end)."""
        rows = _merge_rows(sorted(
            R(r.x0, w.y0, r.x1, w.y1) for n, r in self.out.shapes["m2"]
            if n == net and r.y0 <= w.y0 + 1e-9 and r.y1 >= w.y1 - 1e-9))
        return any(c.x0 <= w.x0 + 1e-9 and c.x1 >= w.x1 - 1e-9 for c in rows)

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
            if failed is None:
                self.out.level = self.pair_outputs
                self._min_areas()
                for n in set(by) - {"VSS", "VNW"}:
                    if len(connectivity(self.out.shapes, n)) != 1:
                        raise RouteError(f"net {n} left in pieces (router "
                                         "defect)", self.steps)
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
                    net not in self.out.pins and not self._any_pin(net, by):
                return net
            done.add(net)
        return None

    @staticmethod
    def fixed_key(level: int, clocks_first: bool = False) -> tuple:
        """What the part routed before the order is read depends on: the
        outputs' pair (levels 1-3), the clocks' mirrored branches (2 and
        3) and which of the two comes first."""
        return (min(level, 2), clocks_first and level > 1)

    def _fixed(self, by):
        """Draw the clock rails and the nets routed before the order is
        read: Y and Y_N as mirror images of each other and, at level 2 and
        above, each clock's branches as their own mirror image.  It does
        not depend on the order, and levels 2 and 3 draw the same: it is
        drawn once per placement and key, kept in fixed_cache (a snapshot,
        or the net that failed) and restored for every other order and
        level.  With clocks_first the clocks' branches come before the
        outputs' pair (each can wall in the other).  Returns the set of
        nets drawn, or the net that failed."""
        key = self.fixed_key(self.pair_outputs, self.clocks_first)
        lvl = key[0]
        got = self.fixed_cache.get(key)
        if isinstance(got, str):
            self._fixed_part = True
            return got
        if got is not None:
            self._restore(got)
            self._fixed_part = False
            return set(got["paired"])
        self._reset()
        clock = {}
        for net in sorted(self.clock_nets):
            clock[net] = self._clock_rail(net)
            self._put("m2", net, clock[net])
            self.out.pins[net] = clock[net]
        paired = set()
        self._fixed_part = True
        self.out.mirror_nets = {n for n in self.clock_nets if not by.get(n)}
        failed = None
        if lvl and self._twin("Y", by) == "Y_N":
            steps = ["pair", "clocks"] if lvl > 1 else ["pair"]
            if self.clocks_first:
                steps.reverse()
            for step in steps:
                if step == "pair":
                    if not self._pair("Y", "Y_N", by):
                        failed = "Y"
                        break
                    paired |= {"Y", "Y_N"}
                    self.out.mirrored = True
                    self.out.mirror_nets |= {"Y", "Y_N"}
                    continue
                for net in sorted(self.clock_nets):
                    ts = by.get(net, [])
                    if not ts or self._twin(net, by) != net:
                        continue
                    if not self._self_mirror(net, ts, clock[net]):
                        failed = net
                        break
                    paired.add(net)
                    self.out.mirror_nets.add(net)
                if failed:
                    break
        if failed is not None:
            self.fixed_cache[key] = failed
            return failed
        self.fixed_cache[key] = self._snapshot(paired)
        self._fixed_part = False
        return paired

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

    def _any_pin(self, net, by) -> bool:
        """A pin on the net's own metal, or at the end of a path to room
        for one."""
        return self._pin(net, PIN_MIN_LEN) or \
            self._pin_route(net, PIN_MIN_LEN, by)

    def _mirror_net(self, net, by, paired, done) -> bool:
        """Route a data net and its twin (the net its terminals' partners
        carry: A_N for A in an inverter, M's balancing node MB, or the net
        itself) as mirror images, pins included, so that every net of the
        cell sees of its neighbours what its twin sees of theirs: the
        couplings that tell the data apart (an input falling next to the
        high output, an internal node next to a clock) come in equal
        pairs.  Leaves nothing drawn and returns False when it cannot be
        done (the net is then routed freely)."""
        twin = self._twin(net, by)
        if twin is None or net in self.clock_nets or twin in paired or \
                twin in done:
            # (a twin routed freely already: nothing of it to mirror)
            return False
        mark, pins = self._mark(), dict(self.out.pins)
        if twin == net:
            ok = self._self_pair(net, by.get(net, []))
        else:
            ok = self._pair(net, twin, by)
        if ok and net in self.ports:
            # the twin's pin mirrors the net's where it can; a pin found
            # elsewhere costs less symmetry than routing both nets freely
            before = {k: len(v) for k, v in self.out.shapes.items()}
            ok = self._any_pin(net, by) and (
                twin == net or twin not in self.ports or
                self._pin_mirror(twin, net, before) or
                self._any_pin(twin, by))
        if not ok:
            self._rollback(mark)
            self.out.pins = pins
            return False
        paired.update((net, twin))
        self.out.mirror_nets.update((net, twin))
        return True

    def _self_pair(self, net, ts) -> bool:
        """A net that is its own mirror image: the left half's terminals
        (and those on the axis) joined inside the left half, the tree copied
        mirrored, and the halves joined across the axis (through an axis
        terminal, or by one crossing)."""
        if any(abs(t.x - self.W / 2) < 1e-6 for t in ts):
            return self._self_mirror(net, ts, None)
        mark = self._mark()
        gap = max(self.r.m1_s, self.r.m2_s, self.r.m3_s) / 2
        left = [t for t in ts if t.x < self.W / 2]
        right = [t for t in ts if t.x > self.W / 2]
        if left and self._self_mirror(net, ts, None, self.W / 2 - gap) and \
                (not right or self._join(net, left[0], right[0])):
            return True
        self._rollback(mark)
        return False

    # ------------------------------------------------------------ symmetry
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

    def _twin(self, net, by):
        """The net whose terminals mirror net's (net itself for a net that
        is its own mirror image), or None."""
        ts = by.get(net, [])
        nets = {t.partner.net for t in ts}
        if len(nets) != 1:
            return None
        (b,) = nets
        if b in ("VSS", "VNW"):
            return None
        if b != net and {t.partner.net for t in by.get(b, [])} != {net}:
            return None
        return b

    def _pair(self, y, yn, by) -> bool:
        """Route two nets whose terminals mirror each other's (Y and Y_N:
        what a clock sees of one it must see of the other,
        zadiab.char.coupling) as mirror images: each net's left-half
        terminals are joined inside the left half and the tree is copied,
        mirrored, for the other net; then each
        net joins its two halves across the axis (the only pieces that are
        not mirror images: two nets that swap sides must cross, and a
        crossing cannot be its own mirror image).  Leaves nothing drawn
        when it cannot be done."""
        ty, tn = by.get(y, []), by.get(yn, [])
        if any(abs(t.x - self.W / 2) < 1e-6 for t in ty + tn):
            return False
        mark = self._mark()
        gap = max(self.r.m1_s, self.r.m2_s, self.r.m3_s) / 2
        half = self.W / 2 - gap
        ok = True
        for a, b in ((y, yn), (yn, y)):
            left = [t for t in by[a] if t.x < self.W / 2]
            if not left:
                continue
            before = {k: len(v) for k, v in self.out.shapes.items()}
            self.bound = (a, half, ())
            done = self._connect(a, left, False)
            self.bound = None
            if not done or not self._mirror_copy(a, b, before):
                ok = False
                break
        if ok:
            for a in (y, yn):
                right = [t for t in by[a] if t.x > self.W / 2]
                left = [t for t in by[a] if t.x < self.W / 2]
                if right and left and not self._join(a, left[0], right[0]):
                    ok = False
                    break
        if not ok:
            self._rollback(mark)
        return ok

    def _self_mirror(self, net, ts, rail, bound=None) -> bool:
        """Route a net that is its own mirror image (a clock's branches):
        the terminals of the left half and of the axis are joined to the
        rail inside the left half (a shape may cross the axis by half a
        wire, to reach an axis terminal), and the tree is copied, mirrored,
        for the right half, whose stubs the left's drew already.  bound:
        how far right the left half's tree may reach (default: half a wire
        past the axis).  Leaves nothing drawn when it cannot be done."""
        mark = self._mark()
        before = {k: len(v) for k, v in self.out.shapes.items()}
        left = [t for t in ts if t.x <= self.W / 2 + 1e-6]
        reach = max(self.m1p[0], self.m2_hw, self.m3_hw)
        # past the bound only the right half's stubs, which the left's
        # draw as their mirror images
        stubs = {(lay, r) for t in ts if t.x > self.W / 2 + 1e-6
                 for k in self.reach[t.block] for lay, r in self._stub(t, k)}
        self.bound = (net, self.W / 2 + reach if bound is None else bound,
                      stubs)
        done = self._connect(net, left, rail)
        self.bound = None
        if done and self._mirror_copy(net, net, before):
            return True
        self._rollback(mark)
        return False

    def _mirror_copy(self, a, b, before) -> bool:
        """Draw, for net b, the mirror image of what net a gained since
        ``before`` (the partner stubs are there already)."""
        have = {(lay, n, (round(r.x0, 4), round(r.y0, 4), round(r.x1, 4),
                          round(r.y1, 4)))
                for lay, lst in self.out.shapes.items() for n, r in lst}
        new = [(lay, r) for lay, lst in self.out.shapes.items()
               for n, r in lst[before[lay]:] if n == a]
        for lay, r in new:
            m = R(round(self.W - r.x1, 6), r.y0, round(self.W - r.x0, 6),
                  r.y1)
            key = (lay, b, (round(m.x0, 4), round(m.y0, 4), round(m.x1, 4),
                            round(m.y1, 4)))
            if key in have:
                continue
            if not self._ok(lay, b, m):
                return False
            self._put(lay, b, m)
            have.add(key)
        return True

    def _join(self, net, t_from, t_to) -> bool:
        """Join the piece of net holding t_from's stub to the one holding
        t_to's, by the router's search."""
        goal = {("m2", self.cidx[t_to.x], t_to.access): (0.0, [])}
        if self.quiet_crossings:
            self._xnet = net
        try:
            return self._search(
                net, lambda: self._nodes(net, ("m1",
                                               self._term_rect(t_from))),
                lambda: goal) is not None
        finally:
            self._xnet = None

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
                                     "the minimum area")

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


class _Estimate(dict):
    """The A* estimate of a state (column, track), computed when first
    asked: over the goals grouped by track and cost (the stub a goal still
    needs), the nearest goal column (bisection) plus 1.5 a track to get
    there plus that cost."""

    def __init__(self, cols, goals):
        super().__init__()
        self.cols = cols
        xs = {}
        for (_, ci, k), (c, _) in goals.items():
            xs.setdefault((k, c), set()).add(cols[ci])
        self.xs = [(k, sorted(v), c) for (k, c), v in xs.items()]

    def __missing__(self, key):
        ci, k = key
        x = self.cols[ci]
        best = 1e18
        for k2, xs, c in self.xs:
            i = bisect.bisect_left(xs, x)
            if i == 0:
                d = abs(xs[0] - x)
            elif i == len(xs):
                d = abs(xs[i - 1] - x)
            else:
                d = min(abs(xs[i - 1] - x), abs(xs[i] - x))
            e = d / TRACK + 1.5 * abs(k - k2) + c
            if e < best:
                best = e
        self[key] = best
        return best


def _apart(a, b) -> bool:
    for la, na, ra in a:
        for lb, nb, rb in b:
            if la == lb and na != nb and ra.gap(rb) < _space(la) - 1e-9:
                return False
    return True


def _merge_rows(segs):
    """Merge horizontal Metal2 pieces that overlap on one track."""
    out = []
    for r in sorted(segs, key=lambda r: (r.y0, r.x0)):
        if out and abs(out[-1].y0 - r.y0) < 1e-9 and \
                abs(out[-1].y1 - r.y1) < 1e-9 and r.x0 <= out[-1].x1:
            o = out[-1]
            out[-1] = R(o.x0, o.y0, max(o.x1, r.x1), o.y1)
        else:
            out.append(r)
    return out


def _splits(need):
    g = rules().grid
    n = int(round(need / g))
    mids = sorted(range(n + 1), key=lambda i: abs(i - n / 2))
    return [round(i * g, 6) for i in mids]


def _islands(rects):
    """Groups of touching rectangles (a sweep along x and a union-find),
    the group holding the last rectangle first."""
    rects = list(rects)
    parent = list(range(len(rects)))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i
    order = sorted(range(len(rects)), key=lambda i: rects[i].x0)
    active = []
    for i in order:
        r = rects[i]
        active = [j for j in active if rects[j].x1 >= r.x0 - 1e-9]
        for j in active:
            if r.gap(rects[j]) <= 0:
                parent[find(i)] = find(j)
        active.append(i)
    groups = {}
    for i in range(len(rects)):
        groups.setdefault(find(i), []).append(i)
    return [[rects[i] for i in g] for g in
            sorted(groups.values(), key=lambda g: -max(g))]


def _area(rects):
    """Area of a union of rectangles (coordinate compression)."""
    xs = sorted({v for r in rects for v in (r.x0, r.x1)})
    ys = sorted({v for r in rects for v in (r.y0, r.y1)})
    a = 0.0
    for i in range(len(xs) - 1):
        for j in range(len(ys) - 1):
            cx, cy = (xs[i] + xs[i + 1]) / 2, (ys[j] + ys[j + 1]) / 2
            if any(r.x0 <= cx <= r.x1 and r.y0 <= cy <= r.y1 for r in rects):
                a += (xs[i + 1] - xs[i]) * (ys[j + 1] - ys[j])
    return a


def connectivity(shapes: dict, net: str) -> list:
    """Islands (lists of (layer, Rect)) of one net's metal, joined by vias."""
    items = [(lay, r) for lay in LAYERS for n, r in shapes[lay] if n == net]
    parent = list(range(len(items)))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    links = {"v1": ("m1", "m2"), "v2": ("m2", "m3")}
    # a sweep along x: only pieces whose x spans meet can touch
    active = []
    for i in sorted(range(len(items)), key=lambda i: items[i][1].x0):
        la, ra = items[i]
        active = [j for j in active if items[j][1].x1 >= ra.x0 - 1e-9]
        for j in active:
            lb, rb = items[j]
            same = la == lb and la[0] == "m"
            via = (la in links and lb in links[la]) or \
                (lb in links and la in links[lb])
            if (same or via) and ra.gap(rb) <= 1e-9:
                parent[find(i)] = find(j)
        active.append(i)
    groups = {}
    for i, it in enumerate(items):
        groups.setdefault(find(i), []).append(it)
    return list(groups.values())
