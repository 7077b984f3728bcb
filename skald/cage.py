"""Check the Metal2 cage of the row template (docs/template.md) on cells and arrays.

    python3 -m skald.cage GDS              # every cell with a prBoundary (one with
                                           # devices or pins and none fails)
    python3 -m skald.cage GDS --top TOP    # every placed instance under TOP

The template's cage, in a cell's own frame (width W from its prBoundary, height
ROW_H), built from skald/template.py:

* the VSS bar: Metal2 over x in [-P, W + P], y in [-B, B], and the VDD bar the
  same about y = ROW_H (P = CAGE_POST_W / 2, B = CAGE_BAR_W / 2).  A bar must be
  covered completely by Metal2 of its supply: no opening at all;
* a post on each side edge: x in [xe - P, xe + P], between the bars.  Below
  mid-row its Metal2 must be VSS, above it VDD.  Where the post line is not
  covered completely by supply Metal2 it is open; every opening must be
  narrower than a Metal2 wire with its spacing on both sides
  (M2_W + 2 x M2_SPACE = 0.62 um), so the template's 0.42 gap passes and a
  missing post does not;
* no Metal2 of any other net (a signal, an unnamed piece, a VDD/VSS short) on
  the ring: the bars, the post lines, or the gap between the posts.

Nets come from the labels (Metal1/Metal2 text, datatype 25) through
Metal1 - Via1 - Metal2 connectivity, extracted flat.  For an array (any layout
with placed instances) every instance whose cell has a prBoundary is checked in
place, the template pieces transformed by the instance's placement, so that
what the neighbours draw counts too.
"""
from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

import klayout.db as db

from . import template as T

SUPPLIES = ("VSS", "VDD")
# the narrowest opening a Metal2 wire can pass through: its width and the
# Metal2 spacing on both sides
PASS_WIDTH = T.M2_W + 2 * T.M2_SPACE            # 620 nm
# the widest opening the cage may have on the 5 nm grid
MAX_OPENING = PASS_WIDTH - T.GRID               # 615 nm


def max_opening_ok(width_nm: int) -> bool:
    """True when an opening of this width (nm) is too narrow for a Metal2 wire."""
    return width_nm < PASS_WIDTH


def _um(v: int) -> str:
    return f"{v / 1000:.3f}"


def _box_text(b: db.Box) -> str:
    return f"({_um(b.left)}, {_um(b.bottom)})-({_um(b.right)}, {_um(b.top)})"


# ------------------------------------------------------------------ nets
class Metal2Nets:
    """Flat Metal2 of a layout under one cell, sorted by net: VSS, VDD or other.

    Nets are found through Metal1 - Via1 - Metal2 and named by the text on
    Metal1.text / Metal2.text.  A net is a supply only when every label on it
    names that supply; a net labelled both VDD and VSS is 'other' (a short).
    Queries by box use a scratch layout, so an array's instances are looked up
    by area instead of scanning the whole layout each time.
    """

    def __init__(self, ly: db.Layout, top: db.Cell):
        # flat: every shape of the tree in the top's frame, so that a net's
        # shapes come back where they are placed
        l2n = db.LayoutToNetlist(top.name, ly.dbu)
        lay, txt = {}, {}
        for n in ("Metal1", "Via1", "Metal2"):
            lay[n] = db.Region(top.begin_shapes_rec(ly.layer(*T.L[n])))
            l2n.register(lay[n], n)
        for n in ("Metal1", "Metal2"):
            txt[n] = db.Texts(top.begin_shapes_rec(ly.layer(*T.L[n + ".text"])))
            l2n.register(txt[n], n + ".text")
        for r in lay.values():
            l2n.connect(r)
        l2n.connect(lay["Metal1"], lay["Via1"])
        l2n.connect(lay["Via1"], lay["Metal2"])
        for n in ("Metal1", "Metal2"):
            l2n.connect(lay[n], txt[n])
        l2n.extract_netlist()
        self.scratch = db.Layout()
        self.scratch.dbu = ly.dbu
        self.cell = self.scratch.create_cell("metal2_nets")
        self.li = {k: self.scratch.layer(i + 1, 0) for i, k in enumerate(("VSS", "VDD", "other"))}
        self.others: list[tuple[str, db.Region]] = []
        for circ in l2n.netlist().each_circuit():
            for net in circ.each_net():
                reg = l2n.shapes_of_net(net, lay["Metal2"], True)
                if reg.is_empty():
                    continue
                names = {s for s in (net.name or "").split(",") if s}
                cls = next((s for s in SUPPLIES if names == {s}), "other")
                self.cell.shapes(self.li[cls]).insert(reg)
                if cls == "other":
                    self.others.append((net.name or "(unnamed)", reg))

    def region(self, cls: str, box: db.Box) -> db.Region:
        """Metal2 of a class ('VSS', 'VDD', 'other') within box, clipped to it."""
        it = db.RecursiveShapeIterator(self.scratch, self.cell, self.li[cls], box, False)
        return db.Region(it) & db.Region(box)

    def names_on(self, piece: db.Region) -> list[str]:
        return sorted({n for n, r in self.others if not r.interacting(piece).is_empty()})


# ------------------------------------------------------------------ geometry
def boundary(ly: db.Layout, cell: db.Cell) -> db.Box | None:
    """The cell's prBoundary box (drawn in the cell itself), or None."""
    r = db.Region(cell.shapes(ly.layer(*T.L["prBoundary"])))
    return None if r.is_empty() else r.bbox()


def template_pieces(bb: db.Box) -> list[tuple[str, str, db.Box]]:
    """(kind, net, box) of the cage in a cell's frame: 'bar' boxes must be
    covered whole; 'post' boxes are the post lines between the bars."""
    P, B = T.CAGE_POST_W // 2, T.CAGE_BAR_W // 2
    x0, y0, x1, y1 = bb.left, bb.bottom, bb.right, bb.top
    mid = y0 + T.ROW_H // 2
    out = [("bar", "VSS", db.Box(x0 - P, y0 - B, x1 + P, y0 + B)),
           ("bar", "VDD", db.Box(x0 - P, y1 - B, x1 + P, y1 + B))]
    for side, xe in (("left", x0), ("right", x1)):
        out.append(("post", "VSS", db.Box(xe - P, y0 + B, xe + P, mid)))
        out.append(("post", "VDD", db.Box(xe - P, mid, xe + P, y1 - B)))
    return out


def _side(bb: db.Box, b: db.Box) -> str:
    return "left" if b.center().x < bb.center().x else "right"


def _openings(uncovered_local: db.Region) -> list[tuple[int, int]]:
    """Merged y-intervals over which a post line is not closed."""
    iv = []
    for poly in uncovered_local.merged().each():
        for t in poly.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            b = t.bbox()
            iv.append((b.bottom, b.top))
    iv.sort()
    out: list[list[int]] = []
    for a, b in iv:
        if out and a <= out[-1][1]:
            out[-1][1] = max(out[-1][1], b)
        else:
            out.append([a, b])
    return [(a, b) for a, b in out]


def check_frame(nets: Metal2Nets, bb: db.Box, trans: db.ICplxTrans, who: str) -> list[str]:
    """The cage around one placed cell: bb is its prBoundary in its own frame,
    trans takes that frame to the frame of `nets`."""
    probs: list[str] = []
    if bb.height() != T.ROW_H:
        return [f"{who}: prBoundary height {_um(bb.height())} um is not the row height "
                f"{_um(T.ROW_H)} um: no template cage to check"]
    if not max_opening_ok(T.CAGE_GAP):
        probs.append(f"{who}: the template's own post gap {_um(T.CAGE_GAP)} um is not below "
                     f"{_um(PASS_WIDTH)} um")
    inv = trans.inverted()
    posts: dict[str, db.Region] = {"left": db.Region(), "right": db.Region()}
    post_boxes: dict[str, db.Box] = {}
    for kind, net, box in template_pieces(bb):
        tb = box.transformed(trans)
        tr = db.Region(tb)
        mine = nets.region(net, tb)
        other_supply = nets.region("VDD" if net == "VSS" else "VSS", tb)
        other = nets.region("other", tb)
        where = f"{net} bar" if kind == "bar" else f"{_side(bb, box)} {net} post"
        if not other.is_empty():
            names = nets.names_on(other)
            probs.append(f"{who}: Metal2 of net {', '.join(names)} on the {where} line at "
                         f"{_box_text(other.bbox().transformed(inv))}: only {net} may be there")
        if not other_supply.is_empty():
            probs.append(f"{who}: {'VDD' if net == 'VSS' else 'VSS'} Metal2 on the {where} line at "
                         f"{_box_text(other_supply.bbox().transformed(inv))}")
        if kind == "bar":
            miss = tr - mine
            if not miss.is_empty():
                probs.append(f"{who}: the {net} bar is not along the whole cell width: "
                             f"{_box_text(miss.bbox().transformed(inv))} has no {net} Metal2")
        else:
            s = _side(bb, box)
            posts[s] += mine
            post_boxes[s] = box if s not in post_boxes else post_boxes[s] + box
    for s, line in post_boxes.items():
        covered = posts[s].transformed(inv)
        gaps = _openings(db.Region(line) - covered)
        for a, b in gaps:
            if not max_opening_ok(b - a):
                probs.append(f"{who}: the {s} post is open over y {_um(a)}..{_um(b)} um "
                             f"({_um(b - a)} um; an opening must be under {_um(PASS_WIDTH)} um, "
                             f"Metal2 width + 2 x spacing)")
    return probs


# ------------------------------------------------------------------ API
def check_cell(ly: db.Layout, cell: db.Cell) -> list[str]:
    """Problems with the cage of one cell, alone (nothing abuts it)."""
    bb = boundary(ly, cell)
    if bb is None:
        return [f"{cell.name}: no prBoundary"]
    return check_frame(Metal2Nets(ly, cell), bb, db.ICplxTrans(), cell.name)


def _read(gds: Path) -> db.Layout:
    gds = Path(gds)
    if not gds.is_file():
        raise FileNotFoundError(f"{gds}: no such GDS file")
    ly = db.Layout()
    ly.read(str(gds))
    return ly


def holds(ly: db.Layout, cell: db.Cell, skip=()) -> list[str]:
    """What of a library cell's content a cage belongs around, in its tree less the
    cells ``skip`` (indices: cells checked on their own): its devices (GatPoly over
    Activ) and its pins (pin shapes or text on Metal1 or Metal2)."""
    def it(name):
        i = cell.begin_shapes_rec(ly.layer(*T.L[name]))
        if skip:
            i.unselect_cells(list(skip))
        return i
    out = []
    gates = (db.Region(it("Activ")) & db.Region(it("GatPoly"))).merged().count()
    if gates:
        out.append(f"{gates} device(s)")
    pins = (sum(db.Region(it(n)).count() for n in ("Metal1.pin", "Metal2.pin"))
            + sum(db.Texts(it(n)).count() for n in ("Metal1.text", "Metal2.text")))
    if pins:
        out.append(f"{pins} pin shape(s) or label(s)")
    return out


def check_library(gds: Path) -> tuple[list[str], list[str]]:
    """Every cell of a GDS library: (the cells checked, problems).  A cell with a
    prBoundary is checked; a cell without one that is placed in none that has one (so
    no check covers it) and holds devices or pins outside such cells is a problem: its
    cage cannot be checked, never a silent skip.  A library with no cell to check is a
    problem."""
    ly = _read(gds)
    framed = [c for c in ly.each_cell() if boundary(ly, c) is not None]
    inside = {i for c in framed for i in c.called_cells()}
    probs: list[str] = []
    for c in ly.each_cell():
        if boundary(ly, c) is None and c.cell_index() not in inside:
            what = holds(ly, c, skip=[f.cell_index() for f in framed])
            if what:
                probs.append(f"{gds}: {c.name}: no prBoundary, but it holds {' and '.join(what)}: "
                             f"its cage cannot be checked")
    if not framed:
        probs.append(f"{gds}: no cell with a prBoundary: nothing to check")
    for c in sorted(framed, key=lambda c: c.name):
        probs += [f"{gds}: {p}" for p in check_cell(ly, c)]
    return sorted(c.name for c in framed), probs


def check_gds(gds: Path, cells=None) -> list[str]:
    """Check every cell of a GDS library (check_library: a cell with devices or pins
    and no prBoundary is a problem), or the named cells."""
    if cells is None:
        return check_library(gds)[1]
    ly = _read(gds)
    probs: list[str] = []
    todo = []
    for name in cells:
        c = ly.cell(name)
        if c is None:
            probs.append(f"{gds}: no cell {name}")
        else:
            todo.append(c)
    for c in sorted(todo, key=lambda c: c.name):
        probs += [f"{gds}: {p}" for p in check_cell(ly, c)]
    return probs


def placed(ly: db.Layout, top: db.Cell):
    """(instance path name, cell, prBoundary, transformation to top) of every
    instance under top whose cell has a prBoundary."""
    out = []
    it = top.begin_instances_rec()
    n = 0
    while not it.at_end():
        c = it.inst_cell()
        bb = boundary(ly, c)
        if bb is not None:
            n += 1
            tr = db.ICplxTrans(it.trans()) * db.ICplxTrans(it.inst_trans())
            mx = " mirrored" if tr.is_mirror() else ""
            out.append((f"{c.name}#{n} at ({_um(tr.disp.x)}, {_um(tr.disp.y)}){mx}", c, bb, tr))
        it.next()
    return out


def check_array(gds: Path, top: str) -> list[str]:
    """Check the cage around every placed instance (with a prBoundary) under top."""
    ly = _read(gds)
    tc = ly.cell(top)
    if tc is None:
        return [f"{gds}: no cell {top}"]
    insts = placed(ly, tc)
    if not insts:
        return [f"{gds}: {top} places no instance with a prBoundary: nothing to check"]
    nets = Metal2Nets(ly, tc)
    probs: list[str] = []
    for who, c, bb, tr in insts:
        probs += [f"{gds}: {top}/{p}" for p in check_frame(nets, bb, tr, who)]
    return probs


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="Check the Metal2 cage (docs/template.md).")
    ap.add_argument("gds")
    ap.add_argument("--top", help="check every placed instance under this cell (an array or block)")
    ap.add_argument("--cells", nargs="*", help="check only these cells of the library")
    a = ap.parse_args(argv)
    t0 = time.monotonic()
    try:
        if a.top:
            probs = check_array(Path(a.gds), a.top)
            ly = _read(Path(a.gds))
            what = f"{len(placed(ly, ly.cell(a.top))) if ly.cell(a.top) else 0} placed instance(s) of {a.top}"
        elif a.cells:
            probs = check_gds(Path(a.gds), a.cells)
            what = f"{len(a.cells)} cell(s)"
        else:
            checked, probs = check_library(Path(a.gds))
            what = f"{len(checked)} cell(s) with a prBoundary"
    except (FileNotFoundError, RuntimeError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    for p in probs:
        print(p)
    dt = time.monotonic() - t0
    print(f"cage check of {what} in {a.gds}: "
          + ("OK" if not probs else f"{len(probs)} problem(s)") + f" ({dt:.2f} s)")
    return 1 if probs else 0


if __name__ == "__main__":
    sys.exit(main())
