"""Every external tool run of Skald goes through here, and none can pass without having run.

    from skald import tool
    done = tool.run(["ngspice", "-b", "deck.cir"], log=run_dir / "deck.log", cwd=run_dir, env=env)
    done.stdout, done.stderr, done.returncode, done.log

``run`` starts the tool in a process group of its own, its standard input empty, its
standard output and error kept apart (``merge``: one stream, in the order written), and
writes them into ``log`` (standard output, then a line ``--- stderr ---``, then standard
error, once the tool ended; merged: the one stream, written to ``log`` as it comes).  It raises ToolError, naming the tool, what went wrong and
the log, when

* the tool cannot start (not found, not executable);
* it does not exit within the hang guard (``guard_s``; by default spec.toml [ci]
  tool_guard_minutes): its process group and every process it started are stopped
  (SIGKILL) and the error says ``hung: no exit within N s``;
* its exit status is not one of ``ok`` (default: 0 alone; a signal is named);
* a file it must write (``writes``: its own log or report) is missing after it exited.

A caller that reads a verdict from a tool whose exit status means more than pass or fail
(the kit's run_drc.py exits 1 when its report holds items; run_lvs.py exits 0 on a
mismatch) passes the statuses it reads a verdict after in ``ok`` and still reads the
verdict: a status outside ``ok`` is never a verdict.

The hang guard is a guard, not a speed limit: it only turns a run that would never end
into a failure with its reason, and never decides a pass.

A long-lived tool read piece by piece (skald.char.spice.Session: one ngspice that runs
many decks) is started by ``start`` and each read is watched by ``Watch``: a read that
gets no end within the guard stops the process group, and the reader raises ToolError
(``hung(...)``).
"""
from __future__ import annotations

import os
import select
import signal
import subprocess
import tempfile
import threading
import time
import tomllib
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path
from typing import Iterable, Sequence

TAIL_LINES = 20           # lines of a failed run's output its error quotes


class ToolError(RuntimeError):
    """A tool run that did not give a verdict: it could not start, hung, exited with a
    status its caller does not read, or did not write what it must.  Attributes: tool,
    reason, log (Path or None), status (exit status; negative: the signal), hung,
    output (what it printed, when known)."""

    def __init__(self, tool: str, reason: str, log: Path | None = None, status: int | None = None,
                 hung: bool = False, output: str | None = None):
        self.tool, self.reason, self.log = tool, reason, (Path(log) if log is not None else None)
        self.status, self.hung, self.output = status, hung, output
        where = f"; log {self.log}" if self.log is not None else "; no log file"
        msg = f"{tool} failed: {reason}{where}"
        tail = (output or "").rstrip().splitlines()[-TAIL_LINES:]
        if tail and self.log is None:
            msg += "\n" + "\n".join(tail)
        elif tail:
            msg += "\n(its last lines)\n" + "\n".join(tail)
        super().__init__(msg)


@dataclass
class Done:
    """A finished tool run whose exit status its caller reads (one of ``ok``)."""
    argv: list[str]
    returncode: int
    stdout: str
    stderr: str
    log: Path | None
    seconds: float


SPEC = Path(__file__).resolve().parent.parent / "spec.toml"


@lru_cache(maxsize=None)
def guard_minutes() -> float:
    """The hang guard of every tool run, in minutes: spec.toml [ci] tool_guard_minutes.
    Read here with tomllib, not through skald.spec: the code of a cell's layout and of
    its extraction (skald.stamps: every module their entry modules import) takes in
    this module, and skald.spec imports every consumer it checks.  skald.spec reads and
    checks the same value and compares it with this reading (its check, step spec)."""
    try:
        ci = tomllib.loads(SPEC.read_text()).get("ci", {})
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise ValueError(f"{SPEC}: cannot read the hang guard: {e}") from None
    v = ci.get("tool_guard_minutes") if isinstance(ci, dict) else None
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not v > 0:
        raise ValueError(f"{SPEC}: [ci] tool_guard_minutes must be a positive number of minutes, not {v!r}")
    return float(v)


def guard_seconds() -> float:
    return 60.0 * guard_minutes()


def status_text(code: int) -> str:
    """'exit status N', or the signal that ended the process."""
    if code < 0:
        try:
            return f"killed by signal {signal.Signals(-code).name} ({code})"
        except ValueError:
            return f"killed by signal {-code}"
    return f"exit status {code}"


def _children() -> dict[int, list[int]]:
    """Every live process's children (Linux /proc), by parent pid."""
    kids: dict[int, list[int]] = {}
    for d in os.listdir("/proc"):
        if not d.isdigit():
            continue
        try:
            stat = Path(f"/proc/{d}/stat").read_text()
        except OSError:
            continue
        try:
            ppid = int(stat.rsplit(")", 1)[1].split()[1])
        except (IndexError, ValueError):
            continue
        kids.setdefault(ppid, []).append(int(d))
    return kids


def descendants(pid: int) -> list[int]:
    """Every process below ``pid`` (its children, theirs, ...)."""
    kids, out, todo = _children(), [], [pid]
    while todo:
        for c in kids.get(todo.pop(), []):
            out.append(c)
            todo.append(c)
    return out


def _wait_gone(pids: Iterable[int]):
    """Return once each process has ended (a zombie or reaped): SIGKILL cannot be
    caught, so this waits for the kernel, with no time limit of its own."""
    for pid in pids:
        try:
            fd = os.pidfd_open(pid)
        except (ProcessLookupError, OSError):
            continue                       # gone already
        try:
            select.select([fd], [], [])    # readable once the process has exited
        finally:
            os.close(fd)


def stop(proc: subprocess.Popen):
    """Stop a tool: SIGKILL to its process group and to every process it started (one that
    left the group too), then wait until each of them has ended."""
    found = set(descendants(proc.pid))
    for _ in range(2):                     # once more for what forked meanwhile
        try:
            os.killpg(proc.pid, signal.SIGKILL)
        except (ProcessLookupError, PermissionError):
            pass
        for pid in sorted(found):
            try:
                os.kill(pid, signal.SIGKILL)
            except (ProcessLookupError, PermissionError):
                pass
        found |= set(descendants(proc.pid))
    try:
        proc.kill()
    except ProcessLookupError:
        pass
    proc.wait()
    _wait_gone(sorted(found))


def _name(argv: Sequence, tool: str | None) -> str:
    return tool or Path(str(argv[0])).name


def _write_log(log: Path | None, text: str):
    if log is not None:
        log.parent.mkdir(parents=True, exist_ok=True)
        log.write_text(text)


def run(argv: Sequence, *, log: Path | str | None, cwd: Path | str | None = None, env: dict | None = None,
        ok: Iterable[int] = (0,), guard_s: float | None = None, merge: bool = False,
        writes: Iterable[Path | str] = (), tool: str | None = None) -> Done:
    """Run ``argv`` (see the module text) and return its Done, or raise ToolError.
    ``log``: the file its output goes to (None only for a short query whose output the
    error then quotes); ``guard_s``: the hang guard in seconds (default: the spec's);
    ``ok``: the exit statuses its caller reads a verdict after; ``writes``: files the tool
    must have written once it exited with one of them; ``tool``: its name in errors."""
    argv = [str(a) for a in argv]
    name = _name(argv, tool)
    guard = guard_seconds() if guard_s is None else float(guard_s)
    if not guard > 0:
        raise ValueError(f"the hang guard must be positive, not {guard}")
    ok = tuple(ok)
    log = Path(log) if log is not None else None
    if log is not None:
        log.parent.mkdir(parents=True, exist_ok=True)
        log.unlink(missing_ok=True)        # the log this run writes, never an older one
    # merged into a log: the log itself is the stream (it grows as the tool writes)
    live = merge and log is not None
    with (open(log, "w+b") if live else tempfile.TemporaryFile("w+b")) as out, \
            tempfile.TemporaryFile("w+b") as err:
        t0 = time.monotonic()
        try:
            p = subprocess.Popen(argv, cwd=cwd, env=env, stdin=subprocess.DEVNULL, stdout=out,
                                 stderr=subprocess.STDOUT if merge else err, start_new_session=True)
        except OSError as e:
            _write_log(log, f"could not start {argv[0]}: {e}\n")
            raise ToolError(name, f"could not start: {e}", log) from None
        hung = False
        try:
            p.wait(timeout=guard)
        except subprocess.TimeoutExpired:
            hung = True
        except BaseException:              # interrupted: leave no tool behind
            stop(p)
            raise
        if hung:
            stop(p)
        secs = time.monotonic() - t0
        out.seek(0)
        err.seek(0)
        o = out.read().decode(errors="replace")
        e_ = err.read().decode(errors="replace")
    text = o if merge else o + "\n--- stderr ---\n" + e_
    if not live:
        _write_log(log, text)
    if hung:
        raise ToolError(name, f"hung: no exit within {guard:g} s (stopped)", log, hung=True, output=text)
    if p.returncode not in ok:
        raise ToolError(name, status_text(p.returncode), log, status=p.returncode, output=text)
    missing = [str(f) for f in writes if not Path(f).is_file()]
    if missing:
        raise ToolError(name, f"{status_text(p.returncode)} but wrote no {', '.join(missing)}", log,
                        status=p.returncode, output=text)
    return Done(argv, p.returncode, o, "" if merge else e_, log, secs)


def start(argv: Sequence, *, cwd: Path | str | None = None, env: dict | None = None,
          tool: str | None = None, **popen) -> subprocess.Popen:
    """A long-lived tool started in a process group of its own (its reads each watched
    by Watch); ToolError when it cannot start."""
    argv = [str(a) for a in argv]
    try:
        return subprocess.Popen(argv, cwd=cwd, env=env, start_new_session=True, **popen)
    except OSError as e:
        raise ToolError(_name(argv, tool), f"could not start: {e}") from None


class Watch:
    """The hang guard on one read of a long-lived tool: ``with Watch(proc) as w: read``;
    if the read has not ended within ``guard_s`` (default: the spec's) the tool is
    stopped (its output ends, so the read ends) and ``w.fired`` is set: the reader then
    raises ``w.error(...)``."""

    def __init__(self, proc: subprocess.Popen, guard_s: float | None = None):
        self.proc = proc
        self.guard = guard_seconds() if guard_s is None else float(guard_s)
        if not self.guard > 0:
            raise ValueError(f"the hang guard must be positive, not {self.guard}")
        self.fired = False
        self._timer = threading.Timer(self.guard, self._fire)
        self._timer.daemon = True

    def _fire(self):
        self.fired = True
        stop(self.proc)

    def __enter__(self):
        self._timer.start()
        return self

    def __exit__(self, *exc):
        self._timer.cancel()
        self._timer.join()
        return False

    def error(self, tool: str, what: str, log: Path | None, output: str | None = None) -> ToolError:
        return ToolError(tool, f"hung: {what}: no end within {self.guard:g} s (stopped)", log, hung=True,
                         output=output)
