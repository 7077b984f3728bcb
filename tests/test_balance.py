"""skald.balance: SecLib's metric on made-up numbers (its sign, its verdict and the
largest |metric| in both orders), the events derived from the [dual] pairs, the deck,
and the measurement on a four-phase dual-rail AND netlist written for this test
(tests/cases/balance/dual_and.spice, not a Skald cell, not extracted): a capacitor on
a net that only code 11 switches raises Q(A=1) of the pair A=0/1, B:s->1 by about
C x VDD, moves its metric down and leaves the pair A=0/1, B:s->0 alone; the ports are
connected by name; output rails swapped, an output too heavy to settle, a garbled and
a missing netlist are errors, not figures.

Needs the kit and ngspice (about 15 s on two cores).
"""
from __future__ import annotations

import shutil
from pathlib import Path

import pytest

from skald import balance as B
from skald.char.corners import CORNERS
from skald.char.spice import run_pool
from skald.dual import Dual
from skald.kit import pdk_root
from skald.spec import load_spec

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "balance" / "dual_and.spice"
SUBCKT = "bal_and"
PINS = {"A0": "input", "A1": "input", "B0": "input", "B1": "input", "Z0": "output", "Z1": "output"}
DUAL = {"pairs": {"A": ["A0", "A1"], "B": ["B0", "B1"], "Z": ["Z0", "Z1"]}, "function": {"Z": "A*B"}}
EXTRA_FF = 10.0           # the capacitor added on net c11 (switched by code 11 only)
HEAVY_PF = 20.0           # on Z1 inside the cell: far too slow to settle in the window
M = 3
WORKERS = 2


def _dual(name="case") -> Dual:
    return Dual(PINS, DUAL, name)


# ------------------------------------------------------------- (a) arithmetic
def test_metric_made_up_numbers_both_orders():
    assert B.metric_pct(10.0, 9.0) == pytest.approx(100.0 / 9.5)
    assert B.metric_pct(9.0, 10.0) == pytest.approx(-100.0 / 9.5)     # swapped: the sign flips
    assert B.metric_pct(29.8, 29.8) == 0.0
    assert B.metric_pct(3.0, 1.0) == pytest.approx(100.0)
    for a, b in ((1.0, -1.0), (float("nan"), 1.0), (1.0, float("inf"))):
        with pytest.raises(ValueError):
            B.metric_pct(a, b)


def test_target_from_spec_and_its_edges():
    want = load_spec()["balance"]["target_pct"]
    assert B.TARGET_PCT == want and B.probe_target() == pytest.approx(want)
    assert B.meets_target(want) and B.meets_target(-want)            # just inside (at the limit)
    assert not B.meets_target(want * 1.002) and not B.meets_target(-want * 1.002)   # just past
    assert B.meets_target(0.0)


def _row(member, view, m, metric, label_y="B"):
    """A row whose metric is ``metric`` (Q(X=1) = 10 fC)."""
    q1 = 10.0
    q0 = q1 * (200 + metric) / (200 - metric)
    return B.Row(member, view, m, B.Pair(label_y, 1, "A" if label_y == "B" else "B"), False,
                 {"w": q0, "half": q0, "double": q0}, {"w": q1, "half": q1, "double": q1})


@pytest.mark.parametrize("order", [1, -1])
def test_worst_and_verdict_both_orders(order):
    rows = [_row("m1", "extracted", 3, +0.30), _row("m1", "extracted", 8, -0.50, "A"),
            _row("m1", "schematic", 3, -2.00), _row("m2", "extracted", 3, +0.04),
            _row("m2", "extracted", 8, -0.01)][::order]
    assert rows[0].metric() == pytest.approx(+0.30 if order == 1 else -0.01)
    w = B.worst([r for r in rows if r.member == "m1" and r.view == "extracted"])
    assert (w.m, round(w.metric(), 9)) == (8, -0.5)
    res = B.BalanceResult(rows, "typ", B.default_timing(), (3, 8))
    w1, ok1 = res.verdict("m1")
    w2, ok2 = res.verdict("m2")
    assert (w1.view, w1.m, ok1) == ("extracted", 8, False)            # the schematic's -2 % not judged
    assert (w2.m, ok2) == (3, True)
    line = res.verdict_line("m1")
    assert line == ("balance verdict m1: largest |metric| 0.500 % (extracted, M=8, B=0/1, A:s->1: "
                    f"-0.500 %), target at most {B.TARGET_PCT:g} %: UNMET")
    assert res.verdict_line("m2").endswith(": MET")
    md = res.markdown()
    assert "| m1 | schematic | 3 | A=0/1, B:s->1 | " in md and "-2.000 % |" in md


# ------------------------------------------------------------- (b) events and deck
def test_events_come_from_dual():
    d = _dual()
    assert [p.label for p in B.event_pairs(d)] == ["B=0/1, A:s->0", "B=0/1, A:s->1",
                                                  "A=0/1, B:s->0", "A=0/1, B:s->1"]
    pp = B.paper_pair(d)
    assert pp.label == "A=0/1, B:s->1" and pp.code(0) == {"A": 0, "B": 1} and pp.code(1) == {"A": 1, "B": 1}
    t = B.default_timing()
    qdi = B.Design("case", "extracted", d, CASE, SUBCKT)
    arr, ty = B.schedule(qdi, pp, 1, t)
    assert arr == [(t.t0_ns, "A", 1), (t.t0_ns + t.gap_ns, "B", 1)] and ty == t.t0_ns + t.gap_ns
    wddl = B.Design("case", "kit cells", d, CASE, SUBCKT, together=True)
    arr, ty = B.schedule(wddl, pp, 0, t)
    assert arr == [(t.t0_ns, "A", 0), (t.t0_ns, "B", 1)] and ty == t.t0_ns
    one = Dual({"A0": "input", "A1": "input", "Z0": "output", "Z1": "output"},
               {"pairs": {"A": ["A0", "A1"], "Z": ["Z0", "Z1"]}, "function": {"Z": "A"}}, "buf")
    with pytest.raises(B.BadInput, match="two or more"):
        B.event_pairs(one)


def test_deck_bench():
    pdk_root()
    d = _dual()
    des = B.Design("case", "extracted", d, CASE, SUBCKT)
    pp = B.paper_pair(d)
    text, plans = B.deck(des, [(pp, 0), (pp, 1)], CORNERS["typ"], 8, B.default_timing())
    assert "VVDD" not in text and f"{B.SUPPLY} cell_vdd 0 1.2" in text and f"{B.DRIVER_SUPPLY} drv_vdd 0 1.2" in text
    # four drivers and two loads, kit inverters of m = 8 on the drivers' supply
    assert text.count(f" drv_vdd vss {B.KIT_DRIVER} m=8") == 6
    assert "X0 in_a0 in_a1 in_b0 in_b1 out_z0 out_z1 cell_vdd vss bal_and" in text
    assert ".lib cornerMOSlv.lib mos_tt\n" in text and "mc_source" not in text
    # event X=0: A0 rises at t0 (its driver's input falls), B1 at t0 + gap; A1, B0 stay low
    t = B.default_timing()
    assert f"alter @Vdr_a0[pwl] = [ 0 1.2 {t.t0_ns * 1e-9:.9g} 1.2 {(t.t0_ns + t.ramp_ns) * 1e-9:.9g} 0 ]" in text
    assert "alter @Vdr_a1[pwl] = [ 0 1.2 ]" in text
    assert [p.xv for p in plans] == [0, 1] and plans[0].checks[0][3] == (0, 0)     # spacer before B
    assert plans[0].checks[1][3] == (1, 0) and plans[1].checks[1][3] == (0, 1)     # Z0, then Z1
    mc, plans = B.deck(des, [(pp, 0), (pp, 1)], CORNERS["typ"], 3, t, samples=[7, 8], windows=("w",),
                       mismatch=True)
    assert ".lib cornerMOSlv.lib mos_tt_mismatch\n" in mc
    assert mc.index("setseed 7\nmc_source") < mc.index("setseed 8\nmc_source")
    assert [p.sample for p in plans] == [7, 7, 8, 8]


def test_parse_values():
    text = ("bal_e0_qw = -2.98026123000e-14\nbal_e0_qh = nan\ne0_qw      =  -2.98e-14 from= 1e-9\n"
            "bal_e1_qw = garbage\n")
    v = B.parse_values(text)
    assert v == {"e0_qw": pytest.approx(-2.98026123e-14), "e0_qh": None, "e1_qw": None}


# --------------------------------------------------------- (c) on a netlist
def _design(tmp: Path, name: str, text: str) -> B.Design:
    p = tmp / f"{name}.spice"
    p.write_text(text)
    return B.Design(name, "extracted", _dual(name), p, SUBCKT)


def _edit(text: str, old: str, new: str) -> str:
    assert text.count(old) == 1, old
    return text.replace(old, new)


def _with_cap(text: str, net: str, value: str) -> str:
    head, sep, tail = text.rpartition(".ends")
    assert sep
    return head + f"CEXTRA {net} VSS {value}\n" + sep + tail


def _port_order(text: str) -> str:
    return _edit(text, f".subckt {SUBCKT} A0 A1 B0 B1 Z0 Z1 VDD VSS", f".subckt {SUBCKT} A0 A1 B0 B1 Z1 Z0 VDD VSS")


def _swapped(text: str) -> str:
    """Wrong logic: the output rails swapped (port Z0 names the true rail's net)."""
    text = _edit(text, "XZ0 x00 x01 x10 Z0 VDD VSS", "XZ0 x00 x01 x10 Z1 VDD VSS")
    return _edit(text, "XZ1 x11 VDD VDD Z1 VDD VSS", "XZ1 x11 VDD VDD Z0 VDD VSS")


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    pdk_root()           # no kit: fails here, saying nokit (never a skip)
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    tmp = tmp_path_factory.mktemp("balance")
    text = CASE.read_text()
    d = _dual()
    pb1 = B.Pair("B", 1, "A")
    pb0 = B.Pair("B", 0, "A")
    four = [(pb1, 0), (pb1, 1), (pb0, 0), (pb0, 1)]
    cases = {"balanced": (text, four), "capped": (_with_cap(text, "c11", f"{EXTRA_FF:g}f"), four),
             "reordered": (_port_order(text), [(pb1, 0), (pb1, 1)]),
             "heavy": (_with_cap(text, "Z1", f"{HEAVY_PF:g}p"), [(pb1, 1)]),
             "swapped": (_swapped(text), [(pb1, 0)])}
    t, cn = B.default_timing(), CORNERS["typ"]
    jobs = [(lambda n=n, tx=tx, ev=ev: B.simulate(_design(tmp, n, tx), ev, cn, M, t, tmp / "runs" / n))
            for n, (tx, ev) in cases.items()]
    assert d.in_pairs == ("A", "B")
    return dict(zip(cases, run_pool(jobs, WORKERS))), tmp


def _q(res, pair_label, xv, w="w"):
    for plan, q in res["events"]:
        if plan.pair.label == pair_label and plan.xv == xv:
            return q[w]
    raise KeyError((pair_label, xv))


def test_extra_capacitor_moves_its_pair(runs):
    r, _ = runs
    base, cap = r["balanced"], r["capped"]
    assert not base["errors"] and not cap["errors"], base["errors"] + cap["errors"]
    cv = EXTRA_FF * CORNERS["typ"].voltage
    b1, b0 = "A=0/1, B:s->1", "A=0/1, B:s->0"
    for res in (base, cap):
        assert all(v > 0 for _, q in res["events"] for v in q.values())
    # c11 rises after B1 when A = 1 only: Q(A=1) of the pair B:s->1 takes C x VDD more
    extra = _q(cap, b1, 1) - _q(base, b1, 1)
    assert 0.98 * cv <= extra <= 1.5 * cv, (extra, cv)
    assert abs(_q(cap, b1, 0) - _q(base, b1, 0)) < 0.01 * cv
    for xv in (0, 1):
        assert abs(_q(cap, b0, xv) - _q(base, b0, xv)) < 0.01 * cv
    m_base = B.metric_pct(_q(base, b1, 0), _q(base, b1, 1))
    m_cap = B.metric_pct(_q(cap, b1, 0), _q(cap, b1, 1))
    # moved down (Q(X=1) up) by at least what 0.98 C x VDD more on Q(A=1) alone gives
    floor = B.metric_pct(_q(base, b1, 0), _q(base, b1, 1) + 0.98 * cv)
    assert m_cap <= floor + 0.01 and floor < m_base - 20.0, (m_cap, floor, m_base)
    assert abs(B.metric_pct(_q(cap, b0, 0), _q(cap, b0, 1)) - B.metric_pct(_q(base, b0, 0), _q(base, b0, 1))) < 0.1


def test_port_order_read_from_the_netlist(runs):
    r, _ = runs
    assert not r["reordered"]["errors"]
    for xv in (0, 1):
        assert _q(r["reordered"], "A=0/1, B:s->1", xv) == pytest.approx(_q(r["balanced"], "A=0/1, B:s->1", xv),
                                                                       abs=0.01)


def test_swapped_output_rails_are_an_error(runs):
    r, _ = runs
    msg = "\n".join(r["swapped"]["errors"])
    assert "swapped (extracted) A=0/1, B:s->1 with A=0" in msg and "Z0 is low" in msg
    assert "the logic says high" in msg and "not settled" not in msg


def test_unsettled_output_is_an_error(runs):
    r, _ = runs
    msg = "\n".join(r["heavy"]["errors"])
    assert "Z1 has not settled" in msg, msg


def test_measure_raises_on_problems(runs):
    """measure() turns any problem into BalanceError: here a device line naming no
    subckt (ngspice fails) -- a garbled netlist."""
    _, tmp = runs
    bad = _design(tmp, "garbled", _edit(CASE.read_text(), "XC11 A1 B1 x11 c11 VDD VSS bal_c2n",
                                        "XC11 A1 B1 x11 c11 VDD VSS bal_c2n_nowhere"))
    with pytest.raises(B.BalanceError, match="ngspice failed"):
        B.measure([bad], tmp / "runs_garbled", WORKERS, ms=(M,), grid_check=False)


def test_netlist_without_the_subckt_is_bad_input(tmp_path):
    pdk_root()
    bad = _design(tmp_path, "nosub", _edit(CASE.read_text(), f".subckt {SUBCKT} ", ".subckt other_name "))
    with pytest.raises(B.BadInput, match=f"no .subckt {SUBCKT}"):
        B.measure([bad], tmp_path / "runs", WORKERS, ms=(M,), grid_check=False)


def test_missing_netlist_is_bad_input(tmp_path, capsys):
    from skald import cells as D
    duals = [c.name for c in D.library() if c.dual is not None]
    assert duals
    rc = B.main(["--views", str(tmp_path / "views"), "--out", str(tmp_path / "out"), "--cell", duals[0]])
    assert rc == 2
    err = capsys.readouterr().err
    assert str(tmp_path / "views" / "cells" / duals[0] / f"{duals[0]}_pex.spice") in err
    assert str(tmp_path / "views" / "cells" / duals[0] / f"{duals[0]}.spice") in err


# ------------------------------------------------------------- the settle gate
VDD = 1.2
EPS = 1e-6


@pytest.mark.parametrize("want", [0, 1])
def test_settle_gate_edges(want):
    """An output rail is settled within LEVEL_TOL of its rail and STILL_TOL of motion:
    just inside passes, just past fails, on each side of each term and at each level."""
    rail = want * VDD
    toward = -1 if want else 1                     # away from the rail, into the row
    lv, st = B.LEVEL_TOL * VDD, B.STILL_TOL * VDD
    # level term: just inside, just past
    v_in = rail + toward * (lv - EPS)
    assert B.settle_problem(v_in, v_in, VDD, want) is None
    v_out = rail + toward * (lv + EPS)
    assert "has not settled" in B.settle_problem(v_out, v_out, VDD, want)
    # still term, both directions of motion
    for sign in (1, -1):
        assert B.settle_problem(rail, rail + sign * (st - EPS), VDD, want) is None
        assert "has not settled" in B.settle_problem(rail, rail + sign * (st + EPS), VDD, want)
    # settled at the other rail: wrong level, not a pass
    other = (1 - want) * VDD
    assert "the logic says" in B.settle_problem(other, other, VDD, want)
