"""Tests of skald.drc.run_drc_apart (CI's step drc, and step damage's one run over every
cell's Metal1 spacing cut): cells placed apart in one kit DRC run, each report item given
to the cell it lies on.

On a library of three small cells drawn here with klayout.db (Metal1 bars, not library
cells), with reports written here (klayout.rdb, as the kit's deck writes them: an item
in the cell it lies in, in that cell's coordinates, as an edge pair) in place of the
deck's run: a cut cell's items go to it alone, whatever the order of the cells; an item
reported in the top goes to the cell whose frame holds it; an item in no frame is a
problem of the run; a clean report passes the run and every cell; a missing cell, a
deck log that never completes and a run without a report fail.  The kit's deck itself
runs in CI: step drc (every library cell, zero items) and step damage (every cell's
Metal1 spacing cut, M1.b items on that cell alone), both through run_drc_apart.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb
import klayout.rdb as rdb
import pytest

from skald import drc

CLEAN = ["apart_a", "apart_c"]
CUT = "apart_b"


def _cell(ly, name, boxes):
    c = ly.create_cell(name)
    m1 = ly.layer(8, 0)                      # Metal1 drawing
    for b in boxes:
        c.shapes(m1).insert(kdb.DBox(*b))
    return c


@pytest.fixture(scope="module")
def lib(tmp_path_factory):
    """A library GDS of two clean cells (Metal1 bars 0.5 um apart) and one whose bars are
    0.10 um apart (M1.b asks 0.18)."""
    out = tmp_path_factory.mktemp("apart")
    ly = kdb.Layout()
    ly.dbu = 0.001
    _cell(ly, "apart_a", [(0, 0, 0.3, 1.0), (0.8, 0, 1.1, 1.0)])
    _cell(ly, CUT, [(0, 0, 0.3, 1.0), (0.4, 0, 0.7, 1.0)])
    _cell(ly, "apart_c", [(0, 0, 1.0, 0.3)])
    gds = out / "lib.gds"
    ly.write(str(gds))
    return out, gds


# ------------------------------------------------------------------ reports written here
def fake_deck(items, monkeypatch, returncode=None):
    """run_drc replaced by a writer of a report: items [(category, cell, (x, y))], each
    at (x, y) um in the placed instance of ``cell``: a 0.1 um box reported in the top
    (cell coordinates turned into the top's) or, with cell given as "=name", an edge
    pair reported in that cell itself; every deck log complete."""
    def run(gds, top, run_dir, **kw):
        run_dir = Path(run_dir)
        run_dir.mkdir(parents=True, exist_ok=True)
        ly = kdb.Layout()
        ly.read(str(gds))
        at = {i.cell.name: i.dcplx_trans for i in ly.cell(top).each_inst()}
        r = rdb.ReportDatabase("fake")
        # the kit's report lists every rule of its decks, items or none
        cells, cats = {}, {c: r.create_category(c) for c in ("M1.a", "M1.b")}
        for cat, cell, (x, y) in items:
            own = cell.startswith("=")
            name = cell[1:] if own else top
            if name not in cells:
                cells[name] = r.create_cell(name)
            if cat not in cats:
                cats[cat] = r.create_category(cat)
            item = r.create_item(cells[name].rdb_id(), cats[cat].rdb_id())
            if own:         # the two facing edges of a space, as the deck marks an M1.b
                item.add_value(kdb.DEdgePair(kdb.DEdge(x + 0.1, y, x + 0.1, y + 1.0),
                                             kdb.DEdge(x, y + 1.0, x, y)))
            else:
                item.add_value(kdb.DBox(x, y, x + 0.1, y + 0.1).transformed(at[cell]))
        r.save(str(run_dir / f"{top}_{top}_full.lyrdb"))
        (run_dir / f"{top}_{top}_main.log").write_text("KLayout DRC run for tables 'main' completed\n")
        rc = returncode if returncode is not None else (1 if items else 0)
        return drc.read_run(run_dir, top, rc)
    monkeypatch.setattr(drc, "run_drc", run)


@pytest.mark.parametrize("order", [[CLEAN[0], CUT, CLEAN[1]], [CUT] + CLEAN, CLEAN + [CUT]])
def test_items_go_to_the_damaged_cell_only(lib, monkeypatch, order):
    out, gds = lib
    fake_deck([("M1.b", f"={CUT}", (0.3, 0.0)), ("M1.b", f"={CUT}", (0.3, 0.0))], monkeypatch)
    whole, per = drc.run_drc_apart(gds, order, out / "cut")
    assert not whole.ok and not whole.problems, whole.summary()
    assert per[CUT].counts == {"M1.b": 2} and sum(per[CUT].counts.values()) == whole.errors
    assert "edge-pair" in per[CUT].summary()
    for c in CLEAN:
        assert per[c].ok and per[c].errors == 0, per[c].summary()


def test_clean_report_passes_the_run_and_every_cell(lib, monkeypatch):
    out, gds = lib
    fake_deck([], monkeypatch)
    whole, per = drc.run_drc_apart(gds, CLEAN + [CUT], out / "clean")
    assert whole.ok and all(r.ok for r in per.values()), whole.summary()


@pytest.mark.parametrize("order", [[CLEAN[0], CUT, CLEAN[1]], [CUT] + CLEAN, CLEAN + [CUT]])
def test_item_in_the_top_goes_by_its_place(lib, monkeypatch, order):
    """Items reported in the top, each inside one cell's placed frame (one just past the
    cell's edge, within half the gap): each goes to that cell, whatever the order."""
    out, gds = lib
    fake_deck([("M1.b", CUT, (0.35, 0.5)), ("M1.b", CUT, (0.0, 0.2)),
               ("M1.a", CLEAN[1], (-drc.APART_GAP_UM / 2 + 0.5, 0.0)),
               ("M1.b", f"={CUT}", (0.3, 0.0))], monkeypatch)
    whole, per = drc.run_drc_apart(gds, order, out / "top")
    assert whole.problems == [], whole.summary()
    assert per[CUT].counts == {"M1.b": 3}
    assert per[CLEAN[1]].counts == {"M1.a": 1} and per[CLEAN[0]].ok
    assert whole.errors == 4


def test_item_in_no_frame_is_a_problem(lib, monkeypatch):
    out, gds = lib
    # past the last cell's frame: half the gap and more beyond its right edge
    fake_deck([("M1.b", CLEAN[1], (2 * drc.APART_GAP_UM, 0.0))], monkeypatch)
    whole, per = drc.run_drc_apart(gds, CLEAN, out / "nowhere")
    assert not whole.ok and any("lies in no cell's frame" in p for p in whole.problems), whole.summary()
    assert all(r.ok for r in per.values())


def test_missing_cell_fails(lib):
    out, gds = lib
    with pytest.raises(ValueError, match="no cell apart_x"):
        drc.run_drc_apart(gds, CLEAN + ["apart_x"], out / "missing")


def test_unreadable_run_fails(lib, monkeypatch):
    out, gds = lib

    def no_report(g, top, run_dir, **kw):
        run_dir.mkdir(parents=True, exist_ok=True)
        return drc.read_run(run_dir, top, 0)
    monkeypatch.setattr(drc, "run_drc", no_report)
    whole, per = drc.run_drc_apart(gds, CLEAN, out / "none")
    assert not whole.ok and any("expected one *_full.lyrdb" in p for p in whole.problems)
    assert all(not r.ok for r in per.values())


def test_a_log_that_never_completes_fails(lib, monkeypatch, tmp_path):
    """A report with no item but a deck log that never says it completed: not a pass."""
    out, gds = lib
    fake_deck([], monkeypatch)
    real = drc.run_drc

    def cut_log(g, top, run_dir, **kw):
        res = real(g, top, run_dir)
        (Path(run_dir) / f"{top}_{top}_main.log").write_text("Executing rule M1.a\n")
        return drc.read_run(Path(run_dir), top, 0)
    monkeypatch.setattr(drc, "run_drc", cut_log)
    whole, per = drc.run_drc_apart(gds, CLEAN, out / "cut_log")
    assert not whole.ok and any("never says the deck completed" in p for p in whole.problems)
    assert all(not r.ok for r in per.values())


def test_gather_cells(lib, tmp_path):
    """gather_cells copies each named cell of its file into one GDS; a file without its
    cell is an error."""
    out, gds = lib
    files = {c: gds for c in CLEAN}
    g = drc.gather_cells(files, tmp_path / "g.gds")
    ly = kdb.Layout()
    ly.read(str(g))
    assert sorted(c.name for c in ly.each_cell()) == sorted(CLEAN)
    with pytest.raises(ValueError, match="no cell apart_x"):
        drc.gather_cells({"apart_x": gds}, tmp_path / "x.gds")
    two = tmp_path / "two.gds"
    ly2 = kdb.Layout()
    ly2.read(str(gds))
    ly2.cell(CLEAN[0]).name = "apart_copy"
    ly2.write(str(two))
    drc.gather_cells({CLEAN[0]: gds, "apart_copy": two}, tmp_path / "ok.gds")
