"""Unit tests of the pure parts of skald.libcheck: Liberty expressions and
statetables, the walk, arcs and senses, within() and its limits, the
entry-type guard, the damage functions.  No simulator, no kit; a second."""
from __future__ import annotations

import math
from itertools import product
from pathlib import Path

import pytest

from skald.libcheck import LIMITS, within
from skald.libcheck import damage as D
from skald.libcheck.check import arc_problems, structure_problems
from skald.libcheck.libview import KNOWN, LibertyCheckError, lookups, read, read_lef_macros, when_states
from skald.libcheck.logic import (LogicError, StageProtocol, XReached, arcs_of, cell_logic,
                                  parse_expr, parse_statetable, sense_of, stage_problems, walk)

C_TABLE = "L L : - : L, H H : - : H, L H : - : N, H L : - : N"


def c_element():
    return cell_logic(["A", "B"], {"Q": "IQ"}, parse_statetable("A B", "IQ", C_TABLE))


# ------------------------------------------------------------- expressions
@pytest.mark.parametrize("text, fn", [
    ("!A&B|C", lambda a, b, c: (not a and b) or c),
    ("A+B*C", lambda a, b, c: a or (b and c)),
    ("A B + C", lambda a, b, c: (a and b) or c),
    ("!(A|B)&C", lambda a, b, c: not (a or b) and c),
    ("A^B&C", lambda a, b, c: (a ^ b) and c),          # XOR binds tighter than AND
    ("(A&B)'", lambda a, b, c: not (a and b)),
    ("A'|1&0", lambda a, b, c: not a),
])
def test_expression_truth_tables(text, fn):
    e = parse_expr(text)
    for a, b, c in product((0, 1), repeat=3):
        assert e.eval({"A": a, "B": b, "C": c}) == int(bool(fn(a, b, c))), (text, a, b, c)


@pytest.mark.parametrize("bad", ["A&", "(A|B", "A % B", ""])
def test_expression_errors(bad):
    with pytest.raises(LogicError):
        parse_expr(bad)


# -------------------------------------------------------------- statetable
def test_statetable_c_element_next_states():
    st = parse_statetable("A B", "IQ", C_TABLE)
    assert st.next((0, 0), (1,)) == (0,)
    assert st.next((1, 1), (0,)) == (1,)
    assert st.next((0, 1), (1,)) == (1,)
    assert st.next((1, 0), (0,)) == (0,)


@pytest.mark.parametrize("table", ["R L : - : H", "L L : - : L/H", "L L : - : -", "L : - : L", "L L : L"])
def test_statetable_rejects_unsupported(table):
    with pytest.raises(LogicError):
        parse_statetable("A B", "IQ", table)


def test_statetable_x_only_where_never_reached():
    # X parses; a C-element whose reachable state L L meets it fails
    st = parse_statetable("A B", "IQ", C_TABLE.replace("L L : - : L", "L L : - : X"))
    assert st.next((0, 0), (1,)) == (None,) and st.next((1, 1), (0,)) == (1,)
    lg = cell_logic(["A", "B"], {"Q": "IQ"}, st)
    with pytest.raises(XReached, match="X for IQ"):
        lg.reachable()
    assert not lg.determined((0, 0)) and lg.determined((1, 1))
    # the dual-rail AND with X where both rails of A are high (four-phase never goes there)
    # walks as before; with X on a code it makes, it fails
    rows = [r.replace("H H - - : - - : N N", "H H - - : - - : X X") for r in AND_ROWS]
    assert rows != AND_ROWS

    def and_with(rows):
        return cell_logic(["A0", "A1", "B0", "B1"], {"Z0": "IZ0", "Z1": "IZ1"},
                          parse_statetable("A0 A1 B0 B1", "IZ0 IZ1", ", ".join(rows)), PAIRS)
    assert and_with(rows).reachable() == dual_and().reachable()
    assert arcs_of(and_with(rows)) == arcs_of(dual_and())
    rows = [r.replace("L H L H : - - : N H", "L H L H : - - : N X") for r in AND_ROWS]
    with pytest.raises(XReached, match="X for IZ1 at A0=0 A1=1 B0=0 B1=1"):
        and_with(rows).reachable()


def test_statetable_incomplete_is_an_error():
    st = parse_statetable("A B", "IQ", "L L : - : L, H H : - : H")
    with pytest.raises(LogicError):
        st.next((0, 1), (0,))


def test_reachable_states_of_c_element():
    lg = c_element()
    assert lg.start() == ((0, 0), (0,))
    assert set(lg.reachable()) == {((0, 0), (0,)), ((0, 1), (0,)), ((1, 0), (0,)),
                                   ((1, 1), (1,)), ((0, 1), (1,)), ((1, 0), (1,))}


def _check_walk(lg):
    start, steps = walk(lg)
    assert lg.determined(start[0])
    cur = start
    taken = set()
    for s in steps:
        assert s.before == cur
        i = lg.inputs.index(s.pin)
        nxt = lg.flip(cur, i)
        assert s.after == nxt
        assert [a != b for a, b in zip(cur[0], nxt[0])].count(True) == 1
        assert s.in_dir == ("rise" if nxt[0][i] else "fall")
        before, after = lg.output_values(cur), lg.output_values(nxt)
        assert s.out_edges == {o: ("rise" if after[o] else "fall")
                               for o in before if before[o] != after[o]}
        taken.add((cur, i))
        cur = nxt
    want = {(s, i) for s in lg.reachable() for i in range(len(lg.inputs))}
    assert taken == want
    return steps


def test_walk_covers_every_change_of_c_element():
    steps = _check_walk(c_element())
    assert len(steps) <= 24
    rises = [(s.pin, s.before) for s in steps if s.out_edges.get("Q") == "rise"]
    assert ("A", ((0, 1), (0,))) in rises and ("B", ((1, 0), (0,))) in rises


@pytest.mark.parametrize("fn", ["A&B", "!(A&B)", "A^B", "A|B&C", "!A"])
def test_walk_covers_every_change_of_combinational(fn):
    names = sorted(parse_expr(fn).names)
    lg = cell_logic(names, {"Y": fn}, None)
    steps = _check_walk(lg)
    assert len(steps) >= len(names) * 2 ** len(names)


def test_arcs_and_senses():
    assert {k: sense_of(v) for k, v in arcs_of(c_element()).items()} == \
        {("A", "Q"): "positive_unate", ("B", "Q"): "positive_unate"}
    nand = cell_logic(["A", "B"], {"Y": "!(A&B)"}, None)
    assert {sense_of(v) for v in arcs_of(nand).values()} == {"negative_unate"}
    xor = cell_logic(["A", "B"], {"Y": "A^B"}, None)
    assert {sense_of(v) for v in arcs_of(xor).values()} == {"non_unate"}


def test_output_function_must_use_known_names():
    with pytest.raises(LogicError):
        cell_logic(["A"], {"Y": "!C"}, None)


# ------------------------------------------------------------------ within
@pytest.mark.parametrize("kind", sorted(LIMITS))
def test_within_edges(kind):
    lo, hi = LIMITS[kind]
    assert 0 < lo < 1 < hi
    lib = 0.1234
    assert within(kind, lo * lib, lib) and within(kind, hi * lib, lib)
    assert within(kind, lib, lib)
    assert not within(kind, lo * lib * (1 - 1e-6), lib)
    assert not within(kind, hi * lib * (1 + 1e-6), lib)
    assert not within(kind, lib, 0.0) and not within(kind, lib, -lib)
    assert not within(kind, math.nan, lib) and not within(kind, lib, math.nan)


def _committed_arcs():
    """(Liberty, cell, related pin, cell_rise values, cell_fall values) of every timing
    group with both tables in the committed Liberty of each built corner (lib/)."""
    from skald.spec import built_corners, load_spec
    spec = load_spec()
    out = []
    for c in built_corners(spec):
        lib = ROOT / "lib" / f"{spec['corners'][c]['liberty']}.lib"
        for name, cell in sorted(read(lib).cells.items()):
            for t in cell.timings:
                if {"cell_rise", "cell_fall"} <= set(t.tables):
                    r = [x for row in t.tables["cell_rise"].values for x in row]
                    f = [x for row in t.tables["cell_fall"].values for x in row]
                    out.append((lib.name, name, t.related_pin, r, f))
    return out


def test_within_catches_a_rise_fall_swap():
    """cell_rise and cell_fall swapped, on the committed Liberty: each table's own values
    stand for the simulation (the right tables agree with it within LIMITS), the other
    table's for the swapped Liberty.  skald_c2_1, the cell the delay limits were chosen
    on (skald/libcheck/tolerance.py), falls outside them at every point of its rising
    table; every arc of every cell is caught by the ratio limits or, where its two edges
    are close, by the order of its edges (order_agrees)."""
    from skald.libcheck.tolerance import order_agrees
    arcs = _committed_arcs()
    c2 = [a for a in arcs if a[1] == "skald_c2_1"]
    assert len(c2) == 4, [a[:3] for a in c2]           # A and B, at each built corner
    for lib, _, pin, r, f in c2:
        assert not any(within("delay", x, y) for x, y in zip(r, f)), (lib, pin)
    missed = [a[:3] for a in arcs
              if all(within("delay", x, y) and within("delay", y, x) and order_agrees(x, y, y, x)
                     for x, y in zip(a[3], a[4]))]
    assert missed == [] and len(arcs) > len(c2)


def test_within_unknown_kind():
    with pytest.raises(KeyError):
        within("power", 1.0, 1.0)


# ------------------------------------------------------------ Liberty text
def _lib(extra_cell: str = "", extra_pin: str = "", sense: str = "positive_unate") -> str:
    table = ('index_1 ("0.02, 0.08"); index_2 ("0.002, 0.008"); '
             'values ("0.1, 0.2", "0.3, 0.4");')
    table2 = ('index_1 ("0.02, 0.08"); index_2 ("0.002, 0.008"); '
              'values ("0.5, 0.6", "0.7, 0.8");')
    return f"""library (t_typ) {{
  time_unit : "1ns"; voltage_unit : "1V"; leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50; input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50; output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20; slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80; slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1; nom_voltage : 1.2; nom_temperature : 25;
  voltage_map (VDD, 1.2); voltage_map (VSS, 0);
  lu_table_template (t2) {{ variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance; index_1 ("0.02, 0.08"); index_2 ("0.002, 0.008"); }}
  cell (c) {{
    area : 4.8384;
    cell_leakage_power : 10;
    {extra_cell}
    pg_pin (VDD) {{ pg_type : primary_power; voltage_name : VDD; }}
    pg_pin (VSS) {{ pg_type : primary_ground; voltage_name : VSS; }}
    leakage_power () {{ value : 10; when : "!A&!B&!Q"; related_pg_pin : VDD; }}
    statetable ("A B", "IQ") {{ table : "{C_TABLE}"; }}
    pin (IQ) {{ direction : internal; internal_node : "IQ"; }}
    pin (A) {{ direction : input; capacitance : 0.004; rise_capacitance : 0.004;
      rise_capacitance_range (0.0038, 0.0042); fall_capacitance : 0.004;
      fall_capacitance_range (0.0039, 0.0041); max_transition : 0.32; }}
    pin (B) {{ direction : input; capacitance : 0.004; max_transition : 0.32; }}
    pin (Q) {{ direction : output; state_function : "IQ"; max_capacitance : 0.032; {extra_pin}
      timing () {{ related_pin : "A"; timing_sense : {sense}; timing_type : combinational;
        cell_rise (t2) {{ {table} }} cell_fall (t2) {{ {table2} }} }}
      timing () {{ related_pin : "B"; timing_sense : positive_unate; timing_type : combinational;
        cell_rise (t2) {{ {table} }} }}
    }}
  }}
}}
"""


def test_reader_on_a_known_only_library(tmp_path):
    p = tmp_path / "t.lib"
    p.write_text(_lib())
    info = read(p)
    assert info.problems == []
    c = info.cells["c"]
    assert c.power == "VDD" and c.ground == "VSS" and c.area == pytest.approx(4.8384)
    assert [t.related_pin for t in c.timings] == ["A", "B"]
    assert c.timings[0].tables["cell_fall"].values == [[0.5, 0.6], [0.7, 0.8]]
    assert c.logic.inputs == ("A", "B") and set(c.logic.outputs) == {"Q"}
    assert when_states(c.logic, "!A&!B&!Q") == [((0, 0), (0,))]
    assert len(when_states(c.logic, "A^B")) == 4


@pytest.mark.parametrize("cell, pin, word", [
    ("drive_strength : 1;", "", "drive_strength"),
    ("", 'internal_power () { related_pin : "A"; }', "internal_power"),
    ("dont_use : true;", "", "dont_use"),              # filler-only attribute on a logic cell
])
def test_guard_fails_on_entries_it_does_not_check(tmp_path, cell, pin, word):
    p = tmp_path / "t.lib"
    p.write_text(_lib(cell, pin))
    probs = read(p).problems
    assert probs and any(word in x for x in probs), probs
    hit = next(x for x in probs if word in x)
    assert hit.startswith(f"{p}:")
    line = int(hit.split(":")[1])
    assert word in p.read_text().splitlines()[line - 1]


def test_guard_fails_on_unknown_values(tmp_path):
    p = tmp_path / "t.lib"
    p.write_text(_lib().replace("timing_type : combinational;", "timing_type : rising_edge;", 1))
    assert any("rising_edge" in x for x in read(p).problems)


def test_guard_is_per_pin_direction(tmp_path):
    # an output pin capacitance or an input max_capacitance is not checked: both fail
    p = tmp_path / "t.lib"
    p.write_text(_lib(extra_pin="capacitance : 0.001;").replace(
        "max_transition : 0.32; }", "max_transition : 0.32; max_capacitance : 0.1; }", 1))
    probs = read(p).problems
    assert any("output pin Q: unknown attribute 'capacitance'" in x for x in probs), probs
    assert any("input pin A: unknown attribute 'max_capacitance'" in x for x in probs), probs


def test_known_list_covers_every_entry_the_writer_uses():
    """The committed Liberty of each built corner (lib/, written by skald.liberty) reads
    without a problem: the guard knows every entry and value the writer puts there.
    Entries the writer never writes stay unknown."""
    from skald.spec import built_corners, load_spec
    spec = load_spec()
    for c in built_corners(spec):
        lib = ROOT / "lib" / f"{spec['corners'][c]['liberty']}.lib"
        info = read(lib, **lookups([ROOT / "cells"]))
        assert info.problems == [] and info.cells, (lib, info.problems[:5])
    assert ("pin:output", "internal_power") not in KNOWN
    assert ("pin:output", "capacitance") not in KNOWN


# ---------------------------------------------------------------- damages
def test_damages_change_what_they_say(tmp_path):
    src = tmp_path / "t.lib"
    src.write_text(_lib())
    info = read(src)
    t0 = info.cells["c"].timings[0]

    d = read(D.table_doubled(src, tmp_path / "d1.lib", "cell_fall", None, 0)).cells["c"]
    assert d.timings[0].tables["cell_fall"].values == [[1.0, 1.2], [1.4, 1.6]]
    assert d.timings[0].tables["cell_rise"].values == t0.tables["cell_rise"].values

    d = read(D.rise_fall_swapped(src, tmp_path / "d2.lib", None, 0)).cells["c"]
    assert d.timings[0].tables["cell_rise"].values == t0.tables["cell_fall"].values
    assert d.timings[0].tables["cell_fall"].values == t0.tables["cell_rise"].values
    assert d.timings[1].tables == info.cells["c"].timings[1].tables

    d = read(D.timing_sense_flipped(src, tmp_path / "d3.lib", None, 0)).cells["c"]
    assert d.timings[0].sense == "negative_unate" and d.timings[1].sense == "positive_unate"

    d = read(D.range_swapped(src, tmp_path / "d4.lib", "A", "rise")).cells["c"]
    assert d.pins["A"].attrs["rise_capacitance_range"] == ["0.0042", "0.0038"]
    assert src.read_text() == _lib()          # the source is never touched


def test_damage_targets_and_missing_target(tmp_path):
    src = tmp_path / "t.lib"
    src.write_text(_lib())
    names = [n for n, _, _ in D.targets(src)]
    # timing A: 2 tables doubled, a swap, a flip; timing B: 1 table, a flip; pin A: 2 ranges
    assert len(names) == 8, names
    # each damage names the cell whose group it edits (its copy is checked on that cell)
    assert {c for _, c, _ in D.targets(src) + D.extra_targets(src)} == {"c"}
    # a damage inside one timing group names the arc it edits (OpenSTA times that arc
    # alone on its copy); a capacitance range's damage names none (the whole cell)
    arcs = {n: getattr(fn, "arc", None) for n, _, fn in D.targets(src)}
    assert {a for n, a in arcs.items() if "timing 0 (A)" in n} == {("A", "Q")}
    assert {a for n, a in arcs.items() if "timing 1 (B)" in n} == {("B", "Q")}
    assert all(a is None for n, a in arcs.items() if "capacitance_range" in n)
    with pytest.raises(ValueError, match="t.lib"):
        D.rise_fall_swapped(src, tmp_path / "x.lib", None, 1)     # B has no cell_fall
    with pytest.raises(ValueError, match="t.lib"):
        D.range_swapped(src, tmp_path / "x.lib", "B", "rise")


def test_lef_reader(tmp_path):
    p = tmp_path / "t.lef"
    p.write_text("MACRO c\n  SIZE 0.96 BY 5.04 ;\n  PIN A\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n"
                 "  END A\n  PIN VDD\n    DIRECTION INOUT ;\n    USE POWER ;\n  END VDD\nEND c\nEND LIBRARY\n")
    m = read_lef_macros(p)
    assert m["c"]["size"] == (0.96, 5.04)
    assert m["c"]["pins"] == {"A": ("INPUT", "SIGNAL"), "VDD": ("INOUT", "POWER")}


def test_extra_damages(tmp_path):
    src = tmp_path / "t.lib"
    src.write_text(_lib())
    c = read(D.attr_scaled(src, tmp_path / "e1.lib", "capacitance", 1.05, "A")).cells["c"]
    assert float(c.pins["A"].attrs["capacitance"]) == pytest.approx(0.0042)
    assert float(c.pins["A"].attrs["rise_capacitance"]) == pytest.approx(0.004)
    c = read(D.attr_scaled(src, tmp_path / "e2.lib", "area", 2.0)).cells["c"]
    assert c.area == pytest.approx(9.6768)
    c = read(D.attr_scaled(src, tmp_path / "e3.lib", "value", 2.0)).cells["c"]
    assert c.leakage_states[0][1] == 20.0 and c.leakage == 10.0
    c = read(D.statetable_row_changed(src, tmp_path / "e4.lib")).cells["c"]
    assert c.logic.table.next((0, 0), (0,)) == (1,)
    info = read(D.entry_added(src, tmp_path / "e5.lib"))
    assert any("internal_power" in x for x in info.problems)
    assert len(D.extra_targets(src)) == 6


# ------------------------------------------------------- dual-rail (four-phase)
# the dual-rail AND's statetable, from its truth table: Z0 set by codes 00, 01, 10, Z1 by
# 11, both reset by the all-low spacer, everything else holds
AND_ROWS = ["L L L L : - - : L L", "H L H L : - - : H N", "H L L H : - - : H N",
            "L H H L : - - : H N", "L H L H : - - : N H",
            "L L L H : - - : N N", "L L H L : - - : N N", "L H L L : - - : N N", "H L L L : - - : N N",
            "H H - - : - - : N N", "L L H H : - - : N N", "L H H H : - - : N N", "H L H H : - - : N N"]
PAIRS = (("A0", "A1"), ("B0", "B1"))


def dual_and(pairs=PAIRS):
    return cell_logic(["A0", "A1", "B0", "B1"], {"Z0": "IZ0", "Z1": "IZ1"},
                      parse_statetable("A0 A1 B0 B1", "IZ0 IZ1", ", ".join(AND_ROWS)), pairs)


def _and_states():
    """(inputs, nodes) of every four-phase state, enumerated from the protocol and the
    AND's truth table apart from skald.libcheck."""
    out = set()
    rails = {"A": (0, 1), "B": (2, 3)}
    for a, b in product((0, 1), repeat=2):
        z = (0, 1) if (a and b) else (1, 0)
        for first in "AB":
            second = "B" if first == "A" else "A"
            v = [0, 0, 0, 0]
            out.add((tuple(v), (0, 0)))
            v[rails[first][(a, b)["AB".index(first)]]] = 1
            out.add((tuple(v), (0, 0)))
            v[rails[second][(a, b)["AB".index(second)]]] = 1
            out.add((tuple(v), z))
            v[rails[first][(a, b)["AB".index(first)]]] = 0
            out.add((tuple(v), z))
    return out


def test_dual_rail_four_phase_logic():
    lg = dual_and()
    assert lg.start() == ((0, 0, 0, 0), (0, 0))
    assert set(lg.reachable()) == _and_states() and len(_and_states()) == 15
    assert lg.moves(((0, 0, 0, 0), (0, 0))) == [0, 1, 2, 3]
    assert lg.moves(((1, 0, 0, 0), (0, 0))) == [2, 3]            # A valid: B arrives
    assert lg.moves(((1, 0, 1, 0), (1, 0))) == [0, 2]            # outputs valid: return
    arcs = arcs_of(lg)
    assert set(arcs) == {("A0", "Z0"), ("A1", "Z0"), ("B0", "Z0"), ("B1", "Z0"), ("A1", "Z1"), ("B1", "Z1")}
    assert {sense_of(e) for e in arcs.values()} == {"positive_unate"}
    start, steps = walk(lg)
    cur, taken = start, set()
    for s in steps:
        assert s.before == cur and lg.inputs.index(s.pin) in lg.moves(cur)
        taken.add((cur, lg.inputs.index(s.pin)))
        cur = s.after
    assert taken == {(s, i) for s in lg.reachable() for i in lg.moves(s)}
    # without the pairs the same table walks through states the protocol never makes
    free = dual_and(())
    assert any(v[0] and v[1] for v, _ in free.reachable())
    # (A0 -> Z1 and non-unate senses that the cell never shows under the protocol)
    assert ("A0", "Z1") in arcs_of(free) and sense_of(arcs_of(free)[("A0", "Z0")]) == "non_unate"


def test_dual_rail_pairs_must_cover_the_inputs():
    with pytest.raises(LogicError, match="pairs"):
        dual_and((("A0", "A1"),))
    with pytest.raises(LogicError, match="pairs"):
        dual_and((("A0", "A1"), ("B0", "A1")))


def test_dual_rail_state_variants():
    from skald.libcheck.bench import state_path, state_variants
    lg = dual_and()
    st = ((0, 0, 1, 0), (1, 0))                   # B0 alone, Z0 high: after code 00 or 10
    paths = state_variants(lg, st)
    assert sorted(p[2] for p in paths) == [(0, 1, 1, 0), (1, 0, 1, 0)]
    for p in paths:
        assert p[0] == (0, 0, 0, 0) and p[-1] == st[0]
        s = lg.start()
        for a, b in zip(p, p[1:]):
            i = next(k for k in range(4) if a[k] != b[k])
            assert i in lg.moves(s)
            s = lg.flip(s, i)
        assert s == st
    assert len(state_variants(lg, ((0, 1, 0, 1), (0, 1)))) == 1
    assert state_variants(lg, ((1, 0, 0, 0), (0, 0))) == [state_path(lg, ((1, 0, 0, 0), (0, 0)))]
    with pytest.raises(ValueError):
        state_path(lg, ((1, 1, 0, 0), (0, 0)))


def test_reader_dual_rail_internal_node(tmp_path):
    lib = _lib().replace('statetable ("A B", "IQ") {{ table : "{}"; }}'.format(C_TABLE), "")
    assert lib != _lib()
    p = tmp_path / "d.lib"
    text = lib.replace('pin (IQ) { direction : internal; internal_node : "IQ"; }',
                       'statetable ("A B", "IQ IR") { table : "L L : - - : L L, H H : - - : H N, '
                       'L H : - - : N N, H L : - - : N H"; }')
    text = text.replace('state_function : "IQ"', 'internal_node : "IQ"')
    p.write_text(text)
    info = read(p, pairs=lambda c: [("A", "B")])
    assert info.problems == [], info.problems
    lg = info.cells["c"].logic
    assert lg.pairs == (("A", "B"),) and lg.outputs["Q"].text == "IQ"
    p.write_text(text.replace('internal_node : "IQ"', 'internal_node : "IX"'))
    info = read(p, pairs=lambda c: [("A", "B")])
    assert any("internal_node IX is not a statetable node" in x for x in info.problems), info.problems
    p.write_text(text.replace('internal_node : "IQ"', 'internal_node : "IQ"; state_function : "IQ"'))
    info = read(p, pairs=lambda c: [("A", "B")])
    assert any("exactly one of function / state_function / internal_node" in x for x in info.problems)


# ---------------------------------------------------------- pipeline stage (WCHB)
STAGE_CASES = Path(__file__).parent / "cases" / "stage"
ROOT = Path(__file__).resolve().parents[1]
# the stage definitions (cells/*.toml with [stage])
STAGE_DEFS = [ROOT / "cells"]


def stage_problems_of(path: Path) -> list[str]:
    """What the check finds in a Liberty without simulating (check.structure_problems)."""
    return structure_problems(path, STAGE_DEFS)


def _stage_cases():
    out = []
    for ln in (STAGE_CASES / "cases.tsv").read_text().splitlines():
        if ln and not ln.startswith("#"):
            f, text = ln.split("\t")
            out.append((f, text))
    return out


def wchb_logic(reset_to="spacer"):
    """skald_wchb_1's logic written here apart from the Liberty snippet."""
    rows = ["L L L H : - - : L L", "L L H H : - - : N N", "L H L H : - - : L N", "L H H H : - - : N H",
            "H L L H : - - : N L", "H L H H : - - : H N", "H H L H : - - : N N", "H H H H : - - : H H"]
    rows += {"spacer": ["- - - L : - - : L L"], 0: ["- - H L : - - : H L", "- - L L : - - : X L"],
             1: ["- - H L : - - : L H", "- - L L : - - : L X"]}[reset_to]
    sp = StageProtocol(("L0", "L1"), ("R0", "R1"), "RE", "LE", "RN", reset_to)
    return cell_logic(["L0", "L1", "RE", "RN"], {"R0": "IR0", "R1": "IR1", "LE": "!(IR0+IR1)"},
                      parse_statetable("L0 L1 RE RN", "IR0 IR1", ", ".join(rows)), (), sp)


def test_stage_protocol_moves():
    lg = wchb_logic()
    # inputs L0 L1 RE RN; nodes IR0 IR1
    assert lg.start() == ((0, 0, 1, 0), (0, 0))                       # reset
    assert lg.moves(((0, 0, 1, 0), (0, 0))) == [3]                    # only RN rises
    assert lg.moves(((0, 0, 1, 1), (0, 0))) == [0, 1, 3]              # spacer, LE high: L0, L1; RN falls
    assert lg.moves(((1, 0, 1, 1), (1, 0))) == [0, 2]                 # valid, LE low: L0 falls; RE falls
    assert lg.moves(((1, 0, 0, 1), (0, 0))) == [2]                    # valid, LE high, R empty: RE rises
    assert lg.moves(((0, 0, 1, 1), (1, 0))) == [2, 3]                 # R0 high, RE high: RE; RN falls
    assert lg.moves(((0, 0, 0, 1), (0, 0))) == [0, 1, 2]              # RE low, R empty: RE rises
    assert lg.moves(((1, 0, 0, 1), (1, 0))) == [0]                    # R0 held, RE low: L0 falls only
    # while reset, nothing but RN; RN never rises with the left pair valid
    assert lg.stage.moves(lg.inputs, (1, 0, 1, 0), {"R0": 0, "R1": 0, "LE": 1}) == []


def test_stage_reachable_walk_and_arcs():
    lg = wchb_logic()
    # worked out from the WCHB rule and its environment's moves
    want = {((0, 0, 1, 0), (0, 0)), ((0, 0, 1, 1), (0, 0)), ((0, 0, 0, 1), (0, 0)),
            ((1, 0, 1, 1), (1, 0)), ((0, 1, 1, 1), (0, 1)), ((0, 0, 1, 1), (1, 0)), ((0, 0, 1, 1), (0, 1)),
            ((1, 0, 0, 1), (0, 0)), ((0, 1, 0, 1), (0, 0)), ((1, 0, 0, 1), (1, 0)), ((0, 1, 0, 1), (0, 1))}
    assert set(lg.reachable()) == want
    start, steps = walk(lg)
    assert start == lg.start()
    cur, taken = start, set()
    for s in steps:
        i = lg.inputs.index(s.pin)
        assert s.before == cur and i in lg.moves(cur)
        taken.add((cur, i))
        cur = s.after
    assert taken == {(s, i) for s in want for i in lg.moves(s)}
    senses = {k: sense_of(v) for k, v in arcs_of(lg).items()}
    pos, neg = "positive_unate", "negative_unate"
    assert senses == {("L0", "R0"): pos, ("RE", "R0"): pos, ("RN", "R0"): pos,
                      ("L1", "R1"): pos, ("RE", "R1"): pos, ("RN", "R1"): pos,
                      ("L0", "LE"): neg, ("L1", "LE"): neg, ("RE", "LE"): neg, ("RN", "LE"): neg}
    arcs = arcs_of(lg)
    assert arcs[("RN", "R0")] == {("fall", "fall")} and arcs[("RN", "LE")] == {("fall", "rise")}
    # a token stage: RN falling raises its rail from empty (never from the other rail)
    t0 = arcs_of(wchb_logic(0))
    assert t0[("RN", "R0")] == {("fall", "rise")} and ("RN", "R1") not in t0
    assert t0[("RN", "LE")] == {("fall", "fall")}


def test_stage_x_where_the_protocol_never_goes():
    for rt in (0, 1):
        lg = wchb_logic(rt)
        assert stage_problems(lg) == []
        xs = [(s, c) for s in product((0, 1), repeat=4) for c in product((0, 1), repeat=2)
              if None in lg.table.next(s, c)]
        assert xs and all(s[2] == 0 and s[3] == 0 for s, _ in xs)   # RE low in reset
        for st in lg.reachable():
            assert None not in lg.table.next(st[0], st[1])
            for i in lg.moves(st):
                lg.flip(st, i)                                       # no XReached


def test_stage_reference_against_the_written_out_logic():
    for rt in ("spacer", 0, 1):
        lg = wchb_logic(rt)
        ref = lg.stage.reference(lg.inputs)
        assert ref.start()[0] == lg.start()[0]
        assert {(s[0], tuple(ref.output_values(s).values())) for s in ref.reachable()} == \
            {(s[0], tuple(lg.output_values(s)[o] for o in ref.outputs)) for s in lg.reachable()}
    # without the protocol (every input may change) the same table meets its X
    free = cell_logic(["L0", "L1", "RE", "RN"], {"R0": "IR0", "R1": "IR1", "LE": "!(IR0+IR1)"},
                      wchb_logic(0).table)
    with pytest.raises(XReached):
        free.reachable()


def test_stage_liberty_snippet_passes():
    src = STAGE_CASES / "stage_logic.lib"
    assert stage_problems_of(src) == []
    assert stage_problems_of(STAGE_CASES / "stage_x_unreached.lib") == []
    # every stage Liberty case of tests/cases/stage is a case of the libcheck-stage gate too
    gate = (ROOT / "tests" / "cases" / "gates" / "stage.tsv").read_text()
    assert {p.name for p in STAGE_CASES.glob("stage_*.lib")} == \
        {ln.split()[0] for ln in gate.splitlines() if ln.strip() and not ln.startswith("#")}
    info = read(src, **lookups(STAGE_DEFS))
    assert {c: info.cells[c].logic.stage.reset_to for c in info.cells} == \
        {"skald_wchb_1": "spacer", "skald_wchbt0_1": 0, "skald_wchbt1_1": 1}
    lg = info.cells["skald_wchb_1"].logic
    assert set(lg.reachable()) == set(wchb_logic().reachable())
    # without its definition the stage is walked like any sequential cell: the check fails
    plain = read(src, pairs=lambda c: [], stage=lambda c: None)
    assert plain.problems or any(arc_problems(src, c) for c in plain.cells.values() if c.logic)


@pytest.mark.parametrize("name, text", _stage_cases())
def test_stage_liberty_cases_fail(name, text):
    probs = stage_problems_of(STAGE_CASES / name)
    assert any(text in p for p in probs), probs


def test_stage_definition_unusable(tmp_path):
    from skald.cells import DefError
    from skald.libcheck.libview import definition_stage
    src = STAGE_CASES / "stage_logic.lib"
    d = (ROOT / "cells" / "skald_wchb_1.toml").read_text()
    assert 'reset_to     = "spacer"' in d and d.count('"RN"') == 1
    only_stage = {"pairs": lambda c: [], "stage": lambda c: definition_stage(c, [tmp_path])}
    for text, want in ((d.replace('reset_to     = "spacer"', "reset_to     = 2"),
                        "skald_wchb_1: logic: [stage]"),
                       (d.replace('"RN"', '"RX"'), "[stage] names inputs"),
                       ("[stage\n", "not TOML")):
        (tmp_path / "skald_wchb_1.toml").write_text(text)
        info = read(src, **only_stage)
        assert any(want in p for p in info.problems), info.problems
        # through the definition reader the same file stops the check
        with pytest.raises(DefError):
            read(src, **lookups([tmp_path]))


def test_stage_damages_change_what_they_say(tmp_path):
    # the stage's own damages on the Liberty case tests/cases/stage/wchb_typ.lib (figures from a
    # quick ngspice run, tests/cases/stage/quick_char.py): each edits what its name says, and
    # the logical ones fail without simulation
    src = STAGE_CASES / "wchb_typ.lib"
    assert stage_problems_of(src) == []
    ts = D.stage_targets(src, STAGE_DEFS)
    names = [n for n, _, _ in ts]
    assert {c for _, c, _ in ts} == {"skald_wchb_1"}
    assert len(names) == len(set(names)) == 12, names
    info = read(src, **lookups(STAGE_DEFS)).cells["skald_wchb_1"]
    for k, (name, cell, fn) in enumerate(ts):
        out = fn(tmp_path / f"s{k}.lib")
        assert out.read_text() != src.read_text() and src.read_text().count("\n") > 100
        if name.startswith("stage:") and "leakage" not in name:
            assert stage_problems_of(out), name
        d = read(out, **lookups(STAGE_DEFS))
        c = d.cells["skald_wchb_1"]
        if "next IR0 L -> H" in name:
            assert c.logic.table.next((0, 0, 0, 1), (1, 0)) == (1, 0)
        if "next IR0 L -> X" in name:
            assert c.logic is None and any("X for IR0" in p for p in d.problems)
        if "state_function" in name:
            assert str(c.pins["LE"].attrs["state_function"]).strip('"') == "!(IR1+IR1)"
        if "internal_node" in name:
            assert tuple(str(c.pins[o].attrs["internal_node"]).strip('"') for o in ("R0", "R1")) == \
                ("IR1", "IR0")
        if name.endswith(") removed"):
            assert [(t.related_pin, t.output) for t in c.timings] == \
                [(t.related_pin, t.output) for t in info.timings if (t.related_pin, t.output) != ("RN", "LE")]
        if "added (no such arc)" in name:
            assert ("L1", "R0") in [(t.related_pin, t.output) for t in c.timings]
            assert len(c.timings) == len(info.timings) + 1
        if "leakage in reset" in name:
            w = "!L0&!L1&RE&!RN&!R0&!R1&LE"
            old = dict((x[0], x[1]) for x in info.leakage_states)[w]
            assert dict((x[0], x[1]) for x in c.leakage_states)[w] == pytest.approx(old * 1.02)
    # with no stage definition there are none; the committed library's damages are unchanged by them
    (tmp_path / "nodefs").mkdir()
    assert D.stage_targets(STAGE_CASES / "stage_logic.lib", [tmp_path / "nodefs"]) == []
    with pytest.raises(ValueError, match="no leakage_power when"):
        D.leakage_scaled(src, tmp_path / "x.lib", "skald_wchb_1", "L0&L1", 1.02)
    with pytest.raises(ValueError, match="already"):
        D.statetable_entry_set(src, tmp_path / "x.lib", "skald_wchb_1", 0, 0, "L")


def test_inverter_liberty_keeps_only_the_named_cells(tmp_path):
    """The kit Liberty OpenSTA reads in the checks: the named inverters and every
    library-level group, no other cell; a name the kit lacks is nokit."""
    from skald.libcheck import kitlib
    from skald.liberty import read_liberty
    c = kitlib.corner("typ", 1.2, 25.0)
    p = kitlib.inverter_liberty(c.kit_lib, ["sg13g2_inv_1", "sg13g2_inv_4"], tmp_path / "k.lib")
    lib, full = read_liberty(p), read_liberty(c.kit_lib)
    assert sorted(x.args[0].strip('"') for x in lib.groups("cell")) == ["sg13g2_inv_1", "sg13g2_inv_4"]
    assert [g.name for g in lib.groups() if g.name != "cell"] == \
        [g.name for g in full.groups() if g.name != "cell"]
    with pytest.raises(Exception, match="nokit"):
        kitlib.inverter_liberty(c.kit_lib, ["sg13g2_inv_3"], tmp_path / "x.lib")


def test_every_output_of_a_bench_is_loaded():
    """A dual-rail cell's second rail has tables of its own: the bench loads it at the
    table point like the first (it once carried no load, its tables checked only
    below their first index)."""
    from skald.libcheck import bench as B
    assert B.loaded_outputs(None, ["Z0", "Z1"]) == ["Z0", "Z1"]
    assert B.loaded_outputs(None, ["R0", "R1", "LE"]) == ["R0", "R1", "LE"]


# ------------------------------------------------------------ fixed table points
def _record(points, at, names=True):
    """A simulation record of skald_inv_1 (committed typ Liberty, 3 x 3 tables) with one
    bench, no step simulated, at each point of ``at``; ``names``: the table points it
    says it was made on (False: none recorded)."""
    from skald.libcheck.logic import walk
    lib = ROOT / "lib" / "skald_typ_1p20V_25C.lib"
    lg = read(lib).cells["skald_inv_1"].logic
    start, _ = walk(lg)
    sim = {"corner": {"name": "typ", "voltage": 1.2, "temperature": 25.0}, "lib_name": "x",
           "benches": [{"name": f"b{k}", "cell": "skald_inv_1", "slew_index": i, "load_index": j,
                        "n_loads": 0, "steps": []} for k, (i, j) in enumerate(at)],
           "walks": {"skald_inv_1": {"start": [list(start[0]), list(start[1])]}},
           "pex_ports": {"skald_inv_1": ["A", "Y"]}, "leakage": {}, "run_dir": "unused",
           "verilog": "unused", "top": "unused", "ramp_slew_ns": 0.04, "net_loads": {}}
    if names:
        sim["table_points"] = points
    return lib, sim


def _point_problems(points, at, names=True) -> list[str]:
    from skald.libcheck.check import compare
    lib, sim = _record(points, at, names)
    return [p for p in compare(sim, lib)["problems"] if "table point" in p]


FIVE = [["first", "first"], ["first", "last"], ["last", "first"], ["last", "last"], ["centre", "centre"]]


def test_compare_judges_exactly_the_fixed_points():
    """compare() asks for one bench of each cell at every point of the set its
    simulations were made on, resolved in the cell's own tables, and at no other:
    just inside (the five points) passes; a corner or the centre missing, a point more,
    a record without its set or with an unreadable one fail (a check that cannot say
    where it judged does not pass)."""
    five = [(0, 0), (0, 2), (2, 0), (2, 2), (1, 1)]
    assert _point_problems(FIVE, five) == []
    for gone in five:
        probs = _point_problems(FIVE, [p for p in five if p != gone])
        assert len(probs) == 1 and f"no bench at table point {gone}" in probs[0], probs
    probs = _point_problems(FIVE, [(0, 0), (0, 2), (2, 0), (1, 1)])
    assert "no bench at table point (2, 2) (last/last of 3 x 3)" in probs[0], probs
    probs = _point_problems(FIVE, five + [(1, 0)])
    assert len(probs) == 1 and "a bench at table point (1, 0), no point of the set" in probs[0], probs
    probs = _point_problems(FIVE, five, names=False)
    assert len(probs) == 1 and "table points ([libcheck] table_points) missing" in probs[0], probs
    for bad, what in (([], "is empty"), (FIVE[:4], "lacks the centre"),
                      (FIVE[:4] + [["centre", "middle"]], "names 'middle'")):
        probs = _point_problems(bad, five)
        assert len(probs) == 1 and what in probs[0], (bad, probs)


def test_bench_time_step_rule():
    """The bench's largest time step: a tenth of the fastest edge's 0-100 % ramp (its
    20-80 % time / 0.6), within TSTEP_RANGE_PS; a faster edge never gets a coarser step."""
    from skald.libcheck import bench as B
    assert B.tstep_ps(0.0199, 0.6) == pytest.approx(3.3167, abs=1e-3)
    assert B.tstep_ps(0.0096, 0.6) == pytest.approx(1.6)
    assert B.tstep_ps(0.040, 0.6) == B.TSTEP_RANGE_PS[1] == 5.0
    assert B.tstep_ps(0.001, 0.6) == B.TSTEP_RANGE_PS[0] == 0.5
    assert B.tstep_ps(0.012, 0.6) < B.tstep_ps(0.024, 0.6)
    for bad in ((0.0, 0.6), (-0.01, 0.6), (0.02, 0.0), (0.02, 1.5)):
        with pytest.raises(ValueError):
            B.tstep_ps(*bad)


def test_damages_of_a_part_without_a_target_fail(tmp_path):
    """A part of the library (cells=) that no damage fits: the run shows nothing caught,
    so it fails (one outcome says so), beside the undamaged copy."""
    import hashlib
    lib = ROOT / "lib" / "skald_typ_1p20V_25C.lib"
    sims = {"typ": {"lib_name": "x", "lib_sha256": hashlib.sha256(lib.read_bytes()).hexdigest()}}
    outs = D.run_damages(sims, lib, tmp_path / "a", control_problems=[], cells={"nokit_cell"}, extra=False)
    assert [o.control for o in outs] == [True, False]
    assert outs[0].ok and not outs[1].ok and "no damage made" in outs[1].detail


def test_damage_control_from_the_run(tmp_path):
    """The undamaged copy's outcome is the run's own check of the same Liberty (no second
    OpenSTA run) only when the copy is the Liberty the simulations were made for (its
    SHA-256); any other file is checked itself, and against a record of another library
    it fails.  The run's problems decide: none passes, one fails."""
    import hashlib
    lib = ROOT / "lib" / "skald_typ_1p20V_25C.lib"
    sha = hashlib.sha256(lib.read_bytes()).hexdigest()
    sims = {"typ": {"lib_name": "another_library", "lib_sha256": sha}}
    none = ["no damage has this name"]
    outs = D.run_damages(sims, lib, tmp_path / "a", only=none, control_problems=[])
    assert len(outs) == 1 and outs[0].control and outs[0].ok and "the same bytes" in outs[0].detail
    outs = D.run_damages(sims, lib, tmp_path / "b", only=none, control_problems=["a problem"])
    assert len(outs) == 1 and not outs[0].ok
    sims["typ"]["lib_sha256"] = "0" * 64
    outs = D.run_damages(sims, lib, tmp_path / "c", only=none, control_problems=[])
    assert len(outs) == 1 and not outs[0].ok and "matches 0 simulated corners" in outs[0].detail, outs[0].line()


def test_a_damaged_copy_that_cannot_be_read_is_not_caught(tmp_path, monkeypatch):
    """A damage that leaves a Liberty file the check cannot read is no catch: its
    outcome fails (MISSED), naming why; every damaged copy's first line says it is a
    deliberate test bug, the undamaged copy's does not."""
    import hashlib
    lib = ROOT / "lib" / "skald_typ_1p20V_25C.lib"
    sims = {"typ": {"lib_name": "x", "lib_sha256": hashlib.sha256(lib.read_bytes()).hexdigest()}}

    def garbled(p):
        return D._write(p, lib.read_text() + "\n\"an unterminated string\n")

    monkeypatch.setattr(D, "targets", lambda path: [("garbled copy", "skald_inv_1", garbled)])
    outs = D.run_damages(sims, lib, tmp_path / "a", control_problems=[], extra=False)
    assert [o.control for o in outs] == [True, False] and outs[0].ok
    assert not outs[1].caught and not outs[1].ok and "cannot be read" in outs[1].detail, outs[1].line()
    assert outs[1].line().startswith("MISSED")
    assert (tmp_path / "a" / "d00.lib").read_text().startswith("/* Deliberate test bug:")
    assert (tmp_path / "a" / "undamaged.lib").read_bytes() == lib.read_bytes()
    # a damage of the library's own, written by the damage functions: marked, and read
    f = D.table_doubled(lib, tmp_path / "d.lib", "cell_rise", "skald_inv_1", 0)
    assert f.read_text().startswith(D.MARK) and read(f).cells["skald_inv_1"]
