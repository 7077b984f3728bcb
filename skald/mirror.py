"""The XOR mirror check of a dual-rail cell (docs/dual_rail.md).

    python3 -m skald.mirror GDS --cell NAME [--stick STICK]

A dual-rail cell is a half-gate placed R0 and again mirrored about the cell's
vertical centre line; the crossing nets are closed by minimum poly jumpers, and
a via-programmed template is specialised by programming vias.  Those shapes are
the only ones allowed to break the mirror symmetry.

mirror_check() mirrors the cell about x = (left + right) / 2 of its prBoundary
(189/4), i.e. x -> W - x for a cell at the origin, and XORs the cell against its
mirror image on every drawn layer that holds a polygon (text is not compared),
flattening the hierarchy.  Each merged polygon of an XOR is one difference
region; every region is listed with its layer, position and size.

The check passes only when, on every layer, the XOR is exactly the union of the
allowed boxes of that layer and their mirror images:

* a difference region with any part outside the allowed boxes and their images
  fails (an asymmetric shape, a moved or grown jumper);
* an allowed box, or its image, that is not wholly a difference fails (a jumper
  that is missing, moved, shrunk, drawn on both sides, or drawn over other
  shapes of its layer);
* an allowed box that is its own mirror image (centred on the axis) can never
  be a difference and fails.

So the generator must report as an allowed box exactly the asymmetric shape: a
jumper that fills a gap between two poly ends, a programming via cut.  The check
knows no cell: the allowed boxes come from the caller (the CLI asks the
generator for them with --stick: Builder.jumpers on GatPoly, Builder.program_asym
on Via1).  Exit 0 on a pass, 1 on a failure, 2 on bad input.
"""
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import template as T

BOUNDARY = "prBoundary"
# the generator's reports of allowed differences: Builder attribute -> kit layer
GENERATOR_ALLOWED = {"jumpers": "GatPoly", "program_asym": "Via1"}


class MirrorInputError(ValueError):
    """Bad input: no such cell, no prBoundary, an unknown layer, a malformed box."""


@dataclass
class Diff:
    """One merged polygon of a layer's XOR against the mirror image."""
    layer: str
    box: db.Box                      # its bounding box (dbu)
    rectangular: bool
    drawn: bool                      # True: drawn in the cell; False: only in its mirror image
    what: str                        # "allowed <label>", "image of <label>", or "NOT ALLOWED"


@dataclass
class MirrorResult:
    cell: str
    left: int
    right: int
    dbu: float
    layers: list[str] = field(default_factory=list)
    diffs: list[Diff] = field(default_factory=list)
    problems: list[str] = field(default_factory=list)

    @property
    def ok(self) -> bool:
        return not self.problems

    def um(self, v: int) -> str:
        return f"{v * self.dbu:.3f}".rstrip("0").rstrip(".")

    def where(self, b: db.Box) -> str:
        return (f"({self.um(b.left)} {self.um(b.bottom)} {self.um(b.right)} {self.um(b.top)}) "
                f"size {self.um(b.width())} x {self.um(b.height())} um")

    def report(self) -> str:
        axis = (self.left + self.right) / 2 * self.dbu
        L = [f"mirror check of {self.cell}: axis x = {axis:g} um (W {self.um(self.right - self.left)}), "
             f"{len(self.layers)} layer(s): {' '.join(self.layers)}"]
        if not self.diffs:
            L.append("  no difference regions")
        for d in self.diffs:
            shape = "" if d.rectangular else " (not a rectangle; bounding box)"
            side = "drawn" if d.drawn else "in the mirror image"
            L.append(f"  {d.layer:<11} {self.where(d.box)}{shape}, {side}: {d.what}")
        for p in self.problems:
            L.append(f"FAIL {self.cell}: {p}")
        n_ok = sum(1 for d in self.diffs if d.what != "NOT ALLOWED")
        L.append(f"mirror check of {self.cell}: "
                 + (f"OK ({n_ok} difference region(s), all allowed)" if self.ok
                    else f"FAIL ({len(self.problems)} problem(s))"))
        return "\n".join(L)


def layer_name(info: db.LayerInfo) -> str:
    """The kit name of a GDS layer (template.L), else 'layer/datatype'."""
    for name, (l, d) in T.L.items():
        if (info.layer, info.datatype) == (l, d):
            return name
    return f"{info.layer}/{info.datatype}"


def _is_text_layer(name: str) -> bool:
    return name.endswith(".text")


def _labelled(boxes) -> list[tuple[str, db.Box]]:
    out = []
    for i, item in enumerate(boxes):
        if isinstance(item, db.Box):
            label, box = f"#{i + 1}", item
        elif isinstance(item, (tuple, list)) and len(item) == 2 and isinstance(item[1], db.Box):
            label, box = str(item[0]), item[1]
        else:
            raise MirrorInputError(f"allowed box {item!r} is neither a klayout.db.Box nor (label, Box)")
        if box.empty() or box.width() == 0 or box.height() == 0:
            raise MirrorInputError(f"allowed box {label} {box} is empty")
        out.append((label, box))
    return out


def _polygons(ly: db.Layout, cell: db.Cell, lis: list[int]) -> db.Region:
    """The merged polygons (no text) of these layer indexes under cell, flattened."""
    reg = db.Region()
    for li in lis:
        it = cell.begin_shapes_rec(li)
        it.shape_flags = db.Shapes.SAll & ~db.Shapes.STexts
        reg += db.Region(it)
    return reg.merged()


def drawn_regions(ly: db.Layout, cell: db.Cell) -> dict[str, db.Region]:
    """Layer name (layer_name) -> the merged polygons of that layer under ``cell``,
    flattened, text left out (text shapes and the kit's text layers); a layer with
    nothing drawn is absent.  Shared by the mirror and the family checks."""
    names: dict[str, list[int]] = {}
    for li in ly.layer_indexes():
        names.setdefault(layer_name(ly.get_info(li)), []).append(li)
    out: dict[str, db.Region] = {}
    for name, lis in names.items():
        if _is_text_layer(name):
            continue
        reg = _polygons(ly, cell, lis)
        if not reg.is_empty():
            out[name] = reg
    return out


def mirror_check(layout: db.Layout, cell_name: str, allowed: dict[str, list] | None = None) -> MirrorResult:
    """XOR a cell against its mirror about x = W/2 on every drawn layer.

    allowed: kit layer name -> list of klayout.db.Box (dbu, cell coordinates) or
    (label, Box): the shapes allowed to differ.  Returns a MirrorResult whose
    diffs list every difference region and whose problems are empty on a pass.
    Raises MirrorInputError on bad input."""
    allowed = allowed or {}
    cell = layout.cell(cell_name)
    if cell is None:
        raise MirrorInputError(f"no cell {cell_name!r} in the layout")
    regions = drawn_regions(layout, cell)
    if BOUNDARY not in regions:
        raise MirrorInputError(f"{cell_name}: no prBoundary shape {T.L[BOUNDARY]}")
    bb = regions[BOUNDARY].bbox()
    for lname in allowed:
        if lname not in T.L or _is_text_layer(lname):
            raise MirrorInputError(f"allowed boxes on unknown layer {lname!r} (kit names: "
                                   + ", ".join(n for n in T.L if not _is_text_layer(n)) + ")")
    allow = {lname: _labelled(boxes) for lname, boxes in allowed.items()}

    mirror = db.Trans(db.Trans.M90, db.Vector(bb.left + bb.right, 0))    # x -> left + right - x
    res = MirrorResult(cell_name, bb.left, bb.right, layout.dbu)

    for name in allow:
        regions.setdefault(name, db.Region())     # an allowed layer with nothing drawn still counts
    order = {n: i for i, n in enumerate(T.L)}
    for name in sorted(regions, key=lambda n: (order.get(n, len(order)), n)):
        res.layers.append(name)
        drawn = regions[name]
        xor = (drawn ^ drawn.transformed(mirror)).merged()
        boxes = allow.get(name, [])
        own = db.Region([b for _, b in boxes]).merged()
        ok_area = (own + own.transformed(mirror)).merged()

        for poly in xor.each():
            piece = db.Region(poly)
            outside = piece - ok_area
            pb = poly.bbox()
            if outside.is_empty():
                parts = []
                for lab, b in boxes:
                    if not db.Region(b).overlapping(piece).is_empty():
                        parts.append(f"allowed {lab}")
                    if not db.Region(b.transformed(mirror)).overlapping(piece).is_empty():
                        parts.append(f"image of {lab}")
                what = ", ".join(parts)
            else:
                what = "NOT ALLOWED"
                near = [lab for lab, b in boxes
                        if not db.Region(b).overlapping(piece).is_empty()
                        or not db.Region(b.transformed(mirror)).overlapping(piece).is_empty()]
                extra = outside.bbox()
                res.problems.append(
                    f"{name}: difference {res.where(pb)} is not an allowed box or the image of one"
                    + (f" (it spreads past allowed {', '.join(near)} over {res.where(extra)})" if near else ""))
            res.diffs.append(Diff(name, pb, poly.is_box(), (piece - drawn).is_empty(), what))

        for lab, b in boxes:
            img = b.transformed(mirror)
            if img == b:
                res.problems.append(f"{name}: allowed {lab} {res.where(b)} is its own mirror image "
                                    f"(centred on the axis): it cannot be a difference")
                continue
            for tag, box in (("allowed", b), ("the image of allowed", img)):
                missing = db.Region(box) - xor
                if missing.is_empty():
                    continue
                if missing.area() == box.area():
                    why = ("drawn on both sides" if (db.Region(box) - drawn).is_empty()
                           else "not drawn on either side")
                    res.problems.append(f"{name}: {tag} {lab} {res.where(box)} is no difference ({why})")
                else:
                    res.problems.append(f"{name}: {tag} {lab} {res.where(box)} is only partly a difference "
                                        f"(not at {res.where(missing.bbox())}: moved, shrunk, or drawn over "
                                        f"another {name} shape)")
    res.diffs.sort(key=lambda d: (order.get(d.layer, len(order)), d.layer, d.box.left, d.box.bottom))
    return res


@dataclass
class Drawn:
    """What the generator reports of a stick it built: the cell's name, the allowed
    boxes (layer -> (label, Box)), its mirror axis x (dbu, from the cell's left edge),
    and its crossing pairs (the stick's 'cross' lines)."""
    cell: str
    allowed: dict[str, list]
    axis: int | None              # None: the generator drew no half-gate
    crossings: int

    @property
    def jumpers(self) -> int:
        return len(self.allowed.get(GENERATOR_ALLOWED["jumpers"], []))


def drawn_from_stick(stick: Path) -> Drawn:
    """The stick built on a fresh layout: Builder.jumpers on GatPoly and
    Builder.program_asym on Via1 (the programming vias of a site programmed on one
    side only) as the allowed boxes, Builder.axis, and the stick's crossing pairs."""
    from .layout import build, new_layout
    from .stick import parse
    ly = new_layout()               # kept alive while the cell is read
    st = parse(str(stick))
    cell, b = build(st, ly)
    allowed = {}
    for attr, lname in GENERATOR_ALLOWED.items():
        if not hasattr(b, attr):
            raise MirrorInputError(f"{stick}: the generator (skald.layout.Builder) does not report "
                                   f"{attr!r}; it cannot say which {lname} shapes may differ")
        allowed.setdefault(lname, []).extend(getattr(b, attr))
    axis = getattr(b, "axis", None)          # a half-gate's only
    return Drawn(cell.name, allowed, None if axis is None else int(axis), len(getattr(st, "cross", ())))


def allowed_from_stick(stick: Path) -> tuple[str, dict[str, list]]:
    """(cell name, allowed boxes) from the generator (drawn_from_stick)."""
    d = drawn_from_stick(stick)
    return d.cell, d.allowed


JUMPERS_PER_CROSSING = 4     # a crossing pair: a jumper at each end of each of its two nets


def half_structure(res: MirrorResult, axis: int | None, jumpers: int, crossings: int) -> tuple[bool, str]:
    """The half-gate's structure, a gate of step mirror: the drawn cell's prBoundary
    from x = 0 to W with W = 2 x the generator's axis (the half placed R0 and mirrored
    about x = axis fills the cell exactly), and JUMPERS_PER_CROSSING jumpers per
    crossing pair of its stick.  A cell with no crossing pair fails (it is no
    half-gate with crossing nets to close)."""
    W = res.right - res.left
    if axis is None:
        return False, (f"FAIL half-gate structure of {res.cell}: the generator reports no mirror axis "
                       f"(no half-gate drawn)")
    bad = []
    if res.left != 0 or W != 2 * axis:
        bad.append(f"prBoundary x {res.um(res.left)} .. {res.um(res.right)} um (W {res.um(W)}), not 0 .. "
                   f"2 x axis {res.um(axis)} = {res.um(2 * axis)} um")
    if crossings < 1:
        bad.append("no crossing pair in its stick")
    if jumpers != JUMPERS_PER_CROSSING * crossings:
        bad.append(f"{jumpers} jumper(s) for {crossings} crossing pair(s), not {JUMPERS_PER_CROSSING} per "
                   f"crossing ({JUMPERS_PER_CROSSING * crossings})")
    ok = not bad
    return ok, (f"{'OK  ' if ok else 'FAIL'} half-gate structure of {res.cell}: W {res.um(W)} um = 2 x axis "
                f"{res.um(axis)} um, {jumpers} jumper(s) = {JUMPERS_PER_CROSSING} x {crossings} crossing "
                f"pair(s): " + ("yes" if ok else "NO: " + "; ".join(bad)))


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="XOR a dual-rail cell against its mirror about x = W/2.")
    ap.add_argument("gds")
    ap.add_argument("--cell", required=True, help="the cell to check")
    ap.add_argument("--stick", help="the cell's stick file: the generator's jumpers and programming "
                                    "vias are the allowed differences (none without it)")
    a = ap.parse_args(argv)
    gds = Path(a.gds)
    if not gds.is_file():
        print(f"error: {gds}: no such file", file=sys.stderr)
        return 2
    ly = db.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as e:
        print(f"error: {gds}: cannot read: {e}", file=sys.stderr)
        return 2
    if ly.cell(a.cell) is None:
        print(f"error: {gds}: no cell {a.cell!r}", file=sys.stderr)
        return 2
    allowed: dict[str, list] = {}
    if a.stick:
        from .stick import StickError
        if not Path(a.stick).is_file():
            print(f"error: {a.stick}: no such file", file=sys.stderr)
            return 2
        try:
            built, allowed = allowed_from_stick(Path(a.stick))
        except (StickError, MirrorInputError) as e:
            print(f"error: {e}", file=sys.stderr)
            return 2
        if built != a.cell:
            print(f"error: {a.stick} describes cell {built!r}, not {a.cell!r}", file=sys.stderr)
            return 2
    try:
        res = mirror_check(ly, a.cell, allowed)
    except MirrorInputError as e:
        print(f"error: {gds}: {e}", file=sys.stderr)
        return 2
    print(res.report())
    return 0 if res.ok else 1


if __name__ == "__main__":
    sys.exit(main())
