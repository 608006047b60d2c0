"""The router's path search: a net's terminals joined by A* over the grid.

The grid is the terminal columns x the Metal2 tracks, on Metal2 and
Metal3; a terminal joins it by a Metal1 stub (and its mirror partner gets
the mirrored stub, so Metal1 stays a mirror image).  Every step is checked
against the board, so a path found is legal where it lies; a path that
clashes with itself, or leaves an island below the minimum area, is banned
at the clash and searched again.  ``Search`` is a part of
``zadiab.synth.route.CellRouter``: it uses the router's board, grid and
drawing methods.
"""
from __future__ import annotations

import bisect
import heapq
import itertools

from ..arch import QUIET_TRACKS, TRACK
from .board import R, Terminal, _apart, connectivity


class Search:
    """Path search over the routing grid (a part of CellRouter)."""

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

