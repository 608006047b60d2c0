"""The router's pins: a port's piece of Metal2 that a block router reaches.

A signal pin is a piece of a track at least ``PIN_MIN_LEN`` long, on the
net's own Metal2 where there is room, else at the end of a path to a free
stretch; Metal3 is kept off it and other nets' Metal2 a Via2 pad away, so a
block's router lands a Via2 anywhere on it.  A twin's pin is the mirror
image of its twin's where it can be.  ``Pins`` is a part of
``zadiab.synth.route.CellRouter``.
"""
from __future__ import annotations

from ..arch import PIN_MIN_LEN, TRACK
from .board import R, _merge_rows


class Pins:
    """Signal pins (a part of CellRouter)."""

    def _any_pin(self, net, by) -> bool:
        """A pin on the net's own metal, or at the end of a path to room
        for one."""
        return self._pin(net, PIN_MIN_LEN) or \
            self._pin_route(net, PIN_MIN_LEN, by)

    def _twin_pin(self, net, by, paired) -> bool:
        """With crossing units, the pin of a net drawn as its twin's mirror
        image (Y_N's as Y's, with the mirror of the path Y's pin took to
        its room) when the twin has its pin already: a pin is a wider
        piece of metal, and a twin's must see what its twin's sees."""
        twin = self._twin(net, by)
        if not self.units or net not in paired or twin in (None, net) or \
                twin not in self.out.pins or twin not in self._pin_marks:
            return False
        return self._pin_mirror(net, twin, self._pin_marks[twin])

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

