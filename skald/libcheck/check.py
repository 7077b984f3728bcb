"""Simulate once, then compare a Liberty (the good one, or a damaged copy) with
the simulations through OpenSTA.  See skald/libcheck/__init__.py."""
from __future__ import annotations

import dataclasses
import hashlib
import json
import math
import re
import statistics
import time
from dataclasses import asdict, dataclass
from pathlib import Path

from . import bench as B
from . import kitlib, libview, points as P, sta
from itertools import product

from .libview import TABLES
from .logic import (CellLogic, LogicError, arcs_of, code_steps, events_of, held_codes, parse_expr,
                    sense_of, walk)
from .tolerance import LIMITS, order_agrees, within
from skald.spec import load_spec, points_problem

# A settled output: a 1 above LEVEL_HI x VDD, a 0 below LEVEL_LO x VDD, nothing between
# (spec.toml [libcheck] settled_high_pct, settled_low_pct; gate libcheck-settled).
_LIBCHECK = load_spec()["libcheck"]
LEVEL_HI = _LIBCHECK["settled_high_pct"] / 100.0
LEVEL_LO = _LIBCHECK["settled_low_pct"] / 100.0


def settled_level(v, vdd: float) -> int | None:
    """The level an output read as settled has: 1 above LEVEL_HI x vdd, 0 below LEVEL_LO x
    vdd, else (between, no figure, a figure that is no finite number) None."""
    if v is None or isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
        return None
    return 1 if v > LEVEL_HI * vdd else 0 if v < LEVEL_LO * vdd else None


def settled_problem(v, want, vdd: float) -> str | None:
    """None when ``v`` (volts) settled at logic level ``want`` (0 or 1), else why not (the
    gate libcheck-settled): the end of each step of a bench, each leakage state's outputs."""
    lvl = settled_level(v, vdd)
    if want not in (0, 1):
        return f"the Liberty logic gives no level ({want!r})"
    if v is None or isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
        return f"no figure ({v!r})"
    if lvl is None:
        return (f"{v!r} V is no settled level (a 1 above {LEVEL_HI * 100:g} %, a 0 below "
                f"{LEVEL_LO * 100:g} % of VDD {vdd:g} V)")
    if lvl != want:
        return f"{v!r} V settled at {lvl}, the Liberty logic gives {want}"
    return None


def probe_settled() -> tuple[float, float] | None:
    """The limits settled_level applies, (high, low) in % of VDD, found from its verdicts
    alone (skald.probe: a 1 moved down from VDD, a 0 moved up from 0), for the spec check."""
    from skald.probe import boundary
    down = boundary(lambda x: settled_level(1.0 - x, 1.0) == 1, 1.0)
    up = boundary(lambda x: settled_level(x, 1.0) == 0, 1.0)
    if down < 0 or up < 0:
        return None
    return round((1.0 - down) * 100.0, 9), round(up * 100.0, 9)


@dataclass
class Result:
    ok: bool
    lines: list[str]                 # Markdown
    problems: list[str]
    sims: dict[str, dict]            # corner -> simulation record (JSON-able)
    rows: dict[str, dict]            # corner -> comparison data
    seconds: float = 0.0


# ----------------------------------------------------------------- simulate
def _pex_paths(views: Path, cells) -> dict[str, Path]:
    out = {}
    for c in cells:
        p = views / "cells" / c / f"{c}_pex.spice"
        if not p.is_file():
            raise FileNotFoundError(f"no extracted netlist {p}: build the views first "
                                    f"(python3 -m skald.views --out {views})")
        out[c] = p
    return out


def _kit_thresholds(kit_lib: Path) -> dict:
    lib_head = kit_lib.read_text()[:20000]
    vals = {}
    for k in ("slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
              "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall",
              "slew_derate_from_library"):
        m = re.search(rf"\b{k}\s*:\s*([\d.]+)", lib_head)
        if not m:
            raise ValueError(f"{kit_lib}: no {k}")
        vals[k] = float(m.group(1))
    if vals["slew_derate_from_library"] != 1.0 or \
            vals["slew_lower_threshold_pct_rise"] != vals["slew_lower_threshold_pct_fall"] or \
            vals["slew_upper_threshold_pct_rise"] != vals["slew_upper_threshold_pct_fall"]:
        raise ValueError(f"{kit_lib}: slew thresholds/derate the ramp cannot follow: {vals}")
    return {"lo": vals["slew_lower_threshold_pct_rise"], "hi": vals["slew_upper_threshold_pct_rise"]}


def slew_fraction(th: dict) -> float:
    """The 20-80 % share of the swing a Liberty's slew thresholds span: the smaller of
    the rise's and the fall's (the bench's time step follows the fastest edge)."""
    return min(th[f"slew_upper_threshold_pct_{d}"] - th[f"slew_lower_threshold_pct_{d}"]
               for d in ("rise", "fall")) / 100.0


def candidate_figures(vals: list[tuple[float, float]]) -> tuple[float, float, float]:
    """A driver candidate's (slew, arrival) at the pin for its rise and its fall, as
    (the slews' geometric mean, the later arrival, the slower slew)."""
    return math.sqrt(vals[0][0] * vals[1][0]), max(v[1] for v in vals), max(v[0] for v in vals)


def nearest_candidate(inside: list[int], slew_of, target: float) -> int:
    """Of the candidates ``inside`` the one whose slew (``slew_of(n)``) is nearest the
    table slew ``target`` by ratio."""
    return min(inside, key=lambda n: abs(math.log(slew_of(n) / target)))


def settle_and_fastest(timings, inputs, i: int, j: int, pin_time: dict, pin_slew: dict) -> tuple[float, float]:
    """A bench's settling time and its fastest edge at table point (i, j): the latest
    pin's arrival and slew plus the slowest arc's delay and transition there; the fastest
    of the pins' slews and the arcs' transitions there (ns)."""
    dt = max(t.tables[g].values[i][j] + t.tables[h].values[i][j]
             for t in timings
             for g, h in (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition"))
             if g in t.tables and h in t.tables)
    fastest = min(min(pin_slew[(p, i)] for p in inputs),
                  min(t.tables[h].values[i][j] for t in timings
                      for h in ("rise_transition", "fall_transition") if h in t.tables))
    return max(pin_time[(p, i)] for p in inputs) + dt, fastest


def _design(corner_name: str, lib_path: Path, views: Path, run_dir: Path,
            definitions=None, points=P.TABLE_POINTS, cells: set[str] | None = None) -> dict:
    """Choose drivers and loads, write decks and the Verilog of one corner: one bench
    per cell with timing and named table point of ``points`` (skald.libcheck.points)."""
    lib = libview.read(lib_path, **libview.lookups(definitions))
    th = lib.thresholds
    fraction = slew_fraction(th)
    corner = kitlib.corner(corner_name, lib.voltage, lib.temperature)
    invs = kitlib.inverters(corner.kit_lib)
    inv_by = {v.name: v for v in invs}
    kit_th = _kit_thresholds(corner.kit_lib)
    # OpenSTA reads of the kit only the inverters the benches are built of
    sta_kit = kitlib.inverter_liberty(corner.kit_lib, [v.name for v in invs],
                                      run_dir / corner_name / "kit_inverters.lib")
    timed = [c for c in sorted(lib.cells) if lib.cells[c].timings]
    if cells is not None:
        # a part of the library (skald.ci's stages): every named cell must be in the Liberty
        missing = sorted(set(cells) - set(lib.cells))
        if missing:
            raise ValueError(f"{lib_path}: no cell {', '.join(missing)}")
        timed = [c for c in timed if c in cells]
    if not timed:
        raise ValueError(f"{lib_path}: no cell with timing" + (" among " + ", ".join(sorted(cells))
                                                              if cells is not None else ""))
    bad = [c for c in timed if lib.cells[c].logic is None]
    if bad:
        raise ValueError(f"{lib_path}: cannot read the logic of {bad}: "
                         + "; ".join(p for p in lib.problems if any(c in p for c in bad)))
    load_cell, load_pin, ties = None, None, {}      # the output loads are ideal capacitors (bench.py)
    pex = _pex_paths(views, sorted(set(timed)))
    cdir = run_dir / corner_name
    cdir.mkdir(parents=True, exist_ok=True)
    # 1. driver candidates, one STA run: slew at each cell pin
    cands = B.candidates(invs)
    cand_benches = []
    for c in timed:
        for pin in lib.cells[c].logic.inputs:
            for n, d in enumerate(cands):
                cand_benches.append((c, pin, n, d))
    vl = [f"// skald.libcheck driver candidates ({corner_name})"]
    ports, body, cand_loads = [], [], {}
    for k, (c, pin, n, d) in enumerate(cand_benches):
        r, m, dd = f"c{k}_r", f"c{k}_m", f"c{k}_d"
        ports.append(r)
        f, l = inv_by[d.first], inv_by[d.last]
        body.append(f"  {f.name} c{k}_u0 (.{f.pin_in}({r}), .{f.pin_out}({m}));")
        body.append(f"  {l.name} c{k}_u1 (.{l.pin_in}({m}), .{l.pin_out}({dd}));")
        if d.cap_pF > 0:
            cand_loads[dd] = d.cap_pF
        body.append(f"  {c} c{k}_dut (.{pin}({dd}));")
    vl += [f"module libcheck_select ({', '.join(ports)});"] + [f"  input {p};" for p in ports] + body + ["endmodule", ""]
    vsel = cdir / "select.v"
    vsel.write_text("\n".join(vl))
    qs = []
    for k, (c, pin, n, d) in enumerate(cand_benches):
        for e in ("rise", "fall"):
            qs.append(sta.Query(f"c{k}_{e}", f"c{k}_dut/{pin}", e))
    res = sta.run(cdir, [sta_kit, lib_path], vsel, "libcheck_select", B.RAMP_SLEW_NS, qs,
                  name="select", net_loads=cand_loads)
    cand_slew = {}
    for k, (c, pin, n, d) in enumerate(cand_benches):
        vals = []
        for e in ("rise", "fall"):
            r = res[f"c{k}_{e}"]
            if r is None or f"c{k}_dut/{pin}" not in r:
                raise RuntimeError(f"STA found no path to candidate c{k} ({c}/{pin}); see {cdir}")
            vals.append((r[f"c{k}_dut/{pin}"]["slew"], r[f"c{k}_dut/{pin}"]["arrival"]))
        cand_slew[(c, pin, n)] = candidate_figures(vals)
    # 2. benches
    benches: list[B.Bench] = []
    walks = {}
    for c in timed:
        cell = lib.cells[c]
        t0 = next(iter(cell.timings[0].tables.values()))
        idx1, idx2 = t0.index_1, t0.index_2
        chosen, pin_time, pin_slew = {}, {}, {}
        for pin in cell.logic.inputs:
            # drivers whose slower edge at the pin stays within the pin's max_transition:
            # beyond it the Liberty makes no claim (STA would flag the slew, not time it)
            limit = float(cell.pins[pin].attrs.get("max_transition", math.inf))
            inside = [n for n in range(len(cands)) if cand_slew[(c, pin, n)][2] <= limit]
            if not inside:
                raise RuntimeError(f"{c}/{pin}: no driver candidate within max_transition {limit} ns")
            for i, target in enumerate(idx1):
                n = nearest_candidate(inside, lambda n: cand_slew[(c, pin, n)][0], target)
                chosen[(pin, i)] = cands[n]
                s, arr, smax = cand_slew[(c, pin, n)]
                pin_time[(pin, i)] = arr + smax
                pin_slew[(pin, i)] = s
        start, steps = walk(cell.logic)
        steps = steps + code_steps(cell.logic, start, steps)    # every return after every code
        walks[c] = (start, steps)
        for i, j in P.bench_points(len(idx1), len(idx2), points):
            cl = idx2[j]
            nl = 0                      # an ideal capacitor of cl instead (bench.py)
            # settling: the slowest pin, then the slowest arc at this point
            settle, fastest = settle_and_fastest(cell.timings, cell.logic.inputs, i, j, pin_time, pin_slew)
            period = max(B.PERIOD_MIN_NS, math.ceil(B.PERIOD_MARGIN * settle / B.PERIOD_STEP_NS)
                         * B.PERIOD_STEP_NS)
            tstep = B.tstep_ps(fastest, fraction)
            benches.append(B.Bench(f"b{len(benches)}", c, corner_name, i, j,
                                   {p: chosen[(p, i)] for p in cell.logic.inputs},
                                   load_cell, load_pin, ties, nl, period, period, round(tstep, 2),
                                   load_pF=cl))
    top = f"libcheck_{corner_name}"
    vpath = cdir / "benches.v"
    vpath.write_text(B.verilog(top, benches, lib, inv_by))
    decks = []
    for b in benches:
        start, steps = walks[b.cell]
        deck, meas = B.spice_deck(b, lib, corner, inv_by, pex, steps, start, kit_th)
        decks.append((b, deck, meas))
    return {"lib": lib, "corner": corner, "decks": decks, "pex": pex, "walks": walks,
            "verilog": vpath, "top": top, "cdir": cdir, "net_loads": B.net_loads(benches, lib),
            "load": {"cell": load_cell, "pin": load_pin, "ties": ties}, "sta_kit_lib": sta_kit}


def _bench_job(b, deck, meas, cdir, vdd):
    def job():
        text, secs = B.run_ngspice(cdir / b.name, deck)
        vals = B.read_values(text, deck)
        where = f"bench {b.name} ({cdir / b.name / 'bench.log'})"
        steps = []
        for m in meas:
            k = m["step"]
            # the input's own edge (its slew and charge) and every output's level after
            # the step: the bench's, which the run must give; an output edge the
            # Liberty's logic expects may be missing (compare() reports it not measured)
            s, q = B.required(vals, [f"k{k}_s", f"k{k}_q"], f"{where}, step {k}")
            rec = dict(m)
            rec["pin_slew"] = s * 1e9
            rec["charge_pF"] = q / vdd * 1e12
            rec["final"] = {}
            rec["delay"] = {}
            rec["transition"] = {}
            for o in m["outputs_after"]:
                on = B.node(o)
                v, = B.required(vals, [f"k{k}_v_{on}"], f"{where}, step {k}")
                rec["final"][o] = v
                if o in m["out_edges"]:
                    d, t = vals.get(f"k{k}_d_{on}"), vals.get(f"k{k}_t_{on}")
                    rec["delay"][o] = d * 1e9 if d is not None else None
                    rec["transition"][o] = t * 1e9 if t is not None else None
            steps.append(rec)
        bd = {k: v for k, v in asdict(b).items()}
        bd["steps"] = steps
        bd["seconds"] = round(secs, 2)
        return bd
    return job


def _leak_job(cell, corner, pex, states, cdir):
    def job():
        nodesets, secs0, sts = None, 0.0, states
        if cell.logic.pairs or cell.logic.stage is not None:
            # a dual-rail cell: each state once per complete code it can hold (bench.state_variants),
            # its internal nodes from a walk to it (bench.state_walk_deck); a pipeline stage:
            # each state once, its nodes from its neighbours' moves from reset to it
            var = [(st, path) for st in states for path in B.state_variants(cell.logic, st)]
            sts = [st for st, _ in var]
            rd = cdir / f"states_{cell.name}"
            _, secs0 = B.run_ngspice(rd, B.state_walk_deck(cell, corner, pex, [p for _, p in var]))
            vals = B.read_raw_last(rd / "states.raw")
            nodesets = {}
            for k in range(len(var)):
                pre = f"v(x{k}."
                nodesets[k] = {n[len(pre):-1]: v for n, v in vals.items() if n.startswith(pre)}
                if not nodesets[k]:
                    raise RuntimeError(f"state walk of {cell.name}: no node of instance {k} in {rd}")
        deck = B.leakage_deck(cell, corner, pex, sts, nodesets)
        text, secs = B.run_ngspice(cdir / f"leak_{cell.name}", deck)
        secs += secs0
        vals = B.read_values(text, deck)
        where = f"leakage of {cell.name} ({cdir / f'leak_{cell.name}' / 'bench.log'})"
        out = []
        for k, st in enumerate(sts):
            i, = B.required(vals, [f"i(vdd{k})"], f"{where}, state {k}")
            names = {o: f"v(s{k}_o_{B.node(o)})" for o in cell.logic.outputs}
            outs = dict(zip(names, B.required(vals, list(names.values()), f"{where}, state {k}")))
            out.append({"state": [list(st[0]), list(st[1])],
                        "pW": -i * corner.voltage * 1e12,
                        "outputs_V": outs,
                        "outputs_expected": cell.logic.output_values(st)})
        return {"cell": cell.name, "states": out, "seconds": round(secs, 2)}
    return job


def simulate(views_dir: Path, lib_paths: dict[str, Path], run_dir: Path, workers: int = 2,
             definitions=None, points=P.TABLE_POINTS, cells: set[str] | None = None) -> dict:
    """All ngspice runs of every corner (one pool); returns corner -> record.
    ``definitions``: folders of the cell definitions that say which pins of a
    dual-rail cell pair up and what a pipeline stage's pins are (None: cells/);
    recorded, so that every comparison with these simulations reads the same.
    ``points``: the named table points (spec.toml [libcheck] table_points), one
    bench per cell and point; recorded, and compare() judges at exactly these."""
    views_dir, run_dir = Path(views_dir), Path(run_dir)
    designs = {k: _design(k, Path(p), views_dir, run_dir, definitions, points, cells)
               for k, p in lib_paths.items()}
    jobs, keys, cost = [], [], []
    for k, d in designs.items():
        for b, deck, meas in d["decks"]:
            jobs.append(_bench_job(b, deck, meas, d["cdir"], d["corner"].voltage))
            keys.append((k, "bench"))
            # ngspice's time points: its run time is near proportional to them
            cost.append(len(meas) * b.period_ns * 1000.0 / b.tstep_ps)
        for c in sorted(d["walks"]):
            cell = d["lib"].cells[c]
            jobs.append(_leak_job(cell, d["corner"], d["pex"][c], cell.logic.reachable(), d["cdir"]))
            keys.append((k, "leak"))
            cost.append(0.0)
    # the longest runs first, so that no worker is left with a long one at the end;
    # the results keep the order of the jobs
    order = sorted(range(len(jobs)), key=lambda n: -cost[n])
    t0 = time.monotonic()
    done = B.pool([jobs[n] for n in order], workers)
    wall = time.monotonic() - t0
    results = [None] * len(jobs)
    for n, r in zip(order, done):
        results[n] = r
    sims = {}
    for k, d in designs.items():
        mine = [r for key, r in zip(keys, results) if key[0] == k]
        benches = [r for key, r in zip(keys, results) if key == (k, "bench")]
        leaks = [r for key, r in zip(keys, results) if key == (k, "leak")]
        sims[k] = {
            "corner": asdict(d["corner"]) | {"kit_lib": str(d["corner"].kit_lib)},
            "sta_kit_lib": str(d["sta_kit_lib"]),
            "lib_name": d["lib"].name, "lib_path": str(lib_paths[k]),
            "lib_sha256": hashlib.sha256(Path(lib_paths[k]).read_bytes()).hexdigest(),
            "views": str(views_dir), "verilog": str(d["verilog"]), "top": d["top"],
            "net_loads": d["net_loads"],
            "ramp_slew_ns": B.RAMP_SLEW_NS, "run_dir": str(d["cdir"]),
            "pex_ports": {c: B.pex_ports(p, c) for c, p in d["pex"].items()},
            "load": d["load"],
            "walks": {c: {"start": [list(s[0]), list(s[1])], "steps": len(st)}
                      for c, (s, st) in d["walks"].items()},
            "benches": benches, "leakage": {r["cell"]: r["states"] for r in leaks},
            "sim_seconds": round(sum(r["seconds"] for r in mine), 1),
            "wall_seconds_all_corners": round(wall, 1),
            "definitions": [str(Path(x).resolve()) for x in definitions] if definitions else None,
            "table_points": [list(p) for p in points],
        }
    return sims


def save_sims(sims: dict, path: Path):
    Path(path).write_text(json.dumps(sims, indent=1) + "\n")


def load_sims(path: Path) -> dict:
    return json.loads(Path(path).read_text())


# ------------------------------------------------------------------ compare
def _ratio(a, b):
    return a / b if (a is not None and b) else float("nan")


def _replay(logic: CellLogic, start_ins, steps):
    """States before each step when the Liberty's logic sees the simulated inputs."""
    ins = tuple(start_ins)
    st = (ins, logic.settle(ins, (0,) * len(logic.nodes)))
    out = []
    for s in steps:
        i = logic.inputs.index(s["pin"])
        out.append(st)
        st = logic.flip(st, i)
        out.append(st)
    return out


def table_at(t, x: float, y: float) -> float:
    """A Liberty table (libview.Table) at input transition ``x`` and load ``y``:
    bilinear between the neighbouring points, linear beyond the ends (as OpenSTA)."""
    def seg(xs, v):
        if len(xs) < 2:
            return 0, 0.0
        k = next((k for k in range(len(xs) - 1) if v <= xs[k + 1]), len(xs) - 2)
        return k, (v - xs[k]) / (xs[k + 1] - xs[k])
    (i, u), (j, w) = seg(t.index_1, x), seg(t.index_2, y)
    i1, j1 = min(i + 1, len(t.index_1) - 1), min(j + 1, len(t.index_2) - 1)
    v = t.values
    return ((1 - u) * (1 - w) * v[i][j] + u * (1 - w) * v[i1][j] + (1 - u) * w * v[i][j1]
            + u * w * v[i1][j1])


def _point(lib, b) -> tuple[float, float] | None:
    """(index_1, index_2) values of a bench's table point in the Liberty's first table of the cell."""
    c = lib.cells.get(b["cell"])
    if not c or not c.timings or not c.timings[0].tables:
        return None
    t = next(iter(c.timings[0].tables.values()))
    try:
        return t.index_1[b["slew_index"]], t.index_2[b["load_index"]]
    except IndexError:
        return None


def _when(t, inputs) -> "Expr | None":
    """The parsed when of a timing group (None: unconditional); LogicError when it
    names anything but the cell's inputs other than the group's related pin."""
    if t.when is None:
        return None
    e = parse_expr(t.when)
    bad = e.names - (set(inputs) - {t.related_pin})
    if bad:
        raise LogicError(f"when {t.when!r} names {sorted(bad)}: not another input of the cell")
    return e


def select_group(groups, default, others: dict[str, int], inputs):
    """The timing group OpenSTA times for a change with the other inputs at ``others``
    (OpenSTA 3.1.0 under set_case_analysis of those inputs, skald.libcheck.sta): the
    one whose when holds, else the group without when.  ValueError when more than
    one when holds."""
    hits = [t for t in groups if t.when is not None and _when(t, inputs).eval(others)]
    if len(hits) > 1:
        raise ValueError(f"the whens {[t.when for t in hits]} all hold at "
                         + " ".join(f"{p}={v}" for p, v in others.items()))
    return hits[0] if hits else default


def arc_problems(lib_path: Path, c) -> list[str]:
    """The timing groups of cell ``c`` (libview.CellInfo) against the arcs its logic
    has under its moves: per arc one group without when, and any number of groups
    with a when over the other inputs (never two holding at once, each selected by
    a change the logic makes with the tables of exactly the output edges those
    changes make, its sdf_cond the same condition); the group without when has
    the tables of exactly the output edges the logic makes and, at each point of a
    table the conditional groups also have, their worst (largest); every group the
    sense the logic gives.  No simulation: the structure alone."""
    problems: list[str] = []
    name = c.name
    arcs = arcs_of(c.logic)
    events = events_of(c.logic)
    have: dict[tuple[str, str], list] = {}
    for t in c.timings:
        have.setdefault((t.related_pin, t.output), []).append(t)
    for key, ts in sorted(have.items()):
        plain = [t for t in ts if t.when is None]
        if len(plain) != 1:
            problems.append(f"{lib_path}: cell {name}: {len(plain)} timing groups without when "
                            f"{key[0]} -> {key[1]} (one expected)")
        whens = [t.when for t in ts if t.when is not None]
        if len(set(whens)) != len(whens):
            problems.append(f"{lib_path}: cell {name}: {key[0]} -> {key[1]}: two groups with one when")
        for t in ts:
            if t.when is None:
                continue
            try:
                e = _when(t, c.logic.inputs)
                terms = libview.sdf_cond_terms(t.sdf_cond) if t.sdf_cond is not None else None
            except LogicError as err:
                problems.append(f"{lib_path}: cell {name}: {key[0]} -> {key[1]}: {err}")
                continue
            if terms is None:
                problems.append(f"{lib_path}: cell {name}: {key[0]} -> {key[1]} when {t.when}: no sdf_cond")
                continue
            rest = [p for p in c.logic.inputs if p != key[0]]
            same = all(e.eval(dict(zip(rest, v))) == all(dict(zip(rest, v)).get(p) == b
                                                          for p, b in terms.items())
                       for v in product((0, 1), repeat=len(rest))) and set(terms) <= set(rest)
            if not same:
                problems.append(f"{lib_path}: cell {name}: {key[0]} -> {key[1]}: sdf_cond "
                                f"{t.sdf_cond!r} is not the condition of when {t.when!r}")
    for key, edges in sorted(arcs.items()):
        ts = have.get(key)
        if not ts:
            problems.append(f"{lib_path}: cell {name}: no timing group {key[0]} -> {key[1]}, "
                            f"which the logic switches")
            continue
        want = sense_of(edges)
        for t in ts:
            if t.sense != want:
                problems.append(f"{lib_path}: cell {name}: {key[0]} -> {key[1]}"
                                + (f" when {t.when}" if t.when else "")
                                + f" timing_sense {t.sense}, the logic gives {want}")
        plain = [t for t in ts if t.when is None]
        default = plain[0] if len(plain) == 1 else None
        outs = {o for _, o in edges}
        if default is not None:
            for d in ("rise", "fall"):
                for g in (f"cell_{d}", f"{d}_transition"):
                    if d in outs and g not in default.tables:
                        problems.append(f"{lib_path}: cell {name}: {key[0]} -> {key[1]}: no {g}")
                    if d not in outs and g in default.tables:
                        problems.append(f"{lib_path}: cell {name}: {key[0]} -> {key[1]}: {g} for an "
                                        f"edge the logic never makes")
        conds = [t for t in ts if t.when is not None]
        if not conds:
            continue
        used: dict[int, set[str]] = {id(t): set() for t in conds}
        for _, od, others in sorted(events.get(key, ())):
            try:
                g = select_group(ts, default, dict(others), c.logic.inputs)
            except (ValueError, LogicError) as err:
                problems.append(f"{lib_path}: cell {name}: {key[0]} -> {key[1]}: {err}")
                continue
            if g is None:
                continue
            if id(g) in used:
                used[id(g)].add(od)
            for tb in (f"cell_{od}", f"{od}_transition"):
                if tb not in g.tables:
                    problems.append(f"{lib_path}: cell {name}: {key[0]} -> {key[1]} {od} with "
                                    + " ".join(f"{p}={v}" for p, v in others)
                                    + f": the group it selects ({g.when or 'no when'}) has no {tb}")
        for t in conds:
            for tb in t.tables:
                if ("rise" if "rise" in tb else "fall") not in used[id(t)]:
                    problems.append(f"{lib_path}: cell {name}: {key[0]} -> {key[1]} when {t.when}: "
                                    f"{tb} for an edge no change under that condition makes")
        if default is None:
            continue
        for tb in TABLES:
            mine = [t.tables[tb] for t in conds if tb in t.tables]
            if not mine or tb not in default.tables:
                continue
            dv = default.tables[tb].values
            for i, row in enumerate(dv):
                for j, v in enumerate(row):
                    worst = max(m.values[i][j] for m in mine)
                    if abs(v - worst) > 1e-9 + 1e-6 * abs(worst):
                        problems.append(f"{lib_path}: cell {name}: {key[0]} -> {key[1]} {tb} "
                                        f"without when at point ({i},{j}): {v:g}, the worst of the "
                                        f"conditional groups {worst:g}")
    for key in have:
        if key not in arcs:
            problems.append(f"{lib_path}: cell {name}: timing group {key[0]} -> {key[1]} for an "
                            f"arc the logic does not have")
    return problems


def structure_problems(lib_path: Path, definitions=None) -> list[str]:
    """What the check finds in a Liberty without simulating it: the reader's problems
    (entry types, logic, a statetable X the moves reach, a pipeline stage's logic
    against its definition's) and each cell's timing groups against its arcs
    (arc_problems); an unreadable file is its one problem.  ``definitions``: the
    folders of the cell definitions (None: cells/)."""
    try:
        lib = libview.read(Path(lib_path), **libview.lookups(definitions))
    except libview.LibertyCheckError as e:
        return [str(e)]
    return lib.problems + [p for c in lib.cells.values() if c.logic is not None and c.timings
                           for p in arc_problems(Path(lib_path), c)]


def worst_of_codes(by_code: dict, o: str) -> dict[str, float]:
    """The worst of the codes (code -> simulated changes of output ``o``): per kind
    (delay, transition) the largest of the codes' figures, each the mean of its samples."""
    return {kind: max(statistics.mean(s[kind][o] for s in v)
                      for v in by_code.values())
            for kind in ("delay", "transition")}


def charge_sign_problem(where: str, rise: list[float], fall: list[float]) -> str | None:
    """A pin's charges (pF*V/V) drawn on its rising and its falling edges: every rise's
    above zero and every fall's below, else the problem naming the rise's least and the
    fall's greatest."""
    if min(rise) <= 0 or max(fall) >= 0:
        return f"{where}: charge of wrong sign (rise {min(rise)}, fall {max(fall)} pF*V/V)"
    return None


def range_items(d: str, vals: list[float], lo: float, hi: float) -> list[tuple[str, float, float]]:
    """The two entries of a ``<d>_capacitance_range (lo, hi)`` to judge: the smallest
    charge against lo, the largest against hi."""
    return [(f"{d}_capacitance_range min", min(vals), lo), (f"{d}_capacitance_range max", max(vals), hi)]


def compare(sim: dict, lib_path: Path, lef: Path | None = None, run_dir: Path | None = None,
            cells: set[str] | None = None, arcs: set[tuple[str, str]] | None = None) -> dict:
    """Compare one corner's simulations with the Liberty at ``lib_path``.
    Returns {'problems': [...], 'delay': rows, 'cap': rows, 'leak': rows, 'area': rows}.
    ``cells``: compare only these cells (the library-wide figures, voltage and
    temperature, are always compared); every cell by default.  ``arcs``: OpenSTA
    times only these (related pin, output) arcs (every arc by default).  The cell
    definitions are the ones the simulations were made with."""
    lib_path = Path(lib_path)
    lib = libview.read(lib_path, **libview.lookups(sim.get("definitions")))
    problems = list(lib.problems)
    if cells is not None:
        missing = sorted(set(cells) - set(lib.cells))
        if missing:
            problems.append(f"{lib_path}: no cell {', '.join(missing)} to compare")
        lib = dataclasses.replace(lib, cells={n: c for n, c in lib.cells.items() if n in cells})
        sim = dict(sim, benches=[b for b in sim["benches"] if b["cell"] in cells])
    vdd = sim["corner"]["voltage"]
    if abs(lib.voltage - vdd) > 1e-9 or abs(lib.temperature - sim["corner"]["temperature"]) > 1e-9:
        problems.append(f"{lib_path}: {lib.voltage} V / {lib.temperature} C, simulated at "
                        f"{vdd} V / {sim['corner']['temperature']} C")
    out = {"problems": problems, "delay": [], "cap": [], "leak": [], "area": []}
    # ---- area and pins against the LEF
    if lef is not None:
        macros = libview.read_lef_macros(lef)
        for name, c in sorted(lib.cells.items()):
            m = macros.get(name)
            if m is None or m["size"] is None:
                problems.append(f"{lib_path}: cell {name}: no MACRO with SIZE in {lef}")
                continue
            a = m["size"][0] * m["size"][1]
            out["area"].append({"cell": name, "lib": c.area, "lef": a})
            if c.area is None or abs(c.area - a) > 1e-4:
                problems.append(f"{lib_path}: cell {name}: area {c.area} vs LEF SIZE "
                                f"{m['size'][0]} x {m['size'][1]} = {a:.6g} um2")
            for p, pi in c.pins.items():
                if pi.direction == "internal":
                    continue
                lp = m["pins"].get(p)
                if lp is None or lp[0].lower() != pi.direction:
                    problems.append(f"{lib_path}: cell {name}: pin {p} ({pi.direction}) vs LEF "
                                    f"{lp[0] if lp else 'absent'}")
            sig = {p for p, pi in c.pins.items() if pi.direction in ("input", "output")}
            for p, (d, use) in m["pins"].items():
                if use.upper() in ("POWER", "GROUND"):
                    want = c.power if use.upper() == "POWER" else c.ground
                    if p != want:
                        problems.append(f"{lib_path}: cell {name}: LEF {use} pin {p}, Liberty "
                                        f"{'power' if use.upper() == 'POWER' else 'ground'} pg_pin {want}")
                elif p not in sig:
                    problems.append(f"{lib_path}: cell {name}: LEF pin {p} not in the Liberty")
    for name, c in sorted(lib.cells.items()):
        if c.filler:
            if c.leakage not in (None, 0.0) or c.leakage_states:
                problems.append(f"{lib_path}: filler {name}: leakage given ({c.leakage})")
            continue
        for p, pi in c.pins.items():
            key = {"input": "max_transition", "output": "max_capacitance"}.get(pi.direction)
            if key:
                v = pi.attrs.get(key)
                try:
                    ok = v is not None and float(v) > 0
                except ValueError:
                    ok = False
                if not ok:
                    problems.append(f"{lib_path}: cell {name}: pin {p}: {key} missing or not positive ({v})")
    # ---- logic, arcs, senses
    timed = sorted({b["cell"] for b in sim["benches"]})
    lib_timed = sorted(c for c in lib.cells if lib.cells[c].timings)
    if timed != lib_timed:
        problems.append(f"{lib_path}: cells with timing {lib_timed}, simulated {timed}")
    for name in timed:
        c = lib.cells.get(name)
        if c is None or c.logic is None:
            problems.append(f"{lib_path}: cell {name}: simulated, but no readable logic in the Liberty")
            continue
        for p in list(c.pins):
            if c.pins[p].direction in ("input", "output") and p not in sim["pex_ports"].get(name, []):
                problems.append(f"{lib_path}: cell {name}: pin {p} is no port of the extracted netlist")
        problems.extend(arc_problems(lib_path, c))
    # ---- one bench per cell at every point of the fixed set the simulations were made
    # on (spec.toml [libcheck] table_points), and at no other: the Liberty is judged on
    # that set, at the indices it gives in the cell's own tables
    names = sim.get("table_points")
    bad = points_problem(names) if names is not None else "missing"
    if bad:
        problems.append(f"{lib_path}: the simulations' table points ([libcheck] table_points) {bad}")
    else:
        for name in timed:
            c = lib.cells.get(name)
            if c is None or not c.timings or not c.timings[0].tables:
                continue
            t = next(iter(c.timings[0].tables.values()))
            n1, n2 = len(t.index_1), len(t.index_2)
            want = set(P.bench_points(n1, n2, names))
            have = {(b["slew_index"], b["load_index"]) for b in sim["benches"] if b["cell"] == name}
            for i, j in sorted(want - have):
                problems.append(f"{lib_path}: cell {name}: no bench at table point ({i}, {j}) "
                                f"({', '.join(P.names_of(i, j, n1, n2, names))} of {n1} x {n2})")
            for i, j in sorted(have - want):
                problems.append(f"{lib_path}: cell {name}: a bench at table point ({i}, {j}), no point "
                                f"of the set {names} in a {n1} x {n2} table")
    # ---- simulated outputs follow the Liberty's logic
    for b in sim["benches"]:
        c = lib.cells.get(b["cell"])
        if c is None or c.logic is None:
            continue
        start = sim["walks"][b["cell"]]["start"][0]
        try:
            seq = _replay(c.logic, start, b["steps"])
        except Exception as e:     # noqa: BLE001 - a logic that cannot replay is a finding
            problems.append(f"{lib_path}: cell {b['cell']}: the Liberty logic cannot follow the "
                            f"simulated inputs: {e}")
            continue
        for k, s in enumerate(b["steps"]):
            want = c.logic.output_values(seq[2 * k + 1])
            before = c.logic.output_values(seq[2 * k])
            for o, v in s["final"].items():
                if settled_problem(v, want.get(o), vdd):
                    problems.append(f"{b['name']} ({b['cell']}, {sim['corner']['name']}): step {s['step']} "
                                    f"{s['pin']} {s['in_dir']}: {o} settled at {v} V, the Liberty logic "
                                    f"gives {want.get(o)}")
                elif before.get(o) != want.get(o) and o not in s["out_edges"]:
                    problems.append(f"{b['name']}: step {s['step']}: {o} switched without a measurement")
    # ---- STA on the bench netlist with this Liberty
    # A cell with timing groups that carry a when (a dual-rail arc per input code) is
    # timed with its other inputs set by set_case_analysis to their values before the
    # simulated change, which selects the group OpenSTA takes for it (select_group):
    # a rise through one code its code's group, a return to spacer the group without
    # when.  Where the changes timed against one group came through more than one
    # code (a return to spacer: the code is held inside the cell), that group holds
    # the worst of the codes: the largest of the codes' simulated figures (each the
    # mean of its samples) is compared, and every code must have been simulated.  The
    # group without when of an arc with conditional groups is timed once more for
    # those groups' edges with every when false, against the worst of all the codes.
    queries, index = [], []
    codes_of: dict[str, list] = {}
    for b in sim["benches"]:
        c = lib.cells.get(b["cell"])
        if c is None or c.logic is None:
            continue
        inst = f"{b['name']}_dut"
        conditional = any(t.when is not None for t in c.timings)
        start = sim["walks"][b["cell"]]["start"][0]
        try:
            codes_of[b["name"]] = held_codes(c.logic, start, b["steps"])     # None without pairs
        except Exception as e:     # noqa: BLE001 - a logic that cannot replay is reported above
            problems.append(f"{lib_path}: cell {b['cell']}: no input codes along {b['name']}: {e}")
            continue
        seen = set()
        worst_keys = set()
        timed_groups: set[tuple[int, str]] = set()     # (group, output edge) a query times
        for s in b["steps"]:
            before = dict(zip(c.logic.inputs, s["before"][0]))
            for o, od in s["out_edges"].items():
                others = tuple((p, before[p]) for p in c.logic.inputs if p != s["pin"]) if conditional else ()
                key = (s["pin"], s["in_dir"], o, od, others)
                if key in seen or (arcs is not None and (s["pin"], o) not in arcs):
                    continue
                seen.add(key)
                disable = tuple((inst, p, o) for p in c.logic.inputs if p != s["pin"]
                                and any(t.related_pin == p and t.output == o for t in c.timings))
                tag = "".join(f"{p}{v}" for p, v in others)
                qk = f"{b['name']}:{s['pin']}:{s['in_dir']}:{o}:{od}:{tag}"
                # the cell's tables are timed at the input slew the simulation had at
                # the pin: its driver's slew there depends on the cell's own output
                # load (its input's Miller charge), which one Liberty capacitance
                # cannot follow (UNMET.md); the capacitance is checked by charge
                assign = ((f"{inst}/{s['pin']}", s["in_dir"], s["pin_slew"]),) \
                    if s.get("pin_slew") else ()
                case = tuple((f"{inst}/{p}", v) for p, v in others)
                queries.append(sta.Query(qk, f"{inst}/{s['pin']}", s["in_dir"], f"{inst}/{o}", od, disable,
                                         assign, case))
                index.append((b, key, qk))
                groups = [t for t in c.timings if t.related_pin == s["pin"] and t.output == o]
                if any(t.when is not None and any(od in tb for tb in t.tables) for t in groups):
                    worst_keys.add((s["pin"], s["in_dir"], o, od))
                if conditional and groups:
                    try:
                        g = select_group(groups, None, dict(others), c.logic.inputs)
                    except (ValueError, LogicError):
                        g = None            # two whens at once: arc_problems names it
                    if g is not None:
                        timed_groups.add((id(g), od))
        # every group with a when is timed by at least one simulated change, for each
        # output edge it has a table of (a group the walk never selects is no check)
        for t in c.timings:
            if t.when is None:
                continue
            for od in ("rise", "fall"):
                if any(od in tb for tb in t.tables) and (id(t), od) not in timed_groups:
                    problems.append(f"{lib_path}: cell {b['cell']}: {t.related_pin} -> {t.output} "
                                    f"(when {t.when}) {od}: timed by no simulated change of "
                                    f"{b['name']}")
        for pin, idir, o, od in sorted(worst_keys):
            # the group without when: every when false (the first such vector of the
            # other inputs, ascending), the worst of every code
            groups = [t for t in c.timings if t.related_pin == pin and t.output == o]
            plain = [t for t in groups if t.when is None]
            rest = [p for p in c.logic.inputs if p != pin]
            free = None
            for v in product((0, 1), repeat=len(rest)):
                try:
                    if plain and select_group(groups, plain[0], dict(zip(rest, v)), c.logic.inputs) is plain[0]:
                        free = tuple(zip(rest, v))
                        break
                except (ValueError, LogicError):
                    break
            if free is None:
                problems.append(f"{lib_path}: cell {b['cell']}: {pin} -> {o}: no group without when that "
                                f"every when false selects")
                continue
            key = (pin, idir, o, od, "worst")
            pin_slews = [s["pin_slew"] for s in b["steps"] if s["pin"] == pin and s["in_dir"] == idir
                         and s["out_edges"].get(o) == od and s.get("pin_slew")]
            assign = ((f"{inst}/{pin}", idir, statistics.mean(pin_slews)),) if pin_slews else ()
            qk = f"{b['name']}:{pin}:{idir}:{o}:{od}:worst"
            disable = tuple((inst, p, o) for p in c.logic.inputs if p != pin
                            and any(t.related_pin == p and t.output == o for t in c.timings))
            queries.append(sta.Query(qk, f"{inst}/{pin}", idir, f"{inst}/{o}", od, disable, assign,
                                     tuple((f"{inst}/{p}", v) for p, v in free)))
            index.append((b, key, qk))
    rd = Path(run_dir or sim["run_dir"]) / ("sta_" + hashlib.sha256(lib_path.read_bytes()).hexdigest()[:10])
    res = sta.run(rd, [Path(sim.get("sta_kit_lib") or sim["corner"]["kit_lib"]), lib_path],
                  Path(sim["verilog"]), sim["top"],
                  sim["ramp_slew_ns"], queries, name="check",
                  net_loads=sim["net_loads"]) if queries else {}
    for b, (pin, idir, o, od, others), qk in index:
        r = res.get(qk)
        inst = f"{b['name']}_dut"
        c = lib.cells[b["cell"]]
        codes = codes_of[b["name"]]
        worst = others == "worst"
        picked = [(k, s) for k, s in enumerate(b["steps"]) if s["pin"] == pin and s["in_dir"] == idir
                  and s["out_edges"].get(o) == od
                  and (worst or not others or tuple((p, s["before"][0][c.logic.inputs.index(p)])
                                                    for p, _ in others) == others)]
        samples = [s for _, s in picked]
        by_code: dict = {}
        for k, s in picked:
            by_code.setdefault(codes[k], []).append(s)
        groups = [t for t in c.timings if t.related_pin == pin and t.output == o]
        plain = [t for t in groups if t.when is None]
        try:
            g = None if worst or not others else select_group(groups, plain[0] if plain else None,
                                                              dict(others), c.logic.inputs)
        except (ValueError, LogicError):
            g = None                         # reported by arc_problems
        label = "" if not others else (" (worst of the codes)" if worst else " with " + " ".join(
            f"{p}={v}" for p, v in others) + (f" (when {g.when})" if g is not None and g.when else ""))
        row = {"corner": sim["corner"]["name"], "cell": b["cell"], "bench": b["name"],
               "arc": f"{pin} {idir} -> {o} {od}", "point": (b["slew_index"], b["load_index"]),
               "index": _point(lib, b), "n_loads": b["n_loads"], "group": label.strip(),
               "when": g.when if g is not None else None,
               "codes": sorted("".join(map(str, k)) for k in by_code if k is not None)}
        # the codes through which the pin switches the output, as this bench's simulated
        # rises show them: a group without when that more than one of them reaches holds
        # the worst of them
        want = {codes[k] for k, s in enumerate(b["steps"]) if s["pin"] == pin
                and s["out_edges"].get(o) == "rise" and s["in_dir"] == "rise"} - {None}
        row["worst"] = worst or len(by_code) > 1 or (len(want) > 1 and (g is None or g.when is None))
        if r is None or f"{inst}/{pin}" not in r or f"{inst}/{o}" not in r:
            problems.append(f"{lib_path}: cell {b['cell']}: STA has no path {pin} {idir} -> {o} {od}{label} "
                            f"in bench {b['name']} (simulated: {len(samples)} such edge(s)); "
                            f"timing_sense or arc wrong")
            row.update({"sta_delay": None, "sta_tran": None})
            out["delay"].append(row)
            continue
        d_sta = r[f"{inst}/{o}"]["arrival"] - r[f"{inst}/{pin}"]["arrival"]
        t_sta = r[f"{inst}/{o}"]["slew"]
        tab = f"{od}_transition"
        if sum(tab in t.tables for t in groups) > 1:
            # OpenSTA 3.1.0 times the path through the group case analysis selects, but
            # gives an output pin one slew per edge over every group into it, those a
            # when disables included (the smallest for min paths, the largest for max):
            # the group's own transition is read from its table at OpenSTA's pin slew
            # and load
            sel = g if g is not None else (plain[0] if plain else None)
            if sel is None or tab not in sel.tables:
                problems.append(f"{lib_path}: cell {b['cell']}: {pin} -> {o}{label}: no {tab} in the "
                                f"group OpenSTA takes")
                continue
            t_sta = table_at(sel.tables[tab], r[f"{inst}/{pin}"]["slew"], r[f"{inst}/{o}"]["cap"])
            row["tran_from"] = "table"
        row.update({"sta_pin_slew": r[f"{inst}/{pin}"]["slew"], "sta_load": r[f"{inst}/{o}"]["cap"],
                    "sta_delay": d_sta, "sta_tran": t_sta,
                    "sim_pin_slew": [s["pin_slew"] for s in samples],
                    "sim_delay": [s["delay"].get(o) for s in samples],
                    "sim_tran": [s["transition"].get(o) for s in samples]})
        out["delay"].append(row)
        where = f"{pin} {idir} -> {o} {od}{label} at point {row['point']} ({b['name']})"
        missing = [s for s in samples for kind in ("delay", "transition")
                   if (s["delay"] if kind == "delay" else s["transition"]).get(o) is None]
        if missing:
            problems.append(f"{b['name']}: step {missing[0]['step']} {pin} {idir} -> {o} {od}: not measured")
            continue
        if row["worst"] and None not in by_code:
            # every code must be among the samples
            if want - set(by_code):
                problems.append(f"{lib_path}: cell {b['cell']}: {where}: codes "
                                f"{sorted(''.join(map(str, k)) for k in want - set(by_code))} not simulated "
                                f"(the group holds the worst of {len(want)} codes)")
            figs = worst_of_codes(by_code, o)
            row["sim_ref"], row["sim_ref_tran"] = figs["delay"], figs["transition"]
            judged = [("delay", figs["delay"], d_sta, "worst of the codes"),
                      ("transition", figs["transition"], t_sta, "worst of the codes")]
        else:
            row["sim_ref"] = statistics.mean(s["delay"][o] for s in samples) if samples else None
            judged = [(kind, (s["delay"] if kind == "delay" else s["transition"])[o], stav, f"step {s['step']}")
                      for s in samples for kind, stav in (("delay", d_sta), ("transition", t_sta))]
        for kind, simv, stav, what in judged:
            if not within(kind, simv, stav):
                problems.append(f"{lib_path}: cell {b['cell']}: {where}: {kind} sim {simv * 1000:.1f} ps "
                                f"({what}), STA {stav * 1000:.1f} ps, ratio {simv / stav:.3f} outside "
                                f"{LIMITS[kind]}")
    # ---- the order of the two output edges of each input at each point: of the
    # rows timed against the group without when (a cell's only group, or the worst
    # of the codes)
    pairs: dict[tuple, dict] = {}
    for row in out["delay"]:
        if row.get("sta_delay") is None or row.get("sim_ref") is None:
            continue
        if row["when"] is not None:
            continue
        pin, idir, _, o, od = row["arc"].split()
        pairs.setdefault((row["cell"], row["bench"], pin, o), {}).setdefault(od, row)
    for (cell, bench, pin, o), by in sorted(pairs.items()):
        if set(by) != {"rise", "fall"}:
            continue
        sr, sf = by["rise"]["sim_ref"], by["fall"]["sim_ref"]
        if not order_agrees(sr, sf, by["rise"]["sta_delay"], by["fall"]["sta_delay"]):
            problems.append(f"{lib_path}: cell {cell}: {pin} -> {o} at point {by['rise']['point']} "
                            f"({bench}): simulated {o} rise {sr * 1000:.1f} ps and fall {sf * 1000:.1f} ps, "
                            f"STA {by['rise']['sta_delay'] * 1000:.1f} and {by['fall']['sta_delay'] * 1000:.1f} ps: "
                            f"the edges are in the other order")
    # ---- input capacitance by charge
    for name in timed:
        c = lib.cells.get(name)
        if c is None or c.logic is None:
            continue
        for pin in c.logic.inputs:
            q = {"rise": [], "fall": []}
            by_change: dict[tuple, list[float]] = {}
            for b in sim["benches"]:
                if b["cell"] != name:
                    continue
                for s in b["steps"]:
                    if s["pin"] == pin and s["charge_pF"] is not None:
                        q[s["in_dir"]].append(s["charge_pF"])
                        by_change.setdefault((s["in_dir"], str(s["before"])), []).append(s["charge_pF"])
            if not q["rise"] or not q["fall"]:
                problems.append(f"{name}/{pin}: no charge measured for both edges")
                continue
            sign = charge_sign_problem(f"{name}/{pin}", q["rise"], q["fall"])
            if sign:
                problems.append(sign)
            qr = [abs(x) for x in q["rise"]]
            qf = [abs(x) for x in q["fall"]]
            mr, mf = statistics.mean(qr), statistics.mean(qf)
            if c.logic.stage is not None:
                # a pipeline stage: a pin's changes draw charges far apart (L0 rising with RE
                # high raises R0 through the C-element: 4.3 fF; with RE low: 2.9 fF), so a
                # mean over a walk's steps weighs them by how often that walk repeats each;
                # the mean is over the distinct changes (reachable state, edge), each the
                # mean of its samples, which no walk changes.  Ranges: every sample.
                mr, mf = (statistics.mean(abs(statistics.mean(v)) for (d, _), v in by_change.items()
                                          if d == e) for e in ("rise", "fall"))
            a = c.pins[pin].attrs
            items = [("capacitance", (mr + mf) / 2, a.get("capacitance")),
                     ("rise_capacitance", mr, a.get("rise_capacitance")),
                     ("fall_capacitance", mf, a.get("fall_capacitance"))]
            for d, vals in (("rise", qr), ("fall", qf)):
                rng = a.get(f"{d}_capacitance_range")
                if isinstance(rng, list) and len(rng) == 2:
                    lo, hi = float(rng[0]), float(rng[1])
                    items += range_items(d, vals, lo, hi)
                    mid = a.get(f"{d}_capacitance")
                    if lo > hi or (mid is not None and not lo <= float(mid) <= hi):
                        problems.append(f"{lib_path}: {name}/{pin}: {d}_capacitance_range ({lo}, {hi}) "
                                        f"does not hold min <= {d}_capacitance {mid} <= max")
                else:
                    items.append((f"{d}_capacitance_range", None, None))
            for what, simv, libv in items:
                row = {"corner": sim["corner"]["name"], "cell": name, "pin": pin, "what": what,
                       "sim": simv, "lib": float(libv) if libv is not None else None,
                       "n": len(qr) if "rise" in what else len(qf) if "fall" in what else len(qr) + len(qf)}
                out["cap"].append(row)
                if libv is None:
                    problems.append(f"{lib_path}: {name}/{pin}: {what} missing")
                elif not within("capacitance", simv, float(libv)):
                    problems.append(f"{lib_path}: {name}/{pin}: {what} {float(libv) * 1000:.4f} fF, "
                                    f"by charge {simv * 1000:.4f} fF, ratio {simv / float(libv):.3f} "
                                    f"outside {LIMITS['capacitance']}")
    # ---- leakage, VDD rail only
    for name in timed:
        c = lib.cells.get(name)
        recs = sim["leakage"].get(name, [])
        if c is None or c.logic is None:
            continue
        sims_by = {}
        for r in recs:
            st = (tuple(r["state"][0]), tuple(r["state"][1]))
            ok = r["pW"] is not None and all(
                settled_problem(v, 1 if r["outputs_expected"][o] else 0, vdd) is None
                for o, v in r["outputs_V"].items())
            if not ok:
                problems.append(f"{name}: leakage state {st} did not hold its outputs "
                                f"({r['outputs_V']}, expected {r['outputs_expected']})")
                continue
            sims_by.setdefault(st, []).append(r["pW"])
        # a state simulated more than once (a dual-rail state per stored code): their mean
        sims_by = {st: statistics.mean(v) for st, v in sims_by.items()}
        for when, val, rel in c.leakage_states:
            if rel != c.power:
                problems.append(f"{lib_path}: {name}: leakage_power when {when}: related_pg_pin {rel}, "
                                f"the check measures the primary power pin {c.power}")
            try:
                states = libview.when_states(c.logic, when)
            except Exception as e:   # noqa: BLE001
                problems.append(f"{lib_path}: {name}: leakage_power when {when!r}: {e}")
                continue
            vals = [sims_by[s] for s in states if s in sims_by]
            if not states or not vals:
                problems.append(f"{lib_path}: {name}: leakage_power when {when!r} selects no "
                                f"reachable simulated state")
                continue
            simv = statistics.mean(vals)
            out["leak"].append({"corner": sim["corner"]["name"], "cell": name, "when": when,
                                "sim": simv, "lib": val})
            if not within("leakage", simv, val):
                problems.append(f"{lib_path}: {name}: leakage when {when}: Liberty {val:.4g} pW, "
                                f"VDD rail {simv:.4g} pW, ratio {simv / val:.3f} outside {LIMITS['leakage']}")
        if sims_by:
            simv = statistics.mean(sims_by.values())
            out["leak"].append({"corner": sim["corner"]["name"], "cell": name,
                                "when": "cell_leakage_power (mean of reachable states)",
                                "sim": simv, "lib": c.leakage})
            if c.leakage is None or not within("leakage", simv, c.leakage):
                problems.append(f"{lib_path}: {name}: cell_leakage_power {c.leakage} pW, mean VDD-rail "
                                f"leakage of the reachable states {simv:.4g} pW")
    return out


_LIB_NAME = re.compile(r"^\s*library\s*\(\s*\"?([^\s\")]+)\"?\s*\)\s*\{", re.M)


def check_liberty(result_sims: dict, lib_path: Path, lef: Path | None = None,
                  cells: set[str] | None = None, arcs: set[tuple[str, str]] | None = None) -> list[str]:
    """Problems of the Liberty at ``lib_path`` against simulations made once
    (``Result.sims``): the corner is the one whose library name it carries.
    No ngspice run; OpenSTA runs on the stored bench netlist.  ``cells``: only
    these cells are compared; ``arcs``: only these (related pin, output) arcs
    are timed by OpenSTA (compare())."""
    lib_path = Path(lib_path)
    try:
        m = _LIB_NAME.search(lib_path.read_text())
        # the file is read whole by compare(); a header it cannot find, by libview here
        name = m.group(1) if m else libview.read(lib_path).name
        hits = [s for s in result_sims.values() if s["lib_name"] == name]
        if len(hits) != 1:
            return [f"{lib_path}: library {name} matches {len(hits)} simulated corners "
                    f"({[s['lib_name'] for s in result_sims.values()]})"]
        return compare(hits[0], lib_path, lef if lef is not None else None, cells=cells,
                       arcs=arcs)["problems"]
    except libview.LibertyCheckError as e:
        return [str(e)]


# ------------------------------------------------------------------- report
def _fmt(x, k=1000.0, nd=1):
    return "-" if x is None or x != x else f"{x * k:.{nd}f}"


def ratio_span(v: list[float], ref: float) -> str:
    """The least and the greatest of ``v`` over ``ref`` ("lo-hi", one figure when they
    agree to 5e-4; "-" for none), as the report prints a row's samples."""
    if not v:
        return "-"
    lo, hi = min(v) / ref, max(v) / ref
    return f"{lo:.3f}" if abs(hi - lo) < 5e-4 else f"{lo:.3f}-{hi:.3f}"


def report_lines(corner: str, lib_name: str, cmp: dict, sim: dict) -> list[str]:
    pts = ", ".join("/".join(p) for p in sim.get("table_points") or [])
    L = [f"### skald.libcheck {lib_name} ({corner})", "",
         f"Benches: {len(sim['benches'])}, one per cell at each table point ({pts}: "
         f"index_1/index_2, spec.toml [libcheck]); output loads: ideal capacitors of index_2; "
         f"chain input ramp {sim['ramp_slew_ns'] * 1000:.0f} ps; "
         f"ngspice {sim['sim_seconds']} s summed", "",
         "| cell | arc | point ns, pF | pin slew sim/STA ps | load fF (cells) | delay sim/STA ps | ratio "
         "| transition sim/STA ps | ratio |",
         "|---|---|---|---|---|---|---|---|---|"]
    for r in sorted(cmp["delay"], key=lambda r: (r["cell"], r["arc"], r.get("group", ""), r["point"])):
        pt = f"{r['index'][0]:g}, {r['index'][1]:g}" if r.get("index") else str(r["point"])
        arc = r["arc"] + (f" {r['group']}" if r.get("group") else "")
        if r.get("sta_delay") is None:
            L.append(f"| {r['cell']} | {arc} | {pt} | - | - | no STA path | - | - | - |")
            continue
        sd = [x for x in r["sim_delay"] if x is not None]
        st = [x for x in r["sim_tran"] if x is not None]
        ps = [x for x in r["sim_pin_slew"] if x is not None]
        if r.get("worst") and r.get("sim_ref_tran") is not None:
            sd, st = [r["sim_ref"]], [r["sim_ref_tran"]]     # the worst of the codes is compared
        L.append(f"| {r['cell']} | {arc} | {pt} | {_fmt(statistics.mean(ps) if ps else None)}/"
                 f"{_fmt(r['sta_pin_slew'])} | {_fmt(r['sta_load'], 1e3, 2)} ({r['n_loads']}) | "
                 f"{_fmt(statistics.mean(sd) if sd else None)}/{_fmt(r['sta_delay'])} | "
                 f"{ratio_span(sd, r['sta_delay'])} | {_fmt(statistics.mean(st) if st else None)}/"
                 f"{_fmt(r['sta_tran'])} | {ratio_span(st, r['sta_tran'])} |")
    L += ["", "| cell | pin | entry | by charge fF | Liberty fF | ratio | edges |", "|---|---|---|---|---|---|---|"]
    for r in cmp["cap"]:
        L.append(f"| {r['cell']} | {r['pin']} | {r['what']} | {_fmt(r['sim'], 1e3, 4)} | "
                 f"{_fmt(r['lib'], 1e3, 4)} | {_fmt(_ratio(r['sim'], r['lib']), 1, 4)} | {r['n']} |")
    L += ["", "| cell | when | VDD rail pW | Liberty pW | ratio |", "|---|---|---|---|---|"]
    for r in cmp["leak"]:
        L.append(f"| {r['cell']} | {r['when']} | {r['sim']:.4g} | {r['lib'] if r['lib'] is not None else '-'} | "
                 f"{_fmt(_ratio(r['sim'], r['lib']), 1, 4)} |")
    if cmp["area"]:
        L += ["", "| cell | area Liberty um2 | LEF SIZE um2 |", "|---|---|---|"]
        for r in cmp["area"]:
            L.append(f"| {r['cell']} | {r['lib']} | {r['lef']:.6g} |")
    return L


def run(views_dir: Path, lib_paths: dict[str, Path], lef: Path, run_dir: Path,
        workers: int = 2, definitions=None, points=P.TABLE_POINTS, cells: set[str] | None = None) -> Result:
    """Simulate every cell with timing of every corner's Liberty at the named table
    points ``points`` (spec.toml [libcheck] table_points), compare each Liberty
    through OpenSTA; Result.ok when no problem was found.  ``definitions``: the
    folders of the cell definitions (None: cells/; simulate()).  ``cells``: only these
    cells of the library, simulated and compared (skald.ci's stages take the library in
    two parts); every cell by default."""
    t0 = time.monotonic()
    kitlib.kit_spice(), sta.sta_exe(), B.ngspice_exe()      # NoKit ('nokit: ...') before any output
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    sims = simulate(views_dir, lib_paths, run_dir, workers, definitions, points, cells)
    save_sims(sims, run_dir / "sims.json")
    lines, problems, rows = [], [], {}
    for k, p in lib_paths.items():
        # a part of the library: its cells the Liberty holds (a cell without timing is
        # still compared: area, leakage, pins)
        part = (None if cells is None else
                set(cells) & set(libview.read(Path(p), **libview.lookups(definitions)).cells))
        cmp = compare(sims[k], Path(p), lef, cells=part)
        rows[k] = cmp
        lines += report_lines(k, sims[k]["lib_name"], cmp, sims[k]) + [""]
        problems += cmp["problems"]
    lines.append(f"tolerances (sim/Liberty): " + ", ".join(f"{k} {lo:g}-{hi:g}" for k, (lo, hi) in LIMITS.items()))
    secs = time.monotonic() - t0
    lines.append(f"{'PASS' if not problems else 'FAIL'}: {len(problems)} problem(s); {secs:.0f} s "
                 f"({workers} workers)")
    lines += [f"- {p}" for p in problems]
    return Result(not problems, lines, problems, sims, rows, secs)
