"""The logic of a dual-rail QDI cell, derived from its definition's [dual] table.

A dual-rail cell carries each variable X on two rails [X0, X1] (false rail, true
rail); a pair is *valid* with exactly one rail high (X0 high: X = 0, X1 high:
X = 1) and a *spacer* with both low.  Both high is illegal.  The cell follows the
four-phase protocol: from the all-spacer state the input pairs become valid one
at a time; once all are valid (a complete code) the output pairs become valid,
each with the rail of its function's value high; then the input pairs return to
spacer one at a time, and once all are spacer the outputs return to spacer.

Everything here is derived from the pairs and functions alone (nothing names a
cell):

* ``legal_vectors``: the input rail vectors with no pair both high;
* one state table per output rail over all input rails (``rail_logic``): next
  H on a complete valid code whose function value is this rail, L when every
  input rail is low, N otherwise.  Under four-phase sequences this is exact: a
  rail rises only when the last input pair of a code that selects it arrives,
  and falls only when the last input pair returns to spacer;
* ``statetable``: the same tables as one Liberty statetable with one internal
  node per output rail (``I<rail>``), rows a disjoint cover of every input
  vector;
* ``sequences``: every four-phase sequence (each order in which the input
  pairs arrive, each complete code, each order in which they return);
* ``arcs``: one timing arc per (input rail, output rail it can switch, edge,
  complete code through which it switches it), sensitised by the four-phase
  setup: for a rise, the other pairs already valid with the code's values and
  this rail rising last; for a fall, the pairs valid with the code, the other
  pairs back at spacer first and this rail falling last (the code then lives
  only in the internal state); ``condition`` gives a rise's Liberty ``when``
  (the other input rails at the code's values);
* ``walk``: one vector sequence, all of whose steps are four-phase steps, that
  takes every step of every four-phase sequence (for pin capacitance, leakage
  and the post-layout stimulus).
"""
from __future__ import annotations

from dataclasses import dataclass
from itertools import permutations, product

from .cells import Cell, evaluate, parse_function
from .char.cells import Arc, Logic, cover_edges, timing_sense  # noqa: F401  (timing_sense(arcs, pin, out))


@dataclass(frozen=True)
class Sequence:
    """One four-phase sequence: vectors over the input rails, spacer to spacer."""
    arrive: tuple[str, ...]        # input pairs in the order they become valid
    code: dict                     # input pair -> 0/1
    leave: tuple[str, ...]         # input pairs in the order they return to spacer
    vectors: tuple[tuple[int, ...], ...]


class Dual:
    """The derived logic of one dual-rail cell (see the module doc)."""

    def __init__(self, pins: dict[str, str], dual: dict, name: str = ""):
        self.name = name
        self.pairs: dict[str, tuple[str, str]] = {p: tuple(r) for p, r in dual["pairs"].items()}
        self.function: dict[str, str] = dict(dual["function"])
        self._trees = {o: parse_function(f) for o, f in self.function.items()}
        # rails in the cell's pin (port) order
        self.inputs: tuple[str, ...] = tuple(p for p, d in pins.items() if d == "input")
        self.outputs: tuple[str, ...] = tuple(p for p, d in pins.items() if d == "output")
        owner = {r: p for p, rails in self.pairs.items() for r in rails}
        self.in_pairs = tuple(p for p in self.pairs if pins[self.pairs[p][0]] == "input")
        self.out_pairs = tuple(p for p in self.pairs if pins[self.pairs[p][0]] == "output")
        if set(owner) != set(pins) or set(self.function) != set(self.out_pairs):
            raise ValueError(f"{name}: [dual] does not cover the pins: use skald.cells.load")
        self.pair_of = owner                       # rail -> pair
        self.level_of = {r: k for p, rails in self.pairs.items() for k, r in enumerate(rails)}
        self.states = {r: f"I{r}" for r in self.outputs}

    @classmethod
    def of(cls, cell: Cell) -> "Dual":
        if cell.dual is None:
            raise ValueError(f"{cell.name} is not a dual-rail cell")
        return cls(cell.pins, cell.dual, cell.name)

    # ------------------------------------------------------------ codes
    def code(self, vec) -> dict:
        """Input pair -> 0 / 1 (valid) or None (spacer); ValueError on both rails high."""
        v = dict(zip(self.inputs, vec))
        out = {}
        for p in self.in_pairs:
            f, t = (v[r] for r in self.pairs[p])
            if f and t:
                raise ValueError(f"{self.name}: pair {p} has both rails high in {tuple(vec)}")
            out[p] = 1 if t else 0 if f else None
        return out

    def vector(self, code: dict) -> tuple[int, ...]:
        """The input rail vector of a (partial) code: pair -> 0 / 1 / None."""
        return tuple(int(code.get(self.pair_of[r]) == self.level_of[r]) for r in self.inputs)

    def legal(self, vec) -> bool:
        try:
            self.code(vec)
        except ValueError:
            return False
        return True

    def legal_vectors(self) -> list[tuple[int, ...]]:
        return [v for v in product((0, 1), repeat=len(self.inputs)) if self.legal(v)]

    def codes(self) -> list[dict]:
        """Every complete code, ascending (the first input pair most significant)."""
        return [dict(zip(self.in_pairs, c)) for c in product((0, 1), repeat=len(self.in_pairs))]

    def value(self, code: dict) -> dict:
        """Output pair -> 0 / 1 for a complete code."""
        return {o: evaluate(t, code) for o, t in self._trees.items()}

    def rail_value(self, rail: str, code: dict) -> int:
        """1 when the complete ``code`` makes output ``rail`` high."""
        return int(self.value(code)[self.pair_of[rail]] == self.level_of[rail])

    def outputs_of(self, code: dict) -> tuple[int, ...]:
        """The output rail vector of a complete code."""
        return tuple(self.rail_value(r, code) for r in self.outputs)

    # ------------------------------------------------------- state tables
    def next_rail(self, rail: str, vec) -> str:
        """'H', 'L' or 'N' (hold): the state table of output ``rail`` at input ``vec``."""
        try:
            code = self.code(vec)
        except ValueError:
            return "N"
        if all(v is None for v in code.values()):
            return "L"
        if all(v is not None for v in code.values()) and self.rail_value(rail, code):
            return "H"
        return "N"

    def _cover(self, fn) -> list[tuple[tuple[str, ...], tuple]]:
        """A disjoint cover of every input vector by cubes ('L'/'H'/'-' per input
        rail) on each of which ``fn(vec)`` is one value: split on the input rails
        in order until it is."""
        n = len(self.inputs)
        out = []

        def split(prefix: tuple[int, ...]):
            vals = {fn(prefix + rest) for rest in product((0, 1), repeat=n - len(prefix))}
            if len(vals) == 1:
                cube = tuple("H" if b else "L" for b in prefix) + ("-",) * (n - len(prefix))
                out.append((cube, vals.pop()))
                return
            split(prefix + (0,))
            split(prefix + (1,))

        split(())
        return out

    def rail_logic(self, rail: str) -> Logic:
        """The state table of one output rail over all input rails, as a Logic."""
        rows = tuple((cube, "-", nxt) for cube, nxt in self._cover(lambda v: self.next_rail(rail, v)))
        return Logic(self.inputs, rail, self.states[rail], rows)

    def statetable(self) -> list[str]:
        """Liberty statetable rows over all input rails and every output rail's node:
        'in in .. : - - : next next'."""
        cur = " ".join("-" for _ in self.outputs)
        rows = []
        for cube, nxt in self._cover(lambda v: tuple(self.next_rail(r, v) for r in self.outputs)):
            rows.append(f"{' '.join(cube)} : {cur} : {' '.join(nxt)}")
        return rows

    def step(self, vec, outs: tuple[int, ...]) -> tuple[int, ...]:
        """The output rails after input ``vec`` with the output rails ``outs`` before."""
        res = []
        for r, q in zip(self.outputs, outs):
            n = self.next_rail(r, vec)
            res.append(q if n == "N" else int(n == "H"))
        return tuple(res)

    # -------------------------------------------------- four-phase sequences
    def spacer(self) -> tuple[int, ...]:
        return tuple(0 for _ in self.inputs)

    def sequence(self, arrive, code: dict, leave) -> Sequence:
        cur: dict = {}
        vecs = [self.vector(cur)]
        for p in arrive:
            cur[p] = code[p]
            vecs.append(self.vector(cur))
        for p in leave:
            del cur[p]
            vecs.append(self.vector(cur))
        return Sequence(tuple(arrive), dict(code), tuple(leave), tuple(vecs))

    def sequences(self) -> list[Sequence]:
        """Every four-phase sequence: each arrival order, each code, each return order."""
        return [self.sequence(a, code, b) for a in permutations(self.in_pairs) for code in self.codes()
                for b in permutations(self.in_pairs)]

    def protocol_steps(self, vec, outs) -> list[int]:
        """Input rails that may change next under the four-phase protocol, from input
        ``vec`` with output rails ``outs`` (settled): while the outputs are spacer, a
        spacer pair becomes valid (either rail rises); once they are valid, a valid
        pair returns to spacer (its high rail falls)."""
        code = self.code(vec)
        out = []
        if not any(outs):
            for i, r in enumerate(self.inputs):
                if code[self.pair_of[r]] is None:
                    out.append(i)
        else:
            for i, r in enumerate(self.inputs):
                if vec[i]:
                    out.append(i)
        return out

    def walk(self) -> list[tuple[int, ...]]:
        """A vector sequence from the all-spacer state, each step a four-phase step,
        that takes every step of every four-phase sequence (every rail change from
        every protocol state).  Deterministic: the nearest state with an untaken step,
        its lowest rail first."""
        start = (self.spacer(), tuple(0 for _ in self.outputs))

        def go(st, i):
            v = list(st[0])
            v[i] ^= 1
            v = tuple(v)
            return (v, self.step(v, st[1]))

        states = cover_edges(start, lambda st: self.protocol_steps(*st), go)
        state, seq = states[-1], [st[0] for st in states]
        # end at the spacer so that walks can follow one another
        while any(state[0]):
            i = min(self.protocol_steps(*state))
            state = go(state, i)
            seq.append(state[0])
        return seq

    def outputs_along(self, vectors) -> list[tuple[int, ...]]:
        """The output rails after each vector of a sequence starting at the spacer."""
        if any(vectors[0]):
            raise ValueError("a dual-rail sequence starts at the all-spacer state")
        outs, res = tuple(0 for _ in self.outputs), []
        for v in vectors:
            outs = self.step(v, outs)
            res.append(outs)
        return res

    def codes_along(self, vectors) -> list[tuple | None]:
        """The stored state of each vector of a sequence from the all-spacer state that
        the output rails do not show: while the outputs are valid, the complete code
        they were set from (input pair values in pair order), else None.  Two visits
        of the same input and output rails with different codes hold different
        internal states (which C-element keeps its output high)."""
        outs = self.outputs_along(vectors)
        res, code = [], None
        for v, o in zip(vectors, outs):
            if not any(o):
                code = None
            elif code is None:
                c = self.code(v)
                if any(x is None for x in c.values()):
                    raise ValueError(f"outputs valid before a complete code at {tuple(v)}")
                code = tuple(c[p] for p in self.in_pairs)
            res.append(code)
        return res

    # ---------------------------------------------------------- timing arcs
    def drives(self, pin: str, out: str) -> list[dict]:
        """The complete codes in which input rail ``pin`` is high and output rail
        ``out`` high (ascending): the codes through which ``pin`` switches ``out``."""
        p, lv = self.pair_of[pin], self.level_of[pin]
        return [c for c in self.codes() if c[p] == lv and self.rail_value(out, c)]

    def arcs(self) -> list[Arc]:
        """Every (input rail, output rail, edge) arc, once for each complete code
        through which the input rail switches the output rail (drives), with its
        four-phase setup; output rails in pin order, input rails in pin order, codes
        ascending, rise before fall.  A rise (the other pairs already valid with the
        code's values, this rail rising last) differs between codes in the other
        inputs; a fall (the other pairs already back at spacer, this rail falling
        last) only in the internal state the code left.  Arc.out is the output rail,
        Arc.code the code; the setup starts at the all-spacer state."""
        arcs = []
        for out in self.outputs:
            for pin in self.inputs:
                p = self.pair_of[pin]
                others = [q for q in self.in_pairs if q != p]
                for code in self.drives(pin, out):
                    rise = self.sequence(others + [p], code, [])
                    arcs.append(Arc(pin=pin, in_dir="rise", out_dir="rise",
                                    others={r: b for r, b in zip(self.inputs, rise.vectors[-1]) if r != pin},
                                    setup=list(rise.vectors[:-1]), out=out, code=dict(code)))
                    fall = self.sequence([p] + others, code, others + [p])
                    setup = list(fall.vectors[:-1])
                    arcs.append(Arc(pin=pin, in_dir="fall", out_dir="fall",
                                    others={r: b for r, b in zip(self.inputs, setup[-1]) if r != pin},
                                    setup=setup, out=out, code=dict(code)))
        return arcs

    def code_name(self, code: dict) -> str:
        """A code as text: each input pair's value in pair order ('10': A = 1, B = 0)."""
        return "".join(str(code[p]) for p in self.in_pairs)

    def condition(self, pin: str, code: dict) -> tuple[str, str]:
        """The Liberty ``when`` and ``sdf_cond`` of input rail ``pin``'s rising arc
        through ``code``: every other input rail at its value in that code (the other
        pairs valid, ``pin``'s own pair spacer but for ``pin``), in pin order:
        ("A0&!A1", "A0 == 1'b1 && A1 == 1'b0")."""
        vec = dict(zip(self.inputs, self.vector({q: v for q, v in code.items()
                                                 if q != self.pair_of[pin]})))
        rails = [r for r in self.inputs if self.pair_of[r] != self.pair_of[pin]]
        if not rails:
            raise ValueError(f"{self.name}: one input pair: no other input to condition on")
        when = "&".join(r if vec[r] else "!" + r for r in rails)
        sdf = " && ".join(f"{r} == 1'b{vec[r]}" for r in rails)
        return when, sdf

    def describe(self) -> dict:
        """The JSON form (characterization data, Liberty writer)."""
        return {"inputs": list(self.inputs), "outputs": list(self.outputs),
                "states": [self.states[r] for r in self.outputs], "sequential": True,
                "function": None, "statetable": self.statetable(),
                "dual": {"pairs": {p: list(r) for p, r in self.pairs.items()},
                         "function": dict(self.function)}}


def cell_logic(cell: Cell):
    """What the characterizer and the checks take for a logic cell: its Dual when it
    is dual-rail, its Stage (skald.stage) when it is a pipeline stage, else its Logic
    (one output)."""
    if getattr(cell, "stage", None) is not None:
        from .stage import Stage
        return Stage.of(cell)
    return Dual.of(cell) if cell.dual is not None else cell.logic()
