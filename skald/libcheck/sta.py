"""OpenSTA on a bench netlist: edge-specific path queries, read back as JSON.

Each query is ``report_checks -unconstrained -path_delay max|min
-<in>_through <dut pin> [-<out>_through <dut output>] -format json``: the path
must enter the cell pin with the given edge and leave the output with the
given edge, so that an arc whose timing_sense does not match the simulated
edges has no path.  Each query is made for max and for min paths: OpenSTA
loads a net with the high ends of the input pins' capacitance ranges for max
and with the low ends for min; the check uses the mean of the two.
A query may assign the slew of one edge at a pin first (set_assigned_transition):
the check times a cell's tables at the input slew its simulation had.
Every other arc into the same output is disabled (set_disable_timing) while an
arc is queried, so that the output slew STA reports is the queried arc's own
(OpenSTA keeps one slew per pin and edge, the worst over its arcs).

A query may set the cell's other inputs by set_case_analysis first: that is how
one timing group of several with a ``when`` between the same pins is selected.
OpenSTA 3.1.0 (runs on a cell with two conditional groups and a default group
without when between one pair of pins, in the work of commit 9ce9a91, 2026-12-18;
tests/test_code_arcs.py times each group so in every unit step): without case analysis it times
every group and reports the worst; with the other inputs set so that one
group's when holds, that group alone (the default group is disabled, its other
edge too); with every when false, the default group alone.  The output pin's slew
is not the selected group's, though: OpenSTA keeps one slew per pin and edge
over every group into it, those a when disables included (the smallest for min
paths, the largest for max), so the check reads a conditional group's own
transition from its table at OpenSTA's pin slew and load (check.table_at).

A query without an output pin asks only for the arrival and slew of one edge at
an input pin (the drivers' selection): those come from report_arrival and
report_slews (min:max) at the pin, since a path may not continue past it (an
edge of an input with no arc for it, such as the falling edge of an input that
acts only on the rising side).
"""
from __future__ import annotations

import json
import shutil
from dataclasses import dataclass
from pathlib import Path

from skald.kit import NoKit
from skald.tool import ToolError, run as run_tool

MARK = "@@libcheck "


@dataclass(frozen=True)
class Query:
    key: str
    in_pin: str                     # hierarchical pin, e.g. b0_dut/A
    in_dir: str                     # rise / fall
    out_pin: str | None = None
    out_dir: str | None = None
    disable: tuple[tuple[str, str, str], ...] = ()   # (instance, from pin, to pin)
    assign: tuple[tuple[str, str, float], ...] = ()  # (pin, rise|fall, slew ns) set before the query
    case: tuple[tuple[str, int], ...] = ()           # (pin, 0|1) set_case_analysis for the query


def sta_exe() -> str:
    exe = shutil.which("sta")
    if not exe:
        raise NoKit("nokit: OpenSTA (sta) not found on PATH")
    return exe


def _tcl_list(names):
    return "{" + " ".join(names) + "}"


DELAYS = ("max", "min")


def script(libs: list[Path], verilog: Path, top: str, input_slew_ns: float,
           queries: list[Query], net_loads: dict[str, float] | None = None) -> str:
    L = [f"read_liberty {Path(p).resolve()}" for p in libs]
    L += [f"read_verilog {Path(verilog).resolve()}", f"link_design {top}",
          f"set_input_transition {input_slew_ns:.6g} [all_inputs]"]
    for net, c in sorted((net_loads or {}).items()):
        L.append(f"set_load {c:.6g} [get_nets {net}]")
    for q in queries:
        if q.out_pin is None:
            L.append(f'puts "{MARK}{q.key}@pin"')
            L.append(f"report_arrival -digits 6 [get_pins {q.in_pin}]")
            L.append(f"report_slews -digits 6 [get_pins {q.in_pin}]")
            continue
        for inst, a, b in q.disable:
            L.append(f"set_disable_timing -from {a} -to {b} [get_cells {inst}]")
        for pin, edge, slew in q.assign:
            L.append(f"set_assigned_transition -{edge} {slew:.6g} [get_pins {pin}]")
        for pin, v in q.case:
            L.append(f"set_case_analysis {int(v)} [get_pins {pin}]")
        args = [f"-{q.in_dir}_through [get_pins {q.in_pin}]"]
        if q.out_pin:
            args.append(f"-{q.out_dir}_through [get_pins {q.out_pin}]")
        for pd in DELAYS:
            L.append(f'puts "{MARK}{q.key}@{pd}"')
            L.append(f"report_checks -unconstrained -path_delay {pd} -group_path_count 1 "
                     + " ".join(args) + " -fields {slew capacitance} -format json")
        for inst, a, b in q.disable:
            L.append(f"unset_disable_timing -from {a} -to {b} [get_cells {inst}]")
        if q.case:
            L.append(f"unset_case_analysis [get_pins {_tcl_list(p for p, _ in q.case)}]")
    L.append(f'puts "{MARK}end"')
    return "\n".join(L) + "\n"


def _pin_figures(body: str, q: Query, log: Path) -> dict:
    """{pin: figures} of one edge at a pin from report_arrival ('r a:b f c:d') and
    report_slews ('PIN ^ a:b v c:d'), each min:max; the figure is their mean."""
    import re
    num = r"(-?[\d.]+(?:e-?\d+)?):(-?[\d.]+(?:e-?\d+)?)"
    arr = re.search(rf"\br {num}\s+f {num}", body)
    slw = re.search(rf"\^ {num}\s+v {num}", body)
    if not arr or not slw:
        raise RuntimeError(f"OpenSTA gave no arrival or slew at {q.in_pin}; see {log}")
    k = 0 if q.in_dir == "rise" else 2
    a_min, a_max = float(arr.group(k + 1)), float(arr.group(k + 2))
    s_min, s_max = float(slw.group(k + 1)), float(slw.group(k + 2))
    fig = {"arrival": (a_min + a_max) / 2, "slew": (s_min + s_max) / 2, "cap": 0.0,
           "max": {"arrival": a_max, "slew": s_max, "cap": 0.0},
           "min": {"arrival": a_min, "slew": s_min, "cap": 0.0}}
    return {q.in_pin: fig}


def run(run_dir: Path, libs: list[Path], verilog: Path, top: str, input_slew_ns: float,
        queries: list[Query], name: str = "sta",
        net_loads: dict[str, float] | None = None) -> dict[str, dict | None]:
    """Run the queries; key -> {pin: {'arrival': ns, 'slew': ns, 'cap': pF}}, each
    figure the mean of the max and min path (None when STA finds no such path
    in either)."""
    exe = sta_exe()
    run_dir.mkdir(parents=True, exist_ok=True)
    tcl = run_dir / f"{name}.tcl"
    tcl.write_text(script(libs, verilog, top, input_slew_ns, queries, net_loads))
    log = run_dir / f"{name}.log"
    # OpenSTA that cannot start, exits with an error or hangs raises ToolError (a RuntimeError)
    p = run_tool([exe, "-no_splash", "-exit", tcl.name], log=log, cwd=run_dir, tool="OpenSTA")
    if f"{MARK}end" not in p.stdout:
        raise ToolError("OpenSTA", f"exit status 0 but no end mark on {tcl}: its script did not finish", log,
                        status=0, output=p.stdout + p.stderr)
    bad = [ln for ln in (p.stdout + p.stderr).splitlines() if ln.startswith(("Error", "Warning"))]
    if bad:
        raise RuntimeError(f"OpenSTA reported problems on {tcl} (see {log}): {bad[:3]}")
    return read_output(p.stdout, queries, log)


def _path_pins(data, key: str, log) -> dict | None:
    """{pin: figures} of the first path of one report_checks -format json answer; None
    when it holds no path.  RuntimeError on JSON of another shape."""
    if not isinstance(data, dict) or not isinstance(data.get("checks"), list):
        raise RuntimeError(f"OpenSTA JSON for {key} has no list of checks; see {log}")
    checks = data["checks"]
    if not checks:
        return None
    path = checks[0].get("source_path") if isinstance(checks[0], dict) else None
    if not isinstance(path, list) or not path:
        raise RuntimeError(f"OpenSTA JSON for {key}: its first check has no source_path; see {log}")
    pins = {}
    for n, st in enumerate(path):
        try:
            pins[st["pin"]] = {"arrival": float(st["arrival"]) * 1e9, "slew": float(st["slew"]) * 1e9,
                               "cap": float(st.get("capacitance", 0.0)) * 1e12}
        except (KeyError, TypeError, ValueError) as e:
            raise RuntimeError(f"OpenSTA JSON for {key}: point {n} of its path lacks a pin, arrival "
                               f"or slew, or one is not a number ({e!r}); see {log}") from None
    return pins


def read_output(stdout: str, queries: list[Query], log) -> dict[str, dict | None]:
    """The answers of a run's output (script()): each query's marked part read whole.
    A part that is empty, JSON that does not read or is of another shape, a marker of no
    query, a query asked twice or not answered raise RuntimeError naming ``log``."""
    if f"{MARK}end" not in stdout:
        raise RuntimeError(f"OpenSTA's output lacks its end marker (cut off); see {log}")
    raw: dict[str, dict | None] = {}
    at_pin = {q.key: q for q in queries if q.out_pin is None}
    keys = {f"{q.key}@pin" if q.out_pin is None else f"{q.key}@{pd}" for q in queries for pd in DELAYS}
    parts = stdout.split(MARK)
    for part in parts[1:]:
        key, _, body = part.partition("\n")
        key = key.strip()
        if key == "end":
            continue
        if key not in keys:
            raise RuntimeError(f"OpenSTA output: a part marked {key!r}, which no query asked for; see {log}")
        if key in raw:
            raise RuntimeError(f"OpenSTA output: {key} answered twice; see {log}")
        body = body.strip()
        if not body:
            raise RuntimeError(f"OpenSTA output: nothing printed for {key}; see {log}")
        if key.endswith("@pin"):
            raw[key] = _pin_figures(body, at_pin[key[:-4]], log)
            continue
        if body.startswith("No paths"):
            raw[key] = None
            continue
        try:
            data = json.loads(body)
        except json.JSONDecodeError as e:
            raise RuntimeError(f"OpenSTA JSON for {key} unreadable ({e}); see {log}") from None
        raw[key] = _path_pins(data, key, log)
    out: dict[str, dict | None] = {}
    for q in queries:
        if q.out_pin is None:
            if f"{q.key}@pin" in raw:
                out[q.key] = raw[f"{q.key}@pin"]
            continue
        got = [raw.get(f"{q.key}@{pd}") for pd in DELAYS]
        if any(f"{q.key}@{pd}" not in raw for pd in DELAYS):
            continue
        if any(g is None for g in got):
            out[q.key] = None
            continue
        pins = {}
        for pin in set(got[0]) & set(got[1]):
            pins[pin] = {f: (got[0][pin][f] + got[1][pin][f]) / 2 for f in ("arrival", "slew", "cap")}
            pins[pin]["max"] = got[0][pin]
            pins[pin]["min"] = got[1][pin]
        out[q.key] = pins
    missing = [q.key for q in queries if q.key not in out]
    if missing:
        raise RuntimeError(f"OpenSTA gave no answer for {missing[:3]}; see {log}")
    return out
