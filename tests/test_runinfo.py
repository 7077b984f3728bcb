"""The head a report opens with (skald.runinfo): the commit, the UTC date and the
command of the run that made it.  Each case runs git in a repository made here."""
from __future__ import annotations

import datetime as dt
import os
import shutil
import subprocess

import pytest

from skald import runinfo



def test_git_is_on_path():
    """The heads name commits through git: CI installs it (tools/setup.sh), and a test
    here never skips for want of it."""
    assert shutil.which("git"), "git is not on PATH"


def _git(repo, *args) -> str:
    env = {"GIT_AUTHOR_NAME": "t", "GIT_AUTHOR_EMAIL": "t@example.invalid",
           "GIT_COMMITTER_NAME": "t", "GIT_COMMITTER_EMAIL": "t@example.invalid",
           "HOME": str(repo), "PATH": os.environ.get("PATH", "")}
    return subprocess.run(["git", "-C", str(repo), *args], check=True, capture_output=True,
                          text=True, env=env).stdout.strip()


@pytest.fixture
def repo(tmp_path):
    r = tmp_path / "checkout"
    r.mkdir()
    _git(r, "init", "-q")
    (r / "a.txt").write_text("one\n")
    _git(r, "add", "a.txt")
    _git(r, "-c", "commit.gpgsign=false", "commit", "-q", "-m", "first")
    return r


@pytest.fixture
def made_up_commit(monkeypatch):
    """The head's commit made up (tests of its command only, in a folder that is no
    checkout)."""
    monkeypatch.setattr(runinfo, "_commit", lambda root: "c0ffee (made up)")


def _field(lines: list[str], name: str) -> str:
    got = [l for l in lines if l.startswith(f"- {name}: ")]
    assert len(got) == 1, lines
    return got[0][len(f"- {name}: "):]


def _today() -> set[str]:
    # the head may be written on either side of midnight UTC
    now = dt.datetime.now(dt.timezone.utc).date()
    return {(now + dt.timedelta(days=d)).isoformat() for d in (-1, 0)}


def test_clean_checkout_names_its_commit_and_the_date(repo, monkeypatch):
    monkeypatch.delenv(runinfo.ENV, raising=False)
    sha = _git(repo, "rev-parse", "HEAD")
    before = _today()
    lines = runinfo.head(root=repo)
    assert _field(lines, "commit") == sha              # the whole hash, unmarked
    date = _field(lines, "date")
    assert date.endswith(" (UTC)") and date[:-len(" (UTC)")] in before | _today()
    assert lines[-1] == ""                             # a blank line before the report's body


def test_uncommitted_changes_are_marked(repo, monkeypatch):
    monkeypatch.delenv(runinfo.ENV, raising=False)
    sha = _git(repo, "rev-parse", "HEAD")
    (repo / "a.txt").write_text("two\n")               # a tracked file changed
    assert _field(runinfo.head(root=repo), "commit") == f"{sha} {runinfo.DIRTY}"
    _git(repo, "checkout", "-q", "--", "a.txt")
    assert _field(runinfo.head(root=repo), "commit") == sha
    (repo / "new.txt").write_text("x\n")               # an untracked file
    assert _field(runinfo.head(root=repo), "commit") == f"{sha} {runinfo.DIRTY}"


def test_a_new_commit_is_named(repo, monkeypatch):
    monkeypatch.delenv(runinfo.ENV, raising=False)
    first = _git(repo, "rev-parse", "HEAD")
    (repo / "a.txt").write_text("two\n")
    _git(repo, "-c", "commit.gpgsign=false", "commit", "-q", "-am", "second")
    second = _git(repo, "rev-parse", "HEAD")
    assert second != first
    assert _field(runinfo.head(root=repo), "commit") == second


def test_outside_a_checkout_the_head_is_not_made(tmp_path, monkeypatch):
    """A head that cannot name its commit fails loudly: no 'unknown' in a report."""
    monkeypatch.delenv(runinfo.ENV, raising=False)
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path.parent))
    plain = tmp_path / "plain"
    plain.mkdir()
    with pytest.raises(runinfo.RunInfoError, match="is not a git checkout"):
        runinfo.head(root=plain)


def test_a_folder_inside_another_checkout_is_not_that_checkout(repo, monkeypatch):
    monkeypatch.delenv(runinfo.ENV, raising=False)
    inner = repo / "sub"
    inner.mkdir()
    with pytest.raises(runinfo.RunInfoError, match="is not a git checkout .it lies inside"):
        runinfo.head(root=inner)


def test_a_checkout_without_a_commit(tmp_path, monkeypatch):
    monkeypatch.delenv(runinfo.ENV, raising=False)
    r = tmp_path / "empty"
    r.mkdir()
    _git(r, "init", "-q")
    with pytest.raises(runinfo.RunInfoError, match="has no commit yet"):
        runinfo.head(root=r)


def test_git_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(runinfo.shutil, "which", lambda name: None)
    with pytest.raises(runinfo.RunInfoError, match="git not found"):
        runinfo.head(root=tmp_path)


def _fake_git(tmp_path, monkeypatch, body: str):
    """A stand-in git first on PATH: a shell script with ``body``."""
    import stat
    fake = tmp_path / "bin" / "git"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\n" + body)
    fake.chmod(fake.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{fake.parent}{os.pathsep}{os.environ['PATH']}")


def test_git_that_fails_fails_the_head(repo, tmp_path, monkeypatch):
    """git status exiting with an error (here a stand-in git that answers rev-parse as
    the real one and fails status): the head is not made, the error names git's exit
    status; before, the head said the tree's state was unknown."""
    real = shutil.which("git")
    _fake_git(tmp_path, monkeypatch, f'case "$3" in status) echo "fatal: index broken" >&2; exit 2;; '
                                     f'*) exec {real} "$@";; esac\n')
    from skald.tool import ToolError
    with pytest.raises(ToolError, match=r"(?s)git status failed: exit status 2.*index broken"):
        runinfo.head(root=repo)


def test_git_that_hangs_fails_the_head(repo, tmp_path, monkeypatch):
    """git that never exits (a stand-in that sleeps forever): the hang guard stops it
    and the head is not made (the guard set small here: the product's is spec.toml's;
    the stand-in never exits, so no guard at all would let it pass)."""
    from skald import tool
    _fake_git(tmp_path, monkeypatch, "exec sleep 1000000\n")
    real_run = tool.run
    monkeypatch.setattr(tool, "run", lambda *a, **k: real_run(*a, **{**k, "guard_s": 0.5}))
    with pytest.raises(tool.ToolError, match=r"git rev-parse failed: hung: no exit within 0.5 s"):
        runinfo.head(root=repo)


def test_the_command_comes_from_skald_run_command_when_set(tmp_path, monkeypatch, made_up_commit):
    monkeypatch.setenv(runinfo.ENV, "bash .ci/run (step compare)")
    assert _field(runinfo.head(root=tmp_path), "command") == "`bash .ci/run` (step compare)"
    # it wins over the caller's default too
    assert _field(runinfo.head("python -m skald.x", root=tmp_path), "command") == \
        "`bash .ci/run` (step compare)"
    monkeypatch.setenv(runinfo.ENV, "make rings")
    assert _field(runinfo.head(root=tmp_path), "command") == "`make rings`"


def test_the_ci_step_of_the_thread_follows_the_command(tmp_path, monkeypatch, made_up_commit):
    """skald.ci sets the step each worker thread runs: a head written there names it, a
    head in another thread does not, and a command naming its step keeps it."""
    import threading
    monkeypatch.setenv(runinfo.ENV, "bash .ci/run")
    got = {}

    def worker(step):
        runinfo.set_step(step)
        try:
            got[step] = _field(runinfo.head(root=tmp_path), "command")
        finally:
            runinfo.set_step(None)
    ts = [threading.Thread(target=worker, args=(k,)) for k in ("compare", "rings")]
    for t in ts:
        t.start()
    for t in ts:
        t.join()
    assert got == {"compare": "`bash .ci/run` (step compare)", "rings": "`bash .ci/run` (step rings)"}
    assert _field(runinfo.head(root=tmp_path), "command") == "`bash .ci/run`"
    assert runinfo.command() == "bash .ci/run"
    runinfo.set_step("balance")
    try:
        assert runinfo.command() == "bash .ci/run (step balance)"
        monkeypatch.setenv(runinfo.ENV, "bash .ci/run (step flow)")
        assert runinfo.command() == "bash .ci/run (step flow)"
    finally:
        runinfo.set_step(None)
    monkeypatch.delenv(runinfo.ENV)
    assert runinfo.command() is None


def test_without_it_the_default_then_the_process_command_line(tmp_path, monkeypatch, made_up_commit):
    monkeypatch.delenv(runinfo.ENV, raising=False)
    assert _field(runinfo.head("python3 -m skald.balance --views b", root=tmp_path), "command") == \
        "`python3 -m skald.balance --views b`"
    monkeypatch.setattr(runinfo.sys, "orig_argv",
                        ["/usr/bin/python3", "-m", "skald.compare", "--views", "my views"])
    assert _field(runinfo.head(root=tmp_path), "command") == \
        "`/usr/bin/python3 -m skald.compare --views 'my views'`"
    # an interpreter inside the root is given relative to it
    monkeypatch.setattr(runinfo.sys, "orig_argv",
                        [str(tmp_path / ".venv" / "bin" / "python"), "-m", "skald.ring"])
    assert _field(runinfo.head(root=tmp_path), "command") == "`.venv/bin/python -m skald.ring`"


# ------------------------------------------------------------------ the report writers
def _balance_md():
    from skald import balance as B
    q0, q1 = {"w": 1.1, "half": 1.1, "double": 1.1}, {"w": 1.0, "half": 1.0, "double": 1.0}
    res = B.BalanceResult(rows=[B.Row("m", "extracted", 3, B.Pair("B", 1, "A"), True, q0, q1)],
                          corner="typ", timing=B.Timing(ramp_ns=0.1), ms=(3,))
    return res.markdown()


def _montecarlo_md():
    from skald import montecarlo as M
    s = [M.Sample(1, 1.1, 1.0), M.Sample(2, 1.0, 1.1)]
    return M.markdown([M.MCResult("m", "extracted", "A=0/1, B:s->1", 3, 1, s)], 3)


def _compare_md():
    from skald import compare as C
    d = {"fo4_reference": {"ours": "inv", "cell": "kitinv", "fanout": 4},
         "middle_point": {"slew_ns": 0.08, "load_pf": 0.008}, "corners": [], "fo4": {}, "cells": []}
    return C.markdown(d)


def _postlayout_md(tmp_path):
    from skald import postlayout as P
    return P.report(tmp_path, {}, {})


def _rings_md():
    from skald.ring.report import markdown
    from skald.ring.run import Result
    return markdown(Result(n=8, kmax=3, corners=["typ"], inverter="inv", kit_inverter="kitinv"))


@pytest.mark.parametrize("writer", ["balance", "montecarlo", "compare", "postlayout", "rings"])
def test_every_report_opens_with_its_run(writer, tmp_path, monkeypatch):
    """skald.balance, skald.montecarlo, skald.compare, skald.postlayout and skald.ring write
    the head right under the report's title (made-up figures: only the head is looked at)."""
    monkeypatch.setenv(runinfo.ENV, "bash .ci/run (step test)")
    monkeypatch.setattr(runinfo, "_commit", lambda root: "c0ffee (made up)")
    md = {"balance": _balance_md, "montecarlo": _montecarlo_md, "compare": _compare_md, "rings": _rings_md,
          "postlayout": lambda: _postlayout_md(tmp_path)}[writer]()
    lines = md.splitlines()
    assert lines[0].startswith("# ") and lines[1] == ""
    want = runinfo.head()
    assert lines[2:2 + len(want)] == want, "\n".join(lines[:10])
    assert _field(want, "command") == "`bash .ci/run` (step test)"


def test_a_ci_steps_subprocess_gets_the_command_with_the_step(monkeypatch, tmp_path):
    """skald.ci.run gives a step's subprocess $SKALD_RUN_COMMAND with the step after it,
    and runs the command it is given."""
    import sys
    from skald import ci
    monkeypatch.setenv(runinfo.ENV, "bash .ci/run")
    runinfo.set_step("postlayout")
    try:
        p = ci.run([sys.executable, "-c", f"import os; print(os.environ[{runinfo.ENV!r}])"],
                   tmp_path / "a.log")
    finally:
        runinfo.set_step(None)
    assert p.stdout.strip() == "bash .ci/run (step postlayout)"
    p = ci.run([sys.executable, "-c", f"import os; print(os.environ[{runinfo.ENV!r}])"], tmp_path / "b.log")
    assert p.stdout.strip() == "bash .ci/run"
    assert (tmp_path / "b.log").read_text().startswith("bash .ci/run\n")
