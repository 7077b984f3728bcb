"""Damaged copies of a Liberty file, each of which the independent check must
catch: one table doubled, cell_rise and cell_fall swapped, timing_sense
flipped, a capacitance range's min and max swapped.

Each damage edits the text of a copy (the source is never touched) and
raises ValueError, naming the file, when its target is not there.
run_damages() applies every damage to every target it has in the file (every
table of every timing group, every timing group, every range), plus one
damage per other kind of check (extra_targets: a capacitance, a leakage
value, cell_leakage_power, the area, a statetable row, an unknown group),
runs check_liberty() on each copy against simulations made once (OpenSTA
only, no ngspice), and first checks that the undamaged copy passes (else no
damage result would mean anything).
"""
from __future__ import annotations

import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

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


def _write(out: Path, text: str) -> Path:
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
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


def extra_targets(lib: Path) -> list[tuple[str, str, object]]:
    """Damages beyond the four of issue 5, one per other kind of check: an
    input capacitance 5 % high, a leakage value 2 % high, cell_leakage_power
    2 % low, the area one site larger, a statetable row changed, an
    internal_power group added."""
    text = Path(lib).read_text()
    cname, o, c = _cells_with_timing(text, lib)[0]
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
             lambda p: entry_added(lib, p, cell=cname))]
    if _groups(text, "statetable", o, c):
        out.append((f"extra: {cname} statetable next state inverted", cname,
                    lambda p: statetable_row_changed(lib, p, cname)))
    return out


def targets(lib: Path) -> list[tuple[str, str, object]]:
    """(name, cell, function(out) -> Path) of every damage on every target in the
    file; the damage edits that cell's group only."""
    text = Path(lib).read_text()
    out = []
    for cname, o, c in _cells_with_timing(text, lib):
        for k, (hs, to, tc, _) in enumerate(_groups(text, "timing", o, c)):
            rel = re.search(r"related_pin\s*:\s*\"?(\w+)", text[to:tc])
            arc = f"{cname} timing {k} ({rel.group(1) if rel else '?'})"
            present = [t for t in TABLES if re.search(rf"\b{t}\s*\(", text[to:tc])]
            for t in present:
                out.append((f"{arc} {t} doubled", cname,
                            lambda p, t=t, cn=cname, k=k: table_doubled(lib, p, t, cn, k)))
            if {"cell_rise", "cell_fall"} <= set(present):
                out.append((f"{arc} cell_rise/cell_fall swapped", cname,
                            lambda p, cn=cname, k=k: rise_fall_swapped(lib, p, cn, k)))
            out.append((f"{arc} timing_sense flipped", cname,
                        lambda p, cn=cname, k=k: timing_sense_flipped(lib, p, cn, k)))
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
                only: list[str] | None = None, extra: bool = True, workers: int = 1) -> list[Outcome]:
    """Every damage on every target of ``lib_path`` (and, with ``extra``, one
    damage per other kind of check), each checked against the stored
    simulations; the first Outcome is the undamaged control copy, checked whole.
    A damaged copy differs from the control only inside one cell's group, so it
    is checked on that cell (check_liberty(cells=...)): every other cell's
    figures are the control's, which pass.  ``workers`` copies at once (each
    check runs its own OpenSTA)."""
    lib_path, out_dir = Path(lib_path), Path(out_dir)
    if out_dir.exists():
        shutil.rmtree(out_dir)
    out_dir.mkdir(parents=True)
    ctrl = out_dir / "undamaged.lib"
    shutil.copyfile(lib_path, ctrl)
    probs = check_liberty(result_sims, ctrl, lef)
    res = [Outcome("undamaged copy", bool(probs), probs[0] if probs else "no problem", control=True)]
    jobs = []
    for k, (name, cell, fn) in enumerate(targets(lib_path) + (extra_targets(lib_path) if extra else [])):
        if only and not any(s in name for s in only):
            continue
        jobs.append((name, cell, fn(out_dir / f"d{k:02d}.lib")))

    def check(job) -> Outcome:
        name, cell, p = job
        probs = check_liberty(result_sims, p, lef, cells={cell})
        detail = probs[0] if probs else "no problem found"
        if len(probs) > 1:
            detail += f" (+{len(probs) - 1} more)"
        return Outcome(name, bool(probs), f"{p.name}: {detail}")

    with ThreadPoolExecutor(max_workers=max(1, int(workers))) as ex:
        res += list(ex.map(check, jobs))
    return res
