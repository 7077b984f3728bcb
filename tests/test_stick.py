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
    st = parse(ROOT / "cells/skald_c2_1.stick")
    _, b = build(st, new_layout())
    assert b.W % 480 == 0 and b.W > 0
    assert st.ports == ["A", "B", "Q", "VDD", "VSS"]


# ---------------------------------------------------------------- one-strip gates
import klayout.db as db  # noqa: E402

from skald import template as T  # noqa: E402

CELLS = sorted((ROOT / "cells").glob("*.stick"))


def _drawn(path):
    st = parse(path)
    ly = new_layout()
    cell, b = build(st, ly)
    return st, ly, cell, b


def _region(ly, cell, name):
    return db.Region(cell.shapes(ly.layer(*T.L[name]))).merged()


def one_strip_faults(st, ly, cell, b) -> list[str]:
    """Faults of the strips against the stick: a transistor where the stick has
    none, none where it has one, diffusion nearer than Gat.d to a gate's poly over
    a broken strip, a broken strip whose two ends are one diffusion, or an
    uncontacted column that breaks its strip."""
    act, poly, cont = (_region(ly, cell, n) for n in ("Activ", "GatPoly", "Cont"))
    halves = {"P": db.Box(0, T.NWELL_Y, b.W, T.P_BASE), "N": db.Box(0, T.N_BASE, b.W, T.NWELL_Y)}
    faults = []
    for c, kind in enumerate(st.kinds):
        if kind != "g":
            continue
        L = round(st.l[c] * 1000)
        for side, half in halves.items():
            col = db.Region(db.Box(b.x[c] - L // 2, half.bottom, b.x[c] + L - L // 2, half.top)) & poly
            gate = col & act
            if st.device(c, side):
                if gate.is_empty():
                    faults.append(f"column {c}: no transistor on {side}")
                continue
            if not gate.is_empty():
                faults.append(f"column {c}: a transistor on {side} where the stick has none")
            near = act & halves[side] & col.sized(T.POLY_TO_ACT - 1, 0)
            if not near.is_empty():
                faults.append(f"column {c}: Activ within Gat.d of the poly on {side}")
            ends = []
            for d in (c - 1, c + 1):
                cs = cont & db.Region(db.Box(b.x[d] - 1, half.bottom, b.x[d] + 1, half.top))
                ends.append([p for p in (act & halves[side]).each() if not (db.Region(p) & cs).is_empty()])
            if not all(len(e) == 1 for e in ends) or ends[0][0] == ends[1][0]:
                faults.append(f"column {c}: the {side} strip is not broken between its contacts")
    # an uncontacted ('-') column: the diffusion runs through it, one Activ piece
    # under both gates beside it
    for c, kind in enumerate(st.kinds):
        for side, row in (("P", st.prow), ("N", st.nrow)):
            if kind != "d" or row[c].text != "-":
                continue
            pieces = set()
            for g in (c - 1, c + 1):
                probe = db.Region(db.Box(b.x[g] - 1, halves[side].bottom, b.x[g] + 1, halves[side].top))
                pieces |= {p.to_s() for p in (act & halves[side]).each() if not (db.Region(p) & probe).is_empty()}
            if len(pieces) != 1:
                faults.append(f"column {c}: the uncontacted {side} strip is not one diffusion")
    return faults


@pytest.mark.parametrize("path", CELLS, ids=[p.stem for p in CELLS])
def test_gate_columns_match_stick(path):
    assert one_strip_faults(*_drawn(path)) == []


def test_a_cell_uses_one_strip_gates():
    used = [p.stem for p in CELLS
            if any(k == "g" and not (parse(p).device(c, "P") and parse(p).device(c, "N"))
                   for c, k in enumerate(parse(p).kinds))]
    assert used, "no cell exercises a gate with a device on one strip only"


def test_one_strip_check_catches_activ_under_the_gate():
    st, ly, cell, b = _drawn(ROOT / "cells/skald_ac2_1.stick")
    c = next(c for c, k in enumerate(st.kinds) if k == "g" and not st.device(c, "P"))
    # bridge the broken PMOS strip under the poly: a transistor the stick does not have
    cell.shapes(ly.layer(*T.L["Activ"])).insert(db.Box(b.x[c - 1], T.P_BASE - 300, b.x[c + 1], T.P_BASE))
    faults = one_strip_faults(st, ly, cell, b)
    assert any("transistor on P where the stick has none" in f for f in faults), faults
    assert any("not broken" in f for f in faults), faults


def _metal2_space_faults(ly, cell) -> int:
    return _region(ly, cell, "Metal2").space_check(T.M2_SPACE).count()


@pytest.mark.parametrize("path", CELLS, ids=[p.stem for p in CELLS])
def test_metal2_keeps_its_spacing(path):
    _, ly, cell, _ = _drawn(path)
    assert _metal2_space_faults(ly, cell) == 0


def test_metal2_check_catches_a_thin_link_notch(monkeypatch):
    # with the link never widened, skald_or4_1's A pad leaves a notch by its strip
    import skald.layout as L
    monkeypatch.setattr(L.T, "M2_SPACE", 0)
    _, ly, cell, _ = _drawn(ROOT / "cells/skald_or4_1.stick")
    monkeypatch.undo()
    assert _metal2_space_faults(ly, cell) > 0


@pytest.mark.parametrize("path", CELLS, ids=[p.stem for p in CELLS])
def test_no_degenerate_shapes(path):
    _, ly, cell, _ = _drawn(path)
    bad = [(ly.get_info(li).to_s(), s.box) for li in ly.layer_indexes()
           for s in cell.shapes(li).each() if s.is_box() and s.box.area() == 0]
    assert bad == []


def _region(ly, cell, name):
    import klayout.db as db
    from skald import template as T
    return db.Region(cell.begin_shapes_rec(ly.layer(*T.L[name]))).merged()


def test_tap_keyword_read():
    st = parse(ROOT / "cells/skald_tap_1.stick")
    assert st.tap and not st.kinds and st.sites == 2 and st.ports == ["VDD", "VSS"]
    assert not parse(ROOT / "cells/skald_fill_1.stick").tap


def test_tap_cell_draws_ties_outside_psd():
    """The tap cell: its well tie is Activ in the NWell not under pSD, its substrate
    tie Activ under pSD outside the NWell, each reaching the template's limit; a fill
    drawn on the same frame has neither and keeps the pSD over its PMOS half."""
    import klayout.db as db
    from skald import template as T
    ly = new_layout()
    tap, b = build(parse(ROOT / "cells/skald_tap_1.stick"), ly)
    fill, _ = build(parse(ROOT / "cells/skald_fill_1.stick"), ly)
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


def _row(cells: list[str]):
    """The cells abutted left to right in one row: (layout, top cell)."""
    ly = new_layout()
    top = ly.create_cell("row")
    x = 0
    for name in cells:
        c, b = build(parse(ROOT / "cells" / f"{name}.stick"), ly)
        top.insert(db.CellInstArray(c.cell_index(), db.Trans(x, 0)))
        x += b.W
    return ly, top


def tie_rule_problems(cells: list[str]) -> list[str]:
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
    return [f"{' | '.join(cells)}: {what}: {n} violation(s)" for what, n in found.items() if n]


def test_tap_geometry_from_rules():
    """The tie limits are the rule values, not free numbers (docs/template.md): a tap
    beside a logic cell on each side and a tap beside a tap keep every rule they answer,
    measured on the drawn row; and the widths the rules leave (pSD.a, Cnt.c) fit, which
    is why a tap cell is two sites wide."""
    from skald import template as T
    assert tie_rule_problems(["skald_inv_1", "skald_tap_1", "skald_tap_1", "skald_c2_1"]) == []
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


def test_library_cells_have_no_metal_notch():
    for path in CELLS:
        st, ly, cell, b = _drawn(path)
        for name, sp in (("Metal1", T.M1_SPACE), ("Metal2", T.M2_SPACE)):
            assert _region(ly, cell, name).notch_check(sp).count() == 0, (path.stem, name)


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


def test_dual2_c_elements_are_placed_alike():
    """The template dual2 places its two C-elements (and so their images) at the same
    pitches: every 'match' of the template holds on the built layout."""
    st = parse(ROOT / "cells" / "skald_san2_1.stick")
    assert st.match, "the template dual2 has no 'match' line"
    for a, b, _ in st.match:
        assert _pitches(st, a) == _pitches(st, b)
