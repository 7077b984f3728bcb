"""The Metal2 cage check (skald.cage) on small layouts drawn here from the
template's numbers: a good cell passes; a removed post, a shortened bar, an
opening one grid step past the limit, a signal on the ring, wrong or missing
supply nets fail; an opening exactly at the limit passes."""
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from skald import cage
from skald import damage as D
from skald import template as T
from skald.layout import build, draw_frame, new_layout
from skald.stick import parse

ROOT = Path(__file__).resolve().parent.parent
P, B, G, H = T.CAGE_POST_W // 2, T.CAGE_BAR_W // 2, T.CAGE_GAP // 2, T.ROW_H
MID = H // 2


def li(ly, name):
    return ly.layer(*T.L[name])


def draw_cell(ly, name="cell", sites=3, gap=T.CAGE_GAP, posts=("left", "right"), bars=True,
              labels=True):
    """A device-free cell with rails, Via1 ties and the cage, drawn here from
    template.py (not by skald.layout).  gap: the split of each side's posts."""
    c = ly.create_cell(name)
    W = sites * T.SITE_W

    def box(layer, *xy):
        c.shapes(li(ly, layer)).insert(db.Box(*xy))

    box("prBoundary", 0, 0, W, H)
    for y, net in ((0, "VSS"), (H, "VDD")):
        box("Metal1", 0, y - T.RAIL_W // 2, W, y + T.RAIL_W // 2)
        box("Metal1.pin", 0, y - T.RAIL_W // 2, W, y + T.RAIL_W // 2)
        for k in range(sites):
            xc = T.SITE_W // 2 + k * T.SITE_W
            box("Via1", xc - T.VIA1 // 2, y - T.VIA1 // 2, xc + T.VIA1 // 2, y + T.VIA1 // 2)
        if bars:
            box("Metal2", -P, y - B, W + P, y + B)
            box("Metal2.pin", -P, y - B, W + P, y + B)
        if labels:
            c.shapes(li(ly, "Metal1.text")).insert(db.Text(net, db.Trans(W // 2, y)))
            c.shapes(li(ly, "Metal2.text")).insert(db.Text(net, db.Trans(W // 2, y)))
    lo, hi = MID - gap // 2, MID + gap - gap // 2
    for side, xe in (("left", 0), ("right", W)):
        if side in posts:
            box("Metal2", xe - P, -B, xe + P, lo)
            box("Metal2", xe - P, hi, xe + P, H + B)
    return c


def one(tmp_path, **kw) -> Path:
    ly = new_layout()
    c = draw_cell(ly, **kw)
    out = tmp_path / "cell.gds"
    ly.write(str(out))
    return out


# ------------------------------------------------------------------ the limit
def test_opening_limit_from_the_kit_rules():
    """A Metal2 wire of the kit's minimum width (M2.a) passes an opening only with the
    kit's minimum space (M2.b) to the post on each side: the narrowest opening that
    lets a wire through is M2.a + 2 M2.b (the values of the kit's KLayout DRC deck),
    and the widest allowed is one manufacturing grid step below it."""
    import json
    from skald.kit import kit_file
    rules = json.loads(kit_file("libs.tech", "klayout", "tech", "drc", "rule_decks",
                                "sg13g2_tech_default.json").read_text())["drc_rules"]
    grid = round(rules["grid"] * 1000)
    assert cage.PASS_WIDTH == round((rules["Mn_a"] + 2 * rules["Mn_b"]) * 1000)
    assert cage.MAX_OPENING == cage.PASS_WIDTH - grid and T.GRID == grid
    assert cage.max_opening_ok(cage.MAX_OPENING)
    assert not cage.max_opening_ok(cage.MAX_OPENING + T.GRID)
    assert cage.max_opening_ok(T.CAGE_GAP)


def test_gap_exactly_at_limit_passes():
    ly = new_layout()
    c = draw_cell(ly, gap=cage.MAX_OPENING)
    assert cage.check_cell(ly, c) == []


def test_gap_one_step_past_limit_fails():
    ly = new_layout()
    c = draw_cell(ly, gap=cage.MAX_OPENING + T.GRID)
    probs = cage.check_cell(ly, c)
    assert len(probs) == 2, probs                       # both side edges
    assert all("open over y" in p and "(0.620 um" in p for p in probs), probs


# ------------------------------------------------------------------ cells
def test_good_cell_passes():
    ly = new_layout()
    assert cage.check_cell(ly, draw_cell(ly)) == []


@pytest.mark.parametrize("sites", [1, 3])
def test_generator_frame_passes(sites):
    ly = new_layout()
    c = ly.create_cell("frame")
    draw_frame(c, {n: ly.layer(*v) for n, v in T.L.items()}, sites * T.SITE_W)
    assert cage.check_cell(ly, c) == []


def test_small_cells_pass(tmp_path):
    """The tests' own C-element and fill (the library's cells: CI's step cage)."""
    ly = new_layout()
    for stick in (ROOT / "tests/cases/pex/tc2.stick", ROOT / "tests/cases/drawing/tfill.stick"):
        c, _ = build(parse(stick), ly)
        assert cage.check_cell(ly, c) == [], stick.stem


def test_missing_post_fails():
    ly = new_layout()
    c = draw_cell(ly, posts=("right",))
    probs = cage.check_cell(ly, c)
    assert any("left post is open over y 0.200..4.840" in p for p in probs), probs


@pytest.mark.parametrize("side,net", [("left", "VSS"), ("right", "VSS"), ("left", "VDD"), ("right", "VDD")])
def test_damage_post_removed_caught(tmp_path, side, net):
    src = one(tmp_path)
    out = D.cage_post_removed(src, "cell", tmp_path / "d" / "cell.gds", side=side, net=net)
    assert cage.check_gds(src) == []
    probs = cage.check_gds(out)
    assert any(f"the {side} post is open" in p for p in probs), probs


@pytest.mark.parametrize("net,end", [("VSS", "right"), ("VSS", "left"), ("VDD", "right"), ("VDD", "left")])
def test_damage_bar_shortened_caught(tmp_path, net, end):
    src = one(tmp_path)
    out = D.cage_bar_shortened(src, "cell", tmp_path / "d" / "cell.gds", net=net, end=end, by_nm=300)
    probs = cage.check_gds(out)
    assert any(f"the {net} bar is not along the whole cell width" in p for p in probs), probs


def test_bar_gap_in_the_middle_fails():
    ly = new_layout()
    c = draw_cell(ly)
    li2 = li(ly, "Metal2")
    reg = db.Region(c.shapes(li2)) - db.Region(db.Box(600, -B, 700, B))   # 0.10 slot in the VSS bar
    c.shapes(li2).clear()
    c.shapes(li2).insert(reg)
    probs = cage.check_cell(ly, c)
    assert any("VSS bar is not along the whole cell width: (0.600, -0.200)-(0.700, 0.200)" in p
               for p in probs), probs


def test_thin_post_fails():
    """A post narrower than the template's 0.20 leaves its line open."""
    ly = new_layout()
    c = draw_cell(ly, posts=("right",))
    c.shapes(li(ly, "Metal2")).insert(db.Box(-P, -B, P - 50, MID - G))
    c.shapes(li(ly, "Metal2")).insert(db.Box(-P, MID + G, P, H + B))
    probs = cage.check_cell(ly, c)
    assert any("left post is open over y 0.200..2.730" in p for p in probs), probs


def test_signal_through_the_gap_fails():
    ly = new_layout()
    c = draw_cell(ly)
    c.shapes(li(ly, "Metal2")).insert(db.Box(-400, MID - 100, 600, MID + 100))
    c.shapes(li(ly, "Metal2.text")).insert(db.Text("X", db.Trans(300, MID)))
    probs = cage.check_cell(ly, c)
    assert any("Metal2 of net X on the left" in p for p in probs), probs


def test_unnamed_post_piece_fails():
    """A post that does not touch its bar is on no supply net."""
    ly = new_layout()
    c = draw_cell(ly, posts=("right",))
    c.shapes(li(ly, "Metal2")).insert(db.Box(-P, B + 50, P, MID - G))      # 0.05 above the bar
    c.shapes(li(ly, "Metal2")).insert(db.Box(-P, MID + G, P, H + B))
    probs = cage.check_cell(ly, c)
    assert any("Metal2 of net (unnamed) on the left VSS post" in p for p in probs), probs


def test_closed_gap_is_a_short():
    ly = new_layout()
    c = draw_cell(ly, gap=0)
    probs = cage.check_cell(ly, c)
    assert any("Metal2 of net VDD,VSS on the left VSS post" in p for p in probs), probs


def test_swapped_supplies_fail():
    ly = new_layout()
    c = draw_cell(ly, labels=False)
    W = 3 * T.SITE_W
    for y, net in ((0, "VDD"), (H, "VSS")):
        c.shapes(li(ly, "Metal2.text")).insert(db.Text(net, db.Trans(W // 2, y)))
    probs = cage.check_cell(ly, c)
    assert any("VDD Metal2 on the VSS bar" in p for p in probs), probs
    assert any("the VSS bar is not along the whole cell width" in p for p in probs), probs


def test_unlabelled_cage_fails():
    ly = new_layout()
    c = draw_cell(ly, labels=False)
    probs = cage.check_cell(ly, c)
    assert any("(unnamed)" in p for p in probs), probs


def test_not_row_height():
    ly = new_layout()
    c = ly.create_cell("short")
    c.shapes(li(ly, "prBoundary")).insert(db.Box(0, 0, 480, 3780))
    assert "not the row height" in cage.check_cell(ly, c)[0]


# ------------------------------------------------------------------ arrays
def array(tmp_path, damaged_first=False, wire=None) -> Path:
    """Two rows of three cells, the second flipped about x, as a placer does."""
    ly = new_layout()
    good = draw_cell(ly, "good")
    bad = draw_cell(ly, "bad", posts=("right",)) if damaged_first else good
    top = ly.create_cell("top")
    W = 3 * T.SITE_W
    for r in range(2):
        for k in range(3):
            c = bad if (r, k) == (0, 0) else good
            t = db.Trans(k * W, 0) if r == 0 else db.Trans(db.Trans.M0, k * W, 2 * H)
            top.insert(db.CellInstArray(c.cell_index(), t))
    if wire:
        top.shapes(li(ly, "Metal2")).insert(db.Box(*wire))
        top.shapes(li(ly, "Metal2.text")).insert(db.Text("S", db.Trans(wire[0] + 100, wire[1] + 100)))
    out = tmp_path / "array.gds"
    ly.write(str(out))
    return out


def test_array_passes(tmp_path):
    assert cage.check_array(array(tmp_path), "top") == []


def test_array_edge_cell_without_post_fails(tmp_path):
    probs = cage.check_array(array(tmp_path, damaged_first=True), "top")
    assert len(probs) == 1 and "bad#" in probs[0] and "left post is open" in probs[0], probs


def test_array_signal_across_shared_post_fails(tmp_path):
    W = 3 * T.SITE_W
    # a signal wire through the gap of the shared posts in the flipped row
    probs = cage.check_array(array(tmp_path, wire=(W - 400, H + MID - 100, W + 400, H + MID + 100)), "top")
    assert len(probs) == 4 and all("Metal2 of net S on the" in p for p in probs), probs
    assert sum("good#5" in p and "left" in p for p in probs) == 2, probs    # the flipped row's 2nd cell


def test_array_needs_instances(tmp_path):
    src = one(tmp_path)
    assert "nothing to check" in cage.check_array(src, "cell")[0]


def test_cli(tmp_path):
    ok = one(tmp_path)
    p = subprocess.run([sys.executable, "-m", "skald.cage", str(ok)], cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 0 and ": OK" in p.stdout, p.stdout + p.stderr
    bad = D.cage_post_removed(ok, "cell", tmp_path / "d" / "cell.gds")
    p = subprocess.run([sys.executable, "-m", "skald.cage", str(bad)], cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 1 and "1 problem(s)" in p.stdout, p.stdout + p.stderr
    arr = array(tmp_path)
    p = subprocess.run([sys.executable, "-m", "skald.cage", str(arr), "--top", "top"], cwd=ROOT,
                       capture_output=True, text=True)
    assert p.returncode == 0 and "6 placed instance(s)" in p.stdout, p.stdout + p.stderr


# ------------------------------------------------------------------ a library without a frame
def _library(tmp_path, extra=None) -> Path:
    """A library GDS: the good cell, and ``extra`` (a function drawing a second cell)."""
    ly = new_layout()
    draw_cell(ly, "good")
    if extra:
        extra(ly)
    tmp_path.mkdir(parents=True, exist_ok=True)
    out = tmp_path / "lib.gds"
    ly.write(str(out))
    return out


def test_library_cell_without_a_frame_fails(tmp_path):
    """A library cell with devices or pins and no prBoundary is not checked silently: it
    is named; the line counts the cells checked.  A cell with neither, and a cell placed
    in a checked one, are no problem."""
    checked, probs = cage.check_library(_library(tmp_path / "ok"))
    assert (checked, probs) == (["good"], [])

    def device(ly):
        c = ly.create_cell("bare_device")
        c.shapes(li(ly, "Activ")).insert(db.Box(0, 0, 1000, 500))
        c.shapes(li(ly, "GatPoly")).insert(db.Box(400, -200, 530, 700))
    checked, probs = cage.check_library(_library(tmp_path / "dev", device))
    assert checked == ["good"] and len(probs) == 1, probs
    assert "bare_device: no prBoundary, but it holds 1 device(s): its cage cannot be checked" in probs[0]

    def pin(ly):
        c = ly.create_cell("bare_pin")
        c.shapes(li(ly, "Metal2.pin")).insert(db.Box(0, 0, 200, 200))
    checked, probs = cage.check_library(_library(tmp_path / "pin", pin))
    assert checked == ["good"] and len(probs) == 1 and "bare_pin: no prBoundary, but it holds 1 pin" in probs[0]
    assert cage.check_gds(_library(tmp_path / "pin2", pin)) == [
        p.replace(str(tmp_path / "pin"), str(tmp_path / "pin2")) for p in probs]

    def label(ly):
        c = ly.create_cell("bare_label")
        c.shapes(li(ly, "Metal1.text")).insert(db.Text("A", db.Trans(0, 0)))
    assert "bare_label: no prBoundary, but it holds 1 pin" in cage.check_library(
        _library(tmp_path / "lab", label))[1][0]

    def metal_only(ly):              # no device, no pin: nothing a cage belongs around
        c = ly.create_cell("metal_only")
        c.shapes(li(ly, "Metal1")).insert(db.Box(0, 0, 200, 200))
    assert cage.check_library(_library(tmp_path / "m", metal_only)) == (["good"], [])

    def placed_part(ly):             # a part without a frame, placed in a framed cell
        part = ly.create_cell("part")
        part.shapes(li(ly, "Activ")).insert(db.Box(0, 0, 1000, 500))
        part.shapes(li(ly, "GatPoly")).insert(db.Box(400, -200, 530, 700))
        host = draw_cell(ly, "host")
        host.insert(db.CellInstArray(part.cell_index(), db.Trans(300, 1500)))
    assert cage.check_library(_library(tmp_path / "part", placed_part)) == (["good", "host"], [])
    # a library of unframed cells only has nothing checked: a problem
    ly = new_layout()
    device(ly)
    bare = tmp_path / "bare.gds"
    ly.write(str(bare))
    checked, probs = cage.check_library(bare)
    assert checked == [] and any("nothing to check" in p for p in probs) and len(probs) == 2, probs
    # the CLI counts what it checked and fails on the unframed cell
    p = subprocess.run([sys.executable, "-m", "skald.cage", str(_library(tmp_path / "cli", device))], cwd=ROOT,
                       capture_output=True, text=True)
    assert p.returncode == 1 and "cage check of 1 cell(s) with a prBoundary" in p.stdout, p.stdout + p.stderr
