"""Stick reader and generator: malformed files name file, line and column;
nothing is written on error; the C2 stick builds."""
import re
import subprocess
import sys
from pathlib import Path

import pytest

from skald.layout import build, new_layout
from skald.stick import StickError, parse

ROOT = Path(__file__).resolve().parent.parent
BAD = sorted((ROOT / "tests/cases/bad_sticks").glob("*.stick"))


def _expect(p: Path):
    first = p.read_text().splitlines()[0]
    m = re.match(r"# expect: (\d+):(\d+): (.*)", first)
    assert m, f"{p} lacks an '# expect:' line"
    return int(m.group(1)), int(m.group(2)), m.group(3)


@pytest.mark.parametrize("path", BAD, ids=[p.stem for p in BAD])
def test_bad_stick_names_file_line_col(path):
    line, col, text = _expect(path)
    with pytest.raises(StickError) as e:
        st = parse(path)
        build(st, new_layout())
    msg = str(e.value)
    assert msg.startswith(f"{path}:{line}:{col}: "), msg
    assert text in msg, msg


def test_bad_cases_exist():
    assert len(BAD) >= 8


def test_cli_writes_nothing_on_error(tmp_path):
    out = tmp_path / "x.gds"
    p = subprocess.run([sys.executable, "-m", "skald.layout", str(BAD[0]), "-o", str(out)],
                       cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 2
    assert str(BAD[0]) in p.stderr
    assert not out.exists() and not list(tmp_path.iterdir())


def test_missing_file():
    with pytest.raises(StickError) as e:
        parse(ROOT / "cells/does_not_exist.stick")
    assert "does_not_exist.stick" in str(e.value)


def test_c2_builds_on_sites():
    st = parse(ROOT / "cells/skald_c2.stick")
    _, b = build(st, new_layout())
    assert b.W % 480 == 0 and b.W > 0
    assert st.ports == ["A", "B", "Q", "VDD", "VSS"]
