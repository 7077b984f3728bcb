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
    pair reported in that cell itself; both deck logs complete."""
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
        (run_dir / f"{top}_{top}_sg13g2_maximal.log").write_text(
            "KLayout DRC run for maximum ruleSet completed\n")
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


# ------------------------------------------------------------------ the kit's run, a stand-in
# run_drc itself with a stand-in for the kit's run_drc.py (a tiny script written here
# into a kit folder of its own, PDK_ROOT pointing at it): what it leaves behind decides
# the verdict.  A clean run needs the merged report, a completed log of the main and of
# the maximal deck and an exit code that agrees; a run that crashes, exits with another
# code, hangs (the guard set small here by passing it to the entry point: the stand-in
# never exits) or lacks one deck's log or its completion fails.
FAKE_RUN_DRC = '''\
import sys
from pathlib import Path
import klayout.rdb as rdb
args = dict(a[2:].split("=", 1) for a in sys.argv[1:] if a.startswith("--") and "=" in a)
run_dir, top, stem = Path(args["run_dir"]), args["topcell"], Path(args["path"]).stem
how = {how!r}
if how == "hang":
    import time
    while True:
        time.sleep(3600)
if how == "signal":
    import os, signal
    os.kill(os.getpid(), signal.SIGSEGV)
if how in ("crash", "no_report"):
    print("Traceback (most recent call last): ... klayout failed", file=sys.stderr)
    sys.exit(2 if how == "crash" else 1)
r = rdb.ReportDatabase("stand-in")
# the kit's report lists every rule of its decks, items or none (skald.drc.count_lyrdb);
# 'no_rules': a report without them
cats = {{c: r.create_category(c) for c in ("M1.a", "M1.b") if how != "no_rules"}}
cat = cats.get("M1.b")
if how == "items":
    cell = r.create_cell(top)
    r.create_item(cell.rdb_id(), cat.rdb_id())
r.save(str(run_dir / f"{{stem}}_{{top}}_full.lyrdb"))
(run_dir / f"{{stem}}_{{top}}_main.log").write_text("KLayout DRC run for tables 'main' completed in 1 s\\n")
if how != "no_maximal_log":
    done = "" if how == "maximal_incomplete" else "KLayout DRC run for maximum ruleSet completed in 1 s\\n"
    (run_dir / f"{{stem}}_{{top}}_sg13g2_maximal.log").write_text("Executing rule LU.a\\n" + done)
sys.exit(1 if how == "items" else 0)
'''


def _fake_kit(tmp_path, monkeypatch, how: str) -> Path:
    """A kit folder whose run_drc.py is the stand-in doing ``how``; a one-box layout."""
    root = tmp_path / "pdk"
    f = root / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
    f.parent.mkdir(parents=True)
    f.write_text(FAKE_RUN_DRC.format(how=how))
    monkeypatch.setenv("PDK_ROOT", str(root))
    ly = kdb.Layout()
    ly.dbu = 0.001
    _cell(ly, "one", [(0, 0, 1.0, 1.0)])
    gds = tmp_path / "one.gds"
    ly.write(str(gds))
    return gds


def test_stand_in_kit_clean_run_passes(tmp_path, monkeypatch):
    """The control: the stand-in that leaves everything a clean run leaves passes (so
    each failure below is the one thing it leaves out)."""
    gds = _fake_kit(tmp_path, monkeypatch, "clean")
    r = drc.run_drc(gds, "one", tmp_path / "run")
    assert r.ok and r.errors == 0 and not r.problems, r.summary()


def test_stand_in_kit_items_fail_with_their_count(tmp_path, monkeypatch):
    gds = _fake_kit(tmp_path, monkeypatch, "items")
    r = drc.run_drc(gds, "one", tmp_path / "run")
    assert not r.ok and r.counts == {"M1.b": 1} and not r.problems, r.summary()


@pytest.mark.parametrize("how, problem", [
    ("no_maximal_log", "no log of the maximal deck"),
    ("maximal_incomplete", "sg13g2_maximal.log never says the deck completed"),
    ("no_report", "expected one *_full.lyrdb"),
    ("no_rules", "lacks its rule categories or its items section"),
])
def test_stand_in_kit_run_that_lacks_a_part_fails(tmp_path, monkeypatch, how, problem):
    """One deck's log missing, one deck's log without its completion, no report (exit
    1, the code of a run with items), a report without the decks' rules (exit 0): each a
    problem, never a pass."""
    gds = _fake_kit(tmp_path, monkeypatch, how)
    r = drc.run_drc(gds, "one", tmp_path / "run")
    assert not r.ok and any(problem in p for p in r.problems), r.summary()


@pytest.mark.parametrize("how, what", [("crash", "exit status 2"), ("signal", "killed by signal SIGSEGV")])
def test_stand_in_kit_crash_raises(tmp_path, monkeypatch, how, what):
    from skald.tool import ToolError
    gds = _fake_kit(tmp_path, monkeypatch, how)
    with pytest.raises(ToolError, match=f"run_drc.py failed: {what}"):
        drc.run_drc(gds, "one", tmp_path / "run")


def test_stand_in_kit_hang_raises(tmp_path, monkeypatch):
    from skald import tool
    gds = _fake_kit(tmp_path, monkeypatch, "hang")
    real = tool.run
    monkeypatch.setattr(drc, "run_tool", lambda *a, **k: real(*a, **{**k, "guard_s": 0.5}))
    with pytest.raises(tool.ToolError, match=r"run_drc.py failed: hung: no exit within 0.5 s"):
        drc.run_drc(gds, "one", tmp_path / "run")


def test_deck_logs_each_deck_needed(tmp_path):
    """log_problems demands a log of each deck it is given (by its name's end), so a run
    with the main deck's log alone fails, and a run with no deck known to have started
    fails; started_decks reads the decks run_drc.py said it started."""
    (tmp_path / "a_a_main.log").write_text("KLayout DRC run for tables 'main' completed in 1 s\n")
    assert drc.log_problems(tmp_path) == ["no log of the maximal deck (*_maximal.log)"]
    assert drc.log_problems(tmp_path, ("main",)) == []
    assert drc.log_problems(tmp_path, ()) == ["no deck known to have started"]
    (tmp_path / "a_a_sg13g2_maximal.log").write_text("KLayout DRC run for maximum ruleSet completed in 1 s\n")
    assert drc.log_problems(tmp_path) == []
    out = ("01-Jan | INFO | Running IHP-SG13G2 main checks on design /x/a.gds, topcell: a\n"
           "01-Jan | INFO | Running IHP-SG13G2 sg13g2_maximal checks on design /x/a.gds, topcell: a\n")
    assert drc.started_decks(out) == ("main", "sg13g2_maximal")
    assert drc.started_decks("nothing started\n") == ()
