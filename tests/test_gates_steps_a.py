"""The gates of the step checks of views, char, cage, lvs, dc, compare, nokit and kit
(skald/gates.py, the block '# --- step checks (i19-gA)'), each on its committed cases in
tests/cases/gates/steps_a.tsv, run through the very function its step calls: every case
gets its verdict, each failing case fails for the reason of its edge, each edge has a case
just past it that fails and one just inside that passes, a garbled input fails, and the
registry's coverage names a case taken out.  No kit tool, no ngspice."""
from pathlib import Path

import pytest

from skald import gates
from skald import template as T
from skald.char import driver as DR
from skald.compare_check import INTERP_REL, LEAK_REL, SIM_ABS_PS, SIM_REL
from skald.dctest import LOAD_PAST

NEW = ("lef-count", "extraction", "drawing", "dual-match", "driver-fit", "code-spread", "cage-defined",
       "swing-kinds", "dc-controls", "compare-check", "compare-interp", "nokit", "kit-tools")

# a word of the problem each failing case on an edge must give (the edge's reason)
REASON = {
    ("lef-count", "fewer in the LEF"): "1 cells in the LEF, 2 drawn",
    ("lef-count", "more in the LEF"): "1 cells in the LEF, 0 drawn",
    ("extraction", "W"): "0.7401/0.13 um", ("extraction", "L"): "0.74/0.1301 um",
    ("extraction", "kind"): "sg13_hv_nmos: 1 extracted", ("extraction", "count more"): "5 extracted, 4",
    ("extraction", "count fewer"): "3 extracted, 4", ("extraction", "caps"): "no nonzero parasitic caps",
    ("drawing", "width"): "not a whole number", ("drawing", "transistor"): "transistor on P where",
    ("drawing", "Metal2 space"): "Metal2: 1 place(s) closer", ("drawing", "notch"): "Metal1: 1 notch",
    ("drawing", "zero box"): "a box of zero area", ("drawing", "match pitch"): "match 0-8 18-10: pitches",
    ("dual-match", "no match"): "dual", ("dual-match", "no cell"): "no dual-rail cell",
    ("driver-fit", "fit above"): "rise: table slew 0.1 ns", ("driver-fit", "fit below"): "fall: table slew 0.1 ns",
    ("driver-fit", "fast fit above"): "rise: table slew 0.02 ns",
    ("driver-fit", "fast fit below"): "fall: table slew 0.02 ns",
    ("driver-fit", "tail"): "99.9 % reached 1.5 slews", ("driver-fit", "order"): "not in order",
    ("driver-fit", "no edge"): "no recorded rise edge",
    ("code-spread", "no codes"): "holds no arc's codes", ("code-spread", "one code"): "fewer than two codes",
    ("cage-defined", "not checked"): "tac3: a cell of the definitions whose cage was not checked",
    ("cage-defined", "no definitions"): "no cell in the definitions",
    ("swing-kinds", "other kind"): "sg13_hv_nmos: no swing test", ("swing-kinds", "no device"): "no device",
    ("kit-tools", "no kit"): "nokit", ("kit-tools", "tool missing"): "tools missing from PATH: magic",
    ("kit-tools", "no FLOW_HOME"): "FLOW_HOME is not set", ("kit-tools", "python"): "Python 3.11",
    ("kit-tools", "no version"): "printed nothing",
}


@pytest.fixture(scope="module")
def results():
    res = gates.steps_a_cases()
    return {g: [r for r in res if r.gate == g] for g in NEW}


def test_the_new_gates_are_registered_in_one_block():
    names = [g.name for g in gates.GATES]
    i = names.index(NEW[0])
    assert names[i:i + len(NEW)] == list(NEW)
    assert set(gates._STEPS_A) == set(NEW)


@pytest.mark.parametrize("gate", NEW)
def test_every_case_gets_its_verdict(results, gate):
    res = results[gate]
    bad = [r.line() for r in res if not r.ok]
    assert res and not bad, "\n".join(bad)


@pytest.mark.parametrize("gate", NEW)
def test_each_edge_past_inside_and_garbled(results, gate):
    g = {x.name: x for x in gates.GATES}[gate]
    have = {(r.edge_of(), r.expect) for r in results[gate]}
    assert g.edges and gates.coverage(results[gate], judged={gate}) == []
    for e in g.edges:
        assert (e, "fail") in have, (gate, e)
        # just inside each edge: a pass on it, but for the count gates (no side below 0)
        assert g.kind == "count" or (e, "pass") in have, (gate, e)
    assert (gates.INSIDE, "pass") in have
    assert (gates.GARBLED, "fail") in have and (gates.GARBLED, "pass") not in have


@pytest.mark.parametrize("gate", NEW)
def test_each_failing_case_fails_for_its_edge(results, gate):
    for r in results[gate]:
        if r.expect == "fail" and r.edge_of() != gates.GARBLED and (gate, r.edge_of()) in REASON:
            assert REASON[(gate, r.edge_of())] in r.detail, r.line()


@pytest.mark.parametrize("gate", NEW)
def test_coverage_names_a_case_taken_out(results, gate):
    res = results[gate]
    g = {x.name: x for x in gates.GATES}[gate]
    for e in g.edges:
        left = [r for r in res if not (r.edge_of() == e and r.expect == "fail")]
        probs = gates.coverage(left, judged={gate})
        assert any(f"no fail case for {e}" in p for p in probs), (gate, e, probs)
    left = [r for r in res if r.edge_of() != gates.GARBLED]
    assert any("removed or garbled" in p for p in gates.coverage(left, judged={gate}))


def test_the_limits_the_cases_sit_on():
    # the cases sit just past and just inside these: a change of one moves them
    assert (SIM_REL, SIM_ABS_PS, LEAK_REL, INTERP_REL) == (0.03, 0.5, 0.01, 1e-4)
    assert (DR.FIT, DR.FAST_FIT, DR.FIT_FROM_NS, DR.TAIL_SLEWS) == (1.15, 2.1, 0.05, 1.5)
    assert (T.SITE_W, T.M1_SPACE, T.M2_SPACE) == (480, 180, 210)
    assert LOAD_PAST == 20


def test_a_nan_drop_is_not_a_caught_load_control():
    from skald.ci import load_past_caught
    assert not load_past_caught({"drop_mv": float("nan")}, 100.0)
    assert load_past_caught({"drop_mv": 100.5}, 100.0) and load_past_caught({"drop_mv": -100.5}, 100.0)


def test_the_gates_run_holds_these_cases():
    rep = gates.run(None, Path("unused"))
    assert rep.ok, "\n".join(rep.lines())
    assert {r.gate for r in rep.results} >= set(NEW)
