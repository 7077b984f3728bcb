"""The tie check: every tie of a cell is the right diffusion in the right well, on
its own supply; a tap cell's ties reach as far as the template says.

    python3 -m skald.ties GDS --top CELL [--tap]

A tie is an Activ polygon that no GatPoly crosses (docs/template.md).  N+ is
Activ not under pSD, P+ is Activ under pSD.  Nets are traced from the labels
(Metal1/Metal2 text) through Cont, Metal1, Via1 and Metal2, the two diffusions
kept apart (a tie that crosses the pSD edge is two pieces).  Every cell must hold:

* each tie piece on VDD is N+ inside the NWell (a well tie), each on VSS is P+
  outside it (a substrate tie); any other tie piece (P+ in the NWell on VDD, N+
  in the substrate on VSS, a tie on no supply or on both) is reported;
* VDD has a well tie and VSS a substrate tie.

A tap cell (stick keyword 'tap', --tap) also needs a contacted
well tie reaching down to TIE_N_BOT and a contacted substrate tie reaching up to
TIE_P_TOP (skald/template.py), beyond the rail taps.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import klayout.db as db

from . import template as T


def _nets(ly: db.Layout, cell: db.Cell):
    """(l2n, top circuit, conductor layers, Activ, GatPoly): N+ and P+ Activ are
    separate conductors."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, cell, []))
    act = l2n.make_layer(ly.layer(*T.L["Activ"]), "Activ")
    psd = l2n.make_layer(ly.layer(*T.L["pSD"]), "pSD")
    gate = l2n.make_layer(ly.layer(*T.L["GatPoly"]), "GatPoly")
    sd = act - gate
    lay = {"N+": sd - psd, "P+": sd & psd}
    for k, r in lay.items():
        l2n.register(r, k)
    for n in ("Cont", "Metal1", "Via1", "Metal2"):
        lay[n] = l2n.make_layer(ly.layer(*T.L[n]), n)
    t1 = l2n.make_text_layer(ly.layer(*T.L["Metal1.text"]), "m1t")
    t2 = l2n.make_text_layer(ly.layer(*T.L["Metal2.text"]), "m2t")
    for n in ("N+", "P+", "Cont", "Metal1", "Via1", "Metal2"):
        l2n.connect(lay[n])
    for a, b in (("N+", "Cont"), ("P+", "Cont"), ("Cont", "Metal1"), ("Metal1", "Via1"),
                 ("Via1", "Metal2")):
        l2n.connect(lay[a], lay[b])
    l2n.connect(lay["Metal1"], t1)
    l2n.connect(lay["Metal2"], t2)
    l2n.extract_netlist()
    circ = l2n.netlist().circuit_by_name(cell.name)
    return l2n, circ, lay, db.Region(cell.begin_shapes_rec(ly.layer(*T.L["Activ"]))), \
        db.Region(cell.begin_shapes_rec(ly.layer(*T.L["GatPoly"])))


def _um(v: int) -> str:
    return f"{v / 1000:.3f}"


def ties(ly: db.Layout, cell: db.Cell) -> tuple[dict[str, db.Region], list[str]]:
    """The well ties ('VDD') and substrate ties ('VSS') of a cell, and the problems."""
    l2n, circ, lay, act, gate = _nets(ly, cell)
    nwell = db.Region(cell.begin_shapes_rec(ly.layer(*T.L["NWell"]))).merged()
    tie_act = act.merged().not_interacting(gate)
    good = {"VDD": db.Region(), "VSS": db.Region()}
    probs = []
    if circ is None:
        return good, [f"{cell.name}: nothing to extract"]
    for net in circ.each_net():
        names = {s for s in (net.expanded_name() or "").split(",") if s}
        for kind in ("N+", "P+"):
            reg = l2n.shapes_of_net(net, lay[kind], True)
            reg = reg & tie_act
            for p in reg.merged().each():
                piece = db.Region(p)
                inside = (piece - nwell).is_empty()
                outside = (piece & nwell).is_empty()
                where = ("in the NWell" if inside else "in the substrate" if outside
                         else "across the NWell edge")
                bb = p.bbox()
                at = f"({_um(bb.left)}, {_um(bb.bottom)})-({_um(bb.right)}, {_um(bb.top)})"
                if names == {"VDD"} and kind == "N+" and inside:
                    good["VDD"] += piece
                elif names == {"VSS"} and kind == "P+" and outside:
                    good["VSS"] += piece
                else:
                    on = ",".join(sorted(names)) if names & {"VDD", "VSS"} else "no supply"
                    probs.append(f"{cell.name}: {kind} tie Activ {where} on {on} at {at}: "
                                 f"a well tie is N+ in the NWell on VDD, a substrate tie P+ "
                                 f"outside it on VSS")
    if good["VDD"].is_empty():
        probs.append(f"{cell.name}: no well tie (N+ in the NWell) on VDD")
    if good["VSS"].is_empty():
        probs.append(f"{cell.name}: no substrate tie (P+ outside the NWell) on VSS")
    return good, probs


def check(gds: Path, top: str, tap: bool = False) -> list[str]:
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    if cell is None:
        return [f"{gds}: no cell {top}"]
    good, probs = ties(ly, cell)
    if not tap:
        return probs
    bb = db.Region(cell.begin_shapes_rec(ly.layer(*T.L["prBoundary"]))).bbox()
    cont = db.Region(cell.begin_shapes_rec(ly.layer(*T.L["Cont"])))
    rail = T.TAP_W // 2
    # beyond the rail taps: y in (rail, ROW_H - rail)
    band = db.Region(db.Box(bb.left, rail, bb.right, T.ROW_H - rail))
    want = (("VSS", "substrate", "up to", T.TIE_P_TOP), ("VDD", "well", "down to", T.TIE_N_BOT))
    for net, what, how, y in want:
        tie = good[net] & band
        reach = (tie.bbox().top if net == "VSS" else tie.bbox().bottom) if not tie.is_empty() else None
        ok = reach is not None and (reach >= y if net == "VSS" else reach <= y)
        if not ok:
            got = "none" if reach is None else f"to y = {_um(reach)}"
            probs.append(f"{top}: the {what} tie on {net} must reach {how} "
                         f"y = {_um(y)} um beyond the rail tap (template), got {got}")
        elif (cont & tie).is_empty():
            probs.append(f"{top}: the {what} tie on {net} has no contact beyond the rail tap")
    return probs


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds")
    ap.add_argument("--top", required=True)
    ap.add_argument("--tap", action="store_true", help="a tap cell: check its ties' reach too")
    a = ap.parse_args(argv)
    probs = check(Path(a.gds), a.top, a.tap)
    for p in probs:
        print(p)
    print(f"tie check {a.top}{' (tap)' if a.tap else ''}: " + ("OK" if not probs else "FAIL"))
    return 1 if probs else 0


if __name__ == "__main__":
    sys.exit(main())
