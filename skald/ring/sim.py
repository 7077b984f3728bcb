"""The ring in ngspice: reset released at a fixed time, then a fixed count of cycles.

One ngspice run per (ring, view, corner), one thread (the kit's .spiceinit with
num_threads=1, skald.char.spice.run_ngspice), the corner's model section, supply and
temperature as the characterizer's decks have them (skald.char.characterize._deck_head):

* RN is held low from 0 to ``RELEASE_NS`` (every stage at its reset value: DC operating
  point at t = 0), then rises in ``RAMP_NS``;
* the simulated span is derived from the model, not from wall time: the stop time is the
  release plus (SETTLE + COUNT + 1) predicted cycles, times SPAN_MARGIN; a ring the model
  finds deadlocked is simulated over the span of the slowest live ring of the same view
  and corner.  ``.option autostop`` ends a live run once every stage has shown the last
  edge the measurement needs (.meas), so the margin costs nothing when the model is right;
* the largest time step is the shortest predicted stage delay / STEP_DIVISOR, at most
  MAX_STEP_PS;
* measured from the waveforms (every R0, R1 and LE of every stage, written as an ASCII raw
  file): a valid arrival at stage i is LE<i> falling through VDD/2; the cycle time of a
  stage is the mean time between successive arrivals over COUNT cycles after SETTLE
  cycles (COUNT is rounded up to a multiple of the token count and of the tokens on the
  model's critical cycle, so that every token and every turn of the critical cycle is in
  the mean equally often); the ring's figure is the stated stage's (STATED_STAGE), and
  the spread over all stages is reported;
* the toggle rate of one rail: the false rail R0 of the stated stage, its transitions
  (rising and falling through VDD/2) over the same window, per second;
* deadlock: no edge on any R0, R1 or LE after the release over the whole span.  A run
  that shows edges but fewer than the count needs is neither live nor deadlocked: an
  error, never a figure.
"""
from __future__ import annotations

import math
import os
import re
import shutil
import time
from dataclasses import dataclass, field
from pathlib import Path

from ..char.characterize import _deck_head
from ..char.corners import Corner
from ..char.netlist import map_ports, subckt_ports
from ..char.spice import PDK, parse_meas, pdk_root, prepare_run_dir
from ..tool import ToolError, run as run_tool
from .description import Ring
from .netlists import View, ring_ports, ring_spice
from .members import Members
from .waves import WaveError, Waves

RELEASE_NS = 0.3        # RN rises at this time ...
RAMP_NS = 0.05          # ... over this time (0-100 %)
SETTLE = 4              # cycles after the release that are not measured
COUNT_MIN = 8           # cycles measured, at least
SPAN_MARGIN = 1.5       # the span holds this many times the predicted cycles
STEP_DIVISOR = 5        # largest time step: the shortest stage delay / this ...
MAX_STEP_PS = 10.0      # ... and at most this
STATED_STAGE = 0


class RingSimError(RuntimeError):
    pass


@dataclass
class RingPlan:
    ring: Ring
    view: str
    corner: Corner
    predicted_ps: float | None         # None: the model finds the ring deadlocked
    span_ns: float                     # simulated time after the release
    max_step_ps: float
    count: int
    settle: int = SETTLE
    stated: int = STATED_STAGE

    @property
    def stop_ns(self) -> float:
        """The stop time as the deck writes it (6 significant digits)."""
        return float(f"{RELEASE_NS + RAMP_NS + self.span_ns:.6g}")


def count_for(k: int, crit_tokens: int, minimum: int = COUNT_MIN) -> int:
    """COUNT: at least ``minimum``, a multiple of K and of the critical cycle's tokens."""
    m = k * crit_tokens // math.gcd(k, crit_tokens)
    return m * math.ceil(minimum / m)


def span_ns(predicted_ps: float, count: int, settle: int = SETTLE) -> float:
    return (settle + count + 1) * predicted_ps * SPAN_MARGIN / 1000.0


def max_step_ps(shortest_delay_ps: float) -> float:
    return min(MAX_STEP_PS, shortest_delay_ps / STEP_DIVISOR)


@dataclass
class RingRun:
    plan: RingPlan
    deadlock: bool = False
    cycle_ps: float | None = None             # the stated stage's
    stage_cycle_ps: list[float] = field(default_factory=list)
    toggle_hz: float | None = None
    toggles: int = 0
    window_ps: float | None = None
    edges_after_release: int = 0
    seconds: float = 0.0
    run_dir: str = ""
    problems: list[str] = field(default_factory=list)

    @property
    def spread_pct(self) -> float | None:
        if not self.stage_cycle_ps:
            return None
        lo, hi = min(self.stage_cycle_ps), max(self.stage_cycle_ps)
        return 100.0 * (hi - lo) / self.cycle_ps


def probes(ring: Ring) -> list[str]:
    return [f"v(xring.{net})" for i in range(ring.n) for net in (f"r{i}_0", f"r{i}_1", f"le{i}")]


def deck(plan: RingPlan, members: Members, view: View, run_dir: Path) -> str:
    ring, c = plan.ring, plan.corner
    used = []
    for r in ring.reset:
        n = members.cell(r).name
        if n not in used:
            used.append(n)
    if view.ring is not None:
        # a ring layout's netlist holds the whole ring
        lines = _deck_head(c, Path(view.ring))
    else:
        lines = _deck_head(c, view.cells[used[0]])
        for n in used[1:]:
            lines.append(f".include {Path(view.cells[n]).resolve()}")
    lines[0] = (f"* skald.ring ring deck: {ring.describe()}; view {plan.view}, corner {c.name}")
    if view.ring is None:
        (run_dir / "ring.spice").write_text(ring_spice(ring, members, view.cells))
        lines.append(f".include {(run_dir / 'ring.spice').resolve()}")
    v = c.voltage
    t0, t1 = RELEASE_NS, RELEASE_NS + RAMP_NS
    lines.append(f"VRN rn 0 PWL(0 0 {t0:.6g}n 0 {t1:.6g}n {v:g})")
    if view.ring is not None:
        try:
            nodes = map_ports(subckt_ports(view.ring, ring.name), {"rn": "rn"}, "VDD", "VSS")
        except ValueError as e:
            raise RingSimError(f"{view.ring}: {e}") from None
    else:
        nodes = [p.lower() for p in ring_ports()]
    lines.append(f"Xring {' '.join(nodes)} {ring.name}")
    lines.append(f".tran {plan.max_step_ps / 10:.4g}p {plan.stop_ns:.6g}n 0 {plan.max_step_ps:.4g}p")
    if plan.predicted_ps is not None:
        # autostop once every stage has shown the last arrival the count needs (a ring the
        # model finds deadlocked has no such arrival: it runs the whole span)
        lines.append(".option autostop")
        need = plan.settle + plan.count + 1
        for i in range(ring.n):
            lines.append(f".meas tran last{i} WHEN v(xring.le{i})={v / 2:g} FALL={need} TD={t1:.6g}n")
    pr = probes(ring)
    lines += [".control", "set filetype=ascii", "save " + " ".join(pr), "run",
              "write ring.raw " + " ".join(pr), "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(plan: RingPlan, members: Members, view: View, run_dir: Path) -> RingRun:
    run_dir = Path(run_dir)
    prepare_run_dir(run_dir)
    text = deck(plan, members, view, run_dir)
    out = RingRun(plan, run_dir=str(run_dir))
    try:
        res = run_ngspice_keep(run_dir, text)
    except RuntimeError as e:
        raise RingSimError(str(e)) from None
    out.seconds = res["seconds"]
    try:
        w = Waves.read(run_dir / "ring.raw")
    except WaveError as e:
        raise RingSimError(f"{plan.ring.name} {plan.view} {plan.corner.name}: {e}") from None
    measure(out, w)
    return out


def run_ngspice_keep(run_dir: Path, deck_text: str, name: str = "ring") -> dict:
    """ngspice on ``deck_text`` in ``run_dir`` (prepared by prepare_run_dir: the kit's
    .spiceinit with num_threads=1), not in batch mode: the deck's .control section runs the
    analysis once and writes the raw file, and .meas with .option autostop still end it
    early (in batch mode a deck with both .meas and a .control 'run' is simulated twice,
    and batch mode cannot write a raw file beside .meas)."""
    if not shutil.which("ngspice"):
        raise RuntimeError("nokit: ngspice is not on PATH")
    cir = run_dir / f"{name}.cir"
    cir.write_text(deck_text)
    env = dict(os.environ, PDK_ROOT=pdk_root(), PDK=PDK, OMP_NUM_THREADS="1")
    t0 = time.monotonic()
    log = run_dir / f"{name}.log"
    # ngspice that cannot start, exits with an error or hangs raises ToolError (a RuntimeError)
    proc = run_tool(["ngspice", cir.name], log=log, cwd=run_dir, env=env)
    secs = time.monotonic() - t0
    bad = log_errors(proc.stdout + "\n" + proc.stderr)
    if bad:
        raise ToolError("ngspice", f"in {run_dir}: {bad[0]}", log)
    return {"meas": parse_meas(proc.stdout), "log": str(log), "seconds": secs}


_ERR = re.compile(r"^\s*(error\b.*|.*\baborted\b.*|.*\btimestep too small\b.*|.*\bsingular matrix\b.*)$",
                  re.I | re.M)


def log_errors(text: str) -> list[str]:
    """Lines of an ngspice log that say a run went wrong."""
    return [m.group(0).strip() for m in _ERR.finditer(text)]


def measure(out: RingRun, w: Waves) -> None:
    """Fill ``out`` from the waveforms (see the module doc)."""
    p = out.plan
    ring, v = p.ring, p.corner.voltage
    half = v / 2
    after = (RELEASE_NS + RAMP_NS) * 1e-9
    where = f"{ring.name} {p.view} {p.corner.name} ({out.run_dir})"
    edges = 0
    falls = {}
    for i in range(ring.n):
        for net in (f"r{i}_0", f"r{i}_1", f"le{i}"):
            name = f"v(xring.{net})"
            for e in ("rise", "fall"):
                c = w.crossings(name, half, e, after)
                edges += len(c)
                if net == f"le{i}" and e == "fall":
                    falls[i] = c
    out.edges_after_release = edges
    span_end = p.stop_ns * 1e-9
    if edges == 0:
        if w.end < span_end - p.max_step_ps * 1e-12:
            raise RingSimError(f"{where}: no edge after the release, but the run ended at "
                               f"{w.end * 1e9:.4g} ns before the span's end {span_end * 1e9:.4g} ns")
        out.deadlock = True
        return
    need = p.settle + p.count + 1
    short = {i: len(f) for i, f in falls.items() if len(f) < need}
    if short:
        raise RingSimError(f"{where}: {edges} edges after the release but stage(s) "
                           + ", ".join(f"{i} ({k} arrivals)" for i, k in short.items())
                           + f" fell short of the {need} arrivals the count needs: neither live over "
                           f"the count nor deadlocked")
    cyc = []
    for i in range(ring.n):
        f = falls[i]
        cyc.append((f[p.settle + p.count] - f[p.settle]) / p.count * 1e12)
    out.stage_cycle_ps = [round(x, 3) for x in cyc]
    f = falls[p.stated]
    t_a, t_b = f[p.settle], f[p.settle + p.count]
    out.cycle_ps = (t_b - t_a) / p.count * 1e12
    name = f"v(xring.r{p.stated}_0)"
    tog = [t for e in ("rise", "fall") for t in w.crossings(name, half, e, after) if t_a <= t < t_b]
    out.toggles = len(tog)
    out.window_ps = (t_b - t_a) * 1e12
    out.toggle_hz = len(tog) / (t_b - t_a)
