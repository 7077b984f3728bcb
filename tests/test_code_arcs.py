"""Arcs per input code of a dual-rail cell: skald.dual's arcs, the characterizer's JSON
(each code's tables and the worst of them), the Liberty writer (a timing group per
code with when/sdf_cond, the default group with the worst), the Verilog model (if /
ifnone paths), the independent check selecting each group through OpenSTA, and the
spread of the evaluation delay over codes (skald.spread).

Expectations come from the dual-rail AND's truth table (Z = A AND B, rails [false,
true], spacer both low) and the four-phase protocol, worked out here.  No ngspice: the
characterizer's results and the check's simulations are made up (one value per arc,
code and table), OpenSTA runs on a netlist of one instance (under a second).
"""
from __future__ import annotations

import json
from itertools import product
from pathlib import Path

import pytest

from skald import liberty
from skald.char.characterize import Characterizer, worst_tables
from skald.char.corners import CORNERS
from skald.dual import Dual

PINS = {"A0": "input", "A1": "input", "B0": "input", "B1": "input", "Z0": "output", "Z1": "output"}
AND = {"pairs": {"A": ["A0", "A1"], "B": ["B0", "B1"], "Z": ["Z0", "Z1"]}, "function": {"Z": "A*B"}}
CELL = "tcode_and"
RAIL = {("A", 0): "A0", ("A", 1): "A1", ("B", 0): "B0", ("B", 1): "B1"}


def and_codes(pin: str, out: str) -> list[tuple[int, int]]:
    """(A, B) codes with ``pin`` high and ``out`` high, from the AND's truth table."""
    res = []
    for a, b in product((0, 1), repeat=2):
        z = a & b
        high_in = {RAIL[("A", a)], RAIL[("B", b)]}
        if pin in high_in and out == ("Z1" if z else "Z0"):
            res.append((a, b))
    return res


# ------------------------------------------------------------------- skald.dual
def test_arcs_one_per_code_with_its_setup():
    d = Dual(PINS, AND)
    arcs = d.arcs()
    want = {(p, o, c) for p in ("A0", "A1", "B0", "B1") for o in ("Z0", "Z1") for c in and_codes(p, o)}
    for edge in ("rise", "fall"):
        got = {(a.pin, a.out, (a.code["A"], a.code["B"])) for a in arcs if a.out_dir == edge}
        assert got == want, edge
    assert len(arcs) == 2 * len(want) == 16
    for a in arcs:
        code = (a.code["A"], a.code["B"])
        vec = {RAIL[("A", code[0])]: 1, RAIL[("B", code[1])]: 1}
        full = tuple(vec.get(r, 0) for r in d.inputs)
        path = list(a.setup)
        i = d.inputs.index(a.pin)
        last = list(path[-1])
        last[i] ^= 1
        path.append(tuple(last))
        outs = d.outputs_along(path)
        for k in range(1, len(path)):          # every step a four-phase step
            step = [x for x in range(4) if path[k][x] != path[k - 1][x]]
            assert len(step) == 1 and step[0] in d.protocol_steps(path[k - 1], outs[k - 1])
        if a.out_dir == "rise":
            # the other pair valid with the code's value, this rail rising last
            assert path[-1] == full and a.others == {r: v for r, v in zip(d.inputs, full) if r != a.pin}
            assert outs[-2] == (0, 0) and outs[-1][d.outputs.index(a.out)] == 1
        else:
            # the code was complete on the way, the other pair back at spacer first
            assert full in path and sum(path[-2]) == 1 and path[-1] == (0, 0, 0, 0)
            assert a.others == {r: 0 for r in d.inputs if r != a.pin}
            assert outs[-2][d.outputs.index(a.out)] == 1 and outs[-1] == (0, 0)
    # two codes that reach B0 -> Z0 fall along different setups (the code is internal state)
    falls = [a for a in arcs if (a.pin, a.out, a.out_dir) == ("B0", "Z0", "fall")]
    assert len(falls) == 2 and falls[0].setup != falls[1].setup and falls[0].setup[-1] == falls[1].setup[-1]


def test_condition_names_the_other_rails():
    d = Dual(PINS, AND)
    assert d.condition("B0", {"A": 1, "B": 0}) == ("!A0&A1", "A0 == 1'b0 && A1 == 1'b1")
    assert d.condition("A0", {"A": 0, "B": 0}) == ("B0&!B1", "B0 == 1'b1 && B1 == 1'b0")
    assert d.code_name({"A": 1, "B": 0}) == "10"


def test_three_pairs_have_four_codes_where_two_others_are_free():
    pins = {"A0": "input", "A1": "input", "B0": "input", "B1": "input", "C0": "input",
            "C1": "input", "Y0": "output", "Y1": "output"}
    d = Dual(pins, {"pairs": {"A": ["A0", "A1"], "B": ["B0", "B1"], "C": ["C0", "C1"], "Y": ["Y0", "Y1"]},
                    "function": {"Y": "A*B*C"}})
    # A0 -> Y0 rise: any B and C (four codes); A1 -> Y1: B = C = 1 only
    rises = [a for a in d.arcs() if a.out_dir == "rise"]
    assert len([a for a in rises if (a.pin, a.out) == ("A0", "Y0")]) == 4
    assert len([a for a in rises if (a.pin, a.out) == ("A1", "Y1")]) == 1
    when, sdf = d.condition("A0", {"A": 0, "B": 1, "C": 0})
    assert when == "!B0&B1&C0&!C1" and sdf.count("&&") == 3


# --------------------------------------------------------------- worst of codes
def test_worst_tables_both_orders():
    a = [[1.0, 5.0], [3.0, 2.0]]
    b = [[2.0, 4.0], [3.0, 6.0]]
    want = [[2.0, 5.0], [3.0, 6.0]]
    assert worst_tables([a, b]) == want and worst_tables([b, a]) == want
    with pytest.raises(ValueError):
        worst_tables([a, [[1.0], [2.0]]])
    with pytest.raises(ValueError):
        worst_tables([])
    with pytest.raises(ValueError):
        worst_tables([a, [[1.0, None], [2.0, 3.0]]])


# value of each made-up table: (pin, out, code) -> (cell_rise, rise_tr, cell_fall, fall_tr);
# B0 -> Z0: code 00 slower at rise point (0, 0), code 10 slower everywhere else, and the
# fall of code 10 the slower one; every value distinct
def made_up(pin, out, code, edge, kind, i, j):
    base = {"A0": 0.10, "A1": 0.12, "B0": 0.14, "B1": 0.16}[pin] + (0.2 if out == "Z1" else 0.0)
    base += 0.01 * code[0] + 0.003 * code[1]
    if kind == "s":
        base += 0.05
    if edge == "fall":
        base += 0.3
    if (pin, out, code, edge, kind, i, j) == ("B0", "Z0", (0, 0), "rise", "d", 0, 0):
        base += 0.02                                   # code 00 the slower at this point only
    return round(base + 0.001 * i + 0.0005 * j, 6)


INDEX_1, LOADS_FF = [0.02, 0.08], [2.0, 8.0]


def characterized(tmp_path) -> dict:
    """The characterizer's JSON of the AND from made-up arc results (its _assemble)."""
    net = tmp_path / f"{CELL}.spice"
    net.write_text(f".subckt {CELL} A0 A1 B0 B1 Z0 Z1 VDD VSS\n.ends\n")
    d = Dual(PINS, AND, CELL)
    ch = Characterizer(net, CELL, d, INDEX_1, LOADS_FF, out_dir=tmp_path / "char", workers=1)
    items = []
    for a in ch.arcs:
        code = (a.code["A"], a.code["B"])
        rows = [([made_up(a.pin, a.out, code, a.out_dir, "d", i, j) for j in range(2)],
                 [made_up(a.pin, a.out, code, a.out_dir, "s", i, j) for j in range(2)], 0.0)
                for i in range(2)]
        items.append((("arc", "typ", a, None), rows))
    data = ch._assemble(CORNERS["typ"], items)
    caps = {p: {"direction": "input", "capacitance": 0.004, "rise_capacitance": 0.004,
                "fall_capacitance": 0.004, "rise_capacitance_range": [0.0039, 0.0041],
                "fall_capacitance_range": [0.0039, 0.0041], "max_transition": 0.08} for p in d.inputs}
    caps.update({o: {"direction": "output", "max_capacitance": 0.008} for o in d.outputs})
    data["pins"] = caps
    data["leakage"] = [{"when": "!A0&!A1&!B0&!B1&!Z0&!Z1", "value": 10.0}]
    data["cell_leakage_power"] = 10.0
    return data


def test_json_holds_each_code_and_the_worst(tmp_path):
    data = characterized(tmp_path)
    by = {(a["related_pin"], a["pin"]): a for a in data["arcs"]}
    for (pin, out), a in by.items():
        codes = and_codes(pin, out)
        if len(codes) < 2:
            assert "codes" not in a, (pin, out)
            continue
        got = {tuple(c["code"].values()): c for c in a["codes"]}
        assert set(got) == set(codes)
        for tab, (edge, kind) in (("cell_rise", ("rise", "d")), ("rise_transition", ("rise", "s")),
                                  ("cell_fall", ("fall", "d")), ("fall_transition", ("fall", "s"))):
            for i, j in product(range(2), repeat=2):
                vals = [made_up(pin, out, c, edge, kind, i, j) for c in codes]
                assert a[tab][i][j] == max(vals), (pin, out, tab, i, j)
                for c in codes:
                    assert got[c][tab][i][j] == made_up(pin, out, c, edge, kind, i, j)
    b0 = by[("B0", "Z0")]
    # the worst takes code 00 at rise point (0, 0) and code 10 elsewhere
    assert b0["cell_rise"][0][0] == made_up("B0", "Z0", (0, 0), "rise", "d", 0, 0)
    assert b0["cell_rise"][1][1] == made_up("B0", "Z0", (1, 0), "rise", "d", 1, 1)
    c10 = next(c for c in b0["codes"] if c["code"] == {"A": 1, "B": 0})
    assert c10["when"] == "!A0&A1" and c10["sdf_cond"] == "A0 == 1'b0 && A1 == 1'b1"


def written(tmp_path) -> tuple[Path, dict]:
    data = characterized(tmp_path)
    lib = tmp_path / "t.lib"
    lib.write_text(liberty.write_liberty([data], {CELL: 10.0}, {}))
    return lib, data


def timing_groups(lib: Path, out: str, pin: str):
    cell = next(c for c in liberty.read_liberty(lib).groups("cell") if c.args[0] == CELL)
    p = next(x for x in cell.groups("pin") if x.args[0] == out)
    return [t for t in p.groups("timing") if t.attr("related_pin").strip('"') == pin]


def test_liberty_groups_per_code_and_default(tmp_path):
    lib, data = written(tmp_path)
    by = {(a["related_pin"], a["pin"]): a for a in data["arcs"]}
    for (pin, out), a in by.items():
        ts = timing_groups(lib, out, pin)
        codes = and_codes(pin, out)
        if len(codes) < 2:
            assert len(ts) == 1 and ts[0].attr("when") is None
            continue
        assert len(ts) == len(codes) + 1
        *conds, default = ts
        assert default.attr("when") is None and default.attr("sdf_cond") is None
        for t, c in zip(conds, codes):
            # the other input pair at the code's value, this rail's partner low
            other = "B" if pin[0] == "A" else "A"
            v = c[0] if other == "A" else c[1]
            hi, lo = RAIL[(other, v)], RAIL[(other, 1 - v)]
            want = f"{lo}&{hi}" if lo < hi else f"{hi}&{lo}"
            want = want.replace(lo, "!" + lo)
            assert t.attr("when").strip('"') == want
            assert t.attr("sdf_cond").strip('"') == " && ".join(
                f"{r} == 1'b{int(r == hi)}" for r in sorted((hi, lo)))
            assert {g.name for g in t.groups()} == {"cell_rise", "rise_transition"}
            assert [float(x) for x in t.groups("cell_rise")[0].attr("values")[0].split(",")] == \
                [made_up(pin, out, c, "rise", "d", 0, j) for j in range(2)]
        assert {g.name for g in default.groups()} == set(liberty.TABLE_GROUPS)
        vals = [[float(x) for x in r.split(",")] for r in default.groups("cell_rise")[0].attr("values")]
        assert vals == a["cell_rise"]
    assert "worst of the" in lib.read_text()


def test_liberty_reads_clean_in_the_check(tmp_path):
    from skald.libcheck.check import arc_problems
    from skald.libcheck.libview import read
    lib, _ = written(tmp_path)
    info = read(lib, pairs=lambda c: [("A0", "A1"), ("B0", "B1")], stage=lambda c: None)
    assert info.problems == []
    c = info.cells[CELL]
    assert arc_problems(lib, c) == []
    text = lib.read_text()
    # the default no longer the worst: caught
    cases = {
        "default not the worst": _edit_default(text, "B0", 0.5),
        "overlapping whens": text.replace('when : "!A0&A1"', 'when : "A1"', 1),
        "sdf_cond of another code": text.replace("A0 == 1'b0 && A1 == 1'b1", "A0 == 1'b1 && A1 == 1'b0", 1),
        "when naming the related pin": text.replace('when : "!A0&A1"', 'when : "!A0&A1&B0"', 1),
        "two groups without when": text.replace('when : "!A0&A1";', "", 1),
    }
    for name, bad in cases.items():
        assert bad != text, name
        p = tmp_path / "bad.lib"
        p.write_text(bad)
        info = read(p, pairs=lambda c: [("A0", "A1"), ("B0", "B1")], stage=lambda c: None)
        probs = info.problems + arc_problems(p, info.cells[CELL])
        assert probs, name


def _edit_default(text: str, pin: str, k: float) -> str:
    """The first value of the cell_rise of ``pin``'s default group (to Z0) times k."""
    i = text.index(f"/* {pin} -> Z0 default")
    j = text.index("cell_rise", i)
    v = text.index('"', text.index("values", j)) + 1
    end = text.index(",", v)
    return text[:v] + f"{float(text[v:end]) * k:.7g}" + text[end:]


def test_verilog_model_has_if_and_ifnone_paths(tmp_path):
    from skald.verilog_model import library_models, mid_point_delay
    lib, data = written(tmp_path)
    text = library_models(lib)
    ts = timing_groups(lib, "Z0", "B0")
    r10 = mid_point_delay(ts[1], "cell_rise")
    assert f"if (~A0&A1) (B0 => Z0) = ({r10:.3f}, {r10:.3f});" in text
    dr, df = mid_point_delay(ts[2], "cell_rise"), mid_point_delay(ts[2], "cell_fall")
    assert f"ifnone (B0 => Z0) = ({dr:.3f}, {df:.3f});" in text
    t1 = timing_groups(lib, "Z0", "A1")[0]
    assert f"    (A1 => Z0) = ({mid_point_delay(t1, 'cell_rise'):.3f}, " in text


# ------------------------------------------------------- the independent check
def _definition(tmp_path) -> Path:
    d = tmp_path / "defs"
    d.mkdir(parents=True)
    (d / f"{CELL}.toml").write_text(f'''name = "{CELL}"
class = "logic"
drive = 1
description = "test AND"
kit = "sg13g2_and2_1"
kit_pins = {{ A0 = "A", A1 = "A", B0 = "B", B1 = "B", Z0 = "X", Z1 = "X" }}
[pins]
A0 = "input"
A1 = "input"
B0 = "input"
B1 = "input"
Z0 = "output"
Z1 = "output"
[dual.pairs]
A = ["A0", "A1"]
B = ["B0", "B1"]
Z = ["Z0", "Z1"]
[dual.function]
Z = "A*B"
''')
    return d


def simulated(tmp_path, lib: Path, moves=None) -> dict:
    """A simulation record of one bench at table point (1, 1): the check's own walk,
    each change's delay and transition the made-up figure of its arc and code (the
    code the check's held_codes gives); ``moves``: the input rails that change, from the
    spacer, in place of the check's walk."""
    from skald.libcheck.libview import lookups, read
    from skald.libcheck.logic import held_codes, walk
    defs = _definition(tmp_path)
    info = read(lib, **lookups([defs]))
    lg = info.cells[CELL].logic
    start, steps = walk(lg)
    codes = held_codes(lg, start[0], [{"pin": s.pin} for s in steps])
    if moves is not None:
        # a walk of its own: these input changes from the spacer
        from skald.libcheck.logic import Step
        cur, steps = start, []
        for pin in moves:
            nxt = lg.flip(cur, lg.inputs.index(pin))
            bo, ao = lg.output_values(cur), lg.output_values(nxt)
            steps.append(Step(len(steps) + 1, pin, "rise" if nxt[0][lg.inputs.index(pin)] else "fall", cur, nxt,
                              {o: ("rise" if ao[o] else "fall") for o in bo if bo[o] != ao[o]}, ao))
            cur = nxt
        codes = held_codes(lg, start[0], [{"pin": s.pin} for s in steps])
    out = []
    for k, (s, code) in enumerate(zip(steps, codes)):
        rec = {"step": k + 1, "pin": s.pin, "in_dir": s.in_dir, "before": [list(s.before[0]), list(s.before[1])],
               "out_edges": dict(s.out_edges), "outputs_after": dict(s.outputs_after),
               "final": {o: 1.2 * v for o, v in s.outputs_after.items()}, "pin_slew": INDEX_1[1],
               "charge_pF": None, "delay": {}, "transition": {}}
        for o, od in s.out_edges.items():
            rec["delay"][o] = made_up(s.pin, o, code, od, "d", 1, 1)
            rec["transition"][o] = made_up(s.pin, o, code, od, "s", 1, 1)
        out.append(rec)
    (tmp_path / "kit.lib").write_text("library (kit_none) {\n  time_unit : \"1ns\";\n}\n")
    vl = tmp_path / "bench.v"
    vl.write_text("module top (a0, a1, b0, b1, z0, z1);\n  input a0, a1, b0, b1;\n  output z0, z1;\n"
                  f"  {CELL} b0_dut (.A0(a0), .A1(a1), .B0(b0), .B1(b1), .Z0(z0), .Z1(z1));\nendmodule\n")
    bench = {"name": "b0", "cell": CELL, "slew_index": 1, "load_index": 1, "n_loads": 0, "steps": out}
    return {"corner": {"name": "typ", "voltage": 1.2, "temperature": 25.0}, "lib_name": "x",
            "benches": [bench], "walks": {CELL: {"start": [list(start[0]), list(start[1])]}},
            "pex_ports": {CELL: list(PINS)}, "leakage": {}, "sta_kit_lib": str(tmp_path / "kit.lib"),
            "verilog": str(vl), "top": "top", "ramp_slew_ns": INDEX_1[1],
            "net_loads": {"z0": LOADS_FF[1] / 1000, "z1": LOADS_FF[1] / 1000}, "run_dir": str(tmp_path / "sta"),
            "definitions": [str(defs)]}


def _scaled(lib: Path, out: Path, table: str, timing: int, k: float) -> Path:
    """A copy of ``lib`` with every value of ``table`` in timing group ``timing`` of the
    cell times ``k``."""
    import re
    from skald.libcheck import damage as LD
    text = lib.read_text()
    _, o, c, _ = LD._groups(text, "timing", text.index(f"cell ({CELL})"))[timing]
    _, to, tc, _ = LD._groups(text, table, o, c)[0]
    a = text.index("values", to)
    b = text.index(");", a)
    new = re.sub(r"\d+\.\d+", lambda m: f"{float(m.group(0)) * k:.7g}", text[a:b])
    out.write_text(text[:a] + new + text[b:])
    return out


def timing_problems(sim, lib: Path) -> list[str]:
    """The check's findings on the arcs (every other kind of entry has nothing simulated here)."""
    from skald.libcheck.check import compare
    probs = compare(sim, lib)["problems"]
    return [p for p in probs if "->" in p and "charge" not in p and "leakage" not in p]


def test_check_selects_each_code_group(tmp_path):
    """OpenSTA with the other inputs set (set_case_analysis) times each code's group
    against its own simulated figure: the written Liberty passes; the second code's
    group of B0 -> Z0 with its cell_rise doubled, and the default group's cell_fall
    halved, are caught; a fall code not simulated is reported."""
    from skald.libcheck import damage as LD
    lib, _ = written(tmp_path)
    sim = simulated(tmp_path, lib)
    assert timing_problems(sim, lib) == []
    from skald.libcheck.check import compare
    rows = {(r["arc"], r["group"]): r for r in compare(sim, lib)["delay"]}
    for code, grp in (((0, 0), "with A0=1 A1=0 B1=0 (when A0&!A1)"), ((1, 0), "with A0=0 A1=1 B1=0 (when !A0&A1)")):
        r = rows[("B0 rise -> Z0 rise", grp)]
        assert r["sta_delay"] == pytest.approx(made_up("B0", "Z0", code, "rise", "d", 1, 1), abs=1e-6)
        assert r["tran_from"] == "table"
        assert r["sta_tran"] == pytest.approx(made_up("B0", "Z0", code, "rise", "s", 1, 1), abs=1e-6)
    r = rows[("B0 rise -> Z0 rise", "(worst of the codes)")]
    assert r["sta_delay"] == pytest.approx(made_up("B0", "Z0", (1, 0), "rise", "d", 1, 1), abs=1e-6)
    # the groups of Z0 in file order: A0 (00, 01, default), A1, B0 (00, 10, default), B1
    text = lib.read_text()
    cell_o = text.index(f"cell ({CELL})")
    z0 = text.index("pin (Z0)", cell_o)
    groups = [k for k, (hs, o, c, _) in enumerate(LD._groups(text, "timing", cell_o)) if hs > z0]
    second_b0 = groups[5]
    bad = LD.table_doubled(lib, tmp_path / "d1.lib", "cell_rise", CELL, second_b0)
    assert 'when : "!A0&A1"' in bad.read_text().split("timing ()")[second_b0 + 1]
    probs = timing_problems(sim, bad)
    assert any("B0 rise -> Z0 rise with A0=0 A1=1" in p and "delay" in p for p in probs), probs
    # its rise_transition halved: caught on the transition, read from the group's own
    # table (OpenSTA gives the output pin one slew over every group into it)
    half = _scaled(lib, tmp_path / "d1t.lib", "rise_transition", second_b0, 0.5)
    probs = timing_problems(sim, half)
    assert any("B0 rise -> Z0 rise with A0=0 A1=1" in p and "transition sim" in p for p in probs), probs
    first_b0 = groups[4]
    bad = LD.table_doubled(lib, tmp_path / "d2.lib", "cell_rise", CELL, first_b0)
    probs = timing_problems(sim, bad)
    assert any("B0 rise -> Z0 rise with A0=1 A1=0" in p and "delay" in p for p in probs), probs
    assert not any("A0=0 A1=1 (when" in p and "delay sim" in p for p in probs), probs
    default_b0 = groups[6]
    bad = tmp_path / "d3.lib"
    LD.table_doubled(lib, bad, "cell_fall", CELL, default_b0)
    probs = timing_problems(sim, bad)
    assert any("B0 fall -> Z0 fall" in p and "worst of the codes" in p for p in probs), probs
    # B0 rises through codes 00 and 10 but falls after 00 only: not a pass
    sim2 = simulated(tmp_path / "drop", lib, moves=["A0", "B0", "A0", "B0", "A1", "B0", "B0", "A1"])
    probs = timing_problems(sim2, lib)
    assert any("not simulated" in p and "'10'" in p for p in probs), probs
    # a walk in which B0 never rises with A valid at 1: the group of that code (when
    # !A0&A1) is timed by no simulated change, which is a problem, not a pass
    sim3 = simulated(tmp_path / "untimed", lib, moves=["A0", "B0", "A0", "B0", "A1", "B1", "A1", "B1"])
    probs = timing_problems(sim3, lib)
    assert any("B0 -> Z0 (when !A0&A1) rise: timed by no simulated change" in p for p in probs), probs


def test_table_at_is_bilinear_both_ways():
    from skald.libcheck.check import table_at
    from skald.libcheck.libview import Table
    t = Table([0.0, 1.0], [0.0, 2.0], [[1.0, 3.0], [5.0, 11.0]])
    assert table_at(t, 0.0, 0.0) == 1.0 and table_at(t, 1.0, 2.0) == 11.0
    assert table_at(t, 0.5, 1.0) == pytest.approx((1 + 3 + 5 + 11) / 4)
    assert table_at(t, 0.5, 0.0) == pytest.approx(3.0) and table_at(t, 0.0, 1.0) == pytest.approx(2.0)
    assert table_at(t, 2.0, 0.0) == pytest.approx(9.0)          # beyond the end: linear


def test_held_codes_follow_the_walk():
    from skald.libcheck.logic import cell_logic, held_codes, parse_statetable, walk
    rows = []
    for v in product((0, 1), repeat=4):
        a0, a1, b0, b1 = v
        if (a0 and a1) or (b0 and b1):
            nxt = "N N"
        elif not any(v):
            nxt = "L L"
        elif (a0 or a1) and (b0 or b1):
            nxt = "N H" if (a1 and b1) else "H N"
        else:
            nxt = "N N"
        rows.append(" ".join("H" if x else "L" for x in v) + " : - - : " + nxt)
    lg = cell_logic(["A0", "A1", "B0", "B1"], {"Z0": "IZ0", "Z1": "IZ1"},
                    parse_statetable("A0 A1 B0 B1", "IZ0 IZ1", ", ".join(rows)),
                    (("A0", "A1"), ("B0", "B1")))
    start, steps = walk(lg)
    codes = held_codes(lg, start[0], [{"pin": s.pin} for s in steps])
    held = None
    for s, c in zip(steps, codes):
        if not any(s.before[1]) and any(s.after[1]):
            a = 1 if s.after[0][1] else 0
            b = 1 if s.after[0][3] else 0
            held = (a, b)
            assert c == held
        elif any(s.before[1]):
            assert c == held
        else:
            assert c is None
    # every fall of every arc through each of its codes (two input pairs: the walk
    # takes the last fall after each code)
    falls = {(s.pin, c) for s, c in zip(steps, codes) if s.in_dir == "fall" and s.out_edges}
    assert {("B0", (0, 0)), ("B0", (1, 0)), ("A0", (0, 0)), ("A0", (0, 1))} <= falls


# ------------------------------------------------------------------ the spread
def _arc(*code_tables):
    return {"related_pin": "B0", "pin": "Z0",
            "codes": [{"code": {"A": a, "B": b}, "cell_rise": t} for (a, b), t in code_tables]}


def test_spread_both_orders():
    from skald.spread import arc_spread
    slow00 = [[1.10, 2.0], [3.0, 4.0]]       # code 00 10 % above code 10 at (0, 0)
    fast10 = [[1.00, 2.0], [3.0, 4.1]]       # code 10 2.5 % above code 00 at (1, 1)
    for tabs in (((0, 0), slow00), ((1, 0), fast10)), (((1, 0), fast10), ((0, 0), slow00)):
        s = arc_spread(_arc(*tabs))
        # (max - min) / min: 10 %, not (max - min) / max (9.09 %)
        assert s.pct == pytest.approx(10.0) and s.point == (0, 0)
        assert (s.slow, s.fast, s.pairs, s.arc) == ("00", "10", "AB", "B0->Z0 rise")


def test_member_spread_is_the_largest_arc_and_the_verdict():
    from skald.spread import TARGET_PCT, line, member_spread, met, probe_target
    a1 = _arc(((0, 0), [[1.0]]), ((1, 0), [[1.01]]))
    a2 = _arc(((0, 0), [[1.05]]), ((0, 1), [[1.0]]))
    for arcs in ([a1, a2], [a2, a1]):
        s = member_spread({"cell": "x", "arcs": arcs + [{"related_pin": "A1", "pin": "Z0"}]})
        assert s.pct == pytest.approx(5.0) and s.slow == "00"
    assert member_spread({"cell": "x", "arcs": [{"related_pin": "A", "pin": "Y"}]}) is None
    assert TARGET_PCT == 2.0 and probe_target() == pytest.approx(2.0)
    assert met(2.0) and not met(2.0 + 1e-9)
    ln = line("x", "typ", s, [0.08], [0.008])
    assert ln == ("spread x typ: 5.0 % over codes (B0->Z0 rise: code AB=00 slower than AB=01 at "
                  "0.08 ns, 0.008 pF) target 2 %: NOT MET")


@pytest.mark.parametrize("bad", [
    _arc(((0, 0), [[1.0]])),                                   # one code
    _arc(((0, 0), [[1.0]]), ((1, 0), [[1.0, 2.0]])),           # shapes differ
    _arc(((0, 0), [[1.0]]), ((1, 0), [[-1.0]])),               # not positive
    _arc(((0, 0), [[1.0]]), ((1, 0), [["x"]])),                # not a number
    _arc(((0, 0), [[1.0]]), ((0, 0), [[1.1]])),                # a code twice
    {"related_pin": "B0", "pin": "Z0", "codes": [{"code": {"A": 0, "B": 0}, "cell_rise": [[1.0]]},
                                                 {"code": {"A": 1, "B": 0}}]},   # no table
    {"related_pin": "B0", "pin": "Z0", "codes": [{"code": {"A": 0, "B": 2}, "cell_rise": [[1.0]]},
                                                 {"code": {"A": 1, "B": 0}, "cell_rise": [[1.0]]}]},
])
def test_spread_garbled_input_fails(bad):
    from skald.spread import arc_spread, member_spread
    with pytest.raises(ValueError):
        arc_spread(bad)
    with pytest.raises(ValueError):
        member_spread({"cell": "x", "arcs": [bad]})


def _and_logic(n: int):
    """The n-pair dual-rail AND as the check reads it (a statetable written here)."""
    from skald.libcheck.logic import cell_logic, parse_statetable
    ins = [f"{chr(65 + k)}{r}" for k in range(n) for r in (0, 1)]
    rows = []
    for v in product((0, 1), repeat=2 * n):
        pairs = [(v[2 * k], v[2 * k + 1]) for k in range(n)]
        if any(a and b for a, b in pairs):
            nxt = "N N"
        elif not any(v):
            nxt = "L L"
        elif all(a or b for a, b in pairs):
            nxt = "N H" if all(b for _, b in pairs) else "H N"
        else:
            nxt = "N N"
        rows.append(" ".join("H" if x else "L" for x in v) + " : - - : " + nxt)
    return cell_logic(ins, {"Z0": "IZ0", "Z1": "IZ1"},
                      parse_statetable(" ".join(ins), "IZ0 IZ1", ", ".join(rows)),
                      tuple((f"{chr(65 + k)}0", f"{chr(65 + k)}1") for k in range(n)))


@pytest.mark.parametrize("n", [2, 3])
def test_code_steps_give_every_return_after_every_code(n):
    from skald.libcheck.logic import code_steps, held_codes, walk
    lg = _and_logic(n)
    start, steps = walk(lg)
    extra = code_steps(lg, start, steps)
    if n == 2:
        assert extra == []                   # the walk has them all already
    else:
        assert extra                         # three pairs: the walk alone misses some
    allsteps = steps + extra
    cur = start
    for s in allsteps:                       # one walk, every step a protocol move
        assert s.before == cur and lg.inputs.index(s.pin) in lg.moves(cur)
        cur = s.after
    codes = held_codes(lg, start[0], [{"pin": s.pin} for s in allsteps])
    falls = {(s.pin, o, c) for s, c in zip(allsteps, codes) if s.in_dir == "fall"
             for o, od in s.out_edges.items() if od == "fall"}
    # from the AND: Z0 falls from rail X0 after every code with X = 0 (2^(n-1) of them)
    want = {(f"{chr(65 + k)}0", "Z0", c) for k in range(n) for c in product((0, 1), repeat=n) if c[k] == 0}
    assert want <= falls
    assert {(p, o, c) for p, o, c in falls if o == "Z0" and p.endswith("0")} == want


@pytest.mark.parametrize("rel, caught", [(+2e-6, True), (-2e-6, True), (+0.5e-6, False), (-0.5e-6, False)])
def test_default_group_worst_tolerance_edges(tmp_path, rel, caught):
    """The group without when holds the worst of the conditional groups to 1e-9 + 1e-6 of
    it: a first value 2e-6 above or below the worst is caught, 0.5e-6 is not."""
    from skald.libcheck.check import arc_problems
    from skald.libcheck.libview import read
    lib, _ = written(tmp_path)
    text = lib.read_text()
    i = text.index("/* B0 -> Z0 default")
    j = text.index("cell_rise", i)
    v = text.index('"', text.index("values", j)) + 1
    end = text.index(",", v)
    bad = text[:v] + f"{float(text[v:end]) * (1 + rel):.12g}" + text[end:]
    assert bad != text
    p = tmp_path / "edge.lib"
    p.write_text(bad)
    info = read(p, pairs=lambda c: [("A0", "A1"), ("B0", "B1")], stage=lambda c: None)
    probs = [x for x in info.problems + arc_problems(p, info.cells[CELL]) if "without when at point (0,0)" in x]
    assert bool(probs) is caught, probs
