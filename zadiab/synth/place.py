"""Placement: devices into one mirror-symmetric diffusion strip per block.

Every cell has an NMOS strip (inside the ptap ring) and a PMOS strip (inside
the ntap ring).  The true half of a strip lies left of the cell's axis, the
complement half is its mirror image on the right: each finger on the left has
a *twin* of the same kind, role and size at the mirrored place.

Twins: a finger's complement twin has every net replaced by its complement
(X <-> X_N), as in self-dual gates (INV/BUF, MAJ3, XOR3).  Functions that are
not their own dual (AND, OR, XOR2) cannot have such twins; their remaining
fingers pair with the next finger of the same role and size in netlist order
(the netlists list such twins next to each other), unless the netlist
names a device's twin (mirror=).  A finger that is its own
complement twin pairs with another finger of itself or, if its drain and
source are complements (Cx between Y and Y_N), sits on the axis.

Geometry is kept symmetric: a diffusion is shared between neighbours only if
its mirror image is shared too, it is contacted if either it or its mirror
needs a contact, and a VSS diffusion (which drops onto the rail) must mirror a
VSS diffusion.  The left half is ordered as chains of shared diffusion (an
Euler path of its fingers); candidates come out cheapest first (fewest
diffusion breaks) so that the router can try the next one.
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass

from ..arch import arch
from ..cdl import Cell, finger_names
from ..rules import rules

#: Nets whose diffusions are drawn straight onto a rail (not routed).
RAIL_NETS = {"n": "VSS", "p": "VNW"}


class PlaceError(ValueError):
    pass


def mirror_map(nets) -> dict:
    """Net -> its complement (X <-> X_N); nets without one map to themselves."""
    m = {}
    for n in nets:
        if n.endswith("_N") and n[:-2] in nets:
            m[n] = n[:-2]
        elif n + "_N" in nets:
            m[n] = n + "_N"
        else:
            m[n] = n
    return m


#: Nets that are their own twin in every cell: the supplies and the clocks.
SELF_TWIN = {"VSS", "VNW", "VPC", "DISCHG", "EVAL", "CX"}
#: Search nodes twin_nets may spend on one assignment of the inputs.
TWIN_NODES = 20_000


def _bind(m: dict, a: str, b: str) -> bool:
    """Make a and b twins in m (an involution being built); False when m
    already says otherwise."""
    if m.get(a, b) != b or m.get(b, a) != a:
        return False
    m[a], m[b] = b, a
    return True


def _match_devices(devs: list, m: dict, faces: dict, budget: list):
    """Pair every device with a twin (itself, or another device of the
    same kind, role, finger width and count) so that the twin's nets are
    m's images of its nets, extending m over the nets m does not yet
    bind (internal nodes).  Returns the completed m, or None."""
    if not devs:
        return m
    budget[0] -= 1
    if budget[0] < 0:
        return None
    f, rest = devs[0], devs[1:]
    if f.name in faces:
        cands = [g for g in rest if g.name == faces[f.name]]
    else:
        cands = [f] + [g for g in rest if g.name not in faces]
    for g in cands:
        if (g.kind, g.role, g.w, g.n) != (f.kind, f.role, f.w, f.n):
            continue
        for gd, gs in ((g.d, g.s), (g.s, g.d)):
            if g is f and f.n % 2 and not (gd == f.s and f.d != f.s):
                continue        # an odd device's middle finger: the axis
            mm = dict(m)
            if _bind(mm, f.g, g.g) and _bind(mm, f.d, gd) and \
                    _bind(mm, f.s, gs):
                left = rest if g is f else [x for x in rest if x is not g]
                got = _match_devices(left, mm, faces, budget)
                if got is not None:
                    return got
    return None


@dataclass(frozen=True)
class _Dev:
    name: str
    kind: str
    role: str
    w: float
    n: int          # fingers
    d: str
    g: str
    s: str


def _consistent(pairs: list) -> bool:
    """Whether finger pairs (twins) give every net one twin: an involution
    on the nets under which each finger's nets are its twin's, for some
    orientation of each pair."""
    budget = [TWIN_NODES]

    def go(i, m):
        if i == len(pairs):
            return True
        budget[0] -= 1
        if budget[0] < 0:
            return False
        f, g = pairs[i]
        for gd, gs in ((g.d, g.s), (g.s, g.d)):
            mm = dict(m)
            if _bind(mm, f.g, g.g) and _bind(mm, f.d, gd) and \
                    _bind(mm, f.s, gs) and go(i + 1, mm):
                return True
        return False
    return go(0, {})


def twin_nets(cell: Cell, fingers: list) -> dict:
    """The twin of every net: an involution on the cell's nets under which
    every device has a mirror twin (a device of the same kind, role and
    size whose nets are the twins of its nets), so that the mirror-symmetric
    placement and the router's mirrored routing give twin nets the same
    diffusion and the same wiring.

    Y and Y_N are twins, the supplies and clocks their own.  Each input
    pair X/X_N is either a pair of twins (X <-> X_N, as in a self-dual
    gate) or two nets that are each their own twin (XOR2's A and A_N, whose
    internal nodes S1 and S2 are twins only so); internal nodes take the
    twin the devices give them.  The assignment X <-> X_N throughout
    (mirror_map) is kept where it works; otherwise the first assignment of
    the inputs under which every device has a twin, fewest pairs of
    self-twins first and, among those, the one with the most nets that
    are their own twin (such a net - XOR2 x2's S1 and S2 - sees each pair
    of twins alike); if there is none, mirror_map (the devices without a twin are then
    paired by role, and their nets routed freely)."""
    nets = cell.nets
    base = mirror_map(nets)
    faces = {d.name: d.mirror for d in cell.devices if d.mirror}
    per = {}
    for f in fingers:
        per.setdefault(f.device, []).append(f)
    devs = [_Dev(d.name, d.kind, d.role, per[d.name][0].w,
                 len(per[d.name]), d.d, d.g, d.s)
            for d in cell.devices if d.name in per]
    devs = [d for d in devs if (d.d, d.s) != ("VSS", "VSS")]
    for kind in ("n", "p"):
        # the default, as it stands (every net bound)
        if _match_devices([d for d in devs if d.kind == kind], dict(base),
                          faces, [TWIN_NODES]) is None:
            break
    else:
        return base
    pairs = sorted(n for n in nets if n.endswith("_N") and n[:-2] in nets
                   and n != "Y_N")
    pins = set(cell.ports)
    pairs = [n[:-2] for n in pairs if n in pins]
    found = []
    for k in range(1, len(pairs) + 1):
        for fixed in itertools.combinations(pairs, k):
            m = {n: n for n in SELF_TWIN}
            if "Y" in nets and "Y_N" in nets:
                m["Y"], m["Y_N"] = "Y_N", "Y"
            for x in pairs:
                if x in fixed:
                    m[x], m[x + "_N"] = x, x + "_N"
                else:
                    m[x], m[x + "_N"] = x + "_N", x
            for kind in ("n", "p"):
                m = _match_devices([d for d in devs if d.kind == kind], m,
                                   faces, [TWIN_NODES])
                if m is None:
                    break
            if m is not None:
                for n in nets:
                    m.setdefault(n, n)
                own = sum(m[n] == n for n in nets - SELF_TWIN)
                found.append((k, -own, fixed, m))
        if found:
            # the most nets that are their own mirror image: such a net
            # sees each pair of twins alike
            return min(found, key=lambda f: f[:3])[3]
    return base


@dataclass(frozen=True)
class Finger:
    name: str       # finger name, e.g. MP1_2 (zadiab.cdl.finger_names)
    device: str     # netlist device name
    kind: str       # 'n' or 'p'
    d: str
    g: str
    s: str
    w: float        # finger width
    l: float
    role: str

    def flipped(self) -> "Finger":
        return Finger(self.name, self.device, self.kind, self.s, self.g,
                      self.d, self.w, self.l, self.role)


@dataclass(frozen=True)
class Diff:
    """A diffusion region between gates (or at a strip end)."""
    net: str
    x0: float
    x1: float
    contacted: bool
    w: float        # width available for contacts (smallest neighbour)

    @property
    def xc(self) -> float:
        return round((self.x0 + self.x1) / 2, 6)


@dataclass(frozen=True)
class Gate:
    finger: Finger
    xc: float       # centre of the gate


@dataclass
class Strip:
    kind: str
    diffs: list     # Diff, left to right
    gates: list     # Gate, left to right
    actives: list   # (x0, x1, w) Activ rectangles, one per finger
    x0: float       # leftmost Activ edge (axis at 0)
    x1: float
    breaks: int = 0


@dataclass(frozen=True)
class Junction:
    """One side of a finger as drawn: the diffusion's net and the finger's
    share of its area (um2) and perimeter (um)."""
    net: str
    area: float
    perimeter: float


def _outline(strip: Strip, d: Diff) -> tuple:
    """(area, perimeter) of the Activ over a diffusion: the part of the
    strip's Activ between its gate(s) and the strip end or gap.  The
    fingers' Activ rectangles share one edge (the NMOS bottoms, the PMOS
    tops, zadiab.synth.layout), so the outline is a skyline: at every x the
    widest rectangle there.  The perimeter is the whole outline, the edges
    along the gates included (the kit's convention for ps/pd)."""
    xs = sorted({d.x0, d.x1} | {x for a in strip.actives for x in a[:2]
                                if d.x0 < x < d.x1})
    spans = list(zip(xs, xs[1:]))
    hs = [max((w for x0, x1, w in strip.actives
               if x0 < (a + b) / 2 < x1), default=0.0) for a, b in spans]
    if not hs or min(hs) <= 0:
        raise PlaceError(f"diffusion {d.net} at {d.x0}..{d.x1} is not "
                         "covered by Activ")
    area = sum(h * (b - a) for h, (a, b) in zip(hs, spans))
    perim = 2 * (d.x1 - d.x0) + hs[0] + hs[-1] + sum(
        abs(p - q) for p, q in zip(hs, hs[1:]))
    return area, perim


def junctions(strip: Strip) -> dict:
    """Finger name -> (left, right) Junctions of every finger as drawn.  A
    diffusion between two gates is split equally between the two fingers
    (as the kit's model does for the inner diffusions of a multi-finger
    device, and as Magic's extraction does); an end diffusion belongs to
    its one finger."""
    out = {}
    for d in strip.diffs:
        area, perim = _outline(strip, d)
        lft = [g for g in strip.gates
               if abs(g.xc + g.finger.l / 2 - d.x0) < 1e-6]
        rgt = [g for g in strip.gates
               if abs(g.xc - g.finger.l / 2 - d.x1) < 1e-6]
        n = len(lft) + len(rgt)
        if n == 0:
            raise PlaceError(f"diffusion {d.net} at {d.x0}..{d.x1} borders "
                             "no gate")
        j = Junction(d.net, round(area / n, 9), round(perim / n, 9))
        # a gate's left diffusion is its finger's .d, its right one .s
        for g in lft:
            if g.finger.s != d.net:
                raise PlaceError(f"finger {g.finger.name}: source {g.finger.s}"
                                 f" drawn on diffusion {d.net}")
            out.setdefault(g.finger.name, [None, None])[1] = j
        for g in rgt:
            if g.finger.d != d.net:
                raise PlaceError(f"finger {g.finger.name}: drain {g.finger.d}"
                                 f" drawn on diffusion {d.net}")
            out.setdefault(g.finger.name, [None, None])[0] = j
    for g in strip.gates:
        if None in out.get(g.finger.name, (None,)):
            raise PlaceError(f"finger {g.finger.name} lacks a diffusion")
    return {k: tuple(v) for k, v in out.items()}


def fingers_of(cell: Cell, sizes: dict) -> list:
    out = []
    for d in cell.devices:
        s = sizes[d.name]
        for nm in finger_names(d.name, s.fingers):
            out.append(Finger(nm, d.name, d.kind, d.d, d.g, d.s, s.wf, s.l,
                              d.role))
    return out


def _sig(f: Finger, m=None):
    mm = (lambda n: n) if m is None else (lambda n: m[n])
    return (f.kind, f.role, f.w, mm(f.g), frozenset((mm(f.d), mm(f.s))))


def pair_fingers(fingers: list, m: dict, where: str, faces=None):
    """Split fingers into twin pairs and at most one axis finger.  ``faces``
    (device -> device, the netlist's mirror=) pairs devices explicitly,
    finger by finger, before any rule."""
    pairs, axis, rest = [], [], []
    free = list(fingers)
    for a, b in sorted((faces or {}).items()):
        if a > b and faces.get(b) == a:
            continue            # the pair is stated on both sides
        fa = [f for f in free if f.device == a]
        fb = [f for f in free if f.device == b]
        if len(fa) != len(fb) or any(x.w != y.w for x, y in zip(fa, fb)):
            raise PlaceError(f"{where}: device {a} faces {b} (mirror=) but "
                             "their fingers differ in number or width")
        for x, y in zip(fa, fb):
            free.remove(x)
            free.remove(y)
            pairs.append((x, y))
    while free:
        f = free.pop(0)
        want = _sig(f, m)
        twin = next((g for g in free if _sig(g) == want), None)
        if twin is not None:
            free.remove(twin)
            pairs.append((f, twin))
        elif want == _sig(f) and m[f.d] == f.s and f.d != f.s:
            axis.append(f)
        else:
            rest.append(f)
    # no complement twin: the next finger of the same role and size
    while rest:
        f = rest.pop(0)
        twin = next((g for g in rest if (g.kind, g.role, g.w) ==
                     (f.kind, f.role, f.w)), None)
        if twin is None and _sig(f, m) == _sig(f):
            raise PlaceError(
                f"{where}: device {f.device} is its own mirror image but its "
                f"drain and source ({f.d}, {f.s}) are not complements, so it "
                "cannot sit on the axis; give its role an even number of "
                "fingers in the template")
        if twin is None:
            raise PlaceError(
                f"{where}: device {f.device} ({f.role}) has no twin of the "
                "same role and size for the other half; the true and "
                "complement halves must hold the same devices")
        rest.remove(twin)
        pairs.append((f, twin))
    if len(axis) > 1:
        names = ", ".join(a.name for a in axis)
        raise PlaceError(f"{where}: more than one device on the mirror axis "
                         f"({names}); give them an even number of fingers")
    for a in axis:
        if m[a.d] != a.s or a.d == a.s:
            raise PlaceError(
                f"{where}: device {a.device} is its own mirror image but its "
                f"drain and source ({a.d}, {a.s}) are not complements, so it "
                "cannot sit on the axis; give its role an even number of "
                "fingers in the template")
    return pairs, (axis[0] if axis else None)


def _truth(f: Finger, m: dict) -> int:
    """Preference for the left (true) half: true nets on drain/source."""
    score = 0
    for n in (f.d, f.s):
        if m[n] != n:
            score += 1 if not n.endswith("_N") else -1
    return score


def _left_orders(left: list, limit: int, budget: int = 20000):
    """Oriented orders of the left fingers, fewest left-side breaks first."""
    n = len(left)
    results = []
    best = [10 ** 9]
    nodes = [0]

    def dfs(seq, used, breaks):
        nodes[0] += 1
        if nodes[0] > budget or breaks > best[0] + 1:
            return
        if len(seq) == n:
            best[0] = min(best[0], breaks)
            results.append((breaks, list(seq)))
            return
        prev = seq[-1].s if seq else None
        cands = []
        for i in range(n):
            if used & (1 << i):
                continue
            for f in left[i]:
                for o in (f, f.flipped()):
                    cost = 0 if (prev is None or o.d == prev) else 1
                    cands.append((cost, i, o))
        cands.sort(key=lambda c: (c[0], c[1]))
        seen = set()
        for cost, i, o in cands:
            key = (o.d, o.g, o.s, o.w, o.role)
            if key in seen:
                continue  # identical fingers: one order is enough
            seen.add(key)
            seq.append(o)
            dfs(seq, used | (1 << i), breaks + cost)
            seq.pop()

    dfs([], 0, 0)
    results.sort(key=lambda r: r[0])
    out, seen = [], set()
    for c, seq in results:
        key = tuple((f.name, f.d) for f in seq)
        if key not in seen:
            seen.add(key)
            out.append(seq)
        if len(out) >= 4 * limit:
            break
    return out


def _right_half(seq, axis, twins, kind):
    """Orient the twins of a left sequence (axis outwards) so that as many
    junctions as possible are shared on both sides.  Returns (right fingers
    from the axis outwards, shared flags of the left junctions from the axis
    outwards, axis flags) or None when rail diffusions cannot mirror."""
    rail = RAIL_NETS[kind]
    lseq = list(reversed(seq))                 # from the axis outwards
    tw = [twins[f.name] for f in lseq]
    n = len(lseq)
    # left finger i, from the axis outwards: inner net = .s, outer = .d
    # right finger i: inner net = .d, outer = .s (a mirror image)
    opts = [(t, t.flipped()) for t in tw]

    def rail_ok(lnet, rnet):
        return (lnet == rail) == (rnet == rail)

    INF = 10 ** 6
    # dp[i][o] = (cost, choice list)
    dp = [{} for _ in range(n)]
    for o, t in enumerate(opts[0] if n else ()):
        if not rail_ok(lseq[0].s, t.d) or not rail_ok(lseq[0].d, t.s):
            continue
        if axis is not None:
            c = 0 if (lseq[0].s == axis.d and t.d == axis.s) else 1
        else:
            c = 0 if lseq[0].s == t.d else 1
        dp[0][o] = (c, [o])
    for i in range(1, n):
        shared_l = lseq[i].s == lseq[i - 1].d
        for o, t in enumerate(opts[i]):
            if not rail_ok(lseq[i].s, t.d) or not rail_ok(lseq[i].d, t.s):
                continue
            best = None
            for po, (pc, ch) in dp[i - 1].items():
                prev = opts[i - 1][po]
                shared_r = t.d == prev.s
                c = pc + (0 if (shared_l and shared_r) else 1)
                if best is None or c < best[0]:
                    best = (c, ch + [o])
            if best is not None:
                dp[i][o] = best
    if n == 0:
        return [], [], True
    if not dp[n - 1]:
        return None
    cost, choice = min(dp[n - 1].values(), key=lambda v: (v[0], v[1]))
    right = [opts[i][o] for i, o in enumerate(choice)]
    shared = []
    for i in range(1, n):
        shared.append(lseq[i].s == lseq[i - 1].d and right[i].d ==
                      right[i - 1].s)
    if axis is not None:
        at_axis = lseq[0].s == axis.d and right[0].d == axis.s
    else:
        at_axis = lseq[0].s == right[0].d
    return right, shared, at_axis


def build_strip(kind: str, seq: list, axis: Finger | None, twins: dict,
                term_count: dict, ports: set) -> Strip | None:
    """Lay the left sequence, the axis finger and the twins into x."""
    a, r = arch(), rules()
    half = _right_half(seq, axis, twins, kind)
    if half is None:
        return None
    right, shared, at_axis = half
    # full strip, left to right; joins[i] says whether finger i and i+1 share
    left_lr = list(seq)
    joins_left = list(reversed(shared))         # left junctions, left->right
    full = left_lr + ([axis] if axis is not None else []) + right
    if axis is not None:
        joins = joins_left + [at_axis, at_axis] + shared
    else:
        joins = joins_left + [at_axis] + shared
    n = len(full)
    if n == 0:
        return Strip(kind, [], [], [], 0.0, 0.0)
    L = full[0].l
    rail = RAIL_NETS[kind]

    def needs(net):
        return term_count.get(net, 0) > 2 or net in ports or net == rail

    # diffusions left to right: (net, shared?, widths); then mirror-merge the
    # contact decision
    diffs = [[full[0].d, False, full[0].w]]
    for i in range(n - 1):
        if joins[i]:
            diffs.append([full[i].s, True, min(full[i].w, full[i + 1].w)])
        else:
            diffs.append([full[i].s, False, full[i].w])
            diffs.append([full[i + 1].d, False, full[i + 1].w])
    diffs.append([full[-1].s, False, full[-1].w])
    nd = len(diffs)
    contacted = []
    for i, (net, sh, w) in enumerate(diffs):
        mnet, msh, _ = diffs[nd - 1 - i]
        c = (not sh or needs(net)) or (not msh or needs(mnet))
        contacted.append(c)
    breaks = sum(1 for j in joins if not j)
    # walk left to right
    items = []
    di = 0
    for i, f in enumerate(full):
        if i == 0:
            items.append(("d", di, a.sd_end))
            di += 1
        else:
            if joins[i - 1]:
                ln = a.sd_contacted if contacted[di] else a.sd_plain
                items.append(("d", di, ln))
                di += 1
            else:
                items.append(("d", di, a.sd_end))
                items.append(("gap", r.act_s))
                items.append(("d", di + 1, a.sd_end))
                di += 2
        items.append(("g", f))
    items.append(("d", di, a.sd_end))
    total = sum(it[2] if it[0] == "d" else (it[1] if it[0] == "gap" else L)
                for it in items)
    x = -total / 2
    dlist, gates = [], []
    for it in items:
        if it[0] == "d":
            net, _, w = diffs[it[1]]
            dlist.append(Diff(net, round(x, 6), round(x + it[2], 6),
                              contacted[it[1]], w))
            x += it[2]
        elif it[0] == "gap":
            x += it[1]
        else:
            gates.append(Gate(it[1], round(x + L / 2, 6)))
            x += L
    # Activ: one rectangle per finger, over its gate and both diffusions.
    # Where a shared diffusion joins a narrower finger, the wider one stops
    # Gat.d short of the narrower gate (its poly passes the step).
    actives = []
    for i, g in enumerate(gates):
        hi = min((d for d in dlist if d.x0 >= g.xc + L / 2 - 1e-6),
                 key=lambda d: d.x0)
        lo = max((d for d in dlist if d.x1 <= g.xc - L / 2 + 1e-6),
                 key=lambda d: d.x1)
        x0, x1, w = lo.x0, hi.x1, g.finger.w
        if i > 0 and abs(gates[i - 1].xc + L / 2 - lo.x0) < 1e-6 and \
                gates[i - 1].finger.w < w:
            x0 = lo.x0 + r.poly_act_s
        if i + 1 < len(gates) and abs(gates[i + 1].xc - L / 2 - hi.x1) < \
                1e-6 and gates[i + 1].finger.w < w:
            x1 = hi.x1 - r.poly_act_s
        actives.append((round(x0, 6), round(x1, 6), w))
    return Strip(kind, dlist, gates, actives, round(-total / 2, 6),
                 round(total / 2, 6), breaks)


def placements(cell: Cell, fingers: list, limit: int = 12):
    """Yield (nstrip, pstrip) candidates, cheapest first."""
    nets = cell.nets
    m = mirror_map(nets)        # which half a net prefers (_truth)
    where = str(cell.path)
    faces = {d.name: d.mirror for d in cell.devices if d.mirror}
    # who pairs with whom: X <-> X_N (and the netlist's mirror=, and role
    # for the rest) where that gives every net one twin, else the twins of
    # twin_nets
    tw = m
    pairs_of = {k: pair_fingers([f for f in fingers if f.kind == k], m,
                                where, faces) for k in ("n", "p")}
    if not _consistent([p for k in ("n", "p") for p in pairs_of[k][0]] +
                       [(a, a) for k in ("n", "p")
                        for a in [pairs_of[k][1]] if a is not None]):
        tw = twin_nets(cell, fingers)
        if tw is not m:
            pairs_of = {k: pair_fingers([f for f in fingers if f.kind == k],
                                        tw, where, faces) for k in ("n", "p")}
    ports = set(cell.ports)
    term_count = {}
    for f in fingers:
        for n in (f.d, f.s, f.g):
            term_count[n] = term_count.get(n, 0) + 1
    per_kind = {}
    for kind in ("n", "p"):
        fs = [f for f in fingers if f.kind == kind]
        if not fs:
            per_kind[kind] = [Strip(kind, [], [], [], 0.0, 0.0)]
            continue
        pairs, axis = pairs_of[kind]
        twins = {}
        for a_, b_ in pairs:
            twins[a_.name], twins[b_.name] = b_, a_
        # a device that names its twin (mirror=) stands in for it on the
        # complement side: the originals keep to the true half, so each
        # half's internal nodes stay in it
        left = [[b_] if a_.device in faces else [a_] if b_.device in faces
                else [a_, b_] for a_, b_ in pairs]
        cands = []
        for seq in _left_orders(left, limit):
            s = build_strip(kind, seq, axis, twins, term_count, ports)
            if s is not None:
                truth = sum(_truth(f, m) for f in seq)
                cands.append((s.breaks, -truth, len(cands), s))
        if not cands:
            raise PlaceError(f"{where}: no mirror-symmetric placement for "
                             f"the {kind.upper()}MOS block (rail diffusions "
                             "cannot mirror each other)")
        cands.sort(key=lambda c: c[:3])
        per_kind[kind] = [c[3] for c in cands[:limit]]
    for i, j in sorted(itertools.product(range(len(per_kind["n"])),
                                         range(len(per_kind["p"]))),
                       key=lambda ij: (ij[0] + ij[1], ij)):
        yield per_kind["n"][i], per_kind["p"][j]
