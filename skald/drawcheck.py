"""Checks of a cell's drawing against its stick file, on the generator's own output.

    problems(st, ly, cell, b) -> list of what is wrong   (st the stick, b the Builder)
    check_stick(path)         -> the same, the stick built on a fresh layout

What is checked (each a line naming the cell's column, layer or run):

* the width is a whole number of sites;
* gates against the stick ("Stick files", "A gate with a device on one strip only"): a transistor
  on each strip where the stick has a device and none where it has none; no diffusion
  within Gat.d of the poly of a gate without a device on that strip; such a strip
  broken between its contacts, its two ends two diffusions; an uncontacted ('-')
  diffusion column one diffusion under both gates beside it;
* Metal2 keeps its spacing (M2_SPACE) between shapes; Metal1 and Metal2 have no notch
  narrower than their spacing inside one polygon;
* no box of zero area on any layer;
* every 'match' of the stick holds on the placed columns: both runs at equal pitches.

CI's step views runs check_stick on every cell of the library; tests/test_stick.py
runs it on the tests' own stick files and shows each fault found.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from . import template as T


def _region(ly, cell, name):
    return db.Region(cell.begin_shapes_rec(ly.layer(*T.L[name]))).merged()


def one_strip_faults(st, ly, cell, b) -> list[str]:
    """Faults of the strips against the stick: a transistor where the stick has
    none, none where it has one, diffusion nearer than Gat.d to a gate's poly over
    a broken strip, a broken strip whose two ends are one diffusion, or an
    uncontacted column that breaks its strip."""
    act, poly, cont = (_region(ly, cell, n) for n in ("Activ", "GatPoly", "Cont"))
    halves = {"P": db.Box(0, T.NWELL_Y, b.W, T.P_BASE), "N": db.Box(0, T.N_BASE, b.W, T.NWELL_Y)}
    faults = []
    for c, kind in enumerate(st.kinds):
        if kind != "g":
            continue
        L = round(st.l[c] * 1000)
        for side, half in halves.items():
            col = db.Region(db.Box(b.x[c] - L // 2, half.bottom, b.x[c] + L - L // 2, half.top)) & poly
            gate = col & act
            if st.device(c, side):
                if gate.is_empty():
                    faults.append(f"column {c}: no transistor on {side}")
                continue
            if not gate.is_empty():
                faults.append(f"column {c}: a transistor on {side} where the stick has none")
            near = act & halves[side] & col.sized(T.POLY_TO_ACT - 1, 0)
            if not near.is_empty():
                faults.append(f"column {c}: Activ within Gat.d of the poly on {side}")
            ends = []
            for d in (c - 1, c + 1):
                cs = cont & db.Region(db.Box(b.x[d] - 1, half.bottom, b.x[d] + 1, half.top))
                ends.append([p for p in (act & halves[side]).each() if not (db.Region(p) & cs).is_empty()])
            if not all(len(e) == 1 for e in ends) or ends[0][0] == ends[1][0]:
                faults.append(f"column {c}: the {side} strip is not broken between its contacts")
    # an uncontacted ('-') column: the diffusion runs through it, one Activ piece
    # under both gates beside it
    for c, kind in enumerate(st.kinds):
        for side, row in (("P", st.prow), ("N", st.nrow)):
            if kind != "d" or row[c].text != "-":
                continue
            pieces = set()
            for g in (c - 1, c + 1):
                probe = db.Region(db.Box(b.x[g] - 1, halves[side].bottom, b.x[g] + 1, halves[side].top))
                pieces |= {p.to_s() for p in (act & halves[side]).each() if not (db.Region(p) & probe).is_empty()}
            if len(pieces) != 1:
                faults.append(f"column {c}: the uncontacted {side} strip is not one diffusion")
    return faults


def metal_faults(ly, cell) -> list[str]:
    """Metal2 spacing between shapes; Metal1 and Metal2 notches inside a polygon."""
    out = []
    n = _region(ly, cell, "Metal2").space_check(T.M2_SPACE).count()
    if n:
        out.append(f"Metal2: {n} place(s) closer than {T.M2_SPACE} nm")
    for name, sp in (("Metal1", T.M1_SPACE), ("Metal2", T.M2_SPACE)):
        n = _region(ly, cell, name).notch_check(sp).count()
        if n:
            out.append(f"{name}: {n} notch(es) narrower than {sp} nm")
    return out


def degenerate_boxes(ly, cell) -> list[str]:
    return [f"{ly.get_info(li).to_s()}: a box of zero area {s.box}" for li in ly.layer_indexes()
            for s in cell.shapes(li).each() if s.is_box() and s.box.area() == 0]


def match_faults(st, b) -> list[str]:
    """Every 'match' of the stick on the placed columns: the two runs' pitches equal."""
    out = []
    for a, c, _ in st.match:
        pa = [abs(b.x[a[k + 1]] - b.x[a[k]]) for k in range(len(a) - 1)]
        pc = [abs(b.x[c[k + 1]] - b.x[c[k]]) for k in range(len(c) - 1)]
        if pa != pc:
            out.append(f"match {a[0]}-{a[-1]} {c[0]}-{c[-1]}: pitches {pa} and {pc} (nm)")
    return out


def problems(st, ly, cell, b) -> list[str]:
    out = []
    if b.W <= 0 or b.W % T.SITE_W:
        out.append(f"width {b.W} nm is not a whole number of {T.SITE_W} nm sites")
    if st.kinds:
        out += one_strip_faults(st, ly, cell, b)
        out += match_faults(st, b)
    out += metal_faults(ly, cell)
    out += degenerate_boxes(ly, cell)
    return out


def check_stick(path) -> list[str]:
    """The stick file built on a fresh layout, its drawing checked (problems)."""
    from .layout import build, new_layout
    from .stick import parse
    st = parse(Path(path))
    ly = new_layout()
    cell, b = build(st, ly)
    return problems(st, ly, cell, b)
