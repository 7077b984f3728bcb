"""Tests of skald.fo4 and of the cells-vs-kit comparison (skald.compare).

Every figure the report gives is checked here by other means than the code
that made it:

* FO4 of the kit's sg13g2_inv_1 against the figure recorded in the project notes
  "Kit and tool facts, measured on these machines (December 2026)", section
  "ngspice 45" (78 ps typ, 121 ps slow), and FO1 must miss it; our inverter's FO4
  against a chain deck written out here line by line;
* delay and transition (ours, and the kit cell through our characterizer):
  the first input's rise and fall arcs of every compared cell re-simulated with
  a plain deck (DC sources on the other inputs, the output started by .ic, one
  ramp, one capacitor), and the same deck at four times the load must disagree;
* the kit Liberty's value: a reading of the Liberty text and a bilinear
  interpolation written in this file;
* input capacitance: each edge the characterizer sampled, re-simulated alone
  from .ic, the charge of the pin's source integrated;
* leakage: one operating point per state, the VDD source's current;
* area: the LEF SIZE and the kit Liberty's area read with regexes in this file;
* FO4 units: every delay divided by the kit inverter's FO4 of its corner;
* a missing figure (damaged copy of the views) raises MissingFigure naming
  the cell and the figure; a missing kit says nokit.

The views are built once (python3 -m skald.views, 2 workers) unless
$SKALD_COMPARE_VIEWS names a folder already built; the comparison runs once.
Both need a definition of an inverter of drive 1 (the FO4 reference).
"""
from __future__ import annotations

import copy
import json
import os
import re
import tempfile
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest

from skald import cells as D
from skald import compare as C
from skald.char.corners import CORNERS
from skald.char.spice import run_ngspice
from skald.fo4 import fo4_delay
from skald.kit import NoKit, kit_file

ROOT = Path(__file__).resolve().parent.parent
WORKERS = 2
KIT_SPICE = ("libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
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


def near(x: float, ref: float, rel: float, abs_: float = 0.0) -> bool:
    return abs(x - ref) <= max(rel * abs(ref), abs_)


# ------------------------------------------------------------------ fixtures
@pytest.fixture(scope="session")
def kit_spice() -> Path:
    return kit_file(*KIT_SPICE)      # NoKit: 'nokit: ...' when $PDK_ROOT has no kit


@pytest.fixture(scope="session")
def views(kit_spice, tmp_path_factory) -> Path:
    given = os.environ.get("SKALD_COMPARE_VIEWS")
    if given:
        return Path(given).resolve()
    out = tmp_path_factory.mktemp("views")
    t0 = time.monotonic()
    r = subprocess.run([sys.executable, "-m", "skald.views", "--out", str(out), "--workers", str(WORKERS)],
                       cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    print(f"\nviews built in {time.monotonic() - t0:.1f} s")
    return out


@pytest.fixture(scope="session")
def report(views, tmp_path_factory):
    given = os.environ.get("SKALD_COMPARE_REPORT")
    if given:
        # CI's step compare made it from the same views (skald.ci passes both)
        d = Path(given).resolve()
        js, md = d / f"{C.REPORT_NAME}.json", d / f"{C.REPORT_NAME}.md"
        figures = json.loads(js.read_text())
        assert Path(figures["views"]).resolve() == views, (figures["views"], views)
        return C.Report(figures, md.read_text(), md, js, figures.get("times_s", {}))
    out = tmp_path_factory.mktemp("compare")
    t0 = time.monotonic()
    r = C.run(views, out, WORKERS)
    print(f"\ncompare: {time.monotonic() - t0:.1f} s at {WORKERS} workers")
    return r


@pytest.fixture(scope="session")
def figs(report) -> dict:
    return report.figures


# ------------------------------------------------------------------ plain decks
def _ports(netlist: Path, subckt: str) -> list[str]:
    lines = []
    for raw in netlist.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for ln in lines:
        t = ln.split()
        if len(t) > 1 and t[0].lower() == ".subckt" and t[1].lower() == subckt.lower():
            return [x for x in t[2:] if "=" not in x]
    raise AssertionError(f"no .subckt {subckt} in {netlist}")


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
            raise AssertionError(f"port {p} of {subckt} unconnected")
    return f"X{name} " + " ".join(conn) + f" {subckt}"


def _head(corner, netlist: Path, title: str) -> list[str]:
    return [f"* {title}", f".lib cornerMOSlv.lib {corner.section}", f".include {netlist}",
            f".temp {corner.temperature}", ".option reltol=1e-4", f"Vsup vdd 0 {corner.voltage}"]


def _values(log: str) -> dict[str, float]:
    out = {}
    for m in re.finditer(r"^\s*([a-z]\w*)\s*=\s*([-+0-9.eE]+)", log, re.M):
        out[m.group(1).lower()] = float(m.group(2))
    return out


def _run(run_dir: Path, deck: str) -> dict[str, float]:
    res = run_ngspice(run_dir, deck, name="plain")
    return _values(Path(res["log"]).read_text())


def arc_deck(corner, netlist, subckt, inputs, output, pin, conds, out_dir, slew_ns, loads_pf):
    """Plain deck: one instance per load, other inputs on DC sources, the output
    started at its 'before' level by .ic, one edge on ``pin`` at 1 ns, of the shape
    the characterizer states (skald.char.driver: a kit inverter's recorded edge
    nearest in 20-80 % time, stretched to slew_ns)."""
    from skald.char.driver import edge_points, measure, reference_driver
    v = corner.voltage
    rising_in = conds["input_edge"] == "rise"
    if corner.name not in _SHAPES:
        _SHAPES[corner.name] = measure(reference_driver(), corner,
                                       Path(tempfile.mkdtemp(prefix="plain_driver_")))
    pts, _, dur = edge_points(_SHAPES[corner.name], "rise" if rising_in else "fall", slew_ns, 1.0, v)
    ramp = dur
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


_SHAPES: dict = {}     # corner -> the driver's recorded edges, measured once by the tests


def _arc_conditions(char_json: dict, pin: str, out_dir: str) -> dict:
    arc = next(a for a in char_json["arcs"] if a["related_pin"] == pin)
    return arc["conditions"][out_dir]


def _first_pin_arcs(entry: dict, corner: str):
    rows = entry["corners"][corner]["arcs"]
    pin = rows[0]["pin"]
    return [r for r in rows if r["pin"] == pin]


# ------------------------------------------------------------------ FO4
@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_fo4_kit_inverter_known_figure(kit_spice, tmp_path, corner):
    r = fo4_delay(kit_spice, KNOWN_FO4_CELL, "A", "Y", CORNERS[corner], tmp_path / "fo4")
    print(f"\n{KNOWN_FO4_CELL} {corner}: rise {r['rise_ps']} fall {r['fall_ps']} FO4 {r['fo4_ps']} ps")
    assert r["rise_ps"] > 0 and r["fall_ps"] > 0
    assert r["fo4_ps"] == pytest.approx((r["rise_ps"] + r["fall_ps"]) / 2, abs=0.01)
    assert near(r["fo4_ps"], KNOWN_FO4_PS[corner], FO4_REL), (r, KNOWN_FO4_PS[corner])


def test_fo4_follows_the_load(kit_spice, tmp_path):
    """Known-bad input: fan-out 1 instead of 4 must miss the known FO4 figure."""
    r1 = fo4_delay(kit_spice, KNOWN_FO4_CELL, "A", "Y", CORNERS["typ"], tmp_path / "fo1", fanout=1)
    print(f"\n{KNOWN_FO4_CELL} typ FO1: {r1['fo4_ps']} ps")
    assert not near(r1["fo4_ps"], KNOWN_FO4_PS["typ"], FO4_REL)
    assert r1["fo4_ps"] < 0.5 * KNOWN_FO4_PS["typ"]


def plain_chain(corner, netlist: Path, subckt: str, a: str, y: str, fanout: int, run_dir: Path) -> float:
    """FO-n of a 5-stage chain written out here: mean of the middle stage's two delays."""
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
    assert "dfall" in m and "drise" in m, f"plain chain failed in {run_dir}"
    return (m["dfall"] + m["drise"]) / 2 * 1e12


def test_fo4_ours_by_plain_chain(figs, tmp_path):
    for c in figs["corners"]:
        o = figs["fo4"][c]["ours"]
        got = plain_chain(CORNERS[c], Path(o["netlist"]), o["subckt"], o["inp"], o["out"], 4, tmp_path / c)
        print(f"\n{o['subckt']} {c}: report FO4 {o['fo4_ps']} ps, plain chain {got:.2f} ps")
        assert near(got, o["fo4_ps"], FO4_REL), (c, got, o["fo4_ps"])
    # known-bad: the same plain chain at fan-out 2 must not agree
    o = figs["fo4"]["typ"]["ours"]
    bad = plain_chain(CORNERS["typ"], Path(o["netlist"]), o["subckt"], o["inp"], o["out"], 2, tmp_path / "fo2")
    assert not near(bad, o["fo4_ps"], FO4_REL), (bad, o["fo4_ps"])


def test_fo4_reference_is_the_inverters_kit_cell(figs):
    ref = figs["fo4_reference"]
    assert ref["fanout"] == 4
    # the reference is the kit cell our drive-1 inverter's definition names, the cell
    # whose FO4 is known (a reference without a known figure fails here, never skips)
    assert ref["cell"] == D.load(ref["ours"]).kit == KNOWN_FO4_CELL
    for c in figs["corners"]:
        assert figs["fo4"][c]["kit"]["subckt"] == ref["cell"]
        assert figs["fo4"][c]["ours"]["subckt"] == ref["ours"]
        assert Path(figs["fo4"][c]["ours"]["netlist"]).name.endswith("_pex.spice")
        # the kit figure of this run against the known one
        assert near(figs["fo4"][c]["kit"]["fo4_ps"], KNOWN_FO4_PS[c], FO4_REL)


# ------------------------------------------------------------------ delays, transitions
def test_middle_point_is_the_tables_middle(figs):
    """The point every figure is taken at: the middle of spec.toml's table indices
    (read here with tomllib), equal slew and load for ours and the kit."""
    import tomllib
    t = tomllib.loads((ROOT / "spec.toml").read_text())["tables"]
    s, l = t["slews_ns"], t["loads_pf"]
    assert len(s) % 2 == 1 and len(l) % 2 == 1
    assert figs["middle_point"]["slew_ns"] == s[len(s) // 2]
    assert figs["middle_point"]["load_pf"] == pytest.approx(l[len(l) // 2], rel=1e-9)
    for e in figs["cells"]:
        for c in figs["corners"]:
            for side in ("ours", "kit"):
                d = json.loads(Path(e["corners"][c][f"{side}_json"]).read_text())
                assert d["index_1"] == s and d["index_2"] == pytest.approx(l, rel=1e-9)


def _check_arcs(figs, tmp_path, side: str):
    c = "typ"
    corner = CORNERS[c]
    mp = figs["middle_point"]
    checked = 0
    for e in figs["cells"]:
        if side == "ours" and _dual(e):
            continue            # test_dual_rail_figures_are_the_checked_liberty
        cj = e["corners"][c]["ours_json" if side == "ours" else "kit_json"]
        data = json.loads(Path(cj).read_text())
        netlist = Path(e["netlist"]) if side == "ours" else Path(figs["kit_spice"])
        subckt = e["cell"] if side == "ours" else e["kit"]
        output = data["logic"]["output"]
        for row in _first_pin_arcs(e, c):
            if f"{side}_delay_ps" not in row:
                continue
            pin = row["pin"] if side == "ours" else row["kit_pin"]
            conds = _arc_conditions(data, pin, row["out_dir"])
            inputs = data["logic"]["inputs"]
            deck = arc_deck(corner, netlist, subckt, inputs, output, pin, conds, row["out_dir"],
                            mp["slew_ns"], [mp["load_pf"], 4 * mp["load_pf"]])
            m = _run(tmp_path / f"{side}_{subckt}_{pin}_{row['out_dir']}", deck)
            d, t = m["d0"] * 1e12, m["t0"] * 1e12
            print(f"\n{subckt} {pin} {row['out_dir']}: delay report {row[f'{side}_delay_ps']} plain {d:.2f}; "
                  f"transition report {row[f'{side}_transition_ps']} plain {t:.2f} ps")
            assert near(d, row[f"{side}_delay_ps"], SIM_REL, SIM_ABS_PS), (subckt, row, d)
            assert near(t, row[f"{side}_transition_ps"], SIM_REL, SIM_ABS_PS), (subckt, row, t)
            # known-bad: four times the load must not agree
            assert not near(m["d1"] * 1e12, row[f"{side}_delay_ps"], SIM_REL, SIM_ABS_PS)
            assert not near(m["t1"] * 1e12, row[f"{side}_transition_ps"], SIM_REL, SIM_ABS_PS)
            checked += 1
    assert checked >= 2 * len([e for e in figs["cells"] if side == "kit" or not _dual(e)])


def _dual(entry: dict) -> bool:
    """A dual-rail cell's entry (its characterization has several outputs)."""
    return D.load(entry["cell"]).dual is not None


def test_kit_arcs_by_plain_deck(figs, tmp_path):
    _check_arcs(figs, tmp_path, "kit")


def test_our_arcs_by_plain_deck(figs, tmp_path):
    _check_arcs(figs, tmp_path, "ours")


def _lib_text_table(text: str, cell: str, related: str, table: str):
    """(index_1, index_2, values) of one table, read from the Liberty text with regexes."""
    m = re.search(r"\n\s*cell\s*\(\s*\"?%s\"?\s*\)\s*\{" % re.escape(cell), text)
    assert m, cell
    body = text[m.end():]
    nxt = re.search(r"\n\s*cell\s*\(", body)
    body = body[:nxt.start()] if nxt else body
    for tm in re.finditer(r"timing\s*\(\s*\)\s*\{", body):
        seg = body[tm.end():]
        rp = re.search(r'related_pin\s*:\s*"?(\w+)"?', seg).group(1)
        if rp != related:
            continue
        t = re.search(table + r"\s*\([^)]*\)\s*\{(.*?)\}", seg, re.S).group(1)
        nums = lambda s: [float(x) for x in re.findall(r"[-+0-9.eE]+", s)]
        i1 = nums(re.search(r'index_1\s*\("([^"]*)"', t).group(1))
        i2 = nums(re.search(r'index_2\s*\("([^"]*)"', t).group(1))
        rows = re.findall(r'"([^"]*)"', re.search(r"values\s*\((.*?)\);", t, re.S).group(1))
        return i1, i2, [nums(r) for r in rows]
    raise AssertionError(f"no {table} for {related} in {cell}")


def _interp(i1, i2, vals, x, y):
    a = max(k for k in range(len(i1) - 1) if i1[k] <= x) if x >= i1[0] else 0
    b = max(k for k in range(len(i2) - 1) if i2[k] <= y) if y >= i2[0] else 0
    u = (x - i1[a]) / (i1[a + 1] - i1[a])
    w = (y - i2[b]) / (i2[b + 1] - i2[b])
    top = vals[a][b] + w * (vals[a][b + 1] - vals[a][b])
    bot = vals[a + 1][b] + w * (vals[a + 1][b + 1] - vals[a + 1][b])
    return top + u * (bot - top)


def test_kit_liberty_values(figs):
    """Kit Liberty delay/transition by the reading and interpolation of this file; the
    nearest table point instead of the interpolation must not agree.  Every row that
    holds the kit's characterized arc holds its Liberty figure too."""
    mp = figs["middle_point"]
    for c in figs["corners"]:
        text = Path(figs["kit_liberty"][c]).read_text()
        assert re.search(r"time_unit\s*:\s*\"1ns\"", text) and re.search(r"capacitive_load_unit\s*\(1,\s*pf\)", text)
        checked = 0
        for e in figs["cells"]:
            for row in e["corners"][c]["arcs"]:
                assert ("kit_delay_ps" in row) == ("kit_lib_delay_ps" in row), (e["cell"], c, row)
                if "kit_lib_delay_ps" not in row:
                    continue
                checked += 1
                for tb, key in ((f"cell_{row['out_dir']}", "kit_lib_delay_ps"),
                                (f"{row['out_dir']}_transition", "kit_lib_transition_ps")):
                    i1, i2, vals = _lib_text_table(text, e["kit"], row["kit_pin"], tb)
                    want = _interp(i1, i2, vals, mp["slew_ns"], mp["load_pf"]) * 1e3
                    assert near(row[key], want, INTERP_REL, 1e-3), (e["cell"], c, row, tb, want)
                    a = min(range(len(i1)), key=lambda k: abs(i1[k] - mp["slew_ns"]))
                    b = min(range(len(i2)), key=lambda k: abs(i2[k] - mp["load_pf"]))
                    assert not near(row[key], vals[a][b] * 1e3, INTERP_REL, 1e-3)
        assert checked, f"no kit Liberty figure in the report at {c}"


# ------------------------------------------------------------------ capacitance
def _logic_of(data: dict):
    """The characterizer's logic record as a Logic (rows of its statetable)."""
    from skald.char.cells import Logic
    lg = data["logic"]
    rows = []
    for r in lg["statetable"]:
        ins, cur, nxt = (x.split() for x in r.split(":"))
        rows.append((tuple(ins), cur[0], nxt[0]))
    return Logic(tuple(lg["inputs"]), lg["output"], lg["state"] or "IQ", tuple(rows),
                 sequential=lg["sequential"], function=lg["function"])


def _cap_by_plain_deck(corner, netlist, subckt, data, pin, load_pf, slew_ns, run_dir) -> float:
    """The pin's charge per edge over the walk through every reachable state (the
    walk the characterizer states), in a deck written here: one instance, a linear
    edge of slew_ns per step, 3.6 ns a step, the charge of the pin's source over
    0.9 of each step; the mean of the rising and of the falling edges' means."""
    from skald.char.cells import cover_walk
    lg = _logic_of(data)
    walk = cover_walk(lg)
    v = corner.voltage
    ramp = slew_ns / 0.6
    step = 3.6
    lines = _head(corner, netlist, f"plain pin capacitance walk {subckt}.{pin}")
    for i, p in enumerate(lg.inputs):
        pts = [(0.0, walk[0][i] * v)]
        for k in range(1, len(walk)):
            if walk[k][i] != walk[k - 1][i]:
                pts += [(k * step, walk[k - 1][i] * v), (k * step + ramp, walk[k][i] * v)]
        lines.append(f"Vp{p} n{p} 0 PWL(" + " ".join(f"{t:.6g}n {x:.6g}" for t, x in pts) + ")")
    lines.append(_xline("u0", netlist, subckt, {**{p: f"n{p}" for p in lg.inputs}, lg.output: "y"}))
    lines.append(f"Cl y 0 {load_pf}p")
    i = lg.inputs.index(pin)
    edges = []
    for k in range(1, len(walk)):
        if walk[k][i] != walk[k - 1][i]:
            edges.append("rise" if walk[k][i] else "fall")
            lines.append(f".meas tran q{len(edges) - 1} INTEG i(Vp{pin}) FROM={k * step:.6g}n "
                         f"TO={k * step + 0.9 * step:.6g}n")
    lines.append(f".tran 0.1p {len(walk) * step:.6g}n 0 5p")
    lines.append(".end")
    m = _run(run_dir, "\n".join(lines) + "\n")
    by = {"rise": [], "fall": []}
    for k, d in enumerate(edges):
        by[d].append(abs(m[f"q{k}"]) / v * 1e15)
    return (sum(by["rise"]) / len(by["rise"]) + sum(by["fall"]) / len(by["fall"])) / 2


def test_input_capacitance_by_plain_deck(figs, tmp_path):
    c = "typ"
    mp = figs["middle_point"]
    for e in figs["cells"]:
        for side in ("kit", "ours"):
            if side == "ours" and _dual(e):
                continue        # test_dual_rail_figures_are_the_checked_liberty
            data = json.loads(Path(e["corners"][c][f"{side}_json"]).read_text())
            netlist = Path(e["netlist"]) if side == "ours" else Path(figs["kit_spice"])
            subckt = e["cell"] if side == "ours" else e["kit"]
            for prow in e["corners"][c]["pins"]:
                pin = prow["pin"] if side == "ours" else prow["kit_pin"]
                got = _cap_by_plain_deck(CORNERS[c], netlist, subckt, data, pin, mp["load_pf"], mp["slew_ns"],
                                   tmp_path / f"{side}_{subckt}_{pin}")
                want = prow[f"{side}_ff"]
                print(f"\n{subckt}.{pin}: report {want} fF, plain {got:.3f} fF")
                assert near(got, want, SIM_REL), (subckt, pin, got, want)
                assert not near(got, want * 1.1, SIM_REL)   # known-bad: a figure 10 % off


def test_kit_liberty_capacitance_area_leakage(figs):
    for c in figs["corners"]:
        text = Path(figs["kit_liberty"][c]).read_text()
        assert re.search(r'leakage_power_unit\s*:\s*"1pW"', text)
        for e in figs["cells"]:
            m = re.search(r"\n\s*cell\s*\(\s*\"?%s\"?\s*\)\s*\{" % re.escape(e["kit"]), text)
            body = text[m.end():]
            area = float(re.search(r"\barea\s*:\s*([0-9.eE+-]+)", body).group(1))
            leak = float(re.search(r"cell_leakage_power\s*:\s*([0-9.eE+-]+)", body).group(1))
            assert e["area_um2"]["kit"] == pytest.approx(area, rel=1e-9)
            assert e["corners"][c]["leakage"]["kit_lib_pw"] == pytest.approx(leak, rel=1e-6)
            for prow in e["corners"][c]["pins"]:
                pm = re.search(r"pin\s*\(\s*\"?%s\"?\s*\)\s*\{[^}]*?\bcapacitance\s*:\s*([0-9.eE+-]+)"
                               % re.escape(prow["kit_pin"]), body, re.S)
                assert prow["kit_lib_ff"] == pytest.approx(float(pm.group(1)) * 1000, abs=1e-4)


def test_our_area_from_lef(figs, views):
    text = (views / "lef" / "skald.lef").read_text()
    for e in figs["cells"]:
        m = re.search(r"MACRO %s\b.*?SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)" % re.escape(e["cell"]), text, re.S)
        assert m, e["cell"]
        assert e["area_um2"]["ours"] == pytest.approx(float(m.group(1)) * float(m.group(2)), abs=1e-6)
        assert e["area_um2"]["ratio"] == pytest.approx(e["area_um2"]["ours"] / e["area_um2"]["kit"], abs=1e-4)


# ------------------------------------------------------------------ transistor density
def _regex_transistors(text: str, cell: str) -> int:
    """Transistors of one subckt counted here: lines naming a sg13_lv MOS, m times ng."""
    m = re.search(r"^\.subckt\s+%s\b(.*?)^\.ends" % re.escape(cell), text, re.S | re.M | re.I)
    assert m, cell
    n = 0
    for ln in m.group(1).splitlines():
        if re.match(r"[XM]", ln) and re.search(r"\bsg13_lv_[np]mos\b", ln):
            mm, ng = re.search(r"\bm=(\d+)", ln), re.search(r"\bng=(\d+)", ln)
            n += int(mm.group(1) if mm else 1) * int(ng.group(1) if ng else 1)
    return n


def _lef_size(text: str, cell: str) -> float:
    m = re.search(r"MACRO %s\b.*?SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)" % re.escape(cell), text, re.S)
    assert m, cell
    return float(m.group(1)) * float(m.group(2))


def test_density_figures(figs, views):
    from skald import cells as D
    t = figs["density"]
    lef = (views / "lef" / "skald.lef").read_text()
    kit_sp = Path(figs["kit_spice"]).read_text()
    kit_lef = Path(t["kit"]["lef"]).read_text()
    assert [r["cell"] for r in t["cells"]] == [c.name for c in D.library() if c.has_devices]
    dens = []
    for r in t["cells"]:
        net = (views / "cells" / r["cell"] / f"{r['cell']}_pex.spice").read_text()
        n = _regex_transistors(net, r["cell"])
        area = _lef_size(lef, r["cell"])
        assert r["transistors"] == n > 0 and r["area_um2"] == pytest.approx(area, abs=1e-6)
        assert r["per_mm2"] == pytest.approx(n / area * 1e6, abs=0.1)
        dens.append(n / area * 1e6)
        if r["kit"]:
            kn, ka = _regex_transistors(kit_sp, r["kit"]), _lef_size(kit_lef, r["kit"])
            assert r["kit_transistors"] == kn and r["kit_per_mm2"] == pytest.approx(kn / ka * 1e6, abs=0.1)
            assert r["ratio"] == pytest.approx((n / area) / (kn / ka), abs=1e-3)
    assert t["ours"]["n"] == len(dens)
    assert t["ours"]["mean_per_mm2"] == pytest.approx(sum(dens) / len(dens), abs=0.1)
    kit = {c: _regex_transistors(kit_sp, c) for c in re.findall(r"^\.subckt\s+(\S+)", kit_sp, re.M)}
    kd = [kit[c] / _lef_size(kit_lef, c) * 1e6 for c in kit if kit[c] > 0]
    assert t["kit"]["n"] == len(kd) and t["kit"]["mean_per_mm2"] == pytest.approx(sum(kd) / len(kd), abs=0.1)
    assert t["ratio"]["mean"] == pytest.approx(t["ours"]["mean_per_mm2"] / t["kit"]["mean_per_mm2"], abs=1e-4)
    # the SecLib paper, "Security Evaluation of a Balanced Quasi-Delay Insensitive Library
    # (SecLib)", section 3.3: "The average density of SecLib is 545 527 transistors/mm2,
    # versus 766 586 for the standard cells."
    assert (t["seclib"]["ours_per_mm2"], t["seclib"]["kit_per_mm2"]) == (545527, 766586)
    assert "section 3.3" in t["seclib"]["source"]
    print(f"\ndensity: ours {t['ours']['mean_per_mm2']:.0f}, kit {t['kit']['mean_per_mm2']:.0f} "
          f"transistors/mm2, ratio {t['ratio']['mean']:.3f} (SecLib {t['seclib']['ratio']:.3f})")


# ------------------------------------------------------------------ leakage
def _leak_by_plain_deck(corner, netlist, subckt, inputs, output, states, run_dir) -> float:
    v = corner.voltage
    lines = [l for l in _head(corner, netlist, f"plain leakage {subckt}") if not l.startswith("Vsup")]
    lines.append(".option gmin=1e-15")
    for k, (vec, q) in enumerate(states):
        nodes = {output: f"y{k}"}
        for p in inputs:
            nodes[p] = f"i{k}{p}"
            lines.append(f"Vi{k}{p} i{k}{p} 0 {vec[p] * v}")
        lines.append(f"Vd{k} d{k} 0 {v}")
        lines.append(_xline(f"u{k}", netlist, subckt, nodes, vdd=f"d{k}"))
        if q is not None:
            lines.append(f".nodeset v(y{k})={q * v}")
    lines += [".control", "op"] + [f"print i(Vd{k}) v(y{k})" for k in range(len(states))] + [".endc", ".end"]
    log = Path(run_ngspice(run_dir, "\n".join(lines) + "\n", name="plain")["log"]).read_text()
    total = 0.0
    for k, (vec, q) in enumerate(states):
        i = float(re.search(r"i\(vd%d\)\s*=\s*([-+0-9.eE]+)" % k, log, re.I).group(1))
        y = float(re.search(r"v\(y%d\)\s*=\s*([-+0-9.eE]+)" % k, log, re.I).group(1))
        if q is not None:
            assert abs(y - q * v) < 0.1 * v, (subckt, vec, q, y)
        total += -i * v * 1e12
    return total / len(states)


def _states(data: dict):
    ins, out = data["logic"]["inputs"], data["logic"]["output"]
    states = []
    for e in data["leakage"]:
        terms = dict((t.lstrip("!"), 0 if t.startswith("!") else 1) for t in e["when"].split("&"))
        states.append(({p: terms[p] for p in ins}, terms.get(out)))
    return states


def test_leakage_by_plain_deck(figs, tmp_path):
    for c in figs["corners"]:
        for e in figs["cells"]:
            for side in ("ours", "kit"):
                if side == "ours" and _dual(e):
                    continue    # test_dual_rail_figures_are_the_checked_liberty
                data = json.loads(Path(e["corners"][c][f"{side}_json"]).read_text())
                netlist = Path(e["netlist"]) if side == "ours" else Path(figs["kit_spice"])
                subckt = e["cell"] if side == "ours" else e["kit"]
                got = _leak_by_plain_deck(CORNERS[c], netlist, subckt, data["logic"]["inputs"], data["logic"]["output"],
                                    _states(data), tmp_path / f"{c}_{side}_{subckt}")
                want = e["corners"][c]["leakage"][f"{side}_pw"]
                print(f"\n{subckt} {c}: leakage report {want} pW, plain {got:.3f} pW")
                assert near(got, want, LEAK_REL), (subckt, c, got, want)
                assert not near(got, want * 1.05, LEAK_REL)   # known-bad: 5 % off


# ------------------------------------------------------------------ FO4 units, report
def fo4_unit_problems(figs) -> list[str]:
    bad = []
    for c in figs["corners"]:
        f4 = figs["fo4"][c]["kit"]["fo4_ps"]
        for e in figs["cells"]:
            if e["corners"][c]["fo4_ps"] != f4:
                bad.append(f"{e['cell']} {c}: FO4 {e['corners'][c]['fo4_ps']} is not the kit's {f4}")
            for r in e["corners"][c]["arcs"]:
                for k in ("ours_delay", "kit_delay", "kit_lib_delay"):
                    if f"{k}_ps" in r and not near(r[f"{k}_fo4"], r[f"{k}_ps"] / f4, 1e-3, 1e-4):
                        bad.append(f"{e['cell']} {c} {r['arc']} {k}")
                    if (f"{k}_ps" in r) != (f"{k}_fo4" in r):
                        bad.append(f"{e['cell']} {c} {r['arc']} {k}: ps and FO4 not both given")
    return bad


def test_delays_in_fo4_units(figs):
    assert fo4_unit_problems(figs) == []
    # known-bad: divided by our inverter's FO4 instead of the kit's
    bad = copy.deepcopy(figs)
    for c in bad["corners"]:
        f4 = bad["fo4"][c]["ours"]["fo4_ps"]
        for e in bad["cells"]:
            for r in e["corners"][c]["arcs"]:
                if "ours_delay_ps" in r:
                    r["ours_delay_fo4"] = r["ours_delay_ps"] / f4
    assert fo4_unit_problems(bad)


def test_report_files(report, figs):
    assert json.loads(report.json_path.read_text())["cells"] == json.loads(json.dumps(figs["cells"]))
    md = report.md_path.read_text()
    assert md == report.markdown
    ref = figs["fo4_reference"]["cell"]
    assert f"divided by the FO4 of {ref} at that corner" in md
    for header in re.findall(r"^\| (?:corner|cell) \|.*$", md, re.M):
        assert "(ps)" in header or "(fF)" in header or "(pW)" in header or "(um2)" in header, header
    for e in figs["cells"]:
        for c in figs["corners"]:
            assert f"## {c}: delay" in md
            for r in e["corners"][c]["arcs"]:
                if "ours_delay_ps" in r:
                    assert f"| {e['cell']} | {r['arc']} | {e['kit']} {r['kit_arc']} | {r['ours_delay_ps']:.1f} |" in md
    assert figs["cells"], "no definition with a kit cell was compared"
    print("\n" + report.markdown)


# ------------------------------------------------------------------ missing figures
def _views_copy(views: Path, dst: Path) -> Path:
    shutil.copytree(views, dst, ignore=shutil.ignore_patterns("runs", "pex", "gds", "*.gds"))
    return dst


def _damage_arc(v: Path, figs):
    e = figs["cells"][0]
    p = v / "char" / e["cell"] / "typ.json"
    d = json.loads(p.read_text())
    del d["arcs"][0]["cell_rise"]
    p.write_text(json.dumps(d))
    return e["cell"], "cell_rise"


def _damage_cap(v: Path, figs):
    e = figs["cells"][0]
    p = v / "char" / e["cell"] / "slow.json"
    d = json.loads(p.read_text())
    pin = e["corners"]["slow"]["pins"][-1]["pin"]
    del d["pins"][pin]["capacitance"]
    p.write_text(json.dumps(d))
    return e["cell"], f"input capacitance of pin {pin}"


def _damage_leak(v: Path, figs):
    e = figs["cells"][-1]
    p = v / "char" / e["cell"] / "typ.json"
    d = json.loads(p.read_text())
    del d["cell_leakage_power"]
    p.write_text(json.dumps(d))
    return e["cell"], "cell_leakage_power"


def _damage_json(v: Path, figs):
    e = figs["cells"][0]
    (v / "char" / e["cell"] / "slow.json").unlink()
    return e["cell"], "characterization at slow"


def _damage_lef(v: Path, figs):
    e = figs["cells"][0]
    p = v / "lef" / "skald.lef"
    p.write_text(re.sub(r"MACRO %s\b" % re.escape(e["cell"]), "MACRO renamed_macro", p.read_text()))
    return e["cell"], "area"


def _damage_netlist(v: Path, figs):
    e = figs["cells"][0]
    p = v / "cells" / e["cell"] / f"{e['cell']}_pex.spice"
    p.write_text(p.read_text() + "* changed after characterization\n")
    return e["cell"], "characterization of the extracted netlist"


@pytest.mark.parametrize("damage", [_damage_arc, _damage_cap, _damage_leak, _damage_json, _damage_lef,
                                    _damage_netlist])
def test_missing_figure_is_loud(figs, views, tmp_path, damage):
    plan = C.plan(views)
    kit_chars = {}
    for e in figs["cells"]:
        kit_chars[e["kit"]] = {c: Path(e["corners"][c]["kit_json"]) for c in figs["corners"]}
    fo4 = {c: figs["fo4"][c] for c in figs["corners"]}
    good = C.assemble(_views_copy(views, tmp_path / "good"), plan, kit_chars, fo4)
    for a, b in zip(good["cells"], figs["cells"], strict=True):    # the undamaged copy gives the report's
        for c in figs["corners"]:
            for k in ("arcs", "pins", "leakage"):
                assert a["corners"][c][k] == b["corners"][c][k], (a["cell"], c, k)
    v = _views_copy(views, tmp_path / "bad")
    cell, figure = damage(v, figs)
    with pytest.raises(C.MissingFigure) as ei:
        C.assemble(v, plan, kit_chars, fo4)
    msg = str(ei.value)
    assert cell in msg and figure in msg, msg


def test_missing_fo4_is_loud(figs, views):
    plan = C.plan(views)
    kit_chars = {e["kit"]: {c: Path(e["corners"][c]["kit_json"]) for c in figs["corners"]} for e in figs["cells"]}
    fo4 = copy.deepcopy({c: figs["fo4"][c] for c in figs["corners"]})
    del fo4["slow"]["kit"]
    with pytest.raises(C.MissingFigure, match=r"%s: FO4 at slow" % figs["fo4_reference"]["cell"]):
        C.assemble(views, plan, kit_chars, fo4)


# ------------------------------------------------------------------ nokit
def test_nokit(tmp_path, monkeypatch):
    empty = tmp_path / "empty"
    empty.mkdir()
    net = tmp_path / "x.spice"
    net.write_text(".subckt x A Y VDD VSS\n.ends\n")
    monkeypatch.setenv("PDK_ROOT", str(empty))
    with pytest.raises(NoKit, match="nokit"):
        fo4_delay(net, "x", "A", "Y", CORNERS["typ"], tmp_path / "fo4")
    assert not (tmp_path / "fo4").exists()
    env = dict(os.environ, PDK_ROOT=str(empty))
    r = subprocess.run([sys.executable, "-m", "skald.compare", "--views", str(tmp_path / "v"),
                        "--out", str(tmp_path / "out")], cwd=ROOT, env=env, capture_output=True, text=True)
    assert r.returncode != 0 and "nokit" in r.stderr, r.stderr
    assert not (tmp_path / "out").exists()


def test_dual_rail_figures_are_the_checked_liberty(figs, views):
    """A dual-rail cell's figures in the report are its Liberty's (the views' Liberty of
    this run): every arc's delay and transition at the middle point, each pin's
    capacitance, the leakage.  The plain decks above set the outputs by .ic, which
    cannot choose which C-element of a dual-rail cell holds; the Liberty's figures
    are simulated independently instead by the libcheck CI step (skald.libcheck:
    kit-inverter drivers, every table point, the four-phase protocol, ngspice against
    OpenSTA; capacitance by charge, leakage by DC point per stored code).  A report
    figure 2 % off must not agree."""
    from skald import liberty as L
    from skald.postlayout import lib_table, bilinear
    from skald.views import lib_name
    duals = [e for e in figs["cells"] if _dual(e)]
    assert duals, "no dual-rail cell in the report"
    mp = figs["middle_point"]
    for e in duals:
        for c in figs["corners"]:
            lib = L.read_liberty(Path(views) / "lib" / f"{lib_name(c)}.lib")
            rows = e["corners"][c]["arcs"]
            assert rows
            for row in rows:
                pin, rest = row["arc"].split("->")
                out, d = rest.split()
                for what, table in (("delay", f"cell_{d}"), ("transition", f"{d}_transition")):
                    # the group without when: an arc that several codes switch has one per
                    # code for the rise and this one, the worst of them (skald.liberty)
                    want = bilinear(*lib_table(lib, e["cell"], pin, table, out, None),
                                    mp["slew_ns"], mp["load_pf"]) * 1e3
                    got = row[f"ours_{what}_ps"]
                    assert got == pytest.approx(want, abs=0.01), (e["cell"], c, row["arc"], what)
                    assert got != pytest.approx(want * 1.02, abs=0.01)
            cell = next(g for g in lib.groups("cell") if str(g.args[0]).strip('"') == e["cell"])
            caps = {str(p.args[0]).strip('"'): float(str(p.attr("capacitance")).strip('"'))
                    for p in cell.groups("pin") if p.attr("capacitance") is not None}
            for prow in e["corners"][c]["pins"]:
                assert prow["ours_ff"] == pytest.approx(caps[prow["pin"]] * 1000.0, abs=1e-3)
            leak = float(str(cell.attr("cell_leakage_power")).strip('"'))
            assert e["corners"][c]["leakage"]["ours_pw"] == pytest.approx(leak, rel=1e-6)
