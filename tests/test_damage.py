"""The damages' own parts (skald.damage), without the kit: the LVS tolerance steps
against KLayout's compare rule restated here, the CDL edits on a CDL written for the
tests (tests/cases/damage/), what counts as an LVS catch, the mark every copy carries,
and the damages' definitions (which damage fits which cell, why one does not, and what
fails CI).  CI's step damage runs them on the library with the kit."""
from __future__ import annotations

import dataclasses
from decimal import Decimal
from pathlib import Path

import pytest

from skald import cells as CD
from skald import damage as D
from skald.lvs import LvsResult

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "damage"


def klayout_equal(a: float, b: float, rel: float = 1e-6) -> bool:
    """KLayout's device parameter compare restated (its default: relative 1e-6 of the
    mean, absolute 0, a guard of 1e-10 of the bounds): equal when neither is less."""
    def cmp(pa, pb):
        mean = 0.5 * (abs(pa) + abs(pb))
        lo, hi = pa - mean * rel, pa + mean * rel
        eps = (abs(hi) + abs(lo)) * 0.5e-10
        return -1 if hi < pb - eps else (1 if lo > pb + eps else 0)
    return cmp(a, b) == 0 and cmp(b, a) == 0


@pytest.mark.parametrize("side", ["above", "below"])
def test_size_steps_just_past_and_just_inside(side):
    """On the 5 nm grid from 0.13 to 12 um: just past differs by KLayout's rule, just
    inside does not; both lie on their side; the two are at most two steps apart and
    just past is beyond the tolerance by under 2 % of it."""
    for nm in list(range(130, 1000, 5)) + list(range(1000, 12005, 35)):
        v = Decimal(nm) / 1000
        st = D.size_steps(v, side)
        past, inside, step, tol = st["past"], st["inside"], st["step"], st["tolerance"]
        assert not klayout_equal(float(v), float(past)), (v, side, past)
        assert klayout_equal(float(v), float(inside)), (v, side, inside)
        sign = 1 if side == "above" else -1
        assert sign * st["past_diff"] > sign * st["inside_diff"] > 0
        assert past - v == st["past_diff"] and inside - v == st["inside_diff"]
        assert abs(past - inside) <= 2 * step
        assert 0 < abs(st["past_diff"]) - tol < Decimal("0.02") * tol
        # the step: a power of ten, at least ten times KLayout's guard, under a hundred times
        assert step == Decimal(1).scaleb(step.adjusted())
        assert 10 * D.LVS_GUARD * v <= step < 100 * D.LVS_GUARD * v


def test_size_steps_figures_and_refusals():
    st = D.size_steps("0.74", "above")
    assert (st["past"], st["inside"], st["step"]) == (Decimal("0.740000741"), Decimal("0.740000740"),
                                                     Decimal("1E-9"))
    st = D.size_steps("0.13", "below")
    assert (st["past"], st["inside"]) == (Decimal("0.129999869"), Decimal("0.129999871"))
    for bad in (("0", "above"), ("-1", "below"), ("1", "sideways")):
        with pytest.raises(ValueError):
            D.size_steps(*bad)


def test_cdl_devices_and_the_device_lvs_sees():
    text = (CASES / "sizes.cdl").read_text()
    devs = D.cdl_devices(text, "t")
    assert [d.name for d in devs] == ["MP1", "MP2", "MN1"]
    assert devs[0].size("w") == Decimal("1.12") and devs[0].size("l") == Decimal("0.13")
    # MP2's diffusion nets in the other order: still the same device for LVS
    assert [d.name for d in D.parallel_group(devs, devs[0])] == ["MP1", "MP2"]
    assert [d.name for d in D.lvs_device(devs)] == ["MN1"]           # the first one alone
    fingers = D.cdl_devices(text, "f")
    assert [d.name for d in D.lvs_device(fingers)] == ["MP1", "MP2"]  # fingers only: the first group
    with pytest.raises(ValueError, match="no .SUBCKT"):
        D.cdl_devices(text, "nosuch")


def _param(path: Path, cell: str, dev: str, key: str) -> str:
    d = {x.name: x for x in D.cdl_devices(path.read_text(), cell)}[dev]
    return d.params[key][1]


def test_cdl_sizes_changed(tmp_path):
    src = CASES / "sizes.cdl"
    before = src.read_text()
    f, what = D.cdl_sizes_changed(src, "t", (("w", "past", "above"),), tmp_path / "w.cdl")
    text = f.read_text()
    assert text.startswith("* Deliberate test bug:")
    assert _param(f, "t", "MN1", "w") == "0.740000741u" and "MN1 W 0.74 -> 0.740000741 um" in what
    # nothing else changed: the other devices, the other cells, the .SUBCKT lines
    want = before.splitlines()
    k = want.index("MN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1")     # cell t's (the first)
    want[k] = want[k].replace("w=0.74u", "w=0.740000741u")
    assert text.splitlines()[1:] == want
    assert src.read_text() == before
    f, what = D.cdl_sizes_changed(src, "t", (("w", "inside", "above"), ("l", "inside", "below")),
                                  tmp_path / "in.cdl")
    assert (_param(f, "t", "MN1", "w"), _param(f, "t", "MN1", "l")) == ("0.74000074u", "0.129999871u")
    # fingers: W is their sum (the first finger takes the difference), L every finger's
    f, what = D.cdl_sizes_changed(src, "f", (("w", "past", "above"),), tmp_path / "fw.cdl")
    assert (_param(f, "f", "MP1", "w"), _param(f, "f", "MP2", "w")) == ("1.12000225u", "1.12u")
    assert "summed over MP1+MP2" in what and "2.24 -> 2.24000225 um" in what
    f, what = D.cdl_sizes_changed(src, "f", (("l", "past", "below"),), tmp_path / "fl.cdl")
    assert (_param(f, "f", "MP1", "l"), _param(f, "f", "MP2", "l")) == ("0.129999869u", "0.129999869u")
    with pytest.raises(ValueError, match="m=2"):
        D.cdl_sizes_changed(src, "u", (("w", "past", "above"),), tmp_path / "u.cdl")


def test_subckt_ports_swapped(tmp_path):
    src = CASES / "sizes.cdl"
    f = D.subckt_ports_swapped(src, "t", "A", "Y", tmp_path / "s.cdl")
    new, old = f.read_text().splitlines(), src.read_text().splitlines()
    assert new[0].startswith("* Deliberate test bug:") and "ports A and Y swapped" in new[0]
    changed = [(a, b) for a, b in zip(old, new[1:]) if a != b]
    assert changed == [(".SUBCKT t A Y VDD VSS", ".SUBCKT t Y A VDD VSS")]
    assert D.subckt_ports(f, "t") == ["Y", "A", "VDD", "VSS"] and D.subckt_ports(f, "f")[:2] == ["A", "Y"]
    for a, b in (("A", "A"), ("A", "Q"), ("Q", "Y")):
        with pytest.raises(ValueError):
            D.subckt_ports_swapped(src, "t", a, b, tmp_path / "x.cdl")
    with pytest.raises(ValueError, match="0 .SUBCKT lines"):
        D.subckt_ports_swapped(src, "nosuch", "A", "Y", tmp_path / "x.cdl")


def test_an_lvs_catch_is_the_mismatch_verdict_only(tmp_path):
    """Only a log whose verdict says the netlists don't match is a catch: a run with no
    log, a log without a verdict, or a match is none."""
    from skald.lvs import verdict
    r = lambda ok, detail: LvsResult("t", tmp_path, ok, detail)     # noqa: E731
    ok, detail = verdict("... ERROR : Netlists don't match ...")
    assert D.lvs_mismatch(r(ok, f"{detail}, see x.log"))
    ok, detail = verdict("the deck stopped half way")
    assert not ok and not D.lvs_mismatch(r(ok, f"{detail}, see x.log"))
    assert not D.lvs_mismatch(r(False, "no deck log t.log (exit 1)"))
    assert not D.lvs_mismatch(r(*verdict("INFO : Congratulations! Netlists match.")))


def test_outcomes_and_controls():
    assert D.Outcome("a", "c", True, "").ok and not D.Outcome("a", "c", False, "").ok
    assert D.Outcome("a", "c", False, "", control=True).ok
    assert not D.Outcome("a", "c", True, "", control=True).ok
    assert D.Outcome("a", "c", True, "").line().startswith("caught")
    assert D.Outcome("a", "c", False, "").line().startswith("MISSED")
    assert D.Outcome("a", "c", False, "", control=True).line().startswith("passes")
    assert D.Outcome("a", "c", True, "", control=True).line().startswith("FAILS")


def test_text_copies_say_they_are_a_deliberate_test_bug(tmp_path):
    lef = ROOT / "lef" / "skald.lef"
    f = D.lef_pin_moved(lef, "skald_inv_1", "A", tmp_path / "m.lef")
    assert f.read_text().startswith("# Deliberate test bug:")
    lib = ROOT / "lib" / "skald_typ_1p20V_25C.lib"
    f = D.liberty_delay_halved(lib, "skald_inv_1", tmp_path / "h.lib")
    assert f.read_text().startswith("/* Deliberate test bug:")
    from skald.liberty import compare_files
    assert compare_files(f, lib)            # still read, and the halved value found


# ------------------------------------------------------------ the damages' definitions
class Lib(D.Library):
    """The damages' Library without a GDS: the pin with Metal2 beyond its shape given."""
    def __init__(self, member_of, grown=None):
        super().__init__(Path("-"), Path("-"), member_of)
        self.grown = grown

    def grown_pin(self, cd):
        return None if cd.cls == "tie" or not cd.pins else (self.grown or next(iter(cd.pins)))


@pytest.fixture(scope="module")
def library():
    from skald.family import families
    defs = CD.library()
    member_of = {c: m for m in families(defs).values() for c in m}
    return defs, Lib(member_of)


def test_definitions_are_whole():
    keys = [d.key for d in D.DAMAGES]
    assert len(keys) == len(set(keys)) and set(D.BY_KEY) == set(keys)
    for d in D.DAMAGES:
        assert d.kind is None or d.kind in D.SPEC_KINDS, d
        assert set(d.reasons) <= set(D.CELL_KINDS), d
        assert all(isinstance(r, str) and len(r) > 20 for r in d.reasons.values()), d
        assert d.checks and d.needs
    # every kind the spec lists has a damage; the LVS-only ones fit every cell with devices
    assert {d.kind for d in D.DAMAGES if d.kind} == set(D.SPEC_KINDS)
    for k in ("lvs-w", "lvs-l", "lvs-ports"):
        assert set(D.BY_KEY[k].reasons) == {"tap", "fill"}


def test_the_library_passes(library):
    defs, lib = library
    assert {cd.kind for cd in defs} <= set(D.CELL_KINDS)
    lines, probs = D.library_problems(defs, lib)
    assert probs == []
    assert sum(l.startswith("damage '") for l in lines) == len(D.DAMAGES)
    for cd in defs:
        keys, why, p = D.fitting(cd, lib)
        assert p == []
        # every damage either fits or says why, once
        assert len(keys) + len(why) == len(D.DAMAGES), cd.name
        assert all(l.startswith("does not apply: ") and f" to {cd.name} ({cd.kind}): " in l for l in why)
        if cd.has_devices:
            assert {"spacing", "lvs-w", "lvs-l", "lvs-ports"} <= set(keys), cd.name


def test_a_misfit_without_a_reason_fails(library, monkeypatch):
    defs, lib = library
    bare = dataclasses.replace(D.BY_KEY["jumper"], reasons={})
    monkeypatch.setattr(D, "DAMAGES", tuple(bare if d.key == "jumper" else d for d in D.DAMAGES))
    _, probs = D.library_problems(defs, lib)
    kinds = {cd.kind for cd in defs if not D.fits(bare, cd, lib)}
    assert kinds and len(probs) == sum(not D.fits(bare, cd, lib) for cd in defs)
    assert all("crossing jumper deleted" in p and "gives no reason" in p for p in probs)


def test_a_damage_that_fits_no_cell_fails(library):
    defs, lib = library
    # the cells without devices only: no damage of the spec's kinds fits one, which is
    # allowed (they have no devices), but most damages then fit no cell at all
    few = [cd for cd in defs if not cd.has_devices]
    _, probs = D.library_problems(few, lib)
    assert "damage 'Metal1 spacing cut below rule' fits no cell of the library" in probs
    assert "damage 'W just past the LVS tolerance' fits no cell of the library" in probs
    assert not any("no damage of a kind the spec lists" in p for p in probs)


def test_a_cell_with_devices_fitted_by_no_spec_damage_fails(library, monkeypatch):
    defs, lib = library
    inv = next(cd for cd in defs if cd.name == "skald_inv_1")
    # every damage of a kind the spec lists told not to fit it (with a reason)
    real = D.fits
    monkeypatch.setattr(D, "fits", lambda d, cd, lib: False if d.kind and cd is inv else real(d, cd, lib))
    monkeypatch.setattr(D, "DAMAGES", tuple(dataclasses.replace(d, reasons={**d.reasons, inv.kind: "x" * 30})
                                            for d in D.DAMAGES))
    _, probs = D.library_problems(defs, lib)
    assert probs == [f"{inv.name}: a cell with devices that no damage of a kind the spec lists fits"]


def test_an_asymmetric_cell_without_a_swap_fails(library):
    """The reason a combinational cell takes no swap (fewer than two inputs, or symmetric
    in every pair) is checked on the cell: one whose logic tells two inputs apart and
    names no swap fails."""
    defs, lib = library
    inv = next(cd for cd in defs if cd.name == "skald_inv_1")
    sym = dataclasses.replace(inv, pins={"A": "input", "B": "input", "Y": "output"}, functions={"Y": "A*B"},
                              damage={"contact": "A"})
    asym = dataclasses.replace(sym, functions={"Y": "A*!B"})
    assert sym.kind == asym.kind == "combinational"
    assert D.fitting(sym, lib)[2] == []
    probs = D.fitting(asym, lib)[2]
    assert len(probs) == 2 and all("tells inputs A and B apart" in p for p in probs)
    # a C-element that names no swap: its kind gives no reason (both of its inputs matter)
    c2 = next(cd for cd in defs if cd.name == "skald_c2_1")
    probs = D.fitting(dataclasses.replace(c2, damage={"contact": "A", "inner": "Xn"}), lib)[2]
    assert len(probs) == 1 and "inputs swapped (layout)" in probs[0] and "gives no reason" in probs[0]
