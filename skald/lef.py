"""LEF abstracts from the drawn layout, and a check of a LEF against a layout.

What a macro holds (docs/template.md, "What the LEF holds"):

* a signal pin's PORT is exactly its drawn pin shapes: the Metal1.pin /
  Metal2.pin shapes that carry its label (an edge input: its Metal2 strip; an
  output: the Metal2 over its own Via1s);
* VDD and VSS: every Metal1/Metal2 polygon that touches their labelled pin
  shapes (the rails, the Metal2 cage, the straps joined to the rails) and the
  Via1 cuts between the two;
* OBS: all other drawn Metal1 and Metal2 (the rest of a signal net's metal, the
  inner nets), and on Metal2 a blanket over the cell's compartment inside the
  cage, less each signal pin shape grown by PIN_CLEARANCE, so that no
  routed Metal2 enters the cell: pins are reached by Via2 from Metal3.

The output is sorted and printed with fixed precision, so the same layout gives
the same bytes.  check_lef() checks a LEF against a layout on all of this.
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
# How far the Metal2 blanket OBS keeps from a signal pin shape: the Metal2
# spacing, plus the overhang of a Via2 landing pad (0.29 um square: the 0.19 cut
# with 0.05 enclosure, as M2_PAD) centred on a 0.20 um pin strip.  With the bare
# spacing (0.21) the router's Via2 pads (0.21 x 0.29 in the ORFS tech LEF)
# overhang the strip by 0.005 and land 0.205 from the OBS: OpenROAD found no
# access point for the edge pins (DRT-0073).
PIN_CLEARANCE = T.M2_SPACE + (T.M2_PAD - T.M2_W) // 2      # 255 nm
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


def pin_shapes(ly: db.Layout, cell: db.Cell) -> dict[str, dict[str, db.Region]]:
    """pin name -> {layer name -> Region of the drawn pin shapes (Metal1.pin /
    Metal2.pin) that carry its label}.  A merged pin polygon belongs to every
    label that lies on it (inside or on its edge)."""
    out: dict[str, dict[str, db.Region]] = {}
    for lname in ("Metal1", "Metal2"):
        pins = db.Region(cell.begin_shapes_rec(ly.layer(*T.L[lname + ".pin"]))).merged()
        it = cell.begin_shapes_rec(ly.layer(*T.L[lname + ".text"]))
        while not it.at_end():
            sh = it.shape()
            if sh.is_text():
                txt = sh.text.transformed(it.trans())
                p = db.Point(txt.x, txt.y)
                hit = db.Region([pb for pb in pins.each() if pb.inside(p)])
                if hit.is_empty():
                    raise ValueError(f"{cell.name}: label {txt.string} on {lname} is not on a pin shape")
                reg = out.setdefault(txt.string, {}).setdefault(lname, db.Region())
                reg += hit
            it.next()
    for name in out:
        for lname in out[name]:
            out[name][lname] = out[name][lname].merged()
    return out


def cell_pins(ly: db.Layout, cell: db.Cell,
              shapes: dict[str, dict[str, db.Region]] | None = None) -> dict[str, dict[str, db.Region]]:
    """pin name -> {layer name -> Region of the metal connected to its pin shapes}
    (the drawn metal polygons that touch them)."""
    shapes = pin_shapes(ly, cell) if shapes is None else shapes
    metal = {ln: db.Region(cell.begin_shapes_rec(ly.layer(*T.L[ln]))).merged() for ln in ("Metal1", "Metal2")}
    return {name: {ln: metal[ln].interacting(reg).merged() for ln, reg in layers.items()}
            for name, layers in shapes.items()}


def compartment(bb: db.Box) -> db.Box:
    """The cell's inside of the Metal2 cage: within the posts and the bars."""
    P, B = T.CAGE_POST_W // 2, T.CAGE_BAR_W // 2
    return db.Box(bb.left + P, bb.bottom + B, bb.right - P, bb.top - B)


def blanket(bb: db.Box, signal_m2: db.Region) -> db.Region:
    """The Metal2 blanket OBS: the compartment less every signal pin shape grown
    by PIN_CLEARANCE (square corners)."""
    return (db.Region(compartment(bb)) - signal_m2.sized(PIN_CLEARANCE)).merged()


def macro_text(ly: db.Layout, cell: db.Cell, directions: dict[str, str], lef_class: str = "CORE") -> str:
    bb = db.Region(cell.begin_shapes_rec(ly.layer(*T.L["prBoundary"]))).bbox()
    if bb.empty() or bb.left != 0 or bb.bottom != 0:
        raise ValueError(f"{cell.name}: prBoundary missing or not at the origin")
    if bb.height() != T.ROW_H or bb.width() % T.SITE_W:
        raise ValueError(f"{cell.name}: size {bb.width()} x {bb.height()} is not on the SkaldSite grid")
    shapes = pin_shapes(ly, cell)
    conn = cell_pins(ly, cell, shapes)
    for name in directions:
        if name not in shapes:
            raise ValueError(f"{cell.name}: port {name} has no labelled pin shape")
    L = [f"MACRO {cell.name}",
         f"  CLASS {lef_class} ;",
         "  ORIGIN 0 0 ;",
         f"  FOREIGN {cell.name} 0 0 ;",
         f"  SIZE {_um(bb.width())} BY {_um(bb.height())} ;",
         "  SYMMETRY X Y ;",
         f"  SITE {T.SITE_NAME} ;"]
    used = {ln: db.Region() for ln in LEF_LAYER}
    signal_m2 = db.Region()
    for name in sorted(shapes, key=lambda n: (n in POWER, n)):
        if name not in directions:
            raise ValueError(f"{cell.name}: labelled pin {name} is not a port")
        L.append(f"  PIN {name}")
        L.append(f"    DIRECTION {directions[name].upper()} ;")
        L.append(f"    USE {POWER.get(name, 'SIGNAL')} ;")
        if name in POWER:
            L.append("    SHAPE ABUTMENT ;")
        L.append("    PORT")
        # a supply: all metal joined to its pin shapes; a signal: its pin shapes only
        port = conn[name] if name in POWER else shapes[name]
        if name not in POWER:
            signal_m2 += shapes[name].get("Metal2", db.Region())
        for lname in ("Metal1", "Via1", "Metal2"):
            if lname == "Via1":
                # the cell's own cuts between a supply's Metal1 and Metal2 (the
                # rail-to-cage vias): declared so that a power grid does not drop
                # cuts on top of them
                m1, m2 = port.get("Metal1"), port.get("Metal2")
                if name not in POWER or m1 is None or m2 is None:
                    continue
                v1 = db.Region(cell.begin_shapes_rec(ly.layer(*T.L["Via1"])))
                reg = v1.inside(m1).inside(m2)
            else:
                reg = port.get(lname)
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
        if lname == "Metal2":
            rest = (rest + blanket(bb, signal_m2)).merged()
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
class LefError(ValueError):
    """A LEF text that cannot be read whole: the reason names the file and line."""


# statements of each block (skald.lef writes these, each on a line of its own, ';' ended)
_HEAD_WORDS = {"VERSION", "BUSBITCHARS", "DIVIDERCHAR"}
_MACRO_WORDS = {"CLASS", "ORIGIN", "FOREIGN", "SIZE", "SYMMETRY", "SITE", "PROPERTY"}
_PIN_WORDS = {"DIRECTION", "USE", "SHAPE"}
# what the kit's LEF adds to a pin (read, not kept)
_PIN_OTHER = {"ANTENNAMODEL", "ANTENNAGATEAREA", "ANTENNADIFFAREA", "ANTENNAPARTIALMETALAREA",
              "ANTENNAPARTIALCUTAREA", "ANTENNAMAXAREACAR", "ANTENNAMAXCUTCAR", "NETEXPR"}


def parse_lef(text: str, path: str = "<lef>") -> dict:
    """Small LEF reader for what skald.lef writes (and the kit's cell LEF: its property
    definitions, properties and antenna figures are read and not kept): macros, sizes,
    pins (their RECTs by
    layer, and apart their DIRECTION, USE and SHAPE: 'pin_props'), obs.  The text is
    read whole: every statement must be one this reader knows in its block (the header,
    UNITS, SITE, MACRO, PIN, PORT, OBS), ended by ';' (block heads and ENDs apart), with
    numbers where numbers belong (SIZE, RECT, ORIGIN, DATABASE MICRONS); every block
    ends by its END, and the file by END LIBRARY.  Anything else (a line cut or garbled,
    a file that ends inside a block or without END LIBRARY) raises LefError naming
    ``path`` and the line."""
    macros: dict = {}
    cur = pin = layer = None
    stack: list[tuple[str, str, int]] = []      # open blocks: (kind, name, line)
    done = False

    def num(tok: str, what: str, i: int) -> float:
        try:
            return float(tok)
        except ValueError:
            raise LefError(f"{path}:{i}: {what}: {tok!r} is not a number") from None

    for i, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        if done:
            raise LefError(f"{path}:{i}: text after END LIBRARY: {line!r}")
        w = line.split()
        kind = stack[-1][0] if stack else None
        semi = w[-1] == ";" or w[-1].endswith(";")
        body = line[:-1].split() if line.endswith(";") else w

        def need_semi():
            if not semi:
                raise LefError(f"{path}:{i}: {w[0]} without its ';': {line!r}")

        if w[0] == "END":
            if len(w) == 1:
                if kind not in ("PORT", "OBS"):
                    raise LefError(f"{path}:{i}: END closes no PORT or OBS (open: {kind or 'nothing'})")
                stack.pop()
                continue
            if len(w) != 2:
                raise LefError(f"{path}:{i}: garbled END: {line!r}")
            if w[1] == "LIBRARY" and kind is None:
                done = True
                continue
            if not stack or stack[-1][1] != w[1]:
                raise LefError(f"{path}:{i}: END {w[1]} does not close the open "
                               + (f"{kind} {stack[-1][1]} of line {stack[-1][2]}" if stack else "nothing"))
            k = stack.pop()[0]
            if k == "MACRO":
                cur = None
            elif k == "PIN":
                pin = None
            continue
        if kind is None:
            if w[0] in _HEAD_WORDS:
                need_semi()
            elif w[0] in ("UNITS", "SITE", "MACRO", "PROPERTYDEFINITIONS") and not semi:
                name = w[0] if w[0] in ("UNITS", "PROPERTYDEFINITIONS") else (w[1] if len(w) == 2 else None)
                if name is None:
                    raise LefError(f"{path}:{i}: garbled {w[0]}: {line!r}")
                stack.append((w[0], name, i))
                if w[0] == "MACRO":
                    if name in macros:
                        raise LefError(f"{path}:{i}: MACRO {name} twice")
                    cur = macros[name] = {"size": None, "pins": {}, "obs": {}, "pin_props": {}}
            else:
                raise LefError(f"{path}:{i}: a statement this reader does not know at the top: {line!r}")
        elif kind == "PROPERTYDEFINITIONS":
            need_semi()
        elif kind == "UNITS":
            if body[:2] != ["DATABASE", "MICRONS"] or len(body) != 3:
                raise LefError(f"{path}:{i}: UNITS holds DATABASE MICRONS n only: {line!r}")
            need_semi()
            num(body[2], "DATABASE MICRONS", i)
        elif kind in ("SITE", "MACRO"):
            if kind == "MACRO" and w[0] == "PIN" and len(w) == 2:
                pin = w[1]
                if pin in cur["pins"]:
                    raise LefError(f"{path}:{i}: PIN {pin} twice in MACRO {stack[-1][1]}")
                cur["pins"][pin] = {}
                cur["pin_props"][pin] = {}
                stack.append(("PIN", pin, i))
            elif kind == "MACRO" and w == ["OBS"]:
                stack.append(("OBS", "", i))
                layer = None
            elif w[0] in _MACRO_WORDS:
                need_semi()
                if w[0] == "SIZE":
                    if len(body) != 4 or body[2] != "BY":
                        raise LefError(f"{path}:{i}: SIZE is 'SIZE w BY h ;': {line!r}")
                    size = (num(body[1], "SIZE", i), num(body[3], "SIZE", i))
                    if kind == "MACRO":
                        cur["size"] = size
                elif w[0] == "ORIGIN":
                    if len(body) != 3:
                        raise LefError(f"{path}:{i}: ORIGIN is 'ORIGIN x y ;': {line!r}")
                    num(body[1], "ORIGIN", i), num(body[2], "ORIGIN", i)
                elif len(body) < 2:
                    raise LefError(f"{path}:{i}: {w[0]} without a value: {line!r}")
            else:
                raise LefError(f"{path}:{i}: a statement this reader does not know in {kind} "
                               f"{stack[-1][1]}: {line!r}")
        elif kind == "PIN":
            if w == ["PORT"]:
                stack.append(("PORT", "", i))
                layer = None
            elif w[0] in _PIN_WORDS:
                need_semi()
                if len(body) != 2:
                    raise LefError(f"{path}:{i}: {w[0]} takes one value: {line!r}")
                cur["pin_props"][pin][w[0]] = body[1]
            elif w[0] in _PIN_OTHER:
                need_semi()
            else:
                raise LefError(f"{path}:{i}: a statement this reader does not know in PIN {pin}: {line!r}")
        elif kind in ("PORT", "OBS"):
            if w[0] == "LAYER":
                need_semi()
                if len(body) != 2:
                    raise LefError(f"{path}:{i}: LAYER takes one name: {line!r}")
                layer = body[1]
            elif w[0] == "RECT":
                need_semi()
                if len(body) != 5:
                    raise LefError(f"{path}:{i}: bad RECT {line!r} (RECT x1 y1 x2 y2 ;)")
                if layer is None:
                    raise LefError(f"{path}:{i}: RECT before any LAYER")
                r = tuple(num(v, "RECT", i) for v in body[1:5])
                tgt = cur["pins"][pin] if kind == "PORT" else cur["obs"]
                tgt.setdefault(layer, []).append(r)
            else:
                raise LefError(f"{path}:{i}: a statement this reader does not know in {kind}: {line!r}")
    if stack:
        k, name, ln = stack[-1]
        raise LefError(f"{path}: the file ends inside {k} {name} (line {ln}): cut off")
    if not done:
        raise LefError(f"{path}: no END LIBRARY: the file is cut off")
    return macros


def _rect_region(rects) -> db.Region:
    return db.Region([db.Box(*[int(round(v * 1000)) for v in r]) for r in rects]).merged()


def _where(reg: db.Region) -> str:
    b = reg.bbox()
    return f"({_um(b.left)} {_um(b.bottom)} {_um(b.right)} {_um(b.top)})"


def check_macro(ly: db.Layout, cell: db.Cell, m: dict, tag: str) -> list[str]:
    """Problems of one parsed LEF macro against its drawn cell (see check_lef)."""
    probs = []
    bb = db.Region(cell.shapes(ly.layer(*T.L["prBoundary"]))).bbox()
    if bb.empty():
        return [f"{tag}: cell has no prBoundary"]
    if m["size"] is None or (round(m["size"][0] * 1000), round(m["size"][1] * 1000)) != (bb.width(), bb.height()):
        probs.append(f"{tag}: SIZE {m['size']} is not the prBoundary {bb.width() / 1000} x {bb.height() / 1000}")
    try:
        shapes = pin_shapes(ly, cell)
        conn = cell_pins(ly, cell, shapes)
    except ValueError as e:
        return [f"{tag}: {e}"]
    drawn = {n: db.Region(cell.begin_shapes_rec(ly.layer(*T.L[n]))).merged() for n in ("Metal1", "Via1", "Metal2")}
    lef_pin = {n: db.Region() for n in ("Metal1", "Metal2")}
    signal_m2 = db.Region()
    for pin in sorted(set(shapes) - set(m["pins"])):
        probs.append(f"{tag}: labelled pin {pin} of the layout is not in the LEF")
    for pin, layers in sorted(m["pins"].items()):
        if pin not in shapes:
            probs.append(f"{tag}/{pin}: no labelled pin shape of {pin} in the layout")
            continue
        power = pin in POWER
        if not power:
            signal_m2 += shapes[pin].get("Metal2", db.Region())
        for lname, rects in sorted(layers.items()):
            got = _rect_region(rects)
            if lname == "Via1":
                if not power:
                    probs.append(f"{tag}/{pin}: a signal pin has Via1 RECTs")
                    continue
                allowed = drawn["Via1"].inside(conn[pin].get("Metal1", db.Region())) \
                    .inside(conn[pin].get("Metal2", db.Region()))
            elif lname in lef_pin:
                lef_pin[lname] += got
                # a supply's metal: everything joined to its pin shapes; a signal's: its pin shapes
                allowed = (conn if power else shapes)[pin].get(lname, db.Region())
            else:
                probs.append(f"{tag}/{pin}: RECT on layer {lname}, which Skald cells do not use")
                continue
            for r in rects:
                off = _rect_region([r]) - allowed
                if not off.is_empty():
                    probs.append(f"{tag}/{pin} {lname} RECT {' '.join(f'{v:g}' for v in r)} is not on "
                                 f"the drawn {'metal' if power else 'pin shapes'} of {pin} "
                                 f"(off at {_where(off)})")
        if not power:
            for lname in ("Metal1", "Metal2"):
                want = shapes[pin].get(lname, db.Region())
                got = _rect_region(layers.get(lname, []))
                extra, miss = got - want, want - got
                if not extra.is_empty():
                    probs.append(f"{tag}/{pin}: the {lname} pin is larger than its drawn pin shapes "
                                 f"(extra {_where(extra)})")
                if not miss.is_empty():
                    probs.append(f"{tag}/{pin}: the {lname} pin lacks part of its drawn pin shapes "
                                 f"(missing {_where(miss)})")
                off = want - drawn[lname]
                if not off.is_empty():
                    probs.append(f"{tag}/{pin}: its {lname}.pin shape is not on drawn {lname} at {_where(off)}")
    obs = {n: _rect_region(m["obs"].get(n, [])) for n in ("Metal1", "Metal2")}
    for lname in ("Metal1", "Metal2"):
        bare = drawn[lname] - lef_pin[lname] - obs[lname]
        if not bare.is_empty():
            probs.append(f"{tag}: drawn {lname} covered by neither a pin nor OBS at {_where(bare)} "
                         f"({bare.count()} piece(s))")
        over = obs[lname] & lef_pin[lname]
        if not over.is_empty():
            probs.append(f"{tag}: {lname} OBS over a pin at {_where(over)}")
    gap = blanket(bb, signal_m2) - obs["Metal2"]
    if not gap.is_empty():
        probs.append(f"{tag}: the Metal2 blanket OBS over the compartment is missing at {_where(gap)} "
                     f"({gap.area() / 1e6:.3f} um2)")
    return probs


def check_lef(lef_path: Path, gds: Path) -> list[str]:
    """A LEF against the drawn layout, macro by macro:

    * every pin RECT lies on drawn metal of its net: a signal's on its pin
      shapes, a supply's on the metal joined to its pin shapes, Via1 on the
      supply's own cuts; every labelled pin is in the LEF and back;
    * each signal pin is exactly its drawn pin shapes (no more, no less);
    * every drawn Metal1/Metal2 is covered by a pin or by OBS, and no OBS lies
      over a pin;
    * the Metal2 blanket OBS covers the compartment less the signal pins grown
      by PIN_CLEARANCE;
    * the macro SIZE is the prBoundary.
    """
    macros = parse_lef(Path(lef_path).read_text(), str(lef_path))
    if not macros:
        return [f"{lef_path}: no MACRO"]
    ly = db.Layout()
    ly.read(str(gds))
    problems = []
    for name, m in macros.items():
        cell = ly.cell(name)
        if cell is None:
            problems.append(f"{lef_path}: macro {name} has no cell in {gds}")
            continue
        problems += check_macro(ly, cell, m, f"{lef_path}: {name}")
    return problems


def check_pins_on_shapes(lef_path: Path, gds: Path) -> list[str]:
    """The LEF check under its first name (CI calls it so): see check_lef."""
    return check_lef(lef_path, gds)


def main(argv=None):
    ap = argparse.ArgumentParser(description="Write or check Skald LEF abstracts.")
    sub = ap.add_subparsers(dest="cmd", required=True)
    w = sub.add_parser("write")
    w.add_argument("-o", "--out", required=True)
    w.add_argument("cells", nargs="+", help="GDS:STICK pairs")
    c = sub.add_parser("check", help="a LEF against the drawn layout of a GDS (check_lef)")
    c.add_argument("lef")
    c.add_argument("gds")
    a = ap.parse_args(argv)
    if a.cmd == "check":
        probs = check_lef(Path(a.lef), Path(a.gds))
        for p in probs:
            print(p)
        print("LEF against layout (pins, OBS, blanket): " + ("OK" if not probs else f"{len(probs)} problem(s)"))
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
