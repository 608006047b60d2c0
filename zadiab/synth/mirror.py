"""The router's mirroring: nets drawn as mirror images of their twins.

Placement is mirror-symmetric, so every terminal has a partner at the
mirrored column, and a net has a *twin*: the net its terminals' partners
carry (Y_N for Y, A_N for A, MB for M, or the net itself).  A pair of twins
is routed as one net's left-half tree and its mirror copy for the other,
joined across the axis; a net that is its own twin (a clock's branches) as
its left half and the mirror copy.  ``_fixed`` draws what is routed before
a net order is read (the rails, Y/Y_N, the clocks' branches) per symmetry
level (docs/architecture.md, Symmetry).  ``Mirror`` is a part of
``zadiab.synth.route.CellRouter``.
"""
from __future__ import annotations

from ..arch import CLOCK_RAILS, QUIET_TRACKS, SHIELD_TRACKS
from ..rules import snap_up
from .board import R

#: Crossing units tried per pair before its nets cross by free search:
#: track pairs nearest the middle of the row, each on the two columns
#: nearest the axis, in both orders.
CROSS_TRIES = 8


class Mirror:
    """Twins, mirror copies and axis crossings (a part of CellRouter)."""

    @staticmethod
    def fixed_key(level: int, clocks_first: bool = False,
                  units=False) -> tuple:
        """What the part routed before the order is read depends on: the
        outputs' pair (levels 1-3), the clocks' mirrored branches (2 and
        3), which of the two comes first and whether pairs cross in
        crossing units."""
        return (min(level, 2), clocks_first and level > 1, units)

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
        key = self.fixed_key(self.pair_outputs, self.clocks_first,
                             self.units)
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
        if left and right and self.units:
            # one straight crossing centred on the axis: its own mirror image
            for x, k, _ in self._crossings(net, net):
                seed = self.pad("m2", x, self.ys[k])
                if self._ok("m2", net, seed):
                    self._put("m2", net, seed)
                    bar = self.seg("m2", x, self.ys[k], self.W - x,
                                   self.ys[k])
                    if self._self_mirror(net, ts, seed, self.W / 2 - gap) \
                            and self._ok("m2", net, bar):
                        self._put("m2", net, bar)
                        return True
                self._rollback(mark)
        if left and self._self_mirror(net, ts, None, self.W / 2 - gap) and \
                (not right or self._join(net, left[0], right[0])):
            return True
        self._rollback(mark)
        return False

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
        if self.units and self._pair_crossed(y, yn, by):
            return True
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

    def _crossings(self, a, b):
        """Where a pair's crossing unit may stand: (column left of the
        axis, track of a, track of b), best first.  The column is one of
        the two nearest the axis that leave room for a wire on the axis a
        space from its via pad; the tracks are adjacent (the same track for
        a net that is its own twin), free of rails, shields and, for an
        input, the quiet tracks, nearest the middle of the row (between
        the blocks' stub zones)."""
        mid = self.W / 2
        gap = max(self.r.m1_s, self.r.m2_s, self.r.m3_s) / 2
        hw = max(self.m2_hw, self.m3_hw)
        need = 2 * hw + max(self.r.m2_s, self.r.m3_s)
        cols = sorted((x for x in self.cols if mid - x >= need - 1e-9 and
                       x + hw <= mid - gap + 1e-9), reverse=True)[:2]
        rails = {k for lo, hi in CLOCK_RAILS.values()
                 for k in range(lo, hi + 1)}
        quiet = QUIET_TRACKS if {a, b} & self.inputs else ()
        free = [k for k in sorted(self.ys) if k not in rails and
                k not in SHIELD_TRACKS and k not in quiet]
        centre = self.a.stub_split + 0.5
        if a == b:
            ks = sorted(free, key=lambda k: (abs(k - centre), k))
            out = [(x, k, k) for k in ks for x in cols]
        else:
            # two tracks apart: via pads on one column are taller than a
            # track pitch less the space
            ks = sorted((k for k in free if k + 2 in free),
                        key=lambda k: (abs(k + 1 - centre), k))
            out = [(x, ka, kb) for k in ks for x in cols
                   for ka, kb in ((k, k + 2), (k + 2, k))]
        return out[:CROSS_TRIES]

    def _pair_crossed(self, y, yn, by) -> bool:
        """Route two twins that both cross the axis with one crossing unit:
        each net's left tree is joined to a via pad on a column near the
        axis (a's on track ka, b's on kb, two tracks away) and copied,
        mirrored, for its twin, so the pads of each net stand mirrored on
        the other's track; the unit then joins them across the axis as a
        twist: a's in Metal3 from (x, ka) to the axis, up or down to kb,
        on to the mirrored column; b's the same path in Metal2 below it
        (both through the axis, on the same two tracks, each the other's
        mirror image but for the layer of the part between the columns).
        Everything but that part is a mirror image, and the two crossings
        pass the same neighbours.  Leaves nothing drawn when no unit
        fits."""
        W = self.W
        gap = max(self.r.m1_s, self.r.m2_s, self.r.m3_s) / 2
        half = W / 2 - gap
        sides = {n: ([t for t in by.get(n, []) if t.x < W / 2],
                     [t for t in by.get(n, []) if t.x > W / 2])
                 for n in (y, yn)}
        if not all(lt and rt for lt, rt in sides.values()):
            return False
        narrow = self.units == "narrow"
        for x, ka, kb in self._crossings(y, yn):
            mark = self._mark()
            if self._cross_unit(y, yn, sides, x, ka, kb, half, narrow):
                return True
            self._rollback(mark)
        return False

    def _cross_unit(self, a, b, sides, x, ka, kb, half, narrow) -> bool:
        W, xm = self.W, self.W / 2
        ya, yb = self.ys[ka], self.ys[kb]
        # the twist turns at xl: at the pads' column, or (narrow) the
        # nearest a via pad may stand to a wire on the axis, each net's
        # track running in Metal2 from its pad to there, as part of the
        # tree that is mirrored
        hw = max(self.m2_hw, self.m3_hw)
        xl = max(x, round(xm - snap_up(2 * hw + max(self.r.m2_s,
                                                     self.r.m3_s)), 6))
        if not narrow:
            xl = x
        for n, other, yy in ((a, b, ya), (b, a, yb)):
            before = {k: len(v) for k, v in self.out.shapes.items()}
            seed = self.pad("m2", x, yy)
            reach = [seed] + ([self.seg("m2", x, yy, xl, yy),
                               self.pad("m2", xl, yy)] if xl > x else [])
            if not all(self._ok("m2", n, rr) for rr in reach):
                return False
            for rr in reach:
                self._put("m2", n, rr)
            self.bound = (n, half, ())
            done = self._connect(n, sides[n][0], seed)
            self.bound = None
            if not done or not self._mirror_copy(n, other, before):
                return False
        xr = round(W - xl, 6)
        over = [(lay, a, rr) for lay, rr in self._via2_shapes(xl, ya)]
        over += [("m3", a, self.seg("m3", xl, ya, xm, ya)),
                 ("m3", a, self.seg("m3", xm, ya, xm, yb)),
                 ("m3", a, self.seg("m3", xm, yb, xr, yb))]
        over += [(lay, a, rr) for lay, rr in self._via2_shapes(xr, yb)]
        under = [("m2", b, self.seg("m2", xr, ya, xm, ya)),
                 ("m2", b, self.seg("m2", xm, ya, xm, yb)),
                 ("m2", b, self.seg("m2", xm, yb, xl, yb))]
        for lay, n, rr in over + under:
            if not self._ok(lay, n, rr):
                return False
            self._put(lay, n, rr)
        return True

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

