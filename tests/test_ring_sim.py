"""skald.ring on the simulator, with made-up stages of the tests' own
(tests/cases/ring_sim/tsw_*: the WCHB's logic on one dual-rail bit, each rail's
C-element a conductance onto its inner node, its output inverter and keeper kit MOS
devices; one per reset value): the hold check passes them and catches a copy with one
keeper removed; the stage bench measures every delay on both rails and stops on a stage
whose input rails are swapped inside; a ring of 4 stages with one token cycles within
5 % of the model fed with the bench's delays, both as the stages' netlists and as one
ring netlist (a ring layout's extraction), and deadlocks with two tokens, as the model
says; a run with no views fails, saying what is missing.  Needs the kit and ngspice
(a few seconds).  The library's stage cells and ring are CI's step rings (the hold
check and its damaged copy, the bench, the model against every simulation) and step
damage (a stage with its input rails swapped against its model)."""
from __future__ import annotations

import re
import shutil
from pathlib import Path

import pytest

from skald import cells as D
from skald.char.corners import CORNERS
from skald.kit import pdk_root
from skald.ring import bench as B
from skald.ring import hold as H
from skald.ring import model as M
from skald.ring import sim as S
from skald.ring.description import place
from skald.ring.members import find
from skald.ring.netlists import View

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "ring_sim"
TYP = CORNERS["typ"]
TICK_NS = 0.03          # one tick of the bench's windows: the made-up stages switch in ~30 ps


@pytest.fixture(scope="module")
def setup(tmp_path_factory):
    pdk_root()           # no kit: fails here, saying nokit (never a skip)
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    d = tmp_path_factory.mktemp("ring_sim")
    defs = [D.load(CASES / f"tsw_{r}.toml") for r in ("s", "0", "1")]
    members = find(defs)
    return d, members, View("schematic", {c: CASES / f"{c}.spice" for c in members.names})


@pytest.fixture(scope="module")
def bench(setup):
    d, members, view = setup
    return B.run_bench(members.empty.name, members, view, TYP, TICK_NS, d / "bench")


def test_hold_check_and_its_damage(setup):
    d, members, view = setup
    for r in ("spacer", 0, 1):
        c = members.cell(r).name
        ok = H.hold_check(c, view.cells[c], members.stage(r), TYP, d / "hold" / c)
        assert ok.ok and ok.states >= 8, ok.line()
    e = members.empty
    st = members.stage("spacer")
    dmg = d / "no_keeper.spice"
    dmg.write_text(H.remove_keeper(view.cells[e.name].read_text(), e.name, e.stage["right"][0]))
    bad = H.hold_check(e.name, dmg, st, TYP, d / "hold_damaged")
    assert not bad.ok and any(e.stage["right"][0] in f for f in bad.failures), bad.line()


def test_bench_measures_every_delay_on_both_rails(bench):
    shortest_window_ps = (1 + B.WINDOW_SPARE) * TICK_NS * 1000
    for k in B.KINDS:
        for rail in (0, 1):
            assert 0.0 < bench.rails[(k, rail)] < shortest_window_ps, (k, rail, bench.lines())
        assert bench.rail_diff_pct(k) < 5.0, (k, bench.lines())      # the two rails are drawn alike
    assert bench.windows > 0 and bench.stop_ns > 0


def _swap_inside(text: str, cell: str, a: str, b: str) -> str:
    """A copy of a stage netlist with its input rails a and b swapped inside (every use in
    the subcircuit's body; its port line kept): a deliberate test bug."""
    out, inside = [], False
    for line in text.splitlines():
        tok = line.split()
        if tok[:2] == [".subckt", cell]:
            inside = True
        elif inside and tok[:1] == [".ends"]:
            inside = False
        elif inside:
            line = re.sub(rf"\b({a}|{b})\b", lambda m: b if m.group(1) == a else a, line)
        out.append(line)
    return "\n".join(out) + "\n"


def test_a_stage_that_breaks_its_definition_stops_the_bench(setup):
    # the stage's input rails swapped inside its netlist (the definition's [damage] swap):
    # a token of value 0 comes out on the true rail, and the levels at the end of its
    # window disagree with the chain's logic
    d, members, view = setup
    e = members.empty.name
    a_, b_ = members.empty.damage["swap"]
    bad = d / f"{e}_swapped.spice"
    bad.write_text(_swap_inside(view.cells[e].read_text(), e, a_, b_))
    assert bad.read_text() != view.cells[e].read_text()
    view2 = View("schematic", {**view.cells, e: bad})
    with pytest.raises(B.BenchError, match="the logic says"):
        B.run_bench(e, members, view2, TYP, TICK_NS, d / "bench_bad")


def _live_plan(bench, view_name):
    live = place(4, 1)
    ct = M.max_cycle_ratio(M.ring_graph(live.valid, [bench.delays] * 4))
    count = S.count_for(1, ct.tokens, minimum=4)
    step = min(min(bench.delays.__dict__.values()) / S.STEP_DIVISOR, S.MAX_STEP_PS)
    return live, ct, S.RingPlan(live, view_name, TYP, ct.ps, S.span_ns(ct.ps, count, settle=2), step, count,
                                settle=2)


def test_short_ring_live_and_deadlocked(setup, bench):
    d, members, view = setup
    live, ct, plan = _live_plan(bench, "schematic")
    r = S.simulate(plan, members, view, d / "live")
    assert not r.deadlock and r.cycle_ps == pytest.approx(ct.ps, rel=0.05), (r.cycle_ps, ct.ps)
    assert r.toggles == 2 * plan.count                 # one token of value 0: R0 up and down each cycle
    dead = place(4, 2)
    with pytest.raises(M.Deadlock):
        M.max_cycle_ratio(M.ring_graph(dead.valid, [bench.delays] * 4))
    plan = S.RingPlan(dead, "schematic", TYP, None, plan.span_ns, 50.0, 0)
    r = S.simulate(plan, members, view, d / "dead")
    assert r.deadlock and r.edges_after_release == 0


def test_a_ring_layout_netlist_runs_through_the_same_code(setup, bench):
    """A netlist file holding the whole ring (as a ring layout's extraction will), its
    ports in another order: simulated by name."""
    from skald.ring.netlists import ring_spice, ring_subckts
    d, members, view = setup
    ring = place(4, 1)
    text = ring_spice(ring, members, view.cells)
    text = text.replace(f".subckt {ring.name} rn VDD VSS", f".subckt {ring.name} VSS rn VDD")
    body = "\n".join(view.cells[c].read_text() for c in members.names)
    f = d / "ring_layout.spice"
    f.write_text(body + "\n" + text)
    assert ring_subckts(f, 4) == {1: ring.name}
    lay = View("ring layout", view.cells, f)
    _, ct, plan = _live_plan(bench, "ring layout")
    r = S.simulate(plan, members, lay, d / "layout")
    assert not r.deadlock and r.cycle_ps == pytest.approx(ct.ps, rel=0.05), (r.cycle_ps, ct.ps)


def test_the_run_fails_without_views(tmp_path):
    """No views at all: the extracted half and FO4 cannot run, and the run says so (the
    made-up stages, and the library's inverter definition for FO4's reference)."""
    from skald.compare import reference_inverter
    from skald.ring.run import run
    pdk_root()
    defs = [D.load(CASES / f"tsw_{r}.toml") for r in ("s", "0", "1")]
    defs.append(reference_inverter(D.library(check=False)))
    r = run(None, tmp_path / "out", workers=2, corners=["typ"], defs=defs)
    assert not r.ok
    text = "\n".join(r.problems)
    assert "extracted view" in text and "FO4" in text, text
