"""Cell definitions: what each cell of the library is (docs/cell_definition.md).

    python3 -m skald.cells            # list the library, check every definition

A cell is ``cells/<cell>.stick`` (layout), its Hdl21 module (schematic, snapshot in
``hdl/cells.json``) and ``cells/<cell>.toml`` (this definition: class, drive, pins,
logic or dual-rail pairs, nearest kit cell, damage sites, DC test).  Every step reads the
definitions;
no module under skald/ names a cell.  Every error reads ``file:line: message``.
"""
from __future__ import annotations

import json
import re
import sys
import tomllib
from dataclasses import dataclass, field
from itertools import product
from pathlib import Path

from .char.cells import Logic

ROOT = Path(__file__).resolve().parent.parent
CELLS_DIR = ROOT / "cells"
SNAPSHOT = ROOT / "hdl" / "cells.json"
CLASSES = ("logic", "tie", "tap", "fill")
RAILS = ("VDD", "VSS")
DIRECTIONS = ("input", "output")
KEYS = {"name", "class", "drive", "description", "kit", "kit_pins", "pins", "logic", "damage", "dc",
        "dual", "stage"}
DUAL_KEYS = ("pairs", "function")
STAGE_KEYS = ("left", "right", "right_enable", "left_enable", "reset", "reset_to")
_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class DefError(Exception):
    """A definition that is wrong.  str() reads 'file:line: message'."""

    def __init__(self, path, line: int, msg: str):
        self.path, self.line, self.msg = str(path), line, msg
        super().__init__(f"{self.path}:{line}: {msg}")


# ------------------------------------------------------------ boolean functions
_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


def parse_function(text: str):
    """A Liberty-style boolean function (names, 0, 1, ! * & + | ^, parentheses)
    as a tree of tuples: ('var', n) ('const', b) ('not', t) ('and'|'or'|'xor', a, b).
    Raises ValueError naming the offending character."""
    toks: list[tuple[str, str]] = []
    for m in _TOKEN.finditer(text):
        if m.group(1):
            toks.append(("name", m.group(1)))
        elif m.group(2):
            toks.append(("const", m.group(2)))
        elif m.group(3):
            ch = m.group(3)
            if ch not in "!*&+|^()":
                raise ValueError(f"unexpected {ch!r} in function {text!r}")
            toks.append(("op", ch))
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else ("end", "")

    def take():
        nonlocal pos
        pos += 1
        return toks[pos - 1]

    def p_or():
        t = p_xor()
        while peek() in (("op", "+"), ("op", "|")):
            take()
            t = ("or", t, p_xor())
        return t

    def p_xor():
        t = p_and()
        while peek() == ("op", "^"):
            take()
            t = ("xor", t, p_and())
        return t

    def p_and():
        t = p_not()
        while peek() in (("op", "*"), ("op", "&")):
            take()
            t = ("and", t, p_not())
        return t

    def p_not():
        if peek() == ("op", "!"):
            take()
            return ("not", p_not())
        return p_atom()

    def p_atom():
        k, v = peek()
        if k != "end":
            take()
        if k == "name":
            return ("var", v)
        if k == "const":
            return ("const", int(v))
        if (k, v) == ("op", "("):
            t = p_or()
            if peek() != ("op", ")"):
                raise ValueError(f"unclosed '(' in function {text!r}")
            take()
            return t
        raise ValueError(f"function {text!r}: expected a name, 0, 1, '!' or '(' "
                         f"but found {v or 'the end'!r}")

    tree = p_or()
    if pos != len(toks):
        raise ValueError(f"function {text!r}: unexpected {toks[pos][1]!r}")
    return tree


def names_of(tree) -> set[str]:
    if tree[0] == "var":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(names_of(t) for t in tree[1:]))


def evaluate(tree, values: dict[str, int]) -> int:
    k = tree[0]
    if k == "var":
        return values[tree[1]]
    if k == "const":
        return tree[1]
    if k == "not":
        return 1 - evaluate(tree[1], values)
    a, b = evaluate(tree[1], values), evaluate(tree[2], values)
    return {"and": a & b, "or": a | b, "xor": a ^ b}[k]


# ------------------------------------------------------------------ the record
@dataclass
class Cell:
    name: str
    path: Path
    cls: str
    drive: int
    description: str
    pins: dict[str, str]                    # signal pin -> input | output, port order
    kit: str | None = None
    kit_pins: dict[str, str] = field(default_factory=dict)
    functions: dict[str, str] = field(default_factory=dict)   # output -> function
    table: list[str] = field(default_factory=list)            # statetable rows
    state: str | None = None
    damage: dict = field(default_factory=dict)
    dc: dict = field(default_factory=dict)
    lines: dict[str, int] = field(default_factory=dict)       # key -> line in the file
    # a dual-rail cell: the TOML's [dual] table as a plain dict,
    # {"pairs": {"A": ["A0", "A1"], ...}, "function": {"Z": "A*B"}}; None for single rail
    dual: dict | None = None
    # a pipeline stage (skald.stage): the TOML's [stage] table as a plain dict,
    # {"left": ["L0", "L1"], "right": [...], "right_enable": "RE", "left_enable": "LE",
    #  "reset": "RN", "reset_to": "spacer" | 0 | 1}; None for any other cell
    stage: dict | None = None

    @property
    def stick(self) -> Path:
        return self.path.with_suffix(".stick")

    @property
    def inputs(self) -> list[str]:
        return [p for p, d in self.pins.items() if d == "input"]

    @property
    def outputs(self) -> list[str]:
        return [p for p, d in self.pins.items() if d == "output"]

    @property
    def ports(self) -> list[str]:
        return list(self.pins) + list(RAILS)

    @property
    def has_devices(self) -> bool:
        return self.cls in ("logic", "tie")

    @property
    def sequential(self) -> bool:
        return bool(self.table)

    @property
    def kind(self) -> str:
        """What the cell is, in the words of the spec's CI order (spec.toml [ci]): a
        pipeline stage (a [stage] table), a dual-rail cell (a [dual] table), a
        C-element (single-rail logic with a state table), combinational logic, or its
        class (tie, tap, fill)."""
        if self.stage is not None:
            return "pipeline-stage"
        if self.dual is not None:
            return "dual-rail"
        if self.cls == "logic":
            return "c-element" if self.sequential else "combinational"
        return self.cls

    @property
    def tie_level(self) -> int | None:
        if self.cls != "tie":
            return None
        return int(self.functions[self.outputs[0]])

    def logic(self) -> Logic:
        """The characterizer's view of a logic cell (one output).  A dual-rail cell has
        one state table per output rail instead (skald.dual.Dual)."""
        if self.cls != "logic":
            raise ValueError(f"{self.name} is a {self.cls} cell: no logic to characterize")
        if self.dual is not None:
            raise ValueError(f"{self.name} is a dual-rail cell: its logic is skald.dual.Dual(cell), "
                             f"one state table per output rail")
        if self.stage is not None:
            raise ValueError(f"{self.name} is a pipeline stage: its logic is skald.stage.Stage(cell)")
        out = self.outputs[0]
        if self.sequential:
            rows = []
            for r in self.table:
                ins, cur, nxt = (s.split() for s in r.split(":"))
                rows.append((tuple(ins), cur[0], nxt[0]))
            return Logic(tuple(self.inputs), out, self.state, tuple(rows))
        return logic_from_function(self.inputs, out, self.functions[out])

    def line(self, key: str) -> int:
        return self.lines.get(key, 1)

    def err(self, key: str, msg: str):
        raise DefError(self.path, self.line(key), msg)


def logic_from_function(inputs, output: str, function: str, state: str | None = None) -> Logic:
    """A combinational Logic whose rows are the truth table of ``function``."""
    tree = parse_function(function)
    rows = []
    for vec in product((0, 1), repeat=len(inputs)):
        v = evaluate(tree, dict(zip(inputs, vec)))
        rows.append((tuple("H" if b else "L" for b in vec), "-", "H" if v else "L"))
    return Logic(tuple(inputs), output, state or f"I{output}", tuple(rows),
                 sequential=False, function=function)


# ------------------------------------------------------------------ reading
def _key_lines(text: str) -> dict[str, int]:
    """'section.key' (and 'key' for the top level, 'section' for a table) -> line.
    A dotted table header [a.b] names 'a.b' and, if not yet seen, 'a'."""
    out, section = {}, ""
    for n, raw in enumerate(text.splitlines(), start=1):
        s = raw.split("#", 1)[0].strip()
        m = re.fullmatch(r"\[\s*([A-Za-z_][A-Za-z0-9_]*(?:\s*\.\s*[A-Za-z_][A-Za-z0-9_]*)*)\s*\]", s)
        if m:
            parts = [x.strip() for x in m.group(1).split(".")]
            section = ".".join(parts)
            for k in range(1, len(parts) + 1):
                out.setdefault(".".join(parts[:k]), n)
            continue
        m = re.match(r"([A-Za-z_][A-Za-z0-9_]*)\s*=", s)
        if m:
            out.setdefault(f"{section}.{m.group(1)}" if section else m.group(1), n)
    return out


def definition_path(name: str) -> Path:
    return CELLS_DIR / f"{name}.toml"


def names() -> list[str]:
    """Every cell of the library: each cells/<cell>.toml."""
    return sorted(p.stem for p in CELLS_DIR.glob("*.toml"))


def load(name_or_path) -> Cell:
    path = Path(name_or_path)
    if path.suffix != ".toml":
        path = definition_path(str(name_or_path))
    if not path.is_file():
        known = ", ".join(names())
        raise DefError(path, 0, f"no definition for cell {path.stem!r} (known: {known})")
    text = path.read_text()
    try:
        d = tomllib.loads(text)
    except tomllib.TOMLDecodeError as e:
        m = re.search(r"line (\d+)", str(e))
        raise DefError(path, int(m.group(1)) if m else 1, f"not TOML: {e}") from None
    lines = _key_lines(text)

    def err(key, msg):
        # the key's own line, else that of the nearest enclosing table or key
        k = key
        while k not in lines and "." in k:
            k = k.rsplit(".", 1)[0]
        raise DefError(path, lines.get(k, 1), msg)

    for k in d:
        if k not in KEYS:
            err(k, f"unknown key {k!r} (known: {', '.join(sorted(KEYS))})")
    for k in ("name", "class", "drive", "description"):
        if k not in d:
            raise DefError(path, 1, f"missing key {k!r}")
    if d["name"] != path.stem:
        err("name", f"name {d['name']!r} differs from the file name {path.stem!r}")
    if d["class"] not in CLASSES:
        err("class", f"class must be one of {', '.join(CLASSES)}, got {d['class']!r}")
    if not isinstance(d["drive"], int) or isinstance(d["drive"], bool) or d["drive"] < 1:
        err("drive", f"drive must be a positive whole number, got {d['drive']!r}")
    pins = d.get("pins", {})
    if not isinstance(pins, dict):
        err("pins", "[pins] must be a table of NAME = \"input\"|\"output\"")
    for p, direction in pins.items():
        if p in RAILS:
            err(f"pins.{p}", f"{p} is a rail; [pins] lists signal pins only")
        if direction not in DIRECTIONS:
            err(f"pins.{p}", f"pin {p}: direction must be input or output, got {direction!r}")
    c = Cell(name=d["name"], path=path, cls=d["class"], drive=d["drive"],
             description=str(d["description"]), pins=dict(pins), kit=d.get("kit"),
             kit_pins=dict(d.get("kit_pins", {})), damage=dict(d.get("damage", {})),
             dc=dict(d.get("dc", {})), lines=lines)
    lg = d.get("logic", {})
    if "dual" in d and "stage" in d:
        err("stage", "a cell is a dual-rail gate ([dual]) or a pipeline stage ([stage]), not both")
    if "stage" in d:
        if c.cls != "logic":
            err("stage", f"[stage] describes a pipeline stage of class logic; this is a {c.cls} cell")
        if "logic" in d:
            err("logic", "a pipeline stage has no [logic]: its logic is derived from [stage]")
        _read_stage(c, d["stage"], err)
    elif "dual" in d:
        if c.cls != "logic":
            err("dual", f"[dual] describes a dual-rail logic cell; this is a {c.cls} cell")
        if "logic" in d:
            err("logic", "a dual-rail cell has no [logic]: its logic is derived from [dual]")
        _read_dual(c, d["dual"], err)
    elif c.cls in ("tap", "fill"):
        if pins:
            err("pins", f"a {c.cls} cell has no signal pins")
        if lg:
            err("logic", f"a {c.cls} cell has no logic")
    else:
        _read_logic(c, lg, err)
    if c.cls == "tie":
        for k in ("load_ua", "max_drop_mv"):
            v = c.dc.get(k)
            if not isinstance(v, (int, float)) or isinstance(v, bool) or v <= 0:
                err("dc" if "dc" not in d else f"dc.{k}", f"a tie needs [dc] {k} > 0")
    elif c.dc:
        err("dc", "[dc] is the stated DC test of a tie cell only")
    if c.kit is not None:
        if not isinstance(c.kit, str) or not c.kit:
            err("kit", "kit must name a kit cell")
        if set(c.kit_pins) != set(c.pins):
            err("kit_pins", f"kit_pins must map every pin ({', '.join(c.pins)}), "
                            f"got {', '.join(c.kit_pins) or 'none'}")
    elif c.kit_pins:
        err("kit_pins", "kit_pins without kit")
    for k, v in c.damage.items():
        if k not in ("contact", "inner", "swap"):
            err(f"damage.{k}", f"unknown damage {k!r} (contact, inner, swap)")
    sw = c.damage.get("swap")
    if sw is not None and (not isinstance(sw, list) or len(sw) != 2
                           or any(p not in c.inputs for p in sw) or sw[0] == sw[1]):
        err("damage.swap", f"swap must name two different inputs of {c.name}, got {sw!r}")
    for k in ("contact", "inner"):
        if k in c.damage and not isinstance(c.damage[k], str):
            err(f"damage.{k}", f"damage {k} must name a net")
    return c


def _read_logic(c: Cell, lg: dict, err):
    if not c.outputs:
        err("pins", f"a {c.cls} cell needs an output pin")
    if c.cls == "tie":
        if c.inputs or len(c.outputs) != 1:
            err("pins", "a tie has one output and no input")
        f = lg.get(c.outputs[0])
        if f not in ("0", "1") or set(lg) != {c.outputs[0]}:
            err("logic", f"a tie's [logic] gives its output {c.outputs[0]} the function \"1\" or \"0\"")
        c.functions = {c.outputs[0]: f}
        return
    if not c.inputs:
        err("pins", "a logic cell needs an input pin")
    if "table" in lg:
        for k in ("output", "state"):
            if not isinstance(lg.get(k), str):
                err("logic", f"a state table needs [logic] {k}")
        if set(lg) != {"table", "output", "state"}:
            err("logic", "a state table takes only output, state and table")
        if lg["output"] not in c.outputs or len(c.outputs) != 1:
            err("logic.output", f"output {lg['output']!r} must be the cell's one output pin")
        rows = lg["table"]
        if not isinstance(rows, list) or not rows:
            err("logic.table", "table must be a list of rows")
        for r in rows:
            parts = r.split(":") if isinstance(r, str) else []
            if len(parts) != 3:
                err("logic.table", f"row {r!r}: expected 'inputs : state : next'")
            ins, cur, nxt = (p.split() for p in parts)
            if len(ins) != len(c.inputs) or any(v not in ("L", "H", "-") for v in ins):
                err("logic.table", f"row {r!r}: one L, H or - per input ({' '.join(c.inputs)})")
            if cur not in (["L"], ["H"], ["-"]) or nxt not in (["L"], ["H"], ["N"]):
                err("logic.table", f"row {r!r}: state L/H/- and next L/H/N")
        c.table, c.state = list(rows), lg["state"]
        lg_obj = c.logic()
        for vec in product((0, 1), repeat=len(c.inputs)):
            for q in (0, 1):
                try:
                    lg_obj.next_q(vec, q)
                except ValueError:
                    err("logic.table", f"no row for inputs {vec} with state {q}")
        return
    if set(lg) != set(c.outputs):
        err("logic", f"[logic] must give a function for each output ({', '.join(c.outputs)}) "
                     f"and nothing else, got {', '.join(lg) or 'none'}")
    for out, f in lg.items():
        try:
            tree = parse_function(str(f))
        except ValueError as e:
            err(f"logic.{out}", str(e))
        extra = names_of(tree) - set(c.inputs)
        if extra:
            err(f"logic.{out}", f"function of {out} names {', '.join(sorted(extra))}, not inputs")
    c.functions = {k: str(v) for k, v in lg.items()}
    if len(c.outputs) != 1:
        err("pins", "a logic cell has one output (the characterizer's limit)")


def _read_dual(c: Cell, dual, err):
    """[dual]: pairs [false rail, true rail] covering exactly the signal pins, both
    rails of a pair of one direction; a function of the input pairs for each output
    pair, under which each output rail is reached by some complete code."""
    if not isinstance(dual, dict):
        err("dual", "[dual] must be a table with [dual.pairs] and [dual.function]")
    for k in dual:
        if k not in DUAL_KEYS:
            err(f"dual.{k}", f"unknown key {k!r} in [dual] (known: {', '.join(DUAL_KEYS)})")
    for k in DUAL_KEYS:
        if k not in dual:
            err("dual", f"[dual] needs [dual.{k}]")
    pairs, funcs = dual["pairs"], dual["function"]
    if not isinstance(pairs, dict) or not pairs:
        err("dual.pairs", "[dual.pairs] must map each pair to [false rail, true rail]")
    if not isinstance(funcs, dict):
        err("dual.function", "[dual.function] must map each output pair to a function")
    owner: dict[str, str] = {}
    direction: dict[str, str] = {}
    for name, rails in pairs.items():
        key = f"dual.pairs.{name}"
        if not _NAME.fullmatch(name):
            err(key, f"pair name {name!r} is not a plain name")
        if name in c.pins:
            err(key, f"pair name {name} is also a pin name")
        if (not isinstance(rails, list) or len(rails) != 2 or not all(isinstance(r, str) for r in rails)
                or rails[0] == rails[1]):
            err(key, f"pair {name} must list two different pins [false rail, true rail], got {rails!r}")
        for r in rails:
            if r not in c.pins:
                err(key, f"pair {name}: {r} is not a pin of [pins] ({', '.join(c.pins)})")
            if r in owner:
                err(key, f"pin {r} is in two pairs ({owner[r]} and {name})")
            owner[r] = name
        dirs = {c.pins[r] for r in rails}
        if len(dirs) != 1:
            err(key, f"pair {name}: directions differ ({rails[0]} {c.pins[rails[0]]}, "
                     f"{rails[1]} {c.pins[rails[1]]})")
        direction[name] = dirs.pop()
    loose = [p for p in c.pins if p not in owner]
    if loose:
        err("dual.pairs", f"pins not in any pair: {', '.join(loose)} (the pairs must cover every pin)")
    ins = [p for p in pairs if direction[p] == "input"]
    outs = [p for p in pairs if direction[p] == "output"]
    if not ins:
        err("dual.pairs", "a dual-rail cell needs an input pair")
    if not outs:
        err("dual.pairs", "a dual-rail cell needs an output pair")
    nodes = {f"I{r}" for p in outs for r in pairs[p]}
    clash = sorted(nodes & set(c.pins))
    if clash:
        err("pins", f"pin {clash[0]} has the name of an output rail's state node")
    if set(funcs) != set(outs):
        err("dual.function", f"[dual.function] must give a function for each output pair "
                             f"({', '.join(outs)}) and nothing else, got {', '.join(funcs) or 'none'}")
    for out, f in funcs.items():
        key = f"dual.function.{out}"
        if not isinstance(f, str):
            err(key, f"function of {out} must be a string")
        try:
            tree = parse_function(f)
        except ValueError as e:
            err(key, str(e))
        extra = names_of(tree) - set(ins)
        if extra:
            err(key, f"function of {out} names {', '.join(sorted(extra))}, not input pairs "
                     f"({', '.join(ins)})")
        values = {evaluate(tree, dict(zip(ins, code))) for code in product((0, 1), repeat=len(ins))}
        if len(values) != 1:
            continue
        v = values.pop()
        err(key, f"function of {out} is constant {v}: rail {pairs[out][1 - v]} never rises")
    c.dual = {"pairs": {p: list(r) for p, r in pairs.items()},
              "function": {o: str(funcs[o]) for o in outs}}


def _read_stage(c: Cell, stage, err):
    """[stage]: a dual-rail pipeline stage (skald.stage): the left (input) and right
    (output) pairs [false rail, true rail], the right enable (input), the left enable
    (output), the reset (input, active low) and what the stage holds while reset; the
    six cover every pin once."""
    if not isinstance(stage, dict):
        err("stage", "[stage] must be a table (docs/cell_definition.md)")
    for k in stage:
        if k not in STAGE_KEYS:
            err(f"stage.{k}", f"unknown key {k!r} in [stage] (known: {', '.join(STAGE_KEYS)})")
    for k in STAGE_KEYS:
        if k not in stage:
            err("stage", f"[stage] needs {k}")
    want = {"left": "input", "right": "output", "right_enable": "input", "left_enable": "output",
            "reset": "input"}
    owner: dict[str, str] = {}
    for k, direction in want.items():
        key = f"stage.{k}"
        v = stage[k]
        if k in ("left", "right"):
            if (not isinstance(v, list) or len(v) != 2 or not all(isinstance(r, str) for r in v)
                    or v[0] == v[1]):
                err(key, f"{k} must list two different pins [false rail, true rail], got {v!r}")
            pins = v
        else:
            if not isinstance(v, str):
                err(key, f"{k} must name a pin, got {v!r}")
            pins = [v]
        for p in pins:
            if p not in c.pins:
                err(key, f"{k}: {p} is not a pin of [pins] ({', '.join(c.pins)})")
            if c.pins[p] != direction:
                err(key, f"{k}: {p} must be an {direction}, [pins] makes it an {c.pins[p]}")
            if p in owner:
                err(key, f"pin {p} is both {owner[p]} and {k}")
            owner[p] = k
    loose = [p for p in c.pins if p not in owner]
    if loose:
        err("stage", f"pins not named in [stage]: {', '.join(loose)} (it must cover every pin)")
    r = stage["reset_to"]
    if isinstance(r, bool) or r not in ("spacer", 0, 1):
        err("stage.reset_to", f"reset_to must be \"spacer\", 0 or 1, got {r!r}")
    nodes = {f"I{p}" for p in stage["right"]}
    clash = sorted(nodes & set(c.pins))
    if clash:
        err("pins", f"pin {clash[0]} has the name of an output rail's state node")
    c.stage = {k: (list(stage[k]) if isinstance(stage[k], list) else stage[k]) for k in STAGE_KEYS}


# ---------------------------------------------------------- cross-checks
def check_stick(c: Cell, st) -> None:
    """The definition against its stick file (skald.stick.Stick)."""
    from .stick import StickError
    sp = {p.name: p.direction for p in st.pins}
    if sp != c.pins:
        line = st.pins[0].line if st.pins else st.ports_line
        raise StickError(st.path, line, 1,
                         f"pins {_fmt(sp)} differ from the definition's {_fmt(c.pins)} "
                         f"({c.path}:{c.line('pins')})")
    if st.ports != c.ports:
        raise StickError(st.path, st.ports_line, 1,
                         f"port order {' '.join(st.ports)} differs from the definition's "
                         f"{' '.join(c.ports)} ({c.path}:{c.line('pins')})")
    if bool(st.kinds) != c.has_devices:
        raise DefError(c.path, c.line("class"),
                       f"class {c.cls} but {st.path} has {'a' if st.kinds else 'no'} device grid")
    nets = {t.text for t in st.prow + st.nrow}
    for tab in (st.m1, st.m2):
        nets |= {n.net for row in tab.values() for n in row if n is not None}
    for k in ("contact", "inner"):
        net = c.damage.get(k)
        if net is not None and net not in nets:
            raise DefError(c.path, c.line(f"damage.{k}"), f"damage {k}: {net} is no net of {st.path}")


def check_schematic(c: Cell, snapshot: Path = SNAPSHOT) -> None:
    """The definition against the Hdl21 snapshot: ports, directions, devices."""
    data = json.loads(snapshot.read_text())
    cell = next((x for x in data["cells"] if x["name"] == c.name), None)
    if cell is None:
        raise DefError(c.path, c.line("name"), f"no Hdl21 module {c.name} in {snapshot} "
                                               f"(hdl/skald_cells.py CELLS)")
    ports = [p["name"] for p in cell["ports"]]
    if ports != c.ports:
        raise DefError(c.path, c.line("pins"), f"ports {' '.join(c.ports)} differ from the schematic's "
                                               f"{' '.join(ports)} ({snapshot})")
    for p in cell["ports"]:
        want = c.pins.get(p["name"], "inout")
        if p["direction"] != want:
            raise DefError(c.path, c.line(f"pins.{p['name']}") if p["name"] in c.pins else c.line("pins"),
                           f"pin {p['name']} is {want} here but {p['direction']} in the schematic")
    if bool(cell["devices"]) != c.has_devices:
        raise DefError(c.path, c.line("class"), f"class {c.cls} but the schematic has "
                                                f"{len(cell['devices'])} devices")


def check_kit(c: Cell, kit_lib) -> None:
    """kit names a cell of the kit Liberty and kit_pins its pins (a parsed Liberty Group)."""
    if c.kit is None:
        return
    cells = {g.args[0].strip('"'): g for g in kit_lib.groups("cell")}
    if c.kit not in cells:
        raise DefError(c.path, c.line("kit"), f"kit cell {c.kit} is not in the kit Liberty")
    kpins = {p.args[0].strip('"') for p in cells[c.kit].groups("pin")}
    for ours, theirs in c.kit_pins.items():
        if theirs not in kpins:
            raise DefError(c.path, c.line("kit_pins"), f"kit_pins {ours} = {theirs}: {c.kit} has "
                                                       f"no pin {theirs} ({', '.join(sorted(kpins))})")


def _fmt(pins: dict) -> str:
    return "{" + ", ".join(f"{k} {v}" for k, v in pins.items()) + "}"


def library(check: bool = True) -> list[Cell]:
    """Every definition, read and checked against its stick file and schematic."""
    from .stick import parse
    out = []
    for n in names():
        c = load(n)
        if check:
            if not c.stick.is_file():
                raise DefError(c.path, 1, f"no stick file {c.stick}")
            check_stick(c, parse(c.stick))
            check_schematic(c)
        out.append(c)
    sticks = {p.stem for p in CELLS_DIR.glob("*.stick")}
    missing = sorted(sticks - set(names()))
    if missing:
        raise DefError(CELLS_DIR / f"{missing[0]}.toml", 0,
                       f"stick file cells/{missing[0]}.stick has no definition")
    return out


def by_class(cells: list[Cell], *classes: str) -> list[Cell]:
    return [c for c in cells if c.cls in classes]


def main(argv=None) -> int:
    from .stick import StickError
    try:
        cells = library()
    except (DefError, StickError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    for c in cells:
        what = (", ".join(f"{o} = {f}" for o, f in c.functions.items()) if c.functions
                else f"statetable ({len(c.table)} rows)" if c.table
                else "dual " + ", ".join(f"{o} = {f}" for o, f in c.dual["function"].items()) if c.dual
                else f"stage, reset to {c.stage['reset_to']}" if c.stage
                else "-")
        print(f"{c.name:<16} {c.cls:<6} x{c.drive}  pins {' '.join(c.pins) or '-':<12} {what:<22} "
              f"kit {c.kit or '-'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
