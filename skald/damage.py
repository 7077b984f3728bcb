"""Damaged copies of good views, each of which a named check must catch.

Every damage works on a copy in a folder of its own and never touches the
source; each copy says it is a deliberate test bug in its first line (a GDS copy in
its library name, the first record GDS has for text).  CI's step damage (skald.ci)
makes every damage defined here (DAMAGES) on every cell it fits, and prints one line
per copy: which check ran and whether it caught the fault.  A damage that is not
caught fails CI, and so does one that cannot be made on a cell it fits; a damage that
does not fit a cell says why, from its definition (DAMAGES: the reason for a cell of
that kind).

What counts as a catch: the check ran and gave its verdict against the copy.  For the
kit LVS that is the deck's log saying the netlists don't match (lvs_mismatch): no
log, no verdict or a crash is a failure of the step, not a catch.
"""
from __future__ import annotations

import re
import shutil
from dataclasses import dataclass, field
from decimal import Decimal, localcontext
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
    caught: bool                # the check flagged the copy
    detail: str
    control: bool = False       # a copy the check must pass (undamaged, or just inside a limit)

    @property
    def ok(self) -> bool:
        return self.caught != self.control

    def line(self) -> str:
        tag = ("passes" if self.ok else "FAILS") if self.control else ("caught" if self.caught else "MISSED")
        return f"{tag:<7} {self.name:<34} by {self.check}: {self.detail}"


def deliberate(what: str) -> str:
    """The words a damaged copy starts with: a deliberate test bug, and which."""
    return f"Deliberate test bug: {what} (a damaged copy made by skald.damage; a check must catch it)"


def lvs_mismatch(r) -> bool:
    """Whether a kit LVS result (skald.lvs.LvsResult) is a catch: LVS ran and the verdict
    line of its log says the netlists don't match (skald.lvs.verdict).  A run that wrote
    no log, a log without a verdict, or a crash is no catch (the damage is MISSED)."""
    from .lvs import MISMATCH, verdict
    said = verdict(MISMATCH[0])[1]          # the detail the mismatch line gives
    return (not r.ok) and str(r.detail).startswith(said)


def _load(gds: Path, top: str):
    ly = db.Layout()
    ly.read(str(gds))
    return ly, ly.cell(top)


def _save(ly: db.Layout, cell: db.Cell, out: Path, what: str):
    out.parent.mkdir(parents=True, exist_ok=True)
    opt = db.SaveLayoutOptions()
    opt.select_cell(cell.cell_index())
    opt.gds2_libname = deliberate(what)     # the copy says what it is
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
    """A Metal1 bar (0.20 x 0.60 um) put 0.10 um (rule 0.18) beside a Metal1 piece,
    clear of every other Metal1 shape by the rule and inside the cell's frame: one
    spacing fault (M1.b) against that piece, joining nothing.  The places tried, in
    order: right of a piece that crosses mid-row (an output strap; the rightmost first),
    centred on mid-row; then left of one; then either side of any piece but the rails,
    the bar slid along the piece in steps of a quarter track."""
    ly, cell = _load(gds, top)
    li = ly.layer(*T.L["Metal1"])
    m1 = db.Region(cell.begin_shapes_rec(li)).merged()
    frame = db.Region(cell.shapes(ly.layer(*T.L["prBoundary"]))).bbox()
    if frame.empty():
        frame = cell.bbox()
    mid = T.ROW_H // 2
    pieces = sorted(m1.each(), key=lambda p: (-p.bbox().right, p.bbox().bottom))
    straps = [p for p in pieces if p.bbox().bottom < mid < p.bbox().top]
    rails = [p for p in pieces if p.bbox().width() >= frame.width()]

    def places():
        for p in straps:
            yield p, "right", mid
        for p in straps:
            yield p, "left", mid
        for p in pieces:
            if p in rails:
                continue
            b = p.bbox()
            ys = range(b.bottom + 300, b.top - 300 + 1, T.TRACK // 4) if b.height() >= 600 else [b.center().y]
            for side in ("right", "left"):
                for y in ys:
                    yield p, side, y

    for piece, side, y in places():
        b = piece.bbox()
        x0 = b.right + 100 if side == "right" else b.left - 100 - 200
        bar = db.Box(x0, y - 300, x0 + 200, y + 300)
        if not frame.contains(bar.p1) or not frame.contains(bar.p2):
            continue
        # the bar's own side must face the piece: the piece's edge spans the bar's height there
        near = m1.interacting(db.Region(bar.enlarged(T.M1_SPACE - 5, T.M1_SPACE - 5)))
        touch = db.Region(bar.enlarged(110, 0)) & db.Region(piece)
        if near.count() == 1 and next(iter(near.each())) == piece and not touch.is_empty():
            break
    else:
        raise ValueError("no Metal1 piece with room beside it to cut against")
    cell.shapes(li).insert(bar)
    _save(ly, cell, out, f"a Metal1 bar 100 nm from a Metal1 piece of {top} (rule {T.M1_SPACE} nm)")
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
    _save(ly, cell, out, f"the only poly contact of gate {net} of {top} removed")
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
                _save(ly, cell, out, f"inner net {net} of {top} cut")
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
    _save(ly, cell, out, f"crossing jumper ({label}) of {top} erased")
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
    _save(ly, cell, out, f"pin labels {a} and {b_} of {top} swapped")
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
    _save(ly, cell, out, f"the {side} {net} cage post of {top} erased")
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
    _save(ly, cell, out, f"the {net} cage bar of {top} shortened by {by_nm} nm at its {end} end")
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


def _write_lines(out: Path, lines: list[str], first: str) -> Path:
    """A text copy whose first line is ``first`` (its mark: deliberate(...) as a comment)."""
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join([first] + lines) + "\n")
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
    return _write_lines(out, new, "# " + deliberate(f"LEF pin {macro}/{pin} given its net's Metal2 beyond its pin shape"))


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
    return _write_lines(out, lines, "# " + deliberate(f"LEF pin {macro}/{pin} moved by {dx_um:g} um"))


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
    out.write_text(f"/* {deliberate(f'the first cell_rise value of {cell} halved')} */\n" + new)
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
    return _write_lines(out, lines, "* " + deliberate(f"inputs {a} and {b} of {subckt} exchanged inside"))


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
    _save(ly, cell, out, f"programming via {label} of {top} moved to {to}")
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
    _save(ly, cell, out, f"programming via {label} of {top} erased")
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
    _save(ly, cell, out, f"{top} with {Path(other_stick).stem}'s program added")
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
    opt = db.SaveLayoutOptions()
    opt.gds2_libname = deliberate(f"kit cell {kit_cell} copied in as {new_name}")
    ly.write(str(out), opt)
    return out


# ------------------------------------------- LVS alone: the reference CDL of a cell
# The LVS setup's tolerance on a MOS device's W and L.  The kit's KLayout LVS deck sets
# none for MOS devices: its device classes give tolerances to inductors (5 % on w, s and
# d) and diodes (1 % on A and P) only, and it has no `tolerance` statement.  KLayout's
# default then applies: device parameters must be equal (KLayout documentation, "LVS
# Compare", section "Tolerances"), which KLayout's netlist compare carries out with a
# relative tolerance of 1e-6 of the mean of the two values and no absolute one, plus a
# guard of 1e-10 of the compared bounds (KLayout's netlist compare of device parameters,
# its default relative tolerance; the measurement below bears the 1e-6 out).
# Measured with the kit's LVS under KLayout 0.30.12 (this module's functions and step
# damage, run alone on the views built from commit 19908ca, 2026-12-18, in the work of
# issue 19): skald_inv_1's PMOS, drawn W 1.12 um, matches
# w=1.12000112u and not w=1.12000113u (nor 1.11999887u); its L 0.13 um matches
# 0.129999871u and 0.13000013u, not 0.129999869u nor 0.130000131u.  The step prints
# every cell's pair in every run.
LVS_REL_TOL = Decimal("1e-6")
LVS_GUARD = Decimal("1e-10")
# KLayout combines parallel MOS devices whose gate lengths differ by less than this
# (um; its MOS device class) and compares their summed W
LVS_COMBINE_L_UM = Decimal("1e-6")


def size_steps(value_um, side: str) -> dict:
    """The sizes just past and just inside LVS_REL_TOL of ``value_um`` on one side
    ("above" or "below"), in the CDL's number format: decimal micrometres.

    A CDL size is a decimal of any length, but KLayout's compare cannot tell values
    apart closer than its guard (LVS_GUARD of the value): the step is the smallest power
    of ten of a micrometre at least ten times that guard.  KLayout judges a size b
    against a drawn size a equal while |b - a| <= (a + b) / 2 x LVS_REL_TOL (plus its
    guard): just past is the first step whose difference is beyond that by more than
    ten guards, just inside the last step whose difference is within it without the
    guard.  Returns value, step, tolerance (um, at the value), and for "past" and
    "inside" the size and its difference (Decimals)."""
    if side not in ("above", "below"):
        raise ValueError(f"side must be above or below, got {side!r}")
    with localcontext() as ctx:
        ctx.prec = 50
        v = Decimal(str(value_um))
        if v <= 0:
            raise ValueError(f"a size must be positive, got {value_um}")
        R, G = LVS_REL_TOL, LVS_GUARD
        fine = 10 * G * v
        step = Decimal(1).scaleb(fine.adjusted())
        if step < fine:
            step = step.scaleb(1)
        # |d| = k step; the mean of the two sizes is v + d / 2
        f = (1 - R / 2) if side == "above" else (1 + R / 2)
        k_in = int((v * R / (step * f)).to_integral_value(rounding="ROUND_FLOOR"))
        k_past = int(((v * R + fine) / (step * f)).to_integral_value(rounding="ROUND_FLOOR")) + 1
        sign = 1 if side == "above" else -1
        out = {"value": v, "step": step, "tolerance": v * R}
        for what, k in (("past", k_past), ("inside", k_in)):
            d = sign * k * step
            out[what] = v + d
            out[what + "_diff"] = d
        return out


def _fmt_um(x: Decimal) -> str:
    s = format(x.normalize(), "f")
    return s.rstrip("0").rstrip(".") if "." in s else s


@dataclass
class CdlDevice:
    line: int                   # index in the file's lines
    name: str
    d: str
    g: str
    s: str
    b: str
    model: str
    params: dict = field(default_factory=dict)     # key (lower case) -> (token index, text)

    def size(self, key: str) -> Decimal:
        """W or L (key 'w' or 'l') in um: the CDL's sizes are decimal um ('0.74u')."""
        if key not in self.params:
            raise ValueError(f"device {self.name}: no {key}=")
        t = self.params[key][1]
        if not t.lower().endswith("u"):
            raise ValueError(f"device {self.name}: {key}={t} is not in um (a 'u' suffix)")
        return Decimal(t[:-1])

    @property
    def mult(self) -> int:
        return int(self.params["m"][1]) if "m" in self.params else 1


def cdl_devices(text: str, subckt: str) -> list[CdlDevice]:
    """The M-device lines of ``subckt`` in a CDL text (no continuation lines)."""
    lines = text.splitlines()
    out, inside = [], False
    for k, line in enumerate(lines):
        w = line.split()
        if not w:
            continue
        if w[0].lower() == ".subckt" and len(w) > 1 and w[1].lower() == subckt.lower():
            inside = True
            continue
        if inside and w[0].lower().startswith(".ends"):
            return out
        if inside and w[0].startswith("+"):
            raise ValueError(f"{subckt}: a continuation line ({line.strip()!r}) the damage cannot read")
        if inside and w[0][:1].upper() == "M":
            if len(w) < 6:
                raise ValueError(f"{subckt}: device line {line.strip()!r} has too few fields")
            dev = CdlDevice(k, w[0], w[1], w[2], w[3], w[4], w[5])
            for j, t in enumerate(w[6:], start=6):
                if "=" in t:
                    key, val = t.split("=", 1)
                    dev.params[key.lower()] = (j, val)
            out.append(dev)
    if not inside:
        raise ValueError(f"no .SUBCKT {subckt}")
    raise ValueError(f".SUBCKT {subckt} has no .ENDS")


def parallel_group(devs: list[CdlDevice], dev: CdlDevice) -> list[CdlDevice]:
    """The devices LVS combines with ``dev`` into one (KLayout's MOS devices: the same
    model, gate and bulk, the same two diffusion nets, gate lengths within
    LVS_COMBINE_L_UM); ``dev`` first."""
    def same(o):
        return (o.model == dev.model and o.g == dev.g and o.b == dev.b and {o.d, o.s} == {dev.d, dev.s}
                and abs(o.size("l") - dev.size("l")) < LVS_COMBINE_L_UM)
    return [dev] + [o for o in devs if o is not dev and same(o)]


def lvs_device(devs: list[CdlDevice]) -> list[CdlDevice]:
    """The device the size damages change, as LVS sees one: the first device of the
    subcircuit that LVS combines with no other, else the first device with the ones it
    is combined with (parallel fingers)."""
    if not devs:
        raise ValueError("no device")
    for d in devs:
        g = parallel_group(devs, d)
        if len(g) == 1:
            return g
    return parallel_group(devs, devs[0])


def _set_param(lines: list[str], dev: CdlDevice, key: str, um: Decimal):
    w = lines[dev.line].split()
    j = dev.params[key][0]
    w[j] = f"{w[j].split('=', 1)[0]}={_fmt_um(um)}u"
    lines[dev.line] = " ".join(w)


def cdl_sizes_changed(cdl: Path, subckt: str, changes: tuple, out: Path) -> tuple[Path, str]:
    """A copy of a CDL with one device's W and/or L moved to the edge of the LVS
    tolerance (size_steps): ``changes`` holds (key 'w' or 'l', 'past' or 'inside',
    'above' or 'below').  The device is lvs_device(): W is the sum over its parallel
    fingers (the first finger takes the whole difference), L every finger's.  Returns
    the copy and what was changed."""
    text = Path(cdl).read_text()
    lines = text.splitlines()
    devs = cdl_devices(text, subckt)
    group = lvs_device(devs)
    first = group[0]
    said = []
    for key, where, side in changes:
        if key == "w":
            if first.mult != 1:
                raise ValueError(f"{subckt}: device {first.name} has m={first.mult}: its W step is not one size")
            total = sum(d.size("w") * d.mult for d in group)
            st = size_steps(total, side)
            _set_param(lines, first, "w", first.size("w") + st[where + "_diff"])
            what, to = "W" + (f" (summed over {'+'.join(d.name for d in group)})" if len(group) > 1 else ""), st[where]
        elif key == "l":
            st = size_steps(first.size("l"), side)
            for d in group:
                if d.size("l") != first.size("l"):
                    raise ValueError(f"{subckt}: fingers {first.name} and {d.name} differ in L")
                _set_param(lines, d, "l", st[where])
            what, to = "L" + (f" (of {'+'.join(d.name for d in group)})" if len(group) > 1 else ""), st[where]
        else:
            raise ValueError(f"size key must be w or l, got {key!r}")
        said.append(f"{first.name} {what} {_fmt_um(st['value'])} -> {_fmt_um(to)} um ({_fmt_um(st[where + '_diff'])}"
                    f" um, tolerance {_fmt_um(st['tolerance'])} um: just {where})")
    head = "* " + deliberate(f"{subckt}: " + "; ".join(said))
    return _write_lines(out, lines, head), "; ".join(said)


def subckt_ports_swapped(cdl: Path, subckt: str, a: str, b: str, out: Path) -> Path:
    """A copy of a CDL with ports ``a`` and ``b`` exchanged in the .SUBCKT line of
    ``subckt`` only (its body kept): a netlist that instantiates the subcircuit by
    position now connects each one's net to the other's devices."""
    lines = Path(cdl).read_text().splitlines()
    hits = [k for k, l in enumerate(lines) if l.split()[:1] and l.split()[0].lower() == ".subckt"
            and len(l.split()) > 1 and l.split()[1].lower() == subckt.lower()]
    if len(hits) != 1:
        raise ValueError(f"{cdl}: {len(hits)} .SUBCKT lines of {subckt}, not one")
    k = hits[0]
    if k + 1 < len(lines) and lines[k + 1].lstrip().startswith("+"):
        raise ValueError(f"{cdl}: the .SUBCKT line of {subckt} continues: the damage cannot read it")
    w = lines[k].split()
    ports = [p.lower() for p in w[2:]]
    if a.lower() == b.lower() or ports.count(a.lower()) != 1 or ports.count(b.lower()) != 1:
        raise ValueError(f"{cdl}: {subckt} ports {w[2:]} do not hold {a} and {b} once each")
    i, j = 2 + ports.index(a.lower()), 2 + ports.index(b.lower())
    w[i], w[j] = w[j], w[i]
    lines[k] = " ".join(w)
    return _write_lines(out, lines, "* " + deliberate(f"ports {a} and {b} swapped in the .SUBCKT line of {subckt}"))


def subckt_ports(cdl: Path, subckt: str) -> list[str]:
    for line in Path(cdl).read_text().splitlines():
        w = line.split()
        if len(w) >= 2 and w[0].lower() == ".subckt" and w[1].lower() == subckt.lower():
            return w[2:]
    raise ValueError(f"{cdl}: no .SUBCKT {subckt}")


# ------------------------------------------------------------ the damages' definitions
# The damages the spec lists (MISSION: "CI also damages copies ...", "Faults that CI
# must catch"; the LVS-only pair of the inventory's check.damage.lvs-only), by the
# spec's words.  Every damage below is of one of these kinds, or of the project's own
# (kind None).
SPEC_KINDS = {
    "spacing": "a spacing cut below the rule",
    "contact": "the only contact of a node removed",
    "swap-or-inner": "two inputs of an asymmetric cell swapped or an inner node cut",
    "lef-pin": "a LEF pin moved off its shape",
    "liberty": "a Liberty delay halved",
    "lvs-size": "one device's W or L just past the LVS setup's tolerance (LVS alone)",
    "lvs-ports": "two ports swapped in a cell's .SUBCKT line (LVS alone)",
    "program-via": "one programming via of the template moved",
    "jumper": "a crossing jumper deleted",
}
# what a cell is (skald.cells.Cell.kind)
CELL_KINDS = ("combinational", "c-element", "dual-rail", "pipeline-stage", "tie", "tap", "fill")

_NO_DEVICES = "a cell without devices"
_NO_GATE = _NO_DEVICES + " has no gate, no inner node and no input"
_NO_TIMING = "its Liberty entry has no timing arc, so no delay to halve"
_WHOLE = "drawn whole, not as a half-gate (its stick has no crossing): it has no crossing jumper"
_NOT_MEMBER = "it is no member of a via-programmed template (its stick names none)"
_NO_PAIR = "it has no dual-rail input pair: the pin relation holds between the two rails of a pair"
_SYMMETRIC = ("a cell of this kind either has fewer than two inputs or is symmetric in every pair of them "
              "(the spec swaps the inputs of an asymmetric cell); checked on each such cell")


@dataclass(frozen=True)
class Damage:
    key: str                # its name in the tables of CI step damage
    name: str               # what it does
    kind: str | None        # the SPEC_KINDS item it is of (None: a damage of the project's own)
    checks: tuple           # the checks that must each catch it
    needs: str              # what a cell must have for it to fit
    reasons: dict           # cell kind -> why it does not fit a cell of that kind


DAMAGES: tuple[Damage, ...] = (
    Damage("spacing", "Metal1 spacing cut below rule", "spacing", ("kit DRC",),
           "devices: a Metal1 piece across the row's middle (an output strap) to cut beside",
           {"tap": _NO_DEVICES + " has no output strap to cut beside (the cut stands beside an "
                   "output's Metal1 across the row's middle)",
            "fill": _NO_DEVICES + " has no output strap to cut beside (the cut stands beside an "
                    "output's Metal1 across the row's middle)"}),
    Damage("contact", "only contact of a gate removed", "contact", ("kit LVS",),
           "a gate with one poly contact, named by the definition ([damage] contact)",
           {"dual-rail": "the dual-rail definitions name no contact site: the faults made on every "
                         "dual-rail cell are the spec's named ones for them (A0 and A1 swapped, a "
                         "crossing jumper deleted, a programming via moved), beside every other damage that fits them",
            "tap": _NO_GATE, "fill": _NO_GATE}),
    Damage("inner", "inner node cut", "swap-or-inner", ("kit LVS",),
           "an inner net with a Metal1 run between two columns, named by the definition ([damage] inner)",
           {"combinational": "a cell of one stage (an inverter) has no net but its ports; a "
                             "combinational cell with an inner net names it",
            "dual-rail": "the dual-rail definitions name the input swap of the spec's pair instead "
                         "(A0 and A1 swapped, in the layout and in the schematic)",
            "tie": "a tie's one inner net (the diode's gate and drain) is the site of its "
                   "only-contact damage ([damage] contact): a cut there is the same open",
            "tap": _NO_GATE, "fill": _NO_GATE}),
    Damage("swap-layout", "inputs swapped (layout)", "swap-or-inner", ("kit LVS",),
           "two inputs whose order matters, named by the definition ([damage] swap)",
           {"combinational": _SYMMETRIC, "tie": "a tie has no input, only its output pin", "tap": _NO_GATE, "fill": _NO_GATE}),
    Damage("swap-schematic", "inputs swapped (schematic)", "swap-or-inner", ("extracted simulation vs model",),
           "two inputs named by the definition ([damage] swap) that the cell's logic tells apart",
           {"combinational": _SYMMETRIC,
            "c-element": "a C-element symmetric in the inputs its definition swaps (the plain "
                         "C-element) behaves the same with them swapped: only the layout swap, "
                         "which LVS catches, can show it",
            "tie": "a tie has no input, only its output pin", "tap": _NO_GATE, "fill": _NO_GATE}),
    Damage("lef-moved", "LEF pin moved off its shape", "lef-pin", ("LEF pin check",),
           "a signal pin",
           {"tap": "it has no signal pin (its only pins are the rails)",
            "fill": "it has no signal pin (its only pins are the rails)"}),
    Damage("lef-grown", "LEF pin grown over its net's Metal2", None, ("LEF check",),
           "a signal pin whose net has Metal2 beyond the pin shape",
           {"tie": "a tie's one pin is all the Metal2 of its net: there is none beyond its shape to grow over",
            "tap": "it has no signal pin (its only pins are the rails)",
            "fill": "it has no signal pin (its only pins are the rails)"}),
    Damage("cage-post", "cage post removed (lower left)", None, ("cage check",), "a cage (every cell)", {}),
    Damage("cage-bar", "cage bar shortened by 0.3 um", None, ("cage check",), "a cage (every cell)", {}),
    Damage("jumper", "crossing jumper deleted", "jumper", ("kit LVS", "mirror check"),
           "a half-gate: crossing jumpers in its stick",
           {"combinational": _WHOLE, "c-element": _WHOLE, "tie": _WHOLE, "tap": _NO_GATE, "fill": _NO_GATE}),
    Damage("program-moved", "programming via moved to the neighbouring site", "program-via",
           ("kit LVS", "family check"), "membership of a via-programmed template",
           {"combinational": _NOT_MEMBER, "c-element": _NOT_MEMBER, "tie": _NOT_MEMBER,
            "tap": _NOT_MEMBER, "fill": _NOT_MEMBER}),
    Damage("program-missing", "programming via missing", None, ("kit LVS", "family check"),
           "membership of a via-programmed template",
           {"combinational": _NOT_MEMBER, "c-element": _NOT_MEMBER, "tie": _NOT_MEMBER,
            "tap": _NOT_MEMBER, "fill": _NOT_MEMBER}),
    Damage("program-two", "two programs at once", None, ("kit LVS", "family check"),
           "membership of a via-programmed template",
           {"combinational": _NOT_MEMBER, "c-element": _NOT_MEMBER, "tie": _NOT_MEMBER,
            "tap": _NOT_MEMBER, "fill": _NOT_MEMBER}),
    Damage("pin-step", "pin moved by one grid step (5 nm)", None, ("pin relation",),
           "a dual-rail input pair (a [dual] or [stage] table)",
           {"combinational": _NO_PAIR, "c-element": _NO_PAIR, "tie": _NO_PAIR, "tap": _NO_PAIR,
            "fill": _NO_PAIR}),
    Damage("liberty", "Liberty delay halved", "liberty", ("Liberty check",), "timing arcs (class logic)",
           {"tie": _NO_TIMING, "tap": _NO_TIMING, "fill": _NO_TIMING}),
    Damage("lvs-w", "W just past the LVS tolerance", "lvs-size", ("kit LVS",), "devices",
           {"tap": _NO_DEVICES + " has no W to change", "fill": _NO_DEVICES + " has no W to change"}),
    Damage("lvs-l", "L just past the LVS tolerance", "lvs-size", ("kit LVS",), "devices",
           {"tap": _NO_DEVICES + " has no L to change", "fill": _NO_DEVICES + " has no L to change"}),
    Damage("lvs-ports", "two ports swapped in the .SUBCKT line, in its abutment array", "lvs-ports",
           ("kit LVS",), "devices (ports that reach them)",
           {"tap": _NO_DEVICES + " has ports VDD and VSS only, joined to the rails by abutment: its "
                   "subcircuit connects them to nothing a swap could change",
            "fill": _NO_DEVICES + " has ports VDD and VSS only, joined to the rails by abutment: its "
                    "subcircuit connects them to nothing a swap could change"}),
)
BY_KEY = {d.key: d for d in DAMAGES}


@dataclass
class Library:
    """What the fits need beyond a cell's definition: the committed LEF, the library
    GDS and each template member's family (skald.family.families)."""
    lef: Path
    gds: Path
    member_of: dict
    _grown: dict = field(default_factory=dict)

    def grown_pin(self, cd) -> str | None:
        """The first signal pin of the cell whose net has Metal2 beyond its pin shape."""
        if cd.name not in self._grown:
            import tempfile
            got = None
            with tempfile.TemporaryDirectory() as tmp:
                for pin in cd.pins:
                    try:
                        g = lef_pin_grown(self.lef, self.gds, cd.name, pin, Path(tmp) / "skald.lef")
                    except ValueError:
                        continue
                    if pin_grows(self.lef, g, cd.name, pin):
                        got = pin
                        break
            self._grown[cd.name] = got
        return self._grown[cd.name]


def _swap_logic(cd):
    from .dual import cell_logic
    return cell_logic(cd)


def fits(d: Damage, cd, lib: Library) -> bool:
    """Whether damage ``d`` fits the cell (definition ``cd``): what its ``needs`` says."""
    k = d.key
    if k in ("spacing", "lvs-w", "lvs-l", "lvs-ports"):
        return cd.has_devices
    if k == "contact":
        return "contact" in cd.damage
    if k == "inner":
        return "inner" in cd.damage
    if k == "swap-layout":
        return "swap" in cd.damage
    if k == "swap-schematic":
        return "swap" in cd.damage and swap_changes_logic(_swap_logic(cd), *cd.damage["swap"])
    if k == "lef-moved":
        return bool(cd.pins)
    if k == "lef-grown":
        return bool(cd.pins) and lib.grown_pin(cd) is not None
    if k in ("cage-post", "cage-bar"):
        return True
    if k == "jumper":
        from .stick import parse
        return bool(parse(cd.stick).cross)
    if k in ("program-moved", "program-missing", "program-two"):
        return cd.name in lib.member_of
    if k == "pin-step":
        return getattr(cd, "dual", None) is not None or getattr(cd, "stage", None) is not None
    if k == "liberty":
        return cd.cls == "logic"
    raise ValueError(f"damage {k}: no fit defined")


def _asymmetric_pair(cd) -> tuple[str, str] | None:
    """A pair of inputs the cell's logic tells apart (None: fewer than two inputs, or
    symmetric in every pair)."""
    if cd.cls != "logic":
        return None
    lg = _swap_logic(cd)
    ins = list(lg.inputs)
    for i, a in enumerate(ins):
        for b in ins[i + 1:]:
            if swap_changes_logic(lg, a, b):
                return a, b
    return None


def fitting(cd, lib: Library) -> tuple[list[str], list[str], list[str]]:
    """(keys of the damages that fit the cell, a line for each that does not with its
    definition's reason, problems: a damage that does not fit and whose definition
    gives no reason for a cell of this kind, or a reason the cell belies)."""
    keys, lines, probs = [], [], []
    for d in DAMAGES:
        if fits(d, cd, lib):
            keys.append(d.key)
            continue
        why = d.reasons.get(cd.kind)
        if why is None:
            probs.append(f"{cd.name} ({cd.kind}): damage '{d.name}' does not fit (it needs {d.needs}) and "
                         f"its definition gives no reason for a cell of kind {cd.kind}")
            continue
        if why == _SYMMETRIC and "swap" not in cd.damage:
            pair = _asymmetric_pair(cd)
            if pair is not None:
                probs.append(f"{cd.name} ({cd.kind}): its logic tells inputs {pair[0]} and {pair[1]} apart, "
                             f"but its definition names no swap ([damage] swap)")
                continue
        lines.append(f"does not apply: {d.name} to {cd.name} ({cd.kind}): {why}")
    return keys, lines, probs


def library_problems(defs: list, lib: Library) -> tuple[list[str], list[str]]:
    """Over every cell of the library: (lines, problems).  A problem: a damage that fits
    no cell at all; a cell with devices that no damage of a kind the spec lists fits;
    a cell kind the definitions do not know; a damage that does not fit a cell and
    gives no reason for its kind."""
    lines, probs = [], []
    fitted: dict[str, list[str]] = {d.key: [] for d in DAMAGES}
    for cd in defs:
        if cd.kind not in CELL_KINDS:
            probs.append(f"{cd.name}: cell kind {cd.kind!r} is none the damages know ({', '.join(CELL_KINDS)})")
            continue
        keys, _, p = fitting(cd, lib)
        probs += p
        for k in keys:
            fitted[k].append(cd.name)
        spec = sorted({BY_KEY[k].kind for k in keys if BY_KEY[k].kind})
        if cd.has_devices and not spec:
            probs.append(f"{cd.name}: a cell with devices that no damage of a kind the spec lists fits")
        lines.append(f"damages of the spec's kinds fitting {cd.name} ({cd.kind}): {len(spec)} of "
                     f"{len(SPEC_KINDS)} ({', '.join(spec) or 'none'})")
    for d in DAMAGES:
        if not fitted[d.key]:
            probs.append(f"damage '{d.name}' fits no cell of the library")
        lines.append(f"damage '{d.name}' fits {len(fitted[d.key])} of {len(defs)} cells")
    return lines, probs
