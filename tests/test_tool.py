"""skald.tool: every external tool run fails, with its reason, when it cannot give a
verdict: it cannot start, exits with an error or a signal, never exits (the hang guard),
or does not write what it must.  The tools here are stand-ins: tiny shell scripts this
file writes into tmp_path.  A hanging stand-in sleeps forever, so no guard at all would
let it pass and any guard stops it: the guard is set small here by passing it to the
entry point (the product's comes from spec.toml [ci] tool_guard_minutes), and no
verdict depends on how fast the machine is."""
from __future__ import annotations

import os
import signal
import stat
import subprocess
from pathlib import Path

import pytest

from skald import tool
from skald.spec import load_spec

GUARD_S = 0.5       # the stand-ins that hang never exit: any guard stops them


def script(tmp_path: Path, name: str, body: str) -> Path:
    """An executable shell script ``name`` in tmp_path/bin."""
    f = tmp_path / "bin" / name
    f.parent.mkdir(parents=True, exist_ok=True)
    f.write_text("#!/bin/sh\n" + body)
    f.chmod(f.stat().st_mode | stat.S_IXUSR)
    return f


def _state(pid: int) -> str | None:
    """A process's state letter (Z: ended, not yet reaped), None when it is gone."""
    try:
        return Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[0]
    except (OSError, IndexError):
        return None


def test_the_guard_comes_from_the_spec():
    assert tool.guard_seconds() == 60.0 * load_spec()["ci"]["tool_guard_minutes"]
    assert tool.guard_seconds() > 0


@pytest.mark.parametrize("line, want", [
    ("tool_guard_minutes = 0.01", 0.01),           # just inside: any positive number
    ("tool_guard_minutes = 0", None),
    ("tool_guard_minutes = -1", None),
    ('tool_guard_minutes = "60"', None),
    ("", None),                                     # missing
])
def test_the_guard_reader_takes_a_positive_number_only(tmp_path, monkeypatch, line, want):
    """skald.tool reads the guard from spec.toml itself (module text of guard_minutes);
    on a copy: a positive number is read as it is, zero, less, a string or no value fail."""
    text = tool.SPEC.read_text()
    assert "tool_guard_minutes = 60\n" in text
    f = tmp_path / "spec.toml"
    f.write_text(text.replace("tool_guard_minutes = 60\n", line + "\n"))
    monkeypatch.setattr(tool, "SPEC", f)
    tool.guard_minutes.cache_clear()
    try:
        if want is None:
            with pytest.raises(ValueError, match="tool_guard_minutes must be a positive number"):
                tool.guard_minutes()
        else:
            assert tool.guard_minutes() == want
    finally:
        monkeypatch.undo()
        tool.guard_minutes.cache_clear()


def test_a_run_that_exits_zero_returns_its_output_and_writes_its_log(tmp_path):
    t = script(tmp_path, "fine", "echo out line\necho err line >&2\n")
    d = tool.run([t], log=tmp_path / "fine.log", cwd=tmp_path)
    assert (d.returncode, d.stdout, d.stderr) == (0, "out line\n", "err line\n")
    assert (tmp_path / "fine.log").read_text() == "out line\n\n--- stderr ---\nerr line\n"
    m = tool.run([t], log=tmp_path / "merged.log", cwd=tmp_path, merge=True)
    assert m.stdout == "out line\nerr line\n" and m.stderr == ""


@pytest.mark.parametrize("code", [1, 2, 127])
def test_a_nonzero_exit_raises_naming_tool_status_and_log(tmp_path, code):
    t = script(tmp_path, "broken", f"echo something went wrong\nexit {code}\n")
    log = tmp_path / "runs" / "broken.log"
    with pytest.raises(tool.ToolError) as e:
        tool.run([t], log=log, cwd=tmp_path)
    msg = str(e.value)
    assert msg.startswith(f"broken failed: exit status {code}; log {log}"), msg
    assert "something went wrong" in msg and e.value.status == code and not e.value.hung
    assert "something went wrong" in log.read_text()


def test_an_exit_status_the_caller_reads_is_returned(tmp_path):
    """A status in ``ok`` (the kit's run_drc.py: 1 when its report holds items) is the
    caller's to read; the next status past it still raises."""
    t = script(tmp_path, "items", "exit 1\n")
    assert tool.run([t], log=tmp_path / "a.log", ok=(0, 1)).returncode == 1
    t2 = script(tmp_path, "more", "exit 2\n")
    with pytest.raises(tool.ToolError, match="exit status 2"):
        tool.run([t2], log=tmp_path / "b.log", ok=(0, 1))
    t0 = script(tmp_path, "zero", "exit 0\n")
    with pytest.raises(tool.ToolError, match="exit status 0"):
        tool.run([t0], log=tmp_path / "c.log", ok=(2, 3))


def test_a_tool_killed_by_a_signal_raises_naming_it(tmp_path):
    t = script(tmp_path, "crash", "kill -SEGV $$\n")
    with pytest.raises(tool.ToolError, match=r"crash failed: killed by signal SIGSEGV \(-11\)") as e:
        tool.run([t], log=tmp_path / "crash.log", ok=(0, 1))
    assert e.value.status == -signal.SIGSEGV


def test_a_tool_that_cannot_start_raises(tmp_path):
    with pytest.raises(tool.ToolError, match="could not start") as e:
        tool.run([tmp_path / "nowhere" / "no_such_tool"], log=tmp_path / "x.log")
    assert e.value.log == tmp_path / "x.log" and "could not start" in (tmp_path / "x.log").read_text()
    plain = tmp_path / "not_executable"
    plain.write_text("echo hi\n")
    with pytest.raises(tool.ToolError, match="could not start"):
        tool.run([plain], log=tmp_path / "y.log")


def test_a_tool_that_never_exits_is_stopped_with_all_it_started(tmp_path):
    """The stand-in starts a child that sleeps forever, writes the child's pid, then
    sleeps forever itself: the guard stops both and the run raises 'hung'."""
    pidf = tmp_path / "child.pid"
    t = script(tmp_path, "hangs", f"sleep 1000000 &\necho $! > {pidf}\necho started\nwait\n")
    log = tmp_path / "hangs.log"
    with pytest.raises(tool.ToolError) as e:
        tool.run([t], log=log, cwd=tmp_path, guard_s=GUARD_S)
    msg = str(e.value)
    assert msg.startswith(f"hangs failed: hung: no exit within {GUARD_S:g} s (stopped); log {log}"), msg
    assert e.value.hung and e.value.status is None
    assert "started" in log.read_text()
    child = int(pidf.read_text())
    assert _state(child) in (None, "Z"), f"the tool's child {child} still runs"


def test_a_tool_that_left_its_group_is_stopped_too(tmp_path):
    """A child in a session of its own (setsid) is no longer in the tool's process
    group: it is stopped as a descendant."""
    pidf = tmp_path / "child.pid"
    t = script(tmp_path, "escapes", f"setsid sleep 1000000 &\necho $! > {pidf}\nwait\n")
    with pytest.raises(tool.ToolError, match="hung"):
        tool.run([t], log=tmp_path / "e.log", guard_s=GUARD_S)
    assert _state(int(pidf.read_text())) in (None, "Z")


def test_a_hang_is_no_pass_even_where_the_status_would_be_read(tmp_path):
    t = script(tmp_path, "hangs", "exec sleep 1000000\n")
    with pytest.raises(tool.ToolError, match="hung"):
        tool.run([t], log=tmp_path / "h.log", ok=(0, 1, 2, 3), guard_s=GUARD_S)


def test_a_tool_that_writes_no_file_it_must_raises(tmp_path):
    """Exit 0 without its report: no verdict.  The same tool writing it passes."""
    rep = tmp_path / "report.txt"
    lazy = script(tmp_path, "lazy", "echo done\n")
    with pytest.raises(tool.ToolError, match=f"exit status 0 but wrote no {rep}"):
        tool.run([lazy], log=tmp_path / "l.log", writes=[rep])
    busy = script(tmp_path, "busy", f"echo report > {rep}\n")
    assert tool.run([busy], log=tmp_path / "b.log", writes=[rep]).returncode == 0


def test_an_old_log_is_not_taken_for_this_runs(tmp_path):
    log = tmp_path / "x.log"
    log.write_text("an older run's log\n")
    t = script(tmp_path, "quiet", "exit 0\n")
    tool.run([t], log=log)
    assert "older" not in log.read_text()


def test_a_run_without_a_log_quotes_its_output(tmp_path):
    t = script(tmp_path, "q", "echo the reason >&2\nexit 4\n")
    with pytest.raises(tool.ToolError, match=r"(?s)q failed: exit status 4; no log file.*the reason"):
        tool.run([t], log=None)


def test_the_guard_must_be_positive(tmp_path):
    t = script(tmp_path, "t", "exit 0\n")
    for g in (0, -1):
        with pytest.raises(ValueError, match="positive"):
            tool.run([t], log=tmp_path / "t.log", guard_s=g)


# ------------------------------------------------------------------ long-lived tools
def test_watch_stops_a_read_that_never_ends(tmp_path):
    """A long-lived tool read line by line that never prints: the watch stops it, the
    read ends, and the watch says it fired."""
    t = script(tmp_path, "silent", "exec sleep 1000000\n")
    p = tool.start([t], stdout=subprocess.PIPE, text=True)
    with tool.Watch(p, GUARD_S) as w:
        lines = list(p.stdout)
    assert w.fired and lines == [] and p.poll() is not None
    err = w.error("silent", "its answer", tmp_path / "s.log")
    assert str(err).startswith(f"silent failed: hung: its answer: no end within {GUARD_S:g} s (stopped)")


def test_watch_does_not_fire_on_a_read_that_ends(tmp_path):
    t = script(tmp_path, "talks", "echo one\necho two\n")
    p = tool.start([t], stdout=subprocess.PIPE, text=True)
    with tool.Watch(p) as w:           # the spec's guard
        lines = list(p.stdout)
    p.wait()
    assert lines == ["one\n", "two\n"] and not w.fired


def _fake_ngspice(tmp_path, deck_action: str) -> Path:
    """A stand-in for ``ngspice -p``: echoes the session's markers, and does
    ``deck_action`` when it is asked to source a deck."""
    return script(tmp_path, "ngspice",
                  "while read -r line; do\n"
                  "  case \"$line\" in\n"
                  "    echo*) echo \"${line#echo }\" ;;\n"
                  f"    source*) {deck_action} ;;\n"
                  "    quit) exit 0 ;;\n"
                  "  esac\n"
                  "done\n")


@pytest.fixture
def kit_init(tmp_path, monkeypatch):
    """A kit folder holding only ngspice's .spiceinit (what Session's run folders copy)."""
    root = tmp_path / "pdk"
    init = root / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    init.parent.mkdir(parents=True)
    init.write_text("* stand-in\n")
    monkeypatch.setenv("PDK_ROOT", str(root))
    return root


def test_a_session_whose_ngspice_hangs_on_a_deck_fails_that_run(tmp_path, monkeypatch, kit_init):
    """ngspice -p answering the session's start, then silent forever on the first deck:
    the run raises 'hung' naming the deck, the session is closed, ngspice is stopped."""
    from skald.char.spice import Session
    fake = _fake_ngspice(tmp_path, "sleep 1000000")
    monkeypatch.setenv("PATH", f"{fake.parent}{os.pathsep}{os.environ['PATH']}")
    ses = Session(tmp_path / "ses", guard_s=GUARD_S)
    with pytest.raises(tool.ToolError, match=r"ngspice failed: hung: the session's output for .*hang/deck\.cir"):
        ses.run(tmp_path / "hang", "* any\n.end\n")
    assert ses.closed and ses.proc.poll() is not None
    with pytest.raises(tool.ToolError, match="is closed"):
        ses.run(tmp_path / "again", "* any\n.end\n")


def test_a_session_that_answers_runs(tmp_path, monkeypatch, kit_init):
    """The same stand-in, answering each deck: the session runs it and ends at quit."""
    from skald.char.spice import Session
    fake = _fake_ngspice(tmp_path, "echo 'vq = 1.0'")
    monkeypatch.setenv("PATH", f"{fake.parent}{os.pathsep}{os.environ['PATH']}")
    with Session(tmp_path / "ses", guard_s=60.0) as ses:
        r = ses.run(tmp_path / "ok", "* any\n.end\n")
    assert r["meas"] == {"vq": 1.0} and ses.closed


def test_a_session_that_ends_badly_after_quit_fails(tmp_path, monkeypatch, kit_init):
    """ngspice -p that exits 5 at quit although every run was answered: close raises."""
    from skald.char.spice import Session
    fake = script(tmp_path, "ngspice",
                  "while read -r line; do\n"
                  "  case \"$line\" in\n"
                  "    echo*) echo \"${line#echo }\" ;;\n"
                  "    quit) exit 5 ;;\n"
                  "  esac\n"
                  "done\n")
    monkeypatch.setenv("PATH", f"{fake.parent}{os.pathsep}{os.environ['PATH']}")
    ses = Session(tmp_path / "ses", guard_s=60.0)
    with pytest.raises(tool.ToolError, match="ended with exit status 5 after quit"):
        ses.close()


def test_a_session_that_never_ends_after_quit_fails(tmp_path, monkeypatch, kit_init):
    from skald.char.spice import Session
    fake = script(tmp_path, "ngspice",
                  "while read -r line; do\n"
                  "  case \"$line\" in\n"
                  "    echo*) echo \"${line#echo }\" ;;\n"
                  "    quit) exec sleep 1000000 ;;\n"
                  "  esac\n"
                  "done\n")
    monkeypatch.setenv("PATH", f"{fake.parent}{os.pathsep}{os.environ['PATH']}")
    ses = Session(tmp_path / "ses", guard_s=GUARD_S)
    with pytest.raises(tool.ToolError, match="hung: the session's end after quit"):
        ses.close()
