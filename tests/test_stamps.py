"""The inputs of each view of a cell (skald.stamps): what makes `make` rebuild a cell."""
from __future__ import annotations

from pathlib import Path

import pytest

from skald import stamps as S

ROOT = Path(__file__).resolve().parent.parent


def _inputs(tmp_path):
    files = {}
    for k in ("definition", "stick", "drawing"):
        p = tmp_path / f"{k}.txt"
        p.write_text(f"{k} text\n")
        files[k] = p
    return files, {"name": "x", "ports": ["A", "Y"]}


@pytest.mark.parametrize("change", ["definition", "stick", "drawing", "schematic"])
def test_layout_digest_follows_each_input(tmp_path, change):
    f, sch = _inputs(tmp_path)
    before = S.layout_digest(f["definition"], f["stick"], f["drawing"], sch)
    assert before == S.layout_digest(f["definition"], f["stick"], f["drawing"], dict(sch))
    if change == "schematic":
        sch = dict(sch, ports=["Y", "A"])
    else:
        f[change].write_text(f[change].read_text() + "# one more line\n")
    assert S.layout_digest(f["definition"], f["stick"], f["drawing"], sch) != before


def test_pex_and_char_digests_follow_their_inputs(tmp_path):
    assert S.pex_digest("a") != S.pex_digest("b")
    net, spec, dfn = tmp_path / "x_pex.spice", tmp_path / "spec.toml", tmp_path / "x.toml"
    net.write_text("* net\n")
    spec.write_text("[tables]\n")
    dfn.write_text("[logic]\n")
    d = S.char_digest(net, spec, dfn)
    spec.write_text("[tables]\nslews_ns = [1]\n")
    d2 = S.char_digest(net, spec, dfn)
    net.write_text("* net 2\n")
    d3 = S.char_digest(net, spec, dfn)
    dfn.write_text("[logic]\ntable = []\n")           # the definition alone changed
    assert len({d, d2, d3, S.char_digest(net, spec, dfn)}) == 4


def test_a_view_is_fresh_only_with_its_digest_and_every_file(tmp_path):
    f = tmp_path / "cell.gds"
    f.write_text("x")
    assert not S.fresh(tmp_path, "layout", "k1", [f])          # never built
    S.store(tmp_path, "layout", "k1")
    S.store(tmp_path, "pex", "p1")
    assert S.fresh(tmp_path, "layout", "k1", [f])
    assert not S.fresh(tmp_path, "layout", "k2", [f])          # other inputs
    assert not S.fresh(tmp_path, "layout", "k1", [f, tmp_path / "cell.cdl"])   # a file missing
    S.forget(tmp_path, "layout")                               # a build that fails keeps none
    assert not S.fresh(tmp_path, "layout", "k1", [f])
    assert S.fresh(tmp_path, "pex", "p1", [])


def test_a_garbled_stamp_means_rebuild(tmp_path):
    (tmp_path / S.STAMP).write_text("{not json")
    assert S.stored(tmp_path) == {}
    assert not S.fresh(tmp_path, "layout", "k", [])


def test_code_of_each_view_is_its_import_closure():
    rel = {v: {str(p.relative_to(ROOT)) for p in S.code_files(S.ENTRY[v])} for v in S.ENTRY}
    assert {"skald/build.py", "skald/layout.py", "skald/stick.py", "skald/template.py"} <= rel["layout"]
    assert "skald/char/characterize.py" not in rel["layout"]
    assert {"skald/pex.py", "skald/kit.py"} <= rel["pex"] and "skald/layout.py" not in rel["pex"]
    assert {"skald/char/characterize.py", "skald/char/spice.py", "skald/liberty.py"} <= rel["char"]
