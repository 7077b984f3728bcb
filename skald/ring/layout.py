"""The layout of a self-timed ring: N stage cells folded into two rows and routed over
them on Metal3 and Metal4 (docs/ring_layout.md).

    python3 -m skald.ring.layout --gds build/gds/skald.gds --cells a,b,c,... \
        -o build/ring/skald_ring8.gds --top skald_ring8
    python3 -m skald.ring.layout --gds build/gds/skald.gds --stages 8 --tokens 2 \
        -o build/ring/skald_ring8k2.gds [--cdl build/ring/skald_ring8k2.cdl --views build]

Placement: stages 0 .. N/2-1 left to right in row 0 (R0, VSS rail at y = 0); stages
N/2 .. N-1 right to left in row 1, placed R180 so that the two rows share the VDD rail
and data still runs from each stage's left side to its right side; a tap cell (the
library's tap class) at both ends of both rows; cells abutted edge to edge.

Nets: one name per net from the ring description (skald.ring.netlists.stage_nets:
``r<i>_0``, ``r<i>_1``, ``le<i>``, ``rn``), each stage pin taking the net of its role in
the stage's [stage] table.  Every net is routed as two-pin connections (``rn`` as a chain
in ring order): a Metal3 trunk on one horizontal track (y = 0.42 k), Via2 down onto the
pin's Metal2 strip where the trunk's track meets the pin, else a Metal4 jog at the pin
(Via2 and Via3 stacked on a Metal3 pad on the pin's track, Metal4 up or down to the
trunk's Via3).  The track plan is negotiated (``route``) and deterministic.  Pins come from
the cells: Metal2 pin shapes (10/2) under the pin's Metal2 text (10/25); no Metal2 is
drawn, so nothing enters a cell's cage.  Supplies: over the tap cells at each end where
both rows' taps line up, a VSS Metal4 stripe with Via2/Via3 on both VSS cage bars and a
VDD stripe on the shared VDD bar, as a power grid joins them.  Every net carries a Metal3
text (30/25) with its name, so that the kit LVS and Magic name it; ``rn``, ``VDD`` and
``VSS`` are the ring's ports (Metal3 pin shapes, 30/2, under their text).

``damaged_enable_wrong_side`` is a deliberate test bug for CI (its docstring says so);
the ring's own build has no option that draws it.  ``ci_check`` runs the checks CI wants:
kit DRC and LVS of the ring, the Magic extraction and its device count, and kit LVS of
the damaged copy, which must not match.
"""
from __future__ import annotations

import argparse
import bisect
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .. import cells as D
from .. import template as T
from ..layout import write_atomic
from .description import Ring
from .netlists import ring_ports, stage_nets

# --- layers (ihp-sg13g2, libs.tech/klayout/tech/sg13g2.map) ---------------------
LY = {
    "prBoundary": T.L["prBoundary"],
    "Metal2.pin": T.L["Metal2.pin"], "Metal2.text": T.L["Metal2.text"],
    "Via2": T.L["Via2"], "Metal3": T.L["Metal3"], "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
    "Via3": (49, 0), "Metal4": (50, 0),
}

# --- rules for Metal3, Metal4, Via2 and Via3 (IHP SG13G2, sg13g2_tech_mod.json) --
MN_W = 200          # Mn_a   Metal(n) width
MN_SPACE = 210      # Mn_b   Metal(n) space or notch
MN_AREA = 144000    # Mn_d   Metal(n) area, nm^2
VN = 190            # Vn_a   Via(n) size (exact)
VN_SPACE = 220      # Vn_b   Via(n) space
VN_ENC = 5          # Vn_c, Mn_c  metal enclosure of a via
VN_END = 50         # Vn_c1       metal endcap enclosure of a via on two opposite sides (the
                    #             deck's M3.c1/M4.c1 are the same 0.05, written in the deck)
RULES = {"Mn_a": MN_W, "Mn_b": MN_SPACE, "Mn_d": MN_AREA, "Vn_a": VN, "Vn_b": VN_SPACE,
         "Vn_c": VN_ENC, "Mn_c": VN_ENC, "Vn_c1": VN_END}     # tests compare them with the kit

# --- drawn wires ------------------------------------------------------------------
WIRE = MN_W                                   # Metal3 and Metal4 wires, centred on a track
HALF = WIRE // 2
END = VN // 2 + VN_END                        # wire end past the centre of its last via: 145
assert HALF == VN // 2 + VN_ENC               # a 0.20 wire encloses a 0.19 via by Vn_c
MIN_LEN = -(-MN_AREA // WIRE // T.GRID) * T.GRID + 2 * T.GRID   # 730: Mn_d with 10 nm to spare
ROWS = 2
ROUNDS = 200                                  # rounds of re-routing before the plan gives up


class RingLayoutError(ValueError):
    """A ring that cannot be drawn: the message says which cell, pin or connection."""


# ------------------------------------------------------------------ the cells
@dataclass
class Pin:
    """A pin of a cell: its strips (merged Metal2 pin shapes with the pin's label) and,
    per strip, the Via2 sites on the Metal3 tracks: (x, track) in cell coordinates."""
    name: str
    strips: list[db.Polygon]
    access: list[list[tuple[int, int]]]


@dataclass
class CellGeom:
    name: str
    width: int
    pins: dict[str, Pin]


def _cell(ly: db.Layout, name: str, gds) -> db.Cell:
    c = ly.cell(name)
    if c is None:
        raise RingLayoutError(f"cell {name} is not in {gds}")
    return c


def _width(ly: db.Layout, c: db.Cell) -> int:
    b = db.Region(c.begin_shapes_rec(ly.layer(*LY["prBoundary"]))).bbox()
    if b.empty():
        raise RingLayoutError(f"cell {c.name} has no prBoundary ({LY['prBoundary'][0]}/"
                              f"{LY['prBoundary'][1]})")
    if b.left != 0 or b.bottom != 0 or b.height() != T.ROW_H or b.width() % T.SITE_W:
        raise RingLayoutError(f"cell {c.name}: prBoundary {b} is not a row cell "
                              f"(origin 0, height {T.ROW_H}, whole sites of {T.SITE_W})")
    return b.width()


def via_sites(strip: db.Polygon, y: int) -> list[int]:
    """x of the Via2 centres on the line y where a Via2 sits on ``strip`` with Vn_c all
    round and Vn_c1 on two opposite sides; the one nearest the strip's middle first."""
    reg = db.Region(strip)
    xs = set()
    for ex, ey in ((VN // 2 + VN_ENC, VN // 2 + VN_END), (VN // 2 + VN_END, VN // 2 + VN_ENC)):
        # centres where the enclosed via fits, grown back by 1 nm so a line stays a region
        ok = reg.sized(-(ex - 1), -(ey - 1), 2)
        for p in (ok & db.Region(db.Box(strip.bbox().left - 10, y - 1,
                                        strip.bbox().right + 10, y + 1))).each():
            b = p.bbox()
            lo, hi = -(-(b.left + 1) // T.GRID) * T.GRID, (b.right - 1) // T.GRID * T.GRID
            for x in range(lo, hi + 1, T.GRID):
                xs.add(x)
    mid = strip.bbox().center().x
    good = []
    for x in sorted(xs, key=lambda x: (abs(x - mid), x)):
        v = db.Box(x - VN // 2, y - VN // 2, x + VN // 2, y + VN // 2)
        if any((db.Region(v.enlarged(a, b)) - reg).is_empty()
               for a, b in ((VN_ENC, VN_END), (VN_END, VN_ENC))):
            good.append(x)
    return good


def read_pins(ly: db.Layout, c: db.Cell, names: list[str]) -> dict[str, Pin]:
    """The pins ``names`` of cell ``c``: the merged Metal2 pin shapes under each of the
    pin's Metal2 labels, and one Via2 site per strip and track."""
    shapes = db.Region(c.begin_shapes_rec(ly.layer(*LY["Metal2.pin"]))).merged()
    labels: dict[str, list[db.Point]] = {}
    it = c.begin_shapes_rec(ly.layer(*LY["Metal2.text"]))
    while not it.at_end():
        s = it.shape()
        if s.is_text():
            t = s.text.transformed(it.trans())
            labels.setdefault(t.string, []).append(db.Point(t.x, t.y))
        it.next()
    out = {}
    for n in names:
        strips: list[db.Polygon] = []
        for p in labels.get(n, []):
            hit = [q for q in shapes.each() if q.inside(p)]
            if not hit:
                raise RingLayoutError(f"cell {c.name}: label {n} at ({p.x / 1000:.3f}, {p.y / 1000:.3f}) "
                                      f"lies on no Metal2 pin shape")
            for q in hit:
                if q not in strips:
                    strips.append(q)
        if not strips:
            raise RingLayoutError(f"cell {c.name} has no Metal2 pin shape labelled {n} "
                                  f"(Metal2 pin {LY['Metal2.pin']} under a Metal2 text {LY['Metal2.text']})")
        strips.sort(key=lambda q: (q.bbox().left, q.bbox().bottom))
        access = []
        for q in strips:
            sites = []
            for k in range(T.N_TRACKS + 1):
                xs = via_sites(q, k * T.TRACK)
                if xs:
                    sites.append((xs[0], k))
            access.append(sites)
        if not any(access):
            raise RingLayoutError(f"cell {c.name}: pin {n} offers no Via2 site on a Metal3 track "
                                  f"(y = {T.TRACK / 1000:.2f} k)")
        out[n] = Pin(n, strips, access)
    return out


# ------------------------------------------------------------------ definitions
def definitions(names: list[str]) -> dict[str, D.Cell]:
    """The definitions of ``names`` and of the library's tap cells (cells/*.toml)."""
    out = {}
    for n in names:
        try:
            out[n] = D.load(n)
        except D.DefError as e:
            raise RingLayoutError(f"cell {n}: {e}") from None
    for n in D.names():
        if n not in out:
            c = D.load(n)
            if c.cls == "tap":
                out[n] = c
    return out


def tap_of(defs: dict[str, D.Cell], ly: db.Layout, gds) -> str:
    """The tap cell: the library's cell of class tap (the narrowest, then by name, when
    there are several)."""
    taps = sorted(n for n, c in defs.items() if c.cls == "tap")
    if not taps:
        raise RingLayoutError("the definitions hold no cell of class tap")
    present = [n for n in taps if ly.cell(n) is not None]
    if not present:
        raise RingLayoutError(f"no tap cell ({', '.join(taps)}) in {gds}")
    return min(present, key=lambda n: (_width(ly, ly.cell(n)), n))


ROLES = ("L0", "L1", "R0", "R1", "RE", "LE", "RN")


def roles(cell: D.Cell) -> dict[str, str]:
    """Role (stage_nets' keys) -> pin name, from the definition's [stage] table."""
    st = cell.stage
    return {"L0": st["left"][0], "L1": st["left"][1], "R0": st["right"][0], "R1": st["right"][1],
            "RE": st["right_enable"], "LE": st["left_enable"], "RN": st["reset"]}


def ring_of(cells: list[str], defs: dict[str, D.Cell]) -> Ring:
    """The ring description of a list of stage cells (each stage's reset value from its
    definition); RingLayoutError for a cell that is not a pipeline stage or an odd N."""
    if len(cells) < 4 or len(cells) % 2:
        raise RingLayoutError(f"a folded ring needs an even number of stages, at least 4 "
                              f"(two rows of N/2), got N = {len(cells)}")
    reset = []
    for i, n in enumerate(cells):
        c = defs[n]
        if c.stage is None:
            raise RingLayoutError(f"stage {i}: cell {n} is not a pipeline stage (its definition "
                                  f"{c.path} has no [stage] table)")
        reset.append(c.stage["reset_to"])
    return Ring(tuple(reset))


# ------------------------------------------------------------------ placement
@dataclass
class Placed:
    cell: str
    row: int
    x: int              # left edge of the cell's frame in the ring
    width: int
    stage: int | None   # stage index, None for a tap
    trans: db.Trans


def placement(cells: list[str], widths: dict[str, int], tap: str) -> list[Placed]:
    """Row 0: tap, stages 0 .. N/2-1, tap, left to right (R0).  Row 1: tap, stages N-1 ..
    N/2, tap, left to right, each R180 (so stage N/2 sits above stage N/2-1)."""
    n = len(cells)
    h = n // 2
    rows = [[(tap, None)] + [(cells[i], i) for i in range(h)] + [(tap, None)],
            [(tap, None)] + [(cells[i], i) for i in range(n - 1, h - 1, -1)] + [(tap, None)]]
    out = []
    for r, seq in enumerate(rows):
        x = 0
        for name, i in seq:
            w = widths[name]
            t = db.Trans(db.Trans.R0, x, 0) if r == 0 else db.Trans(db.Trans.R180, x + w, 2 * T.ROW_H)
            out.append(Placed(name, r, x, w, i, t))
            x += w
    return out


# ------------------------------------------------------------------ routing model
@dataclass(frozen=True)
class Site:
    """A Via2 site of a placed pin: ring coordinates, global track (y = 0.42 track)."""
    x: int
    t: int
    strip: int


@dataclass
class Conn:
    """A two-pin connection: ``net`` labels it; a and b are (stage, role)."""
    net: str
    a: tuple
    b: tuple


@dataclass
class Route:
    conn: Conn
    t: int                      # trunk track
    sa: Site
    sb: Site
    m3: list = field(default_factory=list)       # (track, Box)
    m4: list = field(default_factory=list)       # Box
    v2: list = field(default_factory=list)       # Point
    v3: list = field(default_factory=list)       # Point
    label: db.Point | None = None

    @property
    def jogs(self) -> int:
        return (self.sa.t != self.t) + (self.sb.t != self.t)


def _ty(t: int) -> int:
    return t * T.TRACK


def hbox(x1: int, x2: int, t: int) -> db.Box:
    """A Metal3 wire on track t from via centre x1 to via centre x2 (endcaps, min area)."""
    lo, hi = min(x1, x2) - END, max(x1, x2) + END
    if hi - lo < MIN_LEN:
        d = MIN_LEN - (hi - lo)
        lo -= d // 2 // T.GRID * T.GRID
        hi = lo + MIN_LEN
    return db.Box(lo, _ty(t) - HALF, hi, _ty(t) + HALF)


def vbox(x: int, t1: int, t2: int) -> db.Box:
    """A Metal4 wire at x from the via on track t1 to the via on track t2."""
    lo, hi = _ty(min(t1, t2)) - END, _ty(max(t1, t2)) + END
    if hi - lo < MIN_LEN:
        d = MIN_LEN - (hi - lo)
        lo -= d // 2 // T.GRID * T.GRID
        hi = lo + MIN_LEN
    return db.Box(x - HALF, lo, x + HALF, hi)


def make_route(conn: Conn, t: int, sa: Site, sb: Site) -> Route:
    r = Route(conn, t, sa, sb)
    r.m3.append((t, hbox(sa.x, sb.x, t)))
    for s in (sa, sb):
        if s.t == t:
            r.v2.append(db.Point(s.x, _ty(t)))
        else:                                   # jog: Via2 + Via3 on a pad, Metal4 to the trunk
            r.m3.append((s.t, hbox(s.x, s.x, s.t)))
            r.v2.append(db.Point(s.x, _ty(s.t)))
            r.v3.append(db.Point(s.x, _ty(s.t)))
            r.v3.append(db.Point(s.x, _ty(t)))
            r.m4.append(vbox(s.x, s.t, t))
    box = r.m3[0][1]
    r.label = db.Point(box.center().x // T.GRID * T.GRID, _ty(t))
    return r


def _gap(a: db.Box, b: db.Box) -> tuple[int, int]:
    return (max(0, max(a.left, b.left) - min(a.right, b.right)),
            max(0, max(a.bottom, b.bottom) - min(a.top, b.top)))


def clash(a: db.Box, b: db.Box, same: bool) -> bool:
    """Two wires of one layer break a rule: different nets closer than Mn_b (Euclidean),
    or one net's wires neither overlapping nor kept Mn_b apart."""
    gx, gy = _gap(a, b)
    if same:
        ox = min(a.right, b.right) - max(a.left, b.left)
        oy = min(a.top, b.top) - max(a.bottom, b.bottom)
        if ox >= 0 and oy >= 0 and (ox > 0 or oy > 0):      # overlapping or sharing an edge
            return False
    return gx * gx + gy * gy < MN_SPACE * MN_SPACE


BUCKET = 1000        # Metal4 wires are filed by x // BUCKET (wider than any clash distance)


class Board:
    """What the routes (by owner: the connection's index) and the fixed supply shapes
    (owner -1) occupy, per layer."""

    def __init__(self):
        self.m3: dict[int, list] = {}        # track -> [(Box, net, owner)]
        self.m4: dict[int, list] = {}        # x bucket -> [(Box, net, owner)]

    def blockers(self, r: Route, net: int, skip: int | None = None) -> set[int]:
        """Owners of the shapes that ``r`` would break a rule with (empty: it fits);
        ``skip``'s own shapes do not count."""
        out = set()
        for t, b in r.m3:
            for o, n, w in self.m3.get(t, ()):
                if w != skip and clash(b, o, n == net):
                    out.add(w)
        for b in r.m4:
            k = b.center().x // BUCKET
            for kk in (k - 1, k, k + 1):
                for o, n, w in self.m4.get(kk, ()):
                    if w != skip and clash(b, o, n == net):
                        out.add(w)
        return out

    def add(self, r: Route, net: int, owner: int):
        for t, b in r.m3:
            self.m3.setdefault(t, []).append((b, net, owner))
        for b in r.m4:
            self.m4.setdefault(b.center().x // BUCKET, []).append((b, net, owner))

    def remove(self, r: Route, net: int, owner: int):
        for t, b in r.m3:
            self.m3[t].remove((b, net, owner))
        for b in r.m4:
            self.m4[b.center().x // BUCKET].remove((b, net, owner))


# ------------------------------------------------------------------ the plan
@dataclass
class Plan:
    top: str
    cells: list[str]                       # ring order
    tap: str
    placed: list[Placed]
    ring: Ring
    sites: dict                            # (stage, role) -> [Site]
    conns: list[Conn]
    routes: list[Route]
    supplies: dict                         # net -> {"m3": [(t, Box)], "m4": [Box], "v2": [...], "v3": [...], "label": Point}
    nets: dict                             # connection net name -> physical net id
    tried: int = 0

    @property
    def width(self) -> int:
        return max(p.x + p.width for p in self.placed)

    @property
    def height(self) -> int:
        return ROWS * T.ROW_H

    def rows(self) -> list[list[Placed]]:
        return [[p for p in self.placed if p.row == r] for r in range(ROWS)]

    def track_plan(self) -> dict[int, list[tuple[int, int, str]]]:
        """Track -> [(x1, x2, net)] of every Metal3 wire, left to right."""
        out: dict[int, list] = {}
        for r in self.routes:
            for t, b in r.m3:
                out.setdefault(t, []).append((b.left, b.right, r.conn.net))
        for net, s in self.supplies.items():
            for t, b in s["m3"]:
                out.setdefault(t, []).append((b.left, b.right, net))
        return {t: sorted(v) for t, v in sorted(out.items())}


def connections(ring: Ring) -> list[Conn]:
    """The ring's connections from its net names (stage_nets): each net joining two pins
    is one connection; a net on more pins (the reset) is a chain in ring order."""
    pins: dict[str, list] = {}
    for i in range(ring.n):
        for role, net in stage_nets(ring, i).items():
            pins.setdefault(net, []).append((i, role))
    out = []
    for net, ps in pins.items():
        if len(ps) < 2:
            raise RingLayoutError(f"net {net} reaches only {ps}")
        for a, b in zip(ps, ps[1:]):
            out.append(Conn(net, a, b))
    return out


def _sites(placed: list[Placed], geoms: dict[str, CellGeom], rolemap: dict) -> dict:
    out = {}
    for p in placed:
        if p.stage is None:
            continue
        g = geoms[p.cell]
        for role, pin in rolemap[p.cell].items():
            s = []
            for k, acc in enumerate(g.pins[pin].access):
                for x, tl in acc:
                    q = p.trans * db.Point(x, _ty(tl))
                    if q.y % T.TRACK:
                        raise RingLayoutError(f"{p.cell}: pin {pin} site off the Metal3 tracks")
                    s.append(Site(q.x, q.y // T.TRACK, k))
            out[(p.stage, role)] = s
    return out


def supply_shapes(placed: list[Placed], geoms: dict[str, CellGeom], tap: str) -> dict:
    """Over the tap cells of each end where both rows' taps line up: a VSS Metal4 stripe
    at the first site's centre and a VDD stripe at the second's, from the bottom VSS bar to
    the top one, each with a Via2 and a Via3 on every cage bar of its net (Via2 sites from
    the tap's own VDD/VSS pin shapes)."""
    g = geoms[tap]
    out = {"VSS": {"m3": [], "m4": [], "v2": [], "v3": [], "label": None},
           "VDD": {"m3": [], "m4": [], "v2": [], "v3": [], "label": None}}
    taps = [p for p in placed if p.stage is None]
    ends = {}
    for p in taps:
        ends.setdefault(p.x, []).append(p)
    for x, ps in sorted(ends.items()):
        if len(ps) != ROWS:
            continue                             # the rows' ends do not line up here
        cols = {}
        for net, col in (("VSS", 0), ("VDD", 1)):
            cols[net] = x + T.SITE_W // 2 + col * T.SITE_W
        if cols["VDD"] + END > x + g.width or cols["VSS"] - END + MIN_LEN > x + g.width:
            raise RingLayoutError(f"tap cell {tap} ({g.width} nm) is narrower than two sites: "
                                  f"no room for the supply stripes")
        for net in ("VSS", "VDD"):
            cx = cols[net]
            tracks = set()
            for p in ps:
                for strip in g.pins[net].strips:
                    q = strip.transformed(p.trans)
                    for t in range(ROWS * T.N_TRACKS + 1):
                        if cx in via_sites(q, _ty(t)):
                            tracks.add(t)
            tracks = sorted(tracks)
            if not tracks:
                raise RingLayoutError(f"tap cell {tap}: no Via2 site on its {net} pin shapes at "
                                      f"x = {cx / 1000:.3f}")
            s = out[net]
            for t in tracks:
                # the pad reaches from its vias towards the middle of the tap cell, inside it
                lo = cx - END if net == "VSS" else cx + END - MIN_LEN
                s["m3"].append((t, db.Box(lo, _ty(t) - HALF, lo + MIN_LEN, _ty(t) + HALF)))
                s["v2"].append(db.Point(cx, _ty(t)))
                s["v3"].append(db.Point(cx, _ty(t)))
                if s["label"] is None:
                    s["label"] = db.Point(cx, _ty(t))
            s["m4"].append(vbox(cx, 0, ROWS * T.N_TRACKS))
    for net in ("VSS", "VDD"):
        if out[net]["label"] is None:
            raise RingLayoutError("no end of the ring has both rows' tap cells in line: no supply stripes")
    return out


def physical_nets(conns: list[Conn]) -> dict[str, int]:
    """Connection net name -> physical net number: connections that share a pin are one net."""
    parent: dict = {}

    def find(x):
        parent.setdefault(x, x)
        while parent[x] != x:
            x = parent[x]
        return x
    for c in conns:
        parent[find(c.a)] = find(c.b)
    ids: dict = {}
    return {c.net: ids.setdefault(find(c.a), len(ids)) for c in conns}


def candidates(c: Conn, sites: dict, row_of: dict, foreign: dict) -> list[Route]:
    """Every route of connection ``c``, cheapest first: fewest Metal4 jogs, then fewest
    other pins' Via2 sites its Metal3 covers, shortest Metal4, shortest trunk, lower track,
    then by position.  A trunk stays on the tracks of the row (or rows) its pins are in."""
    rows = (row_of[c.a[0]], row_of[c.b[0]])
    tracks = range(min(rows) * T.N_TRACKS, (max(rows) + 1) * T.N_TRACKS + 1)
    own = set(sites[c.a]) | set(sites[c.b])
    out = []
    for sa in sites[c.a]:
        for sb in sites[c.b]:
            for t in tracks:
                r = make_route(c, t, sa, sb)
                covered = 0
                for tt, b in r.m3:
                    xs, pads = foreign.get(tt, ((), ()))
                    lo = bisect.bisect_left(xs, b.left - MIN_LEN - MN_SPACE)
                    hi = bisect.bisect_right(xs, b.right + MIN_LEN + MN_SPACE)
                    covered += sum(1 for s, pad in pads[lo:hi] if s not in own and clash(b, pad, False))
                m4 = abs(sa.t - t) + abs(sb.t - t)
                out.append(((r.jogs, covered, m4, abs(sa.x - sb.x), t, sa.x, sb.x, sa.t, sb.t), r))
    out.sort(key=lambda q: q[0])
    return [r for _, r in out]


def route(conns: list[Conn], sites: dict, placed: list[Placed], supplies: dict,
          rounds: int = ROUNDS) -> tuple[list[Route], dict, int]:
    """The track plan: every connection a Route, none breaking a Metal3/Metal4 rule with
    another or with the supply shapes (which no route may touch).

    Negotiated the way a router settles congestion (PathFinder): in each round every
    connection, in a fixed order (those joining the two rows first, then by leftmost pin
    site), is ripped up and takes the route of least cost given all the others: its rank in
    its own list (fewest jogs, fewest other pins' sites covered, ...), plus the history of
    that route (raised each round it ends in a clash), plus a present weight for every route
    it would clash with (raised each round).  The plan is the first round that ends with no
    clash.  Same cells, same plan."""
    netid = physical_nets(conns)
    board = Board()
    for k, (net, s) in enumerate(sorted(supplies.items())):
        board.add(Route(Conn(net, None, None), 0, None, None, m3=s["m3"], m4=s["m4"]), -2 - k, -1)
    row_of = {p.stage: p.row for p in placed if p.stage is not None}
    pads: dict[int, list] = {}               # track -> [(site, its pad)] of every pin, by x
    for ss in sites.values():
        for s in ss:
            pads.setdefault(s.t, []).append((s, hbox(s.x, s.x, s.t)))
    foreign = {}
    for t, v in pads.items():
        v.sort(key=lambda q: (q[0].x, q[0].t, q[0].strip))
        foreign[t] = ([q[0].x for q in v], v)
    key = lambda c: (row_of[c.a[0]] == row_of[c.b[0]], min(s.x for s in sites[c.a] + sites[c.b]),
                     max(s.x for s in sites[c.a] + sites[c.b]), c.net, c.a, c.b)
    order = sorted(conns, key=key)
    n = len(order)
    nid = [netid[c.net] for c in order]
    cands = []
    for i, c in enumerate(order):
        cs = [r for r in candidates(c, sites, row_of, foreign) if not board.blockers(r, nid[i])]
        if not cs:
            raise RingLayoutError(f"no route for net {c.net} (stage {c.a[0]} {c.a[1]} to stage "
                                  f"{c.b[0]} {c.b[1]}) keeps clear of the supply stripes")
        cands.append(cs)
    cur: list[int | None] = [None] * n          # index of each connection's route
    hist = [[0] * len(cs) for cs in cands]
    k0 = max(len(cs) for cs in cands)           # a clash weighs more than any route's rank
    pres = k0
    tried = 0
    for _ in range(rounds):
        for i in range(n):
            if cur[i] is not None:
                board.remove(cands[i][cur[i]], nid[i], i)
            lb = sorted(range(len(cands[i])), key=lambda j: (j + hist[i][j], j))
            best, best_cost = None, None
            for j in lb:
                if best_cost is not None and j + hist[i][j] >= best_cost:
                    break                        # no later route can cost less
                tried += 1
                cost = j + hist[i][j] + pres * len(board.blockers(cands[i][j], nid[i]))
                if best_cost is None or cost < best_cost:
                    best, best_cost = j, cost
            cur[i] = best
            board.add(cands[i][best], nid[i], i)
        clashing = [i for i in range(n) if board.blockers(cands[i][cur[i]], nid[i], skip=i)]
        if not clashing:
            return [cands[i][cur[i]] for i in range(n)], netid, tried
        for i in clashing:
            hist[i][cur[i]] += k0
        pres = pres * 3 // 2
    left = sorted({order[i].net for i in clashing})
    raise RingLayoutError(f"no track plan after {rounds} rounds: nets {', '.join(left)} still clash")


# ------------------------------------------------------------------ building
def load_geoms(gds, names: list[str], defs: dict[str, D.Cell]) -> tuple[db.Layout, dict[str, CellGeom]]:
    ly = db.Layout()
    ly.read(str(gds))
    if ly.dbu != T.DBU_UM:
        raise RingLayoutError(f"{gds}: database unit {ly.dbu} um, expected {T.DBU_UM}")
    geoms = {}
    for n in names:
        c = _cell(ly, n, gds)
        d = defs[n]
        pins = list(roles(d).values()) if d.stage is not None else ["VDD", "VSS"]
        geoms[n] = CellGeom(n, _width(ly, c), read_pins(ly, c, pins))
    return ly, geoms


def plan_ring(gds, cells: list[str], top: str, defs: dict[str, D.Cell] | None = None,
              conns: list[Conn] | None = None) -> tuple[db.Layout, Plan]:
    """Read the cells from the library ``gds``, place them and plan every route of
    ``conns`` (default: the ring's connections) without drawing yet."""
    if not cells:
        raise RingLayoutError("no stage cells given")
    defs = definitions(cells) if defs is None else defs
    missing = [n for n in cells if n not in defs]
    if missing:
        raise RingLayoutError(f"no definition of {', '.join(sorted(set(missing)))}")
    ring = ring_of(cells, defs)
    ly = db.Layout()
    ly.read(str(gds))
    tap = tap_of(defs, ly, gds)
    ly, geoms = load_geoms(gds, sorted(set(cells)) + [tap], defs)
    if ly.cell(top) is not None:
        raise RingLayoutError(f"{gds} already holds a cell named {top}")
    rolemap = {n: roles(defs[n]) for n in set(cells)}
    placed = placement(cells, {n: g.width for n, g in geoms.items()}, tap)
    sites = _sites(placed, geoms, rolemap)
    conns = connections(ring) if conns is None else conns
    supplies = supply_shapes(placed, geoms, tap)
    routes, nets, tried = route(conns, sites, placed, supplies)
    return ly, Plan(top, list(cells), tap, placed, ring, sites, conns, routes, supplies, nets, tried)


def draw(ly: db.Layout, plan: Plan) -> db.Cell:
    """Instances, wires, vias and labels of the plan in a new top cell of ``ly``."""
    top = ly.create_cell(plan.top)
    for p in plan.placed:
        top.insert(db.CellInstArray(ly.cell(p.cell).cell_index(), p.trans))
    li = {k: ly.layer(*v) for k, v in LY.items()}
    h = VN // 2

    def put(m3, m4, v2, v3):
        for _, b in m3:
            top.shapes(li["Metal3"]).insert(b)
        for b in m4:
            top.shapes(li["Metal4"]).insert(b)
        for q in set((q.x, q.y) for q in v2):
            top.shapes(li["Via2"]).insert(db.Box(q[0] - h, q[1] - h, q[0] + h, q[1] + h))
        for q in set((q.x, q.y) for q in v3):
            top.shapes(li["Via3"]).insert(db.Box(q[0] - h, q[1] - h, q[0] + h, q[1] + h))

    ports = set(ring_ports())

    def label(net: str, at: db.Point, m3: list):
        top.shapes(li["Metal3.text"]).insert(db.Text(net, db.Trans(at.x, at.y)))
        if net in ports:                 # a port: the Metal3 wire under its label is its pin
            top.shapes(li["Metal3.pin"]).insert(next(b for _, b in m3 if b.contains(at)))

    labelled = set()
    for r in plan.routes:
        put(r.m3, r.m4, r.v2, r.v3)
        if r.conn.net not in labelled:
            label(r.conn.net, r.label, r.m3)
            labelled.add(r.conn.net)
    for net, s in plan.supplies.items():
        put(s["m3"], s["m4"], s["v2"], s["v3"])
        label(net, s["label"], s["m3"])
    # merge each layer so that one net's touching wires are one polygon
    for k in ("Metal3", "Metal4", "Via2", "Via3"):
        reg = db.Region(top.shapes(li[k])).merged()
        top.shapes(li[k]).clear()
        top.shapes(li[k]).insert(reg)
    return top


def _write(ly: db.Layout, top: db.Cell, out) -> Path:
    out = Path(out)
    write_atomic(ly, out, top.cell_index())
    return out


def ring_layout(gds, cells: list[str], top: str, out, defs: dict[str, D.Cell] | None = None) -> Plan:
    """Write the ring of stage cells ``cells`` (ring order; from the library ``gds``) to
    ``out`` as top cell ``top`` with every cell it instantiates; returns the plan."""
    ly, plan = plan_ring(gds, cells, top, defs)
    _write(ly, draw(ly, plan), out)
    return plan


def damaged_enable_wrong_side(gds, cells: list[str], top: str, out, stage: int | None = None,
                              defs: dict[str, D.Cell] | None = None) -> Plan:
    """Deliberate test bug for CI: a stage's enable wired to the wrong side.

    Writes a copy of the ring layout in which stage ``stage``'s LE is routed to the RE of
    the stage after it (stage + 1) instead of the one before (stage - 1): the RE of
    stage - 1 is left open and the RE of stage + 1 joins two left enables.  Kit LVS of this
    copy against the ring's CDL must report a mismatch.  Nothing in the ring's own build
    (``ring_layout``, the CLI) draws it.  Default stage: N/2, the first of row 1."""
    defs = definitions(cells) if defs is None else defs
    ring = ring_of(cells, defs)
    n = ring.n
    stage = n // 2 if stage is None else stage
    le, before, after = stage % n, (stage - 1) % n, (stage + 1) % n
    conns, hit = [], 0
    for c in connections(ring):
        if {c.a, c.b} == {(le, "LE"), (before, "RE")}:
            conns.append(Conn(c.net, (le, "LE"), (after, "RE")))
            hit += 1
        else:
            conns.append(c)
    if hit != 1:
        raise RingLayoutError(f"stage {le}: no connection from its LE to stage {before}'s RE")
    ly, plan = plan_ring(gds, cells, top, defs, conns)
    _write(ly, draw(ly, plan), out)
    return plan


def describe(plan: Plan) -> str:
    tp = plan.track_plan()
    jogs = sum(r.jogs for r in plan.routes)
    return (f"{plan.top}: {len(plan.cells)} stages ({', '.join(sorted(set(plan.cells)))}), tap "
            f"{plan.tap}; {plan.width / 1000:.2f} x {plan.height / 1000:.2f} um; "
            f"{len(plan.routes)} connections on {len(tp)} Metal3 tracks, {jogs} Metal4 jogs; "
            f"{plan.tried} routes tried")


# ------------------------------------------------------------------ checks
def stage_cells(n: int, k: int) -> tuple[Ring, list[str]]:
    """The description's ring of n stages and k tokens and its cells in ring order."""
    from .description import place
    from .members import find
    ring = place(n, k)
    m = find()
    return ring, [m.cell(r).name for r in ring.reset]


def expected_devices(cells: list[str], views: Path) -> int:
    """Devices of the ring: each stage's schematic count (VIEWS/cells/<cell>/<cell>.spice);
    the tap cells hold none."""
    from ..pex import count_schematic_devices
    return sum(count_schematic_devices(Path(views) / "cells" / c / f"{c}.spice", c) for c in cells)


def extraction_problems(net, ring: Ring, devices: int, count: int | None = None) -> list[str]:
    """What is wrong with a ring's Magic netlist: device count (``count``, the
    transistors through the cells' subcircuits of a hierarchical extraction; by default
    the top's devices), ports, net names, and the routing's caps: every net between
    stages (each stage's R0, R1 and LE) must carry capacitance above zero in ``net``
    (the top of a hierarchical extraction holds the routing's)."""
    out = []
    count = len(net.devices) if count is None else count
    if count != devices:
        out.append(f"{count} devices extracted, the stages hold {devices}")
    if sorted(net.ports) != sorted(ring_ports()):
        out.append(f"ports {' '.join(net.ports) or 'none'}, expected {' '.join(ring_ports())}")
    have = set(net.nodes())
    for d in net.devices:               # instance lines of a hierarchical netlist
        have |= set(d.nodes) | {t for t in d.params.values()}
    names = {x for i in range(ring.n) for x in stage_nets(ring, i).values()} | set(ring_ports())
    lost = sorted(names - have)
    if lost:
        out.append(f"nets not named by their labels: {', '.join(lost)}")
    bare = [x for i in range(ring.n) for r, x in stage_nets(ring, i).items()
            if r in ("R0", "R1", "LE") and x not in lost and not net.node_cap(x) > 0]
    if bare:
        out.append(f"no routing capacitance on {', '.join(bare)} (a net between stages carries "
                   f"none: an extraction without the routing's caps)")
    return out


def extract_ring(gds: Path, ring: Ring, cells: list[str], views: Path, out: Path, k: int):
    """The ring's hierarchical Magic extraction (skald.pex, hierarchy on: each stage cell
    a subcircuit with its own parasitics, the top the routing's), written to
    OUT/<ring>_pex.spice with the cells' subcircuits renamed <cell>__k<K> (each ring's
    cells carry the ports their own extraction gives them, so rings of different K
    cannot share them in one file); (top netlist, transistor count, text).  Raises
    RingLayoutError on a wrong device count, port or net name."""
    import re
    from ..pex import extract, primitive_count
    path = out / f"{ring.name}_pex.spice"
    net = extract(gds, ring.name, path, out / "pex", hierarchy=True)
    text = path.read_text()
    subs = {m.group(1) for m in re.finditer(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)} - {ring.name}
    for c in sorted(subs, key=len, reverse=True):
        text = re.sub(rf"(?<![\w/]){re.escape(c)}(?![\w/#])", f"{c}__k{k}", text)
    path.write_text(text)
    count = primitive_count(text, ring.name)
    bad = extraction_problems(net, ring, expected_devices(cells, views), count)
    if bad:
        raise RingLayoutError(f"{ring.name}: " + "; ".join(bad))
    return net, count, text


def ring_netlist(views: Path, out: Path, n: int, ks: list[int], done: dict[int, Path] | None = None) -> Path:
    """One netlist file holding the Magic extraction (C mode, hierarchical: extract_ring)
    of the ring of n stages for each K of ``ks`` (subcircuits skald_ring<N>k<K>, ports rn
    VDD VSS), for the ring proof's --ring-netlist; each extraction's device count and
    net names checked.  ``done``: K -> the netlist extract_ring already wrote in this
    run for that ring (ci_check's), used as it is instead of laying out and extracting
    the same ring again."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    parts = []
    for k in ks:
        if done and k in done:
            parts.append(Path(done[k]).read_text())
            continue
        ring, cells = stage_cells(n, k)
        gds = out / f"{ring.name}.gds"
        ring_layout(Path(views) / "gds" / "skald.gds", cells, ring.name, gds)
        _, _, text = extract_ring(gds, ring, cells, Path(views), out, k)
        parts.append(text)
    f = out / f"skald_ring{n}_layouts.spice"
    f.write_text("".join(parts))
    return f


def ci_check(views: Path, out: Path, n: int = 8, k: int = 2, also: tuple = (16,)) -> tuple[bool, list[str]]:
    """The ring layout as one CI step: (ok, lines to print).

    From the views (VIEWS/gds/skald.gds, VIEWS/cells/<cell>/<cell>.{cdl,spice}): the ring
    of ``n`` stages and ``k`` tokens (placement rule of skald.ring.description), kit LVS
    against the ring's CDL (written from the description by skald.ring.cdl), the Metal2
    cage around every placed cell (skald.cage), its Magic extraction (device count N x
    the stage's, the taps none; ports rn VDD VSS; every net named by its label); the
    damaged copy (``damaged_enable_wrong_side``), whose kit LVS must report that the
    netlists don't match; kit LVS and the cage of the ring of each N in ``also``; and the
    kit DRC of every ring laid out, in one run with the rings apart (skald.drc.run_drc_apart:
    zero items each, every deck log complete), a ring with items DRC'd again alone for its
    report.  Every step's wall time is in its line.  A step that cannot run fails."""
    from ..drc import APART_GAP_UM, gather_cells, reports_alone, run_drc_apart
    from ..kit import NoKit
    from ..lvs import run_lvs
    from ..pex import PexError, extract
    from .cdl import write_cdl
    out, views = Path(out), Path(views)
    out.mkdir(parents=True, exist_ok=True)
    lib = views / "gds" / "skald.gds"
    lines, ok = [], True

    def step(what, fn):
        nonlocal ok
        t0 = time.monotonic()
        try:
            good, text = fn()
        except (RingLayoutError, NoKit, PexError, OSError, ValueError) as e:
            good, text = False, f"cannot run: {e}"
        ok &= good
        lines.append(f"{'ok  ' if good else 'FAIL'} {what}: {text} ({time.monotonic() - t0:.1f} s)")
        return good

    laid: dict[str, Path] = {}          # ring name -> its GDS, for the one DRC run
    for nn in (n,) + tuple(x for x in also if x != n):
        ring, cells = stage_cells(nn, k)
        gds, cdl = out / f"{ring.name}.gds", out / f"{ring.name}.cdl"
        made = {}

        def lay(ring=ring, cells=cells, gds=gds, cdl=cdl):
            plan = ring_layout(lib, cells, ring.name, gds)
            write_cdl(cdl, k, views, ring.n)
            made["plan"] = plan
            return True, describe(plan)

        if not step(f"{ring.name} layout and CDL", lay):
            continue
        laid[ring.name] = gds

        def lvs(ring=ring, gds=gds, cdl=cdl):
            r = run_lvs(gds, cdl, ring.name, out / f"lvs_{ring.name}")
            return r.ok, r.summary()

        def cage(ring=ring, gds=gds):
            from ..cage import check_array
            probs = check_array(gds, ring.name)
            return not probs, "; ".join(probs[:5]) if probs else "every placed cell's Metal2 cage whole"

        step(f"{ring.name} kit LVS", lvs)
        step(f"{ring.name} Metal2 cage (skald.cage)", cage)
        if nn != n:
            continue

        def pex(ring=ring, cells=cells, gds=gds):
            net, count, _ = extract_ring(gds, ring, cells, views, out, k)
            return True, (f"hierarchical, {count} devices (N x the stage's, taps none), "
                          f"{len(net.caps)} routing caps in the top, ports {' '.join(net.ports)}")

        def damaged(ring=ring, cells=cells, cdl=cdl):
            bad = out / f"{ring.name}_le_wrong_side.gds"
            damaged_enable_wrong_side(lib, cells, ring.name, bad)
            r = run_lvs(bad, cdl, ring.name, out / f"lvs_{ring.name}_le_wrong_side")
            caught = not r.ok and r.detail.startswith("netlists don't match")
            return caught, ("caught: " if caught else "NOT caught: ") + r.summary()

        step(f"{ring.name} Magic extraction", pex)
        step(f"{ring.name} with a stage's LE on the wrong side (kit LVS must mismatch)", damaged)
    if laid:
        held: dict = {}

        def drc_all():
            d = out / "drc_rings"
            gathered = gather_cells(laid, d / "rings.gds")
            whole, per = run_drc_apart(gathered, list(laid), d, top="skald_drc_rings")
            held.update(whole=whole, per=per, alone=reports_alone(
                {r: (g, r) for r, g in laid.items()}, per, d / "alone", whole))
            return whole.ok and all(per[r].ok for r in laid), (
                f"{len(laid)} ring(s) in one run, each {APART_GAP_UM:g} um from the next"
                + "".join(f"; problem: {p}" for p in whole.problems))

        step(f"kit DRC of {', '.join(laid)}", drc_all)
        for r in laid:
            if "per" not in held:
                break
            res = held["per"][r]
            a = held["alone"].get(r)
            ok &= res.ok
            lines.append(f"{'ok  ' if res.ok else 'FAIL'} {r} kit DRC: {res.summary().splitlines()[0]}"
                         + (f"; alone: {a.summary().splitlines()[0]}, report in {a.run_dir}" if a else "")
                         + "".join(f"; alone: problem: {p}" for p in (a.problems if a else [])))
    return ok, lines


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m skald.ring.layout", description=__doc__.splitlines()[0])
    ap.add_argument("--gds", help="the library GDS (build/gds/skald.gds)")
    ap.add_argument("--cells", help="stage cells in ring order, comma-separated (with --top)")
    ap.add_argument("--stages", type=int, help="N of the description's ring (skald.ring.description)")
    ap.add_argument("--tokens", type=int, help="K tokens, with --stages")
    ap.add_argument("-o", "--out", help="the GDS to write")
    ap.add_argument("--top", help="top cell (default with --stages: the description's name)")
    ap.add_argument("--cdl", help="also write the ring's CDL here (with --stages)")
    ap.add_argument("--views", help="built views (skald.build --out): cells' CDL; with --check, everything")
    ap.add_argument("--check", metavar="DIR", help="run ci_check on --views into DIR and exit")
    a = ap.parse_args(argv)
    if a.check:
        if not a.views:
            ap.error("--check needs --views")
        ok, lines = ci_check(Path(a.views), Path(a.check))
        print("\n".join(lines))
        return 0 if ok else 1
    if not a.gds or not a.out:
        ap.error("--gds and -o are needed")
    t0 = time.monotonic()
    try:
        if a.cells:
            if a.stages is not None or a.cdl:
                ap.error("--cells goes without --stages and --cdl")
            if not a.top:
                ap.error("--top is needed with --cells")
            cells, top = [c.strip() for c in a.cells.split(",") if c.strip()], a.top
        elif a.stages is not None and a.tokens is not None:
            ring, cells = stage_cells(a.stages, a.tokens)
            top = a.top or ring.name
            if a.cdl and top != ring.name:
                ap.error(f"--cdl names its top {ring.name}: give that --top or none")
        else:
            ap.error("give --cells and --top, or --stages and --tokens")
        plan = ring_layout(a.gds, cells, top, a.out)
        if a.cdl:
            from .cdl import write_cdl
            write_cdl(Path(a.cdl), a.tokens, Path(a.views) if a.views else None, a.stages)
    except (RingLayoutError, ValueError, D.DefError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print(describe(plan))
    print(f"wrote {a.out}{' and ' + a.cdl if a.cdl else ''} ({time.monotonic() - t0:.1f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
