"""Tolerances of the independent Liberty check, one place, per kind of figure.

``within(kind, sim, lib)`` is the only gate: the ratio sim / lib must lie in
``LIMITS[kind]``, both ends inclusive.  ``lib`` is the Liberty figure as the
check reads it: for delay and transition the OpenSTA figure from the tables,
for capacitance and leakage the attribute value.

How the limits were chosen (skald_c2_1, typ and slow, 9 benches each, measured
December 2026 with the tables made from linear ramps; sim / Liberty):

* delay: 0.973-1.115 against the right tables; with cell_rise and cell_fall
  swapped in every arc 0.737-0.912 (samples below 1) and 1.137-1.386 (above 1).
  Limits 0.94-1.15: margin 0.033 below and 0.035 above the right tables;
  every swapped sample below 1 is at least 0.028 under the low limit, the
  farthest swapped sample 0.24 above the high one.  The bias above 1 is the
  real driver's waveform (its tail past 80 %) against the linear ramps the
  tables were made with; the largest figures are at the middle and largest
  input slew with no load.
* transition: 0.969-1.161 right; rise/fall_transition swapped 0.848-0.997 /
  1.007-1.201.  Limits 0.94-1.20: margin 0.029 below, 0.039 above; a swap is
  caught on the low side (0.848 and 0.864 at typ / slow).
* capacitance (charge / VDD, all benches pooled): 0.988-1.008 right; a
  rise_capacitance_range of pin A with min and max swapped gives 0.925 and
  1.077 (pin B: 0.67 and 1.48).  Limits 0.97-1.03: margin 0.018 / 0.022
  inside, 0.045 / 0.047 to the swapped range of pin A.  A swapped range is
  also caught by min <= value <= max.
* leakage (DC operating point, VDD rail): 1.0000 right (same netlist, same
  models); the Liberty of the old convention (input sources counted) gives
  0.55 (state A&B&Q typ: 61.9 / 112.1 pW) and 0.80-0.85 in the states with
  an input high.  Limits 0.99-1.01.

Right-table ranges by corner: typ delay 0.982-1.115, transition 0.977-1.123;
slow delay 0.973-1.097, transition 0.969-1.161.  With cell_rise and cell_fall
swapped in one arc, 18 of its 18 delay samples (arc A) and 26-27 of 27 (arc B)
fall outside the delay limits.
"""
from __future__ import annotations

from skald.spec import load_spec

# kind -> (lowest, highest) allowed ratio sim / Liberty
LIMITS: dict[str, tuple[float, float]] = {
    "delay": (0.94, 1.15),
    "transition": (0.94, 1.20),
    "capacitance": (0.97, 1.03),
    "leakage": (0.99, 1.01),
}


def within(kind: str, sim: float, lib: float) -> bool:
    """True when sim / lib lies inside LIMITS[kind] (ends included).  A Liberty
    figure that is not positive, or a NaN, never passes; an unknown kind raises
    KeyError."""
    if kind not in LIMITS:
        raise KeyError(f"no tolerance for {kind!r}; kinds: {sorted(LIMITS)}")
    if sim != sim or lib != lib or not lib > 0:
        return False
    lo, hi = LIMITS[kind]
    return lo <= sim / lib <= hi


# The order of the two edges of an arc: where the simulated rising-output and
# falling-output delays of one input at one table point differ by at least
# ORDER_MIN of their mean, OpenSTA's must differ the same way.  This catches
# cell_rise and cell_fall swapped in a cell whose two edges are close (a buffer
# at slow: 8 %), which the ratio limits above cannot.  Below ORDER_MIN the order
# is not asked: the simulated and table figures agree to about 3 %.  ORDER_MIN is
# spec.toml [libcheck] order_min_pct.
ORDER_MIN = load_spec()["libcheck"]["order_min_pct"] / 100.0


def order_agrees(sim_rise: float, sim_fall: float, sta_rise: float, sta_fall: float) -> bool:
    """False when the simulation says one output edge is slower than the other by
    ORDER_MIN of their mean or more and OpenSTA says the opposite (or equal)."""
    mean = (sim_rise + sim_fall) / 2
    if not mean > 0:
        return False
    asym = (sim_rise - sim_fall) / mean
    if abs(asym) < ORDER_MIN:
        return True
    return (sta_rise - sta_fall) * asym > 0


def probe_order_min() -> float | None:
    """The least difference order_agrees asks the order at, in % of the mean, found from
    its verdicts alone (skald.probe: the simulated rise slower by x % of the mean,
    OpenSTA's the other way), for the spec check."""
    from skald.probe import one_sided
    f = one_sided(lambda a: order_agrees(1.0 + a / 2, 1.0 - a / 2, 0.9, 1.0), 1.0)
    return None if f is None else round(f * 100.0, 9)
