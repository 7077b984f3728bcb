"""LEF abstracts from the drawn layout, and a check of a LEF against a layout.

Pins come from the pin shapes (Metal1.pin / Metal2.pin) and their labels: every
Metal1/Metal2 polygon that touches a labelled pin shape belongs to that pin's
port.  Everything else on Metal1 and Metal2 becomes OBS.  The output is sorted
and printed with fixed precision, so the same layout gives the same bytes.
"""
from __future__ import annotations

import argparse
import os
import re
import sys
import tempfile
from pathlib import Path

import klayout.db as db

from . import template as T

LEF_LAYER = {"Metal1": "Metal1", "Metal2": "Metal2"}
POWER = {"VDD": "POWER", "VSS": "GROUND"}


def _um(v: int) -> str:
    return f"{v / 1000:.3f}".rstrip("0").rstrip(".") if v % 1000 else f"{v // 1000}"


def _rects(region: db.Region) -> list[tuple[int, int, int, int]]:
    out = []
    for poly in region.merged().each():
        for t in poly.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            b = t.bbox()
            if t.area() != b.area():
                raise ValueError(f"non-rectangular piece {t} in a Manhattan abstract")
            out.append((b.left, b.bottom, b.right, b.top))
    return sorted(out)


def cell_pins(ly: db.Layout, cell: db.Cell) -> dict[str, dict[str, db.Region]]:
    """pin name -> {layer name -> Region of the connected metal}."""
    out: dict[str, dict[str, db.Region]] = {}
    for lname in ("Metal1", "Metal2"):
        metal = db.Region(cell.begin_shapes_rec(ly.layer(*T.L[lname]))).merged()
        pins = db.Region(cell.begin_shapes_rec(ly.layer(*T.L[lname + ".pin"])))
        it = cell.begin_shapes_rec(ly.layer(*T.L[lname + ".text"]))
        while not it.at_end():
            sh = it.shape()
            if sh.is_text():
                txt = sh.text.transformed(it.trans())
                p = db.Point(txt.x, txt.y)
                hit = db.Region([pb for pb in pins.each() if pb.inside(p) or pb.bbox().contains(p)])
                if hit.is_empty():
                    raise ValueError(f"{cell.name}: label {txt.string} on {lname} is not on a pin shape")
                conn = metal.interacting(hit)
                reg = out.setdefault(txt.string, {}).setdefault(lname, db.Region())
                reg += conn
            it.next()
    for name in out:
        for lname in out[name]:
            out[name][lname] = out[name][lname].merged()
    return out


def macro_text(ly: db.Layout, cell: db.Cell, directions: dict[str, str]) -> str:
    bb = db.Region(cell.begin_shapes_rec(ly.layer(*T.L["prBoundary"]))).bbox()
    if bb.empty() or bb.left != 0 or bb.bottom != 0:
        raise ValueError(f"{cell.name}: prBoundary missing or not at the origin")
    if bb.height() != T.ROW_H or bb.width() % T.SITE_W:
        raise ValueError(f"{cell.name}: size {bb.width()} x {bb.height()} is not on the SkaldSite grid")
    pins = cell_pins(ly, cell)
    for name in directions:
        if name not in pins:
            raise ValueError(f"{cell.name}: port {name} has no labelled pin shape")
    L = [f"MACRO {cell.name}",
         "  CLASS CORE ;",
         "  ORIGIN 0 0 ;",
         f"  FOREIGN {cell.name} 0 0 ;",
         f"  SIZE {_um(bb.width())} BY {_um(bb.height())} ;",
         "  SYMMETRY X Y ;",
         f"  SITE {T.SITE_NAME} ;"]
    used = {ln: db.Region() for ln in LEF_LAYER}
    for name in sorted(pins, key=lambda n: (n in POWER, n)):
        if name not in directions:
            raise ValueError(f"{cell.name}: labelled pin {name} is not a port")
        L.append(f"  PIN {name}")
        L.append(f"    DIRECTION {directions[name].upper()} ;")
        L.append(f"    USE {POWER.get(name, 'SIGNAL')} ;")
        if name in POWER:
            L.append("    SHAPE ABUTMENT ;")
        L.append("    PORT")
        for lname in ("Metal1", "Via1", "Metal2"):
            if lname == "Via1":
                # the cell's own cuts between this pin's Metal1 and Metal2 (the rail-to-cage
                # vias): declared so that a power grid does not drop cuts on top of them
                m1, m2 = pins[name].get("Metal1"), pins[name].get("Metal2")
                if m1 is None or m2 is None:
                    continue
                v1 = db.Region(cell.begin_shapes_rec(ly.layer(*T.L["Via1"])))
                reg = v1.inside(m1).inside(m2)
            else:
                reg = pins[name].get(lname)
            if reg is None or reg.is_empty():
                continue
            if lname in used:
                used[lname] += reg
            L.append(f"      LAYER {lname} ;")
            for r in _rects(reg):
                L.append("        RECT " + " ".join(_um(v) for v in r) + " ;")
        L.append("    END")
        L.append(f"  END {name}")
    obs = []
    for lname in ("Metal1", "Metal2"):
        metal = db.Region(cell.begin_shapes_rec(ly.layer(*T.L[lname]))).merged()
        rest = metal - used[lname]
        if not rest.is_empty():
            obs.append(f"    LAYER {LEF_LAYER[lname]} ;")
            obs += ["      RECT " + " ".join(_um(v) for v in r) + " ;" for r in _rects(rest)]
    if obs:
        L += ["  OBS"] + obs + ["  END"]
    L.append(f"END {cell.name}")
    return "\n".join(L) + "\n"


def header() -> str:
    return "\n".join([
        "# Skald cell abstracts, written by skald.lef from the drawn layout. Do not edit.",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "UNITS",
        "  DATABASE MICRONS 1000 ;",
        "END UNITS",
        "",
        f"SITE {T.SITE_NAME}",
        "  CLASS CORE ;",
        "  SYMMETRY X Y ;",
        f"  SIZE {_um(T.SITE_W)} BY {_um(T.ROW_H)} ;",
        f"END {T.SITE_NAME}",
        "",
    ]) + "\n"


def write_lef(out: Path, macros: list[str]):
    text = header() + "\n".join(macros) + "\nEND LIBRARY\n"
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=out.parent, suffix=".lef")
    with os.fdopen(fd, "w") as f:
        f.write(text)
    os.replace(tmp, out)


# ------------------------------------------------------------------ checks
def parse_lef(text: str, path: str = "<lef>") -> dict:
    """Small LEF reader for what skald.lef writes: macros, sizes, pins, obs."""
    macros: dict = {}
    cur = pin = layer = None
    section = None
    for i, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        w = line.replace(";", " ").split()
        if w[0] == "MACRO":
            cur = macros.setdefault(w[1], {"size": None, "pins": {}, "obs": {}})
            section = None
        elif cur is None:
            continue
        elif w[0] == "SIZE":
            cur["size"] = (float(w[1]), float(w[3]))
        elif w[0] == "PIN":
            pin = w[1]
            cur["pins"][pin] = {}
            section = "pin"
        elif w[0] == "OBS":
            section = "obs"
        elif w[0] == "LAYER":
            layer = w[1]
        elif w[0] == "RECT":
            try:
                r = tuple(float(v) for v in w[1:5])
            except ValueError:
                raise ValueError(f"{path}:{i}: bad RECT {line!r}")
            tgt = cur["pins"][pin] if section == "pin" else cur["obs"]
            tgt.setdefault(layer, []).append(r)
        elif w[0] == "END" and len(w) > 1 and w[1] == pin:
            section = None
        elif w[0] == "END" and len(w) > 1 and w[1] in macros:
            cur = None
    return macros


def check_pins_on_shapes(lef_path: Path, gds: Path) -> list[str]:
    """Every LEF pin rectangle must lie on drawn metal of that pin's net."""
    problems = []
    macros = parse_lef(Path(lef_path).read_text(), str(lef_path))
    ly = db.Layout()
    ly.read(str(gds))
    for name, m in macros.items():
        cell = ly.cell(name)
        if cell is None:
            problems.append(f"{lef_path}: macro {name} has no cell in {gds}")
            continue
        pins = cell_pins(ly, cell)
        for pin, layers in m["pins"].items():
            for lname, rects in layers.items():
                if lname == "Via1":
                    drawn = db.Region(cell.begin_shapes_rec(ly.layer(*T.L["Via1"])))
                else:
                    drawn = pins.get(pin, {}).get(lname, db.Region())
                for r in rects:
                    b = db.Region(db.Box(*[int(round(v * 1000)) for v in r]))
                    if not (b - drawn).is_empty():
                        problems.append(f"{lef_path}: {name}/{pin} {lname} RECT "
                                        f"{' '.join(str(v) for v in r)} is not on the drawn pin metal")
    return problems


def main(argv=None):
    ap = argparse.ArgumentParser(description="Write or check Skald LEF abstracts.")
    sub = ap.add_subparsers(dest="cmd", required=True)
    w = sub.add_parser("write")
    w.add_argument("-o", "--out", required=True)
    w.add_argument("cells", nargs="+", help="GDS:STICK pairs")
    c = sub.add_parser("check", help="pins of a LEF lie on the drawn pin metal of a GDS")
    c.add_argument("lef")
    c.add_argument("gds")
    a = ap.parse_args(argv)
    if a.cmd == "check":
        probs = check_pins_on_shapes(Path(a.lef), Path(a.gds))
        for p in probs:
            print(p)
        print("LEF pins on shapes: " + ("OK" if not probs else f"{len(probs)} problem(s)"))
        return 1 if probs else 0
    from .stick import parse
    macros = []
    for pair in a.cells:
        gds, stick = pair.split(":")
        st = parse(stick)
        dirs = {p.name: p.direction for p in st.pins}
        dirs.update({"VDD": "inout", "VSS": "inout"})
        ly = db.Layout()
        ly.read(gds)
        macros.append(macro_text(ly, ly.cell(st.cell), dirs))
    write_lef(Path(a.out), macros)
    print(f"wrote {a.out} ({len(macros)} macros)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
