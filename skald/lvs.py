"""Run the kit's KLayout LVS (run_lvs.py --run_mode=deep) and read the verdict.

run_lvs.py exits 0 on a mismatch, so the verdict is read from the deck's log:
a pass needs the line 'Congratulations! Netlists match.' and no line saying the
netlists don't match.  --ignore_top_ports_mismatch is never passed.

A run that gives no verdict is no mismatch: run_lvs.py runs through skald.tool, and a
run that cannot start, hangs or exits with another status than 0, one that leaves no
deck log, or a deck log that holds neither verdict line raises skald.tool.ToolError.
A result that is not ok is therefore always the deck's own "netlists don't match".
"""
from __future__ import annotations

import argparse
import fcntl
import hashlib
import json
import os
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

from .kit import NoKit, kit_env, kit_file, kit_python
from .tool import ToolError, run as run_tool

MATCH = "Congratulations! Netlists match."
MISMATCH = ("Netlists don't match", "ERROR : Netlists don't match")


@dataclass
class LvsResult:
    top: str
    run_dir: Path
    ok: bool
    detail: str

    def summary(self) -> str:
        return f"LVS {self.top}: {'match' if self.ok else 'MISMATCH'}" + (
            "" if self.ok else f" ({self.detail})")


# CI sets this for its whole run: an LVS already run in the run (the same layout and
# netlist bytes, top cell and options) gives its verdict again instead of running twice
# (step gates' clean case is step lvs's run of that cell, its one-fault case a damaged
# copy step damage checks too)
CACHE_ENV = "SKALD_LVS_CACHE"


def run_lvs(gds: Path, netlist: Path, top: str, run_dir: Path, extra: list[str] | None = None) -> LvsResult:
    """Kit LVS of ``top`` in ``gds`` against ``netlist`` in ``run_dir`` (emptied first).
    With $SKALD_LVS_CACHE set, a verdict that folder holds for the same bytes of layout
    and netlist, top cell and options is returned as it was recorded (its run_dir then
    the run that made it); a caller that finds another one running the same LVS waits
    for it."""
    script = kit_file("libs.tech", "klayout", "tech", "lvs", "run_lvs.py")
    gds, netlist, run_dir = Path(gds).resolve(), Path(netlist).resolve(), Path(run_dir).resolve()
    for f in (gds, netlist):
        if not f.is_file():
            raise FileNotFoundError(f"LVS input missing: {f}")
    extra = list(extra or [])
    if any("ignore_top_ports_mismatch" in e for e in extra):
        raise ValueError("--ignore_top_ports_mismatch is not allowed")
    shared = os.environ.get(CACHE_ENV)
    if not shared:
        return _run_lvs(script, gds, netlist, top, run_dir, extra)
    h = hashlib.sha256()
    for part in (gds.read_bytes(), netlist.read_bytes(), top.encode(), json.dumps(extra).encode(),
                 str(script).encode(), gds.name.encode()):
        h.update(hashlib.sha256(part).digest())
    key = h.hexdigest()
    f = Path(shared) / f"lvs_{key[:32]}.json"
    f.parent.mkdir(parents=True, exist_ok=True)
    with open(f.with_suffix(".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)      # other threads and processes of the run wait
        if f.is_file():
            d = json.loads(f.read_text())
            if d.get("key") == key and d.get("top") == top:
                return LvsResult(top, Path(d["run_dir"]), bool(d["ok"]), d["detail"])
        r = _run_lvs(script, gds, netlist, top, run_dir, extra)
        tmp = f.with_name(f".{f.name}.{os.getpid()}.tmp")
        tmp.write_text(json.dumps({"key": key, "top": top, "ok": r.ok, "detail": r.detail,
                                   "run_dir": str(r.run_dir), "layout": str(gds),
                                   "netlist": str(netlist)}, indent=1) + "\n")
        os.replace(tmp, f)
        return r


def _run_lvs(script: Path, gds: Path, netlist: Path, top: str, run_dir: Path, extra: list[str]) -> LvsResult:
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    cmd = [kit_python(), str(script), f"--layout={gds}", f"--netlist={netlist}",
           f"--topcell={top}", "--run_mode=deep", f"--run_dir={run_dir}"] + extra
    out = run_dir / "run_lvs.stdout.log"
    # run_lvs.py exits 0 on a match and on a mismatch alike; any other status, a run that
    # cannot start or hangs raises ToolError
    run_tool(cmd, log=out, cwd=run_dir, env=kit_env(), ok=(0,), tool="run_lvs.py")
    # the deck names its log after the layout file (its name up to the first dot); older
    # kits after the top cell
    names = dict.fromkeys((f"{gds.name.split('.')[0]}.log", f"{gds.stem}.log", f"{top}.log"))
    log = next((run_dir / n for n in names if (run_dir / n).is_file()), None)
    if log is None:
        raise ToolError("run_lvs.py", f"exit status 0 but no deck log ({' or '.join(names)}) in {run_dir}",
                        out)
    text = log.read_text(errors="replace")
    ok, detail = verdict(text)
    if not ok and not any(m in text for m in MISMATCH):
        raise ToolError("run_lvs.py", f"its deck log {log} holds no verdict line ('{MATCH}' or "
                                      f"'{MISMATCH[0]}')", out)
    return LvsResult(top, run_dir, ok, detail if ok else f"{detail}, see {log}")


def verdict(log_text: str) -> tuple[bool, str]:
    """(match, detail) from the text of the deck's log: a match needs the
    congratulation line and no line saying the netlists don't match."""
    if any(m in log_text for m in MISMATCH):
        return False, "netlists don't match"
    if MATCH not in log_text:
        return False, "no match verdict in the log"
    return True, ""


def main(argv=None):
    ap = argparse.ArgumentParser(description="Kit LVS with the verdict read from the log.")
    ap.add_argument("gds")
    ap.add_argument("netlist")
    ap.add_argument("--top", required=True)
    ap.add_argument("--run-dir", required=True)
    a = ap.parse_args(argv)
    try:
        res = run_lvs(Path(a.gds), Path(a.netlist), a.top, Path(a.run_dir))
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
