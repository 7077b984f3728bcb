"""Tests of the cell definitions (skald/cells.py, docs/cell_definition.md): every
committed definition reads and agrees with its stick file and schematic; each
malformed case of tests/cases/bad_defs/ fails naming its file and line; a
definition that disagrees with its stick file or schematic stops the build with
nothing written; functions and state tables give the logic they say."""
from __future__ import annotations

import json
import shutil
from pathlib import Path

import pytest

from skald import cells as D
from skald.dual import cell_logic
from skald.stick import StickError, parse

ROOT = Path(__file__).resolve().parent.parent
BAD = ROOT / "tests" / "cases" / "bad_defs"


def _cases():
    for line in (BAD / "cases.tsv").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            f, n, text = line.split("\t")
            yield f, int(n), text


def test_library_reads_and_agrees():
    lib = D.library()
    names = [c.name for c in lib]
    assert names == sorted(p.stem for p in (ROOT / "cells").glob("*.stick"))
    assert {c.cls for c in lib} <= set(D.CLASSES)
    for c in lib:
        assert c.ports[-2:] == ["VDD", "VSS"]
        if c.cls == "logic":
            lg = cell_logic(c)
            assert list(lg.inputs) == c.inputs
            several = c.dual is not None or c.stage is not None     # a pair, or a stage's rails and enable
            assert (list(lg.outputs) if several else [lg.output]) == c.outputs


@pytest.mark.parametrize("fname,line,text", list(_cases()))
def test_bad_definition(fname, line, text):
    with pytest.raises(D.DefError) as e:
        D.load(BAD / fname)
    assert e.value.path.endswith(fname) and e.value.line == line, str(e.value)
    assert text in e.value.msg, str(e.value)
    assert str(e.value).startswith(f"{BAD / fname}:{line}: ")


def test_every_case_file_is_listed():
    listed = {f for f, _, _ in _cases()}
    assert listed == {p.name for p in BAD.glob("*.toml")}


def test_functions():
    t = D.parse_function("!(A * B) + C ^ 1")
    assert D.names_of(t) == {"A", "B", "C"}
    assert D.evaluate(t, {"A": 1, "B": 1, "C": 1}) == 0
    assert D.evaluate(t, {"A": 1, "B": 1, "C": 0}) == 1
    assert D.evaluate(t, {"A": 0, "B": 1, "C": 1}) == 1
    for bad in ("A *", "(A + B", "A B", "A & & B", ""):
        with pytest.raises(ValueError):
            D.parse_function(bad)
    lg = D.logic_from_function(["A", "B", "C", "D"], "X", "A+B+C+D")
    assert lg.next_q((0, 0, 0, 0), None) == 0 and lg.next_q((0, 0, 1, 0), None) == 1
    inv = D.logic_from_function(["A"], "Y", "!A")
    assert inv.next_q((1,), None) == 0 and inv.next_q((0,), None) == 1


def test_statetable_logic():
    c2 = D.load("skald_c2_1").logic()
    assert c2.next_q((1, 0), 1) == 1 and c2.next_q((1, 0), 0) == 0 and c2.next_q((1, 1), 0) == 1


def _copy_cell(tmp: Path, name: str) -> Path:
    d = tmp / "cells"
    d.mkdir()
    for ext in (".toml", ".stick"):
        shutil.copy(ROOT / "cells" / f"{name}{ext}", d / f"{name}{ext}")
    return d


def test_pins_disagree_with_stick(tmp_path, monkeypatch):
    d = _copy_cell(tmp_path, "skald_c2_1")
    t = d / "skald_c2_1.toml"
    text = t.read_text()
    t.write_text(text.replace('A = "input"\nB = "input"', 'B = "input"\nA = "input"'))
    monkeypatch.setattr(D, "CELLS_DIR", d)
    c = D.load(t)
    assert c.ports[:2] == ["B", "A"]
    with pytest.raises(StickError) as e:
        D.check_stick(c, parse(d / "skald_c2_1.stick"))
    assert "skald_c2_1.stick" in e.value.path and e.value.line > 1 and "port order" in e.value.msg
    assert f"{t}:" in e.value.msg          # the definition's file and line are named too
    st = parse(d / "skald_c2_1.stick")
    st.pins = [p for p in st.pins if p.name != "B"]
    with pytest.raises(StickError, match="differ from the definition"):
        D.check_stick(D.load(ROOT / "cells" / "skald_c2_1.toml"), st)


def test_pins_disagree_with_schematic(tmp_path):
    snap = json.loads(D.SNAPSHOT.read_text())
    for cell in snap["cells"]:
        if cell["name"] == "skald_c2_1":
            cell["ports"] = [p for p in cell["ports"] if p["name"] != "B"] + [{"name": "B", "direction": "input"}]
    f = tmp_path / "cells.json"
    f.write_text(json.dumps(snap))
    c = D.load("skald_c2_1")
    with pytest.raises(D.DefError) as e:
        D.check_schematic(c, f)
    assert e.value.path == str(c.path) and "schematic" in e.value.msg
    D.check_schematic(c)      # the committed snapshot agrees


def test_bad_definition_builds_nothing(tmp_path, monkeypatch):
    d = _copy_cell(tmp_path, "skald_c2_1")
    t = d / "skald_c2_1.toml"
    t.write_text(t.read_text().replace('Q = "output"', 'Q = "input"'))
    monkeypatch.setattr(D, "CELLS_DIR", d)
    from skald import views
    out = tmp_path / "views"
    with pytest.raises(D.DefError):
        views.build_views(out, 1, log=lambda *_: None)
    assert not out.exists()


# ------------------------------------------------------------ dual-rail cells
def dual_definition(name: str = "skald_san2_1") -> Path:
    """A dual-rail definition: in cells/ once its stick file has landed, until then
    in cells/pending/ (docs/cell_definition.md); never in both."""
    here = [p for p in (ROOT / "cells" / f"{name}.toml", ROOT / "cells" / "pending" / f"{name}.toml")
            if p.is_file()]
    assert len(here) == 1, f"{name}: expected one definition, found {here}"
    return here[0]


def test_dual_definition_reads():
    c = D.load(dual_definition())
    assert c.dual == {"pairs": {"A": ["A0", "A1"], "B": ["B0", "B1"], "Z": ["Z0", "Z1"]},
                      "function": {"Z": "A*B"}}
    assert type(c.dual) is dict and all(type(v) is list for v in c.dual["pairs"].values())
    assert c.inputs == ["A0", "A1", "B0", "B1"] and c.outputs == ["Z0", "Z1"]
    assert c.ports == ["A0", "A1", "B0", "B1", "Z0", "Z1", "VDD", "VSS"]
    assert c.cls == "logic" and not c.functions and not c.table
    assert c.damage == {"swap": ["A0", "A1"]}
    assert c.kit_pins == {"A0": "A", "A1": "A", "B0": "B", "B1": "B", "Z0": "X", "Z1": "X"}
    with pytest.raises(ValueError, match="dual-rail"):
        c.logic()
    assert D.load("skald_c2_1").dual is None


def _pending_problems(cells: Path) -> tuple[int, list[str]]:
    """The pending definitions under ``cells`` (cells/pending/*.toml): (how many, what
    is wrong): one whose name is also a library definition, or whose stick file has
    landed (it belongs in cells/ then).  No pending/ folder: (0, []); a pending/
    folder holding no definition is a problem (it has no reason to be there)."""
    pend = cells / "pending"
    if not pend.exists():
        return 0, []
    defs = sorted(pend.glob("*.toml"))
    probs = [] if defs else [f"{pend} holds no definition"]
    lib = {p.stem for p in cells.glob("*.toml")}
    for p in defs:
        if p.stem in lib:
            probs.append(f"{p.stem}: defined in cells/ and in cells/pending/")
        if (cells / f"{p.stem}.stick").exists():
            probs.append(f"{p.stem}.stick has landed: move {p.name} to cells/")
    return len(defs), probs


def test_pending_definitions_are_not_in_the_library(tmp_path, monkeypatch):
    """A definition in cells/pending/ is read by its tests only: names(), load() and
    library() take cells/*.toml alone.  Shown on a copy of cells/ with one definition
    moved to pending/ (the committed cells/pending/ holds none today and need not
    exist).  The committed pending definitions are held to _pending_problems, which
    is shown here to fail on a copy where a pending cell's stick has landed, where it is
    also in cells/, and where pending/ is empty."""
    n, probs = _pending_problems(ROOT / "cells")
    assert probs == [], probs
    assert n == len(list((ROOT / "cells" / "pending").glob("*.toml")))
    d = _copy_cell(tmp_path, "skald_c2_1")
    (d / "pending").mkdir()
    assert _pending_problems(d) == (0, [f"{d / 'pending'} holds no definition"])
    shutil.copy(ROOT / "cells" / "skald_inv_1.toml", d / "pending" / "skald_inv_1.toml")
    assert _pending_problems(d) == (1, [])
    shutil.copy(ROOT / "cells" / "skald_inv_1.stick", d / "skald_inv_1.stick")
    assert _pending_problems(d) == (1, ["skald_inv_1.stick has landed: move skald_inv_1.toml to cells/"])
    (d / "skald_inv_1.stick").unlink()
    shutil.copy(d / "skald_c2_1.toml", d / "pending" / "skald_c2_1.toml")
    assert _pending_problems(d) == (2, ["skald_c2_1: defined in cells/ and in cells/pending/",
                                        "skald_c2_1.stick has landed: move skald_c2_1.toml to cells/"])
    (d / "pending" / "skald_c2_1.toml").unlink()
    monkeypatch.setattr(D, "CELLS_DIR", d)
    assert D.names() == ["skald_c2_1"]
    assert [c.name for c in D.library()] == ["skald_c2_1"]
    with pytest.raises(D.DefError, match="no definition for cell 'skald_inv_1'"):
        D.load("skald_inv_1")
    # the pending definition itself reads, by its path
    assert D.load(d / "pending" / "skald_inv_1.toml").name == "skald_inv_1"


_DUAL_OK = """name = "{name}"
class = "logic"
drive = 1
description = "x"

[pins]
A0 = "input"
A1 = "input"
B0 = "input"
B1 = "input"
Z0 = "output"
Z1 = "output"

[dual.pairs]
A = ["A0", "A1"]
B = ["B0", "B1"]
Z = ["Z0", "Z1"]

[dual.function]
Z = "{f}"
"""


@pytest.mark.parametrize("f", ["A", "!A*B", "A^B", "A+B"])
def test_dual_just_inside(tmp_path, f):
    """Functions just inside the limits: one that ignores a pair (its rails still
    take part in the protocol), and ones whose both rails each rise for some code."""
    p = tmp_path / "ok_dual.toml"
    p.write_text(_DUAL_OK.format(name="ok_dual", f=f))
    c = D.load(p)
    assert c.dual["function"] == {"Z": f}


def test_dual_inline_tables_and_line_numbers(tmp_path):
    """[dual] written as one table with inline pairs reads the same; an error in it
    names the line of the key."""
    text = _DUAL_OK.format(name="inline", f="A*B").replace(
        '[dual.pairs]\nA = ["A0", "A1"]\nB = ["B0", "B1"]\nZ = ["Z0", "Z1"]\n\n[dual.function]\nZ = "A*B"\n',
        '[dual]\npairs = { A = ["A0", "A1"], B = ["B0", "B1"], Z = ["Z0", "Z1"] }\nfunction = { Z = "A*B" }\n')
    p = tmp_path / "inline.toml"
    p.write_text(text)
    assert D.load(p).dual["pairs"]["B"] == ["B0", "B1"]
    p.write_text(text.replace('function = { Z = "A*B" }', 'function = { Z = "A*B0" }'))
    with pytest.raises(D.DefError) as e:
        D.load(p)
    assert e.value.line == text.splitlines().index('function = { Z = "A*B" }') + 1
    assert "names B0, not input pairs" in e.value.msg
