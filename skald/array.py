"""Abutment arrays: rows of cells placed edge to edge, every other row flipped.

    python3 -m skald.array --lib build/gds/skald.gds --cells skald_c2 \
        --fill skald_fill_1 --cols 3 --rows 2 -o build/array/skald_array.gds

Each row reads fill, cell, fill, cell, ..., fill (cells cycle through --cells).
Row r sits at y = r * ROW_H; odd rows are mirrored about x (MX) so they share the
supply rail with the row below, as a placer does.  A matching CDL (instances of
the cells' own subcircuits) is written beside the GDS for LVS.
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


def make_array(lib_gds: Path, cells: list[str], fill: str, cols: int, rows: int,
               top: str = "skald_array"):
    ly = db.Layout()
    ly.read(str(lib_gds))
    topc = ly.create_cell(top)
    txt = ly.layer(*T.L["Metal1.text"])
    txt2 = ly.layer(*T.L["Metal2.text"])
    placed = []   # (row, name)
    for r in range(rows):
        x = 0
        seq = [fill]
        for i in range(cols):
            seq += [cells[i % len(cells)], fill]
        for name in seq:
            c = ly.cell(name)
            w = _width(ly, name)
            if r % 2 == 0:
                t = db.Trans(0, False, x, r * T.ROW_H)
            else:
                t = db.Trans(db.Trans.M0, x, (r + 1) * T.ROW_H)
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
        width = x
    # one label per rail; the VSS rails meet through the substrate taps anyway,
    # so they are one net, VSS
    rails = {}
    for k in range(rows + 1):
        y = k * T.ROW_H
        name = "VDD" if k % 2 == 1 else "VSS"
        rails[k] = name
        topc.shapes(txt).insert(db.Text(name, db.Trans(width // 2, y)))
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


def main(argv=None):
    ap = argparse.ArgumentParser(description="Abutment array for DRC and LVS.")
    ap.add_argument("--lib", required=True)
    ap.add_argument("--cells", required=True, help="comma-separated cell names")
    ap.add_argument("--fill", required=True)
    ap.add_argument("--cols", type=int, default=3)
    ap.add_argument("--rows", type=int, default=2)
    ap.add_argument("--cdl-dir", required=True, help="folder holding <cell>/<cell>.cdl")
    ap.add_argument("-o", "--out", required=True)
    a = ap.parse_args(argv)
    cells = a.cells.split(",")
    ly, topc, placed, rails = make_array(Path(a.lib), cells, a.fill, a.cols, a.rows)
    out = Path(a.out)
    write_atomic(ly, out, topc.cell_index())
    names = sorted(set(cells + [a.fill]))
    cdls = {n: Path(a.cdl_dir) / n / f"{n}.cdl" for n in names}
    ports = {n: subckt_ports(cdls[n], n) for n in names}
    out.with_suffix(".cdl").write_text(array_cdl(placed, rails, a.rows, cdls, ports))
    print(f"array {len(placed)} instances, {a.rows} rows -> {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
