"""The run that made a report: the lines every report of docs/reports/ opens with.

    from skald.runinfo import head
    lines = head()                       # Markdown lines, after the report's title

The head names

* the commit: ``git rev-parse HEAD`` of the checkout this package sits in (the
  project's root), followed by ``(uncommitted changes in the tree)`` when
  ``git status --porcelain`` lists any path (untracked files included, ignored
  ones not).  A head that cannot name its commit is not written: when git is not
  found, the root is no checkout (or lies inside another repository), the checkout
  has no commit yet, or git fails, hangs (skald.tool's hang guard, spec.toml [ci])
  or cannot tell whether the tree has changes, ``head`` raises RunInfoError (git
  itself failing: skald.tool.ToolError) and the report is not written;
* the date: the UTC date on which the head was written (YYYY-MM-DD);
* the command: ``$SKALD_RUN_COMMAND`` when set (.ci/run sets ``bash .ci/run``), with
  the CI step the thread runs after it (``set_step``; skald.ci gives a step's
  subprocesses the whole, e.g. ``bash .ci/run (step compare)``), else ``default_command`` when the caller
  gives one, else this process's own command line (``sys.orig_argv``, the
  interpreter given relative to the root when it lies inside it), e.g.
  ``.venv/bin/python -m skald.compare --views build --out build/compare``.

A command that ends in `` (step NAME)`` is printed as the command in code with
the step after it: ``command: `bash .ci/run` (step compare)``; line breaks in a
command are printed as blanks.
"""
from __future__ import annotations

import datetime as _dt
import os
import re
import shlex
import shutil
import sys
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ENV = "SKALD_RUN_COMMAND"
DIRTY = "(uncommitted changes in the tree)"
_local = threading.local()


def set_step(name: str | None):
    """The CI step this thread runs (skald.ci sets it around each step): a head written
    in it names the step after the command, unless the command names one already."""
    _local.step = name


def command() -> str | None:
    """$SKALD_RUN_COMMAND with this thread's step after it (what a subprocess that writes
    a report is given), or None when the variable is not set."""
    cmd = os.environ.get(ENV, "").strip()
    if not cmd:
        return None
    step = getattr(_local, "step", None)
    return f"{cmd} (step {step})" if step and not re.search(r"\(step [^()]+\)$", cmd) else cmd


class RunInfoError(RuntimeError):
    """The head of a report cannot be made: its commit cannot be named."""


def _git(root: Path, *args: str, ok=(0,)):
    """git in ``root`` through skald.tool (its hang guard; no log file: an error quotes
    what git printed); ``ok``: the exit statuses read here, any other raises ToolError."""
    from .tool import run as run_tool
    env = dict(os.environ)
    # git's language and pager must not change what is read here
    env.update({"LC_ALL": "C", "GIT_PAGER": "cat", "GIT_OPTIONAL_LOCKS": "0"})
    return run_tool(["git", "-C", str(root), *args], log=None, env=env, ok=ok, tool=f"git {args[0]}")


def _commit(root: Path) -> str:
    where = f"the report's head cannot name its commit: {root}"
    if shutil.which("git") is None:
        raise RunInfoError(f"{where}: git not found")
    # 128: not a repository (git's fatal error), read below; any other failure raises
    top = _git(root, "rev-parse", "--show-toplevel", ok=(0, 128))
    if top.returncode:
        msg = (top.stderr.strip().splitlines() or ["no message"])[0]
        if "not a git repository" in msg:
            raise RunInfoError(f"{where} is not a git checkout")
        raise RunInfoError(f"{where}: git rev-parse --show-toplevel: {msg}")
    if Path(top.stdout.strip()).resolve() != Path(root).resolve():
        # the root is no checkout of its own: a repository around it says nothing of it
        raise RunInfoError(f"{where} is not a git checkout (it lies inside {top.stdout.strip()})")
    # --verify --quiet exits 1 when HEAD names no commit
    head = _git(root, "rev-parse", "--verify", "--quiet", "HEAD", ok=(0, 1))
    if head.returncode or not head.stdout.strip():
        raise RunInfoError(f"{where}: the checkout has no commit yet")
    sha = head.stdout.strip()
    status = _git(root, "status", "--porcelain")
    return f"{sha} {DIRTY}" if status.stdout.strip() else sha


def _own_command(root: Path) -> str:
    argv = list(getattr(sys, "orig_argv", None) or [sys.executable] + sys.argv)
    if argv:
        exe = Path(argv[0])
        try:
            argv[0] = str(exe.absolute().relative_to(root))
        except ValueError:
            pass
    return shlex.join(argv)


def _code(s: str) -> str:
    """``s`` as Markdown inline code (a longer fence when it holds a backtick)."""
    fence = "``" if "`" in s else "`"
    pad = " " if s.startswith("`") or s.endswith("`") else ""
    return f"{fence}{pad}{s}{pad}{fence}"


def _command_md(cmd: str) -> str:
    cmd = " ".join(cmd.split("\n"))       # one line: a line break would end the list item
    m = re.fullmatch(r"(.*\S)\s+\((step [^()]+)\)", cmd.strip())
    return f"{_code(m.group(1))} ({m.group(2)})" if m else _code(cmd.strip())


def head(default_command: str | None = None, root: Path | str | None = None) -> list[str]:
    """The report's head, as Markdown lines (a blank line after them): the commit of the
    checkout at ``root`` (default: the project's root), today's UTC date and the command
    that made the report (see the module text)."""
    root = Path(root).resolve() if root is not None else ROOT
    cmd = command() or (default_command or "").strip() or _own_command(root)
    date = _dt.datetime.now(_dt.timezone.utc).date().isoformat()
    return ["The run that made this report:",
            "",
            f"- commit: {_commit(root)}",
            f"- date: {date} (UTC)",
            f"- command: {_command_md(cmd)}",
            ""]
