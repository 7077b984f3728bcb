"""The limit a verdict function applies, found from its verdicts alone (bisection): how
the spec check (skald.spec) reads a consumer's limit to compare it with spec.toml.
Imports nothing of the project."""
from __future__ import annotations

from typing import Callable


def boundary(ok: Callable[[float], bool], hi: float, tol: float = 1e-13) -> float:
    """The largest x in [0, hi] at which ``ok`` still holds, to ``tol`` (bisection between
    0, where it must hold, and hi); -1.0 when it does not hold at 0."""
    if not ok(0.0):
        return -1.0
    lo = 0.0
    for _ in range(200):
        mid = (lo + hi) / 2
        if ok(mid):
            lo = mid
        else:
            hi = mid
        if hi - lo < tol:
            break
    return lo


def two_sided(ok: Callable[[float], bool], hi: float = 100.0) -> float | None:
    """The limit of a verdict on a signed figure that holds within +-limit: the boundary
    on each sign, when both agree to 1e-9 (rounded to 1e-9), else None."""
    a, b = boundary(lambda x: ok(x), hi), boundary(lambda x: ok(-x), hi)
    return round(a, 9) if a >= 0 and abs(a - b) < 1e-9 else None


def one_sided(ok: Callable[[float], bool], hi: float) -> float | None:
    """The limit of a verdict on a figure that holds from 0 up to the limit and fails at
    hi (rounded to 1e-9), else None."""
    if ok(hi):
        return None
    b = boundary(ok, hi, 1e-12)
    return None if b < 0 else round(b, 9)
