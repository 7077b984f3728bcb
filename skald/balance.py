"""Balance of the dual-rail cells on SecLib's own metric.

    python3 -m skald.balance --views DIR --out DIR [--workers N] [--report FILE.md] [--cell NAME ...]

The metric is the one of "Security Evaluation of a Balanced Quasi-Delay Insensitive
Library (SecLib)", section 3.4, Table 1: the relative difference of the charge a cell
draws from its supply between two events that differ in one input's value.

Events (derived from the definitions, skald.dual.Dual; nothing here names a cell).
For a member with input pairs P1..Pn (pair order) and for each input pair Y (the
last to arrive), each value b of Y and each other pair X, the *pair of events*
(Y, b, X) is

    event X=0: the pairs other than Y become valid one at a time in pair order, X
               with value 0 and any third pair with value 0; then Y: spacer -> b;
    event X=1: the same with X = 1.

A two-input member has four pairs of events; SecLib's (the paper's "A=0, B:0->1 and
A=1, B:0->1") is Y the last input pair, b = 1, X the first (``paper_pair``).  A
design that evaluates as WDDL does (``Design.together``: the reference AND of kit
cells in skald.montecarlo) has every input pair leave the spacer at once instead.

Q of an event: the charge drawn from the cell's own VDD source (``.meas INTEG`` of
its current; only the cell is on it) from the start of Y's input edge (the start of
the ideal ramp at Y's driver) over a window of WINDOW_NS.  In fC, positive = drawn
from VDD.

Metric = (Q(X=0) - Q(X=1)) / mean(Q(X=0), Q(X=1)), in %, signed (``metric_pct``).

The window, and why: every output and every driven node finishes its transition
within about 1 ns of Y's edge, but the floating nodes of the C-elements' series
stacks (a node between two off transistors) do not settle in any practical window.
A 2 us transient of the paper's pair on an extracted member (a scratch run on the
views of commit f654111, 2026-12-18, not kept in the project) showed one such node at 0.87 V 10 ns after the
edge and still rising at 2 us (1.02 V), another above VDD (1.34 V at 10 ns) falling
as slowly, and the cell's supply current still 8 nA at 10 ns, near its leakage
(0.8 nA) only after microseconds; the charge grows about logarithmically with the
window.  No window completes that relaxation, so the window is fixed at
WINDOW_NS = 10 ns (ten times the time the outputs take to switch), and the metric is
also given over half and twice the window, so that what the floating nodes and the
leakage of the two final states add is seen beside it.  The time between X's edge
and Y's changed the metric by under 0.001 % from 2 to 40 ns in the same scratch
runs; GAP_NS is 5 ns.  The outputs are checked settled before Y's edge and at the
end of each window (below).

The bench: the cell on its own supply (SUPPLY; only its current is integrated);
each input rail driven by a kit inverter (KIT_DRIVER, from the kit's spice netlist
of the standard cells) of multiplicity M (``m=M`` on the instance), itself driven
by an ideal linear ramp in the inverted sense (0-100 % in the middle table slew of
spec.toml divided by 0.6); each output rail loaded by the input of a kit inverter
of multiplicity M; drivers and loads on another supply (DRIVER_SUPPLY).  M = 3 and
M = 8 (M_VALUES).  Corner typ (skald.char.corners).  The first input pair becomes
valid at T0_NS, each next one (Y last) GAP_NS later; the run lasts to twice the window
after Y's edge.  Each event starts from the DC operating point of the all-spacer
state.

Time steps: ngspice's largest step is TMAX_NS, and a grid of breakpoints every
GRID_PS for GRID_SPAN_NS after every input edge (a 0 V source with those PWL points,
connected to nothing) makes the steps fine where the charge flows.  In the scratch
runs (the views of commit f654111, 2026-12-18), a largest step of 5 ps alone moved the paper pair's metric by 0.005 to 0.01 %
against 1 ps steps, and 20 ps by 0.03 %; this grid with 50 ps agrees with the 1 ps
steps to 0.001 %.  Each member's paper pair is run again with half the grid and half
the largest step (extracted, M = 3), and the change of its metric is reported as the
numerical resolution.  ngspice keeps a measurement to 7 significant digits.

Views: extracted (DIR/cells/<cell>/<cell>_pex.spice, Magic) and schematic
(DIR/cells/<cell>/<cell>.spice, the ngspice netlist of the Hdl21 schematic);
ports connected by name.  All events of one member, view and M run in one ngspice
process (one thread), one after another: the input sources are changed with
``alter`` between transients.

Checks: every output rail is sampled (FIND) at Y's edge and a quarter gap before,
and at the end of each window and a quarter window before: it must sit within
LEVEL_TOL of a rail and have moved less than STILL_TOL (settled), at the level the
logic gives (before Y: the four-phase outputs of the partial code, spacer for a
QDI member; after: the code's output rails).  A run that fails, a value that is
missing or not a number, a rail not settled or at the wrong level is an error, not
a figure.

Target (spec.toml [balance] target_pct): |metric| at most that, for every member
and pair of events, extracted, over the window; judged per member on the largest
|metric| of its extracted rows (both M).  Reported, never gated.

The report (balance.md) opens with the run that made it (skald.runinfo).

Exit status: 0 measured, 2 bad input (no such cell, not dual-rail, fewer than two
input pairs, a netlist missing or without the cell's subckt: named), 1 a simulation
failure, a missing or unparsed figure, or wrong or unsettled outputs.
"""
from __future__ import annotations

import argparse
import json
import math
import re
import sys
import time
from dataclasses import dataclass, field, replace
from pathlib import Path

from . import runinfo
from .cells import RAILS
from .char.characterize import _deck_head
from .char.corners import CORNERS, Corner
from .char.netlist import map_ports, subckt_ports
from .char.spice import run_ngspice, run_pool
from .dual import Dual
from .spec import load_spec

CORNER = "typ"
M_VALUES = (3, 8)               # multiplicity of each driver and load (m= on the kit inverter)
KIT_DRIVER = "sg13g2_inv_1"     # the kit cell that drives each input rail and loads each output rail
KIT_DRIVER_IN, KIT_DRIVER_OUT = "A", "Y"
KIT_SPICE = ("libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
SUPPLY = "VCELL"                # the cell's own VDD source
DRIVER_SUPPLY = "VDRV"          # drivers and loads
T0_NS = 1.0                     # the first input edge
GAP_NS = 5.0                    # between the edges of successive input pairs
WINDOW_NS = 10.0                # Q: from Y's edge over this window (see the module doc)
GRID_PS = 10.0                  # breakpoints this far apart ...
GRID_SPAN_NS = 1.5              # ... for this long after every input edge
TMAX_NS = 0.05                  # ngspice's largest time step
LEVEL_TOL = load_spec()["balance"]["level_tol_pct"] / 100.0   # of VDD: a settled output rail is this close to 0 or VDD
STILL_TOL = load_spec()["balance"]["still_tol_pct"] / 100.0   # of VDD: and moved less than this over the last quarter
VIEWS = {"extracted": "{cell}_pex.spice", "schematic": "{cell}.spice"}

TARGET_PCT = float(load_spec()["balance"]["target_pct"])   # |metric| wanted, extracted


class BadInput(ValueError):
    """No such cell, not dual-rail, a netlist missing or unreadable (exit 2)."""


class BalanceError(RuntimeError):
    """A run failed, a figure is missing or unparsed, an output unsettled or wrong (exit 1)."""


# ------------------------------------------------------------------ the metric
def metric_pct(q_x0: float, q_x1: float) -> float:
    """SecLib's metric: (Q(X=0) - Q(X=1)) / mean of the two, in %, signed."""
    a, b = float(q_x0), float(q_x1)
    if not (math.isfinite(a) and math.isfinite(b)):
        raise ValueError(f"charges must be finite numbers, not {a!r} and {b!r}")
    mean = (a + b) / 2
    if mean == 0:
        raise ValueError("the mean charge is zero: no relative difference")
    return (a - b) / abs(mean) * 100.0


def meets_target(metric: float, target_pct: float = TARGET_PCT) -> bool:
    """The target: |metric| at most target_pct."""
    return abs(metric) <= target_pct


def probe_target() -> float | None:
    """The limit meets_target applies, found from its verdicts alone (skald.probe, on
    each sign); None when the two signs disagree (skald.spec compares it with spec.toml)."""
    from .probe import two_sided
    return two_sided(meets_target)


# ------------------------------------------------------------------ the events
@dataclass(frozen=True)
class Pair:
    """A pair of events: the pairs other than ``y`` valid (``x`` at 0 or 1, the rest at
    ``rest``), then ``y``: spacer -> ``b``."""
    y: str
    b: int
    x: str
    rest: tuple[tuple[str, int], ...] = ()

    @property
    def label(self) -> str:
        r = "".join(f", {p}={v}" for p, v in self.rest)
        return f"{self.x}=0/1{r}, {self.y}:s->{self.b}"

    def code(self, xv: int) -> dict:
        c = dict(self.rest)
        c[self.x] = xv
        c[self.y] = self.b
        return c


def event_pairs(dual: Dual) -> list[Pair]:
    """Every pair of events of a member (see the module doc): Y in pair order, b = 0
    then 1, X in pair order, the third pairs at 0."""
    ins = list(dual.in_pairs)
    if len(ins) < 2:
        raise BadInput(f"{dual.name}: {len(ins)} input pair(s); a pair of events needs two or more")
    out = []
    for y in ins:
        for b in (0, 1):
            for x in ins:
                if x == y:
                    continue
                rest = tuple((p, 0) for p in ins if p not in (x, y))
                out.append(Pair(y, b, x, rest))
    return out


def paper_pair(dual: Dual) -> Pair:
    """SecLib's pair (A=0 / A=1, then B: spacer -> 1): Y the last input pair, b = 1, X the
    first, any third pair at 0."""
    ins = list(dual.in_pairs)
    if len(ins) < 2:
        raise BadInput(f"{dual.name}: {len(ins)} input pair(s); a pair of events needs two or more")
    y, x = ins[-1], ins[0]
    return Pair(y, 1, x, tuple((p, 0) for p in ins if p not in (x, y)))


@dataclass(frozen=True)
class Design:
    """One netlist to measure: a member in one view, or a reference design."""
    name: str
    view: str
    dual: Dual
    netlist: Path
    subckt: str
    together: bool = False      # the input pairs leave the spacer at once (WDDL)


@dataclass(frozen=True)
class Timing:
    ramp_ns: float                       # 0-100 % of the ideal ramp at each driver's input
    t0_ns: float = T0_NS
    gap_ns: float = GAP_NS
    window_ns: float = WINDOW_NS
    grid_ps: float = GRID_PS
    grid_span_ns: float = GRID_SPAN_NS
    tmax_ns: float = TMAX_NS

    def halved(self) -> "Timing":
        """Half the breakpoint grid and half the largest step (the numerical check)."""
        return replace(self, grid_ps=self.grid_ps / 2, tmax_ns=self.tmax_ns / 2)


def default_timing(spec: dict | None = None) -> Timing:
    """The ramp from the middle table slew of spec.toml (20-80 %, so 0-100 % = / 0.6)."""
    s = (spec or load_spec())["tables"]["slews_ns"]
    return Timing(ramp_ns=s[len(s) // 2] / 0.6)


def schedule(design: Design, pair: Pair, xv: int, timing: Timing) -> tuple[list[tuple[float, str, int]], float]:
    """The arrivals of one event, [(time ns, pair, value)], and the time of Y's edge."""
    d = design.dual
    code = pair.code(xv)
    if design.together:
        return [(timing.t0_ns, p, code[p]) for p in d.in_pairs], timing.t0_ns
    first = [p for p in d.in_pairs if p != pair.y]
    arr = [(timing.t0_ns + k * timing.gap_ns, p, code[p]) for k, p in enumerate(first)]
    ty = timing.t0_ns + len(first) * timing.gap_ns
    return arr + [(ty, pair.y, code[pair.y])], ty


def edge_times(design: Design, timing: Timing) -> list[float]:
    """Every time an input edge may start (the same for every event of a design)."""
    n = len(design.dual.in_pairs)
    return [timing.t0_ns] if design.together else [timing.t0_ns + k * timing.gap_ns for k in range(n)]


# ------------------------------------------------------------------ the deck
def stop_ns(edges: list[float], windows, timing: Timing) -> float:
    """The transient's end: the latest input edge, then the longest of the windows
    (and a hundredth of a window)."""
    return max(edges) + max(WINDOW_TAGS[w] for w in windows) * timing.window_ns + timing.window_ns / 100


def _s(t_ns: float) -> str:
    return f"{t_ns * 1e-9:.9g}"


def _node(prefix: str, rail: str) -> str:
    return f"{prefix}_{rail.lower()}"


def kit_spice() -> Path:
    from .kit import kit_file
    return kit_file(*KIT_SPICE)


def _kit_instance(name: str, kit: Path, cell: str, pins: dict[str, str], m: int) -> str:
    """An instance of a kit cell, its ports connected by name (``pins`` holds every
    signal port and VDD; VSS goes to vss)."""
    try:
        ports = subckt_ports(kit, cell)
        nodes = map_ports(ports, pins, "VDD", "VSS")
    except ValueError as e:
        raise BadInput(f"kit cell {cell} in {kit}: {e}") from None
    return f"X{name} " + " ".join(nodes) + f" {cell} m={m}"


def _driver_wave(arrive: float | None, timing: Timing, vdd: float) -> str:
    """The ideal ramp at a driver's input as an alter vector: high (rail low) until
    ``arrive``, then falling (the rail rises); None: high throughout."""
    if arrive is None:
        return f"[ 0 {vdd:g} ]"
    return f"[ 0 {vdd:g} {_s(arrive)} {vdd:g} {_s(arrive + timing.ramp_ns)} 0 ]"


@dataclass
class EventPlan:
    """One event of a deck: what it applies and what its results are called."""
    key: str                     # measurement prefix in the deck
    pair: Pair
    xv: int
    sample: int | None           # the seed of its Monte Carlo sample (None: nominal)
    ty: float                    # Y's edge, ns
    checks: list[tuple[str, float, float, tuple[int, ...]]]   # (name, t_end, t_quarter_before, expected rails)
    qs: dict[str, str]           # window tag -> measurement name


WINDOW_TAGS = {"half": 0.5, "w": 1.0, "double": 2.0}


def deck(design: Design, events: list[tuple[Pair, int]], corner: Corner, m: int, timing: Timing,
         samples: list[int] | None = None, windows=("half", "w", "double"),
         mismatch: bool = False) -> tuple[str, list[EventPlan]]:
    """The deck that runs ``events`` (pair, X value) one after another on ``design`` in
    one ngspice process, and the plan of its results.  With ``samples`` (seeds), every
    sample draws the mismatch anew (``setseed``, ``mc_source``) and runs every event."""
    d = design.dual
    vdd = corner.voltage
    kit = kit_spice()
    try:
        ports = subckt_ports(design.netlist, design.subckt)
    except (OSError, ValueError) as e:
        raise BadInput(f"{design.name} ({design.view}): {e}") from None
    sig = {r: _node("in", r) for r in d.inputs}
    sig.update({o: _node("out", o) for o in d.outputs})
    power, ground = RAILS
    sig[power] = "cell_vdd"
    try:
        nodes = map_ports(ports, sig, power, ground)
    except ValueError as e:
        raise BadInput(f"{design.name} ({design.view}) in {design.netlist}: {e}") from None
    head = [l for l in _deck_head(corner, design.netlist) if not l.startswith("VVDD")]
    if mismatch:
        head = [re.sub(r"^(\.lib\s+cornerMOSlv\.lib\s+)(\S+)$", r"\1\2_mismatch", l) for l in head]
    lines = [f"* skald.balance bench: {design.name} ({design.view}), M = {m}"] + head[1:]
    lines.insert(2, f".include {kit}")
    lines += [f"{SUPPLY} cell_vdd 0 {vdd:g}", f"{DRIVER_SUPPLY} drv_vdd 0 {vdd:g}"]
    for r in d.inputs:
        lines.append(f"V{_node('dr', r)} {_node('dr', r)} 0 PWL(0 {vdd:g})")
        lines.append(_kit_instance(_node("d", r), kit, KIT_DRIVER,
                                   {KIT_DRIVER_IN: _node("dr", r), KIT_DRIVER_OUT: _node("in", r),
                                    "VDD": "drv_vdd"}, m))
    lines.append("X0 " + " ".join(nodes) + f" {design.subckt}")
    for o in d.outputs:
        lines.append(_kit_instance(_node("l", o), kit, KIT_DRIVER,
                                   {KIT_DRIVER_IN: _node("out", o), KIT_DRIVER_OUT: _node("ld", o),
                                    "VDD": "drv_vdd"}, m))
    # the breakpoint grid after every input edge
    step = timing.grid_ps / 1000.0
    ticks = sorted({round(t + k * step, 9) for t in edge_times(design, timing)
                    for k in range(int(round(timing.grid_span_ns / step)) + 1)})
    lines.append("VGRID grid 0 PWL(0 0 " + " ".join(f"{_s(t)} 0" for t in ticks if t > 0) + ")")
    t_stop = stop_ns(edge_times(design, timing), windows, timing)
    lines += [".control", "set numdgt=12"]
    plans: list[EventPlan] = []
    for seed in (samples if samples is not None else [None]):
        if seed is not None:
            lines += [f"setseed {int(seed)}", "mc_source"]
        for pair, xv in events:
            key = f"e{len(plans)}"
            arr, ty = schedule(design, pair, xv, timing)
            rise = {}
            for t, p, v in arr:
                rise[d.pairs[p][v]] = t
            for r in d.inputs:
                lines.append(f"alter @V{_node('dr', r)}[pwl] = {_driver_wave(rise.get(r), timing, vdd)}")
            lines.append(f"tran 1p {_s(t_stop)} 0 {_s(timing.tmax_ns)}")
            qs = {}
            for w in windows:
                name = f"{key}_q{w[0]}"
                qs[w] = name
                lines.append(f"meas tran {name} integ i({SUPPLY}) from={_s(ty)} to={_s(ty + WINDOW_TAGS[w] * timing.window_ns)}")
            code = pair.code(xv)
            if design.together:
                pre = tuple(0 for _ in d.outputs)
            else:
                vecs = [d.spacer()]
                cur: dict = {}
                for t, p, v in arr:
                    if t < ty:
                        cur[p] = v
                        vecs.append(d.vector(cur))
                pre = d.outputs_along(vecs)[-1]
            final = d.outputs_of(code)
            gap_q = (timing.gap_ns if not design.together else timing.t0_ns) / 4
            checks = [(f"{key}_pre", ty, ty - gap_q, pre)]
            for w in windows:
                te = ty + WINDOW_TAGS[w] * timing.window_ns
                checks.append((f"{key}_{w}", te, te - WINDOW_TAGS[w] * timing.window_ns / 4, final))
            for cname, te, tq, _ in checks:
                for o in d.outputs:
                    lines.append(f"meas tran {cname}_{o.lower()}_v find v({_node('out', o)}) at={_s(te)}")
                    lines.append(f"meas tran {cname}_{o.lower()}_u find v({_node('out', o)}) at={_s(tq)}")
            names = list(qs.values()) + [f"{c[0]}_{o.lower()}_{s}" for c in checks for o in d.outputs
                                          for s in ("v", "u")]
            for nm in names:
                lines += [f"let bal_{nm} = {nm}", f"print bal_{nm}"]
            plans.append(EventPlan(key, pair, xv, seed, ty, checks, qs))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", plans


_BAL = re.compile(r"^bal_(\S+) = (.*)$", re.M)


def parse_values(text: str) -> dict[str, float | None]:
    """The ``bal_<name> = value`` lines a run prints (``print``, 12 digits): a value that
    is not a finite number is None; a measurement that failed prints no line."""
    out: dict[str, float | None] = {}
    for m in _BAL.finditer(text):
        v = m.group(2).strip()
        try:
            x = float(v)
            out[m.group(1).lower()] = x if math.isfinite(x) else None
        except ValueError:
            out[m.group(1).lower()] = None
    return out


def judge_event(design: Design, plan: EventPlan, vals: dict, vdd: float) -> tuple[dict[str, float], list[str]]:
    """The event's charges (fC, drawn from VDD positive) per window tag, and its problems."""
    d = design.dual
    where = (f"{design.name} ({design.view}) {plan.pair.label} with {plan.pair.x}={plan.xv}"
             + (f", sample of seed {plan.sample}" if plan.sample is not None else ""))
    bad, q = [], {}
    for w, name in plan.qs.items():
        v = vals.get(name)
        if v is None:
            bad.append(f"{where}: no value of Q over the {w} window ({name})")
        else:
            q[w] = -v * 1e15          # the source's current flows into +: drawn from VDD is negative
    for cname, te, _, want in plan.checks:
        for o, wv in zip(d.outputs, want):
            v, u = vals.get(f"{cname}_{o.lower()}_v"), vals.get(f"{cname}_{o.lower()}_u")
            at = f"{where}, t = {te:g} ns"
            if v is None or u is None:
                bad.append(f"{at}: no value of {o}")
                continue
            why = settle_problem(v, u, vdd, wv)
            if why:
                bad.append(f"{at}: {o} {why}")
    return q, bad


def settle_problem(v: float, u: float, vdd: float, want: int) -> str | None:
    """Why an output rail read at v (and a quarter step earlier at u) is not settled at
    the level ``want`` (1 high, 0 low), or None: it must lie within LEVEL_TOL of VDD of
    its rail and have moved less than STILL_TOL of VDD."""
    if not all(isinstance(x, (int, float)) and math.isfinite(x) for x in (v, u, vdd)):
        return f"has no figure to judge ({u!r} then {v!r}, VDD {vdd!r})"
    level = 1 if v > vdd / 2 else 0
    if abs(v - level * vdd) > LEVEL_TOL * vdd or abs(v - u) > STILL_TOL * vdd:
        return f"has not settled ({u:.4g} V then {v:.4g} V)"
    if level != want:
        return (f"is {'high' if level else 'low'} ({v:.4g} V), the logic says "
                f"{'high' if want else 'low'}")
    return None


def simulate(design: Design, events: list[tuple[Pair, int]], corner: Corner, m: int, timing: Timing,
             run_dir: Path, samples: list[int] | None = None, windows=("half", "w", "double"),
             mismatch: bool = False) -> dict:
    """Run one deck; {'events': [(plan, q by window)], 'errors', 'seconds', 'log'}."""
    text, plans = deck(design, events, corner, m, timing, samples, windows, mismatch)
    try:
        res = run_ngspice(run_dir, text, "balance")
    except RuntimeError as e:
        return {"events": [], "errors": [f"{design.name} ({design.view}), M = {m}: {e}"],
                "seconds": 0.0, "log": str(Path(run_dir) / "balance.log")}
    vals = parse_values(Path(res["log"]).read_text())
    out, errors = [], []
    for p in plans:
        q, bad = judge_event(design, p, vals, corner.voltage)
        out.append((p, q))
        errors += bad
    if errors:
        errors = [f"{e} (log {res['log']})" for e in errors]
    return {"events": out, "errors": errors, "seconds": round(res["seconds"], 2), "log": res["log"]}


# ------------------------------------------------------------------ results
@dataclass
class Row:
    member: str
    view: str
    m: int
    pair: Pair
    paper: bool
    q0: dict[str, float]          # window tag -> Q(X=0), fC
    q1: dict[str, float]          # window tag -> Q(X=1), fC

    def metric(self, w: str = "w") -> float:
        return metric_pct(self.q0[w], self.q1[w])


def worst(rows: list[Row]) -> Row:
    """The row of largest |metric| (over the window); the first of equals."""
    if not rows:
        raise ValueError("no rows")
    best = rows[0]
    for r in rows[1:]:
        if abs(r.metric()) > abs(best.metric()):
            best = r
    return best


@dataclass
class BalanceResult:
    rows: list[Row]
    corner: str
    timing: Timing
    ms: tuple[int, ...]
    grid_check: list[tuple[Row, Row]] = field(default_factory=list)   # (main, half grid)
    seconds: float = 0.0
    runs: list[dict] = field(default_factory=list)
    head: list[str] | None = None
    target_pct: float = TARGET_PCT

    def members(self) -> list[str]:
        return list(dict.fromkeys(r.member for r in self.rows))

    def judged(self) -> list[str]:
        """The members with extracted rows (the ones the target is judged on)."""
        return list(dict.fromkeys(r.member for r in self.rows if r.view == "extracted"))

    def verdict(self, member: str) -> tuple[Row, bool]:
        """The member's largest |metric| among its extracted rows, and whether it meets
        the target."""
        rows = [r for r in self.rows if r.member == member and r.view == "extracted"]
        if not rows:
            raise ValueError(f"{member}: no extracted rows to judge")
        w = worst(rows)
        return w, meets_target(w.metric(), self.target_pct)

    def verdict_line(self, member: str) -> str:
        w, ok = self.verdict(member)
        return (f"balance verdict {member}: largest |metric| {abs(w.metric()):.3f} % "
                f"(extracted, M={w.m}, {w.pair.label}: {w.metric():+.3f} %), target at most "
                f"{self.target_pct:g} %: {'MET' if ok else 'UNMET'}")

    def row_line(self, r: Row) -> str:
        return (f"{r.member:<16} {r.view:<9} M={r.m:<2} {r.pair.label:<18} "
                f"Q(X=0) {r.q0['w']:9.4f} fC  Q(X=1) {r.q1['w']:9.4f} fC  metric {r.metric():+8.3f} %"
                f"  (over {self.timing.window_ns / 2:g} ns {r.metric('half'):+.3f} %, "
                f"{self.timing.window_ns * 2:g} ns {r.metric('double'):+.3f} %)" + ("  paper's pair" if r.paper else ""))

    def lines(self) -> list[str]:
        out = [f"SecLib metric (Q(X=0) - Q(X=1)) / mean, %, Q from Y's edge over {self.timing.window_ns:g} ns, "
               f"corner {self.corner}, kit-inverter drivers and loads of M = {', '.join(map(str, self.ms))}"]
        out += [self.row_line(r) for r in self.rows]
        for a, b in self.grid_check:
            out.append(f"numerical check {a.member} (extracted, M={a.m}, {a.pair.label}): metric "
                       f"{a.metric():+.4f} %, with half the time grid {b.metric():+.4f} % "
                       f"(change {b.metric() - a.metric():+.4f} %)")
        out += [self.verdict_line(m) for m in self.judged()]
        return out

    def markdown(self) -> str:
        c = CORNERS[self.corner]
        t = self.timing
        text = [
            "# Balance of the dual-rail cells: SecLib's metric",
            "",
            *(runinfo.head() if self.head is None else self.head),
            "The metric of \"Security Evaluation of a Balanced Quasi-Delay Insensitive Library (SecLib)\", "
            "section 3.4, Table 1: the relative difference of the charge drawn from the cell's supply "
            "between two events that differ in one input's value. Here, for each input pair Y (the last "
            "to arrive), each value b and each other pair X: event X=0 (X valid at 0, then Y: spacer -> b) "
            "and event X=1 (the same with X at 1); metric = (Q(X=0) - Q(X=1)) / mean(Q(X=0), Q(X=1)), "
            "in %, signed. A pair is written X=0/1, Y:s->b (X valid at 0 or at 1, then Y from spacer "
            "to b); the paper's pair is A=0/1, B:s->1 (marked).",
            "",
            f"Bench: the cell alone on its own {c.voltage:g} V supply, corner {self.corner} ({c.section}, "
            f"{c.temperature:g} C); each input rail driven by a kit {KIT_DRIVER} of multiplicity M (m=M, "
            f"the kit's spice netlist), itself driven by an ideal ramp in the inverted sense "
            f"({t.ramp_ns * 1000:.1f} ps 0-100 %, the middle table slew); each output rail loaded by the "
            f"input of a kit {KIT_DRIVER} of multiplicity M; drivers and loads on a supply of their own. "
            f"X valid at {t.t0_ns:g} ns, Y's edge {t.gap_ns:g} ns later; each event from the DC "
            "operating point of the all-spacer state.",
            "",
            f"Q: the integral of the current of the cell's own VDD source from the start of Y's ramp over "
            f"{t.window_ns:g} ns (also over {t.window_ns / 2:g} and {t.window_ns * 2:g} ns), in fC drawn. "
            "Why this window: the outputs and every driven node finish switching within about 1 ns, but "
            "the floating nodes of the C-elements' series stacks relax for microseconds (log-like; the "
            "module doc of skald.balance gives what was measured), so no window completes; the columns "
            "over half and twice the window show what they and the two final states' leakage add. Every "
            "output rail is checked settled and at its level before Y's edge and at the end of each "
            f"window. Time steps: at most {t.tmax_ns * 1000:g} ps, and a breakpoint every "
            f"{t.grid_ps:g} ps for {t.grid_span_ns:g} ns after every input edge; the numerical check "
            "runs the paper's pair again with both halved.",
            "",
            f"Target: |metric| at most {self.target_pct:g} % for every member and pair, extracted "
            "(spec.toml [balance] target_pct). Reported, never gated.",
            "",
            "| member | view | M | pair | Q(X=0) fC | Q(X=1) fC | metric | "
            f"over {t.window_ns / 2:g} ns | over {t.window_ns * 2:g} ns |",
            "|---|---|---:|---|---:|---:|---:|---:|---:|",
        ]
        for r in self.rows:
            lab = r.pair.label + (" (paper)" if r.paper else "")
            text.append(f"| {r.member} | {r.view} | {r.m} | {lab} | {r.q0['w']:.4f} | {r.q1['w']:.4f} | "
                        f"{r.metric():+.3f} % | {r.metric('half'):+.3f} % | {r.metric('double'):+.3f} % |")
        if self.grid_check:
            text += ["", "Numerical check (the paper's pair, extracted, half the breakpoint grid and half "
                         "the largest step):", "",
                     "| member | M | metric | half grid | change |", "|---|---:|---:|---:|---:|"]
            for a, b in self.grid_check:
                text.append(f"| {a.member} | {a.m} | {a.metric():+.4f} % | {b.metric():+.4f} % | "
                            f"{b.metric() - a.metric():+.4f} % |")
        text += ["", "Verdict per member (largest |metric| of its extracted rows, both M):", ""]
        text += [f"- {self.verdict_line(m)}" for m in self.judged()]
        text += ["", f"{len(self.runs)} ngspice runs, {self.seconds:.1f} s wall time."]
        return "\n".join(text) + "\n"

    def as_dict(self) -> dict:
        return {"corner": self.corner, "timing": self.timing.__dict__, "ms": list(self.ms),
                "target_pct": self.target_pct, "seconds": round(self.seconds, 2),
                "rows": [{"member": r.member, "view": r.view, "m": r.m, "pair": r.pair.label,
                          "paper": r.paper, "q_x0_fc": r.q0, "q_x1_fc": r.q1, "metric_pct": r.metric(),
                          "metric_half_pct": r.metric("half"), "metric_double_pct": r.metric("double")}
                         for r in self.rows],
                "grid_check": [{"member": a.member, "m": a.m, "pair": a.pair.label,
                                "metric_pct": a.metric(), "half_grid_pct": b.metric()}
                               for a, b in self.grid_check],
                "verdicts": {m: {"worst_pct": self.verdict(m)[0].metric(), "met": self.verdict(m)[1]}
                             for m in self.judged()},
                "runs": self.runs}


def _rows_of(design: Design, m: int, events: list[tuple[EventPlan, dict]], paper: Pair) -> list[Row]:
    by = {}
    for plan, q in events:
        by.setdefault(plan.pair, {})[plan.xv] = q
    rows = []
    for pair, qs in by.items():
        if set(qs) != {0, 1}:
            raise BalanceError(f"{design.name} ({design.view}) {pair.label}: an event is missing")
        rows.append(Row(design.name, design.view, m, pair, pair == paper, qs[0], qs[1]))
    return rows


def measure(designs: list[Design], out: Path, workers: int = 2, ms=M_VALUES, corner: str = CORNER,
            timing: Timing | None = None, grid_check: bool = True) -> BalanceResult:
    """Every design, every M, every pair of events (one ngspice run per design and M,
    folder out/<name>/<view>_m<M>), and the numerical check of each extracted design's
    paper pair at M = the first of ``ms``.  Raises BalanceError listing every problem."""
    timing = timing or default_timing()
    cn = CORNERS[corner]
    out = Path(out)
    jobs, keys = [], []
    for dz in designs:
        evs = [(p, xv) for p in event_pairs(dz.dual) for xv in (0, 1)]
        for m in ms:
            keys.append((dz, m, False))
            jobs.append(_job(dz, evs, cn, m, timing, out / dz.name / f"{dz.view}_m{m}"))
        if grid_check and dz.view == "extracted":
            pp = paper_pair(dz.dual)
            keys.append((dz, ms[0], True))
            jobs.append(_job(dz, [(pp, 0), (pp, 1)], cn, ms[0], timing.halved(),
                             out / dz.name / f"{dz.view}_m{ms[0]}_halfgrid"))
    for dz in designs:          # bad input before any run
        deck(dz, [(paper_pair(dz.dual), 0)], cn, ms[0], timing)
    t0 = time.monotonic()
    results = run_pool(jobs, workers)
    secs = time.monotonic() - t0
    errors = [e for r in results for e in r["errors"]]
    if errors:
        raise BalanceError(f"{len(errors)} problem(s):\n  " + "\n  ".join(errors))
    rows, checks, runs = [], [], []
    main: dict = {}
    for (dz, m, half), r in zip(keys, results):
        got = _rows_of(dz, m, r["events"], paper_pair(dz.dual))
        runs.append({"design": dz.name, "view": dz.view, "m": m, "half_grid": half,
                     "seconds": r["seconds"], "log": r["log"]})
        if half:
            checks.append((dz, m, got[0]))
        else:
            rows += got
            for g in got:
                main[(dz.name, dz.view, m, g.pair)] = g
    grid = [(main[(dz.name, dz.view, m, h.pair)], h) for dz, m, h in checks]
    return BalanceResult(rows, corner, timing, tuple(ms), grid, secs, runs)


def _job(design, events, corner, m, timing, run_dir):
    return lambda: simulate(design, events, corner, m, timing, run_dir)


# ------------------------------------------------------------------ entry point
def members_of(views: Path, cells=None, view_names=tuple(VIEWS)) -> list[Design]:
    """Every dual-rail cell of the definitions (or ``cells``) in each view under ``views``.
    BadInput names what is wrong."""
    from . import cells as D
    lib = D.library()
    by_name = {c.name: c for c in lib}
    if cells:
        unknown = [n for n in cells if n not in by_name]
        if unknown:
            raise BadInput(f"no such cell: {', '.join(unknown)}")
        single = [n for n in cells if by_name[n].dual is None]
        if single:
            raise BadInput(f"not a dual-rail cell (no [dual]): {', '.join(single)}")
        chosen = [by_name[n] for n in dict.fromkeys(cells)]
    else:
        chosen = [c for c in lib if c.dual is not None]
    if not chosen:
        raise BadInput("no dual-rail cell in the definitions")
    out, missing = [], []
    for c in chosen:
        dual = Dual.of(c)
        event_pairs(dual)                    # two input pairs or more
        for v in view_names:
            net = Path(views) / "cells" / c.name / VIEWS[v].format(cell=c.name)
            if not net.is_file():
                missing.append(str(net))
                continue
            out.append(Design(c.name, v, dual, net, c.name))
    if missing:
        raise BadInput("netlist missing: " + ", ".join(missing))
    return out


def run(views: Path, out: Path, workers: int = 2, cells=None) -> BalanceResult:
    """Measure every dual-rail cell (or ``cells``), both views, at typ; write
    out/balance.md and out/balance.json."""
    designs = members_of(Path(views), cells)
    res = measure(designs, Path(out), workers)
    res.head = runinfo.head()
    Path(out).mkdir(parents=True, exist_ok=True)
    (Path(out) / "balance.md").write_text(res.markdown())
    (Path(out) / "balance.json").write_text(json.dumps(res.as_dict(), indent=1) + "\n")
    return res


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m skald.balance", description=__doc__.splitlines()[0])
    ap.add_argument("--views", required=True, help="folder python3 -m skald.views --out built")
    ap.add_argument("--out", required=True, help="folder for the runs, balance.md and balance.json")
    ap.add_argument("--workers", type=int, default=2)
    ap.add_argument("--report", help="also write the Markdown report here")
    ap.add_argument("--cell", nargs="+", help="only these dual-rail cells")
    a = ap.parse_args(argv)
    from .cells import DefError
    from .kit import NoKit
    from .stick import StickError
    t0 = time.monotonic()
    try:
        res = run(Path(a.views), Path(a.out), a.workers, a.cell)
    except (BadInput, DefError, StickError, NoKit) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    except BalanceError as e:
        print(f"error: {e}", file=sys.stderr)
        return 1
    print("\n".join(res.lines()))
    print(f"{len(res.runs)} ngspice runs, {a.workers} workers, {time.monotonic() - t0:.1f} s")
    if a.report:
        Path(a.report).parent.mkdir(parents=True, exist_ok=True)
        Path(a.report).write_text(res.markdown())
        print(f"report: {a.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
