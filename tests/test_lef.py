"""LEF abstracts as documented (docs/template.md): a signal pin is exactly its
drawn pin shapes, supplies hold the rails and the cage, all other metal is OBS,
and a Metal2 blanket OBS covers the compartment clear of the signal pins.  The
check (skald.lef.check_lef) passes the written LEF and fails damaged ones."""
from pathlib import Path

import klayout.db as db
import pytest

from skald import damage as D
from skald import lef as L
from skald import template as T
from skald.layout import build, draw_frame, new_layout
from skald.stick import parse

ROOT = Path(__file__).resolve().parent.parent
DIRS = {"A": "input", "Q": "output", "VDD": "inout", "VSS": "inout"}
W = 5 * T.SITE_W


def small_cell(ly: db.Layout) -> db.Cell:
    """Frame + an edge input A (strip, link to an inner Via1) + an inner output Q."""
    c = ly.create_cell("tcell")
    li = {n: ly.layer(*v) for n, v in T.L.items()}
    draw_frame(c, li, W)

    def box(layer, *xy):
        c.shapes(li[layer]).insert(db.Box(*xy))

    def label(net, x, y):
        c.shapes(li["Metal2.text"]).insert(db.Text(net, db.Trans(x, y)))

    # A: strip on the first track inside the left edge, linked to a Via1 pad at x = 1.2
    box("Metal2", 380, 1115, 580, 3925)
    box("Metal2.pin", 380, 1115, 580, 3925)
    label("A", 480, 2520)
    box("Metal2", 580, 1955, 1345, 2245)
    box("Via1", 1105, 2005, 1295, 2195)
    box("Metal1", 1055, 1970, 1345, 2230)
    # Q: Metal2 over its own Via1, the pin shape is that pad
    box("Metal2", 1775, 2375, 2065, 3085)
    box("Metal2.pin", 1775, 2375, 2065, 3085)
    label("Q", 1920, 2730)
    box("Via1", 1825, 2635, 2015, 2825)
    box("Metal1", 1790, 1000, 2050, 2900)
    # an inner net on Metal1 only
    box("Metal1", 1300, 3300, 1600, 4200)
    return c


@pytest.fixture
def good(tmp_path):
    ly = new_layout()
    c = small_cell(ly)
    gds = tmp_path / "t.gds"
    ly.write(str(gds))
    lef = tmp_path / "t.lef"
    L.write_lef(lef, [L.macro_text(ly, c, DIRS)])
    return lef, gds


def macro(lef: Path) -> dict:
    return L.parse_lef(lef.read_text(), str(lef))["tcell"]


def edited(lef: Path, out: Path, fn) -> Path:
    out.write_text(fn(lef.read_text()))
    return out


def region(rects) -> db.Region:
    return db.Region([db.Box(*[round(v * 1000) for v in r]) for r in rects]).merged()


def _section(text: str, start: str, end: str) -> tuple[int, int]:
    i = text.index(start)
    return i, text.index(end, i)


# ------------------------------------------------------------------ the written LEF
def test_good_lef_passes(good):
    assert L.check_lef(*good) == []


def test_signal_pins_are_their_pin_shapes(good):
    m = macro(good[0])
    assert m["pins"]["A"] == {"Metal2": [(0.38, 1.115, 0.58, 3.925)]}
    assert m["pins"]["Q"] == {"Metal2": [(1.775, 2.375, 2.065, 3.085)]}


def test_supplies_hold_rails_cage_and_ties(good):
    m = macro(good[0])
    vss = m["pins"]["VSS"]
    assert (0.0, -0.22, 2.4, 0.22) in vss["Metal1"]
    assert len(vss["Via1"]) == W // T.SITE_W
    cage = region(vss["Metal2"])
    assert cage.bbox() == db.Box(-100, -200, W + 100, T.ROW_H // 2 - T.CAGE_GAP // 2)


def test_obs_holds_other_metal_and_the_blanket(good):
    m = macro(good[0])
    obs2 = region(m["obs"]["Metal2"])
    obs1 = region(m["obs"]["Metal1"])
    link = db.Region(db.Box(580, 1955, 1345, 2245))
    assert (link - obs2).is_empty()                        # the rest of A's metal
    assert (db.Region(db.Box(1300, 3300, 1600, 4200)) - obs1).is_empty()
    assert (db.Region(db.Box(1790, 1000, 2050, 2900)) - obs1).is_empty()   # Q's Metal1
    inside = db.Region(db.Box(100, 200, W - 100, T.ROW_H - 200))
    pins = region(m["pins"]["A"]["Metal2"] + m["pins"]["Q"]["Metal2"])
    assert (inside - pins.sized(L.PIN_CLEARANCE) - obs2).is_empty()         # the blanket
    # within the clearance only drawn metal is blocked, never a pin
    near = (obs2 & pins.sized(L.PIN_CLEARANCE)) - link
    assert near.is_empty(), near
    assert (obs2 & pins).is_empty()
    assert (obs2 - inside - link).is_empty()               # nothing on the cage


def test_pin_clearance_from_the_kit_rules():
    """The blanket OBS keeps from a pin strip of the kit's minimum Metal2 width (M2.a) the
    kit's Metal2 space (M2.b) plus the overhang of a Via2 landing pad centred on the strip:
    the cut (Vn.a) with the Metal2 enclosure on two opposite sides (Vn.c1); the values of
    the kit's KLayout DRC deck."""
    import json
    from skald.kit import kit_file
    r = json.loads(kit_file("libs.tech", "klayout", "tech", "drc", "rule_decks",
                            "sg13g2_tech_default.json").read_text())["drc_rules"]
    pad = r["Vn_a"] + 2 * r["Vn_c1"]
    assert L.PIN_CLEARANCE == round((r["Mn_b"] + (pad - r["Mn_a"]) / 2) * 1000)


def test_c2_drawn_by_the_generator(tmp_path):
    """The tests' own C-element (tests/cases/pex/tc2.stick; the library's LEF against its
    layout: CI's steps views and consistency)."""
    stick = ROOT / "tests" / "cases" / "pex" / "tc2.stick"
    ly = new_layout()
    c, _ = build(parse(stick), ly)
    gds = tmp_path / "c2.gds"
    ly.write(str(gds))
    lef = tmp_path / "c2.lef"
    st = parse(stick)
    dirs = {p.name: p.direction for p in st.pins} | {"VDD": "inout", "VSS": "inout"}
    L.write_lef(lef, [L.macro_text(ly, c, dirs)])
    assert L.check_lef(lef, gds) == []
    m = L.parse_lef(lef.read_text())["tc2"]
    b = region(m["pins"]["B"]["Metal2"]).bbox()
    assert b.width() == T.M2_WIRE and b.right == 4320 - T.SITE_W + T.M2_WIRE // 2


# ------------------------------------------------------------------ damaged LEFs
def test_pin_moved_caught(good, tmp_path):
    lef, gds = good
    f = D.lef_pin_moved(lef, "tcell", "A", tmp_path / "moved.lef")
    probs = L.check_lef(f, gds)
    assert any("tcell/A Metal2 RECT 1.38 1.115 1.58 3.925 is not on the drawn pin shapes" in p
               for p in probs), probs


def test_pin_grown_caught(good, tmp_path):
    """The old LEF: pin A with all of A's Metal2 (the link into the cell)."""
    lef, gds = good
    f = D.lef_pin_grown(lef, gds, "tcell", "A", tmp_path / "grown.lef")
    assert len(macro(f)["pins"]["A"]["Metal2"]) > 1
    probs = L.check_lef(f, gds)
    assert any("tcell/A: the Metal2 pin is larger than its drawn pin shapes" in p for p in probs), probs


def test_pin_shrunk_caught(good, tmp_path):
    lef, gds = good
    f = edited(lef, tmp_path / "shrunk.lef", lambda t: t.replace("RECT 0.38 1.115 0.58 3.925", "RECT 0.38 1.5 0.58 3.925"))
    probs = L.check_lef(f, gds)
    assert any("tcell/A: the Metal2 pin lacks part of its drawn pin shapes" in p for p in probs), probs


def test_metal2_obs_removed_caught(good, tmp_path):
    lef, gds = good

    def drop(t):
        i = t.index("    LAYER Metal2 ;", t.index("  OBS"))
        j = t.index("  END\n", i)
        return t[:i] + t[j:]
    probs = L.check_lef(edited(lef, tmp_path / "noobs.lef", drop), gds)
    assert any("blanket OBS over the compartment is missing" in p for p in probs), probs
    assert any("drawn Metal2 covered by neither a pin nor OBS" in p for p in probs), probs


def test_one_blanket_rect_removed_caught(good, tmp_path):
    lef, gds = good
    m = macro(lef)
    # a blanket rectangle that holds no drawn metal
    drawn = db.Region(db.Box(580, 1955, 1345, 2245))
    victim = next(r for r in m["obs"]["Metal2"] if (region([r]) & drawn).is_empty())
    line = "RECT " + " ".join(f"{v:g}" for v in victim) + " ;"
    text = lef.read_text()
    assert line in text
    probs = L.check_lef(edited(lef, tmp_path / "hole.lef", lambda t: t.replace("      " + line + "\n", "")), gds)
    assert len(probs) == 1 and "blanket OBS over the compartment is missing" in probs[0], probs


def test_metal1_obs_removed_caught(good, tmp_path):
    lef, gds = good

    def drop(t):
        i = t.index("    LAYER Metal1 ;", t.index("  OBS"))
        j = t.index("    LAYER Metal2 ;", i)
        return t[:i] + t[j:]
    probs = L.check_lef(edited(lef, tmp_path / "nom1.lef", drop), gds)
    assert any("drawn Metal1 covered by neither a pin nor OBS" in p for p in probs), probs


def test_obs_over_pin_caught(good, tmp_path):
    lef, gds = good

    def add(t):
        i = t.index("    LAYER Metal2 ;\n", t.index("  OBS")) + len("    LAYER Metal2 ;\n")
        return t[:i] + "      RECT 0.4 2 0.5 2.2 ;\n" + t[i:]
    probs = L.check_lef(edited(lef, tmp_path / "over.lef", add), gds)
    assert probs == [f"{tmp_path / 'over.lef'}: tcell: Metal2 OBS over a pin at (0.4 2 0.5 2.2)"], probs


def test_supply_rect_off_metal_caught(good, tmp_path):
    lef, gds = good
    f = edited(lef, tmp_path / "vdd.lef", lambda t: t.replace("RECT 0 4.82 2.4 5.26", "RECT 0 4.6 2.4 5.26"))
    probs = L.check_lef(f, gds)
    assert any("tcell/VDD Metal1 RECT 0 4.6 2.4 5.26 is not on the drawn metal of VDD" in p for p in probs), probs


def test_wrong_size_and_missing_pin_caught(good, tmp_path):
    lef, gds = good

    def damage(t):
        t = t.replace("SIZE 2.4 BY 5.04", "SIZE 2.88 BY 5.04")
        i, j = _section(t, "  PIN Q\n", "  END Q\n")
        return t[:i] + t[j + len("  END Q\n"):]
    probs = L.check_lef(edited(lef, tmp_path / "size.lef", damage), gds)
    assert any("SIZE (2.88, 5.04) is not the prBoundary" in p for p in probs), probs
    assert any("labelled pin Q of the layout is not in the LEF" in p for p in probs), probs


def test_check_pins_on_shapes_is_the_full_check(good, tmp_path):
    lef, gds = good
    f = D.lef_pin_grown(lef, gds, "tcell", "A", tmp_path / "grown.lef")
    assert L.check_pins_on_shapes(f, gds) == L.check_lef(f, gds) != []
