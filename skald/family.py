"""The family check of a via-programmed template (docs/dual_rail.md).

    python3 -m skald.family [--views DIR] [--template NAME]

A template (cells/templates/NAME.stick) is one drawing for a family of cells:
each member's stick file gives its name, 'template NAME' and its program, the
Via1s drawn on some of the template's programming via sites.  So a KLayout XOR
of any two members must differ only in the programming vias, and exactly in
those of the sites programmed in one member and not in the other.

family_check() takes every member's GDS and stick file.  For every pair (a, b)
it flattens both cells and XORs them on every layer that holds a polygon in
either (text is not compared: neither text shapes nor the kit's text layers; the
prBoundary, 189/4, is compared, and both cells must have the same one).  The
allowed difference is the union of the via boxes of the sites programmed in
exactly one of the two, on Via1 only, the boxes and programs taken from each
member's stick file built on a fresh layout (expected(): Builder.site_vias and
Builder.program_vias):

* a difference region reaching outside those boxes (on any layer) fails as
  NOT ALLOWED, with its layer and box in um;
* an allowed box that is not wholly a difference fails, naming its site;
* every allowed difference is listed as "site (side): in <a> / not in <b>".

Each member alone: its Via1 on the template's sites must be exactly its
program (every programmed site wholly a Via1, no Via1 on another site, no Via1
touching a site and spreading past it), so a via moved onto another site, a
missing via or two programs at once are caught even against a member that
happens to share the damaged site.

Nothing here names a cell or a template: the families come from the
definitions (skald.cells.library()) and each stick's 'template' line.  Exit 0
on a pass, 1 on a failure, 2 on bad input (no GDS, no such cell, a cell that is
no member, members of different templates, a stick error).
"""
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass, field
from itertools import combinations
from pathlib import Path

import klayout.db as db

from . import template as T
from .mirror import drawn_regions

ROOT = Path(__file__).resolve().parent.parent
BOUNDARY = "prBoundary"
VIA = "Via1"                     # the layer of the programming vias


class FamilyInputError(ValueError):
    """Bad input: a missing file, no such cell, a cell that is no member."""


def families(defs=None) -> dict[str, list[str]]:
    """Template name -> its member cells (sorted), from the definitions
    (skald.cells.library() unless given) and each one's stick file."""
    from .stick import parse
    if defs is None:
        from .cells import library
        defs = library()
    out: dict[str, list[str]] = {}
    for c in defs:
        st = parse(c.stick)
        if st.template:
            out.setdefault(st.template, []).append(c.name)
    return {t: sorted(m) for t, m in sorted(out.items())}


_EXPECTED: dict = {}     # (stick file, its text, its template's text) -> expected()'s answer


def expected(stick_path) -> tuple[dict[str, db.Box], set[str]]:
    """(every programming via site "<site> (<side>)" -> its Via1 box in dbu,
    the labels of the sites the program draws), from the stick built on a
    fresh layout.  A stick file built once in this process, its text and its
    template's unchanged, is not built again (a family check builds every member,
    and CI's step damage checks each template's family once per damaged copy)."""
    from .layout import build, new_layout
    from .stick import parse
    st = parse(str(stick_path))
    texts = tuple(Path(f).read_text() if Path(f).is_file() else None
                  for f in dict.fromkeys([str(stick_path), st.path]))
    key = (str(Path(stick_path).resolve()), texts)
    if key not in _EXPECTED:
        ly = new_layout()
        _cell, b = build(st, ly)
        for attr in ("site_vias", "program_vias"):
            if not hasattr(b, attr):
                raise FamilyInputError(f"{stick_path}: the generator (skald.layout.Builder) does not "
                                       f"report {attr!r}")
        _EXPECTED[key] = (dict(b.site_vias), {label for label, _ in b.program_vias})
    sites, programmed = _EXPECTED[key]
    return {k: db.Box(v) for k, v in sites.items()}, set(programmed)


@dataclass
class Member:
    name: str
    gds: Path
    stick: Path
    template: str
    sites: dict[str, db.Box]
    programmed: set[str]
    regions: dict[str, db.Region]
    boundary: db.Box


@dataclass
class PairDiff:
    a: str
    b: str
    layers: list[str]
    allowed: list[str]               # "site (side): in <x> / not in <y>"
    problems: list[str]


@dataclass
class FamilyResult:
    template: str
    members: list[str]
    dbu: float = T.DBU_UM
    member_lines: list[str] = field(default_factory=list)
    pairs: list[PairDiff] = field(default_factory=list)
    problems: list[str] = field(default_factory=list)

    @property
    def ok(self) -> bool:
        return not self.problems

    def lines(self) -> list[str]:
        L = [f"family check of template {self.template}: {len(self.members)} member(s): "
             + " ".join(self.members)]
        L += [f"  {s}" for s in self.member_lines]
        for p in self.pairs:
            L.append(f"  {p.a} / {p.b}: {len(p.layers)} layer(s) compared, "
                     f"{len(p.allowed)} allowed difference(s) (programming vias on {VIA})")
            L += [f"    {s}" for s in p.allowed]
        L += [f"FAIL {s}" for s in self.problems]
        L.append(f"family check of template {self.template}: "
                 + (f"OK ({len(self.pairs)} pair(s), every difference a programming via)" if self.ok
                    else f"FAIL ({len(self.problems)} problem(s))"))
        return L

    def report(self) -> str:
        return "\n".join(self.lines())


def _um(v: int, dbu: float = T.DBU_UM) -> str:
    return f"{v * dbu:.3f}".rstrip("0").rstrip(".")


def where(b: db.Box) -> str:
    return f"({_um(b.left)} {_um(b.bottom)} {_um(b.right)} {_um(b.top)}) um"


def _member(name: str, gds, stick) -> Member:
    from .stick import StickError, parse
    gds, stick = Path(gds), Path(stick)
    if not gds.is_file():
        raise FamilyInputError(f"{gds}: no such file (the GDS of {name})")
    if not stick.is_file():
        raise FamilyInputError(f"{stick}: no such file (the stick file of {name})")
    try:
        st = parse(stick)
        if st.cell != name:
            raise FamilyInputError(f"{stick} describes cell {st.cell!r}, not {name!r}")
        if not st.template:
            raise FamilyInputError(f"{stick}: {name} is drawn from no template: it is no member of a family")
        sites, programmed = expected(stick)
    except StickError as e:
        raise FamilyInputError(str(e)) from None
    if not sites:
        raise FamilyInputError(f"{stick}: template {st.template} has no programming via site")
    ly = db.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as e:
        raise FamilyInputError(f"{gds}: cannot read: {e}") from None
    cell = ly.cell(name)
    if cell is None:
        raise FamilyInputError(f"{gds}: no cell {name!r}")
    if abs(ly.dbu - T.DBU_UM) > 1e-12:
        raise FamilyInputError(f"{gds}: database unit {ly.dbu} um, the generator's is {T.DBU_UM} um")
    regions = drawn_regions(ly, cell)
    if BOUNDARY not in regions:
        raise FamilyInputError(f"{gds}: {name} has no prBoundary {T.L[BOUNDARY]}")
    return Member(name, gds, stick, st.template, sites, programmed, regions, regions[BOUNDARY].bbox())


def _check_member(m: Member) -> tuple[str, list[str]]:
    """A member's Via1 on the template's sites against its program."""
    problems = []
    via = m.regions.get(VIA, db.Region())
    site_area = db.Region(list(m.sites.values())).merged()
    for label in sorted(m.sites):
        box = m.sites[label]
        if label in m.programmed:
            missing = db.Region(box) - via
            if missing.area() == box.area():
                problems.append(f"{m.name}: site {label} {where(box)} is programmed but holds no {VIA}")
            elif not missing.is_empty():
                problems.append(f"{m.name}: site {label} {where(box)} is programmed but its {VIA} "
                                f"leaves {where(missing.bbox())} open")
        else:
            got = db.Region(box) & via
            if not got.is_empty():
                problems.append(f"{m.name}: site {label} {where(box)} is not in its program but holds "
                                f"{VIA} {where(got.bbox())}")
    stray = via.interacting(site_area) - site_area
    for poly in stray.each():
        owner = via.interacting(db.Region(poly))      # the Via1 shape(s) this piece belongs to
        on = [lab for lab, b in sorted(m.sites.items()) if not owner.interacting(db.Region(b)).is_empty()]
        problems.append(f"{m.name}: {VIA} on site {', '.join(on)} spreads past the site over "
                        f"{where(poly.bbox())}")
    line = (f"{m.name}: {VIA} on its {len(m.sites)} site(s) is "
            + ("exactly" if not problems else "NOT")
            + f" its program of {len(m.programmed)}: {' '.join(sorted(m.programmed))}")
    return line, problems


def _which(label: str, a: Member, b: Member) -> str:
    ina, inb = label in a.programmed, label in b.programmed
    return ("both" if ina and inb else "neither" if not (ina or inb)
            else f"{a.name} only" if ina else f"{b.name} only")


def _check_pair(a: Member, b: Member) -> PairDiff:
    problems: list[str] = []
    tag = f"{a.name} / {b.name}"
    if a.boundary != b.boundary:
        problems.append(f"{tag}: the prBoundary differs: {a.name} {where(a.boundary)} (W "
                        f"{_um(a.boundary.width())}), {b.name} {where(b.boundary)} (W {_um(b.boundary.width())})")
    allowed: list[tuple[str, db.Box, str, str]] = []      # (site, box, in, not in)
    for x, y in ((a, b), (b, a)):
        for label in sorted(x.programmed - y.programmed):
            box = x.sites.get(label)
            if box is None or y.sites.get(label) != box:
                problems.append(f"{tag}: site {label} is not the same box in both "
                                f"({a.name} {a.sites.get(label)}, {b.name} {b.sites.get(label)})")
                continue
            allowed.append((label, box, x.name, y.name))
    allowed.sort(key=lambda t: t[0])
    allowed_lines = [f"{lab}: in {xin} / not in {xout}" for lab, _, xin, xout in allowed]
    ok_area = db.Region([box for _, box, _, _ in allowed]).merged()

    layers = set(a.regions) | set(b.regions)
    if allowed:
        layers.add(VIA)
    order = {n: i for i, n in enumerate(T.L)}
    layers = sorted(layers, key=lambda n: (order.get(n, len(order)), n))
    for lname in layers:
        ra = a.regions.get(lname, db.Region())
        rb = b.regions.get(lname, db.Region())
        xor = (ra ^ rb).merged()
        area = ok_area if lname == VIA else db.Region()
        for poly in xor.each():
            piece = db.Region(poly)
            outside = piece - area
            if outside.is_empty():
                continue
            side = (f"drawn in {a.name} only" if (piece - ra).is_empty()
                    else f"drawn in {b.name} only" if (piece - rb).is_empty() else "in parts of each")
            note = ""
            if lname == VIA:
                on = [f"{lab}, programmed in {_which(lab, a, b)}" for lab, box in sorted(a.sites.items())
                      if not piece.overlapping(db.Region(box)).is_empty()]
                note = f" (on site {'; '.join(on)})" if on else ""
            problems.append(f"{tag}: {lname} difference {where(poly.bbox())} {side}: NOT ALLOWED"
                            + (f" (past the allowed vias over {where(outside.bbox())})"
                               if not (piece & area).is_empty() else "") + note)
        if lname == VIA:
            for lab, box, xin, xout in allowed:
                missing = db.Region(box) - xor
                if missing.is_empty():
                    continue
                part = "" if missing.area() == box.area() else f" (not at {where(missing.bbox())})"
                problems.append(f"{tag}: site {lab} {where(box)} is programmed in {xin} and not in {xout}, "
                                f"but is {'no' if not part else 'only partly a'} difference{part}")
    return PairDiff(a.name, b.name, layers, allowed_lines, problems)


def family_check(gds_by_cell: dict, sticks: dict) -> FamilyResult:
    """Every pair of members XORed (and each member's vias against its program).
    gds_by_cell: cell -> its GDS; sticks: cell -> its stick file.  Raises
    FamilyInputError on bad input."""
    names = sorted(gds_by_cell)
    no_stick = [n for n in names if n not in sticks]
    if no_stick:
        raise FamilyInputError(f"no stick file given for {', '.join(no_stick)} (unknown cell)")
    no_gds = sorted(set(sticks) - set(gds_by_cell))
    if no_gds:
        raise FamilyInputError(f"no GDS given for {', '.join(no_gds)}")
    if len(names) < 2:
        raise FamilyInputError(f"a family check compares two members at least, got {names}")
    members = [_member(n, gds_by_cell[n], sticks[n]) for n in names]
    tmpl = sorted({m.template for m in members})
    if len(tmpl) > 1:
        raise FamilyInputError("members of different templates: "
                               + ", ".join(f"{m.name} ({m.template}, {m.stick})" for m in members))
    res = FamilyResult(tmpl[0], names)
    for m in members:
        line, probs = _check_member(m)
        res.member_lines.append(line)
        res.problems += probs
    for a, b in combinations(members, 2):
        p = _check_pair(a, b)
        res.pairs.append(p)
        res.problems += p.problems
    return res


def program_sites(stick_path) -> set[str]:
    """Every "<site> (<side>)" the stick file's program lines name, read from its text
    (skald.stick: 'program [half|mirror] SITE ...'; side "cell" for a whole cell),
    not from what the generator draws."""
    from .stick import parse
    st = parse(str(stick_path))
    return {f"{t.text} ({side})" for side, toks in st.program.items() for t in toks[1:]}


def program_differences(res: FamilyResult, programs: dict[str, set[str]]) -> tuple[bool, list[str]]:
    """A gate of step family, on a family check's result: every pair of its members
    compared once (n (n - 1) / 2 pairs), on prBoundary and Via1 among its layers; each
    pair's allowed differences exactly the sites where the two members' stick programs
    differ (programs: cell -> program_sites), named and counted, and at least one (two
    members with one program are one cell).  (ok, a line per pair, a verdict line)."""
    lines, bad = [], []
    names = sorted(res.members)
    want_pairs = {(a, b) for i, a in enumerate(names) for b in names[i + 1:]}
    got_pairs = [tuple(sorted((p.a, p.b))) for p in res.pairs]
    if sorted(got_pairs) != sorted(want_pairs):
        bad.append(f"pairs compared {sorted(got_pairs)}, not every pair of {names} once")
    counts = []
    for p in res.pairs:
        if p.a not in programs or p.b not in programs:
            bad.append(f"{p.a} / {p.b}: no stick program of {p.a if p.a not in programs else p.b}")
            continue
        pa, pb = programs[p.a], programs[p.b]
        want = sorted([f"{s}: in {p.a} / not in {p.b}" for s in pa - pb]
                      + [f"{s}: in {p.b} / not in {p.a}" for s in pb - pa])
        why = []
        if p.allowed != want:
            extra = sorted(set(p.allowed) - set(want))
            missing = sorted(set(want) - set(p.allowed))
            why.append(f"listed {len(p.allowed)}, the programs differ on {len(want)}"
                       + (f"; not in the programs' difference: {', '.join(extra)}" if extra else "")
                       + (f"; not listed: {', '.join(missing)}" if missing else ""))
        if not want:
            why.append("their stick programs are the same: one cell under two names")
        no = [x for x in (BOUNDARY, VIA) if x not in p.layers]
        if no:
            why.append(f"{' and '.join(no)} not compared")
        counts.append(str(len(want)))
        lines.append(f"  {'OK  ' if not why else 'FAIL'} {p.a} / {p.b}: {len(p.allowed)} site(s) differ, where "
                     f"their stick programs differ ({len(want)})" + (": " + "; ".join(why) if why else ""))
        bad += [f"{p.a} / {p.b}: {w}" for w in why]
    ok = not bad and bool(res.pairs)
    lines.append(f"programs of template {res.template}: {len(res.pairs)} pair(s) of {len(names)} member(s), "
                 f"each differing on exactly the sites where their stick programs differ "
                 f"({', '.join(counts) or '-'}), at least one: " + ("yes" if ok else f"NO, {len(bad) or 1} problem(s)"))
    return ok, lines + [f"FAIL {x}" for x in bad]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="XOR every pair of members of each via-programmed "
                                             "template: only their programming vias may differ.")
    ap.add_argument("--views", default=str(ROOT / "build"),
                    help="the build folder: DIR/cells/<cell>/<cell>.gds (default: build/)")
    ap.add_argument("--template", help="check this template's family only (default: every family)")
    a = ap.parse_args(argv)
    from .cells import DefError, library
    from .stick import StickError
    try:
        defs = library()
        fams = families(defs)
    except (DefError, StickError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    if a.template:
        if a.template not in fams:
            print(f"error: no cell is drawn from template {a.template!r} (families: "
                  f"{', '.join(fams) or 'none'})", file=sys.stderr)
            return 2
        fams = {a.template: fams[a.template]}
    if not fams:
        print("error: no cell of the definitions is drawn from a template", file=sys.stderr)
        return 2
    stick_of = {c.name: c.stick for c in defs}
    views = Path(a.views)
    results = []
    for tmpl, cells in fams.items():
        gds = {c: views / "cells" / c / f"{c}.gds" for c in cells}
        try:
            results.append(family_check(gds, {c: stick_of[c] for c in cells}))
        except FamilyInputError as e:
            print(f"error: {e}", file=sys.stderr)
            return 2
    for r in results:
        print(r.report())
    return 0 if all(r.ok for r in results) else 1


if __name__ == "__main__":
    sys.exit(main())
