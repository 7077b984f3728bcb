"""The table points the independent Liberty check simulates and judges (spec.toml
[libcheck] table_points), read once: every cell at each corner gets one bench per
point (its whole walk, both edges of every arc, at that point's input slew and
load), and the Liberty and each damaged copy are judged at those points only.

A point is named by position, not by index, so that the set holds for tables of any
size: [index_1 position, index_2 position], each position "first" (index 0),
"last" (index n - 1) or "centre" (index n // 2: the middle one, of an even n the
upper of the two middle ones, the point where the characterizer measures pin
capacitance).  skald.spec compares the indices bench_points
gives with the spec's own reading of the names (skald.spec.table_index)."""
from __future__ import annotations

from skald.spec import load_spec

TABLE_POINTS: tuple[tuple[str, str], ...] = tuple(tuple(p) for p in load_spec()["libcheck"]["table_points"])


def index_of(position: str, n: int) -> int:
    """The index ``position`` names in a table index of ``n`` values."""
    if n < 1:
        raise ValueError(f"a table index of {n} values has no {position!r} point")
    at = {"first": 0, "centre": n // 2, "last": n - 1}
    if position not in at:
        raise ValueError(f"unknown table position {position!r} (known: first, centre, last)")
    return at[position]


def bench_points(n1: int, n2: int, points=TABLE_POINTS) -> list[tuple[int, int]]:
    """(index_1, index_2) of every named point in a table of n1 x n2 values, ascending,
    each once (in a table of one or two values a corner and the centre coincide)."""
    return sorted({(index_of(a, n1), index_of(b, n2)) for a, b in points})


def names_of(i: int, j: int, n1: int, n2: int, points=TABLE_POINTS) -> list[str]:
    """The names of the set's points at indices (i, j) of an n1 x n2 table ('first/last', ...)."""
    return [f"{a}/{b}" for a, b in points if (index_of(a, n1), index_of(b, n2)) == (i, j)]
