"""Benchmark of the characterization: CPU seconds per table point and for the library.

    python3 -m skald.char.bench --views build --out build/bench --workers 2 \\
        --before docs/reports/bench_before.json --report docs/reports/bench.md

Characterizes every logic and tie cell of the library (cells/*.toml) at every built
corner exactly as the views do (skald.views.build_char_views, on the extracted netlists
of --views, into --out), after the driver's edges (skald.char.driver.shapes, once per
corner), and measures

* per cell: wall seconds, the CPU seconds of its ngspice processes (user + system of
  the children waited for, getrusage RUSAGE_CHILDREN) and of this Python process
  (RUSAGE_SELF: writing decks, reading results), and its table points: per timing
  arc, edge and input code the characterizer simulates, slews x loads, at each corner;
* the library: the same, summed, with the driver's edges; CPU per table point is the
  library's CPU (ngspice and Python) over its table points;
* where the characterizer ran in sessions (skald.char.spice.Session: session.json in
  each session's folder), the ngspice CPU by kind of run (setup, measured edge, walk,
  leakage) and the session's own (start-up, removing circuits).

The figure of the old way is a file this module wrote (--json) in a run at an earlier
commit, given by --before (its "note", if any, is printed with it, as is the run's own); the report sets the two side by side.  --figures F reports
the figures of F (written by --json) in place of running.  The machine may be
shared: CPU seconds, not wall seconds, are the figure (the load average at start and
end is reported).  It reports; it never gates (exit 0 unless the characterization
itself fails).
"""
from __future__ import annotations

import argparse
import json
import os
import re
import resource
import sys
import time
from pathlib import Path

from .. import runinfo


# the line skald.views.build_char_views writes as each cell finishes
_CELL_LINE = re.compile(r"^(?:\[\d+/\d+\] )?(\S+): (characterized|as before) at ")


def _usage() -> tuple[float, float]:
    c = resource.getrusage(resource.RUSAGE_CHILDREN)
    s = resource.getrusage(resource.RUSAGE_SELF)
    return c.ru_utime + c.ru_stime, s.ru_utime + s.ru_stime


def table_points(data: dict) -> int:
    """Table points a characterizer JSON holds: per arc entry, edge and input code (a
    dual-rail arc that several codes switch: each code's tables), slews x loads."""
    n = 0
    for a in data.get("arcs", []):
        recs = a.get("codes") or [a]
        for r in recs:
            for t in ("cell_rise", "cell_fall"):
                n += sum(len(row) for row in r.get(t, []))
    return n


def _kind(run: str) -> str:
    last = Path(run).name
    if last == "setup":
        return "setup"
    if last[:1] == "s" and last[1:].isdigit():
        return "measured"
    if last == "walk":
        return "walk"
    return "leakage"                       # leakage/op, leakage/states, leakage


def session_kinds(char_dir: Path) -> dict | None:
    """ngspice CPU seconds by kind of run over every session.json under ``char_dir``
    (None when there is none: the characterizer did not run in sessions)."""
    files = sorted(Path(char_dir).glob("*/runs/*/session*/session.json"))
    if not files:
        return None
    kinds = {"setup": [0, 0.0], "measured": [0, 0.0], "walk": [0, 0.0], "leakage": [0, 0.0]}
    own, n_sessions, by = 0.0, 0, {"source": 0, "alter": 0, "deck": 0}
    for f in files:
        d = json.loads(f.read_text())
        if d.get("cpu_s") is None:
            raise RuntimeError(f"{f}: a session without its CPU seconds")
        n_sessions += 1
        runs = d["runs"]
        for r in runs:
            k = kinds[_kind(r["run"])]
            k[0] += 1
            k[1] += r["cpu"] or 0.0
            by[r["how"]] = by.get(r["how"], 0) + 1
        own += d["cpu_s"] - sum(r["cpu"] or 0.0 for r in runs)
    return {"sessions": n_sessions, "runs_by_how": by,
            "kinds": {k: {"runs": n, "cpu_s": round(c, 1)} for k, (n, c) in kinds.items()},
            "session_own_cpu_s": round(own, 1)}


def run_bench(views: Path, out: Path, workers: int, log=print) -> dict:
    """Characterize the library into ``out`` (see the module text); the figures."""
    from ..views import CORNER_NAMES, build_char_views
    from .corners import CORNERS
    from .driver import reference_driver, shapes
    views, out = Path(views).resolve(), Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    for sub in ("cells", "lef"):             # the views' inputs; char, lib, verilog are out's own
        link = out / sub
        if link.is_symlink() or link.exists():
            if not (link.is_symlink() and link.resolve() == (views / sub).resolve()):
                raise RuntimeError(f"{link} exists and is not a link to {views / sub}")
        else:
            if not (views / sub).is_dir():
                raise FileNotFoundError(f"{views / sub} missing: build the views first (make views-build)")
            link.symlink_to(views / sub)
    for old in ("char", "lib", "verilog"):    # a fresh characterization every time (no stamp)
        p = out / old
        if p.exists():
            import shutil
            shutil.rmtree(p)
    head = runinfo.head()                  # the tree as it is when the run starts
    load0 = os.getloadavg()
    t0 = time.monotonic()
    c0, s0 = _usage()
    drv = reference_driver()
    for k in CORNER_NAMES:
        shapes(drv, CORNERS[k], out / "char" / "driver")
    c1, s1 = _usage()
    driver = {"wall_s": round(time.monotonic() - t0, 1), "ngspice_cpu_s": round(c1 - c0, 1),
              "python_cpu_s": round(s1 - s0, 1)}
    log(f"driver edges ({', '.join(CORNER_NAMES)}): {driver['ngspice_cpu_s']} s ngspice CPU")
    cells: dict[str, dict] = {}
    last = [time.monotonic(), c1, s1]

    def cell_done(line: str):
        m = _CELL_LINE.match(line)
        if not m:                          # the views' other lines (a summary)
            log(line)
            return
        if m.group(2) != "characterized":
            raise RuntimeError(f"the bench's characterization took a cell from before: {line}")
        now, (c, s) = time.monotonic(), _usage()
        name = m.group(1)
        cells[name] = {"wall_s": round(now - last[0], 1), "ngspice_cpu_s": round(c - last[1], 1),
                       "python_cpu_s": round(s - last[2], 1)}
        last[:] = [now, c, s]
        log(f"{line}; ngspice CPU {cells[name]['ngspice_cpu_s']} s, Python CPU {cells[name]['python_cpu_s']} s")

    build_char_views(out, workers, log=cell_done)
    wall = time.monotonic() - t0
    for name, r in cells.items():
        r["points"] = sum(table_points(json.loads((out / "char" / name / f"{k}.json").read_text()))
                          for k in CORNER_NAMES)
    lib = {"wall_s": round(wall, 1),
           "ngspice_cpu_s": round(driver["ngspice_cpu_s"] + sum(r["ngspice_cpu_s"] for r in cells.values()), 1),
           "python_cpu_s": round(driver["python_cpu_s"] + sum(r["python_cpu_s"] for r in cells.values()), 1),
           "points": sum(r["points"] for r in cells.values())}
    lib["cpu_s"] = round(lib["ngspice_cpu_s"] + lib["python_cpu_s"], 1)
    lib["cpu_s_per_point"] = round(lib["cpu_s"] / lib["points"], 4) if lib["points"] else None
    return {"run": head, "workers": workers, "corners": list(CORNER_NAMES),
            "load_average": [round(load0[0], 2), round(os.getloadavg()[0], 2)],
            "driver": driver, "cells": cells, "library": lib,
            "sessions": session_kinds(out / "char")}


def _cpu(r: dict) -> float:
    return r["ngspice_cpu_s"] + r["python_cpu_s"]


def _workers(n: int) -> str:
    return f"{n} worker" + ("" if n == 1 else "s")


def _run_line(head: list[str]) -> str:
    items = [l[2:] for l in head if l.startswith("- ")]
    return "; ".join(items)


def markdown(now: dict, before: dict | None) -> str:
    L = ["# Characterization benchmark: CPU seconds per table point", ""]
    L += now["run"]
    L += ["The library's logic and tie cells characterized as the views are (skald.views, "
          f"corners {', '.join(now['corners'])}, {_workers(now['workers'])}), CPU seconds of the ngspice "
          "processes and of the Python process (getrusage); a table point is one slew and load of one "
          "timing arc, edge and input code, at one corner (skald.char.bench).  The CPU figures are the "
          "comparison; wall seconds depend on the machine's load (load average "
          f"{now['load_average'][0]} at the start, {now['load_average'][1]} at the end of this run).  "
          "Reported, never gated.", ""]
    if now.get("note"):
        L += [now["note"], ""]
    if before is not None:
        L += ["Before (one ngspice process per run): the same module run at "
              f"{_run_line(before['run'])}; load average {before['load_average'][0]} at the start, "
              f"{before['load_average'][1]} at the end." + (f"  {before['note']}" if before.get("note") else ""), ""]
    else:
        L += ["Before: no figure given (--before); the table holds this run alone.", ""]
    b = before or {}
    L += ["| cell | table points | CPU s before | CPU s now | CPU s per point before | CPU s per point now | now / before |",
          "|---|---:|---:|---:|---:|---:|---:|"]

    def row(name, r, rb):
        pts = r.get("points")
        per = f"{_cpu(r) / pts:.3f}" if pts else "-"
        if rb is None:
            return f"| {name} | {pts if pts is not None else '-'} | - | {_cpu(r):.1f} | - | {per} | - |"
        perb = f"{_cpu(rb) / rb['points']:.3f}" if rb.get("points") else "-"
        ratio = f"{_cpu(r) / _cpu(rb):.2f}" if _cpu(rb) else "-"
        return f"| {name} | {pts if pts is not None else '-'} | {_cpu(rb):.1f} | {_cpu(r):.1f} | {perb} | {per} | {ratio} |"

    bc = b.get("cells", {})
    L.append(row("driver edges (once per corner)", {**now["driver"], "points": None},
                 ({**b["driver"], "points": None} if b else None)))
    for name, r in now["cells"].items():
        L.append(row(name, r, bc.get(name)))
    L.append(row("**library**", now["library"], b.get("library")))
    L.append("")
    lib = now["library"]
    L += [f"Library now: {lib['cpu_s']:.1f} CPU s ({lib['ngspice_cpu_s']:.1f} ngspice, {lib['python_cpu_s']:.1f} "
          f"Python) for {lib['points']} table points, {lib['cpu_s_per_point']:.3f} CPU s per point; "
          f"{lib['wall_s']:.1f} s wall with {_workers(now['workers'])}."]
    if before is not None:
        lb = before["library"]
        L += [f"Library before: {lb['cpu_s']:.1f} CPU s ({lb['ngspice_cpu_s']:.1f} ngspice, {lb['python_cpu_s']:.1f} "
              f"Python) for {lb['points']} table points, {lb['cpu_s_per_point']:.3f} CPU s per point; "
              f"{lb['wall_s']:.1f} s wall with {_workers(before['workers'])}.",
              f"Now / before: {lib['cpu_s'] / lb['cpu_s']:.2f} in CPU seconds."]
    s = now.get("sessions")
    if s:
        k = s["kinds"]
        L += ["", f"Now, by kind of run (ngspice CPU seconds, from each session's record): "
              + ", ".join(f"{name} {v['cpu_s']:.1f} s in {v['runs']} runs" for name, v in k.items())
              + f"; the sessions' own (start-up, removing circuits) {s['session_own_cpu_s']:.1f} s; "
              f"{s['sessions']} sessions; runs by way: {s['runs_by_how'].get('source', 0)} sourced a circuit, "
              f"{s['runs_by_how'].get('alter', 0)} changed the loaded one's sources (alter), "
              f"{s['runs_by_how'].get('deck', 0)} ran a deck of their own."]
    return "\n".join(L) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m skald.char.bench", description=__doc__.splitlines()[0])
    ap.add_argument("--views", help="built views (cells/<cell>/<cell>_pex.spice, lef/)")
    ap.add_argument("--out", help="folder of the benchmark's characterization")
    ap.add_argument("--figures", help="report the figures of this JSON (written by --json), no run")
    ap.add_argument("--workers", type=int, default=2)
    ap.add_argument("--before", help="a JSON this module wrote (--json) at an earlier commit")
    ap.add_argument("--json", help="write the figures here")
    ap.add_argument("--report", help="write the Markdown report here")
    a = ap.parse_args(argv)
    if a.figures:
        now = json.loads(Path(a.figures).read_text())
    elif a.views and a.out:
        now = run_bench(Path(a.views), Path(a.out), a.workers)
    else:
        ap.error("give --views and --out (a run), or --figures")
    before = json.loads(Path(a.before).read_text()) if a.before else None
    if a.json and not a.figures:
        Path(a.json).write_text(json.dumps(now, indent=1) + "\n")
    text = markdown(now, before)
    if a.report:
        Path(a.report).write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
