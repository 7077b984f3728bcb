"""Spec values (spec.toml) and the check that what is actually used agrees with them.

    python3 -m skald.spec [--spec spec.toml] [--flow-run DIR] [--cases] [-v]

spec.toml (repo root) holds the values the spec and the library set: corners
(model section, supply, temperature, Liberty names, the kit Liberty each is
compared with, the RC corner paired with it), the ORFS block and its corners,
the block's SDC, derates, limits, table indices and thresholds.  The
producers read it through ``load_spec()`` (skald.char.corners, skald.views,
skald.postlayout, skald.sta, skald.flow).

``check()`` gathers every consumer value that has a spec counterpart and
compares it with the spec:

* committed Liberty lib/<name>.lib of every built corner: library and
  operating-condition names, nom_voltage/temperature/process, voltage_map,
  operating_conditions, thresholds, units, table templates and every table's
  indices, max_transition on input pins, max_capacitance on output pins;
* the SDC ORFS reads (SDC_FILE of flow/config.mk): clock, delays, transition,
  load, derates; any SDC command the check does not know is an error;
* flow/config.mk and the platform config skald.flow writes (which Liberty is
  TYP/SLOW/LIB_FILES, supply, OpenRCX rules), skald.flow's defaults;
* the STA scripts actually used: skald.sta's (CI) per built corner and
  skald.flow's own, written to a temporary folder and parsed (read_sdc is
  followed to the file it reads);
* the characterizer: skald.char.corners.CORNERS and the ngspice deck head it
  writes per corner (.lib section, .temp, VDD source); skald.views /
  skald.postlayout table indices and corner lists; skald.pex's extract style;
* the balance target: the limit skald.balance's verdict applies, probed from its
  verdicts;
* the kit: the sg13g2_stdcell Liberty at each corner's voltage and
  temperature, its thresholds; Magic's extract styles; the ORFS platform's
  RCX rules.
* the ring proof's values and gate limit (skald.ring), and the target of the
  spread of a dual-rail member's evaluation delay over its input codes
  (skald.spread, [dual_timing]), each limit probed from its verdicts.
* the CI order (skald.ci, [ci] central_kinds) and the hang guard of every external
  tool run (skald.tool, [ci] tool_guard_minutes).
* the table points the independent Liberty check simulates and judges
  (skald.libcheck.points.bench_points, [libcheck] table_points), for a table of
  the spec's size and for larger ones, against the spec's positions.
* the limits of gates that judge in the modules of their checks, each probed from
  the judging function's verdicts: the ring proof's hold band, diffusion tolerance
  and stage bench bounds ([ring], skald.ring.hold, .netlists, .bench); the schematic
  symmetry limits ([symmetry], skald.postlayout); the characterizer's level margin
  and its walk's read time ([char], skald.char.characterize); the independent Liberty
  check's settled levels and edge-order threshold ([libcheck], skald.libcheck.check,
  .tolerance).

A spec value that no consumer is compared with is an error too.
``run_cases()`` applies the committed cases of tests/cases/spec/cases.toml
(one value changed in a copy of the spec, or one string in a consumer's
text) and reports each as caught or MISSED.
"""
from __future__ import annotations

import argparse
import math
import os
import re
import sys
import tempfile
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPEC_PATH = ROOT / "spec.toml"
CASES_PATH = ROOT / "tests" / "cases" / "spec" / "cases.toml"


class SpecError(ValueError):
    pass


# ====================================================================== loading

NUM, STR, BOOL, NUMS, STRS = "number", "string", "boolean", "list of numbers", "list of strings"
POINTS = "list of [index_1, index_2] position pairs"
_CORNER = {"built": BOOL, "section": STR, "process": NUM, "voltage_v": NUM, "temperature_c": NUM,
           "liberty": STR, "kit_liberty": STR, "rc": STR}
_CORNER_OPTIONAL = {"rc"}
SCHEMA = {
    "corners": {"*": _CORNER},
    "rc": {"*": {"magic_style": STR, "orfs_rcx_rules": STR}},
    "flow": {"design": STR, "verilog": STR, "sdc": STR, "typ_lib_corner": STR,
             "slow_lib_corner": STR, "sta_corner": STR},
    "sdc": {"clock_name": STR, "clock_virtual": BOOL, "clock_period_ns": NUM, "input_delay_ns": NUM,
            "output_delay_ns": NUM, "input_transition_ns": NUM, "output_load_pf": NUM},
    "derate": {"early": NUM, "late": NUM},
    "limits": {"max_transition_ns": NUM, "max_capacitance_pf": NUM},
    "tables": {"slews_ns": NUMS, "loads_pf": NUMS},
    "thresholds": {"input_pct": NUM, "output_pct": NUM, "slew_lower_pct": NUM, "slew_upper_pct": NUM,
                   "slew_derate_from_library": NUM},
    "ring": {"stages": NUM, "max_model_error_pct": NUM, "target_fo4": NUM, "target_corner": STR,
             "hold_pct": NUM, "diffusion_tolerance_pct": NUM, "bench_min_ps": NUM, "bench_max_ps": NUM,
             "bench_rail_diff_pct": NUM},
    "balance": {"target_pct": NUM, "level_tol_pct": NUM, "still_tol_pct": NUM},
    "fo4": {"settle_pct": NUM},
    "dual_timing": {"code_spread_target_pct": NUM},
    "symmetry": {"codes_pct": NUM, "mirror_dual_pct": NUM, "mirror_stage_pct": NUM},
    "char": {"level_margin_pct": NUM, "walk_check_pct": NUM},
    "ci": {"central_kinds": STRS, "tool_guard_minutes": NUM},
    "libcheck": {"table_points": POINTS, "settled_high_pct": NUM, "settled_low_pct": NUM,
                 "order_min_pct": NUM},
}
# what a cell can be (skald.cells.Cell.kind), for [ci] central_kinds
CELL_KINDS = ("c-element", "dual-rail", "pipeline-stage", "combinational", "tie", "tap", "fill")

# The positions a table point of [libcheck] table_points names, in each of a table's
# two indices: "first" index 0, "last" index n - 1, "centre" the middle index, n // 2
# (of an even n the upper of the two middle ones: spec.toml [libcheck] says why).
TABLE_POSITIONS = ("first", "centre", "last")
# The points every set must hold: each table's four corners and its centre.
REQUIRED_POINTS = (("first", "first"), ("first", "last"), ("last", "first"), ("last", "last"),
                   ("centre", "centre"))


def table_index(position: str, n: int) -> int:
    """The index a named position (TABLE_POSITIONS) stands for in a table index of ``n``
    values; ValueError for another name or an empty index."""
    if n < 1:
        raise ValueError(f"a table index of {n} values has no {position!r} point")
    if position == "first":
        return 0
    if position == "last":
        return n - 1
    if position == "centre":
        return n // 2
    raise ValueError(f"unknown table position {position!r} (known: {', '.join(TABLE_POSITIONS)})")


def table_points(points, n1: int, n2: int) -> list[tuple[int, int]]:
    """The (index_1, index_2) indices of named points in a table of n1 x n2 values,
    ascending, each once (in a table of one or two values a corner and the centre
    can be one point)."""
    return sorted({(table_index(a, n1), table_index(b, n2)) for a, b in points})


def _line_of(text: str, table: str, key: str | None) -> int | None:
    """Line number of `key` in table `[table]` of a TOML text (or of the header)."""
    cur = None
    for i, line in enumerate(text.splitlines(), 1):
        s = line.strip()
        m = re.match(r"\[([^\[\]]+)\]\s*(#.*)?$", s)
        if m:
            cur = m.group(1).strip()
            if key is None and cur == table:
                return i
            continue
        if cur == table and key is not None and re.match(rf"{re.escape(key)}\s*=", s):
            return i
    return None


def _typed(kind: str, v):
    if kind == NUM:
        if isinstance(v, bool) or not isinstance(v, (int, float)):
            raise TypeError
        return float(v)
    if kind == STR:
        if not isinstance(v, str):
            raise TypeError
        return v
    if kind == BOOL:
        if not isinstance(v, bool):
            raise TypeError
        return v
    if kind == NUMS:
        if not isinstance(v, list) or not v:
            raise TypeError
        return [_typed(NUM, x) for x in v]
    if kind == STRS:
        if not isinstance(v, list) or not v:
            raise TypeError
        return [_typed(STR, x) for x in v]
    if kind == POINTS:
        if not isinstance(v, list) or any(not isinstance(p, list) or len(p) != 2 or
                                          not all(isinstance(x, str) for x in p) for p in v):
            raise TypeError
        return [list(p) for p in v]
    raise AssertionError(kind)


def parse_spec(text: str, name: str = "spec.toml") -> dict:
    """Parse and validate spec text; SpecError names the file, line and key."""
    try:
        raw = tomllib.loads(text)
    except tomllib.TOMLDecodeError as e:
        raise SpecError(f"{name}: {e}") from None

    def where(table, key=None):
        ln = _line_of(text, table, key)
        return f"{name}:{ln}" if ln else name

    out: dict = {}
    for sec in raw:
        if sec not in SCHEMA:
            raise SpecError(f"{where(sec)}: unknown table [{sec}] (known: {', '.join(SCHEMA)})")
    for sec, fields in SCHEMA.items():
        if sec not in raw or not isinstance(raw[sec], dict):
            raise SpecError(f"{name}: table [{sec}] missing")
        tables = raw[sec].items() if "*" in fields else [(None, raw[sec])]
        if "*" in fields and not raw[sec]:
            raise SpecError(f"{where(sec)}: [{sec}] has no entries")
        res = {}
        for sub, body in tables:
            tname = sec if sub is None else f"{sec}.{sub}"
            want = fields["*"] if "*" in fields else fields
            if not isinstance(body, dict):
                raise SpecError(f"{where(sec, sub)}: {tname} must be a table")
            vals = {}
            for k, v in body.items():
                if k not in want:
                    raise SpecError(f"{where(tname, k)}: unknown key {k!r} in [{tname}] "
                                    f"(known: {', '.join(want)})")
                try:
                    vals[k] = _typed(want[k], v)
                except TypeError:
                    raise SpecError(f"{where(tname, k)}: [{tname}] {k} must be a {want[k]}, "
                                    f"not {v!r}") from None
            for k in want:
                if k not in vals and not (want is _CORNER and k in _CORNER_OPTIONAL):
                    raise SpecError(f"{where(tname)}: [{tname}] lacks {k}")
            if sub is None:
                res = vals
            else:
                res[sub] = vals
        out[sec] = res
    # references between tables
    for n, c in out["corners"].items():
        if "rc" in c and c["rc"] not in out["rc"]:
            raise SpecError(f"{where('corners.' + n, 'rc')}: corners.{n}.rc = {c['rc']!r} names no "
                            f"[rc.{c['rc']}] table")
    for k in ("typ_lib_corner", "slow_lib_corner", "sta_corner"):
        n = out["flow"][k]
        if n not in out["corners"]:
            raise SpecError(f"{where('flow', k)}: flow.{k} = {n!r} names no corner")
    r = out["ring"]
    if r["stages"] != int(r["stages"]) or r["stages"] < 3:
        raise SpecError(f"{where('ring', 'stages')}: ring.stages must be a whole number of at least 3")
    for k in ("max_model_error_pct", "target_fo4", "hold_pct", "diffusion_tolerance_pct", "bench_min_ps",
              "bench_rail_diff_pct"):
        if r[k] <= 0:
            raise SpecError(f"{where('ring', k)}: ring.{k} must be positive")
    if not r["bench_max_ps"] > r["bench_min_ps"]:
        raise SpecError(f"{where('ring', 'bench_max_ps')}: ring.bench_max_ps must be above ring.bench_min_ps")
    for sec, k in (("symmetry", "codes_pct"), ("symmetry", "mirror_dual_pct"), ("symmetry", "mirror_stage_pct"),
                   ("char", "level_margin_pct"), ("libcheck", "order_min_pct"),
                   ("balance", "level_tol_pct"), ("balance", "still_tol_pct"), ("fo4", "settle_pct")):
        if not out[sec][k] > 0:
            raise SpecError(f"{where(sec, k)}: {sec}.{k} must be positive")
    if not 0 < out["char"]["walk_check_pct"] < 100:
        raise SpecError(f"{where('char', 'walk_check_pct')}: char.walk_check_pct must lie inside a step "
                        f"(above 0, below 100)")
    lc = out["libcheck"]
    if not 0 < lc["settled_low_pct"] < lc["settled_high_pct"] < 100:
        raise SpecError(f"{where('libcheck', 'settled_high_pct')}: libcheck.settled_low_pct and "
                        f"settled_high_pct must rise within 0 .. 100 (0 < low < high < 100)")
    if r["target_corner"] not in out["corners"]:
        raise SpecError(f"{where('ring', 'target_corner')}: ring.target_corner = {r['target_corner']!r} "
                        f"names no corner")
    if out["balance"]["target_pct"] <= 0:
        raise SpecError(f"{where('balance', 'target_pct')}: balance.target_pct must be positive")
    if not out["dual_timing"]["code_spread_target_pct"] > 0:
        raise SpecError(f"{where('dual_timing', 'code_spread_target_pct')}: "
                        f"dual_timing.code_spread_target_pct must be positive")
    ks = out["ci"]["central_kinds"]
    bad = [k for k in ks if k not in CELL_KINDS]
    if bad or len(set(ks)) != len(ks):
        raise SpecError(f"{where('ci', 'central_kinds')}: ci.central_kinds must name kinds of cell "
                        f"({', '.join(CELL_KINDS)}) once each, not {', '.join(map(repr, bad or ks))}")
    if not out["ci"]["tool_guard_minutes"] > 0:
        raise SpecError(f"{where('ci', 'tool_guard_minutes')}: ci.tool_guard_minutes must be positive")
    for k in ("slews_ns", "loads_pf"):
        xs = out["tables"][k]
        if any(x <= 0 for x in xs) or any(b <= a for a, b in zip(xs, xs[1:])):
            raise SpecError(f"{where('tables', k)}: tables.{k} must be positive and increasing")
    problem = points_problem(out["libcheck"]["table_points"])
    if problem:
        raise SpecError(f"{where('libcheck', 'table_points')}: libcheck.table_points {problem}")
    return out


def points_problem(points) -> str | None:
    """What is wrong with a set of named table points ([libcheck] table_points), or
    None: it must be a non-empty list of [index_1, index_2] position pairs, each
    position one of TABLE_POSITIONS, no point twice, every point of REQUIRED_POINTS
    in it."""
    if not points:
        return ("is empty: the independent Liberty check would judge no table point (it needs "
                "each table's four corners and its centre)")
    for p in points:
        bad = [x for x in p if x not in TABLE_POSITIONS]
        if bad:
            return (f"point {list(p)} names {bad[0]!r}: a position is one of "
                    f"{', '.join(TABLE_POSITIONS)}")
    seen = [tuple(p) for p in points]
    twice = sorted({p for p in seen if seen.count(p) > 1})
    if twice:
        return f"names the point {list(twice[0])} twice"
    missing = [p for p in REQUIRED_POINTS if p not in seen]
    if missing:
        what = "the centre" if missing[0] == ("centre", "centre") else "the corner"
        return (f"lacks {what} {list(missing[0])}: the set holds each table's four corners "
                f"and its centre")
    return None


def load_spec(path: Path | str = SPEC_PATH) -> dict:
    p = Path(path)
    try:
        text = p.read_text()
    except OSError as e:
        raise SpecError(f"{p}: cannot read the spec ({e.strerror})") from None
    return parse_spec(text, str(p))


def leaves(spec: dict, prefix: str = "") -> list[str]:
    """Dotted keys of every value of a spec dict."""
    out = []
    for k, v in spec.items():
        key = f"{prefix}{k}"
        out += leaves(v, key + ".") if isinstance(v, dict) else [key]
    return out


def get(spec: dict, key: str):
    v = spec
    for part in key.split("."):
        v = v[part]
    return v


def built_corners(spec: dict) -> list[str]:
    return [n for n, c in spec["corners"].items() if c["built"]]


def loads_ff(spec: dict) -> list[float]:
    return [round(x * 1000.0, 9) for x in spec["tables"]["loads_pf"]]


def liberty_name(corner: str, voltage: float, temperature: float) -> str:
    """The naming rule of Skald Liberty libraries: skald_<corner>_<1p20>V_<25|m40>C."""
    v = f"{voltage:.2f}".replace(".", "p")
    t = f"{temperature:g}".replace("-", "m")
    return f"skald_{corner}_{v}V_{t}C"


# ====================================================================== TOML edits

def _toml_literal(v) -> str:
    if isinstance(v, bool):
        return "true" if v else "false"
    if isinstance(v, (int, float)):
        return repr(float(v))
    if isinstance(v, str):
        return '"' + v.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(v, list):
        return "[" + ", ".join(_toml_literal(x) for x in v) + "]"
    raise TypeError(f"no TOML literal for {v!r}")


def edit_spec_text(text: str, key: str, value) -> str:
    """Copy of spec text with `key` (dotted, e.g. corners.typ.voltage_v) set to `value`."""
    table, _, k = key.rpartition(".")
    ln = _line_of(text, table, k)
    if ln is None:
        raise SpecError(f"spec has no key {key}")
    lines = text.splitlines(keepends=True)
    old = lines[ln - 1]
    m = re.match(r"(\s*[A-Za-z0-9_]+\s*=\s*)(.*?)(\s*(#.*)?)(\n?)$", old)
    lines[ln - 1] = m.group(1) + _toml_literal(value) + (m.group(3) or "") + m.group(5)
    return "".join(lines)


# ====================================================================== readers

class ReadError(ValueError):
    pass


def tcl_commands(text: str, label: str) -> list[tuple[int, list[str]]]:
    """Commands of a Tcl/SDC text as (line, words).  Braces and quotes are
    removed from a word; a bracketed word is kept with its brackets."""
    cmds, words, i, n, line = [], [], 0, len(text), 1
    cmd_line = 1

    def end_cmd():
        nonlocal words
        if words:
            cmds.append((cmd_line, words))
        words = []

    while i < n:
        c = text[i]
        if c == "\\" and i + 1 < n and text[i + 1] == "\n":
            i += 2
            line += 1
            continue
        if c in " \t\r":
            i += 1
            continue
        if c in "\n;":
            end_cmd()
            line += c == "\n"
            i += 1
            continue
        if c == "#" and not words:
            while i < n and text[i] != "\n":
                i += 1
            continue
        if not words:
            cmd_line = line
        start_line = line
        if c in "{[\"":
            close = {"{": "}", "[": "]", '"': '"'}[c]
            depth, j = 1, i + 1
            while j < n and depth:
                ch = text[j]
                if ch == "\\":
                    j += 2
                    continue
                if ch == "\n":
                    line += 1
                if c != '"' and ch == c:
                    depth += 1
                elif ch == close:
                    depth -= 1
                j += 1
            if depth:
                raise ReadError(f"{label}:{start_line}: unclosed {c}")
            words.append(text[i + 1:j - 1] if c != "[" else text[i:j])
            i = j
            continue
        j = i
        while j < n and text[j] not in " \t\r\n;":
            if text[j] == "\\" and j + 1 < n:
                j += 1
            j += 1
        words.append(text[i:j])
        i = j
    end_cmd()
    return cmds


_MAKE_ASSIGN = re.compile(r"^(?:export\s+|override\s+)*([A-Za-z_][A-Za-z0-9_]*)\s*(\?=|:=|::=|\+=|=)\s*(.*)$")


def make_vars(files: list[tuple[str, str, str]], preset: dict[str, str]) -> dict[str, tuple[str, str]]:
    """Evaluate plain make assignments of `files` (label, text, path as make
    sees it in MAKEFILE_LIST) in order, as make would: '=' sets, '?=' sets if unset, '+=' appends, ':=' expands now.
    Returns name -> (expanded value, 'label:line').  Conditionals and includes
    are not evaluated: they are an error."""
    raw: dict[str, tuple[str, bool, str]] = {k: (v, True, "preset") for k, v in preset.items()}

    def expand(s: str, depth=0) -> str:
        if depth > 20:
            raise ReadError(f"make variable expansion too deep in {s!r}")
        out, i = [], 0
        while i < len(s):
            if s[i] == "$" and i + 1 < len(s) and s[i + 1] in "({":
                close = ")" if s[i + 1] == "(" else "}"
                d, j = 1, i + 2
                while j < len(s) and d:
                    if s[j] in "({":
                        d += 1
                    elif s[j] in ")}":
                        d -= 1
                    j += 1
                inner = s[i + 2:j - 1]
                fn, _, arg = inner.partition(" ")
                if fn in ("dir", "lastword", "notdir") and arg:
                    a = expand(arg, depth + 1).split()
                    if fn == "lastword":
                        out.append(a[-1] if a else "")
                    elif fn == "dir":
                        out.append(" ".join((w.rpartition("/")[0] + "/") if "/" in w else "./" for w in a))
                    else:
                        out.append(" ".join(w.rpartition("/")[2] for w in a))
                elif " " in inner or "," in inner:
                    raise ReadError(f"make function not evaluated: $({inner})")
                else:
                    v = raw.get(inner)
                    out.append(expand(v[0], depth + 1) if v and v[1] else (v[0] if v else ""))
                i = j
            elif s[i] == "$" and i + 1 < len(s) and s[i + 1] == "$":
                out.append("$")
                i += 2
            else:
                out.append(s[i])
                i += 1
        return "".join(out)

    for label, text, mpath in files:
        raw["MAKEFILE_LIST"] = ((raw.get("MAKEFILE_LIST", ("", False, ""))[0] + " " + mpath).strip(),
                                False, label)
        logical, start = "", 0
        for ln, line in enumerate(text.splitlines(), 1):
            if not logical:
                start = ln
            if line.endswith("\\"):
                logical += line[:-1] + " "
                continue
            logical += line
            s = re.sub(r"(?<!\\)#.*$", "", logical).strip()
            logical = ""
            if not s:
                continue
            m = _MAKE_ASSIGN.match(s)
            if not m:
                raise ReadError(f"{label}:{start}: make line not evaluated by the check: {s!r}")
            name, op, val = m.group(1), m.group(2), m.group(3).strip()
            where = f"{label}:{start}"
            if op == "?=":
                if name not in raw:
                    raw[name] = (val, True, where)
            elif op == "+=":
                old = raw.get(name, ("", True, where))
                raw[name] = ((old[0] + " " + val).strip(), old[1], where)
            elif op in (":=", "::="):
                raw[name] = (expand(val), False, where)
            else:
                raw[name] = (val, True, where)
    return {k: (expand(v) if rec else v, w) for k, (v, rec, w) in raw.items() if k != "MAKEFILE_LIST"}


def liberty_header(text: str) -> dict[str, str]:
    """Simple library-level attributes of a Liberty text, read up to its first cell."""
    head = text.split("\n  cell (", 1)[0] if "\n  cell (" in text else re.split(r"\n\s*cell\s*\(", text, 1)[0]
    out = {}
    m = re.search(r"library\s*\(\s*\"?([^\s\")]+)", head)
    if m:
        out["library"] = m.group(1)
    for m in re.finditer(r"^\s*([a-z_]+)\s*:\s*\"?([^\";]+?)\"?\s*;", head, re.M):
        out.setdefault(m.group(1), m.group(2).strip())
    return out


# ====================================================================== comparisons

@dataclass
class Obs:
    """One consumer value compared with the spec."""
    keys: tuple[str, ...]         # spec keys it is compared with (first one is named)
    value: object                 # consumer value (None: consumer has none)
    source: str                   # where the consumer value is
    expect: object = None         # callable(spec) -> expected; default: spec[keys[0]]
    kind: str = "eq"              # eq | num | nums
    counts: bool = True           # counts as a consumer of its keys (False: a validity check only)


@dataclass
class Result:
    problems: list[str] = field(default_factory=list)
    comparisons: list[tuple[str, str, object, object, bool]] = field(default_factory=list)
    compared_keys: dict[str, int] = field(default_factory=dict)

    @property
    def ok(self) -> bool:
        return not self.problems


def _same(kind: str, a, b) -> bool:
    if a is None or b is None:
        return a is b
    if kind == "num":
        try:
            return math.isclose(float(a), float(b), rel_tol=1e-9, abs_tol=1e-12)
        except (TypeError, ValueError):
            return False
    if kind == "nums":
        try:
            a, b = [float(x) for x in a], [float(x) for x in b]
        except (TypeError, ValueError):
            return False
        return len(a) == len(b) and all(math.isclose(x, y, rel_tol=1e-9, abs_tol=1e-12) for x, y in zip(a, b))
    return a == b


def _fmt(v) -> str:
    if v is None:
        return "none"
    if isinstance(v, float):
        return f"{v:g}"
    if isinstance(v, list):
        return "[" + ", ".join(_fmt(x) for x in v) + "]"
    return repr(v)


def _floats(s) -> list[float]:
    return [float(x) for x in re.findall(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?", str(s))]


class _Gather:
    """Collects Obs and problems from the consumers; `edits` replace text in a
    consumer's text by its label before it is parsed (the consumer cases)."""

    def __init__(self, root: Path, spec: dict, edits: dict[str, list[tuple[str, str]]] | None):
        self.root = root
        self.spec = spec
        self.obs: list[Obs] = []
        self.problems: list[str] = []
        self.edits = {k: list(v) for k, v in (edits or {}).items()}
        self.used_edits: set[str] = set()
        self.labels: list[str] = []

    # ---------------------------------------------------------------- text
    def text(self, label: str, text: str) -> str:
        self.labels.append(label)
        for old, new in self.edits.get(label, []):
            if old not in text:
                raise ReadError(f"edit of {label}: {old!r} does not occur in it")
            text = text.replace(old, new, 1)
            self.used_edits.add(label)
        return text

    def file(self, label: str, path: Path) -> str | None:
        try:
            raw = path.read_text(errors="replace")
        except OSError as e:
            self.problems.append(f"{label}: cannot read {path} ({e.strerror})")
            return None
        return self.text(label, raw)

    def rel(self, path: Path) -> str:
        """Label of a repo file: its path relative to the repo root."""
        for base in (self.root, ROOT):
            try:
                return Path(path).resolve().relative_to(base.resolve()).as_posix()
            except ValueError:
                pass
        return str(path)

    def add(self, keys, value, source, expect=None, kind="eq", counts=True):
        self.obs.append(Obs(tuple([keys] if isinstance(keys, str) else keys), value, source, expect, kind,
                            counts))

    # --------------------------------------------------------------- corner lookups
    def corner_of_lib(self, fname: str | None) -> str | None:
        """The spec corner whose Liberty file name is `fname` (None if none)."""
        if fname is None:
            return None
        for n, c in self.spec["corners"].items():
            if f"{c['liberty']}.lib" == fname:
                return n
        return f"<no corner: {fname}>"

    # ================================================================ consumers
    def characterizer(self):
        from .char import characterize, corners as C
        names = set(C.CORNERS)
        for n in sorted(set(self.spec["corners"]) | names):
            if n not in names:
                self.add(f"corners.{n}.section", None, "skald.char.corners.CORNERS (no such corner)")
                continue
            if n not in self.spec["corners"]:
                self.problems.append(f"skald.char.corners.CORNERS has corner {n!r}, spec.toml has not")
                continue
            c = C.CORNERS[n]
            src = f"skald.char.corners.CORNERS[{n!r}]"
            self.add(f"corners.{n}.section", c.section, src)
            self.add(f"corners.{n}.process", c.process, src, kind="num")
            self.add(f"corners.{n}.voltage_v", c.voltage, src, kind="num")
            self.add(f"corners.{n}.temperature_c", c.temperature, src, kind="num")
            self.add(f"corners.{n}.liberty", c.lib_name, src + ".lib_name")
            # the deck head ngspice actually gets
            label = f"skald.char deck ({n})"
            deck = self.text(label, "\n".join(characterize._deck_head(c, Path("cell.spice"))) + "\n")
            sec = re.findall(r"^\.lib\s+\S*cornerMOSlv\.lib\s+(\S+)", deck, re.M | re.I)
            tmp = re.findall(r"^\.temp\s+(\S+)", deck, re.M | re.I)
            vdd = re.findall(r"^VVDD\s+\S+\s+0\s+(?:dc\s+)?(\S+)", deck, re.M | re.I)
            self.add(f"corners.{n}.section", sec[0] if len(sec) == 1 else None, label + " .lib")
            self.add(f"corners.{n}.temperature_c", float(tmp[0]) if len(tmp) == 1 else None, label + " .temp",
                     kind="num")
            self.add(f"corners.{n}.voltage_v", float(vdd[0]) if len(vdd) == 1 else None, label + " VVDD",
                     kind="num")

    def ring(self):
        """The ring proof (skald.ring): the values it runs with, and the limit its gate
        applies, probed from the gate's verdicts."""
        from .ring import gate as RG, limits as RL
        self.add("ring.stages", RL.STAGES, "skald.ring.limits.STAGES (the ring's N)", kind="num")
        self.add("ring.max_model_error_pct", RG.probe_limit(),
                 "skald.ring.gate.judge_row (its limit, probed from its verdicts)", kind="num")
        self.add("ring.target_fo4", RL.TARGET_FO4, "skald.ring.limits.TARGET_FO4", kind="num")
        self.add("ring.target_corner", RL.TARGET_CORNER, "skald.ring.limits.TARGET_CORNER")
        from .ring import bench as RB, hold as RH, netlists as RN
        self.add("ring.hold_pct", RH.probe_limit(),
                 "skald.ring.hold.judge (its band, % of VDD, probed from its verdicts)", kind="num")
        self.add("ring.diffusion_tolerance_pct", RN.probe_tolerance(),
                 "skald.ring.netlists.diffusion_within (its tolerance, probed from its verdicts)", kind="num")
        got = RB.probe_bounds() or (None, None, None)
        for k, v in zip(("bench_min_ps", "bench_max_ps", "bench_rail_diff_pct"), got):
            self.add(f"ring.{k}", v, "skald.ring.bench.bounds (its limits, probed from its verdicts)",
                     kind="num")

    def balance(self):
        """The balance target (skald.balance): the limit its verdict applies, probed from
        the verdicts."""
        from . import balance as BL
        self.add("balance.target_pct", BL.probe_target(),
                 "skald.balance.meets_target (its limit, probed from its verdicts)", kind="num")
        self.add("balance.level_tol_pct", BL.LEVEL_TOL * 100.0, "skald.balance.LEVEL_TOL x 100", kind="num")
        self.add("balance.still_tol_pct", BL.STILL_TOL * 100.0, "skald.balance.STILL_TOL x 100", kind="num")
        from . import fo4 as FO
        self.add("fo4.settle_pct", FO.SETTLE_FRACTION * 100.0, "skald.fo4.SETTLE_FRACTION x 100", kind="num")

    def ci(self):
        """The CI order (skald.ci): the kinds of cell its first stage takes; the hang guard
        of every tool run (skald.tool)."""
        from . import ci as CI, tool as TL
        self.add("ci.central_kinds", CI.central_kinds(), "skald.ci.central_kinds (its first stage's cells)")
        self.add("ci.tool_guard_minutes", TL.guard_seconds() / 60.0,
                 "skald.tool.guard_seconds (the hang guard of every tool run, in minutes)", kind="num")

    def dual_timing(self):
        """The spread of a dual-rail member's evaluation delay over codes (skald.spread):
        the target its verdict applies, probed from its verdicts."""
        from . import spread as SP
        self.add("dual_timing.code_spread_target_pct", SP.probe_target(),
                 "skald.spread.met (its target, probed from its verdicts)", kind="num")

    def symmetry(self):
        """The schematic symmetry limits of the post-layout step (skald.postlayout), probed
        from the verdicts of codes_alike and mirror_within."""
        from . import postlayout as PL
        got = PL.probe_symmetry()
        self.add("symmetry.codes_pct", got.get("codes"),
                 "skald.postlayout.codes_alike (its limit, probed from its verdicts)", kind="num")
        for kind in ("dual", "stage"):
            self.add(f"symmetry.mirror_{kind}_pct", got.get(kind),
                     f"skald.postlayout.mirror_within({kind!r}) (its limit, probed from its verdicts)", kind="num")

    def char(self):
        """The characterizer's output levels and the time its loaded walk reads them
        (skald.char.characterize): the margin probed from level_problem's verdicts, the
        read time from walk_read_time (the time the walk's deck is written with)."""
        from .char import characterize as CH
        self.add("char.level_margin_pct", CH.probe_level_margin(),
                 "skald.char.characterize.level_problem (its margin, % of VDD, probed from its verdicts)",
                 kind="num")
        self.add("char.walk_check_pct", CH.walk_read_time(0.0, 100.0),
                 "skald.char.characterize.walk_read_time (the read time of a step of 100 ns)", kind="num")

    def libcheck(self):
        """The table points the independent Liberty check simulates and judges
        (skald.libcheck.points.bench_points), for a table of the spec's own size and
        for larger ones of even and odd length, against the named points of
        [libcheck] table_points as the spec's positions (table_index) give them."""
        from .libcheck import points as LP
        sizes = [(len(self.spec["tables"]["slews_ns"]), len(self.spec["tables"]["loads_pf"])), (4, 4),
                 (7, 7), (2, 5)]
        for n1, n2 in sizes:
            got = [list(p) for p in LP.bench_points(n1, n2)]
            self.add("libcheck.table_points", got,
                     f"skald.libcheck.points.bench_points({n1}, {n2}) (indices of a {n1} x {n2} table)",
                     expect=lambda s, n1=n1, n2=n2: [list(p) for p in
                                                     table_points(s["libcheck"]["table_points"], n1, n2)])
        from .libcheck import check as LC, tolerance as LT
        got = LC.probe_settled() or (None, None)
        for k, v in zip(("settled_high_pct", "settled_low_pct"), got):
            self.add(f"libcheck.{k}", v, "skald.libcheck.check.settled_level (its levels, % of VDD, probed "
                     "from its verdicts)", kind="num")
        self.add("libcheck.order_min_pct", LT.probe_order_min(),
                 "skald.libcheck.tolerance.order_agrees (its least difference, probed from its verdicts)",
                 kind="num")

    def views(self):
        from . import postlayout, views
        for n in self.spec["corners"]:
            self.add(f"corners.{n}.built", n in views.CORNER_NAMES, "skald.views.CORNER_NAMES")
        for mod, name in ((views, "skald.views"), (postlayout, "skald.postlayout")):
            self.add("tables.slews_ns", list(mod.SLEWS), f"{name}.SLEWS", kind="nums")
            self.add("tables.loads_pf", [x / 1000.0 for x in mod.LOADS_FF], f"{name}.LOADS_FF (fF)", kind="nums")
        for k, f in postlayout.KIT_LIBS.items():
            self.add(f"corners.{k}.kit_liberty", f, f"skald.postlayout.KIT_LIBS[{k!r}]")
        for n in self.spec["corners"]:
            if self.spec["corners"][n]["built"] and n not in postlayout.KIT_LIBS:
                self.add(f"corners.{n}.kit_liberty", None, "skald.postlayout.KIT_LIBS")

    def pex(self):
        from . import pex, views
        label = "skald.pex script"
        t = self.text(label, pex._SCRIPT)
        st = re.findall(r"^\s*extract\s+style\s+(\S+)", t, re.M)
        style = st[0] if len(st) == 1 else None
        # skald.views extracts each cell once and characterizes that netlist at
        # every built corner: each built corner's RC is that style.
        for n in views.CORNER_NAMES:
            if n not in self.spec["corners"]:
                continue
            self.add((f"rc.{self.spec['corners'][n].get('rc')}.magic_style", f"corners.{n}.rc"), style,
                     f"{label}: extract style (the extraction skald.views characterizes at {n})",
                     expect=lambda s, n=n: s["rc"].get(s["corners"][n].get("rc"), {}).get("magic_style"))

    def liberty(self):
        from . import liberty as L, views
        names = {f"{views.lib_name(k)}.lib": k for k in views.CORNER_NAMES}
        libdir = self.root / "lib"
        for p in sorted(libdir.glob("*.lib")):
            if p.name not in names:
                self.problems.append(f"lib/{p.name}: committed Liberty of no built corner "
                                     f"(built: {', '.join(sorted(names))})")
        for fname, n in names.items():
            if n not in self.spec["corners"]:
                continue
            label = f"lib/{fname}"
            p = libdir / fname
            self.add(f"corners.{n}.built", p.is_file(), f"{label} committed")
            if not p.is_file():
                continue
            t = self.file(label, p)
            if t is None:
                continue
            try:
                lib = L.parse_liberty(t, label)
            except ValueError as e:
                self.problems.append(f"{label}: cannot read Liberty ({e})")
                continue
            self._liberty(label, n, lib, fname)

    def _liberty(self, label: str, n: str, lib, fname: str):
        k = f"corners.{n}"
        u = lambda s: None if s is None else str(s).strip().strip('"')   # noqa: E731
        for attr, want in (("time_unit", "1ns"), ("voltage_unit", "1V")):
            if u(lib.attr(attr)) != want:
                self.problems.append(f"{label}: {attr} is {u(lib.attr(attr))!r}, the spec's values are in {want}")
        cap = lib.attr("capacitive_load_unit")
        if not cap or [x.strip().lower() for x in cap] not in (["1", "pf"], ["1.0", "pf"]):
            self.problems.append(f"{label}: capacitive_load_unit is {cap!r}, the spec's values are in pF")
        self.add(f"{k}.liberty", fname[:-4], f"{label} file name")
        self.add(f"{k}.liberty", lib.args[0] if lib.args else None, f"{label} library()")
        self.add(f"{k}.liberty", u(lib.attr("default_operating_conditions")),
                 f"{label} default_operating_conditions")
        self.add(f"{k}.voltage_v", u(lib.attr("nom_voltage")), f"{label} nom_voltage", kind="num")
        self.add(f"{k}.temperature_c", u(lib.attr("nom_temperature")), f"{label} nom_temperature", kind="num")
        self.add(f"{k}.process", u(lib.attr("nom_process")), f"{label} nom_process", kind="num")
        vmaps = {i.value[0].strip(): i.value[1] for i in lib.items
                 if getattr(i, "name", "") == "voltage_map" and getattr(i, "complex", False)}
        pg = [p.args[0] for c in lib.groups("cell") for p in c.groups("pg_pin")
              if u(p.attr("pg_type")) == "primary_power"]
        for vname in sorted(set(u(c) for c in (pg or ["VDD"]))):
            self.add(f"{k}.voltage_v", vmaps.get(vname), f"{label} voltage_map({vname})", kind="num")
        ocs = lib.groups("operating_conditions")
        if len(ocs) != 1:
            self.problems.append(f"{label}: {len(ocs)} operating_conditions groups (expected 1)")
        for oc in ocs:
            src = f"{label} operating_conditions({oc.args[0] if oc.args else ''})"
            self.add(f"{k}.liberty", oc.args[0] if oc.args else None, src + " name")
            self.add(f"{k}.voltage_v", u(oc.attr("voltage")), src + " voltage", kind="num")
            self.add(f"{k}.temperature_c", u(oc.attr("temperature")), src + " temperature", kind="num")
            self.add(f"{k}.process", u(oc.attr("process")), src + " process", kind="num")
        for edge in ("rise", "fall"):
            for key, attr in (("input_pct", "input_threshold_pct"), ("output_pct", "output_threshold_pct"),
                              ("slew_lower_pct", "slew_lower_threshold_pct"),
                              ("slew_upper_pct", "slew_upper_threshold_pct")):
                self.add(f"thresholds.{key}", u(lib.attr(f"{attr}_{edge}")), f"{label} {attr}_{edge}", kind="num")
        self.add("thresholds.slew_derate_from_library", u(lib.attr("slew_derate_from_library", "1")),
                 f"{label} slew_derate_from_library" + ("" if lib.attr("slew_derate_from_library") else
                                                        " (absent: 1)"), kind="num")
        for attr, key in (("default_max_transition", "limits.max_transition_ns"),
                          ("default_max_capacitance", "limits.max_capacitance_pf")):
            if lib.attr(attr) is not None:
                self.add(key, u(lib.attr(attr)), f"{label} {attr}", kind="num")
        # table templates and every table's indices
        templates = {}
        for t in lib.groups("lu_table_template"):
            var = {u(t.attr("variable_1")): "1", u(t.attr("variable_2")): "2"}
            templates[t.args[0]] = var
            for vname, key in (("input_net_transition", "tables.slews_ns"),
                               ("total_output_net_capacitance", "tables.loads_pf")):
                if vname in var:
                    idx = t.attr(f"index_{var[vname]}")
                    self.add(key, _floats(idx[0]) if idx else None,
                             f"{label} lu_table_template({t.args[0]}) index_{var[vname]}", kind="nums")
        n_in = n_out = 0
        for cell in lib.groups("cell"):
            for pin in cell.groups("pin"):
                d = u(pin.attr("direction"))
                src = f"{label} cell {cell.args[0]} pin {pin.args[0]}"
                if d == "input":
                    n_in += 1
                    self.add("limits.max_transition_ns", u(pin.attr("max_transition")), src + " max_transition",
                             kind="num")
                elif d == "output":
                    n_out += 1
                    self.add("limits.max_capacitance_pf", u(pin.attr("max_capacitance")),
                             src + " max_capacitance", kind="num")
                for tg in pin.groups("timing"):
                    for tab in tg.groups():
                        var = templates.get(tab.args[0] if tab.args else "", {})
                        for vname, key in (("input_net_transition", "tables.slews_ns"),
                                           ("total_output_net_capacitance", "tables.loads_pf")):
                            idx = tab.attr(f"index_{var.get(vname, '?')}")
                            if idx:
                                self.add(key, _floats(idx[0]), f"{src} {tab.name} index_{var[vname]}",
                                         kind="nums")
        if not n_in or not n_out:
            self.problems.append(f"{label}: no input or no output pin to compare limits with")

    def kit(self):
        from .kit import NoKit, kit_file
        try:
            libdir = kit_file("libs.ref", "sg13g2_stdcell", "lib")
            tech = kit_file("libs.tech", "magic", "ihp-sg13g2-extract.tech")
        except NoKit as e:
            self.problems.append(f"nokit: {e}")
            return
        heads = {}
        for p in sorted(Path(libdir).glob("sg13g2_stdcell_*.lib")):
            with open(p, errors="replace") as f:
                heads[p.name] = liberty_header(f.read(60000))
        from .char.corners import CORNERS
        for n, c in self.spec["corners"].items():
            k = f"corners.{n}"
            # the kit Liberty at this corner's voltage and temperature (as skald.char uses them)
            cc = CORNERS.get(n)
            if cc is not None:
                match = [f for f, h in heads.items()
                         if _same("num", h.get("nom_voltage"), cc.voltage)
                         and _same("num", h.get("nom_temperature"), cc.temperature)]
                self.add(f"{k}.kit_liberty", match[0] if len(match) == 1 else (match or None),
                         f"kit sg13g2_stdcell Liberty at {cc.voltage:g} V, {cc.temperature:g} C")
            h = heads.get(c["kit_liberty"])
            src = f"kit {c['kit_liberty']}"
            if h is None:
                self.add(f"{k}.kit_liberty", None, f"kit libs.ref/sg13g2_stdcell/lib (no such file)")
                continue
            self.add(f"{k}.voltage_v", h.get("nom_voltage"), src + " nom_voltage", kind="num")
            self.add(f"{k}.temperature_c", h.get("nom_temperature"), src + " nom_temperature", kind="num")
            self.add(f"{k}.process", h.get("nom_process"), src + " nom_process", kind="num")
            for edge in ("rise", "fall"):
                for key, attr in (("input_pct", "input_threshold_pct"), ("output_pct", "output_threshold_pct"),
                                  ("slew_lower_pct", "slew_lower_threshold_pct"),
                                  ("slew_upper_pct", "slew_upper_threshold_pct")):
                    self.add(f"thresholds.{key}", h.get(f"{attr}_{edge}"), f"{src} {attr}_{edge}", kind="num")
        # Magic: the styles and variants the kit's extract section offers
        offered = set()
        for m in re.finditer(r"^\s*style\s+(\S+)\s+variants\s+(.*)$", Path(tech).read_text(errors="replace"), re.M):
            for v in re.findall(r"\(([^)]*)\)", m.group(2)):
                offered.add(f"{m.group(1)}({v})")
        flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
        plat = flow_home / "platforms" / "ihp-sg13g2"
        if not plat.is_dir():
            self.problems.append(f"nokit: no ORFS platform at {plat} (set FLOW_HOME)")
        # ORFS's own scripts time the block during the flow: no derate of theirs
        if plat.is_dir():
            hits = []
            for f in sorted((flow_home / "scripts").rglob("*.tcl")):
                for ln, line in enumerate(f.read_text(errors="replace").splitlines(), 1):
                    if re.match(r"^\s*set_timing_derate\b", line):
                        hits.append((f"ORFS {f.relative_to(flow_home)}:{ln}", line.strip()))
            for where, line in hits:
                try:
                    cmds = tcl_commands(line, where)
                except ReadError:
                    cmds = [(0, ["set_timing_derate"])]
                self._sdc_values(where, [(0, w) for _, w in cmds], complete=False)
            for side in ("early", "late"):
                if not hits:
                    self.add(f"derate.{side}", 1.0, f"ORFS {flow_home / 'scripts'}/*.tcl: no set_timing_derate "
                             f"(OpenSTA default 1.0)", kind="num")
        # (whether the kit offers an RC corner does not make it used: these
        # do not count as consumers)
        for r, body in self.spec["rc"].items():
            st = body["magic_style"]
            self.add(f"rc.{r}.magic_style", st if st in offered else f"<not offered; kit has {sorted(offered)}>",
                     "kit Magic ihp-sg13g2-extract.tech styles", counts=False)
            f = body["orfs_rcx_rules"]
            if plat.is_dir():
                self.add(f"rc.{r}.orfs_rcx_rules", f if (plat / f).is_file() else f"<no {f} in {plat}>",
                         f"ORFS platform {plat.name}", counts=False)

    # ---------------------------------------------------------------- flow
    def flow(self):
        from . import flow as F
        self.add("flow.design", F.DESIGN, "skald.flow.DESIGN")
        cfg_path = self.root / F.FLOW_DIR.relative_to(F.ROOT) / "config.mk"
        cfg_label = self.rel(cfg_path)
        cfg = self.file(cfg_label, cfg_path)
        if cfg is None:
            return
        typ_default, slow_default = F.default_libs()
        plat_label = "skald.flow platform config.mk"
        plat = self.text(plat_label, F.platform_config(Path(typ_default).name, Path(slow_default).name))
        pdir = "/PLATFORM_DIR"
        try:
            design_vars = make_vars([(cfg_label, cfg, str(cfg_path))], {"PLATFORM_DIR": pdir})
            allv = make_vars([(cfg_label, cfg, str(cfg_path)), (plat_label, plat, pdir + "/config.mk")],
                             {"PLATFORM_DIR": pdir})
        except ReadError as e:
            self.problems.append(f"{cfg_label} / {plat_label}: {e}")
            return

        def v(name, vars_=allv):
            x = vars_.get(name)
            return (x[0], x[1]) if x else (None, f"{cfg_label}+{plat_label} (unset)")

        val, w = v("DESIGN_NAME", design_vars)
        self.add("flow.design", val, f"{w} DESIGN_NAME")
        val, w = v("SDC_FILE", design_vars)
        self.add("flow.sdc", self.rel(Path(val)) if val else None, f"{w} SDC_FILE")
        if val:
            # the SDC ORFS reads
            t = self.file(self.rel(Path(val)), self.root / self.rel(Path(val)))
            if t is not None:
                self.sdc(self.rel(Path(val)), t)
        for name in ("VERILOG_FILES", "SYNTH_NETLIST_FILES"):
            val, w = v(name, design_vars)
            self.add("flow.verilog", " ".join(self.rel(Path(x)) for x in val.split()) if val else None,
                     f"{w} {name}")
        self._platform(allv, f"{cfg_label}+{plat_label}")
        # skald.flow's default Liberty arguments
        for p, key, arg in ((typ_default, "flow.sta_corner", "--lib"),
                            (slow_default, "flow.slow_lib_corner", "--slow-lib")):
            self.add((key, f"corners.{self.spec['flow'][key.split('.')[1]]}.liberty"),
                     self.corner_of_lib(Path(p).name), f"skald.flow default {arg} {p}")
        # skald.flow's own STA script, written for a temporary results folder holding the
        # routed design's SDC and SPEF (skald.flow writes none without them: sta_inputs);
        # the SDC a run reads is the run's, checked on a run folder (flow_run)
        with tempfile.TemporaryDirectory(prefix="skald_spec_") as td:
            res = Path(td) / "results"
            res.mkdir()
            (res / "6_final.sdc").write_text("")
            (res / "6_final.spef").write_text("*D_NET stand_in 0\n")
            label = "skald.flow sta.tcl"
            tcl = self.text(label, F.sta_tcl(res, Path(typ_default), res / "6_final.v"))
            self.sta_script(label, tcl, corner_key="flow.sta_corner")

    def _platform(self, allv: dict, what: str):
        """The platform values of evaluated make variables (design config + platform config)."""
        def v(name):
            x = allv.get(name)
            return (x[0], x[1]) if x else (None, f"{what} (unset)")

        # which Liberty is TYP / SLOW / LIB_FILES
        for name, key in (("TYP_LIB_FILES", "flow.typ_lib_corner"), ("LIB_FILES", "flow.typ_lib_corner"),
                          ("SLOW_LIB_FILES", "flow.slow_lib_corner")):
            val, w = v(name)
            files = [Path(x).name for x in (val or "").split()]
            corner = self.corner_of_lib(files[0]) if len(files) == 1 else (None if not files else str(files))
            self.add((key, f"corners.{self.spec['flow'][key.split('.')[1]]}.liberty"), corner,
                     f"{w} {name} = {val}")
        for name in ("FAST_LIB_FILES", "CORNERS", "TIMING_DERATE"):
            if allv.get(name, ("",))[0]:
                self.problems.append(f"{allv[name][1]}: {name} is set ({allv[name][0]!r}); the spec check "
                                     f"does not know it")
        val, w = v("PWR_NETS_VOLTAGES")
        parts = (val or "").split()
        tc = self.spec["flow"]["typ_lib_corner"]
        self.add((f"corners.{tc}.voltage_v", "flow.typ_lib_corner"),
                 _num(parts[1]) if len(parts) == 2 else None, f"{w} PWR_NETS_VOLTAGES = {val}",
                 expect=lambda s: s["corners"][s["flow"]["typ_lib_corner"]]["voltage_v"], kind="num")
        val, w = v("RCX_RULES")
        rc = self.spec["corners"][tc].get("rc")
        self.add((f"rc.{rc}.orfs_rcx_rules", f"corners.{tc}.rc"), Path(val).name if val else None,
                 f"{w} RCX_RULES (the flow's OpenRCX extraction)",
                 expect=lambda s: s["rc"].get(s["corners"][s["flow"]["typ_lib_corner"]].get("rc"), {})
                 .get("orfs_rcx_rules"))

    def sta(self):
        from . import sta as S, views
        with tempfile.TemporaryDirectory(prefix="skald_spec_") as td:
            for n in views.CORNER_NAMES:
                p = S.write_sta_script(Path(td) / f"sta_{n}.tcl", n)
                label = f"skald.sta ({n})"
                self.sta_script(label, self.text(label, p.read_text()), corner=n)

    def flow_run(self, run: Path):
        """An actual skald.flow run folder: its sta.tcl, the SDC it read, its platform config."""
        tcl = run / "sta.tcl"
        t = self.file(f"run {tcl}", tcl)
        if t is not None:
            self.sta_script(f"run {tcl}", t, corner_key="flow.sta_corner", run=True)
        pc = run / "platform" / "config.mk"
        t = self.file(f"run {pc}", pc)
        if t is not None:
            from . import flow as F
            cfg_path = self.root / F.FLOW_DIR.relative_to(F.ROOT) / "config.mk"
            cfg = self.file(self.rel(cfg_path), cfg_path) or ""
            try:
                vars_ = make_vars([(self.rel(cfg_path), cfg, str(cfg_path)), (f"run {pc}", t, str(pc))],
                                  {"PLATFORM_DIR": str(run / "platform")})
            except ReadError as e:
                self.problems.append(str(e))
                return
            self._platform(vars_, f"run {pc}")

    # ---------------------------------------------------------------- Tcl / SDC
    def sta_script(self, label: str, text: str, corner: str | None = None, corner_key: str | None = None,
                   run: bool = False):
        """An STA script's values; `text` has been through self.text/self.file."""
        try:
            cmds = tcl_commands(text, label)
        except ReadError as e:
            self.problems.append(str(e))
            return
        libs = [w[-1] for _, w in cmds if w[0] == "read_liberty"]
        names = [Path(x).name for x in libs]
        got = self.corner_of_lib(names[0]) if len(names) == 1 else (str(names) if names else None)
        if corner is not None:
            self.add((f"corners.{corner}.liberty",), Path(libs[0]).stem if len(libs) == 1 else None,
                     f"{label} read_liberty")
        if corner_key is not None:
            self.add((corner_key, f"corners.{self.spec['flow'][corner_key.split('.')[1]]}.liberty"), got,
                     f"{label} read_liberty {' '.join(libs)}")
        links = [w[1] for _, w in cmds if w[0] == "link_design" and len(w) > 1]
        self.add("flow.design", links[0] if len(links) == 1 else None, f"{label} link_design")
        sdc_cmds = []
        for ln, w in cmds:
            if w[0] == "read_sdc":
                p = Path(w[-1])
                if corner_key is not None and not run:
                    # skald.flow reads the routed design's SDC (ORFS writes it from the
                    # block's, flow.sdc, which the design config names), never another
                    if p.name != "6_final.sdc":
                        self.problems.append(f"flow.sdc: {label}:{ln} read_sdc of {p.name}: skald.flow's STA reads "
                                             f"the routed design's 6_final.sdc")
                    continue
                lab = f"run {p}" if run else self.rel(p)
                path = p if run else self.root / self.rel(p)
                t = self.file(lab, path)
                if t is not None:
                    self.sdc(lab, t)
            elif w[0] == "read_verilog":
                if corner is not None:
                    self.add("flow.verilog", self.rel(Path(w[-1])), f"{label}:{ln} read_verilog")
            elif w[0] in _SDC_CMDS:
                sdc_cmds.append((ln, w))
            elif w[0] not in _STA_CMDS:
                self.problems.append(f"{label}:{ln}: command {w[0]!r} is not known to the spec check")
        if sdc_cmds:
            self._sdc_values(label, sdc_cmds)
        elif not any(w[0] == "read_sdc" for _, w in cmds):
            self.problems.append(f"{label}: no constraints (neither read_sdc nor SDC commands)")

    def sdc(self, label: str, text: str):
        """An SDC file's values; `text` has been through self.file."""
        try:
            cmds = tcl_commands(text, label)
        except ReadError as e:
            self.problems.append(str(e))
            return
        bad = [(ln, w) for ln, w in cmds if w[0] not in _SDC_CMDS]
        for ln, w in bad:
            self.problems.append(f"{label}:{ln}: SDC command {w[0]!r} is not known to the spec check")
        self._sdc_values(label, [(ln, w) for ln, w in cmds if w[0] in _SDC_CMDS])

    def code(self):
        """SDC commands written as string literals in CI's own source (an STA
        script of the block that does not come from skald.sta): their values
        are consumer values too.  (Benches elsewhere, such as skald.libcheck's,
        set their own slews on purpose and are not the block's constraints.)"""
        import ast
        names = "|".join(sorted(_SDC_CMDS - {"current_design", "set_units"}))
        pat = re.compile(rf"^\s*({names})\b.*$", re.M)
        anywhere = re.compile(rf"\b({names})\b")
        for rel in CODE_WITH_BLOCK_STA:
            py = self.root / rel
            if not py.is_file():
                continue
            src = self.file(rel, py)
            if src is None or not anywhere.search(src):
                continue
            try:
                tree = ast.parse(src, rel)
            except SyntaxError as e:
                self.problems.append(f"{rel}:{e.lineno}: cannot parse ({e.msg})")
                continue
            in_fstring = {id(v) for n in ast.walk(tree) if isinstance(n, ast.JoinedStr) for v in n.values}
            for node in ast.walk(tree):
                if id(node) in in_fstring:
                    continue
                if isinstance(node, ast.JoinedStr):
                    lits = [v.value for v in node.values if isinstance(v, ast.Constant) and isinstance(v.value, str)]
                    if any(pat.search(t) for t in lits):
                        self.problems.append(f"{rel}:{node.lineno}: builds an SDC command at run time; "
                                             f"STA constraints come from skald.sta (spec.toml)")
                elif isinstance(node, ast.Constant) and isinstance(node.value, str):
                    for m in pat.finditer(node.value):
                        try:
                            cmds = tcl_commands(m.group(0), rel)
                        except ReadError:
                            cmds = []
                        self._sdc_values(f"{rel}:{node.lineno}", [(0, w) for _, w in cmds], complete=False)

    def _sdc_values(self, label: str, cmds, complete: bool = True):
        seen = {c: 0 for c in _SDC_CMDS}
        derates = {"early": [], "late": []}
        for ln, w in cmds:
            name = w[0]
            opts, pos = _options(name, w[1:])
            seen[name] += 1
            at = f"{label}:{ln} {name}" if ln else f"{label} {name}"
            num = _num(pos[0]) if pos else None
            if name == "create_clock":
                self.add("sdc.clock_name", opts.get("-name"), at + " -name")
                self.add("sdc.clock_period_ns", _num(opts.get("-period")), at + " -period", kind="num")
                self.add("sdc.clock_virtual", not pos, at + (" (no source: virtual)" if not pos else
                                                                f" sources {pos}"))
            elif name in ("set_input_delay", "set_output_delay"):
                key = "sdc.input_delay_ns" if name == "set_input_delay" else "sdc.output_delay_ns"
                self.add(key, num, at, kind="num")
                self.add("sdc.clock_name", _clock_ref(opts.get("-clock")), at + " -clock")
            elif name == "set_input_transition":
                self.add("sdc.input_transition_ns", num, at, kind="num")
            elif name == "set_load":
                self.add("sdc.output_load_pf", num, at, kind="num")
            elif name == "set_timing_derate":
                sides = [s for s in ("early", "late") if f"-{s}" in opts] or ["early", "late"]
                for s in sides:
                    derates[s].append(num)
                    self.add(f"derate.{s}", num, at, kind="num")
            elif name == "set_max_transition":
                self.add("limits.max_transition_ns", num, at, kind="num")
            elif name == "set_max_capacitance":
                self.add("limits.max_capacitance_pf", num, at, kind="num")
        if not complete:
            return
        for s in ("early", "late"):
            if not derates[s]:
                self.add(f"derate.{s}", 1.0, f"{label}: no set_timing_derate -{s} (OpenSTA default 1.0)",
                         kind="num")
        for name, key in (("create_clock", "sdc.clock_period_ns"), ("set_input_delay", "sdc.input_delay_ns"),
                          ("set_output_delay", "sdc.output_delay_ns"),
                          ("set_input_transition", "sdc.input_transition_ns"), ("set_load", "sdc.output_load_pf")):
            if not seen[name]:
                self.add(key, None, f"{label}: no {name}")


# sources whose SDC string literals are the block's STA constraints
CODE_WITH_BLOCK_STA = ("skald/ci.py",)
_SDC_CMDS = {"create_clock", "set_input_delay", "set_output_delay", "set_input_transition", "set_load",
             "set_timing_derate", "set_max_transition", "set_max_capacitance", "current_design", "set_units"}
_STA_CMDS = {"read_liberty", "read_verilog", "link_design", "read_sdc", "read_spef", "report_checks",
             "report_check_types", "report_tns", "report_wns", "report_worst_slack", "report_power", "exit",
             "puts", "report_clock_properties"}
# options that take a value, per command (others starting with '-' are flags)
_VALUE_OPTS = {
    "create_clock": {"-name", "-period", "-waveform", "-comment"},
    "set_input_delay": {"-clock", "-reference_pin"},
    "set_output_delay": {"-clock", "-reference_pin"},
    "set_input_transition": {"-clock"},
    "set_load": {"-corner"},
    "set_timing_derate": set(),
    "set_units": {"-time", "-capacitance", "-resistance", "-voltage", "-current", "-power", "-distance"},
}


def _options(cmd: str, words: list[str]) -> tuple[dict, list[str]]:
    vopts = _VALUE_OPTS.get(cmd, set())
    opts, pos, i = {}, [], 0
    while i < len(words):
        w = words[i]
        if w.startswith("-") and not re.match(r"^-[\d.]", w):
            if w in vopts and i + 1 < len(words):
                opts[w] = words[i + 1]
                i += 2
                continue
            opts[w] = True
        else:
            pos.append(w)
        i += 1
    return opts, pos


def _num(s):
    if s is None or s is True:
        return None
    try:
        return float(s)
    except (TypeError, ValueError):
        return s


def _clock_ref(s):
    if not isinstance(s, str):
        return None
    m = re.match(r"^\[\s*get_clocks\s+\{?\s*([^\s{}\]]+)\s*\}?\s*\]$", s.strip())
    return m.group(1) if m else s.strip()


# ====================================================================== check

def compare(root: Path = ROOT, spec_path: Path | str = SPEC_PATH, *, spec: dict | None = None,
            edits: dict[str, list[tuple[str, str]]] | None = None, flow_run: Path | None = None) -> Result:
    """Gather every consumer value and compare it with the spec; see the module doc."""
    res = Result()
    try:
        spec = spec if spec is not None else load_spec(spec_path)
    except SpecError as e:
        res.problems.append(f"spec: {e}")
        return res
    g = _Gather(Path(root), spec, edits)
    try:
        for step in (g.characterizer, g.views, g.pex, g.liberty, g.kit, g.flow, g.sta, g.code, g.ring,
                     g.balance, g.dual_timing, g.symmetry, g.char, g.ci, g.libcheck):
            step()
        if flow_run is not None:
            g.flow_run(Path(flow_run))
    except ReadError as e:
        res.problems.append(str(e))
    except SpecError as e:   # the producers read the repo's spec.toml when imported
        res.problems.append(f"spec (as the producers read it): {e}")
    res.problems += g.problems
    for lab in g.edits:
        if lab not in g.used_edits:
            res.problems.append(f"edit of {lab!r} applied to nothing (read: {', '.join(sorted(set(g.labels)))})")
    spec_keys = set(leaves(spec))
    for o in g.obs:
        try:
            want = o.expect(spec) if o.expect else get(spec, o.keys[0])
        except (KeyError, TypeError):
            want = None
        ok = _same(o.kind, o.value, want)
        res.comparisons.append((o.keys[0], o.source, want, o.value, ok))
        for k in (o.keys if o.counts else ()):
            if k in spec_keys:
                res.compared_keys[k] = res.compared_keys.get(k, 0) + 1
        if not ok:
            also = f" (with {', '.join(o.keys[1:])})" if len(o.keys) > 1 else ""
            res.problems.append(f"{o.keys[0]}{also}: spec {_fmt(want)}, {o.source} has {_fmt(o.value)}")
    for k in sorted(spec_keys):
        if k not in res.compared_keys:
            res.problems.append(f"{k}: spec value compared with no consumer")
    for k in ("typ_lib_corner", "slow_lib_corner", "sta_corner"):
        n = spec["flow"][k]
        if not spec["corners"][n]["built"]:
            res.problems.append(f"flow.{k}: corner {n!r} is not built (corners.{n}.built = false)")
    for n, c in spec["corners"].items():
        if c["built"] and "rc" not in c:
            res.problems.append(f"corners.{n}.built: a built corner needs an rc pairing (corners.{n}.rc)")
        want = liberty_name(n, c["voltage_v"], c["temperature_c"])
        if c["liberty"] != want:
            res.problems.append(f"corners.{n}.liberty: {c['liberty']!r} breaks the naming rule for "
                                f"{c['voltage_v']:g} V, {c['temperature_c']:g} C ({want!r})")
    return res


def check(root: Path = ROOT, spec_path: Path | str = SPEC_PATH, **kw) -> list[str]:
    """Problems (empty list: every consumer agrees with the spec and every spec
    value is compared with at least one consumer)."""
    return compare(root, spec_path, **kw).problems


# ====================================================================== cases

def load_cases(path: Path | str = CASES_PATH) -> dict:
    p = Path(path)
    try:
        d = tomllib.loads(p.read_text())
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise SpecError(f"{p}: {e}") from None
    for i, c in enumerate(d.get("spec", [])):
        if set(c) != {"key", "value"}:
            raise SpecError(f"{p}: [[spec]] #{i + 1} needs exactly key and value, has {sorted(c)}")
    for i, c in enumerate(d.get("consumer", [])):
        if set(c) != {"doc", "old", "new", "key"}:
            raise SpecError(f"{p}: [[consumer]] #{i + 1} needs doc, old, new, key; has {sorted(c)}")
    return d


def run_cases(root: Path = ROOT, spec_path: Path | str = SPEC_PATH, cases_path: Path | str = CASES_PATH
              ) -> list[str]:
    """Run every committed case; one line each: 'spec case <key>=<value>: caught (...)'
    or '...: MISSED (...)'.  A case is caught when the check reports a problem
    naming the changed key (and, for a consumer case, the consumer).  The
    unchanged spec must be clean first, and every spec value needs a case."""
    spec_path = Path(spec_path)
    cases = load_cases(cases_path)
    base = check(root, spec_path)
    lines = [f"spec baseline (unchanged {spec_path.name}): " + ("clean" if not base else
                                                               f"MISSED: {len(base)} problem(s): {base[0]}")]
    text = spec_path.read_text()
    spec = parse_spec(text, str(spec_path))
    covered = set()
    with tempfile.TemporaryDirectory(prefix="skald_spec_cases_") as td:
        for c in cases.get("spec", []):
            key, val = c["key"], c["value"]
            head = f"spec case {key}={_toml_literal(val)}"
            covered.add(key)
            try:
                copy_path = Path(td) / "spec.toml"
                copy_path.write_text(edit_spec_text(text, key, val))
            except SpecError as e:
                lines.append(f"{head}: MISSED (invalid case: {e})")
                continue
            if base:
                lines.append(f"{head}: MISSED (baseline not clean)")
                continue
            probs = check(root, copy_path)
            hit = [p for p in probs if key in p]
            lines.append(f"{head}: " + (f"caught ({hit[0]})" if hit else
                                        f"MISSED ({len(probs)} other problem(s)" +
                                        (f": {probs[0]})" if probs else ")")))
    for c in cases.get("consumer", []):
        head = f"spec case {c['doc']}: {c['old']!r} -> {c['new']!r}"
        if base:
            lines.append(f"{head}: MISSED (baseline not clean)")
            continue
        probs = check(root, spec_path, edits={c["doc"]: [(c["old"], c["new"])]})
        if any(p.startswith("edit of ") for p in probs):
            lines.append(f"{head}: MISSED (invalid case: {[p for p in probs if p.startswith('edit of ')][0]})")
            continue
        hit = [p for p in probs if c["key"] in p and c["doc"] in p]
        lines.append(f"{head}: " + (f"caught ({hit[0]})" if hit else
                                    f"MISSED ({len(probs)} other problem(s)" + (f": {probs[0]})" if probs else ")")))
    for k in leaves(spec):
        if k not in covered:
            lines.append(f"spec case {k}: MISSED (no case changes this value)")
    return lines


def cases_ok(lines: list[str]) -> bool:
    return bool(lines) and not any(": MISSED" in l for l in lines)


# ====================================================================== CLI

def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--spec", default=str(SPEC_PATH))
    ap.add_argument("--root", default=str(ROOT), help="repo whose committed files are checked")
    ap.add_argument("--flow-run", help="also check a skald.flow run folder (its sta.tcl, SDC, platform)")
    ap.add_argument("--cases", action="store_true", help="also run tests/cases/spec/cases.toml")
    ap.add_argument("-v", "--verbose", action="store_true", help="print every comparison")
    a = ap.parse_args(argv)
    r = compare(Path(a.root), a.spec, flow_run=Path(a.flow_run) if a.flow_run else None)
    if a.verbose:
        for key, src, want, got, ok in r.comparisons:
            print(f"{'ok ' if ok else 'BAD'} {key}: spec {_fmt(want)} | {src}: {_fmt(got)}")
    try:
        n_keys = len(leaves(load_spec(a.spec)))
    except SpecError:
        n_keys = 0
    print(f"spec check: {n_keys} spec values, {len(r.comparisons)} consumer values compared, "
          f"{len(r.problems)} problem(s)")
    for p in r.problems:
        print(f"  {p}")
    ok = r.ok
    if a.cases:
        lines = run_cases(Path(a.root), a.spec)
        for l in lines:
            print(l)
        ok = ok and cases_ok(lines)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
