"""The router's board: the shapes drawn so far and the rule checks on them.

Rectangles (``Rect``), the terminals the router connects (``Terminal``),
what it returns (``Routed``), the ``Board`` that holds every shape drawn
with its spacing and width checks, and the geometry functions over sets of
shapes (islands, areas, connectivity through vias).  Nothing here knows
about nets' routing order, the search or mirroring.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from typing import NamedTuple

from ..rules import rules

LAYERS = ("m1", "m2", "m3", "v1", "v2")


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
    #: the pairs crossed the axis in crossing units, every twin mirrored
    units: bool = False
    #: search steps the router that drew this spent (zadiab.synth.search)
    steps: int = 0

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

