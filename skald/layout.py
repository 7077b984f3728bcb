"""Stick file -> klayout.db layout on the Skald template.

Each grid column is turned into a set of shapes drawn about the column centre;
the columns are then compacted left to right (one-dimensional compaction): a
column sits as far left as the spacing rules allow against every column before
it.  The cell is then widened to a whole number of sites and the row furniture
(rails, taps, NWell, pSD, Metal2 cage) is drawn around it.
"""
from __future__ import annotations

import argparse
import math
import os
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import template as T
from .stick import RAILS, Pin, Stick, StickError, axis_pin_range, axis_tracks, parse


@dataclass
class Shape:
    layer: str        # Activ Gate PolyPad Cont ContPoly M1 Via1 M2 (compaction classes)
    x1: int
    x2: int
    y1: int
    y2: int
    net: str | None = None
    site: str | None = None   # a programming via site: kept clear, drawn only when programmed

    def moved(self, dx: int) -> "Shape":
        return Shape(self.layer, self.x1 + dx, self.x2 + dx, self.y1, self.y2, self.net, self.site)


# class -> drawn GDS layer
DRAW = {"Activ": "Activ", "Gate": "GatPoly", "GateField": "GatPoly", "PolyPad": "GatPoly", "Cont": "Cont",
        "ContPoly": "Cont", "M1": "Metal1", "Via1": "Via1", "M2": "Metal2"}

# (class a, class b) -> (spacing, same-net shapes exempt)
SPACE = {
    ("Cont", "Cont"): (T.CONT_SPACE, False),
    ("Cont", "ContPoly"): (T.CONT_SPACE, False),
    ("ContPoly", "ContPoly"): (T.CONT_SPACE, False),
    ("Cont", "Gate"): (T.CONT_TO_GATE, False),
    ("Cont", "PolyPad"): (T.CONT_TO_GATE, False),
    ("Gate", "Gate"): (T.POLY_SPACE, False),
    ("Gate", "PolyPad"): (T.POLY_SPACE, False),
    ("PolyPad", "PolyPad"): (T.POLY_SPACE, False),
    ("PolyPad", "Activ"): (T.POLY_TO_ACT, False),
    ("GateField", "Activ"): (T.POLY_TO_ACT, False),
    ("ContPoly", "Activ"): (T.CONT_POLY_TO_ACT, False),
    ("Activ", "Activ"): (T.ACT_SPACE, True),     # diffusion islands either side of a break
    ("M1", "M1"): (T.M1_SPACE, True),
    ("Via1", "Via1"): (T.VIA1_SPACE, False),
    ("M2", "M2"): (T.M2_SPACE, True),
}
# the layers on which an 'axis' net runs from the half's last column to the axis
AXIS_LAYERS = ("M1", "M2")
# least distance from a shape of each class to the cell's left/right edge
EDGE = {"Activ": T.EDGE_MARGIN, "Gate": T.POLY_SPACE // 2, "GateField": T.POLY_SPACE // 2, "PolyPad": T.POLY_SPACE // 2,
        "Cont": T.CONT_SPACE // 2, "ContPoly": T.CONT_SPACE // 2, "M1": T.M1_SPACE // 2,
        "Via1": T.VIA1_SPACE // 2, "M2": T.CAGE_POST_W // 2 + T.M2_SPACE}


def _rule(a: str, b: str):
    return SPACE.get((a, b)) or SPACE.get((b, a))


def required(left: list[Shape], right: list[Shape]) -> float:
    """Least centre distance between two columns (shapes in column-local x)."""
    need = -math.inf
    for a in left:
        for b in right:
            r = _rule(a.layer, b.layer)
            if r is None:
                continue
            sp, same_ok = r
            if same_ok and a.net is not None and a.net == b.net:
                continue
            ygap = max(a.y1, b.y1) - min(a.y2, b.y2)
            if ygap >= sp:
                continue
            if "GateField" in (a.layer, b.layer) and ygap >= 0:
                continue   # the gate's own diffusion edge meets the poly at a corner
            need = max(need, a.x2 - b.x1 + sp)
    return need


def ty(k: int) -> int:
    return k * T.TRACK


class Builder:
    def __init__(self, st: Stick):
        self.st = st
        self.cols: list[list[Shape]] = [[] for _ in range(st.ncols)]
        self.errors: list[str] = []

    # ---------------------------------------------------------------- strips
    def strip_w(self, c: int, side: str) -> int:
        """Activ height of column c on a strip (d columns: the larger neighbour; a d
        column where the strip ends, next to a gate with no device on it, at least
        one contact high; 0 under a gate with no device on this strip)."""
        st = self.st
        ws = st.wp if side == "P" else st.wn
        if st.kinds[c] == "b":
            return 0
        if st.kinds[c] == "g":
            return _nm(ws[c])
        vals = [_nm(ws[i]) for i in (c - 1, c + 1) if 0 <= i < st.ncols and ws[i]]
        if any(not st.device(i, side) for i in (c - 1, c + 1) if 0 <= i < st.ncols):
            vals.append(T.CONT + 2 * T.CONT_ACT_ENC)
        return max(vals) if vals else 0

    def yrange(self, side: str, w: int) -> tuple[int, int]:
        return (T.N_BASE, T.N_BASE + w) if side == "N" else (T.P_BASE - w, T.P_BASE)

    def contacts_y(self, side: str, w: int) -> list[int]:
        """Centres of the diffusion contacts in a strip region of height w."""
        n = (w - 2 * T.CONT_ACT_ENC + T.CONT_SPACE) // (T.CONT + T.CONT_SPACE)
        if n < 1:
            return []
        span = n * T.CONT + (n - 1) * T.CONT_SPACE
        y0, y1 = self.yrange(side, w)
        start = y0 + _grid_down((w - span) // 2)
        return [start + T.CONT // 2 + i * (T.CONT + T.CONT_SPACE) for i in range(n)]

    def channel(self) -> tuple[int, int]:
        """Lowest and highest m1 track of the grid."""
        ks = sorted(self.st.m1)
        return (ks[0], ks[-1]) if ks else (None, None)

    # ------------------------------------------------------------ column shapes
    def island(self, c: int, side: str) -> str:
        """The Activ 'net' of column c on a strip: the strip side and the number of
        breaks to its left (Activ of two islands keeps Act.b apart)."""
        return f"{side}{self.st.kinds[:c].count('b')}"

    def build_columns(self):
        st = self.st
        self.strap: dict[tuple[int, str], tuple[int, int]] = {}
        for c, kind in enumerate(st.kinds):
            S = self.cols[c]
            if kind == "b":
                continue
            if kind == "g":
                L = _nm(st.l[c])
                S.append(Shape("Gate", -L // 2, L - L // 2, T.N_BASE - T.POLY_ENDCAP,
                               T.P_BASE + T.POLY_ENDCAP, st.gate_net(c)))
                for side in ("P", "N"):
                    if st.device(c, side):
                        y0, y1 = self.yrange(side, self.strip_w(c, side))
                        S.append(Shape("Activ", -L // 2, L - L // 2, y0, y1, self.island(c, side)))
                # poly over field between the strips (Gat.d against wider neighbours);
                # on a strip with no device here (width 0) it spans that whole strip
                fy0 = T.N_BASE + self.strip_w(c, "N")
                fy1 = T.P_BASE - self.strip_w(c, "P")
                S.append(Shape("GateField", -L // 2, L - L // 2, fy0, fy1, st.gate_net(c)))
            else:
                for side, row in (("P", st.prow), ("N", st.nrow)):
                    w = self.strip_w(c, side)
                    y0, y1 = self.yrange(side, w)
                    net = row[c].text
                    if net == "-":
                        continue   # uncontacted: Activ only, drawn between gates
                    half = T.CONT // 2 + T.CONT_ACT_ENC
                    S.append(Shape("Activ", -half, half, y0, y1, self.island(c, side)))
                    cy = self.contacts_y(side, w)
                    if not cy:
                        st.err(row[c], f"the {side} strip is too narrow here for a contact ({w} nm)")
                    for y in cy:
                        S.append(Shape("Cont", -T.CONT // 2, T.CONT // 2, y - T.CONT // 2,
                                       y + T.CONT // 2, net))
                    hw = T.M1_PAD // 2
                    sy0, sy1 = cy[0] - T.CONT // 2 - 50, cy[-1] + T.CONT // 2 + 50
                    if net == "VSS":
                        sy0 = 0
                    if net == "VDD":
                        sy1 = T.ROW_H
                    self.strap[(c, side)] = (sy0, sy1)
                    S.append(Shape("M1", -hw, hw, sy0, sy1, net))
        self._channel_shapes()
        self._m2_shapes()

    def node_half(self, c: int, k: int) -> tuple[int, int]:
        """Half width and half height of the Metal1 node at column c, track k."""
        n = self.st.m1[k][c]
        if n.via1 or n.site:
            hx, hy = 145, T.M1_PAD // 2            # Via1 wants a 0.05 endcap one way
        elif n.pcont:
            hx, hy = T.M1_PAD // 2, T.M1_PAD // 2
        else:
            hx, hy = T.M1_WIRE // 2, T.M1_WIRE // 2
        if not self.m1_linked(c, k):
            hx = max(hx, 180)                       # lone pad: make M1.d area
        return hx, hy

    def m1_linked(self, c: int, k: int) -> bool:
        st = self.st
        n = st.m1[k][c]
        for cc in (c - 1, c + 1):
            if 0 <= cc < st.ncols and st.m1[k][cc] is not None and st.m1[k][cc].net == n.net:
                return True
        for kk in (k - 1, k + 1):
            if kk in st.m1 and st.m1[kk][c] is not None and st.m1[kk][c].net == n.net:
                return True
        klo, khi = self.channel()
        if st.kinds[c] == "d" and ((k == khi and st.prow[c].text == n.net)
                                   or (k == klo and st.nrow[c].text == n.net)):
            return True
        return False

    def _channel_shapes(self):
        st = self.st
        klo, khi = self.channel()
        if klo is None:
            return
        for k in range(klo, khi + 1):
            for c, n in enumerate(st.m1[k]):
                if n is None:
                    continue
                S = self.cols[c]
                y = ty(k)
                # keep clear of the strips in this column
                self._check_clear(c, k, n)
                if n.pcont:
                    L = _nm(st.l[c])
                    pw = max(T.POLY_PAD, L)
                    S.append(Shape("PolyPad", -pw // 2, pw - pw // 2, y - T.POLY_PAD // 2,
                                   y + T.POLY_PAD // 2, n.net))
                    S.append(Shape("ContPoly", -T.CONT // 2, T.CONT // 2, y - T.CONT // 2,
                                   y + T.CONT // 2, n.net))
                hx, hy = self.node_half(c, k)
                S.append(Shape("M1", -hx, hx, y - hy, y + hy, n.net))
                if n.via1:
                    v = T.VIA1 // 2
                    S.append(Shape("Via1", -v, v, y - v, y + v, n.net))
                    m = T.M2_PAD // 2
                    h = self.m2_half_h(c, k)
                    S.append(Shape("M2", -m, m, y - h, y + h, n.net))
                if n.site:
                    # kept clear whether programmed or not, so that every program of a
                    # template is the same drawing but for its vias
                    v = T.VIA1 // 2
                    S.append(Shape("Via1", -v, v, y - v, y + v, None, n.site))
                # vertical links inside the column, as wide as the wider end
                up = st.m1.get(k + 1, [None] * st.ncols)[c] if k < khi else None
                if up is not None and up.net == n.net:
                    hw = max(hx, self.node_half(c, k + 1)[0])
                    if st.kinds[c] == "d":
                        hw = max(hw, T.M1_PAD // 2)
                    S.append(Shape("M1", -hw, hw, y, ty(k + 1), n.net))
                if k == khi and st.kinds[c] == "d" and st.prow[c].text == n.net:
                    s0, _ = self.strap[(c, "P")]
                    S.append(Shape("M1", -T.M1_PAD // 2, T.M1_PAD // 2, y, s0, n.net))
                if k == klo and st.kinds[c] == "d" and st.nrow[c].text == n.net:
                    _, s1 = self.strap[(c, "N")]
                    S.append(Shape("M1", -T.M1_PAD // 2, T.M1_PAD // 2, s1, y, n.net))

    def _check_clear(self, c, k, n):
        """A channel node must clear both strips of its own column vertically."""
        st = self.st
        y = ty(k)
        for side in ("P", "N"):
            cols = [c] + ([c - 1, c + 1] if n.pcont else [])
            for cc in cols:
                if not 0 <= cc < st.ncols:
                    continue
                w = self.strip_w(cc, side)
                if not w:
                    continue
                a0, a1 = self.yrange(side, w)
                if n.pcont:
                    gap = (y - T.CONT // 2 - a1) if side == "N" else (a0 - y - T.CONT // 2)
                    if gap < T.CONT_POLY_TO_ACT:
                        st.err(n.tok, f"poly contact on track {k} is {gap} nm from the {side} "
                                      f"diffusion (rule {T.CONT_POLY_TO_ACT} nm): use a track "
                                      f"nearer the middle or narrower devices")
            # Metal1 of another net against this column's strap
            key = (c, side)
            if key in self.strap and (st.prow if side == "P" else st.nrow)[c].text != n.net:
                s0, s1 = self.strap[key]
                h = (T.M1_PAD if (n.pcont or n.via1) else T.M1_WIRE) // 2
                gap = (y - h - s1) if side == "N" else (s0 - y - h)
                if gap < T.M1_SPACE:
                    st.err(n.tok, f"Metal1 of {n.net} on track {k} is {gap} nm from the "
                                  f"{side} contact strap (rule {T.M1_SPACE} nm)")

    def m2_half_h(self, c: int, k: int) -> int:
        """Half height of the Metal2 node at column c, track k: a node on a horizontal
        Metal2 line (an m2 token with an m2 token of its net beside it) is a wire, 0.20
        high, so that lines run on neighbouring tracks; any other node is a 0.29 pad."""
        row = self.st.m2.get(k)
        if row is not None and row[c] is not None:
            for cc in (c - 1, c + 1):
                if 0 <= cc < self.st.ncols and row[cc] is not None and row[cc].net == row[c].net:
                    return T.M2_WIRE // 2
        return T.M2_PAD // 2

    def _m2_shapes(self):
        st = self.st
        for k, row in st.m2.items():
            for c, n in enumerate(row):
                if n is None:
                    continue
                y = ty(k)
                m = T.M2_PAD // 2
                h = self.m2_half_h(c, k)
                self.cols[c].append(Shape("M2", -m, m, y - h, y + h, n.net))
                up = st.m2.get(k + 1, [None] * st.ncols)[c]
                below_via = st.m1.get(k + 1, [None] * st.ncols)[c]
                if (up is not None and up.net == n.net) or (below_via is not None and below_via.via1
                                                             and below_via.net == n.net):
                    self.cols[c].append(Shape("M2", -T.M2_PAD // 2, T.M2_PAD // 2, y, ty(k + 1), n.net))
        # vertical M2 link from an m1 via up to an m2 node on the next track
        for k, row in st.m1.items():
            for c, n in enumerate(row):
                if n is not None and n.via1:
                    up = st.m2.get(k + 1, [None] * st.ncols)[c]
                    if up is not None and up.net == n.net:
                        self.cols[c].append(Shape("M2", -T.M2_PAD // 2, T.M2_PAD // 2, ty(k),
                                                  ty(k + 1), n.net))

    # ------------------------------------------------------------ pins
    def pin_span(self, p) -> tuple[int, int]:
        lo, hi = p.tracks if p.tracks else (3, 9)
        return ty(lo) - T.M2_PAD // 2, ty(hi) + T.M2_PAD // 2

    def pin_shape(self, p) -> list[Shape]:
        y0, y1 = self.pin_span(p)
        return [Shape("M2", -T.M2_WIRE // 2, T.M2_WIRE // 2, y0, y1, p.name)]

    # ------------------------------------------------------------ compaction
    def own_pins(self):
        """The pins this drawing draws: a half-gate's own (its images come with the mirror)."""
        return self.st.half_pins if self.st.half else self.st.pins

    def place(self):
        st = self.st
        pins_l = [p for p in self.own_pins() if p.side == "left"]
        pins_r = [p for p in self.own_pins() if p.side == "right"]
        for side, ps in (("left", pins_l), ("right", pins_r)):
            for i, a in enumerate(ps):
                for b in ps[i + 1:]:
                    (a0, a1), (b0, b1) = self.pin_span(a), self.pin_span(b)
                    if max(a0, b0) - min(a1, b1) < T.M2_SPACE:
                        raise StickError(st.path, b.line, 1,
                                         f"pins {a.name} and {b.name} share the {side} edge track: "
                                         f"give them track ranges that do not overlap")
        xl = T.SITE_W
        # 'match' runs: the least pitch before a column, raised until every matched pair
        # of pitches is equal (pitches only grow, so this ends)
        least: dict[int, int] = {}
        for _ in range(100):
            x = self._compact(pins_l, xl, least)
            grown = False
            for a, b, _ in st.match:
                for k in range(len(a) - 1):
                    ja, jb = max(a[k], a[k + 1]), max(b[k], b[k + 1])
                    pa = abs(x[a[k + 1]] - x[a[k]])
                    pb = abs(x[b[k + 1]] - x[b[k]])
                    if pa != pb:
                        want = max(pa, pb)
                        for j in (ja, jb):
                            least[j] = max(least.get(j, 0), want)
                        grown = True
            if not grown:
                break
        else:
            t = st.match[0][2]
            raise StickError(t.path or st.path, t.line, t.col,
                             "match: the matched pitches did not settle in 100 rounds")
        # uncontacted d columns sit midway between their gates
        for j in range(st.ncols):
            if not self.cols[j] or all(s.layer == "Activ" for s in self.cols[j]):
                if 0 < j < st.ncols - 1 and st.kinds[j] == "d":
                    x[j] = _grid_down((x[j - 1] + x[j + 1]) // 2)
        if st.half:
            self._place_axis(x, pins_l)
            return
        w0 = 0
        for j in range(st.ncols):
            for s in self.cols[j]:
                w0 = max(w0, x[j] + s.x2 + EDGE[s.layer])
            for p in pins_r:
                w0 = max(w0, x[j] + required(self.cols[j], self.pin_shape(p)) + T.SITE_W)
        sites = -(-w0 // T.SITE_W)
        if st.sites is not None:
            if st.sites < sites:
                raise StickError(st.path, 1, 1, f"'sites {st.sites}' is too narrow: the grid needs {sites}")
            sites = st.sites
        W = sites * T.SITE_W
        shift = _grid_down((W - w0) // 2)
        self.x = [v + shift for v in x]
        self.W = W

    def _compact(self, pins_l, xl: int, least: dict[int, int]) -> list[int]:
        """Each column as far left as the rules allow against every column before it,
        the edge and the left pins, and at least ``least[j]`` right of column j - 1."""
        st = self.st
        x: list[int] = []
        for j in range(st.ncols):
            need = -math.inf
            for s in self.cols[j]:
                need = max(need, EDGE[s.layer] - s.x1)
            for i in range(j):
                need = max(need, x[i] + required(self.cols[i], self.cols[j]))
            for p in pins_l:
                need = max(need, xl + required(self.pin_shape(p), self.cols[j]))
            if j:
                need = max(need, x[j - 1], x[j - 1] + least.get(j, 0))
            x.append(_grid_up(need))
        return x

    # ------------------------------------------------------------ half-gate
    def crossings(self) -> list[dict]:
        """The crossing pairs as the crossbar draws them (docs/stick_format.md): the
        lower pair has its pads on its lower track and its outer bar below; the upper
        pair (when there are two) its pads on its upper track and its outer bar above.
        The 'straight' net ends on the pad track, the 'jog' net on the track beside it."""
        st = self.st
        last = st.ncols - 1
        col = {k: row[last] for k, row in st.m1.items() if row[last] is not None}
        out = []
        pairs = sorted((min(k for k, n in col.items() if n.net in (a, b)), a, b) for a, b, _ in st.cross)
        for i, (t, a, b) in enumerate(pairs):
            upper = i == 1
            pad, jog = (t + 1, t) if upper else (t, t + 1)
            net_at = {k: n.net for k, n in col.items()}
            out.append({"pad": pad, "jog": jog, "straight": net_at[pad], "jognet": net_at[jog],
                        "outer": 1 if upper else -1})
        return out

    def xbar_shapes(self) -> list[Shape]:
        """The crossbar's left half, x relative to the axis: per pair a poly pad with a
        contact and a Metal1 pad for each of the two nets (the straight one at -C2, the
        jog one at -C1, reached by a Metal1 jog from its track), and the left halves of
        the two poly bars, XBAR_BAR_OFF above and below the pad track."""
        out: list[Shape] = []
        c1, c2 = T.XBAR_C1, T.XBAR_C2
        pp, cc, mm = T.POLY_PAD // 2, T.CONT // 2, T.M1_PAD // 2
        for x in self.crossings():
            yp, yj = ty(x["pad"]), ty(x["jog"])
            for xc, net in ((-c2, x["straight"]), (-c1, x["jognet"])):
                out.append(Shape("PolyPad", xc - pp, xc + pp, yp - pp, yp + pp, net))
                out.append(Shape("ContPoly", xc - cc, xc + cc, yp - cc, yp + cc, net))
            out.append(Shape("M1", -c2 - mm, -c2 + mm, yp - mm, yp + mm, x["straight"]))
            w = T.M1_WIRE // 2
            out.append(Shape("M1", -c1 - mm, -c1 + mm, min(yp - mm, yj - w), max(yp + mm, yj + w),
                             x["jognet"]))
            out.append(Shape("M1", -c2 - mm, -c1, yj - w, yj + w, x["jognet"]))
            h = T.L_MIN // 2
            for sign in (-1, 1):
                yb = yp + sign * T.XBAR_BAR_OFF
                out.append(Shape("PolyPad", -c2 - h, 0, yb - h, yb + h, None))
        return out

    def jumper_boxes(self) -> list[tuple[str, db.Box]]:
        """The jumpers that close the crossings, in cell coordinates: each net's pad
        on the left and its pad on the right join one bar (the jog net the outer bar,
        the straight net the inner one)."""
        out = []
        c1, c2, xc = T.XBAR_C1, T.XBAR_C2, self.axis
        h, pp = T.L_MIN // 2, T.POLY_PAD // 2
        for x in self.crossings():
            yp = ty(x["pad"])
            for net, xs, side in ((x["jognet"], (-c1, c2), x["outer"]), (x["straight"], (-c2, c1), -x["outer"])):
                for dx in xs:
                    y0 = yp + side * pp
                    y1 = yp + side * (pp + T.JUMPER_L)
                    where = "left" if dx < 0 else "right"
                    bar = "outer" if side == x["outer"] else "inner"
                    out.append((f"{net if dx < 0 else self.st.image(net)} {where} pad to the {bar} bar "
                                f"of tracks {x['pad']}/{x['jog']}",
                                db.Box(xc + dx - h, min(y0, y1), xc + dx + h, max(y0, y1))))
        return out

    def _place_axis(self, x: list[int], pins_l):
        """A half-gate: the axis (the cell's vertical centre line) stands as near the
        half as the crossbar and the mirror image allow, on a half-site, so the whole
        cell is a whole number of sites; the half keeps its place at the left edge."""
        st = self.st
        xbar = self.xbar_shapes()
        last = st.ncols - 1
        need = 0
        for j in range(st.ncols):
            for s in self.cols[j]:
                if j == last and s.net in st.axis and s.layer in AXIS_LAYERS:
                    continue        # an 'axis' net's metal on the last column meets its image
                need = max(need, x[j] + s.x2 + EDGE[s.layer])   # half a spacing from the image
            if xbar:
                need = max(need, x[j] + required(self.cols[j], xbar))
        for p in pins_l:
            if xbar:
                need = max(need, T.SITE_W + required(self.pin_shape(p), xbar))
        if st.axis:
            need = max(need, x[last])       # the 'axis' nets run from the last column to the axis
        half_site = T.SITE_W // 2
        self.axis = -(-int(need) // half_site) * half_site
        self.x = x
        self.W = 2 * self.axis
        if st.axis:
            self._check_axis_zone()

    # ------------------------------------------------------------ nets on the axis
    def axis_shapes(self) -> list[tuple[Shape, "Tok | Pin"]]:
        """What the generator draws for the 'axis' nets, in the half's coordinates, each
        with the stick token it comes from (Stick files, "Nets on the axis"): from
        each node of such a net on the last column a wire along its track to the
        axis (0.20 high; as tall as the node where the node and its image would leave
        less than the layer's spacing between them), the space between two such wires
        of one net on consecutive tracks filled, and for an inner pin its Metal2 strip
        on the axis (the strip's left half: the image draws the other)."""
        st = self.st
        last = st.ncols - 1
        xl, xa = self.x[last], self.axis
        out: list[tuple[Shape, "Tok | Pin"]] = []
        if xa <= xl:
            return out
        for net, tok in st.axis.items():
            for layer, ks in axis_tracks(st, net).items():
                table = st.m1 if layer == "m1" else st.m2
                lay = "M1" if layer == "m1" else "M2"
                wire = (T.M1_WIRE if layer == "m1" else T.M2_WIRE) // 2
                sp = T.M1_SPACE if layer == "m1" else T.M2_SPACE
                for k in ks:
                    hx, hy = self._node_extent("Metal1" if layer == "m1" else "Metal2", last, k)
                    h = wire if 2 * (xa - xl - hx) >= sp else hy
                    out.append((Shape(lay, xl, xa, ty(k) - h, ty(k) + h, net), table[k][last].tok))
                    if k + 1 in ks:
                        out.append((Shape(lay, xl, xa, ty(k), ty(k + 1), net), table[k][last].tok))
        for p in st.half_pins:
            if p.name in st.axis and p.side == "inner":
                lo, hi = axis_pin_range(st, p)
                out.append((Shape("M2", xa - T.M2_WIRE // 2, xa, ty(lo) - T.M2_PAD // 2,
                                  ty(hi) + T.M2_PAD // 2, p.name), p))
        return out

    def _check_axis_zone(self):
        """The metal the generator draws between the last column and the axis (the wires
        of the 'axis' nets, their strips, the crossbar) keeps the layer's spacing to the
        metal of other nets there (the last column's and the crossbar's): a clash cannot
        be compacted away, the rows must move."""
        st = self.st
        last = st.ncols - 1
        zone = [(s, t) for s, t in self.axis_shapes()]
        others = [(s.moved(self.x[last]), None) for s in self.cols[last] if s.layer in AXIS_LAYERS]
        others += [(s.moved(self.axis), None) for s in self.xbar_shapes() if s.layer in AXIS_LAYERS]
        for i, (a, tok) in enumerate(zone):
            for b, _ in zone[i + 1:] + others:
                if a.layer != b.layer or a.net == b.net:
                    continue
                sp = _rule(a.layer, b.layer)[0]
                xgap = max(a.x1, b.x1) - min(a.x2, b.x2)
                ygap = max(a.y1, b.y1) - min(a.y2, b.y2)
                if xgap < sp and ygap < sp:
                    what = DRAW[a.layer]
                    msg = (f"the {what} of axis net {a.net} between the last column and the axis comes "
                           f"{max(xgap, ygap, 0)} nm from {what} of {b.net} (rule {sp} nm): move one "
                           f"of them to another track")
                    if isinstance(tok, Pin):
                        raise StickError(st.path, tok.line, 1, msg)
                    st.err(tok, msg)

    # ------------------------------------------------------------ drawing
    def draw(self, ly: db.Layout) -> db.Cell:
        st = self.st
        cell = ly.create_cell(st.cell)
        li = {name: ly.layer(*ld) for name, ld in T.L.items()}
        draw_frame(cell, li, self.W, tap=st.tap)
        self.jumpers: list[tuple[str, db.Box]] = []
        self.program_vias: list[tuple[str, db.Box]] = []
        self.program_asym: list[tuple[str, db.Box]] = []
        self.site_vias: dict[str, db.Box] = {}
        if not st.kinds:
            return cell
        if not st.half:
            self._draw_grid(cell, li)
            self._draw_program(cell, li)
            self._fill_notches(cell, li)
            return cell
        # the half into a scratch cell, then R0 and mirrored about x = W/2
        half = ly.create_cell(st.cell + "__half")
        self._draw_grid(half, li)
        self._draw_xbar(half, li)
        self._draw_axis(half, li)
        mirror = db.Trans(db.Vector(self.W, 0)) * db.Trans(db.Trans.M90)
        for lay in li.values():
            src = half.shapes(lay)
            dst = cell.shapes(lay)
            for sh in src.each():
                dst.insert(sh)
                if sh.is_text():
                    t = sh.text
                    dst.insert(db.Text(st.image(t.string), t.trans).transformed(mirror))
                else:
                    dst.insert(sh.polygon.transformed(mirror) if not sh.is_box()
                               else sh.box.transformed(mirror))
        ly.delete_cell(half.cell_index())
        for label, b in self.jumper_boxes():
            cell.shapes(li["GatPoly"]).insert(b)
            self.jumpers.append((label, b))
        self._draw_program(cell, li)
        self._fill_notches(cell, li)
        return cell

    def _fill_notches(self, cell, li):
        """fill_notches; a notch it leaves fails the cell's build (StickError on the
        cell's stick file, at its 'cell' line, naming the notch)."""
        try:
            fill_notches(cell, li)
        except NotchError as e:
            raise StickError(self.st.cell_path or self.st.path, self.st.cell_line, 1,
                             f"the drawing leaves a notch: {e}") from None

    def _draw_xbar(self, cell, li):
        """The crossbar's left half and the Metal1 from the half's last column to it."""
        xc = self.axis
        for s in self.xbar_shapes():
            cell.shapes(li[DRAW[s.layer]]).insert(db.Box(xc + s.x1, s.y1, xc + s.x2, s.y2))
        last = self.st.ncols - 1
        w = T.M1_WIRE // 2
        for x in self.crossings():
            for k, end in ((x["pad"], T.XBAR_C2), (x["jog"], T.XBAR_C1)):
                cell.shapes(li["Metal1"]).insert(db.Box(self.x[last], ty(k) - w, xc - end, ty(k) + w))

    def _draw_axis(self, cell, li):
        """The 'axis' nets' wires to the axis and the strips of inner pins on it
        (axis_shapes); a strip is its pin's shape, labelled on the axis."""
        for s, src in self.axis_shapes():
            cell.shapes(li[DRAW[s.layer]]).insert(db.Box(s.x1, s.y1, s.x2, s.y2))
            if not isinstance(src, Pin):
                continue
            cell.shapes(li["Metal2.pin"]).insert(db.Box(s.x1, s.y1, s.x2, s.y2))
            _label(cell, li, "Metal2.text", src.name, self.axis, (s.y1 + s.y2) // 2)

    def _draw_program(self, cell, li):
        """The programming vias that the stick's 'program' lines name, on each side.
        program_vias lists every one drawn; in a half-gate, program_asym those of a
        site programmed on one side only (the rest are their own mirror images)."""
        st = self.st
        v = T.VIA1 // 2
        self.program_asym: list[tuple[str, db.Box]] = []
        # every site on every side, drawn or not: "<site> (<side>)" -> the box its via takes
        self.site_vias: dict[str, db.Box] = {}
        for side in (("half", "mirror") if st.half else ("cell",)):
            for site, (c, k, _net, _t) in sorted(st.sites_at.items()):
                xs = self.x[c] if side != "mirror" else self.W - self.x[c]
                self.site_vias[f"{site} ({side})"] = db.Box(xs - v, ty(k) - v, xs + v, ty(k) + v)
        on = {side: {t.text for t in toks[1:]} for side, toks in st.program.items()}
        for side, toks in sorted(st.program.items()):
            for t in toks[1:]:
                c, k, net, _ = st.sites_at[t.text]
                xs = self.x[c] if side != "mirror" else self.W - self.x[c]
                b = db.Box(xs - v, ty(k) - v, xs + v, ty(k) + v)
                cell.shapes(li["Via1"]).insert(b)
                self.program_vias.append((f"{t.text} ({side})", b))
                other = {"half": "mirror", "mirror": "half"}.get(side)
                if other and t.text not in on.get(other, set()):
                    self.program_asym.append((f"{t.text} ({side})", b))

    def _draw_grid(self, cell: db.Cell, li: dict):
        """The grid's columns, diffusion, links and pins (a half-gate's half)."""
        st = self.st

        def box(layer, x1, y1, x2, y2):
            cell.shapes(li[layer]).insert(db.Box(x1, y1, x2, y2))

        # column shapes (a programming via site is drawn by _draw_program)
        for c, shapes in enumerate(self.cols):
            for s in shapes:
                if s.site:
                    continue
                t = s.moved(self.x[c])
                box(DRAW[s.layer], t.x1, t.y1, t.x2, t.y2)
        # Activ between columns
        for side in ("P", "N"):
            for c in range(st.ncols - 1):
                a, b = c, c + 1
                if "g" not in (st.kinds[a], st.kinds[b]):
                    continue   # a break: the strip ends on both sides
                g = a if st.kinds[a] == "g" else b
                if not st.device(g, side):
                    continue   # the strip is broken under this gate
                w = self.strip_w(g, side)
                y0, y1 = self.yrange(side, w)
                xa = self.x[a] + _half_act(self, a, side)
                xb = self.x[b] - _half_act(self, b, side)
                box("Activ", min(xa, xb), y0, max(xa, xb), y1)
            # uncontacted d columns: check equal widths either side
            for c in range(1, st.ncols - 1):
                row = st.prow if side == "P" else st.nrow
                if st.kinds[c] == "d" and row[c].text == "-":
                    ws = st.wp if side == "P" else st.wn
                    if _nm(ws[c - 1]) != _nm(ws[c + 1]):
                        st.err(row[c], "an uncontacted node needs equal widths on both gates")
        # horizontal links, Metal1 and Metal2
        for table, lay in ((st.m1, "Metal1"), (st.m2, "Metal2")):
            for k, row in table.items():
                for c in range(st.ncols - 1):
                    a, b = row[c], row[c + 1]
                    if a is None or b is None or a.net != b.net or self.x[c] == self.x[c + 1]:
                        continue   # (two columns at one x: their nodes already touch)
                    # as tall as the lower end: that end stays flush, so no notch
                    hw = min(self._node_extent(lay, c, k)[1], self._node_extent(lay, c + 1, k)[1])
                    box(lay, self.x[c], ty(k) - hw, self.x[c + 1], ty(k) + hw)
        self._draw_pins(cell, li)

    def _node_extent(self, lay: str, c: int, k: int) -> tuple[int, int]:
        """(half width, half height) of a routing node as drawn."""
        if lay == "Metal1":
            return self.node_half(c, k)
        return T.M2_PAD // 2, self.m2_half_h(c, k)

    def _m2_nodes(self):
        """(col, track, net) of every Metal2 node: m2 tokens and m1 vias."""
        st = self.st
        out = []
        for k, row in st.m2.items():
            out += [(c, k, n.net) for c, n in enumerate(row) if n is not None]
        for k, row in st.m1.items():
            out += [(c, k, n.net) for c, n in enumerate(row) if n is not None and n.via1]
        return out

    def _draw_pins(self, cell, li):
        st = self.st
        nodes = self._m2_nodes()
        for p in self.own_pins():
            mine = [(c, k) for c, k, net in nodes if net == p.name]
            if p.side == "inner" and p.name in st.axis:
                continue        # its strip on the axis (_draw_axis)
            if p.side == "inner" and p.tracks:
                # a vertical strip: its net's Metal2 in each column that has it on every
                # track of the range, that column's nodes and links between those tracks
                lo, hi = p.tracks
                y0, y1 = ty(lo) - T.M2_PAD // 2, ty(hi) + T.M2_PAD // 2
                have = set(mine)
                cs = sorted({c for c, _ in mine if all((c, k) in have for k in range(lo, hi + 1))})
                if not cs:
                    raise StickError(st.path, p.line, 1,
                                     f"pin {p.name} (inner, tracks {lo}-{hi}): no column has Metal2 of "
                                     f"{p.name} on every one of those tracks")
                shapes = [s.moved(self.x[c]) for c in cs for s in self.cols[c]
                          if s.layer == "M2" and s.net == p.name and s.y1 >= y0 and s.y2 <= y1]
                # and the Metal2 between two such columns side by side, on each track
                for c in cs:
                    if c + 1 in cs and self.x[c + 1] > self.x[c]:
                        for k in range(lo, hi + 1):
                            row = st.m2.get(k, [None] * st.ncols)
                            if any(n is None or n.net != p.name for n in (row[c], row[c + 1])):
                                continue        # no horizontal Metal2 drawn there
                            hw = min(self._node_extent("Metal2", c, k)[1],
                                     self._node_extent("Metal2", c + 1, k)[1])
                            shapes.append(Shape("M2", self.x[c], self.x[c + 1], ty(k) - hw, ty(k) + hw,
                                                p.name))
                for s in shapes:
                    cell.shapes(li["Metal2.pin"]).insert(db.Box(s.x1, s.y1, s.x2, s.y2))
                s = max(shapes, key=lambda s: (s.y2 - s.y1) * (s.x2 - s.x1))
                _label(cell, li, "Metal2.text", p.name, (s.x1 + s.x2) // 2, (s.y1 + s.y2) // 2)
                continue
            if p.side == "inner":
                shapes = []
                for c, k in mine:
                    for s in self.cols[c]:
                        if s.layer == "M2" and s.net == p.name:
                            shapes.append(s.moved(self.x[c]))
                for s in shapes:
                    cell.shapes(li["Metal2.pin"]).insert(db.Box(s.x1, s.y1, s.x2, s.y2))
                s = max(shapes, key=lambda s: (s.y2 - s.y1) * (s.x2 - s.x1))
                _label(cell, li, "Metal2.text", p.name, (s.x1 + s.x2) // 2, (s.y1 + s.y2) // 2)
                continue
            xp = T.SITE_W if p.side == "left" else self.W - T.SITE_W
            y0, y1 = self.pin_span(p)
            lo, hi = p.tracks if p.tracks else (3, 9)
            links = 0
            skipped: list[str] = []
            for k in range(lo, hi + 1):
                on = [c for c, kk in mine if kk == k]
                if not on:
                    continue
                c = min(on) if p.side == "left" else max(on)
                xa, xb = sorted((xp, self.x[c]))
                blocked = [net for c2, k2, net in nodes
                           if k2 == k and net != p.name and xa - T.M2_PAD < self.x[c2] < xb + T.M2_PAD]
                if blocked:
                    # Metal2 of another net lies between: the pin joins its net on its
                    # other tracks (at least one, checked below)
                    skipped.append(f"track {k} (Metal2 of {blocked[0]} in the way)")
                    continue
                hw = T.M2_WIRE // 2
                # a pad nearer the strip than the Metal2 spacing would leave a notch
                # (M2.b) above and below a thin link: make the link as tall as the pad
                gap = abs(self.x[c] - xp) - T.M2_PAD // 2 - T.M2_WIRE // 2
                if 0 < gap < T.M2_SPACE and self.m2_half_h(c, k) == T.M2_PAD // 2:
                    hw = T.M2_PAD // 2
                cell.shapes(li["Metal2"]).insert(db.Box(xa, ty(k) - hw, xb, ty(k) + hw))
                links += 1
            if not links:
                why = f": {'; '.join(skipped)}" if skipped else ""
                raise StickError(st.path, p.line, 1,
                                 f"pin {p.name} ({p.side}, tracks {lo}-{hi}) reaches no Metal2 node of "
                                 f"its net on those tracks{why}")
            b = db.Box(xp - T.M2_WIRE // 2, y0, xp + T.M2_WIRE // 2, y1)
            cell.shapes(li["Metal2"]).insert(b)
            cell.shapes(li["Metal2.pin"]).insert(b)
            _label(cell, li, "Metal2.text", p.name, xp, (y0 + y1) // 2)


NOTCH_ROUNDS = 4        # fills of a layer's notches, each filling every notch found


class NotchError(ValueError):
    """A notch the filler leaves (fill_notches)."""


def fill_notches(cell: db.Cell, li: dict):
    """Fill every notch narrower than the layer's spacing inside one merged Metal1 or
    Metal2 polygon: the compaction lets shapes of one net come as close as they like
    (they are one net), so two of them can leave a slit between facing edges (a Metal1
    vertical in one column beside its net's poly contact pad in the next).  A notch lies
    inside one polygon, so one net: filling it joins nothing new.  Up to NOTCH_ROUNDS
    fills per layer; a notch left after them, or one that has no area to fill, raises
    NotchError naming it (never a cell drawn with it)."""
    for lay, sp in (("Metal1", T.M1_SPACE), ("Metal2", T.M2_SPACE)):
        for _ in range(NOTCH_ROUNDS):
            notches = db.Region(cell.shapes(li[lay])).merged().notch_check(sp, False, db.Region.Projection)
            if notches.is_empty():
                break
            for ep in notches.each():
                b = ep.bbox()
                if b.width() <= 0 or b.height() <= 0:
                    raise NotchError(f"{cell.name}: a {lay} notch narrower than {sp / 1000:g} um at "
                                     f"{_box_um(b)} um has no area to fill")
                cell.shapes(li[lay]).insert(b)
        left = db.Region(cell.shapes(li[lay])).merged().notch_check(sp, False, db.Region.Projection)
        if not left.is_empty():
            where = "; ".join(_box_um(ep.bbox()) for ep in list(left.each())[:3])
            raise NotchError(f"{cell.name}: {left.count()} {lay} notch(es) narrower than {sp / 1000:g} um "
                             f"left after {NOTCH_ROUNDS} rounds of filling, at {where} um")


def _box_um(b: db.Box) -> str:
    return f"({b.left / 1000:.3f}, {b.bottom / 1000:.3f})-({b.right / 1000:.3f}, {b.top / 1000:.3f})"


def _half_act(b: Builder, c: int, side: str) -> int:
    """Half-width in x of the Activ drawn inside column c on one strip (0 where the
    strip is uncontacted: the Activ between the columns then meets at the centre)."""
    acts = [s for s in b.cols[c] if s.layer == "Activ" and s.net.startswith(side)]
    return max((s.x2 for s in acts), default=0)


def _label(cell, li, layer, text, x, y):
    cell.shapes(li[layer]).insert(db.Text(text, db.Trans(x, y)))


def draw_frame(cell: db.Cell, li: dict, W: int, tap: bool = False):
    """Row furniture: boundary, rails, taps, implants, NWell and the Metal2 cage.

    tap: a tap cell (stick keyword 'tap'): no pSD over the PMOS half, and a
    substrate tie and a well tie drawn by draw_ties."""
    H = T.ROW_H

    def box(layer, x1, y1, x2, y2):
        cell.shapes(li[layer]).insert(db.Box(x1, y1, x2, y2))

    box("prBoundary", 0, 0, W, H)
    r = T.RAIL_W // 2
    for y, net in ((0, "VSS"), (H, "VDD")):
        box("Metal1", 0, y - r, W, y + r)
        box("Metal1.pin", 0, y - r, W, y + r)
        _label(cell, li, "Metal1.text", net, W // 2, y)
        # tap Activ with contacts, Via1 up to the cage
        t = T.TAP_W // 2
        box("Activ", 0, y - t, W, y + t)
        for k in range(W // T.SITE_W):
            xc = T.SITE_W // 2 + k * T.SITE_W
            h = T.CONT // 2
            box("Cont", xc - h, y - h, xc + h, y + h)
            v = T.VIA1 // 2
            box("Via1", xc - v, y - v, xc + v, y + v)
        # cage bar
        b = T.CAGE_BAR_W // 2
        p = T.CAGE_POST_W // 2
        box("Metal2", -p, y - b, W + p, y + b)
        box("Metal2.pin", -p, y - b, W + p, y + b)
        _label(cell, li, "Metal2.text", net, W // 2, y)
    # cage posts on both side edges, split at mid-row
    p = T.CAGE_POST_W // 2
    g = T.CAGE_GAP // 2
    for xe in (0, W):
        box("Metal2", xe - p, -T.CAGE_BAR_W // 2, xe + p, H // 2 - g)
        box("Metal2", xe - p, H // 2 + g, xe + p, H + T.CAGE_BAR_W // 2)
    # substrate-tap implant and PMOS implant (a tap cell's upper half stays N+); NWell
    e = T.PSD_EXT_X
    box("pSD", -e, -T.PSD_TAP_W // 2, W + e, T.PSD_TAP_W // 2)
    if tap:
        draw_ties(box, W)
    else:
        box("pSD", -T.PSD_P_EXT_X, T.NWELL_Y, W + T.PSD_P_EXT_X, T.PSD_P_TOP)
    n = T.NWELL_EXT_X
    box("NWell", -n, T.NWELL_Y, W + n, T.NWELL_TOP)


def tie_contacts_y(y0: int, y1: int) -> list[int]:
    """Centres of a column of contacts filling [y0, y1] (contact edges inside),
    at the least contact pitch, centred on the 5 nm grid."""
    pitch = T.CONT + T.CONT_SPACE
    n = (y1 - y0 + T.CONT_SPACE) // pitch
    if n < 1:
        raise ValueError(f"no room for a contact between y = {y0} and {y1} nm")
    start = y0 + _grid_down((y1 - y0 - (n * pitch - T.CONT_SPACE)) // 2)
    return [start + T.CONT // 2 + i * pitch for i in range(n)]


def draw_ties(box, W: int):
    """A tap cell's ties (numbers and rules: skald/template.py, docs/template.md).

    Substrate tie: P+ Activ from the VSS tap up to TIE_P_TOP under a pSD column;
    well tie: N+ Activ (outside pSD) from TIE_N_BOT up to the VDD tap.  Each holds
    as many columns of contacts as fit across it (Cnt.b apart, Cnt.c inside),
    strapped in Metal1 to its rail."""
    H = T.ROW_H
    h = T.CONT // 2
    rail_cont = T.CONT // 2 + T.CONT_SPACE          # clear of the rail taps' contacts
    ties = (  # Activ y0, y1; contact band y0, y1; rail y; Activ inset from the side edges
        (0, T.TIE_P_TOP, rail_cont, T.TIE_P_TOP - T.CONT_ACT_ENC, 0, T.TIE_P_INSET),
        (T.TIE_N_BOT, H, T.TIE_N_BOT + T.CONT_ACT_ENC, H - rail_cont, H, T.TIE_N_INSET),
    )
    box("pSD", T.TIE_PSD_INSET, 0, W - T.TIE_PSD_INSET, T.TIE_PSD_TOP)
    for a0, a1, c0, c1, rail, inset in ties:
        try:
            cx = tie_contacts_y(inset + T.CONT_ACT_ENC, W - inset - T.CONT_ACT_ENC)
        except ValueError:
            raise ValueError(f"a tap cell {W} nm wide has no room for a tie contact") from None
        box("Activ", inset, a0, W - inset, a1)
        cy = tie_contacts_y(c0, c1)
        # Metal1 strap from the rail over the contacts (0.05 past the last one)
        s0 = min(rail, cy[0] - h - (T.M1_PAD - T.CONT) // 2)
        s1 = max(rail, cy[-1] + h + (T.M1_PAD - T.CONT) // 2)
        for xc in cx:
            for y in cy:
                box("Cont", xc - h, y - h, xc + h, y + h)
        # one strap over every column (columns of contacts stand closer than M1.b)
        box("Metal1", cx[0] - T.M1_PAD // 2, s0, cx[-1] + T.M1_PAD // 2, s1)


def _nm(v_um: float | None) -> int:
    if v_um is None:
        return 0
    return int(round(v_um * 1000 / T.GRID)) * T.GRID


def _grid_up(v) -> int:
    return int(math.ceil(v / T.GRID)) * T.GRID


def _grid_down(v) -> int:
    return int(math.floor(v / T.GRID)) * T.GRID


def build(st: Stick, ly: db.Layout) -> tuple[db.Cell, Builder]:
    b = Builder(st)
    if st.kinds:
        b.build_columns()
        b.place()
    else:
        b.W = st.sites * T.SITE_W
    cell = b.draw(ly)
    return cell, b


def new_layout() -> db.Layout:
    ly = db.Layout()
    ly.dbu = T.DBU_UM
    return ly


def write_atomic(ly: db.Layout, out: Path, cells=None):
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(suffix=".gds", dir=out.parent)
    os.close(fd)
    try:
        opt = db.SaveLayoutOptions()
        opt.format = "GDS2"
        if cells is not None:
            opt.select_cell(cells)
        ly.write(tmp, opt)
        os.replace(tmp, out)
    finally:
        if os.path.exists(tmp):
            os.unlink(tmp)


def main(argv=None):
    ap = argparse.ArgumentParser(description="Draw a Skald cell from its stick file.")
    ap.add_argument("stick")
    ap.add_argument("-o", "--out", required=True, help="output GDS")
    a = ap.parse_args(argv)
    try:
        st = parse(a.stick)
        ly = new_layout()
        cell, b = build(st, ly)
    except StickError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    write_atomic(ly, Path(a.out), cell.cell_index())
    print(f"{st.cell}: {b.W / 1000:.2f} x {T.ROW_H / 1000:.2f} um -> {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
