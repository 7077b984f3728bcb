"""The gate registry and its committed cases (the parts that need no kit tool), and the
registry's coverage rule (skald/gates.py module doc): a gate that loses a required case,
a case of a gate that is not registered or on an edge its gate does not declare, and a
garbled case that passes, each make the run fail."""
import importlib.util
import re
from pathlib import Path

import pytest

from skald import gates


@pytest.fixture(scope="module")
def report():
    return gates.run(None, Path("unused"))


@pytest.fixture(scope="module")
def tool_free():
    """Each reader of cases that need no tool -> its results."""
    return {fn: fn() for fn in gates.TOOL_FREE}


def test_cases_without_tools_all_right(report):
    assert report.results and report.ok, "\n".join(report.lines())
    # the gates whose cases need the tools are named as not judged, never passed silently,
    # and so are the edges of a gate that only the tools' cases give (drc-items' layers)
    assert set(report.not_judged) == {g.name for g in gates.GATES if g.tools} | {
        f"{g.name} ({', '.join(g.tool_terms)})" for g in gates.GATES if not g.tools and g.tool_terms}
    assert any(g.tool_terms for g in gates.GATES if not g.tools)
    assert any(l.startswith("not run (their cases need --views): ") for l in report.lines())


def test_every_gate_declares_edges_of_its_kind():
    kinds = {g.kind for g in gates.GATES}
    assert kinds == {"count", "tolerance", "equality", "verdict"}
    for g in gates.GATES:
        assert g.edges and len(set(g.edges)) == len(g.edges), g.name
        assert not {gates.INSIDE, gates.GARBLED} & set(g.edges), g.name
        if g.kind == "tolerance":
            # KIND SIDE (REGIME); a kind may be words (ring-hold's 'held 0')
            assert all(re.fullmatch(r"\S(.*\S)? (above|below) \((rel|abs)\)", e) for e in g.edges), g.name
    names = [g.name for g in gates.GATES]
    assert len(set(names)) == len(names)
    # the checks this registry was asked to hold, registered with their cases
    for name in ("lef-pins", "nodevice", "ties", "hdl-snapshot", "char-level", "char-walk", "libcheck-settled"):
        assert name in names


def test_each_required_case_is_demanded(report):
    """Every case that is the only one on its (edge, verdict) where the rule demands one:
    without it the coverage check names its gate and edge.  Gates of each kind."""
    res = report.results
    judged = {g.name for g in gates.GATES if not g.tools}
    assert gates.coverage(res, judged=judged, tools=False) == []
    # the edges only the tools' cases give are demanded when the tools ran
    drc = next(g for g in gates.GATES if g.name == "drc-items")
    assert [f"gate drc-items: no fail case for {e}" for e in drc.tool_terms] == \
        gates.coverage(res, judged={"drc-items"})
    by = {g.name: g for g in gates.GATES}
    seen_kinds, n = set(), 0
    for i, r in enumerate(res):
        g = by[r.gate]
        required = (r.expect == "fail" and r.edge in g.edges + (gates.GARBLED,)) or \
                   (r.expect == "pass" and g.kind == "tolerance" and r.edge in g.edges)
        same = [x for x in res if x.gate == r.gate and x.edge == r.edge and x.expect == r.expect]
        if not required or len(same) != 1:
            continue
        probs = gates.coverage(res[:i] + res[i + 1:], judged=judged, tools=False)
        assert probs and all(p.startswith(f"gate {r.gate}: ") for p in probs), (r.line(), probs)
        want = "no case with its input removed or garbled" if r.edge == gates.GARBLED else \
            f"no {r.expect} case for {r.edge}"
        assert any(p.endswith(want) for p in probs), (r.line(), probs)
        seen_kinds.add(g.kind)
        n += 1
    assert seen_kinds == {"count", "tolerance", "equality", "verdict"} and n > 50
    # the passing cases of a gate that is no tolerance (one or, with a table of one
    # corner off, two): without them the gate has none
    for name in ("drc-items", "lef-pins", "stimulus", "sta-log", "postlayout"):
        inside = [id(r) for r in res if r.gate == name and r.expect == "pass"]
        assert inside, name
        probs = gates.coverage([r for r in res if id(r) not in inside], judged=judged, tools=False)
        g = next(x for x in gates.GATES if x.name == name)
        # and, per edge with a numeric limit (Gate.inside_edges), its case just inside
        assert probs == [f"gate {name}: no pass case for {e}" for e in g.inside_edges] + [
            f"gate {name}: no pass case (just inside its limit)"], probs


def _without(src: Path, tmp_path: Path, pred) -> Path:
    """A copy of a case table without the one case line ``pred`` picks."""
    lines = src.read_text().splitlines()
    hit = [i for i, l in enumerate(lines) if l.strip() and not l.startswith("#") and pred(l.split("\t"))]
    assert len(hit) == 1, hit
    out = tmp_path / src.name
    out.write_text("\n".join(lines[:hit[0]] + lines[hit[0] + 1:]) + "\n")
    return out


@pytest.mark.parametrize("reader, table, gate, pick, missing", [
    # a tolerance: its fail case and its pass case on one edge
    (gates.tolerance_cases, "tolerance.tsv", "liberty",
     lambda f: f[:4] == ["liberty", "leakage", "below", "rel"] and f[-1] == "fail",
     "gate liberty: no fail case for leakage below (rel)"),
    (gates.tolerance_cases, "tolerance.tsv", "char-level",
     lambda f: f[:4] == ["char-level", "high", "below", "abs"] and f[-1] == "pass",
     "gate char-level: no pass case for high below (abs)"),
    # a count: its one-item case, its case just inside, its garbled case
    (gates.drc_run_cases, "drc_run.tsv", "drc-items", lambda f: f[0] == "one_item",
     "gate drc-items: no fail case for 1 item"),
    (gates.lef_cases, "lef.tsv", "lef-pins", lambda f: f[1] == "-",
     "gate lef-pins: no pass case (just inside its limit)"),
    (gates.cover_cases, "cover.tsv", "stimulus-cover", lambda f: f[2].endswith("garbled.txt"),
     "gate stimulus-cover: no case with its input removed or garbled"),
    # an equality: one value changed
    (gates.stimulus_cases, "stimulus.tsv", "stimulus", lambda f: f[-1] == "level",
     "gate stimulus: no fail case for level"),
    # a verdict: each term failing alone
    # (sta-log's terms each have a case in sta_corners.tsv too: drc-log's here)
    (gates.log_cases, "logs.tsv", "drc-log", lambda f: f[1] == "drc_crashed",
     "gate drc-log: no fail case for exception"),
    (gates.log_cases, "logs.tsv", "drc-log", lambda f: f[1] == "drc_onedeck",
     "gate drc-log: no fail case for deck log missing"),
    (gates.layout_cases, "layout.tsv", "ties", lambda f: f[0] == "ties" and f[-1] == '"tap contact"'
     and f[3] == "fail", "gate ties: no fail case for tap contact"),
])
def test_a_table_that_loses_a_case_fails(tmp_path, tool_free, reader, table, gate, pick, missing):
    # with the gate's cases of the other tables (sta-log's exit code: sta_corners.tsv)
    rest = [r for fn, res in tool_free.items() if fn is not reader for r in res if r.gate == gate]
    full = reader(gates.CASES / table)
    assert gates.coverage(full + rest, judged={gate}, tools=False) == []
    cut = reader(_without(gates.CASES / table, tmp_path, pick))
    assert gates.coverage(cut + rest, judged={gate}, tools=False) == [missing]


def test_a_case_of_an_unregistered_gate_fails(tmp_path):
    text = (gates.CASES / "logs.tsv").read_text().replace("sta-log\tsta_error.txt", "sta-logs\tsta_error.txt")
    (tmp_path / "logs.tsv").write_text(text)
    res = gates.log_cases(tmp_path / "logs.tsv")
    probs = gates.coverage(res, judged={"sta-log"})
    assert "a case table lists gate sta-logs, which is not registered" in probs
    assert "gate sta-log: no fail case for error" in probs


def test_a_case_on_an_undeclared_edge_or_the_wrong_side_fails(tmp_path):
    text = (gates.CASES / "logs.tsv").read_text()
    text = text.replace("sta_warning.txt\tfail\twarning", "sta_warning.txt\tfail\twarnings")
    for case in ("sta_garbled.txt", "sta_cut_before_slack.txt", "sta_second_path_cut.txt"):
        text = text.replace(f"{case}\tfail\tgarbled", f"{case}\tpass\tgarbled")
    (tmp_path / "logs.tsv").write_text(text)
    res = gates.log_cases(tmp_path / "logs.tsv")
    probs = gates.coverage(res, judged={"sta-log"})
    assert any("is on edge 'warnings', which the gate does not declare" in p for p in probs), probs
    assert any("on edge garbled expects pass" in p for p in probs), probs
    assert "gate sta-log: no fail case for warning" in probs
    assert "gate sta-log: no case with its input removed or garbled" in probs


def test_tolerance_edges_and_the_older_result_key():
    """A tolerance's edges come from its kinds and regimes (with both regimes, abs governs
    the time kinds only); a tolerance case that gives its (gate, kind, regime, side,
    expect) key instead of its edge is counted on that edge."""
    lib = next(g for g in gates.GATES if g.name == "liberty")
    assert "capacitance above (abs)" not in lib.edges and "delay below (abs)" in lib.edges
    assert len(lib.edges) == 2 * (5 + 2)
    g = gates.Gate("hold", "tolerance", "-", "-", "-", ("hold",), ("abs",))
    assert g.edges == ("hold above (abs)", "hold below (abs)")
    res = [gates.Result("hold", f"{s} {x}", x, x == "pass", key=("hold", "hold", "abs", s, x))
           for s in ("above", "below") for x in ("pass", "fail")]
    res.append(gates.Result("hold", "nan", "fail", False, edge=gates.GARBLED))
    assert gates.coverage(res, [g]) == []
    assert gates.coverage(res[1:], [g]) == ["gate hold: no pass case for hold above (abs)"]


def test_a_gate_without_edges_fails():
    g = gates.Gate("bare", "verdict", "-", "-", "-")
    res = [gates.Result("bare", "c", "pass", True, edge=gates.INSIDE),
           gates.Result("bare", "d", "fail", False, edge=gates.GARBLED)]
    assert gates.coverage(res, [g]) == ["gate bare: declares no edges"]


STA_BUG = '''# Deliberate test bug: the STA gate takes any line that names a data arrival time as an
# arrival, with or without its figure (the check before the garbled case was added).
'''


def test_a_garbled_case_that_passes_fails_the_run(tmp_path, monkeypatch):
    """A copy of skald/sta.py with its arrival check loosened: the garbled log (an arrival
    line without its figure) passes, and that case, expected to fail, makes the run fail."""
    import skald.sta as sta
    src = Path(sta.__file__).read_text()
    old = 'if not re.search(r"^\\s*-?\\d+(\\.\\d+)?\\s+data arrival time", text, re.M):'
    assert src.count(old) == 1
    (tmp_path / "sta_bug.py").write_text(STA_BUG + src.replace(old, 'if "data arrival time" not in text:'))
    spec = importlib.util.spec_from_file_location("skald.sta_bug", tmp_path / "sta_bug.py")
    bug = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bug)
    monkeypatch.setattr(sta, "log_problems", bug.log_problems)
    res = gates.log_cases()
    bad = [r for r in res if not r.ok]
    assert [(r.gate, r.case, r.edge) for r in bad] == [("sta-log", "sta_garbled.txt", gates.GARBLED)]
    rep = gates.Report(results=res)
    assert not rep.ok


def test_a_count_case_must_find_its_count():
    """A DRC report case whose count differs from the items planted is wrong, whatever its
    verdict: three items planted where the table says one."""
    res = gates.drc_run_cases()
    one = next(r for r in res if r.edge == "1 item")
    assert one.ok and one.count_ok
    table = (gates.CASES / "drc_run.tsv").read_text().replace("one_item\t1\t", "one_item\t3\t")
    import tempfile
    with tempfile.TemporaryDirectory() as tmp:
        (Path(tmp) / "drc_run.tsv").write_text(table)
        res = gates.drc_run_cases(Path(tmp) / "drc_run.tsv")
    three = next(r for r in res if r.edge == "1 item")
    assert three.passed is False and three.count_ok is True      # 3 items found, 3 planted
    # the garbled reports: a problem each, never zero items passing
    garbled = [r for r in res if r.edge == gates.GARBLED]
    assert len(garbled) == 5 and all(r.ok and not r.passed and "problem" in r.detail for r in garbled)


def test_a_failing_case_must_fail_for_its_reason(tmp_path):
    """The LEF case that grows pin A must fail on the pin's size: named another reason, the
    case is wrong even though the check fails."""
    text = (gates.CASES / "lef.tsv").read_text().replace('"larger than its drawn pin shapes"',
                                                          '"no MACRO"')
    (tmp_path / "lef.tsv").write_text(text)
    res = gates.lef_cases(tmp_path / "lef.tsv")
    bad = [r for r in res if not r.ok]
    assert len(bad) == 1 and bad[0].edge == "signal grown" and not bad[0].reason_ok


def test_malformed_case_names_file_and_line(tmp_path):
    f = tmp_path / "t.tsv"
    f.write_text("# header\nliberty\tdelay\tabove\n")
    with pytest.raises(gates.CaseError, match=r"t\.tsv:2: expected 7 fields"):
        gates.tolerance_cases(f)


def test_case_edit_must_hit_exactly_one_value(tmp_path):
    f = tmp_path / "t.tsv"
    f.write_text("liberty\tdelay\tabove\trel\t0.999999\t1.0\tfail\n")
    with pytest.raises(gates.CaseError, match="occurs 0 times"):
        gates.tolerance_cases(f)


def test_a_case_with_the_wrong_expectation_is_reported(tmp_path):
    src = gates.CASES / "tolerance.tsv"
    text = src.read_text().replace("0.1247029\tfail", "0.1247029\tpass", 1)
    (tmp_path / "t.tsv").write_text(text)
    res = gates.tolerance_cases(tmp_path / "t.tsv")
    bad = [r for r in res if not r.ok]
    assert len(bad) == 1 and bad[0].case.startswith("delay above rel")


def test_level_margin_both_sides_of_both_levels():
    """The characterizer's level check (every site calls it): just inside passes, just past
    fails, on each side of each level, and no figure never passes."""
    from skald.char.characterize import LEVEL_MARGIN, level_problem
    vdd = 1.2
    for want in (0, 1):
        for sign in (1, -1):
            edge = want * vdd + sign * LEVEL_MARGIN * vdd
            assert level_problem(edge - sign * 1e-4, want, vdd) is None
            assert level_problem(edge + sign * 1e-4, want, vdd)
    for v in (None, float("nan"), float("inf"), "1.2"):
        assert level_problem(v, 1, vdd)
    assert level_problem(1.2, None, vdd)


def test_arc_start_and_walk_checks_use_the_level_margin():
    """An arc run's start check reads each output against level_problem: one load of two
    just past the margin fails, a figure missing fails, just inside passes."""
    from skald.char.cells import INVERTER
    from skald.char.characterize import Characterizer, LEVEL_MARGIN
    ch = Characterizer(gates.CASES / "walk_cell.spice", "walk_cell", INVERTER, [0.05], [2.0, 8.0],
                       out_dir="unused")
    arc = ch.arcs[0]
    q = ch.expected_before(arc)[0]
    vdd = 1.2
    at = q * vdd
    inside = at + (1 - 2 * q) * (LEVEL_MARGIN * vdd - 1e-4)
    past = at + (1 - 2 * q) * (LEVEL_MARGIN * vdd + 1e-4)
    assert ch.arc_start_problems({"b0_0": inside, "b1_0": inside}, arc, vdd) == []
    assert len(ch.arc_start_problems({"b0_0": inside, "b1_0": past}, arc, vdd)) == 1
    assert len(ch.arc_start_problems({"b0_0": inside}, arc, vdd)) == 1
    assert len(ch.arc_start_problems({"b0_0": float("nan"), "b1_0": inside}, arc, vdd)) == 1


def test_walk_cases_read_the_walk_at_its_check_time(tmp_path):
    """The char-walk cases (ngspice on a behavioural cell, no kit device): the late edge 10
    ps before the walk's read passes, 10 ps after it fails, on each edge; a cell netlist
    cut short or without its output fails."""
    res = gates.walk_cases(tmp_path)
    assert res and all(r.ok for r in res), "\n".join(r.line() for r in res)
    assert gates.coverage(res, judged={"char-walk"}) == []
    late = {r.edge: r for r in res if r.expect == "fail" and r.edge != gates.GARBLED}
    assert set(late) == {"rise late", "fall late"}
    assert all("output Y at" in r.detail for r in late.values())


def test_libcheck_settled_levels_both_edges_and_one_judge():
    """The settled levels of the independent check are spec.toml's [libcheck]
    settled_high_pct and settled_low_pct: 0.1 mV inside each passes, 0.1 mV past fails,
    at both corners' VDD; both places the check reads an output as settled (the end of a
    bench's step, a leakage state's outputs) judge through settled_problem alone."""
    import ast
    from skald.libcheck import check as LC
    from skald.spec import load_spec
    lc = load_spec()["libcheck"]
    assert (LC.LEVEL_HI, LC.LEVEL_LO) == (lc["settled_high_pct"] / 100, lc["settled_low_pct"] / 100) == (0.9, 0.1)
    for vdd in (1.2, 1.08):
        assert LC.settled_problem(LC.LEVEL_HI * vdd + 1e-4, 1, vdd) is None
        assert LC.settled_problem(LC.LEVEL_HI * vdd - 1e-4, 1, vdd)
        assert LC.settled_problem(LC.LEVEL_LO * vdd - 1e-4, 0, vdd) is None
        assert LC.settled_problem(LC.LEVEL_LO * vdd + 1e-4, 0, vdd)
        # the other level, and no level between
        assert LC.settled_problem(vdd, 0, vdd) and LC.settled_problem(0.0, 1, vdd)
        assert LC.settled_level(vdd / 2, vdd) is None
    tree = ast.parse(Path(LC.__file__).read_text())
    uses = {}
    for fn in ast.walk(tree):
        if isinstance(fn, ast.FunctionDef):
            for n in ast.walk(fn):
                if isinstance(n, ast.Name) and n.id in ("LEVEL_HI", "LEVEL_LO"):
                    uses.setdefault(fn.name, set()).add(n.id)
    assert set(uses) <= {"settled_level", "settled_problem"}, uses
    calls = [n for n in ast.walk(tree) if isinstance(n, ast.Call) and isinstance(n.func, ast.Name)
             and n.func.id == "settled_problem"]
    assert len(calls) >= 2


def test_libcheck_settled_demands_each_edge_inside_and_garbled():
    """The settled gate's table without its failing cases on one edge, without its
    passing cases, or without its garbled cases: the coverage check names what is gone."""
    full = gates.settled_cases()
    assert gates.coverage(full, judged={"libcheck-settled"}, tools=False) == []
    for edge, expect, missing in (("high below", "fail", "no fail case for high below"),
                                  ("low above", "fail", "no fail case for low above"),
                                  (None, "pass", "no pass case (just inside its limit)"),
                                  (gates.GARBLED, "fail", "no case with its input removed or garbled")):
        cut = [r for r in full if not (r.expect == expect and (edge is None or r.edge == edge))]
        assert gates.coverage(cut, judged={"libcheck-settled"}, tools=False) == \
            [f"gate libcheck-settled: {missing}"]
