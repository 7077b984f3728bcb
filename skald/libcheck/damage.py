"""Damaged copies of a Liberty file, each of which the independent check must
catch: one table doubled, cell_rise and cell_fall swapped, timing_sense
flipped, a capacitance range's min and max swapped.

Each damage edits the text of a copy (the source is never touched), whose first
line says it is a deliberate test bug (MARK), and raises ValueError, naming the
file, when its target is not there.  A damaged copy the check cannot read
(libview.read raises) is not caught: its outcome fails.

run_damages() applies every damage to every target it has in the file (every
table of every timing group, every timing group, every range), plus one
damage per other kind of check (extra_targets: a capacitance, a leakage
value, cell_leakage_power, the area, a statetable row, an unknown group),
runs check_liberty() on each copy against simulations made once (OpenSTA
only, no ngspice), and first checks that the undamaged copy passes (else no
damage result would mean anything; when the caller gives the problems its own run
found in the same Liberty, the same bytes, those are the copy's outcome and the
whole-library OpenSTA run is not repeated).  The simulations are the ones the
check made at its fixed table points (spec.toml [libcheck] table_points): every
damage changes a whole table, a group or a pin or cell attribute, never one table
point, so each is judged at every point of the set.

A pipeline stage (its definition's [stage]) has entries no other cell has, and
each gets damages of its own (stage_targets): a statetable next state that a
reachable state meets inverted, an X put where the protocol goes, the
state_function of the left enable naming the other node, the internal_node of
the two right rails swapped, a timing group removed, a timing group for an arc
the protocol never makes, the leakage of the reset state; and the extra
damages (a capacitance, the first leakage value, cell_leakage_power, the area,
an unknown group) on the stage itself.
"""
from __future__ import annotations

import hashlib
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import libview
from .check import check_liberty
from .libview import TABLES


@dataclass
class Outcome:
    name: str
    caught: bool
    detail: str
    control: bool = False       # the undamaged copy: must NOT be caught

    @property
    def ok(self) -> bool:
        return self.caught != self.control

    def line(self) -> str:
        if self.control:
            tag = "passes" if self.ok else "FAILS"
        else:
            tag = "caught" if self.caught else "MISSED"
        return f"{tag:<7} {self.name:<48} {self.detail}"


def _close(text: str, open_i: int) -> int:
    """Index of the brace closing the one at open_i (strings skipped)."""
    depth, i, n = 0, open_i, len(text)
    while i < n:
        ch = text[i]
        if ch == '"':
            j = text.find('"', i + 1)
            while j > 0 and text[j - 1] == "\\":
                j = text.find('"', j + 1)
            i = j if j > 0 else n
        elif ch == "{":
            depth += 1
        elif ch == "}":
            depth -= 1
            if depth == 0:
                return i
        i += 1
    raise ValueError("unbalanced braces")


def _groups(text: str, name: str, start: int = 0, end: int | None = None) -> list[tuple[int, int, int, str]]:
    """(header start, '{' index, '}' index, argument text) of every group ``name``."""
    end = len(text) if end is None else end
    out = []
    for m in re.finditer(rf"\b{re.escape(name)}\s*\(([^)]*)\)\s*\{{", text[start:end]):
        o = start + m.end() - 1
        out.append((start + m.start(), o, _close(text, o), m.group(1).strip().strip('"')))
    return out


def _cells_with_timing(text: str, path: Path) -> list[tuple[str, int, int]]:
    out = []
    for hs, o, c, arg in _groups(text, "cell"):
        if _groups(text, "timing", o, c):
            out.append((arg, o, c))
    if not out:
        raise ValueError(f"{path}: no cell with timing groups")
    return out


def _timing(text: str, path: Path, cell: str | None, index: int):
    cells = _cells_with_timing(text, path)
    hit = [c for c in cells if cell in (None, c[0])]
    if not hit:
        raise ValueError(f"{path}: no cell {cell} with timing")
    name, o, c = hit[0]
    tg = _groups(text, "timing", o, c)
    if index >= len(tg):
        raise ValueError(f"{path}: cell {name} has {len(tg)} timing groups, no index {index}")
    return name, tg[index]


MARK = ("/* Deliberate test bug: a damaged copy made by skald.libcheck.damage; the independent "
        "Liberty check must catch it */\n")


def _write(out: Path, text: str) -> Path:
    """A damaged copy: its first line says it is a deliberate test bug (MARK)."""
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(MARK + text)
    return out


def table_doubled(lib: Path, out: Path, table: str = "cell_rise", cell: str | None = None,
                  timing: int = 0) -> Path:
    """Every value of one table (``table`` of timing group ``timing``) times 2."""
    text = Path(lib).read_text()
    name, (hs, o, c, _) = _timing(text, lib, cell, timing)
    tb = _groups(text, table, o, c)
    if not tb:
        raise ValueError(f"{lib}: cell {name} timing {timing} has no {table}")
    _, to, tc, _ = tb[0]
    m = re.search(r"\bvalues\s*\((.*?)\)\s*;", text[to:tc], re.S)
    if not m:
        raise ValueError(f"{lib}: cell {name} {table}: no values")
    a, b = to + m.start(1), to + m.end(1)
    new = re.sub(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?",
                 lambda x: f"{float(x.group(0)) * 2:.7g}", text[a:b])
    return _write(out, text[:a] + new + text[b:])


def rise_fall_swapped(lib: Path, out: Path, cell: str | None = None, timing: int = 0,
                      pair: tuple[str, str] = ("cell_rise", "cell_fall")) -> Path:
    """The two tables of ``pair`` in one timing group trade places."""
    text = Path(lib).read_text()
    name, (hs, o, c, _) = _timing(text, lib, cell, timing)
    body = text[o:c]
    for g in pair:
        if not re.search(rf"\b{g}\s*\(", body):
            raise ValueError(f"{lib}: cell {name} timing {timing} has no {g}")
    tmp = "\0swap\0"
    body = re.sub(rf"\b{pair[0]}(\s*\()", tmp + r"\1", body)
    body = re.sub(rf"\b{pair[1]}(\s*\()", pair[0] + r"\1", body)
    body = body.replace(tmp, pair[1])
    return _write(out, text[:o] + body + text[c:])


FLIP = {"positive_unate": "negative_unate", "negative_unate": "positive_unate",
        "non_unate": "positive_unate"}


def timing_sense_flipped(lib: Path, out: Path, cell: str | None = None, timing: int = 0) -> Path:
    """positive_unate <-> negative_unate (non_unate -> positive_unate) in one timing group."""
    text = Path(lib).read_text()
    name, (hs, o, c, _) = _timing(text, lib, cell, timing)
    m = re.search(r"\btiming_sense\s*:\s*(\w+)\s*;", text[o:c])
    if not m or m.group(1) not in FLIP:
        raise ValueError(f"{lib}: cell {name} timing {timing}: no timing_sense to flip")
    a, b = o + m.start(1), o + m.end(1)
    return _write(out, text[:a] + FLIP[m.group(1)] + text[b:])


def range_swapped(lib: Path, out: Path, pin: str | None = None, edge: str = "rise",
                  cell: str | None = None) -> Path:
    """The min and max of one ``<edge>_capacitance_range`` trade places."""
    text = Path(lib).read_text()
    for cname, o, c in _cells_with_timing(text, lib):
        if cell not in (None, cname):
            continue
        for ps, po, pc, parg in _groups(text, "pin", o, c):
            if pin not in (None, parg):
                continue
            m = re.search(rf"\b{edge}_capacitance_range\s*\(\s*([^,\s]+)\s*,\s*([^)\s]+)\s*\)",
                          text[po:pc])
            if m:
                a, b = po + m.start(1), po + m.end(2)
                return _write(out, text[:a] + f"{m.group(2)}, {m.group(1)}" + text[b:])
    raise ValueError(f"{lib}: no {edge}_capacitance_range (cell {cell}, pin {pin})")


def _scale_attr(text: str, a: int, b: int, attr: str, k: float, lib: Path, where: str) -> str:
    m = re.search(rf"\b{attr}\s*:\s*([-+0-9.eE]+)\s*;", text[a:b])
    if not m:
        raise ValueError(f"{lib}: {where} has no {attr}")
    v = float(m.group(1)) * k
    return text[:a + m.start(1)] + f"{v:.7g}" + text[a + m.end(1):]


def attr_scaled(lib: Path, out: Path, attr: str, k: float, pin: str | None = None,
                cell: str | None = None) -> Path:
    """One simple numeric attribute (of the cell, or of ``pin``) times ``k``:
    capacitance, area, cell_leakage_power, the first leakage_power value."""
    text = Path(lib).read_text()
    for cname, o, c in _cells_with_timing(text, lib):
        if cell not in (None, cname):
            continue
        if pin is None:
            if attr == "value":
                g = _groups(text, "leakage_power", o, c)
                if not g:
                    raise ValueError(f"{lib}: cell {cname} has no leakage_power")
                return _write(out, _scale_attr(text, g[0][1], g[0][2], attr, k, lib, cname))
            inner = [(x[1], x[2]) for n in ("pin", "pg_pin", "leakage_power", "statetable")
                     for x in _groups(text, n, o, c)]
            m = None
            for mm in re.finditer(rf"\b{attr}\s*:", text[o:c]):
                if not any(a < o + mm.start() < b for a, b in inner):
                    m = mm
                    break
            if m is None:
                raise ValueError(f"{lib}: cell {cname} has no {attr}")
            return _write(out, _scale_attr(text, o + m.start(), c, attr, k, lib, cname))
        for ps, po, pc, parg in _groups(text, "pin", o, c):
            if parg == pin:
                return _write(out, _scale_attr(text, po, pc, attr, k, lib, f"{cname}/{pin}"))
    raise ValueError(f"{lib}: no pin {pin} in a cell with timing")


def statetable_row_changed(lib: Path, out: Path, cell: str | None = None) -> Path:
    """The next state of the first statetable row that sets one (L/H) inverted."""
    text = Path(lib).read_text()
    for cname, o, c in _cells_with_timing(text, lib):
        if cell not in (None, cname):
            continue
        for hs, so, sc, _ in _groups(text, "statetable", o, c):
            m = re.search(r":\s*[-LH]\s*:\s*([LH])\b", text[so:sc])
            if m:
                a = so + m.start(1)
                return _write(out, text[:a] + ("H" if m.group(1) == "L" else "L") + text[a + 1:])
    raise ValueError(f"{lib}: no statetable row with a next state L or H")


def entry_added(lib: Path, out: Path, entry: str = 'internal_power () { related_pin : "A"; }',
                cell: str | None = None) -> Path:
    """An entry the check does not know, put in the first output pin with timing."""
    text = Path(lib).read_text()
    name, (hs, o, c, _) = _timing(text, lib, cell, 0)
    return _write(out, text[:hs] + entry + "\n      " + text[hs:])


def extra_targets(lib: Path, cell: str | None = None) -> list[tuple[str, str, object]]:
    """Damages beyond the four of issue 5, one per other kind of check: an
    input capacitance 5 % high, a leakage value 2 % high, cell_leakage_power
    2 % low, the area one site larger, a statetable row changed (a one-node
    statetable), an internal_power group added; on ``cell`` (default: the
    first cell with timing)."""
    text = Path(lib).read_text()
    hit = [x for x in _cells_with_timing(text, lib) if cell in (None, x[0])]
    if not hit:
        raise ValueError(f"{lib}: no cell {cell} with timing")
    cname, o, c = hit[0]
    _, to, tc, _ = _groups(text, "timing", o, c)[0]
    m = re.search(r'related_pin\s*:\s*"?(\w+)', text[to:tc])
    rel = m.group(1) if m else "A"          # an input of the cell (OpenSTA reads the group)
    pins = [a for _, po, pc, a in _groups(text, "pin", o, c)
            if re.search(r"\bcapacitance\s*:", text[po:pc])]
    out = []
    if pins:
        out.append((f"extra: {cname}/{pins[0]} capacitance x1.05", cname,
                    lambda p: attr_scaled(lib, p, "capacitance", 1.05, pins[0], cname)))
    out += [(f"extra: {cname} first leakage_power value x1.02", cname,
             lambda p: attr_scaled(lib, p, "value", 1.02, None, cname)),
            (f"extra: {cname} cell_leakage_power x0.98", cname,
             lambda p: attr_scaled(lib, p, "cell_leakage_power", 0.98, None, cname)),
            (f"extra: {cname} area x1.02", cname,
             lambda p: attr_scaled(lib, p, "area", 1.02, None, cname)),
            (f"extra: {cname} internal_power added", cname,
             lambda p: entry_added(lib, p, f'internal_power () {{ related_pin : "{rel}"; }}', cname))]
    st = _groups(text, "statetable", o, c)
    if st and re.search(r":\s*[-LH]\s*:\s*([LH])\b", text[st[0][1]:st[0][2]]):
        out.append((f"extra: {cname} statetable next state inverted", cname,
                    lambda p: statetable_row_changed(lib, p, cname)))
    return out


def _cell_span(text: str, lib: Path, cell: str) -> tuple[int, int]:
    for cname, o, c in _cells_with_timing(text, lib):
        if cname == cell:
            return o, c
    raise ValueError(f"{lib}: no cell {cell} with timing")


def _next_entries(text: str, o: int, c: int, lib: Path, cell: str) -> list[list[tuple[int, str]]]:
    """(index in text, value) of each next-state entry of each row of the cell's statetable."""
    st = _groups(text, "statetable", o, c)
    if not st:
        raise ValueError(f"{lib}: cell {cell} has no statetable")
    _, so, sc, _ = st[0]
    m = re.search(r'\btable\s*:\s*"', text[so:sc])
    if not m:
        raise ValueError(f"{lib}: cell {cell}: statetable without table")
    a = so + m.end()
    b = text.index('"', a)
    rows, pos = [], a
    for raw in text[a:b].split(","):
        nxt_at = pos + raw.rfind(":") + 1
        rows.append([(nxt_at + t.start(), t.group(0)) for t in re.finditer(r"\S+", raw[raw.rfind(":") + 1:])
                     if t.group(0) != "\\"])
        pos += len(raw) + 1
    return rows


def statetable_entry_set(lib: Path, out: Path, cell: str, row: int, node: int, value: str) -> Path:
    """The next-state entry of statetable row ``row`` (0-based) for node ``node`` set to
    ``value`` (L, H, N or X)."""
    text = Path(lib).read_text()
    o, c = _cell_span(text, lib, cell)
    rows = _next_entries(text, o, c, lib, cell)
    if row >= len(rows) or node >= len(rows[row]):
        raise ValueError(f"{lib}: cell {cell}: statetable has no row {row} node {node}")
    at, old = rows[row][node]
    if old == value:
        raise ValueError(f"{lib}: cell {cell}: statetable row {row} node {node} is {old} already")
    return _write(out, text[:at] + value + text[at + len(old):])


def state_function_renamed(lib: Path, out: Path, cell: str, node: str, other: str,
                           pin: str | None = None) -> Path:
    """In the state_function of ``pin`` (default: the first that names ``node``), ``node``
    replaced by ``other``."""
    text = Path(lib).read_text()
    o, c = _cell_span(text, lib, cell)
    for ps, po, pc, parg in _groups(text, "pin", o, c):
        if pin not in (None, parg):
            continue
        m = re.search(r'\bstate_function\s*:\s*"([^"]*)"', text[po:pc])
        if m and re.search(rf"\b{re.escape(node)}\b", m.group(1)):
            new = re.sub(rf"\b{re.escape(node)}\b", other, m.group(1), count=1)
            a, b = po + m.start(1), po + m.end(1)
            return _write(out, text[:a] + new + text[b:])
    raise ValueError(f"{lib}: cell {cell}: no state_function naming {node}")


def internal_nodes_swapped(lib: Path, out: Path, cell: str) -> Path:
    """The internal_node of the cell's first two output pins that have one trade places."""
    text = Path(lib).read_text()
    o, c = _cell_span(text, lib, cell)
    hits = []
    for ps, po, pc, parg in _groups(text, "pin", o, c):
        m = re.search(r'\binternal_node\s*:\s*"?(\w+)"?', text[po:pc])
        if m and re.search(r"\bdirection\s*:\s*output\b", text[po:pc]):
            hits.append((po + m.start(1), po + m.end(1), m.group(1)))
    if len(hits) < 2 or hits[0][2] == hits[1][2]:
        raise ValueError(f"{lib}: cell {cell}: fewer than two outputs with different internal_node")
    (a0, b0, n0), (a1, b1, n1) = hits[:2]
    return _write(out, text[:a0] + n1 + text[b0:a1] + n0 + text[b1:])


def timing_removed(lib: Path, out: Path, cell: str, timing: int) -> Path:
    """Timing group ``timing`` (0-based, in file order) of the cell removed."""
    text = Path(lib).read_text()
    name, (hs, o, c, _) = _timing(text, lib, cell, timing)
    end = c + 1
    while end < len(text) and text[end] in " \t":
        end += 1
    if end < len(text) and text[end] == "\n":
        end += 1
    start = text.rfind("\n", 0, hs) + 1
    if text[start:hs].strip():
        start = hs
    return _write(out, text[:start] + text[end:])


def timing_added(lib: Path, out: Path, cell: str, timing: int, related_pin: str) -> Path:
    """A copy of timing group ``timing`` of the cell, put beside it, with ``related_pin``."""
    text = Path(lib).read_text()
    name, (hs, o, c, _) = _timing(text, lib, cell, timing)
    group = text[hs:c + 1]
    new, n = re.subn(r'(\brelated_pin\s*:\s*)"?\w+"?', rf'\g<1>"{related_pin}"', group, count=1)
    if not n:
        raise ValueError(f"{lib}: cell {cell} timing {timing}: no related_pin")
    return _write(out, text[:c + 1] + "\n      " + new + text[c + 1:])


def leakage_scaled(lib: Path, out: Path, cell: str, when: str, k: float) -> Path:
    """The value of the cell's leakage_power whose when is ``when`` times ``k``."""
    text = Path(lib).read_text()
    o, c = _cell_span(text, lib, cell)
    for hs, go, gc, _ in _groups(text, "leakage_power", o, c):
        m = re.search(r'\bwhen\s*:\s*"([^"]*)"', text[go:gc])
        if m and m.group(1) == when:
            return _write(out, _scale_attr(text, go, gc, "value", k, lib, f"{cell} when {when}"))
    raise ValueError(f"{lib}: cell {cell}: no leakage_power when {when!r}")


def stage_targets(lib: Path, definitions=None) -> list[tuple[str, str, object]]:
    """(name, cell, function(out) -> Path) of the damages of every pipeline stage's own
    entries (see the module doc), and the extra damages on each stage; the cells the
    definitions in ``definitions`` (None: cells/) make stages."""
    from .logic import arcs_of
    lib = Path(lib)
    info = libview.read(lib, **libview.lookups(definitions))
    text = lib.read_text()
    out = []
    for cname, o, c in _cells_with_timing(text, lib):
        cell = info.cells.get(cname)
        if cell is None or cell.logic is None or cell.logic.stage is None:
            continue
        lg = cell.logic
        out += extra_targets(lib, cname)
        # the first statetable row a reachable state meets with a next state L or H
        states = lg.reachable()
        tab = lg.table
        pick = None
        for r, row in enumerate(tab.rows):
            vn = row[2]
            for st in states:
                if lg.meets(row, st):
                    j = next((j for j, v in enumerate(vn) if v in "LH"), None)
                    if j is not None:
                        pick = (r, j, vn[j])
                        break
            if pick:
                break
        if pick is None:
            raise ValueError(f"{lib}: cell {cname}: no statetable row a reachable state meets")
        r, j, v = pick
        out.append((f"stage: {cname} statetable row {r + 1} next {tab.nodes[j]} {v} -> "
                    f"{'H' if v == 'L' else 'L'}", cname,
                    lambda p, cn=cname, r=r, j=j, v=v: statetable_entry_set(lib, p, cn, r, j,
                                                                            "H" if v == "L" else "L")))
        out.append((f"stage: {cname} statetable row {r + 1} next {tab.nodes[j]} {v} -> X", cname,
                    lambda p, cn=cname, r=r, j=j: statetable_entry_set(lib, p, cn, r, j, "X")))
        sf = [(pn, str(pi.attrs["state_function"]).strip('"')) for pn, pi in cell.pins.items()
              if pi.direction == "output" and "state_function" in pi.attrs]
        for pn, f in sf[:1]:
            used = [n for n in lg.nodes if re.search(rf"\b{re.escape(n)}\b", f)]
            if used and len(lg.nodes) > 1:
                other = next(n for n in lg.nodes if n != used[0])
                out.append((f"stage: {cname}/{pn} state_function {used[0]} -> {other}", cname,
                            lambda p, cn=cname, pn=pn, a=used[0], b=other:
                            state_function_renamed(lib, p, cn, a, b, pn)))
        nodes = [pn for pn, pi in cell.pins.items()
                 if pi.direction == "output" and "internal_node" in pi.attrs]
        if len(nodes) >= 2:
            out.append((f"stage: {cname} internal_node of {nodes[0]} and {nodes[1]} swapped", cname,
                        lambda p, cn=cname: internal_nodes_swapped(lib, p, cn)))
        tg = _groups(text, "timing", o, c)
        rels = [re.search(r'related_pin\s*:\s*"?(\w+)', text[a:b]) for _, a, b, _ in tg]
        resets = [k for k, m in enumerate(rels) if m and m.group(1) == lg.stage.reset]
        k = resets[-1] if resets else len(tg) - 1
        out.append((f"stage: {cname} timing {k} ({rels[k].group(1) if rels[k] else '?'}) removed", cname,
                    lambda p, cn=cname, k=k: timing_removed(lib, p, cn, k)))
        arcs = arcs_of(lg)
        for k, t in enumerate(cell.timings):
            stray = [i for i in lg.inputs if (i, t.output) not in arcs]
            if stray:
                out.append((f"stage: {cname} timing {stray[0]} -> {t.output} added (no such arc)", cname,
                            lambda p, cn=cname, k=k, i=stray[0]: timing_added(lib, p, cn, k, i)))
                break
        start = lg.start()
        for when, _, _ in cell.leakage_states:
            try:
                hit = libview.when_states(lg, when)
            except Exception:   # noqa: BLE001 - the check itself reports an unreadable when
                continue
            if start in hit:
                out.append((f"stage: {cname} leakage in reset x1.02", cname,
                            lambda p, cn=cname, w=when: leakage_scaled(lib, p, cn, w, 1.02)))
                break
    return out


def _on_arc(fn, arc: tuple[str, str] | None):
    """Mark a damage that edits one timing group only: ``arc`` (related pin, output)."""
    fn.arc = arc
    return fn


def targets(lib: Path) -> list[tuple[str, str, object]]:
    """(name, cell, function(out) -> Path) of every damage on every target in the
    file; the damage edits that cell's group only."""
    text = Path(lib).read_text()
    out = []
    for cname, o, c in _cells_with_timing(text, lib):
        pins = _groups(text, "pin", o, c)
        for k, (hs, to, tc, _) in enumerate(_groups(text, "timing", o, c)):
            rel = re.search(r"related_pin\s*:\s*\"?(\w+)", text[to:tc])
            when = re.search(r'\bwhen\s*:\s*"([^"]*)"', text[to:tc])
            arc = f"{cname} timing {k} ({rel.group(1) if rel else '?'}" + \
                (f" when {when.group(1)})" if when else ")")
            # the arc the group times: (related pin, the output pin holding the group)
            held = next((parg for _, po, pc, parg in pins if po < to < pc), None)
            edits = (rel.group(1), held) if rel and held else None
            present = [t for t in TABLES if re.search(rf"\b{t}\s*\(", text[to:tc])]
            for t in present:
                out.append((f"{arc} {t} doubled", cname,
                            _on_arc(lambda p, t=t, cn=cname, k=k: table_doubled(lib, p, t, cn, k), edits)))
            if {"cell_rise", "cell_fall"} <= set(present):
                out.append((f"{arc} cell_rise/cell_fall swapped", cname,
                            _on_arc(lambda p, cn=cname, k=k: rise_fall_swapped(lib, p, cn, k), edits)))
            out.append((f"{arc} timing_sense flipped", cname,
                        _on_arc(lambda p, cn=cname, k=k: timing_sense_flipped(lib, p, cn, k), edits)))
        for ps, po, pc, parg in _groups(text, "pin", o, c):
            for e in ("rise", "fall"):
                m = re.search(rf"\b{e}_capacitance_range\s*\(\s*([^,\s]+)\s*,\s*([^)\s]+)\s*\)",
                              text[po:pc])
                # a range of one sample (min = max) swapped is the same file: no damage
                if m and float(m.group(1)) != float(m.group(2)):
                    out.append((f"{cname}/{parg} {e}_capacitance_range min/max swapped", cname,
                                lambda p, e=e, pa=parg, cn=cname: range_swapped(lib, p, pa, e, cn)))
    return out


def run_damages(result_sims: dict, lib_path: Path, out_dir: Path, lef: Path | None = None,
                only: list[str] | None = None, extra: bool = True, workers: int = 1,
                control_problems: list[str] | None = None, cells: set[str] | None = None) -> list[Outcome]:
    """Every damage on every target of ``lib_path`` (and, with ``extra``, one
    damage per other kind of check, and every pipeline stage's own damages with
    the definitions the simulations were made with), each checked against the
    stored simulations; the first Outcome is the undamaged control copy, checked whole.
    A damaged copy differs from the control only inside one cell's group, so it
    is checked on that cell (check_liberty(cells=...)): every other cell's
    figures are the control's, which pass.  A damage inside one timing group
    (a table doubled, two tables swapped, the sense flipped) is timed by OpenSTA
    on that group's arc only (check_liberty(arcs=...)): every other arc's query
    disables the arcs into its output but its own, so it reads none of the
    damaged group, and gives the control's figures.  ``workers`` copies at once
    (each check runs its own OpenSTA).  ``control_problems``: the problems the whole
    check (compare() of every cell, with ``lef``) found in ``lib_path`` against these
    same simulations (check.run's Result.rows[corner]['problems']); the control copy
    is the same bytes, so they are its outcome and its OpenSTA run is not made twice
    (None: the control copy is checked).  ``cells``: damage only these cells (the part
    of the library the simulations hold; every target by default)."""
    lib_path, out_dir = Path(lib_path), Path(out_dir)
    if out_dir.exists():
        shutil.rmtree(out_dir)
    out_dir.mkdir(parents=True)
    ctrl = out_dir / "undamaged.lib"
    shutil.copyfile(lib_path, ctrl)
    sha = hashlib.sha256(ctrl.read_bytes()).hexdigest()
    if control_problems is not None and not any(s.get("lib_sha256") == sha for s in result_sims.values()):
        control_problems = None          # not the Liberty these simulations were made for: check it
    if control_problems is None:
        probs, how = check_liberty(result_sims, ctrl, lef), ""
    else:
        probs, how = list(control_problems), f" (the check of {lib_path.name} in this run: the same bytes)"
    res = [Outcome("undamaged copy", bool(probs), (probs[0] if probs else "no problem") + how, control=True)]
    jobs = []
    defs = next((s.get("definitions") for s in result_sims.values() if s.get("definitions")), None)
    # the extra damages on the first cell with timing (of the part, with ``cells``)
    first = None
    if cells is not None:
        first = next((x[0] for x in _cells_with_timing(lib_path.read_text(), lib_path) if x[0] in cells), None)
    more = (extra_targets(lib_path, first) + stage_targets(lib_path, defs)) if extra else []
    every, names = [], set()
    for t in targets(lib_path) + more:           # a stage that is the first cell: its extras once
        if cells is not None and t[1] not in cells:
            continue
        if t[0] not in names:
            names.add(t[0])
            every.append(t)
    for k, (name, cell, fn) in enumerate(every):
        if only and not any(s in name for s in only):
            continue
        arc = getattr(fn, "arc", None)
        jobs.append((name, cell, {arc} if arc else None, fn(out_dir / f"d{k:02d}.lib")))

    lookups = libview.lookups(defs)

    def check(job) -> Outcome:
        name, cell, arcs, p = job
        # a copy the check cannot read is no catch: the damage must leave a Liberty file
        # the check reads, and the check must find what the damage changed in it
        try:
            libview.read(p, **lookups)
        except libview.LibertyCheckError as e:
            return Outcome(name, False, f"{p.name}: the damaged copy cannot be read, so nothing is caught: {e}")
        probs = check_liberty(result_sims, p, lef, cells={cell}, arcs=arcs)
        detail = probs[0] if probs else "no problem found"
        if len(probs) > 1:
            detail += f" (+{len(probs) - 1} more)"
        return Outcome(name, bool(probs), f"{p.name}: {detail}")

    if not jobs and not only:
        # no damaged copy to check (``only`` names none on purpose): the run could not
        # show that the check catches one
        res.append(Outcome("no damaged copy (none fits the cells given)", False,
                           f"{lib_path.name}: no damage made", control=False))
        return res
    with ThreadPoolExecutor(max_workers=max(1, int(workers))) as ex:
        res += list(ex.map(check, jobs))
    return res
