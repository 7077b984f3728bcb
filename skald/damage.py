"""Damaged copies of good views, each of which a named check must catch.

Every damage works on a copy in a folder of its own and never touches the
source.  run_all() returns one line per damage: which check ran and whether it
caught the fault.  A damage that is not caught fails CI.
"""
from __future__ import annotations

import re
import shutil
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import template as T
from .family import expected
from .layout import build as draw, new_layout
from .stick import parse


@dataclass
class Outcome:
    name: str
    check: str
    caught: bool
    detail: str

    def line(self) -> str:
        return f"{'caught' if self.caught else 'MISSED'}  {self.name:<34} by {self.check}: {self.detail}"


def _load(gds: Path, top: str):
    ly = db.Layout()
    ly.read(str(gds))
    return ly, ly.cell(top)


def _save(ly: db.Layout, cell: db.Cell, out: Path):
    out.parent.mkdir(parents=True, exist_ok=True)
    opt = db.SaveLayoutOptions()
    opt.select_cell(cell.cell_index())
    # no write time in the file: the same damage gives the same bytes wherever it is made
    # (a check already run on those bytes in this run is not run again, skald.lvs)
    opt.gds2_write_timestamps = False
    ly.write(str(out), opt)


def _builder(stick: Path):
    st = parse(stick)
    ly = new_layout()
    _, b = draw(st, ly)
    return st, b


def _node_xy(st, b, net: str, want: str) -> tuple[int, int]:
    """Location of the first m1 node of a net carrying a flag ('*' or '^')."""
    for k in sorted(st.m1):
        for c, n in enumerate(st.m1[k]):
            if n is not None and n.net == net and getattr(n, want):
                return b.x[c], k * T.TRACK
    raise ValueError(f"no {want} node on net {net}")


# ---------------------------------------------------------------- damages
def m1_spacing_cut(gds: Path, top: str, out: Path) -> Path:
    """A Metal1 bar put 0.10 um (rule 0.18) to the right of a Metal1 piece that crosses
    mid-row, clear of every other Metal1 shape."""
    ly, cell = _load(gds, top)
    li = ly.layer(*T.L["Metal1"])
    m1 = db.Region(cell.begin_shapes_rec(li)).merged()
    mid = T.ROW_H // 2
    # a Metal1 piece that crosses mid-row (an output strap), the rightmost one beside which
    # the bar stands clear of every other Metal1 shape by the rule: so the bar makes one
    # spacing fault (M1.b) against that piece and joins nothing
    cands = sorted((p for p in m1.each() if p.bbox().bottom < mid < p.bbox().top),
                   key=lambda p: -p.bbox().right)
    for piece in cands:
        x0 = piece.bbox().right + 100
        bar = db.Box(x0, mid - 300, x0 + 200, mid + 300)
        near = m1.interacting(db.Region(bar.enlarged(T.M1_SPACE - 5, T.M1_SPACE - 5)))
        if near.count() == 1 and next(iter(near.each())) == piece:
            break
    else:
        raise ValueError("no Metal1 crossing mid-row with room beside it to cut against")
    cell.shapes(li).insert(bar)
    _save(ly, cell, out)
    return out


def only_contact_removed(gds: Path, top: str, stick: Path, net: str, out: Path) -> Path:
    """Remove the one poly contact of an input gate: the gate floats."""
    st, b = _builder(stick)
    x, y = _node_xy(st, b, net, "pcont")
    ly, cell = _load(gds, top)
    li = ly.layer(*T.L["Cont"])
    hit = [s for s in cell.shapes(li).each() if s.bbox().contains(db.Point(x, y))]
    if len(hit) != 1:
        raise ValueError(f"expected one contact at the {net} poly pad, found {len(hit)}")
    cell.shapes(li).erase(hit[0])
    _save(ly, cell, out)
    return out


def inner_node_cut(gds: Path, top: str, stick: Path, net: str, out: Path) -> Path:
    """Cut an inner net's Metal1 wire where it runs between two columns."""
    st, b = _builder(stick)
    for k in sorted(st.m1):
        row = st.m1[k]
        for c in range(st.ncols - 1):
            if row[c] is not None and row[c + 1] is not None and row[c].net == net == row[c + 1].net \
                    and not row[c].pcont and not row[c + 1].pcont:
                xm = (b.x[c] + b.x[c + 1]) // 2
                y = k * T.TRACK
                ly, cell = _load(gds, top)
                li = ly.layer(*T.L["Metal1"])
                m1 = db.Region(cell.shapes(li))
                slot = db.Region(db.Box(xm - 50, y - 150, xm + 50, y + 150))
                cell.shapes(li).clear()
                cell.shapes(li).insert(m1 - slot)
                _save(ly, cell, out)
                return out
    raise ValueError(f"no horizontal Metal1 run of {net} to cut")


def jumper_deleted(gds: Path, top: str, stick: Path, out: Path, which: int = 0) -> tuple[Path, str]:
    """Erase one crossing jumper of a half-gate (the generator's list, docs/stick_format.md):
    the crossing net it closed is open."""
    st, b = _builder(stick)
    if not b.jumpers:
        raise ValueError(f"{stick}: no crossing jumpers")
    label, box = b.jumpers[which]
    ly, cell = _load(gds, top)
    li = ly.layer(*T.L["GatPoly"])
    cell.shapes(li).erase(_one_box(cell, li, box, f"jumper ({label})"))
    _save(ly, cell, out)
    return out, label


def swap_labels(gds: Path, top: str, a: str, b_: str, out: Path) -> Path:
    """Swap two pin labels (the two inputs of the cell)."""
    ly, cell = _load(gds, top)
    li = ly.layer(*T.L["Metal2.text"])
    n = 0
    for s in cell.shapes(li).each():
        if s.is_text() and s.text.string in (a, b_):
            t = s.text
            t.string = b_ if t.string == a else a
            s.text = t
            n += 1
    if n != 2:
        raise ValueError(f"expected labels {a} and {b_}, changed {n}")
    _save(ly, cell, out)
    return out


def _frame(ly: db.Layout, cell: db.Cell) -> db.Box:
    bb = db.Region(cell.shapes(ly.layer(*T.L["prBoundary"]))).bbox()
    if bb.empty():
        raise ValueError(f"{cell.name}: no prBoundary")
    return bb


def _one_box(cell: db.Cell, li: int, want: db.Box, what: str):
    hit = [s for s in cell.shapes(li).each() if s.is_box() and s.box == want]
    if len(hit) != 1:
        raise ValueError(f"{cell.name}: expected one {what} box {want}, found {len(hit)}")
    return hit[0]


def cage_post_removed(gds: Path, top: str, out: Path, side: str = "left", net: str = "VSS") -> Path:
    """Erase one Metal2 cage post (the lower, VSS one by default) of a cell."""
    ly, cell = _load(gds, top)
    bb = _frame(ly, cell)
    P, B, G, mid = T.CAGE_POST_W // 2, T.CAGE_BAR_W // 2, T.CAGE_GAP // 2, bb.bottom + T.ROW_H // 2
    xe = bb.left if side == "left" else bb.right
    want = (db.Box(xe - P, bb.bottom - B, xe + P, mid - G) if net == "VSS"
            else db.Box(xe - P, mid + G, xe + P, bb.top + B))
    li = ly.layer(*T.L["Metal2"])
    cell.shapes(li).erase(_one_box(cell, li, want, f"{side} {net} post"))
    _save(ly, cell, out)
    return out


def cage_bar_shortened(gds: Path, top: str, out: Path, net: str = "VSS", end: str = "right",
                       by_nm: int = 300) -> Path:
    """Shorten one Metal2 cage bar (and its pin shape) by by_nm at one end."""
    ly, cell = _load(gds, top)
    bb = _frame(ly, cell)
    P, B = T.CAGE_POST_W // 2, T.CAGE_BAR_W // 2
    y = bb.bottom if net == "VSS" else bb.top
    want = db.Box(bb.left - P, y - B, bb.right + P, y + B)
    short = (db.Box(want.left, want.bottom, want.right - by_nm, want.top) if end == "right"
             else db.Box(want.left + by_nm, want.bottom, want.right, want.top))
    for lname in ("Metal2", "Metal2.pin"):
        li = ly.layer(*T.L[lname])
        sh = _one_box(cell, li, want, f"{net} bar on {lname}")
        sh.box = short
    _save(ly, cell, out)
    return out


def _pin_lines(lines: list[str], macro: str, pin: str) -> list[int]:
    """Indices of the lines inside PIN ``pin`` of MACRO ``macro`` of a LEF text."""
    in_macro = in_pin = False
    out = []
    for i, line in enumerate(lines):
        w = line.split()
        if w[:2] == ["MACRO", macro]:
            in_macro = True
        elif in_macro and w[:2] == ["END", macro]:
            in_macro = False
        elif in_macro and w[:2] == ["PIN", pin]:
            in_pin = True
        elif in_pin and w[:2] == ["END", pin]:
            in_pin = False
        elif in_pin:
            out.append(i)
    return out


def _write_lines(out: Path, lines: list[str]) -> Path:
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out


def lef_pin_grown(lef: Path, gds: Path, macro: str, pin: str, out: Path) -> Path:
    """Give one signal pin every Metal2 rectangle connected to its pin shape (the
    LEF as skald.lef wrote it before pins were their pin shapes only)."""
    from .lef import _rects, cell_pins, _um
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(macro)
    if cell is None:
        raise ValueError(f"{gds}: no cell {macro}")
    reg = cell_pins(ly, cell).get(pin, {}).get("Metal2")
    if reg is None or reg.is_empty():
        raise ValueError(f"{gds}: {macro}/{pin} has no Metal2")
    lines = lef.read_text().splitlines()
    inside = _pin_lines(lines, macro, pin)
    m2 = [i for i in inside if lines[i].split()[:2] == ["LAYER", "Metal2"]]
    if not m2:
        raise ValueError(f"{lef}: {macro}/{pin} has no Metal2 port")
    ind = lines[m2[0]][: len(lines[m2[0]]) - len(lines[m2[0]].lstrip())] + "  "
    grown = [ind + "RECT " + " ".join(_um(v) for v in r) + " ;" for r in _rects(reg)]
    drop = {i for i in inside if lines[i].split()[:1] == ["RECT"]}
    new = []
    for i, line in enumerate(lines):
        if i not in drop:
            new.append(line)
        if i == m2[0]:
            new += grown
    return _write_lines(out, new)


def lef_pin_moved(lef: Path, macro: str, pin: str, out: Path, dx_um: float = 1.0) -> Path:
    """Shift every RECT of one pin by dx (um): the pin leaves its drawn shape."""
    lines = lef.read_text().splitlines()
    rects = [i for i in _pin_lines(lines, macro, pin) if lines[i].split()[:1] == ["RECT"]]
    if not rects:
        raise ValueError(f"{lef}: no RECT of {macro}/{pin}")
    for i in rects:
        v = [float(x) for x in lines[i].split()[1:5]]
        v[0] += dx_um
        v[2] += dx_um
        lines[i] = lines[i][: lines[i].index("RECT")] + "RECT " + " ".join(f"{x:.3f}" for x in v) + " ;"
    return _write_lines(out, lines)


def liberty_delay_halved(lib: Path, cell: str, out: Path) -> Path:
    """Halve the first value of the first cell_rise table of a cell."""
    text = lib.read_text()
    start = text.find(f"cell ({cell})")
    if start < 0:
        start = text.find(f'cell ("{cell}")')
    if start < 0:
        raise ValueError(f"{lib}: no cell {cell}")
    i = text.find("cell_rise", start)
    j = text.find("values", i)
    m = re.compile(r"([0-9]+\.[0-9]+(?:[eE][-+]?[0-9]+)?)").search(text, j)
    if i < 0 or j < 0 or not m:
        raise ValueError(f"{lib}: no cell_rise values in {cell}")
    v = float(m.group(1))
    new = text[: m.start()] + f"{v / 2:.6f}" + text[m.end():]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(new)
    return out


def pin_grows(lef: Path, grown: Path, macro: str, pin: str) -> bool:
    """True when the grown copy of a pin holds more RECTs than the pin itself."""
    def rects(path):
        lines = Path(path).read_text().splitlines()
        return [lines[i] for i in _pin_lines(lines, macro, pin) if lines[i].split()[:1] == ["RECT"]]
    return rects(grown) != rects(lef)


def swap_changes_logic(logic, a: str, b: str) -> bool:
    """Whether exchanging inputs a and b changes the cell's next-state function
    (for a dual-rail cell, skald.dual.Dual: the state table of any output rail)."""
    from itertools import product
    i, j = logic.inputs.index(a), logic.inputs.index(b)
    if hasattr(logic, "outputs"):
        for vec in product((0, 1), repeat=len(logic.inputs)):
            w = list(vec)
            w[i], w[j] = w[j], w[i]
            if any(logic.next_rail(r, vec) != logic.next_rail(r, tuple(w)) for r in logic.outputs):
                return True
        return False
    for vec in product((0, 1), repeat=len(logic.inputs)):
        w = list(vec)
        w[i], w[j] = w[j], w[i]
        for q in (0, 1):
            if logic.next_q(tuple(vec), q) != logic.next_q(tuple(w), q):
                return True
    return False


def swap_ports(netlist: Path, subckt: str, a: str, b: str, out: Path) -> Path:
    """Copy of a SPICE netlist whose subcircuit has two inputs exchanged inside:
    every element line's node a becomes b and b becomes a, the .subckt line kept,
    so what drives port a now reaches the devices port b reached."""
    lines = Path(netlist).read_text().splitlines()
    inside, n, swap = False, 0, {a.lower(): b, b.lower(): a}
    for k, line in enumerate(lines):
        w = line.split()
        if not w:
            continue
        if w[0].lower() == ".subckt" and len(w) > 1 and w[1].lower() == subckt.lower():
            inside = True
            continue
        if inside and w[0].lower().startswith(".ends"):
            inside = False
            continue
        if inside and not w[0].startswith(("*", ".", "+")):
            new = [w[0]] + [swap.get(t.lower(), t) if "=" not in t else t for t in w[1:]]
            n += sum(1 for t in w[1:] if t.lower() in swap)
            lines[k] = " ".join(new)
    if not n:
        raise ValueError(f"{netlist}: no element of {subckt} touches {a} or {b}")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out


def fresh(d: Path) -> Path:
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    return d


# ------------------------------------------------- a template's programming vias
# (skald.family.expected: site label -> Via1 box, and the programmed labels, from the
# generator's Builder.site_vias and program_vias)
def _side(label: str) -> str:
    return label.rsplit("(", 1)[-1].rstrip(")")


def program_via_moved(gds: Path, top: str, stick: Path, out: Path) -> tuple[Path, str]:
    """Move the first programmed via (sorted label order) to the neighbouring via
    site: the nearest site of the same side that is not programmed."""
    sites, programmed = expected(stick)
    if not programmed:
        raise ValueError(f"{stick}: no programming via drawn")
    label = sorted(programmed)[0]
    box = sites[label]
    free = [lab for lab in sorted(sites) if lab not in programmed and _side(lab) == _side(label)]
    if not free:
        raise ValueError(f"{stick}: no free programming via site on the {_side(label)} side")

    def dist2(lab):
        c, d = box.center(), sites[lab].center()
        return (c.x - d.x) ** 2 + (c.y - d.y) ** 2
    to = min(free, key=lambda lab: (dist2(lab), lab))
    ly, cell = _load(gds, top)
    li = ly.layer(*T.L["Via1"])
    cell.shapes(li).erase(_one_box(cell, li, box, f"programming via ({label})"))
    cell.shapes(li).insert(sites[to])
    _save(ly, cell, out)
    return out, f"{label} -> {to}"


def program_via_missing(gds: Path, top: str, stick: Path, out: Path) -> tuple[Path, str]:
    """Erase the first programmed via (sorted label order): its gate input floats."""
    sites, programmed = expected(stick)
    if not programmed:
        raise ValueError(f"{stick}: no programming via drawn")
    label = sorted(programmed)[0]
    ly, cell = _load(gds, top)
    li = ly.layer(*T.L["Via1"])
    cell.shapes(li).erase(_one_box(cell, li, sites[label], f"programming via ({label})"))
    _save(ly, cell, out)
    return out, label


def two_programs(gds: Path, top: str, stick: Path, other_stick: Path, out: Path) -> tuple[Path, str]:
    """The template with two programs at once: the cell's vias plus every via of
    another member's program (those it does not draw already)."""
    sites, programmed = expected(stick)
    o_sites, o_programmed = expected(other_stick)
    added = sorted(o_programmed - programmed)
    if not added:
        raise ValueError(f"{other_stick}: its program adds no via to {top}'s")
    ly, cell = _load(gds, top)
    li = ly.layer(*T.L["Via1"])
    for label in added:
        cell.shapes(li).insert(o_sites[label])
    _save(ly, cell, out)
    return out, f"{Path(other_stick).stem}'s program added: {', '.join(added)}"


def kit_cell_copied(lib_gds: Path, kit_gds: Path, kit_cell: str, new_name: str, out: Path,
                    offset_nm: tuple[int, int] = (1235, -415)) -> Path:
    """A copy of the library GDS with one kit cell's shapes added, flattened, as a cell
    of its own named ``new_name`` and moved by ``offset_nm`` (so that only the XOR's
    aligned comparison can match it): the copy the XOR against the kit must flag."""
    ly = db.Layout()
    ly.read(str(lib_gds))
    if ly.has_cell(new_name):
        raise ValueError(f"{lib_gds}: already holds a cell {new_name}")
    kly = db.Layout()
    kly.read(str(kit_gds))
    if not kly.has_cell(kit_cell):
        raise ValueError(f"{kit_gds}: no cell {kit_cell}")
    src = kly.cell(kit_cell)
    dst = ly.create_cell(new_name)
    t = db.Trans(*offset_nm) if ly.dbu == kly.dbu else None
    if t is None:
        raise ValueError(f"the library's dbu {ly.dbu} is not the kit's {kly.dbu}")
    for li in kly.layer_indexes():
        info = kly.get_info(li)
        reg = db.Region(src.begin_shapes_rec(li))
        if reg.is_empty():
            continue
        dst.shapes(ly.layer(info)).insert(reg.transformed(t))
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return out
