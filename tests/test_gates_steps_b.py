"""The step checks registered as gates in i19-gB (skald/gates.py, section 'step checks
(i19-gB)'): each case of steps_b.tsv and post_stage_corners.tsv gets its verdict, and the
registry's rule holds on each of these gates (a case just past each edge, just inside each
edge with a numeric limit, a garbled case)."""
from skald import gates
from skald.balance import settle_problem

NEW = ("balance-settle", "fo4-settle", "flow-sta-inputs", "flow-log", "unit-judge")


def test_step_cases_right_and_covered():
    res = [r for fn in gates.STEP_B_CASES for r in fn()]
    assert res and all(r.ok for r in res), [r.line() for r in res if not r.ok]
    assert {r.gate for r in res} >= set(NEW) | {"postlayout"}
    assert gates.coverage(res, judged=set(NEW), tools=False) == []


def test_stage_mirror_limit_has_its_cases():
    res = gates.post_stage_corner_cases()
    assert {(r.edge, r.expect) for r in res} >= {("mirror-arc", "fail"), ("mirror-arc", "pass"),
                                                 ("mirror-image", "fail"), ("mirror-image", "pass")}
    assert "mirror_stage_pct (5 %) for a stage" in next(g.limit for g in gates.GATES if g.name == "postlayout")


def test_a_settle_read_that_is_no_number_fails():
    assert settle_problem(float("nan"), 0.0, 1.2, 0)
    assert settle_problem(0.0, 0.0, 1.2, 0) is None


def test_a_numeric_edge_without_its_inside_case_is_named():
    res = [r for r in gates.step_b_cases() if r.gate == "fo4-settle"]
    cut = [r for r in res if not (r.edge == "delay" and r.expect == "pass")]
    assert gates.coverage(cut, judged={"fo4-settle"}, tools=False) == ["gate fo4-settle: no pass case for delay"]
