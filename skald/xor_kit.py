"""KLayout XOR of Activ, GatPoly and Metal1 between Skald cells and every kit cell.

A Skald cell 'equals' a kit cell when, with both placed at the origin (and again
with their drawn shapes aligned at the lower-left corner), the XOR of each of the
three layers is empty.  The kit GDS is read at run time from $PDK_ROOT; nothing
of it is copied.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import klayout.db as db

from . import template as T
from .kit import NoKit, stdcell_gds

LAYERS = ("Activ", "GatPoly", "Metal1")


def _regions(ly: db.Layout, cell: db.Cell) -> dict[str, db.Region]:
    return {n: db.Region(cell.begin_shapes_rec(ly.layer(*T.L[n]))).merged() for n in LAYERS}


def _aligned(regs: dict[str, db.Region]) -> dict[str, db.Region]:
    bb = db.Box()
    for r in regs.values():
        bb += r.bbox()
    if bb.empty():
        return regs
    t = db.Trans(-bb.left, -bb.bottom)
    return {n: r.transformed(t) for n, r in regs.items()}


def equal(a: dict[str, db.Region], b: dict[str, db.Region]) -> bool:
    for pair in ((a, b), (_aligned(a), _aligned(b))):
        if all((pair[0][n] ^ pair[1][n]).is_empty() for n in LAYERS):
            return True
    return False


def compare(ours_gds: Path, kit_gds: Path | None = None) -> tuple[int, list[tuple[str, str]]]:
    kit_gds = kit_gds or stdcell_gds()
    ours, kit = db.Layout(), db.Layout()
    ours.read(str(ours_gds))
    kit.read(str(kit_gds))
    kit_regs = {c.name: _regions(kit, c) for c in kit.each_cell()}
    hits, n = [], 0
    for c in ours.each_cell():
        if c.child_cells():
            continue   # an assembly of cells (an array), not a cell
        mine = _regions(ours, c)
        for kname, kr in kit_regs.items():
            n += 1
            if equal(mine, kr):
                hits.append((c.name, kname))
    return n, hits


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds")
    ap.add_argument("--kit-gds", default=None)
    a = ap.parse_args(argv)
    try:
        n, hits = compare(Path(a.gds), Path(a.kit_gds) if a.kit_gds else None)
    except NoKit as e:
        print(str(e), file=sys.stderr)
        return 3
    for mine, kit in hits:
        print(f"EQUAL: {mine} == kit {kit}")
    print(f"XOR vs kit: {n} pairs compared, {len(hits)} equal")
    return 1 if hits or n == 0 else 0


if __name__ == "__main__":
    sys.exit(main())
