"""Logic descriptions of the cells the characterizer knows.

A cell's logic is a Liberty-style state table with one state variable (the
output follows the state).  Combinational cells are the special case where
every row gives a definite next state.  From this description the
characterizer derives, without cell-specific code:

* the timing arcs and how to sensitise them (which other inputs and which
  starting output value make a single input edge switch the output),
* a walk through the input space that toggles every input from every
  reachable (inputs, state) pair, used for pin capacitance and leakage.
"""
from __future__ import annotations

from collections import deque
from dataclasses import dataclass, field
from itertools import product


@dataclass(frozen=True)
class Logic:
    inputs: tuple[str, ...]
    output: str
    state: str  # internal node name used in the Liberty statetable
    # rows: (input values 'L'/'H'/'-' per input, current state 'L'/'H'/'-', next 'L'/'H'/'N')
    rows: tuple[tuple[tuple[str, ...], str, str], ...]
    sequential: bool = True
    function: str | None = None  # Liberty function for purely combinational cells

    def next_q(self, ins: tuple[int, ...], q: int | None) -> int | None:
        """Next output for input vector ``ins`` and current output ``q``.

        ``q`` may be None (unknown); returns None when the result depends on it.
        """
        for vals, cur, nxt in self.rows:
            if all(v == '-' or (v == 'H') == bool(b) for v, b in zip(vals, ins)):
                if cur != '-':
                    if q is None:
                        continue
                    if (cur == 'H') != bool(q):
                        continue
                if nxt == 'N':
                    return q
                return 1 if nxt == 'H' else 0
        raise ValueError(f"state table has no row for inputs {ins} state {q}")

    def determined(self, ins) -> bool:
        return self.next_q(ins, 0) == self.next_q(ins, 1)


C_ELEMENT = Logic(
    inputs=("A", "B"), output="Q", state="IQ",
    rows=((("L", "L"), "-", "L"),
          (("H", "H"), "-", "H"),
          (("L", "H"), "-", "N"),
          (("H", "L"), "-", "N")),
)

INVERTER = Logic(
    inputs=("A",), output="Y", state="IY",
    rows=((("L",), "-", "H"), (("H",), "-", "L")),
    sequential=False, function="!A",
)

AND2 = Logic(
    inputs=("A", "B"), output="X", state="IX",
    rows=((("H", "H"), "-", "H"), (("L", "-"), "-", "L"), (("-", "L"), "-", "L")),
    sequential=False, function="A*B",
)

# known cells by kind; the CLI picks one with --kind and can rename pins
KINDS = {"c_element": C_ELEMENT, "inv": INVERTER, "and2": AND2}


@dataclass
class Arc:
    """One measured edge: ``pin`` toggles, output makes edge ``out_dir``."""
    pin: str
    in_dir: str    # 'rise' or 'fall' (input edge)
    out_dir: str   # 'rise' or 'fall' (output edge)
    others: dict[str, int] = field(default_factory=dict)  # other inputs during the edge
    # input vector sequence to set up the start state; the first vector has a
    # determined output, every later one differs in one input.
    setup: list[tuple[int, ...]] = field(default_factory=list)
    # the output that switches; None: the logic's one output
    out: str | None = None
    # a dual-rail arc: the complete code (input pair -> 0/1) through which the edge
    # switches the output (skald.dual: one arc per code); None: the cell has no codes
    code: dict | None = None


def _path_to(logic: Logic, target_ins, target_q):
    """Shortest sequence of input vectors (one input change per step) from a
    vector with a determined output to (target_ins, state target_q)."""
    n = len(logic.inputs)
    starts = [v for v in product((0, 1), repeat=n) if logic.determined(v)]
    seen = {}
    dq = deque()
    for v in starts:
        st = (v, logic.next_q(v, None))
        seen[st] = [v]
        dq.append(st)
    while dq:
        v, q = dq.popleft()
        if v == tuple(target_ins) and q == target_q:
            return seen[(v, q)]
        for i in range(n):
            w = list(v)
            w[i] ^= 1
            w = tuple(w)
            st = (w, logic.next_q(w, q))
            if st not in seen:
                seen[st] = seen[(v, q)] + [w]
                dq.append(st)
    return None


def find_arcs(logic: Logic) -> list[Arc]:
    """All (pin, output edge) arcs, each with one sensitising condition.

    For each input and each output edge the first condition found (other
    inputs ascending in binary order) is used.
    """
    arcs = []
    n = len(logic.inputs)
    for i, pin in enumerate(logic.inputs):
        for out_dir in ("rise", "fall"):
            q0 = 0 if out_dir == "rise" else 1
            found = None
            for v in product((0, 1), repeat=n):
                q_start = logic.next_q(v, q0)
                if q_start != q0:
                    continue
                w = list(v)
                w[i] ^= 1
                if logic.next_q(tuple(w), q0) == 1 - q0:
                    path = _path_to(logic, v, q0)
                    if path is None:
                        continue
                    found = Arc(pin=pin, in_dir="rise" if w[i] else "fall",
                                out_dir=out_dir,
                                others={p: v[j] for j, p in enumerate(logic.inputs) if j != i},
                                setup=path)
                    break
            if found:
                arcs.append(found)
    return arcs


def timing_sense(arcs: list[Arc], pin: str, out: str | None = None) -> str:
    """The sense of the arcs from ``pin`` (to output ``out``: for several outputs)."""
    kinds = {(a.in_dir == a.out_dir) for a in arcs if a.pin == pin and a.out == out}
    if kinds == {True}:
        return "positive_unate"
    if kinds == {False}:
        return "negative_unate"
    return "non_unate"


def cover_edges(start, moves, step) -> list:
    """States along a walk from ``start`` that takes every move of every state
    reachable from it at least once: ``moves(state)`` lists a state's moves (in the
    order they are preferred), ``step(state, move)`` is the state a move leads to.
    Greedy and deterministic: the nearest state (breadth-first) with a move not yet
    taken, its first such move."""
    reach, dq = {start}, deque([start])
    while dq:
        s = dq.popleft()
        for i in moves(s):
            t = step(s, i)
            if t not in reach:
                reach.add(t)
                dq.append(t)
    todo = {(s, i) for s in reach for i in moves(s)}
    state, seq = start, [start]
    while todo:
        # breadth-first to the nearest state with an untaken move
        prev, dq, goal = {state: None}, deque([state]), None
        while dq:
            s = dq.popleft()
            cand = sorted(i for (t, i) in todo if t == s)
            if cand:
                goal = (s, cand[0])
                break
            for i in moves(s):
                t = step(s, i)
                if t not in prev:
                    prev[t] = (s, i)
                    dq.append(t)
        s, i = goal
        path = []
        while prev[s] is not None:
            p, j = prev[s]
            path.append((p, j))
            s = p
        for p, j in reversed(path):
            todo.discard((p, j))
            state = step(p, j)
            seq.append(state)
        todo.discard(goal)
        state = step(*goal)
        seq.append(state)
    return seq


def cover_walk(logic: Logic) -> list[tuple[int, ...]]:
    """Input vector sequence (one input change per step) that starts at a
    vector with a determined output and takes every single-input change from
    every reachable (inputs, state) pair at least once.  Deterministic."""
    n = len(logic.inputs)
    start = next(v for v in product((0, 1), repeat=n) if logic.determined(v))

    def step(st, i):
        w = list(st[0])
        w[i] ^= 1
        w = tuple(w)
        return (w, logic.next_q(w, st[1]))

    return [st[0] for st in cover_edges((start, logic.next_q(start, None)), lambda s: range(n), step)]


def liberty_statetable(logic: Logic) -> list[str]:
    """Rows of the Liberty statetable as strings 'A B : state : next'."""
    return [" ".join(vals) + f" : {cur} : {nxt}" for vals, cur, nxt in logic.rows]
