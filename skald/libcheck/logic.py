"""Cell logic as the Liberty states it: boolean expressions (``function``,
``state_function``, ``when``), ``statetable`` groups, the reachable states and
the walk of input vectors the benches apply.

Pure code, no simulator: the unit tests exercise it directly.

A state of a cell is ``(inputs, internal)``: a tuple of 0/1 per input pin (in
Liberty order) and a tuple of 0/1 per internal node of the statetable (empty
for a combinational cell).  Output values are functions of a state.

A dual-rail cell (its definition's [dual] pairs; the Liberty cannot say which
pins pair up) is driven by the four-phase protocol only: from the state where
every rail is low, while every output is low an input pair with both rails low
may raise one rail; once an output is high, a high input rail may fall.  Its
start, reachable states, walk and arcs follow those moves only (``moves``).

A pipeline stage (its definition's [stage] table: which pins are the left pair,
the right pair, the right and left enables and the reset) is driven by what its
neighbours may do (``StageProtocol``): it starts in reset, and its start,
reachable states, walk and arcs follow those moves only.

A statetable's next state may be X (undefined): accepted where the moves never
go; a reachable state (or a move from one) that meets an X is an error
(``XReached``).
"""
from __future__ import annotations

import re
from collections import deque
from dataclasses import dataclass, field
from itertools import product


class LogicError(ValueError):
    """The Liberty logic cannot be read or is not of a supported kind."""


class XReached(LogicError):
    """The statetable gives X (an undefined next state) where the cell is driven."""


# ------------------------------------------------------------ expressions
# Liberty precedence (lowest first): OR (| +), AND (& * or juxtaposition),
# XOR (^), NOT (prefix !, postfix ').  Constants 0 and 1.
_EXPR_TOKEN = re.compile(r"\s*(?:([A-Za-z_][\w\[\]\.]*)|([01])|(\S))")


def _expr_tokens(text: str) -> list[tuple[str, str]]:
    out = []
    pos = 0
    text = text.strip()
    while pos < len(text):
        m = _EXPR_TOKEN.match(text, pos)
        if not m or m.end() == pos:
            break
        pos = m.end()
        if m.group(1):
            out.append(("name", m.group(1)))
        elif m.group(2):
            out.append(("const", m.group(2)))
        elif m.group(3):
            ch = m.group(3)
            if ch not in "!'&*|+^()":
                raise LogicError(f"expression {text!r}: unknown operator {ch!r}")
            out.append(("op", ch))
    return out


@dataclass(frozen=True)
class Expr:
    """A parsed boolean expression; ``eval(values)`` with a name -> 0/1 map."""
    text: str
    tree: tuple

    @property
    def names(self) -> set[str]:
        out: set[str] = set()

        def walk(t):
            if t[0] == "var":
                out.add(t[1])
            elif t[0] != "const":
                for s in t[1:]:
                    walk(s)
        walk(self.tree)
        return out

    def eval(self, values: dict[str, int]) -> int:
        def ev(t):
            k = t[0]
            if k == "var":
                if t[1] not in values:
                    raise LogicError(f"expression {self.text!r}: no value for {t[1]!r}")
                return 1 if values[t[1]] else 0
            if k == "const":
                return t[1]
            if k == "not":
                return 1 - ev(t[1])
            if k == "and":
                return ev(t[1]) & ev(t[2])
            if k == "or":
                return ev(t[1]) | ev(t[2])
            if k == "xor":
                return ev(t[1]) ^ ev(t[2])
            raise LogicError(f"bad node {t}")
        return ev(self.tree)


def parse_expr(text: str) -> Expr:
    toks = _expr_tokens(text)
    i = 0

    def peek():
        return toks[i] if i < len(toks) else (None, None)

    def take():
        nonlocal i
        i += 1
        return toks[i - 1]

    def starts_factor(t):
        return t[0] in ("name", "const") or t == ("op", "!") or t == ("op", "(")

    def p_or():
        left = p_and()
        while peek() in (("op", "|"), ("op", "+")):
            take()
            left = ("or", left, p_and())
        return left

    def p_and():
        left = p_xor()
        while True:
            t = peek()
            if t in (("op", "&"), ("op", "*")):
                take()
                left = ("and", left, p_xor())
            elif t[0] is not None and starts_factor(t):
                left = ("and", left, p_xor())        # juxtaposition
            else:
                return left

    def p_xor():
        left = p_not()
        while peek() == ("op", "^"):
            take()
            left = ("xor", left, p_not())
        return left

    def p_not():
        if peek() == ("op", "!"):
            take()
            node = ("not", p_not())
        else:
            node = p_atom()
        while peek() == ("op", "'"):
            take()
            node = ("not", node)
        return node

    def p_atom():
        t = peek()
        if t[0] == "name":
            take()
            return ("var", t[1])
        if t[0] == "const":
            take()
            return ("const", int(t[1]))
        if t == ("op", "("):
            take()
            node = p_or()
            if peek() != ("op", ")"):
                raise LogicError(f"expression {text!r}: missing ')'")
            take()
            return node
        raise LogicError(f"expression {text!r}: unexpected {t[1]!r}")

    if not toks:
        raise LogicError("empty expression")
    tree = p_or()
    if i != len(toks):
        raise LogicError(f"expression {text!r}: trailing {toks[i][1]!r}")
    return Expr(text, tree)


# -------------------------------------------------------------- statetable
_IN_VALUES = {"L", "H", "-"}
_NEXT_VALUES = {"L", "H", "N", "X"}


@dataclass(frozen=True)
class StateTable:
    inputs: tuple[str, ...]
    nodes: tuple[str, ...]
    # rows: (input values, current node values, next node values), each a tuple of
    # 'L'/'H'/'-' (inputs, current) and 'L'/'H'/'N'/'X' (next)
    rows: tuple[tuple[tuple[str, ...], tuple[str, ...], tuple[str, ...]], ...]

    @staticmethod
    def meets(row, ins: tuple[int, ...], cur: tuple[int, ...]) -> bool:
        """Whether table inputs ``ins`` and node values ``cur`` match ``row``."""
        vi, vc, _ = row
        return all(v == "-" or (v == "H") == bool(b) for v, b in zip(vi, ins)) and \
            all(v == "-" or (v == "H") == bool(b) for v, b in zip(vc, cur))

    def next(self, ins: tuple[int, ...], cur: tuple[int, ...]) -> tuple[int | None, ...]:
        """The next node values; None for a node whose next state is X."""
        hits = []
        for vi, vc, vn in self.rows:
            if self.meets((vi, vc, vn), ins, cur):
                hits.append(tuple(c if n == "N" else None if n == "X" else (1 if n == "H" else 0)
                                  for n, c in zip(vn, cur)))
        if not hits:
            raise LogicError(f"statetable has no row for inputs {ins}, state {cur}")
        if len(set(hits)) > 1:
            raise LogicError(f"statetable rows disagree for inputs {ins}, state {cur}")
        return hits[0]


def parse_statetable(input_names: str, node_names: str, table: str) -> StateTable:
    """Read a Liberty statetable: ``statetable ("A B", "IQ") { table : "..." }``.

    Supported entries: inputs and current states L, H, -; next states L, H, N, X
    (X: undefined, accepted where the cell is never driven: ``CellLogic.settle``
    raises XReached where it is).  Edge entries (R, F, ...) are not supported
    (LogicError)."""
    ins = tuple(input_names.split())
    nodes = tuple(node_names.split())
    if not ins or not nodes:
        raise LogicError(f"statetable ({input_names!r}, {node_names!r}): no inputs or nodes")
    rows = []
    for k, raw in enumerate(table.replace("\\", " ").split(",")):
        if not raw.strip():
            continue
        parts = raw.split(":")
        if len(parts) != 3:
            raise LogicError(f"statetable row {k + 1} {raw.strip()!r}: expected 'inputs : state : next'")
        vi, vc, vn = (tuple(p.split()) for p in parts)
        if len(vi) != len(ins) or len(vc) != len(nodes) or len(vn) != len(nodes):
            raise LogicError(f"statetable row {k + 1} {raw.strip()!r}: wrong number of entries")
        bad = [v for v in vi + vc if v not in _IN_VALUES] + [v for v in vn if v not in _NEXT_VALUES]
        if bad:
            raise LogicError(f"statetable row {k + 1} {raw.strip()!r}: unsupported entries {bad}")
        rows.append((vi, vc, vn))
    if not rows:
        raise LogicError("statetable without rows")
    return StateTable(ins, nodes, tuple(rows))


# ------------------------------------------------------------- cell logic
State = tuple[tuple[int, ...], tuple[int, ...]]


@dataclass(frozen=True)
class StageProtocol:
    """What the neighbours of a pipeline stage may do, from its definition's [stage]
    table (the Liberty does not say which pins play which part).

    Start in reset: the reset low, the left pair spacer (both rails low), the right
    enable high.  While the reset is low only the reset may rise, and only while the
    left pair is spacer.  While it is high: while the left pair is spacer and the left
    enable is high either left rail may rise; while the left pair is valid (one rail
    high) and the left enable is low its high rail may fall; while a right rail is
    high and the right enable is high the right enable may fall; while both right
    rails are low and the right enable is low it may rise; the reset may fall while
    the left pair is spacer and the right enable is high, except in a stage that
    resets to a token while its right pair holds the other value (reset is taken from
    rest or from the token it restores, so each reset arc has one sensitisation)."""
    left: tuple[str, str]              # input pair [false rail, true rail]
    right: tuple[str, str]             # output pair
    right_enable: str                  # input: the next stage's left enable
    left_enable: str                   # output
    reset: str                         # input, active low
    reset_to: str | int                # "spacer", 0 or 1

    @property
    def inputs(self) -> set[str]:
        return {*self.left, self.right_enable, self.reset}

    @property
    def outputs(self) -> set[str]:
        return {*self.right, self.left_enable}

    def start_inputs(self, inputs: tuple[str, ...]) -> tuple[int, ...]:
        return tuple(1 if p == self.right_enable else 0 for p in inputs)

    def moves(self, inputs: tuple[str, ...], ins: tuple[int, ...], outs: dict[str, int]) -> list[int]:
        v = dict(zip(inputs, ins))
        l0, l1 = self.left
        spacer = not v[l0] and not v[l1]
        at = inputs.index
        if not v[self.reset]:
            return [at(self.reset)] if spacer else []
        out = set()
        if spacer and outs[self.left_enable]:
            out |= {at(l0), at(l1)}
        if v[l0] != v[l1] and not outs[self.left_enable]:
            out.add(at(l0 if v[l0] else l1))
        full = any(outs[r] for r in self.right)
        if full and v[self.right_enable]:
            out.add(at(self.right_enable))
        if not full and not v[self.right_enable]:
            out.add(at(self.right_enable))
        other = (self.reset_to != "spacer" and
                 outs[self.right[1 - int(self.reset_to)]])       # the other token is held
        if spacer and v[self.right_enable] and not other:
            out.add(at(self.reset))
        return sorted(out)

    def reference(self, inputs: tuple[str, ...]) -> "CellLogic":
        """The stage's logic as its definition states it, written here from the
        protocol's terms: R<k> := C(L<k>, RE) while the reset is high (high when L<k>
        and RE are both high, low when both are low, else held), LE = !(R0+R1); while
        the reset is low each right rail takes its reset value ("spacer": both low; a
        token of value k: rail k high and the other low), a rail that resets high being
        X while RE is low."""
        nodes = ("Q0", "Q1")
        rows = []
        for ins in product((0, 1), repeat=len(inputs)):
            v = dict(zip(inputs, ins))
            nxt = []
            for k, rail in enumerate(self.left):
                if v[self.reset]:
                    if v[rail] and v[self.right_enable]:
                        nxt.append("H")
                    elif not v[rail] and not v[self.right_enable]:
                        nxt.append("L")
                    else:
                        nxt.append("N")
                elif self.reset_to == k:
                    nxt.append("H" if v[self.right_enable] else "X")
                else:
                    nxt.append("L")
            rows.append((tuple("H" if b else "L" for b in ins), ("-", "-"), tuple(nxt)))
        table = StateTable(tuple(inputs), nodes, tuple(rows))
        outs = {self.right[0]: parse_expr("Q0"), self.right[1]: parse_expr("Q1"),
                self.left_enable: parse_expr("!(Q0+Q1)")}
        return CellLogic(tuple(inputs), outs, table, (), self)


def stage_protocol(d: dict) -> StageProtocol:
    """A StageProtocol from a definition's [stage] table (a dict)."""
    try:
        left, right = tuple(d["left"]), tuple(d["right"])
        sp = StageProtocol(left, right, d["right_enable"], d["left_enable"], d["reset"],
                           d["reset_to"])
    except (KeyError, TypeError) as e:
        raise LogicError(f"[stage] {d!r}: {e}") from None
    if len(left) != 2 or len(right) != 2 or sp.reset_to not in ("spacer", 0, 1) \
            or isinstance(sp.reset_to, bool):
        raise LogicError(f"[stage] {d!r}: two left rails, two right rails and reset_to "
                         f"spacer, 0 or 1 expected")
    return sp


@dataclass
class CellLogic:
    """Inputs, internal nodes and outputs of a cell with the rules that tie them."""
    inputs: tuple[str, ...]
    outputs: dict[str, Expr]                 # output pin -> function of inputs and nodes
    table: StateTable | None = None
    # dual-rail: the input pairs (false rail, true rail); empty: any single-input change
    pairs: tuple[tuple[str, str], ...] = ()
    # a pipeline stage: its neighbours' moves (StageProtocol); None: not a stage
    stage: StageProtocol | None = None

    @property
    def nodes(self) -> tuple[str, ...]:
        return self.table.nodes if self.table else ()

    def _values(self, st: State) -> dict[str, int]:
        v = dict(zip(self.inputs, st[0]))
        v.update(zip(self.nodes, st[1]))
        return v

    def describe(self, ins: tuple[int, ...], cur: tuple[int, ...] = ()) -> str:
        """'L0=0 L1=1 ... / IR0=1 ...' of an input vector and node values."""
        s = " ".join(f"{p}={b}" for p, b in zip(self.inputs, ins))
        if cur:
            s += " / " + " ".join(f"{n}={b}" for n, b in zip(self.nodes, cur))
        return s

    def settle(self, ins: tuple[int, ...], cur: tuple[int, ...]) -> tuple[int, ...]:
        """Internal state after inputs ``ins`` have been held long enough.  XReached
        when the statetable gives X on the way."""
        if not self.table:
            return ()
        seen = [cur]
        for _ in range(16):
            nxt = self.table.next(self._table_ins(ins), cur)
            if None in nxt:
                xs = [n for n, v in zip(self.nodes, nxt) if v is None]
                raise XReached(f"statetable gives X for {', '.join(xs)} at "
                               f"{self.describe(ins, cur)}")
            if nxt == cur:
                return cur
            if nxt in seen:
                raise LogicError(f"statetable oscillates for inputs {ins}")
            seen.append(nxt)
            cur = nxt
        raise LogicError(f"statetable does not settle for inputs {ins}")

    def _table_ins(self, ins):
        v = dict(zip(self.inputs, ins))
        return tuple(v[p] for p in self.table.inputs)

    def meets(self, row, st: State) -> bool:
        """Whether state ``st`` (the cell's input order) matches statetable row ``row``."""
        return self.table.meets(row, self._table_ins(st[0]), st[1])

    def output_values(self, st: State) -> dict[str, int]:
        vals = self._values(st)
        return {o: e.eval(vals) for o, e in self.outputs.items()}

    def determined(self, ins: tuple[int, ...]) -> bool:
        """The state after ``ins`` is the same from every internal state (an X on
        the way from one of them: not determined)."""
        if not self.table:
            return True
        try:
            return len({self.settle(ins, c) for c in product((0, 1), repeat=len(self.nodes))}) == 1
        except XReached:
            return False

    def moves(self, st: State) -> list[int]:
        """The inputs that may change from state ``st``: every input, or for a dual-rail
        cell the four-phase moves, or for a stage its neighbours' (see the module doc)."""
        if self.stage is not None:
            return self.stage.moves(self.inputs, st[0], self.output_values(st))
        if not self.pairs:
            return list(range(len(self.inputs)))
        v = dict(zip(self.inputs, st[0]))
        if not any(self.output_values(st).values()):
            return [i for i, p in enumerate(self.inputs)
                    if not any(v[r] for r in next(pr for pr in self.pairs if p in pr))]
        return [i for i, p in enumerate(self.inputs) if v[p]]

    def start(self) -> State:
        """First input vector (binary order) whose state does not depend on the past;
        for a dual-rail cell, every rail low; for a stage, reset (StageProtocol)."""
        if self.stage is not None:
            ins = self.stage.start_inputs(self.inputs)
            try:
                ends = {self.settle(ins, c) for c in product((0, 1), repeat=len(self.nodes))}
            except XReached as e:
                raise XReached(f"{e}, in reset") from None
            if len(ends) != 1:
                raise LogicError(f"reset ({self.describe(ins)}) does not set the stage's state")
            return (ins, ends.pop())
        if self.pairs:
            ins = (0,) * len(self.inputs)
            if not self.determined(ins):
                raise LogicError("the all-low (spacer) state does not set the dual-rail cell's state")
            return (ins, self.settle(ins, (0,) * len(self.nodes)))
        for ins in product((0, 1), repeat=len(self.inputs)):
            if self.determined(ins):
                return (ins, self.settle(ins, (0,) * len(self.nodes)))
        raise LogicError("no input vector sets the cell's state from any start")

    def flip(self, st: State, i: int) -> State:
        ins = list(st[0])
        ins[i] ^= 1
        ins = tuple(ins)
        return (ins, self.settle(ins, st[1]))

    def reachable(self) -> list[State]:
        """States reachable from every determined vector by single-input changes (for a
        dual-rail cell: from the start by four-phase moves; for a stage: from reset by
        its neighbours' moves).  XReached when a move meets an X of the statetable."""
        if self.pairs or self.stage is not None:
            starts = [self.start()]
        else:
            starts = []
            for ins in product((0, 1), repeat=len(self.inputs)):
                if self.determined(ins):
                    starts.append((ins, self.settle(ins, (0,) * len(self.nodes))))
        seen = set(starts)
        dq = deque(starts)
        while dq:
            s = dq.popleft()
            for i in self.moves(s):
                try:
                    t = self.flip(s, i)
                except XReached as e:
                    raise XReached(f"{e}, reached by {self.inputs[i]} "
                                   f"{'rise' if not s[0][i] else 'fall'} from "
                                   f"{self.describe(*s)}") from None
                if t not in seen:
                    seen.add(t)
                    dq.append(t)
        return sorted(seen)


def cell_logic(inputs: list[str], outputs: dict[str, str], table: StateTable | None,
               pairs=(), stage: StageProtocol | None = None) -> CellLogic:
    """Build the logic of a cell: ``outputs`` maps output pins to their Liberty
    ``function`` (combinational), ``state_function`` or ``internal_node``; ``pairs``
    the input rail pairs of a dual-rail cell; ``stage`` a pipeline stage's protocol."""
    exprs = {o: parse_expr(t) for o, t in outputs.items()}
    known = set(inputs) | set(table.nodes if table else ())
    for o, e in exprs.items():
        unknown = e.names - known
        if unknown:
            raise LogicError(f"output {o}: {e.text!r} uses {sorted(unknown)}, not an input or a "
                             f"statetable node")
    if table:
        missing = set(table.inputs) - set(inputs)
        if missing:
            raise LogicError(f"statetable inputs {sorted(missing)} are not input pins")
    pairs = tuple(tuple(p) for p in pairs)
    rails = [r for p in pairs for r in p]
    if pairs and (sorted(rails) != sorted(inputs) or any(len(p) != 2 for p in pairs)):
        raise LogicError(f"dual-rail pairs {pairs} do not cover the input pins {inputs} once each")
    if stage is not None:
        if pairs:
            raise LogicError("a cell is a dual-rail gate or a pipeline stage, not both")
        if stage.inputs != set(inputs) or stage.outputs != set(outputs):
            raise LogicError(f"[stage] names inputs {sorted(stage.inputs)} and outputs "
                             f"{sorted(stage.outputs)}; the Liberty has inputs {sorted(inputs)} "
                             f"and outputs {sorted(outputs)}")
        if table is None:
            raise LogicError("a pipeline stage holds state: it needs a statetable")
    return CellLogic(tuple(inputs), exprs, table, pairs, stage)


def stage_problems(logic: CellLogic) -> list[str]:
    """A stage's Liberty logic against its definition's (StageProtocol.reference): from
    reset, every move of the protocol from every state it reaches, the two must
    give the same output values, and the Liberty's statetable no X.  Both are walked
    together (their internal nodes may be named and coded differently); the moves are
    the reference's."""
    if logic.stage is None:
        return []
    ref = logic.stage.reference(logic.inputs)
    probs: list[str] = []
    try:
        lib0 = logic.start()
    except LogicError as e:
        return [f"stage: {e}"]
    pair0 = (ref.start(), lib0)
    how = {pair0: "reset"}
    dq = deque([pair0])
    while dq:
        r, l = dq.popleft()
        want, got = ref.output_values(r), logic.output_values(l)
        if want != got:
            diff = ", ".join(f"{o}={got[o]} (the stage: {want[o]})" for o in want if want[o] != got[o])
            probs.append(f"stage: after {how[(r, l)]} ({logic.describe(r[0])}) the Liberty gives "
                         f"{diff}")
            continue
        for i in ref.moves(r):
            step = f"{logic.inputs[i]} {'rise' if not r[0][i] else 'fall'}"
            r2 = ref.flip(r, i)
            try:
                l2 = logic.flip(l, i)
            except XReached as e:
                probs.append(f"stage: {step} from {logic.describe(*l)}: {e}, where the "
                             f"protocol goes")
                continue
            if (r2, l2) not in how:
                how[(r2, l2)] = step
                dq.append((r2, l2))
    return probs


# --------------------------------------------------------------------- walk
@dataclass
class Step:
    """One change of the walk: input ``pin`` goes ``in_dir`` from state
    ``before``; ``out_edges`` gives each output that switches and its direction."""
    index: int
    pin: str
    in_dir: str
    before: State
    after: State
    out_edges: dict[str, str] = field(default_factory=dict)
    outputs_after: dict[str, int] = field(default_factory=dict)


def walk(logic: CellLogic) -> tuple[State, list[Step]]:
    """A walk from ``logic.start()`` that takes every single-input change from
    every reachable state at least once.

    Greedy: from the current state take the lowest-numbered input whose change
    has not been taken yet; when none is left there, go by the shortest path
    (breadth-first) to the nearest state that still has one.  Deterministic."""
    states = logic.reachable()
    n = len(logic.inputs)
    todo = {(s, i) for s in states for i in logic.moves(s)}
    cur = logic.start()
    first = cur
    steps: list[Step] = []

    def take(s, i):
        t = logic.flip(s, i)
        before, after = logic.output_values(s), logic.output_values(t)
        edges = {o: ("rise" if after[o] else "fall") for o in before if before[o] != after[o]}
        steps.append(Step(len(steps) + 1, logic.inputs[i], "rise" if t[0][i] else "fall",
                          s, t, edges, after))
        todo.discard((s, i))
        return t

    while todo:
        free = [i for i in logic.moves(cur) if (cur, i) in todo]
        if free:
            cur = take(cur, free[0])
            continue
        prev = {cur: None}
        dq = deque([cur])
        goal = None
        while dq and goal is None:
            s = dq.popleft()
            for i in logic.moves(s):
                t = logic.flip(s, i)
                if t in prev:
                    continue
                prev[t] = (s, i)
                if any((t, j) in todo for j in range(n)):
                    goal = t
                    break
                dq.append(t)
        if goal is None:
            raise LogicError(f"walk: changes {sorted(todo)} cannot be reached")
        path = []
        s = goal
        while prev[s] is not None:
            path.append(prev[s])
            s = prev[s][0]
        for s, i in reversed(path):
            cur = take(s, i)
    return first, steps


def arcs_of(logic: CellLogic) -> dict[tuple[str, str], set[tuple[str, str]]]:
    """(input, output) -> {(input edge, output edge)} over every reachable state."""
    out: dict[tuple[str, str], set[tuple[str, str]]] = {}
    for s in logic.reachable():
        for i in logic.moves(s):
            pin = logic.inputs[i]
            t = logic.flip(s, i)
            a, b = logic.output_values(s), logic.output_values(t)
            for o in a:
                if a[o] != b[o]:
                    out.setdefault((pin, o), set()).add(
                        ("rise" if t[0][i] else "fall", "rise" if b[o] else "fall"))
    return out


def events_of(logic: CellLogic) -> dict[tuple[str, str], set[tuple[str, str, tuple]]]:
    """(input, output) -> {(input edge, output edge, the other inputs' values)} over
    every reachable state: what a timing group's ``when`` is judged on (the other
    inputs as ((pin, 0|1), ...) in input order)."""
    out: dict[tuple[str, str], set] = {}
    for s in logic.reachable():
        for i in logic.moves(s):
            pin = logic.inputs[i]
            t = logic.flip(s, i)
            a, b = logic.output_values(s), logic.output_values(t)
            others = tuple((p, v) for p, v in zip(logic.inputs, s[0]) if p != pin)
            for o in a:
                if a[o] != b[o]:
                    out.setdefault((pin, o), set()).add(
                        ("rise" if t[0][i] else "fall", "rise" if b[o] else "fall", others))
    return out


def held_codes(logic: CellLogic, start_ins, steps) -> list[tuple | None]:
    """For a dual-rail cell (``logic.pairs``), the complete code each step of a walk
    goes through: for the step that raises the outputs, the input code it completes
    (each pair's value, 0 for its first rail high, 1 for its second, in pair order);
    for a step while an output is high, that code, still held inside the cell; for
    any other step None.
    ``steps``: dicts with 'pin' (the walk's changes, from ``start_ins``).  A cell
    without pairs: None for every step.  Written apart from skald.dual."""
    if not logic.pairs:
        return [None] * len(steps)

    def code(ins):
        v = dict(zip(logic.inputs, ins))
        c = []
        for f, t in logic.pairs:
            if v[f] == v[t]:
                return None
            c.append(1 if v[t] else 0)
        return tuple(c)

    ins = tuple(start_ins)
    st = (ins, logic.settle(ins, (0,) * len(logic.nodes)))
    held, out = None, []
    for s in steps:
        valid = any(logic.output_values(st).values())
        nxt = logic.flip(st, logic.inputs.index(s["pin"]))
        now = any(logic.output_values(nxt).values())
        if now and not valid:
            held = code(nxt[0])          # the step completes the code: the outputs rise
            out.append(held)
        else:
            out.append(held if valid else None)
            if not now:
                held = None
        st = nxt
    return out


def code_steps(logic: CellLogic, start: State, steps: list[Step]) -> list[Step]:
    """For a dual-rail cell, the steps to add after a walk so that every output rail
    an input rail switches back to spacer does so after every code through which that
    rail raised it in the walk (a return's code is held inside the cell: a walk over
    the states the pins and nodes show may reach the last fall from one code only).
    For each (rail, output, code) missing: back to the spacer, then the code's pairs
    arriving (the rail's own first), the others returning, the rail last.  Empty for
    a cell without pairs, and for one whose walk already has every such fall (every
    two-pair cell: the last rail's fall is the one move from its state, which each
    code's return reaches)."""
    if not logic.pairs:
        return []
    codes = held_codes(logic, start[0], [{"pin": s.pin} for s in steps])
    rises: dict[tuple[str, str], set] = {}
    falls = set()
    for s, c in zip(steps, codes):
        for o, od in s.out_edges.items():
            if s.in_dir == od == "rise":
                rises.setdefault((s.pin, o), set()).add(c)
            elif s.in_dir == od == "fall":
                falls.add((s.pin, o, c))
    missing = sorted((p, o, c) for (p, o), cs in rises.items() for c in cs if (p, o, c) not in falls)
    out: list[Step] = []
    cur = steps[-1].after if steps else start

    def take(i: int):
        nonlocal cur
        if i not in logic.moves(cur):
            raise LogicError(f"code steps: {logic.inputs[i]} may not change at {logic.describe(*cur)}")
        t = logic.flip(cur, i)
        before, after = logic.output_values(cur), logic.output_values(t)
        edges = {o: ("rise" if after[o] else "fall") for o in before if before[o] != after[o]}
        out.append(Step(len(steps) + len(out) + 1, logic.inputs[i], "rise" if t[0][i] else "fall",
                        cur, t, edges, after))
        cur = t

    for pin, o, code in missing:
        while any(cur[0]):                    # back to the spacer by protocol moves
            if any(logic.output_values(cur).values()):
                take(logic.moves(cur)[0])     # a high rail returns
            else:
                take(logic.moves(cur)[0])     # a spacer pair arrives: complete, then return
        own = next(k for k, pr in enumerate(logic.pairs) if pin in pr)
        order = [own] + [k for k in range(len(logic.pairs)) if k != own]
        for k in order:
            take(logic.inputs.index(logic.pairs[k][code[k]]))
        for k in order[1:] + [own]:
            take(logic.inputs.index(logic.pairs[k][code[k]]))
        if not any(st.pin == pin and st.in_dir == "fall" and st.out_edges.get(o) == "fall"
                   for st in out[-1:]):
            raise LogicError(f"code steps: {pin} -> {o} did not fall through code {code}")
    return out


def sense_of(edges: set[tuple[str, str]]) -> str:
    same = {a == b for a, b in edges}
    if same == {True}:
        return "positive_unate"
    if same == {False}:
        return "negative_unate"
    return "non_unate"
