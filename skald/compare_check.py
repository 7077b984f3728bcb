"""The independent check of the cells-vs-kit report (skald.compare), written apart from
the code that made it: CI's step compare runs it on the report it has just made.

    check(report, views, out, workers) -> (lines, problems)

Every figure of the report is checked by other means than skald.compare's:

* FO4: the kit inverter's FO4 of the run against the figure of the project notes "Kit
  and tool facts, measured on these machines (December 2026)", section "ngspice 45"
  (78 ps typ, 121 ps slow), within FO4_REL; it is the kit cell our inverter of drive 1
  names; our inverter's FO4 (its extracted netlist) by a 5-stage chain written out
  here (plain_chain), within FO4_REL, and the same chain at fan-out 2 must miss it;
* delay and transition of every single-rail cell and of every kit cell through our
  characterizer: the first input's rise and fall arcs re-simulated with a plain deck
  (DC sources on the other inputs, the output started by .ic, one edge of the shape
  the characterizer states, one capacitor), within SIM_REL or SIM_ABS_PS, and the same
  deck at four times the load must miss;
* the kit Liberty's delay and transition: the Liberty text read with regexes and
  interpolated bilinearly here, within INTERP_REL; the nearest table point instead
  must miss; its capacitance, area and leakage read the same way;
* input capacitance (single-rail cells and kit cells): the charge each pin's source
  delivers over its edges of the walk through every reachable state (one deck per
  cell, every pin measured in it), within SIM_REL; a figure 10 % off must miss;
* leakage: the VDD rail's current at one operating point per state, within LEAK_REL;
  5 % off must miss;
* a dual-rail cell's figures are its Liberty's (the views' of the run): the plain
  decks set outputs by .ic, which cannot choose which C-element holds; that Liberty is
  checked by step libcheck against its own simulations; 2 % off must miss;
* area from the LEF SIZE and the kit Liberty; transistors counted here from the
  netlists; every delay in FO4 of the kit inverter at its corner (divided by ours
  instead must miss); the middle point is the middle of spec.toml's tables; the
  report's files say what its figures say.

These were the unit tests of tests/test_compare.py until issue 18: the unit tests now
check these functions on small cases of their own, and CI's step compare runs them on
the library's cells once.
"""
from __future__ import annotations

import copy
import json
import re
import tomllib
from pathlib import Path

from . import cells as D
from .char.corners import CORNERS
from .char.spice import run_ngspice, run_pool

ROOT = Path(__file__).resolve().parent.parent
# FO4 of sg13g2_inv_1 on the kit spice netlist (5-stage chain, each stage loaded by four
# sg13g2_inv_1, middle stage, .meas): the project notes "Kit and tool facts, measured on
# these machines (December 2026)", section "ngspice 45"
KNOWN_FO4_PS = {"typ": 78.0, "slow": 121.0}
KNOWN_FO4_CELL = "sg13g2_inv_1"
FO4_REL = 0.03          # FO4 against the known figure and the plain chain
SIM_REL = 0.03          # plain decks against the report's figures
SIM_ABS_PS = 0.5        # ... or this, whichever is larger (delays and transitions)
LEAK_REL = 0.01
INTERP_REL = 1e-4
DUAL_ABS_PS, DUAL_ABS_FF, DUAL_REL_LEAK = 0.01, 1e-3, 1e-6


def near(x: float, ref: float, rel: float, abs_: float = 0.0) -> bool:
    """x within rel of ref, or within abs_ (whichever is larger); the ends included."""
    return abs(x - ref) <= max(rel * abs(ref), abs_)


class CheckError(RuntimeError):
    """A check that could not run (a deck failed, a figure could not be read)."""


# ------------------------------------------------------------------ plain decks
def _ports(netlist: Path, subckt: str) -> list[str]:
    lines = []
    for raw in Path(netlist).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for ln in lines:
        t = ln.split()
        if len(t) > 1 and t[0].lower() == ".subckt" and t[1].lower() == subckt.lower():
            return [x for x in t[2:] if "=" not in x]
    raise CheckError(f"no .subckt {subckt} in {netlist}")


def _xline(name: str, netlist: Path, subckt: str, nodes: dict[str, str], vdd: str = "vdd") -> str:
    conn = []
    for p in _ports(netlist, subckt):
        if p in nodes:
            conn.append(nodes[p])
        elif p.upper() == "VDD":
            conn.append(vdd)
        elif p.upper() in ("VSS", "GND", "VSUBS", "SUB"):
            conn.append("0")
        else:
            raise CheckError(f"port {p} of {subckt} unconnected")
    return f"X{name} " + " ".join(conn) + f" {subckt}"


def _head(corner, netlists, title: str) -> list[str]:
    if isinstance(netlists, (str, Path)):
        netlists = [netlists]
    return ([f"* {title}", f".lib cornerMOSlv.lib {corner.section}"]
            + [f".include {Path(n)}" for n in dict.fromkeys(str(n) for n in netlists)]
            + [f".temp {corner.temperature}", ".option reltol=1e-4", f"Vsup vdd 0 {corner.voltage}"])


def _run(run_dir: Path, deck: str) -> dict[str, float | None]:
    """The deck's measurements (skald.char.spice.run_ngspice: every one it asks for, None
    where the run gave no value: each caller names the one it lacks)."""
    try:
        res = run_ngspice(Path(run_dir), deck, name="plain")
    except (RuntimeError, ValueError) as e:
        raise CheckError(str(e)) from None
    return res["meas"]


def driver_shapes(corner, cache_dir: Path) -> dict:
    """The recorded edges the characterizer shaped its input edges with
    (skald.char.driver.shapes: the run's own recording when $SKALD_DRIVER_CACHE names it)."""
    from .char.driver import reference_driver, shapes
    return shapes(reference_driver(), corner, Path(cache_dir))


def arc_deck(corner, netlist, subckt, output, pin, conds, out_dir, slew_ns, loads_pf, shape) -> str:
    """Plain deck: one instance per load, other inputs on DC sources, the output
    started at its 'before' level by .ic, one edge on ``pin`` at 1 ns, of the shape
    the characterizer states (skald.char.driver: the recorded edge nearest in 20-80 %
    time, stretched to slew_ns; ``shape`` is the recording)."""
    from .char.driver import edge_points
    v = corner.voltage
    rising_in = conds["input_edge"] == "rise"
    pts, _, ramp = edge_points(shape, "rise" if rising_in else "fall", slew_ns, 1.0, v)
    lines = _head(corner, netlist, f"plain arc {subckt} {pin}->{output} {out_dir}")
    lines.append(f"Vpin pin 0 PWL(0 {0 if rising_in else v} "
                 + " ".join(f"{t:.6g}n {x:.6g}" for t, x in pts) + ")")
    for k, load in enumerate(loads_pf):
        nodes = {pin: "pin", output: f"y{k}"}
        for o, b in conds["others"].items():
            lines.append(f"Vo{k}{o} o{k}{o} 0 {b * v}")
            nodes[o] = f"o{k}{o}"
        lines.append(_xline(f"u{k}", netlist, subckt, nodes))
        lines.append(f"Cl{k} y{k} 0 {load}p")
        lines.append(f".ic v(y{k})={conds['output_before'] * v}")
    lines.append(f".tran 0.1p {1 + ramp + 3}n 0 1p")
    e_in, e_out = ("RISE" if rising_in else "FALL"), ("RISE" if out_dir == "rise" else "FALL")
    lo, hi = (0.2 * v, 0.8 * v) if out_dir == "rise" else (0.8 * v, 0.2 * v)
    for k in range(len(loads_pf)):
        lines.append(f".meas tran d{k} TRIG v(pin) VAL={v / 2} {e_in}=1 TARG v(y{k}) VAL={v / 2} {e_out}=1")
        lines.append(f".meas tran t{k} TRIG v(y{k}) VAL={lo} {e_out}=1 TARG v(y{k}) VAL={hi} {e_out}=1")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def plain_chain(corner, netlist: Path, subckt: str, a: str, y: str, fanout: int, run_dir: Path) -> float:
    """FO-n of a 5-stage chain written out here: mean of the middle stage's two delays (ps)."""
    v = corner.voltage
    lines = _head(corner, netlist, f"plain FO{fanout} chain of {subckt}")
    lines.append(f"Vin c0 0 PWL(0 0 0.5n 0 0.6n {v} 2.5n {v} 2.6n 0)")
    for s in range(1, 6):
        lines.append(_xline(f"s{s}", netlist, subckt, {a: f"c{s - 1}", y: f"c{s}"}))
        for j in range(fanout - 1 if s < 5 else fanout):
            lines.append(_xline(f"x{s}_{j}", netlist, subckt, {a: f"c{s}", y: f"z{s}_{j}"}))
    lines.append(".tran 0.5p 4.5n 0 0.5p")
    h = v / 2
    # stage 3 of an inverting chain: its input c2 rises with the chain input
    lines.append(f".meas tran dfall TRIG v(c2) VAL={h} RISE=1 TARG v(c3) VAL={h} FALL=1")
    lines.append(f".meas tran drise TRIG v(c2) VAL={h} FALL=1 TARG v(c3) VAL={h} RISE=1")
    lines.append(".end")
    m = _run(run_dir, "\n".join(lines) + "\n")
    if m.get("dfall") is None or m.get("drise") is None:
        raise CheckError(f"plain chain failed in {run_dir}")
    return (m["dfall"] + m["drise"]) / 2 * 1e12


def logic_of(data: dict):
    """The characterizer's logic record (a JSON's "logic") as a Logic (rows of its statetable)."""
    from .char.cells import Logic
    lg = data["logic"]
    rows = []
    for r in lg["statetable"]:
        ins, cur, nxt = (x.split() for x in r.split(":"))
        rows.append((tuple(ins), cur[0], nxt[0]))
    return Logic(tuple(lg["inputs"]), lg["output"], lg["state"] or "IQ", tuple(rows),
                 sequential=lg["sequential"], function=lg["function"])


def caps_by_plain_deck(corner, netlist, subckt, data, pins, load_pf, slew_ns, run_dir) -> dict[str, float]:
    """Each pin's charge per edge over the walk through every reachable state (the walk
    the characterizer states), in one deck written here: one instance, a linear edge of
    slew_ns per step, 3.6 ns a step, the charge of each pin's source over 0.9 of each of
    its steps; per pin the mean of its rising and of its falling edges' means (fF)."""
    from .char.cells import cover_walk
    lg = logic_of(data)
    walk = cover_walk(lg)
    v = corner.voltage
    ramp = slew_ns / 0.6
    step = 3.6
    lines = _head(corner, netlist, f"plain pin capacitance walk {subckt}")
    for i, p in enumerate(lg.inputs):
        pts = [(0.0, walk[0][i] * v)]
        for k in range(1, len(walk)):
            if walk[k][i] != walk[k - 1][i]:
                pts += [(k * step, walk[k - 1][i] * v), (k * step + ramp, walk[k][i] * v)]
        lines.append(f"Vp{p} n{p} 0 PWL(" + " ".join(f"{t:.6g}n {x:.6g}" for t, x in pts) + ")")
    lines.append(_xline("u0", netlist, subckt, {**{p: f"n{p}" for p in lg.inputs}, lg.output: "y"}))
    lines.append(f"Cl y 0 {load_pf}p")
    edges: dict[str, list[str]] = {}
    for pin in pins:
        i = lg.inputs.index(pin)
        edges[pin] = []
        for k in range(1, len(walk)):
            if walk[k][i] != walk[k - 1][i]:
                n = len(edges[pin])
                edges[pin].append("rise" if walk[k][i] else "fall")
                lines.append(f".meas tran q{i}_{n} INTEG i(Vp{pin}) FROM={k * step:.6g}n "
                             f"TO={k * step + 0.9 * step:.6g}n")
    lines.append(f".tran 0.1p {len(walk) * step:.6g}n 0 5p")
    lines.append(".end")
    m = _run(run_dir, "\n".join(lines) + "\n")
    out = {}
    for pin in pins:
        i = lg.inputs.index(pin)
        by = {"rise": [], "fall": []}
        for n, d in enumerate(edges[pin]):
            q = m.get(f"q{i}_{n}")
            if q is None:
                raise CheckError(f"{subckt}.{pin}: charge q{i}_{n} not measured in {run_dir}")
            by[d].append(abs(q) / v * 1e15)
        if not by["rise"] or not by["fall"]:
            raise CheckError(f"{subckt}.{pin}: the walk has no {'rising' if not by['rise'] else 'falling'} edge")
        out[pin] = (sum(by["rise"]) / len(by["rise"]) + sum(by["fall"]) / len(by["fall"])) / 2
    return out


def states_of(data: dict):
    """(input vector, output or None) of every leakage state of a characterization JSON."""
    ins, out = data["logic"]["inputs"], data["logic"]["output"]
    states = []
    for e in data["leakage"]:
        terms = dict((t.lstrip("!"), 0 if t.startswith("!") else 1) for t in e["when"].split("&"))
        states.append(({p: terms[p] for p in ins}, terms.get(out)))
    return states


def leak_by_plain_deck(corner, cells, run_dir) -> list[float]:
    """Mean leakage power (pW, the VDD rail's) over each cell's states, every cell of
    ``cells`` [(netlist, subckt, inputs, output, states)] in one deck at ``corner``: an
    instance per state on its own supply, its output set by .nodeset; the outputs must
    be at their state's level."""
    v = corner.voltage
    lines = [l for l in _head(corner, [c[0] for c in cells], "plain leakage") if not l.startswith("Vsup")]
    lines.append(".option gmin=1e-15")
    index = []
    for c, (netlist, subckt, inputs, output, states) in enumerate(cells):
        for s, (vec, q) in enumerate(states):
            k = f"{c}_{s}"
            nodes = {output: f"y{k}"}
            for p in inputs:
                nodes[p] = f"i{k}{p}"
                lines.append(f"Vi{k}{p} i{k}{p} 0 {vec[p] * v}")
            lines.append(f"Vd{k} d{k} 0 {v}")
            lines.append(_xline(f"u{k}", netlist, subckt, nodes, vdd=f"d{k}"))
            if q is not None:
                lines.append(f".nodeset v(y{k})={q * v}")
            index.append((c, k, subckt, vec, q))
    lines += [".control", "op"] + [f"print i(Vd{k}) v(y{k})" for _, k, *_ in index] + [".endc", ".end"]
    try:
        log = Path(run_ngspice(Path(run_dir), "\n".join(lines) + "\n", name="plain")["log"]).read_text()
    except RuntimeError as e:
        raise CheckError(str(e)) from None
    total = [0.0] * len(cells)
    for c, k, subckt, vec, q in index:
        mi = re.search(r"i\(vd%s\)\s*=\s*([-+0-9.eE]+)" % k, log, re.I)
        my = re.search(r"v\(y%s\)\s*=\s*([-+0-9.eE]+)" % k, log, re.I)
        if not mi or not my:
            raise CheckError(f"{subckt} state {vec}: no operating point in {run_dir}")
        y = float(my.group(1))
        if q is not None and abs(y - q * v) >= 0.1 * v:
            raise CheckError(f"{subckt} state {vec}: output at {y} V, not {q} ({run_dir})")
        total[c] += -float(mi.group(1)) * v * 1e12
    return [t / len(cells[c][4]) for c, t in enumerate(total)]


# ------------------------------------------------------------------ Liberty text
def lib_text_table(text: str, cell: str, related: str, table: str):
    """(index_1, index_2, values) of one table, read from the Liberty text with regexes."""
    m = re.search(r"\n\s*cell\s*\(\s*\"?%s\"?\s*\)\s*\{" % re.escape(cell), text)
    if not m:
        raise CheckError(f"no cell {cell} in the Liberty")
    body = text[m.end():]
    nxt = re.search(r"\n\s*cell\s*\(", body)
    body = body[:nxt.start()] if nxt else body
    def find(pattern, text, what, flags=0):
        m = re.search(pattern, text, flags)
        if not m:
            raise CheckError(f"{cell}: no {what} read in the Liberty (cut off or garbled?)")
        return m.group(1)

    def nums(s, what):
        items = [x.strip() for x in s.split(",")]
        try:
            return [float(x) for x in items]
        except ValueError:
            raise CheckError(f"{cell}: {what} {s!r} holds an item that is not a number") from None

    for tm in re.finditer(r"timing\s*\(\s*\)\s*\{", body):
        seg = body[tm.end():]
        rp = find(r'related_pin\s*:\s*"?(\w+)"?', seg, "related_pin of a timing group")
        if rp != related:
            continue
        where = f"{table} for {related}"
        t = find(table + r"\s*\([^)]*\)\s*\{(.*?)\}", seg, where, re.S)
        i1 = nums(find(r'index_1\s*\("([^"]*)"', t, f"index_1 of {where}"), f"index_1 of {where}")
        i2 = nums(find(r'index_2\s*\("([^"]*)"', t, f"index_2 of {where}"), f"index_2 of {where}")
        rows = re.findall(r'"([^"]*)"', find(r"values\s*\((.*?)\);", t, f"values of {where}", re.S))
        vals = [nums(r, f"values of {where}") for r in rows]
        if len(vals) != len(i1) or any(len(r) != len(i2) for r in vals):
            raise CheckError(f"{cell}: values of {where} are not {len(i1)} rows of {len(i2)}")
        return i1, i2, vals
    raise CheckError(f"no {table} for {related} in {cell}")


def nearest_index(index: list[float], v: float) -> int:
    """The position of the table index value nearest ``v``."""
    return min(range(len(index)), key=lambda k: abs(index[k] - v))


def interp(i1, i2, vals, x, y) -> float:
    """Bilinear interpolation in a table (linear extrapolation beyond its edges)."""
    a = max(k for k in range(len(i1) - 1) if i1[k] <= x) if x >= i1[0] else 0
    b = max(k for k in range(len(i2) - 1) if i2[k] <= y) if y >= i2[0] else 0
    u = (x - i1[a]) / (i1[a + 1] - i1[a])
    w = (y - i2[b]) / (i2[b + 1] - i2[b])
    top = vals[a][b] + w * (vals[a][b + 1] - vals[a][b])
    bot = vals[a + 1][b] + w * (vals[a + 1][b + 1] - vals[a + 1][b])
    return top + u * (bot - top)


def regex_transistors(text: str, cell: str) -> int:
    """Transistors of one subckt counted here: lines naming a sg13_lv MOS, m times ng."""
    m = re.search(r"^\.subckt\s+%s\b(.*?)^\.ends" % re.escape(cell), text, re.S | re.M | re.I)
    if not m:
        raise CheckError(f"no .subckt {cell}")
    n = 0
    for ln in m.group(1).splitlines():
        if re.match(r"[XM]", ln) and re.search(r"\bsg13_lv_[np]mos\b", ln):
            mm, ng = re.search(r"\bm=(\d+)", ln), re.search(r"\bng=(\d+)", ln)
            n += int(mm.group(1) if mm else 1) * int(ng.group(1) if ng else 1)
    return n


def lef_size(text: str, cell: str) -> float:
    m = re.search(r"MACRO %s\b.*?SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)" % re.escape(cell), text, re.S)
    if not m:
        raise CheckError(f"no MACRO {cell} with a SIZE in the LEF")
    return float(m.group(1)) * float(m.group(2))


# ------------------------------------------------------------------ checks without simulation
def _dual(entry: dict) -> bool:
    """A dual-rail cell's entry: our characterization has several outputs."""
    c = next(iter(entry["corners"]))
    lg = json.loads(Path(entry["corners"][c]["ours_json"]).read_text())["logic"]
    return len(lg.get("outputs") or [lg.get("output")]) > 1


def first_pin_arcs(entry: dict, corner: str) -> list[dict]:
    rows = entry["corners"][corner]["arcs"]
    pin = rows[0]["pin"]
    return [r for r in rows if r["pin"] == pin]


def reference_problems(figs: dict) -> list[str]:
    """The FO4 reference: the kit cell our inverter of drive 1 names, the cell whose FO4
    is known; the kit FO4 of this run against the known figure; ours extracted."""
    ref, bad = figs["fo4_reference"], []
    if ref["fanout"] != 4:
        bad.append(f"FO4 reference at fan-out {ref['fanout']}, not 4")
    if not ref["cell"] == D.load(ref["ours"]).kit == KNOWN_FO4_CELL:
        bad.append(f"FO4 reference {ref['cell']}: not the kit cell of {ref['ours']} with a known FO4 "
                   f"({KNOWN_FO4_CELL})")
    for c in figs["corners"]:
        f = figs["fo4"][c]
        if f["kit"]["subckt"] != ref["cell"] or f["ours"]["subckt"] != ref["ours"]:
            bad.append(f"FO4 at {c} of {f['ours']['subckt']} / {f['kit']['subckt']}, not of the reference")
        if not Path(f["ours"]["netlist"]).name.endswith("_pex.spice"):
            bad.append(f"FO4 of {ref['ours']} at {c} not on its extracted netlist: {f['ours']['netlist']}")
        if c not in KNOWN_FO4_PS or not near(f["kit"]["fo4_ps"], KNOWN_FO4_PS[c], FO4_REL):
            bad.append(f"FO4 of {ref['cell']} at {c}: {f['kit']['fo4_ps']} ps, the known figure "
                       f"{KNOWN_FO4_PS.get(c)} ps (within {FO4_REL * 100:g} %)")
    return bad


def middle_point_problems(figs: dict, spec: Path = ROOT / "spec.toml") -> list[str]:
    """Every figure at the middle of spec.toml's table indices (read here), equal slew and
    load for ours and the kit."""
    t = tomllib.loads(Path(spec).read_text())["tables"]
    s, l = t["slews_ns"], t["loads_pf"]
    bad = []
    if len(s) % 2 != 1 or len(l) % 2 != 1:
        bad.append(f"spec.toml tables of {len(s)} x {len(l)} points have no middle point")
        return bad
    mp = figs["middle_point"]
    if mp["slew_ns"] != s[len(s) // 2] or not near(mp["load_pf"], l[len(l) // 2], 1e-9):
        bad.append(f"middle point {mp['slew_ns']} ns, {mp['load_pf']} pF: not spec.toml's "
                   f"{s[len(s) // 2]} ns, {l[len(l) // 2]} pF")
    for e in figs["cells"]:
        for c in figs["corners"]:
            for side in ("ours", "kit"):
                d = json.loads(Path(e["corners"][c][f"{side}_json"]).read_text())
                if d["index_1"] != s or len(d["index_2"]) != len(l) or \
                        not all(near(a, b, 1e-9) for a, b in zip(d["index_2"], l)):
                    bad.append(f"{e['cell']} {c} {side}: tables at {d['index_1']} x {d['index_2']}, "
                               f"not spec.toml's")
    return bad


def kit_liberty_problems(figs: dict) -> list[str]:
    """The kit Liberty's delay and transition by the reading and interpolation here (the
    nearest table point instead must miss); its area, leakage and pin capacitance."""
    mp = figs["middle_point"]
    bad = []
    for c in figs["corners"]:
        text = Path(figs["kit_liberty"][c]).read_text()
        if not (re.search(r"time_unit\s*:\s*\"1ns\"", text) and
                re.search(r"capacitive_load_unit\s*\(1,\s*pf\)", text) and
                re.search(r'leakage_power_unit\s*:\s*"1pW"', text)):
            bad.append(f"kit Liberty {c}: units not 1ns, 1pf, 1pW")
            continue
        checked = 0
        for e in figs["cells"]:
            for row in e["corners"][c]["arcs"]:
                if ("kit_delay_ps" in row) != ("kit_lib_delay_ps" in row):
                    bad.append(f"{e['cell']} {c} {row['arc']}: the kit's characterized arc without its "
                               f"Liberty figure or the other way")
                if "kit_lib_delay_ps" not in row:
                    continue
                checked += 1
                for tb, key in ((f"cell_{row['out_dir']}", "kit_lib_delay_ps"),
                                (f"{row['out_dir']}_transition", "kit_lib_transition_ps")):
                    i1, i2, vals = lib_text_table(text, e["kit"], row["kit_pin"], tb)
                    want = interp(i1, i2, vals, mp["slew_ns"], mp["load_pf"]) * 1e3
                    a, b = nearest_index(i1, mp["slew_ns"]), nearest_index(i2, mp["load_pf"])
                    if not near(row[key], want, INTERP_REL, 1e-3):
                        bad.append(f"{e['cell']} {c} {row['arc']} {key}: {row[key]}, the kit Liberty "
                                   f"interpolated here {want:.4f}")
                    elif near(row[key], vals[a][b] * 1e3, INTERP_REL, 1e-3):
                        bad.append(f"{e['cell']} {c} {row['arc']} {key}: equal to the nearest table "
                                   f"point too ({vals[a][b] * 1e3:.4f}): the control does not tell")
        if not checked:
            bad.append(f"no kit Liberty figure in the report at {c}")
        for e in figs["cells"]:
            m = re.search(r"\n\s*cell\s*\(\s*\"?%s\"?\s*\)\s*\{" % re.escape(e["kit"]), text)
            if not m:
                bad.append(f"no cell {e['kit']} in the kit Liberty {c}")
                continue
            body = text[m.end():]
            ma = re.search(r"\barea\s*:\s*([0-9.eE+-]+)\s*;", body)
            ml = re.search(r"cell_leakage_power\s*:\s*([0-9.eE+-]+)\s*;", body)
            try:
                area, leak = float(ma.group(1)), float(ml.group(1))
            except (AttributeError, ValueError):
                bad.append(f"{e['kit']}: no area or cell_leakage_power number read in the kit Liberty {c}")
                continue
            if not near(e["area_um2"]["kit"], area, 1e-9):
                bad.append(f"{e['cell']}: kit area {e['area_um2']['kit']}, the kit Liberty {area}")
            if not near(e["corners"][c]["leakage"]["kit_lib_pw"], leak, 1e-6):
                bad.append(f"{e['cell']} {c}: kit Liberty leakage {e['corners'][c]['leakage']['kit_lib_pw']}, "
                           f"the Liberty {leak}")
            for prow in e["corners"][c]["pins"]:
                pm = re.search(r"pin\s*\(\s*\"?%s\"?\s*\)\s*\{[^}]*?\bcapacitance\s*:\s*([0-9.eE+-]+)"
                               % re.escape(prow["kit_pin"]), body, re.S)
                if not pm or not near(prow["kit_lib_ff"], float(pm.group(1)) * 1000, 0, 1e-4):
                    bad.append(f"{e['cell']} {c} pin {prow['pin']}: kit Liberty capacitance "
                               f"{prow['kit_lib_ff']} fF, the Liberty {pm and float(pm.group(1)) * 1000}")
    return bad


def area_density_problems(figs: dict, views: Path, defs: list | None = None) -> list[str]:
    """Our area from the LEF SIZE; the transistor density by counting here, over every
    definition with devices (``defs``, default the library's)."""
    bad = []
    lef = (Path(views) / "lef" / "skald.lef").read_text()
    for e in figs["cells"]:
        area = lef_size(lef, e["cell"])
        if not near(e["area_um2"]["ours"], area, 0, 1e-6) or \
                not near(e["area_um2"]["ratio"], e["area_um2"]["ours"] / e["area_um2"]["kit"], 0, 1e-4):
            bad.append(f"{e['cell']}: area {e['area_um2']} against the LEF's {area}")
    t = figs["density"]
    kit_sp = Path(figs["kit_spice"]).read_text()
    kit_lef = Path(t["kit"]["lef"]).read_text()
    with_devices = [c.name for c in (D.library() if defs is None else defs) if c.has_devices]
    if [r["cell"] for r in t["cells"]] != with_devices:
        bad.append(f"density rows {[r['cell'] for r in t['cells']]}, not every cell with devices {with_devices}")
    dens = []
    for r in t["cells"]:
        net = (Path(views) / "cells" / r["cell"] / f"{r['cell']}_pex.spice").read_text()
        n = regex_transistors(net, r["cell"])
        area = lef_size(lef, r["cell"])
        if not (r["transistors"] == n > 0 and near(r["area_um2"], area, 0, 1e-6)
                and near(r["per_mm2"], n / area * 1e6, 0, 0.1)):
            bad.append(f"density {r['cell']}: {r['transistors']} transistors on {r['area_um2']} um2, "
                       f"counted here {n} on {area}")
        dens.append(n / area * 1e6)
        if r["kit"]:
            kn, ka = regex_transistors(kit_sp, r["kit"]), lef_size(kit_lef, r["kit"])
            if not (r["kit_transistors"] == kn and near(r["kit_per_mm2"], kn / ka * 1e6, 0, 0.1)
                    and near(r["ratio"], (n / area) / (kn / ka), 0, 1e-3)):
                bad.append(f"density {r['cell']}: kit {r['kit']} {r['kit_transistors']} transistors, "
                           f"counted here {kn}")
    if dens and not (t["ours"]["n"] == len(dens) and near(t["ours"]["mean_per_mm2"], sum(dens) / len(dens), 0, 0.1)):
        bad.append(f"density: our mean {t['ours']}, counted here {sum(dens) / len(dens):.1f} over {len(dens)}")
    kit = {c: regex_transistors(kit_sp, c) for c in re.findall(r"^\.subckt\s+(\S+)", kit_sp, re.M)}
    kd = [kit[c] / lef_size(kit_lef, c) * 1e6 for c in kit if kit[c] > 0]
    if not (t["kit"]["n"] == len(kd) and near(t["kit"]["mean_per_mm2"], sum(kd) / len(kd), 0, 0.1)):
        bad.append(f"density: the kit's mean {t['kit']['mean_per_mm2']} over {t['kit']['n']}, counted here "
                   f"{sum(kd) / len(kd):.1f} over {len(kd)}")
    if not near(t["ratio"]["mean"], t["ours"]["mean_per_mm2"] / t["kit"]["mean_per_mm2"], 0, 1e-4):
        bad.append(f"density ratio {t['ratio']['mean']}")
    # the SecLib paper, "Security Evaluation of a Balanced Quasi-Delay Insensitive Library
    # (SecLib)", section 3.3: "The average density of SecLib is 545 527 transistors/mm2,
    # versus 766 586 for the standard cells."
    if (t["seclib"]["ours_per_mm2"], t["seclib"]["kit_per_mm2"]) != (545527, 766586) \
            or "section 3.3" not in t["seclib"]["source"]:
        bad.append(f"SecLib's published densities misquoted: {t['seclib']}")
    return bad


def fo4_unit_problems(figs: dict) -> list[str]:
    """Every delay in FO4 units of the kit inverter at its corner."""
    bad = []
    for c in figs["corners"]:
        f4 = figs["fo4"][c]["kit"]["fo4_ps"]
        for e in figs["cells"]:
            if e["corners"][c]["fo4_ps"] != f4:
                bad.append(f"{e['cell']} {c}: FO4 {e['corners'][c]['fo4_ps']} is not the kit's {f4}")
            for r in e["corners"][c]["arcs"]:
                for k in ("ours_delay", "kit_delay", "kit_lib_delay"):
                    if f"{k}_ps" in r and not near(r[f"{k}_fo4"], r[f"{k}_ps"] / f4, 1e-3, 1e-4):
                        bad.append(f"{e['cell']} {c} {r['arc']} {k}: {r[f'{k}_fo4']} FO4, not "
                                   f"{r[f'{k}_ps']} / {f4}")
                    if (f"{k}_ps" in r) != (f"{k}_fo4" in r):
                        bad.append(f"{e['cell']} {c} {r['arc']} {k}: ps and FO4 not both given")
    return bad


def fo4_units_control(figs: dict) -> list[str]:
    """The FO4-unit check on a copy with our delays divided by our inverter's FO4: it must
    find them (a problem when it does not)."""
    bad = copy.deepcopy(figs)
    n = 0
    for c in bad["corners"]:
        f4 = bad["fo4"][c]["ours"]["fo4_ps"]
        for e in bad["cells"]:
            for r in e["corners"][c]["arcs"]:
                if "ours_delay_ps" in r:
                    r["ours_delay_fo4"] = r["ours_delay_ps"] / f4
                    n += 1
    return [] if n and fo4_unit_problems(bad) else ["FO4 units: delays divided by our inverter's FO4 not caught"]


def report_problems(figs: dict, markdown: str, md_path: Path, json_path: Path) -> list[str]:
    """The report's files against its figures."""
    bad = []
    if json.loads(Path(json_path).read_text())["cells"] != json.loads(json.dumps(figs["cells"])):
        bad.append(f"{json_path}: its cells differ from the run's figures")
    md = Path(md_path).read_text()
    if md != markdown:
        bad.append(f"{md_path}: differs from the report the run made")
    ref = figs["fo4_reference"]["cell"]
    if f"divided by the FO4 of {ref} at that corner" not in md:
        bad.append("the report does not say which FO4 divides its delays")
    for header in re.findall(r"^\| (?:corner|cell) \|.*$", md, re.M):
        if not any(u in header for u in ("(ps)", "(fF)", "(pW)", "(um2)")):
            bad.append(f"a table without units: {header}")
    for e in figs["cells"]:
        for c in figs["corners"]:
            if f"## {c}: delay" not in md:
                bad.append(f"no delay table at {c}")
            for r in e["corners"][c]["arcs"]:
                if "ours_delay_ps" in r and \
                        f"| {e['cell']} | {r['arc']} | {e['kit']} {r['kit_arc']} | {r['ours_delay_ps']:.1f} |" not in md:
                    bad.append(f"{e['cell']} {c} {r['arc']}: its delay row is not in the report")
    if not figs["cells"]:
        bad.append("no definition with a kit cell was compared")
    return bad


def dual_liberty_problems(figs: dict, lib_paths: dict[str, Path], scale: float = 1.0) -> tuple[int, list[str]]:
    """A dual-rail cell's figures against its Liberty (``lib_paths``: corner -> the views'
    Liberty of the run): every arc's delay and transition at the middle point (the group
    without when: the worst of the codes), each pin's capacitance, the leakage.  With
    ``scale`` the Liberty's figures are taken times it (the control: 1.02 must miss).
    Returns (figures compared, problems)."""
    from . import liberty as L
    from .postlayout import bilinear, lib_table
    mp = figs["middle_point"]
    n, bad = 0, []
    for e in [e for e in figs["cells"] if _dual(e)]:
        for c in figs["corners"]:
            lib = L.read_liberty(Path(lib_paths[c]))
            rows = e["corners"][c]["arcs"]
            if not rows:
                bad.append(f"{e['cell']} {c}: no arc in the report")
            for row in rows:
                pin, rest = row["arc"].split("->")
                out, d = rest.split()
                for what, table in (("delay", f"cell_{d}"), ("transition", f"{d}_transition")):
                    want = bilinear(*lib_table(lib, e["cell"], pin, table, out, None),
                                    mp["slew_ns"], mp["load_pf"]) * 1e3 * scale
                    got = row[f"ours_{what}_ps"]
                    n += 1
                    if not near(got, want, 0, DUAL_ABS_PS):
                        bad.append(f"{e['cell']} {c} {row['arc']} {what}: {got} ps, the Liberty {want:.4f}")
            cell = next(g for g in lib.groups("cell") if str(g.args[0]).strip('"') == e["cell"])
            caps = {str(p.args[0]).strip('"'): float(str(p.attr("capacitance")).strip('"'))
                    for p in cell.groups("pin") if p.attr("capacitance") is not None}
            for prow in e["corners"][c]["pins"]:
                n += 1
                if not near(prow["ours_ff"], caps[prow["pin"]] * 1000.0 * scale, 0, DUAL_ABS_FF):
                    bad.append(f"{e['cell']} {c} pin {prow['pin']}: {prow['ours_ff']} fF, the Liberty "
                               f"{caps[prow['pin']] * 1000.0 * scale:.4f}")
            leak = float(str(cell.attr("cell_leakage_power")).strip('"')) * scale
            n += 1
            if not near(e["corners"][c]["leakage"]["ours_pw"], leak, DUAL_REL_LEAK):
                bad.append(f"{e['cell']} {c}: leakage {e['corners'][c]['leakage']['ours_pw']} pW, the Liberty {leak}")
    return n, bad


# ------------------------------------------------------------------ checks by simulation
def sim_jobs(figs: dict, out: Path, driver_dir: Path) -> tuple[list, list, list[str]]:
    """The plain decks of every simulated check, as jobs for run_pool, how to judge each
    one's result, and what has no deck: (jobs, judges, problems), judge(result) ->
    (line, problems)."""
    out = Path(out)
    jobs, judges, missing = [], [], []
    mp = figs["middle_point"]
    kit_sp = Path(figs["kit_spice"])

    # FO4 of our inverter by the plain chain, every corner; fan-out 2 must miss (typ)
    for c in figs["corners"]:
        o = figs["fo4"][c]["ours"]
        jobs.append(lambda c=c, o=o: plain_chain(CORNERS[c], Path(o["netlist"]), o["subckt"], o["inp"],
                                                 o["out"], 4, out / "fo4" / c))

        def judge(got, c=c, o=o):
            ok = near(got, o["fo4_ps"], FO4_REL)
            return (f"FO4 {o['subckt']} {c}: report {o['fo4_ps']:.2f} ps, plain chain {got:.2f} ps "
                    f"(within {FO4_REL * 100:g} %): {'PASS' if ok else 'FAIL'}"), [] if ok else ["fo4"]
        judges.append(judge)
    o = figs["fo4"]["typ"]["ours"]
    jobs.append(lambda o=o: plain_chain(CORNERS["typ"], Path(o["netlist"]), o["subckt"], o["inp"], o["out"], 2,
                                        out / "fo2"))

    def judge_fo2(got, o=o):
        ok = not near(got, o["fo4_ps"], FO4_REL)
        return (f"control FO4 {o['subckt']} typ: the plain chain at fan-out 2 {got:.2f} ps must miss "
                f"{o['fo4_ps']:.2f} ps: {'missed, as it must' if ok else 'NOT MISSED'}"), [] if ok else ["fo2"]
    judges.append(judge_fo2)

    # arcs: the first input's rise and fall, ours (single-rail) and the kit's (each kit
    # arc once, every row naming it with the same figures), at typ
    c = "typ"
    corner = CORNERS[c]
    arcs: dict[tuple, dict] = {}
    for e in figs["cells"]:
        for side in ("ours", "kit"):
            if side == "ours" and _dual(e):
                continue            # dual_liberty_problems
            data = json.loads(Path(e["corners"][c][f"{side}_json"]).read_text())
            netlist = Path(e["netlist"]) if side == "ours" else kit_sp
            subckt = e["cell"] if side == "ours" else e["kit"]
            rows = [r for r in first_pin_arcs(e, c) if f"{side}_delay_ps" in r]
            if len(rows) < 2:
                missing.append(f"{e['cell']} ({side}): {len(rows)} arcs of its first input to re-simulate, "
                               f"not its rise and fall")
            for row in rows:
                pin = row["pin"] if side == "ours" else row["kit_pin"]
                key = (side, subckt, pin, row["out_dir"])
                fig = (row[f"{side}_delay_ps"], row[f"{side}_transition_ps"])
                if key in arcs:
                    if arcs[key]["fig"] != fig:
                        arcs[key]["rows"].append(f"{e['cell']} {row['arc']} {fig} differs")
                    continue
                arcs[key] = {"fig": fig, "rows": [], "netlist": netlist, "data": data,
                             "output": data["logic"]["output"], "row": row}
    for (side, subckt, pin, d), a in arcs.items():
        conds = next(x for x in a["data"]["arcs"] if x["related_pin"] == pin)["conditions"][d]
        jobs.append(lambda a=a, subckt=subckt, pin=pin, d=d, side=side, conds=conds: _values_of(
            out / "arcs" / f"{side}_{subckt}_{pin}_{d}",
            arc_deck(corner, a["netlist"], subckt, a["output"], pin, conds, d, mp["slew_ns"],
                     [mp["load_pf"], 4 * mp["load_pf"]], driver_shapes(corner, driver_dir))))

        def judge(m, a=a, side=side, subckt=subckt, pin=pin, d=d):
            if any(m.get(k) is None for k in ("d0", "t0", "d1", "t1")):
                return f"arc {side} {subckt} {pin} {d}: the plain deck measured nothing", ["arc"]
            dd, tt = m["d0"] * 1e12, m["t0"] * 1e12
            rd, rt = a["fig"]
            ok = near(dd, rd, SIM_REL, SIM_ABS_PS) and near(tt, rt, SIM_REL, SIM_ABS_PS)
            ctl = not near(m["d1"] * 1e12, rd, SIM_REL, SIM_ABS_PS) and \
                not near(m["t1"] * 1e12, rt, SIM_REL, SIM_ABS_PS)
            line = (f"arc {side} {subckt} {pin} {d}: delay report {rd:.2f} plain {dd:.2f}, transition report "
                    f"{rt:.2f} plain {tt:.2f} ps (within {SIM_REL * 100:g} % or {SIM_ABS_PS:g} ps): "
                    f"{'PASS' if ok else 'FAIL'}; four times the load {'missed, as it must' if ctl else 'NOT MISSED'}"
                    + (f"; rows disagree: {'; '.join(a['rows'])}" if a["rows"] else ""))
            return line, [] if ok and ctl and not a["rows"] else ["arc"]
        judges.append(judge)

    # input capacitance: one walk deck per cell and side (every pin measured in it), typ
    caps: dict[tuple, dict] = {}
    for e in figs["cells"]:
        for side in ("kit", "ours"):
            if side == "ours" and _dual(e):
                continue
            data = json.loads(Path(e["corners"][c][f"{side}_json"]).read_text())
            netlist = Path(e["netlist"]) if side == "ours" else kit_sp
            subckt = e["cell"] if side == "ours" else e["kit"]
            k = caps.setdefault((side, subckt), {"netlist": netlist, "data": data, "pins": {}, "rows": []})
            for prow in e["corners"][c]["pins"]:
                pin = prow["pin"] if side == "ours" else prow["kit_pin"]
                if pin in k["pins"] and k["pins"][pin] != prow[f"{side}_ff"]:
                    k["rows"].append(f"{e['cell']} pin {prow['pin']} {prow[f'{side}_ff']} differs")
                k["pins"].setdefault(pin, prow[f"{side}_ff"])
    for (side, subckt), k in caps.items():
        jobs.append(lambda k=k, side=side, subckt=subckt: caps_by_plain_deck(
            corner, k["netlist"], subckt, k["data"], list(k["pins"]), mp["load_pf"], mp["slew_ns"],
            out / "caps" / f"{side}_{subckt}"))

        def judge(got, k=k, side=side, subckt=subckt):
            parts, ok_all = [], not k["rows"]
            for pin, want in k["pins"].items():
                ok = near(got[pin], want, SIM_REL)
                ctl = not near(got[pin], want * 1.1, SIM_REL)
                ok_all = ok_all and ok and ctl
                parts.append(f"{pin} report {want:.3f} plain {got[pin]:.3f} fF {'PASS' if ok else 'FAIL'}"
                             + ("" if ctl else " (10 % off NOT MISSED)"))
            return (f"capacitance {side} {subckt} (within {SIM_REL * 100:g} %; 10 % off must miss): "
                    + ", ".join(parts) + ("; rows disagree: " + "; ".join(k["rows"]) if k["rows"] else "")), \
                [] if ok_all else ["cap"]
        judges.append(judge)

    # leakage: one deck per corner and side, every cell (each kit cell once)
    for c in figs["corners"]:
        for side in ("ours", "kit"):
            cells, wants = [], []
            seen = {}
            for e in figs["cells"]:
                if side == "ours" and _dual(e):
                    continue
                subckt = e["cell"] if side == "ours" else e["kit"]
                want = e["corners"][c]["leakage"][f"{side}_pw"]
                if subckt in seen:
                    if seen[subckt] != want:
                        wants[list(seen).index(subckt)][1].append(f"{e['cell']} {want} differs")
                    continue
                seen[subckt] = want
                data = json.loads(Path(e["corners"][c][f"{side}_json"]).read_text())
                netlist = Path(e["netlist"]) if side == "ours" else kit_sp
                cells.append((netlist, subckt, data["logic"]["inputs"], data["logic"]["output"], states_of(data)))
                wants.append((want, []))
            if not cells:
                continue
            jobs.append(lambda c=c, side=side, cells=cells: leak_by_plain_deck(CORNERS[c], cells,
                                                                                out / "leak" / f"{c}_{side}"))

            def judge(got, c=c, side=side, cells=cells, wants=wants):
                parts, ok_all = [], True
                for (_, subckt, *_), g, (want, rows) in zip(cells, got, wants):
                    ok = near(g, want, LEAK_REL) and not rows
                    ctl = not near(g, want * 1.05, LEAK_REL)
                    ok_all = ok_all and ok and ctl
                    parts.append(f"{subckt} report {want:.3f} plain {g:.3f} pW {'PASS' if ok else 'FAIL'}"
                                 + ("" if ctl else " (5 % off NOT MISSED)") + (f" ({'; '.join(rows)})" if rows else ""))
                return (f"leakage {side} {c} (within {LEAK_REL * 100:g} %; 5 % off must miss): "
                        + ", ".join(parts)), [] if ok_all else ["leak"]
            judges.append(judge)
    return jobs, judges, missing


def _values_of(run_dir: Path, deck: str) -> dict:
    return _run(run_dir, deck)


def check(figs: dict, markdown: str, md_path: Path, json_path: Path, views: Path, out: Path,
          workers: int = 2, driver_dir: Path | None = None) -> tuple[list[str], list[str]]:
    """Every check above on one report: (lines, problems).  ``driver_dir``: where the
    characterizer's driver recordings are kept (default <views>/char/driver)."""
    views, out = Path(views), Path(out)
    lines, probs = [], []

    def add(name: str, found: list[str]):
        lines.append(f"{name}: " + ("OK" if not found else f"{len(found)} problem(s)"))
        lines.extend(f"  {p}" for p in found)
        probs.extend(f"{name}: {p}" for p in found)

    add("FO4 reference and the known kit FO4 (project notes, ngspice 45)", reference_problems(figs))
    add("middle point of spec.toml's tables", middle_point_problems(figs))
    add("kit Liberty figures read and interpolated here", kit_liberty_problems(figs))
    add("area from the LEF, transistors counted here", area_density_problems(figs, views))
    add("every delay in FO4 of the kit inverter", fo4_unit_problems(figs) + fo4_units_control(figs))
    add("the report's files", report_problems(figs, markdown, md_path, json_path))
    libs = {c: Path(views) / "lib" / f"{CORNERS[c].lib_name}.lib" for c in figs["corners"]}
    n, dual = dual_liberty_problems(figs, libs)
    _, ctl = dual_liberty_problems(figs, libs, scale=1.02)
    if n and not ctl:
        dual.append("the Liberty's figures 2 % off not caught")
    add(f"dual-rail cells' figures are the views' Liberty ({n} figures)", dual + ([] if n else ["none compared"]))
    jobs, judges, missing = sim_jobs(figs, out, driver_dir or views / "char" / "driver")
    add("a plain deck for every arc", missing)
    try:
        results = run_pool(jobs, workers)
    except CheckError as e:
        lines.append(f"plain decks: {e}")
        probs.append(f"plain decks: {e}")
        return lines, probs
    for judge, r in zip(judges, results):
        line, bad = judge(r)
        lines.append(line)
        probs += [line] if bad else []
    return lines, probs
