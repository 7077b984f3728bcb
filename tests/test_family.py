"""The family check (skald.family) on a small via-programmed template of the tests' own
(tests/cases/family/templates/tfam.stick: two inverters, each gate programmed onto its
input or onto VSS) and its three members (tests/cases/family/*.stick), drawn here by the
generator.

The members pass pairwise and list exactly the sites programmed in one of each
pair; a programming via moved to the neighbouring site, a programming via
missing and the template with two programs at once (skald.damage) each fail,
naming the site, against every other member and in the member's own check; a
Metal1 box added, a GatPoly shape nudged by 5 nm, a Via1 nudged by 5 nm and a
wider prBoundary each fail; bad input raises; the command exits 0, 1 and 2.  The
library's templates (dual2, wchb) and their members are checked in CI: step family
(every pair of members of each template) and step damage (each member's programming
via moved and missing, and two programs at once, against its kit LVS and the family
check)."""
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import pytest

from skald import damage as D
from skald import family as F
from skald import template as T
from skald.layout import build, new_layout, write_atomic
from skald.stick import parse

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "family"
MEMBERS = ["fam_a", "fam_b", "fam_c"]   # programs: g_a h_b | g_a h_v | g_v h_v
CELL = "fam_a"                 # the member the damages are made on
OTHER = "fam_c"                # the member whose program two_programs adds


def _build(cell: str, views: Path, stick: Path | None = None) -> Path:
    out = views / "cells" / cell / f"{cell}.gds"
    ly = new_layout()
    c, _ = build(parse(stick or CASES / f"{cell}.stick"), ly)
    write_atomic(ly, out, c.cell_index())
    return out


@pytest.fixture(scope="module")
def views(tmp_path_factory):
    d = tmp_path_factory.mktemp("views")
    for c in MEMBERS:
        _build(c, d)
    return d


def gds_of(views: Path, cells=MEMBERS) -> dict:
    return {c: views / "cells" / c / f"{c}.gds" for c in cells}


def sticks(cells=MEMBERS) -> dict:
    return {c: CASES / f"{c}.stick" for c in cells}


def _edit(src: Path, out: Path, cell: str, fn) -> Path:
    """A copy of a cell's GDS with fn(layout, cell) applied."""
    ly = db.Layout()
    ly.read(str(src))
    fn(ly, ly.cell(cell))
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return out


def test_families_groups_the_members_by_template():
    defs = [SimpleNamespace(name=c, stick=CASES / f"{c}.stick") for c in reversed(MEMBERS)]
    defs.append(SimpleNamespace(name="prog_ok", stick=ROOT / "tests" / "cases" / "half" / "prog_ok.stick"))
    assert F.families(defs) == {"tfam": MEMBERS}


def test_expected_lists_every_site_and_the_program():
    sites, programmed = F.expected(CASES / f"{CELL}.stick")
    st = parse(CASES / f"{CELL}.stick")
    # every site of the template (on each side of a half-gate: not this template); one
    # programmed via per programmable net
    assert not st.half
    nets = {net for _, _, net, _ in st.sites_at.values()}
    assert len(sites) == len(st.sites_at) == 4 and all(isinstance(b, db.Box) for b in sites.values())
    assert programmed <= set(sites) and len(programmed) == len(nets) == 2
    want = {f"{t.text} ({side})" for side, toks in st.program.items() for t in toks[1:]}
    assert programmed == want


def test_members_pass_pairwise_and_list_the_one_sided_sites(views):
    res = F.family_check(gds_of(views), sticks())
    assert res.ok, res.report()
    assert res.template == "tfam" and len(res.pairs) == 3
    progs = {c: F.expected(CASES / f"{c}.stick")[1] for c in MEMBERS}
    for p in res.pairs:
        want = sorted([f"{s}: in {p.a} / not in {p.b}" for s in progs[p.a] - progs[p.b]]
                      + [f"{s}: in {p.b} / not in {p.a}" for s in progs[p.b] - progs[p.a]])
        assert p.allowed == want and want
        assert "prBoundary" in p.layers and "Via1" in p.layers
        assert not any(l.endswith(".text") for l in p.layers)
    text = res.report()
    assert "OK" in text.splitlines()[-1] and "h_b (cell): in fam_a / not in fam_b" in text


def _damaged(kind: str, views: Path, tmp_path: Path):
    src, stick = views / "cells" / CELL / f"{CELL}.gds", CASES / f"{CELL}.stick"
    out = tmp_path / kind / "cells" / CELL / f"{CELL}.gds"
    if kind == "moved":
        path, label = D.program_via_moved(src, CELL, stick, out)
        sites = label.split(" -> ")
    elif kind == "missing":
        path, label = D.program_via_missing(src, CELL, stick, out)
        sites = [label]
    else:
        path, label = D.two_programs(src, CELL, stick, CASES / f"{OTHER}.stick", out)
        sites = label.split(": ", 1)[1].split(", ")
    return path, label, sites


@pytest.mark.parametrize("kind", ["moved", "missing", "two"])
def test_each_damage_fails_naming_the_site(kind, views, tmp_path):
    path, label, sites = _damaged(kind, views, tmp_path)
    _s, programmed = F.expected(CASES / f"{CELL}.stick")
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
    assert text.splitlines()[-1].startswith("family check of template tfam: FAIL")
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
    for other in MEMBERS:
        if other == CELL:
            continue
        res = F.family_check({CELL: path, other: gds_of(views)[other]}, sticks([CELL, other]))
        assert not res.ok and res.pairs[0].problems, res.report()


def test_metal1_box_added_fails_as_not_allowed(views, tmp_path):
    src = views / "cells" / CELL / f"{CELL}.gds"

    box = db.Box(1800, 2900, 2000, 3100)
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
    assert len(bad) == 2          # once per pair with the damaged member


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
    sites, programmed = F.expected(CASES / f"{CELL}.stick")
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
    one = ROOT / "tests" / "cases" / "half" / "prog_ok.stick"      # programmed, no template
    one_gds = _build("prog_ok", tmp_path, one)
    with pytest.raises(F.FamilyInputError, match="no member"):
        F.family_check(dict(gds, prog_ok=one_gds), dict(sticks(), prog_ok=one))
    # an unknown cell: a GDS without a stick file
    with pytest.raises(F.FamilyInputError, match="unknown cell"):
        F.family_check(dict(gds, fam_nothing=gds[CELL]), sticks())
    # the GDS holds another cell
    with pytest.raises(F.FamilyInputError, match="no cell"):
        F.family_check(dict(gds, **{CELL: gds[OTHER]}), sticks())
    with pytest.raises(F.FamilyInputError, match="two members"):
        F.family_check({CELL: gds[CELL]}, sticks([CELL]))


def _cli(monkeypatch, capsys, *args):
    """skald.family's command (its main) with the definitions the test's members."""
    import skald.cells
    defs = [SimpleNamespace(name=c, stick=CASES / f"{c}.stick") for c in MEMBERS]
    monkeypatch.setattr(skald.cells, "library", lambda: defs)
    rc = F.main(list(args))
    out = capsys.readouterr()
    return SimpleNamespace(returncode=rc, stdout=out.out, stderr=out.err)


def test_cli_exit_codes(views, tmp_path, monkeypatch, capsys):
    p = _cli(monkeypatch, capsys, "--views", str(views), "--template", "tfam")
    assert p.returncode == 0, p.stdout + p.stderr
    assert "OK" in p.stdout.splitlines()[-1]

    bad = tmp_path / "bad"
    for c in MEMBERS:
        dst = bad / "cells" / c / f"{c}.gds"
        dst.parent.mkdir(parents=True)
        dst.write_bytes((views / "cells" / c / f"{c}.gds").read_bytes())
    D.program_via_missing(views / "cells" / CELL / f"{CELL}.gds", CELL, CASES / f"{CELL}.stick",
                          bad / "cells" / CELL / f"{CELL}.gds")
    p = _cli(monkeypatch, capsys, "--views", str(bad))
    assert p.returncode == 1, p.stdout + p.stderr
    assert "FAIL" in p.stdout

    (bad / "cells" / OTHER / f"{OTHER}.gds").unlink()
    p = _cli(monkeypatch, capsys, "--views", str(bad), "--template", "tfam")
    assert p.returncode == 2 and f"{OTHER}.gds" in p.stderr

    p = _cli(monkeypatch, capsys, "--views", str(views), "--template", "no_such_template")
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
    (tdir / "copy2.stick").write_text((CASES / "templates" / "tfam.stick").read_text())
    own = (CASES / f"{CELL}.stick").read_text()
    lines = [l for l in own.splitlines() if l.split()[:1] == ["program"]]
    stick = tmp_path / "cells" / "skald_copy_1.stick"
    stick.write_text("cell skald_copy_1\ntemplate copy2\n" + "\n".join(lines) + "\n")
    ly = new_layout()
    c, _ = build(parse(stick), ly)
    cgds = tmp_path / "copy.gds"
    write_atomic(ly, cgds, c.cell_index())
    with pytest.raises(F.FamilyInputError, match="different templates"):
        F.family_check({CELL: gds[CELL], "skald_copy_1": cgds},
                       {CELL: CASES / f"{CELL}.stick", "skald_copy_1": stick})
