"""skald.lvs.run_lvs with a stand-in for the kit's run_lvs.py (a tiny script written here
into a kit folder of its own, PDK_ROOT pointing at it): run_lvs.py exits 0 on a mismatch,
so the verdict is read from the deck's log, and the exit status is read too.  A match
needs exit 0 and the congratulation line; a mismatch is the deck's own line; a run that
crashes, exits with an error (even with a verdict in its log), hangs (the guard set small
here by passing it to the entry point: the stand-in never exits), leaves no deck log or a
deck log without a verdict raises skald.tool.ToolError: it is never a mismatch, so a
damage cannot count as caught by an LVS that did not run.  The real deck runs in CI (step
lvs, and the damages of step damage)."""
from __future__ import annotations

from pathlib import Path

import pytest

from skald import lvs as L
from skald import tool

FAKE_RUN_LVS = '''\
import sys
from pathlib import Path
args = dict(a[2:].split("=", 1) for a in sys.argv[1:] if a.startswith("--") and "=" in a)
run_dir, stem = Path(args["run_dir"]), Path(args["layout"]).name.split(".")[0]
how = {how!r}
print("LVS stand-in: " + how)
if how == "hang":
    import time
    while True:
        time.sleep(3600)
if how == "signal":
    import os, signal
    os.kill(os.getpid(), signal.SIGSEGV)
log = run_dir / f"{{stem}}.log"
text = {{"match": "Comparing netlists\\nCongratulations! Netlists match.\\n",
         "match_exit_1": "Congratulations! Netlists match.\\n",
         "mismatch": "Comparing netlists\\nERROR : Netlists don't match\\n",
         "mismatch_exit_1": "ERROR : Netlists don't match\\n",
         "no_verdict": "Extracting netlist\\nComparing netlists\\n"}}.get(how)
if text is not None:
    log.write_text(text)
sys.exit(1 if how.endswith("_exit_1") else 0)
'''


def _kit(tmp_path, monkeypatch, how: str) -> tuple[Path, Path]:
    """A kit folder whose run_lvs.py is the stand-in doing ``how``; a layout and a
    netlist file (the stand-in reads neither)."""
    root = tmp_path / "pdk"
    f = root / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "lvs" / "run_lvs.py"
    f.parent.mkdir(parents=True)
    f.write_text(FAKE_RUN_LVS.format(how=how))
    monkeypatch.setenv("PDK_ROOT", str(root))
    monkeypatch.delenv(L.CACHE_ENV, raising=False)
    g, n = tmp_path / "cell.gds", tmp_path / "cell.cdl"
    g.write_bytes(b"layout")
    n.write_text("* netlist\n")
    return g, n


def test_a_match_passes(tmp_path, monkeypatch):
    g, n = _kit(tmp_path, monkeypatch, "match")
    r = L.run_lvs(g, n, "cell", tmp_path / "run")
    assert r.ok and r.summary() == "LVS cell: match"
    assert "LVS stand-in: match" in (tmp_path / "run" / "run_lvs.stdout.log").read_text()


def test_a_mismatch_is_the_decks_verdict(tmp_path, monkeypatch):
    g, n = _kit(tmp_path, monkeypatch, "mismatch")
    r = L.run_lvs(g, n, "cell", tmp_path / "run")
    assert not r.ok and r.detail.startswith("netlists don't match")


@pytest.mark.parametrize("how, what", [
    ("match_exit_1", "run_lvs.py failed: exit status 1"),          # a verdict, but the run failed
    ("mismatch_exit_1", "run_lvs.py failed: exit status 1"),
    ("signal", "run_lvs.py failed: killed by signal SIGSEGV"),
    ("no_log", "run_lvs.py failed: exit status 0 but no deck log"),
    ("no_verdict", "run_lvs.py failed: its deck log .*cell.log holds no verdict line"),
])
def test_a_run_without_a_verdict_raises(tmp_path, monkeypatch, how, what):
    g, n = _kit(tmp_path, monkeypatch, how)
    with pytest.raises(tool.ToolError, match=what) as e:
        L.run_lvs(g, n, "cell", tmp_path / "run")
    assert e.value.log == (tmp_path / "run" / "run_lvs.stdout.log").resolve()


def test_a_hang_raises(tmp_path, monkeypatch):
    g, n = _kit(tmp_path, monkeypatch, "hang")
    real = tool.run
    monkeypatch.setattr(L, "run_tool", lambda *a, **k: real(*a, **{**k, "guard_s": 0.5}))
    with pytest.raises(tool.ToolError, match=r"run_lvs.py failed: hung: no exit within 0.5 s"):
        L.run_lvs(g, n, "cell", tmp_path / "run")


def test_a_failed_run_is_not_recorded_for_the_run(tmp_path, monkeypatch):
    """With the run's shared verdicts ($SKALD_LVS_CACHE), a run that raised records
    nothing: the next call runs (and raises) again."""
    g, n = _kit(tmp_path, monkeypatch, "no_verdict")
    monkeypatch.setenv(L.CACHE_ENV, str(tmp_path / "shared"))
    for k in range(2):
        with pytest.raises(tool.ToolError, match="holds no verdict line"):
            L.run_lvs(g, n, "cell", tmp_path / f"run{k}")
    assert not list((tmp_path / "shared").glob("*.json"))


def test_verdict_reads_the_log_text():
    """The verdict of a log's text (also the gate lvs-verdict's cases in logs.tsv): a match needs the
    congratulation line and no mismatch line."""
    assert L.verdict("Congratulations! Netlists match.\n") == (True, "")
    assert L.verdict("Congratulations! Netlists match.\nERROR : Netlists don't match\n")[0] is False
    assert L.verdict("Comparing\n") == (False, "no match verdict in the log")
