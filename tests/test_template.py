"""Templates (docs/stick_format.md, "Templates"): a cell drawn from a template is the
template's drawing with the cell's name and program; errors name the file (the cell's
or the template's), the line and the column; the library's template members build."""
import re
from pathlib import Path

import pytest

from skald.layout import build, new_layout
from skald.stick import StickError, parse, template_path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/bad_templates"
BAD = sorted(p for p in CASES.glob("*.stick") if p.stem != "ok")


def _expect(p: Path):
    first = p.read_text().splitlines()[0]
    m = re.match(r"# expect: (\S+):(\d+):(\d+): (.*)", first)
    assert m, f"{p} lacks an '# expect: FILE:LINE:COL: message' line"
    return CASES / m.group(1), int(m.group(2)), int(m.group(3)), m.group(4)


@pytest.mark.parametrize("path", BAD, ids=[p.stem for p in BAD])
def test_bad_member_or_template_names_file_line_col(path):
    f, line, col, text = _expect(path)
    with pytest.raises(StickError) as e:
        build(parse(path), new_layout())
    msg = str(e.value)
    assert msg.startswith(f"{f}:{line}:{col}: "), msg
    assert text in msg, msg


def test_bad_cases_cover_both_files():
    files = {_expect(p)[0].parent.name for p in BAD}
    assert files == {"bad_templates", "templates"}


def test_member_is_its_template_with_its_program():
    st = parse(CASES / "ok.stick")
    assert st.cell == "ok" and st.template == "inv_t"
    assert st.path == str(template_path(CASES / "ok.stick", "inv_t"))
    assert st.cell_path == str(CASES / "ok.stick")
    assert [t.text for t in st.program["cell"][1:]] == ["g_a"]
    assert [p.name for p in st.pins] == ["A", "Y"] and st.ports == ["A", "Y", "VDD", "VSS"]
    _, b = build(st, new_layout())
    assert [label for label, _ in b.program_vias] == ["g_a (cell)"]
    assert sorted(b.site_vias) == ["g_a (cell)", "g_v (cell)"]


def test_library_members_share_one_drawing():
    members = {p.stem: parse(p) for p in sorted((ROOT / "cells").glob("*.stick"))}
    members = {c: st for c, st in members.items() if st.template}
    assert len(members) >= 4
    for c, st in members.items():
        assert st.cell == c
        assert Path(st.path).parent.name == "templates"
    grids = {(st.template, tuple(st.kinds), tuple(t.text for t in st.prow + st.nrow))
             for st in members.values()}
    assert len({g[0] for g in grids}) == len(grids)      # one grid per template
    programs = {c: {s: [t.text for t in v[1:]] for s, v in st.program.items()} for c, st in members.items()}
    assert len({repr(sorted(p.items())) for p in programs.values()}) == len(programs)   # each its own
