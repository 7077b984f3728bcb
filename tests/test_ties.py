"""The tie check (skald.ties): the real cells pass; a tap whose well tie is drawn
under pSD, a tap drawn without ties and a tap whose straps short VDD to VSS fail."""
from pathlib import Path

import pytest

from skald import layout as L
from skald import template as T
from skald import ties
from skald.stick import parse

ROOT = Path(__file__).resolve().parent.parent
CELLS = sorted(p.stem for p in (ROOT / "cells").glob("*.stick"))
REAL_TIES = L.draw_ties


def _gds(tmp_path, name, draw_ties=None):
    st = parse(ROOT / "cells" / f"{name}.stick")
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


@pytest.mark.parametrize("name", CELLS)
def test_real_cells_pass(tmp_path, name):
    tap = parse(ROOT / "cells" / f"{name}.stick").tap
    assert ties.check(_gds(tmp_path, name), name, tap=tap) == []


def test_a_fill_is_not_a_tap(tmp_path):
    probs = ties.check(_gds(tmp_path, "skald_fill_1"), "skald_fill_1", tap=True)
    assert any("substrate tie on VSS must reach" in p for p in probs)
    assert any("well tie on VDD must reach" in p for p in probs)


def test_well_tie_under_psd_caught(tmp_path):
    def under(box, W):
        REAL_TIES(box, W)
        box("pSD", -T.PSD_P_EXT_X, T.NWELL_Y, W + T.PSD_P_EXT_X, T.PSD_P_TOP)
    probs = ties.check(_gds(tmp_path, "skald_tap_1", under), "skald_tap_1", tap=True)
    assert any("P+ tie Activ in the NWell on VDD" in p for p in probs), probs


def test_no_ties_caught(tmp_path):
    probs = ties.check(_gds(tmp_path, "skald_tap_1", lambda box, W: None), "skald_tap_1", tap=True)
    assert len(probs) == 2, probs


def test_short_caught(tmp_path):
    def short(box, W):
        REAL_TIES(box, W)
        box("Metal1", 110, 1000, 370, 4000)   # the VSS strap joined to the VDD strap
    probs = ties.check(_gds(tmp_path, "skald_tap_1", short), "skald_tap_1", tap=True)
    assert any("on VDD,VSS" in p for p in probs), probs
    assert any("no well tie" in p for p in probs), probs
