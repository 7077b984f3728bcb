"""Running ngspice: one run folder per simulation, a worker pool, .meas parsing, and
sessions (Session): one ngspice process that runs many decks, changing the loaded
circuit's sources by alter where a deck differs from the one before in them alone."""
from __future__ import annotations

import json
import math
import os
import re
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import tool

PDK = "ihp-sg13g2"


def pdk_root() -> str:
    """$PDK_ROOT, the folder holding the kit (skald.kit.pdk_root: no kit says nokit)."""
    from ..kit import pdk_root as kit_root
    return str(kit_root().parent)


def prepare_run_dir(run_dir: Path) -> Path:
    """Fresh run folder with the kit's .spiceinit plus num_threads=1."""
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    src = Path(pdk_root(), PDK, "libs.tech", "ngspice", ".spiceinit")
    text = src.read_text()
    (run_dir / ".spiceinit").write_text(text.rstrip("\n") + "\nset num_threads=1\n")
    return run_dir


def run_ngspice(run_dir: Path, deck: str, name: str = "deck") -> dict:
    """Write ``deck`` into ``run_dir`` and run ngspice in batch mode there.

    Returns {'meas': {name: value or None}, 'failed': {name: why}, 'log': path,
    'seconds': float}: every measurement the deck asks for is in 'meas', None (and in
    'failed', with ngspice's reason) when the run gave no value for it.
    """
    prepare_run_dir(run_dir)
    cir = run_dir / f"{name}.cir"
    cir.write_text(deck)
    env = dict(os.environ, PDK_ROOT=pdk_root(), PDK=PDK, OMP_NUM_THREADS="1")
    t0 = time.monotonic()
    log = run_dir / f"{name}.log"
    # ngspice that cannot start, exits with an error or hangs raises skald.tool.ToolError
    # (a RuntimeError)
    proc = tool.run(["ngspice", "-b", cir.name], log=log, cwd=run_dir, env=env)
    secs = time.monotonic() - t0
    return {**_results(deck, proc.stdout, proc.stderr, log), "log": str(log), "seconds": secs}


# a measurement the deck asks for: a .meas line, or a meas command of its .control block
_ASK = re.compile(r"^\s*\.?meas(?:ure)?\s+(?:ac|dc|tran|op|sp|noise|pz|disto)\s+([A-Za-z_]\w*)", re.I | re.M)
_MEAS = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)", re.M)
# what ngspice prints (on stderr in batch mode) for a measurement it could not make
_MEAS_ERROR = re.compile(r"^\s*Error:\s*measure\s+([A-Za-z_]\w*)\s+(.*?)\s*$", re.I | re.M)
_MEAS_FAILED = re.compile(r"^\s*\.?meas(?:ure)?\s+\w+\s+([A-Za-z_]\w*)\b.*\bfailed!?\s*$", re.I | re.M)
_MEAS_HEAD = "Measurements for "


class MeasureMissing(RuntimeError):
    """A measurement a deck asked for that its run did not give."""


def meas_names(deck: str) -> list[str]:
    """The measurements ``deck`` asks for (its .meas lines and the meas commands of its
    .control block), lowercase, in order, each once."""
    return list(dict.fromkeys(m.group(1).lower() for m in _ASK.finditer(deck)))


def parse_meas(text: str, asked=None) -> dict:
    """Results of the measurements in an ngspice log: {name: value}, the last value
    printed for a name.  The results are read from the first 'Measurements for ...
    Analysis' head on (the whole text without one).  With ``asked`` (meas_names of the
    deck) every asked name is in the result: None when the log holds no value for it
    (ngspice prints none for a measurement that failed: meas_failures says why) or
    its value is not a finite number.  A line that gives an asked name a value that is
    not a number raises ValueError (a line left unread is never a value)."""
    asked = [a.lower() for a in asked] if asked is not None else None
    res: dict = {}
    k = text.find(_MEAS_HEAD)
    body = text[k:] if k >= 0 else text
    for m in _MEAS.finditer(body):
        name = m.group(1).lower()
        try:
            v = float(m.group(2))
        except ValueError:
            if asked is not None and name in asked and m.group(2).lower() != "failed":
                raise ValueError(f"measurement {name}: value {m.group(2)!r} is not a number "
                                 f"(line {m.group(0).strip()!r})") from None
            v = None
        res[name] = v if v is None or math.isfinite(v) else None
    for m in _MEAS_FAILED.finditer(text):
        res.setdefault(m.group(1).lower(), None)
    if asked is not None:
        for a in asked:
            res.setdefault(a, None)
    return res


def meas_failures(text: str, meas: dict, asked) -> dict[str, str]:
    """{name: why} of each asked measurement without a value in ``meas`` (parse_meas):
    ngspice's own reason ('Error: measure ...' / '... failed!') where it printed one."""
    why: dict[str, str] = {}
    for m in _MEAS_ERROR.finditer(text):
        why.setdefault(m.group(1).lower(), f"ngspice: {m.group(2)}")
    for m in _MEAS_FAILED.finditer(text):
        why.setdefault(m.group(1).lower(), "ngspice: failed")
    out = {}
    for a in asked:
        a = a.lower()
        if meas.get(a) is None:
            out[a] = why.get(a, "not a finite number" if a in meas and _printed(text, a)
                             else "absent from ngspice's output")
    return out


def _printed(text: str, name: str) -> bool:
    return re.search(rf"^\s*{re.escape(name)}\s*=", text, re.M | re.I) is not None


def need(res: dict, names, where: str = "") -> dict[str, float]:
    """The values of ``names`` in a run's result (run_ngspice, Session): MeasureMissing
    naming each one the run did not give, with ngspice's reason and the log."""
    meas, failed = res["meas"], res.get("failed", {})
    miss = [n.lower() for n in names if meas.get(n.lower()) is None]
    if miss:
        raise MeasureMissing(f"{where + ': ' if where else ''}measurement(s) not given: "
                             + "; ".join(f"{n} ({failed.get(n, 'absent from the output')})" for n in miss)
                             + f"; see {res.get('log')}")
    return {n: meas[n.lower()] for n in names}


def _results(deck: str, stdout: str, stderr: str = "", log=None) -> dict:
    """'meas' (every asked measurement, None without a value) and 'failed' ({name: why});
    RuntimeError naming ``log`` when a measurement's line does not read (parse_meas)."""
    asked = meas_names(deck)
    try:
        meas = parse_meas(stdout, asked)
    except ValueError as e:
        raise RuntimeError(f"ngspice output unreadable: {e}; see {log}") from None
    return {"meas": meas, "failed": meas_failures(stdout + "\n" + stderr, meas, asked)}


def read_raw_ascii(path) -> dict:
    """An ngspice ASCII raw file (set filetype=ascii; write): {'names': [vector names],
    'points': [[value per name] per point]} (real data only)."""
    text = Path(path).read_text()
    head, sep, body = text.partition("Values:\n")
    if not sep:
        raise ValueError(f"{path}: no Values section (not an ASCII raw file?)")
    m = re.search(r"^No\. Variables:\s*(\d+)", head, re.M)
    k = re.search(r"^No\. Points:\s*(\d+)", head, re.M)
    if not m or not k or "Flags: real" not in head:
        raise ValueError(f"{path}: not a real ASCII raw file")
    names = re.findall(r"^\t\d+\t(\S+)\t", head, re.M)
    nv, npts = int(m.group(1)), int(k.group(1))
    if len(names) != nv:
        raise ValueError(f"{path}: {len(names)} variable names for {nv} variables")
    toks = body.split()
    if len(toks) != npts * (nv + 1):
        raise ValueError(f"{path}: {len(toks)} numbers for {npts} points of {nv} variables")
    points = []
    for i in range(npts):
        row = toks[i * (nv + 1):(i + 1) * (nv + 1)]
        if row[0] != str(i):
            raise ValueError(f"{path}: point {i} is numbered {row[0]!r}")
        try:
            points.append([float(x) for x in row[1:]])
        except ValueError:
            raise ValueError(f"{path}: point {i} holds a value that is not a number: {row[1:]}") from None
    return {"names": names, "points": points}


def run_pool(jobs, workers: int = 2):
    """Run callables in a pool of ``workers`` threads (each starts one
    ngspice process); results in job order."""
    workers = max(1, int(workers))
    with ThreadPoolExecutor(max_workers=workers) as ex:
        return list(ex.map(lambda j: j(), jobs))


# ---------------------------------------------------------------- batched runs
# what in a run's output says that ngspice did not do what it was asked: an error (not a
# measurement that failed: that one leaves its value out, which the caller checks, as
# after ``ngspice -b``), an aborted analysis, a time step too small
_ERROR = re.compile(r"^(?:ngspice \d+ -> )?\s*((?:error|fatal)\b(?!: measure).*|.*simulation\(s\) aborted.*|"
                    r".*timestep too small.*|doanalyses:.*)$", re.M | re.I)


def _cpu_seconds(pid: int) -> float | None:
    """User + system CPU seconds of a live process (Linux /proc), None if unreadable."""
    try:
        f = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
        return (int(f[11]) + int(f[12])) / os.sysconf("SC_CLK_TCK")
    except (OSError, IndexError, ValueError):
        return None


_PWL = re.compile(r"^(V\S+)\s+(\S+)\s+(\S+)\s+PWL\((.*)\)\s*$", re.I)


def _variant(base: list[str], lines: list[str]) -> list[str] | None:
    """The commands that turn the loaded circuit, as deck ``base`` gives it, into deck ``lines``
    (each a deck's lines, no .control): an ``alter`` of each independent source whose
    PWL differs (same name and nodes) and the ``tran`` of the .tran line; None when the
    decks differ in anything else (another circuit: it must be sourced)."""
    if len(base) != len(lines):
        return None
    alters, tran = [], None
    for a, b in zip(base, lines):
        if b.lower().startswith(".tran"):
            if not a.lower().startswith(".tran"):
                return None
            tran = b[1:]
            continue
        if a == b:
            continue
        ma, mb = _PWL.match(a), _PWL.match(b)
        if not (ma and mb and ma.group(1, 2, 3) == mb.group(1, 2, 3)):
            return None
        alters.append(f"alter @{mb.group(1).lower()}[pwl] = [ {mb.group(4).strip()} ]")
    if tran is None:
        return None
    return alters + [tran]


class Session:
    """One ngspice process (pipe mode, ``ngspice -p``) that runs decks one after
    another, so that a deck which differs from the one before only in its sources'
    PWL values and its .tran line is not parsed again.

    * run(run_dir, deck): a whole deck in a circuit of its own (sourced; a deck with a
      .control block runs it, one without is run by ``run``; removed afterwards).
    * run_tran(run_dir, deck): a deck without .control.  If the circuit loaded by the
      previous run_tran came from a deck that differs from this one only in PWL
      sources (same name and nodes) and the .tran line, those sources are changed by
      ``alter`` and the transient is run by ``tran`` with the deck's .tran arguments;
      otherwise the deck is sourced (the circuit loaded until another is needed) and
      run by ``tran``.  ngspice builds the same matrix either way; a run by alter gives
      the same figures as the deck run alone in ``ngspice -b`` (tests/test_batch.py).

    Each run writes its deck (``record``, when given, in place of it: the standalone
    deck the run is equivalent to) and what ngspice printed for it into its own run
    folder, as run_ngspice does.  A run whose output holds an error line (``Error``,
    ``simulation(s) aborted``, ``Timestep too small``) raises skald.tool.ToolError naming its
    deck, as does a process that ends before the run's end marker (ngspice crashed);
    either closes the session.  Each read of ngspice's output is watched by the hang guard
    of every tool run (skald.tool.Watch, spec.toml [ci] tool_guard_minutes; ``guard_s``
    in its place): a read whose marker does not come within it stops ngspice and raises
    skald.tool.ToolError ('hung'), closing the session.  The guard is no speed limit: a
    run is done when its marker comes."""

    def __init__(self, home: Path, guard_s: float | None = None):
        self.home = prepare_run_dir(Path(home).resolve())
        self.guard_s = tool.guard_seconds() if guard_s is None else float(guard_s)
        env = dict(os.environ, PDK_ROOT=pdk_root(), PDK=PDK, OMP_NUM_THREADS="1")
        self.proc = tool.start(["ngspice", "-p"], cwd=self.home, env=env, text=True,
                               stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, bufsize=1)
        self.n = 0
        self.base: list[str] | None = None      # lines of the deck whose circuit is loaded
        self.broken: str | None = None
        self.cpu: float | None = None            # CPU seconds of the process, once closed
        self.closed = False
        self.runs = 0                            # runs done
        self.circuits = 0                        # circuits sourced by run_tran
        self.record: list[dict] = []             # per run: folder, how (deck, source, alter), s, CPU s
        self._exchange(self.home / "start.log", ["set noaskquit", "set filetype=ascii"], "start")

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()

    @staticmethod
    def _path(p: Path) -> str:
        s = str(Path(p).resolve())
        if re.search(r"\s", s):
            raise ValueError(f"{s}: a path with white space cannot be given to ngspice")
        return s

    def _exchange(self, log: Path, cmds: list[str], what: str) -> str:
        """Send ``cmds``, read what ngspice prints up to the end marker into ``log``."""
        if self.broken:
            raise tool.ToolError("ngspice", f"the session in {self.home} is closed: {self.broken}")
        self.n += 1
        mark = f"@@skald_end_{self.n}@@"
        try:
            self.proc.stdin.write("".join(c + "\n" for c in cmds) + f"echo {mark}\n")
            self.proc.stdin.flush()
        except OSError as e:
            self._fail(tool.ToolError("ngspice", f"the session ended before {what} ({e})", self.home / "session.json"))
        out = []
        ended = True
        with tool.Watch(self.proc, self.guard_s) as watch:
            for line in self.proc.stdout:
                if line.rstrip("\n") == mark:
                    ended = False
                    break
                out.append(line)
        text = "".join(out)
        log.write_text(text)
        if watch.fired:
            self._fail(watch.error("ngspice", f"the session's output for {what}", log, text))
        if ended:
            self.proc.wait()
            self._fail(tool.ToolError("ngspice", f"the session ended ({tool.status_text(self.proc.returncode)}) "
                                                 f"while running {what}", log, status=self.proc.returncode,
                                      output=text))
        bad = _ERROR.search(text)
        if bad:
            self._fail(tool.ToolError("ngspice", f"on {what}: {bad.group(1).strip()}", log, output=text))
        return text

    def _finish(self, run_dir: Path, name: str, cmds: list[str], t0: float, how: str, deck: str) -> dict:
        log = run_dir / f"{name}.log"
        c0 = _cpu_seconds(self.proc.pid)
        text = self._exchange(log, cmds, str(run_dir / f"{name}.cir"))
        c1 = _cpu_seconds(self.proc.pid)
        self.runs += 1
        secs = time.monotonic() - t0
        cpu = c1 - c0 if c0 is not None and c1 is not None else None
        self.record.append({"run": str(run_dir), "how": how, "seconds": round(secs, 3),
                            "cpu": None if cpu is None else round(cpu, 3)})
        try:
            got = _results(deck, text, log=log)
        except RuntimeError as e:
            self._fail(str(e))
        return {**got, "log": str(log), "seconds": secs, "cpu": cpu}

    def run(self, run_dir: Path, deck: str, name: str = "deck") -> dict:
        """As run_ngspice: the whole deck, in a circuit of its own."""
        self.unload()
        run_dir = Path(run_dir)
        prepare_run_dir(run_dir)
        cir = run_dir / f"{name}.cir"
        cir.write_text(deck)
        t0 = time.monotonic()
        has_control = re.search(r"^\s*\.control\b", deck, re.M | re.I) is not None
        cmds = [f"cd {self._path(run_dir)}", f"source {self._path(cir)}",
                *([] if has_control else ["run"]), "remcirc", "destroy all", f"cd {self._path(self.home)}"]
        return self._finish(run_dir, name, cmds, t0, "deck", deck)

    def run_tran(self, run_dir: Path, deck: str, name: str = "deck", after: list[str] = (),
                 record: str | None = None) -> dict:
        """A transient deck (no .control) by alter on the loaded circuit when it allows,
        else sourced; ``after``: commands run after the transient (e.g. a write)."""
        if re.search(r"^\s*\.control\b", deck, re.M | re.I):
            raise ValueError("run_tran takes a deck without .control")
        run_dir = Path(run_dir)
        prepare_run_dir(run_dir)
        (run_dir / f"{name}.cir").write_text(record if record is not None else deck)
        lines = deck.splitlines()
        t0 = time.monotonic()
        cmds = _variant(self.base, lines) if self.base is not None else None
        how = "alter"
        if cmds is None:
            how = "source"
            self.unload()
            self.circuits += 1
            src = self.home / f"circuit{self.circuits}.cir"
            src.write_text(deck)
            tran = next((l[1:] for l in lines if l.lower().startswith(".tran")), None)
            if tran is None:
                raise ValueError("run_tran takes a deck with a .tran line")
            cmds = [f"source {self._path(src)}", tran]
        self.base = lines                   # the loaded circuit's sources are now this deck's
        return self._finish(run_dir, name, [*cmds, *after, "destroy all"], t0, how, deck)

    def unload(self):
        """Remove the loaded circuit, if any."""
        if self.base is not None and not self.broken:
            self.base = None
            self._exchange(self.home / "unload.log", ["remcirc", "destroy all"], "remcirc")

    def _fail(self, err: "tool.ToolError"):
        self.broken = str(err).splitlines()[0]
        self.close()
        raise err

    def close(self) -> float | None:
        """End the session (quit) and wait for its process; its CPU seconds (user +
        system), also kept in ``cpu``.  Writes session.json in its folder: the CPU
        seconds, the exit code, why it broke (if it did) and each run (folder, how it
        ran: a deck of its own, a sourced circuit or an alter, seconds, CPU seconds).
        A session that had not broken and now does not end within the hang guard, or ends
        with another exit status than 0, raises skald.tool.ToolError."""
        p = self.proc
        if self.closed:
            return self.cpu
        self.closed = True
        watch = None
        if p.poll() is None:
            try:
                p.stdin.write("quit\n")
                p.stdin.close()
            except OSError:
                pass
            with tool.Watch(p, self.guard_s) as watch:
                for _ in p.stdout:         # drain until ngspice ends
                    pass
        try:
            _, status, ru = os.wait4(p.pid, 0)
            p.returncode = os.waitstatus_to_exitcode(status)
            self.cpu = ru.ru_utime + ru.ru_stime
        except ChildProcessError:          # already reaped (a crash: Popen.wait in _exchange)
            self.cpu = None
        err = None
        if self.broken is None and watch is not None and watch.fired:
            err = watch.error("ngspice", "the session's end after quit", self.home / "session.json")
        elif self.broken is None and p.returncode != 0:
            err = tool.ToolError("ngspice", f"the session ended with {tool.status_text(p.returncode)} "
                                            f"after quit", self.home / "session.json", status=p.returncode)
        if err is not None:
            self.broken = str(err).splitlines()[0]
        (self.home / "session.json").write_text(json.dumps(
            {"cpu_s": None if self.cpu is None else round(self.cpu, 3), "rc": p.returncode,
             "broken": self.broken, "runs": self.record}, indent=1) + "\n")
        if err is not None:
            raise err
        return self.cpu
