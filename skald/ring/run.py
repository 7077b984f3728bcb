"""The whole ring proof in one run (docs/rings.md).

1. the stage members from the definitions (skald.ring.members), N from spec.toml
   [ring], Kmax and Kmax + 1 from the model (skald.ring.description.kmax);
2. the views: schematic netlists always, the extracted cells from DIR (missing: the run
   fails, saying so), a ring layout's extracted netlist when one is given;
3. in one pool of ``workers`` ngspice runs (one thread each): the FO4 chains of our
   inverter and of its kit cell at each corner (skald.fo4), the hold check of every
   member and of a copy of the empty member with one C-element's keeper removed
   (skald.ring.hold);
4. the stage bench of the empty member per view and corner (skald.ring.bench), its
   window lengths from the kit FO4 of that corner;
5. the model per view, corner and K: the largest cycle ratio, checked against the closed
   form, its critical cycle, transitions per cycle (skald.ring.model);
6. the ring simulations per view, corner and K (skald.ring.sim), span and time step from
   the model;
7. the gate and its committed cases (skald.ring.gate), the 8 FO4 target, the report.
"""
from __future__ import annotations

import math
import time
import traceback
from dataclasses import dataclass, field
from pathlib import Path

from .. import cells as D
from ..char.corners import CORNERS
from ..char.spice import run_pool
from . import bench as B
from . import gate as G
from . import hold as H
from . import model as M
from . import sim as S
from .description import kmax as find_kmax, place
from .limits import STAGES
from .members import Members, find
from .netlists import (NetlistError, View, depth, diffusion_problems, extracted_view, ring_layout_view,
                       ring_subckts, schematic_view, wire_caps)

DEADLOCK_STEP_FACTOR = 5.0     # a ring the model finds deadlocked: time step this many
                               # times the live rings' (nothing is meant to move)


@dataclass
class Case:
    """One (view, corner): the bench, the model, the simulations."""
    view: View
    corner: str
    bench: B.BenchResult | None = None
    depths: M.Depths | None = None
    model: dict = field(default_factory=dict)       # K -> CycleTime | None (deadlock)
    closed: dict = field(default_factory=dict)      # K -> (ps, term) | None
    plans: dict = field(default_factory=dict)       # K -> RingPlan
    sims: dict = field(default_factory=dict)        # K -> RingRun
    problems: list[str] = field(default_factory=list)


@dataclass
class Result:
    n: int
    kmax: int
    corners: list[str]
    members: Members | None = None
    inverter: str = ""
    kit_inverter: str = ""
    fo4: dict = field(default_factory=dict)         # corner -> {"ours": dict, "kit": dict}
    cases: list[Case] = field(default_factory=list)
    hold: list[H.HoldResult] = field(default_factory=list)
    damaged: list[H.HoldResult] = field(default_factory=list)
    gate_ok: bool = False
    gate_lines: list[str] = field(default_factory=list)
    cases_ok: bool = False
    case_lines: list[str] = field(default_factory=list)
    bounds_ok: bool = False                         # the stage bench's bounds (skald.ring.bench.bounds)
    bounds_lines: list[str] = field(default_factory=list)
    notes: list[str] = field(default_factory=list)
    problems: list[str] = field(default_factory=list)
    times: dict = field(default_factory=dict)
    seconds: float = 0.0

    @property
    def ok(self) -> bool:
        return (not self.problems and self.gate_ok and self.cases_ok and self.bounds_ok and bool(self.hold)
                and all(h.ok for h in self.hold) and bool(self.damaged)
                and not any(h.ok for h in self.damaged)
                and not any(c.problems for c in self.cases))

    def rows(self) -> list[G.Row]:
        out = []
        for c in self.cases:
            ks = sorted(c.plans) if c.view.ring is not None and c.plans else range(1, self.kmax + 2)
            for k in ks:
                ct = c.model.get(k, "missing")
                pred = G.DEADLOCK if ct is None else (ct.ps if isinstance(ct, M.CycleTime) else None)
                run = c.sims.get(k)
                if run is None:
                    simv = None
                elif run.deadlock:
                    simv = G.DEADLOCK
                else:
                    simv = run.cycle_ps
                out.append(G.Row(c.view.name, c.corner, k, pred, simv))
        return out


def _timed(f):
    def g():
        t0 = time.monotonic()
        try:
            return f(), time.monotonic() - t0, None
        except Exception as e:     # noqa: BLE001  (reported as a problem, never a pass)
            return None, time.monotonic() - t0, f"{type(e).__name__}: {e}" + (
                "" if isinstance(e, (RuntimeError, ValueError)) else "\n" + traceback.format_exc(limit=3))
    return g


def _pool(res: Result, jobs: list[tuple[str, object]], workers: int) -> dict:
    out = {}
    got = run_pool([_timed(f) for _, f in jobs], workers)
    for (name, _), (value, secs, err) in zip(jobs, got):
        res.times[name] = round(secs, 1)
        if err is not None:
            res.problems.append(f"{name}: {err}")
        else:
            out[name] = value
    return out


def run(views: Path | None, out: Path, workers: int = 2, ring_netlist: Path | None = None,
        corners: list[str] | None = None, n: int = STAGES, defs: list | None = None) -> Result:
    t0 = time.monotonic()
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    from ..spec import built_corners, load_spec
    corners = list(corners or built_corners(load_spec()))
    res = Result(n=n, kmax=0, corners=corners)
    try:
        kmax, kpast = find_kmax(n)
        res.kmax = kmax
    except ValueError as e:
        res.problems.append(f"Kmax: {e}")
        return res
    try:
        defs = D.library() if defs is None else defs
        members = find(defs)
    except (ValueError, D.DefError) as e:
        res.problems.append(f"stage members: {e}")
        return res
    res.members = members
    # ------------------------------------------------------------ views
    vs: list[View] = []
    try:
        vs.append(schematic_view(members, views, out))
        res.notes += vs[-1].notes
    except NetlistError as e:
        res.problems.append(str(e))
    try:
        vs.append(extracted_view(members, views))
    except NetlistError as e:
        res.problems.append(str(e))
    if ring_netlist is not None:
        try:
            vs.append(ring_layout_view(members, views, Path(ring_netlist)))
        except NetlistError as e:
            res.problems.append(str(e))
    # ------------------------------------------------------------ FO4 and hold
    from ..compare import KIT_SPICE, reference_inverter
    from ..fo4 import fo4_delay
    from ..kit import NoKit, kit_file
    jobs = []
    try:
        inv = reference_inverter(defs)
        res.inverter, res.kit_inverter = inv.name, inv.kit
        inv_net = Path(views) / "cells" / inv.name / f"{inv.name}_pex.spice" if views else None
        kit_sp = kit_file(*KIT_SPICE)
        if inv_net is None or not inv_net.is_file():
            res.problems.append(f"FO4: no extracted netlist of {inv.name} ({inv_net})")
        else:
            for c in corners:
                for who, net, sub, a, y in (
                        ("ours", inv_net, inv.name, inv.inputs[0], inv.outputs[0]),
                        ("kit", kit_sp, inv.kit, inv.kit_pins[inv.inputs[0]], inv.kit_pins[inv.outputs[0]])):
                    jobs.append((f"fo4 {who} {c}", lambda net=net, sub=sub, a=a, y=y, c=c, who=who:
                                 fo4_delay(net, sub, a, y, CORNERS[c], out / "fo4" / c / who)))
    except (ValueError, NoKit) as e:
        res.problems.append(f"FO4: {e}")
    for v in vs:
        if v.name == "ring layout":
            continue            # its cells are the extracted view's
        for c in corners:
            for r in ("spacer", 0, 1):
                cell = members.cell(r).name
                jobs.append((f"hold {v.name} {cell} {c}",
                             lambda v=v, cell=cell, r=r, c=c: H.hold_check(
                                 cell, v.cells[cell], members.stage(r), CORNERS[c],
                                 out / "hold" / v.name / c / cell, v.name)))
            e = members.empty
            rail = e.stage["right"][0]
            jobs.append((f"hold damaged {v.name} {e.name} {c}",
                         lambda v=v, e=e, rail=rail, c=c: _damaged(v, e, rail, c, members, out)))
    got = _pool(res, jobs, workers)
    for c in corners:
        f = {who: got.get(f"fo4 {who} {c}") for who in ("ours", "kit")}
        if all(f.values()):
            res.fo4[c] = f
    for name, h in got.items():
        if name.startswith("hold damaged"):
            res.damaged.append(h)
        elif name.startswith("hold "):
            res.hold.append(h)
    # ------------------------------------------------------------ bench
    cases = [Case(v, c) for v in vs for c in corners]
    res.cases = cases
    jobs = []
    for cs in cases:
        if cs.corner not in res.fo4:
            cs.problems.append(f"no kit FO4 at {cs.corner}: the bench has no window length")
            continue
        tick = B.TICK_FO4 * res.fo4[cs.corner]["kit"]["fo4_ps"] / 1000.0
        caps = None
        if cs.view.ring is not None:
            try:
                held = ring_subckts(cs.view.ring, n)
                if not held:
                    raise NetlistError(f"no ring of {n} stages (subcircuit skald_ring{n}k<K>) in it")
                caps = wire_caps(cs.view.ring, place(n, caps_k(held)), members, cs.view.cells)
                for k in sorted(held):
                    bad = diffusion_problems(cs.view.ring, place(n, k), members, cs.view.cells)
                    if bad:
                        cs.problems.append(f"{len(bad)} net(s) with another diffusion than the cells' "
                                           f"extractions give (the bench does not see it): {bad[0]}")
            except (NetlistError, ValueError) as e:
                cs.problems.append(f"wire caps from {cs.view.ring}: {e}")
                continue
        jobs.append((f"bench {cs.view.name} {cs.corner}", lambda cs=cs, tick=tick, caps=caps: B.run_bench(
            members.empty.name, members, cs.view, CORNERS[cs.corner], tick,
            out / "bench" / cs.view.name.replace(" ", "_") / cs.corner, caps)))
    got = _pool(res, jobs, workers)
    for cs in cases:
        cs.bench = got.get(f"bench {cs.view.name} {cs.corner}")
    res.bounds_ok, res.bounds_lines = _bounds(cases, members)
    # ------------------------------------------------------------ model
    for cs in cases:
        if cs.bench is None:
            cs.problems.append("no stage bench: no model")
            continue
        _model(cs, members, n, kmax, kpast)
    # ------------------------------------------------------------ rings
    jobs = []
    for cs in cases:
        for k, plan in cs.plans.items():
            jobs.append(((plan.stop_ns / plan.max_step_ps), f"ring {cs.view.name} {cs.corner} K={k}",
                         lambda cs=cs, plan=plan, k=k: S.simulate(
                             plan, members, cs.view,
                             out / "ring" / cs.view.name.replace(" ", "_") / cs.corner / f"k{k}")))
    jobs.sort(key=lambda j: -j[0])            # the longest first
    got = _pool(res, [(name, f) for _, name, f in jobs], workers)
    for cs in cases:
        for k in cs.plans:
            r = got.get(f"ring {cs.view.name} {cs.corner} K={k}")
            if r is not None:
                cs.sims[k] = r
    # ------------------------------------------------------------ gate, cases
    res.gate_ok, res.gate_lines = G.judge(res.rows(), kmax, partial={"ring layout"})
    res.cases_ok, res.case_lines = G.run_cases()
    res.seconds = time.monotonic() - t0
    return res


def _bounds(cases: list[Case], members: Members) -> tuple[bool, list[str]]:
    """The stage bench's bounds (skald.ring.bench.bounds) on the bench of the empty
    member on the BOUNDS_VIEW cells at BOUNDS_CORNER; no such bench fails."""
    where = f"{B.BOUNDS_VIEW} {B.BOUNDS_CORNER}"
    got = [cs.bench for cs in cases if cs.view.name == B.BOUNDS_VIEW and cs.corner == B.BOUNDS_CORNER]
    if len(got) != 1 or got[0] is None:
        return False, [f"FAIL stage bench bounds ({where}): no bench of {members.empty.name} on the "
                       f"{B.BOUNDS_VIEW} cells at {B.BOUNDS_CORNER} to judge"]
    return B.bounds(got[0].rails, f"{members.empty.name} {where}")


def _damaged(v: View, cell: D.Cell, rail: str, corner: str, members: Members, out: Path) -> H.HoldResult:
    src = Path(v.cells[cell.name])
    dmg = out / "damage" / v.name / f"{cell.name}_no_keeper_{rail}.spice"
    dmg.parent.mkdir(parents=True, exist_ok=True)
    dmg.write_text(H.remove_keeper(src.read_text(), cell.name, rail))
    r = H.hold_check(cell.name, dmg, members.stage("spacer"), CORNERS[corner],
                     out / "hold_damaged" / v.name / corner, v.name)
    return r


def caps_k(held) -> int:
    """The K of the ring (of those a ring layout holds) whose wire caps load the stage
    bench: the fewest tokens."""
    return min(held)


def ring_plans(n: int, live: dict, d: M.StageDelays, view: str, corner, kpast: int) -> dict:
    """K -> RingPlan: each live K (``live``: K -> CycleTime) over the span of its count
    of cycles, the time step from the shortest stage delay; Kmax + 1 (``kpast``, which
    the model finds deadlocked) over the longest live span, the step DEADLOCK_STEP_FACTOR
    times as long."""
    plans = {}
    step = S.max_step_ps(min(d.f_up, d.f_dn, d.le_dn, d.le_up, d.re_dn, d.re_up))
    spans = {}
    for k, ct in live.items():
        count = S.count_for(k, ct.tokens)
        spans[k] = S.span_ns(ct.ps, count)
        plans[k] = S.RingPlan(place(n, k), view, corner, ct.ps, spans[k], step, count)
    plans[kpast] = S.RingPlan(place(n, kpast), view, corner, None,
                              max(spans.values()), step * DEADLOCK_STEP_FACTOR, 0)
    return plans


def _model(cs: Case, members: Members, n: int, kmax: int, kpast: int) -> None:
    e = members.empty
    net = cs.view.cells[e.name]
    st = e.stage
    try:
        dd = []
        for k in (0, 1):
            dd.append((depth(net, e.name, st["left"][k], st["right"][k]),
                       depth(net, e.name, st["right"][k], st["left_enable"]),
                       depth(net, e.name, st["right_enable"], st["right"][k])))
    except NetlistError as x:
        cs.problems.append(str(x))
        return
    if dd[0] != dd[1]:
        cs.problems.append(f"{e.name}: the rails' gate depths differ ({dd[0]} and {dd[1]})")
        return
    cs.depths = M.Depths(*dd[0])
    d = cs.bench.delays
    for k in range(1, kpast + 1):
        ring = place(n, k)
        g = M.ring_graph(ring.valid, [d] * n, cs.depths)
        try:
            ct = M.max_cycle_ratio(g)
        except M.Deadlock:
            ct = None
        try:
            cf = M.closed_form(n, k, d)
        except M.Deadlock:
            cf = None
        if (ct is None) != (cf is None) or (ct is not None and not math.isclose(
                ct.ps, cf[0], rel_tol=1e-9, abs_tol=1e-9)):
            cs.problems.append(f"K={k}: the marked graph gives {ct.ps if ct else 'deadlock'}, the closed "
                               f"form {cf[0] if cf else 'deadlock'}")
        cs.model[k] = ct
        cs.closed[k] = cf
    live = {k: ct for k, ct in cs.model.items() if ct is not None}
    if sorted(live) != list(range(1, kmax + 1)) or cs.model.get(kpast, "x") is not None:
        cs.problems.append(f"the model with the bench's delays is live for K = {sorted(live)}, "
                           f"Kmax says 1..{kmax}")
        return
    cs.plans.update(ring_plans(n, live, d, cs.view.name, CORNERS[cs.corner], kpast))
    if cs.view.ring is not None:
        # a ring layout holds the rings it holds: simulate those
        held = ring_subckts(cs.view.ring, n)
        cs.plans = {k: p for k, p in cs.plans.items() if k in held}
        if not cs.plans:
            cs.problems.append(f"{cs.view.ring}: no ring of {n} stages with K in 1..{kpast}")


# ------------------------------------------------------------------ what CI calls
def ci_check(views: Path, out: Path, workers: int = 2, ring_netlist: Path | None = None
             ) -> tuple[bool, list[str]]:
    """The ring proof as one CI step: (ok, lines to print); the report is written to
    OUT/rings.md."""
    from .report import lines as report_lines, markdown
    try:
        r = run(Path(views), Path(out), workers, ring_netlist)
    except Exception as e:      # noqa: BLE001  (a crash is a failure, never a pass)
        return False, [f"rings: crashed: {type(e).__name__}: {e}", traceback.format_exc(limit=5)]
    md = Path(out) / "rings.md"
    md.write_text(markdown(r))
    return r.ok, report_lines(r) + [f"report {md}"]
