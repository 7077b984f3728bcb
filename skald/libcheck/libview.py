"""What the check reads from a Liberty file, and the guard on entry types.

Every attribute and group the check meets inside a cell must be in KNOWN,
each name with the way the check judges it.  Anything else fails the check
(``unknown entry``), so that a new kind of entry (internal_power, a timing
type other than combinational, ...) cannot pass unchecked: extend the check
and KNOWN together.
"""
from __future__ import annotations

import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from skald.liberty import Attr, Group, LibertyError, read_liberty

from .logic import (CellLogic, LogicError, StageProtocol, cell_logic, parse_expr, parse_statetable,
                    stage_problems, stage_protocol)

# (context, name) -> how the check judges the entry.  Context is the group the
# entry sits in: cell, pg_pin, leakage_power, statetable, pin:<direction>,
# timing, table.
KNOWN: dict[tuple[str, str], str] = {
    ("cell", "area"): "equals the LEF SIZE width x height",
    ("cell", "cell_leakage_power"): "mean of the simulated VDD-rail leakage over the when states",
    ("cell", "pg_pin"): "group: each a port of the extracted netlist, supply of the benches",
    ("cell", "leakage_power"): "group: value vs DC operating point, VDD rail only",
    ("cell", "statetable"): "group: gives the walk; simulated outputs must follow it",
    ("cell", "pin"): "group: a port of the netlist and a LEF pin of the same direction",
    ("cell", "cell_footprint"): "filler cells only (no signal pins): read, not simulated",
    ("cell", "dont_touch"): "filler cells only (no signal pins): read, not simulated",
    ("cell", "dont_use"): "filler cells only (no signal pins): read, not simulated",
    ("cell", "is_filler_cell"): "filler cells only: true, and the cell has no signal pins",
    ("pg_pin", "pg_type"): "primary_power / primary_ground: which bench rail",
    ("pg_pin", "voltage_name"): "in the library voltage_map; its voltage is the bench supply",
    ("leakage_power", "value"): "vs DC operating point (VDD rail) of the when state(s)",
    ("leakage_power", "when"): "selects reachable states; must select at least one",
    ("leakage_power", "related_pg_pin"): "must be the cell's primary_power pg_pin",
    ("statetable", "table"): "rows L/H/- : L/H/- : L/H/N/X; simulated outputs must follow; X only "
                             "where the cell is never driven (a pipeline stage: its rows against "
                             "its definition's, every move of the protocol from reset)",
    ("pin:input", "direction"): "matches the LEF pin's DIRECTION",
    ("pin:input", "related_power_pin"): "a primary_power pg_pin of the cell",
    ("pin:input", "related_ground_pin"): "a primary_ground pg_pin of the cell",
    ("pin:input", "capacitance"): "vs the mean of the rise and fall charge/VDD means",
    ("pin:input", "rise_capacitance"): "vs mean charge/VDD of the rising edges",
    ("pin:input", "fall_capacitance"): "vs mean charge/VDD of the falling edges",
    ("pin:input", "rise_capacitance_range"): "min vs smallest, max vs largest rising-edge charge/VDD",
    ("pin:input", "fall_capacitance_range"): "min vs smallest, max vs largest falling-edge charge/VDD",
    ("pin:input", "max_transition"): "present and positive",
    ("pin:output", "direction"): "matches the LEF pin's DIRECTION",
    ("pin:output", "related_power_pin"): "a primary_power pg_pin of the cell",
    ("pin:output", "related_ground_pin"): "a primary_ground pg_pin of the cell",
    ("pin:output", "max_capacitance"): "present and positive",
    ("pin:output", "function"): "gives the walk; simulated outputs must follow it",
    ("pin:output", "state_function"): "gives the walk; simulated outputs must follow it (a "
                                      "pipeline stage: and its definition's left enable)",
    ("pin:output", "internal_node"): "a statetable node the output follows: gives the walk; "
                                     "simulated outputs must follow it",
    ("pin:output", "timing"): "group: one per arc the logic has, and no other",
    ("pin:internal", "direction"): "internal: a statetable node",
    ("pin:internal", "internal_node"): "names a statetable node",
    ("timing", "related_pin"): "an input pin whose changes switch this output",
    ("timing", "timing_sense"): "equals the sense the logic gives; STA edge paths follow it",
    ("timing", "timing_type"): "combinational only",
    ("timing", "when"): "over the cell's other input pins; selects the group for the simulated "
                        "changes it holds at (OpenSTA set_case_analysis); groups of one arc never "
                        "both hold; beside them one group without when, the worst of theirs",
    ("timing", "sdf_cond"): "the same condition as the group's when, written for SDF",
    ("timing", "cell_rise"): "STA arrival difference vs simulated 50 % delay, output rising",
    ("timing", "cell_fall"): "STA arrival difference vs simulated 50 % delay, output falling",
    ("timing", "rise_transition"): "STA output slew vs simulated output transition, rising",
    ("timing", "fall_transition"): "STA output slew vs simulated output transition, falling",
    ("table", "index_1"): "input_net_transition: bench input slews are chosen near it",
    ("table", "index_2"): "total_output_net_capacitance: bench loads are chosen near it",
    ("table", "values"): "through STA, vs simulation at each bench point",
}
FILLER_ONLY = {"cell_footprint", "dont_touch", "dont_use", "is_filler_cell"}
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
KNOWN_VALUES = {
    ("pg_pin", "pg_type"): {"primary_power", "primary_ground"},
    ("timing", "timing_type"): {"combinational"},
    ("timing", "timing_sense"): {"positive_unate", "negative_unate", "non_unate"},
}
TEMPLATE_VARS = {"variable_1": "input_net_transition", "variable_2": "total_output_net_capacitance"}
# library units the check converts (to ns, pF, pW, V)
TIME_UNITS = {"1ns": 1.0, "1ps": 1e-3, "10ps": 1e-2, "100ps": 0.1}
CAP_UNITS = {"pf": 1.0, "ff": 1e-3}
LEAK_UNITS = {"1pW": 1.0, "1nW": 1e3, "1uW": 1e6, "1mW": 1e9, "1fW": 1e-3, "10pW": 10.0, "100pW": 100.0}
VOLT_UNITS = {"1V": 1.0, "1mV": 1e-3}


class LibertyCheckError(ValueError):
    """The Liberty file cannot be checked (unknown entry, bad value)."""


@dataclass
class Table:
    index_1: list[float]      # ns
    index_2: list[float]      # pF
    values: list[list[float]]  # ns

    def scaled(self, k: float) -> "Table":
        return Table(self.index_1, self.index_2, [[v * k for v in row] for row in self.values])


@dataclass
class Timing:
    related_pin: str
    output: str
    sense: str
    tables: dict[str, Table]
    when: str | None = None         # the group's condition; None: unconditional
    sdf_cond: str | None = None


_SDF_TERM = re.compile(r"^\s*\(?\s*([A-Za-z_]\w*)\s*==\s*1'b([01])\s*\)?\s*$")


def sdf_cond_terms(text: str) -> dict[str, int]:
    """An sdf_cond of the form 'A == 1'b1 && B == 1'b0' as {pin: value}; LogicError
    for anything else (the check reads that form only)."""
    out: dict[str, int] = {}
    for part in text.split("&&"):
        m = _SDF_TERM.match(part)
        if not m or m.group(1) in out:
            raise LogicError(f"sdf_cond {text!r}: not a conjunction of 'PIN == 1'b0|1' terms")
        out[m.group(1)] = int(m.group(2))
    return out


@dataclass
class PinInfo:
    name: str
    direction: str
    attrs: dict[str, object] = field(default_factory=dict)


@dataclass
class CellInfo:
    name: str
    area: float | None
    leakage: float | None                       # pW
    leakage_states: list[tuple[str, float, str]]  # when, pW, related_pg_pin
    power: str | None
    ground: str | None
    pins: dict[str, PinInfo]
    timings: list[Timing]
    logic: CellLogic | None
    filler: bool


@dataclass
class LibInfo:
    path: Path
    name: str
    voltage: float
    temperature: float
    thresholds: dict[str, float]
    cells: dict[str, CellInfo]
    problems: list[str]            # entry-type and consistency problems found while reading


def _line_of(text: str, start: int, word: str) -> int:
    i = text.find(word, start)
    return text.count("\n", 0, max(i, start)) + 1


def _num(v, where: str) -> float:
    try:
        return float(str(v).strip().strip('"'))
    except ValueError:
        raise LibertyCheckError(f"{where}: not a number: {v!r}") from None


def _list(v, where: str) -> list[float]:
    vals = v if isinstance(v, list) else [v]
    out = []
    for s in vals:
        for x in str(s).replace("\\\n", " ").split(","):
            if x.strip():
                out.append(_num(x, where))
    return out


def _unit(lib: Group, attr: str, table: dict, path: Path) -> float:
    v = lib.attr(attr)
    if isinstance(v, list):
        v = "".join(x.strip() for x in v[1:]) if len(v) == 2 and v[0].strip() == "1" else None
    if v is None or v not in table:
        raise LibertyCheckError(f"{path}: {attr} {lib.attr(attr)!r} is not one the check converts "
                                f"({sorted(table)})")
    return table[v]


def _definition_file(cell: str, dirs) -> Path | None:
    for d in dirs:
        p = Path(d) / f"{cell}.toml"
        if p.is_file():
            return p
    return None


def definition_pairs(cell: str, dirs=None) -> list[tuple[str, str]]:
    """The input rail pairs of a dual-rail cell from its definition (cells/<cell>.toml,
    [dual]; or the first <cell>.toml of ``dirs``); none for a cell without one (the
    Liberty does not say which pins pair up)."""
    from skald import cells as D
    if dirs is None:
        if not D.definition_path(cell).is_file():
            return []
        c = D.load(cell)
    else:
        p = _definition_file(cell, dirs)
        if p is None:
            return []
        c = D.load(p)
    if c.dual is None:
        return []
    return [tuple(r) for r in c.dual["pairs"].values() if c.pins.get(r[0]) == "input"]


CELLS_DIR = Path(__file__).resolve().parents[2] / "cells"


def definition_stage(cell: str, dirs=None) -> StageProtocol | None:
    """The protocol of a pipeline stage from its definition's [stage] table
    (cells/<cell>.toml, or the first <cell>.toml of ``dirs``), read here from the
    TOML; None for a cell without one.  LogicError for a [stage] table it cannot use."""
    p = _definition_file(cell, [CELLS_DIR] if dirs is None else dirs)
    if p is None:
        return None
    try:
        d = tomllib.loads(p.read_text())
    except tomllib.TOMLDecodeError as e:
        raise LogicError(f"{p}: not TOML: {e}") from None
    if "stage" not in d:
        return None
    return stage_protocol(d["stage"])


def lookups(dirs=None) -> dict:
    """The ``pairs`` and ``stage`` arguments of read() for definitions in ``dirs``
    (None: cells/)."""
    if dirs is None:
        return {"pairs": definition_pairs, "stage": definition_stage}
    dirs = [Path(d) for d in dirs]
    return {"pairs": lambda c: definition_pairs(c, dirs), "stage": lambda c: definition_stage(c, dirs)}


def read(path: Path, pairs=definition_pairs, stage=definition_stage) -> LibInfo:
    """Read the Liberty at ``path`` for the check.  Structural problems
    (unknown entries, bad values, arcs or states the logic does not have, an X
    of a statetable that the cell's moves reach, a stage's logic that is not its
    definition's) are collected in ``problems``; an unreadable file raises
    LibertyCheckError.  ``pairs(cell)`` gives the input rail pairs of a
    dual-rail cell (four-phase protocol), ``stage(cell)`` the protocol of a
    pipeline stage, by default from its definition."""
    path = Path(path)
    text = path.read_text()
    try:
        lib = read_liberty(path)
    except LibertyError as e:           # names the file and line
        raise LibertyCheckError(str(e)) from None
    except ValueError as e:
        raise LibertyCheckError(f"{path}: {e}") from None
    tu = _unit(lib, "time_unit", TIME_UNITS, path)
    cu = _unit(lib, "capacitive_load_unit", CAP_UNITS, path)
    lu = _unit(lib, "leakage_power_unit", LEAK_UNITS, path)
    vu = _unit(lib, "voltage_unit", VOLT_UNITS, path)
    if tu != 1.0 or cu != 1.0:
        raise LibertyCheckError(f"{path}: the check reads tables in ns and pF only "
                                f"(time_unit {lib.attr('time_unit')}, capacitive_load_unit "
                                f"{lib.attr('capacitive_load_unit')})")
    th = {}
    for k in ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
              "output_threshold_pct_fall", "slew_lower_threshold_pct_rise",
              "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_rise",
              "slew_upper_threshold_pct_fall", "slew_derate_from_library"):
        v = lib.attr(k)
        if v is None:
            raise LibertyCheckError(f"{path}: library attribute {k} missing")
        th[k] = _num(v, f"{path}: {k}")
    if th["slew_derate_from_library"] != 1.0:
        raise LibertyCheckError(f"{path}: slew_derate_from_library {th['slew_derate_from_library']}"
                                f": the check compares raw threshold times and needs 1")
    vmap = {}
    for it in lib.items:
        if isinstance(it, Attr) and it.name == "voltage_map" and isinstance(it.value, list):
            vmap[it.value[0].strip()] = _num(it.value[1], f"{path}: voltage_map") * vu
    volt = _num(lib.attr("nom_voltage"), f"{path}: nom_voltage") * vu
    temp = _num(lib.attr("nom_temperature"), f"{path}: nom_temperature")
    templates = {}
    for g in lib.groups("lu_table_template"):
        templates[g.args[0]] = g
    problems: list[str] = []
    cells = {}
    for cg in lib.groups("cell"):
        name = cg.args[0].strip('"')
        start = text.find(f"cell ({name})")
        if start < 0:
            start = text.find(name)
        where = f"{path}: cell {name}"
        probs: list[str] = []

        def bad(msg, word=None):
            ln = _line_of(text, start, word) if word else _line_of(text, start, name)
            probs.append(f"{path}:{ln}: cell {name}: {msg}")

        def guard(g: Group, ctx: str, label: str):
            for it in g.items:
                if (ctx, it.name) not in KNOWN:
                    kind = "group" if isinstance(it, Group) else "attribute"
                    bad(f"{label}: unknown {kind} '{it.name}' (the check does not know how to "
                        f"check it: extend skald.libcheck)", it.name)
                    continue
                allowed = KNOWN_VALUES.get((ctx, it.name))
                if allowed and isinstance(it, Attr) and str(it.value).strip('"') not in allowed:
                    bad(f"{label}: {it.name} '{it.value}' is not one the check knows "
                        f"({sorted(allowed)})", it.name)

        guard(cg, "cell", "cell")
        pins: dict[str, PinInfo] = {}
        pg = {}
        for g in cg.groups("pg_pin"):
            guard(g, "pg_pin", f"pg_pin {g.args[0]}")
            pg[g.args[0]] = (str(g.attr("pg_type")), str(g.attr("voltage_name")))
        powers = [p for p, (t, _) in pg.items() if t == "primary_power"]
        grounds = [p for p, (t, _) in pg.items() if t == "primary_ground"]
        for p, (t, vn) in pg.items():
            if vn not in vmap:
                bad(f"pg_pin {p}: voltage_name {vn} not in the library voltage_map", "voltage_name")
            elif t == "primary_power" and abs(vmap[vn] - volt) > 1e-9:
                bad(f"pg_pin {p}: voltage_map {vn} = {vmap[vn]} V, nom_voltage {volt} V")
            elif t == "primary_ground" and vmap[vn] != 0:
                bad(f"pg_pin {p}: ground voltage_map {vn} = {vmap[vn]} V, not 0")
        timings: list[Timing] = []
        table_groups = []
        for g in cg.groups("pin"):
            pname = g.args[0].strip('"')
            pi = PinInfo(pname, str(g.attr("direction", "")).strip('"'))
            if pi.direction not in ("input", "output", "internal"):
                bad(f"pin {pname}: direction '{pi.direction}' (the check knows input, output, "
                    f"internal)", f"pin ({pname})")
            else:
                guard(g, f"pin:{pi.direction}", f"{pi.direction} pin {pname}")
            for it in g.items:
                if isinstance(it, Attr):
                    pi.attrs[it.name] = it.value
            pins[pname] = pi
            for rel in ("related_power_pin", "related_ground_pin"):
                v = g.attr(rel)
                want = powers if rel == "related_power_pin" else grounds
                if v is not None and v not in want:
                    bad(f"pin {pname}: {rel} {v} is not a {'power' if 'power' in rel else 'ground'} "
                        f"pg_pin ({want})", rel)
            for tg in g.groups("timing"):
                rel = str(tg.attr("related_pin", "")).strip('"')
                guard(tg, "timing", f"pin {pname} timing from {rel}")
                tabs = {}
                for tb in tg.groups():
                    if tb.name not in TABLES:
                        continue
                    guard(tb, "table", f"pin {pname} timing from {rel} {tb.name}")
                    tmpl = templates.get(tb.args[0] if tb.args else "")
                    if tmpl is None:
                        bad(f"pin {pname} timing from {rel} {tb.name}: no lu_table_template "
                            f"{tb.args}", tb.name)
                        continue
                    for var, want in TEMPLATE_VARS.items():
                        if str(tmpl.attr(var)) != want:
                            bad(f"template {tb.args[0]}: {var} {tmpl.attr(var)} (the check knows "
                                f"{want} only)", tb.name)
                    i1 = _list(tb.attr("index_1") or tmpl.attr("index_1"), where)
                    i2 = _list(tb.attr("index_2") or tmpl.attr("index_2"), where)
                    vals = _list(tb.attr("values"), where)
                    if len(vals) != len(i1) * len(i2):
                        bad(f"pin {pname} timing from {rel} {tb.name}: {len(vals)} values for "
                            f"{len(i1)}x{len(i2)} indices", tb.name)
                        continue
                    rows = [vals[k * len(i2):(k + 1) * len(i2)] for k in range(len(i1))]
                    tabs[tb.name] = Table(i1, i2, rows)
                    table_groups.append(tb.name)
                when, sdf = tg.attr("when"), tg.attr("sdf_cond")
                when = None if when is None else str(when).strip('"')
                sdf = None if sdf is None else str(sdf).strip('"')
                if sdf is not None and when is None:
                    bad(f"pin {pname} timing from {rel}: sdf_cond without when", "sdf_cond")
                timings.append(Timing(rel, pname, str(tg.attr("timing_sense", "")), tabs, when, sdf))
        signal = {p: pi for p, pi in pins.items() if pi.direction in ("input", "output")}
        filler = not signal
        for a in FILLER_ONLY:
            if cg.attr(a) is not None and not filler:
                bad(f"{a} on a cell with signal pins (the check knows it on filler cells only)", a)
        if cg.attr("is_filler_cell") is not None and str(cg.attr("is_filler_cell")) != "true":
            bad(f"is_filler_cell {cg.attr('is_filler_cell')} (the check knows 'true' only)")
        leak_states = []
        for g in cg.groups("leakage_power"):
            guard(g, "leakage_power", "leakage_power")
            when = g.attr("when")
            val = g.attr("value")
            if when is None or val is None:
                bad(f"leakage_power without when or value (when={when}, value={val})", "leakage_power")
                continue
            leak_states.append((str(when).strip('"'), _num(val, where) * lu,
                                str(g.attr("related_pg_pin", ""))))
        logic = None
        if not filler:
            try:
                logic = _logic(cg, pins, pairs(name), stage(name))
                logic.reachable()             # an X the moves reach: no logic to walk
            except LogicError as e:
                bad(f"logic: {e}")
                logic = None
            else:
                for prob in stage_problems(logic):
                    bad(prob, "statetable")
        area = cg.attr("area")
        cl = cg.attr("cell_leakage_power")
        cells[name] = CellInfo(name, _num(area, where) if area is not None else None,
                               _num(cl, where) * lu if cl is not None else None, leak_states,
                               powers[0] if len(powers) == 1 else None,
                               grounds[0] if len(grounds) == 1 else None,
                               pins, timings, logic, filler)
        if len(powers) != 1 or len(grounds) != 1:
            bad(f"expected one primary_power and one primary_ground pg_pin, found {powers} / {grounds}")
        problems.extend(probs)
    return LibInfo(path, lib.args[0], volt, temp, th, cells, problems)


def _logic(cg: Group, pins: dict[str, PinInfo], pairs=(), stage=None) -> CellLogic:
    inputs = [p for p, pi in pins.items() if pi.direction == "input"]
    outs = {}
    for p, pi in pins.items():
        if pi.direction != "output":
            continue
        given = [v for v in (pi.attrs.get(k) for k in ("function", "state_function", "internal_node"))
                 if v is not None]
        if len(given) != 1:
            raise LogicError(f"output {p} needs exactly one of function / state_function / internal_node")
        outs[p] = str(given[0]).strip('"')
    sts = cg.groups("statetable")
    table = None
    if len(sts) > 1:
        raise LogicError("more than one statetable")
    if sts:
        g = sts[0]
        if len(g.args) != 2 or g.attr("table") is None:
            raise LogicError(f"statetable {g.args}: expected (\"inputs\", \"nodes\") and a table")
        table = parse_statetable(g.args[0].strip('"'), g.args[1].strip('"'), str(g.attr("table")))
        for p, pi in pins.items():
            if pi.direction == "internal":
                node = str(pi.attrs.get("internal_node", p)).strip('"')
                if node not in table.nodes:
                    raise LogicError(f"internal pin {p}: internal_node {node} not a statetable node")
    for p, pi in pins.items():
        node = pi.attrs.get("internal_node")
        if pi.direction == "output" and node is not None:
            if table is None or str(node).strip('"') not in table.nodes:
                raise LogicError(f"output {p}: internal_node {node} is not a statetable node")
    for p, t in outs.items():
        parse_expr(t)
    return cell_logic(inputs, outs, table, pairs, stage)


def when_states(logic: CellLogic, when: str) -> list:
    """Reachable states in which ``when`` (over inputs and outputs) holds."""
    e = parse_expr(when)
    names = set(logic.inputs) | set(logic.outputs)
    unknown = e.names - names
    if unknown:
        raise LogicError(f"when {when!r} uses {sorted(unknown)}, not a pin")
    out = []
    for st in logic.reachable():
        vals = dict(zip(logic.inputs, st[0]))
        vals.update(logic.output_values(st))
        if e.eval(vals):
            out.append(st)
    return out


def read_lef_macros(path: Path) -> dict[str, dict]:
    """MACRO name -> {'size': (w, h), 'pins': {name: (direction, use)}} from a LEF, read
    whole by skald.lef.parse_lef (a LEF cut or garbled raises LibertyCheckError naming
    the file and line)."""
    from skald.lef import parse_lef
    try:
        macros = parse_lef(Path(path).read_text(), str(path))
    except ValueError as e:
        raise LibertyCheckError(str(e)) from None
    return {m: {"size": v["size"],
                "pins": {p: (pr.get("DIRECTION", ""), pr.get("USE", "SIGNAL")) for p, pr in v["pin_props"].items()}}
            for m, v in macros.items()}
