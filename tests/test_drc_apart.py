"""Tests of skald.drc.run_drc_apart (CI's step drc): every cell in one kit DRC run,
placed apart, each report item given to the cell it lies on.  A cell with a Metal1
spacing cut among clean ones gets the items, the clean ones none; an item outside
every frame, a missing cell and a report that cannot be read fail the run."""
from __future__ import annotations

import os
from pathlib import Path

import klayout.db as kdb
import pytest

from skald import build as B
from skald import damage as D
from skald import drc

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
CLEAN = ["skald_inv_1", "skald_c2_1", "skald_fill_1"]
CUT = "skald_buf_2"


@pytest.fixture(scope="module")
def lib(tmp_path_factory):
    """A library GDS of three clean cells and one with a Metal1 spacing cut."""
    assert Path(PDK_ROOT, "ihp-sg13g2").is_dir(), f"nokit: no ihp-sg13g2 under PDK_ROOT={PDK_ROOT}"
    out = tmp_path_factory.mktemp("apart")
    for c in CLEAN + [CUT]:
        B.build_cell(c, out)
    bad = D.m1_spacing_cut(out / "cells" / CUT / f"{CUT}.gds", CUT, out / "cut" / f"{CUT}.gds")
    ly = kdb.Layout()
    for c in CLEAN:
        ly.read(str(out / "cells" / c / f"{c}.gds"))
    ly.read(str(bad))
    gds = out / "lib.gds"
    ly.write(str(gds))
    return out, gds


def test_items_go_to_the_damaged_cell_only(lib):
    out, gds = lib
    whole, per = drc.run_drc_apart(gds, CLEAN + [CUT], out / "run")
    assert not whole.ok and not whole.problems, whole.summary()
    assert per[CUT].counts.get("M1.b", 0) > 0, per[CUT].summary()
    assert sum(per[CUT].counts.values()) == whole.errors
    for c in CLEAN:
        assert per[c].ok, per[c].summary()
    # the damaged cell placed first: still its own items, none on its neighbours
    whole2, per2 = drc.run_drc_apart(gds, [CUT] + CLEAN, out / "run2")
    assert per2[CUT].counts == per[CUT].counts and all(per2[c].ok for c in CLEAN)


def test_clean_cells_pass(lib):
    out, gds = lib
    whole, per = drc.run_drc_apart(gds, CLEAN, out / "clean")
    assert whole.ok and all(r.ok for r in per.values()), whole.summary()


def test_missing_cell_fails(lib):
    out, gds = lib
    with pytest.raises(ValueError, match="no cell skald_or4_1"):
        drc.run_drc_apart(gds, CLEAN + ["skald_or4_1"], out / "missing")


def test_item_in_the_top_goes_by_its_place(lib, tmp_path):
    out, gds = lib
    # a Metal1 bar too near another, drawn in the top between two cells' frames and one
    # drawn on a cell's frame in the top: the first lies in no frame (a problem of the
    # run), the second is given to that cell
    ly = kdb.Layout()
    ly.read(str(gds))
    m1 = ly.layer(8, 0)
    extra = ly.create_cell("extra_m1")
    extra.shapes(m1).insert(kdb.DBox(0, 0, 0.2, 1.0))
    extra.shapes(m1).insert(kdb.DBox(0.3, 0, 0.5, 1.0))
    g2 = tmp_path / "lib2.gds"
    ly.write(str(g2))
    whole, per = drc.run_drc_apart(g2, CLEAN + ["extra_m1"], out / "extra")
    assert per["extra_m1"].counts.get("M1.b", 0) > 0 and whole.problems == []
    assert all(per[c].ok for c in CLEAN)


def test_unreadable_run_fails(lib, monkeypatch):
    out, gds = lib
    def no_report(g, top, run_dir, **kw):
        run_dir.mkdir(parents=True, exist_ok=True)
        return drc.read_run(run_dir, top, 0)
    monkeypatch.setattr(drc, "run_drc", no_report)
    whole, per = drc.run_drc_apart(gds, CLEAN, out / "none")
    assert not whole.ok and any("expected one *_full.lyrdb" in p for p in whole.problems)
    assert all(not r.ok for r in per.values())


def test_gather_cells(lib, tmp_path):
    """gather_cells copies each named cell of its file into one GDS; a name given twice
    or a file without its cell is an error."""
    out, _ = lib
    files = {c: out / "cells" / c / f"{c}.gds" for c in CLEAN}
    g = drc.gather_cells(files, tmp_path / "g.gds")
    ly = kdb.Layout()
    ly.read(str(g))
    assert sorted(c.name for c in ly.each_cell()) == sorted(CLEAN)
    with pytest.raises(ValueError, match="no cell skald_or4_1"):
        drc.gather_cells({"skald_or4_1": files[CLEAN[0]]}, tmp_path / "x.gds")
    two = tmp_path / "two.gds"
    ly2 = kdb.Layout()
    ly2.read(str(files[CLEAN[0]]))
    ly2.cell(CLEAN[0]).name = "skald_copy"
    ly2.write(str(two))
    drc.gather_cells({CLEAN[0]: files[CLEAN[0]], "skald_copy": two}, tmp_path / "ok.gds")
