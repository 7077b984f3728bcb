"""Abutment arrays: rows of cells placed edge to edge, every other row flipped.

    python3 -m skald.array --lib build/gds/skald.gds --cdl-dir build/cells \
        [--cells a,b,c] [--row 48] -o build/array/skald_array.gds

The array holds every cell beside every other (itself included), in both
orientations (R0 and mirrored about y, MY): the sequence of (cell, orientation)
pairs is an Eulerian circuit of the complete directed graph on them, so each
ordered pair of neighbours, with each of the four orientation combinations,
occurs exactly once.  It is cut into rows of --row cells, each row starting
with the last cell of the row before (no pair is lost at a cut); the rows are
laid out twice, the second time one row further up, with an odd number of rows,
so every row's content sits once in an unflipped row and once in a row flipped
about x (MX), sharing the supply rail with the row below as a placer does.
A matching CDL (instances of the cells' own subcircuits) is written beside the
GDS for LVS.  Default cells: every cell of the library (cells/*.toml).
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import klayout.db as db

from . import template as T
from .layout import write_atomic


def _width(ly: db.Layout, name: str) -> int:
    c = ly.cell(name)
    if c is None:
        raise SystemExit(f"error: cell {name} not in the library GDS")
    b = db.Region(c.begin_shapes_rec(ly.layer(*T.L["prBoundary"]))).bbox()
    return b.width()


def pair_circuit(cells: list[str]) -> list[tuple[str, bool]]:
    """(cell, mirrored) nodes in an order where every ordered pair of nodes, a
    node with itself included, follows each other exactly once (Hierholzer's
    Eulerian circuit on the complete directed graph with loops).  No cell raises
    ValueError: an array of nothing proves nothing."""
    nodes = [(c, m) for c in cells for m in (False, True)]
    if not nodes:
        raise ValueError("no cell to place in the array")
    left = {n: list(reversed(nodes)) for n in nodes}    # unused edges out of each node
    stack, circuit = [nodes[0]], []
    while stack:
        v = stack[-1]
        if left[v]:
            stack.append(left[v].pop())
        else:
            circuit.append(stack.pop())
    return circuit[::-1]


def neighbour_pairs(seq: list[tuple[str, bool]]) -> set:
    return {(a, b) for a, b in zip(seq, seq[1:])}


def missing_pairs(seq: list[tuple[str, bool]], rows: list[list]) -> list:
    """The ordered pairs of the (cell, mirrored) nodes of ``seq`` that no row of ``rows``
    holds side by side (the gate array-pairs, skald.gates); no node raises ValueError."""
    if not seq:
        raise ValueError("no cell to place in the array")
    got = set().union(*(neighbour_pairs(r) for r in rows))
    nodes = set(seq)
    return sorted({(a, b) for a in nodes for b in nodes} - got)


def cut_rows(seq: list, row: int) -> list[list]:
    """Rows of at most ``row`` items; each row starts with the last of the one before."""
    rows, i = [], 0
    while i < len(seq) - 1 or not rows:
        rows.append(seq[i:i + row])
        i += row - 1
    return rows


def row_plan(seq: list, row: int) -> list[list]:
    """The rows of the array: the cut sequence, with an odd number of rows, twice."""
    rows = cut_rows(seq, row)
    if len(rows) % 2 == 0:
        rows.append(rows[-1][-1:])     # a one-cell row keeps the count odd
    return rows + rows


def make_array(lib_gds: Path, rows_plan: list[list[tuple[str, bool]]], top: str = "skald_array"):
    """Place the planned rows; row r at y = r * ROW_H, odd rows flipped about x."""
    ly = db.Layout()
    ly.read(str(lib_gds))
    topc = ly.create_cell(top)
    txt = ly.layer(*T.L["Metal1.text"])
    txt2 = ly.layer(*T.L["Metal2.text"])
    placed = []   # (row, name)
    rows = len(rows_plan)
    width = 0
    for r, seq in enumerate(rows_plan):
        x = 0
        for name, mirrored in seq:
            c = ly.cell(name)
            if c is None:
                raise SystemExit(f"error: cell {name} not in the library GDS {lib_gds}")
            w = _width(ly, name)
            if r % 2 == 0:
                t = db.Trans(db.Trans.M90, x + w, r * T.ROW_H) if mirrored else \
                    db.Trans(db.Trans.R0, x, r * T.ROW_H)
            else:
                t = db.Trans(db.Trans.R180, x + w, (r + 1) * T.ROW_H) if mirrored else \
                    db.Trans(db.Trans.M0, x, (r + 1) * T.ROW_H)
            topc.insert(db.CellInstArray(c.cell_index(), t))
            placed.append((r, name))
            # lift each signal pin label to the top, suffixed with the instance number,
            # so every pin is a port of the array and LVS compares it
            n = len(placed)
            for sh in c.shapes(txt2).each():
                if sh.is_text() and sh.text.string not in ("VDD", "VSS"):
                    tt = sh.text.transformed(t)
                    topc.shapes(txt2).insert(db.Text(f"{sh.text.string}_{n}", db.Trans(tt.x, tt.y)))
            x += w
        width = max(width, x)
    # one label per rail.  The VSS rails meet through the substrate taps; the
    # VDD rails sit in separate NWells, so a Metal3 strap over the first site of
    # every row drops a Via2 on each VDD cage bar and makes them one net, VDD,
    # as a block's power grid does.
    rails = {}
    v2 = ly.layer(*T.L["Via2"])
    m3 = ly.layer(*T.L["Metal3"])
    xs = T.SITE_W // 2
    vdd_ys = []
    for k in range(rows + 1):
        y = k * T.ROW_H
        name = "VDD" if k % 2 == 1 else "VSS"
        rails[k] = name
        topc.shapes(txt).insert(db.Text(name, db.Trans(xs, y)))   # every row starts at x = 0
        if name == "VDD":
            vdd_ys.append(y)
            h = T.VIA2 // 2
            topc.shapes(v2).insert(db.Box(xs - h, y - h, xs + h, y + h))
    if vdd_ys:
        h = T.VIA2 // 2 + 2 * T.VIA2_ENC     # twice the endcap rule on every side
        topc.shapes(m3).insert(db.Box(xs - h, vdd_ys[0] - h, xs + h, vdd_ys[-1] + h))
    return ly, topc, placed, rails


def array_cdl(placed, rails, rows: int, cell_cdls: dict[str, Path], ports: dict[str, list[str]],
              top: str = "skald_array") -> str:
    nets = sorted(set(rails.values()))
    lines = [f"* abutment array {top}, written by skald.array", ""]
    for name, f in sorted(cell_cdls.items()):
        lines.append(Path(f).read_text())
    sig = []
    for n, (r, name) in enumerate(placed, start=1):
        sig += [f"{p}_{n}" for p in ports[name] if p not in ("VDD", "VSS")]
    lines.append(f".SUBCKT {top} {' '.join(nets + sig)}")
    n = 0
    for r, name in placed:
        n += 1
        vss = rails[r] if r % 2 == 0 else rails[r + 1]
        vdd = rails[r + 1] if r % 2 == 0 else rails[r]
        conn = []
        for p in ports[name]:
            conn.append({"VDD": vdd, "VSS": vss}.get(p, f"{p}_{n}"))
        lines.append(f"X{n} {' '.join(conn)} {name}")
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"


def subckt_ports(cdl: Path, name: str) -> list[str]:
    for line in Path(cdl).read_text().splitlines():
        w = line.split()
        if len(w) >= 2 and w[0].upper() == ".SUBCKT" and w[1] == name:
            return w[2:]
    raise SystemExit(f"error: {cdl} has no .SUBCKT {name}")


ROW_CELLS = 48     # cells per row of the array


def build_array(lib_gds: Path, cdl_dir: Path, cells: list[str], out: Path, row: int = ROW_CELLS,
                top: str = "skald_array") -> dict:
    """GDS and CDL of the every-beside-every array; returns what it holds."""
    seq = pair_circuit(cells)
    plan = row_plan(seq, row)
    ly, topc, placed, rails = make_array(lib_gds, plan, top)
    write_atomic(ly, out, topc.cell_index())
    names = sorted(set(cells))
    cdls = {n: Path(cdl_dir) / n / f"{n}.cdl" for n in names}
    ports = {n: subckt_ports(cdls[n], n) for n in names}
    out.with_suffix(".cdl").write_text(array_cdl(placed, rails, len(plan), cdls, ports, top))
    missing = missing_pairs(seq, plan)
    want = len(set(seq)) ** 2
    return {"instances": len(placed), "rows": len(plan), "cells": len(names),
            "pairs": want - len(missing), "pairs_wanted": want, "missing": missing}


def main(argv=None):
    from . import cells as D
    ap = argparse.ArgumentParser(description="Abutment array for DRC and LVS.")
    ap.add_argument("--lib", required=True)
    ap.add_argument("--cells", help="comma-separated cell names (default: every cell)")
    ap.add_argument("--row", type=int, default=ROW_CELLS)
    ap.add_argument("--cdl-dir", required=True, help="folder holding <cell>/<cell>.cdl")
    ap.add_argument("-o", "--out", required=True)
    a = ap.parse_args(argv)
    cells = a.cells.split(",") if a.cells else D.names()
    r = build_array(Path(a.lib), Path(a.cdl_dir), cells, Path(a.out), a.row)
    print(f"array {r['instances']} instances, {r['rows']} rows, {r['pairs']}/{r['pairs_wanted']} "
          f"ordered neighbour pairs -> {a.out}")
    return 0 if not r["missing"] else 1


if __name__ == "__main__":
    sys.exit(main())
