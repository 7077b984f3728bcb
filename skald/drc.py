"""Run the kit's KLayout DRC (run_drc.py --no_density) and count what it found.

A pass needs all of: zero items in the merged *_full.lyrdb, a log of every deck the
run must hold (DECKS: the main deck and the maximal deck; for a run with the caller's
own options, every deck run_drc.py said it started) that says the deck completed, no
log that mentions an exception, and an exit code that agrees (0 clean, 1 items: its
documented meaning).  run_drc.py runs through skald.tool: another exit code, a run
that cannot start or one that hangs raises skald.tool.ToolError.
"""
from __future__ import annotations

import argparse
import re
import shutil
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.rdb as rdb

from .kit import NoKit, kit_env, kit_file, kit_python
from .tool import ToolError, run as run_tool


@dataclass
class DrcResult:
    top: str
    run_dir: Path
    counts: dict[str, int] = field(default_factory=dict)
    problems: list[str] = field(default_factory=list)
    samples: dict[str, list[str]] = field(default_factory=dict)

    @property
    def errors(self) -> int:
        return sum(self.counts.values())

    @property
    def ok(self) -> bool:
        return self.errors == 0 and not self.problems

    def summary(self) -> str:
        if self.ok:
            return f"DRC {self.top}: clean (0 errors)"
        lines = [f"DRC {self.top}: {self.errors} error(s) " + " ".join(
            f"{k}={v}" for k, v in sorted(self.counts.items()))]
        lines += [f"  problem: {p}" for p in self.problems]
        for k, s in sorted(self.samples.items()):
            lines += [f"  {k}: {x}" for x in s]
        return "\n".join(lines)


class ReportError(ValueError):
    """A DRC report that is not a whole report database."""


def count_lyrdb(path: Path) -> tuple[dict[str, int], dict[str, list[str]]]:
    """Items per rule of a report database and up to three samples of each.  A file
    that is not a report, or lacks its categories (the decks' rules, listed in every
    report, items or none) or its items section, whose items section holds another
    element, or whose items KLayout does not all read, raises ReportError: it never
    counts as zero items."""
    import xml.etree.ElementTree as ET
    try:
        root = ET.parse(str(path)).getroot()
    except (ET.ParseError, OSError) as e:
        raise ReportError(f"{path}: not a report database ({e})") from None
    cats = root.find("categories")
    if root.tag != "report-database" or cats is None or not cats.findall("category") \
            or root.find("items") is None:
        raise ReportError(f"{path}: the report lacks its rule categories or its items section")
    odd = sorted({k.tag for k in root.find("items") if k.tag != "item"})
    if odd:
        raise ReportError(f"{path}: its items section holds {odd}, not only item")
    want = len(root.find("items"))
    r = rdb.ReportDatabase("")
    try:
        r.load(str(path))
    except RuntimeError as e:
        raise ReportError(f"{path}: {e}") from None
    counts, samples = {}, {}
    for cat in r.each_category():
        n = 0
        for it in r.each_item_per_category(cat.rdb_id()):
            n += 1
            if n <= 3:
                samples.setdefault(cat.name(), []).append(
                    "; ".join(str(v)[:120] for v in it.each_value()))
        if n:
            counts[cat.name()] = n
    if sum(counts.values()) != want:
        raise ReportError(f"{path}: {want} items in the file, {sum(counts.values())} read by KLayout")
    return counts, samples


# KLayout threads per deck.  run_drc.py passes its --density_thr to every deck as
# 'threads' (default: every core of the machine); the multithreaded maximal deck
# has segfaulted here (the project notes "Kit and tool facts, measured on these machines",
# section DRC), and on the 2-core CI machine one
# thread a deck was as fast as two (1382-cell array: 35.0 s and 35.0 s).
DRC_THREADS = 1


# The run mode of each deck (run_drc.py --run_mode: deep by default, one mode for both
# decks).  Measured on this machine, one thread, the views of commit dfa4d1f
# (2026-12-18; decks' own 'completed in' times, main + maximal):
#   the 3270-instance abutment array (517 701 um2):  deep 160 + 142 s, flat 87 + 230 s
#   the routed block (15 241 um2):                   deep 10.5 + 18.8 s, flat 4.9 + 6.6 s
#   the 20 cells apart (skald.drc.run_drc_apart):    deep 5.7 + 8.3 s, flat 3.8 + 3.0 s
# The main deck is faster flat on all of them; the maximal deck too, but on the array,
# where its latch-up rules, growing regions step by step, gain from the hierarchy.
# The items are the same in both modes: on the cells apart with their taps removed
# (Act.d, Cnt.c, Cnt.g, LU.a, LU.b: 13, 2, 1012, 90, 89 items in either mode, the same
# marked shapes); on the copies with a Metal1 spacing cut the same marked shapes, which
# deep mode splits into more items (67 against 27), none on the clean array.  So both
# decks run flat (run_drc.py --run_mode=flat), but the maximal deck runs deep on a
# layout of MAXIMAL_DEEP_FROM_UM2 or more (skald.drc_decks: each deck in its own mode,
# with run_drc.py's own functions).
MAIN_MODE = "flat"
MAXIMAL_DEEP_FROM_UM2 = 100_000.0


def deck_modes(gds: Path, top: str) -> tuple[str, str]:
    """(main deck mode, maximal deck mode) for the layout: its top cell's area decides."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    c = ly.cell(top)
    area = c.dbbox().area() if c is not None else 0.0
    return MAIN_MODE, ("deep" if area >= MAXIMAL_DEEP_FROM_UM2 else "flat")


def run_drc(gds: Path, top: str, run_dir: Path, mp: int = 1, extra: list[str] | None = None) -> DrcResult:
    script = kit_file("libs.tech", "klayout", "tech", "drc", "run_drc.py")
    gds, run_dir = Path(gds).resolve(), Path(run_dir).resolve()
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    opts = [f"--path={gds}", f"--topcell={top}", f"--run_dir={run_dir}", "--no_density",
            f"--mp={mp}", f"--density_thr={DRC_THREADS}"] + (extra or [])
    main_mode, max_mode = deck_modes(gds, top) if gds.is_file() else (MAIN_MODE, MAIN_MODE)
    if mp != 1 or extra:
        cmd = [kit_python(), str(script)] + opts            # run_drc.py as the caller asks
    elif main_mode == max_mode:
        cmd = [kit_python(), str(script)] + opts + [f"--run_mode={main_mode}"]
    else:
        cmd = [kit_python(), str(Path(__file__).resolve().parent / "drc_decks.py"), str(script)] + opts + [
            f"--main_mode={main_mode}", f"--maximal_mode={max_mode}"]
    # run_drc.py exits 1 when its report holds items (read_run reads the verdict); any
    # other code, a run that cannot start or hangs raises ToolError
    p = run_tool(cmd, log=run_dir / "run_drc.stdout.log", cwd=run_dir, env=kit_env(), ok=(0, 1),
                 tool="run_drc.py")
    decks = started_decks(p.stdout + p.stderr) if (mp != 1 or extra) else DECKS
    return read_run(run_dir, top, p.returncode, decks)


# The decks of a run of run_drc.py --no_density, one process, no table chosen: the main
# deck (table 'main', its log <layout>_<top>_main.log) and the maximal deck (its log
# <layout>_<top>_sg13g2_maximal.log); each must leave a log that ends completed.  A deck
# is known by the end of its log's name: _<deck>.log.
DECKS = ("main", "maximal")
_STARTED = re.compile(r"Running IHP-SG13G2 (.+?) checks on design ")


def started_decks(output: str) -> tuple[str, ...]:
    """The decks (their tables, as the log names join them) run_drc.py said it started."""
    return tuple(dict.fromkeys("_".join(m.group(1).split()) for m in _STARTED.finditer(output)))


APART_GAP_UM = 20.0     # between the cells of run_drc_apart: past every rule's reach


def _item_box(it) -> "object | None":
    """The bounding box (um) of what a report item marks, or None."""
    import klayout.db as kdb
    box = kdb.DBox()
    for v in it.each_value():
        for kind, get in (("is_box", "box"), ("is_polygon", "polygon"), ("is_edge", "edge"),
                          ("is_edge_pair", "edge_pair"), ("is_path", "path")):
            if getattr(v, kind)():
                box += getattr(v, get)().bbox()
    return box if not box.empty() else None


def gather_cells(files: dict[str, Path], out_gds: Path) -> Path:
    """One GDS holding cell ``name`` of each file (files: name -> GDS), each copied with
    its own tree; a name met twice is an error, not a merge."""
    return gather_copies({name: (f, name) for name, f in files.items()}, out_gds)


def gather_copies(copies: dict[str, tuple[Path, str]], out_gds: Path) -> Path:
    """One GDS holding, under each new name, a copy of cell ``cell`` of its file
    (copies: new name -> (GDS, cell)), each with its own tree (several copies of one
    cell, each changed in its own way, side by side); a new name met twice is an error,
    not a merge."""
    import klayout.db as kdb
    ly = kdb.Layout()
    for name, (f, cell) in copies.items():
        src = kdb.Layout()
        src.read(str(f))
        c = src.cell(cell)
        if c is None:
            raise ValueError(f"{f}: no cell {cell}")
        if ly.cell(name) is not None:
            raise ValueError(f"cell {name} given twice")
        if ly.dbu != src.dbu and not ly.cells():
            ly.dbu = src.dbu
        ly.create_cell(name).copy_tree(c)
    out_gds = Path(out_gds)
    out_gds.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out_gds))
    return out_gds


def reports_alone(alone: dict[str, tuple[Path, str]], per: dict[str, DrcResult], run_dir: Path,
                  whole: DrcResult | None = None) -> dict[str, DrcResult]:
    """Each layout to which a run apart gave items, DRC'd again on its own for a report
    of its own (alone: name in the run apart -> (GDS, top cell); per: that run's
    verdicts); every one of them when the whole run (``whole``) has a problem (an item
    it could give to no layout, a deck that did not complete).  The run alone must find
    as many items of each rule as the run apart gave the layout, else its result
    carries that as a problem; the verdict stays the run apart's."""
    out = {}
    every = whole is not None and bool(whole.problems)
    for name, r in per.items():
        if not (r.errors or every) or name not in alone:
            continue
        gds, top = alone[name]
        a = run_drc(gds, top, Path(run_dir) / name)
        if a.counts != r.counts:
            a.problems.append(f"the run apart gave {name} " + (" ".join(
                f"{k}={v}" for k, v in sorted(r.counts.items())) or "no item") + ", this run finds "
                + (" ".join(f"{k}={v}" for k, v in sorted(a.counts.items())) or "none"))
        out[name] = a
    return out


def run_drc_apart(lib_gds: Path, cells: list[str], run_dir: Path, top: str = "skald_drc_cells"
                  ) -> tuple[DrcResult, dict[str, DrcResult]]:
    """Kit DRC of each cell with one run: the cells placed in a row, APART_GAP_UM apart
    (no rule reaches from one to the next, and every cell is tapped), each item of the
    report given to the cell the deck reports it in, or, for an item reported in the
    top, to the cell whose frame, grown by half the gap, holds it.  Returns the
    whole run's verdict (an item no cell holds is a problem of the run) and one per cell
    (its items; the run's log problems)."""
    import klayout.db as kdb
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    ly = kdb.Layout()
    ly.read(str(lib_gds))
    topc = ly.create_cell(top)
    frames: dict[str, object] = {}
    x = 0.0
    for c in cells:
        cell = ly.cell(c)
        if cell is None:
            raise ValueError(f"{lib_gds}: no cell {c}")
        b = cell.dbbox()
        t = kdb.DTrans(x - b.left, -b.bottom)
        topc.insert(kdb.DCellInstArray(cell.cell_index(), t))
        frames[c] = b.transformed(t).enlarged(APART_GAP_UM / 2, APART_GAP_UM / 2)
        x += b.width() + APART_GAP_UM
    gds = run_dir / f"{top}.gds"
    opt = kdb.SaveLayoutOptions()
    opt.select_cell(topc.cell_index())
    ly.write(str(gds), opt)
    whole = run_drc(gds, top, run_dir / "run")
    per = {c: DrcResult(c, whole.run_dir, problems=list(whole.problems)) for c in cells}
    reports = list(Path(whole.run_dir).glob("*_full.lyrdb"))
    if len(reports) == 1:
        r = rdb.ReportDatabase("")
        r.load(str(reports[0]))
        for cat in r.each_category():
            for it in r.each_item_per_category(cat.rdb_id()):
                # an item is reported in the cell it lies in (cell coordinates); one the
                # deck reports in the top is given by where it lies
                where = r.cell_by_id(it.cell_id()).name()
                box = _item_box(it)
                owner = where if where in frames else next(
                    (c for c, f in frames.items() if where == top and box is not None
                     and f.contains(box.center())), None)
                if owner is None:
                    whole.problems.append(f"{cat.name()} item at {box} in {where} lies in no cell's frame")
                    continue
                res = per[owner]
                res.counts[cat.name()] = res.counts.get(cat.name(), 0) + 1
                if len(res.samples.get(cat.name(), [])) < 3:
                    res.samples.setdefault(cat.name(), []).append(
                        "; ".join(str(v)[:120] for v in it.each_value()))
    if sum(x.errors for x in per.values()) != whole.errors and not whole.problems:
        whole.problems.append("the items given to the cells do not add up to the report's")
    return whole, per


def read_run(run_dir: Path, top: str, returncode: int, decks: tuple[str, ...] = DECKS) -> DrcResult:
    """The verdict of a finished run_drc.py run: items in the one *_full.lyrdb, a
    completed log of each of ``decks`` and every deck log free of exceptions, an exit
    code that agrees."""
    run_dir = Path(run_dir)
    res = DrcResult(top, run_dir)
    reports = list(run_dir.glob("*_full.lyrdb"))
    if len(reports) != 1:
        res.problems.append(f"expected one *_full.lyrdb in {run_dir}, found {len(reports)} "
                            f"(exit code {returncode})")
        res.problems += log_problems(run_dir, decks)
        return res
    try:
        res.counts, res.samples = count_lyrdb(reports[0])
    except (ReportError, RuntimeError) as e:
        res.problems.append(str(e))
    res.problems += log_problems(run_dir, decks)
    if returncode not in (0, 1):
        res.problems.append(f"run_drc.py exit code {returncode}")
    if returncode == 0 and res.errors:
        res.problems.append("run_drc.py exited 0 but the report holds items")
    if returncode == 1 and not res.errors:
        res.problems.append("run_drc.py exited 1 but the report holds no items")
    return res


def log_problems(run_dir: Path, decks: tuple[str, ...] = DECKS) -> list[str]:
    """Each of ``decks`` must have left its log (a name ending in _<deck>.log), and every
    deck log of a run must say it completed and mention no exception."""
    out = []
    logs = sorted(f for f in Path(run_dir).glob("*.log") if f.name != "run_drc.stdout.log"
                  and not f.name.startswith("drc_run_"))
    if not logs:
        out.append("no deck log found")
    if not decks:
        out.append("no deck known to have started")
    for deck in decks:
        if logs and not any(f.name.endswith(f"_{deck}.log") for f in logs):
            out.append(f"no log of the {deck} deck (*_{deck}.log)")
    for log in logs:
        text = log.read_text(errors="replace")
        if "exception" in text.lower():
            out.append(f"{log.name} mentions an exception")
        if "completed" not in text:
            out.append(f"{log.name} never says the deck completed")
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description="Kit DRC (--no_density) with an honest count.")
    ap.add_argument("gds")
    ap.add_argument("--top", required=True)
    ap.add_argument("--run-dir", required=True)
    ap.add_argument("--mp", type=int, default=1)
    a = ap.parse_args(argv)
    try:
        res = run_drc(Path(a.gds), a.top, Path(a.run_dir), a.mp)
    except NoKit as e:
        print(str(e), file=sys.stderr)
        return 3
    except ToolError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print(res.summary())
    return 0 if res.ok else 1


if __name__ == "__main__":
    sys.exit(main())
