"""Half-gates, crossing jumpers and programming vias in the generator
(docs/stick_format.md, "Half-gates" and "Programming vias")."""
from pathlib import Path

import klayout.db as db
import pytest

from skald import template as T
from skald.layout import build, new_layout
from skald.stick import parse

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "half"
SKIP_TEXT = {25}    # text datatype: labels are not mask data


def _drawn(path):
    st = parse(path)
    ly = new_layout()
    cell, b = build(st, ly)
    return st, ly, cell, b


def _asymmetry(ly, cell, W) -> dict[str, db.Region]:
    """Per drawn layer, what differs between the cell and its mirror about x = W/2."""
    mirror = db.Trans(db.Vector(W, 0)) * db.Trans(db.Trans.M90)
    names = {v: k for k, v in T.L.items()}
    out = {}
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        if info.datatype in SKIP_TEXT:
            continue
        r = db.Region(cell.begin_shapes_rec(li)).merged()
        x = r ^ r.transformed(mirror)
        if not x.is_empty():
            out[names.get((info.layer, info.datatype), info.to_s())] = x
    return out


def _boxes(region: db.Region) -> set[tuple]:
    return {(p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top) for p in region.each()}


def _with_images(boxes, W) -> set[tuple]:
    out = set()
    for (x1, y1, x2, y2) in boxes:
        out.add((x1, y1, x2, y2))
        out.add((W - x2, y1, W - x1, y2))
    return out


def test_half_gate_is_mirrored_about_the_centre():
    st, ly, cell, b = _drawn(CASES / "half_ok.stick")
    assert b.W == 2 * b.axis and b.W % T.SITE_W == 0
    assert [(p.name, p.side) for p in st.pins] == [("A0", "left"), ("Y0", "inner"), ("A1", "right"),
                                                   ("Y1", "inner")]
    assert st.ports == ["A0", "A1", "Y0", "Y1", "VDD", "VSS"]
    # the image's pin carries the image's name, at the mirrored place
    texts = {}
    for li in ly.layer_indexes():
        for s in cell.shapes(li).each():
            if s.is_text():
                texts.setdefault(s.text.string, []).append(s.text.trans.disp.x)
    assert texts["A0"] == [T.SITE_W] and texts["A1"] == [b.W - T.SITE_W]


def test_only_the_jumpers_break_the_symmetry():
    st, ly, cell, b = _drawn(CASES / "half_ok.stick")
    jumpers = [box for _, box in b.jumpers]
    assert len(jumpers) == 4                       # two crossing nets, a jumper at each end
    for j in jumpers:                              # minimum: Gat.a wide, Gat.b long
        assert (j.width(), j.height()) == (T.JUMPER_W, T.JUMPER_L)
    diff = _asymmetry(ly, cell, b.W)
    assert set(diff) == {"GatPoly"}, set(diff)
    want = _with_images({(j.left, j.bottom, j.right, j.top) for j in jumpers}, b.W)
    assert _boxes(diff["GatPoly"]) == want


def test_a_deleted_jumper_shows_in_the_asymmetry():
    st, ly, cell, b = _drawn(CASES / "half_ok.stick")
    gp = ly.layer(*T.L["GatPoly"])
    gone = b.jumpers[0][1]
    region = db.Region(cell.shapes(gp)) - db.Region(gone)
    cell.shapes(gp).clear()
    cell.shapes(gp).insert(region)
    diff = _asymmetry(ly, cell, b.W)
    want = _with_images({(j.left, j.bottom, j.right, j.top) for _, j in b.jumpers}, b.W)
    assert _boxes(diff["GatPoly"]) != want


def test_programming_via_drawn_only_where_programmed():
    st, ly, cell, b = _drawn(CASES / "prog_ok.stick")
    assert [lab for lab, _ in b.program_vias] == ["g_a (cell)"]
    c, k, net, _ = st.sites_at["g_a"]
    via = db.Region(cell.shapes(ly.layer(*T.L["Via1"])))
    at = lambda cc, kk: db.Box(b.x[cc] - 10, kk * T.TRACK - 10, b.x[cc] + 10, kk * T.TRACK + 10)
    assert not (via & db.Region(at(c, k))).is_empty()
    c2, k2, _, _ = st.sites_at["g_v"]
    assert (via & db.Region(at(c2, k2))).is_empty()


def test_every_program_is_the_same_drawing_but_its_vias(tmp_path):
    """A second program of the same grid: only Via1 differs (the site is kept clear
    in both, so the compaction and every other shape are the same)."""
    text = (CASES / "prog_ok.stick").read_text().replace("program g_a", "program g_v")
    other = tmp_path / "prog_ok.stick"
    other.write_text(text)
    _, ly1, c1, b1 = _drawn(CASES / "prog_ok.stick")
    _, ly2, c2, b2 = _drawn(other)
    assert b1.W == b2.W and b1.x == b2.x
    for name, ld in T.L.items():
        if ld[1] == 25:
            continue
        r1 = db.Region(c1.begin_shapes_rec(ly1.layer(*ld))).merged()
        r2 = db.Region(c2.begin_shapes_rec(ly2.layer(*ld))).merged()
        if name == "Via1":
            assert not (r1 ^ r2).is_empty()
        else:
            assert (r1 ^ r2).is_empty(), name


# the library's half-gates: CI's step mirror (each one's XOR against its mirror is
# exactly its jumpers and one-sided programming vias, skald.mirror) and step lvs


# ---------------------------------------------------------------- nets on the axis
def _labels(ly, cell) -> dict[str, list[tuple[int, int]]]:
    out: dict[str, list[tuple[int, int]]] = {}
    for li in ly.layer_indexes():
        for s in cell.shapes(li).each():
            if s.is_text():
                out.setdefault(s.text.string, []).append((s.text.trans.disp.x, s.text.trans.disp.y))
    return out


def test_axis_nets_are_their_own_image():
    st, ly, cell, b = _drawn(CASES / "axis_ok.stick")
    assert set(st.axis) == {"S", "Z"} and st.image("S") == "S" and st.image("Z") == "Z"
    # one pin each, not a pin and its image: S is a left pin (its image the right edge
    # strip of the same net), Z an inner pin on the axis
    assert [(p.name, p.side) for p in st.pins] == [("S", "left"), ("Y0", "inner"), ("Z", "inner"),
                                                   ("Y1", "inner")]
    assert st.ports == ["S", "Y0", "Y1", "Z", "VDD", "VSS"]
    labels = _labels(ly, cell)
    assert sorted(x for x, _ in labels["S"]) == [T.SITE_W, b.W - T.SITE_W]
    assert {x for x, _ in labels["Z"]} == {b.W // 2}


def test_axis_nets_run_to_the_axis_and_meet_their_image():
    st, ly, cell, b = _drawn(CASES / "axis_ok.stick")
    m2 = db.Region(cell.shapes(ly.layer(*T.L["Metal2"]))).merged()
    last = b.x[st.ncols - 1]
    for k in (5, 8):           # S on track 5, Z on track 8: one wire from the last column to its image
        wire = db.Region(db.Box(last, k * T.TRACK - T.M2_WIRE // 2, b.W - last, k * T.TRACK + T.M2_WIRE // 2))
        assert (wire - m2).is_empty(), k
    # Z's strip on the axis, 0.20 wide, over its tracks 8-9 and a Via2 landing past each
    z = db.Box(b.W // 2 - T.M2_WIRE // 2, 8 * T.TRACK - T.M2_PAD // 2, b.W // 2 + T.M2_WIRE // 2,
               9 * T.TRACK + T.M2_PAD // 2)
    pins = db.Region(cell.shapes(ly.layer(*T.L["Metal2.pin"]))).merged()
    assert (db.Region(z) ^ (pins & db.Region(db.Box(b.W // 2 - 300, 400, b.W // 2 + 300, T.ROW_H - 400)))).is_empty()
    # nothing but the crossing jumpers breaks the symmetry
    diff = _asymmetry(ly, cell, b.W)
    assert set(diff) == {"GatPoly"}
    assert _boxes(diff["GatPoly"]) == _with_images({(j.left, j.bottom, j.right, j.top) for _, j in b.jumpers},
                                                   b.W)


def test_axis_nets_pass_the_mirror_check():
    from skald.mirror import allowed_from_stick, mirror_check
    st, ly, cell, b = _drawn(CASES / "axis_ok.stick")
    name, allowed = allowed_from_stick(CASES / "axis_ok.stick")
    assert name == "axis_ok"
    assert mirror_check(ly, "axis_ok", allowed).ok


def test_inner_pin_with_a_track_range_is_a_strip():
    """Y0's pin (inner, tracks 6-7) is its Metal2 in the one column that carries it on
    both tracks, not the rest of its Metal2 line on track 7."""
    st, ly, cell, b = _drawn(CASES / "axis_ok.stick")
    pins = db.Region(cell.shapes(ly.layer(*T.L["Metal2.pin"]))).merged()
    y0 = pins & db.Region(db.Box(0, 400, b.W // 2 - 600, T.ROW_H - 400))      # not the cage
    y0 -= db.Region(db.Box(T.SITE_W - 200, 0, T.SITE_W + 200, T.ROW_H))      # S's edge strip
    assert y0.count() == 1
    bb = y0.bbox()
    assert (bb.left, bb.right) == (b.x[2] - T.M2_PAD // 2, b.x[2] + T.M2_PAD // 2)
    assert (bb.bottom, bb.top) == (6 * T.TRACK - T.M2_PAD // 2, 7 * T.TRACK + T.M2_WIRE // 2)
    m2 = db.Region(cell.shapes(ly.layer(*T.L["Metal2"]))).merged()
    assert not (m2 & db.Region(db.Box(b.x[4] - 10, 7 * T.TRACK - 10, b.x[4] + 10, 7 * T.TRACK + 10))).is_empty()
    assert (pins & db.Region(db.Box(b.x[4] - 10, 7 * T.TRACK - 10, b.x[4] + 10, 7 * T.TRACK + 10))).is_empty()
    assert _labels(ly, cell)["Y0"] == [((bb.left + bb.right) // 2, (6 * T.TRACK + 7 * T.TRACK) // 2)]
