"""The spread of a dual-rail cell's evaluation delay over its input codes.

Where more than one complete input code lets an input rail switch an output rail
(skald.dual: the rail rising last, the other pairs valid with the code's values),
the characterizer measures the rise once per code (the JSON arc's ``codes``).  The
spread of such an arc at one table point is (largest - smallest) / smallest of
the codes' cell_rise values there; the arc's spread is the largest over its table
points (every point of the table, not the middle one alone), and a member's spread
is the largest over its arcs.  A cell without such an arc has no spread (no line).

The target is spec.toml ``[dual_timing] code_spread_target_pct`` (loaded through
skald.spec); the figure is reported, never gated: a member over it is NOT MET
(UNMET.md holds the row).

    python3 -m skald.spread build/char/<cell>/typ.json ...   # one line per JSON
"""
from __future__ import annotations

import argparse
import json
import sys
from dataclasses import dataclass
from pathlib import Path

from .spec import load_spec

TARGET_PCT = float(load_spec()["dual_timing"]["code_spread_target_pct"])


@dataclass(frozen=True)
class Spread:
    pct: float                  # (max - min) / min, percent
    arc: str                    # "B0->Z0 rise"
    point: tuple[int, int]      # (index_1, index_2) position of the largest spread
    slow: str                   # the slowest code there (skald.dual.Dual.code_name)
    fast: str                   # the fastest code there
    pairs: str                  # the input pairs the code digits stand for, in order


def _table(rec: dict, table: str, where: str) -> list[list[float]]:
    t = rec.get(table)
    if not isinstance(t, list) or not t or not all(isinstance(r, list) and r for r in t):
        raise ValueError(f"{where}: no {table} table")
    for r in t:
        for x in r:
            if not isinstance(x, (int, float)) or isinstance(x, bool) or not x > 0:
                raise ValueError(f"{where}: {table} value {x!r} is not a positive number")
    return t


def arc_spread(arc: dict, table: str = "cell_rise") -> Spread:
    """The spread over the codes of one JSON arc with ``codes`` (two or more): at
    each table point (max - min) / min, the largest of them.  ValueError on fewer
    than two codes, a missing or non-positive table, or tables of different shapes."""
    codes = arc.get("codes")
    name = f"{arc.get('related_pin')}->{arc.get('pin')} {table.split('_')[1]}"
    if not isinstance(codes, list) or len(codes) < 2:
        raise ValueError(f"{name}: fewer than two codes")
    tabs, names = [], []
    for rec in codes:
        code = rec.get("code")
        if not isinstance(code, dict) or not code or any(v not in (0, 1) for v in code.values()):
            raise ValueError(f"{name}: code {code!r} is not a complete code (pair -> 0/1)")
        names.append("".join(str(v) for v in code.values()))
        tabs.append(_table(rec, table, f"{name} code {names[-1]}"))
    if len(set(names)) != len(names):
        raise ValueError(f"{name}: a code twice ({names})")
    pairs = list(codes[0]["code"])
    if any(list(rec["code"]) != pairs for rec in codes):
        raise ValueError(f"{name}: codes over different pairs")
    shape = [len(r) for r in tabs[0]]
    if any([len(r) for r in t] != shape for t in tabs):
        raise ValueError(f"{name}: the codes' tables differ in shape")
    best = None
    for i, n in enumerate(shape):
        for j in range(n):
            vals = [t[i][j] for t in tabs]
            hi, lo = max(vals), min(vals)
            pct = (hi - lo) / lo * 100.0
            if best is None or pct > best.pct:
                best = Spread(pct, name, (i, j), names[vals.index(hi)], names[vals.index(lo)],
                              "".join(pairs))
    return best


def member_spread(char: dict) -> Spread | None:
    """The largest spread over the arcs of one characterization JSON that carry two
    or more codes; None when none does (a single-rail cell, or an arc per code)."""
    arcs = char.get("arcs")
    if not isinstance(arcs, list):
        raise ValueError(f"{char.get('cell')}: no arcs")
    best = None
    for a in arcs:
        if "codes" not in a:
            continue
        s = arc_spread(a)
        if best is None or s.pct > best.pct:
            best = s
    return best


def met(pct: float, target: float = TARGET_PCT) -> bool:
    """The verdict: a spread of at most the target is met."""
    return pct <= target


def probe_target() -> float | None:
    """The target ``met`` applies, found from its verdicts alone (skald.probe), for the
    spec check; None when it is not a single boundary."""
    from .probe import one_sided
    return one_sided(met, 1000.0)


def line(cell: str, corner: str, s: Spread, index_1=None, index_2=None) -> str:
    """The verdict line of one member at one corner."""
    at = f"point ({s.point[0]},{s.point[1]})"
    if index_1 is not None and index_2 is not None:
        at = f"{index_1[s.point[0]]:g} ns, {index_2[s.point[1]]:g} pF"
    return (f"spread {cell} {corner}: {s.pct:.1f} % over codes ({s.arc}: code {s.pairs}={s.slow} "
            f"slower than {s.pairs}={s.fast} at {at}) target {TARGET_PCT:g} %: "
            f"{'MET' if met(s.pct) else 'NOT MET'}")


def json_line(path: Path) -> str | None:
    d = json.loads(Path(path).read_text())
    s = member_spread(d)
    if s is None:
        return None
    return line(d["cell"], d["corner"]["name"], s, d.get("index_1"), d.get("index_2"))


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m skald.spread", description=__doc__.splitlines()[0])
    ap.add_argument("json", nargs="+", help="characterization JSON (skald.char)")
    a = ap.parse_args(argv)
    for p in a.json:
        ln = json_line(Path(p))
        print(ln if ln is not None else f"{p}: no arc with two or more codes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
