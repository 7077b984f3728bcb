"""The gates of the checks steps mirror, family, pinrel, rings and flow make beside the
ones test_step_gates.py holds: the mirror and family XORs, the pin relation, the inputs on
the edge tracks, the ring's hold band and diffusion, the routed block's cells and path per
cell type.  Each on its committed cases in tests/cases/gates/: every case gets its
verdict, and each table holds cases just past its limit on each side that fail, one just
inside that passes and one with its input removed or garbled that fails.  No kit tool, no
ngspice, no flow run."""
from pathlib import Path

import pytest

from skald import gates
from skald.flow import paths_through, through_problems
from skald.ring.hold import HOLD_FRACTION, HoldError, judge
from skald.ring.netlists import DIFFUSION_TOLERANCE
from skald.spec import load_spec

READERS = {"mirror-xor": gates.mirror_cases, "family-xor": gates.family_xor_cases,
           "pin-relation": gates.pin_relation_cases, "edge-inputs": gates.edge_input_cases,
           "ring-hold": gates.hold_cases, "ring-diffusion": gates.diffusion_cases,
           "block-paths": gates.path_cases, "block-cells": gates.block_cell_cases}


@pytest.fixture(scope="module")
def results():
    return {g: fn() for g, fn in READERS.items()}


@pytest.mark.parametrize("gate", list(READERS))
def test_every_case_gets_its_verdict(results, gate):
    res = results[gate]
    bad = [r.line() for r in res if not r.ok]
    assert res and not bad, "\n".join(bad)
    assert {r.gate for r in res} == {gate}


@pytest.mark.parametrize("gate", list(READERS))
def test_each_edge_past_inside_and_garbled(results, gate):
    """Past (fail) on each edge the gate declares (skald/gates.py GATES), and inside (pass)
    on each edge of a tolerance or an equality (its two sides: each a limit of its own; a
    count has none below 0: a pass inside), and a garbled input that fails."""
    have = {(r.edge_of(), r.expect) for r in results[gate]}
    g = {x.name: x for x in gates.GATES}[gate]
    assert g.edges and gates.coverage(results[gate], judged={gate}) == []
    for e in g.edges:
        assert (e, "fail") in have, (gate, e, have)
        assert g.kind == "count" or (e, "pass") in have, (gate, e, have)
    assert g.kind != "count" or (gates.INSIDE, "pass") in have
    assert (gates.GARBLED, "fail") in have and (gates.GARBLED, "pass") not in have


@pytest.mark.parametrize("gate", list(READERS))
def test_each_gate_is_registered_with_its_steps(gate):
    g = {g.name: g for g in gates.GATES}[gate]
    assert g.steps and g.limit and (gates.CASES / g.cases.split()[0]).is_file()
    assert READERS[gate] in gates.STEP_CASES


def test_the_gates_run_holds_these_cases():
    rep = gates.run(None, Path("unused"))
    assert rep.ok, "\n".join(rep.lines())
    assert set(READERS) <= {r.gate for r in rep.results}
    head = "\n".join(rep.lines())
    # each gate's limit text names its spec.toml key, none 'a module constant'
    assert "spec.toml [ring] hold_pct (10 %)" in head and "spec.toml [ring] diffusion_tolerance_pct (1 %)" in head
    assert "module constant" not in head


def test_the_limits_the_cases_sit_beside():
    # the cases are 0.1 mV from a band of 0.1 x VDD and 0.01 % from a tolerance of 1 %,
    # the spec's (spec.toml [ring] hold_pct, diffusion_tolerance_pct)
    assert HOLD_FRACTION == 0.1 and DIFFUSION_TOLERANCE == 0.01
    ring = load_spec()["ring"]
    assert HOLD_FRACTION == ring["hold_pct"] / 100 and DIFFUSION_TOLERANCE == ring["diffusion_tolerance_pct"] / 100


def test_a_case_with_the_wrong_expectation_is_reported(tmp_path):
    src = gates.CASES / "hold.tsv"
    text = src.read_text().replace("1.0799\tfail\t", "1.0799\tpass\t", 1)
    (tmp_path / "h.tsv").write_text(text)
    bad = [r for r in gates.hold_cases(tmp_path / "h.tsv") if not r.ok]
    assert len(bad) == 1 and bad[0].case.startswith("one-below-past")


def test_coverage_finds_a_missing_hold_or_diffusion_case(tmp_path):
    """The registry's coverage, asked of these gates' results alone, names the one
    case taken out (and only the gate it belongs to among these)."""
    def mine(missing):
        return [m for m in missing if "ring-hold" in m or "ring-diffusion" in m]
    lines = (gates.CASES / "hold.tsv").read_text().splitlines()
    (tmp_path / "h.tsv").write_text("\n".join(l for l in lines if not l.startswith("zero-below-inside")) + "\n")
    got = mine(gates.coverage(gates.hold_cases(tmp_path / "h.tsv") + gates.diffusion_cases()))
    assert len(got) == 1 and "ring-hold" in got[0] and "held 0" in got[0] and "below" in got[0], got
    lines = (gates.CASES / "diffusion.tsv").read_text().splitlines()
    (tmp_path / "d.tsv").write_text("\n".join(l for l in lines if '"scale perimeter 1.0101"' not in l) + "\n")
    got = mine(gates.coverage(gates.hold_cases() + gates.diffusion_cases(tmp_path / "d.tsv")))
    assert len(got) == 1 and "ring-diffusion" in got[0] and "perimeter above" in got[0], got
    assert mine(gates.coverage(gates.hold_cases() + gates.diffusion_cases())) == []


def test_a_garbled_case_that_passes_is_malformed(tmp_path):
    (tmp_path / "m.tsv").write_text("half_ok\t-\tpass\tgarbled\n")
    with pytest.raises(gates.CaseError, match="garbled case must fail"):
        gates.mirror_cases(tmp_path / "m.tsv")
    (tmp_path / "m.tsv").write_text("half_ok\t\"grow GatPoly#9 right 5\"\tfail\t\"difference not allowed\"\n")
    with pytest.raises(gates.CaseError, match="names none of the 4 allowed"):
        gates.mirror_cases(tmp_path / "m.tsv")


def test_hold_judge_either_way_and_undecided():
    checks = [(0, "R0", "s0_r0", 1, {"L0": 1}), (0, "R1", "s0_r1", 0, {"L0": 1})]
    assert judge("v(s0_r0) = 1.19\nv(s0_r1) = 0.01\n", checks, 1.2) == []
    bad = judge("v(s0_r0) = 0.01\nv(s0_r1) = 1.19\n", checks, 1.2)      # both lost, in both orders
    assert len(bad) == 2 and "R0 0.010 V, held 1" in bad[0] and "R1 1.190 V, held 0" in bad[1]
    for log in ("v(s0_r0) = 1.2\n", "v(s0_r0) = 1.2\nv(s0_r1) = inf\n", "v(s0_r0) = 1.2\nv(s0_r1) = x\n"):
        with pytest.raises(HoldError):
            judge(log, checks, 1.2)


def test_through_problems_on_a_report():
    base = (gates.CASES / "paths_base.txt").read_text()
    assert paths_through(base) == {"tc_a": "0.245", "tc_b": "0.247", "tc_c": "0.130"}
    assert through_problems(base, ["tc_a", "tc_b", "tc_c"]) == []
    assert through_problems(base, ["tc_a", "tc_x"]) == ["tc_x: 0 through-reports, not one"]
    assert through_problems(base, []) and through_problems("", ["tc_a"])
