"""Tests of the dual-rail logic derived from a definition's [dual] table (skald/dual.py).

Expectations are derived from the dual-rail AND (Z = A AND B, rails
[false, true], spacer = both low), not from skald.dual; each check also runs on
wrong derivations (a swapped rail, a swapped pair) that it must reject.
"""
from __future__ import annotations

from itertools import product
from pathlib import Path

import pytest

from skald import cells as D
from skald.char.cells import Logic
from skald.dual import Dual, timing_sense

ROOT = Path(__file__).resolve().parent.parent
PINS = {"A0": "input", "A1": "input", "B0": "input", "B1": "input", "Z0": "output", "Z1": "output"}
AND = {"pairs": {"A": ["A0", "A1"], "B": ["B0", "B1"], "Z": ["Z0", "Z1"]}, "function": {"Z": "A*B"}}

# From the AND's truth table (rails [false, true]): input rails (A0 A1 B0 B1) at which
# each output rail is set; reset only at the all-low spacer; everything else holds.
AND_SETS = {"Z0": {(1, 0, 1, 0), (1, 0, 0, 1), (0, 1, 1, 0)}, "Z1": {(0, 1, 0, 1)}}
# From the truth table and the four-phase protocol: the arcs of the AND, (input rail,
# output rail) -> the other input rails during the rising edge (other pair already valid)
AND_RISE = {("A0", "Z0"): {"A1": 0, "B0": 1, "B1": 0}, ("B0", "Z0"): {"A0": 1, "A1": 0, "B1": 0},
            ("A1", "Z0"): {"A0": 0, "B0": 1, "B1": 0}, ("B1", "Z0"): {"A0": 1, "A1": 0, "B0": 0},
            ("A1", "Z1"): {"A0": 0, "B0": 0, "B1": 1}, ("B1", "Z1"): {"A0": 0, "A1": 1, "B0": 0}}


def dual_definition(name: str = "skald_san2_1") -> Path:
    here = [p for p in (ROOT / "cells" / f"{name}.toml", ROOT / "cells" / "pending" / f"{name}.toml")
            if p.is_file()]
    assert len(here) == 1, f"{name}: expected one definition, found {here}"
    return here[0]


def and_table_mismatches(d: Dual) -> list[str]:
    """Where the derived state tables differ from AND_SETS (the AND's truth table)."""
    bad = []
    for vec in product((0, 1), repeat=4):
        for rail in ("Z0", "Z1"):
            want = "H" if vec in AND_SETS[rail] else "L" if not any(vec) else "N"
            got = d.next_rail(rail, vec)
            if got != want:
                bad.append(f"{rail} at {vec}: {got}, want {want}")
            lg = d.rail_logic(rail)
            for q in (0, 1):
                n = lg.next_q(vec, q)
                if n != (q if want == "N" else int(want == "H")):
                    bad.append(f"{rail} Logic at {vec} from {q}: {n}, want {want}")
    return bad


def swapped_a() -> Dual:
    return Dual(PINS, {**AND, "pairs": {**AND["pairs"], "A": ["A1", "A0"]}}, "swapped")


def test_definition_gives_the_and():
    d = Dual.of(D.load(dual_definition()))
    assert d.inputs == ("A0", "A1", "B0", "B1") and d.outputs == ("Z0", "Z1")
    assert d.in_pairs == ("A", "B") and d.out_pairs == ("Z",)
    assert and_table_mismatches(d) == []
    with pytest.raises(ValueError):
        Dual.of(D.load("skald_c2_1"))


def test_wrong_derivations_are_caught():
    assert and_table_mismatches(swapped_a())
    swapped_out = Dual(PINS, {**AND, "pairs": {**AND["pairs"], "Z": ["Z1", "Z0"]}})
    assert and_table_mismatches(swapped_out)
    nand = Dual(PINS, {**AND, "function": {"Z": "!(A*B)"}})
    assert and_table_mismatches(nand)
    orr = Dual(PINS, {**AND, "function": {"Z": "A+B"}})
    assert and_table_mismatches(orr)


def test_legal_vectors_and_codes():
    d = Dual(PINS, AND)
    legal = d.legal_vectors()
    assert len(legal) == 9 and len(set(legal)) == 9
    assert all(not (v[0] and v[1]) and not (v[2] and v[3]) for v in legal)
    assert d.code((1, 0, 0, 1)) == {"A": 0, "B": 1}
    assert d.code((0, 0, 0, 1)) == {"A": None, "B": 1}
    with pytest.raises(ValueError, match="both rails high"):
        d.code((1, 1, 0, 0))
    assert d.vector({"A": 1, "B": 0}) == (0, 1, 1, 0)
    assert [d.outputs_of(c) for c in d.codes()] == [(1, 0), (1, 0), (1, 0), (0, 1)]


def _rows(d: Dual):
    out = []
    for r in d.statetable():
        ins, cur, nxt = (x.split() for x in r.split(":"))
        out.append((ins, cur, nxt))
    return out


def test_statetable_is_a_disjoint_cover_that_agrees():
    for d in (Dual(PINS, AND), swapped_a()):
        rows = _rows(d)
        for vec in product((0, 1), repeat=4):
            hit = [r for r in rows if all(c == "-" or (c == "H") == bool(b) for c, b in zip(r[0], vec))]
            assert len(hit) == 1, (vec, hit)
            ins, cur, nxt = hit[0]
            assert cur == ["-", "-"]
            assert nxt == [d.next_rail(r, vec) for r in d.outputs]
    # rows of the AND, read off its truth table
    rows = {(" ".join(i), " ".join(n)) for i, _, n in _rows(Dual(PINS, AND))}
    assert ("L L L L", "L L") in rows and ("L H L H", "N H") in rows
    assert ("L H H L", "H N") in rows and ("H L L H", "H N") in rows and ("H L H L", "H N") in rows
    assert ("H L L H", "H N") not in {(" ".join(i), " ".join(n)) for i, _, n in _rows(swapped_a())}


def _settle(outs_before, vec):
    """The AND's output rails after ``vec`` by its truth table (four-phase, from
    ``outs_before``)."""
    a0, a1, b0, b1 = vec
    if not any(vec):
        return (0, 0)
    if (a0 or a1) and (b0 or b1):
        z = int(a1 and b1)
        return (1 - z, z)
    return outs_before


def test_sequences_are_four_phase_and_compute_and():
    d = Dual(PINS, AND)
    seqs = d.sequences()
    assert len(seqs) == 2 * 4 * 2
    assert len({(s.arrive, tuple(sorted(s.code.items())), s.leave) for s in seqs}) == 16
    for s in seqs:
        v = s.vectors
        assert v[0] == v[-1] == (0, 0, 0, 0) and len(v) == 5
        assert all(sum(x != y for x, y in zip(a, b)) == 1 for a, b in zip(v, v[1:]))
        assert all(d.legal(x) for x in v)
        outs, want = d.outputs_along(list(v)), (0, 0)
        for k, x in enumerate(v):
            want = _settle(want, x)
            assert outs[k] == want, (s, k)
        z = s.code["A"] & s.code["B"]
        assert outs[2] == (1 - z, z)                 # valid once both pairs arrived
        assert outs[1] == (0, 0) and outs[3] == (1 - z, z) and outs[4] == (0, 0)
        # arrivals raise a rail, returns lower it
        assert [sum(x) for x in v] == [0, 1, 2, 1, 0]


def test_three_pairs():
    pins = {"A0": "input", "A1": "input", "B0": "input", "B1": "input", "C0": "input",
            "C1": "input", "Y0": "output", "Y1": "output"}
    dual = {"pairs": {"A": ["A0", "A1"], "B": ["B0", "B1"], "C": ["C0", "C1"], "Y": ["Y0", "Y1"]},
            "function": {"Y": "A*(B+C)"}}
    d = Dual(pins, dual)
    assert len(d.legal_vectors()) == 27
    seqs = d.sequences()
    assert len(seqs) == 6 * 8 * 6
    for s in seqs[::7]:
        y = s.code["A"] & (s.code["B"] | s.code["C"])
        assert d.outputs_along(list(s.vectors))[3] == (1 - y, y)
    # A0 only ever selects Y0; A1 both; one arc per edge and code through which the
    # rail switches the output (from Y = A*(B+C)): C0 rises last on Y0 with A = 0 (any
    # B) or A = 1, B = 0
    arcs = d.arcs()
    keys = {(a.pin, a.out, a.out_dir) for a in arcs}
    assert ("A0", "Y1", "rise") not in keys and ("A1", "Y1", "rise") in keys
    rail = {("A", 0): "A0", ("A", 1): "A1", ("B", 0): "B0", ("B", 1): "B1", ("C", 0): "C0", ("C", 1): "C1"}
    per_code = [(p, f"Y{a & (b | c)}") for a, b, c in product((0, 1), repeat=3)
                for p in (rail[("A", a)], rail[("B", b)], rail[("C", c)])]
    assert len(arcs) == 2 * len(per_code) == 2 * 24
    c0 = [a for a in arcs if (a.pin, a.out, a.out_dir) == ("C0", "Y0", "rise")]
    assert [a.others for a in c0] == [{"A0": 1, "A1": 0, "B0": 1, "B1": 0, "C1": 0},
                                      {"A0": 1, "A1": 0, "B0": 0, "B1": 1, "C1": 0},
                                      {"A0": 0, "A1": 1, "B0": 1, "B1": 0, "C1": 0}]
    _check_walk(d)


def test_arcs_of_the_and():
    d = Dual(PINS, AND)
    arcs = d.arcs()
    got = {(a.pin, a.out, a.out_dir) for a in arcs}
    assert got == {(p, o, e) for (p, o) in AND_RISE for e in ("rise", "fall")}
    # one arc per edge and code: each vector of AND_SETS that has the input rail high
    assert len(arcs) == 2 * sum(v[d.inputs.index(p)] for o, vs in AND_SETS.items() for v in vs
                                for p in d.inputs) == 16
    first = {}
    for a in arcs:
        first.setdefault((a.pin, a.out, a.out_dir), a)
    assert {k[:2]: a.others for k, a in first.items() if k[2] == "rise"} == AND_RISE
    for a in arcs:
        assert a.in_dir == a.out_dir
        assert timing_sense(arcs, a.pin, a.out) == "positive_unate"
        i, j = d.inputs.index(a.pin), d.outputs.index(a.out)
        start = a.setup[-1]
        assert a.setup[0] == (0, 0, 0, 0)
        # each setup step is a four-phase step, the measured edge too
        path = list(a.setup)
        final = list(start)
        final[i] ^= 1
        path.append(tuple(final))
        outs = d.outputs_along(path)
        for k in range(1, len(path)):
            assert [x for x in range(4) if path[k][x] != path[k - 1][x]][0] in \
                d.protocol_steps(path[k - 1], outs[k - 1])
        before, after = outs[-2], outs[-1]
        if a.out_dir == "rise":
            assert start[i] == 0 and before == (0, 0) and after[j] == 1
            assert path[-1] in AND_SETS[a.out]
            assert a.others == {r: v for r, v in zip(d.inputs, path[-1]) if r != a.pin}
            # the other pair is valid, this pair still spacer: this rail rises last
            other = [p for p in d.in_pairs if p != d.pair_of[a.pin]][0]
            assert d.code(start)[other] is not None and d.code(start)[d.pair_of[a.pin]] is None
        else:
            assert start[i] == 1 and before[j] == 1 and after == (0, 0)
            assert sum(start) == 1               # the others are back at spacer
            assert a.others == {r: 0 for r in d.inputs if r != a.pin}
        # nothing else switches on the measured edge
        assert [x for x in range(2) if before[x] != after[x]] == [j]


def test_swapped_rail_changes_the_arcs():
    want = {(p, o) for (p, o) in AND_RISE}
    got = {(a.pin, a.out) for a in swapped_a().arcs()}
    assert got != want and ("A0", "Z1") in got


def _check_walk(d: Dual):
    walk = d.walk()
    assert walk[0] == walk[-1] == d.spacer()
    outs = d.outputs_along(walk)
    taken = set()
    for k in range(1, len(walk)):
        diff = [x for x in range(len(d.inputs)) if walk[k][x] != walk[k - 1][x]]
        assert len(diff) == 1 and diff[0] in d.protocol_steps(walk[k - 1], outs[k - 1])
        taken.add((walk[k - 1], outs[k - 1], diff[0]))
    every = set()
    for s in d.sequences():
        o = d.outputs_along(list(s.vectors))
        for k in range(1, len(s.vectors)):
            i = [x for x in range(len(d.inputs)) if s.vectors[k][x] != s.vectors[k - 1][x]][0]
            every.add((s.vectors[k - 1], o[k - 1], i))
    assert taken == every
    return walk


def test_walk_takes_every_four_phase_step():
    walk = _check_walk(Dual(PINS, AND))
    assert len(walk) < 40


def test_walk_check_fails_on_a_short_walk(monkeypatch):
    d = Dual(PINS, AND)
    full = d.walk()
    monkeypatch.setattr(d, "walk", lambda: full[:-4] + [(0, 0, 0, 0)])
    with pytest.raises(AssertionError):
        _check_walk(d)


def test_rail_logic_is_a_logic():
    d = Dual(PINS, AND)
    lg = d.rail_logic("Z1")
    assert isinstance(lg, Logic) and lg.inputs == d.inputs and lg.output == "Z1" and lg.state == "IZ1"
    assert lg.sequential and lg.determined((0, 0, 0, 0)) and not lg.determined((0, 1, 0, 0))


# ------------------------------------------------- post-layout stimulus, damage
def test_postlayout_stimulus_takes_every_four_phase_step(tmp_path):
    from skald.char.stimulus import read_stimulus
    from skald.postlayout import missing_transitions, resim_arc, write_stimulus
    d = Dual(PINS, AND)
    pins, steps = read_stimulus(write_stimulus(d, tmp_path / "stim.txt"))
    vecs = [v for _, v in steps]
    assert pins == ["A0", "A1", "B0", "B1"] and missing_transitions(d, vecs) == []
    # just past: one four-phase step missing, a step that is none, both rails high
    short = vecs[:-2]
    gaps = missing_transitions(d, short)
    assert gaps and all("never" in g for g in gaps), gaps
    early = vecs + [(1, 0, 0, 0), (0, 0, 0, 0)]          # A returns before B arrived
    assert any("no four-phase step" in g for g in missing_transitions(d, early))
    both = vecs + [(1, 0, 0, 0), (1, 1, 0, 0)]
    assert any("both rails high" in g for g in missing_transitions(d, both))
    assert missing_transitions(d, [(1, 0, 0, 0)] + vecs) == ["the first vector is not the all-spacer state"]
    assert resim_arc(d) == ("A0", "cell_rise")


def test_swap_changes_dual_logic():
    from skald.damage import swap_changes_logic
    assert swap_changes_logic(Dual(PINS, AND), "A0", "A1")
    ignores_a = Dual(PINS, {**AND, "function": {"Z": "B"}})
    assert swap_changes_logic(ignores_a, "A0", "A1") is False
    assert swap_changes_logic(ignores_a, "B0", "B1")


def test_block_plan_with_a_dual_cell():
    """The routed block's netlist takes a dual-rail cell like any logic cell, and no tie
    drives one of its rails."""
    from skald import block
    lib = D.library()
    defs = [c for c in lib if c.name == "skald_san2_1"] or [D.load(dual_definition())]
    defs += [c for c in lib if c.dual is None]
    insts, ins, outs = block.plan(defs)
    san2 = [conn for cell, _, conn in insts if cell == "skald_san2_1"]
    assert len(san2) == block.COPIES
    cls = {c.name: c.cls for c in defs}
    ties = {f"n_{n}" for cell, n, _ in insts if cls[cell] == "tie"}
    for conn in san2:
        assert set(conn) == {"A0", "A1", "B0", "B1", "Z0", "Z1"}
        assert not {conn[p] for p in ("A0", "A1", "B0", "B1")} & ties
    # the ties drive the same pins as in the library without it
    def sinks(plan_insts):
        tied = {f"n_{n}" for cell, n, _ in plan_insts if cls[cell] == "tie"}
        return {(cell, p) for cell, _, conn in plan_insts for p, net in conn.items() if net in tied}
    assert sinks(insts) == sinks(block.plan([c for c in lib if c.dual is None])[0]) and sinks(insts)


RAW = """Title: t
Date: today
Plotname: Transient Analysis
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(xw0.a_1_2#)\tvoltage
\t2\ti(vvdd)\tcurrent
Values:
 0\t0.000000000000000e+00
\t1.200000000000000e+00
\t-1.0e-09

 1\t2.000000000000000e-09
\t5.000000000000000e-01
\t-2.0e-09

"""


def test_read_raw_ascii(tmp_path):
    from skald.char.spice import read_raw_ascii
    p = tmp_path / "a.raw"
    p.write_text(RAW)
    r = read_raw_ascii(p)
    assert r["names"] == ["time", "v(xw0.a_1_2#)", "i(vvdd)"]
    assert r["points"] == [[0.0, 1.2, -1e-9], [2e-9, 0.5, -2e-9]]
    p.write_text(RAW.replace("No. Points: 2", "No. Points: 3"))
    with pytest.raises(ValueError, match="numbers for 3 points"):
        read_raw_ascii(p)
    p.write_text(RAW.replace("Flags: real", "Flags: complex"))
    with pytest.raises(ValueError, match="not a real ASCII raw"):
        read_raw_ascii(p)
    p.write_text(RAW.split("Values:")[0])
    with pytest.raises(ValueError, match="no Values"):
        read_raw_ascii(p)


def test_walk_visits_every_stored_code():
    """Every (input rails, output rails, stored code) state of the four-phase sequences
    is visited by the walk (the leakage of a state is the mean over its codes)."""
    d = Dual(PINS, AND)
    w = d.walk()
    got = set(zip(w, d.outputs_along(w), d.codes_along(w)))
    want = set()
    for s in d.sequences():
        v = list(s.vectors)
        want |= set(zip(v, d.outputs_along(v), d.codes_along(v)))
        assert d.codes_along(v)[2:4] == [(s.code["A"], s.code["B"])] * 2
        assert d.codes_along(v)[:2] == [None, None] and d.codes_along(v)[4] is None
    assert got == want
    # B0 alone with Z0 high: held after code (A=0, B=0) or (A=1, B=0)
    assert {c for v, o, c in want if v == (0, 0, 1, 0) and o == (1, 0)} == {(0, 0), (1, 0)}
