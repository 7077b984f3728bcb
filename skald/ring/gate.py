"""The ring gate: the model's cycle time against the ring simulation's, every K, corner
and view, within spec.toml [ring] max_model_error_pct of the simulation.

    |predicted - simulated| / simulated * 100 <= max_model_error_pct

A ring the model finds deadlocked must deadlock in simulation, and a live one must not.
The rows of one run must hold, for every (view, corner), exactly the K from 1 to Kmax and
Kmax + 1 (the model live for the first, deadlocked for the last).  Anything the gate
cannot read (a missing figure, a word, NaN, a figure not above zero) fails it.

``run_cases`` applies the committed cases (tests/cases/ring/cases.toml) through the same
function: just past the limit on each side (prediction high, prediction low) must fail,
just inside on each side must pass, one K of several past the limit must fail while the
others pass, a ring deadlocked where the model predicts a cycle (or cycling where it
predicts deadlock) must fail, and garbled or missing figures must fail.  A case file that lacks one of
these kinds, or whose "just" cases sit farther than JUST_PP percentage points from the
spec's limit, fails the run too.
"""
from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .limits import MAX_MODEL_ERROR_PCT

ROOT = Path(__file__).resolve().parent.parent.parent
CASES = ROOT / "tests" / "cases" / "ring" / "cases.toml"
DEADLOCK = "deadlock"
JUST_PP = 0.05      # a "just past" / "just inside" case lies this close to the limit (percentage points)
CASE_KINDS = ("past-high", "past-low", "inside-high", "inside-low", "one-k-of-several", "deadlock", "garbled")


class CaseError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    view: str
    corner: str
    k: int
    predicted: object       # ps (number) or "deadlock"
    simulated: object       # ps (number) or "deadlock"


def _figure(v) -> float | str | None:
    """A readable figure: a finite number above zero, or "deadlock"; None otherwise."""
    if v == DEADLOCK:
        return DEADLOCK
    if isinstance(v, bool) or not isinstance(v, (int, float)):
        return None
    v = float(v)
    return v if math.isfinite(v) and v > 0 else None


def error_pct(predicted: float, simulated: float) -> float:
    return abs(predicted - simulated) / simulated * 100.0


def judge_row(r: Row, limit: float = MAX_MODEL_ERROR_PCT) -> tuple[bool, str]:
    p, s = _figure(r.predicted), _figure(r.simulated)
    head = f"{r.view} {r.corner} K={r.k}"
    if p is None or s is None:
        return False, f"{head}: unreadable figure (model {r.predicted!r}, simulation {r.simulated!r})"
    if p == DEADLOCK and s == DEADLOCK:
        return True, f"{head}: deadlock, as the model predicts"
    if p == DEADLOCK:
        return False, f"{head}: the model predicts deadlock, the simulation cycles at {s:.1f} ps"
    if s == DEADLOCK:
        return False, f"{head}: the model predicts {p:.1f} ps, the simulation deadlocks"
    e = error_pct(p, s)
    ok = e <= limit
    return ok, (f"{head}: model {p:.1f} ps, simulation {s:.1f} ps, {e:.2f} % "
                f"{'within' if ok else 'PAST'} {limit:g} %")


def judge(rows: list[Row], kmax: int, limit: float = MAX_MODEL_ERROR_PCT,
          partial: set | frozenset = frozenset()) -> tuple[bool, list[str]]:
    """(ok, one line per row and per structural problem).  A view in ``partial`` (a ring
    layout, which holds the rings it holds) needs at least one K, each from 1 to Kmax + 1,
    none twice; every other view each K from 1 to Kmax + 1 once."""
    lines, ok = [], True
    if not rows:
        return False, ["no rows: nothing was judged"]
    groups: dict[tuple[str, str], list[Row]] = {}
    for r in rows:
        groups.setdefault((r.view, r.corner), []).append(r)
    for (view, corner), rs in groups.items():
        ks = sorted(r.k for r in rs if isinstance(r.k, int) and not isinstance(r.k, bool))
        want = list(range(1, kmax + 2))
        if view in partial:
            bad = not ks or len(ks) != len(rs) or len(set(ks)) != len(ks) or not set(ks) <= set(want)
        else:
            bad = ks != want or len(rs) != len(want)
        if bad:
            ok = False
            lines.append(f"{view} {corner}: rows for K = {[r.k for r in rs]}, want each of {want} once")
        for r in rs:
            if r.k == kmax + 1 and r.predicted != DEADLOCK:
                ok = False
                lines.append(f"{view} {corner} K={r.k}: one past Kmax = {kmax}, the model must predict deadlock")
            elif isinstance(r.k, int) and 1 <= r.k <= kmax and r.predicted == DEADLOCK:
                ok = False
                lines.append(f"{view} {corner} K={r.k}: within Kmax = {kmax}, the model must predict a cycle")
    for r in rows:
        good, line = judge_row(r, limit)
        ok = ok and good
        lines.append(("ok   " if good else "FAIL ") + line)
    return ok, lines


def probe_limit() -> float | None:
    """The limit judge_row applies, found from its verdicts alone (skald.probe, on the
    error, prediction high and prediction low): the boundary when both sides agree to
    1e-9 of a percentage point, else None."""
    from ..probe import two_sided
    return two_sided(lambda e: judge_row(Row("probe", "probe", 1, 1000.0 * (1 + e / 100.0), 1000.0))[0])


def worst(rows: list[Row]) -> tuple[float, Row] | None:
    """The largest error among rows with two numbers (None when there are none)."""
    best = None
    for r in rows:
        p, s = _figure(r.predicted), _figure(r.simulated)
        if isinstance(p, float) and isinstance(s, float):
            e = error_pct(p, s)
            if best is None or e > best[0]:
                best = (e, r)
    return best


# ------------------------------------------------------------------ committed cases
def load_cases(path: Path = CASES) -> list[dict]:
    try:
        d = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise CaseError(f"{path}: {e}") from None
    cases = d.get("case")
    if not isinstance(cases, list) or not cases:
        raise CaseError(f"{path}: no [[case]]")
    for i, c in enumerate(cases):
        need = {"name", "kind", "expect", "kmax", "rows"}
        if not isinstance(c, dict) or set(c) != need:
            raise CaseError(f"{path}: case {i + 1} needs exactly {sorted(need)}, has "
                            f"{sorted(c) if isinstance(c, dict) else c!r}")
        if c["kind"] not in CASE_KINDS or c["expect"] not in ("pass", "fail"):
            raise CaseError(f"{path}: case {c['name']!r}: kind must be one of {CASE_KINDS}, "
                            f"expect pass or fail")
    return cases


def _rows(c: dict) -> list[Row]:
    out = []
    for r in c["rows"]:
        out.append(Row(str(r.get("view", "")), str(r.get("corner", "")), r.get("k"),
                       r.get("predicted_ps"), r.get("simulated_ps")))
    return out


@dataclass
class CaseResult:
    name: str
    kind: str
    expect: str
    passed: bool          # what the gate said
    right: bool           # the expected verdict, and "just" where the kind says so
    detail: str


def case_results(path: Path = CASES, limit: float = MAX_MODEL_ERROR_PCT) -> list[CaseResult]:
    """Every committed case through ``judge`` (CaseError when the file cannot be read)."""
    out = []
    for c in load_cases(path):
        got, detail = judge(_rows(c), c["kmax"], limit)
        right = got == (c["expect"] == "pass")
        note = ""
        if c["kind"] in ("past-high", "past-low", "inside-high", "inside-low"):
            w = worst(_rows(c))
            side = "high" if c["kind"].endswith("high") else "low"
            if w is None:
                right, note = False, " (no figure to be just past or inside)"
            else:
                e, r = w
                past = c["kind"].startswith("past")
                pside = "high" if float(r.predicted) > float(r.simulated) else "low"
                near = (limit < e <= limit + JUST_PP) if past else (limit - JUST_PP <= e <= limit)
                if not near or pside != side:
                    right = False
                    note = (f" (its worst error {e:.3f} % with the prediction {pside} is not just "
                            f"{'past' if past else 'inside'} {limit:g} % on the {side} side)")
        first = next((d for d in detail if not d.startswith("ok")), None)
        if first is None:
            w = worst(_rows(c))
            first = judge_row(w[1], limit)[1] if w else detail[0]
        out.append(CaseResult(c["name"], c["kind"], c["expect"], got, right, first + note))
    return out


def run_cases(path: Path = CASES, limit: float = MAX_MODEL_ERROR_PCT) -> tuple[bool, list[str]]:
    """Every committed case through ``judge``; (ok, lines).  ok when every case gets its
    expected verdict, every kind is there, and the just-past / just-inside cases sit
    within JUST_PP of the limit on the side they claim."""
    try:
        res = case_results(path, limit)
    except CaseError as e:
        return False, [f"ring gate cases: {e}"]
    lines = [f"{'ok ' if r.right else 'BAD'} ring gate case {r.name!r} ({r.kind}): expect {r.expect}, "
             f"gate says {'pass' if r.passed else 'fail'}: {r.detail}" for r in res]
    ok = all(r.right for r in res)
    missing = [k for k in CASE_KINDS if k not in {r.kind for r in res}]
    if missing:
        ok = False
        lines.append(f"BAD ring gate cases lack the kinds {missing}")
    return ok, lines
