"""The XOR mirror check (skald.mirror) on small cells drawn here with klayout.db.

A symmetric cell passes; with its poly jumpers and a programming via allowed it
passes and lists them; a jumper deleted, moved by one grid step (5 nm) either
way in x or y, grown or shrunk by 5 nm, drawn on both sides, a 5 nm Metal1
sliver on one side, an asymmetric Via1 not in the allowed list: each fails.
The same cell built as a half placed R0 and mirrored passes."""
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import pytest

from skald import mirror as M
from skald import template as T

ROOT = Path(__file__).resolve().parent.parent
W, H = 8 * T.SITE_W, T.ROW_H          # 3.84 x 5.04 um, axis x = 1.92
G = T.GRID

# poly jumpers (0.18 long, 0.13 wide) closing a 0.18 gap between poly ends;
# J1 drawn left of the axis, J2 right of it.  P1: a programming via.
J1 = db.Box(1500, 2000, 1680, 2130)
J2 = db.Box(2160, 2600, 2340, 2730)
P1 = db.Box(1300, 3500, 1490, 3690)


def mir(b: db.Box) -> db.Box:
    return db.Box(W - b.right, b.bottom, W - b.left, b.top)


def _half(add):
    """The left half of a symmetric cell (what its mirror completes), with
    each horizontal poly bar broken by a gap on each side of the axis."""
    add("Activ", db.Box(500, 520, W // 2, 1260))
    add("GatPoly", db.Box(1000, 300, 1130, 4740))
    for y in (2000, 2600):
        add("GatPoly", db.Box(1130, y, 1500, y + 130))
        add("GatPoly", db.Box(1680, y, W // 2, y + 130))
    add("Metal1", db.Box(600, 1400, 800, 3600))
    add("Via1", db.Box(605, 3000, 795, 3190))
    add("Metal2", db.Box(380, 1115, 580, 3925))
    add("Metal2.pin", db.Box(380, 1115, 580, 3925))


def draw(ly=None, name="dual", jumpers=(J1, J2), vias=(P1,), extra=(), hier=False):
    """A cell symmetric about x = W/2, plus the given asymmetric shapes.
    extra: (layer, Box) shapes added as they are.  hier: the half drawn once
    in a subcell, placed R0 and mirrored."""
    ly = ly or db.Layout()
    ly.dbu = T.DBU_UM
    c = ly.create_cell(name)

    def into(cell):
        return lambda layer, box: cell.shapes(ly.layer(*T.L[layer])).insert(box)

    add = into(c)
    add("prBoundary", db.Box(0, 0, W, H))
    add("Metal1", db.Box(0, -T.RAIL_W // 2, W, T.RAIL_W // 2))
    add("Metal1", db.Box(0, H - T.RAIL_W // 2, W, H + T.RAIL_W // 2))
    if hier:
        half = ly.create_cell(name + "_half")
        _half(into(half))
        c.insert(db.CellInstArray(half.cell_index(), db.Trans(0, 0)))
        c.insert(db.CellInstArray(half.cell_index(), db.Trans(db.Trans.M90, db.Vector(W, 0))))
    else:
        def both(layer, box):
            add(layer, box)
            add(layer, mir(box))
        _half(both)
    # labels differ on the two sides (text is not compared)
    c.shapes(ly.layer(*T.L["Metal2.text"])).insert(db.Text("A0", db.Trans(480, 2000)))
    c.shapes(ly.layer(*T.L["Metal2.text"])).insert(db.Text("A1", db.Trans(W - 480, 2000)))
    for j in jumpers:
        add("GatPoly", j)
    for v in vias:
        add("Via1", v)
    for layer, box in extra:
        add(layer, box)
    return ly


ALLOWED = {"GatPoly": [("J1", J1), ("J2", J2)], "Via1": [("P1", P1)]}


def check(ly, allowed=ALLOWED):
    return M.mirror_check(ly, "dual", allowed)


def test_symmetric_cell_passes():
    r = check(draw(jumpers=(), vias=()), {})
    assert r.ok, r.report()
    assert r.diffs == []
    assert "no difference regions" in r.report()
    for name in ("Activ", "GatPoly", "Metal1", "Via1", "Metal2", "Metal2.pin", "prBoundary"):
        assert name in r.layers
    assert "Metal2.text" not in r.layers


def test_half_placed_r0_and_mirrored_passes():
    r = check(draw(hier=True))
    assert r.ok, r.report()
    assert len(r.diffs) == 6


def test_allowed_jumpers_and_via_pass_and_are_listed():
    r = check(draw())
    assert r.ok, r.report()
    got = {(d.layer, d.box.left, d.box.bottom, d.box.right, d.box.top, d.drawn, d.what) for d in r.diffs}
    want = set()
    for layer, lab, b in (("GatPoly", "J1", J1), ("GatPoly", "J2", J2), ("Via1", "P1", P1)):
        want.add((layer, b.left, b.bottom, b.right, b.top, True, f"allowed {lab}"))
        m = mir(b)
        want.add((layer, m.left, m.bottom, m.right, m.top, False, f"image of {lab}"))
    assert got == want
    text = r.report()
    assert "GatPoly     (1.5 2 1.68 2.13) size 0.18 x 0.13 um, drawn: allowed J1" in text
    assert "(2.16 2 2.34 2.13) size 0.18 x 0.13 um, in the mirror image: image of J1" in text
    assert "Via1        (1.3 3.5 1.49 3.69) size 0.19 x 0.19 um, drawn: allowed P1" in text
    assert text.endswith("OK (6 difference region(s), all allowed)")


def test_unlisted_jumpers_fail():
    r = check(draw(), {})
    assert not r.ok
    assert sum(d.what == "NOT ALLOWED" for d in r.diffs) == 6
    assert len(r.problems) == 6


def test_plain_boxes_are_accepted_as_allowed():
    r = check(draw(), {"GatPoly": [J1, J2], "Via1": [P1]})
    assert r.ok, r.report()
    assert "allowed #1" in r.report()


def test_jumper_deleted_fails():
    r = check(draw(jumpers=(J2,)))
    assert not r.ok
    assert any("allowed J1" in p and "not drawn on either side" in p for p in r.problems), r.problems


@pytest.mark.parametrize("dx,dy", [(G, 0), (-G, 0), (0, G), (0, -G)])
def test_jumper_moved_one_grid_step_fails(dx, dy):
    r = check(draw(jumpers=(J1.moved(dx, dy), J2)))
    assert not r.ok
    # moved along the bar it overlaps a poly end and leaves a 5 nm gap at the other:
    # the gap is missing from the difference; moved across, it also sticks out
    assert any("J1" in p and "only partly a difference" in p for p in r.problems), r.problems
    if dy:
        assert any(p.startswith("GatPoly: difference") and "spreads past allowed J1" in p
                   for p in r.problems), r.problems


@pytest.mark.parametrize("grow", [G, -G])
def test_jumper_grown_or_shrunk_by_one_grid_step_fails(grow):
    j = db.Box(J1.left, J1.bottom, J1.right, J1.top + grow)
    r = check(draw(jumpers=(j, J2)))
    assert not r.ok, r.report()
    assert any("J1" in p for p in r.problems)


def test_jumper_on_both_sides_fails():
    r = check(draw(jumpers=(J1, mir(J1), J2)))
    assert not r.ok
    assert any("J1" in p and "drawn on both sides" in p for p in r.problems), r.problems


def test_metal1_sliver_fails():
    sliver = db.Box(800, 1400, 800 + G, 3600)          # 5 nm on one side of a Metal1 strip
    r = check(draw(extra=[("Metal1", sliver)]))
    assert not r.ok
    bad = [d for d in r.diffs if d.what == "NOT ALLOWED"]
    assert len(bad) == 2 and {d.layer for d in bad} == {"Metal1"}
    assert any(d.box == sliver and d.drawn for d in bad)
    assert any("Metal1: difference (0.8 1.4 0.805 3.6) size 0.005 x 2.2 um" in p for p in r.problems), r.problems


def test_asymmetric_via1_not_allowed_fails():
    via = db.Box(605, 2400, 795, 2590)
    r = check(draw(extra=[("Via1", via)]))
    assert not r.ok
    assert any(p.startswith("Via1: difference (0.605 2.4 0.795 2.59)") for p in r.problems), r.problems


def test_allowed_box_on_the_axis_fails():
    on_axis = db.Box(W // 2 - 65, 1000, W // 2 + 65, 1180)
    r = check(draw(extra=[("GatPoly", on_axis)]), {"GatPoly": [("J0", on_axis), ("J1", J1), ("J2", J2)],
                                                   "Via1": [("P1", P1)]})
    assert not r.ok
    assert any("J0" in p and "its own mirror image" in p for p in r.problems)


def test_allowed_layer_with_nothing_drawn_fails():
    r = check(draw(), dict(ALLOWED, Metal3=[("X", db.Box(100, 100, 300, 300))]))
    assert "Metal3" in r.layers
    assert not r.ok
    assert any(p.startswith("Metal3: allowed X") for p in r.problems)


def test_bad_input():
    ly = draw()
    with pytest.raises(M.MirrorInputError, match="no cell 'nope'"):
        M.mirror_check(ly, "nope", {})
    with pytest.raises(M.MirrorInputError, match="unknown layer 'Poly'"):
        M.mirror_check(ly, "dual", {"Poly": [J1]})
    with pytest.raises(M.MirrorInputError, match="neither"):
        M.mirror_check(ly, "dual", {"GatPoly": [(1, 2, 3, 4)]})
    ly2 = db.Layout()
    c = ly2.create_cell("dual")
    c.shapes(ly2.layer(*T.L["Metal1"])).insert(db.Box(0, 0, 100, 100))
    with pytest.raises(M.MirrorInputError, match="prBoundary"):
        M.mirror_check(ly2, "dual", {})


def _gds(tmp_path, ly, name="cell.gds"):
    p = tmp_path / name
    ly.write(str(p))
    return p


def _cli(*args):
    return subprocess.run([sys.executable, "-m", "skald.mirror", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True)


def test_cli_exit_codes(tmp_path):
    good = _gds(tmp_path, draw(jumpers=(), vias=()), "good.gds")
    r = _cli(good, "--cell", "dual")
    assert r.returncode == 0, r.stdout + r.stderr
    assert "mirror check of dual: OK" in r.stdout
    bad = _gds(tmp_path, draw(), "bad.gds")
    r = _cli(bad, "--cell", "dual")
    assert r.returncode == 1, r.stdout + r.stderr
    assert "NOT ALLOWED" in r.stdout and "FAIL dual: GatPoly: difference" in r.stdout
    r = _cli(good, "--cell", "other")
    assert r.returncode == 2 and "no cell 'other'" in r.stderr
    r = _cli(tmp_path / "missing.gds", "--cell", "dual")
    assert r.returncode == 2 and "missing.gds: no such file" in r.stderr
    r = _cli(good, "--cell", "dual", "--stick", tmp_path / "missing.stick")
    assert r.returncode == 2 and "missing.stick: no such file" in r.stderr


def _fake_generator(monkeypatch, builder, name="dual"):
    import skald.layout
    import skald.stick
    monkeypatch.setattr(skald.stick, "parse", lambda path: SimpleNamespace(cell=name))
    monkeypatch.setattr(skald.layout, "build", lambda st, ly: (SimpleNamespace(name=st.cell), builder))


def test_cli_takes_allowed_boxes_from_the_generator(tmp_path, monkeypatch, capsys):
    gds = _gds(tmp_path, draw())
    stick = tmp_path / "dual.stick"
    stick.write_text("cell dual\n")
    _fake_generator(monkeypatch, SimpleNamespace(jumpers=[("J1", J1), ("J2", J2)], program_asym=[("P1", P1)]))
    assert M.main([str(gds), "--cell", "dual", "--stick", str(stick)]) == 0
    assert "drawn: allowed P1" in capsys.readouterr().out
    # the generator reports one jumper fewer than is drawn
    _fake_generator(monkeypatch, SimpleNamespace(jumpers=[("J1", J1)], program_asym=[("P1", P1)]))
    assert M.main([str(gds), "--cell", "dual", "--stick", str(stick)]) == 1


def test_cli_generator_without_reports_is_bad_input(tmp_path, monkeypatch, capsys):
    gds = _gds(tmp_path, draw())
    stick = tmp_path / "dual.stick"
    stick.write_text("cell dual\n")
    _fake_generator(monkeypatch, SimpleNamespace(jumpers=[]))
    assert M.main([str(gds), "--cell", "dual", "--stick", str(stick)]) == 2
    assert "does not report 'program_asym'" in capsys.readouterr().err
    _fake_generator(monkeypatch, SimpleNamespace(jumpers=[], program_asym=[]), name="other")
    assert M.main([str(gds), "--cell", "dual", "--stick", str(stick)]) == 2
    assert "describes cell 'other'" in capsys.readouterr().err
