"""The stage bench: one stage's forward and backward delays, in isolation, driven and
loaded the way a ring drives and loads it.

The chain (skald.ring.chain) is five stages in a row, the stage under test in the middle:
two neighbours on each side (the member that resets empty), ideal sources beyond them
(the left source a four-phase producer on the first stage's input pair, the right source
the last stage's RE), RN common.  So the stage's inputs are driven by a neighbour's
output and its outputs loaded by a neighbour's inputs, as in the ring; with ``wire_caps``
(from a ring layout's extraction) every net between stages also carries the ring's wire
capacitance.

One ngspice run per (member, view, corner), one thread, the corner as the characterizer
has it.  The schedule comes from the chain's logic: one source move per window, each
window long enough for its cascade (its ticks + WINDOW_SPARE, times TICK_FO4 FO4 delays of
the kit inverter at that corner, measured in the same run), and the level of every stage
output is checked against the logic at the end of every window (a window too short for
its cascade is an error, not a figure).

Delays are pin to pin at 50 % of VDD, at the stage under test (skald.ring.chain.KINDS):
f_up (L rise -> R rise, RE already high), f_dn (L fall -> R fall, RE already low),
le_dn (R rise -> LE fall), le_up (R fall -> LE rise), re_dn (RE fall -> R fall, L already
low), re_up (RE rise -> R rise, L already high); each on both rails.  The model takes the
mean of the two rails (the tokens' values alternate); the rails' difference is reported.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

from ..char.characterize import _deck_head
from ..char.corners import Corner
from ..char.netlist import map_ports, subckt_ports
from ..char.spice import prepare_run_dir
from .chain import KINDS, Chain, ChainError, Window
from .limits import BOUNDS_PS, RAIL_DIFF_PCT
from .members import Members
from .model import StageDelays
from .netlists import View
from .sim import RingSimError, run_ngspice_keep
from .waves import WaveError, Waves

STAGES = 5              # stages in the chain ...
DUT = 2                 # ... the one under test
TICK_FO4 = 4.0          # one tick of the chain's logic (one gate) gets this many FO4 ...
WINDOW_SPARE = 3        # ... and each window this many ticks more than its cascade
RAMP_NS = 0.05          # ideal source edges (0-100 %)
T0_NS = 0.2             # the first window (RN release) starts here
MAX_STEP_PS = 5.0       # largest time step
SETTLE_FRACTION = 0.1   # a level within this fraction of VDD of its rail

# The bench's bounds, a gate of step rings (skald.ring.run): on the BOUNDS_VIEW cells at
# BOUNDS_CORNER, each kind's delay (the mean of its two rails) strictly between the two
# BOUNDS_PS, and the two rails of each kind within RAIL_DIFF_PCT of their mean (the
# rails are drawn alike).  Cases: tests/cases/gates/bench.tsv (skald.gates).
BOUNDS_VIEW = "schematic"
BOUNDS_CORNER = "typ"
# BOUNDS_PS and RAIL_DIFF_PCT are spec.toml [ring] bench_min_ps, bench_max_ps and
# bench_rail_diff_pct (skald.ring.limits).


class BenchError(RuntimeError):
    pass


@dataclass
class BenchResult:
    member: str
    view: str
    corner: str
    rails: dict = field(default_factory=dict)     # (kind, rail) -> ps
    windows: int = 0
    stop_ns: float = 0.0
    seconds: float = 0.0
    run_dir: str = ""

    def kind_ps(self, kind: str) -> float:
        return (self.rails[(kind, 0)] + self.rails[(kind, 1)]) / 2

    def rail_diff_pct(self, kind: str) -> float:
        a, b = self.rails[(kind, 0)], self.rails[(kind, 1)]
        return 100.0 * abs(a - b) / ((a + b) / 2)

    @property
    def delays(self) -> StageDelays:
        return StageDelays(**{k: self.kind_ps(k) for k in KINDS})

    def lines(self) -> list[str]:
        return [f"{self.member} {self.view} {self.corner}: " + ", ".join(
            f"{k} {self.kind_ps(k):.1f} ps (rails {self.rails[(k, 0)]:.1f}/{self.rails[(k, 1)]:.1f})"
            for k in KINDS)]


def _ps(v) -> float | None:
    """A readable delay: a finite number above zero; None otherwise."""
    if isinstance(v, bool) or not isinstance(v, (int, float)):
        return None
    v = float(v)
    return v if math.isfinite(v) and v > 0 else None


def bounds(rails: dict, where: str = f"{BOUNDS_VIEW} {BOUNDS_CORNER}", lo: float = BOUNDS_PS[0],
           hi: float = BOUNDS_PS[1], rail_pct: float = RAIL_DIFF_PCT) -> tuple[bool, list[str]]:
    """The bench's bounds on one bench's rails {(kind, rail): ps}: (ok, lines).  Every
    kind of KINDS on both rails, each a number above zero; each kind's mean strictly
    between lo and hi; each kind's rails within rail_pct of their mean.  The least and
    the greatest mean and the largest rail difference are named in the verdict line;
    a missing or unreadable figure fails."""
    bad, means, diffs = [], {}, {}
    for k in KINDS:
        a, b = _ps(rails.get((k, 0))), _ps(rails.get((k, 1)))
        if a is None or b is None:
            bad.append(f"{k}: rails ({rails.get((k, 0))!r}, {rails.get((k, 1))!r}) are not both numbers "
                       f"above zero")
            continue
        means[k] = (a + b) / 2
        diffs[k] = 100.0 * abs(a - b) / means[k]
        if not lo < means[k] < hi:
            bad.append(f"{k}: {means[k]:.2f} ps (rails {a:.2f}/{b:.2f}) is not between {lo:g} and {hi:g} ps")
        if not diffs[k] < rail_pct:
            bad.append(f"{k}: rails {a:.2f}/{b:.2f} ps differ by {diffs[k]:.2f} % of their mean, "
                       f"not less than {rail_pct:g} %")
    head = f"stage bench bounds ({where})"
    if not means:
        return False, [f"FAIL {head}: no readable delay"] + [f"FAIL {head}: {x}" for x in bad]
    kmin, kmax = min(means, key=means.get), max(means, key=means.get)
    kdiff = max(diffs, key=diffs.get)
    ok = not bad
    line = (f"{'OK  ' if ok else 'FAIL'} {head}: delays {means[kmin]:.2f} ps ({kmin}) .. {means[kmax]:.2f} ps "
            f"({kmax}), each strictly between {lo:g} and {hi:g} ps; rails differ by at most "
            f"{diffs[kdiff]:.2f} % ({kdiff}), less than {rail_pct:g} % of their mean: "
            + ("yes" if ok else f"NO, {len(bad)} problem(s)"))
    return ok, [line] + [f"FAIL {head}: {x}" for x in bad]


def probe_bounds() -> tuple[float, float, float] | None:
    """The limits bounds applies (least delay, greatest delay, rails' difference in %),
    found from its verdicts alone (skald.probe: one kind's mean moved down from, then up
    from, a bench of BENCH_PROBE_PS; then its rails moved apart), for the spec check."""
    from ..probe import boundary

    def ok(kind_rails):
        rails = {(k, r): BENCH_PROBE_PS for k in KINDS for r in (0, 1)}
        rails[(KINDS[0], 0)], rails[(KINDS[0], 1)] = kind_rails
        return bounds(rails, "probe")[0]
    if not ok((BENCH_PROBE_PS, BENCH_PROBE_PS)):
        return None
    down = boundary(lambda x: ok((BENCH_PROBE_PS - x, BENCH_PROBE_PS - x)), BENCH_PROBE_PS)
    up = boundary(lambda x: ok((BENCH_PROBE_PS + x, BENCH_PROBE_PS + x)), 1e6)
    apart = boundary(lambda d: ok((BENCH_PROBE_PS * (1 + d / 200.0), BENCH_PROBE_PS * (1 - d / 200.0))), 200.0)
    if down < 0 or up < 0 or apart < 0:
        return None
    return round(BENCH_PROBE_PS - down, 6), round(BENCH_PROBE_PS + up, 6), round(apart, 6)


BENCH_PROBE_PS = 100.0    # probe_bounds: the bench it moves one kind's delay from


def chain_nets(j: int, m: int) -> dict[str, str]:
    """Stage j's nets in a chain of m stages (role -> net)."""
    return {"L0": "src_0" if j == 0 else f"r{j - 1}_0", "L1": "src_1" if j == 0 else f"r{j - 1}_1",
            "RE": "src_re" if j == m - 1 else f"le{j + 1}", "RN": "rn",
            "R0": f"r{j}_0", "R1": f"r{j}_1", "LE": f"le{j}"}


def _timeline(wins: list[Window], tick_ns: float) -> list[float]:
    """Start time (ns) of each window, then the end of the last."""
    t = [T0_NS]
    for w in wins:
        t.append(t[-1] + (w.ticks + WINDOW_SPARE) * tick_ns)
    return t


def deck(member: str, members: Members, view: View, corner: Corner, wins: list[Window],
         starts: list[float], run_dir: Path, wire_caps: dict | None = None) -> str:
    cells = [members.empty.name] * STAGES
    cells[DUT] = member
    used = list(dict.fromkeys(cells))
    L = _deck_head(corner, view.cells[used[0]])
    L[0] = f"* skald.ring stage bench: {member} in a chain of {STAGES}, view {view.name}, corner {corner.name}"
    for c in used[1:]:
        L.append(f".include {Path(view.cells[c]).resolve()}")
    v = corner.voltage
    for j, c in enumerate(cells):
        st = (members.cell(members_reset(members, c))).stage
        nets = chain_nets(j, STAGES)
        pins = {st["left"][0]: nets["L0"], st["left"][1]: nets["L1"], st["right"][0]: nets["R0"],
                st["right"][1]: nets["R1"], st["right_enable"]: nets["RE"],
                st["left_enable"]: nets["LE"], st["reset"]: nets["RN"], "VDD": "vdd", "VSS": "vss"}
        try:
            nodes = map_ports(subckt_ports(view.cells[c], c), pins, "VDD", "VSS")
        except ValueError as e:
            raise BenchError(f"bench stage {j} ({c}): {e}") from None
        L.append(f"X{j} {' '.join(nodes)} {c}")
    if wire_caps:
        for j in range(STAGES):
            for role, net in (("R", f"r{j}_0"), ("R", f"r{j}_1"), ("LE", f"le{j}")):
                if wire_caps.get(role):
                    L.append(f"Cw_{net} {net} vss {wire_caps[role]:.6g}")
    # sources: one PWL per source, edges at window starts
    lv = {"src_0": 0, "src_1": 0, "src_re": 1, "rn": 0}
    pts = {k: [(0.0, lv[k] * v)] for k in lv}
    key = {"L0": "src_0", "L1": "src_1", "RE": "src_re"}
    for w, t in zip(wins, starts):
        net = "rn" if w.move == "release" else key[w.move[:-1]]
        new = 1 if w.move == "release" else int(w.move[-1] == "+")
        pts[net] += [(t, lv[net] * v), (t + RAMP_NS, new * v)]
        lv[net] = new
    for net, p in pts.items():
        L.append(f"V{net} {net} 0 PWL(" + " ".join(f"{a:.6g}n {b:.6g}" for a, b in p) + ")")
    stop = starts[-1]
    L.append(f".tran {MAX_STEP_PS / 10:.4g}p {stop:.6g}n 0 {MAX_STEP_PS:g}p")
    probes = [f"v({n})" for j in range(STAGES) for n in (f"r{j}_0", f"r{j}_1", f"le{j}")]
    L += [".control", "set filetype=ascii", "save " + " ".join(probes), "run",
          "write bench.raw " + " ".join(probes), "quit", ".endc", ".end"]
    return "\n".join(L) + "\n"


def members_reset(members: Members, cell: str):
    for r, c in members.by_reset.items():
        if c.name == cell:
            return r
    raise BenchError(f"{cell} is no stage member")


def run_bench(member: str, members: Members, view: View, corner: Corner, tick_ns: float,
              run_dir: Path, wire_caps: dict | None = None) -> BenchResult:
    """Bench ``member`` (a stage cell's name) at ``corner`` on ``view``'s netlists."""
    stages = [members.stage("spacer")] * STAGES
    stages[DUT] = members.stage(members_reset(members, member))
    chain = Chain(stages)
    try:
        wins = chain.schedule(DUT)
    except ChainError as e:
        raise BenchError(f"{member}: {e}") from None
    starts = _timeline(wins, tick_ns)
    run_dir = Path(run_dir)
    prepare_run_dir(run_dir)
    text = deck(member, members, view, corner, wins, starts, run_dir, wire_caps)
    where = f"stage bench {member} {view.name} {corner.name} ({run_dir})"
    try:
        res = run_ngspice_keep(run_dir, text, name="bench")
        w = Waves.read(run_dir / "bench.raw")
    except (RuntimeError, RingSimError, WaveError) as e:
        raise BenchError(f"{where}: {e}") from None
    out = BenchResult(member, view.name, corner.name, windows=len(wins), stop_ns=starts[-1],
                      seconds=res["seconds"], run_dir=str(run_dir))
    v, half = corner.voltage, corner.voltage / 2
    # every stage output at the logic's level at the end of every window
    for j, win in enumerate(wins):
        t_end = (starts[j + 1] - RAMP_NS / 2) * 1e-9
        for s in range(STAGES):
            for k, name in enumerate(("r{}_0", "r{}_1", "le{}")):
                x = w.value_at(f"v({name.format(s)})", t_end)
                want = win.after.outs[s][k]
                if abs(x - want * v) > SETTLE_FRACTION * v:
                    raise BenchError(f"{where}: window {j} ({win.move}): {name.format(s)} at {x:.3g} V at "
                                     f"{t_end * 1e9:.4g} ns, the logic says {want}: the window is too short "
                                     f"or the stage does not follow its definition")
    # the first window that measures each (kind, rail)
    pin = {"L0": f"r{DUT - 1}_0", "L1": f"r{DUT - 1}_1", "RE": f"le{DUT + 1}",
           "R0": f"r{DUT}_0", "R1": f"r{DUT}_1", "LE": f"le{DUT}"}
    for j, win in enumerate(wins):
        for kind, rail, e in chain.edges_of(win, DUT):
            if (kind, rail) in out.rails:
                continue
            a, b = starts[j] * 1e-9, starts[j + 1] * 1e-9
            if e.out == "LE":
                src, src_edge = pin[f"R{rail}"], "fall" if e.value else "rise"
            else:
                src = pin[e.cause]
                src_edge = "rise" if e.value else "fall"
            dst, dst_edge = pin[e.out], "rise" if e.value else "fall"
            ti = [t for t in w.crossings(f"v({src})", half, src_edge, a) if t < b]
            to = [t for t in w.crossings(f"v({dst})", half, dst_edge, a) if t < b]
            if len(ti) != 1 or len(to) != 1 or to[0] <= ti[0]:
                raise BenchError(f"{where}: window {j} ({win.move}), {kind} rail {rail}: {src} {src_edge} "
                                 f"x{len(ti)}, {dst} {dst_edge} x{len(to)} (want one each, in that order)")
            out.rails[(kind, rail)] = (to[0] - ti[0]) * 1e12
    missing = [(k, r) for k in KINDS for r in (0, 1) if (k, r) not in out.rails]
    if missing:
        raise BenchError(f"{where}: not measured: {missing}")
    return out
