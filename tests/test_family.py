"""The family check (skald.family) on the members of the dual2 template, built
here from their stick files (the views are not needed).

The members pass pairwise and list exactly the sites programmed in one of each
pair; a programming via moved to the neighbouring site, a programming via
missing and the template with two programs at once (skald.damage) each fail,
naming the site, against every other member and in the member's own check; a
Metal1 box added, a GatPoly shape nudged by 5 nm, a Via1 nudged by 5 nm and a
wider prBoundary each fail; bad input raises; the CLI exits 0, 1 and 2."""
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from skald import damage as D
from skald import family as F
from skald import template as T
from skald.layout import build, new_layout, write_atomic
from skald.stick import parse

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
DUAL2 = ["skald_san2_1", "skald_san2na_1", "skald_san2nb_1", "skald_snor2_1"]
CELL = "skald_san2_1"          # the member the damages are made on
OTHER = "skald_snor2_1"        # the member whose program two_programs adds


def _build(cell: str, views: Path) -> Path:
    out = views / "cells" / cell / f"{cell}.gds"
    ly = new_layout()
    c, _ = build(parse(CELLS / f"{cell}.stick"), ly)
    write_atomic(ly, out, c.cell_index())
    return out


@pytest.fixture(scope="module")
def views(tmp_path_factory):
    d = tmp_path_factory.mktemp("views")
    for c in DUAL2:
        _build(c, d)
    return d


def gds_of(views: Path, cells=DUAL2) -> dict:
    return {c: views / "cells" / c / f"{c}.gds" for c in cells}


def sticks(cells=DUAL2) -> dict:
    return {c: CELLS / f"{c}.stick" for c in cells}


def _edit(src: Path, out: Path, cell: str, fn) -> Path:
    """A copy of a cell's GDS with fn(layout, cell) applied."""
    ly = db.Layout()
    ly.read(str(src))
    fn(ly, ly.cell(cell))
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return out


def test_families_finds_the_dual2_members():
    fams = F.families()
    assert fams["dual2"] == DUAL2
    assert all(len(m) > 0 for m in fams.values())


def test_expected_lists_every_site_and_the_program():
    sites, programmed = F.expected(CELLS / f"{CELL}.stick")
    st = parse(CELLS / f"{CELL}.stick")
    # every site of the template on each side; one programmed via per programmable net
    nets = {net for _, _, net, _ in st.sites_at.values()}
    assert len(sites) == 2 * len(st.sites_at) and all(isinstance(b, db.Box) for b in sites.values())
    assert programmed <= set(sites) and len(programmed) == 2 * len(nets)
    want = {f"{t.text} ({side})" for side, toks in st.program.items() for t in toks[1:]}
    assert programmed == want


def test_members_pass_pairwise_and_list_the_one_sided_sites(views):
    res = F.family_check(gds_of(views), sticks())
    assert res.ok, res.report()
    assert res.template == "dual2" and len(res.pairs) == 6
    progs = {c: F.expected(CELLS / f"{c}.stick")[1] for c in DUAL2}
    for p in res.pairs:
        want = sorted([f"{s}: in {p.a} / not in {p.b}" for s in progs[p.a] - progs[p.b]]
                      + [f"{s}: in {p.b} / not in {p.a}" for s in progs[p.b] - progs[p.a]])
        assert p.allowed == want and want
        assert "prBoundary" in p.layers and "Via1" in p.layers
        assert not any(l.endswith(".text") for l in p.layers)
    text = res.report()
    assert "OK" in text.splitlines()[-1] and "q00ac (half): in skald_san2_1 / not in skald_snor2_1" in text


def _damaged(kind: str, views: Path, tmp_path: Path):
    src, stick = views / "cells" / CELL / f"{CELL}.gds", CELLS / f"{CELL}.stick"
    out = tmp_path / kind / "cells" / CELL / f"{CELL}.gds"
    if kind == "moved":
        path, label = D.program_via_moved(src, CELL, stick, out)
        sites = label.split(" -> ")
    elif kind == "missing":
        path, label = D.program_via_missing(src, CELL, stick, out)
        sites = [label]
    else:
        path, label = D.two_programs(src, CELL, stick, CELLS / f"{OTHER}.stick", out)
        sites = label.split(": ", 1)[1].split(", ")
    return path, label, sites


@pytest.mark.parametrize("kind", ["moved", "missing", "two"])
def test_each_damage_fails_naming_the_site(kind, views, tmp_path):
    path, label, sites = _damaged(kind, views, tmp_path)
    _s, programmed = F.expected(CELLS / f"{CELL}.stick")
    if kind == "moved":
        a, b = sites
        assert a in programmed and b not in programmed and a.split()[1] == b.split()[1]
        assert a == sorted(programmed)[0]
    if kind == "two":
        assert sites and not set(sites) & programmed
    gds = gds_of(views)
    gds[CELL] = path
    res = F.family_check(gds, sticks())
    assert not res.ok
    text = res.report()
    assert text.splitlines()[-1].startswith("family check of template dual2: FAIL")
    for s in sites:
        # the member's own check names the site
        assert any(p.startswith(f"{CELL}: site {s} ") for p in res.problems), text
    if kind in ("moved", "two"):
        # a via on a site the pair's programs agree on is no allowed difference
        assert any("Via1 difference" in p and "NOT ALLOWED (on site" in p for p in res.problems), text
    if kind in ("moved", "missing"):
        # a site programmed in one member only that is no difference
        assert any(f"site {sites[0]} " in p and "but is no difference" in p for p in res.problems), text
    # and every pair with the damaged member fails by the XOR alone, naming a site
    for p in res.pairs:
        if CELL in (p.a, p.b):
            assert p.problems and any(any(s in q for s in sites) for q in p.problems), text
        else:
            assert not p.problems


@pytest.mark.parametrize("kind", ["moved", "missing", "two"])
def test_each_damage_fails_against_each_member_alone(kind, views, tmp_path):
    path, _label, _sites = _damaged(kind, views, tmp_path)
    for other in DUAL2:
        if other == CELL:
            continue
        res = F.family_check({CELL: path, other: gds_of(views)[other]}, sticks([CELL, other]))
        assert not res.ok and res.pairs[0].problems, res.report()


def test_metal1_box_added_fails_as_not_allowed(views, tmp_path):
    src = views / "cells" / CELL / f"{CELL}.gds"

    box = db.Box(10000, 2000, 10200, 2200)
    new = []

    def add(ly, c):
        li = ly.layer(*T.L["Metal1"])
        new.append((db.Region(box) - db.Region(c.begin_shapes_rec(li))).merged())
        c.shapes(li).insert(box)
    gds = gds_of(views)
    gds[CELL] = _edit(src, tmp_path / "m1.gds", CELL, add)
    assert not new[0].is_empty()
    res = F.family_check(gds, sticks())
    assert not res.ok
    bad = [p for p in res.problems if "NOT ALLOWED" in p]
    want = f"Metal1 difference {F.where(new[0].bbox())} drawn in {CELL} only"
    assert bad and all(p.split(": ", 1)[1].startswith(want) for p in bad), res.report()
    assert len(bad) == 3          # once per pair with the damaged member


@pytest.mark.parametrize("dx, dy", [(5, 0), (-5, 0), (0, 5), (0, -5)])
def test_gatpoly_nudged_by_5nm_fails_as_not_allowed(dx, dy, views, tmp_path):
    src = views / "cells" / CELL / f"{CELL}.gds"

    def nudge(ly, c):
        li = ly.layer(*T.L["GatPoly"])
        sh = next(s for s in c.shapes(li).each() if s.is_box())
        sh.box = sh.box.moved(dx, dy)
    gds = gds_of(views)
    gds[CELL] = _edit(src, tmp_path / "poly.gds", CELL, nudge)
    res = F.family_check(gds, sticks())
    assert not res.ok
    assert any("GatPoly difference" in p and "NOT ALLOWED" in p for p in res.problems), res.report()
    assert all("GatPoly" in p for p in res.problems)


def test_programming_via_nudged_by_5nm_fails(views, tmp_path):
    src = views / "cells" / CELL / f"{CELL}.gds"
    sites, programmed = F.expected(CELLS / f"{CELL}.stick")
    label = sorted(programmed)[0]

    def nudge(ly, c):
        li = ly.layer(*T.L["Via1"])
        sh = next(s for s in c.shapes(li).each() if s.is_box() and s.box == sites[label])
        sh.box = sh.box.moved(5, 0)
    gds = gds_of(views)
    gds[CELL] = _edit(src, tmp_path / "via.gds", CELL, nudge)
    res = F.family_check(gds, sticks())
    text = res.report()
    assert any(p.startswith(f"{CELL}: site {label} ") and "leaves" in p for p in res.problems), text
    assert any(p.startswith(f"{CELL}: Via1 on site {label} spreads past") for p in res.problems), text
    assert any("Via1 difference" in p and "NOT ALLOWED (past the allowed vias" in p for p in res.problems), text
    assert any(f"site {label} " in p and "is only partly a difference" in p for p in res.problems), text


def test_wider_prboundary_fails(views, tmp_path):
    src = views / "cells" / CELL / f"{CELL}.gds"

    def widen(ly, c):
        li = ly.layer(*T.L["prBoundary"])
        sh = next(iter(c.shapes(li).each()))
        b = sh.bbox()
        c.shapes(li).erase(sh)
        c.shapes(li).insert(db.Box(b.left, b.bottom, b.right + T.SITE_W, b.top))
    gds = gds_of(views)
    gds[CELL] = _edit(src, tmp_path / "wide.gds", CELL, widen)
    res = F.family_check(gds, sticks())
    assert any("the prBoundary differs" in p for p in res.problems), res.report()
    assert any(p.split(": ")[1].startswith("prBoundary difference") for p in res.problems)


def test_bad_input(views, tmp_path):
    gds = gds_of(views)
    missing = dict(gds, **{CELL: tmp_path / "nope.gds"})
    with pytest.raises(F.FamilyInputError, match="nope.gds: no such file"):
        F.family_check(missing, sticks())
    # a cell that is no member of a family
    inv = "skald_inv_1"
    inv_gds = _build(inv, tmp_path)
    with pytest.raises(F.FamilyInputError, match="no member"):
        F.family_check(dict(gds, **{inv: inv_gds}), dict(sticks(), **{inv: CELLS / f"{inv}.stick"}))
    # an unknown cell: a GDS without a stick file
    with pytest.raises(F.FamilyInputError, match="unknown cell"):
        F.family_check(dict(gds, skald_nothing_1=gds[CELL]), sticks())
    # the GDS holds another cell
    with pytest.raises(F.FamilyInputError, match="no cell"):
        F.family_check(dict(gds, **{CELL: gds[OTHER]}), sticks())
    with pytest.raises(F.FamilyInputError, match="two members"):
        F.family_check({CELL: gds[CELL]}, sticks([CELL]))


def _cli(*args):
    return subprocess.run([sys.executable, "-m", "skald.family", *args], cwd=ROOT,
                          capture_output=True, text=True)


def test_cli_exit_codes(views, tmp_path):
    p = _cli("--views", str(views), "--template", "dual2")
    assert p.returncode == 0, p.stdout + p.stderr
    assert "OK" in p.stdout.splitlines()[-1]

    bad = tmp_path / "bad"
    for c in DUAL2:
        dst = bad / "cells" / c / f"{c}.gds"
        dst.parent.mkdir(parents=True)
        dst.write_bytes((views / "cells" / c / f"{c}.gds").read_bytes())
    D.program_via_missing(views / "cells" / CELL / f"{CELL}.gds", CELL, CELLS / f"{CELL}.stick",
                          bad / "cells" / CELL / f"{CELL}.gds")
    p = _cli("--views", str(bad), "--template", "dual2")
    assert p.returncode == 1, p.stdout + p.stderr
    assert "FAIL" in p.stdout

    (bad / "cells" / OTHER / f"{OTHER}.gds").unlink()
    p = _cli("--views", str(bad), "--template", "dual2")
    assert p.returncode == 2 and f"{OTHER}.gds" in p.stderr

    p = _cli("--views", str(views), "--template", "no_such_template")
    assert p.returncode == 2 and "no_such_template" in p.stderr


def test_site_boxes_that_differ_between_members_fail(views, monkeypatch):
    real = F.expected

    def shifted(stick):
        sites, programmed = real(stick)
        if Path(stick).stem == OTHER:
            sites = {k: (b.moved(5, 0) if k in programmed else b) for k, b in sites.items()}
        return sites, programmed
    monkeypatch.setattr(F, "expected", shifted)
    res = F.family_check(gds_of(views, [CELL, OTHER]), sticks([CELL, OTHER]))
    assert any("is not the same box in both" in p for p in res.problems), res.report()


def test_more_bad_input(views, tmp_path):
    gds = gds_of(views)
    # no prBoundary
    def strip(ly, c):
        c.shapes(ly.layer(*T.L["prBoundary"])).clear()
    nob = _edit(gds[CELL], tmp_path / "nob.gds", CELL, strip)
    with pytest.raises(F.FamilyInputError, match="no prBoundary"):
        F.family_check(dict(gds, **{CELL: nob}), sticks())
    # members of two templates: a copy of the template under another name, and a member of it
    tdir = tmp_path / "cells" / "templates"
    tdir.mkdir(parents=True)
    (tdir / "copy2.stick").write_text((CELLS / "templates" / "dual2.stick").read_text())
    own = (CELLS / f"{CELL}.stick").read_text()
    lines = [l for l in own.splitlines() if l.split()[:1] == ["program"]]
    stick = tmp_path / "cells" / "skald_copy_1.stick"
    stick.write_text("cell skald_copy_1\ntemplate copy2\n" + "\n".join(lines) + "\n")
    ly = new_layout()
    c, _ = build(parse(stick), ly)
    cgds = tmp_path / "copy.gds"
    write_atomic(ly, cgds, c.cell_index())
    with pytest.raises(F.FamilyInputError, match="different templates"):
        F.family_check({CELL: gds[CELL], "skald_copy_1": cgds},
                       {CELL: CELLS / f"{CELL}.stick", "skald_copy_1": stick})


# ---------------------------------------------------------------- the WCHB template
WCHB = ["skald_wchb_1", "skald_wchbt0_1", "skald_wchbt1_1"]


@pytest.fixture(scope="module")
def wchb_views(tmp_path_factory):
    d = tmp_path_factory.mktemp("wchb_views")
    for c in WCHB:
        _build(c, d)
    return d


def test_families_finds_the_wchb_members():
    assert F.families()["wchb"] == WCHB


def test_wchb_members_differ_only_in_their_reset_sites(wchb_views):
    """Each rail's reset is two programming vias (T0 onto VSS or RST, E0 onto RN or
    VDD): skald_wchb_1 and skald_wchbt0_1 differ on the half's four sites, skald_wchbt0_1
    and skald_wchbt1_1 on all eight."""
    res = F.family_check(gds_of(wchb_views, WCHB), sticks(WCHB))
    assert res.ok, res.report()
    assert res.template == "wchb" and len(res.pairs) == 3
    n = {(p.a, p.b): len(p.allowed) for p in res.pairs}
    assert n == {("skald_wchb_1", "skald_wchbt0_1"): 4, ("skald_wchb_1", "skald_wchbt1_1"): 4,
                 ("skald_wchbt0_1", "skald_wchbt1_1"): 8}
    assert "t_rst (half): in skald_wchbt0_1 / not in skald_wchb_1" in res.report()


@pytest.mark.parametrize("kind", ["moved", "missing"])
def test_wchb_damage_fails_naming_the_site(kind, wchb_views, tmp_path):
    cell = "skald_wchb_1"
    src, stick = wchb_views / "cells" / cell / f"{cell}.gds", CELLS / f"{cell}.stick"
    out = tmp_path / kind / "cells" / cell / f"{cell}.gds"
    if kind == "moved":
        path, label = D.program_via_moved(src, cell, stick, out)
        sites = label.split(" -> ")
    else:
        path, label = D.program_via_missing(src, cell, stick, out)
        sites = [label]
    gds = gds_of(wchb_views, WCHB)
    gds[cell] = path
    res = F.family_check(gds, sticks(WCHB))
    assert not res.ok
    text = "\n".join(res.problems)
    for s in sites:
        assert s.split(" (")[0] in text, (s, text)
