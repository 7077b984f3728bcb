"""Liberty files for Skald: write them from characterization JSON, read them,
and compare two of them.

Units written: time ns, capacitance pF, voltage V, current uA, leakage pW.
Delay thresholds 50 %; slew thresholds 20/80 % with slew_derate_from_library 1
(table transitions are the raw 20-80 % times, as measured by skald.char).

CLI::

    python3 -m skald.liberty write --json build/char/skald_c2_1/typ.json \
        --area skald_c2_1=19.3536 --fill skald_fill_1=2.4192 -o lib/skald_typ_1p20V_25C.lib
    python3 -m skald.liberty compare A.lib B.lib     # exit 1 on mismatch

Only the standard library is used, so ``python3 skald/liberty.py ...`` works too.

A dual-rail arc (input rail -> output rail) that more than one complete input code
switches (characterization JSON arc with ``codes``) is written as one timing group
per code for the rising output, its ``when`` and ``sdf_cond`` the other input rails
at the code's values (the rail rises last, the other pairs valid), followed by a
default group without ``when`` holding the worst (largest) of the codes at each table
point: cell_rise and rise_transition over the codes, and cell_fall and
fall_transition, measured once per code too (a fall happens with the other pairs back
at spacer, the code held inside the cell, which no condition on the pins can name).
A tool that takes one table per pin pair takes the default.  OpenSTA 3.1.0 without
case analysis times the worst of all the groups (the default); with the other
inputs set by set_case_analysis it takes the group whose when holds and disables
the default, and with every condition false it takes the default alone
(skald.libcheck selects each group so).

A dual-rail pipeline stage (skald.stage, characterization JSON with ``output_nodes``)
is one statetable over its inputs with a node per output rail (``I<rail>``, next
states L, H, N and X where the stage leaves a rail undefined: a token rail reset with
RE low); each node is an internal pin, each rail names its node by internal_node and
the left enable is a state_function of the nodes (as the kit's sg13g2_lgcp_1 writes
GCLK over its internal pin).  OpenSTA 3.1.0 reads X as a next state (an unknown value
such as Q is warned about).  Every arc is combinational, the reset's (RN -> R0, R1,
LE) included: clear/preset arcs belong to ff/latch groups and OpenSTA times them only
with sta_preset_clear_arcs_enabled set, while a combinational arc with its one measured
edge (cell_fall or cell_rise only) and its sense is timed by default.
"""
from __future__ import annotations

import argparse
import json
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

# --------------------------------------------------------------------- writer

TABLE_GROUPS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def _num(x: float) -> str:
    """Compact number text (7 significant digits)."""
    if x == 0:
        return "0"
    return f"{x:.7g}"


def _q(s: str) -> str:
    return '"' + s + '"'


class _W:
    def __init__(self):
        self.lines: list[str] = []
        self.depth = 0

    def line(self, s: str = ""):
        self.lines.append("  " * self.depth + s if s else "")

    def open(self, head: str):
        self.line(head + " {")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.line("}")

    def attr(self, name, value):
        self.line(f"{name} : {value};")

    def text(self):
        return "\n".join(self.lines) + "\n"


def _template_name(n1: int, n2: int) -> str:
    return f"skald_delay_{n1}x{n2}"


def _table(w: _W, group: str, template: str, idx1, idx2, values):
    w.open(f"{group} ({template})")
    w.line(f"index_1 ({_q(', '.join(_num(x) for x in idx1))});")
    w.line(f"index_2 ({_q(', '.join(_num(x) for x in idx2))});")
    rows = [_q(", ".join(_num(x) for x in row)) for row in values]
    w.line("values ( \\")
    for i, r in enumerate(rows):
        w.line("  " + r + (", \\" if i < len(rows) - 1 else " \\"))
    w.line(");")
    w.close()


def _edge_of(table: str) -> str:
    """'rise' or 'fall': the output edge of a table group."""
    return "rise" if "rise" in table else "fall"


def _conditioned(rec: dict) -> set[str]:
    """The output edges a code record's when selects: the rise (its when is the other
    inputs' values while the rail rises last); a fall happens with the other pairs at
    spacer, its code held inside the cell, which no when over the pins can name."""
    if not rec.get("when") or not rec.get("sdf_cond"):
        raise ValueError(f"code {rec.get('code')}: no when / sdf_cond")
    return {"rise"}


def _code_text(code: dict) -> str:
    return ", ".join(f"{p} = {v}" for p, v in code.items())


def _pg_pins(w: _W, power: str, ground: str):
    w.open(f"pg_pin ({power})")
    w.attr("pg_type", "primary_power")
    w.attr("voltage_name", power)
    w.close()
    w.open(f"pg_pin ({ground})")
    w.attr("pg_type", "primary_ground")
    w.attr("voltage_name", ground)
    w.close()


def _logic_cell(w: _W, d: dict, area: float, power: str, ground: str):
    lg = d["logic"]
    tmpl = _template_name(len(d["index_1"]), len(d["index_2"]))
    w.open(f"cell ({d['cell']})")
    w.attr("area", _num(area))
    w.attr("cell_leakage_power", _num(d["cell_leakage_power"]))
    _pg_pins(w, power, ground)
    for lk in d["leakage"]:
        w.open("leakage_power ()")
        w.attr("value", _num(lk["value"]))
        w.attr("when", _q(lk["when"]))
        w.attr("related_pg_pin", power)
        w.close()
    # several outputs (a dual-rail cell): one statetable node per output, named by the
    # output's internal_node; a pipeline stage (skald.stage: "output_nodes"): a node per
    # output rail, each an internal pin, the rails naming theirs by internal_node and the
    # other outputs a state_function of the nodes; one output: its state (internal pin)
    # or its function
    multi = "outputs" in lg
    nodes_of = lg.get("output_nodes") if multi else None
    if lg["sequential"]:
        rows = lg["statetable"]
        nodes = " ".join(lg["states"]) if multi else lg["state"]
        w.open(f"statetable ({_q(' '.join(lg['inputs']))}, {_q(nodes)})")
        w.line("table : " + _q(", \\\n".join(
            ("  " * (w.depth + 4) if i else "") + r for i, r in enumerate(rows))) + ";")
        w.close()
        for node in ([lg["state"]] if not multi else lg["states"] if nodes_of is not None else []):
            w.open(f"pin ({node})")
            w.attr("direction", "internal")
            w.attr("internal_node", _q(node))
            w.close()
    for pin in lg["inputs"]:
        p = d["pins"][pin]
        w.open(f"pin ({pin})")
        w.attr("direction", "input")
        w.attr("related_power_pin", power)
        w.attr("related_ground_pin", ground)
        w.attr("capacitance", _num(p["capacitance"]))
        w.attr("rise_capacitance", _num(p["rise_capacitance"]))
        w.line(f"rise_capacitance_range ({', '.join(_num(x) for x in p['rise_capacitance_range'])});")
        w.attr("fall_capacitance", _num(p["fall_capacitance"]))
        w.line(f"fall_capacitance_range ({', '.join(_num(x) for x in p['fall_capacitance_range'])});")
        w.attr("max_transition", _num(p["max_transition"]))
        w.close()
    outs = lg["outputs"] if multi else [lg["output"]]
    for k, out in enumerate(outs):
        w.open(f"pin ({out})")
        w.attr("direction", "output")
        w.attr("related_power_pin", power)
        w.attr("related_ground_pin", ground)
        if nodes_of is not None:
            if out in nodes_of:
                w.attr("internal_node", _q(nodes_of[out]))
            elif out in lg.get("state_functions", {}):
                w.attr("state_function", _q(lg["state_functions"][out]))
            else:
                raise ValueError(f"{d['cell']}: output {out} follows no statetable node and has no "
                                 f"state_function")
        elif multi:
            w.attr("internal_node", _q(lg["states"][k]))
        elif lg["sequential"]:
            w.attr("state_function", _q(lg["state"]))
        else:
            w.attr("function", _q(lg["function"]))
        if "max_capacitance" in d["pins"][out]:
            w.attr("max_capacitance", _num(d["pins"][out]["max_capacitance"]))
        for arc in d["arcs"]:
            if arc["pin"] != out:
                continue
            codes = arc.get("codes") or []
            for rec in codes:
                # one group per code for each edge the code's inputs select (the rise)
                tabs = [g for g in TABLE_GROUPS if g in rec and _edge_of(g) in _conditioned(rec)]
                if not tabs:
                    continue
                w.line(f"/* {arc['related_pin']} -> {out} {', '.join(sorted({_edge_of(g) for g in tabs}))} "
                       f"through code {_code_text(rec['code'])} */")
                w.open("timing ()")
                w.attr("related_pin", _q(arc["related_pin"]))
                w.attr("sdf_cond", _q(rec["sdf_cond"]))
                w.attr("timing_sense", arc["timing_sense"])
                w.attr("timing_type", "combinational")
                w.attr("when", _q(rec["when"]))
                for g in tabs:
                    _table(w, g, tmpl, d["index_1"], d["index_2"], rec[g])
                w.close()
            if codes:
                w.line(f"/* {arc['related_pin']} -> {out} default (no when): the worst of the "
                       f"{len(codes)} codes at each table point */")
            w.open("timing ()")
            w.attr("related_pin", _q(arc["related_pin"]))
            w.attr("timing_sense", arc["timing_sense"])
            w.attr("timing_type", "combinational")
            for g in TABLE_GROUPS:
                if g in arc:
                    _table(w, g, tmpl, d["index_1"], d["index_2"], arc[g])
            w.close()
        w.close()
    w.close()


def _fill_cell(w: _W, name: str, area: float, power: str, ground: str, kind: str = "fill"):
    """Physical-only cell (a fill, or a tap: ``kind``): no signal pins, never used by
    synthesis or placement optimisation; fills are inserted by the filler step."""
    w.open(f"cell ({name})")
    w.attr("area", _num(area))
    w.attr("cell_footprint", _q(kind))
    w.attr("cell_leakage_power", "0")
    w.attr("dont_touch", "true")
    w.attr("dont_use", "true")
    if kind == "fill":
        w.attr("is_filler_cell", "true")
    _pg_pins(w, power, ground)
    w.close()


def write_liberty(char_jsons: list[dict], areas: dict[str, float], fills: dict[str, float],
                  power="VDD", ground="VSS", corner: dict | None = None,
                  physical: dict[str, str] | None = None) -> str:
    """Liberty text for one corner.  All JSONs must be of the same corner and
    share thresholds; ``areas`` gives every characterized cell's area (um2).

    Leakage convention (stated in the library comment too): every
    ``leakage_power`` value and ``cell_leakage_power`` is the power the VDD
    rail supplies in a DC state, VDD * I(VDD); what flows through the input
    pins is not counted."""
    if not char_jsons and corner is None:
        raise ValueError("need at least one characterized cell or a corner")
    corner = corner or char_jsons[0]["corner"]
    for d in char_jsons:
        if d["corner"]["lib_name"] != corner["lib_name"]:
            raise ValueError(f"{d['cell']} is of corner {d['corner']['lib_name']}, "
                             f"not {corner['lib_name']}")
        if d["cell"] not in areas:
            raise ValueError(f"no area given for {d['cell']}")
    th = char_jsons[0]["thresholds"] if char_jsons else {
        "input_threshold_pct": 50, "output_threshold_pct": 50, "slew_lower_threshold_pct": 20,
        "slew_upper_threshold_pct": 80, "slew_derate_from_library": 1.0}
    name = corner["lib_name"]
    w = _W()
    w.open(f"library ({name})")
    w.attr("comment", _q("Skald standard cells for IHP SG13G2; characterized with skald.char "
                         "(ngspice, input edges shaped as a kit inverter's output); leakage is the power of the VDD rail "
                         "alone, VDD * I(VDD), input pin currents not counted; a dual-rail arc that more than "
                         "one input code switches has a timing group per code for its rising output (when and "
                         "sdf_cond: the other input rails at the code's values) and a default group without "
                         "when holding the worst of the codes at each table point, rise and fall (a fall "
                         "happens with the other pairs at spacer, its code held inside the cell)"))
    w.attr("delay_model", "table_lookup")
    w.attr("technology", "cmos")
    w.attr("time_unit", _q("1ns"))
    w.attr("voltage_unit", _q("1V"))
    w.attr("current_unit", _q("1uA"))
    w.attr("pulling_resistance_unit", _q("1kohm"))
    w.attr("leakage_power_unit", _q("1pW"))
    w.line("capacitive_load_unit (1, pf);")
    for edge in ("rise", "fall"):
        w.attr(f"input_threshold_pct_{edge}", _num(th["input_threshold_pct"]))
        w.attr(f"output_threshold_pct_{edge}", _num(th["output_threshold_pct"]))
        w.attr(f"slew_lower_threshold_pct_{edge}", _num(th["slew_lower_threshold_pct"]))
        w.attr(f"slew_upper_threshold_pct_{edge}", _num(th["slew_upper_threshold_pct"]))
    w.attr("slew_derate_from_library", _num(th["slew_derate_from_library"]))
    w.attr("nom_process", _num(corner["process"]))
    w.attr("nom_temperature", _num(corner["temperature"]))
    w.attr("nom_voltage", _num(corner["voltage"]))
    w.attr("default_cell_leakage_power", "0")
    w.attr("default_fanout_load", "1")
    w.attr("default_inout_pin_cap", "0.003")
    w.attr("default_input_pin_cap", "0.003")
    w.attr("default_output_pin_cap", "0")
    w.attr("default_leakage_power_density", "0")
    w.line(f"voltage_map ({power}, {_num(corner['voltage'])});")
    w.line(f"voltage_map ({ground}, 0);")
    w.open(f"operating_conditions ({name})")
    w.attr("process", _num(corner["process"]))
    w.attr("temperature", _num(corner["temperature"]))
    w.attr("voltage", _num(corner["voltage"]))
    w.attr("tree_type", "balanced_tree")
    w.close()
    w.attr("default_operating_conditions", name)
    done = set()
    for d in char_jsons:
        if not d["arcs"]:
            continue     # a tie: no table
        key = (len(d["index_1"]), len(d["index_2"]))
        if key in done:
            continue
        done.add(key)
        w.open(f"lu_table_template ({_template_name(*key)})")
        w.attr("variable_1", "input_net_transition")
        w.attr("variable_2", "total_output_net_capacitance")
        w.line(f"index_1 ({_q(', '.join(_num(x) for x in d['index_1']))});")
        w.line(f"index_2 ({_q(', '.join(_num(x) for x in d['index_2']))});")
        w.close()
    for d in sorted(char_jsons, key=lambda d: d["cell"]):
        _logic_cell(w, d, areas[d["cell"]], power, ground)
    for fname in sorted(fills):
        _fill_cell(w, fname, fills[fname], power, ground, (physical or {}).get(fname, "fill"))
    w.close()
    return w.text()


# --------------------------------------------------------------------- parser

@dataclass
class Attr:
    name: str
    value: object          # str for simple attributes, list[str] for complex ones
    complex: bool = False


@dataclass
class Group:
    name: str
    args: list[str]
    items: list = field(default_factory=list)

    def groups(self, name=None):
        return [i for i in self.items if isinstance(i, Group) and (name is None or i.name == name)]

    def attr(self, name, default=None):
        for i in self.items:
            if isinstance(i, Attr) and i.name == name:
                return i.value
        return default


class LibertyError(ValueError):
    """A Liberty text that cannot be read whole: the reason names the file and line."""


_TOKEN = re.compile(r'''\s+|/\*.*?\*/|//[^\n]*|\\\n|"((?:[^"\\\n]|\\.|\\\n)*)"|([^\s(){}:;,"]+)|([(){}:;,])''', re.S)

# Attributes whose every value is a number (simple attributes: the value; complex ones:
# every comma-separated item of every argument), and complex attributes whose argument
# at an index is a number.  A value that is no number where one belongs is refused.
NUMERIC_SIMPLE = {
    "area", "capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance",
    "min_capacitance", "max_transition", "min_transition", "cell_leakage_power",
    "nom_process", "nom_temperature", "nom_voltage", "process", "temperature", "voltage",
    "fanout_load", "max_fanout", "slew_derate_from_library",
    "input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
    "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "default_cell_leakage_power", "default_fanout_load", "default_inout_pin_cap",
    "default_input_pin_cap", "default_output_pin_cap", "default_leakage_power_density",
    "default_max_capacitance", "default_max_fanout", "default_max_transition",
}
NUMERIC_IN_GROUP = {"value": {"leakage_power"}}      # numeric only inside these groups
NUMERIC_COMPLEX = {"index_1", "index_2", "index_3", "values", "rise_capacitance_range",
                   "fall_capacitance_range"}
NUMERIC_ARG = {"voltage_map": 1, "capacitive_load_unit": 0}
_NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def _tokens(text: str, source: str):
    """(kind, value, line) of each token: 'str' (a quoted string, unquoted), 'word' or
    'p' (punctuation).  LibertyError on text no token reads (an unterminated string or
    comment)."""
    pos, line = 0, 1
    while pos < len(text):
        m = _TOKEN.match(text, pos)
        if text.startswith("/*", pos) and (not m or not m.group(0).endswith("*/")):
            raise LibertyError(f"{source}:{line}: an unterminated comment: {text[pos:pos + 40]!r}")
        if not m:
            what = "an unterminated string" if text[pos] == '"' else "text no Liberty token reads"
            raise LibertyError(f"{source}:{line}: {what}: {text[pos:pos + 40]!r}")
        if m.group(1) is not None:
            yield ("str", m.group(1).replace("\\\n", "\n"), line)
        elif m.group(2) is not None:
            yield ("word", m.group(2), line)
        elif m.group(3) is not None:
            yield ("p", m.group(3), line)
        line += m.group(0).count("\n")
        pos = m.end()


def _check_numbers(a: "Attr", group: "Group", line: int, source: str):
    """LibertyError when ``a`` holds a value that is no number where a number belongs."""
    def bad(v):
        raise LibertyError(f"{source}:{line}: {a.name} in {group.name}({', '.join(group.args)}): "
                           f"{v!r} is not a number")
    if not a.complex:
        if a.name in NUMERIC_SIMPLE or group.name in NUMERIC_IN_GROUP.get(a.name, ()):
            if not _NUMBER.match(str(a.value).strip()):
                bad(a.value)
        return
    if a.name in NUMERIC_COMPLEX:
        if not a.value:
            raise LibertyError(f"{source}:{line}: {a.name} in {group.name}({', '.join(group.args)}): "
                               f"no value")
        for arg in a.value:
            for x in arg.replace("\\\n", " ").split(","):
                if not _NUMBER.match(x.strip()):
                    bad(x.strip() if x.strip() else arg)
    elif a.name in NUMERIC_ARG:
        k = NUMERIC_ARG[a.name]
        if len(a.value) <= k or not _NUMBER.match(a.value[k].strip()):
            bad(a.value[k] if len(a.value) > k else a.value)


def _check_table(g: "Group", line: int, source: str):
    """A group with values and its own index_1 (and index_2): as many rows as index_1
    has points (one row without index_2), each as many items as index_2 has."""
    vals = g.attr("values")
    i1, i2 = g.attr("index_1"), g.attr("index_2")
    if not isinstance(vals, list) or not isinstance(i1, list) or g.attr("index_3") is not None:
        return
    n1 = len(i1[0].split(","))
    rows = [len(r.split(",")) for r in vals]
    if isinstance(i2, list):
        n2 = len(i2[0].split(","))
        want = [n2] * n1
    else:
        want = [n1]
    if rows != want:
        raise LibertyError(f"{source}:{line}: {g.name}({', '.join(g.args)}): values rows of {rows} "
                           f"items, the indices want {want}")


def parse_liberty(text: str, source: str = "<text>") -> Group:
    """The library group of a Liberty text.  The text must be read whole: braces that
    do not balance, a group or attribute cut off (the file ends inside it), an
    unterminated string or comment, an attribute without its ';', anything but one
    library group at the top, and a value that is no number where a number belongs
    (NUMERIC_*; a table whose values do not fill its own indices) raise LibertyError
    naming ``source`` and the line."""
    toks = list(_tokens(text, source))
    i = 0
    end_line = text.count("\n") + 1

    def peek():
        return toks[i] if i < len(toks) else (None, None, end_line)

    def where():
        return f"{source}:{peek()[2]}"

    def take(kind=None, val=None, what=""):
        nonlocal i
        if i >= len(toks):
            raise LibertyError(f"{source}:{end_line}: the file ends inside {what or 'a statement'}")
        t = toks[i]
        if (kind and t[0] != kind) or (val and t[1] != val):
            raise LibertyError(f"{source}:{t[2]}: expected {val or kind}"
                               f"{' in ' + what if what else ''}, got {t[1]!r}")
        i += 1
        return t

    def body(group: Group, opened: int):
        inside = f"group {group.name}({', '.join(group.args)}) opened at line {opened}"
        while True:
            k, v, ln = peek()
            if k is None:
                if group.name == "<root>":
                    return
                raise LibertyError(f"{source}:{end_line}: the file ends inside {inside}")
            if (k, v) == ("p", "}"):
                if group.name == "<root>":
                    raise LibertyError(f"{source}:{ln}: '}}' closes no group")
                take()
                return
            name = take("word", what=inside)[1]
            if group.name == "<root>":
                top_lines.append(ln)
            k, v, _ = peek()
            if (k, v) == ("p", ":"):
                take()
                parts = []
                while peek()[:2] != ("p", ";"):
                    if peek()[0] is None or peek()[0] == "p":
                        raise LibertyError(f"{where()}: attribute {name} (line {ln}) "
                                           + ("cut off: the file ends" if peek()[0] is None else
                                              f"ends in {peek()[1]!r}, not ';'"))
                    parts.append(take()[1])
                take()
                if not parts:
                    raise LibertyError(f"{source}:{ln}: attribute {name} has no value")
                a = Attr(name, " ".join(parts))
                _check_numbers(a, group, ln, source)
                group.items.append(a)
            elif (k, v) == ("p", "("):
                take()
                args = []
                cur = []
                while peek()[:2] != ("p", ")"):
                    t = take(what=f"{name}( of line {ln}")
                    if t[0] == "p" and t[1] != ",":
                        raise LibertyError(f"{source}:{t[2]}: {t[1]!r} inside {name}( of line {ln}")
                    if t[:2] == ("p", ","):
                        args.append(" ".join(cur))
                        cur = []
                    else:
                        cur.append(t[1])
                take()
                if cur or args:
                    args.append(" ".join(cur))
                if peek()[:2] == ("p", "{"):
                    take()
                    g = Group(name, args)
                    body(g, ln)
                    _check_table(g, ln, source)
                    group.items.append(g)
                else:
                    take("p", ";", what=f"{name}(...) of line {ln}")
                    a = Attr(name, args, complex=True)
                    _check_numbers(a, group, ln, source)
                    group.items.append(a)
            else:
                raise LibertyError(f"{where()}: after {name!r}: {v!r}"
                                   if k is not None else
                                   f"{source}:{end_line}: the file ends after {name!r} in {inside}")

    root = Group("<root>", [])
    top_lines: list[int] = []
    body(root, 0)
    libs = root.groups("library")
    if len(libs) != 1 or len(root.items) != 1:
        first = next((n for x, n in zip(root.items, top_lines) if not isinstance(x, Group) or x.name != "library"),
                     top_lines[1] if len(top_lines) > 1 else end_line)
        raise LibertyError(f"{source}:{first}: expected one library group and nothing else at the top, found "
                           f"{', '.join(x.name for x in root.items) or 'nothing'}")
    return libs[0]


def read_liberty(path) -> Group:
    return parse_liberty(Path(path).read_text(), str(path))


# ------------------------------------------------------------------- compare

IGNORED_ATTRS = {"comment", "date", "revision"}
TIME_ABS_NS = 0.0005
REL = 0.01
_NUM = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def _label(g: Group) -> str:
    if g.args and any(a for a in g.args):
        return f"{g.name}({','.join(g.args)})"
    keys = []
    for k in ("related_pin", "when", "timing_type", "related_pg_pin"):
        v = g.attr(k)
        if v is not None:
            keys.append(f"{k}={v.strip(chr(34))}")
    return f"{g.name}[{';'.join(keys)}]" if keys else g.name


def _kind(attr: str, group: Group, templates: dict) -> str:
    """'time', 'cap' or 'other' for the numbers of one attribute."""
    if group.name in TABLE_GROUPS or group.name == "lu_table_template":
        if group.name == "lu_table_template":
            var = {"index_1": group.attr("variable_1"), "index_2": group.attr("variable_2")}
        else:
            tm = templates.get(group.args[0] if group.args else "", {})
            var = {"index_1": tm.get("variable_1", "input_net_transition"),
                   "index_2": tm.get("variable_2", "total_output_net_capacitance")}
        if attr == "values":
            return "time"
        if attr in var:
            return "cap" if "capacitance" in (var[attr] or "") else "time"
    if "capacitance" in attr or attr.endswith("_pin_cap"):
        return "cap"
    if "transition" in attr:
        return "time"
    return "other"


def _numbers(value) -> list[str]:
    vals = value if isinstance(value, list) else [value]
    out = []
    for v in vals:
        out.extend(x.strip() for x in v.replace("\\\n", " ").split(","))
    return out


def within(value: float, reference: float, kind: str) -> bool:
    """The committed-vs-regenerated gate: ``value`` lies within 1 % of
    ``reference`` (the regenerated figure), or within 0.5 ps for a time."""
    diff = abs(value - reference)
    if kind == "time" and diff <= TIME_ABS_NS + 1e-12:
        return True
    return diff <= REL * abs(reference) + 1e-15


def compare_groups(a: Group, b: Group, limit: int = 20) -> list[str]:
    """Differences between two Liberty trees (path: message), at most ``limit``.
    ``b`` is the reference (the regenerated library): each number of ``a`` must
    lie within() its counterpart in ``b``."""
    out: list[str] = []
    templates = {}
    for g in a.groups("lu_table_template"):
        templates[g.args[0]] = {"variable_1": g.attr("variable_1"), "variable_2": g.attr("variable_2")}

    def walk(ga: Group, gb: Group, path: str):
        if len(out) >= limit:
            return
        if ga.name != "library" and ga.args != gb.args:
            out.append(f"{path}: group arguments {ga.args} vs {gb.args}")
        ia = [x for x in ga.items if not (isinstance(x, Attr) and x.name in IGNORED_ATTRS)]
        ib = [x for x in gb.items if not (isinstance(x, Attr) and x.name in IGNORED_ATTRS)]
        if [(type(x).__name__, x.name) for x in ia] != [(type(x).__name__, x.name) for x in ib]:
            sa = [x.name for x in ia]
            sb = [x.name for x in ib]
            out.append(f"{path}: structure differs: {sa} vs {sb}")
            return
        for x, y in zip(ia, ib):
            if len(out) >= limit:
                return
            if isinstance(x, Group):
                walk(x, y, f"{path}/{_label(x)}")
                continue
            p = f"{path}/{x.name}"
            kind = _kind(x.name, ga, templates)
            na, nb = _numbers(x.value), _numbers(y.value)
            if len(na) != len(nb):
                out.append(f"{p}: {len(na)} vs {len(nb)} items")
                continue
            ncols = None
            if isinstance(x.value, list) and x.name == "values" and len(x.value) > 1:
                ncols = len(_numbers(x.value[0]))
            for k, (s, t) in enumerate(zip(na, nb)):
                where = p
                if len(na) > 1:
                    where += (f"[{k // ncols}][{k % ncols}]" if ncols else f"[{k}]")
                if _NUM.match(s) and _NUM.match(t):
                    fa, fb = float(s), float(t)
                    if not within(fa, fb, kind):
                        rel = abs(fa - fb) / abs(fb) if fb else math.inf
                        out.append(f"{where}: {s} vs {t} ({kind}, {rel * 100:.2f} % off)")
                elif s.strip('"') != t.strip('"'):
                    out.append(f"{where}: {s!r} vs {t!r}")
                if len(out) >= limit:
                    return

    walk(a, b, f"library({a.args[0] if a.args else ''})")
    return out


def compare_files(a, b, limit: int = 20) -> list[str]:
    """``a`` (say, the committed Liberty) against the reference ``b`` (the regenerated one)."""
    return compare_groups(read_liberty(a), read_liberty(b), limit)


def compare_corners(pairs: dict) -> tuple[list[str], dict[str, list[str]]]:
    """Each corner's committed Liberty against its regenerated one (pairs: corner ->
    (committed file, regenerated file)), with compare_files: (one line a corner,
    corner -> its differences, [] when they agree).  A file that is missing is a
    difference of its corner."""
    lines, bad = [], {}
    for k, (old, new) in pairs.items():
        old, new = Path(old), Path(new)
        name = f"{old.parent.name}/{old.name}"
        if not old.is_file():
            diffs = [f"{name} missing"]
        elif not new.is_file():
            diffs = [f"the regenerated {new} missing"]
        else:
            diffs = compare_files(old, new)
        lines.append(f"committed {name} within 1 % / 0.5 ps of the regenerated one: "
                     + ("yes" if not diffs else "NO: " + "; ".join(diffs[:5])))
        bad[k] = diffs
    return lines, bad


# ------------------------------------------------------------------------ CLI

def _kv(items):
    out = {}
    for it in items:
        k, v = it.split("=", 1)
        out[k] = float(v)
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m skald.liberty")
    sub = ap.add_subparsers(dest="cmd", required=True)
    w = sub.add_parser("write", help="Liberty file for one corner from skald.char JSON")
    w.add_argument("--json", action="append", default=[], help="characterization JSON (repeat)")
    w.add_argument("--area", action="append", default=[], help="CELL=um2 (repeat)")
    w.add_argument("--fill", action="append", default=[], help="FILLCELL=um2 (repeat)")
    w.add_argument("--corner", help="corner name when only fill cells are written")
    w.add_argument("--power", default="VDD")
    w.add_argument("--ground", default="VSS")
    w.add_argument("-o", "--output", required=True)
    c = sub.add_parser("compare", help="A within 1 %% / 0.5 ps of B, same structure")
    c.add_argument("a")
    c.add_argument("b")
    c.add_argument("--max", type=int, default=20, help="mismatches to report")
    args = ap.parse_args(argv)
    if args.cmd == "write":
        datas = [json.loads(Path(p).read_text()) for p in args.json]
        corner = None
        if args.corner:
            sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
            from skald.char.corners import CORNERS
            corner = CORNERS[args.corner].as_dict()
        text = write_liberty(datas, _kv(args.area), _kv(args.fill), args.power, args.ground, corner)
        Path(args.output).parent.mkdir(parents=True, exist_ok=True)
        Path(args.output).write_text(text)
        print(f"wrote {args.output}")
        return 0
    diffs = compare_files(args.a, args.b, args.max)
    if diffs:
        print(f"MISMATCH: {args.a} vs {args.b} (first {len(diffs)}):")
        for d in diffs:
            print("  " + d)
        return 1
    print(f"match: {args.a} equals {args.b} within {REL * 100:g} % / {TIME_ABS_NS * 1000:g} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
