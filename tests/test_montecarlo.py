"""skald.montecarlo: the WDDL AND of kit cells as a subckt wired by port name, the choice
of cells by function, the statistics and their problems on made-up samples, and two
mismatch samples of the four-phase dual-rail AND written for the balance tests
(tests/cases/balance/dual_and.spice): the same seeds give the same numbers whether the
samples share one ngspice process or run one per process, and the two samples differ.

Needs the kit and ngspice (about 10 s on two cores).
"""
from __future__ import annotations

import math
from pathlib import Path

import pytest

from skald import balance as B
from skald import montecarlo as MC
from skald.char.spice import run_pool
from skald.char.netlist import subckt_ports
from skald.dual import Dual
from skald.kit import pdk_root

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "balance" / "dual_and.spice"
SEED = 11
WORKERS = 2


def test_reference_netlist(tmp_path):
    pdk_root()
    ref = MC.reference_design(tmp_path)
    text = ref.netlist.read_text()
    assert ref.together and ref.view == "kit cells"
    assert subckt_ports(ref.netlist, MC.REFERENCE) == ["A0", "A1", "B0", "B1", "Z0", "Z1", "VDD", "VSS"]
    # the kit's ports are X A B VDD VSS (checked against the kit's own netlist by name)
    kit = B.kit_spice()
    assert subckt_ports(kit, MC.WDDL_TRUE) == ["X", "A", "B", "VDD", "VSS"]
    assert f"XT Z1 A1 B1 VDD VSS {MC.WDDL_TRUE}\n" in text
    assert f"XF Z0 A0 B0 VDD VSS {MC.WDDL_FALSE}\n" in text


def test_cells_chosen_by_function():
    ref = Dual(MC.REF_PINS, MC.REF_DUAL, "ref")
    pins = dict(MC.REF_PINS)
    for fn, same in (("A*B", True), ("B*A", True), ("!A*B", False), ("A+B", False)):
        d = Dual(pins, {"pairs": MC.REF_DUAL["pairs"], "function": {"Z": fn}}, fn)
        assert MC.same_function(d, ref) is same, fn
        assert MC.same_function(ref, d) is same, fn


def test_statistics_and_problems():
    s = [MC.Sample(1, 10.0, 9.0), MC.Sample(2, 9.0, 10.0), MC.Sample(3, 10.0, 10.0)]
    r = MC.MCResult("d", "extracted", "A=0/1, B:s->1", 3, 1, s)
    m = 100.0 / 9.5
    assert r.values == pytest.approx([m, -m, 0.0])
    assert r.mean == pytest.approx(0.0, abs=1e-12)
    assert r.std == pytest.approx(math.sqrt((2 * m * m) / 2))     # n - 1
    assert r.problems() == []
    same = MC.MCResult("d", "extracted", "p", 3, 1, [MC.Sample(1, 10.0, 9.0), MC.Sample(2, 10.0, 9.0)])
    assert any("same charges" in p for p in same.problems())
    one = MC.MCResult("d", "extracted", "p", 3, 1, [MC.Sample(1, 10.0, 9.0)])
    assert any("two or more" in p for p in one.problems())


def test_chunks():
    assert MC._chunks(5, 2) == [[0, 1], [2, 3], [4]]
    assert MC._chunks(3, 1) == [[0], [1], [2]]
    assert MC._chunks(3, 25) == [[0, 1, 2]]


def test_two_samples_repeat_and_differ(tmp_path):
    pdk_root()
    d = Dual(MC.REF_PINS, MC.REF_DUAL, "case")
    des = B.Design("case", "extracted", d, CASE, "bal_and")
    # both runs at once (one process for the two samples beside one process per sample)
    a, b = (r[0] for r in run_pool(
        [lambda: MC.run_mc([des], tmp_path / "once", samples=2, seed=SEED, workers=1, chunk=2, nominal=False),
         lambda: MC.run_mc([des], tmp_path / "split", samples=2, seed=SEED, workers=1, chunk=1, nominal=False)],
        WORKERS))
    assert [s.seed for s in a.samples] == [SEED, SEED + 1]
    assert [(s.seed, s.q0, s.q1) for s in a.samples] == [(s.seed, s.q0, s.q1) for s in b.samples]
    assert a.samples[0].metric != a.samples[1].metric
    assert a.problems() == [] and math.isfinite(a.mean) and math.isfinite(a.std) and a.std > 0
    line = MC.lines([a])[0]
    assert line.startswith(f"montecarlo case (extracted, M=3, A=0/1, B:s->1, 2 samples, seeds {SEED}..{SEED + 1}): mean ")


def _report(samples):
    return MC.markdown([MC.MCResult("cellx", "extracted", "A=0/1, B:s->1", 3, 5, samples)], 3,
                       head=["(made-up samples)", ""])


@pytest.mark.parametrize("order", [1, -1])
def test_report_min_max_and_parse_both_orders(order):
    """The report's min and max columns, on unequal samples in both orders, read back by
    report_rows (what CI compares with the samples)."""
    s = [MC.Sample(5, 10.0, 9.0), MC.Sample(6, 9.0, 10.0), MC.Sample(7, 10.0, 9.5)][::order]
    r = MC.MCResult("cellx", "extracted", "A=0/1, B:s->1", 3, 5, s)
    row = MC.report_rows(_report(s))["cellx"]
    assert row["min"] == round(min(r.values), 3) < 0 < row["max"] == round(max(r.values), 3)
    assert row["samples"] == 3 and row["mean"] == round(r.mean, 3) and row["std"] == round(r.std, 3)


def test_garbled_report_row_fails():
    text = _report([MC.Sample(5, 10.0, 9.0), MC.Sample(6, 9.0, 10.0)])
    bad = text.replace("| cellx | extracted | 2 |", "| cellx | extracted | two |")
    assert bad != text
    with pytest.raises(ValueError, match="does not parse"):
        MC.report_rows(bad)


def test_no_report_written_on_problems(tmp_path, monkeypatch):
    """A run whose samples have a problem (here: all alike) exits 1 and leaves --report
    as it was."""
    same = MC.MCResult("cellx", "extracted", "p", 3, 1, [MC.Sample(1, 10.0, 9.0), MC.Sample(2, 10.0, 9.0)])
    monkeypatch.setattr(MC, "cells_of", lambda views, cells=None: [])
    monkeypatch.setattr(MC, "reference_design", lambda out: None)
    monkeypatch.setattr(MC, "run_mc", lambda *a, **k: [same])
    rep = tmp_path / "report.md"
    rep.write_text("the committed report\n")
    rc = MC.main(["--views", str(tmp_path), "--out", str(tmp_path / "run"), "--samples", "2",
                  "--report", str(rep)])
    assert rc == 1 and rep.read_text() == "the committed report\n"
