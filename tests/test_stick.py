"""Stick reader and generator: malformed files name file, line and column;
nothing is written on error; the tests' own small cells (tests/cases/drawing/,
tests/cases/pex/tc2.stick) build as their sticks say (skald.drawcheck), and each fault
the check looks for is found when drawn in.  Every library cell's drawing is checked
by CI's step views (skald.drawcheck.check_stick on cells/*.stick)."""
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
    st = parse(ROOT / "tests/cases/pex/tc2.stick")
    _, b = build(st, new_layout())
    assert b.W % 480 == 0 and b.W > 0
    assert st.ports == ["A", "B", "Q", "VDD", "VSS"]


# ---------------------------------------------------------------- one-strip gates
import klayout.db as db  # noqa: E402

from skald import drawcheck as C  # noqa: E402
from skald import template as T  # noqa: E402

DRAWING = ROOT / "tests" / "cases" / "drawing"
OWN = sorted(DRAWING.glob("*.stick")) + [ROOT / "tests/cases/pex/tc2.stick",
                                         ROOT / "tests/cases/half/half_ok.stick",
                                         ROOT / "tests/cases/half/prog_ok.stick"]


def _drawn(path):
    st = parse(path)
    ly = new_layout()
    cell, b = build(st, ly)
    return st, ly, cell, b


@pytest.mark.parametrize("path", OWN, ids=[p.stem for p in OWN])
def test_small_cells_build_as_their_sticks_say(path):
    assert C.check_stick(path) == []


def test_a_cell_uses_one_strip_gates():
    st = parse(DRAWING / "tac2.stick")
    assert any(k == "g" and not (st.device(c, "P") and st.device(c, "N")) for c, k in enumerate(st.kinds)), \
        "tac2 has no gate with a device on one strip only"


def test_one_strip_check_catches_activ_under_the_gate():
    st, ly, cell, b = _drawn(DRAWING / "tac2.stick")
    assert C.one_strip_faults(st, ly, cell, b) == []
    c = next(c for c, k in enumerate(st.kinds) if k == "g" and not st.device(c, "P"))
    # bridge the broken PMOS strip under the poly: a transistor the stick does not have
    cell.shapes(ly.layer(*T.L["Activ"])).insert(db.Box(b.x[c - 1], T.P_BASE - 300, b.x[c + 1], T.P_BASE))
    faults = C.one_strip_faults(st, ly, cell, b)
    assert any("transistor on P where the stick has none" in f for f in faults), faults
    assert any("not broken" in f for f in faults), faults
    assert faults == [f for f in C.problems(st, ly, cell, b) if f.startswith("column ")]


def test_metal2_check_catches_a_thin_link_notch(monkeypatch):
    # with the link never widened, tor4's A pad leaves a notch by its strip
    import skald.layout as L
    assert C.metal_faults(*_drawn(DRAWING / "tor4.stick")[1:3]) == []
    monkeypatch.setattr(L.T, "M2_SPACE", 0)
    _, ly, cell, _ = _drawn(DRAWING / "tor4.stick")
    monkeypatch.undo()
    faults = C.metal_faults(ly, cell)
    assert faults and all(f.startswith("Metal2: ") for f in faults), faults


def test_metal1_notch_and_degenerate_box_are_found():
    st, ly, cell, b = _drawn(DRAWING / "tinv.stick")
    assert C.problems(st, ly, cell, b) == []
    # a U of Metal1 above the cell whose prongs stand 100 nm apart (one polygon): a notch
    u = db.Region([db.Box(0, 6000, 700, 6200), db.Box(0, 6200, 300, 6800), db.Box(400, 6200, 700, 6800)])
    cell.shapes(ly.layer(*T.L["Metal1"])).insert(u.merged())
    cell.shapes(ly.layer(*T.L["GatPoly"])).insert(db.Box(100, 100, 100, 300))
    probs = C.problems(st, ly, cell, b)
    assert any(p.startswith("Metal1: ") and "notch" in p for p in probs), probs
    assert any("a box of zero area" in p for p in probs), probs


def test_width_and_matched_pitches_are_checked():
    st, ly, cell, b = _drawn(DRAWING / "tinv.stick")
    b.W += 5
    assert any("not a whole number" in p for p in C.problems(st, ly, cell, b))
    # the match case built without its 'match': the runs' pitches differ, and the check says so
    st = parse(MATCH)
    assert C.match_faults(st, _drawn(MATCH)[3]) == []
    free = parse(MATCH)
    free.match = []
    b2 = build(free, new_layout())[1]
    assert C.match_faults(st, b2) and C.match_faults(free, b2) == []


def _region(ly, cell, name):
    import klayout.db as db
    from skald import template as T
    return db.Region(cell.begin_shapes_rec(ly.layer(*T.L[name]))).merged()


def test_tap_keyword_read():
    st = parse(DRAWING / "ttap.stick")
    assert st.tap and not st.kinds and st.sites == 2 and st.ports == ["VDD", "VSS"]
    assert not parse(DRAWING / "tfill.stick").tap


def test_tap_cell_draws_ties_outside_psd():
    """The tap cell: its well tie is Activ in the NWell not under pSD, its substrate
    tie Activ under pSD outside the NWell, each reaching the template's limit; a fill
    drawn on the same frame has neither and keeps the pSD over its PMOS half."""
    import klayout.db as db
    from skald import template as T
    ly = new_layout()
    tap, b = build(parse(DRAWING / "ttap.stick"), ly)
    fill, _ = build(parse(DRAWING / "tfill.stick"), ly)
    assert b.W == T.TAP_SITES * T.SITE_W
    act, psd, nw = (_region(ly, tap, n) for n in ("Activ", "pSD", "NWell"))
    nplus, pplus = (act - psd) & nw, (act & psd) - nw
    mid = db.Region(db.Box(0, T.TAP_W // 2, b.W, T.ROW_H - T.TAP_W // 2))
    assert (nplus & mid).bbox() == db.Box(T.TIE_N_INSET, T.TIE_N_BOT, b.W - T.TIE_N_INSET,
                                          T.ROW_H - T.TAP_W // 2)
    assert (pplus & mid).bbox() == db.Box(T.TIE_P_INSET, T.TAP_W // 2, b.W - T.TIE_P_INSET, T.TIE_P_TOP)
    assert (psd & db.Region(db.Box(-1000, T.NWELL_Y, b.W + 1000, T.ROW_H))).is_empty()
    cont = _region(ly, tap, "Cont")
    assert len(list((cont & nplus & mid).each())) >= 1 and len(list((cont & pplus & mid).each())) >= 1
    fact, fpsd = _region(ly, fill, "Activ"), _region(ly, fill, "pSD")
    assert (fact & mid).is_empty()
    assert not (fpsd & db.Region(db.Box(0, T.NWELL_Y, T.SITE_W, T.PSD_P_TOP))).is_empty()


# template.py's rule values (nm, nm^2 for areas) and the rule of the kit's DRC deck each is
RULES = {"PSD_W": "pSD_a", "PSD_SPACE": "pSD_b", "PSD_ENC_NW": "pSD_c", "PSD_ENC_PW": "pSD_c1",
         "PSD_TO_NACT_PW": "pSD_d", "PSD_TO_NACT_NW": "pSD_d1", "NW_ENC_NTIE": "NW_e",
         "NW_TO_PTIE": "NW_f", "L_MIN": "Gat_a", "CONT": "Cnt_a", "CONT_SPACE": "Cnt_b",
         "CONT_ACT_ENC": "Cnt_c", "CONT_POLY_ENC": "Cnt_d", "CONT_POLY_TO_ACT": "Cnt_e",
         "CONT_TO_GATE": "Cnt_f", "POLY_SPACE": "Gat_b", "POLY_ENDCAP": "Gat_c", "POLY_TO_ACT": "Gat_d",
         "ACT_W": "Act_a", "ACT_SPACE": "Act_b", "M1_W": "M1_a", "M1_SPACE": "M1_b", "M1_AREA": "M1_d",
         "M2_W": "Mn_a", "M2_SPACE": "Mn_b", "M2_AREA": "Mn_d", "VIA1": "V1_a", "VIA1_SPACE": "V1_b",
         "VIA2": "Vn_a", "VIA2_ENC": "Vn_c1", "VIA2_ENC_MIN": "Vn_c", "GRID": "grid"}


def kit_rules() -> dict:
    """The rule values of the kit's KLayout DRC deck (um, um^2)."""
    import json
    from skald.kit import kit_file
    f = kit_file("libs.tech", "klayout", "tech", "drc", "rule_decks", "sg13g2_tech_default.json")
    return json.loads(f.read_text())["drc_rules"]


def test_template_rule_values_are_the_kits():
    from skald import template as T
    rules = kit_rules()
    for name, rule in RULES.items():
        want = rules[rule] * (1e6 if name.endswith("_AREA") else 1e3)
        assert abs(getattr(T, name) - want) < 1e-6, f"template {name} = {getattr(T, name)}, kit {rule} = {rules[rule]}"


def _row(cells: list):
    """The cells (stick files) abutted left to right in one row: (layout, top cell)."""
    ly = new_layout()
    top = ly.create_cell("row")
    x = 0
    for name in cells:
        c, b = build(parse(name), ly)
        top.insert(db.CellInstArray(c.cell_index(), db.Trans(x, 0)))
        x += b.W
    return ly, top


def tie_rule_problems(cells: list) -> list[str]:
    """The rules the tap cell's tie limits answer (docs/template.md, "The tap cell"),
    measured on the drawn row with the kit's rule values: pSD.b between pSD shapes;
    pSD.c1 enclosure of the substrate tie; pSD.d from the pSD to N+ device Activ
    outside the NWell; pSD.d1 from the pSD to the well tie; Act.b between Activ; NW.e
    enclosure of the well tie; NW.f from the NWell to the substrate tie; pSD.c
    enclosure of P+ device Activ in the NWell."""
    rules = {k: round(v * 1000) for k, v in kit_rules().items() if isinstance(v, float)}
    ly, top = _row(cells)

    def reg(n):
        return db.Region(top.begin_shapes_rec(ly.layer(*T.L[n]))).merged()
    act, psd, nw, poly = reg("Activ"), reg("pSD"), reg("NWell"), reg("GatPoly")
    tie, dev = act.not_interacting(poly), act.interacting(poly)
    ntie, ptie = (tie - psd) & nw, (tie & psd) - nw
    ndev, pdev = (dev - psd) - nw, (dev & psd) & nw
    assert not ntie.is_empty() and not ptie.is_empty() and not ndev.is_empty() and not pdev.is_empty()
    found = {
        "pSD.b space": psd.space_check(rules["pSD_b"]).count() + psd.notch_check(rules["pSD_b"]).count(),
        "pSD.c1 enclosure of the substrate tie": psd.enclosing_check(ptie, rules["pSD_c1"]).count(),
        "pSD.d to N+ device Activ": psd.separation_check(ndev, rules["pSD_d"]).count(),
        "pSD.d1 to the well tie": psd.separation_check(ntie, rules["pSD_d1"]).count(),
        "Act.b space": act.space_check(rules["Act_b"]).count(),
        "NW.e enclosure of the well tie": nw.enclosing_check(ntie, rules["NW_e"]).count(),
        "NW.f to the substrate tie": nw.separation_check(ptie, rules["NW_f"]).count(),
        "pSD.c enclosure of P+ device Activ": psd.enclosing_check(pdev, rules["pSD_c"]).count(),
    }
    return [f"{' | '.join(Path(c).stem for c in cells)}: {what}: {n} violation(s)" for what, n in found.items() if n]


def test_tap_geometry_from_rules():
    """The tie limits are the rule values, not free numbers (docs/template.md): a tap
    beside a logic cell on each side and a tap beside a tap keep every rule they answer,
    measured on the drawn row; and the widths the rules leave (pSD.a, Cnt.c) fit, which
    is why a tap cell is two sites wide."""
    from skald import template as T
    row = [DRAWING / "tinv.stick", DRAWING / "ttap.stick", DRAWING / "ttap.stick", ROOT / "tests/cases/pex/tc2.stick"]
    assert tie_rule_problems(row) == []
    assert T.NWELL_Y - (T.TIE_P_TOP + T.PSD_ENC_PW) == T.PSD_SPACE              # pSD.b, not NW.f, sets the top
    W = T.TAP_SITES * T.SITE_W
    assert W - 2 * T.TIE_PSD_INSET >= T.PSD_W                                   # pSD.a
    for inset in (T.TIE_P_INSET, T.TIE_N_INSET):                               # Cnt.c, Act.b
        assert W - 2 * inset >= T.CONT + 2 * T.CONT_ACT_ENC
        assert inset + T.EDGE_MARGIN >= T.ACT_SPACE
    one = T.SITE_W - 2 * T.TIE_P_INSET                                          # why two sites
    assert one < T.CONT + 2 * T.CONT_ACT_ENC


def test_fill_notches_closes_a_slit_inside_one_polygon():
    """A 5 nm slit between a Metal1 vertical and a pad it is joined to (one polygon, one
    net) is filled; two separate polygons 5 nm apart (two nets) are left alone."""
    from skald.layout import fill_notches
    ly = new_layout()
    cell = ly.create_cell("notch")
    li = {name: ly.layer(*ld) for name, ld in T.L.items()}
    m1 = cell.shapes(li["Metal1"])
    m1.insert(db.Box(0, 0, 260, 1000))            # a vertical
    m1.insert(db.Box(265, 0, 525, 260))           # a pad 5 nm to its right ...
    m1.insert(db.Box(0, 30, 525, 230))            # ... joined to it by a wire: a slit above and below
    m1.insert(db.Box(2000, 0, 2260, 1000))        # another net's vertical, 5 nm from ...
    m1.insert(db.Box(2265, 0, 2525, 260))         # ... a pad of yet another net
    before = db.Region(m1).merged()
    assert before.notch_check(T.M1_SPACE).count() > 0
    fill_notches(cell, li)
    after = db.Region(cell.shapes(li["Metal1"])).merged()
    assert after.notch_check(T.M1_SPACE).count() == 0
    assert after.space_check(T.M1_SPACE).count() > 0          # the two nets still apart
    slits = db.Region([db.Box(260, 230, 265, 260), db.Box(260, 0, 265, 30)])
    assert ((after - before) ^ slits).is_empty()


def _apply_test_patch(patch: Path, root: Path):
    """Apply a deliberate test bug (tests/cases/*/*.patch: its first line says so; then
    '--- <file>' and the '-' lines replaced by the '+' lines, found exactly once) to the
    copy under ``root``."""
    lines = patch.read_text().splitlines()
    assert lines[0].startswith("Deliberate test bug"), patch
    head = next(i for i, l in enumerate(lines) if l.startswith("--- "))
    target = root / lines[head][4:].strip()
    old = "\n".join(l[1:] for l in lines[head + 1:] if l.startswith("-")) + "\n"
    new = "\n".join(l[1:] for l in lines[head + 1:] if l.startswith("+")) + "\n"
    text = target.read_text()
    assert text.count(old) == 1, (patch, old)
    target.write_text(text.replace(old, new))


def test_a_notch_left_fails_the_build(tmp_path):
    """A notch the filler leaves is never drawn silently: on a copy of skald/ whose
    filler gets no rounds (tests/cases/notch/no_rounds.patch, a deliberate test bug),
    fill_notches raises on the slit of the test above, naming it, and the build of a
    library cell whose drawing leaves notches (skald_wchb_1: two in Metal1) fails with
    a StickError naming them.  The unpatched code builds that cell with none left."""
    import os
    import shutil
    ly = new_layout()
    cell, _ = build(parse(ROOT / "cells" / "skald_wchb_1.stick"), ly)
    m1 = db.Region(cell.shapes(ly.layer(*T.L["Metal1"]))).merged()
    assert m1.notch_check(T.M1_SPACE, False, db.Region.Projection).is_empty()
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "skald", copy / "skald", ignore=shutil.ignore_patterns("__pycache__"))
    _apply_test_patch(ROOT / "tests" / "cases" / "notch" / "no_rounds.patch", copy)
    code = f"""
import klayout.db as db
from skald import template as T
from skald.layout import NotchError, build, fill_notches, new_layout
from skald.stick import StickError, parse
ly = new_layout()
cell = ly.create_cell("notch")
li = {{name: ly.layer(*ld) for name, ld in T.L.items()}}
m1 = cell.shapes(li["Metal1"])
m1.insert(db.Box(0, 0, 260, 1000))
m1.insert(db.Box(265, 0, 525, 260))
m1.insert(db.Box(0, 30, 525, 230))
try:
    fill_notches(cell, li)
    print("no error")
except NotchError as e:
    print("NotchError:", e)
try:
    build(parse({str(ROOT / "cells" / "skald_wchb_1.stick")!r}), new_layout())
    print("built")
except StickError as e:
    print("StickError:", e)
"""
    p = subprocess.run([sys.executable, "-c", code], cwd=copy, capture_output=True, text=True,
                       env={**os.environ, "PYTHONPATH": str(copy)})
    assert p.returncode == 0, p.stderr
    out = p.stdout.splitlines()
    assert out[0].startswith("NotchError: notch: 2 Metal1 notch(es) narrower than 0.18 um left after "), out
    assert "(0.260, 0.000)-(0.265, 0.030)" in out[0] and "(0.260, 0.230)-(0.265, 0.260)" in out[0], out
    st = parse(ROOT / "cells" / "skald_wchb_1.stick")
    assert out[1].startswith(f"StickError: {st.cell_path}:{st.cell_line}:1: the drawing leaves a notch: "
                             f"skald_wchb_1: 2 Metal1 notch(es) narrower than 0.18 um left after "), out


# ------------------------------------------------------------ matched runs ('match')
MATCH = ROOT / "tests" / "cases" / "match" / "pair.stick"


def _pitches(st, run):
    from skald.layout import Builder
    b = Builder(st)
    b.build_columns()
    b.place()
    return [abs(b.x[run[k + 1]] - b.x[run[k]]) for k in range(len(run) - 1)]


def test_match_places_both_runs_at_equal_pitches():
    st = parse(MATCH)
    (a, b, _), = st.match
    assert a == [0, 1, 2] and b == [6, 5, 4]
    assert _pitches(st, a) == _pitches(st, b)


def test_without_match_the_case_runs_differ():
    # the case is one where the compaction alone gives the runs different pitches, so the
    # test above can fail
    st = parse(MATCH)
    (a, b, _), = st.match
    st.match = []
    assert _pitches(st, a) != _pitches(st, b)
