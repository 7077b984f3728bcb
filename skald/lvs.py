"""Run the kit's KLayout LVS (run_lvs.py --run_mode=deep) and read the verdict.

run_lvs.py exits 0 on a mismatch, so the verdict is read from the deck's log:
a pass needs the line 'Congratulations! Netlists match.' and no line saying the
netlists don't match.  --ignore_top_ports_mismatch is never passed.
"""
from __future__ import annotations

import argparse
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from .kit import NoKit, kit_env, kit_file, kit_python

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


def run_lvs(gds: Path, netlist: Path, top: str, run_dir: Path, extra: list[str] | None = None) -> LvsResult:
    script = kit_file("libs.tech", "klayout", "tech", "lvs", "run_lvs.py")
    gds, netlist, run_dir = Path(gds).resolve(), Path(netlist).resolve(), Path(run_dir).resolve()
    for f in (gds, netlist):
        if not f.is_file():
            raise FileNotFoundError(f"LVS input missing: {f}")
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    extra = extra or []
    if any("ignore_top_ports_mismatch" in e for e in extra):
        raise ValueError("--ignore_top_ports_mismatch is not allowed")
    cmd = [kit_python(), str(script), f"--layout={gds}", f"--netlist={netlist}",
           f"--topcell={top}", "--run_mode=deep", f"--run_dir={run_dir}"] + extra
    p = subprocess.run(cmd, cwd=run_dir, env=kit_env(), capture_output=True, text=True)
    (run_dir / "run_lvs.stdout.log").write_text(p.stdout + p.stderr)
    # the deck names its log after the layout file; older kits after the top cell
    log = run_dir / f"{gds.stem}.log"
    if not log.is_file():
        log = run_dir / f"{top}.log"
    if not log.is_file():
        return LvsResult(top, run_dir, False, f"no deck log {log.name} (exit {p.returncode})")
    ok, detail = verdict(log.read_text(errors="replace"))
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
    print(res.summary())
    return 0 if res.ok else 1


if __name__ == "__main__":
    sys.exit(main())
