"""The stated check for a cell with no logic (fill): no transistor is drawn, and
VDD and VSS are two separate nets whose labels sit on their rails (the nets traced
through Activ, GatPoly, Cont, Metal1, Via1 and Metal2).

The kit LVS extracts nothing from such a cell (no devices, so no circuit), so
this check stands in for it on the lone cell; the same cell is also compared by
the kit LVS inside the abutment array, where a short would merge VDD and VSS.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import klayout.db as db

from . import template as T


def check(gds: Path, top: str) -> list[str]:
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    if cell is None:
        return [f"{gds}: no cell {top}"]
    probs = []
    act = db.Region(cell.begin_shapes_rec(ly.layer(*T.L["Activ"])))
    poly = db.Region(cell.begin_shapes_rec(ly.layer(*T.L["GatPoly"])))
    if not (act & poly).is_empty():
        probs.append(f"{top}: GatPoly crosses Activ (a transistor) in a no-logic cell")
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, cell, []))
    # the conductors: diffusion and poly (each reached by contacts), the two metals
    names = ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2")
    L = {n: l2n.make_layer(ly.layer(*T.L[n]), n) for n in names}
    t1 = l2n.make_text_layer(ly.layer(*T.L["Metal1.text"]), "m1t")
    t2 = l2n.make_text_layer(ly.layer(*T.L["Metal2.text"]), "m2t")
    for n in names:
        l2n.connect(L[n])
    for a, b in (("Activ", "Cont"), ("GatPoly", "Cont"), ("Cont", "Metal1"), ("Metal1", "Via1"),
                 ("Via1", "Metal2")):
        l2n.connect(L[a], L[b])
    l2n.connect(L["Metal1"], t1)
    l2n.connect(L["Metal2"], t2)
    l2n.extract_netlist()
    circ = l2n.netlist().circuit_by_name(top)
    nets = {n.expanded_name() for n in circ.each_net()}
    for want in ("VDD", "VSS"):
        if want not in nets:
            probs.append(f"{top}: no net named {want}")
    joined = [n for n in nets if "VDD" in n and "VSS" in n]
    if joined:
        probs.append(f"{top}: VDD and VSS are one net ({joined[0]})")
    return probs


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds")
    ap.add_argument("--top", required=True)
    a = ap.parse_args(argv)
    probs = check(Path(a.gds), a.top)
    for p in probs:
        print(p)
    print(f"no-logic check {a.top}: " + ("OK" if not probs else "FAIL"))
    return 1 if probs else 0


if __name__ == "__main__":
    sys.exit(main())
