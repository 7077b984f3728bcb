"""The tie check (skald.ties) on the tests' own small cells (tests/cases/drawing/,
tests/cases/pex/tc2.stick): they pass; a fill taken for a tap, a tap whose well tie is
drawn under pSD, a tap drawn without ties and a tap whose straps short VDD to VSS fail.
Every library cell's ties are checked by CI's step lvs."""
from pathlib import Path

import pytest

from skald import layout as L
from skald import template as T
from skald import ties
from skald.stick import parse

ROOT = Path(__file__).resolve().parent.parent
DRAWING = ROOT / "tests" / "cases" / "drawing"
STICKS = {p.stem: p for p in sorted(DRAWING.glob("*.stick")) + [ROOT / "tests/cases/pex/tc2.stick"]}
REAL_TIES = L.draw_ties


def _gds(tmp_path, name, draw_ties=None):
    st = parse(STICKS[name])
    ly = L.new_layout()
    if draw_ties is None:
        cell, _ = L.build(st, ly)
    else:
        keep = L.draw_ties
        L.draw_ties = draw_ties
        try:
            cell, _ = L.build(st, ly)
        finally:
            L.draw_ties = keep
    out = tmp_path / f"{name}.gds"
    L.write_atomic(ly, out, cell.cell_index())
    return out


@pytest.mark.parametrize("name", sorted(STICKS))
def test_small_cells_pass(tmp_path, name):
    tap = parse(STICKS[name]).tap
    assert ties.check(_gds(tmp_path, name), name, tap=tap) == []


def test_a_fill_is_not_a_tap(tmp_path):
    probs = ties.check(_gds(tmp_path, "tfill"), "tfill", tap=True)
    assert any("substrate tie on VSS must reach" in p for p in probs)
    assert any("well tie on VDD must reach" in p for p in probs)


def test_well_tie_under_psd_caught(tmp_path):
    def under(box, W):
        REAL_TIES(box, W)
        box("pSD", -T.PSD_P_EXT_X, T.NWELL_Y, W + T.PSD_P_EXT_X, T.PSD_P_TOP)
    probs = ties.check(_gds(tmp_path, "ttap", under), "ttap", tap=True)
    assert any("P+ tie Activ in the NWell on VDD" in p for p in probs), probs


def test_no_ties_caught(tmp_path):
    probs = ties.check(_gds(tmp_path, "ttap", lambda box, W: None), "ttap", tap=True)
    assert len(probs) == 2, probs


def test_short_caught(tmp_path):
    def short(box, W):
        REAL_TIES(box, W)
        box("Metal1", 110, 1000, 370, 4000)   # the VSS strap joined to the VDD strap
    probs = ties.check(_gds(tmp_path, "ttap", short), "ttap", tap=True)
    assert any("on VDD,VSS" in p for p in probs), probs
    assert any("no well tie" in p for p in probs), probs
